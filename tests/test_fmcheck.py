"""Tests of benches/fmcheck.py (the independent check of pn's varactor-gate
FM group): the FM line against typed numbers, the noise file's reading, and
failures on missing or garbled input. Run: python3 -m pytest tests/test_fmcheck.py -q"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fmcheck as fc  # noqa: E402


def test_fm_line_of_typed_numbers():
    # K 60 MHz/V on the group (30 a node), S_sum 2e-17 V^2/Hz at 1 MHz:
    # (30e6)^2 x 2e-17 / (2 x 1e12) = 9e-15
    assert fc.fm_line(60e6, 2e-17, 1e6) == pytest.approx(9e-15)
    assert fc.fm_line(-60e6, 2e-17, 1e6) == pytest.approx(9e-15)
    # a factor of 2 in K is 6 dB
    assert fc.fm_line(120e6, 2e-17, 1e6) == pytest.approx(4 * 9e-15)
    # 20 dB a decade of offset for a flat density
    assert fc.fm_line(60e6, 2e-17, 1e5) == pytest.approx(100 * 9e-15)


def test_read_noise(tmp_path):
    p = tmp_path / "n.dat"
    p.write_text(" frequency onoise_spectrum\n 1e5 3e-9\n 1e6 2e-9\n")
    f, d = fc.read_noise(str(p))
    assert list(f) == [1e5, 1e6] and list(d) == [3e-9, 2e-9]
    p.write_text(" frequency onoise_spectrum\n 1e5 3e-9\n 1e6 garbage\n")
    with pytest.raises(fc.BadInput):
        fc.read_noise(str(p))
    p.write_text(" frequency onoise_spectrum\n 1e5 3e-9\n")
    with pytest.raises(fc.BadInput):
        fc.read_noise(str(p))


def test_missing_inputs_fail(tmp_path):
    script = os.path.join(ROOT, "benches", "fmcheck.py")
    r = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "fmc_clean.raw" in r.stdout
