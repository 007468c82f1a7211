pfd bench: reset delay, pulse widths, late window and flags, power at 50 mhz
.include benches/drivers.spice

* supplies: the pfd alone on vsup
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vmid vmid 0 {vdd/2}

* ref at 50 mhz, div stepped in phase by cycle: 0 0 0 +0.1 -0.1 +0.5 -0.5 +2 +0.3 -2 -0.3, no edge, 0 0 0 (ns, + when ref leads)
vref refs 0 pulse(0 {vdd} 4.96n 80p 80p 9.92n 20n)
vdiv divs 0 pwl(
+ 0.000n 0 4.960n 0 5.040n {vdd} 14.960n {vdd}
+ 15.040n 0 24.960n 0 25.040n {vdd} 34.960n {vdd}
+ 35.040n 0 44.960n 0 45.040n {vdd} 54.960n {vdd}
+ 55.040n 0 65.060n 0 65.140n {vdd} 75.060n {vdd}
+ 75.140n 0 84.860n 0 84.940n {vdd} 94.860n {vdd}
+ 94.940n 0 105.460n 0 105.540n {vdd} 115.460n {vdd}
+ 115.540n 0 124.460n 0 124.540n {vdd} 134.460n {vdd}
+ 134.540n 0 146.960n 0 147.040n {vdd} 156.960n {vdd}
+ 157.040n 0 165.260n 0 165.340n {vdd} 175.260n {vdd}
+ 175.340n 0 182.960n 0 183.040n {vdd} 192.960n {vdd}
+ 193.040n 0 204.660n 0 204.740n {vdd} 214.660n {vdd}
+ 214.740n 0 244.960n 0 245.040n {vdd} 254.960n {vdd}
+ 255.040n 0 264.960n 0 265.040n {vdd} 274.960n {vdd}
+ 275.040n 0 284.960n 0 285.040n {vdd} 294.960n {vdd}
+ 295.040n 0 )

* input buffers, as the logic and the divider drive the pins
xrefbuf refs ref vbuf 0 bench_buffer
xdivbuf divs div vbuf 0 bench_buffer

* routing to the pfd, sets 50 to 100 ps edges at its pins
cref ref 0 5f
cdiv div 0 5f

xdut vdd 0 ref div up upb dn dnb late pfd

* pump switch gates: copies of the pump's switch devices, and 10 ff of wiring each
xsu vmid upb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsur vmid up vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsd vmid dn vmid 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsdr vmid dnb vmid 0 sg13_lv_nmos w=2u l=0.13u ng=1
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
clate late 0 5f

.tran 2p 310n 0 10p
.options method=trap

.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]

* edges at zero error, cycle 2
meas tran ref_rise_zero when v(ref)=half rise=1 from=44n to=60n
meas tran up_rise_zero when v(up)=half rise=1 from=44n to=60n
meas tran up_fall_zero when v(up)=half fall=1 from=44n to=60n
meas tran upb_fall_zero when v(upb)=half fall=1 from=44n to=60n
meas tran upb_rise_zero when v(upb)=half rise=1 from=44n to=60n
meas tran dn_rise_zero when v(dn)=half rise=1 from=44n to=60n
meas tran dn_fall_zero when v(dn)=half fall=1 from=44n to=60n
meas tran dnb_fall_zero when v(dnb)=half fall=1 from=44n to=60n
meas tran dnb_rise_zero when v(dnb)=half rise=1 from=44n to=60n

* both widths at +0.1 ns (cycle 3) and -0.1 ns (cycle 4), where a dead zone would show
meas tran up_rise_plus when v(up)=half rise=1 from=64n to=80n
meas tran up_fall_plus when v(up)=half fall=1 from=64n to=80n
meas tran dn_rise_plus when v(dn)=half rise=1 from=64n to=80n
meas tran dn_fall_plus when v(dn)=half fall=1 from=64n to=80n
meas tran up_rise_minus when v(up)=half rise=1 from=84n to=100n
meas tran up_fall_minus when v(up)=half fall=1 from=84n to=100n
meas tran dn_rise_minus when v(dn)=half rise=1 from=84n to=100n
meas tran dn_fall_minus when v(dn)=half fall=1 from=84n to=100n

* widths at +0.5 ns (cycle 5) and -0.5 ns (cycle 6)
meas tran up_rise_lag when v(up)=half rise=1 from=104n to=120n
meas tran up_fall_lag when v(up)=half fall=1 from=104n to=120n
meas tran dn_rise_lead when v(dn)=half rise=1 from=124n to=140n
meas tran dn_fall_lead when v(dn)=half fall=1 from=124n to=140n

* late window from the +2 ns comparison, cycle 7: the delayed node that the late flop samples
meas tran up_rise_big when v(up)=half rise=1 from=144n to=160n
meas tran window_end when v(xdut.ld)=half rise=1 from=144n to=160n

* late after +2, +0.3, -2, -0.3 ns and after the missing edge
meas tran late_after_big find v(late) at=160n
meas tran late_after_small find v(late) at=180n
meas tran late_after_lead find v(late) at=200n
meas tran late_after_near find v(late) at=220n
meas tran late_after_stuck find v(late) at=260n

* supply power over two zero-error cycles
meas tran supply_charge integ i(vsup) from=264n to=304n

compose skews values (up_rise_zero - upb_fall_zero) (up_fall_zero - upb_rise_zero) (dn_rise_zero - dnb_fall_zero) (dn_fall_zero - dnb_rise_zero)
let reset_delay_ps = 0.5e12 * (up_fall_zero - up_rise_zero + dn_fall_zero - dn_rise_zero)
let delay_ps = 1e12 * (up_rise_zero - ref_rise_zero)
let skew_ps = 1e12 * vecmax(abs(skews))
let up_width_ps = 1e12 * (up_fall_lag - up_rise_lag)
let dn_width_ps = 1e12 * (dn_fall_lead - dn_rise_lead)
let net_plus_ps = 1e12 * ((up_fall_plus - up_rise_plus) - (dn_fall_plus - dn_rise_plus))
let net_minus_ps = 1e12 * ((dn_fall_minus - dn_rise_minus) - (up_fall_minus - up_rise_minus))
let late_small = late_after_small gt half
let late_big = late_after_big gt half
let late_dn = (late_after_lead gt half) * (late_after_near lt half)
let late_missing = late_after_stuck gt half
let late_window_ns = 1e9 * (window_end - up_rise_big)
let power_uw = -1e6 * supply_charge * v(vdd)[0] / 40e-9
echo "reset_delay_ps = $&reset_delay_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "net_plus_ps = $&net_plus_ps"
echo "net_minus_ps = $&net_minus_ps"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "late_small = $&late_small"
echo "late_big = $&late_big"
echo "late_dn = $&late_dn"
echo "late_missing = $&late_missing"
echo "late_window_ns = $&late_window_ns"
echo "power_uw = $&power_uw"
.endc
.end
