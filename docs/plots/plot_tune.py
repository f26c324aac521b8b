#!/usr/bin/env python3
"""Kumtank tuning curves for the datasheet: f against vtune, a line per band code.

    python3 docs/plots/plot_tune.py tune_tt.csv tune_ss.csv tune_ff.csv OUT.png --run TEXT

Each CSV holds one corner and is named tune_CORNER.csv; lines starting with
'#' are comments, the first other line is the header
    corner,code,vtune_v,vdd_v,temp_c,f_ghz,amp_vpk,i_ma
(as model/records.py writes it) and every row's corner is the file's. Each band code 0-7 must be there, with
vtune covering 0.2-1.6 V (the specification's range). One panel per corner
(tt, ss, ff in that order, any other after them), the specification's band
2.36-2.52 GHz (signoff/kumtank.limits.toml, coverage_low/coverage_high)
shaded. Writes a 640x420 PNG; --run names the run in the caption. Exits 2
with a message on a missing, garbled or incomplete file, and draws nothing.
"""
import argparse
import csv
import math
import os
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

HEADER = ["corner", "code", "vtune_v", "vdd_v", "temp_c", "f_ghz", "amp_vpk", "i_ma"]
CODES = range(8)
VTUNE = (0.2, 1.6)        # V, the specification's tuning range
VTOL = 1e-3               # V, how near each end a code's sweep must reach
BAND = (2.36, 2.52)       # GHz, the specification's coverage
ORDER = ["tt", "ss", "ff"]


class BadInput(Exception):
    pass


def read_csv(path):
    """{code: [(vtune, f_ghz)] sorted by vtune} and the corner of one file."""
    m = re.fullmatch(r"tune_(\w+)\.csv", os.path.basename(path))
    if not m:
        raise BadInput(f"{path}: the name is not tune_CORNER.csv")
    corner = m.group(1)
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    numbered = [(n, ln) for n, ln in enumerate(open(path, newline=""), 1)
                if ln.strip() and not ln.lstrip().startswith("#")]
    if not numbered:
        raise BadInput(f"{path}: no header and no data")
    table = list(zip([n for n, _ in numbered], csv.reader([ln for _, ln in numbered])))
    if [c.strip() for c in table[0][1]] != HEADER:
        raise BadInput(f"{path}: header {','.join(table[0][1])!r}, expected {','.join(HEADER)!r}")
    curves = {}
    for n, row in table[1:]:
        if len(row) != len(HEADER):
            raise BadInput(f"{path}: line {n} has {len(row)} fields, expected {len(HEADER)}")
        if row[0].strip() != corner:
            raise BadInput(f"{path}: line {n} is corner {row[0].strip()!r} in the file of {corner!r}")
        try:
            code = int(row[1])
            vals = [float(x) for x in row[2:]]
        except ValueError as err:
            raise BadInput(f"{path}: line {n}: {err}")
        if not all(math.isfinite(v) for v in vals):
            raise BadInput(f"{path}: line {n} holds nan or inf")
        vt, f = vals[0], vals[3]
        if code not in CODES:
            raise BadInput(f"{path}: line {n}: band code {code} outside 0-7")
        if not VTUNE[0] - VTOL <= vt <= VTUNE[1] + VTOL:
            raise BadInput(f"{path}: line {n}: vtune {vt} V outside {VTUNE[0]}-{VTUNE[1]} V")
        if f <= 0:
            raise BadInput(f"{path}: line {n}: frequency {f} GHz")
        pts = curves.setdefault(code, [])
        if any(abs(v - vt) < 1e-9 for v, _ in pts):
            raise BadInput(f"{path}: line {n}: code {code} at vtune {vt} V twice")
        pts.append((vt, f))
    for code in CODES:
        pts = sorted(curves.get(code, []))
        if len(pts) < 2:
            raise BadInput(f"{path}: band code {code} has {len(pts)} point(s), at least 2 needed")
        if pts[0][0] > VTUNE[0] + VTOL or pts[-1][0] < VTUNE[1] - VTOL:
            raise BadInput(f"{path}: band code {code} spans vtune {pts[0][0]}-{pts[-1][0]} V, "
                           f"not {VTUNE[0]}-{VTUNE[1]} V")
        curves[code] = pts
    return corner, curves


def caption(run, sources):
    text = f"Run: {run}. Data: {', '.join(sources)}."
    lines = textwrap.wrap(text, 105)
    if len(lines) > 3:
        raise BadInput("--run text too long for a three-line caption")
    return "\n".join(lines), len(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0],
                                 usage="plot_tune.py tune_CORNER.csv... OUT.png --run TEXT")
    ap.add_argument("files", nargs="+", metavar="FILE", help="the CSV files, then the PNG to write")
    ap.add_argument("--run", required=True, help="the run the data came from (caption)")
    a = ap.parse_args(argv)
    if len(a.files) < 2 or not a.files[-1].endswith(".png"):
        raise BadInput("usage: plot_tune.py tune_CORNER.csv... OUT.png --run TEXT")
    csvs, out = a.files[:-1], a.files[-1]
    data = {}
    for p in csvs:
        corner, curves = read_csv(p)
        if corner in data:
            raise BadInput(f"{p}: corner {corner} given twice")
        data[corner] = curves
    corners = [c for c in ORDER if c in data] + sorted(c for c in data if c not in ORDER)
    cap, ncap = caption(a.run, csvs)

    fig, axes = plt.subplots(1, len(corners), figsize=(6.4, 4.2), dpi=100, sharey=True, squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, corner in zip(axes[0], corners):
        ax.axhspan(*BAND, color="tab:orange", alpha=0.18, lw=0)
        for code in CODES:
            vt, f = zip(*data[corner][code])
            ax.plot(vt, f, color=cmap(code / 7.5), lw=1.3, label=f"{code}")
        ax.set_title(corner, fontsize=10)
        ax.set_xlim(VTUNE)
        ax.set_xlabel("vtune (V)", fontsize=9)
        ax.grid(True, lw=0.4, alpha=0.5)
        ax.tick_params(labelsize=8)
    axes[0][0].set_ylabel("f (GHz)", fontsize=9)
    handles, labels = axes[0][0].get_legend_handles_labels()
    handles.append(Patch(color="tab:orange", alpha=0.18, lw=0))
    labels.append(f"spec {BAND[0]}-{BAND[1]} GHz")
    fig.legend(handles, labels, title="band code", title_fontsize=8, fontsize=8, ncol=9,
               loc="lower center", bbox_to_anchor=(0.5, 0.02 + 0.033 * ncap), frameon=False,
               handlelength=1.4, columnspacing=0.9)
    fig.suptitle("Kumtank tuning curves: f against vtune, band codes 0-7", fontsize=10)
    fig.text(0.01, 0.01, cap, fontsize=7, va="bottom", ha="left", color="0.3")
    fig.subplots_adjust(left=0.10, right=0.98, top=0.88, bottom=0.23 + 0.033 * ncap, wspace=0.08)
    fig.savefig(out, dpi=100)
    print(f"plot_tune: wrote {out} ({', '.join(corners)})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BadInput, OSError) as err:
        print(f"plot_tune: {err}", file=sys.stderr)
        sys.exit(2)
