# Synthesis of the controller (rtl/knotrow_ctrl.sv) onto sg13g2_stdcell (typical Liberty) for the transistor-level
# benches. The hierarchy is kept: every cell of knotrow_ctrl_wake runs on vdda and every cell of knotrow_ctrl_gated on
# vddl (scripts/ctrl_to_spice.py gives each module its supply), and nothing is optimised across the isolation. The
# hand-drawn cells (knotrow_wake_switch on vddc, knotrow_domain_drivers) stay black boxes: its circuits are in cells/. Run from the repository root: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set stdcell $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/ctrl
set ::env(TMPDIR) /tmp
file mkdir $out_dir

# cells with no SPICE use here or no logic function: delay gates, fill, decap, antenna, sighold, clock gates
set excluded {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_sighold
              sg13g2_antennanp sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sdfbbp_1}
set dont_use {}
foreach cell $excluded { lappend dont_use -dont_use $cell }

read_liberty -lib $liberty
read_verilog -sv rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv
read_verilog -sv rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv
hierarchy -check -top knotrow_ctrl
synth -top knotrow_ctrl -nofsm   ;# no -flatten: one supply a module; keep the coded states: ready decodes IDLE
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
insbuf -buf sg13g2_buf_1 A X   ;# output ports fed straight from another net (eqb from preb)
opt_clean -purge
yosys rename -enumerate   ;# _N_ names, the same in the Verilog and JSON netlists

# nothing generic, nothing excluded, no constant or feed-through left
select -assert-none t:\$*
foreach cell $excluded { select -assert-none t:$cell }
check -assert

tee -o $out_dir/knotrow_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/knotrow_ctrl.v
write_json $out_dir/knotrow_ctrl.json

set netlist [read [open $out_dir/knotrow_ctrl.v]]
if {[regexp {\massign\M} $netlist]} {
  error "assign statement left in $out_dir/knotrow_ctrl.v"
}

# The isolation alone holds the gated part's outputs into the core and to the chip at 0 whatever its flops hold, so
# double-edge pairs that clear apart, flops that power up in any state, or runt clock edges at pd cannot reach a pin:
# proved on the written netlist's gated module, its flops cut out (their outputs free)
design -reset
read_liberty -ignore_miss_func $liberty
read_verilog $out_dir/knotrow_ctrl.v
hierarchy -top knotrow_ctrl_gated
flatten
delete t:\$_DFF_*
select -assert-none t:\$_DFF* t:\$_DLATCH* t:\$_SR*
sat -set iso_n 0 -prove preb 0 -prove eqb 0 -prove wl_en 0 -prove wen 0 -prove saen 0 -prove valid 0 -prove ready 0 \
  -prove response 0 -verify

# wake_done (the gated part's clear and, through the always-on edge, the isolation enable) is cleared by wake_clr_n:
# the one flop driving wake_done has its RESET_B on wake_clr_n
design -reset
read_liberty -lib $liberty
read_verilog $out_dir/knotrow_ctrl.v
hierarchy -top knotrow_ctrl_wake
select -assert-count 1 w:wake_done {%ci1:+[Q]} t:sg13g2_df* %i
select -assert-count 1 w:wake_done {%ci1:+[Q]} t:sg13g2_df* %i w:wake_clr_n {%co1:+[RESET_B]} %i
