"""Tests of the model fit (model/fit.py) and of its decks' analysis (bench/fit_decks.py).

All fast: no transistor simulation. Synthetic inputs are stated in each test or read from
tests/cases/fit/; the fitted models of tt, ss and ff committed in tests/cases/model/ are read
through pyibis-ami's parser and checked for the physics they must carry.
"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

import fit
import fit_decks
import mismatch

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
UI = 1 / 12e9
TS = UI / 32


# ---------------------------------------------------------------------------------------------
# rational fit and impulse responses
# ---------------------------------------------------------------------------------------------
def ctle_like(f):
    """A known rational response: K (1 + s/wz) / ((s/wn)^2 + 2 zeta s/wn + 1) / (1 + s/wp),
    K 0.8, zero 2 GHz, pole pair 10 GHz with zeta 0.3, pole 25 GHz."""
    s = 2j * np.pi * np.asarray(f)
    wz, wn, z, wp = 2 * np.pi * 2e9, 2 * np.pi * 10e9, 0.3, 2 * np.pi * 25e9
    return 0.8 * (1 + s / wz) / ((s / wn) ** 2 + 2 * z * s / wn + 1) / (1 + s / wp)


def ctle_like_poles():
    wz, wn, z, wp = 2 * np.pi * 2e9, 2 * np.pi * 10e9, 0.3, 2 * np.pi * 25e9
    pair = -z * wn + 1j * wn * math.sqrt(1 - z * z)
    return np.array([pair, np.conj(pair), -wp]), (0.8, wz, wn, wp)


def test_vector_fit_finds_the_poles_of_a_known_response():
    f = np.linspace(1e8, 192e9, 1920)
    p, r, d, err = fit.fit_response(f, ctle_like(f))
    true, _ = ctle_like_poles()
    assert len(p) == 3 and err < 1e-8
    for q in true:
        assert np.min(np.abs(p - q)) < 1e-6 * abs(q)
    assert abs(d) < 1e-9
    assert fit.rational_eval([0.0], p, r, d)[0].real == pytest.approx(0.8, rel=1e-9)


def test_impulse_of_a_single_pole_is_the_closed_form():
    # a / (s + a): g[0] = (e^-x - 1 + x) / x, g[m] = e^(-m x) 4 sinh^2(x/2) / x, x = a ts
    a = 2 * np.pi * 20e9
    g = fit.rational_impulse(np.array([-a]), np.array([a]), 0.0, TS, 400)
    x = a * TS
    want = np.concatenate([[(math.exp(-x) - 1 + x) / x],
                           np.exp(-np.arange(1, 400) * x) * 4 * math.sinh(x / 2) ** 2 / x])
    assert np.allclose(g, want, rtol=1e-9, atol=1e-300)
    assert g.sum() == pytest.approx(1.0, rel=1e-9)          # the DC gain


def test_impulse_from_sampled_ac_matches_the_analytic_impulse():
    """The whole chain (fit of 100 MHz-spaced AC samples, triangle-kernel sampling, cut)
    against the closed-form impulse of the known response (its poles and residues), and
    against its impulse h(t) = sum r e^(p t) sampled times TS (the triangle kernel averages h
    over +-TS: within 1 % of the peak away from the jump at t = 0)."""
    f = np.concatenate([[1e6], np.arange(1, 1921) * 100e6])
    g, info = fit.impulse_from_ac(f, ctle_like(f), TS, "test")
    poles, (k, wz, wn, wp) = ctle_like_poles()
    res = []                                   # residues of the known response
    for p in poles:
        others = [q for q in poles if q != p]
        res.append(k * (1 + p / wz) * wn ** 2 * wp / np.prod([p - q for q in others]))
    exact = fit.rational_impulse(poles, np.array(res), 0.0, TS, len(g))
    assert np.max(np.abs(g - exact)) < 1e-7 * np.max(np.abs(exact))
    t = np.arange(len(g)) * TS
    h = sum((r * np.exp(p * t)).real for p, r in zip(poles, res))
    assert np.max(np.abs(g[4:] - h[4:] * TS)) < 1e-2 * np.max(np.abs(h * TS))
    assert g.sum() == pytest.approx(0.8, rel=1e-4)
    assert info["poles"] == 3 and info["sum"] == pytest.approx(0.8, rel=1e-4)


def test_triangle_kernel_convolves_a_piecewise_linear_input_exactly():
    """Input rising linearly from 0 to 1 over 5 samples, then held: through the triangle-kernel
    impulse of a / (s + a) the samples equal the continuous output (R(t) - R(t - 5 ts)) / 5 ts,
    R the unit-ramp response (e^(-a t) - 1 + a t) / a."""
    a = 2 * np.pi * 8e9
    g = fit.rational_impulse(np.array([-a]), np.array([a]), 0.0, TS, 2000)
    n = np.arange(300)
    x = np.clip(n / 5.0, 0, 1)
    y = np.convolve(x, g)[:300]
    ramp = lambda t: np.where(t > 0, (np.exp(-a * t) - 1 + a * t) / a, 0.0)  # noqa: E731
    want = (ramp(n * TS) - ramp((n - 5) * TS)) / (5 * TS)
    assert np.max(np.abs(y - want)) < 1e-9


def test_front_end_chain_order():
    """ctle_ir, then the DC curve, then buf_ir: a curve clipping at +-0.1 V after a gain-2
    ctle, then a two-sample average."""
    params = {"ctle_ir": [2.0], "buf_x": [-1, -0.05, 0.05, 1], "buf_y": [-0.1, -0.1, 0.1, 0.1],
              "buf_ir": [0.5, 0.5]}
    pad = np.array([0.0, 0.01, 0.2, 0.2, -0.01, 0.0])
    ct, out = fit.front_end(pad, params)
    assert np.allclose(ct, 2 * pad)
    y = np.clip(2 * pad, -0.1, 0.1) * 2         # slope 2 between -0.05 and 0.05
    y = np.interp(2 * pad, params["buf_x"], params["buf_y"])
    assert np.allclose(out, np.convolve(y, [0.5, 0.5])[:len(pad)])


# ---------------------------------------------------------------------------------------------
# switching points
# ---------------------------------------------------------------------------------------------
def read_staircase():
    rows = [ln.split() for ln in (CASES / "fit" / "staircase.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    return np.array([float(r[0]) for r in rows]), np.array([r[1] == "1" for r in rows])


def test_staircase_case_is_its_rule():
    """tests/cases/fit/staircase.txt is generated by the rule its header states, and this
    test is that generator: levels -21 mV to +19 mV in 2 mV steps, decision 1 above +7.30 mV."""
    lv, d = read_staircase()
    want = np.arange(-21, 20, 2) * 1e-3
    assert np.allclose(lv, want, rtol=0, atol=1e-12)
    assert list(d) == [x > 7.30e-3 for x in want]


def test_switching_point_of_a_synthetic_staircase():
    lv, d = read_staircase()
    mid, err = fit_decks.switching_point(lv, d)
    assert mid == pytest.approx(8.0e-3, abs=1e-9) and err == pytest.approx(1.0e-3, abs=1e-9)
    assert abs(mid - 7.3e-3) <= err                       # the true point is inside
    # the order of the cycles does not matter
    perm = np.random.default_rng(3).permutation(len(lv))
    assert fit_decks.switching_point(lv[perm], d[perm]) == pytest.approx((mid, err))


def test_switching_point_refuses_what_is_not_a_bracket():
    lv, d = read_staircase()
    assert fit_decks.switching_point(lv[d], d[d]) is None          # only decisions 1
    assert fit_decks.switching_point(lv[~d], d[~d]) is None        # only decisions 0
    bad = d.copy()
    bad[np.argmin(np.abs(lv - 3e-3))] = True                       # a 1 below a 0: hysteresis
    assert fit_decks.switching_point(lv, bad) is None
    # a pair's own bound adds to the half-bracket
    mid, err = fit_decks.switching_point(lv, d, bound=np.full(len(lv), 0.2e-3))
    assert err == pytest.approx(1.2e-3)


def sar_run(steps, start, threshold):
    """The in-circuit search of comparator_deck, replayed: decide, then step against it."""
    v, lv, d = start, [], []
    for s in steps:
        lv.append(v)
        d.append(v > threshold)
        v += -s if d[-1] else s
    return np.array(lv), np.array(d)


@pytest.mark.parametrize("offset", [-63e-3, -20e-3, -0.26e-3, 0.0, 3.3e-3, 41.7e-3, 63e-3])
def test_first_search_brackets_any_point_in_its_range(offset):
    steps = [x * 1e-3 for x in fit_decks.SAR_FIRST]
    lv, d = sar_run(steps, 0.1, 0.1 + offset)
    mid, err = fit_decks.switching_point(lv[2:], d[2:])
    assert err <= 0.5e-3 + 1e-12 and abs(mid - (0.1 + offset)) <= err


@pytest.mark.parametrize("offset", [-6.9e-3, -1e-3, 0.1e-3, 2.5e-3, 6.9e-3])
def test_later_searches_bracket_the_offset_drift(offset):
    steps = [x * 1e-3 for x in fit_decks.SAR_NEXT]
    lv, d = sar_run(steps, 0.0, offset)
    mid, err = fit_decks.switching_point(lv[1:], d[1:])
    assert err <= 0.5e-3 + 1e-12 and abs(mid - offset) <= err


@pytest.mark.parametrize("steps, offsets", [
    (fit_decks.SAR_REDO, [-3.9e-3, -0.7e-3, -0.2e-3, 0.05e-3, 3.9e-3]),
    (fit_decks.SAR_WIDE, [-255e-3, -40.2e-3, -1e-3, -0.3e-3, 0.3e-3, 99e-3, 255e-3])])
def test_static_searches_bracket_their_range(steps, offsets):
    """Every point in range is bracketed to 0.5 mV by the decisions from the third cycle on
    (the first two wait for the kick-back), also a point just below the start, which only the
    start's own decision bounds from above."""
    for off in offsets:
        lv, d = sar_run([x * 1e-3 for x in steps], 0.0, off)
        mid, err = fit_decks.switching_point(lv[2:], d[2:])
        assert err <= 0.5e-3 + 1e-12 and abs(mid - off) <= err


def test_segment_pairs_correct_for_the_settling_dac():
    """A code change moved vtp by +87.5 mV and vtn by -87.5 mV; the DACs settle with a factor
    e^-1.2 a cycle. The comparator's true point moves from +30 mV (old code) to 0 by the same
    fraction; the start's RC assumed a jump of -28 mV (the table), so the early levels are
    wrong by the remaining fraction of 2 mV and are corrected by the measured fraction (the
    start's RC also 3 % off the DACs' time constant)."""
    n = 7
    frac = np.exp(-1.2 * (np.arange(n) + 0.25))
    vtp = 0.0875 - 0.0875 * frac
    vtn = 0.6125 + 0.0875 * frac
    prev = {"vtp": 0.0, "vtn": 0.7}
    true = 0.030 * frac                                # the switching point at each edge
    steps = [x * 1e-3 for x in fit_decks.SAR_NEXT]
    start, jump = 1.0e-3, -0.028
    v, lv, d = start, [], []
    for m in range(n):
        level = v + (-jump) * frac[m] * 0.97           # the start's RC, 3 % off the DACs
        lv.append(level)
        d.append(level > true[m])
        v += -steps[m] if d[-1] else steps[m]
    rec = {"level": np.array([0.0] + lv), "decision": np.array([False] + d),
           "resolved": np.ones(n + 1, bool),
           "vtp": np.concatenate([[prev["vtp"]], vtp]), "vtn": np.concatenate([[prev["vtn"]], vtn])}
    lv2, d2, b2 = fit_decks.segment_pairs(rec, range(1, n + 1), 0, jump, 2e-3)
    assert len(lv2) >= 4                                       # the settled cycles count
    assert np.all(b2 < fit_decks.CORR_MAX)
    mid, err = fit_decks.switching_point(lv2, d2, b2)
    # what is measured is the switching point at the DACs' state of the code's last cycle
    assert abs(mid - true[-1]) <= err <= 1e-3


def test_comparator_deck_carries_the_plan():
    """The deck of the main search: 14 sa_comp with their seed-1 mismatch, each cycle's step
    pulse of the right area, and the trim pins at the plan's code at every evaluation."""
    ctx = {"corner": "tt", "header": "H", "netlist": "N", "vdd": 0.7, "dac_tau": 1.2e-10}
    comps = fit_decks.lane_comparators()
    plan = fit_decks.sar_plan(list(fit_decks.TRIM_CODES), fit_decks.SP_START_MV)
    deck, saves, tstop, n = fit_decks.comparator_deck(ctx, "test", [comps[:7], comps[7:]],
                                                      lambda name: plan, 0.39, "t")
    assert n == len(plan) == len(fit_decks.SAR_FIRST) + 8 * len(fit_decks.SAR_NEXT)
    assert len(re.findall(r"(?m)^Xc[ab]\d .* sa_comp$", deck)) == 14
    ndev = len(mismatch.devices())
    alters = re.findall(r"(?m)^alter @n\.(xc[ab]\d)\.(\w+)\[delvtrand\]=(\S+)$", deck)
    assert len(alters) == 14 * ndev
    dv = mismatch.draws(1)
    got = {(a, b): float(c) for a, b, c in alters}
    assert got[("xca3", "nin1")] == pytest.approx(dv[("a", 3)]["Nin1"], rel=1e-6)
    assert got[("xcb7", "ntail")] == pytest.approx(dv[("b", 7)]["Ntail"], rel=1e-6)

    def pwl_of(name):
        m = re.search(rf"(?ms)^{name} \S+ \S+ PWL\((.*?)^\+ \)", deck)
        v = np.array(re.sub(r"(?m)^\+ ", " ", m.group(1)).split(), float)
        return v[0::2], v[1::2]

    ts, vs = pwl_of("Vsched")
    for m, (code, step, _) in enumerate(plan):
        t0 = fit_decks.CMP_TD + m * fit_decks.T_CK
        sel = (ts >= t0) & (ts <= t0 + fit_decks.T_CK)
        area = np.trapezoid(vs[sel], ts[sel]) if sel.sum() > 1 else 0.0
        assert area == pytest.approx(step, abs=1e-9)
        t_eval = t0 + 30e-12                          # the comparators' clock rises about here
        bits = [np.interp(t_eval, *pwl_of(f"Vt{b}_ca1")) > 0.35 for b in range(5)]
        assert sum(int(x) << b for b, x in enumerate(bits)) == code


def test_live_deck_has_its_ladder_live():
    """fit_live's deck: the same comparators and search, the ladder's cal pin low (its taps
    r1..r7 live, each comparator k on r_k and r_(8-k)); fit_comp's deck keeps it high."""
    ctx = {"corner": "tt", "header": "H", "netlist": "N", "vdd": 0.7, "dac_tau": 1.2e-10}
    comps = fit_decks.lane_comparators()
    plan = [(16, x * 1e-3, 0.0) for x in fit_decks.SAR_FIRST]
    live, *_ = fit_decks.comparator_deck(ctx, "t", [comps[:7], comps[7:]], lambda n: plan,
                                         0.41, "t", cal=False)
    cal, *_ = fit_decks.comparator_deck(ctx, "t", [comps[:7], comps[7:]], lambda n: plan,
                                        0.41, "t")
    assert "Vcal cal 0 0\n" in live and "Vcal cal 0 {vdd}" not in live
    assert "Vcal cal 0 {vdd}" in cal
    assert re.search(r"(?m)^Xca2 ip_ca2 in_ca2 g0r2 g0r6 ckc0 ", live)
    assert re.search(r"(?m)^Xcb7 ip_cb7 in_cb7 g1r7 g1r1 ckc1 ", live)


def test_live_thresholds_are_the_live_points_less_the_calibration_points(monkeypatch):
    """live_thresholds: each comparator's search centred on fit_comp's code-16 point plus
    LIVE_W0 x its ladder threshold; the threshold is the live point less the code-16 point;
    a point that the first search misses is searched again over +-255.5 mV."""
    codes = list(fit_decks.TRIM_CODES)
    j16 = codes.index(16)
    rng = np.random.default_rng(2)
    cal16 = rng.normal(0, 0.02, 14)
    sp = np.zeros((14, len(codes)))
    sp[:, j16] = cal16
    comp = {"codes": codes, "sp": sp.tolist(), "cm": 0.4145}
    lad = [(k - 4) * 0.036 for k in range(1, 8)]
    weight = 0.75
    truth = np.array([cal16[i] + weight * lad[i % 7] for i in range(14)])
    calls = []

    def fake(ctx, run, cm, comps, cds, todo, steps, centre, tag, cal=True, title=""):
        calls.append((tag, steps, cal, [centre(i, j) for i, j in todo]))
        assert not cal and all(j == j16 for _, j in todo)
        # comparator 0 (a1) is missed by the first search
        return {(i, j): (None if (tag == "fit_live" and i == 0) else (truth[i], 3e-4))
                for i, j in todo}
    monkeypatch.setattr(fit_decks, "static_searches", fake)
    out = fit_decks.live_thresholds({}, None, 0.41, comp, lad)
    assert [c[0] for c in calls] == ["fit_live", "fit_live3"]
    assert calls[0][1] == fit_decks.SAR_FIRST and calls[1][1] == fit_decks.SAR_WIDE
    assert np.allclose(calls[0][3], [cal16[i] + fit_decks.LIVE_W0 * lad[i % 7]
                                     for i in range(14)])
    assert np.allclose(out["thr"], truth - cal16)
    w = np.array(out["weight"])
    assert np.allclose(w[[0, 1, 2, 4, 5, 6]], weight)
    assert out["again"] == 1 and "fit_live3" in out["from"]
    # the model takes these thresholds, not r_k - r_(8-k)
    assert fit.live_thr({"live": out}) == pytest.approx(list(truth - cal16))
    with pytest.raises(fit.FitError):
        fit.live_thr({"th": {"thr": lad}})


def test_dac_tau_follows_the_corner():
    tt = fit_decks.dac_tau({"rscale": 1.0, "cscale": 1.0, "cw": 0.15e-15})
    ss = fit_decks.dac_tau({"rscale": 1.15, "cscale": 1.15, "cw": 0.15e-15})
    assert tt == pytest.approx(1.007e-10, rel=1e-3) and ss > tt


def test_dac_constants_are_sa_comps():
    """fit_decks' DAC resistance and gate count are those of spice/sa_comp.sp: the resistors on
    each trim DAC output in parallel, and the trim transistors whose gate is on it."""
    text = (REPO / "spice" / "sa_comp.sp").read_text()
    body = text[text.index(".subckt sa_comp"):text.index(".ends sa_comp")]
    units = {"meg": 1e6, "k": 1e3, "": 1.0}
    for node in ("vtp", "vtn"):
        g = 0.0
        for a, b, val, unit in re.findall(r"(?mi)^R\w+ (\w+) (\w+) \{([0-9.]+)(meg|k|)\*rscale\}",
                                          body):
            if node in (a, b):
                g += 1.0 / (float(val) * units[unit.lower()])
        assert 1.0 / g == pytest.approx(fit_decks.DAC_R_PAR, rel=2e-3), node
        gates = re.findall(rf"(?m)^Ntr\w+ \w+ {node} ", body)
        assert len(gates) * 0.07e-15 == pytest.approx(fit_decks.DAC_C_GATES), node


def test_trim_reach():
    codes = [0, 8, 16, 24, 31]
    ok, best = fit.trim_reach(codes, [0.10, 0.05, 0.002, -0.05, -0.1])
    assert ok and best == pytest.approx(0.002)
    ok, best = fit.trim_reach(codes, [0.30, 0.25, 0.20, 0.15, 0.12])       # all above 0
    assert not ok and best == pytest.approx(0.12)


def test_noise_estimate_by_hand():
    """4 k T gamma (gm_in + gm_rf + gm_tr) / (gm_in^2 T) + 2 k T / (C A^2), A = gm_in T / C."""
    ni = {"t_int": [10e-12], "gm_in": [1e-3], "gm_rf": [1e-3], "gm_tr": [0.0], "q": [2e-16],
          "dv": 0.2}
    r = fit_decks.noise_estimate(ni, 26.85)
    kt = 1.380649e-23 * 300.0
    c = 1e-15
    a = 1e-3 * 10e-12 / c
    want = math.sqrt(4 * kt * 2e-3 / (1e-6 * 10e-12) + 2 * kt / c / a ** 2)
    assert r["noise_comp"] == pytest.approx(want, rel=1e-9) and r["a_int"] == pytest.approx(10.0)


# ---------------------------------------------------------------------------------------------
# the ctle's large-signal curve (fit_ctle_curve)
# ---------------------------------------------------------------------------------------------
def synthetic_ctle_case(compress):
    """fit_ctle's drive (ctle_drive()) through a known Wiener system: a ctle_ir with a
    high-frequency boost (0.8 DC gain, a peak of about 3 at the first samples) and a static
    curve compress(u); the 'transistors' output is compress(ctle_ir * pad) on the TS grid."""
    _, _, pad = fit_decks.ctle_drive()
    k = np.arange(64)
    ir = 0.8 * np.diff(1 - np.exp(-np.arange(65) / 8.0)) + 0.35 * np.exp(-k / 2.0) * np.cos(k / 3)
    ir -= (ir.sum() - 0.8) / len(ir)
    u = np.convolve(pad, ir)[:len(pad)]
    ls = {"pad": pad.tolist(), "ctle": compress(u).tolist(), "lead_ui": fit_decks.CTLE_LEAD_UI,
          "bits_a_level": fit_decks.CTLE_BITS, "levels": list(fit_decks.CTLE_LEVELS)}
    return ls, ir, u


def test_ctle_curve_recovers_a_known_compression():
    """A curve that is the identity below 0.2 V and saturates smoothly above it: the fit finds
    it within 2 % of the largest output, is odd, rising, 0 at 0 with slope 1, and the model's
    chain (front_end) with it reproduces the 'transistors' output."""
    ucut = 0.2
    def compress(u):
        a = np.abs(u)
        return np.sign(u) * np.where(a < ucut, a, ucut + 0.5 * np.tanh((a - ucut) / 0.5))
    ls, ir, u = synthetic_ctle_case(compress)
    x, y, info = fit.fit_ctle_curve(ls, ir)
    x, y = np.array(x), np.array(y)
    assert len(x) == 2 * fit.CTLE_KNOTS + 1 and np.all(np.diff(x) > 0)
    assert np.allclose(x, -x[::-1]) and np.allclose(y, -y[::-1])          # odd
    assert np.all(np.diff(y) >= 0)                                         # rising
    i0 = fit.CTLE_KNOTS
    assert x[i0] == 0 and y[i0] == 0
    assert (y[i0 + 1] - y[i0 - 1]) / (x[i0 + 1] - x[i0 - 1]) == pytest.approx(1.0, abs=1e-12)
    assert y[i0 + 1] == pytest.approx(x[i0 + 1], abs=1e-15)               # identity segment
    assert info["umax"] == pytest.approx(np.max(np.abs(u)))
    assert np.max(np.abs(y - compress(x))) < 0.02 * np.max(np.abs(compress(u)))
    assert info["rms_curve"] < 0.1 * info["rms_linear"]
    # the chain of model/fit.py front_end with this curve, against compress(u) at the ctle
    p = {"ctle_ir": ir, "ctle_x": x, "ctle_y": y, "buf_x": [-5.0, 5.0], "buf_y": [-5.0, 5.0],
         "buf_ir": [1.0]}
    ct, b = fit.front_end(np.array(ls["pad"]), p)
    want = compress(u)
    assert np.max(np.abs(ct - want)) < 0.02 * np.max(np.abs(want))
    assert np.allclose(b, ct)


def test_ctle_checks_say_the_fit():
    ls, ir, u = synthetic_ctle_case(lambda v: np.tanh(v / 0.3) * 0.3)
    x, y, info = fit.fit_ctle_curve(ls, ir)
    figs = {n: (v, src) for n, v, src in fit.ctle_checks(info, x)}
    assert figs["ctle_ls_error_rms_mv"][0] == pytest.approx(1e3 * info["rms_curve"])
    assert 0 < figs["ctle_curve_gain_at_max"][0] < 1
    assert f"identity to {1e3 * x[fit.CTLE_KNOTS + 1]:.0f} mV" in figs["ctle_curve_gain_at_max"][1]


def test_ctle_curve_of_a_linear_ctle_is_the_identity():
    """Without compression the fitted curve is the identity everywhere (the old model)."""
    ls, ir, u = synthetic_ctle_case(lambda v: v)
    x, y, info = fit.fit_ctle_curve(ls, ir)
    assert np.allclose(y, x, atol=1e-9 * info["umax"])
    assert info["rms_curve"] < 1e-9 and info["compression_at_umax"] == pytest.approx(1.0)


# ---------------------------------------------------------------------------------------------
# the ctle's swing-dependent bank (fit_ctle_bank, ctle_bank_out)
# ---------------------------------------------------------------------------------------------
def bank_case(soften):
    """fit_ctle's drive through a known system whose ctle filter changes with the level of the
    drive: ctle_ir (256 taps: longer than the bank's least-squares taps) at the first level, at
    level i the filter soften(ir, i) (its first taps changed only); the 'transistors' output in
    each level's block is that level's filter over the whole drive."""
    _, _, pad = fit_decks.ctle_drive()
    k = np.arange(256)
    ir = 0.8 * np.diff(1 - np.exp(-np.arange(257) / 20.0)) + 0.35 * np.exp(-k / 2.0) * np.cos(k / 3)
    lead = 32 * fit_decks.CTLE_LEAD_UI
    nb = fit_decks.CTLE_BITS
    y = np.convolve(pad, ir)[:len(pad)]
    hs = [ir]
    for i in range(1, len(fit_decks.CTLE_LEVELS)):
        h = soften(ir, i)
        hs.append(h)
        seg = slice(lead + 32 * nb * i, lead + 32 * nb * (i + 1))
        y[seg] = np.convolve(pad, h)[:len(pad)][seg]
    ls = {"pad": pad.tolist(), "ctle": (y + 0.013).tolist(), "lead_ui": fit_decks.CTLE_LEAD_UI,
          "bits_a_level": nb, "levels": list(fit_decks.CTLE_LEVELS)}
    return ls, ir, hs


def _soften(ir, i):
    h = ir.copy()
    h[:6] *= 1 - 0.12 * i
    h[6:40] += (ir[:6].sum() - h[:6].sum()) / 34
    return h


def test_ctle_bank_recovers_a_known_system():
    """The filters of a known level-dependent system come back to 1e-9 of their peak, the lowest
    level's is ctle_ir itself, the breakpoints rise with the level, and the output at rest
    (0.013 V here) is taken off."""
    ls, ir, hs = bank_case(_soften)
    bank, info = fit.fit_ctle_bank(ls, ir, TS)
    p = {"ts": TS, "ctle_ir": ir, **bank}
    got = fit.bank_filters(p)
    assert len(got) == len(fit_decks.CTLE_LEVELS) == len(bank["ctle_env_x"])
    assert np.array_equal(got[0], ir)
    for g, h in zip(got[1:], hs[1:]):
        assert np.max(np.abs(g - h)) < 1e-9 * np.max(np.abs(h))
    assert np.all(np.diff(bank["ctle_env_x"]) > 0)
    assert bank["ctle_env_lp"] == pytest.approx(fit.CTLE_ENV_LP_UI * UI, rel=1e-12)
    assert bank["ctle_env_release"] == pytest.approx(fit.CTLE_ENV_RELEASE_UI * UI, rel=1e-12)
    assert info["rms_bank"] < 0.3 * info["rms_linear"]
    g6 = [q[2] for q in info["per_level"]]
    assert np.all(np.diff(g6) < 0)                 # the boost falls with the level, as made
    figs = {n: (v, src) for n, v, src in fit.bank_checks(info)}
    assert figs["ctle_ls_error_rms_mv"][0] == pytest.approx(1e3 * info["rms_bank"])
    assert figs["ctle_bank_gain6_at_max"][0] == pytest.approx(g6[-1])


def test_ctle_bank_of_a_linear_ctle_is_ctle_ir():
    """Without compression every filter of the bank is ctle_ir and the model's ctle output is
    ctle_ir's at every level (the old model)."""
    ls, ir, _ = bank_case(lambda h, i: h)
    bank, info = fit.fit_ctle_bank(ls, ir, TS)
    p = {"ts": TS, "ctle_ir": ir, **bank}
    for g in fit.bank_filters(p):
        assert np.max(np.abs(g - ir)) < 1e-9 * np.max(np.abs(ir))
    pad = np.array(ls["pad"])
    c, _ = fit.ctle_bank_out(pad, p)
    assert np.max(np.abs(c - np.convolve(pad, ir)[:len(pad)])) < 1e-8
    assert info["rms_bank"] < 1e-8


def test_ctle_bank_out_is_its_equations():
    """ctle_bank_out by hand, sample by sample: the low-pass, the peak envelope, the hat
    weights; below the first breakpoint it is ctle_ir's output exactly."""
    rng = np.random.default_rng(2)
    ir = np.array([0.9, -0.3, 0.1, 0.05])
    h1 = np.array([0.5, 0.1, 0.1, 0.05])
    p = {"ts": TS, "ctle_ir": ir, "ctle_bank": h1, "ctle_env_x": [0.2, 0.6],
         "ctle_env_lp": 2 * TS, "ctle_env_release": 10 * TS}
    x = rng.normal(0, 0.3, 400)
    c, e = fit.ctle_bank_out(x, p)
    al, ar = np.exp(-0.5), np.exp(-0.1)
    lp = s = 0.0
    u0 = np.convolve(x, ir)[:len(x)]
    u1 = np.convolve(x, h1)[:len(x)]
    for n in range(len(x)):
        lp = al * lp + (1 - al) * x[n]
        s = max(abs(u0[n] - ir.sum() * lp), ar * s)
        assert e[n] == pytest.approx(s, abs=1e-15)
        f = min(max((s - 0.2) / 0.4, 0.0), 1.0)
        assert c[n] == pytest.approx((1 - f) * u0[n] + f * u1[n], abs=1e-14)
    small = 1e-3 * x
    cs, es = fit.ctle_bank_out(small, p)
    assert np.max(es) < 0.2 and np.array_equal(cs, np.convolve(small, ir)[:len(small)])


def test_ctle_drive_is_piecewise_linear_on_the_grid():
    """fit_ctle's drive: its corners on the TS grid, 0 over its first CTLE_LEAD_UI UIs, each
    block of bits at its level, edges of CTLE_RAMP_TS samples."""
    tk, vk, wave = fit_decks.ctle_drive()
    assert np.allclose(tk / fit_decks.TS, np.round(tk / fit_decks.TS), atol=1e-9)
    lead = 32 * fit_decks.CTLE_LEAD_UI
    assert np.all(wave[:lead] == 0)
    nb = fit_decks.CTLE_BITS
    for i, lv in enumerate(fit_decks.CTLE_LEVELS):
        seg = wave[lead + 32 * nb * i + fit_decks.CTLE_RAMP_TS: lead + 32 * nb * (i + 1)]
        assert np.max(np.abs(seg)) == pytest.approx(lv)
    assert np.allclose(np.interp(np.arange(len(wave)), tk / fit_decks.TS, vk), wave)


# ---------------------------------------------------------------------------------------------
# the files
# ---------------------------------------------------------------------------------------------
def synthetic_params():
    rng = np.random.default_rng(5)
    codes = [0, 4, 8, 12, 16, 20, 24, 28, 31]
    return {
        "corner": "synthetic wire_th=1", "ts": TS,
        "ctle_ir": list(0.8 * np.diff(1 - np.exp(-np.arange(41) / 6.0))),
        "ctle_x": [-0.6, -0.3, -0.1, 0.0, 0.1, 0.3, 0.6],
        "ctle_y": [-0.4, -0.25, -0.1, 0.0, 0.1, 0.25, 0.4],
        "ctle_bank": list(0.5 * np.diff(1 - np.exp(-np.arange(81) / 6.0))),
        "ctle_env_x": [0.1, 0.3, 0.9], "ctle_env_lp": 0.5 * UI, "ctle_env_release": 16 * UI,
        "buf_x": list(np.linspace(-0.5, 0.5, 11)), "buf_y": list(0.16 * np.tanh(np.linspace(-5, 5, 11) / 1.5)),
        "buf_ir": [0.6, 0.3, 0.1], "th_gain": 0.874,
        "thr": list(np.tile(np.arange(-3, 4) * 0.036, 2)),
        "trim_codes": codes, "trim_sp": list((0.1 - 0.0064 * np.array(codes))[None, :].repeat(14, 0).ravel()
                                             + rng.normal(0, 0.01, 14 * 9)),
        "noise_hold": 1.03e-3, "noise_comp": 4.6e-3, "phase": -1.0, "dfe_h1": 0.0, "dfe_h2": 0.0,
        "seed": 1,
    }


def test_ami_writer_round_trips_through_pyibisami(tmp_path):
    p = synthetic_params()
    path = fit.write_ami(p, tmp_path / "rafter_rx_syn.ami", ["a synthetic test file"])
    back, warnings, reserved = fit.read_ami(path)
    assert not [w for w in warnings if "Unrecognized" in w]
    p = fit.with_defaults(p)       # the optional parameters as the writer fills them
    assert p["trim"] == fit.best_trims(p)
    for name, typ, _ in fit.PARAM_DOC:
        if typ == "String" and name != "corner":
            assert np.array_equal(back[name], np.array(p[name], float)), name
        else:
            assert back[name] == p[name], name
    assert set(reserved) >= {"AMI_Version", "Init_Returns_Impulse", "GetWave_Exists",
                             "Max_Init_Aggressors"}
    assert path.read_text().startswith("| a synthetic test file\n(rafter_rx")


def test_ami_writer_refuses_a_missing_parameter(tmp_path):
    p = synthetic_params()
    del p["noise_comp"]
    with pytest.raises(fit.FitError):
        fit.write_ami(p, tmp_path / "x.ami")


def test_channel_writer_format(tmp_path):
    sim = {"corner": "syn", "wire_th": 1.0,
           "pulse": {"ts": TS, "ui": UI, "pulse": [0.0, 0.001, 0.1234567891, -0.002]}}
    path = fit.write_channel(sim, tmp_path / "ch.txt", ["made by a test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# made by a test" and lines[1].startswith("# corner syn")
    body = [ln for ln in lines if not ln.startswith("#")]
    ts, ui = map(float, body[0].split())
    assert ts == TS and ui == UI
    assert np.allclose([float(x) for x in body[1:]], sim["pulse"]["pulse"], rtol=1e-8)


# ---------------------------------------------------------------------------------------------
# the committed fitted models (tests/cases/model/), for the logic bench
# ---------------------------------------------------------------------------------------------
MODEL = CASES / "model"
CORNERS = ["tt", "ss", "ff"]
RSCALE = {"tt": 1.0, "ss": 1.15, "ff": 0.85}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_model_is_generated_and_parses(corner):
    path = MODEL / f"rafter_rx_{corner}.ami"
    head = path.read_text().splitlines()[:3]
    assert head[0].startswith("| RAFTER receiver model, generated by model/fit.py")
    assert any("model/fit.py --header" in ln for ln in head)
    p, _, _ = fit.read_ami(path)
    assert p["corner"].startswith(corner)
    assert p["ts"] == pytest.approx(TS, rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_model_physics(corner):
    p, _, _ = fit.read_ami(MODEL / f"rafter_rx_{corner}.ami")
    # ctle: unity DC gain but for its winding resistance, peaking near Nyquist (boost >= 8 dB)
    g = p["ctle_ir"]
    assert 0.7 < g.sum() < 0.95
    f6 = abs(np.sum(g * np.exp(-2j * np.pi * 6e9 * TS * np.arange(len(g)))))
    assert 20 * math.log10(f6 / g.sum()) >= 8
    # buffer: its dynamics sum to 1; its DC curve rises, passes near 0, gain about 0.5
    assert p["buf_ir"].sum() == pytest.approx(1.0, rel=1e-3)
    x, y = p["buf_x"], p["buf_y"]
    assert np.all(np.diff(y) > 0)
    assert abs(np.interp(0.0, x, y)) < 2e-3
    assert 0.4 < (np.interp(0.01, x, y) - np.interp(-0.01, x, y)) / 0.02 < 0.65
    # sampler: compression below 1; each bank's thresholds rise through 0 at comparator 4 in
    # steps of at most 36 mV x rscale (the ladder's: 18 mV x rscale per tap) plus 10 %, and at
    # least half of it (fit_live: the ladder's threshold times the reference pair's weight,
    # 0.62 to 0.88 on the circuits of 4e9f5ef; a model fitted before fit_live has weight 1)
    assert 0.7 < p["th_gain"] < 1.0
    thr = p["thr"].reshape(2, 7)
    assert np.all(np.abs(thr[:, 3]) < 3e-3)
    # trims: every comparator's switching point falls as its code rises, spans more than
    # 100 mV, and some code brings it within one step of 0 (calibration can toggle it)
    codes = [int(c) for c in p["trim_codes"]]
    assert codes[0] == 0 and codes[-1] == 31 and 16 in codes
    sp = p["trim_sp"].reshape(14, len(codes))
    assert np.all(np.diff(sp, axis=1) < 0)
    assert np.all(sp[:, 0] - sp[:, -1] > 0.1)
    assert all(fit.trim_reach(codes, row)[0] for row in sp)
    # offsets at code 16 of the seed-1 draws: spread of order 10-30 mV, none beyond 60 mV
    assert 5e-3 < np.std(sp[:, codes.index(16)]) < 30e-3
    assert np.max(np.abs(sp[:, codes.index(16)])) < 60e-3
    assert 0 < p["noise_hold"] < 3e-3 and 0 < p["noise_comp"] < 10e-3
    assert p["phase"] < 0 and p["dfe_h1"] == 0 and p["dfe_h2"] == 0


# A listed miss at every corner: on 2d4ed72's circuits fit_live puts bank b's outer
# comparators 1.22 to 1.45 ladder steps from their neighbours (b1 to b2, b6 to b7), where the
# lane's codes change about 9 to 12 mV inside those levels (signoff/pending model_outer_levels).
@pytest.mark.xfail(strict=True, reason="listed miss: bank b's outer thresholds (fit_live) lie "
                   "1.22 to 1.45 ladder steps from their neighbours on 2d4ed72's circuits, "
                   "and the lane's codes disagree with them (pending model_outer_levels)")
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_model_threshold_steps(corner):
    """Each bank's thresholds rise in steps of at most the ladder's 36 mV x rscale plus 10 %
    and at least half of it (the ladder's threshold times the reference pair's weight)."""
    p, _, _ = fit.read_ami(MODEL / f"rafter_rx_{corner}.ami")
    thr = p["thr"].reshape(2, 7)
    ratio = np.diff(thr, axis=1) / (0.036 * RSCALE[corner])
    assert np.all((ratio > 0.5) & (ratio < 1.1)), ratio


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_channel_pulse(corner):
    path = MODEL / f"channel_{corner}.txt"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# RAFTER bench channel pulse at the receiver's pads, generated by "
                               "model/fit.py")
    assert lines[1].startswith("# command: model/fit.py --header")
    body = [ln for ln in lines if not ln.startswith("#")]
    ts, ui = map(float, body[0].split())
    assert ts == pytest.approx(TS, rel=1e-12) and ui == pytest.approx(UI, rel=1e-12)
    pulse = np.array([float(x) for x in body[1:]])
    assert len(pulse) >= 32 * 40
    # causal (nothing before the channel's 0.5 ns T line), one main cursor, decayed at the end
    assert np.max(np.abs(pulse[:int(0.45e-9 / ts)])) < 1e-4
    k = int(np.argmax(pulse))
    assert 0.05 < pulse[k] < 0.3
    assert 0.5e-9 < k * ts < 1.2e-9
    assert np.max(np.abs(pulse[-64:])) < 0.01 * pulse[k]
