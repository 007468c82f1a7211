* 1 ghz and 40 %, written by measure.dutymon
.param freq=1.000000e+09 duty=0.4 stop=2.001500e-06
vpol pol_src 0 pwl(0.000000e+00 0 1.200000e-09 0 1.250000e-09 {vdd} 9.812000e-07 {vdd} 9.812500e-07 0)
rpol pol_src pol 1k
ven en_src 0 pwl(0.000000e+00 {vdd} 1.961200e-06 {vdd} 1.961250e-06 0)
ren en_src en 1k
vcode5 code5_src 0 pwl(0.000000e+00 0 9.212000e-07 0 9.212500e-07 {vdd} 9.812000e-07 {vdd} 9.812500e-07 0 1.661200e-06 0 1.661250e-06 {vdd})
rcode5 code5_src code5 1k
vcode4 code4_src 0 pwl(0.000000e+00 {vdd} 9.212000e-07 {vdd} 9.212500e-07 0 9.812000e-07 0 9.812500e-07 {vdd} 1.661200e-06 {vdd} 1.661250e-06 0)
rcode4 code4_src code4 1k
vcode3 code3_src 0 pwl(0.000000e+00 0 7.612000e-07 0 7.612500e-07 {vdd} 9.212000e-07 {vdd} 9.212500e-07 0 9.812000e-07 0 9.812500e-07 {vdd} 1.661200e-06 {vdd} 1.661250e-06 0 1.821200e-06 0 1.821250e-06 {vdd})
rcode3 code3_src code3 1k
vcode2 code2_src 0 pwl(0.000000e+00 0 6.812000e-07 0 6.812500e-07 {vdd} 7.612000e-07 {vdd} 7.612500e-07 0 8.412000e-07 0 8.412500e-07 {vdd} 9.212000e-07 {vdd} 9.212500e-07 0 9.812000e-07 0 9.812500e-07 {vdd} 1.661200e-06 {vdd} 1.661250e-06 0 1.741200e-06 0 1.741250e-06 {vdd} 1.821200e-06 {vdd} 1.821250e-06 0 1.901200e-06 0 1.901250e-06 {vdd})
rcode2 code2_src code2 1k
vcode1 code1_src 0 pwl(0.000000e+00 {vdd} 6.812000e-07 {vdd} 6.812500e-07 0 7.212000e-07 0 7.212500e-07 {vdd} 7.612000e-07 {vdd} 7.612500e-07 0 8.012000e-07 0 8.012500e-07 {vdd} 8.412000e-07 {vdd} 8.412500e-07 0 8.812000e-07 0 8.812500e-07 {vdd} 9.212000e-07 {vdd} 9.212500e-07 0 9.612000e-07 0 9.612500e-07 {vdd} 1.661200e-06 {vdd} 1.661250e-06 0 1.701200e-06 0 1.701250e-06 {vdd} 1.741200e-06 {vdd} 1.741250e-06 0 1.781200e-06 0 1.781250e-06 {vdd} 1.821200e-06 {vdd} 1.821250e-06 0 1.861200e-06 0 1.861250e-06 {vdd} 1.901200e-06 {vdd} 1.901250e-06 0 1.941200e-06 0 1.941250e-06 {vdd})
rcode1 code1_src code1 1k
vcode0 code0_src 0 pwl(0.000000e+00 0 6.612000e-07 0 6.612500e-07 {vdd} 6.812000e-07 {vdd} 6.812500e-07 0 7.012000e-07 0 7.012500e-07 {vdd} 7.212000e-07 {vdd} 7.212500e-07 0 7.412000e-07 0 7.412500e-07 {vdd} 7.612000e-07 {vdd} 7.612500e-07 0 7.812000e-07 0 7.812500e-07 {vdd} 8.012000e-07 {vdd} 8.012500e-07 0 8.212000e-07 0 8.212500e-07 {vdd} 8.412000e-07 {vdd} 8.412500e-07 0 8.612000e-07 0 8.612500e-07 {vdd} 8.812000e-07 {vdd} 8.812500e-07 0 9.012000e-07 0 9.012500e-07 {vdd} 9.212000e-07 {vdd} 9.212500e-07 0 9.412000e-07 0 9.412500e-07 {vdd} 9.612000e-07 {vdd} 9.612500e-07 0 1.641200e-06 0 1.641250e-06 {vdd} 1.661200e-06 {vdd} 1.661250e-06 0 1.681200e-06 0 1.681250e-06 {vdd} 1.701200e-06 {vdd} 1.701250e-06 0 1.721200e-06 0 1.721250e-06 {vdd} 1.741200e-06 {vdd} 1.741250e-06 0 1.761200e-06 0 1.761250e-06 {vdd} 1.781200e-06 {vdd} 1.781250e-06 0 1.801200e-06 0 1.801250e-06 {vdd} 1.821200e-06 {vdd} 1.821250e-06 0 1.841200e-06 0 1.841250e-06 {vdd} 1.861200e-06 {vdd} 1.861250e-06 0 1.881200e-06 0 1.881250e-06 {vdd} 1.901200e-06 {vdd} 1.901250e-06 0 1.921200e-06 0 1.921250e-06 {vdd} 1.941200e-06 {vdd} 1.941250e-06 0)
rcode0 code0_src code0 1k
