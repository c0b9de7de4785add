# The model against the transistors over channel length (front end only)

`make reach-frontend` (bench/reach_frontend.py; not in CI) runs, at tt, the bench channel of
bench/channel.sp with fewer of its 20 RLGC sections (the same 500 ps lossless T line and 100 nF
board capacitors; each section is about 0.8 dB of the bench line's 16 dB at 6 GHz), driven by
bench/tx.sp with 163 bits of PRBS7, into the transistor front end as the lane connects it
(rx_term, ctle, rx_bias, rx_buf, the two track-and-holds with their clock chains on the ideal
6 GHz phases, the comparators as their input capacitance). The eye is that of the buffer
output (lowest 1 minus highest 0 at the best delay) over one whole PRBS7 period (bits 24 to
150); the width is the run of delays, 0.5 ps apart, about the best one over which that eye is
open. The model runs on the pad pulse of the same transient (least squares of the pad wave on
the sent symbols; residual 1 to 1.7 mV rms) through AMI_Init and AMI_GetWave, DFE off, over the
same bits, once with the ctle's large-signal curve (ctle_x, ctle_y) and once without it (the
linear ctle: the model before the curve). The blocks bench runs the same check at 2 sections
(`eye_short_mv`, `model_eye_short_mv`, `model_eye_short_error_pct` and the widths; about 15 CPU
seconds at tt).

The model's ctle now has a swing-dependent boost (ctle_bank, ctle_env_x, ctle_env_lp,
ctle_env_release; model/fit.py fit_ctle_bank, the comment before it, and FrontEnd::process in
model/ami/rafter_rx.cpp): its tables are the first section below. The sections after it are
those of the static curve after ctle_ir (ctle_x, ctle_y), the form before the bank, kept as
the record of why the bank was made; the curve stays an optional parameter of the model but
model/fit.py no longer writes it. When a model has large-signal parameters (the bank or the
curve), the table's "large-signal" column is the model as it is and "linear" the same model
with them taken out.

## The swing-dependent bank

Form (equations in model/fit.py, before fit_ctle_bank, and in model/ami/rafter_rx.cpp): with
x the pad wave, h_0 = ctle_ir and h_1 .. h_(K-1) the bank's filters, G0 the sum of ctle_ir,
u_j = h_j * x; l[n] = a_lp l[n-1] + (1 - a_lp) x[n]; E[n] = max(|u_0[n] - G0 l[n]|, a_rel E[n-1]);
the ctle output is sum_j w_j(E) u_j with w_j the hat functions of the breakpoints ctle_env_x
(below the first, ctle_ir alone; beyond the last, the last filter alone). The fit (fit_ctle
alone): a_lp of 0.5 UI, a_rel of 16 UI; one filter and one breakpoint a level of fit_ctle's
drive (50, 100, 200, 300, 400, 500 mV), the breakpoint the mean envelope over that level's
bits, the filter the least-squares FIR of 192 taps (6 UI; ctle_ir's taps beyond) from the pads
to the transistors' ctle output over those bits; the 50 mV level's filter is ctle_ir itself,
so that K = 6 and ctle_bank holds five filters. Init's impulse response is the linear one
(ctle_ir x buffer slope x buf_ir) as before; a wave whose envelope stays below the first
breakpoint passes the old model bit for bit (tests/test_frontend_short.py).

Made by a run of the code committed as 08046c4 (run just before
that commit; the commit differs from the run's code only in comments, a function's name and a
printed label): `.venv/bin/python bench/reach_frontend.py --corner tt --out build/reach_tt
--jobs 2` (the recipe of `make reach-frontend`, run directly as before), then `--corner ss` and
`--corner ff` with `--sections 2 20`, one after the other (at most two ngspice runs at once). The
model at each corner is tests/cases/model/rafter_rx_CORNER.ami (the committed fit of the CI run)
with the bank fitted in the same run (fit_cap, fit_ac, fit_ctle of bench/fit_decks.py; model/fit.py
fit_ctle_bank on that model's own ctle_ir).

The bank's fit (|H| of each level's filter at 6 GHz, ctle_ir's first; breakpoints; the ctle
output's rms error over fit_ctle's wave with ctle_ir alone and with the bank):

| corner | \|H\| at 6 GHz, 50 / 100 / 200 / 300 / 400 / 500 mV | breakpoints, mV | rms error, mV: linear / bank |
|---|---|---|---|
| tt | 4.53 / 3.58 / 2.39 / 1.92 / 1.39 / 1.24 | 151, 349, 659, 905, 1499, 1718 | 349.8 / 33.7 |
| ss | 2.59 / 2.22 / 1.56 / 1.36 / 0.99 / 0.86 | 114, 260, 525, 670, 1091, 1364 | 243.5 / 27.1 |
| ff | 5.34 / 4.03 / 2.63 / 2.09 / 1.54 / 1.36 | 178, 405, 786, 1048, 1721, 2039 | 464.6 / 35.3 |

At tt, every length:

| sections | section loss at 6 GHz, dB | pad peak, mV | transistors' eye, mV | model, linear ctle, mV (error %) | model, bank, mV (error %) | eye width, ps: transistors / linear / bank | ngspice CPU s |
|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 406 | 144.2 | 104.4 (-27.6) | 126.2 (-12.5) | 77.5 / 12.0 / 63.0 | 10.8 |
| 2 | 1.6 | 375 | 171.1 | 137.6 (-19.6) | 153.7 (-10.2) | 79.0 / 16.0 / 71.0 | 8.6 |
| 5 | 4.0 | 354 | 200.2 | 163.0 (-18.6) | 171.6 (-14.3) | 76.0 / 22.5 / 69.5 | 14.0 |
| 10 | 8.0 | 330 | 153.7 | 166.2 (+8.2) | 171.8 (+11.8) | 73.5 / 35.0 / 69.0 | 13.8 |
| 20 | 16.0 | 291 | 99.5 | 97.9 (-1.7) | 99.5 (-0.1) | 63.5 / 62.0 / 63.5 | 17.3 |

Best delays (transistors / bank / linear): 633.0 / 595.5 / 598.0 ps at 0 sections, 648.5 / 611.5
/ 613.5 at 2, 674.5 / 634.5 / 635.5 at 5, 678.5 / 675.5 / 674.5 at 10, 774.5 / 759.5 / 758.5 at 20.

At ss and ff, 2 and 20 sections:

| corner | sections | pad peak, mV | transistors' eye, mV | model, linear ctle, mV (error %) | model, bank, mV (error %) | eye width, ps: transistors / linear / bank |
|---|---|---|---|---|---|---|
| ss | 2 | 412 | 146.3 | 46.1 (-68.5) | 138.8 (-5.1) | 52.5 / 39.0 / 41.0 |
| ss | 20 | 317 | 97.2 | 103.7 (+6.8) | 97.7 (+0.6) | 57.0 / 55.5 / 56.5 |
| ff | 2 | 340 | 234.5 | 163.9 (-30.1) | 224.8 (-4.1) | 73.5 / 23.0 / 72.5 |
| ff | 20 | 261 | 110.9 | 109.0 (-1.7) | 106.9 (-3.6) | 62.5 / 62.0 / 62.0 |

The blocks bench's check (bench/reach_frontend.py short_channel, run alone on the tt run's
model and netlist, the same run): `model_eye_short_error_pct` = 10.18 (153.71 against
171.13 mV; `model_eye_short_linear_error_pct` 19.58), widths 71 against 79 ps.

The bench channel the lane's way (the same run; model/ami_run.py run_getwave and
model_eye over the lane's bits 64 to 319 of bench/rafter_bench.py tx_bits, on the committed
pulse file tests/cases/model/channel_CORNER.txt), the committed model against it with the bank:

| corner | committed model, mV | with the bank, mV | change |
|---|---|---|---|
| tt | 100.04 | 101.64 | +1.6 % |
| ss | 103.09 | 97.32 | -5.6 % |
| ff | 110.46 | 108.31 | -2.0 % |

The sample API's eye (model/ami_run.py SampleModel eye_mv, the periodic front end) at tt:
99.92 mV committed, 101.77 mV with the bank; at ss 103.09 and 97.32 mV. AMI_GetWave's CPU time
over those 328 bits: 0.021 s committed, 0.026 / 0.038 / 0.031 s with the bank at tt / ss / ff
(two or three filters of ctle_ir's length a sample where ctle_ir alone was one).

What it says:

- At the short channels the bank halves the model's error at tt (2 sections: -19.6 % to
  -10.2 %; 0 sections -27.6 % to -12.5 %) and brings the eye's width from 12 to 22 ps to 63 to
  71 ps against the transistors' 76 to 79 ps; at ss and ff at 2 sections the error falls from
  -68.5 % and -30.1 % to -5.1 % and -4.1 %.
- At the bench channel the model stays at the transistors' (tt -0.1 %, ss +0.6 %, ff -3.6 %).
  The lane's way, the model's eye moves by +1.6 % at tt and -2.0 % at ff, within 5 % of the
  committed model's; at ss it moves by -5.6 %, beyond 5 %, towards the transistors' (the
  committed ss model was 6.8 % above them on the same front-end check). The lane itself was not
  run.
- Not closed: at 5 and 10 sections at tt the error is -14.3 % and +11.8 % (the linear ctle's
  was -18.6 % and +8.2 %): between the breakpoints the output is a blend of two filters, and
  the envelope is one number for a wave of any spectrum. The model's eye is also still 35 to
  40 ps earlier than the transistors' at short channels at tt (15 ps at 20 sections), as the
  linear ctle's was; the bank does not change that (its cause was not looked for here). At ss
  and ff at 2 sections the bank's eye is narrower than the transistors' (41 against 52.5 ps at
  ss), the widths' error that is left.

Forms tried (design-time numpy checks at tt, not kept, of the same form's equations, on the
transistor runs and the fit_ctle wave of the run of 4a7691e below, whose transistors' eyes are this
table's; the eye error at 0 / 2 / 5 / 10 / 20 sections): two filters, ctle_ir at the 50 mV
breakpoint and the 400 mV level's filter at its own, +7.4 / -0.1 / -12.6 / +10.8 / -0.8 %, or
with the 500 mV level's filter +14.1 / +1.8 / -11.0 / +12.0 / -0.7 % (52 mV rms on fit_ctle's
wave either way): which one filter is kept moves the error at 0 sections by 7 points, so the
choice would be made on the table it is checked against; three filters (ctle_ir, 200 and
500 mV) +7.8 / -0.5 / -11.8 / +12.5 / +0.4 % (33 mV rms); all five filters fitted at once by
least squares over the whole wave with the envelope's weights -2.7 / -6.4 / -15.4 / +9.9 /
+3.2 % (29 mV rms), which puts the bench channel's eye 3 % above the transistors'. The bank of
one filter a level, each fitted on its own level's bits, is kept: no choice in it is made on
the table, and it holds the bench channel best (-0.1 %). Releases of 4 and 64 UI in place of
16: the error at 2 sections -12.6 and -14.3 %, at 20 sections -1.5 and +0.2 % (tt).

## The static curve (before the bank): table at tt

Made by a run at tt of the code committed as 4a7691e (run just
before that commit): `.venv/bin/python bench/reach_frontend.py --corner tt --out build/reach
--jobs 2`, the recipe of `make reach-frontend` run directly (the target's venv stamp is older
than requirements.txt in that tree, and make would have reinstalled the venv). The header
and cells were written by the script from the locked tt corner and signoff/rafter.toml. The
model is tests/cases/model/rafter_rx_tt.ami (the committed fit of the CI run) with the ctle's
curve fitted in the same run (fit_cap, fit_ac, fit_ctle of bench/fit_decks.py; model/fit.py
fit_ctle_curve on that model's own ctle_ir): linear output up to 2265 mV in fit_ctle, knots
0, 227, 453, ... 2265 mV to 0, 227, 290, 398, 487, 534, 555, 621, 621, 672, 672 mV; the ctle
output's rms error over fit_ctle's wave 350 mV linear, 140 mV with the curve.

| sections | section loss at 6 GHz, dB | pad peak, mV | transistors' eye, mV | model, linear ctle, mV (error %) | model, ctle curve, mV (error %) | eye width, ps: transistors / linear / curve | ngspice CPU s |
|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 406 | 144.2 | 104.4 (-27.6) | 102.7 (-28.8) | 77.5 / 12.0 / 12.0 | 10.9 |
| 2 | 1.6 | 375 | 171.1 | 137.6 (-19.6) | 137.3 (-19.8) | 79.0 / 16.0 / 15.5 | 10.7 |
| 5 | 4.0 | 354 | 200.2 | 163.0 (-18.6) | 162.0 (-19.1) | 76.0 / 22.5 / 22.5 | 13.6 |
| 10 | 8.0 | 330 | 153.7 | 166.2 (+8.2) | 166.2 (+8.2) | 73.5 / 35.0 / 35.5 | 15.3 |
| 20 | 16.0 | 291 | 99.5 | 97.9 (-1.7) | 97.9 (-1.7) | 63.5 / 62.0 / 62.0 | 15.0 |

Best delays (transistors / model): 633.0 / 598.5 ps at 0 sections, 648.5 / 613.5 at 2, 674.5 /
636.0 at 5, 678.5 / 674.5 at 10, 774.5 / 758.5 at 20.

The bench channel the lane's way (the same run): the committed pulse file
tests/cases/model/channel_tt.txt and the lane's 328 bits (bench/rafter_bench.py tx_bits) through
model/ami_run.py run_getwave and model_eye over bits 64 to 319: 100.04177 mV at 759.0 ps for
tests/cases/model/rafter_rx_tt.ami and the same, to the fifth decimal of a mV, with the curve.

## What the curve's table says

- At the bench channel (20 sections) the curve changes the model's eye by less than 0.1 mV
  (97.9 mV either way, transistors 99.5 mV): the samples that set the eye stay on the curve's
  identity segment (|u| below 227 mV), as the curve is meant to leave the model there.
- At short channels the model's eye is 19 to 29 % under the transistors' and far narrower in
  time (12 to 22 ps open against 76 to 79 ps), and the curve does not change that. The model's
  ctle output with the curve follows the transistors' peaks (its overshoot at each edge comes
  down from 1.1 to 1.6 V to about 0.55 V, the transistors' 0.5 to 0.7 V, at 2 sections), but what
  sets the model's eye is the bit after an edge: there the linear ctle_ir rings back (its
  complex poles) to about 110 mV where the transistors' ctle sits at about 200 mV (2 sections,
  pattern 0 0 1 1, the worst 1 of the model). A memoryless curve passes that small value
  unchanged; in the transistors the compressed edge put less energy into the ctle's resonance,
  so it rings back less. That is the compression of the boosted high-frequency content that
  the Wiener form leaves out (model/fit.py, the comment before fit_ctle_curve), and it is where
  the timing margin from the model at a short channel is pessimistic.
- The model's eye is also about 35 ps earlier than the transistors' at short channels and
  16 ps at the bench channel (best delays above), and the transistors' buffer output shows the
  track-and-holds' release glitches, for which the model has no term.

## Where the rest of the error is (design-time numpy checks on the same runs, not kept)

These were run once at tt on the transient waves of the table's run (build/reach), in a scratch
script that is not part of the project; they are what the next form of the model would start
from, not figures of the model.

- The model's buffer (buf_x/buf_y, buf_ir) driven by the transistors' own ctle output gives the
  transistors' buffer eye within 10 % and its width within 2.5 ps at every length (0 sections:
  152.8 mV, 77.0 ps against 144.2 mV, 77.5 ps; 2: 166.2 / 171.1 mV; 5: 180.2 / 200.2 mV; 10:
  175.9 / 153.7 mV; 20: 103.2 / 99.5 mV). The short-channel error is the ctle's, not the
  buffer's.
- A static curve on the pads before ctle_ir (Hammerstein) compresses the low frequencies too:
  eyes of 15 to 77 mV, far worse at every length. ctle_ir split into a one-pole low-pass part
  of its DC gain and the rest, the curve on the rest alone: no better than the curve after
  ctle_ir (within 2 % of its eyes).
- An amplitude-dependent gain of that high-frequency rest with memory (gain 1 / sqrt(1 +
  (e / c)^2), e a peak envelope of it with 10 UI release, c 0.8 V, the split at 0.5 UI; the
  best of a coarse grid on fit_ctle's wave, 89 mV rms there) brings the eyes to +6.2 % at 0
  sections, -8.7 % at 2, -19.3 % at 5, +10.6 % at 10, -1.2 % at 20, the widths to 20.5, 24.5,
  33, 55 and 62 ps. The transistors' ctle lowers its boost while the swing is large, which a
  memoryless curve cannot do; even that form leaves the eye far narrower than the transistors'
  at short channels.
- What the transistors' ctle does with amplitude, from fit_ctle's blocks (a least-squares FIR
  of 192 taps from the pads to the ctle output over each level's 40 bits, ctle_ir's tail
  after them): |H| at 6 GHz 4.29 at 50 mV, 3.58 at 100, 2.39 at 200, 1.92 at 300, 1.39 at 400,
  1.24 at 500 mV (ctle_ir: 4.53), at 1 GHz 0.86 to 0.82 throughout (ctle_ir 0.87). The boost
  falls from 14.8 dB to about 3.5 dB as the swing grows, while the low frequencies stay. The
  400 mV FIR in place of ctle_ir gives the transistors' eye at 0 and 2 sections (-0 % and -5 %,
  72 and 73 ps wide), the 50 mV one at the bench channel (-1 %, 63 ps).
- A form that follows it (a prototype, not in the model): the ctle output as a weighted sum of
  those seven FIRs (ctle_ir and the six levels'), the weights linear in a slow measure of the
  high-frequency swing (the peak envelope, 16 UI release, of ctle_ir less a one-pole low-pass of
  its DC gain at 0.5 UI, applied to the pads), the envelope's breakpoints the mean envelope of
  each fit_ctle level; everything fitted from fit_ctle alone. Its ctle output is 34 mV rms from
  the transistors' over fit_ctle's wave (the curve: 140 mV), and its eyes against the table's
  transistor runs are -12 % at 0 sections, -10 % at 2, -14 % at 5, +12 % at 10, +0 % at 20,
  64, 71, 69, 69 and 64 ps wide (transistors 78, 79, 76, 74, 64 ps). That is the next form for
  the model's ctle: seven filters and an envelope in GetWave and in the sample API's periodic
  front end (two periods, for the envelope's steady state), and a new parameter set, beyond
  this change.

## The eye width over sampling phases

Read on clocked decks at design time, the model's eye came out 8.5 to 16 ps wider than the
transistor front end's on a held-out channel, and within 0.5 ps of it at the bench channel. On
the circuits with the transmission-gate th of 14 fF (6ca5226, merged in 2d4ed72) the
short-channel check's deck (transistor_run: the two th clocked on the bench's ideal 6 GHz
phases) gives, at the bench channel at tt, a buffer-output eye 17 ps open against the model's
63 ps: its eye over delays is cut 4.5 ps after its best delay by a glitch that the model does
not have. What the glitch is, and why it is no eye of the receiver, was measured at design time
(scripts not kept; the transistor decks are those of bench/reach_frontend.py with the
channels of bench/channel_hard.sp and 163 bits of PRBS7, the model the committed
tests/cases/model/rafter_rx_CORNER.ami with its bank):

- **The glitch.** A th holds at its clock's fall (at -1.5 ps modulo the UI on the bench's
  time axis); the other th's clock rises 6 ps later (50 % points; bench/th_margin.py's gap
  between the banks, 4.7 ps in CI, is the switches') and its hold capacitor, still at the
  value of the bit before, is connected to the buffer output. The buffer output less the model's
  (same pad wave), regressed at each instant after the hold on the step between the two bits
  (u(t_(n-1)) - u(t_n)): 0.35 of that step at 13 ps after the hold, 0.19 at 21 ps, 0.04 at
  31 ps, none a UI later; the residual falls from 33 to 1.6 mV rms at 13 ps (bench channel,
  tt). It comes after the hold, so the held value does not carry it; a receiver holding at
  another phase has it after its own hold. A clocked deck's eye over delays is therefore not
  the eye over sampling phases wherever the glitch falls inside the eye.
- **The eye over sampling phases, measured.** Ten clocked decks a channel, the th clocks
  shifted by a tenth of a UI each (0 to 75 ps), the held value of each th 10 ps after each
  hold (5 or 20 ps: the same edges), each deck's holds assigned to the bits at its
  phase and the next and the one before: the held eye over phases, its edges interpolated
  linearly between the phases, is open 745.9 to 808.8 ps (63.0 ps) at the bench channel and
  621.4 to 681.0 ps (59.5 ps) at the stub channel, tt. One deck with the chains' inputs held
  (th a tracking throughout, th b holding: bench/reach_frontend.py static_run) gives, as the
  eye of th a's node over delays, 747.5 to 810.5 (63.0) and 623.0 to 682.0 ps (59.0) edge to
  edge (open_width, which counts the open delays, prints 63.5 and 59.5): within 0.5 ps of the
  ten phases, 1.6 ps later (the hold's lag). At ss and ff the same: ten phases 55.8 / 45.7 ps
  (ss) and 62.2 / 74.3 ps (ff) at the bench / stub channel, the static deck 55.5 / 45.5 and
  62.0 / 74.0 ps edge to edge (the same design-time runs at ss and ff). That deck is the
  blocks bench's check (phase_eye_check), one deck a channel; the ten phases are not in CI
  (ten decks a channel).
- **The model against it** (the static deck's eye of th a's node, the model's buffer output
  on the pad pulse of the same deck; width error = model - transistors):

| corner | channel | SDD21 at 6 GHz, dB | transistors: eye mV / width ps | model: eye mV (error %) / width ps | width error, ps |
|---|---|---|---|---|---|
| tt | bench (20 sections) | -15.98 | 104.6 / 63.5 | 100.3 (-4.1) / 63.0 | -0.5 |
| tt | stub (channel_stub) | -3.62 | 224.6 / 59.5 | 216.3 (-3.7) / 57.0 | -2.5 |
| tt | step (channel_step) | -1.64 | 168.4 / 76.5 | 155.3 (-7.8) / 70.5 | -6.0 |
| ss | bench | -15.98 | 98.4 / 56.0 | 97.8 (-0.6) / 56.0 | 0.0 |
| ss | stub | -3.62 | 171.7 / 46.0 | 150.4 (-12.4) / 43.0 | -3.0 |
| ss | step | -1.64 | 149.4 / 51.5 | 140.0 (-6.3) / 43.5 | -8.0 |
| ff | bench | -15.98 | 105.7 / 62.5 | 101.8 (-3.7) / 61.5 | -1.0 |
| ff | stub | -3.62 | 180.6 / 74.5 | 140.9 (-22.0) / 74.5 | 0.0 |
| ff | step | -1.64 | 219.5 / 76.5 | 203.6 (-7.2) / 72.5 | -4.0 |

  (ngspice CPU s a static deck: 9.3 to 14.9.) Over sampling phases the model is not wider
  than the transistors on these channels: it is as wide at the bench channel (within 1 ps)
  and narrower by up to 3 ps at the stub, 8 ps at the step (pessimistic, not optimistic). The
  wider model read before is what the clocked deck's glitch does to the transistors' width.

Where the rest is (the same runs, numpy on the static decks' waves): the model's buffer
(buf_x, buf_y, buf_ir) driven by the transistors' own ctle output gives the transistors'
held-node width within 0.5 ps at every corner and channel above (tt 63.5 / 60.0 / 76.5 ps
against 63.5 / 59.5 / 76.5; ss 56.5 / 46.0 / 51.0 against 56.0 / 46.0 / 51.5; ff 62.5 /
74.5 / 76.5 against 62.5 / 74.5 / 76.5) and its height within 4 %, while the model's own ctle
(the bank) has the ctle output's width short by 0.5 / 2.0 / 6.5 ps at tt, 0.5 / 3.0 / 11.0 at
ss, 0.5 / -0.5 / 4.0 at ff (bench / stub / step) and its height short by up to 23 % (ff,
stub: 281 against 366 mV). What is left is the equaliser's large-signal behaviour, not the
buffer's or the hold's.

The blocks bench's check (bench/reach_frontend.py phase_eye_check, its figures as printed;
`signoff sim signoff/rafter.toml blocks --corner tt`, then `--corner ss --at wire_th=1` and
`--corner ff --at wire_th=1`, one at a time, RAFTER_FIT_JOBS=2, on the bench code of ca69b80
(the later commits change comments, docs and pending only); the model is the one each run fits, which gave the same figures as
the committed fits to 0.1 mV and 0.5 ps):

| corner | bench: transistors mV / ps | bench: model mV / ps | model_eye_width_error_ps | stub: transistors mV / ps | stub: model mV / ps | model_eye_hard_error_pct | model_eye_hard_width_error_ps | phase_eye_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 104.6 / 63.5 | 100.3 / 63.0 | -0.5 | 224.6 / 59.5 | 216.3 / 57.0 | 3.7 | -2.5 | 21.9 |
| ss | 98.4 / 56.0 | 97.8 / 56.0 | 0.0 | 171.7 / 46.0 | 150.4 / 43.0 | 12.4 | -3.0 | 25.3 |
| ff | 105.7 / 62.5 | 101.8 / 61.5 | -1.0 | 180.6 / 74.5 | 140.9 / 74.5 | 22.0 | 0.0 | 27.8 |

(model_eye_bench_error_pct 4.1 / 0.6 / 3.7 %; channel_hard_sdd21_6g_db -3.62; the whole
blocks bench 578 / 646 / 658 CPU s, 431 / 466 / 476 s wall; every row met; timing_margin_ps
57.29 / 49.48 / 57.29 ps, the CI run of 2d4ed72's, the model being unchanged.) Within the 5 ps
aimed at, at both channels at every corner; the height at the stub is 12.4 and 22.0 % low at
ss and ff (signoff/pending model_hard_channel_height).

The candidate causes, each measured before anything was added (none was added):

- the track-and-hold's aperture and bandwidth: the held values over ten phases (a real hold,
  aperture included) against th a's tracking node: within 0.5 ps of width; th a's tracking
  node against the buffer output in the static deck: the same width at every corner and
  channel (63.5 / 63.5, 59.5 / 59.5 ps at tt; 56.0 / 56.5, 46.0 / 46.0 at ss; 62.5 / 62.5,
  74.5 / 74.5 at ff), 3.5 ps later. A weighted window in the model would move its width by
  less than the 0.5 ps grid: not added;
- the kick-back (the glitch above): a kernel on the step between bits (the regression above)
  and one on the local slope (the buffer output runs faster while neither th loads it),
  32 samples each after the hold, added to the model's buffer output at the deck's hold
  instants, fitted at the bench channel at tt: the clocked buffer eye's notch bottoms at
  8.7 mV in the model against -1.0 mV in the transistors, so the clocked width stayed 63.5
  against 17 ps, and the model's clocked eye
  fell from -8.5 % to -16.2 % at 2 sections (the model's eye sits nearer the glitch there).
  It does not enter the held value, and in AMI_GetWave's output it would cut a simulator's
  eye of that output as it cuts the clocked deck's: not added;
- the buffer's bandwidth and slew: the model's buffer on the transistors' ctle output
  (above): within 0.5 ps: nothing to add;
- the equaliser's large-signal bank: where the rest is (above); its form is the bank above, and
  a better one was not tried here. Each of its six filters alone (with the model's buffer)
  at the step channel: at most 72.0 / 45.5 / 76.0 ps wide at tt / ss / ff (transistors 76.5 /
  51.5 / 76.5), so at ss no blend of the same filters reaches the transistors' width; at the
  stub 61.0 / 43.5 / 76.5 (transistors 59.5 / 46.0 / 74.5).

The model's best delay "35 to 40 ps early at short channels" (the tables above) is the
maximum of an eye that is nearly flat over 40 ps, not a delay: at the step channel at tt (the
clocked deck) the model's ctle eye opens at 700.0 ps against the transistors' 698.0 and
closes at 770.0 against 774.5, while its best delay is 708.5 against 746.5 ps; at 2 sections
600.0 / 598.0 and 670.5 / 674.5 ps, at the stub 610.5 / 615.0 and 667.5 / 674.0 ps (edges
within 2 to 7 ps).

## The model's reach (make reach-model)

Made by the run of 53139f3 at tt/ss/ff (`bench/reach_model.py --corners tt ss ff --sections 0 2 5 10 15 20 25 30 35 40 --jobs 2`). The model at each corner is the committed tests/cases/model/rafter_rx_CORNER.ami as it was in that commit; the pad pulse of each count is bench/channel.sp's line with that many of its sections driven by bench/tx.sp into the transistor input as fit_pulse loads it (bench/reach_model.py's docstring: why the transistors and not the IBIS description); the loss is that line's ngspice AC at 6 GHz in a 50 ohm system. Trims at rafter_best_trim, taps from rafter_ls_taps over 20000 words, 1 mV rms at the ADC input, 0.02 UI rms jitter (model/stat_eye.py, with the DFE's error propagation); the eye of the sample API (rafter_eye_mv) and of GetWave (DFE off, the lane's bits 64 to 319). A log10 BER at the floor is below -300.

| corner | sections | loss at 6 GHz, dB | pulse peak, mV | eye, mV: sample API / GetWave | taps h1, h2 (codes) | phase, ps | log10 BER at the phase | lowest log10 BER (phase, ps) | CPU s: ngspice / model |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.00 | 374 | 129.8 / 129.0 | 0.009, 0.338 | 14.3 | -7.04 | -33.84 (39.1) | 6.5 / 4.9 |
| tt | 2 | 1.63 | 337 | 158.7 / 159.0 | -0.121, 0.297 | 31.2 | -11.13 | -57.56 (50.8) | 8.1 / 4.7 |
| tt | 5 | 4.04 | 286 | 173.5 / 173.7 | -0.045, 0.340 | 54.0 | -11.97 | -54.95 (69.7) | 7.3 / 5.2 |
| tt | 10 | 8.00 | 218 | 172.0 / 172.8 | 0.024, 0.383 | 11.1 | -17.70 | -62.50 (26.7) | 7.3 / 6.1 |
| tt | 15 | 12.00 | 167 | 137.2 / 137.4 | 0.054, 0.407 | 52.7 | -19.38 | -50.90 (64.5) | 8.3 / 5.3 |
| tt | 20 | 15.98 | 130 | 102.8 / 102.8 | 0.079, 0.518 | 13.0 | -36.32 | -36.59 (11.7) | 9.1 / 5.1 |
| tt | 25 | 19.97 | 103 | 69.9 / 69.9 | 0.055, 0.553 | 62.5 | -21.09 | -21.79 (61.2) | 9.0 / 5.3 |
| tt | 30 | 23.96 | 83 | 12.4 / 12.4 | 0.291, 0.495 | 14.3 | -11.03 | -11.29 (13.0) | 9.4 / 4.3 |
| tt | 35 | 27.95 | 68 | -26.6 / -26.6 | 0.392, 0.474 | 50.1 | -4.04 | -4.06 (48.8) | 11.1 / 4.8 |
| tt | 40 | 31.93 | 57 | -51.4 / -51.4 | 0.426, 0.422 | 5.2 | -1.60 | -1.66 (-1.3) | 10.6 / 4.7 |
| ss | 0 | 0.00 | 399 | 147.7 / 147.6 | 0.070, 0.010 | 25.4 | -13.03 | -14.43 (26.7) | 6.3 / 5.0 |
| ss | 2 | 1.63 | 360 | 147.3 / 147.3 | 0.040, -0.016 | 41.7 | -13.27 | -18.04 (44.3) | 7.9 / 4.6 |
| ss | 5 | 4.04 | 306 | 146.8 / 146.7 | 0.022, 0.021 | 66.4 | -13.52 | -25.26 (72.9) | 7.8 / 4.6 |
| ss | 10 | 8.00 | 234 | 142.0 / 142.1 | -0.018, 0.071 | 26.7 | -19.54 | -33.72 (33.2) | 7.1 / 4.2 |
| ss | 15 | 12.00 | 180 | 132.6 / 132.4 | -0.015, 0.167 | 71.0 | -25.04 | -33.48 (76.2) | 7.3 / 4.7 |
| ss | 20 | 15.98 | 140 | 97.4 / 97.5 | 0.041, 0.291 | 32.6 | -21.72 | -22.40 (33.9) | 8.9 / 4.2 |
| ss | 25 | 19.97 | 111 | 40.5 / 40.5 | 0.186, 0.331 | 72.9 | -9.77 | -12.63 (62.5) | 10.0 / 4.2 |
| ss | 30 | 23.96 | 90 | -6.6 / -6.6 | 0.367, 0.353 | 23.4 | -5.11 | -5.46 (19.5) | 15.2 / 4.3 |
| ss | 35 | 27.95 | 74 | -40.8 / -40.8 | 0.443, 0.364 | 59.9 | -2.21 | -2.26 (56.0) | 17.4 / 4.2 |
| ss | 40 | 31.93 | 62 | -62.2 / -62.2 | 0.432, 0.377 | 15.6 | -1.24 | -1.30 (7.8) | 11.4 / 4.0 |
| ff | 0 | 0.00 | 342 | 225.0 / 225.2 | -0.000, 0.000 | 46.2 | -48.93 | -74.42 (39.7) | 8.5 / 4.7 |
| ff | 2 | 1.63 | 308 | 212.5 / 212.6 | -0.005, 0.005 | 61.2 | -51.86 | -79.41 (54.7) | 6.8 / 4.8 |
| ff | 5 | 4.04 | 261 | 189.6 / 189.6 | -0.046, 0.038 | 6.5 | -27.22 | -71.09 (-6.5) | 9.1 / 4.8 |
| ff | 10 | 8.00 | 198 | 168.3 / 168.0 | -0.091, 0.026 | 47.5 | -14.33 | -54.08 (33.2) | 10.5 / 4.9 |
| ff | 15 | 12.00 | 152 | 141.0 / 141.4 | -0.007, 0.153 | 1.3 | -13.38 | -38.80 (-10.4) | 9.4 / 5.0 |
| ff | 20 | 15.98 | 118 | 103.2 / 103.2 | 0.055, 0.346 | 33.9 | -14.13 | -27.80 (26.0) | 9.2 / 5.1 |
| ff | 25 | 19.97 | 93 | 53.7 / 53.6 | 0.191, 0.404 | 65.8 | -13.58 | -16.73 (60.5) | 9.4 / 4.7 |
| ff | 30 | 23.96 | 75 | 9.6 / 9.5 | 0.332, 0.431 | 13.0 | -7.10 | -7.15 (15.6) | 13.5 / 5.8 |
| ff | 35 | 27.95 | 62 | -25.0 / -25.0 | 0.404, 0.430 | 46.9 | -3.02 | -3.04 (48.2) | 13.4 / 6.7 |
| ff | 40 | 31.93 | 52 | -48.2 / -48.2 | 0.429, 0.375 | 2.6 | -1.49 | -1.63 (-7.8) | 12.4 / 5.1 |

| corner | BER at | reach: largest loss at 6 GHz with log10 BER <= -12 | smallest such loss | counts inside that miss it (loss, dB) |
|---|---|---|---|---|
| tt | the model's phase | 23.57 dB | 4.06 dB | none |
| tt | the bathtub's lowest | 23.69 dB | 0.00 dB or less (the shortest count meets it) | none |
| ss | the model's phase | 19.23 dB | 0.00 dB or less (the shortest count meets it) | none |
| ss | the bathtub's lowest | 20.32 dB | 0.00 dB or less (the shortest count meets it) | none |
| ff | the model's phase | 20.95 dB | 0.00 dB or less (the shortest count meets it) | none |
| ff | the bathtub's lowest | 21.94 dB | 0.00 dB or less (the shortest count meets it) | none |

### Both modes of the flash

The same counts in the flash's second mode (model/flash2.py; bench/reach_model.py's docstring): the live-ladder trims from each comparator's curve, every comparator but the spare placed by flash2.place at the target of the least-squares taps and level, the DFE's table of the second mode's views; beside it the first mode (the rows above) and the least-squares 2-tap DFE with its thresholds aligned exactly on the targets (no placement error). All at the model's phase, with the same noise and jitter; the decision eye is noise-free (model/stat_eye.py decision_eye). 'as trained' is the second mode where flash2.switch_allowed takes the taps and the first mode where it refuses them.

| corner | sections | loss, dB | second mode allowed | second mode's trims | table K(00 01 10 11) | placement error, mV (largest) | log10 BER: first / second / aligned | decision eye, mV: first / second / aligned |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.00 | yes | 16 8 16 17 15 24 15 14 8 10 20 21 27 19 | 2 5 3 6 | 6.73 | -7.04 / -9.52 / -9.54 | 123.0 / 146.7 / 149.6 |
| tt | 2 | 1.63 | yes | 18 8 15 17 16 24 13 16 8 9 20 21 27 17 | 3 6 2 5 | 5.79 | -11.13 / -12.37 / -12.28 | 150.8 / 177.4 / 176.7 |
| tt | 5 | 4.04 | yes | 17 8 16 17 15 24 15 15 8 9 20 21 27 18 | 3 6 2 5 | 4.60 | -11.97 / -14.09 / -13.87 | 165.2 / 182.4 / 186.2 |
| tt | 10 | 8.00 | yes | 15 8 16 17 15 24 16 14 8 10 20 20 27 19 | 2 5 3 6 | 5.61 | -17.70 / -20.52 / -20.96 | 163.8 / 168.7 / 179.2 |
| tt | 15 | 12.00 | yes | 14 9 16 17 15 23 18 13 8 10 20 20 26 20 | 2 5 3 6 | 7.47 | -19.38 / -24.38 / -26.01 | 130.1 / 153.3 / 157.8 |
| tt | 20 | 15.98 | yes | 11 9 17 17 15 23 21 10 9 10 20 20 26 23 | 2 5 3 6 | 5.24 | -36.32 / -32.23 / -34.14 | 96.9 / 129.0 / 130.6 |
| tt | 25 | 19.97 | yes | 10 9 17 17 14 23 23 9 9 10 20 20 26 24 | 2 5 3 6 | 4.86 | -21.09 / -48.83 / -51.90 | 70.8 / 100.8 / 103.0 |
| tt | 30 | 23.96 | no (refused) | 7 10 15 17 16 22 25 7 10 9 20 21 25 26 | 2 5 3 6 | 6.25 | -11.03 / -15.72 / -19.57 | 45.8 / 58.0 / 63.0 |
| tt | 35 | 27.95 | no (refused) | 6 10 14 17 17 22 27 6 10 8 20 22 25 27 | 2 5 3 6 | 7.74 | -4.04 / -1.73 / -1.75 | 19.3 / 24.1 / 28.8 |
| tt | 40 | 31.93 | no (refused) | 5 10 14 17 17 22 28 5 10 8 20 22 25 28 | 2 3 5 6 | 7.64 | -1.60 / -0.99 / -1.00 | -5.0 / -1.3 / 3.7 |
| ss | 0 | 0.00 | yes | 18 6 14 17 18 26 15 15 6 7 20 23 29 17 | 2 3 5 6 | 5.39 | -13.03 / -13.69 / -14.23 | 142.8 / 143.1 / 139.2 |
| ss | 2 | 1.63 | yes | 18 6 14 17 18 26 15 15 6 7 20 23 29 17 | 3 2 6 5 | 4.47 | -13.27 / -14.74 / -15.17 | 142.5 / 139.5 / 140.1 |
| ss | 5 | 4.04 | yes | 17 6 14 17 18 26 16 14 6 7 20 23 29 18 | 2 5 5 6 | 4.53 | -13.52 / -14.71 / -15.11 | 141.9 / 142.7 / 144.2 |
| ss | 10 | 8.00 | yes | 17 6 14 17 18 26 16 14 6 7 20 23 29 18 | 3 6 2 5 | 5.77 | -19.54 / -20.42 / -20.21 | 137.3 / 138.4 / 144.8 |
| ss | 15 | 12.00 | yes | 15 7 15 17 17 25 19 12 7 8 20 22 28 20 | 3 6 2 5 | 7.09 | -25.04 / -21.96 / -25.22 | 128.1 / 136.4 / 142.0 |
| ss | 20 | 15.98 | yes | 12 7 15 17 16 25 22 9 7 8 20 22 28 23 | 2 5 3 6 | 7.88 | -21.72 / -39.56 / -39.41 | 93.8 / 112.7 / 116.1 |
| ss | 25 | 19.97 | yes | 9 8 15 17 17 24 24 7 8 8 20 22 27 26 | 2 5 3 6 | 5.77 | -9.77 / -18.99 / -19.23 | 53.9 / 73.9 / 74.1 |
| ss | 30 | 23.96 | no (refused) | 7 9 14 17 18 23 27 5 9 7 20 23 27 28 | 2 3 5 6 | 7.67 | -5.11 / -5.83 / -6.04 | 32.4 / 33.9 / 42.5 |
| ss | 35 | 27.95 | no (refused) | 5 9 14 17 18 23 28 4 9 7 20 23 26 29 | 2 3 5 6 | 5.93 | -2.21 / -1.36 / -1.44 | 4.8 / 9.7 / 13.7 |
| ss | 40 | 31.93 | no (refused) | 4 9 14 17 18 23 29 3 9 7 20 23 26 30 | 2 3 5 6 | 10.66 | -1.24 / -0.89 / -0.97 | -18.0 / -13.1 / -9.7 |
| ff | 0 | 0.00 | yes | 20 8 15 17 16 24 12 18 7 8 19 22 27 15 | 6 6 6 6 | 5.78 | -48.93 / -47.45 / -49.02 | 210.2 / 208.9 / 212.7 |
| ff | 2 | 1.63 | yes | 20 8 15 17 16 24 12 18 7 8 19 22 27 15 | 5 6 2 5 | 5.62 | -51.86 / -50.40 / -51.86 | 198.4 / 197.1 / 201.5 |
| ff | 5 | 4.04 | yes | 20 8 15 17 16 24 12 18 7 8 19 22 27 15 | 5 6 2 3 | 7.06 | -27.22 / -26.08 / -26.45 | 176.7 / 175.4 / 184.0 |
| ff | 10 | 8.00 | yes | 19 8 15 17 16 24 12 17 7 8 19 22 27 15 | 5 6 2 3 | 8.04 | -14.33 / -13.45 / -13.35 | 156.6 / 149.8 / 157.2 |
| ff | 15 | 12.00 | yes | 16 9 16 17 15 23 16 14 7 9 19 21 27 19 | 3 6 2 5 | 9.35 | -13.38 / -10.23 / -11.87 | 130.8 / 112.5 / 128.9 |
| ff | 20 | 15.98 | yes | 13 9 16 17 15 23 20 11 8 9 19 21 26 22 | 2 5 3 6 | 5.81 | -14.13 / -15.81 / -15.47 | 95.0 / 107.0 / 110.4 |
| ff | 25 | 19.97 | yes | 11 10 16 17 15 22 22 9 9 9 19 21 25 24 | 2 5 3 6 | 3.07 | -13.58 / -15.14 / -16.24 | 60.0 / 78.7 / 83.2 |
| ff | 30 | 23.96 | no (refused) | 9 11 15 17 16 21 24 8 10 8 19 22 25 25 | 2 5 3 6 | 7.75 | -7.10 / -13.42 / -12.83 | 36.4 / 40.2 / 52.6 |
| ff | 35 | 27.95 | no (refused) | 8 11 15 17 16 21 25 7 10 8 19 22 24 26 | 2 5 3 6 | 8.16 | -3.02 / -2.34 / -1.64 | 13.7 / 18.1 / 23.1 |
| ff | 40 | 31.93 | no (refused) | 7 11 15 17 16 21 26 6 10 8 19 22 25 27 | 2 3 5 6 | 5.68 | -1.49 / -1.02 / -0.99 | -10.8 / -6.8 / 1.3 |

| corner | mode | reach, log10 BER <= -12 | reach, decision eye >= 40 mV | reach, decision eye >= 0 mV | second mode's BER reach less the aligned DFE's, dB |
|---|---|---|---|---|---|
| tt | first mode | 23.57 dB | 24.83 dB | 31.11 dB |  |
| tt | second mode | 25.02 dB | 26.08 dB | 31.73 dB | -0.63 |
| tt | as trained | 23.86 dB | 24.83 dB | 31.11 dB |  |
| tt | aligned LS DFE | 25.65 dB | 26.65 dB | at least 31.93 dB (the longest count meets it) |  |
| ss | first mode | 19.23 dB | 22.55 dB | 28.78 dB |  |
| ss | second mode | 22.09 dB | 23.35 dB | 29.64 dB | -0.07 |
| ss | as trained | 21.98 dB | 23.23 dB | 28.78 dB |  |
| ss | aligned LS DFE | 22.16 dB | 24.31 dB | 30.28 dB |  |
| ff | first mode | 20.95 dB | 23.35 dB | 30.18 dB |  |
| ff | second mode | 24.47 dB | 24.00 dB | 30.85 dB | +0.21 |
| ff | as trained | 21.53 dB | 23.62 dB | 30.18 dB |  |
| ff | aligned LS DFE | 24.26 dB | 25.66 dB | at least 31.93 dB (the longest count meets it) |  |

Comparators' input capacitance (fit_cap, one deck a corner): tt 0.632 fF a side, ss 0.593 fF a side, ff 0.672 fF a side; the other decks' ngspice CPU s: tt: loss 0.1, fit_cap 0.5; ss: loss 0.1, fit_cap 0.5; ff: loss 0.1, fit_cap 0.8.
CPU time of the whole run: 440.0 s (ngspice and this process), 387 s wall.
Failed counts: 0.
