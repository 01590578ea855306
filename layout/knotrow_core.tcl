# knotrow_core.tcl: draws the knotrow core in Magic (IHP SG13G2): the drawn decoder and array, the sense timer and the
# control buffers (the kit's sg13g2 cells), their wires, straps and pins; writes build/layout/knotrow_core.gds.
# Run from the project's root after the array's and decoder's scripts (make layout), whose .mag files it loads.

namespace eval kc {
    variable genopts {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    variable devs [dict create]
    # origin of the shapes being drawn
    variable ox 0.0
    variable oy 0.0
    # the buffer row right of the array: cell origins from x = 54.60, vss rail at y = -13.50, vddv rail 3.78 above
    # (between the periphery's Metal3 controls above and the Metal5 data buses below, so no via stack meets them)
    variable xrow 54.60
    variable yrow -13.50
    variable hrow 3.78
    # vss and vddv Metal2 straps in the gap between the array (x = 51.10) and the row's wells (54.36)
    variable vss_x1 51.60
    variable vss_x2 52.40
    variable vdd_x1 52.80
    variable vdd_x2 53.60
    # the core's bottom edge, and the input buses (Metal3) under the array, one a net that fans out
    variable ybot -27.80
    variable ybus [dict create wl_en -25.20 saen -25.70 preb -26.20 eqb -26.70 wd -27.20]
    # vddv rail (Metal4) over the top dummy row, vss rail (Metal4) under the periphery
    variable top_y1 44.80
    variable top_y2 46.80
    variable bot_y1 -24.80
    variable bot_y2 -24.00
}

proc kc::um {v} { return [format %.3fum $v] }

proc kc::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    box [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
    paint $layer
}

proc kc::crect {layer x y w h} {
    kc::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias painted 0.20 square: Magic's output draws the 0.19 cut only where 0.005 is left around it
proc kc::via {n x y} { kc::crect via$n $x $y 0.20 0.20 }

# a stack from Metal1 at (x, y) up to metal<top>, pads 0.30 x 0.50 (M2.d, M3.d areas, end caps along y)
proc kc::stack {x y top {m1h 0.36}} {
    kc::crect metal1 $x $y 0.26 $m1h
    for {set n 1} {$n < $top} {incr n} {
        kc::via $n $x $y
        kc::crect metal[expr {$n + 1}] $x $y 0.30 0.50
    }
}

proc kc::pc {x y} {
    kc::crect poly $x $y 0.30 0.30
    kc::crect pc $x $y 0.16 0.16
    kc::crect metal1 $x $y 0.26 0.36
}

# generator devices are made before the cell that uses them is loaded (making one disturbs the edit cell)
proc kc::gen {args} {
    variable genopts
    variable devs
    foreach {type w l} $args {
        dict set devs "$type $w $l" [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 {*}$genopts]
    }
}

proc kc::place {name cell x y} {
    variable ox
    variable oy
    box 0 0 0 0
    set inst [getcell $cell child 0 0 parent [um [expr {$ox + $x}]] [um [expr {$oy + $y}]]]
    select cell $inst
    identify $name
    select clear
}

proc kc::dev {name type w l x y} {
    variable devs
    kc::place $name [dict get $devs "$type $w $l"] $x $y
}

# ----------------------------------------------------------------------------------------------------------------
# The sense timer (cells/knotrow_sense_timer.spice) as one row of the kit's height: the NAND4 of saen, wl_en, pre
# and eq and its inverter from the generators, then the kit's and2_1. Local frame: vss rail at y = 0, vddv at 3.78,
# NWell 1.75 to 4.17 as the kit's cells', whose ties under the rails tie it. Gates at a 0.51 pitch share diffusion:
# NMOS vss | eq | st_3 | pre | st_2 | saen | st_1 | wl_en | d1, PMOS d1 | vddv | d1 | vddv | d1 over them. Each gate's
# contact sits at y = 1.70 between the rows, a Metal2 drop from it to the core's input bus below.
# ----------------------------------------------------------------------------------------------------------------
set kc::timer_gates {eqb 0.80 preb 1.31 saen 1.82 wl_en 2.33}
set kc::timer_and 5.00
set kc::timer_w 7.40

proc kc::sense_timer {} {
    set yn 0.80
    set yp 2.95
    set gates {0.80 1.31 1.82 2.33}
    set names {Xst_n4 Xst_n3 Xst_n2 Xst_n1}
    set pnames {Xst_p4 Xst_p3 Xst_p2 Xst_p1}
    foreach g $gates n $names p $pnames {
        kc::dev $n sg13_lv_nmos 0.84 0.13 $g $yn
        kc::dev $p sg13_lv_pmos 0.42 0.13 $g $yp
        # common gate from the NMOS poly end (1.40) to the PMOS's (2.56), contact between the rows
        kc::rect poly [expr {$g - 0.065}] 1.38 [expr {$g + 0.065}] 2.58
        kc::pc $g 1.70
        kc::via 1 $g 1.70
    }
    set c {0.545 1.055 1.565 2.075 2.585}
    # rails, the kit's 0.44
    kc::rect metal1 0 -0.22 $kc::timer_and 0.22
    kc::rect metal1 0 3.56 $kc::timer_and 4.00
    # vss from the stack's end; st_1..st_3 are shared contacts only
    kc::rect metal1 0.415 0.0 0.675 1.15
    # PMOS: vddv contacts up to the rail, d1 contacts onto a Metal2 strap
    foreach x [list [lindex $c 1] [lindex $c 3]] { kc::rect metal1 [expr {$x - 0.13}] 2.81 [expr {$x + 0.13}] 3.60 }
    foreach x [list [lindex $c 0] [lindex $c 2] [lindex $c 4]] {
        kc::crect metal1 $x $yp 0.26 0.36
        kc::via 1 $x $yp
    }
    # d1 of the NMOS stack (its right contact) up a Metal1 riser right of the last gate contact, to the PMOS d1 and
    # the inverter's gate
    kc::rect metal1 2.455 0.72 3.08 0.88
    kc::rect metal1 2.92 0.72 3.08 3.13
    kc::rect metal1 2.715 2.87 3.08 3.03
    kc::rect metal2 0.395 [expr {$yp - 0.10}] 2.735 [expr {$yp + 0.10}]

    # inverter (d1 -> dly): NMOS 0.74, PMOS 1.12 on one gate at 3.80, its contact jogged left to 3.50 so that the
    # output riser on the right keeps M1.b
    set xi 3.80
    kc::dev Xout_n sg13_lv_nmos 0.74 0.13 $xi 0.80
    kc::dev Xout_p sg13_lv_pmos 1.12 0.13 $xi 2.75
    kc::rect poly [expr {$xi - 0.065}] 1.33 [expr {$xi + 0.065}] 2.03
    kc::rect poly 3.35 1.55 [expr {$xi + 0.065}] 1.85
    kc::pc 3.50 1.70
    kc::rect metal1 3.08 1.62 3.50 1.78
    kc::rect metal1 3.415 0.0 3.675 1.10
    kc::rect metal1 3.415 2.26 3.675 3.60
    kc::rect metal1 4.025 0.50 4.185 3.24
    # dly to the and2's A on a Metal2 jumper
    kc::via 1 4.055 0.80
    kc::rect metal2 3.905 0.70 [expr {$kc::timer_and + 0.59}] 0.90
    kc::via 1 [expr {$kc::timer_and + 0.44}] 0.80
    kc::rect nwell -0.24 1.75 [expr {$kc::timer_and + 0.10}] 4.17
    kc::place Xand sg13g2_and2_1 $kc::timer_and 0
    # and2's B (saen): its via, from which the core drops to the saen bus
    kc::via 1 [expr {$kc::timer_and + 0.975}] 1.65
}

# ----------------------------------------------------------------------------------------------------------------
# The core
# ----------------------------------------------------------------------------------------------------------------
# Metal2 from a via at (x, ytop) down to y, 0.20 wide, 0.05 past the via (end cap)
proc kc::drop {x ytop y} { kc::rect metal2 [expr {$x - 0.10}] [expr {$y - 0.05}] [expr {$x + 0.10}] [expr {$ytop + 0.15}] }

# a Metal2 drop onto an input bus, with its via2
proc kc::tap {x ytop net} {
    set yb [dict get $kc::ybus $net]
    kc::drop $x $ytop [expr {$yb - 0.10}]
    kc::via 2 $x $yb
}

# a Metal1 rail of the array at the right edge (x = 51.00, half height h at y) carried to its strap
proc kc::rail_out {net y h} {
    if {$net eq "vss"} { set xv [expr {($kc::vss_x1 + $kc::vss_x2) / 2.0}] } else { set xv [expr {($kc::vdd_x1 + $kc::vdd_x2) / 2.0}] }
    kc::rect metal1 50.95 [expr {$y - $h}] [expr {$xv + 0.15}] [expr {$y + $h}]
    kc::crect metal1 $xv $y 0.30 0.30
    kc::via 1 $xv $y
}

proc kc::pin {name layer x1 y1 x2 y2 n} {
    kc::rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $n
}

proc kc::core {} {
    variable xrow
    variable yrow
    variable ybot
    variable ybus
    set ::kc::ox 0.0
    set ::kc::oy 0.0
    # the blocks in the array's frame: the decoder's right edge on the left dummy column's, so each wordline and the
    # strip's rails run straight on
    kc::place XDEC knotrow_decoder 0 0
    kc::place XARR knotrow_array 0 0

    # --- the buffer row: timer, saen buf_8, preb buf_4, eqb and wen buf_1, wd buf_2, wdb inv_2, abutted
    set x $xrow
    set cells {}
    foreach {name cell w} [list XTSAE knotrow_sense_timer $kc::timer_w XBSAE sg13g2_buf_8 6.24 XBPRE sg13g2_buf_4 3.84 \
                              XBEQ sg13g2_buf_1 1.92 XBWEN sg13g2_buf_1 1.92 XBWD sg13g2_buf_2 2.40 XBWDB sg13g2_inv_2 1.92] {
        kc::place $name $cell $x $yrow
        dict set cells $name $x
        set x [expr {$x + $w}]
    }
    set xt [dict get $cells XTSAE]
    set xand [expr {$xt + $kc::timer_and}]
    set xs8 [dict get $cells XBSAE]
    set xb4 [dict get $cells XBPRE]
    set xeq [dict get $cells XBEQ]
    set xwen [dict get $cells XBWEN]
    set xwd [dict get $cells XBWD]
    set xwdb [dict get $cells XBWDB]

    # the timer's output (and2 X) to the buf_8's A on a Metal2 jumper over the abutment
    set yj [expr {$yrow + 2.60}]
    kc::via 1 [expr {$xand + 2.025}] $yj
    kc::via 1 [expr {$xs8 + 1.04}] [expr {$yrow + 1.68}]
    kc::rect metal2 [expr {$xand + 1.875}] [expr {$yj - 0.10}] [expr {$xs8 + 1.14}] [expr {$yj + 0.10}]
    kc::rect metal2 [expr {$xs8 + 0.94}] [expr {$yrow + 1.53}] [expr {$xs8 + 1.14}] [expr {$yj + 0.10}]

    # --- outputs: a stack on each driver's output pin to Metal4, a Metal4 riser to its control's height, and the
    # control's own layer into the array's line at its right end (x = 51.00). Metal3 for preb, eqb, wen, saen (the
    # column's lines), Metal5 for wd, wdb (the array's buses); 0.30 risers.
    foreach {net xo yo layer yl} [list \
            saen_d [expr {$xs8 + 5.39}] [expr {$yrow + 2.40}] 3 -7.70 \
            preb_d [expr {$xb4 + 0.875}] [expr {$yrow + 2.40}] 3 -2.56 \
            eqb_d [expr {$xeq + 1.45}] [expr {$yrow + 2.60}] 3 -0.55 \
            wen_d [expr {$xwen + 1.45}] [expr {$yrow + 2.60}] 3 -3.25 \
            wd_d [expr {$xwd + 1.105}] [expr {$yrow + 1.00}] 5 -19.35 \
            wdb_d [expr {$xwdb + 1.23}] [expr {$yrow + 1.685}] 5 -20.15] {
        # inv_2's Y is 0.33 tall where the via fits: the pad no taller (a 0.015 step broke M1.b)
        kc::stack $xo $yo 4 [expr {$net eq "wdb_d" ? 0.33 : 0.36}]
        kc::rect metal4 [expr {$xo - 0.15}] [expr {min($yo, $yl) - 0.25}] [expr {$xo + 0.15}] [expr {max($yo, $yl) + 0.25}]
        if {$layer == 3} {
            kc::via 3 $xo $yl
            # saen's line stops at column 15 (x = 48.00; the dummy column has no sense amplifier): across the dummy
            set x0 [expr {$net eq "saen_d" ? 47.90 : 50.90}]
            kc::rect metal3 $x0 [expr {$yl - 0.10}] [expr {$xo + 0.15}] [expr {$yl + 0.10}]
        } else {
            kc::via 4 $xo $yl
            kc::rect metal5 50.90 [expr {$yl - 0.20}] [expr {$xo + 0.20}] [expr {$yl + 0.20}]
        }
    }

    # --- inputs: a Metal2 drop from each gate's via to its bus; one drop of each net on to the bottom edge, its pin
    set ygate [expr {$yrow + 1.70}]
    foreach {net g} $kc::timer_gates { kc::tap [expr {$xt + $g}] $ygate $net }
    kc::tap [expr {$xand + 0.975}] [expr {$yrow + 1.65}] saen
    foreach {net xa ya} [list preb [expr {$xb4 + 2.925}] 1.68 eqb [expr {$xeq + 0.48}] 2.095 \
                             wen [expr {$xwen + 0.48}] 2.095 wd [expr {$xwd + 1.95}] 1.68 wdb [expr {$xwdb + 0.445}] 1.685] {
        kc::via 1 $xa [expr {$yrow + $ya}]
        set inx($net) $xa
        set iny($net) [expr {$yrow + $ya}]
    }
    kc::tap $inx(preb) $iny(preb) preb
    kc::tap $inx(eqb) $iny(eqb) eqb
    kc::tap $inx(wd) $iny(wd) wd
    kc::tap $inx(wdb) $iny(wdb) wd
    kc::drop $inx(wen) $iny(wen) $ybot
    # the buses: each from its leftmost drop to its rightmost (wl_en from the decoder's input)
    set xdec_wl_en -19.40
    set span [dict create wl_en [list $xdec_wl_en [expr {$xt + 2.33}]] saen [list [expr {$xt + 1.82}] [expr {$xand + 0.975}]] \
        preb [list [expr {$xt + 1.31}] $inx(preb)] eqb [list [expr {$xt + 0.80}] $inx(eqb)] wd [list $inx(wd) $inx(wdb)]]
    dict for {net xs} $span {
        set yb [dict get $ybus $net]
        kc::rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$yb - 0.10}] [expr {[lindex $xs 1] + 0.15}] [expr {$yb + 0.10}]
    }
    # pins' drops to the bottom edge: the bus nets from their rightmost drop (the other drops end at their bus)
    foreach {net x} [list saen [expr {$xand + 0.975}] preb $inx(preb) eqb $inx(eqb) wd $inx(wdb)] {
        kc::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [dict get $ybus $net]
    }
    # the decoder's inputs from its bottom edge (y = -20.60) down to the core's; wl_en onto its bus
    set xin {}
    for {set n 0} {$n < 9} {incr n} { lappend xin [expr {-38.40 + 8.20 + 0.41 * $n}] }
    lassign $xin x_a0 x_a1 x_a2 x_a3 x_b0 x_b1 x_en x_b2 x_b3
    set decin [list addr_a_0 $x_a0 addr_a_1 $x_a1 addr_a_2 $x_a2 addr_a_3 $x_a3 addr_b_0 $x_b0 addr_b_1 $x_b1 \
                   addr_b_2 $x_b2 addr_b_3 $x_b3 en_b $x_en wl_en $xdec_wl_en wl_keep -3.50]
    foreach {net x} $decin {
        kc::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] -20.50
        set pinx($net) $x
    }
    kc::via 2 $xdec_wl_en [dict get $ybus wl_en]
    # the sense outputs from each column's out pad (x = 3c + 0.99, y = -21.71) down to the bottom edge
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {3.0 * $c + 0.99}]
        kc::rect metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] -21.60
    }

    # --- supplies. vddv: a Metal4 rail 2.0 wide over the top dummy row (the header's side; its vdd NWell stays 1.80
    # from the array's at y = 44.59, F6), two via2 / via3 cuts onto every column's vddv strap (x = 3c, c = -1..17),
    # and onto the decoder's Metal4 vddv strap, which it overlaps. vss: a Metal4 rail under the periphery with a stack
    # onto every column's vss strap (x = 3c + 1.50). Both reach the right-hand straps, which take every Metal1 rail of
    # the array's right edge (strip and periphery) and the buffer row's: vddv enters each column at every rail's height
    # as well as from the top (F10)
    kc::rect metal4 -38.40 $kc::top_y1 $kc::vdd_x2 $kc::top_y2
    kc::rect metal4 -19.00 44.00 -16.80 $kc::top_y1
    set xvdd [expr {($kc::vdd_x1 + $kc::vdd_x2) / 2.0}]
    set xvss [expr {($kc::vss_x1 + $kc::vss_x2) / 2.0}]
    set straps {}
    for {set c -1} {$c <= 17} {incr c} { lappend straps [expr {3.0 * $c}] }
    foreach x [concat $straps $xvdd] {
        set w [expr {$x == $xvdd ? ($kc::vdd_x2 - $kc::vdd_x1) : 0.20}]
        kc::rect metal2 [expr {$x - $w / 2.0}] 44.20 [expr {$x + $w / 2.0}] 45.65
        kc::rect metal3 [expr {$x - 0.15}] 44.80 [expr {$x + 0.15}] 45.65
        foreach y {45.0 45.45} {
            kc::via 2 $x $y
            kc::via 3 $x $y
        }
    }
    kc::rect metal4 -3.00 $kc::bot_y1 $kc::vss_x2 $kc::bot_y2
    set yv [expr {($kc::bot_y1 + $kc::bot_y2) / 2.0}]
    for {set c -1} {$c <= 16} {incr c} {
        set x [expr {3.0 * $c + 1.50}]
        kc::rect metal2 [expr {$x - 0.10}] [expr {$yv - 0.15}] [expr {$x + 0.10}] -23.80
        kc::crect metal3 $x $yv 0.30 0.50
        kc::via 2 $x $yv
        kc::via 3 $x $yv
    }
    kc::rect metal2 $kc::vss_x1 [expr {$yv - 0.15}] $kc::vss_x2 44.35
    kc::rect metal2 $kc::vdd_x1 -23.60 $kc::vdd_x2 44.35
    kc::crect metal3 $xvss $yv 0.30 0.50
    kc::via 2 $xvss $yv
    kc::via 3 $xvss $yv
    # the array's right-edge rails: strip (vss at 3.40 + 4.80k, vddv at 1.00 + 4.80k) and periphery
    for {set k 0} {$k <= 8} {incr k} { kc::rail_out vss [expr {3.40 + 4.80 * $k}] 0.08 }
    for {set k 0} {$k <= 9} {incr k} { kc::rail_out vddv [expr {1.00 + 4.80 * $k}] 0.08 }
    foreach {net y h} {vddv -2.00 0.20 vddv -6.48 0.20 vddv -8.80 0.15 vddv -18.23 0.15 vddv -23.32 0.20 \
                           vss -4.61 0.21 vss -15.39 0.20 vss -20.58 0.20} { kc::rail_out $net $y $h }
    # the buffer row's rails to the straps
    kc::rect metal1 [expr {$xvss - 0.15}] [expr {$yrow - 0.22}] $xrow [expr {$yrow + 0.22}]
    kc::via 1 $xvss $yrow
    set ytop [expr {$yrow + $kc::hrow}]
    kc::rect metal1 [expr {$xvdd - 0.15}] [expr {$ytop - 0.22}] $xrow [expr {$ytop + 0.22}]
    kc::via 1 $xvdd $ytop

    # --- ports in the schematic's order (cells/knotrow_core.spice), each on a patch of its own wire in this cell:
    # the inputs and sense outputs at the bottom edge, vddv on the top rail's middle, vss on the bottom rail
    set pins {}
    foreach net {preb eqb wen wd saen} {
        if {$net eq "wen"} { set x $inx(wen) } elseif {$net eq "wd"} { set x $inx(wdb) } elseif {$net eq "saen"} {
            set x [expr {$xand + 0.975}] } else { set x $inx($net) }
        lappend pins $net metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$ybot + 0.30}]
    }
    foreach net {wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep} {
        set x $pinx($net)
        lappend pins $net metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$ybot + 0.30}]
    }
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {3.0 * $c + 0.99}]
        lappend pins sa_out_$c metal2 [expr {$x - 0.10}] $ybot [expr {$x + 0.10}] [expr {$ybot + 0.30}]
    }
    lappend pins vddv metal4 7.40 45.70 7.60 45.90
    lappend pins vss metal4 24.40 -24.50 24.60 -24.30
    set n 1
    foreach {name layer x1 y1 x2 y2} $pins {
        kc::pin $name $layer $x1 $y1 $x2 $y2 $n
        incr n
    }
}

set root [pwd]
set out $root/build/layout
cd $out
if {[catch {
    foreach f {knotrow_core knotrow_sense_timer} { file delete -force $out/$f.mag }
    # the kit's cells as they are in its GDS (readonly: written back unchanged)
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    # the blocks and their generator cells from disk first, so that no cell made here takes one of their names
    load knotrow_array
    load knotrow_decoder
    kc::gen sg13_lv_nmos 0.84 0.13 sg13_lv_pmos 0.42 0.13 sg13_lv_nmos 0.74 0.13 sg13_lv_pmos 1.12 0.13
    cellname create knotrow_sense_timer
    load knotrow_sense_timer
    kc::sense_timer
    cellname create knotrow_core
    load knotrow_core
    kc::core
    # GDS only: the kit's cells have no .mag here, and writing the loaded blocks again would not keep their grid
    gds write $out/knotrow_core.gds
} err]} {
    puts stderr "knotrow_core.tcl: $err\n$::errorInfo"
    cd $root
    quit -noprompt
    exit 1
}
cd $root
quit -noprompt
