"""Tests of the RAFTER IBIS-AMI receiver model (model/ami/, model/ami_run.py).

The model is built once into a temporary folder and loaded by pyibis-ami (AMI side) and by
ctypes (the sample API, which the logic's bench calls through DPI-C). The parameter set is
tests/cases/ami/synthetic_rx.ami with the pulse tests/cases/ami/synthetic_pulse.txt: a plain,
made-up front end and channel (not a fit of the design), written by write_cases() below.

Physics, not echo: the expectations come from the definitions (model/ami/README.md) computed
here with numpy on the parameters as pyibis-ami parses them, not from the model's own output.
Run `python tests/test_ami_model.py --write-cases` to rewrite the two case files.
"""
import ctypes
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ami"
AMI = CASES / "synthetic_rx.ami"
PULSE = CASES / "synthetic_pulse.txt"

UI = 1.0 / 12e9
TS = UI / 32

# ---------------------------------------------------------------------------------------------
# the synthetic case files
# ---------------------------------------------------------------------------------------------
THR_DEV_MV = [0.8, -0.5, 0.3, 0.0, -0.4, 0.6, -0.2, -0.3, 0.4, -0.6, 0.2, 0.5, -0.1, 0.3]
OFFSET_MV = [6, -11, 3, 19, -7, 0.5, 9, -3, 14, -17, 5, 1, -9, 12]
TRIM_CODES = [0, 8, 16, 24, 31]


def _nums(a):
    return " ".join("%.10g" % v for v in a)


def synthetic_front_end():
    """The synthetic parameter arrays (made up for the tests)."""
    from scipy import signal
    two_pi = 2 * np.pi
    wz, wp1, wp2 = two_pi * 2e9, two_pi * 10e9, two_pi * 25e9
    k = 0.8
    ctle = signal.lti([k / wz, k], np.polymul([1 / wp1, 1], [1 / wp2, 1]))
    _, s = ctle.step(T=np.arange(97) * TS)
    ctle_ir = np.diff(s)                                  # area of each ts: V/V a sample
    xk = np.array([0.015, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4])
    a, g = 0.16, 1.6
    buf_x = np.concatenate([-xk[::-1], [0.0], xk])
    buf_y = a * np.tanh(g * buf_x / a)
    tau = 1 / (two_pi * 18e9)
    kk = np.arange(64)
    buf_ir = np.exp(-kk * TS / tau) - np.exp(-(kk + 1) * TS / tau)
    buf_ir /= buf_ir.sum()
    thr = [(i % 7 - 3) * 0.036 + THR_DEV_MV[i] * 1e-3 for i in range(14)]
    sp = []
    for i in range(14):
        for c in TRIM_CODES:
            x = c - 16
            sp.append(OFFSET_MV[i] * 1e-3 + 0.004 * x + 2e-5 * x * abs(x))
    return dict(ctle_ir=ctle_ir, buf_x=buf_x, buf_y=buf_y, buf_ir=buf_ir, thr=thr, trim_sp=sp)


def synthetic_ami_text():
    fe = synthetic_front_end()
    leaves = [
        ("corner", "String", '"synthetic"', "label: a synthetic parameter set, not a corner"),
        ("ts", "Float", "%.17g" % TS, "sample interval of ctle_ir and buf_ir, s (UI/32)"),
        ("ctle_ir", "String", '"%s"' % _nums(fe["ctle_ir"]),
         "K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)): K 0.8; 2, 10, 25 GHz"),
        ("buf_x", "String", '"%s"' % _nums(fe["buf_x"]), "buffer DC curve input, V"),
        ("buf_y", "String", '"%s"' % _nums(fe["buf_y"]), "0.16 tanh(1.6 x / 0.16), V"),
        ("buf_ir", "String", '"%s"' % _nums(fe["buf_ir"]), "one pole at 18 GHz, sum 1"),
        ("th_gain", "Float", "0.9", "held value / buffer output"),
        ("thr", "String", '"%s"' % _nums(fe["thr"]), "(k - 4) 36 mV plus small deviations"),
        ("trim_codes", "String", '"%s"' % _nums(TRIM_CODES), "codes of the switching points"),
        ("trim_sp", "String", '"%s"' % _nums(fe["trim_sp"]),
         "offset + 4 mV (c - 16) + 0.02 mV (c - 16)|c - 16|"),
        ("noise_hold", "Float", "0.0006", "V rms"),
        ("noise_comp", "Float", "0.0012", "V rms"),
        ("phase", "Float", "-1", "negative: the best phase of the model's own eye"),
        ("dfe_h1", "Float", "0", "V at the buffer output"),
        ("dfe_h2", "Float", "0", "V at the buffer output"),
        ("seed", "Integer", "7", "noise seed"),
        ("rx", "Integer", "0", "0: the sign decisions with the volt taps (the front end's case)"),
        ("train", "Integer", "1", "1: the logic's training (rx 1 only)"),
        ("flash2", "Integer", "1", "1: the second mode asked for (rx 1 only)"),
        *[(f"trim_{i}", "Integer", "-1", "-1: the calibration's outcome") for i in range(14)],
        *[(f"live_{i}", "Integer", "-1", "-1: the calibration's outcome") for i in range(14)],
        ("trim", "String", '""', "empty: trim_0 .. trim_13"),
        ("dfe_h1_code", "Float", "0", "code units (rx 1)"),
        ("dfe_h2_code", "Float", "0", "code units (rx 1)"),
        ("dfe_level_code", "Float", "2", "code units (rx 1)"),
        ("noise_in", "Float", "0", "V rms at the buffer output, decisions only"),
        ("jitter_ui", "Float", "0", "UI rms of the decision instants"),
        ("ctle_x", "String", '""', "empty: no ctle curve"),
        ("ctle_y", "String", '""', "empty: no ctle curve"),
        ("ctle_bank", "String", '""', "empty: the linear ctle"),
        ("ctle_env_x", "String", '""', "empty: the linear ctle"),
        ("ctle_env_lp", "Float", "0", "0: no bank"),
        ("ctle_env_release", "Float", "0", "0: no bank"),
    ]
    out = ["| SYNTHETIC RAFTER receiver parameters for tests/test_ami_model.py: a plain made-up "
           "front end, not a fit of the design.",
           "| Written by write_cases() in tests/test_ami_model.py; a test checks that this file "
           "is what it writes.",
           "(rafter_rx",
           '  (Description "Synthetic test parameter set of the RAFTER receiver model")',
           "  (Reserved_Parameters",
           '    (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version"))',
           '    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) '
           '(Description "AMI_Init returns the impulse"))',
           '    (GetWave_Exists (Usage Info) (Type Boolean) (Value True) '
           '(Description "AMI_GetWave exists"))',
           "  )",
           "  (Model_Specific"]
    for name, typ, val, desc in leaves:
        out.append(f'    ({name} (Usage In) (Type {typ}) (Value {val}) (Description "{desc}"))')
    out += ["  )", ")"]
    return "\n".join(out) + "\n"


def synthetic_pulse():
    """0.4 V for one UI (25 ps linear edges, 20-80 %, centred on 0 and UI) through
    0.3 x [0.85 gamma(3, 30 ps) + 0.15 exp(150 ps)] after 150 ps, at TS, 48 UI long."""
    dt = TS / 8
    n = 48 * 32 * 8
    t = np.arange(n) * dt
    tr = 25e-12 / 0.6
    tx = 0.4 * np.clip(np.minimum(t, UI + tr - t) / tr, 0, 1)      # tx(t - tr/2)
    tau, delay, gain = 30e-12, 150e-12, 0.3
    tp = np.clip(t - delay, 0, None)
    h = np.where(t > delay, 0.85 * tp ** 2 * np.exp(-tp / tau) / (2 * tau ** 3)
                 + 0.15 * np.exp(-tp / 150e-12) / 150e-12, 0.0)
    nf = 2 * n                                    # linear convolution by FFT (zero padded)
    p = gain * np.fft.irfft(np.fft.rfft(tx, nf) * np.fft.rfft(h, nf), nf)[:n] * dt
    tk = np.arange(48 * 32) * TS
    return np.interp(tk + tr / 2, t, p)


def synthetic_pulse_text(scale=1.0):
    p = synthetic_pulse() * scale
    lines = ["# SYNTHETIC bench-channel pulse for tests/test_ami_model.py (not the project's "
             "channel): written by write_cases() there.",
             "# 0.4 V for one UI (25 ps edges centred on 0 and UI) through 0.3 x [0.85 gamma(3, "
             "30 ps) + 0.15 exp(150 ps)], 150 ps delay" + (f", scaled by {scale}" if scale != 1 else ""),
             "%.17g %.17g" % (TS, UI)]
    lines += ["%.10g" % v for v in p]
    return "\n".join(lines) + "\n"


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / AMI.name).write_text(synthetic_ami_text())
    (folder / PULSE.name).write_text(synthetic_pulse_text())


# ---------------------------------------------------------------------------------------------
# fixtures and references
# ---------------------------------------------------------------------------------------------
# so: the model's library, built once a session (tests/conftest.py)


@pytest.fixture(scope="module")
def params():
    """The Model_Specific values as pyibis-ami parses them (numbers as numpy arrays)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    cfg = AMIParamConfigurator(AMI.read_text())
    assert not cfg.ami_parsing_errors
    p = dict(cfg.input_ami_params)
    out = {"ami_params": p}
    for k, v in p.items():
        if k in ("root_name", "corner"):
            continue
        out[k] = np.array([float(x) for x in str(v).split()])
        if out[k].size == 1:
            out[k] = float(out[k][0])
    return out


def _ami_init_fn(lib):
    f = lib.AMI_Init
    f.restype = ctypes.c_long
    f.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                  ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                  ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    g = lib.AMI_GetWave
    g.restype = ctypes.c_long
    g.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                  ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    c = lib.AMI_Close
    c.restype = ctypes.c_long
    c.argtypes = [ctypes.c_void_p]
    return f, g, c


def slope0(bx, by):
    i = int(np.nonzero(bx == 0.0)[0][0])
    return (by[i + 1] - by[i - 1]) / (bx[i + 1] - bx[i - 1])


def pulse_of(impulse_vs, si, n):
    """1-UI pulse (V) of an impulse response in V/s at si, n samples a UI."""
    s = np.cumsum(impulse_vs * si)
    p = s.copy()
    p[n:] -= s[:-n]
    return p


def ref_periodic_buffer(params, pulse, n=32):
    """Reference of the settled buffer output over one PRBS7 period (numpy, FFT circular)."""
    import prbs
    d = 2.0 * np.array(prbs.prbs7(127)) - 1.0
    P = 127 * n
    pad = np.zeros(P)
    idx = np.arange(len(pulse))
    for k in range(127):
        np.add.at(pad, (idx + k * n) % P, d[k] * pulse)

    def circ(x, h):
        hh = np.zeros(P)
        for i, v in enumerate(h):
            hh[i % P] += v
        return np.fft.irfft(np.fft.rfft(x) * np.fft.rfft(hh), P)

    mid = np.interp(circ(pad, params["ctle_ir"]), params["buf_x"], params["buf_y"])
    return circ(mid, params["buf_ir"])


def interp_periodic(b, x):
    P = len(b)
    i0 = np.floor(x).astype(int)
    f = x - i0
    return b[i0 % P] * (1 - f) + b[(i0 + 1) % P] * f


def sp_ref(params, i, code):
    """Switching point (V) of comparator i at a trim code: linear between trim_codes."""
    tc = params["trim_codes"]
    row = params["trim_sp"][i * len(tc):(i + 1) * len(tc)]
    return float(np.interp(code, tc, row))


def _cleanup(c):
    x = [1] + list(c) + [0]
    t = [None] + [int(x[k - 1] + x[k] + x[k + 1] >= 2) for k in range(1, 8)]
    return t, [None] + [1 - v for v in t[1:]]


def therm2gray_ref(c):
    """spice/therm2bin.sp, from its header, the pins: c[1..7]; c0 = 1, c8 = 0; majority
    cleanup; g2 = t4, g1 = t2 m6, g0 = t1 m3 + t5 m7 (m = not t), returned as b2 b1 b0."""
    t, m = _cleanup(c)
    return 4 * t[4] + 2 * (t[2] & m[6]) + ((t[1] & m[3]) | (t[5] & m[7]))


def gray2bin_ref(g):
    """rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0."""
    n2 = (g >> 2) & 1
    n1 = n2 ^ ((g >> 1) & 1)
    return 4 * n2 + 2 * n1 + (n1 ^ (g & 1))


def code_ref(c):
    """The code of a bank's decisions as the logic sees it: the pins, decoded."""
    return gray2bin_ref(therm2gray_ref(c))


def binary_ref(c):
    """The binary encoder that therm2bin was before its Gray code (b2 = t4, b1 = t2 m4 + t6,
    b0 = t1 m2 + t3 m4 + t5 m6 + t7), for the single-bubble tolerance it keeps."""
    t, m = _cleanup(c)
    return (4 * t[4] + 2 * ((t[2] & m[4]) | t[6])
            + ((t[1] & m[2]) | (t[3] & m[4]) | (t[5] & m[6]) | t[7]))


# ---------------------------------------------------------------------------------------------
# case files and build
# ---------------------------------------------------------------------------------------------
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


EPS = np.finfo(float).eps


def _sig_unit(tok):
    """One unit in the last significant digit that the generator prints: %.10g, or %.17g for
    a number written with more than ten digits (ts, UI); %g drops trailing zeros, so the unit
    is the format's, not the token's."""
    x = abs(float(tok))
    if x == 0:
        return 0.0
    digits = len(re.sub(r"^0+", "", re.sub(r"[^0-9]", "", tok.lower().split("e")[0])))
    return 10.0 ** (math.floor(math.log10(x)) - (16 if digits > 10 else 9))


def same_but_rounding(new, old):
    """Two case files that model the same synthetic parameters and pulse: the words between the
    numbers equal, line by line, and each array (the numbers of one .ami line, a parameter's
    values; the sample lines of the pulse file, the pulse) within what the generator's own
    arithmetic allows: one unit of the last digit it prints (a host's kernels can move the
    rounding), plus n eps sum|x| for an array of n numbers: each number is a sum over at most
    the array's length of terms no larger in all than sum|x| (the step response's recurrence
    and its differences, the normalised exponentials, the pulse's FFT convolution), and
    another summation order moves such a sum by at most that (Higham's bound). (OpenBLAS's
    kernels for another CPU, OPENBLAS_CORETYPE=Sandybridge, moved 13 of the 316 numbers of
    synthetic_rx.ami, ctle_ir's, by 1e-15 at most: 1.8e-9 of the number, 6 ulps of the step
    response; the pulse file did not move.)"""
    la, lb = new.splitlines(), old.splitlines()
    if len(la) != len(lb):
        return False
    arrays, samples = [], ([], [])
    for a, b in zip(la, lb):
        if NUMBER.sub("#", a) != NUMBER.sub("#", b):
            return False
        ta, tb = NUMBER.findall(a), NUMBER.findall(b)
        if len(ta) == 1 and NUMBER.fullmatch(a.strip()):     # one sample of the pulse file
            samples[0].append(ta[0])
            samples[1].append(tb[0])
        elif ta:
            arrays.append((ta, tb))
    arrays.append(samples)
    for ta, tb in arrays:
        if not ta:
            continue
        x, y = np.array([float(t) for t in ta]), np.array([float(t) for t in tb])
        tol = np.array([_sig_unit(t) for t in tb]) + len(y) * EPS * np.sum(np.abs(y))
        if np.any(np.abs(x - y) > tol):
            return False
    return True


def test_case_files_are_what_write_cases_writes(tmp_path):
    write_cases(tmp_path)
    for name in (AMI.name, PULSE.name):
        assert same_but_rounding((tmp_path / name).read_text(), (CASES / name).read_text()), name
    assert AMI.read_text().splitlines()[0].startswith("| SYNTHETIC")
    assert PULSE.read_text().splitlines()[0].startswith("# SYNTHETIC")


def test_library_exports_only_the_entry_points(so):
    r = subprocess.run(["nm", "-D", "--defined-only", so], capture_output=True, text=True,
                       check=True)
    names = {line.split()[-1] for line in r.stdout.splitlines() if line.strip()}
    assert {"AMI_Init", "AMI_GetWave", "AMI_Close", "rafter_open", "rafter_next_word",
            "rafter_ls_taps"} <= names
    assert all(n.startswith(("AMI_", "rafter_")) for n in names), sorted(names)


# ---------------------------------------------------------------------------------------------
# AMI_Init
# ---------------------------------------------------------------------------------------------
def test_init_impulse_integrates_to_the_product_of_dc_gains(so, params):
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    g_fe = params["ctle_ir"].sum() * slope0(params["buf_x"], params["buf_y"]) * params["buf_ir"].sum()
    for si in (TS, TS / 2):         # at the fitted ts and resampled to half of it
        h = ami_run.impulse_from_pulse(pulse, ts_p, ui, si)
        h = np.pad(h, (0, len(h)))   # room for the front end's tail in the row
        m = ami_run.init_model(so, AMI, ui, si, h)
        out = np.array(m.initOut)
        del m
        g_ch = h.sum() * si                                 # the channel's DC gain
        assert g_ch > 0.1
        assert out.sum() * si == pytest.approx(g_ch * g_fe, rel=1e-6)
        # and the shape: Init at ts is the channel convolved with the linear front end
        if si == TS:
            lin = np.convolve(np.convolve(params["ctle_ir"], params["buf_ir"]),
                              [slope0(params["buf_x"], params["buf_y"])])
            ref = np.convolve(h, lin)[:len(h)]
            assert np.max(np.abs(out - ref)) < 1e-9 * np.max(np.abs(ref))


def _init_raw(so, mat, row, aggressors, params_string, si=TS, ui=UI):
    lib = ctypes.CDLL(so)
    init, getwave, close = _ami_init_fn(lib)
    pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    ok = init(mat.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), row, aggressors, si, ui,
              params_string, ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg))
    text = (msg.value or b"").decode()
    assert close(hdl) == 1
    return ok, text


def test_init_filters_aggressor_rows_as_row_0(so, params):
    """Each aggressor row is convolved with the same linear response as row 0 (crosstalk seen
    through the same receiver): row k equals Init of that row alone as row 0; more rows than
    Max_Init_Aggressors (8, the .ami's) are refused."""
    import fit
    from pyibisami.ami.model import ami_params_string
    row = 512
    rng = np.random.default_rng(3)
    mat = rng.normal(size=3 * row) * 1e10
    before = mat.copy()
    s = ami_params_string(params["ami_params"]).encode()
    ok, msg = _init_raw(so, mat, row, 2, s)
    assert ok == 1, msg
    assert "2 aggressor row(s) filtered as row 0" in msg
    for k in (0, 1, 2):
        one = before[k * row:(k + 1) * row].copy()
        assert _init_raw(so, one, row, 0, s)[0] == 1
        assert np.array_equal(mat[k * row:(k + 1) * row], one)
        assert not np.array_equal(one, before[k * row:(k + 1) * row])
    n_max = fit.max_init_aggressors()
    assert n_max == 8
    assert f"(Max_Init_Aggressors (Usage Info) (Type Integer) (Value {n_max})" in \
        (ROOT / "ibis" / "rafter.ami").read_text()
    big = rng.normal(size=(n_max + 2) * row) * 1e10   # V/s: a channel with energy (as mat)
    assert _init_raw(so, big.copy(), row, n_max, s)[0] == 1
    ok, msg = _init_raw(so, big.copy(), row, n_max + 1, s)
    assert ok == 0 and "Max_Init_Aggressors 8" in msg, msg


# ---------------------------------------------------------------------------------------------
# AMI_GetWave
# ---------------------------------------------------------------------------------------------
def _prbs(n):
    import prbs
    return np.array(prbs.prbs7(n))


def test_getwave_small_signal_equals_init_convolution(so, params):
    """At small amplitude (the buffer curve's straight part) GetWave is linear and time
    invariant: its output is the bits convolved with the pulse of Init's output impulse."""
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    eps = 0.02                                   # 8 mV pulse at the pad
    bits = _prbs(300)
    h = np.pad(ami_run.impulse_from_pulse(pulse * eps, ts_p, ui, TS), (0, 512))
    wave = ami_run.pad_wave(pulse * eps, ts_p, ui, bits, TS)
    ctle_out = np.convolve(wave, params["ctle_ir"])
    assert np.max(np.abs(ctle_out)) < 0.015      # inside the curve's straight part (+-15 mV)
    m = ami_run.init_model(so, AMI, ui, TS, h)
    p_out = pulse_of(np.array(m.initOut), TS, 32)
    out, clocks, _ = ami_run.get_wave(so, m, wave, 100)     # 100 samples a call: not whole UIs
    del m
    up = np.zeros(len(wave))
    up[::32] = 2.0 * bits - 1.0
    ref = np.convolve(up, p_out)[:len(wave)]
    assert np.max(np.abs(out - ref)) < 1e-9 * np.max(np.abs(ref))
    assert np.max(np.abs(ref)) > 0.002


def test_getwave_large_signal_is_bounded_by_the_buffer_curve(so, params):
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    bits = _prbs(300)
    wave = ami_run.pad_wave(pulse * 20, ts_p, ui, bits, TS)      # 8 V pulse: hard limiting
    m = ami_run.init_model(so, AMI, ui, TS, ami_run.impulse_from_pulse(pulse, ts_p, ui, TS))
    out, _, _ = ami_run.get_wave(so, m, wave, 32 * 32)
    del m
    lo, hi = params["buf_y"].min(), params["buf_y"].max()
    tol = 1e-9 * hi                               # buf_ir is written to 10 digits: sum 1 +- 1e-10
    assert np.all(out >= lo - tol) and np.all(out <= hi + tol)
    assert out.max() > hi - 1e-3 and out.min() < lo + 1e-3       # PRBS7 runs reach the rails


def test_pyibisami_getwave_matches_and_chunking_keeps_state(so):
    """pyibis-ami's own getWave (its chunks of whole UIs) gives the same wave as calls of 100
    samples (fractions of a UI): the filter and DFE state persist across calls."""
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    bits = _prbs(200)
    wave = ami_run.pad_wave(pulse, ts_p, ui, bits, TS)
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, TS)
    over = {"dfe_h1": 0.02, "dfe_h2": 0.01}
    m = ami_run.init_model(so, AMI, ui, TS, h, over)
    ref, _, _ = m.getWave(wave, bits_per_call=4)
    del m
    m = ami_run.init_model(so, AMI, ui, TS, h, over)
    out, clocks, _ = ami_run.get_wave(so, m, wave, 100)
    del m
    assert np.array_equal(out, ref)
    dt = np.diff(clocks)
    assert len(clocks) >= len(bits) - 1
    assert np.allclose(dt, UI, rtol=0, atol=1e-18)


def test_two_handles_keep_their_own_state(so):
    """Two models of one library, their GetWave calls interleaved, each as when run alone."""
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    bits = _prbs(150)
    wave = ami_run.pad_wave(pulse, ts_p, ui, bits, TS)
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, TS)
    overs = ({"dfe_h1": 0.03}, {"dfe_h1": -0.01, "dfe_h2": 0.02, "phase": 40e-12})
    alone = []
    for o in overs:
        m = ami_run.init_model(so, AMI, ui, TS, h, o)
        alone.append(ami_run.get_wave(so, m, wave, 96)[0])
        del m
    ms = [ami_run.init_model(so, AMI, ui, TS, h, o) for o in overs]
    outs = [[], []]
    for i in range(0, len(wave), 96):
        for k in (0, 1):
            outs[k].append(ami_run.get_wave(so, ms[k], wave[i:i + 96], 96)[0])
    del ms
    for k in (0, 1):
        assert np.array_equal(np.concatenate(outs[k]), alone[k])
    assert not np.array_equal(alone[0], alone[1])


def test_init_best_phase_is_the_best_linear_eye(so):
    """phase < 0: decisions at the phase (quarter samples) that maximises Init's worst-case
    linear eye, main cursor - sum |other cursors|, computed here from Init's output."""
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, TS)
    m = ami_run.init_model(so, AMI, ui, TS, h)
    out = np.array(m.initOut)
    got = float(re.search(r"\(phase ([-0-9.e+]+)\)", m.ami_params_out).group(1))
    wave = ami_run.pad_wave(pulse, ts_p, ui, _prbs(40), TS)
    _, clocks, _ = ami_run.get_wave(so, m, wave, 320)
    del m
    s = np.cumsum(out * TS)
    tgrid = np.arange(len(s)) * TS
    step = lambda t: np.where(t < 0, 0.0, np.interp(t, tgrid, s))
    eyes = []
    for q in range(128):
        t = q * ui / 128 + ui * np.arange(int((tgrid[-1] - q * ui / 128) / ui) + 1)
        c = step(t) - step(t - ui)
        eyes.append(2 * c.max() - np.abs(c).sum())
    best = int(np.argmax(eyes)) * ui / 128
    assert got == pytest.approx(best, abs=1e-17 + 1e-5 * ui)
    dec = (clocks + ui / 2) % ui
    assert np.allclose(np.minimum(np.abs(dec - got), ui - np.abs(dec - got)), 0, atol=1e-18)


def _exp_channel_pulse(amplitude, tau_ui, delay_ui, n_ui=60):
    """Pulse (V, at TS) of a one-pole channel e^(-t/tau) after a delay, for a 1-UI symbol."""
    t = np.arange(n_ui * 32) * TS

    def step(x):
        x = x - delay_ui * UI
        return np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / (tau_ui * UI)), 0.0)
    return amplitude * (step(t) - step(t - UI))


def test_dfe_with_the_right_taps_removes_post_cursor_isi(so, params):
    import ami_run
    pulse = _exp_channel_pulse(0.0015, 2.0, 5.0)         # small: the front end stays linear
    bits = _prbs(400)
    h = ami_run.impulse_from_pulse(pulse, TS, UI, TS)
    wave = ami_run.pad_wave(pulse, TS, UI, bits, TS)
    assert np.max(np.abs(np.convolve(wave, params["ctle_ir"]))) < 0.015
    m = ami_run.init_model(so, AMI, UI, TS, h)
    p_out = pulse_of(np.array(m.initOut), TS, 32)
    del m
    pk = int(np.argmax(p_out))
    phase_i, lat = pk % 32, pk // 32                     # decisions on the peak sample
    cur = p_out[phase_i::32]
    c0, c1, c2 = cur[lat], cur[lat + 1], cur[lat + 2]
    resid = np.sum(np.abs(cur)) - abs(c0) - abs(c1) - abs(c2)
    assert c1 > 0.2 * c0 and resid < 0.5 * c0            # a channel the DFE matters for
    res = {}
    for name, taps in (("off", (0.0, 0.0)), ("on", (c1, c2))):
        over = {"phase": phase_i * TS, "dfe_h1": taps[0], "dfe_h2": taps[1]}
        m = ami_run.init_model(so, AMI, UI, TS, h, over)
        out, clocks, _ = ami_run.get_wave(so, m, wave, 100)
        del m
        dec = clocks + UI / 2
        assert np.allclose(dec, phase_i * TS + UI * np.arange(1, len(dec) + 1), atol=1e-18) \
            or np.allclose(dec, phase_i * TS + UI * np.arange(len(dec)), atol=1e-18)
        n_dec = np.rint(dec / TS).astype(int)            # decision instants fall on samples
        res[name] = (out, n_dec)
    out_off, n_dec = res["off"]
    out_on, _ = res["on"]
    d = 2.0 * bits - 1.0
    # decision k at sample n_dec[k] decides bit (n_dec[k] // 32) - lat
    b_idx = n_dec // 32 - lat
    sel = (b_idx >= 20) & (b_idx < len(bits) - 5)
    y_on = out_on[n_dec[sel]]
    y_off = out_off[n_dec[sel]]
    db = d[b_idx[sel]]
    assert np.all(np.sign(y_on) == db)                   # every decision right after settling
    assert np.max(np.abs(y_on - c0 * db)) <= resid + 1e-12 * c0   # only the residual ISI left
    eye_on = y_on[db > 0].min() - y_on[db < 0].max()
    eye_off = y_off[db > 0].min() - y_off[db < 0].max()
    assert eye_on >= 2 * (c0 - resid) - 1e-12 * c0
    assert eye_on > eye_off + 2 * (c1 + c2) * 0.8
    # the output is the plain output less the feedback of the two decisions before, the same
    # over the whole UI of a decision (t_k - UI/2 .. t_k + UI/2: samples n_dec[k] - 16 ..
    # n_dec[k] + 15), and from the next UI on it carries decision k (model/ami/README.md)
    k = np.nonzero(sel)[0][10]
    win = np.arange(n_dec[k] - 16, n_dec[k] + 16)
    fb = c1 * d[b_idx[k] - 1] + c2 * d[b_idx[k] - 2]
    assert np.allclose(out_on[win], out_off[win] - fb, rtol=0, atol=1e-15)
    win = win + 32
    fb = c1 * d[b_idx[k]] + c2 * d[b_idx[k] - 1]
    assert np.allclose(out_on[win], out_off[win] - fb, rtol=0, atol=1e-15)


# ---------------------------------------------------------------------------------------------
# bad input and handles
# ---------------------------------------------------------------------------------------------
def test_bad_parameter_strings_give_errors_not_crashes(so, params):
    from pyibisami.ami.model import ami_params_string
    lib = ctypes.CDLL(so)
    init, getwave, close = _ami_init_fn(lib)
    good = ami_params_string(params["ami_params"])
    bad = {
        b"": "empty",
        b"   \n ": "empty",
        b"(": "unbalanced",
        b"((((((((": "must start with a name",
        b"(a " * 5000: "deeper",
        b"rafter_rx": "expected '('",
        b"(rafter_rx)": "missing",
        b"(rafter_rx (ts 2.6e-12)": "unbalanced",
        (good + ")").encode(): "after the root",
        good.replace('(ctle_ir "', '(ctle_ir "1 x ').encode(): "not a finite number",
        good.replace("(ts ", "(ts nan").encode(): "not a finite number",
        good.replace('(buf_x "-0.4 ', '(buf_x "0.9 ').encode(): "rising",
        re.sub(r'\(buf_ir "[^"]*"\)', '(buf_ir "")', good).encode(): "buf_ir is empty",
        good.replace('"synthetic"', '"unterminated').encode(): "parameter tree",
    }
    row = 256
    imp = np.zeros(row)
    imp[0] = 1 / TS
    wave = np.zeros(64)
    ct = np.zeros(16)
    for s, why in bad.items():
        pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
        ok = init(imp.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), row, 0, TS, UI, s,
                  ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg))
        assert ok == 0, s[:60]
        assert why in msg.value.decode(), (s[:60], msg.value)
        assert hdl.value
        assert getwave(wave.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), len(wave),
                       ct.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.byref(pout),
                       hdl) == 0
        assert b"error" in pout.value
        assert close(hdl) == 1
    # bad arguments with a good string
    pg = good.encode()
    for args, why in (((row * 0, 0, TS, UI), "row_size"), ((row, 0, 0.0, UI), "sample_interval"),
                      ((row, -1, TS, UI), "aggressors"), ((row, 0, TS, TS / 2), "bit_time")):
        pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
        ok = init(imp.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), *args, pg,
                  ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg))
        assert ok == 0 and why in msg.value.decode(), msg.value
        assert close(hdl) == 1
    pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    assert init(None, row, 0, TS, UI, pg, ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg)) == 0
    assert close(hdl) == 1
    assert init(imp.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), row, 0, TS, UI, None,
                ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg)) == 0
    assert close(hdl) == 1
    assert init(imp.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), row, 0, TS, UI, pg,
                ctypes.byref(pout), None, ctypes.byref(msg)) == 0
    assert b"NULL" in msg.value


def test_close_twice_and_calls_on_a_closed_handle_are_safe(so, params):
    from pyibisami.ami.model import ami_params_string
    lib = ctypes.CDLL(so)
    init, getwave, close = _ami_init_fn(lib)
    imp = np.zeros(256)
    imp[0] = 1 / TS
    pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    s = ami_params_string(params["ami_params"]).encode()
    assert init(imp.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), 256, 0, TS, UI, s,
                ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg)) == 1
    assert close(hdl) == 1
    assert close(hdl) == 0
    assert close(None) == 0
    wave, ct = np.zeros(64), np.zeros(16)
    assert getwave(wave.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), 64,
                   ct.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.byref(pout), hdl) == 0
    assert ct[0] == -1.0


def test_pyibisami_double_close_after_failed_reinitialise(so):
    """pyibis-ami 10.1.0 closes the old handle, then raises on bad info_params, then closes
    the same handle again at `del`: in a fresh process, which must end normally."""
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(ROOT / 'model')!r}); sys.path.insert(0, {str(ROOT / 'bench')!r})
        import numpy as np, ami_run
        from pyibisami.ami.model import AMIModel, AMIModelInitializer
        ts_p, ui, pulse = ami_run.read_pulse({str(PULSE)!r})
        m = ami_run.init_model({so!r}, {str(AMI)!r}, ui, ts_p,
                               ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p))
        bad = AMIModelInitializer({{"root_name": "rafter_rx"}}, info_params={{"GetWave_Exists": True}})
        try:
            m.initialize(bad)
        except AttributeError:
            pass
        else:
            raise SystemExit("pyibis-ami did not raise as expected")
        del m
        print("survived")
    """)
    r = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr[-2000:]
    assert "survived" in r.stdout


# ---------------------------------------------------------------------------------------------
# sample API
# ---------------------------------------------------------------------------------------------
@pytest.fixture()
def sample(so):
    import ami_run
    s = ami_run.SampleModel(so, AMI, PULSE, seed=1)
    yield s
    s.close()


def _force(s, bank, pattern):
    """Cal and idle: comparator k of a bank decides pattern bit k-1 (trim 0 forces 1, 31 forces 0)."""
    for k in range(7):
        s.set_trim(bank * 7 + k, 0 if (pattern >> k) & 1 else 31)


def test_sample_codes_follow_therm2bin(sample, params):
    """rafter_next_word gives the pins' Gray code of each bank's decisions (every 7-bit
    pattern); SampleModel.words decodes it as the logic does."""
    import ami_run
    s = sample
    s.set_cal(1)
    s.set_idle(1)
    assert abs(s.idle_mv()) < 1e-9               # the synthetic buffer has no offset
    for pa in range(128):
        pb = (pa * 37 + 11) % 128                # a different pattern on bank b
        _force(s, 0, pa)
        _force(s, 1, pb)
        w = s.words(2, pins=True)
        bits_a = [(pa >> k) & 1 for k in range(7)]
        bits_b = [(pb >> k) & 1 for k in range(7)]
        assert np.all(w[:, 0::2] == therm2gray_ref(bits_a)), (pa, w)
        assert np.all(w[:, 1::2] == therm2gray_ref(bits_b)), (pb, w)
        assert np.all(ami_run.GRAY2BIN[w[:, 0::2]] == code_ref(bits_a)), (pa, w)
        v = s.words(2)
        assert np.all(v[:, 0::2] == code_ref(bits_a)), (pa, v)
        assert np.all(v[:, 1::2] == code_ref(bits_b)), (pb, v)
    assert [int(ami_run.GRAY2BIN[g]) for g in range(8)] == [gray2bin_ref(g) for g in range(8)]
    # the examples of the cell's header: one bubble beside the boundary gives the middle code
    assert code_ref([1, 1, 0, 1, 0, 0, 0]) == 3
    assert code_ref([1, 1, 1, 0, 1, 0, 0]) == 4
    # the single-bubble tolerance of the binary encoder is kept: its code on every clean word
    # and every word one bit away from one; one pin a step of a clean code
    therm = [[1] * n + [0] * (7 - n) for n in range(8)]
    words = {tuple(w[:j] + [1 - w[j]] + w[j + 1:]) for w in therm for j in range(7)}
    words |= {tuple(w) for w in therm}
    assert len(words) == 44
    assert all(code_ref(list(w)) == binary_ref(list(w)) for w in words)
    assert [code_ref(w) for w in therm] == list(range(8))
    assert all(bin(therm2gray_ref(therm[n]) ^ therm2gray_ref(therm[n + 1])).count("1") == 1
               for n in range(7))


def _toggle_prob(s, index, nwords=24):
    """P(comparator index decides 1), its bank's others forced below 1 and above 0."""
    bank, k = divmod(index, 7)
    for j in range(7):
        if j != k:
            s.set_trim(bank * 7 + j, 0 if j < k else 31)
    w = s.words(nwords)[:, bank::2]
    vals = np.unique(w)
    assert set(vals) <= {k, k + 1}, vals          # the code toggles between k and k+1 only
    return np.mean(w == k + 1)


def test_sample_thresholds_and_switching_points(sample, params):
    """Idle pad: comparator i decides 1 when 0 > thr_i + sp_i(trim) (thr 0 in calibration)."""
    s = sample
    s.set_idle(1)
    sig = np.hypot(params["noise_hold"], params["noise_comp"])
    for cal in (1, 0):
        s.set_cal(cal)
        for index in (1, 2, 3, 4, 9, 10, 11):
            thr = 0.0 if cal else params["thr"][index]
            for code in range(0, 32, 3):
                s.set_trim(index, code)
                level = thr + sp_ref(params, index, code)
                assert s.switch_mv(index, code) == pytest.approx(1e3 * sp_ref(params, index, code), abs=1e-9)
                p1 = _toggle_prob(s, index)
                if level < -6 * sig:
                    assert p1 == 1.0, (cal, index, code, level)
                elif level > 6 * sig:
                    assert p1 == 0.0, (cal, index, code, level)
            s.set_trim(index, 16)


def test_sample_calibration_facts_agree_with_switching_points(sample, params):
    s = sample
    s.set_cal(1)
    s.set_idle(1)
    assert s.lsb_mv() == pytest.approx(1e3 * np.mean([(params["thr"][6] - params["thr"][0]) / 6,
                                                      (params["thr"][13] - params["thr"][7]) / 6]))
    for i in range(14):
        sp = np.array([sp_ref(params, i, c) for c in range(32)])
        best = s.best_trim(i)
        assert best == int(np.argmin(np.abs(sp)))
        assert s.trim_reachable(i) == 1
        # the toggling point in the codes: the best trim is beside the crossing of 0
        s.set_trim(i, best)
        p_best = _toggle_prob(s, i, nwords=64)
        s.set_trim(i, max(best - 3, 0))
        assert _toggle_prob(s, i) == 1.0
        s.set_trim(i, min(best + 3, 31))
        assert _toggle_prob(s, i) == 0.0
        assert 0.0 <= p_best <= 1.0
        # an offset beyond the trim range: never toggles, not reachable, best at the extreme
        s.set_offset_mv(i, 150.0)
        assert s.switch_mv(i, 5) == pytest.approx(1e3 * sp[5] + 150.0, abs=1e-9)
        assert s.best_trim(i) == 0 and s.trim_reachable(i) == 0
        s.set_trim(i, 0)
        assert _toggle_prob(s, i) == 0.0
        s.set_offset_mv(i, -150.0)
        assert s.best_trim(i) == 31 and s.trim_reachable(i) == 0
        s.set_trim(i, 31)
        assert _toggle_prob(s, i) == 1.0
        # just inside and just outside one trim step beyond code 0
        step = sp[1] - sp[0]
        s.set_offset_mv(i, 1e3 * (-sp[0] + 0.5 * step))
        assert s.best_trim(i) == 0 and s.trim_reachable(i) == 1
        s.set_offset_mv(i, 1e3 * (-sp[0] + 1.5 * step))
        assert s.best_trim(i) == 0 and s.trim_reachable(i) == 0
        s.set_offset_mv(i, 0.0)
        assert s.best_trim(i) == best
        s.set_trim(i, 16)


def test_sample_prbs_bits_phase_and_eye(sample, params):
    import ami_run
    import prbs
    s = sample
    ref_bits = prbs.prbs7(254)
    assert [s.sent_bit(n) for n in range(254)] == ref_bits
    assert [s.sent_bit(n) for n in range(-127, 0)] == ref_bits[:127]
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    b = ref_periodic_buffer(params, pulse)
    d = np.array(ref_bits[:127])
    # the reference eye over the same grid of phases (quarter samples) and cursors
    best = (-np.inf, None, None)
    for q in range(4 * 32):
        v = interp_periodic(b, q / 4 + 32 * np.arange(127))
        for c in range(127):
            ones = np.roll(d, c).astype(bool)    # code k decides bit k - c
            e = v[ones].min() - v[~ones].max()
            if e > best[0]:
                best = (e, q * TS / 4, c)
    assert s.eye_mv() == pytest.approx(1e3 * best[0], abs=1e-6)
    assert s.phase_ps() == pytest.approx(1e12 * best[1], abs=1e-6)
    assert s.latency() == -best[2]
    assert best[0] > 0.1                          # the synthetic eye is open
    # noise-free-enough codes on PRBS7: every sent 1 above every sent 0 at the banks' middle
    for i in range(14):
        s.set_trim(i, s.best_trim(i))
    w = s.words(64).ravel()
    lat = s.latency()
    sent = np.array([s.sent_bit(m + lat) for m in range(len(w))])
    assert w[sent == 1].min() >= 4 and w[sent == 0].max() <= 3


def test_sample_ls_taps_match_the_expected_codes(so, params, tmp_path):
    """rafter_ls_taps against the least-squares fit of the expected codes: at each hold the
    expected code is sum_k Phi((held - level_k) / sigma) (exact for a clean thermometer),
    with held from the numpy reference of the front end at the model's phase."""
    import ami_run
    from scipy.special import ndtr
    scale = 0.4                                   # held values inside the banks' range
    pulse_path = tmp_path / "pulse.txt"
    pulse_path.write_text(synthetic_pulse_text(scale))
    s = ami_run.SampleModel(so, AMI, pulse_path, seed=5)
    for i in range(14):
        s.set_trim(i, s.best_trim(i))
    nwords = 20000
    h1, h2, level = s.ls_taps(nwords)
    phase, lat = s.phase_ps() * 1e-12, s.latency()
    s.close()
    _, _, pulse = ami_run.read_pulse(pulse_path)
    b = ref_periodic_buffer(params, pulse)
    held = params["th_gain"] * interp_periodic(b, phase / TS + 32 * np.arange(127))
    sig = np.hypot(params["noise_hold"], params["noise_comp"])
    lv = np.array([params["thr"][i] + sp_ref(params, i, int(np.argmin(np.abs(
        [sp_ref(params, i, c) for c in range(32)])))) for i in range(14)])
    m = np.arange(8 * nwords)
    hm = held[m % 127]
    bank = m % 2
    expect = np.zeros(len(m))
    for k in range(7):
        expect += ndtr((hm - lv[bank * 7 + k]) / sig)
    import prbs
    dd = 2.0 * np.array(prbs.prbs7(127)) - 1.0
    n = m + lat
    X = np.stack([dd[n % 127], dd[(n - 1) % 127], dd[(n - 2) % 127], np.ones(len(m))], axis=1)
    coef = np.linalg.lstsq(X, expect - 3.5, rcond=None)[0]
    assert 0.5 < coef[0] < 3.0                    # a mid-range eye, not saturated codes
    assert level == pytest.approx(coef[0], abs=0.01)
    assert h1 == pytest.approx(coef[1], abs=0.01)
    assert h2 == pytest.approx(coef[2], abs=0.01)


def test_sample_api_bad_input(so, tmp_path):
    import ami_run
    lib = ami_run.SampleModel.bind(so)
    assert not lib.rafter_open(b"/nonexistent/x.ami", str(PULSE).encode(), 1)
    assert b"cannot open" in lib.rafter_error(None)
    assert not lib.rafter_open(str(AMI).encode(), b"/nonexistent/p.txt", 1)
    bad_pulse = tmp_path / "bad.txt"
    bad_pulse.write_text("# x\n1e-12 8.3e-11\n0.1\n0.2\n")   # UI not a whole number of ts
    assert not lib.rafter_open(str(AMI).encode(), str(bad_pulse).encode(), 1)
    assert b"whole number" in lib.rafter_error(None)
    no_sampler = tmp_path / "x.ami"
    no_sampler.write_text("\n".join(l for l in AMI.read_text().splitlines() if "(thr " not in l))
    assert not lib.rafter_open(str(no_sampler).encode(), str(PULSE).encode(), 1)
    assert b"thr is missing" in lib.rafter_error(None)
    assert not lib.rafter_open(None, None, 1)
    s = ami_run.SampleModel(so, AMI, PULSE)
    h = s.h
    assert lib.rafter_set_trim(h, 14, 3) < 0 and b"out of 0..13" in lib.rafter_error(h)
    assert lib.rafter_set_trim(h, 0, 32) < 0
    assert lib.rafter_best_trim(h, -1) < 0
    assert np.isnan(lib.rafter_switch_mv(h, 0, 40))
    assert lib.rafter_ls_taps(h, 0, None, None, None) < 0
    assert lib.rafter_next_word(h, None) < 0
    s.close()
    lib.rafter_close(h)                           # a second close is a no-op
    w = (ctypes.c_int * 8)()
    assert lib.rafter_next_word(h, w) < 0
    assert b"unknown or closed" in lib.rafter_error(h)
    assert np.isnan(lib.rafter_eye_mv(h))


if __name__ == "__main__":
    if sys.argv[1:] == ["--write-cases"]:
        write_cases(CASES)
        print(f"wrote {AMI} and {PULSE}")
    else:
        print("usage: python tests/test_ami_model.py --write-cases")


# ---------------------------------------------------------------------------------------------
# the parameter table (model/ami/rafter_params.def): refusals, declarations, valid files
# ---------------------------------------------------------------------------------------------
def _good_string(params):
    from pyibisami.ami.model import ami_params_string
    return ami_params_string(params["ami_params"])


def _set(s, name, value):
    """The AMI_Init string s with leaf `name`'s value text replaced (exactly one leaf)."""
    new, n = re.subn(r"\(" + name + r' ("[^"]*"|[^()"]*)\)', lambda m: f"({name} {value})", s)
    assert n == 1, name
    return new


def _three_strings(s):
    v = re.search(r'\(ctle_ir "([^"]*)"\)', s).group(1).split()
    return _set(s, "ctle_ir", " ".join('"' + " ".join(v[a:b]) + '"'
                                        for a, b in ((0, 30), (30, 60), (60, len(v)))))


# (how the good string is spoiled, the words the message must have)
REFUSED = {
    "unknown name dfe_hl": (lambda s: _set(s, "dfe_h1", "0)(dfe_hl 0.01"), "parameter dfe_hl is unknown"),
    "duplicate dfe_h1": (lambda s: _set(s, "dfe_h1", "0)(dfe_h1 0.01"), "parameter dfe_h1 is given twice"),
    "wrong root": (lambda s: s.replace("(rafter_rx ", "(rafter_tx ", 1), "root (rafter_tx) is not (rafter_rx)"),
    "ts of 1 ps": (lambda s: _set(s, "ts", "1e-12"), "parameter ts = 1e-12 is out of its range"),
    "ts typed short": (lambda s: _set(s, "ts", "2.604e-12"), "parameter ts = 2.604e-12 is out of its range"),
    "ts of UI/16": (lambda s: _set(s, "ts", repr(UI / 16)), "parameter ts = 5.208333333e-12"),
    "dfe_h1 1e300": (lambda s: _set(s, "dfe_h1", "1e300"), "parameter dfe_h1 = 1e+300 is out of its range"),
    "dfe_h1 beyond the buffer": (lambda s: _set(s, "dfe_h1", "0.3"),
                                 "parameter dfe_h1 = 0.3 V is more than the buffer's output range"),
    "three quoted ctle_ir strings": (_three_strings, "parameter ctle_ir has 3 values"),
    "th_gain of two values": (lambda s: _set(s, "th_gain", "0.9 0.9"), "parameter th_gain needs one number, got 2"),
    "noise_hold negative": (lambda s: _set(s, "noise_hold", "-0.0006"), "parameter noise_hold = -0.0006 is out of its range"),
    "noise_comp in mV": (lambda s: _set(s, "noise_comp", "1.2"), "parameter noise_comp = 1.2 is out of its range"),
    "phase in ps": (lambda s: _set(s, "phase", "40"), "parameter phase = 40 is out of its range"),
    "seed not an integer": (lambda s: _set(s, "seed", "7.5"), "parameter seed = 7.5 is not an integer"),
    "a branch": (lambda s: _set(s, "dfe_h2", "(Value 0)"), "parameter dfe_h2 is a branch, not a leaf"),
    "buf_ir with gain": (lambda s: _set(s, "buf_ir", '"0.5 0.5 0.5"'), "parameter buf_ir sums to 1.5, not 1"),
    "two corner strings": (lambda s: _set(s, "corner", '"tt wire_th=1" "ss"'), "parameter corner has 2 values"),
    "train 2": (lambda s: _set(s, "train", "2"), "parameter train = 2 is out of its range"),
    "flash2 -1": (lambda s: _set(s, "flash2", "-1"), "parameter flash2 = -1 is out of its range"),
    "rx 0.5": (lambda s: _set(s, "rx", "0.5"), "parameter rx = 0.5 is not an integer"),
    "trim_3 32": (lambda s: _set(s, "trim_3", "32"), "parameter trim_3 = 32 is out of its range"),
    "live_13 -2": (lambda s: _set(s, "live_13", "-2"), "parameter live_13 = -2 is out of its range"),
    "trim_0 1.5": (lambda s: _set(s, "trim_0", "1.5"), "parameter trim_0 = 1.5 is not an integer"),
    "level 40 codes": (lambda s: _set(s, "dfe_level_code", "40"), "parameter dfe_level_code = 40 is out of its range"),
    "trims in both forms": (lambda s: _set(_set(_set(s, "rx", "1"), "trim_2", "16"), "trim", '"' + " ".join(["16"] * 14) + '"'),
                            "parameter trim and trim_0 .. trim_13 are both given"),
    "code taps with the sign": (lambda s: _set(s, "dfe_h2_code", "0.3"),
                                "parameters dfe_h1_code and dfe_h2_code need the receiver's decisions (rx = 1)"),
    "volt taps with the receiver": (lambda s: _set(_set(s, "rx", "1"), "dfe_h1", "0.01"),
                                    "parameter rx = 1: the receiver's taps are dfe_h1_code, dfe_h2_code"),
    "the receiver without the sampler": (lambda s: re.sub(r"\(th_gain [^)]*\)|\(thr \"[^\"]*\"\)|\(trim_codes \"[^\"]*\"\)|\(trim_sp \"[^\"]*\"\)|\(noise_hold [^)]*\)|\(noise_comp [^)]*\)", "", _set(s, "rx", "1")),
                                         "parameter rx = 1 (the receiver's decisions) needs the sampler's parameters"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_init_refuses_a_mistyped_parameter_by_name(so, params, case):
    spoil, words = REFUSED[case]
    imp = np.zeros(256)
    imp[0] = 1 / TS
    ok, msg = _init_raw(so, imp, 256, 0, spoil(_good_string(params)).encode())
    assert ok == 0, case
    assert words in msg, (case, msg)


def test_check_ami_form_of_an_array_loads_as_one_string(so, params):
    """check-ami sends an array written as atoms as one quoted number an atom: the same filter."""
    good = _good_string(params)
    v = re.search(r'\(ctle_ir "([^"]*)"\)', good).group(1).split()
    atoms = _set(good, "ctle_ir", " ".join(f'"{x}"' for x in v))
    atoms = _set(atoms, "corner", '"synthetic" "label"')     # a label's words, as check-ami splits them
    rng = np.random.default_rng(5)
    h = rng.normal(size=256) * 1e10
    a, b = h.copy(), h.copy()
    assert _init_raw(so, a, 256, 0, good.encode())[0] == 1
    assert _init_raw(so, b, 256, 0, atoms.encode())[0] == 1
    assert np.array_equal(a, b)


def _sample_open(so, path):
    lib = ctypes.CDLL(so)
    lib.rafter_open.restype = ctypes.c_void_p
    lib.rafter_open.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_int]
    lib.rafter_error.restype = ctypes.c_char_p
    lib.rafter_error.argtypes = [ctypes.c_void_p]
    lib.rafter_close.argtypes = [ctypes.c_void_p]
    h = lib.rafter_open(str(path).encode(), str(PULSE).encode(), 1)
    err = lib.rafter_error(None).decode()
    if h:
        lib.rafter_close(h)
    return h, err


FILE_REFUSED = {
    "unknown leaf": (lambda t: t.replace("(Model_Specific", "(Model_Specific\n    (dfe_hl (Usage In) (Type Float) (Value 0.01))", 1),
                     "parameter dfe_hl is unknown"),
    "duplicate leaf": (lambda t: t.replace("(Model_Specific", "(Model_Specific\n    (dfe_h1 (Usage In) (Type Float) (Value 0.01))", 1),
                       "parameter dfe_h1 is given twice"),
    "wrong root": (lambda t: t.replace("(rafter_rx", "(rafter_tx", 1), "root (rafter_tx) is not (rafter_rx)"),
    "ts mistyped": (lambda t: t.replace("(Value 2.6041666666666666e-12)", "(Value 2.6e-12)", 1),
                    "parameter ts = 2.6e-12 is out of its range"),
    "two strings": (lambda t: t.replace('(ctle_ir (Usage In) (Type String) (Value "', '(ctle_ir (Usage In) (Type String) (Value "0.1 0.2" "', 1),
                    "parameter ctle_ir has 2 values"),
    "dfe_h1 huge": (lambda t: re.sub(r"(\(dfe_h1 \(Usage In\) \(Type Float\) \(Value )0\)", r"\g<1>1e300)", t),
                    "parameter dfe_h1 = 1e+300 is out of its range"),
}


@pytest.mark.parametrize("case", sorted(FILE_REFUSED))
def test_sample_open_refuses_a_mistyped_parameter_by_name(so, tmp_path, case):
    spoil, words = FILE_REFUSED[case]
    text = AMI.read_text()
    bad = spoil(text)
    assert bad != text, case
    path = tmp_path / "bad.ami"
    path.write_text(bad)
    h, err = _sample_open(so, path)
    assert not h, case
    assert words in err, (case, err)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fits_load_and_declare_their_table(so, corner):
    """The committed fits load (sample API and AMI_Init), each numeric leaf is (Range typ min
    max) with the table's bounds, and the reserved values are those of their own values."""
    import ami_run
    import fit
    ami = ROOT / "tests" / "cases" / "model" / f"rafter_rx_{corner}.ami"
    ch = ROOT / "tests" / "cases" / "model" / f"channel_{corner}.txt"
    s = ami_run.SampleModel(so, ami, ch, seed=1)
    assert s.eye_mv() > 0
    s.close()
    ts_p, ui, pulse = ami_run.read_pulse(ch)
    m = ami_run.init_model(so, ami, ui, ts_p, ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p))
    del m
    text = ami.read_text()
    for d in fit.PARAM_TABLE:
        if d["kind"] == "Scalar":
            m_ = re.search(r"\(" + d["name"] + r" \(Usage In\) \(Type \w+\) \(Range (\S+) (\S+) (\S+)\)", text)
            assert m_, d["name"]
            assert (float(m_.group(2)), float(m_.group(3))) == (d["min"], d["max"])
    vals, _, reserved = fit.read_ami(ami)
    r = fit.reserved_values(vals)
    assert int(reserved["Ignore_Bits"].pvalue) == r["Ignore_Bits"]
    assert vals["rx"] == fit.FIT_RX == 0          # the benches' model: the front end's output
    assert 19 <= r["Ignore_Bits"] - fit.DFE_SETTLE_BITS <= 23        # ctle_ir 18.5 to 20.5 UI, buf_ir
    noise = math.hypot(vals["noise_hold"], vals["noise_comp"]) / vals["th_gain"]
    assert r["Rx_Noise"] == pytest.approx(noise, rel=1e-12)
    assert 1e-3 < r["Rx_Receiver_Sensitivity"] < 0.02
    lines = text.splitlines()
    assert lines[0].startswith("| RAFTER receiver model, generated by model/fit.py")
    assert lines[1].startswith("| command: model/fit.py --header H --netlist N --corner ")
    if "| " + fit.REWRITE_NOTE in lines:          # a file rewritten from its own values says so
        assert lines[2] == "| " + fit.REWRITE_NOTE


def test_table_names_are_what_the_model_reads(so, params):
    """Every name of rafter_params.def is accepted by AMI_Init; the synthetic case has all."""
    import fit
    names = [d["name"] for d in fit.PARAM_TABLE]
    assert sorted(names) == sorted(k for k in params["ami_params"] if k != "root_name")
    imp = np.zeros(256)
    imp[0] = 1 / TS
    assert _init_raw(so, imp, 256, 0, _good_string(params).encode())[0] == 1


# ---------------------------------------------------------------------------------------------
# the simulator's sample interval does not move the result
# ---------------------------------------------------------------------------------------------
def test_clock_times_and_eye_do_not_follow_the_sample_interval(so):
    """tt fit with its channel at UI/16, UI/32 and UI/64: the decision (clock) times within
    0.5 ps of UI/32's, the eye of GetWave's output (ami_run.model_eye) within 1 mV and its best
    delay within 0.5 ps, Init's phase and the 50 % point of Init's pulse within 0.5 ps (the
    earlier resampling put each filter si/2 - ts/2 early: 1.3 ps a filter at UI/16, by that
    formula; model/ami/README.md). Prints each interval's figures (pytest -s)."""
    import ami_run
    import prbs
    ami = ROOT / "tests" / "cases" / "model" / "rafter_rx_tt.ami"
    ch = ROOT / "tests" / "cases" / "model" / "channel_tt.txt"
    bits = np.array(prbs.prbs7(600))
    _, ui, _ = ami_run.read_pulse(ch)
    res = {}
    for n in (16, 32, 64):
        r = ami_run.run_getwave(so, ami, ch, bits, si=ui / n)
        eye, delay, _ = ami_run.model_eye(r, bits, 100, 550)
        ph = float(re.search(r"decisions at phase ([-0-9.e+]+) ps", r["init_msg"]).group(1))
        # Init's output: the 50 % point of its 1-UI pulse's rising edge
        si = r["si"]
        s = np.cumsum(r["init_out"] * si)
        tt = np.arange(len(s)) * si
        pl = s - np.interp(tt - ui, tt, s, left=0.0)
        half = 0.5 * pl.max()
        i = int(np.nonzero(pl > half)[0][0])
        edge = tt[i - 1] + (half - pl[i - 1]) / (pl[i] - pl[i - 1]) * si
        res[n] = (r["decisions"][:500], eye, delay, ph, edge)
    d0, e0, t0, p0, g0 = res[32]
    for n in (16, 32, 64):
        print(f"UI/{n}: decision phase {res[n][3]:.3f} ps, GetWave's eye {1e3 * res[n][1]:.2f} mV"
              f" at delay {1e12 * res[n][2]:.1f} ps, Init's 50 % point {1e12 * (res[n][4] - g0):+.3f}"
              " ps against UI/32's")
    for n in (16, 64):
        d, e, t, p, g = res[n]
        assert abs(g - g0) <= 0.5e-12, (n, g, g0)
        k = min(len(d), len(d0))
        assert np.max(np.abs(d[:k] - d0[:k])) <= 0.5e-12, n
        assert abs(e - e0) <= 1e-3, (n, e, e0)
        # the best delays lie on a 0.5 ps grid: one step apart is within the bound (1e-18 s
        # for the floating-point difference of two grid points)
        assert abs(t - t0) <= 0.5e-12 + 1e-18, (n, t, t0)
        assert abs(p - p0) <= 0.5, (n, p, p0)
    assert e0 > 0.05


# ---------------------------------------------------------------------------------------------
# older Linux hosts
# ---------------------------------------------------------------------------------------------
GLIBC_MAX = (2, 18)      # model/ami/README.md, "Older Linux hosts"


def test_library_needs_no_newer_glibc_and_no_libstdcxx(so):
    r = subprocess.run(["objdump", "-T", "-p", so], capture_output=True, text=True, check=True)
    vers = set(re.findall(r"\b(GLIBC|GLIBCXX|CXXABI|GCC)_([0-9.]+)\b", r.stdout))
    assert vers, "objdump printed no symbol versions"
    glibc = [tuple(int(x) for x in v.split(".")) for k, v in vers if k == "GLIBC"]
    assert max(glibc) <= GLIBC_MAX, sorted(glibc)
    assert not [v for k, v in vers if k in ("GLIBCXX", "CXXABI")], sorted(vers)
    gcc = [tuple(int(x) for x in v.split(".")) for k, v in vers if k == "GCC"]
    assert not gcc or max(gcc) <= (4, 2, 0), sorted(gcc)
    needed = set(re.findall(r"NEEDED\s+(\S+)", r.stdout))
    assert needed <= {"libc.so.6", "libm.so.6", "libgcc_s.so.1", "ld-linux-x86-64.so.2"}, needed


# ---------------------------------------------------------------------------------------------
# the second mode and the training (model/ami/flash2.cpp, train.cpp): the C++ against
# model/flash2.py and tb/logic_bench.py's LmsRef, on the same inputs and on one waveform
# ---------------------------------------------------------------------------------------------
FITS = ROOT / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    """tests/cases/ami/train_driver.cpp built with g++ against the model's sources."""
    out = tmp_path_factory.mktemp("train_driver") / "train_driver"
    m = ROOT / "model" / "ami"
    srcs = [m / s for s in ("ami_tree.cpp", "rafter_rx.cpp", "flash2.cpp", "train.cpp")]
    r = subprocess.run(["g++", "-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror", f"-I{m}",
                        "-o", str(out), str(CASES / "train_driver.cpp"), *map(str, srcs)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return str(out)


def _flash2():
    sys.path.insert(0, str(ROOT / "model"))
    import flash2
    return flash2


def _lmsref():
    sys.path.insert(0, str(ROOT / "tb"))
    import logic_bench
    return logic_bench


def _driver_lines(driver, commands):
    r = subprocess.run([driver, "flash2"], input="\n".join(commands) + "\n", capture_output=True,
                       text=True, check=True)
    out = r.stdout.splitlines()
    assert len(out) == len(commands)
    return out


def test_flash2_port_is_model_flash2(driver):
    """Every function of model/ami/flash2.cpp gives model/flash2.py's result on 12,000 random
    inputs (seed 5) over the ranges the logic meets and beyond: taps to +-4 codes, levels to 6,
    every comparator and trim pair, views left out, every phase and shift."""
    f2 = _flash2()
    rng = np.random.default_rng(5)
    cmds, want = [], []

    def tap():
        return int(rng.integers(-4096, 4097))
    for _ in range(2000):
        lvl, h1, h2, p = int(rng.integers(-1024, 6145)), tap(), tap(), int(rng.integers(4))
        t = f2.targets(lvl, h1, h2, p)
        cmds.append(f"targets {lvl} {h1} {h2} {p}")
        want.append(" ".join(str(t[k]) for k in (1, 2, 3, 5, 6, 7)))
        cmds.append(f"allowed {lvl} {h1} {h2}")
        want.append(str(int(f2.switch_allowed(lvl, h1, h2))))
    for _ in range(4000):
        k, z, live = int(rng.integers(0, 9)), int(rng.integers(32)), int(rng.integers(32))
        v = int(rng.integers(-6 * 1024, 6 * 1024 + 1))
        cmds.append(f"place {k} {z} {live} {v}")
        try:
            want.append(str(f2.place(k, z, live, v)))
        except ValueError:
            want.append("error")
    for _ in range(2000):
        views = {k: (None if rng.random() < 0.2 else int(rng.integers(-5000, 5001)))
                 for k in range(1, 8)}
        if rng.random() < 0.3:
            views = f2.first_mode_views() if rng.random() < 0.5 else \
                f2.second_mode_views(int(rng.integers(0, 4096)), tap(), tap(), int(rng.integers(4)))
        h1, h2 = tap(), tap()
        cmds.append("table " + " ".join("N" if views[k] is None else str(views[k])
                                        for k in range(1, 8)) + f" {h1} {h2}")
        want.append(" ".join(map(str, f2.dfe_table(views, h1, h2))))
    for _ in range(2000):
        codes = [int(x) for x in rng.integers(0, 8, 16)]
        decs = [int(x) for x in rng.integers(0, 2, 16)]
        p, p1, p2 = int(rng.integers(4)), int(rng.integers(2)), int(rng.integers(2))
        cmds.append(f"sum {p} {p1} {p2} " + " ".join(map(str, codes + decs)))
        want.append(str(f2.lms2_sum(codes, decs, p1, p2, p)))
        acc = tuple(int(x) for x in rng.integers(-2 ** 27, 2 ** 27, 3))
        s, sh = int(rng.integers(-16, 17)), int(rng.integers(0, 16))
        cmds.append(f"update {acc[0]} {acc[1]} {acc[2]} {s} {p} {sh}")
        want.append(" ".join(map(str, f2.lms2_update(acc, s, p, sh))))
    got = _driver_lines(driver, cmds)
    bad = [(c, g, w) for c, g, w in zip(cmds, got, want) if g != w]
    assert not bad, bad[:5]


def test_lmsref_port_is_logic_bench_lmsref(driver):
    """model/ami/train.cpp's LmsRef gives tb/logic_bench.py's LmsRef's taps (the RTL's, bit for
    bit) after every word of 6,000 (seed 6): en switched on and off in runs (the gated clock and
    the pipeline's landing), every shift, random codes and decisions, start taps across the
    range and near the hold at +-16 codes."""
    lb = _lmsref()
    rng = np.random.default_rng(6)
    cmds, want = [], []
    for start in ([2048, 0, 0], [16300, 300, -16300], [-700, -16384, 16383], [5000, 900, -400]):
        ref = lb.LmsRef([t & 0xFFFF for t in start])
        cmds.append("lms " + " ".join(map(str, start)))
        en = 0
        for _ in range(1500):
            if rng.random() < 0.02:
                en ^= 1
            sh = int(rng.integers(0, 16)) if rng.random() < 0.1 else int(rng.choice([5, 10, 12]))
            c14, c15, dec = int(rng.integers(8)), int(rng.integers(8)), int(rng.integers(16))
            cmds.append(f"step {en} {sh} {c14} {c15} {dec}")
            taps = ref.step(1, en, sh, 0, 0, c14, c15, dec)
            acc = [lb._wrap((((ref.hi[k] + ref.cy[k]) << 14) + ref.lo[k]), 28) for k in range(3)]
            want.append(" ".join(str(lb._wrap(t, 16)) for t in taps) + " " +
                        " ".join(map(str, acc)))
    got = [g for c, g in zip(cmds, _driver_lines(driver, cmds)) if c.startswith("step")]
    assert len(got) == len(want)
    bad = [(i, g, w) for i, (g, w) in enumerate(zip(got, want)) if g != w]
    assert not bad, bad[:5]


def _params_string(ami_path, overrides=None):
    """AMI_Init's string of a .ami file as pyibis-ami sends it, with overrides {name: value}."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import ami_params_string
    cfg = AMIParamConfigurator(Path(ami_path).read_text())
    assert not cfg.ami_parsing_errors
    for k, v in (overrides or {}).items():
        cfg.set_param_val(["Model_Specific", k], v)
    return ami_params_string(cfg.input_ami_params)


def _trace(driver, tmp_path, corner, nbits, overrides=None, si_div=32, call=1024):
    """train_driver trace of the corner's fit on nbits of PRBS7 through its channel: (the word
    lines as dicts, GetWave's last params_out)."""
    import ami_run
    import prbs
    ch = FITS / f"channel_{corner}.txt"
    ts_p, ui, pulse = ami_run.read_pulse(ch)
    si = ui / si_div
    (tmp_path / "p.txt").write_text(_params_string(FITS / f"rafter_rx_{corner}.ami", overrides))
    np.savetxt(tmp_path / "h.txt", ami_run.impulse_from_pulse(pulse, ts_p, ui, si))
    np.savetxt(tmp_path / "w.txt", ami_run.pad_wave(pulse, ts_p, ui, prbs.prbs7(nbits), si))
    r = subprocess.run([driver, "trace", str(tmp_path / "p.txt"), str(tmp_path / "h.txt"),
                        str(tmp_path / "w.txt"), repr(si), repr(ui), str(call)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    words, pout = [], None
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[0] == "P":
            pout = ln[2:]
            continue
        v = [None if x == "N" else int(x) for x in f[1:]]
        words.append({"w": v[0], "state": v[1], "phase": v[2], "upd": v[3], "s": v[4],
                      "codes": v[5:21], "decs": v[21:37], "trims": v[37:51], "table": v[51:55],
                      "views": dict(zip(range(1, 8), v[55:62])), "taps": v[62:65],
                      "acc": v[65:68]})
    return words, pout


def _pout_list(pout, name):
    return [int(x) for x in re.search(r"\(" + name + r' "([^"]*)"\)', pout).group(1).split()]


def _cal_refs(ami_text_path):
    """The calibrations' outcomes from the fit's own numbers: each comparator's trim whose level
    (sp, and thr + sp with the ladder live) lies nearest the idle held value."""
    import fit
    p, _, _ = fit.read_ami(ami_text_path)
    codes = np.asarray(p["trim_codes"], float)
    sp = np.asarray(p["trim_sp"], float).reshape(14, len(codes))
    idle = p["th_gain"] * np.interp(0.0, p["buf_x"], p["buf_y"]) * np.sum(p["buf_ir"])
    zero, live = [], []
    for i in range(14):
        lv = np.array([np.interp(c, codes, sp[i]) for c in range(32)])
        zero.append(int(np.argmin(np.abs(lv - idle))))
        live.append(int(np.argmin(np.abs(p["thr"][i] + lv - idle))))
    return zero, live


STATE_WORDS = {0: 13, 1: 3072, 2: 6, 3: 42, 4: 2048}     # model/ami/train.h's schedule


def test_training_on_one_waveform_is_flash2_and_lmsref(driver, tmp_path):
    """GetWave of the tt fit (trims and taps not given: the model trains) on 90,000 bits of
    PRBS7, UI/32, every whole word of the logic replayed in Python: the decisions are
    flash2.decide of the word's codes with its table, the table flash2.dfe_table of the views
    and the taps in force, the views and trims the first mode's, the switch's or
    flash2.second_mode_views and flash2.place of the two calibrations' trims (the nearest codes
    of the model's own curves, computed here), the first mode's taps LmsRef's after every word,
    the second mode's accumulators flash2.lms2_sum and lms2_update's, the schedule the logic's
    reset values'. Prints the taps of each mode (pytest -s)."""
    f2, lb = _flash2(), _lmsref()
    words, pout = _trace(driver, tmp_path, "tt", 90000, {"trim": "", "rx": 1})
    zero, live = _pout_list(pout, "zero"), _pout_list(pout, "live")
    assert (zero, live) == _cal_refs(FITS / "rafter_rx_tt.ami")
    # the schedule
    states = [w["state"] for w in words]
    runs = []
    for s in states:
        if runs and runs[-1][0] == s:
            runs[-1][1] += 1
        else:
            runs.append([s, 1])
    assert [r[0] for r in runs] == [0, 1, 2, 3, 4, 6], runs
    assert all(n == STATE_WORDS[s] for s, n in runs[:-1]), runs
    ref = lb.LmsRef([2048, 0, 0])
    taps_in = [2048, 0, 0]
    nib = [0, 0]
    acc = None
    n_lms1 = 0
    t1 = None
    for i, w in enumerate(words):
        st, codes, decs = w["state"], w["codes"], w["decs"]
        lvl, h1, h2 = taps_in
        # the views and the trims in force
        if st in (0, 1, 2, 5):
            assert w["views"] == f2.first_mode_views(), i
            assert w["trims"] == zero, i
        elif st in (4, 6):
            assert w["views"] == f2.second_mode_views(lvl, h1, h2, w["phase"]), i
            tg = f2.targets(lvl, h1, h2, w["phase"])
            for b in range(2):
                for k in range(1, 8):
                    j = 7 * b + k - 1
                    want = zero[j] if k == 4 else f2.place(k, zero[j], live[j], tg[k])
                    assert w["trims"][j] == want, (i, j)
        else:
            tg = f2.targets(lvl, h1, h2, 0)
            for k in range(1, 8):
                assert w["views"][k] in ((k - 4) * 1024, None, tg.get(k)), (i, k)
                for j in (k - 1, k + 6):
                    assert w["trims"][j] in (zero[j], None if k == 4 else
                                             f2.place(k, zero[j], live[j], tg[k])), (i, j)
        assert w["table"] == f2.dfe_table(w["views"], h1, h2), i
        if i > 0:
            p = words[i - 1]["decs"]
            assert decs == f2.decide(codes, w["table"], p[15], p[14]), i
        # the taps after the word
        if st in (0, 1, 2):
            en = 1 if st == 1 else 0
            n_lms1 += en
            shift = 5 if (en and n_lms1 <= 1024) else 10
            got = ref.step(1, en, shift, 0, 0, codes[14], codes[15], nib[1])
            assert [lb._wrap(t, 16) for t in got] == w["taps"], i
            t1 = w["taps"]
        elif st == 4:
            if acc is None:
                acc = tuple(lb._wrap((((ref.hi[k] + ref.cy[k]) << 14) + ref.lo[k]), 28)
                            for k in range(3))
                assert f2.switch_allowed(*t1)
            if w["upd"]:
                p = words[i - 1]["decs"]
                s = f2.lms2_sum(codes, decs, p[15], p[14], w["phase"])
                assert s == w["s"], i
                acc = f2.lms2_update(acc, s, w["phase"], 10)
            assert tuple(w["acc"]) == acc, i
            assert w["taps"] == [a >> 12 for a in acc], i
        else:
            assert w["taps"] == taps_in, i      # the taps stand still
        nib = [(decs[15] << 3) | (decs[14] << 2) | (decs[13] << 1) | decs[12], nib[0]]
        taps_in = w["taps"]
    c = {k: int(v) for k, v in re.findall(r"\((\w+) (-?\d+)\)", pout)}
    assert c["mode"] == 2 and c["refused"] == 0 and c["errors"] == 0 and c["locked"] == 1, pout
    print(f"first mode's LMS: level {t1[0] / 1024:.4f}, h1 {t1[1] / 1024:.4f}, h2 "
          f"{t1[2] / 1024:.4f} codes; second mode's: level {taps_in[0] / 1024:.4f}, h1 "
          f"{taps_in[1] / 1024:.4f}, h2 {taps_in[2] / 1024:.4f}; {c['bits']} bits counted, "
          f"{c['errors']} errors")


GIVEN = {"rx": 1, "train": 0, "dfe_h1_code": 0.07, "dfe_h2_code": 0.35, "dfe_level_code": 2.3}


@pytest.mark.parametrize("flash2", [0, 1])
def test_wave_at_the_clock_times_does_not_follow_the_sample_interval_or_the_jitter(so, flash2):
    """tt fit, trims the calibrations' outcomes, taps given (train 0: h1 0.07, h2 0.35, level
    2.3 codes), the first mode (flash2 0) and the second (flash2 1), 2000 bits from bit 100 on:
    GetWave's output at the clock times (decision instant = clock time + UI/2, linear between
    samples, as a simulator reads it) has its eye (the least positive less the most negative
    value there) at UI/16 and UI/64 within 1 mV of UI/32's, and each value within 1 mV at UI/64
    and 1.5 mV at UI/16 (the straight line between samples 5.2 ps apart through the buffer
    output's crest: the sign decisions' plain buffer output, rx 0, differs by the same); what
    the DFE adds (the output less the plain buffer output at the same interval) is the same at
    every interval within 1 uV, and jitter_ui 0.05 leaves the output at the clock times within
    1 uV (the threshold of each UI is fixed from the decision before, from the UI's start:
    model/ami/README.md). Prints the eyes and the largest differences (pytest -s)."""
    import ami_run
    import prbs
    ami = FITS / "rafter_rx_tt.ami"
    ch = FITS / "channel_tt.txt"
    bits = np.array(prbs.prbs7(2000))
    _, ui, _ = ami_run.read_pulse(ch)
    at, plain = {}, {}
    for n, jit in ((16, 0.0), (32, 0.0), (64, 0.0), (32, 0.05)):
        over = dict(GIVEN, flash2=flash2, jitter_ui=jit)
        r = ami_run.run_getwave(so, ami, ch, bits, overrides=over, si=ui / n)
        c = ami_run.checker_counts(r["getwave_params_out"])
        assert c["locked"] == 1 and c["errors"] == 0, r["getwave_params_out"]
        assert f"(mode {1 + flash2})" in r["getwave_params_out"]
        dec = r["decisions"]
        at[(n, jit)] = np.interp(dec, r["t"], r["v"])[100:1900]
        if jit == 0:
            q = ami_run.run_getwave(so, ami, ch, bits, si=ui / n, overrides={"rx": 0})
            assert np.array_equal(q["decisions"], dec)
            plain[n] = np.interp(dec, q["t"], q["v"])[100:1900]
    ref = at[(32, 0.0)]
    eye = {k: v[v > 0].min() - v[v < 0].max() for k, v in at.items()}
    for key, v in at.items():
        print(f"flash2 {flash2}, UI/{key[0]}, jitter {key[1]} UI: the eye at the clock times "
              f"{1e3 * eye[key]:.2f} mV, largest difference from UI/32's {1e3 * np.max(np.abs(v - ref)):.3f} mV"
              + (f" (plain buffer output {1e3 * np.max(np.abs(plain[key[0]] - plain[32])):.3f} mV)"
                 if key in ((16, 0.0), (64, 0.0)) else ""))
    for key, tol in (((16, 0.0), 1.5e-3), ((64, 0.0), 1e-3)):
        assert abs(eye[key] - eye[(32, 0.0)]) <= 1e-3, key
        assert np.max(np.abs(at[key] - ref)) <= tol, key
        dfe = (at[key] - plain[key[0]]) - (ref - plain[32])
        assert np.max(np.abs(dfe)) <= 1e-6, key
    assert np.max(np.abs(at[(32, 0.05)] - ref)) <= 1e-6


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_receiver_trains_by_default_at_each_corner(so, corner):
    """The committed fit with rx 1 and every other new parameter at its default (train 1,
    flash2 1, trims -1; the shipped ibis/rafter.ami's values, tests/test_ibis.py): GetWave on
    90,000 bits trains (its schedule, 5181 words), switches to the second mode and decides
    every counted bit right; Ignore_Bits at rx 1 covers the training. Prints the taps
    (pytest -s)."""
    import ami_run
    import fit
    import prbs
    ami = FITS / f"rafter_rx_{corner}.ami"
    ch = FITS / f"channel_{corner}.txt"
    r = ami_run.run_getwave(so, ami, ch, np.array(prbs.prbs7(90000)), overrides={"rx": 1})
    pout = r["getwave_params_out"]
    c = {k: v for k, v in re.findall(r"\((\w+) (-?[\d.]+)\)", pout)}
    assert c["mode"] == "2" and c["refused"] == "0" and c["state"] == "6", pout
    assert int(c["errors"]) == 0 and int(c["locked"]) == 1 and int(c["bits"]) > 89000, pout
    assert "training on GetWave's codes as the logic does" in r["init_msg"]
    vals, _, _ = fit.read_ami(ami)
    assert fit.reserved_values(dict(vals, rx=1))["Ignore_Bits"] >= 16 * (fit.train_words() + 1)
    print(f"{corner}: trained to the second mode: level {c['level']}, h1 {c['h1']}, h2 {c['h2']} "
          f"codes, {c['errors']} errors in {c['bits']} bits")


def test_given_trims_and_taps_decide_at_once_in_the_second_mode(so):
    """train 0, flash2 1, every trim_i and live_i given (the tt calibrations' outcomes, one
    comparator moved by 2 codes in each): no training, the second mode from the first word,
    the trims at the end flash2.place of the given trims for the taps given and the phase then
    (the pattern phase goes on every 64 words); trim given twice (trim and trim_i) is refused."""
    import ami_run
    import prbs
    f2 = _flash2()
    ami = FITS / "rafter_rx_tt.ami"
    ch = FITS / "channel_tt.txt"
    zero, live = _cal_refs(ami)
    zero[2] += 2
    live[9] -= 2
    over = dict(GIVEN, flash2=1, trim="")
    over.update({f"trim_{i}": zero[i] for i in range(14)})
    over.update({f"live_{i}": live[i] for i in range(14)})
    r = ami_run.run_getwave(so, ami, ch, np.array(prbs.prbs7(3000)), overrides=over)
    pout = r["getwave_params_out"]
    assert "(mode 2)" in pout and "(state 6)" in pout, pout
    assert ami_run.checker_counts(pout)["errors"] == 0
    assert (_pout_list(pout, "zero"), _pout_list(pout, "live")) == (zero, live)
    words = int(re.search(r"\(words (\d+)\)", pout).group(1))
    tg = f2.targets(round(2.3 * 1024), round(0.07 * 1024), round(0.35 * 1024), (words // 64) & 3)
    want = [zero[j] if j % 7 == 3 else f2.place(j % 7 + 1, zero[j], live[j], tg[j % 7 + 1])
            for j in range(14)]
    assert _pout_list(pout, "trim") == want
    over2 = dict(over, trim=" ".join(map(str, zero)))
    _, ui, pulse = ami_run.read_pulse(ch)
    with pytest.raises(RuntimeError, match="trim and trim_0 .. trim_13 are both given"):
        ami_run.init_model(so, ami, ui, ui / 32, ami_run.impulse_from_pulse(pulse, ui / 32, ui, ui / 32), over2)


def test_the_second_mode_is_refused_or_not_asked_for(so, tmp_path):
    """tt fit, the training on 52,000 bits (past the first mode's LMS and its drain, 3091
    words): flash2 0 stays in the first mode, not refused; with comparator index 0's threshold
    moved 0.3 V down (its live toggling point beyond the trim's reach: MODE.live_fail) the
    second mode asked for is refused, Init's message says so, and the first mode decides."""
    import ami_run
    import prbs
    ami = FITS / "rafter_rx_tt.ami"
    ch = FITS / "channel_tt.txt"
    bits = np.array(prbs.prbs7(52000))
    r = ami_run.run_getwave(so, ami, ch, bits, overrides={"rx": 1, "flash2": 0})
    p = r["getwave_params_out"]
    assert "(mode 1)(refused 0)(state 5)" in p and "(errors 0)" in p, p
    text = ami.read_text()
    thr = ami_run.read_leaf(text, "thr").strip('"').split()
    thr[0] = repr(float(thr[0]) - 0.3)
    bad = tmp_path / "live_fail.ami"
    bad.write_text(ami_run.set_leaves(text, {"thr": " ".join(thr)}))
    r = ami_run.run_getwave(so, bad, ch, bits, overrides={"rx": 1})
    p = r["getwave_params_out"]
    assert "(mode 1)(refused 1)(state 5)" in p, p
    assert "live-ladder calibration of comparator index 0 at the end of its trim" in r["init_msg"]
    assert "the second mode refused (live_fail)" in r["init_msg"]


def test_the_training_streams_the_same_in_calls_of_any_size(so):
    """rx 1 at its defaults (the training), 52,000 bits (through the first mode's LMS and the
    switch into ADAPT2) on the tt fit: one GetWave call and calls of 1023, 7 and 4096 samples give the
    same output, clock times and params_out (the logic runs word by word on the decisions, which
    do not see the calls)."""
    import ami_run
    import prbs
    ami = FITS / "rafter_rx_tt.ami"
    ch = FITS / "channel_tt.txt"
    ts_p, ui, pulse = ami_run.read_pulse(ch)
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p)
    wave = ami_run.pad_wave(pulse, ts_p, ui, np.array(prbs.prbs7(52000)), ts_p)
    runs = []
    for sizes in ([10 ** 9], [1023, 7, 4096]):
        m = ami_run.init_model(so, ami, ui, ts_p, h, {"rx": 1})
        f = ami_run._bind(so)
        handle = ctypes.c_void_p(ctypes.cast(m._ami_mem_handle, ctypes.c_void_p).value)
        out, clocks, pout, i, k = np.empty(len(wave)), [], ctypes.c_char_p(), 0, 0
        while i < len(wave):
            n = min(sizes[k % len(sizes)], len(wave) - i)
            chunk = np.array(wave[i:i + n])
            ct = np.full(n // 32 + 8, np.nan)
            assert f(chunk.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), n,
                     ct.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.byref(pout),
                     handle) == 1
            out[i:i + n] = chunk
            clocks.extend(ct[:int(np.nonzero(ct == -1.0)[0][0])])
            i, k = i + n, k + 1
        runs.append((out, np.array(clocks), pout.value))
        del m
    assert b"(state 4)" in runs[0][2], runs[0][2]       # in ADAPT2
    assert np.array_equal(runs[0][0], runs[1][0])
    assert np.array_equal(runs[0][1], runs[1][1])
    assert runs[0][2] == runs[1][2]
