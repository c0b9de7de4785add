"""Tests of the flash's second mode: model/flash2.py's own properties, its U_TABLE against the
fitted models it is generated from, rtl/rafter_place.sv's tables against their generator, and
the logic's unit bench (tb/place_bench.py: rtl/rafter_place, rafter_dfe and rafter_lms in
Verilator, every output of every word clock held to flash2), also on its deliberate test bugs
(tests/mutants/place_error_offset_2u.patch, lms_second_phase_bits_swapped.patch and the DFE's
dfe_*.patch: each must fail it).

Run folders are under RAFTER_PLACE_RUN (default build/pytest-place in the repo, which git
ignores).
"""
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import flash2  # noqa: E402
import place_bench  # noqa: E402

RUN = Path(os.environ.get("RAFTER_PLACE_RUN", str(ROOT / "build" / "pytest-place")))
MODELS = ROOT / "tests" / "cases" / "model"
MUTANTS = ROOT / "tests" / "mutants"
CODE = flash2.CODE


def _need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed: the test can't run"
    return path


# ------------------------------------------------------------------------------ flash2 itself
def test_u_table_is_the_fits_table():
    """U_TABLE is table_from_fits of the three fitted models (the generated table against a
    fresh one)."""
    paths = [MODELS / f"rafter_rx_{c}.ami" for c in ("tt", "ss", "ff")]
    for p in paths:
        assert p.is_file(), f"{p} missing: the test can't run"
    assert flash2.table_from_fits([str(p) for p in paths]) == flash2.U_TABLE


def test_u_table_falls():
    u = flash2.U_TABLE
    assert len(u) == 32 and u[16] == 0
    assert all(u[c] > u[c + 1] for c in range(31))


def _floor_rule(h1, h2):
    return [max(0, min(8, (4608 + (h1 if s & 2 else -h1) + (h2 if s & 1 else -h2)) >> 10))
            for s in range(4)]


def test_first_mode_table_is_the_floor_rule():
    """dfe_table on the first mode's views is clamp(floor(4.5 + t), 0, 8) for every t(s) class:
    each threshold (j - 4.5) codes, one LSB either side, both clamps, the taps' ends, random."""
    views = flash2.first_mode_views()
    rng = random.Random(11)
    cases = [(-32768, -32768), (32767, 32767), (-32768, 32767), (0, 0)]
    for j in range(-1, 11):
        for e in (-1, 0, 1):
            t = (2 * j - 9) * 512 + e
            for h2 in (0, 5, -700, 1234):
                cases += [(t - h2, h2), (-(t - h2), -h2), (t + h2, h2)]
    cases += [(rng.randint(-32768, 32767), rng.randint(-32768, 32767)) for _ in range(3000)]
    cases += [(rng.randint(-5000, 5000), rng.randint(-5000, 5000)) for _ in range(3000)]
    for h1, h2 in cases:
        assert flash2.dfe_table(views, h1, h2) == _floor_rule(h1, h2), (h1, h2)


def test_targets_sorted():
    """The second mode's views ascend with k: always S0 <= S1 <= 0 <= S2 <= S3, and the error
    slicers outside them whenever the switch is allowed."""
    rng = random.Random(12)
    n = 0
    for _ in range(20000):
        lvl, h1, h2 = rng.randint(-4000, 6000), rng.randint(-3000, 3000), rng.randint(-3000, 3000)
        for p in range(4):
            v = flash2.second_mode_views(lvl, h1, h2, p)
            assert v[2] <= v[3] <= v[4] == 0 <= v[5] <= v[6]
            assert v[1] == -v[7] and v[2] == -v[6] and v[3] == -v[5]
            if flash2.switch_allowed(lvl, h1, h2):
                assert v[1] < v[2] and v[6] < v[7]
                n += 1
    assert n > 1000


def test_place_monotonic_and_its_points():
    """place() is monotonic in its target for each comparator and pair of trims, gives z at the
    comparator's own tap and L at the threshold 0 (the two points that fix its scale)."""
    for k in (1, 2, 3, 5, 6, 7):
        for z in range(32):
            for live in range(32):
                assert flash2.place(k, z, live, (k - 4) * CODE) == z
                assert flash2.place(k, z, live, 0) == live
                vs = range((k - 4) * CODE - 3000, (k - 4) * CODE + 3000, 37)
                codes = [flash2.place(k, z, live, v) for v in vs]
                up = all(a <= b for a, b in zip(codes, codes[1:]))
                down = all(a >= b for a, b in zip(codes, codes[1:]))
                assert up or down, (k, z, live)
    with pytest.raises(ValueError):
        flash2.place(4, 16, 16, 0)


def test_switch_allowed_edges():
    assert flash2.switch_allowed(2048, 300, 200)
    assert not flash2.switch_allowed(2048, 1024, 1024)          # a + b = 2 codes
    assert not flash2.switch_allowed(1000, 300, 200)            # A = 2 (a + b)
    assert flash2.switch_allowed(1001, 300, 200)


def test_lms2_sum_and_update():
    """lms2_sum counts only the matched samples with their signs; lms2_update moves the taps by
    mu S with the phase's signs."""
    # phase 3: E_hi serves (1, 1, 1), E_lo (0, 0, 0)
    codes = [7, 6, 0, 1] + [3] * 12
    decs = [1, 1, 0, 0] + [1, 0] * 6
    s = flash2.lms2_sum(codes, decs, 1, 1, 3)
    # n0: (1, 1, 1) code 7: +1; n1: (1, 1, 1) code 6: -1; n2: d = 0 with (1, 1): no;
    # n3: (0, 0, 1): no; the rest alternate: no matches
    assert s == 0
    assert flash2.lms2_sum([0] * 16, [0] * 16, 0, 0, 3) == 16      # E_lo's zeros: +1 each
    assert flash2.lms2_sum([7] * 16, [1] * 16, 1, 1, 3) == 16
    assert flash2.lms2_sum([7] * 16, [1] * 16, 1, 1, 0) == 0
    assert flash2.lms2_update((0, 0, 0), 3, 2, 10) == (3 << 12, 3 << 12, -(3 << 12))


# ------------------------------------------------------------------------------ the RTL's tables
def test_rtl_tables_are_generated():
    """rtl/rafter_place.sv's tables are `tb/place_bench.py tables` (from flash2.U_TABLE)."""
    text = (ROOT / "rtl" / "rafter_place.sv").read_text()
    want = place_bench.tables_text()
    assert want in text
    # and U_TABLE's 32 numbers are the u_of table's
    m = re.search(r"function automatic logic \[10:0\] u_of.*?endcase", text, re.S)
    vals = [int(x.split("'sd")[1]) * (-1 if x.startswith("-") else 1)
            for x in re.findall(r"= (-?11'sd\d+);", m.group(0))]
    assert tuple(vals) == flash2.U_TABLE


# ------------------------------------------------------------------------------ the unit bench
def _run_bench(out, rtl_dir=None, only=None):
    cmd = [sys.executable, str(ROOT / "tb" / "place_bench.py"), "run", "--out", str(out)]
    if rtl_dir:
        cmd += ["--rtl-dir", str(rtl_dir)]
    if only:
        cmd += ["--only"] + only
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=1800, cwd=ROOT)
    (Path(out) / "bench.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    return r


def test_unit_bench():
    _need("verilator")
    out = RUN / "unit"
    out.mkdir(parents=True, exist_ok=True)
    r = _run_bench(out)
    assert r.returncode == 0, r.stdout[-4000:] + r.stderr[-2000:]
    v = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln
             and not ln.startswith(" "))
    assert v.get("failures") == "0" and v.get("mismatches") == "0", r.stdout[-3000:]
    assert int(v["checks"]) > 30000
    # every scenario ran and met what it is for (the bench's coverage counts)
    lines = {m.group(1): m.group(2) for m in
             re.finditer(r"^scenario (\S+): .*\((.*)\)$", r.stdout, re.M)}
    assert sorted(lines) == sorted(place_bench.SCENARIOS)

    def cov(name):
        return {k: int(x) for k, x in (kv.rsplit(" ", 1) for kv in lines[name].split(", "))}
    for name in ("place_s8", "place_s0", "place_s21"):
        c = cov(name)
        assert c["switched"] > 1000 and c["upd_ok"] > 500 and c["invalid_view"] > 30
        assert c["still"] > 100 and c["trim_moves"] > 30 and c["k_vs_floor"] > 1000
    assert cov("dfe_views")["k_vs_dfe_table"] > 1000
    assert cov("dfe_first")["k_vs_floor"] > 5000
    c = cov("closed")
    assert c["switched"] > 1000 and c["upd_ok"] > 500 and c["k_second"] > 1000


# the deliberate test bugs of these modules, each with the scenarios that meet it (a shorter
# run than the whole bench; each must fail)
MUTANT_SCENARIOS = {
    "place_error_offset_2u": ["place_s8"],
    "lms_second_phase_bits_swapped": ["lms_second"],
    "dfe_threshold_tie": ["dfe_first"],
    "dfe_low_clamp_removed": ["dfe_first"],
}


@pytest.mark.parametrize("name", sorted(MUTANT_SCENARIOS))
def test_unit_bench_catches_mutant(name, tmp_path):
    _need("verilator")
    _need("patch")
    patch = MUTANTS / f"{name}.patch"
    assert patch.is_file(), f"{patch} missing"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i",
                        str(patch)], capture_output=True, text=True)
    assert r.returncode == 0, f"{name} does not apply: {r.stdout}{r.stderr}"
    out = RUN / "mutants" / name
    out.mkdir(parents=True, exist_ok=True)
    r = _run_bench(out, tmp_path / "rtl", MUTANT_SCENARIOS[name])
    assert "error: verilator build failed" not in r.stdout, r.stdout[-2000:]
    assert r.returncode == 1 and re.search(r"^failures = [1-9]", r.stdout, re.M), \
        f"{name} not caught:\n{r.stdout[-3000:]}"
