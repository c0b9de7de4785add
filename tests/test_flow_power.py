"""Tests of the logic's power at the bench's own activity, without running the flow
or Verilator: flow/flow.py's reading of the typical session (power in TRAINED and ADAPT, how much
of the netlist took the bench's activity, the table by module) on the hand-written run folder
tests/cases/flow/good, and tb/logic_activity.py's VCD reading and window checks on small inputs
made here. A mapping that annotates nothing, a global or default activity, a cells file that does
not add up or a session of another database fails (FlowError), never a zero."""
import re
import shutil
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "flow" / "good"
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tb"))
import flow  # noqa: E402
import gate_cells  # noqa: E402
import logic_activity  # noqa: E402
import logic_bench  # noqa: E402
import regmap  # noqa: E402


def rows_of(run):
    return {name: (value, src) for name, value, src in flow.figures(run)}


def copy_good(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(GOOD, run)
    return run


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------ flow.py
def test_power_in_both_windows_with_its_source():
    rows = rows_of(GOOD)
    # the cells of sta_typical_cells.txt sum to 3.153e-5 W (ADAPT) and 2.813e-5 W (TRAINED)
    assert rows["logic_power_trained_mw"][0] == pytest.approx(2.813e-2)
    assert rows["logic_power_adapt_mw"][0] == pytest.approx(3.153e-2)
    assert rows["logic_energy_trained_pj_bit"][0] == pytest.approx(2.813e-5 / 12e9 * 1e12)
    assert rows["logic_energy_adapt_pj_bit"][0] == pytest.approx(3.153e-5 / 12e9 * 1e12)
    assert rows["logic_power_trained_registers_only_mw"][0] == pytest.approx(2.813e-2 * 1.08)
    assert rows["activity_trained_check_ratio"][0] == pytest.approx(2.1)
    src = rows["logic_power_trained_mw"][1]
    for part in ("TRAINED with the register bus idle", "rafter_rx_tt.ami", "seed 1",
                 "2048 word clocks from word 7055", "5 of 5 register outputs",
                 "3 nets of RTL names", "3 of 4 input ports by read_vcd",
                 "6_final.odb with 6_final.spef"):
        assert part in src
    assert "ADAPT" in rows["logic_power_adapt_mw"][1]
    assert "word 1605" in rows["logic_power_adapt_mw"][1]
    assert rows["activity_registers_from_bench"][0] == 5
    assert rows["activity_nets_from_bench"][0] == 3


def test_table_by_module():
    """The case's 17 cells: registers by name; the divider, its kit buffer, the tree buffer,
    the reset synchroniser and its inverter, and the tie that feeds them, clock_reset; the NAND
    that reaches u_lms and u_regs is shared and goes to u_lms (more votes: none; the first
    row); the port buffer and the gate into trim_o, top; the tap cell left out."""
    cells, ports = flow.read_cells(GOOD / "sta_typical_cells.txt")
    table, extra = flow.module_table(cells, ports)
    want = {"u_lms": (4, 1, 0, 1), "u_regs": (2, 1, 1, 0), "top": (3, 1, 0, 0),
            "clock_reset": (7, 2, 0, 1)}
    for m in flow.MODULES:
        r = table[m]
        assert (r["cells"], r["flops"], r["flops_enable"], r["ties"]) == want.get(m, (0, 0, 0, 0)), m
    assert table["u_lms"]["trained_w"] == pytest.approx((8 + 0.8 + 0.4 + 0.01) * 1e-6)
    assert table["clock_reset"]["adapt_w"] == pytest.approx((1 + 0.5 + 0.2 + 5 + 6 + 0.3 + 0.02) * 1e-6)
    assert extra["shared_cells"] == 1 and extra["physical_cells"] == 1
    assert extra["unreached_cells"] == 0
    rows = rows_of(GOOD)
    assert rows["module_u_lms_cells"][0] == 4
    assert rows["module_u_regs_flops_enable"][0] == 1
    assert rows["module_clock_reset_trained_mw"][0] == pytest.approx(13.02e-3)
    assert rows["module_shared_cells"][0] == 1
    for m in flow.MODULES:
        for k in ("cells", "flops", "flops_enable", "trained_mw", "adapt_mw"):
            assert f"module_{m}_{k}" in rows


@pytest.mark.parametrize("old, new, match", [
    ("rafter_sta trained_registers_from_bench = 5", "rafter_sta trained_registers_from_bench = 0",
     "0 of 5 registers took the bench's activity"),
    ("rafter_sta adapt_output_pins_global = 0", "rafter_sta adapt_output_pins_global = 12",
     r"global \(12\)"),
    ("rafter_sta trained_output_pins_input = 0", "rafter_sta trained_output_pins_input = 1465",
     r"default input \(1465\)"),
    ("rafter_sta trained_input_ports_from_vcd = 3", "rafter_sta trained_input_ports_from_vcd = 1",
     "1 of 4 input ports"),
    ("rafter_sta trained_cells_power_w = 2.813", "rafter_sta trained_cells_power_w = 2.6",
     "the cells' power sums to"),
    ("rafter_sta trained_power_w = 2.813", "rafter_sta trained_power_w = NaN",
     "unparsed figure trained_power_w"),
    ("rafter_sta adapt_nets_from_bench = 3\n", "", "no figure adapt_nets_from_bench"),
    ("rafter_sta adapt_check_bench_toggles = 1000.0", "rafter_sta adapt_check_bench_toggles = 0",
     "no net of an RTL name with toggles"),
    ("rafter_sta cells_file = sta_typical_cells.txt\n", "", "no cells_file"),
])
def test_session_faults_fail(tmp_path, capsys, old, new, match):
    run = copy_good(tmp_path)
    edit(run / "sta_typical.log", old, new)
    with pytest.raises(flow.FlowError, match=match):
        flow.figures(run)
    assert flow.main(["read", str(run)]) == 1
    out = capsys.readouterr().out
    assert [ln for ln in out.splitlines() if " = " in ln and not ln.startswith("from:")] == []


def test_session_of_an_earlier_stage_fails(tmp_path):
    run = copy_good(tmp_path)
    edit(run / "sta_typical.log", "database = 6_final.odb with 6_final.spef",
         "database = 2_floorplan.odb without SPEF, ideal clocks")
    with pytest.raises(flow.FlowError, match="2_floorplan.odb"):
        flow.figures(run)
    t = flow.read_sta(run / "sta_typical.log")
    assert flow.power_figures(run, t, stage_ok=True)      # a short run, while working


@pytest.mark.parametrize("missing", ["sta_typical_cells.txt", "activity/activity_adapt.txt"])
def test_missing_file_fails(tmp_path, missing):
    run = copy_good(tmp_path)
    (run / missing).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(run)


@pytest.mark.parametrize("old, new, match", [
    ("_00006_ BUFx2_ASAP7_75t_R gate 9e-07 9e-07", "_00006_ BUFx2_ASAP7_75t_R gate 9e-07 nan",
     "power"),
    ("A:input=u_regs.q_n Y:output=reg_rdata_o[0]", "A=u_regs.q_n Y:output=reg_rdata_o[0]",
     "not understood"),
    ("u_clkdiv.div_q$_DFF_PN0_", "u_pll.div_q$_DFF_PN0_", "scopes that no row takes: u_pll"),
])
def test_cells_file_faults_fail(tmp_path, old, new, match):
    run = copy_good(tmp_path)
    edit(run / "sta_typical_cells.txt", old, new)
    with pytest.raises(flow.FlowError, match=match):
        flow.figures(run)


def test_a_cell_left_out_fails(tmp_path):
    run = copy_good(tmp_path)
    p = run / "sta_typical_cells.txt"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if not ln.startswith("clkbuf_0")))
    with pytest.raises(flow.FlowError, match="the rows sum to"):
        flow.figures(run)


def test_session_script_sets_no_global_or_default_activity():
    """In this OpenSTA -global overrides every other setting and every constant."""
    code = [ln.split("#", 1)[0] for ln in (ROOT / "flow" / "sta_corner.tcl").read_text().splitlines()]
    acts = [ln for ln in code if "set_power_activity" in ln]
    assert acts, "the session sets activities"
    assert not [ln for ln in acts if re.search(r"-global\b|-input\b(?!_ports)", ln)]
    assert any("read_vcd -scope rafter_tb/dut" in ln for ln in code)


# ------------------------------------------------------------------------------ VCD
VCD = """\
$timescale 1ps $end
$scope module rafter_tb $end
 $var wire 1 ! clk_i $end
 $scope module dut $end
  $var wire 1 ! clk_i $end
  $var wire 3 # code_i [2:0] $end
  $var wire 1 $ rst_ni $end
  $scope module u_lms $end
   $var wire 2 % s0_q [1:0] $end
   $var wire 3 # word_i [2:0] $end
  $upscope $end
 $upscope $end
 $var wire 1 & tb_only $end
$upscope $end
$enddefinitions $end
#100
$dumpvars
0!
b101 #
1$
b00 %
1&
$end
#110
1!
b100 #
b11 %
#120
0!
b110 #
0&
#130
1!
b01 %
#140
0!
"""


def test_vcd_activity_counts_the_window(tmp_path):
    p = tmp_path / "w.vcd"
    p.write_text(VCD)
    t_min, t_max, tab = logic_activity.vcd_activity(p)
    assert (t_min, t_max) == (100, 140)
    assert "tb_only" not in tab and "clk_i" in tab
    assert tab["clk_i"] == [4, 20]            # the first value is no transition
    assert tab["rst_ni"] == [0, 40]           # high the whole window
    # code_i 101 -> 100 -> 110: bit 0 falls at 110, bit 1 rises at 120, bit 2 stays high
    assert tab["code_i[0]"] == [1, 10]
    assert tab["code_i[1]"] == [1, 20]
    assert tab["code_i[2]"] == [0, 40]
    assert tab["u_lms.word_i[0]"] == tab["code_i[0]"]   # an alias shares the id
    # s0_q 00 -> 11 -> 01
    assert tab["u_lms.s0_q[0]"] == [1, 30]
    assert tab["u_lms.s0_q[1]"] == [2, 20]


def test_activity_table_round_trip(tmp_path):
    p = tmp_path / "w.vcd"
    p.write_text(VCD)
    t_min, t_max, tab = logic_activity.vcd_activity(p)
    out = tmp_path / "activity_trained.txt"
    logic_activity.write_table(out, "trained", {"model": "m.ami", "seed": 1, "first_word": 9,
                                                "words": 2}, t_min, t_max, tab)
    w, a, b, back = logic_activity.read_table(out)
    assert (w, a, b) == ("trained", 100, 140)
    assert back == {k: tuple(v) for k, v in tab.items()}
    assert flow.read_activity_head(out)["first_word"] == "9"


@pytest.mark.parametrize("old, new, match", [
    ("$timescale 1ps $end", "$timescale 1ns $end", "timescale"),
    (" $scope module dut $end", " $scope module core $end", "no variable under rafter_tb.dut"),
    ("#110\n1!\nb100 #\nb11 %\n#120\n0!\nb110 #\n0&\n#130\n1!\nb01 %\n#140\n0!\n", "",
     "no time span"),
    ("  $var wire 3 # code_i [2:0] $end", "  $var wire 3 # code_i [3:0] $end", "3 bits"),
])
def test_vcd_faults_fail(tmp_path, old, new, match):
    p = tmp_path / "w.vcd"
    assert old in VCD
    p.write_text(VCD.replace(old, new))
    with pytest.raises(logic_activity.ActivityError, match=match):
        logic_activity.vcd_activity(p)


# ------------------------------------------------------------------------------ windows
def fake_bench(tmp_path, lines, vcd=True, rc=0):
    """A stand-in for the Verilator binary: prints lines and writes the +vcd= file."""
    exe = tmp_path / "fake_tb"
    exe.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import sys
        args = dict(a[1:].split("=", 1) for a in sys.argv[1:])
        if {vcd!r}:
            open(args["vcd"], "w").write({VCD!r})
        print({lines!r})
        sys.exit({rc})
        """))
    exe.chmod(0o755)
    return exe


GOOD_TRAINED = ("vcd_window = trained\nvcd_first_word = 7055\nvcd_words = 2048\nvcd_from_ps = 100\n"
                "vcd_to_ps = 140\nvcd_states_read = 0\nvcd_bus_changes = 0\nvcd_trained_port = 1\n"
                "vcd_fail_port = 0\nvcd_end = trained")


GOOD_ADAPT = ("vcd_states_read = 4\nvcd_bus_changes = 0\nvcd_trained_port = 0")


def as_window(lines, window):
    if window == "trained":
        return lines
    lines = lines.replace("vcd_window = trained", f"vcd_window = {window}")
    return lines.replace("vcd_end = trained", f"vcd_end = {window}")


def test_window_accepted(tmp_path):
    exe = fake_bench(tmp_path, GOOD_TRAINED)
    v = logic_activity.run_window(exe, tmp_path, "trained", "m.ami", "c.txt", 1, 2048, 16)
    assert v["vcd_first_word"] == "7055"
    lines = as_window(GOOD_TRAINED, "adapt").replace(
        "vcd_states_read = 0\nvcd_bus_changes = 0\nvcd_trained_port = 1", GOOD_ADAPT)
    exe = fake_bench(tmp_path, lines)
    logic_activity.run_window(exe, tmp_path, "adapt", "m.ami", "c.txt", 1, 2048, 16)


@pytest.mark.parametrize("window, old, new, vcd, match", [
    ("trained", "vcd_bus_changes = 0", "vcd_bus_changes = 27", True, "27 bus changes"),
    ("trained", "vcd_end = trained", "state = 5", True, "did not end"),
    ("trained", "vcd_words = 2048", "vcd_words = 2047", True, "2047 word clocks"),
    ("trained", "", "", False, "no .*trained.vcd"),
    ("adapt", "vcd_states_read = 0\nvcd_bus_changes = 0\nvcd_trained_port = 1",
     "vcd_states_read = 12\nvcd_bus_changes = 0\nvcd_trained_port = 0", True, "states mask 12"),
])
def test_window_faults_fail(tmp_path, window, old, new, vcd, match):
    lines = as_window(GOOD_TRAINED, window)
    lines = lines.replace(old, new) if old else lines
    exe = fake_bench(tmp_path, lines, vcd=vcd)
    with pytest.raises(logic_activity.ActivityError, match=match):
        logic_activity.run_window(exe, tmp_path, window, "m.ami", "c.txt", 1, 2048, 16)


def test_bench_exit_fails(tmp_path):
    exe = fake_bench(tmp_path, GOOD_TRAINED, rc=1)
    with pytest.raises(logic_activity.ActivityError, match="exited 1"):
        logic_activity.run_window(exe, tmp_path, "trained", "m.ami", "c.txt", 1, 2048, 16)


def test_flow_runs_the_activity_of_the_committed_tt_model():
    for f in flow.ACTIVITY_MODEL:
        assert (ROOT / f).is_file(), f
    assert flow.ACTIVITY_WORDS == logic_activity.WORDS
    with pytest.raises(SystemExit) as e:          # the sub-command is there (help: no build)
        logic_bench.main(["activity", "--help"])
    assert e.value.code == 0


# ------------------------------------------------------------------------------ gate level
def test_gate_level_power_with_its_source():
    rows = rows_of(GOOD)
    # sta_typical_gate_cells.txt: the same cells at 0.8 (ADAPT) and 0.75 (TRAINED) of the power
    assert rows["logic_power_trained_gate_mw"][0] == pytest.approx(2.10975e-2)
    assert rows["logic_power_adapt_gate_mw"][0] == pytest.approx(2.5224e-2)
    assert rows["logic_energy_trained_gate_pj_bit"][0] == pytest.approx(2.10975e-5 / 12e9 * 1e12)
    src = rows["logic_power_trained_gate_mw"][1]
    for part in ("gate-level 6_final.v, zero delay", "no glitch", "6 output pins by read_vcd",
                 "0 propagated", "word 7055"):
        assert part in src
    assert rows["activity_gate_pins_from_vcd"][0] == 6
    assert rows["module_u_lms_trained_gate_mw"][0] == pytest.approx((8 + 0.8 + 0.4 + 0.01) * 0.75e-3)
    for m in flow.MODULES:
        assert f"module_{m}_adapt_gate_mw" in rows


@pytest.mark.parametrize("path, old, new, match", [
    ("sta_typical_gate.log", "rafter_sta trained_output_pins_propagated = 0",
     "rafter_sta trained_output_pins_propagated = 5", "5 of 16 output pins propagated"),
    ("sta_typical_gate.log", "rafter_sta corner = typical", "rafter_sta corner = slow",
     "names corner slow"),
    ("activity_gate/activity_adapt.txt", "# design = gate-level 6_final.v, zero delay",
     "# design = rtl", "not of a gate-level run"),
    ("sta_typical_gate.log", "rafter_sta adapt_registers_from_bench = 5",
     "rafter_sta adapt_registers_from_bench = 0", "0 of 5 registers"),
])
def test_gate_level_faults_fail(tmp_path, path, old, new, match):
    run = copy_good(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(flow.FlowError, match=match):
        flow.figures(run)


def test_gate_level_session_missing_fails(tmp_path):
    run = copy_good(tmp_path)
    (run / "sta_typical_gate.log").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(run)


LIB = """library (t) {
  cell (AO21x1_T) {
    pin (Y) { direction : output; function : "((A1 * A2) + B)"; }
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (XNOR_T) {
    pin (Y) { direction : output; function : "(A B) + (!A !B)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (TIE_T) { pin (H) { direction : output; function : "1"; } }
  cell (TAP_T) { area : 1; }
  cell (DFF_T) {
    ff (IQN,IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
    pin (QN) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESETN) { direction : input; }
    pin (SETN) { direction : input; }
  }
  cell (LAT_T) {
    latch (IQ,IQN) { enable : "CLK"; data_in : "D"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
  }
}
"""

NETLIST = """module rafter_core (a, b, y);
 input a;
 input b;
 output y;
 wire n1;
 AO21x1_T _1_ (.A1(a), .A2(b), .B(n1), .Y(y));
 XNOR_T \\u_x.y$_X_ (.A(a), .B(b), .Y(n1));
 DFF_T \\u_lms.q[0]$_DFF_PN0_ (.CLK(a), .D(b), .QN(n2), .RESETN(a), .SETN(b));
 TIE_T _2_ (.H(n3));
endmodule
"""


def test_cell_models_from_the_liberty_functions(tmp_path):
    lib, net, out = tmp_path / "t.lib", tmp_path / "n.v", tmp_path / "cells.v"
    lib.write_text(LIB)
    net.write_text(NETLIST)
    assert gate_cells.generate(net, out, [lib]) == ["AO21x1_T", "DFF_T", "TIE_T", "XNOR_T"]
    text = out.read_text()
    assert "assign Y = ( ( A1 & A2 ) | B );" in text
    assert "assign Y = ( A & B ) | ( ~ A & ~ B );" in text      # juxtaposition is AND
    assert "assign H = 1'b1;" in text
    # the flop: clear first (clear_preset_var1 L), both asynchronous pins on their active edge
    assert "always @(posedge CLK or negedge SETN or negedge RESETN)" in text
    assert "if (~ SETN) IQN <= 1'b0;" in text and "else if (~ RESETN) IQN <= 1'b1;" in text
    assert "else IQN <= ~ D;" in text and "assign QN = IQN;" in text


def test_cell_models_refuse_what_they_do_not_know(tmp_path):
    lib, net, out = tmp_path / "t.lib", tmp_path / "n.v", tmp_path / "cells.v"
    lib.write_text(LIB)
    net.write_text(NETLIST.replace("TIE_T _2_", "NOPE_T _2_"))
    with pytest.raises(gate_cells.CellError, match="no Liberty file has: NOPE_T"):
        gate_cells.generate(net, out, [lib])
    net.write_text(NETLIST.replace("TIE_T _2_ (.H(n3))", "LAT_T _2_ (.CLK(a), .D(b), .Q(n3))"))
    with pytest.raises(gate_cells.CellError, match="latch"):
        gate_cells.generate(net, out, [lib])
    assert gate_cells.vexpr("A + !B", {"A", "B"}) == "A | ~ B"
    with pytest.raises(gate_cells.CellError, match="not a pin"):
        gate_cells.vexpr("A + C", {"A", "B"})


def test_register_bits_from_the_gate_level_pins():
    tab = {"u_lms.q[0]$_DFF_PN0_.QN": [10, 300], "u_lms.q[0]$_DFF_PN0_.D": [9, 700],
           "trim_o[0]$_DFF_PN0_.QN": [4, 1000], "trim_o[0]": [4, 0]}
    assert logic_activity.add_register_bits(tab, 1000) == 1
    assert tab["u_lms.q[0]"] == [10, 700]       # the complement of QN
    assert tab["trim_o[0]"] == [4, 0]            # a net of that name is kept


def test_cell_models_of_the_falling_edge_flop_and_the_clock_gate(tmp_path):
    """The kit's falling-edge flop (clocked_on "!CLK", DFFLQx4) on the falling edge, and its
    integrated clock gate (clock_gating_integrated_cell latch_posedge_precontrol, a statetable)
    as the latch open while CLK is low and the AND; a clock gate with other pins fails."""
    lib = tmp_path / "t.lib"
    lib.write_text("""library (t) {
  cell (DFFL_T) {
    ff (IQ,IQN) { clocked_on : "!CLK"; next_state : "D"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
  }
  cell (ICG_T) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") { table : "L L L : - : L, L H - : - : H"; }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
    pin (GCLK) { direction : output; state_function : "CLK & IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (ENA) { direction : input; clock_gate_enable_pin : true; }
    pin (SE) { direction : input; clock_gate_test_pin : true; }
  }
  cell (ICGX_T) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pin (GCLK) { direction : output; state_function : "CLK & IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (EN) { direction : input; }
  }
}
""")
    net, out = tmp_path / "n.v", tmp_path / "cells.v"
    net.write_text("module m (a, b, y, z);\n input a;\n input b;\n output y;\n output z;\n"
                   " DFFL_T f (.CLK(a), .D(b), .Q(y));\n"
                   " ICG_T g (.CLK(a), .ENA(b), .SE(1'b0), .GCLK(z));\nendmodule\n")
    assert gate_cells.generate(net, out, [lib]) == ["DFFL_T", "ICG_T"]
    text = out.read_text()
    assert "always @(negedge CLK)" in text and "IQ <= D;" in text
    assert "if (!CLK) IQ <= ENA | SE;" in text and "assign GCLK = CLK & IQ;" in text
    net.write_text("module m (a, b, z);\n input a;\n input b;\n output z;\n"
                   " ICGX_T g (.CLK(a), .EN(b), .GCLK(z));\nendmodule\n")
    with pytest.raises(gate_cells.CellError, match="not CLK ENA SE GCLK"):
        gate_cells.generate(net, out, [lib])


# ------------------------------------------------------------------------------ checker off
def test_power_with_the_checker_off_and_its_cost():
    """The third window (TRAINED with CTRL.watch_off and chk_off): the case's cells at 0.9 of
    their TRAINED power, so the checker's cost is a tenth of TRAINED."""
    rows = rows_of(GOOD)
    assert rows["logic_power_trained_chk_off_mw"][0] == pytest.approx(0.9 * 2.813e-2)
    assert rows["logic_energy_trained_chk_off_pj_bit"][0] == pytest.approx(0.9 * 2.813e-5 / 12e9 * 1e12)
    assert rows["logic_power_trained_checker_mw"][0] == pytest.approx(0.1 * 2.813e-2)
    assert rows["logic_energy_trained_checker_pj_bit"][0] == pytest.approx(0.1 * 2.813e-5 / 12e9 * 1e12)
    assert "CTRL.chk_off" in rows["logic_power_trained_chk_off_mw"][1]
    assert "logic_power_trained_chk_off_mw" in rows["logic_power_trained_checker_mw"][1]
    assert rows["module_u_lms_trained_chk_off_mw"][0] == pytest.approx((8 + 0.8 + 0.4 + 0.01) * 0.9e-3)
    assert rows["logic_power_trained_chk_off_gate_mw"][0] == pytest.approx(0.9 * 2.10975e-2)
    assert rows["logic_power_trained_checker_gate_mw"][0] == pytest.approx(0.1 * 2.10975e-2)
    assert rows["module_u_lms_trained_chk_off_gate_mw"][0] == pytest.approx(
        (8 + 0.8 + 0.4 + 0.01) * 0.75 * 0.9e-3)
    for m in flow.MODULES:
        assert f"module_{m}_trained_chk_off_mw" in rows and f"module_{m}_trained_chk_off_gate_mw" in rows


def test_cells_columns_follow_the_session_windows():
    """flow.py reads the cells files' power columns in sta_corner.tcl's window order."""
    tcl = (ROOT / "flow" / "sta_corner.tcl").read_text()
    m = re.search(r"foreach win \{([a-z_ ]+)\} \{", tcl)
    assert m and tuple(m.group(1).split()) == flow.CELLS_WINDOWS
    assert set(flow.CELLS_WINDOWS) == set(flow.WINDOWS) == set(logic_activity.WINDOWS)
    head = (GOOD / "sta_typical_cells.txt").read_text().splitlines()[0]
    assert " ".join(f"power_{w}_w" for w in flow.CELLS_WINDOWS) in head


@pytest.mark.parametrize("path, old, new, match", [
    ("sta_typical.log", "rafter_sta trained_chk_off_power_w = ", "rafter_sta trained_chk_off_pw = ",
     "no figure trained_chk_off_power_w"),
    ("sta_typical_cells.txt", "_00006_ BUFx2_ASAP7_75t_R gate 9e-07 9e-07 8.1e-07",
     "_00006_ BUFx2_ASAP7_75t_R gate 9e-07 9e-07", "unparsed power"),   # two columns: refused
    ("sta_typical_gate.log", "rafter_sta trained_chk_off_registers_from_bench = 5",
     "rafter_sta trained_chk_off_registers_from_bench = 0", "0 of 5 registers"),
])
def test_checker_off_window_faults_fail(tmp_path, path, old, new, match):
    run = copy_good(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(flow.FlowError, match=match):
        flow.figures(run)


def test_checker_off_window_missing_fails(tmp_path):
    run = copy_good(tmp_path)
    (run / "activity" / "activity_trained_chk_off.txt").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(run)


def test_checker_off_run_writes_the_documented_fields(tmp_path):
    """The trained_chk_off run: the tb's trained window, with a write of CTRL's watch_off and
    chk_off (their bits from doc/registers.md) before the start."""
    doc = (ROOT / "doc" / "registers.md").read_text()
    f = regmap.fields(doc, "CTRL")
    assert f["watch_off"] == (8, 8) and f["chk_off"] == (9, 9)
    assert logic_activity.chk_off_ctrl() == (0x00, 0x0300)
    exe = tmp_path / "fake_tb"
    args = tmp_path / "args.txt"
    exe.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import sys
        a = dict(x[1:].split("=", 1) for x in sys.argv[1:])
        open({str(args)!r}, "w").write(repr(a))
        open(a["vcd"], "w").write({VCD!r})
        print({GOOD_TRAINED!r})
        """))
    exe.chmod(0o755)
    logic_activity.run_window(exe, tmp_path, "trained_chk_off", "m.ami", "c.txt", 1, 2048, 16)
    got = eval(args.read_text())
    assert got["vcd_window"] == "trained" and got["w0"] == "000300" and got["mode"] == "train"
    assert got["vcd"].endswith("trained_chk_off.vcd")
    logic_activity.run_window(exe, tmp_path, "trained", "m.ami", "c.txt", 1, 2048, 16)
    assert "w0" not in eval(args.read_text())


def test_checker_registers_must_stand_only_with_its_clock_off():
    on = {"u_prbs.bits_q[4]": [30, 5], "u_prbs.lock_q": [1, 9], "u_lms.a_q[0]": [7, 1],
          "u_prbs.bits_q_n[4]": [99, 1]}
    off = {"u_prbs.bits_q[4]": [0, 5], "u_prbs.lock_q": [0, 9], "u_lms.a_q[0]": [7, 1]}
    assert logic_activity.check_checker("trained", on) == 31
    assert logic_activity.check_checker("trained_chk_off", off) == 0
    assert logic_activity.check_checker("adapt", off) == 0
    with pytest.raises(logic_activity.ActivityError, match="toggled 31 times with its clock off"):
        logic_activity.check_checker("trained_chk_off", on)
    with pytest.raises(logic_activity.ActivityError, match="did not toggle"):
        logic_activity.check_checker("trained", off)


def test_vcd_identifiers_beginning_with_a_hash_are_renamed(tmp_path):
    """OpenSTA's read_vcd takes a token beginning with '#' for a time stamp: a vector or real
    value change of a signal whose identifier begins with '#' ("b01 #!") stopped it. The
    bench's VCDs are rewritten so that no identifier begins with '#', and read the same."""
    vcd = VCD.replace(" # code_i", " #! code_i").replace(" # word_i", " #! word_i")
    vcd = vcd.replace("b101 #\n", "b101 #!\n").replace("b100 #\n", "b100 #!\n")
    vcd = vcd.replace("b110 #\n", "b110 #!\n").replace("1$\n", "1$\nr0.5 #!\n", 1)
    p = tmp_path / "w.vcd"
    p.write_text(vcd)
    before = logic_activity.vcd_activity(p)
    assert logic_activity.hash_free_ids(p) == 1
    text = p.read_text()
    assert not re.search(r"^\s*\$var \w+ \d+ #", text, re.M)
    assert not re.search(r"^[bBrR]\S* #", text, re.M)
    assert logic_activity.vcd_activity(p) == before
    assert logic_activity.hash_free_ids(p) == 0            # nothing left to rename


def test_vcd_codes_never_begin_with_a_hash():
    codes = logic_activity._id_codes()
    first = [next(codes) for _ in range(20000)]
    assert len(set(first)) == len(first) and not [c for c in first if c.startswith("#")]
