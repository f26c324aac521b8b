#!/usr/bin/env python3
"""Long records of Kumtank from its Verilog-A model (make records): too many
points for transistor runs in CI, so they use the model as the model bench
fitted it at each corner.

    python3 model/records.py FITS_DIR OUT_DIR [--corners tt,ss,ff]

FITS_DIR holds one folder a corner with the model bench's kumtank_fit.lib
(signoff sim signoff/kumtank.toml model --out X writes X/spec/model/CORNER/).
For each corner it simulates the compiled model (build/model/kumtank.osdi)
in ngspice and writes, in OUT_DIR:
    tune_CORNER.csv    every band code, vtune 0.2-1.6 V in 50 mV steps
    supply_CORNER.csv  mid-band (code 4, vtune 0.9 V), supply 1.71-1.89 V
    temp_CORNER.csv    mid-band, -40 to 85 C (and the corner's own temperature)
with columns corner,code,vtune_v,vdd_v,temp_c,f_ghz,amp_vpk,i_ma (f from
the outputs' zero crossings, amp the outputs' peak differential, i the
current into vdd; ibias's 100 uA is not in it). Each file's first lines
name the fit it used. Exits non-zero on a missing fit or a failed run.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import fit as mfit  # noqa: E402
import oscmeas  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "kumtank.osdi")
VTUNE = [round(0.2 + 0.05 * k, 3) for k in range(29)]
SUPPLY = [1.71, 1.74, 1.77, 1.80, 1.83, 1.86, 1.89]
TEMPS = [-40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85]

# the model bench's sources, with ideal loads: the model's outputs are ideal
# sources, so the kit's MIMs there and 100 fF here give the same figures
LOADS = """\
cop outp vssm 100f
con outn vssm 100f
nvco vddm vssm vtune b2 b1 b0 ibias outp outn kumtank_fit
"""


class RecordError(Exception):
    pass


def run_points(work, tag, card, vnom, temp, points):
    """points: [(code, vtune, vdd)] at one temperature; [(f, amp, i)]."""
    lines = [f"* Kumtank model records: {tag}", f".temp {temp}", f".param vdd={vnom}",
             bench.SOURCES.format(ibias=bench.IBIAS) + LOADS, card, ".control", f"pre_osdi {OSDI}"]
    for k, (code, vt, vdd) in enumerate(points):
        lines += [f"alterparam dv = {vdd - vnom:.6g}", f"alterparam vtv = {vt}",
                  f"alterparam b2v = {code >> 2 & 1}", f"alterparam b1v = {code >> 1 & 1}",
                  f"alterparam b0v = {code & 1}", "reset", "tran 2p 8n 2n 2p",
                  f"write {tag}_{k}.raw"]
    lines += [".endc", ".end", ""]
    deck = os.path.join(work, tag + ".sp")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines))
    bench.run_ngspice(deck, work)
    out = []
    for k in range(len(points)):
        raw = oscmeas.read_raw(os.path.join(work, f"{tag}_{k}.raw"))
        t = raw["time"]
        vd = oscmeas.node(raw, "outp") - oscmeas.node(raw, "outn")
        ok, why, f, _, ups = oscmeas.oscillation(t, vd)
        if not ok:
            raise RecordError(f"{tag} point {k}: {why}")
        out.append((f, (vd.max() - vd.min()) / 2, oscmeas.cycle_mean(t, raw["i(vidd)"], ups)))
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("fits")
    ap.add_argument("out")
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    if not os.path.isfile(OSDI):
        raise RecordError(f"{OSDI}: no compiled model (make osdi)")
    os.makedirs(a.out, exist_ok=True)
    work = os.path.abspath(os.path.join(a.out, "runs"))
    os.makedirs(work, exist_ok=True)
    for corner in a.corners.split(","):
        lib = os.path.join(a.fits, corner, "kumtank_fit.lib")
        if not os.path.isfile(lib):
            raise RecordError(f"{lib}: no fit for corner {corner} (run the model bench there first)")
        card = open(lib).read()
        p = mfit.read_card(card)
        vnom, tnom = p["vnom"], p["tnom"]
        head = [f"# Kumtank model records at {corner}: model/kumtank.va with the parameters of {lib}",
                f"# ({card.splitlines()[0].lstrip('* ')})",
                "corner,code,vtune_v,vdd_v,temp_c,f_ghz,amp_vpk,i_ma"]

        def rows(pts, res, temp):
            return [f"{corner},{c},{vt:.3f},{vdd:.3f},{temp:g},{f / 1e9:.5f},{amp:.4f},{i * 1e3:.4f}"
                    for (c, vt, vdd), (f, amp, i) in zip(pts, res)]

        pts = [(c, vt, vnom) for c in range(8) for vt in VTUNE]
        body = rows(pts, run_points(work, f"tune_{corner}", card, vnom, tnom, pts), tnom)
        with open(os.path.join(a.out, f"tune_{corner}.csv"), "w") as fh:
            fh.write("\n".join(head + body) + "\n")
        pts = [(bench.MID_BAND[0], bench.MID_BAND[1], v) for v in SUPPLY]
        body = rows(pts, run_points(work, f"supply_{corner}", card, vnom, tnom, pts), tnom)
        with open(os.path.join(a.out, f"supply_{corner}.csv"), "w") as fh:
            fh.write("\n".join(head + body) + "\n")
        body = []
        for k, temp in enumerate(sorted(set(TEMPS) | {tnom})):
            pts = [(bench.MID_BAND[0], bench.MID_BAND[1], vnom)]
            body += rows(pts, run_points(work, f"temp_{corner}_{k}", card, vnom, temp, pts), temp)
        with open(os.path.join(a.out, f"temp_{corner}.csv"), "w") as fh:
            fh.write("\n".join(head + body) + "\n")
        print(f"records: {corner}: tune_{corner}.csv, supply_{corner}.csv, temp_{corner}.csv in {a.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, bench.BenchError, mfit.FitError, oscmeas.BadInput) as exc:
        print(f"records: ERROR: {exc}", file=sys.stderr)
        sys.exit(2)
