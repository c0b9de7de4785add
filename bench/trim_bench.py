"""The trim bench of RAFTER: the trim's reach in circuit of the lane's 14 comparators, at one
corner (bench code, not product IP).

    signoff sim signoff/rafter.toml trim --corner tt      (the command bench `trim`)

The short bench of the trim: the lane's 14 comparators with the lane's seed-1
mismatch (bench/mismatch.py's draws, 10 mV sigma delvtrand on every comparator device), clocked
as in the lane with their reference inputs equal (the ladder in calibration, cal high): the
mismatch bench's comparator decks (bench/fit_decks.py static_searches(), groups of seven as in a
bank, three groups a deck), through bench/mismatch_bench.py's passes of its seeds 2 to 8 and
its reach():

  1. the held common mode of the comparators' inputs, as the mismatch bench's fit finds it:
     fit_decks.capacitances() (fit_cap), frontend_ac() (fit_ac) and th_gain() (fit_th), the
     same three decks of the same corner (no other deck of the fit: no model is built);
  2. each comparator's switching point at code 16 (trA*: static code 16 from 0 with the
     mismatch bench's pass-A steps, +-127 mV, ending toggling 1 mV apart), again over
     +-255.5 mV where that misses (trA_wide*);
  3. its switching points at codes 0 and 31 (trB*: static codes, from its code-16 point plus
     START_SHAPE, +-31 mV, ending toggling 1 mV apart); where both ends of a comparator miss,
     again from its code-16 point with the same steps (trB_dead*: a trim that moves next to
     nothing, DEAD_STEPS); what is still missed, again over +-255.5 mV from 8 mV above the
     first start (trB_wide*: a trim that moves less or more, or a dead one that trB_dead
     missed).

The reach of a comparator is (up, down) = (sp(0) - sp(16), sp(16) - sp(31))
(mismatch_bench.reach()); trim_reach_mv is the least over the 14 of the nearer end,
min(up, down), the figure that the mismatch bench prints over its 112 as trim_reach_min_mv.
Every point is bracketed to +-1 mV (mismatch_bench.SP_MAX) or the bench fails. A trim whose
ends lie less than fit_decks.DEAD_SPAN apart is counted in dead_trims. The run folder gets
reach.txt (every comparator) and cpu.txt (each deck's ngspice CPU).

Profile: each deck prints bench/ngrun.py's `profile: ngspice FOLDER/TAG` line; each pass
(`profile: pass TAG`) and the common-mode decks print `profile: <stage> <cpu> CPU s, <wall> s
wall` when they end (the sum of their decks' ngspice CPU; mismatch_bench.Profile), then
`profile: total` (the bench and its children).

The bench measures no model, calibration or offset after trim: the mismatch bench does, at
eight seeds; this one is the trim fault's short bench (tests/faults/trim_pair_gate.patch).
"""
import argparse
import os
import sys
import time
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit_decks  # noqa: E402
import mismatch  # noqa: E402
import mismatch_bench  # noqa: E402
import rafter_bench  # noqa: E402
import ngrun  # noqa: E402
from ngrun import BenchError  # noqa: E402

SEED = 1                        # the lane's draws
CODES32 = mismatch_bench.CODES32
REACH_CODES = mismatch_bench.REACH_CODES       # (0, 31)
# Where the end searches start, relative to the comparator's code-16 point (V): the change of
# fit_decks.SP_START_MV (the fit's search starts, the 14 seed-1 comparators' mean at tt) from
# code 16 to codes 0 and 31, +162.6 and -145.3 mV with 42158c1's trim (+101.1 and -89.6 mV
# with the earlier one). A comparator's reach differs from that mean by up to 20 mV (seed 1's
# fourteen at tt, measured at 3524656), so the end searches take +-31 mV
# (ENDS_STEPS), as the mismatch bench's pass B, which starts from the fit's own mean curve at
# the corner.
_J16 = fit_decks.TRIM_CODES.index(16)
START_SHAPE = {c: 1e-3 * (fit_decks.SP_START_MV[fit_decks.TRIM_CODES.index(c)]
                          - fit_decks.SP_START_MV[_J16]) for c in REACH_CODES}
ENDS_STEPS = (0, 0, 16, 8, 4, 2, 1, 0)
# The dead-trim pass (TAG_dead*): the ends of a comparator whose two end searches both missed
# (neither end within +-31 mV of where a working trim puts it), again from its own code-16
# point with the end searches' steps (+-31 mV, ending toggling 1 mV apart): a trim that moves
# next to nothing has its ends there (tests/faults/trim_pair_gate.patch: within 21.5 mV of the
# code-16 point at tt), and 8 cycles find them where the wide pass took 13; a point that this
# misses too goes on to the wide pass. Under the patch at tt the wide pass's 28 points were
# the whole of the fault run's extra cost (trB_wide 61.9 of 143.5 CPU s; 79.6 without the
# patch), the same CPU a comparator cycle as trB's: measured at 50970d3 with `signoff sim
# signoff/rafter.toml trim --corner tt` on a copy with the patch applied. With this pass
# (measured the same way at 43f892e): 101.6 CPU s, trim_reach_mv -21.52, dead_trims 14, the 28
# points from trB_dead and none wide; without the patch 79.7 CPU s and every figure as before. A point of a working trim never comes here unless both
# of its ends miss, and a bracket found here is the comparator's own switching point at that
# code, as any other pass's.
DEAD_STEPS = ENDS_STEPS
UNTRIM_STEPS = mismatch_bench.UNTRIM_STEPS
SP_MAX = mismatch_bench.SP_MAX
WIDE_SHIFT = mismatch_bench.WIDE_SHIFT
# ngspice runs at once: as the mismatch bench (two on eight cores, one on two); the decks and
# their partition do not depend on it.
JOBS = ngrun.runs_at_once(2)


def searched(dctx, run, cm, comps, todo, steps, centre, tag, prof=None, dead=None):
    """static_searches() of the (comparator, code) pairs todo, then over +-255.5 mV
    (SAR_WIDE, from centre + WIDE_SHIFT) where the first misses; {(n, code): (sp, err)}, how
    many went to the wide pass and how many to the dead-trim pass. A point bracketed by none
    raises BenchError.

    dead: None, or centre_dead(n, code): the points of the comparators whose every point the
    first search missed (a trim that moves less than the start assumes, or nothing) are
    searched again first from centre_dead with DEAD_STEPS (TAG_dead*), and only what that
    misses goes on to the wide pass."""
    prof = prof or mismatch_bench.Profile()

    def bad(r):
        return r is None or r[1] > SP_MAX
    with prof.decks(f"pass {tag}", run, mismatch_bench.pass_tags(tag)):
        got = fit_decks.static_searches(dctx, run, cm, comps, CODES32, todo, steps, centre, tag)
    miss = [x for x in todo if bad(got.get(x))]
    n_dead = 0
    if dead is not None and miss:
        missed = set(miss)
        both = {n for n, _c in miss if all(y in missed for y in todo if y[0] == n)}
        dtodo = [x for x in miss if x[0] in both]
        if dtodo:
            n_dead = len(dtodo)
            with prof.decks(f"pass {tag}_dead", run, mismatch_bench.pass_tags(f"{tag}_dead")):
                got_d = fit_decks.static_searches(dctx, run, cm, comps, CODES32, dtodo,
                                                  DEAD_STEPS, dead, f"{tag}_dead")
            got.update({x: got_d[x] for x in dtodo if not bad(got_d.get(x))})
            miss = [x for x in miss if bad(got.get(x))]
    if miss:
        with prof.decks(f"pass {tag}_wide", run, mismatch_bench.pass_tags(f"{tag}_wide")):
            got.update(fit_decks.static_searches(dctx, run, cm, comps, CODES32, miss,
                                                 fit_decks.SAR_WIDE,
                                                 lambda n, c: centre(n, c) + WIDE_SHIFT,
                                                 f"{tag}_wide"))
    for x in todo:
        r = got.get(x)
        if bad(r):
            raise BenchError(f"comparator {comps[x[0]][0]} at code {x[1]}: no switching point "
                             f"within +-{SP_MAX * 1e3:.0f} mV after {tag}"
                             + (f", {tag}_dead" if n_dead else "") + f" and {tag}_wide ({r})")
    return {x: got[x] for x in todo}, len(miss), n_dead


def measure(ctx, out, say):
    t0 = time.time()
    prof = mismatch_bench.Profile()
    corner = ctx["corner"]
    wdir = os.path.abspath(os.path.join(ctx["dir"], "trim"))
    os.makedirs(wdir, exist_ok=True)
    fit_decks.set_jobs(JOBS)
    dctx = fit_decks.deck_context(ctx["header"], ctx["netlist"], corner)
    run = fit_decks.Runner(wdir)
    # 1. the held common mode, as the fit finds it
    with prof.decks("common mode (fit_cap, fit_ac, fit_th)", run, lambda k: True):
        cap = fit_decks.capacitances(dctx, run)
        ac = fit_decks.frontend_ac(dctx, run, cap["c_comp_side"])
        th = fit_decks.th_gain(dctx, run, ac["cm_buf"])
    cm = th["cm_hold"]
    cpu_cm = sum(run.cpu.values())
    comps = fit_decks.lane_comparators(SEED)
    n14 = range(len(comps))
    # 2. code 16
    at16, wide_a, _ = searched(dctx, run, cm, comps, [(n, 16) for n in n14], UNTRIM_STEPS,
                               lambda n, c: 0.0, "trA", prof)
    off = {n: at16[(n, 16)][0] for n in n14}
    # 3. codes 0 and 31, from the code-16 point plus the start table's change
    # (a comparator whose two ends both miss: first again from its code-16 point, then wide)
    ends, wide_b, dead_b = searched(dctx, run, cm, comps,
                                    [(n, c) for n in n14 for c in REACH_CODES], ENDS_STEPS,
                                    lambda n, c: off[n] + START_SHAPE[c], "trB", prof,
                                    dead=lambda n, c: off[n])
    pts = {**at16, **ends}
    codes = (0, 16, 31)
    rows = []
    for n in n14:
        sp = [pts[(n, c)][0] for c in codes]
        er = [pts[(n, c)][1] for c in codes]
        up, down = mismatch_bench.reach(codes, sp)
        rows.append((comps[n], sp, er, up, down))
    ups = np.array([r[3] for r in rows])
    downs = np.array([r[4] for r in rows])
    near = np.minimum(ups, downs)
    spans = np.array([abs(r[1][0] - r[1][2]) for r in rows])
    dead = [r[0][0] for r, s in zip(rows, spans) if s < fit_decks.DEAD_SPAN]
    with open(os.path.join(wdir, "reach.txt"), "w") as f:
        f.write(f"# RAFTER trim bench at {corner}: the lane's 14 comparators (seed {SEED}), "
                f"switching points (mV) at codes 0, 16, 31 with each bracket's half-width, and "
                f"the trim's reach up (sp(0) - sp(16)) and down (sp(16) - sp(31))\n"
                f"# name bank k sp0 sp16 sp31 err0 err16 err31 reach_up reach_down\n")
        for (name, bank, k, _s), sp, er, up, down in rows:
            f.write(f"{name} {bank} {k} " + " ".join(f"{1e3 * v:.3f}" for v in sp) + " "
                    + " ".join(f"{1e3 * v:.3f}" for v in er)
                    + f" {1e3 * up:.2f} {1e3 * down:.2f}\n")
    with open(os.path.join(wdir, "cpu.txt"), "w") as f:
        f.write("# ngspice CPU seconds of each run of the trim bench (its own child)\n")
        for k, v in sorted(run.cpu.items()):
            f.write(f"{k} {v:.2f}\n")
    cpu_all, _wall = prof.totals()
    cpu_ng = sum(run.cpu.values())
    before = np.array([off[n] for n in n14])
    wr = int(np.argmin(near))
    out("trim_reach_mv", 1e3 * float(np.min(near)))
    out("trim_reach_up_min_mv", 1e3 * float(np.min(ups)))
    out("trim_reach_down_min_mv", 1e3 * float(np.min(downs)))
    out("trim_reach_up_mean_mv", 1e3 * float(np.mean(ups)))
    out("trim_reach_down_mean_mv", 1e3 * float(np.mean(downs)))
    out("comparators", len(rows))
    out("dead_trims", len(dead))
    out("offset_untrimmed_mv", 1e3 * float(np.max(np.abs(before))))
    out("wide_searches", wide_a + wide_b)
    out("dead_searches", dead_b)
    out("cm_hold_v", cm)
    out("ngspice_cpu_s", cpu_ng)
    out("cpu_min", cpu_all / 60.0)
    out("wall_s", time.time() - t0)
    steps_txt = lambda st: "/".join(f"{x:g}" for x in st)  # noqa: E731
    say(f"trim_reach_mv: the least over the lane's 14 comparators (bench/fit_decks.py "
        f"lane_comparators, seed {SEED}: {len(mismatch.devices())} devices' delvtrand each from "
        f"numpy default_rng({SEED}), sigma {mismatch.SIGMA * 1e3:g} mV, bench/mismatch.py) of "
        f"the trim's reach at its nearer end, min(sp(0) - sp(16), sp(16) - sp(31)) "
        f"(bench/mismatch_bench.py reach()); ladders in calibration, clock chains 2 6 2 24 from "
        f"an ideal 6 GHz phase, inputs at {cm:.4f} V common mode (fit_th's held common mode); "
        f"code 16 from trA*.sp (static, {steps_txt(UNTRIM_STEPS)} mV steps from 0), codes 0 "
        f"and 31 from trB*.sp (static, {steps_txt(ENDS_STEPS)} mV steps from the code-16 point "
        f"{1e3 * START_SHAPE[0]:+.1f} / {1e3 * START_SHAPE[31]:+.1f} mV), "
        f"{dead_b} points of comparators whose two ends both missed again from the code-16 "
        f"point (trB_dead*, {steps_txt(DEAD_STEPS)} mV steps), "
        f"{wide_a + wide_b} points again over +-255.5 mV (trA_wide*, trB_wide*); every point "
        f"bracketed to +-{1e3 * float(np.max([max(r[2]) for r in rows])):.2f} mV at worst; "
        f"least: {rows[wr][0][0]}, up {1e3 * rows[wr][3]:.1f} mV, down "
        f"{1e3 * rows[wr][4]:.1f} mV")
    say("trim_reach_up/down_min/mean_mv: each end over the 14; dead_trims: comparators whose "
        f"codes 0 and 31 lie less than {fit_decks.DEAD_SPAN * 1e3:g} mV apart"
        + (f" ({', '.join(dead)})" if dead else "")
        + "; offset_untrimmed_mv: worst |sp(16)| of the 14")
    say(f"ngspice_cpu_s: CPU seconds of every deck (each run's own child): the common mode "
        f"(fit_cap, fit_ac, fit_th) {cpu_cm:.0f}, the comparator decks {cpu_ng - cpu_cm:.0f}; "
        f"{len(run.cpu)} ngspice runs, at most {JOBS} at once; cpu_min: CPU of the bench and "
        f"all its children, minutes")
    say(f"files: {os.path.join(wdir, 'reach.txt')}, {os.path.join(wdir, 'cpu.txt')}")
    prof.total()


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        ctx = rafter_bench.corner_context(argparse.Namespace(behavioural=False))
        measure(ctx, rafter_bench.out, rafter_bench.say)
    except (BenchError, OSError, ValueError) as e:
        if isinstance(e, OSError):
            traceback.print_exc(file=sys.stderr)
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
