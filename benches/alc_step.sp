* alc_step: stability of the amplitude loop (kumtank_alc, design review R13, R21).
* The whole macro at mid-band (band code 4, vtune 0.9 V), fed as in main:
* supply {vdd} through 1 ohm + 1 nH per rail, ibias 100 uA with 1 Mohm
* beside it, outputs on 100 fF MIMs. A 50 mV differential kick starts it
* from the DC point; at 70 ns, in steady oscillation, a current of
* {istep} starts to flow out of the detector's hold (xalc.vpk, in 0.2 ns):
* the detector then reads low, and the loop must carry the swing up by
* about 4% to its new balance.
* Why a current into the hold and not a step of ibias (the first passes'
* stimulus): the loop's threshold is now low-pass filtered at about 12 kHz
* (vgbf, tau about 13 us), so by design the swing no longer follows an
* ibias step within the run; a step inside the loop, after the filter,
* shows the loop's own overshoot and settling.
* benches/alcmeas.py (post script) checks the oscillation and prints the
* amplitude before and after, overshoot_pct, settle_ns (to within 2% of the
* change) and start_settle_ns (from the kick to within 2% of the amplitude
* before the step), from the cycle-by-cycle envelope. vmark marks the
* step's time for the post script (a bench-side flag, driving nothing).
.param tstep=70n
.param istep=12u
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
istp xdut.xalc.vpk vssm dc 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {istep})
vmark mark 0 dc 0 pwl(0 0 {tstep} 0 {tstep+0.2n} 1)
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(mark) v(xdut.vbp) v(xdut.xalc.vpk) v(xdut.xalc.vr) v(xdut.xalc.vre) v(xdut.xalc.vgbf)
tran 4p 150n 0 4p
write alc_step.raw
.endc
.end
