* alc_step: stability of the amplitude loop (kumtank_alc, design review R13).
* The whole macro at mid-band (band code 4, vtune 0.9 V), fed as in main:
* supply {vdd} through 1 ohm + 1 nH per rail, ibias 100 uA with 1 Mohm
* beside it, outputs on 100 fF MIMs. A 50 mV differential kick starts it
* from the DC point; at 70 ns, in steady oscillation, the bench's ibias
* steps by +5% (in 0.2 ns), which a real macro sees when its reference
* moves: the loop's threshold (a copy of ibias through a poly resistor)
* moves by 5%, and the loop must carry the swing to its new set point.
* benches/alcmeas.py (post script) checks the oscillation and prints the
* amplitude before and after, overshoot_pct, settle_ns (to within 2% of the
* change), and start_settle_ns (from the kick to within 2% of the
* amplitude before the step), from the cycle-by-cycle envelope.
* vmark marks the step's time for the post script (a bench-side flag,
* driving nothing). The step also moves the threshold's own nodes (vgbh,
* vgb: 40 fF each, about 2 ns since the second pass); with 0.2 pF they took
* about 10 ns, and the loop, once it had integral gain, copied that
* settling into the swing: the slow tail of the first pass's settle_ns.
* The integrator's node vre is saved for reading the loop by hand; the
* loop gain and phase near crossover are not measured here (see
* docs/blocks/alc.md).
.param tstep=70n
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
ibias vext ibias dc 100u pwl(0 100u {tstep} 100u {tstep+0.2n} 105u)
rbias vext ibias 1meg
vmark mark 0 dc 0 pwl(0 0 {tstep} 0 {tstep+0.2n} 1)
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(mark) v(xdut.vbp) v(xdut.xalc.vpk) v(xdut.xalc.vr) v(xdut.xalc.vre)
tran 4p 150n 0 4p
write alc_step.raw
.endc
.end
