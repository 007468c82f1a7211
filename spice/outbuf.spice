* ring output buffer
.subckt outbuf vdd vss in cal clk_out clk_int
* Every stage has a pmos about 2.5 times its nmos, so that the trip points agree.

* ac coupling
xcc in g1 cap_cmim w=5u l=5u                                   $ 37 ff, about twice the g1 load so most of the ring swing reaches g1
* wire load estimate
cwg1 g1 vss 3f

* self-biased first stage
xn1 o1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1               $ gain at a 0.4 v swing while keeping the ring load near 8 ff
xp1 o1 g1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xfn o1 vdd g1 vss sg13_lv_nmos w=0.15u l=8u ng=1               $ about 200 kohm, tau near 10 ns with the coupling cap
xfp o1 vss g1 vdd sg13_lv_pmos w=0.15u l=2u ng=1               $ shorter than xfn so both output levels see the same resistance
* wire load estimate
cwo1 o1 vss 1f

* gain stages
xn2 o2 o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ light load keeps the first stage edges fast
xp2 o2 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn3 o3 o2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1             $ fanout 2
xp3 o3 o2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* wire load estimate
cwo2 o2 vss 1f
cwo3 o3 vss 2f

* cal gate
* cal is taken by a flop on the falling edge of o3, so en only moves while o3 is low. A pulse that
* has started always ends in full, and the next one is whole or absent, whatever the phase of cal.
xo3bp o3b o3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            $ local clock inverse, small against the o3 load
xo3bn o3b o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 mp cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              $ master, open while o3 is high; stacks at twice the inverter width
xmp2 m o3b mp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 m o3 mn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn1 mn cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmkp mk m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmkn mk m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmfp m mk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1             $ long keeper, the stacks overpower it at the slow corner
xmfn m mk vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xsp1 sp m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                $ slave, open while o3 is low
xsp2 s o3 sp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsn2 s o3b sn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn1 sn m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xenp en s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                $ drives the nand's en gates
xenn en s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsfp s en vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1              $ long keeper, as on m
xsfn s en vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* wire load estimate
cwo3b o3b vss 1f
cwm m vss 1f
cws s vss 1f
cwen en vss 2f

* clock root driver, nand of o3 and en
xna1 oa o3 na vss sg13_lv_nmos w=5u l=0.13u ng=4                $ stacked pair at twice the inverter width
xnae na en vss vss sg13_lv_nmos w=5u l=0.13u ng=4
xpa1 oa o3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4               $ fanout 2 into the root driver
xpae oa en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ holds oa high under cal, off the timed path
xna2 clk_out oa vss vss sg13_lv_nmos w=8u l=0.13u ng=8          $ 200 ff clock root with edges near 50 ps
xpa2 clk_out oa vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
* wire load estimate
cwoa oa vss 2f
cwna na vss 1f

* divider clock driver
xnb1 ob o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ small tap off o3
xpb1 ob o3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnb2 clk_int ob vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2       $ 20 ff of prescaler and mondiv clock at 3 ghz
xpb2 clk_int ob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* wire load estimate
cwob ob vss 1f

.ends outbuf
