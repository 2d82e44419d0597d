# ----------------------------------------------------------------------------
# sequencer.sdc  timing constraints of the sequencer
# ----------------------------------------------------------------------------

set period   10.0
set io_share 0.2

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

# ---------------------------------------------------------------- limits
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
