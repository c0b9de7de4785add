# RAFTER

RAFTER is an open 12 GBd NRZ receiver slice for accelerator chips, on the predictive ASAP7
7 nm models at 0.7 V. It takes a short twinax cable between boards (16 dB of loss at 6 GHz)
and delivers the decisions of every bit, having trained itself: a 50 ohm termination, a
transformer-feedback continuous-time equaliser, a resistively loaded buffer, two half-rate NMOS
track-and-holds, two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-binary
encoders and TSPC 1:4 demultiplexers on transistors (eight codes at 1.5 GHz), then the logic in
SystemVerilog (`rtl/rafter_core`: 8:16, a loop-unrolled 2-tap DFE with sign-sign LMS, offset
calibration of the 14 comparators, a training sequencer with time-outs, a PRBS7 checker,
registers), and an IBIS-AMI model in C++ (`model/ami/`) fitted at each corner from that
corner's block simulations, on which the logic trains. The mismatch bench, the IBIS file, the
logic's OpenROAD flow and the error-rate estimate are the next parts of the specification
(`../shared/spec/specification.md`; `signoff/pending`).

```
 bench: TX PRBS7 800 mVppd - 150 fF - channel (RLGC, 16 dB @ 6 GHz) - 100 nF --+
                                                                              | padp/padn
+ rafter_lane (transistors) --------------------------------------------------+-------------+
| rx_term -- ctle -- rx_buf --+-- th (ck0) ---- flash_bank a -- demux4 a --+                 |
|   rx_bias - vbn -+          +-- th (ck180) -- flash_bank b -- demux4 b --+-- da*, db*     |
| ck0, ck180 -- clkbuf (one per load) -- th, sa_comp, demux4, clkdiv4 ------+-- ckw          |
+-------------------------------------------------------------------------------------------+
  8 codes x 3 bits at 1.5 GHz, ckw --> rtl/rafter_core: 8:16 at 1.5 GHz; DFE, LMS, offset
  calibration, training, PRBS7 checker, registers at 750 MHz --> 16 decisions at 750 MHz;
  cal and 14 x 5 trim bits back to the lane

 the loop at each corner: block simulations -> model/fit.py -> the .ami of the corner ->
 the logic trains on it in Verilator (model through DPI-C) -> the transistor lane runs with
 seed-1 mismatch and the logic's trims -> the logic's DFE (taps from the model) decides and
 its PRBS checker counts the lane's bits
```

## Results

Every figure below is from the CI run of commit 5cd1199 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-19, eight cores): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/spec/table.md` as it was written, and the lane and blocks benches'
command logs of each corner. The verdict of that run was **SIGNOFF OPEN**: every row that
failed is on `signoff/pending`, each a row whose bench is not built yet (the mismatch bench, the
IBIS file, the flow). "Met on the schematic" means pre-layout: no layout is extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | ff | 256 | 272 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.834 | dB | ff | 12.834 | 16.188 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7666 | dB | ss | 9.7666 | 16.379 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 102.74 | mV | ss | 102.74 | 115.25 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 |  | mV |  |  |  | not measured |
| Worst comparator offset before trim (printed) | no limit |  | mV |  |  |  | not measured (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 |  | comparators |  |  |  | not measured |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.19691 | pJ/bit | tt | 0.19691 | 0.19691 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 | 11592 | word clocks | tt | 11592 | 11592 | met on the schematic |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 | 7.3944 | % | tt | 0.34711 | 7.3944 | met on the schematic |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.044675 | dB | tt | 0.025208 | 0.044675 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 |  | % |  |  |  | not measured |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack of the logic after routing, slow library corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic after routing, fast library corner | at least 0 |  | ns |  |  |  | not measured |
| Router DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 |  | log10 |  |  |  | not measured (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 40.41 | mV | ss wire_th=2 | 40.41 | 40.41 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 71.695 | mV | tt | 40.135 | 71.695 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error, the model fitted at the corner with the logic's taps | no limit |  | ps |  |  |  | not measured (stretch) |
| Width of the sampling-phase window with no error at the slow corner, doubled wire loads, from the model fitted there | no limit |  | ps |  |  |  | not measured (stretch) |

Per corner, the lane bench of that run printed (`build/signoff/rafter/spec/lane/CORNER/command.log`;
the model, its fit and the training are the blocks part of the same run):

| corner | errors | bits | eye_mv | model_eye_mv | model_eye_error_pct | margin_mv | lsb_mv | energy_pj_bit | train_clocks | h1, h2, level (codes) | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 272 | 108.0 | 100.0 | 7.4 | 71.7 | 35.9 | 0.197 | 11592 | -0.001, 0.504, 2.001 | 2.16 |
| ss | 0 | 272 | 102.7 | 103.1 | 0.3 | 40.1 | 40.2 | 0.160 | 11592 | -0.001, 0.500, 1.998 | 2.01 |
| ff | 0 | 256 | 115.3 | 110.5 | 4.2 | 62.9 | 31.5 | 0.251 | 11592 | -0.003, 0.498, 2.003 | 2.34 |
| ss, wire_th = 2 | 0 | 256 | 103.8 | 103.0 | 0.7 | 40.4 | 40.2 | 0.161 | 11592 | 0.000, 0.494, 1.999 | 1.97 |

`errors` and `bits` are the logic's own PRBS7 checker's (the RTL in Verilator, taps frozen at
what its training found on the corner's model) over the transistor lane's codes, with seed-1
mismatch on every comparator device and the trims that the logic's calibration found on the
model (tt: 19 16 18 12 19 23 15 21 21 10 13 18 18 16); Python counted the same errors and a
Python DFE with the same taps made the same decisions, and the checker kept one unbroken lock.
The lane's cpu_s_per_bit was measured with the four lanes, the pytest tests and the blocks
benches sharing the eight cores. These figures, the table and the three plots are the same as
in the CI run of 06c1c4f, but for the CPU: the same lane deck took 3.27 CPU s a bit alone on the
machine of that run (`make lane` after it), 2.16 in this CI run and 2.63 in a `signoff sim`
lane run at tt on 6594790's tree on this machine (doc/failures.md): the aim of 3 is met on
this machine, not by a cheaper lane.

The eye at the buffer output at tt (`doc/eye_tt.png`), the logic's training trace on the tt
model (`doc/training_tt.png`) and the bench channel's insertion loss (`doc/channel_loss.png`,
15.98 dB at 6 GHz) are the lane bench's own plots at tt in that CI run. The datasheet is
`doc/datasheet.md`; the register map `doc/registers.md`; the design failures met on the way,
with their causes and fixes, `doc/failures.md`.

![eye at the buffer output, tt](doc/eye_tt.png)
![training on the model, tt](doc/training_tt.png)

## Sign-off

The project's sign-off is `signoff` (installed on the project's machines; `signoff help`), a
tool the project needs and does not ship. `signoff run signoff/rafter.toml` runs every check;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. Until every row of the
specification is built and met the verdict is SIGNOFF OPEN: every failed item then stands in
`signoff/pending`, a row each with its reason and best figure, and CI prints that list. The
configuration is `signoff/rafter.toml`; it includes `signoff/rafter.limits.toml`, an equal
copy of the locked limits. Its benches: `blocks` and `lane` (`bench/rafter_bench.py`) at every
corner, `logic` (`tb/logic_bench.py checks`) once; its planted faults: the termination
mis-sized (return loss), the second trim transistor on the wrong DAC (training on the fitted
model), one speculative DFE threshold with h2's sign swapped (the logic bench).

## Use

On a fresh machine of this kind (ngspice 45 and the ASAP7 kit under `$PDK_ROOT` with its OSDI
models, Verilator 5 and Icarus 13, and `signoff`, which the project needs and does not ship),
two commands do all set-up:

    make lane     # the typical-corner lane through signoff: table, figures, eye and training plots
    make test     # the project's pytest tests beside signoff run signoff/rafter.toml, then the open list

`make lane` runs one setting (`--corner tt --at wire_th=1`), prints the lane's progress every
two minutes, and writes `doc/eye_tt.png`, `doc/training_tt.png` and `doc/channel_loss.png` from
its run; `make behavioural` runs the lane on the behavioural stand-ins (bench bring-up only).
CI (`.ci/run`) installs what it uses, makes the Python venv and runs `make test`.

Cost, measured in the CI run of 5cd1199 on eight cores (CPU seconds are each run's own; the
fit's decks run up to four side by side, the Verilator and model builds beside them):

| bench or test | what | cost |
|---|---|---|
| blocks (each of 4 settings) | front end AC, channel check, the model's fit (fit_cpu_s 122 / 141 / 140 / 144 at tt / ss / ff / ss wire_th 2), model and Verilator builds while the fit runs, training | 146 to 204 s wall each, all benches starting together |
| lane (each of 4 settings) | the blocks part, then 328 bits of PRBS7 on about 1455 BSIM-CMG devices | 646 to 767 CPU s of transient (1.97 to 2.34 CPU s a bit), 866 to 985 s wall |
| logic | the logic bench on the committed tt, ss, ff models (41 checks) | 76 s to build (at -O0, beside the other benches), 9 s of runs |
| faults | the three planted faults side by side, each rerunning its bench at every setting it has | 395 s wall (the trim fault's, whose fit searches every point again over +-255.5 mV: 6.5 minutes; the termination's 4 minutes; the logic's half a minute) |
| pytest | tests/ (the block decks at three corners, the behavioural lane, the model, the fit, the logic) | 115 passed in 614 s wall, beside the sign-off |
| whole CI | `.ci/run` | 23 min 32 s wall (make test 1382 s; 112 CPU minutes of user time) |

On two cores the same work (about 114 CPU minutes) would take at least about 60 minutes (an
estimate from that CPU time; not run), inside CI's 120 but not its aim of 30 minutes; on these
eight cores it took 24 minutes. The first such run (commit 2893e63, the same benches) took 24
min 20 s; the run of 06c1c4f before these changes took 46 minutes.

## Layout

| where | what |
|---|---|
| `spice/` | one block a file, hand-written ASAP7 transistor subcircuits; leaves and the four parents |
| `bench/` | the bench: channel (`channel.sp`, its fit `channel_fit.py`, its check `channel_check.py`), transmitter (`tx.sp`, `prbs.py`), the lane bench script (`rafter_bench.py`) with its capture and eye code (`decide.py`), front-end decks (`frontend.py`), the model's fit decks (`fit_decks.py`), the loop of fit, training and replay (`model_loop.py`), the seeded comparator draws (`mismatch.py`), the one ngspice runner and log rule (`ngrun.py`), the progress watcher (`progress_watch.py`), behavioural stand-ins (`behavioural/`) |
| `model/budget.py` | the equaliser budget: the reference's transfer function, the sizing and the stability bounds |
| `model/ami/`, `model/ami_run.py`, `model/fit.py` | the IBIS-AMI model in C++ with its sample API, its pyibis-ami path, and its fit from the block simulations |
| `rtl/`, `tb/` | the logic (`rafter_core`, one module a file) and its benches: Verilator with the model through DPI-C (`tb/logic_bench.py`), the Icarus reset test |
| `signoff/` | the sign-off configuration, the locked limits, the open list `pending` |
| `tests/` | the project's pytest tests; `tests/cases/` their decks and inputs (`tests/cases/model/`: the fitted models of tt, ss, ff that the logic bench uses, generated by model/fit.py); `tests/faults/` planted faults |
| `doc/` | datasheet, register map, design failures, plots |
