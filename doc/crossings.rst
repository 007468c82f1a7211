Corner crossings
================

The three corners of the project's configuration move the devices, the supply, the temperature and the passives together: typ is tt at 1.20 V and 27 C, slow is ss at 1.14 V and 125 C with wcs passives, and fast is ff at 1.26 V and -40 C with bcs passives. The specification's ranges also allow the crossings below, where one of these moves against the others. Each block's shortest bench is run once at each crossing, outside CI, by ``make crossings``. It writes every run under ``build/crossings/BENCH_CROSSING`` and the table under ``build/crossings/table.rst``.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - passives
     - run as
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - slow with temp=-40
   * - ff_hot
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - fast with vdd=1.14 and temp=125
   * - ss_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - slow with passives=bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - fast with passives=wcs

The passives setting is a parameter of the project's own benches. The bench replaces the resistor and capacitor sections of the corner's model header with those of the named corner, so the devices of one corner run against the passives of another.

The benches run from a copy of the configuration that keeps its corners, cells and benches but none of its rows, because a row with at keys of its own would add runs at other settings to every run of its bench. The rows that hold a crossing stay in the project's configuration and run in CI at their corner (``pfd_reset_delay_ss_cold``, ``divider_ratios_fhigh_ff_hot``, ``prescaler_divides_ss_cold`` and the like).

Results
-------

Every figure below comes from the schematic, with estimated wire loads, from one run of ``make crossings`` on commit a9375d0, in ``build/crossings/BENCH_CROSSING`` (``pfd_ss_cold`` for the first column of the pfd rows). A failed run is marked failed, and cpu_s is the CPU time of the run in seconds. The pump, divider_fhigh and mondiv figures follow the ring and the bias generator, so they are run again whenever either changes.

That run predates the drawn front end, so its divider_fhigh and prescaler figures are of the schematic cells with their estimated wire loads. In the CI run of commit 622c0e5, with the extracted front end, the crossing rows of divider_fhigh divide all 11 ratios at ss and -40 C (1.549 GHz), ss with bcs passives (1.651 GHz), ff, 1.14 V and 125 C (2.210 GHz) and ff with wcs passives (2.418 GHz), the monitor divides by 8 at each, and the prescaler divides by 2 at ss, 1.14 V and -40 C. The table was not run again.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - pfd
     - reset_delay_ps
     - 276.5
     - 199.4
     - 289.7
     - 155
   * - pfd
     - late_window_ns
     - 1.254
     - 0.9838
     - 1.144
     - 1.003
   * - pfd
     - late_big
     - 1
     - 1
     - 1
     - 1
   * - pfd
     - late_small
     - 0
     - 0
     - 0
     - 0
   * - pfd
     - late_dn
     - 1
     - 1
     - 1
     - 1
   * - pfd
     - late_missing
     - 1
     - 1
     - 1
     - 1
   * - pfd
     - cpu_s
     - 42
     - 40
     - 39
     - 38
   * - pump
     - mismatch_pct
     - 1.257
     - 2.391
     - 3.126
     - 3.275
   * - pump
     - icp_ua
     - 50.91
     - 70.71
     - 74.14
     - 50.94
   * - pump
     - up_low_ua
     - 51.01
     - 70.58
     - 74.61
     - 50.84
   * - pump
     - dn_low_ua
     - 50.37
     - 70.01
     - 72.32
     - 50.63
   * - pump
     - up_mid_ua
     - 50.92
     - 70.33
     - 74.47
     - 50.64
   * - pump
     - dn_mid_ua
     - 50.9
     - 71.09
     - 73.82
     - 51.24
   * - pump
     - up_high_ua
     - 50.39
     - 69.5
     - 73.66
     - 49.68
   * - pump
     - dn_high_ua
     - 51
     - 71.19
     - 73.95
     - 51.34
   * - pump
     - spur_dbc
     - -68.86
     - -69.44
     - -70.18
     - -69.66
   * - pump
     - offset_ps
     - 50.03
     - 41.72
     - 50.7
     - 29.7
   * - pump
     - cpu_s
     - 73
     - 73
     - 81
     - 78
   * - prescaler
     - saving_pct
     - 40.55
     - 42.22
     - 41.62
     - 41.75
   * - prescaler
     - div2_ok
     - 1
     - 1
     - 1
     - 1
   * - prescaler
     - cpu_s
     - 60
     - 53
     - 50
     - 49
   * - divider_fhigh
     - fhigh_ghz
     - 1.549
     - 2.21
     - 1.651
     - 2.418
   * - divider_fhigh
     - ratios_ok_fhigh
     - 11
     - 11
     - 11
     - 11
   * - divider_fhigh
     - mc_delay_ps
     - 170
     - 113.2
     - 174
     - 89.22
   * - divider_fhigh
     - period_ps
     - 645.4
     - 452.5
     - 605.6
     - 413.5
   * - divider_fhigh
     - cpu_s
     - 300
     - 286
     - 279
     - 286
   * - mondiv
     - fhigh_ghz
     - 1.549
     - 2.209
     - 1.649
     - 2.417
   * - mondiv
     - div8_ok_fhigh
     - 1
     - 1
     - 1
     - 1
   * - mondiv
     - div8_ok
     - 1
     - 1
     - 1
     - 1
   * - mondiv
     - cpu_s
     - 44
     - 44
     - 42
     - 49
   * - outbuf
     - clk_out_held_low
     - 1
     - 1
     - 1
     - 1
   * - outbuf
     - clk_out_min_pulse_ps
     - 458
     - 520
     - 522
     - 522
   * - outbuf
     - gated_int_period_ps
     - 999.6
     - 1000
     - 999.5
     - 1000
   * - outbuf
     - duty_out_pct
     - 54.6
     - 52.4
     - 53.38
     - 52.4
   * - outbuf
     - duty_int_pct
     - 51.53
     - 50.8
     - 50.2
     - 51.2
   * - outbuf
     - duty_int_2g_pct
     - 46.76
     - 51.2
     - 49.15
     - 52
   * - outbuf
     - power_uw
     - 503.7
     - 536.5
     - 504.5
     - 642
   * - outbuf
     - cpu_s
     - 133
     - 130
     - 130
     - 128

Findings
--------

The divider divides every ratio at the ring's highest frequency at every crossing, up to 2.418 GHz at ff_wcs and 1.651 GHz at ss_bcs, where the bcs capacitors lighten the ring while the divider's devices are as slow as at the slow corner. A first run at ss_bcs, made with the output buffer before its cal gate and the same ring, divided no ratio. The prescaler's first flop stayed stuck from the first clock edge, its output never reaching vdd/2. The rerun differs only in the operating point that the run starts from, and the Start-up section below shows that this was a state the circuit can hold, now removed by a keeper on mc and held by the divider_start rows.

The prescaler bench found no operating point at ss_cold once the KLU solver was added for the typical corner, and none at the typical corner without it. Its supplies now start at zero and ramp up in 1 ns, which gives an operating point at every corner and crossing, and the row ``prescaler_divides_ss_cold`` holds the case.

The PFD's reset delay is closest to its limits at ff_wcs (155 ps against 150 ps) and at ss_bcs (290 ps against 300 ps). The pump's worst up and dn mismatch is 3.28% at ff_wcs, inside the 5% of the ``pump_mismatch`` row.

With cal toggled at ten phases, clk_out stays low under cal at every crossing. Its shortest pulse is 458 ps at ss_cold, against about 545 ps for its other pulses there, and it is above the 400 ps of ``outbuf_cal_no_runt``.

The oscillator is not in this table, because its bench runs at all four crossings in CI, through rows with at keys (``vco_fmin_ss_cold`` and the like). Its figures at the crossings are in the Oscillator section of the datasheet. The first-cut ring failed there: its slowest band ran at 0.61 GHz at 0.35 V at ff, 1.14 V and 125 C, because its beta-multiplier current rose from 6.5 uA cold to 16.6 uA hot. The redesigned ring keeps 15% margin at each end at every crossing.

Start-up
--------

The divider's TSPC stages have no reset, so the divider must start from whatever state a supply ramp leaves. The bench ``divider_start`` ramps the supply from zero to vdd in 20 ns while a 1.1 GHz clock already runs from the bench supply, and divides by 10 and by 20. The divider and its ratio pins are on the ramped supply. The output buffer of ratio 10 is on it too, as on the chip, while that of ratio 20 stays on the bench supply, as in the ratio bench, so its divider sees a full clock from the start. The figure is the number of input periods from the end of the ramp to the first output edge after which every period is right, taken as the worst of the two ratios. A divider that never settles gets every input period of the run after the ramp (73). The rows ``divider_start``, ``divider_start_ss_cold`` and ``divider_start_ss_bcs`` hold the figure to 30 input periods.

The limit follows from the circuit. Once the supply and the clock are full, the prescaler takes a valid state and makes its first output edge within three input periods, and that edge clocks the mc flop. The counter's worst start is a count of 10, the largest that is not reloaded at once. It reaches its reload in ten more counts of two input periods, one of which can take three. The output flop rises at that reload, so the first right period starts at most 24 input periods after the end of the ramp. The other six periods allow for the ramped output buffer, whose self-biased input stage settles with the supply.

The prescaler can stop for good. mc is a dynamic node driven only by the mc flop, and that flop is clocked by the prescaler's own output, so mc floats while q is low. If the prescaler stops with q low and its second flop holding qb2 low while mc is near mid-supply, the half-on power-off feet (xn5f and xn6f) slow that flop so much that every rising clock edge pulls qb2 down again before y2 can fall. The first flop's next state nor(q1, q2) then stays low, q never rises and mc is never written again. The clock's coupling holds mc between 0.5 and 0.7 V in this state. With mc at either rail the state clears within a clock period, because mc high lets the second flop sample q1 and mc low powers it off with qb2 held high.

The divider_fhigh run at ss_bcs that divided no ratio had stopped in exactly this state, with mc between 0.55 and 0.63 V for its whole 1.28 us. It had started from ngspice's operating point with an earlier output buffer, whose clock grew over the first 3 to 5 ns, so the state is one that a clock starting on a powered divider can reach, and not an artefact of the operating point. Forced by ``.ic`` with the clock running, in two runs made by hand outside CI, the state held for 150 ns at slow and at ss_bcs with mc settled at 0.52 V.

The fix is a keeper on mc in counter_rest: a small inverter from mc (pmos 0.3/0.13 um, nmos 0.15/0.13 um) and a weak inverter back onto mc (pmos and nmos 0.15/0.5 um), which takes a floating mc to a rail. The mc stage overrides it, and the divider bench, run by hand with the keeper in ``build/divstart/fh``, measures 4.5 ps more mc delay at the fast corner (98.7 to 103.2 ps against the 377 ps input period at 2.649 GHz) and 6.9 ps more at the slow corner (189.8 to 196.7 ps against 655 ps at 1.527 GHz). With the keeper the divider still divides all 11 ratios at 1.1 GHz at slow and at the ring's highest frequency at fast, slow and ss_cold, and no starting level of mc from 0.2 to 0.9 V holds the forced state at any corner or crossing. The keeper is now in counter_rest, and the fault mc_keeper_missing, which leaves it out, must fail the divider_start row in every CI run.

The table gives the bench's figure for each ratio, from ``signoff sim`` runs of the bench with the extracted prescaler and first counter stage (``build/divstart/sim_CORNER`` for counter_rest before the keeper, ``build/divstart/sim_keeper_CORNER`` with it). The ff_hot and ff_wcs columns come from the same deck and script run by hand with the extracted netlists, in ``build/divstart/bench``. The bench takes 38 to 53 CPU s a point.

.. list-table::
   :header-rows: 1

   * - case
     - typ
     - slow
     - fast
     - ss_cold
     - ss_bcs
     - ff_hot
     - ff_wcs
   * - ratio 10, without the keeper
     - 2
     - 8
     - 1
     - never
     - 8
     - 4
     - 1
   * - ratio 20, without the keeper
     - 13
     - never
     - 13
     - 17
     - never
     - 13
     - 13
   * - ratio 10, with the keeper
     - 2
     - 8
     - 1
     - -1
     - 8
     - 4
     - 1
   * - ratio 20, with the keeper
     - 7
     - 9
     - 13
     - 17
     - 13
     - 13
     - 13

Other ramps, run by hand outside CI, agree with the table. With the output buffer on the ramped supply, ramps of 10, 20 and 50 ns stop the prescaler at ss_cold at 1.1 GHz, and so does a 20 ns ramp at the ring's highest frequency and at ratio 19, while ramps of 2 and 5 ns start. Every other corner and crossing starts at every ramp from 2 to 50 ns. With the keeper each of the cases that stopped starts.
