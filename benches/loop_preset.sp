* pfd, pump and filter at rest with vctrl held, the state that the closed loop starts from

* Run in a run folder of measure/loop.py, which writes the three includes:
* loop_setup.spice holds the corner's models, the cells, the divider, the analog top and the bench drivers,
* loop_preset_run.spice holds .param lines for vctrl, the level that div starts the loop with, step and stop,
* loop_preset_blocks.spice holds the analog top's bias, pfd, pump and filter with their wire loads,
* copied from subcircuit fanclk with the top's instance and node names, so that the final node
* voltages can be preset in the closed loop under xtop.
.include loop_setup.spice
.include loop_preset_run.spice
.include loop_preset_blocks.spice

vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0

* vctrl held at the preset
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 10

* one comparison at zero phase error, then ref low and div at its level at the start of the loop
vref ref_raw 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
vdiv div_raw 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n {vdd*divlevel})
xrefbuf ref_raw ref vbench 0 bench_buffer wp=4u wn=2u
xdivbuf div_raw div vbench 0 bench_buffer

* the pfd's late pin load, as in the loop deck
clate late 0 5f

.option method=trap reltol=1e-4 rshunt=1e11
.csparam step={step}
.csparam stop={stop}
.csparam sample={stop/8}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran $&sample $&stop 0 $&step
wrdata loop_preset_edge.txt v(ref_raw) v(ref)
* every node on a coarse time grid, since only the final state is used
linearize
wrdata loop_preset.txt all
.endc

.end
