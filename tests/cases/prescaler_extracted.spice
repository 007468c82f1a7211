* prescaler, extracted by Magic
.subckt counter_first vdd vss clk l lb p0 ck c0 c0b
Cw0 ck vss 4.0e-15
.ends
.subckt prescaler vdd vss clk mc q
X0 m2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u
Cw11 clk qb2 6.8824e-16
Cw92 qb1 x1 2.03653e-15
.ends
