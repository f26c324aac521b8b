# kumtank_var: the tuning varactor and its biases

Files: `cells/kumtank_var.sp` (the block), `benches/var_cv.sp` (bench `var_cv`).
Ports: `.subckt kumtank_var tp tn vtune ibias vdd vss`. ibias is the macro's

**Since these figures (F19):** the well's reference is no longer 10 uA
into rref (a poly resistor, which followed the poly's corner: nwr 1.46 V
with ff transistors and passives high, where the oxide at vtune 0.2 read
2.10 V in var_cv and 2.04 V in tune) but the Vgs of xmw, a diode-connected
nfet W/L 1/4 (drawn at the right end of the bias stack; the filter row keeps
rref's empty slot). Drawn, `signoff sim build/crossings/kumtank_crossings.toml
var_cv --corner tt,ss,ff,ff_phigh --samples 0` (the crossings configuration
that benches/crossings.sh writes), before -> after:

| figure | tt | ss | ff | ff transistors, passives high, 1.89 V, 85 C |
|---|---|---|---|---|
| vnwr_v | 1.233 -> 1.192 | 1.335 -> 1.189 | 1.113 -> 1.184 | 1.455 -> 1.184 |
| vox_max_v | 1.838 -> 1.838 | 1.883 -> 1.857 | 1.862 -> 1.862 | 2.102 -> 1.909 |
| vox_v02_v | 1.758 -> 1.715 | 1.883 -> 1.731 | 1.689 -> 1.772 | 2.102 -> 1.815 |
| ivtune_v16_ua | 0.009 -> 0.015 | 0.007 -> 0.017 | 0.089 -> 0.066 | 0.017 -> 0.064 |
| delta_c_ff | 73.7 -> 73.2 | 84.1 -> 82.3 | 62.4 -> 63.3 | 85.9 -> 82.8 |
| vcentre_v | 0.908 -> 0.902 | 1.031 -> 1.006 | 0.800 -> 0.814 | 0.867 -> 0.822 |

In the macro, tune (`signoff sim build/crossings/kumtank_crossings.toml
tune --corner ff,ff_phigh,ff_hot_lowv --samples 0 -j 2`): var_vstress_v
1.806 at ff (unchanged), 1.877 with passives high (was 2.044), 1.795 at
ff/85 C/1.71 V. docs/failures.md F19 has the attempts. The choices, tables and
stress pairs below describe rref and were not rerun.

**Since those figures:** the varactor is drawn (layout/kumtank_var.tcl) and
its units are 6 fingers of 5 um (was 12 of 2.5 um), the same W and L: the
drawn delta-C is 73.9 fF at tt (`signoff sim signoff/kumtank_drawn.toml
var_cv --corner tt`, centre 0.908 V), as with 12 fingers, with half the
devices to simulate. The schematic figures below are of the 12-finger unit
and were not rerun.
nfet mirror reference node (the gate of the buffer's diode-connected 8/0.5
nfet xmd, which sinks the 100 uA ibias input).

## What it is

Per side (tp and tn): a coupling MIM from the tank node to a gate node, four
inversion-mode pfet_01v8 units (gate on that node, source and drain on vtune,
n-well on the internal node nw), and about 1.2 kohm of res_high_po from the
gate to vss. The well bias nw is a current mirrored from ibias into a
res_high_po, filtered by 3 Mohm and 3.1 pF to vss.

| item | size | reason |
|---|---|---|
| coupling MIM | 2 x cap_mim_m3_1 10x10 a side, 412 fF | with the pfet size it sets the gate's share of the swing (stress) |
| varactor | 4 x pfet_01v8 W 30 (nf 12) L 1 a side, W 120 | gate share about 0.7 at vtune 0.2, 0.3 at 1.6; L 1 at the same W L as the first cut's 240/0.5 gives less overlap C: more delta-C, less fixed C |
| gate bias | res_high_po_1p41 l=4 (about 1.2 kohm) from each gate to vss | R12: far below 1/(2 pi 1 MHz Cgate) (about 120 kohm), pole near 100 MHz, so 4kTR is white at 1 MHz; R14: settles in about 2 ns; vss: no shared bias node whose noise would add coherently on both gates |
| well reference | 8 x nfet 8/0.5 in series (gates on ibias, about 10 uA), pfet mirror 8/2 1:1 from vdd, into xmw, a diode-connected nfet 1/4 to vss (rref, res_high_po_0p35 l=121, until F19) | R17: no vdd in it; F19: nwr is xmw's Vgs at 10 uA, no poly in it, about 1.19 V at tt, ss and ff alike (near the zero-TC point); the stack is xmd's unit, so it mirrors without a new reference |
| well filter | 10 x res_high_po_0p35 l=270 (3.0 Mohm), 2 x MIM 28x28 (3.1 pF) to vss | pole about 16 kHz: at 1 MHz the well carries the filter resistor's 4kT/(R w^2 C^2), the mirror's noise some 36 dB down; decoupled to vss, not vdd (R17) |

The block draws about 20 uA from vdd (ivdd_ua). Every MOS has ad/as/pd/ps
(varactor: 2.5 um fingers, 0.29 um diffusions; mirror devices as xmd).

## Choices and their costs

1. **Gate resistor against tank loss.** A resistor R on a gate puts about
   R ((Cc + Cv)/Cc)^2 across each side. With 1.2 kohm the varactor's
   differential parallel resistance is 4.7 kohm at vtune 0.2 (Q 4.5), 7.3
   kohm at 0.8 (Q 10), 20 kohm at 1.6 (Q 45), against the tank's Rp of about
   690 ohm: the loss is largest at low vtune, where the band's Rp is highest,
   and smallest at vtune 1.6, the core's worst start-up point (loop gain at
   ss code 7 vtune 1.6: 1.729 -> 1.699). At mid-band the swing at tt fell
   from 1.608 to 1.535 V. With resistor and capacitor only, the FM noise at
   1 MHz (about K^2 4kT R) and the loss (about 1/R) trade against each other:
   halving R gains 3 dB on the gates' FM and doubles the loss.
2. **Gates on vss, well on a fixed bias.** The C-V centre follows the gate
   bias 1:1 and the well only about 0.15 V/V (body effect). The gate-to-well
   stress at vtune 0.2 (gate down to -0.7 Vside) bounds nw - vgate: with the
   gate at vss, nw must stay below about 1.35 V at ss (0.75 V a side) and
   1.32 V at ff (0.9 V a side). nw = I rref follows the poly corner: 1.23 V
   tt, 1.34 V ss, 1.10 V ff. The centre falls from 1.00 to 0.88 V at tt, and
   to 0.77 V at ff, where delta-C just holds (68.1 fF).
3. **p+ S/D to well forward bias** at vtune 1.6: 1.6 - nw = 0.37 V tt,
   0.26 V ss (-40 C), 0.50 V ff (85 C). The vtune current stays below 6 nA
   at every corner (ivtune_v16_ua); the well is fed through 3 Mohm and moves
   by less than 1 mV. At the crossings (make crossings, cells of commit
   16e3300) var_cv's ivtm at vtune 1.6 reads up to 92 nA out of vtune
   (ff, 85 C, 1.71 V, passives low) and 41 nA at ff/-40 C/1.89 V: more
   than the corners' figure above, which was not rerun on these cells.
   With ff transistors and passives high the oxide at vtune 0.2 reads
   2.102 V (docs/failures.md F19).
4. **Power-up.** The well settles with about 10 us. Until it has charged,
   vtune's S/D junctions hold it near vtune - 0.6 V (forward-biased, current
   limited by the vtune source); benches that start from the DC point do not
   see this, a supply ramp does (startup). Decoupling nw to vdd would start it
   high but couple supply noise into it (R17).
5. **Stress at ff in the macro.** The var_cv check assumes 0.9 V a side at
   ff; the amplitude loop being built is to hold 0.65-0.75 V a side.

## Bench var_cv

tp/tn driven differentially at 2.44 GHz, 0.7 V peak a side, about a common
mode of vdd/2 (ideal sources, bench only); ibias 100 uA into a diode-connected
8/0.5 nfet; vtune 0.2 .. 1.6 V in 8 points, each a fresh transient from the
DC operating point, 20 cycles of settling (about 5 gate time constants) and 4
measured, step T/200. From the fundamental of the differential current:
C = I_cos / (2 pi f0 Vdiff), Rpar = Vdiff / I_sin, Q = I_cos / I_sin. Stress
at vtune 0.2 and 1.6 at the corner's largest expected side swing (0.75 V tt
and ss, 0.9 V ff): the largest |V| between gate, vtune (S/D) and well of
either side over the run.

Figures: `cv_c_vXX_ff` (differential C at vtune X.X V, fF), `delta_c_ff`,
`vcentre_v` (vtune where C is half-way), `mono` (1: C rises at every step),
`q_min`, `q_v02`, `q_v08`, `q_v16`, `rpar_v02_kohm`, `rpar_v08_kohm`,
`rpar_v16_kohm` (differential parallel R), `dvg_max_mv` (how far the gates'
mean sits from their DC point in the window), `vox_max_v`, `vox_v02_v`,
`vox_v16_v`, `ivtune_v16_ua`, `vnw_v`, `vnwr_v` (well reference before its
filter), `ivdd_ua` (the block's current from vdd).

## Figures (schematic)

Commands, from /work/main:

    signoff sim signoff/kumtank.toml var_cv --corner tt --samples 0
    signoff sim signoff/kumtank.toml var_cv --corner ss --samples 0
    signoff sim signoff/kumtank.toml var_cv --corner ff --samples 0

| figure | tt 1.80 V 27 C | ss 1.71 V -40 C | ff 1.89 V 85 C | target | first cut tt / ss / ff |
|---|---|---|---|---|---|
| cv_c_v02_ff | 62.12 | 63.64 | 61.57 | | 65.9 / 70.9 / 61.6 |
| cv_c_v04_ff | 64.17 | 64.08 | 66.16 | | |
| cv_c_v06_ff | 72.62 | 67.72 | 78.26 | | |
| cv_c_v08_ff | 91.79 | 82.37 | 98.40 | | |
| cv_c_v10_ff | 118.26 | 109.96 | 118.00 | | |
| cv_c_v12_ff | 136.45 | 140.83 | 126.46 | | |
| cv_c_v14_ff | 141.33 | 153.37 | 128.84 | | |
| cv_c_v16_ff | 142.62 | 155.50 | 129.69 | | |
| delta_c_ff | 80.50 | 91.86 | 68.12 | >= 77 / 86 / 68 | 77.4 / 85.6 / 68.4 |
| vcentre_v | 0.880 | 0.997 | 0.772 | 0.9-1.0 at tt; inside 0.2-1.6 | 1.00 / 1.09 / 0.91 |
| mono | 1 | 1 | 1 | 1 | 1 |
| q_v02 / q_v08 / q_v16 | 4.45 / 10.3 / 44.7 | 4.62 / 7.50 / 44.4 | 4.41 / 14.7 / 44.7 | | q_min 115 / 105 / 127 |
| rpar_v02/v08/v16_kohm | 4.68 / 7.35 / 20.5 | 4.73 / 5.94 / 18.6 | 4.67 / 9.72 / 22.5 | tank Rp 0.69 | |
| vox_max_v | 1.838 | 1.926 | 1.860 | <= 1.95 | 1.772 / 1.752 / 1.911 |
| vox_v02_v | 1.800 | 1.926 | 1.731 | | |
| vox_v16_v | 1.838 | 1.858 | 1.860 | | |
| dvg_max_mv | 0.040 | 0.078 | 0.023 | | 36.7 / 37.8 / 30.8 |
| ivtune_v16_ua | 0.0025 | 0.0058 | 0.0012 | | |
| vnw_v | 1.233 | 1.335 | 1.104 | | 1.35 / 1.28 / 1.42 (0.75 vdd) |
| ivdd_ua | 20.5 | 20.8 | 20.0 | | 0.66 |

Stress pairs (run logs): tt, vtune 0.2: |Vg-Vsd| 0.76, |Vg-Vwell| 1.80,
|Vsd-Vwell| 1.04; vtune 1.6: 1.84, 1.47, 0.37. ss (0.75 V a side), vtune
0.2: 0.79, 1.93, 1.14; vtune 1.6: 1.86, 1.59, 0.26. ff (0.9 V a side),
vtune 0.2: 0.82, 1.73, 0.91; vtune 1.6: 1.86, 1.36, 0.50. The binding pair is
gate-to-well at vtune 0.2 at ss (nw highest there) and gate-to-S/D at
vtune 1.6 (the gate swings about vss).

## In the macro (schematic, cells of this commit)

| bench, command | figure | now | first cut |
|---|---|---|---|
| `signoff sim signoff/kumtank.toml main --corner tt --samples 0` | swing_vpk / f0_ghz / i_total_ma / sym_pct / vstress_v | 1.535 / 2.3896 / 3.429 / 0.90 / 1.832 | 1.608 / 2.3974 / 3.353 / 0.50 / 1.831 |
| `signoff sim signoff/kumtank.toml core_ss --corner ss --samples 0` | loop_gain (code 7, vtune 1.6) / final_vpk | 1.699 / 1.187 | 1.729 / 1.229 |
| `signoff sim signoff/kumtank.toml push --corner tt --samples 0` (ss, ff) | pushing_mhz_v | 4.62 tt, 3.51 ss, 9.01 ff | 48.9 tt, 55.4 ff |
| `signoff sim signoff/kumtank.toml tune --corner tt --samples 0` | f_lo_ghz / f_hi_ghz / overlap_min_pct / swing_min_vpk / vstress_v / var_vstress_v | 2.1916 / 2.7157 / 43.0 / 1.336 / 1.863 / 1.863 | not rerun |
| `signoff sim signoff/kumtank.toml startup --corner tt --samples 0` | t90_ns / final_vpk / f_final_ghz | 42.0 / 1.536 / 2.344 | not rerun |

The first-cut column is the same benches on the cells of 2735bb3. tune and
startup ran with the working tree's benches/tune.sp and benches/startup.sp,
which another helper was changing at the time. startup's final frequency
(2.344 GHz against main's 2.390) is low because the well has not charged
within the 150 ns run (choice 4).

### Phase noise (ESTIMATE)

`signoff sim signoff/kumtank.toml pn --corner tt` fails on this cell with
"FM group varactor gates did not hold its step": pn steps the gates through
`.ic`, and a gate that settles in 2 ns does not hold a step (it also groups
every MOS gate in kumtank_var, the bias mirror's included). The figures
below come from a copy of pn/kumtank_pn.py, patched outside the project (not
committed) in two places: the varactor groups take only the pfets with
source and drain on vtune, and the gates' K follows from superposition (a
MOS sees only terminal differences, so stepping both gates equals stepping
vtune and the well by the opposite amount: K_gates = -(K_vtune + K_well)).
The gates' and well's noise is pn's own `.noise` at the DC point.

| corner | pn_1mhz_dbc | varactor gates (K per gate) | varactor well (K) | varactor total | core + tank | vtune (bench 1 kohm, K) | core bias gates |
|---|---|---|---|---|---|---|---|
| tt | -121.43 | -131.3 (60.3 MHz/V) | -135.6 (37.7) | -129.9 | -126.2 | -126.8 (-158) | -129.4 |
| ss | -118.11 | -132.9 (54.2) | -137.5 (35.5) | -131.6 | -126.8 | -128.7 (-144) | -121.3 |
| ff | -121.68 | -132.3 (52.7) | -135.4 (33.9) | -130.6 | -125.0 | -127.2 (-139) | -132.7 |

All dBc/Hz at 1 MHz. At 100 kHz: -89.74 tt (well -90.1, the largest term
there), -88.73 ss, -90.37 ff. First cut at tt: -115.45 total, varactor
gates -117.2, -81.88 at 100 kHz.

The vtune term is now larger than before (K -158 against about -96 MHz/V):
with the gates held at vss within ns, vtune moves the whole C-V at 1 MHz,
whereas the first cut's floating gates (pole 80 kHz) followed vtune through
Cgs; the C-V centre (0.88 V) also sits at pn's vtune 0.9. That is the
varactor's real Kvco, which the loop filter driving vtune must meet.

Aim not met: the varactor groups are 3.7 dB (tt), 4.8 dB (ss), 5.6 dB (ff)
under the core and tank, not 6; pn_1mhz_dbc is above -122 at tt (-121.4)
and ss (-118.1, where the core's bias gates are the largest term).

## Open

- pn must take the varactor gates' K another way (above) before its row
  reads this cell.
- Gate FM against loss (choice 1): 0.7 kohm a gate would put the gates near
  -133.6 at tt and cost about 5% more of the tank's Rp at mid-band.
- The well at 100 kHz (-90 dBc/Hz at tt): the mirror's flicker, filtered
  by a 16 kHz pole; more C or a lower-noise mirror if 100 kHz matters.
- delta-C at ff is at its floor (68.1 against 68); the C-V centre spreads
  0.77-1.00 V over corners with the pfet threshold.
- Not run: mismatch samples, extra corners, layout; var_cv at other swings
  than 0.7 V; tune and startup at ss/ff.
