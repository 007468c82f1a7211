pump bench, ripple: pfd, pump and filter at 50 mhz with div skewed against ref, vctrl preset
.include benches/drivers.spice

.param vstart=0.35 skew=0 cycles=8

vsup vdd 0 {vdd}
* the pump on its own supply, for its power
vpump vpump 0 {vdd}
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias
xpump vpump 0 up upb dn dnb cal ib_cp vmid vctrl pump
xpfd vdd 0 ref div up upb dn dnb late pfd
xfilter vctrl 0 filter
xvcocal vcocal 0 bench_level level=0

* the oscillator's control input and bias diodes as the load on vctrl and ib_vco
xload vdd 0 vctrl vmid vcocal ib_vco load_pfx load_pcas load_pctl vco_bias

* late drives one logic input
xlatep lateb late vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlaten lateb late 0 0 sg13_lv_nmos w=0.3u l=0.13u

* ref and div from logic gates, first edges at 0.5 ns
vref ref_src 0 pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
vdiv div_src 0 pulse(0 {vdd} {0.5n+skew} 100p 100p 9.9n 20n)
xrefbuf ref_src ref vdd 0 bench_buffer
xdivbuf div_src div vdd 0 bench_buffer
* wire load estimate
cwref ref 0 5f
cwdiv div 0 5f

* The operating point can leave one pfd output asserted, which drives the replica node to a rail
* and upsets the mirror gates for ten cycles. Holding it and clocking early keeps that out of the search.
.ic v(vctrl)={vstart} v(xfilter.nz)={vstart} v(xpump.rep)={vstart}
* the default reltol loses about 1 fc a cycle, which moves the offset by 20 ps
.options reltol=1e-4 method=trap
.tran 5p {0.5n+cycles*20n} 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pump_ripple.txt v(vctrl) v(xfilter.nz) v(ref) v(div) i(vpump)
.endc
.end
