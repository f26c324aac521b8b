# kumtank_alc: the amplitude loop (third pass: a quiet threshold)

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
  dvpk/dA_diff was about 0.35. Since the third pass, vgb (the common bias
  of detector and reference) is the Vgs of an nfet diode carrying Ig, not
  Ig times a second resistor (see "Noise").
- **Proportional path** (fast). A 96/0.15 pfet pair compares vpk with vre
  and steers a 50 uA copy of ibias. The vpk side feeds a 1:5 nfet mirror,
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
| Ig copy xmnr | five parallel stacks of four 8/0.5 nfet units (the ibias diode's unit), gates on ibias | W/L 20 (16 in the diode: the stacks' lower units see little Vds, and four stacks gave 83 uA), 20 times the diode's gate area: its flicker is 13 dB under the diode's; repeated units of the diode's own size keep the ratio over corners; about 103 uA |
| pfet mirror (xmpd 4 units, xmpt 2, xmpg 1) | units 16/1, each with a 4 kohm res_high_po source resistor (l 3.7, 0.1 V at 25 uA) | 16 um2 per unit against 2-8 um2; degeneration takes a further few dB off the units' flicker and sets the ratios by matched resistors; 16/2 units with 8 kohm left pd at 0.29 V and the copy in triode |
| Rset | res_high_po_0p35 l 16.5 (about 0.44 V at 25 uA) | with vpk = vr, the mid-band swing is 1.378 ss / 1.404 tt / 1.415 ff (main) |
| vgb | four 8/2 nfet diodes in parallel (W/L 16, 64 um2) carrying Ig | vgb noise is Ig's relative flicker times Ig/gm (about 50 mV), not times 0.66 V; tracks the followers' threshold over corners |
| threshold caps xcgh, xcg | MIM 4.5 um (40 fF) each | the threshold settles in about 2 ns after an ibias step; no filter slow enough to act at 1 MHz is allowed by alc_step (below) |
| detector gate resistors xrb1/xrb2 | res_high_po l 18.3 (20 kohm, 100 kohm before) | their 4kTR at vpk falls from about 13 to 6 nV/rtHz a side; 0.3% attenuation at f0, about 1% of the tank's Q |
| sinks xms1, xms2 | nfet 8/2 (2/0.5 before) | the same W/L, 16 times the area; the long device carries about 45 uA in oscillation, not 25 (vdf's drop) |
| followers' drains, vdf | 4 kohm (l 3.7) from vdd, 50 fF MIM | the detector follower's drain-gate (vdd less vgb - k A) reached 1.955 V at ff, code 0, vtune 1.6 once vgb was a diode's Vgs (about 0.6 V at ff); vdf sits 0.34-0.45 V under vdd |
| output mirror xmo, xmo1-5 | 8/0.5 units (4/0.25 before), each with 4 kohm (l 3.7) in its source | the largest term on the core's bias gates at the DC point (73 nV/rtHz of 96): about 17 with the degeneration alone, 10 with the larger units; the diode node's pole goes from about 1 to 2-3 ns |
| xmab, xmt1 | nfet 4/1 (4/0.25 before) | off the proportional path; their flicker reached vre |
| OTA | tail xmit 1.6/0.5 (0.4 of xmt1's copy of the va side, about 10 uA at balance); pfets 2/0.5; sources 2 x res_high_po l 18.3 (20 kohm); load nfet 2/1 | gm about 40 uS, linear over about +-0.2 V |
| cx | MIM 5 um (about 50 fF) | integral rate; see the trials below |
| rx | res_high_po l 140 (about 150 kohm) from vr to vre | DC gain about 6, and vre returns within a few ns after the start-up winds it up |
| proportional path | as the first pass | stable, with overshoot of 5-6% on its own |

The added current is about 35 uA at balance (the va-copy branch, about 25
uA, and the OTA, about 10 uA); the Ig copy is 103 uA, the sinks about 45
uA each. main's i_total_ma rose by about 0.1 mA (3.51 -> 3.61 at tt).

## Figures, third pass (schematic of the ALC; band, varactor and core from their merged extractions, `make extract` at 299d58e)

Each figure was made by `signoff sim signoff/kumtank.toml BENCH --corner C
--samples 0 --out /tmp/alc/NAME` (pn without --samples) on the cell as
committed with this page (parent 299d58e). pn ran on a core netlist whose
four pair devices had drain and source exchanged (see "pn on the merged
core"). "Before" is the same tree with the second pass's cell.

| bench | tt | ss | ff |
|---|---|---|---|
| pn pn_1mhz_dbc (ESTIMATE; limit -108), before | -86.05 | -100.16 | not run |
| pn pn_1mhz_dbc, now | **-104.77** | **-97.33** | -120.95 |
| pn isf_pm_agree_pct, now | 1.504 | 2.493 | 0.917 |
| pn swing_vpk / f0_ghz, now | 1.360 / 2.3626 | 1.356 / 2.2614 | 1.397 / 2.4765 |
| main swing_vpk | 1.404 | 1.378 | 1.415 |
| main buf_vpk | 0.530 | 0.491 | 0.547 |
| main i_total_ma | 3.608 | 3.714 | 3.591 |
| main vstress_v | 1.844 | 1.755 | 1.944 (band x3 gs) |
| alc_step amp before -> after | 1.381 -> 1.430 | 1.378 -> 1.420 | 1.414 -> 1.447 |
| alc_step overshoot_pct | 9.09 | 0.81 | 0.21 |
| alc_step settle_ns | 25.0 | 20.0 | 26.2 |
| alc_step start_settle_ns | 24.8 | 21.5 | 15.2 |
| startup t90_ns / final_vpk | 31.4 / 1.384 | 36.4 / 1.381 | 28.0 / 1.415 |
| core_ss loop_gain (DC point) | | 2.30 (final 1.345, code 7, vtune 1.6) | |
| tune ff: swing min-max / vstress_v / var_vstress_v | | | 1.330-1.550 / 1.9478 (band x1 gs, code 2, vtune 0.2) / 1.815 |

Runs: main_C_v9, pn_C_v9, alc_step_C_v9, startup_C_v9, core_ss_v9,
tune_ff_v9; before: pn_tt_base, pn_ss_base.

The swing's spread over the three corners at mid-band is 1.378-1.415 V
(1.341-1.422 before): vgb is now a diode's Vgs, which follows the
followers' threshold, where Ig Rg followed the poly. Over the band at ff
(tune) it is wider than before: 1.330 (code 7) to 1.550 V (code 0, vtune
1.6), against 1.380-1.506; the swing rises with frequency, by about 0.2 V
from code 7 to code 0 in both. tune's stress at ff is now 1.9478 V, on
the band switch (1.9555 before, also the band's); with the
followers' drains on vdd it had been the detector follower's drain-gate at
1.9549 V (tune_ff_v3, attempt 13 and vdf above).

### pn's groups at 1 MHz (dBc/Hz, ESTIMATE)

| group | tt before | tt now | ss before | ss now | ff now |
|---|---|---|---|---|---|
| FM, all slow nodes | -86.1 | -104.8 | -100.2 | -97.3 | -124.9 |
| amplitude loop vpk (K MHz/V) | -88.8 (-391) | -116.1 (+132) | -93.3 (+284) | -115.2 (+204) | -140.9 |
| amplitude loop vre (K) | -104.8 (-33) | -116.8 (-17) | -99.9 (-53) | -104.8 (-72) | -142.9 |
| amplitude loop vr (K) | -108.5 (-19) | -118.4 (-17) | -102.2 (-39) | -110.6 (-41) | -164.3 |
| amplitude loop vgbh (K) | -115.0 (-8) | -118.6 (-14) | -108.6 (-16) | -110.6 (-33) | -159.0 |
| amplitude loop vgb, vdf | -173.0 | -143.4, -156.9 | -138.2 | -135.8, -150.0 | below -150 |
| core bias gates (K a node) | -108.7 (38) | -114.5 (43) | -104.5 (66) | -112.4 (61) | -136.3 |

Every group is lower at tt and ss, yet pn's ss total rose by 2.8 dB: pn
adds K_i v_i coherently, and before, vpk carried Ig's noise (through vgb =
Ig Rg) with a K of the opposite sign to vr's, vre's and vgbh's, which
cancelled part of the threshold's noise counted on those three. With vpk
quiet there is nothing to cancel (see "What pn counts").

**Not run:** tune at tt and ss, the crossings, mismatch samples, srcres,
push, `signoff run`, pn at ff before this pass, and the alc_step and
startup benches on the second pass's cell (their figures above it are the
block doc's earlier ones).

## Loop gain and phase

These were not measured. Breaking the loop at vbp needs a bias tee that
ngspice can't build without disturbing the DC point. A small modulation of
ibias moves the threshold, the proportional tail and the mirror all at
once. The step response is the evidence: 4-18% overshoot in the second
pass and 0.2-9.1% in the third, so the phase margin is at least about 50
deg at every corner, read as a second-order loop. The low-frequency gain is inferred from the spread. With proportional
gain only, the swing's offset from the infinite-gain value was 0.09-0.31 V.
It is now about 0.03-0.1 V, a loop gain of about 15-20. That "infinite-gain
value" comes from a behavioural integrator run in a scratch deck: 1.11-1.19
V at the first pass's threshold at tt, ss and ff, codes 0, 4 and 7. This
spread of about +-3.5% is what the detector and threshold themselves leave.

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

Third pass (the quiet threshold):

8. pfet mirror units 16/2 with 8 kohm sources (0.2 V). A long pfet's
   |Vth| is about 0.1 V above a 0.5 um one's, so pd sat at 0.29 V at tt,
   the stacked nfet copy went into triode and Ig was 20.7 uA, not 25.
   Fixed with 16/1 units and 4 kohm (pd 0.43 V at tt).
9. The Ig copy as four stacks of four units: 83 uA at the diode's Vgs (the
   stack's lower units see little Vds). Five stacks give 103 uA.
10. Rset l 19.5 with the new vgb: swing 1.508 V at tt (main), set point
    above the band plan's 1.3-1.5; l 18.0 gave 1.442, l 17.0 1.400; with
    vdf (the followers' drains lower, a little less DIBL on the reference
    than at the detector's peaks) l 17.0 gave 1.419 and l 16.5 gives 1.404.
11. An RC filter on the threshold or on Ig's mirror gate, slow enough to
    act at 1 MHz (a pole near 100 kHz), was not built: alc_step steps the
    pin current by 5% and needs the swing to follow within 80 ns, and at
    the ibias node a step of the pin current and the reference diode's
    flicker are the same signal. A threshold that follows ibias that fast
    carries that flicker; only a less-than-proportional threshold (for
    example a degenerated copy) would not, and it would follow Vov and
    temperature instead (estimated +-15% over corners, outside the 1.3-1.5
    V window). Likewise no filter on the tail (xmpt): the full drive must be
    there at the DC point and the start-up.
12. Detector and reference followers 8/0.3 with 98 fF coupling (the same
    k): their flicker at vpk fell from 10 to 6 nV/rtHz a side, but at ff
    the detector-to-reference offset grew by 25 mV and the common mode fell,
    the integrator's output vre reached its floor near 0.2 V, and the swing
    rose to 1.49 V (main ff) and 1.63 V at the top of the band (tune ff).
    Back to 4/0.15 and 40 fF.
13. vgb raised by 0.1 V (4 kohm under the diodes) to take the detector
    follower's drain-gate off 1.955 V at ff: the OTA's input common mode
    rose with it and its tail lost headroom at ss: alc_step ss
    start_settle 29.5 ns, settle 36.5 ns (0.05 V: 26.4 and 31.6 ns). The
    followers' drains went on vdf instead (above).
14. The output mirror degenerated by 8 kohm (0.4 V at full drive): vo
    reached vcs at full drive, xmb went to triode, the other side (va)
    took 9 uA at the DC point and turned the OTA on there, and vre's noise
    rose (122 -> 147 nV/rtHz). 4 kohm kept.
15. A dead zone for the OTA's enable (a 1/1 pfet from pd into nt, about
    6 uA) to keep the OTA off at the DC point, where the va side leaks
    2.5 uA and the OTA's tail noise reaches vre through rx: not kept, since
    it lowers the integrator's tail at balance by a quarter for about 1 dB
    of pn.


## Noise (docs/failures.md F15)

Mechanism: the loop holds the swing at Ig Rset / (dvpk/dA), so the swing's
relative noise inside the loop's bandwidth is Ig's relative noise, plus the
detector-against-reference offset's noise over the detector gain; the
swing moves the frequency (K of vr, about -17 MHz/V at tt and -41 at ss).
The contributors at the DC point were ranked with `.noise` of each FM node
on the whole macro (scratch deck /tmp/alc/nz, per-device summary; tt):

| node (nV/rtHz at 1 MHz) | before | now | largest left |
|---|---|---|---|
| vr | 272 | 98 | xbuf.xmd flicker 82, xmr1/xmr2 flicker 21 each |
| vgbh | 320 | 120 | xbuf.xmd flicker 107 |
| vgb | 196 | 19 | xbuf.xmd flicker 14 |
| vpk | 132 | 17 | xmd1/xmd2 flicker 9 each |
| vre | 245 | 118 | xbuf.xmd flicker 86, xmt1 white and flicker 29 and 28 |
| vbp, gp1 | 95 | 42, 44 | xbuf.xmd flicker 36, xmo flicker 10 |

Before, xmnr and xbuf.xmd (both 8/0.5 at 100 uA) made about 40% each, and
xmo made 60% of vbp. Now the ibias reference diode xbuf.xmd (kumtank_buf,
not this block) makes 55-80% of every node but vpk.

Two side figures, both from pn's own FM deck of these runs (scratch decks
in /tmp/alc/single; neither is pn's figure):

- Single count: the loop's comparison input counted once, K_vr (v(vr) -
  v(vpk)), with vgbh, vgb, vre and vdf not counted again, every other
  group as pn has it. FM at 1 MHz: tt -104.1 before, -108.9 now; ss -99.0
  before, -104.6 now.
- A larger reference diode: xbuf.xmd as sixteen 8/0.5 units (four stacks
  of four, as xmnr here), in a scratch copy of the netlist only
  (cells/kumtank_buf.sp unchanged). pn's FM sum: tt -109.9, ss -104.0 (from
  -104.8 and -97.3); single count: tt -114.5, ss -111.9.

### What pn counts (not changed here; pn/ is not this block's)

- pn steps each MIM-decoupled node of the loop on its own, with the loop
  running, and sums K_i v_i at the DC point coherently. vgbh, vr and vre
  all carry Ig's noise at 1 MHz (vr follows vgbh; vre follows vr through rx
  at 1 MHz), and all three have K of one sign (-14, -17, -17 MHz/V at tt;
  -33, -41, -72 at ss), so the one threshold noise is counted three times
  over, up to about +9 dB against counting it once at vr.
- A node that the integrator nulls does not hold a step: before this pass,
  at tt, the first 2 uA into vpk moved it less than 1 mV, pn rescaled the
  current to 16.3 uA (two thirds of the sink, far from small-signal), the
  held step came out -3.95 mV and K = -391 MHz/V, of the same sign as
  vr's, where vpk and vr enter the comparison with opposite signs; at ss
  it came out +284. Now K_vpk is +132 at tt and +204 at ss: of the right
  sign but 5-8 times K_vr, since the held step is what the loop leaves.
  The sum therefore depends on the sign and size of K_vpk as much as on
  the noise: at ss the second pass's noisier vpk happened to cancel part
  of the rest.
- The loop's nodes' S_v is taken at the DC point, where the loop is at full
  drive (250 uA replica, detector at 0.04 V), as pn.md says.

## Slow nodes for the phase-noise bench (FM groups)

- vre: the integrator. rx is about 150 kohm, its 4kTR filtered by cx with
  the loop around it.
- vgbh and vgb: the threshold (Rset into the vgb diode), 40 fF each.
- vpk and vr: 0.24 pF each.
- vdf: the followers' drains, 50 fF (K under 1 MHz/V: below -150 dBc/Hz).
- The OTA's source resistors.
- In the core: vbp and gp1/gp2.

The loop's bandwidth (crossover some tens of MHz) passes its noise at
1 MHz to the replica current.

## pn on the merged core

At 299d58e `make extract` merges the core's fingers; the merged pair
devices carry Magic's first finger's order, drain on sp/sn, and pn's
core_mos (drain on tp/tn) then finds none: pn stops with "no core MOS found
in the body" at every corner. For these runs only, build/merged/
kumtank_core.spice (generated, not in git) was rewritten with drain and
source exchanged on those four devices (ad/as and pd/ps with them;
electrically the same), by a scratch script in /tmp/alc/tools, and put
back afterwards. Judging from the orientations in the unmerged netlist
(build/extracted/), pn before the merge read only the fingers that Magic
happened to write with their drain on tp/tn, about half of each pair.
