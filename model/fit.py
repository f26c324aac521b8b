"""Fit of Kumtank's Verilog-A model (model/kumtank.va) to transistor runs.

The model's equations, mirrored here for the fit:

    C  = (c0 + cu code + cv tanh((vtune - a vdd - v0) / vs)) (1 + tc (T - tnom))
    f  = 1 / (2 pi sqrt(l C))
    xb = cu (code - 3.5) / (c0 + 3.5 cu)        the band's C from mid-band
    xv = tanh((vtune - a vdd - v0) / vs)        the varactor's state
    A  = a0 (1 + a1 xb + a2 xb^2 + a3 xv + a4 xv^2 + av (vdd - vnom) + at (T - tnom))
    I  = i0 (1 + i1 xb + i2 xb^2 + i3 xv + i4 xv^2 + iv (vdd - vnom) + it (T - tnom))

Input: transistor points at one corner (supply vnom, temperature tnom), each
a Point: three vtune points on every band code at (vnom, tnom); two at
vnom -+ 30 mV and two at tnom -+ 20 C, all four at one mid-band (code,
vtune) that also has a point at (vnom, tnom).

The fit, in order:
1. C of each point from its frequency, C = 1 / (l (2 pi f)^2).
2. At (vnom, tnom): c0, cu, cv by weighted linear least squares (relative
   error in C) for each C-V centre w0 = v0 + a vnom and width vs, the two
   searched on a grid and then refined (a variable-projection fit). The C-V
   is shared by every code, so the codes' middle tune points are spread over
   the range (the bench puts them at 0.6, 0.9 and 1.2 V): five tune voltages
   in all pin down the tanh's four parameters.
3. a from the two supply points: dC/dvdd = -a cv sech^2(u) / vs at mid-band.
4. tc from the two temperature points: dC/dT = C tc.
5. A and I: linear least squares (relative error) on 1, xb, xb^2, xv,
   xv^2, vdd - vnom, T - tnom over every point.

Nothing is read from a committed table: every parameter comes from the
points given. FitError on a missing, duplicated or garbled input.
"""

import math
from dataclasses import dataclass

import numpy as np

L_TANK = 4.5e-9          # H: the macro's tank inductor (cells/kumtank_ltank.sp)
W0_RANGE = (-0.5, 2.3)   # V: C-V centre searched (vtune - a vdd), the tune range and 0.7 V beyond
VS_RANGE = (0.1, 3.0)    # V: C-V width searched
DV_STEP = 0.03           # V: the supply points lie vnom -+ this
DT_STEP = 20.0           # K: the temperature points lie tnom -+ this
MIN_TUNE_POINTS = 3      # vtune points at (vnom, tnom) on each code


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    vtune: float
    vdd: float
    temp: float
    f: float          # Hz
    amp: float        # V, buffer output peak differential
    isup: float       # A, into the vdd pin
    vcm: float = float("nan")   # V, outputs' mean
    vib: float = float("nan")   # V, the ibias pin
    iib: float = float("nan")   # A, into the ibias pin
    run: str = ""     # the run (raw file) it came from


def c_of_f(f, l=L_TANK):
    return 1.0 / (l * (2 * math.pi * f) ** 2)


def f_of_c(c, l=L_TANK):
    return 1.0 / (2 * math.pi * math.sqrt(l * c))


def model_c(p, code, vtune, vdd, temp):
    """The model's tank C (F) at one operating point."""
    u = (vtune - p["a"] * vdd - p["v0"]) / p["vs"]
    return (p["c0"] + p["cu"] * code + p["cv"] * math.tanh(u)) * (1 + p["tc"] * (temp - p["tnom"]))


def regressors(p, code, vtune, vdd, temp):
    """1, xb, xb^2, xv, xv^2, vdd - vnom, T - tnom: the terms of A and I."""
    xb = p["cu"] * (code - 3.5) / (p["c0"] + 3.5 * p["cu"])
    xv = math.tanh((vtune - p["a"] * vdd - p["v0"]) / p["vs"])
    return (1.0, xb, xb * xb, xv, xv * xv, vdd - p["vnom"], temp - p["tnom"])


TERMS = ("0", "1", "2", "3", "4", "v", "t")     # a0 a1 ... at, i0 i1 ... it


def model_point(p, code, vtune, vdd, temp):
    """(f Hz, A V, I A) of the model at one operating point."""
    c = model_c(p, code, vtune, vdd, temp)
    if not c > 0:
        raise FitError(f"the model's C is {c:.4g} F at code {code}, vtune {vtune}, {vdd} V, {temp} C")
    r = regressors(p, code, vtune, vdd, temp)
    amp = p["a0"] * (1 + sum(p["a" + k] * x for k, x in zip(TERMS[1:], r[1:])))
    cur = p["i0"] * (1 + sum(p["i" + k] * x for k, x in zip(TERMS[1:], r[1:])))
    return f_of_c(c, p["l"]), amp, cur


# ------------------------------------------------------------------ checks
def _finite(x):
    return isinstance(x, (int, float)) and math.isfinite(x)


def check_points(points, vnom, tnom):
    """Sorts the points into (nominal, supply pair, temperature pair); raises
    FitError on anything missing, duplicated or garbled."""
    if not points:
        raise FitError("no transistor points")
    seen = set()
    for q in points:
        if not isinstance(q, Point):
            raise FitError(f"not a Point: {q!r}")
        for name in ("vtune", "vdd", "temp", "f", "amp", "isup"):
            if not _finite(getattr(q, name)):
                raise FitError(f"point {q.run or q}: {name} is not a number ({getattr(q, name)!r})")
        if not isinstance(q.code, int) or not 0 <= q.code <= 7:
            raise FitError(f"point {q.run}: band code {q.code!r} is not 0-7")
        if not 1e9 < q.f < 1e10:
            raise FitError(f"point {q.run}: frequency {q.f:.4g} Hz is not an oscillation of this macro")
        if q.amp <= 0 or q.isup <= 0:
            raise FitError(f"point {q.run}: amplitude or current not positive")
        key = (q.code, round(q.vtune, 4), round(q.vdd, 4), round(q.temp, 2))
        if key in seen:
            raise FitError(f"point {key} given twice")
        seen.add(key)
    nominal = [q for q in points if abs(q.vdd - vnom) < 1e-6 and abs(q.temp - tnom) < 1e-6]
    supply = sorted((q for q in points if abs(q.temp - tnom) < 1e-6 and abs(abs(q.vdd - vnom) - DV_STEP) < 1e-6),
                    key=lambda q: q.vdd)
    temps = sorted((q for q in points if abs(q.vdd - vnom) < 1e-6 and abs(abs(q.temp - tnom) - DT_STEP) < 1e-6),
                   key=lambda q: q.temp)
    other = len(points) - len(nominal) - len(supply) - len(temps)
    if other:
        raise FitError(f"{other} point(s) at neither (vnom, tnom), vnom -+ {DV_STEP} V nor tnom -+ {DT_STEP} C")
    for code in range(8):
        n = len({round(q.vtune, 4) for q in nominal if q.code == code})
        if n < MIN_TUNE_POINTS:
            raise FitError(f"band code {code}: {n} vtune point(s) at ({vnom} V, {tnom} C), "
                           f"at least {MIN_TUNE_POINTS} needed")
    for name, pair in (("supply", supply), ("temperature", temps)):
        if len(pair) != 2:
            raise FitError(f"{len(pair)} {name} point(s), two needed (one each side)")
        a, b = pair
        if (a.code, a.vtune) != (b.code, b.vtune):
            raise FitError(f"the two {name} points lie at different band codes or vtune")
        if not any(q.code == a.code and abs(q.vtune - a.vtune) < 1e-6 for q in nominal):
            raise FitError(f"the {name} points' (code, vtune) has no point at ({vnom} V, {tnom} C)")
    if supply[0].vdd > vnom or supply[1].vdd < vnom or temps[0].temp > tnom or temps[1].temp < tnom:
        raise FitError("the supply or temperature points do not lie one each side of nominal")
    return nominal, supply, temps


# -------------------------------------------------------------- the C-V fit
def _linear_c(codes, vt, cs, w0, vs):
    """c0, cu, cv and the weighted residual for a given C-V centre and width."""
    basis = np.column_stack([np.ones_like(vt), codes, np.tanh((vt - w0) / vs)])
    wts = 1.0 / cs
    sol, *_ = np.linalg.lstsq(basis * wts[:, None], cs * wts, rcond=None)
    res = (basis @ sol - cs) / cs
    return sol, float(res @ res)


def _varies(vt, w0, vs):
    """Whether the tanh moves over the tune points: a C-V saturated over the
    whole range is a constant, which c0 already is (the least squares would
    trade the two against each other without bound)."""
    th = np.tanh((vt - w0) / vs)
    return th.max() - th.min() > 0.3


def fit_cv(codes, vt, cs):
    """(c0, cu, cv, w0, vs, rms relative C error) of the nominal points."""
    codes, vt, cs = (np.asarray(x, float) for x in (codes, vt, cs))
    best = None
    for w0 in np.linspace(W0_RANGE[0], W0_RANGE[1], 81):
        for vs in np.geomspace(VS_RANGE[0], VS_RANGE[1], 41):
            if not _varies(vt, w0, vs):
                continue
            sol, r = _linear_c(codes, vt, cs, w0, vs)
            if best is None or r < best[0]:
                best = (r, w0, vs)
    r, w0, vs = best
    step_w, step_v = 0.05, 0.09      # the grid's spacing (vs in log)
    for _ in range(60):
        moved = False
        for dw, dv in ((step_w, 0), (-step_w, 0), (0, step_v), (0, -step_v)):
            w1 = min(max(w0 + dw, W0_RANGE[0]), W0_RANGE[1])
            v1 = min(max(vs * math.exp(dv), VS_RANGE[0]), VS_RANGE[1])
            if not _varies(vt, w1, v1):
                continue
            _, r1 = _linear_c(codes, vt, cs, w1, v1)
            if r1 < r:
                r, w0, vs, moved = r1, w1, v1, True
        if not moved:
            step_w, step_v = step_w / 2, step_v / 2
    sol, r = _linear_c(codes, vt, cs, w0, vs)
    return float(sol[0]), float(sol[1]), float(sol[2]), float(w0), float(vs), math.sqrt(r / len(cs))


def fit(points, vnom, tnom, l=L_TANK):
    """The model's parameters (a dict, as kumtank.va names them) from the
    transistor points of one corner; also 'rms_c_pct', the nominal fit's
    rms relative error in C, and 'max_f_err_pct', the worst frequency error
    at the points given."""
    nominal, supply, temps = check_points(points, vnom, tnom)
    cs = [c_of_f(q.f, l) for q in nominal]
    c0, cu, cv, w0, vs, rms = fit_cv([q.code for q in nominal], [q.vtune for q in nominal], cs)
    if cu <= 0:
        raise FitError(f"the fit gives a band unit of {cu * 1e15:.2f} fF: C does not grow with the code")
    p = dict(l=l, c0=c0, cu=cu, cv=cv, vs=vs, tnom=tnom, vnom=vnom, a=0.0, v0=w0, tc=0.0)
    # supply: the C-V shifted by a vdd
    lo, hi = supply
    u = (lo.vtune - w0) / vs
    slope = cv / vs / math.cosh(u) ** 2          # dC/dvtune at mid-band
    if abs(slope) < 1e-18:
        raise FitError("the C-V is flat at the supply points: a cannot be found")
    dcdv = (c_of_f(hi.f, l) - c_of_f(lo.f, l)) / (hi.vdd - lo.vdd)
    p["a"] = -dcdv / slope
    p["v0"] = w0 - p["a"] * vnom
    # temperature: C (1 + tc (T - tnom))
    cold, hot = temps
    c_cold, c_hot = c_of_f(cold.f, l), c_of_f(hot.f, l)
    p["tc"] = (c_hot - c_cold) / (0.5 * (c_hot + c_cold)) / (hot.temp - cold.temp)
    # amplitude and current, relative least squares over every point
    basis = np.array([regressors(p, q.code, q.vtune, q.vdd, q.temp) for q in points])
    for name, ys in (("a", [q.amp for q in points]), ("i", [q.isup for q in points])):
        ys = np.asarray(ys, float)
        sol, *_ = np.linalg.lstsq(basis / ys[:, None], np.ones_like(ys), rcond=None)
        k0 = sol[0]
        p[name + "0"] = float(k0)
        for key, v in zip(TERMS[1:], sol[1:]):
            p[name + key] = float(v / k0)
    vcm = [q.vcm for q in points if _finite(q.vcm)]
    p["vcm"] = float(np.mean(vcm)) if vcm else 0.7
    rib = [q.vib / q.iib for q in nominal if _finite(q.vib) and _finite(q.iib) and q.iib > 0]
    if rib:
        p["rib"] = float(np.mean(rib))
    p["rms_c_pct"] = 100 * rms
    try:
        p["max_f_err_pct"] = max(abs(100 * (model_point(p, q.code, q.vtune, q.vdd, q.temp)[0] / q.f - 1))
                                 for q in points)
    except FitError:
        p["max_f_err_pct"] = float("inf")     # a C at or below 0: no frequency at all
    return p


# ------------------------------------------------------------- comparison
def errors_pct(model, transistors):
    """Worst |model / transistors - 1| in % of f, A and I over the points
    that both hold, matched by (code, vtune, vdd, temp); every transistor
    point must have its model point. Returns (f, A, I, per-point list)."""
    def key(q):
        return (q.code, round(q.vtune, 4), round(q.vdd, 4), round(q.temp, 2))
    mod = {}
    for q in model:
        if key(q) in mod:
            raise FitError(f"model point {key(q)} given twice")
        mod[key(q)] = q
    if not transistors:
        raise FitError("no transistor points to compare")
    rows, seen = [], set()
    for q in transistors:
        k = key(q)
        if k in seen:
            raise FitError(f"transistor point {k} given twice")
        seen.add(k)
        m = mod.get(k)
        if m is None:
            raise FitError(f"no model point at {k}")
        for name in ("f", "amp", "isup"):
            if not (_finite(getattr(m, name)) and _finite(getattr(q, name)) and getattr(q, name) > 0):
                raise FitError(f"point {k}: {name} is not a positive number")
        rows.append((k, 100 * (m.f / q.f - 1), 100 * (m.amp / q.amp - 1), 100 * (m.isup / q.isup - 1)))
    worst = [max(abs(r[i]) for r in rows) for i in (1, 2, 3)]
    return worst[0], worst[1], worst[2], rows


PARAM_ORDER = ("l", "c0", "cu", "cv", "v0", "vs", "a", "tc", "tnom", "vnom",
               "a0", "a1", "a2", "a3", "a4", "av", "at", "i0", "i1", "i2", "i3", "i4", "iv", "it",
               "vcm", "rib")


def model_card(p, name="kumtank_fit", comment=""):
    """An ngspice .model card of the fitted parameters (OSDI module kumtank)."""
    lines = [f"* {comment}"] if comment else []
    lines.append(f".model {name} kumtank")
    for k in PARAM_ORDER:
        if k in p:
            lines.append(f"+ {k}={p[k]:.9g}")
    return "\n".join(lines) + "\n"


def read_card(text):
    """The parameters of a model_card text, as a dict."""
    p = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+"):
            k, _, v = line[1:].strip().partition("=")
            try:
                p[k.strip()] = float(v)
            except ValueError:
                raise FitError(f"garbled parameter line {line!r}")
    missing = [k for k in PARAM_ORDER if k not in p and k not in ("rib",)]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    return p
