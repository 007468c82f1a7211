outbuf characterisation: power, duty cycle and input capacitance
.include spice/outbuf.spice

* ring-like drive through the ring's output resistance
.param freq=1e9 edge=150p
vdd vdd 0 {vdd}
vsrc src 0 pulse(0.3 {vdd-0.3} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc src in 1k
xdut vdd 0 in clk_out clk_int outbuf
croot clk_out 0 200f
cdiv clk_int 0 20f

* small-signal copy for the input capacitance
vddac vddac 0 {vdd}
vac inac 0 dc {vdd/2} ac 1
xac vddac 0 inac acout acint outbuf
cacroot acout 0 200f
cacdiv acint 0 20f

.option method=trap
* the coupling cap starts charged for the pulse's low level and settles in about 20 ns
.tran 2p 60n

.control
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vac))/(2*pi*1e9)*1e15
print cin_ff

* duty and power over whole periods after settling, on a uniform grid
tran 2p 60n
let level = v(vdd)[0]
set supply = "$&level"
let level = level/2
set half = "$&level"
linearize v(clk_out) v(clk_int) i(vdd)
let window = (time ge 40n) and (time lt 60n)
let power_uw = -mean(i(vdd)*window)/mean(window)*$supply*1e6
let duty_out_pct = 100*mean((v(clk_out) gt $half)*window)/mean(window)
let duty_int_pct = 100*mean((v(clk_int) gt $half)*window)/mean(window)
print power_uw duty_out_pct duty_int_pct

alterparam freq=2e9
alterparam edge=100p
reset
tran 1p 60n
linearize v(clk_int)
let window = (time ge 40n) and (time lt 60n)
let duty_int_2g_pct = 100*mean((v(clk_int) gt $half)*window)/mean(window)
print duty_int_2g_pct
.endc
.end
