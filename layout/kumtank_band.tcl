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
# Floorplan (um; y up). Three rows, one a bit: b2 (four units) at the bottom,
# b1 (two) in the middle, b0 (one) on top, each row a dummy column, its units,
# a dummy column. Each unit is a column, point-symmetric about its switch:
#   tp bus (met4 + met5) along the row's top edge
#   MIM p (bottom plate met3 on tp, top plate capm/met4 on xp)
#   switch nfet, with Rp on its left and Rn on its right (poly snakes)
#   MIM n (bottom plate on tn, top plate on xn)
#   tn bus along the row's bottom edge
# The row's g (met1) and xb (met3) run along its centre line. The bits' bias
# (kumtank_band_bias) sit in one column right of the rows, with b, vdd and
# vss. tp and tn trunks (met5) run up the left side and join the rows' buses.
# Dummy columns hold two MIMs with their plates shorted (top plate tied to
# the bottom plate, which sits on the row's tp or tn bus): LVS drops them.
# The units' x nodes carry inner labels (xu2a_xp ...), the schematic's names.
# No .mag is saved: the script only writes the GDS.

# ---- sizes from cells/kumtank_band.sp (edit here to resize) ----
set mim_s   7.334   ;# unit MIM side (w = l), um
set sw_wf   4.2     ;# switch finger width: W 37.8 = 9 x 4.2
set sw_nf   9       ;# switch fingers (odd: five diffusion strips on each x)
set sw_l    0.15    ;# switch length
set rx_l    160     ;# x bias resistors, res_high_po_0p35 length
set rx_nx   10      ;# ... drawn as a snake of this many segments (even)
set rg_l    60      ;# gate feed b -> g
set rpd_l   1000    ;# pin pull-down, four l = 250 in series, one snake here
set rd_l    200     ;# xb divider, two of them (vdd-xb, xb-vss)
set pd_w    1.0     ;# xb pull-down nfet
set bias_seg 24.0   ;# longest snake segment in the bias column, um
# A snake's extracted length falls short of nx x segment by about 3.5 um
# (its end contacts sit inside the segments; measured with Magic's extract
# on 2 to 10 segments): each segment is lengthened by its share of that.
set snake_corr 3.5

set units_list {0 1 2 4 7}
set bits {2 1 0}
array set nunits {0 1 1 2 2 4}

# ---- helpers ----
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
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
set c_sw   [mk sky130_fd_pr__nfet_01v8 w $sw_wf l $sw_l nf $sw_nf guard 0]
set rx_seg [expr {($rx_l + $snake_corr) / $rx_nx}]
set c_rx   [mk sky130_fd_pr__res_high_po_0p35 l [r5 $rx_seg] nx $rx_nx snake 1 guard 0]
proc snake_nx {l segmax} {
    set n [expr {int(ceil(($l + $::snake_corr) / $segmax))}]
    if {$n % 2} { incr n }
    return $n
}
foreach {key l} [list rg $rg_l rpd $rpd_l rd $rd_l] {
    set nx($key) [snake_nx $l $bias_seg]
    set seg($key) [r5 [expr {($l + $snake_corr) / $nx($key)}]]
    set cell($key) [mk sky130_fd_pr__res_high_po_0p35 l $seg($key) nx $nx($key) snake 1 guard 0]
}
set c_pd   [mk sky130_fd_pr__nfet_01v8 w $pd_w l 0.15 nf 1 guard 0 topc 0 botc 1]

# drawn hierarchically in kumtank_band_h, then flattened into kumtank_band
# (one cell in the GDS, as signoff reads it)
load kumtank_band_h
units microns
snap internal
box values 0 0 0 0

# ---- unit geometry, relative to the switch centre ----
# switch: fingers at pitch 0.48 um (L 0.15); strips at (i - nf/2) x 0.48
set pitch 0.48
set hw [expr {$sw_wf / 2.0}]                ;# half diffusion height
set dhx [expr {$sw_nf * $pitch / 2.0 + 0.145}] ;# half diffusion width
# MIM, oriented with its bottom-plate strip towards the row's bus
set ms [cellsize $c_mim 270]
set mw [lindex $ms 0]                        ;# met3 width  (side + 0.4)
set mh [lindex $ms 1]                        ;# met3 height (with the strip)
set mim_y0 4.2                               ;# met3 bottom edge above the switch
set strip_y0 [expr {$mim_y0 + $mh - 0.5}]    ;# bottom-plate met4 strip
set tpl_y1 [expr {$mim_y0 + $mh - 1.855}]    ;# top plate met4 top edge
set bus_y0 [expr {$strip_y0 + 0.01}]
set bus_y1 [expr {$bus_y0 + 3.0}]            ;# bus 3 um wide
# x bias snake
set rs [cellsize $c_rx 0]
set rw [lindex $rs 0]
set rh [lindex $rs 1]
set r_y0 -1.0                                ;# snake's terminal end
set rcx [expr {-($mw/2.0 + 0.7 + $rw/2.0)}]   ;# Rp centre x (Rn at -rcx)
set px [expr {$rcx + $rw/2.0 - 0.175}]       ;# Rp terminal on x
set qx [expr {$rcx - $rw/2.0 + 0.175}]       ;# Rp terminal on xb
set uw2 [expr {-$rcx + $rw/2.0 + 0.85}]      ;# unit half width
set uw [expr {2.0 * $uw2}]
set dw [expr {$mw + 2.0}]                    ;# dummy column width
set row_h [expr {2.0 * $bus_y1 + 2.0}]       ;# row pitch

# one MIM with its top plate brought down to met2 at x = cx (side +1 or -1)
proc mim_half {cx cy side dummy} {
    global c_mim mw mh mim_y0 tpl_y1 strip_y0
    set s $side
    if {$s > 0} { set o 270 } else { set o 90 }
    place $c_mim $o $cx [expr {$cy + $s * ($mim_y0 + $mh / 2.0)}]
    if {$dummy} {
        # dummy: top plate tied to the bottom-plate strip (a shorted MIM)
        set a [expr {$s * ($tpl_y1 - 0.2)}]
        set b [expr {$s * ($strip_y0 + 0.2)}]
        rect m4 [expr {$cx-1.0}] [expr {$cy+min($a,$b)}] [expr {$cx+1.0}] [expr {$cy+max($a,$b)}]
        return
    }
    # neck of the top plate (met4) down past the bottom plate, via3/via2 to met2
    # (the via stack's met3 keeps 1.34 um from the capm: capm.11)
    set a [expr {$s * 1.9}]
    set b [expr {$s * ($mim_y0 + 0.6)}]
    rect m4 [expr {$cx-0.6}] [expr {$cy+min($a,$b)}] [expr {$cx+0.6}] [expr {$cy+max($a,$b)}]
    set a [expr {$s * 2.0}]
    set b [expr {$s * 2.6}]
    rect via3 [expr {$cx-0.3}] [expr {$cy+min($a,$b)}] [expr {$cx+0.3}] [expr {$cy+max($a,$b)}]
    rect via2 [expr {$cx-0.3}] [expr {$cy+min($a,$b)}] [expr {$cx+0.3}] [expr {$cy+max($a,$b)}]
    rect m3 [expr {$cx-0.4}] [expr {$cy+min($a,$b)-0.1}] [expr {$cx+0.4}] [expr {$cy+max($a,$b)+0.1}]
    set a [expr {$s * 0.3}]
    set b [expr {$s * 2.7}]
    rect m2 [expr {$cx-0.5}] [expr {$cy+min($a,$b)}] [expr {$cx+0.5}] [expr {$cy+max($a,$b)}]
}

# one unit, switch centre at cx cy (all below is relative, then shifted)
proc unit {cx cy name} {
    global c_sw c_rx sw_nf pitch hw dhx rcx rw rh r_y0 px qx uw2
    pushbox
    # switch
    place $c_sw 0 $cx $cy
    # drains (even strips) to the xp bar above the centre, sources (odd) to
    # the xn bar below it, through via1 on the strips' met1
    for {set i 0} {$i <= $sw_nf} {incr i} {
        set x [expr {$cx + ($i - $sw_nf/2.0) * $pitch}]
        if {$i % 2 == 0} { set y0 0.6 } else { set y0 -1.6 }
        rect m1 [expr {$x-0.13}] [expr {$cy+$y0-0.06}] [expr {$x+0.13}] [expr {$cy+$y0+1.06}]
        rect via1 [expr {$x-0.13}] [expr {$cy+$y0}] [expr {$x+0.13}] [expr {$cy+$y0+1.0}]
    }
    rect m2 [expr {$cx+$px-0.2}] [expr {$cy+0.3}] [expr {$cx+$dhx+0.1}] [expr {$cy+1.9}]
    rect m2 [expr {$cx-$dhx-0.1}] [expr {$cy-1.9}] [expr {$cx-$px+0.2}] [expr {$cy-0.3}]
    # the x nodes carry the schematic's names (inner labels, no ports), so
    # the extracted netlist keeps them for the benches' probes
    box values [r5 [expr {$cx-0.2}]] [r5 [expr {$cy+1.0}]] [r5 [expr {$cx+0.2}]] [r5 [expr {$cy+1.2}]]
    label ${name}_xp c m2
    box values [r5 [expr {$cx-0.2}]] [r5 [expr {$cy-1.2}]] [r5 [expr {$cx+0.2}]] [r5 [expr {$cy-1.0}]]
    label ${name}_xn c m2
    # gates: the generator's pads alternate above and below the fingers;
    # met1 bars join them, and met1 on both sides joins the bars and
    # carries the row's g line through
    set gx [expr {$dhx + 0.145}]
    set gy0 [expr {$hw + 0.16}]
    set gy1 [expr {$hw + 0.39}]
    rect m1 [expr {$cx-$gx-0.3}] [expr {$cy+$gy0}] [expr {$cx+$gx+0.3}] [expr {$cy+$gy1}]
    rect m1 [expr {$cx-$gx-0.3}] [expr {$cy-$gy1}] [expr {$cx+$gx+0.3}] [expr {$cy-$gy0}]
    rect m1 [expr {$cx-$gx-0.3}] [expr {$cy-$gy1}] [expr {$cx-$gx}] [expr {$cy+$gy1}]
    rect m1 [expr {$cx+$gx}] [expr {$cy-$gy1}] [expr {$cx+$gx+0.3}] [expr {$cy+$gy1}]
    rect m1 [expr {$cx-$uw2}] [expr {$cy-0.16}] [expr {$cx-$gx}] [expr {$cy+0.16}]
    rect m1 [expr {$cx+$gx}] [expr {$cy-0.16}] [expr {$cx+$uw2}] [expr {$cy+0.16}]
    # MIMs
    mim_half $cx $cy 1 0
    mim_half $cx $cy -1 0
    # Rp (left, terminals at its bottom) and Rn (right, turned half round)
    place $c_rx 0 [expr {$cx+$rcx}] [expr {$cy+$r_y0+$rh/2.0}]
    place $c_rx 180 [expr {$cx-$rcx}] [expr {$cy-$r_y0-$rh/2.0}]
    # x terminals up to the x bars (met2); xb terminals up to the xb line (met3)
    stack_li [expr {$cx+$px}] [expr {$cy+0.75}] 2
    stack_li [expr {$cx-$px}] [expr {$cy-0.75}] 2
    stack_li [expr {$cx+$qx}] [expr {$cy+0.75}] 3
    stack_li [expr {$cx-$qx}] [expr {$cy-0.75}] 3
    rect m3 [expr {$cx+$qx-0.3}] [expr {$cy-0.3}] [expr {$cx+$qx+0.3}] [expr {$cy+1.05}]
    rect m3 [expr {$cx-$qx-0.3}] [expr {$cy-1.05}] [expr {$cx-$qx+0.3}] [expr {$cy+0.3}]
    # substrate taps (vss) on both column edges, li only (joined by the substrate)
    foreach s {-1 1} {
        set xe [expr {$cx + $s*$uw2}]
        rect psd [expr {$xe-0.25}] [expr {$cy-10.0}] [expr {$xe+0.25}] [expr {$cy+10.0}]
        rect psc [expr {$xe-0.085}] [expr {$cy-9.5}] [expr {$xe+0.085}] [expr {$cy-1.0}]
        rect psc [expr {$xe-0.085}] [expr {$cy+1.0}] [expr {$xe+0.085}] [expr {$cy+9.5}]
        rect li [expr {$xe-0.085}] [expr {$cy-9.6}] [expr {$xe+0.085}] [expr {$cy+9.6}]
    }
    popbox
}

proc dummy {cx cy} {
    mim_half $cx $cy 1 1
    mim_half $cx $cy -1 1
}

# ---- rows ----
set trunk_w 4.0
set x_tn0 0.0                                 ;# tn trunk, met5
set x_tp0 [expr {$x_tn0 + $trunk_w + 2.0}]    ;# tp trunk, met5
set x_row0 [expr {$x_tp0 + $trunk_w + 2.0}]   ;# left edge of every row
set row_w_max [expr {2*$dw + $nunits(2)*$uw}]
set x_bias0 [expr {$x_row0 + $row_w_max + 2.0}]
set y_row(2) 0.0
set y_row(1) $row_h
set y_row(0) [expr {2*$row_h}]

foreach b $bits {
    set cy $y_row($b)
    set x $x_row0
    dummy [expr {$x + $dw/2.0}] $cy
    set x [expr {$x + $dw}]
    for {set k 0} {$k < $nunits($b)} {incr k} {
        if {$nunits($b) == 1} { set nm xu$b } else { set nm xu$b[lindex {a b c d} $k] }
        unit [expr {$x + $uw2}] $cy $nm
        set x [expr {$x + $uw}]
    }
    dummy [expr {$x + $dw/2.0}] $cy
    set x_end [expr {$x + $dw}]
    # tp bus: met4 on the strips, met5 over it, out to the tp trunk
    rect m4 $x_tp0 [expr {$cy+$bus_y0}] $x_end [expr {$cy+$bus_y1}]
    rect m5 $x_tp0 [expr {$cy+$bus_y0}] $x_end [expr {$cy+$bus_y1}]
    rect via4 [expr {$x_tp0+0.3}] [expr {$cy+$bus_y0+0.3}] [expr {$x_end-0.3}] [expr {$cy+$bus_y1-0.3}]
    # tn bus: met4 under the tp trunk to the tn trunk, met5 over the row
    rect m4 $x_tn0 [expr {$cy-$bus_y1}] $x_end [expr {$cy-$bus_y0}]
    rect m5 $x_row0 [expr {$cy-$bus_y1}] $x_end [expr {$cy-$bus_y0}]
    rect via4 [expr {$x_row0+0.3}] [expr {$cy-$bus_y1+0.3}] [expr {$x_end-0.3}] [expr {$cy-$bus_y0-0.3}]
    rect via4 [expr {$x_tn0+0.3}] [expr {$cy-$bus_y1+0.3}] [expr {$x_tn0+$trunk_w-0.3}] [expr {$cy-$bus_y0-0.3}]
    # g (met1) and xb (met3) along the centre line, out to the bias column
    # (the units carry g through themselves, round their switches)
    rect m1 [expr {$x_end-$dw}] [expr {$cy-0.16}] [expr {$x_bias0+1.0}] [expr {$cy+0.16}]
    rect m3 $x_row0 [expr {$cy-0.3}] [expr {$x_bias0+1.0}] [expr {$cy+0.3}]
    set row_end($b) $x_end
}
# trunks
set y_bot [expr {$y_row(2) - $bus_y1}]
set y_top [expr {$y_row(0) + $bus_y1}]
rect m5 $x_tn0 $y_bot [expr {$x_tn0+$trunk_w}] $y_top
rect m5 $x_tp0 $y_bot [expr {$x_tp0+$trunk_w}] $y_top
lbl tn m5 $x_tn0 $y_bot [expr {$x_tn0+$trunk_w}] [expr {$y_bot+$trunk_w}]
lbl tp m5 $x_tp0 [expr {$y_top-$trunk_w}] [expr {$x_tp0+$trunk_w}] $y_top

puts "KB unit [format %.2f $uw] x [format %.2f $row_h] um, dummy column [format %.2f $dw] um"
puts "KB rx snake: $rx_nx x [r5 $rx_seg] um; rg $nx(rg) x $seg(rg), rpd $nx(rpd) x $seg(rpd), rd $nx(rd) x $seg(rd)"

# ---- bias of each bit (kumtank_band_bias), one block right of each row ----
# Snakes with their terminals at the bottom; below them four met2 lines:
# b, vss, xb, vdd. Stubs from the terminals are met1 (they cross the lines).
set lb_y   -13.3
set lvss_y -14.1
set lxb_y  -14.9
set lvdd_y -15.7
set rb_y0  -12.5                       ;# bias snakes' terminal end
set pad_y  -12.0                       ;# contact on a terminal pad
proc wid {key} { return [expr {0.83 * $::nx($key) - 0.48}] }
proc term {x cy line {py ""}} {
    global pad_y
    if {$py eq ""} { set py [expr {$cy + $pad_y}] }
    stack_li $x $py 1
    set ly [expr {$cy + $line}]
    rect m1 [expr {$x-0.16}] [expr {$ly-0.26}] [expr {$x+0.16}] $py
    rect via1 [expr {$x-0.16}] [expr {$ly-0.2}] [expr {$x+0.16}] [expr {$ly+0.2}]
}
proc bias_snake {key x cy} {
    global cell seg rb_y0
    place $cell($key) 0 [expr {$x + [wid $key]/2.0}] [expr {$cy + $rb_y0 + $seg($key)/2.0}]
    return [list [expr {$x + 0.175}] [expr {$x + [wid $key] - 0.175}]]
}
set xb0 [expr {$x_bias0 + 1.5}]
set x_rg  $xb0
set x_rpd [expr {$x_rg + [wid rg] + 1.0}]
set x_tap [expr {$x_rpd + [wid rpd] + 1.0}]
set x_npd [expr {$x_tap + 0.5 + 1.2}]
set x_rbb [expr {$x_npd + 1.6}]
set x_rt  [expr {$x_rbb + [wid rd] + 1.0}]
set x_lend [expr {$x_rt + [wid rd] + 0.5}]
set x_vss [expr {$x_lend + 1.0}]
set x_vdd [expr {$x_vss + 3.0}]
foreach b $bits {
    set cy $y_row($b)
    # gate feed b -> g: g pad up to the row's g line
    lassign [bias_snake rg $x_rg $cy] pg pb
    stack_li $pg [expr {$cy + $pad_y}] 1
    rect m1 [expr {$pg-0.16}] [expr {$cy+$pad_y}] [expr {$pg+0.16}] [expr {$cy+0.16}]
    rect m1 [expr {$x_bias0}] [expr {$cy-0.16}] [expr {$pg+0.16}] [expr {$cy+0.16}]
    term $pb $cy $lb_y
    # pin pull-down b -> vss
    lassign [bias_snake rpd $x_rpd $cy] pa pv
    term $pa $cy $lb_y
    term $pv $cy $lvss_y
    # substrate tap, and the pull-down nfet (gate b, drain xb, source vss)
    set ty [expr {$cy - 9.0}]
    rect psd $x_tap [expr {$ty-2.0}] [expr {$x_tap+0.5}] [expr {$ty+2.0}]
    rect psc [expr {$x_tap+0.165}] [expr {$ty-1.5}] [expr {$x_tap+0.335}] [expr {$ty+1.5}]
    rect li  [expr {$x_tap+0.165}] [expr {$ty-1.6}] [expr {$x_tap+0.335}] [expr {$ty+1.6}]
    place $c_pd 0 $x_npd $ty
    # (generator: S/D strips at +-0.22, gate pad met1 0.505-0.735 below)
    set sx [expr {$x_npd - 0.22}]
    set dx [expr {$x_npd + 0.22}]
    rect li [expr {$x_tap+0.165}] [expr {$ty-0.085}] [expr {$sx}] [expr {$ty+0.085}]
    term [expr {$x_tap+0.25}] $cy $lvss_y [expr {$ty-1.0}]
    # gate pad (below the device) straight down to the b line
    set gpy [expr {$ty - 0.52}]
    rect m1 [expr {$x_npd-0.145}] [expr {$cy+$lb_y-0.26}] [expr {$x_npd+0.145}] $gpy
    rect via1 [expr {$x_npd-0.145}] [expr {$cy+$lb_y-0.2}] [expr {$x_npd+0.145}] [expr {$cy+$lb_y+0.2}]
    # drain up to the row's xb line (met3), and down to the xb line (met2)
    rect m1 [expr {$dx-0.13}] [expr {$ty-0.26}] [expr {$dx+0.13}] [expr {$ty+0.26}]
    rect via1 [expr {$dx-0.13}] [expr {$ty-0.2}] [expr {$dx+0.13}] [expr {$ty+0.2}]
    rect m2 [expr {$dx-0.2}] [expr {$ty-0.3}] [expr {$dx+0.4}] [expr {$ty+0.3}]
    rect via2 [expr {$dx}] [expr {$ty-0.2}] [expr {$dx+0.4}] [expr {$ty+0.2}]
    rect m3 [expr {$dx-0.1}] [expr {$cy+$lxb_y-0.3}] [expr {$dx+0.5}] [expr {$cy+0.3}]
    rect m3 $x_bias0 [expr {$cy-0.3}] [expr {$dx+0.5}] [expr {$cy+0.3}]
    rect via2 [expr {$dx}] [expr {$cy+$lxb_y-0.2}] [expr {$dx+0.4}] [expr {$cy+$lxb_y+0.2}]
    # divider: vss - Rb - xb - Rt - vdd
    lassign [bias_snake rd $x_rbb $cy] p1 p2
    term $p1 $cy $lxb_y
    term $p2 $cy $lvss_y
    lassign [bias_snake rd $x_rt $cy] p1 p2
    term $p1 $cy $lvdd_y
    term $p2 $cy $lxb_y
    # the four lines (met2)
    rect m2 [expr {$x_rg-0.5}] [expr {$cy+$lb_y-0.2}] [expr {$x_lend}] [expr {$cy+$lb_y+0.2}]
    rect m2 [expr {$x_rpd-0.5}] [expr {$cy+$lvss_y-0.2}] [expr {$x_vss+2.0}] [expr {$cy+$lvss_y+0.2}]
    rect m2 [expr {$x_npd-0.5}] [expr {$cy+$lxb_y-0.2}] [expr {$x_lend}] [expr {$cy+$lxb_y+0.2}]
    rect m2 [expr {$x_rt-0.5}] [expr {$cy+$lvdd_y-0.2}] [expr {$x_vdd+2.0}] [expr {$cy+$lvdd_y+0.2}]
    rect via2 [expr {$x_vss+0.2}] [expr {$cy+$lvss_y-0.2}] [expr {$x_vss+1.8}] [expr {$cy+$lvss_y+0.2}]
    rect via2 [expr {$x_vdd+0.2}] [expr {$cy+$lvdd_y-0.2}] [expr {$x_vdd+1.8}] [expr {$cy+$lvdd_y+0.2}]
    lbl b$b m2 [expr {$x_lend-1.0}] [expr {$cy+$lb_y-0.2}] [expr {$x_lend}] [expr {$cy+$lb_y+0.2}]
}
# vss and vdd straps (met3) join the three bias blocks
rect m3 $x_vss [expr {$y_row(2)-$bus_y1-0.5}] [expr {$x_vss+2.0}] [expr {$y_row(0)+$bus_y1}]
rect m3 $x_vdd [expr {$y_row(2)-$bus_y1-0.5}] [expr {$x_vdd+2.0}] [expr {$y_row(0)+$bus_y1}]
lbl vss m3 $x_vss [expr {$y_row(0)+$bus_y1-2.0}] [expr {$x_vss+2.0}] [expr {$y_row(0)+$bus_y1}]
lbl vdd m3 $x_vdd [expr {$y_row(0)+$bus_y1-2.0}] [expr {$x_vdd+2.0}] [expr {$y_row(0)+$bus_y1}]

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
