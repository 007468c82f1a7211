monitor divider bench: divide-by-8 from a clock through the output buffer, enabled after 8 ns
.include benches/drivers.spice

.param freq=1.1g stop=66.2n

vdd vdd 0 {vdd}

* ring-like drive into the output buffer
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/freq-100p} {1/freq})
xdrivep clk_mid clk_src vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xdriven clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u
xringp ring clk_mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xringn ring clk_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u
cring ring 0 20f
xcal cal 0 bench_level level=0
xbuf vdd 0 ring cal clk_out clk outbuf
croot clk_out 0 200f

* gate copy of the prescaler's clock devices, on the same clk_int net
xprep vdd clk vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
xpren 0 clk 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=4
cwclk clk 0 5f

* enable from logic
ven en_src 0 pwl(0 0 8n 0 8.1n {vdd})
xenbuf en_src en vdd 0 bench_buffer wp=2.5u

* divider on its own supply, loaded by one logic input
vdiv vdiv 0 {vdd}
xdut vdiv 0 clk en mon_clk mondiv
xnextp next mon_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xnextn next mon_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
cnext next 0 2f
cwmon mon_clk 0 8f

.option method=trap
* the ring node starts at mid-rail, as the ring does, so the buffer's coupling cap needs no settling
.ic v(ring)={vdd/2}
.tran {0.02/freq} {stop} 0 {0.02/freq}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints trantime
wrdata mondiv.txt v(clk) v(en) v(mon_clk) i(vdiv) v(xdut.c0)
.endc
.end
