* vtune_drv: main's circuit (mid-band, band code 4, vtune 0.9 V) with the tune
* pin driven through 0 ohm and then through 10 kohm (design review R22): with
* the varactors' common node decoupled inside the macro, f0 must not depend on
* the driver's impedance at 2 f0. Each run starts from its own DC point with
* main's 50 mV kick and runs main's 40 ns; f0 is timed as main times it, from
* the interpolated rising zero crossings of v(tp) - v(tn) over the last 10 ns,
* after the same checks (swing above 0.1 V pk, at least 10 crossings); a run
* that fails them prints osc_ok = 0 and no frequency.
* "0 ohm" is rtun at 1 mohm (ngspice has no zero-ohm resistor): a pole far
* above anything in the circuit.
* Prints f0_0ohm_ghz, f0_10k_ghz, df_mhz (|f0 at 10 kohm - f0 at 0 ohm|) and
* vtune_10k_v (the pin's mean over the window through 10 kohm); then, from
* an .ac at the DC point through 0 ohm, the capacitance the pin sees at
* 1 MHz (vtune_c_pf) and the tune path's pole through 1 kohm,
* pole_1k_mhz = 1 / (2 pi 1 kohm C) (through R: that times 1 kohm / R).
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 10k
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
.save v(xdut.tp) v(xdut.tn) v(vtune) i(vtun)
.control
set num_threads=1
* results live in the const plot, set before the first run; each run's
* measures have their own names, so a failed one leaves its result unset
let fa = -1
let fb = -1
let sa = 0
let sb = 0
let na = 0
let nb = 0
let vmb = 0
* run a: 0 ohm
alter rtun resistance = 1e-3
tran 2p 40n 30n 2p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran ppa pp vd from=30n to=40n
meas tran t1a when vd=0 rise=1 from=30n to=40n
meas tran t2a when vd=0 rise=2 from=30n to=40n
meas tran tla when vd=0 rise=last from=30n to=40n
let sa = ppa/2
let na = floor((tla - t1a)/(t2a - t1a) + 0.5) + 1
let fa = (na - 1)/(tla - t1a)
* run b: 10 kohm
alter rtun resistance = 10k
tran 2p 40n 30n 2p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran ppb pp vd from=30n to=40n
meas tran t1b when vd=0 rise=1 from=30n to=40n
meas tran t2b when vd=0 rise=2 from=30n to=40n
meas tran tlb when vd=0 rise=last from=30n to=40n
meas tran vmbm avg v(vtune) from=30n to=40n
let sb = ppb/2
let nb = floor((tlb - t1b)/(t2b - t1b) + 0.5) + 1
let fb = (nb - 1)/(tlb - t1b)
let vmb = vmbm
* figures, from checked oscillations only
echo "swing_0ohm_vpk = $&sa"
echo "swing_10k_vpk = $&sb"
echo "crossings_0ohm = $&na"
echo "crossings_10k = $&nb"
let ok = (sa gt 0.1) and (sb gt 0.1) and (na ge 10) and (nb ge 10) and (fa gt 0) and (fb gt 0)
if ok
  let fag = fa/1e9
  let fbg = fb/1e9
  let dfm = abs(fb - fa)/1e6
  echo "osc_ok = 1"
  echo "f0_0ohm_ghz = $&fag"
  echo "f0_10k_ghz = $&fbg"
  echo "df_mhz = $&dfm"
  echo "vtune_10k_v = $&vmb"
else
  echo "osc_ok = 0"
  echo "note: a run did not oscillate (swing or crossings): no frequency printed"
end
* the pin's capacitance at the DC point, 0 ohm driver
let cvt = 0
alter rtun resistance = 1e-3
alter vtun ac = 1
ac lin 1 1meg 1meg
let cvt = abs(imag(i(vtun)))/(2*3.141592653589793*1e6)
let cvp = cvt*1e12
let pole = 1/(2*3.141592653589793*1e3*cvt)/1e6
echo "vtune_c_pf = $&cvp"
echo "pole_1k_mhz = $&pole"
.endc
.end
