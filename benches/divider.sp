divider bench, ratios: every ratio from 10 to 20 in turn, clocked through the output buffer
.include benches/drivers.spice
.include spice/divider.spice
* input frequency, stop time and the p and s sources
.include benches/divider_codes.spice

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* A sine into a bench buffer makes the edges. Its zero crossing starts the buffer at its trip
* point, and its lack of corners spares a fifth of the time steps of a pulse.
vclk clk_src 0 sin({vdd/2} {vdd/2} {freq})
xdrive clk_src ring vdd_bench 0 bench_buffer
xcal cal 0 bench_level level=0
xbuf vdd_bench 0 ring cal clk_out clk outbuf
croot clk_out 0 200f

xdut vdd 0 clk p3 p2 p1 p0 s div divider
cdiv div 0 10f

* The tspc stages leave nodes floating at dc, and the operating point fails with slow devices
* when cold. A 100 Gohm shunt on every node settles it. It draws at most 12 pA, which droops a
* 1 ff dynamic node by 20 mv over the longest hold (two input periods at 1.1 ghz).
.option method=trap rshunt=1e11 klu
.tran {0.02/freq} {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints trantime
wrdata divider.txt v(clk) v(div) v(xdut.q) v(xdut.mc)
.endc
.end
