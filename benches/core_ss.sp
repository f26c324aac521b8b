* core_ss: the core's shortest bench (design review R1, R6): small-signal
* loop gain at the DC point and start-up, at the worst start-up point, band
* code 7 and vtune 1.6 V (the lowest frequency, where Rp is least). Run it at
* ss (signoff sim signoff/kumtank.toml core_ss --corner ss), where the
* tail-less core carries about a tenth of its typical current; at tt it
* also shows gm_n against gm_p (symmetry).
*
* loop gain = Gm / (Gm + Re Y): Gm = (gm_n + a gm_p)/2 of one side's pair
* is the core's differential negative conductance (a, the share of the tank
* swing that the pfet's AC-coupled gate sees, from the same .ac), Y the differential
* admittance of the whole tank with the core in place, at the frequency
* where Im Y = 0 (Re Y < 0 when the core more than cancels the tank's loss).
* Gm is read from a second, isolated copy of the core (xcopy), held by
* ideal sources at the first one's DC point: with tp driven alone, the
* current into its tn port is Y21 = gm_n + a gm_p (xmn2's gate and, through
* the coupling MIM, xmp2's sit on tp), so Gm = Re Y21 / 2 at the resonance.
* It names no device, so it reads the extracted core as well as the
* schematic (extraction renumbers devices).
* Start-up: 60 ns from a 50 mV differential kick, t90 and final amplitude by
* benches/oscmeas.py (post script).
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vdd 1n
rsn vss vss1 1
lsn vss1 0 1n
vtun vt 0 1.6
rtun vt vtune 1k
rb2 vext b2 1k
rb1 vext b1 1k
rb0 vext b0 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.include ../cells/kumtank_wires.sp
.include ../cells/kumtank_body.inc
iac tn tp dc 0 ac 1
vqtp qtp 0 dc 0.9 ac 1
vqtn qtn 0 dc 0.9
vqsp qsp 0 dc 1.7
vqsn qsn 0 dc 0.1
vqdd qdd 0 dc 1.8
vqss qss 0 dc 0
vqbp qbp 0 dc 1.0
xcopy qtp qtn qsp qsn qdd qss qbp kumtank_core
.ic v(tp)={vdd/2+0.025} v(tn)={vdd/2-0.025}
.control
set num_threads=1
op
let idc = -i(vsup)
let idc_ma = idc * 1e3
echo "i_dc_ma = $&idc_ma"
* hold the copy at this DC point
let q_tp = v(tp)
let q_tn = v(tn)
let q_sp = v(sp)
let q_sn = v(sn)
let q_dd = v(vdd)
let q_ss = v(vss)
let q_bp = v(vbp)
alter vqtp dc = $&q_tp
alter vqtn dc = $&q_tn
alter vqsp dc = $&q_sp
alter vqsn dc = $&q_sn
alter vqdd dc = $&q_dd
alter vqss dc = $&q_ss
alter vqbp dc = $&q_bp
ac lin 801 1.5g 3.5g
let y = 1 / (v(tp) - v(tn))
let yi = imag(y)
let yr = real(y)
meas ac fres when yi=0 cross=1
meas ac yres find yr at=fres
* the pfet's gate sees the coupling divider's share a of the tank swing
let ag = abs(v(xcore.gp2) / v(tp))
meas ac acpl find ag at=fres
* Y21 of the copy: current into its tn port per volt on tp
let y21r = real(-i(vqtn))
meas ac gm2 find y21r at=fres
let gmeff = gm2 / 2
let gm_ms = gm2 * 1e3
echo "gm_ms = $&gm_ms"
echo "acpl = $&acpl"
let loop_gain = gmeff / (gmeff + yres)
let fres_ghz = fres / 1e9
echo "f_ac_ghz = $&fres_ghz"
echo "loop_gain = $&loop_gain"
tran 4p 60n 0 4p
write startup.raw v(tp) v(tn)
.endc
.end
