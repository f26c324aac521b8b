# kumtank_buf layout: the output buffer of the Kumtank VCO.
#
# Draws cells/kumtank_buf.sp (kumtank_buf: tp tn outp outn ibias vdd vss)
# from the kit's device generators and plain paint, and writes
# build/layout/kumtank_buf.gds. Run from the project's root:
#   mkdir -p build/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/kumtank_buf.tcl
# With KBU_DRC=1 in the environment it also prints Magic's full DRC count.
#
# Floorplan (um; y up, the top edge at y = 0). Every part that carries the
# signal is mirror-symmetric about x = 0: the p side (tp, gp, outp) on the
# left, the n side (tn, gn, outn) on the right, drawn by one procedure with
# x -> s x (s = -1, +1) and each generator cell flipped on the left.
#   - MIM column at x = +-mim_x: the coupling MIM xcc (tp -> g) at the top
#     (cc_dx further out when it is much wider than xcg), its top plate
#     (tp/tn) via4 onto a met5 pad that reaches the top edge (the port); the
#     divider MIM xcg (g -> vss) below it. The gate node is
#     xcc's bottom plate (met3) and xcg's top plate (met4): a met4 neck from
#     xcg's top plate joins xcc's bottom-plate strip (met4), so g is short.
#   - g line (met2) beside the MIM column on the axis side, from a tab of
#     xcc's bottom plate down to the follower's gate.
#   - gate resistor xrg (res_high_po_0p35 snake) between the g line and
#     the centre; its terminals at its bottom: g end (met1) to the g line,
#     vb end up a via stack to met4.
#   - centre, top: the vb decoupling MIM xcb (15.8 um), its bottom-plate
#     strip at the bottom, its top plate (vb) reaching both gate resistors'
#     vb stacks by met4 tabs, one a side.
#   - lines across the block under xcb: vss (met3, xcb's bottom plate run
#     out to both edges), vdd (met3), vb (met1).
#   - centre, under the lines: the bias divider xrt (vdd -> vb) and xrb
#     (vb -> vss), snakes of short segments with their terminals at the top.
#   - followers xmf (nfet 20/0.15 in 4 fingers of 5 um) just under xcg, so
#     that the g line is short (its wiring to vss loads the gate, against
#     xcg's 22 fF): gate ring (met1) to the g line; drains on a met2 bar, down
#     past the vss line to the vdd line (met3); sources on a met2 bar out to
#     the output riser (met2) on the block's edge; a substrate tap beside each.
#   - mirror row at the bottom, one unit a slot at a 3 um pitch (nfet 8/0.5
#     in 2 fingers): dummy p n p n p n D n p n p n p dummy, D the ibias diode
#     xmd in the middle, p the units on outp, n on outn: common centroid
#     (both at x = 0) and interdigitated. Gates on one met1 bar (ibias);
#     drains via1 onto the outp line (met2, upper) or the outn line (met2,
#     lower), both lines of the same length; sources down to the p-tap (vss).
#     The dummies' gate, drain and source sit on the tap (LVS drops them).
#   - vss risers (met3) on both edges, from xcg's bottom plate past the
#     follower's tap to the row's tap.
# Ports (labels on metal, top cell): tp tn (met5), outp outn (met2), vdd vss
# (met3), ibias (met1). Inner labels gp gn (met2) and vb (met1): the
# schematic's names, so that benches probe the same nets on the extracted
# netlist. No .mag is saved: the script only writes the GDS.

# ---- sizes from cells/kumtank_buf.sp (edit here to resize) ----
set cc_s   4.4      ;# coupling MIM xccp/xccn side (41.4 fF)
set cg_s   3.15     ;# divider MIM xcgp/xcgn side (21.8 fF)
set cb_s   15.8     ;# vb decoupling MIM xcb side (0.5 pF)
set mf_wf  5.0      ;# follower finger width: W 20 = 4 x 5
set mf_nf  4
set mf_l   0.15
set mm_wf  4.0      ;# mirror unit finger width: W 8 = 2 x 4
set mm_l   0.5
set rg_l   46       ;# gate resistors, res_high_po_0p35
set rg_nx  4        ;# ... as a snake of this many segments (even: terminals at one end)
set rt_l   25       ;# divider, vdd -> vb
set rt_nx  6
set rb_l   66       ;# divider, vb -> vss
set rb_nx  14
# A snake's extracted length falls short of nx x segment (its end contacts
# sit inside the outer segments; as in the band's script): each segment is
# lengthened by its share of that. Measured with Magic's extraction here:
# about 3.5 um for 4 and 6 segments; 1.25 um for xrb's 14 segments of 4.8 um.
array set snake_corr {rg 3.5 rt 3.5 rb 1.25}

# ---- floorplan numbers (s = +1 side; the other is its mirror image) ----
set mim_x  19.0     ;# MIM column and follower centre
# MIM generator geometry from the side w (h = w/2), about the device's
# centre, orient 0: met3 x +-(h+0.93), y +-(h+0.2); top plate (met4) x
# -(h+0.535) .. h-0.925, y +-(h-0.195); bottom-plate strip (met4) x h+0.43 ..
# h+0.91, y +-(h+0.14).
set cc_y   [expr {-0.5 - ($cc_s/2.0 + 0.2)}]    ;# xcc centre: met3 top at -0.5
set cg_y   [expr {$cc_y - $cc_s/2.0 - 1.8 - $cg_s/2.0}] ;# xcg centre: met3 1.4 um below xcc's (capm.2b: 1.2)
# xcc's centre moves outwards by cc_dx when xcc is more than 0.72 um wider
# than xcg, so that the neck on xcg's top plate stays 0.5 um clear of xcc's
# top plate (met4; 0.51 at 4.6 over 3.9)
set cc_dx  [expr {max(0.0, round((($cc_s - $cg_s)/2.0 - 0.36) * 200.0) / 200.0)}]
set g_x    15.0     ;# g line (met2) centre
set rg_x   12.0     ;# gate resistor centre
set t_y    -15.9    ;# gate resistor terminals' contacts; vb stack and tab
set cb_y   -9.33    ;# xcb centre (met3 -18.16 .. -0.5)
set vss_y0 -19.2    ;# vss line (met3), y -19.2 .. -18.16 (xcb's plate)
set vdd_y  -21.0    ;# vdd line (met3) centre, 0.8 wide
set vb_y   -22.3    ;# vb line (met1) centre, 0.4 wide
set div_y  -23.5    ;# divider snakes' top (poly)
set rt_x   -6.0     ;# xrt centre
set rb_x   4.0      ;# xrb centre
set mf_y   -14.8    ;# follower centre, just under xcg (a short g line)
set m_y    -31.8    ;# mirror row's device centre
set pitch  3.0      ;# mirror row pitch
set out_x  22.6     ;# output riser (met2) inner edge
set vs_x   21.2     ;# vss riser (met3) inner edge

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
    set name [string map {sky130_fd_pr__ ku_} $dev]_[magic::get_gencell_hash $p]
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
# li pad -> met1 (mcon), optionally on up to met2 (via1), met3 (via2), met4 (via3)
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
    if {$top >= 4} {
        rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect m4   [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    }
}
# met1 -> met2 (via1) and met2 -> met3 (via2) at x y
proc v12 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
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
    lassign [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] x1 x2
    lassign [list [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] y1 y2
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
# x of a point given on the right side, on the side being drawn (::S)
proc X {v} { return [expr {$::S * $v}] }
proc lbl {name layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
               [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}
proc ilbl {name layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
               [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    label $name c $layer
}

# ---- devices ----
set c_cc [mk sky130_fd_pr__cap_mim_m3_1 w $cc_s l $cc_s]
set c_cg [mk sky130_fd_pr__cap_mim_m3_1 w $cg_s l $cg_s]
set c_cb [mk sky130_fd_pr__cap_mim_m3_1 w $cb_s l $cb_s]
set c_mf [mk sky130_fd_pr__nfet_01v8 w $mf_wf l $mf_l nf $mf_nf guard 0 topc 1 botc 0]
set c_mm [mk sky130_fd_pr__nfet_01v8 w $mm_wf l $mm_l nf 2 guard 0 topc 1 botc 0]
foreach {key l nx} [list rg $rg_l $rg_nx rt $rt_l $rt_nx rb $rb_l $rb_nx] {
    set seg($key) [r5 [expr {($l + $snake_corr($key)) / $nx}]]
    set wid($key) [expr {0.83 * $nx - 0.48}]        ;# poly width of the snake
    set cell($key) [mk sky130_fd_pr__res_high_po_0p35 l $seg($key) nx $nx snake 1 guard 0]
}

# drawn hierarchically in kumtank_buf_h, then flattened into kumtank_buf
load kumtank_buf_h
units microns
snap internal
box values 0 0 0 0

# ---- one side: s = -1 the p side (left), +1 the n side (right) ----
# Generator geometry (origin at the device's centre):
#  MIM: as given under the floorplan numbers (e.g. 4.6: met3 +-3.23 x
#    +-2.5; top plate met4 x -2.835..1.375, y +-2.105; strip x 2.73..3.21,
#    y +-2.44).
#  follower (20/0.15, 4 fingers): S/D strips met1 at x -0.96 -0.48 0 0.48
#    0.96 (0.23 wide), y +-2.5; gate pads met1 above (y 2.66..2.89) and below
#    (y -2.89..-2.66), alternating; diffusion x +-1.105.
#  snake (terminals at the bottom, orient 0): terminal contacts at
#    x +-(w/2 - 0.175), y -seg/2 + 0.08 .. + 2.08.
proc side {s} {
    global c_cc c_cg c_mf cell seg wid cc_s cg_s mim_x cc_y cg_y cc_dx g_x rg_x t_y \
        mf_y m_y out_x vs_x vdd_y vb_y
    set net [expr {$s < 0 ? "p" : "n"}]
    set fl0 [expr {$s > 0 ? "0" : "h"}]     ;# a cell as drawn on the right
    set flh [expr {$s > 0 ? "h" : "0"}]     ;# a cell flipped on the right
    set xm [expr {$s * $mim_x}]
    set ::S $s
    # -- MIMs: xcc with its bottom-plate strip towards the centre, xcg with
    #    its strip (vss) outwards
    set xc [expr {$mim_x + $cc_dx}]         ;# xcc centre (right side)
    set hc [expr {$cc_s / 2.0}]
    set hg [expr {$cg_s / 2.0}]
    put $c_cc $flh [X $xc] $cc_y
    put $c_cg $fl0 $xm $cg_y
    # xcg's top plate (g) to xcc's bottom-plate strip: a met4 neck up from
    # the top plate's edge on the axis side and a bar under xcc to its strip
    set xn [expr {$mim_x - $hg - 0.535}]
    rect m4 [X $xn] [expr {$cg_y+$hg-0.65}] [X [expr {$xn+0.6}]] [expr {$cc_y-$hc}]
    rect m4 [X [expr {$xc-$hc-0.91}]] [expr {$cc_y-$hc-0.3}] [X [expr {$xn+0.6}]] [expr {$cc_y-$hc}]
    # xcc's top plate: via4 onto the met5 pad (the tp/tn port) up to the top edge
    set xt [expr {$xc + 0.73}]
    rect via4 [X [expr {$xt-0.6}]] [expr {$cc_y-0.6}] [X [expr {$xt+0.6}]] [expr {$cc_y+0.6}]
    rect m5 [X [expr {$xt-1.2}]] [expr {$cc_y-1.2}] [X [expr {$xt+1.2}]] 0.5
    lbl t$net m5 [X [expr {$xt-1.2}]] -0.5 [X [expr {$xt+1.2}]] 0.5
    # -- g line: a tab of xcc's bottom plate (met3), via2, met2 down to the
    #    follower's gate
    set gy1 [expr {$mf_y - 2.0}]
    rect m3 [X [expr {$g_x-0.4}]] [expr {$cc_y-0.3}] [X [expr {$xc-$hc-0.93}]] [expr {$cc_y+0.3}]
    v23 [X $g_x] $cc_y
    rect m2 [X [expr {$g_x-0.3}]] [expr {$gy1-0.3}] [X [expr {$g_x+0.3}]] [expr {$cc_y+0.3}]
    ilbl g$net m2 [X [expr {$g_x-0.3}]] [expr {$cg_y-0.3}] [X [expr {$g_x+0.3}]] [expr {$cg_y+0.3}]
    # -- gate resistor: terminals at the bottom, g (outer) and vb (inner)
    set ry [expr {$t_y + $seg(rg)/2.0 - 1.0}]
    put $cell(rg) $fl0 [X $rg_x] $ry
    set tg [expr {$rg_x + $wid(rg)/2.0 - 0.175}]
    set tb [expr {$rg_x - $wid(rg)/2.0 + 0.175}]
    stack_li [X $tg] $t_y 1
    rect m1 [X [expr {$tg-0.16}]] [expr {$t_y-0.2}] [X [expr {$g_x+0.16}]] [expr {$t_y+0.2}]
    v12 [X $g_x] $t_y
    stack_li [X $tb] $t_y 4
    # vb: met4 tab from xcb's top plate; met2 drop to the vb line (met1)
    rect m4 [X 7.0] [expr {$t_y-0.4}] [X [expr {$tb+0.4}]] [expr {$t_y+0.4}]
    rect m2 [X [expr {$tb-0.3}]] [expr {$vb_y-0.2}] [X [expr {$tb+0.3}]] [expr {$t_y+0.3}]
    v12 [X $tb] $vb_y
    # -- vss: xcg's bottom plate (met3) down the riser on the edge
    rect m3 [X $vs_x] [expr {$m_y-3.3}] [X [expr {$vs_x+1.0}]] [expr {$cg_y-1.0}]
    # -- follower
    put $c_mf $fl0 $xm $mf_y
    # gate ring (met1): bars over the pads above and below, and a side bar
    # towards the centre, with a stub to the g line
    rect m1 [X [expr {$mim_x-1.6}]] [expr {$mf_y+2.66}] [X [expr {$mim_x+0.865}]] [expr {$mf_y+2.89}]
    rect m1 [X [expr {$mim_x-1.6}]] [expr {$mf_y-2.89}] [X [expr {$mim_x+0.865}]] [expr {$mf_y-2.66}]
    rect m1 [X [expr {$mim_x-1.6}]] [expr {$mf_y-2.89}] [X [expr {$mim_x-1.3}]] [expr {$mf_y+2.89}]
    rect m1 [X [expr {$g_x-0.16}]] [expr {$gy1-0.2}] [X [expr {$mim_x-1.3}]] [expr {$gy1+0.2}]
    v12 [X $g_x] $gy1
    # drains (strips 1 and 3): via1 on a met2 bar at +1.3, met2 down past the
    # vss line (met3) to the vdd line, via2
    foreach dx {-0.48 0.48} {
        set x [expr {$mim_x + $dx}]
        rect m1 [X [expr {$x-0.13}]] [expr {$mf_y+1.14}] [X [expr {$x+0.13}]] [expr {$mf_y+1.46}]
        rect via1 [X [expr {$x-0.13}]] [expr {$mf_y+1.17}] [X [expr {$x+0.13}]] [expr {$mf_y+1.43}]
    }
    set xv [expr {$mim_x - 2.2}]
    rect m2 [X [expr {$xv-0.3}]] [expr {$mf_y+1.1}] [X [expr {$mim_x+0.68}]] [expr {$mf_y+1.5}]
    rect m2 [X [expr {$xv-0.3}]] [expr {$vdd_y-0.3}] [X [expr {$xv+0.3}]] [expr {$mf_y+1.5}]
    v23 [X $xv] $vdd_y
    # sources (strips 0, 2, 4): via1 on a met2 bar at -1.3, out to the riser
    foreach dx {-0.96 0 0.96} {
        set x [expr {$mim_x + $dx}]
        rect m1 [X [expr {$x-0.13}]] [expr {$mf_y-1.46}] [X [expr {$x+0.13}]] [expr {$mf_y-1.14}]
        rect via1 [X [expr {$x-0.13}]] [expr {$mf_y-1.43}] [X [expr {$x+0.13}]] [expr {$mf_y-1.17}]
    }
    rect m2 [X [expr {$mim_x-1.16}]] [expr {$mf_y-1.5}] [X [expr {$out_x+0.4}]] [expr {$mf_y-1.1}]
    # output riser (met2) down to the row's line: outp on the upper line,
    # outn on the lower
    set yl [expr {$s < 0 ? $m_y + 0.9 : $m_y - 0.9}]
    rect m2 [X $out_x] [expr {$yl-0.2}] [X [expr {$out_x+0.4}]] [expr {$mf_y-1.1}]
    lbl out$net m2 [X $out_x] [expr {$mf_y-2.5}] [X [expr {$out_x+0.4}]] [expr {$mf_y-1.5}]
    # substrate tap beside the follower, on the vss riser
    set xp [expr {$mim_x + 1.95}]
    tap p [X [expr {$xp-0.25}]] [expr {$mf_y-2.5}] [X [expr {$xp+0.25}]] [expr {$mf_y+2.5}]
    stack_li [X $xp] [expr {$mf_y+2.0}] 3
    rect m3 [X [expr {$xp-0.3}]] [expr {$mf_y+1.7}] [X $vs_x] [expr {$mf_y+2.3}]
    # the riser onto the row's tap (met3 -> met1)
    set xr [expr {$vs_x + 0.5}]
    v23 [X $xr] [expr {$m_y-3.0}]
    v12 [X $xr] [expr {$m_y-3.0}]
}
side -1
side 1

# ---- centre: xcb, the lines, the divider ----
# xcb turned so that its bottom-plate strip lies at the bottom: met3 +-8.1
# x +-8.83, top plate met4 x +-7.705, y -6.975 .. 8.435 from its centre
put $c_cb 90 0 $cb_y
# vss line (met3): xcb's bottom plate run out to both risers
rect m3 [expr {-$vs_x-1.0}] $vss_y0 [expr {$vs_x+1.0}] [expr {$cb_y-8.83}]
lbl vss m3 -1.0 $vss_y0 1.0 [expr {$vss_y0+0.6}]
# vdd line (met3) between the followers' drain risers
set xv [expr {$mim_x - 2.2}]
rect m3 [expr {-$xv-0.3}] [expr {$vdd_y-0.4}] [expr {$xv+0.3}] [expr {$vdd_y+0.4}]
lbl vdd m3 -1.0 [expr {$vdd_y-0.4}] 1.0 [expr {$vdd_y+0.4}]
# vb line (met1) between the two drops
set tb [expr {$rg_x - $wid(rg)/2.0 + 0.175}]
rect m1 [expr {-$tb-0.16}] [expr {$vb_y-0.2}] [expr {$tb+0.16}] [expr {$vb_y+0.2}]
ilbl vb m1 [expr {$tb-1.0}] [expr {$vb_y-0.2}] [expr {$tb-0.4}] [expr {$vb_y+0.2}]
# divider snakes, turned so that their terminals are at the top
set tcy [expr {$div_y - 1.0}]
foreach {key xc} [list rt $rt_x rb $rb_x] {
    put $cell($key) 180 $xc [expr {$div_y - $seg($key)/2.0}]
    set tl($key) [expr {$xc - $wid($key)/2.0 + 0.175}]
    set tr($key) [expr {$xc + $wid($key)/2.0 - 0.175}]
}
# xrt: left terminal vdd (met2 up to the vdd line), right terminal vb
stack_li $tl(rt) $tcy 3
rect m2 [expr {$tl(rt)-0.2}] $tcy [expr {$tl(rt)+0.2}] $vdd_y
v23 $tl(rt) $vdd_y
stack_li $tr(rt) $tcy 1
rect m1 [expr {$tr(rt)-0.16}] $tcy [expr {$tr(rt)+0.16}] $vb_y
# xrb: left terminal vb, right terminal vss (met2 up to the vss line)
stack_li $tl(rb) $tcy 1
rect m1 [expr {$tl(rb)-0.16}] $tcy [expr {$tl(rb)+0.16}] $vb_y
stack_li $tr(rb) $tcy 2
rect m2 [expr {$tr(rb)-0.2}] $tcy [expr {$tr(rb)+0.2}] [expr {$vss_y0+0.5}]
v23 $tr(rb) [expr {$vss_y0+0.5}]

# ---- mirror row ----
# generator geometry (origin at the device's centre, gate contacts up):
# S/D strips met1 at x -0.79 0 0.79, y -2.155..1.845; gate pads met1
# y 2.005..2.235, x +-(0.165..0.625); diffusion x +-0.935.
# slot k = -7 .. 7: dummies at the ends, D at 0, p (outp) at even |k|,
# n (outn) at odd |k|
set yu [expr {$m_y + 0.9}]
set yl [expr {$m_y - 0.9}]
set ytap [expr {$m_y - 3.0}]
for {set k -7} {$k <= 7} {incr k} {
    set x [expr {$k * $pitch}]
    put $c_mm 0 $x $m_y
    # sources (outer strips) down to the tap
    foreach dx {-0.79 0.79} {
        rect m1 [expr {$x+$dx-0.115}] $ytap [expr {$x+$dx+0.115}] [expr {$m_y-2.1}]
    }
    if {abs($k) == 7} {
        # dummy: drain down to the tap too, gate pads to the outer strip
        set so [expr {$k > 0 ? 1 : -1}]
        rect m1 [expr {$x-0.115}] $ytap [expr {$x+0.115}] [expr {$m_y-2.1}]
        rect m1 [expr {$x-0.905}] [expr {$m_y+2.005}] [expr {$x+0.905}] [expr {$m_y+2.235}]
        rect m1 [expr {$x+$so*0.675}] [expr {$m_y+1.8}] [expr {$x+$so*0.905}] [expr {$m_y+2.235}]
    } elseif {$k == 0} {
        # the diode: drain up to the gate bar
        rect m1 [expr {$x-0.115}] [expr {$m_y+1.8}] [expr {$x+0.115}] [expr {$m_y+2.1}]
    } else {
        if {abs($k) % 2 == 0} { set yd $yu } else { set yd $yl }
        rect m1 [expr {$x-0.13}] [expr {$yd-0.16}] [expr {$x+0.13}] [expr {$yd+0.16}]
        rect via1 [expr {$x-0.13}] [expr {$yd-0.13}] [expr {$x+0.13}] [expr {$yd+0.13}]
    }
}
# gate bar (ibias) over the pads of slots -6 .. 6
set xg [expr {6 * $pitch + 0.625}]
rect m1 [expr {-$xg}] [expr {$m_y+2.005}] $xg [expr {$m_y+2.3}]
lbl ibias m1 -0.6 [expr {$m_y+2.005}] 0.6 [expr {$m_y+2.3}]
# drain lines (met2): outp from the left riser to past slot 6, outn from the
# right riser to past slot -6 (the same length)
set xe [expr {6 * $pitch + 0.5}]
rect m2 [expr {-$out_x-0.4}] [expr {$yu-0.2}] $xe [expr {$yu+0.2}]
rect m2 [expr {-$xe}] [expr {$yl-0.2}] [expr {$out_x+0.4}] [expr {$yl+0.2}]
# the row's p-tap (vss), li + met1, under every slot
set xt [expr {$vs_x + 1.0}]
tap p [expr {-$xt}] [expr {$ytap-0.3}] $xt [expr {$ytap+0.3}] 1

# ---- flatten, write, check ----
select top cell
flatten kumtank_buf
load kumtank_buf
units microns
select top cell
set bb [box values]
puts "KBU size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
puts "KBU snakes: rg $rg_nx x $seg(rg), rt $rt_nx x $seg(rt), rb $rb_nx x $seg(rb) um"
file mkdir build/layout
gds write build/layout/kumtank_buf.gds
puts "KBU wrote build/layout/kumtank_buf.gds"
# (after the write: Magic's DRC switches the CIF output style, and a GDS
# written after it lacks the high-po resistors' RPM layer)
if {[info exists ::env(KBU_DRC)] && $::env(KBU_DRC) ne "0"} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "KBU magic drc (full): $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "KBU drc: $why ([llength $boxes]) first: [lindex $boxes 0]"
        }
    }
}
quit -noprompt
