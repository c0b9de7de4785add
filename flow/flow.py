#!/usr/bin/env python3
"""RAFTER logic flow: rtl/rafter_core through the kit's stock OpenROAD-flow-scripts on ASAP7.

  python3 flow/flow.py run [--out DIR] [--cores N]
      the flow from synthesis to the routed and filled layout ($FLOW_HOME's Makefile, platform
      asap7) in DIR (default $SIGNOFF_DIR, as a signoff command bench), with NUM_CORES the
      cores it may use (its CPU affinity) up to 8, or up to N (or $RAFTER_FLOW_CORES), then
      one OpenROAD session on the final database for each library corner, the layout PNG, and the figures as
      `name = value` lines, each with a `from:` line. Exits non-zero, printing no figure, when a
      stage fails, a report is missing or a figure can't be read.
  python3 flow/flow.py read DIR
      the figures of a finished run folder again (no tool is run).
  $PYTHON_EXE flow/flow.py png GDS PNG
      the PNG of a layout (KLayout's Python module), as `run` calls it.

Everything lands in the run folder: config.mk, WORK_HOME (orfs/: results, logs, reports,
objects), the sessions' logs and layout.png. Nothing is written under $FLOW_HOME or the work
tree. The RTL file list is tb/logic_bench.py's RTL_FILES (the logic bench's, package first), read
from that file, so that a file added or renamed there reaches the flow with no edit here.

Synthesis at CORNER = WC; every OpenROAD stage repairs the slow and the fast library corner
(CORNERS = slow fast). The SDC is flow/rafter_core.sdc, read again after the clock tree by
flow/post_cts.tcl. The forwarded clock clk_w_o needs two hooks around the tree builder:
flow/pre_cts.tcl (its port buffer would make CTS skip clk_w) and flow/balance_clk_out.tcl (the
port buffer's input from a leaf of clk_w's register tree). Figures:
  setup_slack_ns  worst setup slack, a session with the slow (WC: SS, 0.63 V, 100 C) libraries alone
  hold_slack_ns   worst hold slack, a session with the fast (BC: FF, 0.77 V, 25 C) libraries alone
  violations      router DRC: the last DRT-0199 count of the detailed route's log
  cells, core_area_um2, flow_power_*_mw: the flow's own final reports
  logic_power_trained_mw, logic_energy_trained_pj_bit (over 12 Gb/s), logic_power_adapt_mw,
  logic_energy_adapt_pj_bit, logic_power_trained_chk_off_mw, logic_energy_trained_chk_off_pj_bit:
                  a session with the typical (TC) libraries at the switching
                  activity of the logic bench itself (tb/logic_bench.py activity: the RTL
                  trained in Verilator on tests/cases/model's tt model, seed 1), in TRAINED with
                  the register bus idle, in ADAPT, and in TRAINED with the PRBS checker's clock
                  off (CTRL.watch_off and chk_off: a receiver in traffic), 2048 word clocks
                  each; the checker's cost in TRAINED, the difference of the two TRAINED
                  windows (logic_power_trained_checker_mw, logic_energy_trained_checker_pj_bit);
                  then by module (module_M_cells, _flops, _trained_mw, _adapt_mw,
                  _trained_chk_off_mw) and how much of the netlist
                  took the bench's activity (activity_*): the RTL's registers and named nets,
                  the gates between them propagated by OpenSTA (an upper estimate: it counts
                  every input transition through a gate)
  logic_power_trained_gate_mw, ..._adapt_gate_mw, ..._trained_chk_off_gate_mw,
  logic_power_trained_checker_gate_mw, logic_energy_*_gate_pj_bit, module_M_*_gate_mw:
                  the same bench run on the flow's own netlist (6_final.v, zero delay), every
                  pin from its VCD (a lower estimate: no glitch)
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
# seconds for make finish: under the flow bench's 110 minutes (signoff/rafter.toml, sized for a
# two-core machine: about 48 CPU minutes of stages at NUM_CORES = 2 with the padding), leaving
# 20 minutes for the activity runs before it and the sessions after it
MAKE_TIMEOUT = 90 * 60
STA_TIMEOUT = 900                 # seconds for one session
PNG_MAX_BYTES = 300_000           # doc/layout.png stays small
# Threads of one run (NUM_CORES). The detailed router, about three quarters of the flow's CPU,
# and its pin access scale to them; the CPU does not grow with them: on the same design,
# NUM_CORES = 2 (measured at 945526b with flow.py run --cores 2, on a loaded 8-core machine)
# took 5766 CPU s and 74.8 min, NUM_CORES = 8 (the flow bench of CI on 80fc980) 5898 CPU s
# and 32 min, with every figure equal (the router's counts 2455, 192, 0 too). The router alone,
# run again from that run's global route at NUM_CORES = 4: pin access 507 CPU s in 314 s
# (464 in 337 at 2), its 0th iteration 1576 CPU s in 667 s (1380 in 1149 at 2), the same 2455
# violations. More threads cost up to 14 % more CPU in the router for about half its wall time,
# and the whole flow at 8 cost 2 % more than at 2; so the cap is the usable cores up to 8.
CORES_CAP = 8

# PADDING: cell padding in sites on each side of every cell, global and detailed placement.
# Without it abutting cells make the router's pin access work on clusters of neighbours, and it
# runs twice (pin_access in the global route stage, again in the detailed route): 319 and 347
# CPU s, 6677 groups (flow/flow.py run --cores 2 at 50970d3); with these values 42 and 43 CPU s,
# 11066 groups (the same with them). The router's iterations cost what they did, from the same
# counts: 0th 2403 violations after it and 987 CPU s without, 2343 and 1055 with; 1st 242 and
# 1057, 244 and 1030. What was tried and left (a307b92 with the values named, run --cores 2):
# a smaller die does not cut the router's CPU, its iterations route the same cells: at
# CORE_UTILIZATION 60, PLACE_DENSITY 0.78, padding 1 and 1, the 0th iteration took 985 CPU s
# from 2916 violations, the router 3173 CPU s in all against 3165 at 40 and 0.60 (the later
# iterations start from more violations: 358, 194, 8); at 65 and 0.85 with MAX_ROUTING_LAYER
# M5, 1004 CPU s from 3197. So the die stays at 40 % and 0.60. The whole flow with the padding
# (50970d3 and these values, run --cores 2, its detailed route to the end at NUM_CORES = 3): the
# stages 2838 CPU s against 4113 (global route 186 against 477, detailed route 2219 against
# 3165: 0 violations after 2343, 244, 84; CTS, placement and finish as before), every row met
# (setup 33.7 ps, hold 10.8 ps against 36.4 and 14.6; setup_slack_fast, hold_slack_slow, power
# by module and at both activities printed as before; the logic power about 2 % higher).
PAD_GLOBAL = 2
PAD_DETAIL = 1

# Library corners of the measuring sessions: the platform's lists, named here and not taken
# from the flow's own CORNERS, so that the figures are read at the kit's corners whatever
# the flow repaired at.
SESSIONS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# The switching activity of the typical session: the logic bench's own (tb/logic_bench.py
# activity, into the run folder's activity/), the RTL trained in Verilator on this model with
# this seed, in its three windows (ADAPT; TRAINED with the bus idle; the same with the PRBS
# checker's clock off) of ACTIVITY_WORDS word clocks.
# Earlier, the session set the lane's toggle rate with set_power_activity -global, which
# in this OpenSTA overrides every other setting and every constant (the bus, the resets and the
# tie cells toggled too): those figures (power_mw, energy_pj_bit) are gone.
ACTIVITY_MODEL = ("tests/cases/model/rafter_rx_tt.ami", "tests/cases/model/channel_tt.txt")
ACTIVITY_SEED = 1
ACTIVITY_WORDS = 2048
ACTIVITY_TIMEOUT = 1800           # seconds: the bench's build with --trace and its two runs
WINDOWS = ("trained", "adapt", "trained_chk_off")
# the windows' order in the cells file's power columns (flow/sta_corner.tcl's window loop)
CELLS_WINDOWS = ("adapt", "trained", "trained_chk_off")
WHAT = {"trained": "TRAINED with the register bus idle", "adapt": "ADAPT (the LMS adapting)",
        "trained_chk_off": "TRAINED with the register bus idle, CTRL.watch_off and CTRL.chk_off "
                           "set (the PRBS checker's clock off)"}
# at least this share of the netlist's registers must take the bench's activity by name (all of
# them did in the CI run of 15aedce: 1373 of 1373); fewer means the names no longer map, and
# the figure fails
MIN_REGISTERS_FROM_BENCH = 0.95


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


def usable_cores():
    """The cores this process may run on: its CPU affinity (taskset, a container's cpuset), not
    os.cpu_count(), which counts the machine's (8 under `taskset -c 0,1` on an 8-core host)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):      # no affinity call on this system
        return os.cpu_count() or 1


def cores():
    """NUM_CORES: the cores this process may use (usable_cores), at most CORES_CAP (CI may have
    only 2), or at most $RAFTER_FLOW_CORES when it is set (a whole number of at least 1)."""
    cap = CORES_CAP
    env = os.environ.get(CORES_ENV)
    if env is not None:
        if not re.fullmatch(r"\s*[1-9]\d*\s*", env):
            raise FlowError(f"${CORES_ENV} = {env!r}: not a whole number of at least 1")
        cap = int(env)
    return max(1, min(cap, usable_cores()))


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
# cell padding for the router's pin access (flow.py's PADDING comment): two sites each side in
# global placement, one in detailed placement (no two cells abut)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = {PAD_GLOBAL}
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = {PAD_DETAIL}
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


CELLS_FILE = "sta_typical_cells.txt"   # the typical session's cells, power and nets


GATE = "typical_gate"                  # the typical session at the gate-level activity
GATE_CELLS_FILE = "sta_typical_gate_cells.txt"


def platform_list(out, var):
    """A variable of the flow's (a list of the platform's files), from `make print-VAR`."""
    log = Path(out) / f"print_{var}.log"
    run_logged(make_cmd(out, f"print-{var}"), out, log, 300)
    m = re.search(rf"^{var}: (.*)$", log.read_text(), re.M)
    files = m.group(1).split() if m else []
    if not files or not all(Path(f).is_file() for f in files):
        raise FlowError(f"make print-{var}: no list of files ({log})")
    return files


def run_activity(out, root=ROOT, netlist=None):
    """tb/logic_bench.py activity into out/activity (log out/activity.log), or with netlist (the
    flow's 6_final.v, its cells modelled from the typical Liberty files) into out/activity_gate."""
    ami, channel = (Path(root) / f for f in ACTIVITY_MODEL)
    name = "activity_gate" if netlist else "activity"
    cmd = [sys.executable, str(Path(root) / "tb" / "logic_bench.py"), "activity",
           "--ami", str(ami), "--channel", str(channel), "--seed", str(ACTIVITY_SEED),
           "--words", str(ACTIVITY_WORDS), "--out", str(Path(out) / name),
           "--model-dir", str(Path(root) / "model" / "ami")]
    if netlist:
        cmd += ["--netlist", str(netlist), "--liberty", *platform_list(out, "TC_NLDM_LIB_FILES")]
    run_logged(cmd, out, Path(out) / f"{name}.log", ACTIVITY_TIMEOUT)
    for w in WINDOWS:
        for f in (f"{w}.vcd", f"activity_{w}.txt"):
            if not (Path(out) / name / f).is_file():
                raise FlowError(f"the logic bench's activity wrote no {name}/{f}")


def run_session(out, corner, stage=None):
    """One measuring session (sta_corner.tcl) at one library corner, its log sta_CORNER.log;
    corner GATE is the typical one at the gate-level activity. stage: an earlier stage's
    database without SPEF (a short run while working; its figures are refused by figures())."""
    lib = "typical" if corner == GATE else corner
    extra = [f"CORNERS={lib}", f"{lib.upper()}_LIB_FILES=$({SESSIONS[lib]})",
             f"RUN_SCRIPT={Path(out) / 'inputs' / STA_TCL.name}",
             f"RUN_LOG_NAME_STEM=rafter_sta_{corner}"]
    if corner == "typical":
        extra += [f"RAFTER_ACTIVITY_DIR={Path(out) / 'activity'}",
                  f"RAFTER_CELLS_FILE={Path(out) / CELLS_FILE}"]
    elif corner == GATE:
        extra += [f"RAFTER_ACTIVITY_DIR={Path(out) / 'activity_gate'}",
                  f"RAFTER_CELLS_FILE={Path(out) / GATE_CELLS_FILE}"]
    if stage:
        extra.append(f"RAFTER_STA_STAGE={stage}")
    run_logged(make_cmd(out, "run", extra), out, Path(out) / f"sta_{corner}.log", STA_TIMEOUT)


class Profile:
    """The flow's profile in the bench's log: each step (the activity runs, make finish, each
    session, the PNG) prints `profile: flow STEP CPU CPU s, WALL s wall` as it ends, its CPU
    the children's user + system time over the step (os.times: the flow runs its steps one after
    the other, so the difference is the step's own), and stage_lines() each ORFS stage's from
    its log's closing `Elapsed time ... CPU time: user U sys S` line (the stages' detail of make
    finish; a stage log without that line is printed as such, never as 0)."""

    def __init__(self):
        self.c = os.times()
        self.t = time.monotonic()

    def step(self, name):
        c, t = os.times(), time.monotonic()
        cpu = (c.children_user - self.c.children_user) + (c.children_system
                                                           - self.c.children_system)
        print(f"profile: flow {name} {cpu:.1f} CPU s, {t - self.t:.1f} s wall", flush=True)
        self.c, self.t = c, t


STAGE_TIME = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: "
                        r"user ([\d.]+) sys ([\d.]+)")


def stage_lines(logs):
    """`profile: flow stage NAME ...` for each ORFS stage log of make finish (the stage logs
    under logs/, in their order), from its `Elapsed time` line."""
    for log in sorted(Path(logs).glob("[0-9]_*.log")):
        m = None
        for m in STAGE_TIME.finditer(log.read_text(errors="replace")):
            pass
        if m is None:
            print(f"profile: flow stage {log.stem}: no Elapsed time line in its log", flush=True)
            continue
        h, mi, sec, user, system = m.groups()
        wall = 3600 * int(h or 0) + 60 * int(mi) + float(sec)
        print(f"profile: flow stage {log.stem} {float(user) + float(system):.1f} CPU s, "
              f"{wall:.1f} s wall", flush=True)
    route = Path(logs) / "5_2_route.log"
    if route.is_file():
        route_lines(route.read_text(errors="replace"))


DRT_TIME = re.compile(r"DRT-0267\] cpu time = (\d+):(\d+):(\d+), elapsed time = (\d+):(\d+):(\d+)")


def route_lines(text):
    """The detailed router's detail: its pin access and each iteration, `profile: flow route
    ...`, from the router's own `cpu time = ..., elapsed time = ...` lines (DRT-0267) after
    `Complete pin access` and after each iteration's `Number of violations = N`."""
    what, it = None, 0
    for line in text.splitlines():
        if "Complete pin access" in line:
            what = "pin access"
        elif "Number of violations" in line:
            n = re.search(r"Number of violations = (\d+)", line)
            what = f"iteration {it} ({n.group(1) if n else '?'} violations after it)"
            it += 1
        m = DRT_TIME.search(line)
        if m and what:
            c = [int(x) for x in m.groups()]
            print(f"profile: flow route {what} {3600 * c[0] + 60 * c[1] + c[2]} CPU s, "
                  f"{3600 * c[3] + 60 * c[4] + c[5]} s wall", flush=True)
            what = None


def run_flow(out, root=ROOT):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # every run from scratch: ORFS's make would take an older run's results as up to date
    for old in (["orfs", "inputs", "activity", "activity_gate", "layout.png", CELLS_FILE,
                 GATE_CELLS_FILE] + [f"sta_{c}.log" for c in list(SESSIONS) + [GATE]]):
        p = out / old
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    write_config(out, root)
    print(f"# flow: {DESIGN} on {PLATFORM}, NUM_CORES={cores()}, run folder {out}", flush=True)
    t0 = time.monotonic()
    c0 = os.times()
    prof = Profile()
    # the bench's activity first (a minute): a bench that can't give it fails the run before
    # the flow's hour
    run_activity(out, root)
    prof.step("activity (the logic bench's, RTL)")
    t_make = time.monotonic()
    run_logged(make_cmd(out, "finish"), out, out / "flow.log", MAKE_TIMEOUT)
    t_flow = time.monotonic() - t_make
    prof.step("make finish (the ORFS stages)")
    d = dirs(out)
    stage_lines(d["logs"])
    # the gate-level activity: the bench on the flow's own netlist (zero delay)
    run_activity(out, root, netlist=d["results"] / "6_final.v")
    prof.step("activity (gate level, 6_final.v)")
    for corner in list(SESSIONS) + [GATE]:
        run_session(out, corner)
        prof.step(f"session {corner}")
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
    prof.step("layout png")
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
STA_NUMBERS = ("setup_slack_ps", "hold_slack_ps", "registers", "unclocked_registers",
               "setup_violations", "hold_violations")
STA_WORDS = ("corner", "libraries", "database", "setup_from", "setup_to", "hold_from", "hold_to")
# the typical session's, for each window (WINDOW_NAME)
POWER_NUMBERS = ("window_ps", "input_ports", "input_ports_from_vcd", "registers",
                 "registers_from_bench", "registers_unmatched", "tie_cells_constant",
                 "check_nets", "check_bench_toggles", "check_propagated_toggles",
                 "power_registers_only_w", "nets_from_bench", "output_pins_user",
                 "output_pins_vcd", "output_pins_propagated", "output_pins_constant",
                 "output_pins_clock", "output_pins_global", "output_pins_input",
                 "output_pins_unknown", "output_pins_all", "power_internal_w",
                 "power_switching_w", "power_leakage_w", "power_sequential_w",
                 "power_combinational_w", "power_clock_w", "power_w", "cells_power_w")
FINAL_DATABASE = "6_final.odb with 6_final.spef"


def read_sta(path):
    """One session's figures (sta_corner.tcl's `rafter_sta NAME = VALUE` lines, ending with
    `rafter_sta done`); the typical session's power figures too, as fig[WINDOW][NAME]."""
    text = _text(path)
    found = dict(re.findall(r"^rafter_sta (\w+) = (.*?)\s*$", text, re.M))
    if not re.search(r"^rafter_sta done\s*$", text, re.M):
        raise FlowError(f"{path}: the session did not finish (no `rafter_sta done`)")

    def number(k):
        if k not in found:
            raise FlowError(f"{path}: no figure {k}")
        if not re.fullmatch(NUM, found[k]):
            raise FlowError(f"{path}: unparsed figure {k} = {found[k]!r}")
        return float(found[k])

    fig = {k: number(k) for k in STA_NUMBERS}
    for k in STA_WORDS:
        if not found.get(k):
            raise FlowError(f"{path}: no {k}")
        fig[k] = found[k]
    if fig["corner"] == "typical":
        for w in WINDOWS:
            fig[w] = {k: number(f"{w}_{k}") for k in POWER_NUMBERS}
        if not found.get("cells_file"):
            raise FlowError(f"{path}: no cells_file")
        fig["cells_file"] = found["cells_file"]
    return fig


# the gate-level session: at most this share of the output pins may be left to propagation (the
# VCD of the netlist itself names every pin; in the CI run of 15aedce none was: 0 of 11816)
MAX_PROPAGATED_GATE = 0.05


def check_activity(path, w, f, gate=False):
    """The typical session's activity, window w: a mapping that annotates nothing, a global or
    default activity anywhere, or a power that does not add up fails (never a zero). gate: the
    session at the gate-level activity, whose pins come from the VCD (no named-net check)."""
    where = f"{path}, window {w}"
    if f["registers"] <= 0 or f["registers_from_bench"] < MIN_REGISTERS_FROM_BENCH * f["registers"]:
        raise FlowError(f"{where}: {f['registers_from_bench']:.0f} of {f['registers']:.0f} "
                        f"registers took the bench's activity by name (at least "
                        f"{MIN_REGISTERS_FROM_BENCH:.0%}): the netlist's names no longer map "
                        f"onto the RTL's")
    if f["input_ports_from_vcd"] < f["input_ports"] - 1:
        raise FlowError(f"{where}: {f['input_ports_from_vcd']:.0f} of {f['input_ports']:.0f} "
                        f"input ports (clk_i aside) from the VCD")
    if f["output_pins_global"] or f["output_pins_input"] or f["output_pins_unknown"]:
        raise FlowError(f"{where}: output pins with a global ({f['output_pins_global']:.0f}), "
                        f"default input ({f['output_pins_input']:.0f}) or unknown "
                        f"({f['output_pins_unknown']:.0f}) activity")
    if f["window_ps"] <= 0 or not f["power_w"] > 0:
        raise FlowError(f"{where}: window {f['window_ps']} ps, power {f['power_w']} W")
    if gate:
        if f["output_pins_propagated"] > MAX_PROPAGATED_GATE * f["output_pins_all"]:
            raise FlowError(f"{where}: {f['output_pins_propagated']:.0f} of "
                            f"{f['output_pins_all']:.0f} output pins propagated, not from the "
                            f"gate-level VCD (at most {MAX_PROPAGATED_GATE:.0%})")
    elif f["check_nets"] <= 0 or f["check_bench_toggles"] <= 0:
        raise FlowError(f"{where}: no net of an RTL name with toggles to check the propagation "
                        f"on ({f['check_nets']:.0f} nets)")
    if abs(f["cells_power_w"] - f["power_w"]) > 1e-3 * f["power_w"]:
        raise FlowError(f"{where}: the cells' power sums to {f['cells_power_w']} W, the "
                        f"design's is {f['power_w']} W")


def read_activity_head(path):
    """The header of the bench's activity file (tb/logic_activity.py): its `# key = value`
    lines and from_ps, to_ps."""
    head = dict(re.findall(r"^# (\w+) = (.*?)\s*$", _text(path), re.M))
    for k in ("model", "seed", "first_word", "words"):
        if k not in head:
            raise FlowError(f"{path}: no `# {k} = ` line")
    return head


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


# ------------------------------------------------------------------------------ by module
# The rows of the table by module: rafter_core's instances, the top's own logic, and the clock
# and reset cells. The flow's netlist is flattened: a register keeps its RTL name
# (u_lms.inc_q[5]$_DFF_PN0_), a gate that synthesis made does not (_09754_), and nor does a
# buffer of a later stage. So a gate is put where its output goes (module_table).
MODULES = ("u_lms", "u_regs", "u_cal", "u_dfe", "u_place", "u_seq", "u_deser", "u_prbs", "top",
           "clock_reset")
# the instances whose registers and cells are the clock and reset cells: the divider (with its
# kit clock buffer u_clkdiv.u_clkbuf.u_buf) and the reset synchronisers
CLOCK_RESET = ("u_clkdiv", "u_rst_fast", "u_rst_w", "u_rst_fall")
CLOCK_RESET_PORTS = ("clk_i", "rst_ni")
# the divider's phase output is data (rafter_deser's phase): its gates are not clock cells
CLOCK_RESET_DATA = ("u_clkdiv.phase_o",)
PHYSICAL = re.compile(r"^(TAPCELL|FILLER|DECAP)")


def read_cells(path):
    """sta_corner.tcl's cells file: ({name: (lib_cell, kind, {window: power_w},
    [(pin, direction, is_clock, net)])}, {port: direction}); the powers in the columns of
    CELLS_WINDOWS."""
    cells, ports = {}, {}
    for n, ln in enumerate(_text(path).splitlines(), 1):
        if ln.startswith("#") or not ln.strip():
            continue
        f = ln.split()
        if f[0] == "port" and len(f) == 3:
            ports[f[1]] = f[2]
            continue
        nw = len(CELLS_WINDOWS)
        if len(f) < 3 + nw or f[2] not in ("reg", "gate"):
            raise FlowError(f"{path}:{n}: not a cell line")
        try:
            power = {w: float(v) for w, v in zip(CELLS_WINDOWS, f[3:3 + nw])}
        except ValueError:
            raise FlowError(f"{path}:{n}: unparsed power {' '.join(f[3:3 + nw])!r}")
        if not all(v >= 0 for v in power.values()):
            raise FlowError(f"{path}:{n}: power {' '.join(f[3:3 + nw])}")
        pins = []
        for p in f[3 + nw:]:
            m = re.fullmatch(r"([^:=]+):(input|output|inout|bidirect|internal)(:clock)?=(.+)", p)
            if not m:
                raise FlowError(f"{path}:{n}: pin {p!r} not understood")
            pins.append((m.group(1), m.group(2), bool(m.group(3)), m.group(4)))
        if f[0] in cells:
            raise FlowError(f"{path}:{n}: cell {f[0]} twice")
        cells[f[0]] = (f[1], f[2], power, pins)
    if not cells:
        raise FlowError(f"{path}: no cell")
    if not ports:
        raise FlowError(f"{path}: no port line")
    return cells, ports


def _scope(name):
    return name.split(".", 1)[0] if "." in name else ""


def _outs(cell):
    return [net for _, d, _, net in cell[3] if d == "output"]


def module_table(cells, ports):
    """Cells, flops and power by module (MODULES): a register by its name's first scope (u_lms.x:
    u_lms; a scope of CLOCK_RESET: clock_reset; none: top). A gate whose inputs all come from the
    clock and reset sources (the ports clk_i and rst_ni, the clock and reset registers, the
    divider's kit buffer) or from tie cells is a clock or reset cell (the trees). A tie cell
    goes with most of the cells it drives. Every other gate goes to the module of most of the
    register inputs (clock pins aside) and output ports (top) that its output reaches through
    gates; those that reach more than one module are counted as shared (their power too).
    Physical cells (taps, fillers) are left out and counted."""
    logic = {n: c for n, c in cells.items() if not PHYSICAL.match(c[0])}
    driver, loads = {}, {}
    for name, c in logic.items():
        for _, d, clk, net in c[3]:
            if d == "output":
                driver[net] = name
            elif d == "input":
                loads.setdefault(net, []).append((name, clk))
    home = {}
    for name, c in logic.items():
        if c[1] == "reg":
            s = _scope(name)
            home[name] = "clock_reset" if s in CLOCK_RESET else s if s in MODULES else "top"
    ties = {n for n, c in logic.items() if re.match(r"TIE(HI|LO)", c[0])}
    tie_nets = {net for n in ties for net in _outs(logic[n])}
    cr_nets = set(CLOCK_RESET_PORTS)
    for name, c in logic.items():
        if _scope(name) in CLOCK_RESET and not name.startswith(CLOCK_RESET_DATA):
            cr_nets.update(_outs(c))
            if c[1] == "gate":
                home[name] = "clock_reset"
    changed = True
    while changed:
        changed = False
        for name, c in logic.items():
            if name in home or name in ties:
                continue
            ins = [net for _, d, _, net in c[3] if d == "input"]
            if ins and any(n in cr_nets for n in ins) and all(n in cr_nets or n in tie_nets for n in ins):
                home[name] = "clock_reset"
                cr_nets.update(_outs(c))
                changed = True
    # the endpoints that a gate's output reaches, as a bit mask: a bit a register, one for
    # the output ports
    bit_module = [home[n] for n, c in logic.items() if c[1] == "reg"]
    bit_of = {n: i for i, n in enumerate(n for n, c in logic.items() if c[1] == "reg")}
    port_bit = len(bit_module)
    bit_module.append("top")
    out_ports = {p for p, d in ports.items() if d == "output"}
    reach = {}

    def cone(start):
        stack = [(start, False)]
        while stack:
            c, expanded = stack.pop()
            if c in reach:
                continue
            mask, nxt = 0, []
            for net in _outs(logic[c]):
                if net in out_ports:
                    mask |= 1 << port_bit
                for ld, clk in loads.get(net, ()):
                    if clk or ld in ties or home.get(ld) == "clock_reset" and logic[ld][1] == "gate":
                        continue
                    if logic[ld][1] == "reg":
                        mask |= 1 << bit_of[ld]
                    else:
                        nxt.append(ld)
            todo = [n for n in nxt if n not in reach]
            if todo and not expanded:
                stack.append((c, True))
                stack.extend((n, False) for n in todo)
                continue
            for n in nxt:
                mask |= reach.get(n, 0)   # a loop through gates (none expected) adds nothing
            reach[c] = mask
        return reach[start]

    masks = dict.fromkeys(MODULES, 0)
    for b, m in enumerate(bit_module):
        masks[m] |= 1 << b
    extra = {"shared_cells": 0, **{f"shared_{w}_w": 0.0 for w in CELLS_WINDOWS},
             "unreached_cells": 0,
             "physical_cells": len(cells) - len(logic),
             "unknown_scopes": sorted({_scope(n) for n, c in logic.items() if c[1] == "reg"
                                       and _scope(n) and _scope(n) not in MODULES + CLOCK_RESET})}
    for name, c in logic.items():
        if name in home or name in ties:
            continue
        mask = cone(name)
        votes = {m: bin(mask & masks[m]).count("1") for m in MODULES}
        best = max(MODULES, key=lambda m: (votes[m], -MODULES.index(m)))
        if votes[best] == 0:
            extra["unreached_cells"] += 1
            best = "top"
        elif sum(1 for v in votes.values() if v) > 1:
            extra["shared_cells"] += 1
            for w in CELLS_WINDOWS:
                extra[f"shared_{w}_w"] += c[2][w]
        home[name] = best
    for t in ties:
        votes = {}
        for net in _outs(logic[t]):
            for ld, _ in loads.get(net, ()):
                if ld in home:
                    votes[home[ld]] = votes.get(home[ld], 0) + 1
        home[t] = max(MODULES, key=lambda m: (votes.get(m, 0), -MODULES.index(m))) if votes else "top"
    rows = {m: {"cells": 0, "flops": 0, "flops_enable": 0, "ties": 0,
                **{f"{w}_w": 0.0 for w in CELLS_WINDOWS}} for m in MODULES}
    for name, c in logic.items():
        r = rows[home[name]]
        r["cells"] += 1
        for w in CELLS_WINDOWS:
            r[f"{w}_w"] += c[2][w]
        if c[1] == "reg":
            r["flops"] += 1
            # Yosys's enable flops: $_DFFE_..., $_SDFFE_..., $_DFFSRE_...
            if re.search(r"\$_S?DFF(SR)?E_", name):
                r["flops_enable"] += 1
        if name in ties:
            r["ties"] += 1
    return rows, extra


def figures(out):
    """Every figure of a finished run folder, with where it came from."""
    out = Path(out)
    d = dirs(out)
    sta = {c: read_sta(out / f"sta_{c}.log") for c in SESSIONS}
    for c, f in sta.items():
        if f["corner"] != c:
            raise FlowError(f"sta_{c}.log: the session names corner {f['corner']}")
        if f["database"] != FINAL_DATABASE:
            raise FlowError(f"sta_{c}.log: the session read {f['database']}, not {FINAL_DATABASE}")
        if f["unclocked_registers"] != 0:
            raise FlowError(f"sta_{c}.log: {f['unclocked_registers']:.0f} registers have no "
                            f"clock, so their paths are not timed")
    g = read_sta(out / f"sta_{GATE}.log")
    if g["corner"] != "typical" or g["database"] != FINAL_DATABASE:
        raise FlowError(f"sta_{GATE}.log: the session names corner {g['corner']}, database "
                        f"{g['database']}")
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
    ]
    return rows + power_figures(out, t) + gate_figures(out, g)


def gate_figures(out, g, stage_ok=False):
    """The logic's power at the gate-level activity (the bench on the flow's netlist, zero delay:
    sta_typical_gate.log, its cells file, activity_gate/): both windows and by module."""
    out = Path(out)
    if g["database"] != FINAL_DATABASE and not stage_ok:
        raise FlowError(f"sta_{GATE}.log: the session read {g['database']}, not {FINAL_DATABASE}")
    rows = []
    head = {}
    for w in WINDOWS:
        check_activity(out / f"sta_{GATE}.log", w, g[w], gate=True)
        head[w] = read_activity_head(out / "activity_gate" / f"activity_{w}.txt")
        if not head[w].get("design", "").startswith("gate-level"):
            raise FlowError(f"activity_gate/activity_{w}.txt: not of a gate-level run "
                            f"(design {head[w].get('design')})")
    cells, ports = read_cells(out / g["cells_file"])
    table, extra = module_table(cells, ports)
    for w in WINDOWS:
        f, h = g[w], head[w]
        rows += [
            (f"logic_power_{w}_gate_mw", f["power_w"] * 1e3,
             f"sta_{GATE}.log: report_power Total, typical libraries ({g['libraries']}), "
             f"{g['database']}, at the activity of the logic bench run on the flow's netlist "
             f"itself (activity_gate/: tb/logic_bench.py activity --netlist, {h['design']}, "
             f"its cells from the Liberty functions: no glitch counted; rafter_tb train "
             f"on {h['model']}, seed {h['seed']}, {h['words']} word clocks from word "
             f"{h['first_word']}); {f['output_pins_vcd']:.0f} output pins by read_vcd, "
             f"{f['output_pins_user']:.0f} set (registers, ties), "
             f"{f['output_pins_propagated']:.0f} propagated, of {f['output_pins_all']:.0f}"),
            (f"logic_energy_{w}_gate_pj_bit", f["power_w"] / BITS_PER_S * 1e12,
             f"logic_power_{w}_gate_mw over 12 Gb/s"),
        ]
    rows += checker_rows(g, "_gate", f"sta_{GATE}.log")
    rows.append(("activity_gate_pins_from_vcd", int(g["trained"]["output_pins_vcd"]),
                 f"sta_{GATE}.log: output pins of origin vcd in TRAINED, of "
                 f"{g['trained']['output_pins_all']:.0f}"))
    for m in MODULES:
        for w in WINDOWS:
            rows.append((f"module_{m}_{w}_gate_mw", table[m][f"{w}_w"] * 1e3,
                         f"{g['cells_file']}: the cells of {m} (as module_{m}_cells) at the "
                         f"gate-level activity"))
    return rows


def checker_rows(t, tag, log):
    """The PRBS checker's cost in TRAINED: the design's power with it on (trained) less that
    with its clock off (trained_chk_off), and the energy of each over 12 Gb/s."""
    on, off = t["trained"]["power_w"], t["trained_chk_off"]["power_w"]
    return [
        (f"logic_power_trained_checker{tag}_mw", (on - off) * 1e3,
         f"{log}: logic_power_trained{tag}_mw less logic_power_trained_chk_off{tag}_mw (the "
         f"same bench and seed, CTRL.watch_off and CTRL.chk_off written before the start)"),
        (f"logic_energy_trained_checker{tag}_pj_bit", (on - off) / BITS_PER_S * 1e12,
         f"logic_power_trained_checker{tag}_mw over 12 Gb/s"),
    ]


def power_figures(out, t, stage_ok=False):
    """The logic's power at the bench's activity (the typical session t, its cells file and the
    bench's activity files in out): both windows, then by module. stage_ok: take a session of
    an earlier stage's database too (a short run while working; never for the bench)."""
    out = Path(out)
    if t["database"] != FINAL_DATABASE and not stage_ok:
        raise FlowError(f"sta_typical.log: the session read {t['database']}, not {FINAL_DATABASE}")
    head = {}
    for w in WINDOWS:
        check_activity(out / "sta_typical.log", w, t[w])
        head[w] = read_activity_head(out / "activity" / f"activity_{w}.txt")
    cells, ports = read_cells(out / t["cells_file"])
    table, extra = module_table(cells, ports)
    if extra["unknown_scopes"]:
        raise FlowError(f"{t['cells_file']}: registers of scopes that no row takes: "
                        f"{', '.join(extra['unknown_scopes'])}")
    for w in WINDOWS:
        total = sum(r[f"{w}_w"] for r in table.values())
        if abs(total - t[w]["power_w"]) > 1e-3 * t[w]["power_w"]:
            raise FlowError(f"{t['cells_file']}: the rows sum to {total} W in {w}, the design "
                            f"to {t[w]['power_w']} W (cells left out?)")
    rows = []
    for w in WINDOWS:
        f, h = t[w], head[w]
        src = (f"sta_typical.log: report_power Total, typical libraries ({t['libraries']}), "
               f"{t['database']}, at the logic bench's activity in {WHAT[w]}: "
               f"activity/activity_{w}.txt and {w}.vcd (tb/logic_bench.py activity: rafter_tb "
               f"train on {h['model']}, seed {h['seed']}, {h['words']} word clocks from word "
               f"{h['first_word']}); {f['registers_from_bench']:.0f} of {f['registers']:.0f} "
               f"register outputs and {f['nets_from_bench']:.0f} nets of RTL names from the "
               f"bench, {f['input_ports_from_vcd']:.0f} of {f['input_ports']:.0f} input ports by "
               f"read_vcd, {f['tie_cells_constant']:.0f} tie cells constant, "
               f"{f['output_pins_propagated']:.0f} of {f['output_pins_all']:.0f} output pins "
               f"propagated by OpenSTA")
        rows += [
            (f"logic_power_{w}_mw", f["power_w"] * 1e3, src),
            (f"logic_energy_{w}_pj_bit", f["power_w"] / BITS_PER_S * 1e12,
             f"logic_power_{w}_mw over 12 Gb/s"),
            (f"logic_power_{w}_clock_mw", f["power_clock_w"] * 1e3,
             f"sta_typical.log: the Clock group of report_power ({w})"),
            (f"logic_power_{w}_registers_only_mw", f["power_registers_only_w"] * 1e3,
             f"sta_typical.log: the same before the {f['nets_from_bench']:.0f} nets of RTL "
             f"names took the bench's activity (registers, ports and ties only; the rest "
             f"propagated)"),
            (f"activity_{w}_check_ratio", f["check_propagated_toggles"] / f["check_bench_toggles"],
             f"sta_typical.log: on the {f['check_nets']:.0f} nets of RTL names driven by a gate, "
             f"the toggles that OpenSTA propagated from the registers and ports over the "
             f"bench's ({f['check_propagated_toggles']:.0f} / {f['check_bench_toggles']:.0f})"),
        ]
    rows += checker_rows(t, "", "sta_typical.log")
    f = t["trained"]
    rows += [
        ("activity_registers", int(f["registers"]), "sta_typical.log: all_registers"),
        ("activity_registers_from_bench", int(f["registers_from_bench"]),
         "sta_typical.log: register output pins set from the bench by the register's name"),
        ("activity_nets_from_bench", int(f["nets_from_bench"]),
         "sta_typical.log: gate-driven nets of RTL names set from the bench"),
        ("activity_pins_propagated", int(f["output_pins_propagated"]),
         f"sta_typical.log: output pins of origin propagated, of {f['output_pins_all']:.0f}"),
    ]
    src = (f"{t['cells_file']}: the typical session's cells by flow.module_table (registers by "
           f"name, gates to the module of most of the register inputs their outputs reach, the "
           f"clock and reset trees apart; {extra['shared_cells']} gates reach more than one "
           f"module; {extra['physical_cells']} tap and filler cells left out)")
    for m in MODULES:
        r = table[m]
        rows += [
            (f"module_{m}_cells", r["cells"], src),
            (f"module_{m}_flops", r["flops"], f"{t['cells_file']}: registers of {m}"),
            (f"module_{m}_flops_enable", r["flops_enable"],
             f"{t['cells_file']}: of them Yosys's enable flops ($_DFFE_)"),
            (f"module_{m}_trained_mw", r["trained_w"] * 1e3,
             f"{t['cells_file']}: the cells' power in TRAINED, at the bench's activity "
             f"(activity/activity_trained.txt, as logic_power_trained_mw)"),
            (f"module_{m}_adapt_mw", r["adapt_w"] * 1e3,
             f"{t['cells_file']}: the cells' power in ADAPT, at the bench's activity "
             f"(activity/activity_adapt.txt, as logic_power_adapt_mw)"),
            (f"module_{m}_trained_chk_off_mw", r["trained_chk_off_w"] * 1e3,
             f"{t['cells_file']}: the cells' power in TRAINED with the checker's clock off, at "
             f"the bench's activity (activity/activity_trained_chk_off.txt, as "
             f"logic_power_trained_chk_off_mw)"),
        ]
    rows += [
        ("module_shared_cells", extra["shared_cells"],
         f"{t['cells_file']}: gates whose outputs reach registers of more than one module"),
        ("module_shared_trained_mw", extra["shared_trained_w"] * 1e3,
         f"{t['cells_file']}: their power in TRAINED (in their modules' rows)"),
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
        print(f"from: wall time of the logic bench's activity, make finish "
              f"({cost['flow_wall_s']:.0f} s), the three sessions and the PNG")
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


# ------------------------------------------------------------------------------ short bench
# `syn`: the flow's own synthesis and floorplan (the same config.mk, SDC and file list as
# `run`, through the flow's Makefile with MAKEFLAGS cleared), then one timing session at the
# slow (WC) library corner on the floorplan's database (flow/sta_floorplan.tcl: the flow's
# repair_design in the session, with no wires and nothing written; ideal clocks, no
# parasitics). The short bench of the flow (signoff's command bench flow_syn), at which the
# flow's planted fault is aimed; the full flow (`run`) keeps its rows. Usage:
#     python3 flow/flow.py syn [--out DIR] [--cores N]      (DIR default $SIGNOFF_DIR)
SYN_TCL = HERE / "sta_floorplan.tcl"
SYN_TIMEOUT = 15 * 60             # seconds for synthesis and the floorplan (the bench: 20 minutes)
SYN_NUMBERS = ("setup_slack_ps", "hold_slack_ps", "registers", "unclocked_registers", "clocks",
               "setup_violations", "hold_violations")
SYN_WORDS = ("corner", "libraries", "setup_from", "setup_to", "hold_from", "hold_to")


def run_syn(out, root=ROOT):
    """Synthesis and the floorplan in out, then the slow corner's session on 2_floorplan.odb;
    returns the cost (wall and CPU seconds of the children)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in ("orfs", "inputs", "syn_slow.log"):
        p = out / old
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    write_config(out, root)
    shutil.copy(SYN_TCL, out / "inputs" / SYN_TCL.name)
    print(f"# flow syn: {DESIGN} on {PLATFORM}, synthesis and floorplan, NUM_CORES={cores()}, "
          f"run folder {out}", flush=True)
    t0 = time.monotonic()
    c0 = os.times()
    prof = Profile()
    run_logged(make_cmd(out, "floorplan"), out, out / "flow.log", SYN_TIMEOUT)
    t_flow = time.monotonic() - t0
    prof.step("make floorplan (the ORFS stages)")
    stage_lines(dirs(out)["logs"])
    run_logged(make_cmd(out, "run", ["CORNERS=slow", f"SLOW_LIB_FILES=$({SESSIONS['slow']})",
                                     f"RUN_SCRIPT={out / 'inputs' / SYN_TCL.name}",
                                     "RUN_LOG_NAME_STEM=rafter_syn_slow"]),
               out, out / "syn_slow.log", STA_TIMEOUT)
    c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    return {"wall_s": time.monotonic() - t0, "flow_wall_s": t_flow, "cpu_s": cpu}


def read_syn_sta(path):
    """The floorplan session's figures (sta_floorplan.tcl's `rafter_sta NAME = VALUE` lines,
    ending with `rafter_sta done`)."""
    text = _text(path)
    found = dict(re.findall(r"^rafter_sta (\w+) = (.*?)\s*$", text, re.M))
    if not re.search(r"^rafter_sta done\s*$", text, re.M):
        raise FlowError(f"{path}: the session did not finish (no `rafter_sta done`)")
    fig = {}
    for k in SYN_NUMBERS:
        if k not in found:
            raise FlowError(f"{path}: no figure {k}")
        if not re.fullmatch(NUM, found[k]):
            raise FlowError(f"{path}: unparsed figure {k} = {found[k]!r}")
        fig[k] = float(found[k])
    for k in SYN_WORDS:
        if not found.get(k):
            raise FlowError(f"{path}: no {k}")
        fig[k] = found[k]
    return fig


def syn_figures(out):
    """The short bench's figures of a finished `syn` run folder, with where they came from. A
    register with no clock fails the bench: its paths are not timed, so no slack stands."""
    out = Path(out)
    s = read_syn_sta(out / "syn_slow.log")
    if s["corner"] != "slow":
        raise FlowError(f"syn_slow.log: the session names corner {s['corner']}")
    if s["unclocked_registers"] != 0:
        raise FlowError(f"syn_slow.log: {s['unclocked_registers']:.0f} of {s['registers']:.0f} "
                        f"registers have no clock, so their paths are not timed")
    src = (f"syn_slow.log: 2_floorplan.odb (synthesis at WC and the floorplan; the session's "
           f"repair_design without wires, not saved; ideal clocks, no parasitics) "
           f"with flow/rafter_core.sdc, slow libraries ({s['libraries']}) alone")
    return [
        ("setup_slack_ns", s["setup_slack_ps"] / 1000.0,
         f"{src}: worst setup path (find_timing_paths -path_delay max): "
         f"{s['setup_from']} -> {s['setup_to']}"),
        ("hold_slack_ns", s["hold_slack_ps"] / 1000.0,
         f"{src}: worst hold path (-path_delay min): {s['hold_from']} -> {s['hold_to']}"),
        ("setup_violations", int(s["setup_violations"]),
         "syn_slow.log: endpoints with negative setup slack"),
        ("hold_violations", int(s["hold_violations"]),
         "syn_slow.log: endpoints with negative hold slack"),
        ("registers", int(s["registers"]), "syn_slow.log: all_registers"),
        ("unclocked_registers", int(s["unclocked_registers"]),
         "syn_slow.log: registers that no clock of all_clocks reaches"),
        ("clocks", int(s["clocks"]), "syn_slow.log: all_clocks (clk_i, clk_w, clk_w_o)"),
    ]


def print_syn(rows, cost=None):
    for name, value, src in rows:
        print(f"{name} = {fmt(value)}")
        print(f"from: {src}")
    if cost:
        print(f"wall_s = {cost['wall_s']:.0f}")
        print(f"from: wall time of make floorplan ({cost['flow_wall_s']:.0f} s) and the session")
        print(f"cpu_s = {cost['cpu_s']:.0f}")
        print("from: user + system time of every child process (os.times), NUM_CORES="
              f"{cores()}")
    sys.stdout.flush()


def syn_main(a):
    """The `syn` sub-command (its own function, so that main's `run` stays as it is)."""
    if not a.out:
        raise FlowError("no run folder: give --out DIR, or run under signoff ($SIGNOFF_DIR)")
    if a.cores is not None:
        if a.cores < 1:
            raise FlowError(f"--cores {a.cores}: at least 1")
        os.environ[CORES_ENV] = str(a.cores)
    cost = run_syn(a.out, Path(a.root).resolve())
    print_syn(syn_figures(a.out), cost)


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
    y = sub.add_parser("syn")
    y.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    y.add_argument("--root", default=str(ROOT))
    y.add_argument("--cores", type=int)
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
        elif a.cmd == "syn":
            syn_main(a)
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
