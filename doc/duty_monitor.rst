Duty-cycle monitor
==================

The duty-cycle monitor sits beside the frequency monitor and reports the share of each period that
clk_out spends high. A filter averages a copy of clk_out, and a comparator clocked by the reference
compares that average with the output of a 6-bit R-2R ladder. The logic runs a
successive-approximation search on the ladder code twice, once on clk_out and once on its inverse,
and keeps the difference of the two codes. Both conversions share the filter driver, the ladder and
the comparator, so what they add alike cancels in the difference. What lies before the polarity
select, and a comparator offset that changes with the common-mode level, does not cancel, so the
accuracy is held by a row of its own over 40 to 60 % at every corner (duty_error, at most 2
percentage points).

Analog block
------------

``dutymon`` is one cell in spice/dutymon.spice, placed in the analog top beside ``mondiv`` and fed
from clk_out.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clk_out, through an inverter gated by en
   * - ref
     - in
     - reference clock; the comparator decides on its falling edge
   * - en
     - in
     - powers the ladder and the comparator and stops the clock tap; low, the block draws leakage
       only and cmp is low
   * - pol
     - in
     - high: the conversion is made on clk_out; low: on its inverse
   * - code[5:0]
     - in
     - compared as code/64 of the supply
   * - cmp
     - out
     - high when the filtered voltage of the polarity that pol selects is above code/64 of the
       supply; held from the falling edge of ref to the next falling edge

The gated inverter takes clk_out into the cell, and two inverters after it give both polarities of
the clock. pol selects one of them through a pair of transmission gates, and one inverter drives two
RC sections of 100 kOhm with 0.14 pF and 100 kOhm with 0.2 pF. A 6-bit R-2R ladder of rppd
(40 and 80 kOhm) gives the reference. A StrongARM comparator evaluates while ref is low, and a
set-reset latch holds its decision until the next falling edge of ref.

Inside the cell the filter follows the inverse of the polarity that pol asks for, and the ladder
gives (64 - code)/64 of the supply, because then each code pin drives its own ladder switch. The
comparison seen at the ports is unchanged.

The filter reaches the comparator through a copy of the ladder whose legs all sit on the filter node,
so both comparator inputs see the same source impedance. The charge that the input pair draws at the
start of a decision then moves both inputs alike. Without the copy the offset was 10 mV to more than
45 mV and grew with the common-mode level. That level differs between the two conversions, so such an
offset does not cancel.

Every stage of the clock path is sized for equal rise and fall delays and for edges that settle well
inside a 400 ps phase at the slow corner. A skew before the polarity select reaches the reading in
full. An edge that does not settle within a phase gives an error that grows with the distance of the
duty cycle from 50 %, and the two conversions do not cancel that either.

The ladder takes the place of a 64-segment string with a 64:1 transmission-gate tree. The tree's 252
switch transistors made a run of the cell about four times longer than the monitor bench can afford,
and its switches work at mid-rail, where little gate drive is left at the slow corner. The ladder's
twelve switches work from the rails.

en low turns off the ladder's supply switch, holds the clock tap high, keeps the comparator in reset
and forces cmp low.

The budgets of the cell and the figures measured on the schematic are given below. The ladder and
load figures come from benches/dutymon_ladder.sp, run by hand, and the others from the dutymon bench
in runs made while the cell was designed. The reading error, the power rows and the mismatch row of
the CI run of commit 9edf327 are the same to the digits given (0.64, 0.89 and 0.36 points; 91.3 and
0.14 uW at typ; 0.06 to 0.89 points over three samples).

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - typ
     - slow
     - fast
   * - load on clk_out, charge over swing of one edge
     - under 3 fF
     - 2.65 fF
     - 2.53 fF
     - 2.81 fF
   * - filter ripple at 0.5 GHz
     - under 0.1 of a tap step (1.9 mV)
     - 0.74 mV
     - 0.51 mV
     - 0.99 mV
   * - filter settling after pol changes, duty 30 to 70 %
     - within 0.1 of a tap step in 32 reference cycles (640 ns)
     - 470 ns
     - 550 ns
     - 400 ns
   * - ladder settling after a 32-step change
     - within 0.1 of a tap step before the falling edge of ref (10 ns)
     - 0.004 of a step
     - 0.008 of a step
     - 0.002 of a step
   * - comparator offset
     - cancels to first order; kickback and hysteresis under 0.25 of a tap step
     - within 0.2 of a step from 0.49 to 0.84 V; 1.1 steps at 0.36 V
     - within 0.2 of a step, except 0.97 of a step at 0.68 V
     -
   * - power at 1 GHz, enabled
     - at most 100 uW
     - 91.3 uW
     - 78.7 uW
     - 105.3 uW
   * - power with en low
     - at most 1 uW
     - 0.14 uW
     - 0.16 uW
     - 0.13 uW
   * - reading error, worst of the four points
     - at most 2 percentage points
     - 0.64
     - 0.89
     - 0.36

The settling figures are measured on the bench's 40 to 60 % step and extended to a 30 to 70 % step
with the measured slowest time constant. The comparator offset is the filter level at which cmp
turns, against the ladder's ideal level, over a sweep of the common-mode level with the filter held
from a source. It therefore holds the ladder's own error, which is 0.4 of a step at code 26 at the
slow corner, and the offset's budget is not met at 0.68 V there nor at the 0.36 V that a 30 % or
70 % duty cycle brings. The slow corner's 0.68 V lies in the bench's 60 % points, whose reading error
stays inside its limit. Duty cycles of 30 and 70 % are not run.
Over three mismatch samples at the typical corner, 1.0 GHz and 40 %, the reading error was 0.06 to
0.89 points and the filter's own error moved by up to 0.6 points. The power budget binds at the
typical corner only, and the fast corner draws 105 uW.

The bench's run settings (reltol 2e-3, 20 steps a clock period) keep each conversion near 40 CPU
seconds. Against reltol 1e-4 and 50 steps a period, one point's error moved by up to 0.3 points.

Logic
-----

duty_monitor.sv runs in the reference domain while the DUTY_EN bit of CTRL is set, the loop is
closed and lock is asserted, so cal is low and clk_out runs at the programmed ratio. Each reading is
two conversions of 32 settling cycles and six decision cycles each, 76 reference cycles (1.52 us) in
all, and readings follow each other without a gap. A decision bit is set on a rising edge of ref,
the comparator decides on the falling edge, and the logic takes cmp on the next rising edge. cmp is
launched by ref inside the analog block, so the logic times it as an input on ref.

With kH the code found with pol high and kL the code found with pol low, the reading is
DUTY = 64 + kH - kL, which is the duty cycle in units of 1/128 (0.78 %). DUTY_FAULT in STATUS is set
when a reading differs from 64 by more than DUTY_TOL.

A reading in progress is dropped when lock drops or a RATIO write is applied, and the next one
starts once lock is asserted again, because a relock moves the frequency that the filter averages.
en is driven with cal on the falling edge of ref, so it falls on the same edge as cal rises and is
never high while clk_out is held low. The last reading stays in DUTY while the monitor stops, and
its valid bit is cleared only when DUTY_EN is cleared.

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Bits
     - Reset
   * - CTRL
     - 0
     - bit 4 DUTY_EN
     - 0
   * - STATUS
     - 2
     - bit 6 DUTY_FAULT, sticky, write 1 to clear, a new fault wins over a clear in the same cycle
     - 0
   * - DUTY
     - 7
     - bit 7 valid, bits 6:0 the last reading, read only
     - 0
   * - DUTY_TOL
     - 8
     - bits 6:0
     - 6 (4.7 %)

The model of the cell, ``fanclk_dutymon``, filters clk_out or its inverse through two first-order
sections and compares the result with code/64 of the supply on the falling edge of ref. Its slower
time constant (80 ns) is the one that the dutymon bench measures on the schematic at typ with the
load of the ladder copy, and the faster one (6 ns) is the other pole of the two loaded sections at
the kit's nominal values. The decision delay (0.5 ns) is a nominal value. The logic bench moves the duty cycle of clk_out
through the model's output skew and sets the comparator offset to show that it cancels.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it prints
   * - dutymon
     - command, every corner
     - duty_error_pct, the largest difference between the reading and the duty cycle measured on
       the cell's input, over 0.5, 0.75 and 1.0 GHz and duty cycles of 40 to 60 %; power_uw
       enabled at 1 GHz; off_power_uw
   * - dutymon_mismatch
     - command, typ, three fixed-seed mismatch samples
     - duty_error_pct at 1.0 GHz and 40 %, where skews before the polarity select weigh most
   * - logic
     - command, no corners
     - the logic bench's duty cases around the model's dutymon
   * - loop
     - command, every corner
     - the closed loop with the monitor enabled on clk_out

The bench drives pol and the code from sources through the bench drivers with the logic's timing.
It steps the code one reference cycle at a time across 17 codes centred on the ideal code of the
input's duty cycle and reads cmp at each, then works out the code that the logic's search would
reach. A reading outside that window fails the bench, since it is then more than 6 % off.

Each conversion of a point is a run of its own, and the two run side by side. The filter starts
at the level that the set duty cycle gives, which lies within 1.5 tap steps of its own at typ, and
the bench waits 21 reference cycles before the first code. That leaves 0.05 of a step from a start
3 steps away with a time constant of 100 ns, against the filter's 95 ns at the slow corner and 77 to
85 ns at typ. The logic's 32 settling cycles start from the other polarity's level instead. A
conversion fails if the filter's mean over the reference cycle before its last decision differs from
that before its first by more than 0.25 of a step. Once settled it moves by up to 0.08 of a step
across a window, as the comparator's kick follows the code. A run that stops with too small a time
step, which happens now and then at a comparator decision, is run once more with 21 steps a clock
period.
