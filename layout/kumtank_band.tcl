# kumtank_band layout: the three-bit band array of the Kumtank tank.
#
# Draws cells/kumtank_band.sp (kumtank_band, kumtank_band_unit,
# kumtank_band_bias) from the kit's device generators and plain paint, and
# writes build/layout/kumtank_band.gds. Run from the project's root:
#   mkdir -p build/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/kumtank_band.tcl
# With KB_DRC=1 in the environment it also prints Magic's full DRC count.
#
# Floorplan (um; y up), second pass: every capacitance that the tank sees in
# the off state was cut, since it adds to the fixed tank C and eats the band.
# One row of seven units, a dummy column at each end:
#   dummy | u2a u2b u2c u2d | u1a u1b | u0 | dummy
# so there is one tp bus (top) and one tn bus (bottom), straight, over the
# units only, no trunks and no tp bus beside a tn bus. Each unit is a column,
# mirror-symmetric about the row's centre line (tp/xp above, tn/xn below):
#   tp bus (met5 only, 3.5 um) over the MIMs' far edge, via4 on a met4 pad
#     out of each MIM's bottom-plate strip; over the MIMs the plates shield
#     it from the substrate
#   MIM p (bottom plate met3 on tp, top plate capm/met4 on xp)
#   Rp on the left (a poly snake), its terminals on the centre line
#   switch nfet under the MIMs: drains gathered by a met1 comb above it (xp),
#     sources by one below it (xn); met1 on 70% of each strip, from its
#     comb's end, so the xp and xn strips' met1 face each other along 40% of
#     the finger only; gates joined by li round the device
#   Rn, MIM n, tn bus: the same, mirrored
# The x nodes are short (comb, one via stack to the top plate, one jog to the
# resistor) and stay away from g, xb and vss; the xp and xn combs face each
# other only across the device. g (met1) and xb (met3) run along the centre
# line, one group of units at a time, and drop at the group's left edge
# (a 1.6 um gap) to the group's bias block: bits 2 and 0 below the row, bit 1
# above it (so that no two drops cross). Dummy columns hold two MIMs with
# their plates shorted and tied to vss by a substrate tap, away from the
# buses: LVS drops them. The units' x nodes carry inner labels (xu2a_xp ...),
# the schematic's names. No .mag is saved: the script only writes the GDS.

# ---- sizes from cells/kumtank_band.sp (edit here to resize) ----
set mim_s   7.334   ;# unit MIM side (w = l), um
set sw_wf   4.2     ;# switch finger width: W 37.8 = 9 x 4.2
set sw_nf   9       ;# switch fingers (odd: five diffusion strips on each x)
set sw_l    0.15    ;# switch length
set sw_m1   70      ;# met1 (and mcon) on 70% of each S/D strip, from its comb's end:
                    ;# xp-xn 5.8 -> 4.2 fF in the device; the li-only 30% adds
                    ;# about 0.6 ohm a node (estimate, not extracted)
set rx_l    160     ;# x bias resistors, res_high_po_0p35 length
set rx_nx   10      ;# ... drawn as a snake of this many segments (even)
set rg_l    60      ;# gate feed b -> g
set rpd_l   1000    ;# pin pull-down, four l = 250 in series, one snake here
set rd_l    200     ;# xb divider, two of them (vdd-xb, xb-vss)
set rl_l    10      ;# lift: xb -> pull-down drain (x at 0.053 vdd when on)
set pd_w    1.0     ;# xb pull-down nfet
set bias_seg 24.0   ;# longest snake segment in the bias blocks, um
# A snake's extracted length falls short of nx x segment by about 3.5 um
# (its end contacts sit inside the segments; measured with Magic's extract
# on 2 to 10 segments): each segment is lengthened by its share of that.
set snake_corr 3.5
# ... but a two-segment snake falls short by about 4.0 um (the lift: 2 x 6.75
# extracted 9.47 um, 2 x 7.0 extracts 9.97)
set snake_corr2 4.0
set bus_w   3.5     ;# tp/tn bus width (met5 only): 1.1 ohm end to end

set bits {2 1 0}
array set nunits {0 1 1 2 2 4}

# ---- helpers ----
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
# paint a rectangle; corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
               [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}
# one device cell from a kit generator, drawn in default units
proc mk {dev args} {
    set u [lindex [units] 0]
    units default
    set p [dict merge [sky130::${dev}_defaults] $args]
    set name [string map {sky130_fd_pr__ kb_} $dev]_[magic::get_gencell_hash $p]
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
# bounding box of a cell in an orientation, with its "child ll" at 0 0
# (for a turned cell, ll is the corner before turning: measure it once)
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
proc cellsize {cell orient} {
    set b [cellbox $cell $orient]
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}
# place a cell so that its bounding box centre (after orientation) is at cx cy
proc place {cell orient cx cy} {
    set b [cellbox $cell $orient]
    set x [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set y [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    box values 0 0 0 0
    set i [getcell $cell $orient child ll parent [r5 $x] [r5 $y]]
    select clear
    return $i
}
# li pad -> met1 (mcon), optionally on up to met2 (via1) and met3 (via2)
proc stack_li {x y top} {
    rect mcon [expr {$x-0.115}] [expr {$y-0.2}] [expr {$x+0.115}] [expr {$y+0.2}]
    rect m1   [expr {$x-0.16}] [expr {$y-0.3}] [expr {$x+0.16}] [expr {$y+0.3}]
    if {$top >= 2} {
        rect via1 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
        rect m2   [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
    }
    if {$top >= 3} {
        rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect m3   [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    }
}
proc lbl {name layer x1 y1 x2 y2} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    label $name c $layer
    port make
}

# ---- devices ----
set c_mim  [mk sky130_fd_pr__cap_mim_m3_1 w $mim_s l $mim_s]
# switch: gate contacts on li only (viagate 0), so that met1 above and below
# the device is free for the drain and source combs
set c_sw   [mk sky130_fd_pr__nfet_01v8 w $sw_wf l $sw_l nf $sw_nf guard 0 viagate 0 \
                viadrn -$sw_m1 viasrc +$sw_m1]
set rx_seg [expr {($rx_l + $snake_corr) / $rx_nx}]
set c_rx   [mk sky130_fd_pr__res_high_po_0p35 l [r5 $rx_seg] nx $rx_nx snake 1 guard 0]
proc snake_nx {l segmax} {
    set n [expr {int(ceil(($l + $::snake_corr) / $segmax))}]
    if {$n % 2} { incr n }
    return $n
}
foreach {key l} [list rg $rg_l rpd $rpd_l rd $rd_l rl $rl_l] {
    set nx($key) [snake_nx $l $bias_seg]
    set corr [expr {$nx($key) == 2 ? $snake_corr2 : $snake_corr}]
    set seg($key) [r5 [expr {($l + $corr) / $nx($key)}]]
    set cell($key) [mk sky130_fd_pr__res_high_po_0p35 l $seg($key) nx $nx($key) snake 1 guard 0]
}
set c_pd   [mk sky130_fd_pr__nfet_01v8 w $pd_w l 0.15 nf 1 guard 0 topc 0 botc 1]

# drawn hierarchically in kumtank_band_h, then flattened into kumtank_band
# (one cell in the GDS, as signoff reads it)
load kumtank_band_h
units microns
snap internal
box values 0 0 0 0

# ---- unit geometry (x from the unit's left edge, y from the centre line) ----
set pitch 0.48                               ;# finger pitch (L 0.15)
set dhx [expr {$sw_nf * $pitch / 2.0 + 0.145}] ;# half diffusion width (2.305)
set hw [expr {$sw_wf / 2.0}]                 ;# half diffusion height (2.1)
# MIM, turned so that its bottom-plate met4 strip faces the bus
set ms [cellsize $c_mim 270]
set mw [lindex $ms 0]                        ;# met3 width  (side + 0.4)
set mh [lindex $ms 1]                        ;# met3 height (with the strip)
# comb spine (met1) and the via stack up to the top plate, at y = +-ys
set ys 2.85
set sp_y0 [expr {$ys - 0.25}]
set sp_y1 [expr {$ys + 0.25}]
# capm starts 0.2 above the met3 edge and keeps 1.34 from the stack's met3
# island (capm.11): island top ys + 0.3, so mim_y0 >= ys + 0.3 + 1.14
set mim_y0 4.3                               ;# met3 bottom edge
set strip_y0 [expr {$mim_y0 + $mh - 0.5}]    ;# bottom-plate met4 strip
set tpl_y1 [expr {$mim_y0 + $mh - 1.855}]    ;# top plate met4 top edge
# x bias snakes, terminals on the centre line side
set rs [cellsize $c_rx 0]
set rw [lindex $rs 0]
set rh [lindex $rs 1]
set r_y0 0.6                                 ;# snake's terminal end (Magic bbox)
set r_c  [expr {$r_y0 + 1.75}]               ;# contact on its terminal pads
# bus (met5) over the MIM's far part: its via4 sits on a met4 pad that
# grows out of the bottom-plate strip, and over the MIM the plates shield
# it from the substrate. It crosses the snakes at mid-height (met5 over
# poly, about 0.35 fF a snake, which Magic does not extract from a resistor
# body; half of it is on the x end, in parallel with the MIM)
set bus_y1 [expr {$strip_y0 + 1.9}]
set bus_y0 [expr {$bus_y1 - $bus_w}]
set row_top [expr {max($bus_y1, $r_y0 + $rh + 0.46)}]
# columns: tap, snakes, MIM (switch under its centre)
set x_tap 0.25
set x_r0  1.1                                ;# snakes' left edge
set x_m0  [expr {$x_r0 + $rw + 0.7}]         ;# MIM met3 left edge
set x_c   [expr {$x_m0 + $mw / 2.0}]         ;# MIM and switch centre
set uw    [expr {$x_m0 + $mw + 0.9}]         ;# unit width
set px    [expr {$x_r0 + $rw - 0.175}]       ;# snake terminal on x
set qx    [expr {$x_r0 + 0.175}]             ;# snake terminal on xb
set gap_g 1.6                                ;# gap before a group (its drop)
set dgap  1.5                                ;# dummy column to unit
set dw    [expr {$mw + 2.0}]                 ;# dummy column width

# one MIM with its top plate brought down to the comb's via stack (s = +1
# above the centre line, -1 below), bottom plate up to the bus
proc mim_half {cx cy s dummy} {
    global c_mim mh mim_y0 tpl_y1 strip_y0 ys
    if {$s > 0} { set o 270 } else { set o 90 }
    place $c_mim $o $cx [expr {$cy + $s * ($mim_y0 + $mh / 2.0)}]
    if {$dummy} {
        # dummy: top plate tied to the bottom-plate strip (a shorted MIM)
        rect m4 [expr {$cx-1.0}] [expr {$cy+$s*($tpl_y1-0.2)}] [expr {$cx+1.0}] [expr {$cy+$s*($strip_y0+0.2)}]
        return
    }
    # neck of the top plate (met4) down past the bottom plate to via3, via2
    # and via1 on the comb's spine
    # (small pads: the stack sits over the gate's li bar, and each fF on x
    # costs a third of a fF of off-state C)
    rect m4 [expr {$cx-0.4}] [expr {$cy+$s*($ys-0.25)}] [expr {$cx+0.4}] [expr {$cy+$s*($mim_y0+0.6)}]
    rect via3 [expr {$cx-0.2}] [expr {$cy+$s*($ys-0.2)}] [expr {$cx+0.2}] [expr {$cy+$s*($ys+0.2)}]
    rect via2 [expr {$cx-0.2}] [expr {$cy+$s*($ys-0.2)}] [expr {$cx+0.2}] [expr {$cy+$s*($ys+0.2)}]
    rect m3 [expr {$cx-0.3}] [expr {$cy+$s*($ys-0.3)}] [expr {$cx+0.3}] [expr {$cy+$s*($ys+0.3)}]
    rect m2 [expr {$cx-0.3}] [expr {$cy+$s*($ys-0.25)}] [expr {$cx+0.3}] [expr {$cy+$s*($ys+0.25)}]
    rect via1 [expr {$cx-0.16}] [expr {$cy+$s*($ys-0.16)}] [expr {$cx+0.16}] [expr {$cy+$s*($ys+0.16)}]
    # met4 pad out of the bottom-plate strip, via4 up to the bus
    rect m4 [expr {$cx-0.9}] [expr {$cy+$s*$strip_y0}] [expr {$cx+0.9}] [expr {$cy+$s*($strip_y0+1.8)}]
    rect via4 [expr {$cx-0.6}] [expr {$cy+$s*($strip_y0+0.3)}] [expr {$cx+0.6}] [expr {$cy+$s*($strip_y0+1.5)}]
}

# one unit, left edge at ux, centre line at cy
proc unit {ux cy name} {
    global c_sw c_rx sw_nf pitch hw dhx x_tap x_r0 rw rh r_y0 r_c x_c uw px qx ys sp_y0 sp_y1
    set cx [expr {$ux + $x_c}]
    # switch
    place $c_sw 0 $cx $cy
    # drains (even strips) up to the xp spine, sources (odd) down to the xn
    # spine: met1 on the generator's strip met1, past the gate's li bars
    for {set i 0} {$i <= $sw_nf} {incr i} {
        set x [expr {$cx + ($i - $sw_nf/2.0) * $pitch}]
        set s [expr {($i % 2 == 0) ? 1 : -1}]
        rect m1 [expr {$x-0.115}] [expr {$cy+$s*($hw-0.1)}] [expr {$x+0.115}] [expr {$cy+$s*$sp_y1}]
    }
    foreach s {1 -1} {
        rect m1 [expr {$ux+$px-0.16}] [expr {$cy+$s*$sp_y0}] [expr {$cx+$dhx-0.03}] [expr {$cy+$s*$sp_y1}]
    }
    # the x nodes carry the schematic's names (inner labels, no ports), so
    # the extracted netlist keeps them for the benches' probes
    box values [r5 [expr {$cx+1.0}]] [r5 [expr {$cy+$sp_y0}]] [r5 [expr {$cx+1.4}]] [r5 [expr {$cy+$sp_y1}]]
    label ${name}_xp c m1
    box values [r5 [expr {$cx+1.0}]] [r5 [expr {$cy-$sp_y1}]] [r5 [expr {$cx+1.4}]] [r5 [expr {$cy-$sp_y0}]]
    label ${name}_xn c m1
    # gates: the generator's li pads alternate above and below the fingers;
    # li bars join them (0.17 from the strips' ends), li on both sides joins
    # the bars, and met1 pads there carry the row's g line through
    set gx0 [expr {$dhx + 0.195}]
    set gx1 [expr {$gx0 + 0.33}]
    foreach s {1 -1} {
        rect li [expr {$cx-$gx1}] [expr {$cy+$s*2.29}] [expr {$cx+$gx1}] [expr {$cy+$s*2.46}]
        rect li [expr {$cx+$s*$gx0}] [expr {$cy-2.46}] [expr {$cx+$s*$gx1}] [expr {$cy+2.46}]
        set xm [expr {$cx+$s*($gx0+$gx1)/2.0}]
        rect mcon [expr {$xm-0.085}] [expr {$cy-0.2}] [expr {$xm+0.085}] [expr {$cy+0.2}]
        rect m1 [expr {$xm-0.16}] [expr {$cy-0.3}] [expr {$xm+0.16}] [expr {$cy+0.3}]
    }
    rect m1 $ux [expr {$cy-0.16}] [expr {$cx-($gx0+$gx1)/2.0}] [expr {$cy+0.16}]
    rect m1 [expr {$cx+($gx0+$gx1)/2.0}] [expr {$cy-0.16}] [expr {$ux+$uw}] [expr {$cy+0.16}]
    # xb (met3) along the centre line
    rect m3 $ux [expr {$cy-0.3}] [expr {$ux+$uw}] [expr {$cy+0.3}]
    # MIMs
    mim_half $cx $cy 1 0
    mim_half $cx $cy -1 0
    # Rp (terminals at its bottom) and Rn (turned half round, terminals at
    # its top), both left of the MIMs
    set rcx [expr {$ux + $x_r0 + $rw/2.0}]
    place $c_rx 0 $rcx [expr {$cy+$r_y0+$rh/2.0}]
    place $c_rx 180 $rcx [expr {$cy-$r_y0-$rh/2.0}]
    foreach s {1 -1} {
        # x terminal up to the spine (met1), xb terminal down to the xb line
        stack_li [expr {$ux+$px}] [expr {$cy+$s*$r_c}] 1
        rect m1 [expr {$ux+$px-0.16}] [expr {$cy+$s*($r_c-0.3)}] [expr {$ux+$px+0.16}] [expr {$cy+$s*$sp_y1}]
        stack_li [expr {$ux+$qx}] [expr {$cy+$s*$r_c}] 3
        rect m3 [expr {$ux+$qx-0.3}] $cy [expr {$ux+$qx+0.3}] [expr {$cy+$s*($r_c+0.3)}]
    }
    # substrate tap (vss) on the column's left edge, li only (joined by the substrate)
    set xe [expr {$ux + $x_tap}]
    rect psd [expr {$xe-0.25}] [expr {$cy-10.0}] [expr {$xe+0.25}] [expr {$cy+10.0}]
    rect psc [expr {$xe-0.085}] [expr {$cy-9.5}] [expr {$xe+0.085}] [expr {$cy-1.0}]
    rect psc [expr {$xe-0.085}] [expr {$cy+1.0}] [expr {$xe+0.085}] [expr {$cy+9.5}]
    rect li [expr {$xe-0.085}] [expr {$cy-9.6}] [expr {$xe+0.085}] [expr {$cy+9.6}]
}

# substrate tap with a stack up to met3 (vss for the dummies' plates)
proc vss_tie {x y} {
    rect psd [expr {$x-0.3}] [expr {$y-0.6}] [expr {$x+0.3}] [expr {$y+0.6}]
    rect psc [expr {$x-0.085}] [expr {$y-0.35}] [expr {$x+0.085}] [expr {$y+0.35}]
    rect li [expr {$x-0.085}] [expr {$y-0.45}] [expr {$x+0.085}] [expr {$y+0.45}]
    stack_li $x $y 3
}
# dummy column centred at cx; side = -1 at the left end, +1 at the right
proc dummy {cx cy side} {
    global mw mim_y0 mh
    foreach s {1 -1} {
        mim_half $cx $cy $s 1
        set y [expr {$cy + $s * ($mim_y0 + $mh / 2.0)}]
        set xe [expr {$cx + $side * $mw / 2.0}]
        rect m3 $xe [expr {$y-0.4}] [expr {$xe+$side*1.2}] [expr {$y+0.4}]
        vss_tie [expr {$xe+$side*0.8}] $y
    }
}

# ---- the row ----
set cy 0.0
set x_row0 0.0
set x [expr {$x_row0 + $dw}]
set xdum_l [expr {$x_row0 + $dw / 2.0}]
set x [expr {$x + $dgap - $gap_g}]
foreach b $bits {
    set x [expr {$x + $gap_g}]
    set xdrop($b) [expr {$x - $gap_g / 2.0}]
    set xg0($b) $x
    for {set k 0} {$k < $nunits($b)} {incr k} {
        if {$nunits($b) == 1} { set nm xu$b } else { set nm xu$b[lindex {a b c d} $k] }
        unit $x $cy $nm
        set x [expr {$x + $uw}]
    }
    # the group's g and xb join its drop
    rect m1 [expr {$xdrop($b)-0.16}] [expr {$cy-0.16}] $xg0($b) [expr {$cy+0.16}]
    rect m3 [expr {$xdrop($b)-0.3}] [expr {$cy-0.3}] $xg0($b) [expr {$cy+0.3}]
}
set x_units0 [expr {$xg0(2) - $gap_g}]
set x_units1 $x
set xdum_r [expr {$x + $dgap + $dw / 2.0}]
set x_row1 [expr {$x + $dgap + $dw}]
dummy $xdum_l $cy -1
dummy $xdum_r $cy 1
# buses: met5 over the units only, port labels at their middle
foreach {s net} {1 tp -1 tn} {
    set y0 [expr {$cy + $s * $bus_y0}]
    set y1 [expr {$cy + $s * $bus_y1}]
    rect m5 $x_units0 $y0 $x_units1 $y1
    set xm [expr {($x_units0 + $x_units1) / 2.0}]
    lbl $net m5 [expr {$xm-1.0}] $y0 [expr {$xm+1.0}] $y1
}
puts "KB unit [format %.2f $uw] x [format %.2f [expr {2*$row_top}]] um, row [format %.2f [expr {$x_row1-$x_row0}]] um, bus [format %.2f [expr {$x_units1-$x_units0}]] um"
puts "KB rx snake: $rx_nx x [r5 $rx_seg] um; rg $nx(rg) x $seg(rg), rpd $nx(rpd) x $seg(rpd), rd $nx(rd) x $seg(rd), rl $nx(rl) x $seg(rl)"

# ---- bias of each bit (kumtank_band_bias) ----
# A block: snakes with their terminals on the far side from the row; beyond
# them four met2 lines: b, vss, xb, vdd. Stubs from the terminals are met1
# (they cross the lines). s = 1: block below the row (lines at its bottom);
# s = -1: above the row, mirrored. g (met1) and xb (met3) come from the drop
# at xd along the block's centre line by.
set lb_y   -13.3
set lvss_y -14.1
set lxb_y  -14.9
set lvdd_y -15.7
set rb_y0  -12.5                       ;# bias snakes' terminal end
set pad_y  -12.0                       ;# contact on a terminal pad
proc wid {key} { return [expr {0.83 * $::nx($key) - 0.48}] }
proc yy {dy} { return [expr {$::by + $::bs * $dy}] }
proc term {x line {py ""}} {
    global pad_y
    if {$py eq ""} { set py [yy $pad_y] }
    stack_li $x $py 1
    set ly [yy $line]
    rect m1 [expr {$x-0.16}] [expr {$ly-$::bs*0.26}] [expr {$x+0.16}] $py
    rect via1 [expr {$x-0.16}] [expr {$ly-0.2}] [expr {$x+0.16}] [expr {$ly+0.2}]
}
proc bias_snake {key x} {
    global cell seg rb_y0 bs
    if {$bs > 0} { set o 0 } else { set o 180 }
    place $cell($key) $o [expr {$x + [wid $key]/2.0}] [yy [expr {$rb_y0 + $seg($key)/2.0}]]
    return [list [expr {$x + 0.175}] [expr {$x + [wid $key] - 0.175}]]
}
proc bias_width {} {
    return [expr {1.5 + [wid rg] + 1.0 + [wid rpd] + 1.0 + 1.7 + 1.6 + [wid rl] + 1.0 + 2*[wid rd] + 1.0 + 0.5}]
}
proc bias_block {b xo xd} {
    global c_pd lb_y lvss_y lxb_y lvdd_y pad_y bs
    set x_rg  [expr {$xo + 1.5}]
    set x_rpd [expr {$x_rg + [wid rg] + 1.0}]
    set x_tap [expr {$x_rpd + [wid rpd] + 1.0}]
    set x_npd [expr {$x_tap + 0.5 + 1.2}]
    set x_rl  [expr {$x_npd + 1.6}]
    set x_rbb [expr {$x_rl + [wid rl] + 1.0}]
    set x_rt  [expr {$x_rbb + [wid rd] + 1.0}]
    set x_lend [expr {$x_rt + [wid rd] + 0.5}]
    # gate feed b -> g: g pad up to the block's centre line, on to the drop
    lassign [bias_snake rg $x_rg] pg pb
    stack_li $pg [yy $pad_y] 1
    rect m1 [expr {$pg-0.16}] [yy $pad_y] [expr {$pg+0.16}] [yy 0.16]
    rect m1 [expr {$xd-0.16}] [yy -0.16] [expr {$pg+0.16}] [yy 0.16]
    term $pb $lb_y
    # pin pull-down b -> vss
    lassign [bias_snake rpd $x_rpd] pa pv
    term $pa $lb_y
    term $pv $lvss_y
    # substrate tap, and the pull-down nfet (gate b, drain xt, source vss)
    set ty [yy -9.0]
    rect psd $x_tap [expr {$ty-2.0}] [expr {$x_tap+0.5}] [expr {$ty+2.0}]
    rect psc [expr {$x_tap+0.165}] [expr {$ty-1.5}] [expr {$x_tap+0.335}] [expr {$ty+1.5}]
    rect li  [expr {$x_tap+0.165}] [expr {$ty-1.6}] [expr {$x_tap+0.335}] [expr {$ty+1.6}]
    if {$bs > 0} { set o 0 } else { set o 180 }
    place $c_pd $o $x_npd $ty
    # (generator: S/D strips at +-0.22, gate pad met1 0.505-0.735 on the
    # far side)
    set sx [expr {$x_npd - 0.22}]
    set dx [expr {$x_npd + 0.22}]
    rect li [expr {$x_tap+0.165}] [expr {$ty-0.085}] [expr {$sx}] [expr {$ty+0.085}]
    term [expr {$x_tap+0.25}] $lvss_y [yy -10.0]
    # gate pad (far side of the device) straight on to the b line
    set gpy [expr {$ty - $bs*0.52}]
    rect m1 [expr {$x_npd-0.145}] [yy [expr {$lb_y-0.26}]] [expr {$x_npd+0.145}] $gpy
    rect via1 [expr {$x_npd-0.145}] [yy [expr {$lb_y-0.2}]] [expr {$x_npd+0.145}] [yy [expr {$lb_y+0.2}]]
    # drain (met1) right, past the device, and down to the lift resistor's
    # first terminal (xt); the lift's other terminal goes to the xb line
    rect m1 [expr {$dx-0.13}] [expr {$ty-0.26}] [expr {$dx+0.13}] [expr {$ty+0.26}]
    set xt_x [expr {$x_npd + 0.9}]
    rect m1 [expr {$dx-0.13}] [expr {$ty-0.16}] [expr {$xt_x+0.16}] [expr {$ty+0.16}]
    rect m1 [expr {$xt_x-0.16}] [yy $pad_y] [expr {$xt_x+0.16}] $ty
    lassign [bias_snake rl $x_rl] pt px
    stack_li $pt [yy $pad_y] 1
    rect m1 [expr {$xt_x-0.16}] [yy [expr {$pad_y-0.16}]] [expr {$pt+0.16}] [yy [expr {$pad_y+0.16}]]
    term $px $lxb_y
    # xb: the drop from the block's centre line (met3) down to the xb line
    rect m3 [expr {$dx-0.1}] [yy [expr {$lxb_y-0.3}]] [expr {$dx+0.5}] [yy 0.3]
    rect m3 [expr {$xd-0.3}] [yy -0.3] [expr {$dx+0.5}] [yy 0.3]
    rect via2 [expr {$dx}] [yy [expr {$lxb_y-0.2}]] [expr {$dx+0.4}] [yy [expr {$lxb_y+0.2}]]
    # divider: vss - Rb - xb - Rt - vdd
    lassign [bias_snake rd $x_rbb] p1 p2
    term $p1 $lxb_y
    term $p2 $lvss_y
    lassign [bias_snake rd $x_rt] p1 p2
    term $p1 $lvdd_y
    term $p2 $lxb_y
    # the block's own lines (met2): b and xb
    rect m2 [expr {$x_rg-0.5}] [yy [expr {$lb_y-0.2}]] [expr {$x_lend}] [yy [expr {$lb_y+0.2}]]
    rect m2 [expr {$x_npd-0.5}] [yy [expr {$lxb_y-0.2}]] [expr {$x_lend}] [yy [expr {$lxb_y+0.2}]]
    lbl b$b m2 [expr {$x_lend-1.0}] [yy [expr {$lb_y-0.2}]] [expr {$x_lend}] [yy [expr {$lb_y+0.2}]]
    return [list [expr {$x_rpd-0.5}] $x_lend]
}
# the drops: g (met1) and xb (met3) from the row's centre line to a block's
set bwid [bias_width]
set by_lo [expr {$cy - $row_top - 14.0}]
set by_hi [expr {$cy + $row_top + 14.0}]
# bits 2 and 0 below (bit 0's block right of bit 2's), bit 1 above
set blk(2) [list 1 $by_lo [expr {$xdrop(2) - 1.0}]]
set blk(0) [list 1 $by_lo [expr {$xdrop(2) - 1.0 + $bwid + 1.0}]]
set blk(1) [list -1 $by_hi [expr {$xdrop(1) - 1.0}]]
set x_end $x_row1
foreach b $bits {
    lassign $blk($b) bs by xo
    set xd $xdrop($b)
    rect m1 [expr {$xd-0.16}] $cy [expr {$xd+0.16}] $by
    rect m3 [expr {$xd-0.3}] $cy [expr {$xd+0.3}] $by
    lassign [bias_block $b $xo $xd] lx0($b) lx1($b)
    set x_end [expr {max($x_end, $lx1($b))}]
}
# vss and vdd: met2 lines along each side's blocks, met3 straps at the right
# end join the two sides (and carry the ports)
set x_vss [expr {$x_end + 1.0}]
set x_vdd [expr {$x_vss + 3.0}]
foreach {bs by b0} [list 1 $by_lo 2 -1 $by_hi 1] {
    rect m2 $lx0($b0) [yy [expr {$lvss_y-0.2}]] [expr {$x_vss+2.0}] [yy [expr {$lvss_y+0.2}]]
    rect m2 $lx0($b0) [yy [expr {$lvdd_y-0.2}]] [expr {$x_vdd+2.0}] [yy [expr {$lvdd_y+0.2}]]
    rect via2 [expr {$x_vss+0.2}] [yy [expr {$lvss_y-0.2}]] [expr {$x_vss+1.8}] [yy [expr {$lvss_y+0.2}]]
    rect via2 [expr {$x_vdd+0.2}] [yy [expr {$lvdd_y-0.2}]] [expr {$x_vdd+1.8}] [yy [expr {$lvdd_y+0.2}]]
}
set y_lo [expr {$by_lo + $lvdd_y - 0.5}]
set y_hi [expr {$by_hi - $lvdd_y + 0.5}]
rect m3 $x_vss $y_lo [expr {$x_vss+2.0}] $y_hi
rect m3 $x_vdd $y_lo [expr {$x_vdd+2.0}] $y_hi
lbl vss m3 $x_vss [expr {$y_hi-2.0}] [expr {$x_vss+2.0}] $y_hi
lbl vdd m3 $x_vdd [expr {$y_hi-2.0}] [expr {$x_vdd+2.0}] $y_hi

# ---- flatten, check, write ----
select top cell
flatten kumtank_band
load kumtank_band
units microns
select top cell
set bb [box values]
puts "KB size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
file mkdir build/layout
gds write build/layout/kumtank_band.gds
puts "KB wrote build/layout/kumtank_band.gds"
# (after the write: Magic's DRC switches the CIF output style, and a GDS
# written after it lacks the high-po resistors' RPM layer)
if {[info exists ::env(KB_DRC)] && $::env(KB_DRC) ne "0"} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "KB magic drc (full): $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "KB drc: $why ([llength $boxes]) first: [lindex $boxes 0]"
        }
    }
}
quit -noprompt
