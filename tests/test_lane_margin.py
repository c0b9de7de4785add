"""Tests of the lane's decision margin in mV at the comparators (bench/lane_margin.py) on small
synthetic cases whose margin is known by construction."""
import numpy as np
import pytest

import lane_margin as lm
import model_loop
import prbs

UI = 1.0 / 12e9
VDD = 0.7


def _prbs7(n, state=0x7F):
    """n bits of PRBS7 as an array (bench/prbs.py's generator)."""
    return np.array(prbs.prbs7(n, state))


def test_signed_margins_of_known_values():
    lv = np.arange(14) * 0.01 - 0.03            # comparator i at (i - 3) x 10 mV
    held = [0.012, -0.004, 0.050, 0.031]
    bank = [0, 0, 1, 1]
    k = [4, 4, 1, 7]                            # levels 0, 0, 0.04, 0.10
    bits = [1, 0, 1, 0]
    m, level = lm.signed_margins(held, bank, k, bits, lv)
    assert np.allclose(level, [0.0, 0.0, 0.04, 0.10])
    assert np.allclose(m, [0.012, 0.004, 0.010, 0.069])
    # the wrong side of the threshold is negative
    m2, _ = lm.signed_margins([0.012], [0], [4], [0], lv)
    assert np.isclose(m2[0], -0.012)
    with pytest.raises(lm.MarginError):
        lm.signed_margins([0.0], [0], [8], [1], lv)


def test_dfe_k_is_the_logic_rule():
    """code >= K is the decision code - 3.5 - h1 s1 - h2 s2 > 0 of the cross-check DFE."""
    rng = np.random.default_rng(3)
    for h1, h2 in ((0.0, 0.0), (1.3, 0.4), (0.51, -0.26), (2.2, 0.9), (-0.7, 0.3)):
        codes = rng.integers(0, 8, 300)
        dec, _ = model_loop.dfe_decisions(codes, h1, h2, (1, 1))
        prev = np.concatenate([[1, 1], dec])
        k = lm.dfe_k(h1, h2, prev[1:-1], prev[:-2])
        assert np.array_equal((codes >= k).astype(int), dec)


def test_levels_interpolate_the_trim():
    thr = np.tile((np.arange(1, 8) - 4) * 0.036, 2)
    codes = [0, 16, 31]
    sp = np.tile([0.10, 0.0, -0.09], (14, 1))
    sp[3] = [0.12, 0.004, -0.1]
    trims = [16] * 14
    trims[3] = 8
    trims[10] = 24
    lv = lm.levels(thr, codes, sp.reshape(-1), trims)
    assert np.isclose(lv[3], 0.0 + (0.12 + 0.004) / 2)
    assert np.isclose(lv[10], thr[10] - 0.09 * 8 / 15)
    assert np.isclose(lv[0], thr[0])


def _synthetic_lane(nbits=120, h1=1.2, h2=0.4, n_star=77, star_mv=5.0, wrong=False, skip=2):
    """A lane whose held voltages sit 30 to 40 mV on the right side of the deciding comparator's
    threshold, except code n_star at star_mv (on the wrong side if wrong). Code n decides sent
    bit n (lag 0) and fires at (n + 2 skip + 0.5) UI; each bank's clock has `skip` edges before
    its first code."""
    rng = np.random.default_rng(7)
    bits = _prbs7(nbits)
    thr = np.tile((np.arange(1, 8) - 4) * 0.036, 2)
    off = rng.normal(0, 0.004, 14)
    lv = thr + off
    dec = {-2: 1, -1: 1}
    held = np.empty(nbits)
    codes = np.empty(nbits, dtype=int)
    for n in range(nbits):
        k = int(lm.dfe_k(h1, h2, dec[n - 1], dec[n - 2]))
        b = n % 2
        level = lv[b * 7 + k - 1]
        s = 2 * bits[n] - 1
        d = (star_mv * 1e-3 if n == n_star else 0.03 + 0.01 * rng.random())
        held[n] = level + s * (-d if (wrong and n == n_star) else d)
        codes[n] = int(lm.predicted_codes([held[n]], lv[b * 7:b * 7 + 7])[0])
        dec[n] = int(codes[n] >= k)
    # waveforms: the clocks rise linearly over 2 samples, the held nodes step 1 UI before
    dt = UI / 20
    t_end = (nbits + 2 * skip + 4) * UI
    t = np.arange(0, t_end, dt)
    w = {"time": t}
    for b, name in enumerate("ab"):
        fire = (np.arange(-skip, nbits // 2 + 2) * 2 + b + 2 * skip + 0.5) * UI
        ck = np.zeros_like(t)
        vd = np.zeros_like(t)
        for e, tf in enumerate(fire):
            ck += (np.clip((t - tf) / (2 * dt) + 0.5, 0, 1)
                   - np.clip((t - tf - UI) / (2 * dt) + 0.5, 0, 1))
            i = e - skip
            v = held[2 * i + b] if 0 <= 2 * i + b < nbits else 0.2 * (-1) ** e
            vd = np.where(t >= tf - UI, v, vd)
        w[f"v(xlane.ckc_{name})"] = ck * VDD
        w[f"v(xlane.th{name}_p)"] = 0.45 + vd / 2
        w[f"v(xlane.th{name}_n)"] = 0.45 - vd / 2
        for k in range(1, 8):
            w[f"v(xlane.xf{name}.r{k})"] = np.full_like(t, 0.35 + (k - 4) * 0.018)
    code_times = (np.arange(nbits) + 2 * skip + 0.5) * UI + 10 * UI
    counted = np.arange(16, nbits)
    return w, codes, code_times, counted, dec, bits, thr, off, h1, h2


def test_lane_margin_finds_the_known_smallest_distance():
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane()
    figs, worst, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off)
    assert abs(figs["margin_mv"] - 5.0) < 1e-6
    assert worst["bit"] == 77 and worst["bank"] == 1
    k = int(lm.dfe_k(h1, h2, dec[76], dec[75]))
    assert worst["comparator"] == k and figs["margin_comparator_index"] == 7 + k - 1
    assert abs(figs["margin_time_ns"] - (77 + 4.5) * UI * 1e9) < 1e-6
    # the lane's ladder taps equal the fit's thresholds here: the same figure
    assert abs(figs["margin_lane_taps_mv"] - 5.0) < 1e-6
    # the held nodes are flat for a UI around each edge: 5 ps early or late is the same
    assert abs(figs["margin_early_mv"] - 5.0) < 1e-6 and abs(figs["margin_late_mv"] - 5.0) < 1e-6
    assert figs["margin_thr_lane_vs_fit_mv"] < 1e-9
    assert figs["margin_match_a"] == 1.0 and figs["margin_match_b"] == 1.0
    assert figs["margin_against_decision_bits"] == 0
    assert figs["margin_bits"] == len(counted)


def test_lane_margin_is_negative_on_a_wrong_decision():
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane(n_star=60, wrong=True,
                                                                         star_mv=3.0)
    assert dec[60] != bits[60]
    figs, worst, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off)
    assert abs(figs["margin_mv"] + 3.0) < 1e-6
    assert worst["bit"] == 60 and worst["bank"] == 0


def test_lane_margin_fails_on_codes_that_the_held_voltages_do_not_give():
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane()
    rng = np.random.default_rng(1)
    bad = rng.integers(0, 8, len(codes))
    with pytest.raises(lm.MarginError):
        lm.lane_margin(w, VDD, bad, ct, counted, 0, dec, bits, h1, h2, thr, off)


def test_edge_match_judged_on_the_deciding_comparators():
    """The outer comparators of the lane switch inside the fit's levels (signoff/pending,
    model_outer_levels): captured codes that differ from the held voltage's code only at
    comparators 1, 2, 6 and 7 still match at the right offset when judged on the comparators
    that decide (clip 2..5), though they differ unclipped; codes wrong at comparator 4 and
    above fail."""
    rng = np.random.default_rng(7)
    lv = (np.arange(1, 8) - 4) * 0.036
    held = rng.uniform(-0.15, 0.15, 200)
    true = lm.predicted_codes(held, lv)
    j0 = 3
    codes = true[j0:j0 + 180].copy()
    # the outer comparators (levels of 1, 2, 6, 7) 16 mV inside: codes near them read one more
    # or one less, as the lane's at ff
    inner = lv + np.array([0.016, 0.016, 0, 0, 0, -0.016, -0.016])
    shifted = lm.predicted_codes(held, inner)[j0:j0 + 180]
    outer = (true[j0:j0 + 180] <= 2) | (true[j0:j0 + 180] >= 5)
    codes[outer] = shifted[outer]
    codes = np.where(rng.uniform(size=180) < 0.5, codes, true[j0:j0 + 180])
    codes[::3] = np.where(true[j0:j0 + 180][::3] <= 1, 2, codes[::3])   # more outer misses
    codes[::3] = np.where(true[j0:j0 + 180][::3] >= 6, 5, codes[::3])
    j, diff, runner, share, full = lm.match_edges(codes, held, lv, clip=(2, 5))
    assert j == j0 and diff == 0.0 and full > 0 and runner >= lm.MATCH_OTHER_CODES
    # every code at or above 4 read as 0: the deciding comparators disagree
    bad = np.where(true[j0:j0 + 180] >= 4, 0, codes)
    with pytest.raises(lm.MarginError):
        lm.match_edges(bad, held, lv, clip=(2, 5))
