#!/usr/bin/env python3
"""The unit bench of the flash's second mode in the logic: rtl/rafter_place, rtl/rafter_dfe and
rtl/rafter_lms in Verilator (tb/place_tb.sv), every output of every word clock held to a
reference in Python that takes its values from model/flash2.py.

  place_bench.py run [--out DIR] [--seed N] [--rtl-dir DIR] [--only NAME ...]
        builds the bench (Verilator -j 2) into DIR/build, runs each scenario (a stimulus file
        of word clocks, fixed seeds, counts of word clocks only), compares, prints one line a
        scenario (`scenario NAME: N word clocks, M mismatches`), then `mismatches = M`,
        `checks = N` and `failures = F`; exits 1 on any failure (a mismatch, a check of the
        reference against flash2 that fails, or a build or run that fails).
  place_bench.py tables
        prints the constant tables of rtl/rafter_place.sv from flash2.U_TABLE (the generator
        of that file's tables; tests/test_flash2.py holds the file to this output).

The references (each a clock-by-clock model of its module's registers; the values from flash2):
  rafter_place: its state machine, target pipeline and job schedule as the module's header
    says; each placed code is flash2.place(k, z, L, V) of the job's inputs at its load (V the
    target of the taps as the pipeline holds them at the load: three word clocks before for
    an error slicer, four for S0..S3, which the reference also holds to
    flash2.targets), each view flash2.second_mode_views (saturated to +-32767) in the second
    mode and the first mode's otherwise.
  rafter_dfe: its scan and K table; K is also held to flash2.dfe_table whenever the views and
    the taps stood for 72 word clocks (DfeRef.STAND) and ascend within +-4 codes, and to the
    floor rule clamp(floor(4.5 + t), 0, 8) whenever they are the first mode's; every decision is
    flash2.decide on the word with the K of its clock.
  rafter_lms: the first rule bit for bit as tb/logic_bench.py's LmsRef (which the first-rule
    scenarios also run, on the same inputs), the second rule with S = flash2.lms2_sum of the
    word and the update of flash2.lms2_update, through the first rule's pipeline, range hold,
    accumulators and writes.
Scenarios: place_s8, place_s0, place_s21 (rafter_place through the first mode, the switch, the
  second mode with moving and still taps, a live_i write, force2 with taps of every size, at
  CAL_SETTLE 8, 0 and 21), dfe_first (the first mode's views, taps on and beside every
  threshold), dfe_views (ascending views with equal runs and left-out ones, taps on their
  midpoints), lms_first, lms_second (random codes and decisions, en, shifts, writes, phases,
  upd_ok), closed (the three wired as in rafter_core on random codes) and train2: the closed
  loop with a behavioural flash (Flash: each comparator's threshold on its tap plus an offset
  plus its trim's shift, U_TABLE times a span of 6 to 8 codes) whose codes come from the placed
  trims, a PRBS7 through a three-tap channel (2.2, 0.45, 0.18 codes, noise 0.12 code): the taps
  written as a first mode leaves them, the switch, ADAPT2 at shift 10, a still TRAINED. Its own
  checks: no decision error from mode2_i's rise on, the taps' mean over ADAPT2's last 1024 word
  clocks within 0.15 code of the channel, and every placed threshold within 1.5 trim steps of
  its target (train2_* lines).
"""
import argparse
import os
import random
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import flash2  # noqa: E402

TB_SV = ROOT / "tb" / "place_tb.sv"
RTL_FILES = ["rafter_pkg.sv", "rafter_icg.sv", "rafter_place.sv", "rafter_dfe.sv", "rafter_lms.sv"]
BUILD_TIMEOUT = 900
RUN_TIMEOUT = 900        # a last guard: every run is a count of word clocks
U = flash2.U_TABLE
CODE = flash2.CODE


class BenchError(RuntimeError):
    pass


def wrap(x, bits):
    x &= (1 << bits) - 1
    return x - (1 << bits) if x >> (bits - 1) else x


# ------------------------------------------------------------------------------ tables
def _func(name, width, vals, comment):
    lines = [f"  // {comment}",
             f"  function automatic logic [{width - 1}:0] {name}(input logic [4:0] c);",
             "    unique case (c)"]
    for c, v in enumerate(vals):
        lit = f"-{width}'sd{-v}" if v < 0 else f"{width}'sd{v}"
        lines.append(f"      5'd{c}: {name} = {lit};")
    lines += [f"      default: {name} = '0;", "    endcase", "  endfunction"]
    return "\n".join(lines)


def tables_text():
    """The constant tables of rtl/rafter_place.sv, from flash2.U_TABLE."""
    s = [0] + [U[c - 1] + U[c] for c in range(1, 32)]
    out = [_func("u_of", 11, U, "U_TABLE[c]"),
           _func("w1_of", 12, [2 * u for u in U],
                 "2 U[c] (the first and second placement rules' offset)"),
           _func("w3_of", 13, [6 * u for u in U], "6 U[c] (the error slicers')"),
           _func("t1_of", 12, s,
                 "U[c - 1] + U[c] (twice the midpoint of codes c - 1 and c; 0 at c = 0, unused)"),
           _func("t3_of", 13, [3 * x for x in s], "3 (U[c - 1] + U[c])")]
    return "\n".join(out)


# ------------------------------------------------------------------------------ build, run
def build(bdir, rtl_dir=None, jobs=2):
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    rtl = [Path(rtl_dir or ROOT / "rtl").resolve() / f for f in RTL_FILES]
    for f in rtl + [TB_SV]:
        if not f.is_file():
            raise BenchError(f"missing {f}")
    bdir = Path(bdir).resolve()
    if bdir.exists():
        shutil.rmtree(bdir)
    bdir.mkdir(parents=True)
    cmd = ["verilator", "--binary", "-j", str(jobs), "--timescale", "1ns/1ps",
           "--top-module", "place_tb", "-Mdir", str(bdir / "obj"), "-o", "place_tb"]
    cmd += [str(f) for f in rtl] + [str(TB_SV)]
    cmd += ["-CFLAGS", "-O0", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    log = bdir / "build.log"
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        try:
            r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, timeout=BUILD_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"verilator build timed out (log {log})")
    exe = bdir / "obj" / "place_tb"
    if r.returncode != 0 or not exe.is_file():
        tail = "".join(open(log).readlines()[-30:])
        raise BenchError(f"verilator build failed (exit {r.returncode}), log {log}:\n{tail}")
    return exe


def pack(vals, width):
    x = 0
    for i, v in enumerate(vals):
        x |= (v & ((1 << width) - 1)) << (width * i)
    return x


def unpack(x, width, n, signed=False):
    out = []
    for i in range(n):
        v = (x >> (width * i)) & ((1 << width) - 1)
        out.append(wrap(v, width) if signed else v)
    return out


FIELDS = ["rst", "mode2", "force2", "settle", "lvl", "h1", "h2", "zero", "live",
          "dword", "dh1", "dh2", "dview", "dok",
          "en", "shift", "ldec", "lword", "wr", "wdata", "lmode2", "lphase", "lupd"]


def stim_line(c):
    vals = [c["rst"], c["mode2"], c["force2"], c["settle"], c["lvl"] & 0xFFFF, c["h1"] & 0xFFFF,
            c["h2"] & 0xFFFF, pack(c["zero"], 5), pack(c["live"], 5),
            pack(c["dword"], 3), c["dh1"] & 0xFFFF, c["dh2"] & 0xFFFF, pack(c["dview"], 16),
            pack(c["dok"], 1),
            c["en"], c["shift"], c["ldec"], pack(c["lword"], 3), c["wr"], c["wdata"] & 0xFFFF,
            c["lmode2"], c["lphase"], c["lupd"]]
    return " ".join(f"{v:x}" for v in vals)


def run_tb(exe, cycles, out, name):
    out = Path(out)
    stim = out / f"{name}.stim"
    res = out / f"{name}.out"
    stim.write_text("\n".join(stim_line(c) for c in cycles) + "\n")
    try:
        r = subprocess.run([str(exe), f"+stim={stim}", f"+out={res}"], capture_output=True,
                           text=True, timeout=RUN_TIMEOUT, cwd=out)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: the run timed out")
    (out / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{name}: the bench exited {r.returncode}: {r.stderr[-500:]}")
    rows = []
    for ln in res.read_text().splitlines():
        f = ln.split()
        if len(f) != 12:
            raise BenchError(f"{name}: bad output line {ln!r}")
        v = [int(x, 16) for x in f]
        rows.append({"trim": unpack(v[0], 5, 14), "view": unpack(v[1], 16, 7, True),
                     "view_ok": unpack(v[2], 1, 7), "phase": v[3], "upd_ok": v[4],
                     "switched": v[5], "dec": v[6], "dvalid": v[7], "thr": unpack(v[8], 4, 4),
                     "lh1": v[9], "lh2": v[10], "llvl": v[11]})
    if len(rows) != len(cycles):
        raise BenchError(f"{name}: {len(rows)} output lines for {len(cycles)} word clocks")
    return rows


# ------------------------------------------------------------------------------ references
def sat16(x):
    return max(-32767, min(32767, x))


PREP_LEN = 4 + 6 * 18      # rafter_place: the switch's PREP (a restart's waits, six jobs)
STILL_WORDS = 320         # rafter_place: inputs unchanged this long (and upd_ok): still
LEAD = 72                 # rafter_place: a switch step's trims move LEAD word clocks after its
                          # views leave the choice (rafter_dfe's scan: two refreshes)


def step_of(k):
    return 0 if k in (3, 5) else 1 if k in (2, 6) else 2


class PlaceRef:
    """rtl/rafter_place.sv, clock by clock (its header); placed codes from flash2.place."""
    FIRST, PREP, SW, SEC = 0, 1, 2, 3

    def __init__(self, checks):
        self.checks = checks          # a list of (message) for failed checks against flash2
        self.tp1 = (0, 0, 0)          # t0, t1, level (not reset: values of no consequence)
        self.tp1_src = None           # (lvl, h1, h2) it came from
        self.tp2 = (0, 0, 0)
        self.tp2_src = None
        self.tp3 = (0, 0, 0)
        self.tp3_src = None
        self.tp4 = [0] * 7
        self.loads = [None, None]     # each unit's load: (job, z, L, V)
        self.zl = [None, None]        # their z_q, l_q
        self.reset()

    def reset(self):
        self.st, self.stp, self.cnt, self.pw, self.ph = self.FIRST, 0, 0, 0, 0
        self.sc, self.eok, self.nok, self.sp = 0, 0, 0, 0
        self.unch, self.still, self.mode2_q = 0, 0, 0
        self.jst, self.job = 18, 0
        self.pl = [16] * 14
        self.ecur = [[16, 16], [16, 16]]     # [bank][hi]
        self.enext = [[16, 16], [16, 16]]
        self.slvl = self.sh1 = self.sh2 = 0
        self.slive = [0] * 14

    @staticmethod
    def comp(u, job):
        """(k, trim index) of unit u's (its bank's) job 0..5: E_lo, E_hi, S_a lo, hi, S_b lo,
        hi."""
        k = (1, 7, 2, 6, 3, 5)[job]
        return k, 7 * u + k - 1

    def outputs(self, c):
        mode2 = c["mode2"]
        first = (not mode2) or self.st in (self.FIRST, self.PREP)
        trim, view, ok = [0] * 14, [0] * 7, [0] * 7
        for b in range(2):
            for k in range(1, 8):
                i = 7 * b + k - 1
                moved = k != 4 and not first and (
                    self.st == self.SEC or step_of(k) < self.stp
                    or (step_of(k) == self.stp and self.cnt >= LEAD))
                if not moved:
                    trim[i] = c["zero"][i]
                elif k in (1, 7):
                    trim[i] = self.ecur[b][int(k == 7)]
                else:
                    trim[i] = self.pl[i]
        for k in range(1, 8):
            if k == 4 or first or (self.st == self.SW and step_of(k) > self.stp):
                view[k - 1], ok[k - 1] = (k - 4) * CODE, 1
            elif self.st == self.SW and step_of(k) == self.stp:
                view[k - 1], ok[k - 1] = (k - 4) * CODE, 0
            else:
                view[k - 1], ok[k - 1] = self.tp4[k - 1], 1
        sec = bool(mode2) and self.st == self.SEC
        upd = int(sec and self.eok and self.sc == 0)
        return {"trim": trim, "view": view, "view_ok": ok, "phase": self.ph if sec else 0,
                "upd_ok": upd, "switched": int(sec)}

    def _tp(self, snap, ph):
        """The target pipeline's clock: TP1 from the inputs as last clocked (snap)."""
        t0, t1, lv = self.tp1
        u0, u1, lp = self.tp2
        s, d, lp3 = self.tp3
        views = [-sat16(lp3), -sat16(s), -sat16(d), 0, sat16(d), sat16(s), sat16(lp3)]
        tph = t0 if ph == 3 else t1 if ph == 2 else -t1 if ph == 1 else -t0
        slvl, sh1, sh2 = (wrap(x, 16) for x in snap)
        new1 = (sh1 + sh2, sh1 - sh2, slvl)
        new2 = (abs(t0), abs(t1), lv + tph)
        new3 = (max(u0, u1), min(u0, u1), lp)
        # the reference's own check of the pipeline against flash2.targets
        if self.tp2_src is not None:
            (lv_, h1_, h2_), ph_ = self.tp2_src
            tg = flash2.targets(lv_, h1_, h2_, ph_)
            if (new3[0], new3[1], new3[2]) != (tg[6], tg[5], tg[7]):
                self.checks.append(f"targets pipeline {new3} != flash2.targets {tg}")
        src1 = (slvl, sh1, sh2)
        src2 = (self.tp1_src, ph) if self.tp1_src is not None else None
        self.tp3_src = self.tp2_src
        self.tp2_src = src2
        self.tp1_src = src1
        self.tp4 = views
        self.tp1, self.tp2, self.tp3 = new1, new2, new3

    def step(self, c):
        rst, mode2, force2 = c["rst"], c["mode2"], c["force2"]
        if not rst:
            self.reset()
            self._tp((0, 0, 0), self.ph)
            return
        changed = (wrap(c["lvl"], 16) != wrap(self.slvl, 16)
                   or wrap(c["h1"], 16) != wrap(self.sh1, 16)
                   or wrap(c["h2"], 16) != wrap(self.sh2, 16)
                   or any(c["live"][i] != self.slive[i] for i in range(14) if i not in (3, 10)))
        en = (not self.still or changed) if mode2 else self.mode2_q
        if not en:
            return
        settle4 = c["settle"] + 4
        sec = self.st == self.SEC
        entry_first = mode2 and self.st == self.FIRST
        to_sec = mode2 and ((force2 and not sec)
                            or (self.st == self.SW and self.stp == 2
                                and self.cnt == settle4 + LEAD - 1))
        boundary = mode2 and sec and self.pw == 63
        restart = entry_first or to_sec or boundary
        job_done = self.jst == 17
        done_write = job_done and not restart and mode2 and self.st != self.FIRST
        job = self.job
        if not sec:
            jobn_ = 0 if job == 5 else job + 1
        elif job == 0:
            jobn_ = 1
        elif job == 1:
            jobn_ = 2 + self.sp
        else:
            jobn_ = 2 + ((self.sp + 1) & 3)
        qjob = (self.ph + 1) & 3 if sec else 0
        codes = [None, None]
        if job_done:
            for u in range(2):
                ld = self.loads[u]
                if ld is not None and ld[0] == job:
                    _, z, live, v = ld
                    codes[u] = flash2.place(self.comp(u, job)[0], z, live, v)
        upd_ok = sec and self.eok and self.sc == 0
        # the loads of this clock (jst 0): X of an error slicer from TP1 (the L of the job's
        # phase: the next one in the second mode, 0 before), of S_a and S_b from TP3; z and L
        # from z_q, l_q, which take the next job's trims at a job's last clock and a
        # restart's last wait
        if self.jst == 0:
            if job < 2:
                t0, t1, lv = self.tp1
                tph = t0 if qjob == 3 else t1 if qjob == 2 else -t1 if qjob == 1 else -t0
                mag = lv + tph
                if self.tp1_src is not None:
                    tg = flash2.targets(*self.tp1_src, qjob)
                    if mag != tg[7]:
                        self.checks.append(f"L_{qjob} {mag} != flash2.targets {tg}")
            else:
                s_, d_, _ = self.tp3
                mag = s_ if job < 4 else d_
            for u in range(2):
                k = self.comp(u, job)[0]
                v = mag if k > 4 else -mag
                self.loads[u] = (job, self.zl[u][0], self.zl[u][1], v) if self.zl[u] else None
        if self.jst in (17, 20):
            jn = jobn_ if self.jst == 17 else job
            for u in range(2):
                idx = self.comp(u, jn)[1]
                self.zl[u] = (c["zero"][idx], c["live"][idx])
        old = (self.st, self.stp, self.cnt, self.pw, self.ph, self.sc, self.unch,
               self.jst, self.job)
        st, stp, cnt, pw, ph, sc, unch, jst, job = old
        self.mode2_q = mode2
        snap = (self.slvl, self.sh1, self.sh2)
        self.slvl, self.sh1, self.sh2, self.slive = c["lvl"], c["h1"], c["h2"], list(c["live"])
        if restart:
            self.jst, self.job = 18, 0
        elif jst >= 20:
            self.jst = 0
        elif jst == 17:
            self.jst, self.job = 0, jobn_
        else:
            self.jst = jst + 1
        if entry_first:
            z = c["zero"]
            self.pl = list(z)
            self.ecur = [[z[0], z[6]], [z[7], z[13]]]
            self.eok = self.nok = 0
        if done_write:
            for u in range(2):
                if codes[u] is None:
                    self.checks.append("a job completed without a load")
                elif job >= 2:
                    self.pl[self.comp(u, job)[1]] = codes[u]
                elif sec:
                    self.enext[u][job & 1] = codes[u]
                else:
                    self.ecur[u][job & 1] = codes[u]
            if job == 1:
                if sec:
                    self.nok = 1
                else:
                    self.eok = 1
            if sec and job >= 2:
                self.sp = (self.sp + 1) & 3
        if not mode2:
            self.st, self.still, self.ph = self.FIRST, 0, 0
        elif to_sec:
            self.st, self.pw, self.ph, self.sc, self.nok = self.SEC, 0, 0, settle4, 0
            self.unch, self.still = 0, 0
        elif st == self.FIRST:
            self.st, self.ph = self.PREP, 0
        elif st == self.PREP:
            if done_write and job == 5:
                self.st, self.stp, self.cnt = self.SW, 0, 0
        elif st == self.SW:
            if cnt == settle4 + LEAD - 1:
                self.stp, self.cnt = stp + 1, 0
            else:
                self.cnt = cnt + 1
        elif st == self.SEC:
            if boundary:
                self.pw, self.ph, self.sc = 0, (ph + 1) & 3, settle4
                self.ecur = [list(x) for x in self.enext]
                self.eok, self.nok = self.nok, 0
            else:
                self.pw = pw + 1
                if sc != 0:
                    self.sc = sc - 1
            if changed:
                self.unch = 0
            elif unch != STILL_WORDS:
                self.unch = unch + 1
            self.still = int((not changed) and unch == STILL_WORDS and upd_ok)
        self._tp(snap, ph)


ROW_S = (3, 0, 2, 1)      # the scan's rows: the hypothesis s of row r


def clamp8(x):
    return max(-8192, min(8192, x))


FIRST_VIEWS = [(k - 4) * CODE for k in range(1, 8)]


def floor_rule(h1, h2):
    return [max(0, min(8, (4608 + (h1 if s & 2 else -h1) + (h2 if s & 1 else -h2)) >> 10))
            for s in range(4)]


class DfeRef:
    """rtl/rafter_dfe.sv, clock by clock; K held to flash2.dfe_table and the floor rule."""
    STAND = 72                # word clocks that views and taps stand before K is held

    def __init__(self, checks):
        self.checks = checks
        self.reset()
        self.hist = []            # (view, ok, h1, h2, rst) of each clock, newest last
        self.n_table = 0          # K held to dfe_table
        self.n_floor = 0          # K held to the floor rule

    def reset(self):
        self.r, self.c, self.t = 0, 0, 0
        self.vjq = (0, 0)         # the candidate of this clock's test, taken at the last
        self.vp, self.bp, self.kac = -4096, 1, 0
        self.tab = [0, 0, 0, 0]
        self.fm, self.fresh, self.tv = 1, 0, 0
        self.thr = [0, 0, 0, 0]
        self.half = None          # half_q (reset: zero decisions)
        self.dec = 0
        self.valid = [0, 0, 0]

    def k_use(self):
        return list(self.thr) if (self.fm or not self.tv) else list(self.tab)

    def outputs(self, rst=1):
        k = self.k_use()
        h = self.hist if rst else []
        n = self.STAND
        # K against flash2: views and taps that stood STAND word clocks, not the first mode's
        if len(h) >= n and all(h[-1 - i][:4] == h[-1][:4] and h[-1 - i][4] for i in range(n)) \
                and h[-1][:2] != (FIRST_VIEWS, [1] * 7):
            sv, sok, h1, h2, _ = h[-1]
            vd = {j: (sv[j - 1] if sok[j - 1] else None) for j in range(1, 8)}
            vals = [-4096] + [x for x in (vd[j] for j in range(1, 8)) if x is not None] + [4096]
            if vals == sorted(vals):
                want = flash2.dfe_table(vd, h1, h2)
                self.n_table += 1
                if k != want:
                    self.checks.append(f"K {k} != dfe_table {want} (views {sv} ok {sok} h1 {h1}"
                                       f" h2 {h2})")
        if len(h) >= 2 and all(x[:2] == (FIRST_VIEWS, [1] * 7) and x[4] for x in h[-2:]):
            fl = floor_rule(h[-1][2], h[-1][3])
            self.n_floor += 1
            if k != fl:
                self.checks.append(f"K {k} != floor rule {fl} (h1 {h[-1][2]} h2 {h[-1][3]})")
        return {"dec": self.dec, "dvalid": self.valid[2], "thr": k}

    def _scan(self, view, ok, h1, h2):
        """One clock of the scan (its clock runs: the views taken were not the first mode's)."""
        j = self.c + 1
        vj, okj = self.vjq
        kn = (self.c + 1) % 8     # the next clock's candidate: view index kn, or the virtual
        self.vjq = (4096, 1) if self.c == 6 else (clamp8(view[kn]), ok[kn])
        b = self.bp if self.vp == vj else int(2 * self.t - self.vp - vj >= 0)
        if j == 8:
            self.tab[ROW_S[self.r]] = 8 if b else self.kac
            if self.r & 1:
                self.t = h1 + (h2 if self.r == 3 else -h2)
            else:
                self.t = -self.t
            self.r = (self.r + 1) & 3
            self.vp, self.bp, self.kac = -4096, 1, 0
        elif okj:
            self.vp, self.bp = vj, b
            if b:
                self.kac = j
        self.c = (self.c + 1) & 7

    def step(self, c):
        view, ok = [wrap(x, 16) for x in c["dview"]], list(c["dok"])
        h1, h2 = wrap(c["dh1"], 16), wrap(c["dh2"], 16)
        self.hist.append((view, ok, h1, h2, c["rst"]))
        if len(self.hist) > 4 * self.STAND:
            del self.hist[:-2 * self.STAND]
        if not c["rst"]:
            self.reset()
            return
        k = self.k_use()
        # stage 2 from the half stage, stage 1 from this clock's word and K
        if self.half is None:
            self.dec = 0
        else:
            words, thr = self.half
            d1, d2 = (self.dec >> 15) & 1, (self.dec >> 14) & 1
            decs = flash2.decide(words, thr, d1, d2)
            self.dec = sum(b << n for n, b in enumerate(decs))
        self.half = (list(c["dword"]), k)
        self.valid = [1, self.valid[0], self.valid[1]]
        self.thr = floor_rule(h1, h2)
        fm = self.fm
        row3_end = self.c == 7 and self.r == 3
        if fm:
            self.fresh = self.tv = 0
        elif row3_end:
            if self.fresh:
                self.tv = 1
            self.fresh = 1
        if not fm:
            self._scan(view, ok, h1, h2)
        self.fm = int(view == FIRST_VIEWS and ok == [1] * 7)


class LmsRef2:
    """rtl/rafter_lms.sv with both rules, clock by clock: the first as tb/logic_bench.py's
    LmsRef (the same arithmetic, written from the RTL's header), the second from flash2."""

    def __init__(self, checks):
        self.checks = checks
        self.reset()
        self.w0 = self.w1 = [0] * 16
        self.pd = (0, 0)

    def reset(self):
        taps = [2048, 0, 0]
        self.hi = [(t & 0xFFFF) >> 2 for t in taps]
        self.lo = [((t & 3) << 12) for t in taps]
        self.cy = [0, 0, 0]
        self.inc = [0, 0, 0]
        self.ena = self.enb = 0
        self.en = [0] * 6
        self.cd0 = [0, 0]
        self.cd1 = [0, 0]
        self.stage = [None] * 4

    def taps(self):
        return [((self.hi[k] << 2) | (self.lo[k] >> 12)) & 0xFFFF for k in range(3)]

    def outputs(self):
        t = self.taps()
        return {"llvl": t[0], "lh1": t[1], "lh2": t[2]}

    def step(self, c):
        if not c["rst"]:
            self.reset()
            return
        en, shift, dec, wr, wdata = c["en"], c["shift"], c["ldec"], c["wr"], c["wdata"]
        mode2, phase, upd = c["lmode2"], c["lphase"], c["lupd"]
        wrs = [(wr >> k) & 1 for k in range(3)]
        if not (en or self.ena or self.enb or any(self.en) or any(wrs)):
            return
        tap = [wrap(t, 16) for t in self.taps()]
        t6 = [(t >> 4) + ((t >> 3) & 1) for t in tap]
        inc_d = [0, 0, 0]
        s3 = self.stage[3]
        if self.en[3] and s3 is not None:
            e0, e1, g0, g1, sh, m2, s2, ph = s3
            if m2:
                new = flash2.lms2_update((0, 0, 0), s2, ph, sh)
                vs = [wrap(x, 28) for x in new]
            else:
                vs = []
                for k in range(3):
                    sa, sb = (g0 >> (2 - k)) & 1, (g1 >> (2 - k)) & 1
                    v = e0 + e1 if sa == sb else e0 - e1
                    v = wrap(v if sa else -v, 16)
                    vs.append(v << (11 - (max(sh, 5) - 5)))
            for k in range(3):
                v = vs[k]
                top = (tap[k] >> 14) & 3
                hold = (top == 1 and v >= 0) or (top == 2 and v < 0)
                inc_d[k] = 0 if hold else v
        hi_d, lo_d, cy_d = [0] * 3, [0] * 3, [0] * 3
        for k in range(3):
            u = self.inc[k] & ((1 << 28) - 1)
            l = self.lo[k] + (u & 0x3FFF)
            lo_d[k] = l & 0x3FFF
            cy_d[k] = l >> 14
            hi_d[k] = (self.hi[k] + wrap(u >> 14, 14) + self.cy[k]) & 0x3FFF
        signs = [(dec >> 12) & 7, (dec >> 13) & 7]       # {d[n], d[n-1], d[n-2]} of 14, 15
        errs = []
        for j in range(2):
            d, d1, d2 = (1 if signs[j] >> b & 1 else -1 for b in (2, 1, 0))
            errs.append(wrap(64 * self.cd1[j] - 224 - d * t6[0] - d1 * t6[1] - d2 * t6[2], 14))
        decs = [(dec >> n) & 1 for n in range(16)]
        s2 = flash2.lms2_sum(self.w1, decs, self.pd[0], self.pd[1], phase)
        new_stage = [(errs[0], errs[1], signs[0], signs[1], shift, mode2, s2, phase)] \
            + self.stage[:3]
        new_en = [int(en and self.ena and self.enb and (not mode2 or upd))] + self.en[:5]
        self.enb, self.ena = self.ena, int(en)
        self.cd1, self.cd0 = self.cd0, [c["lword"][14], c["lword"][15]]
        self.w1, self.w0 = self.w0, list(c["lword"])
        self.pd = ((dec >> 15) & 1, (dec >> 14) & 1)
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


# ------------------------------------------------------------------------------ scenarios
def idle_cycle():
    return {"rst": 1, "mode2": 0, "force2": 0, "settle": 8, "lvl": 2048, "h1": 0, "h2": 0,
            "zero": [16] * 14, "live": [16] * 14,
            "dword": [0] * 16, "dh1": 0, "dh2": 0,
            "dview": [(k - 4) * CODE for k in range(1, 8)], "dok": [1] * 7,
            "en": 0, "shift": 10, "ldec": 0, "lword": [0] * 16, "wr": 0, "wdata": 0,
            "lmode2": 0, "lphase": 0, "lupd": 0}


def rand_trims(rng):
    """zero and live per trim index: the live point beside the offset point as in circuit
    (comparator k's shift of 4 - k codes), with ends, equal pairs and wild ones mixed in."""
    zero, live = [], []
    for i in range(14):
        k = i % 7 + 1
        z = rng.choice([rng.randint(10, 22), rng.randint(0, 31), 0, 31, 16])
        if k == 4:
            lv = z + rng.randint(-1, 1)
        else:
            r = rng.random()
            if r < 0.6:
                lv = z + (4 - k) * rng.randint(4, 6)       # a code is 4 to 6 trim steps
            elif r < 0.7:
                lv = z
            else:
                lv = rng.randint(0, 31)
        zero.append(max(0, min(31, z)))
        live.append(max(0, min(31, lv)))
    return zero, live


def taps_allowed(rng):
    while True:
        h1 = rng.randint(-700, 700)
        h2 = rng.randint(-500, 500)
        lvl = rng.randint(1500, 3400)
        if flash2.switch_allowed(lvl, h1, h2):
            return lvl, h1, h2


def scen_place(rng, settle, n_phases=12):
    """rafter_place through a whole second mode: the first mode with moving taps, the switch on
    still taps, the second mode with taps that move (and stand: the still state, a live_i write
    in it), the fall back, force2 with written taps of every size, a reset in the middle."""
    cyc = []
    c = idle_cycle()
    c["settle"] = settle
    c["zero"], c["live"] = rand_trims(rng)
    for _ in range(4):
        d = dict(c, rst=0)
        cyc.append(d)
    lvl, h1, h2 = 2048, 0, 0
    for _ in range(60):                       # the first mode: the taps move, nothing else
        lvl += rng.randint(-40, 40)
        h1 += rng.randint(-30, 30)
        h2 += rng.randint(-30, 30)
        cyc.append(dict(c, lvl=lvl, h1=h1, h2=h2))
    lvl, h1, h2 = taps_allowed(rng)
    for _ in range(5):
        cyc.append(dict(c, lvl=lvl, h1=h1, h2=h2))
    sw_len = PREP_LEN + 3 * (settle + 4 + LEAD) + 10
    for _ in range(sw_len):                   # the switch on still taps
        cyc.append(dict(c, mode2=1, lvl=lvl, h1=h1, h2=h2))
    for i in range(64 * n_phases):            # the second mode, moving taps
        if rng.random() < 0.5:
            lvl += rng.randint(-6, 6)
            h1 += rng.randint(-4, 4)
            h2 += rng.randint(-4, 4)
        cyc.append(dict(c, mode2=1, lvl=lvl, h1=h1, h2=h2))
    for i in range(1400):                     # still taps: the still state
        cc = dict(c, mode2=1, lvl=lvl, h1=h1, h2=h2)
        if i == 1000:
            live = list(c["live"])
            live[rng.randint(0, 13)] = rng.randint(0, 31)
            c = dict(c, live=live)
            cc = dict(cc, live=live)
        cyc.append(cc)
    for _ in range(300):
        h1 += rng.randint(-3, 3)
        cyc.append(dict(c, mode2=1, lvl=lvl, h1=h1, h2=h2))
    for _ in range(10):                       # back to the first mode
        cyc.append(dict(c, mode2=0, lvl=lvl, h1=h1, h2=h2))
    # force2 with written taps: ordinary, large and extreme values, each for a while
    for tag in range(8):
        if tag < 3:
            lvl, h1, h2 = taps_allowed(rng)
        elif tag < 6:
            lvl, h1, h2 = (rng.randint(-32768, 32767) for _ in range(3))
        else:
            lvl, h1, h2 = rng.choice([(32767, 32767, 32767), (-32768, -32768, -32768),
                                      (32767, -32768, 32767), (0, -32768, -32768)])
        c = dict(c, zero=rand_trims(rng)[0], live=rand_trims(rng)[1])
        for _ in range(rng.randint(100, 260)):
            cyc.append(dict(c, mode2=1, force2=1, lvl=lvl, h1=h1, h2=h2))
        for _ in range(3):
            cyc.append(dict(c, mode2=0, lvl=lvl, h1=h1, h2=h2))
    # the switch again, cut by force2 in its middle; then by a reset
    lvl, h1, h2 = taps_allowed(rng)
    for i in range(PREP_LEN + 120):
        cyc.append(dict(c, mode2=1, force2=int(i >= PREP_LEN + 90), lvl=lvl, h1=h1, h2=h2))
    for i in range(150):
        cyc.append(dict(c, mode2=1, lvl=lvl + i, h1=h1, h2=h2))
    cyc.append(dict(c, rst=0, mode2=1, lvl=lvl, h1=h1, h2=h2))
    for i in range(200):
        cyc.append(dict(c, mode2=1, lvl=lvl, h1=h1, h2=h2))
    return cyc


def dfe_edge_h(rng):
    """h1, h2 whose t(s) lands on, or one LSB beside, a first-mode threshold (j - 4.5) x 1024,
    at an end of the tap range or anywhere."""
    r = rng.random()
    if r < 0.5:
        j = rng.randint(-2, 10)
        t = (2 * j - 9) * 512 + rng.choice([-1, 0, 1, 0])
        h2 = rng.randint(-3000, 3000)
        sgn = rng.choice([(1, 1), (1, -1), (-1, 1), (-1, -1)])
        h1 = (t - sgn[1] * h2) * sgn[0]
        return wrap(h1, 16), h2
    if r < 0.6:
        return rng.choice([-32768, 32767, 0, -1, 1]), rng.choice([-32768, 32767, 0, -1, 1])
    return rng.randint(-32768, 32767), rng.randint(-32768, 32767)


def scen_dfe_first(rng, n=6000):
    cyc = [dict(idle_cycle(), rst=0) for _ in range(3)]
    for _ in range(n):
        h1, h2 = dfe_edge_h(rng)
        word = [rng.randint(0, 7) for _ in range(16)]
        cyc.append(dict(idle_cycle(), dh1=h1, dh2=h2, dword=word))
    return cyc


def rand_views(rng):
    r = rng.random()
    if r < 0.35:
        vals = sorted(rng.randint(-4096, 4096) for _ in range(7))
    elif r < 0.6:
        vals = sorted(rng.choice([-4096, -2048, -1024, -5, 0, 0, 5, 1024, 3000, 4096])
                      for _ in range(7))
    elif r < 0.8:
        lvl, h1, h2 = taps_allowed(rng)
        if rng.random() < 0.3:
            h2 = 0
        if rng.random() < 0.2:
            h2 = h1
        sv = flash2.second_mode_views(lvl, h1, h2, rng.randint(0, 3))
        vals = [sv[k] for k in range(1, 8)]
    else:
        vals = sorted(rng.randint(-40000, 40000) for _ in range(7))   # outside +-4 codes too
    ok = [int(rng.random() < 0.8) for _ in range(7)]
    return vals, ok


def scen_dfe_views(rng, n_sets=200):
    cyc = [dict(idle_cycle(), rst=0) for _ in range(3)]
    for _ in range(n_sets):
        vals, ok = rand_views(rng)
        mids = [(vals[i] + vals[i + 1]) // 2 for i in range(6)] + [vals[0], vals[-1]]
        # a set for 1 to 8 word clocks or 80 to 400 (the short ones test the scan's mixed
        # rows, the long ones are held to dfe_table), each pair of taps for 1 to 4 or for
        # 76 to 90 (DfeRef.STAND and more)
        n = rng.choice([rng.randint(1, 8), rng.randint(80, 400)])
        i = 0
        while i < n:
            if rng.random() < 0.5:
                t = rng.choice(mids) + rng.choice([-1, 0, 1])
                h2 = rng.randint(-2000, 2000)
                sgn = rng.choice([(1, 1), (1, -1), (-1, 1), (-1, -1)])
                h1 = wrap((t - sgn[1] * h2) * sgn[0], 16)
            else:
                h1, h2 = dfe_edge_h(rng)
            for _ in range(rng.choice([rng.randint(1, 4), rng.randint(76, 90)])):
                word = [rng.randint(0, 7) for _ in range(16)]
                cyc.append(dict(idle_cycle(), dh1=h1, dh2=h2, dword=word, dview=vals, dok=ok))
                i += 1
    return cyc


def scen_lms(rng, n, mode2_share):
    """rafter_lms on random codes and decisions: en toggling (restarts of its gated clock),
    every shift, writes (also near the range hold's ends and in flight), the second rule in
    blocks (mode2_share of the time) with phases and upd_ok toggling."""
    cyc = [dict(idle_cycle(), rst=0) for _ in range(3)]
    en, m2, ph, upd, sh = 1, 0, 0, 1, 10
    for i in range(n):
        if rng.random() < 0.02:
            en = 1 - en
        if rng.random() < 0.01:
            m2 = int(rng.random() < mode2_share)
        if rng.random() < 0.03:
            ph = rng.randint(0, 3)
        if rng.random() < 0.05:
            upd = 1 - upd
        if rng.random() < 0.01:
            sh = rng.randint(0, 15)
        wr, wd = 0, 0
        if rng.random() < 0.004:
            wr = rng.randint(1, 7)
            wd = rng.choice([rng.randint(-32768, 32767), 16384 - rng.randint(0, 40),
                             -16384 + rng.randint(-40, 40), rng.randint(-3000, 3000)])
        bias = rng.random()
        word = [min(7, max(0, int(rng.gauss(3.5 + 3 * (bias - 0.5), 2.2)))) for _ in range(16)]
        dec = rng.getrandbits(16)
        cyc.append(dict(idle_cycle(), en=en, shift=sh, ldec=dec, lword=word, wr=wr, wdata=wd,
                        lmode2=m2, lphase=ph, lupd=upd))
    return cyc


def scen_closed(rng, settle):
    """rafter_place's outputs into rafter_dfe's inputs (views) and rafter_lms's (phase, upd_ok,
    mode2), the LMS's taps into both, as rafter_core wires them; codes random."""
    return {"settle": settle, "n": 4000}


# ------------------------------------------------------------------------------ compare
def compare(name, cycles, rows, lms_first_only=False, closed=False):
    checks = []
    pref, dref, lref = PlaceRef(checks), DfeRef(checks), LmsRef2(checks)
    import logic_bench
    lref1 = logic_bench.LmsRef([2048, 0, 0]) if lms_first_only else None
    mism = 0
    first_bad = []
    cover = {"switched": 0, "upd_ok": 0, "invalid_view": 0, "still": 0, "trim_moves": 0,
             "k_second": 0}
    prev_trim = None
    for i, (c, r) in enumerate(zip(cycles, rows)):
        if not c["rst"]:
            # the asynchronous reset acts within the word clock
            pref.reset()
            dref.reset()
            lref.reset()
        want = {}
        want.update(pref.outputs(c))
        want.update(dref.outputs(c["rst"]))
        want.update(lref.outputs())
        for key, val in want.items():
            # word clock 0: the reset is low from time 0, before any edge (a simulator's
            # start; rafter_lms's header), so the registers are not yet at their reset values
            if i > 0 and r[key] != val:
                mism += 1
                if len(first_bad) < 8:
                    first_bad.append(f"word clock {i}: {key} = {r[key]}, reference {val}")
        if lref1 is not None and i > 0:
            t = lref1.taps()
            if [t[1], t[2], t[0]] != [r["lh1"], r["lh2"], r["llvl"]]:
                mism += 1
                if len(first_bad) < 8:
                    first_bad.append(f"word clock {i}: taps differ from logic_bench.LmsRef")
        cover["switched"] += r["switched"]
        cover["upd_ok"] += r["upd_ok"]
        cover["invalid_view"] += int(0 in r["view_ok"])
        cover["still"] += pref.still
        cover["trim_moves"] += int(prev_trim is not None and r["trim"] != prev_trim)
        cover["k_second"] += int(c["dview"] != [(k - 4) * CODE for k in range(1, 8)])
        prev_trim = r["trim"]
        pref.step(c)
        dref.step(c)
        lref.step(c)
        if lref1 is not None:
            lref1.step(c["rst"], c["en"], c["shift"], c["wr"], c["wdata"], c["lword"][14],
                       c["lword"][15], (c["ldec"] >> 12) & 0xF)
    cover["k_vs_dfe_table"] = dref.n_table
    cover["k_vs_floor"] = dref.n_floor
    return mism, first_bad, checks, cover


def closed_cycles(rng, settle, n, exe_rows=None):
    """Inputs of the closed scenario, made clock by clock from the references (which the
    comparison holds to the RTL): rafter_place's views, phase and upd_ok drive the DFE and the
    LMS, the LMS's taps drive rafter_place and the DFE, as in rafter_core."""
    checks = []
    pref, lref = PlaceRef(checks), LmsRef2(checks)
    c0 = idle_cycle()
    c0["settle"] = settle
    c0["zero"], c0["live"] = rand_trims(rng)
    lvl, h1, h2 = taps_allowed(rng)
    cyc = []
    dec_prev = 0
    for i in range(n):
        rst = 0 if i < 3 else 1
        # taps written at the start (as a first mode's training leaves them)
        wr, wd = 0, 0
        if i == 4:
            wr, wd = 1, lvl
        elif i == 5:
            wr, wd = 2, h1
        elif i == 6:
            wr, wd = 4, h2
        mode2 = int(i >= 40 and i < n - 200)
        t = lref.outputs()
        c = dict(c0, rst=rst, mode2=mode2, lvl=t["llvl"], h1=t["lh1"], h2=t["lh2"])
        po = pref.outputs(c)
        word = [rng.randint(0, 7) for _ in range(16)]
        en = int(po["switched"] and i < n - 300)
        c.update(dword=word, dh1=t["lh1"], dh2=t["lh2"], dview=po["view"], dok=po["view_ok"],
                 en=en, shift=rng.choice([10, 10, 12, 0, 5]), ldec=rng.getrandbits(16),
                 lword=[rng.randint(0, 7) for _ in range(16)], wr=wr, wdata=wd,
                 lmode2=po["switched"], lphase=po["phase"], lupd=po["upd_ok"])
        cyc.append(c)
        pref.step(c)
        lref.step(c)
    return cyc


class Flash:
    """A behavioural flash for the closed loop (train2): comparator k of a bank at
    (k - 4) + offset + g U[trim] / 1024 codes (g its trim's span in codes, U falling with the
    code as the trim DAC's switching point), the two banks taking the even and odd samples."""

    def __init__(self, rng):
        self.off = [rng.gauss(0, 0.4) for _ in range(14)]
        self.g = [rng.uniform(6.0, 8.0) for _ in range(14)]

    def thr(self, i, c):
        return (i % 7 + 1 - 4) + self.off[i] + self.g[i] * U[c] / 1024

    def nearest(self, i, target):
        return min(range(32), key=lambda c: abs(self.thr(i, c) - target))

    def zero_live(self):
        """The offset calibration's trims (threshold on the tap) and the live ladder's
        (threshold at 0), each the code nearest its toggling point."""
        zero = [self.nearest(i, i % 7 + 1 - 4) for i in range(14)]
        live = [self.nearest(i, 0.0) if i % 7 != 3 else zero[i] for i in range(14)]
        return zero, live

    def codes(self, xs, trims):
        out = []
        for n, x in enumerate(xs):
            b = 7 * (n % 2)
            out.append(sum(1 for k in range(7) if x > self.thr(b + k, trims[b + k])))
        return out


def train2_cycles(rng, n=3600, settle=8):
    """The second mode in a closed loop: a PRBS7 through a 3-tap channel with noise into the
    behavioural flash, its codes into rafter_dfe and rafter_lms, rafter_place's trims back into
    the flash (three word clocks later), the LMS's taps into rafter_place and rafter_dfe, as
    rafter_core and the lane wire them: the taps written as a first mode's training leaves
    them, the switch with the LMS off, then ADAPT2 (shift 10) and a still TRAINED."""
    checks = []
    pref, dref, lref = PlaceRef(checks), DfeRef(checks), LmsRef2(checks)
    fl = Flash(rng)
    zero, live = fl.zero_live()
    A, H1, H2 = 2.2, 0.45, 0.18            # the channel (codes)
    sigma = 0.12
    lvl0, h10, h20 = int(round((A + 0.03) * CODE)), int(round((H1 - 0.02) * CODE)), \
        int(round((H2 + 0.02) * CODE))
    state = 0x7F
    bits = []
    trims_hist = [list(zero)] * 4
    cyc, meta = [], []
    m2_on, en_end = 40, n - 500
    for t in range(n):
        rst = 0 if t < 3 else 1
        wr, wd = 0, 0
        if t == 4:
            wr, wd = 1, lvl0
        elif t == 5:
            wr, wd = 2, h10
        elif t == 6:
            wr, wd = 4, h20
        word_bits = []
        for _ in range(16):
            newbit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | newbit) & 0x7F
            word_bits.append(newbit)
        bits.extend(word_bits)
        xs = []
        for j in range(16):
            i = len(bits) - 16 + j
            d0 = 2 * bits[i] - 1
            d1 = 2 * bits[i - 1] - 1 if i >= 1 else -1
            d2 = 2 * bits[i - 2] - 1 if i >= 2 else -1
            xs.append(A * d0 + H1 * d1 + H2 * d2 + rng.gauss(0, sigma))
        word = fl.codes(xs, trims_hist[-3])
        taps = lref.outputs()
        mode2 = int(t >= m2_on)
        c = dict(idle_cycle(), rst=rst, mode2=mode2, settle=settle, lvl=taps["llvl"],
                 h1=taps["lh1"], h2=taps["lh2"], zero=zero, live=live)
        po = pref.outputs(c)
        do = dref.outputs(rst)
        en = int(po["switched"] and t < en_end)
        c.update(dword=word, dh1=taps["lh1"], dh2=taps["lh2"], dview=po["view"],
                 dok=po["view_ok"], en=en, shift=10, ldec=do["dec"], lword=word, wr=wr,
                 wdata=wd, lmode2=po["switched"], lphase=po["phase"], lupd=po["upd_ok"])
        cyc.append(c)
        meta.append({"bits": word_bits, "dec": do["dec"], "dvalid": do["dvalid"], "po": po,
                     "taps": taps})
        trims_hist = trims_hist[1:] + [list(po["trim"])]
        pref.step(c)
        dref.step(c)
        lref.step(c)
    return cyc, meta, fl, (A, H1, H2)


def train2_checks(cyc, meta, fl, chan, rows):
    """The closed loop's own figures: decision errors from the switch to the end (the
    decisions of a word appear two word clocks later), the taps at the end of ADAPT2 against
    the channel, and each placed threshold (the flash's, at its trim) against its target."""
    out, fails = {}, []
    errs = n = 0
    first_sw = next(i for i, m in enumerate(meta) if m["po"]["switched"])
    m2_on = next(i for i, c in enumerate(cyc) if c["mode2"])
    for t in range(m2_on, len(cyc) - 2):
        dec = rows[t + 2]["dec"]
        for j in range(16):
            n += 1
            errs += ((dec >> j) & 1) != meta[t]["bits"][j]
    out["train2_bits"] = n
    out["train2_errors"] = errs
    A, H1, H2 = chan
    t_end = max(i for i, c in enumerate(cyc) if c["en"])
    # the taps' mean over ADAPT2's last 1024 word clocks: the sign-sign loop wanders by about
    # a trim step of the error slicers' thresholds (0.15 to 0.3 code here), since each of them
    # moves only by whole trim codes
    span = range(t_end - 1024, t_end + 1)
    lv, h1, h2 = (sum(wrap(rows[t][key], 16) for t in span) / len(span) / CODE
                  for key in ("llvl", "lh1", "lh2"))
    out["train2_level"], out["train2_h1"], out["train2_h2"] = lv, h1, h2
    out["train2_switch_word"] = first_sw - m2_on
    if errs:
        fails.append(f"{errs} decision errors in {n} bits from the switch on")
    # the rest point is that of the error slicers' placed thresholds: within about half a
    # trim step of the clusters' medians, each tap a sum of four of them over four
    for name, got, want in (("level", lv, A), ("h1", h1, H1), ("h2", h2, H2)):
        if abs(got - want) > 0.15:
            fails.append(f"{name} {got:.4f} against the channel's {want:.4f}")
    # each placed threshold at the end against its target, in trim steps of its own curve
    # there: the rounding of the target, of z and of L, half a step each
    worst = 0.0
    last = rows[-1]
    tg = flash2.targets(wrap(last["llvl"], 16), wrap(last["lh1"], 16), wrap(last["lh2"], 16),
                        last["phase"])
    for b in range(2):
        for k in (1, 2, 3, 5, 6, 7):
            i = 7 * b + k - 1
            c = last["trim"][i]
            step = max(abs(fl.thr(i, min(31, c + 1)) - fl.thr(i, c)),
                       abs(fl.thr(i, max(0, c - 1)) - fl.thr(i, c)))
            err = fl.thr(i, c) - tg[k] / CODE
            worst = max(worst, abs(err) / step)
    out["train2_place_err_max_steps"] = worst
    if worst > 1.5:
        fails.append(f"a placed threshold {worst:.2f} trim steps from its target")
    return out, fails


SCENARIOS = ["place_s8", "place_s0", "place_s21", "dfe_first", "dfe_views", "lms_first",
             "lms_second", "closed", "train2"]


def make(name, seed):
    rng = random.Random(f"{seed}:{name}")
    if name == "place_s8":
        return scen_place(rng, 8)
    if name == "place_s0":
        return scen_place(rng, 0, n_phases=6)
    if name == "place_s21":
        return scen_place(rng, 21, n_phases=6)
    if name == "dfe_first":
        return scen_dfe_first(rng)
    if name == "dfe_views":
        return scen_dfe_views(rng)
    if name == "lms_first":
        return scen_lms(rng, 6000, 0.0)
    if name == "lms_second":
        return scen_lms(rng, 8000, 0.8)
    if name == "closed":
        return closed_cycles(rng, 8, 3000)
    if name == "train2":
        return train2_cycles(rng)
    raise BenchError(f"unknown scenario {name}")


def cmd_run(a):
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    failures = 0
    total_mism = 0
    n_checks = 0
    try:
        exe = build(out / "build", a.rtl_dir)
    except BenchError as e:
        print(f"error: {e}")
        print("failures = 1")
        return 1
    names = a.only or SCENARIOS
    for name in names:
        extra = None
        try:
            cyc = make(name, a.seed)
            if isinstance(cyc, tuple):
                cyc, *extra = cyc
            rows = run_tb(exe, cyc, out, name)
        except BenchError as e:
            print(f"FAIL {name}: {e}")
            failures += 1
            continue
        mism, bad, checks, cover = compare(name, cyc, rows, lms_first_only=(name == "lms_first"))
        n_checks += len(cyc)
        total_mism += mism
        ok = mism == 0 and not checks
        print(f"scenario {name}: {len(cyc)} word clocks, {mism} mismatches, "
              f"{len(checks)} failed checks against flash2 ("
              + ", ".join(f"{k} {v}" for k, v in cover.items()) + ")")
        for b in bad:
            print(f"  {b}")
        for ck in checks[:5]:
            print(f"  check: {ck}")
        if extra is not None:
            figs, fails = train2_checks(cyc, *extra, rows)
            for k, v in figs.items():
                print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
            for f in fails:
                print(f"  check: {f}")
            ok = ok and not fails
        if not ok:
            print(f"FAIL {name}: the RTL or the reference departs (see above)")
            failures += 1
    print(f"mismatches = {total_mism}")
    print(f"checks = {n_checks}")
    print(f"failures = {failures}")
    print(f"wall_s = {time.time() - t0:.1f}")
    return 1 if failures else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default=str(ROOT / "build" / "place_bench"))
    r.add_argument("--seed", type=int, default=1)
    r.add_argument("--rtl-dir", default=None)
    r.add_argument("--only", nargs="*")
    sub.add_parser("tables")
    a = ap.parse_args(argv)
    if a.cmd == "tables":
        print(tables_text())
        return 0
    return cmd_run(a)


if __name__ == "__main__":
    sys.exit(main())
