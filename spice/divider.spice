* pulse-swallowing divider, ratio 2p + s
* Pulse swallowing frequency divider with low power and compact structure, Journal of Semiconductors, 2012, section 2.4
.subckt divider vdd vss clk p3 p2 p1 p0 s div_out
xpre vdd vss clk mc q prescaler
xfirst vdd vss q l lb p0 ck c0 c0b counter_first
xrest vdd vss q ck c0 c0b p3 p2 p1 s l lb mc div_out counter_rest

* wire load estimate
cwq q vss 2f
cwck ck vss 3f
cwmc mc vss 2f
cwl l vss 2f
cwlb lb vss 2f
cwc0 c0 vss 2f
cwc0b c0b vss 2f
.ends divider
