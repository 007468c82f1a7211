* free-running ring at one band and control voltage, with small charge kicks on its nodes

* Run in a run folder of measure/noise.py, which writes the two includes:
* noise_setup.spice holds the corner's models, the cells and the bench drivers,
* noise_ring_run.spice holds .param lines for the band bits, vctrl, step and stop, the .save
* lines for the ring nodes and the two supply currents, and the kick sources (none in the runs
* that find the band).
.include noise_setup.spice
.include noise_ring_run.spice

vsup vdd 0 {vdd}
* the oscillator's and the bias's supply currents, for the figure of merit
vring vdd vco_supply 0
vbias vdd bias_supply 0

* control inputs through a logic output resistance
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xb4 band4 0 bench_level level={vdd*bit4}
xb3 band3 0 bench_level level={vdd*bit3}
xb2 band2 0 bench_level level={vdd*bit2}
xb1 band1 0 bench_level level={vdd*bit1}
xb0 band0 0 bench_level level={vdd*bit0}

* control voltage, as the filter holds it
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 1k
cw_vctrl vctrl 0 15f

* the oscillator with its bias and its output buffer
xbias bias_supply 0 en ib_cp ib_vco vmid bias
xvco vco_supply 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk_int outbuf
cw_vmid vmid 0 10f

* loads: the tile's clock root, and the divider and monitor clock inputs with their wire
cclk clk_out 0 200f
cint clk_int 0 20f

* the forced ring node keeps the operating point off the ring's metastable one
.ic v(ring)=0

* trap at 200 steps a cycle keeps the numerical edge scatter near 10 fs, well under the kicks' shifts
.option method=trap reltol=1e-4
.csparam step={step}
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
wrdata noise_ring.txt all
.endc

.end
