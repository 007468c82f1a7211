fanclk datasheet
================

fanclk is an integer-N charge-pump PLL that clocks one tile of a many-core processor. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the output steps from 0.5 to 1.0 GHz in 50 MHz steps. A tristate PFD drives a current-steering charge pump into a passive second-order filter of rppd and cap_cmim. The filter voltage tunes a three-stage current-starved ring with a 32-band switched-capacitor bank, and an output buffer squares the ring into the tile clock and the divider clock. The feedback divider is a pulse-swallowing divider whose TSPC 2/3 prescaler powers off its second latch in divide-by-2, with one down counter shared by P and S.

Every figure below comes from the schematic, with the kit's pre-layout junction areas and estimated wire loads. No block is drawn yet, and the loop model and the noise budget are not built, so no figure comes from an extracted layout or from the model.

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
     - turns the pump off, holds vctrl at vmid and runs the ring at vmid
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
     - tile clock, drives the 200 fF clock root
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

Results
-------

All figures in this table were made by one run of ``signoff run signoff/fanclk.toml``, through ``.ci/run`` in a fresh clone of commit c4829a0. They come from the schematic. A row not in the table is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - bench
   * - lowest frequency (slowest band, vctrl 0.35 V)
     - at most 0.5 GHz
     - 0.342 GHz
     - 0.312 GHz
     - 0.408 GHz
     - vco
   * - highest frequency (fastest band, vctrl vdd - 0.35 V)
     - at least 1.0 GHz
     - 1.927 GHz
     - 1.611 GHz
     - 2.384 GHz
     - vco
   * - least overlap of adjacent bands
     - at least 10%
     - 70.0%
     - 42.2%
     - 79.4%
     - vco
   * - ratios 10 to 20 correct at 1.1 GHz
     - 11
     - 11
     - 11
     - 11
     - divider
   * - monitor divide-by-8 correct at 1.1 GHz
     - 1
     - 1
     - 1
     - 1
     - mondiv
   * - reference spur
     - at most -35 dBc
     - -70.5 dBc
     - -75.4 dBc
     - -69.4 dBc
     - pump
   * - reference spur, 8 mismatch samples
     - at most -35 dBc
     - -71.5 to -69.6 dBc
     -
     -
     - pump
   * - lock on transistors, divided frequency error over the last 10 cycles
     - at most 0.1%
     - 0.00047%
     - slice only
     - slice only
     - loop
   * - loop power at 1.0 GHz
     - at most 14 mW
     - 1.40 mW
     -
     -
     - loop
   * - prescaler saving in divide-by-2 (stretch)
     - at least 30%
     - 41.6%
     -
     -
     - prescaler

The loop at the typical corner was preset to band 7 and vctrl of 0.603 V (1.00005 GHz in the same run's oscillator measurement) and given a 1 ns phase step at N = 20. The divided frequency stayed within 0.1% of 50 MHz from 0.16 us after the step to the end of the 2 us run.

.. image:: plots/lock_transient.png

Design targets
--------------

These figures are held by the goals of the configuration, in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - typ
     - slow
     - fast
   * - least overlap of adjacent bands
     - at least 40%
     - 70.0%
     - 42.2%
     - 79.4%
   * - spread of Kvco/f over vmid plus or minus 0.17 V
     - at most 25%
     - 17.8%
     - 19.1%
     - 19.1%
   * - ratios correct at the ring's highest frequency
     - 11
     - 11 at 2.02 GHz
     - 11 at 1.65 GHz
     - 11 at 2.53 GHz
   * - monitor divide-by-8 at the ring's highest frequency
     - 1
     - 1 at 2.01 GHz
     - 1 at 1.64 GHz
     - 1 at 2.52 GHz

The largest step between adjacent bands at vmid is 9.7% at typ, 10.1% at slow and 9.1% at fast. The fitted Kvco/f of the band nearest 1.0 GHz is 0.65 per volt at typ, 0.43 at slow and 0.77 at fast, against the 0.5 per volt of the first-cut loop, so the loop bandwidth at typ is about 1.3 times the first cut. The pump current will be fitted to the measured gain once the loop model exists. The slow corner's highest band reaches 1.61 GHz on the schematic, so 1.0 GHz is kept down to an extraction factor of 0.62, not the 0.45 that the worst extracted ring could need.

.. image:: plots/tuning_curves.png

Both plots are generated by ``make plots`` (``measure/plots.py``) from the tables that this run left in its folders.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - function
     - power, typ, 1.0 GHz
     - source of the power figure
   * - bias
     - beta multiplier with start-up, 10 uA sinks for the pump and the ring, vmid
     - 43 uW
     - schematic, operating point outside CI
   * - pfd
     - tristate, reset delay 207 ps (155 to 290 ps over corners), late window 1.00 ns (0.88 to 1.23 ns)
     - 24 uW at 50 MHz
     - schematic, ``benches/pfd.sp`` outside CI
   * - pump
     - current-steering, 60.2 uA at vmid, up and dn within 1.4% at typ and 3.1% over 8 samples
     - 163 uW
     - schematic, operating point outside CI
   * - filter
     - 8.4 kohm rppd in series with 38 pF, and 1.6 pF, cap_cmim
     - none
     -
   * - vco
     - three-stage current-starved ring, 32 binary bands of cap_cmim, degenerated control input
     - 0.52 mW at 1.06 GHz
     - schematic, scratch run outside CI
   * - outbuf
     - AC-coupled self-biased input, clk_out into 200 fF, clk_int to the dividers
     - 0.54 mW
     - schematic, ``benches/outbuf.sp`` outside CI
   * - prescaler
     - TSPC 2/3, second latch powered off through mc in divide-by-2
     - 30 uW in divide-by-2
     - schematic, prescaler bench in CI
   * - counter_first, counter_rest
     - one P/S down counter with equality comparator and mc flop
     - about 77 uW at N = 20
     - schematic, scratch run outside CI
   * - mondiv
     - three TSPC divide-by-2 stages behind a clock gate
     - 54 uW
     - schematic, mondiv bench in CI
   * - fanclk
     - the analog top, every block above
     - 1.40 mW
     - schematic, loop bench in CI (mondiv disabled)

Simulation cost
---------------

The transistor loop has 451 MOS devices, with the kit's resistors and capacitors besides. Its cost was measured first, on a 100 ns slice of the whole loop at each corner, in the same CI run (loop bench, ``slice_steps`` and ``slice_cpu_s``).

.. list-table::
   :header-rows: 1

   * - corner
     - accepted steps in 100 ns
     - CPU seconds
     - whole 2 us run, projected
   * - typ
     - 5,075
     - 50.4
     - 17 minutes
   * - slow
     - 5,073
     - 47.6
     - 16 minutes
   * - fast
     - 5,188
     - 56.9
     - 19 minutes

The average step is the 20 ps cap, not the 5 to 10 ps feared in the plan. The whole 2 us run at the typical corner took 101,362 steps and 1,079 CPU seconds in that run. Every corner is therefore under the 30-minute bench limit, and the two-run form is not needed, but the slow and fast corners still run only the slice, so lock at every corner stays pending. The whole ``signoff run`` took about 25 minutes on 8 cores.

Logic
-----

The logic is not built yet. Its required behaviour is given in the Logic chapter of this manual.
