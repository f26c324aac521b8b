* buf_drive: kumtank_buf alone, driven as the tank drives it.
*
* tp/tn: an ideal differential sine at f0 = 2.44 GHz, 0.7 V peak a side
* (1.4 V peak differential, the middle of the tank's 1.2-1.5 V budget),
* around a common mode of vdd/2 (bench only). outp/outn each load a 100 fF
* cap_mim_m3_1 (7.07 um, the divider's input as main loads it); ibias is
* 100 uA from an ideal source into the pin. It names no inner device, so it
* reads the extracted buffer as the schematic; signoff/kumtank_drawn.toml
* holds it to a row.
* The run starts from the DC point (the sine starts at zero, so nothing
* steps): 24 cycles (9.8 ns, about 2.5 gate time constants of 50 kohm with
* 80 fF, and 1 of vb's 20 kohm with 0.5 pF, which the drive barely moves)
* of settling, then 8 measured. Prints:
*   out_vpk      output, peak differential (half of max - min of outp - outn)
*   gate_ratio   the gates' peak differential over the input's (the
*                capacitive divider with the follower's gate and its wiring)
*   out_mean_v   mean of outp and outn (the followers' DC level)
*   cin_ff       input capacitance a side, from the fundamental of the
*                differential input current: I_cos / (w V), V = 0.7 V
*   i_ma         the current from vdd, mean over the window (the 100 uA
*                into ibias included)
.param f0 = 2.44e9
.param va = 0.7
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
btp tpx cm v = {va}*sin(2*3.141592653589793*{f0}*time)
btn tnx cm v = -{va}*sin(2*3.141592653589793*{f0}*time)
vmp tpx tp 0
vmn tnx tn 0
iref vdd ibias 100u
xcop outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut tp tn outp outn ibias vdd 0 kumtank_buf
* differential input current times cos of the drive
bq q 0 v = 0.5*(i(vmp)-i(vmn))*cos(2*3.141592653589793*{f0}*time)
.save v(outp) v(outn) v(tp) v(tn) v(xdut.gp) v(xdut.gn) v(q) i(vsup)
.control
set num_threads=1
let pi = 3.141592653589793
let tper = 1/2.44e9
let t1 = 24*tper
let t2 = t1 + 8*tper
let tmax = tper/200
tran $&tmax $&t2 0 $&tmax
let vod = v(outp) - v(outn)
let vgd = v(xdut.gp) - v(xdut.gn)
let vid = v(tp) - v(tn)
meas tran od_max max vod from=$&t1 to=$&t2
meas tran od_min min vod from=$&t1 to=$&t2
meas tran gd_max max vgd from=$&t1 to=$&t2
meas tran gd_min min vgd from=$&t1 to=$&t2
meas tran id_max max vid from=$&t1 to=$&t2
meas tran id_min min vid from=$&t1 to=$&t2
meas tran op_avg avg v(outp) from=$&t1 to=$&t2
meas tran on_avg avg v(outn) from=$&t1 to=$&t2
meas tran iq integ v(q) from=$&t1 to=$&t2
meas tran isup avg i(vsup) from=$&t1 to=$&t2
let out_vpk = (od_max - od_min) / 2
let gate_ratio = (gd_max - gd_min) / (id_max - id_min)
let out_mean_v = (op_avg + on_avg) / 2
let cin_ff = 2 * iq / (t2 - t1) / (2 * pi * 2.44e9 * 0.7) * 1e15
let i_ma = -isup * 1e3
echo "out_vpk = $&out_vpk"
echo "gate_ratio = $&gate_ratio"
echo "out_mean_v = $&out_mean_v"
echo "cin_ff = $&cin_ff"
echo "i_ma = $&i_ma"
.endc
.end
