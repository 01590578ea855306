# knotrow_decoder.tcl: draws the knotrow decoder in Magic (IHP SG13G2) and writes build/layout/knotrow_decoder.mag
# and .gds. Run from the project's root (make layout); the primitives follow layout/knotrow_column.tcl.
#
# The decoder sits left of the array: its right edge at x = -3.00, the left dummy column's edge. Above y = 0, 16 row
# slices at the strip's 2.40 pitch (row 0's slice spans y = 3.40 to 5.80), rows 2k and 2k+1 one slice mirrored in y so
# that they share the vddv rail and rows 2k+1 and 2k+2 the vss rail, as the column's cells do; a metal dummy slice
# below row 0 and above row 15 (rails, and a Metal3 wordline on vss). Below y = 0 the address inverters, the
# predecode gates and the wl_en buffer. Every shape is drawn flat into knotrow_decoder; devices are the kit's
# generator cells with no contacts or vias of their own beyond the source/drain cuts.
#
# Slice, left to right (x from the slice's left edge; y from its vss rail, the vddv rail at 2.40):
#   0.50 + 0.41 t  Metal2 tracks t = 0..17: vss, pa_lo_b_0..3, pa_hi_b_0..3, pb_lo_b_0..3, pb_hi_b_0..3, vddv; each
#                  slice takes its four predecode lines up to Metal3 lanes at y = 0.94, 1.35, 1.76, 2.17
#   8.30 - 10.88   OAI22 PMOS (0.6), gates pa_lo pa_hi pb_hi pb_lo at 0.86 pitch, contacts below to the lanes
#   12.40 - 14.98  OAI22 NMOS (0.4), gates pa_lo pb_lo pb_hi pa_hi; sel out on a Metal2 strap to the NAND2
#   16.30 - 26.50  NAND2: NMOS stack as 2 x 10 fingers of 0.4 (sel, then wl_en_v beside wl_b), PMOS 2 x 4 of 0.8;
#                  wl_en_v from the Metal4 spine (x = 25.50..27.50, fed at its centre) by a via stack at 26.50
#   19.40 - 24.40  Metal4 vddv and vss straps over the NAND2, via stacks down to every rail
#   27.60 - 32.70  driver: 10 fingers of 0.8 PMOS over 10 of 0.4 NMOS on common gates; wl on a Metal2 plate, up to
#                  the row's Metal3 wordline (y = 0.25..0.49), which runs to the right edge with no jog
#   33.42          keeper 0.15 / 1, gate from the wl_keep track at 34.90
# Rails Metal1 0.24 over the slice's whole width; substrate ties at x = 4.0 and 34.9, NWell ties at 18.5 and 34.05.

namespace eval kd {
    variable genopts {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    variable devcache [dict create]
    variable H 2.40
    variable Y0 3.40
    variable W 35.40
    variable X0 -38.40
    # the current slice's origin and y sense (-1: mirrored)
    variable ox 0.0
    variable oy 0.0
    variable sy 1
    variable lanes {0.94 1.35 1.76 2.17}
    variable gap 1.015
}

proc kd::um {v} { return [format %.3fum $v] }

# a rectangle in slice coordinates
proc kd::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    variable sy
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    box [um [expr {$ox + $x1}]] [um $ya] [um [expr {$ox + $x2}]] [um $yb]
    paint $layer
}

proc kd::crect {layer x y w h} {
    kd::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc kd::gen {args} {
    variable genopts
    variable devcache
    foreach {type w l} $args {
        set key "$type $w $l"
        if {![dict exists $devcache $key]} {
            dict set devcache $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 {*}$genopts]
        }
    }
}

# one generator device with its channel centre at (x, y) in slice coordinates; mirrored with the slice
proc kd::dev {name type w l x y} {
    variable devcache
    variable ox
    variable oy
    variable sy
    set cell [dict get $devcache "$type $w $l"]
    box 0 0 0 0
    set px [um [expr {$ox + $x}]]
    set py [um [expr {$oy + $sy * $y}]]
    if {$sy > 0} {
        set inst [getcell $cell child 0 0 parent $px $py]
    } else {
        set inst [getcell $cell v child 0 0 parent $px $py]
    }
    select cell $inst
    identify $name
    select clear
}

proc kd::via1 {x y} { kd::crect via1 $x $y 0.20 0.20 }
proc kd::via2 {x y} { kd::crect via2 $x $y 0.20 0.20 }
proc kd::via3 {x y} { kd::crect via3 $x $y 0.20 0.20 }
proc kd::via4 {x y} { kd::crect via4 $x $y 0.20 0.20 }

# poly contact: poly pad 0.30 x 0.30, 0.16 cut, Metal1 pad w x h
proc kd::pc {x y {m1w 0.26} {m1h 0.35}} {
    kd::crect poly $x $y 0.30 0.30
    kd::crect metal1 $x $y $m1w $m1h
    kd::crect pc $x $y 0.16 0.16
}

# substrate tie on a vss rail, NWell tie on a vddv rail (sizes as layout/knotrow_column.tcl's)
proc kd::ptie {x y} {
    kd::crect psd $x $y 0.41 0.50
    kd::crect psc $x $y 0.16 0.16
    kd::crect metal1 $x $y 0.26 0.26
}
proc kd::ntie {x y} {
    kd::crect nsd $x $y 0.35 0.35
    kd::crect nsc $x $y 0.16 0.16
    kd::crect metal1 $x $y 0.26 0.26
}

# Metal2 from a via1 at (x, y1) to a via2 at (x, y2), 0.30 wide and at least 0.48 tall (M2.d)
proc kd::drop {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.10}]
    set hi [expr {max($y1, $y2) + 0.10}]
    if {$hi - $lo < 0.48} { set hi [expr {$lo + 0.48}] }
    kd::rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    kd::via1 $x $y1
    kd::via2 $x $y2
}

# track t's x in slice coordinates; the predecode lines' track numbers
proc kd::track {t} { return [expr {0.50 + 0.41 * $t}] }
proc kd::track_of {net} {
    set names {vss pa_lo_b_0 pa_lo_b_1 pa_lo_b_2 pa_lo_b_3 pa_hi_b_0 pa_hi_b_1 pa_hi_b_2 pa_hi_b_3
               pb_lo_b_0 pb_lo_b_1 pb_lo_b_2 pb_lo_b_3 pb_hi_b_0 pb_hi_b_1 pb_hi_b_2 pb_hi_b_3 vddv}
    return [lsearch -exact $names $net]
}
set ::kd::xkeep_track 34.90

# set the slice frame of row r (-1 and 16: the dummies)
proc kd::frame {r} {
    variable H
    variable Y0
    variable X0
    set ::kd::ox $X0
    if {$r % 2 == 0} {
        set ::kd::oy [expr {$Y0 + $r * $H}]
        set ::kd::sy 1
    } else {
        set ::kd::oy [expr {$Y0 + ($r + 1) * $H}]
        set ::kd::sy -1
    }
}

# global y of row r's wordline centre
proc kd::wly {r} {
    kd::frame $r
    return [expr {$::kd::oy + $::kd::sy * 0.37}]
}

# Rails of a slice, their vias to the vss and vddv tracks, and via stacks from each rail up to its Metal4 strap over
# the NAND2s (vddv x = 19.40..21.60, vss 22.20..24.40), where no wordline runs beside the vss rail: every slice is fed
# alike from the straps, not along the 0.20 tracks (with the wire's resistance extracted, the tracks fed from below
# put row 15 1.8 ps behind rows 0 and 8)
proc kd::rails {} {
    variable W
    kd::rect metal1 0 -0.12 $W 0.12
    kd::rect metal1 0 2.28 $W 2.52
    kd::via1 [kd::track 0] 0
    kd::via1 [kd::track 17] 2.40
    foreach x {20.00 21.00} y {2.40 2.40} { kd::stack14 $x $y }
    foreach x {22.80 23.80} y {0 0} { kd::stack14 $x $y }
}

# via1 to via3 from a rail at (x, y) to the Metal4 above, pads 0.48 x 0.30
proc kd::stack14 {x y} {
    kd::crect metal2 $x $y 0.48 0.30
    kd::crect metal3 $x $y 0.48 0.30
    kd::via1 $x $y
    kd::via2 $x $y
    kd::via3 $x $y
}

# ---------------------------------------------------------------- row slice
proc kd::slice {r} {
    variable W
    variable lanes
    variable gap
    kd::frame $r
    set i [expr {$r % 4}]
    set j [expr {$r / 4}]
    set p r${r}_
    kd::rails
    kd::ptie 4.0 0
    kd::ptie 34.90 0
    kd::ntie 18.50 2.40
    kd::ntie 34.05 2.40
    kd::rect nwell 7.585 0.99 34.60 2.85

    # predecode taps: lane n carries pa_lo_b_i, pa_hi_b_j, pb_lo_b_i, pb_hi_b_j; each ends past its NMOS gate
    set nets [list pa_lo_b_$i pa_hi_b_$j pb_lo_b_$i pb_hi_b_$j]
    set lane_end {12.55 15.13 13.41 14.27}
    foreach net $nets yl $lanes xe $lane_end {
        set xt [kd::track [kd::track_of $net]]
        kd::via2 $xt $yl
        kd::rect metal3 [expr {$xt - 0.145}] [expr {$yl - 0.10}] $xe [expr {$yl + 0.10}]
    }
    lassign $lanes l_palo l_pahi l_pblo l_pbhi

    # --- OAI22 PMOS: vddv | p1 pa_lo | sel_pa | p2 pa_hi | sel | p4 pb_hi | sel_pb | p3 pb_lo | vddv
    set gp {8.30 9.16 10.02 10.88}
    foreach g $gp name {sel_p1 sel_p2 sel_p4 sel_p3} yl [list $l_palo $l_pahi $l_pbhi $l_pblo] {
        kd::dev $p$name sg13_lv_pmos 0.6 0.13 $g 1.80
        kd::pc $g 1.22 0.28 0.34
        kd::drop $g 1.22 $yl
    }
    foreach a [lrange $gp 0 2] b [lrange $gp 1 3] {
        kd::rect pdiff [expr {$a + 0.40}] 1.50 [expr {$b - 0.40}] 2.10
        kd::rect metal1 [expr {$a + 0.38}] 1.57 [expr {$b - 0.38}] 2.03
    }
    foreach x [list [expr {8.30 - 0.255}] [expr {10.88 + 0.255}]] {
        kd::rect metal1 [expr {$x - 0.13}] 2.00 [expr {$x + 0.13}] 2.30
    }
    # sel: the middle node down between the gate contacts to the strap
    kd::rect metal1 9.51 0.30 9.67 1.60
    kd::rect metal1 9.46 0.30 9.72 0.66
    kd::via1 9.59 0.48

    # --- OAI22 NMOS: sel | n1 pa_lo | sel_s | n3 pb_lo | vss | n4 pb_hi | sel_s | n2 pa_hi | sel
    set gn {12.40 13.26 14.12 14.98}
    foreach g $gn name {sel_n1 sel_n3 sel_n4 sel_n2} yl [list $l_palo $l_pblo $l_pbhi $l_pahi] {
        kd::dev $p$name sg13_lv_nmos 0.4 0.13 $g 0.48
        kd::pc $g $gap
        kd::rect poly [expr {$g - 0.065}] 0.80 [expr {$g + 0.065}] 0.90
        kd::drop $g $gap $yl
    }
    foreach a [lrange $gn 0 2] b [lrange $gn 1 3] {
        kd::rect ndiff [expr {$a + 0.40}] 0.28 [expr {$b - 0.40}] 0.68
        kd::rect metal1 [expr {$a + 0.38}] 0.35 [expr {$b - 0.38}] 0.61
    }
    # sel at the outer contacts onto the strap; sel_s (nodes 1 and 3) joined above the gate contacts; vss down
    foreach x [list [expr {12.40 - 0.255}] [expr {14.98 + 0.255}]] {
        kd::rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.66
        kd::via1 $x 0.48
    }
    kd::rect metal1 12.75 0.35 12.91 1.53
    kd::rect metal1 14.47 0.35 14.63 1.53
    kd::rect metal1 12.75 1.37 14.63 1.53
    kd::rect metal1 13.61 0.10 13.77 0.40
    kd::rect metal2 9.445 0.38 15.895 0.58

    # --- NAND2 NMOS: k = 0..20 at 0.51; n2 (sel) fingers 0..9, n1 (wl_en_v) 10..19; nand_s on even contacts
    set k0 16.30
    for {set g 0} {$g < 20} {incr g} {
        set name [expr {$g < 10 ? "nand_n2_$g" : "nand_n1_[expr {$g - 10}]"}]
        kd::dev $p$name sg13_lv_nmos 0.4 0.13 [expr {$k0 + 0.255 + 0.51 * $g}] 0.48
    }
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$k0 + 0.51 * $k}]
        if {$k % 2 == 0} {
            kd::rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.66
            kd::via1 $x 0.48
        } elseif {$k < 10} {
            kd::rect metal1 [expr {$x - 0.13}] 0.10 [expr {$x + 0.13}] 0.61
        } elseif {$k <= 13} {
            kd::rect metal1 [expr {$x - 0.13}] 0.35 [expr {$x + 0.13}] 1.40
        } else {
            kd::rect metal1 [expr {$x - 0.13}] 0.35 [expr {$x + 0.13}] 1.845
            kd::via1 $x 1.70
        }
    }
    kd::rect metal2 [expr {$k0 - 0.15}] 0.38 [expr {$k0 + 10.35}] 0.58
    # PMOS over fingers 6..13: p2 (sel) 6..9, p1 (wl_en_v) 10..13; wl_b on odd contacts, vddv on even
    for {set g 6} {$g < 14} {incr g} {
        set name [expr {$g < 10 ? "nand_p2_[expr {$g - 6}]" : "nand_p1_[expr {$g - 10}]"}]
        kd::dev $p$name sg13_lv_pmos 0.8 0.13 [expr {$k0 + 0.255 + 0.51 * $g}] 1.70
    }
    for {set k 6} {$k <= 14} {incr k} {
        set x [expr {$k0 + 0.51 * $k}]
        if {$k % 2 == 1} {
            kd::via1 $x 1.70
        } else {
            kd::rect metal1 [expr {$x - 0.13}] 2.00 [expr {$x + 0.13}] 2.30
        }
    }
    kd::rect metal2 [expr {$k0 + 0.51 * 7 - 0.15}] 1.60 27.245 1.80
    # gate bars: sel from its contact left of the stack, wl_en_v to its contact and via stack at 26.50
    kd::rect poly 15.60 0.85 [expr {$k0 + 0.255 + 0.51 * 9 + 0.065}] 1.165
    kd::pc 15.75 $gap
    kd::rect metal1 15.62 0.30 15.88 1.19
    kd::via1 15.75 0.48
    kd::rect poly [expr {$k0 + 0.255 + 0.51 * 10 - 0.065}] 0.85 26.65 1.165
    kd::pc 26.50 $gap
    kd::via1 26.50 $gap
    kd::via2 26.50 $gap
    kd::via3 26.50 $gap
    kd::crect metal2 26.50 $gap 0.50 0.30
    kd::crect metal3 26.50 $gap 0.50 0.30

    # --- driver: 10 fingers, wl on even contacts, vss / vddv on odd
    set d0 27.60
    for {set g 0} {$g < 10} {incr g} {
        set x [expr {$d0 + 0.255 + 0.51 * $g}]
        kd::dev ${p}drv_n_$g sg13_lv_nmos 0.4 0.13 $x 0.48
        kd::dev ${p}drv_p_$g sg13_lv_pmos 0.8 0.13 $x 1.70
    }
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$d0 + 0.51 * $k}]
        if {$k % 2 == 0} {
            kd::rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.66
            kd::via1 $x 0.48
            kd::via1 $x 1.70
        } else {
            kd::rect metal1 [expr {$x - 0.13}] 0.10 [expr {$x + 0.13}] 0.61
            kd::rect metal1 [expr {$x - 0.13}] 2.00 [expr {$x + 0.13}] 2.30
            kd::via2 $x 0.37
        }
    }
    kd::rect metal2 27.50 0.26 32.80 1.85
    kd::rect poly 26.95 0.85 [expr {$d0 + 0.255 + 0.51 * 9 + 0.065}] 1.165
    kd::pc 27.10 $gap
    kd::rect metal1 26.97 0.84 27.23 1.845
    kd::via1 27.10 1.70
    kd::rect metal3 27.50 0.25 $W 0.49

    # --- keeper: drain on the driver's last contact, source to vss, gate from the wl_keep track
    kd::dev ${p}keep sg13_lv_nmos 0.15 1.0 33.42 0.48
    kd::rect metal1 34.01 0.10 34.27 0.56
    kd::rect poly 33.27 0.70 33.57 0.90
    kd::pc 33.42 $gap
    kd::rect metal1 33.29 0.87 [expr {$::kd::xkeep_track + 0.13}] 1.16
    kd::rect metal1 [expr {$::kd::xkeep_track - 0.13}] 0.84 [expr {$::kd::xkeep_track + 0.13}] 1.19
    kd::via1 $::kd::xkeep_track $gap
}

# Metal dummy slice: rails, and the dummy row's Metal3 wordline and its driver's Metal2 plate tied to vss, so that
# rows 0 and 15 see across their vss rail what the other rows see of a neighbour held low (without the plate both
# rose 0.2 ps ahead of the others)
proc kd::dummy_slice {r} {
    variable W
    kd::frame $r
    kd::rails
    kd::rect metal3 27.50 0.25 $W 0.49
    kd::rect metal2 27.50 0.26 32.80 1.85
    kd::rect metal2 32.80 0.26 33.57 0.52
    kd::rect metal2 33.27 -0.15 33.57 0.52
    for {set k 1} {$k < 10} {incr k 2} { kd::via2 [expr {27.60 + 0.51 * $k}] 0.37 }
    kd::via2 33.42 0.37
    kd::via1 33.42 0.0
    kd::ptie 4.0 0
}

# ---------------------------------------------------------------- the rows: 16 slices, dummies, tracks, spine
# Tracks run from ybot up through the dummies; the spine (Metal4, 2.0 wide) over rows 0 to 15.
proc kd::rows {ybot} {
    variable X0
    variable Y0
    variable H
    kd::dummy_slice -1
    for {set r 0} {$r < 16} {incr r} { kd::slice $r }
    kd::dummy_slice 16
    set ::kd::ox $X0
    set ::kd::oy 0.0
    set ::kd::sy 1
    set top [expr {$Y0 + 17 * $H + 0.15}]
    for {set t 0} {$t < 18} {incr t} {
        set x [kd::track $t]
        kd::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] $top
    }
    set x $::kd::xkeep_track
    kd::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$Y0 + 16 * $H}]
    kd::rect metal4 25.50 [expr {$Y0 - 0.10}] 27.50 [expr {$Y0 + 16 * $H + 0.10}]
    kd::rect metal4 19.40 [expr {$Y0 - $H - 0.30}] 21.60 [expr {$Y0 + 17 * $H + 0.15}]
    kd::rect metal4 22.20 [expr {$Y0 - $H - 0.30}] 24.40 [expr {$Y0 + 17 * $H + 0.15}]
}

# ==============================================================================================================
# Predecode and the wl_en buffer, below y = 0
# ==============================================================================================================
# Four gate rows (local y: vss rail at 0, vddv rail at 3.20; NMOS from 0.28, PMOS to 2.90, common gate columns),
# each two address inverters and four NAND2 (NAND3 for port B's low bits, with en_b) at a 0.86 gate pitch. The
# addresses come up Metal2 verticals at x = 8.20 + 0.41 n from the bottom edge onto Metal3 lanes (y = 1.59 to 3.23);
# each inverter puts its complement on a lane of its own; each gate's output rides Metal4 (y = 1.13 + 0.52 k) left to
# its track. The wl_en buffer's row at the bottom: 4 fingers of 1.0 / 0.5 and 16 of 1.0 / 0.5 on common gates, its
# output up a Metal5 strap (x = 26.00..27.00) to the spine's centre.

set ::kd::plane {1.59 2.00 2.41 2.82 3.23}
set ::kd::pout {1.13 1.65 2.17 2.69}
set ::kd::yo 1.13
set ::kd::ypc 1.60

# rails of a gate row and their vias to the vss and vddv tracks; they stop 0.40 short of the right edge, where the
# array's periphery rails meet the edge at other heights (pa_hi's vddv rail touched the write driver's vss rail)
proc kd::grails {} {
    variable W
    kd::rect metal1 0 -0.12 [expr {$W - 0.40}] 0.12
    kd::rect metal1 0 3.08 [expr {$W - 0.40}] 3.32
    kd::via1 [kd::track 0] 0
    kd::via1 [kd::track 17] 3.20
}

# N and P devices of one common gate column at g; returns nothing. wn, wp: widths
proc kd::gcol {name g wn wp} {
    set yn [expr {0.28 + $wn / 2.0}]
    set yp [expr {2.90 - $wp / 2.0}]
    kd::dev ${name}_n sg13_lv_nmos $wn 0.13 $g $yn
    kd::dev ${name}_p sg13_lv_pmos $wp 0.13 $g $yp
    kd::rect poly [expr {$g - 0.065}] [expr {$yn + $wn / 2.0 + 0.10}] [expr {$g + 0.065}] [expr {$yp - $wp / 2.0 - 0.10}]
}

# fill diffusion and contact metal between two devices of a chain at gates a and b (0.86 apart)
proc kd::gfill {a b wn wp} {
    set yn [expr {0.28 + $wn / 2.0}]
    set yp [expr {2.90 - $wp / 2.0}]
    kd::rect ndiff [expr {$a + 0.40}] 0.28 [expr {$b - 0.40}] [expr {0.28 + $wn}]
    kd::rect metal1 [expr {$a + 0.38}] [expr {$yn - $wn / 2.0 + 0.07}] [expr {$b - 0.38}] [expr {$yn + $wn / 2.0 - 0.07}]
    kd::rect pdiff [expr {$a + 0.40}] [expr {2.90 - $wp}] [expr {$b - 0.40}] 2.90
    kd::rect metal1 [expr {$a + 0.38}] [expr {$yp - $wp / 2.0 + 0.07}] [expr {$b - 0.38}] [expr {$yp + $wp / 2.0 - 0.07}]
}

# contact x's metal to a rail: N down to vss, P up to vddv
proc kd::gvss {x wn} { kd::rect metal1 [expr {$x - 0.13}] 0.10 [expr {$x + 0.13}] [expr {0.28 + $wn / 2.0}] }
proc kd::gvdd {x wp} { kd::rect metal1 [expr {$x - 0.13}] [expr {2.90 - $wp / 2.0}] [expr {$x + 0.13}] 3.10 }

# output: stack at xs from the Metal1 line at yo up to Metal4, then up to lane yl and left to track xt
proc kd::gout {xs yl xt} {
    variable yo
    kd::crect metal1 $xs $yo 0.30 0.26
    kd::crect metal2 $xs $yo 0.48 0.30
    kd::crect metal3 $xs $yo 0.48 0.30
    kd::crect metal4 $xs $yo 0.48 0.30
    kd::via1 $xs $yo
    kd::via2 $xs $yo
    kd::via3 $xs $yo
    kd::rect metal4 [expr {$xs - 0.10}] [expr {$yo - 0.10}] [expr {$xs + 0.10}] [expr {$yl + 0.10}]
    kd::rect metal4 [expr {$xt - 0.145}] [expr {$yl - 0.10}] [expr {$xs + 0.10}] [expr {$yl + 0.10}]
    kd::via3 $xt $yl
    kd::via2 $xt $yl
    kd::crect metal3 $xt $yl 0.48 0.30
}

# inverter at x0: input from lane yin, output onto lane yout (a lane that starts here)
proc kd::ginv {name x0 yin yout} {
    variable ypc
    set g [expr {$x0 + 0.43}]
    kd::gcol $name $g 0.3 0.45
    kd::gvss [expr {$g + 0.255}] 0.3
    kd::gvdd [expr {$g + 0.255}] 0.45
    set xo [expr {$g - 0.255}]
    kd::rect metal1 [expr {$xo - 0.08}] 0.43 [expr {$xo + 0.08}] 2.675
    kd::rect poly [expr {$g - 0.065}] [expr {$ypc - 0.15}] [expr {$g + 0.42}] [expr {$ypc + 0.15}]
    kd::pc [expr {$g + 0.27}] $ypc
    kd::drop [expr {$g + 0.27}] $ypc $yin
    set yr [expr {$yout < 2.2 ? $yout : 2.40}]
    kd::crect metal1 $xo $yr 0.26 0.30
    kd::via1 $xo $yr
    kd::via2 $xo $yout
    set lo [expr {min($yr, $yout) - 0.15}]
    set hi [expr {max($yr, $yout) + 0.15}]
    if {$hi - $lo < 0.72} { set lo [expr {$hi - 0.72}] }
    kd::rect metal2 [expr {$xo - 0.10}] $lo [expr {$xo + 0.10}] $hi
    return $xo
}

# NAND2 (ins = 2 lanes) or NAND3 (3 lanes) at x0, inputs A (beside the output) first; output to Metal4 lane yl, track xt
proc kd::gnand {name x0 ins yl xt} {
    variable ypc
    variable yo
    set n [llength $ins]
    set wn [expr {$n == 2 ? 0.5 : 0.6}]
    set wp 0.5
    set gs {}
    for {set k 0} {$k < $n} {incr k} { lappend gs [expr {$x0 + 0.43 + 0.86 * $k}] }
    foreach g $gs k [lrange {a b c} 0 [expr {$n - 1}]] { kd::gcol ${name}_$k $g $wn $wp }
    foreach a [lrange $gs 0 end-1] b [lrange $gs 1 end] { kd::gfill $a $b $wn $wp }
    set yn [expr {0.28 + $wn / 2.0}]
    set yp [expr {2.90 - $wp / 2.0}]
    set xl [expr {$x0 + 0.175}]
    set xr [expr {[lindex $gs end] + 0.255}]
    # N: out at the left end, vss at the right; P: vddv at the left end and on the even nodes, out on the odd ones
    kd::rect metal1 [expr {$xl - 0.08}] $yn [expr {$xl + 0.08}] [expr {$yo + 0.08}]
    kd::gvss $xr $wn
    kd::gvdd $xl $wp
    set xouts {}
    for {set k 1} {$k < $n} {incr k} {
        set x [expr {$x0 + 0.86 * $k}]
        if {$k % 2 == 1} { lappend xouts $x } else { kd::gvdd $x $wp }
    }
    if {$n % 2 == 0} { kd::gvdd $xr $wp } else { lappend xouts $xr }
    foreach x $xouts { kd::rect metal1 [expr {$x - 0.08}] [expr {$yo - 0.08}] [expr {$x + 0.08}] $yp }
    set xs [expr {$xr + 0.50}]
    kd::rect metal1 [expr {$xl - 0.08}] [expr {$yo - 0.08}] [expr {$xs + 0.15}] [expr {$yo + 0.08}]
    # gate contacts; the last gate of a NAND3 jogs left, clear of the output at its right
    foreach g $gs yin $ins k [lrange {0 1 2} 0 [expr {$n - 1}]] {
        set xp $g
        if {$n == 3 && $k == 2} {
            set xp [expr {$g - 0.20}]
            kd::rect poly [expr {$xp - 0.15}] [expr {$ypc - 0.15}] [expr {$g + 0.065}] [expr {$ypc + 0.15}]
        }
        kd::pc $xp $ypc
        kd::drop $xp $ypc $yin
    }
    kd::gout $xs $yl $xt
}

# one gate row at origin y: inverters of bits lo and hi, four NAND gates; lanes as ::kd::plane
# in_lo / in_hi: x of the address verticals; outs: track numbers of the four outputs; en: x of en_b's vertical or ""
proc kd::grow {name y in_lo in_hi tracks {en ""}} {
    variable X0
    variable plane
    variable pout
    set ::kd::ox $X0
    set ::kd::oy $y
    set ::kd::sy 1
    kd::grails
    lassign $plane l_lo l_lob l_hi l_hib l_en
    set x 12.40
    set xlob [kd::ginv ${name}_inv_lo $x $l_lo $l_lob]
    set xhib [kd::ginv ${name}_inv_hi [expr {$x + 1.40}] $l_hi $l_hib]
    set step [expr {$en eq "" ? 2.90 : 3.80}]
    set x0 15.20
    set xend 0
    for {set i 0} {$i < 4} {incr i} {
        set a [expr {$i & 1 ? $l_lo : $l_lob}]
        set b [expr {$i & 2 ? $l_hi : $l_hib}]
        set ins [list $a $b]
        if {$en ne ""} { lappend ins $l_en }
        set xi [expr {$x0 + $step * $i}]
        kd::gnand ${name}_nand$i $xi $ins [lindex $pout $i] [kd::track [lindex $tracks $i]]
        set xend [expr {$xi + 0.43 + 0.86 * ([llength $ins] - 1) + 0.15}]
    }
    # lanes: addresses from their verticals, complements from the inverters, en_b from its vertical
    foreach {xs yl} [list $in_lo $l_lo $xlob $l_lob $in_hi $l_hi $xhib $l_hib] {
        kd::rect metal3 [expr {$xs - 0.145}] [expr {$yl - 0.10}] $xend [expr {$yl + 0.10}]
    }
    kd::via2 $in_lo $l_lo
    kd::via2 $in_hi $l_hi
    if {$en ne ""} {
        kd::rect metal3 [expr {$en - 0.145}] [expr {$l_en - 0.10}] $xend [expr {$l_en + 0.10}]
        kd::via2 $en $l_en
    }
    # NWell over the PMOS and the rail; ties at both ends
    # (the NWell tie 0.8 from the last PMOS gate, pSD.e; substrate ties clear of the NWell, NW.f)
    kd::rect nwell 11.90 2.09 [expr {$xend + 1.40}] 3.62
    kd::ptie 11.20 0
    kd::ptie 31.20 0
    kd::ntie [expr {$xend + 0.90}] 3.20
    return [expr {$xend + 1.85}]
}

# The wl_en buffer's row at origin y (vss rail at 0, vddv at 3.00): NMOS fingers 0.5 centred 0.53, PMOS 1.0 centred
# 2.20, common gates joined by a bar at 1.20. Stage 1 (4 fingers) from wl_en's vertical at x = 19.00; stage 2
# (16 fingers) from stage 1's Metal2 plate; stage 2's plate to the Metal5 strap.
proc kd::buffer {y} {
    variable X0
    variable W
    set ::kd::ox $X0
    set ::kd::oy $y
    set ::kd::sy 1
    kd::rect metal1 0 -0.12 $W 0.12
    kd::rect metal1 0 2.88 $W 3.12
    kd::via1 [kd::track 0] 0
    kd::via1 [kd::track 17] 3.00
    foreach {stage x0 nf} {1 19.50 4 2 22.60 16} {
        for {set g 0} {$g < $nf} {incr g} {
            set x [expr {$x0 + 0.255 + 0.51 * $g}]
            kd::dev wlen${stage}_n_$g sg13_lv_nmos 0.5 0.13 $x 0.53
            kd::dev wlen${stage}_p_$g sg13_lv_pmos 1.0 0.13 $x 2.20
            kd::rect poly [expr {$x - 0.065}] 0.90 [expr {$x + 0.065}] 1.60
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + 0.51 * $k}]
            if {$k % 2 == 0} {
                kd::rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.76
                kd::via1 $x 0.53
                kd::via1 $x 2.20
            } else {
                kd::rect metal1 [expr {$x - 0.13}] 0.10 [expr {$x + 0.13}] 0.71
                kd::rect metal1 [expr {$x - 0.13}] 2.40 [expr {$x + 0.13}] 2.90
            }
        }
        set xpc [expr {$x0 - 0.50}]
        kd::rect poly [expr {$xpc - 0.15}] 1.05 [expr {$x0 + 0.255 + 0.51 * ($nf - 1) + 0.065}] 1.35
        kd::pc $xpc 1.20
        kd::via1 $xpc 1.20
    }
    # stage 1's plate (wl_en_b) reaches stage 2's gate contact; stage 2's plate (wl_en_v) carries the output stack
    kd::rect metal2 19.37 0.26 22.245 2.45
    kd::rect metal2 22.50 0.26 [expr {22.60 + 0.51 * 16 + 0.13}] 2.45
    kd::via2 26.50 1.20
    kd::via3 26.50 1.20
    kd::via4 26.50 1.20
    kd::crect metal3 26.50 1.20 0.60 0.60
    kd::crect metal4 26.50 1.20 0.60 0.60
    kd::rect nwell 17.90 1.39 32.00 3.42
    kd::ptie 18.30 0
    kd::ptie 31.70 0
    kd::ntie 18.40 3.00
    kd::ntie 31.50 3.00
}

# ---------------------------------------------------------------- the whole decoder
# Ports in the schematic's order (cells/knotrow_decoder.spice), each on a patch of its own metal in this cell.
proc kd::decoder {} {
    variable X0
    variable Y0
    variable H
    variable plane
    variable pout
    set ybot -20.60
    set ybuf -20.20
    set xin {}
    for {set n 0} {$n < 9} {incr n} { lappend xin [expr {8.20 + 0.41 * $n}] }
    lassign $xin x_a0 x_a1 x_a2 x_a3 x_b0 x_b1 x_en x_b2 x_b3
    # gate rows: name, origin, lo and hi address verticals, the four tracks, en_b
    set rowspec [list \
        pa_lo -4.0 $x_a0 $x_a1 {1 2 3 4} "" \
        pa_hi -8.0 $x_a2 $x_a3 {5 6 7 8} "" \
        pb_lo -12.0 $x_b0 $x_b1 {9 10 11 12} $x_en \
        pb_hi -16.0 $x_b2 $x_b3 {13 14 15 16} ""]
    set in_top [dict create]
    set track_bot [dict create]
    foreach {name y lo hi tracks en} $rowspec {
        kd::grow $name $y $lo $hi $tracks $en
        dict set in_top $lo [expr {$y + [lindex $plane 0]}]
        dict set in_top $hi [expr {$y + [lindex $plane 2]}]
        if {$en ne ""} { dict set in_top $en [expr {$y + [lindex $plane 4]}] }
        foreach t $tracks k {0 1 2 3} { dict set track_bot $t [expr {$y + [lindex $pout $k]}] }
    }
    kd::buffer $ybuf
    kd::rows $ybot
    set ::kd::ox $X0
    set ::kd::oy 0.0
    set ::kd::sy 1
    # predecode tracks from their gate row up (kd::rows drew them from the bottom: cut below their row)
    foreach t [dict keys $track_bot] {
        set x [kd::track $t]
        box [um [expr {$X0 + $x - 0.10}]] [um $ybot] [um [expr {$X0 + $x + 0.10}]] [um [expr {[dict get $track_bot $t] - 0.145}]]
        erase metal2
    }
    # address and en_b verticals from the bottom edge to their lanes
    dict for {x ytop} $in_top {
        kd::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$ytop + 0.145}]
    }
    # wl_en up to stage 1's gate contact
    kd::rect metal2 18.90 $ybot 19.10 [expr {$ybuf + 1.40}]
    # wl_en_v: Metal5 from stage 2's stack up the spine to its centre, onto it between rows 7 and 8
    set yc [expr {$Y0 + 8 * $H}]
    kd::rect metal5 26.00 [expr {$ybuf + 0.90}] 27.00 [expr {$yc + 0.70}]
    foreach dx {-0.25 0.25} {
        foreach dy {-0.45 0.0 0.45} { kd::via4 [expr {26.50 + $dx}] [expr {$yc + $dy}] }
    }
    # ports
    set pins {}
    foreach name {addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b} \
            x [list $x_a0 $x_a1 $x_a2 $x_a3 $x_b0 $x_b1 $x_b2 $x_b3 $x_en] {
        lappend pins $name metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$ybot + 0.30}]
    }
    lappend pins wl_en metal2 18.90 $ybot 19.10 [expr {$ybot + 0.30}]
    set xk $::kd::xkeep_track
    lappend pins wl_keep metal2 [expr {$xk - 0.10}] $ybot [expr {$xk + 0.10}] [expr {$ybot + 0.30}]
    for {set r 0} {$r < 16} {incr r} {
        set y [kd::wly $r]
        lappend pins wl_$r metal3 [expr {$::kd::W - 0.30}] [expr {$y - 0.10}] [expr {$::kd::W - 0.10}] [expr {$y + 0.10}]
    }
    set ::kd::ox $X0
    set ::kd::oy 0.0
    set ::kd::sy 1
    # the supplies on their Metal4 straps at the rows' centre, from where every slice is fed alike
    set yc [expr {$Y0 + 8 * $H}]
    lappend pins vddv metal4 20.40 [expr {$yc - 0.10}] 20.60 [expr {$yc + 0.10}]
    lappend pins vss metal4 23.20 [expr {$yc - 0.10}] 23.40 [expr {$yc + 0.10}]
    set n 1
    foreach {name layer x1 y1 x2 y2} $pins {
        kd::rect $layer $x1 $y1 $x2 $y2
        box [um [expr {$X0 + $x1}]] [um $y1] [um [expr {$X0 + $x2}]] [um $y2]
        label $name c $layer
        port make $n
        incr n
    }
}

# ==============================================================================================================
# Draw and write (skipped when another script sources this file for its procedures)
# ==============================================================================================================
if {![info exists ::kd_no_main]} {
    set root [pwd]
    set out $root/build/layout
    file mkdir $out
    # load would re-read a stale .mag of the same name; the column's files are layout/knotrow_column.tcl's
    foreach f [glob -nocomplain $out/knotrow_decoder.mag] { file delete $f }
    cd $out
    if {[catch {
        kd::gen sg13_lv_nmos 0.4 0.13 sg13_lv_pmos 0.8 0.13 sg13_lv_pmos 0.6 0.13 sg13_lv_nmos 0.15 1.0 \
            sg13_lv_nmos 0.3 0.13 sg13_lv_pmos 0.45 0.13 sg13_lv_nmos 0.5 0.13 sg13_lv_pmos 0.5 0.13 \
            sg13_lv_nmos 0.6 0.13 sg13_lv_pmos 1.0 0.13
        cellname create knotrow_decoder
        load knotrow_decoder
        kd::decoder
        writeall force
        gds write $out/knotrow_decoder.gds
    } err]} {
        puts stderr "knotrow_decoder.tcl: $err\n$::errorInfo"
        cd $root
        quit -noprompt
        exit 1
    }
    cd $root
    quit -noprompt
}
