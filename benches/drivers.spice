* bench driver cells

* static logic level through a driver's output resistance
.subckt bench_level out vss level=0
vlevel src vss {level}
rout src out 1k
.ends bench_level

* two kit inverters, the way a logic gate drives a clock or data pin
.subckt bench_buffer in out vdd vss wp=2u wn=1u
xp1 mid in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn1 mid in vss vss sg13_lv_nmos w={wn} l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u
.ends bench_buffer
