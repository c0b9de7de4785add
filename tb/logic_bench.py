#!/usr/bin/env python3
"""RAFTER logic bench: rtl/rafter_core in Verilator, the model (model/ami) through DPI-C.

Sub-commands (every one builds the bench first, into OUT/build, unless --build names a
folder that already holds a build of the same sources):

  train  --ami F --channel F --out DIR [--seed N]
         reset, full training on the model; prints `name = value` lines (train_clocks, h1, h2,
         level in code units, trim_0..trim_13, state, cause, ...) and writes DIR/trace.txt
         (word clock, h1, h2, level) for the training plot. If the logic does not train, it
         prints no train_clocks and exits 1.
  replay --codes F --h1 X --h2 X --out DIR
         codes file: one line per ckw period, eight codes 0..7 in time order (a0 b0 a1 b1 a2
         b2 a3 b3), '#' lines skipped. Taps written through the registers (code units,
         rounded to 1/1024), calibration and adaptation skipped, taps frozen. Prints the
         checker's `errors` and `bits` and writes DIR/decisions.txt: "index decision" a line,
         index = 8 x line + position in the codes file (lines start at 0).
  checks --ami-dir D --out DIR
         the logic bench: trains on the model of each corner found in D (rafter_rx_tt.ami
         with channel_tt.txt, ..._ss, ..._ff) and runs the checks below; prints one line per
         check, then `failures = N` and `checks = M`. Exits non-zero when a build or a run
         fails (a check that can't run is a failure too).

--model-dir (default model/ami) names the model's sources: the files of SRCS in its Makefile
are compiled into the bench. Verilator from the machine, -j 2 (the project's limit).

Tolerances of the checks, and why:
  taps vs rafter_ls_taps: 0.1 code for h1, h2 and the level (the aim of the issue that made
    the LMS sign-data). The logic's sign-data LMS has the least-squares fit as its fixed
    point; what is left is its wander at the small step (mu = 2^-10 a sample: about
    sqrt(mu / 2) times the 0.3 to 0.4 code rms error, under 0.01 code rms), the taps' Q6
    truncation in its error (under 1/64 code) and the difference between the training's codes
    and the 4096 words that rafter_ls_taps fits afterwards.
    Each corner prints its taps beside the least-squares ones (h1_tt, ls_h1_tt, ...).
  trims vs rafter_best_trim: within one code (the brief's bound; the vote resolves the
    toggling point to one trim step at the comparator noise), also with one comparator moved
    next to an end of its trim (calend cases).
  train_clocks: at most 150000 (the specification's limit), and each state within its own
    time-out.
  time-outs: each fires no sooner than its time-out and at most 4 word clocks after it
    (timed at the ports: the registered start, the state's own pipeline, the registered
    fail_o), so that a time-out that fires early fails as surely as one that fires late.
"""
import argparse
import hashlib
import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB_SV = ROOT / "tb" / "rafter_tb.sv"
TB_DPI = ROOT / "tb" / "rafter_dpi.cpp"
TB_INC = ROOT / "tb" / "rafter_bus_write.svh"     # included by both benches
# the package first, then the modules (one a file)
RTL_FILES = ["rafter_pkg.sv", "rafter_icg.sv", "rafter_clkbuf.sv", "rafter_clkdiv2.sv", "rafter_rst_sync.sv",
             "rafter_rst_fall.sv", "rafter_gray2bin.sv", "rafter_deser.sv", "rafter_dfe.sv",
             "rafter_lms.sv", "rafter_cal.sv", "rafter_prbs_chk.sv", "rafter_seq.sv",
             "rafter_regs.sv", "rafter_core.sv"]
CORNERS = ["tt", "ss", "ff"]
TRAIN_LIMIT = 150000          # the specification's training row
TAP_TOL = 0.1                 # code units (see the docstring)
TRIM_TOL = 1                  # trim codes
STATE = {0: "IDLE", 1: "CAL", 2: "ADAPT", 3: "CHECK", 4: "TRAINED", 5: "FAIL"}
CAUSE = {0: "none", 1: "cal_end_low", 2: "cal_end_high", 3: "cal_timeout",
         4: "adapt_timeout", 5: "adapt_level", 6: "lock_timeout", 7: "prbs_errors",
         8: "lock_lost"}
RUN_TIMEOUT = 900             # seconds for one bench run
BUILD_TIMEOUT = 1200


class BenchError(RuntimeError):
    """A build or run that failed: the bench exits non-zero."""


# ------------------------------------------------------------------------------ build
def model_sources(model_dir):
    """The model's C++ sources: SRCS of model_dir/Makefile (the model's own list)."""
    mk = Path(model_dir) / "Makefile"
    if not mk.is_file():
        raise BenchError(f"no Makefile in {model_dir}: cannot tell the model's sources")
    m = re.search(r"^SRCS\s*:?=\s*(.+)$", mk.read_text(), re.M)
    if not m:
        raise BenchError(f"{mk}: no SRCS line")
    srcs = [Path(model_dir) / s for s in m.group(1).split()]
    for s in srcs:
        if not s.is_file():
            raise BenchError(f"model source {s} missing")
    return srcs


def _digest(paths, extra):
    h = hashlib.sha256()
    for p in paths:
        h.update(str(p).encode())
        h.update(Path(p).read_bytes())
    h.update(extra.encode())
    return h.hexdigest()


def build(bdir, model_dir, jobs=2):
    """Verilate and compile the bench into bdir; return the binary. Reuses a build of the
    same sources (digest of every source, the model headers, the Verilator version and the
    command)."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    model_dir = Path(model_dir).resolve()
    srcs = model_sources(model_dir)
    hdrs = sorted(model_dir.glob("*.h"))
    rtl = [RTL / f for f in RTL_FILES]
    for f in rtl + [TB_SV, TB_DPI, TB_INC]:
        if not f.is_file():
            raise BenchError(f"missing {f}")
    ver = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout.strip()
    bdir = Path(bdir).resolve()
    exe = bdir / "obj" / "rafter_tb"
    stamp = bdir / "stamp"
    cmd = ["verilator", "--binary", "-j", str(jobs), "--timescale", "1ps/1ps",
           "--top-module", "rafter_tb", "-Mdir", str(bdir / "obj"), "-o", "rafter_tb",
           f"-I{TB_INC.parent}"]
    cmd += [str(f) for f in rtl] + [str(TB_SV), str(TB_DPI)] + [str(s) for s in srcs]
    # -O0 throughout (Verilator's OPT_FAST/OPT_SLOW/OPT_GLOBAL too): with Verilator 5.046 the
    # build took 43 s wall at -O2 and 15 s at -O0, and the runs of `checks` 1 s and 3 s
    # (measured when this was chosen): every bench run builds once and then runs seconds, so
    # the compiler's time is what counts
    cmd += ["-CFLAGS", f"-std=c++17 -O0 -I{model_dir}",
            "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    # the digest covers the sources, the model's headers, the Verilator version and this
    # command (other flags are another build)
    digest = _digest(rtl + [TB_SV, TB_DPI, TB_INC] + srcs + hdrs, ver + "\n" + " ".join(cmd))
    if exe.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
        print(f"# build: reused {bdir} ({ver})")
        return exe
    if bdir.exists():
        shutil.rmtree(bdir)
    bdir.mkdir(parents=True)
    t0 = time.time()
    log = bdir / "build.log"
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        try:
            r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, timeout=BUILD_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"verilator build timed out after {BUILD_TIMEOUT} s (log {log})")
    if r.returncode != 0 or not exe.is_file():
        tail = "".join(open(log).readlines()[-30:])
        raise BenchError(f"verilator build failed (exit {r.returncode}), log {log}:\n{tail}")
    stamp.write_text(digest + "\n")
    print(f"# build: {bdir} in {time.time() - t0:.0f} s ({ver})")
    return exe


# ------------------------------------------------------------------------------ runs
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def run_tb(exe, name, plusargs, out):
    """Run one scenario; its stdout goes to out/name.log. Returns the name = value dict."""
    log = Path(out) / f"{name}.log"
    cmd = [str(exe)] + [f"+{a}" for a in plusargs]
    t0 = time.time()
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=RUN_TIMEOUT, cwd=out)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: the bench run timed out after {RUN_TIMEOUT} s")
    log.write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    vals = {}
    for ln in r.stdout.splitlines():
        m = LINE.match(ln)
        if m:
            vals[m.group(1)] = m.group(2)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-10:])
        raise BenchError(f"{name}: bench exited {r.returncode} (log {log}):\n{tail}")
    if vals.get("end") != vals.get("mode"):
        raise BenchError(f"{name}: the bench did not reach its end (log {log})")
    vals["_seconds"] = f"{time.time() - t0:.2f}"
    return vals


def num(v, key):
    if key not in v:
        raise BenchError(f"the bench printed no {key}")
    return float(v[key])


def read_codes(path):
    lines = []
    for ln in Path(path).read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        c = [int(x) for x in s.split()]
        if len(c) != 8 or min(c) < 0 or max(c) > 7:
            raise BenchError(f"{path}: bad codes line {s!r}")
        lines.append(c)
    return lines


def read_decisions(path):
    dec = {}
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        i, d = ln.split()
        i = int(i)
        if i in dec:
            raise BenchError(f"{path}: index {i} written twice")
        dec[i] = int(d)
    return dec


def dfe_mismatches(codes, dec, h1, h2):
    """Decisions checked against the rule code - 3.5 - h1 d[n-1] - h2 d[n-2] > 0 with the
    previous two decisions of the file (d = +-1); returns (compared, mismatches)."""
    flat = [c for line in codes for c in line]
    n_cmp = bad = 0
    for i in sorted(dec):
        if i - 1 in dec and i - 2 in dec:
            d1 = 1.0 if dec[i - 1] else -1.0
            d2 = 1.0 if dec[i - 2] else -1.0
            want = 1 if flat[i] - 3.5 - h1 * d1 - h2 * d2 > 0 else 0
            n_cmp += 1
            bad += want != dec[i]
    return n_cmp, bad


# ------------------------------------------------------------------------------ commands
def cmd_train(a, exe):
    out = Path(a.out).resolve()
    v = run_tb(exe, "train", ["mode=train", f"ami={Path(a.ami).resolve()}",
                              f"channel={Path(a.channel).resolve()}", f"seed={a.seed}",
                              f"trace={out / 'trace.txt'}"], out)
    trained = v["state"] == "4"
    # train_clocks only when trained: the counter stops in FAIL, and that count must not
    # stand for a training time
    keys = (["train_clocks"] if trained else []) + ["h1", "h2", "level"] + \
        [f"trim_{i}" for i in range(14)] + ["state", "cause", "fail_index", "mission_errors",
                                            "mission_bits", "ls_h1", "ls_h2", "ls_level"]
    for k in keys:
        print(f"{k} = {v[k]}")
    print(f"# state {STATE.get(int(v['state']), '?')}, cause {CAUSE.get(int(v['cause']), '?')}; "
          f"trace {out / 'trace.txt'}; log {out / 'train.log'}; {v['_seconds']} s")
    if not trained:
        print("error: the logic did not train (no train_clocks printed)", file=sys.stderr)
    return 0 if trained else 1


def cmd_replay(a, exe):
    out = Path(a.out).resolve()
    codes = Path(a.codes).resolve()
    read_codes(codes)
    v = run_tb(exe, "replay", ["mode=replay", f"codes={codes}", f"h1={a.h1!r}", f"h2={a.h2!r}",
                               f"decisions={out / 'decisions.txt'}"], out)
    for k in ["errors", "bits", "lock", "lock_lost", "codes_lines", "h1_written", "h2_written"]:
        print(f"{k} = {v[k]}")
    print(f"# decisions {out / 'decisions.txt'}; log {out / 'replay.log'}; {v['_seconds']} s")
    return 0


class Checks:
    def __init__(self):
        self.n = 0
        self.failed = 0
        self.figures = {}      # printed as name = value after the checks

    def check(self, name, ok, detail):
        self.n += 1
        if not ok:
            self.failed += 1
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}", flush=True)


def corner_checks(ck, exe, out, ami, channel, corner):
    d = out / corner
    d.mkdir(parents=True, exist_ok=True)
    v = run_tb(exe, "train", ["mode=train", f"ami={ami}", f"channel={channel}", "seed=1",
                              f"trace={d / 'trace.txt'}", f"codes_out={d / 'codes.txt'}",
                              "codes_lines=400"], d)
    st, cause = int(v["state"]), int(v["cause"])
    ck.check(f"{corner}.trained", st == 4 and v["trained_port"] == "1" and v["fail_port"] == "0",
             f"state {STATE.get(st)} cause {CAUSE.get(cause)}, trained_o {v['trained_port']}, "
             f"fail_o {v['fail_port']} ({v['_seconds']} s)")
    tc = int(v["train_clocks"])
    cal = int(v["adapt_entered"]) - int(v["cal_entered"])
    adapt = int(v["check_entered"]) - int(v["adapt_entered"])
    chk = int(v["trained_entered"]) - int(v["check_entered"])
    to_cal, to_adapt = int(v["to_cal"]), int(v["to_adapt"])
    to_lock, check_len = int(v["to_lock"]), int(v["check_len"])
    ok = (st == 4 and tc <= TRAIN_LIMIT and 0 < cal <= 14 * to_cal and 0 < adapt <= to_adapt
          and 0 < chk <= to_lock + check_len + 4)
    ck.check(f"{corner}.train_clocks", ok,
             f"{tc} word clocks (limit {TRAIN_LIMIT}); cal {cal} (<= 14 x {to_cal}), "
             f"adapt {adapt} (<= {to_adapt}), check {chk} (<= {to_lock} + {check_len})")
    taps = [(k, float(v[k]), float(v["ls_" + k])) for k in ("h1", "h2", "level")]
    ck.check(f"{corner}.taps_vs_ls", all(abs(x - y) <= TAP_TOL for _, x, y in taps),
             ", ".join(f"{k} {x:.3f} vs {y:.3f}" for k, x, y in taps) + f" (tolerance {TAP_TOL} code)")
    for k, x, y in taps:
        ck.figures[f"{k}_{corner}"] = x
        ck.figures[f"ls_{k}_{corner}"] = y
    ck.figures[f"tap_error_{corner}"] = max(abs(x - y) for _, x, y in taps)
    bad, reach = [], 0
    for i in range(14):
        t, b = int(v[f"trim_{i}"]), int(v[f"best_trim_{i}"])
        if v[f"reachable_{i}"] == "1":
            reach += 1
            if abs(t - b) > TRIM_TOL:
                bad.append(f"{i}: {t} vs {b}")
    ck.check(f"{corner}.trims_vs_model", not bad and reach == 14,
             f"{14 - len(bad)} of 14 within {TRIM_TOL} of rafter_best_trim, {reach} reachable"
             + (f"; off: {'; '.join(bad)}" if bad else "")
             + "; trims " + " ".join(v[f"trim_{i}"] for i in range(14)))
    ports = [i for i in range(14) if v[f"trim_{i}"] != v[f"trim_port_{i}"]]
    ck.check(f"{corner}.trim_ports", not ports, f"trim_o equals the TRIM registers"
             + (f"; differ at {ports}" if ports else ""))
    mw, me, mb = int(v["mission_words"]), int(v["mission_errors"]), int(v["mission_bits"])
    ck.check(f"{corner}.prbs_after_training", me == 0 and mb >= 16 * (mw - 8) and v["mission_lock"] == "1"
             and v["mission_state"] == "4",
             f"{me} errors in {mb} bits over {mw} words after training, lock {v['mission_lock']}, "
             f"state {STATE.get(int(v['mission_state']))} (TRAINED watches the checker)")
    ne, nw, off = int(v["ck_edges"]), int(v["ckw_edges"]), int(v["data_off_edge_changes"])
    ck.check(f"{corner}.word_clock_port", abs(ne - 2 * nw) <= 1 and nw >= mw - 1 and off == 0,
             f"over the mission: {ne} rising edges of clk_i, {nw} of clk_w_o; data_o and "
             f"data_valid_o changed {off} times other than at a rising edge of clk_w_o")
    n, m = int(v["dfe_compared"]), int(v["dfe_mismatches"])
    ck.check(f"{corner}.dfe_reference", n >= 16 * (mw - 8) and m == 0,
             f"{m} of {n} decisions differ from the spec's rule with the trained taps")
    # replay of the model's codes of a further run with the trained taps
    r = run_tb(exe, "replay", ["mode=replay", f"codes={d / 'codes.txt'}", f"h1={v['h1']}",
                               f"h2={v['h2']}", f"decisions={d / 'decisions.txt'}"], d)
    codes = read_codes(d / "codes.txt")
    dec = read_decisions(d / "decisions.txt")
    n_cmp, n_bad = dfe_mismatches(codes, dec, float(r["h1_written"]), float(r["h2_written"]))
    e, b = int(r["errors"]), int(r["bits"])
    ok = (e == 0 and b >= 16 * (len(codes) // 2 - 8) and n_bad == 0 and n_cmp >= 8 * len(codes) - 32
          and r["lock_lost"] == "0")
    ck.check(f"{corner}.replay_model_codes", ok,
             f"replay of {len(codes)} periods of model codes with h1 {r['h1_written']} "
             f"h2 {r['h2_written']}: {e} errors in {b} bits, lock_lost {r['lock_lost']}; {n_bad} "
             f"of {n_cmp} decisions differ from the rule (checked in Python)")
    # one comparator next to an end of its trim: bank a's comparator 4 at the high end, bank
    # b's comparator 4 at the low end, each inside and outside
    for idx, end in ((3, 31), (10, 0)):
        for inside in (1, 0):
            calend_check(ck, exe, d, ami, channel, corner, idx, end, inside)
    return v


# depth of the calend cases, in trim steps: inside as near the end as the review found the
# fault (0.96 mV of a 7.5 mV step), outside far enough that a 128-sample vote at the end
# code cannot go the other way (decides 1 on about 26 % of samples, 5.6 sigma of the vote
# from half)
CALEND_DEPTH = {1: 0.15, 0: 0.4}


def calend_check(ck, exe, d, ami, channel, corner, idx, end, inside):
    """One comparator moved next to an end of its trim (tb/rafter_tb.sv calend). Inside: the
    logic trains and every comparator ends within TRIM_TOL of the model's best code; outside:
    training fails at calibration with that end's cause, naming that comparator alone."""
    tag = f"calend_{idx}_{end}_{'in' if inside else 'out'}"
    c = run_tb(exe, tag, ["mode=calend", f"ami={ami}", f"channel={channel}", "seed=1",
                          f"offset_index={idx}", f"end={end}", f"inside={inside}",
                          f"depth={CALEND_DEPTH[inside]}"], d)
    where = (f"{float(c['offset_mv']):+.1f} mV on comparator {idx}: switching point at trim {end} "
             f"{float(c['end_switch_mv']):+.2f} mV ({CALEND_DEPTH[inside]} of its {float(c['step_mv']):.2f} mV "
             f"step {'inside' if inside else 'outside'})")
    st, cause = int(c["state"]), int(c["cause"])
    trims = [(int(c[f"trim_{i}"]), int(c[f"best_trim_{i}"])) for i in range(14)]
    if inside:
        off = [f"{i}: {t} vs {b}" for i, (t, b) in enumerate(trims) if abs(t - b) > TRIM_TOL]
        ok = st == 4 and not off and c["reachable"] == "1"
        detail = (f"{where}: state {STATE.get(st)}, cause {CAUSE.get(cause)}; "
                  f"{14 - len(off)} of 14 trims within {TRIM_TOL} of the model's best"
                  + (f"; off: {'; '.join(off)}" if off else ""))
    else:
        want = 2 if end == 31 else 1
        ok = (st == 5 and cause == want and int(c["fail_index"]) == idx
              and int(c["fail_mask"]) == 1 << idx and c["fail_port"] == "1")
        detail = (f"{where}: state {STATE.get(st)}, cause {CAUSE.get(cause)} (want "
                  f"{CAUSE[want]}), index {c['fail_index']}, mask {c['fail_mask']}")
    ck.check(f"{corner}.{tag}", ok, detail)


def once_checks(ck, exe, out, ami, channel):
    d = out / "once"
    d.mkdir(parents=True, exist_ok=True)
    model = [f"ami={ami}", f"channel={channel}", "seed=1"]

    # replay alignment: random codes, taps 0, every decision must be code >= 4 at its index
    rng = random.Random(7)
    lines = [[rng.randrange(8) for _ in range(8)] for _ in range(101)]
    (d / "random_codes.txt").write_text("# random codes (seed 7), logic_bench.py\n" +
                                        "".join(" ".join(map(str, c)) + "\n" for c in lines))
    r = run_tb(exe, "replay_random", ["mode=replay", f"codes={d / 'random_codes.txt'}", "h1=0",
                                      "h2=0", f"decisions={d / 'random_decisions.txt'}"], d)
    dec = read_decisions(d / "random_decisions.txt")
    flat = [c for ln in lines for c in ln]
    wrong = sum(1 for i, x in dec.items() if x != (1 if flat[i] >= 4 else 0))
    ck.check("replay_alignment", wrong == 0 and len(dec) >= len(flat) - 16 and int(r["bits"]) == 0,
             f"{len(dec)} of {len(flat)} random codes decided, {wrong} not equal to code >= 4 "
             f"at their index (taps 0); checker bits {r['bits']} (no PRBS: no lock)")

    # the DFE rule on random codes with nonzero taps: every code meets every history, so
    # each of the four thresholds decides codes on both of its sides
    for tag, h1, h2 in (("a", 0.8, -0.35), ("b", -0.6, 1.1)):
        r = run_tb(exe, f"replay_taps_{tag}", ["mode=replay", f"codes={d / 'random_codes.txt'}",
                                              f"h1={h1}", f"h2={h2}",
                                              f"decisions={d / f'taps_{tag}_decisions.txt'}"], d)
        dec = read_decisions(d / f"taps_{tag}_decisions.txt")
        n_cmp, n_bad = dfe_mismatches(lines, dec, float(r["h1_written"]), float(r["h2_written"]))
        ck.check(f"dfe_rule_random_codes_{tag}", n_bad == 0 and n_cmp >= len(flat) - 32
                 and r["dfe_mismatches"] == "0",
                 f"h1 {r['h1_written']} h2 {r['h2_written']} on {len(flat)} random codes: "
                 f"{n_bad} of {n_cmp} decisions differ from the rule (Python), "
                 f"{r['dfe_mismatches']} of {r['dfe_compared']} (bench reference)")

    # the checker's count against known bit errors
    p = run_tb(exe, "prbs", ["mode=prbs", "flips=7"], d)
    ck.check("prbs_checker_count",
             p["errors"] == p["flips_sent"] == "7" and p["lock"] == "1" and p["lock_lost"] == "0"
             and int(p["bits"]) > 7 * 997,
             f"{p['errors']} errors counted for {p['flips_sent']} inverted bits in {p['bits']} bits, "
             f"lock {p['lock']}, lost {p['lock_lost']}")

    g = run_tb(exe, "regs", ["mode=regs"] + model, d)
    ck.check("registers_readback",
             g["readback_errors"] == "0" and g["reset_value_errors"] == "0" and g["readonly_errors"] == "0",
             f"{g['rw_registers']} read/write registers x 4 patterns: {g['readback_errors']} errors; "
             f"reset values {g['reset_value_errors']} wrong; read-only {g['readonly_errors']} changed")
    ck.check("override_trims", g["trim_override_errors"] == "0",
             f"trim_o follows TRIM_OVR with CTRL.trim_ovr and falls back without: "
             f"{g['trim_override_errors']} errors")
    fz = (float(g["freeze_h1"]), float(g["freeze_h2"]), float(g["freeze_level"]))
    ck.check("override_taps_frozen",
             fz == (0.75, -0.25, 1.5) and g["freeze_dfe_mismatches"] == "0"
             and int(g["freeze_dfe_compared"]) > 1000,
             f"written taps {fz} after an adaptation with CTRL.freeze (want (0.75, -0.25, 1.5)); "
             f"{g['freeze_dfe_mismatches']} of {g['freeze_dfe_compared']} decisions off the rule")
    ck.check("adaptation_moves_taps", abs(float(g["adapt_h1"]) - 0.75) > 0.01,
             f"without freeze h1 went from 0.75 to {g['adapt_h1']}, level to {g['adapt_level']}")
    seen = int(g["freeze_states_seen"])
    seen2 = int(g["skip_adapt_states_seen"])
    ck.check("skip_cal", g["skip_cal_cal_words"] == "0" and g["skip_both_cal_words"] == "0"
             and not seen & 2 and seen & 4,
             f"with CTRL.skip_cal: cal_o high {g['skip_both_cal_words']} words, states seen "
             f"{sorted(STATE[s] for s in range(6) if seen >> s & 1)}")
    ck.check("skip_adapt", not seen2 & 2 and not seen2 & 4 and g["skip_adapt_state"] == "4",
             f"with CTRL.skip_adapt: states seen {sorted(STATE[s] for s in range(6) if seen2 >> s & 1)}, "
             f"ended {STATE.get(int(g['skip_adapt_state']))}")

    # calibration that can't succeed: one comparator beyond the trim range, each side
    for name, idx, mv, want in (("calfail_beyond_high_end", 3, 400.0, 2), ("calfail_beyond_low_end", 10, -400.0, 1)):
        c = run_tb(exe, name, ["mode=calfail", f"offset_index={idx}", f"offset_mv={mv}",
                               "max_words=100000"] + model, d)
        k = idx % 7 + 1
        bound = (7 + k) * int(c["to_cal"])
        took = int(c["fail_word"]) - int(c["cal_entered"]) if int(c["fail_word"]) >= 0 else -1
        ok = (c["state"] == "5" and c["fail_port"] == "1" and int(c["cause"]) == want
              and int(c["fail_index"]) == idx and int(c["fail_mask"]) == 1 << idx
              and 0 < took <= bound and c["reachable"] == "0")
        ck.check(name, ok,
                 f"{mv:+.0f} mV on comparator {idx}: state {STATE.get(int(c['state']))}, cause "
                 f"{CAUSE.get(int(c['cause']))}, index {c['fail_index']}, mask {c['fail_mask']}, "
                 f"after {took} words of calibration (bound {bound}); model reachable {c['reachable']}")

    t = run_tb(exe, "timeouts", ["mode=timeouts"] + model, d)
    # from the state's first word clock to fail_o, timed at the ports: no sooner than the
    # time-out, at most 4 words after it (see the docstring)
    for pre, want, to, what in (("cal_to_", 3, 20, "TO_CAL"), ("adapt_to_", 4, 100, "TO_ADAPT"),
                                ("lock_to_", 6, 200, "TO_LOCK")):
        took = int(t[pre + "fail_word"])
        ok = (t[pre + "state"] == "5" and int(t[pre + "cause"]) == want and to <= took <= to + 4)
        if pre == "cal_to_":
            ok = ok and t[pre + "fail_index"] == "6"
        ck.check("timeout_" + pre[:-4], ok,
                 f"{what} {to}: state {STATE.get(int(t[pre + 'state']))}, cause "
                 f"{CAUSE.get(int(t[pre + 'cause']))}, index {t[pre + 'fail_index']}, "
                 f"fail_o after {took} words (bounds {to} to {to + 4})")

    # the trim's ends at the banks' edge comparators: bank a's comparator 1 at the high end
    # (its weak 1 is read through by comparator 2), bank b's comparator 7 at the low end
    # (through comparator 6)
    for idx, end in ((0, 31), (13, 0)):
        for inside in (1, 0):
            calend_check(ck, exe, d, ami, channel, "tt", idx, end, inside)

    # CAL_VOTE 0 acts as a vote of one word
    c = run_tb(exe, "calvote0", ["mode=calvote0"] + model, d)
    cal_cause = int(c["cause"]) in (1, 2, 3)
    off = [i for i in range(14) if abs(int(c[f"trim_{i}"]) - int(c[f"best_trim_{i}"])) > TRIM_TOL + 1]
    ck.check("cal_vote_zero", c["cal_vote_read"] == "0" and not cal_cause and int(c["cal_fall_w"]) > 0
             and c["state"] == "4" and not off,
             f"CAL_VOTE written 0 (reads {c['cal_vote_read']}): state {STATE.get(int(c['state']))}, "
             f"cause {CAUSE.get(int(c['cause']))}, calibration ended at word {c['cal_fall_w']}; "
             f"{14 - len(off)} of 14 trims within {TRIM_TOL + 1} of the model's best "
             f"(a one-word vote has 8 samples)")

    # the LMS waits for the calibration's codes to leave the pipeline
    f = run_tb(exe, "flush", ["mode=flush"] + model, d)
    settle, first, unmoved = int(f["cal_settle"]), int(f["flush_first_move"]), int(f["flush_unmoved_to"])
    ck.check("adapt_flush", first >= settle + 4 and unmoved >= settle + 3,
             f"the first tap moved at word {unmoved + 1} to {first} of ADAPT "
             f"(no sooner than CAL_SETTLE {settle} + 4 words, which flush the trims' way and the "
             f"DFE's and LMS's pipelines)")

    # the background LMS in TRAINED (CTRL.bg_lms)
    b = run_tb(exe, "bglms", ["mode=bglms"] + model, d)
    lvl, bg, nobg = float(b["trained_level"]), float(b["bg_level"]), float(b["nobg_level"])
    ok = (b["trained_state"] == "4" and b["bg_state"] == "4" and b["nobg_state"] == "4"
          and abs(bg - lvl) <= 0.05 and abs(nobg - (lvl + 0.5)) <= 1 / 1024
          and abs(float(b["bg_h1"]) - float(b["trained_h1"])) <= 0.05
          and abs(float(b["bg_h2"]) - float(b["trained_h2"])) <= 0.05)
    ck.check("background_lms", ok,
             f"level written 0.5 code off its trained {lvl:.3f}: with CTRL.bg_lms {bg:.3f} after "
             f"{b['bg_words']} words (4 time constants of the background step at its reset shift 12), without it "
             f"{nobg:.3f}; h1 {b['trained_h1']} -> {b['bg_h1']}, h2 {b['trained_h2']} -> "
             f"{b['bg_h2']}; TRAINED throughout: {b['bg_state']} {b['nobg_state']}")

    # a LEVEL write racing the background LMS's updates in flight: CTRL.bg_lms cleared, then
    # LEVEL written in the next word clock (gap 0) or the one after (gap 1, as background_lms
    # does), at the background step's reset shift 12 and at shift 5 (updates 128 times
    # larger); with bg_lms off no update may land after the write
    for gap, shift in ((0, 12), (1, 12), (0, 5)):
        r = run_tb(exe, f"bgrace_gap{gap}_shift{shift}",
                   ["mode=bgrace", f"gap={gap}", f"bg_shift={shift}"] + model, d)
        wl = int(r["written_level_q10"])
        ok = (r["trained_state"] == "4" and r["end_state"] == "4"
              and int(r["after_level_q10"]) == wl and int(r["end_level_q10"]) == wl
              and r["after_h1_q10"] == r["end_h1_q10"] and r["after_h2_q10"] == r["end_h2_q10"])
        ck.check(f"bg_level_write_race_gap{gap}_shift{shift}", ok,
                 f"CTRL.bg_lms cleared at background shift {shift}, LEVEL written "
                 f"{gap + 1} word clock{'s' if gap else ''} after it as {wl}/1024: reads {r['after_level_q10']} just after, "
                 f"{r['end_level_q10']} 256 words later; h1 {r['after_h1_q10']} -> "
                 f"{r['end_h1_q10']}, h2 {r['after_h2_q10']} -> {r['end_h2_q10']}; state "
                 f"{STATE.get(int(r['end_state']))}")

    # the sequencer and the checker on the bench's PRBS7 with inverted bits
    want = {"lost_in_check": ("5", 8, "1"), "lost_held": ("5", 8, "1"),
            "trained_error": ("5", 7, "0"), "trained_burst": ("5", 8, "1"),
            "trained_unwatched": ("4", 0, "1")}
    for case, (wst, wcause, wlost) in want.items():
        q = run_tb(exe, f"seqchk_{case}", ["mode=seqchk", f"case={case}"], d)
        before = "3" if case in ("lost_in_check", "lost_held") else "4"
        ok = (q["before_state"] == before and q["before_lock"] == "1" and q["state"] == wst
              and int(q["cause"]) == wcause and q["lock_lost"] == wlost)
        if case == "lost_held":
            ok = ok and q["errors"] == "0"
        ck.check(f"seq_{case}", ok,
                 f"{q['flips_sent']} inverted bits after {STATE.get(int(q['before_state']))} "
                 f"(lock {q['before_lock']}): state {STATE.get(int(q['state']))}, cause "
                 f"{CAUSE.get(int(q['cause']))}, lock_lost {q['lock_lost']}, errors {q['errors']} "
                 f"(want {STATE.get(int(wst))}, {CAUSE[wcause]}, lock_lost {wlost})")

    # BITS read LO then HI while the checker counts through three wraps of LO
    w = run_tb(exe, "bitslatch", ["mode=bitslatch"], d)
    ck.check("bits_read_halves", w["lock"] == "1" and w["bits_pair_errors"] == "0"
             and int(w["bits_wraps"]) >= 3,
             f"{w['bits_pairs']} reads of BITS_LO then BITS_HI over {w['bits_wraps']} wraps of "
             f"the low half: {w['bits_pair_errors']} pairs that were not one value of the count")

    m = run_tb(exe, "resetmid", ["mode=resetmid"] + model, d)
    ok = (m["state_before_reset"] == "2" and m["reset_output_errors"] == "0"
          and m["after_reset_status"] == str(0xF000) and float(m["after_reset_h1"]) == 0.0
          and float(m["after_reset_level"]) == 2.0 and m["retrain_state"] == "4"
          and int(m["retrain_train_clocks"]) <= TRAIN_LIMIT)
    ck.check("reset_mid_training", ok,
             f"reset during {STATE.get(int(m['state_before_reset']))} (h1 {m['h1_before_reset']}): "
             f"{m['reset_output_errors']} outputs off their reset values; after release STATUS "
             f"0x{int(m['after_reset_status']):04X} (IDLE, no cause, index 15), h1 {m['after_reset_h1']}, level {m['after_reset_level']}; "
             f"retrained: {STATE.get(int(m['retrain_state']))} in {m['retrain_train_clocks']} word clocks")


def cmd_checks(a, exe):
    out = Path(a.out).resolve()
    ami_dir = Path(a.ami_dir).resolve()
    ck = Checks()
    found = []
    for c in CORNERS:
        ami, ch = ami_dir / f"rafter_rx_{c}.ami", ami_dir / f"channel_{c}.txt"
        if ami.is_file() and ch.is_file():
            found.append((c, ami, ch))
    print(f"# corners found in {ami_dir}: {' '.join(c for c, _, _ in found) or 'none'}")
    ck.check("corner_models", bool(found), f"{len(found)} of rafter_rx_{{tt,ss,ff}}.ami with channel_*.txt")
    if found:
        t0 = time.time()
        trained = {}
        for c, ami, ch in found:
            v = corner_checks(ck, exe, out, ami, ch, c)
            trained[c] = v["train_clocks"]
        first = next((f for f in found if f[0] == "tt"), found[0])
        once_checks(ck, exe, out, first[1], first[2])
        for c in trained:
            print(f"train_clocks_{c} = {trained[c]}")
        for k, x in ck.figures.items():
            print(f"{k} = {x:.4f}")
        print(f"# runs took {time.time() - t0:.0f} s")
    print(f"failures = {ck.failed}")
    print(f"checks = {ck.n}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (made if missing); default $SIGNOFF_DIR")
    common.add_argument("--model-dir", default=str(ROOT / "model" / "ami"))
    common.add_argument("--build", help="build folder (default OUT/build); reused if current")
    p = sub.add_parser("train", parents=[common])
    p.add_argument("--ami", required=True)
    p.add_argument("--channel", required=True)
    p.add_argument("--seed", type=int, default=1)
    p = sub.add_parser("replay", parents=[common])
    p.add_argument("--codes", required=True)
    p.add_argument("--h1", type=float, required=True)
    p.add_argument("--h2", type=float, required=True)
    p = sub.add_parser("checks", parents=[common])
    p.add_argument("--ami-dir", required=True)
    sub.add_parser("build", parents=[common])
    a = ap.parse_args(argv)
    if not a.out:
        ap.error("--out is required (or $SIGNOFF_DIR)")
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        exe = build(a.build or out / "build", a.model_dir)
        if a.cmd == "build":
            print(f"bench = {exe}")
            return 0
        return {"train": cmd_train, "replay": cmd_replay, "checks": cmd_checks}[a.cmd](a, exe)
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        if a.cmd == "checks":
            print("failures = 1")
        return 2


if __name__ == "__main__":
    sys.exit(main())
