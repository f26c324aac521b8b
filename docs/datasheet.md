# Kumtank datasheet

Kumtank is a 2.4 GHz complementary LC VCO hard macro on SKY130 (kit
sky130A), the local oscillator of an ISM-band sensor radio. Its core has no
tail source: an inductor at each source node resonates with that node's
capacitance at twice the oscillation frequency. It tunes over 2.05-2.81 GHz
across corners and crossings in eight binary bands and a varactor, draws
about 3.8 mA from 1.8 V, and its phase noise is estimated at -117.0 dBc/Hz
at 1 MHz offset (typical corner; an ESTIMATE, see below). An amplitude loop holds the
tank swing; a differential source-follower buffer drives the divider.

Views: the transistor netlist (cells/kumtank.sp and the blocks it
includes; the core, varactor, band array and buffer also drawn, layout/), a
Verilog-A model (model/kumtank.va, with parameters fitted at each corner by
the model bench), and this sheet.

## Where each figure comes from

Each figure below names its source and its run.
- **extracted**: a transistor bench on the macro whose core, varactor,
  band array and (since the CI run of 2bfb8c3) buffer are their C-only
  extractions (Magic, `make extract`) and whose other blocks (the lumped
  inductors, the amplitude loop, the estimated wire loads) are their
  schematics; signoff labels such runs "schematic" while any block is one.
- **schematic**: a bench of one block's schematic alone.
- **model**: the Verilog-A model, with the parameters that the model bench
  fitted at that corner.

Runs: **CI** is `.ci/run` on a clean clone with an empty HOME, commit
14d8db0 (its build/signoff/kumtank/spec/values.csv, the benches' logs and
build/signoff/kumtank_drawn): the cells with the fourth stage's quiet set
point, vtune filter, quiet n-well with its start path and drawn buffer
(those of 2bfb8c3, whose CI run gave the same figures but pn's: pn now
counts the amplitude loop's detector along the cycle, docs/failures.md
F29).
**CI b71b143** is the same on the cells before them. **sens** is `make
sens` (ibias_sens and fm_check at tt, ss and ff) on the cells of 24b8a93,
which are 2bfb8c3's but for the n-well's start path. **records** is `make records` on commit
8121629: the model bench at tt, ss and ff (its fits; the same figures as
CI's), then model/records.py on those fits, the model alone over vtune at
every code and at mid-band over supply and temperature
(build/records/*.csv). **crossings** is `make crossings`, **mismatch** is
CI's 20 fixed-seed samples at tt and `make mismatch` at ss and ff,
**startup-codes** is `make startup-codes` and **records-transistor** is
`make records-transistor` (pn and startup at tt), each on commit 2b7ccb6,
whose cells and layouts are those of b71b143 (the commits between change
the model, its bench and documents). records, crossings, mismatch at ss
and ff, startup-codes and records-transistor were not run again on the
fourth stage's cells: the figures they give below are of the cells of
b71b143, and each such row says so.

Corners (signoff/kumtank.limits.toml): **tt** typical, 1.8 V, 27 C; **ss**
slow transistors with resistors and MIM high, 1.71 V, -40 C; **ff** fast
with passives low, 1.89 V, 85 C. The crossings add ss at 85 C, ff at
1.71 V and 85 C, ff at 1.89 V and -40 C, ss with passives low and ff with
passives high (docs/review.md, "Crossings").

## Pins

| pin | direction | range | function | open or missing |
|---|---|---|---|---|
| vdd | supply | 1.71-1.89 V | supply of every block | - |
| vss | ground | 0 V | ground, substrate | - |
| vtune | analog input | 0.2-1.6 V | tune voltage: the varactors' sources and drains with about 11 pF of MIM to vss inside (a capacitive load of 12.45 pF at tt; at most 67 nA at 1.6 V over the crossings on b71b143's cells, var_cv in crossings); f falls as vtune rises; the tune path's pole under "The tune line and the ibias pin" | not simulated open: the varactor's sources and drains float, and f is undefined; drive it |
| b2 b1 b0 | digital inputs, static | 0 or vdd | band code = 4 b2 + 2 b1 + b0; a 1 adds about 46 fF (tt, the model fit's cu) per unit of weight; each pin pulled to vss through about 0.93 Mohm, about 2 uA when driven high | reads 0: an open pin pulled towards 0.9 V through 10 Mohm sits at 0.05 V (tt; at most 0.085 V at the crossings) and the macro keeps its swing and output (openpin bench, CI and crossings) |
| ibias | current input | 100 uA into the pin | reference of the buffer's mirror, the amplitude loop's threshold (filtered inside) and the varactor's well bias (filtered inside); its current noise: see "The tune line and the ibias pin"; the pin sits near 0.85 V (an nfet diode to vss) | not simulated missing: without it the buffer has no current and the loop no threshold; supply it |
| outp outn | analog outputs | about 0.33-0.56 V mean (ss-ff, model fit), 0.44-0.62 V peak differential | buffer outputs (nfet source followers), for 100 fF a side | - |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.71-1.89 V (1.8 V typical) |
| temperature | -40 to 85 C |
| ibias | 100 uA into the pin (the benches feed it from vdd with 1 Mohm beside it) |
| load | 100 fF a side on outp and outn (the divider's input) |
| vtune | 0.2-1.6 V, driven through up to 1 kohm |
| band pins | 0 or vdd through up to 1 kohm, static while the macro runs |
| inductors | the tank's 4.5 nH and the source inductors' 2 nH are lumped models with Q 10, outside the drawn core; the top level provides them |

## Parameters

Min and max are over the three corners and, where a crossing was run, the
six crossings; typ is tt. The specification's limit stands beside each row
that has one.

| parameter | conditions | min | typ | max | limit | source, run |
|---|---|---|---|---|---|---|
| lowest frequency (code 7, vtune 1.6 V) | | 2.055 GHz (ss) | 2.173 | 2.305 (ff) | at most 2.36 (coverage_low) | extracted; CI (at the crossings on b71b143's cells: 2.055-2.307) |
| highest frequency (code 0, vtune 0.2 V) | | 2.547 GHz (ss) | 2.667 | 2.795 (ff) | at least 2.52 (coverage_high) | extracted; CI (at the crossings on b71b143's cells: 2.536 at ss, 85 C, to 2.806) |
| overlap of adjacent bands, least | | 37.1% (ss) | 39.1 | 39.5 (ff) | at least 20% (band_overlap) | extracted; CI (crossings on b71b143's cells: 36.5-40.2) |
| tuning span of one band (0.2-1.6 V) | code 7 to code 0 | 69 MHz (ss, code 7) | 72-119 | 119 (tt, code 0) | | model; records (b71b143's cells) |
| tuning gain, steepest (about vtune 0.8 V) | code 7 to code 0 | -123 MHz/V (ff, code 7) | -133 to -218 | -237 (ss, code 0) | | model; records (b71b143's cells) |
| band step, one unit of the code | band array alone | 38.8 fF (ff) | 45.1 | 52.1 (ss) | | extracted; CI (kumtank_drawn, band_step) |
| buffer alone, output peak differential | 1.4 V pk diff in at 2.44 GHz, 100 fF a side | 0.486 V (ss) | 0.522 | 0.538 (ff) | 0.42-0.56 (the project's, buf_out_vpk) | extracted; CI (kumtank_drawn, buf_drive) |
| ripple at the vtune pin, peak | mid-band, through 1 kohm | 2.76 mV (ff) | 4.03 | 4.31 (ss) | at most 10 (the project's, vtune_ripple) | extracted; CI (main; 2.9-4.6 at the CI crossings of tt) |
| f0 through a 0 ohm against a 10 kohm vtune driver | mid-band | 0.34 MHz (ss) | 0.60 | 0.61 (ff) | at most 1 (the project's, vtune_driver) | extracted; CI (vtune_drv) |
| n-well from the supply ramp to within 1% of its DC value | mid-band | 0.53 us (tt) | 0.53 | 0.62 (ss) | at most 1 (the project's, well_settle) | extracted; CI (well_start) |
| amplitude loop's filtered set point at 100 ns, from its DC value | supply ramp, mid-band | 0.086% (tt) | 0.086 | 0.27 (ff) | at most 1 (the project's, startup_filtered) | extracted; CI (startup) |
| phase noise at 1 MHz offset, mid-band | ESTIMATE | -120.08 dBc/Hz (ff) | -114.25 | -108.94 (ss) | at most -108 (phase_noise); the project's targets -122.0 / -123.5 / -120.5 at tt / ss / ff | extracted; CI |
| phase noise at 100 kHz / 10 MHz, mid-band | ESTIMATE | -96.61 / -141.34 dBc/Hz (ff) | -87.36 / -139.33 | -81.51 / -136.29 (ss) | | extracted; CI (pn) |
| figure of merit (core power), mid-band | ESTIMATE | -182.55 dBc/Hz (ff) | -176.36 | -170.59 (ss) | the project's target at tt: at most -184 | extracted; CI (pn) |
| tail advantage: the same core with an nfet tail, less Kumtank, at 1 MHz | ESTIMATE | 2.57 dB (ss, missed; the rival's tail leaves saturation there, Vds 0.21 V) | 9.82 | 16.72 (ff) | at least 6 (stretch; gates nothing) | extracted; CI |
| tank swing, peak differential | every code, vtune 0.2-1.6 V | 1.322 V (ss, least of its 24 points) | 1.344 least | 1.500 (CI crossings of main) | at least 0.8 (swing) | extracted; CI (tune, swing_crossings; crossings on b71b143's cells: 1.189 at ss with passives low to 1.668 at ff with passives high) |
| buffer output, peak differential | mid-band, 100 fF a side | 0.431 V (ss, passives low: main on the cells of 63fafd3, docs/blocks/buf.md) | 0.514 | 0.542 (CI crossings) | at least 0.4 (function) | extracted; CI (main, function_crossings: 0.468-0.542 over tt, ss, ff at -40/85 C and 1.71/1.89 V) |
| buffer output, peak differential | every code and vtune | 0.479 V (ss, code 7, 0.2 V) | 0.518-0.534 | 0.560 (ff, code 0, 1.6 V) | | model; records (b71b143's cells) |
| outputs' mean level | mid-band | 0.33 V (ss) | 0.44 | 0.56 (ff) | | model fit; records (b71b143's cells, before the buffer's divider was resized for its drawing) |
| supply current, buffer and ibias included | mid-band | 3.738 mA (ff) | 3.799 | 3.888 (ss) | at most 5 at tt (current) | extracted; CI (main) |
| current into vdd (ibias's 100 uA not included) | every code and vtune | 3.15 mA (tt, code 0) | 3.15-3.84 | 3.90 (ss, code 7) | | model; records (b71b143's cells) |
| start-up, supply ramp to 90% of the swing | mid-band, against main's steady swing | 29.7 ns (ff) | 34.0 | 40.7 (ss) | at most 100 (startup) | extracted; CI |
| start-up at codes 0 and 7 | | 25.8 ns (ff, code 0) | 28.6 / 33.4 | 38.9 (ss, code 7) | at most 100 | extracted; startup-codes (b71b143's cells) |
| source-node resonance over 2 f0, nfet side | mid-band | 1.015 (ff) | 1.018 | 1.023 (ss) | 0.85-1.15 (source_resonance_n) | extracted; CI |
| source-node resonance over 2 f0, pfet side | mid-band | 0.991 (ff) | 1.006 | 1.009 (ss) | 0.85-1.15 (source_resonance_p) | extracted; CI |
| frequency pushing, mid-band | vdd +30 mV | 7.37 MHz/V (ff) | 10.47 | 10.90 (ss) | at most 50 (stretch) | extracted; CI (push) |
| frequency pushing, mid-band | 1.71-1.89 V | 6.8 MHz/V (ss) | 11.8 | 11.8 (tt) | | model; records (b71b143's cells) |
| frequency against temperature, mid-band | linear fit from -+ 20 C | -0.233 MHz/K (tt) | -0.233 | -0.201 (ff) | | model; records (b71b143's cells) |
| swing with mismatch, least of 20 samples | mid-band | 1.311 V (ss, b71b143's cells) | 1.320 | 1.344 (ff, b71b143's cells) | at least 0.8 (swing_mismatch, at tt) | extracted; CI at tt, mismatch at ss and ff |
| waveform asymmetry with mismatch, worst of 20 | mid-band | 1.30% (ff, b71b143's cells) | 2.54 | 2.54 (tt) | at most 10 (symmetry_mismatch, at tt) | extracted; CI at tt, mismatch at ss and ff (b71b143's cells: 2.20 at ss) |
| largest voltage across two terminals of any MOS | every code and vtune | 1.820 V (tt) | 1.820 | 1.904 (ff) | at most 1.95 (the project's stress rows) | extracted; CI (tune; at the CI crossings of main at most 1.910; crossings on b71b143's cells at most 1.910) |
| amplitude loop: overshoot after a current step out of the detector's hold | mid-band | 0.13% (ss) | 4.27 | 12.4 (ff) | at most 30 (the project's) | extracted; CI (alc_step; before the filtered set point the bench stepped ibias by 5%: docs/review.md) |
| amplitude loop: settling after the step, 2% | mid-band | 16.9 ns (ff) | 17.1 | 23.8 (ss) | at most 80 (the project's) | extracted; CI |
| amplitude loop: start, kick to 2% of the swing | mid-band | 15.6 ns (ff) | 17.6 | 17.6 (tt) | at most 30 (the project's) | extracted; CI |
| open band pin (towards 0.9 V through 10 Mohm) | | 0.029 V (ff) | 0.050 | 0.073 (ss) | at most 0.3 (the project's) | extracted; CI (openpin; crossings on b71b143's cells at most 0.085) |
| model against transistors, frequency, worst held-out point | every code | 0.073% (tt) | 0.073 | 0.098 (ff) | at most 1.5 (model_agreement) | model and extracted; CI (model) |
| model against transistors, buffer output / current, worst held-out point | every code | 0.60 / 0.21% (tt) | 0.60 / 0.21 | 0.99 / 0.52 (ss) | | model and extracted; CI (model) |

## The tune line and the ibias pin

**vtune.** The varactors' sources and drains sit on the pin, shunted to vss
inside the macro by about 11 pF of MIM (no series resistor): the pin
carries 12.45 pF at tt (13.36 at ss, 11.58 at ff; vtune_drv's .ac, CI), so a
driver of R ohm puts the tune path's pole at 1 / (2 pi R C) = 12.8 GHz ohm
/ R at tt (11.9 at ss, 13.7 at ff): 12.8 MHz through 1 kohm, 1.28 MHz
through 10 kohm. A PLL's loop filter sees this pole in series with its own.

**ibias.** pn takes the pin's current as noiseless. The pin reaches f
through the amplitude loop's set point (behind a low-pass filter near
12 kHz), the varactor's n-well (behind its own, near 0.6 kHz) and the
copies of ibias that no filter covers. ibias_sens (sens) splits the pin's
K in oscillation into those paths and gives each filter's gain; their
bound |K_fast| + |K_setpoint| g_setpoint + |K_well| g_well is the pin's FM
gain at an offset (make sens on the cells of 24b8a93, before the OTA's
load was degenerated, F30; not run again). With pn's total (CI), the pin
current noise that costs 1 dB of the estimate, i = sqrt(0.26 L 2 df^2) /
K_pin:

| corner | pin's FM gain at 100 kHz / 1 MHz (bound) | pin current noise for 1 dB at 100 kHz / 1 MHz |
|---|---|---|
| tt | 21.4 / 9.0 kHz per uA | 144 / 155 pA/rtHz |
| ss | 38.6 / 20.8 kHz per uA | 157 / 124 pA/rtHz |
| ff | 8.2 / 2.6 kHz per uA | 130 / 275 pA/rtHz |

So the reference that feeds ibias should carry at most about 124 pA/rtHz
at 1 MHz (the worst corner, ss) and 130 pA/rtHz at 100 kHz (ff) for pn's
figures to hold within 1 dB. The set point's charger, which fills its filter at
power-up, wakes for a step of ibias of more than about 1% (a move of the
unfiltered threshold past its dead zone of about +-6 mV): such a step
reaches the swing at once, and only smaller and slower moves, noise
among them, are filtered (docs/failures.md F28).

Phase noise is an ESTIMATE: ngspice has no periodic noise analysis and its
devices are silent in transient, so pn (pn/) combines an impulse
sensitivity function from charge kicks at sixteen phases with device noise
densities from .noise along the cycle, and the slow bias nodes as FM,
from .noise at a DC point held at the amplitude loop's bias in
oscillation and gains from settled step runs; the loop's detector
followers and sink, which conduct with the tank's peaks, are taken along
the cycle under the ISF of their nodes (docs/blocks/pn.md). It is tested against an ideal RLC tank whose answer
is known (tests/test_pn.py).

## Plots

Tuning curves of every band code at tt, ss and ff, from the model
(records; the model agrees with the transistors within 0.099% at tune
points held out of its fit):

![tuning curves](plot_tune.png)

Frequency against supply and temperature at mid-band, from the model
(records): the change from each corner's own frequency. Its supply and
temperature terms are linear fits from -+ 30 mV and -+ 20 C about each
corner's own supply and temperature, so the far ends are extrapolations;
the crossings' transistor runs read f_lo-f_hi at -40 and 85 C in
docs/review.md.

![frequency against supply and temperature](plot_drift.png)

Phase noise against offset with its breakdown at tt (ESTIMATE; pn at tt
in `signoff run signoff/kumtank.toml` on the cells and pn of
docs/failures.md F30, its log copied to build/records/pn.tt.log and drawn
by `make plot-pn`):

![phase noise](plot_pn.png)

Start-up from device noise at tt (records-transistor, startup at tt on
commit 2b7ccb6): the supply ramps in 10 ns and the swing reaches 90% at
31.4 ns.

![start-up](plot_startup.png)

The drawn blocks (from their GDS, `make pngs`, which on the layouts of
b71b143 redraws these files unchanged): the core, the varactor and the
band array.

![core](layout_kumtank_core.png) ![varactor](layout_kumtank_var.png)
![band array](layout_kumtank_band.png)

Each plot is drawn by a committed script (docs/plots/plot_tune.py,
plot_drift.py, plot_pn.py, plot_startup.py; layout/gds_png.py) from the
files the runs named above wrote; `make plots` redraws the first four.

## The Verilog-A model

model/kumtank.va has the macro's pins and reads like its equations:

    f  = 1 / (2 pi sqrt(l C)),  l = 4.5 nH
    C  = (c0 + cu code + cv tanh((vtune - a vdd - v0) / vs)) (1 + tc (T - tnom))
    A  = a0 (1 + a1 xb + a2 xb^2 + a3 xv + a4 xv^2 + av (vdd - vnom) + at (T - tnom))
    I  = i0 (1 + i1 xb + i2 xb^2 + i3 xv + i4 xv^2 + iv (vdd - vnom) + it (T - tnom))
    outp, outn = vcm +- (A/2) sin(2 pi idt(f))
    I(vdd) = I + cdec dV(vdd)/dt,  cdec = 20 pF

with xb = cu (code - 3.5) / (c0 + 3.5 cu) and xv the tanh. The band is
binary (one weight cu); the C-V is a tanh. cdec is the macro's supply
decoupling (five 45 x 45 um MIMs), not fitted: without it the vdd pin is a
bare current sink, which an inductive supply cannot feed (docs/failures.md
F22). The model bench (model/bench.py,
in CI at every corner) fits these parameters from transistor runs of the
macro at that corner: three vtune points on every code (0.2 and 1.6 V and a
middle point that moves over 0.6, 0.9 and 1.2 V with the code), and at
mid-band the supply -+ 30 mV and the temperature -+ 20 C, each run from its
own DC point. It then runs the transistors at vtune points held out of the
fit (0.4 and 1.4 V on even codes, 0.75 and 1.05 V on odd ones) and the
model at every point:

| corner | frequency, worst at the fit points | frequency, worst held out (model_agreement) | buffer output, worst held out | current, worst held out |
|---|---|---|---|---|
| tt | 0.084% | 0.073% | 0.52% | 0.18% |
| ss | 0.070% | 0.079% | 0.98% | 0.51% |
| ff | 0.066% | 0.099% | 0.66% | 0.23% |

(CI, the model bench at each corner; the same figures in records.) The
transistor runs of the model bench use a 5 ps largest step, which reads
f about 0.04% low against the 2 ps of tune and main (main at tt on the
cells of d3e10a7, 40 ns measured over its last 10 ns: 2.3603 GHz with a
5 ps step in a copy of benches/main.sp, against 2.3612 with its own 2 ps
in the CI run of b71b143); the fit and the held-out comparison share it.

Compile it with OpenVAF (`make osdi`, build/model/kumtank.osdi) and load
it in ngspice with `pre_osdi`; the fitted parameters of a corner are the
.model card kumtank_fit.lib that the model bench writes in its run folder.
What the model leaves out: start-up (full amplitude from t = 0), phase
noise, harmonics, the amplitude loop's dynamics, a band pin between the
rails. Its supply and temperature terms are linear fits from -+ 30 mV and
-+ 20 C about each corner's own supply and temperature; the crossings'
transistor runs are the reference at the far ends of the ranges.
