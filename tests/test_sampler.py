"""Tests of the samplers (part h3): th, sa_comp, ref_ladder, flash_bank.

Each test runs one deck of tests/cases/sampler_*.sp in ngspice (one thread) in a run folder
(RAFTER_SAMPLER_RUN, default build/pytest/sampler in the repository, which git ignores). The
decks carry the tt header; RAFTER_SAMPLER_CORNERS (default "tt", e.g. "tt,ss,ff") reruns them
at other corners with the locked corner header (the ladder's 20 mV +-25 % check is at tt only;
at the other corners the step follows rscale).
"""
import os
import re
from pathlib import Path

import numpy as np
import pytest

import decide
import ngdeck

RUN = Path(os.environ.get("RAFTER_SAMPLER_RUN", ngdeck.REPO / "build" / "pytest" / "sampler")).resolve()
T = 166.7e-12  # the decks' clock period (6 GHz)
CORNERS_RUN = [c.strip() for c in os.environ.get("RAFTER_SAMPLER_CORNERS", "tt").split(",") if c.strip()]


def run_deck(name, corner="tt"):
    return ngdeck.run_deck(RUN, name, corner)


def at(w, name, t):
    return float(np.interp(t, w["time"], w[name]))


def cross(t, y, level, t0, t1):
    """First crossing of level by y in (t0, t1), linearly interpolated; None if none."""
    i = np.where((t > t0) & (t < t1))[0]
    s = np.sign(y[i] - level)
    j = np.where(np.diff(s) != 0)[0]
    if len(j) == 0:
        return None
    a, b = i[j[0]], i[j[0] + 1]
    return t[a] + (level - y[a]) * (t[b] - t[a]) / (y[b] - y[a])


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_th_tracks_and_holds_dc(corner):
    w = run_deck("sampler_th_dc", corner)
    th = 3 * T + T / 2  # ck falls (50 %) at 3.5 T
    for p, n, vd, vcm in (("v(op1)", "v(on1)", 0.100, 0.40), ("v(op2)", "v(on2)", -0.100, 0.35)):
        # the clock edge ends 5 ps after its 50 % point and the dummy's charge settles within
        # about 5 ps more; the lane's comparators fire about 10 ps after the th clock falls
        held = [at(w, p, th + dt) - at(w, n, th + dt) for dt in (10e-12, 20e-12, 75e-12)]
        cm = 0.5 * (at(w, p, th + 20e-12) + at(w, n, th + 20e-12))
        track = at(w, p, th - 15e-12) - at(w, n, th - 15e-12)
        print(corner, vd, "track", track, "held", held, "cm", cm)
        assert abs(track - vd) < 2e-3            # tracks the DC level
        assert all(abs(h - vd) < 3e-3 for h in held)  # holds it within a few mV
        assert abs(held[2] - held[1]) < 1e-3     # droop over 55 ps of hold
        assert abs(cm - vcm) < 5e-3              # pedestal (dummy switches cancel it)


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_sa_comp_decides_5mv_at_code16(corner):
    w = run_deck("sampler_comp", corner)
    v = w["vdd"]
    want = [1, 0, 1, 0, 1, 0, 1, 0]
    for q in ("v(q1)", "v(q2)"):
        got = [int(at(w, q, (k + 1) * T - 2e-12) > v / 2) for k in range(8)]
        assert got == want, (q, got)
        qb = q.replace("q", "qb")
        assert all(abs(at(w, q, (k + 1) * T - 2e-12) + at(w, qb, (k + 1) * T - 2e-12) - v) < 0.05 * v
                   for k in range(8))
    # q keeps its value through the reset phase (checked just before the next evaluation)
    for k in range(7):
        assert (at(w, "v(q1)", (k + 1.5) * T - 1e-12) > v / 2) == bool(want[k])
    # clock-to-q (ck 50 % to q 50 %) of the 5 mV comparator within the 40 ps evaluation
    for k in range(1, 8):
        tck = cross(w["time"], w["v(ck)"], v / 2, (k + 0.5) * T - 10e-12, (k + 0.5) * T + 10e-12)
        tq = cross(w["time"], w["v(q1)"], v / 2, tck, (k + 1) * T)
        assert tq is not None and tq - tck < 40e-12, (k, tq, tck)


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_trim_moves_offset_monotonically(corner):
    w = run_deck("sampler_trim", corner)
    v = w["vdd"]
    # the deck's ramp: +-200 mV over 100 periods (42158c1's trim reaches about +-150 mV at
    # its ends; +-150 mV over 75 periods before it), 4 mV a decision
    ts = (np.arange(100) + 0.5) * T + 3e-12  # decision instants (ck rising + 3 ps)
    tr = (np.arange(100) + 1) * T - 2e-12    # read instants (end of evaluation)
    sw = {}
    for code in (0, 8, 16, 24, 31):
        q = np.array([at(w, f"v(q{code})", t) > v / 2 for t in tr])
        first = int(np.argmax(q))
        assert q[first] and not q[:first].any() and q[first:].all(), (code, q.astype(int))
        sw[code] = at(w, "v(ip,in)", ts[first]) - 2e-3  # between the last 0 and the first 1
    print(corner, {k: round(x * 1e3, 1) for k, x in sw.items()})
    codes = sorted(sw)
    assert all(sw[a] > sw[b] for a, b in zip(codes, codes[1:]))  # monotonic, falling
    assert abs(sw[16]) < 4e-3                                    # code 16: no correction
    assert sw[0] > 80e-3 and sw[31] < -80e-3                     # range (several sigma)
    assert max(abs(sw[8] - sw[16]), abs(sw[24] - sw[16])) < 70e-3  # step below 9 mV/code near the middle


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_ladder_taps(corner):
    w = run_deck("sampler_ladder", corner)
    vals = {k: float(x) for k, x in re.findall(r"^(\S+) = ([-0-9.e+]+)", w["log"], re.M)}
    a = np.array([vals[f"v(a{k})"] for k in range(1, 8)])
    b = np.array([vals[f"v(b{k})"] for k in range(1, 8)])
    steps = np.diff(a)
    print(corner, "taps", a, "steps", steps, "cal", b)
    rscale = ngdeck.CORNER[corner][3]
    if corner == "tt":
        assert np.all(np.abs(steps - 20e-3) < 0.25 * 20e-3)   # 20 mV +-25 %
    assert np.all(np.abs(steps - 18e-3 * rscale) < 0.1 * 18e-3 * rscale)  # 0.9 k x 20 uA, equal steps
    assert np.all(np.abs(b - b[3]) < 1e-3)                   # cal: every tap equals r4
    assert abs(a[3] - b[3]) < 10e-3                          # r4 about the same in both modes
    assert abs(b[3] - 0.48 * w["vdd"]) < 2e-3                # anchor 0.48 vdd (Ra, Rb; 431d37d)


# The bank at the lane's common mode (vdd/2, rx_buf's since 2d4ed72), and the same deck at the
# earlier buffer's 0.40 V, kept as a listed miss: 50 mV above the ladder's anchor the reference
# pair weighs under 1, and with the transmission gate's steadier hold node (spice/th.sp) the
# outer thresholds land inside the levels: codes 0 0 1 3 4 6 7 7 (this test on the merged th and
# rx_buf, measured at 327b8a1; doc/failures.md).
FLASH_BANK_DECKS = [
    "sampler_bank_cm35",
    pytest.param("sampler_bank", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: at a 0.40 V common mode, 50 mV above the ladder's "
        "anchor, the reference pair weighs under 1 and the outer codes are off by one")),
]


@pytest.mark.parametrize("deck", FLASH_BANK_DECKS)
@pytest.mark.parametrize("corner", ["tt"])
def test_flash_bank_codes(corner, deck):
    w = run_deck(deck, corner)
    v = w["vdd"]
    codes = []
    for k in range(2, 10):
        c = [int(at(w, f"v(xfb.c{j})", (k + 1) * T - 2e-12) > v / 2) for j in range(1, 8)]
        assert c == sorted(c, reverse=True), (k, c)  # a clean thermometer code
        b = [int(at(w, f"v(b{j})", (k + 1) * T + 40e-12) > v / 2) for j in range(3)]
        # the pins carry the Gray code of the code (spice/therm2bin.sp), read as the lane
        # bench reads them (decide.pins_to_code)
        n = sum(c)
        assert b[0] + 2 * b[1] + 4 * b[2] == n ^ (n >> 1), (k, c, b)
        assert decide.pins_to_code(*b) == n, (k, c, b)
        codes.append(sum(c))
    assert codes == list(range(8)), codes


# ---------------------------------------------------------------- th overlap
@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_th_clocks_do_not_overlap(corner):
    """bench/th_margin.py's deck on the lane's th, clock chains and one flash bank: one bank's
    switch stops conducting at least 3 ps before the other's starts, the switch still tracks
    for at least 70 ps a period, and the figures are finite."""
    import sys
    sys.path.insert(0, str(ngdeck.REPO / "bench"))
    import th_margin
    wdir = RUN / f"th_margin_{corner}"
    fig, prov = th_margin.measure(th_margin.standalone_ctx(corner, wdir), str(wdir))
    assert fig["th_overlap_ps"] < -3.0, fig
    assert fig["th_track_ps"] > 70.0, fig
    assert all(np.isfinite(v) for v in fig.values()), fig
    assert 0.5 < fig["held_fraction_20ps"] <= fig["held_fraction_clk"] < 1.0, fig
    assert "th_margin.sp" in prov[0]
    # the transmission gate in strong inversion over the held swing (the larger of
    # its two devices' Vgs - vth at the held CM and 70 mV either side), its on-resistance
    # flat within 1.5, its two devices turning off within a few ps of each other
    assert fig["th_ov_gate_mv"] >= 100.0, fig
    assert 1.0 <= fig["th_ron_spread"] < 1.5, fig
    assert abs(fig["th_skew_ps"]) < 3.0, fig
    assert fig["th_skew_min_ps"] <= fig["th_skew_ps"] <= fig["th_skew_max_ps"], fig
    for k in ("th_cm_clk_v", "th_cm_20ps_v", "th_cm_clk_minus_r4_mv", "th_cm_20ps_minus_r4_mv"):
        assert k in fig and k in prov[0], k
    assert "th_margin_op.sp" in prov[1] and "th_ov_gate_mv" in prov[1]


def test_th_margin_op_figures(tmp_path):
    """The overdrive and on-resistance arithmetic of th_margin's operating-point deck on known
    numbers: NMOS Vgs - vth = vdd - level - vth_n, PMOS = level - v(ckb) - |vth_p|, the gate's
    figure the least over the levels of the larger of the two, Ron = OP_VDS / |i|."""
    import sys
    sys.path.insert(0, str(ngdeck.REPO / "bench"))
    import th_margin
    cm, vdd = 0.35, 0.70
    vals = []
    for k in range(3):     # vth_n, vth_p, v(ckb), gds_n, gds_p, i(vo_p)
        vals += [0.23, -0.20, 0.0, 1e-3, 1e-3, -th_margin.OP_VDS / (100.0 * (k + 1))]
    path = tmp_path / "op.txt"
    path.write_text(" ".join(f"{v:.6e}" for v in vals) + "\n")
    fig = th_margin.op_figures(str(path), cm, vdd, len(vals))
    sw = th_margin.SWING
    assert abs(fig["th_ov_n_mv_lo"] - 1e3 * (vdd - (cm - sw) - 0.23)) < 1e-6
    assert abs(fig["th_ov_p_mv_hi"] - 1e3 * ((cm + sw) - 0.20)) < 1e-6
    assert abs(fig["th_ov_gate_mv"] - 1e3 * max(vdd - cm - 0.23, cm - 0.20)) < 1e-6
    assert abs(fig["th_ron_ohm_cm"] - 200.0) < 1e-6 and abs(fig["th_ron_spread"] - 3.0) < 1e-5
    path.write_text("1 2 3\n")
    with pytest.raises(th_margin.BenchError):
        th_margin.op_figures(str(path), cm, vdd, len(vals))


def test_th_margin_takes_the_lane_chains():
    """The deck's th and comparator clock chains are the lane's own instance lines."""
    import sys
    sys.path.insert(0, str(ngdeck.REPO / "bench"))
    import th_margin
    ch = th_margin.lane_chain_params(str(ngdeck.REPO / "spice"))
    lane = (ngdeck.REPO / "spice" / "rafter_lane.sp").read_text()
    for inst in ("Xckth_a", "Xckth_b", "Xckc_a"):
        assert re.search(rf"(?m)^{inst} .* clkbuf {re.escape(ch[inst])}$", lane), inst
    ctx = {"corner": "tt", "header": "h", "netlist": "n", "parents": str(ngdeck.REPO / "spice")}
    deck = th_margin.deck_text(ctx)[0]
    assert f"clkbuf {ch['Xckth_a']}" in deck and f"clkbuf {ch['Xckc_a']}" in deck
