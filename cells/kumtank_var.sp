* kumtank_var: tuning varactor of the Kumtank tank (first cut).
* Inversion-mode pfet_01v8 capacitors, AC-coupled to tp/tn through MIM, gates
* biased through res_high_po; sources and drains on vtune. C rises with vtune
* (inversion needs vtune - vg > |Vtp|), so f falls as vtune rises.
* Figures quoted below are from benches/var_cv.sp (docs/blocks/var.md).
*
* Sizes and reasons:
*  - Coupling MIM 2 x 10x10 um a side (412 fF at tt); varactor W 240 um
*    (4 units of 60 um) L 0.5 a side. W/Cc = 0.58 um/fF sets the gate's share
*    of the tank swing: 0.70 at vtune 0.2 (depletion), 0.30 at vtune 1.6
*    (inversion). That share, not a "MIM >= 4 x Cvar" floor, is sized from
*    stress at ff (review R2/R11): with MIM >> Cvar the gate follows the tank
*    almost fully and gate-to-well passes 2.5 V. The absolute size then sets
*    delta-C: 77 fF differential (0.2 -> 1.6 V) at tt, 86 at ss, 68 at ff.
*    The price is fixed C: 66 fF differential at vtune 0.2 (tt).
*  - n-well on nw = 0.75 vdd, NOT on vdd (departs from the plan): with the
*    well on vdd the gate-to-well pair sees vdd - vb + 0.7 Vside, so <= 1.95 V
*    needs vb >= 0.6 V, which pushes the C-V centre to about 1.4 V and
*    collapses delta-C at ss (R2). At 0.75 vdd the body effect is smaller:
*    centre 1.00 V at tt with vb = 0.056 vdd, and nw - vb = 0.69 vdd keeps
*    gate-to-well at 1.91 V at ff with 0.9 V a side. The p+ S/D junctions
*    forward-bias by 1.6 - nw at vtune 1.6: 0.25 V tt, 0.32 V ss (-40 C),
*    0.18 V ff; vtune current < 4 nA. nw stays above the gate's peak
*    (about 0.8 V), so no accumulation: C-V monotonic.
*  - One divider vdd - 9R - nw - 25R - vb - 2R - vss, R = res_high_po 0.35 x 80
*    (75 kohm): 2.7 Mohm, 0.66 uA. Thevenin 508 kohm at nw, 142 kohm at vb.
*    nw holds 1.84 pF of MIM to vdd (pole 170 kHz; at power-up the well starts
*    at vdd, the plan's safe state), vb 0.46 pF to vss.
*  - Gate bias 8 x res_high_po 0.35 x 290 (271 kohm) = 2.2 Mohm a gate: with
*    about 0.9 pF on a gate the pole is 80 kHz and the resistor's noise at
*    1 MHz falls as 1/(R C^2) (R10); settling tau about 2 us.
.subckt kumtank_var tp tn vtune vdd vss
* coupling MIM, tp side and tn side: 2 x 206 fF each (10.15^2 um x 2 fF/um^2)
xcp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* varactor units: pfet W 60 (12 fingers of 5 um) L 0.5 (Q > 100 at 2.44 GHz),
* 4 a side (common-centroid in layout), S/D on vtune, body on nw.
* ad/pd: 6 shared drain strips 5 x 0.29 um; as/ps: 5 shared + 2 outer strips.
xmp1 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmp2 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmp3 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmp4 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmn1 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmn2 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmn3 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
xmn4 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
* gate bias, 8 x 271 kohm = 2.2 Mohm a gate from vb
xrp1 vb rp1 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 l=290
xrp8 rp7 gp vss sky130_fd_pr__res_high_po_0p35 l=290
xrn1 vb rn1 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po_0p35 l=290
xrn8 rn7 gn vss sky130_fd_pr__res_high_po_0p35 l=290
* bias divider: vdd - 9 units - nw - 25 units - vb - 2 units - vss
* nw = 27/36 vdd = 0.75 vdd, vb = 2/36 vdd = 0.056 vdd
xra1 vdd a1 vss sky130_fd_pr__res_high_po_0p35 l=80
xra2 a1 a2 vss sky130_fd_pr__res_high_po_0p35 l=80
xra3 a2 a3 vss sky130_fd_pr__res_high_po_0p35 l=80
xra4 a3 a4 vss sky130_fd_pr__res_high_po_0p35 l=80
xra5 a4 a5 vss sky130_fd_pr__res_high_po_0p35 l=80
xra6 a5 a6 vss sky130_fd_pr__res_high_po_0p35 l=80
xra7 a6 a7 vss sky130_fd_pr__res_high_po_0p35 l=80
xra8 a7 a8 vss sky130_fd_pr__res_high_po_0p35 l=80
xra9 a8 nw vss sky130_fd_pr__res_high_po_0p35 l=80
xrb1 nw b1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb2 b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb3 b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb4 b3 b4 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb5 b4 b5 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb6 b5 b6 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb7 b6 b7 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb8 b7 b8 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb9 b8 b9 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb10 b9 b10 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb11 b10 b11 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb12 b11 b12 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb13 b12 b13 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb14 b13 b14 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb15 b14 b15 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb16 b15 b16 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb17 b16 b17 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb18 b17 b18 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb19 b18 b19 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb20 b19 b20 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb21 b20 b21 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb22 b21 b22 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb23 b22 b23 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb24 b23 b24 vss sky130_fd_pr__res_high_po_0p35 l=80
xrb25 b24 vb vss sky130_fd_pr__res_high_po_0p35 l=80
xrc1 vb c1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrc2 c1 vss vss sky130_fd_pr__res_high_po_0p35 l=80
* decoupling of the slow bias nodes: nw to vdd (4 x 459 fF), vb to vss (459 fF)
xcw1 nw vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcw2 nw vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcw3 nw vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcw4 nw vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcv1 vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends kumtank_var
