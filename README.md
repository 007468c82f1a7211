fanclk
======

fanclk is a per-tile clock PLL for a many-core processor whose tiles run under dynamic voltage and frequency scaling. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the tile clock steps from 0.5 to 1.0 GHz in 50 MHz steps. It is an integer-N charge-pump PLL on IHP SG13G2 with the 1.2 V devices only, and works from 1.14 to 1.26 V and from -40 to 125 C. The analog blocks are hand-written SPICE subcircuits, and the logic will be SystemVerilog.

```
             +-----+ up/dn +------+      +--------+ vctrl +-------------------+     +--------+
 ref 50 MHz->| PFD |------>| pump |----->| filter |------>| VCO, 3-stage ring |---->| outbuf |--> clk_out
             +-----+       +------+      +--------+       | 32 bands          |     +--------+
               ^  \late                   ^ cal            +-------------------+        | clk_int
               |   \                      |                  ^ band[4:0], cal          |
               |    +--------------> +-------------------+   |                         v
               |                     | logic (ref clock) |---+            +------------------------+
               +---- div_out --------| sequencer, band   |<-- mon_clk ----| mondiv, divide by 8    |<-+
                         ^           | search, lock,     |                +------------------------+  |
                         |           | registers, monitor|---- p[3:0], s --+                          |
                   +------------------------------------------------------+ |                         |
                   | divider: TSPC 2/3 prescaler, powered-off second latch |<------------- clk_int ---+
                   | in divide-by-2, one P/S down counter with comparator  |
                   +-------------------------------------------------------+
```

The divider is what sets the design apart. Its TSPC 2/3 prescaler cuts the precharge of its second latch through the modulus control whenever it divides by two, and P and S share one programmable down counter with an equality comparator, all in transistors.

## Results

RESULTS_TABLE

The datasheet (doc/datasheet.rst) gives each figure with its corner and its run, and the design review (doc/design_review.rst) names the run that covers each review finding. Every figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, the IHP SG13G2 PDK in `$PDK_ROOT` and Python 3 with NumPy and pytest. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make loop` | the closed transistor loop at the typical corner, with its figures |
| `make test` | the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make behavioural` | the loop with behavioural blocks around the real filter |
| `make slices` | the 100 ns cost slice of the transistor loop at the slow and fast corners |
| `make plots` | the plots in doc/plots from the tables of the last runs |

`make test` is what CI runs, through `.ci/run`.
