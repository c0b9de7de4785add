"""Tests of flow/flow.py's report reading, on short hand-written reports (tests/cases/flow/),
without running the flow: a good run folder gives every figure with a `from:` line; a missing
report, an unparsed figure or an unfinished session fails (FlowError, exit 1, no figure
printed), never a zero or a skip. Also: the flow's RTL list is the logic bench's."""
import os
import re
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
GOOD = CASES / "good"
BASE = Path("orfs") / "logs" / "asap7" / "rafter_core" / "base"
REPORTS = Path("orfs") / "reports" / "asap7" / "rafter_core" / "base"
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tb"))
import flow  # noqa: E402
import logic_bench  # noqa: E402


def _figures_printed(text):
    return [ln for ln in text.splitlines() if " = " in ln and not ln.startswith("from:")]


def test_good_run_folder():
    rows = {name: (value, src) for name, value, src in flow.figures(GOOD)}
    assert rows["setup_slack_ns"][0] == pytest.approx(0.1234)
    assert "sta_slow.log" in rows["setup_slack_ns"][1]
    assert rows["hold_slack_ns"][0] == pytest.approx(0.0045)
    assert "sta_fast.log" in rows["hold_slack_ns"][1]
    assert rows["violations"][0] == 0            # the last DRT-0199 count, not the first (83)
    assert rows["cells"][0] == 18500
    assert rows["core_area_um2"][0] == pytest.approx(4308.22)
    assert rows["flow_power_slow_mw"][0] == pytest.approx(0.457)
    assert rows["flow_power_fast_mw"][0] == pytest.approx(0.725)
    # the power at the bench's activity: tests/test_flow_power.py
    assert rows["logic_power_trained_mw"][0] == pytest.approx(2.813e-2)
    assert "power_mw" not in rows and "energy_pj_bit" not in rows   # the -global figures, gone
    for name, (value, src) in rows.items():
        assert src, name


def test_good_run_folder_prints_every_figure_with_its_source(capsys):
    assert flow.main(["read", str(GOOD)]) == 0
    out = capsys.readouterr().out.splitlines()
    names = [ln.split(" = ")[0] for ln in out if " = " in ln and not ln.startswith("from:")]
    for need in ("setup_slack_ns", "hold_slack_ns", "violations", "cells", "core_area_um2",
                 "logic_power_trained_mw", "logic_energy_trained_pj_bit"):
        assert need in names
    # each figure line is followed by its from: line
    for i, ln in enumerate(out):
        if " = " in ln and not ln.startswith("from:"):
            assert out[i + 1].startswith("from: ")


@pytest.mark.parametrize("missing", [BASE / "5_2_route.log", BASE / "6_report.json",
                                     REPORTS / "6_finish.rpt", Path("sta_fast.log")])
def test_missing_report_fails_with_no_figure(tmp_path, capsys, missing):
    run = tmp_path / "run"
    shutil.copytree(GOOD, run)
    (run / missing).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(run)
    assert flow.main(["read", str(run)]) == 1
    cap = capsys.readouterr()
    assert _figures_printed(cap.out) == []
    assert "FAILED" in cap.err and missing.name in cap.err


@pytest.mark.parametrize("case, target, match", [
    ("sta_unparsed.log", Path("sta_fast.log"), "unparsed figure hold_slack_ps"),
    ("sta_unfinished.log", Path("sta_fast.log"), "did not finish"),
    ("route_unparsed.log", BASE / "5_2_route.log", "unparsed violation count"),
    ("route_no_count.log", BASE / "5_2_route.log", "no DRT-0199"),
    ("finish_unparsed.rpt", REPORTS / "6_finish.rpt", "no Total line"),
    ("metrics_unparsed.json", BASE / "6_report.json", "finish__design__core__area"),
])
def test_unparsed_figure_fails_with_no_figure(tmp_path, capsys, case, target, match):
    run = tmp_path / "run"
    shutil.copytree(GOOD, run)
    shutil.copy(CASES / case, run / target)
    with pytest.raises(flow.FlowError, match=match):
        flow.figures(run)
    assert flow.main(["read", str(run)]) == 1
    assert _figures_printed(capsys.readouterr().out) == []


def test_unclocked_registers_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(GOOD, run)
    p = run / "sta_slow.log"
    p.write_text(p.read_text().replace("unclocked_registers = 0", "unclocked_registers = 3"))
    with pytest.raises(flow.FlowError, match="3 registers have no clock"):
        flow.figures(run)


def test_session_of_another_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(GOOD, run)
    shutil.copy(GOOD / "sta_slow.log", run / "sta_fast.log")
    with pytest.raises(flow.FlowError, match="names corner slow"):
        flow.figures(run)


def test_rtl_list_is_the_logic_bench_list():
    assert [p.name for p in flow.rtl_files()] == logic_bench.RTL_FILES
    assert all(p.is_file() for p in flow.rtl_files())


def test_rtl_list_refuses_a_missing_file(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb" / "logic_bench.py").write_text('RTL_FILES = ["a.sv", "b.sv"]\n')
    (tmp_path / "rtl" / "a.sv").write_text("module a; endmodule\n")
    with pytest.raises(flow.FlowError, match="b.sv"):
        flow.rtl_files(tmp_path)


def test_orfs_make_runs_serially_under_a_parent_make(tmp_path, monkeypatch):
    """`make test` runs signoff under make -j2, whose job server reaches flow.py in MAKEFLAGS;
    ORFS's Makefile stops at once under -j (2_1_floorplan.sdc has no rule), so the commands
    that flow.py runs must not inherit it."""
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:no-such-fifo")
    monkeypatch.setenv("MFLAGS", "-j2")
    monkeypatch.setenv("MAKELEVEL", "1")
    log = tmp_path / "env.log"
    probe = "import os; print([k for k in ('MAKEFLAGS', 'MFLAGS', 'MAKELEVEL') if k in os.environ], 'PATH' in os.environ)"
    flow.run_logged([sys.executable, "-c", probe], tmp_path, log, 60)
    assert log.read_text().splitlines()[-1] == "[] True"


def test_time_out_kills_the_whole_process_group(tmp_path):
    """At the time-out a command's children go too (make's Yosys and OpenROAD would otherwise
    run on): a shell that starts a sleep and waits for it, killed after 1 s."""
    pid_file = tmp_path / "child.pid"
    cmd = ["bash", "-c", f"sleep 60 & echo $! > {pid_file}; wait"]
    with pytest.raises(flow.FlowError, match="timed out after 1 s"):
        flow.run_logged(cmd, tmp_path, tmp_path / "sleep.log", 1)
    child = int(pid_file.read_text())
    for _ in range(50):                      # reaped by init shortly after the kill
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        if Path(f"/proc/{child}/stat").read_text().split()[2] == "Z":
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"the sleep {child} started by the timed-out command is still running")


def test_cores_cap_from_the_environment(monkeypatch):
    """NUM_CORES: the machine's cores up to CORES_CAP, or up to $RAFTER_FLOW_CORES (run
    --cores N sets it); a value that is not a whole number of at least 1 fails."""
    monkeypatch.delenv(flow.CORES_ENV, raising=False)
    assert flow.cores() == max(1, min(flow.CORES_CAP, len(os.sched_getaffinity(0))))
    monkeypatch.setenv(flow.CORES_ENV, "1")
    assert flow.cores() == 1
    monkeypatch.setenv("FLOW_HOME", str(ROOT))           # any folder with a Makefile
    assert "NUM_CORES=1" in flow.make_cmd(Path("run"), "finish")
    for bad in ("0", "-2", "two", "", "1.5"):
        monkeypatch.setenv(flow.CORES_ENV, bad)
        with pytest.raises(flow.FlowError, match=flow.CORES_ENV):
            flow.cores()


def test_cores_follow_the_affinity_not_the_machine(monkeypatch):
    """Under `taskset -c 0,1` (or a cpuset of two) NUM_CORES is 2, whatever os.cpu_count()
    says; $RAFTER_FLOW_CORES still caps it, and the affinity caps $RAFTER_FLOW_CORES."""
    monkeypatch.delenv(flow.CORES_ENV, raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert flow.cores() == 2
    monkeypatch.setenv(flow.CORES_ENV, "1")
    assert flow.cores() == 1
    monkeypatch.setenv(flow.CORES_ENV, "4")
    assert flow.cores() == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(16)))
    monkeypatch.delenv(flow.CORES_ENV, raising=False)
    assert flow.cores() == flow.CORES_CAP


# ---------------------------------------------------------------------------------------------
# the short flow bench (flow.py syn): its session's reading, on tests/cases/flow/syn/
SYN = CASES / "syn"


def test_syn_figures_of_the_floorplan_session():
    rows = {name: (value, src) for name, value, src in flow.syn_figures(SYN)}
    assert rows["setup_slack_ns"][0] == pytest.approx(-0.00844)
    assert "u_deser.pair_q[0]" in rows["setup_slack_ns"][1]
    assert "2_floorplan.odb" in rows["setup_slack_ns"][1]
    assert rows["hold_slack_ns"][0] == pytest.approx(-0.014705)
    assert rows["setup_violations"][0] == 41 and rows["hold_violations"][0] == 13
    assert rows["registers"][0] == 1462 and rows["unclocked_registers"][0] == 0
    assert rows["clocks"][0] == 3
    for name, (value, src) in rows.items():
        assert src, name


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("rafter_sta done\n", ""), "did not finish"),
    (lambda t: t.replace("setup_slack_ps = -8.440", "setup_slack_ps = INF"), "unparsed figure setup_slack_ps"),
    (lambda t: t.replace("rafter_sta clocks = 3\n", ""), "no figure clocks"),
    (lambda t: t.replace("unclocked_registers = 0", "unclocked_registers = 48"), "have no clock"),
    (lambda t: t.replace("corner = slow", "corner = fast"), "names corner fast"),
])
def test_syn_session_faults_fail_with_no_figure(tmp_path, edit, match):
    (tmp_path / "syn_slow.log").write_text(edit((SYN / "syn_slow.log").read_text()))
    with pytest.raises(flow.FlowError, match=match):
        flow.syn_figures(tmp_path)


def test_syn_missing_session_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.syn_figures(tmp_path)


def test_syn_runs_the_floorplan_and_one_slow_session(tmp_path, monkeypatch):
    """flow.py syn: `make floorplan` with the same config.mk as `run` (MAKEFLAGS cleared by
    run_logged), then one `make run` session with the slow corner's libraries alone and
    sta_floorplan.tcl; its figures printed with their from: lines."""
    calls = []

    def fake(cmd, cwd, log, timeout):
        calls.append((cmd, Path(log).name, timeout))
        if cmd[-1] == "run":
            shutil.copy(SYN / "syn_slow.log", tmp_path / "syn_slow.log")

    monkeypatch.setattr(flow, "run_logged", fake)
    monkeypatch.setattr(flow, "signoff_sdc_tcl", lambda: Path("/signoff/sdc.tcl"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    assert flow.main(["syn", "--out", str(tmp_path), "--cores", "2"]) == 0
    assert [c[0][-1] for c in calls] == ["floorplan", "run"]
    assert calls[0][2] == flow.SYN_TIMEOUT
    run = calls[1][0]
    assert "CORNERS=slow" in run and "SLOW_LIB_FILES=$(WC_NLDM_LIB_FILES)" in run
    assert any(a.startswith("RUN_SCRIPT=") and a.endswith("sta_floorplan.tcl") for a in run)
    assert "NUM_CORES=2" in calls[0][0]
    cfg = (tmp_path / "config.mk").read_text()
    assert "export SDC_FILE" in cfg and "export CORNER = WC" in cfg
    assert (tmp_path / "inputs" / "sta_floorplan.tcl").is_file()


def test_the_flow_fault_is_the_sdc_period_in_ns():
    """tests/faults/flow_sdc_period_ns.patch: a deliberate test bug that changes only the SDC's
    first `set clk_period` (the line ABC reads too), from ps to ns."""
    text = (ROOT / "tests" / "faults" / "flow_sdc_period_ns.patch").read_text()
    assert text.startswith("Deliberate test bug")
    minus = [ln for ln in text.splitlines() if ln.startswith("-") and not ln.startswith("---")]
    plus = [ln for ln in text.splitlines() if ln.startswith("+") and not ln.startswith("+++")]
    assert minus == ["-set clk_period 666.7"] and plus == ["+set clk_period 0.6667"]
    assert (ROOT / "flow" / "rafter_core.sdc").read_text().splitlines()[0] == "set clk_period 666.7"


def test_profile_lines_from_the_stage_logs(tmp_path, capsys):
    """The flow's profile: each ORFS stage's CPU and wall from its log's Elapsed time line, the
    router's pin access and iterations from its DRT-0267 lines; a stage log without the line
    is printed as such, never as 0."""
    (tmp_path / "1_2_yosys.log").write_text(
        "...\nElapsed time: 0:30.45[h:]min:sec. CPU time: user 27.88 sys 1.09 (95%). Peak\n")
    (tmp_path / "5_2_route.log").write_text(
        "[INFO DRT-0166] Complete pin access.\n"
        "[INFO DRT-0267] cpu time = 00:05:47, elapsed time = 00:04:12, memory = 1 (MB)\n"
        "[INFO DRT-0199]   Number of violations = 2403.\n"
        "[INFO DRT-0267] cpu time = 00:16:27, elapsed time = 00:09:43, memory = 1 (MB)\n"
        "Elapsed time: 1:30:01.56[h:]min:sec. CPU time: user 3061.16 sys 103.72 (175%).\n")
    (tmp_path / "3_3_place_gp.log").write_text("cut short\n")
    flow.stage_lines(tmp_path)
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "profile: flow stage 1_2_yosys 29.0 CPU s, 30.4 s wall",
        "profile: flow stage 3_3_place_gp: no Elapsed time line in its log",
        "profile: flow stage 5_2_route 3164.9 CPU s, 5401.6 s wall",
        "profile: flow route pin access 347 CPU s, 252 s wall",
        "profile: flow route iteration 0 (2403 violations after it) 987 CPU s, 583 s wall"]


def test_the_deser_hold_multicycle_names_the_pair_to_word_paths_only():
    """flow/rafter_core.sdc: one hold multicycle of one clk_i period (-start), from the 8:16's
    pair_q flops to the D pins of its word flops, and no setup exception; the sessions fail when
    it names other than 48 of each (flow/sta_corner.tcl) and report its paths; the RTL's pair
    is loaded by an enable and checked in simulation (rtl/rafter_deser.sv)."""
    code = [ln.split("#", 1)[0] for ln in (ROOT / "flow" / "rafter_core.sdc").read_text().splitlines()]
    text = " ".join(ln.rstrip().rstrip("\\") for ln in code)
    mcps = re.findall(r"set_multicycle_path[^\n]*?(?=set_|$)", text)
    assert len(mcps) == 1
    mcp = " ".join(mcps[0].split())
    assert mcp.startswith("set_multicycle_path -hold 1 -start ")
    assert "-from [get_cells {u_deser.pair_q*}]" in mcp
    assert "-to [get_pins -quiet {u_deser.word_o*/D u_deser.word_q*/D}]" in mcp
    assert "set_multicycle_path -setup" not in text and "set_false_path -from [get_cells" not in text
    tcl = (ROOT / "flow" / "sta_corner.tcl").read_text()
    assert "[llength $mcp_from] != 48 || [llength $mcp_to] != 48" in tcl
    assert "report_checks -path_delay min -from $mcp_from -to $mcp_to" in tcl
    rtl = (ROOT / "rtl" / "rafter_deser.sv").read_text()
    assert "if (load_q) pair_q <= {code_i, in_q};" in rtl
    assert re.search(r"`ifndef SYNTHESIS.*loads_q != 2'b01.*\$fatal", rtl, re.S)
