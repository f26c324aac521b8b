# kumtank_var: the tuning varactor, its biases and the tune line's filter

Files: `cells/kumtank_var.sp` (the block), `layout/kumtank_var.tcl` (its
drawing, `docs/layout_kumtank_var.png`), `benches/var_cv.sp` (bench
`var_cv`), `benches/vtune_drv.sp` (bench `vtune_drv`), the figure
`vtune_ripple_mv` of `benches/oscmeas.py main`, `benches/well_start.sp`
(bench `well_start`, row `well_settle`: the well from power-up), and the
fault `tests/faults/vtune_mim.patch`. Ports: `.subckt kumtank_var tp tn vtune
ibias vdd vss`. ibias is the macro's nfet mirror reference node (the gate of
the buffer's diode-connected 8/0.5 nfet xmd, which sinks the 100 uA ibias
input).

## What it is

Per side (tp and tn): a coupling MIM from the tank node to a gate node, four
inversion-mode pfet_01v8 units (gate on that node, source and drain on vtune,
n-well on the internal node nw), and about 1.2 kohm of res_high_po from the
gate to vss. The varactors' common node vtune (the pin) is shunted to vss by
six MIMs. The well bias nw is the Vgs of a long nfet diode fed from an ibias
copy, filtered by 12 Mohm and 21.8 pF to vss; a start path (a comparator
of nw against nwr and a charger) brings nw to its value within about 0.6 us
of power-up and is off in steady state.

| item | size | reason |
|---|---|---|
| coupling MIM | 2 x cap_mim_m3_1 10x10 a side, 412 fF | with the pfet size it sets the gate's share of the swing (stress) |
| varactor | 4 x pfet_01v8 W 30 (nf 6) L 1 a side, W 120 | gate share about 0.7 at vtune 0.2, 0.3 at 1.6; L 1 at the same W L as the first cut's 240/0.5 gives less overlap C: more delta-C, less fixed C |
| gate bias | res_high_po_1p41 l=4 (about 1.2 kohm) from each gate to vss | R12: far below 1/(2 pi 1 MHz Cgate) (about 120 kohm), pole near 100 MHz, so 4kTR is white at 1 MHz; R14: settles in about 2 ns; vss: no shared bias node whose noise would add coherently on both gates |
| vtune filter | 6 x cap_mim_m3_1 30x30 from vtune to vss, 10.9 pF (9.7 at cap low, 12.2 at cap high); bottom plates (met3) on vtune | R22, R29: holds the 2 f0 charge that the varactors' sources and drains pump into vtune inside the macro, so the pin carries 3-4 mV pk of it instead of 38-93 and f0 no longer depends on the driver's impedance at 2 f0; no series R (its 4kTR would be white up to the pole) |
| well reference | 8 x nfet 8/0.5 in series (gates on ibias, about 10 uA), pfet mirror 8/2 1:1 from vdd, into xmw, a diode-connected nfet 1/4 to vss | R17: no vdd in it; F19: nwr is xmw's Vgs at 10 uA, no poly in it, about 1.19 V at tt, ss and ff alike (near the zero-TC point); the stack is xmd's unit, so it mirrors without a new reference |
| well filter | 40 x res_high_po_0p35 l=270 (12.0 Mohm, four rows of ten snakes), 12 x cap_mim_m3_1 30x30 (21.8 pF) to vss over them | R29, the well's FM share: above the pole (0.6 kHz) the well carries the filter R's 4kT/(R w^2 C^2), so R C^2 sets the group; 165 times the first cut's 3 Mohm / 3.1 pF; decoupled to vss, not vdd (R17) |
| well start path | tail 8 x nfet 8/0.5 in series on ibias (about 10 uA); pair xsa (nfet 5 x 6/4, gate nwr) and xsb (6 x 6/4, gate nw); pfet mirror xsy/xsx 32/1; diode xsd pfet 4/1 on sx; charger xsc pfet 16/1 from vdd to nw | R28's pattern: nw charged at up to 40 uA while it sits more than about 5 mV under nwr (the 6:5 pair's built-in offset), so it comes within 1% in 0.53-0.62 us instead of 0.9-1.2 ms; off at the DC point (section below) |

The block draws about 30 uA from vdd (ivdd_ua 30.8 tt, 31.5 ss, 30.1 ff;
20.5 before the start path, whose tail takes the rest). Every MOS has
ad/as/pd/ps (varactor: 5 um fingers, 0.29 um diffusions; mirror devices as
xmd; start path: 0.29 um strips, the gate edges left out of the
perimeters). Drawn, it is about 113 x 238 um: the vtune filter's six MIMs
(3 x 2) above the array, the well filter's twelve MIMs (3 x 4) over its
forty snakes below it, the mirror row, and the start path's row at the
bottom.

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

**Settling at power-up.** With the filter alone the well's tau is about
12.0 Mohm x (21.8 pF + 1.2 pF of wiring) = 0.28 ms at tt, against about
10 us before the 12 Mohm filter; the start path (next section) now charges
it.

**Drawn** (`signoff run signoff/kumtank_drawn.toml -j 1` on the tree at
74277cb plus this page: SIGNOFF PASS; DRC (KLayout and Magic), LVS and pex
pass for the three drawn blocks): var_delta_c on Magic's own netlist 73.27
tt, 82.13 ss, 63.38 ff fF (window 50-125); kumtank_var.area_um2 25154
(113 x 222.6 um; 109.1 x 63.7 = 6950 on the cells of 8591232, from its GDS), wiring 1997 fF.

## The n-well's start path

**Why.** At power-up the well filter's C is empty, and the S/D junctions
on vtune leave nw at 0.1-0.5 V (drawn, tt: about 0.5 V 50 ns after the ramp's
start). The filter alone then brings nw within 1% of its DC value in 1.08
ms at tt, 1.24 ms at ss and 0.89 ms at ff (scratch: kumtank_var of
cde19e6 alone, schematic, from the same ramp of supply and ibias as
startup, vtune 0.9 V through 1 kohm, 3 ms). While nw is low the C-V, so
f0, is off: 300 ns after the ramp, with nw 0.52 V under its value, f0 read
22.7 MHz under its DC-point value at tt (scratch: the well_start deck to
300 ns on a first cut of this start path, schematic). A radio that
duty-cycles its LO, or a band calibration right after power-up, would
wait milliseconds.

**What.** The pattern of R28 (the amplitude loop's set point): a
comparator of the filtered node (nw) against the unfiltered one (nwr)
switches on a low-impedance charger while they differ by more than a few
mV, and is off in steady state.

| device | size | role |
|---|---|---|
| xst1..xst8 | 8 x nfet 8/0.5 in series, gates on ibias | the pair's tail, about 10 uA (xmb's copy) |
| xsa | nfet W 30 (5 fingers of 6) L 4, gate nwr | the reference side |
| xsb | nfet W 36 (6 fingers of 6) L 4, gate nw | the well side: 6:5 against xsa |
| xsy, xsx | pfet 32/1 (4 fingers of 8), xsy a diode on xsb's drain sy | return xsb's current to sx |
| xsd | pfet 4/1, a diode on sx | takes xsa's current beyond xsx's |
| xsc | pfet 16/1 (4 fingers of xsd), vdd to nw | the charger: 4 times xsd's current |

While nw sits far under nwr, xsb is off and xsa carries the whole tail,
which xsd takes: the charger sources 40 uA (41.4-42.7 at tt/ss/ff, block
alone) and charges the 23 pF in about 0.5 us. Within about 100 mV of nwr
xsb takes its share, xsx returns it to sx, and the charger's current falls
with xsd's. With equal currents, a 6:5 pair in weak to moderate inversion
has nw nUt ln(6/5) under nwr: the charger stops there, about 5 mV under
nwr (Δ below), and the filter closes the rest with its 0.26 ms. At nw =
nwr xsa carries 5/11 of the tail and xsx offers 6/11, so sx sits within
0.1 V of vdd and the charger is off.

Charging only: nwr is a diode's Vgs from ibias, which a supply step does
not move, so after power-up nw only ever needs raising. The S/D junctions
lift nw above nwr at vtune 1.6 (up to 207 mV at ff, drawn, var_cv
nw_nwr_max_mv), and a two-sided path would pull against them; the one-
sided path leaves them alone.

The pfet mirror runs in weak inversion (32/1, Vsg about 1.1 V at ss
1.71 V, -40 C), so that sy stays 0.11 V over the tail node ct at ss and
xsb stays saturated; L 4 for the pair (gate area 120 and 144 um2) for its
matching and its output resistance, which sets how far past Δ nw sits
while the charger still carries the 100-200 nA that the snakes' own
capacitance and nwr's settling ask for in the last part of the run.

**The offset Δ and its spread** (scratch: kumtank_var alone, schematic,
MC_MM_SWITCH=1, 30 seeds a corner; a DC current out of nw through the
12 Mohm finds nwr - nw where the charger delivers 1 nA):

| corner | mean | sigma | least of 30 | largest of 30 |
|---|---|---|---|---|
| tt | 6.54 mV | 1.16 | 4.78 | 8.67 |
| ss (-40 C, 1.71 V) | 4.61 | 1.37 | 2.30 | 7.06 |
| ff (85 C, 1.89 V) | 7.31 | 1.07 | 5.65 | 9.21 |
| ff, -40 C, 1.89 V | 5.61 | 1.21 | 3.76 | 7.82 |

Δ follows the temperature (nUt). It has to stay above the well's leakage
droop (nwr - nw at the DC point, var_cv nw_nwr_min_mv), or the charger
would hold nw up in steady state and put the pair's noise on it; and under
the 1% band (12 mV) for the row. The droop depends on the netlist's
junction model: on the merged netlist that the macro's benches simulate it
is 0.04 mV at tt and ss and 1.44 mV at ff (85 C); on Magic's own netlist
(the drawn configuration, one device a finger) 1.01 / 1.07 / 2.62 mV at
tt / ss / ff, at vtune 0.2. Over that droop the mean Δ stands 4.8 / 2.6 /
4.4 sigma at tt / ss / ff (3.3 sigma at ss on the merged netlist).

**Steady state: leakage and noise.** At the DC point the charger's gate
drive vdd - sx is at most 0.09 / 0.14 / 0.10 V at tt / ss / ff over vtune
0.2-1.6 V (drawn, merged; var_cv chg_vsg_max_v; 0.10 / 0.21 / 0.11 on
Magic's own netlist), against |Vtp| of about 0.9 V: the
charger leaks 0.09 fA at tt and 45 fA at ff (block alone, schematic), a few
hundred nV through 12 Mohm (0.5 uV at ff); its shot noise is 5 orders under the
filter R's. The well's DC value does not move: nw - nwr at the DC point is
-0.04 mV at tt and ss and -1.44 mV at ff, 85 C (var_cv nw_nwr_min_mv; the
well's own leakage through 12 Mohm, as before). The noise the start path
adds comes through xsb's gate (about 1 pF on nw): the tail node ct follows
nwr through xsa, so about half of nwr's noise (xmw, the ibias diode, the
mirror) reaches nw by about 1 pF / 23 pF around the filter. .noise of nw
at the DC point (scratch: kumtank_var alone, schematic, vtune 0.9; cells
of cde19e6 -> this cell), nV/rtHz:

| | tt | ss | ff |
|---|---|---|---|
| 100 kHz | 3.32 -> 3.51 (+0.5 dB) | 2.60 -> 2.67 (+0.2 dB) | 4.19 -> 4.42 (+0.5 dB) |
| 1 MHz | 0.53 -> 1.16 (+6.8 dB) | 0.43 -> 0.89 (+6.3 dB) | 0.63 -> 1.38 (+6.8 dB) |

At 100 kHz the filter R's own noise still dominates; at 1 MHz the
reference's, around the filter, does. pn's well line at tt (below) keeps
its share at both offsets.

**Figures** (`signoff sim signoff/kumtank.toml well_start --corner
tt,ss,ff --samples 0 -j 2` on branch var2 at 3b39c34, the drawn var; before:
the filter alone, scratch as above):

| figure | tt | ss | ff |
|---|---|---|---|
| nw_dc_v | 1.1990 | 1.1947 | 1.1890 |
| nwr_dc_v | 1.1990 | 1.1947 | 1.1904 |
| nw_settle_us (row well_settle: at most 1) | 0.533 | 0.622 | 0.559 |
| before (filter alone), to 1% | 1080 | 1240 | 890 |
| nw_end_err_mv (at 1 us) | -10.79 | -5.66 | -10.21 |
| nw_over_mv (the highest point less DC) | -9.86 | -4.88 | -10.21 |
| f_end_ghz (last 10 ns of the 1 us) | 2.3575 | 2.2525 | 2.4768 |
| f_dc_ghz (the DC point, main's kick) | 2.3576 | 2.2525 | 2.4767 |
| f_err_mhz | -0.070 | +0.032 | +0.106 |

(kumtank_var alone, schematic, the same ramp, scratch: 0.64 / 0.70 / 0.72
us; 12 mismatch seeds a corner, 1.2 us: tt 0.61-0.68, ss 0.67-0.74 us; ff
0.66-0.80 us for 10 seeds, while 2 had not come within 1% by 1.2 us (end
error to -12.3 mV, the upper tail of Δ at 85 C); no overshoot in any.) No corner
overshoots; at 1 us nw sits 6-11 mV under its DC value (Δ plus nwr's own
settling, which the snakes' capacitance slows to a few us), and the filter
closes that with 0.26 ms; f0 is then within 0.11 MHz of its DC-point value.

**The bench.** well_start (benches/well_start.sp) runs startup's supply
and ibias ramp, mid-band, vtune 0.9 V through 1 kohm, for 1 us (3.2 min
at tt), and reads nw through a 10 ns RC copy, since the tank puts about
2 mV pp at 2 f0 on nw (and 1.1 mV pp on nwr). The core is started by a
1 ns current pulse after the ramp, not startup's seeded noise, whose
breakpoints every 9.7 ps doubled the run's time; the core's own start is
startup's row. nw_settle_us is printed only if nw is inside 1% at the end,
entered at least 150 ns before it and never rose above DC + 1%. Over a run
this long, with reltol 1e-4, the 2 f0 current in the well filter's MIM
leaves a numerical drift of nw: 0.12 mV in 190 ns from the DC point in
oscillation (about 14 nA's worth; 0.017 mV at reltol 1e-5; scratch, copies
of the deck's run folder), which the start path makes up at the end of the
run. Whether the start path is off in steady state is therefore read at
the DC point by var_cv (nw_nwr_min_mv, nw_nwr_max_mv, chg_vsg_max_v), not
at the end of this run.

**The rest of the macro** (on branch var2 at 3b39c34, drawn var; `signoff
sim signoff/kumtank.toml BENCH --corner tt,ss,ff --samples 0 -j 2`, main
also with `--at temp=-40,85 --at vdd=1.71,1.89`; before: the tables above,
cells of 74277cb):

| figure | tt | ss | ff | before tt / ss / ff |
|---|---|---|---|---|
| main f0_ghz | 2.3585 | 2.2532 | 2.4778 | 2.3584 / 2.2529 / 2.4780 |
| main swing_vpk | 1.3946 | 1.3800 | 1.4019 | |
| main i_total_ma (at most 5) | 3.646 | 3.738 | 3.583 | |
| main vstress_v (at most 1.95) | 1.810 | 1.715 | 1.904 | |
| main vtune_ripple_mv (at most 10) | 4.07 | 4.33 | 2.80 | 4.11 / 4.38 / 2.84 |
| main at the crossings: swing / buf / vstress / env_ripple | 1.233-1.504 V / 0.468-0.545 V / at most 1.910 V / at most 0.71% | | | |
| startup t90_ns (at most 100) | 33.4 | 38.4 | 29.0 | 31.1 / 37.1 / 27.3 |
| startup f_final_ghz | 2.3398 | 2.2332 | 2.4648 | 2.3341 / 2.2261 / 2.4634 |
| push pushing_mhz_v | 10.44 | 10.11 | 7.38 | 10.46 / 10.14 / 7.37 |
| vtune_drv df_mhz (at most 1) | 0.607 | 0.343 | 0.614 | 0.607 / 0.338 / 0.607 |
| tune f_lo_ghz / f_hi_ghz | 2.1735 / 2.6663 | 2.0552 / 2.5467 | 2.3049 / 2.7950 | 2.1734 / 2.6662, 2.0549 / 2.5463, 2.3051 / 2.7954 |
| tune overlap_min_pct | 39.06 | 37.10 | 39.44 | 39.06 / 37.10 / 39.44 |
| tune var_vstress_v (at most 1.95) | 1.822 | 1.841 | 1.883 | 1.822 / 1.841 / 1.807 |
| var_cv delta_c_ff | 73.09 | 82.12 | 63.11 | 73.09 / 82.12 / 63.11 |
| var_cv vcentre_v | 0.900 | 1.004 | 0.813 | 0.900 / 1.004 / 0.813 |

startup's final frequency moves towards main's (by 5.7 MHz at tt): the
start path has raised nw by some 0.4 V by 150 ns. tune's var_vstress_v at
ff is no varactor's: benches/oscmeas.py takes every MOS under xvar for the
varactor, and at ff its largest pair is xsa's source-to-body junction
(sx, within 10 mV of vdd, to vss: 1.883 V at 1.89 V). The start path
does not touch the varactors' terminals at the DC point, whose largest pair
read 1.807 V before.

**Phase noise** (`signoff sim signoff/kumtank.toml pn --corner tt
--samples 0 -j 1` on branch var2 at 3b39c34; ESTIMATES, dBc/Hz at 100 kHz /
1 MHz / 10 MHz; before: the table above, cells of 74277cb):

| pn line, tt | now | before |
|---|---|---|
| FM group varactor well | -119.9, -148.5, -174.9 (K 35.2 MHz/V) | -121.2, -152.4, -179.7 (K 35.3) |
| the well's share (budget part) | -117.7 / -137.8 | -117.8 / -137.8 |
| to spare | 2.3 / 10.7 dB | 3.4 / 14.6 dB |
| FM group varactor gates | -111.1, -131.8, -151.8 (K 57.0) | -111.1, -131.8, -151.8 (K 57.1) |
| pn_1mhz_dbc (row: at most -108) | -114.12 | -114.15 |
| pn_100khz_dbc | -86.88 | -86.91 |
| tail_gain_db (row tail_advantage: at least 6) | 9.69 | |

The well line rises 1.3 dB at 100 kHz and 3.9 dB at 1 MHz (the reference's
noise around the filter through xsb's gate, above) and stays under its
share at both. pn at ss and ff was not run on these cells.

**Drawn** (`signoff run signoff/kumtank_drawn.toml -j 2 --out ...` on
branch var2 at 3b39c34: SIGNOFF PASS; DRC (KLayout and Magic), pex and LVS
pass for the four drawn blocks, the core's fault 1 of 1). The start path is
one row under the mirror row (floorplan in the layout script's section):
the pfets in one n-well on vdd at the left, the pair, then the tail stack
at xmb's pitch; nw reaches it by a met4 riser down the right edge from the
well filter's arm and a met3 line along the row's bottom, nwr by the mirror
row's nwr line carried on, ibias by the mirror row's gate bar carried on.
`signoff extract signoff/kumtank_drawn.toml kumtank_var`: LVS matched,
Magic full DRC 0 (KV_DRC=1). On Magic's own netlist var_delta_c reads 73.27
tt / 82.14 ss / 63.38 ff fF (window 50-125; 73.27 / 82.13 / 63.38 before);
kumtank_var.area_um2 26860 (113 x 237.7 um; 25154 before), wiring 2144 fF
(1997 before). The PNG (docs/layout_kumtank_var.png, 480 px) is
regenerated (`$PYTHON_EXE layout/gds_png.py kumtank_var 480`, as make pngs
does for this block).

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
4. **Power-up.** (Of the 3 Mohm cut: the well settled with about 10 us;
   with 12 Mohm it took about 1.2 ms, and the start path now takes about
   0.6 us, section above.) Until it has charged, vtune's S/D junctions hold
   it near vtune - 0.6 V (forward-biased, current limited by the vtune
   source); benches that start from the DC point do not see this, a supply
   ramp does (startup, well_start). Decoupling nw to vdd would start it high
   but couple supply noise into it (R17).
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

- The start path's offset Δ stands 2.6 sigma (Magic's own netlist) to 3.3
  sigma (the merged one) above the well's leakage droop at ss (-40 C), from
  30 scratch seeds: a die with Δ under the droop would hold the charger on
  and put the comparator's noise on nw. The two netlists of the same
  drawing give the varactors' S/D junctions leakage some 25 times apart
  (nw 0.04 against 1.01 mV under nwr at vtune 0.2, tt), which is not the
  start path's and was not traced. Larger pair and mirror devices (or a
  trimmed offset) would widen that; so would an offset that does not fall
  with temperature. Not run: the mismatch samples in signoff, and Δ with
  the drawn netlist.
- At ff (85 C) Δ is largest: at the end of well_start nw sits 10.2 mV
  under its DC value against a 12 mV band, and 2 of 12 scratch mismatch
  seeds (block alone) had not come within 1% by 1.2 us. An offset that does
  not grow with temperature would serve both ends (ss's margin, ff's band).
- The start path charges only. A vtune step up (hold at vhi) lifts nw
  through the junctions and it comes down with the filter's 0.26 ms; a
  step of nwr down (ibias lowered) would too. Neither is simulated, nor
  well_start at vtune 0.2 or 1.6, nor a supply step.
- xsb's gate capacitance carries nwr's noise around the filter: pn's well
  line +1.3 dB at 100 kHz and +3.9 dB at 1 MHz at tt (2.3 / 10.7 dB left to
  its share). A smaller pair would cut it, at the cost of Δ's spread.
- At the end of well_start's 1 us nw sits 6-11 mV under its DC value (Δ
  and nwr's own settling), within the 12 mV band; f0 is then within 0.11
  MHz of its DC-point value, and the rest goes with the filter's 0.26 ms.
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
- Not run on these cells: mismatch samples in signoff, make crossings
  (main's crossings ran at tt, ss and ff), openpin, srcres, alc_step,
  core_ss, ibias_sens (whose n-well path now also has the start path's
  tail, ibias to ct to nw through xsb's gate), the model bench, pn at ss
  and ff, well_start at reltol 1e-5 over its whole run, and the whole
  sign-off of signoff/kumtank.toml.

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
- **The start path's first pfet mirror left xsb in triode at ss.** With
  the well reference's 8/2 pfets (Vsg 1.3 V at 5 uA at ss, -40 C), sy sat
  under the tail node ct at 1.71 V. Fix: 32/1 in weak inversion (Vsg about
  1.1 V; sy 0.11 V over ct at ss).
- **A stronger charger carried nw past nwr.** 60 uA with a 48/1 mirror:
  nw went 13 mV over nwr at tt (kumtank_var alone, schematic) before the
  comparator turned the charger off, since the mirror's gates charge slowly
  at 5 uA; an overshoot only decays with the filter's 0.26 ms. 60 uA with
  32/1 overshot at tt with mismatch. Kept: 40 uA and 32/1, no overshoot at
  any corner or in 12 seeds a corner.
- **Degenerating the pair spread the offset.** 10 kohm of res_high_po in
  each source of the pair widened the proportional band (no overshoot at 60
  uA), but Δ's sigma doubled (2.1-2.6 mV with 0p35, 1.7-2.2 with 1p41, 20-30
  seeds) and at ss one seed held the charger on at the DC point (nw 2.8 mV
  over nwr, 245 pA in the charger). An offset from a resistor in xsa's
  source instead (equal pair) fell to 1.8 mV at ff with 1.1 mV sigma. Not
  kept.
- **The first pair (L 2, 8:10 fingers of 3 um) settled too late in the
  macro.** well_start at tt (schematic): nw reached 1% only at 1.1-1.2 us,
  since the charger, still carrying 100-200 nA for nwr's and the snakes'
  settling, held nw some 9-10 mV under nwr against a 12 mV band. Fix: L 4
  (more output resistance) and 6:5 (a smaller built-in offset with about
  the same margin to zero): 0.53-0.62 us drawn.
- **The bench's first runs.** startup's seeded noise source doubled the run's
  time (its 9.7 ps samples are breakpoints: 53 s against 29 s per 100 ns);
  a 1 ns current pulse after the ramp starts the core instead. nw's 2 mV pp
  at 2 f0 made the last crossing of the 1% band fall at the run's end;
  nw is read through a 10 ns RC copy. Over 1.2 us nw seemed pulled down by
  some 14-50 nA in oscillation, with the charger making it up: a numerical
  drift of the integration of the MIM's 2 f0 current, which falls tenfold
  at reltol 1e-5 (block alone and macro from its DC point, scratch).
- **Layout.** The ibias drop to the start path's stack ran on met3 within
  1.34 um of the well MIMs' capm (Magic DRC capm.11, 6 errors): met2 first,
  met3 below the MIMs' reach. The via on the stack's gate bar sat 0.105 um
  from a strip's end (met1.2): moved up the bar. The start path's sizes
  first stood with the block's other sizes at the head of the script, which
  moved the line that tests/faults/vtune_mim.patch changes (make generated
  would have found the patch stale): they stand at the head of the start
  path's section.
- **The 10 kohm figure is a start-up offset, not 2 f0 impedance.** Through
  10 kohm the node's charge taken at the oscillation's start returns with
  tau 125 ns, so over 30-40 ns vtune sits 4.3-5.5 mV low: 0.61 MHz at tt of
  the row's 1 MHz. More C hardly helps (the offset falls as 1/C, its decay
  slows as R C); the row is met with 0.39 MHz to spare at tt and ff.
