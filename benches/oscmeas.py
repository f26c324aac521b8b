#!/usr/bin/env python3
"""Oscillator measurements for Kumtank's benches.

The decks write an ngspice raw file; this script reads it and prints the
figures as "name = number" lines. It prints a frequency, time or swing only
from an oscillation it has checked (design review R8): a differential swing
above 0.1 V peak and at least 10 rising zero crossings in the window. A run
that fails a check prints the failing figures it can still measure (swing,
buffer swing) and none that could pass by accident (current, stress,
frequency); `osc_ok = 0` says so.

Usage (as a signoff post script, in the run's folder $SIGNOFF_DIR):
    python3 benches/oscmeas.py main    [raw]   the main and push benches
    python3 benches/oscmeas.py tune    [raw]   band codes x vtune, windows
    python3 benches/oscmeas.py startup [main]    startup (main: against main's run), core_ss
    python3 benches/oscmeas.py startup_long      make startup-long
    python3 benches/oscmeas.py srcres  [raw...]
It exits non-zero on a missing or garbled input.
"""
import os
import re
import sys

import numpy as np

MIN_SWING = 0.1      # V peak differential: below it the core is taken as dead
MIN_CROSSINGS = 10   # rising zero crossings in a measuring window
MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")


class BadInput(Exception):
    pass


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """An ngspice raw file (binary or ascii, real) as {name: array}."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file (the simulation wrote no data)")
    data = open(path, "rb").read()
    names, npts, nvars, pos, cplx = [], None, None, 0, False
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise BadInput(f"{path}: the header ends before the data")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            cplx = "complex" in line
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars or 0):
                end = data.find(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise BadInput(f"{path}: a garbled variable line")
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or npts is None or len(names) != nvars:
        raise BadInput(f"{path}: no variables or point count in the header")
    if key == "binary":
        width = 16 if cplx else 8
        need = npts * nvars * width
        if len(data) - pos < need:
            raise BadInput(f"{path}: {len(data) - pos} bytes of data where {need} were expected")
        arr = np.frombuffer(data[pos:pos + need], dtype="<c16" if cplx else "<f8").reshape(npts, nvars)
    elif cplx:
        raise BadInput(f"{path}: ascii complex data is not read; write binary")
    else:
        nums = data[pos:].decode("latin-1").split()
        try:
            vals = [float(x) for i, x in enumerate(nums) if i % (nvars + 1) != 0]
        except ValueError as err:
            raise BadInput(f"{path}: garbled ascii data ({err})")
        if len(vals) < npts * nvars:
            raise BadInput(f"{path}: the ascii data is short")
        arr = np.array(vals[:npts * nvars]).reshape(npts, nvars)
    if not np.all(np.isfinite(arr)):
        raise BadInput(f"{path}: the data holds nan or inf")
    out = {name: arr[:, i] for i, name in enumerate(names)}
    if "time" not in out and "frequency" not in out:
        raise BadInput(f"{path}: no time or frequency vector")
    if cplx:
        out["frequency"] = out["frequency"].real
    return out


def node(raw, name):
    key = f"v({name.lower()})"
    if key not in raw:
        raise BadInput(f"no vector {key} in the simulation's output")
    return raw[key]


# ------------------------------------------------------------- measurements
def crossings(t, x, rising=True, level=0.0):
    """Times where x crosses level (rising or falling), linearly interpolated."""
    y = x - level
    if rising:
        idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        idx = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    frac = y[idx] / (y[idx] - y[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def oscillation(t, vd):
    """(ok, reason, f, swing, rising crossings) of a differential waveform."""
    swing = (np.max(vd) - np.min(vd)) / 2
    ups = crossings(t, vd)
    if swing < MIN_SWING:
        return False, f"swing {swing:.3g} V below {MIN_SWING} V", None, swing, ups
    if len(ups) < MIN_CROSSINGS:
        return False, f"{len(ups)} rising crossings, fewer than {MIN_CROSSINGS}", None, swing, ups
    f = (len(ups) - 1) / (ups[-1] - ups[0])
    return True, "", f, swing, ups


def cycle_mean(t, x, ups):
    """Mean of x over the whole cycles between the first and last crossing."""
    a, b = ups[0], ups[-1]
    grid = np.linspace(a, b, 20 * len(ups) * 50)
    return np.trapezoid(np.interp(grid, t, x), grid) / (b - a) if hasattr(np, "trapezoid") \
        else np.trapz(np.interp(grid, t, x), grid) / (b - a)


def envelope_ripple_pct(t, vd, ups):
    """Spread of the per-cycle peak of a differential waveform over the
    window, (max - min) / mean in %: a steady swing reads a fraction of a
    percent; an amplitude loop that settles late or rings in a limit cycle
    (squegging) reads its envelope's swing."""
    peaks = [float(np.max(vd[(t >= a) & (t < b)])) for a, b in zip(ups[:-1], ups[1:])]
    if len(peaks) < 4:
        raise BadInput(f"{len(peaks)} whole cycles in the window; at least 4 are needed")
    return (max(peaks) - min(peaks)) / np.mean(peaks) * 100


def ripple_mv(x):
    """Peak deviation of a waveform from its own mean over the window, in mV
    (main's v(vtune) at the macro's pin: the tank's second harmonic that the
    varactors' sources and drains put on the tune line, design review R22)."""
    if len(x) < 2:
        raise BadInput("fewer than 2 samples in the window")
    return float(np.max(np.abs(x - np.mean(x)))) * 1e3


def edge_times(t, x):
    """Mean 20-80% rise and fall times of a single-ended waveform."""
    lo, hi = np.min(x), np.max(x)
    l20, l80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    r20, r80 = crossings(t, x, True, l20), crossings(t, x, True, l80)
    f80, f20 = crossings(t, x, False, l80), crossings(t, x, False, l20)
    rises = [b - a for a in r20 for b in r80[r80 > a][:1]]
    falls = [b - a for a in f80 for b in f20[f20 > a][:1]]
    if len(rises) < 3 or len(falls) < 3:
        raise BadInput("too few edges to time the rise and fall")
    return float(np.mean(rises)), float(np.mean(falls))


def symmetry_pct(t, nodes):
    """Worst |tr - tf| / mean(tr, tf) over the given single-ended waveforms, in %."""
    worst = 0.0
    for x in nodes:
        tr, tf = edge_times(t, x)
        print(f"note: 20-80% rise {tr * 1e12:.1f} ps, fall {tf * 1e12:.1f} ps")
        worst = max(worst, abs(tr - tf) / ((tr + tf) / 2) * 100)
    return worst


def tone_phasor(t, x, f):
    """Complex amplitude of x at frequency f over the window (x = Re(A e^{jwt}))."""
    w = 2 * np.pi * f
    n = int(np.floor((t[-1] - t[0]) * f))
    if n < 4:
        raise BadInput(f"the window holds {n} cycles of {f:.4g} Hz; at least 4 are needed")
    end = t[0] + n / f
    grid = np.linspace(t[0], end, 64 * n + 1)
    y = np.interp(grid, t, x)
    win = np.hanning(len(grid))
    return 2 * np.sum(y * win * np.exp(-1j * w * grid)) / np.sum(win)


def zero_phase(freqs, z):
    """Frequency where the phase of z crosses zero going down (inductive to
    capacitive, as a parallel resonance does), by linear interpolation."""
    order = np.argsort(freqs)
    f, ph = np.asarray(freqs)[order], np.angle(np.asarray(z)[order])
    for i in range(len(f) - 1):
        if ph[i] > 0 >= ph[i + 1]:
            return f[i] + ph[i] / (ph[i] - ph[i + 1]) * (f[i + 1] - f[i])
    raise BadInput("the phase of V/I does not cross zero within the tones "
                   + ", ".join(f"{a / 1e9:.3f} GHz: {np.degrees(b):.0f} deg" for a, b in zip(f, ph)))


# ------------------------------------------------------------ netlist walk
def _logical_lines(text):
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def mos_terminals(texts):
    """[(instance path, [d, g, s, b] node names)] for every kit MOS reached from
    the top level of the given netlist texts (deck first, then its cells)."""
    subckts, top, stack = {}, [], []
    for text in texts:
        skip = False
        for line in _logical_lines(text):
            words = line.split()
            low = words[0].lower()
            if low == ".control":
                skip = True
            if skip:
                skip = low != ".endc"
                continue
            if low == ".subckt":
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                stack.append((words[1].lower(), ports, []))
            elif low == ".ends":
                name, ports, body = stack.pop()
                subckts.setdefault(name, (ports, body))
            elif stack:
                stack[-1][2].append(words)
            else:
                top.append(words)
    found = []

    def walk(lines, prefix, mapping):
        for words in lines:
            if words[0][0].lower() != "x":
                continue
            args = [w for w in words[1:] if "=" not in w]
            cell = args[-1].lower()
            # node 0 (gnd) is global: the same net at every level
            nets = ["0" if n.lower() in ("0", "gnd") else mapping.get(n.lower(), prefix + n.lower())
                    for n in args[:-1]]
            path = prefix + words[0].lower()
            if MOS.match(cell):
                found.append((path, nets[:4]))
            elif cell in subckts:
                ports, body = subckts[cell]
                walk(body, path + ".", {p.lower(): n for p, n in zip(ports, nets)})
    walk(top, "", {})
    return found


def stress(raw, devices, mask):
    """Largest |V| across any two terminals of any MOS over the masked samples."""
    worst, where = 0.0, ""
    for path, nets in devices:
        volts = []
        for n in nets:
            volts.append(np.zeros(mask.sum()) if n == "0" else node(raw, n)[mask])
        for i in range(4):
            for j in range(i + 1, 4):
                v = float(np.max(np.abs(volts[i] - volts[j])))
                if v > worst:
                    worst, where = v, f"{path} {'dgsb'[i]}{'dgsb'[j]}"
    return worst, where


def run_texts(folder):
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BadInput(f"{path}: no such file")
        texts.append(open(path, errors="replace").read())
    return texts


# ------------------------------------------------------------------ benches
def say(name, value, fmt="{:.5g}"):
    print(f"{name} = {fmt.format(value)}")


def measure_window(raw, mask, pre, devices=None, vdd_node=None):
    """Figures of one steady window; returns a dict (empty of f where dead)."""
    t = raw["time"][mask]
    vp, vn = node(raw, pre + "tp")[mask], node(raw, pre + "tn")[mask]
    ok, why, f, swing, ups = oscillation(t, vp - vn)
    out = {"ok": ok, "why": why, "swing": swing, "t": t}
    if ok:
        out["f"] = f
        out["ups"] = ups
        if devices is not None:
            out["stress"], out["stress_at"] = stress(raw, devices, mask)
    return out


def bench_main(raw, folder):
    pre = "xdut."
    t_all = raw["time"]
    mask = t_all >= t_all[-1] - 10e-9
    devices = mos_terminals(run_texts(folder))
    if not devices:
        raise BadInput("no kit MOS found in the netlist")
    w = measure_window(raw, mask, pre, devices)
    t = w["t"]
    bp, bn = node(raw, "outp")[mask], node(raw, "outn")[mask]
    say("swing_vpk", w["swing"])
    say("buf_vpk", (np.max(bp - bn) - np.min(bp - bn)) / 2)
    say("osc_ok", int(w["ok"]), "{}")
    if not w["ok"]:
        print(f"note: no oscillation ({w['why']}): frequency, current, symmetry and stress not printed")
        return
    ups = w["ups"]
    say("f0_ghz", w["f"] / 1e9)
    isup = raw.get("i(vsup)")
    if isup is None:
        raise BadInput("no vector i(vsup) (the supply source) in the output")
    say("i_total_ma", -cycle_mean(t, isup[mask], ups) * 1e3)
    vp, vn = node(raw, pre + "tp")[mask], node(raw, pre + "tn")[mask]
    say("env_ripple_pct", envelope_ripple_pct(t, vp - vn, ups))
    say("sym_pct", symmetry_pct(t, [vp, vn]))
    say("vstress_v", w["stress"])
    print(f"note: largest terminal-pair voltage at {w['stress_at']}")
    say("sn_min_v", float(np.min(node(raw, pre + "sn")[mask])))
    say("sp_over_vdd_v", float(np.max(node(raw, pre + "sp")[mask] - node(raw, "vddm")[mask])))
    # the tune pin (the deck's net vtune, behind its driver), printed only from
    # a checked oscillation: a dead core would read no ripple and pass
    say("vtune_ripple_mv", ripple_mv(node(raw, "vtune")[mask]))


def bench_push(folder):
    """Two runs of main, at vdd and vdd + 30 mV: |df/dVDD| in MHz/V."""
    fs, supplies = [], []
    for name in ("push_lo.raw", "push_hi.raw"):
        raw = read_raw(os.path.join(folder, name))
        mask = raw["time"] >= raw["time"][-1] - 10e-9
        supplies.append(float(np.mean(node(raw, "vext")[mask])))
        w = measure_window(raw, mask, "xdut.")
        if not w["ok"]:
            print(f"note: no oscillation in {name} ({w['why']}): pushing not printed")
            say("osc_ok", 0, "{}")
            return
        fs.append(w["f"])
    step = supplies[1] - supplies[0]
    if abs(step - 0.03) > 1e-4:
        raise BadInput(f"the two runs' supplies differ by {step * 1e3:.2f} mV, not 30 mV")
    say("osc_ok", 1, "{}")
    say("f_lo_ghz", fs[0] / 1e9)
    say("pushing_mhz_v", abs(fs[1] - fs[0]) / 0.03 / 1e6)


# the tune bench's points, in the order of its deck's loop (tune{k}.raw)
TUNE_POINTS = [(code, vt) for code in range(8) for vt in (0.2, 0.9, 1.6)]


def varactor_devices(devices):
    """The varactor's capacitor MOS: in xdut.xvar, source and drain on one net
    (the tune node); its bias devices (mirrors, start path) are not varactors."""
    return [d for d in devices if ".xvar." in d[0] and d[1][0] == d[1][2]]


def bench_tune(points, folder):
    """points: [(code, vtune, raw)], each its own run: each point's f and swing."""
    devices = mos_terminals(run_texts(folder))
    varactor = varactor_devices(devices)
    if not varactor:
        raise BadInput("no varactor MOS (xdut.xvar.*, source and drain on one net) found in the netlist")
    pre = "xdut."
    table, dead, worst_stress, worst_var = {}, [], (0.0, ""), (0.0, "")
    for code, vt, raw in points:
        mask = np.ones(len(raw["time"]), bool)
        w = measure_window(raw, mask, pre, devices)
        if not w["ok"]:
            dead.append(f"code {code} vtune {vt}: {w['why']}")
            table[(code, vt)] = (None, w["swing"])
            continue
        table[(code, vt)] = (w["f"], w["swing"])
        worst_stress = max(worst_stress, (w["stress"], f"code {code} vtune {vt}: {w['stress_at']}"))
        v_stress, v_at = stress(raw, varactor, mask)
        worst_var = max(worst_var, (v_stress, f"code {code} vtune {vt}: {v_at}"))
        print(f"point code {code} vtune {vt}: f {w['f'] / 1e9:.4f} GHz swing {w['swing']:.3f} V")
    say("swing_min_vpk", min(s for f, s in table.values()))
    say("swing_max_vpk", max(s for f, s in table.values()))
    if dead:
        for d in dead:
            print(f"note: no oscillation at {d}")
        say("osc_ok", 0, "{}")
        print("note: coverage, overlap and stress not printed, since a point did not oscillate")
        return
    say("osc_ok", 1, "{}")
    codes = sorted({c for c, v in table})
    fs = {c: [table[(c, v)][0] for cc, v in sorted(table) if cc == c] for c in codes}
    say("f_lo_ghz", min(min(x) for x in fs.values()) / 1e9)
    say("f_hi_ghz", max(max(x) for x in fs.values()) / 1e9)
    overlaps = []
    for k in codes[:-1]:
        lo_k, hi_k = min(fs[k]), max(fs[k])
        lo_n, hi_n = min(fs[k + 1]), max(fs[k + 1])
        span = min(hi_k - lo_k, hi_n - lo_n)
        overlaps.append((hi_n - lo_k) / span * 100 if span > 0 else -100.0)
        print(f"note: overlap of codes {k} and {k + 1}: {overlaps[-1]:.1f}%")
    say("overlap_min_pct", min(overlaps))
    say("vstress_v", worst_stress[0])
    print(f"note: largest terminal-pair voltage at {worst_stress[1]}")
    say("var_vstress_v", worst_var[0])
    print(f"note: largest terminal-pair voltage of the varactor at {worst_var[1]}")


def envelope(t, x, ups):
    """Peak |x| per cycle, at the cycle's start time."""
    times, amps = [], []
    for a, b in zip(ups[:-1], ups[1:]):
        seg = (t >= a) & (t <= b)
        if seg.sum() > 2:
            times.append(a)
            amps.append((np.max(x[seg]) - np.min(x[seg])) / 2)
    return np.array(times), np.array(amps)


BAND_PLAN_HZ = (2.0e9, 2.9e9)   # every code and vtune at every corner lies inside (R15)


STEADY_WINDOW = 10e-9   # s: main's measuring window, the last 10 ns of its run
FILT_NODE = "xalc.vgbf"  # the amplitude loop's filtered threshold (kumtank_alc)
FILT_AT = 100e-9        # s: where startup reads it against its DC value (design review R28)


def steady_swing(raw):
    """(swing, why) of main's run in the startup deck: the mean per-cycle
    peak of tp - tn over its last 10 ns, or (None, why) where that window
    holds no oscillation."""
    t = raw["time"]
    vd = node(raw, "tp") - node(raw, "tn")
    win = t >= t[-1] - STEADY_WINDOW
    ok, why, _, _, ups = oscillation(t[win], vd[win])
    if not ok:
        return None, why
    _, ea = envelope(t[win], vd[win], ups)
    return float(np.mean(ea)), ""


def filt_dc(path):
    """The filtered threshold's DC value, from the deck's wrdata of the
    full-supply operating point (its last number)."""
    vals = read_numbers(path, 1)
    if len(vals) > 2:
        raise BadInput(f"{path}: {len(vals)} numbers where one operating point was expected")
    return vals[-1]


def bench_startup(raw, t_ramp=0.0, steady=None, dc=None):
    """t90 from the start of the supply ramp, from a settled final amplitude
    at a final frequency inside the band plan (design review R15: a start in
    another mode, such as a 3.7 GHz one, prints no t90). With steady (main's
    run on the same circuit, design review R28) t90 is taken against its
    steady swing, not against the run's own end, and with dc (the filtered
    threshold's DC value) the threshold at 100 ns is printed against it;
    neither figure unless every check has passed."""
    t = raw["time"]
    vd = node(raw, "tp") - node(raw, "tn")
    last = t >= t[-1] - 20e-9
    ok, why, f, swing, ups = oscillation(t[last], vd[last])
    if not ok:
        say("final_vpk", swing)
        say("osc_ok", 0, "{}")
        print(f"note: no oscillation at the end ({why}): t90 not printed")
        return
    ups_all = crossings(t, vd)
    et, ea = envelope(t, vd, ups_all)
    fin = ea[et >= t[-1] - 20e-9]
    final = float(np.mean(fin))
    say("final_vpk", final)
    say("f_final_ghz", f / 1e9)
    settled = (np.max(fin) - np.min(fin)) / final * 100
    say("final_spread_pct", settled)
    if final < 0.4 or settled > 5:
        say("osc_ok", 0, "{}")
        print("note: final amplitude below 0.4 V or not settled (spread over 5%): t90 not printed")
        return
    if not BAND_PLAN_HZ[0] <= f <= BAND_PLAN_HZ[1]:
        say("osc_ok", 0, "{}")
        print(f"note: final frequency {f / 1e9:.3f} GHz lies outside the band plan "
              f"({BAND_PLAN_HZ[0] / 1e9:.1f}-{BAND_PLAN_HZ[1] / 1e9:.1f} GHz): another mode; t90 not printed")
        return
    ref = final
    if steady is not None:
        ref, why = steady_swing(steady)
        if ref is None:
            say("osc_ok", 0, "{}")
            print(f"note: main's run does not oscillate at its end ({why}): t90 not printed")
            return
        say("steady_vpk", ref)
        say("final_vs_steady_pct", (final - ref) / ref * 100)
    say("osc_ok", 1, "{}")
    above = np.nonzero(ea >= 0.9 * ref)[0]
    if len(above) == 0:
        print(f"note: the swing never reaches 90% of {ref:.4g} V: t90 not printed")
    else:
        say("t90_ns", (et[above[0]] - t_ramp) * 1e9)
    if dc is not None:
        if t[0] > FILT_AT or t[-1] < FILT_AT:
            raise BadInput(f"the run spans {t[0] * 1e9:.1f}-{t[-1] * 1e9:.1f} ns, "
                           f"not {FILT_AT * 1e9:.0f} ns")
        v = float(np.interp(FILT_AT, t, node(raw, FILT_NODE)))
        say("filt_100ns_v", v)
        say("filt_dc_v", dc)
        say("filt_err_pct", abs(v - dc) / abs(dc) * 100)


def bench_startup_long(raw, steady, dc):
    """The start-up run taken on to several filter time constants (make
    startup-long, saved over its last tens of ns): the swing over the last
    10 ns and the filtered threshold at the end, against main's steady
    swing and the threshold's DC value (signed, in %)."""
    t = raw["time"]
    vd = node(raw, "tp") - node(raw, "tn")
    win = t >= t[-1] - STEADY_WINDOW
    ok, why, f, swing, ups = oscillation(t[win], vd[win])
    if not ok:
        say("end_vpk", swing)
        say("osc_ok", 0, "{}")
        print(f"note: no oscillation at the end ({why}): nothing compared")
        return
    ref, why = steady_swing(steady)
    if ref is None:
        say("osc_ok", 0, "{}")
        print(f"note: main's run does not oscillate at its end ({why}): nothing compared")
        return
    _, ea = envelope(t[win], vd[win], ups)
    end = float(np.mean(ea))
    v = float(node(raw, FILT_NODE)[-1])
    say("osc_ok", 1, "{}")
    say("t_end_us", t[-1] * 1e6)
    say("end_vpk", end)
    say("steady_vpk", ref)
    say("swing_vs_steady_pct", (end - ref) / ref * 100)
    say("f_end_ghz", f / 1e9)
    say("filt_end_v", v)
    say("filt_dc_v", dc)
    say("filt_vs_dc_pct", (v - dc) / dc * 100)


def read_numbers(path, least):
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    try:
        vals = [float(x) for x in open(path).read().replace('"', " ").split()]
    except ValueError as err:
        raise BadInput(f"{path}: garbled ({err})")
    if len(vals) < least:
        raise BadInput(f"{path}: {len(vals)} numbers where {least} were expected")
    return vals


def tone_impedance(clean, run, name, f, amp):
    """Z at f of the node: (tone run - clean run) projected on f, over the
    tone current amp*sin(2 pi f (t - td)) injected into the node."""
    t = clean["time"]
    v = np.interp(t, run["time"], node(run, name)) - node(clean, name)
    # sin(w t') = Re(-j e^{j w t'}): the current's phasor is -j*amp, taken at
    # the same time origin as the projection (absolute time).
    return tone_phasor(t, v, f) / (-1j * amp * np.exp(-1j * 2 * np.pi * f * TONE_DELAY))


TONE_DELAY = 20e-9   # the tones' sin() delay in benches/srcres.sp


def bench_srcres(folder):
    """Resonance of sn and sp from small tones in steady oscillation."""
    clean = read_raw(os.path.join(folder, "src_clean.raw"))
    t = clean["time"]
    w = measure_window(clean, np.ones(len(t), bool), "")
    if not w["ok"]:
        say("osc_ok", 0, "{}")
        print(f"note: no oscillation ({w['why']}): source resonance not printed")
        return
    f0 = w["f"]
    tones = read_numbers(os.path.join(folder, "src_tones.txt"), 4)
    amps = read_numbers(os.path.join(folder, "src_amp.txt"), len(tones))
    # the last tone repeats an earlier ratio at another amplitude: a linearity check
    rep = tones.index(tones[-1])
    if rep == len(tones) - 1:
        raise BadInput("src_tones.txt: the last tone repeats no earlier one")
    for side in ("n", "p"):
        z = []
        for k, (r, a) in enumerate(zip(tones, amps)):
            run = read_raw(os.path.join(folder, f"src_{side}{k}.raw"))
            wk = measure_window(run, np.ones(len(run["time"]), bool), "")
            if not wk["ok"]:
                say("osc_ok", 0, "{}")
                print(f"note: no oscillation in the s{side} tone run {k} ({wk['why']})")
                return
            z.append(tone_impedance(clean, run, "s" + side, r * f0, a))
            print(f"note: s{side} tone {r:.3f} f0, {a * 1e6:.0f} uA: |Z| {abs(z[-1]):.1f} ohm, "
                  f"phase {np.degrees(np.angle(z[-1])):.1f} deg")
        lin = abs(z[-1] - z[rep]) / abs(z[rep]) * 100
        say(f"lin_{side}_pct", lin)
        freqs = [r * f0 for r in tones[:-1]]
        phases = np.angle(np.asarray(z[:-1]))
        if np.all(phases <= 0) or np.all(phases > 0):
            # no crossing: the resonance lies outside the tones, below them if
            # every tone sees a capacitance, above them if every tone sees an
            # inductance. The nearest tone then bounds the ratio; such a bound
            # is printed only where it lies outside source_resonance's
            # 0.85-1.15, so that it can only fail the row, never pass it.
            below = bool(np.all(phases <= 0))
            bound = (min(freqs) if below else max(freqs)) / (2 * f0)
            if 0.85 <= bound <= 1.15:
                raise BadInput(f"s{side}: the phase of V/I does not cross zero within the tones, "
                               f"and the nearest tone's ratio {bound:.3f} decides nothing")
            print(f"note: s{side}: no zero crossing of the phase of V/I within the tones; the "
                  f"resonance lies {'below' if below else 'above'} them, so ratio_{side} is printed "
                  f"as the nearest tone's ratio, {'an upper' if below else 'a lower'} bound")
            say(f"ratio_{side}", bound)
        else:
            say(f"ratio_{side}", zero_phase(freqs, z[:-1]) / (2 * f0))
        ac = read_raw(os.path.join(folder, f"src_ac_{side}.raw"))
        try:
            f_ac = zero_phase(ac["frequency"], node(ac, "s" + side))
            say(f"ratio_{side}_ac", f_ac / (2 * f0))
        except BadInput as err:
            lo, hi = ac["frequency"][0], ac["frequency"][-1]
            print(f"note: ratio_{side}_ac not printed: at the DC point the phase of V(s{side})/I "
                  f"does not cross zero between {lo / 1e9:.0f} and {hi / 1e9:.0f} GHz ({err})")
    say("osc_ok", 1, "{}")
    say("f0_ghz", f0 / 1e9)


def main(argv):
    if len(argv) < 2:
        raise BadInput("usage: oscmeas.py main|push|tune|startup [main]|startup_long|srcres")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    kind = argv[1]
    if kind == "main":
        bench_main(read_raw(os.path.join(folder, argv[2] if len(argv) > 2 else "main.raw")), folder)
    elif kind == "push":
        bench_push(folder)
    elif kind == "tune":
        wins = []
        for k, (code, vt) in enumerate(TUNE_POINTS):
            raw = read_raw(os.path.join(folder, f"tune{k}.raw"))
            got_vt = float(np.mean(node(raw, "vt")))
            vdd = float(np.max(node(raw, "vext")))
            got = sum(1 << b for b in range(3) if np.mean(node(raw, f"b{b}s") - node(raw, "vssm")) > vdd / 2)
            if abs(got_vt - vt) > 1e-3 or got != code:
                raise BadInput(f"tune{k}.raw holds code {got}, vtune {got_vt:.3f}, "
                               f"not code {code}, vtune {vt} (the deck's loop and TUNE_POINTS disagree)")
            wins.append((code, vt, raw))
        bench_tune(wins, folder)
    elif kind == "startup":
        # "startup main": the startup deck's own run of main's circuit and its
        # DC point beside the start-up (design review R28); plain "startup"
        # (core_ss) takes t90 against the run's own end
        raw = read_raw(os.path.join(folder, "startup.raw"))
        if argv[2:] == ["main"]:
            bench_startup(raw, steady=read_raw(os.path.join(folder, "startup_main.raw")),
                          dc=filt_dc(os.path.join(folder, "startup_op.txt")))
        elif argv[2:]:
            raise BadInput(f"startup: unknown argument {' '.join(argv[2:])}")
        else:
            bench_startup(raw)
    elif kind == "startup_long":
        bench_startup_long(read_raw(os.path.join(folder, "startup.raw")),
                           read_raw(os.path.join(folder, "startup_main.raw")),
                           filt_dc(os.path.join(folder, "startup_op.txt")))
    elif kind == "srcres":
        bench_srcres(folder)
    else:
        raise BadInput(f"unknown bench {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BadInput, ValueError, OSError) as err:
        print(f"oscmeas: {err}", file=sys.stderr)
        print(f"error: oscmeas: {err}")
        sys.exit(2)
