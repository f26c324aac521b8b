# pn/: the phase-noise ESTIMATE

Every figure on this page and in the bench's printout is an **ESTIMATE**:
ngspice has no periodic noise analysis and its devices are silent in
transient. The estimate combines an impulse sensitivity function (ISF) from
charge kicks with `.noise` densities at bias points along the cycle.

Files: `pn/isf.py` (the method: netlist reading, ngspice I/O, ISF, device
noise, FM, the fixture), `pn/kumtank_pn.py` (Kumtank and the tail rival:
noise sources, FM groups, printout; imports isf only), `pn/pn.py` (the entry
point of the command bench and of the fixture; imports both; design review
R20), `tests/test_pn.py`, `tests/cases/pn/rlc.sp` (the ideal fixture, test
only).

## Method

1. **Settle.** The bench of benches/main.sp around the body
   (cells/kumtank_body.inc at top level, so tp tn sp sn are top-level nets):
   vdd {vdd} through 1 ohm + 1 nH, vss likewise, vtune 0.9 V through 1 kohm,
   code 4, ibias 100 uA with 1 Mohm, 100 fF MIM per output. 40 ns from the
   DC point with `.ic` on tp/tn (no `uic`: see "Findings"). The state is
   interpolated at the last rising zero crossing of v(tp)-v(tn): every node
   voltage, inner nodes included, and every inductor current (5). Every
   block comes from `$SIGNOFF_NETLIST`, which holds each block that the
   bench's `cell` list names (extracted where drawn); none is read from
   cells/, and the log names the subcircuits used (design review R19). The
   two body files (the macro's wiring) are copied to `$SIGNOFF_DIR/bodies`
   first, so that an edit during the run cannot mix versions.
2. **Restore.** Each run starts with `.ic v(node)=...` for every node, `tran
   ... uic`, and `alter @l.x.l1[ic] = i` for each inductor. Each kicked run is
   compared with a clean run from the same state, so a restore glitch cancels;
   the clean run must stay within 3% of the settled amplitude and 0.3% of its
   frequency, and two clean runs in separate ngspice processes must agree.
3. **ISF.** Kick q = 1% of C_node V_pk,tp (C_node = 2 / (w0^2 L_tank)) as a
   Gaussian current pulse (sigma 3 ps) at phase k/16 (k = 0..15) after the
   crossing, one period in, into tp; the same q into sp and sn (their own
   C V is ~25x smaller and their shift would sink into the numerical floor).
   Source nodes repeat every half period, so they take 8 phases. Each run
   lasts 20 ns, as specified; h(k) = dphi/q in rad/C, dphi from all zero
   crossings (both edges, interpolated) over the run's last 4 ns (15.5-19.5
   ns), against the clean run. Every run is its own ngspice process. tn = tp
   shifted half a period. The kick is a B-source driven by two DC sources
   (amplitude and time) so that it sets no breakpoint, and the clean run
   holds the same source at zero amplitude: with a PULSE kick the
   breakpoints restarted the integration at first order and kicked and clean
   runs drifted apart by about 0.3 mrad over 20 ns whatever the kick's sign
   (traced in docs/failures.md F14; design review R18). Sign and linearity:
   -q at the phase of largest |h| and half a period later must give -h
   within 10% at the end of the run; the +q and -q phases are traced in
   4 ns windows along the run in the log, and the worst disagreement is
   printed as `isf_pm_agree_pct`.
4. **Device noise.** Each MOS that drives the tank (read from the netlist:
   drain on tp or tn; for the rival also the nfet from the pairs' source node
   to a supply) is copied into
   a measurement deck once per phase, its four terminals held by DC sources
   at the clean run's voltages at that phase; a 1 ohm CCVS reads the drain
   source's current; `.noise` from 100 kHz to 1 GHz. S_w = density at 1 GHz,
   S_f(df) = density at df less S_w. A drain current sees h(d) - h(s).
5. **Passive losses.** Tank inductor series R as its equivalent current
   across the tank at f0: 4kT R / (R^2 + (w0 L)^2), h(tp) - h(tn). Source
   inductors' series R likewise at 2 f0: 4kT R / (R^2 + (2 w0 L)^2).
6. **Sum.** Per source
   `L(dw) = [mean(h^2 S_w) + mean(h sqrt(S_f))^2] / (2 dw^2)`, summed
   (one-sided densities; L is single-sideband relative to the carrier).
7. **FM (R10).** Bias nodes whose noise moves the frequency: vtune (a step
   of the bench's source), the varactor's gates (its capacitor pfets' gates,
   on vss through about 1.2 kohm) and well, the band x nodes (switch on /
   off), the core's bias gates (the AC-coupled pfet gates, biased from the
   replica that the amplitude loop feeds), each decoupled node of the
   amplitude loop (its threshold, detector and reference holds: a net of
   kumtank_alc with a MIM to a supply, one group each), and for the rival
   the tail's gate. The bias devices' own noise (mirrors, gate resistors,
   the loop's devices) enters here, through .noise of those nodes, not
   through the ISF. One step run per group, all its nodes stepped together:
   by 5 mV through `.ic` where the node holds it (a slow node), else (a
   node that settles within the run: the varactor gates, the core's bias
   gates, the loop's nodes) by a DC current into each node, scaled once so
   that it moves about 5 mV; K = df / (the node's held step), from the drift
   of crossing times over 2.5-20 ns against the clean run, with the
   amplitude loop running, so a node inside the loop gets the closed loop's
   K. K per node = K_group / n (equal by symmetry). Then `.noise` at the DC
   point of sum K_i v(node_i), built from a VCVS chain in the measurement
   deck, so correlated node noise adds coherently:
   `L_fm = S_fm / (2 df^2)` (= K^2 S_v / (2 df^2) for one node). At the DC
   point the amplitude loop is at full drive and does not answer, so S_v of
   a node inside the loop holds the loop's own output noise without the
   loop's suppression. **Closed-loop nodes.** For the groups stepped by a
   current, K_I = df / I is what a current put into each node of the group
   does in oscillation (the step run: the loop and every other node free;
   K_I = K n step / I). At the DC point the same currents, one group at a
   time, give the groups' DC impedance matrix Z (the deck `zopen`: Z[g][h]
   the mean move of group g's nodes per ampere into each node of group h).
   The currents that reach the nodes, i, give the voltages that .noise
   reads there, v = Z i, and the frequency moves by K_I . i = K_I . Z^-1 v:
   the VCVS chain uses the effective gains w = Z^-T K_I (w / n on each of a
   group's n nodes). On one node alone this is K z_closed / z_open
   (z_closed = step / I): a node inside the loop holds less than at the DC
   point, since the loop answers it (the core's bias gates read z_closed
   1939 ohm against z_open 11570 at tt; the varactor gates, outside the
   loop, 1190 against 1201). Off the diagonal it counts once the noise
   that one node passes on to another: the threshold vgbh reaches the
   reference vr through its follower and vr the integrator vre through rx,
   and K of each, stepped with the others free, already holds the path to
   the next; summed node by node, the threshold's noise was counted on
   all three (about +9 dB at ss). A node counts as holding an `.ic` step
   only if it keeps half of it to the end of the run (the loop's
   integrator vre kept 1.1 of 5 mV and is stepped by a current). The log
   prints Z, and for each current-stepped group K, z_closed / z_open and
   the effective gain. What stays approximate: Z is a DC impedance at the
   DC point (the loop's nodes have their poles above 20 MHz, so it holds
   at 1 MHz, and at 100 kHz better), the noise currents are taken equal on
   a group's nodes, and the loop's OTA, off at the DC point, adds no
   noise there. Tests: a resistor network's Z, and a follower chain whose
   upstream node's noise is counted once (tests/test_pn.py).
   **Orientation.** An extracted netlist names either diffusion the drain:
   Magic wrote half of the core's fingers with the tank node as source,
   and until the fingers were merged this estimate took only the fingers
   whose drain was on tp/tn (half the core's channel noise). Every MOS is
   now oriented as a schematic would name it (the tank or tail side the
   drain, a supply the source; `oriented`) before the sources are read
   (docs/failures.md F18).
8. **FM budget (design review R29).** Every FM group but the bench's
   1 kohm vtune driver, together, should sit at least 6 dB under the core
   and tank (the ISF sources: the core's devices, the tank's and the source
   inductors' series R) at 100 kHz and at 1 MHz, at every corner. That
   budget is shared equally by the five parts that carry those groups: the
   amplitude loop (each of its nodes), the core's bias gates, the
   varactor's gates, the varactor's n-well, and the band x nodes (on and
   off), each a fifth of the budget, 7 dB under it. A group that belongs to
   no part stops the estimate (a new bias node cannot go unbudgeted). Each
   part and the rest together are summed coherently: the `.noise` of the FM
   deck carries one VCVS chain a part and one for the rest, besides the
   chain of every group. The printout gives, for Kumtank, a line per part
   against its share and one for the rest against the budget, each marked
   OVER or under with its margin in dB, and the figures core_tank_100khz_dbc,
   core_tank_1mhz_dbc, fm_rest_100khz_dbc and fm_rest_1mhz_dbc. The
   per-group lines above them sum each group's nodes without their
   correlation; the part lines keep it. The budget and the shares are the
   project's own (they gate nothing).
   **A filter's C across two inner nodes.** The amplitude loop's groups
   are every plate of a kumtank_alc MIM that is neither a supply nor on
   tp/tn. A plate whose only MIM goes to another inner node (the set
   point's vgbf, with its 4 pF to vgb) is read against that node, in the
   step (its held move less the other node's) and in the `.noise` (a VCVS
   across the two): its FM is that of the filtered difference, and the
   common part is counted once, on the other node's own group. Read
   against ground, vgbf's group had read -103.7 / -133.7 dBc/Hz at tt
   (vgb's noise counted again); against vgb -107.2 / -148.5 (pn at tt on
   the cells of 24b8a93, before and after, commits 0bc4784's estimate and
   24b8a93's). A MIM between two inner nodes neither of which has a MIM to
   a supply stops the estimate (tests/test_pn.py).
   **vtune.** The vtune group is stepped at the varactors' node itself: the
   bench's source and `.ic` on the node move together, so the node holds
   its step from the run's start and K is not read from a step still
   settling behind the driver's pole and the node's MIM (R29). The node's
   noise at the DC point is the driver's, through that pole.
9. **FOM** = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P =
   vdd x the cycle-average core current (through the pfet source inductor).

Left out of this first cut (named in the printout): buffer, varactor and
band-switch channel noise; the source inductors' R at low frequency (it acts
as supply pushing, below -150 dBc/Hz at 1 MHz for 6 ohm); bench supply noise.
The FM `.noise` runs at the DC point, not in oscillation, so the core's
noise reaching the slow nodes is taken at DC-point bias.

## Tests (`python3 -m pytest tests/test_pn.py -q`, about 6 s)

- Ideal RLC (differential, 1 kohm, 1 pF a side, 4.4 nH a side, tanh
  restorer): the estimate is -121.143 dBc/Hz at 1 MHz against
  kT w0^2 R / (Q^2 V^2 dw^2) = -121.146 (0.003 dB), 20 dB a decade.
- R doubled with gm halved (same amplitude, 0.739 V): -124.160 against
  -124.155, a move of -3.017 dB.
- ISF sign and size: h > 0 at the rising crossing, h(0) = 1/(C V) within 5%.
- FM line against typed numbers (K 50 MHz/V, S_v 1e-16, 1 MHz: 1.25e-13),
  both signs of K, and the FM summing path.
- isf_line against closed forms (white, flicker with an even part, odd
  cancellation); crossings, phase and frequency shift on sines.
- The `.noise` paths: a 1 kohm stand-in device gives 4kT/R; the VCVS chain
  gives K1^2 4kT R1 + K2^2 4kT R2.
- Failures exit non-zero with a message and print no figure: missing header,
  missing netlist, garbled SIGNOFF_VDD, garbled wrdata/rawfile, an ngspice
  error, a dead oscillator (loop gain 0.5), a missing fixture.

## Runs at every corner with the FM budget (the quiet set point, the vtune filter, the quiet well)

The CI run of commit 2bfb8c3 (`.ci/run` on a clean clone with an empty HOME;
the logs build/signoff/kumtank/spec/pn/C/command.log): the core, varactor,
band array and buffer extracted, the amplitude loop a schematic. ESTIMATES,
dBc/Hz at 100 kHz / 1 MHz.

| figure | tt | ss | ff |
|---|---|---|---|
| pn_1mhz_dbc (row: at most -108; the project's target -122.0 / -123.5 / -120.5) | -118.02 | -115.41 | -120.88 |
| pn_100khz_dbc (target at tt: at most -100) | -91.63 | -87.74 | -98.99 |
| pn_10mhz_dbc | -140.77 | -139.96 | -141.63 |
| fom_dbc (target at tt: at most -184) | -180.11 | -177.04 | -183.32 |
| tail_gain_db (stretch: at least 6) | 13.60 | 9.04 | 17.52 |
| tail_vds_min_v (R7: at least 0.3) | 0.369 | 0.212 (the rival's tail leaves saturation; pn says so) | 0.542 |
| core and tank (core_tank_*) | -104.7 / -124.8 | -106.4 / -126.5 | -103.1 / -123.1 |
| every group but the vtune driver (fm_rest_*) | -92.0 / -119.8 | -87.8 / -116.0 | -102.3 / -128.4 |
| its budget (6 dB under the core and tank) | -110.7 / -130.8 | -112.4 / -132.5 | -109.1 / -129.1 |

The budget's parts (each summed coherently) against their shares (a fifth
of the budget: -117.7 / -137.8 at tt, -119.4 / -139.5 at ss, -116.1 /
-136.1 at ff); OVER where above:

| part | tt | ss | ff |
|---|---|---|---|
| amplitude loop | -95.3 / -123.5 OVER | -92.6 / -120.9 OVER | -105.3 / -134.2 OVER |
| core bias gates | -96.4 / -124.1 OVER | -89.7 / -117.6 OVER | -106.4 / -133.9 OVER |
| varactor gates | -110.4 / -131.7 OVER | -112.0 / -133.5 OVER | -111.1 / -132.1 OVER |
| varactor well | -119.9 / -148.5 under | -123.9 / -152.5 under | -119.7 / -149.0 under |
| band x (on and off) | -118.1 / -138.6 under | -118.7 / -139.2 OVER (+0.7 / +0.3 dB) | -118.5 / -138.9 under |

Each group alone (its nodes summed without their correlation):

| FM group | tt | ss | ff |
|---|---|---|---|
| vtune (the bench's 1 kohm driver; no share) | -107.2 / -127.2 | -109.2 / -129.3 | -107.2 / -127.2 |
| core bias gates | -99.3 / -126.9 | -92.7 / -120.4 | -109.4 / -136.7 |
| varactor gates | -111.1 / -131.8 | -112.8 / -133.7 | -111.7 / -132.3 |
| varactor well | -119.9 / -148.5 | -123.9 / -152.5 | -119.7 / -149.0 |
| band x (on) | -151.7 / -171.8 | -146.0 / -166.2 | -155.2 / -175.3 |
| band x (off) | -120.9 / -141.3 | -121.5 / -142.0 | -121.3 / -141.6 |
| amplitude loop xalc.vdf | -123.4 / -151.0 | -116.8 / -144.7 | -135.5 / -162.9 |
| amplitude loop xalc.vgb | -110.7 / -137.7 | -104.2 / -131.5 | -125.9 / -152.5 |
| amplitude loop xalc.vgbf (against vgb) | -107.2 / -148.5 | -104.5 / -146.4 | -115.2 / -157.5 |
| amplitude loop xalc.vpk | -102.3 / -129.5 | -99.5 / -126.6 | -111.7 / -138.8 |
| amplitude loop xalc.vr | -101.9 / -130.6 | -97.7 / -126.4 | -113.9 / -143.1 |
| amplitude loop xalc.vre | -99.0 / -125.4 | -98.9 / -124.7 | -109.6 / -136.2 |

Against R21's run (CI of b71b143, before the filter): pn_1mhz_dbc -115.06 /
-110.71 / -120.96, the reference vr -94.2 / -122.0 at tt. The filtered
threshold took 8-10 dB off the reference group (what is left at vr and
vpk is the followers' own flicker, docs/blocks/alc.md) and 3 dB (tt) to
4.7 dB (ss) off the total at 1 MHz; at ff the total stands where it was,
where the core and tank set it. What sets the rest: the loop's detector,
reference and integrator devices, which no filter covers, and the core's
bias gates, which carry the reference diode through the loop's unfiltered
steering tail (docs/blocks/core.md). The targets met: ff at 1 MHz and
tail_advantage at every corner; missed: 1 MHz at tt and ss, 100 kHz and
FOM at tt (docs/failures.md F24).

**The independent check (R29's item 4).** The largest group outside the
amplitude loop and the core's bias gates is the varactor's gates. fm_check
(benches/fm_check.sp, benches/fmcheck.py; `make sens` on the cells of 24b8a93 (the target itself committed in 066db74), which
are 2bfb8c3's but for the n-well's start path, which does not touch
the gates) reads it from two oscillating runs of main's circuit, each from
its own DC point (clean, and with 2 uA into each gate), and the `.noise` of
the two gates' sum at the DC point: -110.1 / -131.4 dBc/Hz at tt, -111.9 /
-133.4 ss, -110.8 / -131.9 ff, against pn's part line -110.4 / -131.7,
-112.0 / -133.5, -111.1 / -132.1 (CI run above): within 0.4 dB at every
corner and both offsets. The loop's groups and the core's bias gates,
which pn weights through the loop's DC impedance matrix, have no such
check yet.

## Runs at every corner (drawn core, varactor and band; the amplitude loop as merged)

`signoff sim signoff/kumtank.toml pn --corner C --out /tmp/...` on the
cells of commit 16e3300 with the estimate of commit c8b5cf9 (the impedance
matrix of the closed-loop groups); about 9 minutes a corner, three side by
side. ESTIMATES, dBc/Hz.

| figure | tt | ss | ff |
|---|---|---|---|
| pn_100khz_dbc | -86.64 | -82.33 | -91.39 |
| pn_1mhz_dbc (row: at most -108) | -114.89 | -110.32 | -121.10 |
| pn_10mhz_dbc | -139.23 | -136.83 | -141.31 |
| fom_dbc | -176.97 | -171.95 | -183.56 |
| isf_pm_agree_pct (at most 10) | 1.48 | 1.16 | 0.71 |
| tail_gain_db (stretch: at least 6) | 10.52 | 4.02 | 17.74 |

Breakdown, 100 kHz / 1 MHz (each term alone; the FM total keeps the
correlation, so the groups do not add up to it):

| term | tt | ss | ff |
|---|---|---|---|
| FM, all slow nodes | -86.7 / -115.4 | -82.4 / -110.4 | -91.7 / -125.4 |
| core and tank together (4 core devices, tank R, source-inductor R) | -104.8 / -124.8 | -106.1 / -126.3 | -103.1 / -123.1 |
| varactor gates and well together | -91.2 / -130.1 | -93.0 / -132.7 | -91.7 / -130.5 |
| amplitude loop vr (reference) | -94.2 / -122.0 | -88.3 / -116.2 | -124.9 / -152.4 |
| amplitude loop vre (integrator) | -97.7 / -124.7 | -94.4 / -121.6 | -127.4 / -154.3 |
| amplitude loop vpk (detector) | -103.1 / -130.2 | -99.5 / -126.6 | -122.6 / -149.8 |
| core bias gates | -98.8 / -126.4 | -92.1 / -119.9 | -115.2 / -142.6 |
| vtune (behind 1 kohm) | -107.0 / -127.0 | -109.9 / -129.9 | -107.1 / -127.1 |

(The "together" rows are the power sums of the printed terms, by hand.)
At 1 MHz the varactor's FM groups sit 5.3 dB under the core and tank at
tt, 6.4 at ss and 7.4 at ff: the 6 dB aimed at is met at ss and ff, not
at tt (its gate resistors against tank loss, docs/blocks/var.md). The
varactor well's term is large at 100 kHz (its 3 Mohm filter's flicker
and thermal noise below the filter's 16 kHz pole spread) and far down at
1 MHz. What sets the total at 1 MHz is the amplitude loop's reference vr
(the ibias reference diode's flicker, in kumtank_buf, and the loop's
copies of it: docs/blocks/alc.md "Noise") and at ss the core's bias
gates. The -122 dBc/Hz aimed at is reached at none but ff.

## Run at tt (schematic)

`signoff sim signoff/kumtank.toml pn --corner tt` on the cells of commit
86cef68 (about 3 minutes wall, Kumtank and the rival):

| figure (ESTIMATE, schematic, tt) | value |
|---|---|
| pn_100khz_dbc | -81.88 |
| pn_1mhz_dbc | -115.45 (row: at most -108) |
| pn_10mhz_dbc | -141.79 |
| fom_dbc | -177.50 (core power) |
| swing_vpk | 1.612 |
| i_core_ma | 1.994 |
| f0_ghz | 2.397 |
| tail_gain_db | 12.15 (stretch row: at least 6) |
| tail_swing_vpk | 1.498 |
| tail_i_core_ma | 1.988 |
| tail_vds_min_v | 0.333 (R7 asks at least 0.3) |

Largest terms of Kumtank at 1 MHz: FM from slow nodes -115.8 dBc/Hz, of
which the varactor gates -117.2 (both gates hang on one bias node vb, so
its noise adds coherently); vtune behind 1 kohm -131.2; tank series R
-132.0; core pfets -133.6 each; core nfets -134.2 each; core bias gates
-133.4. ISF window spread 1.65%.

The rival (cells/kumtank_tail.sp, f0 2.400 GHz): its tail device -105.0
dBc/Hz at 1 MHz (its 2 f0 noise and flicker reach the tank through the
pairs), FM from slow nodes -108.5 (its filtered tail gate -108.8: K about
-1.5 GHz/V, since the tail current sets the swing and the swing the varactor's
C), its nfets -127.0 each, tank series R -128.0. Without the tail gate's RC
filter the reference diode's noise on that gate had given -94.3 dBc/Hz and
a tail_gain_db of 21.4 dB (docs/failures.md F11), a comparison unfair to the
rival.

## Findings

- MOS internal body nodes (rbodymod: `...#body`, `#dbody`, `#sbody`) are in
  the saved state but cannot be set by `.ic` (tried: they start near 0 V).
  They are left to uic; the glitch cancels in kicked minus clean.
- Within one ngspice process, a second `tran ... uic` starts those unset
  nodes from the previous run's end, not from 0; so every run is now its own
  ngspice process (about 2 s each, models included).
- On the real circuit, kicked and clean runs drift apart by about 0.3 mrad
  over 20 ns whatever the kick's sign (h is about 5 mrad per kick): +q and -q
  then disagreed by 12% at 20 ns. Read at 2.5-6.5 ns (the kick's AM has
  settled within about 2 ns; the fixture and the 10 ns runs agree) they agree
  within the 10% check. The drift is taken to be numerical (the kick's
  breakpoints change the time grid, and the step sets a frequency warp of
  about (w h)^2/12); a smaller max step was not tried.
- A cell edited while the bench ran once gave two ngspice processes of the
  same deck different frequencies; hence the snapshot.
- A cold start with `uic` (every node 0 V) of the whole macro settled at
  3.74 GHz, 2.09 V pk, not at 2.42 GHz: a second mode. From the DC point
  (as main) it settles at 2.41 GHz. The start-up bench (supply ramp) should
  show which mode a real start reaches.
- At tt the varactor gates' bias resistors (about 1 Mohm a side) are the
  largest term at 1 MHz (FM, about -121 dBc/Hz) and at 100 kHz (about
  -84 dBc/Hz, 1/f^4 above the RC pole).
