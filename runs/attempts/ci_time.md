# ci_time

Aim: `bash .ci/run` in a fresh clone under 30 minutes on 8 cores, shortening only what does not change a figure. Every figure below is the wall time of `.ci/run` with an empty HOME on this machine, and the split into the main configuration's rows and faults from its report.json. No row's figure changed: the values.csv of the CI runs of ad7b378 and 7319684 are equal line for line, and doc/rows.rst as generated from the second run of attempt 1 differs from that of 7319684 only in its run name and the order of the rows. The CPU figures of the benches move by 10 to 30 % from run to run with the load, the same simulation included.

## Attempt 1: shorter block benches, the model fit's blocks side by side

What was run: two CI runs of an earlier state of this branch, whose commits were later folded into efce64b. The divider, divider_fhigh and outbuf benches were shortened, and the model fit ran its pump, filter, PFD and oscillator blocks side by side.

Figure: 2,263 s in the first run (which failed at the pump bench's slow corner, since mended), 2,495 s (41.6 min) in the second, with 2,112 s of rows and 371 s of faults. Running the fit's blocks side by side cut the faults from 562 to 371 s, and the rows grew from 1,692 to 2,112 s between the two runs.

Why it failed: the rows held about 15,000 CPU s for 8 workers, and each planted fault reran its rows from nothing on 2 cores; the half-length loop resistor's three model runs took two rounds of a whole block fit.

## Attempt 2: block fits kept by fingerprint, the loop bench ahead

What was run: the CI run of ad7b378. Block fits are kept in build/fit_store by the fingerprint of what they simulate (measure/fitstore.py), so the noise bench reads the loop bench's fits at the same corner and a fault's model run fits again only the filter that its patch reaches. The loop bench fits the model's blocks beside its preset and runs its simulators at niceness -5; the model's drift ends run side by side; the front end's configuration runs at niceness 10.

Figure: 1,987 s (33.1 min): 1,816 s of rows and 162 s of faults. The fault model runs took 63 to 74 s each against about 185 s before.

Why it failed: the rows now end with the loop bench at the fast corner. It started 313 s into the rows, after the locked rows listed before it, spent 257 s on its preset and start runs and 1,245 CPU s on its transistor run of 69,572 time steps. A run by hand of a 100 ns slice of that deck took 148.6 s with the duty-cycle monitor in it and 109.8 s with the monitor's cell replaced by an empty one: since the monitor entered the loop deck, each step costs about a third more in device evaluation. The faults are bound by the wrong-way search's logic bench (160 s).

## Attempt 3: the loop preset's runs ahead, the pump bench's parts side by side

What was run: the CI run of 87fb65e, stopped once its loop bench failed at the slow corner (a run made ahead, band 23, gave too few edges in its short run; mended in 7319684 and recorded in doc/failures.rst), then the CI run of 7319684. The loop preset measures two halvings of its band search a round, and the middle of the window with both neighbours in one round (waves.nearest_band_ahead and loop.side_runs, with the choices of the one-at-a-time search, tested in tests/test_waves.py and tests/test_loop.py). The pump bench runs its gain and its two ends' ripple side by side. The duty-cycle monitor's rows are listed before the shorter divider, buffer and PFD rows, so that the last points of the run are short.

Figure: 1,932 s (32.2 min): 1,778 s of rows and 143 s of faults. The loop bench at the fast corner took 214 s before its transistor run (257 s in attempt 2), but started at 335 s (313 s), since the pump's parts side by side only moved CPU from the oscillator and divider runs that fill the first slots. It ended at 1,778 s, and the last of the other rows at 1,751 s.

Why it missed: the longest path is the loop bench at the fast corner, about 300 s of locked rows ahead of it, about 200 s of preset and 1,230 CPU s of transistor run, which the plan's 40 compared cycles and the duty-cycle monitor in the deck fix; with the 143 s of faults after the rows, that path alone takes about 30 minutes. The other rows' CPU (about 14,500 s of bench time over 8 workers) ended within 30 s of it.

## Result

The CI run of 9edf327, which adds to 7319684 only the netlist parsing shared by the pump bench and the fit store and the store's refusal of a fit deck with another include, took 1,626 s (27.1 min): 1,482 s of rows and 134 s of faults, SIGNOFF PASS for both configurations, with a values.csv equal line for line to that of 7319684. Its benches took 12,180 s together against 14,503 s, and the loop's transistor run at the fast corner 998 CPU s against 1,228 for the same 69,572 time steps, so the host ran about a sixth faster. The loop bench at the fast corner started at 256 s and ended at 1,459 s, and the last of the other rows at 1,481 s.

The aim is met in that run with about 3 minutes to spare, and missed by 2 minutes in a run of the same simulations on a slower host, so the margin stays on the pending list. More margin needs both a cheaper duty-cycle monitor in the loop deck (fewer devices, such as a ladder copy without switches) and less CPU in the other benches, the oscillator bench's 7 points of 210 to 290 CPU s first.

## Attempt 4: current-fed ring, no store, no priority changes

What was run: the CI run of 36971c5 in a fresh clone with an empty HOME, with two or three loop runs by hand on the same host for part of it.

Figure: 3,073 s (51.2 minutes), exit 2: the loop bench at the fast corner stopped when an oscillator run of its preset passed its 5 minute time-out, and the faults took 566 s.

Why it failed: the store is gone, every fit of the current-fed ring holds cal for 150 ns after its start and waits longer for its control steps, and the loop's oscillator runs hold cal too. The time-out is 20 minutes from 80bc79e, which has had no CI run.

## Figure on the drawn ring

The CI run of 225f4c2 took 3,046 s (50.8 minutes) on 8 cores with the host to itself, the loop bench at the fast corner the longest path at 2,580 CPU s. The margin stays on the pending list.
The CI run of cf86386, whose simulations equal those of 225f4c2, took 3,493 s (58.2 minutes), its main configuration's rows 2,819 s against 2,428 s, so the same work moves by some 15% from one run to the next.
