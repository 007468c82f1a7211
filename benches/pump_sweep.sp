pump bench, currents: up or dn held on, vctrl forced across the control window
.include benches/drivers.spice

.param up_on=1

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
xup up 0 bench_level level={up_on*vdd}
xupb upb 0 bench_level level={(1-up_on)*vdd}
xdn dn 0 bench_level level={(1-up_on)*vdd}
xdnb dnb 0 bench_level level={up_on*vdd}
xvcocal vcocal 0 bench_level level=0

* the oscillator's control input and bias diodes as the load on vctrl and ib_vco
xload vdd 0 vctrl vmid vcocal ib_vco load_pfx load_pcas load_pctl vco_bias

vforce vctrl 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vforce 0.3 0.96 0.01
wrdata pump_sweep.txt i(vforce)
.endc
.end
