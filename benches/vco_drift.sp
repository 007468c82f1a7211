* vco drift bench: one band with cal high at the two ends of the temperature range and at the corner's own
* measure/vco.py places the corner's models and cells after the title line, and writes
* drivers.spice and vco_drift_setup.spice beside this deck

.include drivers.spice
.include vco_drift_setup.spice

* supplies: vring feeds the ring and vbias the bias, for their power
vring ring 0 {vdd}
vbias bias_supply 0 {vdd}
vdd vdd 0 {vdd}

* bias
xen en 0 bench_level level={vdd}
xbias bias_supply 0 en ib_cp ib_vco vmid bias
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u                 $ pump input diode copy

* band code from the setup, cal high so that the ring runs at the bias's vmid
xb0 d0 0 bench_level level={bit0*vdd}
xb1 d1 0 bench_level level={bit1*vdd}
xb2 d2 0 bench_level level={bit2*vdd}
xb3 d3 0 bench_level level={bit3*vdd}
xb4 d4 0 bench_level level={bit4*vdd}
xcal cal 0 bench_level level={vdd}

* control voltage through a source resistance, parked at the low window edge
vc vsrc 0 0.35
rc vsrc vctrl 1k
* wire load estimate
cwc vctrl 0 15f

* device under test, output buffer and its loads
xdut ring 0 vctrl vmid cal d4 d3 d2 d1 d0 ib_vco out vco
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
option temp=$&cold
tran $&tstep $&tstop 0 $&tmax
wrdata vco_drift_cold.txt v(out) i(vring) i(vbias)
* a corner at one end of the range reads its own temperature from that end's run
if ownrun
option temp=$&own
tran $&tstep $&tstop 0 $&tmax
wrdata vco_drift_own.txt v(out) i(vring) i(vbias)
end
option temp=$&hot
tran $&tstep $&tstop 0 $&tmax
wrdata vco_drift_hot.txt v(out) i(vring) i(vbias)
.endc

.end
