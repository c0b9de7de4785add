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


# the synthetic comparators' integration window after each clock rise (ps): xp and xn 0.02 vdd
# down at 2 + 10 x 0.02 / 0.3 ps, the mean of on and op vdd/3 down at 8 + 9 x (1/3) / 0.5 ps
WIN = (2.0 + 10 * 0.02 / 0.3, 8.0 + 9 * (1 / 3) / 0.5)


def _comparator_nodes(w, t, name, fire):
    """xp, xn, on, op of the bank's seven comparators: at vdd in reset; from each clock rise
    tf, xp and xn fall 0.3 vdd over 10 ps from tf + 2 ps, on and op vdd/2 over 9 ps from
    tf + 8 ps (so that the mean of on and op is vdd/3 down at tf + 14 ps), all back at vdd when
    the clock falls (tf + 1 UI)."""
    x = np.zeros_like(t)
    o = np.zeros_like(t)
    for tf in fire:
        on = (t >= tf) & (t < tf + UI)
        x = np.where(on, np.clip((t - tf - 2e-12) / 10e-12, 0, 1) * 0.3 * VDD, x)
        o = np.where(on, np.clip((t - tf - 8e-12) / 9e-12, 0, 1) * 0.5 * VDD, o)
    for k in range(1, 8):
        for node, v in (("xp", x), ("xn", x), ("on", o), ("op", o)):
            w[f"v(xlane.xf{name}.xc{k}.{node})"] = VDD - v


def _synthetic_lane(nbits=120, h1=1.2, h2=0.4, n_star=77, star_mv=5.0, wrong=False, skip=2,
                    table=None, off=None):
    """A lane whose held voltages sit 30 to 40 mV on the right side of the deciding comparator's
    threshold, except code n_star at star_mv (on the wrong side if wrong). Code n decides sent
    bit n (lag 0) and fires at (n + 2 skip + 0.5) UI; each bank's clock has `skip` edges before
    its first code. table: the DFE's K per history (the second mode; None: the floor rule of
    h1, h2); off: the comparators' levels less their ladder thresholds (default: random offsets
    of 4 mV rms, as trimmed in the first mode)."""
    rng = np.random.default_rng(7)
    bits = _prbs7(nbits)
    thr = np.tile((np.arange(1, 8) - 4) * 0.036, 2)
    off = rng.normal(0, 0.004, 14) if off is None else np.asarray(off, float)
    lv = thr + off
    dec = {-2: 1, -1: 1}
    held = np.empty(nbits)
    codes = np.empty(nbits, dtype=int)
    for n in range(nbits):
        k = int(lm.deciding_k(h1, h2, dec[n - 1], dec[n - 2], table))
        b = n % 2
        level = lv[b * 7 + k - 1]
        s = 2 * bits[n] - 1
        d = (star_mv * 1e-3 if n == n_star else 0.03 + 0.01 * rng.random())
        held[n] = level + s * (-d if (wrong and n == n_star) else d)
        codes[n] = int(lm.predicted_codes([held[n]], lv[b * 7:b * 7 + 7])[0])
        dec[n] = int(codes[n] >= k)
    # waveforms: the clocks rise linearly over 2 samples, the held nodes step 1 UI before
    dt = UI / 200          # fine enough for the comparators' ps-scale windows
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
        _comparator_nodes(w, t, name, fire)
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


def test_decision_windows_are_read_from_the_comparator_nodes():
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane()
    figs, _, det = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off)
    assert figs["margin_window_start_ps"] == pytest.approx(WIN[0], abs=0.06)
    assert figs["margin_window_end_ps"] == pytest.approx(WIN[1], abs=0.06)
    assert figs["margin_no_window"] == 0
    # flat held nodes: the decision instant, the window's end and the 50 % rise agree
    assert figs["margin_edge50_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figs["margin_int_end_mv"] == pytest.approx(5.0, abs=1e-6)
    # the codes are the fit's levels' own: each edge's bracket, where the codes cross it, holds
    # its level; where they do not (no code on one side), no distance
    seen = 0
    for b, name in enumerate("ab"):
        for k in lm.OUTER:
            ef = det["banks"][b]["edge_fit"][k]
            mid, half, n_wrong = ef["dec"]
            d = figs[f"margin_edge_{name}{k}_mv"]
            if np.isfinite(mid):
                seen += 1
                assert n_wrong == 0 and abs(d) <= 1e3 * half + 1e-9
            else:
                assert np.isnan(d)
    assert seen >= 4
    assert figs["margin_edge_outer_missing"] == 8 - seen
    assert np.isfinite(figs["margin_edge_outer_max_mv"])


def test_margin_is_read_where_the_comparator_decides():
    """The held differential steps 3 mV down 1 ps after each comparator clock rise (as the held
    node moves after the clock): margin_mv, read over the comparators' integration windows, sees
    the step; margin_edge50_mv, at the clock's 50 % rise, does not."""
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane()
    t = w["time"]
    for b, name in enumerate("ab"):
        up = lm.crossings(t, w[f"v(xlane.ckc_{name})"], VDD / 2)
        step = np.zeros_like(t)
        for tf in up:
            step = np.where((t >= tf + 1e-12) & (t < tf + UI), 3e-3, step)
        w[f"v(xlane.th{name}_p)"] = w[f"v(xlane.th{name}_p)"] - step / 2
        w[f"v(xlane.th{name}_n)"] = w[f"v(xlane.th{name}_n)"] + step / 2
    figs, worst, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off)
    s77 = 2 * bits[77] - 1
    assert figs["margin_edge50_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figs["margin_mv"] == pytest.approx(5.0 - 3.0 * s77, abs=1e-6)
    assert figs["margin_int_end_mv"] == pytest.approx(5.0 - 3.0 * s77, abs=1e-6)


def test_code_edge_brackets_the_switch():
    h = np.array([-0.03, -0.01, 0.002, 0.004, 0.02, 0.05])
    mid, half, n = lm.code_edge(h, h > 0.003)
    assert (mid, half, n) == (pytest.approx(0.003), pytest.approx(0.001), 0)
    # one pair on the wrong side: the fewest misclassified
    y = h > 0.003
    y[1] = True
    mid, half, n = lm.code_edge(h, y)
    assert n == 1 and -0.03 - 1e-12 <= mid - half and mid + half <= 0.004 + 1e-12
    # no decision of one kind: no edge
    assert np.isnan(lm.code_edge(h, np.ones(6, bool))[0])


def test_lane_taps_weighed_as_the_fit_weighs_its_ladder():
    """thr_ladder: the fit's thresholds weigh its ladder's r_k - r_(8-k) (here 0.75, as fit_live
    finds at tt); the lane's taps' distance from that ladder is reported, and the lane-taps
    margin moves the levels by that distance times the weight."""
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane()
    lad = thr / 0.75
    figs, _, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off, lad)
    # the synthetic lane's taps give r_k - r_(8-k) = thr: 108 / 0.75 - 108 = 36 mV from the ladder
    assert figs["margin_thr_lane_vs_fit_mv"] == pytest.approx(36.0, abs=1e-6)
    assert figs["margin_mv"] == pytest.approx(5.0, abs=1e-6)
    # with the lane's taps at the fit's own ladder the two margins agree
    figs, _, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off, thr)
    assert figs["margin_lane_taps_mv"] == pytest.approx(figs["margin_mv"], abs=1e-9)


# ---------------------------------------------------------------------------------------------
# the second mode: the deciding comparator by the training's table, the placement's error
# ---------------------------------------------------------------------------------------------
def test_deciding_k_by_a_table():
    d1 = np.array([0, 0, 1, 1])
    d2 = np.array([0, 1, 0, 1])
    assert list(lm.deciding_k(0.1, 0.5, d1, d2, [2, 5, 3, 6])) == [2, 5, 3, 6]
    assert list(lm.deciding_k(0.1, 0.5, d1, d2)) == list(lm.dfe_k(0.1, 0.5, d1, d2))
    with pytest.raises(lm.MarginError):
        lm.deciding_k(0.1, 0.5, d1, d2, [2, 5, 3])
    with pytest.raises(lm.MarginError):
        lm.deciding_k(0.1, 0.5, d1, d2, [2, 5, 3, 9])


def test_place_errors_of_known_thresholds():
    """A comparator placed exactly on its target (its view x its own step thr / (k - 4)) has no
    error; one 3 mV above it, +3 mV; in the first mode (views k - 4) the error is the offset."""
    import flash2
    thr = np.tile((np.arange(1, 8) - 4) * 0.036, 2)
    views = flash2.second_mode_views(2400, 100, 500, 0)
    lv = np.array([views[i % 7 + 1] / 1024 * 0.036 for i in range(14)])
    lv[8] += 0.003
    e = lm.place_errors(lv, thr, views)
    assert sorted(e) == [i for i in range(14) if i % 7 != 3]
    assert all(abs(x) < 1e-9 for i, x in e.items() if i != 8) and e[8] == pytest.approx(3.0)
    off = np.linspace(-0.004, 0.004, 14)
    e1 = lm.place_errors(thr + off, thr, flash2.first_mode_views())
    assert all(x == pytest.approx(1e3 * off[i]) for i, x in e1.items())


def _second_mode_offsets():
    """Levels less ladder thresholds that put comparators 2, 3, 5, 6 of both banks at the
    second mode's targets of h1 = 0.1, h2 = 0.5 codes (36 mV a code): -0.6, -0.4, +0.4, +0.6
    codes, comparators 1 and 7 at -+2.9 codes (level 2.4), the spare at 0."""
    want = np.array([-2.9, -0.6, -0.4, 0.0, 0.4, 0.6, 2.9] * 2) * 0.036
    thr = np.tile((np.arange(1, 8) - 4) * 0.036, 2)
    return want - thr


def test_second_mode_margin_is_against_the_table_s_comparator():
    """The second mode's lane (levels at the speculative thresholds, the table [2, 5, 3, 6]):
    the known smallest distance, at its known comparator, and each comparator that decides is
    one of the table's."""
    table = [2, 5, 3, 6]
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane(
        h1=0.1, h2=0.5, table=table, off=_second_mode_offsets())
    figs, worst, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off,
                                    table=table)
    assert figs["margin_mv"] == pytest.approx(5.0, abs=0.05)
    assert worst["code_index"] == 77 and worst["comparator"] in table
    assert worst["comparator"] == table[2 * dec[76] + dec[75]]
    assert figs["margin_no_comparator_bits"] == 0
    # judged by the first mode's floor rule, the same decisions are not code >= K
    with pytest.raises(lm.MarginError, match="code >= K"):
        lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off)


def test_kept_inputs_give_the_second_mode_s_margin_again(tmp_path, capsys):
    """keep_inputs keeps the table and the views beside the waves; main() on them gives the
    same margin (by the table) and the placement errors, without the lane run."""
    import flash2
    table = [2, 5, 3, 6]
    w, codes, ct, counted, dec, bits, thr, off, h1, h2 = _synthetic_lane(
        h1=0.1, h2=0.5, table=table, off=_second_mode_offsets())
    figs, _, _ = lm.lane_margin(w, VDD, codes, ct, counted, 0, dec, bits, h1, h2, thr, off,
                                table=table)
    views = flash2.second_mode_views(2458, 102, 512, 0)
    path = lm.keep_inputs(str(tmp_path / "m.npz"), w, VDD, codes, ct, counted, 0, dec, bits, h1,
                          h2, "x.ami", [16] * 14, table=table, views=views)
    x = lm.load_inputs(path)
    assert x["table"] == table and x["views"] == views
    old = lm.keep_inputs(str(tmp_path / "o.npz"), w, VDD, codes, ct, counted, 0, dec, bits, h1,
                         h2, "x.ami", [16] * 14)
    assert lm.load_inputs(old)["table"] is None and lm.load_inputs(old)["views"] is None
    got = lm.lane_margin(x["w"], x["vdd"], x["lane_codes"], x["code_times"], x["counted"],
                         x["lag"], x["dec"], x["bits"], x["h1"], x["h2"], thr, off,
                         table=x["table"])[0]
    assert got["margin_mv"] == figs["margin_mv"]
