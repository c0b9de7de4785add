#!/usr/bin/env python3
"""RAFTER logic flow: rtl/rafter_core through the kit's stock OpenROAD-flow-scripts on ASAP7.

  python3 flow/flow.py run [--out DIR] [--cores N]
      the flow from synthesis to the routed and filled layout ($FLOW_HOME's Makefile, platform
      asap7) in DIR (default $SIGNOFF_DIR, as a signoff command bench), with NUM_CORES the
      machine's cores up to 8, or up to N (or $RAFTER_FLOW_CORES), then one OpenROAD
      session on the final database for each library corner, the layout PNG, and the figures as
      `name = value` lines, each with a `from:` line. Exits non-zero, printing no figure, when a
      stage fails, a report is missing or a figure can't be read.
  python3 flow/flow.py read DIR
      the figures of a finished run folder again (no tool is run).
  $PYTHON_EXE flow/flow.py png GDS PNG
      the PNG of a layout (KLayout's Python module), as `run` calls it.

Everything lands in the run folder: config.mk, WORK_HOME (orfs/: results, logs, reports,
objects), the sessions' logs and layout.png. Nothing is written under $FLOW_HOME or the work
tree. The RTL file list is tb/logic_bench.py's RTL_FILES (the logic bench's, package first), read
from that file, so that a file the lead adds or renames reaches the flow with no edit here.

Synthesis at CORNER = WC; every OpenROAD stage repairs the slow and the fast library corner
(CORNERS = slow fast). The SDC is flow/rafter_core.sdc, read again after the clock tree by
flow/post_cts.tcl. The forwarded clock clk_w_o needs two hooks around the tree builder:
flow/pre_cts.tcl (its port buffer would make CTS skip clk_w) and flow/balance_clk_out.tcl (the
port buffer's input from a leaf of clk_w's register tree). Figures:
  setup_slack_ns  worst setup slack, a session with the slow (WC: SS, 0.63 V, 100 C) libraries alone
  hold_slack_ns   worst hold slack, a session with the fast (BC: FF, 0.77 V, 25 C) libraries alone
  violations      router DRC: the last DRT-0199 count of the detailed route's log
  cells, core_area_um2, flow_power_*_mw: the flow's own final reports
  power_mw, energy_pj_bit: a session with the typical (TC) libraries and the lane's activity
                  (see ACTIVITY below), over 12 Gb/s
One corner a session, as signoff times: with both corners in one session, a divided clock gets
the slow corner's latency up to its divider at the fast corner too (signoff help closing).
"""
import argparse
import ast
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SDC = HERE / "rafter_core.sdc"
POST_CTS = HERE / "post_cts.tcl"
PRE_CTS = HERE / "pre_cts.tcl"
BALANCE = HERE / "balance_clk_out.tcl"
STA_TCL = HERE / "sta_corner.tcl"
DESIGN = "rafter_core"
PLATFORM = "asap7"
BITS_PER_S = 12e9                 # the lane's line rate: 12 GBd NRZ
MAKE_TIMEOUT = 110 * 60           # seconds for the whole flow (the bench's minutes: 120)
STA_TIMEOUT = 900                 # seconds for one session
PNG_MAX_BYTES = 300_000           # doc/layout.png stays small
# Threads of one run (NUM_CORES). The detailed router, about three quarters of the flow's CPU,
# and its pin access scale to them; the CPU does not grow with them: on the same design,
# NUM_CORES = 2 (run build/flow2 of flow.py run --cores 2 on 945526b, a loaded 8-core machine)
# took 5766 CPU s and 74.8 min, NUM_CORES = 8 (the flow bench of CI on 80fc980) 5898 CPU s
# and 32 min, with every figure equal (the router's counts 2455, 192, 0 too). The router alone
# from that run's global route at NUM_CORES = 4 (run build/drt4): pin access 507 CPU s in 314 s
# (464 in 337 at 2), its 0th iteration 1576 CPU s in 667 s (1380 in 1149 at 2), the same 2455
# violations. More threads cost up to 14 % more CPU in the router for about half its wall time,
# and the whole flow at 8 cost 2 % more than at 2; so the cap is the machine's cores up to 8.
CORES_CAP = 8

# Library corners of the measuring sessions: the platform's lists, named here and not taken
# from the flow's own CORNERS, so that the figures are read at the kit's corners whatever
# the flow repaired at.
SESSIONS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# The lane's toggle rate, set in the sessions (sta_corner.tcl): each bit of the eight codes
# changes with probability 1/2 at each ckw edge (PRBS7 data: a code bit is as often equal as not
# to the one a ckw period before), 0.5 transitions a 1.5 GHz period; every other pin, the word
# logic, 0.5 transitions a 750 MHz word clock (a random word each word clock; registers that
# hold still while data flows, as the trims and the register block, are counted as toggling
# too: an upper estimate); the register bus idle and rst_ni held high (0); the clocks toggle
# twice a period.
ACTIVITY = {"code_i": 0.5, "word": 0.5, "reg_bus": 0.0, "rst_ni": 0.0}


class FlowError(RuntimeError):
    """A stage, a report or a figure that failed: the bench exits non-zero with no figure."""


# ------------------------------------------------------------------------------ inputs
def rtl_files(root=ROOT):
    """RTL_FILES of tb/logic_bench.py (the one list), as paths under root/rtl."""
    bench = Path(root) / "tb" / "logic_bench.py"
    if not bench.is_file():
        raise FlowError(f"{bench} missing: it holds RTL_FILES, the RTL file list")
    found = None
    for node in ast.parse(bench.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "RTL_FILES"
                                                for t in node.targets):
            found = ast.literal_eval(node.value)
    if not found or not all(isinstance(f, str) for f in found):
        raise FlowError(f"{bench}: no list RTL_FILES of file names")
    paths = [Path(root) / "rtl" / f for f in found]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise FlowError("RTL_FILES names files that are not there: " + ", ".join(missing))
    return paths


def signoff_sdc_tcl():
    """signoff's sdc.tcl (at_mean_arrival), beside its bin/ folder."""
    exe = shutil.which("signoff")
    if not exe:
        raise FlowError("signoff is not on PATH: the SDC sources its sdc.tcl")
    tcl = Path(os.path.realpath(exe)).parent.parent / "sdc.tcl"
    if not tcl.is_file():
        raise FlowError(f"{tcl} missing (signoff help timing names it)")
    return tcl


CORES_ENV = "RAFTER_FLOW_CORES"   # a cap of NUM_CORES for one run (or run --cores N)


def cores():
    """NUM_CORES: the machine's cores, at most CORES_CAP (CI may have only 2), or at most
    $RAFTER_FLOW_CORES when it is set (a whole number of at least 1)."""
    cap = CORES_CAP
    env = os.environ.get(CORES_ENV)
    if env is not None:
        if not re.fullmatch(r"\s*[1-9]\d*\s*", env):
            raise FlowError(f"${CORES_ENV} = {env!r}: not a whole number of at least 1")
        cap = int(env)
    return max(1, min(cap, os.cpu_count() or 1))


def write_config(out, root=ROOT):
    """The flow's config.mk in the run folder, beside copies of the SDC and the Tcl hooks that
    the run reads (so that an edit of flow/ during a run does not reach half of it)."""
    copies = Path(out) / "inputs"
    copies.mkdir(exist_ok=True)
    for f in (SDC, PRE_CTS, POST_CTS, BALANCE, STA_TCL):
        shutil.copy(f, copies / f.name)
    sdc, pre_cts, post_cts = copies / SDC.name, copies / PRE_CTS.name, copies / POST_CTS.name
    files = " \\\n    ".join(str(p) for p in rtl_files(root))
    text = f"""# written by flow/flow.py for this run; the flow's variables (flow-asap7 notes)
export PLATFORM = {PLATFORM}
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export VERILOG_FILES = \\
    {files}
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D RAFTER_KIT_CLKBUF
export SDC_FILE = {sdc}
# The platform's DONT_USE list without ICG*: the logic's clock gates are the kit's ICGx1
# (rtl/rafter_icg.sv, instantiated), which the resizer and the tree builder must be free to
# time, size and place like any cell. The platform's config.mk assigns the list with `=`
# after this file is read, so the list is set with `override` (an override variable ignores
# the later plain assignments and appends); the rest of the list is the platform's as it is.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF*
# synthesis (Yosys, ABC) reads LIB_FILES, the WC list; every OpenROAD stage both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
# setup repair's TNS pass over the worst 10 % of the violating endpoints: with the stock 100 %,
# the repair after the tree had made 180 passes in 4 minutes over 548 violating endpoints of an
# RTL that missed by 1.3 ns, far from its end; the worst path is repaired first either way
export TNS_END_PERCENT = 10
# no last-gasp pass after the setup repair: on that RTL it ran 500 more passes in 8 minutes and
# left the worst slack where it was (-1242.5 ps)
export SKIP_LAST_GASP = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# the forwarded clock's port buffer, which would stop the tree builder on clk_w (pre_cts.tcl)
export PRE_CTS_TCL = {pre_cts}
# timing repair after the tree in POST_CTS_TCL, with the SDC read again (port budgets follow
# the tree); SDC_FILE is erased after synthesis, so it is passed again as RAFTER_SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {post_cts}
export RAFTER_SDC = {sdc}
export RAFTER_SIGNOFF_TCL = {signoff_sdc_tcl()}
"""
    cfg = Path(out) / "config.mk"
    cfg.write_text(text)
    return cfg


# ------------------------------------------------------------------------------ running
def make_cmd(out, target, extra=()):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("$FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    return ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={Path(out) / 'config.mk'}",
            f"WORK_HOME={Path(out) / 'orfs'}", f"NUM_CORES={cores()}", *extra, target]


# A make above this script (`make test` runs pytest and signoff under -j2) hands its job server
# down in MAKEFLAGS. ORFS's Makefile is written for a serial make: under -j its rule for
# 2_floorplan.sdc asks for 2_1_floorplan.sdc, which only the floorplan step writes and no rule
# names, before that step has run, and make stops at once ("No rule to make target"). The
# flow's parallel work is NUM_CORES threads inside each tool, so its make runs serially.
PARENT_MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKE_TERMOUT", "MAKE_TERMERR")


def flow_env():
    """This process's environment without what a parent make passed down."""
    return {k: v for k, v in os.environ.items() if k not in PARENT_MAKE_VARS}


def run_logged(cmd, cwd, log, timeout):
    """cmd in a process group of its own, its output to log. At the time-out the whole group is
    killed: make's children (Yosys, OpenROAD and their threads) would outlive make alone."""
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                                env=flow_env(), start_new_session=True)
        try:
            proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise FlowError(f"{cmd[-1]}: timed out after {timeout} s (log {log})")
    r = proc
    if r.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-25:])
        raise FlowError(f"`{' '.join(cmd[-2:])}` failed (exit {r.returncode}), log {log}:\n{tail}")


def dirs(out):
    base = Path(out) / "orfs"
    sub = Path(PLATFORM) / DESIGN / "base"
    return {k: base / k / sub for k in ("results", "logs", "reports")}


def run_flow(out, root=ROOT):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # every run from scratch: ORFS's make would take an older run's results as up to date
    for old in ["orfs", "inputs", "layout.png"] + [f"sta_{c}.log" for c in SESSIONS]:
        p = out / old
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    write_config(out, root)
    print(f"# flow: {DESIGN} on {PLATFORM}, NUM_CORES={cores()}, run folder {out}", flush=True)
    t0 = time.monotonic()
    c0 = os.times()
    run_logged(make_cmd(out, "finish"), out, out / "flow.log", MAKE_TIMEOUT)
    t_flow = time.monotonic() - t0
    for corner, libs in SESSIONS.items():
        run_logged(make_cmd(out, "run", [f"CORNERS={corner}", f"{corner.upper()}_LIB_FILES=$({libs})",
                                         f"RUN_SCRIPT={out / 'inputs' / STA_TCL.name}", f"RUN_LOG_NAME_STEM=rafter_sta_{corner}",
                                         f"RAFTER_ACTIVITY_CODES={ACTIVITY['code_i']}",
                                         f"RAFTER_ACTIVITY_WORD={ACTIVITY['word']}"]),
                   out, out / f"sta_{corner}.log", STA_TIMEOUT)
    d = dirs(out)
    gds = d["results"] / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} missing after the flow")
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise FlowError("$PYTHON_EXE (the Python with KLayout's module) is not set")
    run_logged([py, str(Path(__file__).resolve()), "png", str(gds), str(out / "layout.png")],
               out, out / "png.log", 300)
    if not (out / "layout.png").is_file():
        raise FlowError(f"{out / 'layout.png'} missing after KLayout")
    c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    return {"wall_s": time.monotonic() - t0, "flow_wall_s": t_flow, "cpu_s": cpu}


# ------------------------------------------------------------------------------ reading
def _text(path):
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"report {p} missing")
    return p.read_text(errors="replace")


NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read_route_drc(path):
    """Router DRC violations: the last `[INFO DRT-0199]   Number of violations = N.`"""
    hits = re.findall(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$",
                      _text(path), re.M)
    if not hits:
        raise FlowError(f"{path}: no DRT-0199 violation count (did the detailed route run?)")
    if not re.fullmatch(r"\d+", hits[-1]):
        raise FlowError(f"{path}: unparsed violation count {hits[-1]!r}")
    return int(hits[-1])


# the names that sta_corner.tcl prints as `rafter_sta NAME = VALUE`, and those that must be numbers
STA_NUMBERS = ("setup_slack_ps", "hold_slack_ps", "power_w", "power_internal_w",
               "power_switching_w", "power_leakage_w", "registers", "unclocked_registers",
               "setup_violations", "hold_violations", "activity_clk_i_registers",
               "activity_clk_w_registers")
STA_WORDS = ("corner", "libraries", "setup_from", "setup_to", "hold_from", "hold_to")


def read_sta(path):
    """One session's figures (sta_corner.tcl's `rafter_sta NAME = VALUE` lines, ending with
    `rafter_sta done`)."""
    text = _text(path)
    found = dict(re.findall(r"^rafter_sta (\w+) = (.*?)\s*$", text, re.M))
    if not re.search(r"^rafter_sta done\s*$", text, re.M):
        raise FlowError(f"{path}: the session did not finish (no `rafter_sta done`)")
    fig = {}
    for k in STA_NUMBERS:
        if k not in found:
            raise FlowError(f"{path}: no figure {k}")
        if not re.fullmatch(NUM, found[k]):
            raise FlowError(f"{path}: unparsed figure {k} = {found[k]!r}")
        fig[k] = float(found[k])
    for k in STA_WORDS:
        if not found.get(k):
            raise FlowError(f"{path}: no {k}")
        fig[k] = found[k]
    return fig


def read_finish_report(path):
    """The flow's power per corner from its final report (6_finish.rpt, report_power after
    `Corner: NAME`): {corner: total W}."""
    text = _text(path)
    sec = text.split("finish report_power", 1)
    if len(sec) < 2:
        raise FlowError(f"{path}: no report_power section")
    power = {}
    for corner, body in re.findall(r"^Corner: (\w+)\s*$(.*?)(?=^Corner: |\Z)", sec[1], re.M | re.S):
        m = re.search(r"^Total\s+" + r"\s+".join([NUM] * 4), body, re.M)
        if not m:
            raise FlowError(f"{path}: no Total line of report_power at corner {corner}")
        power[corner] = float(m.group(4))
    if set(power) != {"slow", "fast"}:
        raise FlowError(f"{path}: report_power corners {sorted(power)}, not slow and fast")
    return power


def read_metrics(path):
    """The flow's cell count and areas from its final metrics (6_report.json)."""
    text = _text(path)
    try:
        data = json.loads(text)
    except ValueError as e:
        raise FlowError(f"{path}: not JSON ({e})")
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "utilization": "finish__design__instance__utilization"}
    fig = {}
    for name, key in keys.items():
        v = data.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v:
            raise FlowError(f"{path}: no number {key} (found {v!r})")
        fig[name] = v
    if fig["cells"] <= 0 or fig["core_area_um2"] <= 0:
        raise FlowError(f"{path}: {fig['cells']} cells on {fig['core_area_um2']} um^2")
    fig["cells"] = int(fig["cells"])
    return fig


def figures(out):
    """Every figure of a finished run folder, with where it came from."""
    out = Path(out)
    d = dirs(out)
    sta = {c: read_sta(out / f"sta_{c}.log") for c in SESSIONS}
    for c, f in sta.items():
        if f["corner"] != c:
            raise FlowError(f"sta_{c}.log: the session names corner {f['corner']}")
        if f["unclocked_registers"] != 0:
            raise FlowError(f"sta_{c}.log: {f['unclocked_registers']:.0f} registers have no "
                            f"clock, so their paths are not timed")
    drc = read_route_drc(d["logs"] / "5_2_route.log")
    area = read_metrics(d["logs"] / "6_report.json")
    fpow = read_finish_report(d["reports"] / "6_finish.rpt")
    s, f, t = sta["slow"], sta["fast"], sta["typical"]
    rows = [
        ("setup_slack_ns", s["setup_slack_ps"] / 1000.0,
         f"sta_slow.log: worst setup path (find_timing_paths -path_delay max) of 6_final.odb "
         f"with 6_final.spef and flow/rafter_core.sdc, slow libraries ({s['libraries']}) "
         f"alone: {s['setup_from']} -> {s['setup_to']}"),
        ("hold_slack_ns", f["hold_slack_ps"] / 1000.0,
         f"sta_fast.log: worst hold path (-path_delay min), fast libraries ({f['libraries']}) "
         f"alone: {f['hold_from']} -> {f['hold_to']}"),
        ("setup_slack_fast_ns", f["setup_slack_ps"] / 1000.0, "sta_fast.log: worst setup path"),
        ("hold_slack_slow_ns", s["hold_slack_ps"] / 1000.0, "sta_slow.log: worst hold path"),
        ("setup_violations", s["setup_violations"] + f["setup_violations"],
         "sta_slow.log and sta_fast.log: endpoints with negative setup slack, summed"),
        ("hold_violations", s["hold_violations"] + f["hold_violations"],
         "sta_slow.log and sta_fast.log: endpoints with negative hold slack, summed"),
        ("registers", int(s["registers"]), "sta_slow.log: all_registers"),
        ("violations", drc, f"{d['logs'].name}/5_2_route.log: last [INFO DRT-0199] Number of violations"),
        ("cells", area["cells"], "6_report.json: finish__design__instance__count__stdcell"),
        ("cell_area_um2", area["cell_area_um2"], "6_report.json: finish__design__instance__area__stdcell"),
        ("core_area_um2", area["core_area_um2"], "6_report.json: finish__design__core__area"),
        ("utilization_pct", area["utilization"] * 100, "6_report.json: finish__design__instance__utilization"),
        ("flow_power_slow_mw", fpow["slow"] * 1e3,
         "6_finish.rpt: report_power Total at corner slow (the flow's default activity)"),
        ("flow_power_fast_mw", fpow["fast"] * 1e3,
         "6_finish.rpt: report_power Total at corner fast (the flow's default activity)"),
        ("power_mw", t["power_w"] * 1e3,
         f"sta_typical.log: report_power Total, typical libraries ({t['libraries']}), "
         f"code_i {ACTIVITY['code_i']} transitions a clk_i period, every other pin "
         f"{ACTIVITY['word']} a clk_w period, register bus and rst_ni 0 (register outputs as "
         f"OpenSTA took them: {t['activity_clk_i_registers']:.3f} transitions a clk_i period, "
         f"{t['activity_clk_w_registers']:.3f} a clk_w period)"),
        ("energy_pj_bit", t["power_w"] / BITS_PER_S * 1e12, "power_mw over 12 Gb/s"),
    ]
    return rows


def fmt(v):
    return str(v) if isinstance(v, int) else f"{v:.6g}"


def print_figures(rows, cost=None):
    for name, value, src in rows:
        print(f"{name} = {fmt(value)}")
        print(f"from: {src}")
    if cost:
        print(f"wall_s = {cost['wall_s']:.0f}")
        print(f"from: wall time of make finish ({cost['flow_wall_s']:.0f} s), the three "
              f"sessions and the PNG")
        print(f"cpu_s = {cost['cpu_s']:.0f}")
        print("from: user + system time of every child process (os.times), NUM_CORES="
              f"{cores()}")
    sys.stdout.flush()


# ------------------------------------------------------------------------------ PNG
def png(gds, out_png):
    """The routed layout as a PNG, KLayout's default colours on white (run by $PYTHON_EXE)."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("text-visible", "false")
    lv.load_layout(str(gds), True)
    lv.max_hier()
    lv.zoom_fit()
    # small enough for doc/ (under 300 kB): the routed block at 900 pixels took 246 kB
    for px in (900, 700, 500):
        lv.save_image(str(out_png), px, px)
        if not Path(out_png).is_file():
            raise FlowError(f"KLayout wrote no {out_png}")
        if Path(out_png).stat().st_size < PNG_MAX_BYTES:
            return
    raise FlowError(f"{out_png}: {Path(out_png).stat().st_size} bytes at 500 pixels")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    r.add_argument("--root", default=str(ROOT),
                   help="the folder whose rtl/ and tb/logic_bench.py are read (default: this project)")
    r.add_argument("--cores", type=int,
                   help=f"at most this many threads (NUM_CORES); default ${CORES_ENV}, else {CORES_CAP}")
    g = sub.add_parser("read")
    g.add_argument("out")
    p = sub.add_parser("png")
    p.add_argument("gds")
    p.add_argument("png")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            if not a.out:
                raise FlowError("no run folder: give --out DIR, or run under signoff ($SIGNOFF_DIR)")
            if a.cores is not None:
                if a.cores < 1:
                    raise FlowError(f"--cores {a.cores}: at least 1")
                os.environ[CORES_ENV] = str(a.cores)
            cost = run_flow(a.out, Path(a.root).resolve())
            print_figures(figures(a.out), cost)
        elif a.cmd == "read":
            print_figures(figures(a.out))
        else:
            png(a.gds, a.png)
    except FlowError as e:
        print(f"flow: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
