create_clock -name clk -period 5.0 [get_ports clk]
set_timing_derate -late 1.05
