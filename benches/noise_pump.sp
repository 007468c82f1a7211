* pump with up and dn both on and vctrl held: the noise current that it injects into vctrl

* Run in a run folder of measure/noise.py, which writes the two includes:
* noise_setup.spice holds the corner's models, the cells and the bench drivers,
* noise_pump_run.spice holds .param vctrl, the lock point.
* In lock both switches are on for the PFD's reset pulse and off for the rest of the reference
* period; measure/noise.py scales this noise by that duty cycle.
.include noise_setup.spice
.include noise_pump_run.spice

vsup vdd 0 {vdd}

* control and switch inputs through a logic output resistance
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xup up 0 bench_level level={vdd}
xupb upb 0 bench_level level=0
xdn dn 0 bench_level level={vdd}
xdnb dnb 0 bench_level level=0
xvcocal vcocal 0 bench_level level=0
xband band 0 bench_level level=0

* bias, pump and the oscillator as their load, with vctrl held at the lock point through a zero-volt sense source
xbias vdd 0 en ib_cp ib_vco vmid bias
xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump
xvco vdd 0 vctrl vmid vcocal band band band band band ib_vco ring vco
vhold hold 0 {vctrl}
vsense hold vctrl 0
hsense sense 0 vsense 1
cw_vmid vmid 0 10f

* input for the noise analysis, which refers its output to some source; it drives nothing
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* KLU gives wrong .noise results, so the default sparse solver is named
.option sparse

.control
set num_threads=1
set filetype=ascii
noise v(sense) vnin dec 3 10k 1g 1
setplot noise1
write noise_pump.raw
.endc

.end
