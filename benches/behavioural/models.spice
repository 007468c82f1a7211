* bench-only behavioural models, never part of the ip

.subckt pfd_model vdd vss ref div up upb dn dnb late params: reset=200p late_window=1n
aref [ref div] [refd divd] sense
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
aup one refd zero clear upd upbd flop
adn one divd zero clear dnd dnbd flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
aone one high
.model high d_pullup(load=1e-15)
azero zero low
.model low d_pulldown(load=1e-15)
aclear [upd dnd] clear gate
.model gate d_and(rise_delay={reset} fall_delay=1p)
aeither [upd dnd] either either_gate
.model either_gate d_or(rise_delay=1p fall_delay=1p)
awindow either window window_delay
.model window_delay d_buffer(rise_delay={late_window} fall_delay=1p)
alate either window zero zero lated lateb flop
aout [upd upbd dnd dnbd lated] [up upb dn dnb late] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends pfd_model

.subckt pump_model vdd vss up upb dn dnb cal ib_cp vmid vctrl params: icp=60u
gup vss vctrl value={icp*v(up)/vdd*(1-v(cal)/vdd)}
gdn vctrl vss value={icp*v(dn)/vdd*(1-v(cal)/vdd)}
.ends pump_model

* frequency against control voltage through five fitted points
.subckt vco_model vdd vss vctrl out params: v1=0.35 v2=0.475 v3=0.6 v4=0.725 v5=0.85 f1=0.875e9 f2=0.937e9 f3=1e9 f4=1.063e9 f5=1.125e9
aosc vctrl ringd ring
.model ring d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}] freq_array=[{f1} {f2} {f3} {f4} {f5}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
aout [ringd] [out] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends vco_model

.subckt divider_model vdd vss clk div_out params: ratio=20 delay=300p
aclk [clk] [clkd] sense
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
acount clkd divd count
.model count d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay={delay} fall_delay={delay})
aout [divd] [div_out] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends divider_model
