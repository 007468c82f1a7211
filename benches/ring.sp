ring bench: the fastest band at the top of the control window, the ring loaded by its output buffer
.include benches/drivers.spice
* the ring is the cell under test; its bias and buffer stay schematics
.include spice/bias.spice
.include spice/vco_bias.spice
.include spice/outbuf.spice

* cal holds the fixed source's filter shorted while the ring starts, as every band search does
.param hold=150n settle=30n periods=10
.param stop={hold+settle+12n}
.csparam start={hold+settle}
.csparam periods={periods}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xctl vctrl 0 bench_level level={vdd-0.35}
vcal calsrc 0 pwl(0 {vdd} {hold} {vdd} {hold+0.1n} 0)
xcal calsrc cal vdd 0 bench_buffer
xbias vdd 0 en ib_cp ib_vco vmid bias
* stands for the pump's input diode on ib_cp
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u

* band 0, the fastest
xvco vdd 0 vctrl vmid cal 0 0 0 0 0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk outbuf
croot clk_out 0 200f
* divider and monitor clock inputs on clk_int
cclk clk 0 10f

.option method=trap
.ic v(ring)=0
* over 100 steps a cycle at 2 ghz
.tran 5p {stop}

.control
set num_threads=1
run
let last_edge = 1 + periods
meas tran first when v(clk)=$&half rise=1 td=$&start
meas tran last when v(clk)=$&half rise=$&last_edge td=$&start
let fmax = periods / (last - first) / 1e9
echo "fmax_ghz = $&fmax"
.endc
.end
