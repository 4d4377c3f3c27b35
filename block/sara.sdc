# Constraints of the SARA block, shared by OpenSTA (budl.block) and ORFS.
# The same clock, input/output delays, load and driving cell for every
# library and corner, so that the mapped versions compare on equal terms.  No
# current_design: each design (sara_static, sara_dynamic) reads it after its link.
#
# The registers' capture edge, SARA_CAPTURE_EDGE in the environment: rise (the
# kit's flip-flops, the default) or fall (Budl's falling-edge ones; budl.block_synth
# reads it from the register file's cells).  The input and output delays count
# from that edge, so that the I/O paths of either register set have the same
# budget.  A dynamic array's dyn_clk rises at the opposite edge (the launch edge,
# as block/sara_tb.v drives it), where the array stops precharging and starts to
# evaluate, and the output registers capture its result at the next capture
# edge: half a period for either register set.

set clk_period 2.0
set clk_io_pct 0.2

set capture_edge rise
if {[info exists ::env(SARA_CAPTURE_EDGE)]} {
  set capture_edge $::env(SARA_CAPTURE_EDGE)
}
switch -- $capture_edge {
  rise { set capture_flag {}; set launch_flag {-clock_fall} }
  fall { set capture_flag {-clock_fall}; set launch_flag {} }
  default { error "sara.sdc: SARA_CAPTURE_EDGE is '$capture_edge', not rise or fall" }
}

create_clock -name core_clock -period $clk_period [get_ports clk]
set dyn_clocks {}
set data_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[string match *dyn_clk [get_full_name $port]]} { lappend dyn_clocks $port } else { lappend data_inputs $port }
}
if {[llength $dyn_clocks]} {
  set_input_delay 0 -clock core_clock {*}$launch_flag $dyn_clocks
}
set_input_delay [expr $clk_period * $clk_io_pct] -clock core_clock {*}$capture_flag $data_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock {*}$capture_flag [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
