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
