* push: frequency pushing at mid-band (band code 4, vtune 0.9 V). The main
* bench's circuit, run twice: at {vdd} and at {vdd} + 30 mV. Each run starts
* from the same 50 mV differential kick and lasts 40 ns; benches/oscmeas.py
* (post script) checks both oscillations and prints |df/dVDD| from the
* frequencies over each run's last 10 ns.
.param vhi={vdd+0.03}
.csparam vhi={vdd+0.03}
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
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.save v(xdut.tp) v(xdut.tn) v(vext)
.control
set num_threads=1
tran 2p 40n 30n 2p
write push_lo.raw
alter vsup dc = $&vhi
tran 2p 40n 30n 2p
write push_hi.raw
.endc
.end
