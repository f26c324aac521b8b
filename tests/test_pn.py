"""Tests of the phase-noise ESTIMATE (pn/isf.py, the method, and pn/pn.py,
its entry point), kit-free.

The ideal RLC fixture (tests/cases/pn/rlc.sp) has a known answer,
kT w0^2 R / (Q^2 V^2 dw^2) with Q = w0 R C (Leeson, resistor noise only,
noiseless restorer).  Run: python3 -m pytest tests/test_pn.py -q
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'pn'))
import isf  # noqa: E402

FIX = os.path.join(ROOT, 'tests', 'cases', 'pn', 'rlc.sp')
PN = os.path.join(ROOT, 'pn', 'pn.py')


@pytest.fixture(scope='module')
def base(tmp_path_factory):
    return isf.fixture_run(FIX, str(tmp_path_factory.mktemp('rlc1')))


@pytest.fixture(scope='module')
def double_r(tmp_path_factory):
    # R doubled, gm halved: same loop gain gm R, so the tanh restorer holds
    # the same amplitude
    return isf.fixture_run(FIX, str(tmp_path_factory.mktemp('rlc2')), {'rd': '2k', 'gm': '1.5m'})


def test_rlc_matches_leeson(base):
    for df in isf.OFFSETS:
        assert abs(isf.db(base['tot'][df]) - isf.db(base['ref'][df])) < 0.5
    # white noise only: exactly 20 dB a decade
    assert abs(isf.db(base['tot'][1e5]) - isf.db(base['tot'][1e6]) - 20) < 1e-6


def test_rlc_reference_by_hand(base):
    # the reference itself, against numbers typed in: T = 300.15 K, f0 2.4 GHz,
    # R 1 kohm, C 0.5 pF, V 0.74 V, 1 MHz: Q = 7.540, L = -121.15 dBc/Hz
    ref = isf.leeson_rlc(27.0, 2.4e9, 1e3, 0.5e-12, 0.74, 1e6)
    assert abs(isf.db(ref) - (-121.15)) < 0.02
    assert 2.38e9 < base['f0'] < 2.42e9 and 0.6 < base['vpk'] < 0.9


def test_isf_sign_and_size(base):
    # positive charge into tp at the rising zero crossing of v(tp)-v(tn)
    # advances the phase: h > 0 there, < 0 half a period later; its size is
    # 1 / (C_node V_diff) with C_node = cse = 1 pF
    h = base['h']
    hmax = 1 / (1e-12 * base['vpk'])
    assert h[0] > 0 and h[8] < 0
    assert abs(h[0] / hmax - 1) < 0.05 and abs(-h[8] / hmax - 1) < 0.05
    assert abs(h[4]) < 0.1 * hmax and abs(h[12]) < 0.1 * hmax


def test_double_r_moves_3db(base, double_r):
    assert abs(double_r['vpk'] / base['vpk'] - 1) < 0.01
    d = isf.db(double_r['tot'][1e6]) - isf.db(base['tot'][1e6])
    assert abs(d - (-10 * math.log10(2))) < 0.3
    assert abs(isf.db(double_r['tot'][1e6]) - isf.db(double_r['ref'][1e6])) < 0.5


def test_fm_line_exact():
    # K = 50 MHz/V, S_v = 1e-16 V^2/Hz, 1 MHz: 2.5e15 * 1e-16 / 2e12 = 1.25e-13
    assert isf.fm_line(50e6, 1e-16, 1e6) == pytest.approx(1.25e-13, rel=1e-12)
    assert isf.fm_line(-50e6, 1e-16, 1e6) == isf.fm_line(50e6, 1e-16, 1e6)
    assert isf.fm_line(50e6, 1e-16, 1e5) == pytest.approx(1.25e-11, rel=1e-12)
    # the same line through the summing path (S_fm = K^2 S_v)
    s = np.array([50e6 ** 2 * 1e-16] * len(isf.OFFSETS))
    tot, per = isf.total([], s, 2.4e9)
    for df in isf.OFFSETS:
        assert tot[df] == pytest.approx(isf.fm_line(50e6, 1e-16, df), rel=1e-12)


def test_isf_line_known_values():
    k = np.arange(isf.NPH) * 2 * math.pi / isf.NPH
    dw = 2 * math.pi * 1e6
    # white: h = A sin, S constant -> A^2 S / 2 / (2 dw^2)
    a, s = 3e11, 1e-22
    assert isf.isf_line(a * np.sin(k), np.full(isf.NPH, s), np.zeros(isf.NPH), dw) == \
        pytest.approx(a * a * s / 4 / dw ** 2, rel=1e-9)
    # flicker: h = A sin with S_f = (B (1 + sin))^2: mean(h sqrt(S_f)) = A B / 2
    b = 1e-11
    sf = (b * (1 + np.sin(k))) ** 2
    assert isf.isf_line(a * np.sin(k), np.zeros(isf.NPH), sf, dw) == \
        pytest.approx((a * b / 2) ** 2 / (2 * dw ** 2), rel=1e-9)
    # a flicker source under an odd ISF with constant density cancels
    assert isf.isf_line(a * np.sin(k), np.zeros(isf.NPH), np.full(isf.NPH, b * b), dw) < 1e-12 * (a * b) ** 2 / dw ** 2


def test_crossings_and_phase_shift():
    t = np.linspace(0, 10e-9, 20001)
    f = 2.4e9
    v = np.sin(2 * math.pi * f * t)
    vk = np.sin(2 * math.pi * f * t + 0.01)
    ph, spread = isf.phase_shift(t, vk, t, v, f, 5e-9)
    assert ph == pytest.approx(0.01, rel=1e-3) and spread < 1e-5
    ph, _ = isf.phase_shift(t, v, t, vk, f, 5e-9)
    assert ph == pytest.approx(-0.01, rel=1e-3)
    vf = np.sin(2 * math.pi * (f + 1e6) * t)
    assert isf.freq_shift(t, vf, t, v, f, 2e-9) == pytest.approx(1e6, rel=1e-3)


def test_netlist_flatten():
    text = """
.subckt inner a b
xm1 a g b 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
r1 g b 1k
.ends
.subckt outer p q L=2n
xi p q inner
l1 p m {L}
r1 m q {6.2832*4.88g*L/10}
.ends
"""
    subs = isf.parse_subckts(text)
    els = list(isf.flatten(['x1 tp tn outer l=3n'], subs))
    m = [e for e in els if e['kind'] == 'x'][0]
    assert m['name'] == 'x1.xi.xm1' and m['nets'] == ['tp', 'x1.xi.g', 'tn', '0']
    r = [e for e in els if e['name'] == 'x1.r1'][0]
    assert r['value'] == pytest.approx(6.2832 * 4.88e9 * 3e-9 / 10)


def run_pn(env_extra, *args):
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    env.update(env_extra)
    return subprocess.run([sys.executable, PN, *args], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_missing_header_fails(tmp_path):
    net = tmp_path / 'cells.spice'
    net.write_text('* nothing\n')
    r = run_pn({'SIGNOFF_HEADER': str(tmp_path / 'nope.spice'), 'SIGNOFF_NETLIST': str(net),
                'SIGNOFF_DIR': str(tmp_path), 'SIGNOFF_VDD': '1.8', 'SIGNOFF_TEMP': '27'})
    assert r.returncode != 0 and 'missing SIGNOFF_HEADER' in r.stdout
    assert 'pn_1mhz_dbc =' not in r.stdout


def test_missing_netlist_fails(tmp_path):
    hdr = tmp_path / 'header.spice'
    hdr.write_text('.param vdd=1.8\n')
    r = run_pn({'SIGNOFF_HEADER': str(hdr), 'SIGNOFF_DIR': str(tmp_path),
                'SIGNOFF_VDD': '1.8', 'SIGNOFF_TEMP': '27'})
    assert r.returncode != 0 and 'missing SIGNOFF_NETLIST' in r.stdout


def test_garbled_vdd_fails(tmp_path):
    hdr = tmp_path / 'header.spice'
    hdr.write_text('.param vdd=1.8\n')
    r = run_pn({'SIGNOFF_HEADER': str(hdr), 'SIGNOFF_NETLIST': str(hdr), 'SIGNOFF_DIR': str(tmp_path),
                'SIGNOFF_VDD': 'abc', 'SIGNOFF_TEMP': '27'})
    assert r.returncode != 0 and 'SIGNOFF_VDD' in r.stdout


def test_garbled_outputs_fail(tmp_path):
    p = tmp_path / 'x.dat'
    p.write_text('time v(tp)\n0 1\n1e-12 2 3\n')
    with pytest.raises(isf.PnError, match='garbled'):
        isf.read_wrdata(str(p))
    p.write_text('time v(tp)\n0 1\n1e-12 nan\n')
    with pytest.raises(isf.PnError, match='garbled'):
        isf.read_wrdata(str(p))
    p.write_text('time v(tp)\n0 1\n1e-12 x\n')
    with pytest.raises(isf.PnError, match='garbled'):
        isf.read_wrdata(str(p))
    with pytest.raises(isf.PnError, match='missing'):
        isf.read_wrdata(str(tmp_path / 'none.dat'))
    raw = tmp_path / 'x.raw'
    raw.write_text('Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n'
                   '\t1\tv(tp)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-12\n')
    with pytest.raises(isf.PnError, match='garbled'):
        isf.read_raw_ascii(str(raw))


def test_ngspice_error_fails(tmp_path):
    bad = tmp_path / 'bad.sp'
    bad.write_text(open(FIX).read() + 'xbogus tp tn no_such_subckt\n')
    r = run_pn({}, '--fixture', str(bad), '--work', str(tmp_path / 'w'))
    assert r.returncode != 0 and 'ngspice failed' in r.stdout
    assert 'pn_1mhz_dbc =' not in r.stdout


def test_dead_oscillator_fails(tmp_path):
    # loop gain 0.5: no oscillation, so no figure (R8)
    r = run_pn({}, '--fixture', FIX, '--param', 'gm=0.5m', '--work', str(tmp_path / 'w'))
    assert r.returncode != 0 and 'no oscillation' in r.stdout
    assert 'pn_1mhz_dbc =' not in r.stdout


def test_missing_fixture_fails(tmp_path):
    r = run_pn({}, '--fixture', str(tmp_path / 'none.sp'))
    assert r.returncode != 0 and 'missing fixture' in r.stdout


def test_device_noise_path(tmp_path):
    # the .noise path of mos_noise on a kit-free stand-in: a 1 kohm resistor
    # from drain to source gives 4kT/R, flat (one-sided, A^2/Hz), no flicker
    head = '.subckt fake_mos d g s b\nr1 d s 1k\n.ends\n.temp 27\n'
    ph = tuple(np.full(isf.NPH, v) for v in (0.5, 0.3, 0.0, 0.0))
    out = isf.mos_noise(str(tmp_path), 't', head, [('xf', 'fake_mos', {})], {'xf': ph})
    sw, sf = out['xf']
    want = 4 * isf.KB * 300.15 / 1e3
    assert np.allclose(sw, want, rtol=1e-3)
    for df in isf.OFFSETS:
        assert np.all(sf[df] < 1e-3 * want)


def test_fm_noise_path(tmp_path):
    # S of K v(n) for a node held by 1 kohm: K^2 4kT R (the VCVS chain and
    # the squared density), two nodes add
    osc = isf.Osc(str(tmp_path), 'fm', 'r1 n1 0 1k\nr2 n2 0 2k\n.temp 27\n')
    s = osc.fm_noise({'n1': 50e6, 'n2': -20e6}, None)
    kt4 = 4 * isf.KB * 300.15
    want = 50e6 ** 2 * kt4 * 1e3 + 20e6 ** 2 * kt4 * 2e3
    assert np.allclose(s, want, rtol=1e-3)
    assert osc.fm_node_sv['n1'] == pytest.approx(np.full(3, kt4 * 1e3), rel=1e-3)


def test_fm_noise_subsets_sum_their_own_nodes(tmp_path):
    # a subset's chain sums only its nodes: K1^2 4kT R1 for {n1}; both for {n1, n2}
    osc = isf.Osc(str(tmp_path), 'fms', 'r1 n1 0 1k\nr2 n2 0 2k\n.temp 27\n')
    s = osc.fm_noise({'n1': 50e6, 'n2': -20e6}, None, subsets={'a': ['n1'], 'b': ['n2', 'n1']})
    kt4 = 4 * isf.KB * 300.15
    assert np.allclose(osc.fm_subset_sv['a'], 50e6 ** 2 * kt4 * 1e3, rtol=1e-3)
    assert np.allclose(osc.fm_subset_sv['b'], s, rtol=1e-6)
    with pytest.raises(isf.PnError):
        osc.fm_noise({'n1': 50e6}, None, subsets={'c': ['n9']})


def test_fm_noise_reads_a_node_against_its_reference(tmp_path):
    # n2 sits on n1 through 2k (n1 to ground through 1k): read against n1,
    # v(n2) - v(n1) carries only the 2k's noise, not n1's
    osc = isf.Osc(str(tmp_path), 'fmr', 'r1 n1 0 1k\nr2 n2 n1 2k\n.temp 27\n')
    kt4 = 4 * isf.KB * 300.15
    osc.fm_noise({'n1': 10e6, 'n2': 30e6}, None, refs={'n2': 'n1'})
    assert osc.fm_node_sv['n2'] == pytest.approx(np.full(3, kt4 * 2e3), rel=1e-3)
    osc.fm_noise({'n1': 10e6, 'n2': 30e6}, None)
    assert osc.fm_node_sv['n2'] == pytest.approx(np.full(3, kt4 * 3e3), rel=1e-3)


def test_mim_references():
    import kumtank_pn as kp
    # vgbf's only MIM goes to vgb, which has its own to vss: vgbf is read against vgb
    assert kp.mim_refs([['vgbf', 'vgb']], {'vgb', 'vr'}) == {'vgbf': 'vgb'}
    assert kp.mim_refs([['vgb', 'vgbf']], {'vgb'}) == {'vgbf': 'vgb'}
    assert kp.mim_refs([['a', 'b']], {'a', 'b'}) == {}
    with pytest.raises(isf.PnError):
        kp.mim_refs([['a', 'b']], set())


def test_budget_parts_of_the_groups():
    import kumtank_pn as kp
    assert kp.budget_part('vtune') is None
    assert kp.budget_part('amplitude loop vgbf') == 'amplitude loop'
    assert kp.budget_part('band x (off)') == 'band x'
    assert kp.budget_part('varactor well') == 'varactor well'
    for bad in ('tail gate', 'varactor wells', 'amplitude loopx'):
        with pytest.raises(isf.PnError):
            kp.budget_part(bad)


def test_fm_budget_marks_the_parts_over_their_share():
    # core and tank 1e-10 at both offsets: budget 6 dB under (2.512e-11),
    # a fifth of it each part (5.024e-12); unequal parts in both orders
    import kumtank_pn as kp
    f1, f2 = kp.BUDGET_OFFSETS
    ct = {f1: 1e-10, f2: 1e-10}
    for hi, lo in ((f1, f2), (f2, f1)):
        parts = {p: {f1: 1e-12, f2: 1e-12} for p in kp.BUDGET_PARTS}
        parts['core bias gates'] = {hi: 6e-12, lo: 4e-12}
        budget, share, rows = kp.fm_budget(ct, parts, {hi: 3e-11, lo: 2e-11})
        assert budget[f1] == pytest.approx(1e-10 * 10 ** -0.6)
        assert share[f2] == pytest.approx(1e-10 * 10 ** -0.6 / 5)
        over = {name: o for name, _, o in rows}
        assert over['core bias gates'] == {hi: True, lo: False}
        assert over['varactor well'] == {f1: False, f2: False}
        assert rows[-1][0] == kp.REST and over[kp.REST] == {hi: True, lo: False}
    with pytest.raises(isf.PnError):
        kp.fm_budget(ct, {'band x': {f1: 0, f2: 0}}, {f1: 0, f2: 0})


def test_open_impedance_of_a_known_network(tmp_path):
    """kumtank_pn.open_impedance: a current into each stepped group at the
    DC point, on a resistor network of known impedance (1k from a to
    ground, 2k from a to b, 2k from b to ground): Z = [[800, 400], [400,
    1200]] ohm (row = moved, column = fed); a group stepped through .ic
    (amp None) is not measured."""
    import kumtank_pn
    osc = isf.Osc(str(tmp_path), 'zt', 'r1 a 0 1k\nr2 a b 2k\nr3 b 0 2k\nr4 c 0 5k\n')
    groups = [('ga', ['a'], '.ic', 0.01), ('gb', ['b'], '.ic', 0.01), ('gc', ['c'], '.ic', 0.01)]
    rep = [('ga', 1, 0.01, 1e6, 1e-6), ('gb', 1, 0.01, 1e6, 3e-6), ('gc', 1, 0.01, 1e6, None)]
    labels, z = kumtank_pn.open_impedance(osc, groups, rep)
    assert labels == ['ga', 'gb']
    assert np.allclose(z, [[800, 400], [400, 1200]], atol=0.5)


def test_effective_gains_count_a_chain_once():
    """A follower chain: noise on a reaches b whole (Z = [[R, 0], [R, R]]:
    current into a moves a and b alike, current into b moves b alone). With
    K_I of b alone (a moves f only through b: K_I,a = K_I,b), the effective
    gain of a is 0 and of b K_I,b / R: a's noise, which b's voltage
    carries, is counted once, on b. On one node w = K_I / z."""
    import kumtank_pn
    r = 1e3
    w = kumtank_pn.effective_gains([5e9, 5e9], np.array([[r, 0.0], [r, r]]))
    assert abs(w[0]) < 1e-6 and abs(w[1] - 5e6) < 1e-3
    assert abs(kumtank_pn.effective_gains([2e9], np.array([[4e3]]))[0] - 5e5) < 1e-6
    with pytest.raises(isf.PnError):
        kumtank_pn.effective_gains([1.0, 1.0], np.array([[1.0, 1.0], [1.0, 1.0]]))


def test_open_impedance_refuses_a_node_that_does_not_move(tmp_path):
    import kumtank_pn
    osc = isf.Osc(str(tmp_path), 'zt', 'v1 a 0 dc 0.5\n')
    with pytest.raises(isf.PnError):
        kumtank_pn.open_impedance(osc, [('ga', ['a'], '.ic', 0.01)], [('ga', 1, 0.01, 1e6, 1e-6)])


def test_extracted_mos_oriented_as_in_a_schematic():
    """kumtank_pn.oriented: a finger written with the tank node as its
    source, or its drain on a supply, has drain and source exchanged, with
    its junction areas; other elements stay as they are."""
    import kumtank_pn
    els = [{'kind': 'x', 'name': 'x0', 'nets': ['sp', 'gp1', 'tp', 'vdd'], 'model': 'sky130_fd_pr__pfet_01v8',
            'params': {'w': '6', 'ad': '1', 'as': '2', 'pd': '3', 'ps': '4'}, 'cells': ('kumtank_core',)},
           {'kind': 'x', 'name': 'x1', 'nets': ['tp', 'gp1', 'sp', 'vdd'], 'model': 'sky130_fd_pr__pfet_01v8',
            'params': {'w': '6'}, 'cells': ('kumtank_core',)},
           {'kind': 'x', 'name': 'x2', 'nets': ['vss', 'g', 'nt', 'vss'], 'model': 'sky130_fd_pr__nfet_01v8',
            'params': {'w': '6', 'ad': '1'}, 'cells': ('kumtank_tail_core',)},
           {'kind': 'r', 'name': 'r1', 'nets': ['tp', 'vss'], 'value': 1.0, 'cells': ()}]
    out = kumtank_pn.oriented(els)
    assert out[0]['nets'] == ['tp', 'gp1', 'sp', 'vdd']
    assert out[0]['params'] == {'w': '6', 'ad': '2', 'as': '1', 'pd': '4', 'ps': '3'}
    assert out[1]['nets'] == ['tp', 'gp1', 'sp', 'vdd']
    assert out[2]['nets'] == ['nt', 'g', 'vss', 'vss'] and out[2]['params'] == {'w': '6', 'as': '1'}
    assert out[3] is els[3]
    assert els[0]['nets'] == ['sp', 'gp1', 'tp', 'vdd']   # the input is not changed


def test_fm_noise_gives_each_devices_own_share(tmp_path):
    # .noise's per-generator outputs: r1's share of 50e6 v(n1) - 20e6 v(n2)
    # is 50e6^2 4kT R1, and r2's 20e6^2 4kT R2; on n1's own chain, r2 has none
    osc = isf.Osc(str(tmp_path), 'fmd', 'r1 n1 0 1k\nr2 n2 0 2k\n.temp 27\n')
    s = osc.fm_noise({'n1': 50e6, 'n2': -20e6}, None, subsets={'a': ['n1']},
                     devices={'r1': 'onoise_r1', 'r2': 'onoise_r2'})
    kt4 = 4 * isf.KB * 300.15
    assert np.allclose(osc.fm_dev_sv['r1'], 50e6 ** 2 * kt4 * 1e3, rtol=1e-3)
    assert np.allclose(osc.fm_dev_sv['r2'], 20e6 ** 2 * kt4 * 2e3, rtol=1e-3)
    assert np.allclose(osc.fm_dev_sv['r1'] + osc.fm_dev_sv['r2'], s, rtol=1e-6)
    assert np.allclose(osc.fm_dev_subset['a']['r1'], 50e6 ** 2 * kt4 * 1e3, rtol=1e-3)
    assert np.allclose(osc.fm_dev_node['n1']['r2'], 0, atol=1e-30)
    # a device that ngspice does not name is an error, not a zero
    with pytest.raises(isf.PnError):
        osc.fm_noise({'n1': 50e6}, None, devices={'r9': 'onoise_r9'})


def test_loop_devices_that_move_with_the_tank():
    """kumtank_pn.loop_moving: the followers are the loop MOS with a gate on
    a MIM plate coupled to tp/tn; the hold's sink has its drain on their
    source; a MOS with only its gate on the hold (the steering pair), or
    on another node, is not taken."""
    import kumtank_pn as kp
    alc = ('kumtank_alc',)

    def mos(name, d, g, s):
        return {'kind': 'x', 'name': name, 'nets': [d, g, s, 'vss'], 'model': 'sky130_fd_pr__nfet_01v8',
                'params': {'w': '4', 'l': '0.15'}, 'cells': alc}

    def mim(name, a, b):
        return {'kind': 'x', 'name': name, 'nets': [a, b], 'model': 'sky130_fd_pr__cap_mim_m3_1',
                'params': {'w': '6', 'l': '6'}, 'cells': alc}
    els = [mim('xccp', 'tp', 'gd1'), mim('xccn', 'tn', 'gd2'), mim('xcpk', 'vpk', 'vss'),
           mos('xmd1', 'vdf', 'gd1', 'vpk'), mos('xmd2', 'vdf', 'gd2', 'vpk'),
           mos('xms1', 'vpk', 'ibias', 'vss'), mos('xmb', 'vo', 'vpk', 'vcs'),
           mos('xmr1', 'vdf', 'vgbf', 'vr'),
           dict(mos('xcore', 'tp', 'tn', 'sn'), cells=('kumtank_core',))]
    fol, oth = kp.loop_moving(els)
    assert [e['name'] for e in fol] == ['xmd1', 'xmd2'] and [e['name'] for e in oth] == ['xms1']
    assert kp.mim_c(els, 'vpk') == pytest.approx(72e-15)
    assert kp.noise_vector(fol[0]) == 'onoise.m.xmd1.msky130_fd_pr__nfet_01v8'
    with pytest.raises(isf.PnError):
        kp.mim_c(els, 'vdf')
    with pytest.raises(isf.PnError):
        kp.loop_moving([e for e in els if e['name'] not in ('xccp', 'xccn')])
    assert kp.loop_moving(els[-1:]) == ([], [])


def test_a_source_that_conducts_in_pulses(tmp_path):
    """A device that conducts in pulses (a diode stand-in, drain to source:
    0.6 V on 4 of the 16 phases, 0 V on the rest; 0.45 V at the DC point)
    under a flat sensitivity K (200 kHz/uA into its drain node): its term
    along the cycle is K^2 (mean(2qI) + mean(sqrt(KF I / df))^2) / (2 df^2),
    its DC-point term K^2 (2qI_dc + KF I_dc / df) / (2 df^2), some 10 dB
    apart; two such devices add in power (twice one), not under one
    square root (four times)."""
    import kumtank_pn as kp
    kf, is_ = 1e-12, 1e-14
    head = (f'.subckt fake_d d g s b\nd1 d s dpulse\n.ends\n.model dpulse d is={is_} kf={kf} af=1\n'
            '.temp 27\n')
    on = np.zeros(isf.NPH)
    on[:4] = 0.6
    zero = np.zeros(isf.NPH)
    vt = isf.KB * 300.15 / 1.602176634e-19
    cyc = isf.mos_noise(str(tmp_path), 'c', head, [('xd', 'fake_d', {})], {'xd': (on, zero, zero, zero)})
    dcp = isf.mos_noise(str(tmp_path), 'd', head, [('xd', 'fake_d', {})],
                        {'xd': (np.full(isf.NPH, 0.45), zero, zero, zero)})
    k = 200e3 / 1e-6
    h_d = np.full(isf.NPH, 2 * math.pi * k)
    l_cyc = kp.moving_term(h_d, zero, *cyc['xd'])
    l_dc = kp.moving_term(h_d, zero, *dcp['xd'])
    q = 1.602176634e-19
    i_on, i_dc = is_ * math.expm1(0.6 / vt), is_ * math.expm1(0.45 / vt)
    for df in isf.OFFSETS:
        want_cyc = k * k * (2 * q * i_on / 4 + kf * i_on / df / 16) / (2 * df * df)
        want_dc = k * k * (2 * q * i_dc + kf * i_dc / df) / (2 * df * df)
        assert l_cyc[df] == pytest.approx(want_cyc, rel=0.02)
        assert l_dc[df] == pytest.approx(want_dc, rel=0.02)
        assert isf.db(l_cyc[df]) - isf.db(l_dc[df]) > 8
    # two devices, each its own source: recount adds their terms in power
    s1 = np.array([l_cyc[df] * 2 * df * df for df in isf.OFFSETS])
    both = kp.recount(np.zeros(3), [], [s1, s1])
    assert np.allclose(both, 2 * s1, rtol=1e-12)


def test_recount_takes_the_dc_shares_out():
    import kumtank_pn as kp
    s = np.array([10.0, 5.0, 1.0])
    out = kp.recount(s, [np.array([2.0, 1.0, 0.5]), np.array([1.0, 1.0, 0.5])], [np.array([4.0, 4.0, 4.0])])
    assert np.allclose(out, [11.0, 7.0, 4.0])
    assert np.allclose(kp.recount(s, [s]), 0.0)
    with pytest.raises(isf.PnError):
        kp.recount(s, [np.array([20.0, 1.0, 0.5])])


def test_held_noise_of_a_known_group(tmp_path):
    """kumtank_pn.held_noise: two 1 kohm resistors in series between two
    held nets (p1 weighted by K_I, p2 by nothing): the current into p1 is
    the pair's, 4kT/2k, so S = K_I^2 4kT/2k; the midpoint, free, sits
    half-way. ports_of: the nets shared with the rest, and of those the
    ones that the group drives (not a gate only)."""
    import kumtank_pn as kp
    head = '.subckt sky130_fd_pr__res_fake a b body\nr1 a b 1k\n.ends\n.temp 27\n'
    osc = isf.Osc(str(tmp_path), 'h', '', head=head)

    def res(name, a, b):
        return {'kind': 'x', 'name': name, 'nets': [a, b, 'vss'], 'model': 'sky130_fd_pr__res_fake',
                'params': {}, 'cells': ('kumtank_alc',)}

    def mos(name, d, g, s):
        return {'kind': 'x', 'name': name, 'nets': [d, g, s, 'vss'], 'model': 'sky130_fd_pr__nfet_01v8',
                'params': {}, 'cells': ('kumtank_alc',)}
    group = [res('xr1', 'p1', 'm'), res('xr2', 'm', 'p2')]
    els = group + [res('xr3', 'p1', 'vss'), res('xr4', 'p2', 'vss')]
    assert kp.ports_of(els, group) == (['p1', 'p2', 'vss'], ['p1', 'p2'])
    # a net that the group reaches only by a gate is shared, not driven
    g2 = group + [mos('xm1', 'm', 'pg', 'vss')]
    assert kp.ports_of(els + [res('xr5', 'pg', 'vss')], g2) == (['p1', 'p2', 'pg', 'vss'], ['p1', 'p2'])
    k = 1e9
    per, tot, own = kp.held_noise(osc, group, {'p1': 0.5, 'p2': 0.2, 'vss': 0.0}, {'p1': k})
    assert per == {}
    assert np.allclose(tot, k * k * 4 * isf.KB * 300.15 / 2e3, rtol=1e-3)
    assert own['m'] == pytest.approx(0.35, abs=1e-6)
    with pytest.raises(isf.PnError):
        kp.held_noise(osc, group, {'p1': 0.5, 'p2': 0.2, 'vss': 0.0}, {})


def test_steered_devices_are_those_the_hold_moves():
    """kumtank_pn.steered: a loop MOS whose drain current the hold moves by
    over a fifth is steered, one that it moves less or that carries nothing
    at both points is not; a loop resistor between steered drains or
    sources (or a supply) comes with them, one that reaches another net
    does not."""
    import kumtank_pn as kp
    import types

    def mos(name, d, g, s):
        return {'kind': 'x', 'name': name, 'nets': [d, g, s, 'vss'], 'model': 'sky130_fd_pr__nfet_01v8',
                'params': {}, 'cells': ('kumtank_alc',)}

    def res(name, a, b):
        return {'kind': 'x', 'name': name, 'nets': [a, b, 'vss'], 'model': 'sky130_fd_pr__res_high_po_0p35',
                'params': {'l': '3.7'}, 'cells': ('kumtank_alc',)}
    ms = [mos('xa', 'va', 'vre', 'vcs'), mos('xb', 'vo', 'vpk', 'vcs'), mos('xt', 'vcs', 'pd', 'st'),
          mos('xoff', 'z', 'q', 'vss')]
    rs = [res('xro', 'vo', 'vss'), res('xrt', 'st', 'vdd'), res('xrx', 'vr', 'vre')]
    hold = types.SimpleNamespace(loop_mos=ms, bare=({}, {'xa': 0.5e-6, 'xb': 50e-6, 'xt': 25e-6, 'xoff': 0.0}),
                                 held=({}, {'xa': 27e-6, 'xb': 23e-6, 'xt': 24e-6, 'xoff': 1e-9}))
    mos_s, res_s = kp.steered(ms + rs, hold)
    assert [e['name'] for e in mos_s] == ['xa', 'xb'] and [e['name'] for e in res_s] == ['xro']
    hold.held[1].update(xa=0.5e-6, xb=50e-6)
    with pytest.raises(isf.PnError):
        kp.steered(ms + rs, hold)


def test_a_device_off_at_the_dc_point_counts_at_the_held_point(tmp_path):
    """kumtank_pn.find_hold and the FM chain at the held DC point. A diode
    from pk to out, out on 1 kohm to ground; pk follows g, which sits on
    20 kohm from vb (0.2 V): at the bare DC point the diode carries pA. The
    hold (a DC current from vb into g) puts pk at 0.6 V, as its mean in
    oscillation would: 20 uA. The diode, on there with I = v(out) / 1 kohm,
    puts its shot noise 2qI through (Vt/I) || 1 kohm into out: its own
    share of K v(out) is K^2 2qI ((Vt/I) || 1 kohm)^2; at the bare DC point
    the same formula with its pA."""
    import kumtank_pn as kp
    circuit = ('vb vb 0 0.2\nrg vb g 20k\nepk pk 0 g 0 1\nd1 pk out dsh\nrl out 0 1k\n'
               '.model dsh d is=1e-14\n.temp 27\n')
    osc = isf.Osc(str(tmp_path), 'hold', circuit)
    h = kp.find_hold(osc, [('vb', 'g')], 'pk', 0.6, nets=['out'])
    assert h.amp == pytest.approx(20e-6, rel=1e-3)
    assert h.held[0]['pk'] == pytest.approx(0.6, abs=kp.HOLD_TOL)
    q, vt, k = 1.602176634e-19, isf.KB * 300.15 / 1.602176634e-19, 1e9

    def want(v_out):
        i = v_out / 1e3
        r = 1 / (i / vt + 1e-3)
        return k * k * 2 * q * i * r * r
    osc.fm_noise({'out': k}, None, extra=h.lines, devices={'d1': 'onoise_d1'})
    on = osc.fm_dev_sv['d1']
    assert np.allclose(on, want(h.held[0]['out']), rtol=1e-2)
    osc.fm_noise({'out': k}, None, devices={'d1': 'onoise_d1'})
    assert np.allclose(osc.fm_dev_sv['d1'], want(h.bare[0]['out']), rtol=1e-2)
    assert np.all(osc.fm_dev_sv['d1'] < 1e-3 * on)
    # a target that the sweep never reaches is an error
    with pytest.raises(isf.PnError):
        kp.find_hold(osc, [('vb', 'g')], 'pk', 5.0)
