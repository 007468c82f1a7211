* control input: the select, the control current and the diodes on ib_vco and pctl
* The pump bench loads vctrl and the bias with this cell, so every device that they see belongs here.
.subckt vco_input vdd vss vctrl vmid cal ib_vco pctl

* control select
xcalp calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xtvn vctrl calb vc vss sg13_lv_nmos w=2u l=0.13u                $ drives only a gate, so on-resistance sets a short rc
xtvp vctrl cal vc vdd sg13_lv_pmos w=2u l=0.13u
xtmn vmid cal vc vss sg13_lv_nmos w=2u l=0.13u                  $ matched to the vctrl gate
xtmp vmid calb vc vdd sg13_lv_pmos w=2u l=0.13u

* fixed-current diode
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=22.5u l=2u ng=6       $ 30 ua, a 16th of the fixed source at its length

* control current
xnct pctl vc ns vss sg13_lv_nmos w=96u l=0.26u ng=48            $ wide, so its source follows vc with little gate drive
xrct ns vss vss rppd w=3u l=34u b=0                             $ about 3 kohm, linear in vctrl over the whole window

* control diode
xpcd pctl pctl vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4           $ 0.5 um, so pctl settles within about 5 ns of a control step

* wire load estimate
cw1 vc vss 2f
cw2 ns vss 2f
.ends vco_input

* three-stage current-fed ring with a 5-bit capacitor bank
* The three inverters share a top rail, vr, fed by two pmos sources. The rail settles where the ring
* draws the sources' current, so the ring's swing and frequency follow that current rather than vdd.
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out

* control input
xinput vdd vss vctrl vmid cal ib_vco pctl vco_input

* fixed-current filter
* The fixed source's gate is filtered at about 50 khz by the resistor and the gate capacitance of
* xpf and xpm, far below the loop bandwidth, so the noise of the bias and of xpin stays out of the
* ring. That capacitance is mostly to vdd, so the gate follows a supply step. cal shorts the
* resistor, so the gate settles during start-up and every band search, which takes some 150 ns at
* the slow corner after the ring starts and couples its drain's fall into the gate.
xcalp calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xrf ib_vco pfx vss rppd w=0.5u l=760u b=0                       $ about 400 kohm
xbf ib_vco calb pfx vdd sg13_lv_pmos w=32u l=0.13u ng=8         $ with xbfn about 1 kohm even at ss and -40 c, where either alone is weak at 0.55 v
xbfn ib_vco cal pfx vss sg13_lv_nmos w=16u l=0.13u ng=4

* rail sources
* The fixed source is cascoded, because its drain would otherwise couple every step of the rail into
* the filtered gate, which takes microseconds to recover through the filter resistor.
xpf vf pfx vdd vdd sg13_lv_pmos w=360u l=2u ng=72               $ 400 ua, long for flicker and output resistance
xpk vr pcas vf vdd sg13_lv_pmos w=240u l=0.35u ng=48            $ cascode, short so that the rail couples little into pcas
xpc vr pctl vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6              $ one and a half times xpcd, a quarter of the rail current at vmid

* cascode bias
* pcas sits about 0.2 v under the fixed source's gate, which leaves about 0.2 v across xpf and 0.12 v
* across xpk at the slow corner.
xpm nk pfx vdd vdd sg13_lv_pmos w=15u l=2u ng=4                 $ 20 ua from the filtered gate, so the bias's noise reaches pcas filtered too
xnk nk nk vss vss sg13_lv_nmos w=4u l=2u ng=4
xnkc pcas nk vss vss sg13_lv_nmos w=16u l=2u ng=16              $ 80 ua, so pcas recovers from the rail's coupling within a few ns
xpkd pcas pcas vdd vdd sg13_lv_pmos w=16u l=1.3u ng=16          $ narrow for its current, so its gate-source voltage is about 0.2 v above xpk's

* ring stage 1
xpi1 r1 out vr vdd sg13_lv_pmos w=24u l=0.13u ng=12             $ minimum length for speed; sets the rail near 0.8 v at 1 ghz
xni1 r1 out vss vss sg13_lv_nmos w=12u l=0.13u ng=6             $ half the pmos width

* ring stage 2
xpi2 r2 r1 vr vdd sg13_lv_pmos w=24u l=0.13u ng=12
xni2 r2 r1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* ring stage 3
xpi3 out r2 vr vdd sg13_lv_pmos w=24u l=0.13u ng=12
xni3 out r2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* band bank on r1
* Each off plate is held at vdd by a weak pmos, so its level does not depend on the band's history.
xc10 r1 s10 cap_cmim w=3.18u l=3.18u                            $ unit, about 15 ff, so the band 0 step stays inside the band span
xs10 s10 band0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4         $ small, so the off-state junction adds little to the node
xw10 s10 band0 vdd vdd sg13_lv_pmos w=0.6u l=1u                 $ weak, about 40 kohm, enough to set the plate within a few ns
xc11 r1 s11 cap_cmim w=4.5u l=4.5u                              $ two units
xs11 s11 band1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8         $ twice xs10
xw11 s11 band1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc12 r1 s12 cap_cmim w=6.34u l=6.34u                            $ four units
xs12 s12 band2 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16        $ four times xs10
xw12 s12 band2 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc13 r1 s13 cap_cmim w=8.98u l=8.98u                            $ eight units
xs13 s13 band3 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=32       $ eight times xs10
xw13 s13 band3 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc14 r1 s14 cap_cmim w=12.72u l=12.72u                          $ sixteen units
xs14 s14 band4 vss vss sg13_lv_nmos w=25.6u l=0.13u ng=64       $ sixteen times xs10
xw14 s14 band4 vdd vdd sg13_lv_pmos w=0.6u l=1u

* band bank on r2
xc20 r2 s20 cap_cmim w=3.18u l=3.18u
xs20 s20 band0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xw20 s20 band0 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc21 r2 s21 cap_cmim w=4.5u l=4.5u
xs21 s21 band1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xw21 s21 band1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc22 r2 s22 cap_cmim w=6.34u l=6.34u
xs22 s22 band2 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16
xw22 s22 band2 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc23 r2 s23 cap_cmim w=8.98u l=8.98u
xs23 s23 band3 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=32
xw23 s23 band3 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc24 r2 s24 cap_cmim w=12.72u l=12.72u
xs24 s24 band4 vss vss sg13_lv_nmos w=25.6u l=0.13u ng=64
xw24 s24 band4 vdd vdd sg13_lv_pmos w=0.6u l=1u

* band bank on out
xc30 out s30 cap_cmim w=3.18u l=3.18u
xs30 s30 band0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xw30 s30 band0 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc31 out s31 cap_cmim w=4.5u l=4.5u
xs31 s31 band1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xw31 s31 band1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc32 out s32 cap_cmim w=6.34u l=6.34u
xs32 s32 band2 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=16
xw32 s32 band2 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc33 out s33 cap_cmim w=8.98u l=8.98u
xs33 s33 band3 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=32
xw33 s33 band3 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc34 out s34 cap_cmim w=12.72u l=12.72u
xs34 s34 band4 vss vss sg13_lv_nmos w=25.6u l=0.13u ng=64
xw34 s34 band4 vdd vdd sg13_lv_pmos w=0.6u l=1u

* wire load estimate
cw1 r1 vss 3f
cw2 r2 vss 3f
cw3 out vss 3f
cw4 vr vss 5f
cw5 pfx vss 3f
cw6 pctl vss 3f
cw7 vf vss 3f
cw8 pcas vss 2f
cw9 nk vss 1f
.ends vco
