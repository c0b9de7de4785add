#!/usr/bin/env python3
"""RAFTER's one bench script for the command benches `blocks` and `lane` of signoff/rafter.toml.

    python3 bench/rafter_bench.py blocks        small decks of the blocks at the corner
    python3 bench/rafter_bench.py lane          the corner's model and training, then the
                                                whole transistor lane

What each bench simulates, and why:

- blocks (at tt, ss, ff): the front end's AC (bench/frontend.py: return loss, boost, the
  budget), the blocks' margin decks (bench/buf_margin.py, tspc_margin.py, th_margin.py), the
  bench channel's check (bench/channel_check.py), the fit's decks of the corner's model
  (bench/fit_decks.py, model/fit.py), the logic's build and training on that model, the timing
  margin on it (its sweeps and the logic's replays), the model's error rate (model/stat_eye.py)
  with its GetWave checks, the comparator's margin deck after the fit (bench/comp_margin.py),
  and the transistor front end against the model at a short channel and over sampling phases
  (bench/reach_frontend.py short_channel, phase_eye_check): every blocks row and printed check.
- lane (at tt, ss, ff and ss with wire_th = 2): only what its rows (errors, bits, eye_mv,
  margin_mv, energy_pj_bit, model_eye_error_pct, timing_margin_ps; tspc_hold_slack_ps and
  tspc_setup_slack_ps at wire_th = 2) and its own printed checks need (lane_blocks()): its TSPC
  decks (tspc_margin, at its setting's wire loads); the fit of the corner's model, the logic's
  build and training on it, so that the model and the trims and taps are this corner's and
  setting's; the timing part (timing_margin_ps, and where the lane's phase falls in it); then
  the front-end pre-run that sets the sampling phase, the 328-bit transient of the whole lane,
  and its analysis (the logic's replay of the lane's codes, the decision margin, the model's
  GetWave eye beside the lane's). Not the blocks bench's AC, buffer, th and comparator margin
  decks, channel check, short-channel and phase-eye checks or error rate: the blocks bench makes
  them at every corner, and no lane row or lane check reads them; but at wire_th other than 1
  (no blocks run there) the th margin deck, whose wire loads wire_th sets. What the lane leaves out
  feeds none of the fit's decks, the model, the training or the lane's deck, so its decisions
  (errors, the codes at every compared bit) are those of a lane that runs the whole blocks
  part first.

Each stage prints `profile: STAGE CPU CPU s, WALL s wall` as it ends (its CPU the process's
own and its children's: ngspice, Verilator, make) and the run ends with `profile: rest` (the
total less the stages) and `profile: total`, so that a bench's cost adds up from its log.

Under `signoff`, the corner's header ($SIGNOFF_HEADER: models, temperature, .params) and the
leaf cells ($SIGNOFF_NETLIST) are included by every deck written here, the parents are included
from spice/, and everything runs in $SIGNOFF_DIR. With --behavioural (bench bring-up and the
project's own test only, never a sign-off bench) the leaves are the stand-ins of
bench/behavioural/ and the header is written here from the locked corners.

Figures are printed as `name = value`; lines that say what each figure was computed from start
with `from:`. Any failed simulation, unparsed log or missing vector exits non-zero.
"""
import argparse
import contextlib
import os
import subprocess
import sys
import time
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import decide  # noqa: E402
import lane_margin  # noqa: E402
import model_loop  # noqa: E402
import ngrun  # noqa: E402
import rawfile  # noqa: E402
from ngrun import BenchError, run_ngspice  # noqa: E402  (the runner's error and call)

PARENTS = ["flash_bank", "demux4", "clkdiv4", "rafter_lane"]
T_CK = 2 * decide.UI            # 6 GHz half-rate clock period
SETTLE_BITS = 24                # channel fill (its pulse has decayed to 2 mV after 1 ns) and the
                                # pipeline's first words; the operating point sets every bias
LOCK_BITS = 40                  # the logic's PRBS checker locks on two clean 750 MHz words (32
                                # bits), and the 8:16 pairing of the ckw words may cost 8 more
COMPARE_BITS = 256              # bits the checker must count after lock (spec: at least 254)
SPARE_BITS = 8                  # the lane's latency at the end of the run: the tt lane's codes
                                # lag the sent bits by 2 (align_offset_bits), and the last ckw
                                # period must be whole; the checker then counts 272 bits
# The largest time step. ASAP7 may need 1 ps or less. 2 ps against 1 ps on the tt lane deck:
# over the first 8 ns (91 bit instants from 0.4 ns) the buffer output is 1.8 mV apart (rms
# 1.1 mV), 6 of 80 codes one LSB apart, the supply current 0.3 %; a first check on the first
# 1.5 ns had read 0.2 mV, and the same window reads 1.7 mV now. 3 and 4 ps were 2.2 and 2.7 mV
# from 1 ps (3.2 ns), so the step stays 2 ps (doc/failures.md).
STEP = "2p"
# 1 Gohm from every node to ground: the TSPC flops' dynamic nodes have no DC path but leakage,
# and without it gmin and source stepping and the transient operating point all failed at ff;
# 1e-12 S got ff through but not tt (doc/failures.md). 0.7 nA at vdd is about a dynamic node's
# own leakage: it moves such a node by under 1 mV in the 83 ps that it holds, and the
# highest-impedance static nodes (the trim DACs, 100 kohm) by 0.01 %. With the flops' own start
# state (`.ic` in spice/tspc_dff.sp) every corner converges by dynamic gmin stepping; without
# the shunt the tt operating point failed even so.
GSHUNT = ".option gshunt=1e-9"
# Solver settings of the pre-run and the lane (doc/failures.md; tt lane deck, same bits):
# - minbreak=1e-16 (0.1 fs): breakpoints closer than that are one. With XSPICE's default
#   (10 x delmin, 2e-22 s at a 2 ps step) the near-duplicate corners that the PULSE phases set
#   were kept apart, and after each corner the step fell to about 1e-17 s and took some 20
#   points to double back to 2 ps: 3386 time points on the first 3.2 ns, 1907 with it, and the
#   buffer output at the bit instants 1.5 mV from the run without it (2 ps is itself 1.7 mV
#   from 1 ps, see STEP).
# - klu: the KLU solver in place of Sparse 1.3: the same waveforms (8 uV at the bit instants,
#   3.2 ns); the first 1.6 ns, operating point included, took 118 CPU s instead of 145 s.
SOLVER = ".option klu minbreak=1e-16"
# The lane's transient where the trapezoidal rule stops ("timestep too small"): the same deck
# again from its start with Gear's second-order rule, which damps what the trapezoidal rule
# rings on. At ff, the lane with the second mode's trims of eaf5485 (18 10 17 17 15 22 14 16 9
# 9 19 20 25 17) stopped at 16.14 ns on bank b's comparator clock with KLU and at 11.64 ns on
# iref with Sparse 1.3, and ran to its end with Gear (the CI run of eaf5485's deck). Only that
# case takes it: every lane that runs through with the trapezoidal rule is decided by it, and
# the bench prints which rule made its waveforms (lane_solver_gear).
SOLVER_GEAR = ".option klu minbreak=1e-16 method=gear"


# Every deck runs through bench/ngrun.py: the run folder's .spiceinit (one thread, the OSDI
# models from $PDK_ROOT, written at run time) and the one log rule of the benches and tests.
SPICEINIT = ngrun.spiceinit
# The lane's transient runs in pieces of this much simulated time (`stop when` / `resume`), and
# the bench prints a progress line after each (about 2 to 4 minutes of CPU at 3 to 5 CPU s a bit)
PROGRESS_EVERY = 4e-9


def out(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------------------------------------
# the CPU profile: one line `profile: STAGE CPU CPU s, WALL s wall` as each stage ends, and
# `profile: total ...` at the end (main()), so that a bench's cost adds up from its log
# ---------------------------------------------------------------------------------------------
WALL0 = time.monotonic()        # the module is imported at the bench's start
PROFILE = []                    # (stage, CPU s, wall s, beside) of this run's stages, in order


def profile_line(stage, cpu, wall, note=None, beside=False):
    """One stage's line. beside: the stage ran beside another one (the builds beside the fit's
    decks), so its wall time is not added again in `profile: rest`."""
    PROFILE.append((stage, cpu, wall, beside))
    ngrun.profile_line(stage, cpu, wall, f" ({note})" if note else "")


@contextlib.contextmanager
def stage(name):
    """A stage that runs alone in this process: its CPU is the process's own (every thread) and
    its children's (ngspice, Verilator) over the stage, from os.times(). That holds because no
    other stage runs children beside it (the fit's pool, where the builds run beside the fit's
    decks, is profiled by model_loop.corner_model from each child's own rusage)."""
    a, w = os.times(), time.monotonic()
    yield
    b = os.times()
    profile_line(name, (b.user - a.user) + (b.system - a.system)
                 + (b.children_user - a.children_user)
                 + (b.children_system - a.children_system), time.monotonic() - w)


def profile_total():
    """`profile: total`: the process's own and its children's CPU since it started (os.times;
    every child has been reaped), and `profile: rest`: the total less the stages (the start,
    imports, printing)."""
    t = os.times()
    cpu = t.user + t.system + t.children_user + t.children_system
    wall = time.monotonic() - WALL0
    staged = sum(c for _, c, _, _ in PROFILE)
    staged_wall = sum(w for _, _, w, beside in PROFILE if not beside)
    print(f"profile: rest {cpu - staged:.1f} CPU s, {wall - staged_wall:.1f} s wall (outside "
          f"the stages above: the start, imports, printing)", flush=True)
    print(f"profile: total {cpu:.1f} CPU s, {wall:.1f} s wall", flush=True)


def say(text):
    print(f"from: {text}", flush=True)


# ---------------------------------------------------------------------------------------------
# context: corner, header, netlist, run folder
# ---------------------------------------------------------------------------------------------
def corner_context(args):
    if not args.behavioural:
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise BenchError("not run by signoff: missing " + ", ".join(miss)
                             + " (use `signoff sim signoff/rafter.toml BENCH`, or --behavioural)")
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "wire_th": float(os.environ.get("SIGNOFF_WIRE_TH", "1")),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "parents": os.path.join(ROOT, "spice"),
        }
    with open(os.path.join(ROOT, "signoff", "rafter.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    corners = {c["name"]: c for c in limits["corner"]}
    c = corners[args.corner]
    wdir = os.path.abspath(args.dir or os.path.join(ROOT, "build", "behavioural", args.corner))
    os.makedirs(wdir, exist_ok=True)
    header = ngrun.write_corner_header(c, os.path.join(wdir, "header.spice"),
                                      "behavioural bring-up")
    netlist = os.path.join(wdir, "cells.spice")
    bdir = os.path.join(HERE, "behavioural")
    with open(netlist, "w") as f:
        for name in sorted(os.listdir(bdir)):
            if name.endswith(".sp"):
                with open(os.path.join(bdir, name)) as g:
                    f.write(g.read() + "\n")
    return {"corner": c["name"], "vdd": c["vdd"], "wire_th": c["params"]["wire_th"], "behavioural": True,
            "header": header, "netlist": netlist, "dir": wdir,
            "parents": os.path.abspath(args.parents or os.path.join(ROOT, "spice"))}


def th_clock_sizes(ctx):
    """The clkbuf parameters (nf1..nf4, and nf3n if given) of the track-and-holds' clock
    chains, Xckth_a and Xckth_b, as spice/rafter_lane.sp instantiates them (the pre-run
    builds the same chains): th_margin.lane_chain_params reads the lines, wscale is left to
    the caller."""
    import th_margin
    chains = th_margin.lane_chain_params(ctx["parents"])
    sizes = {}
    for inst in ("Xckth_a", "Xckth_b"):
        nf = [w for w in chains[inst].split() if not w.startswith("wscale=")]
        if sorted(x.split("=")[0] for x in nf if not x.startswith("nf3n")) != [
                "nf1", "nf2", "nf3", "nf4"]:
            raise BenchError(f"rafter_lane.sp: {inst} does not give nf1..nf4: {chains[inst]}")
        sizes[inst] = " ".join(nf)
    return sizes


def read_tran(path, tstop):
    """A transient's raw file, which must reach tstop (an aborted run can exit 0)."""
    w = rawfile.read_raw(path)
    if w["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {w['time'][-1]:.4e} s, before {tstop:.4e} s")
    return w


def includes(ctx, parents=True):
    lines = [f".include {ctx['header']}", f".include {ctx['netlist']}",
             f".include {os.path.join(HERE, 'tx.sp')}", f".include {os.path.join(HERE, 'channel.sp')}"]
    if parents:
        lines += [f".include {os.path.join(ctx['parents'], p + '.sp')}" for p in PARENTS]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------------------------
def emit(figures, figs, prov):
    """Print a part's figures (kept in figures) and its `from:` lines."""
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    for line in prov:
        say(line)


def blocks(ctx, figures):
    import frontend
    import channel_check
    wdir = os.path.join(ctx["dir"], "blocks")
    os.makedirs(wdir, exist_ok=True)
    with stage("frontend_ac"):
        res = frontend.measure(wdir, ctx["header"], ctx["netlist"])
    emit(figures, *res)
    # the blocks' own margins, each a small deck of its module: rx_buf's current,
    # gain, bandwidth and compression; setup and hold slack of the demultiplexers' and divider's
    # TSPC stages; the track-and-holds' overlap, held fractions and the buffer's jump; the
    # comparator's regeneration and input load after the fit (at its held common mode)
    import buf_margin
    import comp_margin
    import th_margin
    import tspc_margin
    for name, measure in (
            ("buf_margin", lambda: buf_margin.measure(os.path.join(ctx["dir"], "buf"),
                                                      ctx["header"], ctx["netlist"])),
            ("tspc_margin", lambda: tspc_margin.measure(ctx, os.path.join(ctx["dir"], "tspc"))),
            ("th_margin", lambda: th_margin.measure(ctx, os.path.join(ctx["dir"], "th_margin")))):
        with stage(name):
            res = measure()
        emit(figures, *res)
    cdir = os.path.join(ctx["dir"], "channel")
    os.makedirs(cdir, exist_ok=True)
    with stage("channel_check"):
        ch = channel_check.run(cdir, plot_path=os.path.join(cdir, "channel_loss.png"))
    for k, v in ch.items():
        if isinstance(v, (int, float)):
            figures[k] = v
            out(k, v)
    say("channel_il_db and channel_pulse_error_pct: bench/channel_check.py, ngspice AC and "
        "transient of bench/channel.sp between matched 50 ohm ports (plot channel/channel_loss.png)")
    loop = corner_model(ctx, figures)
    # the comparator's regeneration and input load at the held common mode of this corner's
    # own circuit (the fit's fit_th), and the reference weights of the fit's fit_live
    with stage("comp_margin"):
        res = comp_margin.measure(os.path.join(ctx["dir"], "comp"), ctx["header"],
                                  ctx["netlist"], loop["cm_hold"], loop["live"])
    emit(figures, *res)
    # the model just fitted against the transistors at a short channel (front end only), where
    # its error was found largest (bench/reach_frontend.py, since 4a7691e)
    import reach_frontend
    with stage("short_channel"):
        res = reach_frontend.short_channel(ctx, loop["ami"], loop["so"],
                                           os.path.join(ctx["dir"], "short"))
    emit(figures, *res)
    # the model's eye width against the transistors' over sampling phases, at the bench channel
    # and at a harder one (bench/channel_hard.sp's stub), beside the heights
    with stage("phase_eye"):
        res = reach_frontend.phase_eye_check(ctx, loop["ami"], loop["so"],
                                             os.path.join(ctx["dir"], "phase_eye"))
    emit(figures, *res)
    return loop


def lane_blocks(ctx, figures):
    """The part of the blocks bench that the lane needs at its corner and setting: its own TSPC
    decks (tspc_margin: the rows tspc_hold_slack_ps and tspc_setup_slack_ps at ss with
    wire_th = 2, where only the lane runs), and the corner's model, the logic's training on it
    and the timing part (corner_model without the error rate): the model and the trims and
    taps that the transistor lane runs with are this corner's and setting's, and
    timing_margin_ps is a lane row at every setting. The blocks bench's AC, buffer, th and
    comparator margins, channel check, short-channel and phase-eye checks and error rate are
    not run: the blocks bench makes them at every corner, and no lane row or lane check reads
    them. One exception: at a setting that the blocks bench does not run (wire_th other than 1,
    the doubled wire loads at ss), the track-and-hold's margin deck (th_margin: the switches'
    overlap, the held fractions after the comparator clock, the buffer's jump) runs here too,
    since the track-and-hold and its clock buffers are what wire_th loads, and the held
    fraction's aim (signoff/pending kickback_not_reduced) is judged at doubled wires as well."""
    import tspc_margin
    with stage("tspc_margin"):
        res = tspc_margin.measure(ctx, os.path.join(ctx["dir"], "tspc"))
    emit(figures, *res)
    if ctx["wire_th"] != 1:
        import th_margin
        with stage("th_margin"):
            res = th_margin.measure(ctx, os.path.join(ctx["dir"], "th_margin"))
        emit(figures, *res)
    return corner_model(ctx, figures, error_rate=False)


def corner_model(ctx, figures, error_rate=True):
    """The model of this corner, fitted from this run's own block simulations, and the logic
    trained on it (bench/model_loop.py). Prints the fit's checks, train_clocks, and the taps
    and trims that the logic found; plots the training trace; then the timing margin and (with
    error_rate, the blocks bench) the error rate on the model."""
    try:
        loop = model_loop.corner_model(ctx, say)
    except model_loop.LoopError as e:
        raise BenchError(str(e)) from None
    for row in loop.get("profile", ()):
        name, cpu, wall, note = row
        profile_line(name, cpu, wall, note, beside=(name == "builds"))
    for k, v in loop["figures"].items():
        figures[k] = v
        out(k, v)
    for line in loop["from"]:
        say(line)
    t = loop["train"]
    if loop["trained"]:
        clocks = t["train_clocks"]
        say(f"train_clocks: rtl/rafter_core in Verilator (tb/logic_bench.py train, seed 1) on "
            f"the model just fitted ({loop['ami']}), 750 MHz word clocks from reset release "
            f"to trained_o, read from the logic's own counter")
    else:
        clocks = model_loop.TRAIN_CAP
        say(f"train_clocks: the logic did NOT train on this corner's model: it ended in its "
            f"FAIL state (cause {t.get('cause', float('nan')):.0f}, comparator index "
            f"{t.get('fail_index', float('nan')):.0f}), which it leaves only by a reset; the "
            f"figure printed is the bench's cap of {model_loop.TRAIN_CAP} word clocks, a lower "
            f"bound of a training that does not end (log {ctx['dir']}/train/train.log)")
    figs = {"train_clocks": clocks, "trained": int(loop["trained"]),
            "dfe_h1_code": t["h1"], "dfe_h2_code": t["h2"], "dfe_level_code": t["level"]}
    figs.update({f"trim_{i}": t[f"trim_{i}"] for i in range(14)})
    for k in ("ls_h1", "ls_h2", "ls_level", "ls_first_h1", "ls_first_h2", "ls_first_level"):
        if k in t:
            figs[f"model_{k}_code"] = t[k]
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say("dfe_h1_code, dfe_h2_code, dfe_level_code: the logic's taps and data level at the "
        "training's end on the model, in code units (one code = one ladder step): the first "
        "mode's sign-data LMS, then in the second mode its sign-sign LMS on the error slicers; "
        "trim_0..13: the logic's trims at the training's end (index 0..6 bank a comparators "
        "1..7, 7..13 bank b): its offset calibration's in the first mode, the placed ones in "
        "the second; model_ls_*: the least-squares taps of the model's own codes "
        "(rafter_ls_taps) at the training's last trims, model_ls_first_* (a training into the "
        "second mode) at the offset calibration's trims, the first mode's codes")
    if loop["trained"]:
        loop["mode"] = training_mode(t, figures)
    with stage("training_plot"):
        plot_training(ctx, loop["trace"])
    if not loop["trained"]:
        # the sweeps, the error rate and the GetWave checks take the trims and taps of a
        # finished training: on the ones held in FAIL they mean nothing (bench exit unchanged)
        loop["timing"] = loop["ber"] = None
        say("timing_margin_*, timing_*, model_margin_mv, log10_ber, ber_*: NOT computed: the "
            "logic did not train on this corner's model (trained = 0), and they need its trims "
            "and taps from a finished calibration and adaptation")
        return loop
    with stage("timing"):
        loop["timing"] = timing_margin(ctx, loop, figures)
    if not error_rate:
        loop["ber"] = None
        say("log10_ber, ber_*: not computed by the lane bench: no lane row or lane check reads "
            "them; the blocks bench prints them at this corner (at wire_th 1)")
        return loop
    with stage("error_rate"):
        loop["ber"] = ber_estimate(ctx, loop, figures)
    return loop


def training_mode(t, figures):
    """The mode the training ended in (bench/model_loop.py train_mode: its table checked against
    flash2.dfe_table of its views), printed with the training's second-mode names; in the
    second mode each placed trim is checked against flash2.place of the training's own offset
    and live-ladder trims and views (the logic's placement, bit for bit). Returns the mode's
    dict."""
    import flash2
    try:
        m = model_loop.train_mode(t)
    except model_loop.LoopError as e:
        raise BenchError(str(e)) from None
    figs = {"train_mode": m["mode"], "train_refused": m["refused"]}
    figs.update({f"dfe_table_{s}": k for s, k in enumerate(m["table"])})
    figs.update({f"dfe_view_{k}": m["views"][k] for k in range(1, 8)})
    if m["printed"]:
        figs.update({f"zero_{i}": m["zero"][i] for i in range(14)})
        figs.update({f"live_{i}": m["live"][i] for i in range(14)})
        figs.update({k: t[k] for k in sorted(t) if k.startswith("place_err_")})
        for k in ("mode2_h1_mv", "mode2_h2_mv", "mode2_level_mv", "ls_h1_mv", "ls_h2_mv",
                  "ls_level_mv"):
            if k in t:
                figs[f"train_{k}"] = t[k]
    bad = []
    if m["mode"] == 2:
        for i in range(14):
            k = i % 7 + 1
            want = m["zero"][i] if k == 4 else flash2.place(k, m["zero"][i], m["live"][i],
                                                            m["views"][k])
            if want != m["trims"][i]:
                bad.append(f"index {i}: trim {m['trims'][i]}, flash2.place {want}")
        if bad:
            raise BenchError("the training's placed trims are not flash2.place of its own "
                             "offset and live-ladder trims and views: " + "; ".join(bad))
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say(f"train_mode: the mode the logic's training ended in (tb/logic_bench.py train, "
        f"CTRL.flash2 set; printed `mode`), train_refused: the second mode asked for "
        f"and refused (flash2.switch_allowed, or a live-ladder end of range); dfe_table_s: the "
        f"logic's DFE comparator K for history s = 2 d[n-1] + d[n-2] (decision code >= K), "
        f"equal to model/flash2.py dfe_table of the printed views dfe_view_k (taps' format, "
        f"1024 a code) and taps; zero_i, live_i: the offset and live-ladder calibrations' "
        f"trims; place_err_*: the logic bench's placement error (the model's level at the "
        f"placed trim less the target x the comparator's own ladder step, mV)"
        + ("; every placed trim is flash2.place of the printed zero_i, live_i and views "
           "(the spare, comparator 4, at zero_i)" if m["mode"] == 2 else "")
        + f"; the lane's rows are judged in mode {m['mode']}")
    return m


def mode_table(loop):
    """(table, level) of the mode the training ended in: (None, None) in the first mode (the
    floor rule, as before the second mode), the training's table and data level (code units)
    in the second."""
    m = loop.get("mode")
    if not m or m["mode"] == 1:
        return None, None
    return m["table"], loop["train"]["level"]


TIMING_LS_WORDS = 20000     # words of rafter_ls_taps for the second mode's least-squares width


def timing_margin(ctx, loop, figures):
    """timing_margin_ps: the width of the window of sampling phases in which the model just
    fitted, with the logic's trims and taps from its training on it, makes no error over the
    lane's bits (bench/model_loop.py timing_window); beside it the noise-free width and the
    width with the model's own least-squares taps; the logic itself (replay) on the model's
    codes at the phase and at the window's edges. In the mode the training ended in: in the
    second, the placed trims and the training's table decide (model_loop.model_errors with the
    table), the replays are the second mode's (replay --flash2), and the least-squares width
    places the trims anew for the least-squares taps (bench/flash2_model.py placement of the
    training's own offset and live-ladder trims) with their table."""
    import prbs
    import flash2
    import flash2_model
    t = loop["train"]
    h1, h2 = t["h1"], t["h2"]
    trims = [int(t[f"trim_{i}"]) for i in range(14)]
    table, level = mode_table(loop)
    first = SETTLE_BITS
    last = SETTLE_BITS + LOCK_BITS + COMPARE_BITS + SPARE_BITS      # len(tx_bits())
    sent = np.array(prbs.prbs7(last + 256), dtype=int)
    wdir = os.path.join(ctx["dir"], "timing")
    os.makedirs(wdir, exist_ok=True)
    # the model's own least-squares taps (rafter_ls_taps, printed by the training): a tap
    # acts on the 3-bit codes only in steps of half a code, so a tap near such a step decides
    # differently on either side of it; the logic's sign-data LMS converges to the least
    # squares (within 0.1 code, the logic bench), and the third width shows how much of a
    # change between runs is the taps' and how much the model's
    if "ls_h1" not in t or "ls_h2" not in t:
        raise BenchError("the training printed no ls_h1, ls_h2 (the model's least-squares taps)")
    ls_trims, ls_table, ls = trims, None, (t["ls_h1"], t["ls_h2"])
    if table is not None:
        # the least-squares taps of the first mode's codes (the offset calibration's trims): at
        # the placed trims the codes are the speculative slicers', whose least squares is no
        # tap of the channel, so they are computed here on the model (rafter_ls_taps over
        # TIMING_LS_WORDS words, seed 1) rather than read from the training's ls_h1, ls_h2
        import ami_run
        m = loop["mode"]
        s = ami_run.SampleModel(loop["so"], loop["ami"], loop["channel"], 1)
        try:
            for i, c in enumerate(m["zero"]):
                s.set_trim(i, int(c))
            lh1, lh2, llv = s.ls_taps(TIMING_LS_WORDS)
        finally:
            s.close()
        ls = (lh1, lh2)
        ls_trims, ls_views = flash2_model.placement(
            m["zero"], m["live"], flash2_model.tap_int(llv), flash2_model.tap_int(lh1),
            flash2_model.tap_int(lh2))
        ls_table = flash2.dfe_table(ls_views, flash2_model.tap_int(lh1), flash2_model.tap_int(lh2))
        figures["timing_ls_h1_code"], figures["timing_ls_h2_code"] = lh1, lh2
        figures["timing_ls_level_code"] = llv
        for k in ("timing_ls_h1_code", "timing_ls_h2_code", "timing_ls_level_code"):
            out(k, figures[k])
    variants = (("noise", True, h1, h2, trims, table), ("nf", False, h1, h2, trims, table),
                ("ls", True, ls[0], ls[1], ls_trims, ls_table))
    res = {}
    try:
        for tag, noise, a, b, tr, tb in variants:
            res[tag] = model_loop.timing_window(loop["so"], loop["ami"], loop["channel"], tr,
                                                a, b, sent, first, last,
                                                os.path.join(wdir, tag), noise=noise, seed=1,
                                                table=tb)
            model_loop.write_scan(os.path.join(wdir, f"scan_{tag}.txt"), res[tag],
                                  f"phases decided by the model of {loop['ami']}, noise "
                                  f"{'on, seed 1' if noise else 'off'}, taps h1 {a} h2 {b}"
                                  + (f", second mode: trims {' '.join(map(str, tr))}, table "
                                     f"{' '.join(map(str, tb))}" if tb is not None else ""))
        cpu_sweep = sum(r["cpu_s"] for r in res.values())
        # the logic itself on the model's codes at the model's phase and at the window's edges
        replay_cpu = []
        checked = []
        for tag in ("noise", "nf"):
            r = res[tag]
            runs = [("lo", "codes_lo", r["lo"]), ("hi", "codes_hi", r["hi"])]
            if tag == "noise":
                runs.insert(0, ("phase", "codes0", r["phase0"]))
            for name, key, ph in (runs if r["errors0"] == 0 else []):
                e, n = model_loop.replay_check(os.path.join(wdir, f"replay_{tag}_{name}"),
                                               r[key], sent, r["latency"], h1, h2, loop["build"],
                                               cpu=replay_cpu, table=table, level=level)
                if e != 0:
                    raise BenchError(f"the logic counted {e} errors on the model's codes at "
                                     f"{ph*1e12:.2f} ps, where the Python rule counted none")
                checked.append(f"{ph*1e12:.2f} ps ({'noise' if tag == 'noise' else 'noise-free'}"
                               f"; its checker counted {n} bits, 0 errors)")
        cpu_replay = sum(replay_cpu)
        import ami_run
        s = ami_run.SampleModel(loop["so"], loop["ami"], loop["channel"], 1)
        lsb = s.lsb_mv()
        s.close()
    except (model_loop.LoopError, RuntimeError, OSError, ValueError) as e:
        raise BenchError(f"the timing margin on the model failed: {e}") from None
    r, q, z = res["noise"], res["nf"], res["ls"]
    ps = 1e12
    figs = {"timing_margin_ps": r["width"] * ps, "timing_margin_nf_ps": q["width"] * ps,
            "timing_margin_ls_ps": z["width"] * ps,
            "timing_phase_ps": r["phase0"] * ps, "timing_step_ps": r["step"] * ps,
            "timing_bits": last - first, "timing_errors_at_phase": r["errors0"],
            "timing_nf_errors_at_phase": q["errors0"],
            "model_margin_mv": r["margin0_codes"] * lsb, "model_lsb_mv": lsb}
    for tag, x in (("", r), ("nf_", q), ("ls_", z)):
        if x["errors0"] == 0:
            figs.update({f"timing_{tag}window_lo_ps": x["lo"] * ps,
                         f"timing_{tag}window_hi_ps": x["hi"] * ps,
                         f"timing_{tag}early_ps": (x["phase0"] - x["lo"]) * ps,
                         f"timing_{tag}late_ps": (x["hi"] - x["phase0"]) * ps,
                         f"timing_{tag}fail_early_errors": x["fail_lo_errors"],
                         f"timing_{tag}fail_late_errors": x["fail_hi_errors"]})
    figs.update({"timing_phases": sum(x["opens"] for x in res.values()),
                 "timing_cpu_s": cpu_sweep, "timing_replay_cpu_s": cpu_replay})
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say(f"timing_margin_ps: the model just fitted at this corner and wire_th {ctx['wire_th']:g} "
        f"({loop['ami']}, pulse {loop['channel']}) through its sample API with the logic's trims "
        f"({' '.join(str(c) for c in trims)}) and its taps h1 {model_loop.quantised(h1):.4f}, h2 "
        f"{model_loop.quantised(h2):.4f} codes from its training on that model "
        + ("" if loop["trained"] else "(the logic did NOT train: the taps it held in FAIL) ")
        + (f"decided by the logic's DFE rule (code - 3.5 - h1 d[n-1] - h2 d[n-2] > 0, the first "
           f"mode) " if table is None else
           f"in the second mode, the trims placed by the logic, decided by its table (code >= "
           f"K, K = {' '.join(map(str, table))} for histories 00 01 10 11; model/flash2.py "
           f"decide) ")
        + f"on PRBS7 sent bits {first}..{last - 1} ({last - first} bits: the lane's transmitted bits after "
        f"its {SETTLE_BITS} settling bits, which hold every bit its checker counts; the model's "
        f"wave is the settled periodic PRBS7), noise on at seed 1 (the training's seed)")
    if r["errors0"]:
        say(f"timing_margin_ps is 0: the model makes {r['errors0']} errors at its own phase "
            f"{r['phase0']*ps:.2f} ps: no window")
    else:
        say(f"timing window (noise on): {r['lo']*ps:.2f} to {r['hi']*ps:.2f} ps, the error-free "
            f"phases contiguous with the model's own phase {r['phase0']*ps:.2f} ps (ps after "
            f"each bit's start on the pulse file's axis: t = 0 at the centre of bit 0's first "
            f"edge at the transmitter, modulo UI) on a grid of ts/{model_loop.TIMING_SUB} = "
            f"{r['step']*ps:.3f} ps stepped out from it until the first phase with an error on "
            f"each side ({r['fail_lo']*ps:.2f} ps: errors {r['fail_lo_errors']}, "
            f"{r['fail_hi']*ps:.2f} ps: errors {r['fail_hi_errors']}); width = the span of the "
            f"error-free phases (the edges lie within one step outside); the model holds "
            f"between its ts samples by linear interpolation of its buffer output; scan "
            f"{wdir}/scan_noise.txt")
    if q["errors0"]:
        say(f"timing_margin_nf_ps is 0: the noise-free model makes {q['errors0']} errors at "
            f"its own phase")
    else:
        say(f"timing_margin_nf_ps: the same with the model's noise off (noise_hold and "
            f"noise_comp 0): {q['lo']*ps:.2f} to {q['hi']*ps:.2f} ps (first errors at "
            f"{q['fail_lo']*ps:.2f} and {q['fail_hi']*ps:.2f} ps); scan {wdir}/scan_nf.txt")
    if z["errors0"]:
        say(f"timing_margin_ls_ps is 0: with the model's least-squares taps the model makes "
            f"{z['errors0']} errors at its own phase")
    else:
        say(f"timing_margin_ls_ps: the same as timing_margin_ps (noise on, seed 1) with the "
            f"model's own least-squares taps in place of the logic's, h1 "
            f"{model_loop.quantised(ls[0]):.4f}, h2 {model_loop.quantised(ls[1]):.4f} "
            + ("codes (rafter_ls_taps, printed by the training as ls_h1, ls_h2): "
               if table is None else
               f"codes (rafter_ls_taps over {TIMING_LS_WORDS} words at the offset calibration's "
               f"trims, seed 1; timing_ls_*_code): ")
            + f"{z['lo']*ps:.2f} "
            f"to {z['hi']*ps:.2f} ps. A tap changes a decision of the 3-bit codes only where "
            f"the taps' sum crosses a half code (code - 3.5 is a half-integer), so a width can "
            f"move between runs because the logic's LMS stopped on the other side of such a "
            f"step; this width keeps the taps of the model's own codes; scan "
            f"{wdir}/scan_ls.txt")
    say("timing phase: the model's own phase is the best phase of its noise-free eye of the "
        "buffer output over one PRBS7 period (the .ami's phase < 0), where the logic trained; "
        "the sweep starts there because the blocks bench has no lane: the lane sets its "
        "own phase from its transistor pre-run, and the lane bench prints where that phase "
        "falls in this window (timing_lane_*)")
    if table is not None:
        say(f"timing_margin_ls_ps in the second mode: the trims placed for the least-squares "
            f"taps ({' '.join(map(str, ls_trims))}) from the training's zero_i and live_i, "
            f"table {' '.join(map(str, ls_table))}")
    say("timing check: the logic itself (rtl/rafter_core in Verilator, tb/logic_bench.py "
        "replay, taps frozen" + (", second mode: --flash2, the taps and level written"
                                 if table is not None else "")
        + ") on the model's codes made the Python rule's decisions and "
        "counted no error at " + (", ".join(checked) if checked else "no phase (no window)"))
    say(("model_margin_mv: smallest |code - 3.5 - h1 d[n-1] - h2 d[n-2]|" if table is None else
         "model_margin_mv (second mode): smallest |code - K + 0.5| (K of the table)")
        + f" over the same bits at "
        f"the model's own phase with noise, in codes, times the model's ladder step "
        f"{lsb:.2f} mV at the ADC input (rafter_lsb_mv: the mean threshold step of its banks), "
        f"as the lane's margin_mv on the lane's codes; timing_cpu_s: process CPU of the three "
        f"sweeps ({figs['timing_phases']:.0f} model opens); timing_replay_cpu_s: the replays' CPU")
    return res


# the error rate of specification row a (ber_estimate): noise at the ADC input and jitter of
# the sampling clock, and the phases of its time-domain check, (side, log10 BER): the first
# phase out from the model's phase, early (-1) or late (+1), at which the estimate reaches that
BER_NOISE_IN = 1e-3          # V rms at the ADC input (volts at the buffer output)
BER_JITTER_UI = 0.02         # UI rms, Gaussian
BER_CHECKS = ((-1, -2.0), (-1, -3.0), (1, -2.0))
BER_CHECK_SEED = 1


def ber_estimate(ctx, loop, figures):
    """log10_ber: the statistical eye of the model just fitted (model/stat_eye.py) at the
    model's own phase, with the logic's trims and taps from its training on it, 1 mV rms at the
    ADC input and 0.02 UI rms jitter, the comparators' trimmed levels and their own noise; the
    bathtub across the UI; and its check against the model's own GetWave, which decides as the
    receiver does with the same noise, jitter, trims and taps, at phases where the estimate is
    1e-2 and 1e-3, counted by GetWave's PRBS7 checker.

    Both modes: the row's eye (log10_ber and everything beside it) is that of the mode the
    training ended in (the second: the placed trims and the training's table); beside it
    log10_ber_mode1 (the offset calibration's trims zero_i and the first mode's floor rule, the
    same taps) and, when the training ended in the second mode, log10_ber_mode2 (= log10_ber),
    and each mode's decision eye at the model's phase (decision_eye_mode1_mv, ...: stat_eye's
    decision_eye, noise and jitter off)."""
    import time
    import ami_run
    import stat_eye
    t = loop["train"]
    h1, h2 = t["h1"], t["h2"]
    trims = [int(t[f"trim_{i}"]) for i in range(14)]
    table, level = mode_table(loop)
    m = loop.get("mode")
    zero = m["zero"] if m else trims
    phase = loop["timing"]["noise"]["phase0"]
    wdir = os.path.join(ctx["dir"], "ber")
    os.makedirs(wdir, exist_ok=True)
    c0 = time.process_time()
    try:
        s = ami_run.SampleModel(loop["so"], loop["ami"], loop["channel"], BER_CHECK_SEED)
        try:
            # the second mode's slicers S0, S1 (and S2, S3) lie 2 |h1| apart, well within the
            # comparators' noise: its eye takes therm2bin's bubble cleanup (majority)
            eye = stat_eye.StatEye.from_model(s, trims, h1, h2, BER_NOISE_IN, BER_JITTER_UI,
                                              table=table, majority=table is not None)
            eye1 = eye if table is None else stat_eye.StatEye.from_model(
                s, zero, h1, h2, BER_NOISE_IN, BER_JITTER_UI)
        finally:
            s.close()
        modes = {1: eye1} if table is None else {1: eye1, 2: eye}
        by_mode = {k: (e.log10_ber(phase), e.decision_eye(phase)) for k, e in modes.items()}
        v, floored = eye.log10_ber(phase)
        v_np, floored_np = eye.log10_ber(phase, propagation=False)
        # beside the row's figure: the same eye with the buffer output's measured noise (the
        # fit's fit_fnoise .noise) in place of the specification's 1 mV at the ADC input
        noise = loop["noise"]
        eye_m = eye.with_noise(sigma_in=noise["noise_in_measured"])
        v_m, floored_m = eye_m.log10_ber(phase)
        # and the row's eye with noise_comp at the upper end of its 95 % interval (fit_cnoise's
        # count): how far the measurement's own uncertainty moves the row's figure
        nc_hi = float(noise["comp"]["noise_comp_ci"][1])
        eye_hi = eye.with_noise(noise_comp=nc_hi)
        v_hi, floored_hi = eye_hi.log10_ber(phase)
        ui, ts = eye.ui, eye.ts
        phases = phase + np.arange(-64, 65) * ts / 2          # phase +- 1 UI
        tub = eye.bathtub(phases)
        i_best = int(np.argmin(tub))
        cpu_stat = time.process_time() - c0
        # in the second mode GetWave is given the offset and live-ladder calibrations' trims
        # and places its comparators itself (stat_eye.getwave_leaves)
        checks = stat_eye.time_domain_checks(eye, loop["so"], loop["ami"], loop["channel"], wdir,
                                             trims if table is None else zero, phase,
                                             BER_CHECKS, seed=BER_CHECK_SEED, level=level,
                                             live=None if table is None else m["live"])
        for c in checks:
            if c["phase"] is not None and c["bits"] <= 0:
                raise BenchError(f"GetWave's PRBS7 checker did not lock at "
                                 f"{c['phase']*1e12:.3f} ps")
    except (RuntimeError, OSError, ValueError) as e:
        raise BenchError(f"the error-rate estimate on the model failed: {e}") from None
    ps = 1e12
    figs = {"log10_ber": v, "log10_ber_no_propagation": v_np, "ber_phase_ps": phase * ps,
            "ber_sigma_mv": eye.sigma * 1e3, "log10_ber_measured_noise": v_m,
            "ber_sigma_measured_noise_mv": eye_m.sigma * 1e3,
            "ber_noise_in_measured_mv": noise["noise_in_measured"] * 1e3,
            "ber_noise_comp_mv": eye.noise_comp * 1e3, "ber_noise_hold_mv": eye.noise_hold * 1e3,
            "log10_ber_noise_comp_hi": v_hi,
            "ber_centre_ps": phases[i_best] * ps,
            "log10_ber_centre": tub[i_best], "ber_cpu_s": cpu_stat,
            "ber_mode": 1 if table is None else 2}
    for k, ((vk, _), (de, lo1, lo0, _n)) in by_mode.items():
        figs.update({f"log10_ber_mode{k}": vk, f"decision_eye_mode{k}_mv": de * 1e3,
                     f"decision_margin_mode{k}_mv": min(lo1, lo0) * 1e3})
    figs.update({"decision_eye_mv": by_mode[figs["ber_mode"]][1][0] * 1e3})
    for i, c in enumerate(checks):
        if c["phase"] is None:
            continue
        figs.update({f"ber_check_{i}_phase_ps": c["phase"] * ps,
                     f"ber_check_{i}_log10_ber": c["log10"], f"ber_check_{i}_bits": c["bits"],
                     f"ber_check_{i}_errors": c["errors"], f"ber_check_{i}_expected": c["expected"],
                     f"ber_check_{i}_z": c["z"], f"ber_check_{i}_fano": c["fano"],
                     f"ber_check_{i}_lost": c["lost"]})
    figs.update({"ber_checks": len(checks), "ber_check_misses": sum(not c["ok"] for c in checks),
                 "ber_check_cpu_s": sum(c["cpu"] for c in checks)})
    for k, x in figs.items():
        figures[k] = x
        out(k, x)
    say(f"log10_ber: the statistical eye of the model just fitted ({loop['ami']}, pulse "
        f"{loop['channel']}; model/stat_eye.py) at the model's own phase {phase*ps:.2f} ps (the "
        f"best phase of its noise-free eye, where the logic trained and the timing window is "
        f"centred: the blocks bench has no lane), with the logic's trims "
        f"({' '.join(str(c) for c in trims)}) and taps h1 {stat_eye.quantised(h1):.4f}, h2 "
        f"{stat_eye.quantised(h2):.4f} codes from its training on that model (DFE thresholds K "
        f"{' '.join(str(int(k)) for k in eye.k_h)} for histories 00 01 10 11), "
        f"{BER_NOISE_IN*1e3:g} mV rms at the ADC input and {BER_JITTER_UI:g} UI rms Gaussian jitter "
        f"of the sampling clock, the comparators' levels at those trims and their own noise: "
        f"sigma = sqrt((th_gain x 1 mV)^2 + noise_hold^2 + noise_comp^2) = {eye.sigma*1e3:.3f} mV "
        f"at the held node; "
        + ("comparator K of the code's bank decides (bubbles through therm2bin neglected)"
           if table is None else
           "comparator K of the code's bank decides through therm2bin's bubble cleanup "
           "MAJ(c_(K-1), c_K, c_(K+1)) (the second mode's speculative slicers lie 2 |h1| "
           "apart), the three comparators' decisions independent")
        + f", mean over the 254 codes of two PRBS7 periods (both banks), the jitter summed "
        f"over -UI/2..UI/2; the DFE's history as a Markov chain, so error propagation is in "
        f"(log10_ber_no_propagation: with the previous decisions taken as correct)"
        + ("; the estimate is below the floor the sum resolves: printed the floor "
           f"{stat_eye.FLOOR_LOG10:g}" if floored or floored_np else ""))
    say(f"ber_mode: log10_ber, its checks and the figures beside it are the mode the training "
        f"ended in ({figs['ber_mode']}); log10_ber_mode1: the same eye in the first mode, the "
        f"offset calibration's trims ({' '.join(str(c) for c in zero)}) and the floor rule "
        f"K = {' '.join(str(int(k)) for k in eye1.k_h)} of the same taps"
        + (f"; log10_ber_mode2 = log10_ber: the placed trims and the training's table "
           f"{' '.join(map(str, table))}" if table is not None else "")
        + "; decision_eye_modeN_mv: that mode's decision eye at the model's phase, noise and "
        "jitter off (stat_eye decision_eye: each code's held value against the level of the "
        "comparator that decides it from its true history, the lowest over sent 1s plus the "
        "lowest over sent 0s, mV at the comparator inputs), decision_margin_modeN_mv the "
        "smaller of the two; decision_eye_mv: the row's mode's")
    for line in stat_eye.noise_provenance(noise, BER_NOISE_IN, "the specification's row a "
                                          "(ber_estimate: 1 mV rms at the ADC input)", eye.g):
        say(f"log10_ber's sigma: {line}")
    say(f"log10_ber_measured_noise: the same statistical eye, phase, trims, taps, jitter and "
        f"comparator and hold noise as log10_ber, with the buffer output's measured noise "
        f"{noise['noise_in_measured'] * 1e3:.3f} mV rms in place of the specification's "
        f"{BER_NOISE_IN * 1e3:g} mV: sigma {eye_m.sigma * 1e3:.3f} mV at the held node"
        + ("; below the floor the sum resolves: printed the floor" if floored_m else ""))
    say(f"log10_ber_measured_noise's input noise: {noise['from_in']}")
    say(f"log10_ber_noise_comp_hi: log10_ber's eye (1 mV at the ADC input) with noise_comp at "
        f"the upper end of its 95 % interval, {nc_hi * 1e3:.3f} mV (fit_cnoise's "
        f"{noise['comp']['decisions']} decisions), in place of {eye.noise_comp * 1e3:.3f} mV: "
        f"sigma {eye_hi.sigma * 1e3:.3f} mV"
        + ("; below the floor the sum resolves: printed the floor" if floored_hi else ""))
    say("ber_noise_comp_mv, ber_noise_hold_mv: the model's noise_comp and noise_hold (from its "
        ".ami, the fit's measured figures) that both estimates use; "
        "ber_noise_in_measured_mv: the fit's fit_fnoise figure")
    say(f"log10_ber_centre: the lowest of the bathtub (phase +- 1 UI in steps of ts/2), at "
        f"ber_centre_ps; plot bathtub_{ctx['corner']}.png")
    for i, c in enumerate(checks):
        if c["phase"] is None:
            say(f"ber_check_{i}: MISS: no phase for log10 BER {c['target']:g} "
                f"{'before' if c['side'] < 0 else 'after'} the model's phase: {c['reason']}")
            continue
        why = ""
        if c["lost"]:
            why = f"; MISS: its checker lost lock {c['lost']} times"
        elif not c["ok"]:
            why = (f"; MISS: the count is {c['z']:.2f} standard deviations from the estimate "
                   f"(beyond 3)")
        say(f"ber_check_{i}: GetWave of the same model (pyibis-ami AMI_Init, AMI_GetWave in "
            f"calls of 32 UI) deciding as the receiver does (trim, dfe_h1_code, dfe_h2_code, "
            + ("flash2 1, train 0, trim = zero_i, live_i, dfe_level_code (the second mode: "
               "GetWave places its comparators from them as the logic does), " if table is not None
               else "")
            + f"noise_in {BER_NOISE_IN:g} V, jitter_ui {BER_JITTER_UI:g}, seed {BER_CHECK_SEED}) on "
            f"PRBS7 from the bench channel's pulse at {c['phase']*ps:.3f} ps, where the estimate "
            f"is 10^{c['log10']:.3f}; its PRBS7 checker counted {c['errors']} errors in "
            f"{c['bits']} bits against {c['expected']:.1f} expected, standard deviation "
            f"{c['sd']:.1f} (from the Markov chain of the DFE's history, whose errors are not "
            f"independent: variance / mean {c['fano']:.2f}), z = {c['z']:.2f}{why}")
    plot_bathtub(ctx, phases, tub, phase, checks, ui)
    return {"log10_ber": v, "floored": floored, "checks": checks, "phases": phases, "tub": tub}


def plot_bathtub(ctx, phases, tub, phase, checks, ui):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    centre = phases[int(np.argmin(tub))]
    sel = np.abs(phases - centre) <= ui / 2 + 1e-18
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=100)
    ax.plot((phases[sel] - centre) * 1e12, tub[sel], color="tab:blue", label="statistical eye")
    ax.axvline((phase - centre) * 1e12, color="k", lw=0.8, ls="--", label="model's phase")
    for c in checks:
        if c["phase"] is None or c["errors"] <= 0:
            continue
        r = c["errors"] / c["bits"]
        ax.plot((c["phase"] - centre) * 1e12, np.log10(r), "o", color="tab:red", ms=4)
    ax.plot([], [], "o", color="tab:red", ms=4, label="GetWave, counted")
    ax.axhline(-12, color="tab:gray", lw=0.8, ls=":", label="limit 1e-12")
    ax.set_xlabel("sampling phase from the eye centre (ps)")
    ax.set_ylabel("log10 BER")
    ax.set_title(f"RAFTER model bathtub, {ctx['corner']}: 1 mV rms, 0.02 UI rms", fontsize=9)
    ax.legend(fontsize=7, loc="upper center")
    fig.tight_layout()
    fig.savefig(os.path.join(ctx["dir"], f"bathtub_{ctx['corner']}.png"))
    plt.close(fig)


def plot_training(ctx, trace):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not os.path.isfile(trace):
        raise BenchError(f"no training trace {trace}")
    d = np.loadtxt(trace, comments="#", ndmin=2)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.step(d[:, 0], d[:, 1], where="post", label="h1")
    ax.step(d[:, 0], d[:, 2], where="post", label="h2")
    ax.step(d[:, 0], d[:, 3], where="post", label="data level")
    ax.set_xlabel("750 MHz word clocks from reset")
    ax.set_ylabel("code units (ladder steps)")
    ax.legend()
    ax.set_title(f"RAFTER training on the model, {ctx['corner']} (rtl/rafter_core, sign-data LMS)")
    fig.tight_layout()
    fig.savefig(os.path.join(ctx["dir"], f"training_{ctx['corner']}.png"))
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# lane
# ---------------------------------------------------------------------------------------------
def prbs_t0():
    import prbs
    return prbs.T0


def tx_bits():
    import prbs
    n = SETTLE_BITS + LOCK_BITS + COMPARE_BITS + SPARE_BITS
    return np.array(prbs.prbs7(n), dtype=int)


def stimulus(ctx, wdir, bits, ck_delay):
    """Bench lines: supply, reference current, phases, transmitter and channel.

    The supply net is `vsup`, not `vdd`: on an instance line of more than about 95 nodes
    (rafter_lane has 108) ngspice's numparam takes a node named like the parameter `vdd` for
    that parameter and makes it a node `{vdd}` of its own, which leaves the lane unpowered.
    """
    import prbs
    pattern = prbs.write_pattern(os.path.join(wdir, "tx_pattern.sp"), bits)
    vdd = ctx["vdd"]
    half = T_CK / 2
    tr = 5e-12
    lines = [
        "* bench: supply, 20 uA reference, ideal 6 GHz phases, PRBS7 transmitter, channel",
        "Vsup vsup 0 {vdd}",
        "Iref 0 iref dc 20u",
        f"Vck0 ck0 0 PULSE(0 {vdd} {ck_delay:.6e} {tr} {tr} {half - tr:.6e} {T_CK:.6e})",
        f"Vck180 ck180 0 PULSE(0 {vdd} {ck_delay + half:.6e} {tr} {tr} {half - tr:.6e} {T_CK:.6e})",
        f".include {pattern}",
        "Xtx txp txn 0 tx_driver",
        "Xch txp txn padp padn 0 channel",
    ]
    return "\n".join(lines)


def lane(ctx, figures, behavioural=False):
    if behavioural:
        say("behavioural bring-up: the blocks figures are not measured and no model is fitted "
            "on stand-ins; the logic decides with taps 0 and the trims at code 16")
        loop = None
    else:
        loop = lane_blocks(ctx, figures)
    wdir = os.path.join(ctx["dir"], "lane")
    os.makedirs(wdir, exist_ok=True)
    vdd = ctx["vdd"]
    bits = tx_bits()
    tstop = len(bits) * decide.UI + prbs_t0()
    cpu_total = 0.0

    # 1. the sampling phase: the front end alone (term, ctle, bias, buffer, both th with their
    #    clock chains as loads) on the same pattern; best phase of the buffer output, and the
    #    delay of the th clock chain, so that the bench phases put the hold edge at the best phase.
    th_sizes = th_clock_sizes(ctx)     # the lane's own th clock chains, read from its netlist
    pre = "\n".join([
        f"* RAFTER lane phase pre-run, corner {ctx['corner']}",
        includes(ctx, parents=False),
        stimulus(ctx, wdir, bits, 0.0),
        "Xterm padp padn 0 rx_term",
        "Xctle padp padn ctp ctn vsup 0 ctle",
        "Xbias iref vbn vsup 0 rx_bias",
        "Xbuf ctp ctn bufp bufn vbn vsup 0 rx_buf",
        f"Xcka ck0 cka vsup 0 clkbuf {th_sizes['Xckth_a']} wscale={{wire_th}}",
        f"Xckb ck180 ckb vsup 0 clkbuf {th_sizes['Xckth_b']} wscale={{wire_th}}",
        "Xtha bufp bufn cka thap than vsup 0 th wscale={wire_th}",
        "Xthb bufp bufn ckb thbp thbn vsup 0 th wscale={wire_th}",
        ".save v(bufp) v(bufn) v(ck0) v(cka)",
        GSHUNT,
        SOLVER,
        f".tran {STEP} {tstop:.6e}",
        ".control", "run", "write pre.raw", ".endc", ".end", ""])
    with stage("pre_run"):
        _, cpu = run_ngspice(pre, wdir, "pre")
        cpu_total += cpu
        w = read_tran(os.path.join(wdir, "pre.raw"), tstop)
        t = w["time"]
        vbuf = w["v(bufp)"] - w["v(bufn)"]
        first = SETTLE_BITS + LOCK_BITS
        last = first + COMPARE_BITS
        delays = np.arange(0, 40 * decide.UI, 0.5e-12)
        eye_pre, d_best, _ = decide.eye_height(t, vbuf, bits, first, last, delays)
        f_ck = decide.crossings(t, w["v(ck0)"], vdd / 2, rising=False)
        f_ka = decide.crossings(t, w["v(cka)"], vdd / 2, rising=False)
        f_ka = f_ka[f_ka > f_ck[2]]
        d_chain = float(np.median([f_ka[np.searchsorted(f_ka, x)] - x for x in f_ck[3:-3]]))
        # hold edge of bank a at d_best + k UI: ck0 falls at ck_delay + T/2 + k T
        ck_delay = (d_best - T_CK / 2 - d_chain) % decide.UI + decide.UI
    say(f"sampling phase: front-end pre-run eye {eye_pre*1e3:.1f} mV at delay "
        f"{d_best*1e12:.1f} ps; th clock chain {d_chain*1e12:.1f} ps; ck0 starts at "
        f"{ck_delay*1e12:.1f} ps")
    if loop and loop["timing"]:
        lane_phase_in_window(loop["timing"]["noise"], d_best, figures)

    # 2. the whole lane
    trims = []
    for bank in "ab":
        for k in range(1, 8):
            trims += [f"t{bank}{k}_{i}" for i in range(5)]
    # the logic's trims at the end of its training on this corner's model: its calibration's in
    # the first mode, the placed ones in the second (code 16 on stand-ins)
    codes16 = [16] * 14
    tcode = [int(loop["train"][f"trim_{i}"]) for i in range(14)] if loop else codes16
    tsrc = []
    for n in trims:
        bank, k, bit = n[1], int(n[2]), int(n[4])
        c = tcode[(0 if bank == "a" else 7) + k - 1]
        tsrc.append(f"V{n} {n} 0 {{vdd}}" if (c >> bit) & 1 else f"V{n} {n} 0 0")
    # seed-1 threshold mismatch on every comparator device, the draws that the fit used
    if behavioural:
        alters = []
    else:
        import mismatch
        alters = mismatch.alter_lines(mismatch.draws(1), lambda b, k: f"xlane.xf{b}.xc{k}")
    outs = [f"d{b}{s}_{k}" for b in "ab" for s in range(4) for k in range(3)]
    ports = ("padp padn ck0 ck180 iref cal " + " ".join(trims) + " "
             + " ".join(outs) + " ckw vsup 0")
    saves = ["v(xlane.bufp)", "v(xlane.bufn)", "v(ckw)", "i(vsup)", "v(iref)",
             "v(ck0)", "v(ck180)", "i(vck0)", "i(vck180)"] + [f"v({o})" for o in outs]
    if not behavioural:
        saves += [f"v(xlane.xf{b}.r{k})" for b in "ab" for k in range(1, 8)]
        saves += lane_margin.SAVES      # held nodes and comparator clocks (bench/lane_margin.py)
    deck = "\n".join([
        f"* RAFTER transistor lane, corner {ctx['corner']}",
        includes(ctx, parents=True),
        stimulus(ctx, wdir, bits, ck_delay),
        "* trims as the logic's training left them on the model (mode "
        + (str(loop["mode"]["mode"]) if loop and loop.get("mode") else "1") + "), calibration off",
        "* trim codes (index 0..13): " + " ".join(str(c) for c in tcode),
        *tsrc,
        "Vcal cal 0 0",
        "Xlane " + ports + " rafter_lane",
        ".save " + " ".join(saves),
        GSHUNT,
        SOLVER,
        f".tran {STEP} {tstop:.6e}",
        ".control",
        "* seed-1 delvtrand of every comparator device (bench/mismatch.py)" if alters else "*",
        *alters,
        *ngrun.tran_control(tstop, "lane.raw", PROGRESS_EVERY), ".endc", ".end", ""])
    with stage("lane_transient"):
        try:
            _, cpu = run_ngspice(deck, wdir, "lane", progress=("lane transient", tstop, len(bits)))
            gear = 0
        except BenchError as e:
            if "timestep too small" not in str(e).lower():
                raise
            say(f"lane transient: the trapezoidal rule stopped ({str(e).splitlines()[-1].strip()});"
                " the same deck again with Gear's rule (SOLVER_GEAR)")
            deck = deck.replace("\n" + SOLVER + "\n", "\n" + SOLVER_GEAR + "\n", 1)
            _, cpu = run_ngspice(deck, wdir, "lane_gear",
                                 progress=("lane transient (Gear)", tstop, len(bits)))
            gear = 1
        out("lane_solver_gear", gear)
        say("lane_solver_gear: 1 when the lane's waveforms are Gear's (the trapezoidal run "
            "stopped on a time step too small), 0 when they are the trapezoidal rule's; "
            "cpu_s_per_bit counts the run that made them")
        cpu_total += cpu
        cpu_lane = cpu
        w = read_tran(os.path.join(wdir, "lane.raw"), tstop)
        for v in saves:
            if v not in w:
                raise BenchError(f"vector {v} missing from lane.raw")
    with stage("analysis"):
        analyse(ctx, w, bits, figures, cpu_total, wdir, loop, cpu_lane)


def lane_phase_in_window(r, d_best, figures):
    """Where the lane's hold phase (the front-end pre-run's best delay, at which the bench puts
    bank a's hold edge) falls in the model's timing window, on the model's time axis."""
    ui = decide.UI
    lane_phase = (d_best - prbs_t0()) % ui
    offset = (lane_phase - r["phase0"] + ui / 2) % ui - ui / 2
    figs = {"timing_lane_phase_ps": lane_phase * 1e12, "timing_lane_offset_ps": offset * 1e12}
    if r["errors0"] == 0:
        at = r["phase0"] + offset
        figs.update({"timing_lane_in_window": int(r["lo"] <= at <= r["hi"]),
                     "timing_lane_to_early_edge_ps": (at - r["lo"]) * 1e12,
                     "timing_lane_to_late_edge_ps": (r["hi"] - at) * 1e12})
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say(f"timing_lane_phase_ps: the pre-run's best delay {d_best*1e12:.1f} ps less the "
        f"transmitter's bit-0 start {prbs_t0()*1e12:.0f} ps, modulo UI: the lane's hold phase on "
        f"the model's axis; timing_lane_offset_ps: it less the model's own phase "
        f"{r['phase0']*1e12:.2f} ps, within half a UI; in_window and the distances to the "
        f"edges of the model's window (noise on) at this corner")


def analyse(ctx, w, bits, figures, cpu_total, wdir, loop, cpu_lane):
    vdd = ctx["vdd"]
    t = w["time"]
    ts, codes = decide.capture_words(w, vdd, t_settle=2 * decide.TW)
    # causality: the first code of the first word was sent before that word was captured, and
    # the whole path delays it by less than one PRBS7 period, so the window of lags is unique
    lag_max = int(np.floor(ts[0] / decide.UI))
    lag, corr, runner = decide.align(codes, bits, range(lag_max - 126, lag_max + 1))
    if corr <= 0 or corr < 1.5 * abs(runner):
        raise BenchError(f"no clear alignment of the codes with PRBS7 (best {corr:.2f}, "
                         f"next {runner:.2f})")
    # code n decides sent bit n + lag; the logic gets whole ckw periods of codes whose sent bits
    # the transmitter sent (after its last bit it holds the level, which is no PRBS)
    n_words = min(len(codes), len(bits) - lag) // 8
    # (the row prbs_bits judges how many the checker counted; this only stops a run that
    # cannot even lock)
    if n_words * 8 + lag < SETTLE_BITS + LOCK_BITS:
        raise BenchError(f"the run captured {len(codes)} codes (latency {lag} bits): too few "
                         f"for the checker to lock after the settling bits")
    lane_codes = codes[:n_words * 8]
    h1 = loop["train"]["h1"] if loop else 0.0
    h2 = loop["train"]["h2"] if loop else 0.0
    # the mode the training ended in decides the lane's codes: in the second, the logic's replay
    # is the second mode's (CTRL.force2 and freeze, the taps and level written) and the Python
    # cross-check decides by the training's table
    table, level = mode_table(loop) if loop else (None, None)
    build = loop["build"] if loop else os.path.join(ctx["dir"], "logic_build")
    try:
        errors, nbits, dec_rtl, _ = model_loop.replay(os.path.join(ctx["dir"], "replay"),
                                                      lane_codes, h1, h2, build, level=level)
    except model_loop.LoopError as e:
        raise BenchError(str(e)) from None
    if nbits <= 0:
        raise BenchError("the logic's PRBS checker did not lock on the lane's decisions")
    # the checker counts whole 750 MHz words after lock, up to the last decided word: the
    # counted decisions are the last nbits of the decisions file
    idx = np.array(sorted(dec_rtl))
    if len(idx) < nbits or np.any(np.diff(idx) != 1):
        raise BenchError(f"the replay's decisions are not {nbits} consecutive indices")
    counted = idx[-nbits:]
    sent = counted + lag                                    # sent-bit indices
    if sent[0] < SETTLE_BITS:
        raise BenchError(f"the checker counted bits from sent bit {sent[0]}, inside the "
                         f"settling of the first {SETTLE_BITS}")
    d_rtl = np.array([dec_rtl[i] for i in counted])
    py_errors = int(np.sum(d_rtl != bits[sent]))
    # the same DFE in Python with the same (register-quantised) taps, from the decisions the
    # logic made just before the counted bits
    first = counted[0]
    prev = tuple(2 * dec_rtl[first - k] - 1 if first - k in dec_rtl else 1 for k in (1, 2))
    d_py, y = model_loop.dfe_decisions(lane_codes[counted], h1, h2, prev, table)
    differ = int(np.sum(d_py != d_rtl))
    if py_errors != errors or differ:
        raise BenchError(f"the cross-check disagrees with the logic: checker {errors} errors, "
                         f"Python {py_errors} against the sent bits, {differ} decisions of the "
                         f"Python DFE differ from the logic's")
    comp = sent
    # margin_codes_mv (the margin_mv of before 347be58): the DFE's variable in codes times
    # this run's ladder step (mean over both banks' taps)
    sel_t = (t >= comp[0] * decide.UI) & (t <= (comp[-1] + 1) * decide.UI)
    if loop:
        steps = [np.mean((w[f"v(xlane.xf{b}.r7)"] - w[f"v(xlane.xf{b}.r1)"])[sel_t]) / 3
                 for b in "ab"]
        lsb = float(np.mean(steps))
        lsb_from = (f"this run's ladder taps, (r7 - r1)/3 of banks a and b: "
                    f"{steps[0]*1e3:.2f} and {steps[1]*1e3:.2f} mV")
    else:
        lsb = decide.LSB_MV * 1e-3
        lsb_from = "the nominal tt step (stand-ins have no ladder taps)"
    margin_codes = float(np.min(np.abs(y))) * lsb * 1e3
    lane_mode = 1 if table is None else 2
    # margin_mv: the held voltage at each counted bit's comparator edge against the threshold
    # of the comparator that decides it (bench/lane_margin.py)
    mfigs, mfrom = decision_margin(w, vdd, lane_codes, np.repeat(ts, 8)[:len(lane_codes)],
                                   counted, lag, dec_rtl, bits, h1, h2, loop, wdir, table=table)
    # eye at the buffer output, before the DFE, over the compared bits
    vbuf = w["v(xlane.bufp)"] - w["v(xlane.bufn)"]
    delays = np.arange(0, 40 * decide.UI, 0.5e-12)
    eye, d_best, eyes = decide.eye_height(t, vbuf, bits, comp[0], comp[-1] + 1, delays)
    # energy: every source that feeds the lane (not the transmitter)
    t0 = comp[0] * decide.UI
    t1 = (comp[-1] + 1) * decide.UI
    p = (-vdd * w["i(vsup)"] + 20e-6 * w["v(iref)"]
         - w["v(ck0)"] * w["i(vck0)"] - w["v(ck180)"] * w["i(vck180)"])
    p_mean = decide.mean_power(t, p, t0, t1)
    cm = float(np.mean(0.5 * (w["v(xlane.bufp)"] + w["v(xlane.bufn)"])[(t >= t0) & (t <= t1)]))
    # the stand-ins of the bring-up draw no supply current (their levels are the parameter vdd)
    if (not ctx.get("behavioural") and p_mean < 0.5e-3) or not 0.2 * vdd < cm < 0.9 * vdd:
        raise BenchError(f"the lane is not powered as it should be: {p_mean*1e3:.3f} mW, buffer "
                         f"output common mode {cm:.3f} V")
    energy = p_mean / 12e9 * 1e12
    figs = {"lane_mode": lane_mode, "errors": errors, "bits": nbits, "python_errors": py_errors,
            "eye_mv": eye * 1e3,
            **mfigs, "margin_codes_mv": margin_codes, "lsb_mv": lsb * 1e3,
            "energy_pj_bit": energy,
            "power_mw": p_mean * 1e3, "align_offset_bits": lag, "cpu_seconds": cpu_total,
            "lane_cpu_seconds": cpu_lane, "cpu_s_per_bit": cpu_lane / len(bits),
            "simulated_bits": len(bits)}
    model_from = None
    if loop:
        import ami_run
        import stat_eye
        try:
            res = ami_run.run_getwave(loop["so"], loop["ami"], loop["channel"], bits,
                                      overrides=stat_eye.getwave_off_overrides(loop["ami"]))
        except (RuntimeError, OSError, ValueError) as e:
            raise BenchError(f"the model's GetWave failed: {e}") from None
        m_eye, m_delay, _ = ami_run.model_eye(res, bits, comp[0], comp[-1] + 1)
        figs.update({"model_eye_mv": m_eye * 1e3,
                     "model_eye_error_pct": abs(m_eye - eye) / eye * 100,
                     "model_cpu_seconds": res["cpu_seconds"]})
        model_from = (f"model_eye_mv: the model of this corner ({loop['ami']}, fitted in this "
                      f"run) through pyibis-ami: AMI_Init and AMI_GetWave (DFE off) on the pad "
                      f"wave of the same {len(bits)} PRBS7 bits from the bench channel's pulse "
                      f"({loop['channel']}); buffer output, lowest 1 minus highest 0 over the "
                      f"same sent bits {comp[0]}..{comp[-1]} at its best delay "
                      f"({m_delay*1e12:.1f} ps); model_eye_error_pct = |model - transistor| / "
                      f"transistor; model_cpu_seconds: AMI_Init + AMI_GetWave CPU time for those "
                      f"bits, beside lane_cpu_seconds of the transistor lane")
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say(f"lane_mode: the mode the lane's codes are decided and judged in, the one the training "
        f"ended in ({lane_mode}: "
        + ("the first mode, the floor rule of the taps" if table is None else
           f"the second mode: replay --flash2 with the training's taps and level "
           f"{level:.4f} codes, the DFE's table {' '.join(map(str, table))}") + ")")
    say(f"errors, bits: the logic's own PRBS7 checker (rtl/rafter_core in Verilator, "
        f"tb/logic_bench.py replay) over the decisions of its DFE, taps frozen at "
        + ("what its training found on this corner's model" if loop else "0 (bring-up)")
        + f" (h1 {model_loop.quantised(h1):.4f}, h2 "
        f"{model_loop.quantised(h2):.4f} codes), calibration and adaptation skipped; codes "
        f"da*/db* sampled {decide.TW/2*1e12:.0f} ps after each ckw rise, {n_words} ckw periods; "
        f"the checker counted sent bits {comp[0]}..{comp[-1]} (code n is sent bit n + "
        f"{lag}; correlation {corr:.2f}, next best {runner:.2f})")
    say(f"python_errors: the logic's decisions against the sent PRBS7 bits over the same bits, "
        f"counted in Python; a Python DFE with the same taps "
        + ("" if table is None else "and the training's table (model/flash2.py decide) ")
        + f"made the same decisions ({differ} differ)")
    say(f"trims in the lane: {' '.join(str(int(loop['train'][f'trim_{i}'])) for i in range(14))}"
        + (" (the logic's calibration on the model)" if table is None else
           " (placed by the logic in the second mode at the training's end)")
        + "; seed-1 delvtrand on every comparator device"
        if loop else "trims at code 16, no mismatch (behavioural bring-up)")
    say(("margin_codes_mv (margin_mv before 347be58): smallest |code - 3.5 - h1 d[n-1] - "
         "h2 d[n-2]|" if table is None else
         "margin_codes_mv (second mode): smallest |code - K + 0.5| (K of the training's table)")
        + f" over the counted bits, in codes, times the ladder step {lsb*1e3:.2f} mV at "
        f"the ADC input ({lsb_from})")
    for line in mfrom:
        say(line)
    say(f"eye_mv: v(xlane.bufp)-v(xlane.bufn), lowest 1 minus highest 0 over the compared bits "
        f"at the best of {len(delays)} delays ({d_best*1e12:.1f} ps)")
    if model_from:
        say(model_from)
    say(f"buffer output common mode {cm:.3f} V over the compared bits")
    say(f"energy_pj_bit: mean power of vsup (vdd), iref and both phases from {t0*1e9:.3f} to "
        f"{t1*1e9:.3f} ns, over 12 Gb/s")
    say(f"cpu_seconds: ngspice CPU time of the pre-run and the lane at corner {ctx['corner']}; "
        f"cpu_s_per_bit: the lane's transient alone over its {len(bits)} simulated bits")
    plots(ctx, w, vbuf, bits, comp, d_best, wdir)


def edge_inner(detail):
    """(bank, k, mV, bracket half-width mV) of the inner comparators' level less edge
    (bench/lane_margin.py); the eye leaves few held values near them, so the bracket is wide."""
    out = []
    for b, name in enumerate(lane_margin.BANKS):
        for k in (3, 4, 5):
            ef = detail["banks"][b]["edge_fit"][k]
            out.append((name, k, 1e3 * (ef["level"] - ef["dec"][0]), 1e3 * ef["dec"][1]))
    return out


def decision_margin(w, vdd, lane_codes, code_times, counted, lag, dec, bits, h1, h2, loop,
                    wdir=None, table=None):
    """margin_mv and its companions from bench/lane_margin.py: each counted bit's held voltage
    at its bank's comparator edge against the threshold (the fit's ladder threshold plus its
    offset at the logic's trim) of the comparator that the logic's DFE makes decide it (table:
    the second mode's K per history; None, the first mode's floor rule); and each comparator's
    threshold as placed less its target (lane_place_err_i_mv, lane_margin.place_errors)."""
    if not loop:
        return {}, ["margin_mv: not measured on the behavioural stand-ins (no fit, no "
                    "comparator thresholds): bring-up only"]
    trims = [int(loop["train"][f"trim_{i}"]) for i in range(14)]
    try:
        # the margin's inputs, kept beside the run's waves so that bench/lane_margin.py can be
        # run again on them (python3 bench/lane_margin.py DIR/lane/margin_inputs.npz)
        views = loop["mode"]["views"] if loop.get("mode") else None
        if wdir:
            lane_margin.keep_inputs(os.path.join(wdir, "margin_inputs.npz"), w, vdd,
                                    lane_codes, code_times, counted, lag, dec, bits, h1, h2,
                                    loop["ami"], trims, loop["live"]["thr_ladder"], table=table,
                                    views=views)
        lv, thr, off = lane_margin.fit_levels(loop["ami"], trims)
        figs, worst, figs_detail = lane_margin.lane_margin(w, vdd, lane_codes, code_times,
                                                           counted, lag, dec, bits, h1, h2,
                                                           thr, off, loop["live"]["thr_ladder"],
                                                           table=table)
        import flash2
        perr = lane_margin.place_errors(lv, thr, views or flash2.first_mode_views())
        figs.update({f"lane_place_err_{i}_mv": e for i, e in perr.items()})
        figs["lane_place_err_max_mv"] = max(abs(e) for e in perr.values())
    except (lane_margin.MarginError, ValueError, OSError) as e:
        raise BenchError(f"the decision margin failed: {e}") from None
    bank = "ab"[worst["bank"]]
    notes = [
        f"margin_mv: smallest over the {figs['margin_bits']:.0f} counted bits decided by a "
        f"comparator of (held - threshold) x (2 b - 1), b the sent bit, in mV at the comparator "
        f"inputs: held = v(xlane.th{{a,b}}_p) - v(xlane.th{{a,b}}_n) where the comparator "
        f"decides: its mean over the deciding comparator's own integration window at that edge "
        f"(from its tail's turn-on, xp/xn {lane_margin.INT_START:g} vdd down, until its latch "
        f"takes over, on/op {lane_margin.REGEN_DROP:.3g} vdd down; v(xlane.xf{{a,b}}.xcK.*); "
        f"{figs['margin_window_start_ps']:.1f} to {figs['margin_window_end_ps']:.1f} ps after "
        f"the clock's 50 % rise on average, {figs['margin_no_window']:.0f} edges of a "
        f"comparator without a window): a StrongARM integrates its pair's current difference "
        f"over that window, and the fit's switching points are of steady inputs; "
        f"margin_edge50_mv: the same at the 50 % rise of the bank's comparator clock (the "
        f"figure before 2d4ed72); margin_int_end_mv: at the window's end; the comparator is "
        + ("K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8) of rtl/rafter_dfe.sv (the first mode) "
           if table is None else
           f"K of the training's table {' '.join(map(str, table))} (the second mode, for "
           f"histories 00 01 10 11) ")
        + f"from the logic's own two previous decisions (decision = code >= K, comparator K's own on a "
        f"thermometer code); its threshold = the model's thr_K (fit_live: its switching point "
        f"at code 16 with the ladder live less that in calibration) plus its switching point at "
        f"the logic's trim (fit_comp, seed-1 mismatch, linear between its trim codes), read "
        f"from {loop['ami']}",
        f"lane_place_err_i_mv: each comparator's threshold as the lane runs it (the model's "
        f"thr + sp at its trim, as above) less its target (the training's view V_k: "
        + ("k - 4 codes in the first mode, so that it is the offset the trim leaves"
           if table is None else "the second mode's targets of the training's taps")
        + f") times its own ladder step thr_i / (k - 4), mV; the spare (4) is not placed; "
        f"lane_place_err_max_mv the largest |error| "
        f"({figs['lane_place_err_max_mv']:.2f} mV): "
        + ", ".join(f"{'ab'[i // 7]}{i % 7 + 1} {figs[f'lane_place_err_{i}_mv']:+.2f}"
                    for i in range(14) if i % 7 != 3) + " mV",
        f"margin_mv at sent bit {worst['bit']} (code index {worst['code_index']}, sent "
        f"{worst['sent']}, code {worst['code']}, decided {worst['decision']}), bank {bank}, "
        f"comparator {worst['comparator']} (trim index {worst['index']}, trim "
        f"{trims[worst['index']]}), fired at {worst['time']*1e9:.4f} ns: held "
        f"{worst['held']*1e3:.2f} mV against its threshold {worst['level']*1e3:.2f} mV "
        f"(ladder {thr[worst['index']]*1e3:.2f} + offset {off[worst['index']]*1e3:.2f} mV)",
        f"margin_lane_taps_mv: the same with the lane's own ladder taps at each firing instant "
        f"(v(xlane.xf{{a,b}}.r1..r7)) in place of the fit's ladder (fit_th's operating point), "
        f"their move weighed as fit_live weighs the ladder; the lane's r_k - r_(8-k) are at most "
        f"{figs['margin_thr_lane_vs_fit_mv']:.2f} mV from the fit's (margin_thr_lane_vs_fit_mv); "
        f"margin_early_mv, margin_late_mv: the same with the held voltage read "
        f"{-lane_margin.SHIFTS[0]*1e12:.0f} ps before and {lane_margin.SHIFTS[1]*1e12:.0f} ps "
        f"after each edge (the held node moves around the edge)",
        f"margin edges: each bank's codes matched to its comparator edges at the offset where "
        f"the code that the held voltage gives against the fit's seven levels is nearest the "
        f"captured code (mean |difference| over the seven comparators "
        f"{figs['margin_match_all_codes_a']:.2f} codes in bank a, "
        f"{figs['margin_match_all_codes_b']:.2f} in bank b, the next offset "
        f"{figs['margin_match_next_codes']:.2f}; on the comparators that decide under the DFE "
        f"(margin_match_codes_a/b) {figs['margin_match_codes_a']:.2f} and "
        f"{figs['margin_match_codes_b']:.2f}; all seven equal for "
        f"{figs['margin_match_a']*100:.1f} % and {figs['margin_match_b']*100:.1f} % of the "
        f"codes); fire to capture {figs['margin_fire_to_capture_min_ps']:.0f} to "
        f"{figs['margin_fire_to_capture_max_ps']:.0f} ps; margin_against_decision_bits: counted "
        f"bits whose held voltage was on the other side of the fit's threshold than the "
        f"decision made; margin_no_comparator_bits: counted bits with K = 0 or 8 (no distance)",
        f"margin_edge_{{a,b}}{{1,2,6,7}}_mv: each outer comparator's level in the model (its "
        f"threshold plus its offset at the trim) less its edge in the lane's codes: the held "
        f"value at its decision instant at which code >= k changes over the bank's codes "
        f"matched to their edges (the middle of the interval of thresholds that misclassify the "
        f"fewest codes; its largest half-width margin_edge_bracket_max_mv); "
        f"margin_edge_outer_max_mv the largest |distance| (aim 3 mV: signoff/pending "
        f"model_outer_levels) over those whose edge the codes show (margin_edge_outer_missing: "
        f"those that no code crosses, printed nan), margin_edge_outer_max_edge50_mv the same "
        f"with the held value at the clock's 50 % rise; inner comparators' distances (a, b; +- the bracket's "
        f"half-width, wide where the eye leaves no held value near the level): "
        + ", ".join(f"{b}{k} {d:+.2f} +- {h:.2f}" for b, k, d, h in edge_inner(figs_detail))
        + " mV",
    ]
    return figs, notes


def plots(ctx, w, vbuf, bits, comp, d_best, wdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ui = decide.UI
    for m in comp:
        t0 = d_best + (m - 1) * ui
        sel = (t >= t0) & (t <= t0 + 2 * ui)
        ax.plot((t[sel] - t0) * 1e12, vbuf[sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(ui * 1e12, color="k", lw=0.8, ls="--")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("buffer output, differential (mV)")
    ax.set_title(f"RAFTER eye at the buffer output, {ctx['corner']}, {len(comp)} PRBS7 bits")
    fig.tight_layout()
    fig.savefig(os.path.join(ctx["dir"], f"eye_{ctx['corner']}.png"))
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--behavioural", action="store_true",
                    help="bring-up only: the stand-ins of bench/behavioural as leaves")
    ap.add_argument("--corner", default="tt", help="with --behavioural")
    ap.add_argument("--dir", help="with --behavioural: the run folder")
    ap.add_argument("--parents", help="with --behavioural: folder of the parent blocks")
    args = ap.parse_args(argv)
    ctx = corner_context(args)
    figures = {}
    try:
        if args.bench == "blocks":
            blocks(ctx, figures)
        else:
            lane(ctx, figures, behavioural=args.behavioural)
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    profile_total()
    return 0


if __name__ == "__main__":
    sys.exit(main())
