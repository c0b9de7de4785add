#!/usr/bin/env python3
"""The logic bench's mutant run: each patch of tests/mutants/ applied to a copy of rtl/, the logic
bench (`tb/logic_bench.py checks` on tests/cases/model) run on the copy, and a line a mutant:
caught or not caught, with the checks that failed.

The patches are deliberate test bugs, each header naming the RTL it was written against: the
first sixteen main's at d1c530e (first written at 9e418ec and regenerated after the energy work
of 9893505 moved their context), the six of the LMS reference, the second training and the
TRAIN snapshot 3ed8484's, and seq_second_check_clears (the second mode's second CHECK) a5e8c58's,
at which cal_end_low_at_least_half and seq_cal_done_before_start were regenerated. An RTL that has moved since may no longer take a patch: it is then
reported as "does not apply" (regenerate the patch on the new RTL), never as caught.

A mutant is caught when the bench fails a check that it passes on the unpatched copy, which is
run first (its own failing checks, the defect cases that wait for an RTL mend, are printed and
do not count for a mutant). A mutant whose copy does not build is "not judged", not caught.

  tests/mutants/run.py [--out build/mutants] [--only NAME ...] [--table FILE]

Runs one bench at a time (each builds with Verilator -j 2: two threads). Prints the CPU
seconds of each run and of the whole (about a CPU minute a mutant, most of it the Verilator
build: 1356 CPU s in 972 s of wall time for the unpatched copy and the 22 mutants, measured at
488be64 with tests/mutants/run.py), so it is a make target (`make mutants`), not part of CI. Exits non-zero if a mutant is not caught (other than a listed miss of EXPECTED_MISS,
printed as not caught with its reason), does not apply or is not judged, or the unpatched run
fails to give its checks.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BENCH = ROOT / "tb" / "logic_bench.py"
MODELS = ROOT / "tests" / "cases" / "model"
# the mutants that no logic bench can catch, with the reason (a listed miss, README's table)
EXPECTED_MISS = {
    "rst_fall_stage_removed": "timing only: the falling-edge reset stage changes when the word "
                              "clock's reset is released against clk_w, not what the logic does "
                              "in a cycle-based simulation; the flow's timing (the SDC's crossing) "
                              "is its check",
}
FAIL = re.compile(r"^FAIL (\S+):")


def cpu_children():
    t = os.times()
    return t.children_user + t.children_system


def run_bench(rtl_dir, out, python):
    """Run the bench on rtl_dir; returns (failures or None, failing check names, CPU s, log)."""
    out.mkdir(parents=True, exist_ok=True)
    c0 = cpu_children()
    cmd = [python, str(BENCH), "checks", "--ami-dir", str(MODELS), "--out", str(out / "run"),
           "--rtl-dir", str(rtl_dir)]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=3600, cwd=ROOT)
    log = out / "bench.log"
    log.write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    cpu = cpu_children() - c0
    m = re.search(r"^failures = (\d+)$", r.stdout, re.M)
    fails = [FAIL.match(ln).group(1) for ln in r.stdout.splitlines() if FAIL.match(ln)]
    built = "error: verilator build failed" not in r.stderr
    if not built:
        return None, ["(the copy did not build)"], cpu, log
    return (int(m.group(1)) if m else None), fails, cpu, log


def copy_rtl(dst):
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", dst / "rtl")


def apply_patch(patch, root):
    if shutil.which("patch") is None:
        raise SystemExit("error: the patch tool is not installed: the mutant run can't run")
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(root), "-i", str(patch)],
                       capture_output=True, text=True)
    return r.returncode == 0, r.stdout + r.stderr


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "mutants"))
    ap.add_argument("--only", nargs="*", help="mutant names (patch file names without .patch)")
    ap.add_argument("--table", help="write the result as a markdown table to this file")
    ap.add_argument("--python", default=sys.executable)
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    patches = sorted(HERE.glob("*.patch"))
    if a.only:
        patches = [p for p in patches if p.stem in a.only]
        if len(patches) != len(a.only):
            raise SystemExit(f"error: unknown mutants in {a.only}")
    t0 = time.time()
    c0 = cpu_children()
    print("# each mutant's first lines name the RTL it was written against; a patch that does "
          "not apply to the RTL of this tree is reported as such (regenerate it)")
    base = out / "unpatched"
    copy_rtl(base)
    bf, bfails, bcpu, blog = run_bench(base / "rtl", base, a.python)
    if bf is None:
        print(f"error: the unpatched run gave no failures line (log {blog})")
        return 2
    print(f"unpatched: failures = {bf} ({', '.join(bfails) or 'none'}); {bcpu:.0f} CPU s")
    baseline = set(bfails)
    rows, bad = [], 0
    for p in patches:
        name = p.stem
        d = out / name
        copy_rtl(d)
        ok, msg = apply_patch(p, d)
        if not ok:
            rows.append((name, "does not apply", msg.strip().splitlines()[-1] if msg.strip() else "", 0.0))
            bad += 1
            print(f"{name}: does not apply: {msg.strip()[-200:]}", flush=True)
            continue
        f, fails, cpu, log = run_bench(d / "rtl", d, a.python)
        new = [x for x in fails if x not in baseline]
        if f is None:
            verdict, why = "not judged", f"{'; '.join(fails) or 'no failures line'} (log {log})"
            bad += 1
        elif new:
            verdict, why = "caught", ", ".join(new)
        else:
            verdict = "not caught"
            why = EXPECTED_MISS.get(name, "no check failed beyond the unpatched run's")
            # a listed miss (EXPECTED_MISS, with its reason) is printed and does not fail the run
            if name not in EXPECTED_MISS:
                bad += 1
        rows.append((name, verdict, why, cpu))
        print(f"{name}: {verdict} ({why}); failures = {f}; {cpu:.0f} CPU s", flush=True)
    total = cpu_children() - c0
    print(f"mutants = {len(rows)}")
    print(f"caught = {sum(1 for r in rows if r[1] == 'caught')}")
    print(f"cpu_s = {total:.0f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    print("from: tests/mutants/run.py, each mutant's bench.log under " + str(out))
    if a.table:
        lines = ["| mutant | result | by which checks, or the reason it is a miss | CPU s |",
                 "|---|---|---|---|"]
        lines += [f"| {n} | {v} | {w} | {c:.0f} |" for n, v, w, c in rows]
        Path(a.table).write_text("\n".join(lines) + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
