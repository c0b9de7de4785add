"""Fast tests of the equaliser budget (model/budget.py): no ngspice."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "model"))

import budget  # noqa: E402

RNG = np.random.default_rng(1)


def shipped_symbols(corner="tt"):
    """The paper's symbols of the shipped netlist at a corner, from budget.OP_SNAPSHOT."""
    sc = budget.CORNERS[corner]
    with open(os.path.join(REPO, "spice", "ctle.sp")) as f:
        vals = budget.ctle_values(f.read(), dict(sc, vdd=0.7))
    op = budget.OP_SNAPSHOT[corner]
    return vals, budget.paper_symbols(vals, op, op["c_load"])


def random_symbols(n):
    """Random but plausible half circuits (Lf > gm Rd M not enforced)."""
    for _ in range(n):
        Lf = 10 ** RNG.uniform(-9.5, -7.5)
        Lg = 10 ** RNG.uniform(-9.5, -7.5)
        M = RNG.uniform(0.05, 0.9) * math.sqrt(Lf * Lg)
        yield {"Lf": Lf, "Lg": Lg, "M": M, "Rf": 10 ** RNG.uniform(2, 4.5),
               "Rd": 10 ** RNG.uniform(2, 3.3), "gm": 10 ** RNG.uniform(-3.5, -1.5),
               "Cgs": 10 ** RNG.uniform(-15.5, -13), "Cgd": 10 ** RNG.uniform(-16.5, -15),
               "Cd": 10 ** RNG.uniform(-15, -13)}


def args(sym):
    return [sym[k] for k in budget.PAPER]


# ------------------------------------------------------------------------ DC gain is unity
def test_dc_gain_unity_a0_equals_b0():
    _, sym = shipped_symbols()
    a, b = budget.coefficients(*args(sym))
    assert a[0] == b[0]
    assert abs(budget.transfer([1e3], *args(sym))[0] - 1) < 1e-6
    for s in random_symbols(50):
        a, b = budget.coefficients(*args(s))
        assert a[0] == b[0]


def test_pi_network_lemmas_13_to_15():
    """(13)-(15): the T equivalent of the Pi network (2)-(4) is Lf + M, Lg + M, -M."""
    for s in random_symbols(50):
        Lfp, Lgp, Mp = budget.pi_network(s["Lf"], s["Lg"], s["M"])
        tot = Lfp + Lgp + Mp
        assert Lfp * Mp / tot == pytest.approx(s["Lf"] + s["M"], rel=1e-9)
        assert Lgp * Mp / tot == pytest.approx(s["Lg"] + s["M"], rel=1e-9)
        assert Lfp * Lgp / tot == pytest.approx(-s["M"], rel=1e-9)


def test_coefficients_solve_kcl_5_6():
    """(7) with (28)-(35) is the solution of the KCL equations (5) and (6)."""
    for s in random_symbols(20):
        Lfp, Lgp, Mp = budget.pi_network(s["Lf"], s["Lg"], s["M"])
        for f in (1e8, 3e9, 2e10):
            w = 2j * math.pi * f
            # unknowns Vg, Vout with Vin = 1
            A = np.array([
                [1 / (w * Lgp) + w * s["Cgs"] + w * s["Cgd"] + 1 / (w * Mp),
                 -(w * s["Cgd"] + 1 / (w * Mp))],
                [w * s["Cgd"] + 1 / (w * Mp) - s["gm"],
                 -(w * s["Cgd"] + 1 / (w * Mp)) - 1 / (w * Lfp) - 1 / s["Rf"] - 1 / s["Rd"]
                 - w * s["Cd"]]])
            rhs = np.array([1 / (w * Lgp), -(1 / (w * Lfp) + 1 / s["Rf"])])
            vg, vo = np.linalg.solve(A, rhs)
            assert budget.transfer([f], *args(s))[0] == pytest.approx(vo, rel=1e-7)


# ------------------------------------------------------------- bounds and the damping (17)
def test_zeta_17_is_the_damping_of_the_second_order_denominator():
    for s in random_symbols(50):
        _, b = budget.coefficients(*args(s))
        z2 = (b[1] / b[0]) / (2 * math.sqrt(b[2] / b[0]))
        assert budget.zeta(*args(s)) == pytest.approx(z2, rel=1e-9)
        assert budget.wn(s["Lf"], s["Lg"], s["M"], s["Cgs"], s["Cgd"], s["Cd"]) == \
            pytest.approx(1 / math.sqrt(b[2] / b[0]), rel=1e-9)


def test_bounds_are_where_the_printed_damping_changes_sign():
    """(26) and (27) are the zeros of the reference's (17): at Rf = Rf_min and at M = M_max
    its damping is zero, above Rf_min (below M_max) positive, on the other side negative."""
    n = 0
    for s in random_symbols(200):
        rmin = budget.rf_min(s["Lf"], s["M"], s["Rd"], s["gm"])
        if not math.isfinite(rmin):
            continue
        n += 1
        for scale, sign in ((1.0, 0), (1.2, 1), (0.8, -1)):
            t = dict(s, Rf=rmin * scale)
            zp = budget.zeta_printed(*args(t))
            if sign == 0:
                assert abs(zp) < 1e-9 * abs(budget.zeta(*args(t)))
            else:
                assert math.copysign(1, zp) == sign
        mmax = budget.m_max(s["Lf"], s["Rf"], s["Rd"], s["gm"])
        if mmax > 0:
            t = dict(s, M=mmax)
            assert abs(budget.zeta_printed(*args(t))) < 1e-9 * abs(budget.zeta(*args(t)))
            for scale, sign in ((0.8, 1), (1.2, -1)):
                assert math.copysign(1, budget.zeta_printed(*args(dict(s, M=mmax * scale)))) \
                    == sign
    assert n > 50


def test_bounds_imply_positive_damping_17():
    """Where (26) and (27) hold, the damping (17) as derived is positive (the bounds are
    sufficient), and with Rf infinite they are exactly its sign: gm Rd M < Lf."""
    held = 0
    for s in random_symbols(400):
        b = budget.bounds(s["Lf"], s["M"], s["Rf"], s["Rd"], s["gm"])
        if b["rf_over_min"] > 1 and b["m_max_over_m"] > 1:
            held += 1
            assert budget.zeta(*args(s)) > 0
        big = dict(s, Rf=1e15)
        lim = s["Lf"] / (s["gm"] * s["Rd"])
        assert budget.m_max(s["Lf"], big["Rf"], s["Rd"], s["gm"]) == pytest.approx(lim, rel=1e-9)
        assert (budget.zeta(*args(big)) > 0) == (s["M"] < lim)
    assert held > 50


# ------------------------------------------------------------------- the shipped values
def test_netlist_defaults_are_the_shipped_values():
    vals, _ = shipped_symbols()
    d = vals["defaults"]
    s = budget.SHIPPED
    assert d["lf"] == pytest.approx(s["Lf"]) and d["lg"] == pytest.approx(s["Lg"])
    assert d["kc"] == pytest.approx(s["k"]) and d["rf"] == pytest.approx(s["Rf"])
    assert d["rd"] == pytest.approx(s["Rd"]) and d["cdx"] == pytest.approx(s["Cdx"])
    assert d["cgx"] == pytest.approx(s["Cgx"])
    # the windings' series resistance keeps Q <= 10 at 6 GHz at every corner
    for c, sc in budget.CORNERS.items():
        v = budget.ctle_values(open(os.path.join(REPO, "spice", "ctle.sp")).read(),
                               dict(sc, vdd=0.7))
        for L, R in (("Lf", "Rsf"), ("Lg", "Rsg")):
            assert budget.W6 * v[L] / v[R] <= 10 * (1 + 1e-4), (c, L)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_shipped_poles_in_left_half_plane(corner):
    _, sym = shipped_symbols(corner)
    p = budget.poles(*args(sym))
    assert len(p) == 4 and np.all(p.real < 0)
    # python-control agrees
    t = budget.tf(*args(sym))
    assert np.all(np.real(t.poles()) < 0)
    b = budget.bounds(sym["Lf"], sym["M"], sym["Rf"], sym["Rd"], sym["gm"])
    assert b["rf_over_min"] > 1 and b["m_max_over_m"] > 1


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_shipped_boost_at_least_8_db(corner):
    vals, sym = shipped_symbols(corner)
    h = budget.budget_gain([1e7, 6e9], sym, vals)
    assert 20 * math.log10(abs(h[1]) / abs(h[0])) >= 8


def test_sizing_rounds_to_the_shipped_values():
    c = budget.size(verbose=False)
    s = budget.SHIPPED
    for k in ("Lf", "Lg", "Cdx", "Cgx"):
        assert c[k] == pytest.approx(s[k], rel=0.05), k
    assert c["Rf"] == pytest.approx(s["Rf"], rel=0.1)
    assert c["k"] == s["k"] and c["Rd"] == s["Rd"]


def test_spice_values():
    assert budget.spice_number("13n") == pytest.approx(13e-9)
    assert budget.spice_number("7k") == pytest.approx(7e3)
    assert budget.spice_number("1.5e-16") == pytest.approx(1.5e-16)
    assert budget.spice_number("2meg") == pytest.approx(2e6)
    assert budget.spice_eval("{(0.90/0.85)*6.28319*6e9*lf/10*rscale}",
                             {"lf": 13e-9, "rscale": 1.0}) == pytest.approx(51.8917, rel=1e-5)
    with pytest.raises(ValueError):
        budget.spice_eval("{__import__('os')}", {})


# ------------------------------------------- bench/frontend.py on transistors (ngspice, ~2 s)
def _header(tmp_path, corner="tt"):
    proc = {"tt": ("TT", 25, 0.70), "ss": ("SS", 100, 0.665), "ff": ("FF", 0, 0.735)}[corner]
    sc = budget.CORNERS[corner]
    sys.path.insert(0, os.path.join(REPO, "bench"))
    import ngrun
    text = "\n".join([f"* {corner}",
                      f".include {ngrun.pdk_root()}/asap7/models/ngspice/7nm_{proc[0]}.pm",
                      ".option seed=1", f".temp {proc[1]}", f".param vdd={proc[2]}",
                      f".param rscale={sc['rscale']}", f".param cscale={sc['cscale']}",
                      f".param lscale={sc['lscale']}", f".param cw={sc['cw']}",
                      ".param wire_th=1", ""])
    path = tmp_path / "header.spice"
    path.write_text(text)
    return str(path)


def _netlist(tmp_path, edit=None):
    cells = []
    for name in ("rx_term", "ctle", "rx_bias", "rx_buf"):
        with open(os.path.join(REPO, "spice", name + ".sp")) as f:
            cells.append(f.read())
    text = "\n".join(cells)
    if edit:
        text = edit(text)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def needs_ngspice(test):
    """These tests need ngspice and the kit: a machine without them fails the test (a check
    that can't run is no pass)."""
    def wrapped(*args, **kwargs):
        assert shutil.which("ngspice"), "ngspice is not installed: the test can't run"
        sys.path.insert(0, os.path.join(REPO, "bench"))
        import ngrun
        ngrun.pdk_root()          # raises if $PDK_ROOT or its OSDI models are missing
        return test(*args, **kwargs)
    wrapped.__name__ = test.__name__
    wrapped.__doc__ = test.__doc__
    import inspect
    wrapped.__signature__ = inspect.signature(test)
    return wrapped


@needs_ngspice
def test_frontend_measure_figures_come_from_ngspice(tmp_path):
    sys.path.insert(0, os.path.join(REPO, "bench"))
    import frontend
    fig, prov = frontend.measure(str(tmp_path / "w"), _header(tmp_path), _netlist(tmp_path))
    assert set(fig) == {"rl_db", "boost_db", "budget_error_db", "rf_over_min", "m_max_over_m"}
    assert fig["rl_db"] >= 10 and fig["boost_db"] >= 8 and fig["budget_error_db"] <= 1
    assert fig["rf_over_min"] >= 1 and fig["m_max_over_m"] >= 1
    assert (tmp_path / "w" / "frontend.log").exists()
    assert any("budget_error_db" in ln for ln in prov) and any("op of xctle.n1p" in ln
                                                                  for ln in prov)
    # the budget follows the netlist: a changed Rf default moves the bound, not the error
    fig2, _ = frontend.measure(str(tmp_path / "w2"), _header(tmp_path),
                               _netlist(tmp_path, lambda t: t.replace("rf=7k", "rf=3.5k")))
    assert fig2["rf_over_min"] == pytest.approx(fig["rf_over_min"] / 2, rel=0.02)
    assert fig2["budget_error_db"] <= 1


@needs_ngspice
def test_frontend_measure_raises_on_a_broken_run(tmp_path):
    sys.path.insert(0, os.path.join(REPO, "bench"))
    import frontend
    broken = _netlist(tmp_path, lambda t: t.replace("nmos_lvt l=20n nfin=22",
                                                      "nmos_nosuch l=20n nfin=22"))
    with pytest.raises(frontend.FrontendError):
        frontend.measure(str(tmp_path / "w"), _header(tmp_path), broken)
