"""Statistical eye and bit error rate of the RAFTER model (bench and test side, Python).

What it computes: the error rate of the receiver as the model describes it (model/ami/README.md)
on the bench channel's PRBS7, with the logic's trims and DFE taps, Gaussian noise at the ADC
input and Gaussian jitter of the sampling clock, at any sampling phase.

Equations (all voltages differential):

    u(t)        the noise-free buffer output of the settled PRBS7 wave (one period of 127 UI,
                rafter_buffer_period: sample k at k ts on the pulse file's axis), linear between
                its samples, as the model's holds take it.
    t_m         = phi + m UI + delta_m: the instant at which code m is held; bank b(m) = m mod 2
                (comparators 0..6 for even m, 7..13 for odd m); code m decides sent bit
                n(m) = m + latency (rafter_latency). delta_m the clock's jitter.
    held_m      = g (u(t_m) + e_in) + e_h,   g = th_gain, e_in ~ N(0, sigma_in^2) (the noise at
                the ADC input, in volts at the buffer output), e_h ~ N(0, noise_hold^2).
    c_k         = [held_m + e_c,k > L_b,k],  L_b,k = thr + sp(trim) of comparator k of bank b
                (rafter_level_mv at the logic's trims), e_c,k ~ N(0, noise_comp^2).
    code_m      = therm2bin(c_1..c_7); the logic decides d[n] = 1 when code_m >= K_m,
                K_m = K[h], h = 2 d[n-1] + d[n-2] the DFE's history (bits), from the DFE's
                table K[0..3] (rtl/rafter_dfe.sv, model/flash2.py dfe_table): in the first mode
                (no table given) K = clamp(floor(4.5 + h1 s[n-1] + h2 s[n-2]), 0, 8), s = 2 d - 1,
                the taps in code units as the registers hold them; in the second mode the
                table of the second mode's views (comparators 2, 3, 5, 6 placed at the
                speculative thresholds h1 s1 + h2 s2), given with the levels at the placed
                trims. The same equations hold in both modes: only the levels and K differ.

Assumptions and method:
  1. Each decision's noise (e_in, e_h, e_c) and jitter are drawn on their own (white), as the
     model's GetWave draws them, so that the decisions are a Markov chain on the DFE's history
     h = (d[n-1], d[n-2]) (four states): from h, d[n] = 1 with probability P1(m, h). The chain
     is run over whole periods of 254 codes from the true history until it repeats itself (a
     period moves no probability by more than 1e-15), which gives pi_m(h), the probability of
     history h at code m in the steady state. Error propagation through the DFE (a wrong d[n-2]
     moves K by 2 h2) is therefore in the estimate; log10_ber(propagation=False) gives the
     estimate with the previous decisions taken as correct (pi_m = 1 on the true history).
  2. No bubbles: with a clean thermometer code (c_k = 1 for k <= j), code >= K if and only if
     c_K = 1, so comparator K of the bank alone decides. A bubble needs a second comparator,
     one ladder step (about 36 mV at the held node) from the first, to flip against its own
     noise (4 to 6 mV rms): its neighbours' flips through therm2bin's majority are neglected.
     K = 0 decides 1 whatever the code, K = 8 decides 0.
     Not so in the second mode (majority=True): its speculative slicers S0, S1 (comparators 2,
     3) and S2, S3 (5, 6) lie 2 |h1| apart (2 to 6 mV with this channel's taps), within the
     comparators' noise, and therm2bin's cleanup t_K = MAJ(c_(K-1), c_K, c_(K+1)) decides: the
     code is >= K when two of the three comparators around K say 1 (c_0 = 1, c_8 = 0; those
     further out taken as settled, as above). The three decisions are taken as independent,
     each with the whole sigma of equation 3 (the noise at the ADC input and the hold's, which
     the three share, are 7 to 11 % of sigma^2 on the committed fits: their correlation is
     left out), so that P(t_K = 1) = p_a p_b q_c + p_a q_b p_c + q_a p_b p_c + p_a p_b p_c,
     p_j = Q((L_j - held) / sigma), q = 1 - p. tests/test_ber.py holds it to GetWave's counts in
     the second mode at each corner (test_second_mode_eye_agrees_with_getwave_counts).
  3. e_in, e_h, e_c are independent and Gaussian, so that comparator K decides wrong with

        P(m, h, delta) = Q( s[n] (g u(phi + m UI + delta) - L_b(m),K(h)) / sigma ),
        sigma^2 = (g sigma_in)^2 + noise_hold^2 + noise_comp^2,

     Q the Gaussian tail (P = 1 or 0 by the sign when sigma = 0; 1/2 at a tie).
  4. The jitter delta ~ N(0, (sigma_j UI)^2), clipped at +-UI/2 as the model's GetWave clips it
     (25 sigma at 0.02 UI). The integral over delta is a sum over cells of width sigma_j UI / 8
     covering all of -UI/2..UI/2 (not only +-8 sigma_j: the tails beyond 8 sigma hold 1.2e-15
     of the jitter and reach the edges of the eye, which would put a floor of about 1e-15 under
     an estimate held to 1e-12), each cell weighted by its Gaussian mass w_i and P taken at its
     centre:

        P(m, h)  = sum_i w_i P(m, h, delta_i),   sum_i w_i = 1,
        BER(phi) = 1 / 254 sum_{m=0}^{253} sum_h pi_m(h) P(m, h),

     over two PRBS7 periods (254 codes), so that every bit of the pattern is decided by both
     banks (127 is odd: bit n and bit n + 127 fall in different banks).
  5. The count of a long run (count_stats): mean N BER and, since a DFE's errors are not
     independent, the variance from the same chain, sum_m mu_m (1 - mu_m) + 2 sum_m sum_k
     (P(e_m, e_m+k) - mu_m mu_m+k) over lags k up to 32 codes, scaled to N bits; the
     time-domain check holds GetWave's count within 3 of its standard deviations.

Everything is summed in the log domain (log Q from scipy.special.log_ndtr, logsumexp), so the
estimate does not underflow; an estimate below FLOOR_LOG10 is returned as that floor with
floored = True (never -inf).
"""
import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

PERIOD = 127
CODES = 2 * PERIOD          # both banks decide every bit of the pattern once
FLOOR_LOG10 = -300.0        # below: printed as this floor (a double's normal range ends at 1e-308)
JITTER_CELLS_PER_SIGMA = 8
LN10 = math.log(10.0)


def prbs7_bits(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as bench/prbs.py: n bits 0/1."""
    r = seed & 0x7F
    out = np.empty(n, dtype=int)
    for i in range(n):
        b = ((r >> 6) ^ (r >> 5)) & 1
        r = ((r << 1) | b) & 0x7F
        out[i] = b
    return out


def quantised(tap):
    """A tap as the logic's register holds it (signed, 10 fractional bits of a code)."""
    return round(float(tap) * 1024) / 1024


def dfe_threshold(h1, h2, s1, s2):
    """K = clamp(floor(4.5 + h1 s1 + h2 s2), 0, 8) of rtl/rafter_dfe.sv (s = +-1 arrays)."""
    return np.clip(np.floor(4.5 + quantised(h1) * s1 + quantised(h2) * s2), 0, 8).astype(int)


class StatEye:
    """The model's statistical eye at one corner.

    buf: the noise-free buffer output over one PRBS7 period (V, at ts); ts, ui (s); th_gain;
    levels: the 14 comparator levels (V at the held node) at the logic's trims; latency (code
    m decides sent bit m + latency); h1, h2: the logic's taps (codes); noise_hold, noise_comp
    (V rms); sigma_in: noise at the ADC input (V rms at the buffer output); jitter_ui: rms
    jitter of the sampling clock (UI). from_model() fills these from the sample API."""

    def __init__(self, buf, ts, ui, th_gain, levels, latency, h1, h2, noise_hold, noise_comp,
                 sigma_in, jitter_ui, table=None, majority=False):
        self.buf = np.asarray(buf, dtype=float)
        self.ts, self.ui, self.g = float(ts), float(ui), float(th_gain)
        if len(self.buf) != int(round(PERIOD * ui / ts)):
            raise ValueError(f"the buffer period has {len(self.buf)} samples, not 127 UI of ts")
        self.levels = np.asarray(levels, dtype=float)
        if self.levels.shape != (14,):
            raise ValueError("levels: 14 comparator levels expected")
        self.latency = int(latency)
        self.h1, self.h2 = float(h1), float(h2)
        self.noise_hold, self.noise_comp = float(noise_hold), float(noise_comp)
        self.sigma_in, self.jitter_ui = float(sigma_in), float(jitter_ui)
        self.sigma = math.sqrt((self.g * self.sigma_in) ** 2 + self.noise_hold ** 2
                               + self.noise_comp ** 2)
        bits = prbs7_bits(PERIOD)
        m = np.arange(CODES)
        n = m + self.latency
        s = 2 * bits - 1
        self.sent = s[n % PERIOD]                          # s[n(m)] of code m
        self.m = m
        # the four histories h = 2 a + b of the DFE, a = d[n-1], b = d[n-2] (bits): their K
        # and, for each code, the level of comparator K of its bank (K = 0, 8: none)
        bank = m % 2
        if table is None:
            self.k_h = np.array([dfe_threshold(self.h1, self.h2, 2 * (h >> 1) - 1,
                                               2 * (h & 1) - 1) for h in range(4)]).reshape(4)
        else:
            self.k_h = np.array([int(k) for k in table], dtype=int)
            if self.k_h.shape != (4,) or np.any((self.k_h < 0) | (self.k_h > 8)):
                raise ValueError(f"table: four comparator indices 0..8 expected, got {table}")
        self.table = None if table is None else [int(k) for k in self.k_h]
        self.majority = bool(majority)
        self.level_h = np.array([self.levels[bank * 7 + min(max(int(k), 1), 7) - 1]
                                 for k in self.k_h])                       # (4, CODES)
        # the true history of each code (the sent bits before it)
        sb = (self.sent > 0).astype(int)
        self.true_h = 2 * np.roll(sb, 1) + np.roll(sb, 2)
        self._jitter_grid()

    @classmethod
    def from_model(cls, sample_model, trims, h1, h2, sigma_in, jitter_ui, table=None,
                   majority=False):
        """From an open model/ami_run.py SampleModel: its buffer period, facts and latency, and
        its comparators' levels at the given trims (set on it); table: the DFE's K per history
        (None: the first mode's floor rule of h1, h2)."""
        s = sample_model
        for i, c in enumerate(trims):
            s.set_trim(i, int(c))
        s.set_cal(0)
        s.set_idle(0)
        levels = [s.level_mv(i) * 1e-3 for i in range(14)]
        return cls(s.buffer_period(), s.fact("ts"), s.fact("ui"), s.fact("th_gain"), levels,
                   s.latency(), h1, h2, s.fact("noise_hold"), s.fact("noise_comp"), sigma_in,
                   jitter_ui, table=table, majority=majority)

    def with_noise(self, sigma_in=None, noise_comp=None):
        """The same eye (levels, table, taps) with another noise at the ADC input or another
        comparator noise."""
        return StatEye(self.buf, self.ts, self.ui, self.g, self.levels, self.latency, self.h1,
                       self.h2, self.noise_hold,
                       self.noise_comp if noise_comp is None else noise_comp,
                       self.sigma_in if sigma_in is None else sigma_in, self.jitter_ui,
                       table=self.table, majority=self.majority)

    def decision_eye(self, phase):
        """The decision eye at a phase, noise and jitter off: each code's held value g u(phase
        + m UI) against the level of the comparator that decides it from its true history
        (K[h] of its bank); (eye, lowest held - level over sent 1s, lowest level - held over
        sent 0s, codes decided by a comparator), V at the comparator inputs. eye is the sum of
        the two: the vertical opening that the deciding thresholds leave, negative when a code
        is decided wrong. Codes with K = 0 or 8 (decided without a comparator) are left out."""
        gu = self.g * self.u(phase + self.m * self.ui)
        k = self.k_h[self.true_h]
        sel = (k >= 1) & (k <= 7)
        if not np.any(sel):
            raise ValueError("no code is decided by a comparator (K = 0 or 8 throughout)")
        lv = self.level_h[self.true_h, self.m]
        d = (gu - lv)[sel]
        s = self.sent[sel]
        lo1 = float(np.min(d[s > 0])) if np.any(s > 0) else float("inf")
        lo0 = float(np.min(-d[s < 0])) if np.any(s < 0) else float("inf")
        return lo1 + lo0, lo1, lo0, int(np.sum(sel))

    def _jitter_grid(self):
        sj = self.jitter_ui * self.ui
        if sj <= 0:
            self.delta = np.zeros(1)
            self.logw = np.zeros(1)
            return
        step = sj / JITTER_CELLS_PER_SIGMA
        half = int(math.ceil(0.5 * self.ui / step))
        centres = np.arange(-half, half + 1) * step
        lo = np.maximum((centres - step / 2) / sj, -0.5 * self.ui / sj)
        hi = np.minimum((centres + step / 2) / sj, 0.5 * self.ui / sj)
        # log of the cell's mass Phi(hi) - Phi(lo), from the near tail (no cancellation)
        a = np.where(centres <= 0, lo, -hi)            # the far edge, mirrored to the left tail
        b = np.where(centres <= 0, hi, -lo)
        la, lb = log_ndtr(a), log_ndtr(b)
        logw = lb + np.log1p(-np.exp(np.minimum(la - lb, 0.0)))
        # the clipped tails (beyond +-UI/2) are held at the clip, in the end cells
        tail = log_ndtr(-0.5 * self.ui / sj)
        logw[0] = np.logaddexp(logw[0], tail)
        logw[-1] = np.logaddexp(logw[-1], tail)
        logw -= logsumexp(logw)
        self.delta, self.logw = centres, logw

    def u(self, t):
        """The buffer output at times t (s, any), periodic, linear between samples."""
        x = np.asarray(t, dtype=float) / self.ts
        n = len(self.buf)
        fl = np.floor(x)
        f = x - fl
        i = np.mod(fl.astype(np.int64), n)
        return self.buf[i] * (1 - f) + self.buf[(i + 1) % n] * f

    def log_p(self, margin):
        """log P(error) = log Q(margin / sigma), elementwise."""
        margin = np.asarray(margin, dtype=float)
        if self.sigma > 0:
            return log_ndtr(-margin / self.sigma)
        with np.errstate(divide="ignore"):
            return np.where(margin > 0, -np.inf, np.where(margin < 0, 0.0, math.log(0.5)))

    def log_wrong(self, phase):
        """log P(d[n] wrong | history h) for the 254 codes and the four histories: (CODES, 4),
        the jitter summed (equation 4 of the docstring)."""
        t = phase + self.m[:, None] * self.ui + self.delta[None, :]
        gu = self.g * self.u(t)                                      # (CODES, cells)
        out = np.empty((CODES, 4))
        for h in range(4):
            k = int(self.k_h[h])
            if k == 0 or k == 8:           # decides 1 (K = 0) or 0 (K = 8) whatever the code
                wrong = (self.sent < 0) if k == 0 else (self.sent > 0)
                out[:, h] = np.where(wrong, 0.0, -np.inf)
                continue
            if self.majority:
                out[:, h] = logsumexp(self._log_wrong_majority(gu, k) + self.logw[None, :],
                                      axis=1)
                continue
            z = self.sent[:, None] * (gu - self.level_h[h][:, None])
            out[:, h] = logsumexp(self.log_p(z) + self.logw[None, :], axis=1)
        return out

    def _log_wrong_majority(self, gu, k):
        """log P(wrong) at each code and jitter cell when comparator k's decision goes through
        therm2bin's bubble cleanup t_k = MAJ(c_(k-1), c_k, c_(k+1)) (c_0 = 1, c_8 = 0; the
        comparators further out taken as settled): with p_j = P(c_j = 1) = Q((L_j - held) /
        sigma), the three decisions independent, P(t_k = 1) = p_a p_b q_c + p_a q_b p_c +
        q_a p_b p_c + p_a p_b p_c (q = 1 - p), each term summed in the log domain (no
        cancellation); wrong is t_k = 1 for a sent 0 and t_k = 0 for a sent 1."""
        bank = (self.m % 2)[:, None]
        lp, lq = [], []
        for j in (k - 1, k, k + 1):
            if j <= 0 or j >= 8:             # the virtual ends: c_0 = 1, c_8 = 0
                one = j <= 0
                lp.append(np.full(gu.shape, 0.0 if one else -np.inf))
                lq.append(np.full(gu.shape, -np.inf if one else 0.0))
                continue
            lv = self.levels[bank * 7 + j - 1]                      # (CODES, 1)
            lp.append(self.log_p(lv - gu))                         # P(c_j = 1): held above
            lq.append(self.log_p(gu - lv))
        (pa, pb, pc), (qa, qb, qc) = lp, lq
        with np.errstate(invalid="ignore"):
            one = logsumexp(np.stack([pa + pb + qc, pa + qb + pc, qa + pb + pc, pa + pb + pc]),
                            axis=0)
            zero = logsumexp(np.stack([qa + qb + pc, qa + pb + qc, pa + qb + qc, qa + qb + qc]),
                             axis=0)
        return np.where(self.sent[:, None] > 0, zero, one)

    def history(self, lw, periods=50, tol=1e-15):
        """The probabilities pi[m, h] of the DFE's history at each code in the steady state:
        the decisions are a Markov chain on h (each decision's noise and jitter drawn on their
        own), d[n] = 1 with probability P1(m, h); iterated over whole periods of 254 codes from
        the true history until a period moves no probability by more than tol."""
        pw = np.exp(lw)
        # P(decide 1 | h): a wrong 1 for a sent 0; a right one (1 - P(wrong)) for a sent 1
        p1 = np.where(self.sent[:, None] > 0, -np.expm1(lw), pw)
        pi = np.zeros(4)
        pi[self.true_h[0]] = 1.0
        hist = np.empty((CODES, 4))
        for _ in range(periods):
            start = pi.copy()
            for m in range(CODES):
                hist[m] = pi
                a1 = pi * p1[m]
                a0 = pi - a1
                # new h = 2 d[n] + a, a = d[n-1] = h >> 1
                pi = np.array([a0[0] + a0[1], a0[2] + a0[3], a1[0] + a1[1], a1[2] + a1[3]])
            if np.max(np.abs(pi - start)) <= tol:
                break
        return hist

    def count_stats(self, phase, lags=32):
        """(mean, variance) a bit of the number of errors that a long run counts at phase, from
        the Markov chain of history(): the errors of a DFE come in clusters (a wrong d[n] moves
        the thresholds of the next two bits), so the count's variance exceeds its mean (a
        Poisson count's); covariances up to `lags` codes apart:
            Var = sum_m mu_m (1 - mu_m) + 2 sum_m sum_k (P(e_m, e_m+k) - mu_m mu_m+k)."""
        lw = self.log_wrong(phase)
        pw = np.exp(lw)
        p1 = np.where(self.sent[:, None] > 0, -np.expm1(lw), pw)
        pi = self.history(lw)
        mu = np.sum(pi * pw, axis=1)
        var = float(np.sum(mu * (1 - mu)))
        wrong_bit = (self.sent < 0).astype(int)       # the bit a wrong decision takes
        for m in range(CODES):
            j = np.zeros(4)
            e = pi[m] * pw[m]
            for h in range(4):                        # the history after a wrong d[m]
                j[2 * wrong_bit[m] + (h >> 1)] += e[h]
            for k in range(1, lags + 1):
                q = (m + k) % CODES
                var += 2 * (float(np.dot(j, pw[q])) - mu[m] * mu[q])
                a1 = j * p1[q]
                a0 = j - a1
                j = np.array([a0[0] + a0[1], a0[2] + a0[3], a1[0] + a1[1], a1[2] + a1[3]])
        return float(np.mean(mu)), var / CODES

    def log10_ber(self, phase, propagation=True):
        """(log10 BER, floored) at a sampling phase (s on the pulse file's axis; code m held at
        phase + m UI by bank m mod 2). propagation: the DFE's history as the Markov chain
        (history()); False: the previous decisions correct (the true history)."""
        lw = self.log_wrong(phase)
        with np.errstate(divide="ignore"):
            if propagation:
                terms = np.log(self.history(lw)) + lw
            else:
                terms = lw[self.m, self.true_h]
            total = logsumexp(terms) - math.log(CODES)
        v = total / LN10
        if not np.isfinite(v) or v < FLOOR_LOG10:
            return FLOOR_LOG10, True
        return float(v), False

    def bathtub(self, phases, propagation=True):
        """log10 BER (floored) at each phase: an array."""
        return np.array([self.log10_ber(p, propagation)[0] for p in phases])

    def phase_at(self, phase0, side, log10_target, step):
        """The first phase from phase0 on one side (-1 early, +1 late), on a grid of step, at
        which log10 BER reaches log10_target; the grid point nearer the target of the two that
        bracket it. Raises ValueError if none within one UI."""
        prev_p, prev_v = phase0, self.log10_ber(phase0)[0]
        if prev_v >= log10_target:
            raise ValueError(f"log10 BER {prev_v:.3g} at the phase itself is above the target")
        i = 1
        while i * step <= self.ui + 1e-18:
            p = phase0 + side * i * step
            v = self.log10_ber(p)[0]
            if v >= log10_target:
                return (p, v) if abs(v - log10_target) <= abs(prev_v - log10_target) else (prev_p, prev_v)
            prev_p, prev_v = p, v
            i += 1
        raise ValueError(f"log10 BER does not reach {log10_target} within one UI")


def noise_provenance(noise, sigma_in, sigma_in_from, g=None):
    """The provenance of each term of the eye's sigma, one line each: noise, the fit's noise
    dict (bench/fit_decks.py simulate()'s "noise": the measured noise_hold from fit_hnoise's
    .noise, noise_comp from fit_cnoise's seeded transient with its deck, seed, decisions and
    95 % interval, the analytic figures beside them); sigma_in (V rms at the buffer output) and
    what it is (sigma_in_from); g the th_gain that refers it to the held node."""
    c = noise["comp"]
    lines = [
        f"noise_hold {1e3 * noise['noise_hold']:.3f} mV rms: {noise['from_hold']} (sqrt(kT/C) "
        f"{1e3 * noise['noise_hold_ktc']:.3f} mV beside it, not used)",
        f"noise_comp {1e3 * noise['noise_comp']:.3f} mV rms (95 % interval "
        f"{1e3 * c['noise_comp_ci'][0]:.3f} to {1e3 * c['noise_comp_ci'][1]:.3f} mV; the largest "
        f"comparator {c['noise_comp_max_name']} {1e3 * c['noise_comp_max']:.3f} mV): "
        f"{noise['from_comp']}; deck fit_cnoise.sp, seed {c['seed']}, {c['decisions']} "
        f"decisions ({c['cycles']} cycles of 7 comparators); the analytic estimate "
        f"{1e3 * noise['noise_comp_estimate']:.3f} mV beside it, not used",
        f"noise at the ADC input {1e3 * sigma_in:.3f} mV rms at the buffer output"
        + (f" ({1e3 * g * sigma_in:.3f} mV at the held node, th_gain {g:.4f})" if g else "")
        + f": {sigma_in_from}"]
    return lines


def bits_for_errors(ber, errors=150, minimum=4000):
    """Bits to count so that the expected number of errors is `errors` (>= 100 errors likely:
    the Poisson count of mean 150 is below 100 with probability 1e-5)."""
    return max(int(math.ceil(errors / ber)), minimum)


def count_check(errors, expected, variance, z=3.0):
    """(passes, (E - lambda) / sqrt(variance)): the count within z standard deviations of its
    expected value (variance: count_stats()' variance a bit times the bits; a Poisson count's
    variance is its mean)."""
    if expected <= 0:
        return errors == 0, 0.0
    d = (errors - expected) / math.sqrt(variance)
    return abs(d) <= z, d


# GetWave's switches of the receiver's decisions (model/ami/rafter_params.def, where the model
# has them): rx 1 (decide as the receiver), train 0 (at once with the trims and taps given, as
# the logic's frozen taps do), flash2 0 or 1 (the first or the second mode). A model without
# them decides as the receiver in the first mode whenever trim is given, and has no second
# mode. In the second mode trim is the offset calibration's trims and live_i the live-ladder
# calibration's: GetWave places the trims itself (model/flash2.py place) from them and the taps
# and level given (dfe_h1_code, dfe_h2_code, dfe_level_code).
SWITCHES = ("rx", "train", "flash2")
MODE2_LEAVES = ("flash2", "dfe_level_code") + tuple(f"live_{i}" for i in range(14))


def declared_leaves(ami_text):
    """The names of the Model_Specific In leaves an .ami text declares."""
    import re
    return set(re.findall(r"\((\w+)\s+\(Usage In\)", ami_text))


def getwave_off_overrides(ami_path):
    """AMI_Init overrides for GetWave's output wave with no DFE (the buffer output, as the eye
    checks read it): rx 0 (sign decisions with the volt taps, 0 by default) where the model
    declares rx; none for a model without it (its GetWave decides only with trim given)."""
    with open(ami_path) as fh:
        return {"rx": 0} if "rx" in declared_leaves(fh.read()) else {}


# the GetWave settings of the error-rate check (model/ami/README.md, AMI_GetWave)
def getwave_leaves(trims, h1, h2, sigma_in, jitter_ui, phase, level=None, live=None,
                   declared=()):
    """The .ami leaves for a GetWave run that decides as the statistical eye assumes (receiver
    decisions at the trims and code taps, the same noise and jitter, the given phase in [0, UI)).
    declared: the leaves the model's .ami declares (declared_leaves); where it has SWITCHES,
    they are set to decide at once as the receiver, in the first mode, or with level and live
    given, in the second (trims then the offset calibration's: GetWave places them; raises
    ValueError for a model without the second mode)."""
    more = {}
    if level is not None:
        miss = [n for n in MODE2_LEAVES + SWITCHES if n not in declared]
        if miss or live is None:
            raise ValueError("GetWave cannot decide in the second mode: the model declares no "
                             + ", ".join(miss) if miss else "no live-ladder trims given")
        more.update({f"live_{i}": ("Integer", int(c), "live-ladder trim") for i, c in
                     enumerate(live)})
        more["dfe_level_code"] = ("Float", float(level), "the data level in code units")
    if all(n in declared for n in SWITCHES):
        more.update({"rx": ("Integer", 1, "decide as the receiver"),
                     "train": ("Integer", 0, "decide at once with the trims and taps given"),
                     "flash2": ("Integer", 0 if level is None else 1, "the flash's mode")})
    return {**more,
        "trim": ("String", [int(c) for c in trims], "comparator trim codes 0..31, index 0..13"),
        "dfe_h1_code": ("Float", float(h1), "GetWave DFE tap 1 in code units (with trim)"),
        "dfe_h2_code": ("Float", float(h2), "GetWave DFE tap 2 in code units (with trim)"),
        "noise_in": ("Float", float(sigma_in), "GetWave decisions: rms noise at the ADC input, V"),
        "jitter_ui": ("Float", float(jitter_ui), "GetWave decisions: rms sampling jitter, UI"),
        "phase": ("Float", float(phase), "hold instant in the UI, s"),
    }


def split_phase(phase, ui):
    """(GetWave phase in [0, UI), delay in UI of the pad wave) so that GetWave's decision n at
    p + n UI is held by bank m mod 2 for the code m of the statistical eye at phase + m UI: an odd
    number of whole UIs in phase swaps the banks, which a one-UI delay of the wave swaps back."""
    j = math.floor(phase / ui)
    p = phase - j * ui
    if p >= ui:
        p, j = p - ui, j + 1
    return p, (1 if j % 2 else 0)


def getwave_check(so, ami_path, pulse_path, workdir, trims, h1, h2, sigma_in, jitter_ui, phase,
                  nbits, seed=1, samples_per_call=None, level=None, live=None):
    """GetWave (pyibis-ami's AMI_Init, then AMI_GetWave through ctypes) of nbits of PRBS7 from
    the pulse file, deciding at phase with the trims, taps, noise and jitter (level and live
    given: in the second mode, trims the offset calibration's; getwave_leaves); returns its
    PRBS7 checker's counts (model/ami_run.py checker_counts) and the CPU seconds."""
    import os
    import ami_run
    ts, ui, _ = ami_run.read_pulse(pulse_path)
    p, delay_ui = split_phase(phase, ui)
    with open(ami_path) as fh:
        text = fh.read()
    leaves = getwave_leaves(trims, h1, h2, sigma_in, jitter_ui, p, level=level, live=live,
                            declared=declared_leaves(text))
    leaves["seed"] = ("Integer", int(seed), "noise seed")
    text = ami_run.add_leaves(text, leaves)
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"check_{p * 1e15:.0f}fs_delay{delay_ui}_seed{seed}.ami")
    with open(path, "w") as fh:
        fh.write(text)
    n = ami_run.samples_per_ui(ui, ts)
    bits = prbs7_bits(nbits)
    r = ami_run.run_getwave(so, path, pulse_path, bits, samples_per_call=samples_per_call,
                            delay_samples=delay_ui * n)
    return r["checker"], r["cpu_getwave"], path


def time_domain_checks(eye, so, ami_path, pulse_path, workdir, trims, phase, targets, seed=1,
                       level=None, live=None):
    """The statistical eye against the model's own GetWave: for each (side, log10 target), the
    phase out from `phase` at which the estimate reaches the target (phase_at, steps of ts/8),
    a GetWave run there (getwave_check, eye's taps, noise and jitter) of enough bits for 150
    expected errors, and its count against the chain's mean and variance (count_check, 3
    standard deviations). Returns a list of dicts; ok is False for a count outside, for a
    checker that lost its lock (its count is then not one unbroken lock), or for a target that
    no phase within a UI reaches (phase None, reason given). level (code units) and live (the
    live-ladder trims): the eye is the second mode's (its table) and GetWave decides in the
    second mode (getwave_leaves), trims then the offset calibration's, from which GetWave places
    its comparators as the logic does."""
    checks = []
    for side, target in targets:
        try:
            p, vp = eye.phase_at(phase, side, target, eye.ts / 8)
        except ValueError as e:       # no such phase: a miss, with its reason
            checks.append({"side": side, "target": target, "phase": None, "ok": False,
                           "reason": str(e), "cpu": 0.0})
            continue
        mu, var = eye.count_stats(p)
        nbits = bits_for_errors(mu)
        cnt, cpu, _ = getwave_check(so, ami_path, pulse_path, workdir, trims, eye.h1, eye.h2,
                                    eye.sigma_in, eye.jitter_ui, p, nbits, seed=seed,
                                    level=level, live=live)
        lam, v = mu * cnt["bits"], var * cnt["bits"]
        ok, z = count_check(cnt["errors"], lam, v) if cnt["bits"] > 0 else (False, float("nan"))
        checks.append({"side": side, "target": target, "phase": p, "log10": vp,
                       "bits": cnt["bits"], "errors": cnt["errors"], "expected": lam,
                       "sd": math.sqrt(v), "z": z, "fano": var / mu, "lost": cnt["lost"],
                       "ok": bool(ok and cnt["lost"] == 0), "cpu": cpu,
                       "reason": "" if ok else "count beyond 3 standard deviations"})
    return checks
