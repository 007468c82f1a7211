monitor divider bench, highest frequency: the ring in band 0 with vctrl at vdd, divider enabled after 15 ns
.include benches/drivers.spice

.param step=6.67p stop=72.2n

vdd vdd 0 {vdd}
xen en_bias 0 bench_level level={vdd}
xctl vctrl 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en_bias ib_cp ib_vco vmid bias
* stands for the pump's input diode on ib_cp
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u

* band 0, the fastest
xvco vdd 0 vctrl vmid cal 0 0 0 0 0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk outbuf
croot clk_out 0 200f

* gate copy of the prescaler's clock devices, on the same clk_int net
xprep vdd clk vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
xpren 0 clk 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=4
cwclk clk 0 5f

* enable from logic
ven en_src 0 pwl(0 0 15n 0 15.1n {vdd})
xenbuf en_src en vdd 0 bench_buffer wp=2.5u

* divider on its own supply, loaded by one logic input
vdiv vdiv 0 {vdd}
xdut vdiv 0 clk en mon_clk mondiv
xnextp next mon_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xnextn next mon_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
cnext next 0 2f
cwmon mon_clk 0 8f

.option method=trap
* the ring output off mid-rail starts the oscillation at once
.ic v(ring)={vdd/2+0.1}
.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints trantime
wrdata mondiv_ring.txt v(ring) v(clk) v(en) v(mon_clk)
.endc
.end
