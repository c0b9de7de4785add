# RAFTER

RAFTER is an open 12 GBd NRZ receiver slice for accelerator chips, on the predictive ASAP7 7 nm
models at 0.7 V. It takes a short twinax cable between boards (16 dB of loss at 6 GHz) and
delivers the decisions of every bit, having trained itself. On transistors (hand-written
ngspice netlists, BSIM-CMG through OSDI): a 50 ohm termination, a transformer-feedback
continuous-time equaliser, a resistively loaded buffer, two half-rate CMOS track-and-holds, two
3-bit flash banks of trimmed StrongARM comparators, thermometer-to-Gray encoders and TSPC 1:4
demultiplexers (eight Gray codes at 1.5 GHz). Then the logic in SystemVerilog
(`rtl/rafter_core`: 8:16, a loop-unrolled 2-tap DFE trained by sign-data LMS on the codes'
multi-bit error, offset calibration of the 14 comparators, a training sequencer with
time-outs, a PRBS7 checker and registers on the 750 MHz word clock `clk_w_o`), routed by the
kit's stock OpenROAD flow (`flow/`). An IBIS-AMI model in C++ (`model/ami/`), fitted at each
corner from that corner's block simulations, is what the logic trains on; it ships with the
IBIS file of the receiver's input that names it (`ibis/`), and its statistical eye gives the
error rate at each corner, checked against GetWave's own error counts. Every row of the
specification's first release (`../shared/spec/specification.md`) is built and met; its clock
recovery (a phase interpolator and a CDR, after the first release) is not built yet, and it and
every other open item are in `signoff/pending`. The details, block by block and figure by figure, are in the datasheet,
[`doc/datasheet.md`](doc/datasheet.md).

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

The row table and the lane table are from the CI run of commit 455065c (`.ci/run` on a clean
clone beside a link to ../shared, with an empty HOME, 2026-12-21, on all eight cores of this
machine, nothing else running): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/report.json` and `build/signoff/rafter/spec/table.md` as they were
written, and the benches' command logs of each corner. Its verdict was **SIGNOFF PASS** (spec 26
of 26 items, faults 4 of 4, lock 2 of 2) and `.ci/run` exited 0 (673 pytest tests passed, 6
listed misses, and one listed miss that passed: signoff/pending's listed_test_misses). Against
the CI run of 15aedce the circuits, the fits and the lanes' errors are the same; what moved
follows the logic: the 8:16 without its register of pure latency hands every code to the logic
one ckw period sooner, so its training and calibration on the model's noisy codes see other
codes. The taps moved by up to 0.014 code (tt h1 0.072 against 0.079; each within 0.015 code of
the model's least squares), and with them the doubled-wire timing window at ss (42.97 against
48.18 ps) and that setting's margin (39.23 against 39.22 mV); the mismatch bench's calibrations
trimmed a few comparators a code apart (worst trimmed offset 3.75 / 3.87 / 4.40 mV at tt / ss /
ff against 3.75 / 3.65 / 4.40), and at ss with doubled wires the lane's last trim is 16 against
17. At tt the lane's checker locked one word later: it counted sent bits 54..309 (256 bits,
as every other setting did in both runs) where it counted 38..309 (272) in the CI run of
15aedce, not traced further, and the energy a bit, averaged over the counted bits, is 0.14310
against 0.14312 pJ/bit. The routed logic: setup 34.2 against 33.7 ps, hold 9.4 against 10.8
ps, 11496 cells against 11736. The new row logic_equivalence
is the equivalence bench's (`flow/equiv.py`). "Met on the schematic" means pre-layout for the
transistors: no layout of the lane is extracted; the logic's rows are read from its routed
layout with its parasitics. Every row at every corner, with its margin, is the datasheet's
[generated table](doc/datasheet.md#every-row-of-the-specification-at-every-corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.841 | dB | ff | 12.841 | 16.194 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7668 | dB | ss | 9.7668 | 16.358 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 98.754 | mV | ss | 98.754 | 115.47 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 | 4.3985 | mV | ff | 3.7538 | 4.3985 | met on the schematic |
| Worst comparator offset before trim (printed) | no limit | 41.517 | mV | tt | 41.511 | 42.485 | measured on the schematic (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 | 112 | comparators | tt | 112 | 112 | met on the schematic |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.1431 | pJ/bit | tt | 0.1431 | 0.1431 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 | 6724 | word clocks | tt | 6724 | 6724 | met on the schematic |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 | 10.986 | % | tt | 1.2962 | 10.986 | met on the schematic |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.055711 | dB | tt | 0.042765 | 0.055711 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 | 0.51845 | % | ss | 0.35952 | 0.51845 | met on the schematic |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack of the logic after routing, slow library corner | at least 0 | 0.034225 | ns | tt | 0.034225 | 0.034225 | met |
| Worst hold slack of the logic after routing, fast library corner | at least 0 | 0.009429 | ns | tt | 0.009429 | 0.009429 | met |
| Router DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 | -14.125 | log10 | ff | -36.313 | -14.125 | met on the schematic (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 39.23 | mV | ss wire_th=2 | 39.23 | 39.23 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 46.494 | mV | tt | 40.64 | 47.116 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error, the model fitted at the corner with the logic's taps | no limit | 61.849 | ps | tt | 46.875 | 61.849 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error at the slow corner, doubled wire loads, from the model fitted there | no limit | 42.969 | ps | ss wire_th=2 | 42.969 | 42.969 | measured on the schematic (stretch) |
| Least hold slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 15 | 15.517 | ps | ff | 15.517 | 25.299 | met on the schematic |
| Least hold slack of the TSPC stages at the slow corner, doubled wire loads | at least 15 | 20.513 | ps | ss wire_th=2 | 20.513 | 20.513 | met on the schematic |
| Least setup slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 10 | 18.221 | ps | ff | 18.221 | 27.735 | met on the schematic |
| Least setup slack of the TSPC stages at the slow corner, doubled wire loads | at least 10 | 29.557 | ps | ss wire_th=2 | 29.557 | 29.557 | met on the schematic |
| Least reach of the trim over the lane's 14 comparators (seed-1 mismatch, in circuit), at the nearer end of codes 0 and 31 from code 16 | at least 105 | 127.79 | mV | ss | 127.79 | 136.81 | met on the schematic |
| Worst setup slack of the logic after synthesis and the floorplan (before placement, ideal clocks), slow library corner | at least 0 | 0.043585 | ns | tt | 0.043585 | 0.043585 | met |
| Points of the synthesised logic not proved equal to the RTL (Yosys equiv_induct, each module, the clock gates as blackboxes); an undecided point is unproven | at most 0 | 0 | points | tt | 0 | 0 | met |

Per setting, the lane bench of the CI run of 455065c printed
(`build/signoff/rafter/spec/lane/SETTING/command.log`; the model, its fit and the training are
the lane's own part of the blocks bench; log10_ber is the blocks bench's at that corner, which
the lane does not compute, and at ss with doubled wires no bench computes it):

| corner | errors | bits | eye_mv | model_eye_mv | model_eye_error_pct | margin_mv | margin_codes_mv | lsb_mv | energy_pj_bit | train_clocks | h1, h2, level (codes) | least squares of the model (codes) | log10_ber | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 115.5 | 102.8 | 11.0 | 46.5 | 39.7 | 36.0 | 0.143 | 6724 | 0.072, 0.530, 2.345 | 0.080, 0.515, 2.350 | -36.31 | 1.53 |
| ss | 0 | 256 | 98.8 | 97.5 | 1.3 | 40.6 | 47.1 | 40.3 | 0.118 | 6724 | 0.036, 0.295, 2.152 | 0.040, 0.303, 2.162 | -20.82 | 1.54 |
| ff | 0 | 256 | 106.5 | 103.2 | 3.1 | 47.1 | 38.4 | 31.6 | 0.179 | 6724 | 0.060, 0.346, 2.262 | 0.053, 0.345, 2.246 | -14.12 | 1.61 |
| ss, wire_th = 2 | 0 | 256 | 98.4 | 97.2 | 1.1 | 39.2 | 46.5 | 40.3 | 0.119 | 6724 | 0.039, 0.305, 2.165 | 0.041, 0.306, 2.167 | not computed | 1.47 |

- `errors` and `bits` are the logic's own PRBS7 checker's (the RTL in Verilator, taps frozen at
  what its training found on the corner's model) over the transistor lane's codes, with seed-1
  mismatch on every comparator device and the trims that the logic's calibration found on the
  model (tt: 18 16 20 17 12 16 13 16 15 13 20 17 20 17). Python counted the same errors, a
  Python DFE with the same taps made the same decisions, and the checker kept one unbroken lock.
- The least squares are the model's own fit of the codes against the decisions (its
  rafter_ls_taps, over the training's pattern): the logic's taps sit within 0.02 code of them
  (the logic bench holds them within 0.1 code at each corner).
- `margin_mv` is the decision margin in mV at the comparators (the held differential against
  the deciding comparator's threshold, the least over the compared bits); `margin_codes_mv` is
  the DFE's variable in codes times the ladder step, what the bench printed as margin_mv before
  the margin was read at the comparators ([the lane's margins](doc/datasheet.md#the-lane)).
- `cpu_s_per_bit` was measured with the other lanes, the mismatch runs, the flow, the pytest
  tests and the blocks benches sharing the eight cores (2.05 to 2.73 in the CI run of 15aedce,
  six cores of a machine that ran a second CI beside it).
- At tt the model's eye is 11.0 % under the transistors' (the row's limit is 20 %; 3.1 % in the
  CI run of 5c68c9b, before the CMOS track-and-hold): the transmission gate's 14 fF switching
  on and off the buffer output each half period is not in the model's front end, which is
  fitted with the two track-and-holds static (signoff/pending, model_eye_tt_th; cause not
  traced); the other track-and-hold's track-onset glitch on the buffer output may lie in the
  window over which eye_mv is read, which was not checked (signoff/pending, lane_eye_glitch).

The error rate is the model's statistical eye at the model's sampling phase with the logic's
taps and trims, 1 mV rms at the ADC input and 0.02 UI rms jitter, checked at three phases
against GetWave's own error counts ([error rate](doc/datasheet.md#the-error-rate-from-the-model)).
The rest of the figures, each with its run, are in the datasheet by block:
[termination](doc/datasheet.md#termination),
[equaliser](doc/datasheet.md#equaliser) (and its inductors as the kit's spirals),
[buffer](doc/datasheet.md#buffer), [track-and-hold](doc/datasheet.md#track-and-hold),
[flash banks and comparators](doc/datasheet.md#flash-banks-and-comparators) (the mismatch
bench's offsets, the comparators' noise), [trim and calibration](doc/datasheet.md#trim-and-calibration),
[TSPC flops, demultiplexers and divider](doc/datasheet.md#tspc-flops-demultiplexers-and-divider),
[the lane](doc/datasheet.md#the-lane) (margins, doubled wire loads, energy),
[the logic and its registers](doc/datasheet.md#the-logic-and-its-registers) (its bench and
mutants), [the flow](doc/datasheet.md#the-flow), [the IBIS-AMI model](doc/datasheet.md#the-ibis-ami-model)
and [the IBIS file](doc/datasheet.md#the-ibis-file), and [sign-off and CI](doc/datasheet.md#sign-off-and-ci)
(the benches, the planted faults, the release check). The design failures met on the way, with
their causes and fixes, are in `doc/failures.md`.

![eye at the buffer output, tt](doc/eye_tt.png)
![training on the model, tt](doc/training_tt.png)

## Set-up

Two commands do all set-up on a machine of this kind:

    make lane     # the typical-corner lane through signoff: its table, figures, eye and training plots
    make test     # the pytest tests beside `signoff run signoff/rafter.toml`, then signoff/pending

What they need, none of which the project ships:

- `signoff`, the project's sign-off tool (`signoff help`). `signoff run signoff/rafter.toml`
  runs every check; its last line alone signs off: only **SIGNOFF PASS** is signed off (SIGNOFF
  FAIL while an item fails; SIGNOFF OPEN when every failed item stands in `signoff/pending`).
- ngspice (45 here) with OSDI, and the ASAP7 kit under `$PDK_ROOT` with its BSIM-CMG OSDI
  models.
- The OpenROAD flow (OpenROAD-flow-scripts) under `$FLOW_HOME`, with the Python of `$PYTHON_EXE`
  that has KLayout's module (the layout plot).
- Verilator (5 here; the logic bench and the model through DPI-C) and Icarus (13 here; the reset
  test).
- Python 3: make makes the venv (`.venv`, from `requirements.txt`) on its first run.

`make lane` runs the lane bench at one setting (`signoff sim signoff/rafter.toml lane --corner tt
--at wire_th=1`, in `build/signoff/rafter.sim.lane/`), prints the lane's progress every two
minutes (`bench/progress_watch.py`), and at its end prints the lane's main figures (errors,
bits, eye_mv, model_eye_error_pct, margin_mv, energy_pj_bit, train_clocks, cpu_s_per_bit),
copies its plots to `doc/eye_tt.png`, `doc/training_tt.png` and `doc/channel_loss.png`, and
prints signoff sim's table. That table lists every row whose figure the lane bench prints, each
judged at the run's one setting (tt, wire_th = 1.0); the rows whose limit stands at the slow
corner or at doubled wires are among them, so its "met" for those is not theirs: only `signoff
run` judges them at their corners (a 'tool:' row, sim_table_settings, in signoff/pending says
so). signoff sim ends non-zero while rows of other benches are not measured in it; the target
says so and goes on.

`make test` runs `pytest -q tests` and `make signoff` (`signoff run signoff/rafter.toml`, with
the lanes' progress) side by side, either failing fails it, and then prints `signoff/pending`,
the open list. CI (`.ci/run`) installs what it uses (apt packages too), makes the venv, runs
`make test`, and prints the CPU minutes and wall time it took. Other targets: `make signoff`
alone; `make flow` (the logic's flow in `build/flow`, `doc/layout.png`); `make behavioural`
(the lane on behavioural stand-ins, bench bring-up only); `make ibis` (the committed IBIS files
from ngspice at the three corners); outside CI, `make reach-frontend`, `make reach-model`
(`doc/reach.md`), `make mismatch-seeds SEEDS=... CORNER=tt` (`doc/sweeps.md`), `make mutants`
(the logic bench on each mutant of `tests/mutants/`), `make spirals` and `make datasheet-rows
RUN="CI run of <commit>"` (the datasheet's generated tables).

## Tree

| folder | what |
|---|---|
| `spice/` | the lane: one block a file, hand-written ASAP7 transistor subcircuits, the leaves and the four parents |
| `bench/` | the benches: channel, transmitter, the lane and blocks bench (`rafter_bench.py`), the fit's decks, the mismatch, trim and IBIS benches, the one ngspice runner (`ngrun.py`), behavioural stand-ins |
| `model/` | the equaliser budget (`budget.py`), the IBIS-AMI model in C++ (`ami/`), its fit (`fit.py`) and its statistical eye (`stat_eye.py`) |
| `ibis/` | `rafter.ibs`, `rafter.ami` and the check-ami configurations, generated by `generate.py` |
| `rtl/` | the logic, `rafter_core`, one module a file |
| `tb/` | the logic's benches: Verilator with the model through DPI-C (`logic_bench.py`), the Icarus reset test |
| `flow/` | the logic's OpenROAD flow (`flow.py`), its SDC, Tcl hooks and per-corner sessions |
| `signoff/` | the sign-off configuration `rafter.toml`, the locked limits, the open list `pending` |
| `tests/` | the pytest tests; `cases/` their decks, inputs and committed fitted models; `faults/` the planted faults; `mutants/` the logic's mutants |
| `doc/` | the datasheet (its tables generated by `rows.py` and `spirals.py`), register map, design failures, sweeps outside CI, plots |
| `.ci/` | `run`: CI on a clean clone |

## Cost

Measured in two clean-clone CI runs on this machine (AMD EPYC, eight cores, an empty HOME), one
after the other with nothing else running: that of 455065c on all eight cores, and that of
ea372e9 under `taskset -c 0,1` (two cores). ea372e9's code is 455065c's (it changes only the
README, the datasheet, doc/failures.md and signoff/pending), and both runs printed the same
figures for every row. Each bench run's wall and CPU time is from `bench/timed.py`'s lines in
its command log, which `.ci/run` prints; CPU is each run's own with every process it waited for.
signoff starts as many bench runs at once as it has cores, pytest runs beside it (`make test`),
and each bench's own pool takes at most half the cores (`bench/ngrun.py` runs_at_once: the fit
four decks at once on eight cores, one on two; the mismatch and trim benches two and one; the
flow's threads are the cores). Each bench prints a profile line a stage (`profile: STAGE CPU CPU
s, WALL s wall`) and one a deck (`profile: ngspice ...`), so that these figures add up from its
log. The same work costs more CPU on a shared machine: the clean-clone CI runs of 15aedce, a
six-core and a two-core one side by side, took 225.7 and 229.2 CPU minutes, their lane
transients 2.05 to 2.73 CPU s a bit against 1.47 to 1.61 here.

| bench or test | what it simulates | eight cores, 455065c: wall / CPU (minutes) | two cores, ea372e9: wall / CPU (minutes) |
|---|---|---|---|
| blocks (each of 3 corners) | the front end's AC, the margin decks, the channel check, the fit's decks, the model and Verilator builds, training, the timing sweeps, the error rate with its three GetWave checks, the comparator margin, the short-channel and phase-eye decks | 5.4 to 5.7 / 4.8 to 5.0 | 4.9 to 5.0 / 4.5 to 5.1 |
| lane (each of 4 settings) | its TSPC decks, the fit, the builds, training and the timing part (and at wire_th = 2 the th margin deck), then 328 bits of PRBS7 on the transistor lane | 14.6 to 17.8 / 12.3 to 13.0 | 13.7 to 19.5 / 12.5 to 13.4 |
| mismatch (each of 3 corners) | the seed-1 fit (its whole data path: the calibration reads it), passes A and B of seeds 2 to 8, each seed's model and the logic's calibration on it, the fine pass | 8.4 to 9.0 / 8.3 to 8.5 | 8.2 to 9.0 / 8.0 to 8.8 |
| trim (each of 3 corners) | the trim's reach of the lane's 14 comparators at seed 1 (codes 0, 16, 31) | 0.8 to 1.0 / 0.6 to 0.7 | 0.8 to 1.0 / 0.6 to 0.7 |
| ibis (each of 3 corners) | ngspice AC of the transistor input, the file's input model against it, its passivity | 0.1 / 0.0 | 0.0 / 0.0 |
| logic | the logic bench on the committed tt, ss, ff models (102 checks) | 1.0 / 0.7 | 0.5 / 0.6 |
| equiv | the flow's synthesis with its modules kept, each of the seven proved against the RTL | 1.1 / 1.6 | 1.5 / 1.6 |
| flow | the logic bench's activity runs (RTL, and the routed netlist at zero delay), the OpenROAD flow of rtl/rafter_core (the detailed router 1643 of its 2457 CPU s of stages on eight cores) and four sessions | 16.6 / 44.8 | 32.9 / 39.6 |
| flow_syn | synthesis, the floorplan and one session at the slow library corner | 1.0 / 1.0 | 1.5 / 1.0 |
| faults | the four planted faults, each rerunning its short bench at every setting it has | 5.3 CPU minutes in all (trim 3.0, flow_syn 1.1, logic 0.8, ibis 0.3) | 5.2 CPU minutes in all (trim 3.0, flow_syn 1.1, logic 0.8, ibis 0.3) |
| pytest | tests/ beside the sign-off (673 passed, 6 listed misses, 1 listed miss passed) | 17.1 minutes wall, about 11.7 CPU minutes (the whole less the benches) | 20.4 minutes wall, about 12.0 CPU minutes |
| whole CI | `.ci/run` | 24.7 minutes of wall time, 157.5 CPU minutes (user 153.3, system 4.3); the benches 145.4 of it | 80.8 minutes of wall time, 154.8 CPU minutes (user 150.8, system 4.0); the benches 142.4 of it |

Both runs passed (SIGNOFF PASS, `.ci/run` exit 0). The two-core run is within CI's 110 minutes
of wall time; both are over its 150 CPU minutes, by 7.5 and 4.8. What was cut, what was
measured and left, and what is left are in `signoff/pending` (ci_cost) and `doc/failures.md`
(its section on CI on any host of this kind and its cost). What the lanes' decisions rest on
stays: ten fits (the blocks, lane and mismatch benches each fit their own model), the four lane
transients (about 12.5 to 13.4 CPU minutes each), the mismatch bench's comparator passes, and
the flow's router, whose cost follows the logic's 11.5k cells.
