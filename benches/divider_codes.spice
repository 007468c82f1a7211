* ratios 10 to 20 in turn at 1.1 ghz, written by measure.divider
.param freq=1.100000e+09 stop=5.714727e-07
vp3 p3_src 0 pwl(0.000000e+00 0 2.195000e-07 0 2.195500e-07 {vdd} 3.430909e-07 {vdd} 3.431409e-07 0 3.932182e-07 0 3.932682e-07 {vdd})
rp3 p3_src p3 1k
vp2 p2_src 0 pwl(0.000000e+00 {vdd} 2.031364e-07 {vdd} 2.031864e-07 0 3.240000e-07 0 3.240500e-07 {vdd} 3.932182e-07 {vdd} 3.932682e-07 0)
rp2 p2_src p2 1k
vp1 p1_src 0 pwl(0.000000e+00 0 7.577273e-08 0 7.582273e-08 {vdd} 2.031364e-07 {vdd} 2.031864e-07 0 3.240000e-07 0 3.240500e-07 {vdd} 3.932182e-07 {vdd} 3.932682e-07 0 5.092273e-07 0 5.092773e-07 {vdd})
rp1 p1_src p1 1k
vp0 p0_src 0 pwl(0.000000e+00 {vdd} 7.577273e-08 {vdd} 7.582273e-08 0 1.578545e-07 0 1.579045e-07 {vdd} 2.031364e-07 {vdd} 2.031864e-07 0 3.240000e-07 0 3.240500e-07 {vdd} 5.092273e-07 {vdd} 5.092773e-07 0)
rp0 p0_src p0 1k
vs s_src 0 pwl(0.000000e+00 0 3.897273e-08 0 3.902273e-08 {vdd} 7.577273e-08 {vdd} 7.582273e-08 0 1.154000e-07 0 1.154500e-07 {vdd} 1.578545e-07 {vdd} 1.579045e-07 0 2.703364e-07 0 2.703864e-07 {vdd} 3.932182e-07 {vdd} 3.932682e-07 0 4.498091e-07 0 4.498591e-07 {vdd} 5.092273e-07 {vdd} 5.092773e-07 0)
rs s_src s 1k
