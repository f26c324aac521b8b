# kumtank_var: the tuning varactor (first cut)

Files: `cells/kumtank_var.sp` (the block), `benches/var_cv.sp` (bench `var_cv`).
Ports: `.subckt kumtank_var tp tn vtune vdd vss`.

## What it is

Per side (tp and tn): a coupling MIM from the tank node to a gate node, four
inversion-mode pfet_01v8 units (gate on that node, source and drain on vtune,
n-well on an internal bias node nw), and a 2.2 Mohm res_high_po from the gate
to a bias node vb. One res_high_po divider off vdd sets nw and vb.

| item | size | reason |
|---|---|---|
| coupling MIM | 2 x cap_mim_m3_1 10x10 a side, 412 fF | with the pfet size it sets the gate's share of the swing (stress) |
| varactor | 4 x pfet_01v8 W 60 (nf 12) L 0.5 a side, W 240 | W/Cc = 0.58 um/fF: gate share 0.70 at vtune 0.2, 0.30 at 1.6; absolute size sets delta-C about 75 fF |
| n-well | nw = 27/36 vdd (1.35 V at tt) | lower body effect puts the centre at 1.0 V with the gate bias low; nw - vb = 0.69 vdd keeps gate-to-well <= 1.95 V at ff |
| gate bias | vb = 2/36 vdd (0.10 V at tt), 8 x res_high_po 0.35x290 = 2.2 Mohm a gate | low vb centres the C-V; large R: its noise at 1 MHz falls as 1/(R C^2) (R10) |
| divider | 36 x res_high_po 0.35x80 (75 kohm), 9 : 25 : 2, 0.66 uA | Thevenin 508 kohm at nw, 142 kohm at vb |
| decoupling | nw: 4 x MIM 15x15 (1.84 pF) to vdd; vb: 1 x MIM 15x15 (0.46 pF) to vss | quiet slow nodes; nw to vdd so the well starts at vdd at power-up |

Every pfet has ad/as/pd/ps from 5 um fingers and 0.29 um diffusions (6 shared
drain strips; 5 shared + 2 outer source strips).

## Departures from the plan

1. **The n-well is not on vdd.** With the well on vdd the measured stress
   fails or the C-V leaves the window (same cell, well moved to vdd, same
   bench; runs made while designing, cell restored afterwards):
   - well on vdd, vb 0.056 vdd: gate-to-well 2.23 V (tt, 0.75 V a side),
     2.16 V (ss), 2.40 V (ff, 0.9 V a side); centre 1.07 / 1.17 / 0.98 V.
   - well on vdd, vb 0.306 vdd (stress met: 1.77 / 1.72 / 1.92 V): centre
     1.37 / 1.41 / 1.31 V and delta-C 59.6 / 55.0 / 57.7 fF, below the
     61 fF needed at ss (R3).
   With nw = 0.75 vdd both hold (below). The cost: at vtune 1.6 the p+
   source/drain junctions to the well are forward-biased by 1.6 - nw:
   0.25 V tt, 0.32 V ss (-40 C), 0.18 V ff; the vtune current stays below
   4 nA at every corner (ivtune_v16_ua).
2. **The coupling MIM is not >= 4 x Cvar.** It is sized from stress, as the
   second review proposed: W/Cc = 0.58 um/fF. The review's own case (gate
   near 0 V, 80% coupling, 2.2 V gate-to-vtune at vtune 1.6) does not arise
   here: at vtune 1.6 the gate sees 30% of the swing, gate-to-vtune is
   1.73 V at tt and 1.74 V at ff. The binding pair is gate-to-well at vtune
   0.2 (the gate sees 70% there).
3. **A vss port.** The plan's ports are tp tn vtune vdd; the cell adds vss,
   the foot of the bias divider, the vb decoupling MIM and the poly
   resistors' substrate terminal.
4. **Fixed capacitance.** The price of the low gate share is the varactor's
   minimum: 65.9 fF differential at vtune 0.2 (tt), 70.9 ss, 61.6 ff. The
   frequency plan's fixed 0.3-0.45 pF must carry it.

## Bench var_cv

tp/tn driven differentially at 2.44 GHz, 0.7 V peak a side, about a common
mode of vdd/2 (ideal sources, bench only); vtune 0.2 .. 1.6 V in 8 points,
each a fresh transient from the DC operating point (not uic), 2 cycles of
settling and 4 measured, step T/200. C = I_cos / (2 pi f0 Vdiff) from the
fundamental of the differential current. Stress at vtune 0.2 and 1.6 at the
corner's largest expected side swing (0.75 V tt and ss, 0.9 V ff): the
largest |V| between gate, vtune (S/D) and well of either side over the run.

Figures: `cv_c_vXX_ff` (differential C at vtune X.X V, fF), `delta_c_ff`,
`vcentre_v` (vtune where C is half-way), `mono` (1: C rises at every step),
`q_min` (least varactor Q), `dvg_max_mv` (how far the gates' mean moved from
vb in the window), `vox_max_v`, `vox_v02_v`, `vox_v16_v`, `ivtune_v16_ua`,
`vnw_v`, `vb_v`.

## Figures (schematic)

Commands, from /work/main:

    signoff sim signoff/kumtank.toml var_cv --corner tt
    signoff sim signoff/kumtank.toml var_cv --corner ss
    signoff sim signoff/kumtank.toml var_cv --corner ff

| figure | tt 1.80 V 27 C | ss 1.71 V -40 C | ff 1.89 V 85 C | target |
|---|---|---|---|---|
| cv_c_v02_ff | 65.862 | 70.912 | 61.642 | |
| cv_c_v04_ff | 66.812 | 71.141 | 63.841 | |
| cv_c_v06_ff | 71.109 | 72.679 | 70.543 | |
| cv_c_v08_ff | 82.869 | 80.719 | 84.336 | |
| cv_c_v10_ff | 104.15 | 99.216 | 105.75 | |
| cv_c_v12_ff | 130.47 | 129.94 | 122.96 | |
| cv_c_v14_ff | 140.96 | 152.6 | 128.48 | |
| cv_c_v16_ff | 143.29 | 156.51 | 130.06 | |
| delta_c_ff | 77.425 | 85.597 | 68.419 | about 75 at tt; >= 61 at ss |
| vcentre_v | 1.0032 | 1.0943 | 0.90753 | 0.9-1.0 at tt; inside 0.2-1.6 |
| mono | 1 | 1 | 1 | 1 |
| q_min | 114.99 | 105.02 | 126.55 | |
| vox_max_v | 1.7724 | 1.7516 | 1.911 | <= 1.95 |
| vox_v02_v | 1.7724 | 1.7255 | 1.911 | |
| vox_v16_v | 1.7268 | 1.7516 | 1.7428 | |
| dvg_max_mv | 36.722 | 37.786 | 30.798 | |
| ivtune_v16_ua | 0.0031481 | 0.0036568 | 0.0038755 | |
| vnw_v | 1.35 | 1.2825 | 1.4175 | |
| vb_v | 0.1 | 0.095 | 0.105 | |

Stress pairs (from the run logs): tt, vtune 0.2: |Vg-Vsd| 0.62, |Vg-Vwell|
1.77, |Vsd-Vwell| 1.15; vtune 1.6: 1.73, 1.48, 0.25. ff (0.9 V a side),
vtune 0.2: 0.69, 1.91, 1.22; vtune 1.6: 1.74, 1.56, 0.18.

## Open

- **Gate mean in the window.** The transient starts from the operating
  point, so each gate keeps its charge: under the swing its mean moves up to
  38 mV above vb (dvg_max_mv, largest near the centre). In steady state
  (after microseconds, through 2.2 Mohm) the mean returns to vb, so the true
  C-V sits about 30 mV lower in vtune than printed. Not corrected in the
  bench.
- **Stress at ff inside the oscillator is over 1.95 V.** The C-V bench
  assumes 0.9 V a side at ff; in the macro (tune ff, code 0, vtune 0.2) the
  swing is larger and the varactor's gate-to-well pair reaches 2.017 V
  (stress_varactor row, pending). At vtune 1.6 V, the second review's case,
  the varactor stays lower: the gate then sees 30% of the swing. Cures: a
  smaller swing at the top of the band (the core's stress_tune miss has the
  same cause) or a lower nw - vb (the C-V centre rises).
- **Slow nodes for pn (R10)**: each gate (2.2 Mohm, about 0.9 pF, pole
  about 80 kHz, independent on the two sides), vb (142 kohm, 0.46 pF, common
  to both gates, then filtered by the gate RC), nw (508 kohm, 1.84 pF to vdd,
  pole about 170 kHz, through the body effect). Their K are not measured
  here. Hand estimate, not simulated: the two gate resistors alone give
  about -121 dBc/Hz at 1 MHz; 4 Mohm a gate would gain about 3 dB.
- **Settling at power-up**: gate tau about 2 us, nw about 1 us. A bench that
  ramps the supply (startup) sees the gates away from vb for microseconds;
  benches that start from the operating point do not.
- **Well forward bias** at vtune 1.6 V: 0.32 V at ss (-40 C) (measured
  current below 4 nA); not a checked row.
- Not run: mismatch samples, the extra corners (ff/85 C/1.71 V, the mixed
  passive/transistor cases), other swings than 0.7 V for the C-V, layout.
