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

The divider divides every ratio at the ring's highest frequency at every crossing, up to 2.418 GHz at ff_wcs and 1.651 GHz at ss_bcs, where the bcs capacitors lighten the ring while the divider's devices are as slow as at the slow corner. A first run at ss_bcs, made with the output buffer before its cal gate and the same ring, divided no ratio. The prescaler's first flop stayed stuck from the first clock edge, its output never reaching vdd/2. The rerun differs only in the operating point that the run starts from, so the stuck state is a start-up case of the TSPC flop that no bench holds yet, and it stays open.

The prescaler bench found no operating point at ss_cold once the KLU solver was added for the typical corner, and none at the typical corner without it. Its supplies now start at zero and ramp up in 1 ns, which gives an operating point at every corner and crossing, and the row ``prescaler_divides_ss_cold`` holds the case.

The PFD's reset delay is closest to its limits at ff_wcs (155 ps against 150 ps) and at ss_bcs (290 ps against 300 ps). The pump's worst up and dn mismatch is 3.28% at ff_wcs, inside the 5% of the ``pump_mismatch`` row.

With cal toggled at ten phases, clk_out stays low under cal at every crossing. Its shortest pulse is 458 ps at ss_cold, against about 545 ps for its other pulses there, and it is above the 400 ps of ``outbuf_cal_no_runt``.

The oscillator is not in this table, because its bench runs at all four crossings in CI, through rows with at keys (``vco_fmin_ss_cold`` and the like). Its figures at the crossings are in the Oscillator section of the datasheet. The first-cut ring failed there: its slowest band ran at 0.61 GHz at 0.35 V at ff, 1.14 V and 125 C, because its beta-multiplier current rose from 6.5 uA cold to 16.6 uA hot. The redesigned ring keeps 15% margin at each end at every crossing.
