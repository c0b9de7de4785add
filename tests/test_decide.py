"""Tests of the lane bench's decision code (bench/decide.py) on synthetic streams."""
import numpy as np
import pytest

import decide
import model_loop
import prbs


def _prbs7(n, state=0x7F):
    """n bits of PRBS7 as an array (bench/prbs.py's generator)."""
    return np.array(prbs.prbs7(n, state))


def _isi_codes(bits, h0=100.0, h1=50.0, h2=20.0, lag=5):
    d = 2.0 * bits - 1.0
    x = h0 * d.copy()
    x[1:] += h1 * d[:-1]
    x[2:] += h2 * d[:-2]
    codes = np.clip(np.floor(x / decide.LSB_MV + 4), 0, 7).astype(int)
    return codes[lag:]          # the capture starts lag bits late: codes[n] ~ bits[n + lag]


def test_align_finds_latency():
    bits = _prbs7(600)
    codes = _isi_codes(bits, lag=5)
    lag, corr, runner = decide.align(codes, bits, range(-20, 100))
    assert lag == 5
    assert corr > 2 * abs(runner)


def test_cross_check_dfe_opens_an_isi_channel():
    """The lane bench's Python DFE (model_loop.dfe_decisions, the cross-check of the logic's
    decisions) removes a post-cursor that closes the plain slicer's eye."""
    bits = _prbs7(800)
    codes = _isi_codes(bits, h0=60.0, h1=50.0, h2=20.0, lag=0)
    d = 2.0 * bits - 1.0
    h1 = 50.0 / decide.LSB_MV        # the taps in code units
    h2 = 20.0 / decide.LSB_MV
    dec, y = model_loop.dfe_decisions(codes[2:], h1, h2, (d[1], d[0]))
    assert np.sum(dec != bits[2:]) == 0
    # without the DFE the same stream has errors: the test can tell
    plain, _ = model_loop.dfe_decisions(codes[2:], 0.0, 0.0, (1, 1))
    assert np.sum(plain != bits[2:]) > 0


def test_cross_check_dfe_counts_errors_it_makes():
    bits = _prbs7(400)
    codes = np.where(bits == 1, 6, 1)
    codes[200] = 7 - codes[200]
    dec, _ = model_loop.dfe_decisions(codes, 0.0, 0.0, (1, 1))
    assert np.sum(dec != bits) == 1


def test_eye_height_of_a_known_waveform():
    bits = _prbs7(300)
    ui = decide.UI
    t = np.arange(0, 300 * ui, ui / 40)
    m = np.floor((t - 30e-12) / ui).astype(int)
    v = np.where(m >= 0, (2.0 * bits[np.clip(m, 0, 299)] - 1.0) * 0.1, -0.1)
    eye, dly, _ = decide.eye_height(t, v, bits, 20, 280, np.arange(0, 4 * ui, 1e-12))
    assert abs(eye - 0.2) < 1e-9
    assert 30e-12 < dly < 30e-12 + ui


def test_crossings_and_power():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.1)
    r = decide.crossings(t, v, 0.0, rising=True)
    assert len(r) == 5 and abs(r[1] - (200e-12 + 0.1 / (2 * np.pi * 5e9))) < 1e-13
    assert abs(decide.mean_power(t, np.full_like(t, 2e-3), 0, 1e-9) - 2e-3) < 1e-12


def test_capture_words_decodes_the_pins_gray_code():
    """The lane's pins carry the Gray code of each code (spice/therm2bin.sp); capture_words
    reads every slot's three pins half a word after ckw rises and decodes them as the logic
    does (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0)."""
    vdd = 0.7
    tw = decide.TW
    rng = np.random.default_rng(3)
    nwords = 12
    codes = rng.integers(0, 8, 8 * nwords)
    dt = tw / 64
    t = np.arange(0, nwords * tw, dt)
    wave = {"time": t, "v(ckw)": vdd * ((t % tw) < tw / 2)}
    for slot in range(4):
        for bi, bank in enumerate("ab"):
            g = codes[2 * slot + bi::8] ^ (codes[2 * slot + bi::8] >> 1)   # word w's code
            # word w's pins change 10 ps after ckw rises at w tw (held from there to the next)
            idx = np.clip(((t - 10e-12) // tw).astype(int), 0, nwords - 1)
            for b in range(3):
                wave[f"v(d{bank}{slot}_{b})"] = vdd * ((g[idx] >> b) & 1)
    ts, got = decide.capture_words(wave, vdd, t_settle=0.0)
    assert len(ts) >= nwords - 2
    w = np.clip(((ts - 10e-12) // tw).astype(int), 0, nwords - 1)   # the word held at each sample
    want = np.concatenate([codes[8 * k:8 * k + 8] for k in w])
    assert np.array_equal(got, want)
    assert len(set(w)) == len(w)                 # one sample a word: the test reads each word
    assert [decide.pins_to_code(g & 1, (g >> 1) & 1, g >> 2) for g in range(8)] == \
        [0, 1, 3, 2, 7, 6, 4, 5]


# ---------------------------------------------------------------------------------------------
# the flash's second mode: the cross-check by the training's table, the training's printed mode
# ---------------------------------------------------------------------------------------------
def test_cross_check_by_a_table_is_flash2_decide():
    """model_loop.dfe_decisions with a table decides as model/flash2.py decide (code >= K of
    the history), and its y (code - K + 0.5) is positive exactly on the decided ones."""
    import flash2
    rng = np.random.default_rng(11)
    for table in ([2, 5, 3, 6], [2, 3, 5, 6], [6, 6, 6, 6], [0, 8, 4, 4]):
        for prev in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            codes = rng.integers(0, 8, 400)
            dec, y = model_loop.dfe_decisions(codes, 0.3, 0.1, prev, table)
            want = flash2.decide([int(c) for c in codes], table, int(prev[0] > 0),
                                 int(prev[1] > 0))
            assert list(dec) == want
            assert np.array_equal(dec == 1, y > 0)


def test_the_first_mode_s_table_decides_as_the_floor_rule():
    """The first mode's table (flash2.dfe_table of the views k - 4) makes the decisions of the
    rule code - 3.5 - h1 d[n-1] - h2 d[n-2] > 0 (the cross-check before the second mode)."""
    import flash2_model
    rng = np.random.default_rng(5)
    for h1, h2 in ((0.0, 0.0), (0.08, 0.52), (1.3, 0.4), (0.51, -0.26), (-0.7, 0.3), (2.2, 0.9)):
        codes = rng.integers(0, 8, 500)
        a, _ = model_loop.dfe_decisions(codes, h1, h2, (1, -1))
        b, _ = model_loop.dfe_decisions(codes, h1, h2, (1, -1),
                                        flash2_model.first_mode_table(h1, h2))
        assert np.array_equal(a, b), (h1, h2)


def _second_mode_names(h1=0.08, h2=0.52, level=2.35, phase=1):
    """The names a second-mode training prints (the shared design's), built here from
    model/flash2.py for taps h1, h2 and level (code units): no run of the logic."""
    import flash2
    hi1, hi2, lv = (int(round(x * 1024)) for x in (h1, h2, level))
    views = flash2.second_mode_views(lv, hi1, hi2, phase)
    zero = [16, 15, 17, 16, 14, 16, 15] * 2
    live = [6, 8, 13, 16, 18, 24, 27] * 2
    trims = [z if i % 7 == 3 else flash2.place(i % 7 + 1, z, live[i], views[i % 7 + 1])
             for i, z in enumerate(zero)]
    v = {"train_clocks": 9000.0, "h1": hi1 / 1024, "h2": hi2 / 1024, "level": lv / 1024,
         "mode": 2.0, "refused": 0.0, "place_err_max_mv": 3.0}
    v.update({f"trim_{i}": float(c) for i, c in enumerate(trims)})
    v.update({f"zero_{i}": float(c) for i, c in enumerate(zero)})
    v.update({f"live_{i}": float(c) for i, c in enumerate(live)})
    v.update({f"view_{k}": float(views[k]) for k in range(1, 8)})
    v.update({f"table_{s}": float(k) for s, k in enumerate(flash2.dfe_table(views, hi1, hi2))})
    return v


def test_the_training_s_mode_is_parsed_and_its_table_checked():
    import flash2
    v = _second_mode_names()
    m = model_loop.train_mode(v)
    assert m["mode"] == 2 and m["table"] == [2, 5, 3, 6] and m["views"][4] == 0
    assert m["trims"] == [int(v[f"trim_{i}"]) for i in range(14)]
    assert m["zero"][3] == m["trims"][3]                          # the spare is not placed
    # a table that is not the views' is a broken training
    bad = dict(v, table_1=3.0)
    with pytest.raises(model_loop.LoopError, match="not flash2.dfe_table"):
        model_loop.train_mode(bad)
    # the first mode prints the first mode's views; any other is refused
    first = dict(v, mode=1.0, refused=1.0)
    with pytest.raises(model_loop.LoopError, match="first mode"):
        model_loop.train_mode(first)
    fv = flash2.first_mode_views()
    first.update({f"view_{k}": float(fv[k]) for k in range(1, 8)})
    first.update({f"table_{s}": float(k) for s, k in
                  enumerate(flash2.dfe_table(fv, 82, 532))})
    m1 = model_loop.train_mode(first)
    assert m1["mode"] == 1 and m1["refused"] == 1 and m1["table"] == [3, 4, 4, 5]
    # a training printed without the second mode's names is the first mode
    old = {k: x for k, x in v.items() if k in ("h1", "h2", "level") or k.startswith("trim_")}
    m0 = model_loop.train_mode(old)
    assert m0["mode"] == 1 and not m0["printed"] and m0["table"] == [3, 4, 4, 5]


def test_train_and_replay_ask_the_logic_for_the_mode(monkeypatch, tmp_path):
    """train() asks for the second mode (no --first-mode) and needs its names; the mismatch
    bench's first-mode training gives --first-mode; replay() with a level gives --flash2
    --level, without one neither."""
    seen = []
    v = _second_mode_names()

    def tool(cmd, cwd, log, timeout, cpu=None):
        seen.append(cmd)
        if cmd[2] == "train":
            (tmp_path / "t" / "trace.txt").write_text("0 0 0 0\n")
            names = v if "--first-mode" not in cmd else {
                k: x for k, x in v.items() if k in ("h1", "h2", "level", "train_clocks")
                or k.startswith("trim_")}
            return "\n".join(f"{k} = {x}" for k, x in names.items())
        with open(tmp_path / "r" / "decisions.txt", "w") as f:
            f.write("0 1\n1 0\n")
        return "errors = 0\nbits = 2\nlock_lost = 0\n" + (
            "mode = 2\n" if "--flash2" in cmd else "")

    monkeypatch.setattr(model_loop, "run_tool", tool)
    (tmp_path / "t").mkdir()
    vals, _, _ = model_loop.train(str(tmp_path / "t"), "m.ami", "c.txt", "b")
    assert "--first-mode" not in seen[-1] and vals["mode"] == 2
    model_loop.train(str(tmp_path / "t"), "m.ami", "c.txt", "b", flash2=False)
    assert "--first-mode" in seen[-1]
    # a second-mode training that prints no mode is no training of the second mode
    monkeypatch.setattr(model_loop, "run_tool", lambda *a, **k: "h1 = 0\nh2 = 0\nlevel = 2\n"
                        "train_clocks = 1\n" + "".join(f"trim_{i} = 16\n" for i in range(14)))
    with pytest.raises(model_loop.LoopError, match="mode"):
        model_loop.train(str(tmp_path / "t"), "m.ami", "c.txt", "b")
    monkeypatch.setattr(model_loop, "run_tool", tool)
    model_loop.replay(str(tmp_path / "r"), np.zeros(8, int), 0.1, 0.5, "b", level=2.25)
    assert seen[-1][-3:] == ["--flash2", "--level", "2.25"]
    model_loop.replay(str(tmp_path / "r"), np.zeros(8, int), 0.1, 0.5, "b")
    assert "--flash2" not in seen[-1] and "--level" not in seen[-1]
    # a replay asked for the second mode that decided in the first is no second-mode replay
    monkeypatch.setattr(model_loop, "run_tool", lambda *a, **k: "errors = 0\nbits = 2\n"
                        "lock_lost = 0\nmode = 1\n")
    with pytest.raises(model_loop.LoopError, match="mode 1, not 2"):
        model_loop.replay(str(tmp_path / "r"), np.zeros(8, int), 0.1, 0.5, "b", level=2.25)
