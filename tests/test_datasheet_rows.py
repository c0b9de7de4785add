"""doc/rows.py, the generator of the datasheet's table of every specification row at every
corner: on the small report of tests/cases/datasheet/ (every kind of row: min, max, both bounds,
one corner, a setting, stretch with and without a limit, not built, not met), its errors on
files that are not of one run, and the committed datasheet's table against the locked limits
(every row at every corner and setting, by structure, not by digits)."""
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(REPO / "doc"))

import rows  # noqa: E402


def table(text):
    """The generated table's rows as dicts."""
    part = text.split("<!-- rows.py: begin", 1)[1].split(rows.END, 1)[0]
    out = []
    for line in part.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] not in ("row", "---"):
            out.append(dict(zip(["row", "corner", "limit", "figure", "margin", "status",
                                 "run"], cells)))
    return out


def run_case(tmp_path, *extra, report=None, values=None):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", doc)
    args = ["--report", str(report or CASE / "run" / "report.json"),
            "--limits", str(CASE / "limits.toml"), "--pending", str(CASE / "pending"),
            "--doc", str(doc), "--run", "test run of abc1234"]
    if values:
        args += ["--values", str(values)]
    return rows.main(args + list(extra)), doc


def test_every_row_at_every_corner_of_the_small_case(tmp_path, capsys):
    rc, doc = run_case(tmp_path)
    assert rc == 0
    text = doc.read_text()
    assert text.startswith("# A small datasheet") and "Text after the table." in text
    assert "an old table" not in text
    t = table(text)
    got = [(r["row"], r["corner"]) for r in t]
    assert got == [("gain", "tt"), ("gain", "ss"), ("gain", "ff"), ("power", "tt"),
                   ("window", "tt"), ("window", "ss"), ("window", "ff"),
                   ("errors_doubled", "ss wire_th = 2"),
                   ("margin", "tt"), ("margin", "ss"), ("margin", "ff"),
                   ("estimate", "tt"), ("estimate", "ss"), ("estimate", "ff"),
                   ("offset", "tt"), ("offset", "ss"), ("offset", "ff")]
    by = {(r["row"], r["corner"]): r for r in t}
    assert all(r["run"] == "test run of abc1234" for r in t)
    assert by[("gain", "ss")]["limit"] == "≥ 8 dB"
    assert by[("gain", "ss")]["figure"] == "9.25 dB"
    assert by[("gain", "ss")]["margin"] == "1.25 dB"
    assert by[("power", "tt")]["margin"] == "0.5 mW"
    # both bounds: the nearer one
    assert by[("window", "ss")]["limit"] == "10 to 50 ps"
    assert by[("window", "ss")]["margin"] == "2 ps" and by[("window", "ff")]["margin"] == "5 ps"
    assert by[("errors_doubled", "ss wire_th = 2")]["status"].startswith("met (stretch)")
    assert by[("margin", "tt")]["limit"] == "none (printed)"
    assert by[("margin", "tt")]["margin"] == ""
    assert by[("margin", "tt")]["status"].startswith("printed (stretch)")
    for c in ("tt", "ss", "ff"):
        e = by[("estimate", c)]
        assert e["figure"] == "not built" and e["status"] == "not built (stretch)"
        assert e["margin"] == ""
    assert by[("offset", "ss")]["status"].startswith("not met")
    assert by[("offset", "ss")]["margin"] == "-2.5 mV"
    assert by[("offset", "tt")]["status"].startswith("met")
    # the note of what was not built, with the report's note and the pending reason
    assert "- estimate: stretch row estimate, not measured" in text
    assert "the estimate is not computed yet" in text
    assert "verdict in it: FAIL" in text
    out = capsys.readouterr().out
    assert "rows = 7" in out and "not_built = 3" in out and "not_met = 1: offset at ss" in out


def test_the_generator_is_stable_and_check_finds_a_changed_table(tmp_path):
    rc, doc = run_case(tmp_path)
    first = doc.read_text()
    args = ["--report", str(CASE / "run" / "report.json"), "--limits",
            str(CASE / "limits.toml"), "--pending", str(CASE / "pending"), "--doc", str(doc),
            "--run", "test run of abc1234"]
    assert rows.main(args) == 0 and doc.read_text() == first          # again: the same
    assert rows.main(args + ["--check"]) == 0
    doc.write_text(first.replace("| 9.25 dB |", "| 9.3 dB |"))
    assert rows.main(args + ["--check"]) == 1
    assert rows.main(args[:-2] + ["--run", "another run", "--check"]) == 1


def test_files_not_of_one_run_are_an_error(tmp_path):
    rep = json.loads((CASE / "run" / "report.json").read_text())
    rep["figures"]["spec.gain"] = 9.5                   # not the worst of values.csv
    bad = tmp_path / "r" / "report.json"
    (tmp_path / "r" / "spec").mkdir(parents=True)
    bad.write_text(json.dumps(rep))
    shutil.copy(CASE / "run" / "spec" / "values.csv", tmp_path / "r" / "spec" / "values.csv")
    (tmp_path / "d").mkdir()
    rc, _ = run_case(tmp_path / "d", report=bad)
    assert rc == 1
    # a value of a row that the limits do not have, a second value, a missing file
    for extra in ("other,tt,1,dB,schematic\n", "gain,tt,14.5,dB,schematic\n",
                  "errors_doubled,ss wire_th=3,0,bits,schematic\n", "gain,tt,nan,dB,x\n"):
        v = tmp_path / f"v{abs(hash(extra))}.csv"
        v.write_text((CASE / "run" / "spec" / "values.csv").read_text() + extra)
        rc, _ = run_case(tmp_path / "d", values=v)
        assert rc == 1, extra
    rc, _ = run_case(tmp_path / "d", values=tmp_path / "missing.csv")
    assert rc == 1


def test_a_datasheet_without_markers_is_an_error(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("# no markers\n")
    rc = rows.main(["--report", str(CASE / "run" / "report.json"), "--limits",
                    str(CASE / "limits.toml"), "--doc", str(doc), "--run", "x"])
    assert rc == 1 and doc.read_text() == "# no markers\n"


def test_the_committed_datasheet_has_every_locked_row_at_every_corner():
    """The table in doc/datasheet.md against signoff/rafter.limits.toml: every row at each of
    its corners and settings, in order, each with a figure or "not built", and a run named."""
    with open(REPO / "signoff" / "rafter.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    corners = [c["name"] for c in lim["corner"]]
    want = [(r["name"], rows.setting_label(c, p)) for r in lim["spec"]
            for c, p in rows.settings(r, corners)]
    t = table((REPO / "doc" / "datasheet.md").read_text())
    assert [(r["row"], r["corner"]) for r in t] == want
    runs = {r["run"] for r in t}
    # one run, named by its commit: a CI run (.ci/run) or a sign-off run (`make signoff`,
    # signoff run alone) of a clean clone of the commit
    assert len(runs) == 1 and re.match(r"^(CI|sign-off) run of [0-9a-f]{7,}", runs.pop())
    for r in t:
        assert r["figure"] == "not built" or re.match(r"^-?[0-9.]+( \S+)?", r["figure"])


def test_the_script_runs_as_a_command(tmp_path):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", doc)
    p = subprocess.run([sys.executable, str(REPO / "doc" / "rows.py"), "--report",
                        str(CASE / "run" / "report.json"), "--limits", str(CASE / "limits.toml"),
                        "--doc", str(doc), "--run", "test run"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "rows = 7" in p.stdout


def test_the_datasheet_describes_every_block_of_spice():
    """Each block of spice/ (one .subckt a file) has a row in the datasheet's Blocks table
    with its topology, sizes and figures filled, each figure cell naming its run."""
    text = (REPO / "doc" / "datasheet.md").read_text()
    part = text.split("\n## Blocks\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in part.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] not in ("block", "---"):
            rows[cells[0].split(" (parent)")[0]] = cells
    blocks = sorted(p.stem for p in (REPO / "spice").glob("*.sp"))
    assert sorted(rows) == blocks
    for name, cells in rows.items():
        assert all(len(c) > 5 for c in cells[1:]), name
    runs = ("(CI", "netlist comment", "measured at", "above", "below")
    for name, cells in rows.items():
        assert any(r in cells[3] for r in runs), name


def test_rows_that_the_configuration_adds_are_named_not_tabled(tmp_path):
    """A row that signoff/rafter.toml adds itself (not locked yet) has values in the run's
    values.csv: the table keeps the locked rows and names the others under its head; a value
    of a row that neither file has is still an error."""
    values = tmp_path / "values.csv"
    values.write_text((CASE / "run" / "spec" / "values.csv").read_text()
                      + "own_row,tt,1.5,mV,schematic\n")
    config = tmp_path / "own.toml"
    config.write_text('[[spec]]\nname = "own_row"\nfigure = "b.own_mv"\nmin = 1\n')
    rc, doc = run_case(tmp_path, "--config", str(config), values=values)
    assert rc == 0
    text = doc.read_text()
    assert "not locked yet" in text and "own_row" in text
    assert all(r["row"] != "own_row" for r in table(text))
    rc, doc = run_case(tmp_path, "--config", str(tmp_path / "none.toml"), values=values)
    assert rc == 1
