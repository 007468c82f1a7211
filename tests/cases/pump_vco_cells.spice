* a two-device stand-in for the oscillator's control input, inside a ring cell
.subckt vco_input vdd vss vctrl pbias
xnct pbias vctrl ns vss sg13_lv_nmos w=16u l=0.26u
+ ng=8                                               $ wide
xrct ns vss 0 rppd w=0.5u l=32u b=0
cw1 ns vss 2f
.ends vco_input

.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out
xinput vdd vss vctrl pbias vco_input
xring out band0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends vco
