fanclk
======

fanclk is a per-tile clock PLL for a many-core processor whose tiles run under dynamic voltage and frequency scaling. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the tile clock steps from 0.5 to 1.0 GHz in 50 MHz steps. It is an integer-N charge-pump PLL on IHP SG13G2 with the 1.2 V devices only, and works from 1.14 to 1.26 V and from -40 to 125 C. The analog blocks are hand-written SPICE subcircuits, and the logic is synthesisable SystemVerilog, routed through the kit's stock OpenROAD flow.

```
             +-----+ up/dn +------+      +--------+ vctrl +-------------------+     +--------+
 ref 50 MHz->| PFD |------>| pump |----->| filter |------>| VCO, 3-stage ring |---->| outbuf |--+--> clk_out
             +-----+       +------+      +--------+       | 32 bands          |     +--------+  |
               ^  \ late                  ^ cal            +-------------------+        |        |
               |   \                      |                  ^ band[4:0], cal          |        v
               |    +--------------> +-------------------+   |                         |  +------------------+
               |                     | logic (ref clock) |---+                         |  | dutymon: filter, |
               |                     | sequencer, band   |<------ duty_cmp ------------|--| R-2R ladder,     |
               |                     | search, lock,     |------- duty_en, pol, code --|->| comparator       |
               |                     | registers, freq.  |                             |  +------------------+
               |                     | and duty monitors |<-- mon_clk --+-----------------------+
               +---- div_out --------|                   |              | mondiv, divide by 8   |<--+
                         ^           +-------------------+              +-----------------------+   |
                         |                    | p[3:0], s                          ^                |
                   +-------------------------------------------------------+      |                |
                   | divider: TSPC 2/3 prescaler, powered-off second latch |<-----+------ clk_int --+
                   | in divide-by-2, one P/S down counter with comparator  |
                   +-------------------------------------------------------+
```

The divider is what sets the design apart. Its TSPC 2/3 prescaler cuts the precharge of its second latch through the modulus control whenever it divides by two, and P and S share one programmable down counter with an equality comparator, all in transistors. The ring oscillator, the prescaler and the counter's first stage, which run at the ring's frequency, are drawn in Magic from the kit's generators (`layout/ring.tcl` and `layout/front.tcl`), and every bench that uses them simulates their extracted netlists, the transistor loop included.

Beside the frequency monitor, a duty-cycle monitor reads clk_out's duty cycle in steps of 1/128: a filtered copy of clk_out is compared with an R-2R ladder by a comparator clocked by the reference, and the logic searches the ladder code on clk_out and on its inverse.

## Results

Figures from one run of `bash .ci/run` in a fresh clone of commit 225f4c2, which took 3,046 s (50.8 minutes) on 8 cores and exited 0. `signoff/front.toml` and `signoff/ring.toml` ended SIGNOFF PASS, and `signoff/fanclk.toml` ended SIGNOFF OPEN: everything that failed there is on the pending list (the supply drop at slow and three goals, marked open below). The worst column is the worst of the typical, slow and fast corners. The last column says whether a figure comes from the schematic, from extracted cells alone, from the schematic with the extracted ring and front end, from the routed logic, or from the model.

| row | limit | worst | where | bench | from |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.35 V | at most 0.5 GHz | 0.3664 GHz | fast | vco | schematic, extracted ring |
| highest frequency, fastest band at vdd - 0.35 V | at least 1 GHz | 1.194 GHz | slow | vco | schematic, extracted ring |
| least overlap of adjacent bands | at least 10 % | 61.52 % | slow | vco | schematic, extracted ring |
| divider ratios 10 to 20 correct at 1.1 GHz | at least 11 | 11  | every corner | divider | schematic, extracted front end |
| front end divides by 2 and by 3 exactly at 1.1 GHz | at least 2 | 2  | every corner | front | extracted |
| monitor divide-by-8 correct at 1.1 GHz | at least 1 | 1  | every corner | mondiv | schematic |
| reference spur | at most -35 dBc | -69.38 dBc | fast | pump | schematic, extracted ring |
| lock on transistors, divided frequency error after settling | at most 0.1 % | 0.09437 % | typ | loop | schematic, extracted ring and front end |
| loop power at 1.0 GHz, typical corner | at most 14 mW | 1.875 mW | typ | loop | schematic, extracted ring and front end |
| model against transistors, phase-step response | at most 20 % | 18.97 % | slow | loop | model and schematic, extracted ring and front end |
| relock 16 to 20 | at most 2 us | 0.5 us | typ | model | model, fitted with the extracted ring and front end |
| relock 10 to 20 with band search | at most 6 us | 4.52 us | slow | model | model, fitted with the extracted ring and front end |
| phase margin at N = 10 | at least 50 deg | 58.14 deg | fast | model | model, fitted with the extracted ring and front end |
| phase margin at N = 20 | at least 50 deg | 58.14 deg | fast | model | model, fitted with the extracted ring and front end |
| monitor reading error, 0.5 to 1.0 GHz | at most 0.5 % | 1.953e-08 % | every corner | model | model, fitted with the extracted ring and front end |
| random jitter, 10 kHz to 25 MHz | at most 12 ps | 7.588 ps | slow | noise | model, estimate, extracted ring |
| logic bench failures | at most 0 | 0  | no corners | logic | logic and model |
| outputs unknown after reset | at most 0 | 0  | no corners | logic | logic and model |
| logic routed: route violations | at most 0 | 0  | no corners | flow | routed logic |
| logic routed: antenna violations | at most 0 | 0  | no corners | flow | routed logic |
| worst setup slack, slow library, 5% derate | at least 0 ns | 0.948 ns | no corners | flow | routed logic |
| worst hold slack, slow library | at least 0 ns | 0.229 ns | no corners | flow | routed logic |
| worst setup slack, fast library | at least 0 ns | 2.198 ns | no corners | flow | routed logic |
| worst hold slack, fast library | at least 0 ns | 0.0895 ns | no corners | flow | routed logic |
| relock 16 to 20 from the far window edge (project) | at most 2 us | 1.56 us | fast | model | model, fitted with the extracted ring and front end |
| divider start from a supply ramp, input periods (project) | at most 30 | 13  | fast | divider_start | schematic, extracted front end |
| duty-cycle monitor reading error, 40 to 60 %, 0.5 to 1.0 GHz (project) | at most 2 % | 0.8878 % | slow | dutymon | schematic |
| duty-cycle monitor power, enabled at 1 GHz (project) | at most 100 uW | 91.27 uW | typ | dutymon | schematic |
| ring pushing, 1.14 to 1.26 V at the band for 1.0 GHz (project) | at most 20 %/V | 17.63 %/V | slow | vco | schematic, extracted ring |
| settling of the divided periods after a 1 ns step (project) | at most 0.5 us | 0.1812 us | fast | loop | schematic, extracted ring and front end |
| lock held through a 60 mV supply drop in 100 ns, failures (project, open at slow) | at most 0 | 2  | slow | model | model, fitted with the extracted ring and front end |
| ring figure of merit at 1 MHz (goal, open) | at least 150 dB | 149.4 dB | fast | noise | model, estimate, extracted ring |
| random jitter target (goal, open) | at most 6 ps | 7.588 ps | slow | noise | model, estimate, extracted ring |
| phase margin target at N = 10 and 20 (goal) | at least 55 deg | 58.14 deg | fast | model | model, fitted with the extracted ring and front end |
| loop bandwidth at N = 10 and 20 (goal) | 1.5 to 2.5 MHz | 2.137 to 2.235 MHz | every corner | model | model, fitted with the extracted ring and front end |
| loop power at typ (goal) | at most 3 mW | 1.875 mW | typ | loop | schematic, extracted ring and front end |
| prescaler saving in divide-by-2 (stretch) | at least 30 % | 44.28 % | typ | prescaler | extracted |
| front end's highest input frequency, both modes exact (stretch) | at least 1.32 GHz | 1.881 GHz | slow | front_fmax | extracted |
| ring alone, fastest band at vdd - 0.35 V (ring configuration) | at least 1 GHz | 1.208 GHz | slow | ring | extracted ring, schematic bias and buffer |
| the same with 15% range margin at slow (goal) | at least 1.15 GHz | 1.208 GHz | slow | ring | extracted ring, schematic bias and buffer |

Every row of the specification and of the project, at every corner, crossing and mismatch sample, is in the datasheet (doc/datasheet.rst and its generated tables in doc/rows.rst), with the bench that made it. The design review (doc/design_review.rst) names the test or run that covers each review finding, and doc/failures.rst keeps each design failure with its cause and fix.

Open items are listed, with their best figures and reasons, in `signoff/pending`. At the slow corner the model's 60 mV supply drop from 1.14 V still loses lock (row supply_drop_lock). The goals on the ring's figure of merit (149.4 dB against 150), on the 6 ps jitter target (7.59 ps) and on the divider at the ring's highest frequency at ss with best-case passives (10 of 11 ratios at 1.45 GHz) are missed. The benches took 18,285 CPU s against the 10,000 s aimed at, and CI 50.8 minutes against its 30. The duty-cycle monitor's accuracy is held from 40 to 60 % only, the oscillator bench costs more than its planned 3 minutes a point, the modes are not built, and four findings of the review of the current-fed ring are not benched yet.

## Sign-off

`signoff` is the project's sign-off tool. It must be on the PATH, with ngspice 45, Icarus Verilog, Magic, netgen, KLayout, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD and Yosys, the IHP SG13G2 PDK in `$PDK_ROOT`, and Python 3 with NumPy and pytest. The layout pictures need the klayout module of `$PYTHON_EXE`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints at the end. Each configuration ends with its own verdict, and `make test` prints all three, the front end's and the ring's first and the main configuration's last, so the IP is signed off only when all three end `SIGNOFF PASS`.

## Commands

On a fresh machine with the tools above, two commands build and judge everything:

| command | what it does |
|---|---|
| `bash .ci/run` | installs the apt and pip packages that the project uses, then runs `make test`; this is what CI runs |
| `make test` | the tests of the measurement scripts, the layout and the ring's extraction, then `signoff run` on the three configurations in `signoff/`, the front end's and the ring's one after the other with `-j 2` (`SMALL_CORES`) beside the main one with the rest of the cores, each with its log in `build/`, then the pending list |

Benches share no results: the model, noise and loop benches each run the block fits that their own figures need, and a planted fault reruns its bench whole. While working, one bench at one corner is enough: `make extract`, then `signoff sim signoff/fanclk.toml BENCH --corner C --out build/NAME`. A bench whose rows carry `at` settings then runs at every one of them, unless `--at` names the point.

| further target | what it does |
|---|---|
| `make layout` | the drawn cells, `build/layout/prescaler.gds`, `build/layout/counter_first.gds` and `build/layout/ring.gds`, each with its LEF abstract beside it |
| `make extract` | the layout, then Magic's extraction of the ring with its parallel fingers joined, `build/layout/ring.spice`, which both configurations simulate |
| `make layout_plots` | the layout pictures in doc/plots |
| `make flow` | the logic through the OpenROAD flow into `build/flow/run` |
| `make loop CORNER=slow RATIO=10` | the closed transistor loop and its model at one corner and one ratio (20 unless given), in `build/loop/nRATIO/CORNER` |
| `make supply_drop CORNER=typ` | the closed transistor loop locked at N = 20 through a 60 mV drop of its supply in 100 ns, at one corner |
| `make front_schematic` | the front end's highest input frequency at the slow corner on the schematic |
| `make ring_schematic CORNER=slow` | the ring bench's fastest band on the schematic at one corner, against the extracted figure of CI |
| `make crossings` | each block's shortest bench once at the four crossings, outside CI |
| `make plots` | the plots in doc/plots from the tables of a run (`LOOP_RUNS`, `VCO_RUN`, `NOISE_TABLE` name the run folders) |
| `make datasheet` | the datasheet's row and figure tables, doc/rows.rst, from the values of a run in `build/signoff`, and its simulation cost table, doc/cost.rst, from the run's folders (`DATASHEET_RUN` names the run) |
| `make nominal` | regenerates `model/fanclk_nominal.svh`, the model's first-cut parameters for the logic bench |
