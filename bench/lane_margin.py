"""The lane's decision margin in millivolts at the comparators (lane.margin_mv).

For each bit that the logic's PRBS checker counted:
  - the held differential voltage of its bank's track-and-hold (v(tha_p) - v(tha_n) or thb)
    at the 50 % rise of that bank's comparator clock (ckc_a / ckc_b), the instant at which the
    StrongARMs fire: the same instant at which bench/fit_decks.py's fit_th reads the held value
    for the model's th_gain;
  - the comparator that decides it under the logic's DFE (rtl/rafter_dfe.sv): with the taps as
    the registers hold them and the logic's own two previous decisions d1, d2 (s = 2 d - 1),
    the decision is code >= K, K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8); on a thermometer
    code, code >= K is comparator K's own decision (K = 1..7; K = 0 or 8 decide without any
    comparator, and such a bit has no distance);
  - that comparator's threshold: its ladder threshold r_K - r_(8-K) plus its offset at the
    logic's trim code, as the fit of the same corner found them (the model's level
    thr + sp(trim), model/ami/rafter_rx.cpp: thr from fit_th's operating point, sp linear between fit_comp's
    switching points at TRIM_CODES, seed-1 mismatch as in the lane);
  - the signed distance (held - threshold) x (2 b - 1), b the sent bit: positive when the held
    voltage is on the side of the right decision.
margin_mv is the smallest signed distance over the counted bits, in mV at the comparator inputs
(the ADC input). Beside it the same with the lane's own ladder taps at each firing instant in
place of the fit's (margin_lane_taps_mv), the same with the held voltage read 5 ps before and
after the edge (margin_early_mv, margin_late_mv), and the old figure in codes times the ladder
step (margin_codes_mv, printed by the lane bench).

Each bank's codes are matched to its comparator clock edges by the offset at which the code
predicted from the held voltage and the fit's levels (the number of the bank's seven levels
below it) is nearest the captured code on average, clear of every other offset; at that offset
the codes must agree on the comparators that decide bits under the DFE (match_edges()).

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
                         # (the lane runs of branch h14-margin), and 0.95 at ff on the
                         # circuits of issue 14 (lane-ff of the lead's integration run), where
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
    """Thermometer count: how many of a bank's seven levels lie below each held voltage."""
    return np.sum(np.asarray(held, float)[:, None] > np.asarray(lv_bank, float)[None, :], axis=1)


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


def crossings(t, v, level):
    """Rising crossings of v through level, linearly interpolated."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def lane_margin(w, vdd, lane_codes, code_times, counted, lag, dec, bits, h1, h2, thr, off):
    """The decision margin of the lane's counted bits.

    w: the lane's waveforms (SAVES and the ladder taps v(xlane.xf{a,b}.r1..r7)); lane_codes:
    the codes the logic got (flat, a0 b0 a1 b1 ..., index n); code_times: the capture time of
    each code; counted: the code indices the checker counted; lag: code n decides sent bit
    n + lag; dec: the logic's decisions {n: 0/1}; bits: the sent bits; h1, h2: the taps (codes);
    thr, off: the fit's 14 ladder thresholds and the offsets at the logic's trims (fit_levels()),
    whose sum is each comparator's threshold. Returns (figures, worst: dict, details)."""
    thr = np.asarray(thr, float)
    off = np.asarray(off, float)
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
    k_all = dfe_k(h1, h2, [dec[c - 1] for c in ci], [dec[c - 2] for c in ci])
    clip = (max(0, int(k_all.min()) - 1), min(PER_BANK, int(k_all.max())))
    nb = {}
    for b, name in enumerate(BANKS):
        edges = crossings(t, w[f"v(xlane.ckc_{name})"], vdd / 2)
        vd = w[f"v(xlane.th{name}_p)"] - w[f"v(xlane.th{name}_n)"]
        held = np.interp(edges, t, vd)
        # the lane's own ladder thresholds r_k - r_(8-k) at each edge
        taps = np.array([np.interp(edges, t, w[f"v(xlane.xf{name}.r{k})"]) for k in range(1, 8)])
        thr_lane = np.array([taps[k - 1] - taps[7 - k] for k in range(1, 8)]).T    # (edges, 7)
        mine = np.arange(b, len(lane_codes), 2)
        lvb = lv[b * PER_BANK:(b + 1) * PER_BANK]
        j, diff, runner, share, full = match_edges(lane_codes[mine], held, lvb, clip)
        nb[b] = {"edges": edges, "held": held, "thr_lane": thr_lane, "j": j, "share": share,
                 "diff": diff, "runner": runner, "full": full,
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
    held = np.array([nb[b]["held"][e] for b, e in zip(bank, edge_i)])
    if any(c - q not in dec for c in counted for q in (0, 1, 2)):
        raise MarginError("the logic's decisions of a counted bit or of the two before it are "
                          "missing")
    d1 = np.array([dec[c - 1] for c in counted])
    d2 = np.array([dec[c - 2] for c in counted])
    k = dfe_k(h1, h2, d1, d2)
    codes = lane_codes[counted]
    d_now = np.array([dec[c] for c in counted])
    if np.any((codes >= k).astype(int) != d_now):
        raise MarginError("the logic's decisions are not code >= K of its taps")
    sent = bits[counted + lag]
    inside = (k >= 1) & (k <= PER_BANK)
    if not np.any(inside):
        raise MarginError("no counted bit is decided by a comparator (K = 0 or 8 throughout)")
    sel = np.nonzero(inside)[0]
    m, level = signed_margins(held[sel], bank[sel], k[sel], sent[sel], lv)
    # the same against the lane's own ladder taps at the edge (the fit's offsets)
    lv_lane = np.tile(lv, (len(sel), 1))
    for ii, s in enumerate(sel):
        b, e = bank[s], edge_i[s]
        lv_lane[ii, b * PER_BANK:(b + 1) * PER_BANK] = (nb[b]["thr_lane"][e]
                                                       + off[b * PER_BANK:(b + 1) * PER_BANK])
    m_lane, _ = signed_margins(held[sel], bank[sel], k[sel], sent[sel], lv_lane)
    # the same with the held voltage read SHIFTS before and after the edge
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
    # how far the lane's ladder thresholds at the firing instants are from the fit's
    thr_dev = max(float(np.max(np.abs(nb[b]["thr_lane"]
                                      - thr[b * PER_BANK:(b + 1) * PER_BANK][None, :])))
                  for b in (0, 1))
    figs = {"margin_mv": float(m[i]) * 1e3,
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
                trims):
    """Write what lane_margin() reads (the vectors it uses, the codes, the logic's decisions and
    taps, the fit's .ami path and the trims) to path (.npz), so that the margin can be computed
    again on a finished lane run (main())."""
    names = ["time"] + [v for v in SAVES if v in w]
    names += [f"v(xlane.xf{b}.r{k})" for b in BANKS for k in range(1, 8)]
    keys = sorted(dec)
    np.savez_compressed(
        path, names=np.array(names), **{f"w{i}": np.asarray(w[n]) for i, n in enumerate(names)},
        vdd=vdd, lane_codes=np.asarray(lane_codes), code_times=np.asarray(code_times),
        counted=np.asarray(counted), lag=lag, dec_keys=np.array(keys, int),
        dec_vals=np.array([dec[k] for k in keys], int), bits=np.asarray(bits), h1=h1, h2=h2,
        ami=str(ami), trims=np.asarray(trims, int))
    return path


def load_inputs(path):
    d = np.load(path, allow_pickle=False)
    w = {str(n): d[f"w{i}"] for i, n in enumerate(d["names"])}
    dec = dict(zip(d["dec_keys"].tolist(), d["dec_vals"].tolist()))
    return {"w": w, "vdd": float(d["vdd"]), "lane_codes": d["lane_codes"],
            "code_times": d["code_times"], "counted": d["counted"], "lag": int(d["lag"]),
            "dec": dec, "bits": d["bits"], "h1": float(d["h1"]), "h2": float(d["h2"]),
            "ami": str(d["ami"]), "trims": d["trims"].tolist()}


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
                                 thr, off)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"from: bench/lane_margin.py on {a.inputs}, levels of {ami}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
