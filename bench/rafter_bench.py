#!/usr/bin/env python3
"""RAFTER's one bench script for the command benches `blocks` and `lane` of signoff/rafter.toml.

    python3 bench/rafter_bench.py blocks        small decks of the blocks at the corner
    python3 bench/rafter_bench.py lane          the same, then the whole transistor lane

Under `signoff`, the corner's header ($SIGNOFF_HEADER: models, temperature, .params) and the
leaf cells ($SIGNOFF_NETLIST) are included by every deck written here, the parents are included
from spice/, and everything runs in $SIGNOFF_DIR. With --behavioural (bench bring-up and the
project's own test only, never a sign-off bench) the leaves are the stand-ins of
bench/behavioural/ and the header is written here from the locked corners.

Figures are printed as `name = value`; lines that say what each figure was computed from start
with `from:`. Any failed simulation, unparsed log or missing vector exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import decide  # noqa: E402
import rawfile  # noqa: E402

PARENTS = ["flash_bank", "demux4", "clkdiv4", "rafter_lane"]
T_CK = 2 * decide.UI            # 6 GHz half-rate clock period
SETTLE_BITS = 24                # channel fill (its pulse has decayed to 2 mV after 1 ns) and the
                                # pipeline's first words; the operating point sets every bias
TRAIN_BITS = 48                 # training segment of the LMS, before the compared bits
COMPARE_BITS = 256              # compared bits (spec: at least 254)
SPARE_BITS = 40                 # the pipeline's latency at the end of the run
# The largest time step. ASAP7 may need 1 ps or less; 2 ps was checked against 1 ps on the first
# 1.5 ns of the tt lane (the buffer output at the bit instants within 0.2 mV, 3 mV on the
# track-and-holds' kick-back spikes, the same as a change of the clocks' edge shape gives; the
# supply current within 0.2 %) and takes a third less CPU time (doc/failures.md).
STEP = "2p"
# 1 Gohm from every node to ground: the TSPC flops' dynamic nodes have no DC path but leakage,
# and without it gmin and source stepping and the transient operating point all failed at ff;
# 1e-12 S got ff through but not tt (doc/failures.md). 0.7 nA at vdd is about a dynamic node's
# own leakage: it moves such a node by under 1 mV in the 83 ps that it holds, and the
# highest-impedance static nodes (the trim DACs, 100 kohm) by 0.01 %.
GSHUNT = ".option gshunt=1e-9"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""


class BenchError(RuntimeError):
    pass


def out(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say(text):
    print(f"from: {text}", flush=True)


# ---------------------------------------------------------------------------------------------
# context: corner, header, netlist, run folder
# ---------------------------------------------------------------------------------------------
def corner_context(args):
    if not args.behavioural:
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise BenchError("not run by signoff: missing " + ", ".join(miss)
                             + " (use `signoff sim signoff/rafter.toml BENCH`, or --behavioural)")
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "wire_th": float(os.environ.get("SIGNOFF_WIRE_TH", "1")),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "parents": os.path.join(ROOT, "spice"),
        }
    with open(os.path.join(ROOT, "signoff", "rafter.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    corners = {c["name"]: c for c in limits["corner"]}
    c = corners[args.corner]
    wdir = os.path.abspath(args.dir or os.path.join(ROOT, "build", "behavioural", args.corner))
    os.makedirs(wdir, exist_ok=True)
    header = os.path.join(wdir, "header.spice")
    lines = [f"* {c['name']} (behavioural bring-up)",
             f".include /opt/pdk/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    with open(header, "w") as f:
        f.write("\n".join(lines) + "\n")
    netlist = os.path.join(wdir, "cells.spice")
    bdir = os.path.join(HERE, "behavioural")
    with open(netlist, "w") as f:
        for name in sorted(os.listdir(bdir)):
            if name.endswith(".sp"):
                with open(os.path.join(bdir, name)) as g:
                    f.write(g.read() + "\n")
    return {"corner": c["name"], "vdd": c["vdd"], "wire_th": c["params"]["wire_th"], "behavioural": True,
            "header": header, "netlist": netlist, "dir": wdir,
            "parents": os.path.abspath(args.parents or os.path.join(ROOT, "spice"))}


def run_ngspice(deck, wdir, tag):
    """Run one ngspice deck in wdir; raise on any error in its log."""
    with open(os.path.join(wdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.join(wdir, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(wdir, tag + ".log")
    r0 = os.times()
    proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=wdir,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=7200)
    r1 = os.times()
    cpu = (r1.children_user - r0.children_user) + (r1.children_system - r0.children_system)
    with open(log, errors="replace") as f:
        text = f.read()
    # gmin and source stepping may fail on the way to an operating point that is then found;
    # an error, an aborted run or a too-small time step is a failed run
    bad = [ln for ln in text.splitlines()
           if re.search(r"(?i)\berror\b|aborted|timestep too small|op failed", ln)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice {tag} failed (exit {proc.returncode}); log {log}:\n  "
                         + "\n  ".join(bad[:10]))
    return log, cpu


def read_tran(path, tstop):
    """A transient's raw file, which must reach tstop (an aborted run can exit 0)."""
    w = rawfile.read_raw(path)
    if w["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {w['time'][-1]:.4e} s, before {tstop:.4e} s")
    return w


def includes(ctx, parents=True):
    lines = [f".include {ctx['header']}", f".include {ctx['netlist']}",
             f".include {os.path.join(HERE, 'tx.sp')}", f".include {os.path.join(HERE, 'channel.sp')}"]
    if parents:
        lines += [f".include {os.path.join(ctx['parents'], p + '.sp')}" for p in PARENTS]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------------------------
def blocks(ctx, figures):
    import frontend
    import channel_check
    wdir = os.path.join(ctx["dir"], "blocks")
    os.makedirs(wdir, exist_ok=True)
    fig, prov = frontend.measure(wdir, ctx["header"], ctx["netlist"])
    for k, v in fig.items():
        figures[k] = v
        out(k, v)
    for line in prov:
        say(line)
    cdir = os.path.join(ctx["dir"], "channel")
    os.makedirs(cdir, exist_ok=True)
    ch = channel_check.run(cdir, plot_path=os.path.join(cdir, "channel_loss.png"))
    for k, v in ch.items():
        if isinstance(v, (int, float)):
            figures[k] = v
            out(k, v)
    say("channel_il_db and channel_pulse_error_pct: bench/channel_check.py, ngspice AC and "
        "transient of bench/channel.sp between matched 50 ohm ports (plot channel/channel_loss.png)")


# ---------------------------------------------------------------------------------------------
# lane
# ---------------------------------------------------------------------------------------------
def prbs_t0():
    import prbs
    return prbs.T0


def tx_bits():
    import prbs
    n = SETTLE_BITS + TRAIN_BITS + COMPARE_BITS + SPARE_BITS
    return np.array(prbs.prbs7(n), dtype=int)


def stimulus(ctx, wdir, bits, ck_delay):
    """Bench lines: supply, reference current, phases, transmitter and channel.

    The supply net is `vsup`, not `vdd`: on an instance line of more than about 95 nodes
    (rafter_lane has 108) ngspice's numparam takes a node named like the parameter `vdd` for
    that parameter and makes it a node `{vdd}` of its own, which leaves the lane unpowered.
    """
    import prbs
    pattern = prbs.write_pattern(os.path.join(wdir, "tx_pattern.sp"), bits)
    vdd = ctx["vdd"]
    half = T_CK / 2
    tr = 5e-12
    lines = [
        "* bench: supply, 20 uA reference, ideal 6 GHz phases, PRBS7 transmitter, channel",
        "Vsup vsup 0 {vdd}",
        "Iref 0 iref dc 20u",
        f"Vck0 ck0 0 PULSE(0 {vdd} {ck_delay:.6e} {tr} {tr} {half - tr:.6e} {T_CK:.6e})",
        f"Vck180 ck180 0 PULSE(0 {vdd} {ck_delay + half:.6e} {tr} {tr} {half - tr:.6e} {T_CK:.6e})",
        f".include {pattern}",
        "Xtx txp txn 0 tx_driver",
        "Xch txp txn padp padn 0 channel",
    ]
    return "\n".join(lines)


def lane(ctx, figures, behavioural=False):
    if behavioural:
        say("behavioural bring-up: the blocks figures are not measured on stand-ins")
    else:
        blocks(ctx, figures)
    wdir = os.path.join(ctx["dir"], "lane")
    os.makedirs(wdir, exist_ok=True)
    vdd = ctx["vdd"]
    bits = tx_bits()
    tstop = len(bits) * decide.UI + prbs_t0()
    cpu_total = 0.0

    # 1. the sampling phase: the front end alone (term, ctle, bias, buffer, both th with their
    #    clock chains as loads) on the same pattern; best phase of the buffer output, and the
    #    delay of the th clock chain, so that the bench phases put the hold edge at the best phase.
    pre = "\n".join([
        f"* RAFTER lane phase pre-run, corner {ctx['corner']}",
        includes(ctx, parents=False),
        stimulus(ctx, wdir, bits, 0.0),
        "Xterm padp padn 0 rx_term",
        "Xctle padp padn ctp ctn vsup 0 ctle",
        "Xbias iref vbn vsup 0 rx_bias",
        "Xbuf ctp ctn bufp bufn vbn vsup 0 rx_buf",
        "Xcka ck0 cka vsup 0 clkbuf nf1=2 nf2=4 nf3=10 nf4=24 wscale={wire_th}",
        "Xckb ck180 ckb vsup 0 clkbuf nf1=2 nf2=4 nf3=10 nf4=24 wscale={wire_th}",
        "Xtha bufp bufn cka thap than vsup 0 th wscale={wire_th}",
        "Xthb bufp bufn ckb thbp thbn vsup 0 th wscale={wire_th}",
        ".save v(bufp) v(bufn) v(ck0) v(cka)",
        GSHUNT,
        f".tran {STEP} {tstop:.6e}",
        ".control", "run", "write pre.raw", ".endc", ".end", ""])
    _, cpu = run_ngspice(pre, wdir, "pre")
    cpu_total += cpu
    w = read_tran(os.path.join(wdir, "pre.raw"), tstop)
    t = w["time"]
    vbuf = w["v(bufp)"] - w["v(bufn)"]
    first = SETTLE_BITS + TRAIN_BITS
    last = first + COMPARE_BITS
    delays = np.arange(0, 40 * decide.UI, 0.5e-12)
    eye_pre, d_best, _ = decide.eye_height(t, vbuf, bits, first, last, delays)
    f_ck = decide.crossings(t, w["v(ck0)"], vdd / 2, rising=False)
    f_ka = decide.crossings(t, w["v(cka)"], vdd / 2, rising=False)
    f_ka = f_ka[f_ka > f_ck[2]]
    d_chain = float(np.median([f_ka[np.searchsorted(f_ka, x)] - x for x in f_ck[3:-3]]))
    # hold edge of bank a at d_best + k UI: ck0 falls at ck_delay + T/2 + k T
    ck_delay = (d_best - T_CK / 2 - d_chain) % decide.UI + decide.UI
    say(f"sampling phase: front-end pre-run eye {eye_pre*1e3:.1f} mV at delay "
        f"{d_best*1e12:.1f} ps; th clock chain {d_chain*1e12:.1f} ps; ck0 starts at "
        f"{ck_delay*1e12:.1f} ps")

    # 2. the whole lane
    trims = []
    for bank in "ab":
        for k in range(1, 8):
            trims += [f"t{bank}{k}_{i}" for i in range(5)]
    tsrc = [f"V{n} {n} 0 {{vdd}}" if n.endswith("_4") else f"V{n} {n} 0 0" for n in trims]
    outs = [f"d{b}{s}_{k}" for b in "ab" for s in range(4) for k in range(3)]
    ports = ("padp padn ck0 ck180 iref cal " + " ".join(trims) + " "
             + " ".join(outs) + " ckw vsup 0")
    saves = ["v(xlane.bufp)", "v(xlane.bufn)", "v(ckw)", "i(vsup)", "v(iref)",
             "v(ck0)", "v(ck180)", "i(vck0)", "i(vck180)"] + [f"v({o})" for o in outs]
    deck = "\n".join([
        f"* RAFTER transistor lane, corner {ctx['corner']}",
        includes(ctx, parents=True),
        stimulus(ctx, wdir, bits, ck_delay),
        "* trims at code 16 (t4 high), calibration off",
        *tsrc,
        "Vcal cal 0 0",
        "Xlane " + ports + " rafter_lane",
        ".save " + " ".join(saves),
        GSHUNT,
        f".tran {STEP} {tstop:.6e}",
        ".control", "run", "write lane.raw", ".endc", ".end", ""])
    _, cpu = run_ngspice(deck, wdir, "lane")
    cpu_total += cpu
    w = read_tran(os.path.join(wdir, "lane.raw"), tstop)
    for v in saves:
        if v not in w:
            raise BenchError(f"vector {v} missing from lane.raw")
    analyse(ctx, w, bits, figures, cpu_total, wdir)


def analyse(ctx, w, bits, figures, cpu_total, wdir):
    vdd = ctx["vdd"]
    t = w["time"]
    ts, codes = decide.capture_words(w, vdd, t_settle=2 * decide.TW)
    # causality: the first code of the first word was sent before that word was captured, and
    # the whole path delays it by less than one PRBS7 period, so the window of lags is unique
    lag_max = int(np.floor(ts[0] / decide.UI))
    lag, corr, runner = decide.align(codes, bits, range(lag_max - 126, lag_max + 1))
    if corr <= 0 or corr < 1.5 * abs(runner):
        raise BenchError(f"no clear alignment of the codes with PRBS7 (best {corr:.2f}, "
                         f"next {runner:.2f})")
    # received bit n is sent bit n + lag
    train = np.arange(SETTLE_BITS, SETTLE_BITS + TRAIN_BITS)       # sent-bit indices
    comp = np.arange(SETTLE_BITS + TRAIN_BITS, SETTLE_BITS + TRAIN_BITS + COMPARE_BITS)
    if train[0] - 2 - lag < 0:
        raise BenchError(f"the capture starts after the training segment (latency {lag} bits)")
    if comp[-1] - lag >= len(codes):
        raise BenchError(f"the run captured {len(codes)} codes, too few for the compared bits "
                         f"(latency {lag} bits)")
    xr = (codes - 3.5) * decide.LSB_MV
    d_all = 2.0 * bits - 1.0
    h1, h2, amp, trace = decide.ss_lms(xr[train - lag], d_all[train])
    seg = np.arange(train[0], comp[-1] + 1)
    dec, y = decide.dfe(xr[seg - lag], h1, h2, d0=(d_all[train[0] - 1], d_all[train[0] - 2]))
    sel = seg >= comp[0]
    errors = int(np.sum(dec[sel] != d_all[comp]))
    margin = float(np.min(np.abs(y[sel])))
    # eye at the buffer output, before the DFE, over the compared bits
    vbuf = w["v(xlane.bufp)"] - w["v(xlane.bufn)"]
    delays = np.arange(0, 40 * decide.UI, 0.5e-12)
    eye, d_best, eyes = decide.eye_height(t, vbuf, bits, comp[0], comp[-1] + 1, delays)
    # energy: every source that feeds the lane (not the transmitter)
    t0 = comp[0] * decide.UI
    t1 = (comp[-1] + 1) * decide.UI
    p = (-vdd * w["i(vsup)"] + 20e-6 * w["v(iref)"]
         - w["v(ck0)"] * w["i(vck0)"] - w["v(ck180)"] * w["i(vck180)"])
    p_mean = decide.mean_power(t, p, t0, t1)
    cm = float(np.mean(0.5 * (w["v(xlane.bufp)"] + w["v(xlane.bufn)"])[(t >= t0) & (t <= t1)]))
    # the stand-ins of the bring-up draw no supply current (their levels are the parameter vdd)
    if (not ctx.get("behavioural") and p_mean < 0.5e-3) or not 0.2 * vdd < cm < 0.9 * vdd:
        raise BenchError(f"the lane is not powered as it should be: {p_mean*1e3:.3f} mW, buffer "
                         f"output common mode {cm:.3f} V")
    energy = p_mean / 12e9 * 1e12
    figs = {"errors": errors, "bits": len(comp), "eye_mv": eye * 1e3, "margin_mv": margin,
            "energy_pj_bit": energy, "power_mw": p_mean * 1e3, "dfe_h1_mv": h1,
            "dfe_h2_mv": h2, "align_offset_bits": lag, "cpu_seconds": cpu_total}
    for k, v in figs.items():
        figures[k] = v
        out(k, v)
    say(f"errors, bits: codes da*/db* sampled {decide.TW/2*1e12:.0f} ps after each ckw rise, "
        f"{len(codes)} codes in the order a0 b0 a1 b1 a2 b2 a3 b3, aligned with PRBS7 at an "
        f"offset of {lag} bits (code n is sent bit n + offset; correlation {corr:.2f}, next "
        f"best {runner:.2f}); 2-tap DFE "
        f"with taps from sign-sign LMS over sent bits {train[0]}..{train[-1]} (h1 {h1:.1f} mV, "
        f"h2 {h2:.1f} mV, level {amp:.1f} mV); compared sent bits {comp[0]}..{comp[-1]}")
    say(f"margin_mv: smallest |y| of the DFE decision variable over the compared bits, "
        f"codes at {decide.LSB_MV:.0f} mV a step at the ADC input")
    say(f"eye_mv: v(xlane.bufp)-v(xlane.bufn), lowest 1 minus highest 0 over the compared bits "
        f"at the best of {len(delays)} delays ({d_best*1e12:.1f} ps)")
    say(f"buffer output common mode {cm:.3f} V over the compared bits")
    say(f"energy_pj_bit: mean power of vsup (vdd), iref and both phases from {t0*1e9:.3f} to "
        f"{t1*1e9:.3f} ns, over 12 Gb/s")
    say(f"cpu_seconds: ngspice CPU time of the pre-run and the lane at corner {ctx['corner']}")
    plots(ctx, w, vbuf, bits, comp, d_best, trace, wdir)


def plots(ctx, w, vbuf, bits, comp, d_best, trace, wdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ui = decide.UI
    for m in comp:
        t0 = d_best + (m - 1) * ui
        sel = (t >= t0) & (t <= t0 + 2 * ui)
        ax.plot((t[sel] - t0) * 1e12, vbuf[sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(ui * 1e12, color="k", lw=0.8, ls="--")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("buffer output, differential (mV)")
    ax.set_title(f"RAFTER eye at the buffer output, {ctx['corner']}, {len(comp)} PRBS7 bits")
    fig.tight_layout()
    fig.savefig(os.path.join(ctx["dir"], f"eye_{ctx['corner']}.png"))
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    tr = np.array(trace)
    ax.plot(tr[:, 0], label="h1")
    ax.plot(tr[:, 1], label="h2")
    ax.plot(tr[:, 2], label="level")
    ax.set_xlabel("LMS pass over the training segment")
    ax.set_ylabel("mV at the ADC input")
    ax.legend()
    ax.set_title(f"DFE training (sign-sign LMS), {ctx['corner']}")
    fig.tight_layout()
    fig.savefig(os.path.join(ctx["dir"], f"training_{ctx['corner']}.png"))
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--behavioural", action="store_true",
                    help="bring-up only: the stand-ins of bench/behavioural as leaves")
    ap.add_argument("--corner", default="tt", help="with --behavioural")
    ap.add_argument("--dir", help="with --behavioural: the run folder")
    ap.add_argument("--parents", help="with --behavioural: folder of the parent blocks")
    args = ap.parse_args(argv)
    ctx = corner_context(args)
    figures = {}
    try:
        if args.bench == "blocks":
            blocks(ctx, figures)
        else:
            lane(ctx, figures, behavioural=args.behavioural)
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
