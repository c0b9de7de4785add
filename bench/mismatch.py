"""Seeded threshold mismatch of the comparators (bench code, not product IP).

The specification puts a fixed-seed threshold offset with 10 mV sigma on every comparator
device (BSIM-CMG `delvtrand`), drawn with numpy's `default_rng(seed)`; the lane uses seed 1.
The draws are made in one order that every bench shares, so that the fit of the model, the lane
and the mismatch bench see the same offsets for a seed:

    for bank in a, b:  for comparator k in 1..7:  for each transistor of spice/sa_comp.sp
    in the order of its instance lines:  rng.normal(0, SIGMA)

draws(seed) returns {(bank, k): {device: volts}}; alter_lines(draws, path) gives the ngspice
`alter` lines that set each device's delvtrand (the subcircuit's own dvt_NAME parameters
default to 0, so the alter is the whole offset).
"""
import os
import re

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SIGMA = 10e-3            # V, the specification's threshold mismatch of every comparator device
BANKS = ("a", "b")
COMPARATORS = range(1, 8)


def devices(sa_comp=os.path.join(ROOT, "spice", "sa_comp.sp")):
    """Transistor names of sa_comp in the order of their instance lines."""
    names = []
    inside = False
    with open(sa_comp) as f:
        for line in f:
            if re.match(r"(?i)^\.subckt\s+sa_comp\b", line):
                inside = True
            elif re.match(r"(?i)^\.ends", line):
                inside = False
            elif inside and re.match(r"^N\w+\s", line):
                names.append(line.split()[0])
    if not names:
        raise RuntimeError(f"no transistors found in {sa_comp}")
    return names


def draws(seed, sigma=SIGMA, names=None):
    names = names or devices()
    rng = np.random.default_rng(seed)
    out = {}
    for bank in BANKS:
        for k in COMPARATORS:
            out[(bank, k)] = {n: float(rng.normal(0.0, sigma)) for n in names}
    return out


def alter_lines(dv, path):
    """ngspice alter lines; path(bank, k) is the comparator's instance path, e.g.
    'xlane.xfa.xc3' for the lane's bank a comparator 3."""
    lines = []
    for (bank, k), devs in dv.items():
        for name, v in devs.items():
            lines.append(f"alter @n.{path(bank, k)}.{name.lower()}[delvtrand]={v:.6e}")
    return lines
