#!/usr/bin/env python3
"""Kumtank start-up waveform for the datasheet, from the startup bench.

    python3 docs/plots/plot_startup.py RAW OUT.png --run TEXT [--post POST.log]

RAW is the raw file of benches/startup.sp (startup.raw, saving v(tp), v(tn)
and v(vext): the macro's body sits at the bench's top level, so the tank
nodes carry no xdut. prefix; xdut.tp/xdut.tn are taken if a deck saves
those instead). POST is the post script's log with the t90 that
benches/oscmeas.py printed (t90_ns, final_vpk, f_final_ghz); by default the
file beside RAW named like it with .post.log for .raw (startup.tt.raw ->
startup.tt.post.log), else post.log in RAW's folder. Draws the differential
tank voltage and the supply ramp v(vext) against time in ns, marks t90 and
90% of the final amplitude, and the specification's 100 ns
(signoff/kumtank.limits.toml, startup). Writes a 640x420 PNG; --run names
the run in the caption. Exits 2 with a message when a vector or a figure is
missing or garbled (a run that printed no t90 gets no plot).
"""
import argparse
import os
import re
import sys
import textwrap

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
from oscmeas import BadInput, read_raw  # noqa: E402

T90_LIMIT_NS = 100.0    # specification: startup.t90_ns <= 100 ns
BIN_NS = 0.5            # ns, the differential voltage drawn as min/max per bin
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def post_path(raw):
    base = os.path.basename(raw)
    if base.endswith(".raw"):
        beside = os.path.join(os.path.dirname(raw), base[:-4] + ".post.log")
        if os.path.isfile(beside):
            return beside
    return os.path.join(os.path.dirname(raw), "post.log")


def read_post(path):
    """t90_ns, final_vpk and f_final_ghz, each printed once as 'name = number'."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file (the startup bench's post log)")
    text = open(path, errors="replace").read()
    got = {}
    for name in ("t90_ns", "final_vpk", "f_final_ghz"):
        hits = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(hits) != 1:
            why = "not printed" if not hits else f"printed {len(hits)} times"
            notes = [ln for ln in text.splitlines() if ln.startswith("note:")]
            raise BadInput(f"{path}: {name} {why}" + (f" ({notes[0]})" if notes else ""))
        m = re.fullmatch(NUM, hits[0].strip())
        if not m:
            raise BadInput(f"{path}: {name} = {hits[0]!r} is not a number")
        got[name] = float(m.group(1))
    return got


def vector(raw, *names):
    for n in names:
        if n in raw:
            return raw[n], n
    raise BadInput(f"none of {', '.join(names)} in the raw file (it holds {', '.join(sorted(raw))})")


def caption(run, sources):
    lines = textwrap.wrap(f"Run: {run}. Data: {', '.join(sources)}.", 105)
    if len(lines) > 3:
        raise BadInput("--run text too long for a three-line caption")
    return "\n".join(lines), len(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="the run the data came from (caption)")
    ap.add_argument("--post", help="the bench's post log (default: beside RAW)")
    a = ap.parse_args(argv)
    post = a.post or post_path(a.raw)
    fig_ = read_post(post)
    raw = read_raw(a.raw)
    if "time" not in raw:
        raise BadInput(f"{a.raw}: no time vector (not a transient)")
    t = raw["time"] * 1e9
    vp, name_p = vector(raw, "v(tp)", "v(xdut.tp)")
    vn, name_n = vector(raw, "v(tn)", "v(xdut.tn)")
    vs, name_s = vector(raw, "v(vext)")
    vd = vp - vn
    t90, final = fig_["t90_ns"], fig_["final_vpk"]
    if not t[0] <= t90 <= t[-1]:
        raise BadInput(f"t90 {t90} ns lies outside the run (0-{t[-1]:.1f} ns)")
    cap, ncap = caption(a.run, [a.raw, post])

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    # min and max of each BIN_NS bin: a cycle-by-cycle line aliases at this size
    edges = np.arange(t[0], t[-1] + BIN_NS, BIN_NS)
    idx = np.clip(np.digitize(t, edges) - 1, 0, len(edges) - 2)
    keep = np.unique(idx)
    lo = np.array([vd[idx == k].min() for k in keep])
    hi = np.array([vd[idx == k].max() for k in keep])
    mid = edges[keep] + BIN_NS / 2
    ax.fill_between(mid, lo, hi, color="tab:blue", alpha=0.55, lw=0,
                    label=f"{name_p} - {name_n} (min/max per {BIN_NS} ns)")
    ax.plot(t, vs, color="tab:red", lw=1.6, label=f"supply ramp {name_s}")
    ax.axhline(0.9 * final, color="0.4", ls=":", lw=0.9, zorder=3)
    ax.axhline(-0.9 * final, color="0.4", ls=":", lw=0.9, zorder=3,
               label=f"90% of final {final:.2f} V pk ({fig_['f_final_ghz']:.3f} GHz)")
    ax.axvline(t90, color="k", ls="--", lw=1.2, label=f"t90 = {t90:.1f} ns (bench)")
    if T90_LIMIT_NS <= t[-1]:
        ax.axvline(T90_LIMIT_NS, color="tab:orange", lw=1.2, label=f"spec: t90 at most {T90_LIMIT_NS:.0f} ns")
    ax.set_xlim(t[0], t[-1])
    lim = max(np.max(np.abs(vd)), np.max(vs)) * 1.08
    ax.set_ylim(-lim, lim * 1.45)   # headroom above for the legend
    ax.set_xlabel("time from the start of the supply ramp (ns)", fontsize=9)
    ax.set_ylabel("V", fontsize=9)
    ax.tick_params(labelsize=8)
    ax.grid(True, lw=0.4, alpha=0.5)
    ax.legend(fontsize=7.5, loc="upper left", ncol=2, framealpha=0.95, edgecolor="none")
    ax.set_title("Kumtank start-up from device noise: tank voltage and supply", fontsize=10)
    fig.text(0.01, 0.01, cap, fontsize=7, va="bottom", ha="left", color="0.3")
    fig.subplots_adjust(left=0.10, right=0.98, top=0.92, bottom=0.13 + 0.033 * ncap)
    fig.savefig(a.out, dpi=100)
    print(f"plot_startup: wrote {a.out} (t90 {t90:.2f} ns)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BadInput, OSError, ValueError) as err:
        print(f"plot_startup: {err}", file=sys.stderr)
        sys.exit(2)
