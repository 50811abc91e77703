current_design tune_ctrl

set ref_period 40.0
set master_period 10.0

# 25 MHz reference; the master is constrained at twice its 50 MHz design frequency
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name m_clk_i -period $master_period [get_ports m_clk_i]
create_clock -name m_clk_q -period $master_period [get_ports m_clk_q]

# the master counts reach clk_ref only through Gray synchronisers
set_clock_groups -asynchronous -group clk_ref -group m_clk_i -group m_clk_q

# control inputs enter through two-flop synchronisers, and rst_n asserts asynchronously
set_false_path -from [get_ports {rst_n tune auto code_in[*]}]

set_output_delay [expr 0.2 * $ref_period] -clock clk_ref [get_ports {code[*] done master_en}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
