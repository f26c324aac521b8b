* core_gm: kumtank_core alone, at its start-up bias (design review R1): the
* differential negative conductance Gm that the core offers the tank at the
* DC point, with its replica fed the amplitude loop's full drive (250 uA, a
* bench current sink on vbp, as kumtank_alc sinks it at zero swing).
* Bench only: tp and tn reach a common node through 1 uH (a DC path, open at
* f0) and sp, sn reach vdd and vss through 1 uH (the source inductors at DC);
* tp is driven through 1 nF from an AC source, tn is held at AC ground
* through 1 nF, and the current in that capacitor gives Y21 = gm_n + a gm_p
* (xmn2's gate and, through the coupling MIM, xmp2's sit on tp). Gm = Re Y21 / 2.
* Printed at 2.12 and 2.44 GHz (code 7 at vtune 1.6 V, and mid-band):
* gm_ms (Re Y21, the core's differential negative conductance x 2, in mS)
* and i_dc_ma (the core's DC current). It names no device, so it reads the
* extracted core as the schematic; the drawn-blocks configuration holds it
* to a row.
vsup vdd 0 {vdd}
vss vss 0 0
ltp tp cm 1u
ltn tn cm 1u
lsp vdd sp 1u
lsn sn vss 1u
ibp vbp vss 250u
vac ac 0 dc 0 ac 1
cac ac tp 1n
vmeas tg 0 dc 0
ctn tn tg 1n
rcm cm vss 1g
xdut tp tn sp sn vdd vss vbp kumtank_core
.control
set num_threads=1
op
let idc_ma = -i(vsup) * 1e3
echo "i_dc_ma = $&idc_ma"
ac lin 33 2.12g 2.44g
let g = real(-i(vmeas) / v(tp)) * 1e3
meas ac gm_ms find g at=2.12g
meas ac gm_mid_ms find g at=2.44g
.endc
.end
