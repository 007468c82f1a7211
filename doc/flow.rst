Logic flow
==========

The logic (``rtl/*.sv``, top ``fanclk_logic``) is placed and routed by the kit's stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform. ``flow/run.sh`` calls ``make finish`` in ``$FLOW_HOME`` with ``flow/config.mk`` and sends every result, log and report into one work folder, which it empties first, so that each run redoes every step from synthesis. ``make flow`` runs it into ``build/flow/run``. The flow uses two threads. The flow's own ``make lvs`` is not used, because it fails as installed.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``flow/run.sh``
     - the flow script; its argument is the work folder
   * - ``flow/config.mk``
     - the ORFS configuration
   * - ``flow/fanclk_logic.sdc``
     - clocks, derates, port delays and crossings
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks on the cells' grid and the global router's layer adjustment
   * - ``flow/corner_slack.tcl``
     - hook after the final report that writes the worst paths of each corner

Settings
--------

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - SystemVerilog read by yosys's built-in read_slang
   * - ``CORNERS``
     - slow fast
     - the stock flow otherwise repairs one corner only
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - sg13g2_stdcell 1.08 V 125 C, 1.32 V -40 C
     - the platform's slow and fast Liberty
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - repair aims past zero, since the final extraction moves the slack
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 3014
     - synthesis aims at mon_clk, the faster clock
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.60
     - room for repair buffers and routing
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 also binds the clock tree
   * - ``MAKE_TRACKS``
     - pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - global routing keeps 30 % of each layer's tracks free for the detailed router
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are not clean once placed after detailed routing

Constraints
-----------

ref_clk is the 50 MHz reference (20 ns). mon_clk is the ring divided by 8, and during a band search it follows the ring to its highest frequency. The oscillator bench gives 2.654 GHz for band 0 with vctrl at vdd at the fast corner (fanclk datasheet, Oscillator), so mon_clk is constrained at 331.75 MHz (3.014 ns). Every mon_clk flop and the search counter are therefore timed at that frequency with both libraries. Cell and net delays are derated by 5 %, early 0.95 and late 1.05. Inputs are driven by sg13g2_buf_4. Outputs carry 10 fF, and the outputs to the analog top 20 fF.

.. list-table::
   :header-rows: 1

   * - ports
     - clock and edge
     - delay max / min, ns
     - reason
   * - address, write_data, write_enable, read_enable
     - ref_clk rise
     - 10.0 / 0.5
     - the host keeps half the period for its own logic and wire
   * - read_data
     - ref_clk rise
     - 10.0 / 0.0
     - sampled on the next rising edge after half the period
   * - en, cal, band, p, s, mon_en, duty_en, duty_pol, duty_code
     - ref_clk rise
     - 2.0 / 0.0
     - settled before the rising edge where the divider reloads in lock
   * - duty_cmp
     - ref_clk fall
     - 2.0 / 0.0
     - launched by the comparator on the falling edge, valid 2 ns later, sampled on the rising edge
   * - late
     - ref_clk rise
     - 1.3 / 0.0
     - follows ref by the PFD's late window, then synchronised
   * - reset_n
     - ref_clk rise
     - 2.0 / 0.0
     - asynchronous, released through a reset synchroniser in each domain

The duty-cycle monitor's ports are looked up by name and constrained only where they exist, so the file also serves logic without them.

The two clocks are asynchronous, and the crossings are bounded rather than cut. Only the Gray counts of the two mon_clk counters cross from mon_clk to ref_clk (20 bits), each into the first stage of a two-flop synchroniser. Each bit is held to one mon_clk period (set_max_delay 3.014 ns with -ignore_clock_latency), so that a sample taken while the count moves is off by one count at most. late and reset_n reach only the first stages of their synchronisers and are held to 5 ns. Hold checks are dropped on these paths only (set_false_path -hold). No clock group or full false path is used, so a new path between the domains is timed between the nearest edges of the two clocks and shows up in the slack.

Reports
-------

``python3 -m measure.flow`` is the bench flow of signoff/fanclk.toml. It runs the flow script in its own run folder and reads the flow's reports. It fails when the flow fails or runs past 40 minutes, and when a report is missing or cannot be read.

.. list-table::
   :header-rows: 1

   * - figure
     - source
   * - route_violations
     - the route log's last count of detailed route violations, which must equal the entries of ``5_route_drc.rpt``
   * - antenna_violations
     - the route log's last count of nets with antenna violations, which must equal the nets listed in ``drt_antennas.log``
   * - setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
     - ``6_corner_slack.rpt``, the worst path of every path group at each corner after the final extraction; each path must be of its section's corner and check
   * - setup_warnings
     - warnings of ``check_setup -verbose`` after the final extraction (``6_check_setup.rpt``), such as a port without a delay or an unconstrained endpoint
   * - cells, area_um2
     - the cell type report and design area of the final report's log, fill cells excluded
   * - cpu_s
     - CPU seconds of the whole flow, every child process included

The stock final report gives slack over both corners together, so ``flow/corner_slack.tcl`` writes the worst paths of each corner, and the warnings of check_setup, into reports of their own. Both corners see the same parasitics, from the flow's one extraction. An empty DRC, antenna or check_setup report is the flow's way of reporting none, so the first two are read together with the counts in the route log.

Results
-------

The figures below come from the flow bench (``signoff sim signoff/fanclk.toml flow --out build/flow/sim``, run folder ``build/flow/sim/spec/flow/typ``) on the routed layout of the logic with the duty-cycle monitor, timed with the kit's Liberty and the extracted parasitics. They are not a transistor simulation. The run took 511 CPU seconds and 5.5 minutes, of which the detailed routing step took 3.8 minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - worst path or parts
   * - route_violations
     - 0
     -
   * - antenna_violations
     - 0
     -
   * - setup_slack_slow_ns
     - 0.948
     - monitor counter, binary[2] to binary[10] on mon_clk
   * - hold_slack_slow_ns
     - 0.229
     - search counter synchroniser, stage[8] to q[8] on ref_clk
   * - setup_slack_fast_ns
     - 2.198
     - monitor counter, binary[2] to binary[10] on mon_clk
   * - hold_slack_fast_ns
     - 0.090
     - search counter synchroniser, stage[8] to q[8] on ref_clk
   * - setup_warnings
     - 0
     -
   * - cells
     - 2,795
     - 379 flops, 71 clock buffers, 214 repair buffers
   * - area_um2
     - 45,226
     - 42 % of the core
   * - cpu_s
     - 511
     -

The largest Gray bit delay is 0.38 ns against the 3.014 ns bound at the slow corner, and duty_cmp reaches its last flop with 4.12 ns of setup slack at the slow corner.
