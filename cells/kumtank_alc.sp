* kumtank_alc: amplitude regulation of the Kumtank core (design review R13).
* Ports: tp tn tank nodes (sensed through 40 fF each); ibias, the gate of the
* macro's nfet reference (the diode-connected nfet on the ibias pin, in
* kumtank_buf); vbp, the pfet replica's gate/drain in kumtank_core, into
* which this block sinks the replica current; vdd vss.
*
* Scheme. A full-wave peak detector (nfet followers xmd1/xmd2, gates
* AC-coupled to tp/tn and biased at vgb) drives vpk to vgb + k A - Vgs, with
* A the single-ended peak swing and k about 0.85 the coupling share. A matched
* reference follower pair (xmr1/xmr2, same size and current) sits at
* vr = vgbh - Vgs, with vgbh = vgb + Ig Rset, Ig a copy of ibias: the loop
* balances when k A = Ig Rset + (the detector's peak-conduction offset), a
* threshold from ibias times a poly resistance, never a fraction of vdd (R17).
* A pfet pair compares vpk with vr and steers a 50 uA copy of ibias: the side
* with vpk on its gate feeds a 1:5 nfet mirror that sinks the replica current
* from vbp. At the DC point (no swing) vpk sits far below vr, so that side
* takes the whole tail and the replica gets its largest current, 250 uA:
* full drive at start, no stable state at zero current. As the swing grows,
* vpk rises, the pair steers the tail away and the replica current falls to
* what holds the set point (about 20 uA at ff, code 0, vtune 0.2; about
* 200 uA at ss, -40 C, code 7, vtune 1.6).
*
* Dynamics. No pole is added: the loop's slowest pole is the core's own
* response of swing to replica current (about 5 ns: the pfet gate bias RC,
* now 10 kohm, and the tank envelope), and the block's poles (detector
* hold cap, pair, mirror) are each under about 1 ns. The loop gain at low
* frequency is about 2-3 (the pair, in moderate inversion, moves the replica
* current about e-fold per 100 mV), which leaves a phase margin near 60 deg at
* tt and lets a 50 mV kick settle within about 20-30 ns. A lag filter for
* more static gain was tried (vbp filtered, 25 ns): the start-up overshoot
* then took over 60 ns to decay, so it was left out.
*
* Slow nodes (for pn's FM groups): vgb, vgbh (the threshold, 0.2 pF each,
* fed by res_high_po), vpk and vr (the detector and reference, 0.24 pF), and
* the core's vbp and gp1/gp2.
*
* Diffusions: strips 0.29 um; single fingers ad = as = W 0.29, pd = ps = 2 (W + 0.29).
.subckt kumtank_alc tp tn ibias vbp vdd vss
* --- bias from ibias ---
* nfet unit equal to the ibias diode (8/0.5, 100 uA) into a pfet diode,
* 16/0.5 (long, for matching of the copies below)
xmnr pd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* tail of the steering pair, half a unit: 50 uA (times 5 in the output
* mirror: the 250 uA start-up drive, loop gain 2.2-2.4 at ss code 7, core_ss)
xmpt vcs pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* threshold string: 25 uA (a quarter unit) through Rset then Rg:
* vgbh - vgb = Ig Rset, about 0.40 V, the set point (about 1.4 V pk diff
* at tt); vgb = Ig Rg, about 0.55 V, puts the detector gates low enough
* that their peak (vgb + k A, about 1.15 V) leaves every terminal pair far
* below 1.95 V, and keeps vpk, vr about 0.3-0.45 V for the 25 uA sinks.
* res_high_po_0p35 is about 1.09 kohm per um of length.
xmpg vgbh pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrset vgbh vgb vss sky130_fd_pr__res_high_po_0p35 l=16.5
xrg vgb vss vss sky130_fd_pr__res_high_po_0p35 l=31.2
* 0.2 pF each: their resistors' noise filtered above about 30 MHz
xcgh vgbh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcg vgb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* --- peak detector ---
* coupling 40 fF (4.5 um square) against the follower's gate (about 8 fF):
* k about 0.85; the tank sees about 7 fF a side
xccp tp gd1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccn tn gd2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* gate bias through 100 kohm: 1/(w C) of the gate node is about 1.6 kohm at
* f0 (1.6% attenuation); the gates settle in about 5 ns
xrb1 vgb gd1 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb2 vgb gd2 vss sky130_fd_pr__res_high_po_0p35 l=92
* followers 4/0.15: short for little gate capacitance (k), wide enough to
* recharge vpk within a cycle's peak
xmd1 vdd gd1 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 vdd gd2 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold cap 0.24 pF: droop 25 uA / (0.24 pF x 2 f0) about 20 mV between
* peaks; its pole with the followers' 1/gm is under 1 ns
xcpk vpk vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* sink 25 uA: a quarter of the ibias unit (2/0.5)
xms1 vpk ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- reference: the detector's twin at vgbh, with no swing ---
xmr1 vdd vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdd vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr vr vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xms2 vr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- steering pair ---
* pfets 96/0.15 (8 x 12 um), wells on their common source (no body
* effect, gates at 0.3-0.5 V leave the 50 uA tail in saturation at 1.71 V);
* wide for the most gain at 25 uA a side (moderate inversion)
xma va vr vcs vcs sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9
xmb vo vpk vcs vcs sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9
* the other side's load, a diode like the output's, so both drains sit alike
xmab va va vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- output mirror 1:5 into the replica (vbp) ---
* units 4/0.25: short, so the diode node's pole stays under 1 ns down to
* the 4 uA it carries at ff (the mirror's accuracy matters little inside
* the loop); five repeated units, each its own mismatch draw
xmo vo vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 vbp vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 vbp vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3 vbp vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo4 vbp vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo5 vbp vo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kumtank_alc
