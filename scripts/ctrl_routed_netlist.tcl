# The controller's netlist with its two kit-cell blocks as routed (make ctrl-layout): build/ctrl/knotrow_ctrl.v, its
# modules knotrow_ctrl_gated and knotrow_ctrl_wake replaced by the flow's routed netlists (6_final.v: the netlist's
# cells and those the flow added, buffers, delay cells and tie cells; write_verilog leaves fill out, which has no
# devices), written as Yosys JSON for scripts/ctrl_to_spice.py. The hand-drawn cells stay black boxes.
# Environment: KNOTROW_NETLIST (build/ctrl/knotrow_ctrl.v), KNOTROW_GATED_V, KNOTROW_WAKE_V, KNOTROW_JSON (output).
# Run from the repository root: TMPDIR=/tmp yosys -c scripts/ctrl_routed_netlist.tcl
yosys -import

foreach name {KNOTROW_NETLIST KNOTROW_GATED_V KNOTROW_WAKE_V KNOTROW_JSON} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "ctrl_routed_netlist: $name is not set" }
}
foreach name {KNOTROW_NETLIST KNOTROW_GATED_V KNOTROW_WAKE_V} {
  if {![file isfile $::env($name)] || [file size $::env($name)] == 0} {
    error "ctrl_routed_netlist: no $::env($name)"
  }
}
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_verilog -sv -lib rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv
read_verilog $::env(KNOTROW_NETLIST)
# each routed block must replace a module of that name, with the same ports (hierarchy -check below)
foreach {module path} [list knotrow_ctrl_gated $::env(KNOTROW_GATED_V) knotrow_ctrl_wake $::env(KNOTROW_WAKE_V)] {
  set text [read [open $path]]
  if {![regexp "\\mmodule $module\\s*\\(" $text]} { error "ctrl_routed_netlist: no module $module in $path" }
  if {[regexp -all {\mmodule\M} $text] != 1} { error "ctrl_routed_netlist: $path holds more than the module $module" }
  read_verilog -overwrite $path
}
hierarchy -check -top knotrow_ctrl
# the routed modules as the flow wrote them: no assign (a feed-through), nothing generic
select -assert-none t:\$*
check -assert
write_json $::env(KNOTROW_JSON)
