Logic
=====

The logic is not built yet. This page holds the behaviour that it must have, so that the logic bench can be written against it. Every rule here is also a row of ``signoff/pending`` until the logic bench covers it.

The logic runs on the reference clock. The band search counter and the frequency monitor counter run on mon_clk.

Start-up
--------

After enable the sequencer turns on the bias and waits 64 reference cycles. It then searches the band of every ratio from 10 to 20 and fills the band table, which takes about 35 us. A RATIO write during the fill only stores the new ratio, and the fill is completed. The loop is then closed at the stored ratio and the sequencer waits for lock.

Band search
-----------

The search is a 5-bit successive approximation made with cal high, so the ring runs at vmid. Each decision counts mon_clk on the search counter, after 2 cycles of settling, over 16 reference cycles for the first three decisions and 32 for the last two. The other band that brackets the target is then counted over 32 cycles, and the band whose count is nearer 4N is kept. A kept count more than one band step plus one count from 4N raises cal_fail.

The analog mon_en pin is driven by the mon_en bit of CTRL ORed with search active. It is asserted before the settling cycles, so that a search never runs without mon_clk.

Band table
----------

The table holds one band for each ratio. A return to a ratio loads its band without a search, and the band in use is written back whenever lock is asserted. A loss of lock that forces a new search refills the whole table, as at start-up, before the loop is closed at the programmed ratio, because drift that moved one entry has moved the others too.

Lock and loss of lock
---------------------

Lock is asserted after 16 reference cycles in a row without late and dropped after 4 cycles in a row with late. The PFD updates late when each comparison ends, and in lock that is at least 0.55 ns after the rising edge of ref (fast corner, ``benches/pfd.sp``), so the lock detector samples late on the rising edge of ref. After a missing div edge, late rises when the long comparison ends, about one cycle later than the edge that went missing. A RATIO write or the start of a search clears lock and holds off loss-of-lock detection until lock is asserted again.

A lock time-out of 128 reference cycles starts whenever a ratio or a band is applied with the loop closed, and when cal is released. A time-out counts as a loss of lock. A loss of lock at an unchanged ratio sets the sticky lol bit, invalidates the ratio's entry and, with auto_recal set, starts a new search. A second time-out at the same ratio raises cal_fail, holds cal high so that the ring sits at vmid, and clears busy.

Ratio change
------------

A RATIO write gives N. The new p, s and band are driven on the falling edge of ref, half a period away from the divider's reload in lock. A value outside 10 to 20 is refused and sets err. A write during a search, other than during the start-up fill, restarts the search for the new ratio.

Frequency monitor
-----------------

The monitor counts mon_clk over 256 reference cycles, so the count is 32N in lock. The start and stop of the window pass through the same synchroniser, so its latency cancels. A window restarts after a RATIO write, a search or a loss of lock, and freq_fault is judged only on a window that starts and ends in lock, outside 32N plus or minus MON_TOL. Reading the low byte of MON_COUNT holds its high bits for the read of address 5.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - contents
   * - 0
     - CTRL
     - enable, auto_recal, mon_en, flush (clears the band table)
   * - 1
     - RATIO
     - n[4:0], 10 to 20
   * - 2
     - STATUS
     - lock, lol (sticky, write 1 to clear), cal_fail, freq_fault, busy, err
   * - 3
     - BAND
     - the band in use
   * - 4, 5
     - MON_COUNT
     - last monitor count, 11 bits
   * - 6
     - MON_TOL
     - monitor window half-width in counts, reset value 6
