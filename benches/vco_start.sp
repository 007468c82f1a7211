* bias start-up bench: a slow and a fast supply ramp with enable tied high, and an enable edge on a steady supply
* measure/vco.py places the corner's models and cells after the title line, and writes
* drivers.spice and vco_start_setup.spice beside this deck

.include drivers.spice
.include vco_start_setup.spice

* slow supply ramp, enable from a gate on the same supply
vslow sslow 0 pwl(0 0 {ramp_slow} {vdd})
xenslow sslow enslow sslow 0 bench_buffer
xbslow sslow 0 enslow cpslow vcoslow midslow bias
vcpslow sslow cpsslow 0
xpcpslow cpslow cpslow cpsslow cpsslow sg13_lv_pmos w=2u l=1u              $ pump input diode copy
xpvcoslow vcoslow vcoslow sslow sslow sg13_lv_pmos w=4u l=1u ng=4          $ vco input diode copy

* fast supply ramp
vfast sfast 0 pwl(0 0 {ramp_fast} {vdd})
xenfast sfast enfast sfast 0 bench_buffer
xbfast sfast 0 enfast cpfast vcofast midfast bias
vcpfast sfast cpsfast 0
xpcpfast cpfast cpfast cpsfast cpsfast sg13_lv_pmos w=2u l=1u
xpvcofast vcofast vcofast sfast sfast sg13_lv_pmos w=4u l=1u ng=4

* enable edge on a steady supply
vsteady ssteady 0 {vdd}
ven ensrc 0 pwl(0 0 {enable} 0 {enable+100p} {vdd})
xenedge ensrc enedge ssteady 0 bench_buffer
xbedge ssteady 0 enedge cpedge vcoedge midedge bias
vcpedge ssteady cpsedge 0
xpcpedge cpedge cpedge cpsedge cpsedge sg13_lv_pmos w=2u l=1u
xpvcoedge vcoedge vcoedge ssteady ssteady sg13_lv_pmos w=4u l=1u ng=4

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
wrdata vco_start.txt i(vcpslow) i(vcpfast) i(vcpedge) v(midslow) v(midfast) v(midedge) v(enedge)
.endc

.end
