# RAFTER IBIS and IBIS-AMI files

`rafter.ibs` (IBIS 7.1) describes the receiver's input pair (padp, padn) at the three locked
corners and names the AMI model; `rafter_ccomp.iss` is the IBIS-ISS subcircuit of its
`[C Comp Model]` (the die's capacitive load); `rafter.ami` carries the model's fitted parameters
of the three corners; `ami_test/rafter_check.ibs` is check-ami's copy of `rafter.ibs` with fifteen
`[AMI Test Configuration]`s (each corner's front end at UI/32 and UI/16, and its receiver's
decisions at UI/32 trained and untrained in either mode), and `ami_test/` holds their
inputs and golden outputs. All of them are written by `generate.py` (their first lines say so):
do not edit them, rerun

    .venv/bin/python ibis/generate.py --jobs 2   # writes ibis/; scratch in build/ibis/

It needs `$PDK_ROOT` (ASAP7 with its OSDI models), ngspice, g++ and scipy (the fit). It took 81 s
of wall time on this machine in the branch's run (the machine loaded by other jobs: 16 to 18 s
of ngspice CPU a corner, two corners side by side, of which the Init golden's deck 3 s; then the
fit, 6 to 9 s of CPU a corner (16 starts), while g++ builds the model; then pyibis-ami's
runner and the project's comparison of the test configurations); it prints each corner's figures, its
ngspice and fit CPU seconds, the receiver's thresholds and each configuration's results.
`--reuse` takes the previous run's ngspice data (build/ibis/sims.json) to rework the files'
writing; the committed files come from a full run.

## What the generator runs

At each corner of `signoff/rafter.limits.toml` (a header written as `signoff sim` writes
`$SIGNOFF_HEADER`, the leaf cells of `signoff/rafter.toml` from `spice/`):

| deck | what | gives |
|---|---|---|
| `ibis_ac` | the front end as the lane connects it (rx_term, ctle, rx_bias, rx_buf, two th in track, the lane's wire), op and AC of a 1 A differential current (bench/ibis_bench.py `input_ac`) | Zdd (the fit's data in the row's band); the input common mode; C(100 MHz) = Im(Y)/w at 100 MHz of one pin's Y = 2/Zdd |
| `ibis_ac_above` | the same AC from 6 to 20 GHz, 40 points a decade and 20 GHz exactly (bench/ibis_bench.py `input_ac_band`) | the fit's and the notes' data above the row's band |
| `ibis_dc` | the same, DC sweep of padp from -0.85 to 1.60 V in 5 mV steps with padn = 2 vcm - padp (the odd mode: the centre tap stays at vcm) | the clamp tables: `[GND Clamp]` from -0.75 to 1.475 V, `[POWER Clamp]` (Vdd - V) from -0.825 to 1.50 V, so that every column of both covers the pin voltages -Vdd to 2 Vdd of the largest Vdd (ff's 0.735 V) |
| `fit_cap` | bench/fit_decks.py `capacitances()` | the comparators' input capacitance for the next deck |
| `ibis_golden` | the front end driven at its pads by ideal sources with the PRBS7 pad wave (140 bits) of the corner's bench channel pulse (`tests/cases/model/channel_C.txt`), the two th static (one tracking, one holding, the comparators lumped: the load the model's front end was fitted with) | the golden waveform: the buffer's differential output at UI/32 (UI/16: every other sample) |
| `ibis_golden_pulse` | the same deck driven by the channel's pulse x 0.1 (small signal) | AMI_Init's golden: the buffer output less its rest value, / 0.1, as the impulse whose 1-UI pulse it is, at UI/32 and UI/16 |

## The IBIS model of the input

- **IBIS 7.1 throughout**: `[IBIS Ver] 7.1`, the notes, the .ami's AMI_Version. The newest
  keyword of the shipped file is `[C Comp Model]` ("IBIS (I/O Buffer Information
  Specification)" Version 7.1, Section 6, Model Statement). `[AMI Test Configuration]` is not
  an IBIS 7.1 keyword (pyibis-ami 10.1.0 reads it; its source cites IBIS 8.0, Section 10.11,
  whose text was not read), so the configurations live in `ami_test/rafter_check.ibs`, the same
  model line for line with its Executable's files named from `ami_test/` (`../librafter_rx.so`).
- Model_type Input, one [Model] `rafter_rx` for both pins. **`[Diff Pin] padp padn` vdiff is
  the receiver's sensitivity at its pads** (`generate.py` `receiver_thresholds()`, from the
  fitted model's own parameters): the two data comparators (threshold 0, one a bank) after trim
  at the code nearest zero, their larger residual offset (tt 0.72, ss 2.19, ff 0.85 mV at the
  comparator input), plus 7.034 (a 1e-12 error rate) times the rms noise at the decision
  (comparator and hold: 4.85, 5.89, 4.26 mV), divided by the DC gain from the pads to the
  comparator input (equaliser, buffer, hold: 0.385, 0.383, 0.367): 90.6, 113.9, 84.0 mV; the
  file gives the worst, 114 mV (generator run of this branch at its three corners).
  **Vinl = 0.387 V, Vinh = 0.509 V**: the pins' bias (0.4448 to 0.4511 V) less and plus half of
  vdiff, for a tool that reads them (vdiff supersedes them for the pair); IBIS's defaults
  (0.8 and 2.0 V) would lie above the 0.7 V supply. GetWave decides with these comparators; the
  .ibs notes say whether the .ami tells the simulator the noise (Rx_Noise) and the sensitivity
  (Rx_Receiver_Sensitivity): the notes are written from the .ami that the generator writes.
- **`[C Comp Corner]`** (IBIS 6.0 on; written as the keyword followed by `C_comp typ min max`,
  the form public IBIS writers use: the specification's text of the keyword was not read, only
  the IBIS-ATM discussion of its rule that it overrides every other C_comp): the same three
  capacitances as C_comp, paired with the I-V columns by corner (typ tt, min ss, max ff), while
  C_comp keeps IBIS's order by value (min ff's, max ss's). bench/ibis_bench.py reads it and
  refuses a file whose [C Comp Corner] column is not C_comp's capacitance of that corner.
- Each pin in the odd mode. The termination (50 ohm a side to the decoupled centre tap) is inside
  the clamp curves (IBIS allows [Rgnd], [Rpower], [Rac], [Cac] only in Model_type Terminator, which
  may not carry an [Algorithmic Model]). `[POWER Clamp]` is the part of the swept pin current that
  returns to vdd through the ctle's load resistor, `[GND Clamp]` the rest (the termination's, the
  ctle NMOS's). The even mode (the centre tap's 2 pF) is not described.
- **RAFTER ships as a die: `[Package]` is zero** (present, not absent: pyibis-ami 10.1.0 refuses a
  `[Component]` without it; `tests/test_ibis.py` checks that). A package team adds its package
  outside the pins.
- **The die's capacitive load is a `[C Comp Model]`** (IBIS 7.1): the IBIS-ISS subcircuit
  `rafter_ccomp` in `rafter_ccomp.iss`, from the pad (terminal 1, `Buffer_I/O`) to
  `Gnd_clamp_ref`, in parallel with the clamps. `Cpad` from the pad, two series L-R-C branches
  from it, `L1` and `L2` coupled by `K12` (branch 1, with the larger C, in the place of the
  ctle's output winding Lf and output node; branch 2 in the place of its gate winding Lg and
  the gate), and **branch 3, the input's active part**: a series `L3`-`R3`-`C3` from the pad
  through a 0 V sense source `V3`, and `F3 pad ref V3 -2`, a linear current-controlled current
  source that returns twice that current into the pad, so the branch's net admittance is
  -1/(R3 + sL3 + 1/sC3), a negative conductance peaked at its resonance (5.9 to 7.5 GHz).
  **The subcircuit alone has negative conductance** (tt 5.69 to 8.61 and 13 to 18.6 GHz, ss
  5.19 to 8.08 GHz, ff 6.38 to 11.2 GHz; the `.ibs` and `.iss` comments say so); the whole
  input, the clamps' G in parallel with it, stays passive: min Re(G + Y) from DC (1 Hz) to
  100 GHz is 17.007 mS (tt, G 23.385), 16.482 mS (ss, G 20.023), 18.430 mS (ff, G 27.915),
  0.73, 0.82, 0.66 G (the fit keeps it above G/2). One subcircuit with parameters; the `.ibs`
  passes each corner's values in `Param name Corner typ min max` lines, columns as C_comp's
  (typ tt, min ff, max ss).
- **The classic `C_comp` stays**, the input's C(100 MHz) (189.49, 148.88, 228.80 fF in typ, min,
  max = tt, ff, ss), for tools that do not read `[C Comp Model]`; the subcircuit's own Im(Y)/w at
  100 MHz equals it at each corner.
- **The syntax of `[C Comp Model]` is not verified against the specification's text.** The
  generator's docstring lists what was read (IBIS minutes and parser bug reports, the unofficial
  IBIS 7.2 keyword tree, a public parser's test block) and what is inferred: `File_IBIS-ISS`
  inside the block, the `Param ... Corner` format, the meaning of `C_comp_model_mode` (`All` is
  written), `Buffer_I/O` for an Input model's pad and `Gnd_clamp_ref` for the reference. No IBIS
  checker (ibischk) was run. pyibis-ami 10.1.0 skips the block (a keyword it does not know) and
  uses C_comp.
- **Controlled sources in IBIS-ISS: only the table of contents was read.** "IBIS Interconnect
  SPICE Subcircuit (IBIS-ISS) Specification", Version 1.0 (2011), through the search corpus
  (copies at documents.pub and docest.com): Section 11 lists 11.4 Voltage Source, 11.11
  E-element (VCVS) with a "Syntax (Linear Form)", 11.12 F-element (CCCS) and 11.13 G-element
  (VCCS) with Laplace, pole-zero and Foster forms (no linear form of G in the excerpt). The
  sections' bodies were not read: the F and V lines are written in the SPICE form, which
  ngspice-45 reads as written (`tests/test_ibis.py` compares it with the bench's evaluation
  to 100 GHz); whether an IBIS-ISS tool accepts them is not checked.

### The fit (`generate.py` `fit_ccomp()`)

Each corner alone, to the generator's AC of the transistor input from 10 MHz to 20 GHz, the
bench's criterion (worst |Zdd_ibis - Zdd| / |Zdd|), the row's band first: (1) the least worst
error from 10 MHz to 6 GHz whose worst from 6 to 20 GHz is no worse than the classic C_comp's
there, (2) then the least worst from 6 to 20 GHz whose in-band worst stays within 0.2 points of
(1). Constraints: every R, L, C positive and inside an envelope from the netlist at the corner
(Cpad from half the pad capacitor, 150 fF x cscale, to all of it; each L from Lg/2 to the
windings' loop Lf + Lg + 2M; each R from Rsg to Rd + Rsf; each C from 1 fF to C(100 MHz); k12
from 0.001 to 0.9; branch 3 as the others), the subcircuit's C(100 MHz) equal to C_comp, and
Re(G + Y) >= G/2 from 1 MHz to 100 GHz (101 points; the written file is then checked on the
bench's denser grid). Search: 16 fixed starts (seeds 1 to 16), each scipy's differential
evolution (population 15 x 11, 20 generations) on a penalty form, then SLSQP's stage (1) on the
epigraph form from its best point; stage (1) is the least of the starts', stage (2) runs from
every start's stage-(1) network within 0.2 points of it and keeps the least worst above; 6 to
9 s of CPU a corner. The generator stops (exit 1, no file written) when a corner's network
misses the row's 10 % in band, naming the corner and its worst error.

Why several starts: the problem is multimodal (single starts at tt ended at 0.16, 0.72, 14.7
or 16.7 % in band, or at no feasible network), and one start's path turns on the last digits
of its input: the earlier single start (seed 1, 200 generations) gave tt 0.36 % in band on
one host and 16.93 % on an AMD EPYC host with OpenBLAS's Haswell kernels, from the same
inputs, the better network existing there too. The fit of 16 starts gave the same networks
(tt 0.36 / 19.80 %, ss 0.52 / 35.77 %, ff 0.36 / 11.81 % in band / above, every part equal to
4 digits) on the ngspice data of two generator runs and on one run's data with every datum
moved by a seeded relative 1e-12, 1e-11, 1e-10 or 1e-9 (eight variants) and with OpenBLAS's
Sandybridge and Zen kernels (scratch runs of this fit_ccomp on 50970d3; `tests/test_ibis.py`
refits a fresh run's data moved by 1e-9 at each corner).

Fitted values (fF, nH, ohm; F3's gain is -2 at every corner) and the netlist's at the corner:

| corner | Cpad | L1, R1, C1 | L2, R2, C2 | k12 | L3, R3, C3 (negative) | netlist: pad; Lf, Rsf, Cdx; Lg, Rsg, Cgx; loop; k |
|---|---|---|---|---|---|---|
| tt | 121.91 | 8.200, 154.1, 105.14 | 5.000, 357.0, 83.18 | 0.001 | 5.000, 79.2, 120.71 | 150.00; 13.00, 51.9, 60.00; 10.00, 39.9, 24.00; 30.53; 0.33 |
| ss | 164.99 | 9.582, 170.1, 116.06 | 5.500, 355.3, 80.19 | 0.001 | 5.500, 104.2, 132.42 | 172.50; 14.30, 59.7, 69.00; 11.00, 45.9, 27.60; 33.58; 0.33 |
| ff | 103.00 | 7.300, 265.8, 99.58 | 27.473, 356.0, 27.53 | 0.001 | 5.529, 75.0, 81.27 | 127.50; 11.70, 44.1, 51.00; 9.00, 33.9, 20.40; 27.47; 0.33 |

On the envelope's edges: L2 and L3 at Lg/2 at tt and ss, L2 at the windings' loop at ff, k12 at
its floor (no coupling) at every corner. The in-band floor is the clamps' DC slope against the
AC input's conductance at 10 MHz (tt 23.385 against 23.422 mS: 0.16 %); stage (1) reaches it
at tt and ff. At ss the in-band-first rule keeps 0.52 % in band and 35.77 % above (the
network of 0.59 % in stage (1), which one start of the earlier search kept, gave 0.79 and
14.09 %).
A scratch run that let stage (2) raise the in-band worst to 3 % gave 9.37 / 7.54 / 10.37 % from
6 to 20 GHz (tt / ss / ff); the file keeps the in-band-first 0.2-point slack.

## How well the IBIS input model matches the transistors

`bench/ibis_bench.py` (the `ibis` bench, `signoff sim signoff/rafter.toml ibis --corner C`)
computes Zdd = 2 / Y, Y = jwC_pkg + 1/(R_pkg + jwL_pkg + 1/(G + Y_c)), G the clamps' slope at
the model's operating point and Y_c exactly what the file gives: the `[C Comp Model]`
subcircuit's admittance (read from the IBIS-ISS file, evaluated by nodal analysis of its R, L,
C, K, V and F elements; `tests/test_ibis.py` checks it against ngspice AC of the file to
100 GHz) for `zin_error_pct` and `zin_error_to_20g_pct`, and jwC_comp for
`zin_error_ccomp_pct` and `zin_error_ccomp_to_20g_pct` (what a tool without `[C Comp Model]`
gets), against ngspice AC of the transistor input from 10 MHz to 6 GHz and to 20 GHz. It also
prints `re_y_total_min_ms` (min Re(G + Y_c) from 1 Hz to 100 GHz, `passivity()`), where, and
`re_y_ccm_min_ms` (the subcircuit alone), and refuses (exit 1, no figure) a file whose input is
not passive. `signoff sim` runs of the committed files (worst %, where):

| corner | [C Comp Model] 10 MHz-6 GHz | [C Comp Model] 6-20 GHz | C_comp alone 10 MHz-6 GHz | C_comp alone 10 MHz-20 GHz | min Re(G + Y), mS (G) | passive bound 10 MHz-6 GHz, 6-20 GHz |
|---|---|---|---|---|---|---|
| tt | **0.92** (5.35 GHz) | 10.01 (9.51 GHz) | 34.74 (6 GHz) | 34.74 (6 GHz) | 17.007 at 6.69 GHz (23.385) | 11.49, 22.93 |
| ss | **0.79** (5.35 GHz) | 14.12 (11.3 GHz) | 29.30 (5.05 GHz) | 47.73 (10.1 GHz) | 16.482 at 6.13 GHz (20.023) | 16.32, 16.59 |
| ff | **0.36** (3.78 GHz) | 11.83 (8.0 GHz) | 31.57 (6 GHz) | 38.68 (6.7 GHz) | 18.430 at 7.56 GHz (27.915) | 0.16, 28.36 |

(Where the fitted network's worst falls is a near-tie: the fit levels its errors over the band,
so the place moves between near-equal points with the host's floating point. The bench put tt's
at 6 GHz with the files of commit 0f66051 and at 5.35 GHz with the files regenerated on this
machine, whose numerical kernels differ from those that made them, 0.922 % both times;
`generate.py` put tt's worst from 6 to 20 GHz at 9.51 or at 20 GHz with OpenBLAS's kernels for
two CPUs. The `.ibs` notes therefore give the worst values only.)
(The bench's `zin_error_to_20g_pct` is the worst from 10 MHz to 20 GHz: 10.007, 14.119, 11.831
%, the same points.) **The row ibis_input (10 % from 10 MHz to 6 GHz) is met at the three
corners.** The passive bound (`passive_bound()`, the least error any passive network in
parallel with G can reach) is no longer a limit of this model: branch 3 is active. Previous
versions: C_comp alone (34.7 / 29.3 / 31.6 % in band), a fitted [Package] (6.2 / 9.5 / 3.8 %
in band but 142 to 251 % from 6 to 20 GHz), the passive two-branch subcircuit (17.02 / 17.34 /
3.20 % in band, 32.12 / 24.00 / 31.97 % from 6 to 20 GHz).

## The AMI parameters of three corners in one .ami

Each parameter whose fitted value differs between `tests/cases/model/rafter_rx_{tt,ss,ff}.ami`
is written in IBIS-AMI's Format Corner, `(Corner typ slow fast)` = the tt, ss, ff fits' own text;
the parameters equal at the three corners (ts, buf_x, trim_codes and the user's phase, dfe_h1,
dfe_h2, seed, rx, train, flash2, trim_0 .. trim_13, live_0 .. live_13, the code taps) keep
(Range typ min max) for a number and Value for a string. Two are the shipped file's own
(`generate.py` `SHIPPED`): `rx` 1 (the fits hold 0: the benches' front end) and `trim` empty
(each fit holds its comparators' best trims; the model finds the same codes itself at each
corner, tests/test_ibis.py); Ignore_Bits then covers GetWave's training. The trims, taps, mode
and training are the user's, numbers a tool can set and sweep, and a board team that sets
nothing gets the receiver trained by GetWave itself (model/ami/README.md, "Training";
tests/test_ibis.py runs the shipped file at each corner: the second mode, no error in 90,000
bits). The EDA tool's corner setting then picks the model's parameters
and the .ibs columns together. pyibis-ami 10.1.0 reads Corner as typ, min (slow), max (fast) and
sends the value of `AMIParamConfigurator.sim_corner`; it refuses to set a Corner parameter, hence
Value for the user's parameters. `generate.py`'s docstring says more.

## The test configurations and check-ami

Fifteen `[AMI Test Configuration]`s in `ami_test/rafter_check.ibs` (Time_domain, Wave_size
32 UI, the corner's parameters in `ami_test/NAME_params.txt`, whose second line names the
values that are the configuration's own). The front end: `C_ui32` and `C_ui16` for each corner
C, the fit's rx 0 (the sign decisions at zero taps, whose output is the buffer output): the channel
impulse from the corner's pad pulse at UI/N into AMI_Init, golden `C_uiN_ir_golden.txt`
(ngspice's small-signal pulse response of the front end, as an impulse); the pad wave at UI/N
into GetWave, golden `C_uiN_wave_golden.txt` (ngspice's buffer output at the same instants).
The receiver (rx 1) at UI/32, whose output is the buffer output less the DFE's threshold of
each UI: golden ngspice's buffer output less the same thresholds (`generate.py`
`dfe_golden()`: the levels thr + sp(trim) of the comparator that model/flash2.py's DFE picks
from the transistors' own decisions), the decision phase the golden eye's (`golden_phase()`,
given as `phase`): `C_tr` the defaults (the training runs; the 140 bits are ADAPT's flush, the
first mode at the start taps), `C_m1` and `C_m2` no training (train 0), the trims and the
live-ladder trims given (the calibrations' outcomes), the taps given (h1 0.07, h2 0.35, level
2.3 codes), the first mode and the second (flash2 1, noise 0 so that its decisions, and with
them the thresholds, are the golden's). To run them, build the model beside `rafter.ibs` (the
check file names `../librafter_rx.so`; the library is not committed) or into a copy of this
folder:

    make -C model/ami OUT=$PWD/ibis
    cd ibis/ami_test && ../../.venv/bin/check-ami rafter_check.ibs --tol-wave 0.02 --tol-ir 2.4e+08

check-ami's tolerances are absolute maxima over all samples, a gross check: 20 mV on the
buffer output (half the specification's 40 mV eye limit: within it at every sample, a model eye
above 80 mV means a transistor eye above 40 mV) and 20 mV / UI on the impulse (an impulse error
below it everywhere bounds the pulse response's error by 20 mV). A 5 % gain error (under 9 mV
on the buffer's 170 mV swing) or a 2 ps delay passes it. **The project's comparison holds
them** (`generate.py` `compare_outputs()`, run by the generator and by `tests/test_ibis.py`):
the model's output, run exactly as check-ami runs it, is fitted as a x golden(t - d) by least
squares, GetWave's from bit 8 to 119 and AMI_Init's 1-UI pulse response; a configuration passes
with |a - 1| <= 2.5 % and |d| <= 1 ps for both, and the test checks that the model's output
x1.05, x0.95, 2 ps late and 2 ps early fails each time. Measured at a871540 with
`.venv/bin/python ibis/generate.py --jobs 2` (the run that wrote the committed files, all
fifteen; the .ibs notes carry the same figures):

| configuration | GetWave max error, mV | GetWave a, d (ps) | Init a, d (ps) | check-ami | comparison |
|---|---|---|---|---|---|
| tt_ui32 | 9.95 | 0.9932, -0.14 | 1.0008, -0.01 | pass | pass |
| tt_ui16 | 10.37 | 0.9917, -0.15 | 0.9999, -0.01 | pass | pass |
| ss_ui32 | 6.37 | 0.9892, -0.26 | 1.0007, -0.01 | pass | pass |
| ss_ui16 | 6.28 | 0.9881, -0.27 | 1.0001, -0.01 | pass | pass |
| ff_ui32 | 9.28 | 1.0002, -0.04 | 1.0007, -0.02 | pass | pass |
| ff_ui16 | 9.11 | 0.9982, -0.04 | 0.9995, -0.02 | pass | pass |
| tt_tr, tt_m1 | 9.95 | 0.9932, -0.14 | 1.0008, -0.01 | pass | pass |
| tt_m2 | 9.95 | 0.9921, -0.10 | 1.0008, -0.01 | pass | pass |
| ss_tr, ss_m1 | 6.37 | 0.9893, -0.26 | 1.0007, -0.01 | pass | pass |
| ss_m2 | 6.37 | 0.9881, -0.15 | 1.0007, -0.01 | pass | pass |
| ff_tr, ff_m1 | 9.28 | 1.0002, -0.04 | 1.0007, -0.02 | pass | pass |
| ff_m2 | 9.28 | 1.0001, +0.01 | 1.0007, -0.02 | pass | pass |

The receiver's configurations leave the front end's error as it is (their largest errors are
the front end's, at the same samples): the thresholds the model subtracts are the golden's, the
second mode's moving by 6 to 16 mV from UI to UI with the decisions (tt_m2's golden against
tt_ui32's). In tr and m1 the threshold is comparator 4's level in every UI (the first mode's K
is 4 at these taps): a constant of each bank, 0.61 and 3.10 mV at tt (the committed goldens'
difference).
The same run's front-end figures are those of the committed .ibs before these configurations
were added (the front end did not change). What an earlier version of this table said of the
front end no longer holds: the UI/16 configurations pass (the model's resampling keeps the
timing: d within 0.3 ps of UI/32's), and GetWave's gain lies within 1.2 % of the transistors'
(0.9881 to 1.0002).

- With the two th clocked as in the lane, their kick-back puts spikes of up to 55 mV on the
  buffer output at tt (a deck run while the generator was written): the model carries that at
  the hold instant (th_gain), not in GetWave's output, so the golden deck holds them static.

## Tests

`tests/test_ibis.py`: pyibis-ami parses the .ibs (skipping `[C Comp Model]`, its C_comp and
[Package] equal to the bench reader's) and refuses it without [Package]; it loads the .ami at its
three corners (AMI_Init identical to the fitted files'); the shipped file and the check file
are IBIS 7.1 and the same model line for line; vdiff, Vinl and Vinh are the fitted comparators'
figures; [C Comp Corner] is C_comp paired by corner (the bench refuses one that is not); both
clamp tables cover -Vdd to 2 Vdd of the largest Vdd in every column; check-ami passes the fifteen
configurations at its stated tolerances and fails at 5 mV (and at 1e5 V/s on the impulse); the
project's comparison passes each configuration (UI/16: listed misses) and fails the model's
output x1.05, x0.95 and +-2 ps, GetWave's and Init's (UI/16, +2 ps: listed misses); the
committed files equal a fresh generation (the Init goldens by their pulse responses, within
ngspice's RELTOL); the clamp slopes are the netlist's
termination and ctle load path, the operating point is the ctle's bias, the input's C(100 MHz) in
the notes lies between the pad load and the pad load plus the ctle's node capacitors; [Package] is
zero and C_comp is C(100 MHz); the [C Comp Model]'s values are positive and inside the envelope at
each corner, the notes give each column's values (branch 3's too), its C(100 MHz) is C_comp; the
bench's exact evaluation equals ngspice AC of the IBIS-ISS file as written (V and F elements
included) at each corner (10 MHz to 100 GHz), its Zdd with a package equals ngspice AC of the
elements, without [C Comp Model] it is the R || C; the whole input is passive (Re(G + Y) above
G/2 on 1 Hz to 100 GHz, 1000 points a decade, at each corner), the subcircuit alone is open at
DC and negative somewhere (as the files say), `passivity()` finds the least value and reports a
non-passive input (branch 3 made five times stronger); the passive bound is the least error
(brute force) and C_comp alone's figures are not below it; the [C Comp Model]'s in-band figures
are within 10 %; and the bench's readers refuse what they cannot read (in the .ibs, in
[C Comp Model] and in the IBIS-ISS file: among them a V source that is not 0 V, an F that
senses no V source of the subcircuit or has gain 0).
