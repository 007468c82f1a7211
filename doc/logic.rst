Logic
=====

The logic starts the loop, searches and keeps the oscillator band of every ratio, detects lock and loss of lock, changes the ratio on request and measures the output frequency and duty cycle. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``fanclk_logic`` at the top. It runs on the 50 MHz reference, except the two counters of mon_clk (the ring divided by 8), which run on mon_clk and are read across a Gray-code crossing.

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - ``fanclk_logic``
     - top: resets, instances and the output register on the falling edge of ref
   * - ``sequencer``
     - start-up, band table fill, closing the loop, time-out, loss of lock and ratio changes
   * - ``band_search``
     - successive approximation of the band, with the last bracketing pair
   * - ``band_table``
     - one band and a valid bit for each ratio from 10 to 20
   * - ``lock_detector``
     - lock and loss of lock from late
   * - ``freq_monitor``
     - monitor windows, MON_COUNT and freq_fault
   * - ``duty_monitor``
     - the two conversions of a duty reading, DUTY and duty_fault
   * - ``registers``
     - register port, control and status
   * - ``clock_counter``
     - free-running mon_clk counter read as Gray code in the reference domain
   * - ``synchronizer``, ``reset_sync``
     - two-flop synchroniser, and reset asserted at once and released after two clock edges

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ref_clk
     - input
     - 50 MHz reference, the logic's clock
   * - reset_n
     - input
     - asynchronous reset, active low, released through a synchroniser in each clock domain
   * - address[3:0], write_data[7:0], write_enable, read_enable
     - input
     - register port, sampled on the rising edge of ref_clk
   * - read_data[7:0]
     - output
     - register read data, valid from the rising edge that samples read_enable
   * - en, cal, band[4:0], p[3:0], s, mon_en, duty_en
     - output
     - to the analog top, each from a flop on the falling edge of ref_clk
   * - duty_pol, duty_code[5:0]
     - output
     - to the duty-cycle monitor, from flops on the rising edge of ref_clk
   * - mon_clk, late, duty_cmp
     - input
     - from the analog top

Every output is driven by a flop with an asynchronous reset, so all of them are known as soon as reset_n is low. After reset, en is 0, cal is 1, band is 16, p is 5, s is 0, mon_en is 0, read_data is 0, and duty_en, duty_pol and duty_code are 0.

Registers
---------

A write is sampled on the rising edge of ref_clk with write_enable high. A read is sampled the same way and its data appear on read_data after that edge, where they stay until the next read. The reference domain leaves reset on the second rising edge after reset_n rises, and a write before that edge is lost.

The register map is in the datasheet, under Registers.

lock and busy follow the logic. lol, cal_fail, freq_fault, err and duty_fault are sticky and are cleared by writing 1 to their bit of STATUS. An event in the same cycle as the clear wins. busy is high from enable until lock, through every search and while the loop waits for lock, and low in lock, in the failed state and while enable is clear.

A write of a RATIO outside 10 to 20, or to any address other than 0, 1, 2, 6 and 8, is refused. It sets err and changes nothing else. A read of an unused address returns 0.

The analog mon_en pin is the CTRL mon_en bit ORed with search active. It rises on the same falling edge as the first band of a search is driven, before the settling cycles, so that a search always has mon_clk even with the bit clear.

Start-up
--------

Setting enable turns on the bias (en) and starts a wait of 64 reference cycles. The sequencer then searches the band of every ratio from 10 to 20 in turn, with cal high, and stores each in the band table. The fill takes 170 cycles a ratio, 1870 cycles in all, so the loop closes 1935 cycles (38.7 us) after enable. It closes at the ratio in RATIO, with the band from its entry, and waits for lock. A RATIO write during the fill only stores the ratio. The fill completes all eleven searches and then closes the loop at the stored ratio.

Clearing enable stops whatever the sequencer is doing, turns off the bias, raises cal and clears lock. The band table is kept, and the next enable fills it again.

Band search
-----------

The search is a 5-bit successive approximation made with cal high, so the ring runs at vmid. Band 0 is the fastest. Each decision drives a trial band and counts mon_clk on the search counter over a window that opens 2 reference cycles after the band is chosen (1.5 cycles after it is driven), so the ring and vmid settle first. The window is 16 cycles long for the first three decisions and 32 for the last two, and its count is compared with 2N and 4N. A count above the target means that the ring runs too fast, so the trial bit is kept and the search moves towards slower bands. The result is the slowest band whose count is above the target.

The last decision counted one band of the pair that brackets the target. The search then counts the other band of the pair over 32 cycles and keeps whichever count is nearer 4N. On a tie it keeps the band of the last decision. When the last decision kept band 31, which is still too fast, band 30 is counted as the other band. A kept count further from 4N than the difference of the two counts plus one (one band step plus one count) raises cal_fail. The band is still stored and the sequence goes on.

Each decision takes its window plus 4 cycles, since the count reaches the reference domain 2 cycles after the window closes. A search takes 168 cycles (3.36 us), and 170 cycles from the sequencer's request to its next step.

A RATIO write during a search other than a fill restarts the search for the new ratio.

Band table
----------

The table holds one band and a valid bit for each ratio. A change to a ratio with a valid entry loads its band without a search. An entry is written at the end of its search, and the band in use is written back whenever lock is asserted. A loss of lock invalidates the entry of the ratio in use. A write of 1 to CTRL flush clears every valid bit, including that of the ratio in use, whose entry is written back at the next lock.

Lock and loss of lock
---------------------

Lock is asserted after 16 reference cycles in a row without late and dropped after 4 cycles in a row with late. The PFD updates late when each comparison ends, and in lock that is at least 0.55 ns after the rising edge of ref (fast corner, ``benches/pfd.sp``), so the lock detector samples late on the rising edge of ref. The sample passes a second flop before it is counted, because out of lock late can change close to that edge, so lock follows late 2 cycles later. After a missing div edge, late rises when the long comparison ends, about one cycle later than the edge that went missing.

A RATIO write or the start of a search clears lock and holds off loss-of-lock detection until lock is asserted again. Only a drop of an asserted lock, or a time-out, counts as a loss of lock.

A lock time-out of 128 reference cycles starts whenever a ratio or a band is applied with the loop closed, and when cal is released. If lock is not asserted within it, that counts as a loss of lock. A loss of lock at an unchanged ratio sets the sticky lol bit and invalidates the ratio's entry. With auto_recal set it starts a refill: all eleven entries are searched again, as at start-up, and the loop then closes at the ratio in RATIO, because drift that moved one entry has moved the others too. With auto_recal clear the loop stays closed with the same band, and a new time-out starts.

A second time-out at the same ratio raises cal_fail, holds cal high so that the ring sits at vmid, and clears busy. The count of time-outs is cleared when lock is asserted, when a RATIO write is accepted and at enable. The failed state is left by a RATIO write, which applies the new ratio, or by clearing enable.

Ratio change
------------

A RATIO write with the loop closed applies the new ratio at once. p and s are n[4:1] and n[0]. When the new ratio has a valid entry, its band is loaded and the loop stays closed. Otherwise cal rises and the band is searched first. The new p, s and band are driven on the falling edge of ref, half a period away from the divider's reload in lock. Every other output to the analog top changes on that edge too.

Frequency monitor
-----------------

The monitor counts mon_clk over windows of 256 reference cycles, so the count is 32N in lock and one count is 0.31% at 0.5 GHz. It runs while the CTRL mon_en bit is set and the loop is closed. Windows follow each other without a gap, and each window's end sample is the next one's start sample. Both samples are taken from the same synchronised Gray count, so the synchroniser's latency cancels. A window restarts after a RATIO write, after a search and after a loss of lock, and a window cut short reports nothing.

Every complete window updates MON_COUNT. freq_fault is judged only on a window that starts and ends in lock, and is set when the count lies outside 32N plus or minus MON_TOL.

MON_COUNT is read in two bytes. Reading the low byte (address 4) holds the high bits for the next read of address 5, and reading the high byte first holds the low byte for the next read of address 4, so both orders return one count even when a window ends between the two reads.

Duty-cycle monitor
------------------

The duty-cycle monitor reads the share of each clk_out period spent high, from the ``dutymon`` cell of the analog top. The cell averages clk_out (duty_pol high) or its inverse (duty_pol low) in an RC filter and compares the average with tap duty_code of a 64-tap string on each falling edge of ref. The logic searches the tap code by successive approximation once with each polarity and reports DUTY = 64 + kH - kL, with kH the code found on clk_out and kL the code found on its inverse. DUTY is the duty cycle in units of 1/128 (0.78 %), 64 at 50 %. The comparator's offset and the filter driver's unequal edges shift both codes the same way, so they cancel in the difference.

The monitor runs while the CTRL duty_en bit is set, the loop is closed and lock is asserted. cal is then low, so clk_out runs at the programmed ratio. A reading is dropped when lock is lost or cleared, and when a RATIO write is applied, and the next reading starts once lock is asserted again. Readings follow each other without a gap while the conditions hold.

.. list-table::
   :header-rows: 1

   * - cycle of a conversion
     - action
   * - 0
     - duty_pol set (high for the first conversion), duty_code set to the first trial code 32
   * - 0.5
     - duty_en rises on the first conversion of a run
   * - 1 to 32
     - filter settling, with the comparator's decisions ignored
   * - 32.5 to 37.5
     - six comparator decisions on the falling edges of ref
   * - 33 to 38
     - duty_cmp taken on each rising edge, which keeps the trial bit when high and tries the next bit
   * - 38
     - the code is final and cycle 0 of the next conversion begins, on the other polarity

A reading is two conversions, 76 reference cycles (1.52 us). At the end of the second, DUTY takes the reading and its valid bit is set, and duty_fault is set when the reading differs from 64 by more than DUTY_TOL. The last reading is kept while the monitor stops. The valid bit is cleared only by clearing duty_en in CTRL.

duty_en is driven with cal on the falling edge of ref, so it falls on the same edge as cal rises when a search opens the loop, and it is never high while cal is high. duty_pol and duty_code change on the rising edge, half a period before the comparator decides, which leaves the string 10 ns to settle. duty_cmp is launched by the falling edge of ref inside the cell and is taken on the next rising edge without a synchroniser, so it is timed as a half-period input path on ref.

The filter's settling count is the SETTLE_CYCLES parameter of ``duty_monitor``, 32 cycles, which is the cell's settling budget after pol changes.

Clock domains
-------------

Each mon_clk counter is a binary counter with a registered Gray copy, which passes a two-flop synchroniser into the reference domain and is converted back to binary there. The search counter has 9 bits and wraps at 512 counts in a 32-cycle window (a ring above 6.4 GHz), and the monitor counter has 11 bits and wraps at 2048 counts in a window (above 3.2 GHz). The Gray bus needs a skew below one mon_clk period between its bits rather than a single-cycle path. The mon_clk flops must meet timing at the ring's highest frequency over 8, 332 MHz for the schematic ring at the fast corner (2.654 GHz in the oscillator bench), because mon_clk runs there during a search. The falling-edge output register sees half-period paths from the rising-edge logic.

mon_clk has its own reset synchroniser, so the counters leave reset on mon_clk edges, and hold their reset state while mon_clk is stopped.

Testbench
---------

The logic bench, ``tb/logic_bench.sv``, closes the loop around the real-number model of the Loop model chapter, with its nominal parameters, through ``tb/system.sv``. ``system`` joins ``fanclk_logic`` to ``fanclk_model``, runs a 50 MHz reference and asserts reset at time zero, and offers tasks for register writes and reads, reset, the ring's scale and waiting for lock. It also gives the logic its own copies of mon_clk, late and duty_cmp (``core_mon_clk``, ``core_late``, ``core_duty_cmp``), which a bench may force without reaching the model.

.. list-table::
   :header-rows: 1

   * - task of ``system``
     - action
   * - ``write_register(address, value)``
     - one write on the register port, from falling edge to falling edge
   * - ``read_register(address, value)``
     - one read, returning read_data
   * - ``read_mon_count(count)``
     - MON_COUNT, low byte first
   * - ``apply_reset()``
     - reset for four cycles, returning once the logic accepts writes; the model keeps its state
   * - ``set_scale(value)``
     - the model's ``vco.scale``
   * - ``set_clk_out_skew(seconds)``
     - the model's ``clk_out_skew_s``, an extra delay of clk_out's falling edge, or of its rising edge when negative, which sets the duty cycle of clk_out
   * - ``set_duty_offset(volts)``
     - the model's ``dutymon.offset_v``, the comparator's input offset
   * - ``wait_cycles(cycles)``
     - rising edges of ref_clk
   * - ``wait_lock(most, cycles)``
     - cycles until lock is asserted, or -1 after most cycles; a lock held from before a write counts once it has dropped

The tasks drive the port from one process at a time.

``python3 -m measure.logic`` compiles the logic, the model and the bench with Icarus, runs them and prints ``failures``, ``cases`` and ``x_outputs``, with ``cpu_s``. It exits non-zero when Icarus is missing, the compile or the run fails or runs past its time limit, or a case line is missing, repeated or unparsed. A case that fails stays in its place and is printed as a miss. An ERROR line from the model's own checks fails the case in progress.

Each case checks its result with assertions, and a few rules are checked in every case: p, s, band and duty_en change only on the falling edge of ref and duty_pol and duty_code only on the rising edge, no output is unknown after reset, cal and mon_en are high while a search runs, busy is low in lock, and duty_en is low while cal is high. Every duty conversion lasts 38 cycles with its first decision 33 cycles after duty_pol changes, and every reading ends after at least 76 cycles of lock with duty_en set in CTRL. A case that needs a locked loop takes over the loop that the previous case left, when that case passed and left it locked at the nominal ring speed with the entry it needs, and otherwise starts from reset and a cold start.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
     - review finding
   * - reset
     - outputs known from the assertion of reset, with late, mon_clk and duty_cmp unknown, and after its release; their reset values; the count of unknown output bits is ``x_outputs``
     -
   * - cold_start
     - bias wait of 64 cycles, eleven searches for ratios 10 to 20 in order, every entry valid and each no slower than the one below it, lock at 16 within the time-out, BAND equal to entry 16, clk_out at 16 times the reference
     - DR-2
   * - relock_auto_recal, relock_manual
     - steps 16, 20, 16, 20, then 10 and 20, with auto_recal set and clear: lock within the time-out, no search, no loss of lock, lol clear, BAND from the table, clk_out at the new ratio; late must stay high for at least 4 cycles in a row during the steps (22 to 25 with the nominal model on the steps through 10), so that the hold-off is exercised
     - DR-1
   * - mon_count_read
     - MON_COUNT read low byte first and high byte first across a window update, at N = 16 with the monitor's input moved 0.2% either side of 512 counts in turn; freq_fault clear inside the tolerance and set with a tolerance of 0, then cleared
     - DR-7
   * - mon_step
     - a step from 16 to 20 in the middle of a window: no freq_fault, the window restarted, the same relock time as without the monitor, MON_COUNT of 640
     - DR-8
   * - refused_writes
     - RATIO 9, 21 and 255, writes to BAND, MON_COUNT, DUTY and addresses 9 and 15: err set and cleared by writing 1, no other register or output changed; RATIO 10 and 20 accepted
     -
   * - duty_reading
     - clk_out set to 40, 50 and 60 % at N = 16, 10 and 20, the last two with a comparator offset of 40 mV and -40 mV (about 2 taps): each reading within 1.1 steps of 128 times the duty cycle that the bench measures on clk_out (one step of quantisation and the filter's ripple budget), valid set, readings 76 cycles apart, no duty_fault with DUTY_TOL at 127
     -
   * - duty_fault
     - clk_out at 40 % and at 60 %: duty_fault clear with DUTY_TOL equal to the reading's distance from 64 and set with one less; kept after a write of 0 and after a clear in the cycle of a new fault; cleared by a write of 1; no duty_fault at 50 % with DUTY_TOL at reset
     -
   * - duty_idle
     - no activity at the duty pins and no reading with duty_en clear, DUTY not valid; duty_en low through a relock from the table and through a search, the last reading kept valid, the first new reading 76 to 78 cycles after lock; valid cleared and readings stopped when duty_en is cleared
     -
   * - stale_entry
     - a step to 20 whose entry holds band 31: time-out after 128 cycles, lol, a refill and lock with another band
     - SR-1
   * - refill_on_recal
     - the ring slowed to 0.75 of its speed in lock: lol, eleven searches in order, no entry slower than before, entry 16 faster, lock at 16
     - SR-2
   * - flushed_search
     - 10 to 20 after a flush: exactly one search, for 20, only entry 20 valid, lock
     - DR-2
   * - search_clock
     - a search with the CTRL mon_en bit clear: the mon_en pin high from the search's start, mon_clk running when the first window opens, lock, no cal_fail, the pin low after the search
     - SR-4
   * - write_mid_search
     - a RATIO write of 12 at the third decision of a search for 20: the search restarts for 12, lock at 12, entry 20 left invalid
     - DR-5
   * - write_during_fill
     - a RATIO write of 12 about 10 us into the fill: stored, the fill goes on through all eleven ratios, the loop closes and locks at 12
     - SR-3
   * - unreachable_auto_recal, unreachable_manual
     - a ring at 0.4 of its speed, ratio 20: with auto_recal, fill, time-out, refill and a second time-out; without it, two time-outs; then cal_fail, cal held, busy and lock low for 300 cycles with no search; a write of 10 then locks
     - DR-5
   * - nearer_band
     - over every search in the run, the kept band is the one whose count the bench itself took nearer 4N, at least one search kept the other band of the pair
     - DR-3

Results
-------

These figures come from one run of ``signoff sim signoff/fanclk.toml logic --corner typ`` on the logic and the loop model with its nominal parameters, so they are model figures and not those of any transistor corner. Relock times run from the RATIO write to the assertion of lock.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failures
     - 0
   * - cases
     - 19
   * - x_outputs
     - 0
   * - CPU time of the bench
     - 105 s
   * - enable to the loop closing at 16
     - 1935 cycles (38.7 us)
   * - relock from the table, 16 to 20 and 20 to 16
     - 24 cycles (0.48 us)
   * - relock from the table, 10 to 20
     - 49 cycles (0.98 us)
   * - relock 10 to 20 with a search for a flushed entry
     - 198 cycles (3.96 us)
   * - lock to the first duty reading
     - 77 cycles (1.54 us)

The duty readings of the duty_reading case were the same at every ratio and comparator offset, except at 50 % with no offset, where clk_out sits exactly on tap 32 in both conversions and the ripple decides the last bit.

.. list-table::
   :header-rows: 1

   * - clk_out duty cycle
     - DUTY, N = 16, no offset
     - DUTY, N = 10 with 40 mV and N = 20 with -40 mV
   * - 40.000 %
     - 51 (39.84 %)
     - 51 (39.84 %)
   * - 50.000 %
     - 63 (49.22 %)
     - 64 (50.00 %)
   * - 60.000 %
     - 77 (60.16 %)
     - 77 (60.16 %)

The bench's planted fault, ``tests/faults/search_wrong_way.patch``, makes the search compare the wrong way, and is caught by the ``logic_bench`` row.
