"""The blocks bench's eye-width check (bench/reach_frontend.py phase_eye_check: the
model's eye over sampling phases against the transistors', at the bench channel and at the
harder channel of bench/channel_hard.sp) and those channels.

- the channels' SDD21 by sdd21_db: the bench channel's is bench/channel.sp's measured figure
  (the convention is channel_check's), the stub loses more at 6 GHz than the step and stays a
  low-loss channel, its loss rising with frequency;
- static_run's deck is a clocked front-end deck (transistor_run's) with only the clock sources
  changed: the chains' inputs held (th a tracks, th b holds) and the breakpoint source on a
  node of its own;
- phase_eye's figures: the model against a copy of its own output is exact (no error in
  height or width: the pad pulse's least squares, the eyes and the widths agree); the same
  output seen through a wider averaging window (a longer aperture of the held node) has a
  lower eye of the same width, and a lagging copy the same eye later (a lag is no width
  error).

The ngspice runs are AC of passive channels (well under a second each); the model runs are
the synthetic parameter set of tests/cases/ami/ (made up, not a fit of the design).
"""
import re
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "ami"
AMI = CASES / "synthetic_rx.ami"
PULSE = CASES / "synthetic_pulse.txt"


def test_channel_sdd21(tmp_path):
    import fit_decks
    import reach_frontend as R
    run = fit_decks.Runner(str(tmp_path))
    bench = R.sdd21_db(run, "channel", "sdd_bench")
    stub = R.sdd21_db(run, "channel_stub", "sdd_stub")
    step = R.sdd21_db(run, "channel_step", "sdd_step")
    # bench/channel.sp's comment: -4.48 dB at 1 GHz, -15.98 at 6 (bench/channel_check.py)
    assert bench[0] == pytest.approx(-4.48, abs=0.05)
    assert bench[2] == pytest.approx(-15.98, abs=0.05)
    # bench/channel_hard.sp's comment: stub -0.49 / -1.57 / -3.62 dB, step -0.54 / -1.24 / -1.64
    assert stub == pytest.approx([-0.49, -1.57, -3.62], abs=0.02)
    assert step == pytest.approx([-0.54, -1.24, -1.64], abs=0.02)
    assert stub[0] > stub[1] > stub[2] > -6.0          # low loss, falling towards the notch
    assert stub[2] < step[2]                           # the harder of the two at 6 GHz
    assert R.HARD_CHANNEL == "channel_stub"


def test_hard_channels_are_the_bench_lines_parts():
    text = (REPO / "bench" / "channel_hard.sp").read_text()
    bench = (REPO / "bench" / "channel.sp").read_text()
    t_line = re.search(r"(?m)^T1 .*$", bench).group(0)
    for name in ("channel_stub", "channel_step"):
        body = re.search(rf"(?ms)^\.subckt {name}_line a b vss$(.*?)^\.ends", text).group(1)
        assert t_line in body                                        # the same bulk delay
        assert len(re.findall(r"(?m)^X\d .* channel_sec$", body)) == 2
        assert re.search(r"(?m)^Cac \w+ b 100n$", body)              # the same board capacitor
        assert all("rel=10" in ln for ln in body.splitlines() if ln.startswith("T"))
        assert re.search(rf"(?m)^\.subckt {name} tp tn rp rn vss$", text)


def _decks(monkeypatch, tmp_path):
    """The decks transistor_run and static_run write (not run)."""
    import fit_decks
    import reach_frontend as R
    decks = {}

    class Stop(Exception):
        pass

    def capture(self, tag, deck):
        decks[tag] = deck
        raise Stop

    monkeypatch.setattr(fit_decks.Runner, "run", capture)
    ctx = {"corner": "tt", "header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    run = fit_decks.Runner(str(tmp_path))
    bits = [0, 1] * 20
    with pytest.raises(Stop):
        R.transistor_run(ctx, run, 2, 0.6e-15, bits)
    with pytest.raises(Stop):
        R.static_run(ctx, run, "st", "channel_stub", 0.6e-15, bits)
    return decks["reach_n2"], decks["st"]


def test_static_deck_is_the_clocked_deck_with_its_clocks_held(monkeypatch, tmp_path):
    clocked, static = _decks(monkeypatch, tmp_path)
    assert "Vck0 ck0 0 {vdd}" in static and "Vck180 ck180 0 0" in static
    keep = [ln for ln in static.splitlines() if re.search(r"\bkeep\b", ln) and not ln.startswith("*")]
    assert len(keep) == 2 and keep[0].startswith("Vkeep keep 0 PULSE(") and keep[1] == "Rkeep keep 0 1k"

    def body(deck):
        out = []
        for ln in deck.splitlines():
            if ln.startswith(("*", ".include", ".save", ".tran", "write", "Vck", "Vkeep", "Rkeep",
                              "Xtx", "Xch")):
                continue
            out.append(ln)
        return out
    # the front end, the two th and their chains, the transmitter's and the channel's places
    assert body(clocked) == body(static)
    assert re.search(r"(?m)^Xch txp txn padp padn 0 channel_stub$", static)
    assert re.search(r"(?m)^Xth[ab] bufp bufn ck[ab] ", static)


TAU_PS = 40.0


def _synthetic_run(so, tmp_path, window_ps):
    """A 'transistor run' made of the synthetic model's own GetWave output on the synthetic pulse:
    the pad wave and, as the held node, that output averaged over a window of window_ps (0: as
    it is)."""
    import ami_run
    import prbs
    import reach_frontend as R
    ts_p, ui, pulse = ami_run.read_pulse(PULSE)
    # the synthetic pulse through a one-pole low-pass of TAU_PS (a lossier channel: its eye,
    # 77 of 83 ps open as it is, then has edges that a window of a few picoseconds moves)
    a = np.exp(-ts_p / (TAU_PS * 1e-12))
    from scipy.signal import lfilter
    pulse = lfilter([1 - a], [1, -a], ami_run.read_pulse(PULSE)[2])
    pp = ami_run.write_pulse(str(tmp_path / "slow_pulse.txt"), ts_p, ui, pulse,
                             ["synthetic pulse through a one-pole low-pass (tests/test_phase_eye.py)"])
    bits = prbs.prbs7(R.NBITS)
    res = ami_run.run_getwave(so, str(AMI), pp, bits)
    wave = ami_run.pad_wave(pulse, ts_p, ui, bits, res["si"])
    t = res["t"]
    held = res["v"]
    k = int(round(window_ps * 1e-12 / res["si"]))
    if k > 1:
        # a causal average over k samples (the held node following the buffer through a window)
        held = np.convolve(held, np.ones(k) / k)[:len(held)]
    return {"t": t, "pad": wave[:len(t)], "held": held, "cpu": 0.0}, bits


def test_phase_eye_of_the_model_against_itself(so, tmp_path):
    import reach_frontend as R
    tr, bits = _synthetic_run(so, tmp_path, 0)
    r = R.phase_eye(tr, bits, "self", "synthetic", so, str(AMI), str(tmp_path))
    assert not r["with_bank"]
    assert r["resid"] < 1e-5                               # the pulse back from the pad wave
    assert r["model"] == pytest.approx(r["eye"], rel=2e-3)
    assert r["model_width"] == pytest.approx(r["width"], abs=0.5e-12)
    assert r["model_delay"] == pytest.approx(r["delay"], abs=1e-12)


WINDOWS_PS = (0, 8, 16, 24)


def test_a_wider_window_lowers_the_eye_and_a_lag_moves_it(so, tmp_path):
    """The held node seen through a wider averaging window (a longer aperture): a lower eye at
    every step, its width within a picosecond (on this smooth wave the window sets the height,
    not the width, as in the transistors, where the tracking hold node's eye is as wide as the
    buffer output's); the held node 5 ps behind the buffer (the hold's RC lag): the same eye and
    width, the best delay 5 ps later, so a lag is no width error."""
    import reach_frontend as R
    rows = []
    for w in WINDOWS_PS:
        tr, bits = _synthetic_run(so, tmp_path, w)
        r = R.phase_eye(tr, bits, f"w{w}", "synthetic", so, str(AMI), str(tmp_path))
        rows.append(r)
    eyes = [r["eye"] for r in rows]
    assert all(b < a for a, b in zip(eyes, eyes[1:]))
    assert all(abs(r["width"] - rows[0]["width"]) <= 1e-12 for r in rows)
    tr, bits = _synthetic_run(so, tmp_path, 0)
    tr["held"] = np.interp(tr["t"] - 5e-12, tr["t"], tr["held"])
    r = R.phase_eye(tr, bits, "lag", "synthetic", so, str(AMI), str(tmp_path))
    assert r["eye"] == pytest.approx(rows[0]["eye"], rel=2e-3)
    assert r["width"] == pytest.approx(rows[0]["width"], abs=0.5e-12)
    assert r["delay"] - rows[0]["delay"] == pytest.approx(5e-12, abs=0.5e-12)
    assert r["model_delay"] == rows[0]["model_delay"]
    assert r["model_width"] - r["width"] == pytest.approx(0.0, abs=0.5e-12)
