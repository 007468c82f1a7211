* loop filter, passive second order
.subckt filter vctrl vss
* zero resistor
xr vctrl nz vss rppd w=1u l=32.4u b=0              $ 8.4 kohm, zero at fc/4; 1 um wide for 1.5% matching
* integrating capacitor, ten plates
xc1a nz vss cap_cmim w=50u l=50.5u                  $ 3.8 pF each, 38 pF in all
xc1b nz vss cap_cmim w=50u l=50.5u
xc1c nz vss cap_cmim w=50u l=50.5u
xc1d nz vss cap_cmim w=50u l=50.5u
xc1e nz vss cap_cmim w=50u l=50.5u
xc1f nz vss cap_cmim w=50u l=50.5u
xc1g nz vss cap_cmim w=50u l=50.5u
xc1h nz vss cap_cmim w=50u l=50.5u
xc1i nz vss cap_cmim w=50u l=50.5u
xc1j nz vss cap_cmim w=50u l=50.5u
* ripple capacitor
xc2 vctrl vss cap_cmim w=28.3u l=28.3u              $ 1.2 pf, pole near 8 fc, so the slow corner's largest kvco/f keeps 50 degrees
* wire load estimate
cw vctrl vss 20f
.ends filter
