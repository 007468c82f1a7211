* closed loop on transistors from a preset band, vctrl and pfd state, with a phase step on the reference

* Run in a run folder of measure/loop.py, which writes the two includes:
* loop_setup.spice holds the corner's models, the cells, the divider, the analog top and the bench drivers,
* loop_run.spice holds .param lines for the band and ratio bits, step, stop and the supply drop, the reference source vref,
* and the .ic preset of every node of the analog top: the running oscillator, buffer and dividers from
* benches/loop_oscillator.sp, and the pfd, pump and filter at rest from benches/loop_preset.sp.
.include loop_setup.spice
.include loop_run.spice

* supplies, the bench's own apart so that vsup carries the loop's power alone
* The loop's supply falls by drop from drop_at in drop_fall and stays down; the loop bench sets no
* drop, and the bench's own supply and the control levels stay at vdd, as the logic's would.
vsup vdd 0 pwl(0 {vdd} {drop_at} {vdd} {drop_at+drop_fall} {vdd-drop})
vbench vbench 0 {vdd}

* control inputs through a logic output resistance
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xmonen mon_en 0 bench_level level=0
xb4 band4 0 bench_level level={vdd*bit4}
xb3 band3 0 bench_level level={vdd*bit3}
xb2 band2 0 bench_level level={vdd*bit2}
xb1 band1 0 bench_level level={vdd*bit1}
xb0 band0 0 bench_level level={vdd*bit0}
xp3 p3 0 bench_level level={vdd*pbit3}
xp2 p2 0 bench_level level={vdd*pbit2}
xp1 p1 0 bench_level level={vdd*pbit1}
xp0 p0 0 bench_level level={vdd*pbit0}
xs s 0 bench_level level={vdd*sbit}

* duty-cycle monitor enabled on clk_out at code 32, so the loop carries its load and supply current
xduty_en duty_en 0 bench_level level={vdd}
xduty_pol duty_pol 0 bench_level level={vdd}
xduty_c5 duty_code5 0 bench_level level={vdd}
xduty_c4 duty_code4 0 bench_level level=0
xduty_c3 duty_code3 0 bench_level level=0
xduty_c2 duty_code2 0 bench_level level=0
xduty_c1 duty_code1 0 bench_level level=0
xduty_c0 duty_code0 0 bench_level level=0

* reference through a logic gate
xrefbuf ref_raw ref vbench 0 bench_buffer wp=4u wn=2u

* device under test and its loads: the tile's clock root and the logic pins
xtop vdd 0 ref en cal band4 band3 band2 band1 band0 p3 p2 p1 p0 s mon_en clk_out mon_clk late
+ duty_en duty_pol duty_code5 duty_code4 duty_code3 duty_code2 duty_code1 duty_code0 duty_cmp fanclk
cclk clk_out 0 200f
cmon mon_clk 0 10f
clate late 0 5f
cduty duty_cmp 0 5f

.option method=trap reltol=1e-4 rshunt=1e11
.csparam step={step}
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(xtop.div) v(xtop.vctrl) v(late) v(xtop.up) v(xtop.dn) v(vdd) i(vsup)
tran $&step $&stop
rusage all
wrdata loop.txt v(ref) v(xtop.div) v(xtop.vctrl) v(late) v(xtop.up) v(xtop.dn) v(vdd) i(vsup)
.endc

.end
