# knotrow_ctrl_gated's pins at the places the macro needs (doc/macro_floorplan.md), read by the floorplan
# (IO_CONSTRAINTS). All on Metal2, each on the vertical Metal2 track (0.48 um pitch from the block's x = 0,
# flow/make_tracks.tcl) nearest its target, x in the block's own um (the macro's x: the block sits at x = 0).
# Top edge: under the core's pins (its bottom edge), so each core net is a short vertical wire with a jog under
# 0.5 um; bottom edge: straight down to the macro's chip pins, which sit on the same x.
# Every pin is written to the floorplan's log as 'pin NAME LAYER x0 y0 x1 y1'.

set pin_pitch 0.48
# Metal2 pin 0.20 wide (the layer's minimum) and 0.80 long (0.16 um2, over M2.d's 0.144 minimum area)
set pin_width 0.20
set pin_length 0.80

# (the floorplan sources this file inside a procedure: the track pitch goes to knotrow_track as an argument)
proc knotrow_track {x pitch} {
  return [expr {round($x / $pitch) * $pitch}]
}

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
set die_top [expr {double([$die yMax]) / $dbu}]

set top_pins {}
# The address and bank-enable pins under the decoder's inputs, which sit at a 0.41 um pitch: nine consecutive
# tracks in the decoder's order, their middle (addr_b[0], target 10.44) on the track nearest the group's centre.
set group {addr_a[0] addr_a[1] addr_a[2] addr_a[3] addr_b[0] addr_b[1] en_b addr_b[2] addr_b[3]}
set group_targets {8.80 9.21 9.62 10.03 10.44 10.85 11.26 11.67 12.08}
set centre [expr {([lindex $group_targets 0] + [lindex $group_targets end]) / 2.0}]
set first [expr {[knotrow_track $centre $pin_pitch] - (([llength $group] - 1) / 2) * $pin_pitch}]
foreach name $group {
  lappend top_pins $name $first
  set first [expr {$first + $pin_pitch}]
}
# the word-line enable, then the 16 sense outputs at the columns' 3.00 um pitch
lappend top_pins wl_en [knotrow_track 19.60 $pin_pitch]
for {set c 0} {$c < 16} {incr c} {
  lappend top_pins "sa_out\[$c\]" [knotrow_track [expr {39.99 + 3.0 * $c}] $pin_pitch]
}
# the column controls under the buffer row's inputs
foreach {name x} {saen 99.575 preb 110.165 eqb 111.56 wen 113.48 wd 117.765} {
  lappend top_pins $name [knotrow_track $x $pin_pitch]
}
# the domain's own nets, at the block's right, under the gap where they come down from the top row
foreach {name x} {clk 121.0 gated_rst_n 122.0 iso_n 123.0} {
  lappend top_pins $name [knotrow_track $x $pin_pitch]
}

# Bottom edge: the chip's inputs from x = 10.08, then its outputs from x = 70.08, each at 1.92 um (four tracks,
# room for the output clamps in the pin channel below)
set bottom_pins {}
set inputs {start chal_bg chal_mode}
for {set i 0} {$i < 3} {incr i} { lappend inputs "chal_len\[$i\]" }
for {set i 0} {$i < 20} {incr i} { lappend inputs "chal_rows\[$i\]" }
lappend inputs selftest
set i 0
foreach name $inputs {
  lappend bottom_pins $name [expr {10.08 + 1.92 * $i}]
  incr i
}
set outputs {}
for {set j 0} {$j < 16} {incr j} { lappend outputs "response\[$j\]" }
lappend outputs valid ready
set j 0
foreach name $outputs {
  lappend bottom_pins $name [expr {70.08 + 1.92 * $j}]
  incr j
}

# each pin once, two pins never on one track of one edge, every signal port placed
set placed {}
foreach {edge pins} [list top $top_pins bottom $bottom_pins] {
  set xs {}
  foreach {name x} $pins {
    if {[dict exists $placed $name]} { error "knotrow_ctrl_gated_pins: $name placed twice" }
    set key [format %.2f $x]
    if {$key in $xs} { error "knotrow_ctrl_gated_pins: two pins at x = $key on the $edge edge" }
    lappend xs $key
    dict set placed $name $edge
  }
}
foreach bterm [$block getBTerms] {
  if {[[$bterm getNet] getSigType] in {POWER GROUND}} continue
  if {![dict exists $placed [$bterm getName]]} { error "knotrow_ctrl_gated_pins: no place for pin [$bterm getName]" }
}
if {[dict size $placed] != 79} { error "knotrow_ctrl_gated_pins: [dict size $placed] pins, the block has 79" }

foreach {edge pins} [list top $top_pins bottom $bottom_pins] {
  set y [expr {$edge eq "top" ? $die_top - $pin_length / 2.0 : $pin_length / 2.0}]
  foreach {name x} $pins {
    place_pin -pin_name $name -layer Metal2 -location [list $x $y] -pin_size [list $pin_width $pin_length]
    puts [format "pin %s Metal2 %.3f %.3f %.3f %.3f" $name [expr {$x - $pin_width / 2}] \
      [expr {$y - $pin_length / 2}] [expr {$x + $pin_width / 2}] [expr {$y + $pin_length / 2}]]
  }
}
