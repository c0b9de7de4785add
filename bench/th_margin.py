"""Track-and-hold margins of RAFTER: bank-to-bank switch overlap, kick-back and the buffer's
jump at the hold edge (bench code, not product IP), the held common mode against the
ladder's anchor, the transmission gate's turn-off skew, overdrive and on-resistance.

    figures, provenance = measure(ctx, wdir)

ctx is the blocks bench's context (bench/rafter_bench.py corner_context(): header, netlist,
parents, corner, vdd, wire_th). Three small ngspice decks in wdir; the first, th_margin.sp:

  rx_bias and rx_buf, driven at their inputs by an ideal differential source at the ctle's own
  output common mode (a ctle with rx_term and no input beside it, whose operating point a
  B source copies), so that the buffer's output impedance and common mode are its own at the
  corner (whatever rx_buf is: the deck takes it as it is); on the buffer outputs
  the lane's two track-and-holds with their clock chains (Xckth_a/b), bank a's th into a flash
  bank (ladder, seven sa_comp at trim code 16, cal low) with its comparator clock chain
  (Xckc_a), bank b's th into C_COMP per side (its comparators' input capacitance in reset;
  left out for cost, so bank b's held value does not see kick-back). Clock chain sizes are
  read from spice/rafter_lane.sp, wire loads as the lane puts them (cw * wire_th on the th nets
  and chains, cw elsewhere). Ideal 6 GHz phases ck0/ck180 as in the lane bench. The input holds
  one level a UI (83.3 ps), changed midway between two hold edges over 10 ps, WARM UIs at 0
  first.

Figures (over the hold edges after the first WARM UIs; bank a holds on ck0 falling, bank b on
ck180 falling; t_off, t_on as defined under th_overlap_ps):

  th_overlap_ps       the time both banks' switches conduct at a hold edge: t_off (this bank's
                      last switch device, NMOS or PMOS of side p or n, stops conducting) - t_on
                      (the other bank's first starts), the largest over the edges of both
                      banks; negative is a gap. A device conducts while its channel conductance
                      (BSIM-CMG gds of the SWITCHES of spice/th.sp, in triode with vds near 0)
                      is above TH_COND_FRAC of its on conductance (the median over its track
                      periods of the largest gds in each).
  th_track_ps         the shortest time a switch device conducts in one track period (t_off -
                      t_on of one device).
  th_hold_gain        the slope (least squares over the edges of both banks) of the held
                      differential at t_off against the buffer differential PRE_EDGE before
                      the th clock's 50 % fall (the hold edge's own charge: about 1.05);
  th_track_error_mv   the rms residual of that fit, mV: settling and whatever the hold edge
                      puts on the sample that is not a gain or an offset.
  held_fraction_clk   the slope (least squares over bank a's edges) of the held differential at
                      its comparator clock's 50 % rise against the held differential at t_off:
                      what the comparators' kick-back leaves of the held value when they fire;
  held_fraction_20ps  the same 20 ps after the comparator clock's 50 % rise;
  th_cm_drop_mv       the fall of bank a's held common mode from t_off to 20 ps after its
                      comparator clock's rise, mean over its edges, mV;
  th_jump_mv_rms, th_jump_mv_max
                      the buffer output's differential jump at bank b's hold edge, where bank
                      a's switch starts conducting with the value its comparators acted on: the
                      largest |vd_buf(t) - vd_buf(t_on - 1 ps)| for t from t_on - 1 ps to
                      t_on + 15 ps; rms and largest over those edges, mV;
  th_jump_cm_mv_max   the same for the buffer's common mode, the largest, mV.
  th_cm_hold_v, th_cm_clk_v, th_cm_20ps_v
                      bank a's held common mode at t_off, at its comparator clock's 50 % rise
                      and 20 ps after it, mean over its edges, V;
  th_cm_clk_minus_r4_mv, th_cm_20ps_minus_r4_mv
                      the last two less the mean of its flash bank's ladder tap r4 (the
                      ladder's anchor, vdd/2), mV: where the comparators' reference pair sits
                      against their signal pair;
  th_skew_ps, th_skew_min_ps, th_skew_max_ps, th_skew_ps_per_100mv
                      the PMOS's turn-off less the NMOS's (t_off of each device as above) on
                      each side at each hold edge of both banks: mean, least, largest, and the
                      slope against the side's held level at t_off (ps per 100 mV): the
                      signal-dependent part of the aperture;
  th_bw_ghz           from a second, AC deck with the same loads (bank a's switch gate at vdd,
                      bank b's at 0, bank a's comparator clock low): the -3 dB frequency of
                      bank a's hold node's differential response to the buffer input, GHz (the
                      bandwidth that more hold capacitance would cost).
  th_ov_n_mv_X, th_ov_p_mv_X, th_ron_ohm_X (X = lo, cm, hi)
                      from a third, operating-point deck: three th in track (ck at vdd) with
                      both inputs at th_cm_hold_v - SWING, th_cm_hold_v and th_cm_hold_v +
                      SWING (+ OP_VDS / 2) and both outputs held OP_VDS / 2 below by sources:
                      each switch device's Vgs - vth (BSIM-CMG's op vth; the NMOS's gate at
                      vdd, the PMOS's on th's own ckb), mV, and one side's on-resistance,
                      OP_VDS over its output source's current, ohm;
  th_ov_gate_mv       the least over lo, cm, hi of the larger of the two devices' Vgs - vth:
                      how far the gate is in strong inversion over the held swing;
  th_ron_spread       the largest of th_ron_ohm_X over the least.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import ngrun  # noqa: E402
import rawfile  # noqa: E402
from ngrun import BenchError  # noqa: E402

UI = 1 / 12e9
T_CK = 2 * UI
T_EDGE = 5e-12                  # edge of the ideal bench phases (as the lane bench's)
TD = 20e-12                     # ck0 rises at TD
STEP = "2p"                     # largest time step, as the lane's; the solver takes steps of a
                                # fraction of a ps at the clock edges, where the overlap is read
C_COMP = 2e-15                  # bank b's seven comparator inputs per side (its comparators
                                # are left out: bank b's figures are its switch's only)
TH_COND_FRAC = 0.001            # a switch conducts above 0.1 % of its on conductance (about
                                # 5.6 mS at tt): 180 kohm with the 9 fF hold node is a 1.6 ns
                                # time constant, so a ps of such conduction moves a held value
                                # by under 0.1 % of the other bank's disturbance. At 1 % the
                                # same tt edges read 0.8 ps less overlap (th_margin at tt, 0.25 ps
                                # step, clocks of 945526b). The 2 ps step reads the overlap
                                # 0.11 ps under a 0.25 ps step (the same run)
# the switch devices of spice/th.sp: (side, type) -> instance name inside th
SWITCHES = {("p", "n"): "nswp", ("n", "n"): "nswn", ("p", "p"): "npswp", ("n", "p"): "npswn"}
SWING = 0.070                   # the overdrive and on-resistance are read at the held common
                                # mode and this far either side of it (one side's swing:
                                # +-140 mV differential, the held signal's +-127 mV peaks at tt)
OP_VDS = 5e-3                   # across each switch in the operating-point deck
CHAIN_DELAY = 20e-12            # about the th chain's delay (clkbuf.sp), to place the level
                                # changes midway between two real hold edges
RAMP = 10e-12
# buffer input levels a UI after the warm-up cycle (V differential); the buffer's gain is
# about 0.5, so the buffer output steps by up to 0.3 V between UIs, as PRBS through the
# bench channel does (+-133 mV peaks at tt)
LEVELS = [0.24, -0.16, 0.08, -0.32, 0.16, -0.24, 0.32, -0.08, 0.20, 0.20, -0.28, 0.12]
WARM = 36                       # UIs at 0 first (3 ns): rx_buf's common-mode feedback settles
                                # in about 2.4 ns after a step (buf_margin's rxbuf_cm_settle_ns
                                # 2.36 at tt), and the th's charge sharing moves that common
                                # mode from the first edge on; with 2 UIs the held common mode at
                                # the comparator clock read 7.5 mV higher at tt (measured at
                                # 954dd6e; 15 against 43 CPU s)
JUMP_WIN = (-1e-12, 15e-12)
PRE_EDGE = 3e-12                # the buffer's value this long before the th clock's 50 % fall is
                                # the one to hold (before any hold-edge disturbance: the tt edge
                                # is 3.9 ps 20-80 %)
FIRE_AFTER = 20e-12
GSHUNT = ".option gshunt=1e-9"  # as the other decks (floating hold and dynamic nodes)
SOLVER = ".option klu minbreak=1e-16"
AC_F = (1e8, 1e11)              # the bandwidth deck's sweep, 40 points a decade
AC_PTS_DEC = 40


def lane_chain_params(parents):
    """The parameter text of Xckth_a, Xckth_b, Xckc_a and Xckc_b as spice/rafter_lane.sp
    instantiates them (everything after `clkbuf` on the instance line)."""
    path = os.path.join(parents, "rafter_lane.sp")
    with open(path) as f:
        text = f.read()
    out = {}
    for inst in ("Xckth_a", "Xckth_b", "Xckc_a", "Xckc_b"):
        m = re.findall(rf"(?im)^{inst}\s+\S+\s+\S+\s+\S+\s+\S+\s+clkbuf\b(.*)$", text)
        if len(m) != 1:
            raise BenchError(f"{path}: {len(m)} lines of {inst} ... clkbuf, expected one")
        out[inst] = m[0].strip()
    return out


def _trims(code=16):
    """flash_bank's trim pins t1_0 .. t7_4 at one code for all seven (hi = vdd, lo = 0)."""
    return " ".join(("hi" if (code >> b) & 1 else "lo") for k in range(1, 8) for b in range(5))


def _front(ctx):
    """Includes, supply, bias and rx_buf at the ctle's own output common mode, its input from
    the differential source s (defined by the caller)."""
    return [
        f".include {ctx['header']}", f".include {ctx['netlist']}",
        f".include {os.path.join(ctx['parents'], 'flash_bank.sp')}",
        "Vsup vsup 0 {vdd}", "Iref 0 iref dc 20u", "Xbias iref vbn vsup 0 rx_bias",
        "Cw_vbn vbn 0 {cw}",
        "* the ctle's own output common mode: a ctle with rx_term and no input, copied by Bcm",
        "Xterm0 p0 n0 0 rx_term", "Xctle0 p0 n0 ct0p ct0n vsup 0 ctle",
        "Bcm cm 0 V={0.5*(v(ct0p)+v(ct0n))}",
        "Eip ip cm s 0 0.5", "Ein in cm s 0 -0.5",
        "Xbuf ip in bufp bufn vbn vsup 0 rx_buf",
        "Cw_bufp bufp 0 {cw}", "Cw_bufn bufn 0 {cw}"]


def _wires():
    """The lane's wire load on the deck's nets (cw * wire_th on the th nets and chains)."""
    out = []
    for net, w in (("ckth_a", "wire_th"), ("ckth_b", "wire_th"), ("tha_p", "wire_th"),
                   ("tha_n", "wire_th"), ("thb_p", "wire_th"), ("thb_n", "wire_th"),
                   ("ckc_a", None), ("ba0", None), ("ba1", None), ("ba2", None)):
        out.append(f"Cw_{net} {net} 0 {{cw*{w}}}" if w else f"Cw_{net} {net} 0 {{cw}}")
    return out


def ac_deck_text(ctx, out="th_margin_ac.txt"):
    """AC from the buffer input to bank a's hold node while it tracks (its switch's gate at
    vdd, bank b's at 0, bank a's comparators in reset), loads as in deck_text."""
    return "\n".join([
        f"* RAFTER th_margin: bandwidth of the tracking hold node, corner {ctx['corner']} "
        "(bench/th_margin.py)",
        *_front(ctx), "Vs s 0 dc 0 ac 1",
        "Vga ckth_a 0 {vdd}", "Vgb ckth_b 0 0", "Vgc ckc_a 0 0",
        "Xtha bufp bufn ckth_a tha_p tha_n vsup 0 th wscale={wire_th}",
        "Xthb bufp bufn ckth_b thb_p thb_n vsup 0 th wscale={wire_th}",
        "Vcal cal 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        f"Xfa tha_p tha_n ckc_a cal vbn {_trims()} ba0 ba1 ba2 vsup 0 flash_bank",
        f"Ccb_p thb_p 0 {C_COMP:.3e}", f"Ccb_n thb_n 0 {C_COMP:.3e}",
        *_wires(), GSHUNT,
        ".control", f"ac dec {AC_PTS_DEC} {AC_F[0]:.3e} {AC_F[1]:.3e}",
        "let hmag = mag(v(tha_p)-v(tha_n))", f"wrdata {out} hmag", ".endc", ".end", ""])


def bandwidth(path):
    """The -3 dB frequency of the AC deck's magnitude against its first point, and that
    point's magnitude (interpolated in log-log between the two points around it)."""
    d = np.loadtxt(path, ndmin=2)
    f = d[:, 0]
    h = d[:, 1] if d.shape[1] == 2 else np.hypot(d[:, 1], d[:, 2])
    lim = h[0] / np.sqrt(2)
    i = np.nonzero(h < lim)[0]
    if not len(i) or i[0] == 0:
        raise BenchError(f"{path}: no -3 dB point between {f[0]:.3g} and {f[-1]:.3g} Hz")
    k = i[0]
    return float(np.exp(np.interp(np.log(lim), np.log([h[k], h[k - 1]]),
                                  np.log([f[k], f[k - 1]])))), float(h[0])


def op_deck_text(ctx, cm, out="th_margin_op.txt"):
    """Operating point of three th in track (ck at vdd), one each at cm - SWING, cm and
    cm + SWING: each side's input OP_VDS / 2 above the level and its output held OP_VDS / 2
    below it by a source, whose current gives the side's on-resistance (both devices)."""
    lines = [f"* RAFTER th_margin: the tracking switch's overdrive and on-resistance, corner "
             f"{ctx['corner']} (bench/th_margin.py)",
             f".include {ctx['header']}", f".include {ctx['netlist']}",
             "Vsup vsup 0 {vdd}", "Vck ck 0 {vdd}"]
    prints = []
    for k, dv in enumerate((-SWING, 0.0, SWING)):
        v = cm + dv
        lines += [f"Vi{k} i{k} 0 {v + OP_VDS / 2:.6f}", f"Vo{k}p o{k}p 0 {v - OP_VDS / 2:.6f}",
                  f"Vo{k}n o{k}n 0 {v - OP_VDS / 2:.6f}",
                  f"Xop{k} i{k} i{k} ck o{k}p o{k}n vsup 0 th wscale=1"]
        prints += [f"@n.xop{k}.nswp[vth]", f"@n.xop{k}.npswp[vth]", f"v(xop{k}.ckb)",
                   f"@n.xop{k}.nswp[gds]", f"@n.xop{k}.npswp[gds]", f"i(vo{k}p)"]
    lines += [GSHUNT, ".control", "op",
              *[f"let q{j} = {x}" for j, x in enumerate(prints)],
              f"echo {' '.join(f'$&q{j}' for j in range(len(prints)))} > {out}",
              ".endc", ".end", ""]
    return "\n".join(lines), prints


def op_figures(path, cm, vdd, n_prints):
    """The op deck's numbers: each device's Vgs - vth at the three levels (mV), the gate's
    figure (the least over the levels of the larger of the two), the side's on-resistance."""
    with open(path) as f:
        x = [float(v) for v in f.read().split()]
    if len(x) != n_prints:
        raise BenchError(f"{path}: {len(x)} numbers, expected {n_prints}")
    fig, gate = {}, []
    for k, tag in enumerate(("lo", "cm", "hi")):
        vth_n, vth_p, v_ckb, gds_n, gds_p, i_o = x[6 * k:6 * k + 6]
        v = cm + (k - 1) * SWING
        ov_n = vdd - v - vth_n                  # gate at vdd, source at the level
        ov_p = v - v_ckb - abs(vth_p)           # source at the level, gate on ckb (near 0)
        if not (np.isfinite(ov_n) and np.isfinite(ov_p) and abs(i_o) > 0):
            raise BenchError(f"{path}: no operating point at {v:.4f} V")
        fig[f"th_ov_n_mv_{tag}"] = 1e3 * ov_n
        fig[f"th_ov_p_mv_{tag}"] = 1e3 * ov_p
        fig[f"th_ron_ohm_{tag}"] = OP_VDS / abs(i_o)
        gate.append(max(ov_n, ov_p))
    fig["th_ov_gate_mv"] = 1e3 * min(gate)
    r = [fig[f"th_ron_ohm_{t}"] for t in ("lo", "cm", "hi")]
    fig["th_ron_spread"] = max(r) / min(r)
    return fig


def deck_text(ctx, raw="th_margin.raw"):
    ch = lane_chain_params(ctx["parents"])
    half = T_CK / 2
    n_ui = WARM + len(LEVELS)
    tstop = TD + (n_ui + 1) * UI + 30e-12
    levels = [0.0] * WARM + LEVELS
    # ideal hold edge j is at TD + j UI (bank a for odd j, bank b for even j), the real one
    # about CHAIN_DELAY later; level k comes on midway between real edges k-1 and k, so that
    # edge k holds level k
    pts = [(0.0, 0.0)]
    for k in range(1, n_ui):
        tc = TD + k * UI + CHAIN_DELAY - UI / 2       # midway between hold edges k-1 and k
        pts += [(tc - RAMP / 2, levels[k - 1]), (tc + RAMP / 2, levels[k])]
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in pts)
    saves = ["v(bufp)", "v(bufn)", "v(tha_p)", "v(tha_n)", "v(thb_p)", "v(thb_n)",
             "v(ckth_a)", "v(ckth_b)", "v(ckc_a)", "v(cm)"]
    saves += ["v(xfa.r4)"]
    saves += [f"@n.x{b}.{d}[gds]" for b in ("tha", "thb") for d in SWITCHES.values()]
    lines = [
        f"* RAFTER th_margin: track-and-hold overlap, kick-back and buffer jump, corner "
        f"{ctx['corner']} (bench/th_margin.py)",
        *_front(ctx), f"Vs s 0 PWL({pwl})",
        f"Vck0 ck0 0 PULSE(0 {{vdd}} {TD:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {half - T_EDGE:.6e} "
        f"{T_CK:.6e})",
        f"Vck180 ck180 0 PULSE(0 {{vdd}} {TD + half:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{half - T_EDGE:.6e} {T_CK:.6e})",
        "* the lane's track-and-holds, their chains and flash banks (spice/rafter_lane.sp)",
        f"Xckth_a ck0 ckth_a vsup 0 clkbuf {ch['Xckth_a']}",
        f"Xckth_b ck180 ckth_b vsup 0 clkbuf {ch['Xckth_b']}",
        "Xtha bufp bufn ckth_a tha_p tha_n vsup 0 th wscale={wire_th}",
        "Xthb bufp bufn ckth_b thb_p thb_n vsup 0 th wscale={wire_th}",
        f"Xckc_a ck180 ckc_a vsup 0 clkbuf {ch['Xckc_a']}",
        "Vcal cal 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        f"Xfa tha_p tha_n ckc_a cal vbn {_trims()} ba0 ba1 ba2 vsup 0 flash_bank",
        "* bank b's comparators as their input capacitance in reset (th.sp: about 2 fF a side)",
        f"Ccb_p thb_p 0 {C_COMP:.3e}", f"Ccb_n thb_n 0 {C_COMP:.3e}",
    ]
    lines += _wires()
    lines += [f".save {' '.join(saves)}", GSHUNT, SOLVER,
              f".tran {STEP} {tstop:.6e}",
              ".control", "run", f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines), tstop, saves


def _cross(t, v, level, rising):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]) for i in idx])


def analyse(w, vdd):
    t = w["time"]
    g = {(b, s, d): np.abs(w[f"@n.xth{b}.{SWITCHES[(s, d)]}[gds]"])
         for b in "ab" for (s, d) in SWITCHES}
    ck = {b: w[f"v(ckth_{b})"] for b in "ab"}
    ckc = w["v(ckc_a)"]
    # track periods of each bank from its clock's 50 % crossings
    rises = {b: _cross(t, ck[b], vdd / 2, True) for b in "ab"}
    falls = {b: _cross(t, ck[b], vdd / 2, False) for b in "ab"}
    t_warm = TD + WARM * UI
    on, off, track = {}, {}, []
    for key, gv in g.items():
        b = key[0]
        per = [(r, falls[b][falls[b] > r][0]) for r in rises[b] if np.any(falls[b] > r)]
        gmax = [np.max(gv[(t >= r) & (t <= f)]) for r, f in per]
        if not gmax:
            raise BenchError(f"th_margin: no track period of bank {b}")
        thr = TH_COND_FRAC * float(np.median(gmax))
        lg = np.log(np.maximum(gv, 1e-15))     # interpolated in log: gds is exponential there
        on[key] = _cross(t, lg, np.log(thr), True)
        off[key] = _cross(t, lg, np.log(thr), False)
        for r, f in per:
            a = on[key][(on[key] > r - 30e-12) & (on[key] < f)]
            z = off[key][off[key] > f - 10e-12]
            if len(a) and len(z) and r > t_warm:
                track.append(z[0] - a[0])
    overlap, err, jump, jump_cm, skew = [], [], [], [], []
    vbuf = w["v(bufp)"] - w["v(bufn)"]
    cbuf = 0.5 * (w["v(bufp)"] + w["v(bufn)"])
    hold_a = []
    for b, o in (("a", "b"), ("b", "a")):
        vth = w[f"v(th{b}_p)"] - w[f"v(th{b}_n)"]
        for f in falls[b][falls[b] > t_warm]:
            offs = {k: off[(b,) + k][off[(b,) + k] > f - 10e-12] for k in SWITCHES}
            ons = [on[(o,) + k][on[(o,) + k] > f - 20e-12] for k in SWITCHES]
            if any(not len(x) for x in list(offs.values()) + ons):
                continue
            t_off = max(x[0] for x in offs.values())
            t_on = min(x[0] for x in ons)
            overlap.append(t_off - t_on)
            for side in "pn":   # the PMOS's turn-off against the NMOS's on this side, and
                                # the side's held level there
                t_n, t_p = offs[(side, "n")][0], offs[(side, "p")][0]
                skew.append((np.interp(t_off, t, w[f"v(th{b}_{side})"]), t_p - t_n))
            err.append((np.interp(f - PRE_EDGE, t, vbuf), np.interp(t_off, t, vth)))
            if b == "b":        # bank a's switch turns on: its held value is the one its
                                # own comparators have acted on
                t0 = t_on + JUMP_WIN[0]
                win = (t >= t0) & (t <= t_on + JUMP_WIN[1])
                jump.append(np.max(np.abs(vbuf[win] - np.interp(t0, t, vbuf))))
                jump_cm.append(np.max(np.abs(cbuf[win] - np.interp(t0, t, cbuf))))
            else:
                hold_a.append(t_off)
    fire = _cross(t, ckc, vdd / 2, True)
    vd = w["v(tha_p)"] - w["v(tha_n)"]
    vc = 0.5 * (w["v(tha_p)"] + w["v(tha_n)"])
    x0, x1, x2, cm, cm0, cm1, cm2 = [], [], [], [], [], [], []
    for t_off in [x for x in hold_a if x < t[-1] - 45e-12]:   # its fire + 20 ps in the run
        tf = fire[(fire > t_off - 5e-12) & (fire < t_off + 40e-12)]
        if not len(tf):
            raise BenchError(f"th_margin: no comparator clock rise after the hold at "
                             f"{t_off * 1e12:.1f} ps")
        x0.append(np.interp(t_off, t, vd))
        x1.append(np.interp(tf[0], t, vd))
        x2.append(np.interp(tf[0] + FIRE_AFTER, t, vd))
        cm.append(np.interp(t_off, t, vc) - np.interp(tf[0] + FIRE_AFTER, t, vc))
        cm0.append(np.interp(t_off, t, vc))
        cm1.append(np.interp(tf[0], t, vc))
        cm2.append(np.interp(tf[0] + FIRE_AFTER, t, vc))
    need = len(LEVELS) // 2
    if len(overlap) < len(LEVELS) - 1 or len(x0) < need - 1 or len(jump) < need - 1:
        raise BenchError(f"th_margin: {len(overlap)} hold edges, {len(x0)} of bank a, in "
                         f"{len(LEVELS)} UIs")
    x0 = np.array(x0)
    xe, ye = np.array(err).T
    gain = np.polyfit(xe, ye, 1)
    t_fire = [fire[fire > o - 5e-12][0] for o in hold_a if o < t[-1] - 45e-12]
    r4 = float(np.mean(w["v(xfa.r4)"][t > t_warm]))
    lev, sk = np.array(skew).T
    return {
        "th_overlap_ps": 1e12 * float(np.max(overlap)),
        "th_track_ps": 1e12 * float(np.min(track)),
        "th_hold_gain": float(gain[0]),
        "th_track_error_mv": 1e3 * float(np.std(ye - np.polyval(gain, xe))),
        "held_fraction_clk": float(np.polyfit(x0, np.array(x1), 1)[0]),
        "held_fraction_20ps": float(np.polyfit(x0, np.array(x2), 1)[0]),
        "th_cm_drop_mv": 1e3 * float(np.mean(cm)),
        "th_cm_hold_v": float(np.mean(cm0)),
        "th_cm_clk_v": float(np.mean(cm1)),
        "th_cm_20ps_v": float(np.mean(cm2)),
        "th_cm_clk_minus_r4_mv": 1e3 * (float(np.mean(cm1)) - r4),
        "th_cm_20ps_minus_r4_mv": 1e3 * (float(np.mean(cm2)) - r4),
        "th_skew_ps": 1e12 * float(np.mean(sk)),
        "th_skew_min_ps": 1e12 * float(np.min(sk)),
        "th_skew_max_ps": 1e12 * float(np.max(sk)),
        "th_skew_ps_per_100mv": 1e12 * 0.1 * float(np.polyfit(lev, sk, 1)[0]),
        "th_jump_mv_rms": 1e3 * float(np.sqrt(np.mean(np.square(jump)))),
        "th_jump_mv_max": 1e3 * float(np.max(jump)),
        "th_jump_cm_mv_max": 1e3 * float(np.max(jump_cm)),
    }, {"edges": len(overlap), "edges_a": len(x0),
        "overlap_min_ps": 1e12 * float(np.min(overlap)),
        "fire_after_off_ps": 1e12 * float(np.mean([f - o for f, o in zip(t_fire, hold_a)])),
        "r4": r4, "skew_levels": (float(np.min(lev)), float(np.max(lev)))}


def measure(ctx, wdir):
    os.makedirs(wdir, exist_ok=True)
    deck, tstop, saves = deck_text(ctx)
    log, cpu = ngrun.run_ngspice(deck, wdir, "th_margin")
    raw = os.path.join(wdir, "th_margin.raw")
    w = rawfile.read_raw(raw)
    if w["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError(f"{raw} ends at {w['time'][-1]:.4e} s, before {tstop:.4e} s")
    miss = [s for s in saves if s.lower() not in w]
    if miss:
        raise BenchError(f"{raw}: vectors missing: {', '.join(miss)}")
    fig, info = analyse(w, ctx["vdd"])
    _, cpu_ac = ngrun.run_ngspice(ac_deck_text(ctx), wdir, "th_margin_ac")
    bw, h0 = bandwidth(os.path.join(wdir, "th_margin_ac.txt"))
    fig["th_bw_ghz"] = bw / 1e9
    cm = fig["th_cm_hold_v"]
    deck_op, prints = op_deck_text(ctx, cm)
    _, cpu_op = ngrun.run_ngspice(deck_op, wdir, "th_margin_op")
    fig.update(op_figures(os.path.join(wdir, "th_margin_op.txt"), cm, ctx["vdd"], len(prints)))
    chains = lane_chain_params(ctx["parents"])
    prov = [
        f"th_overlap_ps, th_track_ps, th_hold_gain, th_track_error_mv, held_fraction_clk, "
        f"held_fraction_20ps, th_cm_drop_mv, th_cm_hold_v, th_cm_clk_v, th_cm_20ps_v, "
        f"th_cm_clk_minus_r4_mv, th_cm_20ps_minus_r4_mv, th_skew_*, th_jump_mv_rms, "
        f"th_jump_mv_max, th_jump_cm_mv_max, th_bw_ghz: bench/th_margin.py, "
        f"ngspice transient ({STEP} step, {cpu:.1f} CPU s) of th_margin.sp at corner "
        f"{ctx['corner']}, wire_th={ctx['wire_th']:g}: rx_buf at the ctle's output common mode "
        f"from an ideal source, the lane's two th with their chains (Xckth_a/b "
        f"{chains['Xckth_a']}), "
        f"bank a's into a flash bank at code 16 (Xckc_a {chains['Xckc_a']}), bank b's into "
        f"{C_COMP * 1e15:g} fF a side, {len(LEVELS)} UIs of "
        f"levels; {info['edges']} hold edges ({info['edges_a']} of bank a); conduction above "
        f"{TH_COND_FRAC:g} of the on gds; the comparator clock rises "
        f"{info['fire_after_off_ps']:.1f} ps after t_off; the smallest overlap "
        f"{info['overlap_min_ps']:.2f} ps; th_bw_ghz: -3 dB of bank a's tracking hold node from "
        f"the buffer input (gain {h0:.3f} at {AC_F[0]:.0e} Hz) in th_margin_ac.sp, its gate at "
        f"vdd, bank b's at 0, comparators in reset, ngspice AC ({cpu_ac:.1f} CPU s); "
        f"r4 (bank a's ladder anchor) "
        f"{info['r4']:.4f} V; th_skew_*: {2 * info['edges']} device pairs (both sides of each "
        f"hold edge), held levels {info['skew_levels'][0]:.4f} to {info['skew_levels'][1]:.4f} V",
        f"th_ov_n_mv_*, th_ov_p_mv_*, th_ron_ohm_*, th_ov_gate_mv, th_ron_spread: bench/"
        f"th_margin.py th_margin_op.sp at corner {ctx['corner']}: operating point of three th "
        f"in track (ck at vdd {ctx['vdd']:g} V) at the held common mode {cm:.4f} V and "
        f"{SWING * 1e3:g} mV either side, {OP_VDS * 1e3:g} mV across each side, vth from "
        f"BSIM-CMG's op (@n...[vth] of nswp and npswp), Ron = {OP_VDS * 1e3:g} mV over the "
        f"side's current ({cpu_op:.1f} CPU s)"]
    return fig, prov


def standalone_ctx(corner, wdir, wire_th=None, spice=None):
    """A context like the blocks bench's, for runs outside signoff (development, the tests):
    the corner's header from the locked limits and the leaf cells of signoff/rafter.toml's
    library from spice (default spice/), written into wdir."""
    import tomllib
    spice = os.path.abspath(spice or os.path.join(ROOT, "spice"))
    with open(os.path.join(ROOT, "signoff", "rafter.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "rafter.toml"), "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    c = dict({x["name"]: x for x in lim["corner"]}[corner])
    c["params"] = dict(c["params"])
    if wire_th is not None:
        c["params"]["wire_th"] = wire_th
    wdir = os.path.abspath(wdir)
    os.makedirs(wdir, exist_ok=True)
    header = ngrun.write_corner_header(c, os.path.join(wdir, "header.spice"), "th_margin")
    netlist = os.path.join(wdir, "cells.spice")
    with open(netlist, "w") as f:
        for cell in cells:
            with open(os.path.join(spice, cell + ".sp")) as g:
                f.write(g.read() + "\n")
    return {"corner": corner, "vdd": c["vdd"], "wire_th": c["params"]["wire_th"],
            "header": header, "netlist": netlist, "parents": spice}


def _standalone(argv=None):
    """Development run outside signoff (standalone_ctx)."""
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-th", type=float)
    ap.add_argument("--out", required=True)
    ap.add_argument("--spice", help="folder of the leaf cells and parents (a variant under "
                    "trial; default spice/)")
    a = ap.parse_args(argv)
    ctx = standalone_ctx(a.corner, a.out, a.wire_th, a.spice)
    fig, prov = measure(ctx, ctx["header"].rsplit(os.sep, 1)[0])
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for p in prov:
        print("from: " + p)


if __name__ == "__main__":
    _standalone()
