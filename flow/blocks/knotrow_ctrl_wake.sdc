# knotrow_ctrl_wake (vdda): flow/knotrow_ctrl.sdc for the wake part's ports, every value as there (the reasons are
# there); its clock port clk is knotrow_ctrl_std's clk_wake. Read by the flow at every step, again after the clock
# tree (::clock_tree_built 1), and by the block's corner timing (scripts/ctrl_layout.sh).

set clk_period 5.0

# ---- clock: clk_wake, from the domain drivers
set clock_input_least 0.10
set clock_input_largest 0.20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source [expr {($clock_input_least + $clock_input_largest) / 2}] [get_clocks clk]
set_input_transition 0.10 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation: 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]

# ---- drivers and loads (pF)
set_driving_cell -lib_cell sg13g2_nor3_1 -pin Y [get_ports wake_clr_n]
set_load 0.0048 [get_ports awake]
set_load 0.0093 [get_ports wake_done]

# ---- port budgets, from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 0.0 [get_ports wake_clr_n]
set_input_delay {*}$outside -min 0.0 [get_ports wake_clr_n]
set wake_budget 0.60
set_output_delay {*}$outside -max [expr {$clk_period - $wake_budget}] [get_ports wake_done]
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports awake]
set_output_delay {*}$outside -min 0.0 [get_ports {awake wake_done}]

# ---- exceptions
set_false_path -from [get_ports wake_clr_n]
set_false_path -hold -to [get_ports {awake wake_done}]
