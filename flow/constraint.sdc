# Trim search constraints

current_design trim_search

# Clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Latch decision
# The latch strobes on the rising edge and decides within 10 ns at ss_hot,
# so the decision is bounded from that edge, not from the falling capture edge.
set_input_delay -clock clk -max 12 [get_ports decision]
set_input_delay -clock clk -min 0.5 [get_ports decision]

# Tester inputs
# The tester changes trim_en on the falling edge of clk.
set_input_delay -clock clk -clock_fall -max 10 [get_ports trim_en]
set_input_delay -clock clk -clock_fall -min 1 [get_ports trim_en]
set_input_delay -clock clk -max 10 [get_ports {rst_n trim_code[*]}]
set_input_delay -clock clk -min 1 [get_ports {rst_n trim_code[*]}]

# Ladder, switch and latch controls
set_output_delay -clock clk -max 5 [get_ports {code[*] sec8 mode short_out}]
set_output_delay -clock clk -min 0 [get_ports {code[*] sec8 mode short_out}]

# Result pins
set_output_delay -clock clk -max 10 [get_ports {trim_result[*] trim_done}]
set_output_delay -clock clk -min 0 [get_ports {trim_result[*] trim_done}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
