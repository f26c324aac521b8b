#!/usr/bin/env python3
"""Kumtank phase-noise ESTIMATE for the datasheet, with its breakdown.

    python3 docs/plots/plot_pn.py LOG OUT.png --run TEXT

LOG is the output of the pn command bench (command.log of
`signoff sim signoff/kumtank.toml pn --corner C --out DIR`, in
DIR/spec/pn/C/). It reads what pn/kumtank_pn.py report() and signoff_run()
print for Kumtank:
    * Kumtank ESTIMATE: f0 ... GHz, swing ... V pk diff, ...
    *   Kumtank ESTIMATE contribution LABEL: a, b, c dBc/Hz at 100k/1M/10M
    *   Kumtank FM group LABEL: ... ESTIMATE a, b, c dBc/Hz at 100k/1M/10M
    *   Kumtank amplitude loop DEV (...), dBc/Hz at 100k/1M/10M ESTIMATE: ...; counted a, b, c
    pn_100khz_dbc = ..., pn_1mhz_dbc = ..., pn_10mhz_dbc = ...
(-999 marks a term that is zero at that offset; it is not drawn). The tail
rival's lines (`*   tail rival ...`) are left out: pn prints no total of
the rival at the three offsets, only tail_gain_db at 1 MHz, which the
caption quotes when it is there.

Draws the total and each contribution against offset (log x, the three
offsets, points joined; two devices with equal figures share a line), the
FM groups and the amplitude loop's devices counted along the cycle dotted
(each alone: the FM contribution keeps their correlation, so they do not
add up to it; the four largest at 1 MHz by name, the rest grey), and the
specification's limit at 1 MHz, -108 dBc/Hz (signoff/kumtank.limits.toml,
phase_noise). The figure is an ESTIMATE (.noise densities and an ISF from
charge kicks) and says so. Writes a 640x420 PNG; --run names the run in the
caption. Exits 2 with a message, and draws nothing, when a needed line is
missing, garbled or printed twice, or when the contributions do not add up
to the printed total within 0.1 dB (so a term missing from the log goes
unseen only when it lies more than about 16 dB under the total).
"""
import argparse
import math
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OFFSETS = (1e5, 1e6, 1e7)            # Hz, pn/isf.py OFFSETS
TAGS = ("100khz", "1mhz", "10mhz")
LIMIT_1MHZ = -108.0                  # dBc/Hz, specification phase_noise (max)
SUM_TOL_DB = 0.1                     # each term printed to 0.1 dB: their sum is good to 0.05
ZERO = -999.0                        # report()'s mark of a zero term
FM_NAMED = 4                         # FM groups drawn by name (largest at 1 MHz)
FM_COLORS = ("#8c564b", "#e377c2", "#17becf", "#bcbd22")
NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TRIPLE = rf"({NUM}), ({NUM}), ({NUM}) dBc/Hz at 100k/1M/10M"
CONTRIB = re.compile(rf"^\*   Kumtank ESTIMATE contribution (.+): {TRIPLE}$")
FMGROUP = re.compile(rf"^\*   Kumtank FM group (.+?): .* ESTIMATE {TRIPLE}$")
LOOPDEV = re.compile(rf"^\*   Kumtank amplitude loop (\S+) \([^)]*\), dBc/Hz at 100k/1M/10M ESTIMATE: "
                     rf".*; counted ({NUM}), ({NUM}), ({NUM})$")
HEAD = re.compile(rf"^\* Kumtank ESTIMATE: f0 ({NUM}) GHz, swing ({NUM}) V pk diff, core (\S+) mA")


class BadInput(Exception):
    pass


def triple(m, first):
    return [float(m.group(first + k)) for k in range(3)]


def read_log(path):
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as err:
        raise BadInput(f"{path}: {err}")
    contrib, fm, totals, head, extra = {}, {}, {}, None, {}
    for n, ln in enumerate(lines, 1):
        if ln.startswith("*   Kumtank ESTIMATE contribution"):
            m = CONTRIB.match(ln)
            if not m:
                raise BadInput(f"{path}:{n}: a garbled contribution line: {ln!r}")
            if m.group(1) in contrib:
                raise BadInput(f"{path}:{n}: contribution {m.group(1)!r} printed twice")
            contrib[m.group(1)] = triple(m, 2)
        elif ln.startswith("*   Kumtank FM group"):
            m = FMGROUP.match(ln)
            if not m:
                raise BadInput(f"{path}:{n}: a garbled FM group line: {ln!r}")
            if m.group(1) in fm:
                raise BadInput(f"{path}:{n}: FM group {m.group(1)!r} printed twice")
            fm[m.group(1)] = triple(m, 2)
        elif ln.startswith("*   Kumtank amplitude loop "):
            m = LOOPDEV.match(ln)
            if not m:
                raise BadInput(f"{path}:{n}: a garbled amplitude-loop device line: {ln!r}")
            key = f"loop {m.group(1)} (cycle)"
            if key in fm:
                raise BadInput(f"{path}:{n}: {key!r} printed twice")
            fm[key] = triple(m, 2)
        elif ln.startswith("* Kumtank ESTIMATE:"):
            m = HEAD.match(ln)
            if not m or head is not None:
                raise BadInput(f"{path}:{n}: a garbled or second Kumtank summary line: {ln!r}")
            head = (float(m.group(1)), float(m.group(2)), m.group(3))
        else:
            m = re.match(r"^(pn_(?:100khz|1mhz|10mhz)_dbc|tail_gain_db) = (.*)$", ln)
            if m:
                key, val = m.group(1), m.group(2).strip()
                if not re.fullmatch(NUM, val):
                    raise BadInput(f"{path}:{n}: {key} = {val!r} is not a number")
                store = extra if key == "tail_gain_db" else totals
                if key in store:
                    raise BadInput(f"{path}:{n}: {key} printed twice")
                store[key] = float(val)
    missing = [f"pn_{t}_dbc" for t in TAGS if f"pn_{t}_dbc" not in totals]
    if missing:
        errs = [ln for ln in lines if "ERROR" in ln]
        raise BadInput(f"{path}: {', '.join(missing)} not printed"
                       + (f" ({errs[-1].strip()})" if errs else ""))
    if not contrib:
        raise BadInput(f"{path}: no 'Kumtank ESTIMATE contribution' line")
    if head is None:
        raise BadInput(f"{path}: no '* Kumtank ESTIMATE: f0 ...' summary line")
    total = [totals[f"pn_{t}_dbc"] for t in TAGS]
    for j, tag in enumerate(TAGS):
        lin = sum(10 ** (v[j] / 10) for v in contrib.values() if v[j] != ZERO)
        if lin <= 0:
            raise BadInput(f"{path}: every contribution is zero at {tag}")
        if abs(10 * math.log10(lin) - total[j]) > SUM_TOL_DB:
            raise BadInput(f"{path}: the contributions add up to {10 * math.log10(lin):.2f} dBc/Hz at "
                           f"{tag}, the printed total is {total[j]:.2f} (a line is missing or garbled)")
    return total, contrib, fm, head, extra.get("tail_gain_db")


def caption(run, path, tail_gain):
    text = (f"Run: {run}. Data: {path}. Dotted: FM groups, each alone (the FM contribution "
            f"keeps their correlation, so they do not add up to it), and the loop's detector "
            f"devices counted along the cycle.")
    if tail_gain is not None:
        text += (f" Tail rival (same core with an NMOS tail) not drawn: pn prints its 1 MHz "
                 f"figure only, tail_gain_db = {tail_gain:.2f} dB above Kumtank.")
    lines = textwrap.wrap(text, 110)
    if len(lines) > 4:
        raise BadInput("--run text too long for the caption")
    return "\n".join(lines), len(lines)


def series(vals):
    pts = [(f, v) for f, v in zip(OFFSETS, vals) if v != ZERO]
    return [p[0] for p in pts], [p[1] for p in pts]


def short(label):
    """A legend label: the printed label less its parenthesis on how it is counted."""
    return re.sub(r"\s*\(as [^)]*\)\s*$", "", label)


def merged(contrib):
    """Contributions with equal printed values (the two devices of a pair) as one line."""
    out = {}
    for label, vals in contrib.items():
        key = tuple(vals)
        out.setdefault(key, []).append(short(label))
    return [(", ".join(labels), list(key)) for key, labels in out.items()]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("log")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="the run the data came from (caption)")
    a = ap.parse_args(argv)
    total, contrib, fm, (f0, vpk, icore), tail_gain = read_log(a.log)
    cap, ncap = caption(a.run, a.log, tail_gain)

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colors = plt.get_cmap("tab10").colors
    # contributions, largest at 1 MHz first (as printed); they add up to the total
    for k, (label, vals) in enumerate(merged(contrib)):
        x, y = series(vals)
        ax.plot(x, y, "o-", ms=3, lw=1.2, color=colors[k % 10], label=label)
    # FM groups, each alone (the FM contribution keeps their correlation, so
    # they do not add up to it): the FM_NAMED largest at 1 MHz by name, the
    # rest grey under one legend entry
    order = sorted(fm.items(), key=lambda kv: -kv[1][1])
    for k, (label, vals) in enumerate(order):
        x, y = series(vals)
        if k < FM_NAMED:
            name = label if label.endswith("(cycle)") else f"FM group: {label}"
            ax.plot(x, y, "s:", ms=2.5, lw=1.1, color=FM_COLORS[k], label=name)
        else:
            ax.plot(x, y, ":", lw=0.8, color="0.6",
                    label=f"{len(order) - FM_NAMED} smaller FM groups" if k == FM_NAMED else None)
    ax.plot(OFFSETS, total, "o-", ms=5, lw=2.4, color="k", label="total", zorder=5)
    ax.plot([1e6], [LIMIT_1MHZ], marker="v", ms=8, color="tab:red", ls="none", zorder=6,
            label=f"spec at 1 MHz: at most {LIMIT_1MHZ:.0f}")
    ax.hlines(LIMIT_1MHZ, 7e5, 1.43e6, color="tab:red", lw=1.5, zorder=6)
    for f, v in zip(OFFSETS, total):
        ax.annotate(f"{v:.1f}", (f, v), textcoords="offset points", xytext=(6, 2), fontsize=7.5,
                    fontweight="bold", zorder=7,
                    bbox=dict(boxstyle="square,pad=0.1", fc="white", ec="none", alpha=0.8))
    ax.set_xscale("log")
    ax.set_xlim(7e4, 1.6e7)
    ax.set_xticks(OFFSETS)
    ax.set_xticklabels(["100 kHz", "1 MHz", "10 MHz"])
    ax.minorticks_off()
    ax.set_xlabel("offset from the carrier", fontsize=9)
    ax.set_ylabel("L(f) (dBc/Hz)", fontsize=9)
    ax.tick_params(labelsize=8)
    ax.grid(True, which="major", lw=0.4, alpha=0.5)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False,
              handlelength=2.2, borderaxespad=0)
    fig.suptitle(f"Kumtank phase noise ESTIMATE (.noise + ISF) and its breakdown, "
                 f"f0 {f0:.3f} GHz, {vpk:.2f} V pk diff", fontsize=9.5)
    fig.text(0.01, 0.01, cap, fontsize=6.5, va="bottom", ha="left", color="0.3")
    fig.subplots_adjust(left=0.11, right=0.62, top=0.92, bottom=0.12 + 0.03 * ncap)
    fig.savefig(a.out, dpi=100)
    print(f"plot_pn: wrote {a.out} (pn_1mhz_dbc {total[1]:.2f}, {len(contrib)} contributions, "
          f"{len(fm)} FM groups)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BadInput as err:
        print(f"plot_pn: {err}", file=sys.stderr)
        sys.exit(2)
