* band_stress: kumtank_band driven at the tank's worst swing.
* tp/tn: differential sine at f0 = 2.44 GHz, 0.9 V peak a side (the tank's
* largest swing, at ff), common mode vdd/2, from ideal sources (bench only).
* Five copies of the array at codes 0, 1, 2, 4, 7, each on its own sources so
* that each current is measured alone. Static b pins (0 or vdd).
* The 0.9 V swing is used at every corner (worst case; stress at tt and ss is
* thus pessimistic). Starts from the DC operating point (no uic): the x bias
* RC (160 kohm with about 100 fF) is some 16 ns, longer than the run, so x
* must start at its bias; the sine starts at zero, so nothing steps, and no
* junction conducts to shift it (x_min_v). Printed: x_dc_*, xb_dc_off_v.
* Two more copies (codes 0, 7) add a 2 f0 common-mode ripple: cm_* figures.
* Run: signoff sim signoff/kumtank.toml band_stress --corner tt (ss, ff).
* Prints, over the last 8 cycles of 12:
*   peak |Vgd| |Vgs| |Vds| |Vdb| |Vsb| of the off switch (code 0) and the on
*   switch (code 7), x_min_v (least x node voltage over every unit and code:
*   the junctions' forward bias is -x_min_v), vstress_band_v (largest of all);
*   from the fundamental of the differential current: differential C and Q
*   per code; c_lsb_ff (a unit on, code 7 / 7), c_off_unit_ff (code 0 / 7),
*   c_step_ff ((C7 - C0) / 7, the tuning step), q_on (code 7), and the
*   weights (C(code) - C0) / c_step for codes 1, 2, 4 (1, 2, 4 expected: a
*   bit wired to the wrong weight shows here); static current at codes 0, 7;
*   the array's common-mode C at 2 f0 (c_cm_code0/7_ff, for srcres, R5).

.include ../cells/kumtank_band.sp

.param f0 = 2.44e9
.param amp = 0.9
.param vcm = {vdd/2}
.param cmr = 0.15

vdd vdd 0 {vdd}

* ---- code 0: all off ----
vtp0 tp0 0 sin({vcm} {amp} {f0})
vtn0 tn0 0 sin({vcm} {-amp} {f0})
* own supply, for the array's static current at code 0
vdd0 vdd0 0 {vdd}
xd0 tp0 tn0 0 0 0 vdd0 0 kumtank_band
* ---- code 1 ----
vtp1 tp1 0 sin({vcm} {amp} {f0})
vtn1 tn1 0 sin({vcm} {-amp} {f0})
xd1 tp1 tn1 0 0 vdd vdd 0 kumtank_band
* ---- code 2 ----
vtp2 tp2 0 sin({vcm} {amp} {f0})
vtn2 tn2 0 sin({vcm} {-amp} {f0})
xd2 tp2 tn2 0 vdd 0 vdd 0 kumtank_band
* ---- code 4 ----
vtp4 tp4 0 sin({vcm} {amp} {f0})
vtn4 tn4 0 sin({vcm} {-amp} {f0})
xd4 tp4 tn4 vdd 0 0 vdd 0 kumtank_band
* ---- code 7: all on ----
vtp7 tp7 0 sin({vcm} {amp} {f0})
vtn7 tn7 0 sin({vcm} {-amp} {f0})
* own supply, for the array's static current at code 7
vdd7 vdd7 0 {vdd}
xd7 tp7 tn7 vdd vdd vdd vdd7 0 kumtank_band
* ---- codes 0 and 7 again with a common-mode ripple of {cmr} peak at 2 f0
* on both tank nodes (the tail-less core's tank common mode moves at 2 f0;
* 0.15 V is a guess until main measures it): stress and common-mode C ----
vcm0c cm0c 0 sin({vcm} {cmr} {2*f0})
vtp0c tp0c cm0c sin(0 {amp} {f0})
vtn0c tn0c cm0c sin(0 {-amp} {f0})
xd0c tp0c tn0c 0 0 0 vdd 0 kumtank_band
vcm7c cm7c 0 sin({vcm} {cmr} {2*f0})
vtp7c tp7c cm7c sin(0 {amp} {f0})
vtn7c tn7c cm7c sin(0 {-amp} {f0})
xd7c tp7c tn7c vdd vdd vdd vdd 0 kumtank_band

.control
set num_threads=1
* DC operating point: x at its bias before the sine
op
echo "x_dc_off_v = $&v(xd0.xu2a.xp)"
echo "x_dc_on_v = $&v(xd7.xu2a.xp)"
echo "xb_dc_off_v = $&v(xd0.xb2)"
let i_code0_ua = -i(vdd0)*1e6
let i_code7_ua = -i(vdd7)*1e6
echo "i_code0_ua = $&i_code0_ua"
echo "i_code7_ua = $&i_code7_ua"
* T = 409.84 ps; 12 cycles, kept from cycle 4; step T/400
tran 1.0246e-12 4.918e-9 1.6393e-9 1.0246e-12
linearize
let t = time
let n = length(t)
* f0, amp and cmr again (the control block does not see .param): keep in step
let w = 2*pi*2.44e9
let vd = 2*0.9
let cmr = 0.15
let sn = sin(w*t)
let cs = cos(w*t)

* ---- stress of each switch kind (unit xu2a of the bit-2 group; all units
* of one code see the same voltages), gate b2, drain xp, source xn, body 0 ----
let offd = v(xd0.xu2a.xp)
let offs = v(xd0.xu2a.xn)
let ond = v(xd7.xu2a.xp)
let ons = v(xd7.xu2a.xn)
let offg = v(xd0.g2)
let ong = v(xd7.g2)
let off_vgd_max_v = vecmax(abs(offg - offd))
let off_vgs_max_v = vecmax(abs(offg - offs))
let off_vds_max_v = vecmax(abs(offd - offs))
let off_vdb_max_v = vecmax(abs(offd))
let off_vsb_max_v = vecmax(abs(offs))
let on_vgd_max_v = vecmax(abs(ong - ond))
let on_vgs_max_v = vecmax(abs(ong - ons))
let on_vds_max_v = vecmax(abs(ond - ons))
let on_vdb_max_v = vecmax(abs(ond))
let on_vsb_max_v = vecmax(abs(ons))
echo "off_vgd_max_v = $&off_vgd_max_v"
echo "off_vgs_max_v = $&off_vgs_max_v"
echo "off_vds_max_v = $&off_vds_max_v"
echo "off_vdb_max_v = $&off_vdb_max_v"
echo "off_vsb_max_v = $&off_vsb_max_v"
echo "on_vgd_max_v = $&on_vgd_max_v"
echo "on_vgs_max_v = $&on_vgs_max_v"
echo "on_vds_max_v = $&on_vds_max_v"
echo "on_vdb_max_v = $&on_vdb_max_v"
echo "on_vsb_max_v = $&on_vsb_max_v"
* min/max of two: (a + b -+ |a - b|)/2
* x range over the off and on x nodes of every code (codes 1, 2, 4 mix both)
let xmin0 = vecmin(v(xd0.xu2a.xp))
let xmin0 = (xmin0 + vecmin(v(xd0.xu2a.xn)) - abs(xmin0 - vecmin(v(xd0.xu2a.xn))))/2
let xmin0 = (xmin0 + vecmin(v(xd0.xu0.xp)) - abs(xmin0 - vecmin(v(xd0.xu0.xp))))/2
let xmin0 = (xmin0 + vecmin(v(xd0.xu0.xn)) - abs(xmin0 - vecmin(v(xd0.xu0.xn))))/2
let xmin7 = vecmin(v(xd7.xu2a.xp))
let xmin7 = (xmin7 + vecmin(v(xd7.xu2a.xn)) - abs(xmin7 - vecmin(v(xd7.xu2a.xn))))/2
let xmin7 = (xmin7 + vecmin(v(xd7.xu0.xp)) - abs(xmin7 - vecmin(v(xd7.xu0.xp))))/2
let xmin7 = (xmin7 + vecmin(v(xd7.xu0.xn)) - abs(xmin7 - vecmin(v(xd7.xu0.xn))))/2
let xmin1 = vecmin(v(xd1.xu0.xp))
let xmin1 = (xmin1 + vecmin(v(xd1.xu0.xn)) - abs(xmin1 - vecmin(v(xd1.xu0.xn))))/2
let xmin1 = (xmin1 + vecmin(v(xd1.xu2a.xp)) - abs(xmin1 - vecmin(v(xd1.xu2a.xp))))/2
let xmin1 = (xmin1 + vecmin(v(xd1.xu2a.xn)) - abs(xmin1 - vecmin(v(xd1.xu2a.xn))))/2
let xmin2 = vecmin(v(xd2.xu1a.xp))
let xmin2 = (xmin2 + vecmin(v(xd2.xu1a.xn)) - abs(xmin2 - vecmin(v(xd2.xu1a.xn))))/2
let xmin2 = (xmin2 + vecmin(v(xd2.xu2a.xp)) - abs(xmin2 - vecmin(v(xd2.xu2a.xp))))/2
let xmin2 = (xmin2 + vecmin(v(xd2.xu2a.xn)) - abs(xmin2 - vecmin(v(xd2.xu2a.xn))))/2
let xmin4 = vecmin(v(xd4.xu2a.xp))
let xmin4 = (xmin4 + vecmin(v(xd4.xu2a.xn)) - abs(xmin4 - vecmin(v(xd4.xu2a.xn))))/2
let xmin4 = (xmin4 + vecmin(v(xd4.xu0.xp)) - abs(xmin4 - vecmin(v(xd4.xu0.xp))))/2
let xmin4 = (xmin4 + vecmin(v(xd4.xu0.xn)) - abs(xmin4 - vecmin(v(xd4.xu0.xn))))/2
let x_min_v = xmin0
let x_min_v = (x_min_v + xmin7 - abs(x_min_v - xmin7))/2
let x_min_v = (x_min_v + xmin1 - abs(x_min_v - xmin1))/2
let x_min_v = (x_min_v + xmin2 - abs(x_min_v - xmin2))/2
let x_min_v = (x_min_v + xmin4 - abs(x_min_v - xmin4))/2
let x_max_v = vecmax(v(xd0.xu2a.xp))
let x_max_v = (x_max_v + vecmax(v(xd0.xu2a.xn)) + abs(x_max_v - vecmax(v(xd0.xu2a.xn))))/2
echo "x_min_v = $&x_min_v"
echo "x_off_max_v = $&x_max_v"
let x_off_min_v = (vecmin(offd) + vecmin(offs) - abs(vecmin(offd) - vecmin(offs)))/2
echo "x_off_min_v = $&x_off_min_v"
let vstress_band_v = off_vgd_max_v
let vstress_band_v = (vstress_band_v + off_vgs_max_v + abs(vstress_band_v - off_vgs_max_v))/2
let vstress_band_v = (vstress_band_v + off_vds_max_v + abs(vstress_band_v - off_vds_max_v))/2
let vstress_band_v = (vstress_band_v + off_vdb_max_v + abs(vstress_band_v - off_vdb_max_v))/2
let vstress_band_v = (vstress_band_v + off_vsb_max_v + abs(vstress_band_v - off_vsb_max_v))/2
let vstress_band_v = (vstress_band_v + on_vgd_max_v + abs(vstress_band_v - on_vgd_max_v))/2
let vstress_band_v = (vstress_band_v + on_vgs_max_v + abs(vstress_band_v - on_vgs_max_v))/2
let vstress_band_v = (vstress_band_v + on_vds_max_v + abs(vstress_band_v - on_vds_max_v))/2
let vstress_band_v = (vstress_band_v + on_vdb_max_v + abs(vstress_band_v - on_vdb_max_v))/2
let vstress_band_v = (vstress_band_v + on_vsb_max_v + abs(vstress_band_v - on_vsb_max_v))/2
echo "vstress_band_v = $&vstress_band_v"
* ---- with the 2 f0 common-mode ripple ----
let cmoffd = v(xd0c.xu2a.xp)
let cmoffs = v(xd0c.xu2a.xn)
let cmoffg = v(xd0c.g2)
let cmond = v(xd7c.xu2a.xp)
let cmons = v(xd7c.xu2a.xn)
let cmong = v(xd7c.g2)
let cm_off_vgd_max_v = vecmax(abs(cmoffg - cmoffd))
let cm_off_vgs_max_v = vecmax(abs(cmoffg - cmoffs))
let cm_on_vgd_max_v = vecmax(abs(cmong - cmond))
let cm_on_vgs_max_v = vecmax(abs(cmong - cmons))
let cm_x_min_v = vecmin(cmond)
let cm_x_min_v = (cm_x_min_v + vecmin(cmons) - abs(cm_x_min_v - vecmin(cmons)))/2
let cm_x_min_v = (cm_x_min_v + vecmin(cmoffd) - abs(cm_x_min_v - vecmin(cmoffd)))/2
let cm_x_min_v = (cm_x_min_v + vecmin(cmoffs) - abs(cm_x_min_v - vecmin(cmoffs)))/2
let cm_x_off_max_v = vecmax(cmoffd)
let cm_x_off_max_v = (cm_x_off_max_v + vecmax(cmoffs) + abs(cm_x_off_max_v - vecmax(cmoffs)))/2
echo "cm_off_vgd_max_v = $&cm_off_vgd_max_v"
echo "cm_off_vgs_max_v = $&cm_off_vgs_max_v"
echo "cm_on_vgd_max_v = $&cm_on_vgd_max_v"
echo "cm_on_vgs_max_v = $&cm_on_vgs_max_v"
echo "cm_x_min_v = $&cm_x_min_v"
echo "cm_x_off_max_v = $&cm_x_off_max_v"
* common-mode capacitance of the array to ground at 2 f0 (tp and tn together),
* from the 2 f0 fundamental of the common-mode source's current (R5, srcres)
let c2 = cos(2*w*t)
let pc = -i(vcm0c)*c2
let acm0 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let pc = -i(vcm7c)*c2
let acm7 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let c_cm_code0_ff = acm0/(2*w*cmr)*1e15
let c_cm_code7_ff = acm7/(2*w*cmr)*1e15
echo "c_cm_code0_ff = $&c_cm_code0_ff"
echo "c_cm_code7_ff = $&c_cm_code7_ff"

* ---- fundamental of the differential current, trapezoid over 8 whole cycles.
* Current into tp is -i(vtp), into tn is -i(vtn); id = (itp - itn)/2.
* v(tp) - v(tn) = vd sin(wt): C = a_cos / (w vd), G = a_sin / vd, Q = a_cos / a_sin.
let id0 = (i(vtn0) - i(vtp0))/2
let id1 = (i(vtn1) - i(vtp1))/2
let id2 = (i(vtn2) - i(vtp2))/2
let id4 = (i(vtn4) - i(vtp4))/2
let id7 = (i(vtn7) - i(vtp7))/2
let pc = id0*cs
let ps = id0*sn
let ac0 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let as0 = 2*(mean(ps)*n - (ps[0] + ps[n-1])/2)/(n-1)
let pc = id1*cs
let ps = id1*sn
let ac1 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let as1 = 2*(mean(ps)*n - (ps[0] + ps[n-1])/2)/(n-1)
let pc = id2*cs
let ps = id2*sn
let ac2 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let as2 = 2*(mean(ps)*n - (ps[0] + ps[n-1])/2)/(n-1)
let pc = id4*cs
let ps = id4*sn
let ac4 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let as4 = 2*(mean(ps)*n - (ps[0] + ps[n-1])/2)/(n-1)
let pc = id7*cs
let ps = id7*sn
let ac7 = 2*(mean(pc)*n - (pc[0] + pc[n-1])/2)/(n-1)
let as7 = 2*(mean(ps)*n - (ps[0] + ps[n-1])/2)/(n-1)
let c0_ff = ac0/(w*vd)*1e15
let c1_ff = ac1/(w*vd)*1e15
let c2_ff = ac2/(w*vd)*1e15
let c4_ff = ac4/(w*vd)*1e15
let c7_ff = ac7/(w*vd)*1e15
let c_lsb_ff = c7_ff/7
let c_off_unit_ff = c0_ff/7
let c_step_ff = (c7_ff - c0_ff)/7
let q_on = ac7/as7
let q_code1 = ac1/as1
let q_off = ac0/as0
let w_code1 = (c1_ff - c0_ff)/c_step_ff
let w_code2 = (c2_ff - c0_ff)/c_step_ff
let w_code4 = (c4_ff - c0_ff)/c_step_ff
echo "c_code0_ff = $&c0_ff"
echo "c_code7_ff = $&c7_ff"
echo "c_lsb_ff = $&c_lsb_ff"
echo "c_off_unit_ff = $&c_off_unit_ff"
echo "c_step_ff = $&c_step_ff"
let on_off_ratio = c_lsb_ff/c_off_unit_ff
echo "on_off_ratio = $&on_off_ratio"
echo "q_on = $&q_on"
echo "q_code1 = $&q_code1"
echo "q_off = $&q_off"
echo "weight_code1 = $&w_code1"
echo "weight_code2 = $&w_code2"
echo "weight_code4 = $&w_code4"
.endc
.end
