* kumtank_buf: differential source-follower buffer from the tank to the
* divider's input (100 fF a side, loaded by the bench or the next stage).
* Ports: tp tn tank nodes (inputs), outp outn outputs, ibias reference
* current into the pin (100 uA), vdd vss.
*
* Tank swing (about 1 V peak a side at tt) is more than the output needs
* (0.6-0.7 V peak differential, three times a CML divider's 0.2 V), so each
* input is a capacitive divider: cc 41 fF in series, cg 22 fF plus the
* follower's gate and the drawn gate node's own 6.3 fF (plates, gate line,
* gate ring) to vss: about 0.5 of the swing reaches the gate in the drawn
* block, and the tank sees about 23 fF a side (budget 25 fF). This netlist
* alone, without that 6.3 fF, passes 0.54. (The first cut's 30/40 fF, 0.37
* of the swing, left 0.44 V at ss once the core current was cut for stress;
* 45/33 fF passed 0.49 in this netlist alone, 0.46 drawn.)
* Gate bias vb about 1.3 V (0.72 vdd) from a res_high_po divider: the output
* then sits near 0.6 V, which leaves the mirror in saturation at the bottom
* of the swing and keeps the gate below vdd at the top (no terminal pair
* above 1.95 V). res_high_po_0p35 is about 1.09 kohm per um of length.
* Follower current 600 uA a side from a 1:6 nfet mirror off ibias: gm of the
* 20 um follower (about 7 mS) is well above w (100 + 50 fF) = 2.4 mS at
* 2.52 GHz.
.subckt kumtank_buf tp tn outp outn ibias vdd vss
* bias divider: 27 k over 72 k, 18 uA; decoupled by 0.5 pF MIM
xrt vdd vb vss sky130_fd_pr__res_high_po_0p35 l=25
xrb vb vss vss sky130_fd_pr__res_high_po_0p35 l=66
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* input coupling (41 fF) and divider (22 fF) caps, gate bias through 50 k
* (the gate node, 80-90 fF to ac ground in all, is about 0.8 k at f0, so
* 50 k loads it by less than 2%)
* cc trimmed from 45 fF with cg from 33: the drawn share back at 0.50 (tt)
* with 22.8 fF in a side; cg alone at 25 fF gives the same share at 24.8 fF
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
* cg 22 fF: the drawn gate node adds 6.3 fF to vss beside it (drawn share
* 0.498 / 0.506 / 0.486 at tt / ss / ff; 0.462 with 33 fF)
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xrgp vb gp vss sky130_fd_pr__res_high_po_0p35 l=46
xrgn vb gn vss sky130_fd_pr__res_high_po_0p35 l=46
* followers: 20 um in 4 fingers of 5 um
xmfp vdd gp outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xmfn vdd gn outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
* mirror: diode unit 8/0.5 (overdrive about 0.2 V at 100 uA), six equal
* units a side (repeated, so each has its own mismatch draw)
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp1 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp2 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp3 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp4 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp5 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmp6 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn1 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn2 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn3 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn4 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn5 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xmn6 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
.ends kumtank_buf
