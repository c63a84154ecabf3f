current_design idac_logic

create_clock -name clk -period 20 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port timing at the pins, from the port table
# code and lfp are stable from 5 ns before to 5 ns after the rising clk edge
set_input_delay -clock clk -max 15 [get_ports {code[*] lfp}]
set_input_delay -clock clk -min 5 [get_ports {code[*] lfp}]

# rst_n is released at least 10 ns before and 5 ns after a rising clk edge,
# so recovery and removal are timed
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 5 [get_ports rst_n]

# on[18:0] and lfp_on must reach the steering cells within 15 ns of the edge
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
