"""Fit of the RAFTER bench channel's section (bench/channel.sp, channel_sec); bench code.

Generator of the element values of channel_sec (numpy and scipy only). Per section:
  skin cells   five R || L cells in series, Zs(f) = sum Rk*jwLk/(Rk + jwLk), fitted to
               Rs6*sqrt(f/6G)*(1+j), Rs6 = 4.49 ohm. Bound: the real part (R) and the
               imaginary part (internal reactance) each within +-2 % of Rs6*sqrt(f/6G)
               from 100 MHz to 30 GHz.
  dielectric   five series R-C branches, Y(f) = sum 1/(Rk + 1/(jwCk)), G(f) = Re Y fitted to
               G6*f/6G, G6 = 1.8 mS. Bound: G within +-1 % from 300 MHz to 20 GHz (the target)
               and from 100 MHz to 30 GHz (the band that the comments of channel.sp claim).
  Lx = 50*7p - Lint(6G), Lint = Im Zs(6G)/w;  Cx = 7p/50 - Cdiel(6G), Cdiel = Im Y(6G)/w;
  Rdc = 0.1 ohm (2 ohm per line / 20).
Method, for each of the two networks (10 parameters, the logarithms of the Rs and Ls or Cs):
  1. least squares (scipy.optimize.least_squares) of the relative error(s) on 301
     log-spaced points from 100 MHz to 30 GHz, from corners log-spaced over the band
     (skin 31 MHz .. 87 GHz, dielectric 80 MHz .. 37 GHz);
  2. used only if the rounded least-squares values miss their bound: minimax refinement of the
     same residuals (scipy.optimize.minimize, SLSQP, minimise the largest relative error on
     the same points), started at the least-squares result, with Re Zs(6G) = Rs6 (skin) or
     G(6G) = G6 (dielectric) held exactly, so that the loss at 6 GHz stays set by the target.
  As run: the dielectric least-squares fit meets its bound (about 0.8 % over 100 MHz-30 GHz)
  and is kept; the skin least-squares fit does not (R and X 2.55 % off at the band edges; it
  meets +-2 % only as the complex error |Zs/target - 1|, 1.93 %), so the skin cells printed
  are the minimax ones (about 1.4 %).
Values are then rounded to 3 significant digits (the form of channel.sp), Lx and Cx are
computed from the rounded cells and rounded too; every bound is evaluated on the rounded
values on 3001 log-spaced points per band (band edges included). Deterministic: no random
start, no seed needed.

Usage (the project venv, .venv/bin/python, from the repo):
  python bench/channel_fit.py            print channel_sec with the fitted values and the errors
  python bench/channel_fit.py --check    parse bench/channel.sp (or --file PATH), print how far
                                         each of its values lies from the fit's and the errors of
                                         both value sets against the bounds; exit 0 if the file's
                                         values meet every bound and Lx, Cx, Rdc follow the rules
                                         above (Lx, Cx within one unit of their 3rd significant
                                         digit), and the fit's own values do too; 1 otherwise.
The file's values need not equal the fit's: the check is on the bounds, and it prints both.
"""

import argparse
import functools
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares, minimize

HERE = os.path.dirname(os.path.abspath(__file__))
CHANNEL_SP = os.path.join(HERE, "channel.sp")

# ---------------------------------------------------------------- targets (per section)
F6 = 6e9
RS6 = 4.49            # ohm, Re Zs at 6 GHz
G6 = 1.8e-3           # S, G at 6 GHz
Z0 = 50.0             # ohm
TAU = 7e-12           # s, sqrt(L*C) of a section
RDC = 0.1             # ohm
N_CELLS = 5

FIT_BAND = (100e6, 30e9)       # least squares and minimax, both networks
SKIN_BAND = (100e6, 30e9)      # bound band of the skin cells
SKIN_BOUND = 0.02
DIEL_BANDS = ((300e6, 20e9), (100e6, 30e9))   # bound bands of G (target, channel.sp claim)
DIEL_BOUND = 0.01
N_FIT = 301
N_EVAL = 3001
# skin-cell corners 31 MHz .. 87 GHz and dielectric corners 80 MHz .. 37 GHz at the start
SKIN_START = (31e6, 87e9)
DIEL_START = (80e6, 37e9)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def logband(band, n):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), n)


# ---------------------------------------------------------------- networks
def skin_z(R, L, f):
    """Impedance of the R || L cells in series at frequencies f."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    R = np.asarray(R, dtype=float)[None, :]
    L = np.asarray(L, dtype=float)[None, :]
    return np.sum(R * jw * L / (R + jw * L), axis=1)


def diel_y(R, C, f):
    """Admittance of the series R-C branches in parallel at frequencies f."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    R = np.asarray(R, dtype=float)[None, :]
    C = np.asarray(C, dtype=float)[None, :]
    return np.sum(jw * C / (1 + jw * R * C), axis=1)


def skin_errors(R, L, f):
    """Relative errors of Re Zs and Im Zs against Rs6*sqrt(f/6G)."""
    z = skin_z(R, L, f)
    t = RS6 * np.sqrt(np.asarray(f) / F6)
    return z.real / t - 1, z.imag / t - 1


def diel_errors(R, C, f):
    """Relative error of G = Re Y against G6*f/6G."""
    return diel_y(R, C, f).real / (G6 * np.asarray(f) / F6) - 1


def lint6(R, L):
    return float(skin_z(R, L, [F6]).imag[0] / (2 * np.pi * F6))


def cdiel6(R, C):
    return float(diel_y(R, C, [F6]).imag[0] / (2 * np.pi * F6))


# ---------------------------------------------------------------- fit
def _two_stage(resid, p0, pin):
    """Least squares of resid(p), then minimax of the same residuals with pin(p) = 0.

    Returns (p_ls, p_mm)."""
    ls = least_squares(resid, p0, method="trf", xtol=1e-14, ftol=1e-14, gtol=1e-14,
                       max_nfev=20000)
    if not ls.success:
        raise RuntimeError("least squares did not converge: %s" % ls.message)
    r0 = resid(ls.x)
    x0 = np.concatenate([ls.x, [np.max(np.abs(r0))]])
    cons = ({"type": "ineq", "fun": lambda x: x[-1] - resid(x[:-1])},
            {"type": "ineq", "fun": lambda x: x[-1] + resid(x[:-1])},
            {"type": "eq", "fun": lambda x: np.atleast_1d(pin(x[:-1]))})
    mm = minimize(lambda x: x[-1], x0, jac=lambda x: np.r_[np.zeros(len(x) - 1), 1.0],
                  method="SLSQP", constraints=cons,
                  options={"maxiter": 500, "ftol": 1e-12})
    p_mm = mm.x[:-1]
    # keep the minimax result only if it really lowers the largest error
    if not np.all(np.isfinite(p_mm)) or np.max(np.abs(resid(p_mm))) >= np.max(np.abs(r0)):
        raise RuntimeError("minimax refinement failed: %s" % mm.message)
    return ls.x, p_mm


def fit_skin():
    f = logband(FIT_BAND, N_FIT)
    fk = logband(SKIN_START, N_CELLS)
    R0 = RS6 * np.sqrt(fk / F6)
    L0 = R0 / (2 * np.pi * fk)
    p0 = np.log(np.r_[R0, L0])

    def resid(p):
        e_r, e_x = skin_errors(np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]), f)
        return np.r_[e_r, e_x]

    def pin(p):     # Re Zs(6G) = Rs6
        return skin_errors(np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]), [F6])[0]

    p_ls, p_mm = _two_stage(resid, p0, pin)
    split = lambda p: (np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]))
    return split(p_ls), split(p_mm)


def fit_diel():
    f = logband(FIT_BAND, N_FIT)
    fk = logband(DIEL_START, N_CELLS)
    R0 = F6 / (G6 * fk)                 # branch k alone gives G6*fk/6G far above its corner
    C0 = 1 / (2 * np.pi * R0 * fk)
    p0 = np.log(np.r_[R0, C0])

    def resid(p):
        return diel_errors(np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]), f)

    def pin(p):     # G(6G) = G6
        return diel_errors(np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]), [F6])

    p_ls, p_mm = _two_stage(resid, p0, pin)
    split = lambda p: (np.exp(p[:N_CELLS]), np.exp(p[N_CELLS:]))
    return split(p_ls), split(p_mm)


def round3(x):
    """Round to 3 significant digits."""
    x = float(x)
    if x == 0:
        return 0.0
    e = math.floor(math.log10(abs(x)))
    return float(round(x, 2 - e))


def section_values(skin, diel, rounded=True):
    """Dict of channel_sec's element values from the skin (R, L) and dielectric (R, C) cells."""
    rnd = round3 if rounded else float
    Rk, Lk = [rnd(v) for v in skin[0]], [rnd(v) for v in skin[1]]
    Rd, Cd = [rnd(v) for v in diel[0]], [rnd(v) for v in diel[1]]
    v = {"Lx": rnd(Z0 * TAU - lint6(Rk, Lk)), "Rdc": RDC,
         "Cx": rnd(TAU / Z0 - cdiel6(Rd, Cd))}
    for k in range(N_CELLS):
        v["Rk%d" % (k + 1)], v["Lk%d" % (k + 1)] = Rk[k], Lk[k]
        v["Rd%d" % (k + 1)], v["Cd%d" % (k + 1)] = Rd[k], Cd[k]
    return v


def _rounded(pair):
    return [round3(x) for x in pair[0]], [round3(x) for x in pair[1]]


def skin_err_max(R, L):
    """Largest relative error of R and X over the skin band (fraction)."""
    e_r, e_x = skin_errors(R, L, logband(SKIN_BAND, N_EVAL))
    return float(max(np.max(np.abs(e_r)), np.max(np.abs(e_x))))


def diel_err_max(R, C):
    """Largest relative error of G over all dielectric bound bands (fraction)."""
    return float(max(np.max(np.abs(diel_errors(R, C, logband(b, N_EVAL))))
                     for b in DIEL_BANDS))


@functools.lru_cache(maxsize=None)
def _fit_cached():
    return fit_skin(), fit_diel()


def fit(rounded=True):
    """Run the fit. Returns (values of channel_sec, method of each network, values of the
    least-squares stage alone)."""
    (skin_ls, skin_mm), (diel_ls, diel_mm) = _fit_cached()
    how = {}
    if skin_err_max(*_rounded(skin_ls)) <= SKIN_BOUND:
        skin, how["skin"] = skin_ls, "least squares"
    else:
        skin, how["skin"] = skin_mm, "minimax after least squares"
    if diel_err_max(*_rounded(diel_ls)) <= DIEL_BOUND:
        diel, how["diel"] = diel_ls, "least squares"
    else:
        diel, how["diel"] = diel_mm, "minimax after least squares"
    return (section_values(skin, diel, rounded), how,
            section_values(skin_ls, diel_ls, rounded))


# ---------------------------------------------------------------- evaluation
def cells(v):
    ks = range(1, N_CELLS + 1)
    return ([v["Rk%d" % k] for k in ks], [v["Lk%d" % k] for k in ks],
            [v["Rd%d" % k] for k in ks], [v["Cd%d" % k] for k in ks])


def _unit3(x):
    """One unit of the 3rd significant digit of x."""
    return 10.0 ** (math.floor(math.log10(abs(x))) - 2)


def evaluate(v):
    """Errors of a set of channel_sec values against the bounds. Returns (figures, ok)."""
    Rk, Lk, Rd, Cd = cells(v)
    fs = logband(SKIN_BAND, N_EVAL)
    e_r, e_x = skin_errors(Rk, Lk, fs)
    t = RS6 * np.sqrt(fs / F6) * (1 + 1j)
    e_c = np.abs(skin_z(Rk, Lk, fs) / t - 1)
    fig = {"skin_r_err_max_pct": 100 * float(np.max(np.abs(e_r))),
           "skin_x_err_max_pct": 100 * float(np.max(np.abs(e_x))),
           "skin_complex_err_max_pct": 100 * float(np.max(e_c))}
    ok = {"skin": max(fig["skin_r_err_max_pct"], fig["skin_x_err_max_pct"]) <= 100 * SKIN_BOUND}
    for band in DIEL_BANDS:
        key = "g_err_max_pct_%s_%s" % (_fmt_f(band[0]), _fmt_f(band[1]))
        fig[key] = 100 * float(np.max(np.abs(diel_errors(Rd, Cd, logband(band, N_EVAL)))))
        ok["diel_" + key] = fig[key] <= 100 * DIEL_BOUND
    lx = Z0 * TAU - lint6(Rk, Lk)
    cx = TAU / Z0 - cdiel6(Rd, Cd)
    fig.update({"lint6_p": lint6(Rk, Lk) * 1e12, "lx_rule_p": lx * 1e12,
                "cdiel6_f": cdiel6(Rd, Cd) * 1e15, "cx_rule_f": cx * 1e15,
                "re_zs6_ohm": float(skin_z(Rk, Lk, [F6]).real[0]),
                "g6_ms": float(diel_y(Rd, Cd, [F6]).real[0]) * 1e3})
    # Lx and Cx: within one unit of their 3rd significant digit of the rule's value
    ok["lx_rule"] = lx > 0 and abs(v["Lx"] - lx) <= _unit3(lx) * 1.0001
    ok["cx_rule"] = cx > 0 and abs(v["Cx"] - cx) <= _unit3(cx) * 1.0001
    ok["rdc"] = abs(v["Rdc"] - RDC) <= 1e-12
    return fig, ok


def zc_section(v, f):
    """|sqrt(Zseries/Yshunt)| of one section (the lumped line's characteristic impedance)."""
    Rk, Lk, Rd, Cd = cells(v)
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    zser = jw * v["Lx"] + v["Rdc"] + skin_z(Rk, Lk, f)
    ysh = jw * v["Cx"] + diel_y(Rd, Cd, f)
    return np.abs(np.sqrt(zser / ysh))


# ---------------------------------------------------------------- SPICE text
def _fmt_f(x):
    return ("%gM" % (x / 1e6)) if x < 1e9 else ("%gG" % (x / 1e9))


def _fmt_hz(x):
    if x < 1e9:
        return "%s MHz" % _sig3(x / 1e6)
    return "%s GHz" % _sig3(x / 1e9)


def _sig3(m):
    """m with 3 significant digits, trailing zeros kept (28.0, 0.557, 421)."""
    if m == 0:
        return "0"
    d = max(0, 2 - int(math.floor(math.log10(abs(m)))))
    return "%.*f" % (d, m)


def fmt_value(x, kind):
    """SPICE value in the form of channel.sp: ohms plain below 1 k, L in n/p, C in f."""
    if kind == "R":
        if x == RDC:
            return "%g" % x
        return _sig3(x / 1e3) + "k" if x >= 1e3 else _sig3(x)
    for s, sc in (("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(x) >= sc:
            return _sig3(x / sc) + s
    return _sig3(x / 1e-15) + "f"


def parse_value(tok):
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", tok, re.I)
    if not m:
        raise ValueError("not a SPICE value: %r" % tok)
    return float(m.group(1)) * (SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


# element name -> (node 1, node 2) of channel_sec as in channel.sp
TOPOLOGY = {"Lx": ("a", "s1"), "Rdc": ("s1", "s2"), "Cx": ("b", "vss")}
for _k in range(1, N_CELLS + 1):
    _n2 = "s%d" % (_k + 2) if _k < N_CELLS else "b"
    TOPOLOGY["Rk%d" % _k] = ("s%d" % (_k + 1), _n2)
    TOPOLOGY["Lk%d" % _k] = ("s%d" % (_k + 1), _n2)
    TOPOLOGY["Rd%d" % _k] = ("b", "d%d" % _k)
    TOPOLOGY["Cd%d" % _k] = ("d%d" % _k, "vss")
ORDER = (["Lx", "Rdc"] + [n for k in range(1, N_CELLS + 1) for n in ("Rk%d" % k, "Lk%d" % k)]
         + ["Cx"] + [n for k in range(1, N_CELLS + 1) for n in ("Rd%d" % k, "Cd%d" % k)])


def parse_channel_sec(path=CHANNEL_SP):
    """Element values of channel_sec in a channel.sp file; checks names and nodes."""
    txt = open(path).read()
    m = re.search(r"^\.subckt\s+channel_sec\s+a\s+b\s+vss\s*$(.*?)^\.ends\s+channel_sec",
                  txt, re.M | re.S | re.I)
    if not m:
        raise ValueError("%s: no '.subckt channel_sec a b vss' ... '.ends channel_sec'" % path)
    v = {}
    for line in m.group(1).splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        parts = s.split()
        name = parts[0]
        key = next((k for k in TOPOLOGY if k.lower() == name.lower()), None)
        if key is None or len(parts) != 4:
            raise ValueError("%s: unexpected line in channel_sec: %r" % (path, s))
        if tuple(p.lower() for p in parts[1:3]) != TOPOLOGY[key]:
            raise ValueError("%s: %s connects %s %s, expected %s %s"
                             % ((path, key) + tuple(parts[1:3]) + TOPOLOGY[key]))
        if key in v:
            raise ValueError("%s: %s twice" % (path, key))
        v[key] = parse_value(parts[3])
    missing = [k for k in ORDER if k not in v]
    if missing:
        raise ValueError("%s: channel_sec lacks %s" % (path, ", ".join(missing)))
    return v


def format_channel_sec(v):
    Rk, Lk, Rd, Cd = cells(v)
    fsk = [r / (2 * np.pi * l) for r, l in zip(Rk, Lk)]
    fdi = [1 / (2 * np.pi * r * c) for r, c in zip(Rd, Cd)]
    out = [".subckt channel_sec a b vss",
           "* series arm: external inductance and DC resistance (2 ohm per line / 20)",
           "Lx  a  s1 %s" % fmt_value(v["Lx"], "L"),
           "Rdc s1 s2 %s" % fmt_value(v["Rdc"], "R"),
           "* skin-effect cells, R || L, corners %s" % ", ".join(_fmt_hz(x) for x in fsk)]
    for k in range(N_CELLS):
        a, b = TOPOLOGY["Rk%d" % (k + 1)]
        out.append("Rk%d %s %s %s" % (k + 1, a, b.ljust(2), fmt_value(Rk[k], "R")))
        out.append("Lk%d %s %s %s" % (k + 1, a, b.ljust(2), fmt_value(Lk[k], "L")))
    out += ["* shunt arm: lossless capacitance and dielectric R-C branches,",
            "* corners %s" % ", ".join(_fmt_hz(x) for x in fdi),
            "Cx  b  vss %s" % fmt_value(v["Cx"], "C")]
    for k in range(N_CELLS):
        out.append("Rd%d b  d%d  %s" % (k + 1, k + 1, fmt_value(Rd[k], "R")))
        out.append("Cd%d d%d vss %s" % (k + 1, k + 1, fmt_value(Cd[k], "C")))
    out.append(".ends channel_sec")
    return "\n".join(out)


def _fig_lines(fig, ok, prefix=""):
    bound = {"skin_r_err_max_pct": SKIN_BOUND, "skin_x_err_max_pct": SKIN_BOUND}
    lines = []
    for k, x in fig.items():
        b = bound.get(k, DIEL_BOUND if k.startswith("g_err") else None)
        tail = ""
        if b is not None:
            tail = "  (bound %.0f %%: %s)" % (100 * b, "met" if x <= 100 * b else "NOT met")
        lines.append("%s%s = %.4g%s" % (prefix, k, x, tail))
    lines.append("%slx_rule = %s, cx_rule = %s, rdc = %s"
                 % (prefix, ok["lx_rule"], ok["cx_rule"], ok["rdc"]))
    return lines


def check(path=CHANNEL_SP):
    """Compare the channel_sec values of path with the fit. Returns (ok, report text)."""
    vf = parse_channel_sec(path)
    vfit, how, vls = fit()
    fig_f, ok_f = evaluate(vf)
    fig_t, ok_t = evaluate(vfit)
    fig_l, _ = evaluate(vls)
    rows = ["# channel_fit --check: %s against bench/channel_fit.py" % path,
            "# fit: skin cells %s, dielectric branches %s; values rounded to 3 significant "
            "digits" % (how["skin"], how["diel"]),
            "%-4s %10s %10s %9s" % ("elem", "file", "fit", "diff %")]
    worst = (None, 0.0)
    for k in ORDER:
        d = 100 * (vf[k] / vfit[k] - 1)
        if abs(d) > abs(worst[1]):
            worst = (k, d)
        kind = k[0].upper()
        rows.append("%-4s %10s %10s %+9.2f" % (k, fmt_value(vf[k], kind),
                                                fmt_value(vfit[k], kind), d))
    rows.append("largest difference: %s %+.2f %%" % worst)
    rows.append("errors of the file's values (skin %s-%s, per-part bound on R and X):"
                % (_fmt_f(SKIN_BAND[0]), _fmt_f(SKIN_BAND[1])))
    rows += _fig_lines(fig_f, ok_f, "  file: ")
    rows.append("errors of the fit's values:")
    rows += _fig_lines(fig_t, ok_t, "  fit:  ")
    rows.append("errors of the least-squares stage alone (for reference):")
    rows += ["  ls:   %s = %.4g" % (k, x) for k, x in fig_l.items() if k.endswith("_pct")]
    failed = ["file " + k for k, x in ok_f.items() if not x]
    failed += ["fit " + k for k, x in ok_t.items() if not x]
    ok = not failed
    rows.append("check: %s" % ("PASS (the file's values and the fit's meet every bound)" if ok
                               else "FAIL (missed: %s)" % ", ".join(failed)))
    return ok, "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description="fit of bench/channel.sp's channel_sec")
    ap.add_argument("--check", action="store_true",
                    help="compare the values of channel.sp with the fit")
    ap.add_argument("--file", default=CHANNEL_SP, help="channel.sp to check")
    a = ap.parse_args(argv)
    if a.check:
        ok, text = check(a.file)
        print(text)
        return 0 if ok else 1
    v, how, vls = fit()
    fig, ok = evaluate(v)
    print("* channel_sec from bench/channel_fit.py: skin cells %s, dielectric branches %s;"
          % (how["skin"], how["diel"]))
    print("* values rounded to 3 significant digits, Lx and Cx from the rounded cells")
    print(format_channel_sec(v))
    for line in _fig_lines(fig, ok, "* "):
        print(line)
    zc = zc_section(v, [100e6, 1e9, 6e9])
    print("* |Zc| of a section: %.1f ohm at 100 MHz, %.1f at 1 GHz, %.1f at 6 GHz" % tuple(zc))
    fig_l, _ = evaluate(vls)
    print("* least-squares stage alone: " + ", ".join(
        "%s = %.3g" % (k, x) for k, x in fig_l.items() if k.endswith("_pct")))
    return 0 if all(ok.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
