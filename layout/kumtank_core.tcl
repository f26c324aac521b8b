# kumtank_core layout: the cross-coupled pairs of the Kumtank VCO.
#
# Draws cells/kumtank_core.sp (kumtank_core: tp tn sp sn vdd vss vbp) from
# the kit's device generators (MIMs, poly resistors) and plain paint (the
# interdigitated pairs, which no generator draws), and writes
# build/layout/kumtank_core.gds. Run from the project's root:
#   mkdir -p build/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/kumtank_core.tcl
# With KC_DRC=1 in the environment it also prints Magic's full DRC count.
#
# Floorplan (um; y up), one row of blocks along x, the whole cell
# mirror-symmetric about y = 0 in what carries the tank (tp above the axis,
# tn below):
#   Csn | nfet pair | bias | coupling MIMs | pfet pair | Csp
# - Csn, Csp (source-node MIMs) at the two ends on the axis; their top
#   plates (sn, sp) are reached by a met4 plate over each pair's source band
#   (met2 + met3 + met4 stacked over the diffusion), wide and short.
# - Each pair is one row of fingers, common-centroid A B B A ... (A = the
#   device whose drain is tp, B = tn): a strip between an A and a B finger is
#   a source, a strip between two like fingers is that device's drain. The
#   nfet row ends on A, the pfet row on B, so the one extra (edge) drain
#   strip of each row sits on tp in one and on tn in the other.
#   Drains of A leave upwards, of B downwards (met1 stubs); gates of A are
#   contacted below the row, of B above it (like pads joined in poly). So
#   above each row run the tp wires, below it the tn wires, on met2: in the
#   nfet row one line each (A drains with B gates on tp; B drains with A
#   gates on tn: the cross-coupling is in the row), in the pfet row a gate
#   line (gp2 above, gp1 below) and a drain line outside it.
#   A dummy finger on its own diffusion at each end, gate, drain and source
#   on the rail (vss, vdd), so LVS drops it. A tap ring round each row (p+
#   on vss, n+ in the n-well on vdd), li, joined to the Cs bottom plates.
# - tp and tn: met5 straps above and below the axis from the nfet row's
#   line to the pfet row's drain line, over the bias and coupling columns,
#   dropping on the coupling MIM's top plate on the way (xccp2 tp -> gp2
#   above the axis, xccp1 tn -> gp1 below), mirror images of each other.
# - Gate lines gp2 / gp1 (met2) from the pfet row under the coupling MIM's
#   plate margin (via2) to the gate resistor's end.
# - Bias column: the two gate resistors (res_high_po_0p35) along x, above and
#   below the axis, their vbp ends joined by a met1 spine that crosses the
#   axis; the replica pfet (own n-well and tap) left of the spine; Cbp on
#   the axis right of it, top plate on vbp (met4), bottom plate on vdd.
# - vdd reaches the bias column along the axis on met5 (from Csp's
#   bottom-plate met4 strip to Cbp's).
# Ports (labels on metal, top cell): tp tn (met5), sn sp (met4), vss vdd
# (met3, the Cs bottom plates), vbp (met1). Inner labels gp1 gp2 (met2).
# No .mag is saved: the script only writes the GDS.

# ---- sizes from cells/kumtank_core.sp (edit here to resize) ----
set mn_wf 4.0     ;# nfet finger width: W 24 = 6 x 4
set mn_nf 6       ;# nfet fingers a device (even: the row is A B B A ...)
set mn_l  0.15    ;# nfet length
set mp_wf 6.0     ;# pfet finger width: W 72 = 12 x 6
set mp_nf 12      ;# pfet fingers a device (even)
set mp_l  0.15    ;# pfet length
set rp_wf 6.0     ;# replica pfet finger width: W 12 = 2 x 6
set rp_l  0.15    ;# replica length (2 fingers, drain in the middle)
set cc_s  7.0     ;# coupling MIM side (xccp1, xccp2)
set cb_s  8.0     ;# vbp decoupling MIM side (xcbp)
set cs_s  15.3    ;# source-node MIM side of xcsn (and the floorplan's slot), re-centred by srcres
set csp_s 14.4    ;# source-node MIM side of xcsp, re-centred by srcres (drawn in xcsn's slot)
set rg_l  9.2     ;# gate resistor length (res_high_po_0p35, straight)

# ---- helpers ----
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
               [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}
proc lbl {name layer x1 y1 x2 y2 {port 1}} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    label $name c $layer
    if {$port} { port make }
}
# one device cell from a kit generator, drawn in default units
proc mk {dev args} {
    set u [lindex [units] 0]
    units default
    set p [dict merge [sky130::${dev}_defaults] $args]
    set name [string map {sky130_fd_pr__ kc_} $dev]_[magic::get_gencell_hash $p]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        sky130::${dev}_draw $p
        property library sky130
        property gencell $dev
        property parameters $p
        popstack
    }
    units $u
    return $name
}
# bounding box of a cell in an orientation, placed with its ll at 0 0
proc cellbox {cell orient} {
    global cellbox_cache
    set key $cell/$orient
    if {![info exists cellbox_cache($key)]} {
        box values 0 0 0 0
        set i [getcell $cell $orient child ll parent -5000 -5000]
        select cell $i
        set b [box values]
        delete
        select clear
        set cellbox_cache($key) [list [expr {[lindex $b 0]+5000}] [expr {[lindex $b 1]+5000}] \
                                     [expr {[lindex $b 2]+5000}] [expr {[lindex $b 3]+5000}]]
    }
    return $cellbox_cache($key)
}
# place a cell with its bounding box's lower left corner at x y; returns the box
proc place_ll {cell orient x y} {
    set b [cellbox $cell $orient]
    set dx [expr {$x - [lindex $b 0]}]
    set dy [expr {$y - [lindex $b 1]}]
    box values 0 0 0 0
    getcell $cell $orient child ll parent [r5 $dx] [r5 $dy]
    select clear
    return [list $x $y [expr {$x + [lindex $b 2] - [lindex $b 0]}] [expr {$y + [lindex $b 3] - [lindex $b 1]}]]
}
# via stack on a point from met$lo up to met$hi (1..5): met1-met3 pads
# a x b um; met4 and met5 pads at least 1.6 um square (via4 is 1.18 or more)
proc stack {x y lo hi {a 0.6} {b 0.6}} {
    set vias {1 via1 2 via2 3 via3 4 via4}
    set mets {1 m1 2 m2 3 m3 4 m4 5 m5}
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m >= 4} {
            set ha [expr {max($a, 1.6) / 2.0}]; set hb [expr {max($b, 1.6) / 2.0}]
        } else {
            set ha [expr {$a / 2.0}]; set hb [expr {$b / 2.0}]
        }
        rect [dict get $mets $m] [expr {$x-$ha}] [expr {$y-$hb}] [expr {$x+$ha}] [expr {$y+$hb}]
        if {$m < $hi} {
            if {$m == 4} {
                set va 0.6; set vb 0.6
            } else {
                set va [expr {$a / 2.0 - 0.09}]; set vb [expr {$b / 2.0 - 0.09}]
            }
            rect [dict get $vias $m] [expr {$x-$va}] [expr {$y-$vb}] [expr {$x+$va}] [expr {$y+$vb}]
        }
    }
}
# tap strip (li on its centre line), vertical or horizontal by its shape
proc tapbar {tap tapc x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    if {abs($x2-$x1) < abs($y2-$y1)} {
        set xc [expr {($x1+$x2)/2.0}]
        rect $tapc [expr {$xc-0.085}] [expr {min($y1,$y2)+0.2}] [expr {$xc+0.085}] [expr {max($y1,$y2)-0.2}]
        rect li [expr {$xc-0.085}] [expr {min($y1,$y2)+0.1}] [expr {$xc+0.085}] [expr {max($y1,$y2)-0.1}]
    } else {
        set yc [expr {($y1+$y2)/2.0}]
        rect $tapc [expr {min($x1,$x2)+0.2}] [expr {$yc-0.085}] [expr {max($x1,$x2)-0.2}] [expr {$yc+0.085}]
        rect li [expr {min($x1,$x2)+0.1}] [expr {$yc-0.085}] [expr {max($x1,$x2)-0.1}] [expr {$yc+0.085}]
    }
}

# ---- one row of fingers ----
# Geometry as the kit's generator draws a multi-finger device: pitch L + 0.33,
# end strips 0.31, contacts 0.17 on every strip, gate pads 0.33 square 0.11
# beyond the diffusion. devs: the device (1 = A, 2 = B) of each finger.
# Strip j lies between fingers j-1 and j; even strips are drains (the rows
# end on a single finger), odd strips sources. A's drains leave up and its
# gates down; B's the other way. Lines (met2, y of their centres):
# yd1/yd2 A's and B's drain lines, yg1/yg2 A's and B's gate lines.
proc finger_x {xl L k} { return [expr {$xl + 0.31 + $k * ($L + 0.33)}] }
proc strip_x {xl L j} { return [expr {$xl + 0.145 + $j * ($L + 0.33)}] }
# gate pad's gap to the diffusion: 0.11 on an nfet, 0.155 on a pfet (the
# contact keeps 0.235 from p+ diffusion, licon.9)
proc padgap {kind} { return [expr {$kind eq "n" ? 0.11 : 0.155}] }
proc mosrow {kind xl w L devs yd1 yd2 yg1 yg2 bh} {
    if {$kind eq "n"} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    set pg [padgap $kind]
    set n [llength $devs]
    set h [expr {$w / 2.0}]
    set xr [expr {$xl + 0.62 + $n * $L + ($n - 1) * 0.33}]
    rect $diff $xl -$h $xr $h
    # fingers and gate pads (pads of two like neighbours are one poly bar)
    for {set k 0} {$k < $n} {incr k} {
        set d [lindex $devs $k]
        set s [expr {$d == 1 ? -1 : 1}]
        set x0 [finger_x $xl $L $k]
        set xc [expr {$x0 + $L / 2.0}]
        rect poly $x0 [expr {-$s * ($h + 0.13)}] [expr {$x0 + $L}] [expr {$s * ($h + $pg)}]
        rect poly [expr {$xc - 0.165}] [expr {$s * ($h + $pg)}] [expr {$xc + 0.165}] [expr {$s * ($h + $pg + 0.33)}]
        set yc [expr {$s * ($h + $pg + 0.165)}]
        rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        rect li [expr {$xc - 0.165}] [expr {$yc - 0.085}] [expr {$xc + 0.165}] [expr {$yc + 0.085}]
        if {$k + 1 < $n && [lindex $devs [expr {$k + 1}]] == $d} {
            set xn [expr {$xc + $L + 0.33}]
            rect poly $xc [expr {$s * ($h + $pg)}] $xn [expr {$s * ($h + $pg + 0.33)}]
            rect li $xc [expr {$yc - 0.085}] $xn [expr {$yc + 0.085}]
        }
        # gate stub: one a pad group, at its middle, out to the gate line
        set first [expr {$k == 0 || [lindex $devs [expr {$k - 1}]] != $d}]
        set last [expr {$k + 1 == $n || [lindex $devs [expr {$k + 1}]] != $d}]
        if {$first} {
            if {$last} { set gx $xc } else { set gx [expr {$xc + ($L + 0.33) / 2.0}] }
            set yg [expr {$d == 1 ? $yg1 : $yg2}]
            rect mcon [expr {$gx - 0.085}] [expr {$yc - 0.085}] [expr {$gx + 0.085}] [expr {$yc + 0.085}]
            rect m1 [expr {$gx - 0.13}] [expr {$yc - 0.145}] [expr {$gx + 0.13}] [expr {$yc + 0.145}]
            set t [expr {$yg > $yc ? 1 : -1}]
            rect m1 [expr {$gx - 0.13}] $yc [expr {$gx + 0.13}] [expr {$yg + $t * 0.16}]
            rect via1 [expr {$gx - 0.13}] [expr {$yg - 0.13}] [expr {$gx + 0.13}] [expr {$yg + 0.13}]
        }
    }
    # strips: contacts, li and met1 on every strip; drains out to their line
    for {set j 0} {$j <= $n} {incr j} {
        set sx [strip_x $xl $L $j]
        rect $cont [expr {$sx - 0.085}] [expr {-$h + 0.08}] [expr {$sx + 0.085}] [expr {$h - 0.08}]
        rect li [expr {$sx - 0.085}] -$h [expr {$sx + 0.085}] $h
        rect mcon [expr {$sx - 0.085}] [expr {-$h + 0.08}] [expr {$sx + 0.085}] [expr {$h - 0.08}]
        if {$j % 2 == 0} {
            set d [lindex $devs [expr {min($j, $n - 1)}]]
            set yd [expr {$d == 1 ? $yd1 : $yd2}]
            set s [expr {$d == 1 ? 1 : -1}]
            rect m1 [expr {$sx - 0.13}] [expr {-$s * ($h - 0.02)}] [expr {$sx + 0.13}] [expr {$yd + $s * 0.16}]
            rect via1 [expr {$sx - 0.13}] [expr {$yd - 0.13}] [expr {$sx + 0.13}] [expr {$yd + 0.13}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {-$h + 0.02}] [expr {$sx + 0.13}] [expr {$h - 0.02}]
            rect via1 [expr {$sx - 0.13}] [expr {-$bh + 0.05}] [expr {$sx + 0.13}] [expr {$bh - 0.05}]
        }
    }
    return $xr
}
# pattern A B B A A B B A ... of 2 nf fingers; flip swaps A and B
proc abba {nf flip} {
    set devs {}
    for {set k 0} {$k < 2 * $nf} {incr k} {
        set a [expr {(($k + 1) >> 1) % 2 == 0}]
        if {$flip} { set a [expr {!$a}] }
        lappend devs [expr {$a ? 1 : 2}]
    }
    return $devs
}
# dummy finger on its own diffusion, gate, drain and source tied in li to a
# rail bar at x_rail (the tap ring's side); side -1 left of the row, +1 right
proc dummy {kind xd w L x_rail} {
    if {$kind eq "n"} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    set h [expr {$w / 2.0}]
    set x1 [expr {$xd + 0.77}]
    rect $diff $xd -$h $x1 $h
    set x0 [expr {$xd + 0.31}]
    set xc [expr {$x0 + $L / 2.0}]
    set pg [padgap $kind]
    rect poly $x0 [expr {-$h - 0.13}] [expr {$x0 + $L}] [expr {$h + $pg}]
    rect poly [expr {$xc - 0.165}] [expr {$h + $pg}] [expr {$xc + 0.165}] [expr {$h + $pg + 0.33}]
    set yc [expr {$h + $pg + 0.165}]
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    foreach sx [list [expr {$xd + 0.145}] [expr {$x1 - 0.145}]] {
        rect $cont [expr {$sx - 0.085}] [expr {-$h + 0.08}] [expr {$sx + 0.085}] [expr {$h - 0.08}]
        rect li [expr {$sx - 0.085}] -$h [expr {$sx + 0.085}] [expr {$yc + 0.085}]
    }
    rect li [expr {min($xd, $x_rail)}] [expr {$yc - 0.085}] [expr {max($x1, $x_rail)}] [expr {$yc + 0.085}]
}

# ---- devices from the kit's generators ----
set c_cs  [mk sky130_fd_pr__cap_mim_m3_1 w $cs_s l $cs_s]
set c_csp [mk sky130_fd_pr__cap_mim_m3_1 w $csp_s l $csp_s]
set c_cc  [mk sky130_fd_pr__cap_mim_m3_1 w $cc_s l $cc_s]
set c_cb  [mk sky130_fd_pr__cap_mim_m3_1 w $cb_s l $cb_s]
set c_rg  [mk sky130_fd_pr__res_high_po_0p35 l $rg_l guard 0]

# drawn hierarchically in kumtank_core_h, flattened into kumtank_core
load kumtank_core_h
units microns
snap internal
box values 0 0 0 0

# ---- y plan of a row (h = half the finger width) ----
# pads to h + 0.44; tap ring h + 0.74 .. h + 1.24; the inner line (met2,
# centre) at h + 1.79, the outer (pfet drains) at h + 2.74
proc ring_y0 {h} { return [expr {$h + 0.74}] }
proc ring_y1 {h} { return [expr {$h + 1.24}] }
set hn [expr {$mn_wf / 2.0}]
set hp [expr {$mp_wf / 2.0}]
set yln [expr {$hn + 1.94}]     ;# nfet lines (0.8 wide)
set ylg [expr {$hp + 1.79}]     ;# pfet gate lines (0.5 wide)
set yld [expr {$hp + 2.74}]     ;# pfet drain lines (0.8 wide)
set bhn [expr {$hn - 0.4}]      ;# nfet source band half height
set bhp [expr {$hp - 0.4}]      ;# pfet source band half height

# ---- x plan ----
set devs_n [abba $mn_nf 0]
set devs_p [abba $mp_nf 1]
proc row_w {nf L} { return [expr {0.62 + 2 * $nf * $L + (2 * $nf - 1) * 0.33}] }
# a block: ring (0.5) 0.3 dummy (0.77) 0.27 row 0.27 dummy 0.3 ring
proc block_w {nf L} { return [expr {[row_w $nf $L] + 2 * (0.27 + 0.77 + 0.3 + 0.5)}] }

set cs_box [cellbox $c_cs 0]
set cs_w [expr {[lindex $cs_box 2] - [lindex $cs_box 0]}]
set cs_h [expr {[lindex $cs_box 3] - [lindex $cs_box 1]}]
set cc_box [cellbox $c_cc 0]
set cc_w [expr {[lindex $cc_box 2] - [lindex $cc_box 0]}]
set cc_h [expr {[lindex $cc_box 3] - [lindex $cc_box 1]}]
set cb_box [cellbox $c_cb 0]
set cb_w [expr {[lindex $cb_box 2] - [lindex $cb_box 0]}]
set cb_h [expr {[lindex $cb_box 3] - [lindex $cb_box 1]}]
set rg_box [cellbox $c_rg 90]
set rg_w [expr {[lindex $rg_box 2] - [lindex $rg_box 0]}]
set rg_h [expr {[lindex $rg_box 3] - [lindex $rg_box 1]}]

set x 0.0
set x_csn $x
set x [expr {$x + $cs_w + 1.5}]
set x_nb $x                                     ;# nfet block (ring outer edge)
set x [expr {$x + [block_w $mn_nf $mn_l]}]
set x_nb1 $x
set x_stn [expr {$x + 1.2}]                     ;# nfet lines' via stacks
set x [expr {$x + 2.6}]
set x_bias $x                                   ;# bias column
set x_rep $x                                    ;# replica block
set rep_bw 3.2
set x_spine [expr {$x_rep + $rep_bw + 0.6}]     ;# vbp spine (met1)
set x_cb [expr {$x_spine + 1.6}]                ;# Cbp met3 left edge
set x_rgb [expr {$x_spine - 0.6 + $rg_w - 1.0}] ;# resistors' gp ends
set x_bias1 [expr {max($x_cb + $cb_w, $x_spine - 0.6 + $rg_w) + 0.8}]
set x_cc [expr {$x_bias1 + 0.6}]                ;# coupling MIMs
set x [expr {$x_cc + $cc_w}]
set x_stp [expr {$x + 1.8}]                     ;# pfet drain lines' via stacks
set x [expr {$x + 3.2}]
set x_pb $x                                     ;# pfet block
set x [expr {$x + [block_w $mp_nf $mp_l]}]
set x_pb1 $x
set x_csp [expr {$x + 1.5}]
set x_end [expr {$x_csp + $cs_w}]

# ---- source-node MIMs, bottom-plate strips on the cell's outer ends ----
set b_csn [place_ll $c_cs h $x_csn [expr {-$cs_h / 2.0}]]
set csp_box [cellbox $c_csp 0]
set csp_h [expr {[lindex $csp_box 3] - [lindex $csp_box 1]}]
set b_csp [place_ll $c_csp 0 $x_csp [expr {-$csp_h / 2.0}]]

# ---- a pair block ----
# kind n: p-tap ring on vss; kind p: n-well, n-tap ring on vdd.
proc pair_block {kind xb nf w L devs yd1 yd2 yg1 yg2 bh} {
    set h [expr {$w / 2.0}]
    set xl [expr {$xb + 0.5 + 0.3 + 0.77 + 0.27}]
    set xr [mosrow $kind $xl $w $L $devs $yd1 $yd2 $yg1 $yg2 $bh]
    set xb1 [expr {$xr + 0.27 + 0.77 + 0.3 + 0.5}]
    if {$kind eq "n"} { set tap psd; set tapc psc } else { set tap nsd; set tapc nsc }
    set r0 [ring_y0 $h]; set r1 [ring_y1 $h]
    tapbar $tap $tapc $xb -$r1 [expr {$xb + 0.5}] $r1
    tapbar $tap $tapc [expr {$xb1 - 0.5}] -$r1 $xb1 $r1
    tapbar $tap $tapc $xb $r0 $xb1 $r1
    tapbar $tap $tapc $xb -$r1 $xb1 -$r0
    # li joins the ring's sides at the corners
    foreach cx [list [expr {$xb + 0.25}] [expr {$xb1 - 0.25}]] {
        foreach cy [list [expr {($r0 + $r1) / 2.0}] [expr {-($r0 + $r1) / 2.0}]] {
            rect li [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$xb - 0.18}] [expr {-$r1 - 0.18}] [expr {$xb1 + 0.18}] [expr {$r1 + 0.18}]
    }
    dummy $kind [expr {$xl - 0.27 - 0.77}] $w $L [expr {$xb + 0.25}]
    dummy $kind [expr {$xr + 0.27}] $w $L [expr {$xb1 - 0.25}]
    # source band: met2, met3, met4 over the source strips
    set xs0 [expr {[strip_x $xl $L 1] - 0.13}]
    set xs1 [expr {[strip_x $xl $L [expr {[llength $devs] - 1}]] + 0.13}]
    rect m2 $xs0 -$bh $xs1 $bh
    rect via2 [expr {$xs0 + 0.1}] [expr {-$bh + 0.1}] [expr {$xs1 - 0.1}] [expr {$bh - 0.1}]
    rect m3 $xs0 -$bh $xs1 $bh
    rect via3 [expr {$xs0 + 0.2}] [expr {-$bh + 0.2}] [expr {$xs1 - 0.2}] [expr {$bh - 0.2}]
    rect m4 $xs0 -$bh $xs1 $bh
    return [list $xl $xr $xb1 $xs0 $xs1]
}

# ---- nfet pair: A = xmn1 (drain tp, gate tn), B = xmn2 (drain tn, gate tp)
lassign [pair_block n $x_nb $mn_nf $mn_wf $mn_l $devs_n $yln -$yln -$yln $yln $bhn] \
    xln xrn xbn1 xsn0 xsn1
# the lines: tp above (A drains, B gates), tn below, out to their stacks
foreach {s} {1 -1} {
    set yc [expr {$s * $yln}]
    rect m2 [expr {$xln - 0.2}] [expr {$yc - 0.4}] [expr {$x_stn + 0.5}] [expr {$yc + 0.4}]
    stack $x_stn $yc 2 5 1.0 0.8
}
# vss: the ring's left side up to met3, on to Csn's bottom plate
set xv [expr {$x_nb + 0.25}]
rect mcon [expr {$xv - 0.085}] -0.6 [expr {$xv + 0.085}] 0.6
rect m1 [expr {$xv - 0.2}] -0.7 [expr {$xv + 0.2}] 0.7
rect via1 [expr {$xv - 0.2}] -0.6 [expr {$xv + 0.2}] 0.6
rect m2 [expr {$xv - 0.4}] -0.7 [expr {$xv + 0.4}] 0.7
rect via2 [expr {$xv - 0.3}] -0.6 [expr {$xv + 0.3}] 0.6
rect m3 [lindex $b_csn 2] -0.7 [expr {$xv + 0.4}] 0.7
# sn: met4 from the source band to Csn's top plate
rect m4 [expr {[lindex $b_csn 2] - 3.0}] -$bhn $xsn1 $bhn

# ---- pfet pair: A = xmp1 (drain tp, gate gp1), B = xmp2 (drain tn, gate gp2)
lassign [pair_block p $x_pb $mp_nf $mp_wf $mp_l $devs_p $yld -$yld -$ylg $ylg $bhp] \
    xlp xrp xbp1 xsp0 xsp1
foreach {s} {1 -1} {
    set yc [expr {$s * $yld}]
    rect m2 [expr {$x_stp - 0.5}] [expr {$yc - 0.4}] [expr {$xrp + 0.2}] [expr {$yc + 0.4}]
    stack $x_stp $yc 2 5 1.0 0.8
}
# vdd: the ring's right side up to met3, on to Csp's bottom plate
set xv [expr {$xbp1 - 0.25}]
rect mcon [expr {$xv - 0.085}] -0.6 [expr {$xv + 0.085}] 0.6
rect m1 [expr {$xv - 0.2}] -0.7 [expr {$xv + 0.2}] 0.7
rect via1 [expr {$xv - 0.2}] -0.6 [expr {$xv + 0.2}] 0.6
rect m2 [expr {$xv - 0.4}] -0.7 [expr {$xv + 0.4}] 0.7
rect via2 [expr {$xv - 0.3}] -0.6 [expr {$xv + 0.3}] 0.6
rect m3 [expr {$xv - 0.4}] -0.7 [lindex $b_csp 0] 0.7
# sp: met4 from the source band to Csp's top plate
rect m4 $xsp0 -$bhp [expr {[lindex $b_csp 0] + 3.0}] $bhp

# ---- coupling MIMs: xccp2 (tp -> gp2) above the axis, xccp1 (tn -> gp1)
# below, mirror images; bottom-plate strips on the left (bias side)
set ccy0 0.7
set b_cc2 [place_ll $c_cc h $x_cc $ccy0]
set b_cc1 [place_ll $c_cc 180 $x_cc [expr {-$ccy0 - $cc_h}]]
# gate lines (met2) from under the MIM's left margin to the pfet row, via2
# up to the bottom plate in the margin (outside the capm)
foreach {s} {1 -1} {
    set yc [expr {$s * $ylg}]
    rect m2 [expr {$x_rgb - 0.5}] [expr {$yc - 0.25}] [expr {$xrp + 0.2}] [expr {$yc + 0.25}]
    set xm [expr {$x_cc + 1.0}]
    rect via2 [expr {$xm - 0.3}] [expr {$yc - 0.2}] [expr {$xm + 0.3}] [expr {$yc + 0.2}]
}

# ---- tank straps, met5: tp above the axis, tn below ----
set ys0 3.3
set ys1 [expr {$yld + 0.6}]
foreach {s net} {1 tp -1 tn} {
    rect m5 [expr {$x_stn - 0.9}] [expr {$s * $ys0}] [expr {$x_stp + 0.9}] [expr {$s * $ys1}]
    # via4 onto the coupling MIM's top plate (met4)
    set b [expr {$s > 0 ? $b_cc2 : $b_cc1}]
    set xm0 [expr {[lindex $b 0] + 2.6}]
    set xm1 [expr {[lindex $b 2] - 1.0}]
    rect via4 $xm0 [expr {$s * ($ys0 + 0.4)}] $xm1 [expr {$s * ($ys1 - 0.4)}]
    set xm [expr {($x_stn + $x_stp) / 2.0}]
    lbl $net m5 [expr {$xm - 1.0}] [expr {$s * $ys0}] [expr {$xm + 1.0}] [expr {$s * $ys1}]
}

# ---- bias column ----
# gate resistors along x at +-yr, vbp ends on the left (spine), gp ends right
set yr [expr {$cb_h / 2.0 + 1.6}]
foreach {s} {1 -1} {
    set b [place_ll $c_rg 90 [expr {$x_spine - 0.6}] [expr {$s * $yr - $rg_h / 2.0}]]
    # terminals: met1 pads at the two ends (generator: 2.1 um from each end)
    set xa [expr {[lindex $b 0] + 1.0}]
    set xb [expr {[lindex $b 2] - 1.0}]
    set yc [expr {$s * $yr}]
    # vbp end to the spine
    rect m1 [expr {$x_spine - 0.2}] [expr {$yc - 0.2}] $xa [expr {$yc + 0.2}]
    # gp end down to the gate line (met2)
    set yg [expr {$s * $ylg}]
    rect m1 [expr {$xb - 0.2}] [expr {min($yc, $yg) - 0.2}] [expr {$xb + 0.2}] [expr {max($yc, $yg) + 0.2}]
    rect via1 [expr {$xb - 0.15}] [expr {$yg - 0.15}] [expr {$xb + 0.15}] [expr {$yg + 0.15}]
}
rect m1 [expr {$x_spine - 0.2}] [expr {-$yr - 0.2}] [expr {$x_spine + 0.2}] [expr {$yr + 0.2}]
lbl vbp m1 [expr {$x_spine - 0.2}] -0.2 [expr {$x_spine + 0.2}] 0.2
# Cbp on the axis, strip on the right; its top plate (met4) from the spine
set b_cb [place_ll $c_cb 0 $x_cb [expr {-$cb_h / 2.0}]]
stack $x_spine 2.0 1 4 0.8 0.8
rect m4 [expr {$x_spine - 0.3}] 1.3 [expr {$x_cb + 2.0}] 2.7
# replica pfet: two fingers, drain (vbp) in the middle, gates joined in
# one poly bar above and tied to the drain in li; sources and the n-tap
# (left) on vdd, joined by li below the diffusion
set hr [expr {$rp_wf / 2.0}]
set xt [expr {$x_rep + 0.3}]                    ;# n-tap strip (0.5)
set xr0 [expr {$xt + 0.5 + 0.4}]                ;# replica diffusion
set xr1 [expr {$xr0 + 0.62 + 2 * $rp_l + 0.33}]
rect pdiff $xr0 -$hr $xr1 $hr
foreach k {0 1} {
    set x0 [finger_x $xr0 $rp_l $k]
    rect poly $x0 [expr {-$hr - 0.13}] [expr {$x0 + $rp_l}] [expr {$hr + 0.155}]
}
set xg0 [expr {[finger_x $xr0 $rp_l 0] + $rp_l / 2.0 - 0.165}]
set xg1 [expr {[finger_x $xr0 $rp_l 1] + $rp_l / 2.0 + 0.165}]
rect poly $xg0 [expr {$hr + 0.155}] $xg1 [expr {$hr + 0.485}]
set yc [expr {$hr + 0.32}]
foreach k {0 1} {
    set xc [expr {[finger_x $xr0 $rp_l $k] + $rp_l / 2.0}]
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}
rect li $xg0 [expr {$yc - 0.085}] $xg1 [expr {$yc + 0.085}]
foreach j {0 1 2} {
    set sx [strip_x $xr0 $rp_l $j]
    rect pdiffc [expr {$sx - 0.085}] [expr {-$hr + 0.08}] [expr {$sx + 0.085}] [expr {$hr - 0.08}]
    if {$j == 1} {
        rect li [expr {$sx - 0.085}] -$hr [expr {$sx + 0.085}] $yc
    } else {
        rect li [expr {$sx - 0.085}] [expr {-$hr - 0.45}] [expr {$sx + 0.085}] $hr
    }
}
tapbar nsd nsc $xt [expr {-$hr - 0.6}] [expr {$xt + 0.5}] [expr {$hr + 0.3}]
rect li [expr {$xt + 0.165}] [expr {-$hr - 0.45}] [strip_x $xr0 $rp_l 2] [expr {-$hr - 0.28}]
rect nwell [expr {$xt - 0.18}] [expr {-$hr - 0.78}] [expr {$xr1 + 0.3}] [expr {$hr + 0.62}]
# drain (and gates) to the spine: met1 on the middle strip, across
set sx [strip_x $xr0 $rp_l 1]
rect mcon [expr {$sx - 0.085}] -1.0 [expr {$sx + 0.085}] 1.0
rect m1 [expr {$sx - 0.115}] -1.1 [expr {$sx + 0.115}] 1.1
rect m1 $sx -0.2 [expr {$x_spine + 0.2}] 0.2
# vdd: tap and sources (li below) up to met3, across the spine to Cbp's
# bottom plate
set yv [expr {-$hr - 0.365}]
set xv [expr {$xt + 0.25}]
rect mcon [expr {$xv - 0.085}] [expr {$yv - 0.085}] [expr {$xv + 0.085}] [expr {$yv + 0.085}]
rect m1 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
stack $xv [expr {$yv - 0.6}] 1 3 0.6 0.6
rect m1 [expr {$xv - 0.2}] [expr {$yv - 0.9}] [expr {$xv + 0.2}] $yv
rect m3 [expr {$xv - 0.3}] [expr {$yv - 0.9}] [expr {$x_cb + 1.0}] [expr {$yv - 0.3}]
puts "KC replica block [format %.2f [expr {$xr1 + 0.3 - $x_rep}]] um wide (room $rep_bw)"

# ---- vdd along the axis on met5: Csp's bottom-plate strip to Cbp's ----
set xcbs [expr {[lindex $b_cb 2] - 0.25}]
set xcss [expr {[lindex $b_csp 2] - 0.25}]
rect m5 [expr {$xcbs - 0.8}] -1.0 [expr {$xcss + 0.8}] 1.0
foreach xs [list $xcbs $xcss] {
    rect m4 [expr {$xs - 0.75}] -0.8 [expr {$xs + 0.75}] 0.8
    rect via4 [expr {$xs - 0.6}] -0.6 [expr {$xs + 0.6}] 0.6
}

# ---- ports on the Cs plates and source bands; inner labels ----
lbl vss m3 [expr {[lindex $b_csn 0] + 2.0}] -1.0 [expr {[lindex $b_csn 0] + 4.0}] 1.0
lbl vdd m3 [expr {[lindex $b_csp 2] - 4.0}] -1.0 [expr {[lindex $b_csp 2] - 2.0}] 1.0
lbl sn m4 [expr {$xsn0 + 0.5}] -0.5 [expr {$xsn0 + 1.5}] 0.5
lbl sp m4 [expr {$xsp1 - 1.5}] -0.5 [expr {$xsp1 - 0.5}] 0.5
lbl gp2 m2 [expr {$xrp - 1.0}] [expr {$ylg - 0.25}] $xrp [expr {$ylg + 0.25}] 0
lbl gp1 m2 [expr {$xrp - 1.0}] [expr {-$ylg - 0.25}] $xrp [expr {-$ylg + 0.25}] 0

# ---- flatten, write, check ----
select top cell
flatten kumtank_core
load kumtank_core
units microns
select top cell
set bb [box values]
puts "KC size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
file mkdir build/layout
gds write build/layout/kumtank_core.gds
puts "KC wrote build/layout/kumtank_core.gds"
# (after the write: Magic's DRC switches the CIF output style, and a GDS
# written after it lacks the high-po resistors' RPM layer)
if {[info exists ::env(KC_DRC)] && $::env(KC_DRC) ne "0"} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "KC magic drc (full): $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "KC drc: $why ([llength $boxes]) first: [lindex $boxes 0]"
        }
    }
}
quit -noprompt
