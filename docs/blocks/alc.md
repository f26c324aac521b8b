# kumtank_alc: the amplitude loop (third pass: stable at the crossings)

Files: `cells/kumtank_alc.sp` (the block), `benches/alc_step.sp` with
`benches/alcmeas.py` (bench `alc_step`). Ports:
`.subckt kumtank_alc tp tn ibias vbp vdd vss`. vbp is the gate and drain of
the pfet replica in kumtank_core. The block sinks the replica current from
vbp, and that current sets the core's pfet bias (design review R1, R13).

## Scheme

A proportional-integral loop around the core:

    swing -> peak detector (vpk) --+--> steering pair (vpk vs vre) -> 1:5 mirror -> replica current (vbp)
    ibias x Rset -> reference (vr) +--> OTA, integrating on cx (vre), enabled by the pair's other side

- **Detector and threshold** (as in the first pass). The detector is a
  full-wave nfet follower pair with its gates AC-coupled to tp and tn. Its
  reference is a matched follower pair at vgbh = vgb + Ig Rset, where Ig is
  a copy of ibias and Rset is res_high_po. The threshold is therefore
  ibias times a poly resistance, never a fraction of vdd. In these runs
  dvpk/dA_diff was about 0.35.
- **Proportional path** (fast). A 6/0.15 pfet pair (96/0.15 until the
  third pass) compares vpk with vre and steers a 50 uA copy of ibias. The vpk side feeds a 1:5 nfet mirror,
  giving 0 to 250 uA of replica current. Its loop gain of about 2-3 is all
  that the core's response of about 5 ns allows.
- **Integral path** (slow). A pfet OTA with 20 kohm in each source compares
  vpk with vr and integrates the error on cx, the node vre. vre is the
  steering pair's other gate, so it moves the pair's balance point until
  vpk = vr. rx (from vr to vre) holds vre at the DC point and bounds the
  integrator's DC gain at about 6.
- **Anti-windup by conditional integration.** The OTA's tail is a copy of
  the steering pair's other (va) side, taken through xmt1, xmt2 and xmit.
  At full drive (the DC point and the start-up) that side carries nothing,
  so the integrator is off and rx holds vre at vr. The DC point therefore
  has full drive: 250 uA of replica current, with no stable state at zero
  current. The integrator starts from its middle, not from a rail.

## Sizes (the reasons are beside the devices in the cell)

| item | size | reason |
|---|---|---|
| Rset | res_high_po_0p35 l 19.5 (about 0.47 V at 25 uA) | with vpk = vr, the mid-band swing is 1.34 ss / 1.39 tt / 1.42 ff |
| threshold caps xcgh, xcg | MIM 4.5 um (40 fF) each, down from 0.2 pF | the threshold settles in about 2 ns after an ibias step (see "The slow drift") |
| OTA | tail xmit 1.6/0.5 (0.4 of xmt1's copy of the va side, about 10 uA at balance); pfets 2/0.5; sources 2 x res_high_po l 18.3 (20 kohm); load nfet 2/1 | gm about 40 uS, linear over about +-0.2 V |
| cx | MIM 8 um (about 0.13 pF; 5 um until the third pass) | integral rate; see "Third pass" and the trials below |
| hold caps xcpk, xcr | MIM 6 um (72 fF; 11 um, 0.24 pF, until the third pass) | the detector follows a falling envelope at 25 uA / C = 0.35 V/ns |
| rx | res_high_po l 140 (about 150 kohm) from vr to vre | DC gain about 6, and vre returns within a few ns after the start-up winds it up |
| proportional path | steering pair 6/0.15 (96/0.15 until the third pass); tail, mirror as the first pass | see "Third pass" |

The added current is about 35 uA at balance (the va-copy branch, about 25 uA, and the OTA, about 10 uA).

## Figures of the second pass (schematic of the ALC; band and varactor from their extractions as the tree stood; `--samples 0`)

These are the second pass's figures, kept for comparison; the third pass's
are under "Third pass" below.

Each figure was made by `signoff sim signoff/kumtank.toml BENCH --corner C --samples 0`.

| bench | tt | ss | ff |
|---|---|---|---|
| main swing_vpk (first pass, same tree) | 1.393 (1.335) | 1.341 (1.225) | 1.422 (1.454) |
| main i_total_ma | 3.508 | 3.499 | 3.512 |
| main vstress_v | 1.844 | 1.737 | 1.945 (band x3 gs) |
| tune swing min-max | not run | 1.311-1.397 | 1.380-**1.506** |
| tune vstress_v / var_vstress_v | not run | 1.830 / 1.830 | **1.9555** (band x2 dg, code 1, vtune 0.9) / 1.807 |
| alc_step amp before -> after | 1.378 -> 1.420 | 1.323 -> 1.360 | 1.408 -> 1.450 |
| alc_step overshoot_pct | 5.9 | 3.9 | 18.0 |
| alc_step settle_ns | 30.0 | 36.7 | 25.0 |
| alc_step start_settle_ns | 21.0 | 27.7 | 26.1 |
| startup t90_ns / final_vpk | 23.5 / 1.381 | 30.9 / 1.326 | 18.1 / 1.409 |
| core_ss loop_gain (DC point) | | 2.18 (final 1.290 at code 7, vtune 1.6, 60 ns) | |

**Open (second pass; the third pass reads tune ff 1.388-1.485 V and 1.9476 V).** At ff, tune's largest swing is 1.506 V and its stress figure is
1.9555 V, on the band array's switch at code 1, vtune 0.9 (the first pass
read 1.937 V). Main and tune measure over 30-40 ns. At ff the start-up's
overshoot is not fully gone by then: alc_step's value at 60-70 ns is
1.408 V, against main's 1.422 V at 30-40 ns. The ff top needs either more
integral gain without a slower start (the trials below show the trade) or
a lower set point, and a lower set point pushes ss below 1.30 V.

**Not run in the second pass:** the crossings (ss/85 C/1.71 V, ff/-40 C/1.89 V,
ff/85 C/1.71 V), tune at tt, pn, mismatch samples, and a loop-gain/phase
measurement. The third pass ran the crossings and found the loop squegging
at several of them (below).

## Third pass: stable at the crossings of the specification's ranges

**What was wrong.** The loop squegged: the swing rang in a limit cycle of
about 12 ns period instead of settling. main's env_ripple_pct (the spread
of the per-cycle peak over its 10 ns window) read 36.3 at ff, -40 C,
1.89 V (res and cap low, the ff corner's passives) and 30.9 at ss, -40 C,
1.71 V with res and cap low ("ss_plow", not a corner of kumtank.toml); a
150 ns run held the envelope between 1.03 and 1.44 V for good. Running the
first cut at every crossing found more: tt, -40 C, 1.89 V (15.9, a replay),
ss_plow at -40 C, 1.89 V (86.8) and ff at -40 C, 1.71 V (8.4, a replay).

**Why.** Three things added lag or gain at the crossover (some 80 MHz, the
limit cycle's frequency), and all three grow at cold with res/cap low:

- the integrator. vre adds gm Zx to the proportional path: a lag whose
  middle sits near gm / (2 pi cx), about 130 MHz with 50 fF (an estimate).
  res low raises the OTA's gm (its 20 kohm source resistors fall), cap low
  shrinks cx. With the integrator disabled (cx 1.8 pF, tail 0.42/20) the
  loop settled at ff/-40 C (envelope spread 0.7% at 30-40 ns) but at the
  proportional path's own level, 1.41 V instead of 1.25 V;
- the peak detector. It follows a falling envelope only as fast as its
  25 uA sink drains the hold cap: 0.1 V/ns with 0.24 pF, near the slope of
  vpk in the ring (about 0.05 V/ns). A larger cap made it far worse (the
  brief's 16 um trial), smaller ones damped it (table below);
- the steering pair. 96/0.15 at 25 uA a side sits in weak inversion: gm / I
  (tt, op at 25 uA) is 15.4 /V at 27 C and 19.8 at -40 C; 12/0.15 reads
  12.9 and 15.8, and 6/0.15 less. Its gate capacitance also coupled the
  rise of vcs at start-up into vre, a windup of 0.12 V at ss (vre 0.47 to
  0.59 V in the first 4 ns) that rx and cx then returned: that, not the
  integrator's small-signal rate, was most of ss start_settle.

**The change** (cells/kumtank_alc.sp, device lines):

| device | first cut | now | why |
|---|---|---|---|
| xma, xmb | pfet w=96 l=0.15 nf=8 | pfet w=6 l=0.15 nf=1 (ad=as=1.74, pd=ps=12.58) | less proportional gain, most at cold; less gate capacitance on vpk and vre; less start-up windup |
| xcpk, xcr | MIM 11 x 11 um (0.24 pF) | MIM 6 x 6 um (72 fF) | detector slew 25 uA / C from 0.1 to 0.35 V/ns; xcr kept equal to xcpk |
| xcx | MIM 5 x 5 um (50 fF) | MIM 8 x 8 um (0.13 pF) | the integrator's lag down from about 130 to about 50 MHz |

No net is added or renamed (`make generated`: up to date). The tail stays
50 uA and the mirror 1:5, so the DC point's 250 uA drive (core_ss) does
not move. Costs: the tail's headroom at ss, 1.71 V, -40 C is 0.24 V (it was
0.39 V with the 96 um pair). The tail is in triode there but still carries
40.5 uA against 42.7 uA before. The pair's gate area is 16 times smaller, so
its flicker is larger. The integrator suppresses that flicker at 1 MHz only
by about 1 + gm rx = 7, and pn was not measured (see below). The lower
proportional gain widens the swing's spread over codes at ss: tune ss
1.272-1.411 V, against 1.311-1.397 V in the second pass.

### Figures (third pass)

Each figure comes from `signoff sim CONFIG BENCH --corner C --samples 0
-j 2`, run on the tree of commit 3ed5568 with this change (the cell as
committed here). The drawn core, band and varactor come from `make
extract`. CONFIG is signoff/kumtank.toml, or for ss_plow and ff_phigh
/tmp/stab/cross.toml, which includes it and adds two corners: ss_plow
(ss, 1.71 V, -40 C, res and cap low) and ff_phigh (ff, 1.89 V, 85 C, res
and cap high). main runs its four temp x vdd crossings at each corner by
itself (rows amplitude_steady, swing_crossings and the others).

"Before" is either the signoff run of the first cut (marked s) or a replay.
A replay is the same main deck that signoff wrote, with the first cut's
cell swapped in, run by ngspice and benches/oscmeas.py main.

main env_ripple_pct (limit 5):

| corner | base (as corner) | -40 C 1.71 V | -40 C 1.89 V | 85 C 1.71 V | 85 C 1.89 V |
|---|---|---|---|---|---|
| tt (27 C 1.8 V) | 0.51 (before 0.85) | 0.28 (0.91) | 0.26 (**15.9**) | 0.57 (1.14) | 0.76 (0.76) |
| ss (= -40 C 1.71 V) | 0.47 (0.76) | 0.47 | 0.64 (2.45) | 0.16 (0.73) | 0.65 (1.57) |
| ff (= 85 C 1.89 V) | 0.26 (1.24) | 0.03 (**8.4**) | 0.07 (**36.3** s) | 0.44 (0.43) | 0.26 |
| ss_plow (= -40 C 1.71 V) | 0.04 (**30.9** s) | 0.04 | 0.09 (**86.8** s) | 0.25 (0.29 s) | 0.15 (4.47 s) |
| ff_phigh (= 85 C 1.89 V) | 0.80 (1.86) | 0.85 (2.74) | 1.09 (1.62) | 0.27 (0.76) | 0.80 |

The other rows of main, over all 25 runs: swing_vpk 1.18-1.61 (tt 1.398,
ss 1.332, ff 1.433 at mid-band; ss_plow -40 C 1.71 V 1.181; ff_phigh 85 C
1.89 V 1.609), buf_vpk >= 0.428 (ss_plow), i_total_ma <= 4.234
(ff_phigh), sym_pct <= 2.52 (it was 89 at ff/-40 C/1.89 V). vstress_v is
1.9495 at ff/-40 C/1.89 V, where it was 1.9471 while that crossing was
squegging. It is **1.9525** at ff_phigh/-40 C/1.89 V, where the replay
of the first cut reads 1.9556. Both are the band switch xband.x3 (F16).
At ff it is gate to source: the gate g2 is pumped to 1.906 V with vdd at
1.89 V, and the source dips to -0.050 V. At ff_phigh it is drain to gate,
with the source node at -0.072 V. Neither is this block.

| bench | tt | ss | ff |
|---|---|---|---|
| alc_step amp before -> after | 1.388 -> 1.429 | 1.321 -> 1.352 | 1.428 -> 1.471 |
| alc_step overshoot_pct (<= 30) | 0.33 | 0.19 | 0.16 |
| alc_step settle_ns (<= 80) | 38.1 | 57.0 | 27.4 |
| alc_step start_settle_ns (<= 30) | 23.1 | 21.0 | 20.8 |
| startup t90_ns / final_vpk (<= 100) | 23.3 / 1.391 | 30.9 / 1.324 | 17.4 / 1.430 |
| core_ss loop_gain (>= 2) | | 2.174 (second pass 2.18) | |
| tune swing min-max | 1.353-1.456 | 1.272-1.411 | 1.388-1.485 (was 1.380-1.506) |
| tune vstress_v / var_vstress_v | 1.852 / 1.821 | 1.833 / 1.833 | 1.9476 / 1.806 (was **1.9555**) |

At ff, tune's stress now reads 1.9476 V, inside 1.95 V. That is the row
kumtank:spec:stress_tune in signoff/pending. Its owner should judge whether
the row still belongs there; it was not edited here.

**Codes and vtune** (outside the signoff runs). These are replays of the
main deck for 80 ns at band codes 0 and 7 and vtune 0.2 and 1.6. They ran
at ff/-40 C/1.89 V, ss_plow/-40 C/1.89 V, tt/-40 C/1.89 V,
ff_phigh/-40 C/1.71 V and ss. The envelope's spread over 30-40 ns is at
most 1.6%, at ss_plow/-40 C/1.89 V, code 0, vtune 1.6, where it decays.
With the 12 um pair and 98 fF cx that case read 8.3%.
ff_phigh/-40 C/1.71 V at code 0 still drifts down slowly: 2.9% over
30-80 ns, one way, with no ring. Code 0 has the highest Rp, so its loop
gain is highest.

### Trials (scratch replays, one corner each; the first cut as committed otherwise)

Spread is the envelope's spread over 30-40 ns of a long replay of main.
ffc is ff/-40 C/1.89 V and ssp is ss_plow/-40 C/1.71 V, both mid-band.
"a" is ss_plow/-40 C/1.89 V at mid-band, and "code 0" is the same point at
code 0, vtune 1.6. ss start and settle come from alc_step at ss, replayed
on the signoff deck.

| variant | ffc | ssp | a | code 0 | ss start / settle ns |
|---|---|---|---|---|---|
| first cut (pair 96, hold 11 um, cx 5 um) | 35.0 | 30.9 s | 86.8 s | | 27.7 / 36.7 |
| cx 8 um | 2.9 (ring) | | | | |
| hold caps 8 um | 18.3 | | | | |
| hold caps 6 um | 11.9 | | | | 28.6 / 35.0 |
| cx 8, hold 8 | 0.9 | 0.5 | | | **34.8** / 55.8 |
| cx 7, hold 8 | 2.6 | 1.8 | | | **33.0** / 44.7 |
| cx 8, hold 8, pair 48 | 0.4 | 0.2 | | | 28.6 / 54.0 |
| cx 8, hold 8, pair 24 | 0.2 | 0.1 | | | 25.0 / 53.1 |
| cx 8, hold 11, pair 24 | 1.2 | 1.4 | | | 25.0 / 52.6 |
| cx 7, hold 8, pair 24 | 0.5 | 0.4 | 4.6 | | 23.7 / 40.3 |
| cx 7, hold 6, pair 12 | 0.2 | 0.1 | 0.8 | 8.3 | 21.9 / 41.1 |
| the same, cx 6 | | | 2.6 | | 20.6 / 23.0 |
| the same, cx 8 | | | | 4.7 | 23.2 / 54.0 |
| the same, hold 5 | | | | 6.4 | 21.9 / 41.6 |
| the same, OTA tail xmit 1/0.5 (weaker integrator) | | | | 8.0 | 22.8 / 45.1 |
| the same, pair 6 | | | | 3.2 | 21.0 / 44.7 |
| pair 6, cx 8, hold 5 | | | | 1.0 | 21.5 / 57.1 |
| **pair 6, cx 8, hold 6 (kept)** | | | | 1.6 | 21.5 / 57.1 |
| kept, rx 300 kohm (l 280) | | | | 1.7 | 25.0 / 65.0 |

With rx at 300 kohm the integrator's DC gain doubles and the swing's spread
over codes at ss narrows by about 30 mV at each end. The cost is a slower
drift at ff_phigh, code 0: 4.9% over 30-80 ns, against 2.9%. rx was kept.

At code 0, ss_plow/-40 C/1.89 V the integrator sits near its floor: vre
0.144 V, with vr at 0.232 V (res low lowers vgb = Ig Rg). The OTA's load
xmlb is then in triode, and vpk settles 68 mV above vr. That point is held
by the proportional path alone. This is why a weaker integrator did not
help there, and a lower proportional gain did.

### For the port onto the noise pass (sinks, hold caps, threshold)

These trials used the kept cell at "a" and "code 0":

- **Sink current (xms1/xms2).** Stability rises with it. Spreads are given
  at ss_plow/-40 C/1.89 V, code 0, at vtune 1.6 and at vtune 0.2, against
  1.6% and 0.6% as kept.
  - Half the current (w 1, 12.5 uA): 10.9% and 6.2%.
  - Half the current with the hold caps halved too (4.25 um, the same
    Isink / C): 4.4% and 2.0%. So it is more than the slew rate. The set
    point also falls: the swing is about 0.05 V lower.
  - Double the current (w 4, 50 uA): 0.2% and 0.2%. The swing rose about
    0.09 V, which the threshold would have to take back.
  - Long-L sinks at the same ratio (w 16 l 4, tried with the 12 um pair and
    98 fF cx): 0.1% at "a", with the swing about 0.07 V higher.

  Keep 25 uA or more into 72 fF. If the sinks must carry less, shrink xcpk
  and xcr with them, and check the code 0 point again.
- **Hold caps (xcpk/xcr).** Larger is worse: 11 um rang at 35% (first
  cut), and 8 um rang at "a" (4.6% with the 24 um pair). Any RC filter or
  larger device that adds capacitance on vpk counts as hold cap. vr may
  take more capacitance than vpk, since it carries no ripple, but xcr = xcpk
  keeps vr and vpk answering an ibias step alike.
- **xmpd and xmpt.** If xmpd becomes long-L, xmpt (the steering tail,
  50 uA) has to follow it for the mirror ratio. A larger Vsg on pd takes
  from the tail's headroom, which is 0.24 V at ss/1.71 V already.
- **vr's level.** At res low, vr = 0.23 V leaves the integrator at its
  floor at code 0 (above). A threshold that sits higher at res low would
  give the OTA room.

### Not run in this pass

- **pn.** `signoff sim signoff/kumtank.toml pn --corner ss` exited with
  "pn: ERROR: no core MOS found in the body" on this tree, where the core
  is drawn and its fingers merged. That is a pn-bench matter, not this
  cell's. The pair's higher flicker is therefore unmeasured.
- The loop's gain and phase.
- Mismatch samples.
- srcres and push.
- startup at codes 0 and 7.
- tune at the crossings.

## Loop gain and phase

These were not measured. Breaking the loop at vbp needs a bias tee that
ngspice can't build without disturbing the DC point. A small modulation of
ibias moves the threshold, the proportional tail and the mirror all at
once. The step response is the evidence: 4-18% overshoot, so the phase
margin is at least about 50 deg at every corner, read as a second-order
loop. The low-frequency gain is inferred from the spread. With proportional
gain only, the swing's offset from the infinite-gain value was 0.09-0.31 V.
It is now about 0.03-0.1 V, a loop gain of about 15-20. That "infinite-gain
value" comes from a behavioural integrator run in a scratch deck: 1.11-1.19
V at the first pass's threshold at tt, ss and ff, codes 0, 4 and 7. This
spread of about +-3.5% is what the detector and threshold themselves leave.

Third pass: the step response at the three corners did not show a margin
that held at the crossings. The second pass read 4-18% overshoot at tt, ss
and ff, and the same cell squegged at -40 C with res and cap low. Stability
is now shown by main's env_ripple_pct at every crossing and by long
replays at codes 0 and 7 ("Third pass"), not by a gain-phase measurement.

## The slow drift (first pass, settle_ns 37-51 ns)

It was the threshold. After the ibias step, vr moved by about 40 mV with a
time constant of about 10 ns: vgbh and vgb each had 0.2 pF against tens of
kohm. Once the loop has gain, the swing follows the threshold, so
settle_ns measured the threshold's RC. With 40 fF the threshold settles in
about 2 ns. The remaining tail in settle_ns is the integral path. Other
biases fed from ibias (the varactor's well) move the tank only slightly,
and the loop now suppresses that.

## Attempts that failed

1. (First pass) A lag filter on vbp (25 ns) to get more static gain. The
   start-up overshoot then took more than 60 ns to decay: a second slow
   pole with no zero.
2. (First pass) Cross-coupled positive-feedback loads on the steering pair.
   ngspice hung, probably because the pair latched.
3. A plain integrator (a 5T OTA on vre, with a 300 kohm leak or none). At
   the DC point the integrator winds to its rail, and the swing sat at the
   core's limit (1.7-1.95 V) for 40-60 ns while vre unwound.
4. A clamp of vre to vpk + |Vgs_p| (one pfet). It clamped only at the DC
   point, about 0.8 V above the needed vre, and unwound at 10 mV/ns.
5. A clamp of vre to vr + 0.1 V using a pfet diode under vr. There was no
   headroom: vr is 0.37-0.53 V, below a pfet's |Vgs|.
6. An integrator enabled above a threshold: 10 uA subtracted from the va
   copy. The OTA stayed off while the start-up's windup needed it, and the
   ss start_settle_ns was 56 ns.
7. The trade between cx and rx, at ss and ff (alc_step, start_settle_ns and
   overshoot):

   | cx / rx | ss start | ff overshoot | ff swing |
   |---|---|---|---|
   | 65 fF / 300 k | 38.9 (tt 30.3) | - | - |
   | 32 fF / 100 k | - | 28.5 | 1.436 |
   | 50 fF / 150 k (kept) | 27.7 | 18.0 | 1.408 |
   | 50 fF / 200 k | 30.8 | 17.1 | 1.397 |
   | 40 fF / 200 k | 29.9 | 26.0 | 1.397 (tune ff 1.519, stress 1.9576) |
   | 50 fF / 300 k, tail halved | 38.3 | 6.5 | 1.384 |

## Slow nodes for the phase-noise bench (FM groups)

- vre: the integrator. rx is about 150 kohm, its 4kTR filtered by cx with
  the loop around it.
- vgbh and vgb: the threshold, res_high_po with 40 fF each. Their
  resistors' noise is now filtered above about 100 MHz rather than 30 MHz.
- vpk and vr: 72 fF each (0.24 pF until the third pass).
- The OTA's source resistors.
- In the core: vbp and gp1/gp2.

The loop's bandwidth (crossover some tens of MHz) passes its noise at
1 MHz to the replica current.
