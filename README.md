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

Figures from one run of `signoff run signoff/fanclk.toml` through `.ci/run` in a fresh clone of commit c4829a0. Every one comes from the schematic (pre-layout junction areas, estimated wire loads). Nothing is extracted yet, and the loop model is not built.

| row | limit | worst over corners | where | bench |
|---|---|---|---|---|
| lowest frequency, slowest band at 0.35 V | at most 0.5 GHz | 0.408 GHz | fast | vco |
| highest frequency, fastest band at vdd - 0.35 V | at least 1.0 GHz | 1.611 GHz | slow | vco |
| least overlap of adjacent bands | at least 10% | 42.2% | slow | vco |
| divider ratios 10 to 20 correct at 1.1 GHz | 11 | 11 | every corner | divider |
| monitor divide-by-8 correct at 1.1 GHz | 1 | 1 | every corner | mondiv |
| reference spur | at most -35 dBc | -69.4 dBc | fast | pump |
| reference spur, 8 mismatch samples | at most -35 dBc | -69.6 dBc | typ | pump |
| lock on transistors, typical corner | at most 0.1% | 0.00047% | typ | loop |
| loop power at 1.0 GHz | at most 14 mW | 1.40 mW | typ | loop |
| prescaler saving in divide-by-2 (stretch) | at least 30% | 41.6% | typ | prescaler |

Lock at the slow and fast corners, the model's rows (relock, phase margin, monitor accuracy, agreement), the jitter estimate, the logic and its flow are not done yet and stand in `signoff/pending`.

The datasheet (doc/datasheet.rst) gives every figure at each corner with its run, and the design review (doc/design_review.rst) names the run that covers each review finding. Every figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending`.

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
