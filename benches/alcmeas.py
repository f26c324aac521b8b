#!/usr/bin/env python3
"""Amplitude-loop measurements for benches/alc_step.sp (design review R13).

Reads alc_step.raw from the run's folder ($SIGNOFF_DIR, or the folder given
as the second argument) and prints, from the cycle-by-cycle envelope of
v(xdut.tp) - v(xdut.tn):
    amp_before_vpk   mean peak differential swing over the 10 ns before the step
    amp_after_vpk    the same over the last 10 ns of the run
    step_pct         the change, in % of amp_before_vpk
    overshoot_pct    the largest excursion past amp_after_vpk, in the change's
                     direction, in % of the change
    settle_ns        from the step to the last envelope point outside
                     amp_after_vpk +- 2% of the change
    start_settle_ns  from t = 0 (the kick) to the last envelope point before
                     the step outside amp_before_vpk +- 2% of it
It prints these only from an oscillation it has checked (oscmeas.py's test:
a swing above 0.1 V and at least 10 rising zero crossings, before the step
and after it) and from a step that moved the amplitude by more than its
ripple; otherwise osc_ok = 0 and no time or amplitude figure. It exits
non-zero on a missing or garbled input.

Usage: python3 benches/alcmeas.py [folder]
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oscmeas import BadInput, crossings, envelope, node, oscillation, read_raw, say  # noqa: E402

WINDOW = 10e-9       # s, the windows the amplitudes are averaged over
SMOOTH = 4           # cycles in the envelope's moving average
BAND = 0.02          # settling band, as a share of the change (or amplitude)


def smooth(x, n):
    if len(x) < n:
        raise BadInput(f"{len(x)} envelope points, fewer than the {n} to average over")
    return np.convolve(x, np.ones(n) / n, mode="valid")


def measure(raw):
    t = raw["time"]
    vd = node(raw, "xdut.tp") - node(raw, "xdut.tn")
    mark = node(raw, "mark")
    ups = crossings(t, mark, True, 0.5)
    if len(ups) != 1:
        raise BadInput(f"the step marker v(mark) rises {len(ups)} times, not once")
    t_step = float(ups[0])
    if t_step < 2 * WINDOW or t[-1] - t_step < 3 * WINDOW:
        raise BadInput(f"the step at {t_step * 1e9:.1f} ns leaves too little time on a side")
    before = (t >= t_step - WINDOW) & (t < t_step)
    after = t >= t[-1] - WINDOW
    for name, mask in (("before the step", before), ("at the end", after)):
        ok, why, _, swing, _ = oscillation(t[mask], vd[mask])
        if not ok:
            say("amp_swing_vpk", swing)
            say("osc_ok", 0, "{}")
            print(f"note: no oscillation {name} ({why}): no loop figure printed")
            return
    et, ea = envelope(t, vd, crossings(t, vd))
    k = SMOOTH
    ea_s = smooth(ea, k)
    et_s = et[k - 1:]          # each average is stamped at its last cycle
    a0 = float(np.mean(ea[(et >= t_step - WINDOW) & (et < t_step)]))
    a1 = float(np.mean(ea[et >= t[-1] - WINDOW]))
    change = a1 - a0
    ripple = float(np.ptp(ea[et >= t[-1] - WINDOW]))
    say("amp_before_vpk", a0)
    say("amp_after_vpk", a1)
    if abs(change) <= ripple:
        say("osc_ok", 0, "{}")
        print(f"note: the step moved the amplitude by {change * 1e3:.2f} mV, within its ripple "
              f"({ripple * 1e3:.2f} mV): no loop figure printed")
        return
    say("osc_ok", 1, "{}")
    say("step_pct", change / a0 * 100)
    post = et_s > t_step
    dev = (ea_s[post] - a1) * np.sign(change)
    say("overshoot_pct", max(0.0, float(np.max(dev))) / abs(change) * 100)
    out = np.nonzero(np.abs(ea_s[post] - a1) > BAND * abs(change))[0]
    settle = 0.0 if len(out) == 0 else float(et_s[post][out[-1]] - t_step)
    say("settle_ns", settle * 1e9)
    pre = et_s < t_step
    out0 = np.nonzero(np.abs(ea_s[pre] - a0) > BAND * a0)[0]
    say("start_settle_ns", float(et_s[pre][out0[-1]]) * 1e9 if len(out0) else 0.0)
    print(f"note: step at {t_step * 1e9:.1f} ns; envelope ripple at the end {ripple * 1e3:.2f} mV; "
          f"settling band +-{BAND * abs(change) * 1e3:.2f} mV")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    measure(read_raw(os.path.join(folder, "alc_step.raw")))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BadInput, ValueError, OSError) as err:
        print(f"alcmeas: {err}", file=sys.stderr)
        print(f"error: alcmeas: {err}")
        sys.exit(2)
