* oscillator parent for the noise groups
.subckt vco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco out
xvb vdd vss vctrl vmid cal ib_vco pfx pcas pctl vco_bias
xring vdd vss pfx pcas pctl band4 band3 band2 band1 band0 out ring
.ends vco
