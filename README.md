# Kumtank

Kumtank is a 2.4 GHz complementary LC VCO hard macro on SKY130 (kit
sky130A), the local oscillator of an ISM-band sensor radio, judged first on
its phase noise at 1 MHz offset. It has no tail source: an inductor Ls at
each source node resonates with that node's capacitance Cs at twice the
oscillation frequency, so the pairs' source nodes present a high impedance to
the second harmonic without a noisy device in series with the core.

Every analog block is in transistors of the kit, hand-written SPICE,
simulated at three corners and in 20 mismatch samples. The core, the
varactor and the band array are drawn (Magic Tcl scripts in layout/ from the
kit's device generators), DRC clean, LVS matched and extracted with
capacitance only; every bench simulates their extractions
(signoff/kumtank_drawn.toml holds their DRC, LVS, one row each and the
planted layout fault). An amplitude loop (kumtank_alc) holds the swing. The
Verilog-A model and the datasheet come later; signoff/pending lists what is
not built or not met, with figures: the phase-noise estimate is now set by
the amplitude loop's reference and misses its row (docs/failures.md F15).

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

## Results

Every row of the specification at the three corners, from
build/signoff/kumtank/spec/values.csv and the benches' logs of the CI run
(`.ci/run` on a clean clone with an empty HOME) of commit 12af6a6. The core,
varactor and band array are simulated extracted (C only), the other blocks
from their schematics; signoff labels every figure "schematic" while any
block of a bench is. Phase-noise figures are ESTIMATES (impulse sensitivity
function from charge kicks and .noise densities along the cycle:
docs/blocks/pn.md).

| row | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function | main.buf_vpk | 0.527 V | 0.481 | 0.550 | at least 0.4 V | met |
| coverage_low | tune.f_lo_ghz | 2.173 GHz | 2.055 | 2.305 | at most 2.36 | met (55 MHz to spare at ff) |
| coverage_high | tune.f_hi_ghz | 2.669 GHz | 2.555 | 2.795 | at least 2.52 | met (35 MHz to spare at ss) |
| band_overlap | tune.overlap_min_pct | 39.9% | 38.9 | 39.3 | at least 20% | met |
| phase_noise | pn.pn_1mhz_dbc | no figure (the ISF's +q/-q check read 5.8%, then bound at 5%) | -100.5 | -91.4 | at most -108 | missed, pending (F15) |
| swing | tune.swing_min_vpk | 1.359 V | 1.311 | 1.381 | at least 0.8 V | met |
| swing_mismatch | main.swing_vpk | 1.312 V least of 20 samples | | | at least 0.8 V | met |
| symmetry_mismatch | main.sym_pct | 1.74% worst of 20 samples | | | at most 10% | met |
| startup | startup.t90_ns | 23.5 ns | 30.9 | 18.1 | at most 100 ns | met |
| source_resonance_n | srcres.ratio_n | 1.013 | 1.018 | 1.011 | 0.85 to 1.15 | met |
| source_resonance_p | srcres.ratio_p | 0.997 | 1.001 | 0.985 | 0.85 to 1.15 | met |
| current | main.i_total_ma | 3.511 mA | | | at most 5 mA (tt) | met |
| model_agreement | model.freq_err_pct | not measured: the model is not built | | | at most 1.5% | pending |
| tail_advantage (stretch) | pn.tail_gain_db | no figure | -5.97 dB | -11.94 | at least 6 dB | missed (the loop's noise, F15) |
| pushing (stretch) | push.pushing_mhz_v | 12.1 MHz/V | 16.5 | 9.8 | at most 50 | met |
| stress_main (project) | main.vstress_v | 1.844 V | 1.737 | 1.945 | at most 1.95 V | met |
| stress_tune (project) | tune.vstress_v | 1.856 V | 1.830 | 1.955 | at most 1.95 V | missed at ff (a band switch), pending (F16) |
| stress_varactor (project) | tune.var_vstress_v | 1.819 V | 1.830 | 1.807 | at most 1.95 V | met |
| openpin_low / _swing / _function (project, R16) | openpin | 0.047 / 1.407 / 0.531 V | 0.068 / 1.354 / 0.485 | 0.027 / 1.440 / 0.556 | 0.3 / 0.8 / 0.4 V | met |
| alc_overshoot / alc_settle / alc_start_settle (project, R13) | alc_step | 5.7% / 29 / 21 ns | 4.0 / 37 / 28 | 18.0 / 25 / 26 | 30% / 80 / 30 ns | met |

The drawn blocks' own configuration (signoff/kumtank_drawn.toml) ended
SIGNOFF PASS in the same run: DRC (KLayout and Magic) and LVS of the core,
varactor and band array, their rows (band Q and step, varactor delta-C,
core Gm) and the planted layout fault, caught by LVS.

## Install and run

The project needs:
- `signoff`, the sign-off command, on PATH: it runs every bench at every
  corner and judges each row. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list (signoff/pending), which is the state of this design.
- ngspice 45, Magic (the layouts and their extraction) and the kit sky130A
  under `$PDK_ROOT`; KLayout's Python module for `make pngs`.
- python3 with numpy; pytest for the tests; make and patch.

`.ci/run` installs the Python packages (and make, patch and git from the
system's packages where they are missing), then calls `make test`.

    make main      # the main bench (mid-band: code 4, vtune 0.9 V) at tt
    make test      # everything CI runs
    make layout    # the drawn blocks' GDS into build/layout/
    make pngs      # docs/layout_*.png from the GDS
    make crossings # outside CI: main, tune, startup and the blocks' benches at the crossings
    make mismatch  # outside CI: 20 mismatch samples of main at ss and ff
    make startup-codes  # outside CI: startup at band codes 0 and 7 at every corner

`make test` runs, in order: the check that generated files are up to date
(benches/stress_saves.inc and the two patches in tests/faults/ that
make_patches.sh writes, each written by the script it names), the unit
tests (tests/test_pn.py, tests/test_oscmeas.py), the dead-core case
(tests/dead_core.sh: the pfet pair wired as diodes, on the schematics;
main, startup and tune must print no passing figure), `make layout`, then
`signoff run signoff/kumtank.toml` with the planted fault (Ls_n sized for
f0) and each bench run's wall time, and `signoff run
signoff/kumtank_drawn.toml` (DRC, LVS, extraction and one row on each drawn
block, with the planted layout fault: a cross-coupling strap of the core
drawn to the wrong tank node). One bench while designing:

    signoff sim signoff/kumtank.toml BENCH --corner tt

with BENCH one of main, tune, startup, srcres, push, openpin, alc_step, pn,
and the blocks' own benches var_cv, band_stress, core_gm and core_ss (run
while designing; in signoff/kumtank.toml no row uses them).

## Layout of the repository

- cells/: the SPICE cells, with the reason for each size beside the device.
- layout/: a Magic Tcl script a drawn block (kumtank_core, kumtank_var,
  kumtank_band) and gds_png.py, which draws the PNGs in docs/.
- benches/: ngspice decks; oscmeas.py and alcmeas.py, which read their
  output and print a figure only from an oscillation they have checked;
  gen_saves.py (writes stress_saves.inc); crossings.sh.
- pn/: the phase-noise estimate (a command bench): isf.py the method,
  kumtank_pn.py the macro's sources, pn.py the entry point.
- signoff/: kumtank.toml (cells, layout keys, benches, the project's own
  rows, the planted fault), kumtank_drawn.toml (the drawn blocks, kind
  analog), kumtank.limits.toml (the specification's locked limits, never
  edited), pending.
- tests/: unit tests, tests/cases/ (test inputs written here),
  tests/faults/ (the deliberate test bugs and their generators).
- tools/figure_table.py: tables of `signoff sim` figures for the outside-CI
  targets.
- docs/: review.md (each design-review finding and the test or run that
  covers it, the crossings, bench times), failures.md (each design failure,
  cause and fix), blocks/ (the varactor, band array, amplitude loop and
  phase-noise estimate), layout_*.png (the drawn blocks, from their GDS by
  layout/gds_png.py); doc/design_review.rst (cases of the plan's second
  review that held).

## Background

The source-node resonance is the inductive source degeneration of a double
cross-coupled LC VCO: the reference paper on an inductive source
degeneration technique for LC-VCO phase noise (its stored copy carries no
title line), section 3, "Inductive source degeneration based LC-VCO", and
3.1, "Circuit architecture and analysis". The figure of merit fom_dbc is the
standard one given in "Design of LC VCO for optimal figure of merit
performance using CMODE", section II.D, equation (5), with the core's power.
