"""The loop that makes RAFTER what it is, at one corner (bench code, not product IP):

    block simulations of the corner -> the model of that corner (model/fit.py)
    -> the logic trains on it (offset calibration, then the DFE; tb/logic_bench.py, the RTL in
       Verilator with the model through DPI-C)
    -> the transistor lane runs with the trims that the logic found, and the logic's DFE, its
       taps frozen at what it found on the model, decides the lane's codes (replay()).

Every step runs in the bench's own run folder; a failed step raises LoopError (the bench then
exits non-zero), except that a training that does not end in `trained` is reported as such:
its train_clocks is the bench's cap, a lower bound of the true figure (the row fails on it).
"""
import concurrent.futures
import os
import re
import signal
import subprocess
import sys
import tempfile
import threading
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
PY = sys.executable
LOGIC_BENCH = os.path.join(ROOT, "tb", "logic_bench.py")
# word clocks (750 MHz) the training may run on the model before the bench stops it; above the
# specification's 150000 so that a slow training is measured, not cut at the limit
TRAIN_CAP = 400000


class LoopError(RuntimeError):
    pass


def printed(text):
    """The `name = value` lines of a tool's output, as floats (the last of each name)."""
    vals = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text):
        vals[m.group(1)] = float(m.group(2))
    return vals


def run_child(cmd, cwd, timeout):
    """Run cmd to its end; returns (exit code, stdout, stderr, CPU s). The CPU is the child's
    own user + system time with every process it waited for, from os.wait4 on its pid: the
    builds run beside the fit's ngspice decks in threads, and the process-wide children's times
    (RUSAGE_CHILDREN) would mix them. A run past timeout seconds is killed and raises
    subprocess.TimeoutExpired."""
    with tempfile.TemporaryFile() as fo, tempfile.TemporaryFile() as fe:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fo, stderr=fe)
        state = {"reaped": False, "killed": False}
        lock = threading.Lock()

        def kill():
            # by pid, not Popen.kill(): that polls first, and a poll that reaps the child would
            # leave the wait4 below no child (the lock keeps a reaped pid from the signal)
            with lock:
                if not state["reaped"]:
                    state["killed"] = True
                    os.kill(proc.pid, signal.SIGKILL)

        timer = threading.Timer(timeout, kill)
        timer.daemon = True
        timer.start()
        try:
            _pid, status, usage = os.wait4(proc.pid, 0)
        finally:
            with lock:
                state["reaped"] = True
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        if state["killed"]:
            raise subprocess.TimeoutExpired(cmd, timeout)
        fo.seek(0)
        fe.seek(0)
        out = fo.read().decode(errors="replace")
        err = fe.read().decode(errors="replace")
    return proc.returncode, out, err, usage.ru_utime + usage.ru_stime


def run_tool(cmd, cwd, log, timeout, cpu=None):
    """Run one tool (run_child) with its output kept in log; returns its stdout. cpu: None, or
    a list to which the child's own CPU seconds are appended (a failed run's too)."""
    code, out, err, used = run_child(cmd, cwd, timeout)
    if cpu is not None:
        cpu.append(used)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + out + "\n--- stderr\n" + err)
    if code != 0:
        raise LoopError(f"{os.path.basename(cmd[1]) if len(cmd) > 1 else cmd[0]} failed "
                        f"(exit {code}); log {log}:\n{out[-1500:]}\n{err[-1500:]}")
    return out


# what a training with the second mode asked for (CTRL.flash2; tb/logic_bench.py train
# without --first-mode) prints beside the first mode's names (the names of the shared design): the mode it
# ended in, whether the second mode was refused, the DFE's table and views, the offset and
# live-ladder calibrations' trims (trim_i are the trims at the end: the placed ones in the
# second mode) and the placement's error
FLASH2_NAMES = (["mode", "refused"] + [f"table_{s}" for s in range(4)]
                + [f"view_{k}" for k in range(1, 8)] + [f"zero_{i}" for i in range(14)]
                + [f"live_{i}" for i in range(14)] + ["place_err_max_mv"])


def train(wdir, ami, channel, build_dir, seed=1, cpu=None, flash2=True):
    """The logic trains on the model (tb/logic_bench.py train: with CTRL.flash2 set, so that
    the training ends in the second mode unless it is refused; flash2 False: train
    --first-mode, without it). Returns its printed figures, the trace file and the output text.
    cpu: None, or a list that gets the run's CPU s."""
    os.makedirs(wdir, exist_ok=True)
    cmd = [PY, LOGIC_BENCH, "train", "--ami", ami, "--channel", channel, "--out", wdir,
           "--build", build_dir, "--seed", str(seed)] + ([] if flash2 else ["--first-mode"])
    text = run_tool(cmd, ROOT, os.path.join(wdir, "train.log"), timeout=1800, cpu=cpu)
    vals = printed(text)
    need = ["train_clocks", "h1", "h2", "level"] + [f"trim_{i}" for i in range(14)]
    if flash2:
        need += FLASH2_NAMES
    miss = [k for k in need if k not in vals]
    if miss:
        raise LoopError(f"the training printed no {', '.join(miss)} (log {wdir}/train.log)")
    if flash2:
        train_mode(vals)        # a table that is not its views' is a broken training
    trace = os.path.join(wdir, "trace.txt")
    if not os.path.isfile(trace):
        raise LoopError(f"the training wrote no {trace}")
    return vals, trace, text


def quantised(tap):
    """A tap as the register holds it (signed, 10 fractional bits of a code)."""
    return round(tap * 1024) / 1024


def train_mode(vals):
    """The mode a training ended in, from its printed names: a dict with mode (1 or 2), refused,
    table (K per history s = 2 d[n-1] + d[n-2]), views ({k: V_k}, taps' format), zero, live
    (14 trims each), trims (the trims at the end: the placed ones in the second mode), and the
    taps in the taps' format. The printed table must be model/flash2.py's dfe_table of the
    printed views and taps (the logic's choice of slicer, bit for bit), and in the first mode
    the views must be the first mode's (k - 4 codes): otherwise LoopError. A training printed
    without the second mode's names (flash2 not asked) is the first mode."""
    import flash2
    h1, h2 = int(round(vals["h1"] * flash2.CODE)), int(round(vals["h2"] * flash2.CODE))
    level = int(round(vals["level"] * flash2.CODE))
    trims = [int(vals[f"trim_{i}"]) for i in range(14)]
    if "mode" not in vals:
        views = flash2.first_mode_views()
        return {"mode": 1, "refused": 0, "table": flash2.dfe_table(views, h1, h2),
                "views": views, "zero": trims, "live": None, "trims": trims,
                "taps_int": (level, h1, h2), "printed": False}
    mode = int(vals["mode"])
    if mode not in (1, 2):
        raise LoopError(f"the training printed mode {vals['mode']:g}: 1 or 2 expected")
    views = {k: int(vals[f"view_{k}"]) for k in range(1, 8)}
    table = [int(vals[f"table_{s}"]) for s in range(4)]
    if mode == 1 and views != flash2.first_mode_views():
        raise LoopError(f"the training ended in the first mode with views {views}, not the "
                        f"first mode's (k - 4 codes)")
    want = flash2.dfe_table(views, h1, h2)
    if table != want:
        raise LoopError(f"the training's DFE table {table} is not flash2.dfe_table of its views "
                        f"and taps ({want})")
    return {"mode": mode, "refused": int(vals["refused"]), "table": table, "views": views,
            "zero": [int(vals[f"zero_{i}"]) for i in range(14)],
            "live": [int(vals[f"live_{i}"]) for i in range(14)], "trims": trims,
            "taps_int": (level, h1, h2), "printed": True}


def replay(wdir, codes, h1, h2, build_dir, cpu=None, level=None):
    """The lane's codes through the logic: taps h1, h2 (code units) written through the
    registers, calibration and adaptation skipped. codes: flat array, eight a ckw period in
    time order. level: None, the first mode; a data level (code units), the second mode
    (tb/logic_bench.py replay --flash2 --level: CTRL.force2 and CTRL.freeze, the taps and the
    level written, so that the logic's DFE decides by the second mode's table of those taps).
    Returns (errors, bits, decisions {index: 0/1}, text); a checker that lost its lock while it
    counted raises LoopError. cpu: None, or a list that gets the run's CPU s."""
    os.makedirs(wdir, exist_ok=True)
    n = len(codes) // 8
    path = os.path.join(wdir, "lane_codes.txt")
    with open(path, "w") as f:
        f.write("# codes of the transistor lane, one ckw period a line, a0 b0 a1 b1 a2 b2 a3 b3\n")
        for w in range(n):
            f.write(" ".join(str(int(c)) for c in codes[8 * w:8 * w + 8]) + "\n")
    cmd = [PY, LOGIC_BENCH, "replay", "--codes", path, "--h1", repr(h1), "--h2", repr(h2),
           "--out", wdir, "--build", build_dir]
    if level is not None:
        cmd += ["--flash2", "--level", repr(float(level))]
    text = run_tool(cmd, ROOT, os.path.join(wdir, "replay.log"), timeout=900, cpu=cpu)
    vals = printed(text)
    for k in ("errors", "bits", "lock_lost") + (() if level is None else ("mode",)):
        if k not in vals:
            raise LoopError(f"the replay printed no {k} (log {wdir}/replay.log)")
    # the mode the logic decided in (printed `mode`) must be the one asked for
    want = 1 if level is None else 2
    if "mode" in vals and vals["mode"] != want:
        raise LoopError(f"the replay decided in mode {vals['mode']:g}, not {want} "
                        f"(log {wdir}/replay.log)")
    # the checker's count holds only for one unbroken lock: lock_lost (set by a locked word
    # with more than 4 wrong bits while the counters count, cleared only by clear or reset)
    # makes errors and bits no figure of the lane. (Its lock flag read after the codes end
    # is not: the words after the file are not the lane's.)
    if vals["lock_lost"] != 0:
        raise LoopError(f"the logic's PRBS checker lost its lock on the lane's decisions "
                        f"(lock_lost {vals['lock_lost']:.0f}): its count is not one unbroken "
                        f"lock (log {wdir}/replay.log)")
    dec = {}
    with open(os.path.join(wdir, "decisions.txt")) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                i, d = line.split()[:2]
                dec[int(i)] = int(d)
    if not dec:
        raise LoopError(f"the replay wrote no decisions ({wdir}/decisions.txt)")
    return int(vals["errors"]), int(vals["bits"]), dec, text


def dfe_decisions(codes, h1, h2, d_prev, table=None):
    """The same DFE in Python (the cross-check), from the two decisions before (d_prev = (s[-1],
    s[-2]), +-1). table None (the first mode): decide 1 when code - 3.5 - h1 d[n-1] - h2 d[n-2]
    > 0, taps as the registers hold them, y = that difference. table (K per history s =
    2 d[n-1] + d[n-2], bits; the training's printed table_s): model/flash2.py decide, code >=
    K, y = code - K + 0.5 (the code's distance from the decision's edge; in the first mode's
    table that is not the difference above, whose decisions it makes all the same). Returns
    (decisions 0/1, y in codes)."""
    if table is not None:
        import flash2
        b1, b2 = (1 if d_prev[0] > 0 else 0), (1 if d_prev[1] > 0 else 0)
        codes = [int(c) for c in codes]
        dec = np.array(flash2.decide(codes, list(table), b1, b2), dtype=int)
        hist = [b2, b1] + list(dec)
        y = np.array([c - table[2 * hist[n + 1] + hist[n]] + 0.5 for n, c in enumerate(codes)])
        return dec, y
    h1, h2 = quantised(h1), quantised(h2)
    p1, p2 = d_prev
    dec = np.empty(len(codes), dtype=int)
    y = np.empty(len(codes))
    for n, c in enumerate(codes):
        y[n] = c - 3.5 - h1 * p1 - h2 * p2
        dec[n] = 1 if y[n] > 0 else 0
        p2, p1 = p1, 2 * dec[n] - 1
    return dec, y


# ---------------------------------------------------------------------------------------------
# the timing margin: the window of sampling phases in which the model makes no error
# ---------------------------------------------------------------------------------------------
TIMING_SUB = 4          # phase grid: the model's ts / 4 (its own phase search's step)
TIMING_LEAD = 16        # codes decided before the counted bits, from the true bits before them


def model_codes(s, trims, ncodes):
    """The next ncodes codes of a SampleModel (from code 0 of a fresh one) with the given 14
    trims, calibration and idle off: a flat array, code m = 8 w + j."""
    for i, c in enumerate(trims):
        s.set_trim(i, int(c))
    s.set_cal(0)
    s.set_idle(0)
    return s.words((ncodes + 7) // 8).reshape(-1)


def model_errors(codes, sent, latency, h1, h2, first, last, table=None):
    """The logic's DFE rule (dfe_decisions, taps as the registers hold them; with table, the
    second mode's: code >= K of the table) on the model's codes: code m decides sent bit m +
    latency. Decides sent bits first - TIMING_LEAD .. last - 1,
    starting from the true bits before them, and counts errors over first .. last - 1.
    sent: the sent bits (0/1), indexable by sent-bit index. Returns (errors, smallest |y| in
    codes over the counted bits)."""
    n0 = first - TIMING_LEAD
    m0, m1 = n0 - latency, last - latency
    if m0 < 0 or m1 > len(codes) or n0 < 2:
        raise LoopError(f"codes {m0}..{m1} of {len(codes)} do not cover sent bits {n0}..{last}")
    d = 2 * np.asarray(sent) - 1
    dec, y = dfe_decisions(codes[m0:m1], h1, h2, (d[n0 - 1], d[n0 - 2]), table)
    err = dec[TIMING_LEAD:] != np.asarray(sent[first:last])
    return int(np.sum(err)), float(np.min(np.abs(y[TIMING_LEAD:])))


def timing_window(so, ami, channel, trims, h1, h2, sent, first, last, wdir, noise=True, seed=1,
                  sub=TIMING_SUB, table=None):
    """The window of hold phases around the model's own phase in which the model, with these
    trims and the logic's taps h1, h2 (code units), makes no error on sent bits first..last-1;
    table: None, the first mode's DFE rule; the second mode's table (K per history), decided by
    it (model_errors), with the trims the placed ones.

    The model's own phase and latency come from the sample API opened on the files as they are
    (the .ami's phase: negative, the best phase of its noise-free eye). The phase then steps by
    ts / sub away from it on each side (model/ami_run.py PhaseOpener: code m held at phase + m
    UI, its bank and its sent bit unchanged) until the first phase with an error; the window is
    the error-free phases between, its width the span of those phases. noise False: the .ami's
    noise_hold and noise_comp set to 0. Returns a dict (phases in s)."""
    import ami_run
    import time
    c0 = time.process_time()
    s0 = ami_run.SampleModel(so, ami, channel, seed)
    phase0 = s0.phase_ps() * 1e-12
    latency = s0.latency()
    ncodes = last - latency + 8
    ref = model_codes(s0, trims, ncodes)
    for n in range(first - TIMING_LEAD - 2, last):
        if s0.sent_bit(n) != sent[n]:
            s0.close()
            raise LoopError(f"the model's sent bit {n} is not the lane's: not the same PRBS7")
    s0.close()
    over = {} if noise else {"noise_hold": 0.0, "noise_comp": 0.0}
    op = ami_run.PhaseOpener(so, ami, channel, wdir, phase0, over)
    step = op.ts / sub
    ui = op.ui

    def run(phase):
        s = op.open(phase, seed)
        try:
            codes = model_codes(s, trims, ncodes)
        finally:
            s.close()
        e, m = model_errors(codes, sent, latency, h1, h2, first, last, table)
        return e, m, codes

    e0, m0, codes0 = run(phase0)
    if noise and not np.array_equal(codes0, ref):
        raise LoopError("the model opened at its own phase through the phase sweep gave other "
                        "codes than the model as it is: the sweep is not the model")
    scanned = [(phase0, e0, m0)]
    codes_at = {0: codes0}
    edges = {}
    for side in (-1, 1):
        last_ok, first_bad, bad_err = (0 if e0 == 0 else None), None, None
        i = 1
        while e0 == 0:
            if i * step > ui + 1e-15:
                raise LoopError(f"no error within one UI {'before' if side < 0 else 'after'} "
                                f"the model's phase: the sweep is broken")
            e, m, codes = run(phase0 + side * i * step)
            scanned.append((phase0 + side * i * step, e, m))
            if e:
                first_bad, bad_err = side * i, e
                break
            last_ok = side * i
            codes_at[side * i] = codes
            i += 1
        edges[side] = (last_ok, first_bad, bad_err)
    scanned.sort()
    res = {"phase0": phase0, "latency": latency, "step": step, "ui": ui, "errors0": e0,
           "margin0_codes": m0, "scanned": scanned, "opens": op.opens + 1, "noise": noise,
           "cpu_s": time.process_time() - c0, "ncodes": ncodes}
    if e0:
        res.update(width=0.0, lo=None, hi=None)
        return res
    lo_i, hi_i = edges[-1][0], edges[1][0]
    res.update(width=(hi_i - lo_i) * step, lo=phase0 + lo_i * step, hi=phase0 + hi_i * step,
               fail_lo=phase0 + edges[-1][1] * step, fail_hi=phase0 + edges[1][1] * step,
               fail_lo_errors=edges[-1][2], fail_hi_errors=edges[1][2],
               codes_lo=codes_at[lo_i], codes_hi=codes_at[hi_i], codes0=codes0)
    return res


def write_scan(path, res, note):
    """The phases that a timing_window() run decided, with their errors, as a text file."""
    with open(path, "w") as f:
        f.write(f"# {note}\n# phase_ps offset_ps errors min_abs_y_codes\n")
        for ph, e, m in res["scanned"]:
            f.write(f"{ph*1e12:.4f} {(ph - res['phase0'])*1e12:.4f} {e} {m:.4f}\n")
    return path


def replay_check(wdir, codes, sent, latency, h1, h2, build_dir, cpu=None, table=None,
                 level=None):
    """The logic itself (replay(): rtl/rafter_core in Verilator, taps frozen) on a run of the
    model's codes: its decisions over the bits its checker counted must be the Python rule's
    (dfe_decisions from the logic's own two decisions before; in the second mode, table and
    level given, the replay is the second mode's and the rule flash2.decide by that table), and
    its error count the Python count against the sent bits (code m decides sent bit m +
    latency). Returns (errors, bits). cpu: None, or a list that gets the replay's CPU s."""
    n = len(codes) // 8 * 8
    errors, nbits, dec, _ = replay(wdir, codes[:n], h1, h2, build_dir, cpu=cpu, level=level)
    if nbits <= 0:
        raise LoopError(f"the logic's checker did not lock on the model's codes ({wdir})")
    idx = np.array(sorted(dec))
    if len(idx) < nbits or np.any(np.diff(idx) != 1):
        raise LoopError(f"the replay's decisions are not {nbits} consecutive indices ({wdir})")
    counted = idx[-nbits:]
    first = int(counted[0])
    if first < 2 or first - 1 not in dec or first - 2 not in dec:
        raise LoopError(f"the replay made no decisions before its counted bits ({wdir})")
    prev = tuple(2 * dec[first - k] - 1 for k in (1, 2))
    d_py, _ = dfe_decisions(np.asarray(codes)[counted], h1, h2, prev, table)
    d_rtl = np.array([dec[i] for i in counted])
    py_err = int(np.sum(d_rtl != np.array([sent[i + latency] for i in counted])))
    if np.any(d_py != d_rtl) or py_err != errors:
        raise LoopError(f"the logic's decisions on the model's codes are not the Python rule's "
                        f"({int(np.sum(d_py != d_rtl))} differ; checker {errors} errors, Python "
                        f"{py_err}; {wdir})")
    return errors, nbits


def build_logic(run_dir, build_dir, cpu=None):
    """tb/logic_bench.py build: the RTL and the model in Verilator (the training reuses it).
    cpu: None, or a list that gets the build's CPU s."""
    run_tool([PY, LOGIC_BENCH, "build", "--out", run_dir, "--build", build_dir], ROOT,
             os.path.join(run_dir, "logic_build.log"), timeout=1800, cpu=cpu)


# model/ami_run.py build() (make -C model/ami OUT=...) in a child Python of its own, so that
# its CPU is the child's own (run_child) while the fit's decks run beside it
BUILD_MODEL = ("import sys; sys.path.insert(0, sys.argv[1]); import ami_run\n"
               "try:\n    print(ami_run.build(sys.argv[2]))\n"
               "except RuntimeError as e:\n    sys.exit(f'model build: {e}')")


def build_model(outdir, cpu=None):
    """The model's library (model/ami_run.py build) in outdir; returns the .so's path. cpu:
    None, or a list that gets the build's CPU s."""
    code, out, err, used = run_child([PY, "-c", BUILD_MODEL, os.path.join(ROOT, "model"),
                                      outdir], ROOT, timeout=1800)
    if cpu is not None:
        cpu.append(used)
    lines = out.strip().splitlines()
    if code != 0 or not lines or not os.path.isfile(lines[-1]):
        raise LoopError(f"the model's build failed (exit {code}):\n{out[-1500:]}\n{err[-1500:]}")
    return lines[-1]


def _own_cpu():
    """This process's own CPU seconds, all its threads (not its children)."""
    t = os.times()
    return t.user + t.system


def _built(fn, *args):
    """fn(*args, cpu=list) in a pool thread: (its result, its children's CPU s, the thread's own
    CPU s, wall s)."""
    c0, w0 = time.thread_time(), time.monotonic()
    cpu = []
    res = fn(*args, cpu=cpu)
    return res, sum(cpu), time.thread_time() - c0, time.monotonic() - w0


def corner_model(ctx, say):
    """Fit the model of this corner from the blocks bench's own simulations, build it and the
    logic, and train the logic on it. Prints the fit's figures and the training's; returns a
    dict with the files and the logic's taps and trims."""
    import fit as model_fit
    import fit_decks
    import ngrun
    corner = ctx["corner"]
    mdir = os.path.join(ctx["dir"], "model")
    os.makedirs(mdir, exist_ok=True)
    build_dir = os.path.join(ctx["dir"], "logic_build")
    # the logic's Verilator bench and the model's library depend on no simulation: they are
    # built while the fit's decks run (the pool's end waits for both, on a failed fit too).
    # The stages' CPU (profile): the decks' from the fit's own per-deck CPU (sim["cpu"], each
    # ngspice child's wait4), the builds' from their children's wait4 and their threads' own
    # time; the process's own time in the window (the fit's Python, the decks' readers) is the
    # fit decks' while they run and the fit's after, less the builds' threads'
    prof = []
    own0, w0 = _own_cpu(), time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        logic_built = pool.submit(_built, build_logic, ctx["dir"], build_dir)
        model_built = pool.submit(_built, build_model, os.path.join(mdir, "lib"))
        try:
            sim = fit_decks.simulate(os.path.join(mdir, "fit"), ctx["header"], ctx["netlist"],
                                     corner)
            own1, w1 = _own_cpu(), time.monotonic()
            params = model_fit.fit(sim)
            note = [f"RAFTER receiver model, generated by model/fit.py from bench/fit_decks.py's "
                    f"ngspice decks at corner {corner}, wire_th {ctx['wire_th']:g}, in the bench "
                    f"run {ctx['dir']} (do not edit)"]
            ami = model_fit.write_ami(params, os.path.join(mdir, f"rafter_rx_{corner}.ami"), note)
            channel = model_fit.write_channel(sim, os.path.join(mdir, f"channel_{corner}.txt"),
                                              note)
            checks = model_fit.check(sim, params)
        except (ngrun.BenchError, model_fit.FitError, OSError, ValueError) as e:
            raise LoopError(f"the model's fit failed: {e}") from e
        w2 = time.monotonic()
        _, cpu_l, own_l, wall_l = logic_built.result()
        so, cpu_m, own_m, wall_m = model_built.result()
    own3, w3 = _own_cpu(), time.monotonic()
    decks = float(sum(sim["cpu"].values()))
    prof.append(("fit_decks", decks + (own1 - own0), w1 - w0,
                 f"{len(sim['cpu'])} decks {decks:.1f} CPU s (bench/fit_decks.py Runner), "
                 f"Python {own1 - own0:.1f}"))
    prof.append(("fit", own3 - own1 - own_l - own_m, w2 - w1, "model/fit.py fit, write, check"))
    prof.append(("builds", cpu_l + cpu_m + own_l + own_m, max(wall_l, wall_m),
                 f"logic {cpu_l:.1f} CPU s in {wall_l:.1f} s, model {cpu_m:.1f} CPU s in "
                 f"{wall_m:.1f} s, beside the fit decks (the pool's end {w3 - w0:.1f} s after "
                 f"its start)"))
    figs = {f"fit_{name}" if not name.startswith("fit_") else name: value
            for name, value, _ in checks}
    srcs = [src for _, _, src in checks]
    for part in ("ac", "cap", "dc", "pulse", "th", "comp", "live", "noise"):
        srcs.append(sim[part]["from"])
    srcs.append(f"model files of this corner: {ami}, {channel}")
    tdir = os.path.join(ctx["dir"], "train")
    own4, w4, tcpu = _own_cpu(), time.monotonic(), []
    try:
        vals, trace, _ = train(tdir, ami, channel, build_dir, cpu=tcpu)
        trained = True
    except LoopError as e:
        log = os.path.join(tdir, "train.log")
        text = open(log).read() if os.path.exists(log) else ""
        vals = printed(text)
        if vals.get("state") != 5:          # not the logic's FAIL state: a broken run
            raise
        trained = False
        trace = os.path.join(tdir, "trace.txt")
    prof.append(("training", sum(tcpu) + _own_cpu() - own4, time.monotonic() - w4,
                 "tb/logic_bench.py train"))
    return {"ami": ami, "channel": channel, "so": so, "build": build_dir, "trace": trace,
            "cm_hold": float(sim["th"]["cm_hold"]), "live": sim["live"], "noise": sim["noise"],
            "trained": trained, "train": vals, "figures": figs, "from": srcs, "profile": prof}
