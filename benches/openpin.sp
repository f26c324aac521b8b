* openpin: an open band pin (design review R16). main's circuit at the point
* of the review's failing case: b1 = b0 = vdd, vtune 1.6 V, and b2 left open,
* modelled as a pin that leakage pulls towards 0.9 V through 10 Mohm. The
* pull-down inside kumtank_band must hold b2 low, so the macro runs at code 3
* with its full swing. Printed: pin_v (b2 over the last 10 ns) and, by
* benches/oscmeas.py (post script), the main bench's figures.
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 1.6
rtun vt vtune 1k
vleak vl 0 0.9
rleak vl b2 10meg
rb1 vext b1 1k
rb0 vext b0 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
* the nets that oscmeas.py reads: every MOS terminal (the stress walk), the
* tank, source and output nodes, the pins and the supply current (R25)
.include stress_saves.inc
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
tran 2p 40n 30n 2p
meas tran pin_v avg v(b2) from=30n to=40n
write main.raw
.endc
.end
