"""Tests of the clock and digital blocks: clkbuf, tspc_dff, therm2bin, demux4, clkdiv4.

Each test runs one deck of tests/cases/digital_*.sp in ngspice (one thread) in a run folder
(RAFTER_DIGITAL_RUN, default build/pytest/digital in the repository, which git ignores). The
decks carry the tt header; RAFTER_DIGITAL_CORNERS (default "tt", e.g. "tt,ss,ff") reruns them
at other corners with the locked corner header. RAFTER_DIGITAL_FULL=1 runs the clock-plan deck
over all its 10 words instead of the first 20 clock periods (which keeps the whole file under 2
minutes at tt). test_tspc_slack_arithmetic_on_stood_in_runs checks bench/tspc_margin.py's
reading and arithmetic with its ngspice runs stood in for (the decks themselves run in the
blocks and lane benches, whose locked rows hold the slack).
"""
import os
from pathlib import Path

import numpy as np
import pytest

import ngdeck

RUN = Path(os.environ.get("RAFTER_DIGITAL_RUN", ngdeck.REPO / "build" / "pytest" / "digital"))
T = 1.0 / 6e9
CORNER = ngdeck.CORNER
CASES = ngdeck.CASES
# code arrival after the ideal comparator phase: 40 ps after the buffered comparator clock,
# whose clkbuf (2 6 2 24 into 8 fF, about seven sa_comp of part h3) delay is 27.1 / 33.2 /
# 23.5 ps (tt/ss/ff); the test checks that delay in the deck
TCODE_PS = {"tt": 67.1, "ss": 73.2, "ff": 63.5}
CORNERS_RUN = [c.strip() for c in os.environ.get("RAFTER_DIGITAL_CORNERS", "tt").split(",") if c.strip()]


def run_deck(name, corner="tt", params=None, tstop_ps=None):
    return ngdeck.run_deck(RUN, name, corner, params, tstop_ps)


def cross(t, y, level, rising=True):
    s = y - level
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def changes(t, y, level):
    return np.sort(np.concatenate([cross(t, y, level, True), cross(t, y, level, False)]))


def at(r, name, tq):
    return np.interp(tq, r["time"], r[name])


def digital(r, name, tq):
    return int(at(r, name, tq) > r["vdd"] / 2)


# ---------------------------------------------------------------- tspc_dff
@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_tspc_captures_0_and_1_at_6ghz(corner):
    r = run_deck("digital_tspc", corner)
    t, vdd = r["time"], r["vdd"]
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    ck = cross(t, r["v(ck)"], vdd / 2)
    ck = ck[ck > 0.5 * T]          # buffered edge n near n*T + 22 ps
    assert len(ck) >= len(bits) + 1
    tcq = []
    for n, b in enumerate(bits):
        e = ck[n]
        for q in ("v(q1)", "v(q2)"):
            assert digital(r, q, ck[n + 1] - 2e-12) == b, (q, n + 1, b)
            qb = "v(qb1)" if q == "v(q1)" else "v(qb2)"
            assert digital(r, qb, ck[n + 1] - 2e-12) == 1 - b
        qe = changes(t, r["v(q2)"], vdd / 2)
        qe = qe[(qe > e) & (qe < e + T / 2)]
        if len(qe):
            tcq.append(qe[0] - e)
    assert 0 in bits and 1 in bits
    assert max(tcq) < 30e-12, max(tcq)
    # the TSPC dip: qb (stage 3's own node) is pulled down after each rising edge until b
    # falls; q, the static output, must stay low through it when the flop keeps 0
    dip = 0.0
    for n in range(1, len(bits)):
        if bits[n - 1] == 0 and bits[n] == 0:
            m = (t > ck[n]) & (t < ck[n + 1])
            dip = max(dip, r["v(q1)"][m].max(), r["v(q2)"][m].max())
    assert dip < 0.12 * vdd, dip
    # start state (the flop's own .ic, every clock low at t = 0): qb = 0, q = 1
    assert r["v(qb1)"][0] < 0.1 * vdd and r["v(q1)"][0] > 0.9 * vdd, (r["v(qb1)"][0], r["v(q1)"][0])
    print(f"{corner}: tspc clock-to-q (q2, d 15 ps before ck) {min(tcq)*1e12:.1f}..{max(tcq)*1e12:.1f} ps, "
          f"q rises by {dip*1e3:.1f} mV when it keeps 0")


# ---------------------------------------------------------------- therm2bin
def therm2bin_reference(c):
    """The documented rule: t_k = MAJ(c_(k-1), c_k, c_(k+1)), c0 = 1, c8 = 0, then binary."""
    cc = [1] + list(c) + [0]
    tk = [(cc[k - 1] & cc[k]) | (cc[k] & cc[k + 1]) | (cc[k - 1] & cc[k + 1]) for k in range(1, 8)]
    assert tk == sorted(tk, reverse=True)      # a valid thermometer code
    return sum(tk)


def therm(n):
    return [1] * n + [0] * (7 - n)


# The pins b2 b1 b0 carry the Gray code of the code n (spice/therm2bin.sp); the logic decodes
# it (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0).
GRAY = [n ^ (n >> 1) for n in range(8)]          # n -> g: 000 001 011 010 110 111 101 100


def gray2bin(g):
    b2 = (g >> 2) & 1
    b1 = b2 ^ ((g >> 1) & 1)
    b0 = b1 ^ (g & 1)
    return 4 * b2 + 2 * b1 + b0


def test_gray_code_table():
    """The table of the netlist's header, and one output bit a step of the code."""
    assert GRAY == [0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100]
    assert [gray2bin(g) for g in GRAY] == list(range(8))
    assert all(bin(GRAY[n] ^ GRAY[n + 1]).count("1") == 1 for n in range(7))


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_therm2bin_truth_table(corner):
    words = []
    for line in (CASES / "digital_therm2bin.sp").read_text().splitlines():
        if line.startswith("* words:"):
            words += [[int(ch) for ch in w] for w in line.split()[2:]]
    slot = 120e-12
    clean = [therm(n) for n in range(8)]
    bubbles = [w for w in words if w not in clean]
    # every word one bit away from a clean code is in the deck
    expect_bub = {tuple(w) for n in range(8) for j in range(7)
                  for w in [therm(n)[:j] + [1 - therm(n)[j]] + therm(n)[j + 1:]] if w not in clean}
    assert {tuple(w) for w in bubbles} == expect_bub
    assert all(c in words for c in clean)
    r = run_deck("digital_therm2bin", corner)
    t, vdd = r["time"], r["vdd"]
    settle = 0.0      # input 50 % (5 ps into the slot) to the last output 50 % crossing
    for i in range(1, len(words)):
        t0 = i * slot + 5e-12
        for k in range(3):
            ch = changes(t, r[f"v(b{k})"], vdd / 2)
            ch = ch[(ch > t0) & (ch < t0 + slot - 10e-12)]
            if len(ch):
                settle = max(settle, ch.max() - t0)
    assert settle < 60e-12, settle
    print(f"{corner}: therm2bin worst settling {settle*1e12:.1f} ps")
    for i, w in enumerate(words):
        te = (i + 1) * slot - 2e-12
        pins = sum(digital(r, f"v(b{k})", te) << k for k in range(3))
        got = gray2bin(pins)
        assert pins == GRAY[got], (w, pins)
        if w in clean:
            assert got == sum(w), (w, got)
        else:
            assert got == therm2bin_reference(w), (w, got)
            # within one LSB of every clean code one bit away from the word
            near = [n for n in range(8) if sum(a != b for a, b in zip(w, therm(n))) == 1]
            assert all(abs(got - n) <= 1 for n in near), (w, got, near)
            # an isolated wrong bit is corrected exactly
            if len(near) == 1:
                assert got == near[0], (w, got)


def late_events():
    """The events of deck digital_therm2bin_late: (k, kind, start s, end s)."""
    ev = []
    for line in (CASES / "digital_therm2bin_late.sp").read_text().splitlines():
        if line.startswith("* event:"):
            k, kind, a, b = line.split()[2:]
            ev.append((int(k), kind, float(a) * 1e-12, float(b) * 1e-12))
    return ev


FIRM_FRAC = 0.1     # a pin that the step does not move stays within 10 % of vdd of its rail


def late_comparator_excursions(r):
    """For each event of the late deck: (k, kind, worst distance of a pin that the code's step
    k-1 <-> k must not move from its rail (V), the codes read at vdd/2 over the window)."""
    t, vdd = r["time"], r["vdd"]
    out = []
    for k, kind, a, b in late_events():
        lo, hi = GRAY[k - 1], GRAY[k]
        m = (t >= a) & (t <= b)
        worst = 0.0
        for j in range(3):
            if (lo >> j) & 1 == (hi >> j) & 1:
                rail = vdd * ((lo >> j) & 1)
                worst = max(worst, float(np.max(np.abs(r[f"v(b{j})"][m] - rail))))
        pins = sum((r[f"v(b{j})"][m] > vdd / 2).astype(int) << j for j in range(3))
        out.append((k, kind, worst, sorted({gray2bin(int(g)) for g in pins})))
    return out


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_therm2bin_late_comparator_moves_one_pin(corner):
    """A late, slow or metastable comparator at the code's 1/0 boundary (c2, c4, c6 between
    the codes k-1 and k, every other input settled) moves one output pin only: the others stay
    within FIRM_FRAC vdd of their rails over the whole event, so a capture at any instant and
    any flop threshold reads k-1 or k (the binary encoder read 3 or 0 for c2, 7 or 4 for c6)."""
    ev = late_events()
    assert {(k, kind) for k, kind, _, _ in ev} >= {(k, x) for k in (2, 4, 6) for x in
                                                  ("rise", "fall", "slowrise", "slowfall", "mid")}
    r = run_deck("digital_therm2bin_late", corner)
    res = late_comparator_excursions(r)
    for (k, kind, worst, codes), (_, _, a, b) in zip(res, ev):
        assert worst < FIRM_FRAC * r["vdd"], (k, kind, worst)
        assert set(codes) <= {k - 1, k}, (k, kind, codes)
        # the step itself reaches the pins: k after a rise, k-1 after a fall
        end = gray2bin(sum(digital(r, f"v(b{j})", b - 2e-12) << j for j in range(3)))
        if kind in ("rise", "slowrise"):
            assert end == k, (k, kind, end)
        elif kind in ("fall", "slowfall"):
            assert end == k - 1, (k, kind, end)
    print(f"{corner}: late comparator, worst excursion of an unmoved pin "
          f"{max(w for _, _, w, _ in res) * 1e3:.1f} mV (limit {FIRM_FRAC * r['vdd'] * 1e3:.0f} mV)")


# ---------------------------------------------------------------- clkdiv4
@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_clkdiv4_divides_by_4_from_power_up(corner):
    r = run_deck("digital_clkdiv4", corner)
    t, vdd = r["time"], r["vdd"]
    phases = []
    for i in range(5):
        w = r[f"v(ckw{i})"]
        up = cross(t, w, vdd / 2, True)
        dn = cross(t, w, vdd / 2, False)
        up = up[up > 1.0e-9]
        dn = dn[dn > up[0]]
        per = np.diff(up)
        assert len(per) >= 3
        assert np.all(np.abs(per - 4 * T) < 2e-12), (i, per)
        duty = (dn[0] - up[0]) / (4 * T)
        assert 0.4 < duty < 0.6, (i, duty)
        if i > 0:
            phases.append(up[0])
    # the four forced start states give the four phases of the output (offsets of n*T)
    rel = [(p - phases[0]) / T % 4 for p in phases]
    assert all(min(abs(x - round(x)), abs(x - 4)) < 0.05 for x in rel), rel
    assert sorted(round(x) % 4 for x in rel) == [0, 1, 2, 3], rel
    # f1 reads f2's qb, stage 3's own node, which falls after the edge when f2 changes: at each
    # edge where f1 reads 1 its first-stage node a must stay low through the half period
    ck = cross(t, r["v(ck1)"], vdd / 2)
    ck = ck[(ck > 1.0e-9) & (ck < t[-1] - T)]
    a_max = 0.0
    for e in ck:
        if np.interp(e - 3e-12, t, r["v(xd1.f2b)"]) > vdd / 2:
            m = (t > e - 2e-12) & (t < e + T / 2 - 5e-12)
            a_max = max(a_max, r["v(xd1.xf1.a)"][m].max())
    assert a_max < 0.1 * vdd, a_max
    print(f"{corner}: clkdiv4 f1 stage-1 node at most {a_max*1e3:.1f} mV while it reads 1")


# ---------------------------------------------------------------- clock plan, demux4 order
def clockplan_codes():
    k = []
    for line in (CASES / "digital_clockplan.sp").read_text().splitlines():
        if line.startswith("* codes:"):
            k += [int(x) for x in line.split()[2:]]
    return k


def decode_words(r, t_valid=1.1e-9):
    """(da0 db0 da1 db1 .. da3 db3) read 200 ps after each ckw rising edge later than t_valid
    (the shift registers hold codes of the sources, not of the power-up state, after ~1 ns)"""
    t, vdd = r["time"], r["vdd"]
    tw = cross(t, r["v(ckw)"], vdd / 2)
    words = []
    for e in tw:
        if e < t_valid or e + 200e-12 > t[-1]:
            continue
        w = []
        for s in range(4):
            for b in "ab":
                w.append(sum(digital(r, f"v(d{b}{s}_{k})", e + 200e-12) << k for k in range(3)))
        words.append(w)
    return tw, words


def gaps(t, edges, sigs, vdd, tmin):
    ch = np.sort(np.concatenate([changes(t, s, vdd / 2) for s in sigs]))
    su, ho = [], []
    for e in edges[edges > tmin]:
        b, a = ch[ch <= e], ch[ch > e]
        if len(b):
            su.append(e - b[-1])
        if len(a):
            ho.append(a[0] - e)
    return min(su), min(ho)


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_clockplan_word_order(corner):
    full = os.environ.get("RAFTER_DIGITAL_FULL", "0") == "1"
    r = run_deck("digital_clockplan", corner, params={"tcode": f"{TCODE_PS[corner]}p"},
                 tstop_ps=None if full else 20 * T * 1e12)
    K = clockplan_codes()
    t, vdd = r["time"], r["vdd"]
    tw, words = decode_words(r)
    k0s = []
    for w in words:
        hits = [k0 for k0 in range(0, len(K) - 8) if K[k0:k0 + 8] == w]
        assert len(hits) == 1, (w, hits)
        k0s.append(hits[0])
    assert len(k0s) >= 3
    # a0 is a bank-a sample (k odd), older than b0; consecutive words are consecutive samples
    assert all(k % 2 == 1 for k in k0s), k0s
    assert np.all(np.diff(k0s) == 8), k0s
    # timing
    tmin = 1.0e-9
    ck0f = cross(t, r["v(ck0)"], vdd / 2, False)
    ck180r = cross(t, r["v(ck180)"], vdd / 2, True)
    thf = cross(t, r["v(ctha)"], vdd / 2, False)
    cmr = cross(t, r["v(ccma)"], vdd / 2, True)
    d_th = np.median([thf[thf > e][0] - e for e in ck0f if e > tmin and np.any(thf > e)])
    d_cm = np.median([cmr[cmr > e][0] - e for e in ck180r if e > tmin and np.any(cmr > e)])
    assert d_cm - d_th > 5e-12, (d_cm, d_th)      # the hold begins before the comparator fires
    assert abs(d_cm + 40e-12 - TCODE_PS[corner] * 1e-12) < 1.5e-12, d_cm   # codes 40 ps after
    out = {"th_fall": d_th, "comp_rise": d_cm}
    for b in "ab":
        ckd = cross(t, r[f"v(xdm{b}.ckd)"], vdd / 2)
        out[f"cap_{b}"] = gaps(t, ckd, [r[f"v({b}b{k})"] for k in range(3)], vdd, tmin)
        sr = [r[f"v(xdm{b}.s{s}_{k})"] for s in (1, 4) for k in range(3)]
        out[f"ckw_{b}"] = gaps(t, tw, sr, vdd, tmin)
    # setup and hold gaps (data change to clock, clock to next data change), well above the
    # flop's setup (<= 8.5 ps) and hold (<= 2.6 ps) at every corner
    assert out["cap_a"][0] > 40e-12 and out["cap_b"][0] > 40e-12, out
    assert out["ckw_b"][0] > 20e-12 and out["ckw_a"][1] > 20e-12, out
    assert out["cap_a"][1] > 40e-12 and out["ckw_b"][1] > 40e-12, out
    # the interface: every code output changes within one clock-to-q after a ckw rising edge
    lag = []
    for b in "ab":
        for sl in range(4):
            for k in range(3):
                for c in changes(t, r[f"v(d{b}{sl}_{k})"], vdd / 2):
                    if c > tmin and np.any(tw < c):
                        lag.append(c - tw[tw < c][-1])
    assert lag and max(lag) < 30e-12, max(lag)
    out["out_after_ckw"] = (min(lag), max(lag))
    print(corner, {k: (np.round(np.array(v) * 1e12, 1)) for k, v in out.items()}, "k0", k0s)


# ---------------------------------------------------------------- clock loads of part h3
@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_th_and_comparator_clocks_on_real_loads(corner):
    """clkbuf(ck0) on one th, clkbuf(ck180) on seven sa_comp: the hold begins first; the th
    clock's rising (tracking) edge is later than its falling edge (non-overlap, nf3n)."""
    r = run_deck("digital_clock_loads", corner)
    t, vdd = r["time"], r["vdd"]
    tmin = 2 * T
    ck0f = cross(t, r["v(ck0)"], vdd / 2, False)
    ck180r = cross(t, r["v(ck180)"], vdd / 2, True)
    thf = cross(t, r["v(thck)"], vdd / 2, False)
    cmr = cross(t, r["v(cck)"], vdd / 2, True)
    d_th = np.median([thf[thf > e][0] - e for e in ck0f if e > tmin])
    d_cm = np.median([cmr[cmr > e][0] - e for e in ck180r if e > tmin])
    assert d_cm - d_th > 5e-12, (d_th, d_cm)
    ck0r = cross(t, r["v(ck0)"], vdd / 2, True)
    thr = cross(t, r["v(thck)"], vdd / 2, True)
    d_th_r = np.median([thr[thr > e][0] - e for e in ck0r if e > tmin and np.any(thr > e)])
    assert d_th_r - d_th > 3e-12, (d_th_r, d_th)
    # input sign after its change in period m is + for even m; decided before period m+1 ends
    for m in range(2, 9):
        for q in ("v(q1)", "v(q4)", "v(q7)"):
            assert digital(r, q, (m + 1) * T + 60e-12) == int(m % 2 == 0), (q, m)
    print(f"{corner}: th clock falls {d_th*1e12:.1f} ps (rises {d_th_r*1e12:.1f} ps), comparator "
          f"clock rises {d_cm*1e12:.1f} ps after the ideal edges ({(d_cm-d_th)*1e12:.1f} ps later)")


# ---------------------------------------------------------------- tspc_dff characterisation
@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_tspc_characterise(corner):
    """Bisection of setup (10 % clock-to-q push-out, and capture failure) and hold."""
    vdd = CORNER[corner][2]

    def sim(v0, v1, t1, t2, tstop=None):
        p = {"v0": v0, "v1": v1, "t1": f"{t1*1e12:.3f}p", "t2": f"{t2*1e12:.3f}p"}
        return run_deck("digital_tspc_timing", corner, params=p,
                        tstop_ps=None if tstop is None else tstop * 1e12)

    r = sim(0, 0, 100e-12, 600e-12)
    ck = cross(r["time"], r["v(ck)"], vdd / 2)
    e = ck[ck > 0.5 * T][0]                    # the buffered edge near T + 22 ps
    # Nothing below reads past e + T/2 (q before the next edge), so the runs of the bisections
    # stop 20 ps after it (about 292 of the deck's 700 ps at tt): a transient does not look
    # ahead, and with the same largest step (0.5 ps, below span / 50) the waveforms up to the
    # shorter stop are the same points (checked at tt while this was changed: the deck with
    # t1 = 170 ps, t2 = 589 ps stopped at 292 ps and at 700 ps, time, ck, d, q and qb equal to
    # 0.0 over the 618 points before the stop), so every decision of the bisections is too.
    t_end = e + T / 2 + 20e-12
    res = {}
    for pol in (1, 0):
        v0, v1 = (0, vdd) if pol else (vdd, 0)

        def q_after(rr):
            tq = changes(rr["time"], rr["v(q)"], vdd / 2)
            tq = tq[(tq > e) & (tq < e + T / 2)]
            return digital(rr, "v(q)", e + T / 2 - 5e-12), (tq[0] - e if len(tq) else np.inf)

        good, tcq0 = q_after(sim(v0, v1, e - 60e-12, e + 400e-12, t_end))
        assert good == pol
        # bisections to 90 ps / 2^6 = 1.4 ps, well inside the bounds asserted below
        lo, hi = -30e-12, 60e-12                 # setup: data change s before the edge
        for _ in range(6):
            mid = (lo + hi) / 2
            g, tc = q_after(sim(v0, v1, e - mid, e + 400e-12, t_end))
            lo, hi = (lo, mid) if (g == pol and tc <= 1.1 * tcq0) else (mid, hi)
        su10 = hi
        lo, hi = -30e-12, su10
        for _ in range(6):
            mid = (lo + hi) / 2
            g, _ = q_after(sim(v0, v1, e - mid, e + 400e-12, t_end))
            lo, hi = (lo, mid) if g == pol else (mid, hi)
        sufail = hi
        lo, hi = -30e-12, 60e-12                 # hold: data leaves h after the edge
        for _ in range(6):
            mid = (lo + hi) / 2
            rr = sim(v0, v1, e - 60e-12, e + mid, t_end)
            g, _ = q_after(rr)
            m = (rr["time"] > e + tcq0 + 15e-12) & (rr["time"] < e + T / 2 - 5e-12)
            steady = np.all(np.abs(rr["v(q)"][m] - pol * vdd) < 0.2 * vdd)
            lo, hi = (lo, mid) if (g == pol and steady) else (mid, hi)
        res[pol] = (tcq0, sufail, su10, hi)
        print(f"{corner} d={pol}: clock-to-q {tcq0*1e12:.1f} ps, setup {su10*1e12:.1f} ps "
              f"(10 % push-out; fails below {sufail*1e12:.1f} ps), hold {hi*1e12:.1f} ps")
    assert max(v[2] for v in res.values()) < 15e-12
    assert max(v[3] for v in res.values()) < 10e-12


# ---------------------------------------------------------------- TSPC hold and setup slack
# bench/tspc_margin.py (the blocks bench's tspc_* figures): the specification asks for at least
# 15 ps of hold slack at every TSPC stage of the divider and the demultiplexers at ss and at ss with
# doubled wires, and setup slack still positive


# The slack itself at ss and at ss with doubled wires is the locked rows tspc_hold_slack (the
# blocks bench, every corner) and slow_doubled_hold_slack (the lane bench at ss with doubled
# wires), and for setup signoff/rafter.toml's rows tspc_setup_slack and
# slow_doubled_setup_slack, from the same figures of the benches that run these decks at those
# settings; this test used to run them again (about half a minute each at ss and at ss with
# doubled wires) and no longer does. Here measure()'s reading and arithmetic run on the real circuit deck
# with ngspice's runs and results stood in for: every stage kind and direction, slack = gap -
# the flop's time on that edge, the least of each, the edges' 20-80 % rise, the CPU summed.
@pytest.mark.parametrize("wire_th", [1, 2])
def test_tspc_slack_arithmetic_on_stood_in_runs(tmp_path, monkeypatch, wire_th):
    import tspc_margin
    ctx = tspc_margin.standalone_ctx("ss", str(tmp_path), wire_th)
    kinds = list(tspc_margin.STAGES)
    gap = {k: {"rise": (40e-12 + 1e-12 * n, 90e-12 - 2e-12 * n),
               "fall": (35e-12 + 1e-12 * n, 95e-12 - 2e-12 * n)} for n, k in enumerate(kinds)}
    ftimes = {p: {"hold_rise": 2e-12 + 1e-12 * n, "hold_fall": 4e-12, "setup_rise": 10e-12,
                  "setup_fall": 12e-12 + 1e-12 * n, "tcq0": 9e-12, "tcq1": 8e-12}
              for n, p in enumerate(tspc_margin.PAIRS)}
    decks = []

    def run(deck, wdir, tag, timeout):
        decks.append((tag, deck))
        return "log", 1.5

    def read_raw(path):
        w = {"time": np.array([0.0, tspc_margin.TSTOP])}
        for v in vecs:
            w[f"v({v})"] = np.zeros(2)
        return w

    deck, vecs = tspc_margin.circuit_deck(ctx, tspc_margin.lane_clock_lines(ctx["parents"]))
    order = iter(kinds)
    monkeypatch.setattr(tspc_margin.ngrun, "run", run)
    monkeypatch.setattr(tspc_margin.rawfile, "read_raw", read_raw)
    monkeypatch.setattr(tspc_margin, "gaps", lambda w, vdd, ck, ds, period: gap[next(order)])
    monkeypatch.setattr(tspc_margin, "edge_segment", lambda w, vdd, v, rising, seg: (
        np.array([0.0, 10e-12]), np.array([0.0, vdd])))
    monkeypatch.setattr(tspc_margin, "flop_times", lambda c, wdir, edges: (ftimes, 7.0))
    figs, prov = tspc_margin.measure(ctx, str(tmp_path))
    assert [t for t, _ in decks] == ["circuit"] and decks[0][1] == deck
    assert f"wire_th={wire_th}" in open(ctx["header"]).read().replace(" ", "")
    holds, setups = {}, {}
    for k in kinds:
        p = tspc_margin.STAGES[k][2]
        for d in ("rise", "fall"):
            holds[(k, d)] = (gap[k][d][0] - ftimes[p][f"hold_{d}"]) * 1e12
            setups[(k, d)] = (gap[k][d][1] - ftimes[p][f"setup_{d}"]) * 1e12
            assert figs[f"tspc_{k}_hold_{d}_slack_ps"] == pytest.approx(holds[(k, d)])
            assert figs[f"tspc_{k}_setup_{d}_slack_ps"] == pytest.approx(setups[(k, d)])
    assert len(holds) == len(setups) == 16
    assert figs["tspc_hold_slack_ps"] == pytest.approx(min(holds.values()))
    assert figs["tspc_setup_slack_ps"] == pytest.approx(min(setups.values()))
    least = min(holds, key=holds.get)
    assert prov[0].startswith("tspc_hold_slack_ps:") and f"{least[0]} with d" in prov[0]
    for p in tspc_margin.PAIRS:
        assert figs[f"tspc_edge_{p}_ps"] == pytest.approx(6.0)
    assert figs["tspc_margin_cpu_s"] == pytest.approx(1.5 + 7.0)
