* tristate phase-frequency detector with late-pulse flag

* rising-edge flop, d tied high, asynchronous reset
.subckt pfd_rflop vdd vss ck rst rstb q
* clock phases
xcip ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ squares the input edge, sets the clock-to-q delay
xcin ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcdp ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ drives tg gates, the pull-up and the master clear
xcdn ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* master, loads a one while the clock is low
xmld m1 ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ d=1 pull-up, stronger than the keeper
xmnp m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1         $ nand(m1, rstb), off the timed path so small
xmnq m2 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnn m2 m1 mx vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ stacked pair, twice the single width
xmnr mx rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfp mf m2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1         $ keeper, long because it only holds
xmfn mf m2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xmtn m1 ckd mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ keeper tg, on with the clock high
xmtp m1 ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmrn m1 rst mr vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ clears m1 early in a reset, or q sets again on its release
xmrc mr ckd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ only with the clock high, so no fight with the pull-up

* slave, transparent with the clock high
xstn s1 ckd m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ slave tg, on the clock-to-q path
xstp s1 ckb m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsop q s1 sp vdd sg13_lv_pmos w=2u l=0.13u ng=2             $ nor(s1, rst), stacked pull-up doubled, drives the q fanout
xsoq sp rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xson q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ q low outside a reset
xsor q rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ reset pull-down, the fast half of the reset loop
xsfp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          $ slave keeper, small to load q lightly
xsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xskn s1 ckb sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ keeper tg, on with the clock low
xskp s1 ckd sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* wire load estimate
cw1 ckb vss 1f
cw2 ckd vss 2f
cw3 m1 vss 1f
cw4 m2 vss 1f
cw5 s1 vss 1f
cw6 q vss 2f
.ends pfd_rflop

* rising-edge d flop for the late flag
.subckt pfd_dflop vdd vss ck d q
* clock phases
xcip ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ minimum length: the master must load within a clock low as short as the reset width
xcin ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcdp ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcdn ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* master, transparent with the clock low
xmtn m1 ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ input tg, overdrives the keeper in a short clock low
xmtp m1 ckd d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmip m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ storage inverter, fast for the same reason
xmin m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp mf m2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1         $ keeper, weaker than the input tg
xmfn mf m2 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xmkn m1 ckd mf vss sg13_lv_nmos w=0.15u l=0.13u ng=1        $ keeper tg, minimum size
xmkp m1 ckb mf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, transparent with the clock high
xstn s1 ckd m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ slave tg, overdrives the keeper
xstp s1 ckb m2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsip q s1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1          $ storage inverter, off the timed path
xsin q s1 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xsfp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1          $ keeper, weaker than the slave tg
xsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xskn s1 ckb sf vss sg13_lv_nmos w=0.15u l=0.13u ng=1        $ keeper tg, minimum size
xskp s1 ckd sf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* wire load estimate
cw1 ckb vss 1f
cw2 ckd vss 1f
cw3 m1 vss 1f
cw4 m2 vss 1f
cw5 s1 vss 1f
.ends pfd_dflop

* complementary output pair, two stages from q on both sides
.subckt pfd_outpair vdd vss q out outb
xaip qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            $ first stage, sized like the tg of the other side
xain qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2          $ pump switch gate and wire, about 25 ff
xaon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbtn qd vdd q vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ always-on tg, delay matches the first inverter
xbtp qd vss q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbop outb qd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2         $ same load as the true output
xbon outb qd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkap out outb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1      $ weak cross-couple pulls the pair into step
xkan out outb vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xkbp outb out vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xkbn outb out vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1

* wire load estimate
cw1 qb vss 1f
cw2 qd vss 1f
cw3 out vss 3f
cw4 outb vss 3f
.ends pfd_outpair

.subckt pfd vdd vss ref div up upb dn dnb late
* phase flops
xfu vdd vss ref rst rstb qu pfd_rflop
xfd vdd vss div rst rstb qd pfd_rflop

* reset path: nand, mos-loaded node, driver
xrnp rx qu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ nand(qu, qd), part of the timed reset loop
xrnq rx qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrnn rx qu ry vss sg13_lv_nmos w=1u l=0.13u ng=1            $ stacked pair, twice the single width
xrnm ry qd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrcn vss rx vss vss sg13_lv_nmos w=0.47u l=0.5u ng=1        $ mos load capacitor, trims the reset delay to 150-300 ps
xrcp vdd rx vdd vdd sg13_lv_pmos w=0.47u l=0.5u ng=1        $ pmos half keeps the load even across the swing
xrip rst rx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2          $ drives both flops' reset pull-downs and wire
xrin rst rx vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ releases the reset
xrbp rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ master reset, two nand inputs
xrbn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* outputs to the pump switches
xou vdd vss qu up upb pfd_outpair
xod vdd vss qd dn dnb pfd_outpair

* late flag
* The flag samples the delayed pulse when the comparison ends (orb rising), so a reset-width pulse
* at zero error, which an rc delay would swallow, still updates it.
* The late window is 0.8 to 1.3 ns from the start of a pulse. The rppd and mos capacitor give
* 1.0 ns at typ, and the rppd's 10% corners and the gate delays spread it about 1.4 times. The
* lower limit is twice the longest pulse of a locked loop (300 ps reset and 100 ps skew).
xlop lx qu vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1         $ nor(qu, qd), small to load q lightly
xloq orb qd lx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xlon orb qu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ discharges the delay node through the resistor
xlom orb qd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlr orb lc vss rppd w=0.5u l=11.5u b=0                      $ 6.0 kohm, sets most of the window, spreads less than gates
xlcn vss lc vss vss sg13_lv_nmos w=4u l=2u ng=2             $ mos load capacitor, sized with the resistor for the window
xlcp vdd lc vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xlip ld lc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ sharpens the slow ramp, drives the master tg
xlin ld lc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlf vdd vss orb ld lq pfd_dflop
xlbp lb lq vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1         $ isolates the flop from the output, untimed
xlbn lb lq vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xlcop late lb vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1        $ 5 ff logic input and wire
xlcon late lb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1

* wire load estimate
cw1 rx vss 1f
cw2 rst vss 3f
cw3 rstb vss 2f
cw4 orb vss 1f
cw5 ld vss 1f
cw6 lb vss 1f
cw7 lq vss 1f
.ends pfd
