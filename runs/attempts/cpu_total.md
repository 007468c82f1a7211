# cpu_total

Aim: the benches' total at most 10,000 CPU s, with the faults' reruns, as the cost table of the datasheet counts it (each bench's own process and its simulators). CPU figures move by 10 to 30% with the load on the host, the same simulation included.

## Attempt 1: fits shared through a store

What was run: the CI run of 9edf327, with block fits kept in build/fit_store and read by later benches and by the faults' reruns.

Figure: 11,645 CPU s for 26 minutes of CI on 8 cores.

Why it failed: the total was over the aim, and the store let a figure rest on a simulation that its own bench did not make, so the store was removed and its cost came back.

## Attempt 2: block benches shortened, no store

What was run: the block benches' waits shortened (the divider's wait from 8 to 4 input periods, the monitor divider's run sized to the slowest band-0 ring, the output buffer's inputs started at their mean, the prescaler's power window moved earlier, the duty-cycle monitor's polarities side by side with its filter wait measured), each checked at typ against its former figures; then the oscillator bench's drift runs read the corner's own temperature from the run at that end. No whole run of this state on the former ring was made.

Figure: about 450 CPU s saved over the block benches and about 2% of the oscillator bench, measured a bench at a time.

Why it failed: the savings are small beside the benches that every fit and the loop need.

## Attempt 3: current-fed ring

What was run: `make signoff` on e075287 (with a transistor supply drop run and other runs by hand beside it on the same host).

Figure: 19,029 CPU s, 16,846 in the rows (loop 4,970, vco 2,393, noise 1,961, model 1,818, pump 1,179, divider_fhigh 1,176) and 2,183 in the faults (half_loop_resistor's three model runs 1,820).

Why it failed: the current-fed ring's filtered gate and control node settle more slowly than the starved ring's, so every oscillator fit now holds cal for 150 ns after the start, the fits wait longer for each control step and for the return of each walk, and the transistor loop and its preset run longer. Every bench fits its own blocks. The aim stays on the pending list with the total of each CI run.

## Figure on the drawn ring

The CI run of 225f4c2, with the ring extracted and its fingers joined (the host to itself): 18,285 CPU s, 16,385 in the rows (loop 6,421) and 1,901 in the faults. Joining the fingers kept the extracted ring's runs as cheap as the schematic's; without it every ring run took about five times as long. The aim stays on the pending list.
