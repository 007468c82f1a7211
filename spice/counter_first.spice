* first stage of the shared p/s down counter, with the counter clock buffer
* Pulse swallowing frequency divider with low power and compact structure, Journal of Semiconductors, 2012, section 2.3
.subckt counter_first vdd vss clk l lb p0 ck c0 c0b

* clock buffer
xp1 ckb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1           $ keeps the prescaler output lightly loaded
xn1 ckb clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp2a ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ two of them, about 25 fF of counter clock, edges near 40 ps
xp2b ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* The first stage holds the complement (c0b). Its next state is p0 on a reload, else c0b, and
* the mux is folded into the first tspc stage as a clocked aoi22.
xpa na l vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1              $ three in series with the clock pmos, widened
xpb na p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpc nb lb na vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpd nb c0b na vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpe x ck nb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna x l ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1                 $ stacked pairs
xnb ma p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc x lb mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnd mb c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpy y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1               $ precharge
xny1 y x my vss sg13_lv_nmos w=0.6u l=0.13u ng=1                $ evaluate before x can fall
xny2 my ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpo c0b y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1              $ drives the counter logic
xno1 c0b ck mo vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xno2 mo y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* true output
xpt c0 c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1             $ four gates in the rest of the counter
xnt c0 c0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends counter_first
