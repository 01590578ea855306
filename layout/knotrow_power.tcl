# knotrow_power.tcl: draws the macro's three power switches in Magic (IHP SG13G2) and writes build/layout/power/*.mag
# and .gds: knotrow_header, knotrow_logic_switch, knotrow_wake_switch. Run from the project's root (make layout).
#
# Every cell is one pattern, bottom to top:
#   y = 0    .. 0.50  vss rail, Metal1, on a substrate tie strip
#   y = 1.50          NMOS row, channels centred; S/D to vss straight down, other terminals out on Metal1 arms
#   y = 2.20          gate contacts of both rows (NMOS gates up, PMOS gates down)
#   y = 2.70          PMOS row, diffusions bottom-aligned, in the cell's one NWell (2.30 .. 6.20 or more)
#   y = 5.30          PMOS rail (vdd in the header, vddc in the others) on an NWell tie strip
#   channel           one Metal3 track a net, 0.41 pitch; each terminal rises to its net's track on a Metal2 stub
#   top               the MIM decap (cap_cmim, Metal5 bottom plate on vss, TopMetal1 top plate on the rail it holds)
# Small devices sit in slots 1.70 apart, PMOS and NMOS alternating, so that no two stubs come within M2.b.
# The power switch itself (header, logic switch) sits at the row's right end: sources up into a wide rail stacked
# to Metal3, drains into a Metal2 bus over the fingers stacked to Metal4 and on to the decap's top plate.
# Each cell's NWell stays 0.90 or more inside its outline, so two cells abutted keep NW.b1's 1.80 between wells of
# different nets. Units: microns, on the 5 nm grid.

namespace eval kps {
    variable genopts {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    variable devcache [dict create]
    variable stubs {}
    variable tracks [dict create]
    variable yN 1.50
    variable yG 2.20
    variable yPb 2.70
    variable yR1 5.30
    variable yR2 5.90
    variable ych 6.80
    variable prail vddc
}

# ---------------------------------------------------------------- primitives (as layout/knotrow_column.tcl's)

proc kps::box {x1 y1 x2 y2} {
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc kps::rect {layer x1 y1 x2 y2} {
    kps::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc kps::crect {layer x y w h} {
    kps::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc kps::pin {name layer x1 y1 x2 y2 num} {
    kps::rect $layer $x1 $y1 $x2 $y2
    kps::box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $num
}

# generator cells, made before the cell being drawn is loaded (making one disturbs the edit cell)
proc kps::gen {type w l {nf 1}} {
    variable genopts
    variable devcache
    set key "$type $w $l $nf"
    if {![dict exists $devcache $key]} {
        dict set devcache $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 {*}$genopts]
    }
    return [dict get $devcache $key]
}

proc kps::mim {side} {
    variable devcache
    set key "cap_cmim $side"
    if {![dict exists $devcache $key]} {
        dict set devcache $key [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    }
    return [dict get $devcache $key]
}

proc kps::place {name cell x y} {
    kps::box 0 0 0 0
    set inst [magic::getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    magic::select cell $inst
    magic::identify $name
    magic::select clear
}

# poly contact: 0.16 cut in a 0.30 poly pad (Cnt.d 0.07), Metal1 0.30 x 0.34 (M1.d area)
proc kps::pc {x y} {
    kps::crect poly $x $y 0.30 0.30
    kps::crect pc $x $y 0.16 0.16
    kps::crect metal1 $x $y 0.30 0.34
}

# Via1 on a Metal1 pad 0.26 x 0.36 (V1 endcaps); Via2, Via3 single cuts (0.19, painted 0.20)
proc kps::via1 {x y} {
    kps::crect metal1 $x $y 0.26 0.36
    kps::crect via1 $x $y 0.20 0.20
}

# ---------------------------------------------------------------- nets, stubs and tracks

# a Metal2 stub from a Via1 at (x, y) up to net's track, recorded for the track and the spacing check
proc kps::stub {net x y} {
    variable stubs
    kps::via1 $x $y
    lappend stubs [list $net $x $y]
}

# Draw the stubs and one Metal3 track a net from ych up; tracks ordered as given, any net left over after them.
proc kps::route {order} {
    variable stubs
    variable tracks
    variable ych
    set nets {}
    foreach s $stubs { lassign $s net; if {[lsearch $nets $net] < 0} { lappend nets $net } }
    foreach net $order { if {[lsearch $nets $net] < 0} { error "net $net has no stub" } }
    foreach net $nets { if {[lsearch $order $net] < 0} { lappend order $net } }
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
    }
    foreach net $order {
        set yt [dict get $tracks $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.15}]
        # M3.d: 0.144 um2 at least
        if {$x2 - $x1 < 0.80} { set x2 [expr {$x1 + 0.80}] }
        kps::rect metal3 $x1 [expr {$yt - 0.10}] $x2 [expr {$yt + 0.10}]
        dict set tracks $net [list $yt $x1 $x2]
    }
}

# the span of a net's track: y x1 x2
proc kps::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

# ---------------------------------------------------------------- devices

# One single-finger device in a slot: NMOS with its channel at yN, PMOS bottom-aligned at yPb. nets: S G D.
# S is the left contact, D the right; a terminal on the row's rail goes straight to it, any other out on a Metal1 arm
# to a stub 0.62 from the device's centre; the gate to a contact at yG and a stub above it.
proc kps::mos {name type w l x nets} {
    variable yN
    variable yG
    variable yPb
    variable yR1
    variable prail
    lassign $nets ns ng nd
    set cell [kps::gen $type $w $l]
    if {$type eq "sg13_lv_nmos"} {
        set yc $yN
        set rail vss
    } else {
        set yc [expr {$yPb + $w / 2.0}]
        set rail $prail
    }
    kps::place $name $cell $x $yc
    # contact offset from the channel centre: 0.11 to the gate (Cnt.f) and half a cut; the 0.15 dog-bone 0.285
    if {$l > 0.2} { set a 0.34 } elseif {$w < 0.2} { set a 0.285 } else { set a 0.255 }
    # contact column height: the diffusion less 0.07 a side, at least one cut
    set hc [expr {max(0.16, $w - 0.14)}]
    foreach net [list $ns $nd] side {-1 1} {
        set xc [expr {$x + $side * $a}]
        set ylo [expr {$yc - $hc / 2.0 - 0.05}]
        set yhi [expr {$yc + $hc / 2.0 + 0.05}]
        if {$net eq $rail} {
            if {$rail eq "vss"} {
                kps::rect metal1 [expr {$xc - 0.13}] 0.25 [expr {$xc + 0.13}] $yhi
            } else {
                kps::rect metal1 [expr {$xc - 0.13}] $ylo [expr {$xc + 0.13}] [expr {$yR1 + 0.30}]
            }
        } else {
            set xs [expr {$x + $side * 0.62}]
            set y1 [expr {min($ylo, $yc - 0.13)}]
            kps::rect metal1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] [expr {max($yhi, $yc + 0.13)}]
            kps::rect metal1 [expr {min($xc, $xs)}] [expr {$yc - 0.18}] [expr {max($xc, $xs)}] [expr {$yc + 0.18}]
            kps::stub $net $xs $yc
        }
    }
    # gate: poly from the channel's end to the contact at yG
    set h [expr {$l / 2.0}]
    if {$type eq "sg13_lv_nmos"} {
        kps::rect poly [expr {$x - $h}] [expr {$yc + $w / 2.0}] [expr {$x + $h}] $yG
    } else {
        kps::rect poly [expr {$x - $h}] $yG [expr {$x + $h}] $yPb
    }
    kps::pc $x $yG
    kps::stub $ng $x $yG
}

# Three NMOS of w x l in series in one diffusion, the first's channel at x, 0.57 apart so that neighbours share a
# contact; one gate bar over all three at yG. nets: the left end, the gate, the right end; the inner nodes are only
# their shared contacts (a Metal1 pad each, M1.d).
proc kps::nstack3 {names w l x nets} {
    variable yN
    variable yG
    lassign $nets nl ng nr
    set cell [kps::gen sg13_lv_nmos $w $l]
    set d 0.57
    foreach name $names k {0 1 2} { kps::place $name $cell [expr {$x + $d * $k}] $yN }
    set a 0.285
    set hc 0.16
    # left end out on an arm to its stub, inner contacts padded, the right end to the rail if vss
    kps::rect metal1 [expr {$x - 0.62}] [expr {$yN - 0.18}] [expr {$x - $a}] [expr {$yN + 0.18}]
    kps::crect metal1 [expr {$x - $a}] $yN 0.26 0.36
    kps::stub $nl [expr {$x - 0.62}] $yN
    foreach k {1 2} { kps::crect metal1 [expr {$x + $d * $k - $a}] $yN 0.26 0.36 }
    set xr [expr {$x + 2 * $d + $a}]
    if {$nr eq "vss"} {
        kps::rect metal1 [expr {$xr - 0.13}] 0.25 [expr {$xr + 0.13}] [expr {$yN + 0.18}]
    } else {
        kps::crect metal1 $xr $yN 0.26 0.36
        kps::stub $nr [expr {$xr + 0.33}] $yN
        kps::rect metal1 $xr [expr {$yN - 0.18}] [expr {$xr + 0.33}] [expr {$yN + 0.18}]
    }
    foreach k {0 1 2} {
        set xg [expr {$x + $d * $k}]
        kps::rect poly [expr {$xg - $l / 2.0}] [expr {$yN + $w / 2.0}] [expr {$xg + $l / 2.0}] $yG
    }
    kps::rect poly [expr {$x - 0.15}] [expr {$yG - 0.15}] [expr {$x + 2 * $d + 0.15}] [expr {$yG + 0.15}]
    kps::pc [expr {$x + $d}] $yG
    kps::stub $ng [expr {$x + $d}] $yG
}

# rails: vss along the bottom (x1 to x2) on a substrate tie strip, the PMOS rail on an NWell tie strip (n1 to n2,
# inside the NWell); a cut every 0.60
proc kps::rails {x1 x2 n1 n2} {
    variable yR1
    variable yR2
    kps::rect metal1 $x1 0 $x2 0.50
    kps::rect psd [expr {$x1 + 0.10}] 0.10 [expr {$x2 - 0.10}] 0.40
    for {set x [expr {$x1 + 0.40}]} {$x < $x2 - 0.30} {set x [expr {$x + 0.60}]} {
        kps::crect psc $x 0.25 0.16 0.16
    }
    kps::rect metal1 $n1 $yR1 $n2 $yR2
    kps::rect nsd [expr {$n1 + 0.10}] [expr {$yR1 + 0.15}] [expr {$n2 - 0.10}] [expr {$yR2 - 0.15}]
    for {set x [expr {$n1 + 0.40}]} {$x < $n2 - 0.30} {set x [expr {$x + 0.60}]} {
        kps::crect nsc $x [expr {($yR1 + $yR2) / 2.0}] 0.16 0.16
    }
}

# A PMOS switch of nf fingers of 2 um at L = 0.3, centred at x: sources up into the rail, drains on a Via1 column each
# into a Metal2 bus over the fingers; the gate on a poly bar under the fingers, a contact a finger, out to a stub at
# the left. wide = 1: the rail made wide over the switch up to ytop and stacked to Metal3 (the supply's port), the bus
# stacked to Metal3 and Metal4 (the output's port); wide = 0: a stub from the bus to the output's track. Returns
# the bus's box.
proc kps::switch {name x nf gate out wide {ytop 0}} {
    variable yG
    variable yPb
    variable yR1
    set cell [kps::gen sg13_lv_pmos 2 0.3 $nf]
    set yc [expr {$yPb + 1.0}]
    kps::place $name $cell $x $yc
    set x0 [expr {$x - 0.34 * $nf}]
    set xl [expr {$x0 - 0.15}]
    set xr [expr {$x0 + 0.68 * $nf + 0.15}]
    # Metal1 0.44 over each contact column (0.24 apart, M1.e): a source's share of 3.6 mA peak at about 1 mA/um
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + 0.68 * $k}]
        if {$k % 2 == 0} {
            kps::rect metal1 [expr {$xc - 0.22}] [expr {$yc - 0.98}] [expr {$xc + 0.22}] [expr {$yR1 + 0.30}]
        } else {
            kps::rect metal1 [expr {$xc - 0.22}] [expr {$yc - 0.98}] [expr {$xc + 0.22}] [expr {$yc + 0.98}]
            kps::rect via1 [expr {$xc - 0.10}] [expr {$yc - 0.80}] [expr {$xc + 0.10}] [expr {$yc + 0.80}]
        }
    }
    # drain bus, Metal2 1.80 tall: 3.6 mA at the kit's 2 mA/um
    set bx1 [expr {$x0 + 0.68 - 0.30}]
    set bx2 [expr {$x0 + 0.68 * ($nf - 1) + 0.30}]
    if {$nf % 2 == 1} { set bx2 [expr {$x0 + 0.68 * $nf + 0.30}] }
    set by1 [expr {$yc - 0.90}]
    set by2 [expr {$yc + 0.90}]
    kps::rect metal2 $bx1 $by1 $bx2 $by2
    # gate bar: each finger's poly down to a 0.30 bar at yG, a contact a finger under a Metal1 bar, the stub at the left
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + 0.34 + 0.68 * $k}]
        kps::rect poly [expr {$xg - 0.15}] $yG [expr {$xg + 0.15}] $yPb
        kps::crect pc $xg $yG 0.16 0.16
    }
    set xs [expr {$xl - 0.60}]
    set xe [expr {$x0 + 0.68 * $nf - 0.19}]
    kps::rect poly [expr {$xs - 0.15}] [expr {$yG - 0.15}] $xe [expr {$yG + 0.15}]
    kps::rect metal1 [expr {$xs - 0.15}] [expr {$yG - 0.17}] $xe [expr {$yG + 0.17}]
    kps::crect pc $xs $yG 0.16 0.16
    kps::stub $gate $xs $yG
    if {$wide} {
        kps::rect metal3 $bx1 $by1 $bx2 $by2
        kps::rect metal4 $bx1 $by1 $bx2 $by2
        kps::rect via2 [expr {$bx1 + 0.10}] [expr {$by1 + 0.10}] [expr {$bx2 - 0.10}] [expr {$by2 - 0.10}]
        kps::rect via3 [expr {$bx1 + 0.10}] [expr {$by1 + 0.10}] [expr {$bx2 - 0.10}] [expr {$by2 - 0.10}]
        # the rail over the switch carries its whole current: Metal1 to ytop, Metal2 and Metal3 over it
        kps::rect metal1 [expr {$xl - 0.10}] $yR1 [expr {$xr + 0.10}] $ytop
        kps::rect metal2 [expr {$xl - 0.10}] [expr {$yR1 + 0.10}] [expr {$xr + 0.10}] [expr {$ytop - 0.10}]
        kps::rect metal3 [expr {$xl - 0.10}] [expr {$yR1 + 0.10}] [expr {$xr + 0.10}] [expr {$ytop - 0.10}]
        kps::rect via1 $xl [expr {$yR1 + 0.40}] $xr [expr {$ytop - 0.20}]
        kps::rect via2 $xl [expr {$yR1 + 0.40}] $xr [expr {$ytop - 0.20}]
    } else {
        kps::stub $out [expr {$x0 + 0.68}] $yc
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# Metal4 -> TopMetal1 over (x1 y1 x2 y2): Via4 to a Metal5 island, TopVia1 up
proc kps::stack4to6 {x1 y1 x2 y2} {
    kps::rect metal4 $x1 $y1 $x2 $y2
    kps::rect metal5 $x1 $y1 $x2 $y2
    kps::rect via4 [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    kps::rect metal6 $x1 $y1 $x2 $y2
    kps::rect via5 [expr {$x1 + 0.45}] [expr {$y1 + 0.45}] [expr {$x2 - 0.45}] [expr {$y2 - 0.45}]
}

# Metal1 -> Metal5 over (x1 y1 x2 y2)
proc kps::stack1to5 {x1 y1 x2 y2} {
    foreach m {metal1 metal2 metal3 metal4 metal5} { kps::rect $m $x1 $y1 $x2 $y2 }
    foreach v {via1 via2 via3 via4} {
        kps::rect $v [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    }
}

# Decaps: nx x ny MIMs of the given side, lower-left plate corner at (x, y), plates 0.60 apart (MIM.b 0.60 between
# the MIMs, 1.80) and joined on Metal5 (vss), top plates joined on TopMetal1 across the gaps. Returns the array's
# Metal5 box.
proc kps::decaps {cell side nx ny x y} {
    set p [expr {$side + 1.80}]
    set half [expr {$side / 2.0 + 0.60}]
    set n 1
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set xc [expr {$x + $half + $p * $i}]
            set yc [expr {$y + $half + $p * $j}]
            kps::place Xdecap_$n $cell $xc $yc
            incr n
        }
    }
    set x2 [expr {$x + $p * $nx - 0.60}]
    set y2 [expr {$y + $p * $ny - 0.60}]
    kps::rect metal5 $x $y $x2 $y2
    # top plates: TopMetal1 over each MIM's contact area and 4 um bridges across each gap
    set t [expr {$side / 2.0 - 0.20}]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set xc [expr {$x + $half + $p * $i}]
            set yc [expr {$y + $half + $p * $j}]
            if {$i + 1 < $nx} {
                kps::rect metal6 [expr {$xc + $t}] [expr {$yc - 2.0}] [expr {$xc + $p - $t}] [expr {$yc + 2.0}]
            }
            if {$j + 1 < $ny} {
                kps::rect metal6 [expr {$xc - 2.0}] [expr {$yc + $t}] [expr {$xc + 2.0}] [expr {$yc + $p - $t}]
            }
        }
    }
    return [list $x $y $x2 $y2]
}

proc kps::reset {rail ych} {
    variable stubs
    variable tracks
    variable prail
    set stubs {}
    set tracks [dict create]
    set prail $rail
    set ::kps::ych $ych
}

proc kps::newcell {name} {
    magic::cellname create $name
    magic::load $name
}

# ---------------------------------------------------------------- header and logic switch

# The header's and the logic switch's common pattern: the driver (cells/knotrow_header.spice) in three slots and its
# pull-down stack, the switch of nf fingers at the right, its drain bus on Metal4 up to a TopMetal1 stack under the decaps (nx x ny MIMs of
# the given side) above the channel, their Metal5 plate down to the vss rail at the left. Ports in the schematic's
# order: sleep, the supply, the output, vss.
proc kps::gated_switch {cell rail out gate swname nf side nx ny} {
    kps::reset $rail 6.80
    # devices first: making them disturbs the edit cell
    kps::gen sg13_lv_pmos 0.3 0.3
    kps::gen sg13_lv_nmos 0.3 0.13
    kps::gen sg13_lv_pmos 0.6 0.13
    kps::gen sg13_lv_nmos 0.15 0.13
    kps::gen sg13_lv_pmos 2 0.3 $nf
    set mcell [kps::mim $side]
    kps::newcell $cell
    # slots: PMOS at 0 and 3.40, NMOS at 1.70; the pull-down stack in one diffusion from 5.10, its inner nodes (the
    # slew nodes) with no wire beyond their contacts, since wire there and on the gate slows the slewed turn-on
    kps::mos Xdrv1_p sg13_lv_pmos 0.3 0.3 0.00 [list $rail sleep sleep_b]
    kps::mos Xdrv1_n sg13_lv_nmos 0.3 0.13 1.70 [list vss sleep sleep_b]
    kps::mos Xdrv2_p sg13_lv_pmos 0.6 0.13 3.40 [list $rail sleep_b $gate]
    kps::nstack3 {Xdrv2_n1 Xdrv2_n2 Xdrv2_n3} 0.15 0.13 5.10 [list $gate sleep_b vss]
    set xsw [expr {8.60 + 0.34 * $nf}]
    set bus [kps::switch $swname $xsw $nf $gate $out 1 7.70]
    kps::route [list sleep_b $gate sleep]
    set xend [expr {$xsw + 0.34 * $nf + 1.20}]
    # the vss stack to the decaps' plate sits left of the rails' ties
    kps::rails -3.00 $xend -0.70 [expr {$xend - 0.60}]
    kps::rect nwell -1.00 2.30 [expr {$xend - 0.30}] 6.20
    # decaps above the channel; the output up from its bus on Metal4 to a TopMetal1 stack under them
    set ym 14.00
    set plate [kps::decaps $mcell $side $nx $ny -3.00 $ym]
    lassign $bus bx1 by1 bx2 by2
    # Metal4 2.40 wide, and 12 TopVia1 cuts in a 4.0 x 3.0 stack: 3.6 mA at 1.5 mA/um and 0.3 mA a cut
    set sx1 [expr {($bx1 + $bx2) / 2.0 - 1.20}]
    set sx2 [expr {$sx1 + 2.40}]
    kps::rect metal4 $sx1 $by1 $sx2 11.20
    kps::stack4to6 [expr {$sx1 - 0.80}] 10.20 [expr {$sx2 + 0.80}] 13.20
    # TopMetal1 from the stack up onto the decaps' top plates, 6.2 wide so that it also spans a gap between two
    kps::rect metal6 [expr {$sx1 - 3.00}] 10.20 [expr {$sx2 + 0.80}] [expr {$ym + 3.0}]
    # vss: the plate's Metal5 down at the left (2.0 wide, 1.8 mA/um at 3.6 mA) to a stack on the rail with 12
    # cuts a level; the decaps' current leaves by the plate's port, the rail's by the stack
    kps::rect metal5 -3.00 0 -1.00 $ym
    kps::stack1to5 -3.00 0 -1.00 1.60
    # ports: sleep on its track, the supply on the switch's Metal3, the output on its Metal4, vss on the rail
    lassign [kps::track sleep] yt x1 x2
    kps::pin sleep metal3 $x1 [expr {$yt - 0.10}] [expr {$x1 + 0.40}] [expr {$yt + 0.10}] 1
    kps::pin $rail metal3 [expr {$xsw - 1.0}] 6.00 [expr {$xsw + 1.0}] 7.00 2
    kps::pin $out metal4 [expr {$bx1 + 0.2}] $by1 [expr {$bx1 + 1.2}] $by2 3
    kps::pin vss metal5 -3.00 2.00 -1.00 4.00 4
}

# ---------------------------------------------------------------- wake switch

# cells/knotrow_wake_switch.spice: 16 small PMOS and 18 NMOS in slots (PMOS at 3.40 i, NMOS at 3.40 i + 1.70), the
# 3-finger wake switch at the right with no NMOS beside it, vdda's 0.1 pF decap above the channel at the left.
proc kps::wake_switch {} {
    kps::reset vddc 6.80
    set P sg13_lv_pmos
    set N sg13_lv_nmos
    # ordered so that each gate's inputs and output sit together: pd_b (a 0.6/0.3 pull-up) and logic_sleep stay short
    set pdevs [list \
        Xwlk_p1 0.6 0.3 {wlk_1 pd wl_keep} \
        Xwlk_p2 0.6 0.13 {vddc wake_done wlk_1} \
        Xrstb_p 0.3 0.3 {vddc rst_n rst_b} \
        Xclr_p3 1.2 0.13 {vddc rst_b clr_2} \
        Xclr_p2 1.2 0.13 {clr_2 vdda_low clr_1} \
        Xclr_p1 1.2 0.3 {clr_1 pd wake_clr_n} \
        Xdet_pl 0.6 0.13 {vddc wake_clr_n det_p} \
        Xdet_p 0.6 0.13 {det_p vdda vdda_low} \
        Xclamp_p3 0.3 0.13 {vddc wake_done clamp} \
        Xclamp_p2 0.3 0.13 {vddc rst_n clamp} \
        Xclamp_p1 0.3 0.13 {vddc pd_b clamp} \
        Xiso_p 0.6 0.3 {vddc clamp iso_n} \
        Xslp_p2 0.6 0.13 {vddc awake sleep} \
        Xslp_p1 0.6 0.13 {vddc pd_b sleep} \
        Xpdb_p 0.6 0.3 {vddc pd pd_b} \
        Xswg_p 0.3 0.13 {vddc pd_b logic_sleep}]
    set ndevs [list \
        Xwlk_n1 0.3 0.13 {vss pd wl_keep} \
        Xwlk_n2 0.6 0.13 {vss wake_done wl_keep} \
        Xrstb_n 0.3 0.13 {vss rst_n rst_b} \
        Xclr_n3 0.3 0.13 {vss rst_b wake_clr_n} \
        Xclr_n2 0.3 0.13 {vss vdda_low wake_clr_n} \
        Xclr_n1 0.3 0.13 {vss pd wake_clr_n} \
        Xdet_n1 0.6 0.13 {det_1 vdda vdda_low} \
        Xdet_n2 0.6 0.13 {vss vdda det_1} \
        Xclamp_n3 0.3 0.13 {vss wake_done clamp_2} \
        Xclamp_n2 0.3 0.13 {clamp_2 rst_n clamp_1} \
        Xclamp_n1 0.3 0.13 {clamp_1 pd_b clamp} \
        Xiso_n 0.3 0.13 {vss clamp iso_n} \
        Xslp_n2 0.6 0.13 {vss awake slp_1} \
        Xslp_n1 0.6 0.13 {slp_1 pd_b sleep} \
        Xpdb_n 0.3 0.13 {vss pd pd_b} \
        Xswg_n1 0.6 0.13 {swg_1 pd_b logic_sleep} \
        Xswg_n2 0.6 0.13 {vss pd_b swg_1} \
        Xdischarge 0.3 0.13 {vss logic_sleep vdda}]
    foreach {name w l nets} $pdevs { kps::gen $P $w $l }
    foreach {name w l nets} $ndevs { kps::gen $N $w $l }
    kps::gen $P 2 0.3 3
    set mcell [kps::mim 8.16]
    kps::newcell knotrow_wake_switch
    set i 0
    foreach {name w l nets} $pdevs {
        kps::mos $name $P $w $l [expr {3.40 * $i}] $nets
        incr i
    }
    set i 0
    foreach {name w l nets} $ndevs {
        kps::mos $name $N $w $l [expr {3.40 * $i + 1.70}] $nets
        incr i
    }
    set xsw [expr {3.40 * 18 + 1.80}]
    kps::switch Xswitch $xsw 3 logic_sleep vdda 0
    # the nets with the most stubs on the lowest tracks, so their stubs are the shortest: pd_b has ten
    set ports {pd rst_n awake wake_done sleep logic_sleep wl_keep clamp iso_n wake_clr_n}
    kps::route {pd_b logic_sleep clamp vdda_low wake_clr_n rst_b pd rst_n wake_done vdda}
    set xend [expr {$xsw + 3.00}]
    kps::rails -3.00 $xend -0.70 [expr {$xend - 1.20}]
    kps::rect nwell -1.00 2.30 [expr {$xend - 0.90}] 6.20
    # vdda's decap above the channel over its track's left end: Via3 along the track, up to TopMetal1 under the decap
    lassign [kps::track vdda] yv vx1 vx2
    set ym [expr {$yv + 3.00}]
    set sx1 [expr {$vx1 - 0.10}]
    set mx [expr {$sx1 - 2.00}]
    kps::decaps $mcell 8.16 1 1 $mx $ym
    kps::rect via3 [expr {$sx1 + 0.20}] [expr {$yv - 0.10}] [expr {$sx1 + 2.20}] [expr {$yv + 0.10}]
    kps::stack4to6 $sx1 [expr {$yv - 0.10}] [expr {$sx1 + 2.40}] [expr {$ym - 0.80}]
    kps::rect metal6 $sx1 [expr {$yv - 0.10}] [expr {$sx1 + 2.40}] [expr {$ym + 3.00}]
    # vss: the plate out to the left on Metal5, down at the cell's left edge, stacked to the rail
    kps::rect metal5 -3.00 $ym $mx [expr {$ym + 2.00}]
    kps::rect metal5 -3.00 0 -1.00 [expr {$ym + 2.00}]
    kps::stack1to5 -3.00 0 -1.00 1.60
    # ports: signals on their tracks' left ends, vddc and vss on the rails, vdda on its stack
    set n 1
    foreach net $ports {
        lassign [kps::track $net] yt x1 x2
        kps::pin $net metal3 $x1 [expr {$yt - 0.10}] [expr {$x1 + 0.40}] [expr {$yt + 0.10}] $n
        incr n
    }
    kps::pin vddc metal1 0 $::kps::yR1 1.00 $::kps::yR2 $n
    kps::pin vdda metal4 $sx1 [expr {$yv + 0.20}] [expr {$sx1 + 1.0}] [expr {$yv + 0.80}] [incr n]
    kps::pin vss metal1 0 0 1.00 0.50 [incr n]
}

# ---------------------------------------------------------------- the cells

# layout/knotrow_edge.tcl sources this file for its primitives only
if {[info exists ::kps_procs_only]} { return }
set root [pwd]
set out $root/build/layout/power
file mkdir $out
# load would re-read a stale .mag of the same name
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
cd $out
if {[catch {
    kps::gated_switch knotrow_header vdd vddv hdr_gate Xheader 12 18.26 2 1
    kps::gated_switch knotrow_logic_switch vddc vddl sw_gate Xswitch 17 25.8 2 2
    kps::wake_switch
    writeall force
    foreach cell {knotrow_header knotrow_logic_switch knotrow_wake_switch} {
        magic::load $cell
        magic::select top cell
        magic::drc check
        magic::drc catchup
        puts "drc $cell: [magic::drc list count total]"
        gds write $out/$cell.gds
    }
} err]} {
    puts stderr "knotrow_power.tcl: $err\n$::errorInfo"
    cd $root
    quit -noprompt
    exit 1
}
cd $root
quit -noprompt
