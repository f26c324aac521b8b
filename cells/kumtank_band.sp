* kumtank_band: three-bit binary band array of the Kumtank tank (tp/tn).
* Code = 4 b2 + 2 b1 + b0; b = vdd switches a bit's capacitors in.
* Per unit: tp - MIM - xp - nfet switch - xn - MIM - tn. Bit 0 is one unit,
* bit 1 two, bit 2 four, as repeated instances (no m= on our own cells).
*
* Bias of the x nodes (design review R4, R5). Only nfets touch x. Each x has
* a res_high_po of about 160 kohm (>= 50 kohm at every corner) to its bit's
* bias node xb<k>:
*   b = 0: xb = vdd/2 from a res_high_po divider, so x swings about vdd/2
*          (+- 0.84 of the tank swing): with 0.9 V peak a side at ff, x spans
*          0.22-1.69 V; no junction forward-biases, no oxide sees 1.95 V.
*   b = 1: a small nfet pulls xb down through a short res_high_po (l = 10)
*          to a tap of the divider at about 0.053 vdd (0.095 V tt, 0.100 V
*          ff); x then sits there through its own 160 kohm (a weak pull-down,
*          so an on cell does not ground its MIM in common mode) and the
*          switch sees Vgs = vdd - 0.1 V. The lift is margin against the
*          tank's 2 f0 common-mode ripple, which x rides below its bias and
*          the gate follows only in part (docs/failures.md F16): with x on
*          vss, tune ff read 1.956 V gate to source; lifted, 1.872 V.
* Switch gates are fed from b through about 60 kohm (see kumtank_band_bias);
* each b pin is pulled down through about 0.93 Mohm, so an open pin reads 0
* (design review R16).
* Static current: vdd / 400 kohm per bit off, vdd / 211 kohm per bit on
* (13.5 uA at code 0, 25.6 uA at code 7, tt; 29.5 uA at code 7, ff), plus
* about 2 uA from each pin driven high, through its pull-down.
* Figures (band_stress on this schematic, tt/ss/ff): step 46.2/53.3/39.8 fF,
* Q on 53.7/49.2/59.3 at 2.44 GHz (57/53/62 with x on vss: the 0.1 V lift
* costs Vgs, so Ron rises 5-8%); worst terminal pair 1.72/1.64/1.81 V.
*
* Devices: sky130_fd_pr__nfet_01v8 (scale 1e-6: W, L in um),
* sky130_fd_pr__cap_mim_m3_1 (c0 = top plate capm, c1 = bottom plate met3),
* sky130_fd_pr__res_high_po_0p35 (third pin: substrate, on vss); res_high_po
* body is about 0.93 kohm per um of length at tt (-9% ff, +13% ss).

* ---------------------------------------------------------------------------
* One unit cell: about 56 fF differential when on, at tt.
.subckt kumtank_band_unit tp tn g xb vss
* MIM 7.334 um square: (7.334 + 0.15 dw)^2 x 2 fF/um^2 = 112 fF a side at tt
* (ss +15%, ff -14%); the two sides in series give 56 fF differential on.
* Scaled 1.4x (MIM area and switch width) from the first 6.175 um / 27 um
* unit, whose 32.7 fF step left coverage_low missed at ff (2.418 GHz, tune
* ff; docs/failures.md): the MIM's +-11.5% corners move f by +-5.5%, so the
* band must span more than the 2.36-2.52 GHz the specification asks at tt.
* Bottom plate (met3) on the tank node, which is low impedance and loaded
* anyway; the top plate on x keeps x's parasitic low (off-state C).
xcp xp tp sky130_fd_pr__cap_mim_m3_1 w=7.334 l=7.334
xcn xn tn sky130_fd_pr__cap_mim_m3_1 w=7.334 l=7.334
* Switch: W 37.8 (9 fingers of 4.2 um), 1.4x the first cut's 27 um with the
* MIM, so Ron x C and the on Q (56 tt, 53 ss, 64 ff with the 27 um unit) stay.
* A smaller switch lowers the off C, but W/C 0.48 of the first cut's W 22
* trial gave Q 46 tt / 43 ss, too little margin over 40. Minimum L for the
* least Ron x Coff. nf odd (9 fingers, 10 diffusion strips) puts five strips
* on each of xp and xn, so the two x nodes carry equal junction capacitance
* and the cell stays symmetric. Each strip 4.2 x 0.29 um:
* ad = as = 5 x 4.2 x 0.29 = 6.09 um^2, pd = ps = 5 x 2 x (4.2 + 0.29) = 44.9 um.
xsw xp g xn vss sky130_fd_pr__nfet_01v8 w=37.8 l=0.15 nf=9
+ ad=6.09 as=6.09 pd=44.9 ps=44.9
* x bias resistors: l = 160 um of 0.35 um high-po, about 160 kohm at tt and
* 147 kohm at ff (>= 50 kohm). Their loss, seen from the tank through the
* MIM, sets the off cells' Q: l = 80 gave Q off 23 (a 32 kohm shunt on the
* tank at code 0), l = 160 gives 49 (63 kohm beside the tank's 690 ohm Rp),
* for +0.5 fF per off unit from the poly's own capacitance at the x end.
xrp xp xb vss sky130_fd_pr__res_high_po_0p35 l=160
xrn xn xb vss sky130_fd_pr__res_high_po_0p35 l=160
.ends kumtank_band_unit

* ---------------------------------------------------------------------------
* Bias of one bit: xb = vdd/2 when b = 0, about 0.053 vdd when b = 1.
.subckt kumtank_band_bias xb g b vdd vss
* Gate feed of the bit's switches through l = 60 um (about 60 kohm): with
* some 100 fF of gate capacitance the gate floats at f0 and 2 f0 and follows
* x's common mode, so a 2 f0 ripple on the tank's common mode (x dips below
* its bias when on) adds only in part to the on switch's Vgs, and an on cell
* puts less capacitance on the tank's common mode (R5). The part it follows
* lifts the gate above vdd: gate to body 1.906 V in tune ff, the array's
* largest pair once x is lifted. l = 20 took 3 mV off that (main ff): kept
* at 60. DC: no current.
xrg b g vss sky130_fd_pr__res_high_po_0p35 l=60
* Pin pull-down (design review R16): an open band pin would float, and a
* switch left half on (Ron near the cell's reactance) loads the tank; the
* first cut's swing fell to 0.41 V at ss with a pin at 0.9 V. Four
* res_high_po of l = 250 um in series, about 0.93 Mohm at tt (0.85 ff,
* 1.05 ss): a pin that leakage pulls towards 0.9 V through 10 Mohm sits
* below 0.1 V, and a pin driven to vdd draws about 2 uA.
xrpd1 b pd1 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd2 pd1 pd2 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd3 pd2 pd3 vss sky130_fd_pr__res_high_po_0p35 l=250
xrpd4 pd3 vss vss sky130_fd_pr__res_high_po_0p35 l=250
* Divider of two equal res_high_po (l = 200 um, about 200 kohm each): the
* ratio tracks over res corners, so xb = vdd/2 at every corner.
xrt vdd xb vss sky130_fd_pr__res_high_po_0p35 l=200
xrb xb vss vss sky130_fd_pr__res_high_po_0p35 l=200
* Pull-down for b = 1, through xrl (l = 10 um, about 10 kohm with its
* contacts at tt): xb = vdd (xrl + Ron) / (xrt + xrl + Ron), less some 5%
* for xrb (200 kohm) beside xrl + Ron: 0.095 V tt, 0.089 V ss, 0.100 V ff. xrl and xrt are
* the same res_high_po, so the tap holds its ratio of vdd over res corners
* and temperature; the nfet's Ron (about 1 kohm) is a tenth of the leg. The
* lift costs the switch 0.1 V of Vgs: Q on 53.7/49.2/59.3 against 57/53/62
* (tt/ss/ff) with xb on vss; l = 12 (0.11 V) gave 53.2/48.5/58.8, and l = 8
* (0.08 V) 54.3/49.9/59.8 for 15 mV less margin. In series with the drain,
* not at the divider's foot, so the b = 0 divider (xrt, xrb) is unchanged
* and the nfet keeps its source and body on vss (full Vgs, no body effect).
* Its Vds is at most vdd/2; it sees no tank swing (x's differential swing
* cancels at xb).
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
