"""The register map as doc/registers.md gives it: the rows of its `## Map` table.

The logic bench (tb/logic_bench.py) takes the reset values and the time-outs that it checks
from this parse of the document, not from rtl/rafter_pkg.sv, so that the RTL and its register
document are held against each other. Standard library only.

A row is `| addr | name | access | reset | fields |`: addr `0x04`, or a range `0x20..0x2D`
whose name is `NAME_0..13` (one register an address, NAME_0 at the first); access `rw` or `ro`;
reset a decimal (`512`) or a hex (`0x0CA5`) number. Anything else in the table is an error
(RegmapError names the line): a table that can't be read must not pass as an empty map.
fields() reads one register's fields column (bit positions and names), for the benches that
write a field by its name (tb/logic_activity.py: CTRL.watch_off and CTRL.chk_off).
"""
import re
from pathlib import Path

ROW = re.compile(r"^\|\s*(0x[0-9A-Fa-f]+)(?:\.\.(0x[0-9A-Fa-f]+))?\s*\|\s*([A-Z][A-Z0-9_]*(?:_0\.\.\d+)?)\s*\|"
                 r"\s*(rw|ro)\s*\|\s*(0x[0-9A-Fa-f]+|\d+)\s*\|")


class RegmapError(ValueError):
    """The map table could not be read."""


def parse(text):
    """{address: (name, access, reset)} from the text of registers.md's `## Map` table."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "## Map")
    except StopIteration:
        raise RegmapError("no '## Map' section")
    regs = {}
    in_table = False
    for n, ln in enumerate(lines[start + 1:], start + 2):
        s = ln.strip()
        if s.startswith("## "):
            break
        if not s.startswith("|"):
            if in_table:
                break           # the table ended
            continue
        in_table = True
        if re.match(r"^\|\s*-", s) or re.match(r"^\|\s*addr\s*\|", s):
            continue            # the separator and the header
        m = ROW.match(s)
        if not m:
            raise RegmapError(f"line {n}: not a map row: {s[:80]!r}")
        a0 = int(m.group(1), 16)
        a1 = int(m.group(2), 16) if m.group(2) else a0
        name, access, reset = m.group(3), m.group(4), m.group(5)
        value = int(reset, 16) if reset.startswith("0x") else int(reset)
        if not 0 <= value <= 0xFFFF or a1 < a0 or a1 > 0x3F:
            raise RegmapError(f"line {n}: value or address out of range: {s[:80]!r}")
        if (a1 > a0) != name.endswith(f"_0..{a1 - a0}"):
            raise RegmapError(f"line {n}: range {a0:#04x}..{a1:#04x} and name {name} disagree")
        base = name.split("_0..")[0]
        for a in range(a0, a1 + 1):
            if a in regs:
                raise RegmapError(f"line {n}: address {a:#04x} given twice")
            regs[a] = (f"{base}_{a - a0}" if a1 > a0 else name, access, value)
    if not regs:
        raise RegmapError("the map table has no rows")
    return regs


FIELD = re.compile(r"\[(\d+)(?::(\d+))?\]\s*([a-z][a-z0-9_]*)")


def fields(text, name):
    """{field: (msb, lsb)} of one register's fields column in the `## Map` table, each field
    `[N] name ...` or `[M:N] name ...`, separated by ' · ' (CTRL: {'start': (0, 0), ...,
    'chk_off': (9, 9)}). A register with no row, a part that is not a field, or bits given twice
    is an error (RegmapError)."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "## Map")
    except StopIteration:
        raise RegmapError("no '## Map' section")
    section = []
    for ln in lines[start + 1:]:
        if ln.strip().startswith("## "):
            break
        section.append(ln)
    rows = [ln for ln in section
            if re.match(r"^\|\s*0x[0-9A-Fa-f]+\s*\|\s*" + re.escape(name) + r"\s*\|", ln.strip())]
    if len(rows) != 1:
        raise RegmapError(f"{len(rows)} map rows of {name}")
    col = rows[0].strip().strip("|").split("|")[4].strip()
    out, used = {}, set()
    for part in col.split("·"):
        m = FIELD.match(part.strip())
        if not m:
            raise RegmapError(f"{name}: {part.strip()[:40]!r} is not a field ([N] name)")
        msb = int(m.group(1))
        lsb = int(m.group(2)) if m.group(2) is not None else msb
        bits = set(range(lsb, msb + 1))
        if msb > 15 or lsb > msb or bits & used or m.group(3) in out:
            raise RegmapError(f"{name}: field {m.group(3)} [{msb}:{lsb}] out of range or twice")
        used |= bits
        out[m.group(3)] = (msb, lsb)
    return out


def field_mask(text, name, *names):
    """The register value with the one-bit fields `names` of register `name` set."""
    f = fields(text, name)
    v = 0
    for n in names:
        if n not in f or f[n][0] != f[n][1]:
            raise RegmapError(f"{name} has no one-bit field {n}")
        v |= 1 << f[n][0]
    return v


def load(path):
    return parse(Path(path).read_text())


def by_name(regs):
    """{name: (address, access, reset)}."""
    return {name: (a, acc, v) for a, (name, acc, v) in regs.items()}
