* vco bench: band and control sweep with the real bias and output buffer

.param lo=0.35 hi={vdd-0.35} mid={vdd/2}

* supply and bias
vdd vdd 0 {vdd}
ren en vdd 1k
xbias vdd 0 en ib_cp ib_vco vmid bias
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u                 $ pump input diode copy

* schedule
* 6 ns at 0.3 V for start-up, then bands 0 to 31 with five vctrl levels each, up in even bands
* and down in odd, then band 0 with cal high. Band b holds each level for 4 + 0.145 b ns, which
* leaves 1.5 periods after settling at the slow corner with 15% to spare.
* The vb and vc sources below are generated: paste the output of python3 benches/vco_schedule.py.

* cal through a logic output resistance
vcal calsrc 0 pwl(0 0 1005.4n 0 1005.8n {vdd})
rcal calsrc cal 2k

* band code through a logic output resistance
vb0 s0 0 pwl(0 0 25.800n 0 26.200n {vdd} 46.525n {vdd} 46.925n 0 67.975n 0 68.375n {vdd} 90.150n {vdd}
+ 90.550n 0 113.050n 0 113.450n {vdd} 136.675n {vdd} 137.075n 0 161.025n 0 161.425n {vdd} 186.100n {vdd}
+ 186.500n 0 211.900n 0 212.300n {vdd} 238.425n {vdd} 238.825n 0 265.675n 0 266.075n {vdd} 293.650n {vdd}
+ 294.050n 0 322.350n 0 322.750n {vdd} 351.775n {vdd} 352.175n 0 381.925n 0 382.325n {vdd} 412.800n {vdd}
+ 413.200n 0 444.400n 0 444.800n {vdd} 476.725n {vdd} 477.125n 0 509.775n 0 510.175n {vdd} 543.550n {vdd}
+ 543.950n 0 578.050n 0 578.450n {vdd} 613.275n {vdd} 613.675n 0 649.225n 0 649.625n {vdd} 685.900n {vdd}
+ 686.300n 0 723.300n 0 723.700n {vdd} 761.425n {vdd} 761.825n 0 800.275n 0 800.675n {vdd} 839.850n {vdd}
+ 840.250n 0 880.150n 0 880.550n {vdd} 921.175n {vdd} 921.575n 0 962.925n 0 963.325n {vdd} 1005.400n {vdd}
+ 1005.800n 0)
vb1 s1 0 pwl(0 0 46.525n 0 46.925n {vdd} 90.150n {vdd} 90.550n 0 136.675n 0 137.075n {vdd} 186.100n {vdd}
+ 186.500n 0 238.425n 0 238.825n {vdd} 293.650n {vdd} 294.050n 0 351.775n 0 352.175n {vdd} 412.800n {vdd}
+ 413.200n 0 476.725n 0 477.125n {vdd} 543.550n {vdd} 543.950n 0 613.275n 0 613.675n {vdd} 685.900n {vdd}
+ 686.300n 0 761.425n 0 761.825n {vdd} 839.850n {vdd} 840.250n 0 921.175n 0 921.575n {vdd} 1005.400n {vdd}
+ 1005.800n 0)
vb2 s2 0 pwl(0 0 90.150n 0 90.550n {vdd} 186.100n {vdd} 186.500n 0 293.650n 0 294.050n {vdd} 412.800n {vdd}
+ 413.200n 0 543.550n 0 543.950n {vdd} 685.900n {vdd} 686.300n 0 839.850n 0 840.250n {vdd} 1005.400n {vdd}
+ 1005.800n 0)
vb3 s3 0 pwl(0 0 186.100n 0 186.500n {vdd} 412.800n {vdd} 413.200n 0 685.900n 0 686.300n {vdd} 1005.400n {vdd}
+ 1005.800n 0)
vb4 s4 0 pwl(0 0 412.800n 0 413.200n {vdd} 1005.400n {vdd} 1005.800n 0)
rb0 s0 d0 2k
rb1 s1 d1 2k
rb2 s2 d2 2k
rb3 s3 d3 2k
rb4 s4 d4 2k

* control voltage
vc vsrc 0 pwl(0 0.3 5.600n 0.3 6.000n {lo} 9.600n {lo} 10.000n {mid-0.17} 13.600n {mid-0.17}
+ 14.000n {mid} 17.600n {mid} 18.000n {mid+0.17} 21.600n {mid+0.17} 22.000n {hi} 25.600n {hi}
+ 26.000n {hi} 29.745n {hi} 30.145n {mid+0.17} 33.890n {mid+0.17} 34.290n {mid} 38.035n {mid}
+ 38.435n {mid-0.17} 42.180n {mid-0.17} 42.580n {lo} 46.325n {lo} 46.725n {lo} 50.615n {lo}
+ 51.015n {mid-0.17} 54.905n {mid-0.17} 55.305n {mid} 59.195n {mid} 59.595n {mid+0.17} 63.485n {mid+0.17}
+ 63.885n {hi} 67.775n {hi} 68.175n {hi} 72.210n {hi} 72.610n {mid+0.17} 76.645n {mid+0.17}
+ 77.045n {mid} 81.080n {mid} 81.480n {mid-0.17} 85.515n {mid-0.17} 85.915n {lo} 89.950n {lo}
+ 90.350n {lo} 94.530n {lo} 94.930n {mid-0.17} 99.110n {mid-0.17} 99.510n {mid} 103.690n {mid}
+ 104.090n {mid+0.17} 108.270n {mid+0.17} 108.670n {hi} 112.850n {hi} 113.250n {hi} 117.575n {hi}
+ 117.975n {mid+0.17} 122.300n {mid+0.17} 122.700n {mid} 127.025n {mid} 127.425n {mid-0.17} 131.750n {mid-0.17}
+ 132.150n {lo} 136.475n {lo} 136.875n {lo} 141.345n {lo} 141.745n {mid-0.17} 146.215n {mid-0.17}
+ 146.615n {mid} 151.085n {mid} 151.485n {mid+0.17} 155.955n {mid+0.17} 156.355n {hi} 160.825n {hi}
+ 161.225n {hi} 165.840n {hi} 166.240n {mid+0.17} 170.855n {mid+0.17} 171.255n {mid} 175.870n {mid}
+ 176.270n {mid-0.17} 180.885n {mid-0.17} 181.285n {lo} 185.900n {lo} 186.300n {lo} 191.060n {lo}
+ 191.460n {mid-0.17} 196.220n {mid-0.17} 196.620n {mid} 201.380n {mid} 201.780n {mid+0.17} 206.540n {mid+0.17}
+ 206.940n {hi} 211.700n {hi} 212.100n {hi} 217.005n {hi} 217.405n {mid+0.17} 222.310n {mid+0.17}
+ 222.710n {mid} 227.615n {mid} 228.015n {mid-0.17} 232.920n {mid-0.17} 233.320n {lo} 238.225n {lo}
+ 238.625n {lo} 243.675n {lo} 244.075n {mid-0.17} 249.125n {mid-0.17} 249.525n {mid} 254.575n {mid}
+ 254.975n {mid+0.17} 260.025n {mid+0.17} 260.425n {hi} 265.475n {hi} 265.875n {hi} 271.070n {hi}
+ 271.470n {mid+0.17} 276.665n {mid+0.17} 277.065n {mid} 282.260n {mid} 282.660n {mid-0.17} 287.855n {mid-0.17}
+ 288.255n {lo} 293.450n {lo} 293.850n {lo} 299.190n {lo} 299.590n {mid-0.17} 304.930n {mid-0.17}
+ 305.330n {mid} 310.670n {mid} 311.070n {mid+0.17} 316.410n {mid+0.17} 316.810n {hi} 322.150n {hi}
+ 322.550n {hi} 328.035n {hi} 328.435n {mid+0.17} 333.920n {mid+0.17} 334.320n {mid} 339.805n {mid}
+ 340.205n {mid-0.17} 345.690n {mid-0.17} 346.090n {lo} 351.575n {lo} 351.975n {lo} 357.605n {lo}
+ 358.005n {mid-0.17} 363.635n {mid-0.17} 364.035n {mid} 369.665n {mid} 370.065n {mid+0.17} 375.695n {mid+0.17}
+ 376.095n {hi} 381.725n {hi} 382.125n {hi} 387.900n {hi} 388.300n {mid+0.17} 394.075n {mid+0.17}
+ 394.475n {mid} 400.250n {mid} 400.650n {mid-0.17} 406.425n {mid-0.17} 406.825n {lo} 412.600n {lo}
+ 413.000n {lo} 418.920n {lo} 419.320n {mid-0.17} 425.240n {mid-0.17} 425.640n {mid} 431.560n {mid}
+ 431.960n {mid+0.17} 437.880n {mid+0.17} 438.280n {hi} 444.200n {hi} 444.600n {hi} 450.665n {hi}
+ 451.065n {mid+0.17} 457.130n {mid+0.17} 457.530n {mid} 463.595n {mid} 463.995n {mid-0.17} 470.060n {mid-0.17}
+ 470.460n {lo} 476.525n {lo} 476.925n {lo} 483.135n {lo} 483.535n {mid-0.17} 489.745n {mid-0.17}
+ 490.145n {mid} 496.355n {mid} 496.755n {mid+0.17} 502.965n {mid+0.17} 503.365n {hi} 509.575n {hi}
+ 509.975n {hi} 516.330n {hi} 516.730n {mid+0.17} 523.085n {mid+0.17} 523.485n {mid} 529.840n {mid}
+ 530.240n {mid-0.17} 536.595n {mid-0.17} 536.995n {lo} 543.350n {lo} 543.750n {lo} 550.250n {lo}
+ 550.650n {mid-0.17} 557.150n {mid-0.17} 557.550n {mid} 564.050n {mid} 564.450n {mid+0.17} 570.950n {mid+0.17}
+ 571.350n {hi} 577.850n {hi} 578.250n {hi} 584.895n {hi} 585.295n {mid+0.17} 591.940n {mid+0.17}
+ 592.340n {mid} 598.985n {mid} 599.385n {mid-0.17} 606.030n {mid-0.17} 606.430n {lo} 613.075n {lo}
+ 613.475n {lo} 620.265n {lo} 620.665n {mid-0.17} 627.455n {mid-0.17} 627.855n {mid} 634.645n {mid}
+ 635.045n {mid+0.17} 641.835n {mid+0.17} 642.235n {hi} 649.025n {hi} 649.425n {hi} 656.360n {hi}
+ 656.760n {mid+0.17} 663.695n {mid+0.17} 664.095n {mid} 671.030n {mid} 671.430n {mid-0.17} 678.365n {mid-0.17}
+ 678.765n {lo} 685.700n {lo} 686.100n {lo} 693.180n {lo} 693.580n {mid-0.17} 700.660n {mid-0.17}
+ 701.060n {mid} 708.140n {mid} 708.540n {mid+0.17} 715.620n {mid+0.17} 716.020n {hi} 723.100n {hi}
+ 723.500n {hi} 730.725n {hi} 731.125n {mid+0.17} 738.350n {mid+0.17} 738.750n {mid} 745.975n {mid}
+ 746.375n {mid-0.17} 753.600n {mid-0.17} 754.000n {lo} 761.225n {lo} 761.625n {lo} 768.995n {lo}
+ 769.395n {mid-0.17} 776.765n {mid-0.17} 777.165n {mid} 784.535n {mid} 784.935n {mid+0.17} 792.305n {mid+0.17}
+ 792.705n {hi} 800.075n {hi} 800.475n {hi} 807.990n {hi} 808.390n {mid+0.17} 815.905n {mid+0.17}
+ 816.305n {mid} 823.820n {mid} 824.220n {mid-0.17} 831.735n {mid-0.17} 832.135n {lo} 839.650n {lo}
+ 840.050n {lo} 847.710n {lo} 848.110n {mid-0.17} 855.770n {mid-0.17} 856.170n {mid} 863.830n {mid}
+ 864.230n {mid+0.17} 871.890n {mid+0.17} 872.290n {hi} 879.950n {hi} 880.350n {hi} 888.155n {hi}
+ 888.555n {mid+0.17} 896.360n {mid+0.17} 896.760n {mid} 904.565n {mid} 904.965n {mid-0.17} 912.770n {mid-0.17}
+ 913.170n {lo} 920.975n {lo} 921.375n {lo} 929.325n {lo} 929.725n {mid-0.17} 937.675n {mid-0.17}
+ 938.075n {mid} 946.025n {mid} 946.425n {mid+0.17} 954.375n {mid+0.17} 954.775n {hi} 962.725n {hi}
+ 963.125n {hi} 971.220n {hi} 971.620n {mid+0.17} 979.715n {mid+0.17} 980.115n {mid} 988.210n {mid}
+ 988.610n {mid-0.17} 996.705n {mid-0.17} 997.105n {lo} 1013.600n {lo})
* lifts the 0.3 V start to vdd for the second run
vtop vctrl0 vsrc 0
rc vctrl0 vctrl 1k
* wire load estimate
cwc vctrl 0 15f

* device under test and its load
xdut vdd 0 vctrl vmid cal d4 d3 d2 d1 d0 ib_vco out vco
xbuf vdd 0 out clk_out clk_int outbuf
cout clk_out 0 200f
cint clk_int 0 20f

* start the ring off its metastable point
.ic v(xdut.r1)=0 v(xdut.r2)={vdd}

.option method=trap trtol=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep
tran 5p 1013.6n 0 50p
let half = v(vdd)[0]/2
let code = 32*(v(cal) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let supply = v(vdd)[0]
echo "vco bench supply $&supply volt"
wrdata vco_sweep.txt v(out) v(vctrl) code

* band 0 with vctrl at vdd, on a finer step cap for the ring's highest frequency
let raise = supply - 0.3
alter vtop dc = $&raise
tran 5p 14n 0 10p
let half = v(vdd)[0]/2
let code = 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
wrdata vco_high.txt v(out) v(vctrl) code
.endc

.end
