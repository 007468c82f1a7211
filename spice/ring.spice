* three-stage current-fed ring with a 5-bit capacitor bank: the drawn leaf of the oscillator
* The three inverters share a top rail, vr, fed by two pmos sources. The rail settles where the ring
* draws the sources' current, so the ring's swing and frequency follow that current rather than vdd.
* vco_bias sets the sources' gates: pfx (the filtered fixed current), pcas (its cascode) and pctl
* (the control current). The leaf has no wire estimates; its drawn wiring comes from extraction.
.subckt ring vdd vss pfx pcas pctl band4 band3 band2 band1 band0 out

* rail sources
* The fixed source is cascoded, because its drain would otherwise couple every step of the rail into
* the filtered gate, which takes microseconds to recover through the filter resistor.
xpf vf pfx vdd vdd sg13_lv_pmos w=360u l=2u ng=72               $ 400 ua, long for flicker and output resistance
xpk vr pcas vf vdd sg13_lv_pmos w=240u l=0.35u ng=48            $ cascode, short so that the rail couples little into pcas
xpc vr pctl vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6              $ one and a half times xpcd, a quarter of the rail current at vmid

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
.ends ring
