#!/usr/bin/env python3
"""Prints the figures of `signoff sim` logs as Markdown tables, one per bench
(a row per corner, a column per figure), followed by the logs' own row lines
as signoff printed them. It judges nothing. Used by benches/crossings.sh and
the Makefile's outside-CI targets.

Usage: python3 tools/figure_table.py LOG [LOG ...]
A log with no figure line, or a figure line it cannot read, is an error
(exit 2)."""
import re
import sys

LINE = re.compile(r"^(\w+) ([\w.=\-, ]+?): (\w+=.*)$")


def read(path):
    figs, rows = [], []
    for line in open(path, errors="replace"):
        line = line.rstrip("\n")
        m = LINE.match(line)
        if m and " mismatch" not in m.group(2):
            vals = {}
            for item in m.group(3).split(", "):
                if "=" not in item:
                    raise ValueError(f"{path}: unreadable figure '{item}'")
                k, v = item.split("=", 1)
                vals[k.strip()] = v.strip()
            figs.append((m.group(1), m.group(2), vals))
        elif line.startswith("row "):
            rows.append(line)
    if not figs:
        raise ValueError(f"{path}: no figure line")
    return figs, rows


def main(paths):
    benches, rows = {}, []
    for p in paths:
        f, r = read(p)
        for bench, where, vals in f:
            benches.setdefault(bench, []).append((where, vals))
        rows += r
    for bench, items in benches.items():
        names = []
        for _, vals in items:
            names += [n for n in vals if n not in names]
        print(f"\n### {bench}\n")
        print("| corner | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 1) + "|")
        for where, vals in items:
            print(f"| {where} | " + " | ".join(vals.get(n, "not printed") for n in names) + " |")
    if rows:
        print("\nRow lines as signoff printed them:\n")
        for r in rows:
            print(f"- {r}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: figure_table.py LOG [LOG ...]", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as err:
        print(f"figure_table: {err}", file=sys.stderr)
        sys.exit(2)
