* model fit: divider delay from clk_int to the divided clock, at the ratio and ring frequency that the values give
* model_corner.spice holds the corner's models and netlists; model_divider_values.spice holds the
* band, ratio and vctrl levels (band_level4..0, p_level3..0, s_level, vctl_level) and the step and stop
* time as vectors
.include model_corner.spice
.include model_divider_values.spice

vsup vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias
* stands for the pump's input diode on ib_cp
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=24u l=2u ng=12

xb4 band4 0 bench_level level={band_level4}
xb3 band3 0 bench_level level={band_level3}
xb2 band2 0 bench_level level={band_level2}
xb1 band1 0 bench_level level={band_level1}
xb0 band0 0 bench_level level={band_level0}
xctl vctrl 0 bench_level level={vctl_level}
* ratio from the values file
xp3 p3 0 bench_level level={p_level3}
xp2 p2 0 bench_level level={p_level2}
xp1 p1 0 bench_level level={p_level1}
xp0 p0 0 bench_level level={p_level0}
xs s 0 bench_level level={s_level}
xmon mon_en 0 bench_level level=0
* wire load estimate
cwc vctrl 0 15f
cwint clk_int 0 12f
cwdiv div 0 10f

xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk_int outbuf
xdiv vdd 0 clk_int p3 p2 p1 p0 s div divider
xmondiv vdd 0 clk_int mon_en mon_clk mondiv
cout clk_out 0 200f
* pfd input
xpfdin divb div vdd vdd sg13_lv_pmos w=1u l=0.13u
xpfdin2 divb div 0 0 sg13_lv_nmos w=0.5u l=0.13u

* the tspc stages float in dc; a 100 gohm shunt on every node settles the operating point
.option rshunt=1e11
.ic v(xvco.xring.r1)=0 v(xvco.xring.r2)={vdd}
.options method=trap

.control
set num_threads=1
save v(clk_int) v(xdiv.q) v(div)
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata model_divider.txt v(clk_int) v(xdiv.q) v(div)
.endc
.end
