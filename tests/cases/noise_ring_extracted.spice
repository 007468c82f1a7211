* ring, extracted by Magic
.subckt ring vdd vss pfx pcas pctl band4 band3 band2 band1 band0 out
X0 vdd pfx vf vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X1 r2 r1 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 a_212_n96# band0 vss vss sg13_lv_nmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X3 vr out r1 vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.19u w=2u l=0.13u pre_layout=0
X4 vf pcas vr vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.35u pre_layout=0
X5 out r2 vr vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 r1 out vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 vdd band0 a_212_n96# vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X8 a_212_n96# r1 cap_cmim w=3.18u l=3.18u
X9 vf pfx vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X10 r2 r1 vr vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X11 vss r2 out vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X12 vdd pctl vr vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X13 out a_640_n96# cap_cmim w=3.18u l=3.18u
X14 a_640_n96# band0 vss vss sg13_lv_nmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X15 a_640_n96# band0 vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X16 r1 out vr vdd sg13_lv_pmos ad=0.38p pd=2.19u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X17 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
Cw0 r1 r2 1.2046e-15
Cw1 out vss 2.3378e-15
Cw2 a_212_n96# vss 4.51e-16
Cw3 pfx vdd 3.0871e-15
Cw4 r1 vr 8.66e-16
Cw5 vf vss 6.02e-16
.ends
