#!/usr/bin/env python3
"""RAFTER logic bench: rtl/rafter_core in Verilator, the model (model/ami) through DPI-C.

Sub-commands (every one builds the bench first, into OUT/build, unless --build names a
folder that already holds a build of the same sources):

  train  --ami F --channel F --out DIR [--seed N] [--first-mode]
         reset, full training on the model with CTRL.flash2 (into the flash's second mode,
         model/flash2.py; --first-mode: without it); prints `name = value` lines and writes
         DIR/trace.txt (word clock, h1, h2, level) for the training plot:
           train_clocks (only when trained), h1, h2, level (code units), state, cause,
           fail_index, mission_errors, mission_bits, ls_h1, ls_h2, ls_level (as before);
           mode (1 or 2: the mode the training ended in), refused, live_fail (MODE), phase;
           trim_i (i = 0..13: trim_o as the training ended, the placed trims in the second
             mode), zero_i (the offset calibration's, TRIM_i), live_i (the live-ladder
             calibration's, LIVE_i);
           view_k (k = 1..7: the thresholds the DFE decides on, taps' format integers),
             table_s (s = {d[n-1], d[n-2]} = 0..3: the DFE's comparator index K per history,
             from the views by the nearest-view rule);
           place_err_i_mv, place_err_max_mv (second_figures below), ls_h1_mv, ls_h2_mv,
             ls_level_mv (the least-squares taps x rafter_lsb_mv: the model's codes at the
             trims the training ended with, as ls_h1 ...); with CTRL.flash2 ls_first_h1,
             ls_first_h2, ls_first_level and their _mv (the least squares at the offset
             calibration's trims, the first mode's thresholds: a ladder step a code); in the
             second mode mode2_h1_mv, mode2_h2_mv, mode2_level_mv (the taps x rafter_lsb_mv).
         If the logic does not train, it prints no train_clocks and exits 1.
  replay --codes F --h1 X --h2 X --out DIR [--flash2 [--level X]]
         codes file: one line per ckw period, eight codes 0..7 in time order (a0 b0 a1 b1 a2
         b2 a3 b3), '#' lines skipped. Taps written through the registers (code units,
         rounded to 1/1024), calibration and adaptation skipped, taps frozen. Prints the
         checker's `errors` and `bits` and `mode`, and writes DIR/decisions.txt: "index
         decision" a line, index = 8 x line + position in the codes file (lines start at 0).
         --flash2: the codes decided in the second mode (CTRL.force2 with freeze; LEVEL written
         as --level, default 2.0, which sets the error slicers' views only): prints mode 2,
         level_written, view_k and table_s as train does.
  checks --ami-dir D --out DIR
         the logic bench: trains on the model of each corner found in D (rafter_rx_tt.ami
         with channel_tt.txt, ..._ss, ..._ff) and runs the checks below; prints one line per
         check, then `failures = N` and `checks = M`. Exits non-zero when a build or a run
         fails (a check that can't run is a failure too).

  activity --ami F --channel F --out DIR [--seed N] [--words N] [--netlist V --liberty L...]
         the logic's switching activity (tb/logic_activity.py): three train runs of a build
         with --trace (OUT/build_trace), each dumping one window of N word clocks (2048): ADAPT,
         TRAINED with the bus idle, and the same with the PRBS checker's clock off
         (trained_chk_off); writes DIR/WINDOW.vcd and activity_WINDOW.txt (per bit: toggles and
         time high) for the flow's typical session.
         With --netlist: the flow's gate-level netlist in place of the RTL, its cells modelled
         from the Liberty files' functions (tb/gate_cells.py), zero delay.

--model-dir (default model/ami) names the model's sources: the files of SRCS in its Makefile
are compiled into the bench. Verilator from the machine, -j 2 (the project's limit).

Tolerances of the checks, and why:
  taps vs rafter_ls_taps: 0.1 code for h1, h2 and the level (the aim set when the LMS was
    made sign-data). The logic's sign-data LMS has the least-squares fit as its fixed
    point; what is left is its wander at the small step (mu = 2^-10 a sample: about
    sqrt(mu / 2) times the 0.3 to 0.4 code rms error, under 0.01 code rms), the taps' Q6
    rounding in its error (under 1/128 code) and the difference between the training's codes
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
    TO_CAL also at its boundary, exactly: "a comparator's scan step or search took more than
    TO_CAL words", at TO_CAL one word short of a scan step (one trial) and of a search (eight)
    and equal to each (cal_timeout_at_*).
  trims' switching points (trims_switch_point): at the trim, at most SWITCH_TOL = 0.5 of the
    trim step further from the idle value than at the model's best code, on each corner's
    model (the mutants cal_choice_always_c and cal_choice_always_c1 of tests/mutants/ go
    beyond it; the CI run of 15aedce: 0.06 of a step at worst, at ss).
  reset values and time-outs: from doc/registers.md's map table (tb/regmap.py), not from
    rtl/rafter_pkg.sv.
The LMS's bit-exact reference (LmsRef, lms_checks): rtl/rafter_lms.sv's error, sign-data update,
  steps, rounding, range hold, split accumulators, pipeline delay and gated clock in Python,
  run on the LMS's own inputs (the bench's probe of its ports, one line a word clock) over the
  whole training at each corner and over four stops and restarts of its clock in TRAINED
  (CTRL.bg_lms cleared and set again: lms_restart); the taps after every word clock equal the
  reference's, bit for bit (no tolerance: the 0.1 code of taps_vs_ls is eight times the bias
  of a floored rounding in the error path, which the reference tells at once), and each
  restart's first update lands LMS_FIRST_LANDING word clocks after en_i rose.
The second training (second_training): CTRL.start again after TRAINED, into a FAIL and after
  FAIL, with no reset: every calibration as long as the doc's 9 x 7 trials and the same trims
  on the bench's deterministic comparators.
TRAIN_CLOCKS past 65536 (train_clocks_read_halves): read as TRAIN_LO then TRAIN_HI through
  the wrap of the low half, every pair the bench's own word count at its snapshot.
The edge cases (edge_checks): the calibration's choice of c or c + 1, its ends at exactly
half ones and CAL_SETTLE's lower bound on the bench's deterministic comparators (no noise: exact
counts); CTRL.trim_ovr written during CAL; the small step's length in words; a convergence
case that binds (ADAPT may not end while the taps still move by more than LMS_CONV a block);
the LMS's tap range hold and its rest point against the arithmetic's on all-zero codes; the
DFE's rule at integer thresholds and at both ends of its clamp (replays c and d).
Every wait of the bench is bounded by a count of word clocks (tb/rafter_tb.sv); a case whose
run fails is a failed check of its own, with the run's error, and the other cases still run.
The second mode (second_checks, second_once_checks): a training with CTRL.flash2 on each
  corner's model, ending in the second mode (second_mode_reached), with no PRBS error from the
  first CHECK to TRAINED over the bits the checker counted (second_gap_free: it is not cleared
  in between), train_clocks and each step within its time-out and the live pass as long as the
  offset pass (second_train_clocks), the views and the DFE's table against
  flash2.second_mode_views and flash2.dfe_table of the trained taps and phase
  (second_views_table), the placed trims against flash2.place from the LIVE and TRIM
  registers (second_placed_trims), the mission's decisions against flash2.decide on that
  table (second_dfe_reference) and the replay of its codes with replay --flash2
  (second_replay_codes); flash2.switch_allowed at its bounds on written taps (refuse_*) and
  live_fail on a comparator whose live point lies beyond its trim's reach (live_fail_*). Exact
  (integers: no tolerance). The placement errors in mV and the taps against the least squares
  in mV are figures, not checks.
The bench prints its CPU seconds (cpu_s, without the Verilator build; cpu_s_with_build).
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

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import regmap  # noqa: E402  (tb/regmap.py: doc/registers.md's map table)
import logic_activity  # noqa: E402
import flash2  # noqa: E402  (model/flash2.py: the second mode's arithmetic, the reference)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB_SV = ROOT / "tb" / "rafter_tb.sv"
TB_DPI = ROOT / "tb" / "rafter_dpi.cpp"
TB_INC = ROOT / "tb" / "rafter_bus_write.svh"     # included by both benches
DOC_REGS = ROOT / "doc" / "registers.md"           # reset values and time-outs of the checks
# the package first, then the modules (one a file)
RTL_FILES = ["rafter_pkg.sv", "rafter_icg.sv", "rafter_clkbuf.sv", "rafter_clkdiv2.sv", "rafter_rst_sync.sv",
             "rafter_rst_fall.sv", "rafter_gray2bin.sv", "rafter_deser.sv", "rafter_dfe.sv",
             "rafter_lms.sv", "rafter_place.sv", "rafter_cal.sv", "rafter_prbs_chk.sv", "rafter_seq.sv",
             "rafter_regs.sv", "rafter_core.sv"]
CORNERS = ["tt", "ss", "ff"]
TRAIN_LIMIT = 150000          # the specification's training row
TAP_TOL = 0.1                 # code units (see the docstring)
TRIM_TOL = 1                  # trim codes
STATE = {0: "IDLE", 1: "CAL", 2: "ADAPT", 3: "CHECK", 4: "TRAINED", 5: "FAIL"}
CAUSE = {0: "none", 1: "cal_end_low", 2: "cal_end_high", 3: "cal_timeout",
         4: "adapt_timeout", 5: "adapt_level", 6: "lock_timeout", 7: "prbs_errors",
         8: "lock_lost"}
# seconds for one bench run: a last guard only. Every wait of tb/rafter_tb.sv is bounded by a
# count of word clocks (the longest, the train mode's poll, 300000; the watchdog 1000000 clk_i
# periods, about 45 s of this machine's CPU), so no verdict rests on this wall-clock limit.
RUN_TIMEOUT = 900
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


def build(bdir, model_dir, jobs=2, rtl_dir=None, trace=False, design=None):
    """Verilate and compile the bench into bdir; return the binary. Reuses a build of the
    same sources (digest of every source, the model headers, the Verilator version and the
    command). trace: with --trace (VCD), for the activity dump (the `activity` command).
    design: source files in place of the RTL (a gate-level netlist, its cell models and the
    package the bench imports), traced with the netlist's _-named nets and no lint."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    model_dir = Path(model_dir).resolve()
    srcs = model_sources(model_dir)
    hdrs = sorted(model_dir.glob("*.h"))
    rtl = ([Path(f) for f in design] if design
           else [Path(rtl_dir or RTL).resolve() / f for f in RTL_FILES])
    for f in rtl + [TB_SV, TB_DPI, TB_INC]:
        if not f.is_file():
            raise BenchError(f"missing {f}")
    ver = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout.strip()
    bdir = Path(bdir).resolve()
    exe = bdir / "obj" / "rafter_tb"
    stamp = bdir / "stamp"
    cmd = ["verilator", "--binary", "-j", str(jobs), "--timescale", "1ps/1ps",
           "--top-module", "rafter_tb", "-Mdir", str(bdir / "obj"), "-o", "rafter_tb",
           f"-I{TB_INC.parent}"] + (["--trace"] if trace else [])
    if design:
        # RAFTER_NETLIST: tb/rafter_tb.sv's LMS probe reads rtl/rafter_lms.sv's ports, which a
        # gate-level netlist does not keep
        cmd += ["--trace-underscore", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-DRAFTER_NETLIST"]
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
    if "bounds_hit" not in vals:
        raise BenchError(f"{name}: the bench printed no bounds_hit (log {log})")
    if vals["bounds_hit"] != "0":
        # a wait that reached its word-clock bound: its cause, for the checks that then fail
        for ln in r.stdout.splitlines():
            if ln.startswith("note: bound"):
                print(f"# {name}: {ln[6:]}", flush=True)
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


# ------------------------------------------------------------------------------ LMS reference
# rtl/rafter_lms.sv's arithmetic, bit for bit, written from its header: per sample
#   e = 64 code - 224 - d t6(A) - d1 t6(h1) - d2 t6(h2)    (1/64 code, 14 bits)
# with t6(tap) = floor(tap / 16 + 1/2) the tap (Q10) in Q6 rounded half up; per tap k the
# update v = s0 (e0 + s0 s1 e1) (s_j = d[n_j - k] of sample j, the sum 15 bits, v 16) scaled to
# the 28-bit accumulator (12 bits below the tap's LSB) as v 2^(16 - max(shift, 5)); held where
# the tap (its top two bits 01 or 10: 16 codes or more, below -16) would move further out; the
# accumulator in two halves of 14 bits, the low half's carry into the high half a word later.
# Timing: the samples' codes are word_i[14], word_i[15] two clocked words before their
# decisions dec_i[15:12], the taps and the shift of the clock that takes the decisions; an
# update starts only from a word for which en_i was high in it and the two clocked words
# before; it is held or not on the tap four clocks later and lands in the accumulators five
# clocks later (six word clocks from the taps it read to the taps it moves). Every register
# moves only in a clock of the LMS's gated clock (en_i, an update in flight, a tap write or
# the reset); a tap write sets the tap with a zero low part, clears its pending carry and
# cancels every update in flight. The reset: level 2.0 codes, h1 = h2 = 0.
LMS_LEVEL_RESET = 2048


def _wrap(x, bits):
    """x as a two's complement number of the given width."""
    x &= (1 << bits) - 1
    return x - (1 << bits) if x >> (bits - 1) else x


class LmsRef:
    def __init__(self, taps):
        self.hi = [(t & 0xFFFF) >> 2 for t in taps]        # index 0 level, 1 h1, 2 h2
        self.lo = [((t & 3) << 12) for t in taps]
        self.cy = [0, 0, 0]
        self.inc = [0, 0, 0]
        self.ena = self.enb = 0
        self.en = [0] * 6                                   # en0 .. en5
        self.cd0 = [0, 0]
        self.cd1 = [0, 0]
        self.stage = [None] * 4                             # S1a .. S3: (e0, e1, signs0, signs1, shift)
        self.landed = False

    def taps(self):
        return [((self.hi[k] << 2) | (self.lo[k] >> 12)) & 0xFFFF for k in range(3)]

    def reset(self):
        self.__init__([LMS_LEVEL_RESET, 0, 0])

    def step(self, rst, en, shift, wr, wdata, code14, code15, dec):
        """One rising edge of the word clock with the inputs before it; returns the taps after."""
        self.landed = False
        if not rst:
            self.reset()
            return self.taps()
        wrs = [(wr >> k) & 1 for k in range(3)]              # {wr_h2, wr_h1, wr_lvl}: bit 0 level
        if not (en or self.ena or self.enb or any(self.en) or any(wrs)):
            return self.taps()                               # the gated clock is off
        tap = [_wrap(t, 16) for t in self.taps()]
        t6 = [(t >> 4) + ((t >> 3) & 1) for t in tap]
        # the update of S4 from S3 (its errors' record), held on this clock's tap
        inc_d = [0, 0, 0]
        s3 = self.stage[3]
        if self.en[3] and s3 is not None:
            e0, e1, g0, g1, sh = s3
            for k in range(3):
                sa, sb = (g0 >> (2 - k)) & 1, (g1 >> (2 - k)) & 1
                v = e0 + e1 if sa == sb else e0 - e1
                v = _wrap(v if sa else -v, 16)
                v = v << (11 - (max(sh, 5) - 5))
                top = (tap[k] >> 14) & 3
                hold = (top == 1 and v >= 0) or (top == 2 and v < 0)
                inc_d[k] = 0 if hold else v
        # S5: the accumulators from the update of the clock before
        hi_d, lo_d, cy_d = [0] * 3, [0] * 3, [0] * 3
        for k in range(3):
            u = self.inc[k] & ((1 << 27) - 1)
            l = self.lo[k] + (u & 0x3FFF)
            lo_d[k] = l & 0x3FFF
            cy_d[k] = l >> 14
            hi_d[k] = (self.hi[k] + _wrap(u >> 14, 13) + self.cy[k]) & 0x3FFF
        self.landed = bool(self.en[4])
        # S1a: the errors of this clock's samples (codes two clocked words back, the decisions
        # now, the taps now); their value is only used under en0
        signs = [dec & 7, (dec >> 1) & 7]                    # {d[n], d[n-1], d[n-2]} of 14, 15
        errs = []
        for j in range(2):
            d, d1, d2 = (1 if signs[j] >> b & 1 else -1 for b in (2, 1, 0))
            errs.append(_wrap(64 * self.cd1[j] - 224 - d * t6[0] - d1 * t6[1] - d2 * t6[2], 14))
        new_stage = [(errs[0], errs[1], signs[0], signs[1], shift)] + self.stage[:3]
        new_en = [int(en and self.ena and self.enb)] + self.en[:5]
        self.enb, self.ena = self.ena, int(en)
        self.cd1, self.cd0 = self.cd0, [code14, code15]
        self.stage = new_stage
        self.inc = inc_d
        if any(wrs):
            new_en[0:5] = [0] * 5
            self.inc = [0, 0, 0]
        self.en = new_en
        for k in range(3):
            if wrs[k]:
                self.hi[k], self.lo[k], self.cy[k] = (wdata & 0xFFFF) >> 2, (wdata & 3) << 12, 0
            else:
                self.hi[k], self.lo[k], self.cy[k] = hi_d[k], lo_d[k], cy_d[k]
        return self.taps()


def read_lms_dump(path):
    rows = []
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        f = [int(x) for x in ln.split()]
        if len(f) != 12:
            raise BenchError(f"{path}: bad LMS probe line {ln!r}")
        rows.append(f)
    if len(rows) < 2:
        raise BenchError(f"{path}: the LMS probe wrote {len(rows)} lines")
    return rows


def lms_reference(rows):
    """The reference run over the probe's lines from the first one's taps (the LMS at rest with
    a zero low part: the probe opens just after the reset). Returns per line (from the second
    on) whether the RTL's taps equal the reference's, the lines at which an update landed, and
    the lines at which en_i rose."""
    w, rst, en, sh, wr, wd, c14, c15, dec, h1, h2, lvl = rows[0]
    ref = LmsRef([lvl, h1, h2])
    same, landed, rises = [True], [], []
    prev_en = en
    for i in range(len(rows) - 1):
        w, rst, en, sh, wr, wd, c14, c15, dec = rows[i][:9]
        if en and not prev_en:
            rises.append(i)
        prev_en = en
        got = ref.step(rst, en, sh, wr, wd, c14, c15, dec)
        nxt = rows[i + 1]
        same.append(got == [nxt[11], nxt[9], nxt[10]])
        if ref.landed:
            landed.append(i + 1)
    return same, landed, rises


# ------------------------------------------------------------------------------ commands
def second_figures(v):
    """The second mode's figures of a train run (tb/rafter_tb.sv print_second): mode (1 or 2),
    the placement error of each comparator and the taps in mV. place_err_i_mv: the threshold as
    placed (the model's rafter_level_mv at the trims the run ended with, from the held idle
    value, rafter_idle_mv) less its target (flash2.second_mode_views of the taps and the phase
    in the second mode, k - 4 codes in the first) times the comparator's own ladder step (its
    tap, rafter_level_mv less rafter_switch_mv at its trim, over k - 4; comparator 4: target 0).
    place_err_max_mv: the largest magnitude over the twelve comparators but the spares (4).
    Returns a dict of name: value (numbers)."""
    mode = 2 if v["second"] == "1" else 1
    h1, h2, lvl = int(v["h1_q10"]), int(v["h2_q10"]), int(v["level_q10"])
    if mode == 2:
        tgt = flash2.second_mode_views(lvl, h1, h2, int(v["phase"]))
    else:
        tgt = flash2.first_mode_views()
    idle = float(v["idle_mv"])
    f = {"mode": mode}
    worst = 0.0
    for i in range(14):
        k = i % 7 + 1
        lv = float(v[f"level_mv_{i}"])
        step = float(v[f"tap_mv_{i}"]) / (k - 4) if k != 4 else 0.0
        err = lv - idle - tgt[k] / flash2.CODE * step
        f[f"place_err_{i}_mv"] = err
        if k != 4:
            worst = max(worst, abs(err))
    f["place_err_max_mv"] = worst
    lsb = float(v["lsb_mv_model"])
    for k in ("h1", "h2", "level"):
        f[f"ls_{k}_mv"] = float(v[f"ls_{k}"]) * lsb
        if f"ls_first_{k}" in v:
            f[f"ls_first_{k}"] = float(v[f"ls_first_{k}"])
            f[f"ls_first_{k}_mv"] = float(v[f"ls_first_{k}"]) * lsb
        if mode == 2:
            f[f"mode2_{k}_mv"] = float(v[k]) * lsb
    return f


def cmd_train(a, exe):
    out = Path(a.out).resolve()
    args = ["mode=train", f"ami={Path(a.ami).resolve()}", f"channel={Path(a.channel).resolve()}",
            f"seed={a.seed}", f"trace={out / 'trace.txt'}", "snap=1"]
    if not a.first_mode:
        args.append("flash2=1")
    v = run_tb(exe, "train", args, out)
    trained = v["state"] == "4"
    # train_clocks only when trained: the counter stops in FAIL, and that count must not
    # stand for a training time
    keys = (["train_clocks"] if trained else []) + ["h1", "h2", "level"]
    for k in keys:
        print(f"{k} = {v[k]}")
    # the trims the training ended with (trim_o: the placed ones in the second mode), the
    # offset calibration's (TRIM_i) and the live-ladder calibration's (LIVE_i)
    for i in range(14):
        print(f"trim_{i} = {v[f'trim_now_{i}']}")
    for i in range(14):
        print(f"zero_{i} = {v[f'zero_{i}']}")
    for i in range(14):
        print(f"live_{i} = {v[f'live_{i}']}")
    for k in ["state", "cause", "fail_index", "mission_errors", "mission_bits", "ls_h1", "ls_h2",
              "ls_level", "refused", "live_fail", "phase"]:
        print(f"{k} = {v[k]}")
    f = second_figures(v)
    print(f"mode = {f['mode']}")
    for k in range(1, 8):
        print(f"view_{k} = {v[f'view_{k}']}")
    for q in range(4):
        print(f"table_{q} = {v[f'table_{q}']}")
    for name, x in f.items():
        if name != "mode":
            print(f"{name} = {x:.4f}")
    print(f"# state {STATE.get(int(v['state']), '?')}, cause {CAUSE.get(int(v['cause']), '?')}, "
          f"mode {f['mode']}{' (refused)' if v['refused'] == '1' else ''}; "
          f"trace {out / 'trace.txt'}; log {out / 'train.log'}; {v['_seconds']} s")
    if not trained:
        print("error: the logic did not train (no train_clocks printed)", file=sys.stderr)
    return 0 if trained else 1


def cmd_replay(a, exe):
    out = Path(a.out).resolve()
    codes = Path(a.codes).resolve()
    read_codes(codes)
    args = ["mode=replay", f"codes={codes}", f"h1={a.h1!r}", f"h2={a.h2!r}",
            f"decisions={out / 'decisions.txt'}"]
    if a.flash2:
        args += ["flash2=1", f"level={a.level!r}"]
    v = run_tb(exe, "replay", args, out)
    for k in ["errors", "bits", "lock", "lock_lost", "codes_lines", "h1_written", "h2_written"]:
        print(f"{k} = {v[k]}")
    print(f"mode = {2 if v['second'] == '1' else 1}")
    if a.flash2:
        print(f"level_written = {v['level_written']}")
        for k in range(1, 8):
            print(f"view_{k} = {v[f'view_{k}']}")
        for q in range(4):
            print(f"table_{q} = {v[f'table_{q}']}")
    print(f"# decisions {out / 'decisions.txt'}; log {out / 'replay.log'}; {v['_seconds']} s")
    return 0


def guarded(ck, name, fn, *args):
    """Run one case's function; a run that fails (BenchError), or prints too little to be judged
    (a missing name = value), is a failed check of that name with the reason, and the other
    cases still run. Returns the function's value, or None."""
    try:
        return fn(*args)
    except (BenchError, KeyError, ValueError) as e:
        what = f"no {e} printed" if isinstance(e, KeyError) else str(e)
        ck.check(name, False, f"the case could not be judged: {what}")
        return None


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


def corner_checks(ck, exe, out, ami, channel, corner, doc):
    """The checks of one corner's model; doc is tb/regmap.by_name of doc/registers.md. Returns
    the training's name = value dict, or None when it could not run."""
    d = out / corner
    d.mkdir(parents=True, exist_ok=True)
    v = guarded(ck, f"{corner}.train", _corner_train, ck, exe, d, ami, channel, corner, doc)
    if v is None:
        return None
    guarded(ck, f"{corner}.replay_model_codes", _corner_replay, ck, exe, d, v, corner)
    # one comparator next to an end of its trim: bank a's comparator 4 at the high end, bank
    # b's comparator 4 at the low end, each inside and outside
    for idx, end in ((3, 31), (10, 0)):
        for inside in (1, 0):
            guarded(ck, f"{corner}.calend_{idx}_{end}_{'in' if inside else 'out'}", calend_check,
                    ck, exe, d, ami, channel, corner, idx, end, inside)
    return v


def _corner_train(ck, exe, d, ami, channel, corner, doc):
    v = run_tb(exe, "train", ["mode=train", f"ami={ami}", f"channel={channel}", "seed=1",
                              f"trace={d / 'trace.txt'}", f"codes_out={d / 'codes.txt'}",
                              "codes_lines=400", f"lms_dump={d / 'lms.txt'}",
                              f"restarts={LMS_RESTARTS}"], d)
    st, cause = int(v["state"]), int(v["cause"])
    ck.check(f"{corner}.trained", st == 4 and v["trained_port"] == "1" and v["fail_port"] == "0",
             f"state {STATE.get(st)} cause {CAUSE.get(cause)}, trained_o {v['trained_port']}, "
             f"fail_o {v['fail_port']} ({v['_seconds']} s)")
    tc = int(v["train_clocks"])
    cal = int(v["adapt_entered"]) - int(v["cal_entered"])
    adapt = int(v["check_entered"]) - int(v["adapt_entered"])
    chk = int(v["trained_entered"]) - int(v["check_entered"])
    # the time-outs as doc/registers.md gives their reset values (the regs case holds the
    # DUT's registers to the same values)
    to_cal, to_adapt = doc["TO_CAL"][2], doc["TO_ADAPT"][2]
    to_lock, check_len = doc["TO_LOCK"][2], doc["CHECK_LEN"][2]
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
    trims_switch_check(ck, v, corner)
    guarded(ck, f"{corner}.lms_reference", lms_checks, ck, d, v, corner, doc)
    return v


# the LMS clock's stops and starts in TRAINED after the train scenario (tb/rafter_tb.sv train,
# +restarts=): the first at the background shift 12, the others at shift 5
LMS_RESTARTS = 4
# an update lands in the taps this many word clocks after the first word with en_i high:
# doc/registers.md's "first update from the third word on" (two words of the code delay line
# refilled, the word itself the third) and rtl/rafter_lms.sv's six word clocks from the taps
# an update reads to the taps it moves
LMS_FIRST_LANDING = 2 + 6


def lms_checks(ck, d, v, corner, doc):
    """The LMS against its bit-exact reference (lms_reference) over the train scenario's probe:
    every word clock of the training (reset to TRAINED) and of the clock's stops and starts in
    TRAINED after it."""
    rows = read_lms_dump(d / "lms.txt")
    same, landed, rises = lms_reference(rows)
    ws = [r[0] for r in rows]
    t_end = int(v["trained_entered"])
    n_train = sum(1 for w in ws if w <= t_end)
    bad_train = [ws[i] for i in range(n_train) if not same[i]]
    up_train = sum(1 for i in landed if ws[i] <= t_end)
    adapt = int(v["check_entered"]) - int(v["adapt_entered"])
    flush = doc["CAL_SETTLE"][2] + 5
    ok = not bad_train and up_train >= adapt - flush - 16
    ck.figures[f"lms_updates_{corner}"] = up_train
    ck.check(f"{corner}.lms_reference", ok,
             f"the LMS's taps equal the bit-exact reference's after every word clock of the "
             f"training: {len(bad_train)} of {n_train} words differ"
             + (f" (first at w {bad_train[0]})" if bad_train else "")
             + f"; {up_train} updates landed (ADAPT {adapt} words less the flush of {flush}, "
             f"less 16 at most)")
    # the restarts in TRAINED: en_i's rises after the training
    rest = [i for i in rises if ws[i] > t_end]
    bad_rest = [ws[i] for i in range(n_train, len(rows)) if not same[i]]
    offs = []
    for i in rest:
        nxt = [j for j in landed if j > i]
        offs.append(nxt[0] - i if nxt else -1)
    # each restart resumes from the taps the stop left: the taps are unchanged from the line
    # of en_i's rise to the line before the first update lands
    held = all(rows[i][9:12] == rows[i + off - 1][9:12] for i, off in zip(rest, offs) if off > 0)
    moved = sum(1 for i in range(n_train + 1, len(rows)) if rows[i][9:12] != rows[i - 1][9:12])
    ok = (not bad_rest and len(rest) == int(v["restarts"]) == LMS_RESTARTS
          and all(o == LMS_FIRST_LANDING for o in offs) and held and v["restart_state"] == "4"
          and moved > 0)
    ck.check(f"{corner}.lms_restart", ok,
             f"CTRL.bg_lms set {len(rest)} times in TRAINED (want {LMS_RESTARTS}; the gaps before the "
             f"2nd to 4th 64, 2, 8 words): {len(bad_rest)} of {len(rows) - n_train} words differ from "
             f"the reference" + (f" (first at w {bad_rest[0]})" if bad_rest else "")
             + f"; the first update landed {offs} word clocks after en_i rose (want "
             f"{LMS_FIRST_LANDING} each), the taps held until then: {held}; the taps changed in "
             f"{moved} words; state {STATE.get(int(v['restart_state']))}")


def second_checks(ck, exe, out, ami, channel, corner, doc):
    """The second mode on one corner's model: a training with CTRL.flash2 (tb/rafter_tb.sv
    train +flash2=1) and a replay of its codes in the second mode."""
    d = out / corner / "second"
    d.mkdir(parents=True, exist_ok=True)
    v = guarded(ck, f"{corner}.second_train", _second_train, ck, exe, d, ami, channel, corner, doc)
    if v is not None:
        guarded(ck, f"{corner}.second_replay_codes", _second_replay, ck, exe, d, v, corner)
    return v


def _second_train(ck, exe, d, ami, channel, corner, doc):
    v = run_tb(exe, "train", ["mode=train", f"ami={ami}", f"channel={channel}", "seed=1",
                              "flash2=1", f"trace={d / 'trace.txt'}", f"codes_out={d / 'codes.txt'}",
                              "codes_lines=400"], d)
    st, cause = int(v["state"]), int(v["cause"])
    w = {k: int(v[k]) for k in ("cal_entered", "live_entered", "adapt_entered", "check_entered",
                                "switch_entered", "second_entered", "check2_entered",
                                "trained_entered")}
    order = ["cal_entered", "live_entered", "adapt_entered", "check_entered", "switch_entered",
             "second_entered", "check2_entered", "trained_entered"]
    in_order = all(w[a] >= 0 for a in order) and all(w[a] < w[b] for a, b in zip(order, order[1:]))
    ck.check(f"{corner}.second_mode_reached",
             st == 4 and v["trained_port"] == "1" and v["second"] == "1" and v["refused"] == "0"
             and v["live_fail"] == "0" and in_order,
             f"state {STATE.get(st)} cause {CAUSE.get(cause)}, MODE.second {v['second']}, refused "
             f"{v['refused']}, live_fail {v['live_fail']}; first seen at word "
             + ", ".join(f"{a[:-8]} {w[a]}" for a in order) + f" (in this order: {in_order})")
    ce, cb = int(v["check_errors"]), int(v["check_bits"])
    span = w["trained_entered"] - w["check_entered"]
    ck.check(f"{corner}.second_gap_free", ce == 0 and cb >= 16 * (span - 32),
             f"{ce} PRBS errors in {cb} bits from the first CHECK to TRAINED (the checker not "
             f"cleared in between: the first CHECK, SWITCH, ADAPT2 and the second CHECK, {span} "
             f"words as polled; at least 16 x ({span} - 32) bits wanted)")
    tc = int(v["train_clocks"])
    off = int(v["cal_fall_w"]) - int(v["cal_rise_w"])
    live = int(v["idle_fall_w"]) - int(v["cal_fall_w"])
    to_cal, to_adapt, check_len = doc["TO_CAL"][2], doc["TO_ADAPT"][2], doc["CHECK_LEN"][2]
    sw2 = w["check2_entered"] - w["switch_entered"]
    chk2 = w["trained_entered"] - w["check2_entered"]
    ok = (st == 4 and tc <= TRAIN_LIMIT and 0 < live <= 14 * to_cal and abs(live - off) <= 2
          and 0 < sw2 <= to_adapt and 0 < chk2 <= check_len + 8)
    ck.check(f"{corner}.second_train_clocks", ok,
             f"{tc} word clocks (limit {TRAIN_LIMIT}); at the ports the offset pass {off} words "
             f"(cal_o), the live pass {live} (cal_o low, idle_o high; <= 14 x {to_cal}, as long as "
             f"the offset pass within 2); SWITCH and ADAPT2 {sw2} (<= TO_ADAPT {to_adapt}), the "
             f"second CHECK {chk2} (<= CHECK_LEN {check_len} + 8; as polled, 4 words a round)")
    ck.figures[f"second_train_clocks_{corner}"] = tc
    h1, h2, lvl, ph = int(v["h1_q10"]), int(v["h2_q10"]), int(v["level_q10"]), int(v["phase"])
    want = flash2.second_mode_views(lvl, h1, h2, ph)
    got = {k: int(v[f"view_{k}"]) for k in range(1, 8)}
    vok = all(v[f"view_ok_{k}"] == "1" for k in range(1, 8))
    table = [int(v[f"table_{q}"]) for q in range(4)]
    want_t = flash2.dfe_table(want, h1, h2)
    ck.check(f"{corner}.second_views_table", got == want and vok and table == want_t,
             f"taps (q10) h1 {h1} h2 {h2} level {lvl}, phase {ph}: views "
             f"{[got[k] for k in range(1, 8)]} (flash2.second_mode_views "
             f"{[want[k] for k in range(1, 8)]}), all valid {vok}; table {table} (flash2.dfe_table "
             f"{want_t})")
    bad = []
    for i in range(14):
        k = i % 7 + 1
        z, lv, t = int(v[f"zero_{i}"]), int(v[f"live_{i}"]), int(v[f"trim_now_{i}"])
        p = z if k == 4 else flash2.place(k, z, lv, want[k])
        if t != p:
            bad.append(f"{i}: {t} vs {p}")
    ck.check(f"{corner}.second_placed_trims", not bad and v["trims_pushed"] == "1",
             f"{14 - len(bad)} of 14 trims on trim_o equal flash2.place of TRIM_i, LIVE_i and the "
             f"target (comparator 4: TRIM_i)" + (f"; off: {'; '.join(bad)}" if bad else "")
             + f"; the model's trims are the port's: {v['trims_pushed'] == '1'}")
    mw, me, mb = int(v["mission_words"]), int(v["mission_errors"]), int(v["mission_bits"])
    n, m = int(v["dfe_compared"]), int(v["dfe_mismatches"])
    ck.check(f"{corner}.second_dfe_reference",
             n >= 16 * (mw - 8) and m == 0 and me == 0 and mb >= 16 * (mw - 8)
             and v["mission_second"] == "1" and v["mission_state"] == "4" and v["mission_lock"] == "1",
             f"{m} of {n} decisions differ from flash2.decide on the table {table} over {mw} words "
             f"after training; {me} PRBS errors in {mb} bits; MODE.second {v['mission_second']}, "
             f"state {STATE.get(int(v['mission_state']))}")
    f = second_figures(v)
    for name, x in f.items():
        if name != "mode" and not name.startswith("place_err_") or name == "place_err_max_mv":
            ck.figures[f"{name}_{corner}"] = x
    for k in ("h1", "h2", "level"):
        ck.figures[f"mode2_{k}_{corner}"] = float(v[k])
    return v


def _second_replay(ck, exe, d, v, corner):
    h1, h2, lvl = (int(v[k]) / flash2.CODE for k in ("h1_q10", "h2_q10", "level_q10"))
    r = run_tb(exe, "replay", ["mode=replay", f"codes={d / 'codes.txt'}", f"h1={h1!r}",
                               f"h2={h2!r}", "flash2=1", f"level={lvl!r}",
                               f"decisions={d / 'decisions.txt'}"], d)
    codes = read_codes(d / "codes.txt")
    dec = read_decisions(d / "decisions.txt")
    table = [int(r[f"table_{q}"]) for q in range(4)]
    want_t = flash2.dfe_table(flash2.second_mode_views(int(r["level_q10"]), int(r["h1_q10"]),
                                                       int(r["h2_q10"]), int(r["phase"])),
                              int(r["h1_q10"]), int(r["h2_q10"]))
    flat = [c for line in codes for c in line]
    n_cmp = n_bad = 0
    for i in sorted(dec):
        if i - 1 in dec and i - 2 in dec:
            n_cmp += 1
            n_bad += flash2.decide([flat[i]], want_t, dec[i - 1], dec[i - 2])[0] != dec[i]
    e, b = int(r["errors"]), int(r["bits"])
    ok = (r["second"] == "1" and table == want_t and e == 0 and b >= 16 * (len(codes) // 2 - 8)
          and n_bad == 0 and n_cmp >= 8 * len(codes) - 32 and r["lock_lost"] == "0"
          and r["dfe_mismatches"] == "0")
    ck.check(f"{corner}.second_replay_codes", ok,
             f"replay --flash2 of {len(codes)} periods of the second mode's model codes, taps "
             f"h1 {r['h1_written']} h2 {r['h2_written']} level {r['level_written']}: MODE.second "
             f"{r['second']}, table {table} (flash2.dfe_table {want_t}); {e} errors in {b} bits, "
             f"lock_lost {r['lock_lost']}; {n_bad} of {n_cmp} decisions differ from flash2.decide "
             f"(Python), {r['dfe_mismatches']} (bench reference)")


# flash2.switch_allowed at its bounds (taps' format): |h1| + |h2| against 2 codes, LEVEL against
# 2 (|h1| + |h2|), each just inside and on the bound (refused there: both are strict); and
# allowed taps with CTRL.trim_ovr (refused: the override's trims are not placed)
REFUSE_CASES = [
    ("inside", 512, 256, 2048),
    ("sum_at_2", 1280, -768, 5120),
    ("sum_below_2", 1280, -767, 5120),
    ("level_at_2sum", -512, 256, 1536),
    ("level_above_2sum", -512, 256, 1537),
    ("trim_ovr", 512, 256, 2048),           # allowed taps, CTRL.trim_ovr: refused
]
# depth of the live_fail cases, in trim steps beyond the end (as calend's outside cases)
LIVEFAIL_DEPTH = 0.4


def second_once_checks(ck, exe, out, ami, channel):
    d = out / "second_once"
    d.mkdir(parents=True, exist_ok=True)

    def _refuse():
        args = ["mode=refuse", f"cases={len(REFUSE_CASES)}"]
        for j, (name, h1, h2, lv) in enumerate(REFUSE_CASES):
            args += [f"h1_{j}={h1}", f"h2_{j}={h2}", f"lvl_{j}={lv}",
                     f"ovr_{j}={1 if name == 'trim_ovr' else 0}"]
        r = run_tb(exe, "refuse", args, d)
        for j, (name, h1, h2, lv) in enumerate(REFUSE_CASES):
            allowed = flash2.switch_allowed(lv, h1, h2) and name != "trim_ovr"
            g = {k: r[f"r{j}_{k}"] for k in ("state", "cause", "second", "refused", "switch_seen",
                                             "errors")}
            if allowed:
                ok = g["state"] == "4" and g["second"] == "1" and g["refused"] == "0" \
                    and g["switch_seen"] == "1" and g["errors"] == "0"
            else:
                ok = g["state"] == "4" and g["second"] == "0" and g["refused"] == "1" \
                    and g["switch_seen"] == "0"
            ovr = ", CTRL.trim_ovr" if name == "trim_ovr" else ""
            ck.check(f"refuse_{name}", ok,
                     f"taps written (q10) h1 {h1} h2 {h2} level {lv}, CTRL.flash2{ovr} on the bench's "
                     f"PRBS7 (codes 7 and 0): flash2.switch_allowed {flash2.switch_allowed(lv, h1, h2)}, "
                     f"the switch wanted {allowed}; state {STATE.get(int(g['state']))}, "
                     f"cause {CAUSE.get(int(g['cause']))}, MODE.second {g['second']}, refused "
                     f"{g['refused']}, SWITCH seen {g['switch_seen']}, {g['errors']} PRBS errors")
    guarded(ck, "refuse", _refuse)

    def _livefail():
        for idx in (0, 13):
            tag = f"live_fail_{idx}"
            c = run_tb(exe, tag, ["mode=livefail", f"ami={ami}", f"channel={channel}", "seed=1",
                                  f"offset_index={idx}", f"depth={LIVEFAIL_DEPTH}"], d)
            st = int(c["state"])
            off = [f"{i}: {c[f'trim_{i}']} vs {c[f'best_trim_{i}']}" for i in range(14)
                   if abs(int(c[f"trim_{i}"]) - int(c[f"best_trim_{i}"])) > TRIM_TOL]
            ok = (st == 4 and c["second"] == "0" and c["live_fail"] == "1" and c["refused"] == "1"
                  and int(c["live_entered"]) >= 0 and int(c["switch_entered"]) < 0 and not off
                  and c["reachable"] == "1")
            ck.check(tag, ok,
                     f"{float(c['offset_mv']):+.1f} mV on comparator {idx} (tap {float(c['tap_mv']):+.1f} "
                     f"mV): its live point {LIVEFAIL_DEPTH} of its {float(c['step_mv']):.2f} mV step beyond "
                     f"the trim's end ({float(c['live_end_mv']):+.2f} mV at the end code), its offset "
                     f"point reachable {c['reachable']}: state {STATE.get(st)}, cause "
                     f"{CAUSE.get(int(c['cause']))}, MODE.second {c['second']}, live_fail "
                     f"{c['live_fail']}, refused {c['refused']}, live pass seen "
                     f"{int(c['live_entered']) >= 0}, SWITCH seen {int(c['switch_entered']) >= 0}; "
                     f"{14 - len(off)} of 14 offset trims within {TRIM_TOL} of the model's best"
                     + (f"; off: {'; '.join(off)}" if off else ""))
    guarded(ck, "live_fail", _livefail)


def _corner_replay(ck, exe, d, v, corner):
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


# the trimmed switching point against the model's best: within SWITCH_TOL of the trim step
SWITCH_TOL = 0.5


def trims_switch_check(ck, v, corner):
    """Each comparator's switching point at its trim (the model's rafter_switch_mv at the
    calibration's code, from the held idle value at which it toggles in calibration) against
    the model's best code's (rafter_best_trim): at most SWITCH_TOL of the trim step further from
    idle (the step: the larger of the steps to the codes beside the trim). A near tie of c and
    c + 1 costs little (both about half a step from idle); the wrong one of a clear choice costs
    up to a whole step, which trims_vs_model (one trim code) allows."""
    idle = float(v["idle_mv"])
    bad, worst, worst_best, worst_excess = [], 0.0, 0.0, 0.0
    for i in range(14):
        sw = float(v[f"switch_mv_{i}"])
        steps = [abs(sw - float(v[f"switch_{s}_mv_{i}"])) for s in ("below", "above")
                 if v[f"switch_{s}_mv_{i}"] not in ("nan", "-nan")]
        step = max(steps)
        res = abs(sw - idle)
        best = abs(float(v[f"best_switch_mv_{i}"]) - idle)
        worst, worst_best = max(worst, res), max(worst_best, best)
        worst_excess = max(worst_excess, (res - best) / step)
        if res - best > SWITCH_TOL * step:
            bad.append(f"{i}: {res:.2f} mV against the best's {best:.2f} (step {step:.2f})")
    ck.figures[f"switch_worst_mv_{corner}"] = worst
    ck.figures[f"switch_worst_best_mv_{corner}"] = worst_best
    ck.figures[f"switch_worst_excess_of_step_{corner}"] = worst_excess
    ck.check(f"{corner}.trims_switch_point", not bad,
             f"{14 - len(bad)} of 14 switching points at the trim within {SWITCH_TOL} of a trim "
             f"step of the model's best; worst {worst:.2f} mV from idle (the best codes' worst "
             f"{worst_best:.2f}), worst excess {worst_excess:.2f} of a step"
             + (f"; off: {'; '.join(bad)}" if bad else ""))


# depth of the calend cases, in trim steps: inside as near the end as the fault was found
# (0.96 mV of a 7.5 mV step), outside far enough that a 128-sample vote at the end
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


def once_checks(ck, exe, out, ami, channel, rst, doc):
    d = out / "once"
    d.mkdir(parents=True, exist_ok=True)
    model = [f"ami={ami}", f"channel={channel}", "seed=1"]

    # random codes for the replays (seed 7)
    rng = random.Random(7)
    lines = [[rng.randrange(8) for _ in range(8)] for _ in range(101)]
    (d / "random_codes.txt").write_text("# random codes (seed 7), logic_bench.py\n" +
                                        "".join(" ".join(map(str, c)) + "\n" for c in lines))
    flat = [c for ln in lines for c in ln]

    def _replay_alignment():
        # replay alignment: random codes, taps 0, every decision must be code >= 4 at its index
        r = run_tb(exe, "replay_random", ["mode=replay", f"codes={d / 'random_codes.txt'}", "h1=0",
                                          "h2=0", f"decisions={d / 'random_decisions.txt'}"], d)
        dec = read_decisions(d / "random_decisions.txt")
        wrong = sum(1 for i, x in dec.items() if x != (1 if flat[i] >= 4 else 0))
        ck.check("replay_alignment", wrong == 0 and len(dec) >= len(flat) - 16 and int(r["bits"]) == 0,
                 f"{len(dec)} of {len(flat)} random codes decided, {wrong} not equal to code >= 4 "
                 f"at their index (taps 0); checker bits {r['bits']} (no PRBS: no lock)")
    guarded(ck, "replay_alignment", _replay_alignment)

    def _dfe_rule_random_codes():
        # the DFE rule on random codes with nonzero taps: every code meets every history, so
        # each of the four thresholds decides codes on both of its sides
        # c: h1 0.5, h2 1.0 put every threshold 3.5 + h1 d1 + h2 d2 on an integer (6, 5, 4, 3 with
        # 4.5 in K), where the rule's '>' and a '>=' differ; d: h1 3.2, h2 -2.1 reach both ends of
        # the clamp of K (floor 9.8 -> 8, never 1; floor -0.8 -> 0, always 1)
        for tag, h1, h2 in (("a", 0.8, -0.35), ("b", -0.6, 1.1), ("c", 0.5, 1.0), ("d", 3.2, -2.1)):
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
    guarded(ck, "dfe_rule_random_codes", _dfe_rule_random_codes)

    def _prbs_checker_count():
        # the checker's count against known bit errors
        p = run_tb(exe, "prbs", ["mode=prbs", "flips=7"], d)
        ck.check("prbs_checker_count",
                 p["errors"] == p["flips_sent"] == "7" and p["lock"] == "1" and p["lock_lost"] == "0"
                 and int(p["bits"]) > 7 * 997,
                 f"{p['errors']} errors counted for {p['flips_sent']} inverted bits in {p['bits']} bits, "
                 f"lock {p['lock']}, lost {p['lock_lost']}")
    guarded(ck, "prbs_checker_count", _prbs_checker_count)

    def _registers():
        g = run_tb(exe, "regs", ["mode=regs"] + model + rst, d)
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
    guarded(ck, "registers", _registers)

    def _calfail():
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
    guarded(ck, "calfail", _calfail)

    def _timeouts():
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
    guarded(ck, "timeouts", _timeouts)

    def _calend_edges():
        # the trim's ends at the banks' edge comparators: bank a's comparator 1 at the high end
        # (its weak 1 is read through by comparator 2), bank b's comparator 7 at the low end
        # (through comparator 6)
        for idx, end in ((0, 31), (13, 0)):
            for inside in (1, 0):
                calend_check(ck, exe, d, ami, channel, "tt", idx, end, inside)
    guarded(ck, "calend_edges", _calend_edges)

    def _cal_vote_zero():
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
    guarded(ck, "cal_vote_zero", _cal_vote_zero)

    def _adapt_flush():
        # the LMS waits for the calibration's codes to leave the pipeline
        f = run_tb(exe, "flush", ["mode=flush"] + model, d)
        settle, first, unmoved = int(f["cal_settle"]), int(f["flush_first_move"]), int(f["flush_unmoved_to"])
        ck.check("adapt_flush", first >= settle + 4 and unmoved >= settle + 3,
                 f"the first tap moved at word {unmoved + 1} to {first} of ADAPT "
                 f"(no sooner than CAL_SETTLE {settle} + 4 words, which flush the trims' way and the "
                 f"DFE's and LMS's pipelines)")
    guarded(ck, "adapt_flush", _adapt_flush)

    def _background_lms():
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
    guarded(ck, "background_lms", _background_lms)

    def _bg_level_write_race():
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
    guarded(ck, "bg_level_write_race", _bg_level_write_race)

    def _seq():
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
    guarded(ck, "seq", _seq)

    def _chk_off():
        # the checker's clock gate: off in TRAINED with CTRL.watch_off and CTRL.chk_off, the
        # counters and the lock hold through 16 inverted bits; on again, it counts in step
        k = run_tb(exe, "chkoff", ["mode=chkoff"], d)
        held = (k["off_bits_last"] == k["off_bits_first"] and k["off_errors_last"] == k["off_errors_first"]
                and k["off_lock"] == "1" and k["off_lock_lost"] == "0" and k["off_state"] == "4")
        resumed = (int(k["on_bits_last"]) >= int(k["on_bits_first"]) + 16 * 100
                   and k["on_errors_last"] == k["off_errors_last"] and k["on_lock"] == "1"
                   and k["on_lock_lost"] == "0" and k["on_state"] == "4")
        ck.check("prbs_checker_gated", k["before_state"] == "4" and k["before_lock"] == "1"
                 and k["off_flips_sent"] == "16" and held and resumed,
                 f"TRAINED with CTRL.watch_off and chk_off: BITS {k['off_bits_first']} -> "
                 f"{k['off_bits_last']}, ERRORS {k['off_errors_first']} -> {k['off_errors_last']}, "
                 f"lock {k['off_lock']}, lock_lost {k['off_lock_lost']} over 160 words with "
                 f"{k['off_flips_sent']} inverted bits (all must hold); chk_off cleared: BITS "
                 f"{k['on_bits_first']} -> {k['on_bits_last']} in 160 words (at least 1600 more), "
                 f"ERRORS {k['on_errors_last']}, lock {k['on_lock']}, lock_lost {k['on_lock_lost']}, "
                 f"state {STATE.get(int(k['on_state']))}")
        # the 8:16's simulation check of its multicycle hold (rtl/rafter_deser.sv) ran
        ck.check("deser_pair_loads", int(k["deser_pair_checks"]) >= 320,
                 f"rafter_deser checked the pair's loads at {k['deser_pair_checks']} divided "
                 f"edges of this run (each must have loaded at the falling edge before the edge "
                 f"and not at the one before: else the run stops)")
    guarded(ck, "prbs_checker_gated", _chk_off)

    def _bits_read_halves():
        # BITS read LO then HI while the checker counts through three wraps of LO
        w = run_tb(exe, "bitslatch", ["mode=bitslatch"], d)
        ck.check("bits_read_halves", w["lock"] == "1" and w["bits_pair_errors"] == "0"
                 and int(w["bits_wraps"]) >= 3,
                 f"{w['bits_pairs']} reads of BITS_LO then BITS_HI over {w['bits_wraps']} wraps of "
                 f"the low half: {w['bits_pair_errors']} pairs that were not one value of the count")
    guarded(ck, "bits_read_halves", _bits_read_halves)

    def _reset_mid_training():
        m = run_tb(exe, "resetmid", ["mode=resetmid"] + model + rst, d)
        ok = (m["state_before_reset"] == "2" and m["reset_output_errors"] == "0"
              and m["after_reset_status"] == str(doc["STATUS"][2])
              and float(m["after_reset_h1"]) == doc["H1"][2] / 1024
              and float(m["after_reset_level"]) == doc["LEVEL"][2] / 1024 and m["retrain_state"] == "4"
              and int(m["retrain_train_clocks"]) <= TRAIN_LIMIT)
        ck.check("reset_mid_training", ok,
                 f"reset during {STATE.get(int(m['state_before_reset']))} (h1 {m['h1_before_reset']}): "
                 f"{m['reset_output_errors']} outputs off their reset values; after release STATUS "
                 f"0x{int(m['after_reset_status']):04X} (IDLE, no cause, index 15), h1 {m['after_reset_h1']}, level {m['after_reset_level']}; "
                 f"retrained: {STATE.get(int(m['retrain_state']))} in {m['retrain_train_clocks']} word clocks")
    guarded(ck, "reset_mid_training", _reset_mid_training)

    def _train_clocks_latch():
        # TRAIN_CLOCKS through 65536 (tb/rafter_tb.sv trainlatch): every TRAIN_LO, TRAIN_HI pair
        # is the bench's own word count at its snapshot less one offset, one pair's snapshot at
        # 0xFFFF exactly, and TRAIN after TRAINED the count at trained_o's rise less the offset
        w = run_tb(exe, "trainlatch", ["mode=trainlatch"], d)
        off, fin, tw = int(w["latch_offset"]), int(w["latch_final"]), int(w["latch_trained_w"])
        ok = (w["latch_state"] == "4" and w["latch_pair_errors"] == "0" and int(w["latch_pairs"]) > 1000
              and int(w["latch_wraps"]) >= 1 and 0 <= off <= 4 and w["latch_aimed"] == "1"
              and int(w["latch_aimed_snap"]) == 0xFFFF and int(w["latch_aimed_val"]) == 0xFFFF
              and fin == tw - off and fin >= 65536 and int(w["latch_final_hi"]) >= 1)
        ck.figures["train_clocks_latch_final"] = fin
        ck.check("train_clocks_read_halves", ok,
                 f"TRAIN_CLOCKS held past 65536 by CHECK_LEN 0xFFFF: {w['latch_pairs']} reads of "
                 f"TRAIN_LO then TRAIN_HI over {w['latch_wraps']} wrap(s) of the low half, "
                 f"{w['latch_pair_errors']} not the bench's word count at the snapshot less {off} "
                 f"(the edges before the word-clock reset's release, 0 to 4); the pair aimed at "
                 f"0xFFFF read {int(w['latch_aimed_val']):#x}; after TRAINED {fin} (TRAIN_HI "
                 f"{w['latch_final_hi']}) where trained_o rose at word {tw}; state "
                 f"{STATE.get(int(w['latch_state']))}")
    guarded(ck, "train_clocks_read_halves", _train_clocks_latch)



# ------------------------------------------------------------------------------ edge cases
# The bench's deterministic comparators (tb/rafter_tb.sv, source comp): comparator i toggles at
# trim T_i = COMP_C[i] + COMP_F[i] with W = 2 (p(t) = 0.5 + (t - T_i) / 2), so that the SAR's
# bracket is c = COMP_C[i], the vote at c lies COMP_F / 2 below half and the one at c + 1
# (1 - COMP_F) / 2 above it: the calibration must choose c + 1 where COMP_F > 0.5, c where it
# is below, and c on the tie at 0.5 (counts exactly 32 and 96 of 128: no noise in this source).
COMP_C = [5, 9, 13, 17, 21, 25, 12, 7, 11, 15, 19, 23, 27, 14]
COMP_F = [0.1, 0.3, 0.4, 0.5, 0.6, 0.7, 0.9, 0.2, 0.45, 0.55, 0.8, 0.35, 0.65, 0.5]


def comp_args(ts, ws=None):
    ws = ws or [2.0] * 14
    return ["src=comp"] + [f"comp_t_{i}={t!r}" for i, t in enumerate(ts)] + \
        [f"comp_w_{i}={w!r}" for i, w in enumerate(ws)]


def comp_want(c, f):
    return c + (1 if f > 0.5 else 0)


def trims_of(v):
    return [int(v[f"trim_{i}"]) for i in range(14)]


def reg_write(addr, value):
    """One +wN= register write of the bench (tb/rafter_tb.sv plusarg_writes)."""
    return f"{addr:02X}{value & 0xFFFF:04X}"


def plus_writes(writes):
    return [f"w{n}={reg_write(a, v)}" for n, (a, v) in enumerate(writes)]


def edge_checks(ck, exe, out, ami, channel, doc):
    d = out / "edges"
    d.mkdir(parents=True, exist_ok=True)
    model = [f"ami={ami}", f"channel={channel}", "seed=1"]
    A = {k: x[0] for k, x in doc.items()}           # addresses from the doc as well
    settle_rst, vote_rst = doc["CAL_SETTLE"][2], doc["CAL_VOTE"][2]
    trial = settle_rst + max(vote_rst, 1) + 1         # the doc's trial: settle, vote, one word to decide
    ts = [c + f for c, f in zip(COMP_C, COMP_F)]
    want = [comp_want(c, f) for c, f in zip(COMP_C, COMP_F)]

    def _cal_choice():
        v = run_tb(exe, "cal_choice", ["mode=calonly"] + comp_args(ts), d)
        got = trims_of(v)
        off = [f"{i}: {g} vs {w} (T {t:.2f})" for i, (g, w, t) in enumerate(zip(got, want, ts)) if g != w]
        ck.check("cal_choice_c_or_c1", v["fail"] == "0" and int(v["state"]) == 2 and not off,
                 f"the bench's comparators at T = c + f (f 0.1 to 0.9, two ties at 0.5): state "
                 f"{STATE.get(int(v['state']))}, {14 - len(off)} of 14 trims the nearer of c and "
                 f"c + 1 (c on the tie)" + (f"; off: {'; '.join(off)}" if off else ""))
    guarded(ck, "cal_choice_c_or_c1", _cal_choice)

    def _cal_half():
        # exactly half ones at trim 0 (comparator index 3): not more than half, so no
        # cal_end_low, and its trim is 0; exactly half at trim 31 (index 10): cal_end_high
        t, w = list(ts), [2.0] * 14
        t[3], w[3] = 0.0, 1.0
        v = run_tb(exe, "cal_half_low", ["mode=calonly"] + comp_args(t, w), d)
        got = trims_of(v)
        wl = list(want)
        wl[3] = 0
        ok = v["fail"] == "0" and int(v["state"]) == 2 and got == wl
        ck.check("cal_end_low_at_half", ok,
                 f"comparator 3 at exactly half ones at trim 0 (the scan's vote 64 of 128): state "
                 f"{STATE.get(int(v['state']))}, cause {CAUSE.get(int(v['cause']))} (want ADAPT, none: "
                 f"'more than half' fails, half does not), trim {got[3]} (want 0)"
                 + ("" if got == wl else f"; trims {got} want {wl}"))
        t, w = list(ts), [2.0] * 14
        t[10], w[10] = 31.0, 1.0
        v = run_tb(exe, "cal_half_high", ["mode=calonly"] + comp_args(t, w), d)
        ok = (int(v["state"]) == 5 and int(v["cause"]) == 2 and v["fail_index"] == "10"
              and int(v["fail_mask"]) == 1 << 10)
        ck.check("cal_end_high_at_half", ok,
                 f"comparator 10 at exactly half ones at trim 31: state {STATE.get(int(v['state']))}, "
                 f"cause {CAUSE.get(int(v['cause']))}, index {v['fail_index']}, mask {v['fail_mask']} "
                 f"(want FAIL, cal_end_high, 10, {1 << 10}: 'at most half' fails)")
    guarded(ck, "cal_end_at_half", _cal_half)

    def _cal_settle():
        # CAL_SETTLE's lower bound: at T = c + 0.485 the vote at c lies 31 samples of 128 from
        # half and the one at c + 1 33, so that one word (8 samples) of trim c's codes counted
        # in the vote at c + 1 (a settle shorter than the trims' way to the vote) chooses c + 1
        t = [c + 0.485 for c in COMP_C]
        right = {}
        for settle in range(0, settle_rst + 1):
            v = run_tb(exe, f"cal_settle_{settle}", ["mode=calonly"] + comp_args(t)
                       + plus_writes([(A["CAL_SETTLE"], settle)]), d)
            right[settle] = v["fail"] == "0" and int(v["state"]) == 2 and trims_of(v) == COMP_C
        least = min((s for s in right if all(right[x] for x in right if x >= s)), default=None)
        ck.figures["cal_settle_least"] = -1 if least is None else least
        shown = ", ".join(f"{s}: {'right' if r else 'wrong'}" for s, r in right.items())
        ok = (least is not None and least <= settle_rst // 2 and least > 0 and not right[least - 1])
        ck.check("cal_settle_lower_bound", ok,
                 f"the calibration's choice one word of stale codes would flip, at CAL_SETTLE 0 to "
                 f"{settle_rst} ({shown}): right from {least} on (want a bound that a case shows, "
                 f"wrong below it, at most half the reset value {settle_rst}: doc/registers.md's "
                 f"'about 4 words', of which 8 is twice)")
    guarded(ck, "cal_settle_lower_bound", _cal_settle)

    def _cal_timeout():
        # "a comparator's scan step or search took more than TO_CAL words": a scan step is one
        # trial, a search eight (doc/registers.md); at TO_CAL one word short of each the step
        # times out, at TO_CAL equal to it it does not
        cases = ((trial - 1, 6, "the scan step of comparator 7 (index 6)"),
                 (trial, 0, "the search of comparator 1 (index 0)"),
                 (8 * trial - 1, 0, "the search of comparator 1 (index 0)"),
                 (8 * trial, None, "no time-out: calibration ends"))
        for to, idx, what in cases:
            v = run_tb(exe, f"cal_timeout_{to}", ["mode=calonly"] + comp_args(ts)
                       + plus_writes([(A["TO_CAL"], to)]), d)
            if idx is None:
                ok = v["fail"] == "0" and int(v["state"]) == 2 and trims_of(v) == want
            else:
                ok = (int(v["state"]) == 5 and int(v["cause"]) == 3 and v["fail_index"] == str(idx))
            ck.check(f"cal_timeout_at_{to}", ok,
                     f"TO_CAL {to} against trials of {trial} words (CAL_SETTLE {settle_rst} + "
                     f"CAL_VOTE {vote_rst} + 1 from doc/registers.md): state "
                     f"{STATE.get(int(v['state']))}, cause {CAUSE.get(int(v['cause']))}, index "
                     f"{v['fail_index']} (want {what})")
    guarded(ck, "cal_timeout_boundary", _cal_timeout)

    def _second_training():
        # training started again with no reset (tb/rafter_tb.sv retrain): from TRAINED, from
        # TRAINED into a FAIL (TO_ADAPT 100 after the calibration), from FAIL, the calibration
        # on the bench's deterministic comparators. Each start must run the whole calibration
        # again: cal_o high for the doc's 9 trials of CAL_SETTLE + CAL_VOTE + 1 words for each of
        # the 7 comparators of a bank (and up to two words of the ports' pipeline), as long as
        # the first one and from the same word after the start, and find the same trims, those
        # the comparators' toggling points give (cal_choice_c_or_c1's)
        r = run_tb(exe, "retrain", ["mode=retrain"] + comp_args(ts), d)
        cal_doc = 9 * 7 * trial
        wants = {1: (4, 0), 2: (4, 0), 3: (5, 4), 4: (4, 0)}
        parts, ok = [], True
        for t, (wst, wcause) in wants.items():
            st, cause = int(r[f"t{t}_state"]), int(r[f"t{t}_cause"])
            cw, cs = int(r[f"t{t}_cal_words"]), int(r[f"t{t}_cal_from_start"])
            trims = [int(r[f"t{t}_trim_{i}"]) for i in range(14)]
            diff = [i for i in range(14) if trims[i] != want[i]]
            ok = (ok and st == wst and cause == wcause and cal_doc <= cw <= cal_doc + 2
                  and cw == int(r["t1_cal_words"]) and cs == int(r["t1_cal_from_start"]) and not diff)
            parts.append(f"start {t}: {STATE.get(st)} {CAUSE.get(cause)}, cal_o high {cw} words "
                         f"from {cs} after the start" + (f", trims off at {diff}" if diff else ""))
        ck.check("second_training", ok,
                 "; ".join(parts) + f" (want TRAINED, TRAINED, FAIL adapt_timeout, TRAINED; every "
                 f"calibration {cal_doc} to {cal_doc + 2} words, 9 x 7 trials of {trial}, the first "
                 f"one's length and start, and the trims {want})")
    guarded(ck, "second_training", _second_training)

    def _ovrcal():
        v = run_tb(exe, "ovrcal", ["mode=ovrcal"] + model, d)
        ok = (v["ovr_state_at_write"] == "1" and v["ovr_state_after"] == "1"
              and v["ovr_mismatch_words"] == "0")
        ck.check("trim_ovr_during_cal", ok,
                 f"CTRL.trim_ovr written in CAL's search (state {STATE.get(int(v['ovr_state_at_write']))}, "
                 f"then {STATE.get(int(v['ovr_state_after']))}): trim_o differed from TRIM_OVR in "
                 f"{v['ovr_mismatch_words']} of {v['ovr_words']} word clocks (doc/registers.md: "
                 f"trim_o comes from TRIM_OVR_i in every state)")
    guarded(ck, "trim_ovr_during_cal", _ovrcal)

    def _smallstep():
        for small in (doc["LMS_SMALL"][2], 300):
            blocks = max(1, -(-small // 256))
            expect = 256 * blocks
            v = run_tb(exe, f"smallstep_{small}", ["mode=smallstep"] + model
                       + plus_writes([(A["LMS_LARGE"], 64), (A["LMS_SMALL"], small)]), d)
            n = int(v["small_words"])
            ck.check(f"small_step_words_{small}", abs(n - expect) <= 2 and v["small_state_after"] == "3",
                     f"LMS_SMALL {small}, every block converged (LMS_CONV 0xFFF0): the small step "
                     f"lasted {n} word clocks (STATUS lms_small to CHECK, read every 2) where the "
                     f"first block end at least LMS_SMALL words in is {expect} (within 2); then "
                     f"{STATE.get(int(v['small_state_after']))}")
    guarded(ck, "small_step_words", _smallstep)

    def _converge():
        v = run_tb(exe, "converge", ["mode=converge"] + model + [f"trace={d / 'converge.txt'}"]
                   + plus_writes([(A["LMS_LARGE"], 0), (A["LMS_SMALL"], 0)]), d)
        rows = [[float(x) for x in ln.split()] for ln in (d / "converge.txt").read_text().splitlines()
                if ln.strip() and not ln.startswith("#")]
        end_w, small_w = int(v["conv_end_w"]), int(v["conv_small_w"])
        fin = [float(v["conv_h1"]), float(v["conv_h2"]), float(v["conv_level"])]
        # the taps one block before the end (the trace row nearest end - 256 - 2: the read of
        # STATUS that shows CHECK lags the state by up to two word clocks)
        ref = min(rows, key=lambda r: abs(r[0] - (end_w - 258)))
        moved = max(abs(x - y) for x, y in zip(fin, ref[1:]))
        bound = int(v["conv_bound"]) / 1024 + 2 / 64
        blocks = (end_w - small_w) / 256
        ok = v["conv_state_after"] == "3" and moved <= bound and end_w - small_w > 256 + 16
        ck.check("adapt_convergence_binds", ok,
                 f"LMS_LARGE 0, LMS_SMALL 0 from the reset taps: ADAPT ended after {blocks:.2f} "
                 f"blocks of the small step (the first block end would have been allowed: more than "
                 f"one wanted), the taps moved {moved:.4f} code over its last 256 words (at most "
                 f"LMS_CONV {int(v['conv_bound'])}/1024 + 2/64 for the Q6 compare and the reads' "
                 f"offset = {bound:.4f}); end taps h1 {fin[0]:.3f} h2 {fin[1]:.3f} level {fin[2]:.3f}")
        ck.figures["conv_blocks"] = blocks
    guarded(ck, "adapt_convergence_binds", _converge)

    def _lmsrange():
        h1, h2, lvl = 14.0, -20.0, 0.5
        v = run_tb(exe, "lmsrange", ["mode=lmsrange", f"h1={h1}", f"h2={h2}", f"level={lvl}"]
                   + plus_writes([(A["LMS_STEP"], 0x0CAA)]), d)
        f1, f2, fl, mx = (float(v[k]) for k in ("range_h1", "range_h2", "range_level", "range_h1_max"))
        w1, w2, wl = (float(v[k]) for k in ("range_h1_written", "range_h2_written", "range_level_written"))
        tot = f1 + f2 + fl
        # the reference of the LMS's arithmetic on these codes: every sample's error is
        # 3.5 - (A + h1 + h2) less the taps' Q6 floors (each under 1/64 code), the same update
        # for each tap; the sum rests at 3.5 codes (+ up to 3/64 for the floors), h1 stops at
        # the range (16 codes, an update or two over: 1/16), and LEVEL and H2 move alike
        ok_hold = 16.0 - 1 / 16 <= mx <= 16.0 + 1 / 16
        ok_sum = abs(tot - 3.5) <= 1 / 16
        ok_alike = abs((fl - wl) - (f2 - w2)) <= 1 / 32
        ck.check("lms_tap_range_hold", ok_hold and v["range_state_after"] != "2",
                 f"all-zero codes, taps written h1 {w1} h2 {w2} level {wl}: h1 reached at most "
                 f"{mx:.4f} (want 16 +- 1/16: the hold at 16 codes), ended {f1:.4f}")
        ck.check("lms_fixed_point_reference", ok_sum and ok_alike,
                 f"sum of the taps {tot:.4f} (the arithmetic's rest point 3.5 + [0, 3/64), within "
                 f"1/16); level moved {fl - wl:+.4f}, h2 {f2 - w2:+.4f} (alike within 1/32: one "
                 f"update for each) after {v['range_adapt_words']} words of ADAPT")
    guarded(ck, "lms_range", _lmsrange)


def cmd_checks(a, exe):
    out = Path(a.out).resolve()
    ami_dir = Path(a.ami_dir).resolve()
    ck = Checks()
    t_cpu0 = cpu_seconds()
    found = []
    for c in CORNERS:
        ami, ch = ami_dir / f"rafter_rx_{c}.ami", ami_dir / f"channel_{c}.txt"
        if ami.is_file() and ch.is_file():
            found.append((c, ami, ch))
    print(f"# corners found in {ami_dir}: {' '.join(c for c, _, _ in found) or 'none'}")
    ck.check("corner_models", bool(found), f"{len(found)} of rafter_rx_{{tt,ss,ff}}.ami with channel_*.txt")
    try:
        regs = regmap.load(DOC_REGS)
        doc = regmap.by_name(regs)
        need = ["TO_CAL", "TO_ADAPT", "TO_LOCK", "CHECK_LEN", "CAL_SETTLE", "CAL_VOTE", "LMS_STEP",
                "LMS_LARGE", "LMS_SMALL", "LMS_CONV", "STATUS", "H1", "LEVEL"]
        missing = [n for n in need if n not in doc]
        ck.check("register_doc", not missing,
                 f"{len(regs)} registers read from doc/registers.md" + (f"; missing {missing}" if missing else ""))
        if missing:
            doc = None
    except (OSError, regmap.RegmapError) as e:
        ck.check("register_doc", False, f"doc/registers.md could not be read: {e}")
        doc = None
    if found and doc is not None:
        print("from: reset values and time-outs: doc/registers.md's map table (tb/regmap.py)")
        t0 = time.time()
        trained = {}
        for c, ami, ch in found:
            v = corner_checks(ck, exe, out, ami, ch, c, doc)
            if v is not None:
                trained[c] = v["train_clocks"]
        for c, ami, ch in found:
            second_checks(ck, exe, out, ami, ch, c, doc)
        first = next((f for f in found if f[0] == "tt"), found[0])
        second_once_checks(ck, exe, out, first[1], first[2])
        rst = [f"rst_{addr:02x}={val:04x}" for addr, (_, _, val) in sorted(regs.items())]
        once_checks(ck, exe, out, first[1], first[2], rst, doc)
        edge_checks(ck, exe, out, first[1], first[2], doc)
        for c in trained:
            print(f"train_clocks_{c} = {trained[c]}")
        for k, x in ck.figures.items():
            print(f"{k} = {x:.4f}")
        print(f"# runs took {time.time() - t0:.0f} s")
    print(f"failures = {ck.failed}")
    print(f"checks = {ck.n}")
    print(f"cpu_s = {cpu_seconds() - t_cpu0:.1f}")
    print(f"cpu_s_with_build = {cpu_seconds():.1f}")
    print("from: user + system CPU of this process and its children (the Verilator build, when "
          "not reused, and every bench run), os.times()")
    return 0


def cpu_seconds():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (made if missing); default $SIGNOFF_DIR")
    common.add_argument("--model-dir", default=str(ROOT / "model" / "ami"))
    common.add_argument("--build", help="build folder (default OUT/build); reused if current")
    common.add_argument("--rtl-dir", default=str(RTL),
                        help="the RTL's folder (default rtl/; tests/mutants/run.py gives a patched copy)")
    p = sub.add_parser("train", parents=[common])
    p.add_argument("--ami", required=True)
    p.add_argument("--channel", required=True)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--first-mode", action="store_true",
                   help="train without CTRL.flash2 (the first mode only)")
    p = sub.add_parser("replay", parents=[common])
    p.add_argument("--codes", required=True)
    p.add_argument("--h1", type=float, required=True)
    p.add_argument("--h2", type=float, required=True)
    p.add_argument("--flash2", action="store_true",
                   help="decide in the second mode: CTRL.force2 with freeze, LEVEL written too")
    p.add_argument("--level", type=float, default=2.0,
                   help="with --flash2: the level written (code units; default the reset 2.0)")
    p = sub.add_parser("checks", parents=[common])
    p.add_argument("--ami-dir", required=True)
    sub.add_parser("build", parents=[common])
    # the logic's switching activity in two windows (tb/logic_activity.py); built with --trace
    p = sub.add_parser("activity", parents=[common])
    p.add_argument("--ami", required=True)
    p.add_argument("--channel", required=True)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--words", type=int, default=logic_activity.WORDS)
    p.add_argument("--netlist", help="a gate-level netlist of rafter_core in place of the RTL")
    p.add_argument("--liberty", nargs="+", help="with --netlist: the Liberty files of its cells")
    a = ap.parse_args(argv)
    if not a.out:
        ap.error("--out is required (or $SIGNOFF_DIR)")
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if a.cmd == "activity":
            design = logic_activity.gate_design(a, out) if a.netlist else None
            exe = build(a.build or out / "build_trace", a.model_dir, trace=True, design=design)
            return logic_activity.cmd_activity(a, exe)
        exe = build(a.build or out / "build", a.model_dir, rtl_dir=a.rtl_dir)
        if a.cmd == "build":
            print(f"bench = {exe}")
            return 0
        return {"train": cmd_train, "replay": cmd_replay, "checks": cmd_checks}[a.cmd](a, exe)
    except (BenchError, logic_activity.ActivityError) as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        if a.cmd == "checks":
            print("failures = 1")
        return 2


if __name__ == "__main__":
    sys.exit(main())
