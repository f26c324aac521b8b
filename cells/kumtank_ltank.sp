* kumtank_ltank: differential tank inductor, lumped model (the kit has no
* inductor model; Magic extracts no inductance, so it stays outside the core).
* L = 4.5 nH differential (R1: raises Rp so that the tail-less core needs less
* gm at ss). Series R = 2 pi f0 L / Q with f0 = 2.44 GHz, Q = 10 -> 6.90 ohm.
* The substrate capacitance of a 4.5 nH spiral (about 2 x 40 fF to ground, an
* estimate) is left out here; kumtank_wires carries the tank's wire loads.
.subckt kumtank_ltank tp tn
l1 tp m 4.5n
r1 m tn 6.90
.ends kumtank_ltank
