* tspc divide-by-2/3 prescaler with the second flop powered off in divide-by-2
* Pulse swallowing frequency divider with low power and compact structure, Journal of Semiconductors, 2012, section 2.2
.subckt prescaler vdd vss clk mc q

* flop 1, d1 = nor(q1, q2) folded into the first stage as nand(qb1, qb2)
xp1a n1 qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            $ minimum length, the toggle loop runs at the input rate
xp1b n1 qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp1c x1 clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ two in series, doubled against one nmos
xn1a x1 qb1 m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1            $ stacked pair
xn1b m1 qb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp2 y1 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1            $ precharge within the clock low phase
xn2a y1 x1 m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1             $ evaluate before x1 can fall
xn2b m2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xp3 qb1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3a qb1 clk m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xn3b m3 y1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* q1 for flop 2, and the output to the counter
xp7 q1 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ two gates of flop 2
xn7 q1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp8 q qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ counter clock buffer and mc flop clock
xn8 q qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* flop 2, d2 = and(q1, mc) folded into the first stage as nand(q1, mc)
xp4a n4 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4b n4 mc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4c x2 clk n4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn4a x2 mc m4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ mc next to x2, so q1 toggling leaves m4 still with mc low
xn4b m4 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* The mc feet cut both clocked pull-downs of flop 2 while mc is low, and xp6m holds qb2 high.
* y2 then stays precharged and no node of flop 2 moves. mc needs no inverse here, so it has
* only to reach x2 before the sampling edge.
xp5 y2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn5a y2 x2 m5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1             $ three in series with the mc foot, widened
xn5b m5 clk m5f vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xn5f m5f mc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ power-off foot
xp6 qb2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp6m qb2 mc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ holds qb2 high while powered off, no speed needed
xn6a qb2 clk m6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ three in series with the mc foot, widened
xn6b m6 y2 m6f vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xn6f m6f mc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ power-off foot

.ends prescaler
