divider start-up bench: supply ramp from zero under a running clock, ratios 10 and 20
.include benches/drivers.spice
.include spice/divider.spice

.param freq=1.1e9 ramp=20n
* 73 input periods after the ramp, two more than the measurement needs at ratio 20
.param stop={ramp + 73/freq}

* The clock source and its bench buffers run from their own supply, so the clock is already
* running when the divider's supply starts to rise. The output buffer of ratio 10 is on the
* ramped supply, as on the chip, and its clock grows with the supply. That of ratio 20 is on the
* bench supply, as in the ratio bench, and gives a full clock from the start. The two cases
* reach different states during the ramp, so both are kept.
vramp vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 {vdd}
vclk clk_src 0 sin({vdd/2} {vdd/2} {freq})
xcal cal 0 bench_level level=0

* ratio 10 (p 5, s 0), output buffer on the ramped supply
xdrive10 clk_src ring10 vdd_bench 0 bench_buffer
xbuf10 vdd 0 ring10 cal clk_out10 clk10 outbuf
croot10 clk_out10 0 200f
xdiv10 vdd 0 clk10 p3_10 p2_10 p1_10 p0_10 s10 div10 divider
cdiv10 div10 0 10f
rp3_10 p3_10 0 1k
rp2_10 p2_10 vdd 1k
rp1_10 p1_10 0 1k
rp0_10 p0_10 vdd 1k
rs10 s10 0 1k

* ratio 20 (p 10, s 0), output buffer on the bench supply
xdrive20 clk_src ring20 vdd_bench 0 bench_buffer
xbuf20 vdd_bench 0 ring20 cal clk_out20 clk20 outbuf
croot20 clk_out20 0 200f
xdiv20 vdd 0 clk20 p3_20 p2_20 p1_20 p0_20 s20 div20 divider
cdiv20 div20 0 10f
rp3_20 p3_20 vdd 1k
rp2_20 p2_20 0 1k
rp1_20 p1_20 vdd 1k
rp0_20 p0_20 0 1k
rs20 s20 0 1k

.option method=trap
.tran {0.02/freq} {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage trantime
wrdata divider_start.txt v(vdd) v(clk10) v(div10) v(clk20) v(div20)
.endc
.end
