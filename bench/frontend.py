"""RAFTER front-end figures: return loss, equaliser boost, the budget against ngspice AC, and
the stability bounds, on transistors (bench code, not product IP).

    figures, provenance = measure(workdir, header, netlist)

header is the sign-off's header (models, .temp, the corner's .params), netlist every leaf
.subckt of the project (spice/*.sp concatenated). measure() writes one small ngspice deck in
workdir (with its own .spiceinit), runs it, checks its log (any error, a failed operating
point or a missing vector raises FrontendError) and returns

    rl_db            worst differential return loss, 10 MHz to 6 GHz, referred to 100 ohm, of
                     rx_term + ctle + rx_buf (loaded as in the lane: both track-and-holds in
                     track, or 2 x 15 fF per side if the netlist has no th) seen from padp/padn;
    boost_db         ctle gain from its input pins to its output pins, 6 GHz over 10 MHz;
    budget_error_db  worst |budget - ngspice AC| of that gain (dB of magnitude), 100 MHz to
                     6 GHz, the budget being model/budget.py's (7) with the netlist's values
                     at this corner and the transistor's op;
    rf_over_min, m_max_over_m   the bounds (26) and (27) at this corner's op;

and provenance: lines saying what each figure was computed from.

frontend_lines() is the front end's instance fragment, as the lane connects it, for reuse.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, HERE)

import budget  # noqa: E402
import ngrun  # noqa: E402

F_LO, F_HI, F_BUDGET_LO = 1e7, 6e9, 1e8
PTS_DEC = 40
C_TH = 15e-15          # input capacitance of one track-and-hold per side, if no th is given
OP_VALUES = ["gm", "gds", "cgs", "cgd", "cdd", "ids", "vth"]


class FrontendError(RuntimeError):
    pass


def frontend_lines(pads=("padp", "padn"), ctle_out=("ctp", "ctn"), buf_out=("bufp", "bufn"),
                   vbn="vbn", iref="iref", vdd="vdd", vss="0", wire=True):
    """The front end as the lane connects it: rx_term, ctle, rx_bias, rx_buf, and the lane's
    wire load on its nets (cw per local net, as spice/rafter_lane.sp puts it)."""
    p, n = pads
    cp, cn = ctle_out
    bp, bn = buf_out
    lines = [f"Xterm {p} {n} {vss} rx_term",
             f"Xctle {p} {n} {cp} {cn} {vdd} {vss} ctle",
             f"Xbias {iref} {vbn} {vdd} {vss} rx_bias",
             f"Xbuf {cp} {cn} {bp} {bn} {vbn} {vdd} {vss} rx_buf"]
    if wire:
        lines += [f"Cw_{x} {x} {vss} {{cw}}" for x in (cp, cn, vbn, bp, bn)]
    return lines


def _deck(header, netlist, has_th):
    """One deck: op (values of the CTLE's transistor, supply currents), then AC on a log grid
    from 10 MHz to 40 GHz and a linear sweep of 3 points whose ends are exactly 10 MHz and
    6 GHz."""
    load = (["Xtha bufp bufn vdd_th tha_p tha_n vdd_th 0 th wscale={wire_th}",
             "Xthb bufp bufn vdd_th thb_p thb_n vdd_th 0 th wscale={wire_th}",
             "Vth vdd_th 0 {vdd}"] if has_th else
            [f"Cthp bufp 0 {2 * C_TH:.6g}", f"Cthn bufn 0 {2 * C_TH:.6g}"])
    dev = "@n.xctle.n1p"
    ops = " ".join(f"{dev}[{k}]" for k in OP_VALUES)
    return "\n".join([
        "* RAFTER front end in circuit: op, SDD11 at padp/padn, ctle gain, rx_buf load",
        f".include {header}",
        f".include {netlist}",
        "* supplies per block (the same vdd), to read each block's current",
        "Vdd_ctle vdd_ctle 0 {vdd}",
        "Vdd_buf vdd_buf 0 {vdd}",
        "Vdd_bias vdd_bias 0 {vdd}",
        "Iref 0 iref dc 20u",
        "* 1 A differential AC current into padp, out of padn: Zdd = v(padp) - v(padn)",
        "Iin padn padp dc 0 ac 1",
        "Xterm padp padn 0 rx_term",
        "Xctle padp padn ctlp ctln vdd_ctle 0 ctle",
        "* 0 V senses: the current from the ctle's outputs into rx_buf and the lane's wire",
        "Vsp ctlp ctp 0",
        "Vsn ctln ctn 0",
        "Xbias iref vbn vdd_bias 0 rx_bias",
        "Xbuf ctp ctn bufp bufn vbn vdd_buf 0 rx_buf",
        "* the lane's wire load on its front-end nets (spice/rafter_lane.sp)",
        "Cw_ctp ctp 0 {cw}", "Cw_ctn ctn 0 {cw}", "Cw_vbn vbn 0 {cw}",
        "Cw_bufp bufp 0 {cw}", "Cw_bufn bufn 0 {cw}",
        "* the two track-and-holds of the lane (tracking: ck at vdd)",
        *load,
        ".control",
        "op",
        f"print {ops}",
        "print v(padp) v(padn) v(ctp) v(ctn) v(bufp) v(bufn) v(vbn) v(iref)",
        "print i(vdd_ctle) i(vdd_buf) i(vdd_bias)",
        f"ac dec {PTS_DEC} {F_LO:g} 40e9",
        "let zdd = v(padp) - v(padn)",
        "let vin = v(padp) - v(padn)",
        "let vout = v(ctp) - v(ctn)",
        "let yload = i(vsp) / v(ctp)",
        "let vbuf = v(bufp) - v(bufn)",
        "wrdata frontend_ac.txt zdd vin vout yload vbuf",
        f"ac lin 3 {F_LO:g} {F_HI:g}",
        "let zdd2 = v(padp) - v(padn)",
        "let vin2 = v(padp) - v(padn)",
        "let vout2 = v(ctp) - v(ctn)",
        "wrdata frontend_ac2.txt zdd2 vin2 vout2",
        ".endc",
        ".end", ""])


def _run(workdir, deck, tag):
    """Run one deck in workdir (its .spiceinit and the log rule are bench/ngrun.py's)."""
    for name in ("frontend_ac.txt", "frontend_ac2.txt"):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    try:
        log, _ = ngrun.run(deck, workdir, tag, timeout=1800)
    except ngrun.BenchError as e:
        raise FrontendError(str(e)) from None
    with open(log, errors="replace") as f:
        text = f.read()
    return log, text


def _printed(text, name):
    m = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(m) != 1:
        raise FrontendError(f"value {name} not found once in the ngspice log ({len(m)} found)")
    return float(m[0])


def _wrdata(path, nvec):
    if not os.path.exists(path):
        raise FrontendError(f"{path} was not written")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 3 * nvec:
        raise FrontendError(f"{path}: {d.shape[1]} columns, expected {3 * nvec}")
    f = d[:, 0]
    vecs = [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(nvec)]
    for k in range(1, nvec):
        if not np.allclose(d[:, 3 * k], f):
            raise FrontendError(f"{path}: frequency columns differ")
    return f, vecs


def measure(workdir, header, netlist):
    """Figures and provenance of the front end at the corner of header (module docstring)."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    with open(netlist) as f:
        net_text = f.read()
    hdr = budget.read_header(header)
    for k in ("rscale", "cscale", "lscale", "cw", "vdd"):
        if k not in hdr:
            raise FrontendError(f"header {header} has no .param {k}")
    has_th = re.search(r"(?im)^\s*\.subckt\s+th\s", net_text) is not None
    log, text = _run(workdir, _deck(header, netlist, has_th), "frontend")

    # --- op -------------------------------------------------------------------------------
    op = {k: _printed(text, f"@n.xctle.n1p[{k}]") for k in OP_VALUES}
    volt = {k: _printed(text, f"v({k})") for k in
            ("padp", "padn", "ctp", "ctn", "bufp", "bufn", "vbn", "iref")}
    cur = {k: -_printed(text, f"i(vdd_{k})") for k in ("ctle", "buf", "bias")}
    vdd = hdr["vdd"]

    # --- AC -------------------------------------------------------------------------------
    f, (zdd, vin, vout, yload, vbuf) = _wrdata(os.path.join(workdir, "frontend_ac.txt"), 5)
    f2, (zdd2, vin2, vout2) = _wrdata(os.path.join(workdir, "frontend_ac2.txt"), 3)
    if len(f2) != 3 or not (np.isclose(f2[0], F_LO) and np.isclose(f2[-1], F_HI)):
        raise FrontendError(f"the three-point AC does not end at {F_LO:g} and {F_HI:g} Hz: {f2}")
    f2, zdd2, vin2, vout2 = (x[[0, -1]] for x in (f2, zdd2, vin2, vout2))
    band = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    s11 = np.concatenate([(zdd[band] - 100) / (zdd[band] + 100), (zdd2 - 100) / (zdd2 + 100)])
    i_worst = int(np.argmax(np.abs(s11)))
    f_rl = np.concatenate([f[band], f2])[i_worst]
    rl_db = -20 * math.log10(float(np.abs(s11).max()))
    h_ac = vout / vin
    h2 = vout2 / vin2
    boost_db = 20 * math.log10(abs(h2[1]) / abs(h2[0]))

    # --- the budget with this corner's values ---------------------------------------------
    vals = budget.ctle_values(net_text, hdr)
    i1g = int(np.argmin(np.abs(f - 1e9)))
    c_load = float(yload[i1g].imag / (2 * math.pi * f[i1g]))
    if not (0 < c_load < 1e-12):
        raise FrontendError(f"rx_buf load capacitance {c_load:.3g} F not plausible")
    sym = budget.paper_symbols(vals, op, c_load)
    fb = (f >= F_BUDGET_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    f_cmp = np.concatenate([f[fb], [F_HI]])
    h_cmp = np.concatenate([h_ac[fb], [h2[1]]])
    h_b = budget.budget_gain(f_cmp, sym, vals)
    err = np.abs(20 * np.log10(np.abs(h_b) / np.abs(h_cmp)))
    budget_error_db = float(err.max())
    f_err = f_cmp[int(np.argmax(err))]
    h_lossless = budget.transfer(f_cmp, *(sym[k] for k in budget.PAPER))
    err_lossless = float(np.abs(20 * np.log10(np.abs(h_lossless) / np.abs(h_cmp))).max())
    b = budget.bounds(sym["Lf"], sym["M"], sym["Rf"], sym["Rd"], sym["gm"])
    p = budget.poles(*(sym[k] for k in budget.PAPER))
    z = budget.zeta(*(sym[k] for k in budget.PAPER))
    fn = budget.wn(sym["Lf"], sym["Lg"], sym["M"], sym["Cgs"], sym["Cgd"], sym["Cd"]) / 2 / math.pi

    # rx_buf: gain from its inputs (the ctle outputs) to its outputs, and its -3 dB frequency
    g_buf = np.abs(vbuf / vout)
    below = np.nonzero(g_buf < g_buf[0] / math.sqrt(2))[0]
    f3_txt = (f"at {f[below[0]]/1e9:.3g} GHz (first grid point below)" if len(below)
              else f"above {f[-1]/1e9:.3g} GHz")
    i6 = int(np.argmin(np.abs(f - F_HI)))

    figures = {"rl_db": rl_db, "boost_db": boost_db, "budget_error_db": budget_error_db,
               "rf_over_min": b["rf_over_min"], "m_max_over_m": b["m_max_over_m"]}
    load = "two th instances in track (ck = vdd)" if has_th else "2 x 15 fF per side"
    prov = [
        f"front end deck {os.path.join(workdir, 'frontend.sp')} (log {log}): rx_term, ctle, "
        f"rx_bias (20 uA), rx_buf loaded by {load} and the lane's cw on ctp/ctn/bufp/bufn/vbn",
        f"rl_db: SDD11 = (Zdd - 100)/(Zdd + 100), Zdd from a 1 A differential AC current at "
        f"padp/padn, ngspice AC {PTS_DEC}/decade 10 MHz..6 GHz plus 10 MHz and 6 GHz; worst "
        f"at {f_rl/1e9:.3g} GHz",
        f"boost_db: |v(ctp)-v(ctn)| / |v(padp)-v(padn)| at 6 GHz over 10 MHz (ctle pins), "
        f"{20*math.log10(abs(h2[0])):.2f} dB at 10 MHz, {20*math.log10(abs(h2[1])):.2f} dB "
        f"at 6 GHz",
        f"budget_error_db: model/budget.py (7) with (28)-(35), Pi network (2)-(4), windings "
        f"Lf={vals['Lf']*1e9:.4g} nH + {vals['Rsf']:.4g} ohm, Lg={vals['Lg']*1e9:.4g} nH + "
        f"{vals['Rsg']:.4g} ohm, M={vals['M']*1e9:.4g} nH (k={vals['k']:.3g}), "
        f"Rf={vals['Rf']:.5g} ohm, Rd={vals['Rd_designed']:.5g} ohm (netlist values at this "
        f"corner); worst at {f_err/1e9:.3g} GHz over 100 MHz..6 GHz; the lossless (7) "
        f"(no winding resistance) would be {err_lossless:.2f} dB off",
        f"op of xctle.n1p ({vals['model']}, {vals['nfin']} fins): gm={op['gm']*1e3:.4g} mS, "
        f"gds={op['gds']*1e3:.4g} mS, cgs={op['cgs']*1e15:.4g} fF, cgd={op['cgd']*1e15:.4g} fF, "
        f"cdd={op['cdd']*1e15:.4g} fF, ids={op['ids']*1e6:.4g} uA; rx_buf load "
        f"{c_load*1e15:.3g} fF (Im(Y)/w at 1 GHz through the 0 V senses)",
        f"paper symbols: Rd={sym['Rd']:.5g} ohm (Rd || 1/gds), gm={sym['gm']*1e3:.4g} mS, "
        f"Cgs={sym['Cgs']*1e15:.4g} fF, Cgd={sym['Cgd']*1e15:.4g} fF, Cd={sym['Cd']*1e15:.4g} fF;"
        f" zeta (17) {z:.3f}, fn (18) {fn/1e9:.3g} GHz, poles of the lossless (7) max "
        f"Re {p.real.max():.3g} rad/s",
        f"rf_over_min: Rf / (Rd Lf / (Lf - gm Rd M)) (26) = {sym['Rf']:.5g} / "
        f"{b['rf_min']:.5g} ohm; m_max_over_m: Lf (Rf - Rd) / (gm Rd Rf) / M (27) = "
        f"{b['m_max']*1e9:.4g} / {sym['M']*1e9:.4g} nH",
        f"op: input common mode {0.5*(volt['padp']+volt['padn']):.4f} V, ctle output "
        f"{0.5*(volt['ctp']+volt['ctn']):.4f} V, rx_buf output "
        f"{0.5*(volt['bufp']+volt['bufn']):.4f} V, "
        f"vbn {volt['vbn']:.4f} V; supply power ctle {cur['ctle']*vdd*1e3:.4g} mW, rx_buf "
        f"{cur['buf']*vdd*1e3:.4g} mW, rx_bias {abs(cur['bias'])*vdd*1e3:.3g} mW from vdd + "
        f"{20e-6*volt['iref']*1e3:.3g} mW from iref",
        f"rx_buf (same AC): differential gain {g_buf[0]:.3f} at 10 MHz, {g_buf[i6]:.3f} at "
        f"{f[i6]/1e9:.3g} GHz, -3 dB {f3_txt}",
    ]
    return figures, prov


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="front-end figures at one corner")
    ap.add_argument("workdir")
    ap.add_argument("header")
    ap.add_argument("netlist")
    a = ap.parse_args()
    fig, prov = measure(a.workdir, a.header, a.netlist)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for ln in prov:
        print("from: " + ln)
