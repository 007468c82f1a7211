* upper stages of the shared p/s down counter, reload and swallow logic, mc and output flops
* Pulse swallowing frequency divider with low power and compact structure, Journal of Semiconductors, 2012, section 2.3

* inverter
.subckt counter_rest_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1                $ minimum length, the logic settles within two input periods
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends counter_rest_inv

* y = not(a1 a2 + b1 b2)
.subckt counter_rest_aoi22 vdd vss a1 a2 b1 b2 y
xpa na a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ two in series, doubled
xpb na a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpc y b1 na vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd y b2 na vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a1 ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1               $ stacked pairs
xnb ma a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc y b1 mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnd mb b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends counter_rest_aoi22

* Counter bit with a reload mux folded into the first tspc stage: the next state is p on a
* reload (l high), else n, and the flop holds its complement (qb).
.subckt counter_rest_bit vdd vss ck l lb p n qb
xpa na l vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1              $ three in series with the clock pmos, widened
xpb na p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpc nb lb na vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpd nb n na vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpe x ck nb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna x l ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1                $ stacked pairs
xnb ma p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc x lb mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnd mb n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpy y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1              $ precharge
xny1 y x my vss sg13_lv_nmos w=0.6u l=0.13u ng=1               $ evaluate before x can fall
xny2 my ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpo qb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1              $ drives the counter logic
xno1 qb ck mo vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xno2 mo y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* wire load estimate
cwx x vss 1f
cwy y vss 1f
cwqb qb vss 2f
.ends counter_rest_bit

.subckt counter_rest vdd vss clk ck c0 c0b p3 p2 p1 s l lb mc div_out

* count bits 1 to 3, complements held in the flops
xbit1 vdd vss ck l lb p1 n1 c1b counter_rest_bit
xbit2 vdd vss ck l lb p2 n2 c2b counter_rest_bit
xbit3 vdd vss ck l lb p3 n3 c3b counter_rest_bit
xinv1 vdd vss c1b c1 counter_rest_inv
xinv2 vdd vss c2b c2 counter_rest_inv
xinv3 vdd vss c3b c3 counter_rest_inv

* decrement, bit i toggles when every lower bit is zero
xn1 vdd vss c1 c0b c1b c0 n1 counter_rest_aoi22
xpb2 b2b c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ nand2, borrow into bit 2
xpb2b b2b c1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb2 b2b c0b mb2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb2b mb2 c1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xib2 vdd vss b2b b2 counter_rest_inv
xn2 vdd vss c2 b2 c2b b2b n2 counter_rest_aoi22
xpb3 b3b c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ nand3, borrow into bit 3
xpb3b b3b c1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb3c b3b c2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb3 b3b c0b mb3 vss sg13_lv_nmos w=0.9u l=0.13u ng=1          $ three in series, tripled
xnb3b mb3 c1b mb4 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xnb3c mb4 c2b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xib3 vdd vss b3b b3 counter_rest_inv
xn3 vdd vss c3 b3 c3b b3b n3 counter_rest_aoi22

* Reload on a count of 0 or 1, and also on 11 to 15, which no valid p loads. A mixed code
* taken while p changes therefore leaves within one output period. Both gates work on the
* flop outputs directly, so l settles two gates after the counter clock.
xph1 hb c3b nh1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1           $ hb = not(c3b + c2b (c1b + c0b)), 11 and up
xph2 nh1 c2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xph3 nh1 c1b nh2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xph4 nh2 c0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnh1 hb c3b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnh2 hb c2b mh1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnh3 mh1 c1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnh4 mh1 c0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpl1 nl1 hb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2           $ lr = not(hb + c3b c2b c1b), the inverse of l
xpl2 lr c3b nl1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
xpl3 lr c2b nl1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
xpl4 lr c1b nl1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
xnl1 lr hb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnl2 lr c3b ml1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ three in series, tripled
xnl3 ml1 c2b ml2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xnl4 ml2 c1b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpli l lr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2               $ five mux gates, the mc nand and the output flop
xnli l lr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xplb lb l vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2             $ five mux gates
xnlb lb l vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* The mc flop samples l s one count early, so mc is high through the first prescaler
* cycle after a reload. It is clocked by the prescaler output ahead of the counter clock
* buffer and drives mc from its last stage, because the prescaler samples mc one input
* period after its output edge.
xpn1 lsb l vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1             $ nand2 of l and s
xpn2 lsb s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnn1 lsb l mn1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnn2 mn1 s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpm1 nm1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpm2 xm lsb nm1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnm1 xm lsb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpm4 ym clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnm3 ym xm mm1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnm4 mm1 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpm5 mc ym vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2             $ drives the prescaler's flop 2 gates
xnm5 mc clk mm2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xnm6 mm2 ym vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* mc keeper
* mc floats while q is low, and a prescaler stopped with mc near mid-supply holds itself
* stopped with the clock running. The keeper takes a floating mc to a rail, where the
* prescaler always runs.
xpk1 mck mc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnk1 mck mc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpk2 mc mck vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1             $ weak, so the mc stage overrides it
xnk2 mc mck vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* output flop, div_out is l delayed by one count
xpo1 xo l no vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpo2 no ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xno1 xo l vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpo3 yo ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xno2 yo xo mo1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xno3 mo1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpo4 ob yo vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xno4 ob ck mo2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xno5 mo2 yo vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpd div_out ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2          $ 10 fF pfd input plus its wire, edges near 40 ps
xnd div_out ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire load estimate
cwc1 c1 vss 2f
cwc2 c2 vss 2f
cwc3 c3 vss 2f
cwn1 n1 vss 1f
cwn2 n2 vss 1f
cwn3 n3 vss 1f
cwb2 b2 vss 1f
cwb3 b3 vss 1f
cwb2b b2b vss 1f
cwb3b b3b vss 1f
cwhb hb vss 1f
cwlr lr vss 1f
cwlsb lsb vss 1f
cwl l vss 3f
cwlb lb vss 3f
cwxm xm vss 1f
cwym ym vss 1f
cwmc mc vss 2f
cwmck mck vss 1f
cwxo xo vss 1f
cwyo yo vss 1f
cwob ob vss 1f
cwdiv div_out vss 3f

.ends counter_rest
