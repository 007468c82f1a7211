* filter with round plate sizes: 1.6 pF on vctrl against 38 pF behind the resistor
.subckt filter vctrl vss
xr vctrl nz vss rppd w=1u l=32.4u b=0
xc1a nz vss cap_cmim w=20u l=100u
xc1b nz vss cap_cmim w=18e-6 l=100u
xc2 vctrl vss cap_cmim w=16u l=10u
cw vctrl vss 20f
.ends filter
