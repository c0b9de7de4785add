"""rx_buf's margins (bench/buf_margin.py) and the buffer itself (spice/rx_buf.sp).

Fast: the helpers on made-up curves (a tanh transfer, a one-pole response), with their
failures. With ngspice and the kit: the bench's deck at tt on the repository's netlist, its
figures against the design's (the common-node load of h14-rxbuf: about 0.72 mA, gain -5.35 dB,
-3 dB near 50 GHz in the lane's load, 1 dB compression near 290 mV, common mode 0.43 V),
and a netlist without the track-and-hold, which the bench must refuse (a check that can't
run fails).
"""
import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

import buf_margin
import ngrun

REPO = Path(__file__).resolve().parents[1]
CELLS = ["rx_term", "ctle", "rx_buf", "rx_bias", "clkbuf", "th", "ref_ladder", "sa_comp",
         "therm2bin", "tspc_dff"]


def test_p1db_of_tanh():
    # y = a tanh(x / s): y / (a x / s) = tanh(u) / u falls to 10^(-1/20) at u = 0.6125
    x = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.0025), 6)
    y = 0.5 * 0.2 * np.tanh(x / 0.2)
    p1, a0, ends = buf_margin.p1db(x, y)
    assert a0 == pytest.approx(0.5, rel=1e-3)
    assert p1 == pytest.approx(0.6125 * 0.2, rel=5e-3)
    assert ends[0] == pytest.approx(ends[1], rel=1e-6)


def test_p1db_takes_the_smaller_side():
    x = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.005), 6)
    y = np.where(x > 0, 0.1 * np.tanh(x / 0.1), 0.2 * np.tanh(x / 0.2))
    p1, _, ends = buf_margin.p1db(x, y)
    assert p1 == pytest.approx(0.6125 * 0.1, rel=2e-2)
    assert ends[1] == pytest.approx(0.6125 * 0.2, rel=2e-2)


def test_p1db_fails_without_compression_or_zero():
    x = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.005), 6)
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.p1db(x, 0.5 * x)
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.p1db(x + 0.0025, np.tanh(x))


def test_f3db_of_one_pole():
    f = np.logspace(7, math.log10(200e9), 200)
    g = 0.5 / np.abs(1 + 1j * f / 30e9)
    assert buf_margin.f3db(f, g) == pytest.approx(30e9, rel=1e-2)
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.f3db(f, 0.5 / np.abs(1 + 1j * f / 1e12))


def _corner(tmp_path, cells):
    assert shutil.which("ngspice"), "ngspice is not installed: the test can't run"
    ngrun.pdk_root()
    lim = tomllib.loads((REPO / "signoff" / "rafter.limits.toml").read_text())
    c = next(c for c in lim["corner"] if c["name"] == "tt")
    header = ngrun.write_corner_header(c, str(tmp_path / "header.sp"), "test")
    net = tmp_path / "netlist.sp"
    net.write_text("\n".join((REPO / "spice" / f"{n}.sp").read_text() for n in cells))
    return header, str(net)


def test_buffer_at_tt(tmp_path):
    header, net = _corner(tmp_path, CELLS)
    fig, prov = buf_margin.measure(str(tmp_path / "run"), header, net)
    assert 650 < fig["rxbuf_current_ua"] < 800           # 1672 uA with the divider load
    assert fig["rxbuf_energy_pj_bit"] == pytest.approx(
        fig["rxbuf_current_ua"] * 1e-6 * 0.7 / 12e9 * 1e12, rel=1e-9)
    assert fig["rxbuf_gain_db"] == pytest.approx(-5.35, abs=0.3)
    assert fig["rxbuf_bw_ghz"] > 45
    assert fig["rxbuf_p1db_mv"] > 250
    assert fig["rxbuf_cm_v"] == pytest.approx(0.43, abs=0.02)
    assert any("buf_margin.sp" in line for line in prov)


def test_bench_refuses_a_netlist_without_th(tmp_path):
    header, net = _corner(tmp_path, [c for c in CELLS if c != "th"])
    with pytest.raises(ngrun.BenchError):
        buf_margin.measure(str(tmp_path / "run"), header, net)
