# knotrow_ctrl_std: timing constraints of the controller's kit-cell part (wake part and gated part), 200 MHz, in its
# real environment: the hand-drawn clock input and wake switch (cells/) around it. Read by the flow at every step,
# again after the clock tree (::clock_tree_built 1), and by the corner timing of the routed block (scripts/flow.sh).
# Port budgets count from the mean clock arrival at the registers (source /opt/signoff/sdc.tcl): '-clock clk' before
# the tree, a reference pin after it. Names: ports only, whatever the RTL's module and instance names.

set clk_period 5.0

# ---- clock
# The chip's clock enters at the macro's domain drivers (cells/knotrow_domain_drivers.spice): an inverter on vdda, then
# one driver for each domain, clk_wake (5 flops) and clk_logic (the gated part's tree). One clock on both ports, so the
# wake part's wake_done and its return as gated_rst_n (through the drivers' clear buffer, outside this block) are timed
# against the same edges. The clock input is a source
# latency, one value on both ports, 0.15 ns: the middle of its 0.1 to 0.2 ns (estimated until the transistor benches
# give it). Every budget here counts from the registers' mean arrival, where it cancels; an early/late spread would
# not (OpenSTA credits no source latency as common path) and would cost every port 0.1 ns for nothing. The range
# itself is applied in the Liberty view (scripts/liberty_view.py): 0.1 ns to set-up, 0.2 ns to hold and clock to
# output. The two drivers' mismatch lies within the clock uncertainty.
set clock_input_least 0.10
set clock_input_largest 0.20
create_clock -name clk -period $clk_period [get_ports {clk_wake clk_logic}]
set_clock_latency -source [expr {($clock_input_least + $clock_input_largest) / 2}] [get_clocks clk]
# the drivers' edges (0.15 ns at tt into the gated part's 180 fF, about 0.1 ns into the wake part's 15 fF): slews
# only, their delay is in the source latency
set_input_transition 0.15 [get_ports clk_logic]
set_input_transition 0.10 [get_ports clk_wake]
# the chip's clock source: period jitter and the tree's residual skew beyond what is propagated
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation: 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the cells' Liberty limit (default_max_fanout), held on clock and data nets alike
set_max_fanout 8 [current_design]

# ---- drivers
set chip_inputs [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
set array_inputs [get_ports {sa_out[*]}]
# chip-side logic: a register through a sg13g2_buf_2
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $chip_inputs
# the wake switch's clear, NOR3(pd, vdda_low, rst_b) at 0.6/0.3 um, much as a sg13g2_nor3_1, into 5 RESET_B pins
set_driving_cell -lib_cell sg13g2_nor3_1 -pin Y [get_ports wake_clr_n]
# iso_n: the wake switch's last inverter (0.3 um NMOS, 0.6 um PMOS at L = 0.3 um) into the 23 isolation ANDs and
# 40 fF with the wire; its delay is in the input delay below (the gates' 0.3 ns), its edge an estimated 0.25 ns
set_input_transition 0.25 [get_ports iso_n]
# gated_rst_n: the domain drivers' clear buffer on vddl (4/2 um output inverter, about a sg13g2_inv_4) from wake_done
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports gated_rst_n]
# each sense amplifier's output buffer (1.0/0.5 um), about a sg13g2_inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $array_inputs

# ---- loads (pF): the receiving gates' input capacitance (typical Liberty, or the kit's devices at
# 1.54 fF per um of gate width as in sg13g2_inv_1) plus the estimated wire
set chip_outputs [get_ports {response[*] valid ready}]
# chip side: one sg13g2_buf_1 input (2.3 fF) and 10 fF of wire; each isolated output also carries its clamp's drain
# (cells/knotrow_iso_clamps.spice, 0.3/0.13 um NMOS: junction 0.102 um2 and 1.28 um of side, with its overlap about
# 0.4 fF, taken as 0.5 fF): response, valid, ready, preb, eqb, wl_en, wen and saen
set clamp_drain 0.0005
set_load [expr {0.0123 + $clamp_drain}] $chip_outputs
# cells/knotrow_core.spice: preb into sg13g2_buf_4 (3.7 fF), eqb and wen into sg13g2_buf_1 (2.3 fF),
# wd into sg13g2_buf_2 and sg13g2_inv_2 (2.6 + 5.7 fF), saen into the sense timer's NAND4 and and2_1 (1.9 + 2.3
# fF); preb, eqb and wl_en each also into a NAND4 input (1.26 um of gate, 1.9 fF); each with 6 fF of
# wire (cells/knotrow_macro.spice's estimate, about 40 um)
set_load [expr {0.0116 + $clamp_drain}] [get_ports preb]
set_load [expr {0.0102 + $clamp_drain}] [get_ports eqb]
set_load [expr {0.0083 + $clamp_drain}] [get_ports wen]
set_load 0.0143 [get_ports wd]
set_load [expr {0.0102 + $clamp_drain}] [get_ports saen]
# cells/knotrow_decoder.spice: each address bit drives its complement inverter and two predecode
# NAND inputs, 2.75 um of gate (4.2 fF); en_b four NAND3 inputs, 4.4 um (6.8 fF); wl_en the enable
# inverter, 6 um (9.3 fF), and the sense timer's NAND4 (1.9 fF); each with 6 fF of wire
set_load 0.0102 [get_ports {addr_a[*] addr_b[*]}]
set_load 0.0128 [get_ports en_b]
set_load [expr {0.0172 + $clamp_drain}] [get_ports wl_en]
# awake and wake_done: the wake switch's gates on vddc (cells/knotrow_wake_switch.spice) and the domain drivers'
# clear buffer. awake into the sleep NAND2 (0.6 + 0.6 um of gate, 1.8 fF); wake_done into the clamp NAND3 (0.3 +
# 0.3 um), the wl_keep NOR2 (0.6 + 0.6 um) and the clear buffer's first inverter (0.6 + 0.3 um), 4.1 um, 6.3 fF; each
# with 3 fF of wire
set_load 0.0048 [get_ports awake]
set_load 0.0093 [get_ports wake_done]

# ---- port budgets, from the mean clock arrival at the registers (after the drivers, loads and derates)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# chip-side inputs: the chip's logic takes 30 % of the period after the clock edge (1.5 ns); nothing
# is credited early (0 ns: the chip's register with no clock-to-output delay)
set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
set_input_delay {*}$outside -min 0.0 [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest}]
# wake_clr_n: the wake switch's asynchronous clear (pd, rst_n, the vdda detector), in no relation to the clock; its
# paths are false (below) and the delays keep the port constrained. Its release enters the synchroniser (awake_meta's
# D is 1, every later flop's D still 0), so a release near an edge moves the wake-up by one cycle and no more.
set_input_delay {*}$outside -max 0.0 [get_ports wake_clr_n]
set_input_delay {*}$outside -min 0.0 [get_ports wake_clr_n]
# iso_n: NAND3(pd_b, rst_n, wake_done) and its inverter on vddc. It rises at the rising edge where wake_done rises,
# one clock-to-output (wake_done's register, held to wake_budget by its output delay below) and about 0.3 ns of the
# two gates later; nothing earlier is credited than the gates alone. It falls at pd or rst_n, asynchronously: that
# edge clears the outputs with no clock and is not timed.
set wake_budget 0.60
set iso_gates 0.30
set_input_delay {*}$outside -max [expr {$wake_budget + $iso_gates}] [get_ports iso_n]
set_input_delay {*}$outside -min $iso_gates [get_ports iso_n]
# gated_rst_n: wake_done through the clear buffer's two inverters on vddl (about 0.15 ns into its 0.4 pF at tt, the
# routed block's own buffers after the port): it rises within wake_budget + 0.3 ns of the edge where wake_done rises,
# and the gated flops' recovery and removal are checked against the next edges; it falls at pd or rst_n,
# asynchronously, and that edge is not timed
set clear_buffer 0.30
set_input_delay {*}$outside -max [expr {$wake_budget + $clear_buffer}] [get_ports gated_rst_n]
set_input_delay {*}$outside -min 0.10 [get_ports gated_rst_n]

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
# wake_done: its arrival at the port must lie within the wake_budget that iso_n's rise counts on; awake has no
# clocked receiver (the header ramps within the wake count), held to the chip-side budget. The minimum delays keep
# both constrained; their hold is false (below).
set_output_delay {*}$outside -max [expr {$clk_period - $wake_budget}] [get_ports wake_done]
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] [get_ports awake]
set_output_delay {*}$outside -min 0.0 [get_ports {awake wake_done}]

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
# wake_clr_n is asynchronous (above): no path from it is timed to clk. iso_n's fall (pd, rst_n) is asynchronous too.
set_false_path -from [get_ports wake_clr_n]
set_false_path -fall_from [get_ports iso_n]
set_false_path -fall_from [get_ports gated_rst_n]
# awake and wake_done drive gates with no clock (sleep, keep, iso_n): nothing needs them held after an edge
set_false_path -hold -to [get_ports {awake wake_done}]
