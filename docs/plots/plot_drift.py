#!/usr/bin/env python3
"""Kumtank's frequency against supply and temperature at mid-band, for the datasheet.

    python3 docs/plots/plot_drift.py RECORDS_DIR OUT.png --run TEXT

Reads supply_CORNER.csv and temp_CORNER.csv (model/records.py, columns
corner,code,vtune_v,vdd_v,temp_c,f_ghz,amp_vpk,i_ma; lines starting with '#'
are comments) for tt, ss and ff, and draws f against vdd and f against
temperature, a line per corner, each as the change from the corner's own
frequency at its own supply and temperature (MHz). Writes a 640x420 PNG;
--run names the run in the caption. Exits 2 with a message on a missing
or garbled file, and draws nothing.
"""
import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["corner", "code", "vtune_v", "vdd_v", "temp_c", "f_ghz", "amp_vpk", "i_ma"]
CORNERS = ("tt", "ss", "ff")
NOMINAL = {"tt": (1.8, 27.0), "ss": (1.71, -40.0), "ff": (1.89, 85.0)}   # signoff/kumtank.limits.toml


class BadInput(Exception):
    pass


def read(path, corner):
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    lines = [ln for ln in open(path, newline="") if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [c.strip() for c in rows[0]] != HEADER:
        raise BadInput(f"{path}: header is not {','.join(HEADER)}")
    out = []
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER) or row[0].strip() != corner:
            raise BadInput(f"{path}: data line {n} is garbled or of another corner")
        try:
            vals = [float(x) for x in row[3:6]]
        except ValueError as err:
            raise BadInput(f"{path}: data line {n}: {err}")
        if not all(math.isfinite(v) for v in vals):
            raise BadInput(f"{path}: data line {n} holds nan or inf")
        out.append(vals)
    if len(out) < 3:
        raise BadInput(f"{path}: fewer than three points")
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("records")
    ap.add_argument("out")
    ap.add_argument("--run", required=True)
    a = ap.parse_args(argv)
    data = {}
    for c in CORNERS:
        data[c] = (read(os.path.join(a.records, f"supply_{c}.csv"), c),
                   read(os.path.join(a.records, f"temp_{c}.csv"), c))
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100, sharey=True)
    for c in CORNERS:
        sup, tmp = data[c]
        vnom, tnom = NOMINAL[c]
        f0 = [f for v, t, f in sup if abs(v - vnom) < 1e-6]
        if len(f0) != 1:
            raise BadInput(f"supply_{c}.csv: no point at the corner's own {vnom} V")
        ax1.plot([v for v, t, f in sup], [(f - f0[0]) * 1e3 for v, t, f in sup], marker=".", label=c)
        f0 = [f for v, t, f in tmp if abs(t - tnom) < 1e-6]
        if len(f0) != 1:
            raise BadInput(f"temp_{c}.csv: no point at the corner's own {tnom} C")
        ax2.plot([t for v, t, f in tmp], [(f - f0[0]) * 1e3 for v, t, f in tmp], marker=".", label=c)
    ax1.set_xlabel("vdd (V)")
    ax1.set_ylabel("f - f(corner's vdd, T) (MHz)")
    ax2.set_xlabel("temperature (C)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle("Kumtank at mid-band (code 4, vtune 0.9 V): f against supply and temperature (model)",
                 fontsize=9)
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap("Run: " + a.run, 110)), fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.08, 1, 0.95))
    fig.savefig(a.out)
    print(f"plot_drift: wrote {a.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BadInput as exc:
        print(f"plot_drift: {exc}", file=sys.stderr)
        sys.exit(2)
