* control input: the select, the control current and the diodes on ib_vco and pbias
* The pump bench loads vctrl and the bias with this cell, so every device that they see belongs here.
.subckt vco_input vdd vss vctrl vmid cal ib_vco pbias

* control select
xcalp calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xtvn vctrl calb vc vss sg13_lv_nmos w=2u l=0.13u                $ drives only a gate, so on-resistance sets a short rc
xtvp vctrl cal vc vdd sg13_lv_pmos w=2u l=0.13u
xtmn vmid cal vc vss sg13_lv_nmos w=2u l=0.13u                  $ matched to the vctrl gate
xtmp vmid calb vc vdd sg13_lv_pmos w=2u l=0.13u

* input diode
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=4          $ 10 ua input diode, long for mirror accuracy

* control current
xnct pbias vc ns vss sg13_lv_nmos w=96u l=0.26u ng=48           $ wide, so its source follows vc with little gate drive
xrct ns vss vss rppd w=3u l=34u b=0                             $ about 3 kohm, r times branch current sets kvco/f

* starving diode
xpbd pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12       $ same length as the ring sources, so the ratio holds over temperature

* wire load estimate
cw1 vc vss 2f
cw2 ns vss 2f
.ends vco_input

* three-stage current-starved ring with a 5-bit capacitor bank
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out

* control input
xinput vdd vss vctrl vmid cal ib_vco pbias vco_input

* fixed current
xpfx nfix ib_vco vdd vdd sg13_lv_pmos w=20u l=1u ng=20          $ five times xpin, same finger
xnfd nfix nfix vss vss sg13_lv_nmos w=16u l=2u ng=8             $ long for flicker
xnfx pbias nfx vss vss sg13_lv_nmos w=48u l=2u ng=24            $ three times xnfd, 150 ua into the branch

* fixed-current filter
* The bias and the fixed-path mirrors are filtered at about 65 khz, far below the loop bandwidth, and
* the control current joins after the filter. cal shorts the resistor so the current settles within
* the start-up wait and every band search.
xrf nfix nfx vss rppd w=0.5u l=400u b=0                         $ about 210 kohm
xcf vss nfx vss vss sg13_lv_nmos w=40u l=25u                    $ gate capacitance, about 12 pf in an eighth of the area of a mim cap
xbf nfix cal nfx vss sg13_lv_nmos w=0.5u l=0.13u

* starving bias
* The branch carries as much current as each ring source (1:1 mirrors), which cuts the relative
* flicker noise of the diodes that every ring current copies.
xpbn nbias pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12
xnbd nbias nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6

* ring stage 1
xps1 p1 pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=12          $ starving source, twice minimum length for flicker
xpi1 r1 out p1 vdd sg13_lv_pmos w=6u l=0.13u ng=3               $ minimum length for speed, strong enough that the sources set the delay
xni1 r1 out n1 vss sg13_lv_nmos w=3u l=0.13u ng=2               $ half the pmos width
xns1 n1 nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=6           $ starving sink, twice minimum length for flicker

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
* Each off plate is held at vdd by a weak pmos, so its level does not depend on the band's history.
xc10 r1 s10 cap_cmim w=1.59u l=1.59u                            $ unit, about 4 ff, so the band 0 step stays inside the band span
xs10 s10 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ small, so the off-state junction adds little to the node
xw10 s10 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u                $ weak, about 150 kohm, enough to set the plate within a few ns
xc11 r1 s11 cap_cmim w=2.25u l=2.25u                              $ two units
xs11 s11 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2         $ twice xs10
xw11 s11 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc12 r1 s12 cap_cmim w=3.17u l=3.17u                            $ four units
xs12 s12 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4         $ four times xs10
xw12 s12 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc13 r1 s13 cap_cmim w=4.49u l=4.49u                            $ eight units
xs13 s13 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8         $ eight times xs10
xw13 s13 band3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc14 r1 s14 cap_cmim w=6.36u l=6.36u                            $ sixteen units
xs14 s14 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16        $ sixteen times xs10
xw14 s14 band4 vdd vdd sg13_lv_pmos w=0.15u l=1u

* band bank on r2
xc20 r2 s20 cap_cmim w=1.59u l=1.59u
xs20 s20 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xw20 s20 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc21 r2 s21 cap_cmim w=2.25u l=2.25u
xs21 s21 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xw21 s21 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc22 r2 s22 cap_cmim w=3.17u l=3.17u
xs22 s22 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xw22 s22 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc23 r2 s23 cap_cmim w=4.49u l=4.49u
xs23 s23 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xw23 s23 band3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc24 r2 s24 cap_cmim w=6.36u l=6.36u
xs24 s24 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16
xw24 s24 band4 vdd vdd sg13_lv_pmos w=0.15u l=1u

* band bank on out
xc30 out s30 cap_cmim w=1.59u l=1.59u
xs30 s30 band0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xw30 s30 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc31 out s31 cap_cmim w=2.25u l=2.25u
xs31 s31 band1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xw31 s31 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc32 out s32 cap_cmim w=3.17u l=3.17u
xs32 s32 band2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xw32 s32 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc33 out s33 cap_cmim w=4.49u l=4.49u
xs33 s33 band3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xw33 s33 band3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xc34 out s34 cap_cmim w=6.36u l=6.36u
xs34 s34 band4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16
xw34 s34 band4 vdd vdd sg13_lv_pmos w=0.15u l=1u

* wire load estimate
cw1 r1 vss 3f
cw2 r2 vss 3f
cw3 out vss 3f
cw4 pbias vss 3f
cw5 nbias vss 3f
cw6 nfix vss 1f
cw7 nfx vss 1f
.ends vco
