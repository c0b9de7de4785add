"""bench/comp_margin.py without ngspice: its decks and the reading of the regeneration time
constant from synthetic waveforms (the deck itself runs in the blocks bench)."""
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "bench"))

import comp_margin  # noqa: E402
from ngrun import BenchError  # noqa: E402


def _synthetic(tau, vdd=0.7, offset=0.0):
    """wrdata columns of comp_regen: a clock rising at 30 ps, each comparator's |on - op|
    growing as a0 exp((t - 30 ps) / tau) with a0 proportional to its input less the offset."""
    t = np.arange(0, comp_margin.TSTOP, 0.1e-12)
    ck = np.clip((t - 27.5e-12) / 5e-12, 0, 1) * vdd
    cols = [t, ck, t, -1e-4 * np.ones_like(t)]
    for dv in comp_margin.DV:
        a = 2.0 * (dv - offset) * np.exp((t - 30e-12) / tau)
        d = np.clip(a, -vdd, vdd)
        on = vdd - np.clip(-d, 0, None) - 0.1 * (t > 30e-12)
        op = vdd - np.clip(d, 0, None) - 0.1 * (t > 30e-12)
        cols += [t, on, t, op]
    return np.column_stack(cols)


@pytest.mark.parametrize("tau", [2.0e-12, 3.4e-12])
def test_tau_from_growth_and_from_decision_times(tau):
    f = comp_margin.regen_figures(_synthetic(tau), 0.7)
    assert f["regen_tau_ps"] == pytest.approx(tau * 1e12, rel=1e-3)
    assert f["regen_tau_small_ps"] == pytest.approx(tau * 1e12, rel=1e-3)
    assert f["regen_tau_meta_ps"] == pytest.approx(tau * 1e12, rel=1e-2)
    # 0.1 mA from 0.7 V over a 6 GHz cycle, a quarter of it
    assert f["comp_energy_fj"] == pytest.approx(0.7 * 1e-4 / 6e9 / 4 * 1e15, rel=2e-3)
    # |on - op| = vdd/2 when 2 mV x exp(t / tau) = 0.35 V
    assert f["comp_decide_1mv_ps"] == pytest.approx(tau * 1e12 * np.log(0.35 / 2e-3), rel=1e-2)


def test_a_small_offset_cancels_in_the_pair_mean():
    f = comp_margin.regen_figures(_synthetic(2.6e-12, offset=20e-6), 0.7)
    assert f["regen_tau_meta_ps"] == pytest.approx(2.6, rel=0.02)


def test_no_decision_fails():
    d = _synthetic(2.6e-12)
    d[:, 5::4] = 0.7                    # on and op stay at vdd
    d[:, 7::4] = 0.7
    with pytest.raises(BenchError):
        comp_margin.regen_figures(d, 0.7)


def test_decks_are_as_documented():
    deck, saves = comp_margin.regen_deck("H.spice", "N.spice", 0.4145)
    assert deck.count(" sa_comp") == len(comp_margin.DV) == 4
    assert "clkbuf nf1=2 nf2=6 nf3=2 nf4=24" in deck and "ref_ladder" in deck
    assert f"tran {comp_margin.STEP} " in deck and len(saves) == 2 + 2 * 4
    assert "Vcal cal 0 {vdd}" in deck
    # the inputs at the common mode given (the held one), not a fixed fraction of vdd
    assert "Vcm cm 0 0.414500" in deck
    cin = comp_margin.cin_deck("H.spice", "N.spice", 0.4145)
    assert "Vcm cm 0 0.414500" in cin
    assert "ac lin 3 " in cin and "Vck ck 0 0" in cin and cin.count(" sa_comp") == 1


def test_the_decks_on_transistors_at_tt(tmp_path):
    """Both decks in ngspice at the locked tt corner (a few CPU seconds): the latch's growth is
    exponential (the two inputs and the decision times agree on tau), tau a few ps."""
    import tomllib
    import ngrun
    with open(REPO / "signoff" / "rafter.limits.toml", "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f)["corner"]}
    header = ngrun.write_corner_header(corners["tt"], str(tmp_path / "header.spice"), "test")
    cells = ["rx_bias", "clkbuf", "ref_ladder", "sa_comp"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((REPO / "spice" / f"{c}.sp").read_text() + "\n" for c in cells))
    # at tt's held common mode on the circuits of a4d3ab9 (fit_th cm_hold 0.4145 V, measured at
    # 1907f84)
    f, prov = comp_margin.measure(str(tmp_path / "run"), header, str(netlist), 0.4145)
    print(f)
    assert 1.5 < f["regen_tau_ps"] < 4.0
    assert f["regen_tau_small_ps"] == pytest.approx(f["regen_tau_ps"], rel=0.05)
    assert f["regen_tau_meta_ps"] == pytest.approx(f["regen_tau_ps"], rel=0.1)
    assert 10 < f["comp_decide_1mv_ps"] < 40
    assert 0.02 < f["comp_cin_ff"] < 1.0 and 1 < f["comp_energy_fj"] < 20
    assert len(prov) == 3 and all("comp_" in p or "regen" in p for p in prov)
    assert f["comp_cm_v"] == 0.4145 and "0.4145 V" in prov[0]


def test_reference_weights_from_the_fits_live_thresholds():
    """ref_weight_36 / _72 / _108: (sp_live - sp_cal16) / (r_k - r_(8-k)) over comparators 3
    and 5, 2 and 6, 1 and 7 of both banks."""
    lad = [(k - 4) * 0.036 for k in range(1, 8)] * 2
    w = {1: 0.70, 2: 0.74, 3: 0.75, 4: 1.0, 5: 0.77, 6: 0.72, 7: 0.72}
    thr = [lad[i] * w[i % 7 + 1] for i in range(14)]
    live = {"thr": thr, "thr_ladder": lad, "cm": 0.4145}
    got = {n: v for n, v, _ in comp_margin.reference_weights(live)}
    assert got["ref_weight_36"] == pytest.approx(0.76)
    assert got["ref_weight_72"] == pytest.approx(0.73)
    assert got["ref_weight_108"] == pytest.approx(0.71)
