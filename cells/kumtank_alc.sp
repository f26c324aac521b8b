* kumtank_alc: amplitude regulation of the Kumtank core (design review R13).
* Ports: tp tn tank nodes (sensed through 40 fF each); ibias, the gate of the
* macro's nfet reference (the diode-connected nfet on the ibias pin, in
* kumtank_buf); vbp, the pfet replica's gate/drain in kumtank_core, into
* which this block sinks the replica current; vdd vss.
*
* Scheme: a proportional-integral loop.
* Detector and threshold (as in the first pass). A full-wave peak detector
* (nfet followers xmd1/xmd2, gates AC-coupled to tp/tn and biased at vgb)
* drives vpk to vgb + k A - Vgs (k about 0.85 the coupling share, A the
* single-ended peak swing; dvpk/dA_diff about 0.35 measured). A matched
* reference follower pair (xmr1/xmr2) sits at vr = vgbh - Vgs, with
* vgbh - vgb = Ig Rset, Ig a copy of ibias: a threshold from ibias times a
* poly resistance, never a fraction of vdd (R17).
* Proportional path (the fast one). A pfet pair compares vpk with vre and
* steers a 50 uA copy of ibias; the vpk side feeds a 1:5 nfet mirror that
* sinks the replica current from vbp (0-250 uA). Its gain, about 2-3 round
* the loop, is all the core's ~5 ns response allows for a phase margin near
* 60 deg; alone it let the swing follow the corner (1.16-1.62 V pk over
* corners, codes and vtune).
* Integral path (the slow one). A degenerated pfet OTA (xmia/xmib, 20 kohm
* in each source) compares vpk with vr and integrates the error on cx
* (node vre, about 50 fF), which is the other gate of the steering pair: vre
* moves the proportional path's balance point until vpk = vr, whatever
* replica current that takes at the corner, code and vtune. Its DC gain is
* about gm Rx = 6 (rx, 150 kohm from vr, defines vre at the DC point),
* which makes the loop's low-frequency gain about 15-20 (the swing's
* spread over corners, codes and vtune fell from 1.16-1.62 to 1.31-1.51 V);
* its rate gm / cx sits a few times below the proportional crossover.
* Anti-windup (conditional integration): the OTA's tail is a copy of the
* steering pair's *other* side (va, via xmt1/xmt2/xmit): while the pair is
* saturated at full drive (no swing: the DC point, start-up) that side and
* so the integrator carry no current, and rx holds vre at vr. So the DC
* point has full drive (vpk far below vre: 250 uA replica current, no
* stable state at zero current) and the integrator starts from its middle,
* not from a rail; a plain integrator (no such enable) or a clamp of vre to
* vpk + |Vgs_p| wound up at the DC point and took 40-60 ns to unwind
* (docs/blocks/alc.md). What winds up is then only the last few ns of the
* start-up, while vpk passes the pair's range below vr; rx returns it.
*
* Dynamics. Poles: the core's response of swing to replica current (about
* 5 ns: gate bias RC and tank envelope), the integrator (vre, zero of the
* PI near 5 ns), the threshold nodes vgbh/vgb (now 40 fF each: about 2 ns;
* 0.2 pF gave 10 ns, and the swing then followed the threshold's own
* settling after an ibias step, the slow tail of the first pass's
* settle_ns), and the detector, pair and mirror (each about 1-3 ns).
*
* Slow nodes (for pn's FM groups): vre (the integrator), vgb, vgbh (the
* threshold: Rset into the vgb diode), vpk and vr (detector and reference,
* 0.24 pF), vdf (the followers' drains), and the core's vbp and gp1/gp2.
*
* Noise (docs/failures.md F15; third pass). The loop holds the swing at
* Ig Rset / (dvpk/dA): the relative flicker of Ig, and any flicker between
* detector and reference, is a flicker of the swing inside the loop's
* bandwidth, and the swing moves the frequency. So every device that sets
* the set point is large and long (xmnr 20 units, the pfet units 16/1,
* the output mirror's units 8/0.5), the pfet mirror and the output mirror
* are degenerated with poly resistors, the sinks are 8/2, the detector's
* common bias vgb is a diode's
* Vgs rather than Ig times a resistor, and the detector gates' resistors
* are 20 kohm. What remains at 1 MHz is mostly the flicker of the ibias
* reference diode itself (xbuf.xmd, 8/0.5, outside this block), which any
* copy that follows ibias within the 80 ns alc_step allows carries with it.
*
* Diffusions: strips 0.29 um; single fingers ad = as = W 0.29, pd = ps = 2 (W + 0.29).
.subckt kumtank_alc tp tn ibias vbp vdd vss
* --- bias from ibias ---
* Every device that sets the swing's set point is large and long (flicker
* power goes as 1 / (W L)); the kit's 8/0.5 nfet unit of the ibias diode
* (xbuf.xmd) is repeated rather than redrawn long, so the copy keeps its ratio
* over corners. xmnr: five parallel stacks of four 8/0.5 units (an 8/2
* device five times over, W/L 20: four stacks gave 83 uA, the stacks'
* lower units seeing little Vds): about 103 uA into pd, 20 times the
* diode's gate area, so its flicker is 13 dB under the diode's own
* (which no copy can remove: it is the reference's, docs/blocks/alc.md).
xmnr1a pd ibias nr1a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr1b nr1a ibias nr1b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr1c nr1b ibias nr1c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr1d nr1c ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr2a pd ibias nr2a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr2b nr2a ibias nr2b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr2c nr2b ibias nr2c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr2d nr2c ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr3a pd ibias nr3a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr3b nr3a ibias nr3b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr3c nr3b ibias nr3c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr3d nr3c ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr4a pd ibias nr4a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr4b nr4a ibias nr4b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr4c nr4b ibias nr4c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr4d nr4c ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr5a pd ibias nr5a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr5b nr5a ibias nr5b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr5c nr5b ibias nr5c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmnr5d nr5c ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* pfet mirror: units 16/1 (16 um2 against the first pass's 2-8 um2), each
* with its own 4 kohm res_high_po source resistor (l 3.7, 0.1 V at 25 uA:
* a further few dB off the units' flicker, and the ratios set by matched
* resistors; 16/2 units with 8 kohm left pd at 0.29 V and the copy in
* triode, docs/blocks/alc.md). pd diode: four units, 100 uA.
xmpd1 pd pd spd1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd2 pd pd spd2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd3 pd pd spd3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd4 pd pd spd4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpd1 vdd spd1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd2 vdd spd2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd3 vdd spd3 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd4 vdd spd4 vss sky130_fd_pr__res_high_po_0p35 l=3.7
* tail of the steering pair, two units: 50 uA (times 5 in the output
* mirror: the 250 uA start-up drive, loop gain >= 2 at ss code 7, core_ss);
* no filter on pd, so the drive is there as soon as ibias is
xmpt1 vcs pd spt1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpt2 vcs pd spt2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpt1 vdd spt1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpt2 vdd spt2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
* threshold string: Ig, 25 uA (one pfet unit), through Rset into a diode:
* vgbh - vgb = Ig Rset, about 0.44 V (l 16.5): with the integrator
* (vpk = vr) it sets the swing at mid-band to about 1.39-1.40 V pk diff at
* ss, tt and ff (main). res_high_po_0p35 is about 1.09 kohm per um.
* vgb, the detector gates' and the reference's common bias, is the Vgs of
* an nfet diode (four 8/2 units in parallel, W/L 16, 64 um2) carrying Ig,
* not Ig times a poly resistor (the first passes' Rg, 34 kohm): its noise
* is Ig's relative flicker times Ig/gm (about 50 mV) instead of times
* 0.66 V, so the common part of vpk and vr no longer carries the
* reference's flicker (vpk at the DC point: 132 -> 18 nV/rtHz at 1 MHz,
* .noise); and its Vgs tracks the followers' threshold over corners, so
* vpk and vr keep about 0.35-0.55 V for the sinks. vgb about 0.65 V keeps
* the detector gates' peak (vgb + k A, about 1.25 V) far below 1.95 V.
* threshold copy: one pfet unit (25 uA)
xmpg vgbh pd spg vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpg vdd spg vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrset vgbh vgb vss sky130_fd_pr__res_high_po_0p35 l=16.5
xmgd1 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd2 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd3 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd4 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF each: the threshold settles in about 2 ns after an ibias step (0.2 pF
* took 10 ns, which the loop, once it had gain, copied into the swing).
* No RC filter slow enough to matter at 1 MHz fits here: alc_step needs
* the swing to follow a 5% ibias step within 80 ns, and a step of the pin
* current and the reference diode's flicker are the same signal at ibias
xcgh vgbh vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcg vgb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* the followers' drains (detector and reference alike) on vdf, 0.34-0.45 V
* under vdd (4 kohm, l 3.7, carrying the two sinks' 90-95 uA), held by
* 50 fF against the detector's pulses at 2 f0: a follower's drain-gate sees
* vdd less its gate's low peak (vgb - k A), which reached 1.955 V at ff,
* code 0, vtune 1.6 (tune) once vgb became a diode's Vgs (about 0.6 V at
* ff, 85 C); raising vgb instead slowed the integrator at ss (its OTA's
* input at a higher common mode: alc_step start_settle 29.5 ns)
xrdf vdd vdf vss sky130_fd_pr__res_high_po_0p35 l=3.7
xcdf vdf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- peak detector ---
* coupling 40 fF (4.5 um square) against the follower's gate (about 8 fF):
* k about 0.85; the tank sees about 7 fF a side
xccp tp gd1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccn tn gd2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* gate bias through 20 kohm (l 18.3; 100 kohm in the first passes): its
* 4kTR reached vpk at about 13 nV/rtHz a side, now about 6; 1/(w C) of the
* gate node is about 1.6 kohm at f0 (0.3% attenuation, 5 deg); the tank
* sees about 30 kohm a side through the 40 fF (against Rp near 690 ohm
* differential, about 1% of Q); the gates settle in about 1 ns
xrb1 vgb gd1 vss sky130_fd_pr__res_high_po_0p35 l=18.3
xrb2 vgb gd2 vss sky130_fd_pr__res_high_po_0p35 l=18.3
* followers 4/0.15: short for little gate capacitance (k), wide enough to
* recharge vpk within a cycle's peak. 8/0.3 pairs (with 98 fF coupling,
* the same k) took 4 dB off their flicker, but moved the detector-to-
* reference offset at ff by 25 mV and the common mode down, so that the
* integrator's output (vre) reached its floor near 0.2 V and the swing
* rose to 1.49 V at ff (main), 1.63 V at the top of the band (tune)
xmd1 vdf gd1 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 vdf gd2 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold cap 72 fF (6 um): a falling envelope pulls vpk down no faster than
* the sink's 25 uA / C, 0.35 V/ns; the droop between peaks is 25 uA /
* (72 fF x 2 f0), about 70 mV, and lifts the set point some 10 mV. The
* first cut's 0.24 pF (11 um, 0.1 V/ns) lagged at the loop's crossover:
* the loop squegged (a 12 ns limit cycle) at -40 C with res/cap low;
* 0.51 pF made it far worse, 0.13 pF (8 um) rang at ss/res-cap low/1.89 V
* (docs/blocks/alc.md). Keep Isink / C at or above 0.35 V/ns: half the
* sink current with this cap rang again (8% envelope spread)
xcpk vpk vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* sink: W/L 4 as a quarter of the ibias unit, drawn 8/2 (16 times the
* first pass's 2/0.5 in area: flicker 12 dB lower). The long device carries
* more than its W/L share: about 45 uA in oscillation (from vdf's drop),
* not 25; the two sinks match each other, which is what the set point
* needs, and the droop between peaks is about 40 mV
xms1 vpk ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- reference: the detector's twin at vgbh, with no swing ---
xmr1 vdf vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdf vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr vr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xms2 vr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- proportional path: steering pair, vpk against vre ---
* pfets 6/0.15 (one finger), wells on their common source (no body
* effect). With gates at 0.2-0.6 V the tail keeps 0.24 V at ss/1.71 V,
* in triode there, yet carrying 40.5 uA (42.7 with the 96 um pair); at
* the DC point (vpk near 0.1 V) it carries its 50 uA (core_ss unchanged).
* 6 um, not the first cut's 96: less proportional gain, most where the
* loop squegged (cold: at 25 uA, tt op, gm / I is 12.9 /V at 27 C and
* 15.8 at -40 C for 12 um, against 15.4 and 19.8 for 96 um; 6 um lower
* still), and the wide pair's gate capacitance loaded vpk and, at
* start-up, coupled the rise of vcs into vre: a windup of up to 0.12 V at
* ss that rx and cx then had to return (ss start_settle). 24 um rang at
* ss/res-cap low/-40 C/1.89 V, 12 um there at band code 0 (alc.md)
xma va vre vcs vcs sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb vo vpk vcs vcs sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the other side's load, a diode like the output's, so both drains sit
* alike; it also sets the integrator's tail (xmt1); 4/1 with xmt1 (4/0.25
* before): va is off the proportional path, and their flicker reached vre
xmab va va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- output mirror 1:5 into the replica (vbp) ---
* units 8/0.5 (4/0.25 in the first passes: the same W/L, four times the
* area, flicker 6 dB lower); the diode node's pole, about 1 ns before, is
* now about 2-3 ns at the few uA it carries at ff (alc_step shows the
* loop's margin); five repeated units, each its own mismatch draw
* each unit degenerated by 4 kohm (res_high_po l 3.7; 0.2 V at the 50 uA of
* full drive, gm R about 2): the units' flicker, the largest term on the
* core's bias gates at the DC point, falls by about 10 dB, and the ratio is
* the resistors'; at the loop's smaller currents in oscillation the drop is
* less, but the loop suppresses it there. More degeneration (8 kohm)
* raised vo to vcs at full drive: xmb went to triode, the other side (va)
* took 9 uA and turned the OTA on at the DC point, and vre's noise rose.
xmo vo vo so0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmo1 vbp vo so1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmo2 vbp vo so2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmo3 vbp vo so3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmo4 vbp vo so4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmo5 vbp vo so5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xro0 so0 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xro1 so1 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xro2 so2 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xro3 so3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xro4 so4 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xro5 so5 vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
* --- integral path ---
* enable: xmt1 copies the va side's current (0 at full drive, about 25 uA
* at balance) into a pfet diode; xmit gives the OTA 0.4 of it (about 10 uA
* at balance, none while the pair is saturated: conditional integration)
xmt1 nt va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 nt nt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmit vci nt vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.46 as=0.46 pd=3.8 ps=3.8
* OTA: pfets 2/0.5 with 20 kohm in each source (l 18.3): gm about 40 uS,
* linear over about +-0.2 V, so the rate gm / cx, not the tail, sets how
* fast vre moves; vpk below vr pushes vre up (more drive)
xrsa vci sa vss sky130_fd_pr__res_high_po_0p35 l=18.3
xrsb vci sb vss sky130_fd_pr__res_high_po_0p35 l=18.3
xmia vma vr sa sa sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib vre vpk sb sb sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load 2/1: long, for output resistance well above rx
xmla vma vma vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb vre vma vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* integrating cap, 8 um square (about 0.13 pF). The integrator adds a lag
* whose middle sits near gm / (2 pi cx); with 50 fF (5 um) that was about
* 130 MHz (an estimate), close to the 80 MHz of the limit cycle, and at
* cold and res/cap low (OTA gm up, cx down) the loop squegged. 0.13 pF
* puts it near 50 MHz; with the narrower pair the start-up leaves less
* windup, so ss start_settle stays near 21.5 ns (7 um rang more at code 0)
xcx vre vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* rx about 125 kohm (l 115) from vr: holds vre at vr when the OTA is off
* (DC point) and bounds the integrator's DC gain near 5; with cx it
* returns vre within a few ns when the start-up has wound it up while the
* pair sits at full drive (the OTA is off then). More rx is more gain and
* a slower return: 300 kohm (gain 10-20) took 20 ns for it at ss, 200
* kohm left ss start_settle_ns at 30.8; 100 kohm let ff sit 0.04 V higher.
* rx follows the poly's corner (about +22% with res high at 85 C): 150
* kohm (l 140) read start_settle_ns 30.7 with ff transistors and passives
* high, 1.89 V, 85 C; l 115 reads 28.0 there (docs/failures.md F19)
xrx vr vre vss sky130_fd_pr__res_high_po_0p35 l=115
.ends kumtank_alc
