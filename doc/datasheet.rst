fanclk datasheet
================

fanclk is an integer-N charge-pump PLL that clocks one tile of a many-core processor. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the output steps from 0.5 to 1.0 GHz in 50 MHz steps. A tristate PFD drives a current-steering charge pump into a passive second-order filter of rppd and cap_cmim. The filter voltage tunes a three-stage current-starved ring with a 32-band switched-capacitor bank, and an output buffer squares the ring into the tile clock and the divider clock. The feedback divider is a pulse-swallowing divider whose TSPC 2/3 prescaler powers off its second latch in divide-by-2, with one down counter shared by P and S. The logic (sequencer, band search and table, lock detector, registers and frequency monitor) is synthesisable SystemVerilog and is described in the Logic chapter.

Every transistor figure below comes from the schematic, with the kit's pre-layout junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. Model figures come from the real-number model fitted to the schematic blocks at the same corner in the same run, and the jitter is an estimate. Unless a table says otherwise, every figure was made by one run of ``signoff run signoff/fanclk.toml`` through ``.ci/run`` in a fresh clone of commit 59aa934.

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
     - schematic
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
     - 0.0832
     - 0.0988
     - 0.0501
     - loop
     - schematic
   * - loop power at 1.0 GHz, mW
     - at most 14 at typ
     - 1.83
     - 1.54
     - 2.24
     - loop
     - schematic
   * - model against transistors, phase-step response, % of the step
     - at most 20
     - 5.1
     - 6.5
     - 2.4
     - loop
     - model and schematic
   * - relock 16 to 20, us
     - at most 2
     - 0.62
     - 0.98
     - 0.46
     - model
     - model
   * - relock 10 to 20 with band search, us
     - at most 6
     - 3.88
     - 4.44
     - 3.88
     - model
     - model
   * - phase margin at N = 10, degrees
     - at least 50
     - 55.4
     - 52.6
     - 55.6
     - model
     - model
   * - phase margin at N = 20, degrees
     - at least 50
     - 55.4
     - 52.6
     - 55.6
     - model
     - model
   * - monitor reading error, 0.5 to 1.0 GHz, %
     - at most 0.5
     - 2e-08
     - 2e-08
     - 2e-08
     - model
     - model with logic
   * - random jitter at 1.0 GHz, 10 kHz to 25 MHz, ps rms
     - at most 12
     - 10.22
     - 11.55
     - 8.75
     - noise
     - model, estimate
   * - prescaler saving in divide-by-2, % (stretch)
     - at least 30
     - 41.5
     - not run
     - not run
     - prescaler
     - schematic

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
     - 45.3
     - 69.8
     - 33.2
     - loop
     - schematic
   * - lock: comparisons with late high among the last 16
     - 0
     - 0
     - 0
     - 0
     - loop
     - schematic
   * - lock: vctrl kick the correcting way over the first 10 comparisons, mV
     - at least 1
     - 46.0
     - 44.2
     - 52.5
     - loop
     - schematic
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
     - model
   * - relock 16 to 20 after the ring's -40 to 125 C drift, us
     - at most 2
     - 0.62
     - 1.02
     - 0.46
     - model
     - model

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
     - schematic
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
     - schematic
   * - preset vctrl, V
     - 
     - 0.5863
     - 0.6039
     - 0.6142
     - loop
     - schematic
   * - settling after the 1 ns step, us
     - 
     - 0.141
     - 0.141
     - 0.161
     - loop
     - schematic
   * - accepted time steps
     - 
     - 60500
     - 50611
     - 68274
     - loop
     - schematic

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
     - 404
     - 565
     - 295
     - model
     - schematic fit

Noise
-----

The jitter is an estimate from the impulse sensitivity and device noise of the ring and the noise of the pump, filter, divider and reference, each shaped by the loop fitted at the corner. The Noise budget chapter gives the method and the share of each source.

.. image:: plots/phase_noise.png

The plots are drawn by ``make plots`` (``measure/plots.py`` and ``measure/noise_plot.py``) from the tables that this run left in its folders.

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
     - TSPC 2/3, second latch powered off through mc in divide-by-2
   * - counter_first, counter_rest
     - one P/S down counter with equality comparator and mc flop
   * - mondiv
     - three TSPC divide-by-2 stages behind a clock gate

Block powers are not measured one by one. The loop bench gives the whole analog top's power at 1.0 GHz (Specification rows), and the oscillator bench the ring and bias power (Oscillator).

Simulation cost
---------------

Seconds of each bench at each corner in the CI run. Where the bench prints its own CPU time (cpu_s, bench_cpu_s) or the CPU time of its ngspice runs, that figure is given. Otherwise the figure is the wall time of the run, which runs one ngspice thread at a time, so it is close to its CPU time. The oscillator bench runs two ngspice runs at once, so its CPU time exceeds its wall time (about 250 s). It also runs at the four crossings (289 to 326 CPU s each), the divider_fhigh, mondiv and pfd benches run at the same crossings (311 to 350, 47 to 56 and 43 to 46 s), the prescaler at ss, 1.14 V, -40 C (71 s), and the pump at the typical corner with its eight mismatch samples (77 to 89 s each in ngspice).

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow
     - fast
   * - vco
     - 330 (cpu_s)
     - 343 (cpu_s)
     - 335 (cpu_s)
   * - divider
     - 365
     - 361
     - 377
   * - divider_fhigh
     - 357
     - 344
     - 341
   * - mondiv
     - 58
     - 62
     - 71
   * - pump
     - 106 (82 in ngspice)
     - 114 (86 in ngspice)
     - 90 (77 in ngspice)
   * - pfd
     - 46
     - 43
     - 46
   * - prescaler
     - 88
     -
     -
   * - outbuf
     - 158
     - 150
     - 153
   * - model
     - 497 (cpu_s)
     - 455 (cpu_s)
     - 612 (cpu_s)
   * - noise
     - 431 (428 in ngspice)
     - 567 (558 in ngspice)
     - 680 (627 in ngspice)
   * - loop, whole bench
     - 1,269 (bench_cpu_s)
     - 1,041 (bench_cpu_s)
     - 1,388 (bench_cpu_s)
   * - loop, transistor run alone
     - 858 (loop_cpu_s)
     - 652 (loop_cpu_s)
     - 966 (loop_cpu_s)
   * - logic (no corners)
     - 127 (cpu_s)
     -
     -

The two planted faults took 530 s together: search_wrong_way reran the logic bench and was caught by ``logic_bench`` (14 failures), and half_loop_resistor reran the model bench at every corner and was caught by ``phase_margin_20`` (35.9 to 45.4 degrees).

The whole ``.ci/run`` took 42.2 (2,533 s) minutes of wall time on 8 cores.
