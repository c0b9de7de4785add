"""The flash's second mode on the model, bench side: model/flash2.py's placement applied to the
model's own comparator curves (bench code, not product IP).

What the logic does in circuit (rtl/rafter_place.sv, held to model/flash2.py) this module does
on a model (model/ami_run.py SampleModel, or any object with set_trim, set_cal, level_mv,
best_trim and idle_mv), so that the benches and the reach can judge the second mode without a
training, and so that a training's printed placement can be checked against the model's:

  zero_i   the offset calibration's outcome: the code whose switching point is nearest 0
           (rafter_best_trim, where the logic's calibration ends on the model);
  live_i   the live-ladder calibration's outcome: the code at which the comparator's level with
           the ladder live (thr + sp(code), rafter_level_mv with cal 0) lies nearest the held
           value of an idle partner (th_gain x rafter_idle_mv), ties to the lower code; the
           logic's search ends within a code of it;
  trims    flash2.place(k, zero, live, target) for comparators 1..7 but 4 of both banks, the
           spare (4) at its zero_i;
  views    flash2.second_mode_views (the targets), the table flash2.dfe_table of them;
  place errors  each comparator's level at its placed trim less its target times its own
           ladder step thr_i / (k - 4) (mV at the comparator inputs), as the logic bench and the
           lane print them (place_err_i_mv).

Taps in code units (floats) are turned into the taps' format (1024 a code) by tap_int (the
register's rounding, as the benches write them); the error slicers' targets (comparators 1 and
7) follow the LMS's pattern phase, which decides nothing: phase 0 unless given.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import flash2  # noqa: E402

PER_BANK = 7
INDICES = range(2 * PER_BANK)


def comparator(index):
    """(bank 0/1, k 1..7) of a trim index 0..13."""
    return index // PER_BANK, index % PER_BANK + 1


def tap_int(x):
    """A tap in code units as the register holds it: signed, 10 fractional bits."""
    return int(round(float(x) * flash2.CODE))


def curve(s, index):
    """The comparator's level (mV at its input, cal 0, ladder live) at each of the 32 codes; the
    comparator's trim is left at its last code (the caller sets the trims it wants after)."""
    s.set_cal(0)
    out = []
    for c in range(32):
        s.set_trim(index, c)
        out.append(s.level_mv(index))
    return out


def live_trim(levels_mv, idle_mv):
    """The live-ladder outcome: the code whose level lies nearest idle_mv (ties: lower code)."""
    best = 0
    for c in range(1, 32):
        if abs(levels_mv[c] - idle_mv) < abs(levels_mv[best] - idle_mv):
            best = c
    return best


def steps_mv(thr_mv):
    """Each comparator's own ladder step thr_i / (k - 4), mV (comparator 4: None)."""
    out = []
    for i in INDICES:
        _, k = comparator(i)
        out.append(None if k == 4 else thr_mv[i] / (k - 4))
    return out


def placement(zero, live, level, h1, h2, phase=0):
    """The 14 trims of the second mode (flash2.place; the spare at zero) and the views, from the
    offset and live-ladder trims and the taps in the taps' format."""
    tg = flash2.targets(level, h1, h2, phase)
    trims = []
    for i in INDICES:
        _, k = comparator(i)
        trims.append(zero[i] if k == 4 else flash2.place(k, zero[i], live[i], tg[k]))
    return trims, flash2.second_mode_views(level, h1, h2, phase)


def place_errors_mv(levels_mv, views, thr_mv):
    """{index: level less target x own step, mV} over the placed comparators (k != 4)."""
    st = steps_mv(thr_mv)
    out = {}
    for i in INDICES:
        _, k = comparator(i)
        if k != 4:
            out[i] = levels_mv[i] - views[k] / flash2.CODE * st[i]
    return out


def model_second_mode(s, h1, h2, level, phase=0):
    """The second mode on an open model with taps h1, h2 and data level (code units): a dict
    with zero, live, trims (placed), views, table, allowed (flash2.switch_allowed), levels_mv
    (at the placed trims, cal 0), thr_mv (each level at code 16 less its switching point there),
    place_err_mv ({index: mV}) and place_err_max_mv. The model's trims are left at the placed
    ones."""
    hi1, hi2, lvi = tap_int(h1), tap_int(h2), tap_int(level)
    zero = [s.best_trim(i) for i in INDICES]
    idle = s.idle_mv() * s.fact("th_gain")
    curves = [curve(s, i) for i in INDICES]
    live = [live_trim(c, idle) for c in curves]
    trims, views = placement(zero, live, lvi, hi1, hi2, phase)
    for i, c in enumerate(trims):
        s.set_trim(i, c)
    s.set_cal(0)
    s.set_idle(0)
    levels = [s.level_mv(i) for i in INDICES]
    # thr: the level less the switching point (cal conditions) at the same code
    thr = [curves[i][16] - s.switch_mv(i, 16) for i in INDICES]
    err = place_errors_mv(levels, views, thr)
    return {"zero": zero, "live": live, "trims": trims, "views": views,
            "table": flash2.dfe_table(views, hi1, hi2), "allowed":
            flash2.switch_allowed(lvi, hi1, hi2), "levels_mv": levels, "thr_mv": thr,
            "place_err_mv": err, "place_err_max_mv": max(abs(v) for v in err.values()),
            "taps_int": (lvi, hi1, hi2), "phase": phase}


def first_mode_table(h1, h2):
    """The first mode's table: the nearest-view rule on the first mode's views (= the floor rule
    K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8) of rtl/rafter_dfe.sv)."""
    return flash2.dfe_table(flash2.first_mode_views(), tap_int(h1), tap_int(h2))


def training_names(s, h1, h2, level, base, phase=0):
    """The names a training with the second mode asked for prints (tb/logic_bench.py train
    --flash2; the shared design's printed names), made here from the model's own answers
    (model_second_mode at the taps h1, h2 and level, code units) on top of base (a first-mode
    training's names: h1, h2, level, trim_i, ...). For the benches' own tests, which need a
    training output before the logic prints one: it is the placement the logic is held to
    (model/flash2.py), not a run of the logic."""
    m = model_second_mode(s, h1, h2, level, phase)
    lvi, hi1, hi2 = m["taps_int"]
    mode = 2 if m["allowed"] else 1
    views = m["views"] if mode == 2 else flash2.first_mode_views()
    trims = m["trims"] if mode == 2 else m["zero"]
    out = dict(base)
    out.update({"h1": hi1 / flash2.CODE, "h2": hi2 / flash2.CODE, "level": lvi / flash2.CODE,
                "mode": mode, "refused": int(not m["allowed"])})
    out.update({f"table_{s_}": k for s_, k in enumerate(flash2.dfe_table(views, hi1, hi2))})
    out.update({f"view_{k}": views[k] for k in range(1, 8)})
    out.update({f"trim_{i}": c for i, c in enumerate(trims)})
    out.update({f"zero_{i}": c for i, c in enumerate(m["zero"])})
    out.update({f"live_{i}": c for i, c in enumerate(m["live"])})
    err = m["place_err_mv"] if mode == 2 else {}
    out.update({f"place_err_{i}_mv": e for i, e in err.items()})
    out["place_err_max_mv"] = m["place_err_max_mv"] if mode == 2 else 0.0
    return out, m
