"""Tests of bench/channel_fit.py, the generator of bench/channel.sp's channel_sec values.

Fast (about a second: the fit runs once, numpy/scipy only, no ngspice).
"""

import os
import re

import channel_fit  # bench/ is on sys.path through tests/conftest.py

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL_SP = os.path.join(REPO, "bench", "channel.sp")


def test_check_mode_passes_on_channel_sp(capsys):
    """`channel_fit.py --check`: the values of bench/channel.sp meet the fit's bounds."""
    rc = channel_fit.main(["--check", "--file", CHANNEL_SP])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "check: PASS" in out
    # every element of channel_sec is compared
    for name in channel_fit.ORDER:
        assert re.search(r"^%s\s" % name, out, re.M), name


def test_fit_meets_bounds_and_rules():
    v, how, _ = channel_fit.fit()
    fig, ok = channel_fit.evaluate(v)
    assert all(ok.values()), (fig, ok)
    assert fig["skin_r_err_max_pct"] <= 100 * channel_fit.SKIN_BOUND
    assert fig["skin_x_err_max_pct"] <= 100 * channel_fit.SKIN_BOUND
    assert 0 < v["Lx"] < channel_fit.Z0 * channel_fit.TAU
    assert 0 < v["Cx"] < channel_fit.TAU / channel_fit.Z0
    assert set(how.values()) <= {"least squares", "minimax after least squares"}


def test_printed_section_parses_back(tmp_path, capsys):
    """The printed channel_sec has the form of channel.sp and parses to the fit's values."""
    assert channel_fit.main([]) == 0
    out = capsys.readouterr().out
    sec = tmp_path / "sec.sp"
    sec.write_text(out)
    v, _, _ = channel_fit.fit()
    parsed = channel_fit.parse_channel_sec(str(sec))
    for k in channel_fit.ORDER:
        assert abs(parsed[k] / v[k] - 1) < 1e-9, k


def _edit(tmp_path, name, value):
    txt = open(CHANNEL_SP).read()
    txt, n = re.subn(r"^(%s\s+\S+\s+\S+\s+)\S+$" % name, lambda m: m.group(1) + value, txt,
                     flags=re.M)
    assert n == 1
    p = tmp_path / "channel.sp"
    p.write_text(txt)
    return str(p)


def test_check_fails_on_out_of_bound_values(tmp_path):
    # the skin cells before bench/channel_fit.py: 3.6 % off at 30 GHz
    txt = open(CHANNEL_SP).read()
    old = {"Rk1": "0.557", "Lk1": "2.82n", "Rk2": "0.795", "Lk2": "421p", "Rk3": "1.77",
           "Lk3": "173p", "Rk4": "4.29", "Lk4": "77.3p", "Rk5": "29.7", "Lk5": "54.2p",
           "Lx": "230p"}
    for k, val in old.items():
        txt = re.sub(r"^(%s\s+\S+\s+\S+\s+)\S+$" % k, lambda m: m.group(1) + val, txt,
                     flags=re.M)
    p = tmp_path / "old.sp"
    p.write_text(txt)
    ok, text = channel_fit.check(str(p))
    assert not ok and "file skin" in text
    # a dielectric branch 5 % off breaks the G bound
    ok, text = channel_fit.check(_edit(tmp_path, "Rd3", "2.28k"))
    assert not ok and "file diel" in text
    # Lx that no longer follows Lx = 50*7p - Lint(6G)
    ok, text = channel_fit.check(_edit(tmp_path, "Lx", "240p"))
    assert not ok and "lx_rule" in text


def test_parse_rejects_wrong_topology(tmp_path):
    txt = open(CHANNEL_SP).read().replace("Rd4 b  d4 ", "Rd4 b  d5 ")
    p = tmp_path / "bad.sp"
    p.write_text(txt)
    try:
        channel_fit.parse_channel_sec(str(p))
    except ValueError as e:
        assert "Rd4" in str(e)
    else:
        raise AssertionError("wrong node of Rd4 not detected")
