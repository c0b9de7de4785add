"""The mismatch bench's own parts (bench/mismatch_bench.py), without ngspice: the comparators
of every seed and their draws in the decks, the trim step of a curve, and a calibration that
ends in the logic's FAIL state. The bench itself runs in the sign-off (`mismatch`)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "bench"))
sys.path.insert(0, str(REPO / "model"))

import fit_decks  # noqa: E402
import mismatch  # noqa: E402
import mismatch_bench  # noqa: E402
import model_loop  # noqa: E402


def test_eight_seeds_of_fourteen_comparators_and_seed_one_is_the_lane():
    allc = mismatch_bench.seed_comparators(mismatch_bench.SEEDS)
    assert len(allc) == 112
    assert len({c[0] for c in allc}) == 112                 # every instance name its own
    assert allc[:14] == fit_decks.lane_comparators()        # seed 1: the lane's, same names
    assert [c[0] for c in allc[:14]] == [f"c{b}{k}" for b in "ab" for k in range(1, 8)]
    assert {c[3] for c in allc} == set(range(1, 9))
    # trim_o order inside each seed: bank a comparators 1..7, then bank b
    assert [(c[1], c[2]) for c in allc[14:28]] == [(b, k) for b in "ab" for k in range(1, 8)]


def test_deck_alters_carry_each_comparators_own_seed():
    ctx = {"corner": "tt", "header": "H", "netlist": "N", "vdd": 0.7, "dac_tau": 1.2e-10}
    s1 = fit_decks.lane_comparators(1)
    s5 = fit_decks.lane_comparators(5)
    groups = [s1[:7], s5[7:]]                              # bank a of seed 1, bank b of seed 5
    plan = [(16, st * 1e-3, 0.0) for st in mismatch_bench.SAR_FINE]
    deck, _saves, _tstop, n = fit_decks.comparator_deck(ctx, "test", groups, lambda nm: plan,
                                                        0.39, "t")
    assert n == len(mismatch_bench.SAR_FINE)
    alters = {(a, b): float(c) for a, b, c in
              re.findall(r"(?m)^alter @n\.(x\w+?)\.(\w+)\[delvtrand\]=(\S+)$", deck)}
    ndev = len(mismatch.devices())
    assert len(alters) == 14 * ndev
    d1, d5 = mismatch.draws(1), mismatch.draws(5)
    assert alters[("xca3", "nin1")] == pytest.approx(d1[("a", 3)]["Nin1"], rel=1e-6)
    assert alters[("xcb7_s5", "ntail")] == pytest.approx(d5[("b", 7)]["Ntail"], rel=1e-6)
    assert d1[("b", 7)]["Ntail"] != pytest.approx(d5[("b", 7)]["Ntail"])
    # the draws have the specification's sigma (14 x 41 of them a seed)
    v = np.array([x for dv in d5.values() for x in dv.values()])
    assert abs(np.std(v) - mismatch.SIGMA) < 0.1 * mismatch.SIGMA


def test_local_step_is_the_slope_of_the_curve():
    codes = [0, 4, 8, 12, 16, 20, 24, 28, 31]
    sp = 0.1 - 0.005 * np.array(codes, float)              # 5 mV a code, falling
    for c in (0, 7, 16, 31):
        assert mismatch_bench.local_step(codes, sp, c) == pytest.approx(0.005)
    bent = np.where(np.array(codes) <= 16, 0.1 - 0.006 * np.array(codes),
                    0.1 - 0.006 * 16 - 0.004 * (np.array(codes) - 16))
    assert mismatch_bench.local_step(codes, bent, 10) == pytest.approx(0.006)
    assert mismatch_bench.local_step(codes, bent, 16) == pytest.approx(0.005)


def test_a_failed_calibration_is_reported_with_its_trims(tmp_path, monkeypatch):
    log = tmp_path / "train.log"
    lines = [f"trim_{i} = {i + 3}" for i in range(14)] + ["state = 5", "cause = 2",
                                                          "fail_index = 9"]
    log.write_text("\n".join(lines) + "\n")

    def failed(*a, **k):
        raise model_loop.LoopError("logic_bench.py failed (exit 1)")
    monkeypatch.setattr(mismatch_bench, "train", failed)
    trims, st = mismatch_bench.calibrate(str(tmp_path), "x.ami", "c.txt", "b")
    assert trims == [i + 3 for i in range(14)]
    assert st["trained"] is False and st["fail_index"] == 9


def test_a_broken_training_run_is_raised(tmp_path, monkeypatch):
    (tmp_path / "train.log").write_text("state = 2\n")    # neither trained nor the FAIL state

    def failed(*a, **k):
        raise model_loop.LoopError("logic_bench.py failed (exit 1)")
    monkeypatch.setattr(mismatch_bench, "train", failed)
    with pytest.raises(model_loop.LoopError):
        mismatch_bench.calibrate(str(tmp_path), "x.ami", "c.txt", "b")


def test_the_passes_of_seeds_two_to_eight():
    """Pass A reaches +-127 mV from 0 (about 6 sigma of the untrimmed offsets) and ends toggling
    1 mV apart; pass B's ends +-31 mV (42158c1's wider trim: the reach differs by up to 20 mV
    from the mean between comparators; +-15 mV before it), its predicted trim +-7.75 mV ending
    0.25 mV apart (the fine pass's bracket); each starts with two cycles for the kick-back on
    the DACs; 34 cycles a comparator, against the 48 + 7 of the coarse and fine passes they
    replace."""
    for st in (mismatch_bench.UNTRIM_STEPS, mismatch_bench.REACH_STEPS,
               mismatch_bench.PRED_STEPS, mismatch_bench.SAR_FINE):
        assert st[:2] == (0, 0) and st[-1] == 0
        assert list(st[2:-1]) == sorted(st[2:-1], reverse=True)
    assert sum(mismatch_bench.UNTRIM_STEPS) == 127 and mismatch_bench.UNTRIM_STEPS[-2] == 1
    assert sum(mismatch_bench.REACH_STEPS) == 31 and mismatch_bench.REACH_STEPS[-2] == 1
    assert sum(mismatch_bench.PRED_STEPS) == 7.75
    assert mismatch_bench.PRED_STEPS[-2] == mismatch_bench.SAR_FINE[-2] == 0.25
    cycles = (len(mismatch_bench.UNTRIM_STEPS) + len(mismatch_bench.REACH_CODES)
              * len(mismatch_bench.REACH_STEPS) + len(mismatch_bench.PRED_STEPS))
    assert cycles == 34


def test_mean_shape_curve_through_and_the_predicted_trim():
    codes = list(fit_decks.TRIM_CODES)
    c = np.array(codes, float)
    # two comparators: one bent (6 mV a code below 16, 4 above), one straight at 5 mV a code
    bent = np.where(c <= 16, -0.006 * (c - 16), -0.004 * (c - 16))
    sp = np.vstack([0.01 + bent, -0.02 - 0.005 * (c - 16)] + [bent] * 12)
    shape = mismatch_bench.mean_shape({"codes": codes, "sp": sp.tolist()})
    assert shape.shape == (32,) and shape[16] == pytest.approx(0.0, abs=1e-15)
    want = np.mean(sp - sp[:, [codes.index(16)]], axis=0)
    assert np.allclose(shape[codes], want)
    # through the measured points, the shape between them scaled to each interval
    pts = {0: 0.13, 16: 0.01, 21: -0.012, 31: -0.05}
    cur = mismatch_bench.curve_through(pts, shape)
    assert all(cur[k] == pytest.approx(v) for k, v in pts.items())
    assert np.all(np.diff(cur) < 0)
    a, b = 16, 21
    mid = 18
    assert cur[mid] == pytest.approx(pts[a] + (pts[b] - pts[a]) * (shape[mid] - shape[a])
                                     / (shape[b] - shape[a]))
    with pytest.raises(ValueError):
        mismatch_bench.curve_through({0: 0.1, 16: 0.0}, shape)
    # the predicted trim: where offset + shape is nearest 0
    for off in (0.0, 0.02, -0.03, 0.2, -0.2):
        t = mismatch_bench.predicted_trim(off, shape)
        assert abs(off + shape[t]) == pytest.approx(np.min(np.abs(off + shape)))
    assert mismatch_bench.predicted_trim(0.2, shape) == 31
    assert mismatch_bench.predicted_trim(-0.2, shape) == 0
    # a curve that does not fall is refused
    with pytest.raises(Exception):
        mismatch_bench.mean_shape({"codes": codes, "sp": (0.001 * np.tile(c, (14, 1))).tolist()})


def test_reach_is_each_end_against_code_16():
    codes = list(fit_decks.TRIM_CODES)
    row = 0.012 - 0.006 * (np.array(codes, float) - 16)
    up, down = mismatch_bench.reach(codes, row)
    assert up == pytest.approx(0.096) and down == pytest.approx(0.090)


def test_the_fractions_beyond_the_trim():
    """Each comparator's own reach, the untrimmed offsets Gaussian with the bench's sigma:
    P_k = Q(up_k / sigma) + Q(down_k / sigma) (zero mean), the comparators' fraction its mean,
    the lanes' the mean over the seeds of 1 - prod(1 - P_k) over each seed's comparators; with
    a mean, Q((up_k + mean) / sigma) + Q((down_k - mean) / sigma)."""
    from math import erfc, sqrt
    q = mismatch_bench.q_tail
    assert q(0.0) == pytest.approx(0.5)
    assert q(5.0) == pytest.approx(2.866515719e-7, rel=1e-6)    # the normal tail at 5 sigma
    assert q(-1.0) == pytest.approx(1.0 - q(1.0))
    sig = 0.02
    ups = [0.10, 0.12, 0.08, 0.11]
    downs = [0.09, 0.13, 0.10, 0.06]
    seeds = [1, 1, 2, 2]
    fc, fl, p = mismatch_bench.beyond_trim(ups, downs, seeds, sig)
    want = [0.5 * erfc(u / sig / sqrt(2)) + 0.5 * erfc(d / sig / sqrt(2))
            for u, d in zip(ups, downs)]
    assert np.allclose(p, want, rtol=1e-12)
    assert fc == pytest.approx(np.mean(want))
    lanes = [1 - (1 - want[0]) * (1 - want[1]), 1 - (1 - want[2]) * (1 - want[3])]
    assert fl == pytest.approx(np.mean(lanes))
    # the shorter end rules: comparator 3's 3-sigma down end against its 5.5-sigma up end
    assert p[3] == pytest.approx(q(3.0) + q(5.5)) and p[3] > 0.99 * q(3.0)
    # a mean moves the offsets towards one end: a positive mean needs the down end more
    fcm, flm, pm = mismatch_bench.beyond_trim(ups, downs, seeds, sig, 0.005)
    assert pm[3] == pytest.approx(q((0.11 + 0.005) / sig) + q((0.06 - 0.005) / sig))
    assert pm[3] > p[3] and fcm > fc and flm > fl
    # every comparator at 5 sigma both ways, fourteen a lane: about 8e-6 of lanes
    fc5, fl5, _ = mismatch_bench.beyond_trim([0.1] * 28, [0.1] * 28, [1] * 14 + [2] * 14, sig)
    assert fc5 == pytest.approx(2 * q(5.0))
    assert fl5 == pytest.approx(1 - (1 - 2 * q(5.0)) ** 14) and 7e-6 < fl5 < 9e-6
    for bad in (([0.1], [0.1, 0.1], [1], sig), ([], [], [], sig), ([0.1], [0.1], [1], 0.0)):
        with pytest.raises(ValueError):
            mismatch_bench.beyond_trim(*bad)


# ---- the seed list as a setting: the whole measure() with its simulations faked -------------
def _fake_offsets(seed):
    return np.random.default_rng(100 + seed).normal(0.0, 0.02, 14)


def _fake_sp(seed, i, code):
    """Each fake comparator linear, 5 mV a code falling, its offset at code 16 from the seed."""
    return float(_fake_offsets(seed)[i] - 0.005 * (code - 16))


def _fake_comp(seed, codes, cycles):
    sp = np.array([[_fake_sp(seed, i, c) for c in codes] for i in range(14)])
    return {"codes": list(codes), "sp": sp.tolist(), "error": np.full(sp.shape, 5e-4).tolist(),
            "redone": 0, "cycles": cycles, "seed": seed}


def _run_measure(tmp_path, monkeypatch, seeds):
    import fit as model_fit
    calls = {"static": []}

    class Runner:
        def __init__(self, d):
            self.cpu = {}

    def static(dctx, run, cm, comps, codes32, todo, steps, centre, tag):
        run.cpu[tag] = 0.5
        calls["static"].append((tag, len(todo), tuple(steps)))
        out = {}
        for n, c in todo:
            name, bank, k, s = comps[n]
            i = (0 if bank == "a" else 7) + k - 1
            out[(n, c)] = (_fake_sp(s, i, codes32[c]), 1.25e-4)
        return out

    def trims(wdir, ami, channel, build_dir, prof=None, stage=None):
        s = int(ami.rsplit("_s", 1)[1].split(".")[0])
        calls.setdefault("trained", []).append(s)
        # the code nearest 0 on each comparator's (linear) curve
        t = [int(np.clip(round(16 + o / 0.005), 0, 31)) for o in _fake_offsets(s)]
        return t, {"trained": True, "state": 4, "cause": 0, "fail_index": 0}

    sim = {"th": {"cm_hold": 0.39}, "comp": _fake_comp(1, fit_decks.TRIM_CODES, 66),
           "cpu": {"fit_comp_a": 2.0}}
    monkeypatch.setattr(fit_decks, "set_jobs", lambda n: None)
    monkeypatch.setattr(fit_decks, "Runner", Runner)
    monkeypatch.setattr(mismatch_bench, "seed1_fit", lambda *a: sim)
    monkeypatch.setattr(fit_decks, "deck_context", lambda *a: {"dac_tau": 1e-10})
    monkeypatch.setattr(fit_decks, "static_searches", static)
    monkeypatch.setattr(mismatch_bench, "build_logic", lambda *a: None)
    monkeypatch.setattr(model_fit, "fit", lambda sim: {"p": 1})
    models = {}

    def params(comp):
        models[comp["seed"]] = comp
        return {"seed": comp["seed"]}
    monkeypatch.setattr(model_fit, "comparator_params", params)
    monkeypatch.setattr(model_fit, "write_ami", lambda p, path, note: path)
    monkeypatch.setattr(model_fit, "write_channel", lambda sim, path, note: path)
    monkeypatch.setattr(mismatch_bench, "calibrate", trims)
    monkeypatch.setattr(mismatch_bench, "plot", lambda *a: None)
    figures, says = {}, []
    ctx = {"corner": "tt", "dir": str(tmp_path), "header": "H", "netlist": "N", "wire_th": 1.0}
    mismatch_bench.measure(ctx, lambda k, v: figures.__setitem__(k, v), says.append, seeds)
    calls["models"] = models
    return figures, says, calls


def test_another_seed_list_runs_to_the_end(tmp_path, monkeypatch):
    """Seeds 9 to 16 (no seed 2, no seed 1): every figure and every note, no KeyError; the fit
    is still seed 1's, its comparators not counted."""
    seeds = tuple(range(9, 17))
    figures, says, calls = _run_measure(tmp_path, monkeypatch, seeds)
    tags = [c[0] for c in calls["static"]]
    assert tags[:3] == ["mmA", "mmB_ends", "mmB_trim"]
    assert [c[1] for c in calls["static"][:3]] == [112, 224, 112]
    assert sorted(calls["trained"]) == list(seeds)
    # every trim is the predicted code (linear fake comparators): no fine pass
    assert figures["trim_at_predicted"] == 112 and figures["fine_pass"] == 0
    assert "mm_trim" not in tags
    # each seed's model: the curve at every code, through the fake's own points
    for s in seeds:
        m = calls["models"][s]
        assert m["codes"] == list(range(32))
        assert np.allclose(np.array(m["sp"])[3], [_fake_sp(s, 3, c) for c in range(32)])
    assert figures["trim_reach_up_min_mv"] == pytest.approx(80.0)
    assert figures["trim_reach_down_min_mv"] == pytest.approx(75.0)
    assert figures["trim_reach_min_mv"] == pytest.approx(75.0)
    assert figures["trim_reach_min_sigma"] == pytest.approx(
        75.0 / figures["offset_untrimmed_sigma_mv"])
    # the fractions beyond the trim from each fake comparator's own reach (80 mV up, 75 down)
    sig = 1e-3 * figures["offset_untrimmed_sigma_mv"]
    q = mismatch_bench.q_tail
    pk = q(0.080 / sig) + q(0.075 / sig)
    assert figures["trim_beyond_comparator_frac"] == pytest.approx(pk, rel=1e-9)
    assert figures["trim_beyond_lane_frac"] == pytest.approx(1 - (1 - pk) ** 14, rel=1e-9)
    mu = 1e-3 * figures["offset_untrimmed_mean_mv"]
    pm = q((0.080 + mu) / sig) + q((0.075 - mu) / sig)
    assert figures["trim_beyond_comparator_frac_at_mean"] == pytest.approx(pm, rel=1e-9)
    assert figures["trim_beyond_lane_frac_at_mean"] == pytest.approx(1 - (1 - pm) ** 14,
                                                                      rel=1e-9)
    assert figures["comparators"] == 112
    for s in seeds:
        assert f"seed{s}_trimmed_mv" in figures and f"seed{s}_untrimmed_mv" in figures
    assert "seed1_trimmed_mv" not in figures and "seed2_trimmed_mv" not in figures
    text = "\n".join(says)
    assert "seeds 9 to 16" in text and "pass A" in text
    assert "fit_comp_a/_b" not in text.split("offset_untrimmed_mv:")[1].split("\n")[0]
    lines = (tmp_path / "mismatch" / "offsets.txt").read_text().splitlines()[2:]
    assert len(lines) == 112 and {int(x.split()[0]) for x in lines} == set(seeds)


def test_the_specifications_seeds_and_a_short_list(tmp_path, monkeypatch):
    figures, says, calls = _run_measure(tmp_path / "a", monkeypatch, mismatch_bench.SEEDS)
    assert [c[1] for c in calls["static"][:3]] == [98, 196, 98] and figures["comparators"] == 112
    assert "the specification's" in says[0]
    # seed 1's fourteen have no predicted trim: the fine pass measures them at their trims
    assert figures["fine_pass"] == 14 and figures["trim_at_predicted"] == 98
    assert calls["static"][3][0] == "mm_trim" and calls["static"][3][1] == 14
    figures, says, calls = _run_measure(tmp_path / "b", monkeypatch, (1,))
    assert [c[0] for c in calls["static"]] == ["mm_trim"] and figures["comparators"] == 14
    figures, says, calls = _run_measure(tmp_path / "c", monkeypatch, (3,))
    assert [c[1] for c in calls["static"][:3]] == [14, 28, 14] and figures["comparators"] == 14


def test_the_seed_setting_is_read_or_refused(monkeypatch):
    assert mismatch_bench.parse_seeds("9 10 11") == (9, 10, 11)
    assert mismatch_bench.parse_seeds("9,10, 12") == (9, 10, 12)
    for bad in ("", " ", "9 x", "0 1", "3 3", "-2"):
        with pytest.raises(ValueError):
            mismatch_bench.parse_seeds(bad)
    assert mismatch_bench.seed_span(range(9, 17)) == "9 to 16"
    assert mismatch_bench.seed_span((1, 5)) == "1 5"
    # main() refuses a bad setting before it looks for signoff's context (exit 1, no default)
    monkeypatch.setenv(mismatch_bench.SEEDS_ENV, "9 9")
    assert mismatch_bench.main([]) == 1


def test_the_seed_one_fit_is_the_whole_fits_decks_but_the_front_ends_noise(tmp_path,
                                                                           monkeypatch):
    """seed1_fit() calls the fit's deck functions as fit_decks.simulate() calls them, with the
    same inputs, less frontend_noise (fit_fnoise: noise_in_measured, which this bench's models
    do not take), and returns what model/fit.py fit() and write_channel() read as simulate()
    returns it."""
    calls = []

    def fake(name, result):
        def f(ctx, run, *args):
            calls.append((name, args))
            return result
        return f

    ctx = {"corner": "tt", "header": "/h", "netlist": "/n", "vdd": 0.7, "temp": 25.0,
           "wire_th": 1.0, "dac_tau": 1e-10}
    monkeypatch.setattr(fit_decks, "deck_context", lambda *a: dict(ctx))
    monkeypatch.setattr(fit_decks, "capacitances",
                        fake("cap", {"c_comp_side": 1e-15, "c_hold_diff": 2e-15}))
    monkeypatch.setattr(fit_decks, "frontend_ac",
                        fake("ac", {"cm_ctle": 0.4, "cm_pad": 0.5, "cm_buf": 0.45}))
    monkeypatch.setattr(fit_decks, "buffer_dc", fake("dc", {"x": [0, 1], "y": [0, 1]}))
    monkeypatch.setattr(fit_decks, "frontend_ctle", fake("ctle", {"ls": 1}))
    monkeypatch.setattr(fit_decks, "pad_pulse", fake("pulse", {"pulse": [0.1]}))
    th = {"cm_hold": 0.39, "noise_inputs": {}}
    cn = {"noise_comp": 3e-3, "noise_comp_ci": [2e-3, 4e-3], "from": "cn"}
    monkeypatch.setattr(fit_decks, "_th_then_comp",
                        fake("th_comp", (th, {"sp": 1}, {"thr": 2}, cn)))
    monkeypatch.setattr(fit_decks, "hold_noise",
                        fake("hnoise", {"noise_hold": 1e-3, "from": "hn"}))
    monkeypatch.setattr(fit_decks, "frontend_noise", fake("fnoise", {"noise_in": 1e-4,
                                                                     "from": "fn"}))
    monkeypatch.setattr(fit_decks, "noise_estimate",
                        lambda ni, t: {"noise_comp": 3e-3, "gm_in": 1e-3, "t_int": 1e-11,
                                       "c_int": 1e-15, "gamma": 1.0})
    whole = fit_decks.simulate(str(tmp_path / "w"), "/h", "/n", "tt")
    c_whole = sorted(calls, key=repr)
    calls.clear()
    part = mismatch_bench.seed1_fit(str(tmp_path / "p"), {"header": "/h", "netlist": "/n",
                                                          "corner": "tt"},
                                    fit_decks.Runner(str(tmp_path / "p")))
    c_part = sorted(calls, key=repr)
    assert [c for c in c_whole if c[0] != "fnoise"] == c_part
    assert "fnoise" in [c[0] for c in c_whole] and "fnoise" not in [c[0] for c in c_part]
    for k in ("corner", "wire_th", "ts", "ui", "ac", "dc", "ctle_ls", "pulse", "th", "comp",
              "live"):
        assert part[k] == whole[k], k
    for k in ("noise_hold", "noise_comp"):
        assert part["noise"][k] == whole["noise"][k]
