behavioural loop around the transistor-free filter
.include behavioural/models.spice
.include ../spice/filter.spice
.param vdd=1.2 step_at=1.846n
vsup vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {step_at} 50p 50p 9.95n 20n)
vcal cal 0 0
xpfd vdd 0 ref div up upb dn dnb late pfd_model
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump_model
xfilter vctrl 0 filter
xvco vdd 0 vctrl ring vco_model
xdiv vdd 0 ring div divider_model
.ic v(vctrl)=0.6
.tran 20p 3u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata behavioural_loop.txt v(div) v(vctrl) v(late)
.endc
.end
