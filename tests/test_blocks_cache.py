"""Tests of the blocks part computed once a corner (bench/blocks_cache.py), of the fit's
dead-trim search (bench/fit_decks.py comparators_of_seeds) and of the blocks bench after a
failed training (bench/rafter_bench.py corner_model). All fast: no simulation."""
import fcntl
import os
import shutil
import subprocess
import threading

import numpy as np
import pytest

import blocks_cache
import fit_decks

ROOT = blocks_cache.ROOT
PATCH = os.path.join(ROOT, "tests", "faults", "trim_pair_gate.patch")


def copy_inputs(dst):
    """The key's inputs of the project (its folders and files) under dst."""
    for d in blocks_cache.KEY_DIRS:
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dst, d),
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    for f in blocks_cache.KEY_FILES:
        os.makedirs(os.path.dirname(os.path.join(dst, f)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), os.path.join(dst, f))
    return str(dst)


def corner_ctx(run_dir, bench="blocks", vdd=0.7, param_extra=""):
    os.makedirs(run_dir, exist_ok=True)
    header = os.path.join(run_dir, "header.spice")
    netlist = os.path.join(run_dir, "cells.spice")
    with open(header, "w") as f:
        f.write(f"* tt wire_th=1.0\n.temp 25\n.param vdd={vdd}\n.param wire_th=1.0\n{param_extra}"
                f"* written in {run_dir}\n")
    with open(netlist, "w") as f:
        f.write(f"* The cells of bench {bench}\n.subckt x a b\nR1 a b 1k\n.ends\n"
                f".include {run_dir}/extra.sp\n")
    return {"corner": "tt", "vdd": vdd, "wire_th": 1.0, "header": header, "netlist": netlist,
            "dir": run_dir}


def test_key_same_inputs_other_run_folder_and_bench(tmp_path):
    a = blocks_cache.cache_key(ROOT, corner_ctx(str(tmp_path / "blocks_run"), "blocks"))
    b = blocks_cache.cache_key(ROOT, corner_ctx(str(tmp_path / "lane_run"), "lane"))
    assert a == b


def test_key_moves_with_corner_settings(tmp_path):
    a = blocks_cache.cache_key(ROOT, corner_ctx(str(tmp_path / "r1")))
    b = blocks_cache.cache_key(ROOT, corner_ctx(str(tmp_path / "r2"), vdd=0.63))
    c = blocks_cache.cache_key(ROOT, corner_ctx(str(tmp_path / "r3"),
                                                param_extra=".param cw=2e-16\n"))
    d_ctx = corner_ctx(str(tmp_path / "r4"))
    d_ctx["wire_th"] = 2.0
    d = blocks_cache.cache_key(ROOT, d_ctx)
    assert len({a, b, c, d}) == 4


def test_key_of_a_copy_is_the_same_and_the_trim_fault_misses(tmp_path):
    """signoff plants tests/faults/trim_pair_gate.patch in a copy of the project: the copy's
    key at the same inputs is the original's, and with the patch applied it is another."""
    ctx = corner_ctx(str(tmp_path / "run"))
    clean = blocks_cache.cache_key(ROOT, ctx)
    copy = copy_inputs(tmp_path / "copy")
    assert blocks_cache.cache_key(copy, ctx) == clean
    r = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert blocks_cache.cache_key(copy, ctx) != clean
    # and the cache of the copy is the copy's own
    assert blocks_cache.cache_root(copy).startswith(copy)


def fake_compute(calls, fail=False):
    def compute(ctx, figures):
        calls.append(ctx["dir"])
        if fail:
            raise RuntimeError("the part failed")
        d = ctx["dir"]
        files = {}
        for k, name in (("ami", "rafter_rx_tt.ami"), ("channel", "channel_tt.txt"),
                        ("so", "librafter_rx.so"), ("trace", "trace.txt")):
            files[k] = os.path.join(d, name)
            with open(files[k], "w") as f:
                f.write(f"{k} of {d}\n")
        b = ctx["logic_build"]
        os.makedirs(os.path.join(b, "obj"))
        for name in ("rafter_tb", "big.o"):
            with open(os.path.join(b, "obj", name), "w") as f:
                f.write(name)
        with open(os.path.join(b, "stamp"), "w") as f:
            f.write("digest\n")
        print("fit_x = 1.5", flush=True)
        print(f"from: fit_x: made in {d}", flush=True)
        figures["fit_x"] = 1.5
        return {"build": b, "trained": True, "train": {"h1": 0.25, "trim_0": 3.0},
                "figures": {"fit_x": 1.5}, "from": [], "ber": {"x": np.arange(3)},
                "timing": {"noise": {"phase0": 1e-12, "errors0": 0, "lo": 0.0, "hi": 2e-12,
                                     "codes0": np.arange(4)}}, **files}
    return compute


def run_shared(root, ctx, compute, bench="blocks"):
    figures = {}
    lines = []
    loop = blocks_cache.shared_blocks(ctx, figures, compute, bench,
                                      lambda k, v: print(f"{k} = {v}"),
                                      lambda t: print(f"from: {t}"), root=root)
    return loop, figures, lines


def test_compute_store_reuse_and_a_broken_cache(tmp_path, capsys):
    root = copy_inputs(tmp_path / "proj")
    calls = []
    loop, figs, _ = run_shared(root, corner_ctx(str(tmp_path / "b")), fake_compute(calls))
    first = capsys.readouterr().out
    assert calls == [str(tmp_path / "b")] and "fit_x = 1.5" in first
    key = blocks_cache.cache_key(root, corner_ctx(str(tmp_path / "b")))
    cdir = os.path.join(blocks_cache.cache_root(root), key)
    assert os.path.isfile(os.path.join(cdir, "manifest.json"))
    # the build is kept to its binary and stamp
    assert sorted(os.listdir(os.path.join(cdir, "logic_build", "obj"))) == ["rafter_tb"]
    assert loop["build"] == os.path.join(cdir, "logic_build")

    # the other bench at the same inputs: not computed, the same figures, its from: lines say so
    loop2, figs2, _ = run_shared(root, corner_ctx(str(tmp_path / "l"), "lane"),
                                 fake_compute(calls), "lane")
    second = capsys.readouterr().out
    assert calls == [str(tmp_path / "b")]
    assert "fit_x = 1.5" in second and figs2["fit_x"] == 1.5
    assert f"at the same inputs (blocks cache key {key[:16]})" in second
    assert f"] fit_x: made in {tmp_path / 'b'}" in second
    assert loop2["train"] == {"h1": 0.25, "trim_0": 3.0} and loop2["trained"] is True
    assert loop2["timing"]["noise"] == {"phase0": 1e-12, "errors0": 0.0, "lo": 0.0, "hi": 2e-12}
    assert loop2["ami"] == os.path.join(str(tmp_path / "l"), "blocks_reused", "rafter_rx_tt.ami")
    with open(loop2["ami"]) as f:
        assert f.read() == f"ami of {tmp_path / 'b'}\n"
    assert loop2["build"] == loop["build"]

    # a changed stored file: the cache is broken, removed and computed again
    with open(os.path.join(cdir, "files", "rafter_rx_tt.ami"), "a") as f:
        f.write("damaged\n")
    run_shared(root, corner_ctx(str(tmp_path / "l2"), "lane"), fake_compute(calls), "lane")
    third = capsys.readouterr().out
    assert calls[-1] == str(tmp_path / "l2")
    assert "is broken (files/rafter_rx_tt.ami missing or changed)" in third

    # no manifest (a run stopped while it computed): computed again
    os.remove(os.path.join(cdir, "manifest.json"))
    run_shared(root, corner_ctx(str(tmp_path / "l3"), "lane"), fake_compute(calls), "lane")
    assert calls[-1] == str(tmp_path / "l3")


def test_a_failed_part_stores_nothing(tmp_path):
    root = copy_inputs(tmp_path / "proj")
    calls = []
    with pytest.raises(RuntimeError):
        run_shared(root, corner_ctx(str(tmp_path / "b")), fake_compute(calls, fail=True))
    key = blocks_cache.cache_key(root, corner_ctx(str(tmp_path / "b")))
    assert not os.path.exists(os.path.join(blocks_cache.cache_root(root), key))
    run_shared(root, corner_ctx(str(tmp_path / "l"), "lane"), fake_compute(calls), "lane")
    assert calls == [str(tmp_path / "b"), str(tmp_path / "l")]


def test_the_second_bench_waits_for_the_lock(tmp_path, capsys):
    root = copy_inputs(tmp_path / "proj")
    ctx = corner_ctx(str(tmp_path / "l"), "lane")
    key = blocks_cache.cache_key(root, ctx)
    os.makedirs(blocks_cache.cache_root(root))
    calls = []
    with open(os.path.join(blocks_cache.cache_root(root), key + ".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)             # the other bench computes
        t = threading.Thread(target=run_shared, args=(root, ctx, fake_compute(calls), "lane"))
        t.start()
        t.join(1.0)
        assert t.is_alive() and calls == []       # it waits
    t.join()
    assert calls == [str(tmp_path / "l")]
    assert "waiting for its result" in capsys.readouterr().out


def test_off_and_behavioural_compute(tmp_path, monkeypatch):
    root = copy_inputs(tmp_path / "proj")
    calls = []
    ctx = corner_ctx(str(tmp_path / "b"))
    ctx["behavioural"] = True
    ctx["logic_build"] = str(tmp_path / "b" / "lb")
    run_shared(root, ctx, fake_compute(calls))
    assert not os.path.exists(blocks_cache.cache_root(root))
    monkeypatch.setenv("RAFTER_BLOCKS_CACHE", "0")
    ctx = corner_ctx(str(tmp_path / "c"))
    ctx["logic_build"] = str(tmp_path / "c" / "lb")
    run_shared(root, ctx, fake_compute(calls))
    assert len(calls) == 2 and not os.path.exists(blocks_cache.cache_root(root))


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


def test_a_result_that_cannot_be_stored_stands_and_the_other_computes(tmp_path, capsys):
    root = copy_inputs(tmp_path / "proj")
    calls = []
    compute = fake_compute(calls)

    def elsewhere(ctx, figures):
        loop = compute(ctx, figures)
        loop["build"] = str(tmp_path / "other_build")      # not the cache's: not stored
        return loop

    loop, figs, _ = run_shared(root, corner_ctx(str(tmp_path / "b")), elsewhere)
    assert figs["fit_x"] == 1.5 and "NOT stored for the other bench" in capsys.readouterr().out
    run_shared(root, corner_ctx(str(tmp_path / "l"), "lane"), fake_compute(calls), "lane")
    assert calls == [str(tmp_path / "b"), str(tmp_path / "l")]
