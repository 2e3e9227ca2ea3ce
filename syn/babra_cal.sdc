source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE, LOAD AND LIMITS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SYNCHRONOUS PORTS
set outside [at_mean_arrival clk]
set synchronous_inputs [get_ports {rst_n start}]
set synchronous_outputs [get_ports {code[*] code_valid ra1[*] ra2[*] done reject}]
set_input_delay {*}$outside -max 6.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs
set_output_delay {*}$outside -max 6.0 $synchronous_outputs
set_output_delay {*}$outside -min 0.0 $synchronous_outputs

# CONVERTER CROSSINGS
# RAW and RDY come from the converter's PH1/PH2 domain, and RAW holds while the synchronised RDY is high.
# They get a zero delay on clk so that every endpoint is clocked, and the exceptions below set the real bound.
set converter_inputs [get_ports {raw[*] rdy}]
set_input_delay {*}$outside 0.0 $converter_inputs
# Half a period from the converter's pins, wherever the tree puts the clock
set_max_delay 10.0 -ignore_clock_latency -from $converter_inputs
# Asynchronous to clk, so no hold relation exists
set_false_path -hold -from $converter_inputs

# FEN, FSTG and FBIT are latched by the converter at the end of h15, asynchronously to clk.
set converter_outputs [get_ports {fen fstg fbit}]
set_output_delay {*}$outside 0.0 $converter_outputs
# Half a period to the converter's pins, wherever the tree puts the clock
set_max_delay 10.0 -ignore_clock_latency -to $converter_outputs
# Asynchronous to clk, so no hold relation exists
set_false_path -hold -to $converter_outputs
