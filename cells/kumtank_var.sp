* kumtank_var: tuning varactor of the Kumtank tank, with its own biases.
* Inversion-mode pfet_01v8 capacitors, AC-coupled to tp/tn through MIM; each
* gate held at vss through about 1.2 kohm; sources and drains on vtune; n-well
* on nw, a bias mirrored from ibias and filtered to vss. C rises with vtune
* (inversion needs vtune - vgate > |Vtp|), so f falls as vtune rises.
* Ports: tp tn (tank), vtune, ibias (the macro's nfet mirror reference node,
* the gate of the buffer's diode xmd), vdd, vss.
* Figures quoted below are from benches/var_cv.sp (docs/blocks/var.md).
*
* Sizes and reasons:
*  - Coupling MIM 2 x 10x10 um a side (412 fF at tt); varactor W 120 um
*    (4 units of 30 um) L 1 a side. The gate's share of the tank swing,
*    Cc / (Cc + Cgate), is about 0.7 at vtune 0.2 and 0.3 at vtune 1.6, sized
*    from stress (R2/R11): with MIM >> Cvar the gate follows the tank and
*    gate-to-well passes 2.5 V. L 1 rather than 0.5 at the same W L: less
*    overlap capacitance, so delta-C (0.2 -> 1.6 V) is 80 fF tt, 92 ss,
*    68 ff and the fixed part at vtune 0.2 falls to 62 fF (tt); the channel's
*    own Q in inversion stays above 40.
*  - Gate bias (R12, R14): each gate to vss through res_high_po_1p41 l=4,
*    about 1.2 kohm, far below the worst value 1/(2 pi 1 MHz Cgate) (about
*    120 kohm). With about 1.3 pF on a gate in inversion the pole is near
*    100 MHz: at 1 MHz the gate carries the resistor's white 4kTR, and it
*    settles in about 2 ns. The price is tank loss, about R ((Cc + Cv)/Cc)^2
*    a side: the varactor's Q is 4.5 at vtune 0.2, 10 at 0.8, 45 at 1.6 (tt),
*    a differential parallel R of 4.7, 7.3 and 20 kohm against the tank's
*    690 ohm. vss itself rather than a bias node: the gates' bias is common to
*    both sides, so noise on such a node would add coherently.
*  - n-well nw about 1.19 V at tt, referenced to ibias, not vdd (R17), and
*    not to the poly (F19): eight 8/0.5 nfet units in series with their
*    gates on ibias (xmd's unit; about 10 uA), a pfet 1:1 mirror (8/2,
*    overdrive about 0.3 V, saturated down to 1.71 V) back from vdd into
*    xmw, a diode-connected nfet W/L 1/4 to vss: nwr is its Vgs at 10 uA.
*    At that density (overdrive about 0.6 V) it sits just above the zero-TC
*    point, so the threshold's fall at ff and the mobility's at 85 C nearly
*    cancel: nwr 1.192 V tt, 1.189 ss (-40 C), 1.184 ff (85 C), 1.184 with
*    ff transistors and passives high (var_cv, drawn); about 1.11 at
*    ff/-40 C and 1.26 at ss/85 C (a 10 uA diode at each corner). The first
*    cut's rref (res_high_po, 135 kohm: 10 uA x R) followed the poly corner,
*    1.34 V ss, 1.11 ff, 1.46 with ff transistors and passives high, where
*    the oxide at vtune 0.2 reached 2.10 V (var_cv) and 2.04 in the macro.
*    With the gate at vss, nw sets the gate-to-well stress at vtune 0.2
*    (gate down to -0.7 Vside): var_cv's vox_v02_v 1.72 tt, 1.73 ss (0.75 V
*    a side), 1.77 ff and 1.81 with passives high (0.9 V a side).
*    The C-V centre moves only about 0.15 V per volt of nw (body effect).
*    p+ S/D to well at vtune 1.6: 0.41 V forward at tt, 0.41 ss, 0.42 ff
*    (0.49 with rref at ff); var_cv's vtune current at vtune 1.6 15, 17 and
*    66 nA (89 with rref at ff), which lifts nw through the filter (vnw_v
*    1.34 V at ff).
*  - nw filter: 3 Mohm of res_high_po and 3.1 pF of MIM to vss (pole about
*    16 kHz): at 1 MHz the well's noise is that of the filter resistor,
*    4kT / (R w^2 C^2), and the mirror's is some 36 dB down. Settling tau
*    about 10 us: at power-up the well lags, and vtune's S/D junctions hold
*    it near vtune - 0.6 V until it charges.
.subckt kumtank_var tp tn vtune ibias vdd vss
* coupling MIM, tp side and tn side: 2 x 206 fF each (10.15^2 um x 2 fF/um^2)
xcp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* varactor units: pfet W 30 (6 fingers of 5 um; 12 of 2.5 um gave the same
* delta-C drawn and twice the devices to simulate, and more gate-to-well C) L 1, 4 a side
* (common-centroid in layout), S/D on vtune, body on nw.
* ad/pd: 3 drain strips 5 x 0.29 um; as/ps: 2 shared + 2 outer source strips.
xmp1 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp2 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp3 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp4 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn1 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn2 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn3 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn4 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
* gate bias: about 1.2 kohm from each gate to vss (255 ohm contacts + 4 um of 230 ohm/um)
xrgp gp vss vss sky130_fd_pr__res_high_po_1p41 l=4
xrgn gn vss vss sky130_fd_pr__res_high_po_1p41 l=4
* n-well bias from ibias: nfet stack, eight 8/0.5 units in series (about 10 uA)
* ad/pd as xmd's: 2 fingers of 4 um, one shared drain strip
xmb1 pm ibias nb1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb2 nb1 ibias nb2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb3 nb2 ibias nb3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb4 nb3 ibias nb4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb5 nb4 ibias nb5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb6 nb5 ibias nb6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb7 nb6 ibias nb7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmb8 nb7 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* pfet 1:1 mirror from vdd, 8/2 in 2 fingers of 4 um
xpd pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xpo nwr pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* reference: nwr = Vgs of a long nfet diode at 10 uA (no poly in it), about
* 1.19 V at tt, 1.19 ss, 1.18 ff (W/L 1/4 near its zero-TC point, F19)
xmw nwr nwr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nw filter: 10 x res_high_po_0p35 l=270 (301 kohm each), 3.0 Mohm
xrf1 nwr nf1 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf4 nf3 nf4 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf5 nf4 nf5 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf6 nf5 nf6 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf7 nf6 nf7 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf8 nf7 nf8 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf9 nf8 nf9 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf10 nf9 nw vss sky130_fd_pr__res_high_po_0p35 l=270
* nw decoupling to vss (not vdd, R17): 2 x MIM 28x28 um, 3.1 pF
xcw1 nw vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcw2 nw vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends kumtank_var
