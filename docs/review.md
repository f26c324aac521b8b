# Design review: findings and the tests or runs that cover them

The plan's design review (findings R1-R11) and what covers each. "CI run"
is `.ci/run` on a clean clone with an empty HOME, of commit 86cef68 (the
cells as they stand); its log's figures are quoted. Block benches that no
row uses were run with `signoff sim signoff/kumtank.toml BENCH --corner C`
on the cells as they stand (the blocks' cells are unchanged since commit
5d2e42d; the rival's changed in 86cef68). The second review's cases are in doc/design_review.rst.

| finding | test or run | result | state |
|---|---|---|---|
| R1 core current set by the supply | core_ss at ss/-40 C/1.71 V, code 7, vtune 1.6 (loop gain, start-up); main at tt (cycle-average current); the DC-coupled first cut and the fallback recorded in docs/failures.md (F1) | DC-coupled: loop gain 0.65 at ss, no start (F1). Fallback (pfet gates AC-coupled, biased from a replica off ibias): loop gain 1.73 at ss, start-up to 1.23 V pk in 60 ns from a 50 mV kick (core_ss ss); 1.87 at tt. main tt: 3.351 mA in all, core 1.994 mA cycle average (pn tt) | open in part: loop gain 1.73 is under the budget of 2 (F7 attempt 3 traded it for stress); the start-up row is met at every corner (48.3 ns at ss) |
| R2 varactor C-V in the tune window | var_cv at tt, ss/-40 C/1.71 V, ff/85 C/1.89 V with common mode vdd/2 and 0.7 V a side (docs/blocks/var.md) | centre 1.00 / 1.09 / 0.91 V; delta-C 77 / 86 / 68 fF; monotonic; oxide 1.77 / 1.75 / 1.91 V in that bench | C-V closed; the oxide inside the oscillator at ff is 2.017 V (stress_varactor, pending) |
| R3 overlap at ss | tune at every corner (CI run); var_cv delta-C at ss | overlap_min_pct 29.2 tt, 25.6 ss, 30.0 ff; delta-C 86 fF at ss | met |
| R4 off band cells' stress | band_stress at tt/ss/ff, code 0, 0.9 V a side (docs/blocks/band.md); main vstress_v at every corner | band alone: 1.81 / 1.72 / 1.90 V (on switch Vgs = vdd); off cells at most 1.69 V; x stays 0.11-1.69 V. main: 1.833 / 1.737 / 1.940 V | met |
| R5 source-node resonance | srcres at every corner, tones in steady oscillation (CI run); tests/test_oscmeas.py tone extraction on a known RLC node (within 2% of the analytic Z at 0.83-1.17 of resonance) | ratio_n 1.018 / 1.031 / 1.013, ratio_p 1.012 / 1.018 / 1.002 (tt/ss/ff); the .ac at the DC point beside it reads ratio_n 1.110 at tt; the planted fault (Ls_n 8 nH) fails source_resonance_n (faults check, CI run) | met |
| R6 budgets at the band's low end | tune swing_min_vpk at every corner (CI run); core_ss at ss code 7 vtune 1.6; tune ff for the code 0, vtune 0.2 point | swing_min 1.397 tt, 1.226 ss, 1.586 ff; loop gain 1.73 at ss (budget 2); at ff code 0 vtune 0.2 the stress is 2.043 V | open in part: loop gain under 2, stress at ff (stress_tune, pending). core_ss runs only the ss point; the ff point is read from tune |
| R7 tail rival's headroom | pn at every corner prints both swings, both currents and the tail's least Vds (CI run) | tt: Kumtank 1.612 V, 1.994 mA; rival 1.498 V, 1.988 mA; least tail Vds 0.333 V; tail_gain_db 12.15 (12.42 ss, 13.03 ff). At ss/-40 C/1.71 V the rival's tail Vds falls to 0.177 V (pn ss) | met at tt, where R7 sizes the rival (docs/failures.md F10, F11); at ss the tail leaves saturation, which a tail design cannot help at 1.71 V |
| R8 figures from dead runs | tests/dead_core.sh (pfet pair as diodes; main, startup, tune at tt on a patched copy; CI run); tests/test_oscmeas.py (dead and short waveforms are not oscillations; missing or garbled input fails) | CI run: main prints swing 1e-7 V and buf 7e-6 V (missed), no current or stress; startup prints final 0.17 mV and no t90; tune prints swing_min 1e-10 V and no frequency, overlap or stress; no row met | met |
| R9 CI time | bench times printed by tests/bench_times.py in the CI log (below) | make test 466 s on 8 cores | met (under 30 minutes) |
| R10 slow nodes as FM | pn's FM groups (vtune, varactor gates and well, band x, core bias gates; the rival's tail gate); tests/test_pn.py (a known K and S_v give their FM line) | tt: FM -115.8 dBc/Hz at 1 MHz in all, varactor gates -117.2, vtune -131.2, core bias gates -133.4 | met (the estimate's own limits in docs/blocks/pn.md) |
| R11 device stress | main vstress_v, sn_min_v, sp_over_vdd_v at every corner with the row stress_main; tune over all points with stress_tune and stress_varactor (CI run) | main: 1.833 / 1.737 / 1.940 V; sn_min -0.052 V at tt; tune: 1.935 / 1.833 / 2.043 V; varactor 1.935 / 1.833 / 2.017 V | stress_main met; stress_tune and stress_varactor missed at ff and pending, after three recorded attempts (F7) |

## Bench times (R9), from the CI run's log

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

## Other checks noted here

- gm_n against gm_p at tt (core_ss tt): 6.21 mS against 5.01 mS at the DC
  point, at code 7, vtune 1.6; the pfet's gate sees 0.56 of the swing there.
  The waveform is symmetric to 0.54% at worst over 20 mismatch samples.
- Not run: the cross corners (fs, sf) and the mixed corners the plan lists
  for before corners close; mismatch at ss and ff.
