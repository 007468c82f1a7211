outbuf bench: power, duty cycle and input capacitance, and clk_out gated by cal
.include benches/drivers.spice

* ring-like drive through the ring's output resistance
.param freq=1e9 edge=150p
vdd vdd 0 {vdd}
vsrc src 0 pulse(0.3 {vdd-0.3} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc src in 1k
xcaloff caloff 0 bench_level level=0
xdut vdd 0 in caloff clk_out clk_int outbuf
croot clk_out 0 200f
cdiv clk_int 0 20f

* cal toggled at ten phases of the ring, 5 ns high each time
vgate vgate 0 {vdd}
vgsrc gsrc 0 pulse(0.3 {vdd-0.3} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rgsrc gsrc gin 1k
vcal cal_src 0 pwl(0 0
+ 22.05n 0 22.1n {vdd} 27.05n {vdd} 27.1n 0
+ 30.25n 0 30.3n {vdd} 35.35n {vdd} 35.4n 0
+ 38.45n 0 38.5n {vdd} 43.65n {vdd} 43.7n 0
+ 46.65n 0 46.7n {vdd} 51.95n {vdd} 52.0n 0
+ 54.85n 0 54.9n {vdd} 60.25n {vdd} 60.3n 0)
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
* the coupling cap starts charged for the pulse's low level and settles in about 20 ns
.tran 2p 64n

.control
set num_threads=1
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vac))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"

* duty and power over whole periods after settling, on a uniform grid
tran 2p 64n 0 5p
let level = v(vdd)[0]
set supply = "$&level"
let level = level/2
set half = "$&level"

* clk_int keeps running: 30 periods from the first cal edge
meas tran int_span trig v(gate_int) val=$half rise=1 td=22n targ v(gate_int) val=$half rise=31 td=22n
let gated_int_period_ps = 1e12*int_span/30
echo "gated_int_period_ps = $&gated_int_period_ps"
meas tran first_fall when v(gate_out)=$half fall=1 td=20n
set first = "$&first_fall"

linearize v(clk_out) v(clk_int) i(vdd) v(gate_out)
let step = time[1] - time[0]

* clk_out under cal: the highest level from two and a half periods after each cal rise to its fall
compose starts values 24.55n 32.75n 40.95n 49.15n 57.35n
compose stops values 27.05n 35.35n 43.65n 51.95n 60.25n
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

* every clk_out pulse from 20 ns, one a period in windows centred on the low phase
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

let window = (time ge 40n) and (time lt 60n)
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
tran 1p 60n 0 3p
linearize v(clk_int)
let window = (time ge 40n) and (time lt 60n)
let duty_int_2g_pct = 100*mean((v(clk_int) gt $half)*window)/mean(window)
echo "duty_int_2g_pct = $&duty_int_2g_pct"
.endc
.end
