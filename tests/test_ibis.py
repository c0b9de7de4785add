"""Tests of RAFTER's IBIS file (ibis/rafter.ibs), the IBIS-ISS file of its [C Comp Model]
(ibis/rafter_ccomp.iss), its AMI parameter file (ibis/rafter.ami) and their golden files
(ibis/ami_test/), all written by ibis/generate.py.

- pyibis-ami parses the .ibs (pyibisami.ibis.parser, IBISModel), skipping [C Comp Model] (it
  does not know the keyword; its [Model] keeps the classic C_comp), and loads the .ami it names,
  at each of its three corners, with the model built into a temporary folder: AMI_Init of the
  Corner-format file at sim_corner typ/min/max gives exactly what the fitted file of tt/ss/ff
  gives (tests/cases/model/rafter_rx_C.ami, model/fit.py). Without [Package] it refuses the
  file, which is why the die's [Package] is zero rather than absent.
- The shipped .ibs is IBIS 7.1 throughout ([IBIS Ver], its notes, the .ami's AMI_Version) and
  carries no [AMI Test Configuration] (not a 7.1 keyword); check-ami's file,
  ibis/ami_test/rafter_check.ibs, is the same model line for line with its Executable's files
  named from ami_test/ and the fifteen configurations added (each corner's front end at UI/32
  and UI/16, its receiver's decisions at UI/32 trained, and untrained in either mode).
  Vinl/Vinh and [Diff Pin] vdiff are the fitted comparators' figures (generate
  .receiver_thresholds()), [C Comp Corner] holds C_comp's values paired by corner, and both
  clamp tables cover the same pin voltages (-Vdd to 2 Vdd of the largest Vdd) in every column.
- check-ami runs the fifteen [AMI Test Configuration]s against their golden files (ngspice's
  buffer output for GetWave, less the DFE's threshold of each UI for the receiver's
  configurations, ngspice's small-signal pulse response as an impulse for AMI_Init)
  at the tolerances the generator states (ibis/generate.py TOL_WAVE_V, tol_ir()) and passes; at
  5 mV it fails, so the comparison is live; the errors it prints are not zero (the golden files
  are not the model's own output). check-ami's absolute tolerances are gross (the model's own
  error is larger than a 5 % gain error adds), so the project's comparison
  (generate.compare_outputs(): the model's output as a x golden(t - d)) holds each
  configuration within GAIN_TOL and DELAY_TOL, and the same comparison FAILS the model's outputs
  (GetWave's and Init's) perturbed by x1.05, x0.95 and +-2 ps. At UI/16 the model's output is
  about 2 ps early (Init 1.3 ps): those configurations fail the comparison until the model's
  resampling is fixed (a listed miss, not a pass).
- The committed files hold against what the generator writes from its inputs now (it reruns
  its ngspice decks at the three corners, two side by side: about 45 to 75 s), each by what it
  models and within its generator's own accuracy, not by digits that a host's numerical kernels
  move (OpenBLAS's kernels for another CPU moved the fit's parameters in their sixth digit and
  the place of tt's worst error from 6 to 5.35 GHz; glibc's libm without FMA moved the golden
  waveforms by one unit of their seventh digit): the parameter files equal (text copies of the
  fits); the impulse responses and input waves within their float rounding (K^2 eps of the
  pulse, K terms a sample) and a last digit; the golden waveforms, the clamp tables and the
  notes' ngspice figures within ngspice's RELTOL (1e-3, its default, which no deck changes) of
  their scale and a last digit; the input impedance of the [C Comp Model] network within the
  worst error either fit has against the fresh transistor AC, from 10 MHz to 6 GHz, and its
  worst error there within the fit's own slack (generate.CCM_SLACK); the committed notes'
  figures are what the committed file gives against the fresh transistors; the words equal.
- Physics of the tables, from the netlist's own values (spice/rx_term.sp, spice/ctle.sp through
  model/budget.py): below the equaliser's threshold the [GND Clamp] slope is the termination
  alone, 1 / Rt, and the [POWER Clamp] slope is the equaliser's load path to vdd, 1 / (Rd +
  Rsf || Rf); at the operating point the clamps' slope is the termination plus the equaliser's
  input (at most a quarter more); the operating point is the equaliser's self-bias (about
  0.45 V, spice/ctle.sp); the input's capacitance at 100 MHz that the notes give (ngspice)
  lies between the pad and ESD load (150 fF x cscale) and that load plus the equaliser's
  designed capacitors on its gate and output nodes, which follow the pad at 100 MHz through
  the windings.
- The die's description: [Package] is zero; C_comp is the notes' C(100 MHz) (typ tt, min ff,
  max ss); the [C Comp Model] names the IBIS-ISS file and subcircuit, every corner's value is
  positive and inside the generator's envelope from the netlist at that corner, the notes give
  the values of each column's corner, and the subcircuit's Im(Y)/w at 100 MHz is C_comp;
  bench/ibis_bench.py's exact evaluation of the subcircuit equals ngspice AC of the IBIS-ISS
  file (with its V sense source and F controlled source, as written) with the corner's
  parameters from 10 MHz to 100 GHz, and its Zdd with a package equals ngspice AC of that
  package, the subcircuit and the clamps' conductance as elements; with no [C Comp Model] it
  is 2 / (G + jwC_comp); its passive bound is the least error over passive networks (a
  brute-force search), and the notes' C_comp-alone figures are not below it.
- Passivity: the whole input, the clamps' G in parallel with the subcircuit, has Re(Y) above
  generate.PASS_FLOOR x G at every point of a dense grid (1 Hz, standing for DC, to 100 GHz,
  1000 points a decade) at each corner, the subcircuit alone is ~0 at 1 Hz and has negative
  conductance somewhere (which the .ibs and IBIS-ISS comments say), bench passivity() finds
  the grid's least value, and it reports a non-passive input when branch 3 is made too strong.
- The notes' [C Comp Model] figures are within the row's 10 % from 10 MHz to 6 GHz at each
  corner and no worse than C_comp alone from 6 to 20 GHz.
- bench/ibis_bench.py's own readers refuse a line they cannot read (in the .ibs, in
  [C Comp Model] and in the IBIS-ISS file), a missing file, a [Package] value of NA or out of
  order, [Pin] rows with their own R_pin/L_pin/C_pin, a [C Comp Model] without its mode or its
  end, a Param that is not the subcircuit's and a value that is not positive; and the bench
  prints no figure outside signoff.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
IBIS_DIR = ROOT / "ibis"
IBS = IBIS_DIR / "rafter.ibs"
ISS = IBIS_DIR / "rafter_ccomp.iss"
AMI = IBIS_DIR / "rafter.ami"
FITS = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "ibis"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import ami_run  # noqa: E402
import budget  # noqa: E402
import generate  # noqa: E402
import ibis_bench  # noqa: E402
import ngrun  # noqa: E402
import prbs  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SIM_CORNER = {"tt": "typ", "ss": "min", "ff": "max"}
CHECK_AMI = Path(sys.executable).parent / "check-ami"


CHECK = IBIS_DIR / generate.TEST_DIR / generate.CHECK_IBS
CONFIGS = [n for n, _, _ in generate.config_names()]


def committed_files():
    files = [IBS, ISS, AMI] + sorted((IBIS_DIR / generate.TEST_DIR).iterdir())
    return [p.relative_to(IBIS_DIR) for p in files]


@pytest.fixture(scope="module")
def ibis_copy(tmp_path_factory):
    """The committed files in a temporary folder, with the model built there (the .ibs names
    librafter_rx.so beside it)."""
    d = tmp_path_factory.mktemp("ibis")
    for rel in committed_files():
        (d / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(IBIS_DIR / rel, d / rel)
    so = ami_run.build(d)
    assert Path(so) == d / generate.LIB_NAME
    return d


@pytest.fixture(scope="module")
def parsed():
    from pyibisami.ibis.parser import parse_ibis_file
    status, d = parse_ibis_file(IBS.read_text())
    assert status == "Success!", status
    return d


def corner_values(corner):
    """Corner, rscale, cscale and the ctle's and rx_term's element values of a locked corner,
    from the netlist (spice/) through model/budget.py's evaluator."""
    c = {x["name"]: x for x in generate.locked_corners()}[corner]
    hdr = {"vdd": float(c["vdd"]), **{k: float(v) for k, v in c["params"].items()}}
    net = "\n".join((ROOT / "spice" / f"{n}.sp").read_text() for n in ("rx_term", "ctle"))
    ctle = budget.ctle_values(net, hdr)
    _, defaults, body = budget.read_subckt(net, "rx_term")
    names = dict(hdr, wscale=1.0)
    el = {ln.split()[0]: ln.split() for ln in body}
    rt = budget.spice_eval(el["rtp"][3], names)
    cpad = budget.spice_eval(el["cpadp"][3], names)
    return c, hdr, ctle, rt, cpad


# ---------------------------------------------------------------------------------------------
# pyibis-ami reads the files
# ---------------------------------------------------------------------------------------------
def test_ibs_parses_with_pyibisami(parsed):
    from pyibisami.ibis.file import IBISModel
    from pyibisami.ibis.model import RX_MODEL_TYPES
    # no warning: Vinl and Vinh are given
    assert parsed["warnings"] == [], parsed["warnings"]
    m = parsed["models"]["rafter_rx"]
    assert m.mtype == "Input"
    assert set(m.iv_data.curves) == {"gnd_clamp", "power_clamp"}
    assert m.executables == [(("linux", "64"), [generate.LIB_NAME, "rafter.ami"])]
    assert m.test_configs == {}                 # the shipped file: IBIS 7.1 keywords only
    # [C Comp Model] is skipped (a keyword its parser does not know), C_comp is the classic one
    assert m._subDict["c_comp_model"] == "(Skipped.)"
    assert m._subDict["end_c_comp_model"] == "(Skipped.)"
    mine = ibis_bench.read_ibs(str(IBS))["models"]["rafter_rx"]
    assert mine["ccm"] is not None
    assert np.allclose(m.ccomp, mine["params"]["C_comp"], rtol=1e-12)
    ib = IBISModel(str(IBS), model_types=RX_MODEL_TYPES)
    assert ib.ami_path == AMI and ib.dll_path == IBIS_DIR / generate.LIB_NAME
    assert ib.pins == ["padp(padp)", "padn(padn)"]
    for p in (IBS, AMI):
        assert "generated by ibis/generate.py (do not edit)" in p.read_text().splitlines()[0]
    assert IBS.read_text().splitlines()[0].startswith("| RAFTER")
    assert "generated by ibis/generate.py (do not edit)" in ISS.read_text().splitlines()[0]


def test_pyibisami_refuses_a_component_without_package():
    from pyibisami.ibis.parser import parse_ibis_file
    text = IBS.read_text()
    cut = re.sub(r"(?ms)^\[Package\]\n.*?(?=^\[Pin\])", "", text)
    assert cut != text and not re.search(r"(?m)^\[Package\]", cut)
    status, _ = parse_ibis_file(cut)
    assert status != "Success!"


def test_bench_reader_agrees_with_pyibisami(parsed):
    """Two readers of the same file: the bench's (strict) and pyibis-ami's."""
    m = parsed["models"]["rafter_rx"]
    mine = ibis_bench.read_ibs(str(IBS))["models"]["rafter_rx"]
    for kw, key in (("gnd_clamp", "GND Clamp"), ("power_clamp", "POWER Clamp")):
        cv, t = m.iv_data.curves[kw], mine["iv"][key]
        assert np.allclose(cv.v, t[:, 0]) and np.allclose(cv.i_typ, t[:, 1])
        assert np.allclose(cv.i_min, t[:, 2]) and np.allclose(cv.i_max, t[:, 3])
    pkg = parsed["components"]["rafter_rx"]._pkg
    mine_pkg = ibis_bench.read_ibs(str(IBS))["package"]
    assert set(pkg) == {"r_pkg", "l_pkg", "c_pkg"}
    for k in ibis_bench.PKG:
        assert np.allclose(pkg[k.lower()], mine_pkg[k], rtol=1e-12, atol=0), k


@pytest.mark.parametrize("corner", CORNERS)
def test_ami_loads_at_each_corner(ibis_copy, corner):
    """The Corner-format .ami at sim_corner gives the fitted file's parameters, and AMI_Init
    of both (the model built into tmp) returns the same impulse response."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    cfg = AMIParamConfigurator(AMI.read_text())
    assert not cfg.ami_parsing_errors, cfg.ami_parsing_errors
    cfg.sim_corner = SIM_CORNER[corner]
    fit = AMIParamConfigurator((FITS / f"rafter_rx_{corner}.ami").read_text())
    p_ibis, p_fit = cfg.input_ami_params, fit.input_ami_params
    # every value the fit's but the shipped file's own (generate.SHIPPED): trim, the fit's best
    # trims there, empty in the shipped file (the model's own calibration at the corner, which
    # finds the same codes: below), and rx, 0 in the fit (the benches' front end), 1 shipped
    own = set(generate.SHIPPED)
    assert own == {"rx", "trim"}
    assert {k: v for k, v in p_ibis.items() if k not in own} == \
        {k: v for k, v in p_fit.items() if k not in own}
    assert str(p_ibis["trim"]).strip() == "" and str(p_fit["trim"]).strip() != ""
    assert (p_ibis["rx"], p_fit["rx"]) == (1, 0)
    assert p_ibis["corner"].startswith(corner)
    # the Corner-format parameters follow the corner and cannot be set by the user
    formats = {k: v.pformat for k, v in cfg.model_specific_dict.items()}
    assert formats["ctle_ir"] == "Corner" and formats["phase"] == "Range"
    ts_p, ui, pulse = ami_run.read_pulse(FITS / f"channel_{corner}.txt")
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p)
    outs, zeros = [], []
    wave = ami_run.pad_wave(pulse, ts_p, ui, np.array(prbs.prbs7(64)), ts_p)
    for c, p in ((cfg, p_ibis), (fit, p_fit)):
        m = AMIModel(str(ibis_copy / generate.LIB_NAME))
        m.initialize(c.get_init(ui, ts_p, h, ami_params=p))
        msg = m.msg.decode(errors="replace")
        assert msg and "fail" not in msg.lower(), msg
        assert "dc_gain" in m.ami_params_out
        outs.append(np.array(m.initOut))
        pout = ami_run.get_wave(str(ibis_copy / generate.LIB_NAME), m, wave, 1024, True)[3]
        z = re.search(r'\(zero "([^"]*)"\)', pout)           # the receiver's (rx 1) only
        zeros.append(z.group(1) if z else None)
        del m
    assert np.array_equal(outs[0], outs[1])
    assert zeros == [" ".join(str(p_fit["trim"]).split()), None], zeros
    assert np.max(np.abs(outs[0])) > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_a_board_team_that_sets_nothing_gets_the_trained_receiver(ibis_copy, corner):
    """The shipped .ami at sim_corner, nothing set: GetWave on 90,000 bits of PRBS7 through the
    corner's bench channel trains as the logic does (model/ami/README.md, "Training"), switches
    to the second mode and decides every counted bit right; the .ami's Ignore_Bits covers the
    training (kTrainWords words of 16 bits). Prints the taps (pytest -s)."""
    import fit as model_fit
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    cfg = AMIParamConfigurator(AMI.read_text())
    cfg.sim_corner = SIM_CORNER[corner]
    ignore = int(re.search(r"\(Ignore_Bits \(Usage Info\) \(Type Integer\) \(Value (\d+)\)",
                           AMI.read_text()).group(1))
    assert ignore >= 16 * (model_fit.train_words() + 1)
    ts_p, ui, pulse = ami_run.read_pulse(FITS / f"channel_{corner}.txt")
    h = ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p)
    so = str(ibis_copy / generate.LIB_NAME)
    m = AMIModel(so)
    m.initialize(cfg.get_init(ui, ts_p, h, ami_params=cfg.input_ami_params))
    assert "training on GetWave's codes as the logic does" in m.msg.decode(errors="replace")
    wave = ami_run.pad_wave(pulse, ts_p, ui, np.array(prbs.prbs7(90000)), ts_p)
    pout = ami_run.get_wave(so, m, wave, 1024, True)[3]
    del m
    c = {k: v for k, v in re.findall(r"\((\w+) (-?[\d.]+)\)", pout)}
    assert c["mode"] == "2" and c["refused"] == "0" and c["state"] == "6", pout
    assert int(c["errors"]) == 0 and int(c["locked"]) == 1 and int(c["bits"]) > 89000, pout
    print(f"{corner}: the shipped .ami trained GetWave to the second mode: level {c['level']}, "
          f"h1 {c['h1']}, h2 {c['h2']} codes; {c['errors']} errors in {c['bits']} bits")


# ---------------------------------------------------------------------------------------------
# check-ami against the golden files
# ---------------------------------------------------------------------------------------------
def _check_ami(folder, tol, tol_ir):
    assert CHECK_AMI.is_file(), f"no check-ami beside {sys.executable}"
    d = folder / generate.TEST_DIR
    r = subprocess.run([str(CHECK_AMI), generate.CHECK_IBS, "--tol-wave", f"{tol:g}",
                        "--tol-ir", f"{tol_ir:g}"], capture_output=True, text=True, timeout=600,
                       cwd=d)
    errs = [float(x) for x in re.findall(r"Wave max\|err\|=([0-9.eE+-]+)", r.stdout)]
    ir = [float(x) for x in re.findall(r"IR max\|err\|=([0-9.eE+-]+)  RMS", r.stdout)]
    return r, errs, ir


def _ui():
    return ami_run.read_pulse(FITS / "channel_tt.txt")[1]


def test_shipped_file_is_ibis_7_1_and_the_check_file_is_the_same_model():
    """One IBIS version (7.1) in the .ibs, its notes, the .ami and ibis/README.md; the check
    file is the shipped file's lines but its first ones, its name, its Executable's paths and
    its configurations."""
    text, chk = IBS.read_text(), CHECK.read_text()
    assert re.search(r"(?m)^\[IBIS Ver\]\s+7\.1$", text) and re.search(
        r"(?m)^\[IBIS Ver\]\s+7\.1$", chk)
    assert '(AMI_Version (Usage Info) (Type String) (Value "7.1")' in AMI.read_text()
    for t in (text, chk, (IBIS_DIR / "README.md").read_text()):
        assert not re.search(r"IBIS (Ver\S*\s+)?8\.0\b(?!, Section 10\.11)", t), \
            "another IBIS version than 7.1"
    assert "[AMI Test Configuration]" not in "\n".join(
        ln for ln in text.splitlines() if not ln.startswith("|"))
    a, b = text.splitlines(), chk.splitlines()
    skip_a, skip_b = a.index("|"), b.index("|")          # the header comment
    body_a, body_b = a[skip_a:], b[skip_b:]
    body_b = [ln for ln in body_b if ln != "[File Name]      rafter_check.ibs"]
    body_a = [ln for ln in body_a if ln != "[File Name]      rafter.ibs"]
    ex_a = body_a.index("[Algorithmic Model]")
    ex_b = body_b.index("[Algorithmic Model]")
    assert body_a[:ex_a] == body_b[:ex_b]
    assert body_a[ex_a + 1] == f"Executable Linux_gcc12_64 {generate.LIB_NAME} rafter.ami"
    assert body_b[ex_b + 1] == f"Executable Linux_gcc12_64 ../{generate.LIB_NAME} ../rafter.ami"
    assert body_a[ex_a + 2:] == ["[End Algorithmic Model]", "|", "[End]"]
    assert body_b[-3:] == ["[End Algorithmic Model]", "|", "[End]"]
    from pyibisami.ibis.parser import parse_ibis_file
    status, d = parse_ibis_file(chk)
    assert status == "Success!", status
    m = d["models"]["rafter_rx"]
    assert sorted(m.test_configs) == sorted(CONFIGS) and d["warnings"] == []
    for name, cfg in m.test_configs.items():
        assert set(cfg) == {"type", "executable_index", "ami_input_parameters_file",
                            "input_ir_file", "golden_ir_file", "input_waveform_file",
                            "golden_waveform_file"}, name
        for k, v in cfg.items():
            if k.endswith("_file"):
                assert (CHECK.parent / v).is_file() and v.startswith(name + "_"), (name, v)


@pytest.mark.parametrize("corner", CORNERS)
def test_receiver_thresholds_are_the_fitted_comparators(corner):
    """vdiff, Vinl and Vinh from the fitted model's own parameters: the data comparators (thr 0)
    after trim at the code nearest zero, their noise, the pads' DC gain to them (each factor
    as model/ami reads it); IBIS's 0.8/2.0 V defaults would lie above the supply."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    p = AMIParamConfigurator((FITS / f"rafter_rx_{corner}.ami").read_text()).input_ami_params
    nums = lambda k: np.array([float(x) for x in str(p[k]).split()])
    thr, sp = nums("thr"), nums("trim_sp").reshape(14, -1)
    # the data comparators' thresholds: 0 before fit_live, within a few mV of it since
    assert abs(thr[3]) <= generate.DATA_THR_MAX and abs(thr[10]) <= generate.DATA_THR_MAX
    ctle, bx, by, bir = nums("ctle_ir"), nums("buf_x"), nums("buf_y"), nums("buf_ir")
    g = ctle.sum() * (np.interp(1e-4, bx, by) - np.interp(-1e-4, bx, by)) / 2e-4 * bir.sum() \
        * float(p["th_gain"])
    offs = [thr[i] + min(np.interp(np.arange(32), nums("trim_codes"), sp[i]), key=abs)
            for i in (3, 10)]
    sigma = math.hypot(float(p["noise_comp"]), float(p["noise_hold"]))
    vd = (max(map(abs, offs)) + generate.BER_Q * sigma) / g
    rt = generate.receiver_thresholds()[corner]
    assert rt["vdiff"] == pytest.approx(vd, rel=1e-3)
    assert 0.3 < g < 0.5 and 0.05 < vd < 0.2
    ibs = ibis_bench.read_ibs(str(IBS))
    (row,) = ibs["diff_pins"]
    vdiff = ibis_bench.number(row[2])
    assert row[:2] == ["padp", "padn"] and vd <= vdiff
    assert vdiff == pytest.approx(math.ceil(1e3 * max(
        generate.receiver_thresholds()[c]["vdiff"] for c in CORNERS)) * 1e-3, abs=1e-12)
    mp = ibs["models"]["rafter_rx"]["params"]
    pm = ibis_bench.pin_model(ibs, corner)
    assert mp["Vinl"] <= pm["vop"] - vdiff / 2 + 2e-3 and mp["Vinh"] >= pm["vop"] + vdiff / 2 - 2e-3
    assert 0 < mp["Vinl"] < mp["Vinh"] < ibs["models"]["rafter_rx"]["Voltage Range"][1]
    assert f"{rt['vdiff'] * 1e3:.1f} mV" in IBS.read_text()


def test_c_comp_corner_pairs_c_comp_by_corner():
    ibs = ibis_bench.read_ibs(str(IBS))
    mp = ibs["models"]["rafter_rx"]["params"]
    cc, ccc = mp["C_comp"], mp["C_comp_corner"]
    assert ccc == [cc[0], cc[2], cc[1]]            # typ tt, min ss (largest), max ff (smallest)
    for c in CORNERS:
        assert ibis_bench.pin_model(ibs, c)["c_comp"] == ccc[ibis_bench.IV_COLUMN[c]]
    bad = IBS.read_text().replace(
        f"C_comp           {ccc[0] * 1e15:.2f}fF    {ccc[1] * 1e15:.2f}fF",
        f"C_comp           {ccc[0] * 1e15:.2f}fF    {ccc[2] * 1e15:.2f}fF")
    with pytest.raises(ibis_bench.IbisBenchError, match="C Comp Corner"):
        ibis_bench.pin_model(ibis_bench.parse_ibs(bad, "bad", files={ISS.name: ISS.read_text()}),
                             "ss")


def test_clamp_tables_cover_the_same_pin_range_at_every_corner():
    ibs = ibis_bench.read_ibs(str(IBS))
    m = ibs["models"]["rafter_rx"]
    gnd, pwr = m["iv"]["GND Clamp"], m["iv"]["POWER Clamp"]
    vmax = max(m["Voltage Range"])
    for col, vdd in enumerate(m["Voltage Range"]):
        vp = vdd - pwr[:, 0]
        for lo, hi in ((gnd[0, 0], gnd[-1, 0]), (vp.min(), vp.max())):
            assert lo <= -vmax + 1e-9 and hi >= 2 * vmax - 1e-9, (col, lo, hi)
        assert not np.isnan(gnd[:, 1 + col]).any() and not np.isnan(pwr[:, 1 + col]).any()


def test_check_ami_passes_at_the_stated_tolerance(ibis_copy):
    tol, tol_ir = generate.TOL_WAVE_V, generate.tol_ir(_ui())
    line = f"check-ami {generate.CHECK_IBS} --tol-wave {tol:g} --tol-ir {tol_ir:.3g}"
    assert line in IBS.read_text() and line in CHECK.read_text()
    r, errs, ir = _check_ami(ibis_copy, tol, tol_ir)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count(": PASS") == len(CONFIGS), r.stdout
    assert len(errs) == len(CONFIGS) and all(0.001 < e <= tol for e in errs), errs
    assert len(ir) == len(CONFIGS) and all(0 < e <= tol_ir for e in ir), ir
    for c, e in zip(CONFIGS, errs):          # the notes carry what was measured
        m = re.search(rf"(?m)^\|   {c}: GetWave ([0-9.]+) mV", IBS.read_text())
        assert m and abs(float(m.group(1)) - 1e3 * e) < 0.011, (c, e)


def test_check_ami_fails_below_the_models_error(ibis_copy):
    r, errs, _ = _check_ami(ibis_copy, 0.005, generate.tol_ir(_ui()))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL" in r.stdout and len(errs) == len(CONFIGS)
    r, _, ir = _check_ami(ibis_copy, generate.TOL_WAVE_V, 1e5)
    assert r.returncode == 1 and len(ir) == len(CONFIGS) and max(ir) > 1e5, r.stdout


@pytest.fixture(scope="module")
def outputs(ibis_copy):
    """Each configuration's model outputs, run as check-ami runs them (generate.model_outputs)."""
    from pyibisami.ibis.parser import parse_ibis_file
    folder = ibis_copy / generate.TEST_DIR
    status, d = parse_ibis_file((folder / generate.CHECK_IBS).read_text())
    assert status == "Success!", status
    model = d["models"]["rafter_rx"]
    return {n: generate.model_outputs(folder, model, n) for n in CONFIGS}


@pytest.mark.parametrize("name", CONFIGS)
def test_comparison_holds_the_model(outputs, name):
    """The project's comparison passes (UI/16: a listed miss until the model's resampling at
    UI/16 keeps its timing) and its figures are the notes'."""
    r = generate.compare_outputs(*outputs[name])
    m = re.search(rf"(?m)^\|   {name}: GetWave [0-9.]+ mV, a ([0-9.]+), d ([-+0-9.]+) ps; "
                  r"Init a ([0-9.]+), d ([-+0-9.]+) ps\n\|       check-ami (pass|FAIL); "
                  r"comparison (pass|FAIL)$", IBS.read_text())
    assert m, name
    got = [float(x) for x in m.groups()[:4]]
    now = [r["wave"][0], 1e12 * r["wave"][1], r["init"][0], 1e12 * r["init"][1]]
    assert np.allclose(got, now, atol=0.011, rtol=0), (name, got, now)
    assert m.group(6) == ("pass" if r["passed"] else "FAIL")
    assert abs(r["wave"][0] - 1) <= generate.GAIN_TOL, (name, r["wave"])
    assert abs(r["init"][0] - 1) <= generate.GAIN_TOL, (name, r["init"])
    assert abs(r["wave"][1]) <= generate.DELAY_TOL, (name, r["wave"])
    assert abs(r["init"][1]) <= generate.DELAY_TOL, (name, r["init"])
    assert r["passed"]


@pytest.mark.parametrize("name", CONFIGS)
def test_comparison_fails_a_5pct_gain_or_a_2ps_delay(outputs, name):
    """The model's output (GetWave's, then AMI_Init's) x1.05, x0.95, 2 ps late and 2 ps early:
    the comparison fails the perturbed part each time (UI/16: a listed miss while the model's
    own output there is 2 ps early, so that 2 ps late lands within the limits), whereas
    check-ami at its tolerances passes at least one of GetWave's (why the comparison exists)."""
    si, ui, init, init_g, wave, wave_g = outputs[name]
    t_w, t_i = np.arange(len(wave)) * si, np.arange(len(init)) * si
    gross = []
    for which in ("wave", "init"):
        for kind, x in (("gain", 1.05), ("gain", 0.95), ("delay", 2e-12), ("delay", -2e-12)):
            w, h = wave, init
            if which == "wave":
                w = wave * x if kind == "gain" else generate._shift(t_w, wave, x)
            else:
                h = init * x if kind == "gain" else generate._shift(t_i, init, x)
            r = generate.compare_outputs(si, ui, h, init_g, w, wave_g)
            assert not r[f"{which}_ok"], (name, which, kind, x, r["wave"], r["init"])
            if which == "wave":
                gross.append(r["wave_max"] <= generate.TOL_WAVE_V)
    assert any(gross), name
# ---------------------------------------------------------------------------------------------
# the committed files hold against a fresh generation, by what each file models
# ---------------------------------------------------------------------------------------------
NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")
EPS = np.finfo(float).eps
# ngspice's own accuracy, its defaults, which the generator's decks keep
# (test_fresh_decks_keep_ngspice_default_tolerances): RELTOL, the relative tolerance to which it
# solves each node voltage and branch current and holds each transient step's error; VNTOL and
# ABSTOL, its absolute floors (V, A).
RELTOL, VNTOL, ABSTOL = 1e-3, 1e-6, 1e-12


def last_digit(tok):
    """One unit in the last printed digit of a number as written ('1.5e-09' -> 1e-10)."""
    mant, _, exp = tok.lower().partition("e")
    dec = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** ((int(exp) if exp else 0) - dec)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The generator run now from its inputs into a temporary folder (its ngspice decks at the
    three corners, two side by side, the fit, the model's build and check-ami: about 45 to 75 s);
    its written files and its run's ngspice data (RUNDIR/sims.json)."""
    d = tmp_path_factory.mktemp("fresh")
    out, run = d / "out", d / "run"
    r = subprocess.run([sys.executable, str(IBIS_DIR / "generate.py"), "--out", str(out),
                        "--run", str(run), "--jobs", "2"], capture_output=True, text=True,
                       timeout=1800, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    sims = json.loads((run / generate.SIMS_NAME).read_text())
    return {"out": out, "run": run, "sims": sims}


def _pair(fresh, rel):
    return (IBIS_DIR / rel).read_text(), (fresh["out"] / rel).read_text()


def _columns(text):
    """(comment lines, numbers) of a one-column file of the test configurations."""
    lines = text.splitlines()
    head = [ln for ln in lines if ln.startswith("#")]
    toks = [ln.strip() for ln in lines if ln.strip() and not ln.startswith("#")]
    return head, toks


def test_fresh_generation_writes_the_committed_files(fresh):
    written = sorted(p.relative_to(fresh["out"]) for p in fresh["out"].rglob("*") if p.is_file())
    assert written == sorted(committed_files())


def test_fresh_decks_keep_ngspice_default_tolerances(fresh):
    """The tolerances below are ngspice's defaults: no deck of the run, no file that a deck
    includes and no .spiceinit sets reltol, vntol, abstol or trtol."""
    files = {p for p in fresh["run"].rglob("*") if p.is_file() and
             (p.suffix in (".sp", ".spice") or p.name == ".spiceinit")}
    decks = [p for p in files if p.suffix == ".sp"]
    assert len(decks) >= 4 * len(CORNERS)
    for deck in decks:
        for inc in re.findall(r"(?im)^\.include\s+(\S+)", deck.read_text()):
            files.add((deck.parent / inc.strip("'\"")).resolve())
    for p in sorted(files):
        assert not re.search(r"(?i)\b(reltol|vntol|abstol|trtol)\b", p.read_text()), p


def test_copied_files_equal_a_fresh_generation(fresh):
    """rafter.ami and each configuration's parameter file are the committed fits' values as text
    (generate.merged_parameters(): no arithmetic on them) and UI, UI/32 as read from the pulse
    files: nothing a host's kernels touch, so they are equal."""
    for rel in [Path(generate.AMI_NAME)] + [Path(generate.TEST_DIR) / f"{n}_params.txt"
                                            for n in CONFIGS]:
        committed, new = _pair(fresh, rel)
        assert committed == new, f"{rel} is stale (rerun ibis/generate.py)"


def test_stimulus_files_hold_within_float_rounding(fresh):
    """Each configuration's impulse response and input wave are arithmetic on the committed pulse
    (ami_run.impulse_from_pulse, ami_run.pad_wave): each sample a sum of at most K terms of the
    pulse, K its length in UI (nonzero ones a UI apart), so a host's summation order moves it by
    at most K eps times the sum of |terms| <= K^2 eps max|pulse| (x2 for the difference of two
    sums, / UI/32 for the impulse), and its printing then by one unit of its last digit."""
    for cfg, c, n in generate.config_names():
        ts_p, ui, pulse = ami_run.read_pulse(FITS / f"channel_{c}.txt")
        k = math.ceil(len(pulse) / ami_run.samples_per_ui(ui, ts_p))
        for name, scale in (("ir", n / ui), ("wave_in", 1.0)):
            rel = Path(generate.TEST_DIR) / f"{cfg}_{name}.txt"
            (hc, tc), (hf, tf) = (_columns(t) for t in _pair(fresh, rel))
            assert hc == hf and len(tc) == len(tf), rel
            a, b = np.array([float(x) for x in tc]), np.array([float(x) for x in tf])
            tol = (np.array([last_digit(x) for x in tc])
                   + 2 * k * k * EPS * np.max(np.abs(pulse)) * scale)
            bad = np.abs(a - b) > tol
            assert not bad.any(), (rel, int(bad.sum()), float(np.max(np.abs(a - b))))


def _golden_mv(fresh, c):
    _, toks = _columns((fresh["out"] / generate.TEST_DIR / f"{c}_ui32_wave_golden.txt")
                       .read_text())
    return 1e3 * max(abs(float(x)) for x in toks)


def test_golden_files_hold_within_ngspice_tolerance(fresh):
    """The golden waveforms are ngspice transients of the transistor front end: each time step's
    error is held to RELTOL of the waveform (and VNTOL), so a host whose libm moves the last bits
    of the device equations, and with them the time steps, moves a sample by up to RELTOL of the
    waveform's swing (0.14 mV of 136 mV: 1/140 of check-ami's 20 mV), plus one unit of the last
    printed digit. (glibc's libm without FMA moved 326 to 409 of the 4480 samples a corner by
    one unit of the 7th digit, 1e-7 V; no time step moved.)"""
    for c in CONFIGS:
        rel = Path(generate.TEST_DIR) / f"{c}_wave_golden.txt"
        (hc, tc), (hf, tf) = (_columns(t) for t in _pair(fresh, rel))
        assert hc == hf and len(tc) == len(tf), rel
        a, b = np.array([float(x) for x in tc]), np.array([float(x) for x in tf])
        tol = RELTOL * np.max(np.abs(a)) + VNTOL + np.array([last_digit(x) for x in tc])
        bad = np.abs(a - b) > tol
        assert not bad.any(), (rel, int(bad.sum()), float(np.max(np.abs(a - b))))


def test_golden_impulses_hold_within_ngspice_tolerance(fresh):
    """The Init goldens are ngspice's small-signal pulse response (pulse_out: the transient's
    buffer output for the channel's pulse x PULSE_SCALE, / PULSE_SCALE) written as the impulse
    whose 1-UI pulse it is: their 1-UI pulse responses (generate.pulse_of_impulse, which gives
    pulse_out back) hold within RELTOL of the pulse's swing and VNTOL / PULSE_SCALE, plus the
    printing of the n samples that a UI of the pulse sums (n si x one unit of their last
    digit)."""
    for cfg, c, n in generate.config_names():
        ui = ami_run.read_pulse(FITS / f"channel_{c}.txt")[1]
        si = ui / n
        rel = Path(generate.TEST_DIR) / f"{cfg}_ir_golden.txt"
        (hc, tc), (hf, tf) = (_columns(t) for t in _pair(fresh, rel))
        assert hc == hf and len(tc) == len(tf), rel
        a, b = (generate.pulse_of_impulse([float(x) for x in t], si, n) for t in (tc, tf))
        tol = (RELTOL * np.max(np.abs(a)) + VNTOL / generate.PULSE_SCALE
               + n * si * max(last_digit(x) for x in tc))
        assert np.max(np.abs(a - b)) <= tol, (rel, float(np.max(np.abs(a - b))), tol)
        assert np.max(np.abs(a)) > 0.02, rel          # a pulse response, not zero


# Lines of the .ibs notes that describe the fitted network (its values, its passivity, where its
# conductance is negative) and its Param lines: another host's fit may stop elsewhere in the
# same tolerance, so these are held by the network's impedance against the fresh fit's
# (test_ibis_input_impedance_holds_against_a_fresh_fit) and by the committed file's own
# statements of them (test_ccomp_model_is_inside_the_envelope_and_stated, test_whole_input_is_
# passive_from_dc_to_100_ghz, test_notes_give_the_subcircuits_negative_bands), not by digits.
FITTED_LINE = re.compile(r"^(Param |\|   \w\w: Cpad |\|       L[123] |\|   \w\w: input |"
                         r"\|       subcircuit's Re\(Y\) < 0:)")
NEG_BANDS = "|       subcircuit's Re(Y) < 0:"


def test_ibis_file_words_equal_a_fresh_generation(fresh):
    """The .ibs and the IBIS-ISS file say the same words around their numbers, line by line (the
    bands where the fitted subcircuit's conductance is negative aside: the network's own)."""
    for rel in (IBS.name, ISS.name, f"{generate.TEST_DIR}/{generate.CHECK_IBS}"):
        committed, new = (t.splitlines() for t in _pair(fresh, rel))
        assert len(committed) == len(new), rel
        for n, (a, b) in enumerate(zip(committed, new), 1):
            if a.startswith(NEG_BANDS):
                a, b = a[:len(NEG_BANDS)], b[:len(NEG_BANDS)]
            assert NUMBER.sub("#", a) == NUMBER.sub("#", b), (rel, n, a, b)


def _ibs_tolerances(lines, golden_mv):
    """For each line of a committed .ibs: None (the fitted network's: not compared by number) or
    a function (k, token, value) -> the tolerance of its k-th number, or None for a number not
    compared (test_ibis_numbers_hold_against_a_fresh_generation says which and why)."""
    rules, section, scale = [], None, {}
    for ln in lines:                            # each clamp table's columns: their largest |I|
        if ln.startswith("["):
            section = ln.split("]")[0][1:]
        if section in ("GND Clamp", "POWER Clamp") and not ln.startswith(("[", "|")):
            cols = [abs(float(x)) for x in NUMBER.findall(ln)[1:]]
            scale[section] = np.maximum(scale.get(section, np.zeros(3)), cols)

    def ngspice(k, tok, x):                     # a figure that ngspice computes
        return RELTOL * abs(x) + last_digit(tok)

    def error_pct(k, tok, x):                   # a model's error against ngspice's Zdd, %
        return RELTOL * (100 + abs(x)) + last_digit(tok)

    def exact(k, tok, x):
        return 0.0

    section = None
    for ln in lines:
        if ln.startswith("["):
            section = ln.split("]")[0][1:]
        if FITTED_LINE.match(ln):
            rules.append(None)
        elif section in ("GND Clamp", "POWER Clamp") and not ln.startswith(("[", "|")):
            s = scale[section]
            rules.append(lambda k, tok, x, s=s: 0.0 if k == 0 else
                         RELTOL * s[k - 1] + ABSTOL + last_digit(tok))
        elif re.match(r"^C_comp\s", ln):
            rules.append(ngspice)
        elif re.match(r"^\|   \w\w: [0-9.]+ V \(ngspice op ", ln):
            rules.append(ngspice)
        elif re.match(r"^\|   \w\w: C\(100 MHz\) ", ln):     # its first number is the 100
            rules.append(lambda k, tok, x: 0.0 if k == 0 else ngspice(k, tok, x))
        elif re.match(r"^\|   \w\w: \[C Comp Model\] ", ln):
            # the fitted network's worst in band: a fresh fit's is within the fit's own slack
            # (stage 2 may give up CCM_SLACK of stage 1's); above it, stage 2's own minimum,
            # which has no tolerance of its own: held against the transistors instead
            # (test_committed_figures_hold_against_fresh_transistors)
            rules.append(lambda k, tok, x: (100 * generate.CCM_SLACK + error_pct(k, tok, x))
                         if k == 0 else None)
        elif re.match(r"^\|       (C_comp alone|passive bound) ", ln):
            rules.append(error_pct)
        elif re.match(r"^\|   \w\w_ui\d+: GetWave ", ln):
            g = golden_mv[ln.split(":")[0].strip("| ").split("_")[0]]
            # check-ami's error moves with the golden samples (RELTOL of the swing); a fitted
            # gain a by up to twice RELTOL (a change of RELTOL x the swing against the golden's
            # rms, about half its swing); a fitted delay d (ps) by up to RELTOL x UI (the same
            # change against the golden's rms slope, about the swing over UI / pi)
            ui_ps = 1e12 * _ui()
            rules.append(lambda k, tok, x, g=g: (
                0.0, RELTOL * g, 2 * RELTOL, RELTOL * ui_ps, 2 * RELTOL, RELTOL * ui_ps)[k]
                + (last_digit(tok) if k else 0.0))
        elif re.match(r"^\|   \w\w: ngspice eye ", ln):
            g = golden_mv[ln.split(":")[0].strip("| ")]
            # the eye of the golden wave: the difference of two samples
            rules.append(lambda k, tok, x, g=g: 2 * RELTOL * g + last_digit(tok) if k == 0
                         else 0.0)
        elif re.match(r"^Vin[lh] = ", ln):
            # ngspice's operating point -+ half of vdiff, rounded outwards to a mV
            rules.append(lambda k, tok, x: RELTOL * abs(x) + 1e-3 + last_digit(tok))
        else:
            rules.append(exact)                 # the words' numbers: constants, the netlist
    return rules


def test_ibis_numbers_hold_against_a_fresh_generation(fresh):
    """The .ibs's numbers that ngspice gives (the clamp tables, C_comp, the operating point and
    clamp slope, C(100 MHz), the C_comp-alone and passive-bound errors, check-ami's errors and
    the golden eye) are a fresh generation's within ngspice's RELTOL of their scale (a table's
    column, a figure itself; an error e of a model against ngspice's Zdd moves by up to
    (1 + e) RELTOL) plus one unit of their last digit; the fitted network's worst error in band
    is within the fit's own slack, generate.CCM_SLACK; every other number is equal."""
    golden_mv = {c: _golden_mv(fresh, c) for c in CORNERS}
    committed, new = (t.splitlines() for t in _pair(fresh, IBS.name))
    assert len(committed) == len(new)
    rules = _ibs_tolerances(committed, golden_mv)
    for n, (a, b, rule) in enumerate(zip(committed, new, rules), 1):
        if rule is None:
            continue
        ta, tb = NUMBER.findall(a), NUMBER.findall(b)
        assert len(ta) == len(tb), (n, a, b)
        for k, (x, y) in enumerate(zip(ta, tb)):
            tol = rule(k, x, float(x))
            if tol is None:
                continue
            assert abs(float(x) - float(y)) <= tol * (1 + 1e-9), (n, a, b, k, tol)


def _fresh_zdd(fresh, c):
    s = fresh["sims"][c]
    return np.array(s["f"]), np.array(s["zdd_re"]) + 1j * np.array(s["zdd_im"])


@pytest.mark.parametrize("corner", CORNERS)
def test_ibis_input_impedance_holds_against_a_fresh_fit(fresh, corner):
    """The committed file's input impedance (clamp slope and [C Comp Model] network at the
    corner) against the fresh file's from 10 MHz to 6 GHz (the row's band), within the fit's own
    tolerance: the worst error that either fit has against the fresh ngspice AC of the
    transistor input (each network is only claimed that close to the transistors); and the two
    worst errors within the fit's slack, CCM_SLACK."""
    f, zt = _fresh_zdd(fresh, corner)
    pm_c = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), corner)
    pm_f = ibis_bench.pin_model(ibis_bench.read_ibs(str(fresh["out"] / IBS.name)), corner)
    zc, zf = ibis_bench.zdd_ibis(f, pm_c), ibis_bench.zdd_ibis(f, pm_f)
    e_c = float(np.max(np.abs(zc - zt) / np.abs(zt)))
    e_f = float(np.max(np.abs(zf - zt) / np.abs(zt)))
    d = float(np.max(np.abs(zc - zf) / np.abs(zf)))
    assert e_c <= generate.ZIN_LIMIT_PCT / 100 and e_f <= generate.ZIN_LIMIT_PCT / 100
    assert d <= max(e_c, e_f), (corner, d, e_c, e_f)
    assert abs(e_c - e_f) <= generate.CCM_SLACK + 1e-9, (corner, e_c, e_f)


REFIT = """
import json, sys
sys.path.insert(0, sys.argv[1])
import generate
s = json.load(open(sys.argv[2]))
z = generate.zin_of_text(generate.ibs_text(s), None, s)
out = {}
for c in generate.CORNERS:
    r = generate.fit_ccomp(s[c], z[c]["g"], z[c]["rc_up"] / 100,
                           round(s[c]["c_lf"] * 1e15, 2) * 1e-15)
    out[c] = {"stage2": r["stage2"], "starts": r["starts"], "rc_up": z[c]["rc_up"]}
print(json.dumps(out))
"""


@pytest.fixture(scope="module")
def refit(fresh, tmp_path_factory):
    """The fit (generate.fit_ccomp) on the fresh ngspice data with every datum moved by a
    relative 1e-9 (seeded: what another host's kernels may do to its last digits), in a
    process of its own on one core (the generator's thread settings); (data, fits)."""
    rng = np.random.default_rng(20)
    s = json.loads(json.dumps(fresh["sims"]))
    for c in CORNERS:
        for k in ("zdd_re", "zdd_im", "zabove_re", "zabove_im", "i_gnd", "i_pwr"):
            a = np.array(s[c][k], float)
            s[c][k] = (a * (1 + 1e-9 * rng.standard_normal(a.shape))).tolist()
        s[c]["c_lf"] *= 1 + 1e-9 * rng.standard_normal()
    path = tmp_path_factory.mktemp("refit") / generate.SIMS_NAME
    path.write_text(json.dumps(s))
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", MKL_NUM_THREADS="1")
    r = subprocess.run([sys.executable, "-c", REFIT, str(IBIS_DIR), str(path)], env=env,
                       capture_output=True, text=True, timeout=600, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    return s, json.loads(r.stdout)


@pytest.mark.parametrize("corner", CORNERS)
def test_fit_holds_on_the_fresh_data_moved_in_its_last_digits(refit, corner):
    """The refit network meets the row's limit in band, lands within the fit's slack of the
    committed network's worst error against the same data, and is no further from the
    transistors above the band than C_comp alone."""
    s, fits = refit
    e_in, e_up = fits[corner]["stage2"]
    assert e_in <= generate.ZIN_LIMIT_PCT / 100, (corner, e_in, fits[corner]["starts"])
    assert e_up <= fits[corner]["rc_up"] / 100 + 1e-6, (corner, e_up)
    f, zt = _fresh_zdd({"sims": s}, corner)
    pm_c = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), corner)
    e_c = float(np.max(np.abs(ibis_bench.zdd_ibis(f, pm_c) - zt) / np.abs(zt)))
    assert abs(e_in - e_c) <= generate.CCM_SLACK + 1e-9, (corner, e_in, e_c,
                                                           fits[corner]["starts"])


def test_generator_refuses_a_network_outside_the_limit(fresh, tmp_path, monkeypatch):
    """A fit whose network misses the row's 10 % in band at a corner (tt's network that a
    single start of the earlier search found, 16.93 %, put in place of the fit): the generator
    stops with an error naming the corner and its figure (exit 1 from the command line) and
    writes no file."""
    bad = {"cpad": 1.315266e-13, "l1": 1.230989e-08, "r1": 1.130335e+02, "c1": 1.271389e-13,
           "l2": 9.130930e-09, "r2": 8.168934e+01, "c2": 2.409880e-14, "k12": 1.066446e-03,
           "l3": 5.000000e-09, "r3": 1.973632e+02, "c3": 9.332993e-14}
    pm = ibis_bench.read_ibs(str(IBS))
    committed = {c: {k: float(v) for k, v in ibis_bench.pin_model(pm, c)["ccm"]["params"]
                     .items()} for c in CORNERS}

    def fit(s, g, cap_above, c_comp):
        return {"params": bad if s["name"] == "tt" else committed[s["name"]],
                "stage1": (0.0, 0.0), "stage2": (0.0, 0.0), "starts": [], "cpu": 0.0}

    run, out = tmp_path / "run", tmp_path / "out"
    run.mkdir()
    (run / generate.SIMS_NAME).write_text(json.dumps(fresh["sims"]))
    monkeypatch.setattr(generate, "fit_ccomp", fit)
    monkeypatch.setattr(generate.ami_run, "build", lambda d: None)
    with pytest.raises(generate.GenerateError, match=r"NOT WITHIN .* at tt \(worst 1[0-9]\.\d\d %"):
        generate.main(["--reuse", "--run", str(run), "--out", str(out)])
    assert not (out / IBS.name).exists() and not (out / ISS.name).exists()
    src = (IBIS_DIR / "generate.py").read_text()
    assert re.search(r"except \(GenerateError, [^)]*\) as e:\n.*\n\s+sys\.exit\(1\)", src)


def _notes_figures(text, c):
    """The .ibs notes' figures of corner c: vop, op, g (mS), c100 (fF), ccm_in, ccm_up, rc_in,
    rc_up, lb_in, lb_up (%)."""
    m = re.search(rf"(?m)^\|   {c}: ([0-9.]+) V \(ngspice op ([0-9.]+) V\); clamp slope G "
                  r"([0-9.]+) mS there$", text)
    n = re.search(rf"(?m)^\|   {c}: C\(100 MHz\) ([0-9.]+) fF;", text)
    e = re.search(rf"(?m)^\|   {c}: \[C Comp Model\] ([0-9.]+) %, ([0-9.]+) %\n"
                  r"\|       C_comp alone ([0-9.]+) %, ([0-9.]+) %\n"
                  r"\|       passive bound ([0-9.]+) %, ([0-9.]+) %$", text)
    assert m and n and e, c
    keys = ("vop", "op", "g", "c100", "ccm_in", "ccm_up", "rc_in", "rc_up", "lb_in", "lb_up")
    toks = m.groups() + n.groups() + e.groups()
    return {k: (float(t), t) for k, t in zip(keys, toks)}


def test_committed_figures_hold_against_fresh_transistors(fresh):
    """What the committed notes say of the committed file against the transistors (its errors
    with [C Comp Model] and with C_comp alone, the passive bound, its operating point and clamp
    slope, C(100 MHz)) is what the generator's computation (generate.zin_of_text, the bench's)
    finds for the committed file against the fresh ngspice data, within ngspice's RELTOL (an
    error e: (1 + e) RELTOL) plus one unit of the last printed digit."""
    text, iss = IBS.read_text(), ISS.read_text()
    zin = generate.zin_of_text(text, iss, fresh["sims"])
    for c in CORNERS:
        s, z, got = fresh["sims"][c], zin[c], _notes_figures(text, c)
        now = {"vop": z["vop"], "op": s["vcm"], "g": 1e3 * z["g"], "c100": 1e15 * s["c_lf"],
               **{k: z[k] for k in ("ccm_in", "ccm_up", "rc_in", "rc_up", "lb_in", "lb_up")}}
        for k, x in now.items():
            v, tok = got[k]
            scale = (100 + abs(v)) if k.endswith(("_in", "_up")) else abs(v)
            assert abs(v - x) <= RELTOL * scale + last_digit(tok), (c, k, v, x)
        assert z["ccm_up"] <= z["rc_up"] + 0.005          # the fit's bound above the band


def _iss_defaults(text):
    return dict(re.findall(r"(\w+)=(\S+)", "".join(ln[1:] for ln in text.splitlines()
                                                  if ln.startswith("+"))))


def test_iss_defaults_are_the_ibs_tt_column(fresh):
    """The IBIS-ISS file's defaults are the .ibs's typ (tt) Param column as written, in the
    committed files and in a fresh generation."""
    for folder in (IBIS_DIR, fresh["out"]):
        ibs, iss = (folder / IBS.name).read_text(), (folder / ISS.name).read_text()
        col = dict(re.findall(r"(?m)^Param\s+(\w+)\s+Corner\s+(\S+)", ibs))
        assert _iss_defaults(iss) == col and set(col) == set(generate.CCM_PARAMS), folder


@pytest.mark.parametrize("corner", CORNERS)
def test_notes_give_the_subcircuits_negative_bands(corner):
    """The notes' bands where the committed subcircuit's own conductance is negative are its
    network's (generate.zin_of_text's grid: 1 MHz to 100 GHz, 2001 points)."""
    pm = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), corner)
    fn = np.logspace(6, 11, 2001)
    yn = ibis_bench.ccm_admittance(fn, pm["ccm"]["sub"], pm["ccm"]["params"])
    bands = generate.band_text(generate.below_g_bands(fn, 2 / yn, 0.0, f_min=fn[0]), 1e11)
    m = re.search(rf"(?m)^\|   {corner}: input .*\n\|       subcircuit's Re\(Y\) < 0: (.*)$",
                  _notes())
    assert m and m.group(1) == (bands or "nowhere"), (corner, m and m.group(1), bands)


# ---------------------------------------------------------------------------------------------
# physics of the tables
# ---------------------------------------------------------------------------------------------
def _slope(t, col, v0, v1):
    i = [float(np.interp(v, t[:, 0], t[:, 1 + col])) for v in (v0, v1)]
    return (i[1] - i[0]) / (v1 - v0)


@pytest.mark.parametrize("corner", CORNERS)
def test_clamp_tables_are_the_termination_and_the_equaliser(corner):
    c, hdr, ctle, rt, _ = corner_values(corner)
    ibs = ibis_bench.read_ibs(str(IBS))
    m = ibs["models"]["rafter_rx"]
    col = ibis_bench.IV_COLUMN[corner]
    vdd = m["Voltage Range"][col]
    assert np.isclose(vdd, c["vdd"])
    gnd, pwr = m["iv"]["GND Clamp"], m["iv"]["POWER Clamp"]
    # pin from -0.3 V to 0 V: the equaliser's NMOS is off (gate = pin); the GND clamp carries
    # the termination alone, the POWER clamp the path pin - Rsf||Rf - outp - Rd - vdd
    g_term = _slope(gnd, col, -0.3, 0.0)
    assert g_term == pytest.approx(1 / rt, rel=0.01)
    r_load = ctle["Rd_designed"] + 1 / (1 / ctle["Rsf"] + 1 / ctle["Rf"])
    g_pwr = -_slope(pwr, col, vdd - 0.0, vdd + 0.3)     # table voltage Vdd - Vpin
    assert g_pwr == pytest.approx(1 / r_load, rel=0.02)
    # at the operating point: the termination and the equaliser's input conductance
    pm = ibis_bench.pin_model(ibs, corner)
    assert 1 / rt < pm["g"] < 1.25 / rt
    assert 0.40 < pm["vop"] < 0.50


@pytest.mark.parametrize("corner", CORNERS)
def test_input_capacitance_is_the_pad_and_esd_load_and_the_equaliser_input(corner):
    _, hdr, ctle, _, cpad = corner_values(corner)
    m = re.search(rf"(?m)^\|   {corner}: C\(100 MHz\) ([0-9.]+) fF;", IBS.read_text())
    assert m, "the notes give no C(100 MHz)"
    c_lf = float(m.group(1)) * 1e-15
    c_nodes = ctle["Cdx"] + ctle["Cgx"] + ctle["cw_out"] + ctle["cw_gate"]
    assert cpad < c_lf < cpad + c_nodes
    assert np.isclose(cpad, 150e-15 * hdr["cscale"])


# ---------------------------------------------------------------------------------------------
# the die's description: [Package] zero, C_comp, [C Comp Model]
# ---------------------------------------------------------------------------------------------
def _notes():
    return IBS.read_text()


def test_package_is_zero_and_c_comp_is_the_input_capacitance():
    ibs = ibis_bench.read_ibs(str(IBS))
    for k in ibis_bench.PKG:
        assert ibs["package"][k] == [0.0, 0.0, 0.0], k
    cc = ibs["models"]["rafter_rx"]["params"]["C_comp"]
    for corner, col in (("tt", 0), ("ff", 1), ("ss", 2)):        # C_comp by value
        m = re.search(rf"(?m)^\|   {corner}: C\(100 MHz\) ([0-9.]+) fF;", _notes())
        assert m and cc[col] == pytest.approx(float(m.group(1)) * 1e-15, rel=1e-9), corner
    assert "RAFTER ships as a die: [Package] is zero (no package)." in _notes()


def _corner_net(corner, tmp_path):
    """generate.netlist_values() of a locked corner, from a header and netlist written as the
    generator writes them."""
    c = {x["name"]: x for x in generate.locked_corners()}[corner]
    h, n = tmp_path / f"{corner}_header.spice", tmp_path / f"{corner}_cells.spice"
    generate.write_header(c, h)
    generate.write_netlist(n)
    return generate.netlist_values(str(h), str(n))


@pytest.mark.parametrize("corner", CORNERS)
def test_ccomp_model_is_inside_the_envelope_and_stated(corner, tmp_path):
    ibs = ibis_bench.read_ibs(str(IBS))
    ccm = ibs["models"]["rafter_rx"]["ccm"]
    assert ccm["mode"] == "All" and ccm["file"] == ISS.name
    assert ccm["circuit"] == generate.CCM_CIRCUIT
    assert ccm["terms"] == {1: "Buffer_I/O", 2: "Gnd_clamp_ref"}
    assert set(ccm["params"]) == set(generate.CCM_PARAMS)
    pm = ibis_bench.pin_model(ibs, corner)
    p = pm["ccm"]["params"]
    net = _corner_net(corner, tmp_path)
    lo, hi = generate.ccm_bounds(net, pm["c_comp"])
    for k, a, b, u in zip(generate.CCM_PARAMS, lo, hi, generate.CCM_UNIT):
        assert p[k] > 0
        assert a * u * (1 - 1e-5) <= p[k] <= b * u * (1 + 1e-5), (k, p[k], a * u, b * u)
    assert p["k12"] < 1
    # the notes give the values of the column this corner takes (typ tt, min ff, max ss)
    m = re.search(rf"(?m)^\|   {corner}: Cpad ([0-9.]+) \[pad ([0-9.]+)\]; k12 ([0-9.]+)",
                  _notes())
    assert m, "the notes give no fitted values"
    assert float(m.group(1)) == pytest.approx(p["cpad"] * 1e15, abs=0.006)
    assert float(m.group(2)) == pytest.approx(net["cpad"] * 1e15, abs=0.006)
    assert float(m.group(3)) == pytest.approx(p["k12"], abs=6e-4)
    m = re.search(rf"(?m)^\|   {corner}: Cpad .*\n(?:\|       L[12] .*\n){{2}}"
                  r"\|       L3 ([0-9.]+), R3 ([0-9.]+), C3 ([0-9.]+) \(negative branch", _notes())
    assert m, "the notes give no branch 3 values"
    assert float(m.group(1)) == pytest.approx(p["l3"] * 1e9, abs=6e-4)
    assert float(m.group(2)) == pytest.approx(p["r3"], abs=0.06)
    assert float(m.group(3)) == pytest.approx(p["c3"] * 1e15, abs=0.006)
    # the subcircuit's capacitance at 100 MHz is C_comp's
    y = ibis_bench.ccm_admittance([1e8], pm["ccm"]["sub"], p)[0]
    assert y.imag / (2 * np.pi * 1e8) == pytest.approx(pm["c_comp"], rel=1e-4)
    notes = " ".join(ln.lstrip("| ") for ln in _notes().splitlines() if ln.startswith("|"))
    assert "The die's capacitive load is the [C Comp Model] below (IBIS 7.1)" in notes


def _ngspice_ac(tmp_path, tag, lines, node="pin", f_hi=2e10):
    deck = "\n".join([f"* {tag} (tests/test_ibis.py)", *lines, ".control",
                      f"ac dec 40 1e7 {f_hi:g}", f"wrdata {tag}.txt v({node})", ".endc", ".end",
                      ""])
    ngrun.run(deck, str(tmp_path), tag, timeout=120)
    d = np.loadtxt(tmp_path / f"{tag}.txt", ndmin=2)
    assert len(d) > 120 and d[-1, 0] > 0.95 * f_hi
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


R_DC = 1e12            # ohm, from the pad to ground: a DC path for ngspice's operating point


@pytest.mark.parametrize("corner", CORNERS)
def test_ccomp_model_equals_ngspice_of_its_iss_file(corner, tmp_path):
    """The bench's exact evaluation of the subcircuit against ngspice AC of the committed
    IBIS-ISS file, the corner's parameters passed to its instance, 10 MHz to 100 GHz."""
    pm = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), corner)
    p = pm["ccm"]["params"]
    f, z = _ngspice_ac(tmp_path, f"ccm_{corner}", [
        f".include {ISS}",
        "Iin 0 pin dc 0 ac 1",
        f"Rdc pin 0 {R_DC:g}",
        f"X1 pin 0 {generate.CCM_CIRCUIT} " + " ".join(f"{k}={v:.12g}" for k, v in p.items())],
        f_hi=1e11)
    assert "F3 pad ref V3" in ISS.read_text() and "V3 pad x3 0" in ISS.read_text()
    y_ng = 1 / z - 1 / R_DC
    y = ibis_bench.ccm_admittance(f, pm["ccm"]["sub"], p)
    assert np.max(np.abs(y / y_ng - 1)) < 1e-6                  # wrdata: 9 digits


def test_bench_zdd_with_a_package_equals_ngspice_of_its_elements(tmp_path):
    """bench/ibis_bench.py's Zdd (a package ahead of the clamps' conductance and the
    subcircuit) against ngspice AC of those elements, one pin, doubled (the odd mode)."""
    pm = dict(ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), "tt"),
              c_pkg=200e-15, r_pkg=0.5, l_pkg=0.4e-9)
    p = pm["ccm"]["params"]
    f, z = _ngspice_ac(tmp_path, "pkg_tt", [
        f".include {ISS}",
        "Iin 0 pin dc 0 ac 1",
        f"Cpkg pin 0 {pm['c_pkg']:.12g}",
        f"Rpkg pin mid {pm['r_pkg']:.12g}",
        f"Lpkg mid die {pm['l_pkg']:.12g}",
        f"Rclamp die 0 {1 / pm['g']:.12g}",
        f"X1 die 0 {generate.CCM_CIRCUIT} " + " ".join(f"{k}={v:.12g}" for k, v in p.items())])
    err = np.abs(ibis_bench.zdd_ibis(f, pm) - 2 * z) / np.abs(2 * z)
    assert np.max(err) < 1e-7, np.max(err)


def test_without_ccomp_model_the_bench_is_the_r_parallel_c():
    pm = {"g": 0.02, "c_comp": 200e-15, "c_pkg": 0.0, "l_pkg": 0.0, "r_pkg": 0.0, "ccm": None}
    f = np.logspace(7, np.log10(2e10), 50)
    assert np.allclose(ibis_bench.zdd_ibis(f, pm), 2 / (0.02 + 2j * np.pi * f * 200e-15),
                       rtol=1e-12, atol=0)
    pm2 = dict(ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), "tt"))
    assert np.allclose(ibis_bench.zdd_ibis(f, pm2, ccm=False),
                       2 / (pm2["g"] + 2j * np.pi * f * pm2["c_comp"]), rtol=1e-12, atol=0)


def test_passive_bound_is_the_least_error_of_a_passive_network():
    """passive_bound() against a brute-force search over G + a + jb, a >= 0."""
    g = 0.0234
    rng = np.random.default_rng(5)
    ys = np.concatenate([g * (0.6 + 0.5 * rng.random(40)) + 1j * g * (rng.random(40) - 0.5),
                         [g * 0.88 - 0.0009j, g * 1.1 + 0.003j]])
    lb = ibis_bench.passive_bound(2 / ys, g)
    aa, bb = np.meshgrid(np.linspace(0, 0.4 * g, 161), np.linspace(-0.6 * g, 0.6 * g, 1601))
    assert any(y.real >= g for y in ys) and any(y.real < g for y in ys)
    for y, b in zip(ys, lb):
        if y.real >= g:                   # Y_m = Y itself is G plus a passive admittance
            assert b == 0
            continue
        ym = g + aa + 1j * bb
        brute = 100 * np.min(np.abs(y - ym) / np.abs(ym))
        assert 0 < b <= brute + 1e-9 and brute - b < 0.05, (y, b, brute)


def test_notes_figures_meet_the_row_and_c_comp_alone_is_not_below_the_passive_bound():
    for c in CORNERS:
        f = _notes_figures(_notes(), c)
        ccm_in, ccm_up, rc_in, rc_up, lb_in, lb_up = (
            f[k][0] for k in ("ccm_in", "ccm_up", "rc_in", "rc_up", "lb_in", "lb_up"))
        assert rc_in >= lb_in and rc_up >= lb_up     # C_comp alone is a passive network
        assert ccm_in <= generate.ZIN_LIMIT_PCT, (c, ccm_in)    # the row's band
        assert ccm_in < rc_in and ccm_up <= rc_up + 0.005       # no worse than C_comp alone


F_DENSE = np.logspace(0, 11, 11001)     # 1 Hz (DC) to 100 GHz, 1000 points a decade


@pytest.mark.parametrize("corner", CORNERS)
def test_whole_input_is_passive_from_dc_to_100_ghz(corner):
    """Re(G + Y_c) > PASS_FLOOR x G on a dense grid; Y_c(1 Hz) ~ 0 (DC: every branch ends on
    a capacitor); the subcircuit alone has negative conductance somewhere, as the files say;
    bench passivity() finds the grid's least value (or a lower one between its points)."""
    pm = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), corner)
    sub, p = pm["ccm"]["sub"], pm["ccm"]["params"]
    y = ibis_bench.ccm_admittance(F_DENSE, sub, p)
    re_tot = pm["g"] + y.real
    assert re_tot.min() > generate.PASS_FLOOR * pm["g"] * (1 - 1e-3), (re_tot.min(), pm["g"])
    assert abs(y[0]) < 1e-9                       # 1 Hz: the subcircuit is open at DC
    assert y.real.min() < 0                       # its active part
    pas = ibis_bench.passivity(pm)
    assert pas[0] <= re_tot.min() + 1e-9 and pas[0] > 0
    assert pas[2] <= y.real.min() + 1e-9
    m = re.search(rf"(?m)^\|   {corner}: input ([0-9.]+) \(G [0-9.]+\); alone (-[0-9.]+)$",
                  _notes())
    assert m and float(m.group(1)) == pytest.approx(pas[0] * 1e3, abs=6e-4)
    assert float(m.group(2)) == pytest.approx(pas[2] * 1e3, abs=6e-4)
    notes = " ".join(ln.lstrip("| ") for ln in _notes().splitlines() if ln.startswith("|"))
    assert "THE SUBCIRCUIT ALONE HAS NEGATIVE CONDUCTANCE" in notes
    assert "THIS SUBCIRCUIT ALONE HAS NEGATIVE CONDUCTANCE" in ISS.read_text()


def test_passivity_reports_a_non_passive_input():
    """Branch 3 five times stronger (R3, L3 / 5, C3 x 5: -5/Z3) makes Re(G + Y_c) negative."""
    pm = ibis_bench.pin_model(ibis_bench.read_ibs(str(IBS)), "tt")
    p = dict(pm["ccm"]["params"])
    p.update(r3=p["r3"] / 5, l3=p["l3"] / 5, c3=p["c3"] * 5)
    bad = dict(pm, ccm=dict(pm["ccm"], params=p))
    assert ibis_bench.passivity(bad)[0] < 0


# ---------------------------------------------------------------------------------------------
# the bench's reader and its exit
# ---------------------------------------------------------------------------------------------
def test_bench_reader_refuses_what_it_cannot_read(tmp_path):
    text = IBS.read_text()

    def parse(t, **kw):
        return ibis_bench.parse_ibs(t, str(IBS), **kw)          # the IBIS-ISS file beside it

    parse(text)                                                # reads as committed
    bad = text.replace("Model_type       Input", "Model_type       Input\nRref 50", 1)
    with pytest.raises(ibis_bench.IbisBenchError, match="line"):
        parse(bad)
    bad = text.replace("[Model]          rafter_rx", "[Model]          rafter_rx\n[Rac] 50", 1)
    with pytest.raises(ibis_bench.IbisBenchError, match="not read"):
        parse(bad)
    with pytest.raises(ibis_bench.IbisBenchError, match="no IBIS file"):
        ibis_bench.read_ibs(str(tmp_path / "none.ibs"))
    na = re.sub(r"(?m)^(L_pkg\s+\S+\s+)\S+", r"\1NA", text)
    assert na != text
    with pytest.raises(ibis_bench.IbisBenchError, match="NA is not read"):
        parse(na)
    order = re.sub(r"(?m)^(C_pkg\s+)\S+", r"\g<1>10pF", text)
    assert order != text
    with pytest.raises(ibis_bench.IbisBenchError, match="min <= typ <= max"):
        ibis_bench.pin_model(parse(order), "tt")
    pin = text.replace("[Pin]  signal_name  model_name", "[Pin]  signal_name  model_name  "
                       "R_pin  L_pin  C_pin", 1).replace(
        "padp   padp         rafter_rx", "padp   padp         rafter_rx  0  1nH  100fF", 1)
    with pytest.raises(ibis_bench.IbisBenchError, match="override"):
        parse(pin)
    with pytest.raises(ibis_bench.IbisBenchError, match="no column"):
        ibis_bench.pin_model(parse(text), "nokit")


def test_bench_reader_refuses_a_ccomp_model_it_cannot_read(tmp_path):
    text, iss = IBS.read_text(), ISS.read_text()

    def parse(t, i=iss):
        return ibis_bench.parse_ibs(t, str(tmp_path / "x.ibs"), files={ISS.name: i})

    parse(text)
    mode = "C_comp_model_mode  All\n"
    assert mode in text
    for bad, match in (
            (text.replace(mode, ""), "C_comp_model_mode"),
            (text.replace(mode, mode + "Foo 1\n"), "not read by this bench"),
            (text.replace("[End C Comp Model]\n", ""), "without \\[End C Comp Model\\]"),
            (text.replace("2 Gnd_clamp_ref", "2 Buffer_I/O"), "terminals"),
            (text.replace(f"File_IBIS-ISS      {ISS.name}", "File_IBIS-ISS      /x.iss"),
             "relative path"),
            (text.replace("Number_of_terminals = 2", "Number_of_terminals = 3\n3 Ext_ref"),
             "two terminals"),
            (text.replace(mode, mode + "Param    foo    Corner  1 1 1\n"), "not parameters")):
        assert bad != text
        with pytest.raises(ibis_bench.IbisBenchError, match=match):
            parse(bad)
    with pytest.raises(ibis_bench.IbisBenchError, match="no IBIS-ISS file"):
        ibis_bench.parse_ibs(text.replace(f"File_IBIS-ISS      {ISS.name}",
                                          "File_IBIS-ISS      none.iss"), str(IBS))
    for bad_iss, match in ((iss.replace("K12 L1 L2 'k12'", "K12 L1 L2 'k12'\nE1 a b c d 1"),
                            "not read"),
                           (iss.replace("C1 y1 ref 'c1'", "C1 y1 0 'c1'"), "global ground"),
                           (iss.replace("L2 pad x2 'l2'", "L2 pad x2 'lx'"), "parameter lx"),
                           (iss.replace(f".ends {generate.CCM_CIRCUIT}", ""), "without .ends")):
        assert bad_iss != iss
        with pytest.raises(ibis_bench.IbisBenchError, match=match):
            parse(text, bad_iss)
    for bad_iss, match in ((iss.replace("V3 pad x3 0", "V3 pad x3 1"), "not 0 V"),
                           (iss.replace("F3 pad ref V3", "F3 pad ref V9"), "not one of its V"),
                           (re.sub(r"(?m)^F3 pad ref V3 \S+", "F3 pad ref V3 0", iss),
                            "not a finite non-zero gain")):
        assert bad_iss != iss
        with pytest.raises(ibis_bench.IbisBenchError, match=match):
            ibis_bench.pin_model(parse(text, bad_iss), "tt")
    neg = re.sub(r"(?m)^(Param    cpad   Corner  )\S+", r"\g<1>-1.0e-14", text)
    assert neg != text
    with pytest.raises(ibis_bench.IbisBenchError, match="not positive"):
        ibis_bench.pin_model(parse(neg), "tt")


def test_bench_outside_signoff_prints_no_figure():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "bench" / "ibis_bench.py")], env=env,
                       capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert r.returncode == 1
    assert not re.search(r"(?m)^\w+ = ", r.stdout), r.stdout
    assert "SIGNOFF_HEADER" in r.stderr
