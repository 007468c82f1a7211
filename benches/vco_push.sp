* vco pushing bench: one band at a fixed control voltage, the ring, bias and buffer at the two supply ends
* measure/vco.py places the corner's models and cells after the title line, and writes
* drivers.spice and vco_push_setup.spice beside this deck

.include drivers.spice
.include vco_push_setup.spice

* one supply for the ring, bias, buffer and the gates that drive them
vsup sup 0 {low}

* bias, enabled from a gate on the same supply
xen sup en sup 0 bench_buffer
xbias sup 0 en ib_cp ib_vco vmid bias
xpcp ib_cp ib_cp sup sup sg13_lv_pmos w=2u l=1u                 $ pump input diode copy

* band code from gates on the same supply, so the bank switches see the stepped level; cal low
xb0 bit0 d0 sup 0 bench_buffer
xb1 bit1 d1 sup 0 bench_buffer
xb2 bit2 d2 sup 0 bench_buffer
xb3 bit3 d3 sup 0 bench_buffer
xb4 bit4 d4 sup 0 bench_buffer
xcal 0 cal sup 0 bench_buffer

* control voltage through a source resistance, fixed at the corner's vmid
vc vsrc 0 {vcontrol}
rc vsrc vctrl 1k
* wire load estimate
cwc vctrl 0 15f

* device under test, output buffer and its loads
xdut sup 0 vctrl vmid cal d4 d3 d2 d1 d0 ib_vco out vco
xbuf sup 0 out cal clk_out clk_int outbuf
cout clk_out 0 200f
cint clk_int 0 20f

* start the ring off its metastable point
.ic v(out)=0

.option method=trap

* Each level starts from its own operating point, so the bias and the ring's filtered gate are
* settled there and only the ring's start-up is waited for.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
wrdata vco_push_low.txt v(out)
alter vsup dc=$&high
tran $&tstep $&tstop 0 $&tmax
wrdata vco_push_high.txt v(out)
.endc

.end
