"""The flash's second mode: the arithmetic that places its thresholds, selects its slicers and
adapts its taps, as integers, the one reference that rtl/ (the logic), model/ami/ (the model's
own training) and bench/ (the reach of each mode) are held to.

Why a second mode. In the first mode the seven comparators of a bank sit on their ladder taps,
k - 4 codes for comparator k (one code = one ladder step, 31.6 to 40.3 mV over the corners), and
the logic's DFE (rtl/rafter_dfe.sv) decides code >= K with K = floor(4.5 + h1 d1 + h2 d2): a
threshold moves only in whole codes, so the DFE changes no decision unless |h1| + |h2| exceeds
half a code. In the second mode the trims place the thresholds where the DFE wants them, to
within the trim DAC's resolution (5 to 7 mV a code near its middle, spice/sa_comp.sp):

  comparator  1      2       3        4       5       6       7
  role        E_lo   S0      S1       spare   S2      S3      E_hi
  target     -L_p  -(a+b)  -|a-b|    (0)    +|a-b|  +(a+b)   +L_p

with a = |h1|, b = |h2| (codes) and, for the error slicers, L_p = A + h1 d1' + h2 d2' the level
of the pattern (d, d[n-1], d[n-2]) = (+1, d1', d2') of the LMS's current phase p (below). The
four speculative slicers S0..S3 hold the four values h1 s1 + h2 s2 (s = +-1) in ascending
order, so that the seven thresholds still rise with k and therm2bin's count is still a
thermometer's: a decision "x above comparator k's threshold" is code >= k. The spare,
comparator 4, stays at its offset calibration's trim, the threshold 0: the decision without a
DFE, which nothing uses (it keeps the order between S1 <= 0 <= S2 for free, and a later
vertical eye scan can take it). Each comparator moves from its own tap (k - 4) by at most
about 1.5 codes (S0, S3 from +-2), within the trim's reach of about +-125 mV less its offset.

Placing a threshold (place()): a comparator's threshold against its trim code c is its tap
plus a shift s_k(c) that the DAC makes, monotonic and 2.7 times steeper at the ends than in the
middle. Its shape, U_TABLE, is the same for every comparator up to a scale (the fits' curves
agree within 0.3 to 2.4 % of their span, largest at the ends), and two points of its own fix
the scale of comparator k in circuit, each the code at which it toggles with the link partner
idle (zero input): z_k with the ladder off (the offset calibration: there the shift is 0 at z_k)
and L_k with the ladder live (the live-ladder calibration: the shift is 4 - k codes at L_k,
i.e. the threshold crosses 0). For a target V (codes) the shift wanted is
delta = V - (k - 4), and the code placed is the one whose table value lies nearest
  u* = U[z_k] + delta (U[L_k] - U[z_k]) / (4 - k).
Comparator 4 has no live point (its tap is 0) and is not placed. z_k and L_k are whole codes,
each the trim nearest its toggling point, so each is off by up to half a trim step; the
placement carries both errors and the table's shape error. What is left, per comparator and
corner, is printed by the logic bench and the lane (the threshold as placed, from the model's
curve at the placed code, less its target).

An h1 below one trim step: S0 and S1 (and S2 and S3) lie 2 min(a, b) apart, 2 |h1| with the
taps of this channel (5.6 mV at tt); each is placed to its nearest code on its own curve, so
the pair may land on one threshold or one step apart, and the DFE's h1 is whatever that
leaves: the mode places h1 within the trim resolution and no better.

Selecting a slicer (dfe_table()): for each history s = {d[n-1], d[n-2]} (bits, 1 for +1) the
DFE decides on the comparator whose threshold, as the logic holds it (its view V_k: k - 4 in
the first mode, its target in the second), lies nearest t(s) = h1 s1 + h2 s2, ties to the
higher index, with two virtual comparators at -4 and +4 codes (index 0: code >= 0, always 1;
index 8: never 1). In the first mode that is exactly K = clamp(floor(4.5 + t(s)), 0, 8), the
rule before the second mode existed. A comparator whose trim is on its way (the switch below)
is left out of the choice.

The switch without a gap (rtl/rafter_seq.sv, state SWITCH): the taps stand still; the
comparators move in three steps, S1 and S2 first (3 and 5, from -1 and +1 to -|a-b| and
+|a-b|), then S0 and S3 (2 and 6), then the error slicers (1 and 7), both banks together, so
that each moving comparator's threshold stays between its neighbours' old and new ones and the
code stays a thermometer's. Each step: the moving comparators leave the choice (their view is
marked invalid) and the DFE decides on the others; Lead word clocks later their trims change
(72 in the logic: its DFE's K table is refreshed by a scan, rtl/rafter_dfe.sv, and the
exclusion must be in the table before the trim moves);
CAL_SETTLE + 4 word clocks later (the trims' way to the codes, the 8:16 and the DFE's stage)
their view becomes the target and they join the choice again. Every word is decided all the
time, in the first mode's thresholds, then in a mix, then in the second mode's. The switch is
taken only when the first mode's taps leave the thresholds in order with room to move:
a + b < 2 codes and A > 2 (a + b) (then every L_p > a + b, E_hi above S3 and E_lo below S0);
otherwise training ends in the first mode (MODE.refused).

The sign-sign LMS on the error slicers (lms2_word()): the specification's rule,
  A += mu sgn(e_n) d_n,  h1 += mu sgn(e_n) d_(n-1),  h2 += mu sgn(e_n) d_(n-2),
with sgn(e_n) the error slicer's decision against A d_n + h1 d_(n-1) + h2 d_(n-2), taken only on
the samples whose own history matches the pattern at which the error slicers stand (pattern
filtering, as in "An 8.4mW/Gb/s 4-Lane 48Gb/s Multi-Standard-Compliant Transceiver in 40nm
Digital CMOS Technology", its DFE adaptation): in phase p, (d1', d2') = (bit 1, bit 0 of p), E_hi
stands at +L_p and serves the samples (+1, d1', d2'), E_lo at -L_p serves (-1, -d1', -d2'). E_hi
decides 1 when code >= 7, E_lo when code >= 1. Per word S = sum over the matched samples of
sgn(e) d_n (+1 for E_hi's one, -1 for its zero; -1 for E_lo's one, +1 for its zero), and
  A += mu S,  h1 += mu d1' S,  h2 += mu d2' S,   mu = 2^-shift codes.
Each phase lasts PHASE_WORDS words: the error slicers move to the new phase's +-L_p and the
first CAL_SETTLE + 4 words take no update. (In the logic, rtl/rafter_place.sv,
the error slicers' codes for a phase are placed during the phase before and take over at its
start, and the updates start CAL_SETTLE + 4 word clocks into it: from word 12 of 64 at
CAL_SETTLE = 8.) Each L_p rests at the median of its cluster, so A,
h1 and h2 rest at the four clusters' fit; every placed threshold follows the taps as they move
(the placement runs all the time in the second mode). The rest point is that of the error
slicers' placed thresholds, so it carries their placement error too (up to half a trim step,
2.5 to 3.5 mV near the middle of the DAC).

Numbers: taps and targets in the taps' format (signed, 10 fractional bits of a code: 1024 a
code); U_TABLE in 1/1024 of the curve's span from code 0 to 31. Every function below works on
Python ints as the logic's registers hold them.
"""

# The trim DAC's shape: U_TABLE[c] is the switching point at trim code c, relative to code 16,
# in 1/1024 of its span from code 0 to code 31 (falling with c: a higher code moves the
# switching point negative, spice/sa_comp.sp). Generated by table_from_fits() from the fits of
# tests/cases/model/rafter_rx_{tt,ss,ff}.ami (trim_sp at codes 0, 4, ..., 28, 31, each
# comparator's curve less its value at code 16 over its span, the mean over the 14 comparators
# and the three corners, linear between the fitted codes, as the model reads trim_sp); a test
# (tests/test_flash2.py) holds it to a fresh computation from those files.
U_TABLE = (
    541, 493, 444, 396, 347, 310, 273, 235, 198, 170, 142, 114, 86, 64, 43, 21,
    0, -21, -42, -64, -85, -113, -140, -168, -196, -233, -270, -307, -344, -390, -437, -483,
)

ROLE = {1: "E_lo", 2: "S0", 3: "S1", 4: "spare", 5: "S2", 6: "S3", 7: "E_hi"}
CODE = 1024                 # one code in the taps' format
VIRTUAL_LO = -4 * CODE      # index 0: code >= 0, always 1
VIRTUAL_HI = 4 * CODE       # index 8: code >= 8, never 1
PHASE_WORDS = 64            # words a phase of the LMS's pattern, settle words included
SWITCH_ORDER = ((3, 5), (2, 6), (1, 7))   # the switch's three steps
DIV_RECIP = {1: 65536, 2: 32768, 3: 21846}   # x / m as (x R_m) >> 16 (R_3 = ceil(2^16 / 3))


def table_from_fits(paths):
    """U_TABLE from fitted .ami files (each with trim_codes and trim_sp): see U_TABLE."""
    import re
    import numpy as np

    def arr(text, name):
        m = re.search(r"\(" + name + r" \(Usage In\) \(Type String\) \(Value \"([^\"]*)\"", text)
        if m is None:
            raise ValueError(f"no {name} in the file")
        return np.array([float(x) for x in m.group(1).split()])

    curves = []
    for p in paths:
        with open(p) as f:
            text = f.read()
        codes = arr(text, "trim_codes")
        sp = arr(text, "trim_sp").reshape(14, -1)
        i16 = int(np.nonzero(codes == 16)[0][0])
        rel = sp - sp[:, [i16]]
        norm = rel / (rel[:, [0]] - rel[:, [-1]])
        curves.append(np.array([np.interp(np.arange(32), codes, n) for n in norm]))
    mean = np.mean(np.concatenate(curves), axis=0)
    return tuple(int(round(1024 * v)) for v in mean)


def _div(x, m):
    """x / m for m in 1, 2, 3, floored, as (x R_m) >> 16."""
    return (x * DIV_RECIP[m]) >> 16


def targets(level, h1, h2, phase):
    """The second mode's target of comparators 1..7 but 4 (a dict), taps' format."""
    a, b = abs(h1), abs(h2)
    lp = level + (h1 if phase & 2 else -h1) + (h2 if phase & 1 else -h2)
    return {1: -lp, 2: -(a + b), 3: -abs(a - b), 5: abs(a - b), 6: a + b, 7: lp}


def switch_allowed(level, h1, h2):
    """The first mode's taps leave room for the second mode's thresholds (see the header)."""
    s = abs(h1) + abs(h2)
    return s < 2 * CODE and level > 2 * s


def place(k, z, live, v):
    """The trim code of comparator k (1..7 but 4) for the target v (taps' format), from its
    offset-calibration trim z and its live-ladder trim live (both 0..31)."""
    if k == 4 or not 1 <= k <= 7:
        raise ValueError("comparator 4 (the spare) and indices outside 1..7 are not placed")
    m = abs(4 - k)
    delta = v - (k - 4) * CODE
    w = _div(delta * (U_TABLE[live] - U_TABLE[z]), m)
    ustar = U_TABLE[z] * CODE + (w if k < 4 else -w)
    best = 0
    for c in range(1, 32):
        if abs(U_TABLE[c] * CODE - ustar) < abs(U_TABLE[best] * CODE - ustar):
            best = c
    return best


def dfe_table(views, h1, h2):
    """K[s] for s = {d[n-1], d[n-2]} = 0..3: the index 0..8 of the comparator whose view lies
    nearest t(s), ties to the higher index. views: {k: V_k or None (left out)} for k = 1..7.
    The logic (rtl/rafter_dfe.sv) computes it as a count of midpoints, which is this rule
    whenever the valid views ascend with k within the virtual ones (-4 .. +4 codes): as the
    first mode's, each switch step's and the second mode's views do while L_p >= |h1| + |h2|
    and L_p <= 4 codes."""
    cand = [(0, VIRTUAL_LO)] + [(k, views[k]) for k in range(1, 8) if views.get(k) is not None] \
        + [(8, VIRTUAL_HI)]
    table = []
    for s in range(4):
        t = (h1 if s & 2 else -h1) + (h2 if s & 1 else -h2)
        best_k, best_d = None, None
        for k, v in cand:
            d = abs(v - t)
            if best_d is None or d <= best_d:
                best_k, best_d = k, d
        table.append(best_k)
    return table


def first_mode_views():
    """V_k of the first mode: each comparator on its own tap, k - 4 codes."""
    return {k: (k - 4) * CODE for k in range(1, 8)}


def second_mode_views(level, h1, h2, phase):
    """V_k of the second mode: the targets, and the spare at 0."""
    v = targets(level, h1, h2, phase)
    v[4] = 0
    return v


def decide(codes, table, d1, d2):
    """The DFE's decisions on a run of codes (0..7) with the table K[s], from the history
    d1 = d[-1], d2 = d[-2] (0 or 1). Returns a list of 0/1."""
    out = []
    for c in codes:
        d = 1 if c >= table[2 * d1 + d2] else 0
        out.append(d)
        d1, d2 = d, d1
    return out


def lms2_sum(codes, decs, prev1, prev2, phase):
    """S of one word: codes[n], decs[n] (0/1) n = 0..15, prev1 = d[-1], prev2 = d[-2]."""
    p1, p2 = (phase >> 1) & 1, phase & 1
    s = 0
    hist = [prev2, prev1] + list(decs)
    for n, c in enumerate(codes):
        d, d1, d2 = hist[n + 2], hist[n + 1], hist[n]
        if d == 1 and d1 == p1 and d2 == p2:
            s += 1 if c >= 7 else -1
        elif d == 0 and d1 != p1 and d2 != p2:
            s += -1 if c >= 1 else 1
    return s


def lms2_update(taps, s, phase, shift):
    """taps = (level, h1, h2) in the accumulators' units (taps' format times 2^12: 2^-22 code);
    returns them after the word's update mu S (mu = 2^-shift codes)."""
    inc = s << (22 - shift)
    level, h1, h2 = taps
    return (level + inc,
            h1 + (inc if phase & 2 else -inc),
            h2 + (inc if phase & 1 else -inc))
