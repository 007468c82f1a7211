Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Figures are from schematic runs.

Output buffer
-------------

Duty cycle of 41% at the typical corner
   The first buffer had a pmos to nmos ratio of 2 and a feedback pair of two 4 um devices that was three times stiffer at one output level, so the self-bias point sat off the trip point. Every stage now has a ratio of 2.5, and the feedback nmos is 8 um long against a 2 um pmos, which balances the two halves of the feedback resistance.

clk_out duty of 73% at the slow corner from 1.6 to 2 GHz
   A small first stage drove a heavily loaded second stage, which then did not swing to the rails. The first stage is now 1 um by 2.5 um, followed by a light gain stage of 0.6 um by 1.5 um and stages with a fanout of 2.

Dropped edges for 20 ns after the operating point
   A PULSE source charges the coupling capacitor to its low level at the operating point, and the buffer drops edges until its self-bias recovers. The benches start the ring node at vdd/2 with an initial condition, or measure after 40 ns.

clk_out starting late when cal fell
   The first cal gate drove the buffer's enable from a latch through three stacked devices into a large gate load. When cal fell, the enable rose too slowly and the first clk_out pulse was 357 ps wide at typ. cal is now taken on a flop with a driver for the enable.

Runt pulse from a flop timed on the wrong stage
   A slave latch timed from the first stage's output, which leads the third by about 300 ps at slow, was open for only about 250 ps. The enable stalled near 0.65 V, giving a 391 ps partial pulse and a 0.42 V runt. The flop is now timed from the third stage alone, with wider stacks.

Monitor divider
---------------

First monitor period short after enable
   The first mon_clk period after enable is 0.1 to 0.15 input periods short, because the first stage leaves its reset state with a delay. A tolerance of 0.25 input periods on each period failed this correct division. The bench now rounds each period to whole input periods with a tolerance of 0.5, which is an exact count.

Phase-frequency detector
------------------------

Reset delay of 440 ps at the slow corner
   An rppd and capacitor in the reset path gave 324 ps at typical and 440 ps at slow, because the gates of the reset path already take about 200 ps. The resistor was removed, and the delay is trimmed with a MOS capacitor load.

PFD oscillating after a shorter reset
   With the shorter reset, the master latch was not cleared before reset was released with the clock still high, so Q set again and the PFD oscillated at 350 uW. An nmos gated by reset and clock-high now clears that node.

late stuck high at the slow corner
   After a 2 ns error followed by a 0.3 ns error, late stayed high. The late flop had long channels and could not reload its master within a clock-low pulse as short as the reset width. Its clock and input devices are now minimum length, with a stronger driver.

Late window spread of 1.9 times
   An inverter-chain delay spread about 1.9 times from the fast to the slow corner, which is too wide for a window of 0.8 to 1.3 ns. The window now uses an rppd and a MOS capacitor, which spreads 1.40 times.

late never cleared by a flop clocked from the delayed edge
   The RC delay swallowed the 150 to 300 ps up and dn pulses at zero error, so a flop clocked by the delayed edge of up or dn never cleared late. late is now updated when each comparison ends, and holds until the next one ends.

Timestep too small with a 22.2222 ns PULSE period
   A PULSE source with a period of 22.2222 ns stopped a slow-corner run with "timestep too small" on the buffer supply. The committed bench uses PWL sources.

Charge pump
-----------

dn current 7% low at the bottom of the control window
   The 1 um nmos sink had too little output resistance. It is now cascoded, with a wide-swing reference.

up current 4% low at the top of the window at the fast corner
   The pmos source drooped with its drain voltage. Its length is now 2 um at twice the width, and the nmos mirror was lengthened to 2 um for matching, which cut the worst mismatch over eight samples from 4.99% to 3.08%.

Pump bench
----------

Static phase offset search not monotonic
   At ngspice's default reltol the net charge per cycle was off by about 1 fC, which moved the offset by about 20 ps. The pump decks run with reltol of 1e-4.

Offset of 300 ps under mismatch
   The operating point can leave one PFD output asserted, and the charge dumped at start biased a search that read the drift of vctrl alone. The drift is now taken from the charge on both filter capacitors.

Replica node at a rail for ten cycles
   The same asserted output drove the replica node to a rail and upset the mirror gates, so two of eight samples failed the periodicity check. The replica node is started with an initial condition and the first clock edge comes at 0.5 ns.

Secant search diverging
   A secant between two points about 1 ps apart amplified the numerical noise of about 2 uV a cycle. The later steps keep the slope of the first two runs.

Oscillator
----------

Kvco/f of 0.22 per volt in the first cut
   The lightly starved ring's frequency rose only as about the 0.4 power of its current. The degeneration resistor was cut from 42 to 9 kohm and the branch current doubled.

Overlap of -0.1% at the slow corner
   At 125 C and 1.14 V the inverters, not the starving devices, set the delay at the top of the window, and the bias sinks more current when hot, so Kvco/f fell to 0.29 per volt. The inverters were widened from 4 um and 2 um to 6 um and 3 um, the resistor lowered and the unit capacitor cut by 5%.

Oscillator bench of 8 CPU minutes
   A 7 ps step cap gave 390,000 steps. The bench now controls the step with trtol of 0.35 under a 50 ps cap, holds each of the five levels of band b for 4 + 0.145 b ns, and takes the highest frequency in a run of its own with a 10 ps cap.

Steady windows split by the control ripple
   The control input ripples by 3 mV at vdd, which split one level into several windows. Each sample is matched to the known levels within 15 mV.

One edge per window in slow bands
   Rising and falling edges are pooled, and every window holds at least 1.5 periods.

Band 0 at 0.35 V read 0.8% high
   The ib_vco mirror, with long devices at 10 uA, takes about 5 ns to settle from the operating point. The sweep starts with 6 ns at 0.3 V.

Cal check failed at a 1% tolerance
   Switching cal shares charge from the control gate (about 0.1 pF) onto vmid (2 pF, settling in 120 ns through the bias divider), which holds the frequency 1.2% low for 9 ns. The check allows 3%.

Bias current flat with temperature instead of falling
   The new branch's sensing device, 4 um by 2 um in strong inversion at a core-derived current, had a gate-source voltage with almost no temperature coefficient, so the branch current did not fall with temperature. An 18 um by 1 um device near weak inversion gives the falling current that cancels the ring's own rise.

Low-pass on the fixed current that filtered nothing
   The filter capacitor, an nmos gate, was wired with its gate on vss, so the corner sat at 10 MHz and the filter's resistor became the largest noise source (57% of the ring's noise at 1 MHz). With the gate on the filtered node an ac run gives 65 kHz.

Drift of 16.5% at the slow corner from unequal mirror lengths
   Mirror diodes of 0.78 um fed ring sources of 0.26 um, so the mirror ratio moved with temperature. Mirror and ring devices now have equal lengths, and the starving branch runs 1:1 with the ring's sources for noise.

Ring 35% fast with longer sources
   Lengthening the ring's starving sources to 0.78 um for flicker added enough capacitance at their drains to change the ring, and the noise bench's dc check of the impulse sensitivity failed by 36%. The sources are back at 0.26 um.

Band 0 at 0.38 GHz with plate pulls scaled to each bit
   Pull-ups on the off plates sized with the bit's unit count loaded the ring resistively at the ss, 1.14 V, -40 C crossing. Every plate now has the same weak pmos of 0.15 um by 1 um, on only while its bit is off.

Always-on nmos pulls on the plates
   Plates pulled to vss let the ring's swing forward-bias the switch junctions, so band 0 lost 22% and the history error stayed. The pull goes to vdd, which keeps the junctions reverse biased.

Drift beyond the pull margin with ff devices and wcs passives
   The first mix of the bias branch (a 20 um device and 44 um of rppd) gave a drift of 6.3% against a 5.9% pull margin there. An 18 um device and 45.5 um of rppd give 5.3%, balanced against the ss devices with bcs passives.

Current-fed ring
----------------

Starved ring that followed its supply
   The starved ring ran its stages from vdd, so at typ it moved 797 MHz/V with its supply at band 6, more than with vctrl, and the model's 60 mV drop in 100 ns lost lock at every corner (2.63 ns of phase error and 24 late comparisons in a row on the transistor loop at typ). The stages now share a rail fed by two current sources, and the oscillator bench reads 8 to 13%/V at the three corners.

Rail steps coupled into the filtered gate
   Without a cascode, every step of the rail reached the fixed source's filtered gate through its drain capacitance and took microseconds to leave, so the noise bench's oscillator fit found band 4 0.8% apart before and after its walk at the slow corner. The fixed source is cascoded and its cascode bias runs at 80 uA.

clk_int counted twice in one ring period
   The ring's rail ends near 0.8 V, so its node crosses vdd/2 late in its rise, at nearly the same moment as clk_int. The oscillator fit counted clk_int's edges between two ring edges and found two at the slow corner. It now counts each clock edge within half a period of its ring edge.

Control node slower than the fit's waits
   With 1 um control devices the control diode's node settled with a time constant near 2 ns, and the fit's waits, set for the starved ring's 0.6 ns, left band 6 0.5% apart before and after its walk at typ. The control diode and source are 0.5 um long, and the fit waits 5.5 ns and 4 ns a volt.

Filtered gate left behind at the end of the bypass
   When the ring starts, its fixed source's drain falls by about 0.12 V and pulls the filtered gate down through the drain capacitance. Through the bypass the gate recovers with a time constant of some 50 ns at the slow corner, and a fit run that released cal 30 ns after the start left the gate 4 mV short, which then crept back over microseconds and moved the ring by 0.04% during the walk. The oscillator fits hold cal high for 150 ns. The bypass alone had 13.5 kohm at ss and -40 C and is now a pass gate of about 1 kohm at every corner.

Thick-oxide filter capacitor and a 50 kohm filter
   A thin-oxide gate capacitor carried about 2 nA of gate current at 125 C, which offsets the filtered gate by a millivolt across 400 kohm. A thick-oxide capacitor removed that current but not the creep above, and a 50 kohm filter made the creep faster (0.22% over the walk at the slow corner). The filter now uses only the fixed source's own gate capacitance with 400 kohm, near 50 kHz.

Fixed source at 1 um
   A fixed source and diode of 1 um, tried for more headroom at the slow corner, failed the fit's walk check at band 16 by 0.03%, and the 2 um source was kept.

Transistor loop apart from the model at slow
   The loop bench's oscillator runs started with cal low, so the transistor ring began with its filtered gate some millivolts from where the fits' bypass leaves it, and needed vctrl at 0.6156 V for 1.0 GHz where the model's fitted ring needed about 0.599 V. The phase-step responses then differed by 57.6% at the slow corner against the 20% row. The oscillator runs now hold cal high for 150 ns as the fits do, which gives 0.6034 V and 18.4% at slow (``make loop RATIO=20 CORNER=slow`` on 2f93c1f).

Oscillator run past its time-out at N = 10
   With the 150 ns hold, ``make loop RATIO=10 CORNER=fast`` stopped on the oscillator run's 5 minute time-out while CI and two other loop runs shared the 8 cores; the same runs at N = 20 took about 110 s each under that load. The time-out was not changed, and the run is recorded in the loop chapter as failed.

Divider
-------

Ratio 17 counted as 16 at the ring's highest frequency
   mc came from a flop on the buffered counter clock, and the prescaler's power-off header needed an inverted mc and a precharge, all within half an input period at 2.17 GHz. The mc flop is now clocked by the prescaler output and drives mc from its last stage.

S = 1 not swallowed at the slow corner's highest frequency
   At 1.69 GHz only 6 of 11 ratios divided correctly, because an inverter and the precharge were still in the mc path. The second flop is now powered off by nmos feet gated by mc on its two clocked pull-downs, with a pmos holding its output high, so mc needs no inverse and only has to reach the flop's first stage before the sampling edge.

Reload rising 1 ns after the counter clock at the slow corner
   The reload signal went through three series pmos into about 15 fF, and the mc flop missed it. It is now built straight from the flop outputs by a complex gate and a strong inverter, and the mc flop takes a static NAND of reload and s.

Operating point not found at slow and -40 C
   The dynamic TSPC nodes float at DC. The bench decks set rshunt to 1e11 ohm, a value that leaves every node's leakage path above 100 Gohm. 1e12 ohm still failed the 1.1 GHz deck.

No operating point in the prescaler bench
   The bench failed at typ with the default solver, and at the ss, 1.14 V, -40 C crossing once KLU was added. The supplies now ramp from zero over 1 ns, and the row prescaler_divides_ss_cold keeps the crossing.

Drawn front end
---------------

Metal2 spacing beside every drain and source
   The first layout took each drain and source onto metal2 at the kit generator's own via, beside its gate contact, and jogged it out to the stub column. The jog ran 0.025 um from the generator's metal2 on the strip, and on the narrow devices it came within 0.14 um of the gate contact's metal2. The generator now draws the strips in metal1 only, and each terminal leaves its strip on the side away from the channel, where no gate contact is near.

Stubs ending short of their vias
   Every stub stopped 0.05 um short of the far edge of its via2, because the sign of its overhang was taken from the row and not from the direction of the channel. Magic reported 48 enclosure errors. The overhang now points away from the row.

Metal2 below its minimum area on short gate stubs
   A gate whose track lay next to its row had a stub of about 0.5 um, below the 0.144 um2 minimum area. Each gate stub now reaches 0.4 um back over its own device.

Power-off saving of -0.8% with the extracted prescaler
   The prescaler bench compared the drawn cell, with 41.5 fF of extracted wiring, against its always-powered copy, which had lost its estimated wire loads with the schematic. The wiring's own switching hid the saving. The bench now copies the extracted cell's wiring capacitors onto the copy, and the saving reads 44.3% at typ.

front_divides judged on the schematic
   The front end's configuration listed the output buffer as a cell with no layout, so signoff judged the row on the schematic and the sweep's goal found no figure. The buffer only feeds the clock, so the bench now includes its schematic itself and the configuration lists the two drawn cells alone.

No operating point for the loop's oscillator at the fast corner
   With the extracted front end, the transistor loop's first deck (the oscillator run that presets the loop) found no operating point at ff, 1.26 V, -40 C. Gmin stepping failed and every node read nan. The schematic cells had passed, since their pre-layout junction areas differ from the drawn ones. The three loop decks now put 1e11 ohm on every node, as the divider decks already did, and the deck then runs.

Edge count just below a whole number
   The front bench counted settled edges as a mean times a length, which gave 5.99999 against 6, and c0 read as failing at typ. The count is now rounded before it is compared.

Divide-by-3 passing on its first ten periods
   At 3.006 GHz at the slow corner, on the schematic, divide-by-3 held for 17 periods and then fell to divide-by-4, and a judgement of the first ten periods passed it. Every edge after 30 ns is now judged.

Drawn ring
----------

Switched plates shorted to vss
   In the first layout the via stacks that take r1's switched plates down to their switches crossed the bank's vss strap, and LVS found two plates on vss. The cell was widened to the left so that the stacks clear the strap.

Metal3 track short at one end
   Moving each stage's drain connector away from its gate connector left one ring track under the metal3 minimum length and area at its end (KLayout rules M3.c1 and M3.d). The three tracks were lengthened alike, so the nodes keep equal wiring.

Extracted ring five times slower to simulate
   Magic extracts every finger as a device of its own, so the extracted ring held 567 transistors where the schematic holds 39, and the ring bench at slow took 395 CPU s against 67 on the schematic, which would have multiplied the cost of every oscillator, model, noise and loop run. Parallel fingers are now joined into one multiplied finger (make extract, measure/fingers.py), and the bench takes 77 CPU s for the same 1.2077 GHz.

Joined fingers that ran 18% fast
   The first join wrote each group of fingers as one device with ng fingers and the summed areas. The ring at slow then ran at 1.428 GHz against 1.2077 GHz on Magic's separate fingers, because the model's multi-finger form takes about 10% less gate capacitance than the same fingers apart (9.59 against 10.79 fF for four 2 um pmos fingers at slow; the drain capacitance fell from 9.56 to 7.34 fF for a stage's twelve fingers). The join now sets m to the finger count on one finger, which reproduces the separate fingers' current and capacitance exactly, so the extracted figures keep Magic's view of the drawn devices.

Clock edges counted against the wrong ring edge after a band change
   In the first CI run with the extracted ring, the model bench at slow stopped in its oscillator probe: after the change from band 0 to band 31 the ring paused for 5 ns, and in the 10 ns window that followed clk_int gave no rising edge in the half period either side of the last ring period's edges. The output buffer inverts, so its rising edge comes half a period and about 0.45 ns after the ring's (2.0 ns of a 3.05 ns period there), and the count had relied on the ring edge before the window to place it. The count now starts at clk_int's first rising edge after the window's first ring edge and spans the same periods (``clock_count`` in ``measure/fit.py``), so any fixed delay of the buffer is counted right, and a missing, doubled or halved clock still fails.

Loop bench at the fast corner past its 45 minutes
   In the CI run of 1ae182b, whose simulations equal those of two green runs before it, the host ran about a third slower (the loop bench at typ took 2,824 CPU s against 2,116) and the loop bench at fast passed signoff's 45-minute guard, so its six lock rows had no figure. The guard is wall-clock time, not a count of steps, and the fast corner had taken 2,580 CPU s in the run of 225f4c2. The loop bench's guard is now 90 minutes. That commit has not been through CI.

Configuration that named the old oscillator cell
   After the split, eight benches still listed vco among their cells, and signoff stopped the whole configuration at load with "vco is not in library.cells". They now list vco_bias and ring.

A planted layout fault that stopped the build
   With the extraction inside ``make layout``, the planted band-gate fault made ``signoff extract`` refuse the layout, so the fault's build failed before LVS could catch it. The extraction and the join are now their own target, ``make extract``, which ``make signoff`` runs after ``make layout``, and the fault's build remakes the GDS alone.

Loop bench
----------

A long dn pulse before the first reference edge
   In the behavioural loop the first divided edge after the operating point came 19 ns before the first reference edge, and the pump pulled vctrl down for that whole time, so the loop settled from a 19 ns error instead of the intended step. The loop bench finds the first divided edge in a 30 ns run with the reference held low, and starts the reference 1 ns after it, so the loop sees exactly the 1 ns phase step.

Logic bench
-----------

Unknown mon_clk reaching the model in the reset test
   The reset test forced mon_clk unknown on the net that the model's monitor divider also drove, so the model saw the unknown and stopped on its own check. The bench now forces ``core_mon_clk``, a net between the model and the logic, and releases it after reset.

Unknown outputs missed after reset
   Icarus misreads ``$isunknown`` of a concatenation of nets and returned 0 with unknown bits present. The reset test checks each output bit on its own.

Loop model
----------

Divider fit stopped at ratio 10
   The divider block run at ratio 10 stopped with "timestep too small", so the divider's delay was fitted at ratio 20. With a 20 ps step the run at ratio 10 completes at every corner, and the fit now runs there because it is the shorter run.

First PFD comparison read as a phase error
   The first comparison after the operating point compares edges that the preset placed, not a real phase error, and it spoiled the reset-delay fit. The fit skips it.

Oscillator fit read on clk_int
   The output buffer's AC-coupled input re-biases for 10 to 20 ns after every start or band change, which moves the clk_int edges. At slow a clk_int period was 2.9% off 10 ns after a change while the ring node was 0.15% off. The fit reads the ring node and only counts the clk_int edges.

Fixed band wait in the oscillator fit
   A fixed 40 ns wait after each band change, and 1 ns after a vctrl step, left up to 0.3% at slow and 0.1 to 0.16% in fast bands at typ. The fit now measures the bands in rising code, waits by the plates that each change releases (6 to 54 ns), waits 2 ns plus 4 ns a volt after a vctrl step, and checks the first level of every band over two windows and every profiled band's return to vmid.

Far-edge case preset too early
   The first far-edge case preset vctrl as the RATIO write returned, but the new band arrives 1.5 reference cycles later, so the case started in ratio 16's band. The script's start check caught it, and the case now waits for the new band before the preset.

Drift case lost lock at once
   Applying the whole measured drift to the ring in one step is a frequency step that temperature never makes. The case ramps the ring's scale in 0.2% steps every 10 reference cycles.

Oscillator fit stopped at the slow corner
   The redesigned ring's released band plates settle with a time constant of 10 to 40 ns at slow, and the fit's probe found the ring not settled 24 ns after a band change. The fit now waits 40 ns more after every band change.

Drift case passed on a refilled table
   A drift beyond the pull range dropped lock during the ramp, and the refill that followed let the step to 20 relock on fresh entries. A case now fails if lock drops or vctrl leaves the window during the ramp.

Lock held with vctrl outside the window
   With the first-cut ring at the fast corner the loop held lock through a 38.9% drift only with vctrl at 0.19 V, below the pump's compliance. vctrl is now checked against the window during the ramp and after the relock.

Phase margin of 49.4 degrees at the slow corner
   The redesigned ring's largest local Kvco/f, 0.84 per volt at the low edge of the window in band 28, pushed the crossover to 3.24 MHz, close to the pole of C2. C2 was cut from 1.6 to 1.2 pF, which gives 52.6 degrees there.

Oscillator bench
----------------

Every first sweep rejected in band 0
   One step cap, set from the slowest band's period, gave band 0 about 10 steps a cycle. The sweep now runs in four groups of eight bands, each with the step cap and hold times of its own fastest and slowest windows, taken from two probe runs of the ring being measured.

trtol of 0.35 doubled the cost
   It took 21,100 time points against 10,000 for the same group, for at most 0.053% in frequency. The decks use the default trtol.

Probe too short for a slower ring
   The 20 ns band-31 probe windows held less than one period of a 0.296 GHz lowest band. The probe is now two runs: band 0 with a fine step, and band 31 with a coarse step and 40 ns holds.

Band read before its plates had settled
   The off plates' pull-ups are the same size for every bit, so the largest bit's plate settles with a time constant of about 10 ns, and band 15 read 2 to 5 ns after a change came out 1.7% low. The return pass waits the band search's 40 ns of settling before it measures.

Cal check stopped the bench
   A fixed 3% tolerance on the frequency with cal high against vctrl at vmid aborted the run at 1.14 V and 125 C, where cal ran 3.7% fast, so the bench printed nothing. The difference is now the figure cal_error_pct, and the bench fails only if the ring follows vctrl with cal high.

Control step into vmid read too soon
   At the ss, 1.14 V, -40 C crossing band 31 took 10.5 ns (0.40 to 0.57 V) and 12.3 ns (0.74 to 0.57 V) to settle within 0.1%, while the probe had timed only band 0's step at the top of the window (2.5 ns). Bands swept upward read low and bands swept downward read high, which gave a history error of 2.3%, a Kvco/f spread of 60% and a largest step of 16.5%. The slow probe now times each of the sweep's own steps to 0.1%, and the sweep waits that long after the same step.

Band read before a released plate had settled
   A plate released to its weak pull-up settles to 0.1% in 16.5 ns at fast and 41 ns at slow. The probe times three band changes at 0.35 V, and each band's first level waits 1.5 times the time for the same kind of change.

Noise bench
-----------

Too few ring periods at the slow corner
   The band search ran every band for 24 ns, sized for 1.0 GHz, and a middle band at the slow corner held only 11 rising edges against the 12 needed. A run that holds too few periods now doubles its length, up to three times.

Divider start-up
----------------

Prescaler stopped for good after power-up
   mc is written only by the mc flop, which the prescaler's own output clocks, so mc floats while q is low. A prescaler that stops with q and qb2 low and mc near mid-supply has its power-off feet half on, each clock edge pulls qb2 down before y2 can fall, and q never rises again. With a 20 ns supply ramp under a running 1.1 GHz clock the divider never started at slow, at ss with -40 C and at ss with bcs passives. A weak keeper on mc in counter_rest takes a floating mc to a rail, where the prescaler always runs, and costs 5 to 7 ps of mc delay.

Stuck divider put down to the operating point
   The first divider_fhigh run at ss with bcs passives that divided no ratio was taken for an artefact of the operating point, because a rerun from another start passed. It was the state above. A run from that state forced by .ic, and supply ramps at every corner and crossing, showed it.

Block benches
-------------

Pump bench too short for the slow corner
   The band-search runs of the pump bench were cut from 16 to 12 ns to save time, checked at the typical corner only. In the next CI run the slow corner's run held 3 rising edges in its window against the 4 needed, and the bench stopped, so ref_spur and pump_mismatch had no figure there. The runs are back at 16 ns, and a shortened bench is now run at every corner before it lands.

Stopped power of the monitor divider with either sign
   While the clock gate is shut nothing on the block's own supply switches, but the running clock couples 30 uA spikes through the gate's input devices into the supply. Averaged over six periods, the solver's residue on those spikes was 15 nA either way, a thousand times the leakage. The stopped power is now read at dc with en low and the clock held low and then high, and a check that the gated clock stays low keeps a leaking gate failing.

Pump samples drew different mismatch in each deck
   The pump bench copied the oscillator's control input ahead of the bias and the pump in two of its decks, so a sample's bias and pump drew different mismatch in its sweep and ripple runs than in its gain run. The control input is now its own subcircuit, vco_input, placed after the bias and the pump in every deck.

History figure taken later than the band search looks
   At the slow corners the oscillator bench's return pass measured 62 ns after a band change, longer than the band search's own 40 ns, so it understated what the search sees. It now measures at 40 ns.

CI run time
-----------

Rows bound by the CPU of every bench
   The rows of the main configuration held about 15,000 CPU s of simulation for 8 workers, so no order of the runs could bring them under half an hour, and each planted fault reran its rows from nothing on 2 cores: 371 s for the three faults in an earlier CI run, of which the half-length loop resistor's three model runs took two rounds of a full block fit each. The block fits were then kept by the fingerprint of what they simulate, so the noise bench read the loop bench's fits at the same corner, and a fault's model run fitted again only the blocks that its patch reached, the filter for this fault. The faults took 162 s in the CI run of ad7b378. That store was later removed, because a figure and a caught fault must rest on the simulations of their own bench, so every bench runs its own block fits again.

Loop bench at the fast corner on the longest path
   The loop bench starts only after the locked rows listed before it (oscillator, divider, monitor, pump and its eight samples), about 300 s into the rows, and its transistor run at the fast corner alone took 1,245 CPU s for 69,572 time steps in the CI run of ad7b378. Since the duty-cycle monitor entered the loop deck each step costs about a third more: a 100 ns slice of that run took 148.6 s with the monitor and 109.8 s with the cell replaced by an empty one, in a run by hand of the deck (8,304 against 8,035 steps; the matrix load, which is device evaluation, took 134 s against 100 s). The loop bench fits the model's blocks beside its preset and makes its preset's runs ahead (the next two halvings of the band search and both neighbours of vmid in one round), which, with its simulators then run at a higher priority, cut the fast corner's time before its transistor run from 257 to 214 s in the CI run of 7319684. The higher priority was later removed, because no bench may change its own priority. The rows still ended with it in that run, 1,778 s into them, and CI took 32.2 minutes; the CI run of 9edf327, with the same simulations on a faster host, took 27.1 minutes. The small margin stays on the pending list, with the attempts in runs/attempts/ci_time.md.

A run ahead that failed the preset at the slow corner
   The first preset with runs ahead measured band 23 beside bands 15 and 7 at the slow corner. Band 23 runs at about 0.3 GHz there, which gives 3 edges in the 10 ns that the 20 ns search run measures, fewer than the 5 it needs, and the bench stopped although the search never needed band 23 (CI run of 87fb65e, which was stopped once this showed). A run made ahead now gives its error in place of its frequency, and the error is raised only where the search comes to need that band, as the one-at-a-time search would have raised it.

Flow
----

Bus pattern that matched nothing stopped OpenSTA
   ``get_ports -quiet {duty_code[*]}`` on logic without that bus stopped the flow's synthesis step in read_sdc with "stoi", despite -quiet. The constraints match the bus by its name, which selects every bit.

Duty-cycle monitor
------------------

Transmission-gate tree too slow to simulate
   The 64:1 tree's 252 transistors made a 200 ns run of the cell cost 83 CPU s against 32 s without it, four times over the bench's budget, and its switches had little gate drive at mid-rail at the slow corner. A 6-bit R-2R ladder with twelve switches working from the rails replaced the string and the tree.

Kickback offset that did not cancel
   The comparator's input charge landed on the 40 kohm ladder but hardly moved the filter's capacitor, which gave an offset of 10 to over 45 mV that changed with the common-mode level, so the two conversions did not cancel it (-2.2 points at 1 GHz and 45 %). The filter now reaches the comparator through a copy of the ladder with every leg on the filter, so both inputs see the same source impedance.

Tap whose load changed with pol
   A NAND tap before the polarity select distorted the duty cycle by -1.4 or -2.5 % depending on pol, where nothing cancels it (-2.3 points). The tap is now an inverter gated by en followed by two inverters with fixed loads, with a pmos to nmos ratio near 1.4.

Filter current on the driver
   With 30 kohm in the first section, the current drawn from the driver followed the filter level, so the driver's delays gave an error that grew with the distance from 50 %. The first resistor is now 100 kohm.

Slow edges at the slow corner
   Internal edges of 100 to 140 ps at 1 GHz gave about 1.2 points at 40 and 60 %. The clock path, the select and the driver are now larger.

Time step too small
   A ladder-copy node at 0.75 GHz and the pol node at the fast corner stopped the run with "timestep too small". The deck sets rshunt=1e11 and xmu=0.4.

Filter settling past the budget
   With the ladder copy's load the slowest time constant was 95 to 130 ns, against the 640 ns of settling. The capacitors are now 0.14 and 0.2 pF.

Duty-cycle monitor logic
------------------------

duty_en high after cal rose
   duty_en first came from the monitor's rising-edge flop, so it would have stayed high for half a cycle after cal rose when a search opened the loop. It is now registered with cal on the falling edge.

Reading of 63 at a duty cycle of exactly 50% in the model
   Both conversions sit on tap 32 at 50%, and the model's ripple at the comparator's decision tips one of them, so the reading was 63 against 64.00 under a one-step limit in the logic bench. The bench allows 1.1 steps, the extra 0.1 being the cell's ripple budget.

