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
* sinks the replica current from vbp (0-250 uA). Its gain (about 2-3 round
* the loop with the first cut's 96 um pair, less with 6 um; not measured)
* is bounded by the core's ~5 ns response; alone it let the swing follow
* the corner (1.16-1.62 V pk over corners, codes and vtune).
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
* 5 ns: gate bias RC and tank envelope), the integrator (vre: 1 + gm Zx
* is a lag whose middle sits near gm / (2 pi cx)), the threshold nodes
* vgbh/vgb (40 fF each: about 2 ns; 0.2 pF gave 10 ns, and the swing then
* followed the threshold's own settling after an ibias step), and the
* detector, pair and mirror. The detector is a peak detector: it follows
* a falling envelope only as fast as its sink drains the hold cap, so its
* lag grows with the ring. Third pass (stability at the crossings): with a
* 96 um pair, 0.24 pF hold caps and a 50 fF cx the loop squegged (a 12 ns
* limit cycle, envelope 1.03-1.44 V) at -40 C with res/cap low, ff 1.89 V
* and ss 1.71 V, and at tt -40 C 1.89 V: the OTA's gm up and cx down put
* the integrator's lag on the crossover, where the pair's weak-inversion
* gain was highest. Now pair 6 um, hold caps 72 fF, cx 0.13 pF.
*
* Slow nodes (for pn's FM groups): vre (the integrator), vgb, vgbh (the
* threshold, fed by res_high_po), vpk and vr (detector and reference,
* 72 fF), and the core's vbp and gp1/gp2.
*
* Diffusions: strips 0.29 um; single fingers ad = as = W 0.29, pd = ps = 2 (W + 0.29).
.subckt kumtank_alc tp tn ibias vbp vdd vss
* --- bias from ibias ---
* nfet unit equal to the ibias diode (8/0.5, 100 uA) into a pfet diode,
* 16/0.5 (long, for matching of the copies below)
xmnr pd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* tail of the steering pair, half a unit: 50 uA (times 5 in the output
* mirror: the 250 uA start-up drive, loop gain >= 2 at ss code 7, core_ss)
xmpt vcs pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* threshold string: 25 uA (a quarter unit) through Rset then Rg:
* vgbh - vgb = Ig Rset, about 0.47 V (l 19.5): with the integrator
* (vpk = vr) it sets the swing at mid-band to 1.34 ss / 1.39 tt / 1.42 ff
* V pk diff (main); 16.5 um (0.40 V) would give about 1.16 V;
* vgb = Ig Rg, about 0.55 V, keeps the detector gates' peak (vgb + k A,
* about 1.15 V) far below 1.95 V to any terminal, and vpk, vr about
* 0.35-0.55 V for the 25 uA sinks.
* res_high_po_0p35 is about 1.09 kohm per um of length.
xmpg vgbh pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrset vgbh vgb vss sky130_fd_pr__res_high_po_0p35 l=19.5
xrg vgb vss vss sky130_fd_pr__res_high_po_0p35 l=31.2
* 40 fF each: the threshold settles in about 2 ns after an ibias step (0.2 pF
* took 10 ns, which the loop, once it had gain, copied into the swing); the
* resistors' noise is filtered above about 100 MHz, far past the loop
xcgh vgbh vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcg vgb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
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
* hold cap 72 fF (6 um): a falling envelope pulls vpk down no faster than
* the sink's 25 uA / C, 0.35 V/ns; the droop between peaks is 25 uA /
* (72 fF x 2 f0), about 70 mV, and lifts the set point some 10 mV. The
* first cut's 0.24 pF (11 um, 0.1 V/ns) lagged at the loop's crossover:
* the loop squegged (a 12 ns limit cycle) at -40 C with res/cap low;
* 0.51 pF made it far worse, 0.13 pF (8 um) rang at ss/res-cap low/1.89 V
* (docs/blocks/alc.md). Keep Isink / C at or above 0.35 V/ns: half the
* sink current with this cap rang again (8% envelope spread)
xcpk vpk vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* sink 25 uA: a quarter of the ibias unit (2/0.5)
xms1 vpk ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- reference: the detector's twin at vgbh, with no swing ---
xmr1 vdd vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdd vgbh vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xcpk, so vr and vpk answer an ibias step alike
xcr vr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xms2 vr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* alike; it also sets the integrator's tail (xmt1)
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
* --- integral path ---
* enable: xmt1 copies the va side's current (0 at full drive, about 25 uA
* at balance) into a pfet diode; xmit gives the OTA 0.4 of it (about 10 uA
* at balance, none while the pair is saturated: conditional integration)
xmt1 nt va vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* rx about 150 kohm (l 140) from vr: holds vre at vr when the OTA is off
* (DC point) and bounds the integrator's DC gain near 6; with cx it
* returns vre within a few ns when the start-up has wound it up while the
* pair sits at full drive (the OTA is off then). More rx is more gain and
* a slower return: 300 kohm (gain 10-20) took 20 ns for it at ss, 200
* kohm left ss start_settle_ns at 30.8; 100 kohm let ff sit 0.04 V higher
xrx vr vre vss sky130_fd_pr__res_high_po_0p35 l=140
.ends kumtank_alc
