"""Tests of the lane bench's decision code (bench/decide.py) on synthetic streams."""
import numpy as np

import decide
import model_loop
import prbs


def _prbs7(n, state=0x7F):
    """n bits of PRBS7 as an array (bench/prbs.py's generator)."""
    return np.array(prbs.prbs7(n, state))


def _isi_codes(bits, h0=100.0, h1=50.0, h2=20.0, lag=5):
    d = 2.0 * bits - 1.0
    x = h0 * d.copy()
    x[1:] += h1 * d[:-1]
    x[2:] += h2 * d[:-2]
    codes = np.clip(np.floor(x / decide.LSB_MV + 4), 0, 7).astype(int)
    return codes[lag:]          # the capture starts lag bits late: codes[n] ~ bits[n + lag]


def test_align_finds_latency():
    bits = _prbs7(600)
    codes = _isi_codes(bits, lag=5)
    lag, corr, runner = decide.align(codes, bits, range(-20, 100))
    assert lag == 5
    assert corr > 2 * abs(runner)


def test_cross_check_dfe_opens_an_isi_channel():
    """The lane bench's Python DFE (model_loop.dfe_decisions, the cross-check of the logic's
    decisions) removes a post-cursor that closes the plain slicer's eye."""
    bits = _prbs7(800)
    codes = _isi_codes(bits, h0=60.0, h1=50.0, h2=20.0, lag=0)
    d = 2.0 * bits - 1.0
    h1 = 50.0 / decide.LSB_MV        # the taps in code units
    h2 = 20.0 / decide.LSB_MV
    dec, y = model_loop.dfe_decisions(codes[2:], h1, h2, (d[1], d[0]))
    assert np.sum(dec != bits[2:]) == 0
    # without the DFE the same stream has errors: the test can tell
    plain, _ = model_loop.dfe_decisions(codes[2:], 0.0, 0.0, (1, 1))
    assert np.sum(plain != bits[2:]) > 0


def test_cross_check_dfe_counts_errors_it_makes():
    bits = _prbs7(400)
    codes = np.where(bits == 1, 6, 1)
    codes[200] = 7 - codes[200]
    dec, _ = model_loop.dfe_decisions(codes, 0.0, 0.0, (1, 1))
    assert np.sum(dec != bits) == 1


def test_eye_height_of_a_known_waveform():
    bits = _prbs7(300)
    ui = decide.UI
    t = np.arange(0, 300 * ui, ui / 40)
    m = np.floor((t - 30e-12) / ui).astype(int)
    v = np.where(m >= 0, (2.0 * bits[np.clip(m, 0, 299)] - 1.0) * 0.1, -0.1)
    eye, dly, _ = decide.eye_height(t, v, bits, 20, 280, np.arange(0, 4 * ui, 1e-12))
    assert abs(eye - 0.2) < 1e-9
    assert 30e-12 < dly < 30e-12 + ui


def test_crossings_and_power():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.1)
    r = decide.crossings(t, v, 0.0, rising=True)
    assert len(r) == 5 and abs(r[1] - (200e-12 + 0.1 / (2 * np.pi * 5e9))) < 1e-13
    assert abs(decide.mean_power(t, np.full_like(t, 2e-3), 0, 1e-9) - 2e-3) < 1e-12


def test_capture_words_decodes_the_pins_gray_code():
    """The lane's pins carry the Gray code of each code (spice/therm2bin.sp); capture_words
    reads every slot's three pins half a word after ckw rises and decodes them as the logic
    does (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0)."""
    vdd = 0.7
    tw = decide.TW
    rng = np.random.default_rng(3)
    nwords = 12
    codes = rng.integers(0, 8, 8 * nwords)
    dt = tw / 64
    t = np.arange(0, nwords * tw, dt)
    wave = {"time": t, "v(ckw)": vdd * ((t % tw) < tw / 2)}
    for slot in range(4):
        for bi, bank in enumerate("ab"):
            g = codes[2 * slot + bi::8] ^ (codes[2 * slot + bi::8] >> 1)   # word w's code
            # word w's pins change 10 ps after ckw rises at w tw (held from there to the next)
            idx = np.clip(((t - 10e-12) // tw).astype(int), 0, nwords - 1)
            for b in range(3):
                wave[f"v(d{bank}{slot}_{b})"] = vdd * ((g[idx] >> b) & 1)
    ts, got = decide.capture_words(wave, vdd, t_settle=0.0)
    assert len(ts) >= nwords - 2
    w = np.clip(((ts - 10e-12) // tw).astype(int), 0, nwords - 1)   # the word held at each sample
    want = np.concatenate([codes[8 * k:8 * k + 8] for k in w])
    assert np.array_equal(got, want)
    assert len(set(w)) == len(w)                 # one sample a word: the test reads each word
    assert [decide.pins_to_code(g & 1, (g >> 1) & 1, g >> 2) for g in range(8)] == \
        [0, 1, 3, 2, 7, 6, 4, 5]
