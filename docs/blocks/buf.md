# kumtank_buf: the output buffer, drawn

Files: `cells/kumtank_buf.sp` (the block; its sizes and their reasons),
`layout/kumtank_buf.tcl` (the layout, Magic Tcl), `benches/buf_drive.sp`
(bench `buf_drive`, the block alone). Ports:
`.subckt kumtank_buf tp tn outp outn ibias vdd vss`.

The block is a differential nfet source follower: each tank node is
AC-coupled through xcc (41 fF, 4.4 um) onto a gate that xcg (22 fF,
3.15 um) divides to vss, the gates are biased from vb (a res_high_po
divider decoupled by 0.5 pF) through 46 um of res_high_po, and a 1:6 nfet
mirror off the ibias diode sinks about 600 uA a side.

## Floorplan

![kumtank_buf](../layout_kumtank_buf.png)

46.0 x 35.6 um (1643 um^2 in signoff's LVS). y up, tp and outp on the left,
tn and outn on the right:

- **MIM columns** at x = +-19 um: xcc at the top with its top plate via4
  onto a met5 pad that reaches the top edge (the tp, tn ports); xcg under
  it. The gate node is xcc's bottom plate and xcg's top plate, joined by a
  met4 neck up from xcg's top plate and a bar under xcc to its
  bottom-plate strip. The script places both MIMs from their sizes: xcg
  1.4 um of met3 under xcc, and xcc moved out by 0.265 um (x = +-19.265),
  since at 4.4 over 3.15 um the neck would otherwise come within 0.5 um of
  xcc's top plate (at 4.6 over 3.9 it stood 0.51 um clear with no move).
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
- Extracted (C only): gp and gn carry the same wiring C to the digit (6.34 fF
  to vss, 2.27 to their tank node, 0.99 to their output, 0.90 to vdd, 0.11
  to vb); outp and outn 18.1 and 18.2 fF in all (to vss 11.34 / 11.65,
  ibias 2.71 / 2.50, vdd 3.46 / 3.46), and 1.90 fF between them; tp and tn
  0.88 fF each to vss.
- Not symmetric, on common-mode nets only: xcb (its bottom-plate strip at
  the bottom) and the divider (xrt left of the axis, xrb right).

## DRC, LVS and extraction

`signoff run signoff/kumtank_drawn.toml -j 2 -v --out /tmp/buf2/drawn`,
on branch buf2 at 63fafd3 (GDS from `make extract`): SIGNOFF PASS. drc:
kumtank_buf no violation (Magic's full rules and KLayout's deck as signoff
runs them); lvs: 24 devices and 7 ports match; pex: 109.6 fF of wiring
(111.4 at 724f7a6, with the larger MIMs); area 1643.3 um^2, unchanged;
every drawn row met (buf_out_vpk 0.486-0.538 V), and the core's planted
fault caught by LVS. The script's own Magic DRC (`KBU_DRC=1`) prints 0.

The extracted resistors: xrg 46.08 um, xrt 24.99, xrb 66.025 (schematic 46,
25, 66).

## Figures

Two cuts of the drawn block: the first, xcc 45 fF (4.6 um) and xcg 33 fF
(3.9 um), drawn at 724f7a6; and the present, xcc 41 fF (4.4 um) and xcg
22 fF (3.15 um), at 63fafd3 (the change is in "Failures met" below).

### The block alone (buf_drive, row buf_out_vpk)

1.4 V peak differential at 2.44 GHz into tp/tn, 100 fF MIM a side,
100 uA into ibias. `signoff sim signoff/kumtank_drawn.toml buf_drive
--corner tt,ss,ff --samples 0 -j 2 --out /tmp/buf2/bd_final` on branch
buf2 at 63fafd3 after `make extract` (drawn), and the same with
`--schematic` (`--out /tmp/buf2/bd_final_schem`). The first cut: the same
command (`--out /tmp/buf2/bd_before`) on branch buf2 at 9264d8f, which
reads as the runs of 724f7a6.

| figure | tt | ss | ff |
|---|---|---|---|
| out_vpk, drawn (V) | 0.522 | 0.486 | 0.538 |
| out_vpk, drawn, first cut (V) | 0.490 | 0.460 | 0.503 |
| gate_ratio, drawn / first cut | 0.498 / 0.462 | 0.506 / 0.469 | 0.486 / 0.452 |
| cin_ff a side, drawn / first cut | 22.8 / 26.5 | 25.8 / 30.0 | 20.2 / 23.4 |
| out_mean_v, drawn / first cut | 0.451 / 0.445 | 0.342 / 0.334 | 0.572 / 0.568 |
| i_ma (ibias included), drawn / first cut | 1.248 / 1.249 | 1.191 / 1.192 | 1.283 / 1.284 |
| out_vpk, schematic / first cut's schematic (V) | 0.575 / 0.534 | 0.531 / 0.498 | 0.597 / 0.551 |
| gate_ratio, schematic / first cut's schematic | 0.536 / 0.492 | 0.541 / 0.496 | 0.528 / 0.485 |
| cin_ff, schematic / first cut's schematic | 19.2 / 22.9 | 22.1 / 26.4 | 16.7 / 19.9 |

The drawn gate share and input C are back at the first cut's schematic
figures (0.49-0.50, 22.9 fF at tt). The schematic alone now reads higher
than the drawn block, by design: its sizes count on the gate node's
6.3 fF of drawn plate and wiring C, which a schematic does not carry.

The row: 0.42-0.56 V, held on the extracted netlist (its reasons and the
slips it catches are beside it in signoff/kumtank_drawn.toml); the drawn
cut meets it with 16% margin at ss and 4% at ff. The schematic's 0.575 and
0.597 V at tt and ff lie above 0.56, but once the layout exists the row
holds the extracted netlist only, so its bounds stay where they were.

### main with the drawn buffer

`signoff sim signoff/kumtank.toml main --corner C --samples 0 -j 2 --at
temp=-40,85 --at vdd=1.71,1.89 --out /tmp/buf2/main_C_x` for C = tt, ss, ff
and `signoff sim signoff/kumtank.toml main --corner tt,ss,ff --samples 0
-j 2 --out /tmp/buf2/main_c`, on branch buf2 at 63fafd3 after `make
extract` (core, varactor, band array and buffer extracted). The first cut:
`signoff sim signoff/kumtank.toml main --corner tt,ss,ff --samples 0 -j 2
--out /tmp/buf2/before_main_c` on a copy of branch buf2 at 9264d8f (`git
archive`) after `make extract`, which gives the figures of 724f7a6.

| figure | tt | ss | ff |
|---|---|---|---|
| buf_vpk (V), drawn / first cut | 0.5168 / 0.4859 | 0.4854 / 0.4586 | 0.5268 / 0.4941 |
| swing_vpk (V) | 1.4022 / 1.4015 | 1.3861 / 1.3852 | 1.4073 / 1.4064 |
| i_total_ma | 3.649 / 3.654 | 3.743 / 3.751 | 3.580 / 3.584 |
| f0_ghz | 2.3613 / 2.3591 | 2.2567 / 2.2545 | 2.4796 / 2.4774 |
| vstress_v | 1.8063 / 1.8063 | 1.7112 / 1.7112 | 1.9018 / 1.9018 |

buf_vpk at the crossings (V), drawn / first cut (the ss corner is -40 C,
1.71 V and the ff corner 85 C, 1.89 V, so each appears once):

| temp, vdd | tt | ss | ff |
|---|---|---|---|
| -40 C, 1.71 V | 0.4968 / 0.4672 | 0.4854 / 0.4586 | 0.4861 / 0.4542 |
| -40 C, 1.89 V | 0.5421 / 0.5087 | 0.5448 / 0.5145 | 0.5244 / 0.4896 |
| 85 C, 1.71 V | 0.4816 / 0.4535 | 0.4677 / 0.4409 | 0.4816 / 0.4521 |
| 85 C, 1.89 V | 0.5329 / 0.5011 | 0.5329 / 0.5031 | 0.5268 / 0.4941 |

function, function_tt, function_crossings, current, stress_main,
amplitude_steady, swing_crossings and stress_crossings are met at every
point. The smaller input C (3.7 fF a side less) gives back the 2 MHz of f0
that the first cut took.

Slow transistors with passives low (benches/crossings.sh's ss_plow corner
alone, in build/crossings/kumtank_crossings.toml as that script writes it:
`signoff sim build/crossings/kumtank_crossings.toml main --corner ss_plow
--samples 0 -j 2 --out /tmp/buf2/main_ss_plow`, on branch buf2 at 63fafd3;
the first cut the same with `--at temp=-40,85 --at vdd=1.71,1.89` on the
copy at 9264d8f):

| temp, vdd | buf_vpk (V), drawn / first cut | swing_vpk | f0_ghz |
|---|---|---|---|
| -40 C, 1.71 V (the corner) | 0.4313 / 0.4055 | 1.2275 / 1.2270 | 2.5079 / 2.5056 |
| -40 C, 1.89 V | 0.4896 / 0.4586 | 1.3171 / 1.3158 | 2.5092 / 2.5068 |
| 85 C, 1.71 V | 0.4292 / 0.4042 | 1.2900 / 1.2892 | 2.4762 / 2.4740 |
| 85 C, 1.89 V | 0.4829 / 0.4535 | 1.3610 / 1.3603 | 2.4785 / 2.4762 |

function is met there by 7% (first cut 1%).

## Open

- The input load is 22.8 fF a side at tt (budget 25 fF at tt); 25.8 at ss,
  where the MIMs are high (the first cut's schematic had 26.4 there).
- merge_fingers joins each side's six mirror units into one device, so a
  mismatch run of the merged netlist draws one mismatch for the six, not six.
- Not run with the drawn buffer: tune, startup, srcres, push, pn, model,
  openpin and mismatch, and main at the crossings other than ss_plow
  (benches/crossings.sh).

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
- **The drawn gates took 0.46 of the swing, not 0.49** (the first cut,
  724f7a6): buf_vpk in main 0.4859 / 0.4586 / 0.4941 V at tt / ss / ff
  against the schematic's 0.5296 / 0.4928 / 0.5443, and 0.4055 V at ss with
  passives low, 1% over function's 0.4 V; the input load 26.5 fF a side at
  tt, over the 25 fF budget. Cause: the drawn gate node's own C, 7.0 fF to
  vss (xcc's bottom plate to the substrate about 2.0, xcg's top plate
  outside its capm about 2.0, the gate line about 1.4, the follower's gate
  ring about 1.4, from extractions with the gate net cut into pieces),
  0.9 fF to vdd and 2.5 fF to its tank node, which the sizes, set on the
  schematic, did not allow for. Fix: the divider resized for the drawn
  node (63fafd3): xcg 33 -> 22 fF (3.9 -> 3.15 um) and xcc 45 -> 41 fF
  (4.6 -> 4.4 um); the drawn share 0.498 / 0.506 / 0.486, buf_vpk in main
  0.5168 / 0.4854 / 0.5268 V and 0.4313 V with passives low, the input load
  22.8 fF. xcg alone at 3.4 um (25 fF) restores the same share at 24.8 fF a
  side; trimming xcc with it takes 2 fF off that for the same output
  (buf_drive's decks from `signoff sim signoff/kumtank_drawn.toml buf_drive
  --corner tt,ss,ff --samples 0 -j 2` on branch buf2 at 9264d8f, rerun in
  plain ngspice with the MIM sizes changed, xcc 4.0-4.6 um against xcg
  2.8-3.9 um at tt, ss, ff, ss with passives low and ff with passives
  high; not a signoff run). The plates' own C fell with
  them (gate node 6.34 fF to vss, 2.27 to its tank node).
