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

Loop bench
----------

A long dn pulse before the first reference edge
   In the behavioural loop the first divided edge after the operating point came 19 ns before the first reference edge, and the pump pulled vctrl down for that whole time, so the loop settled from a 19 ns error instead of the intended step. The loop bench finds the first divided edge in a 30 ns run with the reference held low, and starts the reference 1 ns after it, so the loop sees exactly the 1 ns phase step.
