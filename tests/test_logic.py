"""Tests of the logic (rtl/): Verilator lint, the Icarus reset test, and the Verilator bench's
scenarios that need no fitted corner model.

- lint: `verilator --lint-only -Wall` of every file of rtl/ with rafter_core on top; any
  warning fails (Verilator makes -Wall warnings fatal).
- reset: tb/rafter_reset_tb.sv in Icarus (`iverilog -g2012`, no DPI): no X or Z on any output
  from reset on, through a run on random codes and a second reset.
- bench: tb/logic_bench.py builds the Verilator bench (with model/ami compiled in, about a
  quarter of a minute; once a session, tests/conftest.py logic_build) and runs its
  PRBS-checker scenario (7 inverted bits must count 7) and a replay of random codes with
  taps 0 (each decision must be code >= 4 at its index), the lane bench's replay path
  (bench/model_loop.replay) refusing a count with a lost lock, and the second mode's switch
  and its refusal on the bench's PRBS7 with written taps (tb/rafter_tb.sv refuse, against
  model/flash2.py's switch_allowed). The full logic bench, on the fitted corner models, is
  `tb/logic_bench.py checks`, a signoff command bench.
Run folders are under RAFTER_LOGIC_RUN (default build/pytest-logic in the repo, which git
ignores); the build is in the session's temporary folder.
"""
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic_bench  # noqa: E402

RUN = Path(os.environ.get("RAFTER_LOGIC_RUN", str(ROOT / "build" / "pytest-logic")))
RTL = [ROOT / "rtl" / f for f in logic_bench.RTL_FILES]


def _need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed: the test can't run"
    return path


def test_rtl_file_list_is_complete():
    on_disk = sorted(p.name for p in (ROOT / "rtl").glob("*.sv"))
    assert on_disk == sorted(logic_bench.RTL_FILES)


def test_verilator_lint_wall():
    _need("verilator")
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rafter_core"]
                       + [str(f) for f in RTL], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "%Warning" not in r.stderr and "%Error" not in r.stderr, r.stderr


def test_icarus_reset_no_x_or_z():
    _need("iverilog")
    _need("vvp")
    run = RUN / "icarus"
    run.mkdir(parents=True, exist_ok=True)
    vvp = run / "reset.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(vvp), "-s", "rafter_reset_tb"]
                       + [str(f) for f in RTL] + [str(ROOT / "tb" / "rafter_reset_tb.sv")],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600, cwd=run)
    (run / "reset.log").write_text(r.stdout + r.stderr)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr
    vals = dict(ln.split(" = ") for ln in r.stdout.splitlines() if ln.startswith("reset_tb_"))
    assert vals.get("reset_tb_errors") == "0", r.stdout[-3000:]
    # both clk_i edges of the whole run were checked (about 11000)
    assert int(vals["reset_tb_checks"]) > 10000


@pytest.fixture(scope="module")
def bench(logic_build):
    """The session's build of the bench (tests/conftest.py logic_build) and this file's run
    folder."""
    _need("verilator")
    run = RUN / "bench"
    run.mkdir(parents=True, exist_ok=True)
    bdir, exe = logic_build
    return exe, run, bdir


def test_bench_prbs_checker_counts_each_error_once(bench):
    exe, run, _bdir = bench
    v = logic_bench.run_tb(exe, "prbs", ["mode=prbs", "flips=7"], run)
    assert v["flips_sent"] == "7"
    assert v["errors"] == "7"
    assert v["lock"] == "1" and v["lock_lost"] == "0"
    assert int(v["bits"]) > 7 * 997
    v0 = logic_bench.run_tb(exe, "prbs0", ["mode=prbs", "flips=0"], run)
    assert v0["errors"] == "0" and int(v0["bits"]) > 0


def test_bench_replay_alignment_random_codes(bench):
    exe, run, _bdir = bench
    rng = random.Random(11)
    lines = [[rng.randrange(8) for _ in range(8)] for _ in range(75)]
    codes = run / "random_codes.txt"
    codes.write_text("".join(" ".join(map(str, c)) + "\n" for c in lines))
    v = logic_bench.run_tb(exe, "replay", ["mode=replay", f"codes={codes}", "h1=0", "h2=0",
                                           f"decisions={run / 'decisions.txt'}"], run)
    dec = logic_bench.read_decisions(run / "decisions.txt")
    flat = [c for ln in lines for c in ln]
    assert len(dec) >= len(flat) - 16
    assert all(d == (1 if flat[i] >= 4 else 0) for i, d in dec.items())
    assert v["errors"] == "0" and v["bits"] == "0"     # random codes: no PRBS, no lock
    assert v["dfe_mismatches"] == "0"


def test_lane_replay_fails_on_a_lost_lock(bench):
    """bench/model_loop.replay, the lane bench's path through the logic: PRBS7 as codes 6 and 1
    (taps 0) counts no error; the same with 20 codes inverted in the middle makes the checker
    lose its lock while it counts, and the replay must refuse the count."""
    sys.path.insert(0, str(ROOT / "bench"))
    import model_loop
    import prbs
    _exe, run, bdir = bench
    bits = prbs.prbs7(8 * 60)
    codes = [6 if b else 1 for b in bits]
    errors, nbits, dec, _ = model_loop.replay(str(run / "replay_clean"), codes, 0.0, 0.0,
                                              str(bdir))
    assert errors == 0 and nbits >= 256
    broken = list(codes)
    for i in range(240, 260):
        broken[i] = 7 - broken[i]
    with pytest.raises(model_loop.LoopError, match="lost its lock"):
        model_loop.replay(str(run / "replay_broken"), broken, 0.0, 0.0, str(bdir))


def test_lms_reference_rest_point_and_first_landing():
    """tb/logic_bench.py's bit-exact reference of the LMS (LmsRef) on its own, no Verilator:
    on all-zero codes with every decision 0 (d = d1 = d2 = -1) each tap takes the same update
    mu (3.5 - A - h1 - h2) a sample, so from the reset taps the three move alike and their sum
    rests at 3.5 codes (plus at most the Q6 roundings' 3/128); the first update lands
    LMS_FIRST_LANDING word clocks after en_i rose, and a tap write cancels the updates in
    flight."""
    ref = logic_bench.LmsRef([logic_bench.LMS_LEVEL_RESET, 0, 0])
    s16 = lambda t: t - 65536 if t >= 32768 else t          # noqa: E731
    taps, first = ref.taps(), None
    for n in range(3000):
        got = ref.step(1, 1, 5, 0, 0, 0, 0, 0)
        if first is None and got != taps:
            first = n + 1
    assert first == logic_bench.LMS_FIRST_LANDING
    lvl, h1, h2 = (s16(t) / 1024 for t in ref.taps())
    assert abs(lvl + h1 + h2 - 3.5) <= 3 / 128
    assert abs((lvl - 2.0) - h1) <= 1 / 256 and abs(h1 - h2) <= 1 / 256
    # a write of H1 (wr bit 1) sets it exactly and cancels every update in flight
    ref.step(1, 1, 5, 0b010, 0x0100, 0, 0, 0)
    for _ in range(logic_bench.LMS_FIRST_LANDING - 1):
        assert ref.step(1, 0, 5, 0, 0, 0, 0, 0)[1] == 0x0100


def test_bench_second_mode_switch_and_refusal(bench):
    """CTRL.flash2 with taps written and frozen, calibration and adaptation skipped, on the
    bench's PRBS7: taps that model/flash2.py's switch_allowed allows end TRAINED in the second
    mode through SWITCH with no PRBS error; taps it refuses (|h1| + |h2| of 2 codes) end TRAINED
    in the first mode with MODE.refused, no SWITCH."""
    exe, run, _bdir = bench
    sys.path.insert(0, str(ROOT / "model"))
    import flash2
    cases = [(512, 256, 2048), (1280, -768, 5120)]
    args = ["mode=refuse", f"cases={len(cases)}"]
    for j, (h1, h2, lv) in enumerate(cases):
        args += [f"h1_{j}={h1}", f"h2_{j}={h2}", f"lvl_{j}={lv}"]
    v = logic_bench.run_tb(exe, "refuse", args, run)
    assert [flash2.switch_allowed(lv, h1, h2) for h1, h2, lv in cases] == [True, False]
    assert (v["r0_state"], v["r0_second"], v["r0_refused"], v["r0_switch_seen"]) == ("4", "1", "0", "1")
    assert v["r0_errors"] == "0" and int(v["r0_bits"]) > 0
    assert (v["r1_state"], v["r1_second"], v["r1_refused"], v["r1_switch_seen"]) == ("4", "0", "1", "0")
