Noise budget
============

The noise bench estimates the random jitter of clk_out at 1.0 GHz (N = 20), integrated from 10 kHz to 25 MHz, which the specification limits to 12 ps rms. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is built from simulated sensitivities and device noise. It is always an estimate, and the jitter of a noiseless transient is never taken for random jitter.

The bench is ``python3 -m measure.noise``, a command bench that runs at every corner on the schematic netlist. Its decks are ``benches/noise_ring.sp``, ``benches/noise_held.sp`` and ``benches/noise_pump.sp``, which the script fills through small include files in the run folder.

Sources
-------

Five sources are added. Each is taken at its own input to the loop, shaped by the loop fitted at the same corner, and integrated over the band.

.. list-table::
   :header-rows: 1

   * - source
     - input to the loop
     - taken from
   * - ring and its bias
     - oscillator phase
     - impulse sensitivity from charge kicks, device noise from .noise of the ring held at 16 points of its cycle
   * - pump and its bias
     - noise current into vctrl
     - .noise of the pump with up and dn on and vctrl held at the lock point, scaled by the on-time
   * - filter
     - noise voltage in series with R
     - thermal noise 4kTR of the fitted R at the corner's temperature
   * - divider and PFD
     - phase at the PFD
     - white edge jitter, estimated from the ring's own stages (see below)
   * - reference
     - phase at the PFD
     - an assumed floor of -150 dBc/Hz at 50 MHz, typical of a crystal oscillator, flat over the band

Ring
----

The ring is run free at the band and control voltage that give 1.0 GHz at the corner. The band is found by a binary search at vmid in short runs of the ring with its bias and output buffer, and vctrl by a secant on the measured frequency, to within 0.5%. The search runs take 50 steps a cycle, and every later run takes one 200th of the measured period as its step, with trap integration.

The impulse sensitivity is taken from one transient that repeats the quiet run and adds 49 charge kicks of 1 fC (a current pulse of 8 ps) in 51 intervals of 6 cycles. Every ring node is kicked at 16 phases of the cycle. One phase of one node gets a second kick of 2 fC, which must give twice the shift within 10%, and two intervals carry a kick of no charge, whose fitted shifts are the numerical floor. Each kick's shift is fitted from the edges of all ring nodes, both directions, in the 2.5 cycles before it and in the 2.5 cycles that follow the 2.5 cycles the ring takes to recover. A shift Δt of a kick of charge q at phase x gives the sensitivity h(x) = -2π f Δt / q in rad/C, so an earlier edge is a phase advance.

The ring's device noise comes from .noise runs with every ring node held by a voltage source at the voltage it has at one of 16 points of the cycle, and the bias and output buffer in place. The current that each holding source takes up is the noise that the devices inject into that node. Each device's white and flicker parts are read separately. An ac run with a test current across each device's channel gives the sign of its path into each node, which matters for the bias devices that reach all three nodes at once.

The two combine as in Hajimiri and Lee's treatment (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998). For each device the weighted path w(x) = Σ h_k(x) s_k(x) √S_k(x, f) is formed over the ring nodes k, with s the sign of the path and S the noise density that the device injects there. Its frequency noise is the square of the cycle mean of w for the noise at the offset itself, white and flicker apart, plus the variance of w along the cycle taken with the noise near the carrier, for the white noise that folds down from the harmonics. Devices are independent. The phase noise is that frequency noise over (2π f)².

The devices fall in five groups, and the bench prints each group's part of the phase noise at 1 MHz. The script reads the oscillator vco from its parent file and its cells vco_bias and ring from the netlist. The ring's devices are grouped by their connections, so the schematic ring and the extracted one, whose devices are renumbered and whose fingers may be listed one by one, give the same groups. vco_bias is grouped by device name. A device that falls in no group, or in two, fails the bench. Parasitic capacitors and transistors with a shorted channel carry no channel noise and are left out.

.. list-table::
   :header-rows: 1

   * - group
     - devices
   * - stage
     - the ring's transistors whose gate and one side of the channel are both on ring nodes (the inverters)
   * - bank
     - the band capacitors, and the ring's transistors whose channel reaches a capacitor's plate (the switches and the plates' pull-ups)
   * - fixed
     - the ring's transistors gated by pfx or pcas (the fixed source and its cascode), and in vco_bias the filter (xrf, the pass gate xbf and xbfn and the cal inverter xcalp and xcaln), the diode xpin and the cascode's bias (xpm, xnk, xnkc, xpkd)
   * - control
     - the ring's transistors gated by pctl (the control source), and in vco_bias the control diode xpcd, the control current (xnct, xrct) and the select (xcsp, xcsn, xtvn, xtvp, xtmn, xtmp)
   * - bias
     - every device of the bias generator

The ac runs that give the paths use one test source for each pair of nets that a device's channel joins, since its transfer depends on the nets alone. Parallel devices and an extracted ring's fingers share it, with the sign of each device's orientation.

The quiet run also measures the supply current of the oscillator and of the bias generator, each through its own zero-volt source, averaged over the whole periods after the ring has settled. Their sum times vdd is the power P of the figure of merit, FOM = -L(1 MHz) + 20 log10(f / 1 MHz) - 10 log10(P / 1 mW), with L the ring's free-running phase noise. The output buffer is left out of P.

The slow term carries the flicker and the bias noise, so it is checked against the ring itself. A dc current through the device with the largest part at 1 MHz must move the ring's frequency by the cycle mean of h times that device's path, within 10%, or the bench fails.

Pump
----

In lock the up and dn switches are both on for the PFD's reset pulse and steer their currents away from vctrl for the rest of the reference period. The noise current into vctrl is taken from .noise with both switches on and vctrl held at the lock point, for the pump's and the bias generator's devices. The duty is the fitted reset pulse width (pfd_reset_s) times 50 MHz. White noise is scaled by the duty and flicker by the duty squared, because the flicker changes little within one pulse. A static offset that lengthens one pulse is left out.

Divider and PFD
---------------

The divided edge and both PFD paths are taken to add white jitter at the same rate per unit of delay as the ring's own stages, the devices whose path reaches one ring node only. The rate is read from their part of the ring's phase noise at 25 MHz, and the delay is the fitted divider delay plus twice the PFD delay. The edge jitter σ gives a phase noise of 2 (2π 50 MHz σ)² / 50 MHz at the PFD.

Loop
----

The loop is fitted in the same run by ``measure.fit.fit_blocks`` for the band found above, and the transfers to the output phase come from ``measure.transfer`` at the lock point. They include the PFD's sampling delay exp(-sT/2) and the measured PFD and divider delays. With G the open-loop gain, N = 20, Icp the fitted pump current, Kvco the local gain in Hz/V, and C2 taken with the load on vctrl, their magnitudes are:

.. list-table::
   :header-rows: 1

   * - input
     - transfer
   * - oscillator phase
     - 1 / (1 + G)
   * - phase at the PFD
     - N G / (1 + G)
   * - pump current
     - (2π / Icp) N G / (1 + G)
   * - voltage in series with R
     - Z_C2 / (R + Z_C1 + Z_C2) · 2π Kvco / s / (1 + G)

The output phase noise of each source is integrated from 10 kHz to 25 MHz on 400 points, each interval taken as a power law. The rms jitter is the square root of the total over 2π × 1.0 GHz.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - jitter_ps
     - estimated rms jitter at 1.0 GHz from 10 kHz to 25 MHz, held by the jitter row
   * - share_vco_pct, share_pump_pct, share_filter_pct, share_divider_pct, share_reference_pct
     - each source's part of the total phase variance
   * - vco_1mhz_dbc
     - the ring's free-running phase noise at 1 MHz
   * - ring_power_mw
     - power of the oscillator and its bias generator in the quiet run
   * - ring_fom_db
     - the ring's figure of merit at 1 MHz, held by the goal ring_fom
   * - share_stage_pct, share_bank_pct, share_fixed_pct, share_control_pct, share_bias_pct
     - each device group's part of the ring's phase noise at 1 MHz
   * - ring_ghz, band, vctrl_v
     - the ring's operating point
   * - pump_duty_pct
     - the pump's on-time share of a reference period
   * - edge_jitter_fs
     - estimated divider and PFD edge jitter
   * - slope_check_pct
     - error of the predicted frequency shift in the dc check

``measure/noise_plot.py`` draws ``doc/plots/phase_noise.png`` from a run's ``noise_budget.txt``, which holds the ring's free-running phase noise and each source's output phase noise against offset.

Results
-------

The figures below are estimates on the schematic with the extracted ring and front end, from the noise bench of the CI run of 225f4c2, one run a corner, with the loop fitted in the same run. They meet the specification's 12 ps at every corner. The goals of 6 ps and of a ring figure of merit of 150 dB are missed by 0.6 to 1.6 ps and by up to 0.6 dB, and are on the pending list with their attempts in ``runs/attempts/ring_fom.md``.

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl
     - jitter_ps
     - share_vco_pct
     - share_pump_pct
     - share_filter_pct
     - share_divider_pct
     - share_reference_pct
     - slope_check_pct
   * - typ
     - 3, 0.572 V
     - 7.37
     - 93.9
     - 4.13
     - 1.78
     - 0.008
     - 0.189
     - 3.6
   * - slow
     - 1, 0.567 V
     - 7.59
     - 91.8
     - 6.09
     - 1.91
     - 0.016
     - 0.171
     - 3.3
   * - fast
     - 6, 0.636 V
     - 6.58
     - 95.0
     - 3.06
     - 1.73
     - 0.005
     - 0.243
     - 3.1

The ring's own figures, with its groups' parts of its phase noise at 1 MHz (the bank's part is under 1%):

.. list-table::
   :header-rows: 1

   * - corner
     - vco_1mhz_dbc
     - ring_power_mw
     - ring_fom_db
     - share_fixed_pct
     - share_control_pct
     - share_bias_pct
     - share_stage_pct
   * - typ
     - -89.1
     - 0.892
     - 149.7
     - 72.1
     - 18.1
     - 5.3
     - 4.1
   * - slow
     - -89.5
     - 0.765
     - 150.7
     - 64.4
     - 21.7
     - 4.6
     - 8.6
   * - fast
     - -89.7
     - 1.082
     - 149.4
     - 70.1
     - 21.3
     - 5.2
     - 3.1

The ring still sets the figure, now at -89.1 to -89.7 dBc/Hz at 1 MHz against -84.3 to -85.3 for the starved ring of the CI run of 622c0e5 (10.2, 11.6 and 8.8 ps). With the bias generator's noise filtered on both the fixed source's gate and the cascode's bias, what is left is the fixed source itself (xpf, 360 um by 2 um) and the control source, whose 0.5 um devices were chosen for the control node's settling.

The plot ``doc/plots/phase_noise.png`` was drawn by ``make plots`` from the typical corner's run above (its noise_budget.txt).

Assumptions
-----------

- The reference has a flat phase noise floor of -150 dBc/Hz at 50 MHz. A crystal reference is typically at or below this from 10 kHz up.
- The ring's devices are held quasi-statically: the noise at each point of the cycle is that of the ring stopped at those node voltages.
- A device's flicker is one noise process whose size follows its bias along the cycle.
- The white noise near the carrier's harmonics is taken at the carrier frequency for every harmonic, which can only overstate it.
- The output buffer's own noise is left out. It reaches the ring only through its coupling capacitor, and its added jitter on clk_out is a few femtoseconds.
- The filter resistor has thermal noise only.
- The divider and PFD gates add jitter per unit of delay at the rate of the ring's stages.

Tests
-----

``tests/test_noise.py`` checks the kick fit on a synthetic ring whose sensitivity is a sine, the white and flicker combination against the rms and mean of a sine, the addition of correlated paths, the integral of a flat -100 dBc/Hz spectrum (11.25 ps by hand) and of power laws, the conversions between dBc/Hz, rad²/Hz and ps, the shares in both orders, the figure of merit of -90 dBc/Hz at 1.0 GHz with 1 mW (150 dB by hand), the device groups with unequal parts in both orders, the grouping of a small schematic ring and of the same ring extracted (renumbered devices, split fingers, parasitic capacitors) to the same shares, a device outside every group or in two, a missing ring, the supply power of a synthetic run, the loop transfers with the first-cut values, and the failure of garbled, missing and short inputs.
