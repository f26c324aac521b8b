# kumtank_var: the tuning varactor, its biases and the tune line's filter

Files: `cells/kumtank_var.sp` (the block), `layout/kumtank_var.tcl` (its
drawing, `docs/layout_kumtank_var.png`), `benches/var_cv.sp` (bench
`var_cv`), `benches/vtune_drv.sp` (bench `vtune_drv`), the figure
`vtune_ripple_mv` of `benches/oscmeas.py main`, and the fault
`tests/faults/vtune_mim.patch`. Ports: `.subckt kumtank_var tp tn vtune
ibias vdd vss`. ibias is the macro's nfet mirror reference node (the gate of
the buffer's diode-connected 8/0.5 nfet xmd, which sinks the 100 uA ibias
input).

## What it is

Per side (tp and tn): a coupling MIM from the tank node to a gate node, four
inversion-mode pfet_01v8 units (gate on that node, source and drain on vtune,
n-well on the internal node nw), and about 1.2 kohm of res_high_po from the
gate to vss. The varactors' common node vtune (the pin) is shunted to vss by
six MIMs. The well bias nw is the Vgs of a long nfet diode fed from an ibias
copy, filtered by 12 Mohm and 21.8 pF to vss.

| item | size | reason |
|---|---|---|
| coupling MIM | 2 x cap_mim_m3_1 10x10 a side, 412 fF | with the pfet size it sets the gate's share of the swing (stress) |
| varactor | 4 x pfet_01v8 W 30 (nf 6) L 1 a side, W 120 | gate share about 0.7 at vtune 0.2, 0.3 at 1.6; L 1 at the same W L as the first cut's 240/0.5 gives less overlap C: more delta-C, less fixed C |
| gate bias | res_high_po_1p41 l=4 (about 1.2 kohm) from each gate to vss | R12: far below 1/(2 pi 1 MHz Cgate) (about 120 kohm), pole near 100 MHz, so 4kTR is white at 1 MHz; R14: settles in about 2 ns; vss: no shared bias node whose noise would add coherently on both gates |
| vtune filter | 6 x cap_mim_m3_1 30x30 from vtune to vss, 10.9 pF (9.7 at cap low, 12.2 at cap high); bottom plates (met3) on vtune | R22, R29: holds the 2 f0 charge that the varactors' sources and drains pump into vtune inside the macro, so the pin carries 3-4 mV pk of it instead of 38-93 and f0 no longer depends on the driver's impedance at 2 f0; no series R (its 4kTR would be white up to the pole) |
| well reference | 8 x nfet 8/0.5 in series (gates on ibias, about 10 uA), pfet mirror 8/2 1:1 from vdd, into xmw, a diode-connected nfet 1/4 to vss | R17: no vdd in it; F19: nwr is xmw's Vgs at 10 uA, no poly in it, about 1.19 V at tt, ss and ff alike (near the zero-TC point); the stack is xmd's unit, so it mirrors without a new reference |
| well filter | 40 x res_high_po_0p35 l=270 (12.0 Mohm, four rows of ten snakes), 12 x cap_mim_m3_1 30x30 (21.8 pF) to vss over them | R29, the well's FM share: above the pole (0.6 kHz) the well carries the filter R's 4kT/(R w^2 C^2), so R C^2 sets the group; 165 times the first cut's 3 Mohm / 3.1 pF; decoupled to vss, not vdd (R17) |

The block draws about 20 uA from vdd (ivdd_ua). Every MOS has ad/as/pd/ps
(varactor: 5 um fingers, 0.29 um diffusions; mirror devices as xmd). Drawn,
it is about 113 x 223 um: the vtune filter's six MIMs (3 x 2) above the
array, the well filter's twelve MIMs (3 x 4) over its forty snakes below it,
the mirror row at the bottom.

## The tune line (vtune filter)

**Ripple.** main prints `vtune_ripple_mv`, the peak deviation of v(vtune)
at the macro's pin (the deck's net vtune, behind its 1 kohm) from its mean
over main's 10 ns window, only from a checked oscillation (a dead core would
read no ripple). Project row `vtune_ripple`: at most 10 mV.

**Driver.** `vtune_drv` runs main's circuit twice, each from its own DC point
with main's kick and 40 ns, vtune through 0 ohm (1 mohm: ngspice has no
zero-ohm resistor) and through 10 kohm, and times f0 as main does (rising
zero crossings of v(tp) - v(tn) over the last 10 ns, after the swing and
crossing checks). It prints `f0_0ohm_ghz`, `f0_10k_ghz`, `df_mhz` (their
difference, magnitude), `vtune_10k_v` (the pin's mean over the window
through 10 kohm), and from an .ac at the DC point through 0 ohm the
capacitance on the pin at 1 MHz, `vtune_c_pf`, and the pole through 1 kohm,
`pole_1k_mhz`. Project row `vtune_driver`: df_mhz at most 1.

**The tune path's pole per ohm of driver.** The node carries C_node =
12.45 pF at tt (13.36 ss, 11.58 ff: the MIM, its met3 sheet and the
varactors), so a driver of R ohm puts the pole at
f_p = 1 / (2 pi R C_node) = 12.8 GHz ohm / R at tt (11.9 ss, 13.7 ff):
12.8 MHz through 1 kohm, 1.28 MHz through 10 kohm, 128 MHz through 100
ohm (vtune_drv's `pole_1k_mhz`, runs below). A PLL's loop filter sees this
pole in series with its own.

**What is left at 10 kohm.** Through 10 kohm the pin's mean over 30-40 ns
sits 4.3-5.5 mV under 0.9 V (`vtune_10k_v`): when the oscillation grows
from the DC point, the varactors' mean channel charge changes and takes
some 60 fC from vtune, which the 12.4 pF node gives up and the driver
returns with tau = 125 ns, longer than the run. That offset times K
(about -150 MHz/V) is nearly all of df_mhz (0.61 MHz at tt); the 2 f0
ripple itself moves f0 by under 0.05 MHz (0 ohm against 1 kohm, attempt
V1 below). In a loop the offset is the loop's to remove; the row takes it
as main's window shows it.

**Figures** (`signoff sim signoff/kumtank.toml main --corner tt,ss,ff
--samples 0 -j 2` and `signoff sim signoff/kumtank.toml vtune_drv --corner
tt,ss,ff --samples 0 -j 2`, on the cells of branch var at 74277cb; "before":
the same benches on the cells of 8591232, vtune_drv at tt only, and main's
raw files re-read by this oscmeas for the ripple):

| figure | tt | ss | ff | before tt / ss / ff |
|---|---|---|---|---|
| main vtune_ripple_mv (row: at most 10) | 4.11 | 4.38 | 2.84 | 63.9 / 93.3 / 37.6 |
| main vtune_ripple_mv at the crossings (-40 / 85 C x 1.71 / 1.89 V) | 2.98-4.71 | 3.24-4.95 | 2.54-4.21 | not run |
| main f0_ghz | 2.3584 | 2.2529 | 2.4780 | 2.3612 / 2.2564 / 2.4798 |
| vtune_drv f0_0ohm_ghz | 2.3584 | 2.2529 | 2.4780 | 2.3578 / - / - |
| vtune_drv f0_10k_ghz | 2.3590 | 2.2532 | 2.4786 | 2.3612 / - / - |
| vtune_drv df_mhz (row: at most 1) | 0.607 | 0.338 | 0.607 | 3.426 / - / - |
| vtune_drv vtune_10k_v | 0.89574 | 0.89719 | 0.89549 | 0.90052 / - / - |
| vtune_drv vtune_c_pf | 12.45 | 13.36 | 11.58 | |
| vtune_drv pole_1k_mhz | 12.78 | 11.91 | 13.74 | |

f0 at mid-band falls by 2.8 MHz at tt (1.8-3.5 over the corners): through
1 kohm the pin used to follow the 2 f0 charge, which lowered the
varactors' mean C; held, they keep it.

**Fault.** `tests/faults/vtune_mim.patch` comments the six MIMs out of the
schematic and leaves them undrawn (the met3 and met5 sheets stay, so LVS
still matches); signoff's [[fault]] builds it with `make extract` and
expects `spec:vtune_ripple` to fail. Applied by hand to a copy of the tree
at 74277cb (`patch -p1`, `make extract`: LVS matched), `signoff sim
signoff/kumtank.toml main vtune_drv --corner tt,ss,ff --samples 0 -j 1`:
vtune_ripple_mv 50.1 tt, 70.9 ss, 28.8 ff (missed at every corner), and
vtune_driver missed too (df_mhz 3.50 / 3.96 / 2.15). The ripple is below
the 64 / 93 / 38 mV before, since the met3 sheet (0.65 pF of wiring) stays.

## The n-well (well filter)

**The budget** (R29). Every FM group but the vtune driver together at
least 6 dB under the core and tank; the well's share a fifth of that:
-117.8 / -137.8 dBc/Hz at 100 kHz / 1 MHz at tt, -119.1 / -139.3 at ss,
-116.1 / -136.1 at ff. The first cut read -98.7 / -140.7 at tt: 19 dB over
at 100 kHz.

**Where the noise came from** (attempt W2's .noise of nw at the DC point,
tt, vtune 0.9, against pn's line: it read -98.5 / -140.6 dBc/Hz with pn's
K, pn -98.7 / -140.7). At 100 kHz: 44.8 nV/rtHz on nw, of which the filter
R's own thermal noise 30.2, the ibias node's (xmd's flicker, through the
stack and mirror) 26.8, and the stack, mirror and diode xmw 19.4. All of
it passes a first-order pole at 16 kHz. The R's part is 4kT/(R w^2 C^2),
so only R C^2 lowers it; the reference's parts fall with the pole.

**The part.** The filter R 3.0 -> 12.0 Mohm (forty of the same snakes, in
four rows of ten) and its C 3.1 -> 21.8 pF (twelve 30x30 MIMs over the
snakes): R C^2 165 times, the pole 16 kHz -> 0.6 kHz. The reference is
left as it is (its noise now falls 27 times further).

**Figures** (pn: `signoff sim signoff/kumtank.toml pn --corner tt` and
`... pn --corner ss,ff -j 2`, on the cells of branch var at 74277cb;
"before" on the cells of 8591232, tt; ESTIMATES, dBc/Hz at
100 kHz / 1 MHz / 10 MHz):

| pn line | tt | ss | ff | before (tt) |
|---|---|---|---|---|
| FM group varactor well | -121.2, -152.4, -179.7 (K 35.3 MHz/V) | -123.1, -153.1, -180.7 (K 34.0) | -120.6, -153.1, -180.3 (K 31.2) | -98.7, -140.7, -174.1 (K 36.7) |
| the well's share | -117.8 / -137.8 | -119.1 / -139.3 | -116.1 / -136.1 | |
| FM group varactor gates | -111.1, -131.8, -151.8 (K 57.1) | -112.9, -133.7, -153.7 (K 49.8) | -111.7, -132.3, -152.3 (K 52.6) | -110.4, -131.1, -151.2 (K 61.8) |
| FM group vtune (bench 1 kohm) | -107.2, -127.3, -149.3 (K -151.0, step 2.79 mV) | -109.2, -129.2, -151.5 (K -136.3, step 2.65 mV) | -107.2, -127.2, -149.0 (K -139.2, step 2.94 mV) | -107.0, -127.0, -147.0 (K -155.1, step 4.97 mV) |
| pn_1mhz_dbc (row: at most -108) | -114.15 | -110.29 | -120.31 | -115.06 |
| pn_100khz_dbc | -86.91 | -82.44 | -97.30 | -87.84 |

The well group now meets its share at 100 kHz and 1 MHz at every corner:
3.4 / 14.6 dB to spare at tt, 4.0 / 13.8 at ss, 4.5 / 17.0 at ff. pn at ss
and ff was not run on the cells of 8591232; older runs (docs/blocks/pn.md,
F19, older cells) read -110.3 to -110.7 at ss and -121.1 at ff. The stretch row tail_advantage reads
3.9 dB at ss (missed, as in F19's 4.35), 9.72 tt, 16.96 ff.

**What the well keeps** (`signoff sim signoff/kumtank.toml tune push
startup var_cv --corner tt,ss,ff --samples 0 -j 2` on the cells of branch
var at 74277cb; before: the same on the cells of 8591232):

| figure | tt | ss | ff | before tt / ss / ff |
|---|---|---|---|---|
| var_cv delta_c_ff | 73.09 | 82.12 | 63.11 | 73.24 / 82.29 / 63.28 |
| var_cv vcentre_v | 0.900 | 1.004 | 0.813 | 0.902 / 1.006 / 0.814 |
| var_cv mono | 1 | 1 | 1 | 1 / 1 / 1 |
| var_cv vox_max_v (at most 1.95) | 1.838 | 1.857 | 1.862 | 1.838 / 1.857 / 1.862 |
| var_cv vox_v02_v | 1.712 | 1.728 | 1.766 | 1.715 / 1.731 / 1.772 |
| var_cv S/D to well at vtune 1.6 (run log, \|Vsd-Vwell\|, forward) | 0.347 | 0.357 | 0.210 | 0.374 / 0.380 / 0.257 |
| var_cv ivtune_v16_ua | 0.0083 | 0.0105 | 0.0224 | 0.0153 / 0.0168 / 0.0660 |
| var_cv vnw_v (the well at vtune 1.6) | 1.253 | 1.243 | 1.390 | 1.226 / 1.220 / 1.343 |
| tune f_lo_ghz (at most 2.36) | 2.1734 | 2.0549 | 2.3051 | 2.1737 / 2.0552 / 2.3054 |
| tune f_hi_ghz (at least 2.52) | 2.6662 | 2.5463 | 2.7954 | 2.6670 / 2.5470 / 2.7964 |
| tune overlap_min_pct (at least 20) | 39.06 | 37.10 | 39.44 | 39.20 / 37.23 / 39.64 |
| tune var_vstress_v (at most 1.95) | 1.822 | 1.841 | 1.807 | 1.822 / 1.841 / 1.807 |
| tune vstress_v (at most 1.95) | 1.822 | 1.841 | 1.905 | 1.822 / 1.841 / 1.902 |
| startup t90_ns (at most 100) | 31.1 | 37.1 | 27.3 | 31.4 / 36.9 / 27.6 |
| startup f_final_ghz | 2.3341 | 2.2261 | 2.4634 | 2.3347 / 2.2282 / 2.4634 |
| push pushing_mhz_v | 10.46 | 10.14 | 7.37 | 11.29 / 10.98 / 7.95 |

At vtune 1.6 the S/D junctions' forward current lifts the well through
the larger R (vnw_v up 27-47 mV), which lessens their forward bias and
current; the C-V and the oxide stress do not move. The coverage at ss
keeps 26.3 MHz (was 27.0).

**Settling at power-up.** The well's tau is now about 12.0 Mohm x (21.8 pF
+ 1.2 pF of wiring) = 0.28 ms at tt (computed from the sizes, not run),
against about 10 us before: 5 tau is about 1.4 ms. As before, the S/D
junctions hold the well near vtune - 0.5 V until it charges, so a start-up
from a supply ramp oscillates at once (startup above, whose 150 ns see
the well uncharged in both cuts), but the C-V sits off its place for the
first milliseconds: a band calibration right after power-up would read
codes off by up to a band. That settling time belongs in the band
selection's start condition (or a start path that charges the well, as
the amplitude loop's, R28); it is not built here.

**Drawn** (`signoff run signoff/kumtank_drawn.toml -j 1` on the tree at
74277cb plus this page: SIGNOFF PASS; DRC (KLayout and Magic), LVS and pex
pass for the three drawn blocks): var_delta_c on Magic's own netlist 73.27
tt, 82.13 ss, 63.38 ff fF (window 50-125); kumtank_var.area_um2 25154
(113 x 222.6 um; 109.1 x 63.7 = 6950 on the cells of 8591232, from its GDS), wiring 1997 fF.

## Attempts

Runs marked "scratch" were plain ngspice on a copy of a signoff run folder
(run.sp with its kit includes, and the extracted cells.spice edited), not
committed.

- **V1 (vtune filter size, scratch).** main's circuit on the cells of
  8591232 (extracted) with N MIMs 30x30 from vtune to vss added inside
  kumtank_var, driven through 1 mohm, 1 kohm and 10 kohm, f0 and ripple over
  30-40 ns. 5 units (9.1 pF): tt f0 2.359546 / 2.359504 / 2.360216 GHz
  (0 / 1k / 10k), ripple 4.8 mV pk through 1 kohm, 10 kohm 0.67 MHz from
  0 ohm; ss 0.39 MHz, ff 0.64 MHz. 6 units (10.9 pF): tt 0.62, ss 0.34, ff
  0.62 MHz. Without: 2.361634 through 1 kohm, ripple +63 / -59 mV. The
  10 kohm figure barely moves with C (the start-up offset of the node
  scales as 1/C but decays with tau = R C); 6 units were kept: they fill a
  3 x 2 grid as wide as the array's row, and keep 10 mV at cap low with
  margin.
- **W1 (well tied to vtune, scratch; not kept).** var_cv with the
  varactors' bodies on vtune (no well node, so no well noise): delta_c_ff
  48.7 tt / 49.7 ss / 43.7 ff, mono 0 at every corner, C at vtune 0.2 up
  from 62 to 102 fF (tt). With the body at vtune 0.2 the gate swings above
  it and the n-well accumulates; the fixed well's reverse body bias at low
  vtune is what gives the I-MOS its monotonic, wide C-V. Rejected.
- **W2 (the filter's R and C, scratch .noise).** .noise of v(nw) at the
  DC point (vtune 0.9, tp = tn = vdd/2, ibias 100 uA into an 8/0.5 diode as
  in var_cv), FM with K = 37.7 MHz/V, at 100 kHz (tt): first cut -98.5;
  ibias node made noiseless -100.4; reference forced ideal (filter R
  alone) -101.9. R x1 with C 9.5 / 19 / 28.5 pF: -106.5 / -112.1 / -115.5;
  R x2: -110.9 / -116.5 / -119.9; R x4 (12 Mohm): -114.5 / -120.1 / -123.4;
  R x4 with 9 or 12 MIMs of 30x30 (16.4 / 21.8 pF): -118.8 / -121.2; at ss
  and ff (K 34.6 and 33.0, estimates) the 12 Mohm / 21.8 pF filter read
  -124.1 and -120.3 (first cut -101.3, -97.7). Kept: 12 Mohm and 21.8 pF,
  the balanced point for area (forty snakes, about 100 x 125 um, under
  twelve MIMs of the same footprint); pn then read -121.2 at tt.
- **W3 (not tried, dense capacitor).** A MOS capacitor (about 8 fF/um2
  against the MIM's 2) under the MIMs would shrink the well filter, but pn
  (pn/kumtank_pn.py, fm_groups) takes any MOS in kumtank_var with drain on
  its source for a varactor and its gate for a varactor gate, so nw would
  join the gates' group; it was left out.
- **Kept, schematic and layout** at 74277cb: the cell as above; the layout
  script draws the vtune grid on one met3 sheet (vtune) with a met5 sheet
  (vss) taken by a strap down the left edge to the vss line, and the well
  grid on one met3 sheet (vss) with a met5 sheet (nw); `signoff extract
  signoff/kumtank_drawn.toml kumtank_var`: LVS matched; Magic full DRC 0
  (KV_DRC=1). pn at tt on the fault's copy (the well filter kept, the vtune
  MIM left out): well group -121.0, -152.1, -179.5, pn_1mhz_dbc -114.96.

## Earlier cuts

The sections below describe the cuts before the vtune filter and the
12 Mohm well filter (the well filter was 10 x res_high_po_0p35 l=270,
3.0 Mohm, and 2 x MIM 28x28, 3.1 pF, pole about 16 kHz); their figures
were not rerun unless a table above gives them.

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

- The well settles in about 1.4 ms (5 tau) after power-up; the band
  selection's start must wait for it, or a start path must charge it.
- The vtune filter raises the amplitude loop's FM gains (Failures met,
  second item): pn_1mhz_dbc -114.96 -> -114.15 at tt.
- pn reads the vtune group's K from a step of the bench source behind the
  pole: with 12.4 pF on the node its step holds 2.79 of 5 mV in pn's window
  (4.97 before). K is divided by the step held, so it reads -151 MHz/V
  (-155 before); R29 asks for K at the varactor node.
- Gate FM against loss (choice 1): 0.7 kohm a gate would put the gates near
  -133.6 at tt and cost about 5% more of the tank's Rp at mid-band.
- delta-C at ff is 63 fF drawn; the C-V centre spreads 0.81-1.00 V over
  the corners with the pfet threshold.
- Not run on these cells: mismatch samples, make crossings (main's
  crossings ran at tt, ss and ff), openpin, srcres, alc_step, core_ss, the
  model bench, the whole sign-off of signoff/kumtank.toml.

## Failures met

- **nw shorted to vss in the first drawn cut of the well filter.** The
  filter's nw exit went up the left edge on met2 and crossed the vss line
  (met2) below the varactor array; `signoff extract` found nw's devices on
  vss (3 MIM classes for 4). Fix: that riser on met1, under the line.
- **via2 under the MIMs (Magic DRC capm.8).** The well grid's met3 sheet
  reached over the vss line, and its first via2s fell under the top row's
  capm (48 errors). Fix: via2s only between the columns and right of them.
- **The vtune filter raises the amplitude loop's FM gains.** pn at tt:
  with the vtune MIM the loop groups' K rose 15-20% (xalc.vpk 87.1 ->
  99.3 MHz/V, xalc.vr -12.2 -> -14.2, against the fault's copy with the same
  well filter and no vtune MIM), and the FM total at 1 MHz from -115.4 to
  -114.5 dBc/Hz (pn_1mhz_dbc -114.96 -> -114.15). Cause: with the
  varactors' sources and drains held at 2 f0 their mean C follows the
  swing more (AM to FM); before, the node followed the charge. Not fixed:
  it is the loop's groups' to meet (their filter), and the phase_noise row
  holds (-108).
- **The driver bench's first run stopped on "ambiguous output redirect".**
  ngspice reads `>` in a control line as a redirect; the deck's checks use
  `gt` and `ge`.
- **The 10 kohm figure is a start-up offset, not 2 f0 impedance.** Through
  10 kohm the node's charge taken at the oscillation's start returns with
  tau 125 ns, so over 30-40 ns vtune sits 4.3-5.5 mV low: 0.61 MHz at tt of
  the row's 1 MHz. More C hardly helps (the offset falls as 1/C, its decay
  slows as R C); the row is met with 0.39 MHz to spare at tt and ff.
