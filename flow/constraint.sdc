current_design nensign_scan

set period 5.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# flags from the macro, which is clocked from the same clk pin: valid from
# CLK rise + 0.9 ns until the next rise + 0.2 ns
set_input_delay -clock clk -max 0.9 [get_ports {flag[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {flag[*]}]

# start, rst_n and the outputs from and to logic on the same clock
set_input_delay -clock clk -max 1.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {start rst_n}]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
