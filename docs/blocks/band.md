# kumtank_band: the three-bit band array (first cut)

Files: `cells/kumtank_band.sp` (cells kumtank_band, kumtank_band_unit,
kumtank_band_bias), bench `benches/band_stress.sp`.

Ports: `.subckt kumtank_band tp tn b2 b1 b0 vdd vss`. Code = 4 b2 + 2 b1 + b0;
b = vdd switches the bit's capacitors in. Bit 0 is one unit, bit 1 two, bit 2
four. These are repeated instances of kumtank_band_unit (no m=).

## What was sized, and why

| device | size | reason |
|---|---|---|
| unit MIM, each side | 6.175 x 6.175 um (80 fF at tt: (w + 0.15 um dw)^2 x 2 fF/um^2) | brief: about 40 fF differential per unit when on. ss +15%, ff -14% |
| MIM orientation | bottom plate (met3, c1) on tp/tn, top plate (capm, c0) on x | keeps x's parasitic small, which lowers the off C. The kit model has no plate parasitic, so this is for layout |
| switch nfet_01v8 | W 27, L 0.15, nf 9 (3 um fingers) | Ron about 29 ohm, giving Q on = 56 tt / 53 ss / 64 ff (>= 40 asked). With an odd nf each x gets 5 of the 10 diffusion strips, so the cell stays symmetric. W 22 was tried: off 6.3 fF, Q 46 tt / 43 ss, too little margin |
| x bias resistors (2 per unit) | res_high_po_0p35, l = 160 (about 160 kohm tt, 147 kohm ff) | >= 50 kohm asked. Their loss through the MIM sets the off cells' Q: l = 80 gave Q off 23 (a 32 kohm shunt on the tank at code 0), l = 160 gives 49. It costs +0.5 fF off C per unit |
| bias divider per bit | 2 x res_high_po l = 200 (about 200 kohm each) | xb = vdd/2 when b = 0, and the ratio tracks the res corners. Static current is 13.5 uA at code 0 and 27 uA at code 7 (tt), 31 uA at ff |
| xb pull-down per bit | nfet W 1 L 0.15 | when b = 1, xb goes to about 0 and x sits at 7 mV through its 160 kohm (a weak pull-down, R5) |
| gate feed per bit | res_high_po l = 60 (about 60 kohm) from b to the switch gates | The gate floats at f0 and 2 f0 and follows x's common mode. With a 0.15 V 2 f0 common-mode ripple, on Vgs at ff is 1.906 V. A 1-um (about 2 kohm) feed gave 1.914 V. The feed also lightens the array's common-mode load (R5) |

Only nfets (the switch) touch x. No ideal element is used in the block.

## Command and figures

`signoff sim signoff/kumtank.toml band_stress --corner tt` (then
`--corner ss` and `--corner ff`). Each run takes about 3 s and exits 0. The
drive is a differential sine at 2.44 GHz, 0.9 V peak a side, at every corner,
with common mode vdd/2. The run starts from the DC operating point and
measures over the last 8 of 12 cycles. Step T/400; halving it changed no
figure beyond the 4th digit.

| figure | tt | ss | ff |
|---|---|---|---|
| x_dc_off_v / xb_dc_off_v | 0.900 / 0.900 | 0.855 / 0.855 | 0.945 / 0.945 |
| x_dc_on_v | 0.0073 | 0.0062 | 0.0083 |
| i_code0_ua / i_code7_ua | 13.5 / 26.9 | 12.0 / 23.9 | 15.6 / 31.0 |
| off_vgd_max_v | 1.639 | 1.601 | 1.678 |
| off_vgs_max_v | 1.644 | 1.605 | 1.683 |
| off_vds_max_v | 1.478 | 1.490 | 1.467 |
| off_vdb_max_v | 1.642 | 1.604 | 1.680 |
| off_vsb_max_v | 1.647 | 1.609 | 1.687 |
| on_vgd_max_v = on_vgs_max_v | 1.810 | 1.722 | 1.897 |
| on_vds_max_v | 0.032 | 0.034 | 0.028 |
| on_vdb_max_v / on_vsb_max_v | 0.022 | 0.022 | 0.021 |
| x_min_v (any x, any code) | -0.0098 | -0.0119 | -0.0068 |
| x_off_min_v .. x_off_max_v | 0.169 .. 1.647 | 0.118 .. 1.609 | 0.219 .. 1.687 |
| vstress_band_v (largest of the above) | 1.810 | 1.722 | 1.897 |
| cm_on_vgs_max_v (0.15 V ripple at 2 f0) | 1.818 | 1.730 | 1.906 |
| cm_off_vgs_max_v | 1.654 | 1.616 | 1.693 |
| cm_x_min_v | -0.123 | -0.126 | -0.121 |
| c_code0_ff / c_code7_ff (differential) | 50.8 / 279.9 | 56.0 / 321.6 | 45.4 / 241.7 |
| c_lsb_ff (a unit on, C7 / 7) | 39.99 | 45.94 | 34.53 |
| c_off_unit_ff (C0 / 7) | 7.26 | 8.01 | 6.49 |
| c_step_ff ((C7 - C0) / 7) | 32.73 | 37.93 | 28.04 |
| q_on (code 7) | 56.4 | 53.1 | 64.3 |
| q_off (code 0) | 49.0 | 55.2 | 41.7 |
| weight_code1/2/4 | 1.00 / 2.00 / 4.00 | same | same |
| c_cm_code0_ff / c_cm_code7_ff (tp+tn to ground, 2 f0) | 169 / 227 | 193 / 254 | 145 / 198 |

The largest terminal pair is the on switch's Vgs = vdd: 1.897 V at ff,
1.906 V with the common-mode ripple. Both are below 1.95 V. No junction
forward-biases by more than 12 mV (126 mV with the ripple).

## Open

- LSB meaning. The unit is sized for 40 fF *on* (as the brief says). The
  tuning step per LSB, on minus off, is 32.7 fF at tt. If the frequency plan's
  "7 LSB + delta-C = 0.36 pF" means the step, the MIM grows to about 6.9 um a
  side (about 96 fF a side). For the lead to settle with tune's coverage and
  overlap figures.
- The 0.15 V common-mode ripple at 2 f0 is a guess. Replace it with the figure
  main measures on the tank's common mode.
- The array's common-mode C at 2 f0 is 170-230 fF at tt, code 0 to 7. It is
  part of R5's source-node load, for srcres.
- Not run: mismatch, the cross corners (fs/sf), vtune, and the array inside
  the oscillator (main, tune, srcres). Not drawn yet (layout, issue 2).
