divider bench, highest frequency: the ring in band 0 with vctrl at vdd, loaded by the divider at ratio 20
.include benches/drivers.spice
.include spice/divider.spice

.param stop=25n

vdd vdd 0 {vdd}
xen en 0 bench_level level={vdd}
xctl vctrl 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xbias vdd 0 en ib_cp ib_vco vmid bias
* stands for the pump's input diode on ib_cp
xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u

* band 0, the fastest
xvco vdd 0 vctrl vmid cal 0 0 0 0 0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk outbuf
croot clk_out 0 200f
xload vdd 0 clk p3 p2 p1 p0 s div divider
cdiv div 0 10f

* ratio 20
xp3 p3 0 bench_level level={vdd}
xp2 p2 0 bench_level level=0
xp1 p1 0 bench_level level={vdd}
xp0 p0 0 bench_level level=0
xs s 0 bench_level level=0

* The tspc stages leave nodes floating at dc, and the operating point fails with slow devices
* when cold. A 100 Gohm shunt on every node settles it and draws at most 12 pA.
.option method=trap rshunt=1e11 klu
* the forced ring node keeps the start off the ring's metastable point
.ic v(ring)=0
* 55 steps a cycle at the fastest ring of every corner, 2.65 ghz
.tran 6.8p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata divider_ring.txt v(clk)
.endc
.end
