* bias generator, beta multiplier with rppd
.subckt bias vdd vss en ib_cp ib_vco vmid

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ logic only, minimum length
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u         $ logic only, minimum length

* beta multiplier core
xn1 nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2          $ reference diode; long for mirror output resistance
xn2 pb nb nr vss sg13_lv_nmos w=16u l=2u ng=8          $ four times xn1, sets i*r near 0.1 v
xr nr vss vss rppd w=1u l=37.5u b=0                    $ 9.8 kohm, 10 ua at typ; 1 um wide for matching
xp1 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4          $ pmos mirror diode, long for low vds sensitivity
xp2 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4          $ matched to xp1
xcpb vdd pb cap_cmim w=10u l=10u                       $ 0.15 pf, holds the mirror gate against supply steps

* start-up
xs1 st enb vdd vdd sg13_lv_pmos w=0.15u l=10u          $ weak pull-up, about 0.3 ua
xs2 st nb vss vss sg13_lv_nmos w=1u l=0.5u             $ senses the core running and releases st
xs3 st enb vss vss sg13_lv_nmos w=0.3u l=0.13u         $ holds st low while disabled
xs4 pb st vss vss sg13_lv_nmos w=0.5u l=0.5u           $ pulls the pmos gate down to kick the core

* disable clamps
xoffp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ pmos gates to vdd when en is low
xoffn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ nmos gates to vss when en is low

* output sinks
xocp ib_cp nb vss vss sg13_lv_nmos w=4u l=2u ng=2      $ 1:1 with xn1, 10 ua for the pump
xovco ib_vco nb vss vss sg13_lv_nmos w=4u l=2u ng=2    $ 1:1 with xn1, 10 ua for the vco

* vmid divider
xdp dtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u         $ switch, 0.2% of the divider resistance
xrt dtop vmid vss rppd w=0.5u l=240u b=0               $ about 120 kohm, 5 ua through the pair
xrb vmid dbot vss rppd w=0.5u l=240u b=0               $ matched to xrt
xdn dbot en vss vss sg13_lv_nmos w=1u l=0.13u          $ switch, resistance matched to xdp
xcm vmid vss cap_cmim w=36u l=36u                      $ 2 pf decoupling, 120 ns with the divider

* wire load estimate
cw1 nb vss 3f
cw2 pb vss 3f
cw3 st vss 1f
cw4 enb vss 1f
cw5 nr vss 1f
cw6 vmid vss 5f
.ends bias
