#!/usr/bin/env python3
"""Post script of benches/ibias_sens.sp: the ibias pin's sensitivity
(design review R21, R23).

Reads, in $SIGNOFF_DIR (or the folder given): sens_i.txt (the two pin
currents, A), sens_a.raw ... sens_d.raw (the four oscillating runs: a at
ilo; b at ihi with the filtered set point and the n-well held at ilo's
operating point; c with the set point at ihi's; d with both at ihi's) and
sens_ac.raw (the .ac from an AC current into the pin to v(vr), v(vpk) and
the n-well). Prints, from checked oscillations only (design review R8):
    k_i_khz_ua            d - a: df / dI at the pin in oscillation, each
                          run from its own DC point (kHz per uA)
    k_fast_khz_ua         b - a: what reaches f with both slow nodes held
    k_setpoint_khz_ua     c - b: through the filtered set point
    k_well_khz_ua         d - c: through the varactor's n-well
    setpoint_gain_<f>_db  |H(f) / H(10 Hz)| of the set point v(vr) - v(vpk)
    well_gain_<f>_db      the same of the n-well
    k_pin_<f>_khz_ua      |K_fast| + |K_setpoint| g_setpoint + |K_well| g_well:
                          a bound on the pin's FM gain at f
at f = 100 kHz and 1 MHz. Exits non-zero on a missing or garbled input, or
where a slow node did not hold its operating point in a run.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oscmeas import BadInput, node, read_numbers, read_raw, say, measure_window  # noqa: E402

OFFSETS = ((1e5, "100khz"), (1e6, "1mhz"))
F_REF = 10.0          # Hz: each filter's gain is normalised to its value here
WINDOW = 20e-9        # s: frequency over each run's last 20 ns
SETPOINT = "xdut.xalc.vgbf"
WELL = "xdut.xvar.nw"
HELD = 0.25           # a held node keeps within this fraction of its move


def k_i(f_lo, f_hi, i_lo, i_hi):
    """df / dI (Hz per A) from two runs at pin currents i_lo < i_hi."""
    if not i_hi > i_lo:
        raise BadInput(f"pin currents {i_lo} and {i_hi}: the second must be the larger")
    return (f_hi - f_lo) / (i_hi - i_lo)


def relative_gain(freq, h, f):
    """|H(f)| / |H(F_REF)| from a complex response on a frequency grid."""
    freq = np.real(np.asarray(freq))
    mag = np.abs(np.asarray(h))
    if len(freq) < 2 or not (freq[0] <= F_REF <= freq[-1] and freq[0] <= f <= freq[-1]):
        raise BadInput(f"the .ac sweep ({freq[0] if len(freq) else '?'} to "
                       f"{freq[-1] if len(freq) else '?'} Hz) does not hold {F_REF} Hz and {f} Hz")
    lf = np.log10(freq)
    ref = np.interp(np.log10(F_REF), lf, mag)
    if not ref > 0:
        raise BadInput("the node does not move with the pin current at 10 Hz")
    return float(np.interp(np.log10(f), lf, mag) / ref)


def check_held(level, name, free_lo, held, free_hi):
    """A node held at ilo's operating point stays nearer it than HELD of its
    move to ihi's (checked only where it moves by 0.1 mV or more)."""
    move = free_hi - free_lo
    if abs(move) >= 1e-4 and abs(held - free_lo) > HELD * abs(move):
        raise BadInput(f"{name} was not held: {1e3 * held:.2f} mV against {1e3 * free_lo:.2f} "
                       f"(ilo) and {1e3 * free_hi:.2f} (ihi) at the window ({level})")


def pin_bound(k_fast, k_sp, k_well, g_sp, g_well):
    return abs(k_fast) + abs(k_sp) * g_sp + abs(k_well) * g_well


def main(folder):
    i_lo, i_hi = read_numbers(os.path.join(folder, "sens_i.txt"), 2)[:2]
    fs, slow = {}, {}
    for run in "abcd":
        raw = read_raw(os.path.join(folder, f"sens_{run}.raw"))
        mask = raw["time"] >= raw["time"][-1] - WINDOW
        w = measure_window(raw, mask, "xdut.")
        if not w["ok"]:
            say("osc_ok", 0, "{}")
            print(f"note: no oscillation in sens_{run}.raw ({w['why']}): sensitivity not printed")
            return
        fs[run] = w["f"]
        slow[run] = {n: float(np.mean(node(raw, n)[mask])) for n in (SETPOINT, WELL)}
    check_held("run b", SETPOINT, slow["a"][SETPOINT], slow["b"][SETPOINT], slow["d"][SETPOINT])
    check_held("run b", WELL, slow["a"][WELL], slow["b"][WELL], slow["d"][WELL])
    check_held("run c", WELL, slow["a"][WELL], slow["c"][WELL], slow["d"][WELL])
    k = {name: k_i(fs[x], fs[y], i_lo, i_hi) for name, x, y in
         (("i", "a", "d"), ("fast", "a", "b"), ("setpoint", "b", "c"), ("well", "c", "d"))}
    ac = read_raw(os.path.join(folder, "sens_ac.raw"))
    h_sp = node(ac, "xdut.xalc.vr") - node(ac, "xdut.xalc.vpk")
    h_w = node(ac, WELL)
    say("osc_ok", 1, "{}")
    say("f0_ghz", fs["a"] / 1e9)
    for name in ("i", "fast", "setpoint", "well"):
        say(f"k_{name}_khz_ua", k[name] / 1e9)
    for f, tag in OFFSETS:
        g_sp = relative_gain(ac["frequency"], h_sp, f)
        g_w = relative_gain(ac["frequency"], h_w, f)
        say(f"setpoint_gain_{tag}_db", 20 * np.log10(g_sp))
        say(f"well_gain_{tag}_db", 20 * np.log10(g_w))
        say(f"k_pin_{tag}_khz_ua", pin_bound(k["fast"], k["setpoint"], k["well"], g_sp, g_w) / 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (BadInput, ValueError, OSError) as err:
        print(f"sensmeas: {err}", file=sys.stderr)
        print(f"error: sensmeas: {err}")
        sys.exit(2)
