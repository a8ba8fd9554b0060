current_design seq

set period 30517.578
set io_budget [expr {0.05 * $period}]

create_clock -name clk -period $period [get_ports clk]

# clkbuf_1 drives clk in the top level, buf_1 and the comparator the rest
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# rst_n asserts asynchronously; its release is timed as recovery and removal.
# The minimum delays of zero let an input change right at the clock edge.
set_input_delay -max $io_budget -clock clk [all_inputs -no_clocks]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]

set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
