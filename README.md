fanclk
======

fanclk is a per-tile clock PLL for a many-core processor whose tiles run under dynamic voltage and frequency scaling. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the tile clock steps from 0.5 to 1.0 GHz in 50 MHz steps. It is an integer-N charge-pump PLL on IHP SG13G2 with the 1.2 V devices only, and works from 1.14 to 1.26 V and from -40 to 125 C. The analog blocks are hand-written SPICE subcircuits, and the logic is synthesisable SystemVerilog.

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

Figures from one run of `signoff run signoff/fanclk.toml` through `.ci/run` in a fresh clone of commit 59aa934. The worst column is the worst of the typical, slow and fast corners. No block is drawn yet, so nothing comes from an extracted layout.

| row | limit | worst | where | bench | from |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.35 V | at most 0.5 GHz | 0.391 GHz | fast | vco | schematic |
| highest frequency, fastest band at vdd - 0.35 V | at least 1.0 GHz | 1.463 GHz | slow | vco | schematic |
| least overlap of adjacent bands | at least 10% | 53.7 % | slow | vco | schematic |
| divider ratios 10 to 20 correct at 1.1 GHz | 11 | 11  | every corner | divider | schematic |
| monitor divide-by-8 correct at 1.1 GHz | 1 | 1  | every corner | mondiv | schematic |
| reference spur | at most -35 dBc | -68.9 dBc | fast | pump | schematic |
| lock on transistors, divided frequency error after settling | at most 0.1% | 0.0988 % | slow | loop | schematic |
| loop power at 1.0 GHz, typical corner | at most 14 mW | 1.83 mW | typ | loop | schematic |
| model against transistors, phase-step response | at most 20% | 6.5 % | slow | loop | model and schematic |
| relock 16 to 20 | at most 2 us | 0.98 us | slow | model | model |
| relock 10 to 20 with band search | at most 6 us | 4.44 us | slow | model | model |
| phase margin at N = 10 | at least 50 deg | 52.6 deg | slow | model | model |
| phase margin at N = 20 | at least 50 deg | 52.6 deg | slow | model | model |
| monitor reading error, 0.5 to 1.0 GHz | at most 0.5% | 2e-08 % | every corner | model | model with logic |
| random jitter, 10 kHz to 25 MHz | at most 12 ps | 11.6 ps | slow | noise | model, estimate |
| prescaler saving in divide-by-2 (stretch) | at least 30% | 41.5 % | typ | prescaler | schematic |

The logic bench runs 16 cases on the real logic around the loop model with 0 failures and no unknown output after reset. The oscillator also holds its range with 15% margin at each end at the four crossings of supply, temperature and passives (doc/crossings.rst).

What is still open, with its best figure and reason, is listed in `signoff/pending`: the logic's flow through the kit's OpenROAD flow, the drawn front end and its two faults, the duty-cycle monitor, and items found in review.

The datasheet (doc/datasheet.rst) gives every figure at each corner with its run, and the design review (doc/design_review.rst) names the test or run that covers each review finding.

## Sign-off

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, the IHP SG13G2 PDK in `$PDK_ROOT` and Python 3 with NumPy and pytest. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make test` | the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make loop CORNER=slow` | the closed transistor loop and its model at one corner |
| `make crossings` | each block's shortest bench once at the four crossings, outside CI, with the table in `build/crossings/table.rst` |
| `make plots` | the plots in doc/plots from the tables of a run (`LOOP_RUNS`, `VCO_RUN`, `NOISE_TABLE` name the run folders) |
| `make nominal` | regenerates `model/fanclk_nominal.svh`, the model's first-cut parameters for the logic bench |

`make test` is what CI runs, through `.ci/run`. `signoff sim signoff/fanclk.toml BENCH --corner C` runs one bench at one corner; a bench whose rows carry `at` settings then runs at every one of them, unless `--at` names the point.
