* var_cv: kumtank_var large-signal C-V, loss and device stress with the tank's swing
*
* tp/tn are driven differentially at 2.44 GHz around the tank's common mode
* vdd/2 (ideal sources: bench only). ibias is 100 uA into a diode-connected
* 8/0.5 nfet, as the macro's buffer (xmd) sinks it. vtune steps 0.2 .. 1.6 V
* in 8 points. Each point is a fresh transient from the DC operating point
* (not uic): 20 cycles (8 ns, about 5 gate time constants) of settling, then
* 4 measured; dvg_max_mv checks how far the gates' mean sits from their DC
* point in the window. From the fundamental of the differential current:
*   C = I_cos / (2 pi f0 Vdiff),  Rpar = Vdiff / I_sin  (differential),
*   Vdiff = 2 vcv (peak); Q = I_cos / I_sin.
* Rpar is the loss the varactor (gate resistors and channel) puts across the
* tank, against the tank's own Rp of about 690 ohm differential.
* Stress: vtune 0.2 and 1.6 at the corner's largest expected side swing
* (0.75 V at tt and ss, 0.9 V at ff, from design review R11), largest |V|
* across any two terminals of the varactor pfets (gate, vtune = S/D, well).
.include ../cells/kumtank_var.sp
.param f0 = 2.44e9
.param vcv = 0.7
.param vst = {vdd > 1.85 ? 0.9 : 0.75}
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vamp amp 0 {vcv}
vstp stp 0 {vst}
vt vtune 0 0.2
btp tpx cm v = v(amp)*sin(2*3.141592653589793*f0*time)
btn tnx cm v = -v(amp)*sin(2*3.141592653589793*f0*time)
vmp tpx tp 0
vmn tnx tn 0
* ibias: 100 uA into a diode-connected 8/0.5 nfet, as the macro's buffer sinks it
iref vdd ibias 100u
xmd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.74
xdut tp tn vtune ibias vdd 0 kumtank_var
* differential current into the varactor times cos and sin of the drive
bq q 0 v = 0.5*(i(vmp)-i(vmn))*cos(2*3.141592653589793*f0*time)
bi ii 0 v = 0.5*(i(vmp)-i(vmn))*sin(2*3.141592653589793*f0*time)
.save v(q) v(ii) v(amp) v(vtune) v(xdut.gp) v(xdut.gn) v(xdut.nw) v(xdut.nwr) v(xdut.pm) i(vt) v(stp) i(vsup) v(vdd) v(xdut.sx)
.control
set num_threads=1
let pi = 3.141592653589793
let tper = 1/2.44e9
let w = 2*pi*2.44e9
let ncyc = 4
let t1 = 20*tper
let t2 = t1 + ncyc*tper
let tmax = tper/200
let npt = 8
* everything lives in the const plot so that later transients see it
let cv = vector(8)
let qv = vector(8)
let rp = vector(8)
let vtv = vector(8)
let dvg = vector(8)
let k = 0
let vtk = 0
let vamp0 = 0
let ic = 0
let is = 0
let vnw = 0
let vbb = 0
let vox = 0
let vox02 = 0
let vox16 = 0
let ivt16 = 0
let vstv = 0
let vst0 = 0
let j = 0
let sgt = 0
let sgw = 0
let stw = 0
let dnw = 0
let nwd_min = 1e3
let nwd_max = -1e3
let chg_max = 0
while k < npt
  let vtk = 0.2 + 0.2*k
  alter vt dc = vtk
  tran $&tmax $&t2 0 $&tmax
  meas tran iq integ v(q) from=$&t1 to=$&t2
  meas tran ip integ v(ii) from=$&t1 to=$&t2
  meas tran vgp avg v(xdut.gp) from=$&t1 to=$&t2
  meas tran vgn avg v(xdut.gn) from=$&t1 to=$&t2
  let vamp0 = v(amp)[0]
  let vbb = v(xdut.gp)[0]
  let vnw = v(xdut.nw)[0]
  let dnw = 1000*(v(xdut.nw)[0] - v(xdut.nwr)[0])
  let nwd_min = min(nwd_min, dnw)
  let nwd_max = max(nwd_max, dnw)
  let chg_max = max(chg_max, v(vdd)[0] - v(xdut.sx)[0])
  let ic = 2*iq/(ncyc*tper)
  let is = 2*ip/(ncyc*tper)
  let cv[k] = ic/(2*vamp0*w)
  let qv[k] = abs(ic/is)
  let rp[k] = 2*vamp0/is
  let vtv[k] = vtk
  let dvg[k] = 1000*max(abs(vgp - vbb), abs(vgn - vbb))
  let k = k + 1
end
print vtv cv qv dvg rp
* stress runs at the corner's largest side swing
let vstv = v(stp)[0]
alter vamp dc = vstv
let j = 0
while j < 2
  let vtk = 0.2 + 1.4*j
  alter vt dc = vtk
  tran $&tmax $&t2 0 $&tmax
  let vst0 = v(amp)[0]
  let sgt = max(vecmax(abs(v(xdut.gp)-v(vtune))), vecmax(abs(v(xdut.gn)-v(vtune))))
  let sgw = max(vecmax(abs(v(xdut.nw)-v(xdut.gp))), vecmax(abs(v(xdut.nw)-v(xdut.gn))))
  let stw = vecmax(abs(v(xdut.nw)-v(vtune)))
  let vox = max(sgt, max(sgw, stw))
  echo "var_cv: vtune $&vtk swing $&vst0 V a side: |Vg-Vsd| $&sgt |Vg-Vwell| $&sgw |Vsd-Vwell| $&stw"
  if j = 0
    let vox02 = vox
  else
    let vox16 = vox
    meas tran ivtm avg i(vt) from=$&t1 to=$&t2
    let ivt16 = abs(ivtm)*1e6
  end
  let j = j + 1
end
* figures
let c02 = cv[0]*1e15
let c16 = cv[7]*1e15
let dc = c16 - c02
let chalf = (cv[0] + cv[7])/2
let mono = 1
let vcen = 0
let i = 0
while i < 7
  if cv[i+1] <= cv[i]
    let mono = 0
  end
  if cv[i] < chalf
    if cv[i+1] >= chalf
      let vcen = vtv[i] + (vtv[i+1]-vtv[i])*(chalf-cv[i])/(cv[i+1]-cv[i])
    end
  end
  let i = i + 1
end
let qmin = vecmin(qv)
let dmax = vecmax(dvg)
let voxm = max(vox02, vox16)
let c04 = cv[1]*1e15
let c06 = cv[2]*1e15
let c08 = cv[3]*1e15
let c10 = cv[4]*1e15
let c12 = cv[5]*1e15
let c14 = cv[6]*1e15
echo "cv_c_v02_ff = $&c02"
echo "cv_c_v04_ff = $&c04"
echo "cv_c_v06_ff = $&c06"
echo "cv_c_v08_ff = $&c08"
echo "cv_c_v10_ff = $&c10"
echo "cv_c_v12_ff = $&c12"
echo "cv_c_v14_ff = $&c14"
echo "cv_c_v16_ff = $&c16"
echo "delta_c_ff = $&dc"
echo "vcentre_v = $&vcen"
echo "mono = $&mono"
echo "q_min = $&qmin"
let q02 = qv[0]
let q08 = qv[3]
let q16 = qv[7]
let rp02 = rp[0]/1000
let rp08 = rp[3]/1000
let rp16 = rp[7]/1000
echo "q_v02 = $&q02"
echo "q_v08 = $&q08"
echo "q_v16 = $&q16"
echo "rpar_v02_kohm = $&rp02"
echo "rpar_v08_kohm = $&rp08"
echo "rpar_v16_kohm = $&rp16"
echo "dvg_max_mv = $&dmax"
echo "vox_max_v = $&voxm"
echo "vox_v02_v = $&vox02"
echo "vox_v16_v = $&vox16"
echo "ivtune_v16_ua = $&ivt16"
echo "vnw_v = $&vnw"
* current the block draws from vdd (its well bias), less the bench's 100 uA
let ibv = -i(vsup)[0]*1e6 - 100
let vnwr = v(xdut.nwr)[0]
echo "vnwr_v = $&vnwr"
echo "ivdd_ua = $&ibv"
* the well's start path at the DC point of each vtune point: nw less nwr
* (mV; the start path holds nw at most about 5 mV under nwr, so a figure
* above -3 mV says it is off) and the charger's gate drive vdd - sx (V;
* far under |Vtp|, about 0.9 V, it is off)
echo "nw_nwr_min_mv = $&nwd_min"
echo "nw_nwr_max_mv = $&nwd_max"
echo "chg_vsg_max_v = $&chg_max"
.endc
.end
