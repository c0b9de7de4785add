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

RESULTS_TABLE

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

Cost: the lane bench's transient (368 bits of PRBS7 on about 1600 BSIM-CMG transistors) takes
about 45 CPU minutes a corner, and a sign-off runs it four times (tt, ss, ff, and ss with doubled
wire loads on the track-and-holds); the bench prints its CPU time (`cpu_seconds`). On eight
cores a whole CI run takes under an hour; on two cores, about twice that for the lanes.

## Layout

| where | what |
|---|---|
| `spice/` | one block a file, hand-written ASAP7 transistor subcircuits; leaves and the four parents |
| `bench/` | the bench: channel (`channel.sp`, its fit `channel_fit.py`, its check `channel_check.py`), transmitter (`tx.sp`, `prbs.py`), the lane bench script (`rafter_bench.py`) with its decision code (`decide.py`) and front-end decks (`frontend.py`), behavioural stand-ins (`behavioural/`) |
| `model/budget.py` | the equaliser budget: the reference's transfer function, the sizing and the stability bounds |
| `signoff/` | the sign-off configuration, the locked limits, the open list `pending` |
| `tests/` | the project's pytest tests; `tests/cases/` their decks; `tests/faults/` planted faults |
| `doc/` | datasheet, design failures, plots |
