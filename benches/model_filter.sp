* model fit: loop filter cell and the rest of the load on vctrl, small signal
* model_corner.spice holds the corner's models and netlists
.include model_corner.spice

* filter cell alone, fed a 1 a ac current
xfilter fnode 0 filter
ifilter 0 fnode dc 0 ac 1
* dc path for the operating point, far above the filter's impedance
rfilter fnode 0 1e12

* vctrl node without the filter: pump with up, dn and cal off, oscillator input and wire
vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xup up 0 bench_level level=0
xupb upb 0 bench_level level={vdd}
xdn dn 0 bench_level level=0
xdnb dnb 0 bench_level level={vdd}
xb4 band4 0 bench_level level={vdd}
xb3 band3 0 bench_level level=0
xb2 band2 0 bench_level level=0
xb1 band1 0 bench_level level=0
xb0 band0 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
* wire load estimate of the analog top
cwc vctrl 0 15f
ivctrl 0 vctrl dc 0 ac 1
vbias vbias 0 {vdd/2}
rbias vbias vctrl 1e9

.control
set num_threads=1
ac dec 10 10k 200meg
set wr_singlescale
set wr_vecnames
let filter_re = real(v(fnode))
let filter_im = imag(v(fnode))
let load_re = real(v(vctrl))
let load_im = imag(v(vctrl))
wrdata model_filter.txt filter_re filter_im load_re load_im
.endc
.end
