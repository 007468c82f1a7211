* current-steering charge pump with a replica node buffer
.subckt pump vdd vss up upb dn dnb cal ib_cp vmid vctrl

* cal inverter
xcip calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ logic only, minimum length
xcin calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference mirrors
xpd ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2         $ takes the bias generator's 10 ua
xpm nd0 ib_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2           $ 10 ua copy for the nmos side
xnd nd0 nd0 vss vss sg13_lv_nmos w=2u l=1u ng=2             $ nmos reference diode

* gate lines, opened and clamped off by cal
xtpn ib_cp calb pg vss sg13_lv_nmos w=0.5u l=0.13u          $ pass gate to the up source
xtpp ib_cp cal pg vdd sg13_lv_pmos w=0.5u l=0.13u
xtpc pg calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ up source off in cal
xtnn nd0 calb ng vss sg13_lv_nmos w=0.5u l=0.13u            $ pass gate to the dn sink
xtnp nd0 cal ng vdd sg13_lv_pmos w=0.5u l=0.13u
xtnc ng cal vss vss sg13_lv_nmos w=0.5u l=0.13u             $ dn sink off in cal
xcpg vdd pg cap_cmim w=14u l=14u                            $ 0.3 pf, filters switching kicks on the gate line
xcng ng vss cap_cmim w=14u l=14u                            $ 0.3 pf, same for the dn side

* current sources, 6:1
xpu pu pg vdd vdd sg13_lv_pmos w=24u l=1u ng=12             $ 60 ua, long for output resistance across the window
xnu nu ng vss vss sg13_lv_nmos w=12u l=1u ng=12             $ 60 ua, long for output resistance across the window

* steering switches
xsu pu upb vctrl vdd sg13_lv_pmos w=1u l=0.13u              $ up to vctrl, minimum length for speed
xsur pu up rep vdd sg13_lv_pmos w=1u l=0.13u                $ up to the replica node
xsd nu dn vctrl vss sg13_lv_nmos w=0.5u l=0.13u             $ dn from vctrl, minimum length for speed
xsdr nu dnb rep vss sg13_lv_nmos w=0.5u l=0.13u             $ dn from the replica node

* input select, vctrl in normal mode and vmid in cal
xain ain calb vctrl vss sg13_lv_nmos w=0.5u l=0.13u
xaip ain cal vctrl vdd sg13_lv_pmos w=0.5u l=0.13u
xamn ain cal vmid vss sg13_lv_nmos w=0.5u l=0.13u
xamp ain calb vmid vdd sg13_lv_pmos w=0.5u l=0.13u

* unity-gain buffer, nmos and pmos pairs in parallel for a wide input range
xbnt nt nd0 vss vss sg13_lv_nmos w=4u l=1u ng=4             $ 20 ua tail
xbn1 na ain nt vss sg13_lv_nmos w=4u l=0.5u ng=2            $ nmos pair covers the high end of the window
xbn2 rep rep nt vss sg13_lv_nmos w=4u l=0.5u ng=2
xbl1 na na vdd vdd sg13_lv_pmos w=4u l=1u ng=2              $ mirror load
xbl2 rep na vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbpt pt ib_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4           $ 20 ua tail
xbp1 pa ain pt vdd sg13_lv_pmos w=8u l=0.5u ng=4            $ pmos pair covers the low end of the window
xbp2 rep rep pt vdd sg13_lv_pmos w=8u l=0.5u ng=4
xbm1 pa pa vss vss sg13_lv_nmos w=2u l=1u ng=2              $ mirror load
xbm2 rep pa vss vss sg13_lv_nmos w=2u l=1u ng=2
xcrep rep vss cap_cmim w=26u l=26u                          $ 1 pf, holds the replica node through the steering pulses

* cal drive of vctrl to vmid
xcdn rep cal vctrl vss sg13_lv_nmos w=1u l=0.13u
xcdp rep calb vctrl vdd sg13_lv_pmos w=2u l=0.13u

* wire load estimate
cw1 pu vss 3f
cw2 nu vss 3f
cw3 rep vss 5f
cw4 pg vss 2f
cw5 ng vss 2f
cw6 nd0 vss 2f
cw7 ain vss 2f
cw8 na vss 1f
cw9 pa vss 1f
cw10 nt vss 1f
cw11 pt vss 1f
cw12 calb vss 1f
.ends pump
