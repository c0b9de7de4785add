# RAFTER datasheet (first cut)

RAFTER is a 12 GBd NRZ receiver slice on the predictive ASAP7 7 nm models at 0.7 V ±5 %, 0 to
100 °C: termination, transformer-feedback equaliser, buffer, two half-rate track-and-holds,
two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-binary encoders and TSPC
1:4 demultiplexers. Eight 3-bit codes leave the transistors at 1.5 GHz. This first cut is
pre-layout; the logic after it, the mismatch bench, the IBIS-AMI model and the IBIS file are not
built yet (`signoff/pending` lists them).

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
| tspc_dff | Yuan–Svensson 9-transistor core with static output inverters | 2-fin stages, 3+3-fin second-stage pull-down | clock-to-q 8.4 to 17.9 ps over corners (netlist comment); 10.4 ps at tt for d = 1 (scratch run of the characterisation test) |
| clkbuf | four-inverter chain, sizes per load | th 2 4 10 24, comparators 2 6 2 24, demux 2 4 8 16, divider 1 2 4 8 | comparators fire 10.2 / 11.7 / 9.4 ps after the hold edge at tt / ss / ff (netlist comment, deck digital_clock_loads); th chain 16.1 / 20.0 / 13.8 ps (lane bench pre-run, CI) |

Parents: `flash_bank` (ladder, seven comparators, encoder), `demux4` (capture, 4-deep shift
register at 6 GHz, output register on ckw), `clkdiv4` (two-flop Johnson counter on ck180),
`rafter_lane`.

## Lane figures

From the CI run of commit 5ab1812 (`signoff run signoff/rafter.toml`: its spec/values.csv and
the lane and blocks benches' command logs at each corner). Pre-layout, PRBS7 through the bench
channel (15.98 dB at 6 GHz), 256 bits compared after 24 of settling and 48 of training; codes
decided by the Python 2-tap DFE (sign-sign LMS over the training segment).

| figure | limit | tt | ss | ff | ss, wire_th = 2 |
|---|---|---|---|---|---|
| PRBS7 errors (bits) | 0 | 0 | 0 | 0 | 0 |
| bits compared | ≥ 254 | 256 | 256 | 256 | 256 |
| eye at the buffer output (mV) | ≥ 40 | 107.9 | 103.1 | 115.4 | 103.5 |
| decision margin after the DFE (mV at the ADC input) | printed | 54.0 | 35.9 | 54.0 | 35.6 |
| energy (pJ/bit, every supply of the lane and both phases) | ≤ 1.1 at tt | 0.198 | 0.161 | 0.252 | 0.161 |
| power (mW) | | 2.37 | 1.93 | 3.02 | 1.93 |
| return loss, 10 MHz to 6 GHz (dB) | ≥ 10 | 16.19 | 16.02 | 12.83 | |
| equaliser boost, 6 GHz over 10 MHz (dB) | ≥ 8 | 14.80 | 9.77 | 16.38 | |
| budget against ngspice AC (dB) | ≤ 1 | 0.045 | 0.037 | 0.025 | |
| Rf over its minimum (26) | ≥ 1 | 5.41 | 6.11 | 4.96 | |
| M maximum (27) over M | ≥ 1 | 1.97 | 2.35 | 1.77 | |
| ngspice CPU time of the lane bench (s) | | 2981 | 3257 | 2706 | 3246 |

The margin counts codes at the typical step of 36 mV (the ladder's step follows rscale: about
41 mV at ss, 31 mV at ff); its lowest is at ss. The doubled wire loads on the track-and-holds
and their clock buffers cost 0.3 mV of it at ss.

## Not yet built or not yet met

See `signoff/pending`: the mismatch bench, the logic and its flow, the AMI model and its fit,
the IBIS file, the training and error-rate figures. Until the logic and the model exist, the
lane's codes are decided by a 2-tap DFE whose taps come from a sign-sign LMS in Python
(`bench/decide.py`) over a training segment of the same run.
