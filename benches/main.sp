* main: the whole Kumtank macro at mid-band (band code 4, vtune 0.9 V).
* Supply {vdd} through 1 ohm + 1 nH per rail; vtune through 1 kohm; band pins
* through 1 kohm; ibias 100 uA from the supply with 1 Mohm beside it; each
* output loaded with a 100 fF MIM (the divider's input). A 50 mV
* differential kick (.ic on the tank nodes) starts it; 40 ns, measured over
* the last 10 ns by benches/oscmeas.py (post script), which checks the
* oscillation before it prints a figure.
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
rb2 vext b2 1k
rb1 b1 vssm 1k
rb0 b0 vssm 1k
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
write main.raw
.endc
.end
