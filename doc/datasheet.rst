fanclk datasheet
================

fanclk is an integer-N charge-pump PLL that clocks one tile of a many-core processor. It multiplies a 50 MHz reference by N = 2P + S, from 10 to 20, so that the output steps from 0.5 to 1.0 GHz in 50 MHz steps. A tristate PFD drives a current-steering charge pump into a passive second-order filter of rppd and cap_cmim. The filter voltage tunes a three-stage current-fed ring with a 32-band switched-capacitor bank, and an output buffer squares the ring into the tile clock and the divider clock. The feedback divider is a pulse-swallowing divider whose TSPC 2/3 prescaler powers off its second latch in divide-by-2, with one down counter shared by P and S. A frequency monitor divides the ring by 8, and a duty-cycle monitor reads clk_out's duty cycle. The logic (sequencer, band search and table, lock detector, registers, frequency and duty-cycle monitors) is synthesisable SystemVerilog, routed through the kit's OpenROAD flow.

The ring oscillator, the prescaler and the counter's first stage are drawn, and every bench that uses them simulates their extracted netlists, with their wiring capacitance. Every other transistor figure comes from the schematic, with the kit's junction areas and estimated wire loads. Model figures come from the real-number model fitted to the blocks at the same corner in the same run, and the jitter is an estimate. Every figure in the generated tables below was made by one run of ``bash .ci/run`` in a fresh clone of commit 225f4c2, which exited 0: ``signoff/front.toml`` and ``signoff/ring.toml`` ended SIGNOFF PASS and ``signoff/fanclk.toml`` SIGNOFF OPEN, with the supply drop at slow and three goals open on the pending list.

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
   * - duty_en
     - input
     - enables the duty-cycle monitor; low, it draws leakage only and duty_cmp is low
   * - duty_pol
     - input
     - high: the monitor's filter follows clk_out; low: its inverse
   * - duty_code5 to duty_code0
     - input
     - the monitor's ladder code, code/64 of the supply
   * - clk_out
     - output
     - tile clock, drives the 200 fF clock root, low while cal is high
   * - mon_clk
     - output
     - ring frequency divided by 8, for the monitor and the band search
   * - late
     - output
     - high when the last comparison's up or dn pulse outlasted the 1 ns late window
   * - duty_cmp
     - output
     - high when the filtered clk_out is above the ladder; decided on the falling edge of ref and held to the next

The logic's own ports (the register port, ref_clk and reset_n) are listed in the Logic chapter.

Registers
---------

A write is sampled on the rising edge of ref with write_enable high, and read data appear on read_data after the rising edge that samples read_enable.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - access
     - reset
     - bits
   * - 0
     - CTRL
     - read, write
     - 0x00
     - 0 enable, 1 auto_recal, 2 mon_en, 3 flush (reads 0), 4 duty_en
   * - 1
     - RATIO
     - read, write
     - 10
     - 4:0 N, from 10 to 20
   * - 2
     - STATUS
     - read, write 1 to clear
     - 0x00
     - 0 lock, 1 lol, 2 cal_fail, 3 freq_fault, 4 busy, 5 err, 6 duty_fault
   * - 3
     - BAND
     - read
     - 16
     - 4:0 the band driven to the oscillator
   * - 4
     - MON_COUNT low
     - read
     - 0
     - 7:0 of the last monitor count
   * - 5
     - MON_COUNT high
     - read
     - 0
     - 2:0 count bits 10:8
   * - 6
     - MON_TOL
     - read, write
     - 6
     - 7:0 monitor window half-width in counts
   * - 7
     - DUTY
     - read
     - 0
     - 7 valid, 6:0 the last duty reading in units of 1/128
   * - 8
     - DUTY_TOL
     - read, write
     - 6
     - 6:0 duty_fault threshold in units of 1/128

lol, cal_fail, freq_fault, err and duty_fault are sticky and are cleared by writing 1 to their bit. A RATIO outside 10 to 20, or a write to a read-only or unused address, is refused and sets err. MON_COUNT is 32N in lock. DUTY is 64 at a 50 % duty cycle. The Logic chapter describes each register's behaviour.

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


Rows
----

The tables that follow are generated from the run's values by ``make datasheet`` (``measure/datasheet.py``). Each row's figure is given at every corner where it runs. The planted faults of the run and their catches are listed under Simulation cost.

.. include:: rows.rst

In lock the monitor's count is exactly 32N in the model, so the monitor error is zero apart from rounding. Its quantisation, one count in 320 at 0.5 GHz (0.31 %), applies only to a ring off its target.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - entered by
     - en
     - cal
     - clk_out
     - STATUS
   * - off
     - reset, or CTRL enable cleared
     - 0
     - 1
     - low
     - lock 0, busy 0
   * - start-up
     - CTRL enable set
     - 1
     - 1 during the bias wait and the band searches
     - low while cal is high
     - busy 1
   * - locked
     - lock asserted after the loop closes
     - 1
     - 0
     - N times ref
     - lock 1, busy 0
   * - ratio change from the table
     - RATIO write with a valid entry
     - 1
     - 0
     - moves to the new frequency
     - lock 0, busy 1, until lock
   * - ratio change with a search
     - RATIO write without a valid entry, or after a flush
     - 1
     - 1 during the search
     - low during the search
     - lock 0, busy 1, until lock
   * - failed
     - a second lock time-out at one ratio
     - 1
     - 1
     - low
     - cal_fail 1, busy 0

Integration in a tile
---------------------

Supplies. The analog top has one supply pair, vdd and vss, for 1.14 to 1.26 V. It must be fed from a fixed supply and not from the tile's scaled rail, because the PLL has to keep running while the tile's voltage moves. The logic runs at the same nominal 1.2 V on the standard cells. The jitter estimate assumes a quiet supply: supply noise on vdd is not part of the noise budget, so the analog supply should have its own filtered branch.

Reference. ref is a 50 MHz CMOS clock. Its own jitter passes to clk_out inside the loop bandwidth (about 2 MHz). The logic runs on the same clock.

Reset. reset_n resets the logic asynchronously and is released through a two-flop synchroniser in each clock domain. While it is low every output to the analog top is known (en 0, cal 1, band 16, p 5, s 0, mon_en 0, duty_en 0). The register port accepts writes from the second rising edge of ref after reset_n rises.

Start-up. Write RATIO, then set CTRL enable. The bias settles for 64 reference cycles, the band of every ratio from 10 to 20 is searched and stored, and the loop closes at RATIO and locks: about 40 us from enable. clk_out is held low while cal is high, so the tile sees no clock until the loop closes.

Lock and loss of lock. STATUS lock is the lock flag. The tile clock should be released to the tile only while lock is set, or the tile must accept a clock outside its frequency during acquisition. A loss of lock sets lol. With CTRL auto_recal set, the logic refills the band table and locks again by itself; with it clear, the loop stays closed on the same band and software decides. A second time-out at one ratio sets cal_fail and parks the ring.

Frequency and voltage scaling. To raise the frequency, raise the tile's supply first, then write RATIO and wait for lock. To lower it, write RATIO, wait for lock, then lower the supply. A ratio with a valid table entry relocks within 2 us (row relock_16_20), a ratio searched afresh within 6 us (row relock_10_20). clk_out runs through a relock from the table, so the tile's clock gate should follow lock. A ratio change with a search holds clk_out low during the search.

Monitors. With CTRL mon_en set, MON_COUNT gives the output frequency as a count of 32N over 256 reference cycles, and freq_fault flags a count outside MON_TOL. With CTRL duty_en set, DUTY gives clk_out's duty cycle in units of 1/128, and duty_fault flags a reading more than DUTY_TOL from 64.

Oscillator
----------

The ring's three inverters share a top rail, fed by two pmos sources, so its swing and frequency follow the rail current rather than vdd (row pushing). The fixed source, cascoded, takes its gate from a diode on the bias generator's ib_vco through 400 kohm on its own gate capacitance, a low-pass near 50 kHz that a pass gate shorts while cal is high, and its cascode bias is mirrored from the filtered gate. The control source carries a quarter of the rail current at vmid from a degenerated nmos on vctrl through a diode of its own. Every oscillator fit and the loop bench's oscillator runs hold cal high for the first 150 ns, so that the filtered gate has settled through the bypass after the ring's start, as it has after a band search. ib_vco comes five sixths from a gate-source voltage across rppd, which falls with temperature, and one sixth from the beta multiplier, which rises, so that the ring at a fixed band and vmid moves little from -40 to 125 C. The pump's reference is half beta-multiplier current and half gate-source current. The rows of the oscillator bench also run at four crossings of the supply, temperature and passives ranges, listed under other points.

.. image:: plots/tuning_curves.png

Loop
----

The loop at each corner is preset to the band and vctrl that give 1.0 GHz on that corner's own oscillator, with every PFD and pump node preset, and given a 1 ns phase step at N = 20. The duty-cycle monitor is enabled on clk_out through the run.

Settling ends with the last divided period more than 0.1 % from 50 MHz, and the frequency error is the largest error of the periods after it, over at least the last 16 periods. A figure just under 0.1 % therefore means that the loop settled through the limit, not that it holds lock narrowly. The run must end with 16 periods inside the limit, and the settling, skew, late and kick rows judge the same run. The Transistor loop chapter gives the bench's preset, its runs at N = 10 and with two pump faults, and which rows catch each fault.

.. image:: plots/lock_typ.png

.. image:: plots/lock_slow.png

.. image:: plots/lock_fast.png

Noise
-----

The jitter is an estimate from the impulse sensitivity and device noise of the ring and the noise of the pump, filter, divider and reference, each shaped by the loop fitted at the corner. The Noise budget chapter gives the method and the share of each source. Supply noise is not part of it.

.. image:: plots/phase_noise.png

The plots are drawn by ``make plots`` (``measure/plots.py`` and ``measure/noise_plot.py``) from the tables that this run left in its folders.

Duty-cycle monitor
------------------

The monitor filters a copy of clk_out through two RC sections and compares it with a 6-bit R-2R ladder in a StrongARM comparator clocked by the falling edge of ref. The logic searches the code on clk_out and on its inverse, and DUTY = 64 + kH - kL is the duty cycle in units of 1/128. A reading takes 76 reference cycles (1.52 us) and runs only in lock. Its accuracy is held from 40 to 60 % at 0.5 to 1.0 GHz by the row duty_error at every corner and with three mismatch samples at typ. Outside 40 to 60 % the comparator's offset grows with the common-mode level (1.1 ladder steps at 0.36 V at typ), and such readings are not benched. The Duty-cycle monitor chapter gives the design.

Divider start-up
----------------

The divider starts from a supply ramp under a running clock at every corner and at the ss crossings (rows divider_start). A weak keeper on mc in counter_rest is needed for that, because a prescaler stopped with mc floating near mid-supply would hold itself stopped.

Logic
-----

The logic is routed through the kit's stock OpenROAD flow (``make flow``, ``flow/``) with the slow and fast libraries and a 5 % derate, ref at 20 ns and mon_clk at 3.014 ns, the ring's highest frequency at the fast corner over 8. The flow bench gives 2,795 cells and 45,226 um2 of standard-cell area in 413 CPU s, with the slacks and violations of its rows above. The Flow chapter gives the constraints.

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

Drawn ring
----------

The oscillator is two leaves under the parent cell vco (``spice/vco.spice``). ring (``spice/ring.spice``) holds the three stages, the rail sources that feed them and the three band banks, and is drawn. vco_bias (``spice/vco_bias.spice``) holds the control input, the fixed current with its filter, and the cascode bias with its diodes, and stays a schematic with estimated wire loads. The rail sources belong to the ring because their drains are the ring's own rail nets; their gates pfx, pcas and pctl are the ports between the two leaves.

``layout/ring.tcl`` places the kit's generators (``sg13_lv_pmos``, ``sg13_lv_nmos`` and ``cap_cmim``) in three columns, one for each ring node. Each column holds its stage, pmos above nmos, and below it the node's band bank with bit 4 at the bottom. Each node's metal3 track spans all three stages with the same length, every stage has the same metal2 drain and gate connectors, and each node rises to top metal in its own column and runs down over its five capacitors, so r1, r2 and out carry equal wiring. Each switch and its keeper sit under their capacitor, and every bank row has a substrate tie under its vss rail and a well tie under its vdd rail. The rail sources sit above the rail in the stages' well, the cascode and the control source next to the rail and the fixed source (four parallel 18-finger devices) above them. The ports are labelled on metal in the top cell, and r1, r2, vr and vf are labelled inside it for the benches' probes. ``make layout`` writes ``build/layout/ring.gds`` and a LEF abstract of each drawn cell.

.. image:: plots/layout_ring.png
   :width: 60%

Magic extracts each finger as a device of its own, 567 transistors where the schematic has 39, and an oscillator run on that netlist took five times as long (the ring bench at slow: 395 CPU s against 77). ``make extract`` therefore runs ``signoff extract`` on ``layout/extract.toml`` and joins each group of parallel fingers into one finger with m set to their count and the mean diffusion area and perimeter of each of its nets (``measure/fingers.py``), which the kit's model sums into the same currents and charges. The ring bench at slow gives 1.2077 GHz from either netlist. The model's multi-finger form (ng) is not used for the join, because it takes about 10% less gate capacitance than the same fingers apart (9.59 against 10.79 fF for four 2 um pmos fingers at the slow corner), and the ring at slow then ran at 1.428 GHz. ``signoff/ring.toml`` and ``signoff/fanclk.toml`` both simulate the joined netlist (their ``extracted`` key), which signoff's pex check holds to the schematic and to Magic's own capacitance.

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring, fF
     - largest parts, fF
   * - r1
     - 23.3
     - vss 9.3, vr 4.4, r2 2.8, out 1.4
   * - r2
     - 23.4
     - vss 8.1, vr 4.4, out 2.8, r1 2.8
   * - out
     - 23.2
     - vss 8.7, vr 4.6, r2 2.8, vdd 1.7
   * - vr
     - 48.4
     - vf 21.3, vdd 6.2, pcas 6.0, out 4.6
   * - pfx
     - 162.1
     - vdd 127.7, vf 33.1
   * - r1's plates s10 to s14
     - 2.7, 4.2, 6.4, 10.3, 17.1
     - mostly vss and the band bit

The cell is 49.1 by 91.7 um (4,500.8 um2, ring.area_um2) with 501.4 fF of wiring in all (ring.wiring_fF), read from Magic's extraction of the layout of commit 68c4e18. The schematic had carried 3 fF on each ring node and 5 fF on the rail. An off plate loads its node through the wiring and junctions of its switched side, in series with the plate, which is why the fastest band loses more than the ring nodes' own wiring suggests.

The ring's own configuration, ``signoff/ring.toml`` of kind analog, includes the locked limits of ``signoff/ring.limits.toml``. Its checks are DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, the LEF abstract, and the ring bench on the extracted ring at every corner, with vco_bias, the bias generator and the output buffer on the schematic. The bench holds cal high for 150 ns, as a band search does, then releases it with band 0 and vctrl at vdd - 0.35 V and times ten periods of clk_int after 30 ns. ``make ring_schematic CORNER=C`` runs the same bench on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - from
   * - ring_fmax, fastest band at vdd - 0.35 V, GHz (at least 1.0; goal at least 1.15 at slow)
     - 1.424
     - 1.208
     - 1.665
     - extracted ring, ring bench
   * - the same on the schematic, GHz
     - 1.944
     - 1.673
     - 2.233
     - schematic, make ring_schematic
   * - extracted over schematic
     - 0.732
     - 0.722
     - 0.746
     -
   * - Kvco/f at vmid, mean of the bands (least to largest), per volt
     - 0.547 (0.466 to 0.615)
     - 0.481 (0.384 to 0.560)
     - 0.598 (0.495 to 0.694)
     - extracted ring, oscillator bench
   * - ring's figure of merit at 1 MHz from 1.0 GHz, dB (goal at least 150)
     - 149.66
     - 150.69
     - 149.41
     - extracted ring, noise bench, estimate
   * - the same on the schematic split, dB
     - 149.58
     - 150.58
     - 149.38
     - schematic, noise bench runs by hand

The extracted figures are from the CI run of 225f4c2. The schematic ring bench ran by hand at each corner on commits 5d5c80c to c4131d0, and the schematic noise figures on the split of 137aa4a, whose ring schematic and benches equal those of that run. The extraction takes 25 to 28% off the fastest band. About half of that is the wiring and half the model's view of separate fingers: with the fingers joined by ng the extracted ring ran at 1.428 GHz at slow, 15% under its schematic, whose devices the model evaluates in the multi-finger form. The schematic is therefore the more optimistic view of the same devices, and the extracted figures are the ones that the rows judge. The ring leaves 5% above the 1.15 GHz goal at slow, where the oscillator bench's highest frequency is 1.194 GHz (1.195 GHz with ss devices at -40 C). The noise hardly moves: at typ the extracted ring reaches 1.0 GHz three bands lower (band 3 at 0.572 V, against band 6 at 0.585 V on the schematic), with 0.892 mW in the ring and its bias against 0.901 mW, so its current and its devices' noise are much the same.

A band plate's switch gate wired to the wrong band bit in ``layout/ring.tcl`` (``tests/faults/ring_band_gate.patch``) is planted in every run and caught by LVS of the ring.

Blocks and area
---------------

.. list-table::
   :header-rows: 1

   * - block
     - function
     - area
   * - bias
     - beta multiplier with a cascoded nmos side, start-up and a gate-source-over-rppd branch; ib_vco for the ring (cascoded), ib_cp for the pump, vmid
     - not drawn
   * - pfd
     - tristate, with a late flag set when a comparison's up or dn pulse outlasts about 1 ns
     - not drawn
   * - pump
     - current-steering with a replica branch held at vctrl, mirrored 6:1 from ib_cp
     - not drawn
   * - filter
     - 8.4 kohm rppd in series with 38 pF, and 1.2 pF, cap_cmim
     - not drawn
   * - ring
     - three-stage ring on a current-fed top rail with its fixed, cascode and control sources, 32 binary bands of cap_cmim with a weak pull-up on each off plate
     - 4,500.8 um2, drawn
   * - vco_bias
     - filtered fixed-current gate with its bypass under cal, cascode bias, degenerated control input with its own diode
     - not drawn
   * - outbuf
     - AC-coupled self-biased input, clk_out into 200 fF held low under cal, clk_int to the dividers
     - not drawn
   * - prescaler
     - TSPC 2/3, second latch powered off through mc in divide-by-2
     - 222.7 um2, drawn
   * - counter_first
     - first stage of the P/S down counter with its clock buffer
     - 159.1 um2, drawn
   * - counter_rest
     - rest of the P/S down counter with equality comparator, mc flop and mc keeper
     - not drawn
   * - mondiv
     - three TSPC divide-by-2 stages behind a clock gate
     - not drawn
   * - dutymon
     - gated clock tap, polarity select, two RC sections, R-2R ladder, StrongARM comparator and latch
     - not drawn
   * - logic
     - sequencer, band search and table, lock detector, registers, frequency and duty-cycle monitors
     - 45,226 um2 of cells, 2,795 cells, routed

The power of each block at its operating point is in the Power by block table above, from the block benches of the same run. Their sum comes within a few percent of the loop bench's whole-top figure, which includes every block together in lock.

Simulation cost
---------------

CPU seconds of each bench at each point of a CI run, generated by ``make datasheet`` (``measure/cost.py``) from the run's folder, ``build/signoff/fanclk``, which names its run in its first line. Each bench prints its own CPU time (cpu_s, or bench_cpu_s for the loop), counting its own process and every simulator that it ran, and the generator fails on a point that prints none or an unreadable one. Other points are the crossings, the prescaler's cold point and the mismatch samples. Benches share no results: each runs the block fits that its own figures need, and a planted fault reruns the bench of its row whole in a copy of the project. Those runs are listed apart and counted in the total, which is held against an aim of at most 10,000 CPU s. The main configuration and the two small ones split the cores with signoff's ``-j``, and no bench changes its own priority. A bench that runs simulators side by side (the oscillator bench's sweeps, the pump bench's gain and its two ends, the duty-cycle monitor's two polarities, the block fits, the model's drift ends and the loop preset's runs ahead) counts every core that it used.

.. include:: cost.rst

Benches share no results and write no cache. The model, noise and loop benches each run the block fits that their own figures need, at their own corner and in their own run folder, and a planted fault reruns its bench whole, block fits included.

In the CI run of 225f4c2, which had the host to itself, ``signoff run signoff/fanclk.toml`` spent 2,428 s in its rows and 595 s in its three planted faults, each caught, while the front end's and the ring's configurations ran one after the other beside it on two cores, both ending SIGNOFF PASS. The whole ``.ci/run`` took 3,046 s (50.8 minutes) on 8 cores, against the 30 minutes that CI aims at, and its longest path was the loop bench at the fast corner (2,580 CPU s). The current-fed ring costs more than the starved one did: every oscillator fit holds cal for 150 ns after its start and waits longer for each control step and for the return of each walk, and the loop bench's oscillator runs hold cal as well. The extracted ring, with its fingers joined, costs no more than its schematic did (the oscillator bench took 244 to 268 CPU s a point, against 318 to 332 on the schematic ring in the run of e075287). The attempts are in runs/attempts/cpu_total.md and runs/attempts/ci_time.md, and both aims stay on the pending list.
