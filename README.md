# RAFTER

RAFTER is an open 12 GBd NRZ receiver slice for accelerator chips, on the predictive ASAP7
7 nm models at 0.7 V. It takes a short twinax cable between boards (16 dB of loss at 6 GHz)
and delivers the decisions of every bit, having trained itself: a 50 ohm termination, a
transformer-feedback continuous-time equaliser, a resistively loaded buffer, two half-rate NMOS
track-and-holds, two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-Gray
encoders and TSPC 1:4 demultiplexers on transistors (eight Gray codes at 1.5 GHz), then the
logic in SystemVerilog (`rtl/rafter_core`: the codes to binary, 8:16, a loop-unrolled 2-tap DFE
whose taps a sign-data LMS on the codes' multi-bit error trains to their least squares, offset
calibration of the 14 comparators by a bracket of each toggling point, a training sequencer
with time-outs, a PRBS7 checker, registers on the 750 MHz word clock that leaves the block as `clk_w_o`), routed by the
kit's stock OpenROAD flow (`flow/`), and an IBIS-AMI model in C++ (`model/ami/`) fitted at each
corner from that corner's block simulations, on which the logic trains, with the IBIS file of
the receiver's input that names it (`ibis/`): GetWave decides with the comparators, their
trimmed offsets and noise and the logic's DFE rule, and the model's statistical eye gives the
error rate at each corner, checked against GetWave's own error counts. The mismatch bench
holds the 112 comparators of eight seeds against the logic's calibration on their own models.
Every row of the specification (`../shared/spec/specification.md`) is built; what is still
open is in `signoff/pending`.

```
 bench: TX PRBS7 800 mVppd - 150 fF - channel (RLGC, 16 dB @ 6 GHz) - 100 nF --+
                                                                              | padp/padn
+ rafter_lane (transistors) --------------------------------------------------+-------------+
| rx_term -- ctle -- rx_buf --+-- th (ck0) ---- flash_bank a -- demux4 a --+                 |
|   rx_bias - vbn -+          +-- th (ck180) -- flash_bank b -- demux4 b --+-- da*, db*     |
| ck0, ck180 -- clkbuf (one per load) -- th, sa_comp, demux4, clkdiv4 ------+-- ckw          |
+-------------------------------------------------------------------------------------------+
  8 codes x 3 bits at 1.5 GHz, ckw (clk_i) --> rtl/rafter_core (routed: flow/):
    8:16 at 1.5 GHz; divide-by-2 to clk_w, 750 MHz, out as clk_w_o; DFE, LMS, offset
    calibration, training, PRBS7 checker, registers on clk_w --> data_o, 16 decisions a
    word; cal and 14 x 5 trim bits back to the lane

 the loop at each corner: block simulations -> model/fit.py -> the .ami of the corner ->
 the logic trains on it in Verilator (model through DPI-C) -> the transistor lane runs with
 seed-1 mismatch and the logic's trims -> the logic's DFE (taps from the model) decides and
 its PRBS checker counts the lane's bits
```

## Results

Every figure below is from the CI run of commit 5c68c9b (`.ci/run` on a clean clone with an
empty HOME, 2026-12-20, eight cores): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/spec/table.md` as it was written, and the benches' command logs of each
corner. The verdict of that run was **SIGNOFF PASS** (spec 25 of 25 items, faults 4 of 4, lock
2 of 2): every row of the specification was met, the stretch row of the error-rate estimate
among them (log10_ber -20.31 / -14.04 / -13.01 at tt / ss / ff, limit -12), and the rows that
`signoff/rafter.toml` adds and the lead has not locked yet (the trim's reach, the TSPC stages'
setup slack, the short flow bench's setup slack). `.ci/run` itself exited 2 in that run: of the
pytest tests 586 passed and 1 failed, test_the_committed_datasheet_has_every_locked_row_at_every_corner,
since the committed datasheet's table was still that of the CI run of 15e1467, without the two
rows that the lock had gained (tspc_hold_slack, slow_doubled_hold_slack); the table was then
regenerated from this run's report by `doc/rows.py` and the test passes on it (run alone after
CI; the whole of CI was not run again). "Met on the schematic" means pre-layout for the
transistors: no layout of the lane is extracted; the logic's rows are read from its routed
layout with its parasitics. Issue 19 changed the logic under these figures (clock gates, the
8:16, the trims held twice, the small defects mended: training now takes 6724 word clocks) and
the sign-off's short benches and faults; the circuits are issue 14's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | ss | 256 | 272 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.834 | dB | ff | 12.834 | 16.188 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7669 | dB | ss | 9.7669 | 16.379 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 98.883 | mV | ss | 98.883 | 114.94 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 | 3.2522 | mV | tt | 3.115 | 3.2522 | met on the schematic |
| Worst comparator offset before trim (printed) | no limit | 57.507 | mV | tt | 52.498 | 65.505 | measured on the schematic (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 | 112 | comparators | tt | 112 | 112 | met on the schematic |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.14188 | pJ/bit | tt | 0.14188 | 0.14188 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 | 6724 | word clocks | tt | 6724 | 6724 | met on the schematic |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 | 4.4695 | % | ff | 1.3041 | 4.4695 | met on the schematic |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.044007 | dB | tt | 0.02353 | 0.044007 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 | 0.79043 | % | ss | 0.36022 | 0.79043 | met on the schematic |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack of the logic after routing, slow library corner | at least 0 | 0.036381 | ns | tt | 0.036381 | 0.036381 | met |
| Worst hold slack of the logic after routing, fast library corner | at least 0 | 0.014635 | ns | tt | 0.014635 | 0.014635 | met |
| Router DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 | -13.013 | log10 | ff | -20.306 | -13.013 | met on the schematic (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 44.452 | mV | ss wire_th=2 | 44.452 | 44.452 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 46.593 | mV | tt | 46.028 | 47.027 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error, the model fitted at the corner with the logic's taps | no limit | 61.849 | ps | tt | 47.526 | 61.849 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error at the slow corner, doubled wire loads, from the model fitted there | no limit | 47.526 | ps | ss wire_th=2 | 47.526 | 47.526 | measured on the schematic (stretch) |
| Least hold slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 15 | 15.517 | ps | ff | 15.517 | 25.299 | met on the schematic |
| Least hold slack of the TSPC stages at the slow corner, doubled wire loads | at least 15 | 20.513 | ps | ss wire_th=2 | 20.513 | 20.513 | met on the schematic |
| Least reach of the trim over the lane's 14 comparators (seed-1 mismatch, in circuit), at the nearer end of codes 0 and 31 from code 16 | at least 60 | 69.102 | mV | ff | 69.102 | 87.101 | met on the schematic |
| Least setup slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 0 | 18.221 | ps | ff | 18.221 | 27.735 | met on the schematic |
| Least setup slack of the TSPC stages at the slow corner, doubled wire loads | at least 0 | 29.557 | ps | ss wire_th=2 | 29.557 | 29.557 | met on the schematic |
| Worst setup slack of the logic after synthesis and the floorplan (before placement, ideal clocks), slow library corner | at least 0 | 0.035086 | ns | tt | 0.035086 | 0.035086 | met |

Per corner, the lane bench of that run printed (`build/signoff/rafter/spec/lane/CORNER/command.log`;
the model, its fit and the training are the blocks part of the same run):

| corner | errors | bits | eye_mv | model_eye_mv | model_eye_error_pct | margin_mv | margin_codes_mv | lsb_mv | energy_pj_bit | train_clocks | h1, h2, level (codes) | least squares of the model (codes) | log10_ber | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 272 | 106.2 | 102.9 | 3.1 | 46.6 | 69.0 | 35.9 | 0.142 | 6724 | 0.054, 0.473, 2.126 | 0.039, 0.474, 2.118 | -20.31 | 3.66 |
| ss | 0 | 256 | 98.9 | 97.6 | 1.3 | 46.0 | 47.4 | 40.2 | 0.117 | 6724 | 0.040, 0.280, 1.933 | 0.039, 0.274, 1.932 | -14.04 | 3.63 |
| ff | 0 | 272 | 114.9 | 109.8 | 4.5 | 47.0 | 87.1 | 31.5 | 0.176 | 6724 | 0.054, 0.314, 2.146 | 0.041, 0.318, 2.144 | -13.01 | 3.89 |
| ss, wire_th = 2 | 0 | 256 | 99.0 | 97.4 | 1.5 | 44.5 | 47.3 | 40.2 | 0.117 | 6724 | 0.045, 0.277, 1.952 | 0.039, 0.280, 1.947 | -14.09 | 3.50 |

`errors` and `bits` are the logic's own PRBS7 checker's (the RTL in Verilator, taps frozen at
what its training found on the corner's model) over the transistor lane's codes, with seed-1
mismatch on every comparator device and the trims that the logic's calibration found on the
model (tt: 19 16 19 11 20 23 14 22 22 9 13 18 19 15); Python counted the same errors and a
Python DFE with the same taps made the same decisions, and the checker kept one unbroken lock.
The least squares are the model's own fit of the codes against the decisions (the model's
rafter_ls_taps, over the training's pattern): the logic's taps sit within 0.02 code of them
(the logic bench holds them within 0.1 code at each corner). `margin_mv` is the decision
margin at the comparators (below); `margin_codes_mv` is what the bench printed as margin_mv
before issue 14 (the DFE's variable in codes times the ladder step). The lane's cpu_s_per_bit
was measured with the four lanes, the three mismatch runs, the flow, the pytest tests and the
blocks benches sharing the eight cores; on the same machine the lane took 2.0 to 2.3 CPU s a
bit in the CI run of f62e95b, when the flow was not yet built.

### The error rate from the model, and the model across channels

The blocks bench, after the logic has trained on the corner's fitted model, computes the
model's statistical eye (`model/stat_eye.py`, its equations in its docstring) at the model's
sampling phase with the logic's taps and trims: the noise-free periodic buffer output of PRBS7
(two periods, so that each bank sees every bit), 1 mV rms at the ADC input and 0.02 UI rms
Gaussian jitter on the sampling clock (summed over the whole UI), each comparator's level at
its trim and its own noise with the hold's (no bubbles: a neighbour is a ladder step, about
7 sigma, away), the logic's DFE rule on codes with its history carried as a Markov chain (the
decisions before a bit are not taken as right: with h2 near half a code that undercounted the
late edge's errors 1.5 times). It checks the estimate against the model's own time-domain run:
at three phases where the bathtub says 1e-3 to 1e-2, GetWave with the same noise, jitter, trims
and taps counts errors with its PRBS7 checker over enough bits for about 150, and the count
must lie within 3 standard deviations (the count's variance from the same chain). From the CI
run of 15e1467:

| corner | log10 BER at the model's phase | that phase (ps) | noise at the held node (mV rms) | the bathtub's lowest: log10 BER, at phase (ps) | GetWave's checks: phase (ps), estimate (log10), bits, errors counted / expected, z | misses | CPU (s): estimate, checks |
|---|---|---|---|---|---|---|---|
| tt | -20.31 | 9.77 | 4.70 | -20.77, at 7.16 | -13.3, -2.01, 15434, 125 / 149, -1.81; -11.1, -3.00, 151599, 146 / 150, -0.30; 51.4, -1.96, 13580, 166 / 149, +1.09 | 0 | 8.5, 20.2 |
| ss | -14.04 | 27.99 | 5.86 | -14.04, at 27.99 | 3.9, -2.02, 15661, 150 / 150, +0.04; 7.2, -2.95, 134423, 161 / 150, +0.92; 56.3, -2.02, 15827, 148 / 149, -0.14 | 0 | 8.2, 19.1 |
| ff | -13.01 | 31.90 | 4.10 | -21.90, at 26.69 | -15.6, -1.99, 14497, 151 / 150, +0.15; -12.0, -3.03, 159655, 152 / 150, +0.17; 44.3, -2.00, 14765, 158 / 149, +0.82 | 0 | 8.7, 18.2 |

The figure judged is the blocks bench's (the lane bench's blocks part printed -20.31 / -14.04 /
-13.01 / -13.29 at tt / ss / ff / ss with doubled wires). At ff the model's phase (the best of
Init's linear eye) lies 5.2 ps from the bathtub's lowest: -13.01 at ff is the row's worst,
1.0 decade inside the limit (in the CI run of 80fc980, before issue 14's circuits, -13.20 at
ss was the worst and ff gave -13.24). The bathtub is the tt run's (`doc/bathtub_tt.png`, the
blocks bench's plot at tt in that run).

![the model's bathtub at tt](doc/bathtub_tt.png)

The model's ctle now compresses as the transistors' does: its boost falls with swing (6 GHz
gain 4.53 at 50 mV to 1.24 at 500 mV at tt, the fit deck fit_ctle in the CI run of 80fc980; the
ctle is unchanged since), which a memoryless curve after the linear filter
could not carry (tried first: the short-channel error stayed at 20 %), so the fit
(`model/fit.py` fit_ctle_bank, from the corner's own large-signal deck fit_ctle) gives a bank
of six filters blended by an envelope of the high-frequency swing; small signals and Init's
impulse are the linear model's, bit for bit. The blocks bench runs the transistor front end
at a short channel (2 of the bench channel's 20 sections, 1.6 dB) beside the model:

| corner | transistors' eye (mV) | the model's eye (mV): with the bank / linear ctle | error (%): with the bank / linear | eye width: transistors / model (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 173.6 | 157.2 / 141.1 | -9.5 / -18.8 | 76.5 / 71.0 | 14.8 |
| ss | 149.3 | 139.5 / 46.2 | -6.5 / -69.0 | 53.5 / 41.0 | 14.3 |
| ff | 240.8 | 231.6 / 166.9 | -3.8 / -30.7 | 75.0 / 72.5 | 15.6 |

(`eye_short_mv`, `model_eye_short_mv`, `model_eye_short_error_pct`, the widths and the linear
ctle's figures, from the blocks bench of each corner in that run; the transistors' deck is the
front end with the two track-and-holds and their clock chains, 163 bits.)

Longer sweeps, outside CI, are make targets with their runs recorded: `make reach-frontend`
(the transistor front end against the model at 0 to 20 sections, `doc/reach.md`: within
-14 to +12 % of the transistors' eye at tt, within 5.1 % at ss and ff at 2 and 20 sections),
`make reach-model` (the model's eye and error rate against the channel's loss at each corner:
log10 BER at most -12 up to 20.1 / 16.5 / 17.8 dB at 6 GHz at tt / ss / ff at the model's
phase, against the bench channel's 16.0 dB) and `make mismatch-seeds` (seeds 9 to 16 at tt:
112 more comparators, worst 63.8 mV before trim and 3.74 mV after, `doc/sweeps.md`). The
model's eye is still 35 to 40 ps early and narrower in time at short channels, and the
track-and-hold's release glitch is not modelled (`signoff/pending`, model_short_channel).

### Comparator offsets (the mismatch bench)

The 14 comparators of the lane at seeds 1 to 8 (10 mV sigma `delvtrand` on each of the 41
devices of every comparator, numpy `default_rng(seed)`, seed 1 the lane's), clocked as in the
lane with the ladders in calibration; the offset is the differential input at which a
comparator decides 1 and 0 equally often, before trim at code 16 and after the trim that the
logic's calibration (the RTL in Verilator) found on the model built from that seed's own
switching points (`bench/mismatch_bench.py`). From the CI run of 15e1467:

| corner | comparators | before trim: worst / sigma / mean (mV) | after trim: worst / sigma / mean (mV) | trim step (mV, mean) | worst residual (trim steps) | over half a step | calibration failures | the trim's least reach, nearer end: mV / sigma | mean reach up / down (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 112 | 57.5 / 20.31 / -1.11 | 3.32 / 1.47 / -0.02 | 4.70 | 0.79 | 12 | 0 | 76.4 / 3.76 | 96.0 / 87.9 | 16.5 |
| ss | 112 | 65.5 / 21.70 / -0.79 | 3.53 / 1.68 / 0.10 | 5.44 | 0.70 | 8 | 0 | 87.1 / 4.01 | 110.2 / 100.2 | 17.2 |
| ff | 112 | 52.5 / 20.03 / -0.89 | 3.15 / 1.37 / 0.08 | 4.35 | 0.69 | 11 | 0 | 69.2 / 3.46 | 85.8 / 78.6 | 15.0 |

The residual is |offset after trim| over the step of the comparator's own curve at its code;
0.5 would mean every trim is the code nearest zero on the transistor's curve. 8 to 12 of the
112 sit beyond half a step: the calibration votes over the model's comparator noise (4 to
6 mV rms) and takes the nearer of the two codes that bracket the toggling point by that vote.
Seed 1's points are the fit's; seeds 2 to 8 are measured in static passes (issue 14): the
offset at code 16 over +-127 mV, the two end codes (the reach) and the code predicted from
seed 1's mean curve, each seed's model then a curve through those points; a fine pass
(+-0.125 mV) at each comparator's trim where it differs from the predicted code (34 to 42 of
112; the rest are read from the static pass at that code). The reach is the least, over the
112, of the trim's move from code 16 towards the comparator's own offset (code 31 or code 0),
in mV and in sigma of the untrimmed offsets at that corner: 3.46 to 4.01 sigma, short of the
5 sigma that issue 14 asks (signoff/pending, trim_reach_5sigma). With the earlier rx_buf
(a 0.40 V common mode at tt, 0.435 V at ff instead of 0.43 and 0.50 V) the same comparators
reached 4.02 / 3.98 / 3.90 sigma (helper runs of issue 14); with the new one the reach at tt
and ff is narrower in mV and the untrimmed offsets smaller (ff: 52.5 mV worst against 62.5),
which was not examined further. In the CI
run of 80fc980 the bench took 18.2 to 19.9 CPU minutes a corner with its coarse passes.

![comparator offsets before and after trim, tt](doc/offsets_tt.png)

### Margins, and the doubled wire loads (ss)

The decision margin (`lane.margin_mv`, issue 14) is in mV at the comparators: for each bit the
logic's checker counted, the held differential of its bank's track-and-hold at the rise of
that bank's comparator clock, against the threshold of the comparator that decides it under the
logic's DFE (K = floor(4.5 + h1 s1 + h2 s2) from the logic's two decisions before; the decision
is code >= K, comparator K's own), that threshold being its ladder threshold plus its switching
point at the logic's trim as the corner's fit found them (seed-1 mismatch, as the lane), signed
positive on the side of the right decision; the least over the counted bits
(`bench/lane_margin.py`). The timing margin is the width of the window of sampling phases with
no error over the lane's bits (PRBS7 bits 24 to 327), swept on the model fitted at that corner
and setting with the logic's trims and taps (the model's noise on at seed 1, a 0.651 ps grid),
stepped out from the model's own phase until the first error on each side. From the CI run of
15e1467:

| figure | tt | ss | ff | ss, wire_th = 2 | moved at ss |
|---|---|---|---|---|---|
| decision margin at the comparators (mV) | 46.6 | 46.0 | 47.0 | 45.8 | -0.2 |
| the same, held voltage read 5 ps before / after the edge (mV) | 50.9 / 45.9 | 49.2 / 44.1 | 54.1 / 48.1 | 50.9 / 43.9 | |
| where: bit, bank, comparator; held / threshold (mV) | 255, b, 4; -48.4 / -1.8 | 140, a, 4; 47.4 / 1.4 | 255, b, 4; -48.0 / -1.0 | 308, a, 4; -48.5 / -2.6 | |
| the DFE's variable in codes times the ladder step (mV; margin_mv before issue 14) | 69.4 | 46.4 | 87.4 | 46.2 | -0.2 |
| timing margin (ps), noise on | 65.1 | 47.5 | 54.7 | 47.5 | +0.0 |
| window, early / late of the model's phase (ps) | 22.8 / 42.3 | 22.8 / 24.7 | 43.6 / 11.1 | 22.1 / 25.4 | |
| the lane's phase from the window's early / late edge (ps) | 37.0 / 28.1 | 24.8 / 22.7 | 42.7 / 12.0 | 25.6 / 21.9 | |
| log10 BER from the model (blocks part) | -20.31 | -14.04 | -13.01 | -13.29 | +0.75 |

The least margin is comparator 4's (the DFE's middle threshold) at every setting: the held
voltages of the counted bits lie 46 to 47 mV from it at worst, 1.1 to 1.5 ladder steps. The
doubled wire loads move the slow corner's decision margin by -0.2 mV and leave its window as
it is. Of the UI of 83.3 ps the window is 57 to 78 %. (The CI run of 80fc980, before issue 14:
61.8 / 48.2 / 56.0 / 47.5 ps, and 68.9 / 47.0 / 55.3 / 47.2 mV in codes times the step.) The
outer comparators (1, 2, 6, 7) switch well inside the fit's levels at the lane's edge: the
codes differ from those that the held voltages give against the fit's levels by 0.46 / 0.35,
0.27 / 0.21, 0.95 / 0.81 and 0.21 / 0.15 codes on average (banks a / b; 0 on the DFE's
comparators), which the model does not carry (signoff/pending, model_outer_levels).

### Circuit margins (issue 14)

Each block bench prints the figures that issue 14's changes were for, from small decks of
their own in the blocks part (bench/tspc_margin.py, th_margin.py, comp_margin.py,
buf_margin.py; the definitions in each module's docstring). From the CI run of 15e1467 (the
blocks bench at tt, ss, ff; the lane bench's blocks part at ss with doubled wires), with the
figure before the change (helper runs of the same decks on 945526b's circuits):

| figure | tt | ss | ff | ss, wire_th = 2 | before (tt / ss / ff / ss w2) |
|---|---|---|---|---|---|
| least hold slack of the TSPC stages, divider and demultiplexers (ps) | 19.5 | 25.3 | 15.5 | 20.5 | 5.6 / 6.9 / 5.2 / 9.4 |
| least setup slack of those stages (ps) | 21.3 | 27.7 | 18.2 | 29.6 | 31.1 / 39.3 / 27.7 / 43.4 |
| track-and-hold switches' overlap (ps; negative: a gap) | -5.48 | -4.45 | -5.94 | -4.73 | -0.01 / +1.37 / -0.50 / +1.50 |
| track time (ps) | 75.7 | 76.4 | 75.3 | | 81.6 / 82.8 / 81.1 / 82.8 |
| held fraction at the comparator clock / 20 ps after | 0.860 / 0.809 | 0.887 / 0.861 | 0.797 / 0.731 | 0.895 / 0.865 | 0.849 at the clock, tt |
| the buffer's jump at the hold edge (mV rms / max) | 47.9 / 70.9 | 42.6 / 61.8 | 45.8 / 68.0 | | 54.6 / 77.7 at tt |
| hold node -3 dB, tracking (GHz) | 35.6 | 30.4 | 38.8 | | 38.9 / 30.5 / 49.0 |
| comparator regeneration time constant (ps) | 2.40 | 3.37 | 1.92 | 3.37 | 2.60 / 3.64 / 2.08 |
| rx_buf current (uA) / its energy (pJ/bit) | 722 / 0.042 | 691 / 0.038 | 740 / 0.045 | | 1672 / 1447 / 1958 uA |
| rx_buf DC gain (dB) / -3 dB with the lane's load (GHz) | -5.35 / 50.1 | -5.97 / 42.2 | -5.32 / 65.9 | | -5.45 / -5.98 / -5.43 dB |
| rx_buf 1 dB compression (mV, DC input) / output common mode (V) | 290 / 0.429 | 270 / 0.366 | 286 / 0.499 | | 265 / 252 / 265 mV; 0.399 / 0.365 / 0.435 V |

- TSPC hold: a 1-fin third stage and small loads on q and qb where setup is free (the shift
  stages s1..s3 1.5 fF, the divider's f1 2 fF and f2 1 fF), and the divider's delay stages
  `1 4 1 10` then `2 4 2 10` so that ckw stays clear of bank a's update; every stage at least
  15 ps at every setting, setup still positive (spice/tspc_dff.sp, demux4.sp, clkdiv4.sp).
- Track-and-hold clocks: a weak third-stage NMOS in the th chains (clkbuf `nf3n=4`) delays each
  tracking edge about 5 ps against the hold edge, so one bank's switch stops before the other's
  starts (spice/clkbuf.sp, rafter_lane.sp); 5 to 6 ps of track time is the cost.
- Kick-back not reduced (signoff/pending, kickback_not_reduced): neutralisation in the
  comparator (0.2 fF a side: 0.92 held at the clock but 0.84 after 20 ps, the held common mode
  falling 118 mV instead of 24) and 7 fF of hold capacitance (0.887 / 0.847 at tt, the hold
  node's bandwidth 38.9 to 31.5 GHz) were measured and not taken.
- The comparator's latch loads 3 fins (were 2): tau 7 % shorter for 0.7 % more energy a
  decision. The trim's reach is about 4 sigma, short of 5 (the mismatch bench, above).
- rx_buf: each side's 252 ohm load to a common node fed by 250 ohm from vdd in place of the
  360 / 840 ohm divider, whose legs to vss carried 0.95 mA for nothing: the same differential
  load, gain and bandwidth at 43 % of the current; the lane's energy at tt 0.142 pJ/bit
  against 0.197. The output common mode now spreads with vdd and rscale (0.37 to 0.50 V).
- Gray code: therm2bin puts the Gray code of the count on b0 b1 b2 (a late or metastable
  comparator moves one pin, so the code errs by at most one step; before, a late c2 or c6
  could read 3 or 7), decoded to binary in the logic after the demultiplexer
  (rtl/rafter_gray2bin.sv) and in the model the same way; the cell got faster (22.4 / 28.9 /
  18.7 ps against 29 / 37 / 25 ps, scratch runs of tests/cases/digital_therm2bin.sp) and 16
  devices smaller a bank.

### The logic, routed

`flow/flow.py` runs the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform asap7) on
`rtl/rafter_core`: Yosys's built-in read_slang, synthesis at the slow library corner, every
OpenROAD stage repairing the SS and FF library corners with a 10 ps hold margin, the SDC
(`flow/rafter_core.sdc`, ps and fF: 1.5 GHz on clk_i, the 750 MHz clock generated on the
divider's buffer, the lane's demultiplexer as the input delays, outputs and bus on
`clk_w_o`, a 5 % derate) read again after the clock tree, then one OpenROAD session a library
corner on the routed design with its parasitics. From the flow bench in the CI run of 5c68c9b
(`build/signoff/rafter/spec/flow/tt/command.log`, each figure with the report it was read
from; issue 19's logic: clock gates, the 8:16 on falling edges, the trims held twice):

| figure | value |
|---|---|
| worst setup slack, SS (ns) | +0.0364 (+0.0094 in the CI run of 15e1467, whose worst path was the half-cycle path into the 8:16's crossing, gone) |
| worst hold slack, FF (ns) | +0.0146 |
| setup at FF / hold at SS (ns) | +0.228 / +0.046 |
| router DRC violations | 0 (2403 after the router's 0th iteration, 242, 130 and 4 after its 1st to 3rd) |
| cells / of them registers | 11646 / 1373 (12593 / 1462 before issue 19), 4 clock gates (ICGx1) |
| cell area / core area (um^2) | 1432.3 / 3227.1 (44.4 % utilisation) |
| power, the flow's default activity, SS / FF (mW) | 0.484 / 0.754 |
| the logic's power in TRAINED at the logic bench's activity, TT libraries (mW, pJ/bit at 12 Gb/s) | 2.195, 0.183 (of it 0.465 mW in the clock tree); at the gate-level activity 1.510, 0.126 |
| the same during training (ADAPT) | 4.097, 0.341; at the gate-level activity 3.065, 0.255 |
| the whole slice at tt in TRAINED: the lane's data path 0.142 (lane bench, same run) and the logic (pJ/bit) | 0.325 at the bench's activity, 0.268 at the gate-level activity |
| the flow bench's cost in that run | 2574 s wall, 7982 CPU s (NUM_CORES = 8, beside the rest of CI; the flow's stages 2208 s of it, the detailed router 1310 s) |

By module in TRAINED (mW at the bench's activity / at the gate-level activity; cells, flops
and how many of them enabled): u_lms 0.002 / 0.002 (2560 cells, 360 flops; its clock gated
off once trained: 1.142 / 0.803 in ADAPT), u_regs 0.023 / 0.023 (1879, 318, 294), u_cal 0.007 /
0.002 (1814, 223, 205), u_dfe 0.568 / 0.367 (1513, 99, 0), u_seq 0.000 / 0.000 (1516, 185,
133; 0.225 in ADAPT), u_deser 0.522 / 0.524 (520, 120, 0), u_prbs 0.574 / 0.092 (516, 61, 60),
the top 0.022 (589, 1), the clock and reset cells 0.478 (107, 6), shared gates 0.028. Before
issue 19 (the review's table, hierarchy kept, unplaced, at the flow's -global activity) the
LMS alone was 1.150 mW and the register block 0.904.

**The activity of the logic's power (issue 19).** Until issue 19 the flow's typical session
set the lane's toggle rate through `set_power_activity -global`, which in this OpenSTA
overrides every other setting and every constant: the register bus, both reset trees and the
tie cells toggled at half a word clock (6.50 mW, 0.542 pJ/bit in the CI run of 15e1467, not the
trained receiver's). Now the session takes the switching activity of the logic bench itself:
`tb/logic_bench.py activity` trains rafter_core in Verilator on `tests/cases/model`'s tt model
(seed 1) and dumps a VCD over 2048 word clocks in ADAPT (from 16 words after STATUS first reads
ADAPT) and over 2048 in TRAINED with the register bus idle (the mission after training). The
session reads the ports from the VCD (`read_vcd -scope rafter_tb/dut`), sets each register's
output by its name and each gate-driven net that keeps an RTL name from the bench's per-bit
table, holds the tie cells constant and lets OpenSTA propagate the rest (no -global, no -input):
in that run all 1373 registers and 679 nets took the bench's activity and 8555 output pins were
propagated. OpenSTA's propagation counts every input transition through a gate (it gave 3.2 to
4.2 times the bench's toggles on the named nets, `activity_*_check_ratio`), so that figure is an
upper estimate; the flow bench also runs the same bench on the flow's own netlist (`6_final.v`,
zero delay, the cells modelled from the Liberty functions by `tb/gate_cells.py`), whose VCD
names every pin (9240 output pins from it), a lower estimate (no glitch). The logic's energy
lies between the two. Issue 19's aims, the logic in TRAINED at most 0.15 pJ/bit and the whole
slice at most 0.30 pJ/bit at tt, are met at the gate-level activity (0.126, 0.268) and not at
the upper estimate (0.183, 0.325): `signoff/pending`, logic_energy_aim. The levers taken, each
measured by helper h19-energy on hierarchy-kept synthesis at per-pin activities (TT, unplaced):
clock gates in the LMS (on while it adapts, while updates are in flight and at a tap write),
the register block (a write or a snapshot), calibration (while busy) and the sequencer (off in
TRAINED and FAIL), one leaf `rtl/rafter_icg.sv` on the kit's ICGx1 (the flow takes ICG* off the
platform's DONT_USE list; the tree builder builds a tree behind each gate and balances clk_w's
latency with delay buffers), about 1.34 mW; the trims held twice instead of three times (70
flops); the 8:16 capturing on falling edges only (no half-cycle path, 120 flops for 144);
calibration's comparisons held while idle; the LMS's and calibration's data stages without
reset. Measured and not taken: the DFE's flops without reset (the kit's plain flop is the x4
DFFHQx4: 0.403 mW against 0.319 with reset). What the table then shows: the DFE, the 8:16 and
the PRBS checker run every word, and the gated trees' deeper latency put 353 hold buffers on
the word bits (helper run flow-2: 0.27 mW), open in logic_energy_aim. The routed logic's first
run with the gates took clk_w_o from the LMS's gated tree (`flow/balance_clk_out.tcl` chose the
nearest leaf of clk_w's tree); the gate-level bench found it (clk_w_o stood still until the LMS
was enabled) and the hook now leaves out every leaf behind a gate (doc/failures.md).

The specification's energy row bounds the data path (0.142 pJ/bit, limit 1.1); the whole
slice sits inside that limit too. `make lvs` fails as installed and was not run; the
gate-level simulation is the zero-delay activity run above, no timing simulation.

![the routed logic, rtl/rafter_core on ASAP7](doc/layout.png)

The logic bench (`tb/logic_bench.py checks`, the RTL in Verilator with the committed fitted
models of tt, ss and ff through DPI-C; its codes are Gray as the transistors' are) printed
failures = 0 of checks = 92 in the CI run of 5c68c9b: training in 6724 word clocks at each corner (6980
before issue 19's mend of the small step, which lasted 2304 words where LMS_SMALL asks 2048),
the taps against the models' least squares, the calibration at both ends of the trim, the
time-outs bounded from both sides, CAL_VOTE 0, the flush before the LMS, the background LMS, a
tap written in the first or second word clock after the background LMS is cleared, the lock
lost in CHECK and in TRAINED, BITS read in halves, and issue 19's cases below.

### The logic bench's cases for issue 19, and its mutants

Issue 19's review ran the logic bench with fourteen mutants of the RTL and found nine that it
passed with failures = 0. The bench now has a case aimed at each (`tb/logic_bench.py`, its
docstring lists them): each corner's trims against the model's best within half a trim step
(`trims_switch_point`: on the RTL of 9e418ec the worst is 0.23 of a step further from the idle
value than the best code, ss, 2.73 mV; the always-c and always-c+1 mutants below 0.72 to 1.0
of a step, up to 5.39 and 6.12 mV, the review's figures); the calibration's choice of c or c + 1, its ends at exactly
half ones and CAL_SETTLE's lower bound on a deterministic comparator source of the bench (no
noise, exact counts; the choice is right from CAL_SETTLE 4 up and wrong at 3, against
`doc/registers.md`'s "about 4 words"); TO_CAL at its boundary, one word short of a scan step
and of a search and equal to each; the reset values and the time-outs read from
`doc/registers.md` (`tb/regmap.py`, tested in `tests/test_regmap.py`), not from
`rtl/rafter_pkg.sv`; a convergence case that binds (LMS_LARGE and LMS_SMALL 0: ADAPT ended
after 4 blocks, the taps within LMS_CONV over the last); the LMS's range hold and its rest
point against its arithmetic's on all-zero codes (h1 written 14 stops at 16.010 codes, the sum
of the taps rests at 3.510, level and h2 move alike); the DFE's rule at integer thresholds and
at both ends of its clamp; CTRL.trim_ovr written during CAL; the small step's length in words.
Every wait of the bench is bounded by a count of word clocks (a never-locking checker now
fails its cases within 80 CPU s with the build, not at the 900 s wall-clock guard, which stays
as a last guard only), and a case whose run fails is a failed check of its own while the others
run.

On the RTL of 9e418ec the bench printed failures = 2 of checks = 92 (helper run h19-bench
mut-3): trim_ovr_during_cal (trim_o stayed on the search) and small_step_words_2048 (2304
words), the two defects that issue 19's energy work then mended in `rtl/`; on the merged RTL
it prints failures = 0 of 92 (the CI run of 5c68c9b, and helper run h19-mutants mut-base). Its CPU: about
26 s of bench runs and 70 to 80 s with the Verilator build when that is not reused
(`cpu_s`, `cpu_s_with_build`).

The mutants (`tests/mutants/*.patch`, deliberate test bugs, first written against the RTL of
main at 9e418ec and regenerated on d1c530e, the merge of issue 19's energy work: the same lines
changed, each header saying which; a restructuring that moves their context again needs them
regenerated) run with `make mutants` (`tests/mutants/run.py`: each patch on a copy of `rtl/`,
the bench on it, caught when a check fails that the unpatched copy passes). On d1c530e the
unpatched copy prints failures = 0 of checks = 92 (train_clocks 6724 at each corner), so every
check counts for a mutant. The whole run took 1356 CPU s (956 s wall, one bench at a time,
Verilator -j 2), so it is a make target, not part of CI. Its last result (helper run
h19-mutants mutants-1, on d1c530e; 15 of 16 caught, the falling-edge reset stage the listed
miss, as in helper run h19-bench mut-3 on 9e418ec):

| mutant (tests/mutants/) | result | by which checks, or the reason it is a miss | CPU s |
|---|---|---|---|
| cal_choice_always_c | caught | tt.trims_switch_point, ss.trims_switch_point, ff.trims_switch_point, cal_choice_c_or_c1, cal_end_low_at_half, cal_settle_lower_bound, cal_timeout_at_200 | 79 |
| cal_choice_always_c1 | caught | tt.trims_switch_point, ss.trims_switch_point, ff.trims_switch_point, cal_choice_c_or_c1, cal_end_low_at_half, cal_settle_lower_bound, cal_timeout_at_200 | 82 |
| cal_end_low_at_least_half | caught | cal_end_low_at_half | 86 |
| cal_timeout_one_word_late | caught | cal_timeout_at_24, cal_timeout_at_199 | 83 |
| dfe_low_clamp_removed | caught | dfe_rule_random_codes_d | 88 |
| dfe_threshold_tie | caught | dfe_rule_random_codes_b, dfe_rule_random_codes_c | 83 |
| gray_decoder_as_encoder | caught | 56 checks, among them tt.trained, tt.train_clocks, tt.taps_vs_ls, tt.trims_vs_model, tt.prbs_after_training, ... | 83 |
| lms_half7_3p75 | caught | lms_fixed_point_reference | 84 |
| lms_range_hold_removed | caught | lms_tap_range_hold | 85 |
| lms_sign | caught | 35 checks, among them tt.trained, tt.train_clocks, tt.taps_vs_ls, tt.prbs_after_training, tt.replay_model_codes, ... | 80 |
| pins_reversed | caught | 68 checks, among them tt.trained, tt.train_clocks, tt.taps_vs_ls, tt.trims_vs_model, tt.prbs_after_training, ... | 77 |
| prbs_never_locks | caught | 34 checks, among them tt.trained, tt.train_clocks, tt.prbs_after_training, tt.replay_model_codes, tt.calend_3_31_in, ... | 77 |
| rst_fall_stage_removed | not caught | timing only: the falling-edge reset stage changes when the word clock's reset is released against clk_w, not what the logic does in a cycle-based simulation; the flow's timing (the SDC's crossing) is its check | 71 |
| seq_convergence_always_true | caught | adapt_convergence_binds | 74 |
| to_cal_reset_halved | caught | registers_readback | 70 |
| weak_neighbour_ignored | caught | ss.calend_3_31_in, tt.calend_13_0_in, cal_end_low_at_half | 78 |

The one miss is a listed one: the falling-edge reset stage (`rtl/rafter_rst_fall.sv`) decides
when the word clock's reset is released against clk_w, which a cycle-based simulation of the
logic does not see; the flow's timing of that crossing is its check. The issue does not name
the review's two mutants in the DFE's and the LMS's arithmetic: dfe_threshold_tie and
lms_half7_3p75 are this bench's choice of one each (dfe_low_clamp_removed is aimed at the
clamp's case).

### The IBIS file of the input, and the model a board team loads

`ibis/rafter.ibs` (generated by `ibis/generate.py` from ngspice at tt, ss and ff; typ tt) is IBIS
7.1 throughout (`[IBIS Ver]`, its notes and the .ami's AMI_Version): the receiver's two pins in
the odd mode, the 50 ohm termination inside the power and ground clamp tables (DC sweeps of the
transistor input; both tables now cover -0.75 to 1.475 V in every column, -Vdd to 2 Vdd of ff's
0.735 V), C_comp (the input's capacitance at 100 MHz: 189.5 / 228.8 / 148.9 fF at tt / ss /
ff) with `[C Comp Corner]` pairing each with its I-V corner, `[Diff Pin]` vdiff 111 mV with
Vinl 0.389 V and Vinh 0.507 V (the data comparators' residual offset after trim plus 7.03 times
their noise, a 1e-12 error rate, over the pads' DC gain to them, the worst corner; IBIS's
defaults of 0.8 / 2.0 V lay above the supply), and an IBIS 7.1 [C Comp Model] subcircuit
(`ibis/rafter_ccomp.iss`) fitted to ngspice AC of the transistor input from 10 MHz to 20 GHz.
[Algorithmic Model] names the AMI model and `ibis/rafter.ami`, whose parameters carry the three
corners' fits (IBIS-AMI Corner format where they differ). The .ami now declares, from the fits
(`model/fit.py`): Rx_Noise (the hold and comparator noise referred to GetWave's output, 5.33 /
6.45 / 4.81 mV rms at tt / ss / ff in the committed fits of issue 14's circuits, the largest in
the merged file) and Rx_Receiver_Sensitivity (the worst residual switching point at the best
trims, 2.89 / 2.74 / 2.34 mV); Ignore_Bits 24
(the filter cascade's length in UI plus the DFE's two decisions); Max_Init_Aggressors 8 (each
aggressor row filtered with row 0's linear response; more are refused); and a Range for every
number of the one parameter table `model/ami/rafter_params.def`, which the C++ compiles: an
unknown, repeated, several-valued or out-of-range parameter, or a wrong root, is refused by
AMI_Init with a message naming it. GetWave decides as the receiver does (the held value with
its noise against the 14 comparators' levels at the trims, therm2bin's Gray code decoded as the
logic decodes it, the logic's DFE rule on codes) and reports a PRBS7 checker's counts in its params_out; its output wave carries no noise
(the simulator adds Rx_Noise). The result does not follow the simulator's sample interval:
the resampling is in the fit's own convention, and UI/16, UI/32 and UI/64 give the same decision
phase and the eye within 0.3 mV (`tests/test_ami_model.py`). The shipped library links the C++
library in and needs glibc 2.18 or newer (`model/ami/README.md`; not loaded on an older host:
none here). From the CI run of 15e1467 (the file regenerated by `make ibis` on issue 14's
circuits and committed fits):

| corner | against the transistor input, 10 MHz to 6 GHz (%) | 6 to 20 GHz (%) | C_comp alone, 10 MHz to 6 GHz (%) | clamps' slope at the bias (mS) | check-ami at UI/32, UI/16: worst GetWave error (mV) | comparison: GetWave a, d (ps) at UI/32 |
|---|---|---|---|---|---|---|
| tt | 0.36 | 19.8 | 34.7 | 23.38 | 10.37, 10.82 | 0.9963, -0.16 |
| ss | 0.79 | 14.2 | 29.3 | 20.02 | 6.52, 6.39 | 0.9944, -0.26 |
| ff | 0.68 | 22.4 | 31.5 | 27.91 | 9.24, 9.10 | 1.0013, -0.02 |

(the first four columns the ibis bench's in that run; the last two the generator's, written in
the file's notes by its run for 35c95d5 and regenerated by tests/test_ibis.py in that run.)
Above 6 GHz the regenerated IBIS-ISS subcircuit fits the input worse at tt and ff than the one
before (10.0 and 11.8 % in the CI run of 80fc980): its fit, a nonlinear least squares from
the same start, landed elsewhere on the new circuits (tt's coupling k12 0.247 then, 0.001 now);
the row is 10 MHz to 6 GHz.

pyibis-ami 10.1.0 parses the file (it skips [C Comp Model]) and loads the model it names. The
six [AMI Test Configuration]s, each corner at UI/32 and at UI/16 with a golden GetWave waveform
and a golden Init impulse from ngspice, are in `ibis/ami_test/rafter_check.ibs` (the same model
line for line; [AMI Test Configuration] is not an IBIS 7.1 keyword). `check-ami` passes them at
20 mV (worst 10.8 mV), and, since its absolute tolerance passes a 10 % gain error, the
project's own comparison fits the model's output as a x golden(t - d) and holds |a - 1| to
2.5 % and |d| to 1 ps, which fails a 5 % gain or a 2 ps delay of the model
(`tests/test_ibis.py`): GetWave a 0.993 to 1.002, d -0.02 to -0.26 ps; Init a 0.999 to 1.001,
d within 0.02 ps. The forms of [C Comp Corner], [C Comp Model], the subcircuit's F element and
Rx_Noise's Gaussian are inferred, not read in the specification's text, and no IBIS checker is
on this machine (`signoff/pending`, ibis_unchecked). Earlier descriptions of the input, and why
they were not kept, are in `doc/failures.md`.

The eye at the buffer output at tt (`doc/eye_tt.png`), the logic's training trace on the tt
model (`doc/training_tt.png`) and the bench channel's insertion loss (`doc/channel_loss.png`,
15.98 dB at 6 GHz) are the lane bench's own plots at tt in the CI run of 15e1467, the
bathtub (`doc/bathtub_tt.png`) the blocks bench's, the offset histogram (`doc/offsets_tt.png`)
the mismatch bench's and the layout (`doc/layout.png`) the flow bench's in the same run. The
longer sweeps are in `doc/reach.md` and `doc/sweeps.md`. The datasheet is
`doc/datasheet.md`; the register map `doc/registers.md`; the design failures met on the way,
with their causes and fixes, `doc/failures.md`.

![eye at the buffer output, tt](doc/eye_tt.png)
![training on the model, tt](doc/training_tt.png)

## Sign-off

The project's sign-off is `signoff` (installed on the project's machines; `signoff help`), a
tool the project needs and does not ship. `signoff run signoff/rafter.toml` runs every check;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. While an item fails
the verdict is SIGNOFF FAIL, or SIGNOFF OPEN when every failed item stands in
`signoff/pending`, a row each with its reason and best figure; CI prints that list.
The CI run of 5c68c9b gave SIGNOFF PASS, every row met, the stretch rows among them. The release check (`signoff run signoff/rafter.toml --release`) was last run on
4d1ff4c (SIGNOFF PASS, issue 14's circuits and logic) and was not run for issue 19's logic.
The project's own rows of `signoff/pending` (CI's cost, the energy aims, the trim's reach, the
kick-back and the finds of the work) stay open beside signoff's items. The configuration is
`signoff/rafter.toml`; it includes `signoff/rafter.limits.toml`, an equal copy of the locked
limits, and adds rows of its own that the lead has not locked yet: `trim_reach` (the trim
bench), `synth_setup_slack` (the short flow bench), `tspc_setup_slack` and
`slow_doubled_setup_slack` (the TSPC stages' setup slack that a test held before by rerunning
the benches' decks). Its benches: `blocks` and `lane` (`bench/rafter_bench.py`), `mismatch`
(`bench/mismatch_bench.py`), `trim` (`bench/trim_bench.py`: the trim's reach of the lane's 14
comparators at seed 1, codes 0 and 31 against 16, the mismatch bench's decks, no fit) and
`ibis` (`bench/ibis_bench.py`) at every corner, `logic` (`tb/logic_bench.py checks`), `flow`
(`flow/flow.py run`) and `flow_syn` (`flow/flow.py syn`: the flow's synthesis and floorplan and
one session at the slow library corner, minutes) once; every command runs through
`bench/timed.py`, which ends its run's log with its wall and CPU time. Its planted faults
(`tests/faults/`), each of which signoff applies to a copy and which must fail its row, each
aimed at a short bench: the termination mis-sized at 20 ohm (the IBIS model's input impedance
against the transistors', ibis_input), the second trim transistor on the wrong DAC (the trim
bench's reach, trim_reach; it was aimed at training, whose fault reran three fits), one
speculative DFE threshold with h2's sign swapped (the logic bench), and the SDC's clock period
written in ns where the kit's SDC is in ps (the short flow bench's setup slack,
synth_setup_slack; it replaces the router fault, which reran the whole flow). In the CI run of 5c68c9b each was caught: zin_error_pct
145.6 / 151.8 / 126.3 % at tt / ss / ff; trim_reach_mv -13.1 / -14.7 / -10.1 (77.1 / 87.1 /
69.1 without the fault); the logic bench's failures = 22 of 92; the short flow bench's setup
slack -1.294 ns with 2571 failing endpoints (+0.0351 without the fault). The five faults'
bench runs took 15.6 CPU minutes (the router fault's run alone was 60.6 in the CI run of
15e1467).

## Use

On a fresh machine of this kind (ngspice 45 and the ASAP7 kit under `$PDK_ROOT` with its OSDI
models, Verilator 5 and Icarus 13, OpenROAD-flow-scripts under `$FLOW_HOME` with the Python of
`$PYTHON_EXE` that has KLayout's module, and `signoff`, which the project needs and does not
ship), two commands do all set-up:

    make lane     # the typical-corner lane through signoff: table, figures, eye and training plots
    make test     # the project's pytest tests beside signoff run signoff/rafter.toml, then the open list

`make lane` runs one setting (`--corner tt --at wire_th=1`), prints the lane's progress every
two minutes, and writes `doc/eye_tt.png`, `doc/training_tt.png` and `doc/channel_loss.png` from
its run; `make flow` runs the logic's flow alone in `build/flow` and writes `doc/layout.png`;
`make behavioural` runs the lane on the behavioural stand-ins (bench bring-up only);
`make ibis` regenerates the committed IBIS files from ngspice at the three corners.
Outside CI: `make reach-frontend` and `make reach-model` (the model against the transistors
over channel length, and the model's reach; `doc/reach.md`), `make mismatch-seeds SEEDS=...
CORNER=tt` (the mismatch bench at other seeds; `doc/sweeps.md`), `make spirals` (the
equaliser's inductors as planar spirals on the kit's top metals; `doc/datasheet.md`) and
`make datasheet-rows RUN="CI run of <commit>"` (the datasheet's table of every row at every
corner from a sign-off run's report).
CI (`.ci/run`) installs what it uses, makes the Python venv, runs `make test`, and prints the
CPU minutes and wall time it took.

Cost, measured in the CI run of 5c68c9b on eight cores (each bench run's wall and CPU time from
`bench/timed.py`'s lines in its command log, which `.ci/run` prints; CPU is each run's own with
every process it waited for; signoff starts the bench runs side by side, the lanes' fits run up
to four decks at once, the mismatch and trim benches two, the flow's tools eight threads, and
pytest runs beside the sign-off):

| bench or test | what | wall / CPU (minutes) |
|---|---|---|
| blocks (each of 3 corners) | front end AC, issue 14's block decks, channel check, the model's fit, model and Verilator builds, training, the timing-margin sweeps, the error rate with its three GetWave checks, the short-channel transistor front end | 9.6 to 10.0 / 8.3 to 8.7 |
| lane (each of 4 settings) | the blocks part, then 328 bits of PRBS7 on about 1423 BSIM-CMG devices (3.50 to 3.89 CPU s a bit) | 32.9 to 40.4 / 27.8 to 30.4 |
| mismatch (each of 3 corners) | the seed-1 fit, static passes of seeds 2 to 8, each seed's model and the logic's calibration on it, the fine pass | 16.3 to 19.0 / 18.1 to 19.4 |
| trim (each of 3 corners) | the trim's reach of the lane's 14 comparators at seed 1 (codes 0, 16, 31) | 2.7 to 3.4 / 1.7 to 1.9 |
| ibis (each of 3 corners) | ngspice AC of the transistor input, the file's input model against it, its passivity | 0.1 to 0.2 / 0.1 |
| logic | the logic bench on the committed tt, ss, ff models (92 checks) | 2.4 / 1.4 |
| flow | the logic bench's activity runs (RTL, and the routed netlist at zero delay), the OpenROAD flow of rtl/rafter_core (synthesis to routed GDS: 2208 s of its stages, the detailed router 1310 s) and four sessions | 42.9 / 133.2 |
| flow_syn | synthesis, the floorplan and one session at the slow library corner | 2.8 / 2.7 |
| faults | the four planted faults, each rerunning its short bench at every setting it has (flow_syn 2.8, logic 1.4, ibis 0.6, trim 10.8 CPU minutes) | 15.6 CPU minutes in all |
| pytest | tests/ (586 passed, 1 failed: the datasheet test, see Results), beside the sign-off | 37.7 minutes wall, about 25 CPU minutes (the whole less the benches) |
| whole CI | `.ci/run` | 60.8 minutes of wall time, 382.2 CPU minutes (user 374.9, system 7.3); the benches 356.2 of it |

CI is over its 150 CPU minutes (`signoff/pending`, ci_cost): 382.2 against 380.0 in the CI run
of 15e1467, though issue 19's levers took out the router fault's rerun of the whole flow (60.6
CPU minutes then; the short flow bench and its fault now 5.5) and the trim fault's three fits
(the trim bench and its fault now 16.1): the flow bench now also runs the logic bench's two
activity runs and the gate-level one (about 6 CPU minutes), its total rose from 100.8 to 133.2
CPU minutes with fewer cells (11646 for 12593), the lanes' transients took 3.50 to 3.89 CPU s a
bit against 2.85 to 3.18 in that run (the cause not measured; the CPU time of one run here
grows with what shares the cores), and pytest has 76 more tests. The lane transients (about 90 CPU
minutes), the flow (133), the mismatch bench (56) and the blocks parts of seven runs (about 60)
are the cost; on a two-core machine CI would take over three hours against its two. Measured
and not taken: a lower core utilisation and placement density in the flow (30 % and 0.45
against 40 % and 0.60: 5786 against 6825 CPU s on two nearby RTL commits under other loads,
not a like-for-like measure); the levers of issue 14 are in ci_cost.

## Layout

| where | what |
|---|---|
| `spice/` | one block a file, hand-written ASAP7 transistor subcircuits; leaves and the four parents |
| `bench/` | the bench: channel (`channel.sp`, its fit `channel_fit.py`, its check `channel_check.py`), transmitter (`tx.sp`, `prbs.py`), the lane bench script (`rafter_bench.py`) with its capture and eye code (`decide.py`), front-end decks (`frontend.py`), the model's fit decks (`fit_decks.py`), the loop of fit, training and replay (`model_loop.py`), the seeded comparator draws (`mismatch.py`), the mismatch bench (`mismatch_bench.py`), the IBIS input bench (`ibis_bench.py`), the one ngspice runner and log rule (`ngrun.py`), the progress watcher (`progress_watch.py`), the sweeps over channel length outside CI (`reach_frontend.py`, whose short-channel check the blocks bench runs, and `reach_model.py`), behavioural stand-ins (`behavioural/`) |
| `model/budget.py` | the equaliser budget: the reference's transfer function, the sizing and the stability bounds |
| `model/ami/`, `model/ami_run.py`, `model/fit.py`, `model/stat_eye.py` | the IBIS-AMI model in C++ with its one parameter table (`rafter_params.def`) and sample API (and its sanitizer build, `make -C model/ami asan`), its pyibis-ami path, its fit from the block simulations, and its statistical eye (the error rate and the bathtub) |
| `ibis/` | `rafter.ibs` and `rafter.ami` with their generator `generate.py` and the check-ami test configurations and golden files (`ami_test/`), all generated |
| `rtl/`, `tb/` | the logic (`rafter_core`, one module a file) and its benches: Verilator with the model through DPI-C (`tb/logic_bench.py`), the Icarus reset test |
| `flow/` | the logic's OpenROAD flow (`flow.py`), its SDC (`rafter_core.sdc`), the flow's Tcl hooks (`pre_cts.tcl`, `post_cts.tcl`, `balance_clk_out.tcl`) and the per-corner timing and power session (`sta_corner.tcl`) |
| `signoff/` | the sign-off configuration, the locked limits, the open list `pending` |
| `tests/` | the project's pytest tests; `tests/cases/` their decks and inputs (`tests/cases/model/`: the fitted models of tt, ss, ff that the logic bench uses, generated by model/fit.py; `tests/cases/flow/`: flow reports for the report-reading tests); `tests/faults/` planted faults |
| `doc/` | datasheet (its row table generated by `rows.py`, its spiral estimates by `spirals.py`), register map, design failures, the sweeps outside CI (`reach.md`, `sweeps.md`), plots |
