"""The logic bench's switching activity (tb/logic_bench.py activity): rtl/rafter_core trained on
the model in Verilator with the dump block of tb/rafter_tb.sv (+vcd=), one run a window, and the
per-bit activity of every DUT signal from each window's VCD.

Windows, counted in word clocks (clk_w_o) and seen at the ports only (tb/rafter_tb.sv):
  adapt    WORDS word clocks from SKIP words after STATUS first reads ADAPT on the bus (the
           LMS adapting; the train scenario polls STATUS, at one address, so the bus inputs
           hold still, and only STATUS's read data moves);
  trained  WORDS word clocks from the first word at which trained_o is high and the bus
           inputs have not changed for SKIP words (the train scenario's mission: bus idle);
  trained_chk_off  the same window of a run that writes CTRL.watch_off and CTRL.chk_off before
           the start (their bits from doc/registers.md's map, tb/regmap.py; the train scenario
           keeps CTRL's fields as written), so that
           in TRAINED the PRBS checker's clock is off (rtl/rafter_prbs_chk.sv): the logic in
           mission without the checker. Its checker registers (CHECKER_REGS) must not toggle
           within the window, and those of the trained window must.
Each run is the train scenario with a fixed seed and CTRL.flash2 (+flash2=1), the training that
the benches run, so that TRAINED is the flash's second mode (rafter_place, the DFE's scan and
the LMS's second rule as the lane runs them) and the runs train alike up to the window
(CTRL.watch_off and chk_off act in TRAINED only); the adapt window lies in the first mode's
ADAPT, before the switch.

Written into the run folder, for each window: WINDOW.vcd (Verilator's VCD of the whole bench,
its identifier codes that began with '#' renamed, hash_free_ids; OpenSTA's read_vcd takes the
DUT's ports from it) and activity_WINDOW.txt, generated here: one
line a bit of every signal under rafter_tb.dut, `NAME TOGGLES HIGH_PS`, NAME relative to the
DUT with '.' between scopes and the bit in brackets (u_lms.inc_q[5]; packed arrays are flat, as
in Yosys's names), TOGGLES the transitions within the window and HIGH_PS the time it was 1 (the
first value, at the window's start, counts no transition: OpenSTA's read_vcd does the same).
"""
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regmap  # noqa: E402  (tb/regmap.py: doc/registers.md's map table)

WINDOWS = ("adapt", "trained", "trained_chk_off")
# the tb's window (+vcd_window=) and the extra plusargs of each run
TB_WINDOW = {"adapt": "adapt", "trained": "trained", "trained_chk_off": "trained"}
CHK_OFF_FIELDS = ("watch_off", "chk_off")    # of CTRL, written before the start
DOC_REGS = Path(__file__).resolve().parents[1] / "doc" / "registers.md"
# the checker's registers whose toggles tell whether its clock ran (names as in the tables)
CHECKER_REGS = re.compile(r"^u_prbs\.(bits_q|errors_q|hist_q|lock_q|cnt_q|nerr_q)(\[\d+\])?$")
WORDS = 2048                  # word clocks a window
SKIP = 16                     # word clocks after the trigger (see above)
RUN_TIMEOUT = 900             # seconds for one run (the train scenario takes about 1 s)
SCOPE = ("rafter_tb", "dut")  # the DUT's scope in the VCD (read_vcd -scope rafter_tb/dut)
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class ActivityError(RuntimeError):
    """A run, a VCD or a window that failed: no activity file is written."""


def _bit_names(name, width, rng):
    """The names of a VCD variable's bits, index 0 = the value's least significant bit."""
    if rng is None:
        if width != 1:
            raise ActivityError(f"VCD variable {name}: {width} bits without a range")
        return [name]
    m = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", rng)
    if not m:
        raise ActivityError(f"VCD variable {name}: range {rng!r} not understood")
    msb = int(m.group(1))
    lsb = int(m.group(2)) if m.group(2) is not None else msb
    if abs(msb - lsb) + 1 != width:
        raise ActivityError(f"VCD variable {name}{rng}: {width} bits")
    step = 1 if msb >= lsb else -1
    # bit 0 of the value is the lsb's index
    return [f"{name}[{lsb + step * i}]" for i in range(width)]


def vcd_activity(path, scope=SCOPE):
    """Per-bit activity of the variables under scope in a VCD file: returns (t_min, t_max,
    {bit name: [toggles, high time]}), times in the file's units (ps here, checked)."""
    ids = {}        # id -> list of bit-name lists (aliases share an id)
    stack = []
    timescale = None
    with open(path) as fh:
        header = []
        for ln in fh:
            header.append(ln)
            s = ln.split()
            if not s:
                continue
            if s[0] == "$scope":
                stack.append(s[2])
            elif s[0] == "$upscope":
                stack.pop()
            elif s[0] == "$var":
                # $var TYPE WIDTH ID NAME [RANGE] $end
                if tuple(stack[:len(scope)]) != tuple(scope) or s[1] == "real":
                    continue
                width, vid, name = int(s[2]), s[3], s[4]
                rng = s[5] if len(s) > 6 and s[5].startswith("[") else None
                full = ".".join(stack[len(scope):] + [name])
                ids.setdefault(vid, []).append(_bit_names(full, width, rng))
            elif s[0] == "$timescale":
                text = " ".join(s[1:])
                while "$end" not in text:
                    text += " " + next(fh).strip()
                timescale = text.replace("$end", "").replace(" ", "")
            elif s[0] == "$enddefinitions":
                break
        if timescale not in ("1ps",):
            raise ActivityError(f"{path}: timescale {timescale!r}, not 1ps")
        if not ids:
            raise ActivityError(f"{path}: no variable under {'.'.join(scope)}")
        width = {v: len(n[0]) for v, n in ids.items()}
        prev = {}                       # id -> value (int), after the first one
        tog = {v: [0] * w for v, w in width.items()}
        high = {v: [0] * w for v, w in width.items()}
        rise = {v: [0] * w for v, w in width.items()}
        t = None
        t_min = None
        for ln in fh:
            c = ln[0]
            if c == "#":
                t = int(ln[1:])
                if t_min is None:
                    t_min = t
                continue
            if c in "01xzXZ":
                val, vid = (1 if c == "1" else 0), ln[1:].strip()
            elif c in "bB":
                bits, vid = ln[1:].split()
                val = int(bits.replace("x", "0").replace("z", "0").replace("X", "0")
                          .replace("Z", "0"), 2)
            else:
                continue                # $dumpvars, $end, real values, comments
            if vid not in width:
                continue
            if t is None:
                raise ActivityError(f"{path}: a value before the first time stamp")
            old = prev.get(vid)
            if old is None:             # the first value: no transition
                prev[vid] = val
                r = rise[vid]
                b = 0
                v = val
                while v:
                    if v & 1:
                        r[b] = t
                    v >>= 1
                    b += 1
                continue
            diff = old ^ val
            if not diff:
                continue
            prev[vid] = val
            tg, hi, r = tog[vid], high[vid], rise[vid]
            b = 0
            while diff:
                if diff & 1:
                    tg[b] += 1
                    if (val >> b) & 1:
                        r[b] = t
                    else:
                        hi[b] += t - r[b]
                diff >>= 1
                b += 1
        t_max = t
    if t_min is None or t_max is None or t_max <= t_min:
        raise ActivityError(f"{path}: no time span (first {t_min}, last {t_max})")
    missing = [n[0][0] for v, n in ids.items() if v not in prev]
    if missing:
        raise ActivityError(f"{path}: {len(missing)} variables with no value, e.g. {missing[:3]}")
    table = {}
    for vid, names in ids.items():
        val = prev[vid]
        for b in range(width[vid]):
            h = high[vid][b] + ((t_max - rise[vid][b]) if (val >> b) & 1 else 0)
            for bits in names:
                table[bits[b]] = [tog[vid][b], h]
    return t_min, t_max, table


def write_table(path, window, facts, t_min, t_max, table):
    with open(path, "w") as fh:
        fh.write("# generated by tb/logic_bench.py activity (tb/logic_activity.py) from "
                 f"{window}.vcd: one line a bit, NAME TOGGLES HIGH_PS\n")
        for k, v in facts.items():
            fh.write(f"# {k} = {v}\n")
        fh.write(f"window {window}\n")
        fh.write(f"from_ps {t_min}\n")
        fh.write(f"to_ps {t_max}\n")
        for name in sorted(table):
            tg, h = table[name]
            fh.write(f"{name} {tg} {h}\n")


def read_table(path):
    """An activity file back: (window, from_ps, to_ps, {name: (toggles, high_ps)})."""
    head, table = {}, {}
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        s = ln.split()
        if len(s) == 2:
            head[s[0]] = s[1]
        elif len(s) == 3:
            table[s[0]] = (int(s[1]), int(s[2]))
        else:
            raise ActivityError(f"{path}: line {ln!r}")
    for k in ("window", "from_ps", "to_ps"):
        if k not in head:
            raise ActivityError(f"{path}: no {k} line")
    return head["window"], int(head["from_ps"]), int(head["to_ps"]), table


def run_window(exe, out, window, ami, channel, seed, words, skip):
    """One train run with the dump block on: returns its printed vcd_* values."""
    vcd = out / f"{window}.vcd"
    if vcd.exists():
        vcd.unlink()
    cmd = [str(exe), "+mode=train", f"+ami={ami}", f"+channel={channel}", f"+seed={seed}",
           f"+vcd={vcd}", f"+vcd_window={TB_WINDOW[window]}", f"+vcd_words={words}",
           f"+vcd_skip={skip}", "+flash2=1"] + extra_args(window)
    log = out / f"activity_{window}.log"
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=RUN_TIMEOUT, cwd=out)
    except subprocess.TimeoutExpired:
        raise ActivityError(f"{window}: the bench run timed out after {RUN_TIMEOUT} s")
    log.write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    vals = {}
    for ln in r.stdout.splitlines():
        m = LINE.match(ln)
        if m:
            vals[m.group(1)] = m.group(2)
    if r.returncode != 0:
        raise ActivityError(f"{window}: bench exited {r.returncode} (log {log})")
    if vals.get("vcd_end") != TB_WINDOW[window]:
        raise ActivityError(f"{window}: the window did not end (no vcd_end; log {log}): did the "
                            f"logic reach it? state {vals.get('state', '?')}")
    if not vcd.is_file():
        raise ActivityError(f"{window}: no {vcd} (was the bench built with --trace?)")
    if int(vals["vcd_words"]) != words:
        raise ActivityError(f"{window}: {vals['vcd_words']} word clocks, not {words}")
    if window == "adapt":
        # only ADAPT read on the bus within the window
        if vals["vcd_states_read"] != str(1 << 2) or vals["vcd_trained_port"] != "0":
            raise ActivityError(f"adapt: STATUS read states mask {vals['vcd_states_read']} "
                                f"within the window (ADAPT alone is {1 << 2}; log {log})")
    elif (vals["vcd_bus_changes"] != "0" or vals["vcd_trained_port"] != "1"
          or vals["vcd_fail_port"] != "0"):
        raise ActivityError(f"trained: {vals['vcd_bus_changes']} bus changes, trained_o "
                            f"{vals['vcd_trained_port']}, fail_o {vals['vcd_fail_port']} at "
                            f"the window's end (log {log})")
    renamed = hash_free_ids(vcd)
    if renamed:
        print(f"# {window}.vcd: {renamed} identifier codes that began with '#' renamed")
    return vals


def _id_codes():
    """VCD identifier codes in order, none beginning with '#': printable ASCII 33..126."""
    chars = [chr(c) for c in range(33, 127)]
    first = [c for c in chars if c != "#"]
    n = 1
    while True:
        for head in first:
            if n == 1:
                yield head
            else:
                for tail in _tails(chars, n - 1):
                    yield head + tail
        n += 1


def _tails(chars, n):
    if n == 0:
        yield ""
        return
    for c in chars:
        for t in _tails(chars, n - 1):
            yield c + t


def hash_free_ids(path):
    """Rename, in place, every identifier code of the VCD file that begins with '#' (legal VCD,
    and Verilator gives them out in order) to an unused one that does not. OpenSTA's read_vcd
    takes a token beginning with '#' for a time stamp, so a vector or real value change of such
    a signal ("b0101 #!", "r0 #!") stops it with `stoll`, and whether a design meets it depends
    only on how many signals come before (the typical session of flow/flow.py failed so on
    adapt.vcd of 56f1641, whose comp_t[3] of the bench was "#!"). Returns how many were renamed."""
    path = Path(path)
    lines = path.read_text().split("\n")
    used, bad = set(), []
    end = None
    for i, ln in enumerate(lines):
        s = ln.split()
        if s and s[0] == "$var" and len(s) >= 5:
            used.add(s[3])
            if s[3].startswith("#") and s[3] not in bad:
                bad.append(s[3])
        elif s and s[0] == "$enddefinitions":
            end = i
            break
    if end is None:
        raise ActivityError(f"{path}: no $enddefinitions")
    if not bad:
        return 0
    fresh = (c for c in _id_codes() if c not in used)
    new = {b: next(fresh) for b in bad}
    for i in range(end):
        s = lines[i].split()
        if s and s[0] == "$var" and s[3] in new:
            s[3] = new[s[3]]
            lines[i] = " " + " ".join(s)
    for i in range(end + 1, len(lines)):
        ln = lines[i]
        c = ln[:1]
        if c in ("b", "B", "r", "R"):
            sp = ln.split()
            if len(sp) == 2 and sp[1] in new:
                lines[i] = f"{sp[0]} {new[sp[1]]}"
        elif c in ("0", "1", "x", "z", "X", "Z") and ln[1:].strip() in new:
            lines[i] = c + new[ln[1:].strip()]
    path.write_text("\n".join(lines))
    return len(bad)


def chk_off_ctrl():
    """(address, value) of the CTRL write of the trained_chk_off window, from the document."""
    text = DOC_REGS.read_text()
    addr = regmap.by_name(regmap.parse(text))["CTRL"][0]
    return addr, regmap.field_mask(text, "CTRL", *CHK_OFF_FIELDS)


def extra_args(window):
    """The plusargs of a window's run beyond the train scenario's own."""
    if window == "trained_chk_off":
        addr, value = chk_off_ctrl()
        return [f"+w0={addr:02X}{value:04X}"]
    return []


def checker_toggles(table):
    """The toggles of the PRBS checker's registers (CHECKER_REGS) in a window's table."""
    return sum(tg for name, (tg, _) in table.items() if CHECKER_REGS.match(name))


def check_checker(window, table):
    """The checker's register toggles of a window's table, checked: none in trained_chk_off
    (its clock off), some in trained (its clock on). Returns the count."""
    checker = checker_toggles(table)
    if window == "trained_chk_off" and checker != 0:
        raise ActivityError(f"{window}: the checker's registers toggled {checker} times with "
                            f"its clock off (CTRL 0x{chk_off_ctrl()[1]:04X})")
    if window == "trained" and checker == 0:
        raise ActivityError(f"{window}: the checker's registers did not toggle (no "
                            f"{CHECKER_REGS.pattern} in the table, or a checker that stands)")
    return checker


def gate_design(a, out):
    """The sources of a gate-level build: the package (the bench imports it), the cell models
    generated from the Liberty files (tb/gate_cells.py, into OUT/gate_cells.v) and the netlist."""
    import gate_cells
    netlist = Path(a.netlist).resolve()
    if not netlist.is_file():
        raise ActivityError(f"{netlist} missing")
    if not a.liberty:
        raise ActivityError("--netlist needs --liberty (the Liberty files of its cells)")
    cells = out / "gate_cells.v"
    try:
        gate_cells.generate(netlist, cells, a.liberty)
    except gate_cells.CellError as e:
        raise ActivityError(f"cell models: {e}")
    return [Path(__file__).resolve().parents[1] / "rtl" / "rafter_pkg.sv", cells, netlist]


def add_register_bits(table, span):
    """A gate-level table names pins (INSTANCE.PIN) and nets; the session maps each register by
    its RTL bit (u_lms.inc_q[5]$_DFF_PN0_ is u_lms.inc_q[5]): that bit is the complement of the
    flop's QN (the same toggles, the time high the rest of the span), added here unless a net has
    the name already (that net is then the bit). Returns how many were added."""
    added = 0
    for name in list(table):
        m = re.fullmatch(r"(.*)\$_[A-Za-z0-9_]+\.QN", name)
        if m and m.group(1) not in table:
            tg, h = table[name]
            table[m.group(1)] = [tg, span - h]
            added += 1
    return added


def cmd_activity(a, exe):
    out = Path(a.out).resolve()
    ami, channel = Path(a.ami).resolve(), Path(a.channel).resolve()
    for f in (ami, channel):
        if not f.is_file():
            raise ActivityError(f"{f} missing")
    t0 = time.time()
    for window in WINDOWS:
        v = run_window(exe, out, window, ami, channel, a.seed, a.words, SKIP)
        t_min, t_max, table = vcd_activity(out / f"{window}.vcd")
        if a.netlist:
            add_register_bits(table, t_max - t_min)
        if t_min != int(v["vcd_from_ps"]) or abs(t_max - int(v["vcd_to_ps"])) > 1000:
            raise ActivityError(f"{window}.vcd spans {t_min} to {t_max} ps, the window "
                                f"{v['vcd_from_ps']} to {v['vcd_to_ps']}")
        facts = {"design": (f"gate-level {Path(a.netlist).name}, zero delay" if a.netlist
                            else "rtl"),
                 "model": ami.name, "channel": channel.name, "seed": a.seed,
                 "first_word": v["vcd_first_word"], "words": v["vcd_words"],
                 "skip": SKIP, "bus_changes": v["vcd_bus_changes"],
                 "states_read": v["vcd_states_read"]}
        checker = check_checker(window, table)
        facts["checker_toggles"] = checker
        write_table(out / f"activity_{window}.txt", window, facts, t_min, t_max, table)
        per_word = (t_max - t_min) / int(v["vcd_words"])
        moving = [n for n, (tg, _) in table.items() if tg]
        toggles = sum(tg for tg, _ in table.values())
        print(f"activity_{window}_first_word = {v['vcd_first_word']}")
        print(f"activity_{window}_words = {v['vcd_words']}")
        print(f"activity_{window}_word_ps = {per_word:.3f}")
        print(f"activity_{window}_bits = {len(table)}")
        print(f"activity_{window}_bits_toggling = {len(moving)}")
        print(f"activity_{window}_toggles_per_word = {toggles / int(v['vcd_words']):.2f}")
        print(f"activity_{window}_checker_toggles = {checker}")
        print(f"from: {window}.vcd of rafter_tb train, model {ami.name}, seed {a.seed}, "
              f"{v['vcd_words']} word clocks from word {v['vcd_first_word']}; "
              f"activity_{window}.txt")
    print(f"# activity runs took {time.time() - t0:.0f} s; files in {out}")
    return 0
