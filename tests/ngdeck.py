"""Running a test deck of tests/cases/ in ngspice at a locked corner (shared by the block tests).

A deck carries the tt header (`.include .../7nm_TT.pm`, `.temp 25`, `.param vdd=0.7`,
`.param rscale=1.0` and so on); deck_text() puts the corner's values in their place, each of
which must be found once. run_deck() runs it with one thread in a run folder outside the
repository, fails on any error in the log, and reads NAME.dat (written by `wrdata NAME.dat`),
which must reach the deck's stop time.
"""
import re
import subprocess
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CORNER = {  # model, temp, vdd, rscale, cscale, lscale (the locked corners)
    "tt": ("7nm_TT.pm", 25, 0.70, 1.00, 1.00, 1.00),
    "ss": ("7nm_SS.pm", 100, 0.665, 1.15, 1.15, 1.10),
    "ff": ("7nm_FF.pm", 0, 0.735, 0.85, 0.85, 0.90),
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"


def deck_text(name, corner, params=None, tstop_ps=None):
    s = (CASES / f"{name}.sp").read_text()
    m, temp, vdd, rs, cs, ls = CORNER[corner]
    subs = [(r"(?m)^\.include /opt/pdk/asap7/models/ngspice/7nm_TT\.pm$",
             f".include /opt/pdk/asap7/models/ngspice/{m}"),
            (r"(?m)^\.temp 25$", f".temp {temp}"),
            (r"(?m)^\.param vdd=0\.7$", f".param vdd={vdd}"),
            (r"(?m)^\.param rscale=1\.0$", f".param rscale={rs}"),
            (r"(?m)^\.param cscale=1\.0$", f".param cscale={cs}"),
            (r"(?m)^\.param lscale=1\.0$", f".param lscale={ls}")]
    for pat, rep in subs:
        s, n = re.subn(pat, rep, s)
        assert n == 1, (name, pat)
    s = s.replace(".include ../../spice/", f".include {REPO}/spice/")
    for k, v in (params or {}).items():
        s, n = re.subn(rf"(?m)^\.param {k}=.*$", f".param {k}={v}", s)
        assert n == 1, k
    if tstop_ps is not None:
        s, n = re.subn(r"(?m)^tran (\S+) \S+$", rf"tran \g<1> {tstop_ps:.1f}p", s)
        assert n == 1
    return s


def log_failures(log):
    """Lines of an ngspice log that fail a deck. A singular first matrix (latches' and dummy
    switches' internal nodes at the operating point) counts only if neither the gmin nor the
    source stepping after it completes."""
    lines = log.splitlines()
    return [l for i, l in enumerate(lines)
            if re.search(r"(?i)\berror\b|abort|timestep too small|undefined", l)
            or (re.search(r"(?i)singular", l)
                and not any(re.search(r"(?i)(gmin|source) stepping completed", x)
                            for x in lines[i + 1:i + 10]))]


def run_deck(run, name, corner="tt", params=None, tstop_ps=None):
    """Run a deck in the folder run; return its log and, if it writes NAME.dat, its columns."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    tag = f"{name}_{corner}"
    text = deck_text(name, corner, params, tstop_ps).replace(f"wrdata {name}.dat", f"wrdata {tag}.dat")
    (run / f"{tag}.sp").write_text(text)
    dat = run / f"{tag}.dat"
    if dat.exists():
        dat.unlink()
    p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / f"{tag}.log").write_text(log)
    assert p.returncode == 0, log[-2000:]
    bad = log_failures(log)
    assert not bad, bad[:5]
    out = {"log": log, "vdd": CORNER[corner][2]}
    if f"wrdata {tag}.dat" in text:
        tstop = float(re.search(r"(?m)^tran \S+ (\S+)p$", text).group(1)) * 1e-12
        with open(dat) as f:
            names = f.readline().split()
        d = np.loadtxt(dat, skiprows=1)
        assert d[-1, 0] >= 0.999 * tstop, f"run stopped at {d[-1, 0]}"
        out.update({n: d[:, i] for i, n in enumerate(names)})
    return out
