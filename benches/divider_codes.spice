* ratios 10 to 20 in turn at 1.1 ghz, written by measure.divider
.param freq=1.100000e+09 stop=1.279655e-06
vp3 p3_src 0 pwl(0.000000e+00 0 4.740455e-07 0 4.740955e-07 {vdd} 7.403636e-07 {vdd} 7.404136e-07 0 8.532182e-07 0 8.532682e-07 {vdd})
rp3 p3_src p3 1k
vp2 p2_src 0 pwl(0.000000e+00 {vdd} 4.576818e-07 {vdd} 4.577318e-07 0 7.212727e-07 0 7.213227e-07 {vdd} 8.532182e-07 {vdd} 8.532682e-07 0)
rp2 p2_src p2 1k
vp1 p1_src 0 pwl(0.000000e+00 0 1.639545e-07 0 1.640045e-07 {vdd} 4.576818e-07 {vdd} 4.577318e-07 0 7.212727e-07 0 7.213227e-07 {vdd} 8.532182e-07 {vdd} 8.532682e-07 0 1.130136e-06 0 1.130186e-06 {vdd})
rp1 p1_src p1 1k
vp0 p0_src 0 pwl(0.000000e+00 {vdd} 1.639545e-07 {vdd} 1.640045e-07 0 3.524000e-07 0 3.524500e-07 {vdd} 4.576818e-07 {vdd} 4.577318e-07 0 7.212727e-07 0 7.213227e-07 {vdd} 1.130136e-06 {vdd} 1.130186e-06 0)
rp0 p0_src p0 1k
vs s_src 0 pwl(0.000000e+00 0 8.079091e-08 0 8.084091e-08 {vdd} 1.639545e-07 {vdd} 1.640045e-07 0 2.544909e-07 0 2.545409e-07 {vdd} 3.524000e-07 {vdd} 3.524500e-07 0 5.939727e-07 0 5.940227e-07 {vdd} 8.532182e-07 {vdd} 8.532682e-07 0 9.879909e-07 0 9.880409e-07 {vdd} 1.130136e-06 {vdd} 1.130186e-06 0)
rs s_src s 1k
