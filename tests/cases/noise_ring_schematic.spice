* ring leaf as drawn by hand, two of its band capacitors
.subckt ring vdd vss pfx pcas pctl band4 band3 band2 band1 band0 out
xpf vf pfx vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpk vr pcas vf vdd sg13_lv_pmos w=4u l=0.35u
xpc vr pctl vdd vdd sg13_lv_pmos w=2u l=0.5u
xpi1 r1 out vr vdd sg13_lv_pmos w=4u l=0.13u ng=2
xni1 r1 out vss vss sg13_lv_nmos w=1u l=0.13u
xpi2 r2 r1 vr vdd sg13_lv_pmos w=2u l=0.13u
xni2 r2 r1 vss vss sg13_lv_nmos w=1u l=0.13u
xpi3 out r2 vr vdd sg13_lv_pmos w=2u l=0.13u
xni3 out r2 vss vss sg13_lv_nmos w=1u l=0.13u
xc10 r1 s10 cap_cmim w=3.18u l=3.18u
xs10 s10 band0 vss vss sg13_lv_nmos w=1.6u l=0.13u
xw10 s10 band0 vdd vdd sg13_lv_pmos w=0.6u l=1u
xc30 out s30 cap_cmim w=3.18u l=3.18u
xs30 s30 band0 vss vss sg13_lv_nmos w=1.6u l=0.13u
xw30 s30 band0 vdd vdd sg13_lv_pmos w=0.6u l=1u
.ends ring
