* kumtank_alc: the amplitude loop of the Kumtank core (design review R13, R21, R28).
* Ports: tp tn, the tank (sensed through 40 fF each); ibias, the gate of the
* macro's ibias diode (kumtank_buf); vbp, the core's pfet replica, into which
* this block sinks 0-250 uA; vdd vss.
* A peak detector (vpk) against a reference follower (vr) whose gate is a
* threshold Ig Rset above vgb, low-pass filtered at about 12 kHz (vgbf);
* a proportional path (steering pair, 1:5 mirror into vbp) and an integral
* path (OTA on vre) hold vpk = vr. A dead-zone charger fills the filter at
* power-up and is off in steady state. docs/blocks/alc.md has the figures,
* the history and the attempts.
* Diffusions: strips 0.29 um; one finger ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt kumtank_alc tp tn ibias vbp vdd vss
* --- bias from ibias ---
* Ig copy: five stacks of four 8/0.5 units (the ibias diode's own unit),
* W/L 20, about 103 uA into pd; 20 times the diode's gate area, so its
* flicker sits 13 dB under the diode's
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
* pfet mirror, units 16/1 each on its own 4 kohm (l 3.7, 0.1 V at 25 uA):
* large for flicker, ratios set by matched resistors; pd diode 4 units, 100 uA
xmpd1 pd pd spd1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd2 pd pd spd2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd3 pd pd spd3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpd4 pd pd spd4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpd1 vdd spd1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd2 vdd spd2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd3 vdd spd3 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpd4 vdd spd4 vss sky130_fd_pr__res_high_po_0p35 l=3.7
* steering tail, two units: 50 uA, times 5 in the output mirror = the 250 uA
* start-up drive (core_ss); unfiltered, so the drive is there with ibias
xmpt1 vcs pd spt1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpt2 vcs pd spt2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpt1 vdd spt1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpt2 vdd spt2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
* --- threshold: vgbh - vgb = Ig Rset ---
* Ig, one unit (25 uA), through Rset (l 16.5, about 0.44 V at tt): the
* mid-band swing about 1.40 V pk diff at ss, tt and ff (main)
xmpg vgbh pd spg vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpg vdd spg vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrset vgbh vgb vss sky130_fd_pr__res_high_po_0p35 l=16.5
* vgb, the detector's and the reference's common bias: the Vgs of four 8/2
* diodes carrying Ig (W/L 16): Ig's noise reaches it times 1/gm, not times a
* resistor, and it tracks the followers' threshold over corners
xmgd1 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd2 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd3 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgd4 vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF: vgb quiet above about 100 MHz (vgbh has none: it drives only the
* charger's gates and Rf, and lagged vgb at start-up behind Rset)
xcg vgb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* --- quiet set point: vgbf = vgb + Ig Rset low-pass filtered (R21, R28) ---
* Rf, eight res_high_po l 412 in series (about 3.3 Mohm at tt), from vgbh to
* vgbf; Cf 4.0 pF (MIM 44.7 um square) from vgbf to vgb, not to vss: only
* the difference Ig Rset is filtered (the flicker of ibias, Ig's copies and
* Rset), while vgb stays common to detector and reference at every
* frequency. tau 13 us at tt (12 kHz), 15 at ss, 10 at ff; C tau 5.3e-17
xrf1 vgbh f1 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=412
xrf8 f7 vgbf vss sky130_fd_pr__res_high_po_0p35 l=412
xcf vgbf vgb sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* --- start path: a dead-zone charger between vgbh and vgbf (R28) ---
* An nfet pair on vgbh and vgbf; each drain has a fixed source of one pq
* unit (6% more than its half of the 49 uA tail) and a pfet diode that
* takes only the excess. Within about +-6 mV (tt; 5-9 over corners: a
* ratio of like units) both diodes carry nothing and every output is off.
* Outside it the excess, copied back into the tail's mirror (loop gain
* about 0.7), raises the tail, and drives small output mirrors: about
* 150 uA into 4 pF, 0.45 V in 12 ns, with gates that turn off in a few ns
* (a fixed 50 uA tail with 1:4 to 1:8 outputs turned off late: vgbf
* overshot 20-60 mV, docs/blocks/alc.md)
* bias pq: a private copy of ibias (100 uA, the ibias diode's own 8/0.5)
* into four pfet units, like pd and as quick at power-up; the drains' 1 V
* steps, through their gate-drain capacitance, moved pd by 10-25 mV (Ig 4%)
xmnq pq ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmpq1 pq pq spq1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpq2 pq pq spq2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpq3 pq pq spq3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xmpq4 pq pq spq4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrpq1 vdd spq1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpq2 vdd spq2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpq3 vdd spq3 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrpq4 vdd spq4 vss sky130_fd_pr__res_high_po_0p35 l=3.7
* tail: a pq unit (25 uA) into an 8/1 nfet diode, copied 1.94 times; the
* pair 32/0.5 keeps the tail out of triode at ss with a boosted tail
xmqp qd pq sqp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrqp vdd sqp vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmqd qd qd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmqt qt qd vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 nf=4 ad=2.25 as=3.37 pd=1.16 ps=12.49
xmca qa vgbh qt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=19.48
xmcb qb vgbf qt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=19.48
xmqsa qa pq sqa vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrqsa vdd sqa vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmqsb qb pq sqb vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.74
xrqsb vdd sqb vss sky130_fd_pr__res_high_po_0p35 l=3.7
* excess diodes, and the tail's boost (0.36 of either excess into qd).
* L 0.35: headroom at ss (Vsg about 1.2 V), leakage in pA (L 0.15 leaked
* 30 nA at ff, 85 C)
xmdwa qa qa vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=1.16 ps=19.48
xmdwb qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=1.16 ps=19.48
xmba qd qa vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.35 nf=2 ad=1.67 as=3.34 pd=0.58 ps=13.24
xmbb qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.35 nf=2 ad=1.67 as=3.34 pd=0.58 ps=13.24
* up (vgbf low): three times the excess into vgbf
xmpu vgbf qa vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=12 ad=13.92 as=16.24 pd=3.48 ps=21.74
* and 0.9 of it out of vgb (an nfet copy), so that vgb and with it vgbh
* stay put while Cf charges: 180 uA into the vgb diodes lifted vgb by
* 0.2 V, and vgbh, behind Rset, lagged it by tens of mV
xmcu2 cn qa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.74
xmcn cn cn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcg vgb cn vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.09 as=3.13 pd=1.16 ps=11.56
* full drive while vgbf is low, whatever Cf holds: 0.25 of the excess
* (up to about 15 uA) into the output mirror's diode vo, beside the
* steering pair's share (25 uA balanced, 50 uA at full drive)
xmfs vo qa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* down (vgbf high): the excess copied into an nfet diode on vgb and
* mirrored four times from vgbf to vgb, so the charge moves across Cf
xmpz z qb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdz z z vgb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd vgbf z vgb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* --- followers' drains ---
* vdf, 0.34-0.45 V under vdd (4 kohm, l 3.7, the two sinks' 90-95 uA) on
* 50 fF: keeps a follower's drain-gate under 1.95 V at ff, code 0, vtune 1.6
xrdf vdd vdf vss sky130_fd_pr__res_high_po_0p35 l=3.7
xcdf vdf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- peak detector ---
* coupling 40 fF (4.5 um) against the follower's gate (about 8 fF): k about
* 0.85; the tank sees about 7 fF a side
xccp tp gd1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccn tn gd2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* gate bias 20 kohm (l 18.3): 6 nV/rtHz a side at vpk; 0.3% attenuation at
* f0; the tank sees about 30 kohm a side (about 1% of Q)
xrb1 vgb gd1 vss sky130_fd_pr__res_high_po_0p35 l=18.3
xrb2 vgb gd2 vss sky130_fd_pr__res_high_po_0p35 l=18.3
* followers 4/0.15: little gate capacitance (k), and fast enough to
* recharge vpk at each peak; longer ones moved the detector's offset at ff
xmd1 vdf gd1 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 vdf gd2 vpk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold 72 fF (6 um): the sink pulls vpk down at 0.35 V/ns or more, so the
* detector keeps up with the envelope at the loop's crossover (larger
* holds squegged, docs/failures.md F17); droop between peaks about 40 mV
xcpk vpk vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* sink 8/2 (W/L 4, a quarter of the ibias unit), 16 times the first cut's
* area: about 45 uA in oscillation; the two sinks match each other
xms1 vpk ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- reference: the detector's twin on the filtered threshold, no swing ---
xmr1 vdf vgbf vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdf vgbf vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr vr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xms2 vr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- proportional path: steering pair, vpk against vre ---
* pfets 6/0.15, wells on the common source: little gain at cold (gm/I
* 13-16 /V) and little gate capacitance on vpk and vre; wider pairs
* squegged at -40 C with passives low
xma va vre vcs vcs sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb vo vpk vcs vcs sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the va side's diode, like the output's; it also feeds the OTA's enable
xmab va va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- output mirror 1:5 into the replica (vbp) ---
* 8/0.5 units each on 4 kohm (l 3.7; 0.2 V at full drive): the units'
* flicker on the core's bias gates about 10 dB lower, the ratio the
* resistors'; the diode node's pole about 2-3 ns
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
* enable: the OTA's tail is 0.4 of the va side's current (about 10 uA at
* balance, none at full drive): conditional integration, no windup at the
* DC point or during the start
xmt1 nt va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 nt nt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmit vci nt vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.46 as=0.46 pd=3.8 ps=3.8
* OTA: pfets 2/0.5 on 20 kohm each (l 18.3): gm about 40 uS, linear over
* about +-0.2 V; vpk below vr pushes vre up (more drive)
xrsa vci sa vss sky130_fd_pr__res_high_po_0p35 l=18.3
xrsb vci sb vss sky130_fd_pr__res_high_po_0p35 l=18.3
xmia vma vr sa sa sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib vre vpk sb sb sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load 3/0.67 on 10 kohm each (l 9.2): the load's flicker was the
* OTA's largest noise into vre, whose current moves the swing and so f
* (about 2 MHz per uA at ss); the degeneration takes the loop's steered
* devices' term 3.0 / 3.6 / 3.4 dB down at ss / tt / ff. W/L 4.5 at the
* 2/1's area: vre sits at 0.27 V at ff, and 10 kohm drops 0.08 V there,
* leaving xmlb 0.20 V against a Vdsat of 0.14 (0.19 at 2/1). A larger area
* slowed the start's recovery (4/2: alc_start_settle 29.1 ns at ss, 15.8
* before; 4/1: 31.2 ns with ff transistors and passives high).
* Output resistance well above rx
xmla vma vma sla vss sky130_fd_pr__nfet_01v8 w=3 l=0.67 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlb vre vma slb vss sky130_fd_pr__nfet_01v8 w=3 l=0.67 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrla sla vss vss sky130_fd_pr__res_high_po_0p35 l=9.2
xrlb slb vss vss sky130_fd_pr__res_high_po_0p35 l=9.2
* cx 0.13 pF (8 um): the integrator's lag near 50 MHz, under the 80 MHz
* limit cycle that 50 fF allowed at cold with passives low
xcx vre vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* rx 125 kohm (l 115) from vr: holds vre at vr while the OTA is off, bounds
* its DC gain near 5, and returns the start's windup within a few ns
* (150 kohm settled in 30.7 ns with ff transistors, passives high: F19)
xrx vr vre vss sky130_fd_pr__res_high_po_0p35 l=115
.ends kumtank_alc
