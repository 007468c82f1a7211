# supply_drop_lock

Row supply_drop_lock of the project's configuration: in the model, locked at N = 20, the supply falls by 60 mV in 100 ns, and the lock flag must hold and lol stay clear (supply_drop_failures at most 0) at every corner. The model's pushing is fitted at each corner by two runs of benches/model_supply.sp on the schematic, at the band and vctrl preset for 1.0 GHz, from vdd to vdd - 60 mV. At the slow corner that is 1.14 to 1.08 V.

## Attempt 1: starved ring on vdd

What was run: `signoff sim signoff/fanclk.toml model --corner C` at typ, slow and fast on the starved ring whose stages ran from vdd (the supply branch's runs of a60f2c2 and f0b95b7).

Figure: pushing +87.3, +110.7 and +61.4%/V; largest skew 2.886, 4.277 and 1.838 ns, with 24, 33 and 17 late comparisons in a row, so lock was lost at every corner.

Why it failed: the stages' sources followed vdd, so the ring moved more with its supply than with vctrl.

## Attempt 2: current-fed ring

What was run: the model bench at the three corners in a signoff run of e075287, on the current-fed ring (stages on a rail fed by a cascoded fixed source with a filtered gate and a control source).

Figure: pushing +9.82, +35.43 and +5.95%/V at typ, slow and fast; skew 0.353, 1.388 and 0.204 ns; late 0, 13 and 0. The row holds at typ and fast and fails at slow (2 failures: lock dropped and lol set).

Why it failed: at the slow corner the fixed source and its cascode have under 0.3 V between vdd and the rail, and the cascode runs with 0.08 to 0.1 V across it. Below 1.14 V the stack's current falls with its own voltage, so the pushing from 1.14 to 1.08 V is three and a half times that from 1.14 to 1.26 V (16.6%/V in the oscillator bench's row).

## Attempt 3: cascode twice as wide

What was run: `signoff sim signoff/fanclk.toml model --corner slow` on a copy of e075287 with the cascode xpk at 480 um instead of 240 um, so that it needs less voltage at the same current.

Figure: pushing +28.6%/V, skew 1.095 ns, 7 late comparisons in a row, 2 failures. Phase margin 58.56 degrees.

Why it failed: the wider cascode moved part of the headroom to the fixed source but left the stack under 0.3 V, and 7 late comparisons in a row still drop lock at four. The change was not kept, since it did not meet the row and was not run at the other corners.

## Next

The stack needs more voltage at the slow corner: a lower rail (wider stage devices, which moves the bands and the range) or fixed devices with less saturation voltage at the same current and gate area. The row stays on the pending list at the slow corner with the figure of attempt 2.

## Figure on the drawn ring

The CI run of 225f4c2, with the ring extracted: pushing +9.62, +32.38 and +5.22%/V at typ, slow and fast; skew 0.332, 1.209 and 0.177 ns; late 0, 9 and 0 in a row. The row still fails at slow (2 failures) and stays on the pending list.
