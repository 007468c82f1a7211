* vco bench: band and control sweep with the real bias and output buffer
* measure/vco.py places the corner's models and cells after the title line, and writes drivers.spice
* and vco_schedule.spice beside each copy of this deck: two probe runs, then the sweep runs and the
* return pass, whose holds and step caps follow the periods and settling times that the probe found

.include drivers.spice
.include vco_schedule.spice

* supply and bias
vdd vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xbias vdd 0 en ib_cp ib_vco vmid bias
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u                 $ pump input diode copy

* band code and cal from logic gates; the schedule holds their sources
xb0 s0 d0 vdd 0 bench_buffer
xb1 s1 d1 vdd 0 bench_buffer
xb2 s2 d2 vdd 0 bench_buffer
xb3 s3 d3 vdd 0 bench_buffer
xb4 s4 d4 vdd 0 bench_buffer
xcal calsrc cal vdd 0 bench_buffer

* control voltage through a source resistance
rc vsrc vctrl 1k
* wire load estimate
cwc vctrl 0 15f

* device under test, output buffer and its loads
xdut vdd 0 vctrl vmid cal d4 d3 d2 d1 d0 ib_vco out vco
xbuf vdd 0 out cal clk_out clk_int outbuf
cout clk_out 0 200f
cint clk_int 0 20f

* start the ring off its metastable point
.ic v(out)=0

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
rusage tranpoints
let half = v(vdd)[0]/2
let code = 32*(v(cal) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
wrdata vco_sweep.txt v(out) v(vctrl) code
.endc

.end
