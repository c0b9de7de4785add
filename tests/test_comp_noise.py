"""Tests of the measured noise of the fit: the comparators' input-referred noise from a
seeded transient (bench/fit_decks.py comparator_noise, fit_cnoise), the hold's and the front
end's from .noise (hold_noise, frontend_noise).

The first tests need no simulation (the probit fit, the seeded sources, the comparator's device
classes and its noisy copy). The last ones run ngspice at the locked tt corner: the hold's
.noise against sqrt(kT/C) (a few CPU seconds), and the comparator noise deck twice with the
same seed, the second time with the input pair's noise PSD scaled down on its copy (about two
CPU minutes together)."""
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

import fit_decks

REPO = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------------------------
# the probit fit
# ---------------------------------------------------------------------------------------------
def synthetic_decisions(sigma, mu, n, span=3.0, seed=5):
    rng = np.random.default_rng(seed)
    x = mu + rng.uniform(-span, span, n) * sigma
    d = (x + rng.standard_normal(n) * sigma) > mu
    return x, d


@pytest.mark.parametrize("sigma", [1e-3, 4.5e-3])
def test_probit_recovers_a_known_sigma_within_its_interval(sigma):
    x, d = synthetic_decisions(sigma, 2e-3, 4000)
    mu, s, (lo, hi) = fit_decks.probit_fit(x, d)
    assert lo < sigma < hi
    assert s == pytest.approx(sigma, rel=0.15)
    assert mu == pytest.approx(2e-3, abs=0.2 * sigma)
    # the interval narrows with the count as 1 / sqrt(n)
    x2, d2 = synthetic_decisions(sigma, 2e-3, 400)
    _m, _s, (lo2, hi2) = fit_decks.probit_fit(x2, d2)
    assert 2.0 < (hi2 - lo2) / (hi - lo) < 4.5


def test_probit_refuses_decisions_that_do_not_overlap():
    x = np.linspace(-1e-2, 1e-2, 40)
    with pytest.raises(fit_decks.FitDeckError, match="no overlap"):
        fit_decks.probit_fit(x, x > 0)
    with pytest.raises(fit_decks.FitDeckError, match="one kind"):
        fit_decks.probit_fit(x, x > 1)


# ---------------------------------------------------------------------------------------------
# the seeded sources
# ---------------------------------------------------------------------------------------------
def test_sampled_source_has_the_psd_it_is_sized_for():
    """Samples dt apart with variance S / (2 dt), linear between them: the charge a white
    current of one-sided PSD S puts on a node over T has the variance S T / 2."""
    s_psd, dt, n, t_int = 6.4e-24, fit_decks.NOISE_DT, 8000, 10e-12
    sig = math.sqrt(s_psd / (2 * dt))
    rng = np.random.default_rng(3)
    k = int(round(t_int / dt))
    smp = fit_decks.noise_samples(rng, n * (k + 1), sig).reshape(n, k + 1)
    q = dt * (0.5 * smp[:, 0] + smp[:, 1:-1].sum(axis=1) + 0.5 * smp[:, -1])
    assert np.var(q) == pytest.approx(s_psd * t_int / 2, rel=0.1)


def test_noise_levels_are_a_seeded_symmetric_grid():
    u = fit_decks.noise_levels(80, 20, 3.0, 21)
    assert np.array_equal(u, fit_decks.noise_levels(80, 20, 3.0, 21))
    vals, counts = np.unique(np.round(u, 9), return_counts=True)
    assert len(vals) == 20 and set(counts) == {4}
    assert vals[0] == pytest.approx(-3.0) and vals[-1] == pytest.approx(3.0)
    assert not np.array_equal(u, np.sort(u))


# ---------------------------------------------------------------------------------------------
# the comparator's devices and its noisy copy
# ---------------------------------------------------------------------------------------------
def test_sa_comp_device_classes():
    ports, devs = fit_decks.sa_comp_devices(str(REPO / "spice" / "sa_comp.sp"))
    assert ports[:5] == ["inp", "inn", "rp", "rn", "ck"] and "vss" in ports
    core = {n for n, v in devs.items() if v["kind"] == "core"}
    reset = {n for n, v in devs.items() if v["kind"] == "reset"}
    assert {"Ntail", "Nin1", "Nin2", "Nrf1", "Nrf2", "Nln1", "Nln2", "Nlp1", "Nlp2"} <= core
    assert reset == {"Nrs1", "Nrs2", "Nrs3", "Nrs4"}
    assert not any(n.startswith(("Nio", "Nq", "Nb", "Nk", "Nti")) for n in core | reset)
    groups = fit_decks.noise_groups(devs)
    side_p = [g for g in groups if g[0] == "core" and {g[1], g[2]} == {"xp", "tail"}]
    assert len(side_p) == 1 and {"Nin1", "Nrf1"} <= set(side_p[0][3])


def test_noisy_copy_keeps_every_device_as_it_is():
    netlist = str(REPO / "spice" / "sa_comp.sp")
    _ports, devs = fit_decks.sa_comp_devices(netlist)
    groups = fit_decks.noise_groups(devs)
    copy, ports = fit_decks.noisy_sa_comp(netlist, groups)
    _head, body = fit_decks.sa_comp_text(netlist)
    for ln in body:
        assert ln in copy
    assert copy.count("\nBnz") == len(groups)
    head = re.search(r"(?m)^\.subckt sa_comp_nz (.*)$", copy).group(1).split()
    assert head[:len(ports)] == ports and head[len(ports):len(ports) + 2] == ["gc", "gr"]


# ---------------------------------------------------------------------------------------------
# in ngspice at tt
# ---------------------------------------------------------------------------------------------
def tt_files(tmp_path, cells):
    import ngrun
    with open(REPO / "signoff" / "rafter.limits.toml", "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f)["corner"]}
    header = ngrun.write_corner_header(corners["tt"], str(tmp_path / "header.spice"), "test")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((REPO / "spice" / f"{c}.sp").read_text() + "\n" for c in cells))
    return fit_decks.deck_context(header, str(netlist), "tt")


LEAVES = ["rx_term", "ctle", "rx_buf", "rx_bias", "clkbuf", "th", "ref_ladder", "sa_comp",
          "therm2bin", "tspc_dff"]


def test_hold_noise_is_near_kt_over_c(tmp_path):
    """The th in track mode, loaded as in the lane: its integrated differential output noise
    is the kT/C of its hold node (the switches' resistance sets only the bandwidth), within
    20 % of sqrt(kT/C) of fit_cap's differential capacitance (the hold-mode one, its dummies
    on)."""
    ctx = tt_files(tmp_path, LEAVES)
    run = fit_decks.Runner(str(tmp_path / "run"))
    cap = fit_decks.capacitances(ctx, run)
    h = fit_decks.hold_noise(ctx, run, 0.35, cap["c_comp_side"], cap["c_hold_diff"])
    print(h)
    assert 0.8 < h["ratio"] < 1.2
    assert h["noise_hold"] == pytest.approx(h["ratio"] * h["ktc"])


def test_comparator_sigma_falls_with_the_input_pairs_noise(tmp_path):
    """Bank a's seven comparators without mismatch (their switching point near 0) in the noise
    deck, 40 cycles, the same seed twice: with the input pair's noise PSD scaled to 1 % on the
    copy the bank's rms sigma falls, and with the devices' noise as measured each comparator's
    share of 1s rises with its input (the P(1) curve, in thirds of the span)."""
    ctx = tt_files(tmp_path, LEAVES)
    comp = {"codes": [16], "sp": [[0.0]] * 14}
    got = {}
    for tag, scale in (("full", None), ("quiet", {"Nin1": 0.01, "Nin2": 0.01})):
        run = fit_decks.Runner(str(tmp_path / tag))
        got[tag] = fit_decks.comparator_noise(ctx, run, 0.35, comp, 4.5e-3, n_cyc=40,
                                              scale=scale, mismatch_seed=None)
    full, quiet = got["full"], got["quiet"]
    print(full["sigma"], quiet["sigma"])
    assert quiet["noise_comp"] < 0.95 * full["noise_comp"]
    assert 0.5e-3 < full["noise_comp"] < 20e-3
    for p1 in full["p1"]:
        p = np.array(p1)
        third = len(p) // 3
        lo, mid, hi = np.nanmean(p[:third]), np.nanmean(p[third:-third]), np.nanmean(p[-third:])
        assert lo <= mid <= hi and lo < hi
