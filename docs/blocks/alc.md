# kumtank_alc: the amplitude loop (a quiet, filtered set point with its start path)

Files: `cells/kumtank_alc.sp` (the block); `benches/alc_step.sp` with
`benches/alcmeas.py` (bench `alc_step`); `benches/startup.sp` with the
`startup` and `startup_long` modes of `benches/oscmeas.py` (benches
`startup` and `startup_long`, `make startup-long`). Ports:
`.subckt kumtank_alc tp tn ibias vbp vdd vss`. vbp is the gate and drain of
the pfet replica in kumtank_core. The block sinks the replica current from
vbp, and that current sets the core's pfet bias (design review R1, R13).

Passes: a first (proportional only), a second (the integral path), the
noise and stability passes made side by side on the second (commits
5149eb8 and 702df75, merged as 16e3300, then F19), and the quiet set point
of this page's first sections (design review R21, R28; commit a7c3cee).
"History" below keeps the earlier passes' figures, trials and attempts.

## Scheme

    swing -> peak detector (vpk) ---------------+--> steering pair (vpk vs vre) -> 1:5 mirror -> vbp
    Ig x Rset (vgbh) -> Rf/Cf filter (vgbf) -> reference (vr) --> OTA, integrating on cx (vre)
                 \-> dead-zone charger (vgbh vs vgbf) -> vgbf   (start path; also full drive into vo)

- Detector: nfet followers xmd1/xmd2, gates AC-coupled to tp/tn and biased
  at vgb, onto the hold vpk. Reference: the twin followers xmr1/xmr2, now
  on the filtered threshold vgbf, onto vr. vgb is the Vgs of four 8/2
  diodes carrying Ig; vgbh = vgb + Ig Rset (Ig a 25 uA copy of ibias,
  Rset about 18 kohm: about 0.44 V).
- Proportional path (steering pair, 50 uA tail, 1:5 mirror into vbp: 0 to
  250 uA) and integral path (OTA on vre, enabled by the pair's other side:
  no windup at full drive) are as in the earlier passes.
- The quiet set point (R21): vgbf = vgb + (Ig Rset low-pass filtered). The
  loop holds vpk = vr, so the swing follows vgbf - vgb; its noise below the
  loop's bandwidth is FM.
- The start path (R28): a comparator between vgbh and vgbf with a dead zone
  of about +-6 mV charges or discharges Cf at up to about 150 uA while they
  differ by more, and adds drive into the output mirror's diode while vgbf
  is low. Inside the dead zone every output of it is off.

## Filter: which difference is filtered

Rf (eight res_high_po_0p35, l 412 each, in series) runs from vgbh to vgbf;
Cf (cap_mim_m3_1, 44.7 um square) from vgbf to vgb, not to vss. Only the
difference Ig Rset is filtered: the flicker of the ibias diode (xbuf.xmd),
of Ig's copies and of the threshold's resistors. vgb, the common bias of
detector and reference, reaches vgbf through Cf at every frequency above
the corner and through Rf below it, so its noise stays common to both
sides. With Cf to vss, vgb's own noise (19 nV/rtHz at 1 MHz at vpk in the
noise pass) would reach the detector and not the reference.

| corner | Rf (Mohm) | Cf (pF) | tau (us) | corner (kHz) | C tau |
|---|---|---|---|---|---|
| tt | 3.29 | 4.02 | 13.2 | 12.0 | 5.3e-17 |
| ss (-40 C, passives high) | 3.52 | 4.50 | 15.8 | 10.0 | 7.1e-17 |
| ff (85 C, passives low) | 3.00 | 3.57 | 10.7 | 14.9 | 3.8e-17 |

Rf and Cf from a scratch .op/.ac of one l 412 resistor (0.01 V across it)
and the 44.7 um MIM alone, at each corner's temperature with signoff's
model files (/tmp/alc/scr/rc2_C.sp). At ff, 85 C the charger's off-state
conduction lowers the effective filter resistance near balance (below):
about 1.3 Mohm, tau about 5 us.

Rf's own thermal noise at vgbf is 4kT / (w^2 C tau) above the corner: 28
nV/rtHz at 100 kHz, 2.8 at 1 MHz at tt; the scratch .noise below reads
22.7 nV/rtHz at vr at 100 kHz from the eight segments. With the
threshold's K of 11.5 MHz/V (architecture) that is about -113 dBc/Hz at
100 kHz and -153 at 1 MHz. R28's bound C tau >= 3.3e-17 puts this term
6 dB under the core and tank at 100 kHz (-104.8 - 6 = -110.8 dBc/Hz); the
amplitude loop's fifth of the budget (-117.8 at tt) would need C tau near
1.7e-16 for Rf alone (for instance 10 pF and 17 us).

## Start path: the dead-zone charger

- Pair xmca (gate vgbh) and xmcb (gate vgbf), nfet 32/0.5, tail from a
  pq unit through an 8/1 nfet diode, copied 1.94 times (49 uA).
- Each drain (qa, qb) has a fixed source of one pq unit (25.9 uA, about 6%
  more than its half of the tail) and a pfet diode (xmdwa, xmdwb) that
  carries only the excess of the pair's current over the fixed source.
  Within the dead zone both sources hold their drains near vdd and both
  diodes carry nothing; the edges are a ratio of like units (pq units
  against a pq unit through the tail mirror), not of unlike devices.
- Outside it, 0.36 of either excess goes back into the tail's diode (loop
  gain about 0.7): the tail rises to about 100 uA, and the outputs stay
  small (1:3 up, 1:1 then 1:4 down), so their gate nodes turn off within
  a few ns.
- Up (vgbf low): xmpu sources three times the excess into vgbf; xmcu2,
  xmcn, xmcg sink 0.9 of that from vgb, so that the charge does not lift
  the vgb diodes (180 uA lifted vgb by 0.2 V, and vgbh, behind Rset and the
  pair's gates, lagged it by tens of mV); xmfs puts 0.25 of the excess
  (up to about 15 uA) into vo, beside the steering pair's 25 uA at balance
  and 50 uA at full drive.
- Down (vgbf high): xmpz copies the excess into an nfet diode xmdz on vgb,
  mirrored four times by xmnd from vgbf to vgb: the charge moves across Cf.
- Bias pq: a private copy of ibias (xmnq, the ibias diode's own 8/0.5,
  100 uA) into four pfet units. On pd, the drains' 1 V steps coupled
  through the fixed sources' gate-drain capacitance and moved pd by 10-25
  mV, Ig (so vgbh - vgb) by 4%, during the charge.
- Output devices L 0.35 um: a 0.15 um pfet leaked 30 nA at Vgs = 0 at ff,
  85 C (8 um wide); 0.35 and 0.5 um leak 3.4 pA there; 0.5 um output
  devices turned on and off too slowly (below).

Dead zone, from a DC sweep of a current into vgbf on main's circuit at
the DC point (scratch deck /tmp/alc/scr/dz_C.sp, the cell of a7c3cee;
vgbf - vgbh read where 2 and 20 nA are pushed in or pulled out):

| corner | vgbf - vgbh at 0 | at -2 / -20 nA (charger sources) | at +2 / +20 nA (charger sinks) |
|---|---|---|---|
| tt | 0.00 mV | -5.8 / -7.8 mV | +6.0 / +8.1 mV |
| ss | 0.00 mV | -7.0 / -9.6 mV | +7.0 / +9.9 mV |
| ff | +1.00 mV | -1.8 / -6.0 mV | +3.6 / +6.6 mV |

Inside the dead zone Rf alone (2 nA moves vgbf by 6.6 mV at tt) holds
vgbf. At ff, 85 C the up output leaks 0.33 nA at the DC point (vgbf sits
1.0 mV above vgbh) and its subthreshold current follows qa, so near
balance the charger adds about 2.4 Mohm across Rf (incremental 1.34 Mohm
between -2 and +2 nA, against 3.0 Mohm of Rf): the filter's corner there
is about 33 kHz instead of 15. vgbh's own noise at the charger's input,
estimated from the noise pass's 120 nV/rtHz at 1 MHz as about 0.5 mV rms
(mostly flicker), stays some 10 sigma inside the edges.

What is left in steady state: the charger's bias (pq 100 uA, the tail's
input 25 uA, the tail 49 uA: main's i_total_ma at tt from 3.644 to 3.809
mA); the outputs' leakage (pA at tt and ss; 0.33 nA and the conductance
above at ff, 85 C); the pair's gate (xmcb) on vgbf and its 4 pF, so the
comparator's inner nodes reach vgbf through the gate capacitance at under
1%. None of its devices is in pn's groups; its noise reaches the loop
only through vgbf.

Full drive whatever Cf holds: at the DC point (op) Cf is open and vgbf =
vgbh, so vr sits 0.32 V above vpk and the replica current is 250 uA
(core_ss loop_gain at ss 2.29, as before). During the power-up Cf is
empty (vgbf at vgb, vr at vpk's level); the up charger is then on, and its
excess into vo brings the drive to full until vgbf is within the dead
zone.

## Benches

- **startup** (deck) runs four analyses: the full-supply operating point
  (vgbf's DC value, startup_op.txt); .noise there, sizing the seeded noise;
  main's own run on the same circuit (kick 1: main's 50 mV .ic, 40 ns,
  main's 2 ps step, last 10 ns written as startup_main.raw); then the
  start-up from the ramp (kick 0 turns the .ic line into 0 V on tp and tn,
  where the unpowered circuit sits). `oscmeas.py startup main` takes t90
  against main's steady swing (the mean per-cycle peak over main's last 10
  ns), not against the run's own end, and prints filt_100ns_v, filt_dc_v
  and filt_err_pct (project row startup_filtered, at most 1%); none of
  these unless both runs oscillate and the start settles in the band plan
  (tests/dead_core.sh: PASS). core_ss keeps plain `oscmeas.py startup`.
- **startup_long** (the same deck, `make startup-long`): tstop 66 us (five
  tau at tt), saved over the last 30 ns, largest step 4.85 ps (half the
  seeded noise's 9.7 ps sample; 10 ps stopped on 'timestep too small' at
  107 ns); `oscmeas.py startup_long` prints the swing over the last 10 ns
  and vgbf at the end against main's steady swing and vgbf's DC value.
- **alc_step**: a 12 uA step out of the detector's hold (xalc.vpk) at 70
  ns, where the first passes stepped ibias by 5%: with the threshold
  filtered at 12 kHz the swing does not follow an ibias step within the
  run by design. 12 uA moves the swing by about +3.5% at tt (4 uA: +1.2%),
  the size of the old step's change.

## Figures (cells of branch alc at a7c3cee)

Each from `signoff sim signoff/kumtank.toml BENCH --corner tt,ss,ff
--samples 0 -j 3 --out /tmp/alc/NAME` (main with its crossings, which
signoff adds for the rows with `at`), pn with `--corner tt` and `--corner
ss`. Band, varactor and core from their merged extractions (build/ of the
worktree), the loop, buffer, tank and wires from their schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| main swing_vpk / buf_vpk | 1.401 / 0.529 | 1.385 / 0.492 | 1.408 / 0.545 |
| main i_total_ma (before: 3.644 at tt) | 3.809 | 3.882 | 3.756 |
| main vstress_v / env_ripple_pct | 1.806 / 0.035 | 1.711 / 0.191 | 1.902 / 0.055 |
| main crossings (-40/85 C x 1.71/1.89 V): swing min, buf min | 1.333, 0.493 | 1.385, 0.476 | 1.238, 0.493 |
| main crossings: stress max, env_ripple_pct max, current max (mA) | 1.902, 0.51, 3.946 | 1.895, 0.67, 4.215 | 1.907, 0.60, 3.756 |
| startup t90_ns | 32.8 | 40.1 | 28.3 |
| startup steady_vpk / final_vs_steady_pct | 1.401 / +0.27 | 1.383 / -0.35 | 1.408 / -0.25 |
| startup filt_100ns_v / filt_dc_v / filt_err_pct | 1.1200 / 1.1190 / 0.09 | 1.1988 / 1.2020 / 0.27 | 1.0272 / 1.0300 / 0.27 |
| alc_step step_pct / overshoot_pct | 3.49 / 2.80 | 2.63 / 0.09 | 3.86 / 11.06 |
| alc_step settle_ns / start_settle_ns | 17.8 / 17.6 | 25.0 / 15.3 | 16.9 / 15.2 |
| tune swing min-max | 1.350-1.470 | 1.327-1.464 | 1.342-1.498 |
| tune vstress_v / var_vstress_v | 1.822 / 1.822 | 1.841 / 1.841 | 1.902 / 1.807 |
| tune f_lo-f_hi (GHz) / overlap_min_pct | 2.174-2.667 / 39.2 | 2.055-2.547 / 37.2 | 2.305-2.796 / 39.6 |
| core_ss loop_gain (code 7, vtune 1.6) | 2.28 | 2.29 | 2.23 |

Runs: main5, startup su4, alc_step as5, tune5, core_ss css5 (all under
/tmp/alc). Every locked and project row these benches judge was met.
tests/dead_core.sh: PASS (main, startup and tune printed no passing
figure on a dead core). `python3 -m pytest tests -q`: 57 passed.

The start at tt (scratch replay of the startup deck's start-up run,
/tmp/alc/scr/sutr_C.sp): pd and Ig come up at 18-25 ns; the charger
wakes once vgbh passes about 0.9 V (the pair's headroom), about 26 ns;
vgbf - vgb rises at about 38 mV/ns (about 150 uA into 4 pF) and comes
within the dead zone at 45-50 ns; vgbf - vgbh overshoots by up to 21.8 mV
(tt, at 54 ns), 37.8 (ff, 50 ns) and 7.2 (ss, 63 ns) before the down side
returns it, and reads +4.3, -0.7 and +1.5 mV at 100 ns. The swing rings
between 1.19 and 1.45 V (tt; ff 1.33-1.55) from 35 to 60 ns while vgbf
settles, then stays within 1.39-1.41 V (tt).

### pn (ESTIMATE) and the loop's groups

`signoff sim signoff/kumtank.toml pn --corner tt --out /tmp/alc/pn_tt`:
pn_100khz_dbc -92.26, pn_1mhz_dbc -118.49, pn_10mhz_dbc -140.74,
fom_dbc -180.56, tail_gain_db 14.11; FM (all slow nodes) -92.5 / -119.6 /
-142.9 dBc/Hz at 100 kHz / 1 MHz / 10 MHz.

| FM group (dBc/Hz at 100 kHz / 1 MHz) | tt now | tt before (R21) |
|---|---|---|
| amplitude loop xalc.vr | -103.4 / -132.1 | -94.2 / -122.0 |
| amplitude loop xalc.vre | -100.6 / -127.0 | -97.7 / -124.7 |
| amplitude loop xalc.vpk | -103.4 / -130.5 | -103.1 / -130.2 |
| amplitude loop xalc.vgb | -112.2 / -139.2 | |
| amplitude loop xalc.vdf | -124.2 / -151.8 | |
| core bias gates | -99.5 / -127.0 | |
| varactor well | -98.6 / -140.7 | |
| vtune (bench driver) | -107.0 / -127.0 | |

vgbh is no longer a group: its 40 fF MIM to vss (xcgh) is gone, and its
noise now reaches the loop only through vgbf (counted at vr). vgbf itself
has its MIM to vgb and is not a group in this pn (the filtered node, for
pn's coming rule on inner MIM plates: xalc.vgbf, with xalc.vgb).

What is left at vr (scratch .noise of v(vr) at main's DC point, tt,
/tmp/alc/scr/nz_tt.sp): 89.7 nV/rtHz at 100 kHz, of which xmr1 and xmr2
(the reference followers, 4/0.15) 56 nV each in flicker, xbuf.xmd 25.9
(filtered; it was about 260), xms2 14.1, Rf's eight segments 22.7; at 1
MHz 33.1, of which xmr1/xmr2 21.6 each, xbuf.xmd 3.0 (was 82 in the noise
pass). The filter took the reference copy's noise off vr (-9 to -10 dB on
the group); what the loop groups carry now is the unfiltered followers'
flicker (vr, vpk) and the integrator's devices (vre), about 21 dB over
the loop's share at 100 kHz and 13 dB at 1 MHz at tt (K^2 S summed over
vr, vre, vpk, vgb and vdf: -97.4 and -124.4 against -117.8 and -137.8).

`signoff sim signoff/kumtank.toml pn --corner ss --out /tmp/alc/pn_ss`:
pn_100khz_dbc -88.41, pn_1mhz_dbc -115.66 (-110.71 in R21's run),
fom_dbc -177.28, tail_gain_db 9.30; FM -88.5 / -116.1 / -141.1.

| FM group at ss (dBc/Hz at 100 kHz / 1 MHz) | ss now | ss before (R21) |
|---|---|---|
| amplitude loop xalc.vr | -98.4 / -127.0 | -88.3 / -116.2 |
| amplitude loop xalc.vre | -99.6 / -125.3 | -94.4 / -121.6 |
| amplitude loop xalc.vpk | -100.0 / -127.1 | -99.5 / -126.6 |
| amplitude loop xalc.vgb | -104.8 / -132.1 | |
| amplitude loop xalc.vdf | -117.2 / -145.1 | |
| core bias gates | -92.8 / -120.5 | |
| varactor well | -101.1 / -143.2 | |

At ss the loop's groups sum to about -94.1 / -121.2 against a share of
-119.1 / -139.3.

Start-up at the band's ends (`signoff sim signoff/kumtank.toml startup
--corner tt,ss,ff --samples 0 -j 1 --at code=K --out /tmp/alc/su_codeK`):

| code | t90_ns tt / ss / ff | filt_err_pct tt / ss / ff |
|---|---|---|
| 0 | 29.9 / 35.9 / 25.2 | 0.06 / 0.33 / 0.37 |
| 7 | 34.7 / 41.8 / 30.4 | 0.16 / 0.19 / 0.28 |

## startup-long (five filter time constants)

Result pending at the time of writing (the run takes about six hours on
one core): `signoff sim signoff/kumtank.toml startup_long --corner tt
--samples 0 --at tstop=66u --at tsave=65.97u --at tmax=4.85p --out
/tmp/alc/long/startup_long` (the recipe of `make startup-long`).

## Attempts of this pass (the start path)

All replays in scratch decks (/tmp/alc/scr) of the startup deck's
start-up run, tt and ff, with the dead zone swept as above.

1. A charger with fixed sources of 0.55 of a pd unit against a 25 uA tail
   from an nfet mirror: dead zone +-27 mV at tt and ss (the tail came out
   5% low, so 15% instead of 10% of margin), and at ff the outputs (L 0.25,
   fixed source's drop 0.2 V) leaked 0.64 nA: vgbf 1.9 mV high.
2. The vgbf side's load a pfet diode and its copy (1.1 to 1.22 times) on
   the vgbh side: the copy sat at half its diode's drain voltage, and with
   L 0.25 it delivered 22% less, so the charger stayed on at balance
   (vgbf 10 mV above vgbh at the DC point). L 0.5 helped; the edges came to
   3-7 mV, but an empty qb (vdd, the vgbf side cut off during the charge)
   took about 8 ns to come down, and the charger overshot by 0.2 V.
3. A bleed of 3 uA to keep qb alive: edges 9-15 mV, and qb still came down
   at a few mV/ns.
4. Fixed sources of one unit each (the final comparator) with a 50 uA tail
   and 1:4 to 1:8 outputs (130 um of output gate): vgbf overshot 15-60 mV;
   the output gates, fully on during the charge, turned off in tens of ns.
5. A coarse stage (edge about 50 mV, 180 uA) beside a fine one: still an
   overshoot of 15-25 mV, and the charge current into the vgb diodes lifted
   vgb by 0.2 V while vgbh lagged behind Rset and the pairs' gates (the
   0.9 sink from vgb and the removal of xcgh came from here); the fixed
   sources on pd moved Ig by 4% (the private pq came from here).
6. Output mirrors at L 0.5 against L 0.35 diodes (a higher threshold at the
   output, for less subthreshold tail): no overshoot, but too weak (about
   100 uA at tt, vgbf 11 mV short at 100 ns); all the mirrors at L 0.5:
   ff leaked less (0.36 mV), but ss charged late and sat 15 mV over at 100
   ns.
7. The final stage with a 1:3.5 up output: ss sat 9 mV over at 100 ns;
   1:3 kept.

## Open

- At ff, 85 C the charger's subthreshold output current leaves about 2.4
  Mohm across Rf near balance (tau about 5 us there) and 1 mV of offset;
  deeper off-states (a larger margin in the fixed sources, at the cost of a
  wider dead zone, or a series switch in the outputs) are the next step.
- The charger delivers about 150 uA (0.45 V in 12 ns), short of C dV / 10
  ns (178 uA for 4 pF): a stronger output overshot at ss.
- The start rings (swing 1.2-1.45 V) for some 30 ns while vgbf settles.
- The loop groups stay over their share (above): the reference and
  detector followers (4/0.15) and the integrator's devices are not behind
  the filter.
- alc_overshoot with ss transistors and passives low (-40 C, 1.71 V):
  38.8% against the project's 30 (35.7% on the cells before the OTA's
  load was degenerated; alc_step outside CI, F30).
- Not run: mismatch samples (the dead zone's edges against the pair's and
  units' offsets), startup at the crossings, srcres, push, the model
  bench, pn at ff. openpin (tt, ss, ff; /tmp/alc/openpin5) met its three
  rows: swing 1.420 / 1.407 / 1.430 V, pin 0.051 / 0.073 / 0.030 V.

## The OTA's load (docs/failures.md F30)

Once pn took the loop's devices at the loop's bias in oscillation (F30),
the OTA's 2/1 mirror load (xmla, xmlb) was the largest of the loop's
steered devices at every corner (-111.2 dBc/Hz each at 1 MHz at ss): its
flicker enters vre, whose current moves the swing and so f (the FM step's
K_I of vre -1986 kHz/uA at ss, -827 at tt, -204 at ff). The load is now
3/0.67 on 10 kohm each (res_high_po l 9.2): W/L 4.5 at the 2/1's area,
with gm R about 1. vre sits at 0.27 V at ff and the 10 kohm drops 0.08 V
there, so the load's W/L was raised to keep xmlb's Vdsat (0.14 V at ff,
0.19 at 2/1) under its Vds (0.20 V); a larger area slowed the start's
recovery, which waits for the mirror (attempts in F30).

| figure | tt | ss | ff |
|---|---|---|---|
| the steered devices' term at 1 MHz, held (dBc/Hz; before, pn of edafc89) | -117.19 (-112.48) | -111.50 (-107.93) | -128.26 (-123.54) |
| pn_1mhz_dbc (before) | -114.25 (-111.47) | -108.94 (-106.87) | -120.08 (-119.16) |
| alc_step overshoot_pct / settle_ns / start_settle_ns | 4.27 / 17.1 / 17.6 | 0.13 / 23.8 / 16.7 | 12.4 / 16.9 / 15.6 |
| main swing_vpk / i_total_ma | 1.386 / 3.799 | 1.376 / 3.888 | 1.390 / 3.738 |

pn and alc_step from `signoff run signoff/kumtank.toml` on these cells in
a scratch worktree (the CI run of 44029ed printed the same). alc_step at two crossings
(`signoff sim` with a configuration adding the corners, scratch copies):
with ff transistors and passives high at 85 C, 1.89 V start_settle 28.5 ns
(27.6 on the cells before); with ss transistors and passives low at
-40 C, 1.71 V the overshoot 38.8% (35.7% before; the project's limit 30,
a crossing that CI does not run: open below).

## History: the earlier passes

The sections below are the earlier passes' notes as they stood before the
quiet set point (commit 8591232's page), kept for their figures, trials
and attempts. Since then: the reference followers' gates moved from vgbh
to vgbf; vgbh lost its 40 fF MIM (xcgh); vgbh and vgb no longer follow an
ibias step within 2 ns at the reference (the filter); alc_step steps the
detector's hold, not ibias. The cell's former header and device comments
(the reasons and the history of each size) are summarised in "Sizes" and
"Attempts that failed" below.

### Scheme

A proportional-integral loop around the core:

    swing -> peak detector (vpk) --+--> steering pair (vpk vs vre) -> 1:5 mirror -> replica current (vbp)
    ibias x Rset -> reference (vr) +--> OTA, integrating on cx (vre), enabled by the pair's other side

- **Detector and threshold** (as in the first pass). The detector is a
  full-wave nfet follower pair with its gates AC-coupled to tp and tn. Its
  reference is a matched follower pair at vgbh = vgb + Ig Rset, where Ig is
  a copy of ibias and Rset is res_high_po. The threshold is therefore
  ibias times a poly resistance, never a fraction of vdd. In these runs
  dvpk/dA_diff was about 0.35. Since the noise pass, vgb (the common bias
  of detector and reference) is the Vgs of an nfet diode carrying Ig, not
  Ig times a second resistor (see "Noise").
- **Proportional path** (fast). A 6/0.15 pfet pair (96/0.15 until the
  stability pass) compares vpk with vre and steers a 50 uA copy of ibias.
  The vpk side feeds a 1:5 nfet mirror,
  giving 0 to 250 uA of replica current. Its loop gain (about 2-3 with the
  96 um pair, less with 6 um; not measured) is bounded by the core's
  response of about 5 ns.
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

### Sizes (the reasons are beside the devices in the cell)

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
| cx | MIM 8 um (about 0.13 pF; 5 um until the third pass) | integral rate; see "Third pass" and the trials below |
| hold caps xcpk, xcr | MIM 6 um (72 fF; 11 um, 0.24 pF, until the third pass) | the detector follows a falling envelope at 25 uA / C = 0.35 V/ns |
| rx | res_high_po l 115 (about 125 kohm; l 140, 150 kohm, until F19) from vr to vre | DC gain about 5, and vre returns within a few ns after the start-up winds it up; rx follows the poly's corner, and at 150 kohm the start with ff transistors and passives high settled in 30.7 ns (limit 30), 28.0 at l 115 (docs/failures.md F19) |
| proportional path | steering pair 6/0.15 (96/0.15 until the third pass); tail, mirror as the first pass | see "Third pass" |

The added current is about 35 uA at balance (the va-copy branch, about 25
uA, and the OTA, about 10 uA); the Ig copy is 103 uA, the sinks about 45
uA each. main's i_total_ma rose by about 0.1 mA (3.51 -> 3.61 at tt).

### Figures of the second pass (schematic of the ALC; band and varactor from their extractions as the tree stood; `--samples 0`)

These are the second pass's figures, kept for comparison.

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

### Figures, noise pass (commit 5149eb8; schematic of the ALC; band, varactor and core from their merged extractions, `make extract` at 299d58e)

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

#### pn's groups at 1 MHz (dBc/Hz, ESTIMATE)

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


### Stability pass (commit 702df75): stable at the crossings of the specification's ranges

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

#### Figures (third pass)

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
the row still belongs there; it was not edited here. (It left the list
once CI met it at every corner.)

**Codes and vtune** (outside the signoff runs). These are replays of the
main deck for 80 ns at band codes 0 and 7 and vtune 0.2 and 1.6. They ran
at ff/-40 C/1.89 V, ss_plow/-40 C/1.89 V, tt/-40 C/1.89 V,
ff_phigh/-40 C/1.71 V and ss. The envelope's spread over 30-40 ns is at
most 1.6%, at ss_plow/-40 C/1.89 V, code 0, vtune 1.6, where it decays.
With the 12 um pair and 98 fF cx that case read 8.3%.
ff_phigh/-40 C/1.71 V at code 0 still drifts down slowly: 2.9% over
30-80 ns, one way, with no ring. Code 0 has the highest Rp, so its loop
gain is highest.

#### Trials (scratch replays, one corner each; the first cut as committed otherwise)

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

#### For the port onto the noise pass (sinks, hold caps, threshold)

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

#### Not run in this pass

- **pn.** `signoff sim signoff/kumtank.toml pn --corner ss` exited with
  "pn: ERROR: no core MOS found in the body" on this tree, where the core
  is drawn and its fingers merged. That is a pn-bench matter, not this
  cell's. The pair's higher flicker is therefore unmeasured.
- The loop's gain and phase.
- Mismatch samples.
- srcres and push.
- startup at codes 0 and 7.
- tune at the crossings.

### Loop gain and phase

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

Third pass: the step response at the three corners did not show a margin
that held at the crossings. The second pass read 4-18% overshoot at tt, ss
and ff, and the same cell squegged at -40 C with res and cap low. Stability
is now shown by main's env_ripple_pct at every crossing and by long
replays at codes 0 and 7 ("Third pass"), not by a gain-phase measurement.

### The slow drift (first pass, settle_ns 37-51 ns)

It was the threshold. After the ibias step, vr moved by about 40 mV with a
time constant of about 10 ns: vgbh and vgb each had 0.2 pF against tens of
kohm. Once the loop has gain, the swing follows the threshold, so
settle_ns measured the threshold's RC. With 40 fF the threshold settles in
about 2 ns. The remaining tail in settle_ns is the integral path. Other
biases fed from ibias (the varactor's well) move the tank only slightly,
and the loop now suppresses that.

### Attempts that failed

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


### Noise (docs/failures.md F15)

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

#### What pn counts (not changed here; pn/ is not this block's)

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

### Slow nodes for the phase-noise bench (FM groups)

- vre: the integrator. rx is about 125 kohm (150 until F19), its 4kTR filtered by cx with
  the loop around it.
- vgbh and vgb: the threshold, res_high_po with 40 fF each. Their
  resistors' noise is now filtered above about 100 MHz rather than 30 MHz.
- vpk and vr: 72 fF each (0.24 pF until the third pass).

- vgbh and vgb: the threshold (Rset into the vgb diode), 40 fF each.
- vpk and vr: 0.24 pF each.
- vdf: the followers' drains, 50 fF (K under 1 MHz/V: below -150 dBc/Hz).
- The OTA's source resistors.
- In the core: vbp and gp1/gp2.

The loop's bandwidth (crossover some tens of MHz) passes its noise at
1 MHz to the replica current.

### pn on the merged core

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

### The cell as merged (commit 16e3300)

Since (F19): rx 150 -> 125 kohm (l 115). alc_step start_settle_ns 18.0 /
15.8 / 15.6 ns at tt/ss/ff, 28.0 with ff transistors and passives high
(30.7 with 150 kohm); main swing 1.402 / 1.385 / 1.407 V; pn at tt
-115.06 dBc/Hz. The table below is of 150 kohm (docs/failures.md F19).

The noise pass's cell with the stability pass's five device lines
(xma/xmb 6/0.15, xcpk/xcr 6 um, xcx 8 um); nothing else changed. Its
sinks carry about 45 uA in oscillation (the noise pass's 8/2), so the hold
caps drain at about 0.6 V/ns, above the 0.35 V/ns the stability pass asks.
Runs: `signoff sim ... --samples 0 --out /tmp/kt/v1/...` (main with `--at
temp=-40,85 --at vdd=1.71,1.89` at each corner; main at ss with res/cap
low and at ff with res/cap high from a configuration with those two
corners; alc_step, startup, core_ss, tune ff), pn with the estimate of
commit c8b5cf9 (`/tmp/kt/v2`), and `make crossings` on commit 16e3300
(docs/review.md).

| figure | tt | ss | ff |
|---|---|---|---|
| main swing_vpk / env_ripple_pct | 1.398 / 0.02 | 1.388 / 0.29 | 1.399 / 0.03 |
| main env_ripple_pct at -40/85 C x 1.71/1.89 V, largest | 0.81 | 0.99 | 0.46 |
| main swing_vpk over those four | 1.331-1.459 | 1.388-1.519 | 1.232-1.399 |
| alc_step overshoot_pct / settle_ns / start_settle_ns | 0.28 / 24.1 / 19.3 | 0.12 / 45.6 / 17.1 | 0.55 / 15.7 / 16.4 |
| startup t90_ns | 31.4 | 36.9 | 27.5 |
| core_ss loop_gain at ss, code 7, vtune 1.6 | | 2.29 (crossing ss/-40 C/1.71 V, the ss corner) | |
| tune ff: swing min-max / vstress_v / var_vstress_v | | | 1.337-1.487 / 1.902 / 1.806 |
| pn pn_1mhz_dbc (ESTIMATE) | -114.89 | -110.32 | -121.10 |

At ss with passives low the envelope spread reads 0.18% at 1.71 V, and
4.996% at -40 C/1.89 V (not a corner or crossing of the specification:
1.89 V with ss transistors and passives low): a damped ring that has died
away by 60 ns (a 150 ns run: 1.15-1.33 V at 10-35 ns, 1.248-1.250 V from
70 ns on), where the stability pass's cell read 0.09%; the noise pass's
slower output mirror (8/0.5 units with 4 kohm, a pole of 2-3 ns) takes
some of the margin back. With ff transistors and passives high the swing
is 1.585 V at mid-band and up to 1.672 V at the top of the band (tune),
where a varactor's gate to well reached 2.044 V (signoff/pending then): the set
point is a fixed ibias copy times a poly Rset, and it follows the poly's
corner. Mended by F19 (docs/failures.md): the varactor's well from a
diode's Vgs and rx 125 kohm; make crossings on 2b7ccb6 reads 1.910 V at
most there and a start settling in 28.0 ns, and the row left
signoff/pending.

## Failures met

Short notes of this pass (quiet set point, start path), for
docs/failures.md. Runs: scratch replays of the startup deck's start-up
run and DC sweeps of a current into vgbf (/tmp/alc/scr), on the cell as
it stood at each step.

- **A charger whose dead zone is a ratio of unlike devices.** Seen: fixed
  pfet sources of 0.55 of a pd unit against a 25 uA tail from an nfet
  mirror: the dead zone was +-27 mV at tt and ss, not +-7. Cause: the nfet
  tail came out 5% low at its lower drain voltage, so the margin was 15%,
  not 10%. Fix: the sources one pq unit each, the tail a pq unit through
  an nfet mirror; the edge is then a ratio of like units (+-6 mV at tt).
- **A copy at half its diode's drain voltage keeps the charger on.** Seen:
  the vgbf side's pfet diode copied 1.1-1.22 times onto the vgbh side (L
  0.25): vgbf 10 mV above vgbh at the DC point, the up output on. Cause:
  the copy's drain sat about 0.5 V under its diode's; at L 0.25 it gave 22%
  less. Fix: no copy in the comparison (attempt 4 on).
- **Late turn-off: the filter overshot 15-200 mV.** Seen: a diode node cut
  off during the charge (qb at vdd) took 8 ns to come down, and 1:4 to 1:8
  output mirrors (130 um of gate on qa) turned off in tens of ns: vgbf
  0.2 V, then 15-60 mV, past vgbh. Cause: near the edge only the small
  excess current moves a large gate node. Fix: small output mirrors (1:3)
  and the tail raised by the excess itself (loop gain about 0.7), so that
  the current is there while charging and gone with the excess: 7-38 mV at
  50-63 ns, within 5 mV at 100 ns.
- **The charge moved the threshold it charges to.** Seen: 180 uA into the
  vgb diodes lifted vgb by 0.2 V, and vgbh (behind Rset and 0.4 pF of
  gates) lagged it; the fixed sources' drains, stepping 1 V, moved pd by
  10-25 mV through gate-drain capacitance, and Ig (vgbh - vgb) by 4% at
  ff. Cause: the charger shared vgb's diode and pd with the threshold.
  Fix: 0.9 of the up current sunk from vgb; xcgh (vgbh's 40 fF) removed;
  the charger on its own ibias copy and pfet diode (pq).
- **An output at L 0.15 leaks into the filter.** Seen: a pfet 8/0.15 at
  Vgs = 0 leaks 30 nA at ff, 85 C (3 pA at L 0.35): through 3 Mohm that is
  volts. Fix: L 0.35 outputs; what is left at ff, 85 C is 0.33 nA and a
  2.4 Mohm conductance across Rf near balance (Open).
