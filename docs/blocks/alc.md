# kumtank_alc: the amplitude loop (second pass)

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
| Rset | res_high_po_0p35 l 19.5 (about 0.47 V at 25 uA) | with vpk = vr, the mid-band swing is 1.34 ss / 1.39 tt / 1.42 ff |
| threshold caps xcgh, xcg | MIM 4.5 um (40 fF) each, down from 0.2 pF | the threshold settles in about 2 ns after an ibias step (see "The slow drift") |
| OTA | tail xmit 1.6/0.5 (0.4 of xmt1's copy of the va side, about 10 uA at balance); pfets 2/0.5; sources 2 x res_high_po l 18.3 (20 kohm); load nfet 2/1 | gm about 40 uS, linear over about +-0.2 V |
| cx | MIM 5 um (about 50 fF) | integral rate; see the trials below |
| rx | res_high_po l 140 (about 150 kohm) from vr to vre | DC gain about 6, and vre returns within a few ns after the start-up winds it up |
| proportional path | as the first pass | stable, with overshoot of 5-6% on its own |

The added current is about 35 uA at balance (the va-copy branch, about 25 uA, and the OTA, about 10 uA).

## Figures (schematic of the ALC; band and varactor from their extractions as the tree stood; `--samples 0`)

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

**Open.** At ff, tune's largest swing is 1.506 V and its stress figure is
1.9555 V, on the band array's switch at code 1, vtune 0.9 (the first pass
read 1.937 V). Main and tune measure over 30-40 ns. At ff the start-up's
overshoot is not fully gone by then: alc_step's value at 60-70 ns is
1.408 V, against main's 1.422 V at 30-40 ns. The ff top needs either more
integral gain without a slower start (the trials below show the trade) or
a lower set point, and a lower set point pushes ss below 1.30 V.

**Not run:** the crossings (ss/85 C/1.71 V, ff/-40 C/1.89 V,
ff/85 C/1.71 V), tune at tt, pn, mismatch samples, and a loop-gain/phase
measurement.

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
- vpk and vr: 0.24 pF each.
- The OTA's source resistors.
- In the core: vbp and gp1/gp2.

The loop's bandwidth (crossover some tens of MHz) passes its noise at
1 MHz to the replica current.
