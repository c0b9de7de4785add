"""rx_buf's margins on transistors: its current, gain, bandwidth and linear range in its lane
load (bench code, not product IP).

    figures, provenance = measure(workdir, header, netlist)

header is the sign-off's header (models, .temp, the corner's .params), netlist every leaf
.subckt of the project (spice/*.sp concatenated); spice/flash_bank.sp is included beside it.
One small ngspice deck (op, AC, DC sweep; a few CPU seconds a corner) in workdir:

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
    rxbuf_cm_v         the output common mode (the track-and-holds' input level).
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


class BufMarginError(ngrun.BenchError):
    pass


def _bank(name, inp, inn, ck):
    trims = " ".join(["lo", "lo", "lo", "lo", "hi"] * 7)     # code 16 (t4 the MSB)
    return (f"X{name} {inp} {inn} {ck} calo vbn {trims} {name}_b0 {name}_b1 {name}_b2 vsup 0 "
            "flash_bank wscale={wire_th}")


def deck(header, netlist, kind):
    """kind "ac": op and AC with the whole load; "dc": the DC sweep, the flash banks left out
    (at DC they draw gate leakage only, and their latches make each sweep point slow)."""
    ln = [
        "* RAFTER rx_buf margins: current, gain, bandwidth, 1 dB compression in the lane's load "
        "(bench/buf_margin.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {BANK}",
        "Vsup vsup 0 {vdd}",
        "* rx_buf's own supply, to read its current",
        "Vbuf vdd_buf 0 {vdd}",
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
               "wrdata buf_margin_ac.txt vo vh"]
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
    for name in ("buf_margin_ac.txt", "buf_margin_dc.txt"):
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
    figures = {
        "rxbuf_current_ua": i_buf * 1e6,
        "rxbuf_energy_pj_bit": i_buf * vdd / BIT_RATE * 1e12,
        "rxbuf_gain_db": 20 * math.log10(g0),
        "rxbuf_bw_ghz": bw / 1e9,
        "rxbuf_p1db_mv": p1 * 1e3,
        "rxbuf_cm_v": cm_out,
    }
    load = ("cw on bufp/bufn; bank a's th in track and bank b's in hold (wscale = wire_th), "
            "each with its flash bank (comparators in reset, trims at code 16)")
    prov = [
        f"rxbuf_*: deck {os.path.join(workdir, 'buf_margin.sp')} (log {log}; {cpu:.1f} CPU s with the DC deck): "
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
        f"rxbuf_cm_v: (v(bufp)+v(bufn))/2 at the same point",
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
