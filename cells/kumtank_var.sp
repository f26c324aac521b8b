* kumtank_var: the tuning varactor of the Kumtank tank, with its biases and
* the tune line's filter. Inversion-mode pfet_01v8 capacitors, AC-coupled to
* tp/tn through MIM, gates on vss through about 1.2 kohm, sources and drains
* on vtune (shunted to vss by about 11 pF), n-well on nw: from ibias through
* 12 Mohm and 22 pF, with a start path. C rises with vtune (inversion needs
* vtune - vgate > |Vtp|), so f falls as vtune rises.
* Ports: tp tn (tank), vtune, ibias (the macro's nfet mirror reference node,
* the gate of the buffer's diode xmd), vdd, vss.
* Figures: benches/var_cv.sp and the macro's benches; their runs and the
* history of the sizes are in docs/blocks/var.md.
.subckt kumtank_var tp tn vtune ibias vdd vss
* coupling MIM, 2 x 10x10 a side (412 fF): with the pfets' C it sets the gate's
* share of the swing, about 0.7 at vtune 0.2 and 0.3 at 1.6 (oxide stress)
xcp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* varactor: four W 30 L 1 units a side (6 fingers of 5 um), common-centroid in
* layout; L 1 rather than 0.5: less overlap C, so more delta-C (73 fF tt drawn)
* ad/pd: 3 drain strips 5 x 0.29 um; as/ps: 2 shared + 2 outer source strips
xmp1 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp2 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp3 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmp4 vtune gp vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn1 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn2 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn3 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
xmn4 vtune gn vtune nw sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
* gate bias (R12, R14): about 1.2 kohm to vss (255 ohm contacts + 4 um of
* 230 ohm/um), far under 1/(2 pi 1 MHz Cgate) = 120 kohm: pole near 100 MHz,
* settles in 2 ns; costs a parallel R of 4.7-20 kohm differential (vtune 0.2-1.6)
xrgp gp vss vss sky130_fd_pr__res_high_po_1p41 l=4
xrgn gn vss vss sky130_fd_pr__res_high_po_1p41 l=4
* vtune filter (R22, R29): 6 x MIM 30x30 from the varactors' common node to
* vss, 10.9 pF (12.4 pF on the node with wiring and devices): the 2 f0 charge
* that the S/D pump into vtune stays here (main's ripple at the pin 64 -> 4.1
* mV pk tt; f0 0.61 MHz apart through 0 and 10 kohm, 3.4 without). No series
* R: its 4kTR would be white up to the pole. Bottom plate (met3) on vtune.
xcv1 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv5 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv6 vss vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* n-well reference (R17, F19): nwr = Vgs of the long nfet diode xmw at 10 uA,
* 1.19 V tt, 1.19 ss, 1.18 ff (W/L 1/4 near its zero-TC point; no vdd and no
* poly in it). Eight 8/0.5 nfets in series on ibias (xmd's unit, about
* 10 uA), mirrored 1:1 by 8/2 pfets (overdrive 0.3 V, saturated to 1.71 V).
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
xmw nwr nwr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nw filter (R29, the well's FM share): 40 x res_high_po_0p35 l=270 (301 kohm
* each), 12.0 Mohm, and 12 x MIM 30x30 to vss, 21.8 pF: pole 0.6 kHz, tau
* 0.26 ms. Above the pole the well carries R's 4kT/(R w^2 C^2), so R C^2 sets
* the group (165 times the first cut's 3 Mohm / 3.1 pF), and the reference's
* flicker falls 27 times further: pn's well group -98.7 -> -121.2 dBc/Hz at
* 100 kHz (tt; share -117.8). At vtune 1.6 the S/D junctions' forward current
* lifts nw through R, which lessens their forward bias (0.26 -> 0.21 V at ff).
xrf1 nwr nf1 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf4 nf3 nf4 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf5 nf4 nf5 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf6 nf5 nf6 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf7 nf6 nf7 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf8 nf7 nf8 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf9 nf8 nf9 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf10 nf9 nf10 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf11 nf10 nf11 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf12 nf11 nf12 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf13 nf12 nf13 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf14 nf13 nf14 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf15 nf14 nf15 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf16 nf15 nf16 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf17 nf16 nf17 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf18 nf17 nf18 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf19 nf18 nf19 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf20 nf19 nf20 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf21 nf20 nf21 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf22 nf21 nf22 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf23 nf22 nf23 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf24 nf23 nf24 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf25 nf24 nf25 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf26 nf25 nf26 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf27 nf26 nf27 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf28 nf27 nf28 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf29 nf28 nf29 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf30 nf29 nf30 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf31 nf30 nf31 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf32 nf31 nf32 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf33 nf32 nf33 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf34 nf33 nf34 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf35 nf34 nf35 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf36 nf35 nf36 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf37 nf36 nf37 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf38 nf37 nf38 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf39 nf38 nf39 vss sky130_fd_pr__res_high_po_0p35 l=270
xrf40 nf39 nw vss sky130_fd_pr__res_high_po_0p35 l=270
xcw1 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw2 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw3 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw4 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw5 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw6 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw7 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw8 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw9 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw10 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw11 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw12 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* start path (R28's pattern; docs/blocks/var.md): without it nw starts at
* 0.1-0.5 V and takes the filter's 0.9-1.2 ms to 1%. A comparator of nw to nwr
* sources current into nw while nw sits more than about 5 mV under nwr, and
* is off in steady state; charging only (nwr, a Vgs from ibias, does not move
* with a supply step; the junctions lift nw at vtune 1.6, never pull it down)
* tail: eight 8/0.5 nfets in series on ibias, as xmb: about 10 uA
xst1 ct ibias ns1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst2 ns1 ibias ns2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst3 ns2 ibias ns3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst4 ns3 ibias ns4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst5 ns4 ibias ns5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst6 ns5 ibias ns6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst7 ns6 ibias ns7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xst8 ns7 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
* pair, 6/4 fingers, 5 on nwr and 6 on nw: equal currents need nw about
* nUt ln 1.2 under nwr (4.6 mV ss, 7.3 ff; mismatch sigma 1.1-1.4 mV), the
* offset that holds the charger off at nw = nwr. 3 drain / 3 source strips
xsa sx nwr ct vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=5 ad=5.22 as=5.22 pd=7.74 ps=7.74
* its twin on nw (3 inner drain strips, 4 source strips of which 2 outer)
xsb sy nw ct vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
* pfet mirror 32/1 (4 fingers of 8), weak inversion: sy stays 0.11 V above
* ct at ss (1.71 V, -40 C), so xsb stays saturated; 2 drain / 3 source strips
xsy sy sy vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xsx sx sy vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* xsd takes xsa's excess over the mirror; its Vgs drives the charger
xsd sx sx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
* charger, 4 x xsd: 40 uA into nw far under nwr (22 pF in 0.5 us); more
* carried nw past nwr before the comparator turned it off. Off: under 0.1 pA
xsc nw sx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
.ends kumtank_var
