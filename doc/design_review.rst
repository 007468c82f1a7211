Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was shown with a failing case worked by hand, and the plan carries its fix. The last column names the test or run that covers the finding in this project. A run that is not built yet is named as pending, and its key in ``signoff/pending`` is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - A ratio step from 16 to 20 leaves the phase error above the 1 ns late window for 14 to 24 cycles. Lock drops, lol is set, entry 20 is invalidated and a search starts, so relock takes about 4.5 us.
     - serious
     - A RATIO write or the start of a search clears lock and holds off loss-of-lock detection until lock is asserted again. Lock needs 16 cycles without late.
     - Pending: logic bench case 16, 20, 16, 20 with auto_recal on and off, and the model's relock runs (``logic``, ``model``).
   * - DR-2
     - A cold start at 16 fills only entry 16, so the first step to 20 must search and misses 2 us.
     - serious
     - Start-up searches every ratio from 10 to 20. relock_10_20 is measured after entry 20 is flushed.
     - Pending: model relock_16_20 from a cold start, logic bench check of all eleven entries (``model``, ``logic``).
   * - DR-3
     - A successive approximation can end one band step from the target. At N = 20 and the slow corner the lock point then needs vctrl below the control window.
     - serious
     - The search counts both bracketing bands and keeps the nearer. The oscillator bench prints the largest adjacent step, and the design target is 40% overlap.
     - Oscillator bench (``vco.max_step_pct``, ``vco.overlap_pct``) at every corner. Pending: the model case with the target at 16 positions across a band step (``model``).
   * - DR-4
     - Sixteen binary bands at Kvco/f of 0.3/V leave a gap at the top of the range once the ring spreads 1.7 to 2.3 times over corners.
     - serious
     - 32 bands, Kvco/f of 0.5/V and Icp cut to 60 uA.
     - Oscillator bench at every corner (``vco.fmin_ghz``, ``vco.fmax_ghz``, ``vco.overlap_pct``, ``vco.max_step_pct``).
   * - DR-5
     - A loop that never asserts lock has no exit, and a divider that drops edges above 1.1 GHz can latch the loop at the rail.
     - serious
     - Lock time-out, cal_fail on a second time-out, and dividers that divide up to the ring's highest frequency.
     - Divider bench (``divider.ratios_ok_fhigh``) and mondiv bench (``mondiv.div8_ok_fhigh``) at the ring's highest frequency, measured in the same run. Pending: logic bench cases (``logic``).
   * - DR-6
     - The phase margin left out the sampling delay and the slope of Kvco across the window, and falls to 44 to 47 degrees at the slow corner.
     - serious
     - Margin with exp(-sT/2) and the measured delays, least over the window, C2 of 1.6 pF and a degenerated control input.
     - Oscillator bench (``vco.kvco_spread_pct``). Pending: the model's phase margin rows (``model``).
   * - DR-7
     - At N = 16 the count 512 read across a window update gives 767 or 256.
     - serious
     - Reading the low byte of MON_COUNT holds its high bits.
     - Pending: logic bench case at N = 16 read in both byte orders (``logic``).
   * - DR-8
     - A monitor window that straddles a ratio change reads about 597 against 640 and raises freq_fault on every DVFS step.
     - moderate
     - A separate search counter, and a monitor window that restarts after a RATIO write, a search or a loss of lock.
     - Pending: logic bench case with a step in mid-window (``logic``).
   * - DR-9
     - The transistor loop was budgeted at its 20 ps step cap. Overlapping edges make the average step 5 to 10 ps, so a corner run may exceed 30 minutes.
     - moderate
     - Measure the steps and CPU time of a 100 ns slice at each corner first, keep the whole loop at the typical corner, and use the two-run form where a corner exceeds 30 minutes.
     - Loop bench: ``loop.slice_steps`` and ``loop.slice_cpu_s`` at every corner, recorded in the Simulation cost section of the datasheet.
   * - DR-10
     - During a search at the fast corner mon_clk reaches 158 to 230 MHz, above the monitor's 137.5 MHz.
     - moderate
     - The search counter is timed at the ring's highest frequency divided by 8 with the fast library.
     - Mondiv bench at the ring's highest frequency (``mondiv.div8_ok_fhigh``). Pending: flow slack at the fast library (``flow``).

The benches have moved one figure that DR-5 and DR-10 rest on. The schematic ring reaches 2.02 GHz at the typical corner and 2.53 GHz at the fast corner in band 0 with vctrl at vdd (divider bench), against the 1.5 to 2 GHz assumed in the plan. Both dividers divide correctly there, but mon_clk then reaches about 317 MHz during a search, so the search counter must be timed at that frequency, not at 230 MHz, when the logic goes through the flow. The flow row stays pending with this figure.

Second review
-------------

A second set of cases was found by reading the plan. Each one held for the plan. None can be run yet, because the logic is not built, so each rule is written into the Logic chapter of this manual and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - SR-1
     - Locked at 16, RATIO = 20 loads a stale entry that no longer reaches 1.0 GHz. No search starts, and the time-out only runs from closing the loop, so the loop sits at the rail with busy high.
     - serious
     - The 128-cycle time-out starts whenever a ratio or band is applied with the loop closed, as well as when cal is released.
     - Pending: logic bench case with a stale entry (``logic_table_timeout``).
   * - SR-2
     - After drift, auto_recal renews only the entry of the ratio that lost lock. A later step to another ratio starts up to 17% off and can miss 2 us or fail to lock.
     - serious
     - A loss of lock that forces a search refills the whole table before the loop is closed again.
     - Pending: model case with the ring slowed 10% after the fill (``logic_refill_on_recal``).
   * - SR-3
     - A RATIO write during the start-up fill restarts the search for the new ratio and leaves later entries empty.
     - moderate
     - During the fill a RATIO write only stores the ratio. The loop closes at the stored ratio once all eleven searches are done.
     - Pending: logic bench case with a write 10 us into the fill (``logic_write_during_fill``).
   * - SR-4
     - With the mon_en bit clear, a search has no mon_clk and raises cal_fail on a healthy ring.
     - serious
     - The analog mon_en pin is driven by the CTRL bit ORed with search active, asserted before the settling cycles.
     - Pending: logic bench case that searches with the bit clear (``logic_search_clock``).
