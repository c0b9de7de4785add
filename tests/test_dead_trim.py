"""Tests of the fit's dead-trim search (bench/fit_decks.py comparators_of_seeds: a trim that
moves no switching point is searched through its codes once) and of the blocks bench after a
failed training (bench/rafter_bench.py corner_model). All fast: no simulation."""
import numpy as np
import pytest

import fit_decks


# ---------------------------------------------------------------------------------------------
# the dead trim
# ---------------------------------------------------------------------------------------------
def test_dead_suspects_and_dead_trims():
    far = [(0, 0), (0, 8), (1, 0), (2, 3), (2, 8)]
    assert fit_decks.dead_suspects(far, 3, 9) == [0]
    sp = np.full((3, 9), np.nan)
    err = np.full((3, 9), 5e-4)
    sp[0, 0], sp[0, 8] = 10e-3, 24.5e-3
    sp[1, 0], sp[1, 8] = 100e-3, -80e-3
    sp[2, 0] = 1e-3
    assert fit_decks.dead_trims(sp, err, [0, 1, 2]) == {0: pytest.approx(17.25e-3)}


def searches_of(monkeypatch, found_main, found_static, found_dead=None):
    """comparators_of_seeds with the decks replaced: analyse_main returns the points of
    found_main(i, j) for the main decks (the others to redo, far: their search saw one kind of
    decision) and of found_dead(row, j) for the dead-trim decks (names d...); static_searches
    finds every point at the centre it is given plus found_static(i, j, tag), or misses it for
    None. Returns the decks' and the static searches' calls and the result."""
    codes = list(fit_decks.TRIM_CODES)
    nc = len(codes)
    calls = []

    def comparator_runs(ctx, run, cm, title, decks, plan_of):
        calls.append(("decks", [t for t, _ in decks], [[c[0] for c in g] for _, gs in decks
                                                       for g in gs], plan_of("x")))
        return {}, 66

    def analyse_main(rec, comps, codes_, plan):
        found = found_dead if comps[0][0].startswith("d") else found_main
        sp = np.full((len(comps), nc), np.nan)
        err = np.full((len(comps), nc), np.nan)
        guess, seen, redo = {}, {}, []
        for i in range(len(comps)):
            for j in range(nc):
                v = found(i, j)
                guess[(i, j)] = 0.05
                if v is None:
                    redo.append((i, j))
                    seen[(i, j)] = False
                else:
                    sp[i, j], err[i, j] = v, 5e-4
                    seen[(i, j)] = True
        return sp, err, guess, seen, redo

    def static_searches(ctx, run, cm, comps, codes_, todo, steps, centre, tag):
        calls.append((tag, list(todo), steps))
        got = {(i, j): found_static(i, j, tag) for i, j in todo}
        return {k: None if v is None else (centre(*k) + v, 5e-4) for k, v in got.items()}

    monkeypatch.setattr(fit_decks, "comparator_runs", comparator_runs)
    monkeypatch.setattr(fit_decks, "analyse_main", analyse_main)
    monkeypatch.setattr(fit_decks, "static_searches", static_searches)
    ctx = {"dac_tau": 1e-10}
    out = fit_decks.comparators_of_seeds(ctx, None, 0.3, (1,), lambda s: "fit_comp", "fit_comp")
    return calls, out[1]


def test_a_healthy_search_is_unchanged(monkeypatch):
    """No comparator out of reach at both end codes: after the main decks the searches again
    are only fit_comp2 (near) and fit_comp3 (far), as before the dead-trim search, and nothing
    is marked dead."""
    # comparator 3 out of reach at code 0 only (far), comparator 5 missed at code 16
    calls, out = searches_of(monkeypatch,
                             lambda i, j: None if (i, j) in ((3, 0), (5, 4)) else 0.01 * j,
                             lambda i, j, tag: 0.0)
    assert [c[0] for c in calls] == ["decks", "fit_comp3"]
    assert calls[0][1] == ["fit_comp_a", "fit_comp_b"]
    assert calls[1][1] == [(3, 0), (5, 4)] and calls[1][2] == fit_decks.SAR_WIDE
    assert out["dead_trims"] == [] and "DEAD TRIM" not in out["from"]
    assert out["from"].endswith("; 2 points again at static codes (fit_comp2*.sp, +-4 mV, 0; "
                                "fit_comp3*.sp, +-255.5 mV, 2)")


def test_a_dead_trim_is_searched_through_its_codes_once(monkeypatch):
    """Every point of comparators 0 and 7 out of reach (a trim that moves nothing): they are
    searched again in one deck through every code (code 0 over the wide range, each later one
    from the point before it), not each point over the wide range; a point that this misses
    goes on to the wide search; both trims are printed dead (ends 2 mV apart)."""
    dead = (0, 7)

    def found_dead(n, j):
        if (n, j) == (1, 3):                   # comparator 7 at code 12: missed
            return None
        return 0.010 + 0.00025 * j

    calls, out = searches_of(monkeypatch, lambda i, j: None if i in dead else 0.01 * j,
                             lambda i, j, tag: 0.0, found_dead)
    assert [c[0] for c in calls] == ["decks", "decks", "fit_comp3"]
    tags, groups, plan = calls[1][1], calls[1][2], calls[1][3]
    assert tags == ["fit_compd_0"] and groups == [["dca1", "dcb1"]]
    first = [p for p in plan if p[0] == 0]
    assert [p[1] * 1e3 for p in first] == list(fit_decks.SAR_DEAD_FIRST)
    assert all(p[2] == 0.0 for p in plan) and len(plan) == 12 + 8 * len(fit_decks.SAR_NEXT)
    assert calls[2][1] == [(7, 3)] and calls[2][2] == fit_decks.SAR_WIDE
    assert out["sp"][0][3] == pytest.approx(0.01075) and out["sp"][7][3] == pytest.approx(0.0)
    assert out["dead_trims"] == ["ca1", "cb1"] and "DEAD TRIM of ca1, cb1" in out["from"]
    assert ("18 points again: 17 from the search again at every code of the 2 comparators out "
            "of reach at both end codes") in out["from"]
    assert "the rest at static codes (fit_comp2*.sp, +-4 mV, 0; fit_comp3*.sp, +-255.5 mV, 1)" \
        in out["from"]


# ---------------------------------------------------------------------------------------------
# the blocks bench after a failed training
# ---------------------------------------------------------------------------------------------
def test_no_timing_or_error_rate_without_a_training(monkeypatch, tmp_path, capsys):
    import model_loop
    import rafter_bench
    train = {"h1": 0.0, "h2": 0.0, "level": 0.0, "cause": 2, "fail_index": 3,
             **{f"trim_{i}": 16 for i in range(14)}}
    loop = {"figures": {"fit_trim_unreachable": 11}, "from": [], "trained": False,
            "train": train, "trace": str(tmp_path / "trace.txt"), "ami": "m.ami"}
    monkeypatch.setattr(model_loop, "corner_model", lambda ctx, say: dict(loop))
    monkeypatch.setattr(rafter_bench, "plot_training", lambda ctx, trace: None)

    def never(*a):
        raise AssertionError("run without a training")

    monkeypatch.setattr(rafter_bench, "timing_margin", never)
    monkeypatch.setattr(rafter_bench, "ber_estimate", never)
    figures = {}
    got = rafter_bench.corner_model({"dir": str(tmp_path), "corner": "tt"}, figures)
    text = capsys.readouterr().out
    assert got["timing"] is None and got["ber"] is None
    assert figures["trained"] == 0 and figures["train_clocks"] == model_loop.TRAIN_CAP
    assert "log10_ber, ber_*: NOT computed: the logic did not train" in text
