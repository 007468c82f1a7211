* model fit: ring frequency against band and vctrl, with the bias and the output buffer
* model_corner.spice holds the corner's models and netlists; model_vco_values.spice holds the
* band and vctrl schedule (vband4..vband0, vctl), cal_level, cal_hold, and the step and stop time as vectors
.include model_corner.spice
.include model_vco_values.spice

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
* cal starts high, as the logic holds it through start-up, so the fixed source's filtered gate
* settles through its bypass rather than over microseconds
vcal cal_src 0 pwl(0 {vdd} {cal_hold} {vdd} {cal_hold + 50p} {cal_level})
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
.ic v(xvco.xring.r1)=0 v(xvco.xring.r2)={vdd}
.options method=trap

* The frequency is read on the ring node. The buffer's input biases itself through its coupling
* capacitor for some 10 ns after every start or band change, which moves the clk_int edges meanwhile,
* so clk_int's edges are only counted.
.control
set num_threads=1
save v(ring) v(clk_int)
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata model_vco.txt v(ring) v(clk_int)
.endc
.end
