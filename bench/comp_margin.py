"""The comparator's margins in circuit (bench code, not product IP): its latch's regeneration
time constant, and the input capacitance that it puts on the track-and-hold's hold node.

    figures, provenance = measure(workdir, header, netlist, cm, live)

Two small ngspice decks through the sign-off's header and leaf cells (one thread each, a few
CPU seconds together), at the held common mode cm of the corner's own circuit (the blocks bench
passes the fit's fit_th cm_hold: the mean of the held nodes at the comparator clock's 50 % rise
of a th and flash bank clocked as in the lane), and the reference weights from the fit's
fit_live (live, bench/fit_decks.py live_thresholds; no deck of this module):

  comp_regen  four sa_comp, no mismatch, trim code 16, their reference inputs on the r4 tap of
              a ref_ladder in calibration (as the mismatch bench and the lane's calibration),
              clocked by one comparator clock chain (clkbuf 2 6 2 24, as in the lane) from an
              ideal 6 GHz phase, 1.5 fF on q and qb (therm2bin's inputs and wire), inputs
              +-1 mV and +-0.25 mV about cm; one evaluation from the operating
              point (reset while the phase is low) and the reset after it, 0.5 ps steps.
      regen_tau_ps         the latch's regeneration time constant: 1 / slope of ln|v(on) -
                           v(op)| while it grows from 20 to 200 mV, mean over the +-1 mV pair
                           (the growth is exponential there: the +-0.25 mV pair gives the
                           same within 0.05 ps);
      regen_tau_meta_ps    the same from the decision times, (t(0.25 mV) - t(1 mV)) / ln 4,
                           each t the mean over the pair of the time from the clock's 50 %
                           to |v(on) - v(op)| = vdd / 2 (the pair's mean cancels a residual
                           offset to first order): the slope of the metastable delay;
      comp_decide_1mv_ps   that time at 1 mV;
      comp_energy_fj       the supply's energy over the cycle from that edge, a quarter of
                           it (one comparator with a quarter of the clock chain).
  comp_cin    one sa_comp in reset (its clock low), its inputs at the common mode: the small-
              signal capacitance of one input (inp to ground, inn held) at 1 GHz, from an AC
              analysis (three points; ngspice 45 writes a single point for two).
      comp_cin_ff          the load one comparator puts on each side of the hold node while
                           the track-and-hold tracks (seven of them a side in a bank).

  reference weights (reference_weights(), from fit_live; the fit's measurements, no deck here)
      ref_weight_36, ref_weight_72, ref_weight_108
                           the switching point's move with the ladder live over the ladder's
                           own rp - rn, (sp_live - sp_cal(16)) / (r_k - r_(8-k)), mean over
                           comparators 3 and 5 (the +-36 mV thresholds at tt), 2 and 6, 1 and 7
                           (+-108 mV at tt) of both banks, seed-1 mismatch; 1 where the
                           reference pair's gates sit at the signal pair's common mode.

The common mode: these decks ran at a fixed 0.55 vdd before 4e9f5ef, while the held common
mode was 0.59 vdd at tt and 0.64 at ff on the circuits of a4d3ab9 (fit_th cm_hold); now they
take the corner's own (and since rx_buf's common-mode feedback of 2d4ed72, vdd/2 follows from
it). At tt regen_tau_ps was 2.40 ps at 0.55 vdd and is 2.37 ps at the held 0.4145 V (both
measured at 1907f84 on the circuits of a4d3ab9); comp_cin_ff 0.0857 and 0.0855 fF. In the CI
run of 15aedce, at tt on the circuits of 42158c1: regen_tau_ps 2.46 ps, comp_cin_ff 0.0860 fF.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import ngrun  # noqa: E402
from ngrun import BenchError  # noqa: E402

T_CK = 1.0 / 6e9
T_EDGE = 5e-12
TD = 20e-12                     # the ideal phase rises at TD
TSTOP = TD + T_CK + 40e-12      # the chain's delay (15 to 25 ps), one evaluation and reset
STEP = "0.5p"
DV = (1e-3, -1e-3, 0.25e-3, -0.25e-3)
GROW = (0.02, 0.2)              # V: the window of |on - op| for the growth's slope
CODE16 = "lo lo lo lo hi"       # t0..t4: code 16
F_CIN = 1e9


def _common(header, netlist, cm):
    return [f".include {header}", f".include {netlist}",
            "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
            "Cw_vbn vbn 0 {cw}", "Vcal cal 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
            f"Vcm cm 0 {float(cm):.6f}",
            "Xlad vbn cal r1 r2 r3 r4 r5 r6 r7 vsup 0 ref_ladder"]


def regen_deck(header, netlist, cm, tag="comp_regen"):
    lines = ["* RAFTER comparator regeneration (bench/comp_margin.py)",
             *_common(header, netlist, cm),
             f"Vck ck 0 PULSE(0 {{vdd}} {TD:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{T_CK / 2 - T_EDGE:.6e} {T_CK:.6e})",
             "Xck ck ckc vsup 0 clkbuf nf1=2 nf2=6 nf3=2 nf4=24", "Cw_ckc ckc 0 {cw}"]
    saves = ["v(ckc)", "i(vsup)"]
    for i, dv in enumerate(DV):
        lines += [f"Vd{i} vd{i} 0 {dv:.6e}", f"Eip{i} ip{i} cm vd{i} 0 0.5",
                  f"Ein{i} in{i} cm vd{i} 0 -0.5",
                  f"Xc{i} ip{i} in{i} r4 r4 ckc {CODE16} q{i} qb{i} vsup 0 sa_comp",
                  f"Cq{i} q{i} 0 1.5f", f"Cqb{i} qb{i} 0 1.5f"]
        saves += [f"v(xc{i}.on)", f"v(xc{i}.op)"]
    lines += [f".save {' '.join(saves)}", ".option gshunt=1e-9", ".control",
              f"tran {STEP} {TSTOP:.6e}", f"wrdata {tag}.dat {' '.join(saves)}", ".endc", ".end",
              ""]
    return "\n".join(lines), saves


def cin_deck(header, netlist, cm, tag="comp_cin"):
    lines = ["* RAFTER comparator input capacitance in reset (bench/comp_margin.py)",
             *_common(header, netlist, cm), "Vck ck 0 0",
             "Vip ip cm dc 0 ac 1", "Vin in cm dc 0",
             f"Xc ip in r4 r4 ck {CODE16} q qb vsup 0 sa_comp",
             "Cq q 0 1.5f", "Cqb qb 0 1.5f",
             ".option gshunt=1e-9", ".control",
             f"ac lin 3 {F_CIN / 2:.6e} {F_CIN * 1.5:.6e}",
             f"wrdata {tag}.dat i(vip)", ".endc", ".end", ""]
    return "\n".join(lines)


def _cross(t, y, level, rising=True):
    s = (y[:-1] < level) & (y[1:] >= level) if rising else (y[:-1] >= level) & (y[1:] < level)
    j = np.where(s)[0]
    return t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j])


def _wrdata(path, ncols):
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: {e}") from None
    if d.shape[1] != 2 * ncols:
        raise BenchError(f"{path}: {d.shape[1]} columns, expected {2 * ncols}")
    return d


def regen_figures(d, vdd):
    """The figures of comp_regen from its wrdata columns (time, v(ckc), then v(on), v(op) of
    each comparator, each column after its own scale)."""
    t, ck, isup = d[:, 0], d[:, 1], d[:, 3]
    up = _cross(t, ck, vdd / 2)
    if len(up) < 1:
        raise BenchError("comp_regen: no rising clock edge")
    te = float(up[0])
    if t[-1] < te + T_CK * (1 - 1e-6):
        raise BenchError(f"comp_regen ends at {t[-1]:.4e} s, before a whole cycle after the "
                         f"clock's edge")
    m = (t >= te) & (t <= te + T_CK)
    energy = -vdd * np.trapezoid(isup[m], t[m]) / len(DV)
    taus, times = {}, {}
    for i, dv in enumerate(DV):
        on, op = d[:, 5 + 4 * i], d[:, 7 + 4 * i]
        m = (t >= te) & (t <= te + T_CK / 2)
        a = np.abs(on[m] - op[m])
        tt = t[m]
        k = np.where(a >= vdd / 2)[0]
        if len(k) == 0 or k[0] == 0:
            raise BenchError(f"comp_regen: the comparator at {dv * 1e3:+g} mV did not decide "
                             f"by {TSTOP * 1e12:.0f} ps")
        j = k[0]
        tx = tt[j - 1] + (vdd / 2 - a[j - 1]) * (tt[j] - tt[j - 1]) / (a[j] - a[j - 1])
        w = (a > GROW[0]) & (a < GROW[1]) & (tt < tx)
        if np.sum(w) < 5:
            raise BenchError(f"comp_regen: {np.sum(w)} points in the growth window at "
                             f"{dv * 1e3:+g} mV")
        slope = np.polyfit(tt[w], np.log(a[w]), 1)[0]
        if slope <= 0:
            raise BenchError(f"comp_regen: |on - op| does not grow at {dv * 1e3:+g} mV")
        taus[dv] = 1.0 / slope
        times[dv] = tx - te
    t1 = 0.5 * (times[DV[0]] + times[DV[1]])
    t2 = 0.5 * (times[DV[2]] + times[DV[3]])
    return {"regen_tau_ps": 1e12 * 0.5 * (taus[DV[0]] + taus[DV[1]]),
            "regen_tau_small_ps": 1e12 * 0.5 * (taus[DV[2]] + taus[DV[3]]),
            "regen_tau_meta_ps": 1e12 * (t2 - t1) / np.log(DV[0] / DV[2]),
            "comp_decide_1mv_ps": 1e12 * t1,
            "comp_energy_fj": 1e15 * energy}


WEIGHT_CLASSES = ((36, (3, 5)), (72, (2, 6)), (108, (1, 7)))


def reference_weights(live):
    """[(name, value, from)]: the reference weight of each pair of comparators (WEIGHT_CLASSES)
    from the fit's fit_live data (bench/fit_decks.py live_thresholds)."""
    thr = np.asarray(live["thr"], float).reshape(2, 7)
    lad = np.asarray(live["thr_ladder"], float).reshape(2, 7)
    out = []
    for mv, ks in WEIGHT_CLASSES:
        w = np.array([thr[b, k - 1] / lad[b, k - 1] for b in (0, 1) for k in ks])
        out.append((f"ref_weight_{mv}", float(np.mean(w)),
                    f"the fit's fit_live (bench/fit_decks.py live_thresholds, seed-1 mismatch, "
                    f"inputs at {float(live['cm']):.4f} V): (sp_live - sp_cal(16)) / (r_k - "
                    f"r_(8-k)) of comparators {ks[0]} and {ks[1]} (ladder thresholds "
                    f"{1e3 * lad[0, ks[0] - 1]:.1f} and {1e3 * lad[0, ks[1] - 1]:+.1f} mV), "
                    f"banks a, b: " + " ".join(f"{v:.3f}" for v in w)
                    + f"; {np.min(w):.3f} to {np.max(w):.3f}"))
    return out


def measure(workdir, header, netlist, cm, live=None):
    """Figures and provenance of the comparator margins at the corner of header, at the held
    common mode cm (V); with live (the fit's fit_live data) also the reference weights."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    vdd = None
    with open(header) as f:
        for line in f:
            p = line.split()
            if len(p) == 2 and p[0] == ".param" and p[1].startswith("vdd="):
                vdd = float(p[1].split("=", 1)[1])
    if vdd is None:
        raise BenchError(f"header {header} has no .param vdd")
    deck, saves = regen_deck(header, netlist, cm)
    _log, cpu_r = ngrun.run_ngspice(deck, workdir, "comp_regen")
    figs = regen_figures(_wrdata(os.path.join(workdir, "comp_regen.dat"), len(saves)), vdd)
    _log, cpu_c = ngrun.run_ngspice(cin_deck(header, netlist, cm), workdir, "comp_cin")
    try:
        d = np.loadtxt(os.path.join(workdir, "comp_cin.dat"), ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"comp_cin.dat: {e}") from None
    if d.shape[1] != 3:
        raise BenchError(f"comp_cin.dat: {d.shape[1]} columns, expected 3 (f, re, im)")
    f = d[:, 0]
    i_in = d[:, 1] + 1j * d[:, 2]              # current out of Vip's + node into the circuit
    j = int(np.argmin(np.abs(f - F_CIN)))
    if len(f) != 3 or abs(f[j] - F_CIN) > 1.0:
        raise BenchError(f"comp_cin: frequencies {f}, expected three about {F_CIN:g} Hz")
    figs["comp_cin_ff"] = 1e15 * abs(i_in[j].imag) / (2 * np.pi * F_CIN)
    figs["comp_margin_cpu_s"] = float(cpu_r + cpu_c)
    prov = [
        f"regen_tau_ps, regen_tau_small_ps, regen_tau_meta_ps, comp_decide_1mv_ps: "
        f"bench/comp_margin.py comp_regen.sp (four sa_comp at code 16, no mismatch, references "
        f"on a ladder in calibration, clock chain 2 6 2 24 from an ideal 6 GHz phase, 1.5 fF on "
        f"q/qb, inputs +-1 and +-0.25 mV about {cm:.4f} V ({cm / vdd:.3f} vdd, the held common "
        f"mode), {STEP} steps): 1 / slope of "
        f"ln|v(on) - v(op)| from {GROW[0] * 1e3:g} to {GROW[1] * 1e3:g} mV at +-1 mV "
        f"(_small_: at +-0.25 mV); _meta_: the decision times' (|on - op| = vdd/2 after the "
        f"clock's 50 %) change from 1 to 0.25 mV over ln 4; comp_decide_1mv_ps: that time at "
        f"1 mV; comp_energy_fj: the supply's energy over the cycle from that clock edge (an "
        f"evaluation and a reset) over the four comparators, the clock chain's share in it",
        f"comp_cin_ff: comp_cin.sp, AC at {F_CIN / 1e9:g} GHz into one input of an sa_comp in "
        f"reset (clock low, inputs at {cm:.4f} V), |Im(i)| / (2 pi f v); "
        f"comp_margin_cpu_s: both decks' ngspice CPU"]
    figs["comp_cm_v"] = float(cm)
    prov.append("comp_cm_v: the input common mode of both decks (the held common mode given)")
    if live is not None:
        for name, value, src in reference_weights(live):
            figs[name] = value
            prov.append(f"{name}: {src}")
    return figs, prov
