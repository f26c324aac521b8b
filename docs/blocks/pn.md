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
   through the ISF; the loop's detector followers and the hold's sink,
   whose bias moves with the tank, are counted along the cycle instead
   (below). One step run per group, all its nodes stepped together:
   by 5 mV through `.ic` where the node holds it (a slow node), else (a
   node that settles within the run: the varactor gates, the core's bias
   gates, the loop's nodes) by a DC current into each node, scaled once so
   that it moves about 5 mV; K = df / (the node's held step), from the drift
   of crossing times over the last 20 ns of a 60 ns run against a clean
   run as long, with the amplitude loop running, so a node inside the loop
   gets the closed loop's K. The loop answers a step with time constants
   up to about 7 ns (its integrator, at ss): a 20 ns run read from 2.5 ns,
   as pn first did, caught about half of the frequency's answer to a
   current into vre (-1092 against a settled -2026 kHz/uA at ss). The tail
   rival has no loop; its steps run 20 ns and are read from 2.5 ns. K per
   node = K_group / n (equal by symmetry). Then `.noise` at a DC point of
   sum K_i v(node_i), built from a VCVS chain in the measurement deck, so
   correlated node noise adds coherently:
   `L_fm = S_fm / (2 df^2)` (= K^2 S_v / (2 df^2) for one node).
   **The held DC point.** At the bare DC point the detector sees no swing:
   its hold vpk sits near 0 V and the loop is at full drive, the steering
   pair switched to the output side, the integrator's OTA (whose tail
   copies the pair's other side) off and the output mirror at 250 uA. The
   FM `.noise` and the groups' DC impedance matrix (below) are taken
   instead at a DC point held at the loop's bias in oscillation
   (`detector_hold`): a DC current from each detector follower's gate-bias
   net (the far end of the loop resistor on its gate, vgb) into the gate,
   from ideal sources (no noise, no admittance), lifts the gates until vpk
   sits at its mean over the clean run's last whole cycles; a sweep of 0
   to 60 uA in 30 steps, interpolated, then secant corrections to within
   1 mV. The loop's other nets then follow: every net of the loop's MOS
   (but the followers' gates) must sit within 25 mV of its mean in
   oscillation, and sat within a few mV (the run below). There the loop
   still does not answer: vpk follows the lifted gates, not the swing.
   **Closed-loop nodes.** For the groups stepped by a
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
   3051 ohm against z_open 11590 at tt; the varactor gates, outside the
   loop, 1195 against 1201). Off the diagonal it counts once the noise
   that one node passes on to another: the threshold vgbh reaches the
   reference vr through its follower and vr the integrator vre through rx,
   and K of each, stepped with the others free, already holds the path to
   the next; summed node by node, the threshold's noise was counted on
   all three (about +9 dB at ss). A node counts as holding an `.ic` step
   only if it keeps half of it to the end of the run (the loop's
   integrator vre kept 1.1 of 5 mV and is stepped by a current). The log
   prints Z, and for each current-stepped group K, z_closed / z_open and
   the effective gain. What stays approximate: Z is a DC impedance at the
   held DC point (the loop's nodes have their poles above 20 MHz, so it
   holds at 1 MHz, and at 100 kHz better), the noise currents are taken
   equal on a group's nodes, and the loop's devices other than the
   detector's (below) are taken at the held DC point, not along the cycle
   (their nets but the hold ripple by at most about 30 mV over the
   cycle at ss). Tests: a resistor network's Z, and a follower chain whose
   upstream node's noise is counted once (tests/test_pn.py).
   **Orientation.** An extracted netlist names either diffusion the drain:
   Magic wrote half of the core's fingers with the tank node as source,
   and until the fingers were merged this estimate took only the fingers
   whose drain was on tp/tn (half the core's channel noise). Every MOS is
   now oriented as a schematic would name it (the tank or tail side the
   drain, a supply the source; `oriented`) before the sources are read
   (docs/failures.md F18).
   **The loop's devices that move with the tank.** At the bare DC point
   the amplitude loop is at full drive: the detector's hold vpk sits near
   0 V, its followers near threshold and the hold's sink in triode; at the
   held DC point the followers carry the sink's current steadily. In
   oscillation the followers conduct in pulses at each peak of their
   tank node and the sink carries their charge away. These devices are
   read from the netlist (`loop_moving`: a kumtank_alc MOS with its gate
   on the inner plate of a MIM whose other plate is tp or tn, and every
   other loop MOS with its drain or source on such a follower's source;
   not the steering pair, whose gate alone is on the hold), and each is
   its own source, as the core's devices are: its `.noise` at the clean
   run's 16 bias points along the cycle (step 4), under h(d) - h(s),
   where h of its drain and source nodes (vdf, vpk) comes from charge
   kicks into them (8 phases over half a period, since the followers
   charge the hold at both peaks; each kick moves its node by about
   10 mV on its MIM). Their shares of every FM chain at the held DC point
   (ngspice's per-generator `.noise` output) are taken out of that chain,
   and their terms along the cycle added, in power, to the FM total, the
   amplitude loop's part of the budget and the rest. pn prints for each
   device its term along the cycle, the same noise under the step runs'
   closed-loop K_I (2 pi K_I rad/C, flat over the cycle) and its share at
   the DC point, and for the two followers together
   followers_cycle_1mhz_dbc, followers_cycle_ki_1mhz_dbc,
   followers_dcpoint_1mhz_dbc, followers_counted_1mhz_dbc and
   followers_agree_db, counted less cycle (the row followers_counted: within
   1 dB at every corner; since the estimate counts the cycle's term itself,
   the row guards that it keeps doing so). The kicks' ISF of vpk stays
   within about 25% of its mean along the cycle; the step runs' K_I, the
   second route to the same weight, gives the followers' term 0.2 / 0.8 /
   1.3 dB higher at tt / ss / ff (run below; 0.4 / 0.7 / 0.8 dB lower
   while the step runs were read unsettled, F30). The kicks' runs last
   20 ns, as the specification sets them, and end before the loop has
   settled; that the kicks' weight reads under the settled K_I is
   consistent with that, and is not corrected.
   **The loop's steered devices.** The loop's MOS whose drain current
   differs by over a fifth between the bare and the held DC point (read
   from the two operating points: the steering pair and its va diode, the
   OTA with its enable mirror, the output mirror), with the loop resistors
   between their drains and sources, are the steered devices. pn takes
   their term a second way: the group copied into a deck of its own, every
   net it shares with the rest of the macro held by a DC source at its mean
   in oscillation (vre, vo, vcs, vbp, vpk, vr and the supplies), its own
   nets free (their DC point is then the group's bias in oscillation); the
   output is sum_p K_I(p) i(p) over the held nets, each net's short-circuit
   current under its closed-loop K_I (the FM step's where the net is a
   one-node current-stepped group, vre, else a current step of its own, as
   the FM steps are run; a net reached only by gates, and the supplies,
   weigh 0). pn prints that term (steered_held_1mhz_dbc) beside the same
   devices' shares of the FM chains, read from ngspice's per-generator
   `.noise` output (steered_counted_1mhz_dbc), and their difference,
   steered_agree_db (the row steered_counted: within 1 dB at every
   corner). One route weighs the group's currents by K_I at the nets where
   they leave it; the other carries every device's noise through the DC
   point's network to the FM groups' nodes and weighs those through Z. So
   the row checks the devices' bias at the FM chains' DC point and the
   network between them and the groups; it does not check vre's K_I, which
   both routes use and which weighs the largest part (the OTA's current
   into vre). That weight read -1971 kHz/uA at ss in pn's 60 ns run on
   50e63c4 (0.07 uA, read over its last 20 ns); an 80 ns run of the same step
   (0.115 uA), read in 4 ns windows, settled at -2026 kHz/uA after about
   40 ns (a scratch run on the cells of 5419106, not a bench). While the
   FM chains were taken at the bare DC point, the row read -16.52 dB at ss
   (50e63c4).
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
The FM `.noise` runs at a DC point (held at the amplitude loop's bias in
oscillation), not in oscillation, so the core's noise reaching the slow
nodes is taken at DC bias, and so is every device of the amplitude loop
but its detector's followers and sink (which pn takes along the cycle).

## Tests (`python3 -m pytest tests/test_pn.py -q`, about 8 s)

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
- The loop's devices that move with the tank: a diode stand-in that
  conducts in pulses (0.6 V on 4 of the 16 phases, 0.45 V at the DC
  point) under a flat sensitivity gives its term along the cycle and at
  the DC point against closed forms, about 10 dB apart, and two such
  devices add in power; an FM chain's per-device share (K1^2 4kT R1 of
  K1 v(n1) + K2 v(n2)) and its removal; the followers and the sink found
  in a netlist, the steering pair not.
- The held DC point: a diode that carries pA at the bare DC point and
  20 uA at the held one (a hold of 20 uA into 20 kohm lifts its driver to
  0.6 V) gives its own share of the FM chain against
  K^2 2qI ((Vt/I) || R)^2 at both points; a target that the hold's sweep
  never reaches fails.
- The steered devices: two resistors in series held between two nets
  give K_I^2 4kT/2k, and their midpoint, free, sits half-way; the nets a
  group shares, and of those the ones it drives; the rule that picks the
  devices whose current the hold moves.
- Failures exit non-zero with a message and print no figure: missing header,
  missing netlist, garbled SIGNOFF_VDD, garbled wrdata/rawfile, an ngspice
  error, a dead oscillator (loop gain 0.5), a missing fixture.

## Runs at every corner

The pn bench of `signoff run signoff/kumtank.toml` at tt, ss and ff, on
the cells and pn of docs/failures.md F30 (the FM chains at the loop's
bias in oscillation, settled step runs, the OTA's load 3/0.67 on 10 kohm)
in a scratch worktree; the CI run of 44029ed printed the same figures. The
core, varactor, band array and buffer extracted, the amplitude loop a
schematic. ESTIMATES, dBc/Hz at 100 kHz / 1 MHz unless named.

| figure | tt | ss | ff |
|---|---|---|---|
| pn_1mhz_dbc (row: at most -108; the project's target -122.0 / -123.5 / -120.5) | -114.25 | -108.94 | -120.08 |
| pn_100khz_dbc (target at tt: at most -100) | -87.36 | -81.51 | -96.61 |
| pn_10mhz_dbc | -139.33 | -136.29 | -141.34 |
| fom_dbc (target at tt: at most -184) | -176.36 | -170.59 | -182.55 |
| tail_gain_db (stretch: at least 6) | 9.82 | 2.57 (missed) | 16.72 |
| tail_vds_min_v (R7: at least 0.3) | 0.369 | 0.212 (the rival's tail leaves saturation; pn says so) | 0.542 |
| isf_pm_agree_pct (at most 10) | 2.64 | 1.74 | 0.56 |
| core and tank (core_tank_*) | -104.8 / -124.8 | -106.0 / -126.4 | -103.1 / -123.1 |
| every group but the vtune driver (fm_rest_*) | -87.5 / -114.9 | -81.5 / -109.1 | -98.3 / -125.2 |
| its budget (6 dB under the core and tank) | -110.7 / -130.8 | -112.0 / -132.4 | -109.1 / -129.1 |

The held DC point and the loop's steered devices (1 MHz):

| figure | tt | ss | ff |
|---|---|---|---|
| hold: DC current into each follower's gate (uA) | 25.08 | 23.81 | 26.75 |
| vpk at the held point = its mean in oscillation (V; bare DC point) | 0.3839 (0.0423) | 0.3574 (0.0228) | 0.4137 (0.0707) |
| the loop's other nets from their means, worst (mV) | 3.4 (vo) | 4.6 (vo) | 2.0 (qa) |
| steered devices held at their bias, K_I weights (steered_held_1mhz_dbc) | -117.19 | -111.50 | -128.26 |
| the same devices as the FM chains count them (steered_counted_1mhz_dbc) | -117.52 | -111.71 | -129.24 |
| steered_agree_db (row steered_counted: -1 to 1) | -0.33 | -0.21 | -0.98 |
| of them, the OTA's load xmla (xmlb alike), held / counted | -120.7 / -121.0 | -115.1 / -115.3 | -131.9 / -132.8 |
| the OTA's input xmib (xmia alike), held / counted | -130.0 / -130.3 | -124.2 / -124.4 | -140.9 / -141.8 |
| the output mirror's diode xmo, held / counted | -137.2 / -138.3 | -132.4 / -132.6 | -142.8 / -145.6 |
| K_I of vre from its FM step, K z_closed (kHz/uA) | -827 | -1986 | -204 |

The detector's followers and sink (each its own source; the two followers
within 0.1 dB of each other), 1 MHz:

| figure | tt | ss | ff |
|---|---|---|---|
| the two followers along the cycle, kicks' ISF (followers_cycle_1mhz_dbc; counted) | -123.69 | -118.29 | -134.10 |
| the same noise under the step runs' K_I (followers_cycle_ki_1mhz_dbc) | -123.52 | -117.45 | -132.80 |
| the two followers at the held DC point, as the FM chains carry them (followers_dcpoint_1mhz_dbc) | -121.57 | -113.16 | -131.24 |
| followers_agree_db (row followers_counted: -1 to 1) | 0.00 | 0.00 | 0.00 |
| the hold's sink along the cycle (at the held DC point) | -133.7 (-135.5) | -127.7 (-127.8) | -144.6 (-144.3) |
| vpk's ISF from kicks, mean / 2 pi (kHz/uA) | 60.6 | 112.4 | 18.1 |

The budget's parts (each summed coherently) against their shares (a fifth
of the budget: -117.7 / -137.8 at tt, -119.0 / -139.4 at ss, -116.1 /
-136.1 at ff); OVER where above:

| part | tt | ss | ff |
|---|---|---|---|
| amplitude loop | -94.5 / -123.1 OVER | -89.0 / -117.4 OVER | -104.2 / -133.2 OVER |
| core bias gates | -88.3 / -115.2 OVER | -82.2 / -109.2 OVER | -99.1 / -126.1 OVER |
| varactor gates | -108.0 / -130.6 OVER | -109.6 / -132.4 OVER | -109.8 / -131.5 OVER |
| varactor well | -118.1 / -146.2 under | -120.1 / -148.0 under | -119.1 / -148.2 under |
| band x (on and off) | -124.4 / -141.0 under | -118.2 / -134.2 OVER (+0.7 / +5.2 dB) | -123.9 / -143.0 under |

Each group alone (its nodes summed without their correlation; the loop's
groups without the detector's devices, which stand on their own lines):

| FM group or device | tt | ss | ff |
|---|---|---|---|
| vtune (the bench's 1 kohm driver; no share) | -107.1 / -127.1 | -109.2 / -129.3 | -107.1 / -127.2 |
| core bias gates | -91.3 / -118.2 | -85.3 / -112.2 | -102.1 / -129.1 |
| varactor gates | -109.5 / -131.1 | -111.2 / -133.0 | -110.8 / -131.7 |
| varactor well | -118.1 / -146.2 | -120.1 / -148.0 | -119.1 / -148.2 |
| band x (on) | -157.9 / -176.8 | -154.4 / -172.8 | -160.7 / -180.5 |
| band x (off) | -127.4 / -146.2 | -121.4 / -139.8 | -126.7 / -146.5 |
| amplitude loop xalc.vdf | -131.7 / -159.6 | -114.8 / -142.9 | -140.6 / -168.4 |
| amplitude loop xalc.vgb | -110.9 / -137.9 | -100.0 / -127.3 | -117.5 / -144.1 |
| amplitude loop xalc.vgbf (against vgb) | -103.8 / -145.2 | -98.8 / -140.7 | -111.4 / -153.7 |
| amplitude loop xalc.vpk | -114.9 / -137.9 | -104.6 / -127.8 | -120.9 / -143.7 |
| amplitude loop xalc.vr | -150.8 / -179.4 | -140.4 / -169.0 | -156.1 / -185.4 |
| amplitude loop xalc.vre | -115.5 / -142.3 | -120.0 / -147.0 | -119.8 / -146.7 |
| follower xalc.xmd1 along the cycle (xmd2 alike) | -98.5 / -126.7 | -93.0 / -121.3 | -108.9 / -137.1 |
| sink xalc.xms1 along the cycle | -107.3 / -133.7 | -100.7 / -127.7 | -118.6 / -144.6 |

A group's line is its gain squared times S_v of its own nodes, the gain
being the effective w = Z^-T K_I where the group is stepped by a current;
where the groups' nodes are coupled (the loop's and the bias gates'), a
noise that reaches several nodes is counted on the group it acts
through.

What sets the total: at 1 MHz the FM groups lie over the core and tank at
every corner (the rest -114.9 / -109.1 / -125.2 against -124.8 / -126.4 /
-123.1; at ff nearly level). Within them the core's bias gates' part
leads; it carries the reference diode through the loop's steering tail
(docs/blocks/core.md) and the loop's steered devices, whose current into
vre (the OTA's) and vo reaches the bias gates through the steering pair
and the output mirror. The amplitude loop's part follows, led by its
detector's followers along the cycle. The targets are all missed: 1 MHz
at every corner (ff by 0.42 dB), 100 kHz and FOM at tt, tail_advantage
at ss (docs/failures.md F24, F30).

Before the held DC point and the settled step runs (pn at tt / ss / ff
on 14d8db0, the cells of 2bfb8c3) the estimate read -117.02 / -113.58 /
-120.69 at 1 MHz; with them on the same cells (edafc89) -111.47 /
-106.87 / -119.16, and with the OTA's load degenerated as above -114.25 /
-108.94 / -120.08.

**The independent check (R29's item 4).** The largest group outside the
amplitude loop and the core's bias gates is the varactor's gates. fm_check
(benches/fm_check.sp, benches/fmcheck.py; `make sens` on the cells of
24b8a93, which are 2bfb8c3's but for the n-well's start path, which does
not touch the gates) reads it from two oscillating runs of main's
circuit, each from its own DC point (clean, and with 2 uA into each gate),
and the `.noise` of the two gates' sum at the DC point: -110.1 / -131.4
dBc/Hz at tt, -111.9 / -133.4 ss, -110.8 / -131.9 ff, against pn's part
line -110.4 / -131.7, -112.0 / -133.5, -111.1 / -132.1 (pn on 14d8db0):
within 0.4 dB at every corner and both offsets. pn's part line now reads
-108.0 / -130.6, -109.6 / -132.4, -109.8 / -131.5 (the run above, with
the settled step runs and the held DC point; the varactor's cells are
unchanged): 1.0-2.3 dB over fm_check at 100 kHz and 0.4-1.0 dB at 1 MHz;
fm_check was not run again, and the difference is not traced. Of the loop, the detector's followers and
sink have a second route to their weight in pn itself (K_I against
kicks, above), and the steered devices a second route to their term
(the row steered_counted); the loop's other groups and the core's bias
gates as a whole, which pn weights through the DC impedance matrix, have
no such check yet.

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
