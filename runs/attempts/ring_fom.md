# ring_fom and jitter_target

Goals ring_fom (the free-running ring's figure of merit at 1 MHz from 1.0 GHz, at least 150 dB) and jitter_target (random jitter at 1.0 GHz, 10 kHz to 25 MHz, at most 6 ps), at every corner. Both figures are from the noise bench on the schematic with the extracted front end, and the jitter is an estimate from simulated sensitivities and device noise. The ring's power is that of the ring and its bias in the same run.

## Attempt 1: starved ring with a filtered fixed current

What was run: the noise bench at the three corners in the CI run of 9edf327, on the ring whose three stages each copied the fixed and control currents through their own starving mirrors.

Figure: -84.4 dBc/Hz at 1 MHz with 0.98 mW at typ, a figure of merit of 144.5 dB; jitter 10.2, 11.6 and 8.8 ps at typ, slow and fast.

Why it failed: 73% of the ring's noise at 1 MHz came from the three bias diodes that every stage copied (the starving diode 45%, the nbias branch 28%), unfiltered.

## Attempt 2: current-fed ring, first state

What was run: `signoff sim signoff/fanclk.toml noise --corner C` at typ, slow and fast on the current-fed ring (three plain inverters on a rail fed by a cascoded fixed source and a control source), with 1 um control devices, a 400 kohm filter with a thin-oxide gate capacitor and the cascode bias mirrored from ib_vco outside the filter.

Figure: at fast 149.87 dB and 6.37 ps, with the groups at 1 MHz at bias 43%, fixed source 29%, control 24% and stages 4%. At typ and slow the bench stopped in its oscillator fit, which found the ring 0.5 to 0.8% apart before and after its walk (recorded in the failure notes).

Why it failed: the cascode bias carried the bias generator's noise to the rail around the filter, and at typ and slow the fit could not run.

## Attempt 3: cascode bias from the filtered gate

What was run: the noise bench at the three corners in a signoff run of e075287, on the ring of that commit: the cascode bias mirror takes its gate from the filtered node, the filter is 400 kohm on the fixed source's own gate capacitance, and the control diode and source are 0.5 um long so that the control node settles within some 5 ns.

Figure: ring_fom 149.58, 150.68 and 149.40 dB, jitter 7.47, 7.66 and 6.58 ps at typ, slow and fast. At 1 MHz the fixed source group takes 61 to 70%, the control group 20 to 24%, the bias 4 to 5% and the stages 3 to 9%.

Why it missed: the bias's share is gone, and the fixed source itself (xpf, 360 um by 2 um) now sets the ring's noise, with the control source next. The 0.5 um control devices, chosen for the control node's settling, carry four times the flicker of the 1 um ones of attempt 2. More gate area on xpf adds gate capacitance to the filtered node, which lengthens the bypass's settling that every band search and oscillator fit waits for (150 ns at slow today), and the fixed source has under 0.3 V of headroom at the slow corner. Both goals stay on the pending list with these figures.
