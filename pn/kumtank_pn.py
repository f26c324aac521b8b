"""Kumtank and its tail rival under the phase-noise ESTIMATE (pn/pn.py).

Device names, terminals and sizes are read from the netlists themselves:
$SIGNOFF_NETLIST (every block that the bench's cell list names, extracted
where drawn; none is read from cells/) and the body files, the macro's
wiring, cells/kumtank_body.inc and cells/kumtank_tail_body.inc (copied to
the run folder first).  Nothing here is a hand-copied device list.
"""

import math
import os
import re
import types

import numpy as np

from isf import (KB, KICK_FRAC, MOS_MODELS, NPH, OFFSETS, Osc, PnError, db, flatten,
                 freq_shift, isf_line, log, mos_noise, noise_at_offsets, parse_subckts, read_wrdata, run_ngspice,
                 spice_lines, split_params, top_lines, total, write_deck)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BODY = 'cells/kumtank_body.inc'
TAIL_BODY = 'cells/kumtank_tail_body.inc'
TRUN = 20e-9      # run length, as specified: ISF phase read over its last 4 ns (pn/isf.py)
# Kumtank's FM step runs (fm_group_gains, port_ki): TRUN_FM long, read over
# their last 20 ns (from FM_FROM), against a clean run as long (osc.fm_ref).
# The amplitude loop answers a step with time constants up to about 7 ns
# (the integrator, at ss): a 20 ns run read from 2.5 ns caught about half of
# its answer to a current into vre. The tail rival has no such loop (its
# slow nodes hold .ic steps or settle in a few ns): its step runs are the
# 20 ns ISF runs' length, read from 2.5 ns against the ISF's clean run.
TRUN_FM = 60e-9
FM_FROM = 40e-9
TAIL_FM_FROM = 2.5e-9
TWIN = 4e-9       # clean-run amplitude check over the last 4 ns
DV_FM = 5e-3      # FM node step

# The bench around the body (as benches/main.sp): supplies through 1 ohm + 1 nH,
# vtune 0.9 V through 1 kohm, code 4 (b2 = vdd through 1 kohm), ibias 100 uA
# with 1 Mohm beside it, 100 fF MIM on each output.
BENCH = """vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vdd 1n
rsn vss vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
rb2 vext b2 1k
rb1 b1 vss 1k
rb0 b0 vss 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
"""
SUPPLY_NETS = ('vdd', 'vss', '0')


def need_file(path, what):
    if not path or not os.path.exists(path) or os.path.getsize(path) == 0:
        raise PnError(f'missing {what}: {path!r}')
    return path


def env_float(name):
    v = os.environ.get(name)
    try:
        return float(v)
    except (TypeError, ValueError):
        raise PnError(f'environment {name} missing or not a number: {v!r}')


def load_cells(netlist_path, body_text):
    """Subcircuits from the signoff netlist ($SIGNOFF_NETLIST), which holds
    every block that the bench's cell list names, extracted where a block is
    drawn (design review R19). None is read from cells/: a subcircuit that the
    body needs and the netlist lacks is an error. Returns (subs, names used)."""
    subs = parse_subckts(open(netlist_path).read())
    used, todo = [], list(top_lines(body_text))
    while todo:
        tok = todo.pop().split()
        if not tok[0].startswith('x'):
            continue
        pos, _ = split_params(tok[1:])
        name = pos[-1]
        if name in used or name.startswith('sky130_'):
            continue
        if name not in subs:
            raise PnError(f'subcircuit {name} is not in $SIGNOFF_NETLIST ({netlist_path}): '
                          f'list its block in the pn bench\'s cell')
        used.append(name)
        todo += subs[name]['lines']
    return subs, sorted(used)


def oriented(els):
    """MOS elements with drain and source named as a schematic would: an
    extracted netlist names either diffusion the drain (Magic wrote half of
    the core's fingers with the tank node as source), and core_mos,
    tail_nodes and fm_groups read the drain as the tank or tail side. A MOS
    with its source on tp/tn (and drain off them), or its drain on a supply
    (and source off them), has the two exchanged, with ad/as and pd/ps."""
    out = []
    for e in els:
        if e['kind'] == 'x' and e['model'] in MOS_MODELS:
            d, g, s, b = e['nets']
            swap = ((s in ('tp', 'tn') and d not in ('tp', 'tn'))
                    or (d in SUPPLY_NETS and s not in SUPPLY_NETS))
            if swap:
                e = dict(e)
                e['nets'] = [s, g, d, b]
                par = dict(e['params'])
                for a, c in (('ad', 'as'), ('pd', 'ps')):
                    if a in par or c in par:
                        par[a], par[c] = par.get(c), par.get(a)
                        par = {k: v for k, v in par.items() if v is not None}
                e['params'] = par
        out.append(e)
    return out


def core_mos(els, tail=False):
    """The oscillator's MOS noise sources: the core pairs (and the tail device)."""
    # devices that drive the tank (drain on tp/tn), and the tail (drain on a
    # pair's source node, source on a supply); bias devices act through the
    # FM nodes (their gates' nets), not here
    tn_ = tail_nodes(els)
    out = []
    for e in els:
        if e['kind'] == 'x' and e['model'] in MOS_MODELS:
            d, g, s, b = e['nets']
            cells = '/'.join(e['cells'])
            if not ('core' in cells or 'tail' in cells or not e['cells']):
                continue
            if d in ('tp', 'tn') or (tail and d in tn_ and s in SUPPLY_NETS):
                out.append(e)
    if not out:
        raise PnError('no core MOS found in the body')
    return out


def series_rl(els, cell):
    """(instance prefix, L, R, outer nets) of each series L-R of a given cell."""
    groups = {}
    for e in els:
        if e['cells'] and e['cells'][-1] == cell and e['kind'] in 'lr':
            pre = e['name'].rsplit('.', 1)[0]
            groups.setdefault(pre, []).append(e)
    out = []
    for pre, g in sorted(groups.items()):
        l = sum(e['value'] for e in g if e['kind'] == 'l')
        r = sum(e['value'] for e in g if e['kind'] == 'r')
        nets = {}
        for e in g:
            for n in e['nets']:
                nets[n] = nets.get(n, 0) + 1
        outer = [n for n, c in nets.items() if c == 1]
        if len(outer) != 2 or l <= 0 or r <= 0:
            raise PnError(f'{pre}: not a series L-R ({outer}, L {l}, R {r})')
        out.append((pre, l, r, outer))
    return out


def tail_nodes(els):
    """Non-supply source nets of the cross-coupled pairs (sp, sn, or a tail node)."""
    out = set()
    for e in els:
        if e['kind'] == 'x' and e['model'] in MOS_MODELS:
            d, g, s, b = e['nets']
            if d in ('tp', 'tn') and s not in SUPPLY_NETS and s not in ('tp', 'tn'):
                out.add(s)
    return out


def fm_groups(els, tail=False):
    """Slow bias nodes (R10) as groups of equal sensitivity:
    varactor gates and well, band x nodes (switch on / off), vtune."""
    var_g, var_w, x_on, x_off = set(), set(), set(), set()
    for e in els:
        if e['kind'] != 'x' or e['model'] not in MOS_MODELS:
            continue
        d, g, s, b = e['nets']
        cells = e['cells']
        # the varactor's capacitors: pfets of kumtank_var with source and
        # drain on one net (vtune); its bias devices are left to .noise
        if cells and cells[0] == 'kumtank_var' and d == s:
            var_g.add(g)
            if b not in SUPPLY_NETS:
                var_w.add(b)
        # the band switches: nfets of kumtank_band between two x nodes (drain
        # and source off the supplies), in its unit cells or, once the band
        # is drawn and extracted flat, anywhere in it; on at mid-band (code 4)
        # where the gate is bit 2's
        if (cells and cells[0] == 'kumtank_band' and d != s
                and d not in SUPPLY_NETS and s not in SUPPLY_NETS):
            grp = x_on if g.endswith('g2') else x_off
            for n in (d, s):
                grp.add(n)
    groups = [('vtune', ['vtune'], 'alter vtun dc = {v}', 0.9 + DV_FM)]
    # core bias gates (the AC-coupled pfet gates, biased from the replica
    # that the amplitude loop feeds) and the rival's tail gate: their
    # mirrors' and resistors' noise reaches the core current. The core bias
    # gates settle in ns, so they are stepped by a DC current (fm_group_gains):
    # the amplitude loop, running in the step run, answers the step as it
    # answers noise inside its bandwidth, so K is the closed loop's. Their
    # S_v comes from .noise at the DC point held at the loop's bias in
    # oscillation (detector_hold), where the loop does not answer (the
    # detector's level is held): w = Z^-T K_I turns it into the closed
    # loop's (open_impedance). The tail gate sits behind an RC filter of
    # microseconds and holds an .ic step.
    tn_ = tail_nodes(els)
    cg, tg = set(), set()
    for e in els:
        if e['kind'] == 'x' and e['model'] in MOS_MODELS:
            d, g, s, b = e['nets']
            if g in ('tp', 'tn') or g in SUPPLY_NETS:
                continue
            if d in ('tp', 'tn'):
                cg.add(g)
            elif tail and d in tn_ and s in SUPPLY_NETS:
                tg.add(g)
    if cg:
        groups.append(('core bias gates', sorted(cg), '.ic', DV_FM))
    if tg:
        groups.append(('tail gate', sorted(tg), '.ic', DV_FM))
    if var_g:
        groups.append(('varactor gates', sorted(var_g), '.ic', DV_FM))
    if var_w:
        groups.append(('varactor well', sorted(var_w), '.ic', DV_FM))
    if x_on:
        groups.append(('band x (on)', sorted(x_on), '.ic', DV_FM))
    if x_off:
        groups.append(('band x (off)', sorted(x_off), '.ic', DV_FM))
    # the amplitude loop's decoupled nodes (its threshold, its filter,
    # detector and reference holds: every plate of a kumtank_alc MIM that is
    # not a supply, the MIM not a coupling cap on tp/tn), each its own group:
    # noise there moves the set point, so the swing, so (through the
    # varactor and the devices' capacitance) the frequency; K is measured
    # with the loop running
    # A plate whose MIM goes to another inner node (a filter's C across a
    # difference, as the set point's vgbf to vgb) is read against that node:
    # its FM is that of the difference, and the common part is the other
    # node's own group (refs: node -> reference node).
    alc, pairs = set(), []
    for e in els:
        if (e['kind'] == 'x' and e['model'] == 'sky130_fd_pr__cap_mim_m3_1'
                and e['cells'] and e['cells'][0] == 'kumtank_alc'):
            plates = e['nets'][:2]
            if any(n in ('tp', 'tn') for n in plates):
                continue
            inner = [n for n in plates if n not in SUPPLY_NETS]
            alc.update(inner)
            if len(inner) == 2:
                pairs.append(inner)
    absolute = {n for e in els if e['kind'] == 'x' and e['model'] == 'sky130_fd_pr__cap_mim_m3_1'
                and e['cells'] and e['cells'][0] == 'kumtank_alc'
                for n in e['nets'][:2] if n not in SUPPLY_NETS
                and any(m in SUPPLY_NETS for m in e['nets'][:2])}
    refs = mim_refs(pairs, absolute)
    for n in sorted(alc):
        groups.append((f'amplitude loop {n}', [n], '.ic', DV_FM))
    return groups, refs


def mim_refs(pairs, absolute):
    """For each MIM between two inner nodes (pairs), the plate with no MIM
    to a supply is read against the plate that has one (absolute). Two
    plates both without such a MIM leave no reference to read against."""
    refs = {}
    for a, b in pairs:
        if a in absolute and b not in absolute:
            refs[b] = a
        elif b in absolute and a not in absolute:
            refs[a] = b
        elif a not in absolute and b not in absolute:
            raise PnError(f'a MIM between {a} and {b}, neither of which has a MIM to a supply: '
                          f'no node to read its FM against')
    return refs


def loop_moving(els):
    """The amplitude loop's MOS whose bias moves with the tank, so that their
    noise must be taken along the cycle, not at the DC point: the detector
    followers (a gate on the inner plate of a kumtank_alc MIM whose other
    plate is tp or tn) and every other loop MOS with its drain or source on
    a follower's source (the hold's sink). Returns (followers, others)."""
    alc = [e for e in els if e['kind'] == 'x' and e['cells'] and e['cells'][0] == 'kumtank_alc']
    coupled = set()
    for e in alc:
        if e['model'] == 'sky130_fd_pr__cap_mim_m3_1' and any(n in ('tp', 'tn') for n in e['nets'][:2]):
            coupled.update(n for n in e['nets'][:2] if n not in ('tp', 'tn') and n not in SUPPLY_NETS)
    mos = [e for e in alc if e['model'] in MOS_MODELS]
    followers = [e for e in mos if e['nets'][1] in coupled]
    holds = {e['nets'][2] for e in followers} - set(SUPPLY_NETS)
    others = [e for e in mos if e not in followers and (e['nets'][0] in holds or e['nets'][2] in holds)]
    if alc and not followers:
        raise PnError('kumtank_alc: no detector follower found (no MOS gate on a MIM plate coupled to tp/tn)')
    return followers, others


MIM_F_UM2 = 2e-15     # F/um^2, cap_mim_m3_1's area capacitance (sizes the loop nodes' kicks only)
KICK_V_LOOP = 0.01    # V: a loop node's kick moves it by about this much on its MIM


def mim_c(els, node):
    """The area capacitance of the MIMs from node to a supply (F)."""
    c = sum(MIM_F_UM2 * float(e['params']['w']) * float(e['params']['l']) for e in els
            if e['kind'] == 'x' and e['model'] == 'sky130_fd_pr__cap_mim_m3_1'
            and node in e['nets'][:2] and any(n in SUPPLY_NETS for n in e['nets'][:2]))
    if c <= 0:
        raise PnError(f'node {node}: no MIM to a supply to size its kick')
    return c


def noise_vector(e):
    """ngspice's per-generator .noise output vector of a kit MOS instance
    (its subcircuit's inner BSIM4 device)."""
    return f'onoise.m.{e["name"]}.m{e["model"]}'


def moving_term(h_d, h_s, sw, sf):
    """L (linear, at OFFSETS) of a device whose drain noise current flows
    from its drain node to its source node along the cycle, under h(d) -
    h(s) (rad/C at NPH phases); sw, sf as mos_noise gives them."""
    h = np.asarray(h_d, dtype=float) - np.asarray(h_s, dtype=float)
    return {df: isf_line(h, sw, sf[df], 2 * math.pi * df) for df in OFFSETS}


def recount(s, shares, cycle=()):
    """An FM chain's S (Hz^2/Hz at OFFSETS) less the moving devices' shares
    in it from the DC point (shares: [S]), plus their terms along the cycle
    (cycle: [S]) where the chain carries them. The devices are independent
    sources: each term adds in power."""
    s = np.asarray(s, dtype=float)
    out = s - sum(shares, np.zeros(len(OFFSETS)))
    if np.any(out < -1e-6 * s):
        raise PnError(f'a device\'s share of an FM chain exceeds the chain ({out} of {s})')
    return np.maximum(out, 0.0) + sum(cycle, np.zeros(len(OFFSETS)))


# The DC point at the amplitude loop's bias in oscillation. At the bare DC
# point the detector sees no swing: its hold sits near 0 V and the loop is
# at full drive (the steering pair switched to the output side, the
# integrator's OTA off). A DC current from each detector follower's gate
# bias net into its gate (ideal sources: no noise, no admittance) lifts the
# gates until the hold sits at its mean in oscillation; the loop's other
# nets follow to their means. The FM chains' .noise and the FM groups' DC
# impedance matrix are taken at that held DC point.
HOLD_I_MAX = 60e-6     # A: the top of the hold's sweep
HOLD_STEPS = 30        # the sweep's steps (2 uA each)
HOLD_TOL = 1e-3        # V: the hold at the DC point within this of its mean in oscillation
HOLD_TRIES = 4         # secant corrections after the sweep, at most
HOLD_NETS_TOL = 0.025  # V: every other loop net within this of its mean in oscillation
MOVED_FRAC = 0.2       # a loop MOS whose drain current the hold moves by over this fraction
MOVED_MIN = 1e-7       # A: and that carries over this at one of the two points


def id_vector(e):
    """ngspice's drain current of a kit MOS instance (its inner BSIM4 device)."""
    return f'@m.{e["name"]}.m{e["model"]}[id]'


def is_res(e):
    return (e['kind'] == 'r'
            or (e['kind'] == 'x' and e['model'].startswith('sky130_fd_pr__res_')))


def find_hold(osc, sources, net, target, nets=(), mos=()):
    """The DC current of the hold's sources (sources: [(from net, to net)],
    each 'dc I' from one net into the other), the same in each, that puts
    net at target at the DC point: a sweep from 0 to HOLD_I_MAX in
    HOLD_STEPS steps, interpolated in its first bracket, then up to
    HOLD_TRIES secant corrections. Returns a namespace: amp (A), lines (the
    sources, netlist), bare and held ({net: V} for net and nets; {name:
    drain current} for mos at 0 and at amp)."""
    names = [f'ihold{i}' for i in range(len(sources))]
    src = '\n'.join(f'{s} {a} {b} dc 0' for s, (a, b) in zip(names, sources))
    keep = [net] + [n for n in sorted(set(nets)) if n not in (net, '0')]
    vecs = ' '.join(f'v({n})' for n in keep)
    ids = ' '.join(id_vector(e) for e in mos)

    def alter(i_amp):
        return [f'alter {s} dc = {i_amp:.9g}' for s in names]

    def point(label, i_amp):
        out = alter(i_amp) + ['op', f'wrdata {osc.tag}_{label}_v.dat {vecs}']
        if ids:
            out.append(f'wrdata {osc.tag}_{label}_id.dat {ids}')
        return out + ['destroy all']

    def read(label):
        v = read_wrdata(os.path.join(osc.work, f'{osc.tag}_{label}_v.dat'), 1)
        volts = {n: float(v[f'v({n})'][0]) for n in keep}
        cur = {}
        if ids:
            d = read_wrdata(os.path.join(osc.work, f'{osc.tag}_{label}_id.dat'), 1)
            cur = {e['name']: float(d[id_vector(e).lower()][0]) for e in mos}
        return volts, cur
    amps = [HOLD_I_MAX * k / HOLD_STEPS for k in range(HOLD_STEPS + 1)]
    save = f'save all {ids}' if ids else 'save all'
    ctl = [save]
    for k, a in enumerate(amps):
        ctl += point(f'holdsw{k}', a)
    run_ngspice(osc.deck('holdsweep', src, '\n'.join(ctl)), osc.work)
    sweep = [read(f'holdsw{k}') for k in range(len(amps))]
    v = [s[0][net] for s in sweep]
    k = next((k for k in range(HOLD_STEPS) if (v[k] - target) * (v[k + 1] - target) <= 0), None)
    if k is None:
        raise PnError(f'{osc.tag}: the hold\'s sources from 0 to {HOLD_I_MAX * 1e6:g} uA move {net} from '
                      f'{v[0]:.4f} to {v[-1]:.4f} V: it never reaches its mean in oscillation, {target:.4f} V')
    slope = (v[k + 1] - v[k]) / (amps[k + 1] - amps[k])
    amp = amps[k] + (target - v[k]) / slope
    for tries in range(HOLD_TRIES + 1):
        run_ngspice(osc.deck('hold', src, '\n'.join([save] + point('hold', amp))), osc.work)
        held = read('hold')
        err = held[0][net] - target
        if abs(err) <= HOLD_TOL:
            break
        if tries == HOLD_TRIES:
            raise PnError(f'{osc.tag}: the hold puts {net} at {held[0][net]:.4f} V, not within '
                          f'{HOLD_TOL * 1e3:g} mV of {target:.4f} V, after {HOLD_TRIES} corrections')
        amp -= err / slope
    lines = '\n'.join(f'{s} {a} {b} dc {amp:.9g}' for s, (a, b) in zip(names, sources))
    return types.SimpleNamespace(amp=amp, lines=lines, bare=sweep[0], held=held)


def detector_hold(osc, els, followers, others):
    """The hold of the DC point at the loop's bias in oscillation (see above):
    its sources from the net at the far end of the loop resistor on each
    follower's gate into the gate, the hold net (the followers' source) at
    its mean in the clean run. Checks that every other net of the loop's
    MOS (not the followers' gates) sits within HOLD_NETS_TOL of its mean.
    Returns find_hold's namespace with net, target, loop_mos (the loop's
    MOS but the moving ones) and worst (net, volts off)."""
    alc = [e for e in els if e['cells'] and e['cells'][0] == 'kumtank_alc']
    sources = []
    for f in followers:
        g = f['nets'][1]
        far = [[n for n in e['nets'][:2] if n != g][0] for e in alc if is_res(e) and g in e['nets'][:2]]
        if len(far) != 1:
            raise PnError(f'follower {f["name"]}: {len(far)} loop resistors on its gate {g}, not one: '
                          f'no bias net to lift it from')
        sources.append((far[0], g))
    holds = sorted({f['nets'][2] for f in followers})
    if len(holds) != 1:
        raise PnError(f'the detector\'s followers have {len(holds)} source nets ({holds}), not one hold')
    net = holds[0]
    moving = {e['name'] for e in followers + others}
    loop_mos = [e for e in alc if e['model'] in MOS_MODELS and e['name'] not in moving]
    gates = {g for _, g in sources}
    nets = sorted({n for e in loop_mos for n in e['nets']} - set(SUPPLY_NETS) - gates)
    target = osc.clean_mean(net)
    h = find_hold(osc, sources, net, target, nets, loop_mos)
    off = {n: h.held[0][n] - osc.clean_mean(n) for n in nets}
    worst = max(off, key=lambda n: abs(off[n]))
    log(f'{osc.tag}: DC point held at the loop\'s bias: {h.amp * 1e6:.3f} uA into each follower gate, '
        f'{net} {h.held[0][net]:.4f} V (mean in oscillation {target:.4f}, bare DC point '
        f'{h.bare[0][net]:.4f}); loop nets against their means (mV): '
        + ', '.join(f'{n} {1e3 * off[n]:+.1f}' for n in nets))
    if abs(off[worst]) > HOLD_NETS_TOL:
        raise PnError(f'{osc.tag}: at the held DC point the loop net {worst} sits {1e3 * off[worst]:+.1f} mV '
                      f'from its mean in oscillation (more than {HOLD_NETS_TOL * 1e3:g} mV)')
    h.net, h.target, h.loop_mos, h.worst = net, target, loop_mos, (worst, off[worst])
    return h


def steered(els, hold):
    """The loop's steered devices: its MOS (not those that move with the
    tank) whose drain current at the held DC point differs from that at the
    bare DC point by over MOVED_FRAC (and exceeds MOVED_MIN at one of them),
    and the loop's resistors whose nets (but a supply) are all drains or
    sources of those MOS. Returns (MOS, resistors)."""
    bare, held = hold.bare[1], hold.held[1]
    mos = [e for e in hold.loop_mos
           if max(abs(bare[e['name']]), abs(held[e['name']])) > MOVED_MIN
           and abs(held[e['name']] - bare[e['name']]) > MOVED_FRAC * max(abs(bare[e['name']]), abs(held[e['name']]))]
    chan = {n for e in mos for n in (e['nets'][0], e['nets'][2])}
    res = [e for e in els if e['cells'] and e['cells'][0] == 'kumtank_alc' and is_res(e)
           and all(n in chan or n in SUPPLY_NETS for n in e['nets'][:2])]
    if not mos:
        raise PnError('the hold moves no loop MOS\'s drain current: no steered devices')
    return mos, res


def ports_of(els, group):
    """The nets of a group of elements that it shares with the rest of the
    circuit (or a supply), and of those the ones on which the group has a
    drain, source or resistor terminal (not only gates)."""
    names = {e['name'] for e in group}
    outside = {n for e in els if e['name'] not in names for n in e.get('nets', [])}
    nets = sorted({n for e in group for n in e['nets']})
    ports = [n for n in nets if n in outside or n in SUPPLY_NETS]
    driven = {n for e in group for n in ((e['nets'][0], e['nets'][2]) if not is_res(e) else e['nets'][:2])}
    return ports, [n for n in ports if n in driven and n not in SUPPLY_NETS]


def port_ki(osc, nets):
    """K_I = df / I (Hz/A) of each net: a DC current into it in a run from
    the saved state, the loop and every other node free (as the FM step
    runs), scaled once so that the net moves about DV_FM."""
    ref = osc.fm_ref
    vdr = ref['v(tp)'] - ref['v(tn)']
    out = {}
    for i, n in enumerate(nets):
        amp = I_FM
        for scaled in (False, True):
            d = osc.restored('ki', [(f'port_{i}', [f'alter ikp{i} dc = {amp:.6g}'])], ['tp', 'tn', n],
                             extra=f'ikp{i} 0 {n} dc 0', trun=osc.fm_trun)[f'port_{i}']
            m = d['time'] >= osc.fm_from
            step = float(np.mean(d[f'v({n})'][m] - np.interp(d['time'][m], ref['time'], ref[f'v({n})'])))
            if scaled or 0.2 * DV_FM <= abs(step) <= 5 * DV_FM or step == 0:
                break
            amp = I_FM * DV_FM / abs(step)
        dfq = freq_shift(d['time'], d['v(tp)'] - d['v(tn)'], ref['time'], vdr, osc.f0, osc.fm_from)
        out[n] = dfq / amp
        log(f'{osc.tag}: K_I of {n}: {amp * 1e6:.3g} uA moved it {1e3 * step:.3f} mV and f '
            f'{dfq / 1e3:.2f} kHz: {out[n] / 1e9:.4g} kHz/uA')
    return out


def held_noise(osc, group, means, ki):
    """.noise of a group of elements copied into a deck of its own: every
    net it shares with the rest of the circuit held by a DC source at its
    mean in oscillation (means), its own nets free (their DC point then the
    group's bias in oscillation); the output sum_p K_I(p) i(p) over the
    held nets (ki, Hz/A; a net not in ki weighs 0), in Hz. Returns ({MOS
    name: S (Hz^2/Hz) at OFFSETS}, S of the whole group, {own net: V at
    its DC point})."""
    held = sorted(means)
    own = sorted({n for e in group for n in e['nets']} - set(held) - {'0'})
    lines = []
    for e in group:
        par = ' '.join(f'{k}={v}' for k, v in e['params'].items())
        # the element's own name (a subcircuit instance's, x...), so that
        # ngspice names its noise vectors as in the macro
        lines.append(f'{e["name"]} {" ".join(e["nets"])} {e["model"]} {par}')
    prev = '0'
    for k, n in enumerate(held):
        lines.append(f'vhp{k} {n} 0 dc {means[n]:.9g}')
        if ki.get(n):
            lines.append(f'hhp{k} ohp{k} {prev} vhp{k} {ki[n]:.9g}')
            prev = f'ohp{k}'
    if prev == '0':
        raise PnError('held noise: no held net with a weight')
    lines += ['vfmin fmin 0 dc 0 ac 1', 'rfmin fmin 0 1k']
    mos = [e for e in group if not is_res(e)]
    vecs = ' '.join(['onoise_spectrum'] + [noise_vector(e) for e in mos])
    f_op, f_n = f'{osc.tag}_held_op.dat', f'{osc.tag}_held_noise.dat'
    ctl = ['op', f'wrdata {f_op} ' + ' '.join(f'v({n})' for n in own),
           f'noise v({prev}) vfmin dec 1 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1', 'setplot previous',
           f'wrdata {f_n} {vecs}']
    p = write_deck(os.path.join(osc.work, f'{osc.tag}_held.sp'),
                   f'pn ESTIMATE: a group held at its bias in oscillation ({osc.tag})',
                   f'{osc.head}\n' + '\n'.join(lines), '\n'.join(ctl))
    run_ngspice(p, osc.work)
    op = read_wrdata(os.path.join(osc.work, f_op), 1)
    d = read_wrdata(os.path.join(osc.work, f_n), len(OFFSETS))
    return ({e['name']: noise_at_offsets(d, noise_vector(e), f_n) for e in mos},
            noise_at_offsets(d, 'onoise_spectrum', f_n), {n: float(op[f'v({n})'][0]) for n in own})


TAIL_VDS_MIN = 0.3   # V: the rival's tail kept in saturation over the cycle (R7)
I_FM = 2e-6      # DC current step into a node that does not hold an .ic step

# The FM budget (design review R29): every FM group but the bench's vtune
# driver, together, at least BUDGET_DB under the core and tank at each of
# BUDGET_OFFSETS; the five parts that carry those groups share that budget
# equally, each a fifth of it (7 dB under the budget). A group that belongs to
# no part is an error, so a new bias node cannot go unbudgeted.
BUDGET_DB = 6.0
BUDGET_OFFSETS = (1e5, 1e6)
DRIVER_GROUP = 'vtune'
BUDGET_PARTS = ('amplitude loop', 'core bias gates', 'varactor gates', 'varactor well', 'band x')
REST = 'all but the vtune driver'


def budget_part(label):
    """The budget part of an FM group of Kumtank (None for the bench's vtune driver)."""
    if label == DRIVER_GROUP:
        return None
    for part in BUDGET_PARTS:
        if label == part or label.startswith(part + ' '):
            return part
    raise PnError(f'FM group {label!r} belongs to no part of the FM budget')


def fm_budget(core_tank, parts, rest):
    """core_tank, rest and each parts[part]: {offset: L} (linear, dBc/Hz as a
    ratio). Returns (budget, share, rows): budget = core and tank less
    BUDGET_DB, share = budget / len(BUDGET_PARTS), and rows (name, L, over)
    with over[offset] True where a part is above its share, and a last row,
    REST, against the whole budget."""
    missing = [p for p in BUDGET_PARTS if p not in parts]
    if missing:
        raise PnError(f'FM budget: no figure for part(s) {", ".join(missing)}')
    budget = {df: core_tank[df] * 10 ** (-BUDGET_DB / 10) for df in BUDGET_OFFSETS}
    share = {df: budget[df] / len(BUDGET_PARTS) for df in BUDGET_OFFSETS}
    rows = [(p, parts[p], {df: parts[p][df] > share[df] for df in BUDGET_OFFSETS})
            for p in BUDGET_PARTS]
    rows.append((REST, rest, {df: rest[df] > budget[df] for df in BUDGET_OFFSETS}))
    return budget, share, rows


def fm_group_gains(osc, groups, refs=None):
    """K per node (Hz/V) from one step run per group (all its nodes stepped
    together; each node's K = K_group / n, equal by symmetry).

    A slow node is stepped through .ic and holds the step for the run. A node
    whose bias settles within the run (a gate biased through a few kohm)
    does not: it is stepped instead by a DC current into it (I_FM, scaled
    once so that the node moves about DV_FM), which shifts it by I R and
    holds. Either way K = df / (the node's held step), measured."""
    ref = osc.fm_ref
    refs = refs or {}
    vdr = ref['v(tp)'] - ref['v(tn)']
    tfrom, trun = osc.fm_from, osc.fm_trun

    def v(d, n):
        # a node read against its reference (refs), else against ground
        return d[f'v({n})'] - d[f'v({refs[n]})'] if n in refs else d[f'v({n})']

    def held(d, nodes):
        m = d['time'] >= tfrom
        return float(np.mean([np.mean(v(d, n)[m] - np.interp(d['time'][m], ref['time'], v(ref, n)))
                              for n in nodes]))

    def current_step(i, nodes, amp):
        src = '\n'.join(f'ifm{i}_{j} 0 {n} dc 0' for j, n in enumerate(nodes))
        pre = [f'alter ifm{i}_{j} dc = {amp:.6g}' for j in range(len(nodes))]
        save = ['tp', 'tn'] + nodes + [refs[n] for n in nodes if n in refs]
        return osc.restored(f'fmi{i}', [(f'fmi_{i}', pre)], save, extra=src, trun=trun)[f'fmi_{i}']

    gains, report = {}, []
    for i, (label, nodes, how, val) in enumerate(groups):
        save = ['tp', 'tn'] + nodes + [refs[n] for n in nodes if n in refs]
        amp = None
        if how == '.ic':
            d = osc.restored(f'fm{i}', [(f'fm_{i}', [])], save,
                             offset={n: val for n in nodes}, trun=trun)[f'fm_{i}']
            want, step, via = DV_FM, held(d, nodes), '.ic'
            if abs(step) < 0.5 * want:
                # a fast node, or one that a loop pulls back (the amplitude
                # loop's integrator held 1.1 of 5 mV): a DC current step
                # instead, whose z_closed / z_open then counts the loop
                amp = I_FM
                d = current_step(i, nodes, amp)
                step = held(d, nodes)
                if 0 < abs(step) < 0.2 * DV_FM or abs(step) > 5 * DV_FM:
                    amp = I_FM * DV_FM / abs(step)
                    d = current_step(i, nodes, amp)
                    step = held(d, nodes)
                want, via = 0.2 * DV_FM, 'a DC current step'
        else:
            # a bench source (vtune): the source and its node stepped together,
            # the node through .ic, so the step is held at the varactors'
            # node from the start, not delayed by the pole of the driver and
            # the node's filter MIM (design review R29)
            d = osc.restored(f'fm{i}', [(f'fm_{i}', [how.format(v=val)])], save,
                             offset={n: DV_FM for n in nodes}, trun=trun)[f'fm_{i}']
            want, step, via = 1e-4, held(d, nodes), 'the bench source and .ic on its node'
        if abs(step) < 0.2 * want:
            raise PnError(f'{osc.tag}: FM group {label} did not hold its step ({1e3 * step:.3f} mV)')
        dfq = freq_shift(d['time'], d['v(tp)'] - d['v(tn)'], ref['time'], vdr, osc.f0, tfrom)
        k = dfq / step / len(nodes)
        for n in nodes:
            gains[n] = k
        report.append((label, len(nodes), step, k, amp))
        log(f'{osc.tag}: FM {label}: {len(nodes)} node(s), step {1e3 * step:.2f} mV held '
            f'(through {via}), K = {k / 1e6:.3f} MHz/V per node')
    return gains, report


def open_impedance(osc, groups, rep, refs=None, extra=''):
    """The DC impedance matrix of the current-stepped FM groups at the DC
    point (no oscillation; extra holds it at the amplitude loop's bias in
    oscillation, detector_hold, where the loop does not answer since the
    detector's level is held), from operating points without and with the
    step run's current into every node of one group at a time. Returns (labels,
    Z) with Z[g][h] = the mean move of group g's nodes per ampere put into
    each node of group h (ohm).

    Why (docs/blocks/pn.md, closed-loop nodes): the currents that reach the
    groups' nodes, i, give the voltages .noise reads at the DC point,
    v = Z i; in oscillation each moves the frequency by K_I = df / I (the
    step run's, the loop and every other node free). So
    df = K_I . Z^-1 v: the effective gains are w = Z^-T K_I. On one node
    this is K z_closed / z_open (z_closed = step / I): inside the loop the
    node holds less than at the DC point. Off the diagonal, it keeps a
    node's noise from being counted again on the nodes it reaches (the
    threshold vgbh reaches the reference vr through its follower, and vr
    the integrator vre through rx)."""
    stepped = [(label, nodes, amp) for (label, nodes, _, _), (_, _, _, _, amp)
               in zip(groups, rep) if amp is not None]
    if not stepped:
        return [], np.zeros((0, 0))
    src = [f'izo{i}_{j} 0 {n} dc 0' for i, (_, nodes, _) in enumerate(stepped)
           for j, n in enumerate(nodes)]
    refs = refs or {}
    allnodes = sorted({n for _, nodes, _ in stepped for n in nodes}
                      | {refs[n] for _, nodes, _ in stepped for n in nodes if n in refs})

    def v(d, n):
        return d[f'v({n})'][0] - (d[f'v({refs[n]})'][0] if n in refs else 0.0)
    vecs = ' '.join(f'v({n})' for n in allnodes)
    ctl = ['op', f'wrdata {osc.tag}_zo_base.dat {vecs}', 'destroy all']
    for i, (_, nodes, amp) in enumerate(stepped):
        ctl += [f'alter izo{i}_{j} dc = {amp:.9g}' for j in range(len(nodes))]
        ctl += ['op', f'wrdata {osc.tag}_zo_{i}.dat {vecs}', 'destroy all']
        ctl += [f'alter izo{i}_{j} dc = 0' for j in range(len(nodes))]
    p = osc.deck('zopen', '\n'.join(src) + '\n' + extra, '\n'.join(ctl))
    run_ngspice(p, osc.work)
    base = read_wrdata(os.path.join(osc.work, f'{osc.tag}_zo_base.dat'), 1)
    z = np.zeros((len(stepped), len(stepped)))
    for h, (label_h, nodes_h, amp) in enumerate(stepped):
        d = read_wrdata(os.path.join(osc.work, f'{osc.tag}_zo_{h}.dat'), 1)
        for g, (_, nodes_g, _) in enumerate(stepped):
            z[g, h] = float(np.mean([v(d, n) - v(base, n)
                                     for n in nodes_g])) / amp
        if not z[h, h] > 0:
            raise PnError(f'{osc.tag}: FM group {label_h}: a current into it at the DC point '
                          f'moved it by {1e3 * z[h, h] * amp:.4g} mV (no positive impedance)')
    return [label for label, _, _ in stepped], z


def effective_gains(k_i, z):
    """w = Z^-T K_I (see open_impedance); fails on a singular Z."""
    if np.linalg.cond(z) > 1e12:
        raise PnError(f'the FM groups\' impedance matrix at the DC point is singular '
                      f'(condition {np.linalg.cond(z):.3g})')
    return np.linalg.solve(z.T, np.asarray(k_i, dtype=float))


def estimate(work, tag, head, body_path, subs, temp, vdd, tail=False):
    body = open(body_path).read()
    els = oriented(flatten(top_lines(body), subs))
    circuit = BENCH + f'.include {body_path}\n'
    osc = Osc(work, tag, circuit, head=head, tsettle=40e-9, trun=TRUN, twin=TWIN,
              tmax=4e-12, temp=temp)
    osc.settle(f'.ic v(tp)={{vdd/2+0.025}} v(tn)={{vdd/2-0.025}}')
    f0, w0 = osc.f0, 2 * math.pi * osc.f0
    kt4 = 4 * KB * (temp + 273.15)

    mos = core_mos(els, tail)
    tank = series_rl(els, 'kumtank_ltank')
    if len(tank) != 1:
        raise PnError(f'expected one tank inductor, found {len(tank)}')
    _, l_tank, r_tank, tank_nets = tank[0]
    lsrc = series_rl(els, 'kumtank_lsrc')

    # injection nodes: tp (tn by symmetry) and the pairs' non-supply source nets
    src_nets = sorted(tail_nodes(els))
    nodes = ['tp'] + src_nets
    c_tank = 2 / (w0 * w0 * l_tank)          # single-ended tank node C
    q = {'tp': KICK_FRAC * c_tank * osc.node_vpk['tp']}
    # the same charge into every node (1% of the tank's C Vpk): the source
    # nodes' own C Vpk is ~25x smaller and their phase shift would sink into
    # the numerical floor (~0.03 mrad); their kick is ~30 mV on ~0.1 V swing
    for n in src_nets:
        q[n] = q['tp']
    groups, refs = fm_groups(els, tail)
    fm_nodes = sorted({n for _, ns, _, _ in groups for n in ns} | set(refs.values()))
    mos_nets = sorted({n for e in mos for n in e['nets']} - {'0'})
    followers, others = ([], []) if tail else loop_moving(els)
    moving = followers + others
    moving_nets = sorted({n for e in moving for n in e['nets']} - {'0'})
    # the clean run also saves every net of the amplitude loop (their means
    # in oscillation: the held DC point and the steered devices' bias)
    loop_nets = sorted({n for e in els if e['cells'] and e['cells'][0] == 'kumtank_alc'
                        for n in e.get('nets', [])} | set(SUPPLY_NETS) - {'0'})
    osc.isf(nodes, q, half=set(src_nets), save=sorted(set(mos_nets + fm_nodes + moving_nets)),
            clean_save=[] if tail else loop_nets)
    partner = {'tn': ('tp', NPH // 2)}
    hold, steer = None, ([], [])
    if followers:
        hold = detector_hold(osc, els, followers, others)
        steer = steered(els, hold)
        log(f'{osc.tag}: steered devices (drain current, bare DC point -> held, uA): ' +
            ', '.join(f'{e["name"]} {1e6 * hold.bare[1][e["name"]]:.2f} -> {1e6 * hold.held[1][e["name"]]:.2f}'
                      for e in steer[0]) + '; resistors: ' + ', '.join(e['name'] for e in steer[1]))

    # device noise along the cycle
    devs, biases = [], {}
    for e in mos:
        par = {k: v for k, v in e['params'].items()}
        devs.append((e['name'], e['model'], par))
        biases[e['name']] = tuple(osc.at_phases(n) for n in e['nets'])
    dn = mos_noise(work, tag, head, devs, biases)

    sources = []
    for e in mos:
        d, g, s, b = e['nets']
        h = osc.h_of(d, partner) - osc.h_of(s, partner)
        sw, sf = dn[e['name']]
        sources.append((e['name'], h, sw, sf))
    # tank loss: series R as its equivalent current across the tank at f0,
    # 4kT R / (R^2 + (w0 L)^2)
    a, b = tank_nets
    s_t = kt4 * r_tank / (r_tank ** 2 + (w0 * l_tank) ** 2)
    sources.append(('tank series R (as 4kT R/|R+jw0L|^2 across the tank)',
                    osc.h_of(a, partner) - osc.h_of(b, partner), np.full(NPH, s_t), {}))
    # source inductors' series R: equivalent current at 2 f0 (the source
    # nodes' ISF is mostly at 2 f0); its slow part acts as supply pushing
    # (below -150 dBc/Hz at 1 MHz for 6 ohm), left out
    for pre, l, r, (a, b) in lsrc:
        s_s = kt4 * r / (r * r + (2 * w0 * l) ** 2)
        sources.append((f'{pre} series R (as 4kT R/|R+j2w0L|^2)',
                        osc.h_of(a, partner) - osc.h_of(b, partner), np.full(NPH, s_s), {}))

    # the amplitude loop's devices whose bias moves with the tank (the
    # detector followers and the hold's sink): their noise along the cycle,
    # and the ISF of their channel nodes from charge kicks (each node's kick
    # moves it by about KICK_V_LOOP on its MIM; the followers charge the hold
    # at both tank peaks, so the nodes repeat every half period)
    loop_nodes = sorted({n for e in moving for n in (e['nets'][0], e['nets'][2])} - set(SUPPLY_NETS))
    dn_loop, h_loop = {}, {}
    if moving:
        dn_loop = mos_noise(work, tag + '_loop', head,
                            [(e['name'], e['model'], dict(e['params'])) for e in moving],
                            {e['name']: tuple(osc.at_phases(n) for n in e['nets']) for e in moving})
        h_loop, loop_spread = osc.node_isf('loopisf', loop_nodes,
                                           {n: KICK_V_LOOP * mim_c(els, n) for n in loop_nodes},
                                           half=set(loop_nodes))
        for n in loop_nodes:
            log(f'{osc.tag}: ISF of {n} from kicks: mean {np.mean(h_loop[n]):.4g} rad/C '
                f'({np.mean(h_loop[n]) / (2 * math.pi) * 1e-9:.4g} kHz/uA), '
                f'from {np.min(h_loop[n]):.4g} to {np.max(h_loop[n]):.4g}; window spread {100 * loop_spread:.2f}%')

    # FM from slow nodes: the step runs' length, window and clean reference
    if tail:
        osc.fm_trun, osc.fm_from, osc.fm_ref = TRUN, TAIL_FM_FROM, osc.clean
    else:
        osc.fm_trun, osc.fm_from = TRUN_FM, FM_FROM
        osc.fm_ref = osc.restored('fmclean', [('fm_clean', [])], sorted(set(['tp', 'tn'] + fm_nodes + loop_nets)),
                                  trun=TRUN_FM)['fm_clean']
    gains, fm_rep = fm_group_gains(osc, groups, refs)
    # current-stepped groups: effective gains through their DC impedance
    # matrix at the DC point, w = Z^-T K_I (open_impedance)
    hold_lines = hold.lines if hold is not None else ''
    z_labels, z = open_impedance(osc, groups, fm_rep, refs, extra=hold_lines)
    by_label = {label: (nodes, step, k, amp) for (label, nodes, _, _), (_, _, step, k, amp)
                in zip(groups, fm_rep)}
    # K_I = df / I, I put into each node of the group: K (a node's share of
    # df per volt held) times the group's n nodes times the held step per ampere
    k_i = [by_label[lb][2] * len(by_label[lb][0]) * by_label[lb][1] / by_label[lb][3]
           for lb in z_labels]
    w = effective_gains(k_i, z) if z_labels else []
    zrep = {}
    for g, lb in enumerate(z_labels):
        nodes, step, k, amp = by_label[lb]
        # the group's gain w acts on the mean of its nodes: w / n a node
        for m in nodes:
            gains[m] = w[g] / len(nodes)
        zrep[lb] = (step / amp, z[g, g], w[g] / len(nodes))
        log(f'{osc.tag}: FM {lb}: z_closed {step / amp:.4g} ohm, z_open {z[g, g]:.4g} ohm at the '
            f'DC point; K {k / 1e6:.4g}, effective {w[g] / len(nodes) / 1e6:.4g} MHz/V a node')
    if z_labels:
        log(f'{osc.tag}: FM groups\' DC impedance matrix (ohm; row = moved, column = fed), '
            f'{", ".join(z_labels)}:\n' + '\n'.join(' '.join(f'{x:11.4g}' for x in row) for row in z))
    zrep = [zrep.get(label) for label, _, _, _ in groups]
    # the FM budget's parts, each summed coherently (its own VCVS chain), and
    # every group but the bench's vtune driver together (Kumtank only)
    subsets = {}
    if not tail:
        for label, nodes_g, _, _ in groups:
            part = budget_part(label)
            if part is not None:
                subsets.setdefault(part, []).extend(nodes_g)
                subsets.setdefault(REST, []).extend(nodes_g)
    fm_s = osc.fm_noise(gains, 'vtun', extra=hold_lines, subsets=subsets, refs=refs,
                        devices={e['name']: noise_vector(e) for e in moving + steer[0]})
    # the moving devices, each its own source, counted along the cycle: their
    # .noise at the cycle's bias points under the ISF of their drain and
    # source nodes from the kicks. Their shares at the DC point, which the
    # FM chains carry, are taken out of every chain. Printed beside: the
    # DC point's share, and the cycle's noise under the step runs' closed-
    # loop K_I (2 pi K_I rad/C, flat), a second route to the same weight.
    ki_node = {by_label[lb][0][0]: kk for lb, kk in zip(z_labels, k_i) if len(by_label[lb][0]) == 1}
    # the steered devices, a second route: their .noise with the nets that
    # they share with the rest held at their means in oscillation, each
    # net's short-circuit current under its own closed-loop K_I (from the
    # FM step runs where the net is a one-node current-stepped group, else
    # from a current step of its own; a net that the group reaches only by
    # gates weighs 0, as do the supplies); beside it, their shares of the
    # FM chain as the estimate counts them
    steer_rep = None
    if steer[0]:
        group = steer[0] + steer[1]
        ports, driven = ports_of(els, group)
        ki = {n: ki_node[n] for n in ports if n in ki_node}
        ki.update(port_ki(osc, [n for n in driven if n not in ki]))
        means = {n: osc.clean_mean(n) for n in ports if n != '0'}
        held_s, held_tot, own = held_noise(osc, group, means, ki)
        log(f'{osc.tag}: steered devices held: nets held at their means ' +
            ', '.join(f'{n} {means[n]:.4f} V (K_I {ki.get(n, 0) / 1e9:.4g} kHz/uA)' for n in sorted(means))
            + '; own nets at the DC point against their means (mV): ' +
            ', '.join(f'{n} {1e3 * (own[n] - osc.clean_mean(n)):+.1f}' for n in sorted(own)))
        steer_rep = ({e['name']: (held_s[e['name']], osc.fm_dev_sv[e['name']]) for e in steer[0]}, held_tot)

    def h_node(n, how):
        if n in SUPPLY_NETS:
            return np.zeros(NPH)
        if how == 'kick':
            return h_loop[n]
        if n not in ki_node:
            raise PnError(f'{n}: no closed-loop K_I (not a one-node FM group stepped by a current)')
        return np.full(NPH, 2 * math.pi * ki_node[n])
    loop_dev, cyc_s = [], []
    for e in moving:
        d, _, s_, _ = e['nets']
        sw, sf = dn_loop[e['name']]
        kick = moving_term(h_node(d, 'kick'), h_node(s_, 'kick'), sw, sf)
        by_ki = moving_term(h_node(d, 'ki'), h_node(s_, 'ki'), sw, sf)
        dcp = {df: osc.fm_dev_sv[e['name']][j] / (2 * df * df) for j, df in enumerate(OFFSETS)}
        cyc_s.append(np.array([kick[df] * 2 * df * df for df in OFFSETS]))
        # counted: the term that goes into the FM chains below, read back
        counted = {df: cyc_s[-1][j] / (2 * df * df) for j, df in enumerate(OFFSETS)}
        loop_dev.append((e['name'], e in followers, kick, by_ki, dcp, counted))
    names = [e['name'] for e in moving]
    if moving:
        part = budget_part(f'amplitude loop {names[0]}')
        fm_s = recount(fm_s, [osc.fm_dev_sv[n] for n in names], cyc_s)
        for p in osc.fm_subset_sv:
            osc.fm_subset_sv[p] = recount(osc.fm_subset_sv[p], [osc.fm_dev_subset[p][n] for n in names],
                                          cyc_s if p in (part, REST) else ())
        for n in osc.fm_node_sv:
            osc.fm_node_sv[n] = recount(osc.fm_node_sv[n], [osc.fm_dev_node[n][m] for m in names])
    tot, per = total(sources, fm_s, f0)
    budget = None
    if not tail:
        def as_l(sv):
            return {df: sv[j] / (2 * df * df) for j, df in enumerate(OFFSETS)}
        core_tank = {df: sum(v[df] for k, v in per.items() if k != 'FM (slow bias nodes)')
                     for df in OFFSETS}
        parts = {p: as_l(osc.fm_subset_sv[p]) for p in BUDGET_PARTS if p in osc.fm_subset_sv}
        budget = (core_tank,) + fm_budget(core_tank, parts, as_l(osc.fm_subset_sv[REST]))
    # FM breakdown by group, K^2 S_v per node summed (correlation ignored;
    # the total above keeps it)
    fm_break = {}
    for label, nodes_g, _, _ in groups:
        fm_break[label] = [sum(gains[n] ** 2 * osc.fm_node_sv[n][j] for n in nodes_g) / (2 * df * df)
                           for j, df in enumerate(OFFSETS)]

    # core current: cycle average through the source inductors (sp side)
    i_core = None
    for pre, l, r, nets in lsrc:
        if 'vdd' in nets:
            i_core = abs(osc.cycle_avg(f'i(l.{pre}.l1)'))
    i_supply = abs(osc.cycle_avg('i(lsp)'))
    vds_min = None
    if tail:
        # the tail device: an nfet from a pair's source node to the supply
        tn_ = tail_nodes(els)
        tails = [e for e in mos if e['nets'][0] in tn_ and e['nets'][2] in SUPPLY_NETS]
        if not tails:
            raise PnError('tail rival: no tail device found (nfet from the pair sources to vss)')
        vds_min = min(float(np.min(osc.clean[f'v({e["nets"][0]})'] - (
            osc.clean[f'v({e["nets"][2]})'] if e['nets'][2] != '0' else 0.0))) for e in tails)
    return {'f0': f0, 'vpk': osc.clean_vpk, 'tot': tot, 'per': per, 'i_core': i_core,
            'i_supply': i_supply,
            'vdd': vdd, 'fm': fm_rep, 'fm_z': zrep, 'fm_break': fm_break, 'spread': osc.isf_spread, 'h': osc.h,
            'vds_min': vds_min, 'state_v': len(osc.state_v), 'state_l': len(osc.state_l),
            'pm': osc.pm_worst, 'budget': budget, 'loop_dev': loop_dev, 'hold': hold,
            'steer': steer_rep}


def signoff_run():
    header = need_file(os.environ.get('SIGNOFF_HEADER'), 'SIGNOFF_HEADER file')
    netlist = need_file(os.environ.get('SIGNOFF_NETLIST'), 'SIGNOFF_NETLIST file')
    work = os.environ.get('SIGNOFF_DIR')
    if not work:
        raise PnError('SIGNOFF_DIR not set')
    os.makedirs(work, exist_ok=True)
    temp = env_float('SIGNOFF_TEMP')
    vdd = env_float('SIGNOFF_VDD')
    corner = os.environ.get('SIGNOFF_CORNER', '?')
    # copy the bodies (the macro's wiring; the blocks come from the netlist)
    # so that an edit during the run cannot mix versions
    import shutil
    snap = os.path.join(work, 'bodies')
    shutil.rmtree(snap, ignore_errors=True)
    os.makedirs(snap)
    for b in (BODY, TAIL_BODY):
        if os.path.exists(os.path.join(ROOT, b)):
            shutil.copy(os.path.join(ROOT, b), snap)
    body_path = need_file(os.path.join(snap, os.path.basename(BODY)), 'Kumtank body')
    head = f'.include {header}\n.include {netlist}\n'
    subs, used = load_cells(netlist, open(body_path).read())
    print(f'* pn simulates {BODY} with these subcircuits, all from $SIGNOFF_NETLIST '
          f'({netlist}): {", ".join(used)}')
    print(f'* pn at {corner}: every figure below is an ESTIMATE (ISF from charge kicks '
          f'+ .noise densities along the cycle; on the netlists named above)')
    r = estimate(work, 'kumtank', head, body_path, subs, temp, vdd)
    report(r, 'Kumtank')
    tail_path = os.path.join(snap, os.path.basename(TAIL_BODY))
    rt = None
    if os.path.exists(tail_path):
        tsubs, tused = load_cells(netlist, open(tail_path).read())
        thead = head
        print(f'* pn simulates {TAIL_BODY} with these subcircuits, all from $SIGNOFF_NETLIST: '
              f'{", ".join(tused)}')
        rt = estimate(work, 'tail', thead, tail_path, tsubs, temp, vdd, tail=True)
        if rt['i_core'] is None:
            # no source inductor to read: the core current is the supply
            # current less what the shared buffer and bias draw in Kumtank
            rt['i_core'] = rt['i_supply'] - (r['i_supply'] - r['i_core'])
        report(rt, 'tail rival')
    tags = ('100khz', '1mhz', '10mhz')
    for df, t in zip(OFFSETS, tags):
        print(f'pn_{t}_dbc = {db(r["tot"][df]):.2f}')
    # the FM budget's two totals (design review R29): the core and tank, and
    # every FM group but the bench's vtune driver together
    core_tank, _, _, rows = r['budget']
    for df, t in zip(OFFSETS, tags):
        if df in BUDGET_OFFSETS:
            print(f'core_tank_{t}_dbc = {db(core_tank[df]):.2f}')
            print(f'fm_rest_{t}_dbc = {db(rows[-1][1][df]):.2f}')
    # the detector followers (each its own source, added in power): their
    # term along the cycle weighted by the kicks' ISF, at the DC point as
    # the FM chains carry it, and as the estimate counts it
    fol = [x for x in r['loop_dev'] if x[1]]
    if not fol:
        raise PnError('no detector follower: followers_* not printed')

    def fsum(i):
        return db(sum(x[i][1e6] for x in fol))
    print(f'followers_cycle_1mhz_dbc = {fsum(2):.2f}')
    print(f'followers_cycle_ki_1mhz_dbc = {fsum(3):.2f}')
    print(f'followers_dcpoint_1mhz_dbc = {fsum(4):.2f}')
    print(f'followers_counted_1mhz_dbc = {fsum(5):.2f}')
    print(f'followers_agree_db = {fsum(5) - fsum(2):.2f}')
    # the steered devices (the loop's MOS whose current the detector's hold
    # moves): their term held at the loop's bias in oscillation under the
    # closed-loop K_I of the nets they share, and as the estimate counts them
    if r['steer'] is None:
        raise PnError('no steered devices: steered_* not printed')
    per, held_tot = r['steer']
    j = OFFSETS.index(1e6)
    held = db(sum(s[0][j] for s in per.values()) / 2e12)
    counted = db(sum(s[1][j] for s in per.values()) / 2e12)
    print(f'steered_held_1mhz_dbc = {held:.2f}')
    print(f'steered_counted_1mhz_dbc = {counted:.2f}')
    print(f'steered_agree_db = {counted - held:.2f}')
    p_core = r['i_core'] * vdd
    fom = db(r['tot'][1e6]) - 20 * math.log10(r['f0'] / 1e6) + 10 * math.log10(p_core / 1e-3)
    print(f'fom_dbc = {fom:.2f}')
    print(f'swing_vpk = {r["vpk"]:.4f}')
    print(f'i_core_ma = {1e3 * r["i_core"]:.4f}')
    print(f'f0_ghz = {r["f0"] / 1e9:.5f}')
    # +q and -q kicks at two phases, at the end of the 20 ns runs (R18)
    print(f'isf_pm_agree_pct = {100 * r["pm"]:.3f}')
    if rt is not None:
        print(f'tail_gain_db = {db(rt["tot"][1e6]) - db(r["tot"][1e6]):.2f}')
        print(f'tail_swing_vpk = {rt["vpk"]:.4f}')
        print(f'tail_i_core_ma = {1e3 * rt["i_core"]:.4f}')
        print(f'tail_vds_min_v = {rt["vds_min"]:.4f}')
        if rt['vds_min'] < TAIL_VDS_MIN:
            print(f'* tail rival: its tail\'s Vds falls to {rt["vds_min"]:.3f} V over the cycle, under '
                  f'the {TAIL_VDS_MIN} V that design review R7 asks: the tail leaves saturation here, '
                  f'and tail_gain_db compares with a rival whose tail is not a current source over '
                  f'the whole cycle')
    else:
        print('* tail rival: cells/kumtank_tail_body.inc not found; tail_gain_db, '
              'tail_swing_vpk, tail_i_core_ma, tail_vds_min_v not printed')
    print('* ESTIMATE notes: FOM uses the core power (vdd x cycle-average core current); '
          'left out: buffer, varactor and band-switch channel noise, source-inductor R '
          'at low frequency (supply pushing), bench supply noise, and the near-carrier '
          '(ISF) part of the noise on core bias gate nodes (counted only as FM)')
    return 0


def report(r, name):
    core = f'{1e3 * r["i_core"]:.3f}' if r['i_core'] is not None else '(below)'
    print(f'* {name} ESTIMATE: f0 {r["f0"] / 1e9:.4f} GHz, swing {r["vpk"]:.3f} V pk diff, '
          f'core {core} mA, supply {1e3 * r["i_supply"]:.3f} mA; state {r["state_v"]} nodes + {r["state_l"]} '
          f'inductor currents; ISF window spread {100 * r["spread"]:.2f}%')
    for label, per in sorted(r['per'].items(), key=lambda kv: -kv[1][1e6]):
        print(f'*   {name} ESTIMATE contribution {label}: ' +
              ', '.join(f'{db(per[df]) if per[df] > 0 else -999:.1f}' for df in OFFSETS)
              + ' dBc/Hz at 100k/1M/10M')
    for (label, n, step, k, amp), zz in zip(r['fm'], r['fm_z']):
        b = r['fm_break'][label]
        zs = ''
        if zz is not None:
            zs = (f', z_closed/z_open {zz[0]:.4g}/{zz[1]:.4g} ohm, effective K '
                  f'{zz[2] / 1e6:.3f} MHz/V')
        print(f'*   {name} FM group {label}: {n} node(s), K {k / 1e6:.3f} MHz/V per node '
              f'(step {1e3 * step:.2f} mV{zs}); K^2 Sv/(2 df^2) ESTIMATE ' +
              ', '.join(f'{db(x) if x > 0 else -999:.1f}' for x in b) + ' dBc/Hz at 100k/1M/10M')
    for dev, fol, kick, by_ki, dcp, counted in r.get('loop_dev', []):
        def figs(x):
            return ', '.join(f'{db(x[df]) if x[df] > 0 else -999:.1f}' for df in OFFSETS)
        print(f'*   {name} amplitude loop {dev} ({"detector follower" if fol else "on the hold"}), '
              f'dBc/Hz at 100k/1M/10M ESTIMATE: along the cycle (ISF from kicks) {figs(kick)}; '
              f'along the cycle (closed-loop K_I) {figs(by_ki)}; at the DC point (FM chain) {figs(dcp)}; '
              f'counted {figs(counted)}')
    if r.get('hold') is not None:
        h = r['hold']
        print(f'*   {name} DC point of the FM chains: the detector\'s followers\' gates lifted by '
              f'{1e6 * h.amp:.3f} uA each (ideal DC sources from their bias net), so that {h.net} sits at '
              f'{h.held[0][h.net]:.4f} V, its mean in oscillation {h.target:.4f} V (bare DC point '
              f'{h.bare[0][h.net]:.4f} V); the loop\'s other nets within {1e3 * abs(h.worst[1]):.1f} mV '
              f'of their means (worst {h.worst[0]})')
    if r.get('steer') is not None:
        per, held_tot = r['steer']

        def figs(s):
            return ', '.join(f'{db(x / (2 * df * df)) if x > 0 else -999:.1f}' for x, df in zip(s, OFFSETS))
        print(f'*   {name} steered devices held at their bias in oscillation, the whole group (resistors '
              f'too), dBc/Hz at 100k/1M/10M ESTIMATE: {figs(held_tot)}')
        for dev, (hs, cs) in sorted(per.items(), key=lambda kv: -kv[1][0][1]):
            print(f'*   {name} steered {dev}, dBc/Hz at 100k/1M/10M ESTIMATE: held {figs(hs)}; '
                  f'counted {figs(cs)}')
    if r.get('budget'):
        print_budget(r['budget'], name)


def offset_name(df):
    return f'{df / 1e6:g} MHz' if df >= 1e6 else f'{df / 1e3:g} kHz'


def print_budget(budget, name):
    """The FM budget's table (design review R29): each part against its share
    and the rest against the budget, at 100 kHz and 1 MHz, OVER where above."""
    core_tank, whole, share, rows = budget
    offs = ' / '.join(offset_name(df) for df in BUDGET_OFFSETS)

    def figs(x):
        return ' / '.join(f'{db(x[df]):.1f}' for df in BUDGET_OFFSETS)
    print(f'*   {name} FM budget ESTIMATE at {offs} (dBc/Hz): core and tank {figs(core_tank)}; '
          f'every FM group but the bench\'s vtune driver together at most {figs(whole)} '
          f'({BUDGET_DB:g} dB under); each of the {len(BUDGET_PARTS)} parts at most {figs(share)}')
    for label, l, over in rows:
        against = whole if label == REST else share
        marks = ', '.join(f'{"OVER" if over[df] else "under"} at {offset_name(df)} '
                          f'({db(l[df]) - db(against[df]):+.1f} dB)' for df in BUDGET_OFFSETS)
        print(f'*   {name} FM budget {label}: {figs(l)} dBc/Hz; {marks}')
