* current-steering charge pump with a replica node buffer
.subckt pump vdd vss up upb dn dnb cal ib_cp vmid vctrl

* cal inverter
xcip calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ logic only, minimum length
xcin calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference mirrors
xpd ib_cp ib_cp vdd vdd sg13_lv_pmos w=24u l=2u ng=12        $ takes the bias generator's 10 ua; long like xpu for matching
xpm nd0 ib_cp vdd vdd sg13_lv_pmos w=23.4u l=2u ng=12        $ 10 ua copy, 2.5% narrow for its higher vds
xncr nd0 vcn nb0 vss sg13_lv_nmos w=4u l=0.5u ng=2           $ cascode, keeps xnd at the sink's vds
xnd nb0 nd0 vss vss sg13_lv_nmos w=8u l=2u ng=8              $ nmos reference, wide-swing connection; 16 um2 for matching
xpm2 vcn ib_cp vdd vdd sg13_lv_pmos w=24u l=2u ng=12         $ 10 ua for the cascode bias
xncb vcn vcn vss vss sg13_lv_nmos w=2.5u l=4u                $ long diode, vcn near 0.2 v above the sink gate; balances slow against fast

* gate lines, opened and clamped off by cal
xtpn ib_cp calb pg vss sg13_lv_nmos w=0.5u l=0.13u           $ pass gates carry no dc, so minimum size
xtpp ib_cp cal pg vdd sg13_lv_pmos w=0.5u l=0.13u
xtpc pg calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u             $ up source off in cal
xtnn nd0 calb ng vss sg13_lv_nmos w=0.5u l=0.13u
xtnp nd0 cal ng vdd sg13_lv_pmos w=0.5u l=0.13u
xtnc ng cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xcpg vdd pg cap_cmim w=14u l=14u                             $ 0.3 pf on each gate line against switching kicks
xcng ng vss cap_cmim w=14u l=14u

* current sources
xpu pu pg vdd vdd sg13_lv_pmos w=132u l=2u ng=66             $ 60 ua, 5.5 times xpd since its higher vds adds 9%; long for the top of the window
xnu ns ng vss vss sg13_lv_nmos w=44u l=2u ng=44              $ 60 ua, 5.5 times xnd to follow xpu
xnc nu vcn ns vss sg13_lv_nmos w=24u l=0.5u ng=12            $ cascode, the sink alone loses 7% at the low end of the window

* steering switches
xsu pu upb vctrl vdd sg13_lv_pmos w=8u l=0.13u               $ up to vctrl, minimum length for speed, 30 mv drop
xsur pu up rep vdd sg13_lv_pmos w=8u l=0.13u
xsd nu dn vctrl vss sg13_lv_nmos w=2u l=0.13u                $ dn from vctrl, minimum length for speed
xsdr nu dnb rep vss sg13_lv_nmos w=2u l=0.13u

* buffer input, vctrl in normal mode and vmid in cal
xain ain calb vctrl vss sg13_lv_nmos w=0.5u l=0.13u          $ gate load only, small
xaip ain cal vctrl vdd sg13_lv_pmos w=0.5u l=0.13u
xamn ain cal vmid vss sg13_lv_nmos w=0.5u l=0.13u
xamp ain calb vmid vdd sg13_lv_pmos w=0.5u l=0.13u

* unity-gain buffer, nmos and pmos pairs in parallel to cover the window
xbnt nt nd0 vss vss sg13_lv_nmos w=16u l=2u ng=16            $ 20 ua tail
xbn1 na ain nt vss sg13_lv_nmos w=4u l=0.5u ng=2             $ nmos pair covers the high end of the window
xbn2 rep rep nt vss sg13_lv_nmos w=4u l=0.5u ng=2
xbl1 na na vdd vdd sg13_lv_pmos w=4u l=1u ng=2               $ mirror load, long for gain
xbl2 rep na vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbpt pt ib_cp vdd vdd sg13_lv_pmos w=48u l=2u ng=24          $ 20 ua tail
xbp1 pa ain pt vdd sg13_lv_pmos w=8u l=0.5u ng=4             $ pmos pair covers the low end of the window
xbp2 rep rep pt vdd sg13_lv_pmos w=8u l=0.5u ng=4
xbm1 pa pa vss vss sg13_lv_nmos w=2u l=1u ng=2               $ mirror load, long for gain
xbm2 rep pa vss vss sg13_lv_nmos w=2u l=1u ng=2
xcrep rep vss cap_cmim w=26u l=26u                           $ 1 pf, holds the replica node through the steering pulses

* cal drive of vctrl to vmid
xcdn rep cal vctrl vss sg13_lv_nmos w=1u l=0.13u             $ about 5 kohm with xcdp, small against the filter's 8.4 kohm
xcdp rep calb vctrl vdd sg13_lv_pmos w=2u l=0.13u

* wire load estimate
cw1 pu vss 3f
cw2 nu vss 3f
cw3 rep vss 5f
cw4 pg vss 3f
cw5 ng vss 2f
cw6 nd0 vss 2f
cw7 nb0 vss 1f
cw8 vcn vss 2f
cw9 ns vss 2f
cw10 ain vss 2f
cw11 na vss 1f
cw12 pa vss 1f
cw13 nt vss 1f
cw14 pt vss 1f
cw15 calb vss 1f
.ends pump
