# knotrow_ctrl: timing constraints of the controller (always-on and gated parts), 200 MHz.
# Read by the flow at every step, again after the clock tree (::clock_tree_built 1), and by the corner
# timing of the routed block (scripts/flow.sh). Port budgets count from the mean clock arrival at the
# registers (source /opt/signoff/sdc.tcl): '-clock clk' before the tree, a reference pin after it.
# Names: ports only, so the constraints hold whatever the RTL's module and instance names.

set clk_period 5.0

# ---- clock
create_clock -name clk -period $clk_period [get_ports clk]
# the chip's clock source: period jitter and the tree's residual skew beyond what is propagated
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation: 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the cells' Liberty limit (default_max_fanout), held on clock and data nets alike
set_max_fanout 8 [current_design]

# ---- drivers
set chip_inputs [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest rst_n pd}]
set array_inputs [get_ports {sa_out[*]}]
# chip-side logic: a register through a sg13g2_buf_2
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $chip_inputs
# the chip's clock buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
# each sense amplifier's output buffer (1.0/0.5 um), about a sg13g2_inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $array_inputs

# ---- loads (pF): the receiving gates' input capacitance (typical Liberty, or the kit's devices at
# 1.54 fF per um of gate width as in sg13g2_inv_1) plus the estimated wire
set chip_outputs [get_ports {response[*] valid ready}]
# chip side: one sg13g2_buf_1 input (2.3 fF) and 10 fF of wire
set_load 0.0123 $chip_outputs
# cells/knotrow_core.spice: preb into sg13g2_buf_4 (3.7 fF), eqb and wen into sg13g2_buf_1 (2.3 fF),
# wd into sg13g2_buf_2 and sg13g2_inv_2 (2.6 + 5.7 fF), saen into the sense timer's NAND4 and and2_1 (1.9 + 2.3
# fF); preb, eqb and wl_en each also into a NAND4 input (1.26 um of gate, 1.9 fF); each with 6 fF of
# wire (cells/knotrow_macro.spice's estimate, about 40 um)
set_load 0.0116 [get_ports preb]
set_load 0.0102 [get_ports eqb]
set_load 0.0083 [get_ports wen]
set_load 0.0143 [get_ports wd]
set_load 0.0102 [get_ports saen]
# cells/knotrow_decoder.spice: each address bit drives its complement inverter and two predecode
# NAND inputs, 2.75 um of gate (4.2 fF); en_b four NAND3 inputs, 4.4 um (6.8 fF); wl_en the enable
# inverter, 6 um (9.3 fF), and the sense timer's NAND4 (1.9 fF); each with 6 fF of wire
set_load 0.0102 [get_ports {addr_a[*] addr_b[*]}]
set_load 0.0128 [get_ports en_b]
set_load 0.0172 [get_ports wl_en]
# sleep: the header's first inverter (0.3 um at L = 0.3 um and 0.3 um at 0.13 um, about 1.5 fF)
# and 6 fF of wire
set_load 0.0075 [get_ports sleep]
# wl_keep: the decoder's 16 keeper gates (0.15 x 1 um, about 1.35 fF each) and 9 fF of wire along it
set_load 0.0306 [get_ports wl_keep]

# ---- port budgets, from the mean clock arrival at the registers (after the drivers, loads and derates)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# chip-side inputs: the chip's logic takes 30 % of the period after the clock edge (1.5 ns); nothing
# is credited early (0 ns: the chip's register with no clock-to-output delay)
set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
set_input_delay {*}$outside -min 0.0 [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
# rst_n and pd come from the chip's logic too; their paths are false (below), the delays keep each input constrained
set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports {rst_n pd}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n pd}]

# sa_out: saen rises at a falling edge (R0's, with the read's wordline); the sense outputs settle 55 % of the
# period after it (2.75 ns: this controller's launch, the decoder, the core's sense timer, saen buffer and the
# StrongARM in the rail's dip; 1.02 to 2.53 ns over the corners and at ff 1.32 V -20 C and ss 1.08 V 85 C in
# benches/read_split.sp, each control at its routed arrival: notes/read-order.md), and change no
# sooner than 0.3 ns after it (the StrongARM fires 0.57 ns after it at the earliest there). They hold while saen is low, and
# the controller samples them only at the rising edge that ends the read (OP_R1).
set_input_delay {*}$outside -clock_fall -max [expr {0.55 * $clk_period}] $array_inputs
set_input_delay {*}$outside -clock_fall -min 0.3 $array_inputs

# chip-side outputs: the chip's logic and register setup take 30 % of the period before the next edge
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs
# sleep: no clocked receiver (the header ramps within the 8-cycle wake count); held to the chip-side budget
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports sleep]
set_output_delay {*}$outside -min 0.0 [get_ports sleep]
# wl_keep: no clocked receiver either (it falls with wake_done, 12.5 ns before the first wordline); the same budget
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports wl_keep]
set_output_delay {*}$outside -min 0.0 [get_ports wl_keep]

# array controls: the array acts at every edge of either polarity, so each control is due half a period
# after it leaves its register, less what the core needs before that edge: 20 % of the period (1.0 ns)
# for the core's input buffer (sg13g2_buf_8 into 32 precharge gates and the columns' Metal3), or the
# decoder's predecode and OAI22 settled ahead of wl_en. Nothing is held after an edge (0 ns).
set core_outputs [get_ports {preb eqb wl_en wen wd saen addr_a[*] addr_b[*] en_b}]
set_output_delay {*}$outside -max [expr {0.20 * $clk_period}] $core_outputs
set_output_delay {*}$outside -max [expr {0.20 * $clk_period}] -clock_fall -add_delay $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $core_outputs

# ---- exceptions
# sa_out is sampled only at the rising edge that ends OP_R1 (capture and read_done decode op == OP_R1),
# the second rising edge after the falling edge that raised saen; at the first, in OP_R1's first half, the
# response and row registers hold. Setup is checked at that second edge, hold at the first.
set_multicycle_path -setup 2 -from $array_inputs
set_multicycle_path -hold 1 -from $array_inputs
# rst_n and pd are asynchronous: each enters a two-flop synchroniser, and pd also clears the gated
# registers and holds the array controls at 0 with no clock. No path from them is timed to clk.
set_false_path -from [get_ports {rst_n pd}]
