# Timing of the routed controller at one corner, in a session of its own (scripts/flow.sh runs it for slow
# and fast, whose slacks are judged, and for typical, for the controls' launch alone). Extracts the routed nets (OpenRCX, the platform's rules), scales them to
# the corner's RC, reads the committed constraints against the propagated tree and writes the worst
# slacks; the slow session also counts the nets left without a wire.
# Environment: KNOTROW_ODB, KNOTROW_SDC, KNOTROW_LIB, KNOTROW_RCX_RULES, KNOTROW_CORNER, KNOTROW_RC_FACTOR,
# KNOTROW_OUT (the corner's report folder).

foreach name {KNOTROW_ODB KNOTROW_SDC KNOTROW_LIB KNOTROW_RCX_RULES KNOTROW_CORNER KNOTROW_RC_FACTOR KNOTROW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "time_corners: $name is not set" }
}
set corner $::env(KNOTROW_CORNER)
set out $::env(KNOTROW_OUT)
file mkdir $out

read_db $::env(KNOTROW_ODB)
foreach lib $::env(KNOTROW_LIB) { read_liberty $lib }

# Parasitics of the routed wires, scaled to the corner: resistance, coupling and ground capacitance alike
source [file join [file dirname [info script]] corner_rc.tcl]
set factor $::env(KNOTROW_RC_FACTOR)
corner_rc $::env(KNOTROW_RCX_RULES) $factor $out/knotrow_ctrl_$corner.spef

# The constraints as committed, after the tree; the SPEF is read again after them, as a load set in the
# SDC is timed wrongly until it is.
set ::clock_tree_built 1
read_sdc $::env(KNOTROW_SDC)
read_spef $out/knotrow_ctrl_$corner.spef

check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $out/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $out/hold_paths.rpt
# Liberty's and the SDC's slew, capacitance and fanout limits: the violators, if any
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# worst slack over every check (setup and recovery; hold and removal), in ns
set report [open $out/worst_slack.rpt w]
puts $report "corner $corner, extracted RC x $factor"
close $report
report_worst_slack -max -digits 4 >> $out/worst_slack.rpt
report_worst_slack -min -digits 4 >> $out/worst_slack.rpt

# Each array control's launch from the clock edges (flow/launch.tcl): the benches that drive the core from sources
# take it from here (scripts/launch_table.py)
source [file join [file dirname [info script]] launch.tcl]

if {$corner eq "slow"} {
  # signal nets that join two or more pins and have no routed wire
  set unrouted 0
  set names {}
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted; lappend names [$net getName] }
  }
  set report [open $out/unrouted.rpt w]
  puts $report "unrouted nets $unrouted"
  foreach name $names { puts $report "  $name" }
  close $report
}
