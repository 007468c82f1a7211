* model fit: ring frequency at one band and vctrl on a supply of its own, for the pushing
* model_corner.spice holds the corner's models and netlists; model_supply_values.spice holds the
* supply, cal_hold, the band sources (vband4..vband0), vctl, and the step and stop time as vectors
.include model_corner.spice
.include model_supply_values.spice

* only the ring's bias, oscillator and buffer see the supply under test; the control levels keep vdd
vsup vdd 0 {supply}
xen en 0 bench_level level={vdd}
* cal starts high, as the logic holds it through start-up, so the fixed source's filtered gate
* settles through its bypass rather than over microseconds
vcal cal_src 0 pwl(0 {vdd} {cal_hold} {vdd} {cal_hold + 50p} 0)
rcal cal_src cal 1k
xbias vdd 0 en ib_cp ib_vco vmid bias
* stands for the pump's input diode on ib_cp
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=24u l=2u ng=12

* band code through a logic driver's resistance, and vctrl through about the impedance of C2 at
* the ring frequency
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
rctl vctl_src vctrl 100
* wire load estimate
cwc vctrl 0 15f

xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk_int outbuf
* tile clock root, and the divider, monitor and wire on clk_int
cout clk_out 0 200f
cint clk_int 0 30f

* start the ring off its metastable point
.ic v(xvco.xring.r1)=0 v(xvco.xring.r2)={supply}
.options method=trap

.control
set num_threads=1
save v(ring) v(clk_int)
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata model_supply.txt v(ring) v(clk_int)
.endc
.end
