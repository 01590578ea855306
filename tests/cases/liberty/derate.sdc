set clock_input_least 0.10
set clock_input_largest 0.20
create_clock -name clk -period 5.0 [get_ports {clk_wake clk_logic}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
