* kumtank_core: complementary cross-coupled pairs with no tail source; each
* pair's source node goes to its supply through Ls (kumtank_lsrc), resonant
* with the node's Cs at 2 f0. The pfet gates are AC-coupled from the opposite
* tank node and biased from vbp, the gate of a pfet replica whose current the
* amplitude loop (kumtank_alc) sinks (design review R1, R13). Ports: tp tn
* tank; sp sn source nodes; vdd vss; vbp. Sizing history: docs/blocks/core.md.
* Diffusions: strips 0.29 um, sources on the outer strips (tank nodes carry
* the smaller drain diffusion).
.subckt kumtank_core tp tn sp sn vdd vss vbp
* nfet pair, DC-coupled (a diode at DC: takes whatever Vgs carries the
* pfets' current); 24 um (6 x 4 um) L 0.15 for gm_n about gm_p at tt (core_gm)
xmn1 tp tn sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
xmn2 tn tp sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
* pfet pair 72 um (12 x 6 um) L 0.15: loop gain 1.73 at ss, code 7, vtune
* 1.6 at 100 uA replica current, 2.2-2.4 at the loop's 250 uA (core_ss)
xmp1 tp gp1 sp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=3.48 ps=16.06
xmp2 tn gp2 sp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=3.48 ps=16.06
* gate coupling 102 fF (7 um): about 0.6 of the swing at the gate; 220 fF
* (0.8) overdrove the pfets to 1.99-2.10 V drain-source at ff
xccp1 tn gp1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias 10 kohm (l 9.2): with the gate C a pole near 5 ns inside the
* amplitude loop (40 kohm gave 10-15 ns); about 1% of the tank's Q
xrgp1 vbp gp1 vss sky130_fd_pr__res_high_po_0p35 l=9.2
xrgp2 vbp gp2 vss sky130_fd_pr__res_high_po_0p35 l=9.2
* replica 12 um (2 x 6 um), diode-connected: pair DC current 2 x (72 / 12) x
* Irep, 3 mA at the loop's start-up 250 uA; 20-200 uA in oscillation
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* vbp to vdd 0.13 pF (8 um): its pole under 1 ns with the replica's 1/gm
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Cs with Ls = 2 nH at 2 f0 on the drawn core (srcres 1.00 at tt): sp
* carries 67 fF of wiring, sn 35 fF
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
.ends kumtank_core
