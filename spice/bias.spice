* bias generator, beta multiplier with a gate-source over rppd branch
.subckt bias vdd vss en ib_cp ib_vco vmid

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier core
* The nmos side is cascoded and the pmos side is 4 um long, because the kit's nmos keeps a large
* output conductance even at 2 um and the ring's fixed current follows this core in part.
xn1 nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2          $ long for mirror output resistance
xn1c nb2 nb2 nb vss sg13_lv_nmos w=32u l=0.5u ng=16    $ wide, so nb2 sits low enough for the cascode at 1.14 v
xn2 nc2 nb nr vss sg13_lv_nmos w=16u l=2u ng=8         $ four times xn1, sets i*r near 0.1 v
xn2c pb nb2 nc2 vss sg13_lv_nmos w=8u l=1u ng=4        $ cascode, an eighth of xn1c's w/l, so nc2 sits about 0.1 v under nb
xr nr vss vss rppd w=1u l=34u b=0                      $ 8.9 kohm, 10 ua at typ with the cascode
xp1 pb pb vdd vdd sg13_lv_pmos w=16u l=4u ng=8         $ long for low vds sensitivity
xp2 nb2 pb vdd vdd sg13_lv_pmos w=16u l=4u ng=8
xcpb vdd pb cap_cmim w=10u l=10u                       $ 0.15 pf, holds the mirror gate against supply steps

* start-up
xs1 st enb vdd vdd sg13_lv_pmos w=0.15u l=10u          $ weak pull-up, about 0.3 ua
xs2 st nb vss vss sg13_lv_nmos w=1u l=0.5u
xs3 st enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs4 pb st vss vss sg13_lv_nmos w=0.5u l=0.5u

* gate-source over rppd
* The core current rises about 80% from -40 to 125 C while the ring at a fixed current runs faster
* hot, so the ring is fed mostly from this branch, whose current falls about a third over the range.
xpc1 g pb vdd vdd sg13_lv_pmos w=16u l=4u ng=8         $ core current into the sensing device
xnc1 g a vss vss sg13_lv_nmos w=18u l=1u               $ near weak inversion, so its gate-source voltage falls about 0.5 mv/k
xnc2 pc g a vss sg13_lv_nmos w=4u l=1u
xrc a vss vss rppd w=0.5u l=45.5u b=0                  $ about 24 kohm, 10 ua at typ
xcg g vss cap_cmim w=5u l=5u                           $ dominant pole of the local loop
xpcd pc pc vdd vdd sg13_lv_pmos w=16u l=4u ng=8         $ 4 um long, as the core's pmos
xpcm nc pc vdd vdd sg13_lv_pmos w=16u l=4u ng=8
xncd nc nc vss vss sg13_lv_nmos w=4u l=2u ng=2

* disable clamps
xoffp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffg g enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffc pc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffd nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* output sinks
* The pump takes half of each current, so its sum moves little with temperature.
xocp ib_cp nb vss vss sg13_lv_nmos w=2u l=2u
xocc ib_cp nc vss vss sg13_lv_nmos w=2u l=2u
* The ring takes a sixth of its current from the core, whose rise with temperature offsets the
* current-fed ring's own. Its output is cascoded from g, which sits near 0.6 v at every corner.
xovco oc nc vss vss sg13_lv_nmos w=10.2u l=2u ng=6      $ 30 ua, so the ring's filtered gate slews within the start-up wait
xovb oc nb vss vss sg13_lv_nmos w=1.8u l=2u             $ a sixth of ib_vco, sets the ring's drift near zero
xovc ib_vco g oc vss sg13_lv_nmos w=12u l=1u ng=6       $ cascode, the ring's current moves little with vdd

* vmid divider
xdp dtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u         $ switch, 0.2% of the divider resistance
xrt dtop vmid vss rppd w=0.5u l=240u b=0               $ about 120 kohm, 5 ua through the pair
xrb vmid dbot vss rppd w=0.5u l=240u b=0
xdn dbot en vss vss sg13_lv_nmos w=1u l=0.13u          $ resistance matched to xdp
xcm vmid vss cap_cmim w=36u l=36u                      $ 2 pf decoupling, 120 ns with the divider

* wire load estimate
cw1 nb vss 3f
cw2 pb vss 3f
cw3 st vss 1f
cw4 enb vss 1f
cw5 nr vss 1f
cw6 vmid vss 5f
cw7 g vss 2f
cw8 a vss 2f
cw9 pc vss 2f
cw10 nc vss 2f
cw11 nb2 vss 2f
cw12 nc2 vss 2f
cw13 oc vss 1f
.ends bias
