* three-stage current-starved ring with a 5-bit capacitor bank
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out

* control select
xcalp calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ logic inverter, minimum size
xcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u              $ logic inverter, minimum size
xtvn vctrl calb vc vss sg13_lv_nmos w=2u l=0.13u                $ drives only a gate, so on-resistance sets a short rc
xtvp vctrl cal vc vdd sg13_lv_pmos w=2u l=0.13u                 $ as xtvn
xtmn vmid cal vc vss sg13_lv_nmos w=2u l=0.13u                  $ matched to the vctrl gate
xtmp vmid calb vc vdd sg13_lv_pmos w=2u l=0.13u                 $ matched to the vctrl gate

* fixed current
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=4          $ 10 ua input diode, long for mirror accuracy
xpfx nfix ib_vco vdd vdd sg13_lv_pmos w=20u l=1u ng=20          $ five times xpin, same finger
xnfd nfix nfix vss vss sg13_lv_nmos w=8u l=1u ng=4              $ long for mirror accuracy
xnfx pbias nfix vss vss sg13_lv_nmos w=8u l=1u ng=4             $ 1:1 with xnfd

* control current
xnct pbias vc ns vss sg13_lv_nmos w=32u l=0.26u ng=16           $ wide, so its source follows vc with little gate drive
xrct ns vss vss rppd w=1u l=34u b=0                             $ about 9 kohm, r times branch current sets kvco/f

* starving bias
xpbd pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4         $ branch diode, ring sources are three times
xpbn nbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4         $ copy of the branch current for the nmos side
xnbd nbias nbias vss vss sg13_lv_nmos w=4u l=0.26u ng=2         $ ring sinks are three times

* ring stage 1
xps1 p1 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12          $ starving source, twice minimum length for flicker
xpi1 r1 out p1 vdd sg13_lv_pmos w=6u l=0.13u ng=3               $ minimum length for speed, strong enough that the sources set the delay
xni1 r1 out n1 vss sg13_lv_nmos w=3u l=0.13u ng=2               $ half the pmos width
xns1 n1 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6           $ starving sink, twice minimum length for flicker

* ring stage 2
xps2 p2 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12          $ as xps1
xpi2 r2 r1 p2 vdd sg13_lv_pmos w=6u l=0.13u ng=3                $ as xpi1
xni2 r2 r1 n2 vss sg13_lv_nmos w=3u l=0.13u ng=2                $ as xni1
xns2 n2 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6           $ as xns1

* ring stage 3
xps3 p3 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12          $ as xps1
xpi3 out r2 p3 vdd sg13_lv_pmos w=6u l=0.13u ng=3               $ as xpi1
xni3 out r2 n3 vss sg13_lv_nmos w=3u l=0.13u ng=2               $ as xni1
xns3 n3 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6           $ as xns1

* band bank on r1
xc10 r1 s10 cap_cmim w=1.48u l=1.48u                            $ unit, about 3.5 ff, step at band 0 below the band span
xs10 s10 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ small, so the off-state junction adds little to the node
xc11 r1 s11 cap_cmim w=2.1u l=2.1u                              $ two units
xs11 s11 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2         $ twice xs10
xc12 r1 s12 cap_cmim w=2.96u l=2.96u                            $ four units
xs12 s12 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4         $ four times xs10
xc13 r1 s13 cap_cmim w=4.19u l=4.19u                            $ eight units
xs13 s13 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8         $ eight times xs10
xc14 r1 s14 cap_cmim w=5.93u l=5.93u                            $ sixteen units
xs14 s14 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16        $ sixteen times xs10

* band bank on r2
xc20 r2 s20 cap_cmim w=1.48u l=1.48u                            $ as xc10
xs20 s20 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ as xs10
xc21 r2 s21 cap_cmim w=2.1u l=2.1u                              $ as xc11
xs21 s21 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2         $ as xs11
xc22 r2 s22 cap_cmim w=2.96u l=2.96u                            $ as xc12
xs22 s22 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4         $ as xs12
xc23 r2 s23 cap_cmim w=4.19u l=4.19u                            $ as xc13
xs23 s23 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8         $ as xs13
xc24 r2 s24 cap_cmim w=5.93u l=5.93u                            $ as xc14
xs24 s24 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16        $ as xs14

* band bank on out
xc30 out s30 cap_cmim w=1.48u l=1.48u                           $ as xc10
xs30 s30 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ as xs10
xc31 out s31 cap_cmim w=2.1u l=2.1u                             $ as xc11
xs31 s31 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2         $ as xs11
xc32 out s32 cap_cmim w=2.96u l=2.96u                           $ as xc12
xs32 s32 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4         $ as xs12
xc33 out s33 cap_cmim w=4.19u l=4.19u                           $ as xc13
xs33 s33 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8         $ as xs13
xc34 out s34 cap_cmim w=5.93u l=5.93u                           $ as xc14
xs34 s34 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16        $ as xs14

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
