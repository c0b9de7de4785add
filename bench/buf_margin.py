"""rx_buf's margins on transistors: its current, gain, bandwidth and linear range in its lane
load (bench code, not product IP).

    figures, provenance = measure(workdir, header, netlist)

header is the sign-off's header (models, .temp, the corner's .params), netlist every leaf
.subckt of the project (spice/*.sp concatenated); spice/flash_bank.sp is included beside it.
Four small ngspice decks (op and AC, DC sweep, the common-mode loop's AC, a common-mode step;
a few CPU seconds each a corner) in workdir:

  - rx_bias with the bench's 20 uA gives vbn; rx_buf's own supply source reads its current;
  - its inputs sit at the ctle's output common mode, taken from an undriven rx_term + ctle in
    the same deck, with a differential source d between them (AC 1, and the DC sweep);
  - its load is the lane's (spice/rafter_lane.sp): cw on bufp/bufn and the two track-and-holds
    (wscale = wire_th), bank a's in track (ck at vdd) and bank b's in hold (ck at 0), as the
    lane's half-rate clocks have them, each with its flash bank behind it (comparators in
    reset, calibration off, trims at code 16) and the wire on the th outputs.

Figures:
    rxbuf_current_ua   rx_buf's supply current at the operating point (both sides);
    rxbuf_energy_pj_bit  that current times vdd over 12 Gb/s (its part of the lane's energy);
    rxbuf_gain_db      differential gain v(bufp, bufn) / v(ctp, ctn) at 10 MHz (AC);
    rxbuf_bw_ghz       its -3 dB frequency (AC, 40 points a decade, log-interpolated);
    rxbuf_p1db_mv      the differential input (peak, the smaller of the two signs) at which the
                       DC transfer falls 1 dB below the small-signal gain line through 0
                       (slope of the sweep at 0): the static 1 dB compression point;
    rxbuf_cm_v         the output common mode (the track-and-holds' input level), at the DC
                       sweep's point 0;
    rxbuf_cm_vdd2_mv   rxbuf_cm_v - vdd/2 (the reference ladder's anchor, ref_ladder.sp Ra/Rb),
                       mV;
    rxbuf_cm_350_mv    rxbuf_cm_v - 0.35 V (vdd/2 at tt: the spread over the corners), mV;
    rxbuf_cm_p1db_mv   the output common mode at the 1 dB compression input (the DC sweep at
                       +rxbuf_p1db_mv and at -rxbuf_p1db_mv, interpolated) less rxbuf_cm_v, the
                       larger in size of the two signs, mV: the common mode over a large swing;
    rxbuf_cm_loop_db, rxbuf_cm_ugf_mhz, rxbuf_cm_pm_deg
                       the common-mode loop's gain: a third deck, the DC deck's circuit with
                       rx_buf's loop broken at the gate of its common-mode device (the device
                       CM_DEVICE of .subckt rx_buf, whose gate net is the error amplifier's
                       output; a voltage source in series with that gate, AC 1, DC 0, so the
                       operating point is the closed loop's): T = -v(amplifier output) /
                       v(device gate). Its size at F_LOOP_LO (dB), the frequency at which |T|
                       falls through 1 (MHz, log-interpolated) and the phase margin there
                       (180 + the phase of T, degrees; T's phase is 0 at DC in a negative
                       loop). The break is valid where the amplifier's output impedance is far
                       below the gate's (its compensation capacitor is on that net);
    rxbuf_cm_settle_ns, rxbuf_cm_ring
                       a fourth deck, the DC deck's circuit in transient: a current step of
                       CM_STEP_A into each output at CM_STEP_T (a common-mode disturbance the loop
                       must take out); the time from the step until the output common mode stays
                       within CM_SETTLE_FRAC of the step's peak deviation from its final value
                       (ns), and the largest excursion past the final value on the far side from
                       the peak, as a fraction of the peak (0: no ringing);
    rxbuf_vdd_cm_10mhz, rxbuf_vdd_cm_err_10mhz, rxbuf_vdd_cm_err_1ghz, rxbuf_vdd_cm_err_max
                       supply ripple: in the AC deck again with AC 1 on rx_buf's own supply
                       (Vbuf) alone (the input's AC off; the rest of the deck on the ideal
                       vsup): |v(cm)| / |v(vdd_buf)| at 10 MHz, and |v(cm) - v(vdd_buf)/2| /
                       |v(vdd_buf)| at 10 MHz and 1 GHz, and the largest of the latter over
                       1 MHz to 20 GHz (10 points a decade): the ripple on the distance from
                       vdd/2, which is what the comparators see against a ladder anchored at
                       vdd/2.
The provenance lines say what each was computed from.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import ngrun  # noqa: E402

BANK = os.path.join(ROOT, "spice", "flash_bank.sp")
BIT_RATE = 12e9
F_LO, F_HI, PTS_DEC = 1e7, 200e9, 40
DC_MAX, DC_STEP = 0.6, 0.005
GSHUNT = ".option gshunt=1e-9"
# the flash banks' latches reach the operating point by source stepping: go to it at once (as
# bench/fit_decks.py does); if that fails, the deck runs again with ngspice's defaults
OP_FAST = ".option gminsteps=0"
# the common-mode loop
CM_DEVICE = "Ncm"               # rx_buf's common-mode current device (its gate is broken)
F_LOOP_LO, F_LOOP_HI, LOOP_PTS_DEC = 1e5, 1e11, 40
CM_STEP_A = 10e-6               # into each output: 20 uA of common-mode current in all
CM_STEP_T, CM_STEP_RISE, CM_TSTOP, CM_TSTEP = 2e-9, 10e-12, 40e-9, 5e-12
CM_SETTLE_FRAC = 0.05
F_RIPPLE_LO, F_RIPPLE_HI, RIPPLE_PTS_DEC = 1e6, 2e10, 10
F_RIPPLE = (1e7, 1e9)           # the two printed points (log-interpolated on the sweep)


class BufMarginError(ngrun.BenchError):
    pass


def _bank(name, inp, inn, ck):
    trims = " ".join(["lo", "lo", "lo", "lo", "hi"] * 7)     # code 16 (t4 the MSB)
    return (f"X{name} {inp} {inn} {ck} calo vbn {trims} {name}_b0 {name}_b1 {name}_b2 vsup 0 "
            "flash_bank wscale={wire_th}")


def deck(header, netlist, kind):
    """kind "ac": op and AC with the whole load, then the supply's AC; "dc": the DC sweep, the
    flash banks left out (at DC they draw gate leakage only, and their latches make each sweep
    point slow); "loop": the DC deck's circuit, the common-mode loop's AC (netlist: the copy
    with the loop broken, loop_netlist()); "step": the DC deck's circuit, the common-mode
    current step in transient."""
    ln = [
        "* RAFTER rx_buf margins: current, gain, bandwidth, 1 dB compression in the lane's load "
        "(bench/buf_margin.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {BANK}",
        "Vsup vsup 0 {vdd}",
        "* rx_buf's own supply, to read its current",
        "Vbuf vdd_buf 0 dc {vdd} ac 0",
        "Iref 0 iref dc 20u",
        "Xbias iref vbn vsup 0 rx_bias",
        "Cw_vbn vbn 0 {cw}",
        "* the ctle's output common mode: an undriven rx_term and ctle",
        "Xterm padp padn 0 rx_term",
        "Xctle padp padn ctp0 ctn0 vsup 0 ctle",
        "Bcm cm 0 V=0.5*(v(ctp0)+v(ctn0))",
        "* the differential input around it",
        "Vd d 0 dc 0 ac 1",
        "Eip ctp cm d 0 0.5",
        "Ein ctn cm d 0 -0.5",
        "Xbuf ctp ctn bufp bufn vbn vdd_buf 0 rx_buf",
        "Cw_bufp bufp 0 {cw}", "Cw_bufn bufn 0 {cw}",
        "* the lane's load: bank a's th in track, bank b's in hold, each with its flash bank",
        "Vcka cka 0 {vdd}", "Vckb ckb 0 0", "Vckc ckc 0 0", "Vcal calo 0 0",
        "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        "Xtha bufp bufn cka thap than vsup 0 th wscale={wire_th}",
        "Xthb bufp bufn ckb thbp thbn vsup 0 th wscale={wire_th}",
        "Cw_thap thap 0 {cw*wire_th}", "Cw_than than 0 {cw*wire_th}",
        "Cw_thbp thbp 0 {cw*wire_th}", "Cw_thbn thbn 0 {cw*wire_th}"]
    if kind in ("ac", "ac_default"):
        ln += [_bank("fa", "thap", "than", "ckc"),
               _bank("fb", "thbp", "thbn", "ckc"),
               GSHUNT]
        if kind == "ac":
            ln.append(OP_FAST)
        ln += [
               ".control",
               f"ac dec {PTS_DEC} {F_LO:g} {F_HI:g}",
               "let vo = v(bufp) - v(bufn)",
               "let vh = v(thap) - v(than)",
               "wrdata buf_margin_ac.txt vo vh",
               "* supply ripple: AC on rx_buf's own supply alone",
               "alter @vd[acmag] = 0",
               "alter @vbuf[acmag] = 1",
               f"ac dec {RIPPLE_PTS_DEC} {F_RIPPLE_LO:g} {F_RIPPLE_HI:g}",
               "let cmr = 0.5 * (v(bufp) + v(bufn)) / v(vdd_buf)",
               "let cme = (0.5 * (v(bufp) + v(bufn)) - 0.5 * v(vdd_buf)) / v(vdd_buf)",
               "wrdata buf_margin_psr.txt cmr cme"]
    elif kind == "loop":
        ln += ["* the flash banks are left out (the loop's poles lie below a few GHz)",
               GSHUNT,
               ".control",
               "alter @vd[acmag] = 0",
               f"ac dec {LOOP_PTS_DEC} {F_LOOP_LO:g} {F_LOOP_HI:g}",
               "let t = -v(xbuf.cm_amp) / v(xbuf.cm_gate)",
               "wrdata buf_margin_loop.txt t"]
    elif kind == "step":
        t1 = CM_STEP_T + CM_STEP_RISE
        ln += ["* the flash banks are left out (the loop's poles lie below a few GHz)",
               "* a common-mode current step into both outputs",
               f"Istp 0 bufp pwl(0 0 {CM_STEP_T:g} 0 {t1:g} {CM_STEP_A:g})",
               f"Istn 0 bufn pwl(0 0 {CM_STEP_T:g} 0 {t1:g} {CM_STEP_A:g})",
               GSHUNT,
               ".control",
               f"tran {CM_TSTEP:g} {CM_TSTOP:g} 0 {CM_TSTEP:g}",
               "let cmo = 0.5 * (v(bufp) + v(bufn))",
               "wrdata buf_margin_step.txt cmo"]
    else:
        ln += ["* the flash banks are left out of the DC sweep (gate leakage only at DC)",
               GSHUNT,
               ".control",
               f"dc Vd {-DC_MAX:g} {DC_MAX:g} {DC_STEP:g}",
               "let vo = v(bufp) - v(bufn)",
               "let ib = -i(vbuf)",
               "let cmo = 0.5 * (v(bufp) + v(bufn))",
               "let cmi = 0.5 * (v(ctp) + v(ctn))",
               "let vb = v(vbn)",
               "wrdata buf_margin_dc.txt vo ib cmo cmi vb"]
    ln += [".endc", ".end", ""]
    return "\n".join(ln)



def loop_netlist(netlist, path):
    """A copy of netlist whose .subckt rx_buf has its common-mode loop broken: the gate of
    CM_DEVICE moves to a new net cm_gate, and a source Vcm_brk (DC 0, AC 1) from cm_gate to
    cm_amp, the net that drove it, renamed so that the deck can name both. Fails unless rx_buf
    has exactly one CM_DEVICE line."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"(?ims)^\.subckt\s+rx_buf\b.*?^\.ends\b[^\n]*$", text)
    if not m:
        raise BufMarginError(f"buf_margin: no .subckt rx_buf in {netlist}")
    sub = m.group(0)
    dev = re.findall(rf"(?im)^{CM_DEVICE}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", sub)
    if len(dev) != 1:
        raise BufMarginError(f"buf_margin: rx_buf has {len(dev)} devices {CM_DEVICE}, not one "
                             "(the common-mode loop can't be broken)")
    gate = dev[0][1]
    if gate.lower() in ("cm_amp", "cm_gate"):
        raise BufMarginError(f"buf_margin: rx_buf's {CM_DEVICE} gate is named {gate}")
    # rename the amplifier's output net everywhere in the subckt, then give the device's gate
    # the new net
    body = re.sub(rf"(?i)(?<=\s){re.escape(gate)}(?=\s|$)", "cm_amp", sub)
    body = re.sub(rf"(?im)^({CM_DEVICE}\s+\S+\s+)cm_amp(?=\s)", r"\1cm_gate", body)
    body = re.sub(r"(?im)^(\.ends\b)", "Vcm_brk cm_gate cm_amp dc 0 ac 1\n\\1", body)
    with open(path, "w") as f:
        f.write(text[:m.start()] + body + text[m.end():])
    return path


def loop_figures(f, t):
    """The loop gain T(f) (complex) of a negative loop: |T| at f[0] (dB), the frequency where
    |T| falls through 1 (log-interpolated) and the phase margin there (180 + phase, degrees,
    the phase unwrapped from f[0], where it must be within 45 degrees of 0)."""
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 45:
        raise BufMarginError(f"buf_margin: the loop's phase at {f[0]:g} Hz is {ph[0]:.1f} "
                             "degrees: not a negative loop")
    if mag[0] <= 1:
        raise BufMarginError(f"buf_margin: the loop's gain at {f[0]:g} Hz is {mag[0]:.3g}")
    below = np.nonzero(mag < 1)[0]
    if not len(below):
        raise BufMarginError(f"buf_margin: the loop's gain stays above 1 to {f[-1]:g} Hz")
    k = below[0]
    u = math.log(mag[k - 1]) / math.log(mag[k - 1] / mag[k])
    lf = math.log(f[k - 1]) + u * (math.log(f[k]) - math.log(f[k - 1]))
    phu = ph[k - 1] + u * (ph[k] - ph[k - 1])
    return 20 * math.log10(mag[0]), math.exp(lf), 180 + phu


def step_figures(t, y, t0):
    """A step response y(t) from t0: settling (the time after t0 from which |y - final| stays
    within CM_SETTLE_FRAC of the peak deviation |y - final|) and ringing (the largest
    excursion past final on the far side of the peak, as a fraction of the peak). final is
    the mean over the last 10 % of the run; y0 the value just before t0."""
    after = t >= t0
    ta, ya = t[after], y[after]
    n_end = max(3, len(ta) // 10)
    final = float(np.mean(ya[-n_end:]))
    dev = ya - final
    ipk = int(np.argmax(np.abs(dev)))
    peak = float(dev[ipk])
    if abs(peak) < 1e-6:
        raise BufMarginError("buf_margin: the common-mode step moved the output by under 1 uV")
    out = np.nonzero(np.abs(dev) > CM_SETTLE_FRAC * abs(peak))[0]
    last = out[-1]
    if last >= len(ta) - n_end:
        raise BufMarginError("buf_margin: the common mode had not settled at the run's end")
    settle = ta[last + 1] - t0
    far = -np.sign(peak) * dev[ipk:]
    ring = max(0.0, float(np.max(far)) / abs(peak))
    return settle, ring, peak, final - float(y[np.nonzero(~after)[0][-1]])


def _vdd(header):
    with open(header) as f:
        m = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", f.read())
    if len(m) != 1:
        raise BufMarginError(f"buf_margin: header {header} has {len(m)} .param vdd, not one")
    return float(m[0])


def _table(path, ncol):
    if not os.path.exists(path):
        raise BufMarginError(f"buf_margin: {path} was not written")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != ncol or not np.all(np.isfinite(d)):
        raise BufMarginError(f"buf_margin: {path} has {d.shape[1]} columns, expected {ncol}")
    return d


def p1db(x, y):
    """Static 1 dB compression of a DC transfer y(x) (x symmetric about 0): the smallest |x|
    at which |y| falls 10**(-1/20) below |slope(0) x|, over both signs; also that slope."""
    i0 = int(np.argmin(np.abs(x)))
    if abs(x[i0]) > 1e-12 or i0 < 2 or i0 > len(x) - 3:
        raise BufMarginError("buf_margin: the DC sweep has no point at 0 inside it")
    a0 = (y[i0 + 1] - y[i0 - 1]) / (x[i0 + 1] - x[i0 - 1])
    lim = 10 ** (-1 / 20)
    ends = []
    for side in (1, -1):
        idx = np.arange(i0 + side, len(x) if side > 0 else -1, side)
        r = (y[idx] - y[i0]) / (a0 * x[idx])
        below = np.nonzero(r < lim)[0]
        if not len(below):
            raise BufMarginError(f"buf_margin: no 1 dB compression within +-{DC_MAX} V")
        k = below[0]
        if k == 0:
            ends.append(abs(x[idx[0]]))
            continue
        xa, xb, ra, rb = abs(x[idx[k - 1]]), abs(x[idx[k]]), r[k - 1], r[k]
        ends.append(xa + (ra - lim) / (ra - rb) * (xb - xa))
    return min(ends), a0, ends


def f3db(f, g):
    """The -3 dB frequency of |g| against its first point, log-interpolated."""
    below = np.nonzero(g < g[0] / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise BufMarginError(f"buf_margin: no -3 dB point below {F_HI/1e9:g} GHz")
    k = below[0]
    lg = np.log10(g[[k - 1, k]])
    lf = np.log10(f[[k - 1, k]])
    return 10 ** (lf[0] + (math.log10(g[0] / math.sqrt(2)) - lg[0]) / (lg[1] - lg[0])
                  * (lf[1] - lf[0]))


def measure(workdir, header, netlist):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    for name in ("buf_margin_ac.txt", "buf_margin_dc.txt", "buf_margin_psr.txt",
                 "buf_margin_loop.txt", "buf_margin_step.txt"):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    try:
        log, cpu = ngrun.run(deck(header, netlist, "ac"), workdir, "buf_margin", timeout=1800)
    except ngrun.BenchError:
        log, cpu = ngrun.run(deck(header, netlist, "ac_default"), workdir, "buf_margin",
                             timeout=1800)
    log_dc, cpu_dc = ngrun.run(deck(header, netlist, "dc"), workdir, "buf_margin_dc",
                               timeout=1800)
    cpu += cpu_dc
    net_loop = loop_netlist(netlist, os.path.join(workdir, "netlist_cm_loop.sp"))
    log_loop, cpu_loop = ngrun.run(deck(header, net_loop, "loop"), workdir, "buf_margin_loop",
                                   timeout=1800)
    log_step, cpu_step = ngrun.run(deck(header, netlist, "step"), workdir, "buf_margin_step",
                                   timeout=1800)
    cpu += cpu_loop + cpu_step
    vdd = _vdd(header)
    ac = _table(os.path.join(workdir, "buf_margin_ac.txt"), 6)
    f = ac[:, 0]
    if not (np.isclose(f[0], F_LO) and f[-1] > 0.99 * F_HI):
        raise BufMarginError(f"buf_margin: AC from {f[0]:g} to {f[-1]:g} Hz")
    g = np.abs(ac[:, 1] + 1j * ac[:, 2])
    g_th = np.abs(ac[:, 4] + 1j * ac[:, 5])
    g0 = g[0]
    bw = f3db(f, g)
    bw_th = f3db(f, g_th)
    dc = _table(os.path.join(workdir, "buf_margin_dc.txt"), 10)
    n_dc = int(round(2 * DC_MAX / DC_STEP)) + 1
    if len(dc) != n_dc:
        raise BufMarginError(f"buf_margin: DC sweep of {len(dc)} points, expected {n_dc}")
    x, y = dc[:, 0], dc[:, 1]
    p1, a0, ends = p1db(x, y)
    i0 = int(np.argmin(np.abs(x)))      # p1db() has checked that this point is 0
    i_buf, cm_out, cm_in, vbn = (float(dc[i0, c]) for c in (3, 5, 7, 9))
    i_p1 = int(np.argmin(np.abs(np.abs(x) - p1)))
    cm_sweep = dc[:, 5]
    cm_p1 = [float(np.interp(s * p1, x, cm_sweep)) for s in (1, -1)]
    cm_p1_shift = max((c - cm_out for c in cm_p1), key=abs)
    lp = _table(os.path.join(workdir, "buf_margin_loop.txt"), 3)
    if not (np.isclose(lp[0, 0], F_LOOP_LO) and lp[-1, 0] > 0.99 * F_LOOP_HI):
        raise BufMarginError(f"buf_margin: loop AC from {lp[0, 0]:g} to {lp[-1, 0]:g} Hz")
    loop_db, ugf, pm = loop_figures(lp[:, 0], lp[:, 1] + 1j * lp[:, 2])
    st = _table(os.path.join(workdir, "buf_margin_step.txt"), 2)
    if st[-1, 0] < 0.99 * CM_TSTOP:
        raise BufMarginError(f"buf_margin: the step's transient ended at {st[-1, 0]:g} s")
    settle, ring, step_peak, step_final = step_figures(st[:, 0], st[:, 1], CM_STEP_T)
    pt = _table(os.path.join(workdir, "buf_margin_psr.txt"), 6)
    fp = pt[:, 0]
    if not (np.isclose(fp[0], F_RIPPLE_LO) and fp[-1] > 0.99 * F_RIPPLE_HI):
        raise BufMarginError(f"buf_margin: supply AC from {fp[0]:g} to {fp[-1]:g} Hz")
    p_cm = np.abs(pt[:, 1] + 1j * pt[:, 2])
    p_err = np.abs(pt[:, 4] + 1j * pt[:, 5])
    # the printed points, log-log interpolated on the sweep (ngspice's grid misses them by
    # under 0.1 %)
    psr = [tuple(float(10 ** np.interp(math.log10(fr), np.log10(fp), np.log10(v)))
                 for v in (p_cm, p_err)) for fr in F_RIPPLE]
    k_max = int(np.argmax(p_err))
    figures = {
        "rxbuf_current_ua": i_buf * 1e6,
        "rxbuf_energy_pj_bit": i_buf * vdd / BIT_RATE * 1e12,
        "rxbuf_gain_db": 20 * math.log10(g0),
        "rxbuf_bw_ghz": bw / 1e9,
        "rxbuf_p1db_mv": p1 * 1e3,
        "rxbuf_cm_v": cm_out,
        "rxbuf_cm_vdd2_mv": (cm_out - vdd / 2) * 1e3,
        "rxbuf_cm_350_mv": (cm_out - 0.35) * 1e3,
        "rxbuf_cm_p1db_mv": cm_p1_shift * 1e3,
        "rxbuf_cm_loop_db": loop_db,
        "rxbuf_cm_ugf_mhz": ugf / 1e6,
        "rxbuf_cm_pm_deg": pm,
        "rxbuf_cm_settle_ns": settle * 1e9,
        "rxbuf_cm_ring": ring,
        "rxbuf_vdd_cm_10mhz": psr[0][0],
        "rxbuf_vdd_cm_err_10mhz": psr[0][1],
        "rxbuf_vdd_cm_err_1ghz": psr[1][1],
        "rxbuf_vdd_cm_err_max": float(p_err[k_max]),
    }
    load = ("cw on bufp/bufn; bank a's th in track and bank b's in hold (wscale = wire_th), "
            "each with its flash bank (comparators in reset, trims at code 16)")
    prov = [
        f"rxbuf_*: deck {os.path.join(workdir, 'buf_margin.sp')} (log {log}; {cpu:.1f} CPU s with the DC, loop and step decks): "
        f"rx_bias (20 uA) and rx_buf, inputs at the undriven ctle's output common mode "
        f"{cm_in:.4f} V, loaded as in the lane: {load}",
        f"rxbuf_current_ua: -i(Vbuf) of rx_buf's own supply at the DC sweep's point 0 (its op), "
        f"vdd {vdd:g} V, vbn {vbn:.4f} V; rxbuf_energy_pj_bit: it times vdd over {BIT_RATE/1e9:g} Gb/s",
        f"rxbuf_gain_db: |v(bufp)-v(bufn)| / |v(ctp)-v(ctn)| at {F_LO/1e6:g} MHz, ngspice AC "
        f"({g0:.4f} V/V); rxbuf_bw_ghz: its -3 dB point, AC {PTS_DEC}/decade to "
        f"{F_HI/1e9:g} GHz, log-interpolated; at bank a's held nodes (through its tracking th) "
        f"the -3 dB point is {bw_th/1e9:.3g} GHz",
        f"rxbuf_p1db_mv: deck {os.path.join(workdir, 'buf_margin_dc.sp')} (log {log_dc}), the "
        f"same without the flash banks: DC sweep of the differential input +-{DC_MAX*1e3:.0f} mV in "
        f"{DC_STEP*1e3:g} mV steps; slope at 0 {a0:.4f} V/V; the output falls 1 dB below that "
        f"line at +{ends[0]*1e3:.1f} / -{ends[1]*1e3:.1f} mV (output there "
        f"{y[i_p1]*1e3:+.1f} mV), the smaller printed",
        f"rxbuf_cm_v: (v(bufp)+v(bufn))/2 at the same point; rxbuf_cm_vdd2_mv, "
        f"rxbuf_cm_350_mv: it less vdd/2 = {vdd/2:.4f} V and less 0.35 V",
        f"rxbuf_cm_p1db_mv: the DC sweep's (v(bufp)+v(bufn))/2 at +-{p1*1e3:.1f} mV in: "
        f"{cm_p1[0]:.4f} / {cm_p1[1]:.4f} V against {cm_out:.4f} V at 0",
        f"rxbuf_cm_loop_db, _ugf_mhz, _pm_deg: deck "
        f"{os.path.join(workdir, 'buf_margin_loop.sp')} (log {log_loop}), the DC deck's circuit "
        f"on {net_loop}: rx_buf's {CM_DEVICE} gate broken by Vcm_brk (DC 0, AC 1), "
        f"T = -v(cm_amp)/v(cm_gate), AC {LOOP_PTS_DEC}/decade {F_LOOP_LO:g} to "
        f"{F_LOOP_HI:g} Hz; |T| at {F_LOOP_LO:g} Hz, its unity crossing (log-interpolated) and "
        f"180 + its phase there",
        f"rxbuf_cm_settle_ns, rxbuf_cm_ring: deck {os.path.join(workdir, 'buf_margin_step.sp')} "
        f"(log {log_step}), the DC deck's circuit with {CM_STEP_A*1e6:g} uA into each output "
        f"from {CM_STEP_T*1e9:g} ns ({CM_STEP_RISE*1e12:g} ps rise), transient to "
        f"{CM_TSTOP*1e9:g} ns in {CM_TSTEP*1e12:g} ps steps: the common mode's peak deviation "
        f"{step_peak*1e3:+.2f} mV from its final value, which is {step_final*1e3:+.2f} mV from "
        f"before the step; within {CM_SETTLE_FRAC*100:g} % of the peak after the settling time",
        f"rxbuf_vdd_cm_*: the AC deck again with AC 1 on Vbuf (rx_buf's supply) alone, "
        f"{RIPPLE_PTS_DEC}/decade {F_RIPPLE_LO:g} to {F_RIPPLE_HI:g} Hz, log-interpolated: "
        f"|cm|/|vdd_buf| at "
        f"{F_RIPPLE[0]/1e6:g} MHz; |cm - vdd_buf/2|/|vdd_buf| at {F_RIPPLE[0]/1e6:g} MHz and "
        f"{F_RIPPLE[1]/1e9:g} GHz (|cm|/|vdd_buf| {psr[1][0]:.3f} there), and its largest over "
        f"the sweep (_err_max), at {fp[k_max]/1e6:.4g} MHz",
    ]
    return figures, prov


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="rx_buf's margins at one corner")
    ap.add_argument("workdir")
    ap.add_argument("header")
    ap.add_argument("netlist")
    a = ap.parse_args()
    fig, prov = measure(a.workdir, a.header, a.netlist)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")
    for line in prov:
        print("from: " + line)
