# kumtank_band: the three-bit band array (first cut)

Files: `cells/kumtank_band.sp` (cells kumtank_band, kumtank_band_unit,
kumtank_band_bias), bench `benches/band_stress.sp`.

Ports: `.subckt kumtank_band tp tn b2 b1 b0 vdd vss`. Code = 4 b2 + 2 b1 + b0;
b = vdd switches the bit's capacitors in. Bit 0 is one unit, bit 1 two, bit 2
four. These are repeated instances of kumtank_band_unit (no m=).

**Drawn:** layout/kumtank_band.tcl (one row of mirrored unit cells with
dummies at the ends, met5 buses over the MIMs). Extracted figures of
band_stress (`signoff run signoff/kumtank_drawn.toml`, commit fb0c7e5):
c_step_ff 45.1 / 52.1 / 38.8 fF, c_off_unit_ff 16.2 / 17.2 / 15.1 fF, q_on
52.7 / 48.2 / 58.1 (tt/ss/ff; the wiring's resistance is not extracted, so
the drawn Q reads high by an estimated 10%). Each pin has a pull-down of
about 0.93 Mohm (design review R16).

**Third pass (F16):** an on cell's x nodes sit at about 0.053 vdd (0.094 V
tt, 0.089 ss, 0.099 ff) instead of on vss, so the on switch's gate to source
is vdd - 0.1 V plus the tank's 2 f0 common-mode ripple; see "The on-state
lift" below. tune ff's worst terminal pair fell from 1.956 V (a band switch's
gate to source) to 1.906 V (a band switch's gate to body, which the lift does
not move); the array's Q on fell 4-7%.

## What was sized, and why

| device | size | reason |
|---|---|---|
| unit MIM, each side | 7.334 x 7.334 um (112 fF at tt: (w + 0.15 um dw)^2 x 2 fF/um^2) | 56 fF differential per unit when on, a step (on less off) of 46 fF at tt. The first cut's 6.175 um unit (40 fF on, 32.7 fF step) left coverage_low missed at ff: the MIM's cap corners move f by about +-5.5%, so the band must span about 2.20-2.69 GHz at tt (docs/failures.md) |
| MIM orientation | bottom plate (met3, c1) on tp/tn, top plate (capm, c0) on x | keeps x's parasitic small, which lowers the off C. The kit model has no plate parasitic, so this is for layout |
| switch nfet_01v8 | W 37.8, L 0.15, nf 9 (4.2 um fingers) | scaled with the MIM (1.4x the first cut's W 27), so Ron x C and Q stay: Q on 57 tt / 53 ss / 62 ff (>= 40) with x on vss, 53.7 / 49.2 / 59.3 with the lift. With an odd nf each x gets 5 of the 10 diffusion strips, so the cell stays symmetric. A narrower switch (W/C of the first cut's W 22 trial) gave Q 46 tt / 43 ss, too little margin |
| x bias resistors (2 per unit) | res_high_po_0p35, l = 160 (about 160 kohm tt, 147 kohm ff) | >= 50 kohm. Their loss through the MIM sets the off cells' Q: in the first cut l = 80 gave Q off 23, l = 160 gave 49 |
| bias divider per bit | 2 x res_high_po l = 200 (about 200 kohm each) | xb = vdd/2 when b = 0, and the ratio tracks the res corners. Static current 13.5 uA at code 0 and 25.5 uA at code 7 (tt), 29.4 uA at ff |
| xb pull-down per bit | nfet W 1 L 0.15, source and body on vss | when b = 1 it pulls xb, through the lift, to about 0.053 vdd; x follows through its 160 kohm (a weak pull-down, R5) |
| lift per bit | res_high_po l = 10 (about 10 kohm), from xb to the pull-down's drain (xt) | sets the on-state x at 0.094 V tt / 0.089 ss / 0.099 ff, a ratio of vdd from the same res_high_po as the divider's 200 kohm leg; margin for the switch's gate to source against the 2 f0 ripple (F16). Drawn as a two-segment snake of 2 x 7.0 um (extracts 9.97 um) |
| gate feed per bit | res_high_po l = 60 (about 60 kohm) from b to the switch gates | the gate floats at f0 and 2 f0 and follows x's common mode in part, so a 2 f0 common-mode ripple adds to the on switch's Vgs only in part (the rest is covered by the lift). The part it follows lifts the gate above vdd: the gate to body, 1.906 V in tune ff, is now the array's largest pair; l = 20 took only 3 mV off it. The feed also lightens the array's common-mode load (R5) |

Only nfets (the switch) touch x. No ideal element is used in the block.

## The on-state lift (F16)

An on switch holds its gate at vdd (fed from b through 60 kohm) and its x
nodes at xb through 160 kohm. In the oscillator the x nodes ride the tank's
2 f0 common-mode ripple, and the gate, which floats at 2 f0, follows only
part of it: tune ff read 1.956 V gate to source (code 1, vtune 0.9 V) and
main ff 1.945 V, over the 1.95 V bound (docs/failures.md F16). Lifting x
above vss takes the same amount off that Vgs at every point; nothing else
in the cell moves, since the b = 0 state is untouched.

How it is built: in kumtank_band_bias a res_high_po of l = 10 um (xrl) sits
between xb and the pull-down nfet's drain (net xt). With b = 1, xb =
vdd (xrl + Ron) / (xrt + xrl + Ron), less some 5% for xrb (200 kohm)
beside xrl + Ron: about 0.053 vdd. With b = 0 the nfet is off, xrl carries no current, and xb
= vdd/2 from the equal divider as before. The lift is a ratio of the same
res_high_po, so it holds over res corners and temperature; the nfet's Ron
(about 1 kohm) is a tenth of the leg.

Choices and the figures that set them:

- Size of the lift. On the schematic (band_stress, tt/ss/ff; commit
  fb0c7e5's cell with l swept): l = 8 gives x 0.080/0.075/0.084 V and Q on
  54.3/49.9/59.8; l = 10 gives 0.095/0.089/0.100 V and 53.7/49.2/59.3;
  l = 12 gives 0.109/0.103/0.114 V and 53.2/48.5/58.8; x on vss gave
  57.0/53.0/62.0. Each 10 mV of lift costs about 0.6% of Q at tt and
  0.8% at ss (the switch's gate overdrive at ss is about 1 V; the lift
  also adds a little body effect). l = 10 gives 0.1 V: 78 mV of
  gate-source margin in tune ff (1.872 V), for 4-7% of Q; l = 8 would
  leave about 15 mV less, l = 12 would cost another 1.5% at ss.
- Where the lift sits. A tap at the divider's foot (xb's lower leg split
  into 190 + 10, the nfet pulling xb to the tap) gives the same lift but
  puts the nfet's source at 0.1 V (body effect, less Vgs) and changes the
  b = 0 divider. In series with the drain the divider and the nfet are as
  they were.
- Not chosen: a smaller gate-feed resistor. With the lift, the worst pair in
  the oscillator is the switch's gate to body (below); its excess over vdd
  is the gate's ripple and a slow offset of the gate while x settles (next
  paragraph). main ff with every block as schematic (`signoff sim ...
  main --schematic --corner ff`, commit fb0c7e5): 1.905 V with 60 kohm,
  1.902 V with the feed cut to l = 20 (a local trial, not kept): 3 mV, for
  more common-mode loss; not worth it.
- Not chosen: the gate drive from a diode drop below vdd (F16's other
  idea): it lowers both Vgs and Vgb but takes 0.6-0.8 V of the gate drive
  at ss (cold), about two thirds of the overdrive: several times the Ron,
  where 0.1 V of lift costs 5-8%.

What the oscillator benches see (`signoff sim signoff/kumtank.toml BENCH
--corner C`, commit fb0c7e5, with the band, varactor and core drawn and
extracted; "before" is the figure in signoff/pending and the README's CI
table, and main ff rerun at commit 299d58e):

| bench, corner | worst terminal pair | where | before |
|---|---|---|---|
| tune ff | 1.9057 V | a band switch's gate to body (bit 1, code 2, vtune 0.9 V) | 1.956 V, a band switch's gate to source (code 1, vtune 0.9 V) |
| tune ss | 1.8298 V | the varactor's drain to gate (code 0, vtune 1.6 V) | 1.830 V |
| tune tt | 1.8186 V | the varactor's drain to gate (code 0, vtune 1.6 V) | 1.856 V |
| main ff | 1.9000 V | a band switch's gate to body (bit 2, code 4) | 1.9447 V, a band switch's gate to source |
| openpin ff | 1.9029 V | a band switch's gate to body (bit 0) | |
| openpin ss | 1.8232 V | the varactor's drain to gate | |

| figure | tt | ss | ff | before (README, tt/ss/ff) |
|---|---|---|---|---|
| tune f_lo_ghz | 2.1734 | 2.0548 | 2.3053 | 2.173 / 2.055 / 2.305 |
| tune f_hi_ghz | 2.6689 | 2.5546 | 2.7948 | 2.669 / 2.555 / 2.795 |
| tune overlap_min_pct | 39.686 | 38.784 | 38.885 | 39.9 / 38.9 / 39.3 |
| tune swing_min_vpk | 1.3548 | 1.3075 | 1.3762 | 1.359 / 1.311 / 1.381 |
| tune swing_max_vpk | 1.4403 | 1.3921 | 1.5026 | |
| tune var_vstress_v | 1.8186 | 1.8298 | 1.807 | 1.819 / 1.830 / 1.807 |
| openpin pin_v / swing_vpk / buf_vpk | | 0.0680 / 1.3534 / 0.4845 | 0.0271 / 1.4380 / 0.5548 | ss 0.068 / 1.354 / 0.485, ff 0.027 / 1.440 / 0.556 |
| main ff swing_vpk / buf_vpk / i_total_ma | | | 1.4197 / 0.5491 / 3.520 | |

In tune ff the on switches' largest Vgs over all 24 points is now 1.872 V
and their largest gate to body 1.906 V (both bit 1 at code 2, vtune
0.9 V): the gate sits at b (1.888 V) plus 7-11 mV of slow offset plus about
5 mV of 2 f0 ripple. Both the offset and part of the Vgs come from the x nodes not having
settled within the benches' 40 ns: the tank's common mode falls by about
0.16 V as the oscillation starts, x follows through the MIM and climbs back
with 160 kohm x some 200 fF (about 30 ns); in the last 10 ns an on cell's
x averages 0.045-0.061 V against its 0.099 V bias (tune ff, every on
cell at every point; main ff 0.045 V). Settled, the Vgs would be 40-55 mV
lower still. The gate to body is vdd plus the gate's
ripple by design and was about 1.90 V before the lift too (main ff, commit
299d58e: 1.903 V).

## Command and figures

`signoff sim signoff/kumtank.toml band_stress --corner tt` (then
`--corner ss` and `--corner ff`); each run takes about 3 s. The drive is a
differential sine at 2.44 GHz, 0.9 V peak a side, at every corner, with
common mode vdd/2 (ideal sources, bench only); the cm_ figures add a 0.15 V
common-mode ripple at 2 f0. The run starts from the DC operating point and
measures over the last 8 of 12 cycles, step T/400. Capacitances are
differential. Figures of the cell as it stands (7.334 um / W 37.8 unit, x
lifted when on), commit fb0c7e5: "drawn" is the extracted layout that the
benches simulate (build/merged after `make extract`), "schematic" adds
`--schematic`:

| figure | drawn tt | drawn ss | drawn ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|
| x_dc_off_v | 0.9 | 0.855 | 0.945 | 0.9 | 0.855 | 0.945 |
| x_dc_on_v | 0.09409 | 0.08891 | 0.09924 | 0.09452 | 0.08931 | 0.0997 |
| xb_dc_off_v | 0.9 | 0.855 | 0.945 | 0.9 | 0.855 | 0.945 |
| i_code0_ua | 13.47 | 11.96 | 15.51 | 13.5 | 11.99 | 15.55 |
| i_code7_ua | 25.53 | 22.67 | 29.4 | 25.59 | 22.72 | 29.47 |
| off_vgd_max_v | 1.589 | 1.556 | 1.622 | 1.646 | 1.608 | 1.685 |
| off_vgs_max_v | 1.591 | 1.558 | 1.625 | 1.649 | 1.611 | 1.689 |
| off_vds_max_v | 1.376 | 1.398 | 1.354 | 1.489 | 1.501 | 1.478 |
| off_vdb_max_v | 1.591 | 1.558 | 1.624 | 1.649 | 1.611 | 1.687 |
| off_vsb_max_v | 1.595 | 1.561 | 1.628 | 1.653 | 1.615 | 1.692 |
| on_vgd_max_v | 1.725 | 1.642 | 1.808 | 1.724 | 1.64 | 1.807 |
| on_vgs_max_v | 1.725 | 1.642 | 1.808 | 1.724 | 1.64 | 1.807 |
| on_vds_max_v | 0.03547 | 0.0385 | 0.03241 | 0.03357 | 0.03668 | 0.03042 |
| on_vdb_max_v | 0.1106 | 0.107 | 0.1142 | 0.1101 | 0.1065 | 0.1137 |
| on_vsb_max_v | 0.1106 | 0.107 | 0.1142 | 0.1101 | 0.1065 | 0.1137 |
| x_min_v | 0.07506 | 0.0684 | 0.08171 | 0.07644 | 0.06971 | 0.08317 |
| x_off_max_v | 1.595 | 1.561 | 1.628 | 1.653 | 1.615 | 1.692 |
| x_off_min_v | 0.2192 | 0.1635 | 0.2746 | 0.164 | 0.1131 | 0.2139 |
| vstress_band_v | 1.725 | 1.642 | 1.808 | 1.724 | 1.64 | 1.807 |
| cm_off_vgd_max_v | 1.6 | 1.568 | 1.633 | 1.656 | 1.619 | 1.694 |
| cm_off_vgs_max_v | 1.603 | 1.57 | 1.636 | 1.66 | 1.622 | 1.699 |
| cm_on_vgd_max_v | 1.738 | 1.655 | 1.823 | 1.731 | 1.648 | 1.816 |
| cm_on_vgs_max_v | 1.739 | 1.655 | 1.823 | 1.731 | 1.648 | 1.816 |
| cm_x_min_v | -0.03722 | -0.04419 | -0.03066 | -0.03896 | -0.04582 | -0.03254 |
| cm_x_off_max_v | 1.636 | 1.602 | 1.67 | 1.694 | 1.655 | 1.733 |
| c_cm_code0_ff | 324.7 | 355.5 | 292.5 | 225.2 | 255.2 | 193.9 |
| c_cm_code7_ff | 405.7 | 440.9 | 367.5 | 295.5 | 329.2 | 258.8 |
| c_code0_ff | 113.2 | 120.6 | 105.5 | 68.41 | 74.97 | 61.55 |
| c_code7_ff | 428.9 | 485 | 377.1 | 391.9 | 448.1 | 340 |
| c_lsb_ff | 61.27 | 69.29 | 53.87 | 55.99 | 64.01 | 48.57 |
| c_off_unit_ff | 16.17 | 17.23 | 15.07 | 9.773 | 10.71 | 8.793 |
| c_step_ff | 45.09 | 52.05 | 38.79 | 46.21 | 53.3 | 39.78 |
| on_off_ratio | 3.788 | 4.021 | 3.574 | 5.729 | 5.977 | 5.524 |
| q_on | 52.68 | 48.37 | 57.93 | 53.72 | 49.19 | 59.27 |
| q_code1 | 79.3 | 75.66 | 81.58 | 57.16 | 56.64 | 55.95 |
| q_off | 116.5 | 121.7 | 107.8 | 60.88 | 66.71 | 53.2 |
| weight_code1 | 1 | 1 | 1 | 1 | 1 | 1 |
| weight_code2 | 2 | 2 | 2 | 2 | 2 | 2 |
| weight_code4 | 4 | 4 | 4 | 4 | 4 | 4 |

Before the lift (commit 299d58e, drawn): x_dc_on_v 0.0073 / 0.0062 /
0.0083 V, on_vgs_max_v 1.811 / 1.723 / 1.898 V, cm_on_vgs_max_v 1.824 /
1.736 / 1.913 V, cm_x_min_v -0.122 / -0.125 / -0.120 V, q_on 55.87 / 52.10 /
60.62, q_code1 82.0 / 79.2 / 83.5, c_cm_code7_ff 417 / 453 / 378
(tt/ss/ff); every off-state figure and every capacitance but the common-mode
one is unchanged.

The largest terminal pair of the array alone is now the on switch's gate to
source, vdd - 0.1 V: 1.808 V at ff, 1.823 V with the assumed common-mode
ripple. With that ripple the lift also keeps an on cell's x within 31 mV
of vss (cm_x_min_v -0.031 V at ff, against -0.120 V), so its junctions stay
further from forward bias; and the array's common-mode C at code 7 is about
11 fF lower. Inside the oscillator see
the table under "The on-state lift".

## Open

- The 0.15 V common-mode ripple at 2 f0 is an assumed figure; main measures
  the tank's real common mode.
- The array's common-mode C at 2 f0 is 325-406 fF at tt, code 0 to 7
  (drawn): part of the source nodes' load (R5), measured through srcres
  (not rerun for the lift, which moved it by 11 fF at code 7).
- The oscillator benches measure before an on cell's x has settled (about
  30 ns after the tank's common mode falls at start-up): the stress they
  read on the band switches is 40-55 mV high on Vgs and 7-11 mV on Vgb
  (tune ff, commit fb0c7e5). Their decks are not the array's to change.
- Not run: mismatch of the array alone, the cross corners (fs/sf); for the
  lift, srcres, startup, pn, push, alc_step and the crossings.

## The cell's former comments (moved here, design review R26)

The cell's comments were cut to a few lines a device; what they held of
the sizes' history and arithmetic is kept here as it stood.

```
kumtank_band: three-bit binary band array of the Kumtank tank (tp/tn).
Code = 4 b2 + 2 b1 + b0; b = vdd switches a bit's capacitors in.
Per unit: tp - MIM - xp - nfet switch - xn - MIM - tn. Bit 0 is one unit,
bit 1 two, bit 2 four, as repeated instances (no m= on our own cells).

Bias of the x nodes (design review R4, R5). Only nfets touch x. Each x has
a res_high_po of about 160 kohm (>= 50 kohm at every corner) to its bit's
bias node xb<k>:
  b = 0: xb = vdd/2 from a res_high_po divider, so x swings about vdd/2
         (+- 0.84 of the tank swing): with 0.9 V peak a side at ff, x spans
         0.22-1.69 V; no junction forward-biases, no oxide sees 1.95 V.
  b = 1: a small nfet pulls xb down through a short res_high_po (l = 10)
         to a tap of the divider at about 0.053 vdd (0.095 V tt, 0.100 V
         ff); x then sits there through its own 160 kohm (a weak pull-down,
         so an on cell does not ground its MIM in common mode) and the
         switch sees Vgs = vdd - 0.1 V. The lift is margin against the
         tank's 2 f0 common-mode ripple, which x rides below its bias and
         the gate follows only in part (docs/failures.md F16): with x on
         vss, tune ff read 1.956 V gate to source; lifted, 1.872 V.
Switch gates are fed from b through about 60 kohm (see kumtank_band_bias);
each b pin is pulled down through about 0.93 Mohm, so an open pin reads 0
(design review R16).
Static current: vdd / 400 kohm per bit off, vdd / 211 kohm per bit on
(13.5 uA at code 0, 25.6 uA at code 7, tt; 29.5 uA at code 7, ff), plus
about 2 uA from each pin driven high, through its pull-down.
Figures (band_stress on this schematic, tt/ss/ff): step 46.2/53.3/39.8 fF,
Q on 53.7/49.2/59.3 at 2.44 GHz (57/53/62 with x on vss: the 0.1 V lift
costs Vgs, so Ron rises 5-8%); worst terminal pair 1.72/1.64/1.81 V.

Devices: sky130_fd_pr__nfet_01v8 (scale 1e-6: W, L in um),
sky130_fd_pr__cap_mim_m3_1 (c0 = top plate capm, c1 = bottom plate met3),
sky130_fd_pr__res_high_po_0p35 (third pin: substrate, on vss); res_high_po
body is about 0.93 kohm per um of length at tt (-9% ff, +13% ss).
One unit cell: about 56 fF differential when on, at tt.
MIM 7.334 um square: (7.334 + 0.15 dw)^2 x 2 fF/um^2 = 112 fF a side at tt
(ss +15%, ff -14%); the two sides in series give 56 fF differential on.
Scaled 1.4x (MIM area and switch width) from the first 6.175 um / 27 um
unit, whose 32.7 fF step left coverage_low missed at ff (2.418 GHz, tune
ff; docs/failures.md): the MIM's +-11.5% corners move f by +-5.5%, so the
band must span more than the 2.36-2.52 GHz the specification asks at tt.
Bottom plate (met3) on the tank node, which is low impedance and loaded
anyway; the top plate on x keeps x's parasitic low (off-state C).
Switch: W 37.8 (9 fingers of 4.2 um), 1.4x the first cut's 27 um with the
MIM, so Ron x C and the on Q (56 tt, 53 ss, 64 ff with the 27 um unit) stay.
A smaller switch lowers the off C, but W/C 0.48 of the first cut's W 22
trial gave Q 46 tt / 43 ss, too little margin over 40. Minimum L for the
least Ron x Coff. nf odd (9 fingers, 10 diffusion strips) puts five strips
on each of xp and xn, so the two x nodes carry equal junction capacitance
and the cell stays symmetric. Each strip 4.2 x 0.29 um:
ad = as = 5 x 4.2 x 0.29 = 6.09 um^2, pd = ps = 5 x 2 x (4.2 + 0.29) = 44.9 um.
x bias resistors: l = 160 um of 0.35 um high-po, about 160 kohm at tt and
147 kohm at ff (>= 50 kohm). Their loss, seen from the tank through the
MIM, sets the off cells' Q: l = 80 gave Q off 23 (a 32 kohm shunt on the
tank at code 0), l = 160 gives 49 (63 kohm beside the tank's 690 ohm Rp),
for +0.5 fF per off unit from the poly's own capacitance at the x end.
Bias of one bit: xb = vdd/2 when b = 0, about 0.053 vdd when b = 1.
Gate feed of the bit's switches through l = 60 um (about 60 kohm): with
some 100 fF of gate capacitance the gate floats at f0 and 2 f0 and follows
x's common mode, so a 2 f0 ripple on the tank's common mode (x dips below
its bias when on) adds only in part to the on switch's Vgs, and an on cell
puts less capacitance on the tank's common mode (R5). The part it follows
lifts the gate above vdd: gate to body 1.906 V in tune ff, the array's
largest pair once x is lifted. l = 20 took 3 mV off that (main ff): kept
at 60. DC: no current.
Pin pull-down (design review R16): an open band pin would float, and a
switch left half on (Ron near the cell's reactance) loads the tank; the
first cut's swing fell to 0.41 V at ss with a pin at 0.9 V. Four
res_high_po of l = 250 um in series, about 0.93 Mohm at tt (0.85 ff,
1.05 ss): a pin that leakage pulls towards 0.9 V through 10 Mohm sits
below 0.1 V, and a pin driven to vdd draws about 2 uA.
Divider of two equal res_high_po (l = 200 um, about 200 kohm each): the
ratio tracks over res corners, so xb = vdd/2 at every corner.
Pull-down for b = 1, through xrl (l = 10 um, about 10 kohm with its
contacts at tt): xb = vdd (xrl + Ron) / (xrt + xrl + Ron), less some 5%
for xrb (200 kohm) beside xrl + Ron: 0.095 V tt, 0.089 V ss, 0.100 V ff. xrl and xrt are
the same res_high_po, so the tap holds its ratio of vdd over res corners
and temperature; the nfet's Ron (about 1 kohm) is a tenth of the leg. The
lift costs the switch 0.1 V of Vgs: Q on 53.7/49.2/59.3 against 57/53/62
(tt/ss/ff) with xb on vss; l = 12 (0.11 V) gave 53.2/48.5/58.8, and l = 8
(0.08 V) 54.3/49.9/59.8 for 15 mV less margin. In series with the drain,
not at the divider's foot, so the b = 0 divider (xrt, xrb) is unchanged
and the nfet keeps its source and body on vss (full Vgs, no body effect).
Its Vds is at most vdd/2; it sees no tank swing (x's differential swing
cancels at xb).
```
