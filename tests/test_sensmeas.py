"""Tests of benches/sensmeas.py (the ibias pin's sensitivity): K_I from two
known frequencies, the set point's gain on a known one-pole response, and
failures on missing or garbled input. Run: python3 -m pytest tests/test_sensmeas.py -q"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sensmeas as sm  # noqa: E402


def test_k_i_of_known_frequencies():
    # -50 kHz per uA: 200 kHz lower at 102 uA than at 98 uA
    assert sm.k_i(2.4e9, 2.4e9 - 200e3, 98e-6, 102e-6) == pytest.approx(-5e10)
    assert sm.k_i(2.4e9, 2.4e9 + 100e3, 98e-6, 102e-6) == pytest.approx(2.5e10)
    with pytest.raises(sm.BadInput):
        sm.k_i(2.4e9, 2.4e9, 102e-6, 98e-6)


def test_gain_of_a_known_one_pole_filter():
    # H = 1 / (1 + j f / 15 kHz): |H| 0.1483 at 100 kHz, 0.0150 at 1 MHz
    f = np.logspace(1, 7, 61)
    h = 3.0 / (1 + 1j * f / 15e3)
    assert sm.relative_gain(f, h, 1e5) == pytest.approx(1 / np.sqrt(1 + (100 / 15) ** 2), rel=1e-2)
    assert sm.relative_gain(f, h, 1e6) == pytest.approx(1 / np.sqrt(1 + (1000 / 15) ** 2), rel=1e-2)
    # a corner twice as high is told apart
    h2 = 3.0 / (1 + 1j * f / 30e3)
    assert sm.relative_gain(f, h2, 1e5) > 1.7 * sm.relative_gain(f, h, 1e5)


def test_a_sweep_that_misses_the_offsets_fails():
    f = np.logspace(3, 5, 21)
    with pytest.raises(sm.BadInput):
        sm.relative_gain(f, np.ones(21), 1e6)
    with pytest.raises(sm.BadInput):
        sm.relative_gain(np.logspace(1, 7, 61), np.zeros(61), 1e6)


def test_pin_bound_adds_the_paths_whatever_their_signs():
    # 10 kHz/uA fast, -50 through a filter at -16 dB, +40 through one at -20 dB
    g1, g2 = 10 ** (-16 / 20), 0.1
    want = 10e9 + 50e9 * g1 + 40e9 * g2
    assert sm.pin_bound(10e9, -50e9, 40e9, g1, g2) == pytest.approx(want)
    assert sm.pin_bound(-10e9, 50e9, -40e9, g1, g2) == pytest.approx(want)


def test_a_node_that_did_not_hold_fails():
    sm.check_held("b", "n", 1.00, 1.001, 1.02)           # held within 5% of its move
    with pytest.raises(sm.BadInput):
        sm.check_held("b", "n", 1.00, 1.015, 1.02)       # followed ihi
    sm.check_held("b", "n", 1.00, 1.00005, 1.00002)      # a node that does not move


def test_missing_and_garbled_inputs_fail(tmp_path):
    script = os.path.join(ROOT, "benches", "sensmeas.py")
    r = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "sens_i.txt" in r.stdout
    (tmp_path / "sens_i.txt").write_text("98e-6 garbage\n")
    r = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "garbled" in r.stdout
    (tmp_path / "sens_i.txt").write_text("9.8e-05 0.000102\n")
    (tmp_path / "sens_a.raw").write_text("Title: x\nNo. Variables: 2\n")
    r = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "=" not in r.stdout.replace("error:", "")
