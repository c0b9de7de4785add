"""Tests of bench/reach_model.py (the model's reach over the bench channel's length).

Without ngspice: the reach's interpolation and its edge cases, the table's formatting, the doc
section's replacement. With ngspice (on PATH, the kit under $PDK_ROOT; a missing one fails):
the loss deck against bench/channel.sp's own figure, and the tt pad pulse of the 20-section line
(the bench channel itself) through the committed tt model against the committed pulse file
tests/cases/model/channel_tt.txt, by the eye that the model gives on each.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import reach_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def rows_of(pairs):
    return [{"loss": x, "b": b} for x, b in pairs]


# ---------------------------------------------------------------------------------------------
# the reach (no ngspice)
# ---------------------------------------------------------------------------------------------
def test_reach_is_linear_in_log10_ber_between_the_counts():
    rows = rows_of([(0.0, -2.5), (4.0, -13.0), (8.0, -20.0), (16.0, -14.0), (20.0, -10.0)])
    x, how = reach_model.reach_db(rows, -12.0, "b")
    assert how == "between" and x == pytest.approx(18.0)          # -14 -> -10 over 16..20 dB
    x, how = reach_model.shortest_db(rows, -12.0, "b")
    assert how == "between" and x == pytest.approx(4.0 * 9.5 / 10.5)
    assert reach_model.gaps(rows, -12.0, "b") == []
    # the order of the rows does not matter
    assert reach_model.reach_db(rows[::-1], -12.0, "b") == (pytest.approx(18.0), "between")


def test_reach_edges():
    every = rows_of([(0.0, -20.0), (8.0, -15.0), (16.0, -13.0)])
    assert reach_model.reach_db(every, -12.0, "b") == (16.0, "beyond")
    assert reach_model.shortest_db(every, -12.0, "b") == (0.0, "from_shortest")
    nothing = rows_of([(0.0, -3.0), (8.0, -5.0)])
    assert reach_model.reach_db(nothing, -12.0, "b") == (None, "none")
    assert reach_model.shortest_db(nothing, -12.0, "b") == (None, "none")
    # a failed count after the longest one that meets it: the reach is only bounded below
    failed = rows_of([(0.0, -20.0), (8.0, -15.0), (12.0, None), (16.0, -5.0)])
    assert reach_model.reach_db(failed, -12.0, "b") == (8.0, "failed")
    # a count that misses the target inside the range is reported, not bridged over
    gap = rows_of([(0.0, -13.0), (4.0, -8.0), (8.0, -14.0), (12.0, -9.0)])
    assert reach_model.reach_db(gap, -12.0, "b")[1] == "between"
    assert reach_model.gaps(gap, -12.0, "b") == [4.0]
    # exactly at the target meets it
    assert reach_model.reach_db(rows_of([(0.0, -12.0), (4.0, -11.0)]), -12.0, "b") == (0.0, "between")
    assert "at least" in reach_model.reach_text(16.0, "beyond")
    assert reach_model.reach_text(18.0, "between") == "18.00 dB"


def test_table_lines_have_one_cell_a_column_and_show_failures():
    ok = {"corner": "tt", "n": 20, "loss": 15.98, "peak": 0.13, "eye_sample": 0.0999,
          "eye_getwave": 0.1001, "h1": 0.015, "h2": 0.486, "phase": 9.1e-12, "log10_ber": -19.04,
          "floored": False, "log10_ber_best": -300.0, "phase_best": 7.8e-12, "cpu_ng": 15.8,
          "cpu_py": 12.7}
    bad = {"corner": "ss", "n": 5, "loss": 4.0, "error": "pulse deck: no convergence",
           "cpu_ng": 3.0}
    lines = reach_model.table_lines([ok, bad])
    ncol = lines[0].count("|")
    assert all(ln.count("|") == ncol for ln in lines)
    assert "| tt | 20 | 15.98 | 130 | 99.9 / 100.1 |" in lines[2]
    assert "-19.04" in lines[2] and "<= -300 (floor)" in lines[2]
    assert "FAILED: pulse deck: no convergence" in lines[3]
    r = reach_model.reach_lines([dict(ok), dict(bad)], ["tt", "ss"])
    assert all(ln.count("|") == r[0].count("|") for ln in r)
    assert len(r) == 2 + 2 * 2                           # two corners, two phases each
    assert re.search(r"\| ss \| the model's phase \| none", r[4])


def test_doc_section_is_appended_then_replaced():
    doc = "# Title\n\n## A\n\ntext\n"
    one = reach_model.replace_section(doc, reach_model.DOC_HEAD + "\n\nfirst\n")
    assert one.startswith(doc.rstrip("\n")) and one.endswith("first\n")
    two = reach_model.replace_section(one + "\n## After\n\nkept\n", reach_model.DOC_HEAD + "\n\nsecond\n")
    assert "first" not in two and "second" in two and two.endswith("## After\n\nkept\n")
    assert two.count(reach_model.DOC_HEAD) == 1


# ---------------------------------------------------------------------------------------------
# with ngspice
# ---------------------------------------------------------------------------------------------
def test_loss_deck_gives_the_bench_channels_loss(tmp_path):
    """bench/channel.sp's header: ngspice AC gives SDD21 = -15.98 dB at 6 GHz for its 20
    sections; the line without sections loses nothing; more sections lose more."""
    import fit_decks
    run = fit_decks.Runner(str(tmp_path))
    loss = reach_model.loss_db(run, [0, 10, 20])
    assert loss[20] == pytest.approx(15.98, abs=0.03)
    assert abs(loss[0]) < 0.01
    assert 0 < loss[10] < loss[20] and loss[10] == pytest.approx(loss[20] / 2, abs=0.5)


# so: the model's library, built once a session (tests/conftest.py)


def test_bench_channel_pulse_gives_the_committed_eye(so, tmp_path):
    """The 20-section line is the bench channel: its pulse from pulse_deck at tt, through the
    committed tt model, gives the eye that the committed pulse file gives, within 1 % (the
    sample API's eye; and the pulses' peaks within 1 %). Not digit for digit: the committed pulse
    came from fit_pulse's deck, which holds a third (PRBS7) copy of the front end, so ngspice's
    time steps, which the copies share, are not the same; measured at 7c380f0: 99.9 against
    99.92 mV."""
    import ami_run
    import fit_decks
    import reach_frontend
    wdir = str(tmp_path)
    header = reach_frontend.ngrun_header("tt", str(tmp_path / "header.spice"))
    netlist = reach_frontend.write_netlist(str(tmp_path / "cells.spice"))
    ctx = fit_decks.deck_context(header, netlist, "tt")
    run = fit_decks.Runner(wdir)
    c_comp = reach_frontend.capacitance(ctx, run)
    pulse, cpu = reach_model.pulse_deck(ctx, run, 20, c_comp)
    assert cpu > 0
    fresh = ami_run.write_pulse(str(tmp_path / "p20.txt"), fit_decks.TS, fit_decks.UI, pulse,
                                ["test"])
    committed = str(CASES / "channel_tt.txt")
    ts, ui, ref = ami_run.read_pulse(committed)
    assert ts == pytest.approx(fit_decks.TS) and len(ref) == len(pulse)
    assert np.max(pulse) == pytest.approx(np.max(ref), rel=0.01)
    ami = str(CASES / "rafter_rx_tt.ami")
    eyes = []
    for p in (committed, fresh):
        s = ami_run.SampleModel(so, ami, p, 1)
        try:
            eyes.append(s.eye_mv())
        finally:
            s.close()
    assert all(math.isfinite(e) and e > 0 for e in eyes)
    assert eyes[1] == pytest.approx(eyes[0], rel=0.01)


# ---------------------------------------------------------------------------------------------
# both modes of the flash (no ngspice)
# ---------------------------------------------------------------------------------------------
def mode_row(corner, n, loss, b1, b2, ba, e1, e2, ea, allowed=True):
    r = {"corner": corner, "n": n, "loss": loss, "allowed": allowed,
         "trims2": [16] * 14, "table2": [2, 5, 3, 6], "place_err_max_mv": 3.0}
    for tag, b, e in (("mode1", b1, e1), ("mode2", b2, e2), ("aligned", ba, ea)):
        r[f"log10_ber_{tag}"], r[f"floored_{tag}"], r[f"eye_{tag}"] = b, False, e
    t = "mode2" if allowed else "mode1"
    r["log10_ber_trained"], r["floored_trained"], r["eye_trained"] = (
        r[f"log10_ber_{t}"], False, r[f"eye_{t}"])
    return r


def test_eye_reach_is_linear_in_the_eye_and_each_mode_has_its_reach():
    rows = [mode_row("tt", 0, 0.0, -30, -30, -30, 0.120, 0.130, 0.132),
            mode_row("tt", 10, 8.0, -20, -22, -23, 0.080, 0.090, 0.094),
            mode_row("tt", 20, 16.0, -10, -11, -16, 0.020, 0.030, 0.036, allowed=False),
            mode_row("tt", 30, 24.0, -5, -5, -5, -0.040, -0.030, -0.020, allowed=False)]
    # 40 mV between 8 dB (80 mV) and 16 dB (20 mV): 8 + 8 x 40 / 60
    x, how = reach_model.eye_reach_db(rows, 40.0, "eye_mode1")
    assert how == "between" and x == pytest.approx(8 + 8 * 40 / 60)
    x, how = reach_model.eye_reach_db(rows, 0.0, "eye_mode1")
    assert how == "between" and x == pytest.approx(16 + 8 * 20 / 60)
    (b1, h1), eyes1 = reach_model.mode_reach(rows, "tt", "mode1")
    assert h1 == "between" and b1 == pytest.approx(8 + 8 * 8 / 10)
    assert eyes1[40.0][0] == pytest.approx(8 + 8 * 40 / 60)
    (b2, _), _ = reach_model.mode_reach(rows, "tt", "mode2")
    assert b2 == pytest.approx(8 + 8 * 10 / 11) and b2 > b1
    # as trained: the refused count takes the first mode's figure
    (bt, _), _ = reach_model.mode_reach(rows, "tt", "trained")
    assert bt == pytest.approx(8 + 8 * 10 / 12)        # -22 at 8 dB, then -10 (first mode)
    lines = reach_model.mode_reach_lines(rows, ["tt"])
    assert all(ln.count("|") == lines[0].count("|") for ln in lines)
    assert len(lines) == 2 + len(reach_model.MODES)
    # the second mode's BER reach less the aligned DFE's, on the second mode's line
    (ba, _), _ = reach_model.mode_reach(rows, "tt", "aligned")
    assert f"{b2 - ba:+.2f}" in lines[3] and "second mode" in lines[3]
    t = reach_model.mode_table_lines(rows + [{"corner": "ss", "n": 5, "loss": 4.0,
                                              "error": "pulse deck: x"}])
    assert all(ln.count("|") == t[0].count("|") for ln in t)
    assert "no (refused)" in t[4] and "2 5 3 6" in t[2]


def test_aligned_levels_sit_on_the_targets():
    """The aligned DFE's levels are the second mode's targets x each comparator's own step
    (thr_i / (k - 4)), the spare at its level as placed."""
    import flash2
    import flash2_model
    thr = [-100.0, -66.0, -33.0, 0.5, 34.0, 68.0, 102.0] * 2
    views = flash2.second_mode_views(2 * 1024, 100, 500, 0)
    m2 = {"thr_mv": thr, "views": views, "levels_mv": [1.0] * 14}
    lv = reach_model.aligned_levels(m2)
    for i in range(14):
        _, k = flash2_model.comparator(i)
        want = 1e-3 * (1.0 if k == 4 else views[k] / 1024 * thr[i] / (k - 4))
        assert lv[i] == pytest.approx(want)
    assert lv[1] == pytest.approx(1e-3 * (-600 / 1024) * 33.0)      # S0: -(a + b) x 33 mV


def test_both_modes_on_the_committed_tt_model(so):
    """model_figures on the committed tt model and pulse (the bench channel): the second mode
    is allowed there, its trims are flash2.place of the live-ladder outcome, its table the
    speculative slicers 2, 3, 5, 6, and its decision eye within 5 mV of the aligned DFE's and
    above the first mode's; every mode below -12 at the model's phase."""
    r = reach_model.model_figures(so, str(CASES / "rafter_rx_tt.ami"),
                                  str(CASES / "channel_tt.txt"))
    assert r["allowed"] and sorted(r["table2"]) == [2, 3, 5, 6]
    assert r["trims2"][3] == r["trims"][3] and r["trims2"][10] == r["trims"][10]   # the spares
    assert abs(r["eye_mode2"] - r["eye_aligned"]) < 5e-3
    assert r["eye_mode2"] > r["eye_mode1"]
    for tag in ("mode1", "mode2", "aligned", "trained"):
        assert r[f"log10_ber_{tag}"] <= -12
    assert r["log10_ber_trained"] == r["log10_ber_mode2"]
    assert r["log10_ber_mode1"] == r["log10_ber"]
    assert 0 < r["place_err_max_mv"] < 10
