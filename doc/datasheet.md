# RAFTER datasheet (third cut)

RAFTER is a 12 GBd NRZ receiver slice on the predictive ASAP7 7 nm models at 0.7 V ±5 %, 0 to
100 °C: termination, transformer-feedback equaliser, buffer, two half-rate track-and-holds,
two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-binary encoders and TSPC
1:4 demultiplexers on transistors; eight 3-bit codes leave them at 1.5 GHz into the logic
(`rtl/rafter_core`: 8:16, a loop-unrolled 2-tap DFE with sign-data LMS, offset calibration, a
training sequencer, a PRBS7 checker, registers), which trains itself on the IBIS-AMI model of
each corner (`model/ami/`, fitted from that corner's block simulations by `model/fit.py`), and
ships with an IBIS file of its input that names that model (`ibis/`). The lane is pre-layout;
the logic is routed by the kit's stock OpenROAD flow (`flow/`). The error-rate estimate is not
built yet (`signoff/pending`).

Every figure below names the run that made it.

## Operating conditions (the locked corners)

| corner | models | temperature | vdd | rscale | cscale | lscale |
|---|---|---|---|---|---|---|
| tt | 7nm_TT | 25 °C | 0.700 V | 1.00 | 1.00 | 1.00 |
| ss | 7nm_SS | 100 °C | 0.665 V | 1.15 | 1.15 | 1.10 |
| ff | 7nm_FF | 0 °C | 0.735 V | 0.85 | 0.85 | 0.90 |

Every local net carries 0.15 fF (`cw`); `wire_th` multiplies it on the track-and-holds and
their clock buffers (2 in the slow run with doubled wires).

## Pins of rafter_lane

| pin | direction | what |
|---|---|---|
| padp, padn | in | the line, AC-coupled on the board (100 nF); the receiver sets its own common mode (about 0.45 V) |
| ck0, ck180 | in | 6 GHz phases, rail to rail (bench: ideal, 5 ps edges) |
| iref | in | 20 µA reference current into the bias block |
| cal | in | static: high stops the ladder currents (every tap at r4) for offset calibration |
| ta1_0 … ta7_4, tb1_0 … tb7_4 | in | static 5-bit trims of the 14 comparators (t4 the MSB; code 16 nominally no correction) |
| da0_0 … da3_2, db0_0 … db3_2 | out | 8 codes of 3 bits; in time order a word is a0 b0 a1 b1 a2 b2 a3 b3; they change just after ckw rises |
| ckw | out | the 1.5 GHz word clock |
| vdd, vss | supply | 0.7 V |

## Blocks

Sizes are the netlists' own (each file's comments give the reason). The figures column names
its run. "CI" is the blocks bench in the CI runs of 5ab1812 and d9404b2 (the same values);
"scratch run" is a deck of `tests/cases/` run by hand during this work on the netlist of this
commit, whose output was not kept; "netlist comment" is a figure written in the block's file
by the run that sized it, whose output was not kept either (the CI tests check these blocks at
tt, but `pytest -q` does not print their figures).

| block | topology | key sizes | figures (run) |
|---|---|---|---|
| rx_term | 50 Ω per side to a centre tap (2 pF to vss), 150 fF pad and ESD load per side | 100 Ω differential match; no DC path: the equaliser sets the common mode | return loss in the lane table (CI) |
| ctle | transformer feedback after Lu and Liu (TCAS-II 2009): Lf, Rf from output to input, Lg to the gate, k = 0.33; Rd load | N1 nmos_lvt 22 fins, Rd 750 Ω, Lf 13 nH, Lg 10 nH, Rf 7 kΩ, Cd 60 fF; inductors at Q = 10 at 6 GHz (ff) | boost, budget error, bounds (26), (27) in the lane table (CI) |
| rx_buf | degenerated NMOS pair, divider loads (360 Ω / 840 Ω), lvt tails from vbn | 64-fin slvt pair, 520 Ω degeneration, 80-fin tails | gain 0.534 / 0.502 / 0.535 at 10 MHz, output common mode 0.399 / 0.365 / 0.435 V at tt / ss / ff (CI) |
| rx_bias | 4-fin lvt diode on the 20 µA reference, 2 kΩ / 1 pF to vbn | 5 µA a fin for every mirror | vbn 0.337 / 0.348 / 0.322 V at tt / ss / ff (CI) |
| th | NMOS switch (slvt, 48 fins) with 5 fF hold capacitor and a half-size dummy per side | tracks while ck is high | 10 ps after ck falls, +100 / −100 mV held within 0.3 / 1.9 mV at tt (scratch run of sampler_th_dc; the test bounds it at 3 mV) |
| ref_ladder | six 900 Ω resistors on a mirrored 20 µA, anchored at vdd/2 | 18 mV a tap by design, thresholds (k − 4) × 36 mV | the test bounds the step at 18 mV × rscale ± 10 % at tt |
| sa_comp | StrongARM with signal, reference and trim pairs; SR latch with isolating inverters | 4-fin inputs, 1-fin lvt trim pair, R..16R trim DACs | switching point at trim codes 0 / 16 / 31: +134 / −2 / −122 mV (tt), +110 / −2 / −102 mV (ss), +122 / −2 / −114 mV (ff) (scratch run of sampler_trim) |
| therm2bin | majority bubble clean-up, then AOI/NAND encoder | 2-fin gates, 3-fin output drivers | tolerant of a single bubble; 29 / 37 / 25 ps worst delay at tt / ss / ff (netlist comment, deck digital_therm2bin) |
| tspc_dff | Yuan–Svensson 9-transistor core with a static q inverter, 11 transistors (qb is the core's own stage-3 node); `.ic` gives every flop a defined start | 2-fin stages, 3+3-fin second-stage pull-down | clock-to-q 9.9 / 13.0 / 8.0 ps (q rising), 13.2 / 17.4 / 10.6 ps (q falling), setup 8.0 / 9.4 / 6.6 ps at tt / ss / ff (netlist comment, deck digital_tspc_timing) |
| clkbuf | four-inverter chain, sizes per load | th 2 4 10 24, comparators 2 6 2 24, demux 2 4 8 16, divider 1 2 4 8 | comparators fire 10.2 / 11.7 / 9.4 ps after the hold edge at tt / ss / ff (netlist comment, deck digital_clock_loads); th chain 16.1 / 20.0 / 13.8 ps (lane bench pre-run, CI) |

Parents: `flash_bank` (ladder, seven comparators, encoder), `demux4` (24 flops: a 4-deep shift
register at 6 GHz whose first stage captures the code, and an output register on ckw; 272
devices against the first cut's 367), `clkdiv4` (two-flop Johnson counter on ck180, two delay
stages to put ckw in its window), `rafter_lane` (about 1455 BSIM-CMG devices, 1641 in the first
cut).

## The logic (rtl/rafter_core)

SystemVerilog, one module a file (`rtl/`), ports as `../shared/spec/blocks.md` gives them;
registers in `doc/registers.md`. The specification's logic section names a DFE adapted by
sign-sign LMS; the logic's issue asked for sign-data LMS on the multi-bit error or a dithered
sign-sign, and the logic has sign-data (the LMS row below and rtl/rafter_lms.sv say why).
clk_i is ckw (1.5 GHz); a divide-by-2 behind its own buffer
module makes the 750 MHz word clock clk_w, which leaves the block as `clk_w_o` (the receiver's
parallel clock): data_o, data_valid_o, trained_o, fail_o and the register bus are synchronous to
it. The one crossing into clk_w and the reset release launch from a falling edge of clk_i (the
flow notes' hold trap).

| part | what it does | sizes and steps (the files' comments give why) |
|---|---|---|
| 8:16 (`rafter_deser`) | two ckw words of eight codes into one of sixteen, index 0 the oldest | |
| DFE (`rafter_dfe`) | 2-tap loop-unrolled: four speculative thresholds K = clamp(floor(4.5 + h1 d1 + h2 d2), 0, 8) registered from the taps; the word in two halves of eight codes, each a chain of eight selections for each of its four start histories; the previous word's last two decisions pick the first half, whose last two pick the second; no adder in the feedback loop | taps signed, 10 fractional bits of a code |
| LMS (`rafter_lms`) | sign-data LMS on the multi-bit error, e = code - 3.5 - A d[n] - h1 d[n-1] - h2 d[n-2], h_k += mu e d[n-k]: the stochastic gradient of the codes' squared error, so it rests at their least-squares taps (sign-sign LMS on integer codes can only rest on a half-code grid); two samples a word (n = 14 of bank a, 15 of bank b) in six pipeline stages of at most one 15-bit carry chain, the error in 1/64 code, 28-bit accumulators in two halves with a registered carry, a range hold at +-16 codes | mu = 2^-shift codes a sample: 1/32 for 1024 words, then 1/1024 in 256-word blocks (at least 2048 words) until every tap moved by at most 1/16 code in a block; optional background step 1/4096 in TRAINED (CTRL.bg_lms) |
| calibration (`rafter_cal`) | blocks.md's scheme, both banks at once: cal high (the bench idles the link), the comparators below k at trim 31, above at 0; a top-down scan at trim 0 (a comparator deciding 1 there lies beyond the trim's low end: cause cal_end_low with its index), then per comparator a vote at trim 31 (at most half ones: beyond the high end, cal_end_high), a five-bit SAR, and votes at c and c + 1 that bracket the toggling point, the one nearer half taken; a neighbour whose vote at its forcing trim was not unanimous is put on its strong side and the code read one step away, so it never mis-trims the comparator beside it | trials of 8 settle + 16 vote + 1 decide words; 9 trials a comparator, 1575 words in all; a time-out per comparator (512 words) |
| sequencer (`rafter_seq`) | reset, calibration, a flush of settle + 5 words with the LMS off, adaptation, PRBS check, trained or failed with its cause; a time-out for each state; a lock lost in CHECK fails as lock_lost; in TRAINED the checker is watched (lock_lost, prbs_errors) unless CTRL.watch_off; the count of word clocks from reset release to trained | time-outs 512 a comparator, 40000, 256 (lock), 2048 error-free words |
| PRBS7 checker (`rafter_prbs_chk`) | x^7 + x^6 + 1 over the 16 decisions of a word, self-synchronising, locks on two clean words, saturating error and bit counters a clock behind the word; lock_lost is set while the counters are held too | |

The logic bench (`tb/logic_bench.py checks` on the committed fitted models of tt, ss and ff
in tests/cases/model), in the CI run of commit eaf4729 (`signoff run`, 2026-12-20; the same in
that of ee87ba3), printed failures = 0 of
checks = 69; train_clocks 6980 at each corner (limit 150000: calibration 1578, adaptation
3344, check 2050 word clocks); the trained taps against the model's least squares (h1, h2,
level in codes):

| corner | the logic | least squares of the model | worst difference (aim 0.1) |
|---|---|---|---|
| tt | 0.017, 0.495, 2.159 | 0.015, 0.486, 2.144 | 0.016 |
| ss | 0.008, 0.296, 1.949 | -0.001, 0.291, 1.946 | 0.009 |
| ff | -0.030, 0.357, 2.220 | -0.039, 0.361, 2.213 | 0.009 |

and 0 PRBS errors in 131088 bits after training at each corner; the trims within one code of
the model's best; a comparator inside either end of its trim's reach by 0.15 of a trim step
trained within one step of its best code, and one outside by 0.4 of a step failed as
cal_end_high or cal_end_low naming it (comparators 0, 3, 10 and 13; and at 400 mV beyond the
range); each time-out fired within [TO, TO + 4] words of its value; CAL_VOTE 0 trained; the LMS
moved no tap before the flush had passed; the background LMS, the lock lost in CHECK (held and
not), an error and a burst in TRAINED, TRAINED unwatched, BITS read in halves across wraps, a
reset mid-training. The Icarus reset test (`tests/test_logic.py`) found no X or Z on any output
after reset (pytest in the same CI run). Not run: gate-level simulation.

The flow (`flow/flow.py`, `make flow`): the kit's stock OpenROAD-flow-scripts on
`rtl/rafter_core`, platform asap7, Yosys's built-in read_slang, synthesis at CORNER = WC, every
OpenROAD stage at the SS and FF library corners (WC and BC NLDM lists) with a 10 ps hold margin
and the timing repair after the tree in POST_CTS_TCL with the SDC read again
(`flow/rafter_core.sdc`: the 1.5 GHz clock on clk_i in ps, the 750 MHz clock generated on the
divider's buffer, input delays from the lane's demultiplexer, output and bus delays on
`clk_w_o`, a 5 % derate). Then one OpenROAD session a library corner on the routed design with
its parasitics: setup at SS, hold at FF, and the power at the lane's toggle rate.
From the flow bench in the CI run of eaf4729 (every figure but the cost the same as in that of ee87ba3; `build/signoff/rafter/spec/flow/tt/command.log`,
each figure with the report it was read from):

| figure | value | limit |
|---|---|---|
| worst setup slack, SS libraries alone (ns) | +0.0124, u_clkdiv.phase_o -> u_deser.pair_q[42] (the half-cycle path into the falling-edge crossing) | at least 0 |
| worst hold slack, FF libraries alone (ns) | +0.0100, code_i[20] -> u_deser.new_q[20] | at least 0 |
| setup at FF / hold at SS (ns) | +0.158 / +0.041 | |
| router DRC violations | 0 (the router at 2364 after its first iteration, 199 after its second) | at most 0 |
| cells (6_report.json, finish__design__instance__count__stdcell) / registers | 12710 / 1462 | |
| cell area / core area (um^2), utilisation | 1519.4 / 3382.3, 44.9 % | |
| power at the flow's default activity, SS / FF (mW) | 0.485 / 0.750 | |
| power at the lane's toggle rate, TT libraries (mW) | 6.51: codes 0.5 transitions a clk_i period, every other input 0.5 a clk_w period, register bus and reset still | |
| energy per bit of the logic at 12 Gb/s (pJ/bit) | 0.543 | |
| energy per bit of the whole slice at tt: the lane's data path 0.197 (lane bench, same run) and the logic 0.543 (pJ/bit) | 0.740 | the specification's 1.1 bounds the data path |
| cost | 2289 s wall, 6698 CPU s (NUM_CORES = 8, beside the rest of CI) | |

The layout is `doc/layout.png` (the bench's PNG of that run's GDS, KLayout). The repair after
the tree, with both library corners in one session, inserted 495 hold buffers for 132
endpoints with hold misses (4_1_cts.log of that run) and 29 more after global routing; which
paths they sit on was not examined, and with both corners in one session the flow notes' trap
of a divided clock's slow latency at the fast corner can make some of them needless.
`make lvs` fails as installed and was not run; no gate-level simulation was run.

## The model (model/ami, model/fit.py)

IBIS-AMI receiver in C++17 (AMI_Init, AMI_GetWave, AMI_Close) and a C sample API for the
logic's bench; one class behind both. Its chain: pad -> ctle_ir (rational fit of the ngspice
AC of the front end in circuit) -> the buffer's DC curve (DC sweep) -> buf_ir -> the hold
(th_gain from a transient of a track-and-hold into a flash bank, kT/C noise) -> 14 comparators
(the ladder's thresholds at the operating point; each comparator's switching point at nine
trim codes from a transient of the lane's 14 comparators with seed-1 mismatch; an analytic
input noise estimate) -> therm2bin. `model/ami/README.md` lists every parameter. Fitted in the CI run of eaf4729 (blocks part of the lane bench of each corner; every figure but the CPU the same as in the CI runs of ee87ba3, 5cd1199 and 06c1c4f):

| figure | tt | ss | ff | ss, wire_th = 2 |
|---|---|---|---|---|
| the model's PRBS7 eye against the same ngspice front-end deck (%) | 0.39 | 5.27 | 0.87 | 6.16 |
| th_gain (held / buffer output) | 0.874 | 0.905 | 0.845 | 0.913 |
| ladder step (mV at the ADC input) | 35.95 | 40.19 | 31.55 | 40.19 |
| worst comparator offset at code 16, seed 1 (mV) | 35.1 | 35.6 | 35.1 | 35.6 |
| worst distance of the nearest trim code's switching point from 0, seed 1 (mV) | 2.41 | 2.94 | 2.87 | 2.52 |
| noise: hold (kT/C) / comparator estimate (mV rms) | 1.03 / 4.74 | 1.12 / 5.79 | 1.02 / 4.13 | 1.10 / 5.82 |
| the fit's ngspice CPU (s), beside the rest of CI | 218 | 252 | 246 | 286 |

Bad input: AMI_Init, AMI_GetWave, AMI_Close and the sample API refuse an empty, malformed or
out-of-range parameter string, a row or wave size of 0 or below, null pointers, non-finite
samples and closed or unknown handles with 0 and a message, and take a wave of 1 or of a million
samples (equal to the same wave in chunks) and any positive row size; a second AMI_Close of a
handle does nothing, and the objects of the last 8 closed handles are kept, because pyibis-ami
reads a closed handle's message after its failed re-initialise. `tests/test_ami_bad_input.py`
runs 108 such cases and pyibis-ami's double close against the library built with
-fsanitize=address,undefined (LeakSanitizer on); in a run of that file alone while it was built
(2026-12-19) 110 passed in 37 s, its build 20 s of that, and all passed in the CI run of
f62e95b.

These seed-1 offsets are the lane's fourteen comparators only; the offset rows of the
specification (seeds 1 to 8) are the mismatch bench's, below.

## Comparator offsets (mismatch bench)

`bench/mismatch_bench.py`, in the CI run of commit eaf4729 (`signoff run`, 2026-12-20; every figure but the CPU the same in that of ee87ba3). The 14
comparators of the lane at seeds 1 to 8, 112 in all: 10 mV sigma `delvtrand` on each of the 41
devices of every comparator (numpy `default_rng(seed)`, bench/mismatch.py's order; seed 1 is
the lane's draws), clocked as in the lane (one clock chain 2 6 2 24 a bank from an ideal 6 GHz
phase), ladders in calibration (references equal). The offset is the differential input at
which the comparator decides 1 and 0 equally often (its switching point: the transient has no
noise).

- Before trim: code 16, from the coarse pass (seed 1: the fit's own nine-code pass; seeds 2
  to 8: seven codes 0 8 12 16 20 24 31), bracketed to +-1 mV at worst.
- The trim: what the logic's calibration (rtl/rafter_cal.sv in Verilator, through
  tb/logic_bench.py train) found on the model built from that seed's own switching points.
- After trim: a fine pass, each comparator static at its trim, bracketed to +-0.125 mV.

| corner | comparators | before trim: worst / sigma / mean (mV) | after trim: worst / sigma / mean (mV) | trim step (mV, mean) | worst residual (trim steps) | beyond half a step | calibration failures | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 112 | 63.4 / 20.95 / -1.04 | 3.69 / 1.61 / 0.01 | 5.35 | 0.72 | 2 | 0 | 23.6 |
| ss | 112 | 67.2 / 21.73 / -0.81 | 3.77 / 1.81 / -0.15 | 5.58 | 0.65 | 14 | 0 | 25.6 |
| ff | 112 | 62.4 / 21.05 / -0.89 | 3.82 / 1.70 / -0.19 | 5.42 | 0.70 | 9 | 0 | 23.9 |
| limit | ≥ 112 | printed | ≤ 10 worst | | | | | ≤ 20 a corner (the mismatch issue's aim) |

The residual is |offset after trim| over the step of the comparator's own curve at its code
(half its change from code - 1 to code + 1); 0.5 would be the code nearest 0 on the transistor
curve every time. The calibration takes the nearer of the two codes that bracket the toggling
point by its vote over the model's comparator noise (4 to 6 mV rms), and the neighbour for 2 to
14 of the 112. The worst before trim, 62 to 67 mV, is a comparator of seed 6 at every corner;
the calibration reached every comparator of every seed (no failure), and no fine search had to
widen (fine_pass_wide 0). The histogram at tt is `doc/offsets_tt.png`, the bench's own plot of
that run. The CPU is the bench's and all its children's, beside the rest of the CI run (the
flow among it): above the 20-minute aim, against 13.1 to 14.6 minutes in the CI run of f62e95b
with the same decks. The same decks' CPU has risen on this machine since that run (the lane's
too, below), and not with the flow: in the clean-clone run of b111c49, whose flow stopped at
once, the lane took 3.6 to 4.1 CPU s a bit (signoff/pending, ci_cost).

## Lane figures

From the CI run of commit eaf4729 (`signoff run signoff/rafter.toml`, every figure but the CPU the same as in that of ee87ba3: its spec/table.md and
the lane and blocks benches' command logs at each corner). Pre-layout, PRBS7 through the bench
channel (15.98 dB at 6 GHz), 328 bits simulated; the transistor lane carries seed-1 mismatch on
every comparator device and the trims that the logic found on the corner's model; its codes
are decided by the logic's DFE with the taps that its training found on that model, and
counted by the logic's PRBS checker after it locked.

| figure | limit | tt | ss | ff | ss, wire_th = 2 |
|---|---|---|---|---|---|
| PRBS7 errors (bits) | 0 | 0 | 0 | 0 | 0 |
| bits counted by the checker | ≥ 254 | 272 | 256 | 256 | 256 |
| eye at the buffer output (mV) | ≥ 40 | 108.0 | 102.7 | 115.3 | 103.8 |
| the model's eye, same channel and pattern, DFE off (mV) | | 100.0 | 103.1 | 110.5 | 103.0 |
| model against transistors (%) | ≤ 20 | 7.4 | 0.3 | 4.2 | 0.7 |
| decision margin after the DFE (mV at the ADC input, this run's ladder step) | printed | 71.1 | 48.1 | 57.6 | 47.5 |
| the same in codes | | 1.98 | 1.20 | 1.83 | 1.18 |
| taps h1, h2, level from the training on the model (codes) | | 0.017, 0.495, 2.159 | 0.008, 0.296, 1.949 | -0.030, 0.357, 2.220 | 0.025, 0.291, 1.965 |
| training on the model (750 MHz word clocks) | ≤ 150000 | 6980 | 6980 | 6980 | 6980 |
| energy (pJ/bit, every supply of the lane and both phases) | ≤ 1.1 at tt | 0.197 | 0.160 | 0.251 | 0.161 |
| power (mW) | | 2.36 | 1.92 | 3.01 | 1.93 |
| return loss, 10 MHz to 6 GHz (dB) | ≥ 10 | 16.19 | 16.02 | 12.83 | 16.02 |
| equaliser boost, 6 GHz over 10 MHz (dB) | ≥ 8 | 14.80 | 9.77 | 16.38 | 9.77 |
| lane transient CPU (s) / a simulated bit | | 1249 / 3.81 | 1165 / 3.55 | 1336 / 4.07 | 1146 / 3.49 |

The margin is the smallest distance of the DFE's decision variable from its threshold over the
counted bits, in codes times that run's own ladder step (the taps' mean, (r7 - r1)/3 of both
banks). With the sign-sign LMS before, whose h2 rested at 0.50 code at every corner, it was
71.7 / 40.1 / 62.9 mV at tt / ss / ff (CI run of f62e95b): the least-squares taps move it
by -0.6 / +8.0 / -5.3 mV, the decision variable's fraction following h2 (0.495 / 0.296 / 0.357).
The lane transient's CPU is 1.7 to 1.8 times that of the same deck in the CI run of f62e95b
(2.01 to 2.34 CPU s a bit); the decks are the same, and the clean-clone run of b111c49, whose
flow stopped at once, gave 3.6 to 4.1 on this machine.

## Margins at doubled wire loads

The timing margin (`lane.timing_margin_ps`) is the width of the window of sampling phases in
which the model just fitted at that corner and setting, with the logic's trims and taps from
its training on it, makes no error over the lane's bits (PRBS7 bits 24 to 327, the model's
noise on at seed 1), on a grid of ts/4 = 0.651 ps stepped out from the model's own phase until
the first error on each side; the logic itself (RTL, replay) made the same decisions at the
phase and at both edges. From the CI run of eaf4729 (the lane bench of each setting; the same in that of ee87ba3):

| figure | tt | ss | ff | ss, wire_th = 2 | moved at ss |
|---|---|---|---|---|---|
| timing margin (ps), noise on | 61.8 | 48.2 | 56.6 | 46.9 | -1.3 |
| window, early / late of the model's phase (ps) | 20.8 / 41.0 | 22.1 / 26.0 | 42.3 / 14.3 | 21.5 / 25.4 | |
| timing margin (ps), noise off | 65.1 | 53.4 | 60.5 | 53.4 | 0.0 |
| timing margin (ps), the model's least-squares taps | 61.8 | 48.2 | 56.6 | 46.9 | -1.3 |
| the lane's phase from the window's early / late edge (ps) | 35.7 / 26.1 | 21.6 / 26.5 | 42.1 / 14.6 | 21.5 / 25.4 | |
| the logic's h2 (codes) | 0.495 | 0.296 | 0.357 | 0.291 | -0.005 |
| decision margin (mV at the ADC input), lane | 71.1 | 48.1 | 57.6 | 47.5 | -0.5 |

The doubled wire loads take two grid steps (1.3 ps) of the slow corner's window with the noise
on and none noise-free, and 0.5 mV of its decision margin (the ladder step is the same, 40.17
mV; the margin in codes moved from 1.196 to 1.184). With the logic's taps at least squares the
window is the one that the model's own least-squares taps give at every setting; with the
sign-sign LMS before it was 54.7 / 42.3 / 52.1 ps at tt / ss / ff against 57.9 / 46.2 / 56.0 ps
(CI run of f62e95b), and its doubled-wire move (+7.2 ps) was the taps' half-code step, not the
wires.

Read from the eye plot (`doc/eye_tt.png`) and the tt lane.raw of the CI run of 06c1c4f: the
best phase that the eye search picks (876.0 ps) sits on a short outward step of the buffer
output, where the track-and-hold it drives lets go of its hold capacitor; the eye over the same
bits was 108.0 mV there, 102.2 mV 10 ps before and 88.8 mV 2 ps after (the same eye, 108.0 mV,
in the CI runs of ee87ba3 and eaf4729). The specification's eye is the buffer output's at its best phase, so
`eye_mv` includes that step; the model (100.0 mV at tt) has no such step, which is part of its
7.4 % at tt. The held value, which the comparators decide on, is 0.85 to 0.91 of the buffer
output (th_gain). Not yet examined further: the eye of the held value itself.

## IBIS input model (ibis/)

`ibis/rafter.ibs`, `ibis/rafter.ami` and `ibis/rafter_ccomp.iss`, generated by
`ibis/generate.py` (`make ibis`) from ngspice DC, AC and transient decks of the transistor input
at the three corners; `ibis/README.md` gives the structure. Columns: typ tt; the I-V tables min
ss and max ff; C_comp and the subcircuit's parameters by value (min ff, max ss), as IBIS
requires min <= typ <= max. Figures from the CI run of eaf4729 (the same as in the CI runs of ee87ba3 and
f62e95b and the ibis bench's run through `signoff sim` on the code of 0f66051):

| figure | tt | ss | ff |
|---|---|---|---|
| bias point where the clamp tables carry no current (V; ngspice op) | 0.4481 (0.4482) | 0.4448 (0.4448) | 0.4511 (0.4511) |
| clamps' slope there, the termination with the equaliser's input (mS a pin) | 23.39 | 20.02 | 27.92 |
| C_comp = C(100 MHz) (fF a pin) | 189.49 | 228.80 | 148.88 |
| [C Comp Model]: Cpad (fF) | 131.29 | 161.21 | 103.03 |
| branch 1 L, R, C (nH, ohm, fF) | 5.484, 142.4, 151.95 | 5.506, 124.8, 183.47 | 7.135, 259.9, 100.92 |
| branch 2 L, R, C (nH, ohm, fF); k12 | 9.189, 39.9, 23.19; 0.247 | 14.672, 103.8, 18.11; 0.001 | 27.473, 356.1, 27.51; 0.001 |
| branch 3 (negative, F gain -2) L, R, C (nH, ohm, fF); resonance | 5.000, 76.6, 116.94; 6.58 GHz | 5.500, 99.2, 133.99; 5.86 GHz | 5.450, 74.4, 82.58; 7.50 GHz |
| zin_error_pct, 10 MHz to 6 GHz (limit 10 %) | 0.92 | 0.79 | 0.36 |
| the same from 6 to 20 GHz (%) | 10.0 | 14.1 | 11.8 |
| C_comp alone instead of the subcircuit, 10 MHz to 6 GHz / 6 to 20 GHz (%) | 34.7 / 34.7 | 29.3 / 47.7 | 31.6 / 38.7 |
| least Re(Y) of the whole input to 100 GHz (mS, at GHz) | 17.01 at 6.69 | 16.48 at 6.13 | 18.43 at 7.56 |
| check-ami, worst / rms error against ngspice (mV; tolerance 20) | 16.93 / 4.73 | 10.60 / 3.32 | 15.23 / 4.49 |

The bias point, slope, C_comp, errors and Re(Y) are the bench's; the subcircuit's values and
the check-ami errors are the generator's, written in the file's notes (`make ibis`;
tests/test_ibis.py, which runs check-ami and passed in the CI run).

The subcircuit's values are fitted, not the netlist's elements (several sit on the limits the
generator takes from the netlist); its third branch alone has negative conductance, the input
with the clamps does not. The check-ami tolerance is 20 mV, half the specification's 40 mV eye
limit: a model within 20 mV of the transistors at every sample and a model eye above 80 mV
would put the transistor eye above 40 mV. Not described: the even (common) mode. Not checked:
the keyword's and the F element's forms against the IBIS 7.1 and IBIS-ISS texts, and no
ibischk (`signoff/pending`).

## Not yet built or not yet met

See `signoff/pending`: the error-rate estimate (stretch row log10_ber), CI's cost, and the
finds of this work in files that the project does not own.
