#!/usr/bin/env python3
"""Kumtank phase-noise ESTIMATE: the entry point of the signoff command bench
"pn" (the method is pn/isf.py, the Kumtank-specific part pn/kumtank_pn.py).

Run by signoff (environment SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP, ...) or on a kit-free test fixture:
    python3 pn/pn.py --fixture tests/cases/pn/rlc.sp [--param rd=2k] [--work DIR]
Exits non-zero (2) with a message on any missing or garbled input or failed
simulation, and then prints no figure.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import isf  # noqa: E402
import kumtank_pn  # noqa: E402


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--fixture', help='kit-free test fixture deck (ideal RLC)')
    ap.add_argument('--param', action='append', default=[], help='fixture .param override name=value')
    ap.add_argument('--work', help='work folder for the fixture (default /tmp/pn_fixture)')
    ap.add_argument('--trun', type=float, default=isf.TRUN, help='kicked run length, s')
    a = ap.parse_args(argv)
    if not a.fixture:
        return kumtank_pn.signoff_run()
    ov = {}
    for p in a.param:
        if '=' not in p:
            raise isf.PnError(f'bad --param {p}')
        k, v = p.split('=', 1)
        ov[k.strip().lower()] = v.strip()
    r = isf.fixture_run(a.fixture, a.work or '/tmp/pn_fixture', ov, a.trun)
    print('* ESTIMATE of phase noise on the ideal RLC test fixture (not the product)')
    print(f'f0_ghz = {r["f0"] / 1e9:.6f}')
    print(f'swing_vpk = {r["vpk"]:.6f}')
    print(f'isf_spread_pct = {100 * r["spread"]:.4f}')
    for df, tag in zip(isf.OFFSETS, ('100khz', '1mhz', '10mhz')):
        print(f'pn_{tag}_dbc = {isf.db(r["tot"][df]):.4f}')
        print(f'ref_{tag}_dbc = {isf.db(r["ref"][df]):.4f}')
    return 0


def cli(argv):
    try:
        return main(argv)
    except isf.PnError as exc:
        print(f'pn: ERROR: {exc}', file=sys.stderr)
        print(f'* pn: ERROR: {exc}')
        return 2


if __name__ == '__main__':
    sys.exit(cli(sys.argv[1:]))
