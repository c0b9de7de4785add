"""The mismatch bench of RAFTER (row 5 of the specification), at one corner (bench code, not
product IP).

    signoff sim signoff/rafter.toml mismatch --corner tt      (the command bench `mismatch`)
    RAFTER_MISMATCH_SEEDS="9 10 11 12 13 14 15 16" signoff sim signoff/rafter.toml mismatch \
        --corner tt                                           (other seeds, outside CI:
                                                               `make mismatch-seeds`)

The specification puts a threshold offset of 10 mV sigma (BSIM-CMG delvtrand) on every
comparator device, drawn with numpy's default_rng(seed) in bench/mismatch.py's order; the lane
uses seed 1, this bench seeds 1 to 8: the 14 comparators of the lane at each seed, 112 in all.
Each comparator's offset is the differential input at which it decides 1 and 0 equally often
(without noise in the transient, its switching point), with its reference inputs equal (the
ladder in calibration, cal high) and clocked as in the lane (bench/fit_decks.py's comparator
decks: one clock chain 2 6 2 24 a bank from an ideal 6 GHz phase, every comparator with its
own input and trim sources). In order:

  1. the seed-1 fit of the model at this corner, of what the models of step 3 read
     (seed1_fit(): bench/fit_decks.py simulate()'s decks less fit_fnoise, through the same
     fit_decks functions with the same inputs: fit_cap, fit_ac, fit_dc, fit_ctle, fit_pulse,
     fit_th, the 14 comparators at its nine codes (fit_comp*), fit_live, fit_cnoise,
     fit_hnoise; see "What is simulated" below);
  2. passes A and B of seeds 2 to 8, every comparator at static codes (fit_decks
     static_searches(), groups of seven on a ladder in calibration, three groups a deck): A
     its offset at code 16 (mmA*), B its switching points at codes 0 and 31 (the trim's
     reach, mmB_ends*) and at the code where its offset plus seed 1's mean trim curve crosses
     0, the likely trim (mmB_trim*); points that A or B's ends miss again over +-255.5 mV
     (mmA_wide*, mmB_wide*);
  3. each seed's model: the fit's parameters with that seed's trim curves in place of seed
     1's (model/fit.py comparator_params(), write_ami()): seed 1's from the fit; another
     seed's comparator through its measured codes, seed 1's mean curve between them scaled
     to pass through them (curve_through());
  4. the logic's offset calibration on each seed's model: the RTL in Verilator with the model
     through DPI-C (tb/logic_bench.py train, as the blocks bench trains), which gives the 14
     trims; the bench's Python searches no trim;
  5. the offset after trim: pass B's measurement where the logic's trim is the predicted code;
     else the fine pass, every such comparator again at its one trim code, static, from its
     curve at that code (+-3.75 mV, down to 0.25 mV steps; decks mm_trim*), and over
     +-255.5 mV where that misses (mm_wide*).

Before trim is the switching point at code 16 (seed 1: the fit's pass, bracketed to +-1 mV at
worst; others: pass A, +-0.5 mV); after trim, pass B's or the fine pass's (+-0.125 mV). The
trim's reach of a comparator is sp(0) - sp(16) upwards and sp(16) - sp(31) downwards; the
figure is the least over the comparators of the nearer end, in mV and over the untrimmed
sigma. The fractions beyond the trim (beyond_trim()): each comparator keeps its own
measured reach up and down, its untrimmed offset is taken as Gaussian with the bench's sigma
(offset_untrimmed_sigma_mv) and zero mean, so that it is beyond its trim with probability
P_k = Q(up_k / sigma) + Q(down_k / sigma); trim_beyond_comparator_frac is the mean of P_k over
the comparators, trim_beyond_lane_frac the mean over the seeds (one lane of fourteen each) of
1 - prod(1 - P_k) over the seed's fourteen; the _at_mean figures take the measured mean
(offset_untrimmed_mean_mv) in place of zero, Q((up_k + mean) / sigma) + Q((down_k - mean) /
sigma). The method takes no account of a reach that changes with the offset (a comparator's
reach is measured at its own offset only). Printed: comparators, offset_untrimmed_mv and
offset_trimmed_mv (worst |offset| over the 112), their sigmas and means, the reach, the
fractions beyond it, the residual against the trim step (|offset after trim| over the step of
the comparator's own curve at its code), per seed the worst, the CPU, and what each came
from; the run folder gets offsets.txt (every comparator) and offsets_CORNER.png (the
histograms before and after trim).

What is simulated, and why. The bench's figures read the comparators alone: seed 1's
switching points (fit_comp, at cm_hold of fit_th), the other seeds' (passes A and B, the fine
pass), and the trims. The trims are the logic's calibration on each seed's model, and that reads
more of the model than the comparators: (a) in calibration (cal high, the link partner idle)
the held value is the model's idle value, th_gain (fit_th) times the buffer's DC curve at 0
(fit_dc) times the sum of its impulse response (fit_ac); each decision is drawn against
noise_hold (fit_hnoise, with fit_cap's hold capacitance) and noise_comp (fit_cnoise); (b) the
words before the calibration (the training's reset and its start, cal low) are the model's
data path: the channel's pulse (fit_pulse) through the ctle (fit_ac, fit_ctle) and buffer
(fit_ac, fit_dc), held by th_gain, decided against the live thresholds (fit_live), and they
draw from the same noise generator as the calibration, as many draws as decisions within 9
sigma of a threshold: a model with another data path leaves the generator elsewhere when the
calibration starts, and a comparator whose toggling point lies near a code boundary may then
take the next code (with the channel's pulse scaled by 0.98, seeds 2 to 8's models at tt gave 7
of their 98 trims one code off, the same models again the same trims: measured at 50970d3 with
tb/logic_bench.py train on the models of `signoff sim signoff/rafter.toml mismatch --corner
tt`). The training's end state (calibration_failures) is the DFE's adaptation on
the whole data path. So the fit is simulate()'s but for fit_fnoise (the front end's .noise:
noise_in_measured, which model/fit.py fit() does not put in the model; the blocks bench's
model takes it, this bench's models leave noise_in at its table default, as before), and each
seed's .ami is byte for byte the one that simulate() gave (no other part of the fit is used;
fit_fnoise, the one deck left out, took 0.11 CPU s of the bench's 958.7 at tt: the bench's
cost is its comparator decks, the fit's and its own passes; measured at 50970d3 and 43f892e
with `signoff sim signoff/rafter.toml mismatch --corner tt`, every printed figure, offsets.txt
and the nine model files equal).

Profile: each deck prints bench/ngrun.py's `profile: ngspice FOLDER/TAG` line; each pass of
static searches (`profile: pass TAG`, the sum of its decks), the seed-1 fit, the logic's build,
the model fit, the models' writing, each calibration and the histogram print `profile: <stage>
<cpu> CPU s, <wall> s wall` when they end (a deck's CPU its ngspice child's, a subprocess's its
os.wait4 rusage through bench/model_loop.py, an in-process stage its thread's CPU), then
`profile: total` (the bench and all its children). The stages add up to the total; the deck
lines are their detail.

The seeds are a setting: SEEDS (1 to 8, the specification's, what the sign-off runs), or the
list in the environment's RAFTER_MISMATCH_SEEDS (or --seeds), space- or comma-separated, for
runs at more seeds outside CI. The model's fit is always seed 1's (step 1: the lane's model,
whose comparator parameters each seed's curves replace, and whose mean curve passes A and B
start from); seed 1's comparators count in the figures only when 1 is in the list. Every
other seed of the list goes through passes A and B (step 2).
"""
import argparse
import concurrent.futures
import contextlib
import math
import os
import re
import resource
import sys
import threading
import time
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit_decks  # noqa: E402
import mismatch  # noqa: E402
import model_loop  # noqa: E402
import rafter_bench  # noqa: E402
import ngrun  # noqa: E402
from ngrun import BenchError  # noqa: E402

SEEDS = tuple(range(1, 9))      # the specification's seeds; seed 1 is the lane's
SEEDS_ENV = "RAFTER_MISMATCH_SEEDS"
# The passes of seeds 2 to 8 (static trim codes, each comparator's search in the circuit by
# fit_decks.static_searches(): two cycles at the start for the comparators' kick-back on their
# trim DACs, then a successive approximation; groups of seven as in a bank, three groups a
# deck, at most JOBS decks at once):
#   A, the offset before trim: code 16 from 0, +-127 mV, ending toggling 1 mV apart (a bracket
#      of +-0.5 mV);
#   B, at codes 0 and 31 (the trim's reach), each from the comparator's offset plus seed 1's
#      mean curve there (+-31 mV: the reach differs by up to +-12 % between comparators, up to
#      20 mV from the mean at the ends, seed 1's fourteen at tt, measured at 3524656; +-15 mV
#      before 42158c1's wider trim, +-8 % of about 110 mV), ending toggling 1 mV
#      apart; and at the code at which that
#      prediction crosses 0 (the likely trim), +-7.75 mV, ending toggling 0.25 mV apart (the
#      fine pass's bracket). Misses of A go again over +-255.5 mV from 8 mV, of B's ends over
#      +-255.5 mV from 8 mV above the prediction (SAR_WIDE, WIDE_SHIFT).
# Each seed's model then takes, for each comparator, the curve through its measured codes
# (0, 16, 31 and the predicted trim), with seed 1's mean curve between them, scaled to pass
# through them (curve_through()): the calibration's toggling point sits between two measured
# points of its own comparator. 10 + 2 x 8 + 8 = 34 cycles a comparator; the coarse pass this
# replaces took 48 over seven codes and the fine pass 7 more at every trim. Seed 1 is the
# fit's own pass (nine codes, the lane's model).
UNTRIM_STEPS = (0, 0, 64, 32, 16, 8, 4, 2, 1, 0)
REACH_CODES = (0, 31)
REACH_STEPS = (0, 0, 16, 8, 4, 2, 1, 0)
PRED_STEPS = (0, 0, 4, 2, 1, 0.5, 0.25, 0)
# The fine pass, after trim, only where no pass measured the comparator at its trim to
# FINE_MAX (seed 1's fourteen, and those whose trim is not the predicted code): two cycles at
# the start for the kick-back, then +-3.75 mV from the curve's value at the trim code, ending
# toggling 0.25 mV apart (a bracket of +-0.125 mV); a miss goes to the wide pass.
SAR_FINE = (0, 0, 2, 1, 0.5, 0.25, 0)
FINE_MAX = 0.5e-3               # a result at the trim must be bracketed to +-0.5 mV
WIDE_MAX = fit_decks.SP_MAX_ERROR
SP_MAX = fit_decks.SP_MAX_ERROR  # a point of pass A or B: +-1 mV, else the wide pass
# The wide pass starts 8 mV off the first search's start: a first search that started within
# about 1 mV of the switching point can be left unbracketed by its first cycles' decisions,
# made while the DAC outputs still settle (vtn rose 3 mV over them at code 0, about 1 mV of
# switching point there: cb3 of seed 4 at ss, pass B's end at code 0 started 1 mV from it),
# and a wide pass from the same start met the same decisions.
WIDE_SHIFT = 8e-3
# ngspice runs at once: the sign-off runs this bench beside the lanes and the tests; two a
# corner on eight cores, one on two (bench/ngrun.py runs_at_once). The decks and their
# partition do not depend on it.
JOBS = ngrun.runs_at_once(2)
CODES32 = list(range(32))


# ---------------------------------------------------------------------------------------------
# the CPU profile of a bench run (this bench's and bench/trim_bench.py's)
# ---------------------------------------------------------------------------------------------
class Profile:
    """Each stage of a bench prints `profile: <stage> <cpu> CPU s, <wall> s wall` when it ends,
    and total() `profile: total ...` at the end. A stage's CPU is its own: an ngspice deck's the
    CPU that its runner returns (its child's, os.wait4), another child's its os.wait4 rusage
    (with the children it waited for), an in-process stage its thread's CPU
    (time.thread_time()); never a difference of the process's children's times, which runs in
    other threads would mix. total() is the process's and all its children's CPU at the end,
    once every thread and child has ended."""

    def __init__(self):
        self.t0 = time.monotonic()
        self.lock = threading.Lock()
        self.stages = []

    def line(self, stage, cpu, wall):
        with self.lock:
            self.stages.append((stage, float(cpu), float(wall)))
            ngrun.profile_line(stage, cpu, wall)

    @contextlib.contextmanager
    def python(self, stage):
        """An in-process stage on the calling thread: its thread's CPU."""
        c0, w0 = time.thread_time(), time.monotonic()
        yield
        self.line(stage, time.thread_time() - c0, time.monotonic() - w0)

    @contextlib.contextmanager
    def decks(self, stage, run, tags):
        """A stage of ngspice decks on runner run: the CPU of its decks whose tags tags(key)
        accepts (the runner's own child CPU of each), its wall from start to end."""
        w0 = time.monotonic()
        yield
        self.line(stage, sum(v for k, v in dict(run.cpu).items() if tags(k)),
                  time.monotonic() - w0)

    def totals(self):
        """The process's CPU and all its children's (once every thread and child has ended),
        and the wall since the start."""
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        rs = resource.getrusage(resource.RUSAGE_SELF)
        return (ru.ru_utime + ru.ru_stime + rs.ru_utime + rs.ru_stime,
                time.monotonic() - self.t0)

    def total(self):
        """`profile: total ...` (totals()), at the end of the bench."""
        cpu, wall = self.totals()
        ngrun.profile_line("total", cpu, wall)
        return cpu, wall


def pass_tags(tag):
    """The decks of one static_searches() pass tagged tag: tag itself or tag_N."""
    pat = re.compile(rf"^{re.escape(tag)}(_\d+)?$")
    return lambda k: bool(pat.match(k))


def parse_seeds(text):
    """The seed list of a setting ("9 10 11" or "9,10,11"): positive integers, each once, in
    the order given. Anything else is an error, never the default list."""
    parts = [p for p in text.replace(",", " ").split()]
    if not parts:
        raise ValueError(f"seed list {text!r}: no seed")
    try:
        seeds = tuple(int(p) for p in parts)
    except ValueError:
        raise ValueError(f"seed list {text!r}: not integers") from None
    if any(s < 1 for s in seeds) or len(set(seeds)) != len(seeds):
        raise ValueError(f"seed list {text!r}: seeds must be positive and each given once")
    return seeds


def seed_span(seeds):
    """The seeds in words: "1 to 8" for a run of consecutive seeds, else the list."""
    seeds = list(seeds)
    if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return " ".join(map(str, seeds))


def seed_comparators(seeds):
    """(name, bank, k, seed) of the 14 comparators of each seed, seed-major, trim_o order."""
    return [c for s in seeds for c in fit_decks.lane_comparators(s)]


def local_step(codes, sp_row, code):
    """The trim step of one comparator at a code: half the change of its coarse curve from
    code - 1 to code + 1 (one-sided at 0 and 31), V a code."""
    c = np.interp(np.arange(32), codes, sp_row)
    lo, hi = max(code - 1, 0), min(code + 1, 31)
    return abs(c[hi] - c[lo]) / (hi - lo)


def train(wdir, ami, channel, build_dir, prof, stage):
    """bench/model_loop.py train() (tb/logic_bench.py train), its CPU (the child's own, os.wait4)
    printed as the stage's profile line. Returns the printed figures; raises
    model_loop.LoopError as train() does. The first mode's training (no CTRL.flash2): this
    bench judges the offset calibration, whose trims (trim_i) the second mode would replace by
    the placed ones at the training's end."""
    cpu, w0 = [], time.monotonic()
    try:
        vals, _trace, _text = model_loop.train(wdir, ami, channel, build_dir, cpu=cpu,
                                               flash2=False)
    finally:
        prof.line(stage, sum(cpu), time.monotonic() - w0)
    return vals


def build_logic(run_dir, build_dir, prof):
    """bench/model_loop.py build_logic() (tb/logic_bench.py build: the RTL and the model in
    Verilator), its CPU printed as a profile line."""
    cpu, w0 = [], time.monotonic()
    try:
        model_loop.build_logic(run_dir, build_dir, cpu=cpu)
    finally:
        prof.line("logic build (tb/logic_bench.py build, Verilator)", sum(cpu),
                  time.monotonic() - w0)


def calibrate(wdir, ami, channel, build_dir, prof=None, stage="calibration"):
    """The logic's training on one seed's model (offset calibration, then the DFE); returns
    (trims, state dict). A training that ends in the logic's FAIL state is reported, not
    raised: its trims are what the calibration left."""
    try:
        vals = train(wdir, ami, channel, build_dir, prof or Profile(), stage)
        ok = True
    except model_loop.LoopError:
        log = os.path.join(wdir, "train.log")
        text = open(log).read() if os.path.exists(log) else ""
        vals = model_loop.printed(text)
        if vals.get("state") != 5 or any(f"trim_{i}" not in vals for i in range(14)):
            raise
        ok = False
    trims = [int(vals[f"trim_{i}"]) for i in range(14)]
    return trims, {"trained": ok, "state": vals.get("state"), "cause": vals.get("cause"),
                   "fail_index": vals.get("fail_index")}


def plot(path, corner, before_mv, after_mv, seeds=SEEDS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lim = max(5.0, float(np.ceil(np.max(np.abs(before_mv)) / 5.0) * 5.0))
    bins = np.arange(-lim, lim + 1e-9, 2.0)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.hist(before_mv, bins=bins, alpha=0.6, label=f"before trim (code 16): sigma "
            f"{np.std(before_mv, ddof=1):.1f} mV, worst {np.max(np.abs(before_mv)):.1f} mV")
    ax.hist(after_mv, bins=np.arange(-lim, lim + 1e-9, 0.5), alpha=0.8,
            label=f"after the logic's trim: sigma {np.std(after_mv, ddof=1):.2f} mV, worst "
            f"{np.max(np.abs(after_mv)):.2f} mV")
    ax.axvline(-10, color="k", lw=0.8, ls="--")
    ax.axvline(10, color="k", lw=0.8, ls="--", label="limit after trim, +-10 mV")
    ax.set_xlabel("comparator offset (mV)")
    ax.set_ylabel("comparators")
    ax.set_title(f"RAFTER comparator offsets, {len(before_mv)} comparators (seeds {seed_span(seeds)}), "
                 f"{corner}", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def mean_shape(comp):
    """Seed 1's mean trim curve relative to code 16 at every code 0..31 (V): the mean over its
    comparators of sp(code) - sp(16) at the fit's codes, linear between them (as the model)."""
    codes = list(comp["codes"])
    sp = np.array(comp["sp"], float)
    rel = np.mean(sp - sp[:, [codes.index(16)]], axis=0)
    shape = np.interp(CODES32, codes, rel)
    if np.any(np.diff(shape) >= 0):
        raise BenchError(f"seed 1's mean trim curve is not falling in the code: "
                         f"{np.round(1e3 * rel, 2).tolist()} mV at codes {codes}")
    return shape


def predicted_trim(offset, shape):
    """The code at which offset + shape crosses 0 (the code nearest it)."""
    return int(np.argmin(np.abs(offset + shape)))


def curve_through(points, shape):
    """A comparator's curve at every code 0..31 through its measured points {code: V} (0, 16
    and 31 among them), seed 1's mean curve between them scaled to pass through each pair:
    sp(c) = sp(a) + (sp(b) - sp(a)) (shape(c) - shape(a)) / (shape(b) - shape(a))."""
    cs = sorted(points)
    if cs[0] != 0 or cs[-1] != 31:
        raise ValueError(f"curve_through: codes {cs} do not span 0..31")
    out = np.empty(32)
    for a, b in zip(cs, cs[1:]):
        for c in range(a, b + 1):
            out[c] = points[a] + (points[b] - points[a]) * (shape[c] - shape[a]) / (
                shape[b] - shape[a])
    return out


def reach(codes, sp_row):
    """The trim's reach of one comparator (V): how far codes 0 and 31 move its switching point
    from code 16's, (up, down) = (sp(0) - sp(16), sp(16) - sp(31))."""
    codes = list(codes)
    s16 = sp_row[codes.index(16)]
    return float(sp_row[codes.index(0)] - s16), float(s16 - sp_row[codes.index(31)])


def q_tail(x):
    """The Gaussian tail Q(x) = P(Z > x) of a standard normal Z."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def beyond_trim(ups, downs, seeds_of, sigma, mean=0.0):
    """The fractions of comparators and of lanes that lie beyond their trim.

    Each comparator k keeps its own measured reach (ups[k] = sp(0) - sp(16) upwards, downs[k]
    = sp(16) - sp(31) downwards, V); its untrimmed offset x is taken as Gaussian with the
    bench's sigma (the sample sigma of the offsets at code 16 over the bench's comparators)
    and the given mean (0, or the measured mean). The trim brings x to 0 only if -x lies within
    [-downs[k], ups[k]], so the comparator is beyond its trim with probability
        P_k = Q((ups[k] + mean) / sigma) + Q((downs[k] - mean) / sigma)
    (with mean 0: Q(up_k / sigma) + Q(down_k / sigma)). The fraction of comparators is the mean
    of P_k over the bench's comparators; the fraction of lanes is, for each seed (one lane of
    fourteen comparators), 1 - prod over its comparators of (1 - P_k), averaged over the seeds
    (seeds_of[k] is comparator k's seed). Returns (comparator fraction, lane fraction, P)."""
    ups = np.asarray(ups, float)
    downs = np.asarray(downs, float)
    if not (len(ups) == len(downs) == len(seeds_of)) or not len(ups):
        raise ValueError("beyond_trim: ups, downs and seeds_of must have one entry a comparator")
    if not sigma > 0:
        raise ValueError(f"beyond_trim: sigma {sigma} is not positive")
    p = np.array([q_tail((u + mean) / sigma) + q_tail((d - mean) / sigma)
                  for u, d in zip(ups, downs)])
    seeds_of = np.asarray(seeds_of)
    lanes = [1.0 - float(np.prod(1.0 - p[seeds_of == s])) for s in dict.fromkeys(seeds_of.tolist())]
    return float(np.mean(p)), float(np.mean(lanes)), p


def seed_passes(dctx, run, cm, rest, shape, prof=None):
    """Passes A and B of the seeds rest (module comment): {seed: comparator data} with the
    measured points, the curve of every comparator at codes 0..31, the predicted trims and
    their measurements."""
    if not rest:
        return {}
    prof = prof or Profile()
    allr = seed_comparators(rest)
    n_all = len(allr)
    # A: the offset at code 16
    with prof.decks("pass mmA", run, pass_tags("mmA")):
        got = fit_decks.static_searches(dctx, run, cm, allr, CODES32,
                                        [(n, 16) for n in range(n_all)], UNTRIM_STEPS,
                                        lambda n, c: 0.0, "mmA")
    miss_a = [n for n in range(n_all) if got[(n, 16)] is None or got[(n, 16)][1] > SP_MAX]
    if miss_a:
        with prof.decks("pass mmA_wide", run, pass_tags("mmA_wide")):
            got.update(fit_decks.static_searches(dctx, run, cm, allr, CODES32,
                                                 [(n, 16) for n in miss_a], fit_decks.SAR_WIDE,
                                                 lambda n, c: WIDE_SHIFT, "mmA_wide"))
    pts = {}
    for n in range(n_all):
        r = got[(n, 16)]
        if r is None or r[1] > SP_MAX:
            raise BenchError(f"comparator {allr[n][0]} at code 16: no switching point within "
                             f"+-{SP_MAX * 1e3:.0f} mV after mmA and mmA_wide ({r})")
        pts[(n, 16)] = r
    off = {n: pts[(n, 16)][0] for n in range(n_all)}
    pred = {n: predicted_trim(off[n], shape) for n in range(n_all)}
    # B: the ends and the predicted trim, side by side
    ends = [(n, c) for n in range(n_all) for c in REACH_CODES]
    at_pred = [(n, pred[n]) for n in range(n_all)]
    def ends_pass():
        with prof.decks("pass mmB_ends", run, pass_tags("mmB_ends")):
            return fit_decks.static_searches(dctx, run, cm, allr, CODES32, ends, REACH_STEPS,
                                             lambda n, c: off[n] + shape[c], "mmB_ends")

    def pred_pass():
        with prof.decks("pass mmB_trim", run, pass_tags("mmB_trim")):
            return fit_decks.static_searches(dctx, run, cm, allr, CODES32, at_pred, PRED_STEPS,
                                             lambda n, c: off[n] + shape[c], "mmB_trim")
    got_e, got_p = fit_decks.side_by_side([ends_pass, pred_pass])
    miss_b = [x for x in ends if got_e[x] is None or got_e[x][1] > SP_MAX]
    if miss_b:
        with prof.decks("pass mmB_wide", run, pass_tags("mmB_wide")):
            got_e.update(fit_decks.static_searches(dctx, run, cm, allr, CODES32, miss_b,
                                                   fit_decks.SAR_WIDE,
                                                   lambda n, c: off[n] + shape[c] + WIDE_SHIFT,
                                                   "mmB_wide"))
    for x in ends:
        r = got_e[x]
        if r is None or r[1] > SP_MAX:
            raise BenchError(f"comparator {allr[x[0]][0]} at code {x[1]}: no switching point "
                             f"within +-{SP_MAX * 1e3:.0f} mV after mmB_ends and mmB_wide ({r})")
        pts[x] = r
    for x in at_pred:                       # a miss here is measured by the fine pass
        r = got_p.get(x)
        if r is not None and r[1] <= SP_MAX and x[1] not in (0, 16, 31):
            pts[x] = r
    out = {}
    for q, s in enumerate(rest):
        rows = range(14 * q, 14 * q + 14)
        curves, errs, pred_res = [], [], []
        for n in rows:
            p = {c: pts[(m, c)][0] for (m, c) in pts if m == n}
            e = {c: pts[(m, c)][1] for (m, c) in pts if m == n}
            curves.append(curve_through(p, shape).tolist())
            errs.append(e)
            r = got_p.get((n, pred[n]))
            pred_res.append(r if r is not None and r[1] <= FINE_MAX else None)
        out[s] = {"codes": CODES32, "sp": curves, "points": errs, "seed": s,
                  "pred": [pred[n] for n in rows], "pred_res": pred_res,
                  "untrimmed": [off[n] for n in rows],
                  "untrimmed_err": [pts[(n, 16)][1] for n in rows],
                  "wide": sum(1 for n in miss_a if n in rows)
                  + sum(1 for n, _c in miss_b if n in rows)}
    return out


def seed1_fit(fdir, ctx, run):
    """The seed-1 fit of what this bench's models read (module docstring, step 1):
    fit_decks.simulate()'s decks less fit_fnoise, through the same fit_decks functions with the
    same inputs, each deck's text and result as in simulate() (fit_cap and fit_ac, then the rest
    side by side: fit_dc, fit_ctle, fit_pulse, fit_th -> fit_comp -> fit_live and fit_cnoise,
    fit_hnoise). Returns the part of simulate()'s dict that model/fit.py fit() and
    write_channel() read."""
    dctx = fit_decks.deck_context(ctx["header"], ctx["netlist"], ctx["corner"])
    cap = fit_decks.capacitances(dctx, run)
    ac = fit_decks.frontend_ac(dctx, run, cap["c_comp_side"])
    c_side = cap["c_comp_side"]
    dc, ctle_ls, pulse, (th, comp, live, cnoise), hnoise = fit_decks.side_by_side([
        lambda: fit_decks.buffer_dc(dctx, run, ac["cm_ctle"], c_side),
        lambda: fit_decks.frontend_ctle(dctx, run, ac["cm_pad"], c_side),
        lambda: fit_decks.pad_pulse(dctx, run, c_side),
        lambda: fit_decks._th_then_comp(dctx, run, ac["cm_buf"]),
        lambda: fit_decks.hold_noise(dctx, run, ac["cm_buf"], c_side, cap["c_hold_diff"])])
    return {
        "corner": dctx["corner"], "vdd": dctx["vdd"], "temp": dctx["temp"],
        "wire_th": dctx["wire_th"], "header": dctx["header"], "netlist": dctx["netlist"],
        "wdir": fdir, "ui": fit_decks.UI, "ts": fit_decks.TS,
        "ac": ac, "cap": cap, "dc": dc, "ctle_ls": ctle_ls, "pulse": pulse, "th": th,
        "comp": comp, "live": live,
        "noise": {"noise_hold": hnoise["noise_hold"], "noise_comp": cnoise["noise_comp"],
                  "noise_comp_ci": cnoise["noise_comp_ci"], "hold": hnoise, "comp": cnoise,
                  "from_hold": hnoise["from"], "from_comp": cnoise["from"]},
        "cpu": dict(run.cpu),
    }


def measure(ctx, out, say, seeds=SEEDS):
    import fit as model_fit
    t0 = time.time()
    prof = Profile()
    seeds = tuple(seeds)
    if not seeds:
        raise ValueError("no seed to run")
    corner = ctx["corner"]
    rest = [s for s in seeds if s != 1]
    say(f"seeds: {seed_span(seeds)} (" + ("the specification's" if seeds == SEEDS else
        f"a setting, not the specification's {seed_span(SEEDS)}") + "); the fit is seed 1's")
    wdir = os.path.join(ctx["dir"], "mismatch")
    fdir = os.path.abspath(os.path.join(wdir, "fit"))
    build_dir = os.path.join(ctx["dir"], "logic_build")
    os.makedirs(fdir, exist_ok=True)
    fit_decks.set_jobs(JOBS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        built = pool.submit(build_logic, ctx["dir"], build_dir, prof)
        # 1. the seed-1 fit of what the models read (its comparator decks are seed 1's curves
        # at nine codes)
        fit_run = fit_decks.Runner(fdir)
        with prof.decks("seed-1 fit (its decks)", fit_run, lambda k: True):
            sim = seed1_fit(fdir, ctx, fit_run)
        dctx = fit_decks.deck_context(ctx["header"], ctx["netlist"], corner)
        cm = sim["th"]["cm_hold"]
        run = fit_decks.Runner(fdir)
        shape = mean_shape(sim["comp"])
        # 2. passes A and B of the other seeds (at most JOBS ngspice runs)
        comps = seed_passes(dctx, run, cm, rest, shape, prof)
        comps[1] = sim["comp"]
        built.result()
    # 3. each seed's model, 4. the logic's calibration on it
    with prof.python("model fit (model/fit.py fit)"):
        params = model_fit.fit(sim)
    mdir = os.path.join(wdir, "models")
    os.makedirs(mdir, exist_ok=True)

    def note(s):
        return [f"RAFTER receiver model of mismatch seed {s}, generated by model/fit.py from "
                f"bench/fit_decks.py's ngspice decks at corner {corner}, wire_th "
                f"{ctx['wire_th']:g}, in the bench run {ctx['dir']} (do not edit)"]
    with prof.python(f"models (model/fit.py write_channel, write_ami of {len(seeds)} seeds)"):
        channel = model_fit.write_channel(sim, os.path.join(mdir, f"channel_{corner}.txt"),
                                          note(1))
        amis = {}
        for s in seeds:
            p = dict(params, **model_fit.comparator_params(comps[s]))
            amis[s] = model_fit.write_ami(p, os.path.join(mdir, f"rafter_rx_{corner}_s{s}.ami"),
                                          note(s))
    # one after another: each run checks the build folder's digest and would rebuild it (about
    # a second each)
    cal = {s: calibrate(os.path.join(wdir, f"train_s{s}"), amis[s], channel, build_dir, prof,
                        f"calibration seed {s} (tb/logic_bench.py train)")
           for s in seeds}
    # 5. the fine pass at each comparator's trim, where no pass measured it there
    allc = seed_comparators(seeds)
    trim, centre, after = {}, {}, {}
    for n, (_name, _bank, _k, s) in enumerate(allc):
        i = n % 14
        t = cal[s][0][i]
        trim[n] = t
        centre[n] = float(np.interp(t, comps[s]["codes"], np.array(comps[s]["sp"])[i]))
        if s != 1 and comps[s]["pred"][i] == t and comps[s]["pred_res"][i] is not None:
            after[n] = comps[s]["pred_res"][i]
    n_pred = len(after)
    todo = [(n, trim[n]) for n in range(len(allc)) if n not in after]
    if todo:
        with prof.decks("pass mm_trim (the fine pass)", run, pass_tags("mm_trim")):
            got = fit_decks.static_searches(dctx, run, cm, allc, CODES32, todo, SAR_FINE,
                                            lambda n, j: centre[n], "mm_trim")
        after.update({n: got.get((n, trim[n])) for n, _t in todo})
    miss = [n for n, r in after.items() if r is None or r[1] > FINE_MAX]
    if miss:
        with prof.decks("pass mm_wide", run, pass_tags("mm_wide")):
            wide = fit_decks.static_searches(dctx, run, cm, allc, CODES32,
                                             [(n, trim[n]) for n in miss], fit_decks.SAR_WIDE,
                                             lambda n, j: 0.0, "mm_wide")
        for n in miss:
            r = wide.get((n, trim[n]))
            if r is None or r[1] > WIDE_MAX:
                raise BenchError(f"comparator {allc[n][0]} at its trim {trim[n]}: no switching "
                                 f"point within +-{WIDE_MAX * 1e3:.0f} mV after the fine and the "
                                 f"wide pass ({r})")
            after[n] = r
    cpu_fit = sum(sim["cpu"].values())
    cpu_ng = sum(run.cpu.values()) + cpu_fit
    cpu_ab = sum(v for k, v in run.cpu.items() if k.startswith(("mmA", "mmB")))
    cpu_fine = sum(v for k, v in run.cpu.items() if k.startswith(("mm_trim", "mm_wide")))
    # ---- the figures
    rows = []
    for n, (name, bank, k, s) in enumerate(allc):
        i = n % 14
        c = comps[s]
        row = np.array(c["sp"])[i]
        if s == 1:
            j16 = list(c["codes"]).index(16)
            b, be = row[j16], np.array(c["error"])[i, j16]
        else:
            b, be = c["untrimmed"][i], c["untrimmed_err"][i]
        step = local_step(c["codes"], row, trim[n])
        up, down = reach(c["codes"], row)
        rows.append((s, bank, k, i, b, be, trim[n], after[n][0], after[n][1], step, up, down))
    before = np.array([r[4] for r in rows])
    aft = np.array([r[7] for r in rows])
    steps = np.array([r[9] for r in rows])
    ups = np.array([r[10] for r in rows])
    downs = np.array([r[11] for r in rows])
    near = np.minimum(ups, downs)
    resid = np.abs(aft) / steps
    sig_b = float(np.std(before, ddof=1))
    with open(os.path.join(wdir, "offsets.txt"), "w") as f:
        f.write(f"# RAFTER mismatch bench at {corner}: each comparator's offset (switching point, "
                f"mV) before trim (code 16) and after the logic's trim, with the half-width of "
                f"each bracket, the trim step of its curve there, and the trim's reach (the "
                f"switching point at code 0 less code 16's, code 16's less code 31's)\n"
                f"# seed bank k trim_index before_mv before_err_mv trim after_mv after_err_mv "
                f"step_mv reach_up_mv reach_down_mv\n")
        for r in rows:
            f.write(f"{r[0]} {r[1]} {r[2]} {r[3]} {1e3 * r[4]:.3f} {1e3 * r[5]:.3f} {r[6]} "
                    f"{1e3 * r[7]:.3f} {1e3 * r[8]:.3f} {1e3 * r[9]:.3f} {1e3 * r[10]:.2f} "
                    f"{1e3 * r[11]:.2f}\n")
    with open(os.path.join(wdir, "cpu.txt"), "w") as f:
        f.write("# ngspice CPU seconds of each run of the mismatch bench (its own child)\n")
        for k, v in sorted({**sim["cpu"], **run.cpu}.items()):
            f.write(f"{k} {v:.2f}\n")
    png = os.path.join(ctx["dir"], f"offsets_{corner}.png")
    with prof.python("histogram (offsets png)"):
        plot(png, corner, 1e3 * before, 1e3 * aft, seeds)
    cpu_all, _wall = prof.totals()
    fails = [s for s in seeds if not cal[s][1]["trained"]]
    out("comparators", len(rows))
    out("offset_untrimmed_mv", 1e3 * float(np.max(np.abs(before))))
    out("offset_trimmed_mv", 1e3 * float(np.max(np.abs(aft))))
    out("offset_untrimmed_sigma_mv", 1e3 * sig_b)
    out("offset_trimmed_sigma_mv", 1e3 * float(np.std(aft, ddof=1)))
    out("offset_untrimmed_mean_mv", 1e3 * float(np.mean(before)))
    out("offset_trimmed_mean_mv", 1e3 * float(np.mean(aft)))
    out("trim_reach_min_mv", 1e3 * float(np.min(near)))
    out("trim_reach_min_sigma", float(np.min(near)) / sig_b)
    out("trim_reach_up_min_mv", 1e3 * float(np.min(ups)))
    out("trim_reach_down_min_mv", 1e3 * float(np.min(downs)))
    out("trim_reach_up_mean_mv", 1e3 * float(np.mean(ups)))
    out("trim_reach_down_mean_mv", 1e3 * float(np.mean(downs)))
    seeds_of = [r[0] for r in rows]
    frac_c, frac_l, _p = beyond_trim(ups, downs, seeds_of, sig_b)
    mu_b = float(np.mean(before))
    frac_cm, frac_lm, _pm = beyond_trim(ups, downs, seeds_of, sig_b, mu_b)
    out("trim_beyond_comparator_frac", frac_c)
    out("trim_beyond_lane_frac", frac_l)
    out("trim_beyond_comparator_frac_at_mean", frac_cm)
    out("trim_beyond_lane_frac_at_mean", frac_lm)
    out("trim_step_mean_mv", 1e3 * float(np.mean(steps)))
    out("trim_residual_steps_max", float(np.max(resid)))
    out("trim_over_half_step", int(np.sum(resid > 0.5)))
    out("calibration_failures", len(fails))
    for s in seeds:
        sel = [m for m, r in enumerate(rows) if r[0] == s]
        out(f"seed{s}_untrimmed_mv", 1e3 * float(np.max(np.abs(before[sel]))))
        out(f"seed{s}_trimmed_mv", 1e3 * float(np.max(np.abs(aft[sel]))))
    out("trim_at_predicted", n_pred)
    out("fine_pass", len(todo))
    out("fine_pass_wide", len(miss))
    out("ngspice_cpu_s", cpu_ng)
    out("cpu_min", cpu_all / 60.0)
    out("wall_s", time.time() - t0)
    wn = int(np.argmax(np.abs(aft)))
    wb = int(np.argmax(np.abs(before)))
    wr = int(np.argmin(near))
    steps_txt = lambda st: "/".join(f"{x:g}" for x in st)  # noqa: E731
    say(f"comparators: the 14 of the lane (bench/fit_decks.py lane_comparators) at seeds "
        f"{seed_span(seeds)}, each with {len(mismatch.devices())} devices' delvtrand from "
        f"numpy default_rng(seed), normal, sigma {mismatch.SIGMA * 1e3:g} mV (bench/mismatch.py; "
        f"seed 1 is the lane's draws); each measured before and after trim, ladders in "
        f"calibration, clock chains 2 6 2 24 from an ideal 6 GHz phase, inputs at "
        f"{cm:.4f} V common mode (the fit's held common mode)")
    say(f"offset_untrimmed_mv: worst |switching point| at code 16 over the {len(rows)}, "
        + ("seed 1: the fit's fit_comp_a/_b (in-circuit successive approximation over codes "
           f"{' '.join(map(str, fit_decks.TRIM_CODES))})" + ("; " if rest else "")
           if 1 in seeds else "")
        + (f"seeds {seed_span(rest)}: pass A (mmA*.sp, static code 16, "
           f"{steps_txt(UNTRIM_STEPS)} mV steps from 0)" if rest else "")
        + f", bracketed to +-{1e3 * float(np.max([r[5] for r in rows])):.2f} mV at worst; "
        f"worst: seed {rows[wb][0]} bank {rows[wb][1]} comparator {rows[wb][2]}, "
        f"{1e3 * rows[wb][4]:+.2f} mV")
    say(f"offset_trimmed_mv: worst |switching point| at the logic's trim over the {len(rows)}: "
        f"{n_pred} from pass B at the predicted trim (mmB_trim*.sp, static, "
        f"{steps_txt(PRED_STEPS)} mV steps from the offset plus seed 1's mean curve), where "
        f"the logic's trim is that code; {len(todo)} from the fine pass (mm_trim*.sp, static at "
        f"the trim, {steps_txt(SAR_FINE)} mV steps from the comparator's curve there); "
        f"{len(miss)} again over +-255.5 mV (mm_wide*.sp); bracketed to "
        f"+-{1e3 * float(np.max([r[8] for r in rows])):.3f} mV at worst; worst: seed "
        f"{rows[wn][0]} bank {rows[wn][1]} comparator {rows[wn][2]} at trim {rows[wn][6]}, "
        f"{1e3 * rows[wn][7]:+.3f} mV")
    say(f"trim_reach_min_mv: the least over the {len(rows)} of the trim's reach at its nearer "
        f"end, min(sp(0) - sp(16), sp(16) - sp(31)) (seed 1 from the fit's codes 0, 16, 31; "
        f"seeds {seed_span(rest) if rest else '(none)'} from pass A and pass B's ends, mmB_ends*.sp, "
        f"static, {steps_txt(REACH_STEPS)} mV steps, bracketed to +-1 mV); trim_reach_min_sigma: "
        f"that over offset_untrimmed_sigma_mv; least: seed {rows[wr][0]} bank {rows[wr][1]} "
        f"comparator {rows[wr][2]}, up {1e3 * rows[wr][10]:.1f} mV, down "
        f"{1e3 * rows[wr][11]:.1f} mV; _up_/_down_ min and mean: each end over the comparators")
    say(f"trim_beyond_comparator_frac, trim_beyond_lane_frac: the fractions of comparators and "
        f"of fourteen-comparator lanes beyond their trim (beyond_trim()): each comparator's own "
        f"reach up and down as measured here, its untrimmed offset Gaussian with "
        f"offset_untrimmed_sigma_mv ({1e3 * sig_b:.2f} mV) and zero mean, P_k = Q(up_k / sigma) "
        f"+ Q(down_k / sigma); the comparators' fraction the mean of P_k over the {len(rows)}, "
        f"the lanes' 1 - prod(1 - P_k) over each seed's fourteen, averaged over the "
        f"{len(seeds)} seeds; _at_mean: the same with the measured mean "
        f"offset_untrimmed_mean_mv ({1e3 * mu_b:+.2f} mV) in place of zero")
    say("trims: the logic's offset calibration (rtl/rafter_cal.sv, in tb/logic_bench.py train, "
        "the RTL in Verilator with the model through DPI-C) on each seed's model "
        f"(mismatch/models/rafter_rx_{corner}_sS.ami: this corner's fit with that seed's "
        "curves: seed 1 the fit's nine codes; another seed's comparators each through its "
        "measured codes 0, 16, 31 and its predicted trim, seed 1's mean curve scaled between "
        "them), link partner idle and cal high, the model's noise at its seed 1; "
        + ("every seed's training ended trained" if not fails else
           f"training failed at seeds {fails}: " + "; ".join(
               f"seed {s} state {cal[s][1]['state']:g} cause {cal[s][1]['cause']:g} index "
               f"{cal[s][1]['fail_index']:g}" for s in fails)))
    say("sigmas and means: over the comparators (ddof 1); trim_step_mean_mv: mean over them of "
        "the step of each one's curve at its trim (half its change from code - 1 to code + 1; "
        "between measured codes it follows seed 1's mean curve); trim_residual_steps_max: "
        "worst |offset after trim| / that step (0.5 if every trim were the code nearest 0 on "
        "the transistor's own curve and the curve linear), trim_over_half_step: how many "
        "exceed 0.5; trim_at_predicted: trims equal to pass B's predicted code, measured there; "
        "fine_pass: comparators searched again at their trim")
    say("points searched again over +-255.5 mV (mmA_wide, mmB_wide) per seed: " + ", ".join(
        f"seed {s} {comps[s]['wide']}" for s in rest) if rest else
        "points searched again: none (seed 1 only)")
    say("per seed: " + "; ".join(
        f"seed {s} trims {' '.join(str(t) for t in cal[s][0])}" for s in seeds))
    say(f"ngspice_cpu_s: CPU seconds of every deck (each run's own child): the seed-1 fit "
        f"(bench/fit_decks.py simulate()'s decks less fit_fnoise, seed1_fit()) "
        f"{cpu_fit:.0f} (its comparator decks "
        f"{sum(v for k, v in sim['cpu'].items() if k.startswith('fit_comp')):.0f}), passes A "
        f"and B of seeds {seed_span(rest) if rest else '(none)'} {cpu_ab:.0f}, the fine pass "
        f"{cpu_fine:.0f}; {len(run.cpu) + len(sim['cpu'])} ngspice runs, at most {JOBS} at "
        f"once; cpu_min: CPU of the bench and all its children (ngspice, the Verilator build "
        f"and runs, Python), minutes")
    say(f"files: {os.path.join(wdir, 'offsets.txt')} (every comparator), {png}")
    prof.total()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", default=None,
                    help=f"the seed list (default: ${SEEDS_ENV}, else {seed_span(SEEDS)})")
    a = ap.parse_args(argv)
    try:
        text = a.seeds if a.seeds is not None else os.environ.get(SEEDS_ENV)
        seeds = SEEDS if text is None else parse_seeds(text)
        ctx = rafter_bench.corner_context(argparse.Namespace(behavioural=False))
        measure(ctx, rafter_bench.out, rafter_bench.say, seeds)
    except (BenchError, model_loop.LoopError, OSError, ValueError) as e:
        if isinstance(e, OSError):          # a system error: where it came from, too
            traceback.print_exc(file=sys.stderr)
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
