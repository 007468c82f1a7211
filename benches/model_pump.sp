* model fit: pump currents from 0 v to vdd, vmid, and the cal hold of vctrl
* model_corner.spice holds the corner's models and netlists, and the vector points the sweep's
* number of steps
.include model_corner.spice
.include model_pump_values.spice

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xbias vdd 0 en ib_cp ib_vco vmid bias

* pfd outputs and cal as static levels through a logic driver's resistance
vup up_src 0 0
rup up_src up 1k
vupb upb_src 0 {vdd}
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k
vcal cal_src 0 0
rcal cal_src cal 1k

xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
vforce vctrl 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let middle = v(vmid)
let sweep_step = supply / points
let sweep_stop = supply + sweep_step / 2
let cal_low = middle - 0.05
let cal_high = middle + 0.051
wrdata model_pump_op.txt supply middle
* vectors stay with their plot, so the sweeps take their bounds as variables
set supply = $&supply
set sweep_step = $&sweep_step
set sweep_stop = $&sweep_stop
set cal_low = $&cal_low
set cal_high = $&cal_high

* up on
alter vup dc = $supply
alter vupb dc = 0
dc vforce 0 $sweep_stop $sweep_step
wrdata model_pump_up.txt i(vforce)

* dn on
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vforce 0 $sweep_stop $sweep_step
wrdata model_pump_dn.txt i(vforce)

* cal on, both currents off, vctrl pulled to vmid
alter vdn dc = 0
alter vdnb dc = $supply
alter vcal dc = $supply
dc vforce $cal_low $cal_high 0.05
wrdata model_pump_cal.txt i(vforce)
.endc
.end
