outbuf bench: power, duty cycle and input capacitance, and clk_out gated by cal
.include benches/drivers.spice

* ring-like drive through the ring's output resistance
.param freq=1e9 edge=150p
vdd vdd 0 {vdd}
vsrc src0 0 pulse(0.3 {vdd-0.3} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
* The input starts from its mean, the coupling cap's charge as it runs, and steps to the pulse's
* low level in the first picosecond. The buffer then settles within 10 ns, where it took 40 ns from
* the low level.
vop src src0 pwl(0 {vdd/2-0.3} 1p 0)
rsrc src in 1k
xcaloff caloff 0 bench_level level=0
xdut vdd 0 in caloff clk_out clk_int outbuf
croot clk_out 0 200f
cdiv clk_int 0 20f

* cal toggled at ten phases of the ring, 5 ns high each time
vgate vgate 0 {vdd}
vgsrc gsrc0 0 pulse(0.3 {vdd-0.3} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vgop gsrc gsrc0 pwl(0 {vdd/2-0.3} 1p 0)
rgsrc gsrc gin 1k
vcal cal_src 0 pwl(0 0
+ 7.05n 0 7.1n {vdd} 12.05n {vdd} 12.1n 0
+ 15.25n 0 15.3n {vdd} 20.35n {vdd} 20.4n 0
+ 23.45n 0 23.5n {vdd} 28.65n {vdd} 28.7n 0
+ 31.65n 0 31.7n {vdd} 36.95n {vdd} 37.0n 0
+ 39.85n 0 39.9n {vdd} 45.25n {vdd} 45.3n 0)
xcalbuf cal_src cal vdd 0 bench_buffer
xgate vgate 0 gin cal gate_out gate_int outbuf
cgroot gate_out 0 200f
cgdiv gate_int 0 20f

* small-signal copy for the input capacitance
vddac vddac 0 {vdd}
vac inac 0 dc {vdd/2} ac 1
xac vddac 0 inac caloff acout acint outbuf
cacroot acout 0 200f
cacdiv acint 0 20f

.option method=trap
.tran 2p 49n

.control
set num_threads=1
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vac))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"

* duty and power over whole periods after settling, on a uniform grid
tran 2p 49n 0 5p
let level = v(vdd)[0]
set supply = "$&level"
let level = level/2
set half = "$&level"

* clk_int keeps running: 30 periods from the first cal edge
meas tran int_span trig v(gate_int) val=$half rise=1 td=7n targ v(gate_int) val=$half rise=31 td=7n
let gated_int_period_ps = 1e12*int_span/30
echo "gated_int_period_ps = $&gated_int_period_ps"
meas tran first_fall when v(gate_out)=$half fall=1 td=5n
set first = "$&first_fall"

linearize v(clk_out) v(clk_int) i(vdd) v(gate_out)
let step = time[1] - time[0]

* clk_out under cal: the highest level from two and a half periods after each cal rise to its fall
compose starts values 9.55n 17.75n 25.95n 34.15n 42.35n
compose stops values 12.05n 20.35n 28.65n 36.95n 45.25n
let gated_peak = 0
let index = 0
repeat 5
  let inside = (time ge starts[index]) and (time le stops[index])
  let peak = vecmax(v(gate_out)*inside)
  if peak gt gated_peak
    let gated_peak = peak
  end
  let index = index + 1
end
let clk_out_held_low = gated_peak lt 0.2*$half
let gated_peak_mv = 1e3*gated_peak

* every clk_out pulse from 5 ns, one a period in windows centred on the low phase
let high = v(gate_out) gt $half
let shortest = 1
let pulses = 0
let period = 1e-9
let start = $first + 0.25*period
repeat 42
  let inside = (time ge start) and (time lt start + period)
  if vecmax(v(gate_out)*inside) gt 0.2*$half
    let width = mean(high*inside)*length(high)*step
    if width lt shortest
      let shortest = width
    end
    let pulses = pulses + 1
  end
  let start = start + period
end
let clk_out_min_pulse_ps = 1e12*shortest

let window = (time ge 25n) and (time lt 45n)
let power_uw = -mean(i(vdd)*window)/mean(window)*$supply*1e6
let duty_out_pct = 100*mean((v(clk_out) gt $half)*window)/mean(window)
let duty_int_pct = 100*mean((v(clk_int) gt $half)*window)/mean(window)
echo "power_uw = $&power_uw"
echo "duty_out_pct = $&duty_out_pct"
echo "duty_int_pct = $&duty_int_pct"
echo "clk_out_pulses = $&pulses"
echo "clk_out_held_low = $&clk_out_held_low"
echo "gated_peak_mv = $&gated_peak_mv"
echo "clk_out_min_pulse_ps = $&clk_out_min_pulse_ps"

alterparam freq=2e9
alterparam edge=100p
reset
tran 1p 35n 0 3p
linearize v(clk_int)
let window = (time ge 15n) and (time lt 35n)
let duty_int_2g_pct = 100*mean((v(clk_int) gt $half)*window)/mean(window)
echo "duty_int_2g_pct = $&duty_int_2g_pct"
.endc
.end
