prescaler power in divide-by-2 with and without the second flop powered off
.include benches/drivers.spice

* Copy of the prescaler with the power-off feet held on and the qb2 hold device off, so
* the second flop is always powered and clocked. Sizes and net names must follow spice/prescaler.spice.
.subckt prescaler_always vdd vss clk mc q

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
xp8 q qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ the counter's clock buffer input
xn8 q qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* flop 2, d2 = and(q1, mc) folded into the first stage as nand(q1, mc)
xp4a n4 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4b n4 mc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4c x2 clk n4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn4a x2 mc m4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1             $ mc next to x2, so q1 toggling leaves m4 still with mc low
xn4b m4 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

xp5 y2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn5a y2 x2 m5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1             $ three in series with the mc foot, widened
xn5b m5 clk m5f vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xn5f m5f vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ foot held on
xp6 qb2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp6m qb2 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ held off
xn6a qb2 clk m6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ three in series with the mc foot, widened
xn6b m6 y2 m6f vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xn6f m6f vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1           $ foot held on

* wiring of the drawn cell
.include benches/prescaler_wires.spice

.ends prescaler_always

* supplies, the prescalers' own and the first prescaler's counter apart from the rest, ramped from zero
vbench vdd_bench 0 pwl(0 0 1n {vdd})
vcount vdd_count 0 pwl(0 0 1n {vdd})
vcounter vdd_counter 0 pwl(0 0 1n {vdd})
vpoweroff vdd_poweroff 0 pwl(0 0 1n {vdd})
valways vdd_always 0 pwl(0 0 1n {vdd})

* 1.0 ghz clock through the output buffer, one for each prescaler
xcal cal 0 bench_level level=0
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
xdrive1 clk_src ring1 vdd_bench 0 bench_buffer
xbuf1 vdd_bench 0 ring1 cal root1 clk1 outbuf
croot1 root1 0 200f
xdrive2 clk_src ring2 vdd_bench 0 bench_buffer
xbuf2 vdd_bench 0 ring2 cal root2 clk2 outbuf
croot2 root2 0 200f

* ratio 20 (p = 10, s = 0), so the counters hold mc low
xp3 p3 0 bench_level level={vdd}
xp2 p2 0 bench_level level=0
xp1 p1 0 bench_level level={vdd}
xp0 p0 0 bench_level level=0
xs s 0 bench_level level=0

* prescalers, each loaded by a counter
xpoweroff vdd_poweroff 0 clk1 mc1 q1 prescaler
xfirst1 vdd_counter 0 q1 l1 lb1 p0 ck1 c01 c0b1 counter_first
xrest1 vdd_counter 0 q1 ck1 c01 c0b1 p3 p2 p1 s l1 lb1 mc1 div1 counter_rest
cdiv1 div1 0 10f
xalways vdd_always 0 clk2 mc2 q2 prescaler_always
xfirst2 vdd_count 0 q2 l2 lb2 p0 ck2 c02 c0b2 counter_first
xrest2 vdd_count 0 q2 ck2 c02 c0b2 p3 p2 p1 s l2 lb2 mc2 div2 counter_rest
cdiv2 div2 0 10f

.option method=trap
* The dynamic nodes float at dc, and the operating point failed at typ or at slow and -40 C
* whatever the solver and shunt. The supplies therefore start at zero and ramp up.
* The output buffers' coupling caps settle within 25 ns: at typ the powers over 25 to 45 ns are
* within 0.01% of those over 40 to 60 ns.
.tran 10p 45n

.control
set num_threads=1
run
let ppoweroff = -i(vpoweroff)*v(vdd_poweroff)
let palways = -i(valways)*v(vdd_always)
let pcounter = -i(vcounter)*v(vdd_counter)
meas tran power_poweroff_w avg ppoweroff from=25n to=45n
meas tran power_always_w avg palways from=25n to=45n
meas tran power_counter_w avg pcounter from=25n to=45n

* five output periods of each prescaler, which must be ten input periods
let half = vecmax(v(vdd_poweroff))/2
meas tran span_poweroff trig v(q1) val=$&half rise=1 td=25n targ v(q1) val=$&half rise=6 td=25n
meas tran span_always trig v(q2) val=$&half rise=1 td=25n targ v(q2) val=$&half rise=6 td=25n

let saving_pct = 100*(1 - power_poweroff_w/power_always_w)
let poweroff_uw = 1e6*power_poweroff_w
let always_uw = 1e6*power_always_w
let counter_uw = 1e6*power_counter_w
let divider_uw = poweroff_uw + counter_uw
let ratio_poweroff = span_poweroff/5e-9
let ratio_always = span_always/5e-9
let div2_ok = (abs(ratio_poweroff - 2) lt 0.05)*(abs(ratio_always - 2) lt 0.05)
echo "saving_pct = $&saving_pct"
echo "poweroff_uw = $&poweroff_uw"
echo "always_uw = $&always_uw"
echo "counter_uw = $&counter_uw"
echo "divider_uw = $&divider_uw"
echo "ratio_poweroff = $&ratio_poweroff"
echo "ratio_always = $&ratio_always"
echo "div2_ok = $&div2_ok"
.endc
.end
