# Design failures

Each note: what failed, where it was seen, its cause and its fix. Figures
are schematic, from `signoff sim signoff/kumtank.toml BENCH --corner C` runs
of the cells as they stood then (the run is named with each figure).

## F1. The DC-coupled core did not start at ss (core, R1), attempt 1 of the bias
- Seen: core_ss at ss/-40 C/1.71 V, code 7, vtune 1.6 with both pairs
  DC-coupled (nfet 24 um, pfet 48 um): loop gain 0.65, no start-up; loop gain
  2.3 at tt. A 16/40 um pair did not start at ss either.
- Cause: without a tail, Vgs_n + Vsg_p = vdd sets the current, which falls
  about tenfold from tt to ss cold at 1.71 V (R1).
- Fix (R1's fallback, attempt 2 of the bias): pfet gates AC-coupled through
  MIM from the opposite tank node, biased from vbp, the gate of a
  diode-connected pfet replica fed from a mirrored copy of ibias. The nfet
  pair stays DC-coupled.

## F2. The first tank oscillated at 4.03 GHz (tank plan)
- Seen: main at tt with the devices, varactor and band array alone on the
  4.5 nH tank.
- Cause: the devices load the tank with much less than the plan's fixed
  0.3-0.45 pF.
- Fix: fixed MIMs on the tank nodes (cells/kumtank_body.inc).

## F3. Rise and fall differed by 9-10% (symmetry)
- Seen: main at tt, sym_pct 9-10%, with the fixed MIM across tp-tn.
- Cause: the pairs' second-harmonic imbalance current rode on both tank
  nodes in common mode, with only the devices' capacitance to shunt it.
- Fix: the fixed capacitance goes from each tank node to vss (the same
  differential C, and about 1.1 pF of common-mode C a node): sym_pct at
  most 0.54% over the 20 mismatch samples at tt (signoff run of commit
  9f7862c).

## F4. srcres found no zero crossing (source nodes, R5)
- Seen: srcres at tt; the phase of V/I at sn stayed inductive over all tones.
- Cause: the devices' source capacitance alone, with Ls 2 nH, resonates far
  above 2 f0.
- Fix: a MIM Cs on each source node (15 um square), sized from srcres in
  oscillation: ratio_n 1.018, ratio_p 1.012 at tt (srcres tt).

## F5. The varactor's oxide was overstressed with its n-well on vdd (varactor, R2)
- Seen: var_cv, well on vdd, gate bias 0.056 vdd: gate-to-well 2.23 V tt,
  2.40 V ff; with the gate bias raised to 0.306 vdd the stress held but the
  C-V centre moved to 1.37-1.41 V and delta-C fell to 55 fF at ss.
- Cause: the well on vdd stands vdd - vb + the gate's swing from the gate.
- Fix: the well on nw = 0.75 vdd from the bias divider (docs/blocks/var.md).
  Replaced since (F13): the well is now biased from ibias and decoupled to
  vss, and the gates sit on vss.

## F6. coverage_low missed at ff (band array, frequency plan)
- Seen: tune ff, f_lo 2.418 GHz (row: at most 2.36), with a 32.7 fF step per
  code at tt (6.175 um unit MIM, 27 um switch).
- Cause: the MIM's cap corners move f by about +-5.5%, and the band spanned
  only 2.28-2.66 GHz at tt; the span at tt must be about 2.20-2.69 GHz.
- Fix: the band unit scaled 1.4x (7.334 um MIM, 37.8 um switch: step 46 fF,
  Q on unchanged) and the fixed MIMs cut from 23.6 to 23.0 um: tune ff f_lo
  2.341 GHz, tune ss f_hi 2.572 GHz, overlap at least 25.6% (ss).

## F7. Drain-source stress over 1.95 V at ff (core, R11): three attempts, still open in tune
- Seen: main ff, vstress_v 2.032 V (pfet drain-source, mid-band); tune ff
  2.10 V at code 0, vtune 0.2 (the top of the band, where Rp is highest).
- Cause: the swing, not the bias mirror, sets the cycle-average current;
  with 0.8 of the tank swing on the pfet gates the tank swings from below
  vss to near vdd, and the 2 f0 ripple on sn (down to -0.14 V) adds to it.
- Attempt 1: replica 12 -> 14 um (DC core current 1.2 -> 1.03 mA), with
  the band and buffer changes of F6 and F8: main ff 1.987 V, tune ff
  2.090 V. The current in oscillation barely moved.
- Attempt 2: Ls 2 -> 1.2 nH (with Cs 20.5 um, the same resonance) to halve
  the 2 f0 impedance, replica 20 um: main ff 1.986 V; sn's minimum moved
  only from -0.139 to -0.123 V. Reverted.
- Attempt 3: pfet gate coupling MIM 10.5 -> 7 um (gate share 0.8 -> 0.6),
  replica back to 12 um (with 20 um the loop gain at ss fell to 1.37 and
  the core had not settled within 60 ns, core_ss ss): main ff 1.940 V (row
  stress_main met), tune ff 2.043 V at code 0, vtune 0.2 (row stress_tune
  missed, pending); the varactor's gate-to-well 2.017 V there (row
  stress_varactor missed, pending). Loop gain at ss code 7 vtune 1.6: 1.73,
  below R1's budget of 2 (core_ss ss).
- Fix (attempt 4, design review R13): the amplitude loop kumtank_alc
  (docs/blocks/alc.md) sets the replica current from a peak detector against
  an ibias threshold. The core's and the varactor's stress then stay well
  inside 1.95 V at every corner (varactor 1.807 V in tune ff, the alc
  block's second pass); what is left is a band switch (F16).

## F8. The buffer's output fell towards 0.4 V at ss (buffer)
- Seen: main ss, buf_vpk 0.443 V with the 30/40 fF input divider, before
  the core's swing was cut for F7.
- Cause: the divider passed 0.37 of the tank swing.
- Fix: cc 45 fF, cg 33 fF (about 0.5 of the swing): buf_vpk 0.516 V at ss
  (signoff run of commit 9f7862c).

## F9. The start-up bench stopped on 'timestep too small' (bench)
- Seen: startup ff, at the PWL supply ramp's corner (10 ns, and 0.5 ns once
  the corners were eased); startup on the dead-core copy, at 150 ns.
- Cause: breakpoints of the ramp, and the run's end, fell within rounding
  of a breakpoint of the 10 ps trrandom noise source.
- Fix: the ramp is a raised cosine from a B-source (no breakpoints) and the
  noise step is 9.7 ps, which divides neither 10 ns nor 150 ns.

## F10. The rival's tail left saturation (tail rival, R7)
- Seen: a bench of the rival at tt (main's deck on kumtank_tail, outside
  CI): with 36/108 um pairs the tail node dipped to 0.19 V; with 54/162 um
  pairs and a 0.8 pF tail capacitor the pn bench read a least tail Vds of
  0.273 V (pn tt, commit a51d048).
- Cause: Vgs_n + Vsg_p at 1 mA a device leaves about 0.3 V of a 1.8 V
  supply, and the pair's 2 f0 current ripples the tail node.
- Fix: pairs of 72/216 um and 1.6 pF on the tail node: least tail Vds
  0.333 V at tt (pn tt, commit 86cef68), with the fixed MIMs cut to 17.1 um
  so that the rival runs at 2.400 GHz beside Kumtank's 2.397. At ss/-40 C/
  1.71 V the tail still falls to about 0.15 V (a bench of the rival at ss,
  outside CI): the headroom a tail costs at low supply.

## F11. The rival's tail gate carried the reference's noise (tail rival, R7)
- Seen: pn tt, commit 209ade6: the rival's FM from its tail gate was
  -94.3 dBc/Hz at 1 MHz (K about -1.05 GHz/V) and tail_gain_db read 21.4 dB.
- Cause: the tail gate sat straight on the ibias diode; its noise moves the
  tail current, the swing, and through the varactor the frequency.
- Fix: an RC filter on the tail gate (about 2 Mohm, 4 pF), as a tail design
  has: that FM term fell to -112.0 dBc/Hz (pn tt, commit a51d048).

## F12. The start-up bench sized its noise at zero supply (bench)
- Seen: startup tt printed noise_in_a_rthz 4.93e-12 A/rtHz; an operating
  point of the same deck gave v(vext) = 0 V. The deck's comment said the
  .noise ran at the full-supply DC point.
- Cause: the supply is a B-source ramp of `time`, which is 0 at the DC point,
  so the .noise saw an unpowered macro: the tank's loss alone, no device
  noise.
- Fix: the ramp's time is shifted by a parameter ton, 10 ns (the ramp done)
  for the .noise and 0 for the start-up; ibias ramps the same way. The
  current noise at the full-supply DC point is 1.25e-11 A/rtHz at tt
  (`signoff sim signoff/kumtank.toml startup --corner tt`).

## F13. The varactor's gate bias set the phase noise (varactor, R12, R17)
- Seen: pn tt (CI run of commit 86cef68): -115.45 dBc/Hz at 1 MHz, of which
  FM from the varactor gates -117.2 (2.2 Mohm with about 0.9 pF a gate,
  pole 80 kHz); pushing 48.9 MHz/V at tt and 55.4 at ff, much of it from the
  well on 0.75 vdd.
- Cause: a gate-bias resistor above 1/(2 pi df Cgate) passes its noise to the
  gate at the offsets that matter; biases that are fractions of vdd carry
  the supply into the frequency.
- Fix: each gate on vss through res_high_po_1p41 l=4 (about 1.2 kohm, pole
  near 100 MHz, settling in about 2 ns); the well from a mirrored copy of
  ibias into 135 kohm, filtered by 3 Mohm and 3.1 pF to vss; varactor units
  30/1 (four a side) for delta-C with less fixed C. Figures in
  docs/blocks/var.md. The price is tank loss (the varactor's parallel R is
  4.7 kohm differential at vtune 0.2, tt) and a well that settles in about
  10 us after power-up.

## F14. The ISF's kicked and clean runs drifted apart (pn, R18)
- Seen: pn on the first cut: kicked and clean runs drifted apart by about
  0.3 mrad over 20 ns whatever the kick's sign, so +q and -q disagreed by 12%
  at 20 ns and the phase was read at 2.5-6.5 ns of 8 ns runs.
- Traced: with the kick's PULSE source at zero amplitude but its breakpoints
  kept, the clean run alone drifted by 0.05 mrad (max step 4 ps) and 0.1 mrad
  (1 ps) over 20 ns: a smaller step does not help; the breakpoints do it
  (ngspice restarts the integration at first order at each one).
- Fix: the kick is a Gaussian current pulse (sigma 3 ps) from a B-source
  driven by two DC sources, so no breakpoint is set and the clean run holds
  the same circuit at zero amplitude. On the same state, +q and -q then agree
  within 1% at the end of 20 ns runs (a trial at tt on the cells of commit
  2735bb3); pn reads the phase over the last 4 ns of each 20 ns run and
  fails where +q and -q differ by more than 10% (the bound the first cut
  held; 5% was tried and the CI run of commit 12af6a6 read 5.8% at tt,
  with the amplitude loop's slow path still settling in the 20 ns runs).

## F15. The amplitude loop carries its reference's flicker into the frequency (amplitude loop, pn)
- Seen: pn tt on the drawn blocks with the first pass of kumtank_alc:
  -100.8 dBc/Hz at 1 MHz (ESTIMATE), where the same cells without the loop
  gave -118.3; the largest terms are FM groups: the core's bias gates
  (-108.8), the loop's nodes vre (-106.5), vpk (-109.4), vr (-110.3) and vgbh
  (-117.6). A .noise of v(xalc.vr) at 1 MHz at the DC point reads about
  270 nV/rtHz, almost all flicker of the ibias reference diode (xbuf.xmd) and
  the loop's own copy of it (xalc.xmnr); on the core's bias gates, the
  threshold copy (xalc.xmpg) and the output mirror (xalc.xmo).
- Cause: the loop is fast (settling in tens of ns, as the benches need) and
  sets the swing to Ig Rset: the flicker of the small 8/0.5 mirror devices
  that make Ig is a flicker of the swing's set point inside the loop's
  bandwidth, and the swing moves the frequency (the varactor's and the
  devices' large-signal capacitance). pn counts the nodes one by one from
  .noise at the DC point, where the loop is at full drive, so the figure is
  pessimistic, but the mechanism is real.
- Fix, in three parts. (1) The cell (docs/blocks/alc.md): every device
  that sets the set point large and long (the Ig copy 20 units of the
  diode's 8/0.5, pfet mirror units 16/1 with 4 kohm each, sinks 8/2, vgb
  from a diode's Vgs rather than Ig times a resistor, the output mirror
  8/0.5 with 4 kohm); no RC filter, since alc_step's ibias step and the
  diode's flicker are the same signal at the ibias node. (2) The loop made
  stable (F17): its hold caps and steering pair shrank, which took the
  detector's own noise down too. (3) The estimate (pn, docs/blocks/pn.md):
  a node inside the loop counted through the groups' DC impedance matrix
  (the loop's answer, and each node's noise counted once where it passes
  to the next: the threshold had been counted on vgbh, vr and vre), and
  every core finger counted (F18). pn on the cells of commit 16e3300 with
  the estimate of commit c8b5cf9: -114.9 / -110.3 / -121.1 dBc/Hz at 1
  MHz (tt/ss/ff, ESTIMATE; the row asks at most -108). The same cells
  with the estimate before the matrix (diagonal only) gave -111.5 / -106.4
  / -121.1, and with the stability pass alone -112.3 / -107.0 / -119.6.
  What is left at 1 MHz is the ibias reference diode's flicker (xbuf.xmd,
  8/0.5) through vr, and at ss the core's bias gates; -122 is reached at
  ff only.

## F16. A band switch's gate to source passes 1.95 V at ff (band array, R4, R11)
- Seen: tune ff with the amplitude loop: 1.956 V, a band switch (code 1,
  vtune 0.9 V); main ff 1.945 V, the same switch kind.
- Cause: an on switch holds Vgs = vdd (1.89 V at ff) by design, and its
  source (the x node, pulled down weakly) rides the tank's 2 f0 common-mode
  ripple below 0 V; the gate, fed through 60 kohm, follows only part of it.
  The amplitude loop holds the differential swing but not that ripple.
- Fix: an on cell's x nodes are lifted to about 0.053 vdd (0.09-0.10 V)
  instead of vss: a res_high_po of about 10 kohm between xb and the bit's
  pull-down nfet (a ratio of the divider's own resistor type, so it holds
  over corners; the off-state divider is unchanged). tune ff at commit
  fb0c7e5: the on switches' largest Vgs 1.872 V; tune.vstress_v 1.8186 /
  1.8298 / 1.9057 V (tt/ss/ff), the ff figure now the same switch's gate to
  body (vdd plus the part of the ripple that the gate follows), which the
  lift cannot move (a 20 kohm gate feed took only 3 mV off it). Cost: the
  on-state Q 4-7% lower (band_q_on drawn 52.7 / 48.2 / 58.1). A gate drive a
  diode drop below vdd was not taken: it costs far more Ron. The benches
  read the switch 40-55 mV high in Vgs and 7-11 mV in Vgb, since their
  window (30-40 ns) opens before an on cell's x has climbed back to its
  bias after the start-up's common-mode dip (about 30 ns): pessimistic.

## F18. pn counted half of the drawn core's fingers (pn)
- Seen: with the drawn core's fingers merged into one device each
  (tools/merge_fingers.py), pn stopped with "no core MOS found in the
  body": the merged devices kept their first finger's orientation, drain
  on sp/sn and source on tp/tn. The extraction before the merge had half
  of each pair's fingers written that way (6 of 12 fingers of each pfet
  and 3 of 6 of each nfet with the tank node as source).
- Cause: pn read a MOS as a core device only when its drain was on tp or
  tn, as in the schematic. On the extracted core it silently took half the
  fingers, so the core's channel noise in the estimates of the CI runs of
  commits 12af6a6 and 8c4f216 was about 3 dB low (their totals were set by
  the amplitude loop's FM, not by the core).
- Fix: every MOS is oriented as a schematic would name it before the
  sources are read (pn/kumtank_pn.py `oriented`, with a test in
  tests/test_pn.py); a body with no MOS on tp/tn still fails with a
  message.

## F17. The amplitude loop squegged at cold and fast crossings (amplitude loop)
- Seen: main's window at ff/-40 C/1.89 V read sym_pct 89-110% (limit 10):
  the swing was not steady but rang in a limit cycle of about 12 ns,
  1.03-1.44 V pk differential, for as long as it was run (150 ns). The
  same at ss transistors with passives low, -40 C, 1.71 V (0.87-1.37 V)
  and at tt/-40 C/1.89 V. The new figure main.env_ripple_pct (the spread
  of the per-cycle peak over the window) read 36.3, 30.9 and 15.9% there,
  0.4-2% where the loop settles.
- Cause: the proportional path's gain rose at cold (the 96 um steering
  pair in moderate inversion: gm/I 15.4 /V at 27 C, 19.8 at -40 C), while
  the peak detector follows a falling envelope only at Isink / C_hold
  (25 uA into 0.24 pF, 0.1 V/ns) and the integrator's lag sat near the
  crossover: too little phase margin at the crossings, not at the three
  corners, so alc_step (18% overshoot at ff) showed it only as a warning.
- Fix: steering pair 96 -> 6 um, hold caps 0.24 pF -> 72 fF (4x faster
  decay), integrating cap 50 -> 130 fF (docs/blocks/alc.md, commit 702df75).
  env_ripple_pct at most 1.09% at every corner with -40/85 C and 1.71/1.89
  V, at ss with passives low and ff with passives high; alc_step overshoot
  under 0.4%. The project's rows amplitude_steady, swing_crossings,
  function_crossings and stress_crossings now run main at those crossings
  at every corner in CI.

## F19. With ff transistors and passives high, a varactor's oxide passes 1.95 V (varactor, amplitude loop; mended by attempts 1 and 3)
- Seen: make crossings on the cells of commit 16e3300, ff transistors with
  res and cap high, 1.89 V, 85 C: tune's stress_tune and stress_varactor
  2.044 V, at the top of the band where the swing reaches 1.672 V pk
  differential; var_cv there reads its oxide at vtune 0.2 at 2.102 V. The
  loop's start settles in 31.1 ns (alc_start_settle, at most 30). Every
  other crossing meets every row.
- Cause: two fixed ibias copies into poly resistors. The varactor's well
  (10 uA into 135 kohm) rises with the poly's corner, and the gate, held
  at vss, swings down by its share of the tank swing, so gate to well at
  vtune 0.2 is nw plus that share; and the loop's set point (an ibias copy
  times Rset) rises with the poly too, while ff transistors raise the
  swing further (the detector's offset).
- Not taken: a lower well (rref 121 -> about 109 um, nw 10% down) would
  bring the oxide under 1.95 V here, but at ff with passives low, 85 C,
  the p+ source and drain on vtune 1.6 V would be forward biased by about
  0.61 V instead of 0.50 (var_cv there already reads 92 nA from vtune),
  some 30 times the current: the well sits between the oxide at vtune 0.2
  and the junctions at vtune 1.6, and its poly tracking eats the margin
  of both. Next: a well bias and a loop set point that do not follow the
  poly's corner (from a V/R current, or a threshold with a Vgs term that
  falls at ff). The crossing stands in signoff/pending.
- Runs of the attempts: the crossings configuration written as
  benches/crossings.sh writes it (build/crossings/kumtank_crossings.toml),
  `--samples 0`, on the drawn varactor (make extract, LVS matched) unless
  said. crossings.sh has no corner ff_plow: ff with passives low, 85 C is
  the ff corner itself (1.89 V) and ff_hot_lowv (1.71 V). Before the
  attempts (same runs, cells of 5b461b8): var_cv vnwr_v 1.233 tt, 1.335
  ss, 1.113 ff, 1.455 ff_phigh; vox_max_v at ff_phigh 2.102; ivtune_v16_ua
  0.089 ff, 0.092 ff_hot_lowv; main swing at ff_phigh 1.585.
- Attempt 1 (kept): the well's reference is a diode, not 10 uA into rref.
  xmw, a diode-connected nfet W/L 1/4 (drain and gate on nwr, one finger
  1 x 4 um), takes the mirror's 10 uA in place of rref (res_high_po l=121);
  nwr is its Vgs, with no poly in it. At about 0.6 V of overdrive it sits
  just above its zero-TC point, so the threshold's fall at ff and the
  mobility's fall at 85 C nearly cancel: a lone 10 uA diode read 1.186 tt,
  1.176 ss/-40 C, 1.185 ff/85 C, 1.109 ff/-40 C, 1.264 ss/85 C (a V/R
  current into the same poly would have carried a Vgs that spreads
  0.61-0.72 V over the same corners at this current density). Drawn at the
  right end of the bias stack (layout/kumtank_var.tcl; rref's slot in the
  filter row left empty, so nothing else moves); Magic DRC 0, LVS
  "Circuits match uniquely". var_cv (drawn) after: vnwr_v 1.192 tt, 1.189
  ss, 1.184 ff, 1.184 ff_phigh; vox_max_v 1.838 / 1.857 / 1.862 / 1.909
  (vox_v02_v at ff_phigh 2.102 -> 1.815; its vox_max is now gate to S/D at
  vtune 1.6, 1.909, which the well does not set); ivtune_v16_ua 0.015 /
  0.017 / 0.066 / 0.064 (0.089 at ff before; the schematic
  reads 0.9 nA at ff_hot_lowv, 92 drawn before); delta_c_ff 73.2 / 82.3 / 63.3 / 82.8 (73.7 / 84.1 / 62.4 /
  85.9 before); vcentre_v 0.902 / 1.006 / 0.814 / 0.822. tune (`signoff
  sim build/crossings/kumtank_crossings.toml tune --corner
  ff,ff_phigh,ff_hot_lowv --samples 0 -j 2`): ff_phigh vstress_v 1.911,
  var_vstress_v 1.877 (both 2.044 before), swing 1.506-1.673, 2.060-2.548
  GHz, overlap 36.5%; ff 1.902 / 1.806, 2.305-2.797 GHz, overlap 39.7%;
  ff_hot_lowv 1.795 / 1.795. alc_step at ff_phigh: start_settle_ns 30.7
  (31.1 before): the well does not set it. main, alc_step, push, openpin
  and var_cv at tt/ss/ff (signoff/kumtank.toml) met every row.
- Attempt 2 (not kept; a scratch netlist, cells unchanged): half the loop's
  threshold current from a V/R cell. xmpg halved to 12.5 uA, plus 12.5 uA
  made as the Vgs of an 8/2 nfet (0.70 V tt, 0.75 ss/-40 C, 0.66 ff/85 C)
  forced by a follower across 56 kohm of the same poly as Rset and copied
  by a pfet pair into vgbh: half the threshold a ratio of poly times a Vgs
  that falls at ff and hot, half still an ibias copy (alc_step needs the
  set point to follow an ibias step: a set point with no ibias in it moves
  by less than the envelope's ripple, and alcmeas prints no loop figure).
  At ff_phigh (plain ngspice on signoff's deck with the cell swapped):
  main swing 1.585 -> 1.502 V, but alc_step start_settle_ns 31.2 (30.7
  with attempt 1 alone): the late start is not the set point's height. It
  adds nine devices on the loop's set point, whose flicker pn would count
  (pn at ss has 2.3 dB of margin), so with no gain on the row it was not
  kept, and not run at the other corners.
- Attempt 3 (kept): rx, the integrator's DC-gain resistor (vr to vre),
  150 -> 125 kohm (l 140 -> 115). It is poly too, about 180 kohm at
  ff_phigh, near the 200 kohm that alc.md records as a slow start at ss;
  the start there is vre's return after the start-up's windup (rx cx).
  alc_step start_settle_ns (`signoff sim build/crossings/
  kumtank_crossings.toml main alc_step --corner tt,ss,ff,ff_phigh,ss_plow,
  ff_cold_highv,ss_hot_lowv,ff_hot_lowv --samples 0 -j 2`): ff_phigh 28.0
  (30.7), tt 18.0 (19.3), ss 15.8 (17.1), ff 15.6 (16.4), the other four
  crossings 15.0-21.8; overshoot at most 3.3% (ff_cold_highv), settle at
  most 49.5 ns (ss_hot_lowv). main swing 1.402 tt, 1.385 ss, 1.407 ff
  (1.398 / 1.388 / 1.398 before: the lower DC gain lets ff sit 9 mV
  higher), 1.575 ff_phigh, 1.227-1.394 at the other crossings;
  amplitude_steady at most 4.76% (ss with passives low, -40 C, 1.89 V, not
  a crossing of the specification; 4.996 before), every main row met at all
  32 runs. push 11.3 / 11.0 / 7.95 MHz/V, openpin pin 0.050 / 0.073 /
  0.030 V (tt/ss/ff). pn at tt (`signoff sim signoff/kumtank.toml pn
  --corner tt -j 1`, both attempts in): -115.06 dBc/Hz (-114.9 before).
  tune with both attempts (`signoff sim build/crossings/
  kumtank_crossings.toml tune --corner ff,ff_phigh --samples 0 -j 2`):
  ff_phigh vstress_v 1.910, var_vstress_v 1.876, swing 1.495-1.668,
  2.060-2.548 GHz, overlap 36.5%; ff 1.902 / 1.807, swing 1.341-1.497,
  2.305-2.796 GHz, overlap 39.6%. So the crossing's three missed rows
  (stress_tune, stress_varactor, alc_start_settle) are met in these runs,
  and every row run at tt/ss/ff is met.
- Also with both attempts: tune tt / ss (`signoff sim signoff/kumtank.toml
  tune --corner tt,ss --samples 0 -j 2`) 2.174-2.667 / 2.055-2.547 GHz,
  overlap 39.2 / 37.2%, swing 1.350 / 1.327 V least, vstress_v 1.822 /
  1.841; pn at ss (`signoff sim signoff/kumtank.toml pn --corner ss -j 1`)
  -110.71 dBc/Hz (-110.32 before), tail_gain_db 4.35 (the stretch row,
  missed at ss before too, 4.02 in README).
- make crossings (`sh benches/crossings.sh`, all eight benches at the six
  crossings, table in build/crossings/table.md) on these cells: every row
  met at every crossing, none missed. ff_phigh: tune vstress_v 1.910,
  var_vstress_v 1.876, 2.060-2.548 GHz; alc_step start_settle_ns 28.0;
  startup t90 32.9 ns; openpin swing 1.597 V; core_ss loop gain 2.01;
  var_cv ivtm 64 nA. The least margins: coverage_high 2.536 GHz at
  ss/85 C/1.71 V, amplitude_steady 4.76% at ss with passives low, -40 C,
  1.89 V. signoff/pending's crossing-ff-passives-high now has nothing
  under it (not removed here: signoff/pending is not this block's file;
  it was taken off the list in commit e6ef355).
- Not run: pn at ff, core_ss, startup and srcres at the corners,
  mismatch, KLayout DRC (Magic's full DRC reads 0).

## F20. The model's amplitude and current missed by up to 4% (model)
- Seen: the first model bench at tt (commit 7b362c4's fit, amplitude and
  current as functions of the tank's C alone, x = C / Cref - 1): frequency
  within 0.063% at the held-out points, but the buffer output within 1.6%
  and the supply current within 4.2%, the current too low at vtune 0.2 and
  too high at 1.6 on every code.
- Cause: the tank's C does not tell the band from the varactor. The
  varactor is lossy at low vtune (Q about 6 at 0.2 V, 48 at 1.6 V, var_cv)
  and the amplitude loop answers a lossier tank with more current, while a
  band unit adds C with little loss; one x for both cannot follow both.
- Fix: A and I in terms of the band's share xb = cu (code - 3.5) / Cref
  and the varactor's state xv = tanh(...) apart, each to second order
  (model/kumtank.va). Refitted on the same runs' figures first: 0.25% and
  0.09%; the model bench then read amp_err_pct 0.58 / 0.95 / 0.66% and
  current_err_pct 0.18 / 0.51 / 0.24% (tt/ss/ff, make records on commit
  549093c).

## F21. The model's fit let a saturated C-V absorb a bad point (model fit)
- Seen: tests/test_model_fit.py, one fit point's frequency at twice its
  value: the fit returned c0 = -4.4 pF, and the supply term then gave a
  negative C (a crash, not a figure).
- Cause: the C-V's centre and width were searched over a range where the
  tanh is flat over all the tune points but one; such a tanh is a constant
  plus a step at that one point, so it took up the bad point, and c0 and
  cv traded against each other without bound.
- Fix: a (centre, width) is tried only where the tanh moves by at least 0.3
  over the tune points, and the centre is searched over the tune range and
  0.7 V beyond (model/fit.py). The bad point now shows as the fit's own
  residual (fit_err_pct, the project's row model_fit, at most 1.5%), and a
  C at or below 0 reads as an infinite residual rather than a crash.

## F22. The band-weight fault gave no figure at tt: the model's runs stopped (model, model bench)
- Seen: CI run (`.ci/run` on a clean clone) of commit 061a0c0, the fault
  band_swap: the model bench exited 2 at tt, "timestep too small ...
  trouble with node vdd2" in two of the model's 42 runs, so signoff read
  "1 of 3 runs gave no value" and the fault counted as not caught (ss and
  ff printed freq_err_pct 6.4 and 5.1, missed as they should be). The card
  fitted to the faulted band has a steep C-V (vs at its bound 0.1 V) and a
  supply shift a = 0.30, so the model's current falls as vdd rises at
  some tune points (dI/dvdd about -0.3 mS).
- Cause, in two parts, each shown on that card and on cards drawn at random
  about it (vs 0.1-0.5, a 0-0.4, i4 and a4 of either sign): (1) the
  model's vdd pin was a bare current sink between the bench's two 1 nH
  supply inductors, so nothing set that node's voltage once dI/dvdd neared
  zero or turned negative (a run stopped mid-way with no decoupling: 5 of
  42 points of one card); the macro itself has 20 pF on vdd
  (cells/kumtank_body.inc). (2) The band pins were driven by E sources
  referenced to the macro's vss, which floats on lsn: with them the runs
  stopped in their first femtoseconds at 9 of 16 random cards ("singular
  matrix" at b0s), whatever the decoupling (0, 5, 20, 100 pF and 1 nF all
  failed at some cards). Why the E sources upset ngspice's first steps was
  not found; changing the integration (gear, smaller steps) moved the
  failures about without removing them.
- Fix: the model has cdec, 20 pF from vdd to vss (the macro's five 45 x 45
  um MIMs; not fitted), and the model bench drives the band pins from
  sources on ground at 0 or vdd+dv through the same 1 kohm (model/bench.py,
  SOURCES; tune and main keep their E sources). With both, 24 random cards
  (decoupling 5, 20 or 100 pF) and the faulted and good cards of all three
  corners ran every point.

## F23. The drawn buffer passed 0.46 of the swing to its gates, not 0.49 (buffer, drawn)
- Seen: main with the first drawn kumtank_buf (724f7a6): buf_vpk 0.4859 /
  0.4586 / 0.4941 V at tt / ss / ff against the schematic's 0.5296 /
  0.4928 / 0.5443, and 0.4055 V at ss with passives low, 1% over the 0.4 V
  of the function rows; the input load 26.5 fF a side at tt, over the
  25 fF budget (docs/blocks/buf.md, with the commands of each run).
- Cause: the drawn gate node's own capacitance, 7.0 fF to vss (the MIM
  plates' edges and substrate C, the gate line, the follower's gate ring),
  which the capacitive divider's sizes, set on the schematic, did not
  allow for.
- Fix (63fafd3): the divider resized for the drawn node, xcg 33 -> 22 fF
  and xcc 45 -> 41 fF: the drawn share 0.498 / 0.506 / 0.486, buf_vpk in
  main 0.5168 / 0.4854 / 0.5268 V and 0.4313 V with passives low, the
  input load 22.8 fF a side at tt. The other slips met while drawing (a
  resistor snake's length, a first floorplan with 8.1 fF on the gate,
  Magic DRC errors of the first draw) are in docs/blocks/buf.md.

## F25. The set point's start path: chargers that overshot, leaked or moved their own threshold (amplitude loop)
- Seen (scratch replays of the startup deck's start-up run, the cell as it
  stood at each step; docs/blocks/alc.md "Attempts of this pass" and
  "Failures met"): a dead zone of +-27 mV where +-7 was meant (fixed
  sources against a tail of unlike devices); a charger left on at the DC
  point (a pfet copy at half its diode's drain voltage); the filtered node
  overshooting by 15-200 mV (output mirrors whose large gates turned off in
  tens of ns); the charge current lifting vgb by 0.2 V and moving Ig by 4%
  at ff through shared nodes; 30 nA of leakage into the 3.3 Mohm filter
  from an L 0.15 output at ff, 85 C.
- Cause: each time, the comparison or the charge shared a node or a ratio
  with the threshold it was to copy.
- Fix: the dead zone a ratio of like pfet units on the charger's own ibias
  copy (pq), small 1:3 outputs with the tail raised by the excess itself,
  0.9 of the up current sunk from vgb, L 0.35 outputs (docs/blocks/alc.md).
  Left: at ff, 85 C the outputs' subthreshold current still puts about
  2.4 Mohm across the filter near balance (1 mV of offset).

## F26. The vtune filter raised the amplitude loop's FM gains (varactor, pn)
- Seen: pn at tt with the vtune MIM: the loop groups' K 15-20% higher
  (xalc.vpk 87.1 -> 99.3 MHz/V) and pn_1mhz_dbc -114.96 -> -114.15 against
  the fault's copy without the MIM (docs/blocks/var.md).
- Cause: with the varactors' sources and drains held at 2 f0 their mean C
  follows the swing more (AM to FM).
- Fix: none in the varactor; the loop's groups carry it (F24).

## F27. The quiet n-well took a millisecond to settle at power-up (varactor)
- Seen: the well's filter for its FM share (12 Mohm, 21.8 pF, pole near
  0.6 kHz, commit 74277cb) settles with tau about 0.28 ms: about 1.2 ms to
  come within 1% from the supply ramp, against about 50 us before; f0 is off
  while it does.
- Cause: R28's case again: a filter that starts empty.
- Fix (813868a): a comparator of nw against its reference nwr keys a 40 uA
  charger while they differ, off in steady state; well_start (row
  well_settle, at most 1 us) reads 0.53 us at tt (signoff sim
  signoff/kumtank.toml well_start --corner tt on 2509387; CI run in
  docs/review.md).

## F28. A pin step of 4% wakes the set point's charger (ibias_sens)
- Seen: ibias_sens's first form (ibias 98 and 102 uA) failed its own check
  on 0bc4784 merged with the filtered set point: vgbf, held by .ic at the
  lower current's operating point, followed the higher one within the run.
- Cause: a 2 uA step moves the unfiltered threshold vgbh by about 10 mV,
  past the charger's dead zone of about +-6 mV, and the charger copies it
  into the filter in nanoseconds: by design (R28), a pin step of more than
  about 1% reaches the set point at once; only slower and smaller
  movements, noise among them, are filtered.
- Fix: the bench steps the pin by +-0.5 uA (24b8a93), inside the dead zone;
  the datasheet states the dead zone.

## F24. The phase-noise targets and the FM budget, missed at every corner (pn, amplitude loop, core, varactor)
- Seen (pn at tt, ss, ff on the cells and pn of F30, the estimate that
  takes the loop's devices at its bias in oscillation; docs/blocks/pn.md):
  pn_1mhz_dbc -114.25 / -108.94 / -120.08 dBc/Hz at tt / ss / ff against
  the project's targets -122.0 / -123.5 / -120.5 (none met; ff by 0.42
  dB); pn_100khz_dbc -87.36 at tt against -100; fom_dbc -176.36 at tt
  against -184. Every FM group but the vtune driver together sits 23.3 /
  30.4 / 10.8 dB over its budget at 100 kHz and 15.9 / 23.3 / 3.8 dB at
  1 MHz; the amplitude loop, the core's bias gates and the varactor's
  gates are over their shares, the well under, the band x nodes over at
  ss. tail_advantage (stretch) reads 9.8 / 2.6 / 16.7 dB: missed at ss.
  Before F30's mend the estimate read -117.02 / -113.58 / -120.69.
- Cause: what no filter covers. In the loop, the detector's and reference's
  4/0.15 followers and the integrator's devices (their flicker at vpk, vr
  and vre, docs/blocks/alc.md; the detector's followers, conducting in
  pulses along the cycle, are the loop's largest terms at 1 MHz); on the
  core's bias gates, the ibias reference diode reaching the replica
  through the loop's unfiltered steering tail (docs/blocks/core.md) and,
  since F30's mend, the loop's steered devices (the OTA's current into
  vre reaches the bias gates through the steering pair and the output
  mirror; the bias gates' part is now the largest at every corner);
  on the varactor's gates, the 1.2 kohm gate resistors' thermal noise, a
  trade against tank loss (docs/blocks/var.md).
- Attempt 1 (merged, a7c3cee and 74277cb): the threshold filtered at about
  12 kHz with its start path (F25), the well filtered at 0.6 kHz with its
  start path (F27): the reference group 8-10 dB lower, the well under its
  share, the total 3 dB (tt) and 4.7 dB (ss) lower at 1 MHz.
- Attempt 2 (the core's bias gates: the loop's steering tail fed from a
  filtered copy of ibias, 3.3 Mohm into 4 pF to vdd, with its own start
  key), under the estimate before F29's mend: pn at tt read the part -103.7 / -130.8 dBc/Hz (from -96.4 /
  -124.1) and pn_1mhz_dbc -119.32, at ss -98.0 / -125.0 and -117.93,
  still over the share; startup's t90 rose to 48.6 / 57.5 / 43.7 ns (the
  drive arrives with the key). Made on a working copy of these cells
  (`signoff sim signoff/kumtank.toml BENCH --corner C --samples 0 -j 1`),
  not merged here: it has not been through CI.
- Attempt 3 (more of the integrator's DC gain, for more suppression on
  the bias gates), in a scratch copy: rx 250 kohm failed alc_start_settle
  at ff transistors with passives high (38.4 ns against 30) for 0.9 dB;
  the OTA's gm doubled made main squeg at ff, -40 C, 1.89 V (env_ripple
  6.0% against 5%, as F17). Not kept.
- The targets stay open with the best merged figures above (the first
  bullet); the next
  parts named by the .noise of the bias gates after attempt 2 are the
  loop's output-mirror diode and the core's replica.

## F29. The estimate took the loop's detector followers at the DC point (pn)
- Seen: pn's FM step read every bias device's noise from `.noise` at the
  DC point, where the amplitude loop is at full drive: the hold vpk near
  0 V, the detector's followers (xmd1, xmd2) near threshold, the hold's
  sink (xms1) in triode. In oscillation the followers conduct in pulses at
  each peak. pn on dcc78bd, which printed the followers' term both ways
  without changing the total: at 1 MHz -123.54 / -118.29 / -133.77 dBc/Hz
  (tt / ss / ff) from their `.noise` at 16 bias points along the cycle
  under the ISF of vpk and vdf from charge kicks, against -131.61 /
  -128.84 / -140.70 at the DC point, as the FM chains carried them: the
  row followers_counted (within 1 dB) failed by 8.1 / 10.6 / 6.9 dB.
- Cause: the FM step's premise, that a bias device keeps its bias in
  oscillation, holds for the mirrors and resistors, not for devices whose
  terminals the tank drives (the followers' gates through the coupling
  MIMs) or that carry their pulses (the sink on vpk).
- Fix (14d8db0): those devices, found from the netlist, are sources of
  their own along the cycle, as the core's devices are, under the ISF of
  their drain and source nodes from kicks; their shares at the DC point
  (ngspice's per-generator `.noise` output) are taken out of every FM
  chain. pn_1mhz_dbc -118.02 / -115.41 / -120.88 -> -117.02 / -113.58 /
  -120.69 (the row -108 holds by 5.6 dB at ss); followers_agree_db 0.00.
  The step runs' closed-loop K_I, the second route to the weight, reads
  the followers' term 0.4 / 0.7 / 0.8 dB lower than the kicks.
- Not changed: the loop's other devices (the OTA, off at the DC point;
  the steering pair and output mirror at full drive) are still taken at
  the DC point (docs/blocks/pn.md, "What stays approximate").

## F30. The estimate took the amplitude loop's steered devices at full drive and read its FM steps unsettled (pn; kumtank_alc)
- Seen: pn's FM chains took `.noise` at the bare DC point, where the loop
  is at full drive: the steering pair switched to the output side, the
  integrator's OTA (its tail a copy of the pair's other side) off, the
  output mirror at 250 uA. In oscillation the loop sits at balance and
  the OTA carries about 3 uA a side at ss. pn on 50e63c4 (ss) held those
  devices at the loop's bias in oscillation and weighed their currents by
  closed-loop K_I: -107.93 dBc/Hz at 1 MHz, against -124.45 as the FM
  chains counted them (row steered_counted, within 1 dB: -16.52 dB).
  Reading those weights showed a second fault: the FM step runs (20 ns,
  read from 2.5 ns) caught about half of the loop's answer; vre's K_I
  read -1092 kHz/uA against a settled -2026 at ss (the loop settles with
  about 7 ns).
- Cause: the FM step's premise that a bias device keeps its DC-point bias
  held for the mirrors, not for the loop's devices whose current its
  state sets; and the step runs were shorter than the loop's settling.
- Fix in pn (edafc89): the FM chains and the groups' DC impedance matrix
  at a DC point held at the loop's bias in oscillation (the detector
  followers' gates lifted by ideal DC sources until vpk sits at its mean;
  the loop's other nets then within 4.6 mV of theirs); Kumtank's step
  runs 60 ns, read over their last 20 ns. pn at tt / ss / ff on the cells
  of 5419106: pn_1mhz_dbc -117.02 / -113.58 / -120.69 -> -111.47 /
  -106.87 / -119.16 (phase_noise missed at ss), tail_gain_db 12.59 /
  7.21 / 17.33 -> 7.04 / 0.50 / 15.81, steered_agree_db -0.29 / -0.17 /
  -0.80.
- Fix in the circuit: of the steered devices' term, the OTA's 2/1 mirror
  load (xmla, xmlb) made the most at every corner (-111.2 dBc/Hz each at
  ss). Each attempt read first in a scratch copy of pn's held-noise deck
  (the steered devices held at their bias in oscillation, pn's K_I), then
  by alc_step (`signoff sim`, scratch copies of the cells):
  1. 4/2 on 5 kohm (the group -4.3 dB at ss): alc_start_settle 15.8 ->
     29.6 ns at ss (limit 30; 4/2 alone 29.1): the larger load slows the
     mirror that the start's recovery waits for. Not kept.
  2. 2/1 on 10 kohm (-3.3 / -4.1 / -4.4 dB at ss / tt / ff): pn
     -114.43 / -109.17 / -120.21, alc_start_settle 16.2 ns at ss and
     28.1 with ff transistors, passives high, 85 C, 1.89 V (27.6
     before); but xmlb's Vds at ff 0.20 V against a Vdsat of 0.19, and
     steered_agree_db -1.01 at ff (the row: -1 to 1). Not kept.
  3. 4/1 on 10 kohm (-4.3 dB at ss): alc_start_settle 31.2 ns with ff
     transistors and passives high. Not kept.
  4. 3/0.67 on 10 kohm (kept: W/L 4.5 at the 2/1's area; Vdsat 0.14 V
     at ff): the group -3.0 / -3.6 / -3.4 dB. alc_start_settle 28.5 ns
     with ff transistors and passives high; alc_overshoot 38.8% with ss
     transistors and passives low, -40 C, 1.71 V, where the cells before
     the change read 35.7% (the project's limit 30; that crossing is not
     run in CI).
- Figures (the kept cells and pn, `signoff run signoff/kumtank.toml` in
  a scratch worktree; the CI run of 44029ed printed the same, make test
  4498 s): pn_1mhz_dbc -114.25 / -108.94
  / -120.08 dBc/Hz at tt / ss / ff: the row phase_noise met, by 0.94 dB at
  ss; steered_agree_db -0.33 / -0.21 / -0.98; tail_gain_db 9.82 / 2.57 /
  16.72: the stretch row tail_advantage missed at ss.
- Open: at ff the two routes to the steered devices' term differ by
  0.98 dB, mostly on the devices whose current leaves by vo (the output
  mirror's diode and the pair's vo side), which the FM chains read 2.8 /
  3.2 dB under their held term; not understood. The FM groups of the
  loop and the core's bias gates carry most of the total at tt and ss
  (F24).
