# fe_sequencer constraints

set clock_period 250.0
set port_budget [expr {0.2 * $clock_period}]

# clocks
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# A rise of frame_start sets the re-arm flop and moves the column pointer, so
# frame_start is a clock of its own, with the shortest window (33 clocks) as its
# period. The clock is placed on those four flops' clock pins rather than on
# the port, because from the port it would also run through the gates where
# the clk domain reads frame_start, and the tree builder would then balance
# those gates as clock sinks.
set frame_clock_pins [get_pins -quiet {request*/CLK pointer*/CLK}]
if {[llength $frame_clock_pins] != 4} {
  error "expected the re-arm and three pointer flop clock pins, found [llength $frame_clock_pins]"
}
create_clock -name frame_start -period [expr {33 * $clock_period}] $frame_clock_pins

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# row driver at every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs from the row controller, launched on clk
# frame_start is also read as data on clk, and reaches bias, fol and park
# through gates, so its input delay times that path against the output budget.
set data_inputs [get_ports {frame_start speed rst_n}]
set_input_delay -clock clk -max $port_budget $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# column ends
# col_bit follows sel, which leaves on the rising edge, and is sampled on the
# falling edge that ends the pixel's clock, so it is timed over half a period
# with the first 60% of it (75 ns) for sel, the pixel's driver, the line and
# the receiver. park rises on that same falling edge and may pull col low at
# once, so col_bit may change right after the edge that samples it.
set column_inputs [get_ports {col_bit*}]
set_input_delay -clock clk -max [expr {0.3 * $clock_period}] $column_inputs
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay $column_inputs

# outputs into the row and column line drivers, and the bit port
# The phase lines, sel and park leave on either edge into line drivers, and
# dout, dout_valid, dout_pixel and dout_column leave on the falling edge and are
# taken on the next rising edge. Each keeps the port budget before the next
# rising edge for the matrix side.
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The two clocks have no phase relation, so neither crossing has a hold check.
# frame_start must rise at least one clock period before the first clock of a
# window, which bounds the re-arm request and the pointer into the clk domain.
# The release of rst_n at those flops keeps the same bound.
set_false_path -hold -from [get_clocks frame_start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks frame_start]
set_max_delay -ignore_clock_latency -from [get_clocks frame_start] -to [get_clocks clk] $clock_period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks frame_start] $clock_period
