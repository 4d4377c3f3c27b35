# Constraints of the SARA block, shared by OpenSTA (budl.block) and ORFS.
# The same clock, input/output delays, load and driving cell for every
# library and corner, so that the mapped versions compare on equal terms.  No
# current_design: each design (sara_static, sara_dynamic) reads it after its link.

set clk_period 2.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock core_clock $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.01 [all_outputs]
