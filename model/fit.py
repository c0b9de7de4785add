#!/usr/bin/env python3
"""The RAFTER model's parameters from the block simulations of one corner (bench/fit_decks.py).

    params = fit(sim)                 # sim = fit_decks.simulate(...): Model_Specific values
    write_ami(params, path)           # the IBIS-AMI parameter file (root rafter_rx)
    write_channel(sim, path)          # the bench channel's pad pulse (model/ami/rafter_sample.h)
    checks = check(sim, params)       # the fitted model against the simulations it came from

CLI (runs the decks, then writes DIR/rafter_rx_C.ami and DIR/channel_C.txt):

    model/fit.py --header H --netlist N --corner C --out DIR [--run RUNDIR]
    model/fit.py --rewrite FILE.ami ...     # the writer's text from the file's own values

The .ami's declarations come from the model's parameter table model/ami/rafter_params.def
(param_table()): (Range typ min max) for each Float and Integer, each array's bounds in its
Description; its reserved parameters (reserved_values()) from the fitted values.

It prints `name = value` figures, each with a `from:` line that says what it was computed from.

The impulse responses (ctle_ir, buf_ir) come from a rational fit of ngspice AC, not from an
inverse FFT: the AC data of fit_ac (1 MHz, and 100 MHz to 192 GHz in 100 MHz steps, the Nyquist
frequency of TS = UI/32) are fitted by vector fitting (Gustavsen and Semlyen) with the fewest
poles that hold the fit within 1e-4 of the response's peak; the impulse of the fitted,
stable and causal H(s) = d + sum r_k / (s - p_k) is then exact (no window, no Gibbs ringing
from the band edge, no wrap-around of a periodic IFFT), and its sum is H(0). It is sampled for
a model that interpolates its input linearly between samples: sample m is the response at
m TS to a triangle of one sample's height, 2 TS wide at the base,
    g[m] = (R((m+1) TS) - 2 R(m TS) + R((m-1) TS)) / TS,  R the response to a unit ramp,
so that sum(g) = H(0) and a piecewise-linear input is convolved exactly. The response is cut
where it has decayed (after the last sample above 1e-5 of its peak).

The ctle's swing-dependent boost (ctle_bank, ctle_env_x, ctle_env_lp, ctle_env_release: the
ctle's filters at several swings, blended by an envelope of the high-frequency swing) is fitted
from fit_ctle's transient by fit_ctle_bank(); its equations, why this form, and what it leaves
out are in the comment before it. The static curve after ctle_ir (ctle_x, ctle_y; fit_ctle_curve,
the form before the bank) stays an optional parameter of the model, not written by fit().
"""
import argparse
import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

FIT_TOL = 1e-4          # rational fit: worst |error| / peak |H| over the AC grid
MAX_POLES = 16
IR_TOL = 1e-5           # impulse cut after its last sample above IR_TOL of its peak
IR_MAX = 8192           # samples (21 ns) before the cut
SEED = 1                # noise seed written into the model


class FitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# rational fit and its impulse response
# ---------------------------------------------------------------------------------------------
def vector_fit(f, h, n_poles, iters=12, weight=None):
    """Rational fit h(j 2 pi f) ~ d + sum_k r_k / (s - p_k) by vector fitting (real
    formulation: real poles and complex-conjugate pairs; the frequency is scaled by its
    largest value for the conditioning; unstable poles are reflected into the left half plane
    at each iteration). Returns (poles, residues, d), poles and residues in rad/s."""
    w0 = 2 * np.pi * float(np.max(f))
    s = 2j * np.pi * np.asarray(f, float) / w0
    h = np.asarray(h, complex)
    w = np.ones(len(s)) if weight is None else np.asarray(weight, float)
    npair = n_poles // 2
    beta = np.linspace(1.0 / (npair + 1), npair / (npair + 1.0), npair)
    poles = np.concatenate([-beta / 100 + 1j * beta, -beta / 100 - 1j * beta])
    if n_poles % 2:
        poles = np.concatenate([poles, [-0.5]])
    poles = _pole_order(poles)
    for _ in range(iters):
        phi, kinds = _basis(s, poles)
        m = phi.shape[1]
        # unknowns c (m), d, ctilde (m):  phi c + d - h phi ctilde = h  (sigma h = f fitted)
        a = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi]) * w[:, None]
        b = h * w
        x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                            rcond=None)[0]
        poles = _pole_order(_sigma_zeros(poles, kinds, x[m + 1:]))
        poles = np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)
    phi, kinds = _basis(s, poles)
    a = np.hstack([phi, np.ones((len(s), 1))]) * w[:, None]
    b = h * w
    x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                        rcond=None)[0]
    return poles * w0, _residues(poles, kinds, x[:-1]) * w0, float(x[-1])


def _pole_order(p):
    """Real poles first, then complex pairs (upper member first), pairs exactly conjugate."""
    p = np.asarray(p, complex)
    tol = 1e-9 * np.maximum(1.0, np.abs(p))
    out = [complex(x.real, 0) for x, e in zip(p, tol) if abs(x.imag) <= e]
    for z in sorted([x for x, e in zip(p, tol) if x.imag > e], key=lambda z: z.imag):
        out += [z, np.conj(z)]
    return np.array(out)


def _basis(s, poles):
    cols, kinds, i = [], [], 0
    while i < len(poles):
        p = poles[i]
        if p.imag == 0:
            cols.append(1 / (s - p.real))
            kinds.append("r")
            i += 1
        else:
            cols += [1 / (s - p) + 1 / (s - np.conj(p)), 1j / (s - p) - 1j / (s - np.conj(p))]
            kinds += ["c1", "c2"]
            i += 2
    return np.array(cols).T, kinds


def _sigma_zeros(poles, kinds, ct):
    m = len(kinds)
    a = np.zeros((m, m))
    b = np.zeros(m)
    i = 0
    while i < m:
        p = poles[i]
        if kinds[i] == "r":
            a[i, i], b[i] = p.real, 1.0
            i += 1
        else:
            a[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[i] = 2.0
            i += 2
    return np.linalg.eigvals(a - np.outer(b, ct))


def _residues(poles, kinds, c):
    r = np.zeros(len(poles), complex)
    i = 0
    while i < len(poles):
        if kinds[i] == "r":
            r[i] = c[i]
            i += 1
        else:
            r[i], r[i + 1] = c[i] + 1j * c[i + 1], c[i] - 1j * c[i + 1]
            i += 2
    return r


def rational_eval(f, poles, res, d):
    s = 2j * np.pi * np.asarray(f, float)
    return d + sum(r / (s - p) for p, r in zip(poles, res))


def fit_response(f, h, tol=FIT_TOL, max_poles=MAX_POLES):
    """The fewest poles (1..max_poles) whose vector fit holds tol of the peak; returns
    (poles, residues, d, worst error / peak)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    peak = float(np.max(np.abs(h)))
    best = None
    for n in range(1, max_poles + 1):
        p, r, d = vector_fit(f, h, n)
        err = float(np.max(np.abs(rational_eval(f, p, r, d) - h)) / peak)
        if best is None or err < best[3]:
            best = (p, r, d, err)
        if err <= tol:
            return p, r, d, err
    raise FitError(f"no rational fit within {tol:g} of the peak with up to {max_poles} poles "
                   f"(best {best[3]:.2e} with {len(best[0])})")


def rational_impulse(poles, res, d, ts, n):
    """g[m], m = 0..n-1: the response at m ts to a unit triangle of half-width ts centred on
    0 (the kernel of linear interpolation), g[m] = (R(m+1) - 2 R(m) + R(m-1)) / ts with R the
    unit-ramp response, R(t) = d t + sum r (e^(p t) - 1 - p t) / p^2 for t >= 0, 0 before.
    In closed form (the linear part of R has no second difference for m >= 1):
        g[0] = d + sum r (e^(p ts) - 1 - p ts) / (p^2 ts),
        g[m] = sum r e^(p m ts) (e^(p ts) - 2 + e^(-p ts)) / (p^2 ts),   m >= 1."""
    m = np.arange(1, n)
    g = np.zeros(n, complex)
    g[0] = d
    for p, r in zip(poles, res):
        x = p * ts
        g[0] += r * (np.expm1(x) - x) / (p * x)
        g[1:] += r * np.exp(x * m) * (2 * (np.cosh(x) - 1)) / (p * x)
    return g.real


def truncate(g, tol=IR_TOL):
    """g cut after its last sample above tol of its peak."""
    g = np.asarray(g, float)
    big = np.nonzero(np.abs(g) > tol * np.max(np.abs(g)))[0]
    return g[:big[-1] + 1]


def impulse_from_ac(f, h, ts, label):
    """The impulse response (V/V a sample at ts) of a measured response: fit, sample, cut."""
    p, r, d, err = fit_response(f, h)
    h0 = float(np.real(rational_eval([0.0], p, r, d))[0])
    g = rational_impulse(p, r, d, ts, IR_MAX)
    gt = truncate(g)
    if len(gt) == len(g):
        raise FitError(f"{label}: the impulse response has not decayed within {IR_MAX} samples")
    return gt, {"poles": len(p), "fit_error": err, "dc": h0, "d": d, "n": len(gt),
                "slowest_pole_hz": float(np.min(np.abs(p.real)) / (2 * np.pi)),
                "sum": float(np.sum(gt))}


# ---------------------------------------------------------------------------------------------
# the model's front end, in Python, for the checks
# ---------------------------------------------------------------------------------------------
def front_end(pad, params):
    """pad wave (on the TS grid) -> (ctle output, buffer output), as the model's chain:
    ctle_ir (or, if the parameters have it, the bank of ctle filters blended by the envelope:
    ctle_bank_out), the ctle's curve (ctle_x, ctle_y, if the parameters have it), the DC curve
    (linear between knots, held beyond the ends), buf_ir."""
    if params.get("ctle_env_x") is not None and np.size(params["ctle_env_x"]) > 0:
        ct = ctle_bank_out(pad, params)[0]
    else:
        ct = np.convolve(pad, params["ctle_ir"])[:len(pad)]
    if params.get("ctle_x") is not None and np.size(params["ctle_x"]) > 0:
        ct = np.interp(ct, params["ctle_x"], params["ctle_y"])
    y = np.interp(ct, params["buf_x"], params["buf_y"])
    return ct, np.convolve(y, params["buf_ir"])[:len(pad)]


def prbs_eye(wave, bits, k0, first, max_delay_ui=20):
    """(eye, delay in samples): the vertical opening (lowest 1 minus highest 0) of wave (on the
    TS grid; bit n starts at sample k0 + 32 (n - first)) over bits first.. at the best delay
    from 0 to max_delay_ui UI; bits whose sample falls past the wave's end are left out, the
    same for every delay (the count is that of the largest delay)."""
    bits = np.asarray(bits, bool)
    nb = np.arange(first, len(bits))
    last_ok = k0 + 32 * (nb - first) + 32 * max_delay_ui < len(wave)
    nb = nb[last_ok]
    b = bits[nb]
    best = (-np.inf, 0)
    for d in range(32 * max_delay_ui):
        v = wave[k0 + 32 * (nb - first) + d]
        if b.any() and (~b).any():
            best = max(best, (float(v[b].min() - v[~b].max()), d))
    return best


def switch_curve(codes, sp):
    """Switching point of one comparator at every code 0..31, linear between the fitted codes
    (as the model interpolates)."""
    return np.interp(np.arange(32), codes, sp)


def trim_reach(codes, sp_row):
    """(reachable, best |sp| in V): some code puts the switching point within one trim step
    (the change to the next code there) of 0."""
    c = switch_curve(codes, sp_row)
    step = np.abs(np.diff(c))
    step = np.concatenate([step, step[-1:]])
    k = int(np.argmin(np.abs(c)))
    return bool(abs(c[k]) <= step[k]), float(abs(c[k]))


# ---------------------------------------------------------------------------------------------
# the ctle's large-signal curve
# ---------------------------------------------------------------------------------------------
# The form: a Wiener model, the fitted linear ctle_ir followed by a memoryless, odd, rising
# curve u -> f(u) of its linear output u (ctle_x, ctle_y; the model's Curve, flat beyond the
# end knots), with f = u exactly on the first segment (|u| <= ctle_x's first knot).
# Why this form: the model's ctle output was found running past the transistors' at a
# short channel, where the pads carry nearly the transmitter's whole swing, so that the
# buffer's DC curve is overdriven; the transistors' ctle compresses first. A static curve after
# the linear filter is the least that bends the large swings and keeps everything else: it
# leaves ctle_ir, its AC fit, the small-signal gain and Init's linear response (ctle_ir x
# buffer slope x buf_ir) as they were, and the model as before wherever |u| stays on the first
# segment; it costs one table look-up a sample in GetWave. It is fitted from the ctle's own
# large-signal transient in circuit (fit_ctle: the front end loaded as in the lane, the pads
# driven with PRBS7 at 50 to 500 mV), by least squares of f(u) against the transistors' ctle
# output over the whole wave, with the curve's rises between knots kept non-negative (NNLS), so
# that it is monotonic by construction.
# What it leaves out: the compression of a real ctle is not memoryless. Its boost comes from
# the transformer feedback falling away at high frequency, so a fast edge meets a stage with
# less feedback (and a larger swing at its gates) than a slow level of the same output size:
# the boosted high-frequency content compresses more than the low-frequency content of the same
# amplitude, and the curve, one function of u for every frequency, fits an average of the two
# over fit_ctle's kind of signal (PRBS7 edges of about 42 ps). Nor does it carry a change of the
# ctle's common mode with swing (an even-order term: the curve is odd) or a shift of the ctle's
# delay with swing (it has no memory); what is left of those shows in ctle_ls_error_rms_mv.
CTLE_KNOTS = 10          # knots of the curve on |u| from 0 to the largest |u| of fit_ctle


def _hat_basis(a, knots):
    """Columns: the piecewise-linear hat function of each knot (knots[0] = 0) at a >= 0, held
    at the last knot beyond it (the model's Curve is flat beyond its end knots)."""
    a = np.minimum(np.asarray(a, float), knots[-1])
    cols = []
    for k in range(len(knots)):
        e = np.zeros(len(knots))
        e[k] = 1.0
        cols.append(np.interp(a, knots, e))
    return np.array(cols).T


def fit_ctle_curve(ls, ctle_ir, n_knots=CTLE_KNOTS):
    """(ctle_x, ctle_y, info): the ctle's large-signal curve from fit_ctle's waves (the form
    and why: above). u = ctle_ir * pad on the TS grid; the transistors' ctle output less its
    value at rest (pad 0) is fitted by f(u) = sign(u) g(|u|), g linear between knots
    x_k = k umax / n_knots (umax the largest |u|), g(0) = 0, g(x_1) = x_1 (identity on the first
    segment: slope 1 at 0), the rises g(x_k) - g(x_(k-1)) for k >= 2 non-negative."""
    from scipy.optimize import nnls
    pad = np.asarray(ls["pad"], float)
    sim = np.asarray(ls["ctle"], float)
    lead = 32 * int(ls["lead_ui"])
    rest = float(np.mean(sim[lead // 2:lead]))            # the differential output at rest
    y = sim - rest
    u = np.convolve(pad, np.asarray(ctle_ir, float))[:len(pad)]
    umax = float(np.max(np.abs(u)))
    if not umax > 0:
        raise FitError("fit_ctle: the ctle's linear output is zero")
    knots = umax * np.arange(n_knots + 1) / n_knots
    sg = np.sign(u)
    B = _hat_basis(np.abs(u), knots) * sg[:, None]      # f(u) = B @ g_knots
    # g_k = x_1 + sum_(j=2..k) delta_j for k >= 1: f = x_1 sum_(k>=1) B_k + sum_j delta_j
    # sum_(k>=j) B_k
    fixed = knots[1] * B[:, 1:].sum(axis=1)
    cum = np.cumsum(B[:, ::-1], axis=1)[:, ::-1]          # cum[:, j] = sum_(k>=j) B_k
    A = cum[:, 2:]
    delta, _ = nnls(A, y - fixed)
    g = knots[1] + np.concatenate([[0.0], np.cumsum(delta)])
    g = np.concatenate([[0.0], g])
    x = np.concatenate([-knots[:0:-1], knots])
    yk = np.concatenate([-g[:0:-1], g])
    f = np.interp(u, x, yk)
    rms_lin = float(np.sqrt(np.mean((u[lead:] - y[lead:]) ** 2)))
    rms_cur = float(np.sqrt(np.mean((f[lead:] - y[lead:]) ** 2)))
    # the error at each level of the drive (its blocks of bits)
    nb = int(ls["bits_a_level"])
    per = []
    for i, lv in enumerate(ls["levels"]):
        seg = slice(lead + 32 * nb * i, lead + 32 * nb * (i + 1))
        per.append((float(lv), float(np.max(np.abs(u[seg]))), float(np.max(np.abs(y[seg]))),
                    float(np.sqrt(np.mean((u[seg] - y[seg]) ** 2))),
                    float(np.sqrt(np.mean((f[seg] - y[seg]) ** 2)))))
    info = {"umax": umax, "rest": rest, "rms_linear": rms_lin, "rms_curve": rms_cur,
            "compression_at_umax": float(g[-1] / umax), "per_level": per}
    return x.tolist(), yk.tolist(), info


# ---------------------------------------------------------------------------------------------
# the ctle's swing-dependent boost
# ---------------------------------------------------------------------------------------------
# The form (the model's FrontEnd::process, model/ami/rafter_rx.cpp, has the same): with x the
# pad wave on the TS grid, h_0 = ctle_ir and h_1 .. h_(K-1) the filters of ctle_bank, G0 the sum
# of ctle_ir (the ctle's DC gain),
#   u_j[n] = (h_j * x)[n]                              each filter's linear output
#   l[n]   = a_lp l[n-1] + (1 - a_lp) x[n]             one-pole low-pass of the pads, DC gain 1
#   E[n]   = max(|u_0[n] - G0 l[n]|, a_rel E[n-1])     peak envelope (instant attack, release
#                                                      ctle_env_release) of the high-frequency
#                                                      part of the linear ctle output
#   c[n]   = sum_j w_j(E[n]) u_j[n]                    the ctle output
# a_lp = exp(-TS / ctle_env_lp), a_rel = exp(-TS / ctle_env_release), w_j the hat functions of
# the breakpoints ctle_env_x (E_0 < E_1 < ... < E_(K-1), linear between neighbours, summing to
# 1; below E_0 the output is ctle_ir's alone, beyond E_(K-1) the last filter's alone).
# Why this form: in the transistors the ctle's boost falls as its swing grows (fit_ctle at tt:
# |H| at 6 GHz 4.3 at 50 mV of PRBS7 at the pads, 1.24 at 500 mV; ctle_ir 4.53; 1 GHz barely
# moves), and what sets a short channel's eye is the bit after an edge, where a filter of the
# small-signal boost rings back too far (doc/reach.md). A memoryless curve after ctle_ir
# (ctle_x, ctle_y) bends the edges' peaks but passes that ring-back unchanged, so the eye
# stayed 20 % off; a filter of the boost the transistors have at that swing does not ring back
# so far. So the ctle is a linear filter at each swing that fit_ctle drives, each fitted by
# least squares on that swing's own block of bits, and the model moves between them with a
# slow measure of how hard the boosted part of the ctle is driven: the envelope of ctle_ir's
# output less its low-frequency part (a one-pole of 0.5 UI, at the DC gain), held over 16 UI,
# so that the boost stays down over the bits after large edges, as the transistors' does.
# Blending at the filters' outputs keeps each filter linear and the blend exact where the
# envelope sits at a breakpoint; the breakpoints are the mean envelope over each level's block
# of fit_ctle; the lowest level's filter is ctle_ir itself (the small-signal fit), so that a
# wave whose envelope stays below E_0 passes the linear model bit for bit, and Init's impulse
# response (ctle_ir x buffer slope x buf_ir) is the linear one as before. The two time
# constants are the prototype's, not fitted at each corner: of releases of 4, 16 and 64 UI
# (measured at tt at 08046c4, doc/reach.md) the rms on fit_ctle's wave is 40.8, 33.7 and 31.5 mV,
# the eye's error at 2 sections -12.6, -10.2 and -14.3 % and at 20 sections -1.5, -0.1 and
# +0.2 %: 16 UI holds both channels best.
# What it leaves out: the weights follow one number, the envelope, not the spectrum of the
# swing (a wave of another kind than PRBS7 at the same envelope gets the same filter); the
# detector's attack is instant, where the transistors' compression takes its own time; between
# breakpoints the output is a blend of two filters, not a filter fitted there; the ctle's
# common mode and delay shift with swing only as far as the filters carry them.
CTLE_ENV_LP_UI = 0.5      # the envelope's low-pass, UI
CTLE_ENV_RELEASE_UI = 16  # the envelope's release, UI
CTLE_BANK_TAPS = 192      # taps of each level's least-squares filter (6 UI); ctle_ir's beyond


def ctle_envelope(x, ctle_ir, a_lp, a_rel):
    """(u_0, E): ctle_ir's output and the envelope of the form above, on x's grid."""
    x = np.asarray(x, float)
    ir = np.asarray(ctle_ir, float)
    u0 = np.convolve(x, ir)[:len(x)]
    from scipy.signal import lfilter
    lp = lfilter([1.0 - a_lp], [1.0, -a_lp], x)
    v = np.abs(u0 - float(np.sum(ir)) * lp)
    e = np.empty_like(v)
    s = 0.0
    for i, vi in enumerate(v):
        s = vi if vi > a_rel * s else a_rel * s
        e[i] = s
    return u0, e


def bank_filters(params):
    """[h_0 = ctle_ir, h_1, ...] of the parameters' bank."""
    ir = np.asarray(params["ctle_ir"], float)
    b = np.asarray(params["ctle_bank"], float)
    if len(b) % len(ir):
        raise FitError("ctle_bank does not hold whole filters of ctle_ir's length")
    return [ir] + [b[i:i + len(ir)] for i in range(0, len(b), len(ir))]


def hat_weights(e, knots):
    """w[j, n]: the hat function of breakpoint j at e[n] (held beyond the end breakpoints)."""
    eye = np.eye(len(knots))
    return np.array([np.interp(e, knots, eye[j]) for j in range(len(knots))])


def ctle_bank_out(x, params):
    """(c, E): the ctle output of the form above and its envelope, x on the TS grid."""
    ts = float(params["ts"])
    a_lp = np.exp(-ts / float(params["ctle_env_lp"]))
    a_rel = np.exp(-ts / float(params["ctle_env_release"]))
    hs = bank_filters(params)
    knots = np.asarray(params["ctle_env_x"], float)
    if len(knots) != len(hs):
        raise FitError("ctle_env_x needs one breakpoint a filter")
    u0, e = ctle_envelope(x, hs[0], a_lp, a_rel)
    w = hat_weights(e, knots)
    c = w[0] * u0
    for j in range(1, len(hs)):
        c = c + w[j] * np.convolve(x, hs[j])[:len(x)]
    return c, e


def fit_ctle_bank(ls, ctle_ir, ts, taps=CTLE_BANK_TAPS):
    """(params, info): ctle_bank, ctle_env_x, ctle_env_lp, ctle_env_release from fit_ctle's
    waves (the form and why: above). For each level of the drive, its block of bits after the
    first 2 UI: the envelope's mean there is its breakpoint, and its filter the least-squares
    FIR of `taps` taps from the pads to the transistors' ctle output (less its value at rest),
    with ctle_ir's own taps beyond them; the lowest level's filter is ctle_ir itself."""
    pad = np.asarray(ls["pad"], float)
    ir = np.asarray(ctle_ir, float)
    lead = 32 * int(ls["lead_ui"])
    nb = int(ls["bits_a_level"])
    y = np.asarray(ls["ctle"], float)
    y = y - float(np.mean(y[lead // 2:lead]))
    ui = 32 * ts
    a_lp = np.exp(-1.0 / (32 * CTLE_ENV_LP_UI))
    a_rel = np.exp(-1.0 / (32 * CTLE_ENV_RELEASE_UI))
    _, e = ctle_envelope(pad, ir, a_lp, a_rel)
    if len(ir) <= taps:
        raise FitError(f"ctle_ir has {len(ir)} taps, not more than the bank's {taps}")
    tail = ir.copy()
    tail[:taps] = 0.0
    ytail = np.convolve(pad, tail)[:len(pad)]
    knots, hs = [], []
    for i, _lv in enumerate(ls["levels"]):
        seg = np.arange(lead + 32 * nb * i + 64, lead + 32 * nb * (i + 1))
        if seg[-1] >= len(pad):
            raise FitError("fit_ctle's wave is shorter than its levels")
        knots.append(float(np.mean(e[seg])))
        if i == 0:
            hs.append(ir)
            continue
        X = np.array([pad[seg - k] for k in range(taps)]).T
        h, *_ = np.linalg.lstsq(X, y[seg] - ytail[seg], rcond=None)
        hs.append(np.concatenate([h, ir[taps:]]))
    if np.any(np.diff(knots) <= 0):
        raise FitError(f"fit_ctle: the envelope does not rise with the level ({knots})")
    params = {"ts": ts, "ctle_ir": ir, "ctle_bank": np.concatenate(hs[1:]).tolist(),
              "ctle_env_x": knots, "ctle_env_lp": CTLE_ENV_LP_UI * ui,
              "ctle_env_release": CTLE_ENV_RELEASE_UI * ui}
    c, _ = ctle_bank_out(pad, params)
    u0 = np.convolve(pad, ir)[:len(pad)]
    f6 = 6e9
    def gain(h, f):
        return float(abs(np.sum(h * np.exp(-2j * np.pi * f * ts * np.arange(len(h))))))
    per = []
    for i, lv in enumerate(ls["levels"]):
        seg = slice(lead + 32 * nb * i, lead + 32 * nb * (i + 1))
        per.append((float(lv), knots[i], gain(hs[i], f6), gain(hs[i], 1e9),
                    float(np.sqrt(np.mean((u0[seg] - y[seg]) ** 2))),
                    float(np.sqrt(np.mean((c[seg] - y[seg]) ** 2)))))
    info = {"rms_linear": float(np.sqrt(np.mean((u0[lead:] - y[lead:]) ** 2))),
            "rms_bank": float(np.sqrt(np.mean((c[lead:] - y[lead:]) ** 2))),
            "gain6_ir": gain(ir, f6), "per_level": per}
    out = {k: params[k] for k in ("ctle_bank", "ctle_env_x", "ctle_env_lp", "ctle_env_release")}
    return out, info



# ---------------------------------------------------------------------------------------------
# the parameters
# ---------------------------------------------------------------------------------------------
def comparator_params(comp):
    """trim_codes and trim_sp of the model from the comparator decks' switching points (the
    mismatch bench gives each seed's in place of seed 1's)."""
    sp = np.array(comp["sp"])
    if sp.shape != (14, len(comp["codes"])) or not np.all(np.isfinite(sp)):
        raise FitError("switching points missing")
    return {"trim_codes": [int(c) for c in comp["codes"]],
            "trim_sp": [float(v) for v in sp.reshape(-1)]}


def live_thr(sim):
    """The model's 14 thresholds (index as trim_o) from fit_live: sp_live - sp_cal(16)."""
    live = sim.get("live")
    if not live or "thr" not in live:
        raise FitError("the fit has no switching points with the ladder live (fit_live)")
    thr = np.asarray(live["thr"], float)
    if thr.shape != (14,) or not np.all(np.isfinite(thr)):
        raise FitError("fit_live: 14 finite thresholds expected")
    return [float(v) for v in thr]


def fit(sim):
    """The Model_Specific parameters of the README, in its names (dict)."""
    ts = float(sim["ts"])
    ac = sim["ac"]
    f = np.array(ac["f"])
    h_ctle = np.array(ac["h_ctle_re"]) + 1j * np.array(ac["h_ctle_im"])
    h_buf = np.array(ac["h_buf_re"]) + 1j * np.array(ac["h_buf_im"])
    ctle_ir, ctle_info = impulse_from_ac(f, h_ctle, ts, "ctle_ir")
    g_buf, buf_info = impulse_from_ac(f, h_buf, ts, "buf_ir")
    buf_ir = g_buf / buf_info["dc"]
    x = np.array(sim["dc"]["x"])
    y = np.array(sim["dc"]["y"])
    if np.any(np.diff(x) <= 0):
        raise FitError("the buffer's DC sweep is not rising in its input")
    # each comparator's threshold as the lane's live ladder puts it: its switching point at code
    # 16 with the ladder live less the same with the ladder in calibration (fit_live), not the
    # ladder's r_k - r_(8-k) at weight 1 (the reference pair weighs less than 1 where its gates
    # sit at another common mode than the signal pair's)
    thr = live_thr(sim)
    bank, ctle_ls_info = fit_ctle_bank(sim["ctle_ls"], ctle_ir, ts)
    return {
        "corner": f"{sim['corner']} wire_th={float(sim['wire_th']):g}",
        "ts": ts,
        "ctle_ir": ctle_ir.tolist(),
        **bank,
        "buf_x": x.tolist(),
        "buf_y": y.tolist(),
        "buf_ir": buf_ir.tolist(),
        "th_gain": float(sim["th"]["th_gain"]),
        "thr": [float(v) for v in thr],
        **comparator_params(sim["comp"]),
        "noise_hold": float(sim["noise"]["noise_hold"]),
        "noise_comp": float(sim["noise"]["noise_comp"]),
        "phase": -1.0,
        "dfe_h1": 0.0,
        "dfe_h2": 0.0,
        "seed": SEED,
        "_info": {"ctle": ctle_info, "buf": buf_info, "ctle_ls": ctle_ls_info},
    }


# ---------------------------------------------------------------------------------------------
# the files
# ---------------------------------------------------------------------------------------------
# The Model_Specific parameters: one table, model/ami/rafter_params.def, which the C++ model
# compiles (Params::read checks each parameter against it) and which this writer reads for the
# declarations: (Range typ min max) for each Float and Integer, the bounds of each array in its
# Description. Its lines: RAFTER_PARAM(name, Type, Usage, Kind, Need, default, min, max, "desc").
PARAM_DEF = os.path.join(HERE, "ami", "rafter_params.def")
RX_HEADER = os.path.join(HERE, "ami", "rafter_rx.h")
TRAIN_HEADER = os.path.join(HERE, "ami", "train.h")
SPB = 32                # ts = UI/32: the arrays' interval (the table's ts)
DFE_SETTLE_BITS = 2     # GetWave's DFE feeds back its last two decisions (h1, h2)

_DEF_LINE = re.compile(
    r'^RAFTER_PARAM\(\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)\s*,\s*([012])\s*,\s*([^,]+?)\s*,'
    r'\s*([^,]+?)\s*,\s*([^,]+?)\s*,\s*"([^"\\]*)"\s*\)', re.M | re.S)


def _arith(text):
    """A bound of the table: a number, or + - * / and parentheses of numbers (C++ and Python
    read such an expression alike, left to right)."""
    import ast
    import operator
    ops = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv}

    def ev(n):
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub):
            return -ev(n.operand)
        if isinstance(n, ast.BinOp) and type(n.op) in ops:
            return ops[type(n.op)](ev(n.left), ev(n.right))
        raise FitError(f"{PARAM_DEF}: bound {text!r} is not arithmetic on numbers")
    return ev(ast.parse(text.strip(), mode="eval").body)


def param_table(path=PARAM_DEF):
    """The lines of rafter_params.def: [{name, type, usage, kind, need, default, min, max,
    desc}], in the table's order. Raises FitError on a line it cannot read."""
    with open(path) as fh:
        text = fh.read()
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)          # comments out
    rows = []
    for m in _DEF_LINE.finditer(body):
        name, typ, usage, kind, need, dflt, lo, hi, desc = m.groups()
        if typ not in ("Float", "Integer", "String") or kind not in ("Label", "Scalar", "Array"):
            raise FitError(f"{path}: {name}: Type {typ} / Kind {kind}")
        rows.append({"name": name, "type": typ, "usage": usage, "kind": kind, "need": int(need),
                     "default": _arith(dflt), "min": _arith(lo), "max": _arith(hi),
                     "desc": " ".join(desc.split())})
    if len(rows) != body.count("RAFTER_PARAM("):
        raise FitError(f"{path}: {body.count('RAFTER_PARAM(')} RAFTER_PARAM lines, {len(rows)} read")
    return rows


def train_words(path=TRAIN_HEADER):
    """kTrainWords of the model (train.h): the words of 16 decisions from the first whole word
    to the trained receiver, GetWave's own training (model/ami/README.md, "Training")."""
    with open(path) as fh:
        m = re.search(r"constexpr int kTrainWords = (\d+);", fh.read())
    if not m:
        raise FitError(f"{path}: no kTrainWords")
    return int(m.group(1))


def max_init_aggressors(path=RX_HEADER):
    """kMaxInitAggressors of the model (rafter_rx.h): what the .ami declares."""
    with open(path) as fh:
        m = re.search(r"constexpr long kMaxInitAggressors = (\d+);", fh.read())
    if not m:
        raise FitError(f"{path}: no kMaxInitAggressors")
    return int(m.group(1))


PARAM_TABLE = param_table()
# GetWave's receiver parameters, added to the table after fits had been written without them
# and the ctle's large-signal parameters (a model without them is the linear ctle's)
OPTIONAL_LATER = ("trim", "dfe_h1_code", "dfe_h2_code", "noise_in", "jitter_ui", "ctle_x", "ctle_y",
                  "rx", "train", "flash2", "dfe_level_code",
                  *[f"trim_{i}" for i in range(14)], *[f"live_{i}" for i in range(14)],
                  "ctle_bank", "ctle_env_x", "ctle_env_lp", "ctle_env_release")
PARAM_DOC = [(d["name"], d["type"], d["desc"]) for d in PARAM_TABLE]  # name, IBIS-AMI type, description


def _bound_text(d, v):
    if d["type"] == "Integer" or (d["kind"] == "Array" and float(v).is_integer()):
        return str(int(v))
    return repr(float(v))


def sp_at(codes, row, code):
    """A comparator's switching point at a trim code: linear between the given codes."""
    return float(np.interp(code, np.asarray(codes, float), np.asarray(row, float)))


def reserved_values(params):
    """The reserved parameters computed from a corner's values:
    Ignore_Bits  ceil of the cascade's length in UI (ctle_ir then buf_ir: len + len - 1 samples
                 of UI/32) plus the DFE's two decisions, plus GetWave's training when it
                 trains (rx 1 and train 1: the shipped ibis/rafter.ami, not the per-corner
                 fits, whose rx is 0): kTrainWords words of 16 bits and the word before the
                 first whole one;
    Rx_Noise     sqrt(noise_hold^2 + noise_comp^2) / th_gain, V (rms at GetWave's output);
    Rx_Receiver_Sensitivity  max over the 14 comparators of |sp_i(best trim code)| / th_gain, V,
                 the best code the one of least |sp| among 0..31 (the first of equals), as the
                 sample API's rafter_best_trim."""
    n_lin = len(params["ctle_ir"]) + len(params["buf_ir"]) - 1
    ignore = int(math.ceil(n_lin / SPB - 1e-12)) + DFE_SETTLE_BITS
    if int(params.get("rx", 1)) == 1 and int(params.get("train", 1)) == 1:
        ignore += 16 * (train_words() + 1)
    g = float(params["th_gain"])
    noise = math.hypot(float(params["noise_hold"]), float(params["noise_comp"])) / g
    codes = [float(c) for c in params["trim_codes"]]
    sp = np.asarray(params["trim_sp"], float).reshape(14, len(codes))
    worst = 0.0
    for row in sp:
        best = min(range(32), key=lambda c: (abs(sp_at(codes, row, c)), c))
        worst = max(worst, abs(sp_at(codes, row, best)))
    return {"Ignore_Bits": ignore, "Rx_Noise": noise, "Rx_Receiver_Sensitivity": worst / g}


# the reserved parameters' Descriptions (free of numbers, so that they are equal at every
# corner); the IBIS (I/O Buffer Information Specification) Version 7.1, section 10
# (Algorithmic Modeling Interface), its reserved parameters
RESERVED_DOC = {
    "Max_Init_Aggressors": "AMI_Init filters each aggressor row with the same linear response as "
                           "row 0 (crosstalk seen through the same receiver); more rows are refused",
    "Ignore_Bits": "bits at the start of GetWave's output to ignore: ceil of the longest filter "
                   "cascade (ctle_ir then buf_ir) in UI, which GetWave's output needs to forget "
                   "its rest state, plus 2 for the DFE's two fed-back decisions, plus the "
                   "training when GetWave trains (rx 1 and train 1: its words of 16 bits and "
                   "the word before the first whole one)",
    "Rx_Noise": "rms noise of the sampler (hold kT/C and comparator) referred to GetWave's "
                "output, the buffer output: sqrt(noise_hold^2 + noise_comp^2) / th_gain, V. "
                "GetWave's output wave carries no noise, so a tool may add this at the "
                "sampling instants",
    "Rx_Receiver_Sensitivity": "worst residual offset of the 14 comparators at their best trim "
                               "codes (trim_sp), referred to GetWave's output (/ th_gain), V: a "
                               "sample within this of 0 at a clock time is not a sure decision",
}


def reserved_lines(params):
    """The Reserved_Parameters lines of one corner's .ami."""
    r = reserved_values(params)
    return [
        '    (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version"))',
        "    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) "
        '(Description "AMI_Init returns the impulse response"))',
        "    (GetWave_Exists (Usage Info) (Type Boolean) (Value True) "
        '(Description "AMI_GetWave exists"))',
        f"    (Max_Init_Aggressors (Usage Info) (Type Integer) (Value {max_init_aggressors()}) "
        f'(Description "{RESERVED_DOC["Max_Init_Aggressors"]}"))',
        f"    (Ignore_Bits (Usage Info) (Type Integer) (Value {r['Ignore_Bits']}) "
        f'(Description "{RESERVED_DOC["Ignore_Bits"]}"))',
        f"    (Rx_Noise (Usage Info) (Type Float) (Gaussian 0.0 {r['Rx_Noise']!r}) "
        f'(Description "{RESERVED_DOC["Rx_Noise"]}"))',
        f"    (Rx_Receiver_Sensitivity (Usage Info) (Type Float) "
        f"(Value {r['Rx_Receiver_Sensitivity']!r}) "
        f'(Description "{RESERVED_DOC["Rx_Receiver_Sensitivity"]}"))',
    ]


RESERVED_NAMES = ("AMI_Version", "Init_Returns_Impulse", "GetWave_Exists", "Max_Init_Aggressors",
                  "Ignore_Bits", "Rx_Noise", "Rx_Receiver_Sensitivity")


def leaf_text(d, value_text, corner_values=None):
    """A Model_Specific leaf's line from its table row d: a Scalar (Float, Integer) as (Range v
    min max), else (Value v); corner_values (three value texts, typ slow fast) as (Corner ...)
    with the bounds in the Description (Corner has no min and max)."""
    desc = d["desc"]
    bounds = f"{_bound_text(d, d['min'])} .. {_bound_text(d, d['max'])}"
    if d["kind"] == "Array":
        desc += f" (each number within {bounds})"
    if corner_values is not None:
        if d["kind"] == "Scalar":
            desc += f" (within {bounds})"
        v = "(Corner " + " ".join(corner_values) + ")"
    elif d["kind"] == "Scalar":
        v = f"(Range {value_text} {_bound_text(d, d['min'])} {_bound_text(d, d['max'])})"
    else:
        v = f"(Value {value_text})"
    return f'    ({d["name"]} (Usage {d["usage"]}) (Type {d["type"]}) {v} (Description "{desc}"))'

# parameters that the model reads if given (a model without them is the model before them)
BANK = ("ctle_bank", "ctle_env_x", "ctle_env_lp", "ctle_env_release")


def _fmt(v):
    if isinstance(v, (list, tuple, np.ndarray)):
        return '"' + " ".join(_fmt(x) for x in v) + '"'
    if isinstance(v, str):
        return '"' + v + '"'
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return repr(float(v))


def best_trims(params):
    """Each comparator's best trim code: the code of least |sp| among 0..31 (the first of
    equals), as the sample API's rafter_best_trim; the trims the logic's calibration converges
    to on this model (it brackets each comparator's toggling point)."""
    codes = [float(c) for c in params["trim_codes"]]
    sp = np.asarray(params["trim_sp"], float).reshape(14, len(codes))
    return [min(range(32), key=lambda c: (abs(sp_at(codes, row, c)), c)) for row in sp]


FIT_RX = 0              # the per-corner fits' rx (with_defaults)


def with_defaults(params):
    """The parameters with the optional ones of the table filled in: trim at the best trim
    codes (the offset calibration's outcome, which the receiver's decisions use when rx is 1),
    rx at FIT_RX (the front end's output, below), every other optional number at its table
    default."""
    p = dict(params)
    for d in PARAM_TABLE:
        if d["name"] in p or d["need"] != 0:
            continue
        if d["name"] == "trim":
            p["trim"] = best_trims(p)
        elif d["name"] == "rx":
            # a per-corner fit is the benches' model: GetWave's output is the front end's (the
            # buffer output, DFE off), which the lane and blocks benches compare with the
            # transistors' (model_eye); the benches that want the receiver's decisions set rx 1
            # with their trims and taps. The shipped ibis/rafter.ami is the board team's: rx 1
            # and the training (ibis/generate.py)
            p["rx"] = FIT_RX
        elif d["kind"] == "Array":
            p[d["name"]] = []          # written as an empty string: absent (the model's rule)
        elif d["kind"] == "Scalar":
            p[d["name"]] = int(d["default"]) if d["type"] == "Integer" else float(d["default"])
    return p


def ami_text(params, note):
    """The .ami file's text; note: comment lines (the generator and its run)."""
    params = with_defaults(params)
    for d in PARAM_TABLE:
        if d["name"] not in params:
            raise FitError(f"parameter {d['name']} missing")
    lines = [f"| {ln}" for ln in note]
    lines += ["(rafter_rx",
              '  (Description "RAFTER 12 GBd NRZ receiver slice, fitted from ngspice block '
              'simulations of one corner")',
              "  (Reserved_Parameters",
              *reserved_lines(params),
              "  )",
              "  (Model_Specific"]
    for d in PARAM_TABLE:
        name = d["name"]
        if name not in params:
            raise FitError(f"parameter {name} missing")
        v = params[name]
        if d["kind"] != "Label":
            x = np.atleast_1d(np.asarray(v, float))
            bad = ~((x >= d["min"]) & (x <= d["max"]))
            if np.any(bad):
                raise FitError(f"parameter {name} = {x[bad][0]!r} is outside its bounds "
                               f"{d['min']!r} .. {d['max']!r} (model/ami/rafter_params.def)")
        lines.append(leaf_text(d, _fmt(v)))
    lines += ["  )", ")", ""]
    return "\n".join(lines)


def read_ami(path):
    """The Model_Specific values of an .ami file through pyibis-ami's parser (raises on its
    errors): {name: value}, arrays as numpy arrays."""
    from pyibisami.ami.parser import parse_ami_file_contents
    with open(path) as fh:
        text = fh.read()
    errors, warnings, root, _desc, reserved, specific = parse_ami_file_contents(text)
    if errors:
        raise FitError(f"pyibis-ami rejects {path}: {errors}")
    if str(root) != "rafter_rx":
        raise FitError(f"{path}: root {root}, not rafter_rx")
    out = {}
    for d in PARAM_TABLE:
        name, typ = d["name"], d["type"]
        if name not in specific:
            if d["need"] == 0 and name in OPTIONAL_LATER:
                continue          # a file written before the table had it: with_defaults fills it
            raise FitError(f"{path}: pyibis-ami found no {name}")
        v = specific[name].pvalue
        if isinstance(v, (list, tuple)):      # a string value may come back as its words
            v = " ".join(str(x) for x in v)
        if typ == "String" and name != "corner":
            out[name] = np.array([float(x) for x in str(v).split()])
        elif typ == "String":
            out[name] = str(v)
        elif typ == "Integer":
            out[name] = int(v)
        else:
            out[name] = float(v)
    return out, warnings, reserved


def write_ami(params, path, note=None):
    """Write the .ami file and read it back through pyibis-ami: every value must round-trip."""
    note = note or ["RAFTER receiver model parameters, generated by model/fit.py (do not edit)"]
    params = with_defaults(params)
    with open(path, "w") as fh:
        fh.write(ami_text(params, note))
    back, _warn, reserved = read_ami(path)
    for name, typ, _ in PARAM_DOC:
        a, b = params[name], back[name]
        if typ == "String" and name != "corner":
            a = np.asarray(a, float)
            if a.shape != b.shape or not np.allclose(a, b, rtol=1e-12, atol=0):
                raise FitError(f"{path}: {name} does not round-trip")
        elif a != b and not (isinstance(a, float) and math.isclose(a, b, rel_tol=1e-12)):
            raise FitError(f"{path}: {name} does not round-trip ({a!r} -> {b!r})")
    for name in RESERVED_NAMES:
        if name not in reserved:
            raise FitError(f"{path}: reserved parameter {name} not read back")
    return path


def write_channel(sim, path, note=None):
    """The bench channel's pulse file (model/ami/rafter_sample.h): '#' comment lines, 'ts UI',
    then one pad sample a line (V), sample 0 at the +1 symbol's first edge centre."""
    p = sim["pulse"]
    note = note or ["RAFTER bench channel pulse at the receiver's pads, generated by model/fit.py"]
    lines = [f"# {ln}" for ln in note]
    lines.append(f"# corner {sim['corner']} wire_th={float(sim['wire_th']):g}: {len(p['pulse'])} "
                 f"samples, half the pad difference of one +1 symbol among -1 symbols and all -1 "
                 f"symbols (bench/fit_decks.py fit_pulse)")
    lines.append(f"{float(p['ts']):.17g} {float(p['ui']):.17g}")
    lines += [f"{float(v):.9e}" for v in p["pulse"]]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------------------------
# checks of the fit against the simulations it came from
# ---------------------------------------------------------------------------------------------
def ctle_checks(cl, ctle_x):
    """check()'s figures of the ctle's curve: cl the info of fit_ctle_curve."""
    return [
        ("ctle_ls_error_rms_mv", 1e3 * cl["rms_curve"],
         f"rms of model - ngspice at the ctle output over fit_ctle's wave (PRBS7 at "
         f"{' '.join(f'{1e3 * p[0]:g}' for p in cl['per_level'])} mV at the pads), with the "
         f"ctle's curve; {1e3 * cl['rms_linear']:.1f} mV with ctle_ir alone; at the largest "
         f"level {1e3 * cl['per_level'][-1][4]:.1f} against {1e3 * cl['per_level'][-1][3]:.1f} mV"),
        ("ctle_curve_gain_at_max", cl["compression_at_umax"],
         f"f(umax) / umax of the fitted curve at the largest linear output of fit_ctle, "
         f"{1e3 * cl['umax']:.0f} mV (1: no compression); the curve is the identity to "
         f"{1e3 * ctle_x[len(ctle_x) // 2 + 1]:.0f} mV"),
    ]


def bank_checks(cl):
    """check()'s figures of the ctle's bank: cl the info of fit_ctle_bank."""
    return [
        ("ctle_ls_error_rms_mv", 1e3 * cl["rms_bank"],
         f"rms of model - ngspice at the ctle output over fit_ctle's wave (PRBS7 at "
         f"{' '.join(f'{1e3 * p[0]:g}' for p in cl['per_level'])} mV at the pads), with the "
         f"ctle's bank; {1e3 * cl['rms_linear']:.1f} mV with ctle_ir alone; at the largest "
         f"level {1e3 * cl['per_level'][-1][5]:.1f} against {1e3 * cl['per_level'][-1][4]:.1f} mV"),
        ("ctle_bank_gain6_at_max", cl["per_level"][-1][2],
         f"|H| at 6 GHz of the bank's filter at the largest level of fit_ctle (ctle_ir: "
         f"{cl['gain6_ir']:.2f}; the levels' "
         + ", ".join(f"{1e3 * p[0]:g} mV {p[2]:.2f}" for p in cl["per_level"])
         + "; breakpoints " + ", ".join(f"{1e3 * p[1]:.0f}" for p in cl["per_level"]) + " mV)"),
    ]


def live_checks(live, thr_ladder, cpu):
    """check()'s figures of fit_live: the model's DFE step against the ladder's, its largest
    threshold, the deck's CPU (the reference weights: bench/comp_margin.py reference_weights,
    printed by the blocks bench)."""
    figs = []
    thr = np.asarray(live["thr"], float).reshape(2, 7)
    # the logic's DFE moves the decision by one comparator about the middle: K 4 to 5 or 3
    step = float(np.mean((thr[:, 4] - thr[:, 2]) / 2))
    step_l = float((thr_ladder[4] - thr_ladder[2]) / 2)
    mean_step = float(np.mean((thr[:, 6] - thr[:, 0]) / 6))
    figs += [
        ("dfe_step_mv", 1e3 * step,
         f"the model's one-code shift of the DFE's decision about the middle: (thr_5 - thr_3) / 2 "
         f"of fit_live's thresholds, mean of banks a and b (a {1e3 * (thr[0, 4] - thr[0, 2]) / 2:.2f},"
         f" b {1e3 * (thr[1, 4] - thr[1, 2]) / 2:.2f} mV); the ladder's own "
         f"(r_5 - r_3) / 2 at weight 1 {1e3 * step_l:.2f} mV; the model's mean step over the "
         f"bank (thr_7 - thr_1) / 6 {1e3 * mean_step:.2f} mV (its lsb: the feedback wave's unit)"),
        ("live_thr_max_mv", 1e3 * float(np.max(np.abs(thr))),
         "largest |threshold| of the model (comparators 1 and 7, fit_live): thresholds a "
         + " ".join(f"{1e3 * v:.1f}" for v in thr[0]) + ", b "
         + " ".join(f"{1e3 * v:.1f}" for v in thr[1]) + " mV"),
        ("live_cpu_s", float(sum(v for k, v in cpu.items() if k.startswith("fit_live"))),
         "ngspice CPU seconds that fit_live (and fit_live3 if it ran) add to the fit"),
    ]
    return figs


def check(sim, params):
    """Figures of the fit and what each was computed from: list of (name, value, from)."""
    out = []
    info = params["_info"]
    ts = float(params["ts"])
    pu = sim["pulse"]
    w = {k: np.array(v) for k, v in pu["waves"].items()}
    k0 = int(pu["k0"])
    n = len(pu["pulse"])
    ct1, b1 = front_end(w["pad1"], params)
    ct0, b0 = front_end(w["pad0"], params)
    model_pulse = 0.5 * (b1 - b0)[k0:k0 + n]
    sim_pulse = np.array(pu["buf_pulse"])
    peak = float(np.max(np.abs(sim_pulse)))
    err = float(np.max(np.abs(model_pulse - sim_pulse)))
    ct_pulse = 0.5 * (ct1 - ct0)[k0:k0 + n]
    sim_ct = np.array(pu["ctle_pulse"])
    ct_err = float(np.max(np.abs(ct_pulse - sim_ct)) / np.max(np.abs(sim_ct)))
    settle = slice(max(0, k0 - 64), k0 - 32)        # the -1 level, 1 to 2 UI before the symbol
    lvl_sim = float(np.mean(w["buf0"][settle]))
    lvl_mod = float(np.mean(b0[settle]))
    src = "fit_pulse's pad waves through the fitted front end (ctle_ir, buf_x/buf_y, buf_ir)"
    out += [
        ("pulse_fit_error_pct", 100 * err / peak,
         f"worst |model - ngspice| of the buffer output pulse over its {n} samples, % of its "
         f"peak {1e3 * peak:.1f} mV: {src}. The pulse rides on the -1 level, where the ctle "
         f"output sits at {1e3 * float(np.mean(w['ctle0'][settle])):.0f} mV: its large-signal "
         f"response there is not the small-signal AC that ctle_ir is fitted from "
         f"(prbs_eye_error_pct checks the lane's kind of signal)"),
        ("ctle_pulse_error_pct", 100 * ct_err,
         "the same at the ctle output (ctle_ir alone), % of its peak"),
        ("level_error_mv", 1e3 * (lvl_mod - lvl_sim),
         f"buffer output at the -1 level, model {1e3 * lvl_mod:.2f} mV against ngspice "
         f"{1e3 * lvl_sim:.2f} mV"),
    ]
    # the PRBS7 copy of fit_pulse: the buffer output's eye (lowest 1 minus highest 0 at the best
    # delay) over its bits after PULSE_LEAD, model against ngspice
    if "padp" in w:
        bits = np.array(pu["prbs_bits"], bool)
        _, bp = front_end(w["padp"], params)
        eye_s, ph_s = prbs_eye(w["bufp"], bits, k0, int(pu["lead"]))
        eye_m, ph_m = prbs_eye(bp, bits, k0, int(pu["lead"]))
        seg = slice(k0, k0 + n)
        rms = float(np.sqrt(np.mean((bp[seg] - w["bufp"][seg]) ** 2)))
        out += [
            ("prbs_eye_error_pct", 100 * abs(eye_m - eye_s) / eye_s,
             f"|model - ngspice| / ngspice of the buffer output's eye over PRBS7 bits "
             f"{pu['lead']}.. of fit_pulse's PRBS copy (best delay each): model {1e3 * eye_m:.1f} "
             f"mV at {ph_m * ts * 1e12:.1f} ps, ngspice {1e3 * eye_s:.1f} mV at "
             f"{ph_s * ts * 1e12:.1f} ps after each bit's start"),
            ("prbs_wave_error_rms_mv", 1e3 * rms,
             "rms of model - ngspice at the buffer output over the same bits"),
        ]
    out += bank_checks(info["ctle_ls"])
    out += [
        ("pulse_peak_mv", 1e3 * float(np.max(pu["pulse"])),
         "peak of the pad pulse written to the channel file"),
        ("ctle_poles", info["ctle"]["poles"],
         f"poles of the rational fit of fit_ac's pad -> ctle response (worst error "
         f"{info['ctle']['fit_error']:.1e} of its peak); ctle_ir {info['ctle']['n']} samples, "
         f"sum {info['ctle']['sum']:.5f} against H(0) {info['ctle']['dc']:.5f}"),
        ("buf_poles", info["buf"]["poles"],
         f"poles of the rational fit of fit_ac's ctle -> buffer response (error "
         f"{info['buf']['fit_error']:.1e}); buf_ir {info['buf']['n']} samples, high-frequency "
         f"feedthrough d/H(0) {info['buf']['d'] / info['buf']['dc']:.3f}"),
    ]
    x = np.array(params["buf_x"])
    y = np.array(params["buf_y"])
    i0 = int(np.argmin(np.abs(x)))
    slope = float((y[i0 + 1] - y[i0 - 1]) / (x[i0 + 1] - x[i0 - 1]))
    out += [("buf_dc_gain", slope,
             f"slope of fit_dc's curve at 0 (AC gain at {sim['ac']['f'][0]:g} Hz "
             f"{info['buf']['dc']:.4f})"),
            ("buf_dc_out_max_mv", 1e3 * float(np.max(np.abs(y))),
             "largest |output| of fit_dc's sweep to +-0.5 V")]
    th = sim["th"]
    out += [("th_gain", params["th_gain"],
             f"regression slope of {len(th['levels'])} held values at the firing instant over "
             f"their levels (fit_th); {th['gain_10ps']:.4f} 10 ps later, {th['gain_20ps']:.4f} "
             f"20 ps later; residual {1e3 * th['resid_rms']:.2f} mV rms"),
            ("th_gain_decide", float(th["gain_decide"]),
             f"the same slope of the held differential's mean over comparator 4's integration "
             f"window of each cycle ({th['window_ps'][0]:.1f} to {th['window_ps'][1]:.1f} ps after "
             f"the comparator clock's 50 % rise; fit_th), where the comparators decide (not "
             f"used by the model, whose th_gain is at the rise); the held common mode over that "
             f"window {th['cm_decide']:.4f} V against {th['cm_hold']:.4f} V at the rise: fit_live "
             f"runs at the former")]
    thr = np.array(th["thr"])
    out += [("lsb_mv", 1e3 * float(np.mean(np.diff(thr))),
             f"mean step of the ladder thresholds r_k - r_(8-k) at fit_th's operating point "
             f"(cal low): {' '.join(f'{1e3 * v:.1f}' for v in thr)} mV")]
    out += live_checks(sim["live"], thr, sim["cpu"])
    codes = params["trim_codes"]
    sp = np.array(params["trim_sp"]).reshape(14, len(codes))
    j16 = codes.index(16)
    reach = [trim_reach(codes, row) for row in sp]
    comp = sim["comp"]
    out += [
        ("offset_untrimmed_mv", 1e3 * float(np.max(np.abs(sp[:, j16]))),
         f"worst |switching point| at code 16 of the 14 comparators (seed-1 mismatch, fit_comp; "
         f"bracketed to +-{1e3 * float(np.nanmax(comp['error'])):.2f} mV)"),
        ("trim_range_min_mv", 1e3 * float(np.min(sp[:, 0] - sp[:, -1])),
         "smallest switching-point span from code 0 to code 31 among the 14"),
        ("trim_unreachable", sum(1 for r in reach if not r[0]),
         "comparators with no code whose switching point is within one trim step of 0"),
        ("offset_trimmed_best_mv", 1e3 * max(r[1] for r in reach),
         "worst over the 14 of the smallest |switching point| over codes 0..31 (linear between "
         "the fitted codes)"),
        *noise_checks(sim["noise"], params),
        ("fit_cpu_s", float(sum(sim["cpu"].values())),
         "ngspice CPU seconds of the fit's decks: "
         + ", ".join(f"{k} {v:.1f}" for k, v in sim["cpu"].items())),
    ]
    return out


def noise_checks(nz, params):
    """The noise figures of the fit with their provenance: the model's noise_hold and
    noise_comp (measured: fit_hnoise's .noise and fit_cnoise's seeded transient), the
    interval of noise_comp and the largest comparator's, the buffer output's measured noise
    (noise_in_measured_mv, which the blocks bench puts in place of the specification's 1 mV
    beside the row's figure), and the analytic figures beside them as cross-checks (not used)."""
    c = nz["comp"]
    per = ", ".join(f"{n} {1e3 * s:.3f} ({1e3 * a:.3f}..{1e3 * b:.3f})"
                    for n, s, (a, b) in zip(c["names"], c["sigma"], c["ci"]))
    return [
        ("noise_hold_mv", 1e3 * params["noise_hold"], nz["from_hold"]),
        ("noise_hold_ktc_mv", 1e3 * nz["noise_hold_ktc"], nz["from_ktc"]),
        ("noise_comp_mv", 1e3 * params["noise_comp"],
         f"{nz['from_comp']}: each comparator's sigma (mV, 95 % interval): {per}"),
        ("noise_comp_ci_lo_mv", 1e3 * c["noise_comp_ci"][0],
         "the 95 % interval of noise_comp, from each comparator's profile-likelihood interval "
         "(delta method), its lower end"),
        ("noise_comp_ci_hi_mv", 1e3 * c["noise_comp_ci"][1], "the same, its upper end"),
        ("noise_comp_max_mv", 1e3 * c["noise_comp_max"],
         f"the largest of the seven, {c['noise_comp_max_name']} (95 % interval "
         f"{1e3 * c['noise_comp_max_ci'][0]:.3f} to {1e3 * c['noise_comp_max_ci'][1]:.3f} mV; "
         f"not used: noise_comp is the rms)"),
        ("noise_comp_unresolved", float(sum(c["unresolved"])),
         f"decisions of fit_cnoise's {c['decisions']} not resolved 25 ps into the reset phase "
         f"(left out of the fits)"),
        ("noise_comp_estimate_mv", 1e3 * nz["noise_comp_estimate"],
         f"{nz['from_estimate']}: {1e3 * nz['rms_int']:.3f} mV from the devices' noise, "
         f"{1e3 * nz['rms_reset']:.3f} mV from the reset's kT/C"),
        ("noise_in_measured_mv", 1e3 * nz["noise_in_measured"], nz["from_in"]),
        ("cnoise_win_start_ps", float(c["bias"]["win_ps"][0]),
         "fit_cnoise_bias: comparator a4's integration window after the comparator clock's 50 % "
         "rise, from its tail's turn-on (xp, xn's mean 2 % of vdd below its precharge), its "
         "start"),
        ("cnoise_win_end_ps", float(c["bias"]["win_ps"][1]),
         "the same, its end: the outputs' mean vdd/3 below their precharge (the latch PMOS on); "
         "fit_cnoise's core sources run to NOISE_REGEN after it"),
        ("cnoise_cpu_s", float(c["cpu_s"]),
         "ngspice CPU seconds of fit_cnoise_bias, fit_cnoise_psd and fit_cnoise"),
    ]


# ---------------------------------------------------------------------------------------------
# CLI
# ---------------------------------------------------------------------------------------------
REWRITE_NOTE = ("rewritten by model/fit.py --rewrite from this file's own values (not refitted): "
                "the declarations of model/ami/rafter_params.def and the reserved parameters "
                "computed from these values")


def rewrite(path):
    """Rewrite a fitted .ami with this writer from its own values (no refit): the values as
    read back (each number's shortest repr, which is the text the fit wrote), its first comment
    lines kept and one line added that says so."""
    with open(path) as fh:
        text = fh.read()
    note = []
    for ln in text.splitlines():
        if not ln.startswith("|"):
            break
        note.append(ln[1:].strip())
    if REWRITE_NOTE not in note:
        note.append(REWRITE_NOTE)
    params, _w, _r = read_ami(path)
    params = dict(params)
    for name in ("trim_codes", "trim"):            # integer arrays keep their integer text
        codes = np.asarray(params.get(name, []), float)
        if name in params and np.all(codes == np.round(codes)):
            params[name] = [int(c) for c in codes]
    return write_ami(params, path, note)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--rewrite":
        for path in argv[1:]:
            print(f"rewrote {rewrite(path)}")
        return 0
    ap = argparse.ArgumentParser(description="fit the RAFTER model at one corner "
                                 "(or: model/fit.py --rewrite FILE.ami ...)")
    ap.add_argument("--header", required=True, help="the corner's $SIGNOFF_HEADER")
    ap.add_argument("--netlist", required=True, help="the leaf cells ($SIGNOFF_NETLIST)")
    ap.add_argument("--corner", required=True, help="corner label (tt, ss, ff)")
    ap.add_argument("--out", required=True, help="folder of rafter_rx_C.ami and channel_C.txt")
    ap.add_argument("--run", help="folder of the decks (default OUT/fit_C)")
    ap.add_argument("--note", action="append", default=[],
                    help="a comment line for both files (e.g. the command that made them)")
    a = ap.parse_args(argv)
    import fit_decks
    from ngrun import BenchError
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    run = os.path.abspath(a.run or os.path.join(out, f"fit_{a.corner}"))
    try:
        sim = fit_decks.simulate(run, a.header, a.netlist, a.corner)
        with open(os.path.join(run, "fit_sim.json"), "w") as fh:
            json.dump(sim, fh)
        params = fit(sim)
        note = ["RAFTER receiver model, generated by model/fit.py from bench/fit_decks.py's "
                f"ngspice decks at corner {a.corner} (do not edit)"] + a.note
        ami = write_ami(params, os.path.join(out, f"rafter_rx_{a.corner}.ami"), note)
        ch_note = ["RAFTER bench channel pulse at the receiver's pads, generated by model/fit.py "
                   f"from bench/fit_decks.py's fit_pulse deck at corner {a.corner} (do not edit)"]
        ch = write_channel(sim, os.path.join(out, f"channel_{a.corner}.txt"), ch_note + a.note)
        figs = check(sim, params)
    except (BenchError, FitError, OSError, ValueError) as e:
        print(f"fit failed: {e}", file=sys.stderr)
        return 1
    for name, value, src in figs:
        print(f"{name} = {value:.6g}")
        print(f"from: {src}")
    print(f"from: wrote {ami} and {ch}; decks and logs in {run}")
    for part in ("ac", "cap", "dc", "ctle_ls", "pulse", "th", "comp", "live", "noise"):
        print(f"from: {sim[part]['from']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
