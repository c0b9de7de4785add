"""Tests of the bench channel, transmitter PWL and PRBS7 (bench/). Needs ngspice on PATH."""

import os
import subprocess
import sys

import numpy as np
import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "bench"))

import channel_check  # noqa: E402
import prbs  # noqa: E402


# ---------------------------------------------------------------- PRBS7

def test_prbs7_period_and_polynomial():
    b = prbs.prbs7(3 * 127 + 10)
    # x^7 + x^6 + 1: bit n = bit(n-6) xor bit(n-7)
    assert all(b[n] == b[n - 6] ^ b[n - 7] for n in range(7, len(b)))
    # period 127 (127 is prime, so any non-constant sequence with it has exactly that period)
    assert b[:127] == b[127:254] == b[254:381]
    assert len(set(b[:127])) == 2
    # maximal length: 64 ones, and all 127 nonzero 7-bit windows appear once
    assert sum(b[:127]) == 64
    ext = b[:127] + b[:6]
    windows = {tuple(ext[i:i + 7]) for i in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    # documented start from the default seed
    assert "".join(map(str, b[:14])) == "00000010000011"


def test_prbs7_seed():
    assert prbs.prbs7(127, seed=0x7F) != prbs.prbs7(127, seed=0x01)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


# ---------------------------------------------------------------- PWL

def _read_pwl(path):
    with open(path) as fh:
        first = fh.readline()
    assert "generated" in first and "not committed" in first
    d = np.loadtxt(path, comments=("*", "#"))
    return d[:, 0], d[:, 1]


def test_pwl_levels_and_edges(tmp_path):
    bits = prbs.prbs7(40)
    pp, pn = prbs.write_pwl_pair(str(tmp_path / "tx"), bits, vcm=0.3)
    tp, vp = _read_pwl(pp)
    tn, vn = _read_pwl(pn)
    assert np.all(np.diff(tp) > 0) and tp[0] == 0.0 and tp[-1] >= 1e-6
    # idle at vcm (zero differential) before the first edge
    assert vp[0] == pytest.approx(0.3) and vn[0] == pytest.approx(0.3)
    ui = 1 / 12e9
    for k, b in enumerate(bits):
        tc = prbs.T0 + (k + 0.5) * ui                      # centre of bit k
        a = np.interp(tc, tp, vp)
        c = np.interp(tc, tn, vn)
        # open circuit vcm +- 0.4 V per side -> at a matched 50 ohm/side load
        # the differential is (vp - vn)/2 = +-0.4 V, i.e. 800 mVppd
        assert (a - c) / 2 == pytest.approx(0.4 if b else -0.4, abs=1e-9)
        assert (a + c) / 2 == pytest.approx(0.3, abs=1e-9)
    # every edge: 50 % at the bit boundary, 25 ps from 20 % to 80 % (the first edge
    # starts from vcm, a half step)
    levels = [0.3] + prbs.side_levels(bits, "p", vcm=0.3)
    for k in range(len(bits)):
        lo, hi = levels[k], levels[k + 1]
        if lo == hi:
            continue
        tb = prbs.T0 + k * ui
        tt = np.linspace(tb - 40e-12, tb + 40e-12, 80001)
        x = (np.interp(tt, tp, vp) - lo) / (hi - lo)
        t20, t50, t80 = (tt[np.argmax(x >= q)] for q in (0.2, 0.5, 0.8))
        assert t80 - t20 == pytest.approx(25e-12, abs=0.01e-12)
        assert t50 == pytest.approx(tb, abs=0.01e-12)


def test_tx_driver_into_matched_load(tmp_path):
    """bench/tx.sp in ngspice: 800 mVppd at a matched load, edges at the bit boundaries."""
    bits = [1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0]
    pp, pn = prbs.write_pwl_pair(str(tmp_path / "tx"), bits)
    (tmp_path / ".spiceinit").write_text(channel_check.SPICEINIT)
    ui = 1 / 12e9
    deck = """* tx_driver into 50 ohm per side
%s.include %s
Xtx tp tn 0 tx_driver filep="%s" filen="%s"
Rlp tp 0 50
Rln tn 0 50
.control
tran 1p 1.2n 0 1p
let vd = v(tp) - v(tn)
meas tran v1 find vd at=%g
meas tran v0 find vd at=%g
meas tran tx50 when vd=0 fall=1 td=200p
echo CHECK_DONE
.endc
.end
""" % (channel_check.HEADER, os.path.join(REPO, "bench", "tx.sp"), pp, pn,
       prbs.T0 + 2.5 * ui, prbs.T0 + 5.5 * ui)
    (tmp_path / "tx.cir").write_text(deck)
    p = subprocess.run([channel_check.NGSPICE, "-b", "tx.cir"], cwd=tmp_path,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "CHECK_DONE" in log, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    vals = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("v1", "v0", "tx50"):
            vals.setdefault(parts[0], float(parts[2]))
    assert vals["v1"] == pytest.approx(0.4, abs=0.002)
    assert vals["v0"] == pytest.approx(-0.4, abs=0.002)
    # first falling zero crossing at the 3->4 boundary, the 150 fF pad (25 ohm, 3.75 ps) delays it
    assert 0 < vals["tx50"] - (prbs.T0 + 3 * ui) < 5e-12


# ---------------------------------------------------------------- channel

@pytest.fixture(scope="module")
def chk(tmp_path_factory):
    return channel_check.run(str(tmp_path_factory.mktemp("channel")))


def test_channel_loss_at_6ghz(chk):
    assert chk["channel_il_db"] == pytest.approx(16.0, abs=0.3)
    assert chk["channel_il_monotonic_20g"] == 1
    assert chk["channel_il_1g_db"] < chk["channel_il_3g_db"] < chk["channel_il_db"] \
        < chk["channel_il_12g_db"] < chk["channel_il_20g_db"]


def test_channel_pulse_matches_fft(chk):
    assert chk["channel_pulse_error_pct"] < channel_check.PULSE_ERROR_BOUND_PCT
    # the pulse is a decaying single hump after the T-line delay
    assert chk["channel_h0_mv"] > chk["channel_h1_mv"] > chk["channel_h2_mv"] \
        > chk["channel_h3_mv"] > 0
    assert chk["channel_delay_ns"] > chk["channel_tline_td_ps"] * 1e-3


def test_channel_dc_and_match(chk):
    assert chk["channel_rdc_ohm"] == pytest.approx(2.0, rel=0.01)
    assert chk["channel_rl_min_db_to_12g"] > 12


def test_run_raises_on_broken_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(channel_check, "CHANNEL_SP", str(tmp_path / "missing.sp"))
    with pytest.raises(RuntimeError):
        channel_check.run(str(tmp_path / "w"))
