# Timing of one routed controller block at one corner, in a session of its own, as flow/time_corners.tcl times the
# flat block for `make flow`: the routed nets extracted (OpenRCX, the platform's rules) and scaled to the corner's RC
# (flow/corner_rc.tcl), the block's constraints read against the propagated tree, the worst slacks written; and the
# block's signal nets with no wire, and its size and cells (geometry.rpt). No launch table: the benches take that from
# `make flow`. Environment: KNOTROW_ODB, KNOTROW_SDC, KNOTROW_LIB, KNOTROW_RCX_RULES, KNOTROW_CORNER,
# KNOTROW_RC_FACTOR, KNOTROW_OUT.

foreach name {KNOTROW_ODB KNOTROW_SDC KNOTROW_LIB KNOTROW_RCX_RULES KNOTROW_CORNER KNOTROW_RC_FACTOR KNOTROW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "time_block: $name is not set" }
}
set corner $::env(KNOTROW_CORNER)
set out $::env(KNOTROW_OUT)
file mkdir $out

read_db $::env(KNOTROW_ODB)
foreach lib $::env(KNOTROW_LIB) { read_liberty $lib }

source [file join [file dirname [info script]] .. corner_rc.tcl]
corner_rc $::env(KNOTROW_RCX_RULES) $::env(KNOTROW_RC_FACTOR) $out/block_$corner.spef

set ::clock_tree_built 1
read_sdc $::env(KNOTROW_SDC)
read_spef $out/block_$corner.spef

check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $out/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $out/hold_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

set report [open $out/worst_slack.rpt w]
puts $report "corner $corner, extracted RC x $::env(KNOTROW_RC_FACTOR)"
close $report
report_worst_slack -max -digits 4 >> $out/worst_slack.rpt
report_worst_slack -min -digits 4 >> $out/worst_slack.rpt

set block [ord::get_db_block]
set unrouted 0
set names {}
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted; lappend names [$net getName] }
}
set report [open $out/unrouted.rpt w]
puts $report "unrouted nets $unrouted"
foreach name $names { puts $report "  $name" }
close $report

# size: the die and the core in um; the cells' area apart from fill, and each cell type's count (fill included)
set dbu [$block getDefUnits]
set report [open $out/geometry.rpt w]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $report [format "die_um %.3f %.3f" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
puts $report [format "core_um %.3f %.3f" [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]]
set counts {}
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {![string match "sg13g2_fill_*" [$master getName]]} {
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
puts $report [format "cell_area_um2 %.3f" $area]
foreach name [lsort [dict keys $counts]] { puts $report "cell $name [dict get $counts $name]" }
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  set shapes {}
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      lappend shapes [format "%s %.3f %.3f %.3f %.3f" [[$box getTechLayer] getName] \
        [expr {double([$box xMin]) / $dbu}] [expr {double([$box yMin]) / $dbu}] \
        [expr {double([$box xMax]) / $dbu}] [expr {double([$box yMax]) / $dbu}]]
    }
  }
  puts $report "pin [$bterm getName] [$net getSigType] [join $shapes { ; }]"
}
close $report
