# relock_drift

Row relock_drift: relock from ratio 16 to 20 within 2 us on a band table filled before the ring drifted by its own drift from -40 to 125 C, either way, with lock held and vctrl inside the control window through the drift and after the relock (model). Figures are from the model bench, whose blocks are fitted to the schematic at the corner in the same run.

The case works as follows. The ring's frequency in the band preset for 1.0 GHz is measured with cal high at -40 C and at 125 C on the corner's own models, and the ratio of the two is the drift. The logic starts cold at ratio 16 with auto_recal set, which fills all eleven entries. The ring's scale is then ramped by the drift in 0.2% steps every 10 reference cycles while the loop holds ratio 16, and the step to 20 loads the entry that was filled before the ramp. The case runs once with the drift and once with its inverse (a table filled hot and used cold), and the worse figure is printed. After each case the bench waits up to 80 us for lock with busy low, so that a drift beyond the pull range is seen to end in a refill and lock rather than a wait.

## Attempt 1: first-cut oscillator and bias generator, first bench

What was run: `signoff sim signoff/fanclk.toml model --corner typ --out build/model/base_typ`, with the committed oscillator and bias generator.

Figure: 8 us (the length of the case) at typ. The ring runs 47.6% faster at 125 C than at -40 C in band 7.

Why it failed: a 47.6% drift is about four times the pull range from vmid to the window edge at Kvco/f of 0.47 to 0.82 per volt. The loop at ratio 16 ran out of range during the ramp, lock dropped (692 and 732 cycles out of lock), and the refill that followed was still running at the step to 20, so the write only stored the ratio. The bench of this attempt judged the relock alone, so a refill that ended before the step could have let a quick relock on the renewed table pass.

## Attempt 2: first-cut oscillator, bench that judges the drift itself

What was run: the same command at typ, slow and fast (build/model/head2_typ, head2_slow, head2_fast), with the committed oscillator and bias generator. The bench now fails a case whose ramp drops lock or takes vctrl out of the window, or whose relock leaves vctrl outside the window, and it waits for lock after each case.

| corner | drift_pct | relock_drift_us | cycles out of lock in the ramp | vctrl in the ramp | lock with busy low after the write | searches |
|---|---|---|---|---|---|---|
| typ | 47.6 | 8 | 792, 832 | 0.047 to 0.599 V, 0.583 to 1.028 V | 22.5 us, 21.3 us | 6, 6 |
| slow | 59.1 | 8 | 1918, 1435 | 0.080 to 0.569 V, 0.522 to 0.835 V | 8.0 us, 10.0 us | 0, 2 |
| fast | 38.9 | 8 | 0, 390 | 0.188 to 0.642 V, 0.630 to 1.164 V | 8.0 us, 30.6 us | 0, 8 |

Why it failed: the drift, 38.9 to 59.1%, is far beyond the pull range at every corner. At fast the loop held lock through the +38.9% ramp, but only with vctrl down to 0.188 V, where the pump is outside its compliance window. Every case ended in lock with busy low after a refill (drift_hangs = 0), so a drift beyond the pull range does not hang the loop. The fix lies in the oscillator and its bias, whose speed at a fixed band and vmid must move by no more than the pull margin over temperature.

## Attempt 3: redesigned oscillator and bias generator, intermediate version

What was run: the same command with the work tree's oscillator and bias generator while they were being redesigned (a fixed-current path filtered far below the loop bandwidth, weak holds on the bank's off plates, a bias current that moves less with temperature): typ in build/model/tree1530_typ, fast in build/model/tree1540_fast, slow in build/model/tree1555_slow. The slow run in build/model/tree1540_slow stopped in the oscillator fit, because the ring had not settled 24 ns after its start. The fit now waits 40 ns more after every band change, and the slow run was repeated with that fit.

| corner | drift_pct | relock_drift_us | cycles out of lock in the ramp | vctrl in the ramp |
|---|---|---|---|---|
| typ | 0.69 | 0.62 | 0, 0 | 0.614 to 0.625 V, 0.625 to 0.635 V |
| slow | 2.98 | 1.00 | 0, 0 | 0.468 to 0.513 V, 0.513 to 0.560 V |
| fast | -3.68 | 0.46 | 0, 0 | 0.619 to 0.674 V, 0.568 to 0.619 V |

Result: met at every corner with that version of the oscillator, every case relocked from the stale entry without a search, and lock was held through both ramps.

## Attempt 4: redesigned oscillator and bias generator as landed

What was run: the same command at typ, slow and fast (build/model/ring_typ, ring_slow, ring_fast), with the oscillator and bias generator in the work tree after their redesign, and the fit that waits 40 ns after each band change.

| corner | drift_pct | relock_drift_us | cycles out of lock in the ramp | vctrl in the ramp |
|---|---|---|---|---|
| typ | 1.45 | 0.62 | 0, 0 | 0.603 to 0.625 V, 0.625 to 0.648 V |
| slow | 2.98 | 1.00 | 0, 0 | 0.468 to 0.513 V, 0.513 to 0.560 V |
| fast | -2.80 | 0.46 | 0, 0 | 0.623 to 0.664 V, 0.584 to 0.623 V |

Result: met at every corner. Each case relocked from the stale entry without a search, lock was held and vctrl stayed inside the window through both ramps, and no case needed the recovery watch.
