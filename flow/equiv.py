#!/usr/bin/env python3
"""RAFTER logic equivalence: the flow's synthesis of rtl/rafter_core proved against the RTL.

  python3 flow/equiv.py run [--out DIR] [--jobs N]
      in DIR (default $SIGNOFF_DIR, as a signoff command bench): the flow's own synthesis step
      (flow/flow.py's config.mk, file list and settings through $FLOW_HOME's Makefile, with
      every module that the flow's synthesis keeps as a module kept), then one Yosys proof a
      module, at most N (default 2, never more than the usable cores) at once; prints
      `unproven_points`, `proven_points`, `modules` and per module `module_M_proven`,
      `module_M_unproven` as `name = value` lines, each with a `from:` line, and the unproven
      points by name. Exits non-zero, printing no figure, when a tool is missing, a step fails
      or times out, or a module has no report (or no point).
  python3 flow/equiv.py run --flat [--out DIR]
      the same on the flow's synthesis as the flow runs it, flat (the netlist that the flow
      bench places and routes), proved whole in one Yosys run: not in CI, about five times the
      CPU (1850 of 1850 points proven, 791 CPU s in 790 s of wall: `flow/equiv.py run --flat`
      on 9d1f805).
  python3 flow/equiv.py read DIR
      the figures of a finished run folder again (no tool is run).

What is proved. The synthesised netlist is the flow's: `make` of the synthesis netlist through
$FLOW_HOME's Makefile on the config.mk that flow/flow.py writes (read_slang with
SYNTH_HDL_FRONTEND = slang and the RTL file list of tb/logic_bench.py, the WC Liberty files,
DONT_USE_CELLS, ABC with the SDC's clock period), with SYNTH_HIERARCHICAL = 1 added on the
command line: the same script, but the modules above the flow's minimum keep size stay modules
(the flow bench's own netlist is this synthesis flattened; it is not the one proved here). Each
module M of that netlist is proved against the RTL's M (read again with read_slang and the
flow's own arguments and defines, then `proc -norom` and `memory`, the modules that the netlist does not keep
flattened into their parents) by Yosys's equivalence: equiv_make (points matched by name),
equiv_induct (its default depth, 4 steps), equiv_status. A proven point is equal in the two at
every step once all points were equal for the steps before (equiv_induct's induction); a point
that is not proven (a counterexample, or undecided by the induction) is unproven:
`unproven_points` counts them all, and is the row. With every point proven, every port and
register bit of every module is equal, the RTL's and the netlist's, from reset.

What is cut or changed, on both sides alike (printed in the output):
  - the clock gate: each instance of the kit's ICGx1_ASAP7_75t_R (rtl/rafter_icg.sv under
    SYNTHESIS) is a blackbox (its Liberty cell has no function Yosys can model): `expose
    -evert` makes its inputs (CLK, ENA, SE) points to prove and its output GCLK a free input,
    the same on both sides;
  - in a module that instantiates another kept module, that instance likewise: its inputs are
    points of the parent, its outputs free inputs of the parent; the child is proved on its
    own. Every module being proved, the whole core is. Yosys lists what is left to cut on each
    side after flatten (cuts_gold.txt, cuts_gate.txt); the two must be the same instances.
  - flops that hold their reset value: `opt_dff -sat` on both sides makes a flop whose next
    state, whenever it loads, is its reset value (a SAT proof over the module's logic) that
    constant. That is true in every state reachable from reset, and synthesis removes such
    flops itself; left in the RTL, they would be free in the induction (any value, held while
    their enable is low) and what they feed undecided. So the proof is of the two from reset.
    The flops so made constant are printed per module and side (`held at reset`).
  - asynchronous resets: async2sync on both sides (the reset acts in the same step).
  - duplicate flops: synthesis merges flops that load the same value (one name kept); the
    RTL's flops are split to bits (simplemap) and merged the same way (opt_merge), so that each
    name of a merged flop is a point.
  - init values are dropped, as the flow's own reading does (`setattr -unset init`).
Name map: the flow's synthesis names each flop `REG$_TYPE_` (its `renames -wire`) after the
RTL register bit REG (a packed array's bits numbered as one vector, as splitnets numbers the
RTL's). A flop with a Q pin keeps REG as its output net; a flop that drives QN only (the kit's
DFFASRHQNx1, its asynchronous set/reset flop) gets a net REG = ~QN added to a copy of the
netlist (gate_named.v), with the keep attribute (opt_clean would drop a net that drives
nothing), unless the netlist already names a net REG or the port vector whose bit REG is. The
counts of each are printed per module (a flop with no REG in its name is counted as unmapped).
A register that has no match on the other side is no point; what depends on it shows as
unproven.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import flow  # noqa: E402  (flow/flow.py: the flow's config.mk, file list and make command)

ROOT = HERE.parent
DESIGN = flow.DESIGN
ICG_CELL = "ICGx1_ASAP7_75t_R"
# read_slang's arguments in the flow's synthesis ($FLOW_HOME/scripts/synth_preamble.tcl, the
# slang frontend), before VERILOG_DEFINES (read from the run's config.mk) and the files
SLANG_ARGS = ["-D", "SYNTHESIS", "--keep-hierarchy", "--compat=vcs", "--ignore-assertions",
              "--top", DESIGN]
SYNTH_EXTRA = ["SYNTH_HIERARCHICAL=1"]  # not with --flat
SYNTH_TIMEOUT = 10 * 60           # seconds for the synthesis step (about 30 CPU s)
PROOF_TIMEOUT = 10 * 60           # seconds for one module's proof (at most 30 CPU s)
FLAT_TIMEOUT = 45 * 60            # seconds for the whole core's (--flat: 767 CPU s)
JOBS_CAP = 2                      # proofs at once (the bench's two cores)
FLOP_CELL = re.compile(r"^DFF\w*_ASAP7_75t_[RLS]$")
STATUS = re.compile(r"Found (\d+) \$equiv cells in equiv:\s*\n\s*Of those cells (\d+) are "
                    r"proven and (\d+) are unproven\.")
UNPROVEN = re.compile(r"^\s*Unproven \$equiv \S+: (\S+)_gold( \[\d+\])? \S+", re.M)
YOSYS_END = re.compile(r"End of script\. .*?user: ([\d.]+)s, system: ([\d.]+)s")
REPORT = "equiv_status.txt"       # each module folder's last equiv_status, as Yosys wrote it
CUTS = "cuts_{}.txt"              # the instances cut on a side (gold: the RTL, gate: the netlist)


class EquivError(RuntimeError):
    """A missing tool, a failed step or a module without a report: no figure is printed."""


# ------------------------------------------------------------------------------ tools
def yosys_exe():
    """The flow's own Yosys ($FLOW_HOME/../tools/install/yosys/bin/yosys)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise EquivError("$FLOW_HOME is not set: the flow's Yosys is found from it")
    exe = Path(home).parent / "tools" / "install" / "yosys" / "bin" / "yosys"
    if not (exe.is_file() and os.access(exe, os.X_OK)):
        raise EquivError(f"the flow's Yosys is missing: no executable {exe}")
    return exe


def jobs(cap=JOBS_CAP):
    return max(1, min(cap, flow.usable_cores()))


# ------------------------------------------------------------------------------ synthesis
def synthesise(out, root=ROOT, flat=False):
    """The flow's synthesis step in out (flow.py's config.mk; modules kept unless flat): the
    netlist."""
    flow.write_config(out, root)
    netlist = flow.dirs(out)["results"] / "1_2_yosys.v"
    try:
        flow.run_logged(flow.make_cmd(out, str(netlist), [] if flat else SYNTH_EXTRA), out,
                        out / "synth.log", SYNTH_TIMEOUT)
    except flow.FlowError as e:
        raise EquivError(f"synthesis: {e}") from e
    if not netlist.is_file():
        raise EquivError(f"synthesis wrote no {netlist}")
    return netlist


def config_value(cfg, var):
    """One `export VAR = value` of the run's config.mk (one line)."""
    m = re.search(rf"^export {var} = (.*)$", Path(cfg).read_text(), re.M)
    if not m:
        raise EquivError(f"{cfg}: no {var}")
    return m.group(1).strip()


def lib_files(out):
    """LIB_FILES of the run (the WC list that synthesis read), from `make print-LIB_FILES`."""
    try:
        return flow.platform_list(out, "LIB_FILES")
    except flow.FlowError as e:
        raise EquivError(str(e)) from e


# ------------------------------------------------------------------------------ the netlist
MODULE = re.compile(r"^module\s+(\\\S+|\w+)\s*\((.*?)^endmodule", re.M | re.S)
INSTANCE = re.compile(r"^\s*(\\\S+|\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
DECL = re.compile(r"^\s*(?:wire|input|output|inout)\s+(?:\[[^\]]*\]\s*)?(\\\S+|\w+)\s*;", re.M)
KEYWORDS = {"wire", "input", "output", "inout", "assign", "module", "reg", "supply0", "supply1"}


def bare(name):
    return name[1:] if name.startswith("\\") else name


def short(module):
    """A module's name in the figures: `rafter_lms` for `rafter_lms$rafter_core.u_lms`."""
    return re.sub(r"\W", "_", module.split("$")[0])


def parse_netlist(text):
    """The netlist's modules: for each, its instances (type, name, {pin: net}) and names."""
    mods = {}
    for m in MODULE.finditer(text):
        name, body = bare(m.group(1)), m.group(2)
        insts = []
        for i in INSTANCE.finditer(body):
            typ, inst, pins = i.groups()
            if typ in KEYWORDS:
                continue
            insts.append((bare(typ), bare(inst),
                          dict(re.findall(r"\.(\w+)\(\s*(.*?)\s*\)\s*(?:,|$)", pins, re.S))))
        mods[name] = {"instances": insts, "names": {bare(d) for d in DECL.findall(body)},
                      "span": m.span()}
    if DESIGN not in mods:
        raise EquivError(f"the netlist has no module {DESIGN}")
    return mods


def name_map(text):
    """gate_named.v's text (a net REG = ~QN for each QN-only flop whose REG the netlist does not
    name) and per module the counts: flops, with Q, QN named here, QN named by synthesis, and
    flops whose instance name is not REG$_TYPE_ (left unmapped)."""
    mods = parse_netlist(text)
    stats, inserts = {}, []
    for name, mod in mods.items():
        s = {"flops": 0, "q": 0, "qn_added": 0, "qn_named": 0, "unnamed": 0}
        add = []
        for typ, inst, pins in mod["instances"]:
            if not FLOP_CELL.match(typ):
                continue
            s["flops"] += 1
            m = re.fullmatch(r"(.+)\$_\w+_", inst)
            if not m:
                s["unnamed"] += 1
            elif "Q" in pins:
                s["q"] += 1
            elif "QN" in pins:
                reg = m.group(1)
                # REG itself, or the vector (a port) whose bit REG is, is a net of the netlist
                if reg in mod["names"] or re.sub(r"\[\d+\]$", "", reg) in mod["names"]:
                    s["qn_named"] += 1
                else:
                    s["qn_added"] += 1
                    add.append(f"  (* keep *) wire \\{reg} ;\n  assign \\{reg} = ~{pins['QN']};\n")
            else:
                s["unnamed"] += 1
        stats[name] = s
        end = mod["span"][1] - len("endmodule")
        inserts.append((end, "".join(add)))
    for pos, add in sorted(inserts, reverse=True):
        text = text[:pos] + add + text[pos:]
    return text, stats, mods


def cuts(mods, name):
    """The instances of module name that the proof cuts: clock gates and kept modules."""
    return [(typ, inst) for typ, inst, _ in mods[name]["instances"]
            if typ == ICG_CELL or typ in mods]


# ------------------------------------------------------------------------------ the proofs
def prep(module, keep, side):
    """One side's preparation of the module for the proof (the module docstring's cuts)."""
    return [f"setattr -mod -set keep_hierarchy 1 {keep}",
            "flatten",
            # what is left after flatten that is not an internal cell ($...) is what is cut
            f"tee -q -o {CUTS.format(side)} select -list {module}/c:* {module}/t:$* %d",
            f"expose -evert {module}/c:*",
            f"hierarchy -top {module}",
            "opt_dff -sat",
            "async2sync",
            "simplemap t:$dff",
            "opt_merge",
            "splitnets",
            "opt_clean"]


def proof_script(module, kept, libs, rtl, defines, gate):
    """The Yosys script of one module's proof."""
    keep = " ".join(kept)
    lines = [f"read_liberty -ignore_miss_func {lib}" for lib in libs]
    # the cells with no function Yosys can model (the clock gates) as blackboxes
    lines += [f"read_liberty -lib -ignore_redef {lib}" for lib in libs]
    lines += ["design -save cells",
              "read_slang " + " ".join(SLANG_ARGS + defines.split() + [str(f) for f in rtl]),
              "setattr -unset init",
              f"hierarchy -check -top {DESIGN}",
              # -norom: a case of constants stays logic, not a ROM; `memory` maps what the
              # slang frontend reads as memories (rafter_place's constant tables: 12 read-only
              # $mem_v2 cells) to logic, as the flow's synthesis does, since equiv_make takes
              # no memory on the gold side
              "proc -norom", "memory"]
    lines += prep(module, keep, "gold")
    lines += ["design -stash gold",
              "design -load cells",
              f"read_verilog {gate}",
              f"hierarchy -check -top {DESIGN}"]
    lines += prep(module, keep, "gate")
    lines += ["design -stash gate",
              f"design -copy-from gold -as gold {module}",
              f"design -copy-from gate -as gate {module}",
              "equiv_make gold gate equiv",
              "hierarchy -top equiv",
              "equiv_induct",
              f"tee -o {REPORT} equiv_status"]
    return "\n".join(lines) + "\n"


def prove(yosys, folder, script, timeout=PROOF_TIMEOUT):
    """One module's proof in its folder (yosys.log, equiv_status.txt); raises on a failure."""
    folder.mkdir(parents=True, exist_ok=True)
    for f in (REPORT, CUTS.format("gold"), CUTS.format("gate")):
        (folder / f).unlink(missing_ok=True)
    (folder / "proof.ys").write_text(script)
    t0 = time.monotonic()
    with open(folder / "yosys.log", "w") as fh:
        proc = subprocess.Popen([str(yosys), "-q", "-l", "full.log", "proof.ys"], cwd=folder,
                                stdout=fh, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, 9)
            proc.wait()
            raise EquivError(f"{folder.name}: proof timed out after {timeout} s")
    if proc.returncode != 0:
        tail = (folder / "yosys.log").read_text(errors="replace")[-2000:]
        raise EquivError(f"{folder.name}: yosys failed (exit {proc.returncode}):\n{tail}")
    return time.monotonic() - t0


def read_report(folder):
    """A module's points from its equiv_status report: (points, proven, unproven, names)."""
    rep = Path(folder) / REPORT
    if not rep.is_file():
        raise EquivError(f"{Path(folder).name}: no {REPORT}: the proof wrote no report")
    text = rep.read_text(errors="replace")
    m = STATUS.search(text)
    if not m:
        raise EquivError(f"{rep}: no `Found N $equiv cells ... proven ... unproven` line")
    points, proven, unproven = map(int, m.groups())
    if points == 0:
        raise EquivError(f"{rep}: no point was matched, so nothing was proved")
    if proven + unproven != points:
        raise EquivError(f"{rep}: {proven} proven and {unproven} unproven of {points}")
    names = [a + (b or "") for a, b in UNPROVEN.findall(text)]
    if len(names) != unproven:
        raise EquivError(f"{rep}: {unproven} unproven, but {len(names)} listed")
    return points, proven, unproven, names


HELD = re.compile(r"^Setting constant [01x]-bit at position (\d+) on (\S+) \(\$\w+\)", re.M)


def held_at_reset(folder):
    """The flop bits that opt_dff -sat made constants, (RTL's, netlist's), from the module's
    log: its first OPT_DFF pass is the RTL's, its second the netlist's."""
    log = Path(folder) / "full.log"
    parts = (log.read_text(errors="replace") if log.is_file() else "").split(
        "Executing OPT_DFF pass")[1:]
    if len(parts) != 2:
        raise EquivError(f"{log}: {len(parts)} OPT_DFF passes, not the RTL's and the netlist's")
    found = []
    for part in parts:
        names = []
        for bit, name in HELD.findall(part):
            reg = re.sub(r"[$]flatten[\\]|[$]driver[$]|^[\\]", "", name)  # flattened names too
            names.append(f"{reg}[{bit}]")
        found.append(names)
    return tuple(found)


def read_cuts(folder):
    """The instances that the proof cut, the same on both sides (else the proof is refused)."""
    sides = []
    for side in ("gold", "gate"):
        f = Path(folder) / CUTS.format(side)
        if not f.is_file():
            raise EquivError(f"{f} missing: the proof did not list its cuts")
        sides.append(sorted(line.split("/", 1)[-1] for line in f.read_text().split()))
    if sides[0] != sides[1]:
        raise EquivError(f"{Path(folder).name}: the RTL cuts {sides[0]}, the netlist "
                         f"{sides[1]}: not the same instances")
    return sides[0]


def module_cpu(folder):
    """User + system seconds of a module's Yosys run, from its log's `End of script` line."""
    text = (Path(folder) / "full.log").read_text(errors="replace") \
        if (Path(folder) / "full.log").is_file() else ""
    m = None
    for m in YOSYS_END.finditer(text):
        pass
    return float(m.group(1)) + float(m.group(2)) if m else None


def synthesis_words(flat):
    return ("the flow's synthesis as the flow runs it (flat)" if flat
            else f"the flow's synthesis with {' '.join(SYNTH_EXTRA)}")


def run(out, root=ROOT, n_jobs=None, flat=False):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in ("orfs", "inputs", "proofs", "gate_named.v", "synth.log", "modules.txt"):
        p = out / old
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    yosys = yosys_exe()
    c0, t0 = os.times(), time.monotonic()
    print(f"# equiv: {DESIGN}, {synthesis_words(flat)}, run folder {out}", flush=True)
    netlist = synthesise(out, root, flat)
    c1, t1 = os.times(), time.monotonic()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    print(f"profile: equiv synthesis {cpu:.1f} CPU s, {t1 - t0:.1f} s wall", flush=True)
    text, stats, mods = name_map(netlist.read_text())
    gate = out / "gate_named.v"
    gate.write_text(text)
    libs = lib_files(out)
    defines = config_value(out / "config.mk", "VERILOG_DEFINES")
    rtl = flow.rtl_files(root)
    kept = sorted(mods)
    folders = {m: out / "proofs" / short(m) for m in kept}
    if len(set(folders.values())) != len(kept):
        raise EquivError("two kept modules share a short name: " + ", ".join(kept))
    (out / "modules.txt").write_text(f"# {synthesis_words(flat)}\n" + "".join(
        f"{m} {' '.join(f'{k}={v}' for k, v in stats[m].items())} cuts="
        f"{','.join(f'{i}:{t}' for t, i in cuts(mods, m)) or '-'}\n" for m in kept))
    for m in kept:
        s = stats[m]
        print(f"# module {m}: {s['flops']} flops ({s['q']} with Q, {s['qn_named']} QN named by "
              f"synthesis, {s['qn_added']} QN named here, {s['unnamed']} unmapped); cut: "
              + (", ".join(f"{i} ({t})" for t, i in cuts(mods, m)) or "nothing"), flush=True)
    n = n_jobs or jobs()
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = {m: pool.submit(prove, yosys, folders[m],
                               proof_script(m, kept, libs, rtl, defines, gate),
                               FLAT_TIMEOUT if flat else PROOF_TIMEOUT) for m in kept}
        errors = []
        for m in kept:
            try:
                wall = futs[m].result()
                cpu = module_cpu(folders[m])
                print(f"profile: equiv {short(m)} "
                      + (f"{cpu:.1f} CPU s" if cpu is not None else "no CPU line in its log")
                      + f", {wall:.1f} s wall", flush=True)
                print(f"# module {short(m)}: cut on both sides: "
                      f"{' '.join(read_cuts(folders[m])) or 'nothing'}", flush=True)
                rtl_held, gate_held = held_at_reset(folders[m])
                print(f"# module {short(m)}: held at reset (opt_dff -sat), RTL "
                      f"{' '.join(rtl_held) or 'none'}; netlist {' '.join(gate_held) or 'none'}",
                      flush=True)
            except EquivError as e:
                errors.append(str(e))
    if errors:
        raise EquivError("; ".join(errors))
    c2 = os.times()
    return {"cpu_s": (c2.children_user + c2.children_system)
            - (c0.children_user + c0.children_system), "wall_s": time.monotonic() - t0,
            "jobs": n}


def figures(out):
    """The figures of a finished run folder, with where each came from."""
    out = Path(out)
    listing = out / "modules.txt"
    if not listing.is_file():
        raise EquivError(f"{listing} missing: no synthesis was read")
    lines = listing.read_text().splitlines()
    mode = lines[0][2:] if lines and lines[0].startswith("# ") else "the flow's synthesis"
    kept = [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]
    if not kept:
        raise EquivError(f"{listing}: no module")
    rows, names, total_p, total_u, total = [], [], 0, 0, 0
    for m in kept:
        folder = out / "proofs" / short(m)
        points, proven, unproven, un = read_report(folder)
        total, total_p, total_u = total + points, total_p + proven, total_u + unproven
        names += [f"{short(m)}: {x}" for x in un]
        src = f"proofs/{short(m)}/{REPORT}: equiv_status of {m} ({points} points)"
        rows.append((f"module_{short(m)}_proven", proven, src))
        rows.append((f"module_{short(m)}_unproven", unproven, src))
    head = [("unproven_points", total_u,
             f"the {len(kept)} modules' equiv_status, {total} points (equiv_make by name, "
             f"equiv_induct; the clock gates {ICG_CELL} and the kept child modules cut as "
             f"blackboxes; flops held at their reset value made constants); an undecided "
             f"point is unproven"),
            ("proven_points", total_p, f"the same reports, {total} points"),
            ("modules", len(kept), f"modules of {mode} (modules.txt), each proved")]
    return head + rows, names


def print_figures(rows, names, cost=None):
    for name, value, src in rows:
        print(f"{name} = {value}")
        print(f"from: {src}")
    for x in names:
        print(f"unproven: {x}")
    if cost:
        print(f"cpu_s = {cost['cpu_s']:.0f}")
        print(f"from: user + system time of every child process (os.times): the synthesis and "
              f"the proofs, {cost['jobs']} at once")
        print(f"wall_s = {cost['wall_s']:.0f}")
        print("from: wall time of the synthesis and the proofs")
    sys.stdout.flush()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    r.add_argument("--root", default=str(ROOT))
    r.add_argument("--jobs", type=int)
    r.add_argument("--flat", action="store_true",
                   help="the flow's synthesis as it runs (flat), proved whole (not in CI)")
    g = sub.add_parser("read")
    g.add_argument("out")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            if not a.out:
                raise EquivError("no run folder: give --out DIR, or run under signoff "
                                 "($SIGNOFF_DIR)")
            if a.jobs is not None and not 1 <= a.jobs <= JOBS_CAP:
                raise EquivError(f"--jobs {a.jobs}: 1 to {JOBS_CAP}")
            cost = run(a.out, Path(a.root).resolve(), a.jobs, a.flat)
            print_figures(*figures(a.out), cost)
        else:
            print_figures(*figures(a.out))
    except EquivError as e:
        print(f"equiv: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
