"""Behavioural Verilog models of the kit cells that a gate-level netlist uses, generated from the
Liberty files' functions, for a zero-delay Verilator run of the flow's netlist (tb/logic_bench.py
activity --netlist). The kit's own Verilog models use UDP tables, which Verilator does not take.

  python3 tb/gate_cells.py NETLIST OUT.v LIBERTY...

A combinational output is `assign PIN = FUNCTION;` (Liberty's * & + | ! ^ and juxtaposition as
AND); a flop with one ff group (clocked_on, next_state, clear, preset) is an always block on the
clock's rising edge and the asynchronous pins' active edges, clear first (clear_preset_var1 L,
as the kit's DFFASRHQNx1 has it; a negated clocked_on, as DFFLQx4's, on the falling edge); the
kit's clock gates (clock_gating_integrated_cell latch_posedge_precontrol) are the latch and AND
of that kind; a cell with no signal pin (taps) is an empty module. Any other
cell, or a cell that the Liberty files do not have, fails: no model is guessed.
"""
import gzip
import re
import sys
from pathlib import Path


class CellError(RuntimeError):
    pass


def _groups(text, kind):
    """(name, body) of each `kind (name) { ... }` group at any depth of text."""
    for m in re.finditer(r"\b" + kind + r"\s*\(\s*\"?([^\")\s]*)\"?\s*\)\s*\{", text):
        i, depth = m.end(), 1
        while depth:
            c = text[i]
            depth += (c == "{") - (c == "}")
            i += 1
        yield m.group(1), text[m.end():i - 1]


def _attr(body, name):
    m = re.search(r"\b" + name + r"\s*:\s*\"?([^\";\n]*)\"?\s*;", body)
    return m.group(1).strip() if m else None


def used_cells(netlist):
    """The cell types instantiated in a netlist written by OpenROAD (one instance a statement)."""
    text = Path(netlist).read_text()
    return sorted(set(re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+\\?\S+\s*\(", text, re.M))
                  - {"module", "input", "output", "wire", "assign", "endmodule"})


def read_cells(libs, wanted):
    """{cell: body} for the wanted cells, from the Liberty files (first one wins)."""
    found = {}
    for lib in libs:
        p = Path(lib)
        text = (gzip.open(p, "rt") if p.suffix == ".gz" else open(p)).read()
        # cut at each top-level `cell (` so that a cell's body is found without parsing the rest
        for m in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
            name = m.group(1)
            if name in wanted and name not in found:
                i, depth = m.end(), 1
                while depth:
                    c = text[i]
                    depth += (c == "{") - (c == "}")
                    i += 1
                found[name] = text[m.end():i - 1]
    return found


def vexpr(f, names):
    """A Liberty function as a Verilog expression over the names."""
    s = f.replace("&", "*").replace("|", "+")
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()!*+^']|\S", s)
    out, prev = [], None
    for t in toks:
        if t == "'":                          # postfix NOT of the last operand
            raise CellError(f"function {f!r}: postfix ' not handled")
        operand_start = t == "(" or t == "!" or re.match(r"[A-Za-z_]", t)
        if operand_start and prev is not None and (prev == ")" or re.match(r"[A-Za-z_0-9]", prev)):
            out.append("&")                   # juxtaposition is AND
        if re.match(r"[A-Za-z_]", t):
            if t not in names:
                raise CellError(f"function {f!r}: {t} is not a pin or state of the cell")
            out.append(t)
        elif t in "()^":
            out.append(t)
        elif t == "!":
            out.append("~")
        elif t == "*":
            out.append("&")
        elif t == "+":
            out.append("|")
        elif t in ("0", "1"):
            out.append(f"1'b{t}")
        else:
            raise CellError(f"function {f!r}: token {t!r}")
        prev = t
    return " ".join(out)


def icg_model(name, body):
    """The kit's integrated clock gate (clock_gating_integrated_cell latch_posedge_precontrol, the
    ICGx*: a statetable that Liberty states as its kind): the enable latch open while CLK is low,
    taking ENA | SE (SE, the test pin, on it as the cell's statetable has it), GCLK = CLK & IQ
    (its state_function). Only the pin names of that kind are taken; any other pin fails."""
    pins = {p: _attr(pb, "direction") for p, pb in _groups(body, "pin")}
    sig = {p: d for p, d in pins.items() if d in ("input", "output")}
    want = {"CLK": "input", "ENA": "input", "SE": "input", "GCLK": "output"}
    if sig != want:
        raise CellError(f"{name}: a clock gate with pins {sorted(sig.items())}, not CLK ENA SE GCLK")
    return "\n".join([
        f"module {name} (CLK, ENA, SE, GCLK);",
        "  input CLK;", "  input ENA;", "  input SE;", "  output GCLK;",
        "  reg IQ;",
        "  always @(CLK or ENA or SE)",
        "    if (!CLK) IQ <= ENA | SE;",
        "  assign GCLK = CLK & IQ;",
        "endmodule"])


def model(name, body):
    if _attr(body, "clock_gating_integrated_cell") == "latch_posedge_precontrol":
        return icg_model(name, body)
    pins = []
    for pin, pb in _groups(body, "pin"):
        pins.append((pin, _attr(pb, "direction") or "input", _attr(pb, "function")))
    if not pins:
        return f"module {name} ();\nendmodule"
    ffs = list(_groups(body, "ff"))
    if len(ffs) > 1 or list(_groups(body, "latch")) or list(_groups(body, "statetable")):
        raise CellError(f"{name}: more than one ff, or a latch or state table")
    lines = [f"module {name} ({', '.join(p for p, _, _ in pins)});"]
    for p, d, _ in pins:
        lines.append(f"  {'output' if d == 'output' else 'input'} {p};")
    names = {p for p, _, _ in pins}
    if ffs:
        vars_, fb = ffs[0]
        iq, iqn = [v.strip() for v in vars_.split(",")]
        clk, nxt = _attr(fb, "clocked_on"), _attr(fb, "next_state")
        clr, pre = _attr(fb, "clear"), _attr(fb, "preset")
        # clocked_on is one pin, or one pin negated (the falling-edge flops, e.g. DFFLQx4's "!CLK")
        mclk = re.fullmatch(r"(!?)\s*(\w+)", clk or "")
        if not mclk or not nxt:
            raise CellError(f"{name}: ff without a plain clocked_on and next_state")
        if clr and pre and _attr(fb, "clear_preset_var1") not in ("L", None):
            raise CellError(f"{name}: clear and preset with clear_preset_var1 "
                            f"{_attr(fb, 'clear_preset_var1')}")
        names |= {iq, iqn}
        lines.append(f"  reg {iq};")
        lines.append(f"  wire {iqn} = ~{iq};")
        edges = [f"{'negedge' if mclk.group(1) else 'posedge'} {mclk.group(2)}"]
        conds = []
        for level, expr in (("1'b0", clr), ("1'b1", pre)):
            if expr:
                m = re.fullmatch(r"(!?)\s*(\w+)", expr)
                if not m:
                    raise CellError(f"{name}: asynchronous pin {expr!r} not one pin")
                edges.append(f"{'negedge' if m.group(1) else 'posedge'} {m.group(2)}")
                conds.append((vexpr(expr, names), level))
        lines.append(f"  always @({' or '.join(edges)})")
        first = True
        for cond, level in conds:
            lines.append(f"    {'if' if first else 'else if'} ({cond}) {iq} <= {level};")
            first = False
        lines.append(f"    {'else ' if conds else ''}{iq} <= {vexpr(nxt, names)};")
    for p, d, f in pins:
        if d == "output":
            if f is None:
                raise CellError(f"{name}.{p}: an output without a function")
            lines.append(f"  assign {p} = {vexpr(f, names)};")
    lines.append("endmodule")
    return "\n".join(lines)


def generate(netlist, out, libs):
    cells = used_cells(netlist)
    bodies = read_cells(libs, set(cells))
    missing = [c for c in cells if c not in bodies]
    if missing:
        raise CellError(f"{netlist}: cells that no Liberty file has: {', '.join(missing)}")
    text = ("// generated by tb/gate_cells.py from the Liberty files' functions, for the cells of "
            f"{Path(netlist).name}\n\n" + "\n\n".join(model(c, bodies[c]) for c in cells) + "\n")
    Path(out).write_text(text)
    return cells


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    try:
        n = generate(sys.argv[1], sys.argv[2], sys.argv[3:])
    except CellError as e:
        sys.exit(f"gate_cells: {e}")
    print(f"{len(n)} cell models in {sys.argv[2]}")
