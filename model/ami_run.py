"""Build and run the RAFTER IBIS-AMI receiver model (model/ami/) through pyibis-ami.

Bench and test side (Python). The lane bench calls this to compare the model's eye with the
transistor eye on the same channel and pattern:

    so = ami_run.build(outdir)                       # make -C model/ami OUT=outdir
    r = ami_run.run_getwave(so, ami_path, pulse_path, bits)
    eye, delay, _ = ami_run.model_eye(r, bits, first, last)

The pad wave is built from the bench channel's pulse file (format: model/ami/rafter_sample.h):
d[n] = 2 bits[n] - 1, wave(t) = sum_n d[n] pulse(t - n UI), sample 0 at the centre of bit 0's
first edge at the transmitter, zero before bit 0 (the transmitter idles at zero differential).
AMI_Init gets the channel's impulse response derived from the same pulse, so that its
statistical output and its best phase (phase < 0) belong to the same channel.

The blocks bench's timing margin opens the sample API at any hold phase through PhaseOpener
(code m held at phase + m UI, its bank and index kept: the .ami's phase within the UI and the
pulse file delayed by whole samples; set_leaves() edits the .ami's leaves, write_pulse() writes
the delayed pulse).

pyibis-ami (10.1.0) loads the library (AMIModel, by absolute path) and runs AMI_Init from the
.ami file (AMIParamConfigurator.get_init). GetWave is called here through ctypes on the same
loaded library and handle, because AMIModel.getWave returns wrong clock times after its first
call (it appends its whole reused clock buffer; see the project's notes).
"""
import ctypes
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

# The lane's pins carry the Gray code g of each code n (spice/therm2bin.sp); the logic decodes
# it (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0). GRAY2BIN[g] = n.
GRAY2BIN = np.array([0, 1, 3, 2, 7, 6, 4, 5])

HERE = Path(__file__).resolve().parent
AMI_DIR = HERE / "ami"
LIB_NAME = "librafter_rx.so"


def build(outdir):
    """Build the model with its Makefile into outdir; return the absolute path of the .so."""
    out = Path(outdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["make", "--no-print-directory", "-C", str(AMI_DIR), f"OUT={out}"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"model build failed (exit {r.returncode}):\n{r.stdout}\n{r.stderr}")
    so = out / LIB_NAME
    if not so.is_file():
        raise RuntimeError(f"model build made no {so}")
    return str(so)


def read_pulse(path):
    """The bench channel's pulse file: returns (ts, ui, pulse) with pulse a numpy array (V)."""
    head = None
    vals = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = s.split()
            if head is None:
                if len(parts) != 2:
                    raise ValueError(f"{path} line {n}: expected 'ts UI'")
                head = (float(parts[0]), float(parts[1]))
            else:
                if len(parts) != 1:
                    raise ValueError(f"{path} line {n}: one sample a line")
                vals.append(float(parts[0]))
    if head is None or len(vals) < 2:
        raise ValueError(f"{path}: no pulse samples")
    return head[0], head[1], np.array(vals)


def samples_per_ui(ui, si):
    """UI / si as an integer (pyibis-ami and the model's clocks need a whole number)."""
    n = int(round(ui / si))
    if n < 1 or abs(ui / si - n) > 1e-6 * n:
        raise ValueError(f"UI {ui} is not a whole number of sample intervals {si}")
    return n


def resample_pulse(pulse, ts_p, si):
    """The pulse (a voltage wave) at interval si by linear interpolation, over its length."""
    if abs(ts_p / si - 1.0) < 1e-9:
        return np.asarray(pulse, dtype=float)
    t_end = (len(pulse) - 1) * ts_p
    t = np.arange(0.0, t_end * (1 + 1e-12) + si / 2, si)
    t = t[t <= t_end * (1 + 1e-12)]
    return np.interp(t, np.arange(len(pulse)) * ts_p, pulse)


def pad_wave(pulse, ts_p, ui, bits, si, n_samples=None):
    """Pad wave of a bit pattern at interval si: sum_n (2 bits[n] - 1) pulse(t - n UI)."""
    n = samples_per_ui(ui, si)
    p = resample_pulse(pulse, ts_p, si)
    d = 2.0 * np.asarray(bits, dtype=float) - 1.0
    up = np.zeros(len(d) * n)
    up[::n] = d
    w = np.convolve(up, p)
    if n_samples is None:
        n_samples = len(d) * n
    if len(w) < n_samples:
        w = np.pad(w, (0, n_samples - len(w)))
    return w[:n_samples]


def impulse_from_pulse(pulse, ts_p, ui, si):
    """Channel impulse response (V/s at si) whose 1-UI pulse is the given pulse.

    The step response is s[i] = sum_k p[i - k N] (N samples a UI); h[i] = (s[i] - s[i-1]) / si.
    """
    n = samples_per_ui(ui, si)
    p = resample_pulse(pulse, ts_p, si)
    s = np.array(p, dtype=float)
    for i in range(n, len(s)):
        s[i] += s[i - n]
    return np.diff(s, prepend=0.0) / si


def _bind(so):
    lib = ctypes.CDLL(str(so))
    f = lib.AMI_GetWave
    f.restype = ctypes.c_long
    f.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                  ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    return f


def init_model(so, ami_path, ui, si, impulse, overrides=None):
    """AMI_Init of the .ami file's parameters (with overrides {name: value}) through pyibis-ami.

    Returns the AMIModel (initialised). Raises RuntimeError if AMI_Init failed.
    """
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    so = os.path.abspath(so)
    with open(ami_path) as fh:
        cfg = AMIParamConfigurator(fh.read())
    if cfg.ami_parsing_errors:
        raise RuntimeError(f"{ami_path}: pyibis-ami parse errors: {cfg.ami_parsing_errors}")
    for name, value in (overrides or {}).items():
        cfg.set_param_val(["Model_Specific", name], value)
    init = cfg.get_init(ui, si, np.asarray(impulse, dtype=float), ami_params=cfg.input_ami_params)
    m = AMIModel(so)
    m.initialize(init)
    msg = (m.msg or b"").decode(errors="replace")
    if not msg or "failed" in msg:
        raise RuntimeError(f"AMI_Init failed: {msg}")
    return m


def get_wave(so, model, wave, samples_per_call, want_params_out=False):
    """AMI_GetWave over wave in chunks (the last may be shorter); returns (out, clocks, cpu),
    and with want_params_out the last call's params_out (str) as a fourth item.

    clocks are the IBIS clock times (decision instant - UI/2) of all calls; cpu the process
    CPU seconds spent inside AMI_GetWave.
    """
    f = _bind(so)
    handle = ctypes.c_void_p(ctypes.cast(model._ami_mem_handle, ctypes.c_void_p).value)
    wave = np.asarray(wave, dtype=float)
    out = np.empty(len(wave))
    clocks = []
    pout = ctypes.c_char_p()
    cpu = 0.0
    nbuf = samples_per_call + 16
    for i in range(0, len(wave), samples_per_call):
        chunk = np.array(wave[i:i + samples_per_call], dtype=float)   # a copy: GetWave works in place
        ct = np.full(nbuf, np.nan)
        c0 = time.process_time()
        ok = f(chunk.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), len(chunk),
               ct.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.byref(pout), handle)
        cpu += time.process_time() - c0
        if ok != 1:
            raise RuntimeError(f"AMI_GetWave failed: {pout.value!r}")
        out[i:i + len(chunk)] = chunk
        end = np.nonzero(ct == -1.0)[0]
        if len(end) == 0:
            raise RuntimeError("AMI_GetWave wrote no -1 at the end of its clock times")
        clocks.extend(ct[:end[0]])
    if want_params_out:
        return out, np.array(clocks), cpu, (pout.value or b"").decode(errors="replace")
    return out, np.array(clocks), cpu


def checker_counts(params_out):
    """The PRBS7 checker's counts from GetWave's params_out, (rafter_rx (bits N)(errors E)
    (locked L)(lost X)(decisions D)): a dict of ints; ValueError if one is missing."""
    out = {}
    for k in ("bits", "errors", "locked", "lost", "decisions"):
        m = re.search(r"\(" + k + r" (-?\d+)\)", params_out)
        if not m:
            raise ValueError(f"GetWave's params_out has no ({k} ..): {params_out!r}")
        out[k] = int(m.group(1))
    return out


def run_getwave(so, ami_path, pulse_path, bits, overrides=None, samples_per_call=None,
                si=None, delay_samples=0):
    """Run AMI_Init and AMI_GetWave of a .ami file on a channel pulse file and a bit pattern.

    delay_samples: zero samples before the pad wave (the transmitter idles), which delays the
    whole wave. Returns a dict: t, v (buffer output, V, differential), decisions (instants of
    the model's DFE decisions, s: IBIS clock times + UI/2), cpu_seconds (AMI_Init and
    AMI_GetWave), ui, si, init_msg, init_params_out, init_out (Init's output impulse, V/s),
    getwave_params_out (of the last call) and checker (its PRBS7 checker's counts).
    """
    ts_p, ui, pulse = read_pulse(pulse_path)
    if si is None:
        si = ts_p
    n = samples_per_ui(ui, si)
    h = impulse_from_pulse(pulse, ts_p, ui, si)
    c0 = time.process_time()
    m = init_model(so, ami_path, ui, si, h, overrides)
    cpu_init = time.process_time() - c0
    # Init's strings before GetWave: they hold until the next call on the handle
    init_msg, init_pout, init_out = m.msg.decode(errors="replace"), m.ami_params_out, np.array(m.initOut)
    wave = pad_wave(pulse, ts_p, ui, bits, si)
    if delay_samples:
        wave = np.concatenate([np.zeros(int(delay_samples)), wave])
    if samples_per_call is None:
        samples_per_call = 32 * n
    v, clocks, cpu_gw, pout = get_wave(so, m, wave, samples_per_call, want_params_out=True)
    res = {"t": np.arange(len(v)) * si, "v": v, "decisions": clocks + ui / 2,
           "cpu_seconds": cpu_init + cpu_gw, "cpu_getwave": cpu_gw, "ui": ui, "si": si,
           "init_msg": init_msg, "init_params_out": init_pout,
           "init_out": init_out, "getwave_params_out": pout,
           "checker": checker_counts(pout)}
    del m          # AMI_Close
    return res


def model_eye(res, bits, first, last, delays=None):
    """Eye height of the model's buffer output (bench/decide.py eye_height) over bits
    [first, last) at the best delay (default: 0 to 40 UI in 0.5 ps, as the lane bench)."""
    import sys
    bench = str(HERE.parent / "bench")
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import decide
    if delays is None:
        delays = np.arange(0, 40 * decide.UI, 0.5e-12)
    return decide.eye_height(res["t"], res["v"], np.asarray(bits), first, last, delays)


class SampleModel:
    """The sample API (model/ami/rafter_sample.h) of the built library through ctypes.

    The logic's bench calls the same functions through DPI-C; this is for Python benches and
    tests. Methods raise RuntimeError on a negative return, with the model's message.
    """

    _sigs = {
        "rafter_open": (ctypes.c_void_p, [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_int]),
        "rafter_close": (None, [ctypes.c_void_p]),
        "rafter_error": (ctypes.c_char_p, [ctypes.c_void_p]),
        "rafter_set_trim": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]),
        "rafter_set_cal": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int]),
        "rafter_set_idle": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int]),
        "rafter_next_word": (ctypes.c_int, [ctypes.c_void_p, ctypes.POINTER(ctypes.c_int)]),
        "rafter_latency": (ctypes.c_int, [ctypes.c_void_p]),
        "rafter_sent_bit": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_long]),
        "rafter_switch_mv": (ctypes.c_double, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]),
        "rafter_best_trim": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int]),
        "rafter_trim_reachable": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int]),
        "rafter_set_offset_mv": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_double]),
        "rafter_lsb_mv": (ctypes.c_double, [ctypes.c_void_p]),
        "rafter_ls_taps": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int] + [ctypes.POINTER(ctypes.c_double)] * 3),
        "rafter_phase_ps": (ctypes.c_double, [ctypes.c_void_p]),
        "rafter_eye_mv": (ctypes.c_double, [ctypes.c_void_p]),
        "rafter_idle_mv": (ctypes.c_double, [ctypes.c_void_p]),
        "rafter_period_samples": (ctypes.c_long, [ctypes.c_void_p]),
        "rafter_buffer_period": (ctypes.c_long, [ctypes.c_void_p, ctypes.POINTER(ctypes.c_double),
                                                 ctypes.c_long]),
        "rafter_level_mv": (ctypes.c_double, [ctypes.c_void_p, ctypes.c_int]),
        "rafter_fact": (ctypes.c_double, [ctypes.c_void_p, ctypes.c_char_p]),
    }

    @classmethod
    def bind(cls, so):
        lib = ctypes.CDLL(os.path.abspath(so))
        for name, (res, args) in cls._sigs.items():
            f = getattr(lib, name)
            f.restype = res
            f.argtypes = args
        return lib

    def __init__(self, so, ami_path, pulse_path, seed=1):
        self.lib = self.bind(so)
        h = self.lib.rafter_open(str(ami_path).encode(), str(pulse_path).encode(), int(seed))
        if not h:
            raise RuntimeError(self.lib.rafter_error(None).decode())
        self.h = ctypes.c_void_p(h)
        self._word = (ctypes.c_int * 8)()

    def close(self):
        if self.h is not None:
            self.lib.rafter_close(self.h)
            self.h = None

    def __del__(self):
        try:
            self.close()
        except Exception:
            pass

    def _check(self, r):
        if r < 0:
            raise RuntimeError(self.lib.rafter_error(self.h).decode())
        return r

    def set_trim(self, index, code):
        return self._check(self.lib.rafter_set_trim(self.h, index, code))

    def set_cal(self, cal):
        return self._check(self.lib.rafter_set_cal(self.h, int(cal)))

    def set_idle(self, idle):
        return self._check(self.lib.rafter_set_idle(self.h, int(idle)))

    def words(self, n, pins=False):
        """n words of eight codes as an (n, 8) int array: the codes 0..7, decoded from the Gray
        code that rafter_next_word gives (what the lane's pins carry) as the logic decodes it
        (gray2bin, rtl/rafter_gray2bin.sv); pins=True: the Gray codes as given."""
        out = np.empty((n, 8), dtype=int)
        for i in range(n):
            self._check(self.lib.rafter_next_word(self.h, self._word))
            out[i] = self._word[:]
        return out if pins else GRAY2BIN[out]

    def latency(self):
        return self.lib.rafter_latency(self.h)

    def sent_bit(self, n):
        return self._check(self.lib.rafter_sent_bit(self.h, n))

    def switch_mv(self, index, code):
        return self.lib.rafter_switch_mv(self.h, index, code)

    def best_trim(self, index):
        return self._check(self.lib.rafter_best_trim(self.h, index))

    def trim_reachable(self, index):
        return self._check(self.lib.rafter_trim_reachable(self.h, index))

    def set_offset_mv(self, index, mv):
        return self._check(self.lib.rafter_set_offset_mv(self.h, index, mv))

    def lsb_mv(self):
        return self.lib.rafter_lsb_mv(self.h)

    def ls_taps(self, nwords):
        h1, h2, lv = ctypes.c_double(), ctypes.c_double(), ctypes.c_double()
        self._check(self.lib.rafter_ls_taps(self.h, nwords, ctypes.byref(h1), ctypes.byref(h2),
                                            ctypes.byref(lv)))
        return h1.value, h2.value, lv.value

    def phase_ps(self):
        return self.lib.rafter_phase_ps(self.h)

    def eye_mv(self):
        return self.lib.rafter_eye_mv(self.h)

    def idle_mv(self):
        return self.lib.rafter_idle_mv(self.h)

    def buffer_period(self):
        """The noise-free buffer output (V) over one PRBS7 period at the model's ts."""
        n = self._check(self.lib.rafter_period_samples(self.h))
        buf = np.empty(n)
        self._check(self.lib.rafter_buffer_period(
            self.h, buf.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), n))
        return buf

    def level_mv(self, index):
        return self.lib.rafter_level_mv(self.h, index)

    def fact(self, name):
        v = self.lib.rafter_fact(self.h, name.encode())
        if not np.isfinite(v):
            raise RuntimeError(f"the model has no fact {name!r}")
        return v


# ---------------------------------------------------------------------------------------------
# the sample API at any hold phase (the blocks bench's sweep of the sampling phase)
# ---------------------------------------------------------------------------------------------
def _leaf_re(name):
    # a Model_Specific leaf as model/fit.py writes it: (name (Usage In) (Type T) (Value x) ...),
    # or a number's (name (Usage In) (Type T) (Range x min max) ...), whose x (typ) is the value
    return re.compile(r"(\(" + re.escape(name) + r"\s+\(Usage In\)\s+\(Type \w+\)\s+\((?:Value|Range) )"
                      r"(\"[^\"]*\"|[^()\s\"]+)((?:\s+[^()\s\"]+){0,2}\))")


def read_leaf(ami_text, name):
    """The value text of the Model_Specific leaf `name` as written (a string with its quotes;
    exactly one such leaf, else ValueError)."""
    found = _leaf_re(name).findall(ami_text)
    if len(found) != 1:
        raise ValueError(f"the .ami text has {len(found)} leaves ({name} (Usage In) (Type ..) "
                         f"(Value ..)), expected one")
    return found[0][1]


def set_leaves(ami_text, values):
    """The .ami text with the Value of each named leaf replaced ({name: number, or str for a
    String leaf, written quoted}); each leaf must be there exactly once (ValueError otherwise)."""
    for name, value in values.items():
        if isinstance(value, str):
            if '"' in value:
                raise ValueError(f"a quote in the value of {name}")
            text = f'"{value}"'
        else:
            text = repr(float(value))
        new, n = _leaf_re(name).subn(lambda m: m.group(1) + text + m.group(3), ami_text)
        if n != 1:
            raise ValueError(f"the .ami text has {n} leaves {name}, expected one")
        ami_text = new
    return ami_text


def add_leaves(ami_text, leaves):
    """The .ami text with Model_Specific leaves set: {name: (type, value, description)}; a leaf
    that is there gets its Value replaced (set_leaves), a new one is written after
    (Model_Specific as model/fit.py writes its leaves (Usage In) (Type T) (Value x)
    (Description d). type: Float, Integer or String (value a list of numbers: blank-separated)."""
    add = []
    for name, (typ, value, desc) in leaves.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            value = " ".join(repr(int(v)) if typ == "String" and float(v) == int(v) else repr(float(v))
                             for v in value)
        if typ == "Integer":
            text = str(int(value))
        elif typ == "String":
            text = f'"{value}"'
        else:
            text = repr(float(value))
        if _leaf_re(name).search(ami_text):
            ami_text = set_leaves(ami_text, {name: value if typ == "String" else float(value)})
            continue
        add.append(f'    ({name} (Usage In) (Type {typ}) (Value {text}) (Description "{desc}"))')
    if add:
        m = re.search(r"\(Model_Specific[ \t]*\n", ami_text)
        if not m:
            raise ValueError("the .ami text has no (Model_Specific line")
        ami_text = ami_text[:m.end()] + "\n".join(add) + "\n" + ami_text[m.end():]
    return ami_text


def write_pulse(path, ts, ui, pulse, note):
    """A pulse file in the format that read_pulse() and the model read: '#' note lines, 'ts UI',
    one sample a line."""
    with open(path, "w") as fh:
        for line in note:
            fh.write(f"# {line}\n")
        fh.write(f"{float(ts)!r} {float(ui)!r}\n")
        fh.write("\n".join(repr(float(v)) for v in pulse) + "\n")
    return path


class PhaseOpener:
    """The sample API of one .ami and pulse file, opened so that code m is held at
    phase + m UI on the pulse file's time axis for any phase, not only in [0, UI).

    The model's own phase parameter is taken modulo UI, and its codes keep their index m and
    bank (m mod 2) at every phase. To move the hold instant by more than the rest of its UI
    without renumbering the codes, the phase is split into whole samples of the pulse file and
    the rest: the .ami gets phase = anchor x ts + rest (inside the UI), and the pulse is delayed
    by anchor - whole samples (leading zeros, or its leading samples dropped: those must be
    below 1e-3 of its peak). Delaying the pad wave by k samples delays the whole front end's
    output by k samples (it is time invariant and the sample API's wave is periodic), so code m
    is then held at exactly phase + m UI. Any anchor gives the same held values; the anchor
    (the whole samples of the reference phase) only keeps the delays short. The pulse file's
    ts must equal the model's ts (so that a delay of whole pulse samples is one of whole
    model samples).

    overrides: further leaves of the .ami to set (e.g. {"noise_hold": 0, "noise_comp": 0}).
    Files are written into workdir (one .ami per distinct phase rest, one pulse per delay).
    """

    def __init__(self, so, ami_path, pulse_path, workdir, anchor_phase, overrides=None):
        self.so = so
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        with open(ami_path) as fh:
            self.ami_text = fh.read()
        self.ts, self.ui, self.pulse = read_pulse(pulse_path)
        ts_model = float(read_leaf(self.ami_text, "ts"))
        if abs(ts_model / self.ts - 1.0) > 1e-9:
            raise ValueError(f"the pulse file's ts {self.ts} s is not the model's ts {ts_model} s")
        self.n = samples_per_ui(self.ui, self.ts)
        self.overrides = dict(overrides or {})
        self.anchor = int(min(max(np.floor(anchor_phase / self.ts + 1e-9), 0), self.n - 1))
        self.peak = float(np.max(np.abs(self.pulse)))
        self._ami = {}
        self._pulse = {}
        self.opens = 0

    def split(self, phase):
        """(phase parameter within the UI, pulse delay in samples) of a hold phase."""
        j = int(np.floor(phase / self.ts + 1e-9))
        rest = phase - j * self.ts
        if rest < 0:
            rest = 0.0
        if rest >= self.ts:
            j, rest = j + 1, rest - self.ts
        p = self.anchor * self.ts + rest
        if not 0 <= p < self.ui:
            raise ValueError(f"phase parameter {p} s outside [0, UI)")
        return p, self.anchor - j

    def _files(self, phase):
        p, k = self.split(phase)
        key = repr(p)
        if key not in self._ami:
            path = self.workdir / f"phase_{len(self._ami)}.ami"
            path.write_text(set_leaves(self.ami_text, {"phase": p, **self.overrides}))
            self._ami[key] = str(path)
        if k not in self._pulse:
            if k >= 0:
                pulse = np.concatenate([np.zeros(k), self.pulse])
            else:
                cut = self.pulse[:-k]
                if len(cut) >= len(self.pulse) or np.max(np.abs(cut)) > 1e-3 * self.peak:
                    raise ValueError(f"the pulse cannot be advanced by {-k} samples: its "
                                     f"leading samples are not below 1e-3 of its peak")
                pulse = self.pulse[-k:]
            path = self.workdir / f"pulse_{'p' if k >= 0 else 'm'}{abs(k)}.txt"
            write_pulse(path, self.ts, self.ui, pulse,
                        [f"the bench channel's pulse delayed by {k} samples of {self.ts!r} s "
                         f"(model/ami_run.py PhaseOpener)"])
            self._pulse[k] = str(path)
        return self._ami[key], self._pulse[k]

    def open(self, phase, seed):
        """A SampleModel whose code m is held at phase + m UI (s) and draws its noise from seed."""
        ami, pulse = self._files(phase)
        self.opens += 1
        return SampleModel(self.so, ami, pulse, seed)


def speed(so, ami_path, pulse_path, nwords=1_000_000, nbits=4000):
    """Speed of the model: sample API words a second (rafter_ls_taps over nwords, a loop in C)
    and AMI_GetWave samples a second (nbits of PRBS7 at the pulse file's ts), process CPU time."""
    import sys
    bench = str(HERE.parent / "bench")
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import prbs
    s = SampleModel(so, ami_path, pulse_path, seed=1)
    for i in range(14):
        s.set_trim(i, s.best_trim(i))
    c0 = time.process_time()
    s.ls_taps(nwords)
    cpu_w = time.process_time() - c0
    s.close()
    r = run_getwave(so, ami_path, pulse_path, np.array(prbs.prbs7(nbits)))
    return {"words_per_s": nwords / cpu_w, "words": nwords, "words_cpu_s": cpu_w,
            "getwave_samples_per_s": len(r["v"]) / r["cpu_getwave"], "samples": len(r["v"]),
            "getwave_cpu_s": r["cpu_getwave"]}


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="build the RAFTER AMI model and time it")
    ap.add_argument("what", choices=["build", "speed"])
    ap.add_argument("--out", required=True, help="build folder (outside the repository, or build/)")
    ap.add_argument("--ami", help=".ami file (speed)")
    ap.add_argument("--pulse", help="pulse file (speed)")
    a = ap.parse_args(argv)
    so = build(a.out)
    print(f"library = {so}")
    if a.what == "speed":
        if not (a.ami and a.pulse):
            ap.error("speed needs --ami and --pulse")
        for k, v in speed(so, a.ami, a.pulse).items():
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
