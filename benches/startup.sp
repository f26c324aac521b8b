* startup: a 10 ns supply ramp from 0 to {vdd} at t = 0; start-up from
* seeded device-level noise; 150 ns. ibias ramps with the supply (design
* review R20). The macro's body is included at the top
* level (cells/kumtank_body.inc), so the noise current can stand across the
* tank nodes. benches/oscmeas.py (post script) prints t90_ns (from the ramp's
* start to 90% of the final amplitude) and final_vpk, and prints t90 only
* from a settled final amplitude of at least 0.4 V at a final frequency
* inside the band plan, 2.0-2.9 GHz (design review R15).
* The ramp is a raised cosine from 0 at t = 0 to {vdd} at 10 ns, from a
* B-source: a PWL ramp stopped the ff run on 'timestep too small' at the
* supply node at its breakpoints (10 ns; with eased corners, 0.5 ns), and a
* B-source sets no breakpoint.
*
* Noise: a seeded trrandom Gaussian (unit sigma, 9.7 ps samples) scaled into
* a current across tp-tn. Its size comes from .noise at the full-supply DC
* point, run first: the input-referred noise current density across the
* tank at 2.44 GHz, in (A/rtHz, the core's and the tank's devices together),
* gives sigma = in / sqrt(2 dt) for white noise sampled every dt = 9.7 ps.
* dt is not a divisor of the run's 150 ns: with 10 ps, a sample's breakpoint
* fell within rounding of the run's end and ngspice stopped on 'timestep too
* small' there (a dead core, tests/dead_core.sh).
* Both are printed (noise_in_a_rthz, noise_sigma_ua).
* ton shifts the ramp's time: 10 ns (the ramp done) for the .noise at the
* full-supply DC point, then 0 for the start-up itself.
.param ton=10n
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
.param nsigma=0
vnz nz 0 dc 0 trrandom(2 9.7p 0 1 0)
rnz nz 0 1meg
bnoise tp tn i={nsigma}*v(nz)
inref tp tn dc 0 ac 1
.control
set num_threads=1
noise v(tp,tn) inref lin 1 2.44g 2.44g
setplot noise1
let in = inoise_spectrum
let sig = in / sqrt(2 * 9.7p)
echo "noise_in_a_rthz = $&in"
let sig_ua = sig * 1e6
echo "noise_sigma_ua = $&sig_ua"
alterparam nsigma = $&sig
alterparam ton = 0
reset
save v(tp) v(tn) v(vext)
tran 5p 150n 0 3p
write startup.raw
.endc
.end
