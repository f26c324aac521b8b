# kumtank_band: the three-bit band array (first cut)

Files: `cells/kumtank_band.sp` (cells kumtank_band, kumtank_band_unit,
kumtank_band_bias), bench `benches/band_stress.sp`.

Ports: `.subckt kumtank_band tp tn b2 b1 b0 vdd vss`. Code = 4 b2 + 2 b1 + b0;
b = vdd switches the bit's capacitors in. Bit 0 is one unit, bit 1 two, bit 2
four. These are repeated instances of kumtank_band_unit (no m=).

**Drawn:** layout/kumtank_band.tcl (one row of mirrored unit cells with
dummies at the ends, met5 buses over the MIMs). Extracted figures of
band_stress (`signoff run signoff/kumtank_drawn.toml`): c_step_ff 45.1 /
52.1 / 38.8 fF, c_off_unit_ff 16.2 / 17.2 / 15.1 fF, q_on 55.9 / 51.9 /
60.8 (tt/ss/ff; the wiring's resistance is not extracted, so the drawn Q
reads high by an estimated 10%). Each pin now has a pull-down of about
0.93 Mohm (design review R16).

## What was sized, and why

| device | size | reason |
|---|---|---|
| unit MIM, each side | 7.334 x 7.334 um (112 fF at tt: (w + 0.15 um dw)^2 x 2 fF/um^2) | 56 fF differential per unit when on, a step (on less off) of 46 fF at tt. The first cut's 6.175 um unit (40 fF on, 32.7 fF step) left coverage_low missed at ff: the MIM's cap corners move f by about +-5.5%, so the band must span about 2.20-2.69 GHz at tt (docs/failures.md) |
| MIM orientation | bottom plate (met3, c1) on tp/tn, top plate (capm, c0) on x | keeps x's parasitic small, which lowers the off C. The kit model has no plate parasitic, so this is for layout |
| switch nfet_01v8 | W 37.8, L 0.15, nf 9 (4.2 um fingers) | scaled with the MIM (1.4x the first cut's W 27), so Ron x C and Q stay: Q on 57 tt / 53 ss / 62 ff (>= 40). With an odd nf each x gets 5 of the 10 diffusion strips, so the cell stays symmetric. A narrower switch (W/C of the first cut's W 22 trial) gave Q 46 tt / 43 ss, too little margin |
| x bias resistors (2 per unit) | res_high_po_0p35, l = 160 (about 160 kohm tt, 147 kohm ff) | >= 50 kohm. Their loss through the MIM sets the off cells' Q: in the first cut l = 80 gave Q off 23, l = 160 gave 49 |
| bias divider per bit | 2 x res_high_po l = 200 (about 200 kohm each) | xb = vdd/2 when b = 0, and the ratio tracks the res corners. Static current 13.5 uA at code 0 and 27 uA at code 7 (tt), 31 uA at ff |
| xb pull-down per bit | nfet W 1 L 0.15 | when b = 1, xb goes to about 0 and x sits near 7 mV through its 160 kohm (a weak pull-down, R5) |
| gate feed per bit | res_high_po l = 60 (about 60 kohm) from b to the switch gates | the gate floats at f0 and 2 f0 and follows x's common mode, so a 2 f0 common-mode ripple does not add to the on switch's Vgs. The feed also lightens the array's common-mode load (R5) |

Only nfets (the switch) touch x. No ideal element is used in the block.

## Command and figures

`signoff sim signoff/kumtank.toml band_stress --corner tt` (then
`--corner ss` and `--corner ff`); each run takes about 3 s. The drive is a
differential sine at 2.44 GHz, 0.9 V peak a side, at every corner, with
common mode vdd/2 (ideal sources, bench only); the cm_ figures add a 0.15 V
common-mode ripple at 2 f0. The run starts from the DC operating point and
measures over the last 8 of 12 cycles, step T/400. Capacitances are
differential. Figures of the cell as it stands (7.334 um / W 37.8 unit):

| figure | tt | ss | ff |
|---|---|---|---|
| x_dc_off_v | 0.9 | 0.855 | 0.945 |
| x_dc_on_v | 0.007313 | 0.0062 | 0.008349 |
| xb_dc_off_v | 0.9 | 0.855 | 0.945 |
| i_code0_ua | 13.5 | 11.99 | 15.55 |
| i_code7_ua | 26.9 | 23.89 | 30.97 |
| off_vgd_max_v | 1.646 | 1.608 | 1.685 |
| off_vgs_max_v | 1.649 | 1.611 | 1.689 |
| off_vds_max_v | 1.489 | 1.501 | 1.478 |
| off_vdb_max_v | 1.649 | 1.611 | 1.687 |
| off_vsb_max_v | 1.653 | 1.615 | 1.692 |
| on_vgd_max_v | 1.81 | 1.722 | 1.897 |
| on_vgs_max_v | 1.81 | 1.722 | 1.897 |
| on_vds_max_v | 0.03164 | 0.03403 | 0.02906 |
| on_vdb_max_v | 0.02202 | 0.02213 | 0.02175 |
| on_vsb_max_v | 0.02201 | 0.02213 | 0.02175 |
| x_min_v | -0.009712 | -0.01198 | -0.007417 |
| x_off_max_v | 1.653 | 1.615 | 1.692 |
| x_off_min_v | 0.164 | 0.1131 | 0.2139 |
| vstress_band_v | 1.81 | 1.722 | 1.897 |
| cm_off_vgd_max_v | 1.656 | 1.619 | 1.694 |
| cm_off_vgs_max_v | 1.66 | 1.622 | 1.699 |
| cm_on_vgd_max_v | 1.818 | 1.729 | 1.906 |
| cm_on_vgs_max_v | 1.818 | 1.729 | 1.906 |
| cm_x_min_v | -0.1244 | -0.127 | -0.1222 |
| cm_x_off_max_v | 1.694 | 1.655 | 1.733 |
| c_cm_code0_ff | 225.2 | 255.2 | 193.9 |
| c_cm_code7_ff | 307 | 341.1 | 269.6 |
| c_code0_ff | 68.41 | 74.97 | 61.55 |
| c_code7_ff | 391.9 | 448.1 | 340 |
| c_lsb_ff | 55.99 | 64.02 | 48.58 |
| c_off_unit_ff | 9.773 | 10.71 | 8.793 |
| c_step_ff | 46.22 | 53.31 | 39.78 |
| on_off_ratio | 5.729 | 5.977 | 5.524 |
| q_on | 57 | 53.01 | 62.04 |
| q_code1 | 58.92 | 59.09 | 57.1 |
| q_off | 60.88 | 66.71 | 53.2 |
| weight_code1 | 1 | 1 | 1 |
| weight_code2 | 2 | 2 | 2 |
| weight_code4 | 4 | 4 | 4 |

The largest terminal pair is the on switch's Vgs = vdd: 1.897 V at ff,
1.906 V with the common-mode ripple, below 1.95 V. Inside the oscillator,
main at ff gives 1.94 V at the code-4 on switch's drain and gate (the
stress_main row).

## Open

- The 0.15 V common-mode ripple at 2 f0 is an assumed figure; main measures
  the tank's real common mode.
- The array's common-mode C at 2 f0 is 225-307 fF at tt, code 0 to 7: part
  of the source nodes' load (R5), measured through srcres.
- Not run: mismatch of the array alone, the cross corners (fs/sf). Not drawn
  yet (pending: kumtank_band-layout).
