* startup: start-up from a 10 ns supply ramp (0 to {vdd} from t = 0) with
* seeded device-level noise, 150 ns; ibias ramps with the supply (design
* review R20). The macro's body is included at the top level
* (cells/kumtank_body.inc), so the noise current can stand across the tank.
* Four analyses, in this order:
* 1. op at full supply (ton = 10 ns: both ramps done): the DC value of the
*    amplitude loop's filtered threshold xalc.vgbf (startup_op.txt);
* 2. .noise there: the input-referred noise current density across the tank
*    at 2.44 GHz (the core's and the tank's devices together) sizes the
*    seeded noise: sigma = in / sqrt(2 dt) for white noise sampled every
*    dt = 9.7 ps (noise_in_a_rthz, noise_sigma_ua). dt is not a divisor of
*    the run: with 10 ps a sample's breakpoint fell within rounding of the
*    run's end and ngspice stopped on 'timestep too small';
* 3. main's run on this very circuit (design review R28): from the same DC
*    point, main's 50 mV differential kick (.ic, kick = 1), main's 40 ns and
*    step, the last 10 ns written (startup_main.raw): the steady swing that
*    t90 is taken against, at this corner, with no result shared between
*    benches;
* 4. the start-up itself: ramp from 0 (ton = 0), no kick (kick = 0 makes the
*    .ic line 0 V on tp and tn, where the unpowered circuit sits anyway),
*    the noise on (startup.raw).
* benches/oscmeas.py (post script, mode "startup main") prints t90_ns (from
* the ramp's start to 90% of main's steady swing), the run's own final_vpk
* and final frequency, and the filtered threshold at 100 ns against its DC
* value (filt_err_pct); none of them unless both runs oscillate, the start
* settles at 0.4 V or more and at a final frequency inside the band plan,
* 2.0-2.9 GHz (design review R8, R15).
* The ramp is a raised cosine from a B-source: a PWL ramp stopped the ff run
* on 'timestep too small' at its breakpoints, and a B-source sets none.
* tstop, tsave and tmax are the start-up's run length, start of saving and
* largest step; make startup-long sets them for one run to five filter time
* constants (oscmeas.py mode "startup_long").
.param ton=10n
.param kick=1
.param nsigma=0
.param tstop=150n
.param tsave=0
.param tmax=3p
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam tmax={tmax}
bsup vext 0 v={vdd}*0.5*(1-cos(3.14159265*min(time+ton,10n)/10n))
rsp vext vdd1 1
lsp vdd1 vdd 1n
rsn vss vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
* band code (4, mid-band, in CI; `--at code=0` and `--at code=7` for the
* ends of the band): each pin follows the supply through 1 kohm when its bit
* is set, else sits at vss through 1 kohm
.param code=4
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
eb2 b2d vss vext vss {bit2}
eb1 b1d vss vext vss {bit1}
eb0 b0d vss vext vss {bit0}
rb2 b2d b2 1k
rb1 b1d b1 1k
rb0 b0d b0 1k
* ibias comes up with the supply (a reference powered from the same rail):
* the same raised cosine, 0 to 100 uA over 10 ns, with 1 Mohm beside it
bibias vext ibias i=100u*0.5*(1-cos(3.14159265*min(time+ton,10n)/10n))
rbias vext ibias 1meg
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.include ../cells/kumtank_wires.sp
.include ../cells/kumtank_body.inc
vnz nz 0 dc 0 trrandom(2 9.7p 0 1 0)
rnz nz 0 1meg
bnoise tp tn i={nsigma}*v(nz)
inref tp tn dc 0 ac 1
.ic v(tp)={kick*(vdd/2+0.025)} v(tn)={kick*(vdd/2-0.025)}
.control
set num_threads=1
op
wrdata startup_op.txt v(xalc.vgbf)
noise v(tp,tn) inref lin 1 2.44g 2.44g
setplot noise1
let in = inoise_spectrum
let sig = in / sqrt(2 * 9.7p)
echo "noise_in_a_rthz = $&in"
let sig_ua = sig * 1e6
echo "noise_sigma_ua = $&sig_ua"
set sigv = $&sig
save v(tp) v(tn)
tran 2p 40n 30n 2p
write startup_main.raw v(tp) v(tn)
alterparam nsigma = $sigv
alterparam ton = 0
alterparam kick = 0
reset
save v(tp) v(tn) v(vext) v(xalc.vgbf)
tran 5p $&tstop $&tsave $&tmax
write startup.raw v(tp) v(tn) v(vext) v(xalc.vgbf)
.endc
.end
