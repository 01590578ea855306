# knotrow_macro.tcl: assembles the whole knotrow macro in Magic (IHP SG13G2) from its drawn and routed blocks and
# writes build/macro/knotrow_macro.gds and knotrow_macro.lef. Run from the project's root after `make layout` and
# `make ctrl-layout` (make macro). Floorplan and its review: doc/macro_floorplan.md.
#
# Placed as they are (each block's GDS read unchanged): the core (layout/knotrow_core.tcl), the header, the logic
# switch and the wake switch (layout/knotrow_power.tcl), the domain drivers and the isolation clamp units
# (layout/knotrow_edge.tcl), and the controller's routed gated block (vddl) and wake block (vdda) (make ctrl-layout).
# This script draws only the wires between them, the supply straps and the macro's pins:
#   channel over the gated block: each core input and sense output on Metal2 straight down to the block's pin, a
#     Metal3 jog on a track where the two x differ; the five control clamps on their lines; the domain drivers'
#     nets on Metal3 tracks at its right; vddl on a TopMetal1 bar onto the block's straps
#   gap between the core and the right column: the wake switch's long nets on Metal4 lines
#   top band over the wake switch: the wake switch's nets on Metal3 tracks
#   pin channel under the gated block: the 18 output clamps on the output lines; every signal pin on Metal2 at the
#     bottom edge (pd and rst_n up the left channel, clk up the right one)
#   supplies: TopMetal2 bars and straps for vss, vddc and vdd (the blocks route on Metal2 to Metal5 and strap on
#     TopMetal1), TopMetal1 for vddl and vddv
# Units: microns, the 5 nm grid. Every coordinate here is the macro's: X0 + a block's own x.

namespace eval km {
    variable root [pwd]
    # the left channel (pd, rst_n), then the gated block's 179.0, then the right channel (clk); X0 four Metal2 tracks,
    # so the block's pins (on its 0.48 um tracks) and the macro's are on the chip's 0.48 um grid from the macro's origin
    variable X0 1.92
    variable W 182.92
    # the pin channel under the gated block: the output clamps, and TopMetal2 vss along the bottom (0 .. 2.0)
    variable y_gb 6.50
    # the core's x offset in the block's frame: the decoder's left edge (core x = -38.40) at 0.60
    variable cx 39.00
    # the gap between the core's right edge (119.48) and the right column (logic switch, header), block frame
    variable x_rc 124.40
    # the header's bottom above the logic switch's top
    variable hdr_dy 70.00
    # channel between the block and the core: jog tracks from 0.80 above the block, 0.60 apart
    variable c1_h 9.00
    variable jog_y0 0.80
    variable jog_pitch 0.60
    variable band_pitch 0.48
    variable npin 1
}

proc km::um {v} { return [format %.3fum $v] }

proc km::setbox {x1 y1 x2 y2} { magic::box [um $x1] [um $y1] [um $x2] [um $y2] }

proc km::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    km::setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc km::crect {layer x y w h} {
    km::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# a wire of width w on layer from (x1, y1) to (x2, y2), horizontal or vertical, its ends half a width beyond
proc km::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        km::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {abs($x1 - $x2) < 1e-6} {
        km::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "km::wire: ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# signal stack from metal a up to metal b at (x, y); the pads between 0.30 x 0.50 (M2.d to M4.d areas)
proc km::stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        km::crect via$n $x $y 0.20 0.20
        km::crect metal$n $x $y 0.30 [expr {$n == $a ? 0.30 : 0.50}]
        km::crect metal[expr {$n + 1}] $x $y 0.30 [expr {$n + 1 == $b ? 0.30 : 0.50}]
    }
}

proc km::place {name cell x y} {
    magic::box 0 0 0 0
    set inst [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $inst
    identify $name
    select clear
}

# a label's rectangle in a cell's own frame (the cell loaded alone); with a layer, the label on that layer
proc km::label_box {cell name {layer ""}} {
    load $cell
    if {$layer eq ""} {
        magic::box 0 0 0 0
        if {[catch {findlabel $name}]} { error "km::label_box: no label $name in $cell" }
        set b [magic::box values]
        if {$b eq {0 0 0 0}} { error "km::label_box: no label $name in $cell" }
        return $b
    }
    # a flat cell's labels with their layers (setlabel lists each text and box twice)
    select top cell
    select area label
    set texts [setlabel text]
    set boxes [setlabel box]
    set layers [setlabel layer]
    select clear
    if {[llength $texts] != 2 * [llength $layers] || [llength $boxes] != [llength $texts]} {
        error "km::label_box: cannot read the labels of $cell"
    }
    for {set i 0} {$i < [llength $layers]} {incr i} {
        if {[lindex $texts [expr {2 * $i}]] eq $name && ($layer eq "" || [lindex $layers $i] eq $layer)} {
            return [lindex $boxes [expr {2 * $i}]]
        }
    }
    error "km::label_box: no label $name [expr {$layer eq "" ? "" : "on $layer "}]in $cell"
}

proc km::cell_box {cell} {
    load $cell
    select top cell
    set b [magic::box values]
    select clear
    return $b
}

# A LEF abstract's pins: {name {layer x1 y1 x2 y2} ...} from its PIN / LAYER / RECT lines (the first rectangle)
proc km::lef_pins {path} {
    set f [open $path]
    set pins [dict create]
    set pin ""
    set layer ""
    while {[gets $f line] >= 0} {
        set line [string trim $line]
        if {[regexp {^PIN\s+(\S+)} $line -> p]} { set pin [string map {[ _ ] ""} $p]; set layer "" }
        if {$pin ne "" && [regexp {^LAYER\s+(\S+)\s*;} $line -> l]} { set layer $l }
        if {$pin ne "" && $layer ne "" && [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> a b c d]} {
            dict lappend pins $pin [list $layer $a $b $c $d]
        }
        if {[regexp {^END\s+\S+} $line]} { set pin "" }
    }
    close $f
    if {[dict size $pins] == 0} { error "km::lef_pins: no pins in $path" }
    return $pins
}

# a macro pin: its metal, label and port, in the order given
proc km::pin {name layer x1 y1 x2 y2} {
    variable npin
    km::rect $layer $x1 $y1 $x2 $y2
    km::setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $npin
    incr npin
}

# an inner net's name in the top cell, so that the extraction and the benches' probes keep it
proc km::name {net layer x y} {
    km::setbox $x $y $x $y
    label $net c $layer
}

# Via2 between a vertical Metal2 line and a horizontal Metal3 one, no wider than either (V2.c 0.005 on the sides,
# V2.c1 0.05 end caps), so lines at the core's 0.41 pitch keep M2.b's 0.21
proc km::via2 {x y} {
    km::crect metal2 $x $y 0.20 0.30
    km::crect via2 $x $y 0.20 0.20
    km::crect metal3 $x $y 0.30 0.20
}

# Via3 between a horizontal Metal3 line and a vertical Metal4 one, likewise
proc km::via3 {x y} {
    km::crect metal3 $x $y 0.30 0.20
    km::crect via3 $x $y 0.20 0.20
    km::crect metal4 $x $y 0.20 0.30
}

# The channel between the gated block's top edge (yb) and the core's bottom edge (yt): nets {name xb xt}, xb the
# block's pin, xt the core's. A net whose two x agree is one Metal2 line; another goes down from the core on Metal2 at
# xt, along a Metal3 track and down on Metal2 at xb. A net whose core-side line would meet another's block-side line
# takes the higher track; nets on one track keep M3.b apart, each jog at least 0.72 long (M3.d's area at 0.20).
# Returns the number of tracks used.
proc km::channel {nets yb yt} {
    variable jog_y0
    variable jog_pitch
    set jogs {}
    foreach n $nets {
        lassign $n net xb xt
        if {abs($xb - $xt) < 0.0025} {
            km::wire metal2 0.20 $xb [expr {$yb - 0.30}] $xb [expr {$yt + 0.30}]
        } else {
            set lo [expr {min($xb, $xt) - 0.15}]
            set hi [expr {max($xb, $xt) + 0.15}]
            if {$hi - $lo < 0.72} {
                set m [expr {($hi + $lo) / 2.0}]
                set lo [expr {$m - 0.36}]
                set hi [expr {$m + 0.36}]
            }
            lappend jogs [list $net $xb $xt $lo $hi]
        }
    }
    # below: net -> the nets that must take a lower track (their block-side line reaches up past this one's core-side
    # line otherwise)
    set below [dict create]
    foreach a $jogs {
        dict set below [lindex $a 0] {}
        foreach b $jogs {
            if {$a eq $b} continue
            if {abs([lindex $a 2] - [lindex $b 1]) < 0.405} { dict lappend below [lindex $a 0] [lindex $b 0] }
        }
    }
    set track [dict create]
    set level 0
    set left [lsort -real -index 3 $jogs]
    while {[llength $left] > 0} {
        set placed {}
        set end -1e9
        set rest {}
        foreach j $left {
            lassign $j net xb xt lo hi
            set ready 1
            foreach b [dict get $below $net] {
                if {![dict exists $track $b] || [dict get $track $b] >= $level} { set ready 0 }
            }
            if {$ready && $lo >= $end + 0.21} {
                dict set track $net $level
                set end $hi
            } else {
                lappend rest $j
            }
        }
        if {[llength $rest] == [llength $left]} { error "km::channel: no track order for [llength $rest] nets" }
        set left $rest
        incr level
    }
    foreach j $jogs {
        lassign $j net xb xt lo hi
        set y [expr {$yb + $jog_y0 + $jog_pitch * [dict get $track $net]}]
        km::wire metal2 0.20 $xb [expr {$yb - 0.30}] $xb $y
        km::wire metal2 0.20 $xt $y $xt [expr {$yt + 0.30}]
        if {abs($xb - $xt) < 0.42} {
            # two Via2 cuts would stand closer than V2.b's 0.22: the jog on Metal2 itself, as wide as the pads
            km::rect metal2 [expr {min($xb, $xt) - 0.10}] [expr {$y - 0.15}] [expr {max($xb, $xt) + 0.10}] [expr {$y + 0.15}]
        } else {
            km::rect metal3 $lo [expr {$y - 0.10}] $hi [expr {$y + 0.10}]
            km::via2 $xb $y
            km::via2 $xt $y
        }
    }
    return $level
}

# A LEF abstract's SIZE {w h}
proc km::lef_size {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} { error "km::lef_size: no SIZE in $path" }
    return [list $w $h]
}

# a pin of a block's LEF on the given layer: its rectangle shifted by the block's origin (ox, oy)
proc km::block_pin {pins name ox oy {layer ""}} {
    if {![dict exists $pins $name]} { error "km::block_pin: no pin $name" }
    foreach r [dict get $pins $name] {
        lassign $r l x1 y1 x2 y2
        if {$layer eq "" || $l eq $layer} {
            return [list $l [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
        }
    }
    error "km::block_pin: pin $name has no shape on $layer"
}

# a drawn cell's label rectangle shifted by its origin (ox, oy): {x1 y1 x2 y2}
proc km::cell_pin {cell name ox oy {layer ""}} {
    lassign [km::label_box $cell $name $layer] x1 y1 x2 y2
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# Supply stack over (x1 y1 x2 y2), at least 2.0 x 2.0, from metal a (1 to 5) up to metal top (6 or 7): full plates
# on every metal, Via1 to Via4 as arrays of single 0.20 squares at a 0.50 pitch (V*.b1's 0.29 in arrays over 3 x 3),
# and TopVia1 and TopVia2 painted as contact areas, which Magic fills with cuts on its grid (TV1 0.42 at 0.84 with
# 0.10 round them, so the area 0.35 inside the plate keeps TV1.d's 0.42; TV2 0.90 at 1.96, 0.50 round them: the
# area is the plate). About 0.4 mA a cut.
proc km::pstack {a x1 y1 x2 y2 {top 7}} {
    for {set n $a} {$n <= 5} {incr n} {
        km::rect metal$n $x1 $y1 $x2 $y2
        if {$n < 5} {
            for {set x [expr {$x1 + 0.20}]} {$x + 0.20 <= $x2 - 0.15} {set x [expr {$x + 0.50}]} {
                for {set y [expr {$y1 + 0.20}]} {$y + 0.20 <= $y2 - 0.15} {set y [expr {$y + 0.50}]} {
                    km::rect via$n $x $y [expr {$x + 0.20}] [expr {$y + 0.20}]
                }
            }
        }
    }
    km::rect metal6 $x1 $y1 $x2 $y2
    km::rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    if {$top >= 7} {
        km::rect metal7 $x1 $y1 $x2 $y2
        km::rect via6 $x1 $y1 $x2 $y2
    }
}

# TopMetal1 -> TopMetal2 over (x1 y1 x2 y2), at least 1.9 x 1.9: the TopVia2 contact area (Magic's cuts 0.50 inside)
proc km::tstack {x1 y1 x2 y2} {
    km::rect metal6 $x1 $y1 $x2 $y2
    km::rect metal7 $x1 $y1 $x2 $y2
    km::rect via6 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- the frame and the blocks' pins

# a block-frame x (the gated block's own) in the macro's frame
proc km::bx {x} { return [expr {$::km::X0 + $x}] }
proc km::xm {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc km::ym {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# F: the frame's figures; P(block,net): a pin's rectangle {x1 y1 x2 y2 [layer]} in the macro's frame
proc km::frame {} {
    variable root
    variable X0
    variable W
    variable y_gb
    variable cx
    variable x_rc
    variable hdr_dy
    variable c1_h
    variable F
    variable P
    variable GP
    variable WP
    set gl $root/build/ctrl_layout/knotrow_ctrl_gated.lef
    set wl $root/build/ctrl_layout/knotrow_ctrl_wake.lef
    set GP [km::lef_pins $gl]
    set WP [km::lef_pins $wl]
    lassign [km::lef_size $gl] gw gh
    lassign [km::lef_size $wl] F(ww) F(wh)
    if {abs($X0 + $gw + 2.0 - $W) > 0.001} { error "the gated block is $gw wide: the macro's $W holds 179.0" }
    if {abs($X0 / 0.48 - round($X0 / 0.48)) > 1e-6} { error "the block's offset $X0 is off the 0.48 um grid" }
    set F(yb) [expr {$y_gb + $gh}]
    set F(ycb) [expr {$F(yb) + $c1_h}]
    set F(core) [list [km::bx $cx] [expr {$F(ycb) + 27.85}]]
    set F(ls) [list [km::bx [expr {$x_rc + 3.00}]] $F(ycb)]
    set F(hd) [list [km::bx [expr {$x_rc + 3.00}]] [expr {$F(ycb) + $hdr_dy}]]
    set F(ytr) [expr {$F(ycb) + 74.65}]
    set F(ws) [list [km::bx 3.60] [expr {$F(ytr) + 0.60}]]
    # the wake block 1.70 above the core's top: its TopMetal1 straps' ends 1.64 or more from the vddv bar (TM1.b)
    set F(wb) [list [km::bx 75.50] [expr {$F(ytr) + 1.70}]]
    if {[km::bx 75.50] + $F(ww) > [km::bx 119.00]} { error "the wake block ($F(ww) wide) reaches into the gap" }
    # the top band's ten tracks above the wake switch and the wake block, vdda's Metal5 line over them; the header's
    # top otherwise
    set F(band0) [expr {max([lindex $F(ws) 1] + 22.85, [lindex $F(wb) 1] + $F(wh)) + 0.50}]
    set F(ytop) [expr {max([lindex $F(hd) 1] + 33.46 + 0.54, $F(band0) + $::km::band_pitch * 9 + 0.90)}]
    # the domain drivers mirrored left to right in the logic switch's empty lower right corner (its cell x 27.0 ..
    # 40.2, y 1.0 ..): vddl's patch at their left beside the switch's drain bus, clk at their right by its pin
    lassign [km::cell_box knotrow_domain_drivers] dbx1 dby1 dbx2 dby2
    set F(dr) [list [expr {[lindex $F(ls) 0] + 27.00}] [expr {[lindex $F(ls) 1] + 1.00}]]
    set F(dr_w) [expr {$dbx2 - $dbx1}]
    foreach {blk cell nets} [list \
            core knotrow_core {preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1
                               addr_b_2 addr_b_3 en_b wl_keep vddv vss sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4
                               sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13
                               sa_out_14 sa_out_15} \
            hd knotrow_header {sleep vdd vddv vss} \
            ls knotrow_logic_switch {sleep vddc vddl vss} \
            ws knotrow_wake_switch {pd rst_n awake wake_done sleep logic_sleep wl_keep clamp iso_n wake_clr_n vddc vdda vss}] {
        lassign $F($blk) ox oy
        foreach net $nets { set P($blk,$net) [km::cell_pin $cell $net $ox $oy] }
    }
    lassign $F(dr) ox oy
    foreach net {clk wake_done clk_wake clk_logic gated_rst_n vdda vddl vss} {
        set layer [expr {$net in {vdda vddl vss} ? "metal4" : ""}]
        lassign [km::label_box knotrow_domain_drivers $net $layer] x1 y1 x2 y2
        set P(dr,$net) [list [expr {$ox + $dbx1 + $dbx2 - $x2}] [expr {$oy + $y1}] [expr {$ox + $dbx1 + $dbx2 - $x1}] [expr {$oy + $y2}]]
    }
    foreach net {out keep vss} { set P(unit,$net) [km::cell_pin knotrow_iso_clamp $net 0 0] }
    lassign [km::cell_box knotrow_iso_clamp] F(u_x1) F(u_y1) F(u_x2) F(u_y2)
    set F(u_out) [km::xm $P(unit,out)]
    set F(u_keep) [km::ym $P(unit,keep)]
    set F(u_kh) [expr {([lindex $P(unit,keep) 3] - [lindex $P(unit,keep) 1]) / 2.0}]
    set F(u_vss) [km::ym $P(unit,vss)]
    # the routed blocks' pins (the first metal shape of each)
    foreach {blk pins ox oy} [list gb $GP $X0 $y_gb wb $WP {*}$F(wb)] {
        foreach {name rects} $pins {
            foreach r $rects {
                lassign $r l x1 y1 x2 y2
                if {[string match Metal* $l]} {
                    set P($blk,$name) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}] $l]
                    break
                }
            }
        }
    }
    foreach {pin} {clk gated_rst_n iso_n} {
        if {![info exists P(gb,$pin)]} { error "the gated block has no pin $pin" }
    }
}

proc km::place_blocks {} {
    variable F
    variable X0
    variable y_gb
    km::place XGATED knotrow_ctrl_gated $X0 $y_gb
    km::place XCORE knotrow_core {*}$F(core)
    km::place XLSW knotrow_logic_switch {*}$F(ls)
    km::place XHDR knotrow_header {*}$F(hd)
    km::place XWSW knotrow_wake_switch {*}$F(ws)
    km::place XWAKE knotrow_ctrl_wake {*}$F(wb)
    km::place XDRV knotrow_domain_drivers {*}$F(dr)
    select cell XDRV
    sideways
    select clear
}

# ---------------------------------------------------------------- the channel over the gated block

proc km::channel_c1 {} {
    variable F
    variable P
    set yb $F(yb)
    set nets {}
    foreach net {preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3
                 en_b sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9
                 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15} {
        if {![info exists P(gb,$net)]} { error "the gated block has no pin $net" }
        set g $P(gb,$net)
        if {abs([lindex $g 3] - $yb) > 0.001 || [lindex $g 4] ne "Metal2"} {
            error "the gated block's pin $net is not on Metal2 at its top edge"
        }
        lappend nets [list $net [km::xm $g] [km::xm $P(core,$net)]]
        set F(col,$net) [km::xm $P(core,$net)]
    }
    set used [km::channel $nets $yb [lindex $P(core,preb) 1]]
    puts "knotrow_macro: channel: [llength $nets] nets, $used jog tracks"
    # the decoder's nine inputs at the core's 0.41 pitch over the block's 0.48 tracks take up to eight tracks, in
    # x = 8 .. 16 where nothing else crosses the channel; everything else one track
    if {$used > 8} { error "the channel needs $used jog tracks, 8 fit" }

    # the five control clamps on their core-side lines in a band under the core (preb's a band lower: eqb's line is
    # 1.40 away, less than a unit's 1.92); keep and vss on Metal1 across the band
    set yu [expr {$F(ycb) - 0.70 - ($F(u_y2) - $F(u_y1))}]
    set yu2 [expr {$yu - 2.70}]
    foreach net {wl_en saen eqb wen} {
        km::place XCLAMP_$net knotrow_iso_clamp [expr {$F(col,$net) - $F(u_out)}] $yu
    }
    set x $F(col,preb)
    km::place XCLAMP_preb knotrow_iso_clamp [expr {$x - $F(u_out)}] $yu2
    set F(c1_keep) [expr {$yu + $F(u_keep)}]
    set F(c1_vss) [expr {$yu + $F(u_vss)}]
    set kh $F(u_kh)
    set xl [expr {$F(col,wl_en) - $F(u_out)}]
    set xr [expr {$F(col,wen) - $F(u_out) + $F(u_x2)}]
    km::rect metal1 $xl [expr {$F(c1_keep) - $kh}] [expr {$F(gap,clamp) + 0.15}] [expr {$F(c1_keep) + $kh}]
    km::stack 1 4 $F(gap,clamp) $F(c1_keep)
    km::rect metal1 $xl [expr {$F(c1_vss) - 0.25}] $xr [expr {$F(c1_vss) + 0.25}]
    # preb's unit: its keep and vss out to the left and up on Metal2 at x - 4.5 and x - 3.5 (saen's line is 10.6 away)
    foreach {y1 y2 xc h} [list [expr {$yu2 + $F(u_keep)}] $F(c1_keep) [expr {$x - 4.50}] $kh \
                               [expr {$yu2 + $F(u_vss)}] $F(c1_vss) [expr {$x - 3.50}] 0.25] {
        km::rect metal1 [expr {$xc - 0.15}] [expr {$y1 - $h}] [expr {$x - $F(u_out) + 0.10}] [expr {$y1 + $h}]
        foreach y [list $y1 $y2] {
            km::crect metal1 $xc $y 0.26 0.36
            km::crect via1 $xc $y 0.20 0.20
            km::crect metal2 $xc $y 0.20 0.40
        }
        km::wire metal2 0.20 $xc $y1 $xc $y2
    }
    # the clamp net down to the pin channel's clamps on TopMetal2 over the gated block: a stack on keep at x 29 .. 31
    km::pstack 1 [km::bx 29.00] [expr {$F(c1_keep) - 1.0}] [km::bx 31.00] [expr {$F(c1_keep) + 1.0}]
    set yj [expr {$yb - 40.0}]
    km::rect metal7 [km::bx 29.00] $yj [km::bx 31.00] [expr {$F(c1_keep) + 1.0}]
    set F(clamp_yj) $yj
    km::name clamp metal7 [km::bx 30.0] [expr {$yj + 1.0}]
}

# ---------------------------------------------------------------- the gap, the top band and the drivers' nets

# The gap's Metal4 lines (block frame x): iso_n at its pin's x, the others 0.48 or more apart
proc km::gap_slots {} {
    variable F
    variable P
    foreach {net x} {wl_keep 119.80 clamp 120.30 logic_sleep 120.80 wake_done 121.30 clk_wake 121.80 vdda 123.40
                     sleep 124.10} {
        set F(gap,$net) [km::bx $x]
    }
    set F(gap,iso_n) [km::xm $P(gb,iso_n)]
    set xs {}
    foreach k [array names F gap,*] { lappend xs [list $F($k) $k] }
    set xs [lsort -real -index 0 $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set d [expr {[lindex $xs $i 0] - [lindex $xs [expr {$i - 1}] 0]}]
        if {$d < 0.48} { error "gap lines [lindex $xs $i 1] and [lindex $xs [expr {$i - 1}] 1] are $d apart" }
    }
}

# the top band over the wake switch and the wake block: one Metal3 track a net, 0.48 apart (Via3's Metal3 pad is
# 0.20 across a track)
proc km::band_y {k} {
    variable F
    variable band_pitch
    return [expr {$F(band0) + $band_pitch * $k}]
}

# a wake switch pin up to band track k: Via3 on the pin's left end, Metal4 up, Via3 onto the track; returns its x
proc km::ws_up {net k} {
    variable P
    set x [expr {[lindex $P(ws,$net) 0] + 0.20}]
    set y [km::ym $P(ws,$net)]
    set yt [km::band_y $k]
    km::via3 $x $y
    km::wire metal4 0.20 $x $y $x $yt
    km::via3 $x $yt
    return $x
}

# a routed block's edge pin reached from band track y: a top-edge Metal2 pin by Metal2 up to a Via2, a side Metal3
# pin by Metal3 out off (pins on one edge at different offs), Metal4 up, Via3; returns the x where the track must
# reach
proc km::pin_up {r y {off 0.60}} {
    lassign $r x1 y1 x2 y2 l
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$l eq "Metal2"} {
        km::wire metal2 0.20 $xm [expr {$y2 - 0.30}] $xm $y
        km::via2 $xm $y
        return $xm
    } elseif {$l eq "Metal3"} {
        set xo [expr {$x1 < $::km::F(wbx1) + 1.0 ? $x1 - $off : $x2 + $off}]
        km::wire metal3 0.20 $xm $ym $xo $ym
        km::via3 $xo $ym
        km::wire metal4 0.20 $xo $ym $xo $y
        km::via3 $xo $y
        return $xo
    }
    error "km::pin_up: a pin on $l"
}

proc km::gap_and_top {} {
    variable F
    variable P
    set ycb $F(ycb)
    set yb $F(yb)
    set F(wbx1) [lindex $F(wb) 0]
    # the wake switch's nets in the band
    set k 0
    foreach net {wl_keep clamp logic_sleep iso_n sleep} {
        set x0 [km::ws_up $net $k]
        set y [km::band_y $k]
        km::wire metal3 0.20 $x0 $y $F(gap,$net) $y
        km::via3 $F(gap,$net) $y
        set F(track,$net) $y
        incr k
    }
    # wake_done: wake block -> wake switch and down the gap to the drivers; awake: wake block -> wake switch;
    # wake_clr_n: wake switch -> wake block; clk_wake: up the gap to the wake block
    foreach {net wbpin off} {wake_done wake_done 1.20 awake awake 0.60 wake_clr_n wake_clr_n 1.20} {
        set y [km::band_y $k]
        set x0 [km::ws_up $net $k]
        if {![info exists P(wb,$wbpin)]} { error "the wake block has no pin $wbpin" }
        set x1 [km::pin_up $P(wb,$wbpin) $y $off]
        set x2 [expr {$net eq "wake_done" ? $F(gap,wake_done) : $x1}]
        km::wire metal3 0.20 $x0 $y [expr {max($x1, $x2)}] $y
        if {$net eq "wake_done"} { km::via3 $x2 $y }
        set F(track,$net) $y
        incr k
    }
    set y [km::band_y $k]
    set x1 [km::pin_up $P(wb,clk) $y 0.60]
    km::wire metal3 0.20 $x1 $y $F(gap,clk_wake) $y
    km::via3 $F(gap,clk_wake) $y
    set F(track,clk_wake) $y
    if {$y + 0.10 > $F(ytop) - 0.20} { error "the top band's $k tracks do not fit under the top edge" }

    # wl_keep: down the gap, along the channel on Metal3 to the core's pin, up on Metal2
    set y [expr {$yb + 2.80}]
    set xg $F(gap,wl_keep)
    km::wire metal4 0.20 $xg $F(track,wl_keep) $xg $y
    km::via3 $xg $y
    set xc [km::xm $P(core,wl_keep)]
    km::wire metal3 0.20 $xg $y $xc $y
    km::via2 $xc $y
    km::wire metal2 0.20 $xc $y $xc [expr {[lindex $P(core,wl_keep) 1] + 0.30}]
    km::name wl_keep metal3 [expr {$xc + 5.0}] $y
    # clamp: down the gap to the control clamps' keep line (km::channel_c1 joins it there)
    km::wire metal4 0.20 $F(gap,clamp) $F(track,clamp) $F(gap,clamp) $F(c1_keep)
    # logic_sleep and sleep: down the gap to the logic switch's and the header's pins, Metal3 across
    foreach {net blk} {logic_sleep ls sleep hd} {
        set xg $F(gap,$net)
        set y [km::ym $P($blk,sleep)]
        km::wire metal4 0.20 $xg $F(track,$net) $xg $y
        km::via3 $xg $y
        km::wire metal3 0.20 $xg $y [expr {[lindex $P($blk,sleep) 0] + 0.20}] $y
        km::name $net metal4 $xg [expr {$y + 3.0}]
    }
    # iso_n: down the gap onto the gated block's pin
    set xg $F(gap,iso_n)
    set ys [expr {$yb + 0.50}]
    km::wire metal4 0.20 $xg $F(track,iso_n) $xg $ys
    km::stack 2 4 $xg $ys
    km::wire metal2 0.20 $xg [expr {[lindex $P(gb,iso_n) 3] - 0.30}] $xg $ys
    km::name iso_n metal4 $xg [expr {$yb + 20.0}]

    # the domain drivers' nets in the channel, one Metal3 track each (x right of the gap): clk_logic and
    # gated_rst_n from the drivers' left edge down on Metal5 and left to the gated block's pins; wake_done, clk_wake
    # and vdda from their gap lines right to the drivers, up on Metal4 (Metal5 for vdda's patch)
    lassign $F(dr) xd yd
    set k 0
    foreach {net side} {clk_logic l gated_rst_n l wake_done r clk_wake r vdda r} {
        set y [expr {$yb + 2.80 + 0.60 * $k}]
        incr k
        if {$side eq "l"} {
            set xv [expr {$xd - 0.50 - 0.60 * ($k - 1)}]
            set yp [km::ym $P(dr,$net)]
            km::wire metal3 0.20 $xv $yp [expr {[lindex $P(dr,$net) 0] + 0.20}] $yp
            km::via3 $xv $yp
            km::crect metal4 $xv $yp 0.30 0.50
            km::crect via4 $xv $yp 0.20 0.20
            km::crect metal5 $xv $yp 0.20 0.50
            km::wire metal5 0.20 $xv $yp $xv $y
            km::stack 3 5 $xv $y
            km::crect metal5 $xv $y 0.20 0.50
            set pin [expr {$net eq "clk_logic" ? "clk" : "gated_rst_n"}]
            set xp [km::xm $P(gb,$pin)]
            km::wire metal3 0.20 $xp $y $xv $y
            km::via2 $xp $y
            km::wire metal2 0.20 $xp [expr {[lindex $P(gb,$pin) 3] - 0.30}] $xp $y
            km::name $net metal3 [expr {$xp + 10.0}] $y
        } elseif {$net ne "vdda"} {
            set xv [expr {$xd + $F(dr_w) + 0.60 + 0.60 * ($k - 3)}]
            set yp [km::ym $P(dr,$net)]
            km::wire metal4 0.20 $F(gap,$net) $F(track,$net) $F(gap,$net) $y
            km::via3 $F(gap,$net) $y
            km::wire metal3 0.20 $F(gap,$net) $y $xv $y
            km::via3 $xv $y
            km::wire metal4 0.20 $xv $y $xv $yp
            km::via3 $xv $yp
            km::wire metal3 0.20 [expr {[lindex $P(dr,$net) 2] - 0.20}] $yp $xv $yp
            km::name $net metal3 [expr {$xv - 10.0}] $y
        } else {
            lassign $P(dr,vdda) a b c d
            set xv [expr {($a + $c) / 2.0 + 0.50}]
            km::wire metal4 0.30 $F(gap,vdda) $F(track,vdda) $F(gap,vdda) $y
            km::via3 $F(gap,vdda) $y
            km::wire metal3 0.30 $F(gap,vdda) $y $xv $y
            km::stack 3 5 $xv $y
            km::crect metal5 $xv $y 0.30 0.50
            set ym [expr {($b + $d) / 2.0}]
            km::wire metal5 0.30 $xv $y $xv [expr {$ym + 0.60}]
            km::crect via4 $xv [expr {$ym - 0.30}] 0.20 0.20
            km::crect via4 $xv [expr {$ym + 0.30}] 0.20 0.20
        }
    }
}

# vdda: the wake switch's pin up on Metal4 to a Metal5 line under the top edge, across to the wake block's vdda
# straps (TopMetal1 up to it, TopVia1) and to the gap's vdda line
proc km::vdda {} {
    variable F
    variable P
    variable WP
    set yv [expr {$F(ytop) - 0.65}]
    set F(track,vdda) $yv
    lassign $P(ws,vdda) a b c d
    set x0 [expr {($a + $c) / 2.0}]
    km::rect metal4 [expr {$x0 - 0.25}] $b [expr {$x0 + 0.25}] [expr {$yv + 0.30}]
    km::rect metal5 [expr {$x0 - 0.30}] [expr {$yv - 0.30}] [expr {$F(gap,vdda) + 0.30}] [expr {$yv + 0.30}]
    foreach x [list $x0 $F(gap,vdda)] {
        km::crect via4 $x $yv 0.20 0.20
        km::crect metal4 $x $yv 0.50 0.50
    }
    lassign $F(wb) ox oy
    foreach r [dict get $WP vdda] {
        lassign $r l x1 y1 x2 y2
        if {$l ne "TopMetal1" || $y1 > 0.001 || $y2 < $F(wh) - 0.001} continue
        set xs1 [expr {$ox + $x1}]
        set xs2 [expr {$ox + $x2}]
        km::rect metal6 $xs1 [expr {$oy + $F(wh) - 1.0}] $xs2 [expr {$yv + 0.42 + 0.21}]
        km::crect via5 [expr {($xs1 + $xs2) / 2.0}] $yv 0.64 0.64
        km::crect metal5 [expr {($xs1 + $xs2) / 2.0}] $yv 0.90 0.90
    }
    km::name vdda metal5 [expr {$x0 + 5.0}] $yv
}

# pd and rst_n up the left channel from their pins to the wake switch's left end; clk up the right channel to the
# drivers' right edge
proc km::side_channels {} {
    variable F
    variable P
    variable W
    foreach {net x ys} {pd 0.48 0.80 rst_n 0.96 1.50} {
        set y [km::ym $P(ws,$net)]
        km::wire metal2 0.20 $x 0.10 $x $ys
        km::stack 2 4 $x $ys
        km::wire metal4 0.20 $x $ys $x $y
        km::via3 $x $y
        km::wire metal3 0.20 $x $y [expr {[lindex $P(ws,$net) 0] + 0.20}] $y
        lappend F(bottom) [list $net $x]
    }
    set x [expr {$W - 1.00}]
    if {abs($x / 0.48 - round($x / 0.48)) > 1e-6} { error "clk's pin at $x is off the 0.48 um grid" }
    set y [km::ym $P(dr,clk)]
    km::wire metal2 0.20 $x 0.10 $x 0.80
    km::stack 2 4 $x 0.80
    km::wire metal4 0.20 $x 0.80 $x $y
    km::via3 $x $y
    km::wire metal3 0.20 [expr {[lindex $P(dr,clk) 2] - 0.20}] $y $x $y
    lappend F(bottom) [list clk $x]
}

# ---------------------------------------------------------------- the pin channel under the gated block

proc km::pin_channel {} {
    variable F
    variable P
    variable GP
    variable y_gb
    # every bottom-edge pin of the gated block: a Metal2 line down to the macro's edge; the outputs through a row of
    # clamp units at y = 3.50
    set F(pc_yu) 3.50
    set outs {}
    set ins {}
    foreach name [dict keys $GP] {
        if {![info exists P(gb,$name)]} continue
        set g $P(gb,$name)
        if {abs([lindex $g 1] - $y_gb) > 0.001} continue
        if {[lindex $g 4] ne "Metal2"} { error "the gated block's bottom pin $name is not on Metal2" }
        set x [km::xm $g]
        km::wire metal2 0.20 $x 0.10 $x [expr {$y_gb + 0.30}]
        lappend F(bottom) [list $name $x]
        if {[regexp {^(response_\d+|valid|ready)$} $name]} { lappend outs [list $name $x] } else { lappend ins $x }
    }
    if {[llength $outs] != 18} { error "[llength $outs] outputs at the gated block's bottom edge, 18 expected" }
    set outs [lsort -real -index 1 $outs]
    set i 0
    foreach o $outs {
        lassign $o name x
        if {$i > 0 && abs($x - [lindex $outs [expr {$i - 1}] 1] - 1.92) > 0.001} { error "the outputs are not 1.92 apart at $name" }
        km::place XCLAMP_$name knotrow_iso_clamp [expr {$x - $F(u_out)}] $F(pc_yu)
        incr i
    }
    set F(pc_x1) [expr {[lindex $outs 0 1] - $F(u_out)}]
    # the clamp net's stack and the clamps' vss stack between the last input line and the first clamp
    set xin [lindex [lsort -real $ins] end]
    set F(pc_clamp) [expr {$xin + 1.50}]
    set F(pc_vssx) [expr {$xin + 5.50}]
    if {$F(pc_vssx) + 2.0 > $F(pc_x1) - 0.50} { error "no room for the pin channel's stacks between $xin and $F(pc_x1)" }
    # keep from the clamp net's stack (km::channel_c1), vss to its stack on the bottom bar (km::supplies)
    set F(pc_keep) [expr {$F(pc_yu) + $F(u_keep)}]
    set F(pc_vss) [expr {$F(pc_yu) + $F(u_vss)}]
    set yj $F(clamp_yj)
    km::rect metal7 [km::bx 29.00] $yj [expr {$F(pc_clamp) + 2.0}] [expr {$yj + 2.0}]
    km::rect metal7 $F(pc_clamp) 4.40 [expr {$F(pc_clamp) + 2.0}] [expr {$yj + 2.0}]
    km::pstack 1 $F(pc_clamp) 4.40 [expr {$F(pc_clamp) + 2.0}] 6.40
    km::rect metal1 [expr {$F(pc_clamp) + 1.50}] [expr {$F(pc_keep) - $F(u_kh)}] [expr {$F(pc_x1) + 0.10}] [expr {$F(pc_keep) + $F(u_kh)}]
    km::rect metal1 [expr {$F(pc_vssx) + 1.50}] [expr {$F(pc_vss) - 0.25}] [expr {$F(pc_x1) + 0.10}] [expr {$F(pc_vss) + 0.25}]
}

# ---------------------------------------------------------------- supplies

proc km::supplies {} {
    variable F
    variable P
    variable GP
    variable WP
    variable W
    variable X0
    variable y_gb
    set ycb $F(ycb)
    set yb $F(yb)
    lassign $F(ws) wsx wsy
    lassign $F(hd) hdx hdy
    lassign $F(ls) lsx lsy
    lassign $F(dr) xd yd
    set ytop $F(ytop)
    # --- vss on TopMetal2: the bottom bar (its pin), the left strap, the core's bar, the top row's bar
    km::rect metal7 0 0 $W 2.00
    km::rect metal7 [km::bx 0.60] 0 [km::bx 3.60] [expr {$wsy + 12.00}]
    set yvc [km::ym $P(core,vss)]
    km::rect metal7 [km::bx 0.60] [expr {$yvc - 1.00}] [expr {$lsx - 1.00}] [expr {$yvc + 1.00}]
    km::rect metal7 [km::bx 0.60] [expr {$wsy + 10.00}] [expr {$hdx - 1.00}] [expr {$wsy + 12.00}]
    # the gated block's vss straps: their bottom ends down to the bottom bar on TopMetal1
    foreach r [dict get $GP vss] {
        lassign $r l x1 y1 x2 y2
        if {$l ne "TopMetal1" || $y1 > 0.001 || $y2 < 2.0} continue
        km::rect metal6 [km::bx $x1] 0.10 [km::bx $x2] [expr {$y_gb + 1.00}]
        km::tstack [km::bx $x1] 0.10 [km::bx $x2] 2.00
    }
    # the core's vss rail (Metal4) up to its bar at five points along it
    foreach x {40.50 52.50 64.50 76.50 88.50} {
        km::pstack 4 [expr {[km::bx $x] - 1.0}] [expr {$yvc - 1.0}] [expr {[km::bx $x] + 1.0}] [expr {$yvc + 1.0}]
    }
    # the logic switch's vss (Metal5 at its left edge) onto the core's bar
    lassign $P(ls,vss) a b c d
    km::rect metal5 $a $b $c [expr {$yvc + 1.0}]
    km::pstack 5 $a [expr {$yvc - 1.0}] $c [expr {$yvc + 1.0}]
    # the header's vss (Metal5 at its left edge, from its bottom) up to the top row's bar
    lassign $P(hd,vss) a b c d
    km::pstack 5 $a $hdy $c [expr {$hdy + 2.0}]
    km::rect metal7 $a $hdy $c [expr {$wsy + 12.00}]
    km::rect metal7 [expr {$hdx - 1.00}] [expr {$wsy + 10.00}] $c [expr {$wsy + 12.00}]
    # the wake switch's vss strap (Metal5 at its left edge) onto the left strap
    km::pstack 5 [km::bx 0.60] [expr {$wsy + 3.0}] [km::bx 2.60] [expr {$wsy + 5.0}]
    # the wake block's vss straps under the top row's bar
    lassign $F(wb) wbx wby
    foreach r [dict get $WP vss] {
        lassign $r l x1 y1 x2 y2
        if {$l ne "TopMetal1" || $y1 > 0.001 || $y2 < $F(wh) - 0.001} continue
        set ya [expr {$wsy + 10.00}]
        if {$wby + $y2 < $ya + 2.0} { error "the wake block's vss strap ends under the top row's vss bar" }
        km::tstack [expr {$wbx + $x1}] $ya [expr {$wbx + $x2}] [expr {$ya + 2.0}]
    }
    # the domain drivers' vss patch (Metal4 along their whole bottom) to TopMetal2 at their left end, on to the logic
    # switch's stack (their right end takes wake_done's and clk_wake's lines up)
    set a [lindex $F(dr) 0]
    set yd0 [lindex $F(dr) 1]
    km::pstack 4 [expr {$a + 2.0}] [expr {$yd0 - 0.05}] [expr {$a + 5.0}] [expr {$yd0 + 1.95}]
    km::rect metal7 [expr {$lsx - 3.0}] [expr {$ycb + 0.50}] [expr {$a + 5.0}] [expr {$ycb + 2.50}]
    km::rect metal7 [expr {$a + 2.0}] [expr {$ycb + 0.50}] [expr {$a + 5.0}] [expr {$yd0 + 1.95}]
    km::rect metal7 [expr {$lsx - 3.0}] [expr {$ycb + 0.50}] [expr {$lsx - 1.0}] [expr {$yvc + 1.0}]
    # the output clamps' vss rail, the control clamps' vss line (TopMetal2 up to the core's bar)
    km::pstack 1 $F(pc_vssx) 1.00 [expr {$F(pc_vssx) + 2.0}] [expr {$F(pc_vss) + 0.25}]
    km::pstack 1 [km::bx 23.50] [expr {$F(c1_vss) - 1.50}] [km::bx 26.50] [expr {$F(c1_vss) + 0.50}]
    km::rect metal7 [km::bx 23.50] [expr {$F(c1_vss) - 1.50}] [km::bx 26.50] [expr {$yvc + 1.0}]

    # --- vddl: the logic switch's drain bus (Metal4) down into the channel and on to a TopMetal1 bar over the gated
    # block's top edge, onto its vddl straps; a Metal4 bar along the bus to the drivers' vddl patch
    set xr1 [expr {$lsx + 16.50}]
    set xr2 [expr {$lsx + 20.50}]
    set ya [expr {$yb + 1.90}]
    km::rect metal4 $xr1 $ya $xr2 [expr {$lsy + 4.60}]
    km::pstack 4 $xr1 $ya $xr2 [expr {$yb + 5.50}] 6
    set xs {}
    foreach r [dict get $GP vddl] {
        lassign $r l x1 y1 x2 y2
        if {$l ne "TopMetal1" || $y2 < [lindex $P(gb,clk) 3] - $y_gb - 0.001 || $y1 > 0.001} continue
        km::rect metal6 [km::bx $x1] [expr {$yb - 1.00}] [km::bx $x2] [expr {$ya + 2.00}]
        lappend xs [km::bx $x1]
    }
    if {[llength $xs] == 0} { error "the gated block has no vddl strap" }
    km::rect metal6 [lindex [lsort -real $xs] 0] $ya $xr2 [expr {$ya + 2.00}]
    km::name vddl metal6 [expr {$xr1 + 1.0}] [expr {$ya + 1.0}]
    lassign $P(dr,vddl) a b c d
    km::rect metal4 $xr2 [expr {$lsy + 3.40}] [expr {$a + 1.0}] [expr {$lsy + 4.60}]

    # --- vddc: the logic switch's Metal3 rail out to a stack right of its switch, a TopMetal2 bar to the right edge
    # (its pin) and up and across the core to the wake switch, whose Metal1 rail runs out to a stack at its right end
    lassign $P(ls,vddc) a b c d
    km::rect metal3 $c $b [expr {$lsx + 25.50}] $d
    km::pstack 3 [expr {$lsx + 22.50}] [expr {$b - 1.0}] [expr {$lsx + 25.50}] [expr {$d + 1.0}]
    km::rect metal7 [expr {$lsx + 22.50}] [expr {$b - 1.0}] $W [expr {$d + 1.0}]
    set F(vddc_pin) [list [expr {$W - 1.0}] [expr {$b - 1.0}] $W [expr {$d + 1.0}]]
    set yh [expr {$ycb + 60.0}]
    km::rect metal7 [expr {$lsx + 22.50}] [expr {$b - 1.0}] [expr {$lsx + 25.50}] [expr {$yh + 2.0}]
    km::rect metal7 [km::bx 70.00] $yh [expr {$lsx + 25.50}] [expr {$yh + 2.0}]
    lassign $P(ws,vddc) a b c d
    km::rect metal1 [expr {$wsx + 62.0}] $b [km::bx 73.90] $d
    km::pstack 1 [km::bx 69.90] [expr {$b - 1.0}] [km::bx 73.90] [expr {$d + 1.5}]
    km::rect metal7 [km::bx 70.00] $yh [km::bx 73.90] [expr {$d + 1.5}]

    # --- vdd: the header's Metal3 rail out to a stack right of its switch, a TopMetal2 strap up to the top edge
    lassign $P(hd,vdd) a b c d
    km::rect metal3 $c $b [expr {$hdx + 25.50}] $d
    km::pstack 3 [expr {$hdx + 22.50}] [expr {$b - 1.0}] [expr {$hdx + 25.50}] [expr {$d + 1.0}]
    km::rect metal7 [expr {$hdx + 22.50}] [expr {$b - 1.0}] [expr {$hdx + 25.50}] $ytop
    set F(vdd_pin) [list [expr {$hdx + 22.50}] [expr {$ytop - 1.0}] [expr {$hdx + 25.50}] $ytop]

    # --- vddv: a TopMetal1 bar along the core's top rail (Metal4), stacked onto it at five points over the array,
    # fed from the header's decap plates (TopMetal1, vddv) round the header's vss stack; Metal4 cannot cross the gap
    set yr1 [expr {[lindex $F(core) 1] + 44.80}]
    set yr2 [expr {[lindex $F(core) 1] + 46.80}]
    foreach x {42.0 54.0 66.0 78.0 90.0} {
        km::pstack 4 [expr {[km::bx $x] - 1.5}] $yr1 [expr {[km::bx $x] + 1.5}] $yr2 6
    }
    km::rect metal6 [km::bx 40.50] $yr1 [km::bx 122.50] $yr2
    km::rect metal6 [km::bx 120.50] $yr1 [km::bx 122.50] [expr {$ycb + 77.00}]
    km::rect metal6 [km::bx 120.50] [expr {$ycb + 75.00}] [expr {$hdx + 3.50}] [expr {$ycb + 77.00}]
    km::rect metal6 [expr {$hdx + 1.50}] [expr {$ycb + 75.00}] [expr {$hdx + 3.50}] [expr {$hdy + 17.00}]
    km::name vddv metal6 [km::bx 60.0] [expr {($yr1 + $yr2) / 2.0}]
}

# ---------------------------------------------------------------- pins

# the macro's pins in cells/knotrow_macro.spice's order, bus bits named as the Liberty view's: signals on Metal2 at
# the bottom edge, the supplies on
# TopMetal2 (vss the bottom bar, vdd its strap at the top edge, vddc its bar at the right edge)
proc km::pins {} {
    variable F
    variable W
    set bottom [dict create]
    foreach b $F(bottom) { dict set bottom [lindex $b 0] [lindex $b 1] }
    set order {vdd vddc vss rst_n pd clk start chal_bg chal_mode chal_len_0 chal_len_1 chal_len_2}
    for {set i 0} {$i < 20} {incr i} { lappend order chal_rows_$i }
    lappend order selftest
    for {set i 0} {$i < 16} {incr i} { lappend order response_$i }
    lappend order valid ready
    foreach net $order {
        switch -- $net {
            vdd { km::pin vdd metal7 {*}$F(vdd_pin); port use power; port class inout }
            vddc { km::pin vddc metal7 {*}$F(vddc_pin); port use power; port class inout }
            vss { km::pin vss metal7 0 0 $W 2.00; port use ground; port class inout }
            default {
                if {![dict exists $bottom $net]} { error "no line to the bottom edge for pin $net" }
                set x [dict get $bottom $net]
                # a bus bit under the Liberty view's and the model's name (response[3]); cells/knotrow_macro.spice's
                # response_3 (make macro writes the LVS schematic so named)
                set label [regsub {^(chal_len|chal_rows|response)_(\d+)$} $net {\1[\2]}]
                km::pin $label metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.50
                port use signal
                port class [expr {[regexp {^(response_\d+|valid|ready)$} $net] ? "output" : "input"}]
            }
        }
    }
    if {[dict size $bottom] != [llength $order] - 3} { error "[dict size $bottom] lines at the bottom edge, [expr {[llength $order] - 3}] pins" }
}

# ---------------------------------------------------------------- run

set out $km::root/build/macro
file mkdir $out
cd $out
if {[catch {
    gds readonly true
    gds read $km::root/build/layout/knotrow_core.gds
    foreach c {knotrow_header knotrow_logic_switch knotrow_wake_switch} { gds read $km::root/build/layout/power/$c.gds }
    foreach c {knotrow_domain_drivers knotrow_iso_clamp} { gds read $km::root/build/layout/edge/$c.gds }
    gds read $km::root/build/ctrl_layout/knotrow_ctrl_gated.gds
    gds read $km::root/build/ctrl_layout/knotrow_ctrl_wake.gds
    km::frame
    cellname create knotrow_macro
    load knotrow_macro
    km::gap_slots
    km::place_blocks
    km::channel_c1
    km::vdda
    km::gap_and_top
    km::side_channels
    km::pin_channel
    km::supplies
    km::pins
    select top cell
    puts "knotrow_macro: [magic::box values]"
    gds write $out/knotrow_macro.gds
    lef write $out/knotrow_macro.lef -hide
} err]} {
    puts stderr "knotrow_macro.tcl: $err\n$::errorInfo"
    cd $km::root
    quit -noprompt
    exit 1
}
cd $km::root
quit -noprompt
