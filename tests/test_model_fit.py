"""Tests of the model's fit (model/fit.py) and of model/kumtank.va against
the fit's own copy of its equations. Synthetic points only: each test makes
its transistor points from known parameters through fit.model_point."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import fit  # noqa: E402

VNOM, TNOM = 1.8, 27.0
TRUE = dict(l=fit.L_TANK, c0=0.95e-12, cu=45e-15, cv=40e-15, v0=0.75, vs=0.55, a=0.12,
            tc=-1.5e-4, tnom=TNOM, vnom=VNOM, a0=0.52, a1=0.8, a2=-0.5, a3=0.01, a4=-0.01,
            av=0.3, at=-1e-3, i0=3.5e-3, i1=-0.4, i2=0.2, i3=-0.02, i4=0.01, iv=0.4, it=5e-4,
            vcm=0.7, rib=6e3)


def points(plan, p=TRUE, weights=(1, 2, 4)):
    """Points of the plan from parameters p; weights are the band bits'
    units (b0, b1, b2) in the data (the model's binary form is 1, 2, 4)."""
    out = []
    for code, vt, vdd, temp in plan:
        units = sum(w for k, w in enumerate(weights) if code >> k & 1)
        f, a, i = fit.model_point(p, units, vt, vdd, temp)
        out.append(fit.Point(code=code, vtune=vt, vdd=vdd, temp=temp, f=f, amp=a, isup=i,
                             run=f"synthetic {code} {vt}"))
    return out


def held_error(data_fit, data_held):
    """Worst held-out errors of the model fitted to data_fit."""
    p = fit.fit(data_fit, VNOM, TNOM)
    model = [fit.Point(code=q.code, vtune=q.vtune, vdd=q.vdd, temp=q.temp,
                       **dict(zip(("f", "amp", "isup"), fit.model_point(p, q.code, q.vtune, q.vdd, q.temp))))
             for q in data_held]
    return fit.errors_pct(model, data_held)[:3]


FIT = bench.fit_plan(VNOM, TNOM)
HELD = bench.held_plan(VNOM, TNOM)


def test_plan_holds_out_every_code():
    fit_keys = {(c, v) for c, v, _, _ in FIT}
    assert all((c, v) not in fit_keys for c, v, _, _ in HELD)
    assert {c for c, _, _, _ in HELD} == set(range(8))
    assert len({v for c, v, vdd, t in FIT if vdd == VNOM and t == TNOM}) == 5


def test_synthetic_cv_recovered():
    p = fit.fit(points(FIT), VNOM, TNOM)
    for k in ("c0", "cu", "cv", "v0", "vs", "a", "tc", "a0", "a1", "a3", "i0", "i1", "i3", "iv", "av"):
        assert p[k] == pytest.approx(TRUE[k], rel=0.02, abs=1e-6 * abs(TRUE[k]) + 1e-18), k
    assert p["rms_c_pct"] < 1e-3 and p["max_f_err_pct"] < 1e-3
    f_err, a_err, i_err = held_error(points(FIT), points(HELD))
    assert f_err < 0.01 and a_err < 0.1 and i_err < 0.1


def test_linear_cv_still_predicts():
    # a C-V straight over the range (the tanh's width at its bound): the
    # shape's parameters trade, the prediction between the points holds
    p = dict(TRUE, vs=6.0, cv=300e-15)
    f_err, _, _ = held_error(points(FIT, p), points(HELD, p))
    assert f_err < 0.05


def test_swapped_band_weights_caught():
    # bits 1 and 2 at swapped weights: the binary form cannot fit them
    f_err, _, _ = held_error(points(FIT, weights=(1, 4, 2)), points(HELD, weights=(1, 4, 2)))
    assert f_err > 1.5


def test_swapped_pair_of_points_caught():
    data = points(FIT)
    i, j = FIT.index((2, 0.2, VNOM, TNOM)), FIT.index((6, 0.2, VNOM, TNOM))
    a, b = data[i], data[j]
    data[i] = fit.Point(**{**a.__dict__, "f": b.f})
    data[j] = fit.Point(**{**b.__dict__, "f": a.f})
    # the fit cannot follow them: its own residual shows it (the model
    # bench prints it as fit_err_pct)
    assert fit.fit(data, VNOM, TNOM)["max_f_err_pct"] > 1.5


def test_factor_two_caught():
    data = points(FIT)
    k = FIT.index((3, 1.6, VNOM, TNOM))
    data[k] = fit.Point(**{**data[k].__dict__, "f": 2 * data[k].f})
    assert fit.fit(data, VNOM, TNOM)["max_f_err_pct"] > 1.5
    # a held-out amplitude read at twice its value
    held = points(HELD)
    held[0] = fit.Point(**{**held[0].__dict__, "amp": 2 * held[0].amp})
    _, a_err, _ = held_error(points(FIT), held)
    assert a_err > 40


def test_missing_inputs_fail():
    data = points(FIT)
    with pytest.raises(fit.FitError):
        fit.fit([q for q in data if q.code != 5], VNOM, TNOM)          # a code missing
    with pytest.raises(fit.FitError):
        fit.fit([q for q in data if q.vdd != VNOM + fit.DV_STEP], VNOM, TNOM)   # a supply point
    with pytest.raises(fit.FitError):
        fit.fit([q for q in data if q.temp != TNOM - fit.DT_STEP], VNOM, TNOM)  # a temperature point
    with pytest.raises(fit.FitError):
        fit.fit(data + data[:1], VNOM, TNOM)                                    # a point twice
    with pytest.raises(fit.FitError):
        fit.fit([], VNOM, TNOM)
    held = points(HELD)
    p = fit.fit(data, VNOM, TNOM)
    model = [fit.Point(code=q.code, vtune=q.vtune, vdd=q.vdd, temp=q.temp,
                       **dict(zip(("f", "amp", "isup"), fit.model_point(p, q.code, q.vtune, q.vdd, q.temp))))
             for q in held]
    with pytest.raises(fit.FitError):
        fit.errors_pct(model[1:], held)                                         # a model point missing


def test_garbled_inputs_fail():
    data = points(FIT)
    for bad in (dict(f=float("nan")), dict(f="2.4e9"), dict(amp=-0.5), dict(f=2.4e3), dict(code=9)):
        d = list(data)
        d[4] = fit.Point(**{**d[4].__dict__, **bad})
        with pytest.raises(fit.FitError):
            fit.fit(d, VNOM, TNOM)
    card = fit.model_card(fit.fit(data, VNOM, TNOM))
    assert fit.read_card(card)["cu"] == pytest.approx(TRUE["cu"], rel=0.02)
    with pytest.raises(fit.FitError):
        fit.read_card(card.replace("+ cu=", "+ cu=x"))
    with pytest.raises(fit.FitError):
        fit.read_card("\n".join(l for l in card.splitlines() if not l.startswith("+ tc=")))


VA_DECK = """* the model alone, kit-free: ideal sources and loads
vsup vdd 0 {vdd}
vtun vtune 0 {vt}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
iib vdd ibias 100u
cop outp 0 100f
con outn 0 100f
nvco vdd 0 vtune b2 b1 b0 ibias outp outn kumtank_fit
{card}
.control
pre_osdi {osdi}
tran 2p 8n 2n 2p
let vd = v(outp) - v(outn)
meas tran t1 when vd=0 rise=2
meas tran t2 when vd=0 rise=12
let fr = 10/(t2-t1)
let ii = -mean(i(vsup))
let aa = (vecmax(vd)-vecmin(vd))/2
print fr
print ii
print aa
.endc
.end
"""


def test_verilog_a_equals_the_fit_equations(tmp_path):
    # the compiled model against fit.model_point: a missing OpenVAF or
    # ngspice fails here (never a skip)
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = tmp_path / "kumtank.osdi"
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model", "kumtank.va"), "-o", str(osdi)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and osdi.exists(), r.stdout + r.stderr
    for code, vt, vdd, temp in ((0, 0.2, 1.8, 27.0), (5, 1.05, 1.71, 27.0), (7, 1.6, 1.89, 85.0),
                                (4, 0.9, 1.8, -40.0)):
        deck = VA_DECK.format(vdd=vdd, vt=vt, b2=vdd * (code >> 2 & 1), b1=vdd * (code >> 1 & 1),
                              b0=vdd * (code & 1), card=fit.model_card(TRUE), osdi=osdi)
        path = tmp_path / f"va_{code}.sp"
        path.write_text(deck.replace(".control", f".temp {temp}\n.control"))
        r = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
        out = r.stdout
        nums = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith(("fr ", "ii ", "aa "))]
        assert len(nums) == 3, out[-2000:]
        f, a, i = fit.model_point(TRUE, code, vt, vdd, temp)
        assert nums[0] == pytest.approx(f, rel=2e-4)
        assert nums[1] == pytest.approx(i + 100e-6, rel=1e-3)
        assert nums[2] == pytest.approx(a, rel=1e-3)
