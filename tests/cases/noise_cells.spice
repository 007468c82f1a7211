* bias and vco_bias cut down for the noise groups
.subckt bias vdd vss en ib_cp ib_vco vmid
xn1 nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2
xr nr vss vss rppd w=1u l=34u b=0
.ends bias

.subckt vco_bias vdd vss vctrl vmid cal ib_vco pfx pcas pctl
xpin ib_vco ib_vco vdd vdd sg13_lv_pmos w=22.5u l=2u ng=6
xrf ib_vco pfx vss rppd w=0.5u l=760u b=0
xbf ib_vco cal pfx vdd sg13_lv_pmos w=32u l=0.13u ng=8
xnct pctl vctrl ns vss sg13_lv_nmos w=96u l=0.26u ng=48
xrct ns vss vss rppd w=3u l=34u b=0
cw1 pfx vss 3f
.ends vco_bias
