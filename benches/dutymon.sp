duty-cycle monitor bench: one polarity's window of 17 codes, after the filter settles from its preset level
.include benches/drivers.spice
* freq, duty and stop, the filter's preset level, and the pol, code and en sources, for one point and polarity
.include benches/dutymon_codes.spice

.param tref=20n
* the sine crosses the driver's threshold, near vdd/2, at the share duty of each period
.param offset={vdd/2+vdd*sin(3.14159265*(duty-0.5))}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clk_out: a sine whose offset sets the duty cycle, squared by a logic driver into the tile's clock root
vclk clk_src 0 sin({offset} {vdd} {freq})
xclkbuf clk_src clk vbench 0 bench_buffer wp=20u wn=8u
cclk clk 0 200f

* reference through a logic gate, rising at 1 ns and every tref after
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xrefbuf ref_src ref vbench 0 bench_buffer

* device under test on its own supply, cmp loaded by one logic input
xdut vdd 0 clk ref en pol code5 code4 code3 code2 code1 code0 cmp dutymon
xnextp next cmp vbench vbench sg13_lv_pmos w=0.6u l=0.13u
xnextn next cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u
cwcmp cmp 0 3f

* The sine source has no breakpoints, which halves the time steps of a pulse at the same edge rate.
* A 1e11 ohm shunt on every node keeps the ladder copy's inner nodes from stopping a run with too
* small a time step at a comparator decision. reltol 2e-3 and 20 steps a clock period keep a point
* near 60 CPU seconds. xmu 0.4 damps the trapezoidal ringing of the 1 kohm pin drivers, which at
* reltol 2e-3 alone stopped a fast-corner run. Against reltol 1e-4 and 50 steps a period, the error
* of a point moved by up to 0.3 points.
.param steps=20
.option method=trap rshunt=1e11 reltol=2e-3 xmu=0.4
.tran {1/(steps*freq)} {stop} 0 {1/(steps*freq)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints trantime
wrdata dutymon.txt v(clk) v(ref) v(cmp) i(vdd) v(xdut.filter)
.endc
.end
