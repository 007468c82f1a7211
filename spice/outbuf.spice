* ring output buffer
.subckt outbuf vdd vss in clk_out clk_int

* ac coupling
xcc in g1 cap_cmim w=4u l=4u                                   $ 25 fF, over 8x the first gate so the ring swing reaches it
* wire load estimate
cwg1 g1 vss 3f

* self-biased first stage
xn1 o1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ small gate to keep the ring load low
xp1 o1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ twice the nmos for a mid-rail trip point
xfn o1 vdd g1 vss sg13_lv_nmos w=0.15u l=4u ng=1               $ long weak feedback, several megaohm
xfp o1 vss g1 vdd sg13_lv_pmos w=0.15u l=4u ng=1               $ pair keeps the feedback on at both ends of the swing
* wire load estimate
cwo1 o1 vss 1f

* restoring stage
xn2 o2 o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ fanout about 3 from the first stage
xp2 o2 o1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* wire load estimate
cwo2 o2 vss 2f

* clock root driver
xna1 oa o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2              $ taper of about 4
xpa1 oa o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xna2 clk_out oa vss vss sg13_lv_nmos w=8u l=0.13u ng=8         $ 200 fF clock root with edges near 50 ps
xpa2 clk_out oa vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* wire load estimate
cwoa oa vss 2f

* divider clock driver
xnb1 ob o2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1            $ taper of about 4
xpb1 ob o2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnb2 clk_int ob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2       $ 20 fF of prescaler and mondiv clock
xpb2 clk_int ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* wire load estimate
cwob ob vss 1f

.ends outbuf
