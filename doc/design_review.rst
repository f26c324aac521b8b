Design review of the plan: cases that held
===========================================

Cases of the second review of the plan (found by reading, before
simulation) that held for the plan, each with what was done. The first
review's findings R1-R11 and their runs are in docs/review.md.

1. Varactor stress was measured nowhere across the tune range
--------------------------------------------------------------

The plan measured device stress only in main (mid-band, vtune 0.9 V); tune
printed none, and no row held the varactor's oxide over vtune 0.2-1.6 V at
any band code. That held. The tune bench now prints ``vstress_v`` (every
MOS) and ``var_vstress_v`` (the varactor's MOS) over all 24 points, vtune
1.6 V included, and two rows of the project's own, ``stress_tune`` and
``stress_varactor``, hold them to 1.95 V at every corner.

The mechanism the case gave (gate bias near 0 V, 80% of the swing on the
gate, 2.2 V gate to inverted channel at vtune 1.6 V) does not arise in this
varactor: its coupling MIM is sized from stress, so the gate sees about 30%
of the swing at vtune 1.6 V (gate to channel 1.74 V at ff in var_cv). Once
measured in the oscillator, though, the stress misses at ff at the other end
of the range: code 0, vtune 0.2 V, 2.017 V gate to n-well (and 2.043 V
drain to source on a core pfet). Both rows were pending with those figures
(signoff/pending; docs/failures.md F7); both are met at every corner and
crossing since the amplitude loop and F19 (docs/review.md, R11 and R13).

2. Injecting benches simulated a second netlist, not the macro
--------------------------------------------------------------

The plan had the benches that inject into tp, sp and sn rebuild the
oscillator from its leaf blocks, with their own Ls values, wire loads and
decoupling, so a wrong Ls inside the macro could pass srcres and pn. That
held. The macro's body (instances, Ls values, fixed capacitors, wire loads,
decoupling) is one file, cells/kumtank_body.inc: it is the body of
``.subckt kumtank`` and is included at the top level by srcres, startup and
pn. The planted fault (Ls_n sized for f0) is a patch of that file, and
srcres catches it (the faults check of ``signoff run``).
