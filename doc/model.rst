Loop model
==========

The loop model is a set of real-number SystemVerilog block models in ``model/``, one module a file, that Icarus runs with ``iverilog -g2012``. It stands in for the analog top around the real logic, for cold start, band search, relock and the monitor, and it runs from parameters fitted to the transistor blocks at the corner being judged. The time unit is 1 ns with a resolution of 1 fs.

Top
---

``fanclk_model`` has the ports of the analog top ``fanclk`` less its supplies, in the same order. ``ref`` is a keyword of SystemVerilog, so that port is named ``ref_clk``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - model
   * - ref_clk
     - input
     - reference clock at the PFD
   * - en
     - input
     - bias enable; while it is low the ring stops and the pump is off
   * - cal
     - input
     - pump off, vctrl pulled to vmid, ring run at vmid, clk_out held low
   * - band[4:0]
     - input
     - band code, 0 the fastest
   * - p[3:0], s
     - input
     - divider ratio N = 2P + S, loaded at each divided edge
   * - mon_en
     - input
     - enables the divide-by-8
   * - clk_out
     - output
     - ring edges while cal is low, switched only while the ring is low, so no runt pulse
   * - mon_clk
     - output
     - ring divided by 8
   * - late
     - output
     - late flag of the PFD

The instances are ``pfd`` (``fanclk_pfd``), ``pump`` (``fanclk_pump``, pump and filter), ``vco`` (``fanclk_vco``), ``divider`` (``fanclk_divider``) and ``mondiv`` (``fanclk_mondiv``). A testbench may read and set these names hierarchically:

.. list-table::
   :header-rows: 1

   * - name
     - use
   * - ``fanclk_model.vctrl``
     - control voltage in volts, refreshed at every pump event and every 1 ns
   * - ``fanclk_model.vco.scale``
     - real, 1.0 by default, multiplies the ring frequency from the moment it is written
   * - ``fanclk_model.supply``
     - analog supply in volts, the parameter file's vdd at the start; only the ring follows it
   * - ``fanclk_model.vco.pushing_per_v``
     - real, 0 by default, the ring's fractional change of frequency per volt of supply
   * - ``fanclk_model.pump.preset(v)``
     - task that sets vctrl and the voltage on C1 to v
   * - ``fanclk_model.ring``, ``fanclk_model.div``
     - ring output (clk_int) and divided clock at the PFD
   * - ``fanclk_model.vco.edges``
     - count of ring edges, rising and falling

Parameters
----------

Every block reads its parameters from an instance of ``fanclk_params``, which includes one parameter file. A testbench selects a fitted file with ``-DFANCLK_PARAMS='"path"'`` on the iverilog command line, and must give ``-I model``. Without the define, ``model/fanclk_nominal.svh`` is read, which holds the first-cut design values and serves the logic bench. A missing file stops the compilation.

The file is a list of SystemVerilog declarations with initial values, in SI units, in the order below. Its first line names its generator, ``measure/fit.py``, and the corner. The table sizes are fixed: 32 bands, 9 oscillator levels and 25 pump levels.

.. list-table::
   :header-rows: 1

   * - declaration
     - contents
   * - ``string corner``
     - corner name, or ``nominal``
   * - ``real vdd``, ``real vmid``
     - supply, and the bias generator's vmid
   * - ``real window_low``, ``real window_high``
     - control window, 0.35 V to vdd - 0.35 V
   * - ``real osc_v [0:8]``
     - oscillator levels: 0.1 V, seven levels evenly across the window, vdd - 0.1 V
   * - ``real osc_hz [0:31][0:8]``
     - clk_int frequency of each band at each level, Hz
   * - ``real pump_v [0:24]``
     - pump levels, 0 to vdd
   * - ``real pump_up_a [0:24]``, ``real pump_dn_a [0:24]``
     - up and dn current magnitudes, A
   * - ``real cal_ohm``
     - resistance that holds vctrl at vmid while cal is high
   * - ``real r_ohm``, ``real c1_f``, ``real c2_f``
     - filter resistor, integrating and ripple capacitors
   * - ``real c_load_f``
     - further capacitance on vctrl: pump output, oscillator input and wiring
   * - ``real pfd_delay_s``
     - input edge to up or dn
   * - ``real pfd_reset_s``
     - up and dn pulse width at zero phase error
   * - ``real late_up_s``, ``real late_dn_s``
     - phase error above which late is set, with up or with dn leading
   * - ``real divider_delay_s``
     - ring edge to divided edge

PFD
---

A rising edge of ref_clk sets the up state and a rising edge of div sets the dn state, unless the state is already set. When both are set, both clear ``pfd_reset_s`` later. up and dn follow their states after ``pfd_delay_s``. When a comparison ends, late takes the value of

.. math::

   |t_\mathrm{ref} - t_\mathrm{div}| > t_\mathrm{late}

where the two times are those of the edges that set the states, and :math:`t_\mathrm{late}` is ``late_up_s`` when ref came first and ``late_dn_s`` when div came first. late also changes ``pfd_delay_s`` after the comparison ends.

Pump and filter
---------------

vctrl (:math:`v_2`) is the voltage on :math:`C_2 + C_\mathrm{load}`, and :math:`v_1` the voltage on :math:`C_1` behind :math:`R`:

.. math::

   (C_2 + C_\mathrm{load}) \dot v_2 = i + g (v_\mathrm{mid} - v_2) - (v_2 - v_1)/R, \qquad
   C_1 \dot v_1 = (v_2 - v_1)/R

With cal low, :math:`g = 0` and :math:`i = I_\mathrm{up}(v_2)\,\mathrm{up} - I_\mathrm{dn}(v_2)\,\mathrm{dn}`, with both currents interpolated linearly in the pump table and held at its end values beyond it. With cal high, :math:`i = 0` and :math:`g = 1/R_\mathrm{cal}`. With en low, both are zero. The currents are evaluated at every change of up, dn, cal or en, and every 50 ps while up or dn is high, and are held in between.

Between events :math:`i` and :math:`g` are constant and the equations are solved exactly. With :math:`g = 0`, the charge :math:`Q = C_2' v_2 + C_1 v_1` (with :math:`C_2' = C_2 + C_\mathrm{load}`) and the difference :math:`d = v_2 - v_1` give

.. math::

   Q(t) = Q_0 + i t, \qquad d(t) = d_\infty + (d_0 - d_\infty) e^{-t/\tau}, \qquad
   \tau = \frac{R C_1 C_2'}{C_1 + C_2'}, \qquad d_\infty = \frac{i \tau}{C_2'}

   v_2 = \frac{Q + C_1 d}{C_1 + C_2'}, \qquad v_1 = \frac{Q - C_2' d}{C_1 + C_2'}

With :math:`g > 0` both states relax to :math:`v_\infty = v_\mathrm{mid} + i/g` along the two eigenvalues :math:`\lambda_{1,2}` of the system matrix :math:`A`, and with :math:`y = (v_2, v_1) - v_\infty`

.. math::

   y(t) = \frac{(A - \lambda_2) y_0}{\lambda_1 - \lambda_2} e^{\lambda_1 t} + \frac{(\lambda_1 - A) y_0}{\lambda_1 - \lambda_2} e^{\lambda_2 t}

In both cases vctrl takes the form :math:`a + b t + c_1 e^{-k_1 t} + c_2 e^{-k_2 t}` from the start of the segment, and these coefficients pass to the oscillator with every new segment.

Oscillator
----------

The frequency of band :math:`b` is

.. math::

   f = s \, \big(1 + k (V_s - V_\mathrm{dd})\big) \, F_b(v), \qquad v = v_2 \text{ (cal low) or } v_\mathrm{mid} \text{ (cal high)}

where :math:`F_b` is linear in :math:`v` between the levels of the band's table and beyond its ends, :math:`s` is ``scale``, :math:`k` is ``pushing_per_v``, :math:`V_s` is ``supply`` and :math:`V_\mathrm{dd}` is the parameter file's vdd, at which the table was fitted. The ring toggles each time its phase advances by half a cycle:

.. math::

   \int_{t_k}^{t_{k+1}} f\big(v(t)\big)\, dt = \tfrac{1}{2}

The integral over a span is taken as the span times :math:`f(\bar v)`, where :math:`\bar v` is the exact mean of the segment's vctrl over the span, which is exact where :math:`F_b` is linear over the values of vctrl in it. The next edge time comes from four fixed-point steps on that mean, and a change of segment, band, cal, en, scale, supply or pushing first adds the phase gained so far and then solves for the rest of the half cycle. The phase left over at each edge is carried on, so rounding to the 1 fs resolution does not accumulate.

Dividers
--------

The feedback divider counts rising ring edges. At its N-th edge the divided clock rises ``divider_delay_s`` later, and N = 2P + S is loaded from p and s at that edge, as the transistor counter loads at its reload. The divided clock falls after N/2 further edges. The monitor divider toggles mon_clk every fourth rising ring edge while mon_en is high and is cleared while it is low. mon_clk and clk_out have no delay of their own.

Assertions
----------

Each block reports an unknown input while it is in use with ``$error``, and the model checks that vctrl stays within 50 mV of the rails, that up and dn are never high together for more than twice the reset delay, that the ring's phase at each edge is within 1% of a half cycle, that a loaded ratio has P from 5 to 10, and that each mon_clk period holds eight ring periods. A bench counts any ``ERROR`` line as a failure.

Fit
---

``measure/fit.py`` fits every parameter from transistor runs at the corner being judged, through the corner's model header and netlist, in the decks ``benches/model_*.sp``. Each deck includes ``model_corner.spice`` (models, leaf netlist, the divider and the analog top, and ``benches/drivers.spice``) and, where it needs one, a values file with its sources and its step and stop times, both written by the script in the run folder. The runs follow one another, each with one thread.

.. list-table::
   :header-rows: 1

   * - parameters
     - deck
     - run
   * - vmid, pump tables, cal_ohm
     - ``model_pump.sp``
     - bias and pump, vctrl forced by a source. The operating point gives vmid. dc sweeps from 0 V to vdd in 25 steps give the up and dn currents, and a sweep of 0.1 V about vmid with cal high gives cal_ohm from its slope.
   * - r_ohm, c1_f, c2_f, c_load_f
     - ``model_filter.sp``
     - ac from 10 kHz to 200 MHz. The filter cell alone gives R, C1 and C2 from its admittance, which must match the fitted network within 2% at every point. The vctrl node without the filter (pump off, oscillator input, wire estimate) gives c_load_f at 10 MHz.
   * - pfd_delay_s, pfd_reset_s, late_up_s, late_dn_s
     - ``model_pfd.sp``
     - PFD driving the pump, inputs through ``bench_buffer``, 20 ns comparisons. Two comparisons at zero error give the delay and the reset width. Errors of 0.5 to 2.0 ns in 0.3 ns steps on both sides bracket each late window, and a second run with five errors inside each bracket sets it to within 25 ps.
   * - osc_hz
     - ``model_vco.sp``
     - bias, oscillator and output buffer with 200 fF on clk_out and 30 fF on clk_int, vctrl through 100 ohm (C2 at the ring frequency), band bits through 1 kohm. The frequency is read on the ring node, and clk_int must give the same count of edges. A probe run at the four corners of the band and level ranges (two points when one band is fitted) sets each level's hold time and each run's time step (60 steps a cycle at its fastest point). Each level is measured only after the settling of its change, over one period, or over two windows of two periods at a band's first level, which must agree within 0.03%.
   * - divider_delay_s
     - ``model_divider.sp``
     - bias, oscillator, output buffer, divider and monitor divider at ratio 10 with the ring near 1 GHz and a 20 ps step. The delay runs from a clk_int edge through the prescaler edge that it causes to the divided edge, and each divided period must hold 10 clk_int periods. The divided edge comes from the counter's last stage at every ratio, so the shortest ratio serves.

Bands 0, 4, 8 and so on to 28, and band 31, are measured at all nine levels, and every other band that the bench's cases can reach is measured at vmid, so the band search sees each band that it tries as measured. The model bench asks for ratios 10 to 20, and a band is left out when the probe puts its vmid frequency more than 25% outside 0.5 to 1.0 GHz. Its vmid frequency is then interpolated in log frequency between the measured bands on either side, and the bench fails if the logic drives it in any case (the event log names every band). The other bands take the shape :math:`\ln F(v) - \ln F(v_\mathrm{mid})` of the two profiled bands that bracket them in :math:`\ln F(v_\mathrm{mid})`, interpolated in that quantity. One run of the fit at the typical corner with every band profiled, made on the schematic outside CI while the fit was written, agreed with the filled table within 0.5% inside the window and within 0.75% at 0.1 V. It took 164 CPU seconds against 66.

Settling
~~~~~~~~

An off plate of the band bank is pulled up by a weak device, so after a band change the ring settles for as long as the plates that the change releases take to charge. A start from the operating point counts every off plate as released. The band code counts plate units (band 0 has all 31 off), and the wait after a change grows with the units that it releases:

.. list-table::
   :header-rows: 1

   * - plate units released
     - 0 or 1
     - 2 or 3
     - 4 to 7
     - 8 to 15
     - 16 to 31
   * - wait, ns
     - 6
     - 8
     - 16
     - 29
     - 54

These waits take the ring to 0.03% of its final frequency at the slow corner, where the pull-up is weakest, and were read from runs of the ring alone at that corner. The bands are measured eight to a run in rising code. Within a run a change releases at most three units (3 to 4, 11 to 12 and so on), and every second change only adds the smallest plate, so the long waits come only at each run's start. A step of vctrl settles through the control input's own nodes, with a time constant near 0.6 ns, and waits 2 ns and 4 ns a volt. A profiled band starts at vmid, climbs to the top level, steps from there to the bottom level and climbs back to vmid. Its table takes the second vmid, and the first must agree with it within 0.03%, or the fit fails. The model bench prints the difference for each profiled band.

A fit at the slow corner was compared, outside CI, with one that waited 100 ns after every band change, 6 ns and 6 ns a volt after every step of vctrl and read two periods a level. The measured points agreed within 0.01% at vmid and inside the window, and within 0.05% at 0.1 V and vdd - 0.1 V, where the fit that waited 40 ns after each band change and read clk_int differed by up to 0.3%.

The frequency is read on the ring node rather than on clk_int. The output buffer's input biases itself through its coupling capacitor for some 10 ns after every start or band change, and moves the clk_int edges meanwhile, so a period read on clk_int can be several percent wrong early in a run while the ring's own period is already close to its final value.

Supply pushing
~~~~~~~~~~~~~~

The ring's pushing is fitted by the model bench itself rather than by ``fit_blocks``, because the loop and noise benches do not use it. ``measure.fit.supply_pushing`` runs ``benches/model_supply.sp`` twice side by side. The deck holds the bias, oscillator and output buffer of ``model_vco.sp`` with the same loads, at the band and vctrl preset for 1.0 GHz with cal low. One run puts the ring's supply at the corner's vdd and the other 60 mV lower, while the enable and band levels stay on vdd, as the logic's do. Each run waits for the start and for the release of every off plate, as the drift runs do, and reads the ring node over its last two periods, which must agree with the two before them within 0.03%. The hold times and the time step follow the ring's period at vdd in the fitted table. The pushing is

.. math::

   k = \frac{f(V_\mathrm{dd}) - f(V_\mathrm{dd} - 60\ \mathrm{mV})}{60\ \mathrm{mV} \cdot f(V_\mathrm{dd})}

so the model's oscillator gives both measured frequencies where the table gives the first. The bench fails when the run at vdd differs from the fitted table by more than 2%, since the two decks would then measure different rings. The bias generator is inside the runs, so its share of the ring's change is in :math:`k`.

Loop transfer
-------------

``measure/transfer.py`` gives the loop's transfer functions from the same parameters. The open-loop gain is

.. math::

   G(s) = \frac{I_\mathrm{cp}\, Z(s)\, K_\mathrm{vco}}{N s}\, e^{-s (T/2 + t_\mathrm{pfd} + t_\mathrm{div})}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2') (1 + s R C_1 C_2' / (C_1 + C_2'))}

with :math:`K_\mathrm{vco}` in Hz/V, :math:`T` the reference period, :math:`I_\mathrm{cp}` the mean of the up and dn currents at vctrl, and :math:`K_\mathrm{vco} = (d \ln F_b / dv) \cdot N \cdot 50\ \mathrm{MHz}`. The phase margin at a ratio is the least over every band and over both ends of every table segment inside the control window, taken with that segment's slope, which are the extremes of :math:`K_\mathrm{vco}/f` for a table that is linear between its points. :math:`K_\mathrm{vco}/N` does not depend on N, so the margins at ratios 10 and 20 are equal. The closed-loop transfers for the noise budget are :math:`NG/(1+G)` from reference or divider phase, :math:`2\pi K_\mathrm{vco} Z / (s (1+G))` from pump current, the same with :math:`C_1 / (C_1 + C_2' + s R C_1 C_2')` in place of :math:`Z` from a voltage in series with R, and :math:`1/(1+G)` from the oscillator's own phase.

Phase step
----------

``measure.model.phase_step`` runs ``model/tb_phase_step.sv`` from the transistor loop's preset: the band and ratio are applied, both filter voltages are set to the preset vctrl, the PFD and pump are idle, and the ring starts at phase zero. The reference's first edge follows the first divided edge by the phase step. The returned edge times are moved so that the first divided edge falls where the transistor loop's did. A fit with fewer than 32 bands is written with each missing band copied from its nearest fitted band, which serves a run that stays in one band.

Supply
------

Only the ring follows ``supply`` in the model. A drop of the supply also moves the pump currents, the PFD and divider delays, vmid and the top of the control window. These are left out because each is small beside the ring's own pushing:

- The pump's sources are held by its replica amplifier, so their headroom matters little, and the up source sees a supply drop as a rise of vctrl. In the typical fit the up current at 0.645 V, 60 mV above the lock point, differs from that at 0.585 V by 0.17%. A mismatch of that size moves the static phase offset by about 0.2% of the 214 ps reset width, under 1 ps. A change of the bias current moves the up and dn currents alike, which changes the loop gain but not the frequency step that the drop makes.
- The PFD's delay applies to the reference and to the divided edge alike, so its change cancels in the phase error. The divider's delay (506 ps in the typical fit) lengthens once. For a static gate that slows by about 5% for 60 mV this is a single phase step near 25 ps, an estimate, against the 0.85 ns late window.
- vmid matters only while cal is high, and the loop stays closed through the drop. The top of the window falls with the supply, but the lock point after the drop stays well inside it (0.673 V against 0.79 V in the typical run below).

The transistor loop through the same drop (Transistor supply drop, below) holds all of these and serves as the check.

Model bench
-----------

``python3 -m measure.model`` is the bench model. It fits the blocks, writes ``fanclk_params.svh`` into its run folder, computes the phase margins, measures the ring's drift from -40 to 125 C at the band preset for 1.0 GHz with cal high (two runs of ``model_vco.sp`` with the header's temperature changed) and the ring's pushing (Supply pushing, above), and then runs ``model/tb_model_bench.sv`` and ``model/tb_supply_drop.sv`` side by side, each with the logic in ``rtl/`` and ``tb/system.sv``. Each testbench writes an event log, and the script computes every figure from them.

.. list-table::
   :header-rows: 1

   * - figure
     - case
   * - relock_16_20_us
     - cold start at 16 with auto_recal set, which fills all eleven entries, then the first step to 20
   * - monitor_error_pct
     - mon_en set, each ratio from 10 to 20 written in turn; after lock, the count of a window that starts and ends in lock is read, and compared with the ring edges over the same window
   * - relock_10_20_us
     - locked at 10, the table flushed, then a step to 20, which searches
   * - dr3_failures
     - for ratios 10 and 20, the ring scaled so that the target lies at 16 points evenly inside the step between the band at or above the target at vmid and the next slower band (at :math:`(k + 1/2)/16` of that step in log frequency, k from 0 to 15); each case flushes the table and writes the ratio with auto_recal clear
   * - relock_drift_us
     - a fresh cold start at 16 with auto_recal set, the ring's scale ramped by the measured drift in 0.2% steps every 10 reference cycles, then a step to 20 on the table filled before the ramp; once with the drift and once with its inverse, and the worse is printed
   * - relock_far_edge_us
     - a table step from 16 to 20 with auto_recal set that starts at one edge of the control window, with the lock point in band 20's entry 1% inside the band's frequency at the other edge, in the band and at the edge with the least loop gain (below)
   * - drift_unlocked_cycles
     - reference cycles with lock low during the worse drift ramp and the 100 cycles of settling after it
   * - drift_hangs
     - drift cases after which the loop does not hold lock with busy low within 4000 reference cycles (80 us) of the step to 20
   * - drift_recovery_us, drift_searches
     - the longer of the two drift cases' times from the step to lock with busy low (the relock time where the case relocked), and the most searches begun in that time (a refill is eleven)
   * - supply_drop_failures
     - ``tb_supply_drop``: a normal start straight to ratio 20, 150 reference cycles after lock, then ``supply`` falls by 60 mV in 100 equal steps over 100 ns, with the fitted pushing, and stays down for 300 cycles; one count if the lock flag drops between the start of the fall and the end, and one if STATUS reads lol set at the end
   * - supply_drop_phase_ns, supply_drop_late, supply_drop_late_run
     - the largest reference-to-divider skew, the reference edges at which late is high, and the most of them in a row (the logic drops lock at four), from the start of the fall to the end, or to the rise of cal where the logic opens the loop
   * - supply_drop_settle_us
     - from the start of the fall to the end of the last divided period more than 0.1% from 50 MHz, printed only when the loop stayed closed and the periods after it hold to the end

A relock time runs from the reference edge at which the RATIO write takes effect to the later of two moments: the end of the last divided period whose frequency is more than 0.1% from 50 MHz, and the assertion of lock. Both must hold to the end of the case, at least 1 us later, or the case has not relocked, and its figure is then the length of the case (8 us, or 12 us for relock_10_20). A dr3 case fails if no search began after its write, if it has not relocked in 8 us, or if any vctrl sample from the relock to the end of the case lies outside the control window. The bench fails unless exactly 16 dr3 cases ran at each of the two ratios. The monitor reads :math:`\mathrm{count} \cdot 8 \cdot 50\ \mathrm{MHz} / 256`.

The drift is the ring's frequency at 125 C over that at -40 C, measured in the same run on the corner's own oscillator, in the band that the preset gives for 1.0 GHz, with cal high so that the ring runs at the bias generator's vmid at each temperature. drift_pct is that ratio less one, in percent, which is the staleness of a table filled cold and used hot. The oscillator bench's drift_pct divides the same change by the frequency at the corner's temperature instead, so the two figures differ. A drift case takes the length of its run as its figure, whatever its relock, when lock drops during the ramp and its settling, lock is not held at the step, or vctrl leaves the control window in that time, because the drift has then left the pull range at ratio 16 and a refill that follows a loss replaces the stale table. A relock after which vctrl leaves the window fails in the same way, as a dr3 case does. Such a case must still end in lock, by a refill if need be, which drift_hangs counts.

The far-edge case answers the review's case CR-4, in which a table step starts from ratio 16's lock point near one edge of the window while band 20's entry puts the lock point near the other, where the loop gain is least. Its candidates are the band that the search keeps for ratio 20 at vmid and its two neighbours. For each candidate and each edge the lock point is placed where the band's frequency lies 1% inside its frequency at that edge, and the case takes the candidate and edge whose loop gain there (:math:`I_\mathrm{cp} \cdot K_\mathrm{vco}/f`) is least. The testbench flushes the table, searches 16 at the fitted frequencies and 20 at the scale that puts the chosen band's vmid frequency on 1.0 GHz, so that the search keeps that band, and settles at 16. When the step's new band arrives, it sets the scale that puts the lock point at 1.0 GHz and presets both filter voltages to the other edge of the window. The script checks that the case started in the chosen band from that edge, and the figure is taken as for relock_drift_us, vctrl inside the window included. The bench prints the band, the lock point with its Kvco/f and Icp, and the scale.

The supply drop runs with auto_recal clear, so that the loop stays closed after a loss of lock and its whole response is seen. A loss sets lol either way. The script checks that the supply fell by 60 mV, that the testbench used the fitted pushing, and that the case ran at least 5 us after the start of the fall, and it checks the bands that the testbench drove as it does those of the scenarios.

The bench also prints the fitted figures icp_ua (at vmid), kvco_min_per_v and kvco_max_per_v (over every band and the window, as the phase margin takes them), r_kohm, c1_pf, c2_pf, bandwidth_n10_mhz and bandwidth_n20_mhz (crossover at the band and vctrl preset for each ratio), pfd_reset_ps, late_window_ns, divider_delay_ps, drift_pct, pushing_pct_per_v (the pushing in percent per volt) and cpu_s. Its log gives the CPU seconds at the end of each stage and each block fit's simulator seconds.

Transistor supply drop
----------------------

``make supply_drop CORNER=typ`` runs the same drop on the whole transistor loop, outside CI. ``measure/supply.py`` writes a configuration that holds the corners and cells of ``signoff/fanclk.toml`` and the script itself as its one bench, without rows, and runs it with ``signoff sim``. The loop is preset at N = 20 as the loop bench presets it, with the band and vctrl found on the corner's own oscillator, the running ring, the PFD and pump at rest and the first divided edge. The reference then reaches the PFD on the divided edges from that first one on, so the loop starts without a phase step. It runs ``benches/loop.sp`` with the loop's supply falling linearly by 60 mV over 100 ns from 0.4 us after the first divided edge and staying down for 1.3 us after the start of the fall. The reference buffer and the control levels stay on vdd.

Skews, late and the divided periods are taken as the loop bench takes them, and the figures are printed with the prefix ``supply_drop_``. The bench fails when late was high in the 16 comparisons before the drop or a divided period there was more than 0.1% from 50 MHz, and when the periods after the drop are not back within 0.1% for at least 16 periods before the end.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - phase_before_ps, late_before, error_before_pct
     - largest skew, comparisons with late high and largest period error over the 16 cycles before the drop
   * - phase_ns, late, late_run
     - largest skew, comparisons with late high and the most of them in a row, from the start of the fall to the end
   * - settle_us
     - from the start of the fall to the end of the last divided period more than 0.1% from 50 MHz
   * - phase_end_ps
     - largest skew over the last 10 cycles
   * - vctrl_before_v, vctrl_end_v, supply_high_v, supply_low_v
     - vctrl and the supply at the start of the fall and at the end of the run

The transistor loop has no logic, so late_run is set against the four comparisons in a row at which the logic drops lock.

Results
~~~~~~~

The model figures come from the model bench at each corner in the CI run of 225f4c2 (model, fitted on the schematic with the extracted ring and front end). The drop holds lock at typ and fast and loses it at slow, where the fixed source and its cascode have under 0.3 V below 1.14 V and the pushing from 1.14 to 1.08 V is nearly twice that over the supply range (17.6%/V in the oscillator bench's row). The row supply_drop_lock is on the pending list at slow, with its attempts in runs/attempts/supply_drop_lock.md. On the schematic ring of e075287 the same cases gave +9.82, +35.43 and +5.95% per volt, 0.353, 1.388 and 0.204 ns of skew, and 13 late comparisons in a row at slow.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - pushing at the preset for 1.0 GHz, vdd - 60 mV to vdd
     - +9.62% per volt (band 3)
     - +32.38% per volt (band 1)
     - +5.22% per volt (band 6)
   * - supply_drop_failures
     - 0
     - 2
     - 0
   * - largest skew
     - 0.332 ns
     - 1.209 ns
     - 0.177 ns
   * - comparisons with late high, most in a row
     - 0, 0
     - 9, 9
     - 0, 0
   * - divided periods back within 0.1%
     - 0.16 us
     - 0.70 us
     - 0.12 us

On the starved ring that came before, whose stages ran from vdd, the same cases pushed +87.3, +110.7 and +61.4% per volt and lost lock at every corner, with 2.886, 4.277 and 1.838 ns of skew and 24, 33 and 17 late comparisons in a row.

At the typical corner the transistor figures come from ``make supply_drop CORNER=typ`` (schematic with the extracted front end) on the schematic ring of e075287, whose loop preset did not yet hold cal high in its oscillator runs, so its ring started with the filtered gate some millivolts from where the bypass settles it and was still drifting back through the run. The transistors hold lock through the drop. The model column is that commit's model bench, on the schematic ring.

.. list-table::
   :header-rows: 1

   * - figure at typ
     - model
     - transistors
   * - largest skew after the drop
     - 0.353 ns
     - 0.669 ns
   * - comparisons with late high, most in a row
     - 0, 0
     - 0, 0
   * - divided periods back within 0.1% after the start of the fall
     - 0.16 us
     - 0.54 us
   * - vctrl before the drop, and at the end
     - not printed by the model bench
     - 0.6087 V, 0.6248 V (1.3 us later, skew 10.9 ps)
   * - lock
     - held, lol clear
     - no late comparison

The transistor run took 117,260 accepted steps and 2,283 CPU seconds, and the whole bench 2,589 CPU seconds with the preset.
