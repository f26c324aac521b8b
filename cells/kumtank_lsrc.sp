* kumtank_lsrc: source-node degeneration inductor, lumped model (the kit has
* no inductor model; it stays outside the drawn core). One instance from vdd
* to sp, one from sn to vss. It resonates with its node's total capacitance
* Cs at twice the oscillation frequency, 1/sqrt(Ls Cs) = 2 w0, so the source
* node is a high impedance to the second harmonic without a noisy device.
* Series R = 2 pi fq L / 10: Q of 10 at fq = 2 f0.
.subckt kumtank_lsrc a b L=2n fq=4.88g
l1 a m {L}
r1 m b {6.2832*fq*L/10}
.ends kumtank_lsrc
