fanclk datasheet
================

fanclk is an integer-N charge-pump PLL that clocks one tile of a many-core processor. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the output steps from 0.5 to 1.0 GHz in 50 MHz steps. A tristate PFD drives a current-steering charge pump into a passive second-order filter of rppd and cap_cmim. The filter voltage tunes a three-stage current-starved ring with a 32-band switched-capacitor bank, and an output buffer squares the ring into the tile clock and the divider clock. The feedback divider is a pulse-swallowing divider whose TSPC 2/3 prescaler powers off its second latch in divide-by-2, with one down counter shared by P and S. The logic (sequencer, band search and table, lock detector, registers and frequency monitor) is synthesisable SystemVerilog and is described in the Logic chapter.

The prescaler and the counter's first stage are drawn (Drawn front end), and every bench that uses them simulates their extracted netlist, with its wiring capacitance. Every other transistor figure comes from the schematic, with the kit's pre-layout junction areas and estimated wire loads. A row's last column says which: schematic, extracted, or schematic with the extracted front end. Model figures come from the real-number model fitted to the blocks at the same corner in the same run, the divider delay included, and the jitter is an estimate. Unless a table says otherwise, every figure was made by one run of ``make test`` through ``.ci/run`` in a fresh clone of commit 622c0e5, which runs ``signoff run`` on ``signoff/fanclk.toml`` and ``signoff/front.toml``.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - ref
     - input
     - 50 MHz reference, CMOS levels
   * - en
     - input
     - enables the bias generator
   * - cal
     - input
     - turns the pump off, holds vctrl at vmid, runs the ring at vmid and holds clk_out low
   * - band4 to band0
     - input
     - band code, 0 the fastest band and 31 the slowest
   * - p3 to p0, s
     - input
     - divider ratio N = 2P + S, P from 5 to 10, S 0 or 1
   * - mon_en
     - input
     - enables the monitor divider
   * - clk_out
     - output
     - tile clock, drives the 200 fF clock root, low while cal is high
   * - mon_clk
     - output
     - ring frequency divided by 8, for the monitor and the band search
   * - late
     - output
     - high when the last comparison's up or dn pulse outlasted the 1 ns late window

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - worst case
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - best case

The oscillator, divider, monitor and PFD rows also run at four crossings of these ranges, listed in the Corner crossings chapter.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - lowest frequency (slowest band, vctrl 0.35 V)
     - at most 0.5 GHz
     - 0.292
     - 0.223
     - 0.391
     - vco
     - schematic
   * - highest frequency (fastest band, vctrl vdd - 0.35 V)
     - at least 1.0 GHz
     - 1.927
     - 1.463
     - 2.528
     - vco
     - schematic
   * - least overlap of adjacent bands, %
     - at least 10
     - 62.2
     - 53.7
     - 67.1
     - vco
     - schematic
   * - ratios 10 to 20 correct at 1.1 GHz
     - 11
     - 11
     - 11
     - 11
     - divider
     - schematic, extracted front end
   * - monitor divide-by-8 correct at 1.1 GHz
     - 1
     - 1
     - 1
     - 1
     - mondiv
     - schematic
   * - reference spur, dBc
     - at most -35
     - -68.9
     - -70.1
     - -68.9
     - pump
     - schematic
   * - lock on transistors: divided frequency error after settling, %
     - at most 0.1
     - 0.0848
     - 0.0498
     - 0.0518
     - loop
     - schematic, extracted front end
   * - loop power at 1.0 GHz, mW
     - at most 14 at typ
     - 1.87
     - 1.58
     - 2.29
     - loop
     - schematic, extracted front end
   * - model against transistors, phase-step response, % of the step
     - at most 20
     - 5.5
     - 6.3
     - 2.7
     - loop
     - model and schematic, extracted front end
   * - relock 16 to 20, us
     - at most 2
     - 0.62
     - 0.98
     - 0.46
     - model
     - model, fitted with the extracted front end
   * - relock 10 to 20 with band search, us
     - at most 6
     - 3.88
     - 4.44
     - 3.88
     - model
     - model, fitted with the extracted front end
   * - phase margin at N = 10, degrees
     - at least 50
     - 55.3
     - 52.5
     - 55.5
     - model
     - model, fitted with the extracted front end
   * - phase margin at N = 20, degrees
     - at least 50
     - 55.3
     - 52.5
     - 55.5
     - model
     - model, fitted with the extracted front end
   * - monitor reading error, 0.5 to 1.0 GHz, %
     - at most 0.5
     - 2e-08
     - 2e-08
     - 2e-08
     - model
     - model with logic, fitted with the extracted front end
   * - random jitter at 1.0 GHz, 10 kHz to 25 MHz, ps rms
     - at most 12
     - 10.23
     - 11.57
     - 8.75
     - noise
     - model, estimate, fitted with the extracted front end
   * - prescaler saving in divide-by-2, % (stretch)
     - at least 30
     - 44.3
     - not run
     - not run
     - prescaler
     - extracted prescaler against its always-powered copy with the same wiring

In lock the monitor's count is exactly 32N in the model, so the monitor error is zero apart from rounding. Its quantisation, one count in 320 at 0.5 GHz (0.31%), applies only to a ring off its target. Over eight mismatch samples at the typical corner the reference spur is -69.5 to -67.8 dBc, with up and dn mismatch of 1.29 to 3.78%. The logic bench runs 16 cases with 0 failures and 0 unknown outputs after reset (Icarus, no corners).

Project rows
------------

These rows of the project's configuration hold figures that the specification's rows do not, each at every corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - lock: largest reference-to-divider skew over the last 10 cycles, ps
     - at most 100
     - 43.9
     - 69.6
     - 32.9
     - loop
     - schematic, extracted front end
   * - lock: comparisons with late high among the last 16
     - 0
     - 0
     - 0
     - 0
     - loop
     - schematic, extracted front end
   * - lock: vctrl kick the correcting way over the first 10 comparisons, mV
     - at least 1
     - 46.2
     - 44.2
     - 52.5
     - loop
     - schematic, extracted front end
   * - pull margin, least over bands and sides, %
     - at least 1
     - 6.15
     - 3.95
     - 7.54
     - vco
     - schematic
   * - search against loop frequency offset (cal_error_pct), %
     - -1 to 1
     - -0.065
     - -0.106
     - 0.060
     - vco
     - schematic
   * - pump up and dn mismatch over the window, %
     - at most 5
     - 1.45
     - 1.88
     - 2.61
     - pump
     - schematic
   * - PFD reset delay, ps
     - 150 to 300
     - 207
     - 290
     - 155
     - pfd
     - schematic
   * - PFD late window, ns
     - 0.8 to 1.3
     - 1.00
     - 1.23
     - 0.88
     - pfd
     - schematic
   * - clk_out held low under cal
     - 1
     - 1
     - 1
     - 1
     - outbuf
     - schematic
   * - shortest clk_out pulse around cal, ps
     - at least 400
     - 524
     - 510
     - 524
     - outbuf
     - schematic
   * - targets across one band step that fail to lock inside the window
     - 0
     - 0
     - 0
     - 0
     - model
     - model, fitted with the extracted front end
   * - relock 16 to 20 after the ring's -40 to 125 C drift, us
     - at most 2
     - 0.62
     - 1.00
     - 0.46
     - model
     - model, fitted with the extracted front end

Design targets
--------------

These figures are held by the goals of the configuration, in the same run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - least overlap of adjacent bands, %
     - at least 40
     - 62.2
     - 53.7
     - 67.1
     - vco
     - schematic
   * - slowest band at 0.35 V, GHz (15% margin)
     - at most 0.435
     - 0.292
     - 0.223
     - 0.391
     - vco
     - schematic
   * - fastest band at vdd - 0.35 V, GHz (15% margin)
     - at least 1.15
     - 1.927
     - 1.463
     - 2.528
     - vco
     - schematic
   * - spread of Kvco/f over vmid plus or minus 0.17 V, %
     - at most 25
     - 17.8
     - 20.0
     - 17.8
     - vco
     - schematic
   * - pull margin less drift, %
     - at least 0
     - 4.70
     - 1.05
     - 4.76
     - vco
     - schematic
   * - ratios correct at the ring's highest frequency
     - 11
     - 11
     - 11
     - 11
     - divider_fhigh
     - schematic, extracted front end
   * - monitor divide-by-8 at the ring's highest frequency
     - 1
     - 1
     - 1
     - 1
     - mondiv
     - schematic

Oscillator
----------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - largest step between adjacent bands at vmid, %
     - 
     - 10.8
     - 11.2
     - 10.3
     - vco
     - schematic
   * - Kvco/f least over every band and the window, per volt
     - 
     - 0.42
     - 0.38
     - 0.41
     - vco
     - schematic
   * - Kvco/f largest, per volt
     - 
     - 0.86
     - 0.82
     - 0.89
     - vco
     - schematic
   * - drift from -40 to 125 C at a fixed band, cal high, %
     - 
     - 1.45
     - 2.91
     - 2.78
     - vco
     - schematic
   * - highest frequency (band 0, vctrl at vdd), GHz
     - 
     - 2.017
     - 1.528
     - 2.654
     - vco
     - schematic
   * - history (one band entered from both sides), %
     - 
     - 0.07
     - 0.06
     - 0.08
     - vco
     - schematic
   * - pump reference current ib_cp, uA
     - 
     - 10.12
     - 9.86
     - 10.90
     - vco
     - schematic
   * - ring and bias power at the 1.0 GHz band, mW
     - 
     - 0.98
     - 0.75
     - 1.28
     - vco
     - schematic

At the crossings of the supply, temperature and passives ranges the oscillator bench gives the figures below, in the same CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit or target
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
     - ss, bcs passives
     - ff, wcs passives
     - bench
     - from
   * - slowest band at 0.35 V, GHz
     - at most 0.5, target 0.435
     - 0.216
     - 0.369
     - 0.307
     - 0.283
     - vco
     - schematic
   * - fastest band at vdd - 0.35 V, GHz
     - at least 1.0, target 1.15
     - 1.455
     - 2.127
     - 1.606
     - 2.287
     - vco
     - schematic
   * - least overlap, %
     - at least 10
     - 56.0
     - 65.5
     - 59.0
     - 55.0
     - vco
     - schematic
   * - pull margin, %
     - at least 1
     - 4.66
     - 5.41
     - 3.65
     - 6.07
     - vco
     - schematic
   * - drift from -40 to 125 C, %
     - inside the pull margin
     - 3.14
     - 1.32
     - 2.97
     - 5.30
     - vco
     - schematic
   * - highest frequency (band 0, vctrl at vdd), GHz
     - 
     - 1.553
     - 2.215
     - 1.657
     - 2.422
     - vco
     - schematic
   * - Kvco/f least, per volt
     - 
     - 0.40
     - 0.39
     - 0.32
     - 0.42
     - vco
     - schematic
   * - Kvco/f largest, per volt
     - 
     - 0.78
     - 0.98
     - 0.72
     - 0.95
     - vco
     - schematic

The ring's fixed current comes from a gate-source voltage across rppd, which falls with temperature and cancels the ring's own rise, through a low-pass of about 65 kHz that cal bypasses. The pump's reference is half beta-multiplier current and half that current.

.. image:: plots/tuning_curves.png

Loop
----

The loop at each corner is preset to the band and vctrl that give 1.0 GHz on that corner's own oscillator, with every PFD and pump node preset, and given a 1 ns phase step at N = 20.

Settling ends with the last divided period more than 0.1% from 50 MHz, and the frequency error is the largest error of the periods after it, over at least the last 16 periods. A figure just under 0.1% therefore means that the loop settled through the limit, not that it holds lock narrowly. The run must end with 16 periods inside the limit, and the skew, late and kick rows judge the same run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - preset band
     - 
     - 6
     - 3
     - 11
     - loop
     - schematic, extracted front end
   * - preset vctrl, V
     - 
     - 0.5863
     - 0.6039
     - 0.6143
     - loop
     - schematic, extracted front end
   * - settling after the 1 ns step, us
     - 
     - 0.141
     - 0.161
     - 0.161
     - loop
     - schematic, extracted front end
   * - accepted time steps
     - 
     - 60295
     - 50443
     - 67296
     - loop
     - schematic, extracted front end

.. image:: plots/lock_typ.png

.. image:: plots/lock_slow.png

.. image:: plots/lock_fast.png

The model's fit at each corner, in the model bench of the same run:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
     - from
   * - pump current at vmid, uA
     - 
     - 58.9
     - 57.3
     - 63.7
     - model
     - schematic fit
   * - R, kohm
     - 
     - 8.394
     - 9.408
     - 7.494
     - model
     - schematic fit
   * - C1, pF
     - 
     - 37.96
     - 41.76
     - 34.16
     - model
     - schematic fit
   * - C2 with the vctrl load, pF
     - 
     - 1.228
     - 1.349
     - 1.108
     - model
     - schematic fit
   * - loop bandwidth at N = 10, MHz
     - 
     - 2.76
     - 2.71
     - 2.68
     - model
     - model
   * - loop bandwidth at N = 20, MHz
     - 
     - 2.49
     - 2.24
     - 2.63
     - model
     - model
   * - PFD reset, ps
     - 
     - 214
     - 299
     - 166
     - model
     - schematic fit
   * - divider delay, ps
     - 
     - 504
     - 715
     - 364
     - model
     - extracted front end fit

Noise
-----

The jitter is an estimate from the impulse sensitivity and device noise of the ring and the noise of the pump, filter, divider and reference, each shaped by the loop fitted at the corner. The Noise budget chapter gives the method and the share of each source.

.. image:: plots/phase_noise.png

The plots are drawn by ``make plots`` (``measure/plots.py`` and ``measure/noise_plot.py``) from the tables that this run left in its folders.

Drawn front end
---------------

The prescaler and the first stage of the counter are the drawn part of the IP. ``layout/front.tcl`` places the kit's own Magic transistor generators (``sg13_lv_pmos`` and ``sg13_lv_nmos``, one finger each) and draws the wiring, and ``make layout`` writes ``build/layout/prescaler.gds`` and ``build/layout/counter_first.gds``. No GDS is committed. The counter clock driver's pmos is two one-finger devices in parallel, in the schematic and in the layout alike.

Each cell is a row of pmos above a row of nmos, with a well tie under the vdd rail and a substrate tie under the vss rail. Every gate, drain or source that leaves its device drops into the channel between the rows on metal2 and meets its net's metal3 track there. Drains and sources leave their strips on the side away from the channel, so no stub passes a gate contact. A node shared by two neighbours in a row (the stack nodes) is joined on metal1 and has no track. Identical devices are identical generator cells in the same orientation. The prescaler's clock runs on one metal3 track across both flops, with the first flop to the left of the output inverters and the second to the right, and mc on one track across the second flop. Ports are labelled on metal in the top cell: the rails on metal1 and every other port on its metal3 track.

.. image:: plots/layout_prescaler.png
   :width: 100%

.. image:: plots/layout_counter_first.png
   :width: 100%

The pictures are drawn from the GDS by ``make layout_plots`` (``layout/plot.py`` with the klayout module).

The front end has its own configuration, ``signoff/front.toml`` of kind analog, which includes the locked limits of ``signoff/front.limits.toml``. Its checks are DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, and the front bench on the extracted netlists at every corner. ``signoff/fanclk.toml`` gives the same two layout keys, so the divider, prescaler, model, loop and noise benches simulate the extracted cells. The drawn cells no longer carry estimated wire loads.

.. list-table::
   :header-rows: 1

   * - cell
     - area, um2
     - wiring capacitance, fF
     - largest nets, fF
   * - prescaler
     - 222.7
     - 41.5
     - qb2 8.5, qb1 8.4, clk 7.9, y2 5.7, mc 4.5, x1 4.5, y1 4.4, q1 4.3
   * - counter_first
     - 159.1
     - 30.3
     - ck 8.3, c0b 6.3, na 5.1, ckb 4.9, x 4.1, y 3.8

The area is the cell's bounding box and the wiring capacitance is the sum of the extracted capacitors, each counted once (``signoff/front.toml`` figures CELL.area_um2 and CELL.wiring_fF). A net's figure sums every capacitor on it, coupling included, so a coupling capacitor counts on both of its nets. The schematic had carried estimates of 1 to 2 fF a net.

The front bench feeds a clock at 1.1 GHz through the output buffer's clk_int driver into two prescalers, one with mc low and one with mc high, each loaded by the counter's first stage with the gates that load ck, c0b and c0 in the divider. Every prescaler period after the buffer has settled (30 ns) must be exactly 2 or 3 input periods, within a quarter of an input period, and the first stage must halve the prescaler output. ``modes_ok`` counts the modes that hold. The sweep raises the input frequency in 0.25 GHz steps to the first failure and then bisects four times.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - from
   * - front_divides, modes exact at 1.1 GHz
     - at least 2
     - 2
     - 2
     - 2
     - extracted
   * - worst period error, input periods
     - below 0.25
     - 0.000014
     - 0.00028
     - 0.000013
     - extracted
   * - front_fmax_margin, highest input frequency with both modes exact, GHz (stretch, goal)
     - at least 1.32
     - not run
     - 1.881
     - not run
     - extracted

On the schematic, with no wiring, the same sweep at the slow corner reaches 2.897 GHz (``make front_schematic``, run on commit 2c2173f). The drawn wiring therefore takes 35% off the front end's highest frequency, which still lies 71% above 1.1 GHz and 29% above the ring's highest frequency at the slow corner (1.463 GHz). Divide-by-3 fails first, at 1.897 GHz extracted and 2.913 GHz on the schematic. At the fast corner the divider bench divides every ratio at the ring's 2.65 GHz with the extracted front end (row divider_ratios_fhigh).

Two faults are planted in copies of the project in every run. A contact left out under the drain of the prescaler's output nmos (``tests/faults/front_missing_contact.patch``) is caught by LVS of the prescaler, and the power-off feet driven from the inverse of mc, in the schematic and the layout alike (``tests/faults/prescaler_foot_polarity.patch``), is caught by front_divides, which reads 1 at typ.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - bias
     - beta multiplier with start-up and a gate-source-over-rppd branch; ib_vco for the ring, ib_cp for the pump, vmid
   * - pfd
     - tristate, with a late flag set when a comparison's up or dn pulse outlasts about 1 ns
   * - pump
     - current-steering with a replica branch held at vctrl, mirrored 6:1 from ib_cp
   * - filter
     - 8.4 kohm rppd in series with 38 pF, and 1.2 pF, cap_cmim
   * - vco
     - three-stage current-starved ring, 32 binary bands of cap_cmim with a weak pull-up on each off plate, filtered fixed current, degenerated control input
   * - outbuf
     - AC-coupled self-biased input, clk_out into 200 fF held low under cal, clk_int to the dividers
   * - prescaler
     - TSPC 2/3, second latch powered off through mc in divide-by-2, drawn
   * - counter_first
     - first stage of the P/S down counter with its clock buffer, drawn
   * - counter_rest
     - rest of the P/S down counter with equality comparator and mc flop
   * - mondiv
     - three TSPC divide-by-2 stages behind a clock gate

Block powers are not measured one by one. The loop bench gives the whole analog top's power at 1.0 GHz (Specification rows), and the oscillator bench the ring and bias power (Oscillator).

Simulation cost
---------------

Seconds of each bench at each corner in the CI run of commit 622c0e5. Where the bench prints its own CPU time (cpu_s, bench_cpu_s, loop_cpu_s), that figure is given. Otherwise the figure is the wall time of the run, from its folder's times, which runs one ngspice thread at a time, so it is close to its CPU time when the machine is not oversubscribed. The two configurations ran side by side, so the front end's benches ran while all eight cores were busy. The oscillator bench runs two ngspice runs at once. It also runs at the four crossings (318 to 343 CPU s each), the divider_fhigh, mondiv and pfd benches run at the same crossings (273 to 309, 44 to 48 and 38 to 42 s), the prescaler at ss, 1.14 V, -40 C (74 s), and the pump at the typical corner with its eight mismatch samples (79 to 100 s each).

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow
     - fast
   * - vco
     - 295 (cpu_s)
     - 306 (cpu_s)
     - 297 (cpu_s)
   * - divider
     - 416
     - 410
     - 448
   * - divider_fhigh
     - 311
     - 310
     - 300
   * - mondiv
     - 66
     - 67
     - 63
   * - pump
     - 106
     - 119
     - 101
   * - pfd
     - 39
     - 39
     - 39
   * - prescaler
     - 67
     -
     -
   * - outbuf
     - 165
     - 158
     - 157
   * - model
     - 504 (cpu_s)
     - 457 (cpu_s)
     - 573 (cpu_s)
   * - noise
     - 490
     - 600
     - 692
   * - loop, whole bench
     - 1,153 (bench_cpu_s)
     - 1,020 (bench_cpu_s)
     - 1,248 (bench_cpu_s)
   * - loop, transistor run alone
     - 789 (loop_cpu_s)
     - 633 (loop_cpu_s)
     - 853 (loop_cpu_s)
   * - logic (no corners)
     - 92 (cpu_s)
     -
     -
   * - front
     - 33
     - 30
     - 33
   * - front_fmax
     -
     - 283
     -

The planted faults of ``signoff/fanclk.toml`` took 525 s together: search_wrong_way reran the logic bench and was caught by ``logic_bench`` (14 failures), and half_loop_resistor reran the model bench at every corner and was caught by ``phase_margin_20`` (35.9 to 45.3 degrees). Those of ``signoff/front.toml`` took 36 s: missing_contact was caught by LVS of the prescaler and foot_polarity by ``front_divides``. DRC, LVS and extraction of the two drawn cells took about 5 s.

The whole ``.ci/run`` took 42.4 minutes (2,542 s) of wall time on 8 cores, of which ``signoff run signoff/fanclk.toml`` spent 2,009 s in its rows and 525 s in its faults.
