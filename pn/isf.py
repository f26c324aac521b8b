"""The phase-noise ESTIMATE's method (the library of the command bench "pn";
its entry point is pn/pn.py, its Kumtank-specific part pn/kumtank_pn.py).

ngspice has no periodic noise analysis, so this is an estimate from an
impulse sensitivity function (ISF) and .noise densities along the cycle:

  1. Settle the oscillator (40 ns from its DC point) and save its state at a
     rising zero crossing of v(tp)-v(tn): every node voltage (inner nodes
     included) and every inductor current.
  2. From that state (.ic + uic, inductor currents by alter @l..[ic]) run one
     clean transient and one transient per kick, each 20 ns: a Gaussian
     current pulse (sigma 3 ps) of about 1% of C*Vpk into node n at phase
     k/16.  h_n(k) = dphi/dq (rad/C) from the zero-crossing shift against the
     clean run over the run's last 4 ns.  The sign (and linearity) is checked
     by a kick of opposite sign at two phases, and the agreement of +q and -q
     is traced along the run (design review R18).  The kick is a B-source
     driven by two DC sources (amplitude, time), so the clean run holds the
     same circuit with amplitude 0: a PULSE source's breakpoints restart the
     integration at first order, and a kicked run then drifted from a clean
     one by about 0.3 mrad over 20 ns whatever the kick's sign (+q and -q
     disagreed by 12% at 20 ns; with the B-source, by under 1%).
  3. A noise current from a to b sees h(a) - h(b) (it removes charge from a).
     Per source, with one-sided densities S_w (white) and S_f (flicker excess
     at the offset) taken at the same 16 phases:
         L(dw) = [mean(h^2 S_w) + mean(h sqrt(S_f))^2] / (2 dw^2)
  4. Slow bias nodes act as FM (design review R10): K_i = df/dV_i from short
     runs, then .noise at the DC point of sum_i K_i v(node_i) (a VCVS chain in
     the measurement deck, so correlated node noise adds coherently):
         L_fm(df) = S_fm(df) / (2 df^2)   ( = K^2 S_v / (2 df^2), one node)
  5. FOM = L - 20 log10(f0/df) + 10 log10(P / 1 mW).

Every failure raises PnError with a message; pn/pn.py turns it into a
non-zero exit.
"""

import math
import os
import re
import subprocess
import sys
import types

import numpy as np

KB = 1.380649e-23
NPH = 16                 # ISF phases per period
KICK_FRAC = 0.01         # kick charge, fraction of C * Vpk
KICK_SIG = 3e-12         # kick: a Gaussian current pulse of this sigma, from a B-source
WIN = 4e-9               # the ISF's phase is read over the last WIN of each run (less 0.5 ns)
OFFSETS = (1e5, 1e6, 1e7)
TRUN = 20e-9             # kicked run length, as the specification sets it


_trapz = getattr(np, 'trapezoid', None) or getattr(np, 'trapz')


class PnError(Exception):
    pass


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- numbers

_SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'mil': 25.4e-6,
           'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
_NUM = re.compile(r'^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$', re.I)


def spice_num(tok):
    """A SPICE number with suffix ('4.5n', '1meg', '2k') as float, else None."""
    m = _NUM.match(tok.strip())
    if not m:
        return None
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2).lower()]
    return v


def spice_eval(expr, params):
    """Evaluate a value or {expression} with SPICE numbers and known params."""
    e = expr.strip()
    if e.startswith('{') and e.endswith('}'):
        e = e[1:-1]
    e = e.strip("'")
    v = spice_num(e)
    if v is not None:
        return v
    toks = re.findall(r'[A-Za-z_][A-Za-z_0-9]*|(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|mil|[tgkmunpfaTGKMUNPFA])?|\S', e)
    out = []
    for t in toks:
        if t[0].isdigit() or t[0] == '.':
            out.append(repr(spice_num(t)))
        elif t[0].isalpha() or t[0] == '_':
            key = t.lower()
            if key in params:
                out.append(repr(params[key]))
            elif key in ('sqrt', 'exp', 'log', 'pi'):
                out.append('math.' + key)
            else:
                raise PnError(f"unknown parameter '{t}' in expression '{expr}'")
        else:
            out.append(t)
    try:
        return float(eval(''.join(out), {'math': math, '__builtins__': {}}))
    except Exception as exc:
        raise PnError(f"cannot evaluate '{expr}': {exc}")


# ---------------------------------------------------------------- netlists

def spice_lines(text):
    """Logical lines: comments dropped, '+' continuations joined, lower case."""
    out = []
    for raw in text.splitlines():
        s = raw.split('$')[0].split(';')[0].rstrip()
        if not s.strip() or s.lstrip().startswith('*'):
            continue
        if s.lstrip().startswith('+') and out:
            out[-1] += ' ' + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return [l.lower() for l in out]


def split_params(tokens):
    """Split instance tokens into positional tokens and name=value params."""
    joined = ' '.join(tokens)
    joined = re.sub(r'\s*=\s*', '=', joined)
    pos, par = [], {}
    for t in joined.split():
        if '=' in t:
            k, v = t.split('=', 1)
            par[k] = v
        else:
            pos.append(t)
    return pos, par


def parse_subckts(text):
    """{name: {'ports': [...], 'params': {...}, 'lines': [...]}}."""
    subs, cur = {}, None
    for l in spice_lines(text):
        tok = l.split()
        if tok[0] == '.subckt':
            pos, par = split_params(tok[1:])
            cur = {'ports': pos[1:], 'params': par, 'lines': []}
            subs[pos[0]] = cur
        elif tok[0] == '.ends':
            cur = None
        elif cur is not None:
            cur['lines'].append(l)
    return subs


def top_lines(text):
    """Logical lines outside any .subckt."""
    out, depth = [], 0
    for l in spice_lines(text):
        tok = l.split()
        if tok[0] == '.subckt':
            depth += 1
        elif tok[0] == '.ends':
            depth -= 1
        elif depth == 0:
            out.append(l)
    return out


MOS_MODELS = ('sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8')


def flatten(lines, subs, prefix='', netmap=None, params=None, cellpath=()):
    """Walk instances; yield element records with top-level net names.

    A net inside instance x1 is named 'x1.net' (ngspice's naming); ports map
    to the nets outside.  Records: dict(kind, name, nets, model, params, cells).
    """
    netmap = netmap or {}
    params = params or {}

    def net(n):
        if n in ('0', 'gnd'):
            return '0'
        if n in netmap:
            return netmap[n]
        return prefix + n

    for l in lines:
        tok = l.split()
        if tok[0].startswith('.'):
            continue
        name = tok[0]
        kind = name[0]
        if kind == 'x':
            pos, par = split_params(tok[1:])
            model = pos[-1]
            nets = [net(n) for n in pos[:-1]]
            if model in subs:
                s = subs[model]
                if len(s['ports']) != len(nets):
                    raise PnError(f"instance {prefix}{name}: {len(nets)} nets for {len(s['ports'])} ports of {model}")
                p = {k: spice_eval(v, params) for k, v in s['params'].items()}
                merged = dict(params)
                merged.update(p)
                for k, v in par.items():
                    merged[k] = spice_eval(v, params)
                yield from flatten(s['lines'], subs, prefix + name + '.',
                                   dict(zip(s['ports'], nets)), merged,
                                   cellpath + (model,))
            else:
                yield {'kind': 'x', 'name': prefix + name, 'nets': nets, 'model': model,
                       'params': par, 'cells': cellpath, 'env': params}
        elif kind in 'rlc':
            pos, par = split_params(tok[1:])
            yield {'kind': kind, 'name': prefix + name, 'nets': [net(n) for n in pos[:2]],
                   'value': spice_eval(pos[2], params) if len(pos) > 2 else None,
                   'cells': cellpath}
        else:
            yield {'kind': kind, 'name': prefix + name, 'nets': [], 'cells': cellpath}


# ---------------------------------------------------------------- ngspice I/O

def write_deck(path, title, text, control):
    """A batch deck: a title line, the netlist text and a control block
    (one thread, wrdata with one scale and vector names, no init file)."""
    with open(path, 'w') as f:
        f.write(f'* {title}\n{text}\n.control\nset num_threads=1\nset wr_singlescale\n'
                f'set wr_vecnames\noption noinit\n{control}\nquit\n.endc\n.end\n')
    return path


def noise_at_offsets(d, vec, where):
    """One-sided density (squared) of a .noise output vector at OFFSETS,
    from read_wrdata's columns; a missing column is an error."""
    if vec.lower() not in d:
        raise PnError(f'{where}: no column {vec}')
    return np.interp(OFFSETS, d['frequency'], d[vec.lower()] ** 2)


def run_ngspice(deck_path, work):
    logp = deck_path[:-3] + '.log'
    try:
        r = subprocess.run(['ngspice', '-b', '-o', logp, deck_path], cwd=work,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           timeout=None)
    except FileNotFoundError:
        raise PnError('ngspice not found on PATH')
    text = open(logp, errors='replace').read() if os.path.exists(logp) else ''
    bad = [l for l in text.splitlines()
           if re.search(r'^\s*error|fatal|singular matrix|timestep too small|'
                        r'no such vector|unknown subckt|could not find', l, re.I)]
    if r.returncode != 0 or bad:
        raise PnError(f"ngspice failed on {deck_path} (rc {r.returncode}): "
                      + ('; '.join(bad[:3]) or 'see ' + logp))
    return text


def read_wrdata(path, min_rows=2):
    """ngspice wrdata with wr_singlescale and wr_vecnames: header + numbers."""
    if not os.path.exists(path):
        raise PnError(f'missing ngspice output {path}')
    with open(path, errors='replace') as f:
        lines = [l.split() for l in f if l.strip()]
    if not lines:
        raise PnError(f'empty ngspice output {path}')
    head = lines[0]
    rows = []
    for i, l in enumerate(lines[1:], 2):
        if len(l) != len(head):
            raise PnError(f'garbled ngspice output {path} line {i}: {len(l)} columns for {len(head)}')
        try:
            rows.append([float(x) for x in l])
        except ValueError:
            raise PnError(f'garbled ngspice output {path} line {i}: not numbers')
    a = np.array(rows)
    if len(rows) < min_rows or not np.all(np.isfinite(a)):
        raise PnError(f'garbled ngspice output {path}: {len(rows)} rows or non-finite values')
    return {h.lower(): a[:, j] for j, h in enumerate(head)}


def read_raw_ascii(path):
    """ngspice ascii rawfile -> {name: array}; checks counts."""
    if not os.path.exists(path):
        raise PnError(f'missing ngspice output {path}')
    text = open(path, errors='replace').read()
    try:
        nv = int(re.search(r'No\. Variables:\s*(\d+)', text).group(1))
        npt = int(re.search(r'No\. Points:\s*(\d+)', text).group(1))
        vpart, dpart = text.split('\nVariables:', 1)[1].split('\nValues:', 1)
    except (AttributeError, ValueError):
        raise PnError(f'garbled rawfile {path}: no header')
    try:
        names = [l.split()[1].lower() for l in vpart.strip().splitlines()]
    except IndexError:
        raise PnError(f'garbled rawfile {path}: variable list')
    toks = dpart.split()
    if len(names) != nv or len(toks) != npt * (nv + 1):
        raise PnError(f'garbled rawfile {path}: {len(toks)} numbers for {npt} x {nv + 1}')
    try:
        a = np.array(toks, dtype=float).reshape(npt, nv + 1)[:, 1:]
    except ValueError:
        raise PnError(f'garbled rawfile {path}: not numbers')
    if not np.all(np.isfinite(a)):
        raise PnError(f'garbled rawfile {path}: non-finite values')
    return {n: a[:, j] for j, n in enumerate(names)}


# ---------------------------------------------------------------- waveforms

def crossings(t, v, direction=0):
    """Interpolated zero-crossing times; direction +1 rising, -1 falling, 0 both."""
    s = np.sign(v)
    i = np.where((s[:-1] <= 0) & (s[1:] > 0) if direction > 0 else
                 (s[:-1] >= 0) & (s[1:] < 0) if direction < 0 else
                 (s[:-1] * s[1:] < 0) | ((s[:-1] == 0) & (s[1:] != 0)))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def check_osc(t, vd, what, tmin=None):
    """Frequency and peak amplitude of a checked oscillation (R8)."""
    if tmin is not None:
        m = t >= tmin
        t, vd = t[m], vd[m]
    tc = crossings(t, vd, +1)
    vpk = (vd.max() - vd.min()) / 2
    if vpk < 0.1 or len(tc) < 3:
        raise PnError(f'{what}: no oscillation (swing {vpk:.3g} V, {len(tc)} rising crossings)')
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    return f, vpk


def paired(tk, vk, tc, vc, f0, t_from, t_to=None):
    """Crossing times of the clean run after t_from and, for each, the kicked
    run's crossing of the same direction nearest to it."""
    out_c, out_d = [], []
    for direction in (+1, -1):
        ck = crossings(tk, vk, direction)
        cc = crossings(tc, vc, direction)
        end = min(tk[-1], tc[-1]) - 0.25 / f0
        if t_to is not None:
            end = min(end, t_to)
        cc = cc[(cc >= t_from) & (cc <= end)]
        if len(ck) == 0:
            continue
        for t in cc:
            j = int(np.argmin(np.abs(ck - t)))
            if abs(ck[j] - t) > 0.25 / f0:
                raise PnError('kicked and clean crossings do not pair up (kick too large?)')
            out_c.append(t)
            out_d.append(ck[j] - t)
    i = np.argsort(out_c)
    return np.array(out_c)[i], np.array(out_d)[i]


def phase_shift(tk, vk, tc, vc, f0, t_from, t_to=None):
    """Phase of the kicked run minus the clean one (rad), both edges, after t_from.

    Returns (mean, spread) where spread compares the window's two halves."""
    c, dt = paired(tk, vk, tc, vc, f0, t_from, t_to)
    n = len(c)
    if n < 4:
        raise PnError('phase window holds fewer than 4 crossings')
    d = -2 * math.pi * f0 * dt
    return float(d.mean()), float(abs(d[: n // 2].mean() - d[n // 2:].mean()))


def freq_shift(tk, vk, tc, vc, f0, t_from):
    """Frequency of the modified run minus the clean one, from the drift of the
    crossing-time difference (slope of dt against t)."""
    c, dt = paired(tk, vk, tc, vc, f0, t_from)
    if len(c) < 6:
        raise PnError('frequency window holds fewer than 6 crossings')
    slope = np.polyfit(c, dt, 1)[0]
    return float(-f0 * slope)


# ---------------------------------------------------------------- the estimate's formulas

def isf_line(h, s_w, s_f, dw):
    """L (linear, 1/Hz) of one cyclostationary current source.

    h: ISF samples along the cycle (rad/C) seen by the source (h(a) - h(b));
    s_w: one-sided white density (A^2/Hz) at the same samples; s_f: one-sided
    flicker excess at the offset (A^2/Hz); dw = 2 pi df."""
    h, s_w, s_f = (np.asarray(x, dtype=float) for x in (h, s_w, s_f))
    return (np.mean(h * h * s_w) + np.mean(h * np.sqrt(np.maximum(s_f, 0))) ** 2) / (2 * dw * dw)


def fm_line(k_hz_per_v, s_v, df):
    """L (linear, 1/Hz) of a slow node: K^2 S_v / (2 df^2); S_v one-sided V^2/Hz."""
    return k_hz_per_v ** 2 * s_v / (2 * df * df)


def leeson_rlc(temp_c, f0, r, c, v, df):
    """Reference for the ideal RLC: kT w0^2 R / (Q^2 V^2 dw^2), Q = w0 R C."""
    w0, dw = 2 * math.pi * f0, 2 * math.pi * df
    q = w0 * r * c
    return KB * (temp_c + 273.15) * w0 ** 2 * r / (q * q * v * v * dw * dw)


def db(x):
    return 10 * math.log10(x)


# ---------------------------------------------------------------- simulations

class Osc:
    """One oscillator bench: circuit text at top level (tp, tn nets) and the
    decks made from it in a work folder."""

    def __init__(self, work, tag, circuit, head='', tsettle=40e-9, trun=TRUN,
                 twin=4e-9, tmax=4e-12, temp=27.0):
        self.work, self.tag, self.circuit, self.head = work, tag, circuit, head
        self.tsettle, self.trun, self.twin, self.tmax, self.temp = tsettle, trun, twin, tmax, temp
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, '.spiceinit'), 'w') as f:
            f.write('set num_threads=1\n')

    def deck(self, name, body, control):
        return write_deck(os.path.join(self.work, f'{self.tag}_{name}.sp'),
                          f'pn ESTIMATE deck {self.tag} {name} (written by pn/pn.py)',
                          self.head + '\n' + self.circuit + '\n' + body, control)

    # -- 1. settle and save the state at a rising crossing
    def settle(self, kick_ic, uic=False):
        """kick_ic: .ic line that starts the oscillation (a small imbalance).
        Without uic the .ic holds during the DC point (as benches/main.sp);
        uic starts every other node at 0 V (only for a fixture whose nodes
        are all in kick_ic: a cold start of the real circuit can land in
        another mode)."""
        t0 = self.tsettle - 2.5e-9
        ctl = (f'tran {self.tmax} {self.tsettle} {t0} {self.tmax}{" uic" if uic else ""}\n'
               f'set filetype=ascii\nwrite {self.tag}_settle.raw\n')
        p = self.deck('settle', kick_ic, ctl)
        run_ngspice(p, self.work)
        d = read_raw_ascii(os.path.join(self.work, f'{self.tag}_settle.raw'))
        t = d['time']
        vd = d['v(tp)'] - d['v(tn)']
        f0, vpk = check_osc(t, vd, f'{self.tag} settle')
        tr = crossings(t, vd, +1)
        tc = tr[-1]
        if t[-1] - tc < 1e-12:
            tc = tr[-2]
        i = np.searchsorted(t, tc)
        a = (tc - t[i - 1]) / (t[i] - t[i - 1])
        state_v, state_l = {}, {}
        for n, y in d.items():
            val = float(y[i - 1] + a * (y[i] - y[i - 1]))
            m = re.match(r'^v\((.+)\)$', n)
            if m and '#' not in m.group(1):
                state_v[m.group(1)] = val
            m = re.match(r'^i\((.+)\)$', n)
            if m:
                el = m.group(1)
                base = el.split('.')[-1]
                if base.startswith('l'):
                    state_l[el] = val
        if not state_l:
            raise PnError(f'{self.tag}: no inductor current in the saved state')
        self.f0, self.vpk, self.state_v, self.state_l = f0, vpk, state_v, state_l
        self.settle_data = d
        self.node_vpk = {n[2:-1]: float((y.max() - y.min()) / 2)
                         for n, y in d.items() if n.startswith('v(')}
        log(f'{self.tag}: settled f0 {f0 / 1e9:.4f} GHz, {vpk:.3f} V pk diff, '
            f'{len(state_v)} nodes and {len(state_l)} inductor currents saved')
        return f0, vpk

    def cycle_avg(self, name):
        """Average of a settle-run vector over whole cycles (rising crossings)."""
        d = self.settle_data
        if name not in d:
            raise PnError(f'{self.tag}: vector {name} not in the settle run')
        t = d['time']
        tr = crossings(t, d['v(tp)'] - d['v(tn)'], +1)
        if len(tr) < 2:
            raise PnError(f'{self.tag}: fewer than two cycles to average over')
        m = (t >= tr[0]) & (t <= tr[-1])
        return float(_trapz(d[name][m], t[m]) / (t[m][-1] - t[m][0]))

    def ic_lines(self, offset=None):
        offset = offset or {}
        out = []
        for n, v in sorted(self.state_v.items()):
            out.append(f'.ic v({n})={v + offset.get(n, 0.0):.12g}')
        return '\n'.join(out)

    def restored(self, name, runs, save, offset=None, extra='', trun=None):
        """Runs from the saved state, each (label, [control lines before tran])
        in its own ngspice process: nodes that .ic cannot set (MOS internal
        body nodes) then start alike in every run (a second tran in one
        process would start them from the previous run's end, which moved
        the phase by ~0.3 mrad over 20 ns).  Each run lasts trun (default
        self.trun).  Returns {label: data}."""
        save_s = ' '.join(f'v({n})' for n in save)
        ics = self.ic_lines(offset) + '\n' + extra
        out = {}
        for label, pre in runs:
            ctl = [f'alter @{el}[ic] = {i:.12g}' for el, i in sorted(self.state_l.items())]
            ctl += pre
            ctl += [f'save {save_s}', f'tran {self.tmax} {trun or self.trun} 0 {self.tmax} uic',
                    f'wrdata {self.tag}_{label}.dat {save_s}']
            p = self.deck(f'{name}_{label}', ics, '\n'.join(ctl))
            run_ngspice(p, self.work)
            out[label] = read_wrdata(os.path.join(self.work, f'{self.tag}_{label}.dat'), 50)
        return out

    # -- 2. the ISF
    def isf(self, nodes, qnode, half=(), save=(), clean_save=()):
        """h[n] (rad/C) at NPH phases for each injected node.

        nodes: injection nodes; qnode[n]: kick charge; nodes in 'half' repeat
        every half period (source nodes of a symmetric pair), so only NPH/2
        phases are kicked; every run saves the nets in save, the clean run
        also those in clean_save.  Returns h."""
        kr = self._kicks('isf', nodes, qnode, half, save, clean_save)
        h, spread, data, c, vdc, tk, pulse = kr.h, kr.spread, kr.data, kr.clean, kr.vdc, kr.tk, kr.pulse
        self.clean_vpk = kr.vpk
        tfrom, tto = self.trun - WIN - 0.5e-9, self.trun - 0.5e-9
        zero = []
        nruns = 1 + sum(NPH // 2 if n in half else NPH for n in nodes)
        hmax = max(np.max(np.abs(v)) for v in h.values())
        # sign and linearity: the opposite kick at the first node's largest |h|
        # and half a period later (two phases, design review R9), with the
        # agreement of +q and -q traced along the run (R18)
        n = nodes[0]
        k1 = int(np.argmax(np.abs(h[n])))
        chk = [(n, k1), (n, (k1 + NPH // 2) % NPH)]
        neg = self.restored('isfsign', [('clean2', list(zero))] +
                            [(f'neg_{n}_{k}', zero + pulse(n, k, -1.0)) for n, k in chk],
                            kr.save, extra=kr.kick_src)
        c2 = neg['clean2']
        if np.max(np.abs(np.interp(c['time'], c2['time'], c2['v(tp)']) - c['v(tp)'])) > 1e-3 * self.vpk:
            raise PnError(f'{self.tag}: two clean runs from the same state differ')
        wins = [(a, a + WIN) for a in np.arange(2.5e-9, self.trun - WIN - 0.49e-9, WIN)] + [(tfrom, tto)]
        self.pm_trace, self.pm_worst = [], 0.0
        for n, k in chk:
            d = neg[f'neg_{n}_{k}']
            dp = data[f'k_{n}_{k}']
            trace = []
            for a, b in wins:
                php, _ = phase_shift(dp['time'], dp['v(tp)'] - dp['v(tn)'], c['time'], vdc, self.f0, a, b)
                phn, _ = phase_shift(d['time'], d['v(tp)'] - d['v(tn)'], c['time'], vdc, self.f0, a, b)
                trace.append((a, b, php, phn))
            self.pm_trace.append((n, k, trace))
            hn = -trace[-1][3] / qnode[n]
            agree = abs(hn - h[n][k]) / abs(h[n][k])
            self.pm_worst = max(self.pm_worst, agree)
            log(f'{self.tag}: +q/-q at {n} phase {k}/{NPH}, phase (mrad) along the run: ' +
                ', '.join(f'{a * 1e9:.1f}-{b * 1e9:.1f} ns {1e3 * p:+.4f}/{1e3 * q:+.4f}' for a, b, p, q in trace))
            if abs(h[n][k]) < 0.2 * hmax or agree > 0.10:
                raise PnError(f'{self.tag}: ISF sign/linearity check failed at {n} phase {k}/{NPH}: '
                              f'+q gives {h[n][k]:.4g}, -q gives {hn:.4g} rad/C')
        self.h, self.isf_spread = h, spread / hmax
        self.clean, self.tk = c, tk
        log(f'{self.tag}: ISF from {nruns + 3} runs; window spread {100 * self.isf_spread:.2f}% of max |h|')
        return h

    def _kicks(self, name, nodes, qnode, half, save, clean_save=()):
        """A clean run and one kicked run per node and phase, from the saved
        state; h (rad/C) from the phase over the run's last WIN. The clean
        run also saves clean_save. Returns a namespace: h, spread, data
        (every run's), clean, vdc (the clean run's v(tp)-v(tn)), vpk (its
        amplitude), tk (kick times), pulse(n, k, sign), kick_src, save (the
        nets that every run saves)."""
        T = 1 / self.f0
        tk = [T + k * T / NPH for k in range(NPH)]
        # kick i(t) = v(ka) exp(-(t - v(kt))^2 / (2 sigma^2)) into node n: no
        # breakpoint; charge = v(ka) sigma sqrt(2 pi)
        kick_src = '\n'.join(f'vka_{n} ka_{n} 0 dc 0\nvkt_{n} kt_{n} 0 dc 1\n'
                             f'bk_{n} 0 {n} i = v(ka_{n})*exp(-0.5*((time-v(kt_{n}))/{KICK_SIG:g})^2)'
                             for n in nodes)

        def pulse(n, k, sign=1.0):
            amp = sign * qnode[n] / (KICK_SIG * math.sqrt(2 * math.pi))
            return [f'alter vka_{n} dc = {amp:.9g}', f'alter vkt_{n} dc = {tk[k]:.9g}']

        # the runs' files are named by their labels: another node set's runs
        # carry their name in front
        pre = '' if name == 'isf' else name + '_'
        runs = []
        for n in nodes:
            for k in range(NPH // 2 if n in half else NPH):
                runs.append((f'{pre}k_{n}_{k}', pulse(n, k)))
        sv = ['tp', 'tn'] + [s for s in save if s not in ('tp', 'tn')]
        sv_clean = sv + sorted(set(clean_save) - set(sv) - {'0'})
        data = {label[len(pre):]: d for label, d in
                self.restored(name, [(pre + 'clean', [])], sv_clean, extra=kick_src).items()}
        data.update({label[len(pre):]: d for label, d in self.restored(name, runs, sv, extra=kick_src).items()})
        c = data['clean']
        vdc = c['v(tp)'] - c['v(tn)']
        fc, vpkc = check_osc(c['time'], vdc, f'{self.tag} clean run', tmin=self.trun - self.twin)
        if abs(vpkc / self.vpk - 1) > 0.03 or abs(fc / self.f0 - 1) > 0.003:
            raise PnError(f'{self.tag}: clean run drifted from the settled state '
                          f'({vpkc:.3f} V vs {self.vpk:.3f} V, {fc / 1e9:.4f} vs {self.f0 / 1e9:.4f} GHz)')
        # phase over the run's last WIN, long after the kick's AM has settled
        tfrom, tto = self.trun - WIN - 0.5e-9, self.trun - 0.5e-9
        h, spread = {}, 0.0
        for n in nodes:
            m = NPH // 2 if n in half else NPH
            hv = np.zeros(NPH)
            for k in range(m):
                d = data[f'k_{n}_{k}']
                ph, sp = phase_shift(d['time'], d['v(tp)'] - d['v(tn)'], c['time'], vdc, self.f0, tfrom, tto)
                hv[k] = ph / qnode[n]
                spread = max(spread, sp / qnode[n])
            if m < NPH:
                hv[m:] = hv[:m]
            h[n] = hv
        return types.SimpleNamespace(h=h, spread=spread, data=data, clean=c, vdc=vdc, vpk=vpkc, tk=tk,
                                     pulse=pulse, kick_src=kick_src, save=sv)

    def node_isf(self, name, nodes, qnode, half=()):
        """h (rad/C) of further nodes, from their own clean run and kicks
        (as isf, without its sign check); the ISF of isf() is kept as it
        is. Returns ({node: h}, spread as a fraction of the largest |h|)."""
        kr = self._kicks(name, nodes, qnode, half, ())
        hmax = max(np.max(np.abs(v)) for v in kr.h.values())
        return kr.h, kr.spread / hmax

    def at_phases(self, node):
        """Node voltage of the clean run at the NPH kick phases."""
        if node == '0':
            return np.zeros(NPH)
        key = f'v({node})'
        if key not in self.clean:
            raise PnError(f'{self.tag}: node {node} not saved in the clean run')
        return np.interp(self.tk, self.clean['time'], self.clean[key])

    def clean_mean(self, node):
        """Mean of a net's voltage in the clean run over the whole cycles
        (rising crossings of v(tp)-v(tn)) of its last twin."""
        if node == '0':
            return 0.0
        c, key = self.clean, f'v({node})'
        if key not in c:
            raise PnError(f'{self.tag}: node {node} not saved in the clean run')
        t = c['time']
        tr = crossings(t, c['v(tp)'] - c['v(tn)'], +1)
        tr = tr[tr >= t[-1] - self.twin]
        if len(tr) < 2:
            raise PnError(f'{self.tag}: fewer than two cycles in the clean run\'s last {self.twin * 1e9:g} ns')
        m = (t >= tr[0]) & (t <= tr[-1])
        return float(_trapz(c[key][m], t[m]) / (t[m][-1] - t[m][0]))

    def h_of(self, node, partner):
        """ISF of any net: injected, mirrored by symmetry (partner[n] = (m, shift)), or 0."""
        if node in self.h:
            return self.h[node]
        if node in partner:
            m, shift = partner[node]
            return np.roll(self.h[m], -shift)
        return np.zeros(NPH)

    # -- 4. FM nodes
    def fm_gains(self, fm):
        """fm: list of (node, how, dv) where how is '.ic' or a control line
        template taking the step (e.g. 'alter vtune_src dc = {v}').
        Returns {node: K in Hz/V}."""
        if not fm:
            return {}
        save = ['tp', 'tn'] + [n for n, _, _ in fm]
        ref = self.restored('fmref', [('fm_ref', [])], save)['fm_ref']
        vdr = ref['v(tp)'] - ref['v(tn)']
        tfrom = self.trun - self.twin
        out = {}
        for i, (node, how, dv) in enumerate(fm):
            if how == '.ic':
                d = self.restored(f'fm{i}', [(f'fm_{i}', [])], save, offset={node: dv})[f'fm_{i}']
            else:
                d = self.restored(f'fm{i}', [(f'fm_{i}', [how])], save)[f'fm_{i}']
            m = d['time'] >= tfrom
            dvn = float(np.mean(np.interp(d['time'][m], ref['time'], ref[f'v({node})'])
                                - d[f'v({node})'][m]))
            dvn = -dvn
            if abs(dvn) < 0.2 * abs(dv):
                raise PnError(f'{self.tag}: FM node {node} did not hold its step '
                              f'({dvn * 1e3:.3f} of {dv * 1e3:.3f} mV)')
            dfq = freq_shift(d['time'], d['v(tp)'] - d['v(tn)'], ref['time'], vdr, self.f0, tfrom)
            out[node] = dfq / dvn
            log(f'{self.tag}: FM node {node}: step {dvn * 1e3:.2f} mV, K = {out[node] / 1e6:.2f} MHz/V')
        return out

    def fm_noise(self, gains, src, extra='', subsets=None, refs=None, devices=None):
        """One-sided S of sum_i K_i v(node_i) (Hz^2/Hz) at OFFSETS, from .noise at
        the DC point (a VCVS chain in this measurement deck only).  subsets
        ({name: nodes}) adds one chain per subset, the same sum over those
        nodes alone, so that a part's nodes add coherently; their S is left
        in self.fm_subset_sv[name]. refs ({node: reference node}) reads a
        node against another node rather than ground. devices ({key: the
        name of ngspice's per-generator output vector}) reads each such
        device's own share of every output (.noise with a summary at every
        point), left in self.fm_dev_sv[key] for the whole chain and in
        self.fm_dev_subset[name][key], self.fm_dev_node[node][key]. extra:
        netlist lines for this deck only (a DC hold)."""
        subsets = subsets or {}
        refs = refs or {}
        devices = devices or {}
        lines, prev = [], '0'
        for i, (n, k) in enumerate(sorted(gains.items())):
            lines.append(f'efm{i} fm{i} {prev} {n} {refs.get(n, 0)} {k:.9g}')
            prev = f'fm{i}'
        outs = [prev]
        for j, (name, nodes) in enumerate(sorted(subsets.items())):
            missing = [n for n in nodes if n not in gains]
            if not nodes or missing:
                raise PnError(f'FM subset {name}: nodes {missing or "none"} have no gain')
            sp = '0'
            for i, n in enumerate(sorted(nodes)):
                lines.append(f'efs{j}_{i} fs{j}_{i} {sp} {n} {refs.get(n, 0)} {gains[n]:.9g}')
                sp = f'fs{j}_{i}'
            outs.append(sp)
        # per node as well (a breakdown that ignores correlation): S_v of each
        per = sorted(gains)
        for i, n in enumerate(per):
            lines.append(f'efmn{i} fmn{i} 0 {n} {refs.get(n, 0)} 1')
        # a dedicated, unconnected input source: .noise needs one with an AC value
        lines.append('vfmin fmin 0 dc 0 ac 1')
        lines.append('rfmin fmin 0 1k')
        outs += [f'fmn{i}' for i in range(len(per))]
        files = [f'{self.tag}_fmout{i}.dat' for i in range(len(outs))]
        dkeys = sorted(devices)
        vecs = ' '.join(['onoise_spectrum'] + [devices[k] for k in dkeys])
        summary = ' 1' if devices else ''
        ctl = ''.join(f'noise v({o}) vfmin dec 1 {OFFSETS[0]:g} {OFFSETS[-1]:g}{summary}\n'
                      f'setplot previous\nwrdata {f} {vecs}\ndestroy all\n'
                      for o, f in zip(outs, files))
        p = self.deck('fmnoise', '\n'.join(lines) + '\n' + extra, ctl)
        run_ngspice(p, self.work)

        def s_of(f, vec='onoise_spectrum'):
            return noise_at_offsets(read_wrdata(os.path.join(self.work, f), len(OFFSETS)), vec, f)

        def devs_of(f):
            return {k: s_of(f, devices[k]) for k in dkeys}
        names = sorted(subsets)
        self.fm_subset_sv = {name: s_of(files[1 + j]) for j, name in enumerate(names)}
        self.fm_node_sv = {n: s_of(files[1 + len(names) + i]) for i, n in enumerate(per)}
        self.fm_dev_sv = devs_of(files[0])
        self.fm_dev_subset = {name: devs_of(files[1 + j]) for j, name in enumerate(names)}
        self.fm_dev_node = {n: devs_of(files[1 + len(names) + i]) for i, n in enumerate(per)}
        return s_of(files[0])


def mos_noise(work, tag, head, devices, phases_v):
    """Drain short-circuit noise current densities along the cycle.

    devices: [(name, model, params)]; phases_v[name]: (vd, vg, vs, vb) arrays of
    NPH values.  Each copy is held at one phase's terminal voltages by ideal
    sources (measurement deck only); a CCVS of 1 ohm reads the drain source's
    current.  Returns {name: (S_w at 1 GHz, {df: S_f excess})} in A^2/Hz."""
    os.makedirs(work, exist_ok=True)
    lines, ctl = [], []
    for di, (name, model, par) in enumerate(devices):
        ps = ' '.join(f'{k}={v}' for k, v in par.items())
        vd, vg, vs, vb = phases_v[name]
        for k in range(NPH):
            s = f'd{di}k{k}'
            lines += [f'x{s} nd{s} ng{s} ns{s} nb{s} {model} {ps}',
                      f'vd{s} nd{s} 0 dc {vd[k]:.9g}', f'vg{s} ng{s} 0 dc {vg[k]:.9g} ac 1',
                      f'vs{s} ns{s} 0 dc {vs[k]:.9g}', f'vb{s} nb{s} 0 dc {vb[k]:.9g}',
                      f'h{s} o{s} 0 vd{s} 1']
            ctl += [f'noise v(o{s}) vg{s} dec 1 1e5 1e9', 'setplot previous',
                    f'wrdata {tag}_n_{s}.dat onoise_spectrum', 'destroy all']
    p = write_deck(os.path.join(work, f'{tag}_mosnoise.sp'), f'pn ESTIMATE: device noise along the cycle ({tag})',
                   f'{head}\n' + '\n'.join(lines), '\n'.join(ctl))
    run_ngspice(p, work)
    out = {}
    for di, (name, _, _) in enumerate(devices):
        sw = np.zeros(NPH)
        sf = {df: np.zeros(NPH) for df in OFFSETS}
        for k in range(NPH):
            d = read_wrdata(os.path.join(work, f'{tag}_n_d{di}k{k}.dat'), 5)
            s = d['onoise_spectrum'] ** 2
            sw[k] = float(np.interp(1e9, d['frequency'], s))
            for df in OFFSETS:
                sf[df][k] = max(float(np.interp(df, d['frequency'], s)) - sw[k], 0.0)
        out[name] = (sw, sf)
    return out


# ---------------------------------------------------------------- summing

def total(sources, fm_s, f0):
    """sources: [(label, h, S_w, {df: S_f})]; fm_s: array at OFFSETS (Hz^2/Hz) or None.
    Returns ({df: L linear}, {label: {df: L}})."""
    tot = {df: 0.0 for df in OFFSETS}
    per = {}
    for label, h, sw, sf in sources:
        per[label] = {}
        for df in OFFSETS:
            l = isf_line(h, sw, sf.get(df, np.zeros(NPH)), 2 * math.pi * df)
            per[label][df] = l
            tot[df] += l
    if fm_s is not None:
        per['FM (slow bias nodes)'] = {}
        for j, df in enumerate(OFFSETS):
            l = fm_s[j] / (2 * df * df)
            per['FM (slow bias nodes)'][df] = l
            tot[df] += l
    return tot, per


# ---------------------------------------------------------------- the fixture

def read_fixture(path, overrides):
    if not os.path.exists(path):
        raise PnError(f'missing fixture {path}')
    text = open(path).read()
    for k, v in overrides.items():
        text, n = re.subn(rf'(\.param\b[^\n]*\b{k}\s*=\s*)\S+', rf'\g<1>{v}', text, flags=re.I)
        if n != 1:
            raise PnError(f'fixture has no .param {k}')
    return text


def fixture_run(path, work, overrides=None, trun=20e-9):
    """The estimate on the ideal RLC fixture: resistors between/into tp, tn
    are the only noise (4kT/R); tn mirrors tp by symmetry."""
    text = read_fixture(path, overrides or {})
    lines = top_lines(text)
    params = {}
    for l in lines:
        if l.startswith('.param'):
            _, par = split_params(l.split()[1:])
            for k, v in par.items():
                params[k] = spice_eval(v, params)
    m = re.search(r'^\s*\.temp\s+(\S+)', text, re.M | re.I)
    temp = float(m.group(1)) if m else 27.0
    els = list(flatten([l for l in lines if not l.startswith('.')], {}, params=params))
    osc = Osc(work, 'rlc', text, tsettle=40e-9, trun=trun, twin=4e-9, tmax=2e-12, temp=temp)
    osc.settle('.ic v(tp)=0.02 v(tn)=-0.02', uic=True)
    c_node = sum(e['value'] for e in els if e['kind'] == 'c' and 'tp' in e['nets'])
    q = {'tp': KICK_FRAC * c_node * osc.node_vpk['tp']}
    osc.isf(['tp'], q)
    partner = {'tn': ('tp', NPH // 2)}
    kt4 = 4 * KB * (temp + 273.15)
    sources = []
    for e in els:
        if e['kind'] == 'r':
            a, b = e['nets']
            h = osc.h_of(a, partner) - osc.h_of(b, partner)
            sources.append((e['name'], h, np.full(NPH, kt4 / e['value']), {}))
    tot, per = total(sources, None, osc.f0)
    r = params['rd']
    cd = params['cse'] / 2
    ref = {df: leeson_rlc(temp, osc.f0, r, cd, osc.clean_vpk, df) for df in OFFSETS}
    return {'f0': osc.f0, 'vpk': osc.clean_vpk, 'tot': tot, 'per': per, 'ref': ref,
            'h': osc.h['tp'], 'spread': osc.isf_spread}
