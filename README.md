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

The prescaler and the counter's first stage, which run at the ring's frequency, are drawn in Magic from the kit's transistor generators (`layout/front.tcl`). They pass the kit's DRC and LVS, and every bench that uses them simulates their extracted netlist, the transistor loop included. The drawn front end is signed off on its own by `signoff/front.toml`.

## Results

Figures from one run of `make test` through `.ci/run` in a fresh clone of commit 622c0e5, which ran `signoff run` on `signoff/fanclk.toml` (SIGNOFF OPEN, only the flow rows open) and on `signoff/front.toml` (SIGNOFF PASS). The worst column is the worst of the typical, slow and fast corners. The last column says whether a figure comes from the schematic, from the extracted front end alone, from the schematic with the extracted front end, or from the model.

| row | limit | worst | where | bench | from |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.35 V | at most 0.5 GHz | 0.391 GHz | fast | vco | schematic |
| highest frequency, fastest band at vdd - 0.35 V | at least 1.0 GHz | 1.463 GHz | slow | vco | schematic |
| least overlap of adjacent bands | at least 10% | 53.7 % | slow | vco | schematic |
| divider ratios 10 to 20 correct at 1.1 GHz | 11 | 11  | every corner | divider | schematic, extracted front end |
| front end divides by 2 and by 3 exactly at 1.1 GHz | 2 | 2 | every corner | front | extracted |
| monitor divide-by-8 correct at 1.1 GHz | 1 | 1  | every corner | mondiv | schematic |
| reference spur | at most -35 dBc | -68.9 dBc | fast | pump | schematic |
| lock on transistors, divided frequency error after settling | at most 0.1% | 0.0848 % | typ | loop | schematic, extracted front end |
| loop power at 1.0 GHz, typical corner | at most 14 mW | 1.87 mW | typ | loop | schematic, extracted front end |
| model against transistors, phase-step response | at most 20% | 6.3 % | slow | loop | model and schematic, extracted front end |
| relock 16 to 20 | at most 2 us | 0.98 us | slow | model | model |
| relock 10 to 20 with band search | at most 6 us | 4.44 us | slow | model | model |
| phase margin at N = 10 | at least 50 deg | 52.5 deg | slow | model | model |
| phase margin at N = 20 | at least 50 deg | 52.5 deg | slow | model | model |
| monitor reading error, 0.5 to 1.0 GHz | at most 0.5% | 2e-08 % | every corner | model | model with logic |
| random jitter, 10 kHz to 25 MHz | at most 12 ps | 11.6 ps | slow | noise | model, estimate |
| prescaler saving in divide-by-2 (stretch) | at least 30% | 44.3 % | typ | prescaler | extracted |
| front end's highest input frequency, both modes exact (stretch) | at least 1.32 GHz | 1.881 GHz | slow | front_fmax | extracted (2.897 GHz on the schematic) |

The logic bench runs 16 cases on the real logic around the loop model with 0 failures and no unknown output after reset. The oscillator also holds its range with 15% margin at each end at the four crossings of supply, temperature and passives (doc/crossings.rst).

The drawn cells measure 222.7 um2 (prescaler) and 159.1 um2 (counter's first stage), with 41.5 and 30.3 fF of extracted wiring, and pass DRC and LVS. Both planted faults of the drawn front end are caught: a missing contact by LVS, and the power-off feet driven from the inverse of mc by the front bench.

What is still open, with its best figure and reason, is listed in `signoff/pending`: the logic's flow through the kit's OpenROAD flow, the duty-cycle monitor, and items found in review.

The datasheet (doc/datasheet.rst) gives every figure at each corner with its run, and the design review (doc/design_review.rst) names the test or run that covers each review finding.

## Sign-off

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, Magic, netgen and KLayout, the IHP SG13G2 PDK in `$PDK_ROOT` and Python 3 with NumPy and pytest. The layout pictures need the klayout module of `$PYTHON_EXE`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. Each configuration ends with its own verdict, and `make test` prints both, so the IP is signed off only when both end `SIGNOFF PASS`.

## Commands

| command | what it does |
|---|---|
| `make test` | the tests of the measurement scripts, the layout, then `signoff run` on both configurations in `signoff/` side by side (each with its log in `build/`), then the pending list |
| `make layout` | the drawn front end, `build/layout/prescaler.gds` and `build/layout/counter_first.gds` |
| `make layout_plots` | the layout pictures in doc/plots |
| `make front_schematic` | the front end's highest input frequency at the slow corner on the schematic, to set beside the extracted figure |
| `make loop CORNER=slow` | the closed transistor loop and its model at one corner |
| `make crossings` | each block's shortest bench once at the four crossings, outside CI, with the table in `build/crossings/table.rst` |
| `make plots` | the plots in doc/plots from the tables of a run (`LOOP_RUNS`, `VCO_RUN`, `NOISE_TABLE` name the run folders) |
| `make nominal` | regenerates `model/fanclk_nominal.svh`, the model's first-cut parameters for the logic bench |

`make test` is what CI runs, through `.ci/run`. `signoff sim signoff/fanclk.toml BENCH --corner C` runs one bench at one corner; a bench whose rows carry `at` settings then runs at every one of them, unless `--at` names the point.
