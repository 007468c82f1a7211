* ring output buffer
.subckt outbuf vdd vss in clk_out clk_int

* ac coupling
xcc in g1 cap_cmim w=5u l=5u                                   $ 37 ff, about twice the g1 load so most of the ring swing reaches g1
* wire load estimate
cwg1 g1 vss 3f

* self-biased first stage
xn1 o1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1               $ gain at a 0.4 v swing while keeping the ring load near 8 ff
xp1 o1 g1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1             $ same p/n ratio as the later stages, so the trip points agree
xfn o1 vdd g1 vss sg13_lv_nmos w=0.15u l=8u ng=1               $ about 200 kohm, tau near 10 ns with the coupling cap
xfp o1 vss g1 vdd sg13_lv_pmos w=0.15u l=2u ng=1               $ shorter than xfn so both output levels see the same resistance
* wire load estimate
cwo1 o1 vss 1f

* gain stages
xn2 o2 o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ light load keeps the first stage edges fast
xp2 o2 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1             $ 2.5 times the nmos for equal edges
xn3 o3 o2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1             $ fanout 2
xp3 o3 o2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2               $ 2.5 times the nmos
* wire load estimate
cwo2 o2 vss 1f
cwo3 o3 vss 2f

* clock root driver
xna1 oa o3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2            $ fanout 2
xpa1 oa o3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4              $ 2.4 times the nmos
xna2 clk_out oa vss vss sg13_lv_nmos w=8u l=0.13u ng=8         $ 200 ff clock root with edges near 50 ps
xpa2 clk_out oa vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8        $ 2.5 times the nmos
* wire load estimate
cwoa oa vss 2f

* divider clock driver
xnb1 ob o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ small tap off o3
xpb1 ob o3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1            $ 2.4 times the nmos
xnb2 clk_int ob vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2       $ 20 ff of prescaler and mondiv clock at 3 ghz
xpb2 clk_int ob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         $ 2.5 times the nmos
* wire load estimate
cwob ob vss 1f

.ends outbuf
