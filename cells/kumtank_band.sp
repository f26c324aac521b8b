* kumtank_band: three-bit binary band array of the Kumtank tank (tp/tn).
* Code = 4 b2 + 2 b1 + b0; b = vdd switches a bit's capacitors in. Per unit:
* tp - MIM - xp - nfet switch - xn - MIM - tn; bit 0 one unit, bit 1 two,
* bit 2 four, as repeated instances (no m= on our own cells). Only nfets
* touch x (R4, R5): x biased at vdd/2 when off, at about 0.053 vdd through
* 160 kohm when on; each b pulled down through about 0.93 Mohm (R16).
* Figures (band_stress, schematic, tt/ss/ff): step 46.2/53.3/39.8 fF, Q on
* 53.7/49.2/59.3 at 2.44 GHz, worst terminal pair 1.72/1.64/1.81 V.
* History of the sizes: docs/blocks/band.md. res_high_po_0p35 is about
* 0.93 kohm per um at tt (-9% ff, +13% ss); its third pin is the substrate.

* ---------------------------------------------------------------------------
* One unit cell: about 56 fF differential when on, at tt.
.subckt kumtank_band_unit tp tn g xb vss
* MIM 7.334 um: 112 fF a side at tt, 56 fF differential on; bottom plate
* (met3) on the tank node, top plate on x for x's least parasitic
xcp xp tp sky130_fd_pr__cap_mim_m3_1 w=7.334 l=7.334
xcn xn tn sky130_fd_pr__cap_mim_m3_1 w=7.334 l=7.334
* switch W 37.8 (9 x 4.2 um) minimum L: Q on above 40 at ss (49.2); nf odd
* puts five strips on each x node (equal junction C, a symmetric cell)
xsw xp g xn vss sky130_fd_pr__nfet_01v8 w=37.8 l=0.15 nf=9
+ ad=6.09 as=6.09 pd=44.9 ps=44.9
* x bias 160 kohm (l 160, >= 50 kohm at every corner): the off cells' Q 49
* (63 kohm beside the tank's 690 ohm; l 80 gave Q off 23)
xrp xp xb vss sky130_fd_pr__res_high_po_0p35 l=160
xrn xn xb vss sky130_fd_pr__res_high_po_0p35 l=160
.ends kumtank_band_unit

* ---------------------------------------------------------------------------
* Bias of one bit: xb = vdd/2 when b = 0, about 0.053 vdd when b = 1.
.subckt kumtank_band_bias xb g b vdd vss
* gate feed 60 kohm (l 60): the gates follow x's 2 f0 common mode in part,
* so an on switch's Vgs sees less of it (gate to body 1.906 V, tune ff)
xrg b g vss sky130_fd_pr__res_high_po_0p35 l=60
* pin pull-down, 4 x l 250 (about 0.93 Mohm): an open pin pulled towards
* 0.9 V through 10 Mohm sits below 0.1 V (R16); a pin at vdd draws 2 uA
xrpd1 b pd1 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd2 pd1 pd2 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd3 pd2 pd3 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd4 pd3 vss vss sky130_fd_pr__res_high_po_0p35 l=250
* divider of two equal res_high_po (l 200, about 200 kohm): xb = vdd/2 at
* every res corner when b = 0
xrt vdd xb vss sky130_fd_pr__res_high_po_0p35 l=200
xrb xb vss vss sky130_fd_pr__res_high_po_0p35 l=200
* b = 1: xrl (l 10) and a small nfet pull xb to a tap at about 0.053 vdd
* (0.095 V tt): margin against x's 2 f0 ripple below its bias (F16); the
* nfet keeps source and body on vss and sees at most vdd/2
xrl xb xt vss sky130_fd_pr__res_high_po_0p35 l=10
xpd xt b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kumtank_band_bias

* ---------------------------------------------------------------------------
.subckt kumtank_band tp tn b2 b1 b0 vdd vss
* bit 0: one unit
xbias0 xb0 g0 b0 vdd vss kumtank_band_bias
xu0    tp tn g0 xb0 vss kumtank_band_unit
* bit 1: two units
xbias1 xb1 g1 b1 vdd vss kumtank_band_bias
xu1a   tp tn g1 xb1 vss kumtank_band_unit
xu1b   tp tn g1 xb1 vss kumtank_band_unit
* bit 2: four units
xbias2 xb2 g2 b2 vdd vss kumtank_band_bias
xu2a   tp tn g2 xb2 vss kumtank_band_unit
xu2b   tp tn g2 xb2 vss kumtank_band_unit
xu2c   tp tn g2 xb2 vss kumtank_band_unit
xu2d   tp tn g2 xb2 vss kumtank_band_unit
.ends kumtank_band
