* Test fixture (not product IP): ideal differential RLC tank with a noiseless
* tanh negative-conductance restorer, for the phase-noise estimate's tests.
* Differential tank: L_diff = 2 lse, C_diff = cse / 2, R_diff = rd.
* f0 = 1 / (2 pi sqrt(lse cse)) = 2.40 GHz; Q = w0 rd cse / 2 = 7.5 at 1 kohm.
* Restorer: i(tp -> tn) = -gm vs tanh(v(tp,tn) / vs); gm rd = 3 (loop gain),
* amplitude about 4 gm vs rd / pi = 0.76 V peak differential. Holding gm rd
* fixed holds the amplitude when rd changes. Only rd makes noise.
.param rd=1k gm=3m vs=0.2 cse=1p lse=4.3975n
ctp tp 0 {cse}
ctn tn 0 {cse}
ltp tp 0 {lse}
ltn tn 0 {lse}
rd tp tn {rd}
brest tp tn i = -gm*vs*tanh(v(tp,tn)/vs)
.temp 27
