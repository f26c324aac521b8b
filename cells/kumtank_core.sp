* kumtank_core: complementary cross-coupled pairs with no tail source.
* Ports: tp tn tank nodes; sp sn the source nodes, which kumtank_lsrc ties
* to vdd and vss through Ls (resonant with Cs at 2 f0); vdd vss; vbp, the
* pfet replica's gate and drain, whose current the amplitude loop
* (kumtank_alc, design review R13) sinks.
*
* Bias (design review R1). With both pairs DC-coupled, Vgs_n + Vsg_p = vdd
* sets the current, which then follows process, supply and temperature: the
* DC-coupled first cut had a loop gain of 2.3 at tt but 0.65 at ss / -40 C /
* 1.71 V, code 7, vtune 1.6 (docs/failures.md). Here the pfet gates are
* AC-coupled from the opposite tank node and biased from vbp, the gate of a
* diode-connected pfet replica whose current the amplitude loop sets: the
* pfet pair's DC current is set by the replica, not by the thresholds, and
* the nfet pair (DC-coupled, a diode at DC) takes whatever Vgs carries it.
*
*   core DC current = 2 x (Wp / Wrep) x Irep = 2 x (72 / 12) x 250 uA = 3 mA
*   at the DC point (the loop's start-up drive); in oscillation the loop
*   lowers Irep until the swing sits at its set point (kumtank_alc).
*
* That is the DC point only: in oscillation the cycle-average core current
* is about 2 mA at tt (pn), set by the swing. A larger replica (Wrep 14 and
* 20, 1.03 and 0.72 mA) moved the ff stress by less than 0.05 V and cost
* loop gain at ss (docs/failures.md); the gate coupling below sets the swing.
*
* nfet 24 um (6 x 4 um), pfet 72 um (12 x 6 um), L 0.15 um, the least, for
* the least capacitance; widths set for gm_n about gm_p at tt and the loop
* gain at ss (both printed by benches/core_ss.sp). Sources on the outer
* strips so the tank nodes carry the smaller drain diffusion; strips 0.29 um:
*   nfet ad = 3*4*0.29  pd = 3*0.58   as = 4*4*0.29  ps = 4*0.58 + 2*4
*   pfet ad = 6*6*0.29  pd = 6*0.58   as = 7*6*0.29  ps = 7*0.58 + 2*6
.subckt kumtank_core tp tn sp sn vdd vss vbp
* NMOS pair, DC-coupled, bodies on vss; sn swings about 0 V at 2 f0
xmn1 tp tn sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
xmn2 tn tp sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
* PMOS pair, gates AC-coupled, n-well on vdd; sp swings about vdd at 2 f0
xmp1 tp gp1 sp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=3.48 ps=16.06
xmp2 tn gp2 sp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=3.48 ps=16.06
* coupling: 102 fF MIM (7 um square): about 0.6 of the tank swing reaches
* the gate (acpl, core_ss). The first cut's 220 fF (10.5 um, 0.8) drove the
* pfets so hard that the swing, not the mirror, set the current, and the
* drain-source stress reached 1.99-2.10 V at ff (docs/failures.md); 0.6
* keeps the loop gain at ss, code 7, vtune 1.6 at 1.73 (core_ss)
xccp1 tn gp1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias through res_high_po l 9.2 um (about 10 kohm): it sits inside the
* amplitude loop, whose slowest pole it sets with the tank envelope (about
* 5 ns together, where 40 kohm gave 10-15 ns and forced a slower loop);
* the tank sees it as about 2 R / 0.6^2 differential, some 55 kohm against
* Rp near 690 ohm (about 1% of Q; loop gain at ss unchanged at 1.74 for
* 100 uA, core_ss); its 4kTR on the gate is half that of 40 kohm
xrgp1 vbp gp1 vss sky130_fd_pr__res_high_po_0p35 l=9.2
xrgp2 vbp gp2 vss sky130_fd_pr__res_high_po_0p35 l=9.2
* replica: pfet 12 um (2 x 6 um), diode-connected, source on vdd as the pair's
* is through Ls; its current comes from the amplitude loop (kumtank_alc):
* 250 uA at the DC point (start-up: loop gain 2.2-2.4 at ss, code 7, vtune
* 1.6, against 1.74 at the former 100 uA), and in oscillation what holds
* the swing, about 20-200 uA over corners and band. ad = 6 x 0.29,
* as = 2 x 6 x 0.29.
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* vbp decoupled to vdd, 0.13 pF MIM: with the replica's 1/gm (1-5 kohm over
* the loop's range) its pole stays under 1 ns, fast beside the loop's
* 5 ns; the gate RC (10 kohm, 0.25 pF) filters vbp's noise above 60 MHz
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* source-node capacitors Cs (MIM), sized with Ls from srcres in oscillation
* on the drawn core: sp carries about 67 fF of wiring (sn 35 fF), so with
* 15 um on both srcres read ratio_p 0.954, ratio_n 1.022 at tt, and 13.8 um
* on sp 1.044: 15.3 um on sn and 14.4 um on sp centre both near 1.00
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
.ends kumtank_core
