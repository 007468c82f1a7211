duty-cycle monitor ladder: settling before a decision after the search's largest code steps, and the load on clk_out
.include benches/drivers.spice

.param tref=20n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through a logic gate, rising at 1 ns and every tref after
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xrefbuf ref_src ref vbench 0 bench_buffer

* code 32, then 16 and 48 as the search's first step either way, each held three cycles
* code5 and code4 change at the rising edges of cycles 3 and 6, 0.2 ns after the reference source
vc5 code5_src 0 pwl(0 {vdd} 61.2n {vdd} 61.25n 0 121.2n 0 121.25n {vdd})
rc5 code5_src code5 1k
vc4 code4_src 0 pwl(0 0 61.2n 0 61.25n {vdd})
rc4 code4_src code4 1k
xc3 code3 0 bench_level level=0
xc2 code2 0 bench_level level=0
xc1 code1 0 bench_level level=0
xc0 code0 0 bench_level level=0
xen en 0 bench_level level={vdd}
xpol pol 0 bench_level level={vdd}
xclk clk 0 bench_level level=0

xdut vdd 0 clk ref en pol code5 code4 code3 code2 code1 code0 cmp dutymon
xnextp next cmp vbench vbench sg13_lv_pmos w=0.6u l=0.13u
xnextn next cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u

* copy whose clk pin takes one 50 ps edge each way, for the charge that an edge of clk_out delivers
vddcin vddcin 0 {vdd}
vcin incin 0 pulse(0 {vdd} 20n 50p 50p 10n 40n)
xencin encin 0 bench_level level={vdd}
xcin vddcin 0 incin ref encin pol code5 code4 code3 code2 code1 code0 cmpcin dutymon

.option method=trap rshunt=1e11

.control
set num_threads=1
* each step is judged just before the falling edge that decides it, against the same point two cycles later
tran 10p 181n 0 10p
let lsb = v(vdd)[0]/64
meas tran first_16 find v(xdut.ladder) at=70.95n
meas tran settled_16 find v(xdut.ladder) at=110.95n
meas tran first_48 find v(xdut.ladder) at=130.95n
meas tran settled_48 find v(xdut.ladder) at=170.95n
let step_16_lsb = abs(first_16 - settled_16)/lsb
let step_48_lsb = abs(first_48 - settled_48)/lsb
let level_16_lsb = settled_16/lsb
let level_48_lsb = settled_48/lsb
echo "ladder_step_16_error_lsb = $&step_16_lsb"
echo "ladder_step_48_error_lsb = $&step_48_lsb"
echo "ladder_level_code16_lsb = $&level_16_lsb"
echo "ladder_level_code48_lsb = $&level_48_lsb"

* the pin's charge over each 1.5 ns edge, rising and falling, per volt of swing
meas tran charge_rise integ i(vcin) from=19.9n to=21.5n
meas tran charge_fall integ i(vcin) from=30.0n to=31.6n
let clk_load_ff = (abs(charge_rise) + abs(charge_fall))/2/v(vdd)[0]*1e15
echo "clk_load_ff = $&clk_load_ff"
.endc
.end
