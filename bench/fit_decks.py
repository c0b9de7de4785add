"""The ngspice decks that the RAFTER model is fitted from, at one corner (bench code, not product
IP).

    sim = simulate(wdir, header, netlist, corner)

header and netlist are the sign-off's $SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale
lscale cw wire_th) and $SIGNOFF_NETLIST (the leaf .subckts); the parents (flash_bank) are
.include'd from spice/. Every deck is written into wdir and run there with one ngspice thread;
each log is checked (an error, an aborted run, a failed operating point) and every transient
must reach its stop time, else BenchError is raised. The decks, in the order they run:

  fit_cap    AC of a track-and-hold in hold (clock low, its dummy on) with a flash bank on its
             outputs (comparators in reset), less the same th alone: the differential hold-node
             capacitance (for kT/C) and the comparators' input capacitance, which the other
             front-end decks put on each th output as a lumped load. Its th inputs sit at the
             buffer output common mode of an undriven front end in the same deck.
  fit_ac     front end in circuit, AC: rx_term, ctle, rx_bias, rx_buf as the lane connects them
             (frontend.frontend_lines()), the buffer loaded by the two track-and-holds (bank a's
             tracking, bank b's holding: the time average of the half-rate pair) with the
             comparators' input capacitance in reset (as while their th tracks). A 1 A
             differential AC current at the pads; h_ctle = (ctp - ctn) / (padp - padn) and
             h_buf = (bufp - bufn) / (ctp - ctn) on a linear grid to the Nyquist frequency of TS
             (model/fit.py fits them by rational functions). Its operating point gives the
             common modes of the ctle and buffer outputs. (The fit's own deck; frontend.measure's
             frontend_ac.txt is not read.)
  fit_dc     rx_buf alone with rx_bias, at the ctle output common mode, its differential input
             swept from -0.5 V to +0.5 V: the buffer's DC curve.
  fit_ctle   the front end as in fit_ac, its pads driven by ideal sources about their own common
             mode with PRBS7 at levels from 50 to 500 mV peak differential (ctle_drive()): the
             ctle output's large-signal wave, from which model/fit.py fits the ctle's static
             curve after ctle_ir (fit_ctle_curve).
  fit_pulse  transmitter (bench/tx.sp, a pattern from bench/prbs.py's writer), bench channel
             (bench/channel.sp) and the front end with the two th and their clock chains as in
             the lane, three times in one deck: one +1 symbol among -1 symbols, all -1 symbols,
             and PRBS7. The pad pulse is half the difference of the first two, from the +1
             symbol's first edge centre on; the PRBS7 copy checks the fitted front end.
  fit_th     a th with its clock chain and one flash bank (ladder, seven sa_comp at code 16,
             therm2bin), clocked as the lane clocks bank a, driven by ideal sources at the buffer
             output common mode with one level a 6 GHz cycle (signs alternating, so that the
             comparators' kick-back is in it): th_gain = regression slope of the held
             differential value at the comparators' firing instant over the level. Its
             operating point (t = 0, cal low) gives the ladder taps; its waveforms of comparator
             4 give the quantities of the comparator noise estimate (noise_estimate()).
  fit_comp   the 14 comparators of the lane with the seed-1 mismatch of bench/mismatch.py,
             clocked as in the lane, reference inputs from a ladder in calibration (cal high),
             each with its own input and trim sources: the switching point at each code of
             TRIM_CODES by an in-circuit successive approximation (comparator_deck()), read
             back by analyse_main(). One deck a bank (fit_comp_a, fit_comp_b).
  fit_comp2  only for points that fit_comp did not pin down to +-1 mV: those comparators again,
  fit_comp3  each at its one code, from fit_comp's estimate (+-4 mV), and if that misses or
             fit_comp's search ran out of its range, over +-255.5 mV (static_searches(); up
             to GROUPS_A_DECK groups of seven a deck, fit_comp3_0, fit_comp3_1, ...).
  fit_compd  only for comparators whose fit_comp search ran out of its range at both end
             codes (a trim that moves next to nothing, e.g. tests/faults/trim_pair_gate.patch):
             those again through every code, code 0 over +-255.5 mV, each later one from the
             point before it (dead_trim_search(); fit_compd_0, fit_compd_1), instead of each
             point at its static code over +-255.5 mV; a miss goes on to fit_comp2/fit_comp3.
  fit_live   the 14 comparators again at code 16, each bank's seven on one ladder with its taps
             live (cal low, as the lane's data path has it), at fit_comp's common mode: the
             switching point with the reference pair on r_k, r_(8-k) (live_thresholds(); a miss
             again over +-255.5 mV in fit_live3). The model's threshold of comparator k is
             sp_live_k - sp_cal_k(16): the ladder's r_k - r_(8-k) times the reference pair's
             weight, which is under 1 where the signal pair's gates sit at another common mode
             than the ladder's. Its CPU is printed (fit_live_cpu_s).

  fit_cnoise the comparators' input-referred noise, measured (comparator_noise()):
             fit_cnoise_bias (comparator a4 at its switching point, noise-free: its devices'
             bias mid-integration and in precharge), fit_cnoise_psd (.noise of each core and
             precharge device alone at that bias: its drain-current PSD, the BSIM-CMG model's
             own), then bank a's seven comparators (seed-1 mismatch, code 16, ladder in
             calibration, clocked as fit_comp) with those noises as seeded Gaussian PWL sources,
             NOISE_CYCLES decisions each over +-3 expected sigma about its own fit_comp point;
             a probit fit of P(1) against the input gives each one's sigma with a 95 %
             interval; noise_comp is their rms. Beside fit_live (both after fit_comp).
  fit_hnoise .noise of a th in track mode loaded as in the lane: its integrated differential
             output noise (noise_hold), beside sqrt(kT/C) of fit_cap's hold node.
  fit_fnoise .noise of the front end (50 ohm a pad, rx_term, ctle, rx_bias, rx_buf, both th
             loaded): the buffer output's noise through the tracking th's transfer
             (noise_in_measured, the noise at the ADC input in volts at the buffer output).
  (the .noise decks take `.options sparse`: KLU breaks .noise)

After fit_ac, fit_dc, fit_ctle, fit_pulse, fit_hnoise and fit_fnoise run beside fit_th, the
fit_comp decks, fit_live and fit_cnoise (side_by_side(), at most FIT_JOBS ngspice runs at once);
each run's CPU time is its own child's. The model's noise_hold and noise_comp are the measured
figures; noise_estimate()'s analytic StrongARM figure and sqrt(kT/C) stay beside them as
cross-checks (simulate()'s "noise": noise_comp_estimate, noise_hold_ktc), not used.

simulate() returns a dict of plain lists and numbers (JSON-serialisable) that model/fit.py
turns into the model's parameters; its "from" entries say what each part was computed from,
and "cpu" the ngspice CPU seconds of each deck.
"""
import concurrent.futures
import math
import os
import re
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import budget  # noqa: E402  (read_header: the corner's .param and .temp)
import frontend  # noqa: E402
import mismatch  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import th_margin  # noqa: E402  (lane_chain_params: the clock chains as the lane sizes them)
from ngrun import BenchError, run_ngspice, runs_at_once  # noqa: E402  (the runner's error and call)

K_BOLTZMANN = 1.380649e-23
UI = 1.0 / 12e9                 # 12 GBd
TS = UI / 32                    # sample interval of the model's impulse responses and pulse
T_CK = 2 * UI                   # 6 GHz half-rate clock
T_EDGE = 5e-12                  # edge of the ideal bench phases (as the lane bench's)
# The largest time step of every transient: the lane bench's 2 ps (checked there against 1 ps,
# doc/failures.md). 5 ps stopped a prototype of the comparator deck on a too-small time step
# at its first evaluation (tt, while this deck was built).
STEP = "2p"
# 1 Gohm from every node to ground, as in the lane bench (the latches' and TSPC nodes, and the
# floating hold nodes of a th in hold, have no DC path but leakage)
GSHUNT = ".option gshunt=1e-9"
# The decks with latches and floating hold nodes reach their operating point only by source
# stepping (both gmin steppings fail first: 4400 of the th deck's 11200 iterations at tt); they
# go to it at once (227 iterations). If that fails, the deck runs again with ngspice's defaults.
OP_FAST = ".option gminsteps=0"
PARENT_BANK = os.path.join(ROOT, "spice", "flash_bank.sp")

# --- front-end AC: linear grid for the rational fit (model/fit.py), plus a point near DC
AC_DF = 100e6                   # 100 MHz steps up to the Nyquist frequency of TS (192 GHz)
AC_FMAX = 1920 * AC_DF           # = 1 / (2 TS): the impulse responses are sampled at TS
AC_FLO = 1e6

# --- pad pulse: the +1 symbol after PULSE_LEAD -1 symbols; PULSE_UI UIs of pulse are kept
PULSE_LEAD = 24                 # 2 ns: the channel and front end have settled at the -1 level
PULSE_UI = 48                   # 4 ns of pulse: at its end the pad pulse is 0.4 mV, 0.3 % of
                                # its peak (fit_pulse at tt)

# --- ctle large-signal drive (fit_ctle): PRBS7 at each level in turn, peak differential at
# the pads (V). The bench channel's pads swing +-0.29 V over PRBS7 (its pulse file at tt
# through model/ami_run.py pad_wave, while this deck was built), and a short channel passes
# nearly the transmitter's whole +-0.4 V, so the levels go to 0.5 V.
CTLE_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
CTLE_BITS = 40                  # bits at each level (a PRBS7 run of 40: runs of 1 to 6 alike)
CTLE_LEAD_UI = 12               # 1 ns at 0 V before the first level (the front end at rest)
CTLE_TAIL_UI = 2
CTLE_RAMP_TS = 16               # edges 0 to 100 % over 16 TS = 41.7 ps (the transmitter's 25 ps
                                # 20-80 % edges are 42 ps 0-100 % when linear)

# --- track-and-hold gain: one level a 6 GHz cycle after one warm-up cycle at 0, mV
TH_LEVELS_MV = [100, -60, 20, -140, 60, -100]

# --- comparators
TRIM_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
# Where the search starts at each code: the mean switching point of the 14 seed-1 comparators
# at tt (mV), for the trim of 42158c1 (sa_comp.sp: the lvt + rvt trim pair on the narrowed,
# symmetric DACs), measured at static codes at fit_th's held common mode at 3524656 (the 14 at
# each of TRIM_CODES, +-255.5 mV, bracketed to +-0.29 mV; the table before it, 105.9 ... -84.8 mV, was the earlier trim's). Only the start of the search;
# each comparator's search carries its own offset from one code to the next.
SP_START_MV = (164.8, 106.7, 61.2, 27.5, 2.2, -23.0, -56.5, -101.4, -143.1)
# Steps of the successive approximation after each decision (mV; 0: no step).
# The first code starts from the operating point: one cycle while the comparators' kick-back on
# their trim DACs builds up towards its steady state, then +-64 mV, ending toggling 0.5 mV
# apart.
# Each later code starts from the previous code's result plus the change of SP_START_MV,
# passed through an RC of the trim DACs' time constant (dac_tau()), so that the start follows
# the switching point while the DACs settle; then +-7 mV (the offset moves by about 1 mV from
# one code to the next: fit_comp at tt while it was built; with 42158c1's wider trim a
# comparator's 4-code change differs from the table's by up to 10.4 mV from code 0 to 4 and up
# to 5.8 mV elsewhere, seed 1 at tt, measured at 3524656: a point that this misses is searched again at
# its static code, fit_comp2 / fit_comp3). The decisions made while the DACs
# settle count too, their levels corrected by the measured settling (segment_pairs()).
SAR_FIRST = (0, 32, 16, 8, 4, 2, 1, 0.5, 0.5, 0)
SAR_NEXT = (0, 3, 2, 1, 0.5, 0.5, 0)
# The second deck (fit_comp2), static codes: two cycles for the kick-back, then +-4 mV from the
# first deck's estimate (the points it misses are within 1 to 2 mV of its last level: its
# search was led off by a decision while the DACs settled, fit_comp at ss while it was built).
SAR_REDO = (0, 0, 2, 1, 0.5, 0.5, 0)
# The third (fit_comp3), static codes, for points that no deck has seen both decisions of (a
# comparator beyond its search's range, e.g. a broken trim): +-255.5 mV from 0. Two cycles at
# the start for the kick-back, as in SAR_REDO, so that the start's own decision counts (a point
# just below the start is bracketed by it and the search's last level).
SAR_WIDE = (0, 0, 128, 64, 32, 16, 8, 4, 2, 1, 0.5, 0.5, 0)
SP_MAX_ERROR = 1e-3             # every switching point is bracketed to +-1 mV (with its
                                # correction's bound), or the fit fails
TABLE_ERR = 15e-3               # the switching point's change from one code to the next differs
                                # from SP_START_MV's by up to 10.4 mV (tt, codes 0 to 4, seed 1,
                                # 42158c1's trim, measured at 3524656; the mean
                                # change there about 3 mV less at ss than at tt) and by 8.6 mV with
                                # the earlier trim (ss, codes 0 to 4): the first pass's bound
NONLINEAR = 0.15                # while the DACs settle, the switching point is taken as the new
                                # code's plus r times the change: the chord of the trim curve
                                # over 4 codes. Its slope changes by up to 44 % from one 4-code
                                # interval to the next (fit_comp at tt, the earlier trim; 35 %
                                # with 42158c1's, 3524656's mean curve), which puts the chord
                                # about 6 % of the change off the curve; 15 % is allowed
CORR_MAX = 2e-3                 # a decision counts while the bound of its DAC correction is
CORR_MAX_FIRST = 2e-3           # under 2 mV (a looser pair only narrows the interval less)
DAC_SENS = 0.5                  # where no code changed before it (first code, static codes) a
                                # decision's level is known to within DAC_SENS (|dvtp| + |dvtn|),
                                # dvtp, dvtn how far the DAC outputs are from their values at the
                                # same instant of the code's last cycle (the comparators'
                                # kick-back on them builds up over the first cycles): with
                                # 42158c1's DACs one code moves vtp and vtn by vdd / 41 (17.1 mV
                                # at tt) each, the switching point by 6.3 to 14.5 mV on seed 1's
                                # mean curve (measured at 3524656; up to about 16 mV at a comparator's end
                                # codes), 0.47 per volt of each at most (0.2 before it: 22 mV a
                                # code, 4 to 7.5 mV, 0.17)
CMP_TD = 20e-12                 # the ideal phase of the comparator decks rises at CMP_TD + n T
CMP_WIN = (125e-12, 155e-12)    # the search's integration window after each rise (in reset:
                                # the comparator clock falls about 110 ps after the rise)
# Decks that run side by side: at most FIT_JOBS ngspice runs at once (the blocks bench's fit
# takes as many cores for a few minutes; on fewer cores they share them), and the searches
# again at static codes put GROUPS_A_DECK groups of seven in one deck. The environment's
# RAFTER_FIT_JOBS sets another count (a machine shared with other runs); the decks and their
# partition stay the same, so no figure depends on it. By default four, or half the cores this
# process may use where that is fewer (bench/ngrun.py runs_at_once: one on a two-core machine,
# where signoff runs two benches at once).
FIT_JOBS = int(os.environ.get("RAFTER_FIT_JOBS", str(runs_at_once(4))))
GROUPS_A_DECK = 3
_SLOTS = threading.BoundedSemaphore(FIT_JOBS)
CMP_CHANGE = 160e-12            # trims change this long after the rise of a code's last cycle


def set_jobs(n):
    """At most n ngspice runs of the fit at once from now on (a bench that runs beside others
    may take fewer cores than the blocks bench); the decks and their partition stay the same."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(int(n))


class FitDeckError(BenchError):
    pass


# ---------------------------------------------------------------------------------------------
# running and reading
# ---------------------------------------------------------------------------------------------
class Runner:
    """Runs the decks of one corner in wdir and keeps their CPU seconds."""

    def __init__(self, wdir):
        self.wdir = wdir
        self.cpu = {}

    def run(self, tag, deck):
        """Run a deck. A deck with OP_FAST in it that fails (its operating point by source
        stepping alone may not be found) is run once more without it; both runs count. At
        most FIT_JOBS runs of the fit go at once (side_by_side() may nest)."""
        try:
            with _SLOTS:
                log, cpu = run_ngspice(deck, self.wdir, tag)
        except BenchError:
            if OP_FAST not in deck:
                raise
            self.cpu[tag + "_first_try"] = self._cpu_of_failed(tag)
            with _SLOTS:
                log, cpu = run_ngspice(deck.replace(OP_FAST + "\n", ""), self.wdir, tag)
        self.cpu[tag] = float(cpu)
        with open(log, errors="replace") as f:
            text = f.read()
        # a log line run_ngspice does not look for: a node that no analysis could solve
        bad = [ln for ln in text.splitlines() if re.search(r"(?i)no convergence|analysis failed",
                                                          ln)]
        if bad:
            raise FitDeckError(f"ngspice {tag}: " + "; ".join(bad[:5]) + f" (log {log})")
        return text

    def _cpu_of_failed(self, tag):
        try:
            with open(self.path(tag + ".log"), errors="replace") as f:
                m = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", f.read())
            return float(m[-1]) if m else 0.0
        except OSError:
            return 0.0

    def path(self, name):
        return os.path.join(self.wdir, name)


def read_tran(path, tstop, names):
    w = rawfile.read_raw(path)
    for k in list(w):                 # ngspice names a saved device current i(@dev[ids])
        m = re.fullmatch(r"i\((@.*)\)", k)
        if m and m.group(1) not in w:
            w[m.group(1)] = w[k]
    if w["time"][-1] < tstop * (1 - 1e-6):
        raise FitDeckError(f"{path} ends at {w['time'][-1]:.4e} s, before {tstop:.4e} s")
    miss = [n for n in names if n not in w]
    if miss:
        raise FitDeckError(f"{path}: vectors missing: {', '.join(miss[:6])}")
    return w


def read_wrdata(path, nvec, complex_data=True):
    """wrdata columns: for each vector (x, re, im) if complex, else (x, value)."""
    if not os.path.exists(path):
        raise FitDeckError(f"{path} was not written")
    d = np.loadtxt(path, ndmin=2)
    per = 3 if complex_data else 2
    if d.shape[1] != per * nvec or not np.all(np.isfinite(d)):
        raise FitDeckError(f"{path}: {d.shape[1]} columns, expected {per * nvec}")
    x = d[:, 0]
    for k in range(1, nvec):
        if not np.allclose(d[:, per * k], x):
            raise FitDeckError(f"{path}: the sweep columns differ")
    if complex_data:
        return x, [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(nvec)]
    return x, [d[:, 2 * k + 1] for k in range(nvec)]


def printed(text, name):
    m = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(m) != 1:
        raise FitDeckError(f"value {name} printed {len(m)} times in the log, not once")
    return float(m[0])


def crossings(t, v, level, rising):
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + s[i] / (s[i] - s[i + 1]) * (t[i + 1] - t[i])


def pwl(name, plus, minus, points):
    """A PWL voltage source, eight points a line."""
    pts = [f"{t:.9e} {v:.9e}" for t, v in points]
    lines = [f"{name} {plus} {minus} PWL("]
    lines += ["+ " + " ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return "\n".join(lines + ["+ )"])


def code_bits(code):
    return [(int(code) >> b) & 1 for b in range(5)]          # t0 .. t4, t4 the MSB


def bank_trims(code, hi="hi", lo="lo"):
    """The 35 trim pins of a flash bank, every comparator at one code."""
    bits = [hi if b else lo for b in code_bits(code)]
    return " ".join(bits * 7)


def lane_chains():
    """The clkbuf parameters of the lane's th and comparator clock chains (Xckth_a/b, Xckc_a/b)
    as spice/rafter_lane.sp instantiates them, so that the fit's decks clock as the lane does
    (the th chains' weak third-stage NMOS, nf3n, delays the tracking edge)."""
    return {k: " ".join(w for w in v.split() if not w.startswith("wscale="))
            for k, v in th_margin.lane_chain_params(os.path.join(ROOT, "spice")).items()}


def suffixed(lines, sfx):
    """Instance lines with sfx added to each instance name (the first token)."""
    return [ln.split(None, 1)[0] + sfx + " " + ln.split(None, 1)[1] for ln in lines]


def includes(ctx, bank=True, bench=False):
    out = [f".include {ctx['header']}", f".include {ctx['netlist']}"]
    if bank:
        out.append(f".include {PARENT_BANK}")
    if bench:
        out += [f".include {os.path.join(HERE, 'channel.sp')}"]
    return out


def th_pair(ctx, buf, sfx, cka, ckb, c_comp=None, chains=None):
    """The lane's two track-and-holds on the buffer outputs buf (p, n), with their outputs'
    wire (cw * wire_th, as spice/rafter_lane.sp) and, if c_comp is given, the comparators'
    input capacitance per side as a lumped load. chains = (ck0, ck180) adds the th clock
    chains (clkbuf 2 4 10 24, wscale = wire_th) and their output wire, as in the lane."""
    bp, bn = buf
    ln = []
    if chains:
        lc = lane_chains()
        ln += [f"Xckth_a{sfx} {chains[0]} {cka} vsup 0 clkbuf {lc['Xckth_a']} "
               f"wscale={{wire_th}}",
               f"Xckth_b{sfx} {chains[1]} {ckb} vsup 0 clkbuf {lc['Xckth_b']} "
               f"wscale={{wire_th}}",
               f"Cw_ckth_a{sfx} {cka} 0 {{cw*wire_th}}", f"Cw_ckth_b{sfx} {ckb} 0 {{cw*wire_th}}"]
    for b, ck in (("a", cka), ("b", ckb)):
        p, n = f"th{b}_p{sfx}", f"th{b}_n{sfx}"
        ln += [f"Xth{b}{sfx} {bp} {bn} {ck} {p} {n} vsup 0 th wscale={{wire_th}}",
               f"Cw_th{b}_p{sfx} {p} 0 {{cw*wire_th}}", f"Cw_th{b}_n{sfx} {n} 0 {{cw*wire_th}}"]
        if c_comp is not None:
            ln += [f"Ccomp{b}_p{sfx} {p} 0 {c_comp:.6e}", f"Ccomp{b}_n{sfx} {n} 0 {c_comp:.6e}"]
    return ln


# ---------------------------------------------------------------------------------------------
# fit_ac: front end in circuit
# ---------------------------------------------------------------------------------------------
def frontend_ac(ctx, run, c_comp):
    n = int(round(AC_FMAX / AC_DF))
    deck = "\n".join([
        f"* RAFTER fit: front end AC in circuit, corner {ctx['corner']} (bench/fit_decks.py)",
        *includes(ctx, bank=False),
        "Vsup vsup 0 {vdd}",
        "Iref 0 iref dc 20u",
        "* 1 A differential AC current into padp, out of padn (the transfer functions are ratios)",
        "Iin padn padp dc 0 ac 1",
        *frontend.frontend_lines(vdd="vsup"),
        "* the two track-and-holds: bank a's tracks (gate at vdd), bank b's holds (gate at 0), the",
        "* comparators behind each as their input capacitance in reset (fit_cap)",
        "Vcka cka 0 {vdd}",
        "Vckb ckb 0 0",
        *th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp),
        GSHUNT,
        ".control",
        "op",
        "print v(ctp) v(ctn) v(bufp) v(bufn) v(vbn) v(padp) v(padn)",
        f"ac lin {n} {AC_DF:g} {AC_FMAX:g}",
        "let vpad = v(padp) - v(padn)",
        "let vct = v(ctp) - v(ctn)",
        "let vbuf = v(bufp) - v(bufn)",
        "wrdata fit_ac.txt vpad vct vbuf",
        f"ac lin 1 {AC_FLO:g} {AC_FLO:g}",
        "let vpad0 = v(padp) - v(padn)",
        "let vct0 = v(ctp) - v(ctn)",
        "let vbuf0 = v(bufp) - v(bufn)",
        "wrdata fit_ac_lo.txt vpad0 vct0 vbuf0",
        ".endc", ".end", ""])
    for name in ("fit_ac.txt", "fit_ac_lo.txt"):
        if os.path.exists(run.path(name)):
            os.remove(run.path(name))
    text = run.run("fit_ac", deck)
    op = {k: printed(text, f"v({k})") for k in ("ctp", "ctn", "bufp", "bufn", "vbn", "padp",
                                                   "padn")}
    f, (vpad, vct, vbuf) = read_wrdata(run.path("fit_ac.txt"), 3)
    f0, (vpad0, vct0, vbuf0) = read_wrdata(run.path("fit_ac_lo.txt"), 3)
    if len(f) != n or not np.isclose(f[-1], AC_FMAX):
        raise FitDeckError(f"fit_ac: {len(f)} points to {f[-1]:.4g} Hz, expected {n} to "
                           f"{AC_FMAX:g}")
    f = np.concatenate([f0, f])
    h_ctle = np.concatenate([vct0 / vpad0, vct / vpad])
    h_buf = np.concatenate([vbuf0 / vct0, vbuf / vct])
    return {
        "f": f.tolist(),
        "h_ctle_re": h_ctle.real.tolist(), "h_ctle_im": h_ctle.imag.tolist(),
        "h_buf_re": h_buf.real.tolist(), "h_buf_im": h_buf.imag.tolist(),
        "cm_ctle": 0.5 * (op["ctp"] + op["ctn"]), "cm_buf": 0.5 * (op["bufp"] + op["bufn"]),
        "cm_pad": 0.5 * (op["padp"] + op["padn"]), "vbn": op["vbn"],
        "from": (f"fit_ac.sp: ngspice AC of rx_term, ctle, rx_bias, rx_buf in circuit, the buffer "
                 f"loaded by two th (one tracking, one holding) with the comparators' input "
                 f"capacitance ({c_comp * 1e15:.2f} fF per side, fit_cap) and the lane's wire; "
                 f"{AC_FLO:g} Hz and {n} points from {AC_DF:g} to {AC_FMAX:g} Hz"),
    }


# ---------------------------------------------------------------------------------------------
# fit_ctle: the equaliser's large-signal response in circuit
# ---------------------------------------------------------------------------------------------
def ctle_drive(nbits=CTLE_BITS, levels=CTLE_LEVELS, lead=CTLE_LEAD_UI, ramp=CTLE_RAMP_TS):
    """The differential pad drive of fit_ctle on the TS grid from t = 0: 0 V for lead UI, then
    PRBS7 bits (bench/prbs.py prbs7) in blocks of nbits at each level (peak differential, V),
    one level a block, edges linear over ramp samples (their corners on the TS grid, so that
    the model's ctle_ir, which convolves a piecewise-linear input exactly, sees the same wave);
    back to 0 at the end. Returns (t, v) of the PWL corners and the wave on the TS grid."""
    bits = prbs.prbs7(nbits * len(levels))
    target = [0.0] * lead + [(1.0 if b else -1.0) * levels[i // nbits] for i, b in enumerate(bits)]
    target += [0.0] * CTLE_TAIL_UI
    n = 32 * len(target)
    k = [0]
    v = [0.0]
    for i in range(1, len(target)):
        if target[i] != target[i - 1]:
            k += [32 * i, 32 * i + ramp]
            v += [target[i - 1], target[i]]
    k.append(n - 1)
    v.append(target[-1])
    wave = np.interp(np.arange(n), k, v)
    return np.array(k) * TS, np.array(v), wave


def frontend_ctle(ctx, run, cm_pad, c_comp):
    """fit_ctle: the front end as fit_ac has it (rx_term, ctle, rx_bias, rx_buf, the two th, one
    tracking and one holding, with the comparators' input capacitance), its pads driven by
    ideal sources about the pads' own common mode (fit_ac's operating point) with ctle_drive():
    PRBS7 at CTLE_LEVELS. The ctle output's differential wave against the drive is what
    model/fit.py fits the ctle's large-signal curve from (fit_ctle_curve)."""
    tk, vk, wave = ctle_drive()
    tstop = float(tk[-1])
    deck = "\n".join([
        f"* RAFTER fit: the ctle's large-signal response in circuit, corner {ctx['corner']} "
        "(bench/fit_decks.py)",
        f"* pads driven by ideal sources about their common mode with PRBS7 at "
        f"{' '.join(f'{1e3 * x:g}' for x in CTLE_LEVELS)} mV peak differential",
        *includes(ctx, bank=False),
        "Vsup vsup 0 {vdd}",
        "Iref 0 iref dc 20u",
        pwl("Vd", "d", "0", list(zip(tk, vk))),
        f"Vcm cm 0 {cm_pad:.6f}",
        "Eip padp cm d 0 0.5", "Ein padn cm d 0 -0.5",
        *frontend.frontend_lines(vdd="vsup"),
        "* the two track-and-holds as in fit_ac: bank a's tracks, bank b's holds",
        "Vcka cka 0 {vdd}",
        "Vckb ckb 0 0",
        *th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp),
        ".save v(padp) v(padn) v(ctp) v(ctn) v(bufp) v(bufn)",
        GSHUNT, f".tran {STEP} {tstop:.6e}",
        ".control", "run", "write fit_ctle.raw", ".endc", ".end", ""])
    run.run("fit_ctle", deck)
    names = ["v(padp)", "v(padn)", "v(ctp)", "v(ctn)", "v(bufp)", "v(bufn)"]
    w = read_tran(run.path("fit_ctle.raw"), tstop, names)
    t = w["time"]
    grid = np.arange(len(wave)) * TS
    pad = np.interp(grid, t, w["v(padp)"] - w["v(padn)"])
    if np.max(np.abs(pad - wave)) > 1e-6:
        raise FitDeckError("fit_ctle: the pads do not follow the drive")
    ctle = np.interp(grid, t, w["v(ctp)"] - w["v(ctn)"])
    buf = np.interp(grid, t, w["v(bufp)"] - w["v(bufn)"])
    return {
        "ts": TS, "pad": wave.tolist(), "ctle": ctle.tolist(), "buf": buf.tolist(),
        "levels": list(CTLE_LEVELS), "bits_a_level": CTLE_BITS, "lead_ui": CTLE_LEAD_UI,
        "from": (f"fit_ctle.sp: ngspice transient ({STEP} step) of rx_term, ctle, rx_bias, rx_buf "
                 f"and the two th (one tracking, one holding, comparator inputs as "
                 f"{c_comp * 1e15:.2f} fF per side), the pads driven by ideal sources about "
                 f"{cm_pad:.4f} V with {CTLE_BITS} bits of PRBS7 at each of "
                 f"{' '.join(f'{1e3 * x:g}' for x in CTLE_LEVELS)} mV peak differential, "
                 f"{CTLE_RAMP_TS * TS * 1e12:.1f} ps linear edges; ctle output v(ctp)-v(ctn) on "
                 f"the UI/32 grid"),
    }


# ---------------------------------------------------------------------------------------------
# fit_cap: hold-node and comparator-input capacitance
# ---------------------------------------------------------------------------------------------
def capacitances(ctx, run):
    deck = "\n".join([
        f"* RAFTER fit: hold-node and comparator-input capacitance, corner {ctx['corner']} "
        "(bench/fit_decks.py)",
        *includes(ctx),
        "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u",
        "* the front end as the lane connects it, undriven (its pads self-bias through the",
        "* termination): its buffer output common mode",
        *frontend.frontend_lines(vdd="vsup"),
        "Bcm cm 0 V=0.5*(v(bufp)+v(bufn))",
        "* th1 in hold (clock low: switches off, dummies on), its inputs at that common mode, a",
        "* flash bank on its outputs (comparators in reset: clock low; cal low, code 16); th2 the",
        "* same without the bank. 1 Mohm pins the floating held nodes' DC level at the common",
        "* mode (a resistor does not change Im(Y), from which the capacitance is read).",
        "Vckh ckh 0 0",
        "Vckc ckc 0 0", "Vcal cal 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
    ] + [x for i in (1, 2) for x in (
        f"Xth{i} cm cm ckh hp{i} hn{i} vsup 0 th wscale={{wire_th}}",
        f"Cw_hp{i} hp{i} 0 {{cw*wire_th}}", f"Cw_hn{i} hn{i} 0 {{cw*wire_th}}",
        f"Rhp{i} hp{i} cm 1meg", f"Rhn{i} hn{i} cm 1meg",
        f"Iac{i} hn{i} hp{i} dc 0 ac 1")] + [
        f"Xf1 hp1 hn1 ckc cal vbn {bank_trims(16)} b10 b11 b12 vsup 0 flash_bank",
        GSHUNT, OP_FAST,
        ".control",
        "ac dec 10 1e8 1e10",
        "let zh1 = v(hp1) - v(hn1)",
        "let zh2 = v(hp2) - v(hn2)",
        "wrdata fit_cap.txt zh1 zh2",
        ".endc", ".end", ""])
    if os.path.exists(run.path("fit_cap.txt")):
        os.remove(run.path("fit_cap.txt"))
    run.run("fit_cap", deck)
    f, (zh1, zh2) = read_wrdata(run.path("fit_cap.txt"), 2)
    w = 2 * np.pi * f
    c1 = (1 / zh1).imag / w          # differential capacitance of the hold node with the bank
    c2 = (1 / zh2).imag / w          # ... of the th alone
    cb = c1 - c2                     # the bank's comparator inputs
    band = (f > 0.29e9) & (f < 3.1e9)
    i1 = int(np.argmin(np.abs(f - 1e9)))
    for name, c in (("hold node", c1), ("comparator inputs", cb)):
        spread = float(np.ptp(c[band]) / c[i1])
        if not (0 < c[i1] < 1e-12) or spread > 0.05:
            raise FitDeckError(f"fit_cap: {name} capacitance {c[i1]:.3e} F at 1 GHz, "
                               f"{100 * spread:.1f} % spread from 0.3 to 3 GHz: not a capacitor")
    return {"c_hold_diff": float(c1[i1]), "c_comp_diff": float(cb[i1]),
            "c_comp_side": float(2 * cb[i1]),
            "from": ("fit_cap.sp: Im(1/Z)/w at 1 GHz of a 1 A differential AC current (flat to "
                     "5 % from 0.3 to 3 GHz) into a th in hold with a flash bank on its outputs "
                     "(comparators in reset), less the same th alone, their inputs at the buffer "
                     "output common mode of an undriven front end in the same deck")}


# ---------------------------------------------------------------------------------------------
# fit_dc: the buffer's DC curve
# ---------------------------------------------------------------------------------------------
def buffer_dc(ctx, run, cm_ctle, c_comp):
    deck = "\n".join([
        f"* RAFTER fit: rx_buf DC transfer at the ctle output common mode, corner "
        f"{ctx['corner']} (bench/fit_decks.py)",
        *includes(ctx, bank=False),
        "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
        "Cw_vbn vbn 0 {cw}",
        f"Vcm cm 0 {cm_ctle:.6f}",
        "Vd d 0 0",
        "Eip ctp cm d 0 0.5",
        "Ein ctn cm d 0 -0.5",
        "Xbuf ctp ctn bufp bufn vbn vsup 0 rx_buf",
        "Cw_bufp bufp 0 {cw}", "Cw_bufn bufn 0 {cw}",
        "* loaded as in the lane: the two th (one tracking, one holding; gates only at DC)",
        "Vcka cka 0 {vdd}", "Vckb ckb 0 0",
        *th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp),
        GSHUNT,
        ".control",
        "dc Vd -0.5 0.5 0.005",
        "let vo = v(bufp) - v(bufn)",
        "wrdata fit_dc.txt vo",
        ".endc", ".end", ""])
    if os.path.exists(run.path("fit_dc.txt")):
        os.remove(run.path("fit_dc.txt"))
    run.run("fit_dc", deck)
    x, (y,) = read_wrdata(run.path("fit_dc.txt"), 1, complex_data=False)
    if len(x) != 201 or not np.isclose(x[0], -0.5) or not np.isclose(x[-1], 0.5):
        raise FitDeckError(f"fit_dc: sweep of {len(x)} points from {x[0]} to {x[-1]}")
    return {"x": x.tolist(), "y": y.tolist(),
            "from": (f"fit_dc.sp: ngspice DC sweep of rx_buf's differential input, -0.5..0.5 V in "
                     f"5 mV steps, at the ctle output common mode {cm_ctle:.4f} V, vbn from "
                     f"rx_bias, loaded by the two th")}


# ---------------------------------------------------------------------------------------------
# fit_pulse: pad pulse of the bench channel, and the front end's response to it
# ---------------------------------------------------------------------------------------------
def _tx_copy(run, sfx, bits):
    """bench/tx.sp's tx_driver and a bench/prbs.py pattern, renamed with sfx so that two
    transmitters live in one deck."""
    pat = prbs.write_pattern(run.path(f"fit_pattern{sfx}.sp"), bits)
    with open(pat) as f:
        text = f.read()
    with open(pat, "w") as f:
        f.write(re.sub(r"\btx_pattern\b", f"tx_pattern{sfx}", text))
    with open(os.path.join(HERE, "tx.sp")) as f:
        tx = f.read()
    m = re.search(r"(?ims)^\.subckt\s+tx_driver\b.*?^\.ends\b[^\n]*", tx)
    if not m:
        raise FitDeckError("bench/tx.sp has no .subckt tx_driver")
    drv = re.sub(r"\btx_pattern\b", f"tx_pattern{sfx}", m.group(0))
    drv = re.sub(r"\btx_driver\b", f"tx_driver{sfx}", drv)
    path = run.path(f"fit_tx{sfx}.sp")
    with open(path, "w") as f:
        f.write(f"* bench/tx.sp's tx_driver as tx_driver{sfx} (bench/fit_decks.py)\n{drv}\n")
    return [f".include {pat}", f".include {path}"]


def pad_pulse(ctx, run, c_comp):
    nb = PULSE_LEAD + 1 + PULSE_UI
    # *1 and *0 give the pulse; *p, the first PRBS7 bits of bench/prbs.py, lets model/fit.py
    # check the fitted front end on the lane's own kind of signal
    runs = {"1": [0] * PULSE_LEAD + [1] + [0] * PULSE_UI, "0": [0] * nb, "p": prbs.prbs7(nb)}
    tstop = prbs.T0 + (nb + 1) * UI
    half = T_CK / 2
    lines = [f"* RAFTER fit: pad pulse of the bench channel, corner {ctx['corner']} "
             "(bench/fit_decks.py)",
             "* three copies of transmitter, channel and front end: *1 carries one +1 symbol after "
             f"{PULSE_LEAD} -1 symbols, *0 only -1 symbols, *p the first {nb} bits of PRBS7",
             *includes(ctx, bank=False, bench=True),
             "Vsup vsup 0 {vdd}",
             f"Vck0 ck0 0 PULSE(0 {{vdd}} 0 {T_EDGE:.3e} {T_EDGE:.3e} {half - T_EDGE:.6e} "
             f"{T_CK:.6e})",
             f"Vck180 ck180 0 PULSE(0 {{vdd}} {half:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{half - T_EDGE:.6e} {T_CK:.6e})"]
    saves = []
    for sfx, bits in runs.items():
        lines += _tx_copy(run, sfx, bits)
        lines += [f"Xtx{sfx} txp{sfx} txn{sfx} 0 tx_driver{sfx}",
                  f"Xch{sfx} txp{sfx} txn{sfx} padp{sfx} padn{sfx} 0 channel",
                  f"Iref{sfx} 0 iref{sfx} dc 20u"]
        fe = frontend.frontend_lines(pads=(f"padp{sfx}", f"padn{sfx}"),
                                     ctle_out=(f"ctp{sfx}", f"ctn{sfx}"),
                                     buf_out=(f"bufp{sfx}", f"bufn{sfx}"), vbn=f"vbn{sfx}",
                                     iref=f"iref{sfx}", vdd="vsup")
        lines += suffixed(fe, sfx)
        lines += th_pair(ctx, (f"bufp{sfx}", f"bufn{sfx}"), sfx, f"cka{sfx}", f"ckb{sfx}",
                         c_comp=c_comp, chains=("ck0", "ck180"))
        saves += [f"v({x}{sfx})" for x in ("padp", "padn", "ctp", "ctn", "bufp", "bufn")]
    lines += [f".save {' '.join(saves)}", GSHUNT, f".tran {STEP} {tstop:.6e}",
              ".control", "run", "write fit_pulse.raw", ".endc", ".end", ""]
    run.run("fit_pulse", "\n".join(lines))
    w = read_tran(run.path("fit_pulse.raw"), tstop, saves)
    t = w["time"]
    # the sample grid: TS apart, one sample on the +1 symbol's first edge centre (pulse sample 0)
    t_sym = prbs.T0 + PULSE_LEAD * UI
    k0 = int(np.floor(t_sym / TS))
    grid = t_sym + (np.arange(int(np.floor((tstop - t_sym) / TS)) + k0 + 1) - k0) * TS
    waves = {}
    for sfx in runs:
        for a, b, name in (("padp", "padn", "pad"), ("ctp", "ctn", "ctle"), ("bufp", "bufn", "buf")):
            waves[f"{name}{sfx}"] = np.interp(grid, t, w[f"v({a}{sfx})"] - w[f"v({b}{sfx})"])
    k1 = k0 + PULSE_UI * 32
    pulse = 0.5 * (waves["pad1"] - waves["pad0"])[k0:k1]
    return {
        "ts": TS, "ui": UI, "t0": prbs.T0, "lead": PULSE_LEAD, "k0": k0,
        "grid0": float(grid[0]),
        "pulse": pulse.tolist(),
        "ctle_pulse": (0.5 * (waves["ctle1"] - waves["ctle0"])[k0:k1]).tolist(),
        "buf_pulse": (0.5 * (waves["buf1"] - waves["buf0"])[k0:k1]).tolist(),
        "waves": {k: v.tolist() for k, v in waves.items()},
        "prbs_bits": [int(b) for b in runs["p"]],
        "from": (f"fit_pulse.sp: ngspice transient ({STEP} step) of bench/tx.sp + bench/channel.sp "
                 f"+ rx_term, ctle, rx_bias, rx_buf and the two th with their clock chains as in the "
                 f"lane (comparator inputs as {c_comp * 1e15:.2f} fF per side), one +1 symbol "
                 f"after {PULSE_LEAD} -1 symbols against all -1 symbols (and a PRBS7 copy); pulse = half the "
                 f"difference of the pad voltages, sampled at UI/32 from the symbol's first edge "
                 f"centre ({t_sym * 1e12:.1f} ps), {PULSE_UI} UI"),
    }


# ---------------------------------------------------------------------------------------------
# fit_th: track-and-hold gain, ladder taps, comparator quantities for the noise estimate
# ---------------------------------------------------------------------------------------------
# side P's trim devices are Ntr1 (lvt) and Ntr3 (rvt) in parallel (spice/sa_comp.sp)
TH_OPVARS = [f"@n.xfb.xc4.{d}[{q}]" for d in ("nin1", "nrf1", "ntr1", "ntr3")
             for q in ("gm", "ids")]


def th_gain(ctx, run, cm_buf):
    vdd = ctx["vdd"]
    td = 20e-12
    half = T_CK / 2
    levels = [0.0] + [x * 1e-3 for x in TH_LEVELS_MV]
    n = len(levels)
    tstop = td + n * T_CK + 20e-12
    pts = [(0.0, 0.0)]
    for k, v in enumerate(levels):
        if k:
            t0 = td + k * T_CK        # while the th still holds the previous level
            pts += [(t0, levels[k - 1]), (t0 + T_EDGE, v)]
    taps = [f"v(xfb.r{k})" for k in range(1, 8)]
    comp = [f"v(xfb.xc4.{x})" for x in ("xp", "xn", "on", "op", "tail", "vtp", "vtn")]
    saves = ["v(thp)", "v(thn)", "v(ckc)", "v(ckth)", "v(s)", "v(b0)", "v(b1)", "v(b2)",
             *taps, *comp, *TH_OPVARS]
    deck = "\n".join([
        f"* RAFTER fit: track-and-hold gain into a flash bank, corner {ctx['corner']} "
        "(bench/fit_decks.py)",
        *includes(ctx),
        "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
        "Cw_vbn vbn 0 {cw}",
        "* ideal phases; the th tracks on ck0 through its chain, the bank decides on ck180 through",
        "* its chain (as bank a in spice/rafter_lane.sp)",
        f"Vck0 ck0 0 PULSE(0 {{vdd}} {td:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {half - T_EDGE:.6e} "
        f"{T_CK:.6e})",
        f"Vck180 ck180 0 PULSE(0 {{vdd}} {td + half:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{half - T_EDGE:.6e} {T_CK:.6e})",
        "* one differential level a cycle from ideal sources at the buffer output common mode",
        pwl("Vs", "s", "0", pts),
        f"Vcm cm 0 {cm_buf:.6f}",
        "Eip ip cm s 0 0.5", "Ein in cm s 0 -0.5",
        f"Xckth ck0 ckth vsup 0 clkbuf {lane_chains()['Xckth_a']} wscale={{wire_th}}",
        "Cw_ckth ckth 0 {cw*wire_th}",
        "Xth ip in ckth thp thn vsup 0 th wscale={wire_th}",
        "Cw_thp thp 0 {cw*wire_th}", "Cw_thn thn 0 {cw*wire_th}",
        f"Xckc ck180 ckc vsup 0 clkbuf {lane_chains()['Xckc_a']}",
        "Cw_ckc ckc 0 {cw}",
        "Vcal cal 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        f"Xfb thp thn ckc cal vbn {bank_trims(16)} b0 b1 b2 vsup 0 flash_bank",
        "Cw_b0 b0 0 {cw}", "Cw_b1 b1 0 {cw}", "Cw_b2 b2 0 {cw}",
        f".save {' '.join(saves)}",
        GSHUNT, OP_FAST,
        f".tran {STEP} {tstop:.6e}",
        ".control", "run", "write fit_th.raw", ".endc", ".end", ""])
    run.run("fit_th", deck)
    w = read_tran(run.path("fit_th.raw"), tstop, saves)
    t = w["time"]
    fire = crossings(t, w["v(ckc)"], vdd / 2, rising=True)
    hold = crossings(t, w["v(ckth)"], vdd / 2, rising=False)
    if len(fire) < n or len(hold) < n:
        raise FitDeckError(f"fit_th: {len(fire)} comparator clock rises, {len(hold)} th clock "
                           f"falls in {n} cycles")
    fire = fire[:n]
    hold = hold[:n]
    if np.any(fire - hold <= 0) or np.any(fire - hold > 40e-12):
        raise FitDeckError("fit_th: the comparators do not fire just after the hold edge: "
                           f"{1e12 * np.min(fire - hold):.1f}..{1e12 * np.max(fire - hold):.1f} ps")
    vd = w["v(thp)"] - w["v(thn)"]
    x = np.array(levels[1:])
    held = {dt: np.interp(fire[1:] + dt, t, vd) for dt in (0.0, 10e-12, 20e-12)}
    slope = {dt: float(np.polyfit(x, y, 1)[0]) for dt, y in held.items()}
    fit0 = np.polyfit(x, held[0.0], 1)
    resid = held[0.0] - np.polyval(fit0, x)
    cm_hold = float(np.mean(0.5 * (np.interp(fire[1:], t, w["v(thp)"])
                                   + np.interp(fire[1:], t, w["v(thn)"]))))
    r = [float(w[f"v(xfb.r{k})"][0]) for k in range(1, 8)]
    r_mean = [float(np.mean(w[f"v(xfb.r{k})"][t > fire[1]])) for k in range(1, 8)]
    thr = [r[k - 1] - r[7 - k] for k in range(1, 8)]
    # where the comparators decide: comparator 4's integration window of each cycle
    # (_noise_inputs), the held differential's and common mode's means over it; the held node
    # keeps moving after the clock's 50 % rise (the hold step, the comparators' kick-back)
    ni = _noise_inputs(w, fire[1:], vdd)
    vcm = 0.5 * (w["v(thp)"] + w["v(thn)"])

    def wmean(v, a, b):
        q = np.linspace(a, b, 41)
        return float(np.trapezoid(np.interp(q, t, v), q) / (b - a))
    cyc = [c for c, _, _ in ni["win"]]
    # comparator 4's node voltages at the middle of its integration window, the mean over the
    # cycles (the bias at which comparator_psd() takes each core device's noise): the held
    # nodes' common mode for the signal pair's gates (near its switching point the
    # differential is small), the sides' means for the drains (xp = xn, on = op at a tie)
    mids = np.array([0.5 * (a + b) for _, a, b in ni["win"]])

    def at_mid(*names):
        return float(np.mean([np.interp(mids, t, w[f"v({x})"]) for x in names]))
    bias = {"vdd": vdd, "in": at_mid("thp", "thn"), "ref": at_mid("xfb.r4"),
            "vtp": at_mid("xfb.xc4.vtp"), "vtn": at_mid("xfb.xc4.vtn"),
            "x": at_mid("xfb.xc4.xp", "xfb.xc4.xn"), "o": at_mid("xfb.xc4.on", "xfb.xc4.op"),
            "tail": at_mid("xfb.xc4.tail"), "ck": at_mid("ckc")}
    # the comparator clock chain's delay: its 50 % rise after the ideal phase's start
    ck_delay = float(np.mean(fire - (td + half + np.arange(n) * T_CK)))
    held_dec = np.array([wmean(vd, a, b) for _, a, b in ni["win"]])
    cm_dec = float(np.mean([wmean(vcm, a, b) for _, a, b in ni["win"]]))
    gain_dec = float(np.polyfit(x[cyc], held_dec, 1)[0]) if len(cyc) >= 3 else float("nan")
    return {
        "levels": x.tolist(), "held": held[0.0].tolist(),
        "th_gain": slope[0.0], "offset": float(fit0[1]), "resid_rms": float(np.std(resid)),
        "gain_10ps": slope[10e-12], "gain_20ps": slope[20e-12],
        "hold_to_fire_ps": float(1e12 * np.mean(fire - hold)), "cm_hold": cm_hold,
        "taps": r, "taps_mean_running": r_mean, "thr": thr,
        "noise_inputs": ni, "cm_decide": cm_dec, "gain_decide": gain_dec,
        "bias_int": bias, "ckc_delay": ck_delay,
        "window_ps": [float(1e12 * np.mean([a - fire[1 + c] for c, a, _ in ni["win"]])),
                      float(1e12 * np.mean([b - fire[1 + c] for c, _, b in ni["win"]]))],
        "from": (f"fit_th.sp: ngspice transient ({STEP} step) of a th with its clock chain into a "
                 f"flash bank (code 16, cal low) clocked as bank a, {len(x)} levels from ideal "
                 f"sources at {cm_buf:.4f} V common mode; held = v(thp)-v(thn) at the comparator "
                 f"clock's 50 % rise ({1e12 * np.mean(fire - hold):.1f} ps after the th clock's "
                 f"fall); ladder taps at the operating point (t = 0); where the comparators "
                 f"decide, comparator 4's integration window ({len(cyc)} cycles, "
                 f"{1e12 * np.mean([a - fire[1 + c] for c, a, _ in ni['win']]):.1f} to "
                 f"{1e12 * np.mean([b - fire[1 + c] for c, _, b in ni['win']]):.1f} ps after "
                 f"that rise): the held nodes' common mode over it {cm_dec:.4f} V (cm_decide; "
                 f"{cm_hold:.4f} V at the rise, cm_hold) and the held differential's slope over "
                 f"the levels {gain_dec:.4f} (gain_decide)"),
    }


def _noise_inputs(w, fire, vdd):
    """Comparator 4's integration of each cycle: from the moment its tail current starts (the
    mean of xp and xn 2 % of vdd below its reset level) until regeneration takes over (the mean
    of on and op vdd/3 below vdd, about where the latch's PMOS turn on; xp and xn have fallen
    first, then on and op follow through the latch NMOS). Its duration, the mean gm of side P's
    signal, reference and trim devices, and the charge they took (for the integration
    capacitance), on a 0.05 ps grid interpolated from the transient."""
    t = w["time"]
    xm = 0.5 * (w["v(xfb.xc4.xp)"] + w["v(xfb.xc4.xn)"])
    om = 0.5 * (w["v(xfb.xc4.on)"] + w["v(xfb.xc4.op)"])
    dv = vdd / 3
    ids = (np.abs(w["@n.xfb.xc4.nin1[ids]"]) + np.abs(w["@n.xfb.xc4.nrf1[ids]"])
           + np.abs(w["@n.xfb.xc4.ntr1[ids]"]) + np.abs(w["@n.xfb.xc4.ntr3[ids]"]))
    out = {"t_int": [], "gm_in": [], "gm_rf": [], "gm_tr": [], "q": [], "dv": dv, "win": []}
    for n, tf in enumerate(fire):
        g = np.arange(tf - 20e-12, tf + 40e-12, 0.05e-12)
        x = np.interp(g, t, xm)
        o = np.interp(g, t, om)
        i0 = np.nonzero(x < x[0] - 0.02 * vdd)[0]
        i1 = np.nonzero(o < o[0] - dv)[0]
        if not len(i0) or not len(i1) or i1[0] - i0[0] < 4:
            continue
        gw = g[i0[0]:i1[0] + 1]
        mean = lambda v: float(np.mean(np.interp(gw, t, v)))  # noqa: E731
        out["t_int"].append(float(gw[-1] - gw[0]))
        out["win"].append((n, float(gw[0]), float(gw[-1])))
        out["gm_in"].append(mean(w["@n.xfb.xc4.nin1[gm]"]))
        out["gm_rf"].append(mean(w["@n.xfb.xc4.nrf1[gm]"]))
        out["gm_tr"].append(mean(w["@n.xfb.xc4.ntr1[gm]"]) + mean(w["@n.xfb.xc4.ntr3[gm]"]))
        out["q"].append(float(np.trapezoid(np.interp(gw, t, ids), gw)))
    if len(out["t_int"]) < 3:
        raise FitDeckError("fit_th: comparator 4's integration phase not found in the cycles")
    return out


def noise_estimate(ni, temp_c, gamma=1.0):
    """Input-referred rms noise of a StrongARM decision, an analytic estimate.

    From the tail's turn-on until regeneration takes over (duration T: xp/xn fall, then on/op
    follow through the latch NMOS until the latch PMOS turn on) the input pair's current
    difference is integrated on the side's capacitance C (= Q / dV: Q the charge that side P's
    devices passed, dV = vdd/3 the fall of on/op over T), and so is each device's drain current
    noise, one-sided PSD 4 k T gamma gm. A white current integrated on C for T has the variance
    2 k T gamma gm T / C^2 (two-sided PSD 2 k T gamma gm, times T). Side P carries the signal
    device (gm_in), the reference device (gm_rf) and the trim device (gm_tr), side N the same,
    the sides independent:
        var(v_P - v_N) = 2 * 2 k T gamma (gm_in + gm_rf + gm_tr) T / C^2.
    A differential input v moves each side's current by gm_in v / 2, so v_P - v_N = gm_in v
    T / C: the integration gain A = gm_in T / C. Input-referred:
        var_int = 4 k T gamma (gm_in + gm_rf + gm_tr) / (gm_in^2 T).
    The precharge leaves kT/C on each side (its switches open before the evaluation):
        var_reset = 2 k T / C / A^2.
    The regeneration's own noise, divided by A^2, is left out. gm is the mean over T (the
    pair's current rises as the tail turns on). gamma, the channel noise factor, is taken as 1
    for these short-channel FinFETs (1.5 would raise the figure by 22 %). The quantities are
    comparator 4's in the fit_th deck, averaged over its cycles (_noise_inputs)."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    t_int = float(np.mean(ni["t_int"]))
    gm_in = float(np.mean(ni["gm_in"]))
    gm_all = gm_in + float(np.mean(ni["gm_rf"])) + float(np.mean(ni["gm_tr"]))
    c = float(np.mean(ni["q"])) / ni["dv"]
    a = gm_in * t_int / c
    var_int = 4 * kt * gamma * gm_all / (gm_in ** 2 * t_int)
    var_reset = 2 * kt / c / a ** 2
    return {"noise_comp": math.sqrt(var_int + var_reset), "t_int": t_int, "gm_in": gm_in,
            "gm_all": gm_all, "c_int": c, "a_int": a, "gamma": gamma,
            "rms_int": math.sqrt(var_int), "rms_reset": math.sqrt(var_reset)}


# ---------------------------------------------------------------------------------------------
# fit_cnoise: the comparators' input-referred noise, measured in circuit
# ---------------------------------------------------------------------------------------------
# The StrongARM's own nets: a device whose drain and source both lie on these (or on a supply),
# one of them on these, is a core device; a PMOS with its gate on the clock port is a precharge
# (reset) device. The isolating inverters, the SR latch, the trim-bit inverters and the DAC
# resistors are left out (their noise reaches a decision only through the regenerated outputs,
# or, the DAC's, as a slow wander of the trim pair's gates: its kT/C of about 1.9 mV rms on 1 fF
# with a 0.12 ns time constant, times the trim pair's gm against the input pair's).
SA_CORE_NETS = ("tail", "xp", "xn", "on", "op")
SA_SUPPLIES = ("vdd", "vss")
SA_CLOCK = "ck"
NOISE_SEED = 21            # numpy default_rng seed of the noise sources' samples
NOISE_DT = 2e-12           # sample step of the seeded Gaussian PWL sources: white to the Nyquist
                           # frequency 1/(2 dt) = 250 GHz, three times the integration window's
                           # 1/(2 T_int) = 81 GHz (T_int 6.2 ps at tt, fit_cnoise_bias); linear
                           # interpolation between samples shapes the PSD as sinc^4(f dt): -0.29
                           # dB at 50 GHz, -1.16 dB at 100 GHz (-0.07 / -0.29 dB at 1 ps). Over a
                           # 6.2 ps window that keeps 87 to 85 % of the variance of white noise
                           # of the same PSD (a half-sine or a sharp window; 96 to 92 % at 1 ps;
                           # an RC node of 6.6 ps 87 / 93 %; numerical, random alignment): a
                           # sigma 7 to 8 % under white noise's, 3 to 5 % under 1 ps's, low;
                           # measured at tt, seed 21, 80 cycles, NOISE_REGEN 15 ps (at 9b9fee2,
                           # 1 ps against 2 ps): 3.430 (2.823-
                           # 4.036) against 3.327 (2.714-3.940) mV, -3.0 %, within either
                           # interval (which cannot tell the few per cent apart). 1 ps took 20132
                           # time points for 80 cycles, 2 ps 13405: each sample is a breakpoint,
                           # after which ngspice's first step is a tenth of the distance to the
                           # next one, so about 4 points a sample
NOISE_CYCLES = 80          # decisions of each comparator (the 7 of bank a in one deck: 560),
                           # not the 400 first aimed at nor the 160 aimed at next: the deck costs
                           # about 484 Newton iterations a cycle at tt (38702 for 80 cycles, 157
                           # time points a cycle, measured at 9b9fee2; the deck before, 1 ps
                           # samples and NOISE_REGEN 15 ps, about 760 and 252 points at 20
                           # cycles, the same commit), 2.5 to 4 ms of CPU each (the seven
                           # comparators' 287 BSIM-CMG devices; 2.5 at 155322b, 4.2 at 9b9fee2
                           # on a machine shared by three other runs): 161 CPU s at 9b9fee2,
                           # about 97 at 2.5 ms (72.0 / 80.7 / 76.2 CPU s at tt / ss / ff,
                           # fit_cnoise_cpu_s, in the CI run of 15aedce), against the 90 CPU s
                           # aimed at, so the count stays at 80 (160 would take about 195 to
                           # 320); each sigma's 95 % interval is about -35 / +55 % wide, the
                           # bank's rms about +-18 % (printed with every fit)
NOISE_SPAN = 3.0           # inputs over +-3 expected sigma about each comparator's own point
NOISE_GRID = 20            # the levels: a grid of 20 over the span, each used 4 times, in an
                           # order drawn once (NOISE_SEED)
NOISE_BAND = (10e9, 100e9)  # each device's drain noise PSD: its mean over this band (.noise)
NOISE_RESET_WIN = (-15e-12, 4e-12)  # the precharge devices' sources, about the comparator
                           # clock's 50 % rise: over 2 time constants of a precharged node (a
                           # 2-fin precharge PMOS at Vds = 0, about 3.3 kohm from its .noise PSD
                           # 4 kT gds, on a node of about 2 fF: 6.6 ps), 99 % of its kT/C
NOISE_REGEN = 8e-12        # the core devices' sources run from 3 ps before the rise until this
                           # long after the end of the integration window (fit_cnoise_bias, at
                           # each corner its own: 0.45 to 6.7 ps after the rise at tt, 0.55 to
                           # 8.6 at ss, blocks bench fit_cnoise_win_*_ps at tt and ss at
                           # 9b9fee2), into the latch's regeneration (its
                           # time constant regen_tau_ps 2.46 / 3.47 ps at tt / ss, comp_margin's,
                           # the same runs): a noise 8 ps into it meets an imbalance e^(8/2.46) =
                           # 26 times its own at the window's end, so what is left out after it
                           # is about e^(-2 x 8 / 2.46) = 0.15 % of the variance a time
                           # constant's noise adds (1.0 % at ss's 3.47 ps); 15 ps before
                           # (measured at tt at 9b9fee2: 3.327 mV at 15 ps, 3.417 (2.804-
                           # 4.030) at 8 ps, 2 ps samples each, +2.7 %, within either
                           # interval; 13405 time points against 12586)
NOISE_GATE_STEPS = 8       # the gates' tables: the clock at vdd * j / 8, j = 0..8
# Measured and not taken: a 4 ps largest step for the noise deck (the fit's other transients
# take their STEP, 2 ps, as this one does). At tt it gave the same 560 decisions with 10018 time
# points against 12586 (measured at 9b9fee2), but at ff it stopped at "timestep too small" on
# the bias node iref 226 ps in (the blocks bench at ff, the same commit), as 8 ps did at tt.


def sa_comp_text(netlist):
    """The sa_comp .subckt of the netlist as it is (continuation lines joined): (its header
    tokens, its element lines)."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"(?ims)^\.subckt\s+sa_comp\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise FitDeckError(f"{netlist} has no .subckt sa_comp")
    lines = []
    for ln in m.group(0).splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines[0].split(), lines[1:-1]


def sa_comp_devices(netlist):
    """(ports, devices) of sa_comp: ports the .subckt's pins in order, devices {name: dict(d, g,
    s, b, model, size, kind)} of its BSIM-CMG instances, kind 'core', 'reset' or None (the
    classes of SA_CORE_NETS)."""
    head, body = sa_comp_text(netlist)
    ports = [t for t in head[2:] if "=" not in t]
    devs = {}
    core = set(SA_CORE_NETS)
    for ln in body:
        tok = ln.split()
        if not tok[0].upper().startswith("N"):
            continue
        name, d, g, s, b, model = tok[:6]
        size = " ".join(t for t in tok[6:] if not t.lower().startswith("delvtrand"))
        kind = None
        if model.lower().startswith("pmos") and g == SA_CLOCK:
            kind = "reset"
        elif ({d, s} <= core | set(SA_SUPPLIES)) and ({d, s} & core):
            kind = "core"
        devs[name] = {"d": d, "g": g, "s": s, "b": b, "model": model, "size": size,
                      "kind": kind}
    if not any(v["kind"] == "core" for v in devs.values()) or \
            not any(v["kind"] == "reset" for v in devs.values()):
        raise FitDeckError("sa_comp: no core or no precharge devices found")
    return ports, devs


def noise_groups(devs):
    """The noise sources of one comparator: the core and precharge devices grouped by the nets
    they connect (parallel devices, e.g. the signal, reference and trim devices of one side,
    share one source whose PSD is their sum): [(kind, drain net, source net, [devices])]."""
    groups = {}
    for name, v in devs.items():
        if v["kind"] is None:
            continue
        key = (v["kind"],) + tuple(sorted((v["d"], v["s"])))
        groups.setdefault(key, []).append(name)
    return [(k[0], devs[n[0]]["d"], devs[n[0]]["s"], n) for k, n in sorted(groups.items())]


def code16_points(comp):
    """The 14 comparators' switching points at code 16 from fit_comp's data (V)."""
    codes = list(comp["codes"])
    return [float(row[codes.index(16)]) for row in comp["sp"]]


def comparator_bias(ctx, run, cm, sp16, netlist=None):
    """fit_cnoise_bias: comparator a4 (seed-1 mismatch, code 16) alone on a ladder in
    calibration, clocked as in fit_comp, its input held at its own switching point (fit_comp's
    code-16 point) at common mode cm for 4 cycles, noise-free: every net of its core and
    precharge devices at the middle of its integration window (as _noise_inputs() finds it:
    from the tail's turn-on to the latch PMOS' turn-on) and 10 ps before the comparator clock's
    50 % rise (in precharge), the means over cycles 2 to 4; and the window's timing against that
    rise."""
    vdd = ctx["vdd"]
    ports, devs = sa_comp_devices(netlist or ctx["netlist"])
    n_cyc = 4
    name = "na4"
    plan = [(16, 0.0, float(sp16[3]))] * n_cyc
    deck, saves, tstop, _ = comparator_deck(
        ctx, "comparator a4 at its switching point, noise-free: the bias of its devices",
        [[(name, "a", 4)]], lambda _n: plan, cm, "fit_cnoise_bias")
    # the comparator's pins in this deck (comparator_deck's names), its internal nets by path
    pin = {"inp": f"ip_{name}", "inn": f"in_{name}", "rp": "g0r4", "rn": "g0r4", "ck": "ckc0",
           "vdd": "vsup", "vss": "0"}
    pin.update({f"t{b}": f"t{b}_{name}" for b in range(5)})
    nets = sorted({v[x] for v in devs.values() if v["kind"] for x in ("d", "g", "s", "b")})
    path = {}
    for net in nets:
        if net in ports:
            if net not in pin:
                raise FitDeckError(f"sa_comp pin {net}: not known to comparator_bias")
            path[net] = pin[net]
        else:
            path[net] = f"x{name}.{net}"
    extra = [f"v({p})" for p in sorted(set(path.values())) if p != "0"
             and f"v({p})" not in saves]
    extra += [f"v(x{name}.{x})" for x in ("xp", "xn", "on", "op")
              if f"v(x{name}.{x})" not in extra]
    deck = deck.replace(".save ", ".save " + " ".join(extra) + " ", 1)
    run.run("fit_cnoise_bias", deck)
    w = read_tran(run.path("fit_cnoise_bias.raw"), tstop, saves + extra)
    t = w["time"]
    rise = crossings(t, w["v(ckc0)"], vdd / 2, rising=True)[:n_cyc]
    if len(rise) < n_cyc:
        raise FitDeckError(f"fit_cnoise_bias: {len(rise)} comparator clock rises in {n_cyc}")
    xm = 0.5 * (w[f"v(x{name}.xp)"] + w[f"v(x{name}.xn)"])
    om = 0.5 * (w[f"v(x{name}.on)"] + w[f"v(x{name}.op)"])
    mids, resets, a_rel, b_rel = [], [], [], []
    for tf in rise[1:]:
        g = np.arange(tf - 20e-12, tf + 60e-12, 0.05e-12)
        x = np.interp(g, t, xm)
        o = np.interp(g, t, om)
        i0 = np.nonzero(x < x[0] - 0.02 * vdd)[0]
        i1 = np.nonzero(o < o[0] - vdd / 3)[0]
        if not len(i0) or not len(i1) or i1[0] <= i0[0]:
            raise FitDeckError("fit_cnoise_bias: the integration window not found")
        a, b = g[i0[0]], g[i1[0]]
        mids.append(0.5 * (a + b))
        resets.append(tf - 10e-12)
        a_rel.append(a - tf)
        b_rel.append(b - tf)

    def volts(times):
        return {net: (0.0 if p == "0" else float(np.mean(np.interp(times, t, w[f"v({p})"]))))
                for net, p in path.items()}
    ideal = CMP_TD + np.arange(n_cyc) * T_CK
    return {"int": volts(mids), "reset": volts(resets),
            "win_ps": [1e12 * float(np.mean(a_rel)), 1e12 * float(np.mean(b_rel))],
            "ck_delay": float(np.mean(rise - ideal)), "sp": float(sp16[3])}


def comparator_psd(ctx, run, bias, netlist=None):
    """fit_cnoise_psd: each core and precharge device of sa_comp alone (its model and size from
    the netlist's sa_comp, no mismatch), its four pins held by ideal sources at the bias of
    comparator_bias() (core devices at the middle of the integration window, precharge devices
    10 ps before the clock's rise), its drain current read by a CCVS; ngspice .noise (the
    BSIM-CMG model's own noise, Sparse: KLU breaks .noise) from NOISE_BAND[0] to NOISE_BAND[1]:
    the one-sided PSD of its drain current, A^2/Hz, the band's mean. Then each precharge device
    and the tail device again with their gate (the clock) at vdd j / 8: the gates' tables, the
    PSD's square root against its value in precharge (gate 0) or, the tail's, at the middle of
    the integration window (where the core devices' PSDs are taken)."""
    vdd = ctx["vdd"]
    _ports, devs = sa_comp_devices(netlist or ctx["netlist"])
    f1, f2 = NOISE_BAND
    lines = [f"* RAFTER fit: drain noise PSD of sa_comp's core and precharge devices at their "
             f"bias, corner {ctx['corner']} (bench/fit_decks.py)",
             f".include {ctx['header']}", ".options sparse"]
    ctl = []
    names = [n for n, v in devs.items() if v["kind"]]
    tail = [n for n in names if devs[n]["kind"] == "core" and devs[n]["g"] == SA_CLOCK]
    if len(tail) != 1:
        raise FitDeckError(f"sa_comp: {len(tail)} core devices on the clock, expected the tail")
    gates = [(j, vdd * j / NOISE_GATE_STEPS) for j in range(NOISE_GATE_STEPS + 1)]
    for n in names:
        v = devs[n]
        b = bias["int"] if v["kind"] == "core" else bias["reset"]
        k = n.lower()
        for pinn in ("d", "g", "s", "b"):
            lines.append(f"V{pinn}_{k} {pinn}_{k} 0 {b[v[pinn]]:.6f}"
                         + (" ac 1" if pinn == "g" else ""))
        lines += [f"N{k} d_{k} g_{k} s_{k} b_{k} {v['model']} {v['size']}",
                  f"H{k} o_{k} 0 Vd_{k} 1"]
        ctl += [f"noise v(o_{k}) Vg_{k} lin 5 {f1:g} {f2:g}",
                f"let s_{k} = onoise_total*onoise_total/{f2 - f1:g}", f"print s_{k}"]
        if v["kind"] == "reset" or n in tail:
            for j, vg in gates:
                ctl += [f"alter Vg_{k} dc = {vg:.6f}",
                        f"noise v(o_{k}) Vg_{k} lin 5 {f1:g} {f2:g}",
                        f"let s_{k}_g{j} = onoise_total*onoise_total/{f2 - f1:g}",
                        f"print s_{k}_g{j}"]
            ctl.append(f"alter Vg_{k} dc = {b[v['g']]:.6f}")
    text = run.run("fit_cnoise_psd", "\n".join(lines + [".control", *ctl, ".endc", ".end", ""]))
    psd = {n: printed(text, f"s_{n.lower()}") for n in names}
    gate = {}
    for n in names:
        if devs[n]["kind"] == "reset" or n in tail:
            s = np.array([printed(text, f"s_{n.lower()}_g{j}") for j, _ in gates])
            ref = s[0] if devs[n]["kind"] == "reset" else psd[n]
            if not ref > 0:
                raise FitDeckError(f"fit_cnoise_psd: {n} has no noise at its gate's reference")
            gate[n] = np.sqrt(np.clip(s / ref, 0.0, None)).tolist()
    kt = K_BOLTZMANN * (ctx["temp"] + 273.15)
    return {"psd": psd, "gate": gate, "gate_v": [g for _, g in gates], "tail": tail[0],
            "kt": kt, "devices": {n: devs[n] for n in names}}


def gate_table(node, ck, volts, amp):
    """A B source whose output is amp(v(ck)), linear between the table's points and held at its
    ends. Not an E source's TABLE: ngspice makes that an XSPICE 'A' device, and any A device
    lowers the transient's trtol from 7 to 1 for the whole circuit (its log: "Reducing trtol to
    1 for xspice 'A' devices"), which the fit's other decks do not have (at tt, seed 21, 80
    cycles with 1 ps samples: the same 560 decisions and 20132 time points either way, measured
    at 155322b and at 9b9fee2)."""
    lo, hi = volts[0], volts[-1]
    pts = ", ".join(f"{x:.6f}, {y:.6f}" for x, y in zip(volts, amp))
    return f"B{node} {node} 0 V=pwl(max({lo:.6f}, min({hi:.6f}, v({ck}))), {pts})"


def noisy_sa_comp(netlist, groups, name="sa_comp_nz"):
    """The netlist's sa_comp as it is, renamed name, with one behavioural current source a noise
    group (drain net to source net) added: I = 1e-6 v(nz_j) v(gate), v(nz_j) the seeded samples
    in microamps and v(gate) the group's gate table (gc for the core, gr for the precharge
    devices), both on pins added after the .subckt's own."""
    head, body = sa_comp_text(netlist)
    ports = [t for t in head[2:] if "=" not in t]
    params = [t for t in head[2:] if "=" in t]
    extra = ["gc", "gr"] + [f"nz{j}" for j in range(len(groups))]
    out = [f"* {name}: sa_comp of the netlist as it is, with its devices' noise as seeded "
           f"sources (bench/fit_decks.py noisy_sa_comp; generated, do not edit)",
           f".subckt {name} {' '.join(ports + extra)} {' '.join(params)}"]
    out += body
    for j, (kind, d, s, devs) in enumerate(groups):
        g = "gc" if kind == "core" else "gr"
        out.append(f"Bnz{j} {d} {s} I=1e-6*v(nz{j})*v({g})")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", ports


def noise_levels(n_cyc, grid, span, seed):
    """The inputs of the noise deck in units of the expected sigma: a grid of `grid` levels over
    +-span, repeated to n_cyc cycles, in an order drawn once (default_rng(seed))."""
    g = np.linspace(-span, span, grid)
    reps = int(math.ceil(n_cyc / grid))
    x = np.tile(g, reps)[:n_cyc]
    return np.random.default_rng(seed).permutation(x)


def noise_samples(rng, n, sigma):
    """n seeded Gaussian samples of standard deviation sigma."""
    return rng.standard_normal(n) * sigma


def probit_fit(x, d):
    """Maximum-likelihood probit of decisions d (1 / 0) at inputs x: P(1 | x) = Phi((x - mu) /
    sigma). Returns (mu, sigma, (sigma_lo, sigma_hi)): the 95 % interval of sigma from the
    profile likelihood (2 (ln L_max - ln L_profile) = 3.84). Raises FitDeckError if the
    decisions do not overlap (no sigma: a comparator without noise at this count)."""
    from scipy.optimize import brentq, minimize, minimize_scalar
    from scipy.special import log_ndtr
    x = np.asarray(x, float)
    d = np.asarray(d, bool)
    if d.all() or not d.any():
        raise FitDeckError("probit_fit: decisions of one kind only")
    lo1, hi0 = float(np.min(x[d])), float(np.max(x[~d]))
    if lo1 > hi0:
        raise FitDeckError(f"probit_fit: every 0 ({hi0 * 1e3:.3f} mV at most) lies below every "
                           f"1 ({lo1 * 1e3:.3f} mV at least): no overlap, no sigma")
    sx = float(np.std(x)) or 1e-3

    def nll(mu, s):
        z = (x - mu) / s
        return -float(np.sum(np.where(d, log_ndtr(z), log_ndtr(-z))))
    mu0 = 0.5 * (lo1 + hi0)
    best = minimize(lambda p: nll(p[0], math.exp(p[1])), [mu0, math.log(0.3 * sx)],
                    method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-9,
                                                   "maxiter": 4000})
    mu, s = float(best.x[0]), float(math.exp(best.x[1]))
    lmax = nll(mu, s)

    def prof(sig):
        r = minimize_scalar(lambda m: nll(m, sig), bounds=(mu - 5 * sx, mu + 5 * sx),
                            method="bounded", options={"xatol": 1e-9})
        return 2 * (r.fun - lmax) - 3.841
    lo = brentq(prof, s * 1e-3, s) if prof(s * 1e-3) > 0 else float("nan")
    hi = brentq(prof, s, s * 100) if prof(s * 100) > 0 else float("nan")
    return mu, s, (float(lo), float(hi))


def comparator_noise_deck(ctx, cm, sps, sig_exp, psd, bias, groups, n_cyc=NOISE_CYCLES,
                          scale=None, seed=NOISE_SEED, tag="fit_cnoise", netlist=None,
                          comps=None, mismatch_seed=1):
    """The deck of fit_cnoise (comparator_noise()); returns (deck, sa_comp copy, saves, tstop,
    levels {name: inputs, V}, the sources' sigmas). scale: {device name: factor} on a device's
    noise PSD (tests: the input pair's noise scaled down on a copy)."""
    vdd = ctx["vdd"]
    comps = comps or lane_comparators(1)[:7]
    half = T_CK / 2
    tstop = CMP_TD + n_cyc * T_CK + 20e-12
    scale = scale or {}
    # each group's PSD (A^2/Hz, the sum of its devices') and its samples' sigma: a white one-
    # sided PSD S realised by independent samples dt apart has the variance S / (2 dt)
    g_sig = []
    for kind, _d, _s, devs in groups:
        s_sum = sum(psd["psd"][n] * scale.get(n, 1.0) for n in devs)
        g_sig.append(math.sqrt(s_sum / (2 * NOISE_DT)))
    rng = np.random.default_rng(seed)
    rises = CMP_TD + np.arange(n_cyc) * T_CK + bias["ck_delay"]
    wins = {"core": (-3e-12, bias["win_ps"][1] * 1e-12 + NOISE_REGEN),
            "reset": NOISE_RESET_WIN}
    k_of = {k: int(round((b - a) / NOISE_DT)) + 1 for k, (a, b) in wins.items()}
    copy, ports = noisy_sa_comp(netlist or ctx["netlist"], groups)
    u = noise_levels(n_cyc, NOISE_GRID, NOISE_SPAN, seed)
    lines = [f"* RAFTER fit: the comparators' noise, bank a's seven at code 16 with seed-1 "
             f"mismatch, corner {ctx['corner']} (bench/fit_decks.py)",
             *includes(ctx, bank=False), f".include {tag}_sa_comp_nz.sp",
             "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
             "Cw_vbn vbn 0 {cw}",
             f"Vck ck 0 PULSE(0 {{vdd}} {CMP_TD:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{half - T_EDGE:.6e} {T_CK:.6e})",
             "Vcal cal 0 {vdd}", f"Vcm cm 0 {cm:.6f}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
             "Xck0 ck ckc0 vsup 0 clkbuf " + lane_chains()["Xckc_a"], "Cw_ckc0 ckc0 0 {cw}",
             "Xlad0 vbn cal g0r1 g0r2 g0r3 g0r4 g0r5 g0r6 g0r7 vsup 0 ref_ladder",
             "* the gates of the noise sources: the tail device's and the precharge devices' "
             "noise amplitude against the comparator clock (fit_cnoise_psd)",
             gate_table("gc", "ckc0", psd["gate_v"], psd["gate"][psd["tail"]]),
             gate_table("gr", "ckc0", psd["gate_v"],
                        np.mean([psd["gate"][n] for n in psd["gate"] if n != psd["tail"]],
                                axis=0))]
    draws = mismatch.draws(mismatch_seed) if mismatch_seed is not None else None
    alters, saves, levels = [], ["v(ckc0)"], {}
    bits = code_bits(16)
    for i, (name, bank, k, _seed) in enumerate(comps):
        x = sps[i] + u * sig_exp
        levels[name] = x
        pts = [(0.0, x[0])]
        for m in range(1, n_cyc):
            tc = CMP_TD + (m - 1) * T_CK + CMP_CHANGE
            pts += [(tc, x[m - 1]), (tc + 5e-12, x[m])]
        lines += [pwl(f"Vvi_{name}", f"vi_{name}", "0", pts),
                  f"Eip_{name} ip_{name} cm vi_{name} 0 0.5",
                  f"Ein_{name} in_{name} cm vi_{name} 0 -0.5"]
        nz = []
        for j, (kind, _d, _s, _devs) in enumerate(groups):
            a, _b = wins[kind]
            kk = k_of[kind]
            smp = noise_samples(rng, n_cyc * kk, g_sig[j] * 1e6).reshape(n_cyc, kk)
            smp[:, 0] = 0.0
            smp[:, -1] = 0.0
            tt = rises[:, None] + a + np.arange(kk)[None, :] * NOISE_DT
            body = [f"{tv * 1e12:.3f}p {sv:.4g}" for tv, sv in zip(tt.ravel(), smp.ravel())]
            node = f"nz{j}_{name}"
            lines.append(f"Vnz{j}_{name} {node} 0 PWL(0 0")
            lines += ["+ " + " ".join(body[q:q + 10]) for q in range(0, len(body), 10)]
            lines.append("+ )")
            nz.append(node)
        pins = {"inp": f"ip_{name}", "inn": f"in_{name}", "rp": f"g0r{k}", "rn": f"g0r{8 - k}",
                "ck": "ckc0", "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vsup", "vss": "0"}
        pins.update({f"t{b}": ("hi" if bits[b] else "lo") for b in range(5)})
        miss = [p for p in ports if p not in pins]
        if miss:
            raise FitDeckError(f"sa_comp pins {' '.join(miss)}: not known to the noise deck")
        lines += [f"X{name} {' '.join(pins[p] for p in ports)} gc gr {' '.join(nz)} "
                  f"sa_comp_nz",
                  f"Cw_q_{name} q_{name} 0 {{cw}}"]
        if draws is not None:
            alters += mismatch.alter_lines({(bank, k): draws[(bank, k)]},
                                           lambda b, kk, n=name: f"x{n}".lower())
        saves.append(f"v(q_{name})")
    lines += [f".save {' '.join(saves)}", GSHUNT, OP_FAST, ".control", *alters,
              f"tran {STEP} {tstop:.6e}", f"write {tag}.raw", ".endc", ".end", ""]
    return "\n".join(lines), copy, saves, tstop, levels, g_sig


def comparator_noise(ctx, run, cm, comp, sig_exp, n_cyc=NOISE_CYCLES, scale=None,
                     seed=NOISE_SEED, tag="fit_cnoise", mismatch_seed=1):
    """The input-referred rms noise of the seven comparators of bank a, in circuit.

    Decks: fit_cnoise_bias (comparator_bias()), fit_cnoise_psd (comparator_psd()), fit_cnoise.
    fit_cnoise: bank a's seven comparators (the lane's seed-1 mismatch, bench/mismatch.py; code
    16) on one ladder in calibration, clocked by one comparator clock chain from the ideal 6 GHz
    phase as in fit_comp, each with its own input from ideal sources, a differential held
    level a cycle at common mode cm (the fit's cm_hold, as fit_comp): its own switching point at
    code 16 (fit_comp) plus a level of noise_levels() times sig_exp (the analytic estimate),
    changed in the reset phase; each comparator is a copy of the netlist's sa_comp with its core
    and precharge devices' drain noise as current sources between the devices' drain and source
    nets (noisy_sa_comp(); devices of one side that share their nets share one source), fed by
    seeded Gaussian PWL samples NOISE_DT apart (numpy default_rng(seed), written into the deck)
    whose variance S / (2 dt) matches the device's .noise PSD S over the samples' bandwidth
    1 / (2 dt), from NOISE_RESET_WIN[0] before each comparator clock rise (the precharge
    devices') or 3 ps before it (the core devices') until NOISE_REGEN after the integration
    window's end, zero and without breakpoints over the rest of the cycle; its gates are B
    sources (gate_table(): no XSPICE device, so the
    transient's trtol is the fit's other decks'). The decision of each cycle is q 25 ps into the
    next reset phase (as fit_comp);
    each comparator's P(1) against its input is fitted by a maximum-likelihood probit
    (probit_fit()): its sigma, with a 95 % interval from the profile likelihood, is its
    input-referred rms noise; noise_comp is the rms of the seven (the model draws one noise for
    every comparator, and the error rate's sum over codes weighs them alike; the largest of
    seven estimates, each within about -35 / +55 % at 80 decisions, stands above the bank by
    its count's noise as much as by its own: it is printed beside, not used).

    A control (measured at 155322b, tt, 40 cycles): with every source scaled to 0
    the decisions did not overlap (probit_fit refused them: comparator a1's 0s all below
    14.27 mV, its 1s all above 15.83 mV, one grid step apart), so the spread that the fit reads
    is the sources', not the deck's (the input's order, the kick-back, the previous decision).

    Where it differs from the circuit:
      - each device's PSD is taken at one bias, the middle of its integration window (core) or
        10 ps before the clock's rise (precharge), of comparator a4 at its switching point;
        the StrongARM's bias sweeps through the decision (the input pair's current rises as
        the tail turns on and falls as its drains fall; the latch PMOS are off at mid-window
        and on in the regeneration, so their noise there is under-stated);
      - the core sources are switched by the tail device's noise amplitude against the clock
        (its PSD's square root at the clock's level, gate table gc), the precharge sources by
        the precharge devices' (gr, the mean of theirs): their on-state noise while the clock
        is low, off as it rises, which leaves the precharge's kT/C on the nodes as the circuit
        does; the sources run only from NOISE_RESET_WIN[0] before the rise until NOISE_REGEN
        after the integration window's end (outside, zero, with no breakpoints), so the noise
        of the rest of the cycle, after the decision, is left out;
      - white noise to 250 GHz (NOISE_DT 2 ps), linear between samples: its PSD falls as
        sinc^4(f dt), which keeps about 85 to 87 % of the variance that white noise of the
        same PSD gives over a 6.2 ps integration window (92 to 96 % at 1 ps): sigma an
        estimated 7 to 8 % low (3 to 5 % more than at 1 ps), beside the +-18 % interval of the
        count (NOISE_DT's comment);
        the devices' flicker noise (a corner near 1 MHz) and the
        induced gate noise are left out; every device's PSD is the nominal device's (no
        mismatch);
      - left out: the isolating inverters, the SR latch, the trim bits and the DAC resistors
        (SA_CORE_NETS), and the ladder's, the clock chain's and the inputs' noise (the inputs
        are ideal: the hold's kT/C is noise_hold, the buffer's the ADC input's).
    """
    sp16 = code16_points(comp)
    comps = lane_comparators(1)[:7]
    bias = comparator_bias(ctx, run, cm, sp16)
    psd = comparator_psd(ctx, run, bias)
    _p, devs = sa_comp_devices(ctx["netlist"])
    groups = noise_groups(devs)
    deck, copy, saves, tstop, levels, g_sig = comparator_noise_deck(
        ctx, cm, sp16[:7], sig_exp, psd, bias, groups, n_cyc, scale, seed, tag,
        mismatch_seed=mismatch_seed)
    with open(run.path(f"{tag}_sa_comp_nz.sp"), "w") as f:
        f.write(copy)
    run.run(tag, deck)
    w = read_tran(run.path(f"{tag}.raw"), tstop, saves)
    t = w["time"]
    vdd = ctx["vdd"]
    ck = w["v(ckc0)"]
    up = crossings(t, ck, vdd / 2, rising=True)[:n_cyc]
    dn = crossings(t, ck, vdd / 2, rising=False)
    if len(up) < n_cyc:
        raise FitDeckError(f"{tag}: {len(up)} comparator clock rises in {n_cyc} cycles")
    idx = np.searchsorted(dn, up)
    if idx[-1] >= len(dn):
        raise FitDeckError(f"{tag}: the last evaluation does not end")
    t_q = dn[idx] + 25e-12
    out = {"names": [], "mu": [], "sigma": [], "ci": [], "unresolved": [], "p1": []}
    for name, *_ in comps:
        q = np.interp(t_q, t, w[f"v(q_{name})"])
        ok = np.abs(q - vdd / 2) > vdd / 4
        x = levels[name]
        d = q > vdd / 2
        mu, s, ci = probit_fit(x[ok], d[ok])
        # the measured P(1) at each level of the grid (its share of 1s)
        uu = np.round((x - sp16[len(out["names"])]) / sig_exp, 6)
        p1 = [float(np.mean(d[ok & (uu == g)])) if np.any(ok & (uu == g)) else float("nan")
              for g in np.unique(uu)]
        out["names"].append(name)
        out["mu"].append(mu)
        out["sigma"].append(s)
        out["ci"].append(list(ci))
        out["unresolved"].append(int(np.sum(~ok)))
        out["p1"].append(p1)
    sig = np.array(out["sigma"])
    rms = float(math.sqrt(np.mean(sig ** 2)))
    # the rms's 95 % interval by the delta method from each sigma's own (half its width / 1.96
    # as its standard error)
    se = np.array([(c[1] - c[0]) / (2 * 1.96) for c in out["ci"]])
    se_rms = float(math.sqrt(np.sum((sig * se) ** 2)) / (len(sig) * rms))
    imax = int(np.argmax(sig))
    out.update({
        "noise_comp": rms, "noise_comp_ci": [rms - 1.96 * se_rms, rms + 1.96 * se_rms],
        "noise_comp_max": float(sig[imax]), "noise_comp_max_ci": out["ci"][imax],
        "noise_comp_max_name": out["names"][imax],
        "decisions": int(n_cyc * len(comps)), "cycles": int(n_cyc), "seed": int(seed),
        "dt": NOISE_DT, "sig_exp": float(sig_exp), "levels_grid": NOISE_GRID,
        "span": NOISE_SPAN, "bias": bias, "psd": psd["psd"], "gate": psd["gate"],
        "groups": [[k, d, s, list(n)] for k, d, s, n in groups], "group_sigma_a": g_sig,
        "psd_over_4kt_s": {n: psd["psd"][n] / (4 * psd["kt"]) for n in psd["psd"]},
        "cpu_s": float(sum(run.cpu.get(k, 0.0) for k in (
            "fit_cnoise_bias", "fit_cnoise_psd", tag))),
    })
    out["from"] = (
        f"{tag}.sp: ngspice transient ({STEP} step) of bank a's seven comparators ("
        + (f"seed-{mismatch_seed} mismatch" if mismatch_seed is not None else "no mismatch")
        + f", code 16) on a ladder in calibration, clocked as in fit_comp, inputs from "
        f"ideal sources at {cm:.4f} V common mode, each about its own fit_comp switching point "
        f"over +-{NOISE_SPAN:g} x {1e3 * sig_exp:.3f} mV (the analytic estimate) on a grid of "
        f"{NOISE_GRID}, {n_cyc} cycles ({out['decisions']} decisions, seed {seed}); each core "
        f"and precharge device's drain noise as seeded Gaussian PWL samples {NOISE_DT * 1e12:g} "
        f"ps apart (white to {0.5e-9 / NOISE_DT:g} GHz) sized from fit_cnoise_psd.sp's .noise "
        f"of the device at comparator a4's bias in fit_cnoise_bias.sp (mid-integration; "
        f"precharge 10 ps before the clock's rise), {len(groups)} sources a comparator; "
        f"maximum-likelihood probit of P(1) against the input for each, the profile "
        f"likelihood's 95 % interval; noise_comp the rms of the seven")
    return out


# ---------------------------------------------------------------------------------------------
# fit_hnoise, fit_fnoise: the hold's and the buffer's noise from .noise
# ---------------------------------------------------------------------------------------------
NOISE_AC = (1e6, 1e12, 20)     # .noise from 1 MHz to 1 THz, 20 points a decade (the hold node's
                               # tracking bandwidth and the buffer's are some tens of GHz)


def hold_noise(ctx, run, cm_buf, c_comp, c_hold):
    """fit_hnoise: a th in track mode (its clock at vdd) loaded as in the lane (its outputs'
    wire and the comparators' input capacitance in reset per side, as th_pair() loads fit_ac's
    th), its inputs held by ideal sources at the buffer output common mode; ngspice .noise
    (Sparse: KLU breaks .noise) of v(thp) - v(thn) integrated from 1 MHz to 1 THz: the noise
    that the hold takes as it opens, its switches' and dummies' own (the kT/C of the hold node
    with the switches' resistance). Beside it sqrt(kT/C) of fit_cap's differential hold node
    capacitance c_hold (the hold in hold mode: its dummies on, its switches off)."""
    f1, f2, per = NOISE_AC
    deck = "\n".join([
        f"* RAFTER fit: the track-and-hold's output noise in track mode, corner "
        f"{ctx['corner']} (bench/fit_decks.py)",
        *includes(ctx, bank=False), ".options sparse",
        "Vsup vsup 0 {vdd}",
        f"Vcm cm 0 {cm_buf:.6f}",
        "* the .noise's input: a differential source through noiseless controlled sources",
        "Vd d 0 0 ac 1", "Eip ip cm d 0 0.5", "Ein in cm d 0 -0.5",
        "Vck ck 0 {vdd}",
        "Xth ip in ck thp thn vsup 0 th wscale={wire_th}",
        "Cw_thp thp 0 {cw*wire_th}", "Cw_thn thn 0 {cw*wire_th}",
        f"Ccomp_p thp 0 {c_comp:.6e}", f"Ccomp_n thn 0 {c_comp:.6e}",
        GSHUNT,
        ".control",
        f"noise v(thp,thn) Vd dec {per} {f1:g} {f2:g}",
        "let vn_hold = onoise_total",
        "print vn_hold",
        ".endc", ".end", ""])
    text = run.run("fit_hnoise", deck)
    vn = printed(text, "vn_hold")
    kt = K_BOLTZMANN * (ctx["temp"] + 273.15)
    ktc = math.sqrt(kt / c_hold)
    return {"noise_hold": vn, "ktc": ktc, "ratio": vn / ktc,
            "from": (f"fit_hnoise.sp: ngspice .noise of a th in track mode loaded as in the "
                     f"lane (wire and the comparators' {c_comp * 1e15:.2f} fF per side), inputs "
                     f"ideal at {cm_buf:.4f} V: v(thp)-v(thn) integrated from {f1:g} to {f2:g} "
                     f"Hz, {1e3 * vn:.3f} mV rms; sqrt(kT/C) of fit_cap's "
                     f"{c_hold * 1e15:.2f} fF differential hold node {1e3 * ktc:.3f} mV "
                     f"(ratio {vn / ktc:.3f})")}


def frontend_noise(ctx, run, cm_pad, c_comp):
    """fit_fnoise: the front end as fit_ac has it (rx_term, ctle, rx_bias, rx_buf as the lane
    connects them, the buffer loaded by the two th, bank a's tracking and bank b's holding, with
    the comparators' input capacitance) with 50 ohm from each pad to a source at the pads' own
    common mode (a matched line's source impedance, its thermal noise in); ngspice .noise
    (Sparse) of v(bufp) - v(bufn) from 1 MHz to 1 THz, and an AC of the same circuit for the
    tracking th's transfer h_th from the buffer output to its hold node. The noise at the ADC
    input in volts at the buffer output (noise_in_measured, the model's e_in) is the buffer
    output's PSD weighted by |h_th / h_th(1 MHz)|^2 and integrated: what the hold passes of it
    (the buffer output's own noise beyond the hold's bandwidth, up to 1 THz, does not reach the
    held value; noise_buf_wide, the unweighted integral, is printed beside it). The th's own
    switch noise as it reaches the buffer output is in it; its noise at the hold node is
    noise_hold (fit_hnoise)."""
    f1, f2, per = NOISE_AC
    spec, hth = "fit_fnoise_spec.txt", "fit_fnoise_hth.txt"
    deck = "\n".join([
        f"* RAFTER fit: the front end's output noise, 50 ohm a pad, corner {ctx['corner']} "
        f"(bench/fit_decks.py)",
        *includes(ctx, bank=False), ".options sparse",
        "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u",
        f"Vcm cm 0 {cm_pad:.6f}",
        "* 50 ohm a pad from a differential source about the pads' common mode (the .noise's",
        "* input, through noiseless controlled sources)",
        "Vd d 0 0 ac 1", "Esp sp cm d 0 0.5", "Esn sn cm d 0 -0.5",
        "Rsp padp sp 50", "Rsn padn sn 50",
        *frontend.frontend_lines(vdd="vsup"),
        "Vcka cka 0 {vdd}", "Vckb ckb 0 0",
        *th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp),
        GSHUNT,
        ".control",
        f"noise v(bufp,bufn) Vd dec {per} {f1:g} {f2:g}",
        "let vn_buf = onoise_total",
        "print vn_buf",
        "setplot previous",
        f"wrdata {spec} onoise_spectrum",
        f"ac dec {per} {f1:g} {f2:g}",
        "let hth = (v(tha_p) - v(tha_n)) / (v(bufp) - v(bufn))",
        f"wrdata {hth} hth",
        ".endc", ".end", ""])
    for name in (spec, hth):
        if os.path.exists(run.path(name)):
            os.remove(run.path(name))
    text = run.run("fit_fnoise", deck)
    wide = printed(text, "vn_buf")
    f, (sn,) = read_wrdata(run.path(spec), 1, complex_data=False)
    fa, (h,) = read_wrdata(run.path(hth), 1)
    if len(f) != len(fa) or not np.allclose(f, fa, rtol=1e-9):
        raise FitDeckError("fit_fnoise: the noise and AC sweeps differ")
    s = sn ** 2
    w2 = np.abs(h / h[0]) ** 2
    var_w = float(np.trapezoid(s * w2, f))
    var_all = float(np.trapezoid(s, f))
    if abs(math.sqrt(var_all) / wide - 1) > 0.02:
        raise FitDeckError(f"fit_fnoise: the spectrum integrates to {math.sqrt(var_all):.4g} V, "
                           f"ngspice's total is {wide:.4g} V")
    f3 = float(f[np.nonzero(w2 < 0.5)[0][0]]) if np.any(w2 < 0.5) else float("nan")
    vn = math.sqrt(var_w)
    return {"noise_in": vn, "noise_buf_wide": wide, "th_f3db": f3,
            "from": (f"fit_fnoise.sp: ngspice .noise of rx_term, ctle, rx_bias, rx_buf in circuit "
                     f"with 50 ohm from each pad to {cm_pad:.4f} V, the buffer loaded by the two "
                     f"th (one tracking, one holding; comparators' {c_comp * 1e15:.2f} fF per "
                     f"side): the PSD of v(bufp)-v(bufn) from {f1:g} to {f2:g} Hz weighted by "
                     f"the tracking th's |h_th / h_th(DC)|^2 (its -3 dB near {f3 / 1e9:.1f} GHz, "
                     f"an AC of the same deck) and integrated, {1e3 * vn:.3f} mV rms at the "
                     f"buffer output ({1e3 * wide:.3f} mV unweighted to {f2:g} Hz)")}


# ---------------------------------------------------------------------------------------------
# fit_comp: switching points of the 14 comparators at the trim codes
# ---------------------------------------------------------------------------------------------
def sar_plan(codes, start_mv, nxt=SAR_NEXT, jump=None):
    """The cycles of the main comparator deck: (code, step after its decision in V, start of
    the search at that code in V) for each 6 GHz cycle, codes in rising order. The first code
    takes SAR_FIRST, each later one nxt, or jump where it is more than 4 codes on."""
    plan = []
    for i, (c, v) in enumerate(zip(codes, start_mv)):
        steps = SAR_FIRST if i == 0 else (
            jump if jump is not None and c - codes[i - 1] > 4 else nxt)
        plan += [(c, x * 1e-3, v * 1e-3) for x in steps]
    return plan


# The trim DACs of sa_comp.sp (since 42158c1): on each output (vtp, vtn) five binary-weighted bit
# resistors, 31 units of 1 / 3.2 Mohm, and 4.5 and 5.5 units to the rails (711.1 and 581.8
# kohm), 41 units in all: 3.2 Mohm / 41 = 78.0 kohm in parallel (rscale); two trim gates on
# the node (Ntr1 and Ntr3 on vtp, Ntr2 and Ntr4 on vtn: 1 fin each, about 0.07 fF each). tests/test_fit.py reads the
# resistors from sa_comp.sp against these.
DAC_R_PAR = 3.2e6 / 41          # ohm at rscale 1
DAC_C_GATES = 2 * 0.07e-15      # F


def dac_tau(hdr):
    """Time constant of a trim DAC output (sa_comp.sp): its resistors in parallel, DAC_R_PAR
    (rscale), into Cvtp 1 fF (cscale), the node's wire (cw) and the two trim gates on it
    (DAC_C_GATES). About 0.101 / 0.129 / 0.076 ns at tt/ss/ff (0.12 / 0.16 / 0.09 ns with the
    100 kohm DACs and one trim gate before 42158c1)."""
    return DAC_R_PAR * hdr["rscale"] * (1e-15 * hdr["cscale"] + hdr["cw"] + DAC_C_GATES)


def comparator_deck(ctx, title, groups, plan_of, cm, tag, cal=True):
    """A deck of comparators in groups of seven, each group as a flash bank in calibration: a
    ref_ladder (cal high: its taps all at r4; with cal False the ladder is live, cal low, its
    taps r1..r7 as in the lane's data path), one comparator clock chain (clkbuf 2 6 2 24 from
    the ideal 6 GHz phase, as in the lane) and seven sa_comp on its taps (comparator k on
    r_k, r_8-k), each with its own input and trim sources and the seed-1 mismatch of its
    (bank, k) from bench/mismatch.py.

    The search is in the circuit: comparator i's differential input is
        v_i(t) = basef_i(t) + acc_i(t),   inp = cm + v_i / 2, inn = cm - v_i / 2,
    basef_i the PWL of the search's start at each code through an RC of the trim DACs' time
    constant, acc_i a 1 pF node into which a behavioural current -1 pF * sched(t) *
    tanh(20 (q_i / vdd - 1/2)) is integrated: sched(t) is a pulse in the reset phase of each
    cycle (the comparator's SR latch holds q_i then) whose area is that cycle's step, so that
    after each decision the input moves one step against it: a successive approximation that
    ends toggling about the switching point. (The tanh is +-1 to 1e-8 for q at a rail, also a
    few mV beyond it, where q's overshoot made a linear 1 - 2 q / vdd step 2 % too far.) The analysis reads only the levels at the evaluation
    edges, the decisions and the DAC outputs (comparator_records(), analyse_main()).

    groups: list of lists of (name, bank, k) or (name, bank, k, seed): the comparator takes
    the draws of (bank, k) at that seed (bench/mismatch.py; seed 1, the lane's, if none is
    given); plan_of(name) -> list of (code, step, start). All plans have the same steps, cycle
    by cycle."""
    vdd = ctx["vdd"]
    names = [c[0] for g in groups for c in g]
    plans = {n: plan_of(n) for n in names}
    n_cyc = len(plans[names[0]])
    steps = [p[1] for p in plans[names[0]]]
    for n in names:
        if len(plans[n]) != n_cyc or [p[1] for p in plans[n]] != steps:
            raise FitDeckError("comparator_deck: the plans differ in their steps")
    half = T_CK / 2
    tstop = CMP_TD + n_cyc * T_CK + 20e-12
    w0, w1 = CMP_WIN
    ramp = 5e-12
    sched = [(0.0, 0.0)]
    for m, st in enumerate(steps):
        if st > 0:
            ta = CMP_TD + m * T_CK + w0
            h = st / (w1 - w0 - ramp)
            sched += [(ta, 0.0), (ta + ramp, h), (ta + w1 - w0 - ramp, h), (ta + w1 - w0, 0.0)]
    tau = ctx["dac_tau"]
    draws = {}
    lines = [f"* RAFTER fit: {title}, corner {ctx['corner']} (bench/fit_decks.py)",
             *includes(ctx, bank=False),
             "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
             "Cw_vbn vbn 0 {cw}",
             f"Vck ck 0 PULSE(0 {{vdd}} {CMP_TD:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{half - T_EDGE:.6e} {T_CK:.6e})",
             "Vcal cal 0 {vdd}" if cal else "Vcal cal 0 0",
             f"Vcm cm 0 {cm:.6f}",
             "* the search's step pulses (V/s) in the reset phase of each cycle",
             pwl("Vsched", "sched", "0", sched),
             f"* the starts pass through 1 kohm and {tau * 1e15 / 1e3:.4g} fF: the trim DACs' "
             f"{tau * 1e12:.1f} ps"]
    alters = []
    saves = []
    for gi, g in enumerate(groups):
        ck = f"ckc{gi}"
        lines += [f"Xck{gi} ck {ck} vsup 0 clkbuf {lane_chains()['Xckc_a']}",
                  f"Cw_{ck} {ck} 0 {{cw}}",
                  f"Xlad{gi} vbn cal g{gi}r1 g{gi}r2 g{gi}r3 g{gi}r4 g{gi}r5 g{gi}r6 g{gi}r7 vsup 0 "
                  f"ref_ladder"]
        saves.append(f"v({ck})")
        for name, bank, k, *seed in g:
            seed = seed[0] if seed else 1
            if seed not in draws:
                draws[seed] = mismatch.draws(seed)
            plan = plans[name]
            base = [(0.0, plan[0][2])]
            trims = {b: [(0.0, vdd * code_bits(plan[0][0])[b])] for b in range(5)}
            for m in range(1, n_cyc):
                if plan[m][0] != plan[m - 1][0] or plan[m][2] != plan[m - 1][2]:
                    tc = CMP_TD + (m - 1) * T_CK + CMP_CHANGE
                    base += [(tc, plan[m - 1][2]), (tc + ramp, plan[m][2])]
                    for b in range(5):
                        trims[b] += [(tc, vdd * code_bits(plan[m - 1][0])[b]),
                                     (tc + 2 * ramp, vdd * code_bits(plan[m][0])[b])]
            tp = " ".join(f"t{b}_{name}" for b in range(5))
            lines += [pwl(f"Vbase_{name}", f"base_{name}", "0", base),
                      f"Rbf_{name} base_{name} basef_{name} 1k",
                      f"Cbf_{name} basef_{name} 0 {tau / 1e3:.6e}",
                      *[pwl(f"Vt{b}_{name}", f"t{b}_{name}", "0", trims[b]) for b in range(5)],
                      f"Cacc_{name} acc_{name} 0 1p",
                      f"Bacc_{name} 0 acc_{name} "
                      f"I=-1p*v(sched)*tanh(20*(v(q_{name})/{vdd:.6g}-0.5))",
                      f"Bvi_{name} vi_{name} 0 V=v(basef_{name})+v(acc_{name})",
                      f"Bip_{name} ip_{name} 0 V=v(cm)+0.5*v(vi_{name})",
                      f"Bin_{name} in_{name} 0 V=v(cm)-0.5*v(vi_{name})",
                      f"X{name} ip_{name} in_{name} g{gi}r{k} g{gi}r{8 - k} {ck} {tp} q_{name} "
                      f"qb_{name} vsup 0 sa_comp",
                      f"Cw_q_{name} q_{name} 0 {{cw}}"]
            alters += mismatch.alter_lines({(bank, k): draws[seed][(bank, k)]},
                                           lambda b, kk, n=name: f"x{n}".lower())
            saves += [f"v(vi_{name})", f"v(q_{name})", f"v(x{name}.vtp)", f"v(x{name}.vtn)"]
    lines += [f".save {' '.join(saves)}", GSHUNT, OP_FAST, ".control", *alters,
              f"tran {STEP} {tstop:.6e}", f"write {tag}.raw", ".endc", ".end", ""]
    return "\n".join(lines), saves, tstop, n_cyc


def comparator_runs(ctx, run, cm, title, decks, plan_of, cal=True):
    """comparator_deck() for each (tag, groups) of decks, run side by side; returns the records
    of every comparator of every deck (comparator_records()) and the cycles (the same in all
    decks: comparator_deck() requires the same steps)."""
    def one(tag, groups):
        deck, saves, tstop, n_cyc = comparator_deck(ctx, title, groups, plan_of, cm, tag, cal)
        run.run(tag, deck)
        w = read_tran(run.path(f"{tag}.raw"), tstop, saves)
        return comparator_records(w, groups, n_cyc, ctx["vdd"]), n_cyc

    rec = {}
    cycles = set()
    for r, n_cyc in side_by_side([lambda t=t, g=g: one(t, g) for t, g in decks]):
        rec.update(r)
        cycles.add(n_cyc)
    if len(cycles) != 1:
        raise FitDeckError(f"comparator decks of {title}: cycles differ ({sorted(cycles)})")
    return rec, cycles.pop()


def comparator_records(w, groups, n_cyc, vdd):
    """For each comparator: the level at each evaluation edge (its clock's 50 % rise), its
    decision (q 25 ps into the next reset phase), and vtp, vtn at each edge."""
    t = w["time"]
    rec = {}
    for gi, g in enumerate(groups):
        ck = w[f"v(ckc{gi})"]
        up = crossings(t, ck, vdd / 2, rising=True)
        dn = crossings(t, ck, vdd / 2, rising=False)
        if len(up) < n_cyc:
            raise FitDeckError(f"comparator clock {gi}: {len(up)} rises in {n_cyc} cycles")
        up = up[:n_cyc]
        idx = np.searchsorted(dn, up)
        if idx[-1] >= len(dn):
            raise FitDeckError(f"comparator clock {gi}: the last evaluation does not end")
        t_q = dn[idx] + 25e-12
        for name, *_ in g:
            q = np.interp(t_q, t, w[f"v(q_{name})"])
            rec[name] = {
                "level": np.interp(up, t, w[f"v(vi_{name})"]),
                "decision": q > vdd / 2,
                # a decision counts only if q has reached the outer quarters of the supply
                "resolved": np.abs(q - vdd / 2) > vdd / 4,
                "vtp": np.interp(up, t, w[f"v(x{name}.vtp)"]),
                "vtn": np.interp(up, t, w[f"v(x{name}.vtn)"]),
            }
    return rec


def switching_point(levels, decisions, bound=None):
    """The switching point from a record of (level, decision) pairs of one comparator at one
    code: the input at which it decides 1 and 0 equally often. Without noise a comparator
    decides by a threshold, so each decision 0 at a level puts the point above it, each 1
    below it; a pair whose level is known to within b moves its limit by b. Returns (the
    middle of the interval that all pairs allow, its half-width), or None if the record holds
    no decision of one kind or the pairs allow no interval (bound None: exact levels; then the
    interval is between the highest level decided 0 and the lowest decided 1)."""
    lv = np.asarray(levels, float)
    d = np.asarray(decisions, bool)
    b = np.zeros(len(lv)) if bound is None else np.asarray(bound, float)
    if not d.any() or d.all():
        return None
    lo = float(np.max(lv[~d] - b[~d]))
    hi = float(np.min(lv[d] + b[d]))
    if lo >= hi:
        return None
    return 0.5 * (lo + hi), 0.5 * (hi - lo)


def segment_pairs(rec, seg, prev_last=None, jump=0.0, jump_err=TABLE_ERR, corr_max=CORR_MAX):
    """The (level, decision, bound) pairs of one code's cycles seg that count.

    With no code change before it (prev_last None) a pair's bound is DAC_SENS (|dvtp| +
    |dvtn|), the DAC outputs' distance from the segment's last cycle at the same phase of the
    kick-back ripple, and it counts while that is under corr_max. After a change from the
    cycle prev_last,
    the DACs' remaining fraction of the change at each edge, r (mean of vtp's and vtn's,
    measured against the segment's last cycle at the same phase of the kick-back ripple), keeps
    the switching point about r times its change (jump = new - old switching point, V) away
    from its value at the last cycle; compared with that value the level is worth
    level + r * jump. The pair's bound is (jump_err + NONLINEAR |jump|) |r|, jump_err the
    bound of jump's own error, and it counts while that is under corr_max."""
    seg = list(seg)
    last = seg[-1]
    lv, d, ok = rec["level"][seg], rec["decision"][seg], rec["resolved"][seg]
    vtp, vtn = rec["vtp"], rec["vtn"]
    if prev_last is None:
        bound = DAC_SENS * (np.abs(vtp[seg] - vtp[last]) + np.abs(vtn[seg] - vtn[last]))
        use = ok & (bound < corr_max)
        return lv[use], d[use], bound[use]
    dp = vtp[prev_last] - vtp[last]
    dn = vtn[prev_last] - vtn[last]
    if abs(dp) < 1e-3 or abs(dn) < 1e-3:
        raise FitDeckError("a trim code change did not move the DAC outputs")
    r = 0.5 * ((vtp[seg] - vtp[last]) / dp + (vtn[seg] - vtn[last]) / dn)
    bound = (jump_err + NONLINEAR * abs(jump)) * np.abs(r)
    use = ok & (bound < corr_max)
    return (lv + r * jump)[use], d[use], bound[use]


def lane_comparators(seed=1):
    """The 14 comparators of the lane in trim_o order: (name, bank, k, seed); the names of
    seed 1 (the lane's draws) are cBK, those of another seed cBK_sSEED."""
    sfx = "" if seed == 1 else f"_s{seed}"
    return [(f"c{b}{k}{sfx}", b, k, seed) for b in "ab" for k in range(1, 8)]


def analyse_main(rec, comps, codes, plan):
    """Switching points from the main deck's records: (sp, err) arrays (14 x K, NaN where not
    bracketed to SP_MAX_ERROR), the estimate of each point for a second search, whether its
    search saw both decisions or stayed inside its range, and the points to search again."""
    seg = {c: [m for m, p in enumerate(plan) if p[0] == c] for c in codes}
    sp = np.full((len(comps), len(codes)), np.nan)
    err = np.full((len(comps), len(codes)), np.nan)
    guess, seen_both = {}, {}
    redo = []
    for i, (name, *_) in enumerate(comps):
        r = rec[name]
        first = {}
        for j, c in enumerate(codes):
            # first pass: the change of SP_START_MV stands for the change of switching point
            if j == 0:
                pairs = segment_pairs(r, seg[c])
            else:
                jump = plan[seg[c][0]][2] - plan[seg[codes[j - 1]][0]][2]
                # TABLE_ERR is the bound over 4 codes; a longer jump takes it in proportion
                pairs = segment_pairs(r, seg[c], seg[codes[j - 1]][-1], jump,
                                      jump_err=TABLE_ERR * max(1.0, (c - codes[j - 1]) / 4),
                                      corr_max=CORR_MAX_FIRST)
            first[j] = switching_point(*pairs)
        for j, c in enumerate(codes):
            # second pass: the change measured (the previous code's result and this code's
            # first estimate, each within its own bound)
            res = first[j]
            if j > 0 and res is not None:
                prev = (sp[i, j - 1], err[i, j - 1]) if np.isfinite(sp[i, j - 1]) else first[j - 1]
                if prev is not None:
                    jump = res[0] - prev[0]
                    res = switching_point(*segment_pairs(r, seg[c], seg[codes[j - 1]][-1], jump,
                                                         prev[1] + res[1]))
                else:
                    res = None
            est = res if res is not None else first[j]
            guess[(i, j)] = float(r["level"][seg[c][-1]]) if est is None else est[0]
            # a search that saw no decision of one kind and ended at the edge of its range
            # (a comparator out of its reach) is searched again over the wide range
            dd = r["decision"][seg[c]]
            moved = sum(plan[m][1] * (-1 if r["decision"][m] else 1) for m in seg[c])
            at_edge = abs(moved) >= 0.9 * sum(plan[m][1] for m in seg[c])
            seen_both[(i, j)] = bool(dd.any() and not dd.all()) or not at_edge
            if res is None or res[1] > SP_MAX_ERROR:
                redo.append((i, j))
            else:
                sp[i, j], err[i, j] = res
    return sp, err, guess, seen_both, redo


# A comparator whose main search ran out of its range with one kind of decision at both end
# codes (dead_suspects()) has a trim that moves its switching point far less than the search's
# start table (SP_START_MV: about 308 mV from code 0 to 31, 6 to 15 mV a code at tt; about 190
# mV before 42158c1's trim, on which the figures of this comment were measured): each of
# its points would be searched again at static codes over +-255.5 mV. Under the trim fault
# tests/faults/trim_pair_gate.patch all 126 points went there: 401.9 CPU s of comparator decks
# at tt against 143.1 healthy (doc/failures.md). Such comparators are searched again in one
# deck a bank of suspects through every code (dead_trim_search()): the first code over
# +-255.5 mV from 0 (SAR_DEAD_FIRST), each later one with SAR_NEXT from the point found before
# it (a flat start: the search's own node carries the point), as the main deck does. Under the
# fault the points moved by at most 4 mV from one code to the next (the blocks bench at tt on
# the fault, measured at 9bef826), inside SAR_NEXT's reach of 7 mV; a point that it does
# not bracket goes on to the searches at static codes. A trim whose end codes put the point
# less than DEAD_SPAN apart is printed dead (a working trim: about 308 mV).
SAR_DEAD_FIRST = (0, 128, 64, 32, 16, 8, 4, 2, 1, 0.5, 0.5, 0)
DEAD_SPAN = 32e-3


def dead_suspects(far, n_comps, n_codes):
    """The comparators whose main search ran to the edge of its range with one kind of
    decision at both end codes (index 0 and n_codes - 1 in far): a working trim spans the
    range from code 0 to 31, so no healthy comparator is out of reach at both ends."""
    f = set(far)
    return [i for i in range(n_comps) if (i, 0) in f and (i, n_codes - 1) in f]


def dead_trims(sp, err, suspects):
    """{comparator row: the mean of its end codes' switching points (V)} for the suspects
    whose two end points were found and lie less than DEAD_SPAN apart."""
    dead = {}
    for i in suspects:
        a, b = sp[i, 0], sp[i, -1]
        if np.isfinite(a) and np.isfinite(b) and abs(a - b) < DEAD_SPAN:
            dead[i] = float(0.5 * (a + b))
    return dead


def dead_trim_search(ctx, run, cm, comps, codes, rows, tag):
    """The comparators of rows (out of reach at both end codes) again through every code: a
    deck of up to seven (one group, as a flash bank), the decks side by side, the plan
    SAR_DEAD_FIRST at codes[0] from 0 and SAR_NEXT at each later code from the point before it
    (starts all 0). Returns ({(i, j): (sp, err)} of the points bracketed to SP_MAX_ERROR,
    {(i, j): whether its search saw both decisions}, {(i, j): its estimate})."""
    plan = ([(codes[0], x * 1e-3, 0.0) for x in SAR_DEAD_FIRST]
            + [(c, x * 1e-3, 0.0) for c in codes[1:] for x in SAR_NEXT])
    sub = [(f"d{comps[i][0]}",) + tuple(comps[i][1:]) for i in rows]
    decks = [(f"{tag}_{q}", [sub[a:a + 7]]) for q, a in enumerate(range(0, len(sub), 7))]
    rec, _ = comparator_runs(ctx, run, cm, "switching points of comparators out of reach at "
                             "both end codes, every code from the point before it", decks,
                             lambda name: plan)
    sp, err, guess, seen, _ = analyse_main(rec, sub, codes, plan)
    got, seen_d, guess_d = {}, {}, {}
    for n, i in enumerate(rows):
        for j in range(len(codes)):
            if np.isfinite(sp[n, j]):
                got[(i, j)] = (float(sp[n, j]), float(err[n, j]))
            seen_d[(i, j)] = seen[(n, j)]
            guess_d[(i, j)] = guess[(n, j)]
    return got, seen_d, guess_d


def static_searches(ctx, run, cm, comps, codes, todo, steps, centre, tag, cal=True,
                    title="switching points at static codes, searched again"):
    """Searches of (comparator i, code index j) pairs, each comparator instance at its one
    code, in groups of seven as in the lane (a short group is filled up with repeats of its
    own members, whose records then count too); cal False: the groups' ladders live (cal low).
    Returns {(i, j): switching_point() or None}."""
    targets = [(f"r{n}_{comps[i][0]}", comps[i][1], comps[i][2], comps[i][3], i, j)
               for n, (i, j) in enumerate(todo)]
    groups = []
    for a in range(0, len(targets), 7):
        g = targets[a:a + 7]
        fill = [(f"{x[0]}_f{q}",) + x[1:] for q, x in enumerate(g * 7)][:7 - len(g)]
        groups.append(g + fill)
    plan = {x[0]: [(codes[x[5]], st * 1e-3, centre(x[4], x[5])) for st in steps]
            for g in groups for x in g}
    g3 = [[x[:4] for x in g] for g in groups]
    # GROUPS_A_DECK groups a deck, the decks side by side (the partition is fixed, so the
    # results do not depend on how many cores run them)
    chunks = [g3[a:a + GROUPS_A_DECK] for a in range(0, len(g3), GROUPS_A_DECK)]
    names = [tag if len(chunks) == 1 else f"{tag}_{q}" for q in range(len(chunks))]

    rec, n = comparator_runs(ctx, run, cm, title, list(zip(names, chunks)),
                             lambda nm: plan[nm], cal)
    pairs = {}
    for g in groups:
        for x in g:
            lv, d, b = segment_pairs(rec[x[0]], range(n))
            p = pairs.setdefault((x[4], x[5]), [[], [], []])
            p[0] += list(lv)
            p[1] += list(d)
            p[2] += list(b)
    return {k: switching_point(np.array(v[0]), np.array(v[1], bool), np.array(v[2]))
            for k, v in pairs.items()}


def comparators(ctx, run, cm):
    """The switching points of the lane's 14 comparators with the lane's seed-1 mismatch at
    TRIM_CODES (the fit's decks fit_comp_a, fit_comp_b, fit_comp2*, fit_comp3*)."""
    return comparators_of_seeds(ctx, run, cm, (1,), lambda s: "fit_comp", "fit_comp")[1]


# --- the thresholds with the ladder live (fit_live): each of the lane's 14 comparators (seed-1
# mismatch) at code 16 with its ladder taps live (cal low), in groups of seven on one ladder as
# in a flash bank, its inputs at the held nodes' common mode where the comparators decide
# (fit_th's cm_decide: its mean over comparator 4's integration window, 15 mV under cm_hold at
# the clock's 50 % rise at tt: the held common mode falls while they integrate, and the
# reference pair's weight rises as it nears the ladder's; at cm_hold the lane's outer
# comparators switched 2 to 6 mV outside the thresholds, at cm_decide within 3.3 mV: measured
# at bc84c38 on a lane run's waves); a static search from fit_comp's
# code-16 point plus LIVE_W0 times the ladder's own threshold r_k - r_(8-k) (fit_th's operating
# point), +-64 mV (SAR_FIRST); a point it misses is searched again over +-255.5 mV (SAR_WIDE,
# fit_live3). The model's threshold of comparator k is then sp_live_k - sp_cal_k(16): what the
# live ladder adds to the switching point, the reference pair's weight in it (the
# signal pair's gates sit at the held common mode, the reference pair's at the ladder's, so that
# rp - rn moves the switching point by less than itself). sp_cal_k(16) is fit_comp's, at
# cm_hold: at cm_decide the 14 code-16 points differ from those by -0.75 to +1.25 mV (measured
# at bc84c38, tt), an error of the thresholds that a deck more (17 CPU s at tt) would take out; not run.
LIVE_W0 = 0.8        # the start's guess of the weight; SAR_FIRST's +-64 mV covers 0.2 to 1.4 of
                     # comparators 1 and 7's 108 mV (measured at 4e9f5ef: 0.62 to 0.88 at ff to ss)


def live_thresholds(ctx, run, cm, comp, thr_ladder):
    """The switching points of the 14 comparators at code 16 with their ladders live (fit_live,
    fit_live3 if needed) and the model's thresholds from them (sp_live - sp_cal(16), comp the
    fit_comp data at the same common mode cm, thr_ladder fit_th's seven r_k - r_(8-k))."""
    comps = lane_comparators(1)
    codes = list(comp["codes"])
    j16 = codes.index(16)
    cal16 = np.array(comp["sp"], float)[:, j16]
    thr_ladder = [float(v) for v in thr_ladder]
    if len(thr_ladder) != 7:
        raise FitDeckError(f"live_thresholds: {len(thr_ladder)} ladder thresholds, not 7")

    def centre(i, _j):
        return float(cal16[i] + LIVE_W0 * thr_ladder[comps[i][2] - 1])
    todo = [(i, j16) for i in range(len(comps))]
    title = ("switching points of the 14 comparators at code 16 with their ladders live "
             "(cal low)")
    got = static_searches(ctx, run, cm, comps, codes, todo, SAR_FIRST, centre, "fit_live",
                          cal=False, title=title)
    sp = np.full(len(comps), np.nan)
    err = np.full(len(comps), np.nan)
    miss = []
    for (i, _j), res in got.items():
        if res is not None and res[1] <= SP_MAX_ERROR:
            sp[i], err[i] = res
        else:
            miss.append((i, j16))
    if miss:
        got = static_searches(ctx, run, cm, comps, codes, miss, SAR_WIDE, centre, "fit_live3",
                              cal=False, title=title + ", searched again over +-255.5 mV")
        for (i, _j), res in got.items():
            if res is None or res[1] > SP_MAX_ERROR:
                raise FitDeckError(f"comparator {comps[i][0]} with its ladder live: no switching "
                                   f"point within +-{SP_MAX_ERROR * 1e3:.0f} mV after fit_live "
                                   f"and fit_live3 ({res})")
            sp[i], err[i] = res
    thr = sp - cal16
    nominal = np.array([thr_ladder[c[2] - 1] for c in comps])
    weight = [float(a / b) if abs(b) > 1e-6 else float("nan") for a, b in zip(thr, nominal)]
    return {
        "sp_live": sp.tolist(), "error_live": err.tolist(), "sp_cal16": cal16.tolist(),
        "cm_cal": float(comp["cm"]),
        "thr": thr.tolist(), "thr_ladder": nominal.tolist(), "weight": weight, "cm": cm,
        "again": len(miss),
        "from": (f"fit_live.sp: ngspice transient ({STEP} step) of the 14 comparators with seed-1 "
                 f"mismatch at code 16, each bank's seven on one ladder with its taps live (cal "
                 f"low), clocked as in fit_comp, inputs at {cm:.4f} V common mode (fit_th's "
                 f"cm_decide; fit_comp's at {float(comp['cm']):.4f} V); static search "
                 f"from fit_comp's code-16 point plus {LIVE_W0:g} x r_k - r_(8-k), +-64 mV"
                 + (f", {len(miss)} again over +-255.5 mV (fit_live3)" if miss else "")
                 + f"; bracketed to +-{1e3 * float(np.max(err)):.2f} mV at worst; threshold = "
                 f"this point less fit_comp's at code 16 (ladder in calibration)"),
    }


def comparators_of_seeds(ctx, run, cm, seeds, main_tag, redo_tag, codes=TRIM_CODES,
                         nxt=SAR_NEXT, jump=None):
    """The switching points of the lane's 14 comparators at each seed of seeds (the draws of
    bench/mismatch.py; seed 1 is the lane's) at codes (TRIM_CODES, or some of them with 16; the
    search after each code change nxt, or jump after more than 4 codes): the main decks, one a
    bank and seed (MAIN_a, MAIN_b, MAIN = main_tag(seed)) side by side, then the searches again
    at static codes where needed, every seed's points in the same decks (REDO2*, REDO3*).
    Returns {seed: the comparator data of the fit}."""
    codes = list(codes)
    if any(c not in TRIM_CODES for c in codes) or 16 not in codes:
        raise FitDeckError(f"comparator codes {codes}: not a subset of {TRIM_CODES} with 16")
    plan = sar_plan(codes, [SP_START_MV[TRIM_CODES.index(c)] for c in codes], nxt, jump)
    per = {s: lane_comparators(s) for s in seeds}
    comps = [c for s in seeds for c in per[s]]          # row n: seed seeds[n // 14]
    # the two banks' groups share nothing but ideal sources: a deck each, side by side
    decks = [(f"{main_tag(s)}_{b}", [per[s][:7] if b == "a" else per[s][7:]])
             for s in seeds for b in "ab"]
    rec, n_cyc = comparator_runs(
        ctx, run, cm, "switching points of the 7 comparators of one bank at the trim codes",
        decks, lambda name: plan)
    sp, err, guess, seen_both, redo = analyse_main(rec, comps, codes, plan)
    # again, each comparator at its one code (static trims: no DAC settling): from the first
    # search's estimate (+-4 mV), unless that search ran to the edge of its range with one kind
    # of decision only; those and the points that the second search misses over +-255.5 mV
    near = [x for x in redo if seen_both[x]]
    far = [x for x in redo if not seen_both[x]]
    extra = []
    # a trim that moves no switching point (dead_trims()): its comparator's other points are
    # searched once about its end codes' point, not each over the wide range
    dead, dead_at, rest, dead_tag = {}, [], [], f"{redo_tag}d"
    suspects = dead_suspects(far, len(comps), len(codes))
    if suspects:
        got, seen_d, guess_d = dead_trim_search(ctx, run, cm, comps, codes, suspects, dead_tag)
        dead_at = [x for x in near + far if x[0] in suspects]
        for x in dead_at:
            if x in got:
                sp[x], err[x] = got[x]
        # what it missed goes on as after the main decks: near (its search saw both
        # decisions) from its estimate, or far over the wide range
        rest = [x for x in dead_at if not np.isfinite(sp[x])]
        guess.update({x: guess_d[x] for x in rest})
        near = [x for x in near if x[0] not in suspects] + [x for x in rest if seen_d[x]]
        far = [x for x in far if x[0] not in suspects] + [x for x in rest if not seen_d[x]]
        dead = dead_trims(sp, err, suspects)
    for tag, todo, steps, centre in (
            (f"{redo_tag}2", near, SAR_REDO, lambda i, j: guess[(i, j)]),
            (f"{redo_tag}3", far, SAR_WIDE, lambda i, j: 0.0)):
        todo = todo + (extra if tag == f"{redo_tag}3" else [])
        if not todo:
            continue
        got = static_searches(ctx, run, cm, comps, codes, todo, steps, centre, tag)
        for (i, j), res in got.items():
            if res is not None and res[1] <= SP_MAX_ERROR:
                sp[i, j], err[i, j] = res
            elif tag == f"{redo_tag}2":
                extra.append((i, j))
            else:
                raise FitDeckError(
                    f"comparator {comps[i][0]} at code {codes[j]}: no switching point within "
                    f"+-{SP_MAX_ERROR * 1e3:.0f} mV after the searches of "
                    f"{main_tag(comps[i][3])}, "
                    f"{dead_tag + '*, ' if (i, j) in dead_at else ''}"
                    f"{redo_tag + '2, ' if (i, j) in near else ''}{redo_tag}3 ({res})")
    j16 = codes.index(16)
    out = {}
    for q, s in enumerate(seeds):
        rows = slice(14 * q, 14 * q + 14)
        n_redo = sum(1 for i, _ in redo if rows.start <= i < rows.stop)
        n_near = sum(1 for i, _ in near if rows.start <= i < rows.stop)
        n_far = n_redo - n_near + sum(1 for i, _ in extra if rows.start <= i < rows.stop)
        if suspects:
            # the points that went on to the static searches (near, far and the misses)
            n_far = sum(1 for i, _ in far + extra if rows.start <= i < rows.stop)
        m = main_tag(s)
        dead_names = [comps[i][0] for i in sorted(dead) if rows.start <= i < rows.stop]
        n_dead = sum(1 for x in dead_at if rows.start <= x[0] < rows.stop and x not in rest)
        n_sus = sum(1 for i in suspects if rows.start <= i < rows.stop)
        out[s] = {
            "dead_trims": dead_names,
            "codes": codes, "sp": sp[rows].tolist(), "error": err[rows].tolist(),
            "names": [c[0] for c in per[s]], "redone": n_redo,
            "untrimmed": sp[rows, j16].tolist(),
            "cycles": n_cyc, "cm": cm, "dac_tau": ctx["dac_tau"], "seed": s,
            "from": (f"{m}_a.sp, {m}_b.sp: ngspice transients ({STEP} step) of the 14 "
                     f"comparators (a deck a bank) with seed-{s} "
                     f"mismatch (bench/mismatch.py), two ladders in calibration, clock chains 2 6 "
                     f"2 24 from one ideal 6 GHz phase, inputs at {cm:.4f} V common mode; "
                     f"in-circuit successive approximation over codes "
                     f"{' '.join(map(str, codes))} ({n_cyc} cycles); each point bracketed by "
                     f"decisions 1 and 0, to +-{1e3 * float(np.max(err[rows])):.2f} mV at worst"
                     + (f"; {n_redo} points again"
                        + (f": {n_dead} from the search again at every code of the {n_sus} "
                           f"comparators out of reach at both end codes ({dead_tag}_*.sp: code "
                           f"{codes[0]} over +-255.5 mV, each later one from the point before "
                           f"it), the rest" if n_sus else "")
                        + f" at static codes ({redo_tag}2*.sp, +-4 mV, "
                        f"{n_near}; {redo_tag}3*.sp, +-255.5 mV, {n_far})" if n_redo else "")
                     + (f"; DEAD TRIM of {', '.join(dead_names)}: codes {codes[0]} and "
                        f"{codes[-1]} put the switching point less than {DEAD_SPAN * 1e3:g} mV "
                        f"apart" if dead_names else "")),
        }
    return out


# ---------------------------------------------------------------------------------------------
# the whole fit at one corner
# ---------------------------------------------------------------------------------------------
def side_by_side(jobs):
    """Run the callables jobs in threads (each runs its ngspice decks as child processes, at
    most FIT_JOBS at once by Runner.run) and return their results in order; the first
    exception is raised once all have ended."""
    if len(jobs) == 1:
        return [jobs[0]()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futs = [pool.submit(j) for j in jobs]
        concurrent.futures.wait(futs)
    return [f.result() for f in futs]


def _th_then_comp(ctx, run, cm_buf):
    th = th_gain(ctx, run, cm_buf)
    comp = comparators(ctx, run, th["cm_hold"])
    # the comparator noise deck's span is in units of the analytic estimate
    sig_exp = noise_estimate(th["noise_inputs"], ctx["temp"])["noise_comp"]
    live, cnoise = side_by_side([
        lambda: live_thresholds(ctx, run, th["cm_decide"], comp, th["thr"]),
        lambda: comparator_noise(ctx, run, th["cm_hold"], comp, sig_exp)])
    return th, comp, live, cnoise


def deck_context(header, netlist, corner):
    """What every deck of the fit takes from the corner: the header's and netlist's paths, vdd,
    temperature, wire_th and the trim DACs' time constant (read from the header)."""
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    hdr = budget.read_header(header)
    for k in ("vdd", "cw", "wire_th", "rscale", "cscale", "lscale"):
        if k not in hdr:
            raise FitDeckError(f"header {header} has no .param {k}")
    if hdr.get("temp") is None:
        raise FitDeckError(f"header {header} has no .temp")
    return {"corner": corner, "header": header, "netlist": netlist, "vdd": float(hdr["vdd"]),
            "temp": float(hdr["temp"]), "wire_th": float(hdr["wire_th"]),
            "dac_tau": dac_tau(hdr)}


def simulate(wdir, header, netlist, corner):
    """Every deck of the fit at one corner (module docstring); returns the data of the fit."""
    wdir = os.path.abspath(wdir)
    os.makedirs(wdir, exist_ok=True)
    ctx = deck_context(header, netlist, corner)
    header, netlist = ctx["header"], ctx["netlist"]
    run = Runner(wdir)
    cap = capacitances(ctx, run)
    ac = frontend_ac(ctx, run, cap["c_comp_side"])
    # after fit_ac the decks depend on one another only in th -> comp: the rest side by side
    dc, ctle_ls, pulse, (th, comp, live, cnoise), fnoise, hnoise = side_by_side([
        lambda: buffer_dc(ctx, run, ac["cm_ctle"], cap["c_comp_side"]),
        lambda: frontend_ctle(ctx, run, ac["cm_pad"], cap["c_comp_side"]),
        lambda: pad_pulse(ctx, run, cap["c_comp_side"]),
        lambda: _th_then_comp(ctx, run, ac["cm_buf"]),
        lambda: frontend_noise(ctx, run, ac["cm_pad"], cap["c_comp_side"]),
        lambda: hold_noise(ctx, run, ac["cm_buf"], cap["c_comp_side"], cap["c_hold_diff"])])
    kt = K_BOLTZMANN * (ctx["temp"] + 273.15)
    nz = noise_estimate(th["noise_inputs"], ctx["temp"])
    est = {("noise_comp_estimate" if k == "noise_comp" else k): v for k, v in nz.items()}
    from_est = (f"StrongARM integration-phase estimate (bench/fit_decks.py noise_estimate) from "
                f"comparator 4 in fit_th: gm {nz['gm_in'] * 1e3:.3f} mS, T "
                f"{nz['t_int'] * 1e12:.1f} ps, C {nz['c_int'] * 1e15:.2f} fF, gamma "
                f"{nz['gamma']:g} (a cross-check, not used)")
    from_ktc = (f"sqrt(kT/C) of the differential hold node (fit_cap: "
                f"{cap['c_hold_diff'] * 1e15:.2f} fF, i.e. {2 * cap['c_hold_diff'] * 1e15:.2f} fF "
                f"per side) at {ctx['temp']:g} C (a cross-check, not used)")
    # the model's noise figures are the measured ones: noise_hold from fit_hnoise,
    # noise_comp from fit_cnoise; the analytic figures stay beside them
    noise = {**est, "noise_hold": hnoise["noise_hold"],
             "noise_hold_ktc": math.sqrt(kt / cap["c_hold_diff"]),
             "noise_comp": cnoise["noise_comp"], "noise_comp_ci": cnoise["noise_comp_ci"],
             "noise_in_measured": fnoise["noise_in"], "comp": cnoise, "hold": hnoise,
             "frontend": fnoise,
             "from_hold": hnoise["from"], "from_comp": cnoise["from"],
             "from_in": fnoise["from"], "from_estimate": from_est, "from_ktc": from_ktc,
             "from": (f"noise_hold: {hnoise['from']}; noise_comp: {cnoise['from']}; "
                      f"noise_in_measured: {fnoise['from']}")}
    return {
        "corner": corner, "vdd": ctx["vdd"], "temp": ctx["temp"], "wire_th": ctx["wire_th"],
        "header": header, "netlist": netlist, "wdir": wdir,
        "ui": UI, "ts": TS,
        "ac": ac, "cap": cap, "dc": dc, "ctle_ls": ctle_ls, "pulse": pulse, "th": th, "comp": comp, "live": live,
        "noise": noise,
        "cpu": dict(run.cpu),
    }
