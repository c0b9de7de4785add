"""tb/regmap.py, the logic bench's reader of doc/registers.md's map table (the reset values and
time-outs that the bench checks the RTL against), on small committed cases and on the document.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import regmap  # noqa: E402

CASES = ROOT / "tests" / "cases" / "regmap"


def test_small_map():
    regs = regmap.load(CASES / "small.md")
    assert regs == {
        0x00: ("CTRL", "rw", 0), 0x04: ("TO_CAL", "rw", 512), 0x0A: ("LMS_STEP", "rw", 0x0CA5),
        0x20: ("TRIM_OVR_0", "rw", 16), 0x21: ("TRIM_OVR_1", "rw", 16),
        0x22: ("TRIM_OVR_2", "rw", 16), 0x30: ("TRIM", "ro", 16)}
    assert regmap.by_name(regs)["TO_CAL"] == (0x04, "rw", 512)


@pytest.mark.parametrize("case, msg", [("bad_row.md", "not a map row"),
                                       ("bad_range.md", "disagree")])
def test_bad_tables_are_refused(case, msg):
    with pytest.raises(regmap.RegmapError, match=msg):
        regmap.load(CASES / case)


def test_no_map_is_refused():
    with pytest.raises(regmap.RegmapError, match="no '## Map'"):
        regmap.parse("# registers\n\nno table here\n")


def test_the_document():
    doc = regmap.by_name(regmap.load(ROOT / "doc" / "registers.md"))
    # the rows the logic bench reads, each present (their values are the document's to give)
    for name in ("TO_CAL", "TO_ADAPT", "TO_LOCK", "CHECK_LEN", "CAL_SETTLE", "CAL_VOTE",
                 "LMS_STEP", "LMS_LARGE", "LMS_SMALL", "LMS_CONV", "LEVEL_MIN", "STATUS", "ID",
                 "H1", "H2", "LEVEL", "TRIM_OVR_13", "TRIM_13", "MODE", "LIVE_0", "LIVE_4"):
        assert name in doc, name
    assert doc["TRIM_OVR_0"][0] == 0x20 and doc["TRIM_13"][0] == 0x3D
    # the second mode's registers where rtl/rafter_pkg.sv has them, LIVE_i one 5-bit field of
    # reset 16 a comparator (three a register, LIVE_4 two)
    assert doc["MODE"][:2] == (0x0F, "ro")
    assert [doc[f"LIVE_{j}"][0] for j in range(5)] == list(range(0x13, 0x18))
    assert all(doc[f"LIVE_{j}"][2] == 16 * (1 + 32 + 1024) for j in range(4))
    assert doc["LIVE_4"][2] == 16 * (1 + 32)
    pkg = (ROOT / "rtl" / "rafter_pkg.sv").read_text()
    assert re.search(r"AddrMode\s*=\s*6'h0F;", pkg) and re.search(r"AddrLive\s*=\s*6'h13;", pkg)


def test_mutant_patches_are_marked_and_apply():
    """Each mutant of tests/mutants/ says first that it is a deliberate test bug and applies to
    the RTL of this tree (patch --dry-run; they were written against main's d1c530e, and an RTL
    that moves needs them regenerated)."""
    import shutil
    import subprocess
    patches = sorted((ROOT / "tests" / "mutants").glob("*.patch"))
    assert len(patches) >= 16
    assert shutil.which("patch"), "the patch tool is not installed: the test can't run"
    for p in patches:
        assert p.read_text().startswith("Deliberate test bug"), p.name
        r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-d", str(ROOT),
                            "-i", str(p)], capture_output=True, text=True)
        assert r.returncode == 0, f"{p.name}: {r.stdout}{r.stderr}"


def test_fields_of_a_register():
    text = (CASES / "small.md").read_text()
    assert regmap.fields(text, "CTRL") == {"start": (0, 0)}
    assert regmap.fields(text, "LMS_STEP") == {"large": (3, 0)}
    assert regmap.field_mask(text, "CTRL", "start") == 1
    with pytest.raises(regmap.RegmapError, match="0 map rows of NOT_A_REGISTER"):
        regmap.fields(text, "NOT_A_REGISTER")        # a row outside the map is not read
    with pytest.raises(regmap.RegmapError, match="not a field"):
        regmap.fields(text, "TO_CAL")                 # 'words' names no bits
    with pytest.raises(regmap.RegmapError, match="no one-bit field large"):
        regmap.field_mask(text, "LMS_STEP", "large")
    twice = text.replace("| [0] start |", "| [0] start · [0] stop |")
    with pytest.raises(regmap.RegmapError, match="twice"):
        regmap.fields(twice, "CTRL")


def test_mode_fields_of_the_document():
    """MODE's fields as rtl/rafter_core.sv puts them on rafter_regs' mode_i (the logic bench's
    train reads second, refused and live_fail by these positions)."""
    f = regmap.fields((ROOT / "doc" / "registers.md").read_text(), "MODE")
    assert f == {"second": (0, 0), "live": (1, 1), "switching": (2, 2), "refused": (3, 3),
                 "live_fail": (4, 4), "phase": (6, 5)}
    core = (ROOT / "rtl" / "rafter_core.sv").read_text()
    assert ".mode_i({phase, live_fail, refused, switching, live_run, switched})" in core


def test_ctrl_fields_of_the_document():
    """CTRL's fields as the RTL has them (rtl/rafter_regs.sv: the write and the read mux); the
    benches write watch_off and chk_off by these positions (tb/logic_activity.py)."""
    f = regmap.fields((ROOT / "doc" / "registers.md").read_text(), "CTRL")
    assert f == {"start": (0, 0), "skip_cal": (1, 1), "skip_adapt": (2, 2), "freeze": (3, 3),
                 "trim_ovr": (4, 4), "clear": (5, 5), "chk_hold": (6, 6), "bg_lms": (7, 7),
                 "watch_off": (8, 8), "chk_off": (9, 9), "flash2": (10, 10), "force2": (11, 11)}
    rtl = (ROOT / "rtl" / "rafter_regs.sv").read_text()
    for name, (bit, _) in f.items():
        if name not in ("start", "clear"):
            assert re.search(rf"\b{name}_q\s*<=\s*reg_wdata_i\[{bit}\];", rtl), name
