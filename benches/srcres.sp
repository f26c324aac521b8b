* srcres: resonance of each source node in steady oscillation (design review
* R5). The macro's body is included at the top level (cells/kumtank_body.inc)
* so that small current tones can be injected into sn, then sp. Mid-band
* (code 4, vtune 0.9 V), bench sources as in main.
*
* 1. A clean run (40 ns; kept from 28 ns) gives f0 and the reference waveforms.
* 2. For each tone ratio r (tones at r f0, 1.6-2.4 f0; 2.2 once more at twice
*    the amplitude, a linearity check), the same run with the tone switched on
*    at 20 ns into sn (then sp). Tone minus clean, projected on r f0, over
*    the tone's current gives Z(r f0); benches/oscmeas.py (post script) finds
*    where its phase crosses zero: ratio = f_s / (2 f0).
* 3. Beside it, the .ac at the DC point (saturated devices, not the cycle):
*    where the phase of V(sn)/I crosses zero, over 2 f0 (ratio_n_ac).
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vdd 1n
rsn vss vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
rb2 vext b2 1k
rb1 b1 vss 1k
rb0 b0 vss 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.include ../cells/kumtank_wires.sp
.include ../cells/kumtank_body.inc
.param an=0 ap=0 ftone=1g
itn 0 sn dc 0 ac {acn} sin(0 {an} {ftone} 20n)
itp 0 sp dc 0 ac {acp} sin(0 {ap} {ftone} 20n)
.param acn=1 acp=0
.ic v(tp)={vdd/2+0.025} v(tn)={vdd/2-0.025}
.save v(tp) v(tn) v(sp) v(sn)
.control
set num_threads=1
* the ac at the DC point, sn then sp
ac lin 801 2g 12g
write src_ac_n.raw v(sn)
alterparam acn=0
alterparam acp=1
reset
ac lin 801 2g 12g
write src_ac_p.raw v(sp)
alterparam acp=0
reset
* clean run (plot tran1)
tran 2p 40n 28n 2p
write src_clean.raw
let vdf = v(tp) - v(tn)
meas tran t1 when vdf=0 rise=2
meas tran t2 when vdf=0 rise=22
let f0 = 20 / (t2 - t1)
set f0s = "$&f0"
* tones, as ratios to f0; the last repeats 2.2 at twice the amplitude.
* Vectors live in the const plot, which every later run can see.
setplot const
let f0c = $f0s
let ratios = vector(7)
let ratios[0] = 1.6
let ratios[1] = 1.8
let ratios[2] = 1.9
let ratios[3] = 2.1
let ratios[4] = 2.2
let ratios[5] = 2.4
let ratios[6] = 2.2
let amps = vector(7) * 0 + 20u
let amps[6] = 40u
echo "$&ratios" > src_tones.txt
echo "$&amps" > src_amp.txt
let idx = 0
while idx < 7
  let ft = ratios[idx] * f0c
  let tamp = amps[idx]
  alterparam ftone = $&ft
  alterparam an = $&tamp
  alterparam ap = 0
  reset
  tran 2p 40n 28n 2p
  write src_n{$&idx}.raw
  setplot const
  alterparam an = 0
  alterparam ap = $&tamp
  reset
  tran 2p 40n 28n 2p
  write src_p{$&idx}.raw
  setplot const
  let idx = idx + 1
end
.endc
.end
