# Design review: findings and the tests or runs that cover them

The plan's design review (findings R1-R11) and what covers each, as the
first cut stood: "CI run" in this first table is `.ci/run` on a clean clone
with an empty HOME, of commit 86cef68; its log's figures are quoted. The
first cut's own review (R12-R20) follows, with the CI run of commit b71b143
(the drawn core, varactor and band array, extracted; the amplitude loop;
the model). Block benches that no row uses were run then with `signoff
sim signoff/kumtank.toml BENCH --corner C` on the blocks' cells of commit
5d2e42d (the rival's of 86cef68). Where this first table's state reads
pending, later work closed it: the stress rows are met at every corner
and crossing since the amplitude loop (R13) and F19. The second review's
cases are in doc/design_review.rst.

| finding | test or run | result | state |
|---|---|---|---|
| R1 core current set by the supply | core_ss at ss/-40 C/1.71 V, code 7, vtune 1.6 (loop gain, start-up); main at tt (cycle-average current); the DC-coupled first cut and the fallback recorded in docs/failures.md (F1) | DC-coupled: loop gain 0.65 at ss, no start (F1). Fallback (pfet gates AC-coupled, biased from a replica off ibias): loop gain 1.73 at ss, start-up to 1.23 V pk in 60 ns from a 50 mV kick (core_ss ss); 1.87 at tt. main tt: 3.351 mA in all, core 1.994 mA cycle average (pn tt) | open in part: loop gain 1.73 is under the budget of 2 (F7 attempt 3 traded it for stress); the start-up row is met at every corner (48.3 ns at ss) |
| R2 varactor C-V in the tune window | var_cv at tt, ss/-40 C/1.71 V, ff/85 C/1.89 V with common mode vdd/2 and 0.7 V a side (docs/blocks/var.md) | centre 1.00 / 1.09 / 0.91 V; delta-C 77 / 86 / 68 fF; monotonic; oxide 1.77 / 1.75 / 1.91 V in that bench | C-V closed; the oxide inside the oscillator at ff is 2.017 V (stress_varactor, pending then; 1.807 V in the CI run of b71b143, 1.876 V at most over the crossings) |
| R3 overlap at ss | tune at every corner (CI run); var_cv delta-C at ss | overlap_min_pct 29.2 tt, 25.6 ss, 30.0 ff; delta-C 86 fF at ss | met |
| R4 off band cells' stress | band_stress at tt/ss/ff, code 0, 0.9 V a side (docs/blocks/band.md); main vstress_v at every corner | band alone: 1.81 / 1.72 / 1.90 V (on switch Vgs = vdd); off cells at most 1.69 V; x stays 0.11-1.69 V. main: 1.833 / 1.737 / 1.940 V | met |
| R5 source-node resonance | srcres at every corner, tones in steady oscillation (CI run); tests/test_oscmeas.py tone extraction on a known RLC node (within 2% of the analytic Z at 0.83-1.17 of resonance) | ratio_n 1.018 / 1.031 / 1.013, ratio_p 1.012 / 1.018 / 1.002 (tt/ss/ff); the .ac at the DC point beside it reads ratio_n 1.110 at tt; the planted fault (Ls_n 8 nH) fails source_resonance_n (faults check, CI run) | met |
| R6 budgets at the band's low end | tune swing_min_vpk at every corner (CI run); core_ss at ss code 7 vtune 1.6; tune ff for the code 0, vtune 0.2 point | swing_min 1.397 tt, 1.226 ss, 1.586 ff; loop gain 1.73 at ss (budget 2); at ff code 0 vtune 0.2 the stress is 2.043 V | open in part then: loop gain under 2, stress at ff (stress_tune, pending). core_ss runs only the ss point; the ff point is read from tune. Since: core_ss loop gain 2.02-2.58 over the six crossings and stress_tune met everywhere (R13) |
| R7 tail rival's headroom | pn at every corner prints both swings, both currents and the tail's least Vds (CI run) | tt: Kumtank 1.612 V, 1.994 mA; rival 1.498 V, 1.988 mA; least tail Vds 0.333 V; tail_gain_db 12.15 (12.42 ss, 13.03 ff). At ss/-40 C/1.71 V the rival's tail Vds falls to 0.177 V (pn ss) | met at tt, where R7 sizes the rival (docs/failures.md F10, F11); at ss the tail leaves saturation, which a tail design cannot help at 1.71 V |
| R8 figures from dead runs | tests/dead_core.sh (pfet pair as diodes; main, startup, tune at tt on a patched copy; CI run); tests/test_oscmeas.py (dead and short waveforms are not oscillations; missing or garbled input fails) | CI run: main prints swing 1e-7 V and buf 7e-6 V (missed), no current or stress; startup prints final 0.17 mV and no t90; tune prints swing_min 1e-10 V and no frequency, overlap or stress; no row met | met |
| R9 CI time | bench times printed by tests/bench_times.py in the CI log (below) | make test 466 s on 8 cores | met (under 30 minutes) |
| R10 slow nodes as FM | pn's FM groups (vtune, varactor gates and well, band x, core bias gates; the rival's tail gate); tests/test_pn.py (a known K and S_v give their FM line) | tt: FM -115.8 dBc/Hz at 1 MHz in all, varactor gates -117.2, vtune -131.2, core bias gates -133.4 | met (the estimate's own limits in docs/blocks/pn.md) |
| R11 device stress | main vstress_v, sn_min_v, sp_over_vdd_v at every corner with the row stress_main; tune over all points with stress_tune and stress_varactor (CI run) | main: 1.833 / 1.737 / 1.940 V; sn_min -0.052 V at tt; tune: 1.935 / 1.833 / 2.043 V; varactor 1.935 / 1.833 / 2.017 V | stress_main met; stress_tune and stress_varactor missed at ff and pending then, after three recorded attempts (F7); met at every corner and crossing since (R13, F19) |

## The first cut's review (R12-R20)

"CI run" here is `.ci/run` on a clean clone with an empty HOME of commit
b71b143 (figures from its build/signoff/kumtank/spec/values.csv and the
benches' logs; make test took 899 s on 8 cores, nothing else running).
Every bench there simulates the core, varactor and band array from their
C-only extractions, each MOS's fingers merged into one device (make
extract, tools/merge_fingers.py).

| finding | test or run | result | state |
|---|---|---|---|
| R12 phase noise set by the varactor's gate bias | pn at every corner with its breakdown at 100 kHz and 1 MHz (docs/blocks/pn.md); varactor gates on vss through 1.2 kohm, well from ibias (docs/failures.md F13) | CI run: -115.06 / -110.71 / -120.96 dBc/Hz at 1 MHz (tt/ss/ff, ESTIMATE; row -108). Varactor gates and well together 5.5 / 6.3 / 7.4 dB under the core and tank at 1 MHz (the contributions that pn prints in the CI run); -122 reached at ff only: what sets the rest is the amplitude loop's reference (the ibias diode's flicker) and at ss the core's bias gates | phase_noise met; the varactor's 6 dB met at ss and ff, 5.5 dB at tt (its gate resistors against tank loss); -122 aimed at, not reached at tt and ss |
| R13 unregulated swing | kumtank_alc (docs/blocks/alc.md; F15, F17); alc_step rows; amplitude_steady and the crossing rows (main at -40/85 C and 1.71/1.89 V at every corner); tune swing_min/max (CI run); make crossings | alc_step overshoot 0.34 / 0.12 / 0.61 %, settle 23.8 / 41.9 / 15.6 ns, start settle 18.0 / 15.8 / 15.6 ns; env_ripple at most 0.71% over the twelve crossings of temperature and supply (it read 36% at ff/-40 C/1.89 V before F17's fix); tune swing 1.350-1.470 / 1.327-1.465 / 1.341-1.497 V; stress_main 1.806 / 1.711 / 1.902 V, stress_tune 1.822 / 1.841 / 1.902, stress_varactor 1.822 / 1.841 / 1.807. Crossings (make crossings, 2b7ccb6): swing 1.189-1.668 V over all six, stress at most 1.910 V, start settle at most 28.0 ns | met at every corner and at all six crossings (with ff transistors and passives high the varactor read 2.044 V before F19's fix); loop gain and phase not measured (the step response and the envelope's spread stand in, docs/blocks/alc.md) |
| R14 tune reads a state the macro never holds | tune runs each point from its own DC point with a 50 mV kick (benches/tune.sp); the varactor gates settle in about 2 ns | tune tt 2.174-2.667 GHz, overlap 39.2% (CI run); against the first cut's stepped tune the overlap grew from 29.2 to 41.9% at tt on the same cells (tune tt, commit 1086b34) | met; "side by side": signoff runs the corners side by side; the 24 points of a corner run in one deck, since its figures need all of them |
| R15 start-up passes a wrong mode | startup prints t90 only from a final frequency in 2.0-2.9 GHz; tests/test_oscmeas.py feeds a 3.7 GHz start (test_startup_in_another_mode_prints_no_t90); make startup-codes | the test passes (CI run). Startup at codes 0 and 7 at every corner (below): 25.8-38.9 ns, every start in the band plan. The 3.74 GHz record could not be reproduced: cold starts (uic, every node 0 V, with and without the .ic kick) of the cells of commit 2735bb3 at tt, of the first commit's cells and of a DC-coupled pfet pair all settled at 2.41-2.46 GHz, and an .ac of the differential and common-mode impedance at the DC point (0.5-12.5 GHz) shows one resonance near 2.4 GHz and a damped common-mode one at 0.81 GHz | test met; codes 0 and 7 met; the mode not found, so not damped |
| R16 an open band pin | each pin pulled down through about 0.93 Mohm; openpin bench (b2 towards 0.9 V through 10 Mohm, b1 = b0 = vdd, vtune 1.6 V) with three project rows (CI run; make crossings) | pin 0.050 / 0.073 / 0.030 V; swing 1.421 / 1.408 / 1.429 V; buffer 0.535 / 0.499 / 0.551 V (tt/ss/ff); at the six crossings pin at most 0.085 V, swing at least 1.251 V | met |
| R17 pushing from fractions of vdd | varactor biases from ibias (docs/blocks/var.md); push at every corner (CI run) | 11.3 / 11.0 / 7.95 MHz/V (stretch row at most 50) | met |
| R18 ISF transients of 8 ns | 20 ns runs, breakpoint-free Gaussian kicks, +q/-q traced along the run (docs/failures.md F14) | isf_pm_agree_pct 1.63 / 2.71 / 1.09 % (CI run; bound 10%) | met |
| R19 drawn blocks would not reach pn | pn's cell lists every block; pn reads none from cells/ and prints the subcircuits it used; drawn devices oriented as in a schematic (F18) | the log names kumtank_alc, kumtank_band, kumtank_buf, kumtank_core, kumtank_lsrc, kumtank_ltank, kumtank_var, kumtank_wires, all from $SIGNOFF_NETLIST (merged extractions of the core, varactor, band); until F18 the estimate took half the drawn core's fingers | met |
| R20 lesser points | startup ramps ibias with the supply; pn/pn.py (entry) imports pn/isf.py (method) and pn/kumtank_pn.py, which imports isf only; the fits of tune and model name their runs: tune prints each point, and the model bench (model/bench.py) prints each fit and held-out point with the raw file it came from and the fitted parameters, and writes them as a .model card (kumtank_fit.lib) in its run folder | startup t90 31.4 / 36.9 / 27.6 ns (CI run); the model bench's log names fit_nom_0.raw ... held_nom_15.raw at every corner | met |

## The signed-off macro's review and the fourth stage's plan (R21-R32)

"CI run" here is `.ci/run` on a clean clone with an empty HOME of commit
2bfb8c3 (figures from its build/signoff/kumtank/spec/values.csv and
the benches' logs; make test 2566 s, SIGNOFF PASS for kumtank, spec 32 of
32 and faults 3 of 3, and for kumtank_drawn). "make sens" is `make sens`
on the cells of 24b8a93 (the target committed in 066db74), which are
2bfb8c3's but for the n-well's start path. Runs outside CI name their command and commit.
The CI run of 14d8db0 (the same cells, the estimate mended: F29) gave
every figure of that run again but pn's, which the rows below name as
"pn on 14d8db0": SIGNOFF PASS for both, spec 33 of 33, faults 3 of 3,
make test 2761 s. The CI run of 44029ed (the estimate at the amplitude
loop's bias in oscillation and the OTA's load degenerated: F30), which
README names, gave the phase-noise figures that the rows below quote as
"the run that README names": SIGNOFF PASS for both, spec 34 of 34 (the
stretch row tail_advantage missed at ss), faults 3 of 3, make test
4498 s.
R24, R30, R31 and R32 belong to the quadrature divider, the prescaler and
the band selection, which are not built yet: they stay open here.

| finding | test or run | result | state |
|---|---|---|---|
| R21 the set point carries the reference's flicker into f | kumtank_alc's threshold low-pass filtered: vgbf = vgb + Ig Rset through 3.3 Mohm with 4.0 pF to vgb (about 12 kHz at tt, C tau 5.3e-17), a dead-zone charger for the start (docs/blocks/alc.md); pn at every corner with the FM budget (CI run); ibias_sens (make sens) | pn: pn_1mhz_dbc -114.25 / -108.94 / -120.08 dBc/Hz (tt/ss/ff; the run that README names, the loop's devices at its bias in oscillation, F30; -115.06 / -110.71 / -120.96 in R21's run, before F29 and F30), pn_100khz_dbc -87.36 / -81.51 / -96.61; the reference group vr fell 9-10 dB (tt -94.2 / -122.0 -> -101.9 / -130.6 dBc/Hz at 100 kHz / 1 MHz, pn tt on 24b8a93). ibias_sens (tt / ss / ff): K_setpoint -129 / -236 / -32 kHz/uA through a filter of -18.7 / -20.2 / -13.8 dB at 100 kHz and -34.2 / -33.4 / -31.2 dB at 1 MHz; the pin's FM gain (bound) 21.4 / 38.6 / 8.2 kHz/uA at 100 kHz, 9.0 / 20.8 / 2.6 at 1 MHz | the reference's flicker filtered; the FM budget's other groups (the loop's followers and integrator, the core's bias gates, the varactor's gates) still over their shares, and the phase-noise targets missed (docs/failures.md F24) |
| R22 vtune carries the tank's second harmonic | a 10.9 pF shunt MIM at the varactors' node inside kumtank_var, no series R (docs/blocks/var.md); main's vtune_ripple_mv with the row vtune_ripple (at most 10 mV); vtune_drv with the row vtune_driver (at most 1 MHz); the fault vtune_mim.patch (the MIM left out) | CI run: vtune_ripple_mv 4.07 / 4.32 / 2.81 mV (tt/ss/ff; 63.9 / 93.3 / 37.6 before, docs/blocks/var.md); vtune_driver 0.604 / 0.343 / 0.614 MHz between 0 ohm and 10 kohm (3.43 MHz at tt before); the fault vtune_mim fails vtune_ripple (faults 3 of 3). The tune path's pole: 12.8 GHz ohm / R at tt (the datasheet) | met; the fault is caught by vtune_ripple |
| R23 the pin's current noise is outside the estimate | pn states that it takes the pin as noiseless; ibias_sens gives the pin's FM gain; the datasheet gives the pin current noise that costs 1 dB | docs/datasheet.md, "The ibias pin": the pin current noise that costs 1 dB of pn's estimate at 100 kHz and 1 MHz at each corner, from ibias_sens (make sens) and pn (CI run) | met |
| R24 the outputs' common mode does not suit a CML divider | the divider (kumtank_div2), not built yet | | open: belongs to the divider |
| R25 the runs save every vector | main and openpin save the stress walk's list (benches/stress_saves.inc); every deck saves what its measurement reads; bench times give each run's raw size | main's raw file 19.4 -> 3.96 MB at tt with the same figures (signoff sim on 0bc4784 and its parent); CI run: bench times below give each run's raw files (main 4.96 MB a run; tune 122 MB for its 24 points) | met |
| R26 cell comments are a design notebook | a reading: each cell's header a few lines, one to three lines beside a device or group; the history in docs/blocks/ (core.md, band.md, alc.md, var.md, buf.md) and docs/failures.md | the cells' comments rewritten (kumtank_core, kumtank_band, kumtank_alc, kumtank_var, kumtank_buf, the body) | met (a reading, not a test) |
| R27 only three blocks drawn | kumtank_buf drawn (layout/kumtank_buf.tcl), DRC and LVS clean, extracted, its row buf_out_vpk in kumtank_drawn.toml; kumtank_alc not drawn yet | CI run: kumtank_drawn SIGNOFF PASS: DRC (KLayout and Magic), LVS and pex of the core, varactor, band array and buffer; buf_out_vpk and the other drawn rows met; the planted layout fault caught | the buffer met; the amplitude loop open (signoff/pending), the macro's assembly and LEF later |
| R28 a filtered set point starts empty | the dead-zone charger (comparator of vgbh against vgbf, about 150 uA while they differ by more than about 6 mV, off in steady state; 0.2 of its excess into the output mirror: full drive at the DC point whatever Cf holds); startup takes t90 against main's steady swing in its own deck and prints the filtered node at 100 ns (row startup_filtered, at most 1%); startup at codes 0 and 7 (docs/blocks/alc.md); make startup-long | CI run: startup t90 33.8 / 40.6 / 29.6 ns against main's steady swing in the deck itself; the filtered node at 100 ns within 0.075 / 0.19 / 0.22% of its DC value (startup_filtered, at most 1%); alc_step (a current step out of the detector's hold) overshoot 3.5 / 0.13 / 11.8%, settle 17.9 / 23.8 / 16.5 ns, start settle 17.2 / 15.8 / 15.2 ns; the n-well's own start path (F27): well_settle 0.53 / 0.62 / 0.56 us. The run to 5 tau (make startup-long, about six hours on one core) was started outside CI and its result is not in | met in CI; the 5-tau run not finished |
| R29 the phase-noise targets out of reach of the parts named | pn's FM budget: every group but the vtune driver together 6 dB under the core and tank, five parts a fifth each, OVER marked, at 100 kHz and 1 MHz at every corner (docs/blocks/pn.md); pn reads vtune's K at the varactors' node (the source and an .ic on the node stepped together); the vtune filter a shunt MIM alone; fm_check, an independent check of the largest group that pn does not mark as the loop's | the run that README names: the FM budget at every corner in docs/blocks/pn.md: the rest against its budget +23.3 / +30.4 / +10.8 dB at 100 kHz and +15.9 / +23.3 / +3.8 dB at 1 MHz (tt/ss/ff); vtune's K -152 MHz/V at tt read at the node. fm_check (make sens): varactor gates -110.1 / -131.4 dBc/Hz at tt (pn tt on 24b8a93: -110.4 / -131.7 for the part, -111.1 / -131.8 for the group), -111.9 / -133.4 ss, -110.8 / -131.9 ff | the budget printed and the vtune K read at its node; the well and band x under their shares; the loop, the core's bias gates and the varactor's gates over (F24) |
| R30 the nearest band can be one that cannot reach | the band selection, not built yet | | open: belongs to the band selection |
| R31 the prescaler's converter loads I alone | the prescaler, not built yet | | open: belongs to the prescaler |
| R32 a transistor co-simulation of a calibration does not fit CI | the model's hold and band-switch settling, bandsel on the model, not built yet | | open: belongs to the band selection |

A finding of the phase-noise estimate after the review:

| finding | test or run | result | state |
|---|---|---|---|
| the loop's detector followers taken at the DC point (F29) | pn's row followers_counted, every corner | along the cycle -123.5 / -118.3 / -133.8 dBc/Hz, 6.9-10.6 dB over the DC point's; counted since 14d8db0: pn_1mhz_dbc -117.02 / -113.58 / -120.69 | met |
| the loop's steered devices taken at full drive, its FM steps read unsettled (F30) | pn's row steered_counted, every corner; the OTA's load degenerated | -16.52 dB at ss before; now -0.33 / -0.21 / -0.98; pn_1mhz_dbc -114.25 / -108.94 / -120.08 | met |

**Why alc_step's stimulus moved.** Until the filtered set point, alc_step
stepped the bench's ibias by 5% and read the swing's answer within 80 ns.
With the threshold low-pass filtered at about 12 kHz, a slow or small move
of ibias no longer reaches the swing within 80 ns, by design (a step of more
than about 1% does, at once, through the set point's charger: F28). So the
bench now steps a node inside the loop, a current out of the detector's hold
(vpk), which the loop answers as it answered the threshold before; its
limits (overshoot at most 30%, settling at most 80 ns, start at most 30 ns)
are unchanged (benches/alc_step.sp, docs/blocks/alc.md).

**Bench times of the CI run of 2bfb8c3.** make test 2566 s on 8 cores, over
the 30 minutes aimed at: the spec check 1382 s and the faults 641 s. Two
runs of other work shared the machine (one ngspice run of a long start-up
outside CI, and a design run), so the times read high by some 25%; even
so the benches grew: main 27-56 s a run (15-16 s in b71b143's CI), tune
693-716 s (304-313), srcres 446-466 s (157-168), pn 642-664 s (310-314),
model 416-430 s (155-164), startup 165-198 s, well_start 241-251 s (new),
vtune_drv 77-80 s (new), alc_step 55-60 s, push 69-91 s, openpin 35-37 s,
main's 20 mismatch samples 659 s in all. main tt alone read 17 s before
the fourth stage's blocks and 26 s after them (signoff sim at tt on
0bc4784 and on 24b8a93's cells, quiet machine): the macro's netlist grew
(the loop's filter and charger, the well's forty-segment filter and start
path, the drawn buffer), and the transients slowed with it. Open: CI under
30 minutes (signoff/pending does not list it: it is the project's aim,
not a row). The CI run of 14d8db0, beside light work only (document edits):
make test 2761 s (spec 1289 s, faults 838 s); pn 704-728 s a corner, with
the detector's kicks (17 runs) and its cycle noise added; tune 596-634 s,
srcres 396-414 s, model 366-376 s, startup 160-174 s, main 22 s at tt.
The CI run of 6ed0493 (pn's code tidied; the same values.csv) took 3177 s
(spec 1513 s, faults 954 s) with nothing else running alongside it. The
CI run of 44029ed took 4498 s (spec 2381 s, faults 1150 s) with nothing
else running: pn 1734-1859 s a corner, since Kumtank's FM step runs last
60 ns (docs/failures.md F30); pn's bench time-out is 60 minutes.

## Crossings (make crossings, outside CI)

`make crossings` (benches/crossings.sh) on commit 2b7ccb6 (the cells of
the F19 fix: the varactor's well from a diode's Vgs, the loop's rx 125
kohm): main, tune, startup, openpin, alc_step, core_ss, var_cv and
band_stress once at each crossing, `--samples 0`, six crossings side by
side (about 15 minutes, beside one pn run); its table is
build/crossings/table.md. At each crossing main also runs at -40/85 C and
1.71/1.89 V for the rows amplitude_steady, swing_crossings,
function_crossings and stress_crossings. Swing in V pk differential,
stress in V.

| crossing | main swing / buf / vstress / env_ripple % / sym % | tune swing min-max / f_lo-f_hi GHz / vstress / var_vstress | startup t90 ns | openpin pin / swing / buf | alc_step overshoot % / settle / start_settle ns | core_ss loop gain |
|---|---|---|---|---|---|---|
| ss/-40 C/1.71 V, passives high (the ss corner) | 1.385 / 0.493 / 1.711 / 0.22 / 2.10 | 1.327-1.465 / 2.055-2.547 / 1.841 / 1.841 | 36.9 | 0.073 / 1.408 / 0.499 | 0.12 / 41.9 / 15.8 | 2.29 |
| ss/85 C/1.71 V | 1.394 / 0.476 / 1.707 / 0.47 / 1.74 | 1.290-1.507 / 2.055-2.536 / 1.850 / 1.850 | 37.8 | 0.085 / 1.422 / 0.483 | 0.40 / 49.5 / 20.0 | 2.02 |
| ff/85 C/1.71 V | 1.332 / 0.495 / 1.716 / 0.03 / 1.41 | 1.263-1.413 / 2.304-2.795 / 1.796 / 1.796 | 29.2 | 0.046 / 1.352 / 0.501 | 0.18 / 21.3 / 19.2 | 2.14 |
| ff/-40 C/1.89 V | 1.299 / 0.533 / 1.907 / 0.43 / 2.30 | 1.263-1.379 / 2.307-2.806 / 1.907 / 1.789 | 26.4 | 0.017 / 1.323 / 0.542 | 3.29 / 14.2 / 21.8 | 2.54 |
| ss, passives low (-40 C, 1.71 V) | 1.227 / 0.440 / 1.717 / 0.20 / 2.42 | 1.189-1.302 / 2.299-2.796 / 1.779 / 1.779 | 31.6 | 0.044 / 1.251 / 0.448 | 0.27 / 16.7 / 15.0 | 2.58 |
| ff, passives high (85 C, 1.89 V) | 1.575 / 0.603 / 1.887 / 0.98 / 0.65 | 1.495-1.668 / 2.060-2.548 / 1.910 / 1.876 | 32.9 | 0.064 / 1.597 / 0.608 | 0.79 / 42.6 / 28.0 | 2.01 |

Read: every row of the specification and of the project is met at all six
crossings (the script's row lines, build/crossings/table.md). The
tightest: coverage_high 2.536 GHz at ss/85 C (at least 2.52),
stress_tune 1.910 V with ff transistors and passives high (at most 1.95),
alc_start_settle 28.0 ns there (at most 30), and amplitude_steady 4.76%
with ss transistors and passives low at -40 C and 1.89 V (at most 5; a
damped ring in main's window, docs/blocks/alc.md, "The cell as merged").
The amplitude loop settles at all six (its limit cycle at ff/-40 C/1.89 V,
110% sym_pct in the first crossings run, was mended: docs/failures.md
F17). Before F19's fix the crossing with ff transistors and passives high
read a varactor's gate to well of 2.044 V and a start settling in 31.1 ns
(make crossings on commit 16e3300): the loop's set point and the
varactor's well were ibias copies into poly resistors, so both rose with
the poly's corner; the well now sits a diode's Vgs above vss and rx is
125 kohm (docs/failures.md F19).

## Mismatch at ss and ff (make mismatch, outside CI)

`make mismatch` on commit 2b7ccb6 (the cells of the F19 fix): 20
fixed-seed samples of main at ss and at ff (CI keeps its 20 at tt).

| corner | swing_vpk | buf_vpk | f0_ghz | i_total_ma | sym_pct | env_ripple_pct | rows |
|---|---|---|---|---|---|---|---|
| ss | 1.311-1.419 (sigma 0.026) | 0.468-0.501 | 2.2550-2.2580 | 3.518-3.777 | 2.06-2.20 | 0.12-0.35 | swing_mismatch and symmetry_mismatch met |
| ff | 1.344-1.451 (sigma 0.026) | 0.519-0.559 | 2.4793-2.4802 | 3.429-3.632 | 0.95-1.30 | 0.04-0.12 | met |

## Start-up at band codes 0 and 7 (make startup-codes, outside CI)

`make startup-codes` on commit 2b7ccb6 (design review R15): startup at
every corner with band code 0 and 7.

| corner, code | t90_ns | final_vpk | f_final_ghz |
|---|---|---|---|
| tt, 0 | 28.6 | 1.470 | 2.576 |
| tt, 7 | 33.4 | 1.358 | 2.190 |
| ss, 0 | 34.4 | 1.456 | 2.476 |
| ss, 7 | 38.9 | 1.328 | 2.082 |
| ff, 0 | 25.8 | 1.495 | 2.701 |
| ff, 7 | 29.0 | 1.356 | 2.319 |

Every start lands in the band plan (2.0-2.9 GHz) and meets the startup
row (at most 100 ns).

## Bench times (R9), from the CI run's log

Commit b71b143, `.ci/run` on a clean clone, nothing else running: make
test 899 s on 8 cores (the generated-file check, 49 unit tests, the
dead-core case, make extract and osdi, `signoff run` of kumtank with its
two faults, 479 s for the spec group and 160 s for the faults, and of
kumtank_drawn), under the 30 minutes aimed at. Wall time of each run:
main 15 / 16 / 16 s (tt/ss/ff), the twelve crossing runs of main 10-18 s
each, main's 20 mismatch samples 308 s in all (22 s the longest), tune
313 / 310 / 304 s, startup 46 / 43 / 47 s, srcres 168 / 168 / 157 s, push
23 / 22 / 26 s, openpin 12 / 11 / 10 s, alc_step 20 / 20 / 27 s, pn 310 /
313 / 314 s, model 164 / 155 / 164 s. The CI run of commit ca5e7d7 (before
the model) took 1359 s with 679 s for spec and 272 s for the fault, on the
same benches less model (the difference in speed was not looked into).
With Magic's netlists
finger by finger (commit 12af6a6's CI run) the same benches took about
2.5 times as long (tune 921-952 s, pn up to 1019 s) and make test 2083 s;
merging the fingers (the same nets, junction areas and wiring
capacitors) gave main tt 2.3628 against 2.3627 GHz, 1.3935 against 1.392
V and 3.511 against 3.524 mA, and tune ff the same coverage and stress
(commit 299d58e). Main's mismatch spread at tt read wider with merged
fingers in swing and current (sigma 0.045 against 0.038 V, 0.086 against
0.071 mA; one random draw a device instead of one a finger, the
pessimistic side) and a little narrower in sym_pct (0.116 against 0.125).

## Bench times of the first cut (R9), from the CI run of 86cef68

Wall time of each run; signoff runs them side by side on 8 cores, and
`make test` as a whole (generated-file check, unit tests, dead-core case,
`signoff run` with its fault) took 466 s.

| bench | tt | ss | ff |
|---|---|---|---|
| main | 9 s | 9 s | 10 s |
| main, 20 mismatch samples at tt | 213 s in all, 19 s the longest | | |
| tune | 93 s | 83 s | 104 s |
| startup | 39 s | 35 s | 41 s |
| srcres | 116 s | 119 s | 113 s |
| push | 17 s | 18 s | 15 s |
| pn (Kumtank and the rival) | 130 s | 134 s | 138 s |

The spec check took 242 s and the faults check (srcres at three corners on
the patched copy) 119 s.

## The model and the release bars (third stage)

- The model bench (model/bench.py; signoff bench `model`, in CI at every
  corner) fits model/kumtank.va's parameters from 28 transistor runs of the
  macro at that corner (three vtune points on every code, the supply -+ 30
  mV and the temperature -+ 20 C at mid-band, each from its own DC point),
  then runs 16 held-out tune points on the transistors and every point on
  the model. CI run (b71b143): freq_err_pct 0.073 / 0.079 / 0.099% at
  the held-out points (tt/ss/ff; model_agreement, at most 1.5), fit_err_pct
  0.084 / 0.070 / 0.066% at the fit points (model_fit), amp_err_pct 0.52 /
  0.98 / 0.66%, current_err_pct 0.18 / 0.51 / 0.23%. The fit's code has its own tests
  (tests/test_model_fit.py: a synthetic C-V with known parameters
  recovered; swapped band weights, a swapped pair of points and a factor-2
  error caught; missing and garbled inputs fail; the compiled model equal
  to the fit's copy of its equations within 0.02% in f).
- The planted fault band_swap (tests/faults/band_swap.patch: band bits 1
  and 2 wired to swapped weights in the band array's schematic and
  drawing, LVS still matching) fails model_agreement: CI run (b71b143)
  freq_err_pct 5.95 / 6.38 / 5.16% (tt/ss/ff), fit_err_pct about 5% too.
  In the CI run of 061a0c0 it was not caught: the model's runs at tt
  stopped ("timestep too small"), so that corner gave no value; the model's
  supply decoupling and the bench's band-pin sources mended it
  (docs/failures.md F22).
- `signoff run signoff/kumtank.toml --release`, tried once, on a clean
  clone of commit 9c4671c (after `make extract osdi`, beside a helper's
  two runs): SIGNOFF PASS, spec 28 of 28 items (every row of the
  specification and the project's own at tt, ss and ff, the mismatch
  samples and the crossings of temperature and supply), faults 2 of 2
  caught (srcres's Ls_n at f0, the model's band_swap); lock N/A there ("no
  ../shared/lock" beside a clone in /tmp; `signoff lock` in the project's
  own folder reads LOCK PASS), and logic, liberty, arcs, reference,
  rebuilt and goals N/A (no Liberty: the rows judge the transistors and
  the model). The release bars do not see the project's own pending items
  (keys without a colon): at 9c4671c the crossing ff transistors with
  passives high (F19) stood in signoff/pending, outside CI, not met; F19's
  fix has met it since (make crossings on 2b7ccb6), and signoff/pending is
  empty. The stretch row tail_advantage read 4.02 dB at ss (at least 6; it
  gates nothing); 4.35 dB in the CI run of b71b143. spec took 1111 s and
  faults 377 s there. The release run was not repeated after F19 and F22;
  the CI run of b71b143 (`signoff run` without --release) ended SIGNOFF
  PASS with spec 28 of 28 and faults 2 of 2.

## Other checks noted here

- gm_n against gm_p at tt (core_ss tt): 6.21 mS against 5.01 mS at the DC
  point, at code 7, vtune 1.6; the pfet's gate sees 0.56 of the swing there.
  The waveform is symmetric to 1.78% at worst over CI's 20 mismatch
  samples at tt (b71b143).
- Not run: the cross corners (fs, sf).
