"""RAFTER equaliser budget: the transformer-feedback amplifier of Lu and Liu (TCAS-II, 2009).

The half circuit (Fig. 3 of the reference): the input node Vin, the gate Vg, the output Vout;
the transformer (Lf from Vout to Vin, Lg from Vin to Vg, mutual inductance M) replaced by its
Pi network (2)-(4): Lf,pi from Vin to Vout, Lg,pi from Vin to Vg, M,pi from Vg to Vout; Rf
from Vin to Vout; Rd and Cd from Vout to ground; Cgs from Vg to ground and Cgd from Vg to Vout;
gm*Vg drawn from Vout. KCL at Vg and Vout, (5) and (6), gives (7):

    H(s) = Vout/Vin = (a0 + a1 s + a2 s^2 + a3 s^3) / (b0 + b1 s + b2 s^2 + b3 s^3 + b4 s^4)

with the coefficients (28)-(35). The reference's text here is an OCR copy, and its signs were
derived again from (5) and (6) (with sympy, outside the project) and checked against ngspice
AC (bench/frontend.py, figure budget_error_db):
  - (4) is M,pi = -(Lf*Lg - M^2)/M: the minus sign follows from the lemmas (13)-(15), which
    make the T equivalent of the Pi network Lf + M, Lg + M and -M (the windings aid along
    Vout -> Vin -> Vg, so that Vout to Vg sees Lf + Lg + 2M, as in (18)).
  - In (29), (31), (32), (34) the terms with Rd but without Rf take the other sign than the
    copy prints: a1 = Rd Lf,pi (Lg,pi + M,pi - gm Rf M,pi), a3 = +Rd Lf,pi Lg,pi M,pi (Cgd +
    Cgs), b1 = Lf,pi [Rf (Lg,pi + gm Rd Lg,pi + M,pi) + Rd (Lg,pi + M,pi)],
    b3 = Lf,pi Lg,pi M,pi [Rf (Cgd + gm Rd Cgd + Cgs) + Rd (Cgd + Cgs)]. The printed set is
    this one with Rf replaced by -Rf (the Rf current of (6) taken the other way).
  - Hence the closed forms: the dominant zero (16) is in the right half plane,
    N(s) ~ a0 (1 - s/wz1) with wz1 = Rf / (gm Rf (Lf + M) - Lf) (the high-frequency path is
    the inverting common source; at DC Lf makes the gain +1), and the damping (17) is
    zeta = [Rf (Lf - gm Rd M) + Rd Lf] / (2 Rd Rf sqrt(Lf (Cd + Cgd) + Lg (Cgd + Cgs)
    + 2 M Cgd)), with wn from (18) unchanged.
  - The stability bounds (26) Rf > Rd Lf / (Lf - gm Rd M) and (27) M < Lf (Rf - Rd) /
    (gm Rd Rf) are the reference's (the figures rf_over_min and m_max_over_m of the sign-off
    use them as printed). They make Rf (Lf - gm Rd M) - Rd Lf positive, which is more than
    zeta > 0 needs: they are sufficient, and conservative by the 2 Rd Lf term; with Rf
    infinite both reduce to the exact condition gm Rd M < Lf of (25). For the shipped values
    at tt, the poles of the full lossless (7) reach the right half plane at M = 7.7 nH, between
    (27)'s 7.4 nH and the second-order 9.1 nH (shipped M = 3.76 nH).

Inductor loss. RAFTER's inductors have a series resistance (Q = 10 at 6 GHz). The equations
(2)-(7), (28)-(35) hold for any branch impedance, so the budget evaluates them at each
frequency with the complex "inductances" Lf + Rsf/s and Lg + Rsg/s (the impedance of each
winding divided by s); with Rsf = Rsg = 0 this is the reference's lossless form exactly, which
is what the closed forms (16)-(18), the bounds and the poles use.

Symbols of the netlist: Rd is the output load resistance (the designed Rd in parallel with the
transistor's 1/gds), Cd the capacitance from the drain to ground (transistor cdd - cgd, the
designed Cdx, the wire and the rx_buf input), Cgs the gate's capacitance to ground (cgs, the
designed Cgx and the wire), Cgd the transistor's cgd. bench/frontend.py reads gm, gds, cgs,
cgd, cdd from an ngspice op of the CTLE in circuit, the load from ngspice AC, and every
passive from the netlist text with the corner's scales.

Run `python model/budget.py` for the sizing (it prints the chosen values and why).
"""
import math
import re

import numpy as np

try:                                    # control is used for the lossless transfer function
    import control
except ImportError:                     # pragma: no cover - the venv has it
    control = None

F6 = 6e9                                # Nyquist of 12 GBd
W6 = 2 * math.pi * F6
QMAX = 10.0                             # inductor quality factor at 6 GHz, no better than this


# ---------------------------------------------------------------------------------------------
# the reference's equations
# ---------------------------------------------------------------------------------------------
def pi_network(Lf, Lg, M):
    """(2)-(4): Pi equivalent of the transformer. Returns (Lf_pi, Lg_pi, M_pi)."""
    d = Lf * Lg - M * M
    Lf_pi = d / (Lg + M)                # (2)
    Lg_pi = d / (Lf + M)                # (3)
    M_pi = -d / M                       # (4), sign from (13)-(15)
    return Lf_pi, Lg_pi, M_pi


def coefficients(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    """(28)-(35): a = [a0..a3], b = [b0..b4] of (7), signs as derived (module docstring).

    Lf and Lg may be complex arrays (a lossy winding: L + R/s at s); the rest are scalars.
    """
    Lfp, Lgp, Mp = pi_network(Lf, Lg, M)
    a0 = Rd * Rf * (Lfp + Lgp + Mp)                                            # (28)
    a1 = Rd * Lfp * (Lgp + Mp - gm * Rf * Mp)                                  # (29)
    a2 = Rd * Rf * Mp * (Lfp * Cgd + Lgp * Cgd + Lgp * Cgs)                    # (30)
    a3 = Rd * Lfp * Lgp * Mp * (Cgd + Cgs)                                     # (31)
    b0 = a0                                                                    # (28)
    b1 = Lfp * (Rf * (Lgp + gm * Rd * Lgp + Mp) + Rd * (Lgp + Mp))             # (32)
    b2 = Rd * Rf * (Lfp * Lgp * (Cd + Cgs) + Lfp * Mp * (Cd + Cgd)
                    + Lgp * Mp * (Cgd + Cgs))                                  # (33)
    b3 = Lfp * Lgp * Mp * (Rf * (Cgd + gm * Rd * Cgd + Cgs) + Rd * (Cgd + Cgs))  # (34)
    b4 = Rd * Rf * Lfp * Lgp * Mp * (Cd * Cgd + Cd * Cgs + Cgd * Cgs)          # (35)
    return [a0, a1, a2, a3], [b0, b1, b2, b3, b4]


def transfer(f, Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd, Rsf=0.0, Rsg=0.0):
    """(7) at the frequencies f (Hz): Vout/Vin, complex. Rsf, Rsg: series resistance of the
    windings (the budget then uses Lf + Rsf/s and Lg + Rsg/s in (2)-(4))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    a, b = coefficients(Lf + Rsf / s, Lg + Rsg / s, M, Rf, Rd, gm, Cgs, Cgd, Cd)
    num = sum(ak * s ** k for k, ak in enumerate(a))
    den = sum(bk * s ** k for k, bk in enumerate(b))
    return num / den


def tf(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    """The lossless (7) as a python-control TransferFunction (coefficients normalised by b0)."""
    a, b = coefficients(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd)
    a = np.array(a, dtype=float) / b[0]
    b = np.array(b, dtype=float) / b[0]
    if control is None:                 # pragma: no cover
        raise RuntimeError("python-control is not installed")
    return control.TransferFunction(a[::-1], b[::-1])


def poles(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    """Roots of D(s) of the lossless (7) (rad/s)."""
    _, b = coefficients(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd)
    return np.roots(np.array(b[::-1], dtype=float))


def zeros(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    a, _ = coefficients(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd)
    return np.roots(np.array(a[::-1], dtype=float))


def wz1(Lf, M, Rf, gm):
    """(16): the dominant zero, at s = +wz1 (right half plane) when gm Rf (Lf + M) > Lf."""
    return Rf / (gm * Rf * (Lf + M) - Lf)


def wn(Lf, Lg, M, Cgs, Cgd, Cd):
    """(18)."""
    return 1.0 / math.sqrt(Lf * (Cd + Cgd) + Lg * (Cgd + Cgs) + 2 * M * Cgd)


def zeta(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    """(17) as derived: b1 / (2 sqrt(b0 b2)) of the lossless (7)."""
    root = math.sqrt(Lf * (Cd + Cgd) + Lg * (Cgd + Cgs) + 2 * M * Cgd)
    return (Rf * (Lf - gm * Rd * M) + Rd * Lf) / (2 * Rd * Rf * root)


def zeta_printed(Lf, Lg, M, Rf, Rd, gm, Cgs, Cgd, Cd):
    """(17) as the reference prints it (its sign of Rd Lf): zero exactly on the bounds."""
    root = math.sqrt(Lf * (Cd + Cgd) + Lg * (Cgd + Cgs) + 2 * M * Cgd)
    return (Rf * (Lf - gm * Rd * M) - Rd * Lf) / (2 * Rd * Rf * root)


def rf_min(Lf, M, Rd, gm):
    """(26): Rf > Rd Lf / (Lf - gm Rd M); infinite when gm Rd M >= Lf (no Rf is enough)."""
    den = Lf - gm * Rd * M
    return Rd * Lf / den if den > 0 else math.inf


def m_max(Lf, Rf, Rd, gm):
    """(27): M < Lf (Rf - Rd) / (gm Rd Rf)."""
    return Lf * (Rf - Rd) / (gm * Rd * Rf)


def bounds(Lf, M, Rf, Rd, gm):
    """Figures rf_over_min = Rf / Rf_min and m_max_over_m = M_max / M."""
    rmin = rf_min(Lf, M, Rd, gm)
    return {"rf_min": rmin, "rf_over_min": Rf / rmin if rmin > 0 else math.inf,
            "m_max": m_max(Lf, Rf, Rd, gm), "m_max_over_m": m_max(Lf, Rf, Rd, gm) / M}


# ---------------------------------------------------------------------------------------------
# the netlist's values (spice/ctle.sp as it is simulated) and the corner's header
# ---------------------------------------------------------------------------------------------
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?"
                  r"[a-z]*(?![A-Za-z_0-9])", re.I)


def spice_number(text):
    """A SPICE number with an optional scale suffix ('13n', '7k', '1.5e-16')."""
    m = _NUM.fullmatch(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    v = float(m.group(1) + (m.group(2) or ""))
    return v * _SUFFIX.get((m.group(3) or "").lower(), 1.0)


def spice_eval(expr, names):
    """Value of a SPICE value field: a number or a {expression} over the given names."""
    expr = expr.strip()
    if not (expr.startswith("{") and expr.endswith("}")):
        return spice_number(expr)
    body = _NUM.sub(lambda m: repr(spice_number(m.group(0))), expr[1:-1])
    if re.search(r"[^\w\s.+\-*/()]", body) or "__" in body:
        raise ValueError(f"expression not understood: {expr}")
    return float(eval(body, {"__builtins__": {}}, dict(names)))  # noqa: S307 - checked above


def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [ln.lower() for ln in out]


def read_header(path):
    """The corner's .param values and .temp of a sign-off header."""
    with open(path) as f:
        lines = spice_lines(f.read())
    params, temp, model = {}, None, None
    for ln in lines:
        if ln.startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln[6:]):
                params[k] = spice_eval(v, params)
        elif ln.startswith(".temp"):
            temp = float(ln.split()[1])
        elif ln.startswith(".include") and ".pm" in ln:
            model = ln.split()[1]
    params["temp"] = temp
    params["model"] = model
    return params


def read_subckt(text, name):
    """(ports, default parameters, element lines) of .subckt name in a netlist text."""
    lines = spice_lines(text)
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok[0] == ".subckt" and tok[1] == name:
            rest = ln.split(None, 2)[2] if len(tok) > 2 else ""
            m = re.search(r"\w+\s*=", rest)
            ports = (rest[:m.start()] if m else rest).split()
            defaults = dict(re.findall(r"(\w+)\s*=\s*([^\s=]+)", rest[m.start():] if m else ""))
            body = []
            for ln2 in lines[i + 1:]:
                if ln2.startswith(".ends"):
                    return ports, defaults, body
                body.append(ln2)
    raise ValueError(f".subckt {name} not found")


def ctle_values(netlist_text, header):
    """The passives and the transistor of side p of spice/ctle.sp at the corner of header
    (a dict from read_header): element values evaluated from the netlist text."""
    ports, defaults, body = read_subckt(netlist_text, "ctle")
    names = {k: v for k, v in header.items() if isinstance(v, float)}
    names["wscale"] = 1.0
    for k, v in defaults.items():
        names[k] = spice_eval(v, names)
    el = {}
    for ln in body:
        tok = ln.split()
        el[tok[0]] = tok
    inp, inn, outp = ports[0], ports[1], ports[2]

    def val(n):
        return spice_eval(el[n][-1] if n[0] == "k" else el[n][3], names)

    def find(kind, a, b):
        hits = [n for n, t in el.items() if n[0] == kind and {t[1], t[2]} == {a, b}]
        if len(hits) != 1:
            raise ValueError(f"ctle: expected one {kind} between {a} and {b}, found {hits}")
        return hits[0]

    # the transistor of side p: drain on outp
    mos = [n for n, t in el.items() if n[0] == "n" and t[1] == outp]
    if len(mos) != 1:
        raise ValueError(f"ctle: expected one transistor with its drain on {outp}")
    n1 = el[mos[0]]
    gate = n1[2]
    nfin = int(re.search(r"nfin\s*=\s*(\d+)", " ".join(n1)).group(1))
    # Lf: outp -> xf, Rsf: xf -> inp; Lg: xg -> gate, Rsg: inp -> xg
    lf_name = [n for n, t in el.items() if n[0] == "l" and t[1] == outp][0]
    xf = el[lf_name][2]
    lg_name = [n for n, t in el.items() if n[0] == "l" and t[2] == gate][0]
    xg = el[lg_name][1]
    k_name = [n for n, t in el.items() if n[0] == "k" and {t[1], t[2]} == {lf_name, lg_name}][0]
    rd_name = [n for n, t in el.items() if n[0] == "r" and outp in t[1:3] and "vdd" in t[1:3]][0]
    cdx = [n for n, t in el.items() if n[0] == "c" and t[1:3] == [outp, "vss"]]
    cgx = [n for n, t in el.items() if n[0] == "c" and t[1:3] == [gate, "vss"]]
    cap = {n: val(n) for n in cdx + cgx}
    cw_out = sum(v for n, v in cap.items() if n in cdx and n.startswith("cw"))
    cd_designed = sum(v for n, v in cap.items() if n in cdx and not n.startswith("cw"))
    cw_g = sum(v for n, v in cap.items() if n in cgx and n.startswith("cw"))
    cg_designed = sum(v for n, v in cap.items() if n in cgx and not n.startswith("cw"))
    Lf = val(lf_name)
    Lg = val(lg_name)
    k = val(k_name)
    return {
        "Lf": Lf, "Lg": Lg, "k": k, "M": k * math.sqrt(Lf * Lg),
        "Rsf": val(find("r", xf, inp)), "Rsg": val(find("r", inp, xg)),
        "Rf": val(find("r", outp, inp)), "Rd_designed": val(rd_name),
        "Cdx": cd_designed, "Cgx": cg_designed, "cw_out": cw_out, "cw_gate": cw_g,
        "nfin": nfin, "model": n1[5], "device": mos[0], "gate": gate,
        "defaults": {k2: names[k2] for k2 in defaults},
    }


def paper_symbols(vals, op, c_load):
    """The reference's symbols from the netlist values, the op of the transistor (gm, gds, cgs,
    cgd, cdd) and the load on the output (rx_buf input and wire, F)."""
    return {
        "Lf": vals["Lf"], "Lg": vals["Lg"], "M": vals["M"], "Rf": vals["Rf"],
        "Rd": 1.0 / (1.0 / vals["Rd_designed"] + op["gds"]),
        "gm": op["gm"],
        "Cgs": op["cgs"] + vals["Cgx"] + vals["cw_gate"],
        "Cgd": op["cgd"],
        "Cd": (op["cdd"] - op["cgd"]) + vals["Cdx"] + vals["cw_out"] + c_load,
    }


PAPER = ("Lf", "Lg", "M", "Rf", "Rd", "gm", "Cgs", "Cgd", "Cd")


def budget_gain(f, sym, vals=None):
    """H (complex) of (7) for the paper symbols, with the windings' series resistance of vals
    (none if vals is None: the reference's lossless form)."""
    rs = {} if vals is None else {"Rsf": vals["Rsf"], "Rsg": vals["Rsg"]}
    return transfer(f, *(sym[k] for k in PAPER), **rs)


# ---------------------------------------------------------------------------------------------
# sizing
# ---------------------------------------------------------------------------------------------
# Operating point of the shipped CTLE in circuit (N1p of spice/ctle.sp, nmos_lvt 22 fins,
# Rd = 750 ohm), from the deck that bench/frontend.py writes (frontend.sp: op, then AC;
# ngspice 45, run with a header of each locked corner), with the rx_buf input capacitance
# c_load from the same AC (Im(Y)/w at 1 GHz, the lane's wire on the node included).
# Used by the sizing and the tests only; bench/frontend.py always measures them again.
OP_SNAPSHOT = {
    "tt": {"gm": 2.2499e-3, "gds": 9.001e-5, "cgs": 8.181e-16, "cgd": 2.539e-16,
           "cdd": 2.580e-16, "c_load": 2.24e-15},
    "ss": {"gm": 1.6194e-3, "gds": 6.801e-5, "cgs": 6.725e-16, "cgd": 2.380e-16,
           "cdd": 2.417e-16, "c_load": 2.18e-15},
    "ff": {"gm": 2.9699e-3, "gds": 1.2413e-4, "cgs": 1.0307e-15, "cgd": 2.709e-16,
           "cdd": 2.756e-16, "c_load": 2.38e-15},
}
CORNERS = {"tt": {"rscale": 1.0, "cscale": 1.0, "lscale": 1.0, "cw": 1.5e-16},
           "ss": {"rscale": 1.15, "cscale": 1.15, "lscale": 1.10, "cw": 1.5e-16},
           "ff": {"rscale": 0.85, "cscale": 0.85, "lscale": 0.90, "cw": 1.5e-16}}

# Design targets (see size()):
TARGETS = {
    "g_in_max": 1 / 150.0,   # S: DC input conductance gm + gds + 1/Rd, << 20 mS termination
    "m_over_lf": 0.29,       # M/Lf, as the reference (180 pH / 625 pH)
    "k": 0.33,               # coupling factor of the windings
    "f_zero": 4.44e9,        # Hz: dominant (right-half-plane) zero (16)
    "f_n": 4.87e9,           # Hz: complex pole pair (18), just below Nyquist
    "zeta": 0.18,            # damping (17) of that pair
    "f_gate": 10.0e9,        # Hz: Lg with the gate capacitance (the second pole pair)
}


def size(op=None, Rd=750.0, targets=None, verbose=True):
    """Pick Lf, Lg, M, Rf (and the designed Cdx, Cgx) for the shipped transistor and Rd.

    Rd and the transistor (nmos_lvt, 22 fins) come first, from the input: at DC the input
    sees gm + gds + 1/Rd per side in parallel with the 50 ohm termination, and that must stay
    well below 20 mS at ff (largest gm, smallest Rd) for SDD11 <= -10 dB; lvt self-biases
    near 0.45 V, high enough for the rx_buf tail. Then, with the paper's closed forms:
      Lf from the dominant zero (16): the zero sets where the boost starts;
      M from M/Lf (the reference's ratio, half of the bound (27) at Rf -> infinity here);
      Lg from the coupling factor k, M = k sqrt(Lf Lg);
      Cdx from wn (18): the pole pair just below 6 GHz makes the peak;
      Cgx from Lg (Cgs + Cgx) at f_gate: the second pair, above Nyquist, flattens the top;
      Rf from zeta (17): a low damping for the peak, with (26) and (27) held.
    The targets were found by a search of the PRBS7 eye at the rx_buf output through the
    bench channel on a linear model of the front end (ngspice-checked), and this function
    turns them into values with the reference's equations; the result is checked with the
    full (7) at every corner (boost >= 8 dB, bounds >= 1). Returns the chosen values."""
    t = dict(TARGETS, **(targets or {}))
    op = OP_SNAPSHOT["tt"] if op is None else op
    gm, gds = op["gm"], op["gds"]
    Rd_eff = 1 / (1 / Rd + gds)
    g_in = gm + gds + 1 / Rd
    cw = CORNERS["tt"]["cw"]
    Cgd = op["cgd"]
    Cd_par = op["cdd"] - op["cgd"] + cw + op["c_load"]
    # Lf from (16) with Rf -> infinity first (1/(gm (Lf + M))), then refined with Rf
    r = t["m_over_lf"]
    Lf = 1 / (2 * math.pi * t["f_zero"] * gm * (1 + r))
    Rf = 1e4
    for _ in range(200):
        # (16): wz1 = Rf / (gm Rf (Lf + M) - Lf) with M = r Lf  ->  Lf
        Lf = Rf / (2 * math.pi * t["f_zero"] * (gm * Rf * (1 + r) - 1))
        M = r * Lf
        Lg = (M / t["k"]) ** 2 / Lf
        Cgs_par = op["cgs"] + cw
        Cgx = 1 / ((2 * math.pi * t["f_gate"]) ** 2 * Lg) - Cgs_par
        Cgs = Cgs_par + Cgx
        # (18) -> Cd
        root = 1 / (2 * math.pi * t["f_n"])
        Cd = (root ** 2 - Lg * (Cgd + Cgs) - 2 * M * Cgd) / Lf - Cgd
        # (17): 2 zeta Rd Rf root = Rf (Lf - gm Rd M) + Rd Lf  ->  Rf
        den = 2 * t["zeta"] * Rd_eff * root - (Lf - gm * Rd_eff * M)
        if den <= 0:
            raise ValueError("zeta target below what Rf can reach with these Lf, M")
        Rf_new = Rd_eff * Lf / den
        if abs(Rf_new - Rf) < 1e-9 * Rf:
            break
        Rf = Rf_new
    Cdx = Cd - Cd_par
    chosen = {"Rd": Rd, "Lf": Lf, "Lg": Lg, "k": t["k"], "M": M, "Rf": Rf, "Cdx": Cdx,
              "Cgx": Cgx}
    if verbose:
        print("sizing of the CTLE half (tt operating point of the shipped transistor):")
        print(f"  input: gm {gm*1e3:.3f} mS + gds {gds*1e3:.3f} mS + 1/Rd {1e3/Rd:.3f} mS = "
              f"{g_in*1e3:.2f} mS per side (limit {t['g_in_max']*1e3:.2f} mS: the 50 ohm "
              f"termination is 20 mS; SDD11 <= -10 dB allows ~38 mS in all at DC)")
        print(f"  Rd = {Rd:.0f} ohm (Rd || 1/gds = {Rd_eff:.0f} ohm, gm*Rd = {gm*Rd_eff:.2f})")
        print(f"  Lf = {Lf*1e9:.2f} nH: dominant zero (16) at {t['f_zero']/1e9:.2f} GHz "
              f"(right half plane)")
        print(f"  M = {M*1e9:.2f} nH: M/Lf = {r:.2f} as the reference")
        print(f"  Lg = {Lg*1e9:.2f} nH: coupling k = {t['k']:.2f}")
        print(f"  Cdx = {Cdx*1e15:.1f} fF: pole pair (18) at {t['f_n']/1e9:.2f} GHz")
        print(f"  Cgx = {Cgx*1e15:.1f} fF: Lg (Cgs + Cgx) at {t['f_gate']/1e9:.2f} GHz")
        print(f"  Rf = {Rf:.0f} ohm: damping (17) zeta = {t['zeta']:.2f}")
        b = bounds(Lf, M, Rf, Rd_eff, gm)
        print(f"  bounds: Rf/Rf_min (26) = {b['rf_over_min']:.2f}, M_max/M (27) = "
              f"{b['m_max_over_m']:.2f}")
    return chosen


def check(chosen=None, verbose=True):
    """The full (7), lossy windings, at each corner for the shipped (or chosen) values:
    boost at 6 GHz over 10 MHz, bounds, poles. Uses OP_SNAPSHOT."""
    if chosen is None:
        chosen = SHIPPED
    out = {}
    q = (0.90 / 0.85) * W6 / QMAX
    for c, sc in CORNERS.items():
        op = OP_SNAPSHOT[c]
        vals = {"Lf": chosen["Lf"] * sc["lscale"], "Lg": chosen["Lg"] * sc["lscale"],
                "Rf": chosen["Rf"] * sc["rscale"], "Rd_designed": chosen["Rd"] * sc["rscale"],
                "Cdx": chosen["Cdx"] * sc["cscale"], "Cgx": chosen["Cgx"] * sc["cscale"],
                "cw_out": sc["cw"], "cw_gate": sc["cw"],
                "Rsf": q * chosen["Lf"] * sc["rscale"], "Rsg": q * chosen["Lg"] * sc["rscale"]}
        vals["M"] = chosen["k"] * math.sqrt(vals["Lf"] * vals["Lg"])
        sym = paper_symbols(vals, op, op["c_load"])
        h = budget_gain([1e7, F6], sym, vals)
        boost = 20 * math.log10(abs(h[1]) / abs(h[0]))
        b = bounds(sym["Lf"], sym["M"], sym["Rf"], sym["Rd"], sym["gm"])
        p = poles(*(sym[k] for k in PAPER))
        out[c] = {"boost_db": boost, "dc_db": 20 * math.log10(abs(h[0])),
                  "rf_over_min": b["rf_over_min"], "m_max_over_m": b["m_max_over_m"],
                  "zeta": zeta(*(sym[k] for k in PAPER)),
                  "fn_ghz": wn(sym["Lf"], sym["Lg"], sym["M"], sym["Cgs"], sym["Cgd"],
                               sym["Cd"]) / 2 / math.pi / 1e9,
                  "max_pole_real": float(np.max(p.real))}
        if verbose:
            o = out[c]
            print(f"  {c}: boost {o['boost_db']:.2f} dB (DC gain {o['dc_db']:.2f} dB), "
                  f"Rf/Rf_min {o['rf_over_min']:.2f}, M_max/M {o['m_max_over_m']:.2f}, "
                  f"zeta {o['zeta']:.3f}, fn {o['fn_ghz']:.2f} GHz, "
                  f"max Re(pole) {o['max_pole_real']:.3g} rad/s")
    return out


# The values shipped in spice/ctle.sp (the sizing rounded); tests/test_budget.py checks that
# the netlist's defaults are these.
SHIPPED = {"Rd": 750.0, "Lf": 13e-9, "Lg": 10e-9, "k": 0.33, "Rf": 7e3, "Cdx": 60e-15,
           "Cgx": 24e-15}


if __name__ == "__main__":
    size()
    print("shipped (rounded) values:", ", ".join(f"{k} = {v:.4g}" for k, v in SHIPPED.items()))
    print("check of the shipped values with the full (7) (lossy windings, OP_SNAPSHOT):")
    check()
