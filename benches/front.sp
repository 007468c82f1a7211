divider front end bench: the prescaler in divide-by-2 and divide-by-3, each loaded by the counter's first stage
.include benches/drivers.spice
* the output buffer feeds the front end as it does in the divider and is not under test, so it stays a schematic
.include spice/outbuf.spice

.param fin=1.1e9
.csparam fin={fin}

* The dynamic nodes have no dc operating point, so the supply starts at zero and ramps up.
vdd vdd 0 pwl(0 0 1n {vdd})

* input clock, edges in proportion to its period
vclk clk_src 0 pulse(0 {vdd} 0 {0.05/fin} {0.05/fin} {0.45/fin} {1/fin})
xcal cal 0 bench_level level=0

* Each chain is loaded as in the divider. Gate copies stand for the mondiv on clk_int and
* for the counter's upper stages on ck, c0b and c0.

* divide-by-2, mc held low
xdrive2 clk_src ring2 vdd 0 bench_buffer
xbuf2 vdd 0 ring2 cal root2 clk2 outbuf
croot2 root2 0 200f
xmonp2 vdd clk2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1        $ mondiv clock gates, which share clk_int
xmonn2 0 clk2 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
cwclk2 clk2 0 5f
xmc2 mc2 0 bench_level level=0
xpre2 vdd 0 clk2 mc2 q2 prescaler
xfirst2 vdd 0 q2 l lb p0 ck2 c02 c0b2 counter_first
xckp2 vdd ck2 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4         $ clock gates of three upper bits and the output flop
xckn2 0 ck2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=4
cwck2 ck2 0 5f
xc0bp2 vdd c0b2 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=2       $ borrow gates and the bit-1 mux
xc0bn2 0 c0b2 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xc0p2 vdd c02 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ bit-1 mux
xc0n2 0 c02 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* divide-by-3, mc held high
xdrive3 clk_src ring3 vdd 0 bench_buffer
xbuf3 vdd 0 ring3 cal root3 clk3 outbuf
croot3 root3 0 200f
xmonp3 vdd clk3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmonn3 0 clk3 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
cwclk3 clk3 0 5f
xmc3 mc3 0 bench_level level={vdd}
xpre3 vdd 0 clk3 mc3 q3 prescaler
xfirst3 vdd 0 q3 l lb p0 ck3 c03 c0b3 counter_first
xckp3 vdd ck3 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4
xckn3 0 ck3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=4
cwck3 ck3 0 5f
xc0bp3 vdd c0b3 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=2
xc0bn3 0 c0b3 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xc0p3 vdd c03 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0n3 0 c03 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* first stages never reload, so each toggles on every prescaler cycle
xl l 0 bench_level level=0
xlb lb 0 bench_level level={vdd}
xp0 p0 0 bench_level level=0

.option method=trap
.tran {0.02/fin} 66n 0 {0.02/fin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints trantime
wrdata front.txt v(clk2) v(q2) v(c02) v(clk3) v(q3) v(c03)

* The output buffers' coupling caps settle in about 20 ns, so every edge after 30 ns is judged.
* Edges are counted on the samples first and only those are measured, because a measure that
* misses its edge keeps its old value. At least 10 prescaler and 4 counter periods are needed.
let half = vecmax(v(vdd))/2
let tolerance = 0.25
let modes_ok = 0
let worst_period_error = 0
let rows = length(time)
let settled = time[0,rows-2] ge 30e-9

foreach ratio 2 3

  * prescaler periods, each ratio input periods
  let rises = (v(q{$ratio})[1,rows-1] gt half) - (v(q{$ratio})[0,rows-2] gt half)
  let count = floor(mean((rises gt 0.5)*settled)*length(settled) + 0.5)
  let q_ok = 1
  if count lt 11
    * too few edges count as a whole output period of error
    let q_ok = 0
    if worst_period_error lt $ratio
      let worst_period_error = $ratio
    end
  else
    meas tran edge when v(q{$ratio})=$&half rise=1 td=30n
    let previous = edge
    let index = 2
    dowhile index le count
      meas tran edge when v(q{$ratio})=$&half rise=$&index td=30n
      let error = abs((edge - previous)*fin - $ratio)
      if error gt worst_period_error
        let worst_period_error = error
      end
      if error ge tolerance
        let q_ok = 0
      end
      let previous = edge
      let index = index + 1
    end
  end

  * counter stage periods, each two prescaler periods
  let rises = (v(c0{$ratio})[1,rows-1] gt half) - (v(c0{$ratio})[0,rows-2] gt half)
  let count = floor(mean((rises gt 0.5)*settled)*length(settled) + 0.5)
  let c0_ok = 1
  if count lt 5
    let c0_ok = 0
  else
    meas tran edge when v(c0{$ratio})=$&half rise=1 td=30n
    let previous = edge
    let index = 2
    dowhile index le count
      meas tran edge when v(c0{$ratio})=$&half rise=$&index td=30n
      if abs((edge - previous)*fin - 2*$ratio) ge tolerance
        let c0_ok = 0
      end
      let previous = edge
      let index = index + 1
    end
  end

  echo "div{$ratio}_ok = $&q_ok"
  echo "c0_half_div{$ratio}_ok = $&c0_ok"
  let modes_ok = modes_ok + q_ok*c0_ok
end

echo "modes_ok = $&modes_ok"
echo "worst_period_error = $&worst_period_error"
.endc
.end
