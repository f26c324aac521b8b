# kumtank_core: the cross-coupled pairs

File: `cells/kumtank_core.sp` (drawn: `layout/kumtank_core.tcl`). Ports:
`.subckt kumtank_core tp tn sp sn vdd vss vbp`. The reasons for each size
stand beside the devices; this page keeps their history, moved here from the
cell's comments (design review R26).

## Bias (design review R1)

With both pairs DC-coupled, Vgs_n + Vsg_p = vdd sets the current, which then
follows process, supply and temperature: the DC-coupled first cut had a loop
gain of 2.3 at tt but 0.65 at ss / -40 C / 1.71 V, code 7, vtune 1.6
(docs/failures.md). The pfet gates are therefore AC-coupled from the
opposite tank node and biased from vbp, the gate of a diode-connected pfet
replica whose current the amplitude loop sets: the pfet pair's DC current is
set by the replica, not by the thresholds, and the nfet pair (DC-coupled, a
diode at DC) takes whatever Vgs carries it.

    core DC current = 2 x (Wp / Wrep) x Irep = 2 x (72 / 12) x 250 uA = 3 mA

at the DC point (the loop's start-up drive); in oscillation the loop lowers
Irep until the swing sits at its set point (kumtank_alc), and the
cycle-average core current is about 2 mA at tt (pn). A larger replica
(Wrep 14 and 20, 1.03 and 0.72 mA) moved the ff stress by less than 0.05 V
and cost loop gain at ss (docs/failures.md); the gate coupling sets the
swing.

## Sizes and what was tried

- Pairs: nfet 24 um (6 x 4 um), pfet 72 um (12 x 6 um), L 0.15 um, the
  least, for the least capacitance; widths set for gm_n about gm_p at tt and
  the loop gain at ss (both printed by benches/core_ss.sp and core_gm.sp).
  Diffusions (strips 0.29 um): nfet ad = 3 x 4 x 0.29, pd = 3 x 0.58,
  as = 4 x 4 x 0.29, ps = 4 x 0.58 + 2 x 4; pfet ad = 6 x 6 x 0.29,
  pd = 6 x 0.58, as = 7 x 6 x 0.29, ps = 7 x 0.58 + 2 x 6.
- Gate coupling: 102 fF MIM (7 um square), about 0.6 of the tank swing at
  the gate (acpl, core_ss). The first cut's 220 fF (10.5 um, 0.8) drove the
  pfets so hard that the swing, not the mirror, set the current, and the
  drain-source stress reached 1.99-2.10 V at ff (docs/failures.md); 0.6
  keeps the loop gain at ss, code 7, vtune 1.6 at 1.73 (core_ss).
- Gate bias: res_high_po l 9.2 um (about 10 kohm). It sits inside the
  amplitude loop, whose slowest pole it sets with the tank envelope (about
  5 ns together, where 40 kohm gave 10-15 ns and forced a slower loop). The
  tank sees it as about 2 R / 0.6^2 differential, some 55 kohm against Rp
  near 690 ohm (about 1% of Q; loop gain at ss unchanged at 1.74 for
  100 uA, core_ss); its 4kTR on the gate is half that of 40 kohm.
- Replica: pfet 12 um (2 x 6 um), diode-connected, source on vdd as the
  pair's is through Ls. 250 uA at the DC point (start-up: loop gain 2.2-2.4
  at ss, code 7, vtune 1.6, against 1.74 at the former 100 uA), and in
  oscillation what holds the swing, about 20-200 uA over corners and band.
  ad = 6 x 0.29, as = 2 x 6 x 0.29.
- vbp decoupled to vdd by 0.13 pF MIM: with the replica's 1/gm (1-5 kohm
  over the loop's range) its pole stays under 1 ns, fast beside the loop's
  5 ns; the gate RC (10 kohm, 0.25 pF) filters vbp's noise above 60 MHz.
- Cs (MIM), sized with Ls from srcres in oscillation on the drawn core: sp
  carries about 67 fF of wiring (sn 35 fF), so with 15 um on both srcres
  read ratio_p 0.954, ratio_n 1.022 at tt, and 13.8 um on sp 1.044: 15.3 um
  on sn and 14.4 um on sp centre both near 1.00.

## Noise of the bias gates (FM budget, design review R29)

pn's group 'core bias gates' (the pfet gates gp1, gp2) read -96.0 / -123.7
dBc/Hz at 100 kHz / 1 MHz at tt, summed coherently (pn at tt on commit
a729274's cells and estimate, `signoff sim signoff/kumtank.toml pn --corner
tt`), against a share of -117.8 / -137.8. The `.noise` of pn's FM deck for
that group at the DC point, device by device (the same run's deck
`kumtank_fmnoise.sp`, with the noise output on the group's chain alone),
gives the ibias reference diode (xbuf.xmd, 8/0.5) 83% of the noise power at
100 kHz and 75% at 1 MHz, the loop's output-mirror diode (xalc.xmo) 7%, the
replica (the core's own pfet diode) about 2%, and each copy of ibias in the
loop under 1%. At the DC point the loop is at full drive: the replica
current is five times the steering pair's tail, a copy of ibias, so the
reference diode's flicker reaches the gates through the tail. The part that
answers it is the amplitude loop's (its copies of ibias), not the core's
devices.
