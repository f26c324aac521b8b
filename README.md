# Kumtank

Kumtank is a 2.4 GHz complementary LC VCO hard macro on SKY130 (kit
sky130A), the local oscillator of an ISM-band sensor radio, judged first on
its phase noise at 1 MHz offset. It has no tail source: an inductor Ls at
each source node resonates with that node's capacitance Cs at twice the
oscillation frequency, so the pairs' source nodes present a high impedance to
the second harmonic without a noisy device in series with the core.

This is the first cut of the whole circuit: every analog block in
transistors of the kit, hand-written SPICE, simulated at three corners and
in 20 mismatch samples. Nothing is drawn yet; the Verilog-A model and the
datasheet come later (signoff/pending lists what is not built or not met).

## Block diagram

```
  vdd ──[Ls_p 2 nH]── sp ──┬── Cs_p (MIM to vdd)
                           │   kumtank_core: pfet pair, gates AC-coupled from the
                           │   opposite tank node, biased from a replica off ibias
  tp ─┬────────┬───────────┴──────────┬───────────┬── tn      (tank nodes)
      │ kumtank_ltank   4.5 nH differential, Q 10 at f0
      │ fixed MIMs      tp and tn to vss
      │ kumtank_var     pfet inversion varactors, AC-coupled ◄── vtune
      │ kumtank_band    3-bit binary MIM array, nfet switches ◄── b2 b1 b0
      │ kumtank_buf     source followers, nfet mirror ◄── ibias ──► outp outn
                           │   kumtank_core: nfet pair, cross-coupled, DC-coupled
  vss ──[Ls_n 2 nH]── sn ──┴── Cs_n (MIM to vss)
```

Cells (one block a file, cells/): kumtank_core, kumtank_var, kumtank_band,
kumtank_ltank, kumtank_lsrc, kumtank_buf, and the macro kumtank
(cells/kumtank.sp, whose body cells/kumtank_body.inc is also included by the
benches that inject into inner nodes; estimated wire loads in
cells/kumtank_wires.sp). The rival for the stretch row tail_advantage is
kumtank_tail (an nfet tail source in place of the source inductors,
cells/kumtank_tail.sp, kumtank_tail_core.sp, kumtank_tail_body.inc).

## Results at tt (schematic)

Every figure of every row of the specification at the typical corner
(1.80 V, 27 C), from the schematic, taken from
build/signoff/kumtank/spec/values.csv and the benches' logs of the CI run
(`.ci/run` on a clean clone with an empty HOME) of commit 86cef68. The
phase-noise figures are ESTIMATES (impulse sensitivity function from charge
kicks and .noise densities along the cycle: docs/blocks/pn.md).

| row | figure | at tt | limit | status at tt |
|---|---|---|---|---|
| function_tt | main.buf_vpk | 0.589 V | at least 0.4 V | met |
| function | main.buf_vpk | 0.589 V | at least 0.4 V | met (0.516 V at ss, the least) |
| coverage_low | tune.f_lo_ghz | 2.198 GHz | at most 2.36 GHz | met (2.341 at ff) |
| coverage_high | tune.f_hi_ghz | 2.703 GHz | at least 2.52 GHz | met (2.572 at ss) |
| band_overlap | tune.overlap_min_pct | 29.2% | at least 20% | met (25.6% at ss) |
| phase_noise | pn.pn_1mhz_dbc | -115.45 dBc/Hz (ESTIMATE) | at most -108 | met (-115.03 at ff) |
| swing | tune.swing_min_vpk | 1.397 V | at least 0.8 V | met (1.226 at ss) |
| swing_mismatch | main.swing_vpk | 1.608 V nominal; 1.581 V least of 20 samples | at least 0.8 V | met |
| symmetry_mismatch | main.sym_pct | 0.50% nominal; 0.54% worst of 20 samples | at most 10% | met |
| startup | startup.t90_ns | 28.6 ns | at most 100 ns | met (48.3 at ss) |
| source_resonance_n | srcres.ratio_n | 1.018 (.ac at the DC point: 1.110) | 0.85 to 1.15 | met |
| source_resonance_p | srcres.ratio_p | 1.012 (.ac: 1.006) | 0.85 to 1.15 | met |
| current | main.i_total_ma | 3.351 mA | at most 5 mA | met |
| model_agreement | model.freq_err_pct | not measured: the model is not built | at most 1.5% | pending |
| tail_advantage (stretch) | pn.tail_gain_db | 12.15 dB (ESTIMATE) | at least 6 dB | met (12.42 at ss, 13.03 at ff) |
| pushing (stretch) | push.pushing_mhz_v | 48.9 MHz/V | at most 50 MHz/V | met at tt; missed at ff (55.4) |
| stress_main (project) | main.vstress_v | 1.833 V | at most 1.95 V | met (1.940 at ff) |
| stress_tune (project) | tune.vstress_v | 1.935 V | at most 1.95 V | met at tt; missed at ff (2.043), pending |
| stress_varactor (project) | tune.var_vstress_v | 1.935 V | at most 1.95 V | met at tt; missed at ff (2.017), pending |

Other figures at tt from the same run: main f0_ghz 2.397 (mid-band, code 4,
vtune 0.9 V), sn_min_v -0.052, sp_over_vdd_v 0.024; startup final_vpk
1.618; pn pn_100khz_dbc -81.88, pn_10mhz_dbc -141.79, fom_dbc -177.50
(core power, 1.994 mA cycle-average core current), all ESTIMATES; the rival
kumtank_tail: swing 1.498 V, core current 1.988 mA, least tail Vds 0.333 V.

## Install and run

The project needs:
- `signoff`, the sign-off command, on PATH: it runs every bench at every
  corner and judges each row. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list (signoff/pending), which is the state of this first cut.
- ngspice 45 and the kit sky130A under `$PDK_ROOT`.
- python3 with numpy; pytest for the tests; make and patch.

`.ci/run` installs the Python packages (and make, patch and git from the
system's packages where they are missing), then calls `make test`.

    make main      # the main bench (mid-band: code 4, vtune 0.9 V) at tt
    make test      # the tests and the whole of `signoff run signoff/kumtank.toml`

`make test` runs, in order: the check that generated files are up to date
(benches/tune_sources.inc, benches/stress_saves.inc and the two patches in
tests/faults/, each written by the script it names), the unit tests
(tests/test_pn.py, tests/test_oscmeas.py), the dead-core case
(tests/dead_core.sh: the pfet pair wired as diodes; main, startup and tune
must print no passing figure) and `signoff run signoff/kumtank.toml` with
the planted fault (Ls_n sized for f0), followed by each bench run's wall
time. One bench while designing:

    signoff sim signoff/kumtank.toml BENCH --corner tt

with BENCH one of main, tune, startup, srcres, push, pn, and the blocks'
own benches var_cv, band_stress and core_ss (run while designing; no row
uses them).

## Layout of the repository

- cells/: the SPICE cells, with the reason for each size beside the device.
- benches/: ngspice decks, and oscmeas.py, which reads their output and
  prints a figure only from an oscillation it has checked.
- pn/: the phase-noise estimate (a command bench).
- signoff/: kumtank.toml (cells, benches, the project's own stress rows, the
  planted fault), kumtank.limits.toml (the specification's locked limits,
  never edited), pending.
- tests/: unit tests, tests/cases/ (test inputs written here),
  tests/faults/ (the deliberate test bugs and their generators).
- docs/: review.md (each design-review finding and the test or run that
  covers it), failures.md (each design failure, cause and fix), blocks/
  (notes on the varactor, band array and phase-noise estimate);
  doc/design_review.rst (cases of the plan's second review that held).

## Background

The source-node resonance is the inductive source degeneration of a double
cross-coupled LC VCO: the reference paper on an inductive source
degeneration technique for LC-VCO phase noise (its stored copy carries no
title line), section 3, "Inductive source degeneration based LC-VCO", and
3.1, "Circuit architecture and analysis". The figure of merit fom_dbc is the
standard one given in "Design of LC VCO for optimal figure of merit
performance using CMODE", section II.D, equation (5), with the core's power.
