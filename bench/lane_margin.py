"""The lane's decision margin in millivolts at the comparators (lane.margin_mv).

For each bit that the logic's PRBS checker counted:
  - the held differential voltage of its bank's track-and-hold (v(tha_p) - v(tha_n) or thb)
    where the deciding comparator decides: its mean over that comparator's integration window
    at the edge (decision_windows(): from its tail's turn-on until its latch takes over, read
    from its own xp, xn, on, op as fit_decks._noise_inputs reads comparator 4 of fit_th; the
    comment before INT_START says why), not at the 50 % rise of the bank's comparator clock
    (ckc_a / ckc_b), the instant at which fit_th reads the held value for th_gain and at which
    this figure was read before 2d4ed72 (margin_edge50_mv);
  - the comparator that decides it under the logic's DFE (rtl/rafter_dfe.sv): from the logic's
    own two previous decisions d1, d2 the decision is code >= K, K = table[2 d1 + d2], the DFE's
    table in the mode the training ended in (model/flash2.py dfe_table): in the first mode the
    floor rule K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8) of the taps as the registers hold
    them (s = 2 d - 1), in the second the training's table (comparators 2, 3, 5, 6 placed at
    the speculative thresholds); on a thermometer code, code >= K is comparator K's own
    decision (K = 1..7; K = 0 or 8 decide without any comparator, and such a bit has no
    distance);
  - that comparator's threshold: the model's level thr + sp(trim) (model/ami/rafter_rx.cpp) as
    the fit of the same corner found it: thr from fit_live (its switching point at code 16
    with the ladder live less that with the ladder in calibration), sp linear between
    fit_comp's switching points at TRIM_CODES, seed-1 mismatch as in the lane, at the trim the
    lane runs with (the training's last: the placed one in the second mode);
  - the signed distance (held - threshold) x (2 b - 1), b the sent bit: positive when the held
    voltage is on the side of the right decision.
margin_mv is the smallest signed distance over the counted bits, in mV at the comparator inputs
(the ADC input). Beside it the same with the lane's own ladder taps at each firing instant in
place of the fit's (margin_lane_taps_mv), the same with the held voltage read 5 ps before and
after the edge (margin_early_mv, margin_late_mv), and the old figure in codes times the ladder
step (margin_codes_mv, printed by the lane bench).

Each bank's codes are matched to its comparator clock edges by the offset at which the code
predicted from the held voltage and the fit's levels (the number of the bank's seven levels
below each comparator's own held value) is nearest the captured code on average, clear of every
other offset; at that offset the codes must agree on the comparators that decide bits under the
DFE (match_edges()). At that offset each comparator's edge in the lane's codes (code_edge(): the
held value at which code >= k changes) is set against its level in the model:
margin_edge_{a,b}{1,2,6,7}_mv, the largest margin_edge_outer_max_mv (signoff/pending's
model_outer_levels; aim 3 mV).

SAVES are the lane deck's vectors that this module reads beyond the ladder taps.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

SAVES = ["v(xlane.tha_p)", "v(xlane.tha_n)", "v(xlane.thb_p)", "v(xlane.thb_n)",
         "v(xlane.ckc_a)", "v(xlane.ckc_b)"]
# each comparator's integration and latch nodes (xp, xn: the pair's drains; on, op: the latch's
# outputs), from which its decision instant at each edge is read (decision_windows())
COMP_NODES = ("xp", "xn", "on", "op")
SAVES += [f"v(xlane.xf{b}.xc{k}.{x})" for b in "ab" for k in range(1, 8) for x in COMP_NODES]
SHIFTS = (-5e-12, 5e-12)  # margin_early_mv, margin_late_mv: the held voltage read this much
                         # before and after the edge; the held node moves around it (at tt the
                         # held differential at the edge is 0.90 of its value 5 ps before and
                         # 1.04 of it 5 ps after: the hold edge's step and the kick-back), so
                         # these say how much the figure owes to the instant chosen
BANKS = "ab"
PER_BANK = 7
MATCH_MAX_CODES = 0.8    # at the chosen edge offset the code predicted from the held voltage
                         # is at most this far from the captured code on average (codes), both
                         # clipped to the comparators that decide bits under the DFE (K - 1 to
                         # K over the run's decisions: 2..5 with the trained taps; the offset
                         # itself is the one nearest on all seven, MATCH_OTHER_CODES). Unclipped,
                         # the outer comparators (1, 2, 6, 7), which switch 7 to 16 mV inside
                         # the fit's levels at the firing instant (tt), put 15 to 36 % of the
                         # codes one code apart: 0.31 / 0.20 codes (banks a / b) at tt, 0.20 /
                         # 0.21 at ss, 0.15 / 0.19 at ss with doubled wires, 0.36 / 0.31 at ff
                         # (lane runs measured at 0c6684e), and 0.95 at ff on the circuits
                         # of 35c95d5 (the lane at ff, measured at ca320d3), where
                         # the bench stopped: the outer levels are the model's miss
                         # (signoff/pending, model_outer_levels), not an edge mismatch;
MATCH_OTHER_CODES = 1.5  # every other offset is at least this far off (2.03 codes or more in
                         # those runs)


class MarginError(RuntimeError):
    pass


def quantised(tap):
    """A tap as the logic's register holds it (10 fractional bits of a code)."""
    return round(float(tap) * 1024) / 1024


def dfe_k(h1, h2, d1, d2):
    """The threshold code K of rtl/rafter_dfe.sv for previous decisions d1 = d[n-1], d2 = d[n-2]
    (0/1, arrays): the decision is code >= K."""
    s1 = 2 * np.asarray(d1) - 1
    s2 = 2 * np.asarray(d2) - 1
    return np.clip(np.floor(4.5 + quantised(h1) * s1 + quantised(h2) * s2), 0, 8).astype(int)


def deciding_k(h1, h2, d1, d2, table=None):
    """K for previous decisions d1, d2 (0/1 arrays): dfe_k (the first mode) without a table, the
    table's K[2 d1 + d2] with one."""
    if table is None:
        return dfe_k(h1, h2, d1, d2)
    tb = np.asarray(table, int)
    if tb.shape != (4,) or np.any((tb < 0) | (tb > 8)):
        raise MarginError(f"a DFE table is four indices 0..8, not {table}")
    return tb[2 * np.asarray(d1, int) + np.asarray(d2, int)]


def place_errors(lv, thr, views):
    """Each comparator's threshold as placed (lv, V: thr + sp at its trim) less its target (the
    view V_k, taps' format, 1024 a code) times its own ladder step thr_i / (k - 4), mV; {index:
    mV} over k != 4 (the spare is not placed). In the first mode (views k - 4 codes) it is the
    offset that the trim leaves (sp at the trim)."""
    out = {}
    for i in range(2 * PER_BANK):
        k = i % PER_BANK + 1
        if k != 4:
            out[i] = 1e3 * (float(lv[i]) - views[k] / 1024.0 * float(thr[i]) / (k - 4))
    return out


def sp_at(codes, row, code):
    """A comparator's switching point at a trim code: linear between the fitted codes (as
    model/fit.py's sp_at and the model's switch_point)."""
    return float(np.interp(code, np.asarray(codes, float), np.asarray(row, float)))


def levels(thr, trim_codes, trim_sp, trims):
    """The 14 comparator thresholds (V at the comparator inputs, index as trim_o: bank a
    comparators 1..7, then bank b): ladder threshold plus the switching point at the trim."""
    thr = np.asarray(thr, float)
    sp = np.asarray(trim_sp, float).reshape(2 * PER_BANK, len(trim_codes))
    if thr.shape != (2 * PER_BANK,) or len(trims) != 2 * PER_BANK:
        raise MarginError("levels: 14 thresholds and 14 trims expected")
    return np.array([thr[i] + sp_at(trim_codes, sp[i], trims[i]) for i in range(2 * PER_BANK)])


def fit_levels(ami_path, trims):
    """(levels, thr, sp at the trims) from the .ami file that the fit of this corner wrote."""
    import fit as model_fit
    try:
        p, _w, _r = model_fit.read_ami(ami_path)
    except model_fit.FitError as e:
        raise MarginError(str(e)) from None
    for k in ("thr", "trim_codes", "trim_sp"):
        if k not in p:
            raise MarginError(f"{ami_path} has no {k}")
    lv = levels(p["thr"], p["trim_codes"], p["trim_sp"], trims)
    return lv, np.asarray(p["thr"], float), lv - np.asarray(p["thr"], float)


def signed_margins(held, bank, k, bits, lv):
    """Signed distance of each bit's held voltage from the threshold of the comparator that
    decides it: (held - level) x (2 b - 1), V. held, bank (0 a, 1 b), k (K, 1..7), bits (the
    sent bits) are arrays of one length; lv the 14 levels (or an array (n, 14): each bit's)."""
    held = np.asarray(held, float)
    bank = np.asarray(bank, int)
    k = np.asarray(k, int)
    if np.any((k < 1) | (k > PER_BANK)):
        raise MarginError("signed_margins: K outside 1..7 (no comparator decides)")
    idx = bank * PER_BANK + k - 1
    lv = np.asarray(lv, float)
    level = lv[idx] if lv.ndim == 1 else lv[np.arange(len(idx)), idx]
    return (held - level) * (2 * np.asarray(bits) - 1), level


def predicted_codes(held, lv_bank):
    """Thermometer count: how many of a bank's seven levels lie below each held voltage (held
    one value an edge, or (edges, 7): each comparator's own value)."""
    h = np.asarray(held, float)
    if h.ndim == 1:
        h = h[:, None]
    return np.sum(h > np.asarray(lv_bank, float)[None, :], axis=1)


def match_edges(codes_bank, held_edges, lv_bank, clip=None):
    """The offset j at which code i of a bank was decided at that bank's comparator edge i + j:
    the j at which predicted_codes(held at the edges) is nearest the captured codes (mean
    |difference| over all seven comparators), which must be clear of every other offset's
    (MATCH_OTHER_CODES). clip = (lo, hi): at that j the agreement is then judged on both codes
    clipped to lo..hi, so that only the comparators lo + 1 .. hi count (those that decide bits
    under the DFE; MATCH_MAX_CODES). Returns (j, mean |difference| at j as judged, the next best
    offset's, share of codes predicted exactly at j, the unclipped mean |difference| at j)."""
    codes_bank = np.asarray(codes_bank, int)
    pred = predicted_codes(held_edges, lv_bank)
    n = len(codes_bank)
    res = []
    for j in range(-n + 8, len(pred) - 8):
        lo = max(0, -j)
        hi = min(n, len(pred) - j)
        if hi - lo < 0.75 * n:       # offsets that leave a quarter of the codes unmatched
            continue
        d = pred[lo + j:hi + j] - codes_bank[lo:hi]
        dc = d if clip is None else (np.clip(pred[lo + j:hi + j], *clip)
                                     - np.clip(codes_bank[lo:hi], *clip))
        res.append((float(np.mean(np.abs(d))), j, float(np.mean(d == 0)),
                    float(np.mean(np.abs(dc)))))
    if not res:
        raise MarginError("match_edges: too few comparator edges for the codes")
    res.sort()
    full, j, share, diff = res[0]
    runner = res[1][0] if len(res) > 1 else np.inf
    if diff > MATCH_MAX_CODES or runner < MATCH_OTHER_CODES:
        raise MarginError(f"the held voltages at the comparator edges match the captured codes "
                          f"at no clear offset (best {full:.2f} codes apart on average at {j}, "
                          f"{diff:.2f} on the comparators that decide, next {runner:.2f})")
    return j, diff, runner, share, full


# The decision instant: a StrongARM weighs its input while it integrates, from the moment its
# tail current starts (the mean of xp and xn INT_START x vdd below its reset level) until the
# latch takes over (the mean of on and op REGEN_DROP x vdd below its level then), as
# bench/fit_decks.py's _noise_inputs reads comparator 4 of fit_th for the noise estimate. The
# pair's current difference is integrated over that window (fit_decks.noise_estimate: v_P - v_N
# = gm v T / C), so the held value that the comparator decides on is the held differential's
# mean over its own window at that edge; the fit's switching points are measured with ideal,
# steady inputs, for which the mean is the input itself. The held node keeps moving after the
# comparator clock (the hold edge's step and the comparators' kick-back: the held differential
# 0.958 of its value at the clock's 50 % rise 5 ps later, measured at 4e9f5ef), so the value at
# the 50 % rise (the figure before 2d4ed72, margin_edge50_mv) is not what the comparator weighs.
INT_START = 0.02
REGEN_DROP = 1.0 / 3.0
WINDOW_SPAN = (-20e-12, 40e-12)   # searched around each clock 50 % rise
WINDOW_GRID = 0.05e-12
OUTER = (1, 2, 6, 7)               # the outer comparators of a bank (model_outer_levels)


def decision_windows(w, bank, k, edges, vdd):
    """(start, end) arrays: comparator k of bank's integration window at each clock edge (NaN
    where its nodes show none), read from v(xlane.xf{bank}.xc{k}.{xp,xn,on,op})."""
    names = [f"v(xlane.xf{bank}.xc{k}.{x})" for x in COMP_NODES]
    miss = [n for n in names if n not in w]
    if miss:
        raise MarginError(f"decision_windows: vectors missing: {', '.join(miss)}")
    t = w["time"]
    xm = 0.5 * (w[names[0]] + w[names[1]])
    om = 0.5 * (w[names[2]] + w[names[3]])
    g = np.arange(WINDOW_SPAN[0], WINDOW_SPAN[1], WINDOW_GRID)
    start = np.full(len(edges), np.nan)
    end = np.full(len(edges), np.nan)
    for e, tf in enumerate(edges):
        ge = tf + g
        if ge[0] < t[0] or ge[-1] > t[-1]:
            continue
        x = np.interp(ge, t, xm)
        o = np.interp(ge, t, om)
        i0 = np.nonzero(x < x[0] - INT_START * vdd)[0]
        i1 = np.nonzero(o < o[0] - REGEN_DROP * vdd)[0]
        if len(i0) and len(i1) and i1[0] > i0[0]:
            start[e], end[e] = ge[i0[0]], ge[i1[0]]
    return start, end


def window_means(t, v, start, end, n=41):
    """The mean of v over each window [start, end] (NaN where the window is NaN)."""
    out = np.full(len(start), np.nan)
    ok = np.isfinite(start) & np.isfinite(end)
    if np.any(ok):
        q = np.linspace(0.0, 1.0, n)
        tq = start[ok, None] + (end[ok] - start[ok])[:, None] * q[None, :]
        out[ok] = np.trapezoid(np.interp(tq, t, v), q, axis=1)
    return out


def code_edge(held, above):
    """The held value at which a comparator's decisions change, from (held, decided 1) pairs:
    the interval of thresholds that misclassify the fewest pairs (the span of all such
    intervals if several tie). Returns (middle, half-width, pairs misclassified) or NaNs when
    the pairs hold no decision of one kind."""
    h = np.asarray(held, float)
    y = np.asarray(above, bool)
    ok = np.isfinite(h)
    h, y = h[ok], y[ok]
    if not y.any() or y.all():
        return float("nan"), float("nan"), 0
    o = np.argsort(h, kind="stable")
    h, y = h[o], y[o]
    # a threshold between sorted values i - 1 and i (i = 0..n): errors = 1s below + 0s above
    ones_below = np.concatenate([[0], np.cumsum(y)])
    zeros_above = np.concatenate([[0], np.cumsum(~y)])
    zeros_above = zeros_above[-1] - zeros_above
    err = ones_below + zeros_above
    best = np.nonzero(err == err.min())[0]
    lo = h[best[0] - 1] if best[0] > 0 else -np.inf
    hi = h[best[-1]] if best[-1] < len(h) else np.inf
    if not (np.isfinite(lo) and np.isfinite(hi)):
        return float("nan"), float("nan"), int(err.min())
    return float(0.5 * (lo + hi)), float(0.5 * (hi - lo)), int(err.min())


def crossings(t, v, level):
    """Rising crossings of v through level, linearly interpolated."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def lane_margin(w, vdd, lane_codes, code_times, counted, lag, dec, bits, h1, h2, thr, off,
                thr_ladder=None, table=None):
    """The decision margin of the lane's counted bits.

    w: the lane's waveforms (SAVES and the ladder taps v(xlane.xf{a,b}.r1..r7)); lane_codes:
    the codes the logic got (flat, a0 b0 a1 b1 ..., index n); code_times: the capture time of
    each code; counted: the code indices the checker counted; lag: code n decides sent bit
    n + lag; dec: the logic's decisions {n: 0/1}; bits: the sent bits; h1, h2: the taps (codes);
    thr, off: the fit's 14 thresholds and the offsets at the logic's trims (fit_levels()),
    whose sum is each comparator's threshold; thr_ladder: the 14 ladder thresholds
    r_k - r_(8-k) that the fit's thresholds weigh (fit_live's thr_ladder; default thr, weight
    1), against which the lane's own taps are set (margin_lane_taps_mv); table: the DFE's K per
    history in the mode the training ended in (None: the first mode's floor rule of h1, h2).
    Returns (figures, worst: dict, details)."""
    thr = np.asarray(thr, float)
    off = np.asarray(off, float)
    lad = thr if thr_ladder is None else np.asarray(thr_ladder, float)
    # each comparator's weight of its ladder threshold in the fit (1 for comparator 4: r4 - r4)
    wgt = np.where(np.abs(lad) > 1e-6, thr / np.where(np.abs(lad) > 1e-6, lad, 1.0), 1.0)
    lv = thr + off
    t = w["time"]
    counted = np.asarray(counted, int)
    if len(counted) == 0:
        raise MarginError("no counted bits")
    lane_codes = np.asarray(lane_codes, int)
    # the comparators that decide bits under the DFE: K over every decided code with its two
    # decisions before it; the edge match counts those alone (MATCH_MAX_CODES)
    ci = np.array([c for c in sorted(dec) if c - 1 in dec and c - 2 in dec], int)
    if len(ci) == 0:
        raise MarginError("no decided code with two decisions before it")
    k_all = deciding_k(h1, h2, [dec[c - 1] for c in ci], [dec[c - 2] for c in ci], table)
    clip = (max(0, int(k_all.min()) - 1), min(PER_BANK, int(k_all.max())))
    nb = {}
    for b, name in enumerate(BANKS):
        edges = crossings(t, w[f"v(xlane.ckc_{name})"], vdd / 2)
        vd = w[f"v(xlane.th{name}_p)"] - w[f"v(xlane.th{name}_n)"]
        held50 = np.interp(edges, t, vd)
        # each comparator's decision window at each edge, and the held value it weighs there
        # (its window's mean) and at the window's end
        win = [decision_windows(w, name, k, edges, vdd) for k in range(1, 8)]
        held_k = np.array([window_means(t, vd, *win[k - 1]) for k in range(1, 8)]).T
        end_k = np.array([np.where(np.isfinite(win[k - 1][1]),
                                   np.interp(np.nan_to_num(win[k - 1][1]), t, vd), np.nan)
                          for k in range(1, 8)]).T                             # (edges, 7)
        no_win = ~np.isfinite(held_k)
        # the match takes the 50 % value where a comparator shows no window (counted)
        held_match = np.where(no_win, held50[:, None], held_k)
        # the lane's own ladder thresholds r_k - r_(8-k) at each edge
        taps = np.array([np.interp(edges, t, w[f"v(xlane.xf{name}.r{k})"]) for k in range(1, 8)])
        thr_lane = np.array([taps[k - 1] - taps[7 - k] for k in range(1, 8)]).T    # (edges, 7)
        mine = np.arange(b, len(lane_codes), 2)
        lvb = lv[b * PER_BANK:(b + 1) * PER_BANK]
        j, diff, runner, share, full = match_edges(lane_codes[mine], held_match, lvb, clip)
        # each comparator's edge in the lane's codes: the held value at which code >= k
        # changes, over the bank's codes matched to their edges, at the decision instant and at
        # the clock's 50 % rise
        cb = lane_codes[mine]
        ei = np.arange(len(cb)) + j
        okc = (ei >= 0) & (ei < len(edges))
        edge_fit = {}
        for k in range(1, 8):
            above = cb[okc] >= k
            edge_fit[k] = {"dec": code_edge(held_k[ei[okc], k - 1], above),
                           "edge50": code_edge(held50[ei[okc]], above),
                           "level": float(lvb[k - 1])}
        starts = np.array([x[0] - edges for x in win]).T
        ends = np.array([x[1] - edges for x in win]).T
        nb[b] = {"edges": edges, "held": held_k, "held50": held50, "held_end": end_k,
                 "thr_lane": thr_lane, "j": j, "share": share, "no_window": int(no_win.sum()),
                 "diff": diff, "runner": runner, "full": full, "edge_fit": edge_fit,
                 "win_start": starts, "win_end": ends,
                 "shifted": {dt: np.interp(edges + dt, t, vd) for dt in SHIFTS}}
    n_cnt = len(counted)
    bank = counted % 2
    edge_i = np.array([c // 2 + nb[b]["j"] for c, b in zip(counted, bank)])
    for b in (0, 1):
        e = edge_i[bank == b]
        if len(e) and (e.min() < 0 or e.max() >= len(nb[b]["edges"])):
            raise MarginError(f"bank {BANKS[b]}: a counted code has no comparator edge")
    t_fire = np.array([nb[b]["edges"][e] for b, e in zip(bank, edge_i)])
    code_times = np.asarray(code_times, float)
    lat = code_times[counted] - t_fire
    if np.any(lat <= 0):
        raise MarginError("a code was captured before its comparators fired: edges mismatched")
    held50 = np.array([nb[b]["held50"][e] for b, e in zip(bank, edge_i)])
    if any(c - q not in dec for c in counted for q in (0, 1, 2)):
        raise MarginError("the logic's decisions of a counted bit or of the two before it are "
                          "missing")
    d1 = np.array([dec[c - 1] for c in counted])
    d2 = np.array([dec[c - 2] for c in counted])
    k = deciding_k(h1, h2, d1, d2, table)
    kk = np.clip(k, 1, PER_BANK) - 1
    held = np.array([nb[b]["held"][e, q] for b, e, q in zip(bank, edge_i, kk)])
    held_end = np.array([nb[b]["held_end"][e, q] for b, e, q in zip(bank, edge_i, kk)])
    codes = lane_codes[counted]
    d_now = np.array([dec[c] for c in counted])
    if np.any((codes >= k).astype(int) != d_now):
        raise MarginError("the logic's decisions are not code >= K of its taps"
                          + ("" if table is None else " and table"))
    sent = bits[counted + lag]
    inside = (k >= 1) & (k <= PER_BANK)
    if not np.any(inside):
        raise MarginError("no counted bit is decided by a comparator (K = 0 or 8 throughout)")
    sel = np.nonzero(inside)[0]
    if not np.all(np.isfinite(held[sel])):
        raise MarginError(f"{int(np.sum(~np.isfinite(held[sel])))} counted bits' deciding "
                          f"comparators show no integration window at their edge")
    m, level = signed_margins(held[sel], bank[sel], k[sel], sent[sel], lv)
    m50 = signed_margins(held50[sel], bank[sel], k[sel], sent[sel], lv)[0]
    m_end = signed_margins(held_end[sel], bank[sel], k[sel], sent[sel], lv)[0]
    # the same against the lane's own ladder taps at the edge (the fit's offsets; the lane's
    # ladder thresholds' move from the fit's ladder, weighed as the fit weighs its ladder)
    lv_lane = np.tile(lv, (len(sel), 1))
    for ii, s in enumerate(sel):
        b, e = bank[s], edge_i[s]
        q = slice(b * PER_BANK, (b + 1) * PER_BANK)
        lv_lane[ii, q] = thr[q] + wgt[q] * (nb[b]["thr_lane"][e] - lad[q]) + off[q]
    m_lane, _ = signed_margins(held[sel], bank[sel], k[sel], sent[sel], lv_lane)
    # the same with the held voltage read SHIFTS before and after the edge (the 50 % rise)
    m_shift = {}
    for dt in SHIFTS:
        h = np.array([nb[b]["shifted"][dt][e] for b, e in zip(bank, edge_i)])
        m_shift[dt] = float(np.min(signed_margins(h[sel], bank[sel], k[sel], sent[sel], lv)[0]))
    i = int(np.argmin(m))
    s = sel[i]
    worst = {"bit": int(counted[s] + lag), "code_index": int(counted[s]), "bank": int(bank[s]),
             "comparator": int(k[s]), "index": int(bank[s] * PER_BANK + k[s] - 1),
             "held": float(held[s]), "level": float(level[i]), "time": float(t_fire[s]),
             "sent": int(sent[s]), "code": int(codes[s]), "decision": int(d_now[s])}
    right = d_now[sel] == sent[sel]
    # how far the lane's ladder thresholds at the firing instants are from the fit's ladder's
    thr_dev = max(float(np.max(np.abs(nb[b]["thr_lane"]
                                      - lad[b * PER_BANK:(b + 1) * PER_BANK][None, :])))
                  for b in (0, 1))
    # each outer comparator's level (the fit's) against its edge in the lane's codes
    edge_figs = {}
    dist = {"dec": [], "edge50": []}
    half = []
    for b, name in enumerate(BANKS):
        for kq in OUTER:
            ef = nb[b]["edge_fit"][kq]
            for inst in ("dec", "edge50"):
                d = ef["level"] - ef[inst][0]
                dist[inst].append(abs(d))
                if inst == "dec":
                    edge_figs[f"margin_edge_{name}{kq}_mv"] = d * 1e3
                    half.append(ef[inst][1])
    def _max(v):
        # over the comparators whose edge the codes show (a comparator that no code crosses,
        # e.g. 7 when no held value reaches its level, has none: margin_edge_outer_missing)
        v = np.asarray(v, float)
        v = v[np.isfinite(v)]
        return float(np.max(v)) if len(v) else float("nan")
    edge_figs["margin_edge_outer_max_mv"] = _max(dist["dec"]) * 1e3
    edge_figs["margin_edge_outer_max_edge50_mv"] = _max(dist["edge50"]) * 1e3
    edge_figs["margin_edge_bracket_max_mv"] = _max(half) * 1e3
    edge_figs["margin_edge_outer_missing"] = int(np.sum(~np.isfinite(np.asarray(dist["dec"]))))
    ws = np.concatenate([nb[b]["win_start"].ravel() for b in (0, 1)])
    we = np.concatenate([nb[b]["win_end"].ravel() for b in (0, 1)])
    figs = {"margin_mv": float(m[i]) * 1e3,
            "margin_edge50_mv": float(np.min(m50)) * 1e3,
            "margin_int_end_mv": float(np.min(m_end)) * 1e3,
            "margin_window_start_ps": float(np.nanmean(ws)) * 1e12,
            "margin_window_end_ps": float(np.nanmean(we)) * 1e12,
            "margin_no_window": nb[0]["no_window"] + nb[1]["no_window"],
            **edge_figs,
            "margin_lane_taps_mv": float(np.min(m_lane)) * 1e3,
            "margin_early_mv": m_shift[SHIFTS[0]] * 1e3,
            "margin_late_mv": m_shift[SHIFTS[1]] * 1e3,
            "margin_bit": worst["bit"], "margin_bank": worst["bank"],
            "margin_comparator": worst["comparator"], "margin_comparator_index": worst["index"],
            "margin_held_mv": worst["held"] * 1e3, "margin_threshold_mv": worst["level"] * 1e3,
            "margin_time_ns": worst["time"] * 1e9,
            "margin_bits": len(sel), "margin_no_comparator_bits": int(n_cnt - len(sel)),
            "margin_against_decision_bits": int(np.sum((m > 0) != right)),
            "margin_match_a": nb[0]["share"], "margin_match_b": nb[1]["share"],
            "margin_match_codes_a": nb[0]["diff"], "margin_match_codes_b": nb[1]["diff"],
            "margin_match_all_codes_a": nb[0]["full"], "margin_match_all_codes_b": nb[1]["full"],
            "margin_match_next_codes": min(nb[0]["runner"], nb[1]["runner"]),
            "margin_thr_lane_vs_fit_mv": thr_dev * 1e3,
            "margin_fire_to_capture_min_ps": float(np.min(lat)) * 1e12,
            "margin_fire_to_capture_max_ps": float(np.max(lat)) * 1e12}
    return figs, worst, {"banks": nb, "margins": m, "sel": sel, "lat": lat}


# ---------------------------------------------------------------------------------------------
# the margin's inputs kept with a lane run, and the margin again from them
# ---------------------------------------------------------------------------------------------
def keep_inputs(path, w, vdd, lane_codes, code_times, counted, lag, dec, bits, h1, h2, ami,
                trims, thr_ladder=None, table=None, views=None):
    """Write what lane_margin() reads (the vectors it uses, the codes, the logic's decisions and
    taps, the DFE's table and views of the mode the training ended in, the fit's .ami path and
    the trims) to path (.npz), so that the margin can be computed again on a finished lane run
    (main())."""
    names = ["time"] + [v for v in SAVES if v in w]
    names += [f"v(xlane.xf{b}.r{k})" for b in BANKS for k in range(1, 8)]
    keys = sorted(dec)
    np.savez_compressed(
        path, names=np.array(names), **{f"w{i}": np.asarray(w[n]) for i, n in enumerate(names)},
        vdd=vdd, lane_codes=np.asarray(lane_codes), code_times=np.asarray(code_times),
        counted=np.asarray(counted), lag=lag, dec_keys=np.array(keys, int),
        dec_vals=np.array([dec[k] for k in keys], int), bits=np.asarray(bits), h1=h1, h2=h2,
        ami=str(ami), trims=np.asarray(trims, int),
        thr_ladder=np.asarray([] if thr_ladder is None else thr_ladder, float),
        table=np.asarray([] if table is None else table, int),
        views=np.asarray([] if views is None else [views[k] for k in range(1, 8)], int))
    return path


def load_inputs(path):
    d = np.load(path, allow_pickle=False)
    w = {str(n): d[f"w{i}"] for i, n in enumerate(d["names"])}
    dec = dict(zip(d["dec_keys"].tolist(), d["dec_vals"].tolist()))
    return {"w": w, "vdd": float(d["vdd"]), "lane_codes": d["lane_codes"],
            "code_times": d["code_times"], "counted": d["counted"], "lag": int(d["lag"]),
            "dec": dec, "bits": d["bits"], "h1": float(d["h1"]), "h2": float(d["h2"]),
            "ami": str(d["ami"]), "trims": d["trims"].tolist(),
            "thr_ladder": (d["thr_ladder"].tolist() if "thr_ladder" in d and len(d["thr_ladder"])
                           else None),
            "table": (d["table"].tolist() if "table" in d and len(d["table"]) else None),
            "views": ({k + 1: int(v) for k, v in enumerate(d["views"])}
                      if "views" in d and len(d["views"]) else None)}


def main(argv=None):
    """python3 bench/lane_margin.py RUN/lane/margin_inputs.npz [--ami FILE.ami]: the margin's
    figures again on a finished lane run (with its own fit, or another .ami's levels)."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("inputs")
    ap.add_argument("--ami", help="levels from this .ami (default: the run's own fit)")
    a = ap.parse_args(argv)
    x = load_inputs(a.inputs)
    ami = a.ami or x["ami"]
    _lv, thr, off = fit_levels(ami, x["trims"])
    figs, worst, _ = lane_margin(x["w"], x["vdd"], x["lane_codes"], x["code_times"],
                                 x["counted"], x["lag"], x["dec"], x["bits"], x["h1"], x["h2"],
                                 thr, off, x["thr_ladder"], table=x["table"])
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if x["views"]:
        for i, e in place_errors(thr + off, thr, x["views"]).items():
            print(f"lane_place_err_{i}_mv = {e:.6g}")
    print(f"from: bench/lane_margin.py on {a.inputs}, levels of {ami}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
