* oscillator at one band and control voltage, with the analog top's bias, buffer and dividers as loads

* Run in a run folder of measure/loop.py, which writes the three includes:
* loop_setup.spice holds the corner's models, the cells, the divider, the analog top and the bench drivers,
* loop_oscillator_run.spice holds .param lines for the band, ratio and vctrl bits, step, stop and cal_hold,
* loop_oscillator_blocks.spice holds the analog top's bias, oscillator, buffer and dividers with their
* wire loads, copied from subcircuit fanclk with the top's instance and node names, so that the final
* node voltages can be preset in the closed loop under xtop.
.include loop_setup.spice
.include loop_oscillator_run.spice
.include loop_oscillator_blocks.spice

vsup vdd 0 {vdd}

* control inputs through a logic output resistance
xen en 0 bench_level level={vdd}
* cal starts high for cal_hold, as the logic holds it through start-up, so the fixed source's
* filtered gate settles through its bypass; stop counts from cal's fall
vcal cal_src 0 pwl(0 {vdd} {cal_hold} {vdd} {cal_hold + 50p} 0)
rcal cal_src cal 1k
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

* control voltage, as the filter holds it
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 1k

* loads: the tile's clock root, the logic pin, the pfd's div input
cclk clk_out 0 200f
cmon mon_clk 0 10f
cpfd div 0 2f

* the forced ring node keeps the operating point off the ring's metastable one
.ic v(ring)=0

* The extracted prescaler's dynamic nodes float at dc and left the fast corner with no operating
* point. A 1e11 ohm shunt on every node, as in the divider decks, gives them one.
.option method=trap reltol=1e-4 rshunt=1e11
.csparam step={step}
.csparam stop={cal_hold + stop}
.csparam sample={(cal_hold + stop)/8}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran $&sample $&stop 0 $&step
wrdata loop_oscillator.txt v(clk_int)
* every node on a coarse time grid, whose last point is the state that the closed loop starts from
linearize
wrdata loop_oscillator_state.txt all
.endc

.end
