# jitter

Row jitter: random jitter at most 12 ps rms at 1.0 GHz, integrated from 10 kHz to 25 MHz (model, estimated). Figures are from the noise bench on the schematic.

## Attempt 1: first-cut oscillator and bias generator

What was run: `signoff sim signoff/fanclk.toml noise --corner typ`, then `--corner slow` and `--corner fast`, with spice/vco.spice and spice/bias.spice as first drawn.

Figure: 36.6 ps at typ, 33.7 ps at slow, 34.3 ps at fast. The oscillator takes 99.6 to 99.7% of the variance at every corner.

Why it failed: the ring's free-running phase noise is -74 dBc/Hz at 1 MHz, set by the white and flicker noise of its bias current rather than by its stages. At 1 MHz about 60% comes from the beta multiplier (xbias.xp1, xp2, xn1, xr) through the 10 uA fixed current, and most of the rest from the oscillator's mirrors (xpbd, xpin, xpbn, xnbd). A microampere through one beta multiplier device moves the ring by about 80 MHz (dc check, measured and predicted within 4%). The loop removes the noise below its 2 MHz bandwidth, but the part from about 1 to 25 MHz alone gives over 30 ps.

Not a design change, for the next attempt: a copy of the netlist with a low-pass of about 140 kHz (210 kohm of rppd and 5.4 pF of cap_cmim) between the fixed-current diode (ib_vco) and the gate of xpfx halved the estimate, 41 to 21 ps with the first-cut loop values at typ. The oscillator's own starving mirrors (xpbd 46%, xpbn 15%, xnbd 11% of what was left at 1 MHz) then set the figure, so they need a lower relative current noise too (more current, a larger overdrive, longer devices) or filtering that leaves the control path's bandwidth alone.

## Attempt 2: redesigned oscillator and bias generator

What was run: `signoff sim signoff/fanclk.toml noise --corner typ`, `--corner slow` and `--corner fast`, with the oscillator and bias generator after their redesign: the ring's fixed current comes from a gate-source voltage across rppd and passes a low-pass of about 65 kHz (210 kohm of rppd and a 12 pF nmos gate capacitor) before the ring's mirror, and the starving branch runs 1:1 with the ring's sources.

Figure: 10.5 ps at typ, 11.9 ps at slow, 9.0 ps at fast, with the filter's C2 at 1.6 pF. The ring's phase noise at 1 MHz is -84.3 to -85.3 dBc/Hz, and the oscillator takes 96 to 97% of the variance. The largest remaining parts of the ring's noise are its starving mirrors (xpbd, xpbn, xnbd).

Result: met at every corner, by 0.1 ps at slow. The loop filter's C2 was then cut to 1.2 pF for the phase margin, which raises the bandwidth a little. The CI run of commit 59aa934, with that filter, gives 10.2 ps at typ, 11.6 ps at slow and 8.7 ps at fast.
