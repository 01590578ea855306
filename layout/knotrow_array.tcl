# knotrow_array.tcl: draws the knotrow array in Magic (IHP SG13G2): the 16 drawn columns abutted at 3.00 um between
# two dummy columns, and the wd / wdb buses; writes build/layout/knotrow_array.mag and .gds. Run from the project's
# root after layout/knotrow_column.tcl (make layout), whose procedures it sources and whose cells it loads.
#
# Floorplan (doc/core_floorplan.md, design review F1, F11): column c at x = 3c, the left dummy column at x = -3.00
# and the right one at x = 48.00, so that the first column's bl and the last one's blb see a neighbour as an inner
# column's do (alone they lost 0.5 fF against an inner column). A dummy column is the column's own strip of 16 cells
# on the array's wordlines over its precharge and write driver, live: its cells are written with the checkerboard a
# column -1 or 16 would hold and fight in every short, so that the first column's bl and the last one's blb are pulled
# in a short as an inner column's are by its neighbours (with no cells the end columns' fights leaned 28 mV each way:
# notes/model-neighbour-term.md); no sense amplifier. wd and wdb run on Metal5 across the periphery with a via4 onto
# each column's Metal4 d line:
# the even columns and the right dummy (column 16) take wd, the odd ones and the left dummy (column -1) wdb.

set ::krc_procs_only 1
source [file join [file dirname [info script]] knotrow_column.tcl]

namespace eval kra {
    # the periphery's depth below the strip (precharge, write driver, sense amplifier) and the d line's span
    variable ys [expr {-$::kr::H_pre - $::kr::H_wd}]
    # Metal5 bus centres, 0.40 wide and 0.40 apart, inside the Metal4 d line (ys - 15.19 to ys)
    variable ywd [expr {-$::kr::H_pre - $::kr::H_wd - 12.00}]
    variable ywdb [expr {-$::kr::H_pre - $::kr::H_wd - 12.80}]
}

# The dummy column: the column's strip (its 16 cells and dummy rows) over the column's precharge and write driver, and
# in the sense amplifier's place only its Metal2 lines and the Metal4 d line from the data bus up to the write driver:
# no sense amplifier (the 25 transistors of each would switch at every read for nothing).
proc kra::dummy_column_make {name strip} {
    cellname create $name
    load $name
    box 0 0 0 0
    foreach {inst cell y} [list XCELLS $strip 0 XPRE knotrow_precharge 0 XWD knotrow_writedrv [expr {-$::kr::H_pre}]] {
        select cell [getcell $cell child 0 0 parent 0 [krc::um $y]]
        identify $inst
        select clear
    }
    # the sense amplifier's Metal2 lines (kr::m2lines in its block: the straps over its height, bl and blb to its
    # input vias) and the d line, in the block's coordinates
    set ::krc::ox 0.0
    set ::krc::oy $kra::ys
    foreach x {0.0 1.50 3.0} {
        krc::rect metal2 [expr {$x - 0.10}] [expr {-$::kr::H_sa}] [expr {$x + 0.10}] 0
    }
    foreach x {0.58 2.42} {
        krc::rect metal2 [expr {$x - 0.10}] -6.545 [expr {$x + 0.10}] 0
    }
    krc::rect metal4 1.91 -15.19 2.11 0
    set ::krc::oy 0.0
    return $name
}

# a via4 onto a column's Metal4 d line (x = 1.91 to 2.11) from a Metal5 bus at y: painted 0.20 square, the line's
# width, for its one 0.19 cut (Magic's output draws a cut only where 0.005 is left around it)
proc kra::via4 {x y} {
    krc::rect via4 [expr {$x + 1.91}] [expr {$y - 0.10}] [expr {$x + 2.11}] [expr {$y + 0.10}]
}

set root [pwd]
set out $root/build/layout
cd $out
if {[catch {
    foreach f {knotrow_array knotrow_dummycolumn knotrow_dummystrip knotrow_dummycolcell} {
        file delete -force $out/$f.mag
    }
    load knotrow_column
    kra::dummy_column_make knotrow_dummycolumn knotrow_strip

    cellname create knotrow_array
    load knotrow_array
    set ::krc::ox 0.0
    set ::krc::oy 0.0
    foreach {inst cell x} [list XDUML knotrow_dummycolumn -3.0 XDUMR knotrow_dummycolumn 48.0] {
        box 0 0 0 0
        select cell [getcell $cell child 0 0 parent [krc::um $x] 0]
        identify $inst
        select clear
    }
    for {set c 0} {$c < 16} {incr c} {
        box 0 0 0 0
        select cell [getcell knotrow_column child 0 0 parent [krc::um [expr {3.0 * $c}]] 0]
        identify xcol$c
        select clear
    }
    # wd and wdb on Metal5 from the left dummy's edge to the right one's, 0.40 wide; columns -1 to 16
    foreach y [list $kra::ywd $kra::ywdb] {
        krc::rect metal5 -3.0 [expr {$y - 0.20}] 51.0 [expr {$y + 0.20}]
    }
    for {set c -1} {$c <= 16} {incr c} {
        kra::via4 [expr {3.0 * $c}] [expr {$c % 2 == 0 ? $kra::ywd : $kra::ywdb}]
    }

    # Ports in the schematic's order (cells/knotrow_array.spice), each label on a patch of the child's metal painted
    # wholly inside the child's wire: the wordlines and column controls at the left dummy's outer edge, the buses at
    # their left end, each sense output on its column's out pad, vddv and vss on column 0's straps.
    foreach {name layer x1 y1 x2 y2} [kr::periphery_pins 0 0] { set peri($name) [list $x1 $y1 $x2 $y2 $layer] }
    set pins {}
    for {set r 0} {$r < 16} {incr r} {
        set y [krc::wly $r]
        lappend pins wl_$r metal3 -2.90 [expr {$y - 0.10}] -2.70 [expr {$y + 0.10}]
    }
    foreach name {preb eqb wen} {
        lassign $peri($name) x1 y1 x2 y2 layer
        lappend pins $name $layer [expr {$x1 - 3.0}] $y1 [expr {$x2 - 3.0}] $y2
    }
    lappend pins wd metal5 -2.90 [expr {$kra::ywd - 0.10}] -2.70 [expr {$kra::ywd + 0.10}]
    lappend pins wdb metal5 -2.90 [expr {$kra::ywdb - 0.10}] -2.70 [expr {$kra::ywdb + 0.10}]
    lassign $peri(saen) x1 y1 x2 y2 layer
    lappend pins saen $layer $x1 $y1 $x2 $y2
    lassign $peri(out) x1 y1 x2 y2 layer
    for {set c 0} {$c < 16} {incr c} {
        lappend pins sa_out_$c $layer [expr {$x1 + 3.0 * $c}] $y1 [expr {$x2 + 3.0 * $c}] $y2
    }
    foreach name {vddv vss} {
        lassign $peri($name) x1 y1 x2 y2 layer
        lappend pins $name $layer $x1 $y1 $x2 $y2
    }
    set n 1
    foreach {name layer x1 y1 x2 y2} $pins {
        kr::rect $layer $x1 $y1 $x2 $y2
        kr::pin $name $layer $x1 $y1 $x2 $y2 $n
        incr n
    }
    # only the cells drawn here: writing the column's loaded cells again would not keep their grid
    writeall force knotrow_dummycolumn knotrow_array
    gds write $out/knotrow_array.gds
} err]} {
    puts stderr "knotrow_array.tcl: $err\n$::errorInfo"
    cd $root
    quit -noprompt
    exit 1
}
cd $root
quit -noprompt
