#!/usr/bin/env python3
"""Post script of benches/fm_check.sp: an independent check of pn's
varactor-gate FM group (docs/blocks/pn.md).

Reads, in $SIGNOFF_DIR (or the folder given): fmc_clean.raw and
fmc_step.raw (two oscillating runs, the second with a DC current into each
gate node) and fmc_noise.dat (the .noise at the DC point of the two gates'
sum, V/rtHz). Prints, from checked oscillations only (design review R8):
    k_gates_mhz_v          df / dv, dv the gates' mean move (the group's K,
                           both nodes moved together)
    step_mv                dv
    fm_gates_<f>_dbc       (K/2)^2 S_sum / (2 f^2): the group's FM line
at f = 100 kHz and 1 MHz (an ESTIMATE, as pn's). Exits non-zero on a
missing or garbled input, or where the step moved the gates by less than
0.5 mV.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oscmeas import BadInput, node, read_raw, say, measure_window  # noqa: E402

OFFSETS = ((1e5, "100khz"), (1e6, "1mhz"))
WINDOW = 20e-9
NODES = ("xdut.xvar.gp", "xdut.xvar.gn")
MIN_STEP = 0.5e-3


def read_noise(path):
    """(frequency, density) from an ngspice wrdata file of onoise_spectrum."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    rows = []
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts[:2]])
        except ValueError:
            if rows:
                raise BadInput(f"{path}: garbled line {line.strip()!r}")
    if len(rows) < 2 or any(len(r) < 2 for r in rows):
        raise BadInput(f"{path}: fewer than two rows of frequency and density")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def fm_line(k_group, s_sum, f):
    """L(f) of a group of two nodes moved together by K per volt each:
    df = (K/2)(v1 + v2), so S_f = (K/2)^2 S_sum."""
    return (k_group / 2) ** 2 * s_sum / (2 * f * f)


def main(folder):
    runs = {}
    for name in ("clean", "step"):
        raw = read_raw(os.path.join(folder, f"fmc_{name}.raw"))
        mask = raw["time"] >= raw["time"][-1] - WINDOW
        w = measure_window(raw, mask, "xdut.")
        if not w["ok"]:
            say("osc_ok", 0, "{}")
            print(f"note: no oscillation in fmc_{name}.raw ({w['why']}): no figure printed")
            return
        runs[name] = (w["f"], float(np.mean([np.mean(node(raw, n)[mask]) for n in NODES])))
    dv = runs["step"][1] - runs["clean"][1]
    if abs(dv) < MIN_STEP:
        raise BadInput(f"the step moved the gates by {1e3 * dv:.3f} mV, under {1e3 * MIN_STEP} mV")
    k = (runs["step"][0] - runs["clean"][0]) / dv
    freq, dens = read_noise(os.path.join(folder, "fmc_noise.dat"))
    say("osc_ok", 1, "{}")
    say("step_mv", dv * 1e3)
    say("k_gates_mhz_v", k / 1e6)
    for f, tag in OFFSETS:
        if not freq[0] <= f <= freq[-1]:
            raise BadInput(f"fmc_noise.dat does not hold {f} Hz")
        s = np.interp(math.log10(f), np.log10(freq), dens) ** 2
        say(f"fm_gates_{tag}_dbc", 10 * math.log10(fm_line(k, s, f)))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (BadInput, ValueError, OSError) as err:
        print(f"fmcheck: {err}", file=sys.stderr)
        print(f"error: fmcheck: {err}")
        sys.exit(2)
