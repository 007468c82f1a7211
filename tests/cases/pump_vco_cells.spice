* a two-device stand-in for the oscillator's control input
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out
xnct pbias vctrl ns vss sg13_lv_nmos w=16u l=0.26u
+ ng=8                                               $ wide
xrct ns vss vss rppd w=0.5u l=32u b=0
xring out band0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends vco
