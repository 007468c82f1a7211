* vco bench: band and control sweep with the real bias and output buffer

.param ts=12n tr=0.4n t0=24n tb={7*ts}
.param lo=0.35 hi={vdd-0.35} mid={vdd/2}

* supply and bias
vdd vdd 0 {vdd}
ren en vdd 1k
xbias vdd 0 en ib_cp ib_vco vmid bias
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u                 $ pump input diode copy

* cal held low
vcal calsrc 0 0
rcal calsrc cal 2k

* band code counts up once every tb after t0, driven through a logic output resistance
vb0 s0 0 pulse(0 {vdd} {t0+1*tb-tr/2} {tr} {tr} {1*tb-tr} {2*tb})
vb1 s1 0 pulse(0 {vdd} {t0+2*tb-tr/2} {tr} {tr} {2*tb-tr} {4*tb})
vb2 s2 0 pulse(0 {vdd} {t0+4*tb-tr/2} {tr} {tr} {4*tb-tr} {8*tb})
vb3 s3 0 pulse(0 {vdd} {t0+8*tb-tr/2} {tr} {tr} {8*tb-tr} {16*tb})
vb4 s4 0 pulse(0 {vdd} {t0+16*tb-tr/2} {tr} {tr} {16*tb-tr} {32*tb})
rb0 s0 d0 2k
rb1 s1 d1 2k
rb2 s2 d2 2k
rb3 s3 d3 2k
rb4 s4 d4 2k

* control voltage
* vdd first (band 0 at the top of its range), then seven levels a band, up in even bands and down in odd
vc vsrc 0 pwl(0 {vdd} {t0-tr} {vdd}
+ {t0} {lo} {t0+1*ts-tr} {lo}
+ {t0+1*ts} {mid-0.17} {t0+2*ts-tr} {mid-0.17}
+ {t0+2*ts} {mid-0.085} {t0+3*ts-tr} {mid-0.085}
+ {t0+3*ts} {mid} {t0+4*ts-tr} {mid}
+ {t0+4*ts} {mid+0.085} {t0+5*ts-tr} {mid+0.085}
+ {t0+5*ts} {mid+0.17} {t0+6*ts-tr} {mid+0.17}
+ {t0+6*ts} {hi} {t0+8*ts-tr} {hi}
+ {t0+8*ts} {mid+0.17} {t0+9*ts-tr} {mid+0.17}
+ {t0+9*ts} {mid+0.085} {t0+10*ts-tr} {mid+0.085}
+ {t0+10*ts} {mid} {t0+11*ts-tr} {mid}
+ {t0+11*ts} {mid-0.085} {t0+12*ts-tr} {mid-0.085}
+ {t0+12*ts} {mid-0.17} {t0+13*ts-tr} {mid-0.17}
+ {t0+13*ts} {lo} {t0+14*ts} {lo}) r={t0}
rc vsrc vctrl 5k
* wire load estimate
cwc vctrl 0 15f

* device under test and its load
xdut vdd 0 vctrl vmid cal d4 d3 d2 d1 d0 ib_vco out vco
xbuf vdd 0 out clk_out clk_int outbuf
cout clk_out 0 200f
cint clk_int 0 20f

* start the ring off its metastable point
.ic v(xdut.r1)=0 v(xdut.r2)={vdd}

.option method=trap trtol=0.5

.control
set num_threads=1
* stop time is t0 + 32 tb
tran 5p 2712n 0 50p
let half = v(vdd)[0]/2
let code = 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let supply = v(vdd)[0]
echo "vco bench supply $&supply volt"
set wr_singlescale
set wr_vecnames
wrdata vco_sweep.txt v(out) v(vctrl) code
.endc

.end
