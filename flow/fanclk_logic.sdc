current_design fanclk_logic

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# mon_clk is the ring over 8 and runs at the ring's highest frequency during a search. The
# oscillator bench gives 2.654 GHz at the fast corner in CI (fanclk datasheet, Oscillator), so
# the period is 8 / 2.654 GHz.
create_clock -name mon_clk -period 3.014 [get_ports mon_clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register port
set register_inputs [get_ports {address[*] write_data[*] write_enable read_enable}]
# the host launches on ref, after 0.5 ns at least, and keeps half the period for its logic and wire
set_input_delay -clock ref_clk -max 10.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
# read_data is sampled on the next rising edge of ref after half the period of wire and logic
set_output_delay -clock ref_clk -max 10.0 [get_ports {read_data[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {read_data[*]}]

# analog top outputs
set analog_outputs [get_ports {en cal band[*] p[*] s mon_en}]
# The duty-cycle monitor's ports are found by name with -quiet, so the file stays valid for
# logic without them. duty_code is matched by its bus name, because a pattern with [*] that
# matches nothing stops OpenSTA (stoi).
foreach name {duty_en duty_pol duty_code} {
  set analog_outputs [concat $analog_outputs [get_ports -quiet $name]]
}
# These must settle before the next rising edge of ref, where the divider reloads in lock,
# with 2 ns left for the receiving block's setup and the wire.
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs
set_load 0.020 $analog_outputs

# duty_cmp is launched by the falling edge of ref inside the analog top, valid 2 ns later, and
# sampled on the rising edge
set duty_cmp [get_ports -quiet duty_cmp]
if {[llength $duty_cmp] > 0} {
  set_input_delay -clock ref_clk -clock_fall -max 2.0 $duty_cmp
  set_input_delay -clock ref_clk -clock_fall -min 0.0 $duty_cmp
}

# asynchronous inputs
# late follows ref by the PFD's late window, 1.3 ns at most
set_input_delay -clock ref_clk -max 1.3 [get_ports late]
set_input_delay -clock ref_clk -min 0.0 [get_ports late]
# reset_n asserts at any time and is released through a reset synchroniser in each domain
set_input_delay -clock ref_clk -max 2.0 [get_ports reset_n]
set_input_delay -clock ref_clk -min 0.0 [get_ports reset_n]

# crossings
# late and reset_n reach only the first stages of their synchronisers. A 5 ns bound keeps
# their wires short, and the hold check is dropped because they are asynchronous.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {late reset_n}]
set_false_path -hold -from [get_ports {late reset_n}]
# Only the Gray counts cross from mon_clk to ref_clk. Each bit must reach its synchroniser
# within one mon_clk period, so that a sample taken while the count moves is off by one
# count at most. The hold check is dropped because the clocks are asynchronous.
set_max_delay 3.014 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]
