* ibias_sens: the ibias pin's sensitivity (design review R21, R23). main's
* circuit (mid-band: code 4, vtune 0.9 V; supply through 1 ohm + 1 nH per
* rail; 100 fF MIM a side on the outputs), with the pin's current 0.5 uA under
* (ilo) and over (ihi) 100 uA (small enough that the threshold's move, about
* 5 mV, stays inside the set-point charger's dead zone of about +-6 mV, so
* that the charger stays off and the filtered set point holds), 60 ns runs from main's 50 mV kick, the
* frequency over the last 20 ns of each. Two slow nodes follow the pin only
* through their own low-pass filters: the amplitude loop's filtered set point
* (xalc.vgbf, corner near 15 kHz) and the varactor's n-well (xvar.nw, its
* own RC). Each is held (.ic, released at t = 0: the filters' taus are
* microseconds, so it stays for the run) at its operating point at ilo or
* at ihi, so that four runs split the pin's K:
*   a: ilo, both at ilo's        b: ihi, both held at ilo's  (b - a: K_fast)
*   c: ihi, set point at ihi's   d: ihi, both at ihi's       (c - b: K_setpoint,
*                                                             d - c: K_well)
* d - a is K_I, each run from its own DC point. Beside them, the .ac at the
* DC point (ilo) from an AC current into the pin to the set point v(vr) -
* v(vpk) (reference less detector: their common bias vgb moves both alike)
* and to v(nw), each normalised to its value at 10 Hz: each filter's gain at
* 100 kHz and 1 MHz. benches/sensmeas.py (post script) checks the four
* oscillations and prints the figures; the pin's FM gain at an offset is
* bounded by |K_fast| + |K_setpoint| g_setpoint + |K_well| g_well.
.param ilo=99.5u ihi=100.5u ib=99.5u hsp=0 hnw=0
.csparam ilo=99.5u
.csparam ihi=100.5u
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
ibias vext ibias dc {ib} ac 1
rbias vext ibias 1meg
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025} v(xdut.xalc.vgbf)={hsp} v(xdut.xvar.nw)={hnw}
.save v(xdut.tp) v(xdut.tn) v(xdut.xalc.vr) v(xdut.xalc.vpk) v(xdut.xalc.vgbf) v(xdut.xvar.nw)
.control
set num_threads=1
let icur = vector(2)
let icur[0] = ilo
let icur[1] = ihi
echo "$&icur" > sens_i.txt
* the slow nodes' operating points at ilo (op ignores .ic), kept as
* variables, which outlive the op's plot
op
let sp_lo = v(xdut.xalc.vgbf)
let nw_lo = v(xdut.xvar.nw)
set sp_lo = $&sp_lo
set nw_lo = $&nw_lo
ac dec 10 10 10meg
write sens_ac.raw v(xdut.xalc.vr) v(xdut.xalc.vpk) v(xdut.xvar.nw)
alterparam hsp = $sp_lo
alterparam hnw = $nw_lo
reset
tran 2p 60n 40n 2p
write sens_a.raw v(xdut.tp) v(xdut.tn) v(xdut.xalc.vgbf) v(xdut.xvar.nw)
alterparam ib = $&ihi
reset
tran 2p 60n 40n 2p
write sens_b.raw v(xdut.tp) v(xdut.tn) v(xdut.xalc.vgbf) v(xdut.xvar.nw)
op
let sp_hi = v(xdut.xalc.vgbf)
let nw_hi = v(xdut.xvar.nw)
set sp_hi = $&sp_hi
set nw_hi = $&nw_hi
alterparam hsp = $sp_hi
reset
tran 2p 60n 40n 2p
write sens_c.raw v(xdut.tp) v(xdut.tn) v(xdut.xalc.vgbf) v(xdut.xvar.nw)
alterparam hnw = $nw_hi
reset
tran 2p 60n 40n 2p
write sens_d.raw v(xdut.tp) v(xdut.tn) v(xdut.xalc.vgbf) v(xdut.xvar.nw)
.endc
.end
