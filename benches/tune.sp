* tune: band codes 0-7 x vtune 0.2 / 0.9 / 1.6 V, in one transient: each
* point starts from the last settled state (the schedule and its settling
* times are in benches/gen_tune.py, which types out tune_sources.inc). Bench
* sources as in main: supply through 1 ohm + 1 nH per rail, vtune and band
* pins through 1 kohm, ibias 100 uA with 1 Mohm beside it, 100 fF MIM loads.
* benches/oscmeas.py (post script) checks each point's oscillation and prints
* f_lo_ghz f_hi_ghz overlap_min_pct swing_min_vpk, and vstress_v, the largest
* terminal-pair voltage of any MOS over all points (vtune 1.6 included).
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
.include tune_sources.inc
rtun vt vtune 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
.include stress_saves.inc
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
tran 4p $&tune_tstop 0 2p
write tune.raw
.endc
.end
