* model fit: pfd delay, reset width and late window, with the pump as its load
* model_corner.spice holds the corner's models and netlists; model_pfd_values.spice holds the
* ref and div sources (vref, vdiv) and the step and stop time as vectors
.include model_corner.spice
.include model_pfd_values.spice

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias

* ref and div as from logic gates
xbref ref_src ref vdd 0 bench_buffer
xbdiv div_src div vdd 0 bench_buffer

xpfd vdd 0 ref div up upb dn dnb late pfd
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
vhold vctrl 0 {vdd/2}

* wire load estimate, as in the analog top, and the logic input on late
cwref ref 0 5f
cwdiv div 0 10f
cwup up 0 4f
cwupb upb 0 4f
cwdn dn 0 4f
cwdnb dnb 0 4f
clate late 0 5f

.options method=trap

.control
set num_threads=1
save v(ref) v(div) v(up) v(dn) v(late)
tran 2p $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata model_pfd.txt v(ref) v(div) v(up) v(dn) v(late)
.endc
.end
