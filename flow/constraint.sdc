current_design tqp_sequencer

set period 10.0
create_clock -name clk100 -period $period [get_ports clk100]
set_clock_uncertainty 0.1 [get_clocks clk100]

# pins from and to the sync block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# snap moves on the falling edge of clk100 and then holds for a whole cycle
set_input_delay -clock clk100 -max [expr {0.6 * $period}] [get_ports {snap[*]}]
set_input_delay -clock clk100 -min [expr {0.4 * $period}] [get_ports {snap[*]}]
set_input_delay -clock clk100 -max [expr {0.2 * $period}] [get_ports {start_phase[*]}]
set_input_delay -clock clk100 -min 0.0 [get_ports {start_phase[*]}]
set_output_delay -clock clk100 -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk100 -min 0.0 [all_outputs]

# rst_n is asserted asynchronously and released through two registers
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
