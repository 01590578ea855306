# knotrow_edge.tcl: draws the macro's two edge blocks in Magic (IHP SG13G2) and writes build/layout/edge/*.mag and
# .gds: knotrow_domain_drivers (cells/knotrow_domain_drivers.spice), knotrow_iso_clamp (one clamp unit of
# cells/knotrow_iso_clamps.spice) and knotrow_iso_clamp_row18 (18 units abutted, as on the output lines; its
# schematic is tests/cases/iso_clamp/knotrow_iso_clamp_row.spice). Run from the project's root (make layout).
#
# The drivers follow the power cells' pattern (layout/knotrow_power.tcl), bottom to top:
#   y = 0    .. 0.50  vss rail, Metal1, on a substrate tie strip; stacked to Metal4 along its length
#   y < 1.80          NMOS row, top-aligned at 1.80; sources straight down to vss
#   y = 2.20          gate contacts, each at the left of its device, on a poly bar under the fingers; the two
#                     inner nets (clk_nb, clr_b) run in this band on Metal1 and Metal2
#   y = 2.70          PMOS row, bottom-aligned; sources straight up to the rail
#   y = 5.30 .. 5.90  PMOS rails on NWell tie strips: vdda at the left, vddl at the right, NWells 1.80 apart (NW.b1)
#   y = 6.80          channel: one Metal3 track a net, 0.41 pitch; each gate and drain rises on a Metal2 stub
# Each inverter is one column: NMOS and PMOS on one gate, both drains on one Metal1 strap. Each NWell is 0.90 or more
# inside the outline, so a neighbour's well of another net can abut (as the power cells).
# Units: microns, on the 5 nm grid.

namespace eval ked {
    variable stubs {}
    variable tracks [dict create]
    variable yNt 1.80
    variable yG 2.20
    variable yPb 2.70
    variable yR1 5.30
    variable yR2 5.90
    variable ych 6.80
}

# ---------------------------------------------------------------- primitives

# box, rect, crect, pin, gen, pc, via1 and newcell are layout/knotrow_power.tcl's (kps::), sourced for its
# procedures only; the stubs, tracks and placement below keep their own state
set ::kps_procs_only 1
source [file join [file dirname [info script]] knotrow_power.tcl]

# generator cells, made before the cell being drawn is loaded (making one disturbs the edit cell)
proc ked::place {name cell x y} {
    kps::box 0 0 0 0
    set inst [magic::getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    magic::select cell $inst
    magic::identify $name
    magic::select clear
    return $inst
}

# poly contact: 0.16 cut in a 0.30 poly pad (Cnt.d 0.07), Metal1 0.30 x 0.34 (M1.d area)
# Via1 on a Metal1 pad 0.26 x 0.36 (V1 endcaps)
# Metal1 -> Metal4 over (x1 y1 x2 y2), cut arrays 0.10 inside
proc ked::stack1to4 {x1 y1 x2 y2} {
    foreach m {metal1 metal2 metal3 metal4} { kps::rect $m $x1 $y1 $x2 $y2 }
    foreach v {via1 via2 via3} {
        kps::rect $v [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    }
}

# ---------------------------------------------------------------- stubs and tracks

proc ked::stub {net x y} {
    variable stubs
    kps::via1 $x $y
    lappend stubs [list $net $x $y]
}

# Draw the stubs and one Metal3 track a net from ych up, in the order given. ends: a dict net -> "left" or "right":
# that track runs on to the cell's edge (x = 0 or xmax), where its pin sits. doubled: nets whose stubs (a drain
# strap's) get two Via1 and two Via2 cuts.
proc ked::route {order ends xmax {doubled {}}} {
    variable stubs
    variable tracks
    variable ych
    set nets {}
    foreach s $stubs { lassign $s net; if {[lsearch $nets $net] < 0} { lappend nets $net } }
    foreach net $nets { if {[lsearch $order $net] < 0} { error "net $net has no track" } }
    set k 0
    foreach net $order {
        dict set tracks $net [expr {$ych + 0.41 * $k}]
        incr k
    }
    # stubs of different nets closer than 0.41 in x must not overlap in y (M2.b 0.21 between 0.20 lines)
    foreach a $stubs {
        lassign $a na xa ya
        set ta [dict get $tracks $na]
        foreach b $stubs {
            lassign $b nb xb yb
            if {$na eq $nb || $xa >= $xb} { continue }
            set tb [dict get $tracks $nb]
            if {$xb - $xa < 0.41 && [expr {min($ta, $tb) + 0.15}] > [expr {max($ya, $yb) - 0.18}]} {
                error "stubs of $na ($xa) and $nb ($xb) too close"
            }
        }
    }
    foreach s $stubs {
        lassign $s net x y
        set yt [dict get $tracks $net]
        kps::rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$yt + 0.15}]
        kps::crect via2 $x $yt 0.20 0.20
        lappend xs($net) $x
        # a doubled output: a second Via1 up its drain strap, a second Via2 0.45 to the right on the track
        if {[lsearch $doubled $net] >= 0} {
            kps::crect via1 $x [expr {$y + 0.45}] 0.20 0.20
            kps::rect metal2 $x [expr {$yt - 0.15}] [expr {$x + 0.55}] [expr {$yt + 0.15}]
            kps::crect via2 [expr {$x + 0.45}] $yt 0.20 0.20
            lappend xs($net) [expr {$x + 0.45}]
        }
    }
    foreach net $order {
        set yt [dict get $tracks $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.15}]
        if {[dict exists $ends $net]} {
            if {[dict get $ends $net] eq "left"} { set x1 0 } else { set x2 $xmax }
        }
        # M3.d: 0.144 um2 at least
        if {$x2 - $x1 < 0.80} { set x2 [expr {$x1 + 0.80}] }
        kps::rect metal3 $x1 [expr {$yt - 0.10}] $x2 [expr {$yt + 0.10}]
        dict set tracks $net [list $yt $x1 $x2]
    }
}

proc ked::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

# ---------------------------------------------------------------- the inverter column

# An inverter at x: PMOS of wp and NMOS of wn (total widths, nf fingers each, L = 0.13) on one gate. nf = 1: source
# contact at x - 0.255, drain at x + 0.255; nf = 2: sources at x -/+ 0.51 (the rails), the shared drain at x (the
# schematic's ad < as). Both drains on one Metal1 strap from the NMOS to the PMOS, the output's stub on it at yG; the
# gate contact left of the left source, on a poly bar at yG joining the fingers, the input's stub on it. instub 0:
# no stub on the gate; outy: the output stub's height on the strap ("none": no stub). Returns the gate contact's x
# and the drain strap's x.
proc ked::inv {name x wp wn nf in out {instub 1} {outy ""}} {
    variable yNt
    variable yG
    variable yPb
    variable yR1
    set wpf [expr {$wp / double($nf)}]
    set wnf [expr {$wn / double($nf)}]
    set pcell [kps::gen sg13_lv_pmos $wpf 0.13 $nf]
    set ncell [kps::gen sg13_lv_nmos $wnf 0.13 $nf]
    set ycn [expr {$yNt - $wnf / 2.0}]
    set ycp [expr {$yPb + $wpf / 2.0}]
    ked::place ${name}_p $pcell $x $ycp
    ked::place ${name}_n $ncell $x $ycn
    if {$nf == 1} {
        set srcs [list [expr {$x - 0.255}]]
        set xd [expr {$x + 0.255}]
        set gates [list $x]
    } else {
        set srcs [list [expr {$x - 0.51}] [expr {$x + 0.51}]]
        set xd $x
        set gates [list [expr {$x - 0.255}] [expr {$x + 0.255}]]
    }
    set hcn [expr {max(0.16, $wnf - 0.14)}]
    set hcp [expr {max(0.16, $wpf - 0.14)}]
    # sources: NMOS down into the vss rail, PMOS up into its rail
    foreach xs $srcs {
        kps::rect metal1 [expr {$xs - 0.13}] 0.25 [expr {$xs + 0.13}] [expr {$ycn + $hcn / 2.0 + 0.05}]
        kps::rect metal1 [expr {$xs - 0.13}] [expr {$ycp - $hcp / 2.0 - 0.05}] [expr {$xs + 0.13}] [expr {$yR1 + 0.30}]
    }
    # drains joined
    kps::rect metal1 [expr {$xd - 0.13}] [expr {$ycn - $hcn / 2.0 - 0.05}] [expr {$xd + 0.13}] \
        [expr {$ycp + $hcp / 2.0 + 0.05}]
    if {$outy eq ""} { set outy $yG }
    if {$outy ne "none"} { ked::stub $out $xd $outy }
    # gate: each finger's poly from the NMOS channel to the PMOS one, a bar at yG out to the contact at the left
    foreach xg $gates {
        kps::rect poly [expr {$xg - 0.065}] [expr {$ycn + $wnf / 2.0}] [expr {$xg + 0.065}] [expr {$ycp - $wpf / 2.0}]
    }
    set xpc [expr {[lindex $srcs 0] - 0.35}]
    kps::rect poly [expr {$xpc - 0.15}] [expr {$yG - 0.15}] [expr {[lindex $gates end] + 0.065}] [expr {$yG + 0.15}]
    kps::pc $xpc $yG
    if {$instub} { ked::stub $in $xpc $yG }
    return [list $xpc $xd]
}

# ---------------------------------------------------------------- knotrow_domain_drivers

# vdda part at the left (the input and wake inverters, beside the wake block), vddl part at the right (the logic
# clock driver, the clear buffer). Pins: clk, wake_done and clk_wake on Metal3 at the left edge; clk_logic and
# gated_rst_n on Metal3 at the right edge; vdda, vddl and vss on their Metal1 rails and on a Metal4 patch each.
proc ked::domain_drivers {} {
    variable yG
    variable yR1
    variable yR2
    variable stubs
    variable tracks
    set stubs {}
    set tracks [dict create]
    foreach {wp wn nf} {1.2 0.6 1  0.6 0.3 1  4 2 2} {
        kps::gen sg13_lv_pmos [expr {$wp / double($nf)}] 0.13 $nf
        kps::gen sg13_lv_nmos [expr {$wn / double($nf)}] 0.13 $nf
    }
    kps::newcell knotrow_domain_drivers
    set W 13.20
    # NWells: vdda 0.90 .. 4.40, vddl 6.20 .. 12.30 (1.80 apart, each 0.90 inside the outline)
    set a1 0.90
    set a2 4.40
    set l1 6.20
    set l2 [expr {$W - 0.90}]
    # clk_nb and clr_b stay low, in the band between the rows at yG: clk_nb on Metal1 from the input inverter's
    # drain to the wake inverter's gate and on Metal2 on to the logic driver's, under the wake inverter's output stub
    # (set on its PMOS half); clr_b on Metal1 from the first clear inverter's drain to the second's gate
    lassign [ked::inv Xin 1.80 1.2 0.6 1 clk clk_nb 1 none] xin_g xin_d
    lassign [ked::inv Xwake 3.50 0.6 0.3 1 clk_nb clk_wake 0 3.10] xwk_g xwk_d
    lassign [ked::inv Xlogic 7.40 4 2 2 clk_nb clk_logic 0] xlg_g xlg_d
    lassign [ked::inv Xclr1 9.30 0.6 0.3 1 wake_done clr_b 1 none] xc1_g xc1_d
    lassign [ked::inv Xclr2 11.20 4 2 2 clr_b gated_rst_n 0] xc2_g xc2_d
    kps::rect metal1 $xin_d [expr {$yG - 0.17}] $xwk_g [expr {$yG + 0.17}]
    kps::via1 $xwk_g $yG
    kps::via1 $xlg_g $yG
    kps::rect metal2 [expr {$xwk_g - 0.15}] [expr {$yG - 0.10}] [expr {$xlg_g + 0.15}] [expr {$yG + 0.10}]
    kps::rect metal1 $xc1_d [expr {$yG - 0.17}] $xc2_g [expr {$yG + 0.17}]
    # the left-edge nets lowest, then the right-edge ones. clk_logic's output carries
    # about 0.28 mA rms at 200 MHz into 230 fF (0.28 pC an edge in about 0.4 ns), near the 0.4 mA a cut: two cuts a
    # level on both large drivers' outputs
    ked::route {clk clk_wake wake_done clk_logic gated_rst_n} \
        [dict create clk left clk_wake left wake_done left clk_logic right gated_rst_n right] $W \
        {clk_logic gated_rst_n}
    # vss rail on a substrate tie strip, a cut every 0.60; stacked to Metal4 along its whole length, and a Metal4
    # patch over the NMOS row for a strap
    kps::rect metal1 0 0 $W 0.50
    kps::rect psd 0.10 0.10 [expr {$W - 0.10}] 0.40
    for {set x 0.40} {$x < $W - 0.30} {set x [expr {$x + 0.60}]} { kps::crect psc $x 0.25 0.16 0.16 }
    ked::stack1to4 0 0 $W 0.50
    kps::rect metal4 0 0 $W 1.90
    # PMOS rails on NWell tie strips; vdda's stacked to Metal4 left of the first stub, vddl's right of the last
    kps::rect nwell $a1 2.30 $a2 6.20
    kps::rect nwell $l1 2.30 $l2 6.20
    kps::rect metal1 0 $yR1 [expr {$a2 + 0.20}] $yR2
    kps::rect metal1 [expr {$l1 - 0.20}] $yR1 $W $yR2
    foreach {n1 n2} [list $a1 $a2 $l1 $l2] {
        kps::rect nsd [expr {$n1 + 0.40}] [expr {$yR1 + 0.15}] [expr {$n2 - 0.40}] [expr {$yR2 - 0.15}]
        for {set x [expr {$n1 + 0.60}]} {$x < $n2 - 0.50} {set x [expr {$x + 0.60}]} {
            kps::crect nsc $x [expr {($yR1 + $yR2) / 2.0}] 0.16 0.16
        }
    }
    ked::stack1to4 0.10 $yR1 0.85 $yR2
    ked::stack1to4 11.70 $yR1 [expr {$W - 0.10}] $yR2
    kps::rect metal4 0 2.40 [expr {$a2 + 0.20}] $yR2
    kps::rect metal4 [expr {$l1 - 0.20}] 2.40 $W $yR2
    # ports in the schematic's order
    set n 1
    foreach net {clk wake_done clk_wake} {
        lassign [ked::track $net] yt x1 x2
        kps::pin $net metal3 0 [expr {$yt - 0.10}] 0.40 [expr {$yt + 0.10}] $n
        incr n
    }
    foreach net {clk_logic gated_rst_n} {
        lassign [ked::track $net] yt x1 x2
        kps::pin $net metal3 [expr {$W - 0.40}] [expr {$yt - 0.10}] $W [expr {$yt + 0.10}] $n
        incr n
    }
    kps::pin vdda metal4 0.10 3.00 2.10 5.00 $n
    kps::pin vddl metal4 [expr {$W - 2.10}] 3.00 [expr {$W - 0.10}] 5.00 [incr n]
    kps::pin vss metal4 0.10 0.60 2.10 1.80 [incr n]
    # the rails' Metal1 labelled too, as the power cells' are (the same nets, joined in the cell)
    kps::box 0 $yR1 0.10 $yR2
    magic::label vdda c metal1
    kps::box [expr {$W - 0.10}] $yR1 $W $yR2
    magic::label vddl c metal1
    kps::box [expr {$W / 2.0}] 0 [expr {$W / 2.0 + 0.10}] 0.50
    magic::label vss c metal1
}

# ---------------------------------------------------------------- knotrow_iso_clamp and its test row

# One clamp unit, 1.92 x 2.40 (four 0.48 tracks): the NMOS 0.15/0.13 with its drain on the clamped net's Metal2 line
# at x = 0.96 (the unit's centre, bottom edge to top edge), its source down to the vss rail (Metal1 over a
# substrate tie, the whole width), its gate on the keep line (Metal1, the whole width, y = 1.73 .. 2.07).
# Everything that reaches a side edge reaches it whole (rails, tie strip), so abutted units join; the tie's cuts sit
# at 0.48 and 1.44, 0.96 apart across a junction too.
namespace eval ked {
    variable clampW 1.92
    variable clampH 2.40
}
proc ked::iso_clamp {} {
    set ncell [kps::gen sg13_lv_nmos 0.15 0.13]
    kps::newcell knotrow_iso_clamp
    set W $ked::clampW
    set H $ked::clampH
    set xd 0.96
    set x [expr {$xd - 0.285}]
    set xs [expr {$x - 0.285}]
    set yc 1.20
    set yk 1.90
    ked::place Xclamp $ncell $x $yc
    # vss rail on its tie strip
    kps::rect metal1 0 0 $W 0.50
    kps::rect psd 0 0.10 $W 0.40
    foreach xc {0.48 1.44} { kps::crect psc $xc 0.25 0.16 0.16 }
    kps::rect metal1 [expr {$xs - 0.13}] 0.25 [expr {$xs + 0.13}] [expr {$yc + 0.13}]
    # drain: Via1 onto the line
    kps::via1 $xd $yc
    kps::rect metal2 [expr {$xd - 0.10}] 0 [expr {$xd + 0.10}] $H
    # gate: poly up from the channel to a contact on the keep line
    kps::rect poly [expr {$x - 0.065}] [expr {$yc + 0.075}] [expr {$x + 0.065}] $yk
    kps::pc $x $yk
    kps::rect metal1 0 [expr {$yk - 0.17}] $W [expr {$yk + 0.17}]
    kps::pin out metal2 [expr {$xd - 0.10}] 0 [expr {$xd + 0.10}] 0.40 1
    kps::pin keep metal1 0 [expr {$yk - 0.17}] 0.30 [expr {$yk + 0.17}] 2
    kps::pin vss metal1 0 0 0.30 0.50 3
}

# 18 units abutted at 1.92 (the output lines: response_0..15, valid, ready). Ports on patches of the units' metal
# painted in this cell, wholly inside the unit's wire: out_0..out_17, keep, vss.
proc ked::iso_clamp_row {n} {
    kps::newcell knotrow_iso_clamp_row$n
    set W $ked::clampW
    for {set i 0} {$i < $n} {incr i} {
        ked::place Xu$i knotrow_iso_clamp [expr {$W * $i}] 0
    }
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$W * $i + 0.96}]
        kps::pin out_$i metal2 [expr {$xc - 0.08}] 0.05 [expr {$xc + 0.08}] 0.35 [expr {$i + 1}]
    }
    kps::pin keep metal1 0.05 1.78 0.35 2.02 [expr {$n + 1}]
    kps::pin vss metal1 0.05 0.05 0.35 0.45 [expr {$n + 2}]
}

# ---------------------------------------------------------------- the cells

set root [pwd]
set out $root/build/layout/edge
file mkdir $out
# load would re-read a stale .mag of the same name
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
cd $out
set cells {knotrow_domain_drivers knotrow_iso_clamp knotrow_iso_clamp_row18}
if {[catch {
    ked::domain_drivers
    ked::iso_clamp
    ked::iso_clamp_row 18
    writeall force
    foreach cell $cells {
        magic::load $cell
        magic::select top cell
        magic::drc check
        magic::drc catchup
        set b [magic::box values]
        puts "drc $cell: [magic::drc list count total]"
        gds write $out/$cell.gds
    }
} err]} {
    puts stderr "knotrow_edge.tcl: $err\n$::errorInfo"
    cd $root
    quit -noprompt
    exit 1
}
cd $root
quit -noprompt
