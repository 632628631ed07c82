current_design sequencer

# CLOCK
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORT LOADS AND DRIVERS
set data_inputs [get_ports {enable write address[*] data_in[*] uncompensated}]
set falling_outputs [get_ports {eq[*] iso[*] sep[*] csel[*]}]
set rising_outputs [get_ports {wl[*] fx[*] oc[*] bias[*] dwl_bl[*] dwl_blb[*] sense[*] write_enable strobe
    write_data[*] ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives one sg13g2_buf_1 in the macro (2.1 to 2.4 fF) through a short wire.
set_load 0.005 [all_outputs]

# INPUTS
set_input_delay -clock clk -min 0.0 $data_inputs
set_input_delay -clock clk -max [expr 0.3 * $clk_period] $data_inputs

# reset_n is released with enable low, when every register already loads its reset value.
set_false_path -from [get_ports reset_n]

# OUTPUTS
# Every output must change 0.2 to 0.8 ns after its launching edge, so setup checks the late
# end and hold the early end.
set output_early 0.2
set output_late 0.8
set_output_delay -clock clk -max [expr $clk_period - $output_late] $rising_outputs
set_output_delay -clock clk -min [expr -$output_early] $rising_outputs
set_output_delay -clock clk -clock_fall -max [expr $clk_period - $output_late] $falling_outputs
set_output_delay -clock clk -clock_fall -min [expr -$output_early] $falling_outputs

# SKEW
# At one library corner, as on one die, every output switches within output_spread of every other,
# each from its own edge. The macro's corner benches delay the global row lines, fx, eq, oc, bias, csel
# and the write lines by this much against the other lines. SDC has no command for the spread between
# unrelated outputs, so flow/figures.py takes it from the routed arrival times at each corner.
set output_spread 0.25

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
