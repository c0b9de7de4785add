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

Every figure below is from the CI run of commit 80fc980 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-20, eight cores): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/spec/table.md` as it was written, and the benches' command logs of each
corner. The verdict of that run was **SIGNOFF PASS** (spec 19 of 19 items, faults 4 of 4, lock 2 of 2;
`.ci/run` exit 0): every row of the specification was met,
the stretch row of the error-rate estimate among them (log10_ber -19.36 / -13.20 / -13.24 at
tt / ss / ff, limit -12). "Met on the schematic" means pre-layout for the transistors: no
layout of the lane is extracted; the logic's rows are read from its routed layout with its
parasitics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | ss | 256 | 272 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.834 | dB | ff | 12.834 | 16.188 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7666 | dB | ss | 9.7666 | 16.379 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 102.74 | mV | ss | 102.74 | 115.25 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 | 4.3374 | mV | tt | 3.7663 | 4.3374 | met on the schematic |
| Worst comparator offset before trim (printed) | no limit | 63.432 | mV | tt | 62.448 | 67.186 | measured on the schematic (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 | 112 | comparators | tt | 112 | 112 | met on the schematic |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.19691 | pJ/bit | tt | 0.19691 | 0.19691 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 | 6980 | word clocks | tt | 6980 | 6980 | met on the schematic |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 | 6.0275 | % | ff | 5.2698 | 6.0275 | met on the schematic |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.044675 | dB | tt | 0.025208 | 0.044675 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 | 0.92175 | % | tt | 0.35951 | 0.92175 | met on the schematic |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack of the logic after routing, slow library corner | at least 0 | 0.010822 | ns | tt | 0.010822 | 0.010822 | met |
| Worst hold slack of the logic after routing, fast library corner | at least 0 | 0.007886 | ns | tt | 0.007886 | 0.007886 | met |
| Router DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 | -13.197 | log10 | ss | -19.357 | -13.197 | met on the schematic (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 47.236 | mV | ss wire_th=2 | 47.236 | 47.236 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 68.852 | mV | tt | 46.961 | 68.852 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error, the model fitted at the corner with the logic's taps | no limit | 61.849 | ps | tt | 48.177 | 61.849 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error at the slow corner, doubled wire loads, from the model fitted there | no limit | 47.526 | ps | ss wire_th=2 | 47.526 | 47.526 | measured on the schematic (stretch) |

Per corner, the lane bench of that run printed (`build/signoff/rafter/spec/lane/CORNER/command.log`;
the model, its fit and the training are the blocks part of the same run):

| corner | errors | bits | eye_mv | model_eye_mv | model_eye_error_pct | margin_mv | lsb_mv | energy_pj_bit | train_clocks | h1, h2, level (codes) | least squares of the model (codes) | log10_ber | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 272 | 108.0 | 101.6 | 5.9 | 68.9 | 35.9 | 0.197 | 6980 | 0.062, 0.479, 2.129 | 0.040, 0.478, 2.120 | -19.36 | 3.10 |
| ss | 0 | 256 | 102.7 | 97.3 | 5.3 | 47.0 | 40.2 | 0.160 | 6980 | 0.053, 0.278, 1.910 | 0.037, 0.269, 1.893 | -13.20 | 2.99 |
| ff | 0 | 256 | 115.3 | 108.3 | 6.0 | 55.3 | 31.5 | 0.251 | 6980 | 0.062, 0.314, 2.169 | 0.036, 0.319, 2.150 | -13.24 | 3.39 |
| ss, wire_th = 2 | 0 | 256 | 103.8 | 97.2 | 6.4 | 47.2 | 40.2 | 0.161 | 6980 | 0.047, 0.277, 1.939 | 0.026, 0.268, 1.919 | -13.73 | 3.07 |

`errors` and `bits` are the logic's own PRBS7 checker's (the RTL in Verilator, taps frozen at
what its training found on the corner's model) over the transistor lane's codes, with seed-1
mismatch on every comparator device and the trims that the logic's calibration found on the
model (tt: 19 16 18 12 18 23 15 21 21 10 13 18 18 16); Python counted the same errors and a
Python DFE with the same taps made the same decisions, and the checker kept one unbroken lock.
The least squares are the model's own fit of the codes against the decisions (the model's
rafter_ls_taps, over the training's pattern): the logic's taps sit within 0.03 code of them
(the logic bench holds them within 0.1 code at each corner). The lane's cpu_s_per_bit was
measured with the four lanes, the three mismatch runs, the flow, the pytest tests and the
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
run of 80fc980:

| corner | log10 BER at the model's phase | that phase (ps) | noise at the held node (mV rms) | the bathtub's lowest: log10 BER, at phase (ps) | GetWave's checks: phase (ps), estimate (log10), bits, errors counted / expected, z | misses | CPU (s): estimate, checks |
|---|---|---|---|---|---|---|---|
| tt | -19.36 | 9.77 | 4.93 | -19.49, at 8.46 | -13.3, -1.98, 14149, 124 / 149, -1.89; -11.1, -2.94, 129470, 166 / 150, +1.21; 50.8, -2.03, 15934, 158 / 150, +0.55 | 0 | 6.7, 13.1 |
| ss | -13.20 | 27.99 | 5.96 | -13.61, at 29.30 | 3.9, -2.00, 15021, 138 / 149, -0.99; 7.5, -3.00, 150531, 152 / 150, +0.17; 56.3, -2.02, 15726, 150 / 149, +0.05 | 0 | 6.2, 15.8 |
| ff | -13.24 | 31.90 | 4.34 | -21.16, at 26.69 | -15.3, -2.03, 16011, 140 / 150, -0.93; -12.0, -2.98, 144664, 153 / 150, +0.26; 44.6, -1.95, 13333, 155 / 149, +0.56 | 0 | 5.8, 13.1 |

The figure judged is the blocks bench's (the lane bench's blocks part printed -19.36 / -13.20 /
-13.24 / -13.73 at tt / ss / ff / ss with doubled wires). At ss and ff the model's phase (the
best of Init's linear eye) lies 1.3 and 5.2 ps from the bathtub's lowest: -13.2 at ss is the
row's worst, 1.2 decades inside the limit. The bathtub is the tt run's (`doc/bathtub_tt.png`,
the blocks bench's plot at tt in that run).

![the model's bathtub at tt](doc/bathtub_tt.png)

The model's ctle now compresses as the transistors' does: its boost falls with swing (6 GHz
gain 4.53 at 50 mV to 1.24 at 500 mV at tt), which a memoryless curve after the linear filter
could not carry (tried first: the short-channel error stayed at 20 %), so the fit
(`model/fit.py` fit_ctle_bank, from the corner's own large-signal deck fit_ctle) gives a bank
of six filters blended by an envelope of the high-frequency swing; small signals and Init's
impulse are the linear model's, bit for bit. The blocks bench runs the transistor front end
at a short channel (2 of the bench channel's 20 sections, 1.6 dB) beside the model:

| corner | transistors' eye (mV) | the model's eye (mV): with the bank / linear ctle | error (%): with the bank / linear | eye width: transistors / model (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 171.1 | 153.7 / 137.6 | -10.2 / -19.6 | 79.0 / 71.0 | 8.6 |
| ss | 146.3 | 138.8 / 46.1 | -5.1 / -68.5 | 52.5 / 41.0 | 9.3 |
| ff | 234.5 | 224.8 / 163.9 | -4.1 / -30.1 | 73.5 / 72.5 | 10.1 |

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
switching points (`bench/mismatch_bench.py`). From the CI run of 80fc980:

| corner | comparators | before trim: worst / sigma / mean (mV) | after trim: worst / sigma / mean (mV) | trim step (mV, mean) | worst residual (trim steps) | over half a step | calibration failures | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 112 | 63.4 / 20.95 / -1.04 | 4.34 / 1.71 / 0.00 | 5.36 | 0.72 | 7 | 0 | 18.3 |
| ss | 112 | 67.2 / 21.73 / -0.81 | 3.77 / 1.80 / -0.09 | 5.58 | 0.65 | 13 | 0 | 19.9 |
| ff | 112 | 62.4 / 21.05 / -0.89 | 3.82 / 1.68 / -0.15 | 5.43 | 0.65 | 6 | 0 | 18.2 |

The residual is |offset after trim| over the step of the comparator's own curve at its code;
0.5 would mean every trim is the code nearest zero on the transistor's curve. 6 to 13 of the
112 sit beyond half a step: the calibration votes over the model's comparator noise (4 to
6 mV rms) and takes the nearer of the two codes that bracket the toggling point by that vote.
Before trim is read from the coarse pass (bracketed to +-1 mV at worst), after trim from a fine
pass at each comparator's trim (+-0.125 mV). The worst after trim, 3.8 to 4.3 mV, was 3.7 to
3.8 mV in the CI run of eaf4729, whose models had no ctle bank (the same transistors and seeds;
the calibration's votes on the model moved a few trims by one code).

![comparator offsets before and after trim, tt](doc/offsets_tt.png)

### Margins, and the doubled wire loads (ss)

The decision margin is the lane's: the smallest distance of the DFE's decision variable from
its threshold over the counted bits, in codes, times that run's ladder step, in mV at the ADC
input. The timing margin is the width of the window of sampling phases with no error over the
lane's bits (PRBS7 bits 24 to 327), swept on the model fitted at that corner and setting with
the logic's trims and taps (the model's noise on at seed 1, a 0.651 ps grid), stepped out from
the model's own phase until the first error on each side. From the CI run of 80fc980:

| figure | tt | ss | ff | ss, wire_th = 2 | moved at ss |
|---|---|---|---|---|---|
| decision margin (mV) | 68.9 | 47.0 | 55.3 | 47.2 | +0.3 |
| decision margin (codes) | 1.92 | 1.17 | 1.75 | 1.18 | +0.01 |
| timing margin (ps), noise on | 61.8 | 48.2 | 56.0 | 47.5 | -0.7 |
| window, early / late of the model's phase (ps) | 22.8 / 39.1 | 23.4 / 24.7 | 43.0 / 13.0 | 23.4 / 24.1 | |
| timing margin (ps), noise off | 66.4 | 54.0 | 59.9 | 54.0 | +0.0 |
| timing margin (ps), the model's least-squares taps | 61.8 | 48.2 | 56.0 | 47.5 | -0.7 |
| the lane's phase from the window's early / late edge (ps) | 37.0 / 24.8 | 22.9 / 25.2 | 42.1 / 13.9 | 22.8 / 24.7 | |
| log10 BER from the model (blocks part) | -19.36 | -13.20 | -13.24 | -13.73 | -0.5 |

With the logic's taps at least squares the timing margin is the one that the model's own
least-squares taps give at every setting. The doubled wire loads move the slow
corner's decision margin by +0.3 mV and take one grid step (0.65 ps) of its window with the
noise on; noise-free the window is the same. Of the UI of 83.3 ps the window is 57 to 74 %. (The CI run of eaf4729,
before the ctle bank: 61.8 / 48.2 / 56.6 / 46.9 ps and 71.1 / 48.1 / 57.6 / 47.5 mV.)

### The logic, routed

`flow/flow.py` runs the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform asap7) on
`rtl/rafter_core`: Yosys's built-in read_slang, synthesis at the slow library corner, every
OpenROAD stage repairing the SS and FF library corners with a 10 ps hold margin, the SDC
(`flow/rafter_core.sdc`, ps and fF: 1.5 GHz on clk_i, the 750 MHz clock generated on the
divider's buffer, the lane's demultiplexer as the input delays, outputs and bus on
`clk_w_o`, a 5 % derate) read again after the clock tree, then one OpenROAD session a library
corner on the routed design with its parasitics. From the flow bench in the CI run of 80fc980
(`build/signoff/rafter/spec/flow/tt/command.log`, each figure with the report it was read
from):

| figure | value |
|---|---|
| worst setup slack, SS (ns) | +0.0108 (u_clkdiv.phase_o -> u_deser.pair_q, the half-cycle path into the falling-edge crossing) |
| worst hold slack, FF (ns) | +0.0079 (u_lms.en2_q -> u_lms.en3_q: the LMS's enable pipeline, which a tap write now clears) |
| setup at FF / hold at SS (ns) | +0.160 / +0.037 |
| router DRC violations | 0 (2455 after the router's first iteration, 192 after its second) |
| cells / of them registers | 12457 / 1462 |
| cell area / core area (um^2) | 1499.4 / 3322.9 (45.1 % utilisation) |
| power, the flow's default activity, SS / FF (mW) | 0.484 / 0.747 |
| power at the lane's toggle rate, TT libraries (mW) | 6.46 (codes 0.5 transitions a clk_i period, every other input 0.5 a clk_w period, bus and reset still) |
| energy per bit of the logic at 12 Gb/s (pJ/bit) | 0.538 |
| energy per bit of the whole slice at tt, the lane's 0.197 and the logic's (pJ/bit) | 0.735 |
| the flow's cost in that run | 1925 s wall, 5898 CPU s (NUM_CORES = 8, beside the rest of CI) |

The specification's energy row bounds the data path (0.197 pJ/bit, limit 1.1); the whole
slice, at 0.735, sits inside that limit too. `make lvs` fails as installed and was not run; no
gate-level simulation was run.

![the routed logic, rtl/rafter_core on ASAP7](doc/layout.png)

The logic bench (`tb/logic_bench.py checks`, the RTL in Verilator with the committed fitted
models of tt, ss and ff through DPI-C) printed failures = 0 of checks = 72 in that run:
training in 6980 word clocks at each corner, the taps against the models' least squares, the
calibration at both ends of the trim, the time-outs bounded from both sides, CAL_VOTE 0, the
flush before the LMS, the background LMS, a tap written in the first or second word clock
after the background LMS is cleared (three new cases: a write now cancels the LMS's updates in
flight, `rtl/rafter_lms.sv`; on the RTL before, LEVEL written as 2683/1024 read back 2681 or
2469), the lock lost in CHECK and in TRAINED, and BITS read in halves.

### The IBIS file of the input, and the model a board team loads

`ibis/rafter.ibs` (generated by `ibis/generate.py` from ngspice at tt, ss and ff; typ tt) is IBIS
7.1 throughout (`[IBIS Ver]`, its notes and the .ami's AMI_Version): the receiver's two pins in
the odd mode, the 50 ohm termination inside the power and ground clamp tables (DC sweeps of the
transistor input; both tables now cover -0.75 to 1.475 V in every column, -Vdd to 2 Vdd of ff's
0.735 V), C_comp (the input's capacitance at 100 MHz: 189.5 / 228.8 / 148.9 fF at tt / ss /
ff) with `[C Comp Corner]` pairing each with its I-V corner, `[Diff Pin]` vdiff 114 mV with
Vinl 0.387 V and Vinh 0.509 V (the data comparators' residual offset after trim plus 7.03 times
their noise, a 1e-12 error rate, over the pads' DC gain to them, the worst corner; IBIS's
defaults of 0.8 / 2.0 V lay above the supply), and an IBIS 7.1 [C Comp Model] subcircuit
(`ibis/rafter_ccomp.iss`) fitted to ngspice AC of the transistor input from 10 MHz to 20 GHz.
[Algorithmic Model] names the AMI model and `ibis/rafter.ami`, whose parameters carry the three
corners' fits (IBIS-AMI Corner format where they differ). The .ami now declares, from the fits
(`model/fit.py`): Rx_Noise (the hold and comparator noise referred to GetWave's output, 5.55 /
6.51 / 5.03 mV rms at tt / ss / ff, the largest in the merged file) and Rx_Receiver_Sensitivity
(the worst residual switching point at the best trims, 2.75 / 3.25 / 3.40 mV); Ignore_Bits 24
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
none here). From the CI run of 80fc980:

| corner | against the transistor input, 10 MHz to 6 GHz (%) | 6 to 20 GHz (%) | C_comp alone, 10 MHz to 6 GHz (%) | clamps' slope at the bias (mS) | check-ami at UI/32, UI/16: worst GetWave error (mV) | comparison: GetWave a, d (ps) at UI/32 |
|---|---|---|---|---|---|---|
| tt | 0.92 | 10.0 | 34.7 | 23.38 | 10.15, 10.60 | 0.9964, -0.17 |
| ss | 0.79 | 14.1 | 29.3 | 20.02 | 6.11, 6.22 | 0.9942, -0.26 |
| ff | 0.36 | 11.8 | 31.6 | 27.91 | 9.16, 9.01 | 1.0016, -0.05 |

(the first four columns the ibis bench's in that run; the last two the generator's, written in
the file's notes by its run for d2dccfe and regenerated by tests/test_ibis.py in that run)

pyibis-ami 10.1.0 parses the file (it skips [C Comp Model]) and loads the model it names. The
six [AMI Test Configuration]s, each corner at UI/32 and at UI/16 with a golden GetWave waveform
and a golden Init impulse from ngspice, are in `ibis/ami_test/rafter_check.ibs` (the same model
line for line; [AMI Test Configuration] is not an IBIS 7.1 keyword). `check-ami` passes them at
20 mV (worst 10.6 mV), and, since its absolute tolerance passes a 10 % gain error, the
project's own comparison fits the model's output as a x golden(t - d) and holds |a - 1| to
2.5 % and |d| to 1 ps, which fails a 5 % gain or a 2 ps delay of the model
(`tests/test_ibis.py`): GetWave a 0.993 to 1.002, d -0.05 to -0.26 ps; Init a 0.999 to 1.001,
d within 0.02 ps. The forms of [C Comp Corner], [C Comp Model], the subcircuit's F element and
Rx_Noise's Gaussian are inferred, not read in the specification's text, and no IBIS checker is
on this machine (`signoff/pending`, ibis_unchecked). Earlier descriptions of the input, and why
they were not kept, are in `doc/failures.md`.

The eye at the buffer output at tt (`doc/eye_tt.png`), the logic's training trace on the tt
model (`doc/training_tt.png`) and the bench channel's insertion loss (`doc/channel_loss.png`,
15.98 dB at 6 GHz) are the lane bench's own plots at tt in the CI run of 80fc980, the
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
The CI run of 80fc980 gave SIGNOFF PASS, every row met, the stretch
rows among them. The release check (`signoff run signoff/rafter.toml --release`, nothing may
be open) was run on 80fc980 after that CI run, on a clean clone of its own (63.2 minutes wall,
415.9 CPU minutes of user and system time): **SIGNOFF PASS** (exit 0; spec 19 of 19 with every
stretch row met, faults 4 of 4, lock 2 of 2). Its bars judge signoff's items; the project's own
rows of `signoff/pending` (CI's cost on two cores and the finds of the work) stay open beside it.
An earlier release run, of c55e0c4 at the lowest priority beside this issue's work, ended
SIGNOFF FAIL: the trim fault's blocks bench at ff did not finish within its time-out (spec 19 of
19 had passed). The
configuration is `signoff/rafter.toml`; it includes `signoff/rafter.limits.toml`, an equal
copy of the locked limits. Its benches: `blocks` and `lane` (`bench/rafter_bench.py`),
`mismatch` (`bench/mismatch_bench.py`) and `ibis` (`bench/ibis_bench.py`) at every corner,
`logic` (`tb/logic_bench.py checks`) and `flow` (`flow/flow.py run`) once. Its planted faults
(`tests/faults/`), each of which signoff applies to a copy and which must fail its row: the
termination mis-sized at 20 ohm (the IBIS model's input impedance against the transistors',
ibis_input), the second trim transistor on the wrong DAC (training on the fitted model), one
speculative DFE threshold with h2's sign swapped (the logic bench), and the detailed router
capped at one iteration (the routed logic's DRC count). In the CI run of 80fc980 each was
caught: zin_error_pct 145.0 / 151.8 / 126.3 % at tt / ss / ff; trained 0 at each corner (the
fit's trim_unreachable 11 or 12); the logic bench's failures = 17 of 72; violations = 192 (the
router stopped after its second iteration; setup and hold were still met).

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

Cost, measured in the CI run of 80fc980 on eight cores (wall times from each run's command log;
CPU seconds are each run's own; signoff starts eight bench runs at once, the lanes' fits run
up to four decks side by side, the mismatch bench two, and the flow's tools eight threads):

| bench or test | what | cost |
|---|---|---|
| blocks (each of 3 corners) | front end AC, channel check, the model's fit (fit_cpu_s 207 / 229 / 233 at tt / ss / ff), model and Verilator builds while the fit runs, training, the timing-margin sweeps (16 to 21 CPU s), the error rate and bathtub (6 to 7 CPU s) with its three GetWave checks (13 to 16 CPU s), the short-channel transistor front end (9 to 10 CPU s) | about 5 minutes wall |
| lane (each of 4 settings) | the blocks part, then 328 bits of PRBS7 on about 1455 BSIM-CMG devices | 980 to 1112 CPU s of transient (3.0 to 3.4 CPU s a bit) |
| mismatch (each of 3 corners) | the seed-1 fit, the coarse pass of seeds 2 to 8, each seed's model and the logic's calibration on it, the fine pass at the trims | 18.3 / 19.9 / 18.2 CPU minutes at tt / ss / ff, 1048 to 1280 s wall |
| ibis (each of 3 corners) | ngspice AC of the transistor input to 20 GHz, the file's input model against it, its passivity to 100 GHz | seconds |
| logic | the logic bench on the committed tt, ss, ff models (72 checks) | about a minute |
| flow | the OpenROAD flow of rtl/rafter_core (synthesis to routed GDS) and the three timing and power sessions | 1925 s wall, 5898 CPU s (98.3 CPU minutes) |
| faults | the four planted faults side by side, each rerunning its bench at every setting it has: the flow fault 1315 s wall and 5178 CPU s | 1327 s wall |
| pytest | tests/ (the block decks at three corners, the behavioural lane, the model and the model under the sanitizers, the error rate against GetWave, the large-signal ctle, the IBIS file and its fresh generation, the fit, the mismatch bench's parts, the timing margin, the logic, the flow's report reading, the datasheet's generators, the reach sweep's parts) | 478 passed in 2227 s wall, beside the sign-off |
| whole CI | `.ci/run` | 62.6 minutes of wall time, 413.4 CPU minutes (user 404.9, system 8.5); make test 3699 s |

The flow bench and its fault took 185 of those 413 CPU minutes. On two cores this CI would take
at least about 207 minutes (an estimate from its CPU time; not run), over CI's 120: that is in
`signoff/pending` (ci_cost), and the fit of CI to two cores is the next issue's. The same CI on
this machine took 454.8 CPU minutes for eaf4729 (the lanes then 3.5 to 4.1 CPU s a bit, now
3.0 to 3.4 with the same decks: the host's load, not the design, moved them).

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
