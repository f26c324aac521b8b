"""Tests of benches/oscmeas.py: the oscillation check, frequency, symmetry,
tone extraction on a known RLC node, stress, and its failures on missing or
garbled input. Run: python3 -m pytest tests/test_oscmeas.py -q"""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import oscmeas as om  # noqa: E402

F0 = 2.4e9


def sine(f=F0, amp=1.0, n=4000, cycles=30, phase=0.0, harm2=0.0):
    t = np.linspace(0, cycles / f, n * cycles // 10)
    return t, amp * np.sin(2 * np.pi * f * t + phase) + harm2 * np.sin(4 * np.pi * f * t + 0.3)


def test_known_sine_frequency_and_swing():
    t, x = sine(amp=0.8)
    ok, why, f, swing, ups = om.oscillation(t, x)
    assert ok, why
    assert abs(f / F0 - 1) < 1e-5
    assert abs(swing - 0.8) < 1e-3


def test_second_harmonic_does_not_double_the_frequency():
    t, x = sine(amp=0.8, harm2=0.3)
    ok, _, f, _, _ = om.oscillation(t, x)
    assert ok and abs(f / F0 - 1) < 1e-4


def test_envelope_ripple_steady_and_modulated():
    t, x = sine(amp=1.4, cycles=24)
    ups = om.crossings(t, x)
    assert om.envelope_ripple_pct(t, x, ups) < 0.1
    # a 12 ns limit cycle of +-15% (as the amplitude loop's squegging read)
    env = 1.4 * (1 + 0.15 * np.sin(2 * np.pi * t / 12e-9))
    xm = env * np.sin(2 * np.pi * F0 * t)
    assert 25 < om.envelope_ripple_pct(t, xm, om.crossings(t, xm)) < 31


def test_envelope_ripple_needs_whole_cycles():
    t, x = sine(amp=1.4, cycles=3)
    with pytest.raises(om.BadInput):
        om.envelope_ripple_pct(t, x, om.crossings(t, x))


def test_dead_or_short_waveforms_are_not_oscillations():
    t, x = sine(amp=0.05)
    assert not om.oscillation(t, x)[0]          # swing below 0.1 V
    t, x = sine(amp=1.0, cycles=5)
    assert not om.oscillation(t, x)[0]          # fewer than 10 crossings
    t = np.linspace(0, 10e-9, 5000)
    assert not om.oscillation(t, np.full_like(t, 0.9))[0]


def trapezoid(t, period, rise, fall, lo=0.0, hi=1.8):
    """Periodic trapezoid: rise, high, fall, low (high and low equal)."""
    flat = (period - rise - fall) / 2
    p = np.mod(t, period)
    y = np.full_like(t, lo)
    r = p < rise
    y[r] = lo + (hi - lo) * p[r] / rise
    y[(p >= rise) & (p < rise + flat)] = hi
    f = (p >= rise + flat) & (p < rise + flat + fall)
    y[f] = hi - (hi - lo) * (p[f] - rise - flat) / fall
    return y


def test_symmetry_of_known_edges_either_order():
    period = 1 / F0
    t = np.linspace(0, 30 * period, 60000)
    a = trapezoid(t, period, 80e-12, 100e-12)
    b = trapezoid(t, period, 100e-12, 80e-12)
    want = abs(80 - 100) / 90 * 100          # linear edges: 20-80% is 0.6 of each
    assert abs(om.symmetry_pct(t, [a]) - want) < 0.5
    assert abs(om.symmetry_pct(t, [b]) - want) < 0.5
    # the worst of two nodes, in both orders
    c = trapezoid(t, period, 90e-12, 92e-12)
    assert abs(om.symmetry_pct(t, [a, c]) - want) < 0.5
    assert abs(om.symmetry_pct(t, [c, a]) - want) < 0.5


def test_tone_phasor_amplitude_and_phase():
    t = np.linspace(0, 20e-9, 40001)
    x = 0.3 * np.cos(2 * np.pi * 5e9 * t + 0.7) + 1.0 * np.sin(2 * np.pi * F0 * t)
    a = om.tone_phasor(t, x, 5e9)
    assert abs(abs(a) - 0.3) < 3e-3
    assert abs(np.angle(a) - 0.7) < 1e-2


def test_zero_phase_of_a_parallel_resonance():
    f = np.linspace(4e9, 6e9, 9)
    w, w0 = 2 * np.pi * f, 2 * np.pi * 4.8e9
    z = 1 / (1 / 300 + 1j * (w / w0 - w0 / w) / 60)
    assert abs(om.zero_phase(f, z) / 4.8e9 - 1) < 0.01
    with pytest.raises(om.BadInput):
        om.zero_phase(f[:3], z[:3])            # all below resonance: no crossing


def run_rlc(tmp_path, amp, ftone, tag):
    deck = open(os.path.join(ROOT, "tests", "cases", "oscmeas", "rlc_tone.sp")).read()
    deck = deck.replace(".param amp=0 ftone=5.28e9", f".param amp={amp} ftone={ftone}")
    d = tmp_path / tag
    d.mkdir()
    (d / "deck.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    return om.read_raw(str(d / "out.raw"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_tone_extraction_on_a_known_rlc_node(tmp_path):
    r, l, c = 300.0, 2e-9, 0.5497e-12
    clean = run_rlc(tmp_path, 0, 5.28e9, "clean")
    for k, ft in enumerate((4.0e9, 4.8e9, 5.6e9)):
        run = run_rlc(tmp_path, 20e-6, ft, f"tone{k}")
        z = om.tone_impedance(clean, run, "sn", ft, 20e-6)
        w = 2 * np.pi * ft
        want = 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))
        assert abs(z - want) / abs(want) < 0.02, (ft, z, want)


def test_ripple_of_a_known_second_harmonic():
    # 5 mV pk of 2 f0 on 0.9 V, with a 2 mV pk 1 f0 part that peaks elsewhere
    t = np.linspace(0, 10e-9, 20001)
    x = 0.9 + 5e-3 * np.sin(4 * np.pi * F0 * t)
    assert abs(om.ripple_mv(x) - 5.0) < 0.05
    y = 0.9 + 5e-3 * np.sin(4 * np.pi * F0 * t) + 2e-3 * np.cos(2 * np.pi * F0 * t)
    assert 6.0 < om.ripple_mv(y) < 7.0
    # half or twice the ripple is caught
    assert abs(om.ripple_mv(0.9 + 10e-3 * np.sin(4 * np.pi * F0 * t)) - 10.0) < 0.1
    with pytest.raises(om.BadInput):
        om.ripple_mv(np.array([0.9]))


def test_main_needs_the_vtune_pin(tmp_path, capsys):
    # a main run whose raw file lacks v(vtune) fails, and prints no ripple
    t = np.linspace(0, 12e-9, 12001)
    v = 0.7 * np.sin(2 * np.pi * F0 * t)
    raw = {"time": t, "v(xdut.tp)": 0.9 + v / 2, "v(xdut.tn)": 0.9 - v / 2,
           "v(outp)": 0.5 + v / 4, "v(outn)": 0.5 - v / 4, "i(vsup)": np.full_like(t, -3e-3),
           "v(xdut.sn)": np.zeros_like(t), "v(xdut.sp)": np.full_like(t, 1.8),
           "v(vddm)": np.full_like(t, 1.8)}
    (tmp_path / "run.sp").write_text("xdut vddm 0 kumtank\n.end\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt kumtank vdd vss\nxm1 tp tn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(om.BadInput):
        om.bench_main(raw, str(tmp_path))
    assert "vtune_ripple_mv" not in capsys.readouterr().out
    # with the pin it prints the ripple, from the last 10 ns
    raw["v(vtune)"] = 0.9 + 4e-3 * np.sin(4 * np.pi * F0 * t) + np.where(t < 2e-9, 0.1, 0.0)
    om.bench_main(raw, str(tmp_path))
    got = figures(capsys.readouterr().out)
    assert got["osc_ok"] == 1 and abs(got["vtune_ripple_mv"] - 4.0) < 0.05, got


def test_stress_picks_the_worst_pair():
    t = np.linspace(0, 1e-9, 11)
    raw = {"time": t, "v(d)": np.full(11, 1.9), "v(g)": np.zeros(11), "v(s)": np.full(11, 0.1),
           "v(b)": np.full(11, -0.05)}
    worst, where = om.stress(raw, [("xm1", ["d", "g", "s", "b"])], np.ones(11, bool))
    assert abs(worst - 1.95) < 1e-9 and where == "xm1 db"
    raw["v(g)"] = np.full(11, -0.2)
    worst, where = om.stress(raw, [("xm1", ["d", "g", "s", "b"])], np.ones(11, bool))
    assert abs(worst - 2.1) < 1e-9 and where == "xm1 dg"


def test_mos_terminals_flattens_subcircuits():
    deck = "xdut a b top\n.end\n"
    cells = (".subckt top x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "xi x n1 inner\n.ends\n.subckt inner p q\nxm2 p q p p sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
             "+ ad=1\n.ends\n")
    got = dict(om.mos_terminals([deck, cells]))
    assert got["xdut.xm1"] == ["a", "b", "0", "0"]
    assert got["xdut.xi.xm2"] == ["a", "xdut.n1", "a", "a"]


def startup_raw(f, amp=0.7, t_end=150e-9, t_start=20e-9, tau=8e-9):
    """A start-up waveform: nothing until t_start, then an envelope growing
    to amp with time constant tau, at frequency f, on tp - tn."""
    t = np.linspace(0, t_end, int(t_end * f * 60))
    env = np.where(t < t_start, 0.0, amp * (1 - np.exp(-(t - t_start) / tau)))
    v = env * np.sin(2 * np.pi * f * t)
    return {"time": t, "v(tp)": 0.9 + v / 2, "v(tn)": 0.9 - v / 2}


def figures(text):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def test_startup_t90_of_a_known_envelope(capsys):
    om.bench_startup(startup_raw(2.4e9))
    got = figures(capsys.readouterr().out)
    want = (20e-9 + 8e-9 * np.log(10)) * 1e9     # 90% of the final amplitude
    assert got["osc_ok"] == 1
    assert abs(got["t90_ns"] - want) < 1.0, got     # within a cycle-sampled envelope
    assert abs(got["final_vpk"] - 0.7) < 0.01
    # a factor of two in tau moves t90 by about 18 ns: caught
    om.bench_startup(startup_raw(2.4e9, tau=16e-9))
    assert figures(capsys.readouterr().out)["t90_ns"] > want + 10


def test_startup_in_another_mode_prints_no_t90(capsys):
    # design review R15: a start that settles at 3.7 GHz (outside the band
    # plan, 2.0-2.9 GHz) must not read as a start-up
    om.bench_startup(startup_raw(3.7e9))
    out = capsys.readouterr().out
    got = figures(out)
    assert got["osc_ok"] == 0
    assert "t90_ns" not in got
    assert abs(got["f_final_ghz"] - 3.7) < 0.01
    assert "outside the band plan" in out


def steady_raw(f=2.4e9, amp=0.75, t_end=40e-9, t_from=30e-9):
    """main's run in the startup deck: a steady sine over its saved window."""
    t = np.linspace(t_from, t_end, int((t_end - t_from) * f * 60))
    v = amp * np.sin(2 * np.pi * f * t)
    return {"time": t, "v(tp)": 0.9 + v / 2, "v(tn)": 0.9 - v / 2}


def with_filt(raw, v_end=1.10, v_start=0.66, tau=5e-9, t_on=20e-9):
    """Adds the filtered threshold: v_start until t_on, then an exponential
    approach to v_end."""
    t = raw["time"]
    raw["v(xalc.vgbf)"] = np.where(t < t_on, v_start,
                                   v_end + (v_start - v_end) * np.exp(-(t - t_on) / tau))
    return raw


def test_startup_t90_against_main_steady_swing(capsys):
    # final 0.7 V, main's steady swing 0.75 V: 90% of 0.75 is 0.675 V,
    # reached at 20 + 8 ln(0.7 / 0.025) ns; against its own end it would be
    # at 20 + 8 ln(10) ns, about 8 ns earlier
    om.bench_startup(with_filt(startup_raw(2.4e9)), steady=steady_raw(amp=0.75), dc=1.10)
    got = figures(capsys.readouterr().out)
    want = (20e-9 + 8e-9 * np.log(0.7 / 0.025)) * 1e9
    assert got["osc_ok"] == 1
    assert abs(got["steady_vpk"] - 0.75) < 0.01
    assert abs(got["t90_ns"] - want) < 1.0, got
    assert abs(got["final_vs_steady_pct"] - (0.7 / 0.75 - 1) * 100) < 1.0


def test_startup_that_never_reaches_main_swing_prints_no_t90(capsys):
    om.bench_startup(with_filt(startup_raw(2.4e9)), steady=steady_raw(amp=1.0), dc=1.10)
    out = capsys.readouterr().out
    assert "t90_ns" not in figures(out)
    assert "never reaches 90%" in out


def test_startup_with_dead_main_run_prints_nothing_that_passes(capsys):
    om.bench_startup(with_filt(startup_raw(2.4e9)), steady=steady_raw(amp=0.05), dc=1.10)
    got = figures(capsys.readouterr().out)
    assert got["osc_ok"] == 0
    assert "t90_ns" not in got and "filt_err_pct" not in got


def test_startup_filtered_threshold_at_100ns(capsys):
    # vgbf 0.66 V until 20 ns, then towards 1.10 V with tau 5 ns: at 100 ns
    # 1.10 - 0.44 exp(-16) (about 1.10); against a DC value of 1.089 V, 1.0%
    raw = with_filt(startup_raw(2.4e9))
    om.bench_startup(raw, steady=steady_raw(amp=0.7), dc=1.089)
    got = figures(capsys.readouterr().out)
    v100 = 1.10 - 0.44 * np.exp(-16)
    assert abs(got["filt_100ns_v"] - v100) < 1e-4
    assert abs(got["filt_dc_v"] - 1.089) < 1e-6
    assert abs(got["filt_err_pct"] - (v100 - 1.089) / 1.089 * 100) < 0.01
    # a slow approach (tau 40 ns) leaves it 0.44 exp(-2) = 60 mV short: caught
    om.bench_startup(with_filt(startup_raw(2.4e9), tau=40e-9), steady=steady_raw(amp=0.7), dc=1.10)
    assert figures(capsys.readouterr().out)["filt_err_pct"] > 5
    # an overshoot reads as a positive error too (a magnitude)
    om.bench_startup(with_filt(startup_raw(2.4e9), v_end=1.12), steady=steady_raw(amp=0.7), dc=1.10)
    assert abs(figures(capsys.readouterr().out)["filt_err_pct"] - 2 / 1.1) < 0.01


def test_startup_without_the_filtered_node_fails():
    with pytest.raises(om.BadInput):
        om.bench_startup(startup_raw(2.4e9), steady=steady_raw(amp=0.7), dc=1.10)


def test_startup_long_against_dc_values(capsys):
    # the long run's last 30 ns: swing 1.386 V against main's 1.40 V, vgbf
    # 1.098 V against 1.10 V
    t = np.linspace(65.97e-6, 66e-6, 30000)
    v = 1.386 * np.sin(2 * np.pi * 2.4e9 * t)
    raw = {"time": t, "v(tp)": 0.9 + v / 2, "v(tn)": 0.9 - v / 2, "v(xalc.vgbf)": np.full_like(t, 1.098)}
    om.bench_startup_long(raw, steady_raw(amp=1.40), 1.10)
    got = figures(capsys.readouterr().out)
    assert got["osc_ok"] == 1
    assert abs(got["t_end_us"] - 66) < 1e-6
    assert abs(got["swing_vs_steady_pct"] - (1.386 / 1.40 - 1) * 100) < 0.05
    assert abs(got["filt_vs_dc_pct"] - (1.098 / 1.10 - 1) * 100) < 1e-3


def test_filt_dc_reads_one_operating_point(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text(" 1.8000000000e+00  1.1188792916e+00 \n")
    assert abs(om.filt_dc(str(good)) - 1.1188792916) < 1e-12
    with pytest.raises(om.BadInput):
        om.filt_dc(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("1.8 x1.1\n")
    with pytest.raises(om.BadInput):
        om.filt_dc(str(bad))
    many = tmp_path / "many.txt"
    many.write_text("0 1.1\n1e-9 1.2\n")
    with pytest.raises(om.BadInput):
        om.filt_dc(str(many))


def test_startup_main_needs_main_run_and_dc_point(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(ROOT, "benches", "oscmeas.py")
    raw = startup_raw(2.4e9)
    write_raw(tmp_path / "startup.raw", raw)
    back = om.read_raw(str(tmp_path / "startup.raw"))       # the file itself reads
    assert np.allclose(back["v(tp)"], raw["v(tp)"])
    for args in (["startup", "main"], ["startup", "other"], ["startup_long"]):
        res = subprocess.run([sys.executable, script] + args, env=env,
                             capture_output=True, text=True, timeout=60)
        assert res.returncode != 0
        assert "oscmeas:" in res.stderr


def write_raw(path, raw):
    """A binary ngspice raw file of real vectors, time first."""
    names = ["time"] + [k for k in raw if k != "time"]
    n = len(raw["time"])
    head = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([raw[k] for k in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(om.BadInput):
        om.read_raw(str(tmp_path / "none.raw"))
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(om.BadInput):
        om.read_raw(str(bad))
    short = tmp_path / "short.raw"
    short.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                      b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(om.BadInput):
        om.read_raw(str(short))


def test_command_line_fails_with_a_message(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for args in (["main"], ["startup"], ["srcres"], ["push"], ["nobench"], []):
        res = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "oscmeas.py")] + args,
                             env=env, capture_output=True, text=True, timeout=60)
        assert res.returncode != 0
        assert "oscmeas:" in res.stderr
        assert " = " not in res.stdout.replace("error: oscmeas:", "")


def test_varactor_devices_are_the_capacitor_mos_only():
    devs = [("xdut.xvar.xmp1", ["vtune", "xdut.xvar.gp", "vtune", "xdut.xvar.nw"]),
            ("xdut.xvar.xsa", ["xdut.xvar.sa", "xdut.xvar.nwr", "xdut.xvar.st", "0"]),
            ("xdut.xcore.xmp1", ["xdut.tp", "xdut.xcore.gp1", "xdut.sp", "vddm"]),
            ("xdut.xvar.xmn4", ["vtune", "xdut.xvar.gn", "vtune", "xdut.xvar.nw"])]
    got = [d[0] for d in om.varactor_devices(devs)]
    assert got == ["xdut.xvar.xmp1", "xdut.xvar.xmn4"]
