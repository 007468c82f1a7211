pump bench, oscillator gain: the ring at one band and control voltage, through the output buffer
.include benches/drivers.spice

.param band4=0 band3=0 band2=0 band1=0 band0=0
.param vcontrol=0.6 step=16p stop=26n

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level={vdd}
xbias vdd 0 en ib_cp ib_vco vmid bias
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
xup up 0 bench_level level=0
xupb upb 0 bench_level level={vdd}
xdn dn 0 bench_level level=0
xdnb dnb 0 bench_level level={vdd}
xfilter vctrl 0 filter

* band code and the ring's own cal, from logic
xb4 b4 0 bench_level level={band4*vdd}
xb3 b3 0 bench_level level={band3*vdd}
xb2 b2 0 bench_level level={band2*vdd}
xb1 b1 0 bench_level level={band1*vdd}
xb0 b0 0 bench_level level={band0*vdd}
xvcocal vcocal 0 bench_level level=0

* the ring's control input is driven apart from the pump, which cal holds at vmid
xcontrol vcoctl 0 bench_level level={vcontrol}
xvco vdd 0 vcoctl vmid vcocal b4 b3 b2 b1 b0 ib_vco ring vco
xbuf vdd 0 ring vcocal clk_out clk_int outbuf
cclk clk_out 0 200f
cint clk_int 0 20f

* the forced ring node keeps the start off the ring's metastable point
.ic v(ring)=0
.options method=trap
.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pump_gain.txt v(clk_int)
.endc
.end
