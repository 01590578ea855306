# knotrow_ctrl_gated (vddl): flow/knotrow_ctrl.sdc for the gated part's ports, every value as there (the reasons are
# there); its clock port clk is knotrow_ctrl_std's clk_logic. Read by the flow at every step, again after the clock
# tree (::clock_tree_built 1), and by the block's corner timing (scripts/ctrl_layout.sh).

set clk_period 5.0

# ---- clock: clk_logic, from the domain drivers
set clock_input_least 0.10
set clock_input_largest 0.20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source [expr {($clock_input_least + $clock_input_largest) / 2}] [get_clocks clk]
set_input_transition 0.15 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation: 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]

# ---- drivers
set chip_inputs [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
set array_inputs [get_ports {sa_out[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $chip_inputs
set_input_transition 0.25 [get_ports iso_n]
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports gated_rst_n]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $array_inputs

# ---- loads (pF)
set chip_outputs [get_ports {response[*] valid ready}]
set clamp_drain 0.0005
set_load [expr {0.0123 + $clamp_drain}] $chip_outputs
set_load [expr {0.0116 + $clamp_drain}] [get_ports preb]
set_load [expr {0.0102 + $clamp_drain}] [get_ports eqb]
set_load [expr {0.0083 + $clamp_drain}] [get_ports wen]
set_load 0.0143 [get_ports wd]
set_load [expr {0.0102 + $clamp_drain}] [get_ports saen]
set_load 0.0102 [get_ports {addr_a[*] addr_b[*]}]
set_load 0.0128 [get_ports en_b]
set_load [expr {0.0172 + $clamp_drain}] [get_ports wl_en]

# ---- port budgets, from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] $chip_inputs
set_input_delay {*}$outside -min 0.0 $chip_inputs
set wake_budget 0.60
set iso_gates 0.30
set_input_delay {*}$outside -max [expr {$wake_budget + $iso_gates}] [get_ports iso_n]
set_input_delay {*}$outside -min $iso_gates [get_ports iso_n]
set clear_buffer 0.30
set_input_delay {*}$outside -max [expr {$wake_budget + $clear_buffer}] [get_ports gated_rst_n]
set_input_delay {*}$outside -min 0.10 [get_ports gated_rst_n]
set_input_delay {*}$outside -clock_fall -max [expr {0.55 * $clk_period}] $array_inputs
set_input_delay {*}$outside -clock_fall -min 0.3 $array_inputs

set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs
set core_outputs [get_ports {preb eqb wl_en wen wd saen addr_a[*] addr_b[*] en_b}]
set_output_delay {*}$outside -max [expr {0.20 * $clk_period}] $core_outputs
set_output_delay {*}$outside -max [expr {0.20 * $clk_period}] -clock_fall -add_delay $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $core_outputs

# ---- exceptions
set_multicycle_path -setup 2 -from $array_inputs
set_multicycle_path -hold 1 -from $array_inputs
set_false_path -fall_from [get_ports iso_n]
set_false_path -fall_from [get_ports gated_rst_n]
