* test input for tests/test_merge_fingers.py (written for the test)
.subckt cell d g s vss
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 s g d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X4 d s vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X5 d s vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X9 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends cell
Cw0 d g 1e-15
