# RAFTER datasheet (second cut)

RAFTER is a 12 GBd NRZ receiver slice on the predictive ASAP7 7 nm models at 0.7 V ±5 %, 0 to
100 °C: termination, transformer-feedback equaliser, buffer, two half-rate track-and-holds,
two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-binary encoders and TSPC
1:4 demultiplexers on transistors; eight 3-bit codes leave them at 1.5 GHz into the logic
(`rtl/rafter_core`: 8:16, a loop-unrolled 2-tap DFE with sign-sign LMS, offset calibration, a
training sequencer, a PRBS7 checker, registers), which trains itself on the IBIS-AMI model of
each corner (`model/ami/`, fitted from that corner's block simulations by `model/fit.py`). The
lane is pre-layout; the mismatch bench, the IBIS file, the logic's OpenROAD flow and the
error-rate estimate are not built yet (`signoff/pending` lists them).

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
registers in `doc/registers.md`. clk_i is ckw (1.5 GHz); a divide-by-2 behind its own buffer
module makes the 750 MHz word clock; the one crossing into it and the reset release launch from
a falling edge of clk_i (the flow notes' hold trap).

| part | what it does | sizes and steps (the files' comments give why) |
|---|---|---|
| 8:16 (`rafter_deser`) | two ckw words of eight codes into one of sixteen, index 0 the oldest | |
| DFE (`rafter_dfe`) | 2-tap loop-unrolled: four speculative thresholds K = floor(3.5 + h1 d1 + h2 d2) + 1 registered from the taps, a chain of 16 selections for each of the four start histories, the previous word's last two decisions pick one; no adder in the feedback loop | taps signed, 10 fractional bits of a code |
| LMS (`rafter_lms`) | sign-sign LMS of h1, h2 and the data level, e = code - 3.5 - A d[n] - h1 d[n-1] - h2 d[n-2] | step 2^-shift codes a sample; 4096 words large, then at least 4096 small (registers) |
| calibration (`rafter_cal`) | blocks.md's scheme, both banks at once: cal high (the bench idles the link), the comparators below k at trim 31, above at 0; a top-down scan at trim 0 first, then a search per comparator voting over 16 words (128 decisions), a time-out per comparator; a comparator that can't be brought to its toggling point is named by index | 512 words a comparator at most |
| sequencer (`rafter_seq`) | reset, calibration, adaptation, PRBS check, trained or failed with its cause; a time-out for each state; the count of word clocks from reset release to trained | time-outs 512 a comparator, 40000, 256 (lock), 2048 error-free words |
| PRBS7 checker (`rafter_prbs_chk`) | x^7 + x^6 + 1 over the 16 decisions of a word, self-synchronising, locks on two clean words, saturating error and bit counters | |

Figures (CI run of 5cd1199, the same as in that of 06c1c4f): the logic bench (`tb/logic_bench.py checks` on the committed
fitted models of tt, ss and ff, tests/cases/model) printed failures = 0 of checks = 41,
train_clocks 11592 at each corner (limit 150000: calibration 1350, adaptation 8192, check 2048
word clocks), 0 PRBS errors in 131104 bits after training, the trims within one code of the
model's toggling points, and the failed calibration named within its time-out for a comparator
pushed 400 mV beyond its trim range (each sign). The Icarus reset test (`tests/test_logic.py`)
found no X or Z on any output after reset. Not yet run: the OpenROAD flow (issue of the flow),
gate-level simulation.

## The model (model/ami, model/fit.py)

IBIS-AMI receiver in C++17 (AMI_Init, AMI_GetWave, AMI_Close) and a C sample API for the
logic's bench; one class behind both. Its chain: pad -> ctle_ir (rational fit of the ngspice
AC of the front end in circuit) -> the buffer's DC curve (DC sweep) -> buf_ir -> the hold
(th_gain from a transient of a track-and-hold into a flash bank, kT/C noise) -> 14 comparators
(the ladder's thresholds at the operating point; each comparator's switching point at nine
trim codes from a transient of the lane's 14 comparators with seed-1 mismatch; an analytic
input noise estimate) -> therm2bin. `model/ami/README.md` lists every parameter. Fitted in the CI run of 5cd1199 (blocks part of the lane bench of each corner; every figure but the CPU the same as in the CI run of 06c1c4f):

| figure | tt | ss | ff | ss, wire_th = 2 |
|---|---|---|---|---|
| the model's PRBS7 eye against the same ngspice front-end deck (%) | 0.39 | 5.27 | 0.87 | 6.16 |
| th_gain (held / buffer output) | 0.874 | 0.905 | 0.845 | 0.913 |
| ladder step (mV at the ADC input) | 35.95 | 40.19 | 31.55 | 40.19 |
| worst comparator offset at code 16, seed 1 (mV) | 35.1 | 35.6 | 35.1 | 35.6 |
| worst distance of the nearest trim code's switching point from 0, seed 1 (mV) | 2.41 | 2.94 | 2.87 | 2.52 |
| noise: hold (kT/C) / comparator estimate (mV rms) | 1.03 / 4.74 | 1.12 / 5.79 | 1.02 / 4.13 | 1.10 / 5.82 |
| the fit's ngspice CPU (s) | 122 | 141 | 140 | 144 |

These seed-1 offsets are the lane's fourteen comparators only; the offset rows of the
specification (seeds 1 to 8) need the mismatch bench, which is not built yet.

## Lane figures

From the CI run of commit 5cd1199 (`signoff run signoff/rafter.toml`: its spec/table.md and
the lane and blocks benches' command logs at each corner; every figure but the CPU the same as
in the CI run of 06c1c4f). Pre-layout, PRBS7 through the bench
channel (15.98 dB at 6 GHz), 328 bits simulated; the transistor lane carries seed-1 mismatch on
every comparator device and the trims that the logic found on the corner's model; its codes
are decided by the logic's DFE with the taps that its training found on that model, and
counted by the logic's PRBS checker after it locked.

| figure | limit | tt | ss | ff | ss, wire_th = 2 |
|---|---|---|---|---|---|
| PRBS7 errors (bits) | 0 | 0 | 0 | 0 | 0 |
| bits counted by the checker | ≥ 254 | 272 | 272 | 256 | 256 |
| eye at the buffer output (mV) | ≥ 40 | 108.0 | 102.7 | 115.3 | 103.8 |
| the model's eye, same channel and pattern, DFE off (mV) | | 100.0 | 103.1 | 110.5 | 103.0 |
| model against transistors (%) | ≤ 20 | 7.4 | 0.3 | 4.2 | 0.7 |
| decision margin after the DFE (mV at the ADC input, this run's ladder step) | printed | 71.7 | 40.1 | 62.9 | 40.4 |
| training on the model (750 MHz word clocks) | ≤ 150000 | 11592 | 11592 | 11592 | 11592 |
| energy (pJ/bit, every supply of the lane and both phases) | ≤ 1.1 at tt | 0.197 | 0.160 | 0.251 | 0.161 |
| power (mW) | | 2.36 | 1.92 | 3.01 | 1.93 |
| return loss, 10 MHz to 6 GHz (dB) | ≥ 10 | 16.19 | 16.02 | 12.83 | 16.02 |
| equaliser boost, 6 GHz over 10 MHz (dB) | ≥ 8 | 14.80 | 9.77 | 16.38 | 9.77 |
| lane transient CPU (s) / a simulated bit | | 710 / 2.16 | 659 / 2.01 | 767 / 2.34 | 646 / 1.97 |

The margin is the smallest distance of the DFE's decision variable from its threshold over the
counted bits, in codes times that run's own ladder step (the taps' mean, (r7 - r1)/3 of both
banks). It moves in whole codes: with h2 = 0.5 code the nearest decision sits one or two codes
from its threshold. The doubled wire loads on the track-and-holds and their clock buffers moved
the ss margin from 40.1 to 40.4 mV and the eye from 102.7 to 103.8 mV (both within the code
quantisation; the timing margin of the sampling phase, which would show a layout change better,
is not computed yet).

Read from the eye plot (`doc/eye_tt.png`, the same in both runs) and the tt lane.raw of the CI
run of 06c1c4f afterwards: the best phase that the eye search picks (876.0 ps) sits on a short
outward step of the buffer output,
where the track-and-hold it drives lets go of its hold capacitor; the eye over the same bits is
108.0 mV there, 102.2 mV 10 ps before and 88.8 mV 2 ps after. The specification's eye is the
buffer output's at its best phase, so `eye_mv` includes that step; the model (100.0 mV at tt)
has no such step, which is part of its 7.4 % at tt. The held value, which the comparators
decide on, is 0.85 to 0.91 of the buffer output (th_gain). Not yet examined further: the eye of
the held value itself.

## Not yet built or not yet met

See `signoff/pending`: the mismatch bench (offset rows), the IBIS file and its bench, the
logic's OpenROAD flow and its planted layout fault, the error-rate estimate and the timing
margin, the model's sanitizer tests of bad input.
