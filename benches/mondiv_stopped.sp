monitor divider bench, stopped: supply current of the divider with en low and its clock held low or high
.include benches/drivers.spice

vdd vdd 0 {vdd}
xen en 0 bench_level level=0
xclklow clk_low 0 bench_level level=0
xclkhigh clk_high 0 bench_level level={vdd}

* each divider on its own supply, loaded by one logic input
vlow vlow 0 {vdd}
xlow vlow 0 clk_low en mon_low mondiv
xnextlowp next_low mon_low vdd vdd sg13_lv_pmos w=1u l=0.13u
xnextlown next_low mon_low 0 0 sg13_lv_nmos w=0.5u l=0.13u
vhigh vhigh 0 {vdd}
xhigh vhigh 0 clk_high en mon_high mondiv
xnexthighp next_high mon_high vdd vdd sg13_lv_pmos w=1u l=0.13u
xnexthighn next_high mon_high 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
op
let supply = v(vdd)
let stopped_low_uw = -1e6*i(vlow)*supply
let stopped_high_uw = -1e6*i(vhigh)*supply
let mon_low_v = v(mon_low)
let mon_high_v = v(mon_high)
echo "stopped_low_uw = $&stopped_low_uw"
echo "stopped_high_uw = $&stopped_high_uw"
echo "mon_low_v = $&mon_low_v"
echo "mon_high_v = $&mon_high_v"
.endc
.end
