"""Setup and hold slack of every TSPC stage kind of the lane's demultiplexers and divider, on the
transistors, in circuit (bench code, not product IP).

    figures, provenance = measure(ctx, workdir)

ctx is the blocks bench's context (bench/rafter_bench.py: corner, vdd, header, netlist, parents);
the corner's header carries wire_th. Called by the blocks part of bench/rafter_bench.py, so it
runs at every corner of the blocks bench and in the lane bench's blocks part.

Two steps, all in ngspice:

1. The circuit: the lane's two demux4 and its clkdiv4 with the lane's own clock chains (the
   clkbuf sizes of Xckd_a, Xckd_b and Xckdv, read from spice/rafter_lane.sp), fed from ideal
   complementary 6 GHz phases (5 ps edges, as the lane bench's) and ideal 3-bit codes of a
   fixed pattern (CODES) that change TCODE after each bank's comparator phase (8 ps edges;
   tests/test_digital.py's clock-plan code time: 40 ps after the buffered comparator clock).
   Every flop, clock chain and local net takes wscale = wire_th: at wire_th = 2 the flops'
   and their clock chains' wires are doubled too (the lane doubles only the track-and-holds'
   and their clocks' wires, so at wire_th = 2 this deck is harsher than the lane).
   From its waveforms, for each stage kind and each direction of its d (rising, falling):
     hold gap   the least time from a rising edge of the stage's clock at its clock pins (50 %)
                to the next change of its d in that direction (50 %): the launching flop's
                clock-to-q plus the path to this d, on the same edge; in the shift register and
                the divider the launching flop is on the same clock net;
     setup gap  the least time from the last change of d in that direction (50 %) to the
                clock's next rising edge (50 %).
2. The flop's own setup and hold times on the very clock edge that drives it in circuit: the
   rising edge of that clock net, recorded in step 1 (with its real load and wires), is
   replayed (a B source's pwl of time) onto the clock pin of a lone tspc_dff, and its d gets
   a replay of the real d net's own recorded edge, shifted by h from the clock's 50 % point;
   the flop's prior state (q) is set by .ic on its qb. Bisection in h (ROUNDS steps: 0.6 ps
   over the hold range, 0.9 ps over the setup range), each step one deck with every search
   as its own flop:
     hold time (d leaving old for new, h after the edge): the least h at which the flop keeps
                the old value: q within 0.2 vdd of it from the edge (prior = old; no crossing
                of vdd/2, so no pulse reaches the next stage) or from 1.1 x its clock-to-q
                plus 10 ps (prior = new) until 80 ps after the edge; the larger over the two
                prior states;
     setup time (d reaching new, -h before the edge, prior = old): the least -h at which the
                flop takes the new value with a clock-to-q at most 1.1 x its clock-to-q at a
                setup as long as the run (d at new from the start).
   Then, per stage kind and direction,
     hold slack  = hold gap - hold time,  setup slack = setup gap - setup time,
   and tspc_hold_slack_ps / tspc_setup_slack_ps are the least over the stage kinds and
   directions (a direction whose hold time is negative and a large gap is no exception: it is
   the same subtraction).

Stage kinds (the clock net, the recorded d edge):
   capture  demux4 s1 on its ckd, d = the bank's code (ideal sources: its gaps are against
            the code time above, not a comparator's; its setup and hold times are the shift
            stage's on the same ckd, with the shift stage's d edge)
   shift    demux4 s2..s4 on ckd, d = s1..s3 (both banks)
   output   demux4 xo on ckw, d = s1..s4 (both banks)
   div_f2   clkdiv4 f2 on its ck, d = f1's q
   div_f1   clkdiv4 f1 on its ck, d = f2's qb (the flop's stage-3 node, with its dip after
            each edge at which f2 keeps 0)
The run: the divider starts at 11 (tspc_dff's own start state), so ckw rises once, at its
fourth edge, when both shift registers hold codes; bits 0 and 1 of the codes toggle at every
sample, so every shift and output stage changes both ways at every ckd edge. The 6 GHz
clocks' edge after the run's end is taken one period after their last (they are strictly
periodic), for the setup gap of a change after the last simulated edge; ckw's is not.

Figures (ps): tspc_KIND_hold_DIR_slack_ps and tspc_KIND_setup_DIR_slack_ps (KIND capture_a/b,
shift_a/b, output_a/b, div_f2, div_f1; DIR rise or fall, the direction of d), their least
tspc_hold_slack_ps and tspc_setup_slack_ps, tspc_edge_PAIR_ps (the 20-80 % rise of each
recorded clock edge) and tspc_margin_cpu_s (ngspice CPU of all its decks).

Any failed run, missing vector, missing edge or a search whose boundary lies at an end of its
range raises BenchError: no figure is printed from a half-measured stage.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import ngrun  # noqa: E402
import rawfile  # noqa: E402
from ngrun import BenchError  # noqa: E402

T_CK = 1 / 6e9
EDGE_IDEAL = 5e-12            # the lane bench's phase edges
CODE_EDGE = 8e-12
# code time after the ideal comparator phase edge (tests/test_digital.py TCODE_PS)
TCODE = {"tt": 67.1e-12, "ss": 73.2e-12, "ff": 63.5e-12}
TSTOP = 0.86e-9               # the divider starts at 11 (tspc_dff's own start): its four
                              # changes at its first four edges, ckw rising at the fourth, after
                              # four ckd edges of each bank (both registers full: bank b's
                              # update before it, bank a's after it, and bank b's next one)
T_MIN = 0.05e-9               # gaps are read from 50 ps on (the first divider and ckd edges)
STEP = "2p"                   # the lane bench's largest step
# the codes of successive samples: bit 0 toggles at every sample and bit 1 against it, so that
# at every ckd edge every stage of bits 0 and 1 changes, one rising and one falling (with a
# single ckw edge in the run, the earliest change after it must be there to be seen: s4's);
# bit 2 changes every second sample
CODES = [2, 1, 6, 5]
ROUNDS = 6
HOLD_RANGE = (-15e-12, 25e-12)      # 0.6 ps after 6 halvings
SETUP_RANGE = (-40e-12, 20e-12)     # 0.9 ps
# sweep deck timing: the test edge (50 %) and the end; the prior state is the flop's .ic
T_B, T_END = 80e-12, 160e-12
T_CHECK = 80e-12              # the test edge to the end of the check window
SEG = (-40e-12, 50e-12)       # a recorded clock edge: from its 50 % point
DSEG = (-30e-12, 60e-12)      # a recorded d edge
GRID = 0.5e-12                # the replay's grid
Q_LOAD = "0.5f"
DIRS = {"rise": "rising", "fall": "falling"}
LANE_CLOCKS = ("Xckd_a", "Xckd_b", "Xckdv")
# The lane bench's shunt and solver (bench/rafter_bench.py GSHUNT, SOLVER), and gminsteps=0:
# the operating point goes from the failed direct solution straight to source stepping, 1.5 CPU s
# instead of 6.6 s of dynamic gmin stepping on the circuit deck at ss, to the same solution
# (58 uV apart at most)
OPTIONS = ".option gshunt=1e-9 klu minbreak=1e-16 gminsteps=0"


def lane_clock_lines(parents):
    """The lane's demux and divider clock chains (Xckd_a, Xckd_b, Xckdv): their input phase and
    clkbuf sizes, as spice/rafter_lane.sp instantiates them."""
    path = os.path.join(parents, "rafter_lane.sp")
    with open(path) as f:
        text = f.read()
    out = {}
    for inst in LANE_CLOCKS:
        m = re.findall(rf"(?im)^{inst}\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+clkbuf\s+(.*)$", text)
        if len(m) != 1:
            raise BenchError(f"{path}: {len(m)} lines of {inst} ... clkbuf, expected one")
        ckin, ckout, rest = m[0]
        nf = re.findall(r"\b(nf[1-4]=\S+)", rest)
        if sorted(x.split("=")[0] for x in nf) != ["nf1", "nf2", "nf3", "nf4"]:
            raise BenchError(f"{path}: {inst} does not give nf1..nf4: {rest}")
        if ckin.lower() not in ("ck0", "ck180"):
            raise BenchError(f"{path}: {inst} is fed from {ckin}, not ck0 or ck180")
        out[inst] = (ckin.lower(), ckout.lower(), " ".join(nf))
    for inst, pin in (("Xdiv", "ckdv"), ("Xdma", "ckd_a"), ("Xdmb", "ckd_b")):
        if not re.search(rf"(?im)^{inst}\s.*\b{pin}\b", text):
            raise BenchError(f"{path}: {inst} is not clocked from {pin}")
    return out


def cross(t, y, level, rising=True):
    s = y - level
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def code_sources(vdd, tcode, n):
    """Ideal code bits of both banks (CODES, bank b's one sample on): bank a's change tcode
    after ck180 rises, bank b's after ck0 rises."""
    lines = []
    for b, ph in (("a", T_CK / 2), ("b", 0.0)):
        seq = CODES if b == "a" else CODES[1:] + CODES[:1]
        for k in range(3):
            bits = [(seq[i % len(seq)] >> k) & 1 for i in range(n)]
            # sample i from ph + tcode + (i - 2) T: the first edges capture codes of the list
            times = [ph + tcode + (i - 2) * T_CK for i in range(n)]
            first = max(i for i in range(n) if times[i] - CODE_EDGE / 2 <= 0)
            pts = [(0.0, bits[first])]
            for i in range(first + 1, n):
                if bits[i] != bits[i - 1]:
                    te = times[i]
                    pts += [(te - CODE_EDGE / 2, bits[i - 1]), (te + CODE_EDGE / 2, bits[i])]
            pwl = " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in pts)
            lines.append(f"Vc{b}{k} {b}b{k} 0 PWL({pwl})")
    return lines


STAGES = {
    # kind: (clock vector, d vectors, sweep pair)
    "capture_a": ("xdma.ckd", [f"ab{k}" for k in range(3)], "ckd_a"),
    "capture_b": ("xdmb.ckd", [f"bb{k}" for k in range(3)], "ckd_b"),
    "shift_a": ("xdma.ckd", [f"xdma.s{s}_{k}" for s in (1, 2, 3) for k in range(3)], "ckd_a"),
    "shift_b": ("xdmb.ckd", [f"xdmb.s{s}_{k}" for s in (1, 2, 3) for k in range(3)], "ckd_b"),
    "output_a": ("ckw", [f"xdma.s{s}_{k}" for s in (1, 2, 3, 4) for k in range(3)], "ckw"),
    "output_b": ("ckw", [f"xdmb.s{s}_{k}" for s in (1, 2, 3, 4) for k in range(3)], "ckw"),
    "div_f2": ("ckdv", ["xdiv.f1q"], "div_f2"),
    "div_f1": ("ckdv", ["xdiv.f2b"], "div_f1"),
}
# sweep pairs: (clock vector, vector whose recorded edges drive d)
PAIRS = {
    "ckd_a": ("xdma.ckd", STAGES["shift_a"][1]),
    "ckd_b": ("xdmb.ckd", STAGES["shift_b"][1]),
    "ckw": ("ckw", STAGES["output_a"][1]),
    "div_f2": ("ckdv", ["xdiv.f1q"]),
    "div_f1": ("ckdv", ["xdiv.f2b"]),
}


def circuit_deck(ctx, clocks):
    vdd = ctx["vdd"]
    if ctx["corner"] not in TCODE:
        raise BenchError(f"no code time for corner {ctx['corner']} (TCODE: {sorted(TCODE)})")
    tcode = TCODE[ctx["corner"]]
    ws = "wscale={wire_th}"
    lines = [
        f"* RAFTER TSPC margins, circuit: corner {ctx['corner']}, wire_th from the header",
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        f".include {os.path.join(ctx['parents'], 'demux4.sp')}",
        f".include {os.path.join(ctx['parents'], 'clkdiv4.sp')}",
        "Vsup vsup 0 {vdd}",
        f"Vck0 ck0 0 PULSE(0 {{vdd}} 0 {EDGE_IDEAL:.3e} {EDGE_IDEAL:.3e} "
        f"{T_CK / 2 - EDGE_IDEAL:.6e} {T_CK:.6e})",
        f"Vck180 ck180 0 PULSE(0 {{vdd}} {T_CK / 2:.6e} {EDGE_IDEAL:.3e} {EDGE_IDEAL:.3e} "
        f"{T_CK / 2 - EDGE_IDEAL:.6e} {T_CK:.6e})",
        *code_sources(vdd, tcode, int(TSTOP / T_CK) + 2),
    ]
    for inst in LANE_CLOCKS:
        ckin, ckout, nf = clocks[inst]
        lines.append(f"{inst} {ckin} {ckout} vsup 0 clkbuf {nf} {ws}")
    outs_a = " ".join(f"da{s}_{k}" for s in range(4) for k in range(3))
    outs_b = " ".join(f"db{s}_{k}" for s in range(4) for k in range(3))
    lines += [
        f"Xdiv ckdv ckw vsup 0 clkdiv4 {ws}",
        f"Xdma ab0 ab1 ab2 ckd_a ckw {outs_a} vsup 0 demux4 {ws}",
        f"Xdmb bb0 bb1 bb2 ckd_b ckw {outs_b} vsup 0 demux4 {ws}",
        "* the lane's wire on its nets between these blocks",
        *[f"Cw_{n} {n} 0 {{cw*wire_th}}" for n in ("ckd_a", "ckd_b", "ckdv", "ckw",
                                                   "ab0", "ab1", "ab2", "bb0", "bb1", "bb2")],
        "* the divider starts in state (f1 f2) = 11, the flops' own start (qb = 0): ckw rises",
        "* at its fourth edge, when both shift registers hold codes of the sources",
    ]
    vecs = sorted({v for ck, ds, _ in STAGES.values() for v in [ck] + ds})
    lines += [".save " + " ".join(f"v({v})" for v in vecs),
              OPTIONS,
              f".tran {STEP} {TSTOP:.6e}",
              ".control", "run", "write circuit.raw", ".endc", ".end", ""]
    return "\n".join(lines), vecs


def gaps(w, vdd, ck, ds, period=None):
    """{'rise'|'fall': (hold gap, setup gap)} of d vectors ds against clock ck (module doc).
    With period (the 6 GHz clocks), the edge after the run's end is the last edge plus period
    (the clocks are strictly periodic), so that a change after the last simulated edge has its
    setup gap too; ckw has none (its next edge is 4 T away, after changes that the run does not
    reach)."""
    t = w["time"]
    e = cross(t, w[f"v({ck})"], vdd / 2)
    e = e[e > T_MIN]
    if period is not None and len(e):
        e = np.append(e, e[-1] + period)
    res = {}
    for pol, rising in (("rise", True), ("fall", False)):
        ch = np.sort(np.concatenate([cross(t, w[f"v({d})"], vdd / 2, rising) for d in ds]))
        ho, su = [], []
        for x in e:
            a, b = ch[ch > x], ch[(ch <= x) & (ch > max(T_MIN, x - (period or 4 * T_CK)))]
            if len(a):
                ho.append(a[0] - x)
            if len(b):
                su.append(x - b[-1])
        if not ho or not su:
            raise BenchError(f"tspc_margin: no {pol} change of {ds[0]}.. around the edges of {ck} "
                             f"after {T_MIN*1e12:.0f} ps")
        res[pol] = (min(ho), min(su))
    return res


def edge_segment(w, vdd, vecs, rising, seg, tmin=T_MIN):
    """The first recorded rising (or falling) edge of the first of vecs that has one after tmin,
    from seg[0] to seg[1] around its 50 % point, on the GRID: (times relative to 50 %,
    values). Only a whole transition counts (a dynamic node's dip that comes back is none)."""
    t = w["time"]
    tr = np.arange(seg[0], seg[1] + 1e-16, GRID)
    for vec in ([vecs] if isinstance(vecs, str) else vecs):
        c = cross(t, w[f"v({vec})"], vdd / 2, rising)
        for x in c[c > tmin - seg[0]]:
            if x + seg[1] > t[-1]:
                break
            v = np.interp(x + tr, t, w[f"v({vec})"])
            lo, hi = (v[0], v[-1]) if rising else (v[-1], v[0])
            if lo < 0.05 * vdd and hi > 0.95 * vdd:
                return tr, v
    raise BenchError(f"tspc_margin: no {'rising' if rising else 'falling'} edge of {vecs} that "
                     f"settles within {seg[0]*1e12:.0f}..{seg[1]*1e12:.0f} ps of its 50 % point")


def bpwl(pieces, v0, tend):
    """A B source's pwl(time, ...) table: v0, then each (t50, (tr, v)) replayed at t50, flat in
    between. A B source sets no breakpoints (a PWL source's every corner is one, and the
    replays' corners at a grid of their own per flop multiplied the time points by ten)."""
    pts = [(0.0, v0)]
    for t50, (tr, v) in sorted(pieces, key=lambda p: p[0]):
        for a, b in zip(tr + t50, v):
            if a > pts[-1][0] + 1e-16:
                pts.append((a, b))
    pts.append((max(tend, pts[-1][0]) + 1e-12, pts[-1][1]))
    return "pwl(time, " + ", ".join(f"{a:.5e}, {b:.5g}" for a, b in pts) + ")"


def sweep_deck(ctx, edges, duts):
    """duts: list of (name, pair, prior, old, new, h): one lone tspc_dff each, its prior state
    (q) set by .ic on its qb, d at old from the start and at new from T_B + h."""
    vdd = ctx["vdd"]
    lines = [f"* RAFTER TSPC margins, setup/hold sweep: corner {ctx['corner']}",
             f".include {ctx['header']}", f".include {ctx['netlist']}", "Vsup vsup 0 {vdd}"]
    for p in PAIRS:
        lines.append(f"Bck_{p} ck_{p} 0 V={bpwl([(T_B, edges[p]['ck'])], 0.0, T_END)}")
    ics = []
    for name, p, prior, old, new, h in duts:
        dr, df = edges[p]["d"]
        pieces = [(T_B + h, dr if new else df)] if new != old else []
        lines += [f"Bd_{name} d_{name} 0 V={bpwl(pieces, old * vdd, T_END)}",
                  f"X{name} d_{name} ck_{p} q_{name} qb_{name} vsup 0 tspc_dff wscale={{wire_th}}",
                  f"Cq_{name} q_{name} 0 {Q_LOAD}"]
        ics.append(f"v(qb_{name})={(1 - prior) * vdd:.6g}")
    for k in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[k:k + 8]))
    lines += [".save " + " ".join(f"v(q_{d[0]})" for d in duts),
              OPTIONS,
              f".tran 1p {T_END:.6e}",
              ".control", "run", "write sweep.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def judge(t, q, vdd, kind, prior, old, new, tcq0):
    """Pass of one sweep flop at the test edge T_B (module doc)."""
    t1 = T_B + T_CHECK
    m = (t >= T_B) & (t <= t1)
    if kind == "hold":
        target = old * vdd
        if prior == old:
            ok = np.all(np.abs(q[m] - target) < 0.2 * vdd)
            ok &= not np.any((q[m] > vdd / 2) != bool(old))
        else:
            m2 = (t >= T_B + 1.1 * tcq0[old] + 10e-12) & (t <= t1)
            ok = np.all(np.abs(q[m2] - target) < 0.2 * vdd)
        return bool(ok), None
    # setup: takes new, in time
    c = cross(t[m], q[m], vdd / 2, rising=bool(new))
    if not len(c):
        return False, None
    tcq = c[0] - T_B
    m2 = (t >= c[0] + 10e-12) & (t <= t1)
    ok = tcq <= 1.1 * tcq0[new] and np.all(np.abs(q[m2] - new * vdd) < 0.2 * vdd)
    return bool(ok), tcq


def run_sweep(ctx, wdir, edges, duts, tag):
    log, cpu = ngrun.run(sweep_deck(ctx, edges, duts), wdir, tag, timeout=1800)
    os.replace(os.path.join(wdir, "sweep.raw"), os.path.join(wdir, tag + ".raw"))
    w = rawfile.read_raw(os.path.join(wdir, tag + ".raw"))
    if w["time"][-1] < T_END * (1 - 1e-6):
        raise BenchError(f"tspc_margin: {tag} ends at {w['time'][-1]:.4e} s")
    return w, cpu


def flop_times(ctx, wdir, edges):
    """Setup and hold times of a lone flop on each recorded clock edge with its recorded d edge:
    {pair: {'hold_rise', 'hold_fall', 'setup_rise', 'setup_fall', 'tcq0', 'tcq1'}} in s."""
    vdd = ctx["vdd"]
    cpu = 0.0
    # searches: (pair, kind, pol, prior); pol 'rise' = d goes 0 -> 1 (old 0, new 1)
    searches = []
    for p in PAIRS:
        for pol in ("rise", "fall"):
            old = 0 if pol == "rise" else 1
            searches += [(p, "hold", pol, old), (p, "hold", pol, 1 - old), (p, "setup", pol, old)]
    rng = {s: list(HOLD_RANGE if s[1] == "hold" else SETUP_RANGE) for s in searches}
    seen = {s: set() for s in searches}
    # clock-to-q with d settled from the start (first deck): each pair takes 0 and 1
    refs = [(f"r{p}{v}", p, 1 - v, v, v, 0.0) for p in PAIRS for v in (0, 1)]
    tcq0 = {p: {} for p in PAIRS}
    for r in range(ROUNDS):
        mids = [(s, (rng[s][0] + rng[s][1]) / 2) for s in searches]
        duts = (refs if r == 0 else []) + [
            (f"m{i}", s[0], s[3], 0 if s[2] == "rise" else 1, 1 if s[2] == "rise" else 0, h)
            for i, (s, h) in enumerate(mids)]
        w, c = run_sweep(ctx, wdir, edges, duts, f"sweep{r}")
        cpu += c
        t = w["time"]
        if r == 0:
            for name, p, prior, old, new, h in refs:
                q = w[f"v(q_{name})"]
                cc = cross(t, q, vdd / 2, rising=bool(new))
                cc = cc[cc > T_B]
                if not len(cc) or abs(q[-1] - new * vdd) > 0.2 * vdd:
                    raise BenchError(f"tspc_margin: the reference flop of {p} did not take {new}")
                tcq0[p][new] = cc[0] - T_B
        for i, (s, h) in enumerate(mids):
            p, kind, pol, prior = s
            old, new = (0, 1) if pol == "rise" else (1, 0)
            ok, _ = judge(t, w[f"v(q_m{i})"], vdd, kind, prior, old, new, tcq0[p])
            seen[s].add(ok)
            if kind == "hold":
                rng[s] = [rng[s][0], h] if ok else [h, rng[s][1]]
            else:
                rng[s] = [h, rng[s][1]] if ok else [rng[s][0], h]
    res = {p: {"tcq0": tcq0[p][0], "tcq1": tcq0[p][1]} for p in PAIRS}
    for s in searches:
        p, kind, pol, prior = s
        if seen[s] != {True, False}:
            lim = HOLD_RANGE if kind == "hold" else SETUP_RANGE
            raise BenchError(f"tspc_margin: the {kind} search {s} found its boundary at an end of "
                             f"its range {lim[0]*1e12:.0f}..{lim[1]*1e12:.0f} ps (every step "
                             f"{'passed' if True in seen[s] else 'failed'})")
        if kind == "hold":
            val = rng[s][1]                      # the least h that passed
            res[p][f"hold_{pol}"] = max(res[p].get(f"hold_{pol}", -1.0), val)
        else:
            res[p][f"setup_{pol}"] = -rng[s][0]  # the latest change that passed
    return res, cpu


def measure(ctx, wdir):
    os.makedirs(wdir, exist_ok=True)
    vdd = ctx["vdd"]
    clocks = lane_clock_lines(ctx["parents"])
    deck, vecs = circuit_deck(ctx, clocks)
    _, cpu_c = ngrun.run(deck, wdir, "circuit", timeout=1800)
    w = rawfile.read_raw(os.path.join(wdir, "circuit.raw"))
    if w["time"][-1] < TSTOP * (1 - 1e-6):
        raise BenchError(f"tspc_margin: circuit.raw ends at {w['time'][-1]:.4e} s")
    for v in vecs:
        if f"v({v})" not in w:
            raise BenchError(f"tspc_margin: vector v({v}) missing from circuit.raw")
    g = {k: gaps(w, vdd, ck, ds, None if ck == "ckw" else T_CK) for k, (ck, ds, _) in STAGES.items()}
    edges = {}
    for p, (ck, dv) in PAIRS.items():
        edges[p] = {"ck": edge_segment(w, vdd, ck, True, SEG),
                    "d": (edge_segment(w, vdd, dv, True, DSEG), edge_segment(w, vdd, dv, False, DSEG))}
    ft, cpu_s = flop_times(ctx, wdir, edges)
    figs, prov = {}, []
    hold_all, setup_all = [], []
    for k, (ck, ds, p) in STAGES.items():
        for pol in ("rise", "fall"):
            hg, sg = g[k][pol]
            hs = hg - ft[p][f"hold_{pol}"]
            ss = sg - ft[p][f"setup_{pol}"]
            figs[f"tspc_{k}_hold_{pol}_slack_ps"] = hs * 1e12
            figs[f"tspc_{k}_setup_{pol}_slack_ps"] = ss * 1e12
            hold_all.append((hs, k, pol))
            setup_all.append((ss, k, pol))
            prov.append(f"tspc_{k}_{pol}: d {DIRS[pol]} {hg*1e12:.1f} ps after {ck} rises at the "
                        f"earliest (hold gap) and {sg*1e12:.1f} ps before it at the latest (setup "
                        f"gap); the flop's hold {ft[p][f'hold_{pol}']*1e12:.1f} ps and setup "
                        f"{ft[p][f'setup_{pol}']*1e12:.1f} ps on that edge")
    hmin, setmin = min(hold_all), min(setup_all)
    figs["tspc_hold_slack_ps"] = hmin[0] * 1e12
    figs["tspc_setup_slack_ps"] = setmin[0] * 1e12
    for p in PAIRS:
        ck, dv = PAIRS[p]
        tr, v = edges[p]["ck"]
        a = np.interp(0.2 * vdd, v, tr)
        b = np.interp(0.8 * vdd, v, tr)
        figs[f"tspc_edge_{p}_ps"] = (b - a) * 1e12
    figs["tspc_margin_cpu_s"] = cpu_c + cpu_s
    prov.insert(0, f"tspc_hold_slack_ps: the least hold slack over the stage kinds and d's "
                   f"directions, {hmin[1]} with d {DIRS[hmin[2]]}; tspc_setup_slack_ps: the least "
                   f"setup slack, {setmin[1]} with d {DIRS[setmin[2]]} (bench/tspc_margin.py: the lane's "
                   f"demux4 pair and clkdiv4 with its clock chains {', '.join(f'{i} {clocks[i][2]}' for i in LANE_CLOCKS)}, "
                   f"wscale = wire_th, {TSTOP*1e9:.2f} ns; each flop's setup and hold times by "
                   f"bisection on the recorded edge of its own clock net with its d net's own edge)")
    prov.append("tspc_edge_*_ps: 20-80 % rise of the recorded clock edge at the flops' clock pins; "
                f"tspc_margin_cpu_s: ngspice CPU of the circuit ({cpu_c:.1f} s) and the "
                f"{ROUNDS} sweep decks ({cpu_s:.1f} s)")
    return figs, prov


def standalone_ctx(corner, wdir, wire_th=None, spice=None):
    """A context outside the sign-off (tests/test_digital.py, main()): the locked corner's
    header (wire_th replaced if given) and the leaf cells clkbuf and tspc_dff from spice (default
    the repository's spice/), written into wdir."""
    import tomllib
    root = os.path.dirname(HERE)
    spice = os.path.abspath(spice or os.path.join(root, "spice"))
    with open(os.path.join(root, "signoff", "rafter.limits.toml"), "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f)["corner"]}
    c = dict(corners[corner])
    c["params"] = dict(c["params"])
    if wire_th is not None:
        c["params"]["wire_th"] = wire_th
    os.makedirs(wdir, exist_ok=True)
    header = ngrun.write_corner_header(c, os.path.join(wdir, "header.spice"),
                                      "tspc_margin outside the sign-off")
    netlist = os.path.join(wdir, "cells.spice")
    with open(netlist, "w") as f:
        for cell in ("clkbuf", "tspc_dff"):
            with open(os.path.join(spice, cell + ".sp")) as g:
                f.write(g.read() + "\n")
    return {"corner": corner, "vdd": c["vdd"], "header": header, "netlist": netlist,
            "parents": spice}


def main(argv=None):
    """Standalone run at a locked corner (bring-up; the benches call measure())."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-th", type=float, default=None)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--spice", help="folder of the blocks (default: spice/ of the repository)")
    a = ap.parse_args(argv)
    wdir = os.path.abspath(a.dir)
    ctx = standalone_ctx(a.corner, wdir, a.wire_th, a.spice)
    figs, prov = measure(ctx, wdir)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for line in prov:
        print(f"from: {line}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"tspc_margin failed: {e}", file=sys.stderr)
        sys.exit(1)
