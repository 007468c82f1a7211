* three-stage current-starved ring with a 5-bit capacitor bank
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out

* control select
xcalp calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u             $ logic only
xcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xtvn vctrl calb vc vss sg13_lv_nmos w=1u l=0.13u               $ gate load only, no dc current
xtvp vctrl cal vc vdd sg13_lv_pmos w=1u l=0.13u
xtmn vmid cal vc vss sg13_lv_nmos w=1u l=0.13u                 $ matched to the vctrl gate
xtmp vmid calb vc vdd sg13_lv_pmos w=1u l=0.13u

* fixed current, 2.5 times ib_vco
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=4         $ input diode, long for mirror accuracy
xpfx nfix ib_vco vdd vdd sg13_lv_pmos w=10u l=1u ng=10          $ 2.5 times xpin, same finger
xnfd nfix nfix vss vss sg13_lv_nmos w=4u l=1u ng=2
xnfx pbias nfix vss vss sg13_lv_nmos w=4u l=1u ng=2             $ 1:1 with xnfd

* degenerated control current
xnct pbias vc ns vss sg13_lv_nmos w=16u l=0.26u ng=8            $ wide for low gate drive, so the source follows vc
xrct ns vss vss rppd w=0.5u l=30u b=0                           $ about 16 kohm

* starving bias
xpbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2         $ branch diode, ring sources are 6 times
xpbn nbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2         $ copy of the branch current for the nmos side
xnbd nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u ng=1         $ ring sinks are 6 times

* ring stage 1
xps1 p1 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12           $ twice minimum length for flicker
xpi1 r1 out p1 vdd sg13_lv_pmos w=6u l=0.13u ng=3                $ minimum length for speed
xni1 r1 out n1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xns1 n1 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6            $ twice minimum length for flicker

* ring stage 2
xps2 p2 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12
xpi2 r2 r1 p2 vdd sg13_lv_pmos w=6u l=0.13u ng=3
xni2 r2 r1 n2 vss sg13_lv_nmos w=3u l=0.13u ng=2
xns2 n2 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6

* ring stage 3
xps3 p3 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12
xpi3 out r2 p3 vdd sg13_lv_pmos w=6u l=0.13u ng=3
xni3 out r2 n3 vss sg13_lv_nmos w=3u l=0.13u ng=2
xns3 n3 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6

* band bank on r1
xc10 r1 s10 cap_cmim w=1.6u l=1.6u                              $ unit, about 4 ff
xs10 s10 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ small to keep the off-state junction low
xc11 r1 s11 cap_cmim w=2.26u l=2.26u
xs11 s11 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xc12 r1 s12 cap_cmim w=3.2u l=3.2u
xs12 s12 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xc13 r1 s13 cap_cmim w=4.52u l=4.52u
xs13 s13 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xc14 r1 s14 cap_cmim w=6.4u l=6.4u
xs14 s14 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16

* band bank on r2
xc20 r2 s20 cap_cmim w=1.6u l=1.6u
xs20 s20 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xc21 r2 s21 cap_cmim w=2.26u l=2.26u
xs21 s21 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xc22 r2 s22 cap_cmim w=3.2u l=3.2u
xs22 s22 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xc23 r2 s23 cap_cmim w=4.52u l=4.52u
xs23 s23 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xc24 r2 s24 cap_cmim w=6.4u l=6.4u
xs24 s24 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16

* band bank on out
xc30 out s30 cap_cmim w=1.6u l=1.6u
xs30 s30 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xc31 out s31 cap_cmim w=2.26u l=2.26u
xs31 s31 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xc32 out s32 cap_cmim w=3.2u l=3.2u
xs32 s32 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xc33 out s33 cap_cmim w=4.52u l=4.52u
xs33 s33 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xc34 out s34 cap_cmim w=6.4u l=6.4u
xs34 s34 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16

* wire load estimate
cw1 r1 vss 3f
cw2 r2 vss 3f
cw3 out vss 3f
cw4 pbias vss 3f
cw5 nbias vss 3f
cw6 vc vss 2f
cw7 ns vss 2f
cw8 nfix vss 1f
.ends vco
