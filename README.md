# RAFTER

RAFTER is an open 12 GBd NRZ receiver slice for accelerator chips, on the predictive ASAP7 7 nm
models at 0.7 V. It takes a short twinax cable between boards (16 dB of loss at 6 GHz) and
delivers the decisions of every bit, having trained itself. On transistors (hand-written
ngspice netlists, BSIM-CMG through OSDI): a 50 ohm termination, a transformer-feedback
continuous-time equaliser, a resistively loaded buffer, two half-rate CMOS track-and-holds, two
3-bit flash banks of trimmed StrongARM comparators, thermometer-to-Gray encoders and TSPC 1:4
demultiplexers (eight Gray codes at 1.5 GHz). Then the logic in SystemVerilog
(`rtl/rafter_core`: 8:16, a loop-unrolled 2-tap DFE, offset calibration of the 14 comparators,
a training sequencer with time-outs, a PRBS7 checker and registers on the 750 MHz word clock
`clk_w_o`). The DFE has two modes of the flash: in the first the comparators sit on their
ladder taps and the taps are trained by sign-data LMS on the codes' multi-bit error; in the
second, which training ends in, the trims place four comparators of each bank at the DFE's
speculative thresholds (+-h1 +-h2) and two at error slicers, each comparator's trim curve
calibrated in circuit, and the taps are trained by the specification's sign-sign LMS on the
error slicers (`model/flash2.py`). The logic is routed by the
kit's stock OpenROAD flow (`flow/`). An IBIS-AMI model in C++ (`model/ami/`), fitted at each
corner from that corner's block simulations, is what the logic trains on; it ships with the
IBIS file of the receiver's input that names it (`ibis/`), and its statistical eye gives the
error rate at each corner, checked against GetWave's own error counts. Every binding row of the
specification's first release (`../shared/spec/specification.md`) is built and met, and so is
every stretch row but the error rate at ff in the second mode (-9.89 against -12); the
project's own equivalence row is open (rafter_place); its clock recovery (a phase interpolator
and a CDR, after the first release) is not built yet, and it and every other open item are in
`signoff/pending`. The details, block by block and figure by figure, are in the datasheet,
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
    8:16 at 1.5 GHz; divide-by-2 to clk_w, 750 MHz, out as clk_w_o; DFE (two modes of the
    flash: the placement of the thresholds by the trims), LMS, offset and live-ladder
    calibration, training, PRBS7 checker, registers on clk_w --> data_o, 16 decisions a
    word; cal, idle and 14 x 5 trim bits back to the lane and the link partner

 the loop at each corner: block simulations -> model/fit.py -> the .ami of the corner ->
 the logic trains on it in Verilator (model through DPI-C) -> the transistor lane runs with
 seed-1 mismatch and the logic's trims -> the logic's DFE (taps from the model) decides and
 its PRBS checker counts the lane's bits
```

## Results

The row table and the lane table are from the CI run of commit eac3394 (`.ci/run` on a clean
clone beside a link to ../shared, with an empty HOME, 2026-12-22, on all eight cores of this
machine, nothing else running): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/report.json` and `build/signoff/rafter/spec/table.md` as they were
written, and the benches' command logs of each corner. Its verdict was **SIGNOFF OPEN**, which
is not a sign-off: every row of the specification was met but for the stretch row ber_estimate
at ff (a note, -9.89 against -12), and the project's own row logic_equivalence failed (32
points of rafter_place unproven) and stands in signoff/pending (faults 4 of 4, lock 2 of 2);
`.ci/run` exited 0 (759 pytest tests passed, 6 listed misses, one listed miss that passed).
Against the CI run of 455065c the circuits and the fits are the same; the training now ends in
the flash's second mode at every setting (12764 word clocks in place of 6724), so the lanes run
with the trims the logic placed and their codes are decided in that mode: the margin rose to
56.4 / 53.1 / 51.9 mV at tt / ss / ss with doubled wires (46.5 / 40.6 / 39.2) and fell to 44.4 mV
at ff (47.1), whose transient ran with Gear's rule (the trapezoidal rule stopped on a time step
too small with these trims); the error rate from the model rose at tt and ss and fell at ff
(the datasheet's [second mode](doc/datasheet.md#the-flashs-second-mode)). "Met on the schematic" means
pre-layout for the transistors: no layout of the lane is extracted; the logic's rows are read
from its routed layout with its parasitics. Every row at every corner, with its margin, is the
datasheet's [generated table](doc/datasheet.md#every-row-of-the-specification-at-every-corner)
(`make datasheet-rows` on this run's report).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.841 | dB | ff | 12.841 | 16.194 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7668 | dB | ss | 9.7668 | 16.358 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 98.755 | mV | ss | 98.755 | 115.47 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 | 4.3985 | mV | ff | 3.7538 | 4.3985 | met on the schematic |
| Worst comparator offset before trim (printed) | no limit | 41.517 | mV | tt | 41.511 | 42.485 | measured on the schematic (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 | 112 | comparators | tt | 112 | 112 | met on the schematic |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.14211 | pJ/bit | tt | 0.14211 | 0.14211 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 | 12764 | word clocks | tt | 12764 | 12764 | met on the schematic |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 | 10.986 | % | tt | 1.2967 | 10.986 | met on the schematic |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.055711 | dB | tt | 0.042765 | 0.055711 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 | 0.51845 | % | ss | 0.35952 | 0.51845 | met on the schematic |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack of the logic after routing, slow library corner | at least 0 | 0.0209 | ns | tt | 0.0209 | 0.0209 | met |
| Worst hold slack of the logic after routing, fast library corner | at least 0 | 0.010689 | ns | tt | 0.010689 | 0.010689 | met |
| Router DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 | -9.8888 | log10 | ff | -36.385 | -9.8888 | missed on the schematic (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 51.907 | mV | ss wire_th=2 | 51.907 | 51.907 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 56.4 | mV | tt | 44.446 | 56.4 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error, the model fitted at the corner with the logic's taps | no limit | 66.406 | ps | tt | 50.13 | 66.406 | measured on the schematic (stretch) |
| Width of the sampling-phase window with no error at the slow corner, doubled wire loads, from the model fitted there | no limit | 54.688 | ps | ss wire_th=2 | 54.688 | 54.688 | measured on the schematic (stretch) |
| Least hold slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 15 | 15.517 | ps | ff | 15.517 | 25.299 | met on the schematic |
| Least hold slack of the TSPC stages at the slow corner, doubled wire loads | at least 15 | 20.513 | ps | ss wire_th=2 | 20.513 | 20.513 | met on the schematic |
| Least setup slack of the TSPC stages of the divider and demultiplexers, in circuit | at least 10 | 18.221 | ps | ff | 18.221 | 27.735 | met on the schematic |
| Least setup slack of the TSPC stages at the slow corner, doubled wire loads | at least 10 | 29.557 | ps | ss wire_th=2 | 29.557 | 29.557 | met on the schematic |
| Least reach of the trim over the lane's 14 comparators (seed-1 mismatch, in circuit), at the nearer end of codes 0 and 31 from code 16 | at least 105 | 127.79 | mV | ss | 127.79 | 136.81 | met on the schematic |
| Worst setup slack of the logic after synthesis and the floorplan (before placement, ideal clocks), slow library corner | at least 0 | 0.060467 | ns | tt | 0.060467 | 0.060467 | met |
| Points of the synthesised logic not proved equal to the RTL (Yosys equiv_induct, each module, the clock gates as blackboxes); an undecided point is unproven | at most 0 | 32 | points | tt | 32 | 32 | missed |

Per setting, the lane bench of the CI run of eac3394 printed
(`build/signoff/rafter/spec/lane/SETTING/command.log`; the model, its fit and the training are
the lane's own part of the blocks bench; log10_ber is the blocks bench's at that corner, which
the lane does not compute, and at ss with doubled wires no bench computes it):

| corner | errors | bits | eye_mv | model_eye_mv | model_eye_error_pct | margin_mv | margin_codes_mv | lsb_mv | energy_pj_bit | train_clocks | h1, h2, level (codes; second mode) | least squares of the model at the offset trims (codes) | log10_ber | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 115.5 | 102.8 | 11.0 | 56.4 | 18.0 | 36.0 | 0.142 | 12764 | 0.088, 0.471, 2.647 | 0.079, 0.519, 2.349 | -32.31 | 2.01 |
| ss | 0 | 256 | 98.8 | 97.5 | 1.3 | 53.1 | 20.1 | 40.3 | 0.119 | 12764 | 0.008, 0.308, 2.174 | 0.038, 0.304, 2.165 | -36.38 | 2.02 |
| ff (Gear's rule) | 0 | 256 | 106.3 | 103.2 | 2.9 | 44.4 | 15.8 | 31.6 | 0.179 | 12764 | -0.108, 0.413, 2.473 | 0.055, 0.347, 2.248 | -9.89 | 1.85 |
| ss, wire_th = 2 | 0 | 256 | 98.4 | 97.2 | 1.1 | 51.9 | 20.1 | 40.3 | 0.120 | 12764 | 0.016, 0.350, 2.242 | 0.040, 0.305, 2.166 | not computed | 1.73 |

- `errors` and `bits` are the logic's own PRBS7 checker's (the RTL in Verilator, in the second
  mode, taps frozen at what its training found on the corner's model: `tb/logic_bench.py replay
  --flash2`) over the transistor lane's codes, with seed-1 mismatch on every comparator device
  and the trims that the logic placed on the model (tt: 18 9 16 17 15 23 13 16 9 10 20 20 26 17;
  its offset calibration's were 18 16 20 17 12 16 13 16 15 13 20 17 20 17). Python counted the
  same errors, a Python DFE on the logic's table (model/flash2.py decide) made the same
  decisions, and the checker kept one unbroken lock.
- The least squares are the model's own fit of the codes against the decisions at the offset
  calibration's trims (its rafter_ls_taps, over the training's pattern). The second mode's
  sign-sign taps lie within half a trim step of where the error slicers rest, not within 0.02
  code of them as the first mode's did (h1 at ff has the wrong sign: signoff/pending,
  second_mode_taps).
- `margin_mv` is the decision margin in mV at the comparators (the held differential against
  the threshold of the comparator that the logic's table picks, as placed, the least over the compared bits); `margin_codes_mv` is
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

The newest column is the clean-clone CI run of eac3394 (eight cores, nothing else running), the
code with the flash's second mode: its logic (905 flops more) doubled the flow's CPU, and the
training into the second mode, the second mode's error rate and the ff lane's Gear rerun added
to the benches. No two-core run was made of it; at 258.8 CPU minutes it is over both of CI's
bounds (150 CPU minutes, and on two cores at least 129 minutes of wall time against 110):
signoff/pending, ci_cost. The columns before it:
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

| bench or test | what it simulates | eight cores, 455065c: wall / CPU (minutes) | two cores, ea372e9: wall / CPU (minutes) | eight cores, eac3394: wall / CPU (minutes) |
|---|---|---|---|---|
| blocks (each of 3 corners) | the front end's AC, the margin decks, the channel check, the fit's decks, the model and Verilator builds, training, the timing sweeps, the error rate with its three GetWave checks, the comparator margin, the short-channel and phase-eye decks | 5.4 to 5.7 / 4.8 to 5.0 | 4.9 to 5.0 / 4.5 to 5.1 | 9.5 to 10.3 / 7.8 to 8.5 |
| lane (each of 4 settings) | its TSPC decks, the fit, the builds, training and the timing part (and at wire_th = 2 the th margin deck), then 328 bits of PRBS7 on the transistor lane | 14.6 to 17.8 / 12.3 to 13.0 | 13.7 to 19.5 / 12.5 to 13.4 | 16.8 to 27.4 / 15.3 to 22.5 (ff with its Gear rerun) |
| mismatch (each of 3 corners) | the seed-1 fit (its whole data path: the calibration reads it), passes A and B of seeds 2 to 8, each seed's model and the logic's calibration on it, the fine pass | 8.4 to 9.0 / 8.3 to 8.5 | 8.2 to 9.0 / 8.0 to 8.8 | 9.6 to 10.0 / 10.8 to 11.2 |
| trim (each of 3 corners) | the trim's reach of the lane's 14 comparators at seed 1 (codes 0, 16, 31) | 0.8 to 1.0 / 0.6 to 0.7 | 0.8 to 1.0 / 0.6 to 0.7 | 1.2 to 1.5 / 0.8 to 1.0 |
| ibis (each of 3 corners) | ngspice AC of the transistor input, the file's input model against it, its passivity | 0.1 / 0.0 | 0.0 / 0.0 | 0.1 / 0.0 |
| logic | the logic bench on the committed tt, ss, ff models (102 checks in 455065c, 131 with the second mode) | 1.0 / 0.7 | 0.5 / 0.6 | 1.5 / 1.0 (131 checks) |
| equiv | the flow's synthesis with its modules kept, each of the seven proved against the RTL | 1.1 / 1.6 | 1.5 / 1.6 | 3.9 / 6.2 (eight modules) |
| flow | the logic bench's activity runs (RTL, and the routed netlist at zero delay), the OpenROAD flow of rtl/rafter_core (the detailed router 1643 of its 2457 CPU s of stages on eight cores) and four sessions | 16.6 / 44.8 | 32.9 / 39.6 | 29.1 / 90.7 |
| flow_syn | synthesis, the floorplan and one session at the slow library corner | 1.0 / 1.0 | 1.5 / 1.0 | 29.1 / 90.7 |
| faults | the four planted faults, each rerunning its short bench at every setting it has | 5.3 CPU minutes in all (trim 3.0, flow_syn 1.1, logic 0.8, ibis 0.3) | 5.2 CPU minutes in all (trim 3.0, flow_syn 1.1, logic 0.8, ibis 0.3) | 6.8 CPU minutes in all (trim 3.6, flow_syn 1.9, logic 1.0, ibis 0.3) |
| pytest | tests/ beside the sign-off (673 passed, 6 listed misses, 1 listed miss passed) | 17.1 minutes wall, about 11.7 CPU minutes (the whole less the benches) | 20.4 minutes wall, about 12.0 CPU minutes | 27.5 minutes wall, about 22 CPU minutes (759 passed, 6 listed misses, 1 listed miss passed) |
| whole CI | `.ci/run` | 24.7 minutes of wall time, 157.5 CPU minutes (user 153.3, system 4.3); the benches 145.4 of it | 80.8 minutes of wall time, 154.8 CPU minutes (user 150.8, system 4.0); the benches 142.4 of it | 41.6 minutes of wall time, 258.8 CPU minutes (user 248.1, system 10.6); the benches 236.4 of it |

Both runs passed (SIGNOFF PASS, `.ci/run` exit 0). The two-core run is within CI's 110 minutes
of wall time; both are over its 150 CPU minutes, by 7.5 and 4.8. What was cut, what was
measured and left, and what is left are in `signoff/pending` (ci_cost) and `doc/failures.md`
(its section on CI on any host of this kind and its cost). What the lanes' decisions rest on
stays: ten fits (the blocks, lane and mismatch benches each fit their own model), the four lane
transients (about 12.5 to 13.4 CPU minutes each), the mismatch bench's comparator passes, and
the flow's router, whose cost follows the logic's 11.5k cells.
