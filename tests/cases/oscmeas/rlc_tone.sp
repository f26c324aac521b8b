* Test input (not product IP): a known parallel RLC node for the tone
* extraction of benches/oscmeas.py (the srcres bench's method). A large
* carrier current at f0 = 2.4 GHz stands in for the oscillation; the tone
* run adds a small current tone at ftone from t = 20 ns (the srcres decks'
* TONE_DELAY). Z(f) = 1 / (1/R + j w C + 1/(j w L)), with R 300 ohm,
* L 2 nH, C 0.55 pF (resonance 4.80 GHz). The test sets amp and ftone.
.param amp=0 ftone=5.28e9
r1 sn 0 300
l1 sn 0 2n
c1 sn 0 0.5497p
icar 0 sn sin(0 1m 2.4e9)
itone 0 sn sin(0 {amp} {ftone} 20n)
.control
tran 1p 30n 22n 1p
write out.raw v(sn)
.endc
.end
