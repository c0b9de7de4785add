"""The model's large-signal ctle (the swing-dependent bank: ctle_bank, ctle_env_*; the curve:
ctle_x, ctle_y after ctle_ir) and the functions of the short-channel bench
(bench/reach_frontend.py).

Fast: no transistor simulation. The model is built (model/ami_run.py build) and run on the
synthetic parameter set of tests/cases/ami/ (synthetic_rx.ami, synthetic_pulse.txt: made up,
not a fit of the design), with a ctle curve added to its text here:

- a model with the curve is the model without it wherever the ctle's linear output stays on the
  curve's first segment (identity), and an identity curve changes nothing at any amplitude;
- with a linear buffer curve, AMI_GetWave's output is model/fit.py front_end()'s (the same
  chain in numpy) with the curve, so the C++ applies it where the fit means it; at large
  amplitude it compresses;
- the sample API (FrontEnd::periodic) carries the curve too;
- a curve that does not pass 0 with slope 1, or is malformed, is an error of AMI_Init;
- the bank: below its first breakpoint GetWave is the model without it, bit for bit, and Init's
  impulse is the linear one at any amplitude; a bank of copies of ctle_ir changes nothing; with
  a linear buffer GetWave is model/fit.py front_end()'s bank (the same equations in numpy);
  GetWave's output does not depend on how the wave is split into calls (the envelope's state
  streams across calls and across the model's internal blocks); the sample API carries it;
  malformed bank parameters are errors of AMI_Init.
"""
import re
from pathlib import Path

import numpy as np
import pytest

import fit

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "ami"
AMI = CASES / "synthetic_rx.ami"
PULSE = CASES / "synthetic_pulse.txt"
UI = 1 / 12e9
TS = UI / 32
# a made-up compressing curve: identity to 50 mV, then slopes 0.6, 0.3, 0.1, flat beyond 0.6 V
KNOT = [0.0, 0.05, 0.15, 0.3, 0.6]
VAL = [0.0, 0.05, 0.11, 0.155, 0.185]
CTLE_X = [-v for v in KNOT[:0:-1]] + KNOT
CTLE_Y = [-v for v in VAL[:0:-1]] + VAL


def _nums(a):
    return '"' + " ".join(repr(float(v)) for v in a) + '"'


def with_leaves(text, values):
    """The .ami text with Model_Specific leaves set: an existing leaf's value replaced, a new
    one added before buf_x."""
    for name, vals in values.items():
        val = _nums(vals) if isinstance(vals, (list, tuple, np.ndarray)) else repr(float(vals))
        typ = "String" if isinstance(vals, (list, tuple, np.ndarray)) else "Float"
        pat = rf"(?m)^(\s*\({name} \(Usage In\) \(Type \w+\) \(Value )(\"[^\"]*\"|\S+?)(\))"
        if re.search(pat, text):
            text = re.sub(pat, lambda m: m.group(1) + val + m.group(3), text, count=1)
        else:
            leaf = f'    ({name} (Usage In) (Type {typ}) (Value {val}) (Description "test"))\n'
            text, k = re.subn(r"(?m)^(\s*\(buf_x )", lambda m: leaf + m.group(1), text, count=1)
            assert k == 1
    return text


def write(tmp_path, name, values):
    p = tmp_path / name
    p.write_text(with_leaves(AMI.read_text(), values))
    return p


# so: the model's library, built once a session (tests/conftest.py)


def _prbs(n):
    import prbs
    return np.array(prbs.prbs7(n))


def getwave(so, ami, scale, nbits=300):
    import ami_run
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    bits = _prbs(nbits)
    wave = ami_run.pad_wave(pulse * scale, ts_p, ui, bits, TS)
    m = ami_run.init_model(so, ami, ui, TS, ami_run.impulse_from_pulse(pulse, ts_p, ui, TS))
    out, _, _ = ami_run.get_wave(so, m, wave, 1000)
    init = np.array(m.initOut)
    del m
    return wave, out, init


def params_of(path):
    from pyibisami.ami.configurator import AMIParamConfigurator
    cfg = AMIParamConfigurator(Path(path).read_text())
    assert not cfg.ami_parsing_errors
    p = {}
    for k, v in dict(cfg.input_ami_params).items():
        if k in ("root_name", "corner"):
            continue
        a = np.array([float(x) for x in str(v).split()])
        p[k] = a if a.size != 1 else float(a[0])        # an empty array: an absent parameter
    return p


def test_curve_is_the_old_model_at_small_signal(so, tmp_path):
    """The ctle's linear output within the curve's first knot: GetWave's output and Init's
    impulse are those of the model without the curve, to the last digits."""
    curve = write(tmp_path, "curve.ami", {"ctle_x": CTLE_X, "ctle_y": CTLE_Y})
    wave, a, ia = getwave(so, AMI, 0.3)
    _, b, ib = getwave(so, curve, 0.3)
    u = np.convolve(wave, params_of(AMI)["ctle_ir"])
    assert 0.02 < np.max(np.abs(u)) < KNOT[1]            # on the identity segment
    assert np.max(np.abs(a - b)) <= 1e-12 * np.max(np.abs(a))
    assert np.array_equal(ia, ib)                          # Init: the linear response alone


def test_identity_curve_changes_nothing_at_large_signal(so, tmp_path):
    x = [-1.0, -0.5, 0.0, 0.5, 1.0]       # the identity over the +-1 V a node can swing
    ident = write(tmp_path, "ident.ami", {"ctle_x": x, "ctle_y": x})
    _, a, _ = getwave(so, AMI, 4.0)
    _, b, _ = getwave(so, ident, 4.0)
    assert np.max(np.abs(a - b)) <= 1e-12 * np.max(np.abs(a))


def test_getwave_applies_the_curve_as_fit_front_end(so, tmp_path):
    """With a linear buffer curve (gain 0.5 to +-1 V, the table's bound of a differential voltage) GetWave is ctle_ir, the ctle curve,
    0.5, buf_ir: model/fit.py front_end() of the same parameters; at this amplitude the curve
    compresses the ctle's output by more than a third at its peaks."""
    lin_buf = {"buf_x": [-1.0, 0.0, 1.0], "buf_y": [-0.5, 0.0, 0.5]}
    curve = write(tmp_path, "curve_linbuf.ami", {"ctle_x": CTLE_X, "ctle_y": CTLE_Y, **lin_buf})
    plain = write(tmp_path, "plain_linbuf.ami", lin_buf)
    wave, got, _ = getwave(so, curve, 4.0)
    _, got_plain, _ = getwave(so, plain, 4.0)
    p = params_of(curve)
    ct, want = fit.front_end(wave, p)
    assert np.max(np.abs(got - want)) < 1e-9 * np.max(np.abs(want))
    u = np.convolve(wave, p["ctle_ir"])[:len(wave)]
    assert np.max(np.abs(u)) > 0.3 and np.max(np.abs(ct)) < 0.65 * np.max(np.abs(u))
    assert np.max(np.abs(got)) < 0.8 * np.max(np.abs(got_plain))


def test_sample_api_carries_the_curve(so, tmp_path):
    """The sample API's periodic front end: the same eye as without the curve when the curve
    is the identity, a different one when it compresses."""
    import ami_run
    ident = write(tmp_path, "ident.ami", {"ctle_x": [-1.0, 0.0, 1.0], "ctle_y": [-1.0, 0.0, 1.0]})
    strong = write(tmp_path, "strong.ami", {"ctle_x": [-1.0, -0.01, 0.0, 0.01, 1.0],
                                            "ctle_y": [-0.02, -0.01, 0.0, 0.01, 0.02]})
    eyes = {}
    for name, path in (("plain", AMI), ("ident", ident), ("strong", strong)):
        s = ami_run.SampleModel(so, path, PULSE, seed=1)
        eyes[name] = s.eye_mv()
        s.close()
    assert eyes["ident"] == pytest.approx(eyes["plain"], rel=1e-12)
    assert abs(eyes["strong"] - eyes["plain"]) > 1.0


@pytest.mark.parametrize("values, why", [
    ({"ctle_x": [-1.0, 0.0, 1.0], "ctle_y": [-0.8, 0.0, 0.8]}, "slope"),
    ({"ctle_x": [-1.0, 0.0, 1.0], "ctle_y": [-0.98, 0.01, 0.99]}, "slope"),
    ({"ctle_x": [-1.0, 1.0], "ctle_y": [-1.0, 0.5, 1.0]}, "differ in length"),
    ({"ctle_x": [-1.0, 0.0, 0.0, 1.0], "ctle_y": [-1.0, 0.0, 0.0, 1.0]}, "strictly rising"),
    ({"ctle_x": [0.0, 1.0], "ctle_y": [0.0, 1.0]}, "span 0"),
    ({"ctle_x": [-1.0, 0.0, 1.0]}, "one is given without the other"),
    ({"ctle_y": [-1.0, 0.0, 1.0]}, "one is given without the other"),
])
def test_bad_curves_are_errors(so, tmp_path, values, why):
    import ami_run
    bad = write(tmp_path, "bad.ami", values)
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    with pytest.raises(RuntimeError, match=why):
        ami_run.init_model(so, bad, ui, TS, ami_run.impulse_from_pulse(pulse, ts_p, ui, TS))


# ---------------------------------------------------------------------------------------------
# the ctle's swing-dependent bank (ctle_bank, ctle_env_x, ctle_env_lp, ctle_env_release)
# ---------------------------------------------------------------------------------------------
ENV_X = [0.05, 0.4]          # made-up breakpoints, V


def soft_filter(ir):
    """A made-up large-swing filter: ctle_ir with its first 4 taps at 40 %, the DC gain kept by
    spreading what they lost over taps 4 to 19."""
    h = np.array(ir, float).copy()
    lost = 0.6 * h[:4].sum()
    h[:4] *= 0.4
    h[4:20] += lost / 16
    return h


def bank_values(ir, filters=None, env_x=ENV_X):
    filters = [soft_filter(ir)] if filters is None else filters
    return {"ctle_bank": np.concatenate(filters), "ctle_env_x": env_x,
            "ctle_env_lp": 0.5 * UI, "ctle_env_release": 16 * UI}


def test_bank_is_the_old_model_below_its_first_breakpoint(so, tmp_path):
    """A wave whose envelope stays below ctle_env_x[0]: GetWave's output is the model's without
    the bank, bit for bit; Init's impulse is the linear one whatever the bank."""
    ir = params_of(AMI)["ctle_ir"]
    bank = write(tmp_path, "bank.ami", bank_values(ir))
    scale = 0.2
    wave, a, ia = getwave(so, AMI, scale)
    _, b, ib = getwave(so, bank, scale)
    _, e = fit.ctle_bank_out(wave, {"ts": TS, "ctle_ir": ir, **bank_values(ir)})
    assert 0.3 * ENV_X[0] < np.max(e) < ENV_X[0]
    assert np.array_equal(a, b)
    assert np.array_equal(ia, ib)
    _, _, ib_big = getwave(so, bank, 4.0)
    assert np.array_equal(ia, ib_big)


def test_bank_of_ctle_ir_copies_changes_nothing(so, tmp_path):
    ir = params_of(AMI)["ctle_ir"]
    same = write(tmp_path, "same.ami", bank_values(ir, filters=[ir, ir], env_x=[0.01, 0.1, 0.3]))
    _, a, _ = getwave(so, AMI, 4.0)
    _, b, _ = getwave(so, same, 4.0)
    assert np.max(np.abs(a - b)) <= 1e-12 * np.max(np.abs(a))


def test_getwave_applies_the_bank_as_fit_front_end(so, tmp_path):
    """With a linear buffer curve: GetWave is model/fit.py ctle_bank_out, 0.5, buf_ir; at this
    amplitude the envelope passes both breakpoints and the bank lowers the output's peaks."""
    lin_buf = {"buf_x": [-1.0, 0.0, 1.0], "buf_y": [-0.5, 0.0, 0.5]}
    ir = params_of(AMI)["ctle_ir"]
    bank = write(tmp_path, "bank_linbuf.ami", {**bank_values(ir), **lin_buf})
    plain = write(tmp_path, "plain_linbuf.ami", lin_buf)
    wave, got, _ = getwave(so, bank, 4.0)
    _, got_plain, _ = getwave(so, plain, 4.0)
    p = params_of(bank)
    ct, want = fit.front_end(wave, p)
    _, e = fit.ctle_bank_out(wave, p)
    assert np.min(e[32 * 20:]) < ENV_X[1] < np.max(e)
    assert np.max(np.abs(got - want)) < 1e-9 * np.max(np.abs(want))
    assert np.max(np.abs(got)) < 0.9 * np.max(np.abs(got_plain))


@pytest.mark.parametrize("chunks", [[1], [7], [1000], [3, 4096, 1, 65535, 10], [1 << 17]])
def test_bank_streams_across_calls_of_any_length(so, tmp_path, chunks):
    """GetWave over the same wave split into calls of other lengths (one sample, a few, and
    across the model's internal block of 65536 samples): the same output, bit for bit."""
    import ami_run
    ir = params_of(AMI)["ctle_ir"]
    bank = write(tmp_path, "bank.ami", bank_values(ir))
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    nbits = 2200 if max(chunks) > 1000 or len(chunks) > 1 else 200
    bits = _prbs(nbits)
    wave = ami_run.pad_wave(pulse * 4.0, ts_p, ui, bits, TS)
    def run(sizes):
        m = ami_run.init_model(so, bank, ui, TS, ami_run.impulse_from_pulse(pulse, ts_p, ui, TS))
        out = np.empty(len(wave))
        at, k = 0, 0
        while at < len(wave):
            n = min(sizes[k % len(sizes)], len(wave) - at)
            out[at:at + n], _, _ = ami_run.get_wave(so, m, wave[at:at + n], n)
            at += n
            k += 1
        del m
        return out
    whole = run([len(wave)])
    assert np.array_equal(run(chunks), whole)


def test_sample_api_carries_the_bank(so, tmp_path):
    import ami_run
    ir = params_of(AMI)["ctle_ir"]
    same = write(tmp_path, "same.ami", bank_values(ir, filters=[ir], env_x=[0.01, 0.3]))
    soft = write(tmp_path, "soft.ami", bank_values(ir, filters=[soft_filter(ir)],
                                                   env_x=[0.001, 0.002]))
    eyes = {}
    for name, path in (("plain", AMI), ("same", same), ("soft", soft)):
        s = ami_run.SampleModel(so, path, PULSE, seed=1)
        eyes[name] = s.eye_mv()
        s.close()
    assert eyes["same"] == pytest.approx(eyes["plain"], rel=1e-9)
    assert abs(eyes["soft"] - eyes["plain"]) > 1.0


def _bad_bank(ir):
    v = bank_values(ir)
    return [
        ({**v, "ctle_bank": v["ctle_bank"][:-1]}, "whole filters"),
        ({**v, "ctle_env_x": [0.05, 0.1, 0.4]}, "one breakpoint a filter"),
        ({**v, "ctle_env_x": [0.4, 0.05]}, "strictly rising"),
        ({**v, "ctle_env_x": [-0.1, 0.4]}, "ctle_env_x number 0 = -0.1 is out of its range"),
        ({**v, "ctle_env_lp": 0.0}, "ctle_env_lp and ctle_env_release"),
        ({**v, "ctle_env_release": -1e-12}, "ctle_env_release = -1e-12 is out of its range"),
        ({k: v[k] for k in v if k != "ctle_env_lp"}, "must be above 0 with ctle_bank"),
        ({"ctle_env_x": v["ctle_env_x"]}, "one is given without the other"),
    ]


@pytest.mark.parametrize("case", range(8))
def test_bad_banks_are_errors(so, tmp_path, case):
    import ami_run
    values, why = _bad_bank(params_of(AMI)["ctle_ir"])[case]
    bad = write(tmp_path, "bad.ami", values)
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    with pytest.raises(RuntimeError, match=why):
        ami_run.init_model(so, bad, ui, TS, ami_run.impulse_from_pulse(pulse, ts_p, ui, TS))


# ---------------------------------------------------------------------------------------------
# bench/reach_frontend.py's functions
# ---------------------------------------------------------------------------------------------
def test_channel_file_has_the_bench_sections(tmp_path):
    import reach_frontend
    bench = (REPO / "bench" / "channel.sp").read_text()
    # the bench line: 20 sections behind the same T line, the same board capacitor
    assert len(re.findall(r"(?m)^X\d+ .* channel_sec$", bench)) == reach_frontend.BENCH_SECTIONS
    t_line = re.search(r"(?m)^T1 .*$", bench).group(0)
    for n in (0, 2, 20):
        text = Path(reach_frontend.channel_file(tmp_path / f"c{n}.sp", n)).read_text()
        assert len(re.findall(r"(?m)^X\d+ .* channel_sec$", text)) == n
        assert t_line in text and re.search(rf"(?m)^Cac x{n} b 100n$", text)
        assert f".subckt reach_channel{n} tp tn rp rn vss" in text


def test_pad_pulse_least_squares_recovers_a_pulse():
    """A pad wave made of a known pulse (and 0.1 mV of noise) on PRBS7: the least squares gives
    the pulse back within 0.1 mV and says the residual."""
    import reach_frontend as R
    import ami_run
    rng = np.random.default_rng(3)
    k = np.arange(32 * R.PULSE_UI)
    pulse = 0.15 * np.exp(-((k - 200) / 30.0) ** 2) + 0.02 * np.exp(-np.maximum(k - 200, 0) / 150.0) * (k > 200)
    bits = _prbs(R.NBITS)
    wave = ami_run.pad_wave(pulse, TS, UI, bits, TS)
    t = np.arange(len(wave)) * TS
    p, resid = R.pad_pulse_ls(t, wave + rng.normal(0, 1e-4, len(wave)), bits)
    assert np.max(np.abs(p - pulse)) < 1e-4
    assert 0.5e-4 < resid < 1.5e-4


def test_strip_curve_and_open_width(tmp_path):
    import reach_frontend as R
    text = with_leaves(AMI.read_text(), {"ctle_x": CTLE_X, "ctle_y": CTLE_Y})
    assert R.has_curve(text) and not R.has_curve(AMI.read_text())
    assert R.strip_curve(text) == AMI.read_text()
    ir = params_of(AMI)["ctle_ir"]
    text = with_leaves(AMI.read_text(), bank_values(ir))
    assert R.has_curve(text) and R.strip_curve(text) == AMI.read_text()
    eyes = np.array([-1, 0.5, 1, 2, 1, -0.1, 3, -1])
    assert R.open_width(eyes, 0.5) == pytest.approx(0.5)    # the run around the best: index 6
    assert R.open_width(np.array([-1, 1, 2, 1, -1]), 0.5) == pytest.approx(1.5)
    assert R.open_width(np.array([-1.0, -0.5]), 0.5) == 0.0
