# knotrow_column.tcl: draws the knotrow column in Magic (IHP SG13G2) and writes build/layout/*.mag and
# build/layout/knotrow_column.gds. Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/knotrow_column.tcl
#
# The column, 3.00 um pitch, abutted sixteen times to make the array: the 16-cell strip (part 1) above
# y = 0, row 0 at the bottom, between two dummy rows whose wordlines are on vss, and the periphery
# (part 2: precharge and equaliser, write driver, StrongARM) below it. The five vertical Metal2
# lines (vddv at x = 0 and 3.00, bl 0.58, vss 1.50, blb 2.42) run through both and meet at y = 0; bl and blb are
# mirror images about x = 1.50 and end at the sense amplifier's input vias (y = -13.75).
#
# Part 1 draws the bitcell and the strip, part 2 the periphery, part 3 assembles the column and writes it.

# ==============================================================================================================
# Part 1: the bitcell and the cell strip
# ==============================================================================================================
# The knotrow 6T bitcell and the column's 16-cell strip.
#
# Cells:
#   knotrow_bitcell   3.00 x 2.40 um; vss rail on its bottom edge (y = 0), vddv rail on its top edge (y = 2.40).
#   knotrow_strip     sixteen bitcells stacked in y, mirrored in pairs so that neighbours share their rails,
#                     ties and NWell; row 0 at the bottom with its vss side down. A dummy cell below row 0
#                     and one above row 15 continue the pattern, their Metal3 wordline on vss, so that wl_0
#                     and wl_15 have a wordline on both sides like rows 1 to 14. The bottom dummy's vddv rail
#                     sits 1.00 um above the strip's origin: its NWell stays 0.61 from the periphery's edge
#                     (y = 0), and only the five Metal2 lines come near it.
# Devices come from the kit's generators with no contacts or vias of their own beyond the source/drain cuts;
# all wiring is painted here. Units: microns; every coordinate is on the 5 nm grid.
#
# Column floorplan kept here:
#   Metal2 verticals, 0.20 wide: vddv at x = 0 and 3.00, bl 0.58, vss 1.50, blb 2.42; other Metal2 only in
#   x in [0.89, 1.19] and [1.81, 2.11] (0.21 from the lines), and the bitline via tabs reaching 0.38 and 2.62.
#   bl sits 0.38 from the vddv strap and 0.72 from vss: further right the wordline pad between bl and vss
#   narrows and grows taller beside bl (0.20 x 0.72 at 0.48 from vddv, the most that M2.a/b/d allow), and
#   the total on bl rises again. Metal1 rails and Metal3 wordlines run from x = 0 to 3.00. The bl half
#   (x < 1.50) and the blb half are mirror images, except the cross-coupling.
#
# Bitcell, bottom to top (cell coordinates):
#   y = 0     vss rail, substrate tie and via1 to the vss strap (shared with the cell below)
#   y = 0.37  wordline: poly contacts beside the access gates, via1 + via2 stacks up to the Metal3 line
#   y = 0.74  NMOS strip  bl | PG_Q | q | PD_Q | vss | PD_QB | qb | PG_QB | blb, contacts shared
#   y = 1.11  Metal1 q -> gate of PD_QB/PU_QB          } the cross-coupling: the only asymmetry,
#   y = 1.45  Metal1 qb -> gate of PD_Q/PU_Q           } two wires 0.34 apart in y
#   y = 1.82  PMOS row  q | PU_Q | vddv | PU_QB | qb
#   y = 2.40  vddv rail, NWell tie, via1 to the vddv straps at the column edges (shared with the cell above)

namespace eval krc {
    variable genopts {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    variable devcache [dict create]
    # origin of the shapes being drawn, so that the procedures can draw into any cell at any place
    variable ox 0.0
    variable oy 0.0
    # cell pitch in y, and the strip's offset of row 0 above the periphery edge (one dummy cell and 1.00)
    variable H 2.40
    variable Y0 3.40
    # wordline height in an upright cell
    variable ywl 0.37
}

# ---------------------------------------------------------------- primitives

proc krc::um {v} { return [format %.3fum $v] }

proc krc::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    box [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
    paint $layer
}

# a rectangle and its mirror image about the cell's centre line x = 1.50
proc krc::sym {layer x1 y1 x2 y2} {
    krc::rect $layer $x1 $y1 $x2 $y2
    krc::rect $layer [expr {3.0 - $x2}] $y1 [expr {3.0 - $x1}] $y2
}

proc krc::crect {layer x y w h} {
    krc::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# one generator device with its channel centre at (x, y)
proc krc::dev {name type w l x y {orient 0}} {
    variable genopts
    variable devcache
    variable ox
    variable oy
    set key "$type $w $l"
    if {![dict exists $devcache $key]} {
        dict set devcache $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 {*}$genopts]
    }
    set cell [dict get $devcache $key]
    box 0 0 0 0
    set px [um [expr {$ox + $x}]]
    set py [um [expr {$oy + $y}]]
    if {$orient eq "0"} {
        set inst [getcell $cell child 0 0 parent $px $py]
    } else {
        set inst [getcell $cell $orient child 0 0 parent $px $py]
    }
    select cell $inst
    identify $name
    select clear
    return $name
}

# a port label on a small patch of its own metal (a label over a child's wire alone is lost)
proc krc::pin {name layer x1 y1 x2 y2 index} {
    variable ox
    variable oy
    krc::rect $layer $x1 $y1 $x2 $y2
    box [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- bitcell

# Draw the bitcell's devices and wiring into the edit cell with its origin (vss rail centre at the
# column's left edge) at (x0, y0); bl and blb stop at bltop if given.
proc krc::bitcell_draw {x0 y0 {bltop ""}} {
    variable ox
    variable oy
    variable H
    variable ywl
    set ox $x0
    set oy $y0
    set yn 0.74
    set yp 1.82

    # NMOS strip. Pull-downs share the vss contact on the centre line; contact pitch 0.51 at L = 0.13
    # (0.16 cut + 2 x 0.11 Cnt.f + 0.13 gate); the 0.15 access devices bring a dog-bone diffusion whose
    # contact sits 0.285 from the gate, so bl lands at 0.42 and blb at 2.58, under tabs of their Metal2 lines.
    krc::dev PG_Q  sg13_lv_nmos 0.15 0.13 0.705 $yn
    krc::dev PD_Q  sg13_lv_nmos 0.30 0.13 1.245 $yn
    krc::dev PD_QB sg13_lv_nmos 0.30 0.13 1.755 $yn
    krc::dev PG_QB sg13_lv_nmos 0.15 0.13 2.295 $yn
    # PMOS row: L = 0.26 puts the contacts 0.35 from the gate, so q at 0.80, vddv 1.50, qb 2.20. 1.08 above
    # the strip: room for the two cross-coupling wires, and NWell 0.47 from the n-diffusion (NW.d 0.31).
    krc::dev PU_Q  sg13_lv_pmos 0.15 0.26 1.15 $yp
    krc::dev PU_QB sg13_lv_pmos 0.15 0.26 1.85 $yp

    # NWell over both PMOS and the tie on the top edge: 0.24 past the tie (NW.e), so a lone cell passes;
    # the mirrored cell above repeats it.
    krc::rect nwell 0.34 1.36 2.66 [expr {$H + 0.39}]

    # Gate columns: the pull-down gate (L 0.13) and the pull-up gate (L 0.26) joined by a full-width
    # poly patch (Gat.a), kept 0.07 off both diffusions (Gat.d).
    krc::sym poly 1.02 0.96 1.31 1.60

    # Wordline: each access gate runs down into a poly pad beside it; the contact is 0.14 below the
    # diffusion (Cnt.e) and the pad stays 0.19 from the pull-down's end cap (Gat.b).
    krc::sym poly 0.64 0.22 0.99 0.52
    krc::sym metal1 0.71 0.29 0.92 0.45
    # via pad: 0.42 x 0.22 for M1.d, 0.18 above the vss rail; Metal2 pad fills the free zone [0.89, 1.19],
    # 0.48 tall for M2.d (0.144 um2) and 0.26 from the mirrored cell's pad below
    krc::sym metal1 0.785 0.26 1.205 0.48
    krc::sym metal2 0.89 0.13 1.19 0.61
    krc::sym pc 0.76 0.29 0.92 0.45
    krc::rect metal3 0.0 [expr {$ywl - 0.12}] 3.0 [expr {$ywl + 0.12}]
    krc::sym via1 0.94 0.27 1.14 0.47
    krc::sym via2 0.94 0.27 1.14 0.47

    # Bitline contacts: via1 over the contact, which the q column (M1.b) keeps left of 0.585, and a Metal2
    # tab 0.10 out of the bl line to it; Metal1 0.05 past the cut above, below and to the left (V1.c1) and
    # widened for M1.d.
    krc::sym metal1 0.20 0.595 0.585 0.885
    krc::sym via1 0.38 0.64 0.58 0.84
    krc::sym metal2 0.38 0.59 0.58 0.89

    # q and qb columns, full height from the NMOS to the PMOS contact, 0.18 from the bitline pads.
    krc::sym metal1 0.765 0.66 0.925 1.90

    # Cross-coupling (asymmetric): q runs right at y = 1.11 to a contact on the PD_QB/PU_QB gate,
    # qb runs left at y = 1.45 to a contact on the PD_Q/PU_Q gate; each contact is 0.18 clear of the
    # opposite column.
    krc::rect metal1 0.765 1.03 1.895 1.19
    krc::rect poly 1.615 0.96 1.915 1.26
    krc::rect pc 1.685 1.03 1.845 1.19
    krc::rect metal1 1.105 1.37 2.235 1.53
    krc::rect poly 1.085 1.30 1.385 1.60
    krc::rect pc 1.155 1.37 1.315 1.53

    # vss: the shared source to the rail on the bottom edge; substrate tie under the rail, 0.64 x 0.30 so
    # that its p+ implant reaches 0.25 um2 (pSD.k), stacked with the via1 to the vss strap (Metal1 0.05
    # past the cut on both sides along the rail, V1.c1).
    krc::rect metal1 1.42 0.0 1.58 0.82
    krc::rect metal1 0.0 -0.08 3.0 0.08
    krc::rect metal1 1.355 -0.105 1.645 0.105
    krc::rect psd 1.18 -0.15 1.82 0.15
    krc::rect psc 1.42 -0.08 1.58 0.08
    krc::rect via1 1.40 -0.10 1.60 0.10

    # vddv: the shared source to the rail on the top edge; NWell tie under the rail, 0.355 above the
    # pull-up gates (closer broke pSD.e/pSD.f); via1 to the vddv straps straddling the column edges.
    krc::rect metal1 1.42 1.74 1.58 $H
    krc::rect metal1 0.0 [expr {$H - 0.08}] 3.0 [expr {$H + 0.08}]
    krc::rect nsd 1.295 [expr {$H - 0.15}] 1.705 [expr {$H + 0.15}]
    krc::rect nsc 1.42 [expr {$H - 0.08}] 1.58 [expr {$H + 0.08}]
    # Metal1 pad 0.05 past the cut above and below (V1.c1), symmetric about the edge like the strap
    foreach x {0.0 3.0} {
        krc::crect metal1 $x $H 0.21 0.29
        krc::crect via1 $x $H 0.20 0.20
    }

    # Metal2 lines, 0.15 past both edges so that the edge vias keep their end cap in a lone cell.
    if {$bltop eq ""} { set bltop [expr {$H + 0.15}] }
    foreach x {0.0 1.50 3.0} {
        krc::rect metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] [expr {$H + 0.15}]
    }
    foreach x {0.58 2.42} {
        krc::rect metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] $bltop
    }
}

proc krc::bitcell_make {{name knotrow_bitcell}} {
    variable H
    variable ywl
    cellname create $name
    load $name
    krc::bitcell_draw 0 0
    set ::krc::ox 0.0
    set ::krc::oy 0.0
    krc::pin bl   metal2 0.48 1.00 0.68 1.20 1
    krc::pin blb  metal2 2.32 1.00 2.52 1.20 2
    krc::pin wl   metal3 1.40 [expr {$ywl - 0.10}] 1.60 [expr {$ywl + 0.10}] 3
    krc::pin vddv metal2 -0.10 1.00 0.10 1.20 4
    krc::pin vss  metal2 1.40 1.00 1.60 1.20 5
    return $name
}

# The dummy row's cell: the bitcell with qb's Metal1 column carried up to the vddv rail, so that its state is set
# (q = 0, qb = vddv) and no latch of the array is left to the operating point. The strip ties its wordline to vss.
# Its bl and blb end at the top of the bitline via tabs (0.89): the top dummy is the line's far end, and the strip
# carries them on through the bottom dummy.
proc krc::dummycell_make {{name knotrow_dummycell}} {
    variable H
    cellname create $name
    load $name
    krc::bitcell_draw 0 0 0.89
    set ::krc::ox 0.0
    set ::krc::oy 0.0
    # qb's column (the mirror of q's, 2.075 to 2.235) from its PMOS contact to the rail; 0.36 um clear of the
    # NWell tie's Metal1 and of the edge via pads
    krc::rect metal1 2.075 1.90 2.235 $H
    krc::pin bl   metal2 0.48 0.10 0.68 0.30 1
    krc::pin blb  metal2 2.32 0.10 2.52 0.30 2
    krc::pin vddv metal2 -0.10 1.00 0.10 1.20 3
    krc::pin vss  metal2 1.40 1.00 1.60 1.20 4
    return $name
}

# ---------------------------------------------------------------- 16-cell strip

# Height of row r's wordline above the strip's origin; r = -1 and 16 are the dummy rows.
proc krc::wly {r} {
    variable H
    variable Y0
    variable ywl
    if {$r % 2 == 0} {
        return [expr {$Y0 + $r * $H + $ywl}]
    }
    return [expr {$Y0 + ($r + 1) * $H - $ywl}]
}

# Place the strip into the edit cell with its origin (column's left edge, periphery edge) at (x0, y0).
# Row r upright for even r, mirrored top to bottom for odd r, so rows 2k and 2k+1 share the vddv rail and
# NWell, and rows 2k+1 and 2k+2 the vss rail and substrate tie. The dummy rows -1 (mirrored, sharing row
# 0's vss rail) and 16 (upright, sharing row 15's, and mirrored left to right) are dummy cells (knotrow_dummycell,
# state set by construction) whose wordline a via2 ties to the vss line at x = 1.50, so their access devices stay
# off. Labels go on patches in this cell.
proc krc::strip_draw {x0 y0 {cell knotrow_bitcell} {labels 1}} {
    variable H
    variable Y0
    for {set r -1} {$r <= 16} {incr r} {
        if {$r == 16} {
            # the top dummy mirrored left to right, so that its low node sits behind blb's access device as the
            # bottom dummy's sits behind bl's: each bitline sees one
            set yc [expr {$y0 + $Y0 + $r * $H}]
            set inst [getcell knotrow_dummycell h child 3.0um 0 parent [um $x0] [um $yc]]
        } elseif {$r == -1} {
            set yc [expr {$y0 + $Y0 + ($r + 1) * $H}]
            set inst [getcell knotrow_dummycell v child 0 0 parent [um $x0] [um $yc]]
        } elseif {$r % 2 == 0} {
            set yc [expr {$y0 + $Y0 + $r * $H}]
            set inst [getcell $cell child 0 0 parent [um $x0] [um $yc]]
        } else {
            set yc [expr {$y0 + $Y0 + ($r + 1) * $H}]
            set inst [getcell $cell v child 0 0 parent [um $x0] [um $yc]]
        }
        select cell $inst
        identify [expr {$r < 0 ? "XDUM_BOT" : $r > 15 ? "XDUM_TOP" : "XC$r"}]
        select clear
    }
    set ::krc::ox $x0
    set ::krc::oy $y0
    # dummy wordlines onto the vss line: the via2 as wide as the line, inside the 0.24 Metal3 wordline
    foreach r {-1 16} {
        set w [krc::wly $r]
        krc::rect via2 1.40 [expr {$w - 0.10}] 1.60 [expr {$w + 0.10}]
    }
    # Metal2 lines over the strip's whole height, from the periphery edge to 0.15 past the top rail; bl and
    # blb only up to the top dummy's bitline via tabs, their last via
    set top [expr {$Y0 + 17 * $H + 0.15}]
    set bltop [expr {$Y0 + 16 * $H + 0.89}]
    foreach x {0.0 1.50 3.0} {
        krc::rect metal2 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] $top
    }
    foreach x {0.58 2.42} {
        krc::rect metal2 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] $bltop
    }
    if {$labels} {
        krc::pin bl  metal2 0.48 0.0 0.68 $bltop 1
        krc::pin blb metal2 2.32 0.0 2.52 $bltop 2
        for {set r 0} {$r < 16} {incr r} {
            set w [krc::wly $r]
            krc::pin wl_$r metal3 0.0 [expr {$w - 0.12}] 3.0 [expr {$w + 0.12}] [expr {3 + $r}]
        }
        krc::pin vddv metal2 -0.10 0.0 0.10 $top 19
        krc::pin vss  metal2 1.40 0.0 1.60 $top 20
    }
}

proc krc::strip_make {{name knotrow_strip} {cell knotrow_bitcell}} {
    cellname create $name
    load $name
    krc::strip_draw 0 0 $cell
    return $name
}

# ==============================================================================================================
# Part 2: the periphery
# ==============================================================================================================
# The column periphery.
#
# Cells: knotrow_precharge, knotrow_writedrv, knotrow_sense, each 3.00 um wide (x in [0, 3.00]) with its
# top edge at y = 0 and drawn downwards, and knotrow_periphery stacking them below y = 0 in that order.
# Devices come from the kit's generators (sg13_lv_nmos / sg13_lv_pmos) with no contacts or vias of their
# own beyond the source/drain cuts; all wiring is painted here. Units: microns.
#
# Column floorplan kept by every cell:
#   Metal2 verticals, 0.20 wide: vddv at x = 0 and 3.00, bl 0.58, vss 1.50, blb 2.42, full height except bl
#   and blb, which end at the sense amplifier's input vias. Other Metal2 only in the two free zones x in
#   [0.89, 1.19] and [1.81, 2.11] (0.21 from the lines), and the write driver's via tabs reaching 0.38 and 2.62.
#   Metal1 rails and Metal3 controls run from x = 0 to 3.00 so that abutted columns join them.
#   bl half on the left, blb half on the right, mirror images about x = 1.50.

namespace eval kr {
    variable genopts {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    variable devcache [dict create]
}

# ---------------------------------------------------------------- primitives

proc kr::box {x1 y1 x2 y2} {
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc kr::rect {layer x1 y1 x2 y2} {
    kr::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# rectangle given by its centre and size
proc kr::crect {layer x y w h} {
    kr::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# generator cells, made before the cell being drawn is loaded (making one disturbs the edit cell)
proc kr::gen {args} {
    variable genopts
    variable devcache
    foreach {type w l} $args {
        set key "$type $w $l"
        if {![dict exists $devcache $key]} {
            dict set devcache $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 {*}$genopts]
        }
    }
}

# one generator device, placed with its channel centre at (x, y); orient as getcell (0, 90, h, v ...)
proc kr::dev {name type w l x y {orient 0}} {
    variable devcache
    set cell [dict get $devcache "$type $w $l"]
    kr::box 0 0 0 0
    set at [list child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    if {$orient eq "0"} {
        set inst [magic::getcell $cell {*}$at]
    } else {
        set inst [magic::getcell $cell $orient {*}$at]
    }
    magic::select cell $inst
    magic::identify $name
    magic::select clear
    return $name
}

# poly contact: 0.16 cut, poly pad 0.30 x 0.30 (Cnt.d 0.07), Metal1 pad w x h around it
proc kr::pc {x y {m1w 0.26} {m1h 0.26}} {
    kr::crect poly $x $y 0.30 0.30
    kr::crect metal1 $x $y $m1w $m1h
    kr::crect pc $x $y 0.16 0.16
}

# Via1 (0.19 cut, painted 0.20 as Magic's cif keeps a 0.005 border)
proc kr::via1 {x y} { kr::crect via1 $x $y 0.20 0.20 }
proc kr::via2 {x y} { kr::crect via2 $x $y 0.20 0.20 }
proc kr::via3 {x y} { kr::crect via3 $x $y 0.20 0.20 }

# Metal1 -> Metal3 drop in a free Metal2 zone: M1 pad 0.26 x 0.36 (V1.c1 endcaps, M1.d area),
# M2 pad 0.30 x 0.48 (M2.d area 0.144, the zone's width), its centre m2dy above the vias.
proc kr::stack13 {x y {m1w 0.26} {m1h 0.36} {m2dy 0.0}} {
    kr::crect metal1 $x $y $m1w $m1h
    kr::crect metal2 $x [expr {$y + $m2dy}] 0.30 0.48
    kr::via1 $x $y
    kr::via2 $x $y
}

# label on a layer over a box, made a port
proc kr::pin {name layer x1 y1 x2 y2 num} {
    kr::box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $num
}

# The five Metal2 lines of the column, from y = ybot to y = 0; bl and blb from blbot if given
proc kr::m2lines {ybot {blbot ""}} {
    if {$blbot eq ""} { set blbot $ybot }
    foreach xc {0.0 1.50 3.00} {
        kr::rect metal2 [expr {$xc - 0.10}] $ybot [expr {$xc + 0.10}] 0
    }
    foreach xc {0.58 2.42} {
        kr::rect metal2 [expr {$xc - 0.10}] $blbot [expr {$xc + 0.10}] 0
    }
}

# Horizontal Metal1 rail x 0..3.00, y1..y2, tied by Via1 to the two vddv straps or to the vss line.
# Via pads straddle the column edges exactly as the straps do, so abutted columns share them.
proc kr::rail {net y1 y2} {
    kr::rect metal1 0 $y1 3.00 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$net eq "vddv"} {
        foreach xc {0.0 3.00} {
            kr::crect metal1 $xc $yc 0.22 [expr {$y2 - $y1}]
            kr::via1 $xc $yc
        }
    } else {
        kr::via1 1.50 $yc
    }
}

# Horizontal Metal3 control line, full pitch, 0.20 tall, centred at y
proc kr::m3line {y} { kr::rect metal3 0 [expr {$y - 0.10}] 3.00 [expr {$y + 0.10}] }

# substrate tie (vss): 0.41 x 0.50 Activ, so that its pSD (0.03 around) reaches pSD.k's 0.25 um2;
# NWell tie (vddv): 0.35 x 0.35 Activ (Act.d area 0.122). One cut each, at (x, y).
proc kr::ptie {x y {w 0.41} {h 0.50}} {
    kr::crect psd $x $y $w $h
    kr::crect psc $x $y 0.16 0.16
}
proc kr::ntie {x y} {
    kr::crect nsd $x $y 0.35 0.35
    kr::crect nsc $x $y 0.16 0.16
}

proc kr::newcell {name} {
    # a fresh cell: the driver deletes stale .mag files first, as load would re-read them
    catch {magic::load $name}
}

# ---------------------------------------------------------------- knotrow_precharge
#
# One shared PMOS diffusion: vddv | Xpre_bl | bl | Xeq | blb | Xpre_blb | vddv, contacts 0.51 apart,
# centred on x = 1.50 so that the equaliser gate sits on the centre line and the two precharge
# devices are mirror images. Top: eqb gate contact and Metal3 eqb; middle: bl/blb straps to the
# Metal2 lines; below: vddv rail with the NWell ties; bottom: preb gate contacts and Metal3 preb.

set ::kr::H_pre 2.90

proc kr::precharge {} {
    kr::gen sg13_lv_pmos 0.4 0.13
    kr::newcell knotrow_precharge
    set yd -1.40 ;# diffusion centre: 0.18 of Metal1 below the bl straps, NWell 0.60 below the array
    # devices (W 0.4, L 0.13), the blb one mirrored
    kr::dev Xpre_bl  sg13_lv_pmos 0.4 0.13 0.99 $yd
    kr::dev Xeq      sg13_lv_pmos 0.4 0.13 1.50 $yd
    kr::dev Xpre_blb sg13_lv_pmos 0.4 0.13 2.01 $yd h
    # one NWell over the block, 0.60 below the array edge, 0.24 around the ties
    kr::rect nwell 0 -2.45 3.00 -0.60

    # eqb: gate poly up to a contact on the centre line, Metal1 across to two drops at the free zones
    kr::rect poly 1.435 -1.05 1.565 -0.70
    kr::pc 1.50 -0.55 0.26 0.22
    kr::rect metal1 0.80 -0.66 2.20 -0.44
    kr::stack13 1.04 -0.55 0.26 0.22
    kr::stack13 1.96 -0.55 0.26 0.22
    kr::m3line -0.55

    # bl / blb: contact up, strap out to the line, Via1 on the line (mirror images)
    kr::rect metal1 1.115 -1.40 1.375 -0.84
    kr::rect metal1 0.435 -1.06 1.375 -0.84
    kr::via1 0.58 -0.95
    kr::rect metal1 1.625 -1.40 1.885 -0.84
    kr::rect metal1 1.625 -1.06 2.565 -0.84
    kr::via1 2.42 -0.95

    # vddv: outer contacts down to the rail; ties 0.24 inside the NWell edge, clear of the gates' pSD
    kr::rect metal1 0.605 -1.80 0.865 -1.40
    kr::rect metal1 2.135 -1.80 2.395 -1.40
    kr::rail vddv -2.20 -1.80
    kr::ntie 0.415 -2.025
    kr::ntie 2.585 -2.025

    # preb: both gates down under the rail to contacts and drops at the free zones
    kr::rect poly 0.925 -2.56 1.055 -1.75
    kr::rect poly 1.945 -2.56 2.075 -1.75
    kr::pc 0.99 -2.56 0.26 0.36
    kr::pc 2.01 -2.56 0.26 0.36
    kr::stack13 1.04 -2.56
    kr::stack13 1.96 -2.56
    kr::m3line -2.56

    kr::m2lines [expr {-$::kr::H_pre}]
    kr::pin bl   metal2 0.48 -0.30 0.68 -0.10 1
    kr::pin blb  metal2 2.32 -0.30 2.52 -0.10 2
    kr::pin preb metal3 0.10 -2.66 0.30 -2.46 3
    kr::pin eqb  metal3 0.10 -0.65 0.30 -0.45 4
    kr::pin vddv metal2 -0.10 -1.20 0.10 -1.00 5
    magic::select top cell
}

# ---------------------------------------------------------------- knotrow_writedrv
#
# The two stacks share one NMOS diffusion: bl | wen | mid_bl | d_n | vss | d | mid_blb | wen | blb,
# contacts 0.51 apart so that the bl, vss and blb contacts land under their own Metal2 lines (bl and blb under
# tabs) and take a Via1 straight up; the stacks are mirror images about x = 1.50. The inverter (d -> d_n) sits below
# on the d gate's poly, the one asymmetric part; d comes in from below on Metal4.

set ::kr::H_wd 4.45

proc kr::writedrv {} {
    kr::gen sg13_lv_nmos 0.6 0.13 sg13_lv_nmos 0.15 0.13 sg13_lv_pmos 0.3 0.13
    kr::newcell knotrow_writedrv
    set yd -0.90 ;# stack diffusion centre: 0.21 of Metal1 below the wen strip
    kr::dev Xen_bl   sg13_lv_nmos 0.6 0.13 0.735 $yd
    kr::dev Xdat_bl  sg13_lv_nmos 0.6 0.13 1.245 $yd
    kr::dev Xdat_blb sg13_lv_nmos 0.6 0.13 1.755 $yd h
    kr::dev Xen_blb  sg13_lv_nmos 0.6 0.13 2.265 $yd h
    # bl, vss, blb contacts: Via1 on the contacts, onto the vss line and Metal2 tabs out of bl and blb (the
    # mid_bl contact's Metal1 leaves no room to carry bl's under its line)
    kr::via1 0.48 $yd
    kr::via1 1.50 $yd
    kr::via1 2.52 $yd
    kr::crect metal2 0.48 $yd 0.20 0.30
    kr::crect metal2 2.52 $yd 0.20 0.30

    # wen: both gates up to contacts on one Metal1 strip, drops at the two free zones
    kr::pc 0.735 -0.35 0.26 0.22
    kr::pc 2.265 -0.35 0.26 0.22
    kr::rect metal1 0.60 -0.46 2.40 -0.24
    kr::stack13 1.04 -0.35 0.26 0.22
    kr::stack13 1.96 -0.35 0.26 0.22
    kr::m3line -0.35

    # vss rail under the stack with the substrate ties, their pSD 0.30 clear of the stack gates
    kr::rail vss -1.92 -1.50
    kr::ptie 0.395 -1.80
    kr::ptie 2.605 -1.80

    # inverter: NMOS (0.15) and PMOS (0.3) on the d gate's poly, d_n on the right contacts
    set yn -2.20 ;# 0.18 of Metal1 below the vss rail
    set yp -3.12 ;# NWell 0.31 from the NMOS and 0.31 around the PMOS
    kr::dev Xinv_n sg13_lv_nmos 0.15 0.13 1.755 $yn
    kr::dev Xinv_p sg13_lv_pmos 0.3 0.13 1.755 $yp
    kr::rect poly 1.69 -3.46 1.82 -1.36
    kr::rect metal1 1.34 -2.28 1.60 -1.92           ;# inverter source to the vss rail
    kr::rect metal1 1.88 -3.20 2.17 -2.12           ;# d_n: NMOS drain to PMOS drain
    # d_n back to the bl stack's data gate: its poly jogs left under the rail, clear of the inverter
    kr::rect poly 1.18 -1.74 1.31 -1.36
    kr::rect poly 0.925 -1.74 1.31 -1.56           ;# 0.18 below the wen gate's end
    kr::rect poly 0.925 -2.65 1.055 -1.56
    kr::pc 0.99 -2.65 0.26 0.20
    kr::rect metal1 0.86 -2.75 2.17 -2.55
    # vddv rail at the bottom with the NWell ties; NWell runs to the block's bottom edge, where the
    # sense amplifier's NWell continues it
    kr::rect metal1 1.37 -3.38 1.63 -3.12
    kr::rail vddv -3.78 -3.38
    kr::ntie 0.415 -3.58
    kr::ntie 2.585 -3.58
    kr::rect nwell 0 -4.45 3.00 -2.66
    # d: gate poly on under the rail to a contact, Metal1 to the free zone, up to Metal4
    kr::rect poly 1.69 -4.12 1.82 -3.40
    kr::pc 1.755 -4.12 0.26 0.22
    kr::rect metal1 1.62 -4.23 2.16 -4.01
    kr::stack13 1.96 -4.12 0.26 0.22 0.02   ;# pad 0.02 up: 0.21 from the sense amplifier's saen pad
    kr::crect metal3 2.01 -4.12 0.38 0.40
    kr::via3 2.01 -4.12
    kr::rect metal4 1.91 -4.45 2.11 -3.70

    kr::m2lines [expr {-$::kr::H_wd}]
    kr::pin bl   metal2 0.48 -0.20 0.68 -0.10 1
    kr::pin blb  metal2 2.32 -0.20 2.52 -0.10 2
    kr::pin wen  metal3 0.10 -0.45 0.30 -0.25 3
    kr::pin d    metal4 1.91 -4.40 2.11 -4.20 4
    kr::pin vddv metal2 -0.10 -3.68 0.10 -3.48 5
    kr::pin vss  metal2 1.40 -1.81 1.60 -1.61 6
    magic::select top cell
}

# ---------------------------------------------------------------- knotrow_sense
#
# Rows from the top (write driver side) down, each a mirror image about x = 1.50:
#   saen strip       gate contacts of the four reset PMOS, drops to Metal3 saen
#   PB  PMOS 0.3     x_bl | saen | vddv | saen | x_blb                 (Xrst_xbl, Xrst_xblb)
#   R1  vddv rail    with the NWell ties of the top well
#   PC  PMOS 0.3     set_n | saen | vddv | saen | reset_n             (Xrst_set, Xrst_reset), on PB's gates
#   PA  PMOS 0.6     vddv | reset_n | set_n   ...   reset_n | set_n | vddv   (Xlatp_bl, Xlatp_blb)
#   gap              cross-coupling: each latch gate poly branches under the other side's node
#   NA1 NMOS 1.0     x_bl | reset_n | set_n   ...   reset_n | set_n | x_blb   (Xlatn_bl, Xlatn_blb),
#                    sharing the vertical gate polys with PA
#   NA2 NMOS 1.0     x_bl | bl | tail | blb | x_blb     (Xin_bl, Xin_blb), tail on the centre line
#   tail             Xtail turned 90 degrees on the centre line, gate to a second Metal3 saen line
#   R2  vss rail     with the substrate tie on the centre line
#   INV              Xinv_reset (left, on reset_n's poly) and Xinv_set (right, on set_n's poly)
#   R3  vddv rail
#   NOR P / N        q | reset | nq_mid | q_n | vddv | q | nqn_mid | set | q_n over
#                    vss | reset | q | q_n | vss | q | q_n | set | vss (Xnq_*, Xnqn_*)
#   R4  vss rail     with a substrate tie under each end
#   BUF              Xbuf_n, Xbuf_p on q_n's poly (the one asymmetric part), out on Metal2
#   R5  vddv rail
# d passes on Metal4 at x = 2.01 to its Metal3 pin at the bottom; the two saen lines are tied by
# Metal4 on the centre line.

set ::kr::H_sa 16.54

proc kr::sense {} {
    kr::gen sg13_lv_pmos 0.3 0.13 sg13_lv_pmos 0.6 0.26 sg13_lv_nmos 1.0 0.26 sg13_lv_nmos 1.0 0.2 \
        sg13_lv_nmos 0.3 0.5 sg13_lv_nmos 0.3 0.13 sg13_lv_pmos 0.6 0.13 sg13_lv_nmos 0.5 0.13 \
        sg13_lv_pmos 1.0 0.13
    kr::newcell knotrow_sense

    # --- saen strip and Metal3 saen
    kr::pc 1.245 -0.35 0.26 0.22
    kr::pc 1.755 -0.35 0.26 0.22
    kr::rect metal1 0.80 -0.46 2.20 -0.24
    kr::stack13 1.04 -0.35 0.26 0.22
    kr::stack13 1.96 -0.35 0.26 0.22
    kr::m3line -0.35

    # --- PB: input-pair drain resets, x_bl / x_blb taken down on Metal2 in the free zones
    set yb -0.80
    kr::dev Xrst_xbl  sg13_lv_pmos 0.3 0.13 1.245 $yb
    kr::dev Xrst_xblb sg13_lv_pmos 0.3 0.13 1.755 $yb h
    kr::rect metal1 0.86 -1.12 1.185 -0.72
    kr::via1 1.08 -0.97
    kr::rect metal1 1.815 -1.12 2.14 -0.72
    kr::via1 1.92 -0.97
    kr::rect metal2 0.98 -5.165 1.18 -0.82         ;# x_bl down to NA2, 0.30 from bl, 0.22 from vss
    kr::rect metal2 1.82 -5.165 2.02 -0.82         ;# x_blb
    kr::rect metal1 1.37 -1.30 1.63 -0.80          ;# vddv to R1
    # saen gates run on from PB to PC's reset devices
    kr::rect poly 1.18 -1.55 1.31 -1.12
    kr::rect poly 1.69 -1.55 1.82 -1.12

    # --- R1, with this well's ties clear of the reset devices' pSD
    kr::rail vddv -1.60 -1.30
    kr::ntie 0.415 -1.45
    kr::ntie 2.585 -1.45

    # --- PC: output resets (0.3), the same contacts as PB: set_n | saen | vddv | saen | reset_n
    set yc -1.86
    kr::dev Xrst_set   sg13_lv_pmos 0.3 0.13 1.245 $yc
    kr::dev Xrst_reset sg13_lv_pmos 0.3 0.13 1.755 $yc h
    kr::rect metal1 1.37 -1.86 1.63 -1.60

    # --- PA: latch PMOS (0.6 x 0.26), vddv outside; 0.25 below PC so that the gate ends of each row
    # keep Gat.d from the other row's diffusion
    set ya -2.56
    kr::dev Xlatp_bl  sg13_lv_pmos 0.6 0.26 0.67 $ya
    kr::dev Xlatp_blb sg13_lv_pmos 0.6 0.26 2.33 $ya h
    kr::rect metal1 0.22 -2.33 0.48 -1.60
    kr::rect metal1 2.52 -2.33 2.78 -1.60
    kr::rect metal1 0.86 -2.79 1.12 -1.78          ;# set_n: PC and PA drains
    kr::rect metal1 1.88 -2.79 2.14 -1.78          ;# reset_n
    kr::rect nwell 0 -3.24 3.00 0

    # --- cross-coupling between PA and NA1
    # latch gates: reset_n poly at 0.67 (bl side), set_n poly at 2.33, straight from PA to NA1
    kr::rect poly 0.54 -3.74 0.80 -3.02
    kr::rect poly 2.20 -3.74 2.46 -3.02
    # set_n and reset_n nodes: PA contact down, then out to NA1's outer contact (mirror images)
    kr::rect metal1 0.86 -3.77 1.12 -2.79
    kr::rect metal1 0.22 -3.77 1.12 -3.55
    kr::rect metal1 0.22 -3.96 0.48 -3.55
    kr::rect metal1 1.88 -3.77 2.14 -2.79
    kr::rect metal1 1.88 -3.77 2.78 -3.55
    kr::rect metal1 2.52 -3.96 2.78 -3.55
    # reset_n poly branches right under set_n to a contact on reset_n (upper level) ...
    kr::rect poly 0.80 -3.305 1.72 -3.175
    kr::pc 1.87 -3.24
    kr::rect metal1 1.74 -3.37 2.14 -3.11
    # ... and set_n poly branches left under reset_n to a contact on set_n, 0.40 lower: the one
    # unavoidable asymmetry of a cross-coupled pair (equal lengths, different heights)
    kr::rect poly 1.28 -3.705 2.20 -3.575
    kr::pc 1.13 -3.64
    kr::rect metal1 0.86 -3.77 1.26 -3.51

    # --- NA1: latch NMOS (1.0 x 0.26), x_bl / x_blb inside, over the input pair's drains
    set yn1 -4.39
    kr::dev Xlatn_bl  sg13_lv_nmos 1.0 0.26 0.67 $yn1
    kr::dev Xlatn_blb sg13_lv_nmos 1.0 0.26 2.33 $yn1 h
    # gate polys go on down (0.13 wide, 0.10 clear of NA2) to the inverters
    kr::rect poly 0.54 -8.24 0.67 -5.04
    kr::rect poly 2.33 -8.24 2.46 -5.04
    # x_bl: NA1 to NA2 drain, Via1 to the Metal2 from PB
    kr::rect metal1 0.86 -5.23 1.185 -4.82
    kr::via1 1.08 -5.02
    kr::rect metal1 1.815 -5.23 2.14 -4.82
    kr::via1 1.92 -5.02

    # --- NA2: input pair (1.0 x 0.2), tail node on the centre line
    set yn2 -5.66
    kr::dev Xin_bl  sg13_lv_nmos 1.0 0.2 1.21 $yn2
    kr::dev Xin_blb sg13_lv_nmos 1.0 0.2 1.79 $yn2 h
    # gates below to contacts, straps to the bitline lines (mirror images, equal length)
    kr::pc 1.08 -6.4 0.26 0.22
    kr::rect metal1 0.435 -6.51 1.21 -6.29
    kr::via1 0.58 -6.4
    kr::pc 1.92 -6.4 0.26 0.22
    kr::rect metal1 1.79 -6.51 2.565 -6.29
    kr::via1 2.42 -6.4

    # --- tail, turned so that its diffusion runs down the centre line
    set yt -6.99
    kr::dev Xtail sg13_lv_nmos 0.3 0.5 1.50 $yt 90
    kr::rect metal1 1.40 -6.68 1.60 -6.09          ;# tail node up to the pair
    kr::rect poly 0.86 -7.14 2.14 -6.84
    kr::pc 1.01 -6.99
    kr::pc 1.99 -6.99
    kr::stack13 1.01 -6.99
    kr::stack13 1.99 -6.99
    kr::m3line -6.99
    kr::rect metal1 1.42 -7.84 1.58 -7.3          ;# tail source to R2

    # --- R2 and the substrate tie on the centre line (0.50 x 0.45: pSD.k)
    kr::rail vss -8.24 -7.84
    kr::ptie 1.50 -8.06 0.50 0.45

    # --- inverters on the latch gate polys
    set yi -8.5
    kr::dev Xinv_reset_n sg13_lv_nmos 0.3 0.13 0.605 $yi
    kr::dev Xinv_set_n   sg13_lv_nmos 0.3 0.13 2.395 $yi h
    set yip -9.6
    kr::dev Xinv_reset_p sg13_lv_pmos 0.6 0.13 0.605 $yip
    kr::dev Xinv_set_p   sg13_lv_pmos 0.6 0.13 2.395 $yip h
    kr::rect poly 0.54 -9.34 0.67 -8.14
    kr::rect poly 2.33 -9.34 2.46 -8.14
    kr::rect metal1 0.22 -8.5 0.48 -8.24          ;# sources to R2
    kr::rect metal1 2.52 -8.5 2.78 -8.24
    kr::rect metal1 0.73 -10.55 0.99 -8.42         ;# reset: drains, down to the NOR gate contact
    kr::rect metal1 2.01 -10.55 2.27 -8.42         ;# set
    kr::rect metal1 0.22 -10.73 0.48 -9.37         ;# PMOS sources to R3
    kr::rect metal1 2.52 -10.73 2.78 -9.37
    kr::pc 0.76 -10.42 0.16 0.26
    kr::rect metal1 0.68 -10.55 0.99 -10.29
    kr::pc 2.24 -10.42 0.16 0.26
    kr::rect metal1 2.01 -10.55 2.32 -10.29
    # NWell tie of this well between the inverters, to R3
    kr::ntie 1.50 -9.6
    kr::rect metal1 1.42 -10.73 1.58 -9.47
    kr::rect nwell 0 -12.06 3.00 -8.98

    # --- R3
    kr::rail vddv -11.03 -10.73

    # --- NOR SR latch: P chain over N chain on shared vertical gates
    set ypn -11.44
    kr::dev Xnq_pb  sg13_lv_pmos 0.6 0.13 0.735 $ypn
    kr::dev Xnq_pa  sg13_lv_pmos 0.6 0.13 1.245 $ypn
    kr::dev Xnqn_pa sg13_lv_pmos 0.6 0.13 1.755 $ypn h
    kr::dev Xnqn_pb sg13_lv_pmos 0.6 0.13 2.265 $ypn h
    set ynn -12.77
    kr::dev Xnq_na  sg13_lv_nmos 0.3 0.13 0.735 $ynn
    kr::dev Xnq_nb  sg13_lv_nmos 0.3 0.13 1.245 $ynn
    kr::dev Xnqn_nb sg13_lv_nmos 0.3 0.13 1.755 $ynn h
    kr::dev Xnqn_na sg13_lv_nmos 0.3 0.13 2.265 $ynn h
    kr::rect poly 0.67 -10.99 0.80 -10.42           ;# reset, set gates up to their contacts
    kr::rect poly 2.20 -10.99 2.33 -10.42
    foreach xg {0.735 1.245 1.755 2.265} {
        kr::rect poly [expr {$xg - 0.065}] -12.64 [expr {$xg + 0.065}] -11.84
    }
    kr::rect metal1 1.37 -11.21 1.63 -11.03        ;# vddv to R3
    # q: P drain (0.48) and N drain (0.99), contact on q's gate at 1.755 (upper level)
    kr::rect metal1 0.35 -12.07 0.61 -11.67
    kr::rect metal1 0.35 -12.07 1.835 -11.91
    kr::pc 1.755 -11.99 0.16 0.26
    kr::rect metal1 0.80 -12.85 0.96 -11.99   ;# into the contact's Metal1, no neck
    # q_n: P drain (2.52) and N drain (2.01), contact on q_n's gate at 1.245, 0.40 lower
    kr::rect metal1 2.39 -12.46 2.65 -11.67
    kr::rect metal1 1.165 -12.46 2.65 -12.30
    kr::pc 1.245 -12.38 0.16 0.26
    kr::rect metal1 1.88 -12.69 2.14 -12.38
    kr::rect metal1 0.35 -13.03 0.61 -12.77        ;# N sources to R4
    kr::rect metal1 1.37 -13.03 1.63 -12.77
    kr::rect metal1 2.39 -13.03 2.65 -12.77

    # --- R4, with its own substrate ties for the NOR and buffer NMOS (R2's is 4.7 um away): mirror images
    # under the rail's ends, 0.40 x 0.50 Activ (pSD.k with its 0.03 border), pSD 0.32 below the NOR gate
    # ends and 0.21 from the buffer's diffusion (pSD.d 0.18, Act.b 0.21), 0.40 above the buffer's NWell
    kr::rail vss -13.43 -13.03
    foreach xt {0.40 2.60} {
        kr::ptie $xt -13.70 0.40 0.50
        kr::rect metal1 [expr {$xt - 0.13}] -13.83 [expr {$xt + 0.13}] -13.43
    }

    # --- output buffer on q_n's poly
    set ybn -13.79
    set ybp -15.16
    kr::dev Xbuf_n sg13_lv_nmos 0.5 0.13 1.245 $ybn
    kr::dev Xbuf_p sg13_lv_pmos 1.0 0.13 1.245 $ybp
    kr::rect poly 1.18 -13.39 1.31 -13.07
    kr::rect poly 1.18 -14.5 1.31 -14.2
    kr::rect metal1 1.37 -13.79 1.63 -13.43        ;# source to R4
    kr::rect metal1 0.86 -14.73 1.12 -13.61        ;# out
    kr::via1 0.99 -14.36
    kr::crect metal2 0.99 -14.36 0.34 0.44
    kr::rect metal1 1.37 -15.77 1.63 -15.16        ;# source to R5
    kr::rect nwell 0 -16.41 3.00 -14.35

    # --- R5 with the NWell tie clear of the buffer's pSD
    kr::rail vddv -16.17 -15.77
    kr::ntie 2.585 -15.97

    # --- saen lines tied on Metal4; d through on Metal4 to its Metal3 pin
    kr::rect metal4 1.40 -7.14 1.60 -0.20
    kr::via3 1.50 -0.35
    kr::via3 1.50 -6.99
    kr::rect metal4 1.91 -15.19 2.11 0
    kr::via3 2.01 -15.04
    kr::crect metal3 2.01 -15.04 0.38 0.40

    # bl and blb end 0.05 past their input vias (M2.c1): no stub below the pair
    kr::m2lines [expr {-$::kr::H_sa}] -6.545
    kr::pin bl   metal2 0.48 -0.20 0.68 -0.10 1
    kr::pin blb  metal2 2.32 -0.20 2.52 -0.10 2
    kr::pin saen metal3 0.10 -0.45 0.30 -0.25 3
    kr::pin out  metal2 0.89 -14.46 1.09 -14.26 4
    kr::pin vddv metal2 -0.10 -1.50 0.10 -1.40 5
    kr::pin vss  metal2 1.40 -8.14 1.60 -7.94 6
    magic::select top cell
}

# ---------------------------------------------------------------- knotrow_periphery
#
# The three blocks stacked below the array edge: precharge (next to the cells), write driver, sense
# amplifier. (x0, y0) is the periphery's top-left corner, placed at the array's bottom edge (y0 = 0).
# Ports are labelled on small patches painted wholly inside the children's wires, as a label over a
# child's metal alone is lost.

# The periphery's ports, in port order: name, layer and a patch wholly inside the children's wire, relative to
# the periphery's top-left corner (x0, y0) = (0, 0); the column's top cell labels the same patches.
proc kr::periphery_pins {{x0 0.0} {y0 0.0}} {
    set yw [expr {$y0 - $::kr::H_pre}]
    set ys [expr {$y0 - $::kr::H_pre - $::kr::H_wd}]
    set p {}
    # name layer x1 y1 x2 y2 (patch inside the child's wire), in port order
    lappend p bl   metal2 0.50 -0.20 0.66 -0.10
    lappend p blb  metal2 2.34 -0.20 2.50 -0.10
    lappend p preb metal3 0.10 -2.65 0.30 -2.47
    lappend p eqb  metal3 0.10 -0.64 0.30 -0.46
    lappend p wen  metal3 0.10 [expr {$yw - 0.44 - $y0}] 0.30 [expr {$yw - 0.26 - $y0}]
    lappend p d    metal3 1.92 [expr {$ys - 15.13 - $y0}] 2.10 [expr {$ys - 14.95 - $y0}]
    lappend p saen metal3 0.10 [expr {$ys - 0.44 - $y0}] 0.30 [expr {$ys - 0.26 - $y0}]
    lappend p out  metal2 0.90 [expr {$ys - 14.45 - $y0}] 1.08 [expr {$ys - 14.27 - $y0}]
    lappend p vddv metal2 -0.09 -1.20 0.09 -1.00
    lappend p vss  metal2 1.41 -1.20 1.59 -1.00
    return $p
}

proc kr::periphery {{x0 0.0} {y0 0.0}} {
    kr::precharge
    kr::writedrv
    kr::sense
    kr::newcell knotrow_periphery
    set y $y0
    foreach {inst cell h} [list XPRE knotrow_precharge $::kr::H_pre XWD knotrow_writedrv $::kr::H_wd \
                               XSA knotrow_sense $::kr::H_sa] {
        kr::box 0 0 0 0
        set i [magic::getcell $cell child 0 0 parent [format %.3fum $x0] [format %.3fum $y]]
        magic::select cell $i
        magic::identify $inst
        magic::select clear
        set ${inst}_y $y
        set y [expr {$y - $h}]
    }
    set p [kr::periphery_pins $x0 $y0]
    set n 1
    foreach {name layer x1 y1 x2 y2} $p {
        set x1 [expr {$x1 + $x0}]; set x2 [expr {$x2 + $x0}]
        set y1 [expr {$y1 + $y0}]; set y2 [expr {$y2 + $y0}]
        kr::rect $layer $x1 $y1 $x2 $y2
        kr::pin $name $layer $x1 $y1 $x2 $y2 $n
        incr n
    }
    magic::select top cell
}

# ==============================================================================================================
# Part 3: the column
# ==============================================================================================================
# layout/knotrow_array.tcl sources this file for its procedures and draws nothing here
if {[info exists ::krc_procs_only]} { return }
set root [pwd]
set out $root/build/layout
file mkdir $out
# load would re-read a stale .mag of the same name
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
cd $out
if {[catch {
    krc::bitcell_make
    krc::dummycell_make
    krc::strip_make
    kr::periphery 0 0

    cellname create knotrow_column
    load knotrow_column
    box 0 0 0 0
    foreach {inst cell} {XCELLS knotrow_strip XPERI knotrow_periphery} {
        select cell [getcell $cell child 0 0 parent 0 0]
        identify $inst
        select clear
    }
    # Ports in the schematic's order (cells/knotrow_column.spice), each label on a patch of the child's own
    # metal painted wholly inside the child's wire; bl and blb labelled too, so the extracted netlist keeps them.
    set pins {}
    for {set r 0} {$r < 16} {incr r} {
        set y [krc::wly $r]
        lappend pins wl_$r metal3 0.10 [expr {$y - 0.10}] 0.30 [expr {$y + 0.10}]
    }
    foreach {name layer x1 y1 x2 y2} [kr::periphery_pins 0 0] { set peri($name) [list $layer $x1 $y1 $x2 $y2] }
    foreach name {preb eqb wen d saen out vddv vss} { lappend pins $name {*}$peri($name) }
    set n 1
    foreach {name layer x1 y1 x2 y2} $pins {
        kr::rect $layer $x1 $y1 $x2 $y2
        kr::pin $name $layer $x1 $y1 $x2 $y2 $n
        incr n
    }
    foreach name {bl blb} {
        lassign $peri($name) layer x1 y1 x2 y2
        kr::rect $layer $x1 $y1 $x2 $y2
        kr::box $x1 $y1 $x2 $y2
        label $name c $layer
    }
    writeall force
    gds write $out/knotrow_column.gds
} err]} {
    puts stderr "knotrow_column.tcl: $err\n$::errorInfo"
    cd $root
    quit -noprompt
    exit 1
}
cd $root
quit -noprompt
