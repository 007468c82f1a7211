* monitor divide-by-8, clock-gated tspc ripple counter
.subckt mondiv vdd vss clk en mon_clk

* clock gate
xpg1 gb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1           $ full-rate edge, minimum length
xpg2 gb en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1            $ holds gb high while disabled
xng1 gb clk ng vss sg13_lv_nmos w=0.8u l=0.13u ng=1            $ clock next to the output for the fast edge
xng2 ng en vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1            $ stacked pair at twice the single width
xnc0 c0 gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ drives the four clock gates of the first stage
xpc0 c0 gb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* wire load estimate
cwgb gb vss 1f
cwc0 c0 vss 2f

* first divide-by-2, full rate
xp11 a1 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ speed at the ring's highest frequency
xp12 x1 c0 a1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1             $ series pair with xp11
xn13 x1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ single device against the pmos pair
xp14 y1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ precharge
xn15 y1 x1 b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ stacked evaluate pair, doubled
xn16 b1 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp17 qb1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ output latch pull-up
xn18 qb1 c0 d1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1            $ stacked latch pull-down, doubled
xn19 d1 y1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpr1 qb1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           $ reset, clock is held low meanwhile so nothing fights it
xnq1 q1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ isolates the dynamic node from the next stage's clock
xpq1 q1 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* wire load estimate
cwx1 x1 vss 1f
cwy1 y1 vss 1f
cwqb1 qb1 vss 1f
cwq1 q1 vss 1f

* second divide-by-2, as the first at half rate, so twice minimum length
xp21 a2 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xp22 x2 q1 a2 vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xn23 x2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xp24 y2 q1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xn25 y2 x2 b2 vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xn26 b2 q1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xp27 qb2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xn28 qb2 q1 d2 vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xn29 d2 y2 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xpr2 qb2 en vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xnq2 q2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xpq2 q2 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
* wire load estimate
cwx2 x2 vss 1f
cwy2 y2 vss 1f
cwqb2 qb2 vss 1f
cwq2 q2 vss 1f

* third divide-by-2, as the second
xp31 a3 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xp32 x3 q2 a3 vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xn33 x3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xp34 y3 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xn35 y3 x3 b3 vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xn36 b3 q2 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xp37 qb3 y3 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1
xn38 qb3 q2 d3 vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xn39 d3 y3 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1
xpr3 qb3 en vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1           $ reset, mon_clk then rests low
* wire load estimate
cwx3 x3 vss 1f
cwy3 y3 vss 1f
cwqb3 qb3 vss 1f

* output driver
xnq3 mon_clk qb3 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1      $ 10 fF of logic input and wire
xpq3 mon_clk qb3 vdd vdd sg13_lv_pmos w=1.5u l=0.26u ng=1      $ 2.5 times the nmos for equal edges

.ends mondiv
