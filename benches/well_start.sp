* well_start: the varactor's n-well (xvar.nw) from power-up. The supply and
* ibias ramp as in benches/startup.sp (a 10 ns raised cosine, ibias with the
* supply, 1 ohm + 1 nH rails, vtune 0.9 V through 1 kohm, band code 4). The
* core is started by a differential current pulse across tp-tn after the ramp
* (100 uA for 1 ns at 12 ns, a kick of the order of main's), not by startup's
* seeded noise: the noise source's 9.7 ps samples are breakpoints that
* doubled the run's time, and the core's own start is startup's row; here it
* only has to oscillate while the well settles. The macro's body is included
* at the top level, so the well is v(xvar.nw) and its reference v(xvar.nwr).
*
* Figures (all from this deck's measures, none from a script):
*   nw_dc_v, nwr_dc_v  the well and its reference at the full-supply DC point
*   nw_settle_us       from the ramp's start to the last time nw enters 1% of
*                      nw_dc_v; printed only if nw is inside at the run's end,
*                      entered at least 150 ns before it and never rose above
*                      nw_dc_v + 1% (a well still drifting prints none)
*   nw_end_err_mv      nw at the run's end less nw_dc_v
*   nw_over_mv         nw's highest point less nw_dc_v (the start path
*                      charges only: an overshoot would decay with the
*                      filter's 0.26 ms)
*   end_swing_vpk      the differential swing over the run's last 10 ns
*   f_end_ghz          f0 over the run's last 10 ns, from an oscillation
*                      checked as main's (swing above 0.1 V pk, 20 rising
*                      crossings timed by interpolation)
*   f_dc_ghz           f0 of the same circuit from its full-supply DC point
*                      with main's 50 mV kick, over 30-40 ns, timed alike and
*                      with the same step limit as the long run
*   f_err_mhz          f_end_ghz less f_dc_ghz, in MHz
* nw is read through a 10 ns RC copy (nwf), which removes its 2 f0 ripple.
* Run length: tstop, 1 us (the row's limit, nw_settle_us printed up to
* 0.85 us; 3.2 minutes at tt); only the nets read are saved, and no raw file
* is written. Whether the start path is off in steady state is var_cv's
* (nw_nwr_min_mv, chg_vsg_max_v at the DC point): over this run, with
* reltol 1e-4, the tank's 2 f0 current in the well filter's MIM (nw carries
* about 2 mV pp) leaves a numerical drift of nw of about 10-15 nA's worth
* (0.12 mV in 190 ns from the DC point, 0.017 mV at reltol 1e-5), which the
* start path makes up near the end of the run.
.param ton=10n
.param tstop=1u
.param kick=0
* the run's length, read by the control section from the DC point
vtstop tstopn 0 {tstop}
rtstop tstopn 0 1meg
bsup vext 0 v={vdd}*0.5*(1-cos(3.14159265*min(time+ton,10n)/10n))
rsp vext vdd1 1
lsp vdd1 vdd 1n
rsn vss vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
* band code 4 (mid-band): b2 follows the supply through 1 kohm, b1 b0 at vss
eb2 b2d vss vext vss 1
rb2 b2d b2 1k
rb1 vss b1 1k
rb0 vss b0 1k
* ibias comes up with the supply, 0 to 100 uA over the ramp, 1 Mohm beside it
bibias vext ibias i=100u*0.5*(1-cos(3.14159265*min(time+ton,10n)/10n))
rbias vext ibias 1meg
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.include ../cells/kumtank_wires.sp
.include ../cells/kumtank_body.inc
* the start kick after the ramp (kickp = 1 in the run from the ramp only)
.param kickp=0
ikick tp tn pulse(0 {kickp*100u} 12n 0.1n 0.1n 1n)
* a ripple-free copy of the well for the measures (the tank puts about 2 mV
* pp at 2 f0 on nw): a 10 ns RC behind an ideal buffer, no load on nw
enw nwb 0 xvar.nw 0 1
rnwf nwb nwf 10k
cnwf nwf 0 1p
* main's kick, for the DC-point run only (kick = 1)
.ic v(tp)={kick*(vdd/2+0.025)} v(tn)={kick*(vdd/2-0.025)}
.control
set num_threads=1
* full-supply DC point: the well's DC value
op
let tstopv = v(tstopn)
set tstops = "$&tstopv"
let nwdc = v(xvar.nw)
let nwrdc = v(xvar.nwr)
echo "nw_dc_v = $&nwdc"
echo "nwr_dc_v = $&nwrdc"
set nwdcs = "$&nwdc"
* from the ramp: the well (its RC copy) and the tank
alterparam kickp = 1
alterparam ton = 0
reset
save v(nwf) v(tp) v(tn)
tran 5p $tstops 0 5p
let tend = time[length(time)-1]
let nwe = v(nwf) - $nwdcs
let lim = 0.01 * $nwdcs
let limmv = 1000 * lim
let nwa = abs(nwe)
meas tran tin when nwa = lim cross=last
meas tran nwmax max v(nwf)
let over = 1000 * (nwmax - $nwdcs)
let errend = 1000 * nwe[length(time)-1]
echo "nw_end_err_mv = $&errend"
echo "nw_over_mv = $&over"
* settled for good: inside 1% at the end, entered at least 150 ns before
* it, and never above DC + 1% (the start path only charges, and from under
* DC + 1% the filter takes nw to DC without leaving the band)
if abs(errend) lt limmv
  if tin lt tend - 150n
    if over lt limmv
      let ts = tin * 1e6
      echo "nw_settle_us = $&ts"
    else
      echo "note: nw overshot DC + 1%: nw_settle_us not printed"
    end
  else
    echo "note: nw entered 1% of its DC value within 150 ns of the run's end: nw_settle_us not printed"
  end
else
  echo "note: nw is outside 1% of its DC value at the run's end: nw_settle_us not printed"
end
* f0 over the last 10 ns, from a checked oscillation
let vd = v(tp) - v(tn)
let tw0 = tend - 10n
meas tran vpp pp vd from=$&tw0 to=$&tend
meas tran ta when vd = 0 rise=1 from=$&tw0
meas tran tb when vd = 0 rise=21 from=$&tw0
let fe = 20 / (tb - ta)
set fes = "$&fe"
let swing = vpp / 2
set swings = "$&swing"
echo "end_swing_vpk = $&swing"
if swing gt 0.1
  let feg = fe / 1e9
  echo "f_end_ghz = $&feg"
else
  echo "note: no oscillation at the run's end: f_end_ghz not printed"
end
* the same circuit from its full-supply DC point with main's kick
alterparam kickp = 0
alterparam ton = 10n
alterparam kick = 1
reset
save v(tp) v(tn)
tran 5p 40n 28n 5p
let vd = v(tp) - v(tn)
meas tran vpp2 pp vd from=30n to=40n
meas tran tc when vd = 0 rise=1 from=30n
meas tran td when vd = 0 rise=21 from=30n
let f2 = 20 / (td - tc)
if vpp2 / 2 gt 0.1
  let f2g = f2 / 1e9
  echo "f_dc_ghz = $&f2g"
  if $swings gt 0.1
    let ferr = ($fes - f2) / 1e6
    echo "f_err_mhz = $&ferr"
  end
end
.endc
.end
