"""Measurement of the RAFTER lane bench: captured codes, alignment, eye, energy.

The lane's codes are decided by the logic itself (rtl/rafter_core in Verilator, through
bench/model_loop.py); this module only captures them from the transistor waveforms, aligns them
with the sent PRBS7 and measures the eye and the power.
"""
import numpy as np

UI = 1.0 / 12e9          # one bit at 12 GBd
TW = 8 * UI              # one word clock period (1.5 GHz)
LSB_MV = 36.0            # nominal threshold step at the ADC input at tt (ref_ladder taps 18 mV apart);
                         # the lane bench takes each run's own step from its ladder taps

# The lane's code pins carry the Gray code g of each code n (spice/therm2bin.sp: b2 b1 b0 =
# g2 g1 g0); the logic decodes it (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1,
# n0 = g2 ^ g1 ^ g0), and so does every reader of the transistor codes. GRAY2BIN[g] = n.
GRAY2BIN = (0, 1, 3, 2, 7, 6, 4, 5)


def pins_to_code(b0, b1, b2):
    """The code of the three pins (0/1 each) of one slot, decoded as the logic decodes it."""
    return GRAY2BIN[int(b0) + 2 * int(b1) + 4 * int(b2)]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def capture_words(wave, vdd, t_settle):
    """Sample da*/db* half a word after each ckw rising edge; return (times, codes).

    codes is a flat array in time order a0 b0 a1 b1 a2 b2 a3 b3 per word (blocks.md), each the
    code 0..7 decoded from the pins' Gray code (pins_to_code).
    """
    t = wave["time"]
    rises = crossings(t, wave["v(ckw)"], vdd / 2, rising=True)
    rises = rises[(rises > t_settle) & (rises + TW / 2 < t[-1])]
    if len(rises) < 4:
        raise RuntimeError(f"only {len(rises)} word clock edges after settling: ckw does not run")
    per = np.diff(rises)
    if np.any(np.abs(per - TW) > 0.05 * TW):
        raise RuntimeError(f"word clock period off: {per.min()*1e12:.1f}..{per.max()*1e12:.1f} ps")
    ts = rises + TW / 2
    codes = []
    for tsample in ts:
        word = []
        for slot in range(4):
            for bank in "ab":
                bits = [np.interp(tsample, t, wave[f"v(d{bank}{slot}_{b})"]) > vdd / 2 for b in range(3)]
                word.append(pins_to_code(*bits))
        codes.extend(word)
    return ts, np.array(codes)


def align(codes, txbits, lags):
    """Latency (in bits) at which the codes correlate best with the sent bits.

    codes[n] is taken as the decision on sent bit n + lag, for each lag in lags (a window
    shorter than the PRBS7 period, so that the answer is unique). Returns (lag, corr, runner_up)
    with runner_up the best correlation more than three bits away from the chosen lag (the
    neighbours carry the channel's ISI).
    """
    x = codes - 3.5
    res = []
    for lag in lags:
        lo = max(0, -lag)
        hi = min(len(codes), len(txbits) - lag)
        if hi - lo < 64:
            continue
        b = 2.0 * txbits[lo + lag:hi + lag] - 1.0
        res.append((float(np.mean(x[lo:hi] * b)), lag))
    if not res:
        raise RuntimeError("no lag leaves 64 bits to correlate")
    res.sort(reverse=True)
    corr, lag = res[0]
    runner = max((c for c, l in res if abs(l - lag) > 3), default=0.0)
    return lag, corr, runner


def eye_height(t, v, txbits, first, last, delays):
    """Vertical eye opening of v (lowest 1 minus highest 0) at its best delay.

    Bit m is taken at t = delay + m UI for m in [first, last). Returns (eye, best_delay, eyes).
    """
    m = np.arange(first, last)
    b = txbits[first:last].astype(bool)
    eyes = np.empty(len(delays))
    for k, dly in enumerate(delays):
        s = np.interp(dly + m * UI, t, v)
        eyes[k] = s[b].min() - s[~b].max()
    k = int(np.argmax(eyes))
    return float(eyes[k]), float(delays[k]), eyes


def mean_power(t, p, t0, t1):
    """Mean of p(t) over [t0, t1] by the trapezoid rule."""
    sel = (t >= t0) & (t <= t1)
    tt, pp = t[sel], p[sel]
    if len(tt) < 10:
        raise RuntimeError("too few points for the power window")
    return float(np.trapezoid(pp, tt) / (tt[-1] - tt[0]))
