* oscillator bias: the control input, the fixed current with its filter, the cascode bias and the diodes
* It sets the ring's source gates pfx, pcas and pctl. The pump bench loads vctrl and the bias with this
* cell, so every device that they see belongs here.
.subckt vco_bias vdd vss vctrl vmid cal ib_vco pfx pcas pctl

* control select
xcsp csb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcsn csb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xtvn vctrl csb vc vss sg13_lv_nmos w=2u l=0.13u                $ drives only a gate, so on-resistance sets a short rc
xtvp vctrl cal vc vdd sg13_lv_pmos w=2u l=0.13u
xtmn vmid cal vc vss sg13_lv_nmos w=2u l=0.13u                  $ matched to the vctrl gate
xtmp vmid csb vc vdd sg13_lv_pmos w=2u l=0.13u

* fixed-current diode
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=22.5u l=2u ng=6       $ 30 ua, a 16th of the fixed source at its length

* control current
xnct pctl vc ns vss sg13_lv_nmos w=96u l=0.26u ng=48            $ wide, so its source follows vc with little gate drive
xrct ns vss vss rppd w=3u l=34u b=0                             $ about 3 kohm, linear in vctrl over the whole window

* control diode
xpcd pctl pctl vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4           $ 0.5 um, so pctl settles within about 5 ns of a control step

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

* cascode bias
* pcas sits about 0.2 v under the fixed source's gate, which leaves about 0.2 v across xpf and 0.12 v
* across xpk at the slow corner.
xpm nk pfx vdd vdd sg13_lv_pmos w=15u l=2u ng=4                 $ 20 ua from the filtered gate, so the bias's noise reaches pcas filtered too
xnk nk nk vss vss sg13_lv_nmos w=4u l=2u ng=4
xnkc pcas nk vss vss sg13_lv_nmos w=16u l=2u ng=16              $ 80 ua, so pcas recovers from the rail's coupling within a few ns
xpkd pcas pcas vdd vdd sg13_lv_pmos w=16u l=1.3u ng=16          $ narrow for its current, so its gate-source voltage is about 0.2 v above xpk's

* wire load estimate
cw1 vc vss 2f
cw2 ns vss 2f
cw5 pfx vss 3f
cw6 pctl vss 3f
cw8 pcas vss 2f
cw9 nk vss 1f
.ends vco_bias
