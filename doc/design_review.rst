Design review
=============

The design was reviewed three times. The plan was read before design work by reviewers who had only the specification and the plan. The first transistor loop was reviewed by reading its netlists, benches and scripts and by running them, and the changed plan was read once more. Each finding was shown with a failing case, and the design carries its fix. The last column names the test or run that covers the finding: a row of ``signoff/fanclk.toml`` or ``signoff/front.toml`` (their benches run in CI), a pytest, or a make target. A finding that is still open is named with its key in ``signoff/pending``.

Review of the plan
------------------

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
     - Logic bench cases ``relock_auto_recal`` and ``relock_manual`` (steps 16, 20, 16, 20, 10, 20: lol stays clear, no search, BAND from the table), row ``logic_cases``. Model row ``relock_16_20``, run with auto_recal set.
   * - DR-2
     - A cold start at 16 fills only entry 16, so the first step to 20 must search and misses 2 us.
     - serious
     - Start-up searches every ratio from 10 to 20. relock_10_20 is measured after entry 20 is flushed.
     - Logic bench case ``cold_start`` (all eleven entries valid). Model rows ``relock_16_20`` (cold start at 16, first step to 20) and ``relock_10_20`` (entry 20 flushed).
   * - DR-3
     - A successive approximation can end one band step from the target. At N = 20 and the slow corner the lock point then needs vctrl below the control window.
     - serious
     - The search counts both bracketing bands and keeps the nearer. The oscillator bench prints the largest adjacent step, and the design target is 40% overlap.
     - Model row ``dr3_targets`` (16 targets across one band step at N = 10 and 20, every corner). Logic bench case ``nearer_band``. Oscillator bench ``vco.step_max_pct`` and row ``band_overlap_target``.
   * - DR-4
     - Sixteen binary bands at Kvco/f of 0.3/V leave a gap at the top of the range once the ring spreads 1.7 to 2.3 times over corners.
     - serious
     - 32 bands, Kvco/f of 0.5/V and Icp cut to 60 uA.
     - Oscillator bench rows ``vco_fmin``, ``vco_fmax`` and ``band_overlap`` at every corner, and the crossing rows of RV-2.
   * - DR-5
     - A loop that never asserts lock has no exit, and a divider that drops edges above 1.1 GHz can latch the loop at the rail.
     - serious
     - Lock time-out, cal_fail on a second time-out, and dividers that divide up to the ring's highest frequency.
     - Logic bench cases ``unreachable_auto_recal``, ``unreachable_manual``, ``write_mid_search`` and ``stale_entry``. Rows ``divider_ratios_fhigh`` and ``monitor_div8_fhigh`` at every corner and crossing, at the ring's highest frequency measured in the same run.
   * - DR-6
     - The phase margin left out the sampling delay and the slope of Kvco across the window, and falls to 44 to 47 degrees at the slow corner.
     - serious
     - Margin with exp(-sT/2) and the measured delays, least over the window, C2 of 1.6 pF and a degenerated control input.
     - Model rows ``phase_margin_10`` and ``phase_margin_20`` (least over the window, with the fitted local Kvco/f, exp(-sT/2) and the measured PFD and divider delays) at every corner. Oscillator bench row ``kvco_spread``.
   * - DR-7
     - At N = 16 the count 512 read across a window update gives 767 or 256.
     - serious
     - Reading the low byte of MON_COUNT holds its high bits.
     - Logic bench case ``mon_count_read`` (count dithering 511 to 513, both byte orders).
   * - DR-8
     - A monitor window that straddles a ratio change reads about 597 against 640 and raises freq_fault on every DVFS step.
     - moderate
     - A separate search counter, and a monitor window that restarts after a RATIO write, a search or a loss of lock.
     - Logic bench case ``mon_step`` (16 to 20 in mid-window, no freq_fault).
   * - DR-9
     - The transistor loop was budgeted at its 20 ps step cap. Overlapping edges make the average step 5 to 10 ps, so a corner run may exceed 30 minutes.
     - moderate
     - The steps and CPU time were measured first. The whole transistor loop now runs at every corner in one run, 41 to 80 reference cycles after the step as the model's settling time asks, and the two-run form is not used.
     - Loop bench (``loop.loop_steps``, ``loop.loop_cpu_s``, ``loop.model_fit_s``, ``loop.model_wait_s``) at every corner, row ``lock_corners``, and the Simulation cost section of the datasheet.
   * - DR-10
     - During a search at the fast corner mon_clk reaches 158 to 230 MHz, above the monitor's 137.5 MHz.
     - moderate
     - The search counter is timed at the ring's highest frequency divided by 8 with the fast library.
     - Row ``monitor_div8_fhigh`` at every corner and crossing, and rows ``setup_slack_fast`` and ``hold_slack_fast`` of the flow bench, whose constraints give mon_clk a period of 3.014 ns (2.654 GHz over 8) and time every mon_clk flop, the search counter included.

The second set of cases below was found by reading the plan's logic rules.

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
     - Logic bench case ``stale_entry``.
   * - SR-2
     - After drift, auto_recal renews only the entry of the ratio that lost lock. A later step to another ratio starts up to 17% off and can miss 2 us or fail to lock.
     - serious
     - A loss of lock that forces a search refills the whole table before the loop is closed again.
     - Logic bench case ``refill_on_recal`` (the model's ring slowed after the fill).
   * - SR-3
     - A RATIO write during the start-up fill restarts the search for the new ratio and leaves later entries empty.
     - moderate
     - During the fill a RATIO write only stores the ratio. The loop closes at the stored ratio once all eleven searches are done.
     - Logic bench case ``write_during_fill``.
   * - SR-4
     - With the mon_en bit clear, a search has no mon_clk and raises cal_fail on a healthy ring.
     - serious
     - The analog mon_en pin is driven by the CTRL bit ORed with search active, asserted before the settling cycles.
     - Logic bench case ``search_clock``.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV-1
     - The loop was preset to 1.00005 GHz and judged on frequency alone, so a loop whose pump never fires passed. Only vctrl and the ring were preset, so a PFD output left high by the operating point could turn the 1 ns step into a 2% frequency step.
     - serious
     - Every PFD and pump node is preset with the band and vctrl. Lock needs every period after settling within 0.1%, the skew at most 100 ps over the last 10 cycles, late low over the last 16 comparisons and a vctrl kick of at least 10 mV the correcting way. reltol is 1e-4.
     - Loop bench rows ``lock_corners``, ``lock_phase``, ``lock_late`` and ``lock_kick`` at every corner. ``tests/test_loop.py``: ``test_dead_loop_fails``, ``test_swapped_pump_fails``, ``test_residual_skew_fails``, ``test_initial_solution_and_preset``.
   * - RV-2
     - At ff, 1.14 V, 125 C the slowest band ran at 0.61 GHz at 0.35 V, and at ss, 1.14 V, -40 C the fastest band reached only about 1.17 GHz. The bias current ran from 6.5 uA cold to 16.6 uA hot, and the oscillator bench failed at both crossings.
     - serious
     - The ring's fixed current now comes from a gate-source voltage across rppd, which falls with temperature and cancels the ring's own rise, and the pump's reference is half beta-multiplier and half that current. The oscillator bench takes its step and hold times from probe runs of the ring it measures.
     - Oscillator bench rows ``vco_fmin``, ``vco_fmax``, ``band_overlap`` and ``pull_margin`` with the suffixes ``_ss_cold``, ``_ff_hot``, ``_ss_bcs`` and ``_ff_wcs``, and the goals ``vco_fmin_margin`` and ``vco_fmax_margin`` (15% at each end) at every corner and crossing. Rows ``divider_ratios_fhigh`` and ``monitor_div8_fhigh`` at the same crossings. ``make crossings`` for the other blocks (the Crossings chapter).
   * - RV-3
     - The whole transistor loop ran only at typ.
     - moderate
     - Whole loop at every corner in one run.
     - Row ``lock_corners``; the two-run form and its pending key are gone.
   * - RV-4
     - The behavioural loop bench held an ideal PFD and G-source pump fitted to nothing and could not fail.
     - moderate
     - Removed. The real-number model replaces it.
     - Model bench (rows ``relock_16_20``, ``relock_10_20``, ``phase_margin_10``, ``phase_margin_20``, ``monitor_accuracy``, ``dr3_targets``).
   * - RV-5
     - kvco_spread_pct was taken per band against its own fit, while the local Kvco/f over all bands and the window spans 0.32 to 0.54 per volt at slow and 0.49 to 0.80 at typ.
     - moderate
     - The oscillator bench prints the least and largest local Kvco/f, and the model's phase margin uses the local gain across the window.
     - Oscillator bench ``vco.kvco_min_per_v`` and ``vco.kvco_max_per_v``; rows ``phase_margin_10`` and ``phase_margin_20``.
   * - RV-6
     - Pump up and dn mismatch was printed but held by no row.
     - moderate
     - A row and a goal of at most 5% at every corner.
     - Row ``pump_mismatch`` and its goal.
   * - RV-7
     - The band bank's off plates had no dc path, so a band's frequency could depend on history.
     - moderate
     - Each band plate has a weak pmos to vdd, on while its band bit is low, which keeps the off switch's junction reverse biased.
     - Oscillator bench ``vco.history_pct`` (bands 7 and 15 entered from above and from below), with the hold after a band change taken from the ring's own plate settling.
   * - RV-8
     - The pump bench's Kvco arithmetic and worst-offset pick, the oscillator's fmin, fmax and largest step, and the loop's phase-step timing had no known-answer or both-orders test.
     - moderate
     - Tests for each.
     - ``tests/test_pump.py`` (Kvco pair arithmetic, worst offset in both orders), ``tests/test_vco.py`` (fmin, fmax and the largest step with the extremes in a middle band in both orders, least and largest Kvco/f, pull margin, drift), ``tests/test_loop.py::test_reference_reaches_the_pfd_one_step_after_the_first_divided_edge`` (phase-step timing).
   * - RV-9
     - The pfd bench was configured but no row read it.
     - moderate
     - Rows on the reset delay and late window.
     - Rows ``pfd_reset_delay`` and ``pfd_late_window`` at every corner and crossing, and ``pfd_late_big``, ``pfd_late_small``, ``pfd_late_dn``, ``pfd_late_missing``.
   * - RV-10
     - Block powers came from scratch runs, documents referred to the plan, a bench named a machine path, the faults shared one pending key, and device comments repeated "as xps1".
     - moderate
     - Figures only from runs that CI or a make target repeats, reference-manual wording, no machine paths, one key a fault.
     - Read across ``doc/`` and ``benches/`` before each commit; ``tests/test_deck.py`` (a missing PDK_ROOT fails); one pending key a fault.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - PR-1
     - The divider's mc budget was one input period at 1.1 GHz, but the divider must count at the ring's highest frequency (2.53 GHz at fast, up to 1.32 GHz at the slow, cold crossing).
     - serious
     - One input period at each corner's and crossing's measured highest frequency.
     - Row ``divider_ratios_fhigh`` at every corner and its crossing rows (the highest frequency measured in the same run), with the extracted front end. Row ``front_fmax_margin`` of ``signoff/front.toml`` gives the extracted front end's own highest input frequency at slow.
   * - PR-2
     - The lock rows held only freq_error_pct, so a dead pump passed them.
     - serious
     - Each lock condition is a figure held by a binding row.
     - Rows ``lock_phase``, ``lock_late`` and ``lock_kick``; ``tests/test_loop.py`` dead loop, swapped pump and 150 ps skew.
   * - PR-3
     - At slow, N = 20, the lock point can sit 6.9% from vmid where Kvco/f is near 0.3 per volt, so vctrl would need 0.32 to 0.34 V.
     - serious
     - The oscillator bench prints pull_margin_pct for every band and both sides, at least 1% at every corner and crossing.
     - Row ``pull_margin`` (at least 1%) at every corner and its crossing rows.
   * - PR-4
     - The model took nothing from the filter, so a half-length loop resistor left its margin unchanged.
     - serious
     - The model bench fits R, C1 and C2 from an ac run of the filter cell at the corner.
     - ``benches/model_filter.sp`` in the model bench; fault ``half_loop_resistor`` caught on ``phase_margin_20``.
   * - PR-5
     - A refill runs eleven searches with cal high for about 35 us, and clk_out had no gate, so a tile set to 0.5 GHz saw up to 1.0 GHz.
     - serious
     - outbuf holds clk_out low, without a runt pulse, while cal is high. clk_int keeps running.
     - Output buffer rows ``outbuf_cal_held_low``, ``outbuf_cal_no_runt`` and ``outbuf_cal_clk_int`` at every corner, with cal toggled at several phases of the ring. The logic holds cal high through every search and refill (logic bench ``refill_on_recal``).
   * - PR-6
     - CI's benches, mismatch samples, crossing rows and faults add up to about 227 CPU minutes.
     - moderate
     - CI's bound is 45 minutes, and each bench's CPU per corner is recorded.
     - The Simulation cost section of the datasheet.
   * - PR-7
     - The vctrl direction judged at the end of the run reads about -5 uV on a correct loop, since vctrl returns to its preset.
     - moderate
     - Judged on the peak deviation over the first 10 comparisons, with a 1 mV floor.
     - Row ``lock_kick``; ``tests/test_loop.py::test_kick_sign_and_peak``.
   * - PR-8
     - A table filled at -40 C and used at 125 C can hold a band whose lock point is outside the pull range.
     - moderate
     - The oscillator bench prints drift_pct, held inside the pull margin, and the model runs a relock after that drift.
     - Oscillator bench ``vco.drift_pct`` and the goal ``drift_headroom`` (pull margin less drift, at least 0) at every corner and crossing; model row ``relock_drift``.
   * - PR-9
     - The search counter's clock was given as 230 MHz in one place and 317 MHz in another.
     - moderate
     - The measured highest frequency over 8 in every place and in the flow's constraints.
     - The divider and mondiv benches print the highest frequency at every corner, and the flow's constraints use 2.654 GHz over 8 (331.75 MHz), the oscillator bench's highest frequency at the fast corner; rows ``setup_slack_fast`` and ``setup_slack_slow``.

Review of the changed oscillator and bias
-----------------------------------------

The oscillator and bias changes (a falling gate-source current for the ring, a filtered fixed current bypassed under cal, a 1:1 control branch, weak pull-ups on the band plates) were reviewed by one reviewer with only the specification and the changed plan, by hand calculation and a behavioural loop of the reviewer's own. The reviewer found the cases below, and found that range, overlap, drift against the pull margin, the search and fill times, relock 10 to 20, the divider's and monitor's timing arithmetic at 2.65 GHz, power and the spur held. The reviewer did not check the prescaler at 2.65 GHz (the divider bench runs it), the bias loop's stability, or the plate's swing above vdd.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - CR-1
     - The band search counts the ring with cal high (control at vmid, low-pass bypassed) and the loop runs it from vctrl with the low-pass in. An offset of 6.3% between the two, read in an early oscillator bench run at ff, 1.14 V, 125 C, would leave 0.9% of the 5.4% pull margin.
     - serious
     - The offset came from a bench that read vmid before the control input had settled. The bench now waits the ring's own settling and prints the offset as cal_error_pct: 0.06% at ff, 1.14 V, 125 C, and at most 0.14% at the other points run.
     - Rows ``cal_offset`` (within 1%) at every corner, ``cal_offset_ss_cold`` and ``cal_offset_ff_hot``.
   * - CR-2
     - Taking the ring's -84.4 dBc/Hz at 1 MHz with a 1/f² slope, the loop-shaped ring alone gives 13 to 14 ps at typ, above the 12 ps row.
     - serious
     - None needed: the noise bench integrates S = 2L (``tests/test_noise.py``, a flat -100 dBc/Hz gives 11.25 ps), and the ring's computed spectrum falls about 25 dB a decade from 1 to 10 MHz, since up-converted flicker of the bias and mirrors dominates there, so a 1/f² extrapolation overstates it.
     - Row ``jitter`` at every corner (model, estimate).
   * - CR-3
     - The loop gain now spans 0.55 to 2.48 times nominal over every corner, crossing, band and window point, and the unchanged filter keeps 50 degrees only from 0.32 to 2.22 times.
     - serious
     - The ripple capacitor C2 is cut from 1.6 to 1.2 pF, which moves its pole to about 8 fc. The model bench at slow then gives 52.65 degrees at both ratios against 49.40 with 1.6 pF, least at band 28 with vctrl at 0.35 V.
     - Rows ``phase_margin_10`` and ``phase_margin_20`` at every corner, least over the window with the corner's fitted Icp and local Kvco/f.
   * - CR-4
     - After a table step the loop starts from ratio 16's lock point, not vmid. With the least gain and band 20's lock point 1% inside the window edge, a behavioural loop relocks in 2.02 us.
     - moderate
     - A model case steps 16 to 20 from the table with the ring scaled so that band 20's lock point lies at the top edge of the window, in the band of least gain, and vctrl starting at the bottom edge (0.35 V). It relocks in 1.44, 1.26 and 1.48 us at typ, slow and fast (model bench runs of this change).
     - Model row ``relock_far_edge`` (at most 2 us) at every corner.
   * - CR-5
     - Released band plates may not settle within the search's 40 ns of settling, which would move the first count.
     - moderate
     - None needed: the oscillator bench's probe measures 16.5 to 41 ns to 0.1% for a released plate, so less than 0.1% remains when the count starts, under one count (1.25% at N = 20).
     - Oscillator bench probe, printed in its log at every corner and crossing.
   * - CR-6
     - If cal were low during the 64-cycle bias wait, the 2.5 us low-pass would still be settling when the first search counts.
     - moderate
     - None needed: the sequencer holds cal high whenever the loop is open, from reset through the bias wait and every search.
     - Logic bench case ``cold_start``.

Review of the complete design
-----------------------------

The complete design and its new section on margin were reviewed against the specification. The findings on the modes (PX-1, PX-2, PX-3 and PX-6) belong to blocks not built yet and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV3-1
     - Benches shared block fits through a store, so a figure and a caught fault rested on simulations that their own bench did not make.
     - serious
     - The store is gone. Every bench runs the fits that its figures need in its own run, and a planted fault reruns its bench whole.
     - The CI run in a clean clone (no ``build/fit_store``); the cost table of the datasheet, with the faults' reruns counted; ``tests/test_cost.py``.
   * - RV3-2
     - Jitter of 11.59 ps at slow against 12 ps, with 73% of the ring's noise from the bias diodes that every stage copied.
     - serious
     - A current-fed ring: a fixed source whose gate is filtered near 50 kHz, cascoded, and a control source a quarter of the rail current with devices of its own. The noise bench prints ``ring_fom_db`` and the share of each device group.
     - Row ``jitter`` (at most 12 ps) and the goals ``ring_fom`` (at least 150 dB) and ``jitter_target`` (at most 6 ps) at every corner, noise bench; ``tests/test_noise.py`` (figure of merit and group shares).
   * - RV3-3
     - The ring moved 797 MHz/V with its supply, and a 60 mV drop in 100 ns while locked dropped lock.
     - serious
     - The stages share a rail fed by current sources, so the ring follows their current rather than vdd.
     - Row ``pushing`` (at most 20%/V) at every corner, oscillator bench (``benches/vco_push.sp``); model row ``supply_drop_lock`` at every corner; ``make supply_drop CORNER=typ`` on the transistor loop, recorded in the model chapter; ``tests/test_vco.py`` and ``tests/test_supply.py``.
   * - RV3-4
     - The ring, whose wiring sets the range and Kvco, was a schematic with 3 fF wire estimates, and an extracted ring runs at 0.45 to 0.8 of its schematic, so the fastest band's 1.46 GHz at slow could have fallen below 1.0 GHz.
     - serious
     - The oscillator is split into the drawn leaf ring and the schematic leaf vco_bias. The ring is drawn in ``layout/ring.tcl``, and its extraction, fingers joined, replaces the schematic in every bench of both configurations.
     - ``signoff/ring.toml``: DRC, LVS, extraction, LEF, row ``ring_fmax`` (at least 1.0 GHz) and the goal ``ring_fmax_margin`` (at least 1.15 GHz at slow), the planted ``ring_band_gate`` fault. Every row of ``signoff/fanclk.toml`` on the extracted ring in the CI run of 225f4c2; ``make ring_schematic`` for the extracted-to-schematic ratio; ``tests/test_fingers.py``.
   * - RV3-5
     - The least phase margin was 52.4 degrees at slow, where Kvco/f peaked at 0.84 per volt.
     - moderate
     - The current-fed ring spans 0.38 to 0.57 per volt at slow, so the crossover moves less. The bandwidth is printed and held near 2 MHz.
     - Rows ``phase_margin_10`` and ``phase_margin_20`` and the goals ``phase_margin_10_target`` and ``phase_margin_20_target`` (at least 55 degrees), ``bandwidth_10`` and ``bandwidth_20`` (1.5 to 2.5 MHz), model bench at every corner.
   * - RV3-6
     - The loop bench ran only N = 20, and at N = 10 it failed before simulating.
     - moderate
     - The ratio is a parameter of the bench (``--ratio``, default 20) and of ``make loop RATIO=N``, and the divider fit takes the run's ratio and frequency.
     - ``make loop RATIO=10`` at each corner, recorded in the loop chapter; ``tests/test_loop.py::test_preset_at_the_ratio`` and ``test_model_step_at_another_ratio``.
   * - RV3-7
     - The pump state came from a deck of the bench's own, so a pump with its bias cut in the top started at full current and passed the kick row. Settling was held by nothing.
     - moderate
     - The preset takes the PFD, pump and filter from the analog top's own cells, and ``settle_us`` has a row. The kick row's floor is 10 mV.
     - Row ``lock_settle`` (at most 0.5 us) at every corner; runs by hand of ``tests/faults/loop_swapped_pump.patch`` and ``tests/faults/loop_cut_pump_bias.patch`` at typ, recorded in the loop chapter; ``tests/test_loop.py::test_initial_solution_and_preset`` and ``test_slow_loop_fails_on_settling``.
   * - RV3-8
     - The loop bench raised its own priority, and the front end's configuration ran at a lower one.
     - moderate
     - No bench or rule changes a priority. ``make signoff`` splits the cores between the main configuration and the small ones with signoff's -j, and every simulator runs one thread in its own folder.
     - The Makefile's signoff rule; the cost table of each CI run.
   * - PX-4
     - Removing all of the bias diodes' noise leaves the stages' own share, so 155 dB and 6 ps at every corner were out of reach of the split alone.
     - moderate
     - Targets of 150 dB and 6 ps, with loop power at most 3 mW at typ.
     - Goals ``ring_fom``, ``jitter_target`` and ``loop_power_target``; a target still missed is listed in ``signoff/pending`` with its attempts in ``runs/attempts/``.
   * - PX-5
     - The benches summed to about 10,300 CPU s with the crossings and faults.
     - moderate
     - The budget is the measured sum, at most 10,000 CPU s, and checks beyond the rows are recorded make targets.
     - The cost table's total, printed by CI; ``tests/test_cost.py``.

Review of the current-fed ring
------------------------------

The current-fed ring, its cascoded fixed source with the filtered gate, the control source and the cascoded bias were reviewed by one reviewer with only the specification, the plan and a note of the changes, by hand calculation, a linear loop model of the reviewer's own and about 14 ngspice runs of copies of the cells. The reviewer read an earlier state of the ring (a 400 kohm filter with a thin-oxide capacitor, an 8 um bypass, the cascode bias fed from ib_vco). Where a fix came after the review, the last column says which run holds it. The reviewer did not check the extracted ring, the noise figures, mismatch, the pump's compliance or the logic, and ran the wake cases with a source in place of the ring.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RR-1
     - The filter's bypass, an 8 um pmos with its body at vdd, measured 669 kohm at ss, 1.14 V and -40 C, so on a wake the fixed current was still 36% short at the first search and took 12.8 us to come within 1%.
     - serious
     - The bypass is a pass gate, a 32 um pmos beside a 16 um nmos, about 0.8 kohm at ss and -40 C by a dc run. The oscillator fits hold cal high for 150 ns from a start, which brings the gate within 0.03 mV at the slow corner.
     - Rows ``cal_offset_ss_cold`` and ``pull_margin_ss_cold``, oscillator bench; the model and noise benches' fits at every corner. The wake itself belongs to the modes and is listed in ``signoff/pending`` (``review_wake_bypass``).
   * - RR-2
     - In standby the control part stays on: with cal high, vc follows vmid, which floats near 0.5 to 0.7 V, and draws 158 to 333 uA against the 5 uA budget.
     - serious
     - Not built: standby belongs to the modes. The control part is to be gated by en and vmid clamped low while disabled.
     - Listed in ``signoff/pending`` (``review_standby_control``).
   * - RR-3
     - At the slow corner the cascode has 0.08 to 0.1 V across it and works as a resistor, so the fixed stack's output conductance is 0.4 to 0.6 of its current a volt and the ring pushes 25.6%/V from 1.20 to 1.14 V, against 19.2%/V over 1.14 to 1.26 V.
     - serious
     - Not met at slow: the model's 60 mV drop from 1.14 V holds late high for 13 comparisons (1.39 ns). Wider fixed devices or a lower rail are the fixes; the attempts are in ``runs/attempts/supply_drop_lock.md``.
     - Row ``pushing`` (1.14 to 1.26 V) at every corner; model row ``supply_drop_lock``, listed in ``signoff/pending`` at slow.
   * - RR-4
     - Gate current across the 400 kohm filter offsets the filtered gate by 1.0 to 4.2 mV over the corners, so after each band search the ring drifts by 0.2 to 1.9% over several microseconds, and the band kept was chosen with the bypass in.
     - moderate
     - The thin-oxide filter capacitor is gone, which leaves xpf's own gate current. The loop tracks the drift (about 34 ps of phase error in the reviewer's model).
     - Not covered by a row: the oscillator bench reads the cal offset before the gate has drifted. Listed in ``signoff/pending`` (``review_cal_release_drift``).
   * - RR-5
     - At ss and -40 C the control current's slope halves at the bottom of the window (Kvco/f about 0.27 per volt), which gives 58 degrees, or 53 degrees with rppd and cmim both 10% low.
     - moderate
     - None yet: the margin rows run at the corners, and the crossing with best-case passives is not run by the model bench.
     - Listed in ``signoff/pending`` (``review_margin_crossing``).
   * - RR-6
     - The cascode bias was fed from ib_vco outside the filter, so the bias's noise reached the rail through pcas.
     - note
     - The cascode bias mirror takes its gate from the filtered node. The bias group's share at 1 MHz fell from 43% to 5% at the fast corner.
     - Noise bench group shares at every corner.

The reviewer also found that a vctrl excursion to the top of the window and back left 0.01% or less, that the charge the bypass injects at release is under 0.5 mV, that the ring's highest frequency at the fast corner is 2.10 GHz (the divider and monitor rows run at the measured figure), and that the plan's block budgets without the ring already sum to 4.4 mW against the 3 mW target, which the loop bench's measured power answers.

Drawn front end
---------------

The plan's Layout and Faults sections were not reviewed as findings. The runs that hold them are listed here.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - requirement of the plan
     - test or run
   * - The prescaler and the counter's first stage divide by 2 and by 3 at 1.1 GHz, extracted, with the counter's first stage as the load, at every corner.
     - Row ``front_divides`` of ``signoff/front.toml`` (front bench), with the DRC, LVS and extraction checks of the same run.
   * - The divider, model and loop benches simulate the extracted front end.
     - Layout keys of ``signoff/fanclk.toml``; rows ``divider_ratios``, ``divider_ratios_fhigh``, ``lock_corners`` and the model rows are judged on the extracted cells.
   * - A missing contact in the drawn front end is caught.
     - Fault ``missing_contact`` of ``signoff/front.toml``, caught by LVS of the prescaler.
   * - A second circuit slip aimed at a short bench is caught.
     - Fault ``foot_polarity`` (the power-off feet driven from the inverse of mc, in the schematic and the layout alike), caught by ``front_divides``.

Duty-cycle monitor
------------------

The duty-cycle monitor was added to the plan as a change: a filtered copy of clk_out compared by a reference-clocked comparator with a 6-bit tap, read by a successive-approximation search on each polarity. One reviewer, given only the specification, the plan and the change, worked cases through it with hand calculations and short ngspice runs of stand-in circuits on the kit's devices, not the project's cells. The reviewer found the register map, the reading formula, the conversion time and the stuck-clock readings (1 and 127) correct, and did not check kickback in transient, mismatch, supply coupling or the cell as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DM-1
     - One RC section cannot meet both the ripple budget (1.9 mV at 0.5 GHz needs 320 ns) and the settling budget (0.1 step in 640 ns needs at most 115 ns). The first conversion after enable also starts from a rail.
     - moderate
     - Two sections, 100 kohm with 0.14 pF and 100 kohm with 0.2 pF. Ripple 0.51 to 0.99 mV at 0.5 GHz, settling of a 30 to 70 % step 400 to 550 ns, from the bench's tables. A start from a rail takes 6.1 time constants, about 490 ns at typ, which is not benched.
     - Row ``duty_error`` at every corner; the bench's settling is the logic's 32 cycles.
   * - DM-2
     - Stages before the polarity select are outside the cancellation: a stand-in tap gave -2.6 points at typ and -4.9 at ss, -40 C, 1 GHz.
     - high
     - The tap is an inverter gated by en followed by two inverters with fixed loads, each sized for equal rise and fall delays. The cancellation claim is limited to what follows the select.
     - Rows ``duty_error`` (0.36 to 0.89 points in the runs of this change) and ``duty_error_mismatch`` (three samples at typ).
   * - DM-3
     - The driver's skew depends on its input edges, which come from different stages in the two polarities.
     - moderate
     - The select passes both polarities through the same transmission gates into one driver, whose 100 kohm load keeps the filter current off its delays.
     - Row ``duty_error``.
   * - DM-4
     - The two conversions put the comparator at common modes of D and 1 - D of the supply. An nmos pair at ss, -40 C, 1.14 V barely conducts at 30 %, and an offset that changes with the common mode does not cancel.
     - high
     - The nmos StrongARM is kept, and the ladder's copy on the filter gives both inputs the same source impedance against kickback. Its offset is within 0.2 of a step from 0.49 to 0.84 V at typ, 0.97 of a step at 0.68 V at slow and 1.1 steps at 0.36 V at typ. The accuracy row covers 40 to 60 %.
     - Row ``duty_error`` at 40 to 60 %. Duty cycles of 30 and 70 %, and the ss, -40 C crossing, are not benched (``duty_monitor_range``).
   * - DM-5
     - A 64:1 transmission-gate tree does not settle a 63 to 32 jump in 10 ns at ss, -40 C.
     - moderate
     - The tree is replaced by an R-2R ladder (40 and 80 kohm), which settles a 32-step change to 0.002 to 0.008 of a step in 10 ns, and the logic holds code 32 through the settling cycles.
     - ``benches/dutymon_ladder.sp`` by hand at the three corners; row ``duty_error``.
   * - DM-6
     - The bench's 17-code window would pass an error of 6 points, and no limit was stated.
     - high
     - The accuracy limit is the row ``duty_error``, at most 2 points at every corner. The window only bounds what the bench can read, and a reading outside it fails the bench.
     - Row ``duty_error``.
   * - DM-7
     - Nine points with 17 codes each would take about 6,000 CPU s a corner.
     - moderate
     - Four points (1.0 GHz at 40 and 60 %, 0.75 GHz at 55 %, 0.5 GHz at 45 %), 229 to 260 CPU s a corner, and one point for each mismatch sample.
     - Bench ``dutymon``; its CPU time is in the datasheet.
   * - DM-8
     - A conversion running when cal rises, or across a ratio change, gives a false reading and a sticky fault.
     - moderate
     - The monitor runs only in lock with the loop closed and cal low, drops a reading in progress on a RATIO write or a loss of lock, and clears valid when DUTY_EN is cleared.
     - Logic bench cases ``duty_reading``, ``duty_fault`` and ``duty_idle``.
   * - DM-9
     - en gated only the string and the comparator, so the clock path kept toggling while disabled.
     - moderate
     - The tap is gated by en. 0.13 to 0.16 uW with en low, 91.3 uW enabled at typ.
     - Rows ``duty_off_power`` and ``duty_power`` at typ.
   * - DM-10
     - Two floor conversions leave up to 0.78 points of quantisation.
     - low
     - Accepted within the 2-point row.
     - Row ``duty_error``.
   * - DM-11
     - Supply offsets between the driver and the string, ripple sampled at a fixed phase and the string's INL add a few tenths of a point.
     - low
     - The tap, driver, ladder and comparator share the block's supply pair, and the filter capacitors return to vss. Not measured apart from the row.
     - Row ``duty_error``.
   * - DM-12
     - The analog top's ports, the model and cmp's timing for the flow were not given.
     - low
     - The pins table of the datasheet, ``model/fanclk_dutymon.sv`` and the flow's constraints (cmp valid 2 ns after the falling edge of ref) give them.
     - Flow bench; logic bench.

Divider start-up
----------------

One divider_fhigh run at ss devices with bcs passives divided no ratio, and a rerun from another operating point passed. A start-up bench (``benches/divider_start.sp``, a 20 ns supply ramp under a running 1.1 GHz clock) showed a state that the circuit can hold: mc floats near mid-supply while the prescaler's output is low, the half-on power-off feet let each clock edge pull qb2 down, and the prescaler never runs again. A weak keeper on mc in counter_rest takes a floating mc to a rail. The rows ``divider_start``, ``divider_start_ss_cold`` and ``divider_start_ss_bcs`` (at most 30 input periods to a correct output) hold it, and the fault ``mc_keeper_missing`` (the keeper left out) is caught by ``divider_start``.
