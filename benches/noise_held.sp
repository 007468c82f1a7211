* ring held at one point of its cycle: noise and small-signal transfer from its devices into each ring node

* Run in a run folder of measure/noise.py, which writes the two includes:
* noise_setup.spice holds the corner's models, the cells and the bench drivers,
* noise_held_run.spice holds .param lines for the band bits and vctrl, the sources vh1 to vh3 that
* hold the ring nodes through vs1 to vs3 (hs1 to hs3 copy each held current onto s1 to s3 at 1 V/A),
* and the test current sources it1 to itN, one for each pair of nets that a device's channel joins,
* with .csparam tests = N.
.include noise_setup.spice
.include noise_held_run.spice

vsup vdd 0 {vdd}

* control inputs through a logic output resistance
xen en 0 bench_level level={vdd}
xcal cal 0 bench_level level=0
xb4 band4 0 bench_level level={vdd*bit4}
xb3 band3 0 bench_level level={vdd*bit3}
xb2 band2 0 bench_level level={vdd*bit2}
xb1 band1 0 bench_level level={vdd*bit1}
xb0 band0 0 bench_level level={vdd*bit0}

* control voltage held directly, as the loop's own noise on it is counted apart
vctl vctrl 0 {vctrl}

* the oscillator with its bias and its output buffer
xbias vdd 0 en ib_cp ib_vco vmid bias
xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
xbuf vdd 0 ring cal clk_out clk_int outbuf
cw_vmid vmid 0 10f
cclk clk_out 0 200f
cint clk_int 0 20f

* input for the noise analysis, which refers its output to some source; it drives nothing
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* KLU gives wrong .noise results, so the default sparse solver is named
.option sparse

.control
set num_threads=1
set filetype=ascii

* noise into each held node
noise v(s1) vnin dec 3 10k 1g 1
setplot noise1
write noise_held_1.raw
destroy all
noise v(s2) vnin dec 3 10k 1g 1
setplot noise1
write noise_held_2.raw
destroy all
noise v(s3) vnin dec 3 10k 1g 1
setplot noise1
write noise_held_3.raw
destroy all

* transfer from each device's channel into the held nodes, one test source at a time
let k = 1
while k <= tests
  alter it$&k acmag = 1
  ac lin 1 10k 10k
  let t1 = real(i(vs1))
  let t2 = real(i(vs2))
  let t3 = real(i(vs3))
  echo transfer $&k $&t1 $&t2 $&t3
  alter it$&k acmag = 0
  destroy all
  let k = k + 1
end
.endc

.end
