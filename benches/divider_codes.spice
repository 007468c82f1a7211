* ratios 10 to 20 in turn at 1.1 ghz, written by measure.divider
.param freq=1.100000e+09 stop=6.114727e-07
vp3 p3_src 0 pwl(0.000000e+00 0 2.376818e-07 0 2.377318e-07 {vdd} 3.685455e-07 {vdd} 3.685955e-07 0 4.223091e-07 0 4.223591e-07 {vdd})
rp3 p3_src p3 1k
vp2 p2_src 0 pwl(0.000000e+00 {vdd} 2.213182e-07 {vdd} 2.213682e-07 0 3.494545e-07 0 3.495045e-07 {vdd} 4.223091e-07 {vdd} 4.223591e-07 0)
rp2 p2_src p2 1k
vp1 p1_src 0 pwl(0.000000e+00 0 8.304545e-08 0 8.309545e-08 {vdd} 2.213182e-07 {vdd} 2.213682e-07 0 3.494545e-07 0 3.495045e-07 {vdd} 4.223091e-07 {vdd} 4.223591e-07 0 5.455909e-07 0 5.456409e-07 {vdd})
rp1 p1_src p1 1k
vp0 p0_src 0 pwl(0.000000e+00 {vdd} 8.304545e-08 {vdd} 8.309545e-08 0 1.724000e-07 0 1.724500e-07 {vdd} 2.213182e-07 {vdd} 2.213682e-07 0 3.494545e-07 0 3.495045e-07 {vdd} 5.455909e-07 {vdd} 5.456409e-07 0)
rp0 p0_src p0 1k
vs s_src 0 pwl(0.000000e+00 0 4.260909e-08 0 4.265909e-08 {vdd} 8.304545e-08 {vdd} 8.309545e-08 0 1.263091e-07 0 1.263591e-07 {vdd} 1.724000e-07 {vdd} 1.724500e-07 0 2.921545e-07 0 2.922045e-07 {vdd} 4.223091e-07 {vdd} 4.223591e-07 0 4.825364e-07 0 4.825864e-07 {vdd} 5.455909e-07 {vdd} 5.456409e-07 0)
rs s_src s 1k
