#!/usr/bin/env python3
"""The model's reach: its eye and error rate against the bench channel's loss, by the channel's
number of sections, at each corner (bench code, not product IP; `make reach-model`, not in CI).

    python3 bench/reach_model.py --corners tt ss ff --sections 0 2 5 10 15 20 25 30 35 40
                                 --out build/reach_model [--doc doc/reach.md --run-label L]

For each corner, the committed model tests/cases/model/rafter_rx_CORNER.ami (the fit of the CI
run; not refitted here) and, for each section count n:

  pad pulse  bench/channel.sp's line with n of its 20 channel_sec sections (bench/reach_frontend.py
             channel_file(): the same 500 ps lossless T line and 100 nF board capacitors; n = 20
             is the bench channel itself), driven by bench/tx.sp into the transistor front end as
             bench/fit_decks.py fit_pulse loads it: rx_term, ctle, rx_bias, rx_buf, the two
             track-and-holds with their clock chains on the ideal 6 GHz phases, the comparators as
             their input capacitance (fit_cap, run once a corner here). Two copies in one deck,
             one +1 symbol after PULSE_LEAD -1 symbols and all -1 symbols; the pulse is half the
             difference of their pad voltages from the +1 symbol's first edge centre, PULSE_UI UI
             at UI/32: fit_pulse's own rule (its PRBS7 copy, which only checks a fitted front end,
             is left out). Why the transistors and not the IBIS description: the committed models'
             own pulse files (tests/cases/model/channel_CORNER.txt) were made this way, so at
             20 sections this deck is the committed pulse's and the sweep differs from the model's
             own bench only in the channel; the IBIS input (ibis/rafter.ibs) is itself a fit of
             this input's impedance (its error is the ibis bench's zin_error_pct), and a pulse
             from it would need a network solver that the project does not have in Python, for
             about 10 CPU s a deck saved.
  loss       SDD21 of that line at 6 GHz (= the single-ended S21 of one side in a 50 ohm system,
             bench/channel.sp's header), by ngspice AC as bench/channel_check.py runs it
             (2 V EMF, 50 ohm source and load), one AC deck for all counts. Not n x 0.8 dB:
             bench/channel.sp says 16.0 dB for 20 sections of which about 0.4 dB is the DC
             resistance, the mismatch and the lumped approximation, so a section is not exactly
             0.8 dB and the T line and board capacitor add their own (small) part.
  model      the sample API (model/ami_run.py SampleModel, model/ami/rafter_sample.h) on the
             pulse: every comparator at rafter_best_trim (its switching point nearest 0), the
             taps h1, h2 of rafter_ls_taps over LS_WORDS words (the model's own least squares on
             its codes, seed 1), the model's own phase (rafter_phase_ps) and its eye
             (rafter_eye_mv); GetWave's eye (AMI_Init and AMI_GetWave, DFE off, over the lane's
             bits 64 to 319 of bench/rafter_bench.py tx_bits, model_eye) beside it.
  BER        model/stat_eye.py StatEye.from_model at those trims and taps, NOISE_IN = 1 mV rms at
             the ADC input and JITTER_UI = 0.02 UI rms (the specification's error-rate row, as
             bench/rafter_bench.py ber_estimate), log10 BER at the model's own phase (with the
             DFE's error propagation), and the bathtub's lowest over +-1 UI in steps of ts/2.
  reach      the largest loss at which log10 BER at the model's phase <= TARGET (-12): linear in
             log10 BER between the last count that meets it and the first that does not
             (reach_db()); a count whose BER was not computed ends the search there.

Both modes of the flash (model/flash2.py) at each count, at the model's phase, from the same
model, pulse, trims and least-squares taps (h1, h2 and the data level of rafter_ls_taps):

  first mode   the trims above (rafter_best_trim: the offset calibration's outcome), the DFE's
               floor rule K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8): the rows above;
  second mode  bench/flash2_model.py model_second_mode: the live-ladder outcome on each
               comparator's curve (the code whose level lies nearest the idle held value), every
               comparator but 4 placed by flash2.place at its target (the taps' format, the
               error slicers at phase 0), the table flash2.dfe_table of the second mode's views,
               the statistical eye at the placed levels with that table, the deciding
               comparator through therm2bin's bubble cleanup (model/stat_eye.py majority: the
               speculative slicers lie 2 |h1| apart, within the comparators' noise); a count at which
               flash2.switch_allowed refuses the taps is marked (the training would end in the
               first mode there), and the receiver as trained takes the first mode's figure;
  aligned DFE  the least-squares 2-tap DFE with its thresholds exactly where the second mode
               aims them (each deciding comparator's level = its target x its own ladder step
               thr_i / (k - 4), no placement error; the same table, noise, jitter and
               bubble cleanup): the
               reach the second mode is held to (the aim: within 1 dB of it).

Beside log10 BER, each mode's decision eye at the model's phase (model/stat_eye.py decision_eye:
noise and jitter off, each code's held value against the level of the comparator that decides
it from its true history, the lowest over sent 1s plus the lowest over sent 0s, mV at the
comparator inputs). The reaches of each (reach_db on log10 BER <= -12, eye_reach_db on the
decision eye >= 40 mV and >= 0 mV, EYE_TARGETS_MV) are tabulated for the first mode, the second
mode, the receiver as trained and the aligned DFE (mode_reach_lines), with the second mode's
distance from the aligned DFE's reach in dB.

A count whose deck or model fails is a row marked failed with its reason (and the run exits 1
after printing and writing everything); a model that does not open (eye <= 0) is a row like any
other, its BER what the statistical eye gives. The CPU time is ngspice's (each deck's child CPU)
plus this process's (the model's runs and the statistical eye).
"""
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit_decks  # noqa: E402
import frontend  # noqa: E402
import prbs  # noqa: E402
import reach_frontend  # noqa: E402
from ngrun import BenchError  # noqa: E402

UI = fit_decks.UI
TS = fit_decks.TS
CORNERS = ("tt", "ss", "ff")
SECTIONS = (0, 2, 5, 10, 15, 20, 25, 30, 35, 40)
NOISE_IN = 1e-3               # V rms at the ADC input (the specification's error-rate row)
JITTER_UI = 0.02              # UI rms, Gaussian
TARGET = -12.0                # log10 BER of the reach
LS_WORDS = 20000              # words of rafter_ls_taps (as tests/test_ber.py trains)
SEED = 1
LANE_FIRST, LANE_LAST = 64, 320   # the lane's compared bits (bench/rafter_bench.py)
F_LOSS = 6e9
DOC_HEAD = "## The model's reach (make reach-model)"
EYE_TARGETS_MV = (40.0, 0.0)     # the decision eye's reaches: the eye row's 40 mV, and open
MODES = (("mode1", "first mode"), ("mode2", "second mode"), ("trained", "as trained"),
         ("aligned", "aligned LS DFE"))


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
def loss_db(run, counts):
    """{n: insertion loss at 6 GHz, dB} of the n-section line: one ngspice AC deck, one copy a
    count, each side alone (SDD21 of the pair is S21 of one side), 2 V EMF behind 50 ohm into
    50 ohm, so that S21 = v(out)."""
    lines = ["* RAFTER reach: insertion loss at 6 GHz of the bench line with n sections "
             "(bench/reach_model.py)", f".include {os.path.join(HERE, 'channel.sp')}"]
    for n in counts:
        chf = reach_frontend.channel_file(run.path(f"loss_n{n}_channel.sp"), n)
        lines += [f".include {chf}", f"Vs{n} s{n} 0 dc 0 ac 2", f"Rs{n} s{n} a{n} 50",
                  f"Xl{n} a{n} b{n} 0 reach_line{n}", f"Rl{n} b{n} 0 50"]
    out = "loss.txt"
    lines += [".control", f"ac lin 1 {F_LOSS:g} {F_LOSS:g}",
              f"wrdata {out} " + " ".join(f"v(b{n})" for n in counts), ".endc", ".end", ""]
    if os.path.exists(run.path(out)):
        os.remove(run.path(out))
    run.run("loss", "\n".join(lines))
    f, vals = fit_decks.read_wrdata(run.path(out), len(counts))
    if len(f) != 1 or abs(f[0] - F_LOSS) > 1:
        raise BenchError(f"loss deck: frequencies {f}, expected {F_LOSS:g} alone")
    # + 0.0: no "-0.00" for the lossless line
    return {n: max(float(-20 * np.log10(abs(v[0]))), 0.0) + 0.0 for n, v in zip(counts, vals)}


def pulse_deck(ctx, run, n, c_comp):
    """The pad pulse of the n-section line into the transistor input (module docstring): the
    deck of fit_decks.pad_pulse with reach_channel<n> for the bench channel and without its
    PRBS7 copy. Returns (pulse array at TS, PULSE_UI UI; ngspice CPU s)."""
    lead, n_ui = fit_decks.PULSE_LEAD, fit_decks.PULSE_UI
    nb = lead + 1 + n_ui
    tag = f"pulse_n{n}"
    chf = reach_frontend.channel_file(run.path(f"{tag}_channel.sp"), n)
    runs = {"1": [0] * lead + [1] + [0] * n_ui, "0": [0] * nb}
    tstop = prbs.T0 + (nb + 1) * UI
    half = fit_decks.T_CK / 2
    te = fit_decks.T_EDGE
    lines = [f"* RAFTER reach: pad pulse of bench/channel.sp's line with {n} sections into the "
             f"transistor input, corner {ctx['corner']} (bench/reach_model.py; fit_pulse's deck)",
             *fit_decks.includes(ctx, bank=False, bench=True), f".include {chf}",
             "Vsup vsup 0 {vdd}",
             f"Vck0 ck0 0 PULSE(0 {{vdd}} 0 {te:.3e} {te:.3e} {half - te:.6e} "
             f"{fit_decks.T_CK:.6e})",
             f"Vck180 ck180 0 PULSE(0 {{vdd}} {half:.6e} {te:.3e} {te:.3e} {half - te:.6e} "
             f"{fit_decks.T_CK:.6e})"]
    saves = []
    for key, bits in runs.items():
        sfx = f"{key}"
        lines += fit_decks._tx_copy(run, f"_n{n}_{key}", bits)
        lines += [f"Xtx{sfx} txp{sfx} txn{sfx} 0 tx_driver_n{n}_{key}",
                  f"Xch{sfx} txp{sfx} txn{sfx} padp{sfx} padn{sfx} 0 reach_channel{n}",
                  f"Iref{sfx} 0 iref{sfx} dc 20u"]
        fe = frontend.frontend_lines(pads=(f"padp{sfx}", f"padn{sfx}"),
                                     ctle_out=(f"ctp{sfx}", f"ctn{sfx}"),
                                     buf_out=(f"bufp{sfx}", f"bufn{sfx}"), vbn=f"vbn{sfx}",
                                     iref=f"iref{sfx}", vdd="vsup")
        lines += fit_decks.suffixed(fe, sfx)
        lines += fit_decks.th_pair(ctx, (f"bufp{sfx}", f"bufn{sfx}"), sfx, f"cka{sfx}",
                                   f"ckb{sfx}", c_comp=c_comp, chains=("ck0", "ck180"))
        saves += [f"v(padp{sfx})", f"v(padn{sfx})"]
    lines += [f".save {' '.join(saves)}", fit_decks.GSHUNT, f".tran {fit_decks.STEP} {tstop:.6e}",
              ".control", "run", f"write {tag}.raw", ".endc", ".end", ""]
    run.run(tag, "\n".join(lines))
    w = fit_decks.read_tran(run.path(f"{tag}.raw"), tstop, saves)
    t = w["time"]
    t_sym = prbs.T0 + lead * UI
    grid = t_sym + np.arange(n_ui * 32) * TS
    pad = {k: np.interp(grid, t, w[f"v(padp{k})"] - w[f"v(padn{k})"]) for k in runs}
    return 0.5 * (pad["1"] - pad["0"]), run.cpu[tag]


# ---------------------------------------------------------------------------------------------
# the model on a pulse
# ---------------------------------------------------------------------------------------------
def model_figures(so, ami, pulse_path):
    """The model's eyes and error rate on a pulse file (module docstring): a dict."""
    import ami_run
    import rafter_bench
    import stat_eye
    import flash2_model
    s = ami_run.SampleModel(so, ami, pulse_path, SEED)
    try:
        trims = [s.best_trim(i) for i in range(14)]
        for i, c in enumerate(trims):
            s.set_trim(i, c)
        h1, h2, level = s.ls_taps(LS_WORDS)
        phase = s.phase_ps() * 1e-12
        eye_sample = s.eye_mv() * 1e-3
        eye = stat_eye.StatEye.from_model(s, trims, h1, h2, NOISE_IN, JITTER_UI)
        m2 = flash2_model.model_second_mode(s, h1, h2, level)
        eye2 = stat_eye.StatEye.from_model(s, m2["trims"], h1, h2, NOISE_IN, JITTER_UI,
                                           table=m2["table"], majority=True)
    finally:
        s.close()
    eye_al = stat_eye.StatEye(eye2.buf, eye2.ts, eye2.ui, eye2.g, aligned_levels(m2), eye2.latency,
                              h1, h2, eye2.noise_hold, eye2.noise_comp, NOISE_IN, JITTER_UI,
                              table=m2["table"], majority=True)
    v, floored = eye.log10_ber(phase)
    modes = {}
    for tag, e in (("mode1", eye), ("mode2", eye2), ("aligned", eye_al)):
        b, fl = e.log10_ber(phase)
        modes[tag] = {"log10_ber": b, "floored": fl, "eye": e.decision_eye(phase)[0]}
    modes["trained"] = dict(modes["mode2" if m2["allowed"] else "mode1"])
    phases = phase + np.arange(-64, 65) * eye.ts / 2
    tub = eye.bathtub(phases)
    i = int(np.argmin(tub))
    bits = rafter_bench.tx_bits()
    # the buffer output, no DFE (rx 0 where the model has GetWave's receiver switch)
    res = ami_run.run_getwave(so, ami, pulse_path, bits,
                              overrides=stat_eye.getwave_off_overrides(ami))
    gw_eye, gw_delay, _ = ami_run.model_eye(res, bits, LANE_FIRST, LANE_LAST)
    r = {"trims": trims, "h1": h1, "h2": h2, "level": level, "phase": phase,
         "eye_sample": eye_sample, "eye_getwave": gw_eye, "delay_getwave": gw_delay,
         "log10_ber": v, "floored": floored, "log10_ber_best": float(tub[i]),
         "phase_best": float(phases[i]), "sigma": eye.sigma, "allowed": bool(m2["allowed"]),
         "trims2": m2["trims"], "table2": m2["table"], "place_err_max_mv": m2["place_err_max_mv"]}
    for tag, x in modes.items():
        r[f"log10_ber_{tag}"] = x["log10_ber"]
        r[f"floored_{tag}"] = x["floored"]
        r[f"eye_{tag}"] = x["eye"]
    return r


def aligned_levels(m2):
    """The 14 levels (V) of the aligned least-squares DFE: each comparator but 4 at its second-mode
    target x its own ladder step thr_i / (k - 4) (no placement error), comparator 4 at its level
    as the second mode leaves it (the spare: at its offset calibration's trim)."""
    import flash2_model
    st = flash2_model.steps_mv(m2["thr_mv"])
    out = []
    for i in range(14):
        _, k = flash2_model.comparator(i)
        out.append(1e-3 * (m2["levels_mv"][i] if k == 4
                           else m2["views"][k] / flash2_model.flash2.CODE * st[i]))
    return out


# ---------------------------------------------------------------------------------------------
# the reach and the table (no ngspice)
# ---------------------------------------------------------------------------------------------
def _interp(r0, r1, target, key):
    b0, b1 = r0[key], r1[key]
    return float(r0["loss"] + (target - b0) / (b1 - b0) * (r1["loss"] - r0["loss"]))


def _meets(r, target, key):
    b = r.get(key)
    return b is not None and math.isfinite(b) and b <= target


def _known(r, key):
    b = r.get(key)
    return b is not None and math.isfinite(b)


def reach_db(rows, target=TARGET, key="log10_ber"):
    """The reach over rows [{loss, key: log10 BER, or None for a failed count}]: the largest
    loss at which log10 BER <= target, linear in log10 BER between the longest count that meets
    it and the next longer count. Returns (reach dB or None, how): 'between' (interpolated),
    'beyond' (the longest count meets it: the reach is at least that loss), 'none' (no count
    meets it), 'failed' (the next longer count has no BER: the reach is at least the returned
    loss)."""
    rs = sorted(rows, key=lambda r: r["loss"])
    ok = [i for i, r in enumerate(rs) if _meets(r, target, key)]
    if not ok:
        return None, "none"
    i = ok[-1]
    if i == len(rs) - 1:
        return rs[i]["loss"], "beyond"
    if not _known(rs[i + 1], key):
        return rs[i]["loss"], "failed"
    return _interp(rs[i], rs[i + 1], target, key), "between"


def shortest_db(rows, target=TARGET, key="log10_ber"):
    """The other end of the range: the smallest loss at which log10 BER <= target, interpolated
    as reach_db between the shortest count that meets it and the next shorter one; (dB or None,
    how) with how 'between', 'from_shortest' (the shortest count meets it), 'none', 'failed'.
    A count inside the range that misses the target is reported by gaps()."""
    rs = sorted(rows, key=lambda r: r["loss"])
    ok = [i for i, r in enumerate(rs) if _meets(r, target, key)]
    if not ok:
        return None, "none"
    j = ok[0]
    if j == 0:
        return rs[0]["loss"], "from_shortest"
    if not _known(rs[j - 1], key):
        return rs[j]["loss"], "failed"
    return _interp(rs[j - 1], rs[j], target, key), "between"


def gaps(rows, target=TARGET, key="log10_ber"):
    """Losses of the counts between the shortest and the longest that meet the target which do
    not meet it (or failed)."""
    rs = sorted(rows, key=lambda r: r["loss"])
    ok = [i for i, r in enumerate(rs) if _meets(r, target, key)]
    if not ok:
        return []
    return [r["loss"] for r in rs[ok[0]:ok[-1] + 1] if not _meets(r, target, key)]


def eye_reach_db(rows, target_mv, key):
    """The reach by a decision eye: the largest loss at which rows' key (V) >= target_mv, linear
    in the eye between the counts (reach_db on the eye's negative)."""
    neg = [{"loss": r["loss"], "e": (None if r.get(key) is None else -1e3 * r[key])}
           for r in rows]
    return reach_db(neg, -target_mv, "e")


def mode_rows(rows, corner, tag, key):
    """[{loss, b}] of one corner and mode for reach_db: key 'log10_ber' or 'eye' (V)."""
    return [{"loss": r["loss"], "b": None if r.get("error") else r.get(f"{key}_{tag}")}
            for r in rows if r["corner"] == corner]


def mode_reach(rows, corner, tag):
    """(BER reach, {eye target mV: eye reach}) of one corner and mode, each (dB or None, how)."""
    ber = reach_db(mode_rows(rows, corner, tag, "log10_ber"), TARGET, "b")
    eyes = {mv: eye_reach_db([{"loss": x["loss"], "eye": x["b"]} for x in
                              mode_rows(rows, corner, tag, "eye")], mv, "eye")
            for mv in EYE_TARGETS_MV}
    return ber, eyes


def mode_table_lines(rows):
    """Markdown lines: each count's second mode against the first and the aligned DFE."""
    out = ["| corner | sections | loss, dB | second mode allowed | second mode's trims | table "
           "K(00 01 10 11) | placement error, mV (largest) | log10 BER: first / second / "
           "aligned | decision eye, mV: first / second / aligned |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        head = f"| {r['corner']} | {r['n']} | {r['loss']:.2f} |"
        if r.get("error"):
            out.append(head + " - | - | - | - | - | - |")
            continue
        bers = " / ".join(_ber(r[f"log10_ber_{t}"], r[f"floored_{t}"])
                          for t in ("mode1", "mode2", "aligned"))
        eyes = " / ".join(f"{1e3 * r[f'eye_{t}']:.1f}" for t in ("mode1", "mode2", "aligned"))
        out.append(head + f" {'yes' if r['allowed'] else 'no (refused)'} | "
                   f"{' '.join(str(c) for c in r['trims2'])} | "
                   f"{' '.join(str(k) for k in r['table2'])} | {r['place_err_max_mv']:.2f} | "
                   f"{bers} | {eyes} |")
    return out


def mode_reach_lines(rows, corners):
    """Markdown lines: for each corner and mode (MODES), the reach by log10 BER <= TARGET and
    by the decision eye >= each of EYE_TARGETS_MV, and the second mode's shortfall against the
    aligned DFE's reach (dB; negative: the second mode reaches further)."""
    out = [f"| corner | mode | reach, log10 BER <= {TARGET:g} | "
           + " | ".join(f"reach, decision eye >= {mv:g} mV" for mv in EYE_TARGETS_MV)
           + " | second mode's BER reach less the aligned DFE's, dB |",
           "|---|---|---|" + "---|" * len(EYE_TARGETS_MV) + "---|"]
    for c in corners:
        got = {tag: mode_reach(rows, c, tag) for tag, _ in MODES}
        (b2, h2), (ba, ha) = got["mode2"][0], got["aligned"][0]
        gap = (f"{b2 - ba:+.2f}" if b2 is not None and ba is not None and h2 == "between"
               and ha == "between" else "-")
        for tag, name in MODES:
            ber, eyes = got[tag]
            out.append(f"| {c} | {name} | {reach_text(*ber)} | "
                       + " | ".join(reach_text(*eyes[mv]) for mv in EYE_TARGETS_MV)
                       + f" | {gap if tag == 'mode2' else ''} |")
    return out


def reach_text(value, how):
    if how == "between":
        return f"{value:.2f} dB"
    if how == "beyond":
        return f"at least {value:.2f} dB (the longest count meets it)"
    if how == "none":
        return "none (no count meets it)"
    return f"at least {value:.2f} dB (the next longer count failed)"


def shortest_text(value, how):
    if how == "between":
        return f"{value:.2f} dB"
    if how == "from_shortest":
        return f"{value:.2f} dB or less (the shortest count meets it)"
    if how == "none":
        return "-"
    return f"{value:.2f} dB or less (the next shorter count failed)"


def _ber(v, floored):
    if v is None:
        return "-"
    return f"<= {v:.0f} (floor)" if floored else f"{v:.2f}"


def table_lines(rows):
    """Markdown lines of the table: one row a corner and count, failed rows with their reason."""
    out = ["| corner | sections | loss at 6 GHz, dB | pulse peak, mV | eye, mV: sample API / "
           "GetWave | taps h1, h2 (codes) | phase, ps | log10 BER at the phase | lowest log10 "
           "BER (phase, ps) | CPU s: ngspice / model |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        head = f"| {r['corner']} | {r['n']} | {r['loss']:.2f} |"
        if r.get("error"):
            out.append(head + f" {fmt(r.get('peak'), 1e3, '.0f')} | FAILED: {r['error']} "
                       f"| - | - | - | - | {fmt(r.get('cpu_ng'), 1, '.1f')} / "
                       f"{fmt(r.get('cpu_py'), 1, '.1f')} |")
            continue
        out.append(head + f" {1e3 * r['peak']:.0f} | {1e3 * r['eye_sample']:.1f} / "
                   f"{1e3 * r['eye_getwave']:.1f} | {r['h1']:.3f}, {r['h2']:.3f} | "
                   f"{1e12 * r['phase']:.1f} | {_ber(r['log10_ber'], r['floored'])} | "
                   f"{_ber(r['log10_ber_best'], r['log10_ber_best'] <= -300)} "
                   f"({1e12 * r['phase_best']:.1f}) | {r['cpu_ng']:.1f} / {r['cpu_py']:.1f} |")
    return out


def fmt(v, scale, spec):
    return "-" if v is None else format(v * scale, spec)


def reach_lines(rows, corners, target=TARGET):
    """Markdown lines: for each corner, the reach (reach_db) and the range's short end
    (shortest_db), at the model's phase and at the bathtub's lowest, and any count inside the
    range that misses the target (gaps)."""
    out = [f"| corner | BER at | reach: largest loss at 6 GHz with log10 BER <= {target:g} | "
           f"smallest such loss | counts inside that miss it (loss, dB) |", "|---|---|---|---|---|"]
    for c in corners:
        rs = [r for r in rows if r["corner"] == c]
        for key, what in (("log10_ber", "the model's phase"), ("log10_ber_best", "the bathtub's lowest")):
            rr = [{"loss": r["loss"], "b": None if r.get("error") else r[key]} for r in rs]
            g = gaps(rr, target, "b")
            out.append(f"| {c} | {what} | {reach_text(*reach_db(rr, target, 'b'))} | "
                       f"{shortest_text(*shortest_db(rr, target, 'b'))} | "
                       f"{', '.join(f'{x:.2f}' for x in g) if g else 'none'} |")
    return out


def replace_section(text, section):
    """doc text with its DOC_HEAD section (to the next '## ' heading or the end) replaced by
    section, or section appended at the end if there is none."""
    i = text.find(DOC_HEAD)
    if i < 0:
        return text.rstrip("\n") + "\n\n" + section.rstrip("\n") + "\n"
    j = text.find("\n## ", i + len(DOC_HEAD))
    rest = "" if j < 0 else text[j:]
    return text[:i] + section.rstrip("\n") + "\n" + rest


# ---------------------------------------------------------------------------------------------
# the run
# ---------------------------------------------------------------------------------------------
def corner_rows(corner, sections, out, so, jobs, log):
    """The rows of one corner (dicts; a failed count has 'error')."""
    cdir = os.path.join(out, corner)
    os.makedirs(cdir, exist_ok=True)
    run = fit_decks.Runner(cdir)
    header = reach_frontend.ngrun_header(corner, os.path.join(cdir, "header.spice"))
    netlist = reach_frontend.write_netlist(os.path.join(cdir, "cells.spice"))
    ctx = fit_decks.deck_context(header, netlist, corner)
    ami = os.path.join(ROOT, "tests", "cases", "model", f"rafter_rx_{corner}.ami")
    losses = loss_db(run, sections)
    c_comp = reach_frontend.capacitance(ctx, run)
    log(f"{corner}: comparators' input {c_comp * 1e15:.3f} fF a side (fit_cap, "
        f"{run.cpu['fit_cap']:.1f} CPU s); loss deck {run.cpu['loss']:.1f} CPU s")
    import ami_run

    def one(n):
        r = {"corner": corner, "n": n, "loss": losses[n]}
        try:
            pulse, cpu = pulse_deck(ctx, run, n, c_comp)
            r["cpu_ng"], r["peak"] = cpu, float(np.max(pulse))
            pp = ami_run.write_pulse(
                os.path.join(cdir, f"pulse_n{n}.txt"), TS, UI, pulse,
                [f"pad pulse of bench/channel.sp's line with {n} sections into the transistor "
                 f"input at corner {corner} (bench/reach_model.py pulse_deck; not committed)"])
        except (BenchError, OSError, ValueError) as e:
            r["error"] = f"pulse deck: {e}"
            r["cpu_ng"] = run.cpu.get(f"pulse_n{n}")
            return r
        return r, pp

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        got = list(pool.map(one, sections))
    rows = []
    for g in got:
        if isinstance(g, dict):
            rows.append(g)
            log(f"{corner} n = {g['n']}: FAILED {g['error']}")
            continue
        r, pp = g
        c0 = time.process_time()
        try:
            r.update(model_figures(so, ami, pp))
        except (RuntimeError, OSError, ValueError) as e:
            r["error"] = f"model: {e}"
        r["cpu_py"] = time.process_time() - c0
        rows.append(r)
        if r.get("error"):
            log(f"{corner} n = {r['n']}: FAILED {r['error']}")
        else:
            log(f"{corner} n = {r['n']}: loss {r['loss']:.2f} dB, eye {1e3 * r['eye_sample']:.1f}"
                f" / {1e3 * r['eye_getwave']:.1f} mV, log10 BER {r['log10_ber']:.2f} "
                f"(lowest {r['log10_ber_best']:.2f}); second mode "
                f"{'allowed' if r['allowed'] else 'refused'}, log10 BER first / second / "
                f"aligned {r['log10_ber_mode1']:.2f} / {r['log10_ber_mode2']:.2f} / "
                f"{r['log10_ber_aligned']:.2f}, decision eye {1e3 * r['eye_mode1']:.1f} / "
                f"{1e3 * r['eye_mode2']:.1f} / {1e3 * r['eye_aligned']:.1f} mV; CPU "
                f"{r['cpu_ng']:.1f} + {r['cpu_py']:.1f} s")
    extra = {k: v for k, v in run.cpu.items() if not k.startswith("pulse_n")}
    return rows, ami, c_comp, extra


def commit_label():
    try:
        h = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return h + (" with uncommitted changes" if dirty else "")


def section_text(label, argv, rows, corners, c_comps, extra_cpu, wall, cpu_total, ok):
    lines = [DOC_HEAD, "",
             f"Made by the {label} (`{argv}`). The model at each corner is the committed "
             "tests/cases/model/rafter_rx_CORNER.ami as it was in that commit; the pad pulse of "
             "each count is bench/channel.sp's line with that many of its sections driven by "
             "bench/tx.sp into the transistor input as fit_pulse loads it (bench/reach_model.py's "
             "docstring: why the transistors and not the IBIS description); the loss is that "
             "line's ngspice AC at 6 GHz in a 50 ohm system. Trims at rafter_best_trim, taps from "
             f"rafter_ls_taps over {LS_WORDS} words, {NOISE_IN * 1e3:g} mV rms at the ADC input, "
             f"{JITTER_UI:g} UI rms jitter (model/stat_eye.py, with the DFE's error propagation); "
             "the eye of the sample API (rafter_eye_mv) and of GetWave (DFE off, the lane's bits "
             "64 to 319). A log10 BER at the floor is below -300.", "",
             *table_lines(rows), "", *reach_lines(rows, corners), "",
             "### Both modes of the flash", "",
             "The same counts in the flash's second mode (model/flash2.py; bench/reach_model.py's "
             "docstring): the live-ladder trims from each comparator's curve, every comparator "
             "but the spare placed by flash2.place at the target of the least-squares taps and "
             "level, the DFE's table of the second mode's views; beside it the first mode (the "
             "rows above) and the least-squares 2-tap DFE with its thresholds aligned exactly "
             "on the targets (no placement error). All at the model's phase, with the same "
             "noise and jitter; the decision eye is noise-free (model/stat_eye.py "
             "decision_eye). 'as trained' is the second mode where flash2.switch_allowed takes "
             "the taps and the first mode where it refuses them.", "",
             *mode_table_lines(rows), "", *mode_reach_lines(rows, corners), "",
             "Comparators' input capacitance (fit_cap, one deck a corner): "
             + ", ".join(f"{c} {v * 1e15:.3f} fF a side" for c, v in c_comps.items())
             + "; the other decks' ngspice CPU s: "
             + "; ".join(f"{c}: " + ", ".join(f"{k} {v:.1f}" for k, v in e.items())
                         for c, e in extra_cpu.items()) + ".",
             f"CPU time of the whole run: {cpu_total:.1f} s (ngspice and this process), "
             f"{wall:.0f} s wall.",
             f"Failed counts: {sum(1 for r in rows if r.get('error'))}"
             + ("." if ok else " (listed in the table; the run exited 1)."), ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's eye and error rate against the bench "
                                             "channel's loss, by its number of sections")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--sections", type=int, nargs="+", default=list(SECTIONS))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "reach_model"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    ap.add_argument("--doc", help="write the table into this file's section "
                                  f"'{DOC_HEAD[3:]}' (e.g. doc/reach.md)")
    ap.add_argument("--run-label", help="the run's name in the doc (default: 'run of <commit> "
                                        "at <corners>')")
    a = ap.parse_args(argv)
    import ami_run
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    fit_decks.set_jobs(a.jobs)
    sections = sorted(set(a.sections))
    t0, c0 = time.time(), time.process_time()

    def log(s):
        print(s, flush=True)

    rows, c_comps, extra, amis = [], {}, {}, {}
    try:
        so = ami_run.build(os.path.join(out, "lib"))
    except RuntimeError as e:
        print(f"reach-model failed: {e}", file=sys.stderr)
        return 1
    ok = True
    for corner in a.corners:
        try:
            rs, ami, cc, ex = corner_rows(corner, sections, out, so, a.jobs, log)
        except (BenchError, RuntimeError, OSError, ValueError) as e:
            log(f"{corner}: FAILED before its counts: {e}")
            ok = False
            rows += [{"corner": corner, "n": n, "loss": float("nan"), "error": f"corner: {e}"}
                     for n in sections]
            continue
        rows += rs
        c_comps[corner], extra[corner], amis[corner] = cc, ex, ami
    ok = ok and not any(r.get("error") for r in rows)
    ng = sum((r.get("cpu_ng") or 0.0) for r in rows) + sum(sum(e.values()) for e in extra.values())
    cpu_total = ng + time.process_time() - c0
    wall = time.time() - t0
    label = a.run_label or f"run of {commit_label()} at {'/'.join(a.corners)}"
    cmd = ("bench/reach_model.py --corners " + " ".join(a.corners) + " --sections "
           + " ".join(str(n) for n in sections) + f" --jobs {a.jobs}")
    text = section_text(label, cmd, rows, a.corners, c_comps, extra, wall, cpu_total, ok)
    print(text)
    with open(os.path.join(out, "reach_model.md"), "w") as f:
        f.write(text)
    if a.doc:
        with open(a.doc) as f:
            doc = f.read()
        with open(a.doc, "w") as f:
            f.write(replace_section(doc, text))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
