* 1 ghz and 40 %, pol high, written by measure.dutymon
.param freq=1.000000e+09 duty=0.4 stop=7.615000e-07
.ic v(xdut.filter_mid)={0.6*vdd} v(xdut.filter)={0.6*vdd}
vpol pol_src 0 pwl(0.000000e+00 {vdd})
rpol pol_src pol 1k
ven en_src 0 pwl(0.000000e+00 {vdd})
ren en_src en 1k
vcode5 code5_src 0 pwl(0.000000e+00 0 7.012000e-07 0 7.012500e-07 {vdd})
rcode5 code5_src code5 1k
vcode4 code4_src 0 pwl(0.000000e+00 {vdd} 7.012000e-07 {vdd} 7.012500e-07 0)
rcode4 code4_src code4 1k
vcode3 code3_src 0 pwl(0.000000e+00 0 5.412000e-07 0 5.412500e-07 {vdd} 7.012000e-07 {vdd} 7.012500e-07 0)
rcode3 code3_src code3 1k
vcode2 code2_src 0 pwl(0.000000e+00 0 4.612000e-07 0 4.612500e-07 {vdd} 5.412000e-07 {vdd} 5.412500e-07 0 6.212000e-07 0 6.212500e-07 {vdd} 7.012000e-07 {vdd} 7.012500e-07 0)
rcode2 code2_src code2 1k
vcode1 code1_src 0 pwl(0.000000e+00 {vdd} 4.612000e-07 {vdd} 4.612500e-07 0 5.012000e-07 0 5.012500e-07 {vdd} 5.412000e-07 {vdd} 5.412500e-07 0 5.812000e-07 0 5.812500e-07 {vdd} 6.212000e-07 {vdd} 6.212500e-07 0 6.612000e-07 0 6.612500e-07 {vdd} 7.012000e-07 {vdd} 7.012500e-07 0 7.412000e-07 0 7.412500e-07 {vdd})
rcode1 code1_src code1 1k
vcode0 code0_src 0 pwl(0.000000e+00 0 4.412000e-07 0 4.412500e-07 {vdd} 4.612000e-07 {vdd} 4.612500e-07 0 4.812000e-07 0 4.812500e-07 {vdd} 5.012000e-07 {vdd} 5.012500e-07 0 5.212000e-07 0 5.212500e-07 {vdd} 5.412000e-07 {vdd} 5.412500e-07 0 5.612000e-07 0 5.612500e-07 {vdd} 5.812000e-07 {vdd} 5.812500e-07 0 6.012000e-07 0 6.012500e-07 {vdd} 6.212000e-07 {vdd} 6.212500e-07 0 6.412000e-07 0 6.412500e-07 {vdd} 6.612000e-07 {vdd} 6.612500e-07 0 6.812000e-07 0 6.812500e-07 {vdd} 7.012000e-07 {vdd} 7.012500e-07 0 7.212000e-07 0 7.212500e-07 {vdd} 7.412000e-07 {vdd} 7.412500e-07 0)
rcode0 code0_src code0 1k
