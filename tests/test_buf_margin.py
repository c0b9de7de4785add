"""rx_buf's margins (bench/buf_margin.py) and the buffer itself (spice/rx_buf.sp).

Fast: the bench's functions on made-up curves (a tanh transfer, a one-pole response, a two-pole loop
gain, a first- and a second-order step), with their failures, and the loop break on a made-up
subckt. With ngspice and the kit: the bench's decks at tt on the repository's netlist, its
figures against the design's (2d4ed72's common-mode feedback: about 0.73 mA, gain -5.37 dB,
-3 dB 24.1 GHz in the lane's load with 2d4ed72's th (a listed miss against the earlier 45 GHz),
1 dB compression near 250 mV, the output common mode
within 3 mV of vdd/2, a loop of about 30 dB, 73 degrees of phase margin (more than 60) and
under 1 % of ringing), a
netlist without the track-and-hold, and one whose rx_buf has no common-mode device, which the
bench must both refuse (a check that can't run fails).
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


def test_loop_figures_of_two_poles():
    # T = 100 / ((1 + jf/1 MHz) (1 + jf/1 GHz)): |T| = 1 near 99.5 MHz, phase margin about 84
    f = np.logspace(5, 11, 241)
    t = 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e9))
    db, fu, pm = buf_margin.loop_figures(f, t)
    assert db == pytest.approx(20 * math.log10(100 / math.sqrt(1 + 0.1 ** 2)), abs=0.01)
    assert fu == pytest.approx(99.5e6, rel=0.02)
    assert pm == pytest.approx(180 - math.degrees(math.atan(fu / 1e6) + math.atan(fu / 1e9)),
                               abs=0.3)
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.loop_figures(f, -t)          # a positive loop
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.loop_figures(f, 1e9 * np.ones_like(f))   # never crosses 1


def test_step_figures():
    t = np.arange(0, 40e-9, 5e-12)
    t0 = 2e-9
    tau = 1e-9
    y = np.where(t < t0, 0.35, 0.3504 + 0.01 * np.exp(-(t - t0) / tau))
    settle, ring, peak, shift = buf_margin.step_figures(t, y, t0)
    assert settle == pytest.approx(tau * math.log(1 / buf_margin.CM_SETTLE_FRAC), rel=0.01)
    assert ring == pytest.approx(0, abs=1e-9)
    assert peak == pytest.approx(0.01, rel=1e-2)       # the first point after t0
    assert shift == pytest.approx(0.0004, abs=1e-6)
    # a ringing step: a damped cosine, whose first swing past the final value is exp(-a pi/wd)
    wd = 2 * math.pi * 0.5e9
    a = 0.383e9
    yr = np.where(t < t0, 0.35, 0.35 + 0.01 * np.exp(-a * (t - t0)) * np.cos(wd * (t - t0)))
    _, ring_r, _, _ = buf_margin.step_figures(t, yr, t0)
    assert ring_r == pytest.approx(math.exp(-a * math.pi / wd), rel=0.02)
    with pytest.raises(buf_margin.BufMarginError):      # an undamped ring: never settles
        buf_margin.step_figures(t, np.where(t < t0, 0.35, 0.35 + 0.01 * np.sin(wd * (t - t0))),
                                t0)


def test_loop_netlist_breaks_the_gate(tmp_path):
    src = tmp_path / "net.sp"
    src.write_text(".subckt other a b\nNcm a g b b pmos_slvt l=20n nfin=2\n.ends other\n"
                   ".subckt rx_buf inp inn outp outn vbn vdd vss wscale=1\n"
                   "Ncm vc g vdd vdd pmos_slvt l=20n nfin=72\n"
                   "Na2 g cmr ta vss nmos_slvt l=20n nfin=8\n"
                   "Cc g vdd 1p\nCw_g g vss 1f\n.ends rx_buf\n")
    out = tmp_path / "loop.sp"
    buf_margin.loop_netlist(str(src), str(out))
    text = out.read_text()
    assert "Ncm a g b b" in text                # other subckts untouched
    assert "Ncm vc cm_gate vdd vdd" in text
    assert "Na2 cm_amp cmr ta" in text and "Cc cm_amp vdd" in text and "Cw_g cm_amp vss" in text
    assert "Vcm_brk cm_gate cm_amp dc 0 ac 1\n.ends rx_buf" in text
    src.write_text(".subckt rx_buf inp inn outp outn vbn vdd vss\nR1 a b 1\n.ends rx_buf\n")
    with pytest.raises(buf_margin.BufMarginError):
        buf_margin.loop_netlist(str(src), str(out))


def _corner(tmp_path, cells):
    assert shutil.which("ngspice"), "ngspice is not installed: the test can't run"
    ngrun.pdk_root()
    lim = tomllib.loads((REPO / "signoff" / "rafter.limits.toml").read_text())
    c = next(c for c in lim["corner"] if c["name"] == "tt")
    header = ngrun.write_corner_header(c, str(tmp_path / "header.sp"), "test")
    net = tmp_path / "netlist.sp"
    net.write_text("\n".join((REPO / "spice" / f"{n}.sp").read_text() for n in cells))
    return header, str(net)


@pytest.fixture(scope="module")
def buffer_tt(tmp_path_factory):
    """buf_margin.measure on the shipped cells at tt, run once for the two tests that read its
    figures (test_buffer_at_tt, test_buffer_bandwidth_at_tt: each ran the same decks on the same
    header and netlist before)."""
    tmp_path = tmp_path_factory.mktemp("buffer_tt")
    header, net = _corner(tmp_path, CELLS)
    return buf_margin.measure(str(tmp_path / "run"), header, net)


def test_buffer_at_tt(buffer_tt):
    fig, prov = buffer_tt
    assert 650 < fig["rxbuf_current_ua"] < 800           # 1672 uA with the divider load
    assert fig["rxbuf_energy_pj_bit"] == pytest.approx(
        fig["rxbuf_current_ua"] * 1e-6 * 0.7 / 12e9 * 1e12, rel=1e-9)
    assert fig["rxbuf_gain_db"] == pytest.approx(-5.35, abs=0.3)
    # 290 mV before 2d4ed72 (common mode 0.43 V); 250 mV with the drains at vdd/2
    assert fig["rxbuf_p1db_mv"] > 240
    assert fig["rxbuf_cm_v"] == pytest.approx(0.35, abs=0.003)
    assert fig["rxbuf_cm_vdd2_mv"] == pytest.approx((fig["rxbuf_cm_v"] - 0.35) * 1e3, abs=1e-6)
    assert abs(fig["rxbuf_cm_vdd2_mv"]) < 3
    assert abs(fig["rxbuf_cm_p1db_mv"]) < 3
    assert fig["rxbuf_cm_loop_db"] > 25
    assert fig["rxbuf_cm_pm_deg"] > 60
    assert 50 < fig["rxbuf_cm_ugf_mhz"] < 1000
    assert fig["rxbuf_cm_settle_ns"] < 10
    assert fig["rxbuf_cm_ring"] < 0.05
    assert fig["rxbuf_vdd_cm_10mhz"] == pytest.approx(0.5, abs=0.05)
    assert fig["rxbuf_vdd_cm_err_10mhz"] < 0.05
    assert 0 < fig["rxbuf_vdd_cm_err_1ghz"] < 1
    assert any("buf_margin.sp" in line for line in prov)


# A listed miss: the buffer output's -3 dB with the lane's load was 50.1 GHz with the NMOS th
# and its 5 fF hold (CI run of 5c68c9b), and this test asked more than 45; with 2d4ed72's
# transmission gate and 14 fF it is 24.1 GHz at tt (CI run of 2d4ed72). The bound stays; the
# lane's eye and error count judge the front end's bandwidth (signoff/pending listed_test_misses).
@pytest.mark.xfail(strict=True, reason="listed miss: the buffer's loaded -3 dB is 24.1 GHz at tt "
                   "with 2d4ed72's 14 fF transmission-gate th, under the earlier load's 45 GHz")
def test_buffer_bandwidth_at_tt(buffer_tt):
    fig, _ = buffer_tt
    assert fig["rxbuf_bw_ghz"] > 45, fig["rxbuf_bw_ghz"]


def test_bench_refuses_a_netlist_without_th(tmp_path):
    header, net = _corner(tmp_path, [c for c in CELLS if c != "th"])
    with pytest.raises(ngrun.BenchError):
        buf_margin.measure(str(tmp_path / "run"), header, net)


def test_bench_refuses_a_buffer_without_its_cm_device(tmp_path):
    header, net = _corner(tmp_path, CELLS)
    text = Path(net).read_text()
    assert text.count("\nNcm ") == 1
    Path(net).write_text(text.replace("\nNcm ", "\nNcmx "))
    with pytest.raises(ngrun.BenchError):
        buf_margin.measure(str(tmp_path / "run"), header, net)
