# Kumtank datasheet

Kumtank is a 2.4 GHz complementary LC VCO hard macro on SKY130 (kit
sky130A), the local oscillator of an ISM-band sensor radio. Its core has no
tail source: an inductor at each source node resonates with that node's
capacitance at twice the oscillation frequency. It tunes over 2.06-2.81 GHz
across corners in eight binary bands and a varactor, draws about 3.6 mA
from 1.8 V, and its phase noise is estimated at -114.9 dBc/Hz at 1 MHz
offset (typical corner; an ESTIMATE, see below). An amplitude loop holds the
tank swing; a differential source-follower buffer drives the divider.

Views: the transistor netlist (cells/kumtank.sp and the blocks it
includes; the core, varactor and band array also drawn, layout/), a
Verilog-A model (model/kumtank.va, with parameters fitted at each corner by
the model bench), and this sheet.

## Where each figure comes from

Each figure below names its source and its run.
- **extracted**: a transistor bench on the macro whose core, varactor and
  band array are their C-only extractions (Magic, `make extract`) and whose
  other blocks (the lumped inductors, the buffer, the amplitude loop, the
  estimated wire loads) are their schematics; signoff labels such runs
  "schematic" while any block is one.
- **schematic**: a bench of one block's schematic alone.
- **model**: the Verilog-A model, with the parameters that the model bench
  fitted at that corner.

Runs: **CI** is `.ci/run` on a clean clone with an empty HOME, commit
CIREV (its build/signoff/kumtank/spec/values.csv and the benches' logs);
**crossings** is `make crossings` on commit 2b7ccb6 (docs/review.md,
"Crossings"); **mismatch** is CI's 20 fixed-seed samples at tt and `make
mismatch` at ss and ff on 2b7ccb6; **startup-codes** is `make
startup-codes` on 2b7ccb6; **records** is `make records` on 2b7ccb6: the
model bench at tt, ss and ff (its fits), then model/records.py on those
fits, the model alone over vtune at every code and at mid-band over supply
and temperature (build/records/*.csv); **records-transistor** is `make
records-transistor` on 2b7ccb6 (pn and startup at tt). The cells, layouts
and model of 2b7ccb6 are those of CIREV; the commits between them change
documents only.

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
| vtune | analog input | 0.2-1.6 V | tune voltage: the varactors' sources and drains (a capacitive load, about 9 nA at 1.6 V, tt, var_cv); f falls as vtune rises | not simulated open: the varactor's sources and drains float, and f is undefined; drive it |
| b2 b1 b0 | digital inputs, static | 0 or vdd | band code = 4 b2 + 2 b1 + b0; a 1 adds about 46 fF (tt) per unit of weight; each pin pulled to vss through about 0.93 Mohm, about 2 uA when driven high | reads 0: an open pin pulled towards 0.9 V through 10 Mohm sits at 0.05 V (tt; at most 0.085 V at the crossings) and the macro keeps its swing and output (openpin bench, CI and crossings) |
| ibias | current input | 100 uA into the pin | reference of the buffer's mirror, the amplitude loop's threshold and the varactor's well bias; the pin sits near 0.85 V (an nfet diode to vss) | not simulated missing: without it the buffer has no current and the loop no threshold; supply it |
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
| lowest frequency (code 7, vtune 1.6 V) | | 2.055 GHz (ss) | 2.174 | 2.307 (ff, -40 C, 1.89 V) | at most 2.36 (coverage_low) | extracted; CI, crossings |
| highest frequency (code 0, vtune 0.2 V) | | 2.537 GHz (ss, 85 C) | 2.668 | 2.806 (ff, -40 C, 1.89 V) | at least 2.52 (coverage_high) | extracted; CI, crossings |
| overlap of adjacent bands, least | | 38.7% (ss) | 39.7 | 39.7 | at least 20% (band_overlap) | extracted; CI |
| tuning span of one band (0.2-1.6 V) | code 7 to code 0 | 71 MHz (ss, code 7) | 73-119 | 119 (tt and ss, code 0) | | model; records |
| tuning gain, steepest (about vtune 0.8 V) | code 7 to code 0 | -122 MHz/V (ff, code 7) | -134 to -221 | -235 (ss, code 0) | | model; records |
| band step, one unit of the code | band array alone | 38.8 fF (ff) | 45.1 | 52.1 (ss) | | extracted; CI (kumtank_drawn, band_step) |
| phase noise at 1 MHz offset, mid-band | ESTIMATE | -121.10 dBc/Hz (ff) | -114.89 | -110.32 (ss) | at most -108 (phase_noise) | extracted; CI |
| phase noise at 100 kHz / 10 MHz | ESTIMATE, tt | | -86.64 / -139.23 dBc/Hz | | | extracted; records-transistor (pn at tt, 5b461b8) |
| tail advantage: the same core with an nfet tail, less Kumtank, at 1 MHz | ESTIMATE | 4.02 dB (ss) | 10.52 | 17.74 (ff) | at least 6 (stretch; gates nothing) | extracted; CI |
| tank swing, peak differential | every code, vtune 0.2-1.6 V | 1.187 V (ss, passives low) | 1.353-1.461 | 1.672 (ff, passives high) | at least 0.8 (swing) | extracted; CI (tune), crossings |
| buffer output, peak differential | mid-band, 100 fF a side | 0.439 V (ss, passives low) | 0.528 | 0.605 (ff, passives high) | at least 0.4 (function) | extracted; CI (main, function_crossings), crossings |
| buffer output, peak differential | every code and vtune | 0.481 V (ss) | 0.520-0.534 | 0.557 (ff) | | model; records |
| outputs' mean level | mid-band | 0.33 V (ss) | 0.43 | 0.56 (ff) | | model fit; records |
| supply current, buffer and ibias included | mid-band | ISS | 3.639 mA | IFF | at most 5 at tt (current) | extracted; CI (main) |
| current into vdd (ibias's 100 uA not included) | every code and vtune | 3.14 mA (tt, code 0) | 3.14-3.84 | 3.91 (ss, code 7) | | model; records |
| start-up, supply ramp to 90% of the swing | mid-band | 26.3 ns (ff, -40 C, 1.89 V) | 31.4 | 37.8 (ss, 85 C) | at most 100 (startup) | extracted; CI, crossings |
| start-up at codes 0 and 7 | | 25.8 ns (ff, code 0) | 28.9 / 33.4 | 39.4 (ss, code 7) | at most 100 | extracted; make startup-codes (16e3300) |
| source-node resonance over 2 f0, nfet side | mid-band | 1.012 (ff) | 1.013 | 1.016 (ss) | 0.85-1.15 (source_resonance_n) | extracted; CI |
| source-node resonance over 2 f0, pfet side | mid-band | 0.990 (ff) | 1.002 | 1.004 (ss) | 0.85-1.15 (source_resonance_p) | extracted; CI |
| frequency pushing, mid-band | vdd +30 mV | 9.2 MHz/V (ff) | 13.5 | 15.7 (ss) | at most 50 (stretch) | extracted; CI (push) |
| frequency pushing, mid-band | 1.71-1.89 V | 8.7 MHz/V (ff) | 14.6 | 14.6 (tt) | | model; records |
| frequency against temperature, mid-band | linear fit from -+ 20 C | -0.252 MHz/K (tt) | -0.252 | -0.198 (ff) | | model; records |
| swing with mismatch, least of 20 samples | mid-band | 1.285 V (ss) | 1.286 | 1.312 (ff) | at least 0.8 (swing_mismatch, at tt) | extracted; mismatch |
| waveform asymmetry with mismatch, worst of 20 | mid-band | 1.38% (ff) | 1.92 | 2.22 (ss) | at most 10 (symmetry_mismatch, at tt) | extracted; mismatch |
| largest voltage across two terminals of any MOS | every code and vtune | 1.821 V (tt) | 1.821 | 2.044 (ff, passives high: unmet, pending) | at most 1.95 (the project's stress rows) | extracted; CI (tune), crossings |
| amplitude loop: overshoot after a +5% ibias step | mid-band | 0.04% | 0.28 | 2.92 (ff, -40 C, 1.89 V) | at most 30 (the project's) | extracted; CI (alc_step), crossings |
| amplitude loop: settling after the step, 2% | mid-band | 13.8 ns | 24.1 | 54.3 (ss, 85 C) | at most 80 (the project's) | extracted; CI, crossings |
| amplitude loop: start, kick to 2% of the swing | mid-band | 15.0 ns | 19.3 | 31.1 (ff, passives high: unmet, pending) | at most 30 (the project's) | extracted; CI, crossings |
| open band pin (towards 0.9 V through 10 Mohm) | | 0.017 V | 0.050 | 0.085 | at most 0.3 (the project's) | extracted; CI (openpin), crossings |
| model against transistors, frequency, worst held-out point | every code | 0.061% (tt) | 0.061 | 0.094 (ff) | at most 1.5 (model_agreement) | model and extracted; CI (model) |
| model against transistors, buffer output / current, worst | every code | | 0.47 / 0.17% | 0.98 / 0.52 (ss) | | model and extracted; CI (model) |

Phase noise is an ESTIMATE: ngspice has no periodic noise analysis and its
devices are silent in transient, so pn (pn/) combines an impulse
sensitivity function from charge kicks at sixteen phases with device noise
densities from .noise along the cycle, and the slow bias nodes as FM
(docs/blocks/pn.md). It is tested against an ideal RLC tank whose answer
is known (tests/test_pn.py).

## Plots

Tuning curves of every band code at tt, ss and ff, from the model
(records; the model agrees with the transistors within MODELWORST at tune
points held out of its fit):

![tuning curves](plot_tune.png)

Frequency against supply and temperature at mid-band, from the model
(records): the change from each corner's own frequency. Its supply and
temperature terms are linear fits from -+ 30 mV and -+ 20 C about each
corner's own supply and temperature, so the far ends are extrapolations;
the crossings' transistor runs read f_lo-f_hi at -40 and 85 C in
docs/review.md.

![frequency against supply and temperature](plot_drift.png)

Phase noise against offset with its breakdown at tt (ESTIMATE;
records-transistor, pn at tt on commit 2b7ccb6):

![phase noise](plot_pn.png)

Start-up from device noise at tt (records-transistor, startup at tt on
commit 2b7ccb6): the supply ramps in 10 ns and the swing reaches 90% at
31.4 ns.

![start-up](plot_startup.png)

The drawn blocks (from their GDS, `make pngs`): the core, the varactor
and the band array.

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
| tt | 0.082% | 0.061% | 0.47% | 0.17% |
| ss | 0.066% | 0.093% | 0.98% | 0.52% |
| ff | 0.063% | 0.094% | 0.69% | 0.22% |

(CI, the model bench at each corner; the same figures in records.) The
transistor runs of the model bench use a 5 ps largest step, which reads
f about 0.04% low against the 2 ps of tune and main (main's circuit at tt
run for 40 ns with each step: 2.36198 against 2.36292 GHz over its last
10 ns); the fit and the held-out comparison share it.

Compile it with OpenVAF (`make osdi`, build/model/kumtank.osdi) and load
it in ngspice with `pre_osdi`; the fitted parameters of a corner are the
.model card kumtank_fit.lib that the model bench writes in its run folder.
What the model leaves out: start-up (full amplitude from t = 0), phase
noise, harmonics, the amplitude loop's dynamics, a band pin between the
rails. Its supply and temperature terms are linear fits from -+ 30 mV and
-+ 20 C about each corner's own supply and temperature; the crossings'
transistor runs are the reference at the far ends of the ranges.
