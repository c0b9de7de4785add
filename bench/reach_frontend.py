#!/usr/bin/env python3
"""The model's eye against the transistors' at channels shorter than the bench's (bench code,
not product IP).

    figs, prov = short_channel(ctx, ami, so, wdir)      the blocks bench's check (CI): one
                                                         length, SHORT_SECTIONS sections
    python3 bench/reach_frontend.py --corner tt --out build/reach [--ami A] [--sections 0 5 ..]
                                                         the table over lengths (make
                                                         reach-frontend; not in CI)

The channel is bench/channel.sp's line with fewer of its RLGC sections: the same lossless T
line (500 ps of bulk delay, which does not change the eye), n x channel_sec (each 0.8 dB of the
bench line's 16 dB at 6 GHz), the same 100 nF board capacitor; n = 20 is the bench channel
itself. channel_file() writes that line as `.subckt reach_channel<n>` into the run folder,
from channel_sec of bench/channel.sp (included), so the sections are the bench channel's own.

The transistors (one ngspice deck a length, front end only): bench/tx.sp with PRBS7 from
bench/prbs.py (NBITS bits), the channel, rx_term, ctle, rx_bias, rx_buf and the lane's two
track-and-holds with their clock chains on the ideal 6 GHz phases, the comparators as their
input capacitance (fit_cap of bench/fit_decks.py, run again here), all as fit_decks' fit_pulse
connects them. No flash banks, no logic: the eye is read at the buffer output (the lane's
eye_mv place), over bits FIRST to NBITS - TAIL (one whole PRBS7 period), at the best delay.

The model on the same channel and bits: its input is the channel's pulse at the pads, which
depends on the receiver's input (termination, pad, ctle gates): it is taken from the same
transient, by least squares of the pad wave on the sent symbols (pad(t) = sum_n d_n p(t - n UI),
the channel and the receiver's input being linear; the residual is printed), written as a
pulse file (model/ami/rafter_sample.h) and run through AMI_Init and AMI_GetWave
(model/ami_run.py run_getwave; DFE off), its eye over the same bits (model_eye). A model whose
.ami has the ctle's large-signal parameters (the bank, ctle_bank and ctle_env_*, or the curve,
ctle_x and ctle_y) is run twice: as it is, and with them taken out (the linear ctle, the model
before them).
"""
import argparse
import os
import re
import sys
import time
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit_decks  # noqa: E402
import frontend  # noqa: E402
import prbs  # noqa: E402
from ngrun import BenchError  # noqa: E402

UI = fit_decks.UI
TS = fit_decks.TS
BENCH_SECTIONS = 20            # bench/channel.sp's channel_line
SHORT_SECTIONS = 2             # the blocks bench's short channel: 1.6 dB of sections at 6 GHz
TABLE_SECTIONS = (0, 2, 5, 10, 20)
FIRST = 24                     # bits before the eye: the channel and front end settle (2 ns)
TAIL = 12                      # bits after it: the delays searched (to 12 UI, past the 0.5 ns
                               # T line and the front end) stay inside the run
NBITS = FIRST + 127 + TAIL     # one whole PRBS7 period in the eye
PULSE_UI = 48                  # the pad pulse's length (as fit_decks.PULSE_UI)
DELAYS = np.arange(0, TAIL * UI, 0.5e-12)
CHANNEL_HARD_SP = os.path.join(HERE, "channel_hard.sp")
HARD_CHANNEL = "channel_stub"  # bench/channel_hard.sp: the blocks bench's harder channel (why:
                               # that file's comment)
SDD21_F = (1e9, 3.5e9, 6e9)    # the frequencies of sdd21_db (ac lin 3: both ends and the middle)
LARGE = ("ctle_x", "ctle_y", "ctle_bank", "ctle_env_x", "ctle_env_lp", "ctle_env_release")
BANK = ("ctle_bank", "ctle_env_x", "ctle_env_lp", "ctle_env_release")


def channel_file(path, n):
    """bench/channel.sp's channel with n sections (module docstring) as `.subckt
    reach_channel<n> tp tn rp rn vss`; the deck includes bench/channel.sp for channel_sec."""
    if not 0 <= int(n) <= 60:
        raise BenchError(f"channel of {n} sections: out of 0..60")
    n = int(n)
    lines = [f"* bench/channel.sp's line with {n} of its channel_sec sections "
             f"(bench/reach_frontend.py; generated into the run folder, not committed)",
             f".subckt reach_line{n} a b vss",
             "T1 a vss x0 vss z0=50 td=500p rel=10"]
    lines += [f"X{k} x{k - 1} x{k} vss channel_sec" for k in range(1, n + 1)]
    lines += [f"Cac x{n} b 100n", f".ends reach_line{n}",
              f".subckt reach_channel{n} tp tn rp rn vss",
              f"Xp tp rp vss reach_line{n}", f"Xn tn rn vss reach_line{n}",
              f".ends reach_channel{n}", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))
    return path


def frontend_deck(ctx, run, tag, head, tx_sfx, channel, c_comp, bits, saves, tstop):
    """The part that transistor_run's and static_run's decks share, after their own head
    (title, includes, supply and the clock chains' inputs): the transmitter with its pattern
    file (fit_decks._tx_copy, suffix tx_sfx), the channel .subckt channel from the pads' far
    side, the bench reference current, the front end and the two th with their clock chains
    from ck0 and ck180, the comparators as c_comp a side; saves (the node voltages read back),
    the transient to tstop, the run. Returns read_tran's waves of saves."""
    lines = list(head) + fit_decks._tx_copy(run, tx_sfx, bits)
    lines += [f"Xtx txp txn 0 tx_driver{tx_sfx}", f"Xch txp txn padp padn 0 {channel}",
              "Iref 0 iref dc 20u", *frontend.frontend_lines(vdd="vsup"),
              *fit_decks.th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp,
                                 chains=("ck0", "ck180")),
              ".save " + " ".join(saves), fit_decks.GSHUNT,
              f".tran {fit_decks.STEP} {tstop:.6e}",
              ".control", "run", f"write {tag}.raw", ".endc", ".end", ""]
    run.run(tag, "\n".join(lines))
    return fit_decks.read_tran(run.path(f"{tag}.raw"), tstop, saves)


def transistor_run(ctx, run, n, c_comp, bits):
    """One deck: transmitter, channel of n sections, front end and the two th with their clock
    chains (as fit_decks.pad_pulse's copies). Returns {t, pad, ctle, buf, cpu}: the
    differential waves on the simulator's time points, t = 0 at the centre of bit 0's first
    edge, and the deck's CPU seconds."""
    tag = f"reach_n{n}"
    chf = channel_file(run.path(f"{tag}_channel.sp"), n)
    tstop = prbs.T0 + (len(bits) + 1) * UI
    half = fit_decks.T_CK / 2
    te = fit_decks.T_EDGE
    lines = [f"* RAFTER reach: transmitter, bench channel with {n} sections, front end, corner "
             f"{ctx['corner']} (bench/reach_frontend.py)",
             *fit_decks.includes(ctx, bank=False, bench=True), f".include {chf}",
             "Vsup vsup 0 {vdd}",
             f"Vck0 ck0 0 PULSE(0 {{vdd}} 0 {te:.3e} {te:.3e} {half - te:.6e} "
             f"{fit_decks.T_CK:.6e})",
             f"Vck180 ck180 0 PULSE(0 {{vdd}} {half:.6e} {te:.3e} {te:.3e} "
             f"{half - te:.6e} {fit_decks.T_CK:.6e})"]
    names = ["v(padp)", "v(padn)", "v(ctp)", "v(ctn)", "v(bufp)", "v(bufn)"]
    w = frontend_deck(ctx, run, tag, lines, f"_n{n}", f"reach_channel{n}", c_comp, bits,
                      names, tstop)
    return {"t": w["time"] - prbs.T0, "pad": w["v(padp)"] - w["v(padn)"],
            "ctle": w["v(ctp)"] - w["v(ctn)"], "buf": w["v(bufp)"] - w["v(bufn)"],
            "cpu": run.cpu[tag]}


def static_run(ctx, run, tag, subckt, c_comp, bits, chf=None):
    """One deck of the transmitter, a channel (.subckt subckt tp tn rp rn vss of bench/channel.sp
    or bench/channel_hard.sp, or of the file chf) and the front end with the two th and their
    clock chains as in transistor_run, but with the chains' inputs held: th a tracks all the
    time (its chain's input at vdd), th b holds (at 0). Returns {t, pad, buf, held, cpu}: the
    differential pad, buffer output and th a's output node (tracking), t = 0 at the centre of
    bit 0's first edge, and the deck's CPU seconds.

    Why: a track-and-hold holds at its clock's fall, and the other one starts tracking about 6
    ps later (the th clocks' 50 % points; the clocks do not overlap), connecting its hold
    capacitor, still at the value of the bit before, to the buffer output: the buffer output of
    a clocked deck carries that glitch (up to 0.35 of the step between the two bits, 13 ps after
    the hold, at tt, measured at ca69b80) at the deck's one clock phase. A receiver holding
    at another phase has the glitch elsewhere, after its own hold, so the clocked deck's eye
    over delays is not the eye over sampling phases: at the bench channel at tt it was 17 ps
    open, cut by the glitch, where the eye of the held values over ten clock phases a tenth of a
    UI apart (ten clocked decks) was 63.0 ps open. With th a tracking throughout, the eye of its
    node over delays is that eye over sampling phases: 63.0 and 59.0 ps edge to edge at the
    bench and the stub channel at tt, against 63.0 and 59.5 ps from the ten phases, and within
    0.3 ps of them at ss and ff (measured at ca69b80; doc/reach.md, the eye width over
    sampling phases). The load on the buffer is
    that of fit_ac (one th tracking, one holding), on which buf_ir is fitted.

    The unconnected PULSE source keeps the clock's breakpoints in the run: without it (the th
    clocks held by DC sources, or the chains' inputs, and nothing else periodic) the transient
    stopped with "Timestep too small" at 1.08 ns at every try (also with a 2 ps maximum step
    and with th b's held nodes tied to vdd/2 through 100 kohm; measured at ca69b80)."""
    if chf is None:
        chf = CHANNEL_HARD_SP
    tstop = prbs.T0 + (len(bits) + 1) * UI
    half = fit_decks.T_CK / 2
    te = fit_decks.T_EDGE
    lines = [f"* RAFTER reach: transmitter, {subckt}, front end with th a tracking and th b "
             f"holding, corner {ctx['corner']} (bench/reach_frontend.py static_run)",
             *fit_decks.includes(ctx, bank=False, bench=True), f".include {chf}",
             "Vsup vsup 0 {vdd}",
             "* the chains' inputs held: th a tracks, th b holds",
             "Vck0 ck0 0 {vdd}", "Vck180 ck180 0 0",
             "* unconnected: keeps the clock's breakpoints (static_run's docstring)",
             f"Vkeep keep 0 PULSE(0 {{vdd}} 0 {te:.3e} {te:.3e} {half - te:.6e} "
             f"{fit_decks.T_CK:.6e})", "Rkeep keep 0 1k"]
    names = ["v(padp)", "v(padn)", "v(bufp)", "v(bufn)", "v(tha_p)", "v(tha_n)"]
    w = frontend_deck(ctx, run, tag, lines, f"_{tag}", subckt, c_comp, bits, names, tstop)
    return {"t": w["time"] - prbs.T0, "pad": w["v(padp)"] - w["v(padn)"],
            "buf": w["v(bufp)"] - w["v(bufn)"], "held": w["v(tha_p)"] - w["v(tha_n)"],
            "cpu": run.cpu[tag]}


def sdd21_db(run, subckt, tag, freqs=SDD21_F):
    """|SDD21| in dB of a channel .subckt (bench/channel.sp or bench/channel_hard.sp) at
    freqs (three, evenly spaced: ac lin 3), ngspice AC between 50 ohm per side source and load,
    a differential EMF of 2 V (so SDD21 = Vd(rp, rn), as bench/channel_check.py)."""
    f0, f1 = float(freqs[0]), float(freqs[-1])
    if len(freqs) != 3 or abs(freqs[1] - (f0 + f1) / 2) > 1e-6 * f1:
        raise BenchError("sdd21_db takes three evenly spaced frequencies")
    out = run.path(f"{tag}.dat")
    deck = "\n".join([
        f"* RAFTER reach: SDD21 of {subckt} (bench/reach_frontend.py sdd21_db)",
        f".include {os.path.join(HERE, 'channel.sp')}", f".include {CHANNEL_HARD_SP}",
        "Vp sp 0 dc 0 ac 1", "Vn sn 0 dc 0 ac -1", "Rsp sp tp 50", "Rsn sn tn 50",
        f"Xch tp tn rp rn 0 {subckt}", "Rlp rp 0 50", "Rln rn 0 50",
        ".control", f"ac lin 3 {f0:g} {f1:g}", "let s21 = v(rp) - v(rn)",
        f"wrdata {out} s21", ".endc", ".end", ""])
    run.run(tag, deck)
    f, (h,) = fit_decks.read_wrdata(out, 1)
    if len(f) != 3:
        raise BenchError(f"{out}: {len(f)} frequencies, not 3")
    return [float(20 * np.log10(abs(v))) for v in h]


def pad_pulse_ls(t, pad, bits, n_ui=PULSE_UI):
    """The pad pulse p (PULSE_UI UI at TS, sample 0 at bit 0's first edge centre) with
    pad(t) = sum_n d_n p(t - n UI), d_n = 2 bits[n] - 1, by least squares over the run (each of
    the 32 phases of the UI its own triangular Toeplitz system). Returns (p, rms residual)."""
    nb = len(bits)
    grid = np.arange(32 * nb) * TS
    v = np.interp(grid, t, pad)
    d = 2.0 * np.asarray(bits, float) - 1.0
    m = np.arange(n_ui)
    A = np.zeros((nb, n_ui))
    for i in range(nb):
        k = i - m
        ok = k >= 0
        A[i, ok] = d[k[ok]]
    p = np.zeros(32 * n_ui)
    res = []
    for r in range(32):
        y = v[r::32][:nb]
        x, *_ = np.linalg.lstsq(A, y, rcond=None)
        p[r::32] = x
        res.append(y - A @ x)
    return p, float(np.sqrt(np.mean(np.concatenate(res) ** 2)))


def strip_curve(ami_text):
    """The .ami text without the ctle's large-signal parameters (the model before them): each
    leaf set to its absent value, an array to the empty string and a time constant to 0 (the
    model's rule, model/ami/rafter_params.def), each leaf at most once."""
    out = ami_text
    for name in LARGE:
        arr = rf'(?m)^(\s*\({name} \(Usage In\) \(Type String\) \(Value )"[^"]*"'
        num = rf'(?m)^(\s*\({name} \(Usage In\) \(Type Float\) \((?:Value|Range) )([^\s)]+)'
        out, k = re.subn(arr, lambda m: m.group(1) + '""', out)
        if k == 0:
            out, k = re.subn(num, lambda m: m.group(1) + "0", out)
        if k > 1:
            raise BenchError(f"the .ami has {k} leaves {name}, not one")
    return out


def has_curve(ami_text):
    """Whether the .ami has large-signal parameters of the ctle (the bank or the curve): a leaf
    of ctle_bank or ctle_x with numbers in it (an empty string is an absent parameter)."""
    return any(re.search(rf'(?m)^\s*\({name} \(Usage In\) \(Type String\) \(Value "\s*[-+0-9.]', ami_text)
               for name in ("ctle_bank", "ctle_x"))


def open_width(eyes, step=DELAYS[1] - DELAYS[0]):
    """The eye's width in time: the run of delays (DELAYS' step apart) around the best one
    over which the eye height stays above 0, s."""
    eyes = np.asarray(eyes)
    k = int(np.argmax(eyes))
    if eyes[k] <= 0:
        return 0.0
    a = k
    while a > 0 and eyes[a - 1] > 0:
        a -= 1
    b = k
    while b + 1 < len(eyes) and eyes[b + 1] > 0:
        b += 1
    return float((b - a + 1) * step)


def model_eyes(so, ami, pulse_path, bits, wdir, tag):
    """{label: (eye V, delay s, CPU s, width s)} of the model on the pulse: 'curve' (the .ami as it is,
    if it has the ctle's large-signal parameters: the bank, or the curve) and 'linear' (without
    them)."""
    import ami_run
    import stat_eye
    with open(ami) as f:
        text = f.read()
    runs = {}
    if has_curve(text):
        runs["curve"] = ami
        lin = os.path.join(wdir, f"{tag}_linear.ami")
        with open(lin, "w") as f:
            f.write(strip_curve(text))
        runs["linear"] = lin
    else:
        runs["linear"] = ami
    out = {}
    for label, path in runs.items():
        try:
            # the buffer output, no DFE (rx 0 where the model has GetWave's receiver switch)
            res = ami_run.run_getwave(so, path, pulse_path, bits,
                                      overrides=stat_eye.getwave_off_overrides(path))
        except RuntimeError as e:
            raise BenchError(f"the model on {pulse_path}: {e}") from e
        eye, delay, eyes = ami_run.model_eye(res, np.asarray(bits), FIRST, len(bits) - TAIL,
                                             DELAYS)
        out[label] = (eye, delay, res["cpu_seconds"], open_width(eyes))
    return out


def one_length(ctx, run, n, c_comp, so, ami, wdir):
    """The transistors' and the model's eye at n sections (dict of figures)."""
    import ami_run
    import decide
    bits = prbs.prbs7(NBITS)
    tr = transistor_run(ctx, run, n, c_comp, bits)
    t, pad, buf, cpu = tr["t"], tr["pad"], tr["buf"], tr["cpu"]
    eye, delay, eyes = decide.eye_height(t, buf, np.asarray(bits), FIRST, NBITS - TAIL, DELAYS)
    pulse, resid = pad_pulse_ls(t, pad, bits)
    pp = ami_run.write_pulse(os.path.join(wdir, f"reach_n{n}_pulse.txt"), TS, UI, pulse,
                             [f"pad pulse of bench/channel.sp's line with {n} sections, least "
                              f"squares of the transistor run's pad wave (bench/reach_frontend.py)"])
    m = model_eyes(so, ami, pp, bits, wdir, f"reach_n{n}")
    r = {"n": n, "eye": eye, "delay": delay, "width": open_width(eyes), "cpu": cpu,
         "pad_resid": resid,
         "pad_peak": float(np.max(np.abs(pad[t > FIRST * UI]))), "pulse_peak": float(pulse.max())}
    for label, (e, dl, c, wd) in m.items():
        r[f"model_{label}"] = e
        r[f"model_{label}_delay"] = dl
        r[f"model_{label}_cpu"] = c
        r[f"model_{label}_width"] = wd
    return r


def capacitance(ctx, run):
    return fit_decks.capacitances(ctx, run)["c_comp_side"]


def short_channel(ctx, ami, so, wdir, n=SHORT_SECTIONS):
    """The blocks bench's check at n sections: (figures, provenance lines)."""
    os.makedirs(wdir, exist_ok=True)
    fctx = fit_decks.deck_context(ctx["header"], ctx["netlist"], ctx["corner"])
    run = fit_decks.Runner(wdir)
    c0 = time.process_time()
    c_comp = capacitance(fctx, run)
    r = one_length(fctx, run, n, c_comp, so, ami, wdir)
    py_cpu = time.process_time() - c0
    key = "model_curve" if "model_curve" in r else "model_linear"
    figs = {"eye_short_mv": 1e3 * r["eye"], "model_eye_short_mv": 1e3 * r[key],
            "model_eye_short_error_pct": 100 * abs(r[key] - r["eye"]) / r["eye"],
            "eye_short_width_ps": 1e12 * r["width"],
            "model_eye_short_width_ps": 1e12 * r[key + "_width"],
            "short_sections": n,
            "short_cpu_s": float(sum(run.cpu.values())) + py_cpu}
    if "model_curve" in r:
        figs["model_eye_short_linear_mv"] = 1e3 * r["model_linear"]
        figs["model_eye_short_linear_error_pct"] = (100 * abs(r["model_linear"] - r["eye"])
                                                    / r["eye"])
    prov = [f"eye_short_mv: the buffer output's eye (lowest 1 minus highest 0 at the best delay, "
            f"0 to {TAIL} UI in 0.5 ps) over PRBS7 bits {FIRST}..{NBITS - TAIL - 1} of an ngspice "
            f"transient ({wdir}/reach_n{n}.sp): bench/tx.sp, bench/channel.sp's line with {n} of "
            f"its 20 sections, rx_term, ctle, rx_bias, rx_buf and the two th with their clock "
            f"chains (comparators as {c_comp * 1e15:.2f} fF per side, fit_cap), as fit_pulse "
            f"connects them (bench/reach_frontend.py); best delay {1e12 * r['delay']:.1f} ps",
            f"model_eye_short_mv: the model {ami} ({'with' if key == 'model_curve' else 'without'}"
            f" the ctle's large-signal parameters) through AMI_Init and AMI_GetWave (DFE off) on the pad pulse of "
            f"the same run (least squares on the sent symbols, residual "
            f"{1e3 * r['pad_resid']:.2f} mV rms; pad peak {1e3 * r['pad_peak']:.0f} mV), the "
            f"same bits; best delay {1e12 * r[key + '_delay']:.1f} ps; "
            f"model_eye_short_error_pct = |model - transistor| / transistor"
            + (f"; model_eye_short_linear_mv: the same model with the ctle's large-signal parameters taken out (linear "
               f"ctle), {1e3 * r['model_linear']:.1f} mV" if key == "model_curve" else ""),
            f"eye_short_width_ps, model_eye_short_width_ps: the run of delays (0.5 ps apart) "
            f"about the best one over which the same eye stays open, transistors and model",
            f"short_cpu_s: ngspice CPU s of the check's decks ("
            + ", ".join(f"{k} {v:.1f}" for k, v in run.cpu.items())
            + f") plus this process's CPU s ({py_cpu:.1f}: the pulse, the model's runs)"]
    return figs, prov


def phase_eye(tr, bits, tag, subckt, so, ami, wdir):
    """The transistors' eye over sampling phases (tr: a static_run; th a's node, tracking) and
    the model's (its buffer output, which its held value samples: th_gain x buffer output at
    the hold instant) on the same channel and bits: dict of eye heights (V), widths and best
    delays (s)."""
    import ami_run
    import decide
    eye, delay, eyes = decide.eye_height(tr["t"], tr["held"], np.asarray(bits), FIRST,
                                         NBITS - TAIL, DELAYS)
    pulse, resid = pad_pulse_ls(tr["t"], tr["pad"], bits)
    pp = ami_run.write_pulse(os.path.join(wdir, f"{tag}_pulse.txt"), TS, UI, pulse,
                             [f"pad pulse of {subckt}, least squares of the static transistor "
                              f"run's pad wave (bench/reach_frontend.py phase_eye)"])
    m = model_eyes(so, ami, pp, bits, wdir, tag)
    key = "curve" if "curve" in m else "linear"
    me, md, mc, mw = m[key]
    return {"eye": eye, "delay": delay, "width": open_width(eyes), "model": me,
            "model_delay": md, "model_width": mw, "model_cpu": mc, "cpu": tr["cpu"],
            "resid": resid, "with_bank": key == "curve"}


def phase_eye_check(ctx, ami, so, wdir):
    """The blocks bench's eye-width check: the model's eye height and width against
    the transistors' over sampling phases (phase_eye) at the bench channel (bench/channel.sp)
    and at the harder channel (HARD_CHANNEL of bench/channel_hard.sp), one static deck each,
    and the harder channel's SDD21. Returns (figures, provenance lines)."""
    os.makedirs(wdir, exist_ok=True)
    fctx = fit_decks.deck_context(ctx["header"], ctx["netlist"], ctx["corner"])
    run = fit_decks.Runner(wdir)
    c0 = time.process_time()
    c_comp = capacitance(fctx, run)
    bits = prbs.prbs7(NBITS)
    # the two decks side by side (at most FIT_JOBS ngspice runs at once), the model's runs
    # after them, one at a time
    tb, th = fit_decks.side_by_side([
        lambda: static_run(fctx, run, "phase_bench", "channel", c_comp, bits),
        lambda: static_run(fctx, run, "phase_hard", HARD_CHANNEL, c_comp, bits)])
    bench = phase_eye(tb, bits, "phase_bench", "channel", so, ami, wdir)
    hard = phase_eye(th, bits, "phase_hard", HARD_CHANNEL, so, ami, wdir)
    sdd = sdd21_db(run, HARD_CHANNEL, "hard_sdd21")
    py_cpu = time.process_time() - c0
    ps = 1e12
    figs = {"eye_bench_held_mv": 1e3 * bench["eye"], "eye_bench_width_ps": ps * bench["width"],
            "model_eye_bench_mv": 1e3 * bench["model"],
            "model_eye_bench_width_ps": ps * bench["model_width"],
            "model_eye_bench_error_pct": 100 * abs(bench["model"] - bench["eye"]) / bench["eye"],
            "model_eye_width_error_ps": ps * (bench["model_width"] - bench["width"]),
            "eye_hard_mv": 1e3 * hard["eye"], "eye_hard_width_ps": ps * hard["width"],
            "model_eye_hard_mv": 1e3 * hard["model"],
            "model_eye_hard_width_ps": ps * hard["model_width"],
            "model_eye_hard_error_pct": 100 * abs(hard["model"] - hard["eye"]) / hard["eye"],
            "model_eye_hard_width_error_ps": ps * (hard["model_width"] - hard["width"]),
            "channel_hard_sdd21_6g_db": sdd[2],
            "phase_eye_cpu_s": float(sum(run.cpu.values())) + py_cpu}
    prov = [f"eye_bench_held_mv, eye_hard_mv: the eye over sampling phases (lowest 1 minus "
            f"highest 0 at the best delay, 0 to {TAIL} UI in 0.5 ps) of th a's node while it "
            f"tracks, over PRBS7 bits {FIRST}..{NBITS - TAIL - 1} of an ngspice transient a "
            f"channel ({wdir}/phase_bench.sp, phase_hard.sp): bench/tx.sp, the channel, rx_term, "
            f"ctle, rx_bias, rx_buf and the two th with their clock chains, the chains' inputs "
            f"held (th a tracks, th b holds; comparators as {c_comp * 1e15:.2f} fF per side, "
            f"fit_cap), bench/reach_frontend.py static_run (its docstring: why not a clocked "
            f"deck, whose buffer output carries the other th's glitch at its one clock phase); "
            f"best delays {ps * bench['delay']:.1f} and {ps * hard['delay']:.1f} ps",
            f"eye_bench_width_ps, eye_hard_width_ps: the run of delays (0.5 ps apart) about the "
            f"best one over which that eye stays open",
            f"model_eye_bench_mv, model_eye_hard_mv and their widths: the model {ami} (with"
            f"{'' if hard['with_bank'] else 'out'} the ctle's bank) through AMI_Init and "
            f"AMI_GetWave (DFE off) on the pad pulse of the same run (least squares on the sent "
            f"symbols, residual {1e3 * bench['resid']:.2f} and {1e3 * hard['resid']:.2f} mV "
            f"rms), the same bits, its buffer output's eye over delays (the model holds "
            f"th_gain x buffer output at its decision instant, so that is its eye over sampling "
            f"phases); best delays {ps * bench['model_delay']:.1f} and "
            f"{ps * hard['model_delay']:.1f} ps; model_eye_*_error_pct = |model - transistor| "
            f"/ transistor; model_eye_width_error_ps (bench channel) and "
            f"model_eye_hard_width_error_ps = model width - transistor width",
            f"channel_hard_sdd21_6g_db: |SDD21| of bench/channel_hard.sp {HARD_CHANNEL}, "
            f"ngspice AC between 50 ohm ports (bench/reach_frontend.py sdd21_db): "
            + ", ".join(f"{v:.2f} dB at {f / 1e9:g} GHz" for f, v in zip(SDD21_F, sdd)),
            f"phase_eye_cpu_s: ngspice CPU s of the check's decks ("
            + ", ".join(f"{k} {v:.1f}" for k, v in run.cpu.items())
            + f") plus this process's CPU s ({py_cpu:.1f}: the pulses, the model's runs)"]
    return figs, prov


# ---------------------------------------------------------------------------------------------
# the table (make reach-frontend)
# ---------------------------------------------------------------------------------------------
def locked_corner(name):
    with open(os.path.join(ROOT, "signoff", "rafter.limits.toml"), "rb") as f:
        cs = {c["name"]: c for c in tomllib.load(f)["corner"]}
    if name not in cs:
        raise BenchError(f"no corner {name} in signoff/rafter.limits.toml")
    return cs[name]


def write_netlist(path):
    """The leaf cells of signoff/rafter.toml from spice/, as $SIGNOFF_NETLIST has them."""
    with open(os.path.join(ROOT, "signoff", "rafter.toml"), "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    with open(path, "w") as f:
        for cell in cells:
            with open(os.path.join(ROOT, "spice", f"{cell}.sp")) as g:
                f.write(g.read() + "\n")
    return path


def add_fitted_bank(ctx, run, ami, out_path, c_comp):
    """A copy of the .ami (a model fitted before the ctle's bank existed) with the bank fitted at
    this corner (fit_cap, fit_ac's operating point for the pads' common mode, fit_ctle;
    model/fit.py fit_ctle_bank on the .ami's own ctle_ir). Returns (path, info)."""
    import fit
    ac = fit_decks.frontend_ac(ctx, run, c_comp)
    ls = fit_decks.frontend_ctle(ctx, run, ac["cm_pad"], c_comp)
    params, _, _ = fit.read_ami(ami)
    bank, info = fit.fit_ctle_bank(ls, params["ctle_ir"], float(params["ts"]))
    with open(ami) as f:
        text = f.read()
    leaves = ""
    for name, typ, d in fit.PARAM_DOC:
        if name in BANK:
            val = bank[name]
            val = (" ".join(repr(float(v)) for v in val) if isinstance(val, list)
                   else repr(float(val)))
            leaves += (f'    ({name} (Usage In) (Type {typ}) (Value '
                       + (f'"{val}"' if typ == "String" else val) + f') (Description "{d}"))\n')
    text, k = re.subn(r"(?m)^(\s*\(buf_x \(Usage In\))", lambda m: leaves + m.group(1), text, count=1)
    if k != 1:
        raise BenchError(f"{ami}: no buf_x leaf to put the bank before")
    text = (f"| {os.path.basename(out_path)}: {os.path.basename(ami)} with ctle_bank, ctle_env_x, "
            f"ctle_env_lp, ctle_env_release fitted by model/fit.py fit_ctle_bank from "
            f"bench/fit_decks.py fit_ctle at corner {ctx['corner']} (bench/reach_frontend.py; "
            f"not committed)\n" + text)
    with open(out_path, "w") as f:
        f.write(text)
    json_path = os.path.splitext(out_path)[0] + "_ctle_ls.json"
    import json
    with open(json_path, "w") as f:
        json.dump(ls, f)
    return out_path, info


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's eye against the transistors' at "
                                             "several channel lengths, front end only")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "reach"))
    ap.add_argument("--ami", help="the model (default tests/cases/model/rafter_rx_CORNER.ami)")
    ap.add_argument("--sections", type=int, nargs="+", default=list(TABLE_SECTIONS))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    a = ap.parse_args(argv)
    import concurrent.futures
    import ami_run
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    fit_decks.set_jobs(a.jobs)
    try:
        header = ngrun_header(a.corner, os.path.join(out, "header.spice"))
        netlist = write_netlist(os.path.join(out, "cells.spice"))
        ctx = fit_decks.deck_context(header, netlist, a.corner)
        run = fit_decks.Runner(out)
        ami = os.path.abspath(a.ami or os.path.join(ROOT, "tests", "cases", "model",
                                                     f"rafter_rx_{a.corner}.ami"))
        with open(ami) as f:
            given = f.read()
        info = None
        c_comp = capacitance(ctx, run)
        if not has_curve(given):
            ami, info = add_fitted_bank(ctx, run, ami, os.path.join(out, f"rafter_rx_{a.corner}"
                                                                          f"_bank.ami"), c_comp)
        so = ami_run.build(os.path.join(out, "lib"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
            rows = list(pool.map(lambda n: one_length(ctx, run, n, c_comp, so, ami, out),
                                 a.sections))
    except (BenchError, RuntimeError, OSError, ValueError) as e:
        print(f"reach failed: {e}", file=sys.stderr)
        return 1
    if info:
        print(f"from: the ctle's bank fitted here (fit_ctle): |H| at 6 GHz "
              + ", ".join(f"{1e3 * p[0]:g} mV {p[2]:.2f}" for p in info["per_level"])
              + f" (ctle_ir {info['gain6_ir']:.2f}); breakpoints "
              + ", ".join(f"{1e3 * p[1]:.0f}" for p in info["per_level"])
              + f" mV; ctle output rms error over fit_ctle {1e3 * info['rms_linear']:.1f} mV "
              f"linear, {1e3 * info['rms_bank']:.1f} mV with the bank")
    print(f"from: model {ami}; corner {a.corner}; run folder {out}")
    print("| sections | section loss at 6 GHz, dB (about 0.8 each) | pad peak, mV | transistors' eye, mV "
          "| model, linear ctle, mV (error %) | model, large-signal ctle, mV (error %) "
          "| eye width, ps: transistors / linear / large-signal | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        def cell(k):
            if k not in r:
                return "-"
            return f"{1e3 * r[k]:.1f} ({100 * (r[k] - r['eye']) / r['eye']:+.1f})"
        print(f"| {r['n']} | {0.8 * r['n']:.1f} | {1e3 * r['pad_peak']:.0f} | {1e3 * r['eye']:.1f} "
              f"| {cell('model_linear')} | {cell('model_curve')} | {1e12 * r['width']:.1f} / "
              + " / ".join(f"{1e12 * r[k]:.1f}" if k in r else "-"
                           for k in ("model_linear_width", "model_curve_width"))
              + f" | {r['cpu']:.1f} |")
    for r in rows:
        print(f"n = {r['n']}: transistors' best delay {1e12 * r['delay']:.1f} ps, model's "
              + ", ".join(f"{'large-signal' if k[6:-6] == 'curve' else k[6:-6]} "
                          f"{1e12 * r[k]:.1f} ps" for k in r if k.endswith("_delay")
                          and k.startswith("model_"))
              + f"; pad pulse residual {1e3 * r['pad_resid']:.2f} mV rms")
    return 0


def ngrun_header(corner, path):
    import ngrun
    return ngrun.write_corner_header(locked_corner(corner), path, "bench/reach_frontend.py")


if __name__ == "__main__":
    sys.exit(main())
