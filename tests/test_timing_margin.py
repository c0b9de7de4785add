"""Tests of the timing margin: the window of sampling phases in which the model makes no error
(bench/model_loop.py timing_window, model/ami_run.py PhaseOpener), on the committed fitted
models tests/cases/model/rafter_rx_{tt,ss,ff}.ami with their bench channels channel_*.txt.

The model is built once into a temporary folder. Each case stands in for the logic's training
with the model's own answers to it: the trims rafter_best_trim (the logic bench holds its
calibration within one code of them) and the taps rafter_ls_taps (its LMS within half a code).
The bits are the lane's (rafter_bench: its transmitted bits after its settling bits).

Physics, not echo: each expectation comes from what sampling at another phase means, not from
the model's own output: the window holds the phase where the logic trained and is under one
UI; one UI late (early) the model decides the next (previous) bit, so its errors are the
pattern's transitions; with no ISI (a front end without memory behind a trapezoid NRZ pulse)
the window is the bit less its edge crossings, wider than through the channel, and with noise
it widens as the edges steepen; a tap wrong by one code and more noise narrow it; a channel
delayed by whole samples delays the window by as much.
"""
import copy

import numpy as np
import pytest

import ami_run
import model_loop
import prbs
import rafter_bench

from conftest import ROOT

CASES = f"{ROOT}/tests/cases/model"
CORNERS = ["tt", "ss", "ff"]
UI = 1.0 / 12e9
FIRST = rafter_bench.SETTLE_BITS
LAST = len(rafter_bench.tx_bits())
SENT = np.array(prbs.prbs7(LAST + 256), dtype=int)
NOISE_OFF = {"noise_hold": 0.0, "noise_comp": 0.0}


# so: the model's library, built once a session (tests/conftest.py)


def files(corner):
    return f"{CASES}/rafter_rx_{corner}.ami", f"{CASES}/channel_{corner}.txt"


# trained() and window() keep their results by what they depend on (the library, the texts
# of the .ami and pulse files, trims, taps, noise; seed 1 throughout; not the run folder, which
# holds only the sweep's edited copies of the .ami): the window of a corner's committed model
# at its own trims and taps is what five tests take (test_window_holds_own_phase_under_one_ui
# and, noise-free, test_zero_isi_window_is_the_bit, test_a_tap_wrong_by_one_code_narrows and
# test_more_noise_narrows, which also takes the one with noise, and at tt
# test_a_delayed_channel_delays_the_window), and each computed it again; the zero-ISI window
# at 0.143 V without noise is both zero-ISI tests'. 17 of the file's 58 sweeps were repeats.
_memo = {}


def _text(path):
    with open(path) as fh:
        return fh.read()


def _kept(key, make):
    if key not in _memo:
        _memo[key] = make()
    return copy.deepcopy(_memo[key])


def trained(so, ami, channel):
    """(trims, h1, h2): the model's best trims and its least-squares taps at those trims."""
    def make():
        s = ami_run.SampleModel(so, ami, channel, 1)
        trims = [s.best_trim(i) for i in range(14)]
        for i, c in enumerate(trims):
            s.set_trim(i, c)
        h1, h2, _ = s.ls_taps(4000)
        s.close()
        return trims, h1, h2
    return _kept(("trained", so, _text(ami), _text(channel)), make)


def window(so, ami, channel, trims, h1, h2, wdir, noise):
    return _kept(("window", so, _text(ami), _text(channel), tuple(int(t) for t in trims),
                  float(h1), float(h2), bool(noise)),
                 lambda: model_loop.timing_window(so, ami, channel, trims, h1, h2, SENT, FIRST,
                                                  LAST, str(wdir), noise=noise, seed=1))


def edited_ami(path, src, values):
    with open(src) as fh:
        text = fh.read()
    path.write_text(ami_run.set_leaves(text, values))
    return str(path)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("noise", [True, False])
def test_window_holds_own_phase_under_one_ui(so, tmp_path, corner, noise):
    ami, ch = files(corner)
    trims, h1, h2 = trained(so, ami, ch)
    r = window(so, ami, ch, trims, h1, h2, tmp_path, noise)
    assert r["errors0"] == 0
    assert r["lo"] <= r["phase0"] <= r["hi"]
    assert 0 < r["width"] < UI
    assert abs(r["hi"] - r["lo"] - r["width"]) < 1e-18
    # the first phases outside are errors, one grid step beyond the edges
    assert r["fail_lo_errors"] > 0 and r["fail_hi_errors"] > 0
    assert abs(r["lo"] - r["fail_lo"] - r["step"]) < 1e-18
    assert abs(r["fail_hi"] - r["hi"] - r["step"]) < 1e-18
    assert r["step"] == pytest.approx(UI / 32 / 4, rel=1e-9)
    # every phase between the edges was decided and error-free
    inside = [e for ph, e, _ in r["scanned"] if r["lo"] - 1e-15 <= ph <= r["hi"] + 1e-15]
    assert len(inside) == round(r["width"] / r["step"]) + 1 and not any(inside)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_ui_off_decides_the_neighbour_bit(so, tmp_path, corner):
    """Held one UI late (early), code m sees the next (previous) bit, and the DFE's own
    decisions are then that bit's history: errors are exactly the pattern's transitions."""
    ami, ch = files(corner)
    trims, h1, h2 = trained(so, ami, ch)
    s = ami_run.SampleModel(so, ami, ch, 1)
    phase0, latency = s.phase_ps() * 1e-12, s.latency()
    s.close()
    op = ami_run.PhaseOpener(so, ami, ch, tmp_path, phase0, NOISE_OFF)
    for side in (-1, 1):
        s = op.open(phase0 + side * UI, 1)
        codes = model_loop.model_codes(s, trims, LAST - latency + 8)
        s.close()
        errors, _ = model_loop.model_errors(codes, SENT, latency, h1, h2, FIRST, LAST)
        transitions = int(np.sum(SENT[FIRST:LAST] != SENT[FIRST + side:LAST + side]))
        assert errors == transitions > (LAST - FIRST) // 4


def zero_isi(so, tmp_path, corner, amplitude):
    """The corner's sampler (thresholds, trim curves, noise) behind a front end without memory
    (ctle_ir one tap of 1, buf_ir one tap of 1, the fitted DC curve; no ctle bank, whose
    filters are the fitted ctle's), fed a trapezoid NRZ pulse with the transmitter's edges
    (25 ps 20-80 %, linear), 10 UI late: no ISI anywhere."""
    ami, ch = files(corner)
    zami = edited_ami(tmp_path / f"zero_isi_{corner}.ami", ami,
                      {"ctle_ir": "1", "buf_ir": "1", "ctle_bank": "", "ctle_env_x": ""})
    ts, ui, pulse = ami_run.read_pulse(ch)
    t = np.arange(len(pulse)) * ts
    tr = prbs.T20_80 / 0.6
    d = 10 * ui
    edge = lambda t0: np.clip((t - t0 + tr / 2) / tr, 0, 1)     # noqa: E731
    p = amplitude * (edge(d) - edge(d + ui))
    zch = ami_run.write_pulse(tmp_path / f"zero_isi_{corner}_{amplitude}.txt", ts, ui, p,
                              ["trapezoid NRZ pulse, tests/test_timing_margin.py"])
    return zami, str(zch)


@pytest.mark.parametrize("corner", CORNERS)
def test_zero_isi_window_is_the_bit(so, tmp_path, corner):
    ami, ch = files(corner)
    trims, h1, h2 = trained(so, ami, ch)
    through = window(so, ami, ch, trims, h1, h2, tmp_path / "ch", False)
    zami, zch = zero_isi(so, tmp_path, corner, 0.143)
    ztrims, z1, z2 = trained(so, zami, zch)
    assert abs(z1) < 0.05 and abs(z2) < 0.05           # no ISI: the least-squares taps vanish
    r = window(so, zami, zch, ztrims, 0.0, 0.0, tmp_path / "z", False)
    assert r["errors0"] == 0
    # the sign is right anywhere inside the bit: the crossings are at the bit's boundaries,
    # 0 and UI on the pulse's axis (it starts 10 UI late), moved only by the comparators'
    # residual offsets over the edge's slope (well under 2 ps here)
    lo = (r["lo"] + 0.5 * UI) % UI - 0.5 * UI
    hi = lo + r["width"]
    assert 0 < lo < 2e-12
    assert UI - 2e-12 < hi < UI
    assert r["width"] > through["width"] + 10e-12


@pytest.mark.parametrize("corner", CORNERS)
def test_zero_isi_noise_window_widens_with_the_edge_slope(so, tmp_path, corner):
    """The same noise against a steeper edge: the window with noise grows with the amplitude
    and stays within the noise-free one."""
    widths = []
    for a in (0.05, 0.143, 0.3):
        zami, zch = zero_isi(so, tmp_path, corner, a)
        ztrims, _, _ = trained(so, zami, zch)
        r = window(so, zami, zch, ztrims, 0.0, 0.0, tmp_path / f"z{a}", True)
        q = window(so, zami, zch, ztrims, 0.0, 0.0, tmp_path / f"q{a}", False)
        assert r["width"] <= q["width"]
        widths.append(r["width"])
    assert widths[0] < widths[1] < widths[2]


# ff is a listed miss on 2d4ed72's fit: h2 one code above the trained tap widens the window
# by one phase step (60.5 against 59.9 ps): the training's h2 is not the window's best there.
TAP_CORNERS = [c if c != "ff" else pytest.param(c, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: at ff on 2d4ed72's fit h2 + 1 widens the window by one "
    "phase step (60.5 against 59.9 ps)")) for c in CORNERS]


@pytest.mark.parametrize("corner", TAP_CORNERS)
def test_a_tap_wrong_by_one_code_narrows(so, tmp_path, corner):
    """A tap one code (one ladder step) off moves the threshold by a step for the bits whose
    history it weighs: h1 either way and h2 against its ISI narrow the window; h2 one code
    more does not widen it."""
    ami, ch = files(corner)
    trims, h1, h2 = trained(so, ami, ch)
    right = window(so, ami, ch, trims, h1, h2, tmp_path / "right", False)["width"]
    for a, b in ((h1 + 1, h2), (h1 - 1, h2), (h1, h2 - 1)):
        w = window(so, ami, ch, trims, a, b, tmp_path / "wrong", False)["width"]
        assert w < right, (a, b)
    assert window(so, ami, ch, trims, h1, h2 + 1, tmp_path / "h2p", False)["width"] <= right


@pytest.mark.parametrize("corner", CORNERS)
def test_more_noise_narrows(so, tmp_path, corner):
    ami, ch = files(corner)
    trims, h1, h2 = trained(so, ami, ch)
    with open(ami) as fh:
        text = fh.read()
    nh = float(ami_run.read_leaf(text, "noise_hold"))
    nc = float(ami_run.read_leaf(text, "noise_comp"))
    assert nh > 0 and nc > 0
    ami4 = edited_ami(tmp_path / "noise4.ami", ami, {"noise_hold": 4 * nh, "noise_comp": 4 * nc})
    w_off = window(so, ami, ch, trims, h1, h2, tmp_path / "off", False)["width"]
    w_on = window(so, ami, ch, trims, h1, h2, tmp_path / "on", True)["width"]
    w_4 = window(so, ami4, ch, trims, h1, h2, tmp_path / "on4", True)["width"]
    assert w_off >= w_on > w_4


@pytest.mark.parametrize("noise", [True, False])
def test_a_delayed_channel_delays_the_window(so, tmp_path, noise):
    """The channel's pulse 8 samples (UI/4) late: the model's phase and both edges move by
    exactly that, the width not at all (the grid moves with the phase)."""
    ami, ch = files("tt")
    trims, h1, h2 = trained(so, ami, ch)
    ts, ui, pulse = ami_run.read_pulse(ch)
    late = ami_run.write_pulse(tmp_path / "late.txt", ts, ui, np.concatenate([np.zeros(8), pulse]),
                               ["the tt channel pulse 8 samples late"])
    a = window(so, ami, ch, trims, h1, h2, tmp_path / "a", noise)
    b = window(so, ami, str(late), trims, h1, h2, tmp_path / "b", noise)
    assert a["phase0"] + 8 * ts < ui
    for k in ("phase0", "lo", "hi"):
        assert b[k] - a[k] == pytest.approx(8 * ts, abs=1e-16)
    assert b["width"] == pytest.approx(a["width"], abs=1e-16)
    assert b["latency"] == a["latency"]


def test_phase_opener_is_the_phase_parameter(so, tmp_path):
    """Code m of PhaseOpener.open(phase) is held at phase + m UI: inside the UI it gives the
    codes of the .ami with that phase set directly (noise and all, seed 1), whatever delay of
    the pulse it used; two UI later (the same bank) it gives that direct model's codes two on.
    (One UI on, code m + 1 of the direct model is the other bank's, with other comparators:
    the reason the opener delays the pulse rather than wrapping the phase.)"""
    ami, ch = files("tt")
    trims, _, _ = trained(so, ami, ch)
    op = ami_run.PhaseOpener(so, ami, ch, tmp_path / "op", 9.1e-12)
    nf = ami_run.PhaseOpener(so, ami, ch, tmp_path / "nf", 9.1e-12, NOISE_OFF)
    for ph in (0.3e-12, 9.1e-12, 30.0e-12, 61.7e-12, 83.0e-12):
        assert op.split(ph)[1] != 0 or abs(ph - 9.1e-12) < 2.7e-12
        direct = edited_ami(tmp_path / "direct.ami", ami, {"phase": ph})
        s = ami_run.SampleModel(so, direct, ch, 1)
        want = model_loop.model_codes(s, trims, 400)
        s.close()
        s = op.open(ph, 1)
        got = model_loop.model_codes(s, trims, 400)
        s.close()
        assert np.array_equal(got, want), ph
        direct_nf = edited_ami(tmp_path / "direct_nf.ami", ami, {"phase": ph, **NOISE_OFF})
        s = ami_run.SampleModel(so, direct_nf, ch, 1)
        want = model_loop.model_codes(s, trims, 400)
        s.close()
        s = nf.open(ph + 2 * UI, 1)
        got = model_loop.model_codes(s, trims, 400)
        s.close()
        assert np.array_equal(got[:-2], want[2:]), ph


def test_model_errors_counts_against_the_sent_bits():
    latency = -5
    codes = np.concatenate([np.zeros(-latency, dtype=int),
                            np.where(SENT == 1, 6, 1)])       # code m = sent bit m + latency
    e, margin = model_loop.model_errors(codes, SENT, latency, 0.0, 0.0, FIRST, LAST)
    assert e == 0 and margin == 2.5
    codes[100 - latency] = 7 - codes[100 - latency]
    assert model_loop.model_errors(codes, SENT, latency, 0.0, 0.0, FIRST, LAST)[0] == 1
    # a tap of 3 codes on the previous bit makes the decisions follow their own history
    e, _ = model_loop.model_errors(codes, SENT, latency, 3.0, 0.0, FIRST, LAST)
    assert e > 0
    with pytest.raises(model_loop.LoopError):
        model_loop.model_errors(codes[:200], SENT, latency, 0.0, 0.0, FIRST, LAST)


def test_leaf_editing_refuses_what_is_not_one_leaf():
    with open(files("tt")[0]) as fh:
        text = fh.read()
    assert float(ami_run.read_leaf(text, "phase")) < 0
    t2 = ami_run.set_leaves(text, {"phase": 1e-12, "buf_ir": "1"})
    assert float(ami_run.read_leaf(t2, "phase")) == 1e-12
    assert ami_run.read_leaf(t2, "buf_ir") == '"1"'
    with pytest.raises(ValueError):
        ami_run.set_leaves(text, {"no_such_leaf": 1})
    with pytest.raises(ValueError):
        ami_run.read_leaf(text + text, "phase")


# ---------------------------------------------------------------------------------------------
# the lane bench's part before its transient (rafter_bench.lane_blocks): only what its rows need
# ---------------------------------------------------------------------------------------------
BLOCKS_ONLY = [("frontend", "measure"), ("buf_margin", "measure"), ("th_margin", "measure"),
               ("channel_check", "run"), ("comp_margin", "measure"),
               ("reach_frontend", "short_channel"), ("reach_frontend", "phase_eye_check"),
               ("rafter_bench", "ber_estimate")]


class _StopLane(Exception):
    pass


def _stand_ins(monkeypatch, tmp_path, called, blocks_only_fail):
    """Every part of the blocks bench replaced by a recorder (no simulation): the blocks-only
    checks raise if blocks_only_fail, the lane's parts record their call."""
    import importlib
    train = {"h1": 0.25, "h2": 0.0, "level": 4.0, "ls_h1": 0.25, "ls_h2": 0.0,
             "train_clocks": 1000, **{f"trim_{i}": 16 for i in range(14)}}
    loop = {"figures": {}, "from": [], "trained": True, "train": train, "ami": "m.ami",
            "so": "m.so", "channel": "c.txt", "trace": str(tmp_path / "trace.txt"),
            "cm_hold": 0.4, "live": {},
            "profile": [("fit_decks", 1.0, 1.0, "stand-in"), ("fit", 0.1, 0.1, "stand-in"),
                        ("builds", 2.0, 1.5, "stand-in"), ("training", 3.0, 3.0, "stand-in")]}

    def record(name, result):
        def f(*a, **k):
            called.append(name)
            return result
        return f

    def refuse(name):
        def f(*a, **k):
            called.append(name)
            if blocks_only_fail:
                raise AssertionError(f"{name} run by the lane")
            return {} if name in ("channel_check.run", "rafter_bench.ber_estimate") else ({}, [])
        return f

    for mod, fn in BLOCKS_ONLY:
        m = rafter_bench if mod == "rafter_bench" else importlib.import_module(mod)
        monkeypatch.setattr(m, fn, refuse(f"{mod}.{fn}"))
    import tspc_margin
    monkeypatch.setattr(tspc_margin, "measure",
                        record("tspc_margin.measure", ({"tspc_hold_slack_ps": 20.0}, [])))
    monkeypatch.setattr(model_loop, "corner_model", record("model_loop.corner_model", loop))
    monkeypatch.setattr(rafter_bench, "timing_margin",
                        record("rafter_bench.timing_margin", {"noise": {}}))
    monkeypatch.setattr(rafter_bench, "plot_training", lambda ctx, trace: None)


def _ctx(tmp_path):
    return {"corner": "tt", "vdd": 0.7, "wire_th": 1.0, "dir": str(tmp_path),
            "header": "h.spice", "netlist": "n.spice", "parents": f"{ROOT}/spice"}


def test_lane_runs_none_of_the_blocks_only_checks(monkeypatch, tmp_path, capsys):
    """rafter_bench lane: its TSPC decks, the model, training and timing part, then its pre-run;
    none of the blocks bench's AC, margins, channel check, short-channel and phase-eye checks or
    error rate; a profile line for each of its stages."""
    called = []
    _stand_ins(monkeypatch, tmp_path, called, blocks_only_fail=True)

    def stop(deck, wdir, tag, **k):
        called.append(f"ngspice {tag}")
        raise _StopLane

    monkeypatch.setattr(rafter_bench, "run_ngspice", stop)
    with pytest.raises(_StopLane):
        rafter_bench.lane(_ctx(tmp_path), {})
    assert called == ["tspc_margin.measure", "model_loop.corner_model",
                      "rafter_bench.timing_margin", "ngspice pre"]
    text = capsys.readouterr().out
    stages = [ln.split()[1] for ln in text.splitlines() if ln.startswith("profile: ")]
    assert stages == ["tspc_margin", "fit_decks", "fit", "builds", "training", "training_plot",
                      "timing"]
    assert "from: log10_ber, ber_*: not computed by the lane bench" in text


def test_lane_at_doubled_wires_runs_the_th_margin_deck_too(monkeypatch, tmp_path, capsys):
    """rafter_bench lane at wire_th = 2 (a setting with no blocks run): the th margin deck as
    well, after its TSPC decks; still none of the other blocks-only checks."""
    called = []
    _stand_ins(monkeypatch, tmp_path, called, blocks_only_fail=True)
    import th_margin

    def th(*a, **k):
        called.append("th_margin.measure")
        return {"held_fraction_20ps": 0.9}, []

    monkeypatch.setattr(th_margin, "measure", th)

    def stop(deck, wdir, tag, **k):
        called.append(f"ngspice {tag}")
        raise _StopLane

    monkeypatch.setattr(rafter_bench, "run_ngspice", stop)
    ctx = _ctx(tmp_path) | {"wire_th": 2.0}
    with pytest.raises(_StopLane):
        rafter_bench.lane(ctx, {})
    assert called == ["tspc_margin.measure", "th_margin.measure", "model_loop.corner_model",
                      "rafter_bench.timing_margin", "ngspice pre"]
    text = capsys.readouterr().out
    stages = [ln.split()[1] for ln in text.splitlines() if ln.startswith("profile: ")]
    assert stages[:2] == ["tspc_margin", "th_margin"]


def test_blocks_still_runs_every_check(monkeypatch, tmp_path, capsys):
    """rafter_bench blocks: every check of its own, the error rate included, in its order."""
    called = []
    _stand_ins(monkeypatch, tmp_path, called, blocks_only_fail=False)
    loop = rafter_bench.blocks(_ctx(tmp_path), {})
    assert called == ["frontend.measure", "buf_margin.measure", "tspc_margin.measure",
                      "th_margin.measure", "channel_check.run", "model_loop.corner_model",
                      "rafter_bench.timing_margin", "rafter_bench.ber_estimate",
                      "comp_margin.measure", "reach_frontend.short_channel",
                      "reach_frontend.phase_eye_check"]
    assert loop["ber"] == {}
    text = capsys.readouterr().out
    stages = [ln.split()[1] for ln in text.splitlines() if ln.startswith("profile: ")]
    assert stages == ["frontend_ac", "buf_margin", "tspc_margin", "th_margin", "channel_check",
                      "fit_decks", "fit", "builds", "training", "training_plot", "timing",
                      "error_rate", "comp_margin", "short_channel", "phase_eye"]


# ---------------------------------------------------------------------------------------------
# the flash's second mode: the sweep by the training's table at the placed trims
# ---------------------------------------------------------------------------------------------
def test_model_errors_by_a_table():
    """model_errors with a table decides code >= K of the history: a code of 2 is a 1 after
    the history 00 (K = 2) and a 0 after 01 (K = 5)."""
    latency = 0
    d = SENT
    table = [2, 5, 3, 6]
    # each code just above its history's comparator when the bit is 1, just below when 0
    codes = np.array([table[2 * d[n - 1] + d[n - 2]] - (0 if d[n] else 1) if n >= 2 else 4
                      for n in range(len(d))])
    e, margin = model_loop.model_errors(codes, SENT, latency, 0.1, 0.5, FIRST, LAST, table)
    assert e == 0 and margin == 0.5
    # the first mode's floor rule (K = 3 4 4 5 for these taps) decides them otherwise
    assert model_loop.model_errors(codes, SENT, latency, 0.1, 0.5, FIRST, LAST)[0] > 0


def _second_training(so, ami, channel):
    """The names a second-mode training prints, from the model's own placement at its
    least-squares taps (bench/flash2_model.py training_names; no run of the logic)."""
    import flash2_model

    def make():
        s = ami_run.SampleModel(so, ami, channel, 1)
        try:
            trims = [s.best_trim(i) for i in range(14)]
            for i, c in enumerate(trims):
                s.set_trim(i, c)
            h1, h2, level = s.ls_taps(4000)
            names, _ = flash2_model.training_names(s, h1, h2, level,
                                                   {f"trim_{i}": c for i, c in enumerate(trims)})
        finally:
            s.close()
        return names
    return _kept(("second", so, _text(ami), _text(channel)), make)


@pytest.mark.parametrize("corner", CORNERS)
def test_second_mode_window_holds_its_own_phase(so, tmp_path, corner):
    """In the second mode (the placed trims, the table of the second mode's views) the model
    makes no error at its own phase and the window is open, under one UI, and the phase lies
    in it."""
    ami, channel = files(corner)
    t = _second_training(so, ami, channel)
    m = model_loop.train_mode(t)
    assert m["mode"] == 2
    r = model_loop.timing_window(so, ami, channel, m["trims"], t["h1"], t["h2"], SENT, FIRST,
                                 LAST, str(tmp_path / "w"), noise=True, seed=1, table=m["table"])
    assert r["errors0"] == 0 and 0 < r["width"] < UI
    assert r["lo"] <= r["phase0"] <= r["hi"]


def test_training_mode_checks_the_placement(so, capsys):
    """rafter_bench.training_mode prints the training's mode, table, views and calibrations,
    and refuses a placed trim that is not flash2.place of the training's own trims and views."""
    ami, channel = files("tt")
    t = _second_training(so, ami, channel)
    figures = {}
    m = rafter_bench.training_mode(t, figures)
    text = capsys.readouterr().out
    assert m["mode"] == 2 and figures["train_mode"] == 2 and figures["train_refused"] == 0
    assert [figures[f"dfe_table_{s}"] for s in range(4)] == m["table"]
    assert "from: train_mode: the mode the logic's training ended in" in text
    assert "every placed trim is flash2.place" in text
    assert rafter_bench.mode_table({"mode": m, "train": t}) == (m["table"], t["level"])
    assert rafter_bench.mode_table({"mode": None, "train": t}) == (None, None)
    bad = dict(t, trim_1=t["trim_1"] + 1)
    with pytest.raises(rafter_bench.BenchError, match="index 1"):
        rafter_bench.training_mode(bad, {})
