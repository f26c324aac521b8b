#!/usr/bin/env python3
"""The model bench: Kumtank's Verilog-A model (model/kumtank.va) fitted to
the transistor macro at one corner and compared with it at tune points held
out of the fit. A signoff command bench (signoff/kumtank.toml, bench
"model"): signoff runs it once a corner, with SIGNOFF_HEADER (the corner's
models), SIGNOFF_NETLIST (every block of the bench's cell list, extracted
where drawn), SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER set,
and ngspice's .spiceinit (SPICE_USERINIT_DIR) loading the compiled model
([spice] osdi).

1. Transistor runs at the fit points, each its own transient from its own
   DC point with a 50 mV differential kick (design review R14), in the main
   bench's circuit (supply through 1 ohm + 1 nH a rail, vtune and band pins
   through 1 kohm, ibias 100 uA, 100 fF MIM loads): three vtune points on
   every band code (0.2 and 1.6 V, and a middle point that moves with the
   code over 0.6, 0.9 and 1.2 V), and at mid-band (code 4, vtune 0.9 V) the
   supply -+ 30 mV and the temperature -+ 20 C.
2. The fit (model/fit.py) of the model's parameters from those runs alone;
   the parameters are written to kumtank_fit.lib in the run folder.
3. Transistor runs at the held-out points: vtune 0.4 and 1.4 V on the even
   codes, 0.75 and 1.05 V on the odd ones, none of them a fit point.
4. The model, in the same bench circuit, at every point.

Prints each point and the run it came from, then freq_err_pct, amp_err_pct
and current_err_pct (the worst |model / transistors - 1| over the held-out
points: frequency, buffer amplitude, current into the vdd pin) and
fit_err_pct (the worst frequency error at the fit points). Exits non-zero,
printing no figure, when a simulation fails or an input is missing or
garbled.
"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit as mfit  # noqa: E402
import oscmeas  # noqa: E402

BODY = os.path.join(ROOT, "cells", "kumtank_body.inc")
FIT_MID = (0.6, 0.9, 1.2, 0.6, 0.9, 1.2, 0.6, 0.9)   # each code's middle fit point, V
MID_BAND = (4, 0.9)                                   # code, vtune of the supply and temperature points
HELD_OUT = {0: (0.4, 1.4), 1: (0.75, 1.05)}           # by code parity
T_RUN, T_WIN = 28e-9, 6e-9       # transistor run and its measuring window (its last 6 ns):
# main at tt has f within 0.004% and the swing within 0.5% of their 40 ns
# values by 22 ns, and the loop settles from the kick in 16-19 ns (alc_step)
TMAX_T = "5p"                    # transistor runs' largest step (f reads 0.04% low against 2 ps)
T_MODEL, T_MODEL_FROM = 8e-9, 2e-9
IBIAS = 100e-6


class BenchError(Exception):
    pass


# ------------------------------------------------------------------- plan
def fit_plan(vnom, tnom):
    """(code, vtune, vdd, temp) of the fit points."""
    pts = [(c, v, vnom, tnom) for c in range(8) for v in (0.2, FIT_MID[c], 1.6)]
    c, v = MID_BAND
    pts += [(c, v, round(vnom - mfit.DV_STEP, 4), tnom), (c, v, round(vnom + mfit.DV_STEP, 4), tnom)]
    pts += [(c, v, vnom, tnom - mfit.DT_STEP), (c, v, vnom, tnom + mfit.DT_STEP)]
    return pts


def held_plan(vnom, tnom):
    return [(c, v, vnom, tnom) for c in range(8) for v in HELD_OUT[c % 2]]


# ------------------------------------------------------------------ decks
# the main bench's sources (supply dv above the header's vdd), without loads,
# except the band pins: driven from sources on ground, at 0 or vdd+dv, not
# from E sources on the macro's vss (vssm, which floats on lsn): with those,
# the model's runs stopped in their first femtoseconds ("timestep too small",
# "singular matrix" at b0s) at 9 of 16 fitted cards drawn at random about
# the band-weight fault's (docs/failures.md F22)
SOURCES = """\
.param dv=0 vtv=0.9 b2v=0 b1v=0 b0v=0
vsup vext 0 {{vdd+dv}}
rsp vext vdd1 1
lsp vdd1 vdd2 1n
vidd vdd2 vddm 0
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 {{vtv}}
rtun vt vtune 1k
vb2 b2s 0 {{b2v*(vdd+dv)}}
vb1 b1s 0 {{b1v*(vdd+dv)}}
vb0 b0s 0 {{b0v*(vdd+dv)}}
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
ibias vext ibias {ibias}
rbias vext ibias 1meg
"""
# the divider's input, 100 fF a side, as the kit's MIM
LOADS = """\
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
"""


def deck(kind, header, netlist, body, card, vnom, temp, tnom, points, prefix):
    """One deck that runs the points (all at temperature temp) one after
    another, each from its own DC point; writes PREFIX{k}.raw. The header
    sets vdd = vnom; each point's supply is vdd + dv."""
    lines = [f"* model bench: {kind} at {temp} C ({len(points)} points)",
             f".include {header}"]
    if temp != tnom:
        lines.append(f".temp {temp}")
    lines.append(SOURCES.format(ibias=IBIAS) + LOADS)
    if kind == "transistors":
        lines += [f".include {netlist}",
                  "xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank",
                  ".subckt kumtank vdd vss vtune b2 b1 b0 ibias outp outn",
                  f".include {body}",
                  ".ends kumtank",
                  ".ic v(xdut.tp)={(vdd+dv)/2+0.025} v(xdut.tn)={(vdd+dv)/2-0.025}",
                  ".save v(outp) v(outn) i(vidd) v(ibias) v(vext) v(xdut.tp) v(xdut.tn)"]
        tran = f"tran 5p {T_RUN:.4g} {T_RUN - T_WIN:.4g} {TMAX_T}"
    else:
        lines += [card,
                  "nvco vddm vssm vtune b2 b1 b0 ibias outp outn kumtank_fit",
                  ".save v(outp) v(outn) i(vidd) v(ibias) v(vext)"]
        tran = f"tran 2p {T_MODEL:.4g} {T_MODEL_FROM:.4g} 2p"
    lines.append(".control")
    for k, (code, vt, vdd, _) in enumerate(points):
        lines += [f"alterparam dv = {vdd - vnom:.6g}",
                  f"alterparam vtv = {vt:.6g}",
                  f"alterparam b2v = {(code >> 2) & 1}",
                  f"alterparam b1v = {(code >> 1) & 1}",
                  f"alterparam b0v = {code & 1}",
                  "reset", tran, f"write {prefix}{k}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(path, work):
    log = path[:-3] + ".log"
    try:
        r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=work,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice not found on PATH")
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    bad = [l for l in text.splitlines()
           if re.search(r"^\s*error|fatal|singular matrix|timestep too small|"
                        r"no such vector|unknown subckt|could not find|unknown model", l, re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path} (rc {r.returncode}): "
                         + ("; ".join(bad[:3]) or "see " + log))


# ------------------------------------------------------------ measurement
def measure(raw_path, point):
    """A Point from one run's raw file; BenchError if it does not oscillate."""
    raw = oscmeas.read_raw(raw_path)
    t = raw["time"]
    t0 = t[-1] - (T_WIN if "v(xdut.tp)" in raw else T_MODEL - T_MODEL_FROM)
    m = t >= t0 - 1e-15
    t = t[m]
    vd = oscmeas.node(raw, "outp")[m] - oscmeas.node(raw, "outn")[m]
    ok, why, f, _, ups = oscmeas.oscillation(t, vd - np.mean(vd))
    if not ok:
        raise BenchError(f"{os.path.basename(raw_path)}: no oscillation ({why})")
    if "i(vidd)" not in raw:
        raise BenchError(f"{raw_path}: no vector i(vidd)")
    amp = (np.max(vd) - np.min(vd)) / 2
    isup = oscmeas.cycle_mean(t, raw["i(vidd)"][m], ups)
    vcm = oscmeas.cycle_mean(t, 0.5 * (oscmeas.node(raw, "outp")[m] + oscmeas.node(raw, "outn")[m]), ups)
    vib = float(np.mean(oscmeas.node(raw, "ibias")[m]))
    vext = float(np.mean(oscmeas.node(raw, "vext")[m]))
    code, vt, vdd, temp = point
    if abs(vext - vdd) > 1e-6:
        raise BenchError(f"{raw_path}: the supply reads {vext:.6g} V where the plan sets {vdd} V")
    return mfit.Point(code=code, vtune=vt, vdd=vdd, temp=temp, f=float(f), amp=float(amp),
                      isup=float(isup), vcm=float(vcm), vib=vib, iib=IBIAS + (vext - vib) / 1e6,
                      run=os.path.basename(raw_path))


def simulate(kind, plan, vnom, tnom, work, header, netlist, body, card, tag):
    """Runs the plan's points (one deck per temperature) and measures each."""
    out = []
    temps = sorted({p[3] for p in plan}, key=lambda x: (x != tnom, x))
    for temp in temps:
        pts = [p for p in plan if p[3] == temp]
        prefix = f"{tag}_{'nom' if temp == tnom else f't{temp:g}'}_"
        path = os.path.join(work, prefix + "deck.sp")
        with open(path, "w") as fh:
            fh.write(deck(kind, header, netlist, body, card, vnom, temp, tnom, pts, prefix))
        run_ngspice(path, work)
        for k, p in enumerate(pts):
            out.append(measure(os.path.join(work, f"{prefix}{k}.raw"), p))
    return out


def say(name, value):
    print(f"{name} = {value:.5g}")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run this bench through signoff)")
    return v


def main():
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vnom, tnom = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for p in (header, netlist, BODY):
        if not os.path.isfile(p):
            raise BenchError(f"{p}: no such file")
    os.makedirs(work, exist_ok=True)
    body = os.path.join(work, "kumtank_body.inc")    # a copy: an edit during the run cannot mix versions
    shutil.copyfile(BODY, body)
    print(f"* model bench at {corner} ({vnom} V, {tnom} C): transistors from {netlist} "
          f"(extracted where drawn) and {BODY}; model module kumtank (model/kumtank.va)")

    fit_pts = simulate("transistors", fit_plan(vnom, tnom), vnom, tnom, work, header, netlist, body, "", "fit")
    p = mfit.fit(fit_pts, vnom, tnom)
    card = mfit.model_card(p, comment=f"fitted by model/bench.py at {corner} ({vnom} V, {tnom} C) "
                                      f"from the transistor runs fit_*.raw in this folder")
    with open(os.path.join(work, "kumtank_fit.lib"), "w") as fh:
        fh.write(card)
    print("* fitted: " + ", ".join(f"{k} {p[k]:.5g}" for k in mfit.PARAM_ORDER if k in p)
          + f"; rms C error at the nominal fit points {p['rms_c_pct']:.3f}%")

    held_pts = simulate("transistors", held_plan(vnom, tnom), vnom, tnom, work, header, netlist, body, "", "held")
    plan_all = [(q.code, q.vtune, q.vdd, q.temp) for q in fit_pts + held_pts]
    mod_pts = simulate("model", plan_all, vnom, tnom, work, header, netlist, body, card, "model")

    f_fit, _, _, rows_fit = mfit.errors_pct(mod_pts, fit_pts)
    f_err, a_err, i_err, rows = mfit.errors_pct(mod_pts, held_pts)
    runs = {(q.code, round(q.vtune, 4), round(q.vdd, 4), round(q.temp, 2)): q for q in fit_pts + held_pts}
    for label, rr in (("fit", rows_fit), ("held-out", rows)):
        for k, ef, ea, ei in rr:
            q = runs[k]
            print(f"point {label} code {k[0]} vtune {k[1]} vdd {k[2]} temp {k[3]:g}: transistors "
                  f"f {q.f / 1e9:.5f} GHz A {q.amp:.4f} V I {q.isup * 1e3:.4f} mA ({q.run}); "
                  f"model f {ef:+.3f}% A {ea:+.2f}% I {ei:+.2f}%")
    say("fit_err_pct", f_fit)
    say("freq_err_pct", f_err)
    say("amp_err_pct", a_err)
    say("current_err_pct", i_err)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, mfit.FitError, oscmeas.BadInput) as exc:
        print(f"model: ERROR: {exc}", file=sys.stderr)
        print(f"* model: ERROR: {exc}")
        sys.exit(2)
