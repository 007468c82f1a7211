Transistor loop
===============

The loop bench closes the whole analog top in transistors at one corner, with the schematic cells and the extracted front end, and judges lock after a 1 ns phase step on the reference. It is ``python3 -m measure.loop``, a command bench of ``signoff/fanclk.toml`` that runs at every corner at N = 20, the ratio set by the configuration's ``loop_ratio``. ``make loop CORNER=C RATIO=N`` runs it at one corner and any ratio from 10 to 20, outside CI, by passing ``-D loop_ratio=N`` to ``signoff sim``. The target is 50 MHz times N, and the same bench then gives the model's response at that ratio.

Preset
------

The band and vctrl are measured on the corner's own oscillator in ``benches/loop_oscillator.sp``. A band search at vmid ranks the bands on runs of 20 periods of the target, and secant steps on vctrl then bring the ring within 0.02 % of the target on runs of 40 periods. Every oscillator run takes 50 time steps a period of the target. The PFD, pump and filter are next brought to rest at that vctrl, after one comparison at zero phase error, in ``benches/loop_preset.sp``. The closed loop in ``benches/loop.sp`` starts from the final voltage of every node of both runs, and the bench checks each one against the loop's initial solution.

Neither state deck holds a copy of the analog top. The script takes the instance lines of the bias, oscillator, buffer and dividers, and of the bias, PFD, pump and filter, with the wire loads on their nets, from the fanclk subcircuit that the closed loop simulates. It writes them into ``loop_oscillator_blocks.spice`` and ``loop_preset_blocks.spice`` in the run folder, with the top's ports renamed to the loop deck's nets, and both decks include them. A change to the top, such as a pump wired another way, therefore reaches the preset, and an instance missing from the top stops the bench. The rest state also covers every inner net of the top that only the PFD, pump and filter reach, such as a cut bias line.

The model's block fits run beside the preset. The divider is fitted at the bench's own ratio with the ring at its target, and the model's phase step uses the same ratio, band, vctrl and first divided edge.

Lock figures
------------

Settling ends with the last divided period more than 0.1 % from 50 MHz, and the frequency error is the largest error of the periods after it. Each figure is held at every corner by a row of the locked limits or of the project's configuration.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
   * - freq_error_pct
     - lock_typical, lock_corners
     - at most 0.1 %
   * - settle_us
     - lock_settle
     - at most 0.5 us
   * - phase_error_ps
     - lock_phase
     - at most 100 ps
   * - late_count
     - lock_late
     - at most 0
   * - vctrl_kick_mv
     - lock_kick
     - at least 10 mV
   * - agreement_pct
     - model_agreement
     - at most 20 %

Runs by hand
------------

Each run below is one ``make loop`` at the typical corner, on the schematic with the extracted front end, on the starved ring that the current-fed ring replaced. The runs at N = 20 and N = 10 were made on commit 750103f, and the two faults on commit 09feb58 in copies of the tree with the patch applied. ``tests/faults/loop_swapped_pump.patch`` swaps up and dn at the pump in the analog top, and ``tests/faults/loop_cut_pump_bias.patch`` cuts the pump's bias input from the bias generator. Neither has a fault entry, because a planted fault reruns at every corner and the loop bench is long.

.. list-table::
   :header-rows: 1

   * - run
     - freq_error_pct
     - settle_us
     - phase_error_ps
     - late_count
     - vctrl_kick_mv
     - agreement_pct
     - rows that fail
   * - N = 20
     - 0.08596
     - 0.1411
     - 47.32
     - 0
     - 46.28
     - 7.464
     - none
   * - N = 10
     - 0.04124
     - 0.1411
     - 42.19
     - 0
     - 46.40
     - 6.276
     - none
   * - pump up and dn swapped, N = 20
     - 22.40
     - 0.8151
     - 7816
     - 16
     - -395.1
     - 818.8
     - lock_typical, lock_corners, lock_settle, lock_phase, lock_late, lock_kick, model_agreement
   * - pump bias cut, N = 20
     - 0.05395
     - 0
     - 738.2
     - 0
     - 3.283
     - 105.4
     - lock_phase, model_agreement (and lock_kick at its 10 mV floor)

At N = 20 the preset is band 6 at 0.5863 V, as in the CI run of 9edf327, and the rest state from the top's own lines equals that of the former hand-written deck within 0.2 nV at every node (loop_preset.sp of commit 05a328f and of this run, run by hand on this run's files). At N = 10 the preset is band 20 at 0.5968 V (0.50001 GHz), and the loop's power is 1.560 mW against 1.952 mW at N = 20.

With the bias cut, the pump starts cut: its bias line rests at 1.143 V, near vdd, and vctrl moves by only 3.3 mV over the run. The phase error falls from the 1 ns step to 646 ps by the end of the run, 41 cycles later, so the frequency stays within 0.1 % throughout and the settling time is zero. The pump's leakage still moves vctrl by a few millivolts, against about 46 mV in a working loop, so the kick row's floor was raised from 1 mV, which this run passes, to 10 mV, which it fails. With that floor, lock_kick, lock_phase and model_agreement catch the fault.

.. list-table::
   :header-rows: 1

   * - run
     - time steps of the closed loop
     - CPU s of the closed loop
     - CPU s of the bench
     - wall time
   * - N = 20
     - 60,060
     - 1,538
     - 2,143
     - 38.8 min
   * - N = 10
     - 43,067
     - 1,205
     - 1,918
     - 31.7 min
   * - pump up and dn swapped
     - 62,927
     - 1,653
     - 2,172
     - 36.5 min
   * - pump bias cut
     - 60,141
     - 1,584
     - 2,153
     - 33.3 min

These runs shared two cores, two at a time, on a host that also ran other work, so their CPU seconds are well above a CI run's: the closed loop at N = 20 took 60,060 steps here against about 60,040 in the CI run of 9edf327, whose whole loop bench at typ took 1,146 CPU s.

Runs by hand on the current-fed ring
------------------------------------

These runs were made on commit 2f93c1f, whose loop bench holds cal high for 150 ns in its oscillator runs, while a CI run and other loop runs shared the host's 8 cores. The CI run's own loop figures at N = 20 are in the datasheet.

.. list-table::
   :header-rows: 1

   * - run
     - freq_error_pct
     - settle_us
     - phase_error_ps
     - late_count
     - vctrl_kick_mv
     - agreement_pct
     - result
   * - N = 20, slow
     - 0.05543
     - 0.1811
     - 61.91
     - 0
     - 48.55
     - 18.44
     - every lock row met; preset band 4 at 0.6034 V, 1.668 mW, 2,140 CPU s for the bench
   * - N = 10, slow
     - 0.07892
     - 0.1611
     - 64.71
     - 0
     - 47.59
     - 18.21
     - every lock row met; preset band 15 at 0.5383 V, 1.287 mW, 1,908 CPU s for the bench
   * - N = 10, fast
     - 
     - 
     - 
     - 
     - 
     - 
     - failed before the closed loop: an oscillator run of the preset passed its 5 minute time-out under the shared load
   * - N = 10, typ
     - 
     - 
     - 
     - 
     - 
     - 
     - not run on the current-fed ring; the run at typ above is on the starved ring

The same N = 20 run at slow before the 150 ns hold, in a signoff run of e075287, met every lock row but gave 57.59% of model agreement, since its ring started with the filtered gate some millivolts from where the fits' bypass leaves it (the failure notes have it).

