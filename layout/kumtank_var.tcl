# kumtank_var layout: the tuning varactor of the Kumtank tank, with its biases.
#
# Draws cells/kumtank_var.sp from the kit's device generators and plain
# paint, and writes build/layout/kumtank_var.gds. Run from the project's root:
#   mkdir -p build/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/kumtank_var.tcl
# With KV_DRC=1 in the environment it also prints Magic's full DRC count.
#
# Floorplan (um; y up; the top part mirror-symmetric about x = 0, tp on the
# left, tn on the right):
#   - varactor array at the centre: eight pfet units (W 30 = 6 x 5, L 1)
#     in two rows of four, one n-well (nw) with an n-tap ring (li + met1)
#     and a p-tap ring (vss) round it. Top row A B A B, bottom row B A B A
#     (A on gp, B on gn): the centroids coincide at the centre, and the
#     mirror about x = 0 exchanges A and B. Each unit's gate contacts face
#     its row's outer edge (met1 bar); its S/D strips reach the vtune bar
#     (met1) on the array's centre line. Gate tracks (met2) run above and
#     below the array, one on gp and one on gn each, each trimmed to the
#     units it serves (a track's fringe loads the gate: about 84 aF/um).
#     The block is about 113 x 223 um (the two filters take most of it).
#   - gp: tracks out to the left, a met2 spine, the gate resistor Rgp
#     (res_high_po_1p41, vertical) to vss, and the bottom plates (met3) of the
#     two coupling MIMs (10x10), one above the other; their top plates (met4)
#     are joined by the tp trunk on met5. gn: the mirror image on the right.
#   - vtune: met3 from the vtune bar at the centre up into the vtune filter
#     above the array: six 30x30 MIMs (3 x 2) on one met3 sheet (their
#     bottom plates, vtune), top plates joined by a met5 sheet on vss, which
#     a met5 strap down the left edge takes to the vss line.
#   - below: an nw line (met2) and a vss line (met2) across the block;
#     the filter: four rows of ten snakes (res_high_po_0p35), terminals at
#     the bottom, in series from nwr (bottom row, left) up to nw (top row,
#     left), the rows joined at alternate ends (met1); over them twelve
#     30x30 MIMs (3 x 4) on one met3 sheet (bottom plates, vss, via2 to the
#     vss line), top plates on nw joined by met5, which an arm takes to the
#     nw riser at the right;
#     the mirror row at the bottom: pfets (xpo, xpd, own n-well on vdd), then
#     the eight-nfet stack on ibias, the reference diode xmw (nfet 1/4,
#     drain and gate on nwr) at its right end, p-tap and the vss line.
# Ports (labels on metal, top cell): tp tn (met5), vtune (met3), ibias (met1),
# vdd vss (met2). Inner labels gp gn nw nwr pm: the schematic's names, so
# that benches probe the same nets on the extracted netlist.
# No .mag is saved: the script only writes the GDS.

# ---- sizes from cells/kumtank_var.sp (edit here to resize) ----
set var_wf   5.0    ;# varactor finger width: W 30 = 6 x 5.0
set var_nf   6      ;# fingers a unit (even: S/D strips all on vtune)
set var_l    1.0    ;# varactor L (less overlap C than 0.5 at the same W L)
set cc_s     10     ;# coupling MIM side (2 a side, 412 fF)
set rg_l     4      ;# gate resistor res_high_po_1p41 length (about 1.2 kohm)
set nb_wf    4      ;# well-bias nfet finger: 8/0.5 in 2 fingers (xmd's unit)
set nb_l     0.5
set pb_wf    4      ;# mirror pfet finger: 8/2 in 2 fingers
set pb_l     2
set mw_w     1.0    ;# reference diode xmw, nfet W (one finger)
set mw_l     4      ;# ... and L: Vgs at 10 uA about 1.19 V, no poly in it
set rf_l     270    ;# filter resistors: rf_rows rows of ten snakes in series
set rf_nx    10     ;# ... (40 x 301 kohm, 12.0 Mohm)
set rf_rows  4
set cw_s     30     ;# nw decoupling MIM side, cw_rows x 3 over the snakes
set cw_rows  4      ;# ... (12 x 1.82 pF, 21.8 pF)
set cv_s     30     ;# vtune filter MIM side, cv_rows x 3 above the array
set cv_rows  2      ;# ... (6 x 1.82 pF, 10.9 pF)
# A snake's extracted length falls short of nx x segment by about 3.5 um
# (its end contacts sit inside the outer segments; as in the band's script):
# each segment is lengthened by its share of that.
set snake_corr 3.5

# ---- floorplan numbers ----
set Yrow  [expr {$var_wf / 2.0 + 0.75}]  ;# row origins at +-Yrow (bottom row flipped)
set mim_x 46.6      ;# coupling MIM centres at +-mim_x, y +-mim_y
set mim_y 5.8
set rg_x  39.0      ;# gate resistor centres at +-rg_x
set Ysn  -29.0      ;# top filter row's centre (snakes and MIMs)
set Py   32.0       ;# filter rows' pitch (MIM bottom plates 1.6 apart)
set Px   34.0       ;# MIM columns' pitch, at -Px, 0, +Px
set Ym   [expr {$Ysn - ($rf_rows - 1) * $Py - 18.5}]  ;# mirror row's device origin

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
    set name [string map {sky130_fd_pr__ kv_} $dev]_[magic::get_gencell_hash $p]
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
# place a generator cell with its origin (the device's centre) at x y
proc put {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [r5 $x] [r5 $y]
    select clear
}
# a MIM unit of side S (generator cell c, bottom-plate pickup to the right)
# at x y, with a via4 field over its top plate (met4: x -S/2-0.535 ..
# S/2-0.925, y +-(S/2-0.195), inset 0.45)
proc put_mim {c S x y} {
    put $c 0 $x $y
    rect via4 [expr {$x-$S/2.0-0.085}] [expr {$y-$S/2.0+0.645}] [expr {$x+$S/2.0-1.375}] [expr {$y+$S/2.0-0.645}]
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
# met1 -> met2 (via1), met2 -> met3 (via2) at x y, 0.4 um square pads
proc v12 {x y} {
    rect via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc v23 {x y} {
    rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
# a tap strip (li over contacts over diffusion), horizontal or vertical,
# with mcon + met1 along it when m1 is set
proc tap {kind x1 y1 x2 y2 {m1 0}} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]
    set cy [expr {($y1+$y2)/2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect $c [expr {$x1+0.3}] [expr {$cy-0.085}] [expr {$x2-0.3}] [expr {$cy+0.085}]
        rect li [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]
        if {$m1} {
            rect mcon [expr {$x1+0.4}] [expr {$cy-0.115}] [expr {$x2-0.4}] [expr {$cy+0.115}]
            rect m1 [expr {$x1+0.3}] [expr {$cy-0.2}] [expr {$x2-0.3}] [expr {$cy+0.2}]
        }
    } else {
        rect $c [expr {$cx-0.085}] [expr {$y1+0.3}] [expr {$cx+0.085}] [expr {$y2-0.3}]
        rect li [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]
        if {$m1} {
            rect mcon [expr {$cx-0.115}] [expr {$y1+0.4}] [expr {$cx+0.115}] [expr {$y2-0.4}]
            rect m1 [expr {$cx-0.2}] [expr {$y1+0.3}] [expr {$cx+0.2}] [expr {$y2-0.3}]
        }
    }
}
proc lbl {name layer x1 y1 x2 y2} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    label $name c $layer
    port make
}
proc ilbl {name layer x1 y1 x2 y2} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    label $name c $layer
}

# ---- devices ----
# varactor unit: gate contacts on one side only (L 1 leaves room), no guard
set c_var [mk sky130_fd_pr__pfet_01v8 w $var_wf l $var_l nf $var_nf guard 0 topc 1 botc 0]
set c_cc  [mk sky130_fd_pr__cap_mim_m3_1 w $cc_s l $cc_s]
set c_rg  [mk sky130_fd_pr__res_high_po_1p41 l $rg_l guard 0]
set c_nb  [mk sky130_fd_pr__nfet_01v8 w $nb_wf l $nb_l nf 2 guard 0 topc 1 botc 0]
set c_pb  [mk sky130_fd_pr__pfet_01v8 w $pb_wf l $pb_l nf 2 guard 0 topc 1 botc 0]
set c_cw  [mk sky130_fd_pr__cap_mim_m3_1 w $cw_s l $cw_s]
set c_cv  [mk sky130_fd_pr__cap_mim_m3_1 w $cv_s l $cv_s]
set rf_seg [r5 [expr {($rf_l + $snake_corr) / $rf_nx}]]
set c_rf  [mk sky130_fd_pr__res_high_po_0p35 l $rf_seg nx $rf_nx snake 1 guard 0]
set c_mw  [mk sky130_fd_pr__nfet_01v8 w $mw_w l $mw_l nf 1 guard 0 topc 1 botc 0]

# drawn hierarchically in kumtank_var_h, then flattened into kumtank_var
load kumtank_var_h
units microns
snap internal
box values 0 0 0 0

# ---- varactor array ----
# generator geometry of a unit (origin at its centre, gate contacts up):
# S/D strips met1 at x = -7.74 + 1.29 j (j = 0..12), y -1.43..1.07;
# gate pads met1 y 1.275..1.505, x within +-7.6; diffusion x +-7.885.
set sd_x0  [expr {-($var_nf / 2.0) * ($var_l + 0.29)}]
set sd_p   [expr {$var_l + 0.29}]
set dhx    [expr {-$sd_x0 + 0.145}]
set g_y0   [expr {$var_wf / 2.0 - 0.18 + 0.205}]    ;# 1.275
set d_y0   [expr {-$var_wf / 2.0 - 0.18}]           ;# -1.43
set d_y1   [expr {$var_wf / 2.0 - 0.18}]            ;#  1.07
set P      [expr {2.0 * $dhx + 1.23}]            ;# column pitch, 17.0 (diffusions 1.23 apart)
set trk_n  [expr {$Yrow + $g_y0 + 1.0}]   ;# near track (met2) bottom edge
set trk_f  [expr {$trk_n + 1.5}]          ;# far track bottom edge (1 um gap: gp-gn coupling)
set trk_w  0.5
set xa     [expr {1.5 * $P + $dhx}]       ;# array's diffusion half width
set ring_n [expr {$xa + 0.6}]             ;# n-tap ring inner edge (x)
set ring_ny [expr {$trk_f + $trk_w + 0.6}] ;# n-tap ring inner edge (y)
set tap_w  0.6
set nw_x   [expr {$ring_n + $tap_w + 0.4}]
set nw_y   [expr {$ring_ny + $tap_w + 0.4}]
set ring_p [expr {$nw_x + 0.9}]           ;# p-tap ring inner edge (x)
set ring_py [expr {$nw_y + 0.9}]
set spine  [expr {$ring_p + $tap_w + 0.6}] ;# gp/gn spine (met2) inner edge

# rows: top A B A B, bottom B A B A (A = gp = side -1, B = gn = side +1)
set top_pat {-1 1 -1 1}
set bot_pat {1 -1 1 -1}
foreach row {1 -1} pat [list $top_pat $bot_pat] {
    set oy [expr {$row * $Yrow}]
    if {$row > 0} { set o 0 } else { set o v }
    for {set k 0} {$k < 4} {incr k} {
        set cx [expr {($k - 1.5) * $P}]
        put $c_var $o $cx $oy
        # S/D strips down (up) to the vtune bar on the centre line
        for {set j 0} {$j <= $var_nf} {incr j} {
            set x [expr {$cx + $sd_x0 + $j * $sd_p}]
            if {$row > 0} {
                rect m1 [expr {$x-0.115}] 0.0 [expr {$x+0.115}] [expr {$oy+$d_y0+0.1}]
            } else {
                rect m1 [expr {$x-0.115}] [expr {$oy-$d_y0-0.1}] [expr {$x+0.115}] 0.0
            }
        }
        # gate bar across the unit's pads, and a met1 stub out to its track
        # (it passes under the near track to reach the far one):
        # top row: gp near, gn far; bottom row: gn near, gp far
        set side [lindex $pat $k]
        if {$row > 0} {
            set near [expr {$side < 0}]
        } else {
            set near [expr {$side > 0}]
        }
        if {$near} { set ty [expr {$trk_n + $trk_w/2.0}] } else { set ty [expr {$trk_f + $trk_w/2.0}] }
        set gy0 [expr {$g_y0}]
        set gy1 [expr {$g_y0 + 0.3}]
        if {$row > 0} {
            rect m1 [expr {$cx-$dhx+0.29}] [expr {$Yrow+$gy0}] [expr {$cx+$dhx-0.29}] [expr {$Yrow+$gy1}]
            rect m1 [expr {$cx-0.2}] [expr {$Yrow+$gy0}] [expr {$cx+0.2}] [expr {$ty+0.2}]
            v12 $cx $ty
        } else {
            rect m1 [expr {$cx-$dhx+0.29}] [expr {-$Yrow-$gy1}] [expr {$cx+$dhx-0.29}] [expr {-$Yrow-$gy0}]
            rect m1 [expr {$cx-0.2}] [expr {-$ty-0.2}] [expr {$cx+0.2}] [expr {-$Yrow-$gy0}]
            v12 $cx [expr {-$ty}]
        }
    }
}
# vtune bar (met1) on the centre line
rect m1 [expr {-$xa-0.2}] -0.3 [expr {$xa+0.2}] 0.3
# gate tracks, each from its own side's spine to its farthest unit only
# (a track's fringe, about 84 aF/um, loads the gate; trimmed tracks also
# overlap less); top: near gp, far gn; bottom: near gn, far gp. The mirror
# about x = 0 maps each gp track onto a gn track of the same length.
foreach {yb side pat} [list $trk_n -1 $top_pat $trk_f 1 $top_pat \
        [expr {-$trk_n-$trk_w}] 1 $bot_pat [expr {-$trk_f-$trk_w}] -1 $bot_pat] {
    set ks [lsearch -all $pat $side]
    if {$side < 0} {
        set xe [expr {([lindex $ks end] - 1.5) * $P + 0.3}]
        rect m2 [expr {-$spine-0.6}] $yb $xe [expr {$yb+$trk_w}]
    } else {
        set xe [expr {([lindex $ks 0] - 1.5) * $P - 0.3}]
        rect m2 $xe $yb [expr {$spine+0.6}] [expr {$yb+$trk_w}]
    }
}
# spines (met2), gp at left, gn at right
set sp_y [expr {$trk_f + $trk_w}]
rect m2 [expr {-$spine-0.6}] [expr {-$sp_y}] [expr {-$spine}] $sp_y
rect m2 $spine [expr {-$sp_y}] [expr {$spine+0.6}] $sp_y
ilbl gp m2 [expr {-$spine-0.6}] -0.3 [expr {-$spine}] 0.3
ilbl gn m2 $spine -0.3 [expr {$spine+0.6}] 0.3
# one n-well over the array and the n-tap ring (li + met1: nw)
rect nwell [expr {-$nw_x}] [expr {-$nw_y}] $nw_x $nw_y
set ro [expr {$ring_n + $tap_w}]
set roy [expr {$ring_ny + $tap_w}]
tap n [expr {-$ro}] $ring_ny $ro $roy 1
tap n [expr {-$ro}] [expr {-$roy}] $ro [expr {-$ring_ny}] 1
tap n [expr {-$ro}] [expr {-$ring_ny}] [expr {-$ring_n}] $ring_ny 1
tap n $ring_n [expr {-$ring_ny}] $ro $ring_ny 1
# met1 across the corners (the strips' li stop short of each other)
foreach sx {-1 1} {
    foreach sy {-1 1} {
        set cx [expr {$sx*($ring_n+0.3)}]
        set cy [expr {$sy*$ring_ny}]
        rect m1 [expr {$cx-0.2}] [expr {$cy-0.5}] [expr {$cx+0.2}] [expr {$cy+0.5}]
    }
}
ilbl nw m1 [expr {-$ro+1.0}] [expr {-$roy+0.2}] [expr {-$ro+2.0}] [expr {-$ring_ny-0.2}]
# p-tap ring round the well (li only; vss)
set po [expr {$ring_p + $tap_w}]
set poy [expr {$ring_py + $tap_w}]
tap p [expr {-$po}] $ring_py $po $poy
tap p [expr {-$po}] [expr {-$poy}] $po [expr {-$ring_py}]
tap p [expr {-$po}] [expr {-$ring_py}] [expr {-$ring_p}] $ring_py
tap p $ring_p [expr {-$ring_py}] $po $ring_py

# ---- vtune: via stack at the centre, met3 up into the vtune filter ----
# MIM unit (generator, origin at its centre, side S): met3 bottom plate
# x +-(S/2+0.93), y +-(S/2+0.2); capm x -S/2-0.73 .. S/2-0.73, y +-S/2;
# bottom-plate pickup (via3, met4) at x S/2+0.43 .. S/2+0.91.
# First row 1.5 um above the coupling MIMs' met3 (y 11.0).
set cv_y0 [expr {$mim_y + $cc_s/2.0 + 0.2 + 1.5 + $cv_s/2.0 + 0.2}]
set cv_bot [expr {$cv_y0 - $cv_s/2.0 - 0.2}]
set cv_top [expr {$cv_y0 + ($cv_rows-1)*$Py + $cv_s/2.0 + 0.2}]
set g_x0 [expr {-$Px - $cv_s/2.0 - 0.93}]   ;# a grid's met3 sheet, x
set g_x1 [expr {$Px + $cv_s/2.0 + 0.93}]
v12 0 0
v23 0 0
rect m3 -0.4 -0.4 0.4 [expr {$cv_bot + 1.0}]
for {set r 0} {$r < $cv_rows} {incr r} {
    foreach cx [list [expr {-$Px}] 0 $Px] {
        put_mim $c_cv $cv_s $cx [expr {$cv_y0 + $r*$Py}]
    }
}
# bottom plates: one met3 sheet (vtune); top plates: one met5 sheet (vss)
rect m3 $g_x0 $cv_bot $g_x1 $cv_top
lbl vtune m3 -1.0 [expr {$cv_top-1.0}] 1.0 $cv_top
set cv5_y0 [expr {$cv_y0 - $cv_s/2.0 + 0.645 - 0.31}]
set cv5_y1 [expr {$cv_y0 + ($cv_rows-1)*$Py + $cv_s/2.0 - 0.645 + 0.31}]
rect m5 [expr {-$Px-$cv_s/2.0-0.085-0.31}] $cv5_y0 [expr {$Px+$cv_s/2.0-1.375+0.31}] $cv5_y1

# ---- gate resistors, coupling MIMs, tp/tn trunks (mirror pair) ----
# lines below the top part
set L0 [expr {-$mim_y - $cc_s/2.0 - 1.8}]      ;# nw line (met2) top edge
set L1 [expr {$L0 - 1.3}]                      ;# vss line (met2) top edge
set rg_half [expr {$rg_l / 2.0}]
foreach s {-1 1} {
    set g [expr {$s < 0 ? "gp" : "gn"}]
    set t [expr {$s < 0 ? "tp" : "tn"}]
    # resistor: top terminal (met1 y rg_half-0.055 .. rg_half+2.05) on the gate
    # net, bottom terminal to vss
    put $c_rg 0 [expr {$s*$rg_x}] 0
    set ry [expr {$rg_half + 1.0}]
    rect m2 [expr {min($s*($rg_x+2.0), $s*$spine)}] [expr {$ry-0.5}] [expr {max($s*($rg_x+2.0), $s*$spine)}] [expr {$ry+0.5}]
    v12 [expr {$s*$rg_x - 0.3}] $ry
    v12 [expr {$s*$rg_x + 0.3}] $ry
    # vss end: met1 down to the vss line
    rect m1 [expr {$s*$rg_x-0.4}] [expr {$L1-0.8}] [expr {$s*$rg_x+0.4}] [expr {-$rg_half-1.0}]
    v12 [expr {$s*$rg_x}] [expr {$L1-0.4}]
    # two coupling MIMs, bottom-plate strip towards the array
    set o [expr {$s < 0 ? "0" : "h"}]
    put $c_cc $o [expr {$s*$mim_x}] $mim_y
    put $c_cc $o [expr {$s*$mim_x}] [expr {-$mim_y}]
    # bottom plates: met3 bar on their inner edges, via2 to the gate line
    set mo [expr {$mim_x - $cc_s/2.0 - 0.93}]   ;# met3 inner edge
    set yb [expr {$mim_y + $cc_s/2.0 + 0.2}]
    # (the via2 keeps 1.8 um from the capm, outside the bottom plate)
    rect m3 [expr {min($s*($mo-0.8), $s*($mo+0.8))}] [expr {-$yb}] [expr {max($s*($mo-0.8), $s*($mo+0.8))}] $yb
    v23 [expr {$s*($mo-0.4)}] $ry
    # top plates (met4) to the trunk (met5) through via4
    set tx0 [expr {$mim_x + $cc_s/2.0 + 0.535 - 0.45}]  ;# outer edge, inset
    set tx1 [expr {$mim_x - $cc_s/2.0 + 0.925 + 0.45}]  ;# inner edge, inset
    foreach my [list $mim_y [expr {-$mim_y}]] {
        rect via4 [expr {min($s*$tx0, $s*$tx1)}] [expr {$my-4.35}] [expr {max($s*$tx0, $s*$tx1)}] [expr {$my+4.35}]
    }
    rect m5 [expr {min($s*($tx0+0.3), $s*($tx1-0.3))}] [expr {-$mim_y-4.65}] [expr {max($s*($tx0+0.3), $s*($tx1-0.3))}] [expr {$mim_y+4.65}]
    lbl $t m5 [expr {min($s*($tx0+0.3), $s*($tx1-0.3))}] -1.0 [expr {max($s*($tx0+0.3), $s*($tx1-0.3))}] 1.0
}

# ---- nw and vss lines; drops from the rings ----
set xnw [expr {$mim_x + 8.0}]                  ;# nw riser (met2) at the right
set xvs [expr {-$mim_x - 6.5}]                 ;# vss riser (met2) at the left
set x0 [expr {-(10*(0.83*$rf_nx - 0.48) + 9*2.0)/2.0}]  ;# the filter rows' left edge
set xnL [expr {$x0 - 2.6}]                     ;# nw riser (met1) at the left
rect m2 [expr {$xnL-0.3}] [expr {$L0-0.5}] [expr {$xnw+0.6}] $L0
rect m2 [expr {$xvs}] [expr {$L1-0.8}] [expr {$rg_x+0.6}] $L1
# vss to the vtune filter's top plates: a via stack on the vss line's left
# end, and a met5 strap up the left edge (1.6 um and more from the tp trunk)
# to the met5 sheet
set xsv [expr {$xvs - 2.4}]
set ysv [expr {$L1 - 0.4}]
rect m2 [expr {$xsv-0.6}] [expr {$L1-0.8}] $xvs $L1
rect via4 [expr {$xsv-0.8}] [expr {$ysv-0.8}] [expr {$xsv+0.8}] [expr {$ysv+0.8}]
rect m4 [expr {$xsv-0.9}] [expr {$ysv-0.9}] [expr {$xsv+0.9}] [expr {$ysv+0.9}]
rect via3 [expr {$xsv-0.3}] [expr {$ysv-0.3}] [expr {$xsv+0.3}] [expr {$ysv+0.3}]
rect m3 [expr {$xsv-0.4}] [expr {$ysv-0.4}] [expr {$xsv+0.4}] [expr {$ysv+0.4}]
v23 $xsv $ysv
rect m5 [expr {$xsv-1.5}] [expr {$ysv-1.2}] [expr {$xsv+1.5}] [expr {$cv_y0+8.0}]
rect m5 [expr {$xsv-1.5}] [expr {$cv_y0-8.0}] [expr {-$Px-$cv_s/2.0}] [expr {$cv_y0+8.0}]
foreach s {-1 1} {
    # nw: met1 from the n-tap ring's bottom side down to the nw line
    set x [expr {$s*($xa-13.385)}]
    rect m1 [expr {$x-0.3}] [expr {$L0-0.5}] [expr {$x+0.3}] [expr {-$ring_ny-0.3}]
    v12 $x [expr {$L0-0.25}]
    # vss: p-tap ring's bottom side (li) to met1, down to the vss line
    set x [expr {$s*($xa-3.385)}]
    set yp [expr {-$ring_py-$tap_w/2.0}]
    rect mcon [expr {$x-0.5}] [expr {$yp-0.115}] [expr {$x+0.5}] [expr {$yp+0.115}]
    rect m1 [expr {$x-0.6}] [expr {$L1-0.8}] [expr {$x+0.6}] [expr {$yp+0.2}]
    v12 $x [expr {$L1-0.4}]
}
ilbl vss m2 $xvs [expr {$L1-0.8}] [expr {$xvs+1.0}] $L1

# ---- filter: rf_rows rows of ten snakes, rf1 .. rf40 from nwr to nw ----
# every row alike: snakes left to right, terminals at the bottom, li hops
# between neighbours; the bottom row runs from nwr at its left end, the
# rows are joined at alternate ends (met1 just outside the row), and the top
# row ends at its left end, on nw (rf_rows even)
set rf_w  [expr {0.83 * $rf_nx - 0.48}]     ;# poly width of a filter snake
set gap   2.0                               ;# poly to poly between snakes
set tot   [expr {10*$rf_w + 9*$gap}]
set xL    [expr {$x0 + 0.175}]              ;# a row's left end terminal
set xR    [expr {$x0 + $tot - 0.175}]       ;# its right end terminal
for {set r 0} {$r < $rf_rows} {incr r} {
    set yc [expr {$Ysn - $r*$Py}]
    set fyt($r) [expr {$yc - $rf_seg/2.0}]   ;# poly bottom edge (terminal end)
    set fty($r) [expr {$fyt($r) + 0.6}]       ;# contact on a terminal
    set x $x0
    set prev ""
    for {set k 1} {$k <= 10} {incr k} {
        set cx [expr {$x + $rf_w/2.0}]
        put $c_rf 0 $cx $yc
        set lt [expr {$cx-$rf_w/2.0+0.175}]
        if {$prev ne ""} {
            rect li [expr {$prev-0.175}] $fyt($r) [expr {$lt+0.175}] [expr {$fyt($r)+0.3}]
        }
        set prev [expr {$cx+$rf_w/2.0-0.175}]
        set x [expr {$x + $rf_w + $gap}]
    }
}
for {set r [expr {$rf_rows-1}]} {$r > 0} {incr r -1} {
    set r2 [expr {$r - 1}]
    if {($rf_rows - 1 - $r) % 2 == 0} {
        set xt $xR; set xo [expr {$x0 + $tot + 1.0}]
    } else {
        set xt $xL; set xo [expr {$x0 - 1.0}]
    }
    foreach rr [list $r $r2] {
        stack_li $xt $fty($rr) 1
        rect m1 [expr {min($xt,$xo)-0.2}] [expr {$fty($rr)-0.2}] [expr {max($xt,$xo)+0.2}] [expr {$fty($rr)+0.2}]
    }
    rect m1 [expr {$xo-0.2}] [expr {$fty($r)-0.2}] [expr {$xo+0.2}] [expr {$fty($r2)+0.2}]
}
# nw: the top row's left end, up the left nw riser (met1, under the vss
# line) to the nw line
stack_li $xL $fty(0) 1
rect m1 [expr {$xnL-0.2}] [expr {$fty(0)-0.2}] [expr {$xL+0.2}] [expr {$fty(0)+0.2}]
rect m1 [expr {$xnL-0.2}] [expr {$fty(0)-0.2}] [expr {$xnL+0.2}] [expr {$L0-0.25}]
v12 $xnL [expr {$L0-0.25}]
# nwr: the bottom row's left end, down a met2 riser left of the mirror row's
# pfets to the nwr line (met3) there
set rb [expr {$rf_rows-1}]
set xnr [expr {$x0 - 3.4}]
stack_li $xL $fty($rb) 2
rect m2 [expr {$xnr-0.3}] [expr {$fty($rb)-0.3}] [expr {$xL+0.2}] [expr {$fty($rb)+0.3}]
ilbl nwr m2 [expr {$xL-0.7}] [expr {$fty($rb)-0.3}] [expr {$xL-0.3}] [expr {$fty($rb)+0.3}]
# risers
set ybot [expr {$Ym - 4.2}]
set yl [expr {$Ym - 1.3}]                   ;# the mirror row's lower via level
rect m2 [expr {$xnr-0.3}] [expr {$yl-0.3}] [expr {$xnr+0.3}] [expr {$fty($rb)+0.3}]
v23 $xnr $yl
rect m2 $xvs $ybot [expr {$xvs+1.0}] $L1

# ---- nw decoupling MIMs over the filter rows ----
for {set r 0} {$r < $cw_rows} {incr r} {
    foreach cx [list [expr {-$Px}] 0 $Px] {
        put_mim $c_cw $cw_s $cx [expr {$Ysn - $r*$Py}]
    }
}
# bottom plates: one met3 sheet (vss) reaching over the vss line, via2 to it
# between the columns' capm and right of them (no via2 under a capm, capm.8)
set w_bot [expr {$Ysn - ($cw_rows-1)*$Py - $cw_s/2.0 - 0.2}]
rect m3 $g_x0 $w_bot $g_x1 [expr {$Ysn + $cw_s/2.0 + 0.2}]
rect m2 [expr {$rg_x+0.6}] [expr {$L1-0.8}] [expr {$g_x1-0.2}] $L1
foreach x [list [expr {-$Px/2.0-0.73}] [expr {$Px/2.0-0.73}] [expr {$g_x1-0.6}]] {
    v23 $x [expr {$L1-0.4}]
}
# top plates: one met5 sheet (nw), an arm to the nw riser at the right and a
# via4/via3/via2 stack on it
set th [expr {$cw_s/2.0 - 0.645}]
set to [expr {$Px + $cw_s/2.0 - 1.375}]
rect m5 [expr {-$Px-$cw_s/2.0-0.085-0.31}] [expr {$Ysn-($cw_rows-1)*$Py-$th-0.31}] [expr {$to+0.31}] [expr {$Ysn+$th+0.31}]
set ya [expr {$Ysn + $th - 2.0}]
rect m5 $to [expr {$ya-1.0}] [expr {$xnw+1.4}] [expr {$ya+1.0}]
set xs [expr {$xnw + 0.3}]
rect via4 [expr {$xs-0.8}] [expr {$ya-0.8}] [expr {$xs+0.8}] [expr {$ya+0.8}]
rect m4 [expr {$xs-0.9}] [expr {$ya-0.9}] [expr {$xs+0.9}] [expr {$ya+0.9}]
rect via3 [expr {$xs-0.3}] [expr {$ya-0.3}] [expr {$xs+0.3}] [expr {$ya+0.3}]
rect m3 [expr {$xs-0.4}] [expr {$ya-0.4}] [expr {$xs+0.4}] [expr {$ya+0.4}]
v23 $xs $ya
rect m2 $xnw [expr {$ya-0.3}] [expr {$xnw+0.6}] $L0

# ---- mirror row ----
# generator geometry (origin at the device's centre, gate contacts up):
# nfet 2 x 4/0.5: strips at x -0.79 0 0.79, y -2.155..1.845; gate pads
#   met1 y 2.005..2.235; diffusion x +-0.935
# pfet 2 x 4/2:  strips at x -2.29 0 2.29, y -2.18..1.82; gate pads
#   met1 y 2.025..2.255; diffusion x +-2.435, n-well +-2.615
set pp 5.6                                   ;# pfet pitch
set xpo [expr {$x0 + 3.0}]
set xpd [expr {$xpo + $pp}]
set np 3.0                                   ;# nfet pitch
set xn1 [expr {$xpd + 2.615 + 1.6 + 1.06}]
put $c_pb 0 $xpo $Ym
put $c_pb 0 $xpd $Ym
for {set k 1} {$k <= 8} {incr k} {
    set xk($k) [expr {$xn1 + ($k-1)*$np}]
    put $c_nb 0 $xk($k) $Ym
}
set yu [expr {$Ym + 0.7}]                     ;# upper via level
set yl [expr {$Ym - 1.3}]                     ;# lower via level
# pfets: one n-well (vdd), n-tap below; sources (outer strips) down to the
# tap's met1 and up on the vdd bar (met2); xpd's drain up to the gate bar
set pw0 [expr {$xpo - 2.615 - 0.4}]
set pw1 [expr {$xpd + 2.615 + 0.4}]
set ytap [expr {$Ym - 3.0}]
rect nwell $pw0 [expr {$ytap-0.8}] $pw1 [expr {$Ym+2.32}]
tap n [expr {$pw0+0.4}] [expr {$ytap-0.3}] [expr {$pw1-0.4}] [expr {$ytap+0.3}] 1
foreach xc [list $xpo $xpd] {
    foreach dx {-2.29 2.29} {
        rect m1 [expr {$xc+$dx-0.115}] [expr {$ytap}] [expr {$xc+$dx+0.115}] [expr {$Ym-2.1}]
        v12 [expr {$xc+$dx}] $yu
    }
}
rect m2 [expr {$xpo-2.5}] [expr {$yu-0.2}] [expr {$xpd+2.5}] [expr {$yu+0.2}]
lbl vdd m2 [expr {$xpo-2.5}] [expr {$yu-0.2}] [expr {$xpo-1.5}] [expr {$yu+0.2}]
# pm: both gates (met1 bar), xpd's drain, mb1's drain (met2 lower level)
rect m1 [expr {$xpo-2.1}] [expr {$Ym+2.025}] [expr {$xpd+2.1}] [expr {$Ym+2.3}]
rect m1 [expr {$xpd-0.115}] [expr {$Ym+1.7}] [expr {$xpd+0.115}] [expr {$Ym+2.1}]
v12 $xpd $yl
v12 $xk(1) $yl
rect m2 [expr {$xpd-0.2}] [expr {$yl-0.2}] [expr {$xk(1)+0.2}] [expr {$yl+0.2}]
ilbl pm m2 [expr {$xpd+1.0}] [expr {$yl-0.2}] [expr {$xpd+1.4}] [expr {$yl+0.2}]
# nwr: xpo's drain, via2 to the nwr line (met3), out to the filter's riser
v12 $xpo $yl
v23 $xpo $yl
rect m3 [expr {$xnr-0.3}] [expr {$yl-0.3}] [expr {$xpo+0.3}] [expr {$yl+0.3}]
# nfet stack: gates on ibias (met1 bar); mb_k's sources (outer strips,
# upper met2) to mb_k+1's drain (middle strip, lower met2); mb8's sources
# down to the p-tap (vss)
rect m1 [expr {$xk(1)-0.7}] [expr {$Ym+2.005}] [expr {$xk(8)+0.7}] [expr {$Ym+2.3}]
lbl ibias m1 [expr {$xk(8)-0.5}] [expr {$Ym+2.005}] [expr {$xk(8)+0.7}] [expr {$Ym+2.3}]
for {set k 1} {$k <= 8} {incr k} {
    set x $xk($k)
    v12 [expr {$x-0.79}] $yu
    v12 [expr {$x+0.79}] $yu
    rect m2 [expr {$x-0.99}] [expr {$yu-0.2}] [expr {$x+0.99}] [expr {$yu+0.2}]
    if {$k < 8} {
        rect m2 [expr {$x+0.59}] [expr {$yl-0.2}] [expr {$x+0.99}] [expr {$yu+0.2}]
        v12 $xk([expr {$k+1}]) $yl
        rect m2 [expr {$x+0.59}] [expr {$yl-0.2}] [expr {$xk([expr {$k+1}])+0.2}] [expr {$yl+0.2}]
    } else {
        foreach dx {-0.79 0.79} {
            rect m1 [expr {$x+$dx-0.115}] [expr {$ytap}] [expr {$x+$dx+0.115}] [expr {$Ym-2.1}]
        }
    }
}
# reference diode xmw right of mb8 (generator: gate x +-mw_l/2, S/D strips
# met1 at x +-(mw_l/2 + 0.145), y -0.655..0.345 for W 1; gate pad met1
# y 0.505..0.735): left strip (source) down to the p-tap, right strip
# (drain) up to the gate pad, and on met3 (y = yl) back to xpo's nwr riser
set xw  [expr {$xk(8) + 1.71 + $mw_l/2.0 + 0.29}]
put $c_mw 0 $xw $Ym
set xws [expr {$xw - $mw_l/2.0 - 0.145}]
set xwd [expr {$xw + $mw_l/2.0 + 0.145}]
rect m1 [expr {$xws-0.115}] $ytap [expr {$xws+0.115}] [expr {$Ym-0.5}]
rect m1 [expr {$xwd-0.115}] [expr {$Ym+0.2}] [expr {$xwd+0.115}] [expr {$Ym+0.735}]
rect m1 [expr {$xwd-0.5}] [expr {$Ym+0.505}] [expr {$xwd+0.115}] [expr {$Ym+0.735}]
set ywv [expr {$Ym - 0.2}]
v12 $xwd $ywv
v23 $xwd $ywv
rect m3 [expr {$xwd-0.3}] [expr {$yl-0.3}] [expr {$xwd+0.3}] [expr {$ywv+0.3}]
rect m3 [expr {$xpo-0.3}] [expr {$yl-0.3}] [expr {$xwd+0.3}] [expr {$yl+0.3}]
set nt0 [expr {$xk(1) - 1.5}]
set nt1 [expr {$xw + $mw_l/2.0 + 0.29 + 0.6}]
tap p $nt0 [expr {$ytap-0.3}] $nt1 [expr {$ytap+0.3}] 1
# vss line (met2) under the mirror row, from the vss riser to the p-tap
rect m2 $xvs [expr {$ybot}] [expr {$nt1}] [expr {$ybot+0.8}]
foreach x [list [expr {$nt0+1.0}] [expr {($nt0+$nt1)/2.0}] [expr {$nt1-1.0}]] {
    rect m1 [expr {$x-0.2}] [expr {$ybot}] [expr {$x+0.2}] [expr {$ytap}]
    v12 $x [expr {$ybot+0.4}]
}
lbl vss m2 [expr {$nt1-1.5}] $ybot $nt1 [expr {$ybot+0.8}]

# ---- start path: a row under the mirror row ----
# left to right: the pfets in one n-well on vdd (charger xsc, its diode xsd,
# the mirror xsx and xsy), the pair (xsb on nw, drawn flipped so that its
# gate faces the nw line below; xsa on nwr, gate up towards the nwr line),
# then the tail stack xst1..xst8 (xmb's unit and pitch). Levels inside the
# row (met2): A = Ym2 + 0.7, B = Ym2 - 1.3, as the mirror row's yu and yl.
# sy on A from xsb's drains to xsy; ct on B from xsb and xsa to xst1; sx on
# A over xsa, then on met3 along B over xsb to the pfets (B under xsx, xsd);
# nw on met3 along the row's bottom, from a met4 riser down the right edge
# (off the well filter's arm) to xsb's gate and xsc's drains; nwr on met3
# from the mirror row's nwr line down to xsa's gate; ibias from the mirror
# row's gate bar (met1, extended right) down on met3 to the stack's gate
# bar; vdd on met4 from the mirror row's vdd bar down to the row's n-tap;
# the row's p-tap on met1 up to the vss line, which runs on to the right.
# sizes from cells/kumtank_var.sp (edit here to resize)
set sp_wf    6      ;# start path: pair fingers 6/4, xsa 5 (on nwr), xsb 6 (on nw)
set sp_l     4
set sa_nf    5
set sb_nf    6
set sm_wf    8      ;# ... its pfet mirror xsy/xsx: 4 fingers of 8/1
set sm_l     1
set sd_wf    4      ;# ... the diode xsd 4/1 and the charger xsc, sc_nf of them
set sd_l     1
set sc_nf    4
set c_sa  [mk sky130_fd_pr__nfet_01v8 w $sp_wf l $sp_l nf $sa_nf guard 0 topc 1 botc 0]
set c_sb  [mk sky130_fd_pr__nfet_01v8 w $sp_wf l $sp_l nf $sb_nf guard 0 topc 1 botc 0]
set c_sm  [mk sky130_fd_pr__pfet_01v8 w $sm_wf l $sm_l nf 4 guard 0 topc 1 botc 0]
set c_sd  [mk sky130_fd_pr__pfet_01v8 w $sd_wf l $sd_l nf 1 guard 0 topc 1 botc 0]
set c_sc  [mk sky130_fd_pr__pfet_01v8 w $sd_wf l $sd_l nf $sc_nf guard 0 topc 1 botc 0]
set Ym2 [expr {$ybot - 8.0}]                  ;# the row's device origin
set yA  [expr {$Ym2 + 0.7}]
set yB  [expr {$Ym2 - 1.3}]
set ynt [expr {$Ym2 - 5.2}]                   ;# n-tap (pfets) and p-tap (nfets)
set ynw [expr {$Ym2 - 6.6}]                   ;# nw line (met3)
# generator geometry (origin at the centre, gate contacts up):
# pfet 4 x 8/1: strips x -2.58 + 1.29 j, y -4.18..3.82, pads y 4.025..4.255
# pfet 4/1 (nf 1): strips x +-0.645, y -2.18..1.82, pad x +-0.48, y 2.025..2.255
# pfet 4 x 4/1: strips as 4 x 8/1, y -2.18..1.82, pads y 2.025..2.255
# nfet nf x 6/4: strips x (j - nf/2) 4.29, y -3.155..2.845, pads y 3.005..3.235
set smp [expr {$sm_l + 0.29}]
set spp [expr {$sp_l + 0.29}]
set hsm [expr {2 * $smp + 0.145}]             ;# 4-finger pfet diffusion half width
set hsa [expr {$sa_nf * $spp / 2.0 + 0.145}]
set hsb [expr {$sb_nf * $spp / 2.0 + 0.145}]
set x_sc -47.0
set x_sd [expr {$x_sc + $hsm + 1.5 + 0.79}]
set x_sx [expr {$x_sd + 0.79 + 1.5 + $hsm}]
set x_sy [expr {$x_sx + 2 * $hsm + 1.5}]
set nwR  [expr {$x_sy + $hsm + 0.58}]         ;# the pfets' n-well, right edge
set x_sb [expr {$nwR + 2.5 + $hsb}]
set x_sa [expr {$x_sb + $hsb + 1.5 + $hsa}]
set x_t1 [expr {$x_sa + $hsa + 1.5 + 0.935}]
put $c_sc 0 $x_sc $Ym2
put $c_sd 0 $x_sd $Ym2
put $c_sm 0 $x_sx $Ym2
put $c_sm 0 $x_sy $Ym2
put $c_sb v $x_sb $Ym2
put $c_sa 0 $x_sa $Ym2
for {set k 1} {$k <= 8} {incr k} {
    set xs_t($k) [expr {$x_t1 + ($k-1)*$np}]
    put $c_nb 0 $xs_t($k) $Ym2
}
# -- pfets: one n-well (vdd) with an n-tap under them; sources down to it
set nwL [expr {$x_sc - $hsm - 0.58}]
rect nwell $nwL [expr {$ynt-0.8}] $nwR [expr {$Ym2+4.5}]
tap n [expr {$nwL+0.4}] [expr {$ynt-0.3}] [expr {$nwR-0.4}] [expr {$ynt+0.3}] 1
proc pstrip {x ytop} { ;# a source strip from the diffusion down to the n-tap
    global ynt
    rect m1 [expr {$x-0.115}] $ynt [expr {$x+0.115}] $ytop
}
foreach j {0 2 4} {
    pstrip [expr {$x_sc + ($j-2)*$smp}] [expr {$Ym2-2.0}]
    pstrip [expr {$x_sx + ($j-2)*$smp}] [expr {$Ym2-4.0}]
    pstrip [expr {$x_sy + ($j-2)*$smp}] [expr {$Ym2-4.0}]
}
pstrip [expr {$x_sd - 0.645}] [expr {$Ym2-2.0}]
# gate bars: xsc + xsd (sx), xsx + xsy (sy)
rect m1 [expr {$x_sc-2.415}] [expr {$Ym2+2.025}] [expr {$x_sd+0.76}] [expr {$Ym2+2.255}]
rect m1 [expr {$x_sx-2.415}] [expr {$Ym2+4.025}] [expr {$x_sy+2.415}] [expr {$Ym2+4.255}]
# xsd a diode: its right strip (sx) up into the bar
rect m1 [expr {$x_sd+0.53}] [expr {$Ym2+1.7}] [expr {$x_sd+0.76}] [expr {$Ym2+2.255}]
# xsy a diode: its drain strips (sy) up into the bar
foreach j {1 3} {
    set x [expr {$x_sy + ($j-2)*$smp}]
    rect m1 [expr {$x-0.115}] [expr {$Ym2+3.7}] [expr {$x+0.115}] [expr {$Ym2+4.255}]
}
# xsc's drains (nw) on an A segment, via2 and a met3 drop to the nw line
foreach j {1 3} { v12 [expr {$x_sc + ($j-2)*$smp}] $yA }
rect m2 [expr {$x_sc-$smp-0.2}] [expr {$yA-0.2}] [expr {$x_sc+$smp+0.2}] [expr {$yA+0.2}]
v23 [expr {$x_sc-$smp}] $yA
rect m3 [expr {$x_sc-$smp-0.3}] [expr {$ynw-0.3}] [expr {$x_sc-$smp+0.3}] [expr {$yA+0.3}]
# sx: xsx's drains and xsd's right strip on a B segment
foreach j {1 3} { v12 [expr {$x_sx + ($j-2)*$smp}] $yB }
v12 [expr {$x_sd+0.645}] $yB
rect m2 [expr {$x_sd+0.445}] [expr {$yB-0.2}] [expr {$x_sx+$smp+0.2}] [expr {$yB+0.2}]
# sy: xsy's drains on the A line, which runs on to xsb's drains
foreach j {1 3} { v12 [expr {$x_sy + ($j-2)*$smp}] $yA }
# -- pair
# xsb (flipped: strips y -2.845..3.155, pads y -3.235..-3.005), on nw
for {set j 0} {$j <= $sb_nf} {incr j} {
    set x [expr {$x_sb + ($j - $sb_nf/2.0)*$spp}]
    if {$j % 2} { v12 $x $yA } else { v12 $x $yB }
}
rect m2 [expr {$x_sy-$smp-0.2}] [expr {$yA-0.2}] [expr {$x_sb+($sb_nf/2.0-1)*$spp+0.2}] [expr {$yA+0.2}]
ilbl sy m2 [expr {$x_sb-0.4}] [expr {$yA-0.2}] [expr {$x_sb+0.4}] [expr {$yA+0.2}]
rect m1 [expr {$x_sb-$sb_nf*$spp/2.0+0.3}] [expr {$Ym2-3.235}] [expr {$x_sb+$sb_nf*$spp/2.0-0.3}] [expr {$Ym2-3.005}]
set xgb [expr {$x_sb + $spp/2.0}]            ;# between two strips
v12 $xgb [expr {$Ym2-3.12}]
v23 $xgb [expr {$Ym2-3.12}]
rect m3 [expr {$xgb-0.3}] [expr {$ynw-0.3}] [expr {$xgb+0.3}] [expr {$Ym2-2.82}]
# xsa, on nwr: drains (odd strips) on A' (sx), sources on B (ct)
for {set j 0} {$j <= $sa_nf} {incr j} {
    set x [expr {$x_sa + ($j - $sa_nf/2.0)*$spp}]
    if {$j % 2} { v12 $x $yA } else { v12 $x $yB }
}
set xa1 [expr {$x_sa + (1 - $sa_nf/2.0)*$spp}]
set xa5 [expr {$x_sa + ($sa_nf/2.0)*$spp}]
rect m2 [expr {$xa1-0.2}] [expr {$yA-0.2}] [expr {$xa5+0.2}] [expr {$yA+0.2}]
ilbl sx m2 [expr {$xa1+1.0}] [expr {$yA-0.2}] [expr {$xa1+1.4}] [expr {$yA+0.2}]
rect m1 [expr {$x_sa-$sa_nf*$spp/2.0+0.3}] [expr {$Ym2+3.005}] [expr {$x_sa+$sa_nf*$spp/2.0-0.3}] [expr {$Ym2+3.235}]
# sx on met3: from A' at xsa's first drain strip, down to B, left to xsx
v23 $xa1 $yA
rect m3 [expr {$xa1-0.3}] [expr {$yB-0.3}] [expr {$xa1+0.3}] [expr {$yA+0.3}]
rect m3 [expr {$x_sx-0.3}] [expr {$yB-0.3}] [expr {$xa1+0.3}] [expr {$yB+0.3}]
v23 $x_sx $yB
# ct on B: xsb's and xsa's sources to xst1's drain (middle strip)
rect m2 [expr {$x_sb-$sb_nf*$spp/2.0-0.2}] [expr {$yB-0.2}] [expr {$xs_t(1)+0.2}] [expr {$yB+0.2}]
ilbl ct m2 [expr {$x_sa-0.4}] [expr {$yB-0.2}] [expr {$x_sa+0.4}] [expr {$yB+0.2}]
# -- tail stack, as the mirror row's: sources (outer strips) on A to the next
# unit's drain (middle strip) on B; xst8's sources down to the p-tap
rect m1 [expr {$xs_t(1)-0.7}] [expr {$Ym2+2.005}] [expr {$xs_t(8)+0.7}] [expr {$Ym2+2.3}]
v12 $xs_t(1) $yB
for {set k 1} {$k <= 8} {incr k} {
    set x $xs_t($k)
    if {$k < 8} {
        v12 [expr {$x-0.79}] $yA
        v12 [expr {$x+0.79}] $yA
        rect m2 [expr {$x-0.99}] [expr {$yA-0.2}] [expr {$x+0.99}] [expr {$yA+0.2}]
        rect m2 [expr {$x+0.59}] [expr {$yB-0.2}] [expr {$x+0.99}] [expr {$yA+0.2}]
        v12 $xs_t([expr {$k+1}]) $yB
        rect m2 [expr {$x+0.59}] [expr {$yB-0.2}] [expr {$xs_t([expr {$k+1}])+0.2}] [expr {$yB+0.2}]
    } else {
        foreach dx {-0.79 0.79} {
            rect m1 [expr {$x+$dx-0.115}] $ynt [expr {$x+$dx+0.115}] [expr {$Ym2-2.1}]
        }
    }
}
# p-tap under the nfets (vss), up to the vss line at the right end
set pt0 [expr {$x_sb - $hsb - 0.6}]
set pt1 [expr {$xs_t(8) + 2.0}]
tap p $pt0 [expr {$ynt-0.3}] $pt1 [expr {$ynt+0.3}] 1
set xvr [expr {$xs_t(8) + 1.5}]
rect m1 [expr {$xvr-0.2}] $ynt [expr {$xvr+0.2}] [expr {$ybot+0.4}]
v12 $xvr [expr {$ybot+0.4}]
rect m2 $nt1 $ybot [expr {$xvr+0.2}] [expr {$ybot+0.8}]
# -- nw: a met4 riser from the well filter's arm (its via stack at xs, ya)
# down the right edge, via3 to the nw line (met3) along the row's bottom
set xr4 $xs
rect m4 [expr {$xr4-0.5}] [expr {$ynw-0.5}] [expr {$xr4+0.5}] $ya
rect via3 [expr {$xr4-0.3}] [expr {$ynw-0.3}] [expr {$xr4+0.3}] [expr {$ynw+0.3}]
rect m3 [expr {$x_sc-$smp-0.3}] [expr {$ynw-0.4}] [expr {$xr4+0.4}] [expr {$ynw+0.4}]
# -- nwr: the mirror row's nwr line (met3, y = yl) on to the right, and down
# to xsa's gate bar
set xgr [expr {$x_sa + ($sa_nf/2.0 - 0.5)*$spp}]
rect m3 [expr {$xwd-0.3}] [expr {$yl-0.3}] [expr {$xgr+0.3}] [expr {$yl+0.3}]
rect m3 [expr {$xgr-0.3}] [expr {$Ym2+2.82}] [expr {$xgr+0.3}] [expr {$yl+0.3}]
v23 $xgr [expr {$Ym2+3.12}]
v12 $xgr [expr {$Ym2+3.12}]
# -- ibias: the mirror row's gate bar (met1) on to the right, met2 down out
# of the MIMs' reach (capm.11), then met3 down to the stack's gate bar
set xib [expr {$xs_t(2)}]
rect m1 [expr {$xk(8)+0.7}] [expr {$Ym+2.005}] [expr {$xib+0.4}] [expr {$Ym+2.3}]
v12 $xib [expr {$Ym+2.15}]
rect m2 [expr {$xib-0.2}] [expr {$Ym-1.1}] [expr {$xib+0.2}] [expr {$Ym+2.35}]
v23 $xib [expr {$Ym-0.8}]
rect m3 [expr {$xib-0.3}] [expr {$Ym2+1.95}] [expr {$xib+0.3}] [expr {$Ym-0.5}]
v23 $xib [expr {$Ym2+2.25}]
v12 $xib [expr {$Ym2+2.25}]
# -- vdd: met4 from the mirror row's vdd bar down to the row's n-tap
set xvd [expr {$xpo + 1.3}]
foreach yv [list $yu $ynt] {
    v12 $xvd $yv
    v23 $xvd $yv
    rect via3 [expr {$xvd-0.3}] [expr {$yv-0.3}] [expr {$xvd+0.3}] [expr {$yv+0.3}]
    rect m3 [expr {$xvd-0.4}] [expr {$yv-0.4}] [expr {$xvd+0.4}] [expr {$yv+0.4}]
}
rect m4 [expr {$xvd-0.5}] [expr {$ynt-0.5}] [expr {$xvd+0.5}] [expr {$yu+0.5}]

# ---- flatten, write, check ----
select top cell
flatten kumtank_var
load kumtank_var
units microns
select top cell
set bb [box values]
puts "KV size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
puts "KV snakes: rf $rf_nx x $rf_seg um; reference diode $mw_w/$mw_l"
file mkdir build/layout
gds write build/layout/kumtank_var.gds
puts "KV wrote build/layout/kumtank_var.gds"
# (after the write: Magic's DRC switches the CIF output style, and a GDS
# written after it lacks the high-po resistors' RPM layer)
if {[info exists ::env(KV_DRC)] && $::env(KV_DRC) ne "0"} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "KV magic drc (full): $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "KV drc: $why ([llength $boxes]) first: [lindex $boxes 0]"
        }
    }
}
quit -noprompt
