# RAFTER IBIS and IBIS-AMI files

`rafter.ibs` describes the receiver's input pair (padp, padn) at the three locked corners and
names the AMI model; `rafter_ccomp.iss` is the IBIS-ISS subcircuit of its `[C Comp Model]` (the
die's capacitive load); `rafter.ami` carries the model's fitted parameters of the three corners;
`ami_test/` holds the inputs and golden outputs of the file's three `[AMI Test Configuration]`s.
All of them are written by `generate.py` (their first lines say so): do not edit them, rerun

    .venv/bin/python ibis/generate.py          # writes ibis/; scratch in build/ibis/

It needs `$PDK_ROOT` (ASAP7 with its OSDI models), ngspice, g++ and scipy (the fit). It took 37
to 44 s of wall time on this machine in the runs of this version (6 to 10 s of ngspice CPU a
corner, two corners side by side; then the fit, 1.7 to 2.4 s of CPU a corner, while g++ builds
the model; then pyibis-ami's runner of the test configurations); it prints each corner's figures
and its ngspice and fit CPU seconds.

## What the generator runs

At each corner of `signoff/rafter.limits.toml` (a header written as `signoff sim` writes
`$SIGNOFF_HEADER`, the leaf cells of `signoff/rafter.toml` from `spice/`):

| deck | what | gives |
|---|---|---|
| `ibis_ac` | the front end as the lane connects it (rx_term, ctle, rx_bias, rx_buf, two th in track, the lane's wire), op and AC of a 1 A differential current (bench/ibis_bench.py `input_ac`) | Zdd (the fit's data in the row's band); the input common mode; C(100 MHz) = Im(Y)/w at 100 MHz of one pin's Y = 2/Zdd |
| `ibis_ac_above` | the same AC from 6 to 20 GHz, 40 points a decade and 20 GHz exactly (bench/ibis_bench.py `input_ac_band`) | the fit's and the notes' data above the row's band |
| `ibis_dc` | the same, DC sweep of padp from -0.75 to 1.45 V in 5 mV steps with padn = 2 vcm - padp (the odd mode: the centre tap stays at vcm) | the clamp tables |
| `fit_cap` | bench/fit_decks.py `capacitances()` | the comparators' input capacitance for the next deck |
| `ibis_golden` | the front end driven at its pads by ideal sources with the PRBS7 pad wave (140 bits) of the corner's bench channel pulse (`tests/cases/model/channel_C.txt`), the two th static (one tracking, one holding, the comparators lumped: the load the model's front end was fitted with) | the golden waveform: the buffer's differential output at UI/32 |

## The IBIS model of the input

- Model_type Input, one [Model] `rafter_rx` for both pins, `[Diff Pin] padp padn` (vdiff 0:
  the decision is the AMI model's; vdiff supersedes Vinl/Vinh, which are not given).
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
bench's denser grid). Search: scipy's differential evolution (fixed seed, population 15 x 11,
200 generations) on a penalty form, then SLSQP on the epigraph form; 1.7 to 2.4 s of CPU a
corner.

Fitted values (fF, nH, ohm; F3's gain is -2 at every corner) and the netlist's at the corner:

| corner | Cpad | L1, R1, C1 | L2, R2, C2 | k12 | L3, R3, C3 (negative) | netlist: pad; Lf, Rsf, Cdx; Lg, Rsg, Cgx; loop; k |
|---|---|---|---|---|---|---|
| tt | 131.29 | 5.484, 142.4, 151.95 | 9.189, 39.9, 23.19 | 0.247 | 5.000, 76.6, 116.94 | 150.00; 13.00, 51.9, 60.00; 10.00, 39.9, 24.00; 30.53; 0.33 |
| ss | 161.21 | 5.506, 124.8, 183.47 | 14.672, 103.8, 18.11 | 0.001 | 5.500, 99.2, 133.99 | 172.50; 14.30, 59.7, 69.00; 11.00, 45.9, 27.60; 33.58; 0.33 |
| ff | 103.03 | 7.135, 259.9, 100.92 | 27.473, 356.1, 27.51 | 0.001 | 5.450, 74.4, 82.58 | 127.50; 11.70, 44.1, 51.00; 9.00, 33.9, 20.40; 27.47; 0.33 |

On the envelope's edges: L3 at Lg/2 at tt and ss (ff: 5.45 nH, Lg/2 4.5), R2 at Rsg at tt,
L1 at Lg/2 at ss, L2 at the windings' loop at ff, k12 at its floor (no coupling) at ss and ff.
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
dfe_h2, seed) keep Format Value. The EDA tool's corner setting then picks the model's parameters
and the .ibs columns together. pyibis-ami 10.1.0 reads Corner as typ, min (slow), max (fast) and
sends the value of `AMIParamConfigurator.sim_corner`; it refuses to set a Corner parameter, hence
Value for the user's parameters. `generate.py`'s docstring says more.

## The test configurations and check-ami

One `[AMI Test Configuration]` a corner (`tt`, `ss`, `ff`): Time_domain, the corner's parameters
(`ami_test/C_params.txt`), the channel impulse from the corner's pad pulse, the pad wave as input
and ngspice's buffer output as golden. To run them, build the model beside the file (the .ibs
names `librafter_rx.so`; it is not committed) or into a copy of this folder:

    make -C model/ami OUT=$PWD/ibis
    .venv/bin/check-ami ibis/rafter.ibs --tol-wave 0.02

The tolerance is 20 mV: the golden waveforms are the transistors', so check-ami measures the model
against them, and 20 mV is half the specification's 40 mV eye limit at the buffer output (within
it at every sample, a model eye above 80 mV means a transistor eye above 40 mV). pyibis-ami's
runner on the committed files (the generator's run, in the .ibs notes): max |error| 16.93 mV at tt,
10.60 mV at ss, 15.23 mV at ff; rms 4.73, 3.32, 4.49 mV. With the two th clocked as in the lane,
their kick-back puts spikes of up to 55 mV on the buffer output at tt (a deck run while the
generator was written): the model carries that at the hold instant (th_gain), not in GetWave's
output, so the golden deck holds them static.

## Tests

`tests/test_ibis.py`: pyibis-ami parses the .ibs (skipping `[C Comp Model]`, its C_comp and
[Package] equal to the bench reader's) and refuses it without [Package]; it loads the .ami at its
three corners (AMI_Init identical to the fitted files'); check-ami passes at 20 mV and fails at
5 mV; the committed files equal a fresh generation; the clamp slopes are the netlist's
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
