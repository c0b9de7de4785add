"""Check of the RAFTER bench channel (bench/channel.sp) in ngspice (bench code, not product IP).

What it runs (all decks are written into `workdir`, one ngspice thread each, one at a time):
  ch_ac.cir    AC, 10 MHz to 30 GHz in 10 MHz steps, 50 ohm per side source and load:
               SDD21 = Vd(rp, rn) for a differential source EMF of 2 V (and SDD11, SDD22).
  ch_tran.cir  transient, 40 ns at 1 ps maximum step: a single-UI pulse (83.333 ps between
               the 50 % points, 25 ps 20-80 % linear edges) from the 50 ohm per side source
               into the matched load. Its open-circuit amplitude is +-0.4 V per side, i.e.
               400 mV differential at a matched load: one symbol of the 800 mVppd NRZ stream
               of bench/tx.sp, so the cursors below add up, with signs, to the received signal.
               The same run gives the channel's transient CPU time for 40 ns.
  ch_dc.cir    operating point of the 20 ladder sections alone (the 100 nF board capacitors
               block DC): the DC resistance of one line.
Then it compares the transient pulse with the inverse FFT of S21 times the pulse's spectrum
(T-line delay taken out of S21 before the IFFT and added back to the time axis) and gives the
worst difference as % of the pulse peak.

run(workdir) -> dict of figures; it raises RuntimeError on any simulation failure (exit code,
error lines in the log, missing or short output). The CLI prints `name = value` lines and
writes doc/channel_loss.png (insertion loss, 600x400 px).
"""

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import ngrun  # noqa: E402

CHANNEL_SP = os.path.join(HERE, "channel.sp")
NGSPICE = os.environ.get("NGSPICE", "ngspice")

UI = 1.0 / 12e9
T20_80 = 25e-12
T0 = 100e-12          # centre of the pulse's rising edge
A_OC = 0.4            # open-circuit amplitude per side (V): 0.4 V differential at a matched load
DF = 10e6             # AC step; the IFFT window is 1/DF = 100 ns
FMAX = 30e9
TSTOP = 40e-9
TMAX = 1e-12
# pass bound of the pulse check (% of the peak): a 1 ps misalignment of the two pulses
# already gives about 1.4 %, trapezoidal integration at 1 ps gives about 0.02 %
PULSE_ERROR_BOUND_PCT = 1.0

# The kit comes from $PDK_ROOT (bench/ngrun.py fails plainly if it is not set), read when a
# deck is written: _header() and _spiceinit(); HEADER and SPICEINIT stay readable as names of
# this module (module __getattr__ below) for the tests that write their own decks.
HEADER_PARAMS = """.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
"""


def _header():
    return f".include {ngrun.pdk_root()}/asap7/models/ngspice/7nm_TT.pm\n" + HEADER_PARAMS


def _spiceinit():
    return ngrun.spiceinit(norefvalue=False)


def __getattr__(name):
    if name == "HEADER":
        return _header()
    if name == "SPICEINIT":
        return _spiceinit()
    raise AttributeError(name)


# log lines that mean the run failed even if ngspice exits with 0
BAD = re.compile(r"(^|\s)(error|fatal|aborted|abort|timestep too small|singular matrix|"
                 r"no simulations run|simulation interrupted|doanalyses|"
                 r"could not|cannot|can't)", re.I)


def tline_td(path=CHANNEL_SP):
    """Delay of the ideal T line of the channel (s), read from channel.sp."""
    txt = open(path).read()
    m = re.search(r"^\s*T\S*\s+.*\btd\s*=\s*([0-9.eE+-]+)\s*([pnuf]?)", txt, re.M | re.I)
    if not m:
        raise RuntimeError("no T line with td= in %s" % path)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2).lower()]
    return float(m.group(1)) * scale


def _ngspice(workdir, name, deck):
    """Run one deck in workdir; return (log text, cpu seconds). Raise on failure."""
    cir = os.path.join(workdir, name + ".cir")
    log = os.path.join(workdir, name + ".log")
    with open(cir, "w") as fh:
        fh.write(deck)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run([NGSPICE, "-b", cir], cwd=workdir, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    with open(log, "w") as fh:
        fh.write(p.stdout)
    if p.returncode != 0:
        raise RuntimeError("%s: ngspice exit code %d (log %s)" % (name, p.returncode, log))
    for line in p.stdout.splitlines():
        if BAD.search(line):
            raise RuntimeError("%s: ngspice log says: %s (log %s)" % (name, line.strip(), log))
    if "CHECK_DONE" not in p.stdout:
        raise RuntimeError("%s: control block did not finish (log %s)" % (name, log))
    return p.stdout, cpu


def _load(path, ncol):
    if not os.path.exists(path):
        raise RuntimeError("missing output %s" % path)
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < ncol or not np.all(np.isfinite(d)):
        raise RuntimeError("bad output %s" % path)
    return d


def _ac_deck(workdir):
    n = int(round(FMAX / DF))
    out = os.path.join(workdir, "ch_ac.dat")
    return """* RAFTER channel check: AC, matched 50 ohm per side (bench/channel_check.py)
%s.include %s
* forward: differential EMF 2 V at the transmit side, so SDD21 = Vd(rp,rn), SDD11 = Vd(tp,tn) - 1
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac -1
Rsp sp tp 50
Rsn sn tn 50
Xch tp tn rp rn 0 channel
Rlp rp 0 50
Rln rn 0 50
* reverse copy: EMF at the receive side, SDD22 = Vd(rp2,rn2) - 1
Vp2 sp2 0 dc 0 ac 1
Vn2 sn2 0 dc 0 ac -1
Rsp2 sp2 rp2 50
Rsn2 sn2 rn2 50
Xch2 tp2 tn2 rp2 rn2 0 channel
Rlp2 tp2 0 50
Rln2 tn2 0 50
.control
ac lin %d %g %g
let s21 = v(rp) - v(rn)
let s11 = v(tp) - v(tn) - 1
let s22 = v(rp2) - v(rn2) - 1
wrdata %s real(s21) imag(s21) real(s11) imag(s11) real(s22) imag(s22)
echo CHECK_DONE
.endc
.end
""" % (_header(), CHANNEL_SP, n, DF, n * DF, out)


def _tran_deck(workdir):
    tr = T20_80 / 0.6
    t1, t2 = T0 - tr / 2, T0 + tr / 2
    t3, t4 = T0 + UI - tr / 2, T0 + UI + tr / 2
    out = os.path.join(workdir, "ch_tran.dat")
    pw = lambda a: "pwl(0 0 %.6e 0 %.6e %g %.6e %g %.6e 0)" % (t1, t2, a, t3, a, t4)
    return """* RAFTER channel check: single-UI pulse, 50 ohm source, matched load (bench/channel_check.py)
%s.include %s
Vp sp 0 %s
Vn sn 0 %s
Rsp sp tp 50
Rsn sn tn 50
Xch tp tn rp rn 0 channel
Rlp rp 0 50
Rln rn 0 50
.save v(rp) v(rn)
.control
tran %g %g 0 %g
let vd = v(rp) - v(rn)
wrdata %s vd
echo CHECK_DONE
.endc
.end
""" % (_header(), CHANNEL_SP, pw(A_OC), pw(-A_OC), TMAX, TSTOP, TMAX, out)


def _dc_deck(workdir):
    secs = "\n".join("X%d n%d n%d 0 channel_sec" % (k + 1, k, k + 1) for k in range(20))
    return """* RAFTER channel check: DC resistance of the 20 ladder sections of one line
%s.include %s
I1 0 n0 dc 1
%s
Vsh n20 0 dc 0
.control
op
print v(n0)
echo CHECK_DONE
.endc
.end
""" % (_header(), CHANNEL_SP, secs)


def pulse_spectrum(f, amp=A_OC, ui=UI, t20_80=T20_80, t0=T0):
    """Fourier transform of the trapezoidal pulse (linear edges) whose 50 % points are t0, t0+ui."""
    tr = t20_80 / 0.6
    return amp * ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (t0 + ui / 2))


def run(workdir, plot_path=None):
    """Run the AC, transient and DC decks in workdir and return the figures (dict)."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write(_spiceinit())
    res = {}

    # AC
    _ngspice(workdir, "ch_ac", _ac_deck(workdir))
    d = _load(os.path.join(workdir, "ch_ac.dat"), 12)
    f = d[:, 0]
    n = int(round(FMAX / DF))
    if len(f) != n or abs(f[0] - DF) > 1 or abs(f[-1] - FMAX) > 1e3:
        raise RuntimeError("AC sweep has %d points from %g to %g" % (len(f), f[0], f[-1]))
    s21 = d[:, 1] + 1j * d[:, 3]
    s11 = d[:, 5] + 1j * d[:, 7]
    s22 = d[:, 9] + 1j * d[:, 11]
    il = -20 * np.log10(np.abs(s21))
    at = lambda fx: float(il[int(round(fx / DF)) - 1])
    res["channel_il_db"] = at(6e9)
    for g in (1, 3, 12, 20):
        res["channel_il_%dg_db" % g] = at(g * 1e9)
    m20 = f <= 20e9
    res["channel_il_monotonic_20g"] = int(np.all(np.diff(il[m20]) > 0))
    rl = -20 * np.log10(np.maximum(np.abs(s11), np.abs(s22)))
    res["channel_rl_min_db_to_6g"] = float(rl[f <= 6e9].min())
    res["channel_rl_min_db_to_12g"] = float(rl[f <= 12e9].min())

    # transient pulse
    _, cpu = _ngspice(workdir, "ch_tran", _tran_deck(workdir))
    res["channel_tran_cpu_s"] = cpu
    t = _load(os.path.join(workdir, "ch_tran.dat"), 2)
    tt, vt = t[:, 0], t[:, 1]
    if tt[-1] < TSTOP * (1 - 1e-6) or np.max(np.diff(tt)) > TMAX * 1.001:
        raise RuntimeError("transient stopped at %g s or stepped over %g s" % (tt[-1], TMAX))

    # inverse FFT of S21 x pulse spectrum, T-line delay taken out and put back
    td = tline_td()
    res["channel_tline_td_ps"] = td * 1e12
    h = s21 * np.exp(2j * np.pi * f * td)
    h0 = np.abs(s21[0])                      # DC bin: the coupling caps' 16 kHz corner is far below DF
    H = np.concatenate([[h0], h])
    F = np.arange(len(H)) * DF
    dt = 1e-12
    nt = int(round(1.0 / (DF * dt)))
    v_fft = np.fft.irfft(H * pulse_spectrum(F), n=nt) * nt * DF
    t_fft = np.arange(nt) * dt + td
    win = (t_fft <= min(TSTOP, td + 5e-9))
    v_tr = np.interp(t_fft[win], tt, vt)
    peak = float(np.max(vt))
    err = float(np.max(np.abs(v_tr - v_fft[win])))
    res["channel_pulse_error_pct"] = 100 * err / peak
    res["channel_pulse_error_bound_pct"] = PULSE_ERROR_BOUND_PCT
    res["channel_pulse_peak_mv"] = 1e3 * peak
    tpk = float(tt[np.argmax(vt)])
    res["channel_pulse_peak_time_ns"] = tpk * 1e9
    res["channel_delay_ns"] = (tpk - (T0 + UI / 2)) * 1e9
    for k, name in ((-1, "m1"), (0, "0"), (1, "1"), (2, "2"), (3, "3")):
        res["channel_h%s_mv" % name] = 1e3 * float(np.interp(tpk + k * UI, tt, vt))
    # what is left of the pulse 1 ns after its peak (tail)
    res["channel_h_tail_1ns_mv"] = 1e3 * float(np.interp(tpk + 1e-9, tt, vt))

    # DC resistance of one line
    log, _ = _ngspice(workdir, "ch_dc", _dc_deck(workdir))
    m = re.search(r"v\(n0\)\s*=\s*([-+0-9.eE]+)", log)
    if not m:
        raise RuntimeError("ch_dc: no v(n0) in the log")
    res["channel_rdc_ohm"] = float(m.group(1))

    res["_source"] = ("bench/channel_check.py in %s: ch_ac.cir (AC 10 MHz..30 GHz, 10 MHz step), "
                      "ch_tran.cir (tran 40 ns, 1 ps max step, single-UI pulse), ch_dc.cir (op)"
                      % workdir)
    if plot_path:
        plot(f, il, res, plot_path)
    return res


def plot(f, il, res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f / 1e9, -il, lw=1.5)
    ax.axvline(6, color="gray", ls=":", lw=1)
    ax.plot([6], [-res["channel_il_db"]], "o", color="C3")
    ax.annotate("IL %.2f dB at 6 GHz" % res["channel_il_db"], (6, -res["channel_il_db"]),
                xytext=(8, -12), textcoords="offset points")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("RAFTER bench channel, ngspice AC (bench/channel_check.py)", fontsize=9)
    ax.set_xlim(0, 30)
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="ngspice check of bench/channel.sp")
    ap.add_argument("--workdir", default=os.path.join(REPO, "build", "channel_check"),
                    help="run folder (default build/channel_check, which git ignores)")
    ap.add_argument("--plot", default=os.path.join(REPO, "doc", "channel_loss.png"),
                    help="insertion-loss PNG ('' for none)")
    a = ap.parse_args(argv)
    res = run(a.workdir, plot_path=a.plot or None)
    for k, v in res.items():
        if k.startswith("_"):
            print("# %s" % v)
        elif isinstance(v, float):
            print("%s = %.4g" % (k, v))
        else:
            print("%s = %s" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
