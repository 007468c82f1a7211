* duty-cycle monitor: filtered copy of clk against a 6-bit r-2r ladder, clocked comparator
.subckt dutymon vdd vss clk ref en pol code5 code4 code3 code2 code1 code0 cmp
* The filter follows the inverse of the polarity that pol asks for, and the ladder gives
* (64 - code)/64 of the supply, so each code pin drives its own ladder switch. cmp is high when the
* ladder is above the filter, which is the asked polarity's filtered voltage above code/64 of the supply.

* enable
xenp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u

* clock tap, an inverter gated by en
* Every stage up to the filter is sized for equal rise and fall delays and for edges well inside a
* 400 ps phase at the slow corner. A skew before the polarity select reaches the reading in full, and
* an edge that does not settle within a phase gives an error that grows with the distance from 50 %.
xgp1 gate_up clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ with xgn1 2.8 ff on clk_out at the fast corner, the fastest tap under 3 ff
xgp2 clk_tap en_b gate_up vdd sg13_lv_pmos w=0.8u l=0.13u
xgn1 clk_tap clk gate_down vss sg13_lv_nmos w=0.56u l=0.13u      $ stacked pair 0.7 times the pmos pair for equal delays
xgn2 gate_down en vss vss sg13_lv_nmos w=0.56u l=0.13u
xgh clk_tap en vdd vdd sg13_lv_pmos w=0.15u l=0.13u              $ holds the tap high while disabled
xpsp clk_pos clk_tap vdd vdd sg13_lv_pmos w=1u l=0.13u           $ 1.4 times the nmos for equal delays
xpsn clk_pos clk_tap vss vss sg13_lv_nmos w=0.7u l=0.13u         $ fanout near 2 into the inverse and the select
xngp clk_neg clk_pos vdd vdd sg13_lv_pmos w=1u l=0.13u
xngn clk_neg clk_pos vss vss sg13_lv_nmos w=0.7u l=0.13u
cwtap clk_tap vss 1f
cwpos clk_pos vss 1f
cwneg clk_neg vss 1f

* polarity select
xpolp pol_b pol vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpoln pol_b pol vss vss sg13_lv_nmos w=0.3u l=0.13u
xshn sel pol clk_pos vss sg13_lv_nmos w=1u l=0.13u              $ as wide as the inverters that drive it
xshp sel pol_b clk_pos vdd sg13_lv_pmos w=2u l=0.13u             $ twice the nmos, so the resistance is flat across the swing
xsln sel pol_b clk_neg vss sg13_lv_nmos w=1u l=0.13u
xslp sel pol clk_neg vdd sg13_lv_pmos w=2u l=0.13u
cwsel sel vss 1f

* filter driver and two rc sections
xdrp drive sel vdd vdd sg13_lv_pmos w=1u l=0.13u                $ drives the 10 ff end of xrf1; a larger one slows sel
xdrn drive sel vss vss sg13_lv_nmos w=0.6u l=0.13u
xrf1 drive filter_mid vss rppd w=0.5u l=195u b=0                $ 100 kohm keeps the load current, which follows the filter level, off the driver's delays
xcf1 filter_mid vss cap_cmim w=9.66u l=9.66u                    $ 0.14 pf, 14 ns
xrf2 filter_mid filter vss rppd w=0.5u l=195u b=0
xcf2 filter vss cap_cmim w=11.5u l=11.5u                        $ 0.2 pf: slowest pole near 65 ns with the ladder copy's load, ripple under 1 mv at 0.5 ghz
cwdrive drive vss 1f

* ladder switches
xlh ladder_vdd en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ drop under 0.1 of a step at the ladder's 10 ua
xl5p leg5 code5 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 $ about 0.5 kohm, 0.6 % of a leg, near the nmos's
xl5n leg5 code5 vss vss sg13_lv_nmos w=1u l=0.13u
xl4p leg4 code4 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xl4n leg4 code4 vss vss sg13_lv_nmos w=1u l=0.13u
xl3p leg3 code3 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xl3n leg3 code3 vss vss sg13_lv_nmos w=1u l=0.13u
xl2p leg2 code2 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xl2n leg2 code2 vss vss sg13_lv_nmos w=1u l=0.13u
xl1p leg1 code1 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xl1n leg1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
xl0p leg0 code0 ladder_vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xl0n leg0 code0 vss vss sg13_lv_nmos w=1u l=0.13u

* r-2r ladder
* 40 and 80 kohm give a 40 kohm output that settles a 32-step change within 0.01 of a step in 10 ns.
xrt ladder_vdd a0 vss rppd w=0.5u l=156u b=0
xr0 leg0 a0 vss rppd w=0.5u l=156u b=0
xs0 a0 a1 vss rppd w=0.5u l=78u b=0
xr1 leg1 a1 vss rppd w=0.5u l=156u b=0
xs1 a1 a2 vss rppd w=0.5u l=78u b=0
xr2 leg2 a2 vss rppd w=0.5u l=156u b=0
xs2 a2 a3 vss rppd w=0.5u l=78u b=0
xr3 leg3 a3 vss rppd w=0.5u l=156u b=0
xs3 a3 a4 vss rppd w=0.5u l=78u b=0
xr4 leg4 a4 vss rppd w=0.5u l=156u b=0
xs4 a4 ladder vss rppd w=0.5u l=78u b=0
xr5 leg5 ladder vss rppd w=0.5u l=156u b=0
cwladder ladder vss 2f

* copy of the ladder with every leg on the filter
* The comparator's inputs draw a charge at the start of each decision. Through equal source
* impedances it moves both inputs alike, where the bare filter and ladder gave an offset of 10 to
* over 45 mV that changed with the common-mode level and so did not cancel between the polarities.
xdt filter d0 vss rppd w=0.5u l=156u b=0
xd0 filter d0 vss rppd w=0.5u l=156u b=0
xds0 d0 d1 vss rppd w=0.5u l=78u b=0
xd1 filter d1 vss rppd w=0.5u l=156u b=0
xds1 d1 d2 vss rppd w=0.5u l=78u b=0
xd2 filter d2 vss rppd w=0.5u l=156u b=0
xds2 d2 d3 vss rppd w=0.5u l=78u b=0
xd3 filter d3 vss rppd w=0.5u l=156u b=0
xds3 d3 d4 vss rppd w=0.5u l=78u b=0
xd4 filter d4 vss rppd w=0.5u l=156u b=0
xds4 d4 filter_copy vss rppd w=0.5u l=78u b=0
xd5 filter filter_copy vss rppd w=0.5u l=156u b=0
cwcopy filter_copy vss 2f

* comparator clock, high while ref is low and en is high
xkp1 clock_mid ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xkp2 clock en_b clock_mid vdd sg13_lv_pmos w=1u l=0.13u
xkn1 clock ref vss vss sg13_lv_nmos w=0.3u l=0.13u
xkn2 clock en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
cwclock clock vss 2f

* strongarm comparator
xtail tail clock vss vss sg13_lv_nmos w=1u l=0.13u
xina fall_a ladder tail vss sg13_lv_nmos w=1u l=0.13u           $ resolves 10 mv at 0.36 v common mode within half a reference period; a wider pair kicks harder
xinb fall_b filter_copy tail vss sg13_lv_nmos w=1u l=0.13u
xxna out_a out_b fall_a vss sg13_lv_nmos w=0.5u l=0.13u
xxnb out_b out_a fall_b vss sg13_lv_nmos w=0.5u l=0.13u
xxpa out_a out_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xxpb out_b out_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xroa out_a clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrob out_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrfa fall_a clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ resets the inner nodes too, so no decision carries over
xrfb fall_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cwouta out_a vss 1f
cwoutb out_b vss 1f

* set-reset latch, set when out_a falls
xqp1 q out_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqp2 q q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqn1 q out_a q_mid vss sg13_lv_nmos w=0.5u l=0.13u
xqn2 q_mid q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 q_b out_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbp2 q_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbn1 q_b out_b q_b_mid vss sg13_lv_nmos w=0.5u l=0.13u
xbn2 q_b_mid q vss vss sg13_lv_nmos w=0.5u l=0.13u
cwq q vss 1f
cwqb q_b vss 1f

* output, low while disabled
xop1 cmp_mid q_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xop2 cmp en_b cmp_mid vdd sg13_lv_pmos w=1u l=0.13u
xon1 cmp q_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xon2 cmp en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends dutymon
