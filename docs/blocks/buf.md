# kumtank_buf: the output buffer, drawn

Files: `cells/kumtank_buf.sp` (the block; its sizes and their reasons),
`layout/kumtank_buf.tcl` (the layout, Magic Tcl), `benches/buf_drive.sp`
(bench `buf_drive`, the block alone). Ports:
`.subckt kumtank_buf tp tn outp outn ibias vdd vss`.

The block is a differential nfet source follower: each tank node is
AC-coupled through xcc (45 fF) onto a gate that xcg (33 fF) divides to vss,
the gates are biased from vb (a res_high_po divider decoupled by 0.5 pF)
through 46 um of res_high_po, and a 1:6 nfet mirror off the ibias diode
sinks about 600 uA a side.

## Floorplan

![kumtank_buf](../layout_kumtank_buf.png)

46.0 x 35.6 um (1643 um^2 in signoff's LVS). y up, tp and outp on the left,
tn and outn on the right:

- **MIM columns** at x = +-19 um: xcc at the top with its top plate via4
  onto a met5 pad that reaches the top edge (the tp, tn ports); xcg under
  it. The gate node is xcc's bottom plate and xcg's top plate, joined by a
  met4 neck.
- **Followers** (20/0.15 in 4 fingers of 5 um) just under xcg, so that the
  gate line (met2, 13 um) stays short; a met1 ring joins the generator's
  alternating gate pads. Drains on a met2 bar down to the vdd line, sources
  on a met2 bar out to the output riser (met2) on the block's edge. A
  substrate tap beside each, on the vss riser (met3) that runs down each
  edge from xcg's bottom plate to the mirror row's tap.
- **Gate resistors** (snakes of 4 x 12.4 um) between the gate lines and the
  centre, terminals at their bottom: the gate end to the gate line, the vb
  end up a via stack to met4.
- **Centre**: xcb (15.8 um) at the top, its bottom plate run out into the
  vss line (met3) across the block, its top plate reaching both gate
  resistors' vb stacks by met4 tabs, one a side. Under it the vdd line
  (met3) and the vb line (met1), then the divider xrt (6 x 4.75 um) and xrb
  (14 x 4.805 um), terminals at their top.
- **Mirror row** at the bottom, one nfet 8/0.5 unit (2 fingers) a slot at a
  3 um pitch: `dummy p n p n p n D n p n p n p dummy`. D is the ibias diode
  xmd; p the six units on outp, n the six on outn. Gates on one met1 bar
  (ibias, the port); each drain via1 onto the outp line (met2, upper) or the
  outn line (met2, lower) that run through the row; sources down to the
  row's p-tap (vss). The dummies' gate, drain and source sit on the tap, and
  LVS drops them.

Ports are labels on metal in the top cell: tp tn (met5), outp outn (met2),
vdd vss (met3), ibias (met1). Inner labels gp gn (met2) and vb (met1) keep
the schematic's names in the extraction (benches/stress_saves.inc saves
v(xdut.xbuf.gp), v(xdut.xbuf.gn)).

## What is symmetric

- The p and n sides are one procedure drawn twice, with x -> -x and each
  generator cell flipped: xcc, xcg, the gate resistors, the followers, the
  gate lines, the wires from tp/tn to the gates and from the followers to
  the output risers are mirror images about x = 0.
- The mirror row: p at slots +-2, +-4, +-6 and n at +-1, +-3, +-5 (common
  centroid, both at x = 0), interdigitated, the diode in the middle, a dummy
  at each end. The outp and outn lines have the same length (41.5 um); the
  outp line runs 0.9 um above the row's centre and the outn line 0.9 um
  below it, so their risers differ by 1.8 um.
- Extracted (C only): gp and gn carry the same wiring C to the digit (7.01 fF
  to vss, 2.48 to their tank node, 1.00 to their output, 0.91 to vdd, 0.11
  to vb); outp and outn 18.1 and 18.2 fF in all (to vss 11.35 / 11.66,
  ibias 2.71 / 2.50, vdd 3.46 / 3.46), and 1.90 fF between them; tp and tn
  0.88 fF each to vss.
- Not symmetric, on common-mode nets only: xcb (its bottom-plate strip at
  the bottom) and the divider (xrt left of the axis, xrb right).

## DRC, LVS and extraction

`signoff run signoff/kumtank_drawn.toml -j 2 -v --out /tmp/buf/signoff_drawn`,
on branch buf at 724f7a6 (GDS from `make extract`): SIGNOFF PASS. drc:
kumtank_buf no violation (Magic's full rules and KLayout's deck as signoff
runs them); lvs: 24 devices and 7 ports match; pex: 111.4 fF of wiring;
every drawn row met, and the core's planted fault caught by LVS. The
script's own Magic DRC (`KBU_DRC=1`) prints 0.

The extracted resistors: xrg 46.08 um, xrt 24.99, xrb 66.025 (schematic 46,
25, 66).

## Figures

### The block alone (buf_drive, row buf_out_vpk)

1.4 V peak differential at 2.44 GHz into tp/tn, 100 fF MIM a side,
100 uA into ibias. Drawn: the run above (724f7a6). Schematic: `signoff sim
signoff/kumtank_drawn.toml buf_drive --corner tt,ss,ff --schematic -j 2
--out /tmp/buf/bd_schem` on branch buf at 724f7a6.

| figure | tt | ss | ff |
|---|---|---|---|
| out_vpk, drawn (V) | 0.490 | 0.460 | 0.503 |
| out_vpk, schematic (V) | 0.534 | 0.498 | 0.551 |
| gate_ratio, drawn / schematic | 0.462 / 0.492 | 0.469 / 0.496 | 0.452 / 0.485 |
| cin_ff a side, drawn / schematic | 26.5 / 22.9 | 30.0 / 26.4 | 23.4 / 19.9 |
| out_mean_v, drawn | 0.445 | 0.334 | 0.568 |
| i_ma (ibias included), drawn / schematic | 1.249 / 1.242 | 1.192 / 1.178 | 1.284 / 1.281 |

The row: 0.42-0.56 V (its reasons and the slips it catches are beside it
in signoff/kumtank_drawn.toml).

### main with the drawn buffer

`signoff sim signoff/kumtank.toml main --corner C --samples 0 -j 2 --out
/tmp/buf/main_C` for C = tt, ss, ff, on branch buf at 724f7a6 after `make
extract` (core, varactor, band array and buffer extracted). The schematic
buffer: `signoff sim signoff/kumtank.toml main --corner tt,ss,ff --samples
0 -j 2 --out /tmp/buf/main_schem` on branch buf at 8591232.

| figure | tt | ss | ff |
|---|---|---|---|
| buf_vpk (V), drawn / schematic | 0.4859 / 0.5296 | 0.4586 / 0.4928 | 0.4941 / 0.5443 |
| swing_vpk (V) | 1.4015 / 1.4017 | 1.3852 / 1.3854 | 1.4064 / 1.4069 |
| i_total_ma | 3.654 / 3.644 | 3.751 / 3.726 | 3.584 / 3.584 |
| f0_ghz | 2.3591 / 2.3612 | 2.2545 / 2.2564 | 2.4774 / 2.4798 |
| vstress_v | 1.8063 / 1.8063 | 1.7112 / 1.7112 | 1.9018 / 1.9018 |
| buf_vpk at the corner's worst temp/vdd point (V) | 0.4535 / 0.4933 (85 C, 1.71 V) | 0.4409 / 0.4764 (85 C, 1.71 V) | 0.4521 / 0.4951 (85 C, 1.71 V) |

function, function_tt, function_crossings, current and stress_main are met
at every point. The buffer's larger input C (about 3.6 fF a side) lowers f0
by about 2 MHz.

Slow transistors with passives low (benches/crossings.sh's ss_plow corner,
that corner alone: `signoff sim CONFIG main --corner ss_plow --samples 0
-j 2`, on branch buf at 724f7a6): buf_vpk 0.4055 V (the datasheet's
schematic figure there is 0.440), 0.4042 at 85 C / 1.71 V. Met, by 1%.

## Open

- **The gates' share of the swing.** The drawn gate node carries 7.0 fF to
  vss (xcc's bottom plate to the substrate about 2.0, xcg's top plate
  outside its capm about 2.0, the gate line about 1.4 and the follower's
  gate ring about 1.4, from extractions with the gate net cut into pieces)
  and 0.9 fF to vdd, against xcg's 33 fF: the gate ratio falls from 0.49 to
  0.46 and the output by 8% (the outputs' 18 fF of wiring take about 2% of
  that). The sizes are frozen in this cut. A smaller xcg gives it back:
  buf_drive on the drawn netlist with xcg at 3.4 um (about 25 fF) in place
  of 3.9 reads 0.521 / 0.485 / 0.537 V and a gate ratio of 0.497 / 0.505 /
  0.486 at tt / ss / ff, cin 24.8 fF at tt (plain ngspice on copies of the
  run folders above with the two xcg lines changed; not a signoff run).
- The input load, 26.5 fF a side at tt, is over the architecture's 25 fF
  budget (the schematic's is 22.9 at tt and 26.4 at ss).
- merge_fingers joins each side's six mirror units into one device, so a
  mismatch run of the merged netlist draws one mismatch for the six, not six.
- Not run with the drawn buffer: tune, startup, srcres, push, pn, model and
  mismatch.

## Failures met

- **xrb failed LVS at 68.265 um (schematic 66).** Redrawn with 14 short
  segments (to take 3.5 um off the block's height), the snake came out
  longer than the 3.5 um correction allows for: Magic's extracted length
  fell short of nx x segment by 1.245 um, not 3.5, at 4.965 um segments.
  Fix: a correction per snake, measured (xrb 1.25 um): xrb extracts 66.025.
- **The first floorplan put 8.1 fF on each gate** (followers under the vss
  and vdd lines, a 25 um gate line): buf_vpk 0.483 V at tt in main against
  the schematic's 0.530 (`signoff sim signoff/kumtank.toml main --corner
  tt,ss,ff --samples 0 -j 2`, before 724f7a6). Fix: the followers moved up
  under xcg, the gate line 13 um, its drain line down past the vss line on
  met2: 7.0 fF.
- **187 Magic DRC errors in the first draw**: via1 pads exactly as wide as
  their met1 (no enclosure in either direction), a tap procedure that lost
  its corners when given them right to left, and a dummy's gate bar 0.05 um
  short of its strip. Fixed in the script; 0 since.
