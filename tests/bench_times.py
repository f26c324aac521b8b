#!/usr/bin/env python3
"""Prints the wall time of each bench run of a signoff run, for the CI log
(design review R9): from the oldest to the newest file in each run folder
build/signoff/NAME/spec/BENCH/CORNER[_sample_N]. Runs go side by side on all
cores, so these are wall times of each run, not of the whole. Exits non-zero
where there is no run folder to read.
Each line also gives the size of the raw files that the run wrote (design
review R25: each deck saves the nets that its measurement reads).
Usage: python3 tests/bench_times.py build/signoff/kumtank"""
import os
import sys


def walk_times(folder):
    """(modification times of the run's files, bytes of its .raw files)"""
    times, raw = [], 0
    for dirpath, dirs, files in os.walk(folder):
        # pn's copy of cells/ keeps the cells' own times
        dirs[:] = [d for d in dirs if d != "cells_snapshot"]
        for f in files:
            p = os.path.join(dirpath, f)
            times.append(os.path.getmtime(p))
            if f.endswith(".raw"):
                raw += os.path.getsize(p)
    return times, raw


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        print(f"bench_times: {spec}: no such folder", file=sys.stderr)
        return 1
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = []
        for run in sorted(os.listdir(bdir)):
            t, raw = walk_times(os.path.join(bdir, run))
            if t:
                runs.append((run, max(t) - min(t), raw))
        if not runs:
            continue
        plain = [r for r in runs if "_sample_" not in r[0]]
        samples = [r for r in runs if "_sample_" in r[0]]
        for run, sec, raw in plain:
            rows.append(f"bench time: {bench} {run}: {sec:.0f} s, raw files {raw / 1e6:.2f} MB")
        if samples:
            rows.append(f"bench time: {bench} mismatch: {len(samples)} runs, "
                        f"{sum(s for _, s, _ in samples):.0f} s in all, longest {max(s for _, s, _ in samples):.0f} s, "
                        f"raw files {max(r for _, _, r in samples) / 1e6:.2f} MB a run at most")
    if not rows:
        print(f"bench_times: no run folders under {spec}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
