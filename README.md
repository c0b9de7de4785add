# RAFTER

RAFTER is an open 12 GBd NRZ receiver slice for accelerator chips, on the predictive ASAP7
7 nm models at 0.7 V. It takes a short twinax cable between boards (16 dB of loss at 6 GHz)
and delivers 3-bit codes of every bit: a 50 ohm termination, a transformer-feedback
continuous-time equaliser, a resistively loaded buffer, two half-rate NMOS track-and-holds,
two 3-bit flash banks of trimmed StrongARM comparators, thermometer-to-binary encoders and TSPC
1:4 demultiplexers, eight codes at 1.5 GHz. The logic after it (8:16, a 2-tap DFE with
sign-sign LMS, offset calibration, training, PRBS checker, registers) and an IBIS-AMI model held
against ngspice are the next parts of the specification (`../shared/spec/specification.md`).

```
 bench: TX PRBS7 800 mVppd - 150 fF - channel (RLGC, 16 dB @ 6 GHz) - 100 nF --+
                                                                              | padp/padn
+ rafter_lane ----------------------------------------------------------------+-------------+
| rx_term -- ctle -- rx_buf --+-- th (ck0) ---- flash_bank a -- demux4 a --+                 |
|   rx_bias - vbn -+          +-- th (ck180) -- flash_bank b -- demux4 b --+-- da*, db*     |
| ck0, ck180 -- clkbuf (one per load) -- th, sa_comp, demux4, clkdiv4 ------+-- ckw          |
+-------------------------------------------------------------------------------------------+
  8 codes x 3 bits at 1.5 GHz -- (logic, not built yet: 8:16, DFE, calibration, training,
  PRBS checker, registers at 750 MHz)
```

## Results

Every figure below is from the CI run of commit 5ab1812 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-19, 56 minutes on eight cores; the CI run of d9404b2, 52 minutes, printed
the same values.csv): `signoff run signoff/rafter.toml`, its
`build/signoff/rafter/spec/table.md` as it was written. The verdict of that run was
**SIGNOFF OPEN**: every row that failed is on `signoff/pending`; each is a row whose bench or
figure (the mismatch bench, the logic, the flow, the AMI model, the IBIS file) is not built yet. "Met on the
schematic" means pre-layout: no layout is extracted. Until the logic and the model exist, the
lane's codes are decided by a 2-tap DFE with taps from a sign-sign LMS in Python over a training
segment of the same run (`bench/decide.py`), not by the logic's taps that the rows name.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 12 GBd through the channel, transistor lane, DFE taps found by the logic on the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at the typical corner (the same run as prbs_errors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared after settling | at least 254 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Differential return loss of the transistor input, worst from 10 MHz to 6 GHz | at least 10 | 12.834 | dB | ff | 12.834 | 16.188 | met on the schematic |
| Transistor equaliser gain at 6 GHz over its DC gain | at least 8 | 9.7666 | dB | ss | 9.7666 | 16.379 | met on the schematic |
| Eye height at the buffer output before the DFE, differential, transistor lane | at least 40 | 103.08 | mV | ss | 103.08 | 115.42 | met on the schematic |
| Worst comparator offset after trim, 10 mV sigma threshold mismatch on every comparator device | at most 10 |  | mV |  |  |  | not measured |
| Worst comparator offset before trim (printed) | no limit |  | mV |  |  |  | not measured (stretch) |
| Comparators drawn by the mismatch bench (the 14 of the lane, 8 fixed seeds) | at least 112 |  | comparators |  |  |  | not measured |
| Energy per bit of the transistor data path, clock buffers included | at most 1.1 | 0.19764 | pJ/bit | tt | 0.19764 | 0.19764 | met on the schematic |
| 750 MHz word clocks from reset to trained (offset calibration and DFE adaptation), the logic on the model | at most 150000 |  | word clocks |  |  |  | not measured |
| IBIS-AMI model against the transistor lane, eye height at the buffer output | at most 20 |  | % |  |  |  | not measured |
| Python budget of the equaliser against ngspice AC of the transistors, worst from 100 MHz to 6 GHz | at most 1 | 0.044675 | dB | tt | 0.025208 | 0.044675 | met on the schematic |
| Feedback resistor over its stability minimum Rd Lf / (Lf - gm Rd M) | at least 1 | 4.9573 | ratio | ff | 4.9573 | 6.1077 | met on the schematic |
| Stability maximum Lf (Rf - Rd) / (gm Rd Rf) of the mutual inductance over its value | at least 1 | 1.7737 | ratio | ff | 1.7737 | 2.3537 | met on the schematic |
| Input impedance of the IBIS model against the transistor input, worst from 10 MHz to 6 GHz | at most 10 |  | % |  |  |  | not measured |
| Failed checks of the logic bench (RTL in Verilator, the model through DPI) | at most 0 |  | checks |  |  |  | not measured |
| Worst setup slack of the logic after routing, slow library corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic after routing, fast library corner | at least 0 |  | ns |  |  |  | not measured |
| Router DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Estimated bit error rate from the model, 1 mV rms noise and 0.02 UI rms jitter, as log10 | at most -12 |  | log10 |  |  |  | not measured (stretch) |
| PRBS7 bit errors at the slow corner, track-and-holds and their clock buffers at doubled wire loads | at most 0 | 0 | bits | ss wire_th=2 | 0 | 0 | met on the schematic (stretch) |
| Decision margin after the DFE at the slow corner, doubled wire loads | no limit | 35.595 | mV | ss wire_th=2 | 35.595 | 35.595 | measured on the schematic (stretch) |
| Decision margin after the DFE, smallest over the compared bits | no limit | 54.02 | mV | tt | 35.929 | 54.046 | measured on the schematic (stretch) |

Per corner, the lane bench of that run printed (`build/signoff/rafter/spec/lane/CORNER/command.log`):

| corner | errors | bits | eye_mv | margin_mv | energy_pj_bit | power_mw | cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 107.9 | 54.0 | 0.198 | 2.37 | 2981 |
| ss | 0 | 256 | 103.1 | 35.9 | 0.161 | 1.93 | 3257 |
| ff | 0 | 256 | 115.4 | 54.0 | 0.252 | 3.02 | 2706 |
| ss, wire_th = 2 | 0 | 256 | 103.5 | 35.6 | 0.161 | 1.93 | 3246 |

The eye at the buffer output at tt (`doc/eye_tt.png`) and the LMS training trace
(`doc/training_tt.png`) are from the same run; `doc/channel_loss.png` is the bench channel's
insertion loss from `bench/channel_check.py`, the blocks bench's channel check, which printed
15.98 dB at 6 GHz in that run (that commit's bench did not yet write the plot; `make lane` on a
clean clone of 69a64bf wrote this file byte for byte, and its eye and training plots too). The datasheet is `doc/datasheet.md`; the design
failures met on the way, with their causes and fixes, are in `doc/failures.md`.

![eye at the buffer output, tt](doc/eye_tt.png)

## Sign-off

The project's sign-off is `signoff` (installed on the project's machines; `signoff help`).
`signoff run signoff/rafter.toml` runs every check; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Until every row of the specification is built and met the
verdict is SIGNOFF OPEN: every failed item then stands in `signoff/pending`, a row each with its
reason and best figure, and CI prints that list. The configuration is `signoff/rafter.toml`; it
includes `signoff/rafter.limits.toml`, an equal copy of the locked limits.

## Use

On a fresh machine of this kind (ngspice 45 and the ASAP7 kit under `$PDK_ROOT` with its OSDI
models, and `signoff`, which the project needs and does not ship), two commands do all set-up:

    make lane     # the typical-corner lane through signoff: table, figures, eye and training plots
    make test     # the project's pytest tests beside signoff run signoff/rafter.toml, then the open list

`make lane` writes `doc/eye_tt.png`, `doc/training_tt.png` and `doc/channel_loss.png` from its
run; `make behavioural` runs the lane on the behavioural stand-ins (bench bring-up only).
CI (`.ci/run`) installs what it uses, makes the Python venv and runs `make test`.

Cost: the lane bench's transient (368 bits of PRBS7 on about 1640 BSIM-CMG transistors) took
2706 to 3257 CPU seconds a corner in the CI run of 5ab1812 (its printed `cpu_seconds`), and a
sign-off runs it four times (tt, ss, ff, and ss with doubled wire loads on the track-and-holds).
On eight cores the whole CI run took 56 minutes (5ab1812) and 52 minutes (d9404b2). On two cores
the four lanes alone would need about 100 minutes (an estimate from those CPU times; not run).

## Layout

| where | what |
|---|---|
| `spice/` | one block a file, hand-written ASAP7 transistor subcircuits; leaves and the four parents |
| `bench/` | the bench: channel (`channel.sp`, its fit `channel_fit.py`, its check `channel_check.py`), transmitter (`tx.sp`, `prbs.py`), the lane bench script (`rafter_bench.py`) with its decision code (`decide.py`) and front-end decks (`frontend.py`), behavioural stand-ins (`behavioural/`) |
| `model/budget.py` | the equaliser budget: the reference's transfer function, the sizing and the stability bounds |
| `signoff/` | the sign-off configuration, the locked limits, the open list `pending` |
| `tests/` | the project's pytest tests; `tests/cases/` their decks; `tests/faults/` planted faults |
| `doc/` | datasheet, design failures, plots |
