* kumtank_tail_core: the rival's core (design review R7), for the stretch
* row tail_advantage only. The classic complementary cross-coupled pairs,
* both DC-coupled, pfet sources on vdd, nfet sources on a tail node st fed
* by an nfet current source mirrored from ibias. No source inductors and no
* capacitor on st beyond the devices' own.
* Ports: tp tn tank nodes; st the tail node; vdd vss; ibias, the gate of
* the macro's nfet reference mirror (the diode on the ibias pin, kumtank_buf).
*
* Current: the tail sets it at Kumtank's cycle-average core current, 1.99 mA
* at tt (pn): 21 mirror units of 8/0.5 (2.1 mA nominal; 1.99 mA in
* oscillation, pn tt), as one device of 168 um in 21 fingers of 8 um (a kit
* device, so one mismatch draw is right).
* Headroom: Vgs_n + Vsg_p + Vds_tail = vdd, and the tail keeps Vds >= 0.3 V
* over the cycle at tt, so the pairs are three times Kumtank's width (less
* overdrive at 1 mA a device): nfet 72 um, pfet 216 um, Kumtank's ratio for
* gm_n about gm_p. Tried: 36/108 um left the tail node at 0.19 V at its
* lowest, 54/162 um at 0.26 V (docs/failures.md F10). At ss/-40 C/1.71 V the
* tail still falls to about 0.15 V: the headroom a tail costs at low supply.
* L 0.15 um. Strips 0.29 um, sources outside:
*   nfet 6 x 12 um:  ad = 3*12*0.29  pd = 3*0.58  as = 4*12*0.29  ps = 4*0.58 + 2*12
*   pfet 12 x 18 um: ad = 6*18*0.29  pd = 6*0.58  as = 7*18*0.29  ps = 7*0.58 + 2*18
*   tail 21 x 8 um: ad = 11*8*0.29 pd = 11*0.58 as = 11*8*0.29 ps = 11*0.58 + 2*8
.subckt kumtank_tail_core tp tn st vdd vss ibias
xmn1 tp tn st vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=6 ad=10.44 as=13.92 pd=1.74 ps=26.32
xmn2 tn tp st vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=6 ad=10.44 as=13.92 pd=1.74 ps=26.32
xmp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=12 ad=31.32 as=36.54 pd=3.48 ps=40.06
xmp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=12 ad=31.32 as=36.54 pd=3.48 ps=40.06
* tail: 21 x the reference diode's 8/0.5 (2.1 mA from 100 uA)
xmt st tg vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=21 ad=25.52 as=25.52 pd=6.38 ps=22.38
* tail gate filter, as a tail design would have it: 6 x res_high_po l 300
* (about 2 Mohm) from ibias and 2 x 2 pF MIM to vss, a pole near 20 kHz.
* Without it the reference diode's noise on the tail gate dominated the
* rival (FM through the tail current, K about 1 GHz/V; pn at tt) and made
* the comparison unfair to it
xrf1 ibias tg1 vss sky130_fd_pr__res_high_po_0p35 l=300
xrf2 tg1 tg2 vss sky130_fd_pr__res_high_po_0p35 l=300
xrf3 tg2 tg3 vss sky130_fd_pr__res_high_po_0p35 l=300
xrf4 tg3 tg4 vss sky130_fd_pr__res_high_po_0p35 l=300
xrf5 tg4 tg5 vss sky130_fd_pr__res_high_po_0p35 l=300
xrf6 tg5 tg vss sky130_fd_pr__res_high_po_0p35 l=300
xcf1 tg vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2 tg vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* tail capacitor, 2 x 0.8 pF MIM: holds st near its mean, so the pairs' 2 f0
* current ripples it by about 0.1 V peak to peak, not more
xct st vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct2 st vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends kumtank_tail_core
