"""flow/equiv.py without its tools: the reading of each module's equiv_status report, the
refusal of a report that is missing, has no status line, no point or a short list, the name
map of the synthesised netlist, the cut instances, the figures of a run folder and the missing
Yosys. The cases are tests/cases/equiv/ (its README)."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import equiv  # noqa: E402

CASES = ROOT / "tests" / "cases" / "equiv"


def folder_with(tmp_path, case):
    d = tmp_path / "m"
    d.mkdir()
    shutil.copy(CASES / case, d / equiv.REPORT)
    return d


def test_report_all_proven(tmp_path):
    assert equiv.read_report(folder_with(tmp_path, "status_proven.txt")) == (4, 4, 0, [])


def test_report_unproven_names(tmp_path):
    report = folder_with(tmp_path, "status_unproven.txt")
    points, proven, unproven, names = equiv.read_report(report)
    assert (points, proven, unproven) == (5, 3, 2)
    assert names == ["\\lock_o", "\\errors_o [3]"]


def test_report_undecided_points_are_unproven(tmp_path):
    _, proven, unproven, names = equiv.read_report(folder_with(tmp_path, "status_undecided.txt"))
    assert (proven, unproven) == (62, 3)
    assert names == ["\\lock_o", "\\nerr[0]", "\\clean_q[0]"]


@pytest.mark.parametrize("case, words", [
    ("status_no_line.txt", "no `Found N"),
    ("status_zero.txt", "no point was matched"),
    ("status_short_list.txt", "2 unproven, but 1 listed"),
])
def test_report_refused(tmp_path, case, words):
    with pytest.raises(equiv.EquivError, match=words.replace("(", r"\(")):
        equiv.read_report(folder_with(tmp_path, case))


def test_report_missing(tmp_path):
    (tmp_path / "m").mkdir()
    with pytest.raises(equiv.EquivError, match="no report"):
        equiv.read_report(tmp_path / "m")


def test_name_map():
    text, stats, mods = equiv.name_map((CASES / "netlist.v").read_text())
    assert set(mods) == {"child$rafter_core.u_c", "rafter_core"}
    assert stats["child$rafter_core.u_c"] == {"flops": 5, "q": 1, "qn_added": 1, "qn_named": 2,
                                      "unnamed": 1}
    assert stats["rafter_core"]["flops"] == 0
    # the one net added: cnt_q[1] from its flop's QN, kept, inside the child module
    assert text.count("assign") == 1
    assert "(* keep *) wire \\cnt_q[1] ;\n  assign \\cnt_q[1] = ~_0_;\n" in text
    child_end = text.index("endmodule")
    assert text.index("assign \\cnt_q[1]") < child_end
    # the rest of the netlist is unchanged
    assert text.replace("  (* keep *) wire \\cnt_q[1] ;\n  assign \\cnt_q[1] = ~_0_;\n", "") \
        == (CASES / "netlist.v").read_text()


def test_cuts():
    _, _, mods = equiv.name_map((CASES / "netlist.v").read_text())
    assert equiv.cuts(mods, "rafter_core") == [(equiv.ICG_CELL, "u_icg.u_icg"),
                                               ("child$rafter_core.u_c", "u_c")]
    assert equiv.cuts(mods, "child$rafter_core.u_c") == []


def test_netlist_without_top():
    with pytest.raises(equiv.EquivError, match="no module rafter_core"):
        equiv.parse_netlist("module other(a);\n  input a;\nendmodule\n")


def run_folder(tmp_path, reports):
    """A finished run folder: modules.txt and each module's report (None: no report)."""
    out = tmp_path / "run"
    (out / "proofs").mkdir(parents=True)
    (out / "modules.txt").write_text("".join(f"{m} flops=1\n" for m in reports))
    for m, case in reports.items():
        d = out / "proofs" / equiv.short(m)
        d.mkdir()
        if case:
            shutil.copy(CASES / case, d / equiv.REPORT)
    return out


def test_figures_sum_the_modules(tmp_path):
    out = run_folder(tmp_path, {"rafter_a$rafter_core.u_a": "status_proven.txt",
                                "rafter_core": "status_undecided.txt"})
    rows, names = equiv.figures(out)
    got = {name: value for name, value, _ in rows}
    assert got["unproven_points"] == 3
    assert got["proven_points"] == 66
    assert got["modules"] == 2
    assert got["module_rafter_a_proven"] == 4 and got["module_rafter_a_unproven"] == 0
    assert got["module_rafter_core_unproven"] == 3
    assert names == ["rafter_core: \\lock_o", "rafter_core: \\nerr[0]", "rafter_core: \\clean_q[0]"]


def test_module_without_report_fails_with_no_figure(tmp_path, capsys):
    out = run_folder(tmp_path, {"rafter_a$rafter_core.u_a": "status_proven.txt",
                                "rafter_core": None})
    assert equiv.main(["read", str(out)]) == 1
    cap = capsys.readouterr()
    assert " = " not in cap.out
    assert "no report" in cap.err


def test_crashed_module_fails(tmp_path, capsys):
    out = run_folder(tmp_path, {"rafter_core": "status_no_line.txt"})
    assert equiv.main(["read", str(out)]) == 1
    assert " = " not in capsys.readouterr().out


def test_no_synthesis_read(tmp_path):
    with pytest.raises(equiv.EquivError, match="modules.txt"):
        equiv.figures(tmp_path)


def test_missing_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(equiv.EquivError, match="Yosys is missing"):
        equiv.yosys_exe()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(equiv.EquivError, match="FLOW_HOME"):
        equiv.yosys_exe()


def test_run_without_yosys_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert equiv.main(["run", "--out", str(tmp_path / "run")]) == 1
    assert " = " not in capsys.readouterr().out


def test_jobs_bounded(tmp_path, capsys):
    assert equiv.main(["run", "--out", str(tmp_path), "--jobs", "3"]) == 1
    assert equiv.jobs() <= equiv.JOBS_CAP


def test_proof_script_cuts_and_steps():
    s = equiv.proof_script("rafter_core", ["rafter_core", "x$rafter_core.u_x"], ["a.lib"],
                           [Path("rtl/a.sv")], "-D X", Path("gate_named.v"))
    assert s.count("expose -evert rafter_core/c:*") == 2
    assert "setattr -mod -set keep_hierarchy 1 rafter_core x$rafter_core.u_x" in s
    assert "read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top " \
           "rafter_core -D X rtl/a.sv" in s
    assert s.index("equiv_make gold gate equiv") < s.index("equiv_induct") \
        < s.index(f"tee -o {equiv.REPORT} equiv_status")
    assert os.path.basename(equiv.REPORT) == equiv.REPORT


def test_held_at_reset(tmp_path):
    d = tmp_path / "m"
    d.mkdir()
    shutil.copy(CASES / "held.log", d / "full.log")
    assert equiv.held_at_reset(d) == (["clean_q[1]", "clean_q[2]", "flag_q[0]",
                                        "u_prbs.clean_q[3]"], [])
    (d / "full.log").write_text((CASES / "held.log").read_text().split("28. ")[0])
    with pytest.raises(equiv.EquivError, match="1 OPT_DFF passes"):
        equiv.held_at_reset(d)


def test_reset_constants_before_async2sync():
    s = equiv.proof_script("rafter_core", ["rafter_core"], [], [], "", Path("g.v")).splitlines()
    for i, line in enumerate(s):
        if line == "async2sync":
            assert s[i - 1] == "opt_dff -sat"
    assert s.count("opt_dff -sat") == 2


def test_cuts_listed_and_compared(tmp_path):
    d = tmp_path / "m"
    d.mkdir()
    with pytest.raises(equiv.EquivError, match="did not list its cuts"):
        equiv.read_cuts(d)
    (d / "cuts_gold.txt").write_text("top/u_icg.u_icg\ntop/u_c\n")
    (d / "cuts_gate.txt").write_text("top/u_c\ntop/u_icg.u_icg\n")
    assert equiv.read_cuts(d) == ["u_c", "u_icg.u_icg"]
    (d / "cuts_gate.txt").write_text("top/u_c\n")
    with pytest.raises(equiv.EquivError, match="not the same instances"):
        equiv.read_cuts(d)
    (d / "cuts_gold.txt").write_text("")
    (d / "cuts_gate.txt").write_text("")
    assert equiv.read_cuts(d) == []


def test_listing_names_the_synthesis_and_a_module(tmp_path):
    out = run_folder(tmp_path, {"rafter_core": "status_proven.txt"})
    text = (out / "modules.txt").read_text()
    (out / "modules.txt").write_text(f"# {equiv.synthesis_words(True)}\n" + text)
    rows, _ = equiv.figures(out)
    src = {name: s for name, _, s in rows}
    assert src["modules"].startswith("modules of the flow's synthesis as the flow runs it (flat)")
    (out / "modules.txt").write_text(f"# {equiv.synthesis_words(False)}\n")
    with pytest.raises(equiv.EquivError, match="no module"):
        equiv.figures(out)
