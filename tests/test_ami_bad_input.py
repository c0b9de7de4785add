"""Bad input to the RAFTER model (model/ami/) under AddressSanitizer and UndefinedBehaviorSanitizer.

The model is built with its Makefile's `asan` target (g++ -O1 -g -fsanitize=address,undefined,
float-cast-overflow -fno-sanitize-recover=all -fno-omit-frame-pointer -D_GLIBCXX_ASSERTIONS)
and the driver tests/cases/ami_bad_input.cpp (g++ -O0 with the same sanitizers) is linked to
it. Each case of the driver runs in its own process with ASan (LeakSanitizer on) and UBSan set
to stop at the first report; the case prints its return codes, messages and differences as
`key=value` lines, and the table CASES below says what each must be. A sanitizer report, a
C++ library assertion, a non-zero exit or a case that did not reach its end fails the test.

pyibis-ami's own double close after a failed re-initialise runs in Python against the same
library (LD_PRELOAD of the libasan that `g++ -print-file-name=libasan.so` gives, PYTHONMALLOC=
malloc so that LeakSanitizer sees Python's pointers). Python 3.11 itself leaves objects
allocated at exit; the suppressions below name only Python's allocators, which the model never
calls, so a leak of the model is still reported.

The cases of a channel with no energy and of a negated one (below the driver's table) run
through ctypes in one Python process on the same library, with the C++ library preloaded too.

Cost, measured at f1c28a8 with `pytest --durations=0 tests/test_ami_bad_input.py
tests/test_ami_model.py` under `taskset -c 5` (one core): this file's 146 tests, of which the
build 36.5 s (two jobs on the one core: the library's four objects, then its link, beside the
driver's compile at -O0), the million-sample case 2.6 s, the pyibis-ami run 2.2 s, the Python
process of the no-energy and negated cases 1.8 s, and each other case 0.03 to 0.2 s.
"""
import os
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
AMI_DIR = ROOT / "model" / "ami"
DRIVER = ROOT / "tests" / "cases" / "ami_bad_input.cpp"
AMI = ROOT / "tests" / "cases" / "ami" / "synthetic_rx.ami"
PULSE = ROOT / "tests" / "cases" / "ami" / "synthetic_pulse.txt"
UI = 1.0 / 12e9
SI = UI / 32

SAN = ["-fsanitize=address,undefined,float-cast-overflow", "-fno-sanitize-recover=all",
       "-fno-omit-frame-pointer", "-D_GLIBCXX_ASSERTIONS"]
ASAN_OPTIONS = "detect_leaks=1:halt_on_error=1:detect_stack_use_after_return=1:strict_string_checks=1"
UBSAN_OPTIONS = "halt_on_error=1:print_stacktrace=1"
# Python's own allocators: the frames of the objects that Python 3.11 leaves at exit
PY_SUPPRESSIONS = ["PyObject_Malloc", "PyObject_Realloc", "PyMem_RawMalloc", "PyMem_RawRealloc",
                   "PyFloat_FromDouble"]
REPORT_MARKS = ("Sanitizer", "runtime error", "Assertion")


class Has:
    """Every one of the substrings is in the value."""

    def __init__(self, *subs):
        self.subs = subs

    def ok(self, v):
        return all(s in v for s in self.subs)

    def __repr__(self):
        return "has " + " and ".join(repr(s) for s in self.subs)


class Pred:
    def __init__(self, f, text):
        self.f, self.text = f, text

    def ok(self, v):
        return self.f(v)

    def __repr__(self):
        return self.text


def _bad_string(why):
    """AMI_Init with a bad parameter string: 0, the reason in msg and params_out, a handle
    that GetWave refuses, one close that works and one that finds nothing."""
    return {"rc": "0", "msg": Has("RAFTER AMI_Init failed: ", why),
            "params_out": Has('(rafter_rx (error "', why), "handle": "1", "getwave": "0",
            "getwave_params_out": Has('(rafter_rx (error "AMI_Init did not succeed on this handle"))'),
            "close": "1", "close_again": "0"}


def _bad_args(why):
    return {"rc": "0", "msg": Has("RAFTER AMI_Init failed: ", why),
            "params_out": Has('(rafter_rx (error "', why), "handle": "1", "close": "1",
            "close_again": "0"}


def _rows():
    """An odd or short row: 1, the row-512 result truncated, aggressor rows untouched."""
    return {"rc": "1", "msg": Has("RAFTER receiver model, corner 'synthetic'"), "handle": "1",
            "rc_512": "1", "row0_diff": "0", "row0_changed": "1",
            "aggressor_diff": "0", "aggressors_changed": "1", "close": "1", "close_512": "1"}


def _chunks(n, calls=None):
    """The same wave in one call and in calls of other sizes: the same output and clocks."""
    d = {"init_a": "1", "init_b": "1", "ok_whole": "1", "ok_chunks": "1", "max_diff": "0",
         "clock_diff": "0", "outside_bounds": "0", "close_a": "1", "close_b": "1",
         "clocks_whole": Pred(lambda v: abs(int(v) - n / 32) <= 1, f"within 1 of {n / 32}")}
    if calls is not None:
        d["calls_chunks"] = str(calls)
    return d


def _bad_getwave(why, **extra):
    """A bad GetWave on a good handle: 0 with the reason, the wave as given, and the next
    call on the handle the same as on a handle that never had the bad call."""
    d = {"init": "1", "rc": "0", "params_out": Has('(rafter_rx (error "', why),
         "wave_unchanged": "1", "next_ok": "1", "state_diff": "0", "clock_diff": "0",
         "close_a": "1", "close_b": "1"}
    d.update(extra)
    return d


DEAD = {"rc": "0", "params_out": '(rafter_rx (error "unknown or closed AMI_memory handle"))',
        "clock0": "-1", "wave_unchanged": "1", "close": "0"}


def _no_open(why):
    return {"handle": "0", "error": Has("rafter_open: ", why)}


CASES = {
    # AMI_Init, valid
    "init_good": {"rc": "1", "msg": Has("RAFTER receiver model, corner 'synthetic'"),
                  "params_out": Has("(rafter_rx (dc_gain "), "handle": "1", "close": "1",
                  "close_again": "0"},
    "init_outputs_null": {"rc": "1", "close": "1", "rc_bad": "0", "close_bad": "1"},
    "init_row_size_1": _rows(),
    "init_row_size_3_aggressors_1": _rows(),
    "init_row_size_257_aggressors_2": _rows(),
    # AMI_Init, bad parameter strings
    "init_null_string": _bad_args("AMI_parameters_in is NULL"),
    "init_empty_string": _bad_string("empty parameter string"),
    "init_blank_string": _bad_string("empty parameter string"),
    "init_comment_only": _bad_string("empty parameter string"),
    "init_no_open_paren": _bad_string("expected '(' to open the root"),
    "init_close_paren_first": _bad_string("expected '(' to open the root"),
    "init_unbalanced": _bad_string("unbalanced '('"),
    "init_text_after_root": _bad_string("text after the root list"),
    "init_second_root": _bad_string("text after the root list"),
    "init_unterminated_string": _bad_string("unterminated string"),
    "init_list_without_name": _bad_string("a list must start with a name"),
    "init_nested_1e6": _bad_string("lists nested deeper than 64"),
    "init_parens_1e6": _bad_string("a list must start with a name"),
    "init_nested_65_closed": _bad_string("lists nested deeper than 64"),
    "init_garbage_bytes": _bad_string("parameter tree: "),
    "init_root_only": _bad_string("parameter ts is missing"),
    "init_missing_ts": _bad_string("parameter ts is missing"),
    "init_missing_ctle_ir": _bad_string("parameter ctle_ir is missing"),
    "init_ts_not_a_number": _bad_string("ts: 'abc' is not a finite number"),
    "init_ts_nan": _bad_string("ts: 'nan' is not a finite number"),
    "init_ts_inf": _bad_string("ts: 'inf' is not a finite number"),
    "init_ts_overflow": _bad_string("ts: '1e999' is not a finite number"),
    "init_ts_zero": _bad_string("parameter ts = 0 is out of its range"),
    "init_ts_underflow": _bad_string("parameter ts = 0 is out of its range"),
    "init_ts_negative": _bad_string("parameter ts = -2.6e-12 is out of its range"),
    "init_ts_too_long": _bad_string("parameter ts = 0.001 is out of its range"),
    "init_ts_two_numbers": _bad_string("parameter ts needs one number, got 2"),
    "init_ts_empty": _bad_string("parameter ts is empty"),
    "init_ts_branch": _bad_string("parameter ts is a branch, not a leaf"),
    "init_ctle_ir_empty": _bad_string("parameter ctle_ir is empty"),
    "init_ctle_ir_word": _bad_string("ctle_ir: 'x' is not a finite number"),
    "init_buf_y_shorter": _bad_string("buf_x and buf_y differ in length"),
    "init_buf_x_one_knot": _bad_string("buf_x needs at least two knots"),
    "init_buf_x_not_rising": _bad_string("buf_x must be strictly rising"),
    "init_buf_x_not_spanning_0": _bad_string("buf_x must span 0"),
    "init_th_gain_zero": _bad_string("parameter th_gain = 0 is out of its range 0.1 .. 1.5"),
    "init_th_gain_negative": _bad_string("parameter th_gain = -0.9 is out of its range 0.1 .. 1.5"),
    "init_thr_13_values": _bad_string("thr needs 14 values"),
    "init_thr_missing": _bad_string("parameter thr is missing"),
    "init_trim_codes_beyond_31": _bad_string("parameter trim_codes number 4 = 40 is out of its range 0 .. 31"),
    "init_trim_codes_fraction": _bad_string("parameter trim_codes number 1 = 8.5 is not an integer"),
    "init_trim_codes_falling": _bad_string("trim_codes must be rising"),
    "init_trim_sp_short": _bad_string("trim_sp needs 14 x 5 values"),
    "init_noise_negative": _bad_string("parameter noise_comp = -0.001 is out of its range 0 .. 0.1"),
    "init_seed_fraction": _bad_string("parameter seed = 1.5 is not an integer"),
    "init_seed_huge": _bad_string("parameter seed = 1e+300 is out of its range 0 .. 2147483647"),
    "init_phase_word": _bad_string("phase: 'early' is not a finite number"),
    "init_dfe_h1_inf": _bad_string("dfe_h1: '-inf' is not a finite number"),
    # the parameter table (model/ami/rafter_params.def): each refusal names the parameter
    "init_unknown_name": _bad_string("parameter dfe_hl is unknown"),
    "init_duplicate_name": _bad_string("parameter dfe_h1 is given twice"),
    "init_wrong_root": _bad_string("root (rafter_tx) is not (rafter_rx)"),
    "init_value_under_root": _bad_string("a value '1' directly under the root (rafter_rx)"),
    "init_ts_1ps": _bad_string("parameter ts = 1e-12 is out of its range 2.604166664e-12 .. 2.604166669e-12"),
    "init_ts_mistyped": _bad_string("parameter ts = 2.604e-12 is out of its range"),
    "init_ts_half": _bad_string("parameter ts = 1.302083333e-12 is out of its range"),
    "init_dfe_h1_1e300": _bad_string("parameter dfe_h1 = 1e+300 is out of its range -1 .. 1"),
    "init_dfe_h2_beyond_buffer": _bad_string("parameter dfe_h2 = 0.5 V is more than the buffer's output range"),
    "init_ctle_ir_three_strings": _bad_string("parameter ctle_ir has 3 values"),
    "init_th_gain_two_values": _bad_string("parameter th_gain needs one number, got 2"),
    "init_th_gain_huge": _bad_string("parameter th_gain = 9 is out of its range 0.1 .. 1.5"),
    "init_noise_comp_volts": _bad_string("parameter noise_comp = 1.2 is out of its range 0 .. 0.1"),
    "init_phase_in_ps": _bad_string("parameter phase = 40 is out of its range -1 .. 1e-09"),
    "init_buf_ir_gain": _bad_string("parameter buf_ir sums to 2, not 1"),
    "init_buf_y_in_mv": _bad_string("parameter buf_y number 0 = "),
    "init_seed_negative": _bad_string("parameter seed = -3 is out of its range 0 .. 2147483647"),
    # AMI_Init, bad arguments with the good string
    "init_row_size_0": _bad_args("row_size 0 out of 1..1e8"),
    "init_row_size_negative": _bad_args("row_size -7 out of 1..1e8"),
    "init_row_size_huge": _bad_args("row_size 9223372036854775807 out of 1..1e8"),
    "init_impulse_null": _bad_args("impulse_matrix is NULL"),
    "init_aggressors_negative": _bad_args("negative number of aggressors"),
    "init_aggressors_beyond_max": _bad_args("aggressors 9 is more than Max_Init_Aggressors 8"),
    "init_sample_interval_0": _bad_args("sample_interval must be positive"),
    "init_sample_interval_negative": _bad_args("sample_interval must be positive"),
    "init_sample_interval_nan": _bad_args("sample_interval must be positive"),
    "init_sample_interval_inf": _bad_args("sample_interval must be positive"),
    "init_sample_interval_tiny": _bad_args("is not within 1000 times of ts"),
    "init_sample_interval_coarse": _bad_args("is not within 1000 times of ts"),
    "init_bit_time_short": _bad_args("bit_time must be at least one sample_interval"),
    "init_bit_time_nan": _bad_args("bit_time must be at least one sample_interval"),
    "init_bit_time_inf": _bad_args("bit_time must be at least one sample_interval"),
    "init_bit_time_huge": _bad_args("more than 100000 samples a UI"),
    "init_impulse_nan": {"rc": "0", "msg": Has("impulse_matrix row 0 sample 300 is not finite"),
                         "handle": "1", "close": "1"},
    "init_handle_pointer_null": {"rc": "0", "msg": Has("AMI_memory_handle is NULL"),
                                 "params_out": "(rafter_rx)"},
    # AMI_GetWave, valid: the same wave whole and in calls of 1, odd, and mixed sizes
    "getwave_1_sample_calls": _chunks(4000, calls=4000),
    "getwave_million_samples": _chunks(1000000),
    "getwave_odd_sizes": _chunks(20000),
    # AMI_GetWave, invalid on a good handle
    "getwave_size_0": _bad_getwave("wave_size 0 is not at least 1"),
    "getwave_size_negative": _bad_getwave("wave_size -640 is not at least 1"),
    "getwave_size_long_min": _bad_getwave("wave_size -9223372036854775808 is not at least 1"),
    "getwave_wave_null": _bad_getwave("wave is NULL"),
    "getwave_clock_times_null": _bad_getwave("clock_times is NULL"),
    "getwave_nan_sample": _bad_getwave("wave sample 321 is not finite", rest_unchanged="1"),
    "getwave_error_keeps_init_pointer": {
        "rc_good": "0", "same_buffer_good": "1", "init_pointer_reads_good": '(rafter_rx (error ',
        "close_good": "1", "rc_failed": "0", "same_buffer_failed": "1",
        "init_pointer_reads_failed": '(rafter_rx (error ', "close_failed": "1"},
    "getwave_inf_sample": _bad_getwave("wave sample 639 is not finite", rest_unchanged="1"),
    "getwave_params_out_null": {"rc": "1", "rc_size_0": "0", "close": "1"},
    # AMI_GetWave on handles that are not live
    "getwave_handle_null": DEAD,
    "getwave_handle_foreign": DEAD,
    "getwave_handle_closed": dict(DEAD, init="1", close_first="1"),
    "getwave_after_failed_init": {"init": "0", "rc": "0",
                                  "params_out": Has("AMI_Init did not succeed on this handle"),
                                  "clock0": "-1", "close": "1", "close_again": "0"},
    # AMI_Close
    "close_twice": {"init": "1", "close": "1", "close_again": "0", "close_third": "0"},
    "close_null": {"close": "0"},
    "close_foreign": {"close": "0", "close_stack": "0"},
    "close_after_failed_init": {"init": "0", "close": "1", "close_again": "0"},
    "pyibisami_reinit_sequence": {"init": "1", "close": "1",
                                  "msg_after_close": Has("RAFTER receiver model"),
                                  "close_again": "0", "getwave_closed": "0", "init_new": "1",
                                  "new_handle_differs": "1", "close_old_again": "0",
                                  "close_new": "1"},
    "many_handles": {"init_ok": "133", "distinct": "200", "first_closes": "200",
                     "second_closes": "0"},
    # sample API
    "sample_open_null_paths": _no_open("NULL path"),
    "sample_open_missing_files": _no_open("cannot open "),
    "sample_open_folder_as_ami": _no_open("is a folder, not a file"),
    "sample_open_empty_ami": _no_open("empty parameter string"),
    "sample_open_malformed_ami": _no_open("text after the root list"),
    "sample_open_ami_without_model_specific": _no_open("no Model_Specific branch"),
    "sample_open_ami_leaf_without_value": _no_open("parameter th_gain has neither (Value x), (Range typ min max) nor (Default x)"),
    "sample_open_ami_range_short": _no_open("parameter th_gain: (Range typ min max) needs 3 values, got 1"),
    "sample_open_ami_unknown_leaf": _no_open("parameter dfe_hl is unknown"),
    "sample_open_ami_duplicate_leaf": _no_open("parameter dfe_h1 is given twice"),
    "sample_open_ami_wrong_root": _no_open("root (rafter_tx) is not (rafter_rx)"),
    "sample_open_ami_ts_mistyped": _no_open("parameter ts = 2.6e-12 is out of its range"),
    "sample_open_ami_three_strings": _no_open("parameter ctle_ir has 3 values"),
    "sample_open_ami_dfe_h1_huge": _no_open("parameter dfe_h1 = 1e+300 is out of its range"),
    "sample_open_empty_pulse": _no_open("no pulse samples"),
    "sample_open_pulse_head_only": _no_open("no pulse samples"),
    "sample_open_pulse_bad_head": _no_open("the first line must be 'ts UI'"),
    "sample_open_pulse_word": _no_open("'x' is not a finite number"),
    "sample_open_pulse_two_a_line": _no_open("one sample a line"),
    "sample_open_pulse_ui_not_whole": _no_open("is not a whole number of the model's ts"),
    "sample_open_pulse_negative_ts": _no_open("ts and UI must be positive"),
    "sample_open_pulse_ui_huge": _no_open("more than 1024 samples a UI"),
    "sample_open_pulse_ts_huge": _no_open("of the model's ts, more than 1048576"),
    "sample_calls_bad_arguments": {
        "handle": "1", "set_trim_index_14": "-1",
        "error_trim_index": "comparator index 14 out of 0..13", "set_trim_index_min": "-1",
        "set_trim_code_32": "-1", "error_trim_code": "trim code 32 out of 0..31",
        "set_trim_code_negative": "-1", "best_trim_index_negative": "-1",
        "trim_reachable_index_99": "-1", "switch_mv_code_40_is_nan": "1",
        "switch_mv_index_max_is_nan": "1", "set_offset_nan": "-1",
        "error_offset": "offset must be finite", "set_offset_index_20": "-1",
        "next_word_null": "-1", "error_next_word": "rafter_next_word: NULL codes",
        "ls_taps_0_words": "-1", "ls_taps_negative_words": "-1", "ls_taps_null_output": "-1",
        "sent_bit_extremes_are_bits": "1", "next_word_after": "0", "codes_in_0_7": "1",
        "next_word_closed": "-1", "error_closed": "unknown or closed rafter handle",
        "latency_closed_is_int_min": "1", "eye_closed_is_nan": "1", "set_trim_closed": "-1",
        "next_word_foreign": "-1", "error_foreign": "unknown or closed rafter handle"},
}


def _need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed: the sanitizer tests can't run"
    return path


def _run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, **kw)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The sanitized library and the driver, built side by side (two jobs)."""
    gxx = _need("g++")
    make = _need("make")
    libasan = subprocess.run([gxx, "-print-file-name=libasan.so"], capture_output=True,
                             text=True, check=True).stdout.strip()
    assert os.path.isabs(libasan) and os.path.isfile(libasan), \
        f"g++ has no libasan.so ({libasan!r}): the sanitizer tests can't run"
    # the C++ library, loaded beside libasan before Python starts, so that ASan's interceptor
    # of __cxa_throw finds the real one (a C++ exception thrown in the model, loaded later by
    # ctypes, otherwise stops ASan: "CHECK failed: ... real___cxa_throw")
    libstdcxx = subprocess.run([gxx, "-print-file-name=libstdc++.so"], capture_output=True,
                               text=True, check=True).stdout.strip()
    assert os.path.isabs(libstdcxx) and os.path.isfile(libstdcxx), \
        f"g++ has no libstdc++.so ({libstdcxx!r}): the sanitizer tests can't run"
    out = tmp_path_factory.mktemp("ami_asan")
    lib_cmd = [make, "--no-print-directory", "-C", str(AMI_DIR), "asan", f"OUT={out}"]
    obj = out / "ami_bad_input.o"
    drv_cmd = [gxx, "-std=c++17", "-O0", "-g", "-Wall", "-Wextra", *SAN, f"-I{AMI_DIR}", "-c",
               str(DRIVER), "-o", str(obj)]
    with ThreadPoolExecutor(2) as pool:
        lib_f = pool.submit(_run, lib_cmd, timeout=600)
        drv_f = pool.submit(_run, drv_cmd, timeout=600)
        rl, rd = lib_f.result(), drv_f.result()
    assert rl.returncode == 0, f"make asan failed:\n{rl.stdout}\n{rl.stderr}"
    assert rd.returncode == 0, f"driver compile failed:\n{rd.stderr}"
    so = out / "librafter_rx_asan.so"
    assert so.is_file()
    exe = out / "ami_bad_input"
    rk = _run([gxx, *SAN, str(obj), f"-L{out}", "-lrafter_rx_asan", f"-Wl,-rpath,{out}",
                   "-o", str(exe)], timeout=300)
    assert rk.returncode == 0, f"driver link failed:\n{rk.stderr}"
    # the good AMI_Init string: pyibis-ami's string of the synthetic .ami (as pyibis-ami sends it)
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import ami_params_string
    cfg = AMIParamConfigurator(AMI.read_text())
    assert not cfg.ami_parsing_errors
    good = out / "good_params.txt"
    good.write_text(ami_params_string(dict(cfg.input_ami_params)))
    return {"exe": exe, "so": so, "libasan": libasan, "libstdcxx": libstdcxx, "good": good,
            "out": out}


def _san_env(**extra):
    env = dict(os.environ)
    env.pop("LD_PRELOAD", None)
    env["ASAN_OPTIONS"] = ASAN_OPTIONS
    env["UBSAN_OPTIONS"] = UBSAN_OPTIONS
    env.update(extra)
    return env


def _reports(stderr):
    return [m for m in REPORT_MARKS if m in stderr]


def test_driver_has_exactly_the_cases_of_the_table(built):
    r = subprocess.run([str(built["exe"]), "--list"], capture_output=True, text=True,
                       env=_san_env(), timeout=60)
    assert r.returncode == 0, r.stderr
    assert sorted(r.stdout.split()) == sorted(CASES)


@pytest.mark.parametrize("case", sorted(CASES))
def test_case_under_sanitizers(built, case, tmp_path):
    r = subprocess.run([str(built["exe"]), case, str(built["good"]), str(AMI), str(PULSE),
                        str(tmp_path), repr(UI), repr(SI)],
                       capture_output=True, text=True, env=_san_env(), timeout=300)
    assert not _reports(r.stderr), f"sanitizer or assertion report:\n{r.stderr[-6000:]}"
    assert r.returncode == 0, f"exit {r.returncode}:\n{r.stderr[-6000:]}"
    lines = r.stdout.splitlines()
    assert lines and lines[-1] == f"end={case}", f"the case did not reach its end:\n{r.stdout}"
    got = {}
    for line in lines[:-1]:
        key, _, value = line.partition("=")
        got.setdefault(key, []).append(value)
    problems = []
    for key, want in CASES[case].items():
        if key not in got:
            problems.append(f"{key}: not printed")
            continue
        for v in got[key]:
            ok = want.ok(v) if isinstance(want, (Has, Pred)) else v == want
            if not ok:
                problems.append(f"{key} = {v!r}, expected {want!r}")
    assert not problems, "\n".join(problems) + "\n\nprinted:\n" + r.stdout


def test_pyibisami_double_close_after_failed_reinitialise_under_asan(built, tmp_path):
    """pyibis-ami 10.1.0 in Python on the sanitized library: AMI_Init through AMIModel, GetWave,
    a re-initialise that fails (AMIModel.initialize closes the handle, then raises on bad
    info_params), reading the closed handle's msg and params_out as AMIModel still offers them,
    then `del` (AMI_Close of the same handle again), and a second model after it. LeakSanitizer
    on, Python's own allocators suppressed (see the module's notes)."""
    supp = tmp_path / "lsan_python.supp"
    supp.write_text("".join(f"leak:{f}\n" for f in PY_SUPPRESSIONS))
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(ROOT / 'model')!r}); sys.path.insert(0, {str(ROOT / 'bench')!r})
        import numpy as np, ami_run, prbs
        from pyibisami.ami.model import AMIModel, AMIModelInitializer
        so, ami, pulse_path = {str(built['so'])!r}, {str(AMI)!r}, {str(PULSE)!r}
        ts_p, ui, pulse = ami_run.read_pulse(pulse_path)
        h = ami_run.impulse_from_pulse(pulse, ts_p, ui, ts_p)
        m = ami_run.init_model(so, ami, ui, ts_p, h)
        wave = ami_run.pad_wave(pulse, ts_p, ui, prbs.prbs7(200), ts_p)
        out, clocks, _ = ami_run.get_wave(so, m, wave, 32 * 7)
        assert len(clocks) > 150, len(clocks)
        bad = AMIModelInitializer({{"root_name": "rafter_rx"}}, info_params={{"GetWave_Exists": True}})
        try:
            m.initialize(bad)
        except AttributeError:
            pass
        else:
            raise SystemExit("pyibis-ami did not raise as expected")
        print("msg after the failed re-initialise:", m.msg[:40])
        print("params_out after it:", m.ami_params_out)
        del m
        m2 = ami_run.init_model(so, ami, ui, ts_p, h)
        out2, clocks2, _ = ami_run.get_wave(so, m2, wave, 32 * 7)
        assert np.array_equal(out, out2) and np.array_equal(clocks, clocks2)
        del m2
        print("survived")
    """)
    env = _san_env(LD_PRELOAD=built["libasan"], PYTHONMALLOC="malloc",
                   LSAN_OPTIONS=f"suppressions={supp}:print_suppressions=0")
    r = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                       env=env, timeout=300, cwd=tmp_path)
    assert not _reports(r.stderr), f"sanitizer report:\n{r.stderr[-6000:]}"
    assert r.returncode == 0, f"exit {r.returncode}:\n{r.stderr[-6000:]}"
    assert "RAFTER receiver model" in r.stdout, r.stdout
    assert "survived" in r.stdout, r.stdout



# ---------------------------------------------------------------------------------------------
# A channel with no energy, and a negated one (AMI_Init through ctypes under the sanitizers)
# ---------------------------------------------------------------------------------------------
# The bound of model/ami/README.md ("A channel with no energy"): AMI_Init refuses impulse_matrix
# row 0 when all its samples are 0 or the main cursor of its one-UI pulse is below 1e-6 V a
# volt of transmitter swing (under 1 uV at the pad for a 1 V transmitter: no eye at any error
# rate). A negated channel (P and N swapped) is a channel: it is accepted, named, and decided at
# the plain channel's phase, and the receiver then decides the inverted bits.
MIN_MAIN_CURSOR = 1e-6
DELAY = 11          # samples: the synthetic channel delayed so that its best phase is not 0
CORNER_AMI = ROOT / "tests" / "cases" / "model" / "rafter_rx_{}.ami"
CORNER_PULSE = ROOT / "tests" / "cases" / "model" / "channel_{}.txt"
ENERGY_BITS = 400
TRAIN_BITS = 84000    # beyond the training (kTrainWords = 5181 words of 16 bits, model/ami/train.h)


def main_cursor_ref(h, si, n):
    """The main cursor of the one-UI pulse of an impulse h (V/s at si, n samples a UI): the
    pulse p = s(t) - s(t - UI) of the step response s = si cumsum(h) (held after the last
    sample), its value of largest magnitude with its sign."""
    s = np.concatenate([np.cumsum(np.asarray(h, float) * si), np.full(n, np.sum(h) * si)])
    p = s - np.concatenate([np.zeros(n), s[:-n]])
    return float(p[np.argmax(np.abs(p))])


def best_phase_ref(out, si, ui, nph=128):
    """The decision phase that maximises the linear eye of the pulse of Init's output (main
    cursor - sum of |other cursors|), on the model's grid of 128 phases a UI."""
    s = np.cumsum(np.asarray(out) * si)
    tgrid = np.arange(len(s)) * si
    step = lambda t: np.where(t < 0, 0.0, np.interp(t, tgrid, s))
    eyes = []
    for q in range(nph):
        t = q * ui / nph + ui * np.arange(int((tgrid[-1] - q * ui / nph) / ui) + 1)
        c = step(t) - step(t - ui)
        eyes.append(2 * c.max() - np.abs(c).sum())
    return int(np.argmax(eyes)) * ui / nph


def _params_string(ami_path):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import ami_params_string
    cfg = AMIParamConfigurator(Path(ami_path).read_text())
    assert not cfg.ami_parsing_errors
    return ami_params_string(dict(cfg.input_ami_params))


ENERGY_SCRIPT = textwrap.dedent("""
    import ctypes, json, sys
    import numpy as np
    so, folder = sys.argv[1], sys.argv[2]
    cases = json.load(open(folder + "/cases.json"))
    data = np.load(folder + "/in.npz")
    lib = ctypes.CDLL(so)
    dp = ctypes.POINTER(ctypes.c_double)
    init, getwave, close = lib.AMI_Init, lib.AMI_GetWave, lib.AMI_Close
    init.restype = getwave.restype = close.restype = ctypes.c_long
    init.argtypes = [dp, ctypes.c_long, ctypes.c_long, ctypes.c_double, ctypes.c_double,
                     ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                     ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    getwave.argtypes = [dp, ctypes.c_long, dp, ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    close.argtypes = [ctypes.c_void_p]
    res, arrays = {}, {}
    for name, c in cases.items():
        m = np.array(data[name + "_impulse"], dtype=float)
        before = m.copy()
        pout, msg, hdl = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
        rc = init(m.ctypes.data_as(dp), c["row"], c["aggressors"], c["si"], c["ui"],
                  c["params"].encode(), ctypes.byref(pout), ctypes.byref(hdl), ctypes.byref(msg))
        r = {"rc": rc, "msg": (msg.value or b"").decode(), "params_out": (pout.value or b"").decode(),
             "unchanged": bool(np.array_equal(m, before, equal_nan=True))}
        arrays[name + "_out"] = m
        if name + "_wave" in data.files:
            w = np.array(data[name + "_wave"], dtype=float)
            ct = np.full(len(w) // 32 + 8, np.nan)
            wp = ctypes.c_char_p()
            r["getwave"] = getwave(w.ctypes.data_as(dp), len(w), ct.ctypes.data_as(dp),
                                   ctypes.byref(wp), hdl)
            r["getwave_params_out"] = (wp.value or b"").decode()
            arrays[name + "_wave_out"] = w
            arrays[name + "_clocks"] = ct
        r["close"] = close(hdl)
        res[name] = r
    np.savez(folder + "/out.npz", **arrays)
    json.dump(res, open(folder + "/out.json", "w"))
    print("done", len(res))
""")


@pytest.fixture(scope="module")
def energy(built, tmp_path_factory):
    """Every case of this section through AMI_Init (and, for the plain and the negated channel,
    AMI_GetWave over a PRBS7 pad wave) in one Python process on the sanitized library."""
    sys.path.insert(0, str(ROOT / "model"))
    sys.path.insert(0, str(ROOT / "bench"))
    import ami_run
    import prbs
    folder = tmp_path_factory.mktemp("ami_energy")
    good = built["good"].read_text()
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    assert ts_p == pytest.approx(SI, rel=1e-12) and ui == pytest.approx(UI, rel=1e-12)
    pulse = np.concatenate([np.zeros(DELAY), pulse])
    plain = np.pad(ami_run.impulse_from_pulse(pulse, ts_p, ui, SI), (0, 512))
    mc = main_cursor_ref(plain, SI, 32)
    bits = prbs.prbs7(ENERGY_BITS)
    wave = ami_run.pad_wave(pulse, ts_p, ui, bits, SI)
    cases, inputs = {}, {}

    def case(name, impulse, params=good, aggressors=0, row=None, wave_in=None):
        impulse = np.asarray(impulse, dtype=float)
        cases[name] = {"row": row or len(impulse) // (aggressors + 1), "aggressors": aggressors,
                       "si": SI, "ui": UI, "params": params}
        inputs[name + "_impulse"] = impulse
        if wave_in is not None:
            inputs[name + "_wave"] = wave_in

    case("plain", plain, wave_in=wave)
    case("negated", -plain, wave_in=-wave)
    case("zeros", np.zeros_like(plain))
    case("zeros_row_1", np.zeros(1))
    case("scale_1e-30", plain * 1e-30)
    case("just_below", plain * (0.99 * MIN_MAIN_CURSOR / mc))
    case("just_above", plain * (1.01 * MIN_MAIN_CURSOR / mc))
    case("zero_aggressor_rows", np.concatenate([plain, np.zeros(2 * len(plain))]), aggressors=2)
    case("zero_row_0_with_aggressors", np.concatenate([np.zeros_like(plain), plain]), aggressors=1)
    nan = plain.copy()
    nan[40] = np.nan
    case("nan_sample", nan)
    inf = plain.copy()
    inf[40] = -np.inf
    case("inf_sample", inf)
    for corner in ("tt", "ss", "ff"):
        tsc, uic, pc = ami_run.read_pulse(CORNER_PULSE.with_name(f"channel_{corner}.txt"))
        hc = np.pad(ami_run.impulse_from_pulse(pc, tsc, uic, SI), (0, 1024))
        case(f"bench_{corner}", hc, params=_params_string(str(CORNER_AMI).format(corner)))
        case(f"bench_{corner}_negated", -hc, params=_params_string(str(CORNER_AMI).format(corner)))
    # the receiver's decisions and the logic's whole training (model/ami/train.cpp, flash2.cpp)
    # on the tt fit: TRAIN_BITS of PRBS7 through its channel, in one GetWave call
    tsc, uic, pc = ami_run.read_pulse(CORNER_PULSE.with_name("channel_tt.txt"))
    hc = np.pad(ami_run.impulse_from_pulse(pc, tsc, uic, SI), (0, 1024))
    case("bench_tt_train", hc, params=_params_string(str(CORNER_AMI).format("tt"))
         .replace("(rx 0)", "(rx 1)"),
         wave_in=ami_run.pad_wave(pc, tsc, uic, prbs.prbs7(TRAIN_BITS), SI))
    import json
    (folder / "cases.json").write_text(json.dumps(cases))
    np.savez(folder / "in.npz", **inputs)
    supp = folder / "lsan_python.supp"
    supp.write_text("".join(f"leak:{f}\n" for f in PY_SUPPRESSIONS))
    env = _san_env(LD_PRELOAD=f"{built['libasan']}:{built['libstdcxx']}", PYTHONMALLOC="malloc",
                   LSAN_OPTIONS=f"suppressions={supp}:print_suppressions=0")
    r = subprocess.run([sys.executable, "-c", ENERGY_SCRIPT, str(built["so"]), str(folder)],
                       capture_output=True, text=True, env=env, timeout=900, cwd=folder)
    assert not _reports(r.stderr), f"sanitizer report:\n{r.stderr[-6000:]}"
    assert r.returncode == 0, f"exit {r.returncode}:\n{r.stderr[-6000:]}"
    assert r.stdout.split() == ["done", str(len(cases))], r.stdout
    res = json.loads((folder / "out.json").read_text())
    out = np.load(folder / "out.npz")
    for name in res:
        res[name]["out"] = out[name + "_out"]
        res[name]["impulse"] = inputs[name + "_impulse"]
        if name + "_wave_out" in out.files:
            res[name]["wave_out"] = out[name + "_wave_out"]
            ct = out[name + "_clocks"]
            res[name]["clocks"] = ct[:int(np.nonzero(ct == -1.0)[0][0])]
    res["_main_cursor"] = mc
    return res


def _refused(r, *why):
    """AMI_Init refused: 0, IBIS-AMI's failure code, the reason in msg and params_out, the
    impulse as given (nothing written), a handle that closes."""
    assert r["rc"] == 0, r["msg"]
    for w in ("RAFTER AMI_Init failed: ",) + why:
        assert w in r["msg"], r["msg"]
    for w in ('(rafter_rx (error "',) + why:
        assert w in r["params_out"], r["params_out"]
    assert r["unchanged"], "a refused AMI_Init wrote into the impulse matrix"
    assert r["close"] == 1


def _phase(r):
    return float(re.search(r"\(phase ([-0-9.e+]+)\)", r["params_out"]).group(1))


def test_training_runs_clean_under_the_sanitizers(energy):
    """The tt fit at rx 1 (the receiver's decisions, and by default the training: its schedule of
    5181 words, the switch, ADAPT2, then the trained second mode) in one GetWave call of
    TRAIN_BITS bits on the sanitized library: no report (the fixture), every bit counted right."""
    r = energy["bench_tt_train"]
    assert r["rc"] == 1 and r["getwave"] == 1 and r["close"] == 1, r["msg"]
    p = r["getwave_params_out"]
    assert "(mode 2)" in p and "(state 6)" in p and "(errors 0)" in p and "(locked 1)" in p, p


def test_header_bound_is_the_stated_one():
    text = (AMI_DIR / "rafter_rx.h").read_text()
    m = re.search(r"constexpr double kMinMainCursor = ([0-9.e+-]+);", text)
    assert m and float(m.group(1)) == MIN_MAIN_CURSOR


def test_init_refuses_an_all_zero_channel(energy):
    """A matrix of zeros is no channel: no bit reaches the pad, so there is no eye and no
    phase to find (the model before this took it and put its decisions at 0 ps)."""
    n = len(energy["zeros"]["impulse"])
    _refused(energy["zeros"], f"impulse_matrix row 0 has no energy: all its {n} samples are 0",
             "AMI_Init returns 0, the IBIS-AMI error code")
    _refused(energy["zeros_row_1"], "all its 1 samples are 0")
    # crosstalk rows do not make a channel of row 0
    _refused(energy["zero_row_0_with_aggressors"], "impulse_matrix row 0 has no energy")


def test_init_refuses_a_channel_scaled_by_1e_30(energy):
    """1e-30 of a real channel puts 1e-31 V at the pad for a 1 V transmitter: refused, with
    the main cursor that the model found (the numpy pulse of the same impulse) and the bound."""
    r = energy["scale_1e-30"]
    _refused(r, "has no energy: the main cursor of its one-UI pulse is ", "below 1e-06",
             "AMI_Init returns 0, the IBIS-AMI error code")
    got = float(re.search(r"one-UI pulse is ([-0-9.e+]+) V", r["msg"]).group(1))
    assert got == pytest.approx(main_cursor_ref(r["impulse"], SI, 32), rel=1e-5)
    assert got == pytest.approx(1e-30 * energy["_main_cursor"], rel=1e-5)


def test_init_bound_just_below_and_just_above(energy):
    """0.99 and 1.01 of the bound (the numpy main cursor of the scaled channel): the first
    refused, the second a channel like the plain one, scaled: the same decision phase (a
    linear eye scales, its best phase stays) and the plain output times the scale."""
    mc = energy["_main_cursor"]
    below, above, plain = energy["just_below"], energy["just_above"], energy["plain"]
    assert main_cursor_ref(below["impulse"], SI, 32) == pytest.approx(0.99 * MIN_MAIN_CURSOR)
    assert main_cursor_ref(above["impulse"], SI, 32) == pytest.approx(1.01 * MIN_MAIN_CURSOR)
    _refused(below, "has no energy", "below 1e-06")
    assert above["rc"] == 1, above["msg"]
    assert _phase(above) == _phase(plain)
    k = 1.01 * MIN_MAIN_CURSOR / mc
    assert np.allclose(above["out"], k * plain["out"], rtol=1e-9, atol=1e-12 * k * np.abs(plain["out"]).max())
    assert "(polarity 1)" in above["params_out"]


def test_init_takes_zero_aggressor_rows(energy):
    """No crosstalk is a valid matrix: zero aggressor rows with a real row 0 are accepted,
    row 0 filtered as alone and the aggressor rows left 0."""
    r, plain = energy["zero_aggressor_rows"], energy["plain"]
    assert r["rc"] == 1, r["msg"]
    n = len(plain["out"])
    assert np.array_equal(r["out"][:n], plain["out"])
    assert not np.any(r["out"][n:])
    assert _phase(r) == _phase(plain)


def test_init_refuses_a_nan_or_infinite_channel_sample(energy):
    _refused(energy["nan_sample"], "impulse_matrix row 0 sample 40 is not finite")
    _refused(energy["inf_sample"], "impulse_matrix row 0 sample 40 is not finite")


def test_negated_channel_is_named_and_decided_at_the_plain_phase(energy):
    """P and N swapped on the board: the channel's pulse has a negative main cursor. AMI_Init
    says so (msg, polarity -1 in params_out), returns the plain impulse negated, and decides
    at the plain channel's phase, which is the best of the plain pulse's linear eye (not 0 ps:
    the channel is delayed by 11 samples). The receiver then decides the inverted bits: the
    GetWave output is the plain one negated (the synthetic buffer curve is odd) at the same
    clock times, and its PRBS7 checker, which locks with no error on the plain channel, never
    locks on the inverted PRBS7 (each bit is the inverse of the x^7 + x^6 + 1 prediction)."""
    import ami_run
    plain, neg = energy["plain"], energy["negated"]
    assert plain["rc"] == 1 and neg["rc"] == 1, neg["msg"]
    assert energy["_main_cursor"] > 0 > main_cursor_ref(neg["impulse"], SI, 32)
    assert "NEGATED IMPULSE" not in plain["msg"] and "(polarity 1)" in plain["params_out"]
    assert "NEGATED IMPULSE: the main cursor of Init's pulse is negative" in neg["msg"]
    assert "P and N swapped" in neg["msg"]
    assert "(polarity -1)" in neg["params_out"]
    assert np.array_equal(neg["out"], -plain["out"])
    best = best_phase_ref(plain["out"], SI, UI)
    assert best > 0
    assert _phase(plain) == pytest.approx(best, abs=1e-17 + 1e-5 * UI)
    assert _phase(neg) == _phase(plain)
    assert plain["getwave"] == 1 and neg["getwave"] == 1
    assert np.allclose(neg["wave_out"], -plain["wave_out"], rtol=0, atol=1e-12)
    assert np.array_equal(neg["clocks"], plain["clocks"])
    assert len(plain["clocks"]) >= ENERGY_BITS - 2
    dec = (plain["clocks"] + UI / 2) % UI
    assert np.allclose(np.minimum(np.abs(dec - best), UI - np.abs(dec - best)), 0, atol=1e-15)
    cp = ami_run.checker_counts(plain["getwave_params_out"])
    cn = ami_run.checker_counts(neg["getwave_params_out"])
    assert cp["locked"] == 1 and cp["errors"] == 0 and cp["bits"] > ENERGY_BITS / 2, cp
    assert cn["locked"] == 0 and cn["bits"] == 0 and cn["decisions"] == cp["decisions"], cn


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bench_channels_are_far_above_the_bound(energy, corner):
    """The bound refuses no channel a receiver can use: the bench channels of the fits (16 dB
    at 6 GHz) have main cursors above 1e4 times it, and each corner's model takes its channel,
    and the channel negated at the same phase."""
    r, rn = energy[f"bench_{corner}"], energy[f"bench_{corner}_negated"]
    assert main_cursor_ref(r["impulse"], SI, 32) > 1e4 * MIN_MAIN_CURSOR
    assert r["rc"] == 1 and rn["rc"] == 1, (r["msg"], rn["msg"])
    assert "(polarity 1)" in r["params_out"] and "(polarity -1)" in rn["params_out"]
    assert _phase(rn) == _phase(r)
    assert np.array_equal(rn["out"], -r["out"])
