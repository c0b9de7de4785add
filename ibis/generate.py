#!/usr/bin/env python3
"""Generator of RAFTER's IBIS file (ibis/rafter.ibs), the IBIS-ISS file of its [C Comp Model]
(ibis/rafter_ccomp.iss), its IBIS-AMI parameter file (ibis/rafter.ami), and check-ami's copy of
the .ibs with its [AMI Test Configuration]s and their files (ibis/ami_test/).

    .venv/bin/python ibis/generate.py [--out DIR] [--run RUNDIR] [--jobs N] [--reuse]

DIR defaults to ibis/ (the committed files), RUNDIR (scratch: decks, logs, the model's build, and
sims.json, the run's ngspice data of each corner, which tests/test_ibis.py holds the committed
files against) to build/ibis/. It needs $PDK_ROOT (the ASAP7 kit with its OSDI models),
ngspice, g++ and scipy. It is rerunnable: the same inputs give the same files (no dates, no
paths of the machine in them; the fit's random search has fixed seeds) on one host; another
host's numerical kernels (its BLAS, its libm) move the fit's parameters in their sixth digit
and ngspice's waveforms in their last, which tests/test_ibis.py allows for by what each file
models. The .ibs notes give no place of a worst error: where the fit's leveled errors peak is
a choice among near-equal ones (tt's in-band worst moved between 5.35 and 6 GHz, and its worst
from 6 to 20 GHz between 9.51 and 20 GHz, with OpenBLAS's kernels for another CPU); the
generator prints those places.

Inputs
  - the locked corners tt, ss, ff of signoff/rafter.limits.toml (model, .temp, vdd, rscale,
    cscale, lscale, cw, wire_th), written as a sign-off header each (as `signoff sim` writes
    $SIGNOFF_HEADER), and the leaf cells of signoff/rafter.toml concatenated from spice/ (as
    $SIGNOFF_NETLIST);
  - the model's fitted parameters of each corner, tests/cases/model/rafter_rx_{tt,ss,ff}.ami
    (model/fit.py), and the bench channel's pad pulse of each corner,
    tests/cases/model/channel_{tt,ss,ff}.txt (model/fit.py).

What runs, at each corner (ngspice, one thread; up to --jobs corners side by side, 2 at most)
  ibis_ac    the transistor input as the lane connects it (bench/ibis_bench.py input_ac(): rx_term,
             ctle, rx_bias, rx_buf, two th in track, the lane's wire), op and AC of a 1 A
             differential current: Zdd from 10 MHz to 6 GHz (the bench's band), the input
             common mode, and C(100 MHz) = Im(Y)/w at 100 MHz of Y = 2/Zdd (one pin in the odd
             mode; flat to 1 % from 10 MHz to 1 GHz).
  ibis_ac_above  the same AC from 6 to 20 GHz (bench/ibis_bench.py input_ac_band(), 40 points
             a decade and 20 GHz exactly), which the bench also runs.
  ibis_dc    the same input, DC sweep in the odd mode (padp = V, padn = 2 vcm - V, so that the
             centre tap stays at vcm as in differential operation), V from -0.85 to 1.60 V in
             5 mV steps: the pin current, and the part of it that returns through the ctle's
             load resistor to vdd. The clamp tables are read from it at their own voltages (all
             on the sweep's grid; clamp_rows(): both tables cover the pin voltages -Vdd to
             2 Vdd of the largest Vdd in every column, [GND Clamp] -0.75 to 1.475 V and
             [POWER Clamp] Vdd - V from -0.825 to 1.50 V; the sweep spans what those need at
             each corner's Vdd): [POWER Clamp] is the current that returns through vdd,
             I_rd(vop) - I_rd(V); [GND Clamp] the rest: the termination's (to the mirror pin, an
             AC ground) and the ctle's through its NMOS to vss. The termination (50 ohm a side to
             the decoupled centre tap) is thus inside the clamp curves: IBIS allows [Rgnd],
             [Rpower], [Rac], [Cac] only in Model_type Terminator, which may not carry an
             [Algorithmic Model].
  fit_cap    bench/fit_decks.py capacitances(): the comparators' input capacitance, lumped on the
             track-and-hold outputs in the next deck, as in the model's own fit.
  ibis_golden  the front end driven at its pads by ideal sources, padp/padn = vcm +- w/2, w the
             PRBS7 pad wave of the corner's bench channel pulse (GOLDEN_BITS bits at UI/32, zero
             before bit 0: the transmitter's idle, the rest state the model also starts from),
             the two th held static (bank a's tracking, bank b's holding, the comparators'
             inputs lumped on them: the time-averaged load that the model's front end was fitted
             with, bench/fit_decks.py fit_ac); the buffer's differential output sampled at UI/32
             is the golden waveform. (With the th clocked as in the lane their kick-back puts
             spikes of up to 55 mV on the buffer output at tt, measured while this was written;
             the model carries that effect at the hold instant, in th_gain, not in GetWave's
             output.)
  ibis_golden_pulse  the same deck with the corner's channel pulse x PULSE_SCALE (0.1) as the
             pad wave: the front end's small-signal pulse response (the buffer output less its
             rest value, / PULSE_SCALE), whose impulse is AMI_Init's golden.

The die's capacitive load: [C Comp Model]. RAFTER ships as a die, so [Package] is zero, present
rather than absent: pyibis-ami 10.1.0 refuses a [Component] without it (its Component reads the
"package" entry; read in its source, and tests/test_ibis.py checks it). The input's admittance
is not G + jwC above about 3.5 GHz (the ctle's windings, Lf 13 nH and Lg 10 nH, behind the
pad): with the classic C_comp =
C(100 MHz) the bench's error is 29 to 35 % at 5 to 6 GHz and 33 to 48 % from 6 to 20 GHz (the
generator's runs while this was written; the notes carry each run's figures). The file
therefore describes the die's capacitance with IBIS 7.1's [C Comp Model] and an IBIS-ISS
subcircuit, and keeps C_comp = C(100 MHz) (typ tt, min ff, max ss) for tools that do not read
[C Comp Model].
  The defining text is "IBIS (I/O Buffer Information Specification)" Version 7.1 (and 7.2,
  unchanged there), Section 6 (Model Statement), keyword [C Comp Model], introduced by BIRD200,
  with the IBIS-ISS specification ("IBIS Interconnect SPICE Subcircuit (IBIS-ISS)
  Specification", Version 1.0, 2011) for the subcircuit's file. That section's text was NOT
  available to this generator's author (the search corpora held neither the specification nor
  BIRD200); what was read, and what the block written here follows:
    - the unofficial IBIS 7.2 keyword tree (ibis.org/ver7.2/tree_ver7_2.txt, as quoted in
      ansys/pyaedt issue #8082): [C Comp Model] is a keyword of [Model], beside [C Comp Corner],
      since 7.1;
    - the IBIS editorial minutes of 17 Nov 2021: BIRD200 defines [C Comp Model]; its terminal
      lines are "number Terminal_type", the types distinct (Buffer_I/O, Buffer_I, Pullup_ref,
      ...); the IBIS Quality task group minutes of 16 Aug 2022: the C_comp_model_mode
      subparameter is always required;
    - a [C Comp Model] block in a public parser's test (ansys/pyaedt): C_comp_model_mode All,
      File_TS, Number_of_terminals = 1, 1 Buffer_I/O, [End C Comp Model];
    - the interconnect-model drafts (B. Ross, 2015, before IBIS 7.0): File_IBIS-ISS takes
      file_name and circuit_name; Param takes name, format and value, IBIS numbers, which the
      tool converts to IBIS-ISS ones;
    - ibischk bug 214: IBIS-ISS ground names (0, GND, !GND, GROUND, GND!) may not be subcircuit
      terminals; BIRD186.4: a file the .ibs names is in its folder or below; the IBIS-ISS 1.0
      table of contents: subcircuits with parameters, R, L, C, K (mutual inductor) elements.
    - for branch 3's controlled source, again only the table of contents of "IBIS
      Interconnect SPICE Subcircuit (IBIS-ISS) Specification", Version 1.0 (ratified 7 Oct
      2011), as the search corpus holds it (copies at documents.pub and docest.com): Section
      11 Elements lists 11.4 Voltage Source, 11.11 E-element (Voltage-Controlled Voltage
      Source) with "Syntax (Linear Form)", Laplace, pole-zero and Foster forms, 11.12
      F-element (Current-Controlled Current Source), 11.13 G-element (Voltage-Controlled
      Current Source) with Laplace, pole-zero and Foster forms (the excerpt ends there; no
      linear form of G is listed in what was read). The sections' bodies were NOT read, so
      the F-element's syntax written here (F name n+ n- Vname gain, the SPICE form) and a
      voltage source's (V name n+ n- 0) are inferred from SPICE; ngspice-45 reads both as
      written (tests/test_ibis.py), and no IBIS-ISS parser or ibischk was run.
  Not read, so inferred here and open: File_IBIS-ISS inside [C Comp Model], the Param format
  "Corner typ min max", C_comp_model_mode's meaning (All is written), which terminal type an
  Input model's pad takes (Buffer_I/O is written) and which rail the reference (Gnd_clamp_ref).
  The block: C_comp_model_mode All; File_IBIS-ISS rafter_ccomp.iss rafter_ccomp; Param lines
  with Corner columns as C_comp's (typ tt, min ff, max ss: each corner's whole network in the
  column its C_comp takes); Number_of_terminals = 2; 1 Buffer_I/O; 2 Gnd_clamp_ref. The
  IBIS-ISS file holds one subcircuit, its defaults tt's, values as plain exponent numbers,
  parameters quoted ('cpad'), which ngspice-45 also reads (tests/test_ibis.py runs it).
The network, one pin between its pad and the reference, in parallel with the clamps (the 50 ohm
termination is in the clamps' slope G): Cpad from the pad, and two series L-R-C branches, the
equaliser's two windings from its input node, each ending on a node's capacitance, their
inductors coupled (K12, the SPICE dot of both at the pad); and branch 3, the input's active
part: a series L3-R3-C3 from the pad through a 0 V sense source V3, and F3, a linear
current-controlled current source from the pad to the reference with gain F3_GAIN = -2, which
returns twice branch 3's current into the pad, so the branch's net admittance is -1/Z3,
Z3 = R3 + sL3 + 1/sC3: a negative conductance peaked at its resonance. Why: from about 5 to 9
GHz (and above 12 to 15 GHz) the transistor input's conductance falls below the clamps' slope
G (the equaliser's transformer feedback, an active effect), and no passive network in
parallel with G has less conductance than G (bench/ibis_bench.py passive_bound(): at best
11.5 % at tt and 16.3 % at ss in band); the previous, passive version of this network reached
17.0 / 17.3 / 3.2 % in band (tt, ss, ff). The subcircuit alone therefore has negative
conductance (the files' comments say so); the fit keeps the whole input passive: Re(G + Y) >=
PASS_FLOOR x G (a half) on F_PASS (1 MHz to 100 GHz, 20 points a decade), and main() checks
the written file with bench passivity() (1 Hz, standing for DC, to 100 GHz, 500 points a
decade, refined at the worst) within 1 % of G of that floor. Every R, L, C positive and
inside a physical envelope taken from the netlist at the corner (netlist_values()): Cpad from
half the pad and ESD capacitor to all of it (150 fF x cscale), each L from Lg/2 to the windings'
loop Lf + Lg + 2M, each R from the gate winding's series R to Rd + Rsf, each C from 1 fF to
C(100 MHz), k from 0.001 to 0.9 (branch 3's L, R, C as the other two's); and Im(Y)/w at
100 MHz equal to C_comp as written, so that the
two descriptions agree at low frequency. fit_ccomp() fits each corner to the generator's AC of
the transistor input from 10 MHz to 20 GHz, minimax of |Zdd_ibis - Zdd| / |Zdd| (the bench's
computation), the row's band first: (1) the least worst error from 10 MHz to 6 GHz whose worst
from 6 to 20 GHz is no worse than the classic C_comp's there (the R || C with C(100 MHz)),
(2) then the least worst from 6 to 20 GHz whose worst in band is within CCM_SLACK of (1). The
search, from CCM_SEEDS fixed starts (16): scipy's differential evolution on a penalty form (the
start's seed, CCM_GENERATIONS = 20 generations, the population evaluated as one array), then
SLSQP's stage (1) on the epigraph form from its best point; stage (1)'s result is the least of
the starts', and stage (2) runs from each start's stage-(1) network within CCM_SLACK of it, the
least worst above kept. Why (fit_ccomp()'s docstring): the problem is multimodal, and one
start's path turns on the last digits that a host's kernels move: tt's network from one start
of 200 generations was 0.36 % in band on one host and 16.93 % on another, from the same
inputs. Short paths from several starts moved far less under the data moved by 1e-12 to 1e-9
(relative) than one long path did, and the least of 16 left no corner on another basin in the
variants tried (ibis/README.md).
  Fit cost: about 6 to 9 s of one core a corner (the generator prints it); it runs while g++
builds the model (the two use 2 cores).

Then pyibis-ami's own runner of [AMI Test Configuration] (the code behind `check-ami`) runs the
six configurations (config_names(): each corner at UI/32, the fit's sample interval, and at
UI/16) on the written files with the model built, and the project's comparison of each
(compare_outputs()); both are written into the .ibs notes. CPU: 7 to 10 s of ngspice a corner
and about 9 s of g++ (one profiled run); 42 to 46 s of wall time in all (the runs before the
UI/16 configurations and the Init golden were added; the generator prints its ngspice and fit
CPU).

The IBIS corners. IBIS holds typ/min/max columns; min is the slow-weak corner (lowest supply,
highest temperature for CMOS: ss, 0.665 V, 100 C) and max the fast-strong one (ff, 0.735 V,
0 C): the I-V tables, [Voltage Range] and [Temperature Range] hold tt, ss, ff in typ, min, max.
C_comp must hold its smallest value in min and its largest in max (min <= typ <= max): that is
ff's in min and ss's in max (cscale 0.85 and 1.15); the generator fails if the values come in
another order. The [C Comp Model] Param columns follow C_comp's. The POWER clamp columns are
relative to their own column's [Voltage Range].

The AMI parameters of the three corners are carried in one .ami file with IBIS-AMI's Format
Corner, (Corner typ slow fast), for each parameter whose fitted value differs between the
corners (the fits' own text, unchanged), and for those equal at the three corners (ts, buf_x,
trim_codes, and the user's phase, dfe_h1, dfe_h2, seed) (Range typ min max) for a number (the
bounds of model/ami/rafter_params.def, as the fits declare them) and Format Value for a string;
a Corner number's bounds are in its Description. The reserved parameters that differ: Corner
for Rx_Receiver_Sensitivity, the largest of the three for Ignore_Bits and Rx_Noise (Corner is
not their format; ami_text()). Why: the EDA tool then picks
the model's parameters by the same corner setting that picks the .ibs columns, with one
[Model] and one .ami. pyibis-ami 10.1.0 (the project's loader) reads it so: its AMIParameter
takes `Corner` with exactly three values as typ, min (slow), max (fast), and
AMIParamConfigurator sends the value of its `sim_corner` (typ, min or max) to AMI_Init
(checked on this machine by tests/test_ibis.py, at each corner against the fitted files). A
Corner parameter cannot be set by the user (pyibis-ami refuses set_param_val on it), which is
why the user's parameters stay Range. The alternative, three [Model]s each naming its
own .ami, would let a tool run the tt parameters with the ss I-V tables. The C++ model's own
.ami reader (model/ami/ami_tree.cpp: Value, Range, List, Default) does not read Corner; it
reads the fitted per-corner files, which stay the logic bench's input.

pyibis-ami 10.1.0 and [C Comp Model]: its parser skips a keyword it does not know (node() in
pyibisami/ibis/parser.py: skip_keyword up to the next keyword), so it reads the .ibs with
[C Comp Model] and [End C Comp Model] skipped ("(Skipped.)" in its [Model]'s dictionary) and
takes the classic C_comp (tests/test_ibis.py checks both).

The IBIS version: 7.1 throughout ([IBIS Ver] of both .ibs files, their notes, ibis/README.md, the
.ami's AMI_Version). The shipped file's newest keyword is [C Comp Model] ("IBIS (I/O Buffer
Information Specification)" Version 7.1, Section 6, Model Statement); [C Comp Corner] and
[Diff Pin] are older (IBIS 6.0 and 2.1). [AMI Test Configuration] is not a keyword of IBIS
7.1: pyibis-ami 10.1.0 reads it, and its source cites IBIS 8.0, Section 10.11, whose text was
not available here. It is therefore kept out of the shipped rafter.ibs: ami_test/rafter_check.ibs
(CHECK_IBS) is the same model, line for line, with its Executable's files named from ami_test/
and the [AMI Test Configuration]s added, check-ami's file rather than an EDA tool's.

C_comp and [C Comp Corner]. C_comp keeps IBIS's order by value (min <= typ <= max: ff's, tt's,
ss's). [C Comp Corner] (IBIS 6.0 on; written as the keyword followed by a C_comp typ min max
line, the form public IBIS writers use: the specification's own text of the keyword was not
available here, only the IBIS-ATM discussion of its IBIS 6.0 rule that it overrides every other
C_comp) gives the same three capacitances paired with the I-V columns by corner: typ tt, min ss,
max ff. The [C Comp Model] Param columns keep C_comp's order (inferred, as before).

Vinl, Vinh, [Diff Pin] vdiff: receiver_thresholds(). IBIS's defaults (0.8 and 2.0 V) lie above
the 0.7 V supply. vdiff is the pads' differential voltage at which the fitted model's data
decision errs with probability 1e-12: the data comparators' larger residual offset after trim
plus BER_Q (7.034) times the rms noise at the decision, divided by the pads' DC gain to the
comparator input; Vinl and Vinh are the pins' bias less and plus half of it.

The test configurations and their tolerances. The golden waveforms and impulses are ngspice's,
not the model's: check-ami then measures the model against the transistors. Its tolerances are
absolute maxima over all samples: --tol-wave TOL_WAVE_V = 20 mV is half the specification's
eye-height limit (40 mV at the buffer output: where the model is within 20 mV of the transistors
at every sample, a model eye above 80 mV means a transistor eye above 40 mV), and --tol-ir
tol_ir() = TOL_IR_UI / UI (an impulse error below it bounds the 1-UI pulse response's error by
TOL_IR_UI = 20 mV). Those are gross checks: the model's own error against the transistors (up
to 17 mV at a sample, the runs of this version) is larger than what a 5 % gain error (under
9 mV on the buffer's 170 mV swing) or a 2 ps delay adds, which therefore pass them, and
check-ami's tolerance cannot be set below the model's own error. The project's comparison
(compare_outputs()) holds them instead: the model's output fitted as a x golden(t - d) by least
squares (gain_delay(): d on a 0.25 ps grid, refined by Brent's method; golden(t - d) by a cubic
spline of its samples), GetWave's output from bit CMP_FIRST_BIT to GOLDEN_BITS - 21 and
AMI_Init's 1-UI pulse response (pulse_of_impulse()); a configuration passes with |a - 1| <=
GAIN_TOL (2.5 %) and |d| <= DELAY_TOL (1 ps) for both. The limits come from what the fit
meets: at UI/32 the generator's run of this version found GetWave's a 1.0159 to 1.0249 (ss, ff;
the model's output is larger than the transistors' by up to 2.5 %: a large-signal effect, its
Init pulse response is within 0.07 % of ngspice's small-signal one) and d +0.33 to +0.62 ps,
Init's a within 0.07 % and d within 0.02 ps. The limits are half the errors that must fail
(5 %, 2 ps) and above those figures (2.5 % is ff's rounded up to half a point); a 5 % gain
error or a 2 ps delay of the model's output then leaves the window at every configuration
whose model meets it (tests/test_ibis.py perturbs the model's output by x1.05, x0.95 and
+-2 ps, GetWave's and Init's, and checks each fails). The margin is thin at ff: x0.95 gives
a = 0.974, 0.14 points outside the window. At UI/16 the model's output is about 2 ps early
(GetWave; Init 1.3 ps): those configurations fail the comparison (the .ibs notes say so).
The model is run as check-ami runs it
(model_outputs(): pyibis-ami's own parameter-file reader and initializer) and its maximum errors
are checked to equal check-ami's.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import sys
import textwrap
import time
import tomllib

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")          # the fit's linear algebra on one core

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for sub in ("bench", "model"):
    sys.path.insert(0, os.path.join(ROOT, sub))

import ami_run  # noqa: E402
import budget  # noqa: E402
import decide  # noqa: E402
import fit_decks  # noqa: E402
import ibis_bench  # noqa: E402
import ngrun  # noqa: E402
import prbs  # noqa: E402

CORNERS = ("tt", "ss", "ff")
IBIS_COL = {"tt": 0, "ss": 1, "ff": 2}        # typ, min, max
COLS_BY_VALUE = ("tt", "ff", "ss")            # C_comp and [C Comp Model] columns typ, min, max
FITS = os.path.join(ROOT, "tests", "cases", "model")
AMI_NAME = "rafter.ami"
IBS_NAME = "rafter.ibs"
ISS_NAME = "rafter_ccomp.iss"
CCM_CIRCUIT = "rafter_ccomp"
LIB_NAME = ami_run.LIB_NAME
PLATFORM = "Linux_gcc12_64"
TEST_DIR = "ami_test"
SIMS_NAME = "sims.json"        # in RUNDIR: each corner's ngspice data of the run (scratch)
F_CCOMP = 1e8                  # C(100 MHz) = Im(Y)/w here
F_ABOVE = (6e9, 20e9)          # the AC above the bench's band (fitted and reported)
# the DC sweep of padp: wide enough for both clamp tables at every corner (clamp_rows())
V_LO, V_HI, DC_STEP = -0.85, 1.60, 0.005
V_GRID = 0.025                 # the clamp tables' voltage step
GOLDEN_BITS = 140
WAVE_UI = 32                   # UIs a GetWave call in the test configurations (Wave_size)
# the test configurations: each corner at UI/32 (the fit's ts) and at UI/16
SPU = (32, 16)
PULSE_SCALE = 0.1              # the Init golden's pad pulse: the channel's pulse x 0.1
TOL_WAVE_V = 0.020             # check-ami --tol-wave (module docstring)
# check-ami --tol-ir (V/s): an impulse error below it everywhere moves the 1-UI pulse response
# by at most TOL_IR x UI = TOL_WAVE_V (module docstring); UI from the pulse files
TOL_IR_UI = TOL_WAVE_V
# the project's comparison of a configuration (compare_config(), module docstring): the
# model's output = a x golden(t - d) by least squares; a within GAIN_TOL of 1 and d within
# DELAY_TOL, GetWave's output and AMI_Init's pulse response alike
GAIN_TOL = 0.025
DELAY_TOL = 1.0e-12
CMP_FIRST_BIT = 8              # GetWave's comparison window: bits 8 to GOLDEN_BITS - 20
BER_Q = 7.034                  # Q of a 1e-12 error rate (the specification's stretch target)
CHECK_IBS = "rafter_check.ibs"  # in TEST_DIR: the .ibs with the [AMI Test Configuration]s
IBIS_VER = "7.1"
ZIN_LIMIT_PCT = 10.0           # signoff/rafter.limits.toml ibis_input (for the notes)
# the [C Comp Model] network: parameter names (the IBIS-ISS subcircuit's) and units in the fit
CCM_PARAMS = ("cpad", "l1", "r1", "c1", "l2", "r2", "c2", "k12", "l3", "r3", "c3")
CCM_UNIT = np.array([1e-15, 1e-9, 1.0, 1e-15, 1e-9, 1.0, 1e-15, 1.0, 1e-9, 1.0, 1e-15])
NP = len(CCM_PARAMS)
F3_GAIN = -2.0                 # F3 draws -2 x branch 3's current from the pad: net -1/Z3
# the whole input's passivity: Re(G + Y_c) >= PASS_FLOOR x G on the fit's grid (1 MHz to
# 100 GHz); the bench checks the written file on a denser grid (ibis_bench.passivity())
PASS_FLOOR = 0.5
F_PASS = np.logspace(6, 11, 101)
CP_FLOOR = 0.5                 # Cpad from CP_FLOOR x the netlist's pad capacitor to all of it
K_RANGE = (1e-3, 0.9)          # the branches' coupling
CCM_SLACK = 0.002              # stage (2) may give up 0.2 points of stage (1)'s in-band worst
CCM_SEEDS = tuple(range(1, 17))  # differential evolution's seeds: the fit's fixed starts
CCM_POP, CCM_GENERATIONS = 15, 20
GEN = "ibis/generate.py"
CMD = ".venv/bin/python ibis/generate.py"


class GenerateError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# corners, header, netlist
# ---------------------------------------------------------------------------------------------
def locked_corners():
    with open(os.path.join(ROOT, "signoff", "rafter.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    cs = {c["name"]: c for c in limits["corner"]}
    if set(cs) != set(CORNERS):
        raise GenerateError(f"the locked corners are {sorted(cs)}, not {list(CORNERS)}")
    return [cs[c] for c in CORNERS]


def write_header(c, path):
    """The corner's header as `signoff sim` writes $SIGNOFF_HEADER (models, .temp, .params)."""
    ngrun.write_corner_header(c, path, "ibis/generate.py")


def write_netlist(path):
    """The leaf cells of signoff/rafter.toml, one file each from spice/ ($SIGNOFF_NETLIST)."""
    with open(os.path.join(ROOT, "signoff", "rafter.toml"), "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    with open(path, "w") as f:
        for cell in cells:
            with open(os.path.join(ROOT, "spice", f"{cell}.sp")) as g:
                f.write(g.read() + "\n")
    return cells


# ---------------------------------------------------------------------------------------------
# ngspice at one corner
# ---------------------------------------------------------------------------------------------
def golden_deck(ctx, vcm, t, wave, c_comp, raw="ibis_golden.raw"):
    return "\n".join([
        f"* RAFTER IBIS-AMI golden waveform, corner {ctx['corner']} (ibis/generate.py): the front "
        "end driven at its pads",
        *fit_decks.includes(ctx, bank=False),
        "Vsup vsup 0 {vdd}",
        "Iref 0 iref dc 20u",
        *ibis_bench.frontend.frontend_lines(vdd="vsup"),
        "* the pads: padp/padn = vcm +- w/2, w the pad wave (linear between samples)",
        f"Vcm cm 0 {vcm:.9f}",
        "Ep padp cm w 0 0.5",
        "En padn cm w 0 -0.5",
        fit_decks.pwl("Vw", "w", "0", list(zip(t, wave))),
        "* the two th: bank a's tracking, bank b's holding, the comparators' inputs lumped",
        "Vcka cka 0 {vdd}",
        "Vckb ckb 0 0",
        *fit_decks.th_pair(ctx, ("bufp", "bufn"), "", "cka", "ckb", c_comp=c_comp),
        ".save v(bufp) v(bufn) v(padp) v(padn)",
        fit_decks.GSHUNT,
        f".tran {fit_decks.STEP} {t[-1]:.9e}",
        ".control", "run", f"write {raw}", ".endc", ".end", ""])


def simulate_corner(c, run_root):
    """Every ngspice deck of one corner; returns plain data (module docstring)."""
    name = c["name"]
    wdir = os.path.join(run_root, name)
    os.makedirs(wdir, exist_ok=True)
    header = os.path.join(wdir, "header.spice")
    netlist = os.path.join(wdir, "cells.spice")
    write_header(c, header)
    write_netlist(netlist)
    net = netlist_values(header, netlist)
    ac = ibis_bench.input_ac(wdir, header, netlist, f_extra=(F_CCOMP,))
    z100 = ac["zdd"][-1]
    if not np.isclose(ac["f"][-1], F_CCOMP):
        raise GenerateError(f"{name}: the C_comp point is at {ac['f'][-1]:g} Hz")
    y100 = 2.0 / z100
    c_comp = y100.imag / (2 * math.pi * F_CCOMP)
    n = ac["n_log"]
    f_log, y_log = ac["f"][:n], 2.0 / ac["zdd"][:n]
    c_log = y_log.imag / (2 * math.pi * f_log)
    flat = f_log <= 1e9 * (1 + 1e-9)
    spread = float(np.ptp(c_log[flat]) / c_comp)
    if not (0 < c_comp < 1e-12) or spread > 0.01:
        raise GenerateError(f"{name}: Im(Y)/w {c_comp:.4g} F at 100 MHz, {100 * spread:.2f} % "
                            "spread from 10 MHz to 1 GHz: not a capacitance")
    above = ibis_bench.input_ac_band(wdir, header, netlist, *F_ABOVE, tag="ibis_ac_above")
    dc = ibis_bench.input_dc(wdir, header, netlist, ac["vcm"], V_LO, V_HI, DC_STEP)
    v, i_pin, i_rd = dc["v"], dc["i_pin"], dc["i_rd"]
    vop_dc = float(np.interp(0.0, i_pin, v))
    i_pwr = float(np.interp(ac["vcm"], v, i_rd)) - i_rd      # pin current returning via vdd
    i_gnd = i_pin - i_pwr

    # the golden waveform
    ctx = fit_decks.deck_context(header, netlist, name)
    run = fit_decks.Runner(wdir)
    cap = fit_decks.capacitances(ctx, run)
    ts_p, ui, pulse = ami_run.read_pulse(os.path.join(FITS, f"channel_{name}.txt"))
    si = ts_p
    if ami_run.samples_per_ui(ui, si) != 32:
        raise GenerateError(f"{name}: the channel pulse is not at UI/32")
    bits = np.array(prbs.prbs7(GOLDEN_BITS))
    wave = np.array([float(f"{x:.8e}") for x in ami_run.pad_wave(pulse, ts_p, ui, bits, si)])
    t = np.arange(len(wave)) * si
    run.run("ibis_golden", golden_deck(ctx, ac["vcm"], t, wave, cap["c_comp_side"]))
    w = fit_decks.read_tran(os.path.join(wdir, "ibis_golden.raw"), t[-1],
                            ["v(bufp)", "v(bufn)", "v(padp)", "v(padn)"])
    pad = np.interp(t, w["time"], w["v(padp)"] - w["v(padn)"])
    if np.max(np.abs(pad - wave)) > 1e-6:
        raise GenerateError(f"{name}: the golden deck's pads differ from the wave by "
                            f"{np.max(np.abs(pad - wave)):.3g} V")
    golden = np.interp(t, w["time"], w["v(bufp)"] - w["v(bufn)"])
    eye, dly, _ = decide.eye_height(t, golden, bits, 8, GOLDEN_BITS - 20,
                                    np.arange(0, 20 * ui, 0.5e-12))
    # the Init golden: the same front end's response to the channel's pulse x PULSE_SCALE
    # (small signal: the buffer's DC curve is within 1.3 % of its slope at 100 mV, the pulse's
    # peak at the ctle output is below 20 mV), divided by PULSE_SCALE, less its rest value
    pw = np.array([float(f"{x:.8e}") for x in PULSE_SCALE * pulse])
    tp = np.arange(len(pw)) * si
    run.run("ibis_golden_pulse", golden_deck(ctx, ac["vcm"], tp, pw, cap["c_comp_side"],
                                             raw="ibis_golden_pulse.raw"))
    wp = fit_decks.read_tran(os.path.join(wdir, "ibis_golden_pulse.raw"), tp[-1],
                             ["v(bufp)", "v(bufn)", "v(padp)", "v(padn)"])
    pad_p = np.interp(tp, wp["time"], wp["v(padp)"] - wp["v(padn)"])
    if np.max(np.abs(pad_p - pw)) > 1e-6:
        raise GenerateError(f"{name}: the pulse deck's pads differ from the pulse by "
                            f"{np.max(np.abs(pad_p - pw)):.3g} V")
    out_p = np.interp(tp, wp["time"], wp["v(bufp)"] - wp["v(bufn)"])
    pulse_out = (out_p - out_p[0]) / PULSE_SCALE
    return {
        "name": name, "vdd": float(c["vdd"]), "temp": float(c["temp"]),
        "rscale": float(c["params"]["rscale"]), "cscale": float(c["params"]["cscale"]),
        "f": ac["f"][:n].tolist() + ac["f"][n:n + 2].tolist(),
        "zdd_re": np.concatenate([ac["zdd"][:n], ac["zdd"][n:n + 2]]).real.tolist(),
        "zdd_im": np.concatenate([ac["zdd"][:n], ac["zdd"][n:n + 2]]).imag.tolist(),
        "f_above": above["f"].tolist(), "zabove_re": above["zdd"].real.tolist(),
        "zabove_im": above["zdd"].imag.tolist(),
        "vcm": ac["vcm"], "c_lf": float(c_comp), "g_ac": float(y_log[0].real), "net": net,
        "v": v.tolist(), "i_gnd": i_gnd.tolist(), "i_pwr": i_pwr.tolist(), "vop_dc": vop_dc,
        "ui": ui, "si": si, "pulse_ts": ts_p, "pulse": pulse.tolist(),
        "bits": bits.tolist(), "wave": wave.tolist(), "golden": golden.tolist(),
        "pulse_out": pulse_out.tolist(), "pulse_out_rest": float(out_p[0]),
        "eye_mv": 1e3 * eye, "eye_delay_ps": 1e12 * dly, "c_comp_side": cap["c_comp_side"],
        "cpu": {"ibis_ac": ac["cpu"] + above["cpu"], "ibis_dc": dc["cpu"], **run.cpu},
    }


# ---------------------------------------------------------------------------------------------
# the .ami: the three fits in one file
# ---------------------------------------------------------------------------------------------
def _fit_tree(corner):
    """The fitted .ami of a corner as written (pyibis-ami's s-expression reader keeps each
    value's text): (root, description, reserved [(name, tags)], model-specific [(name, tags)]),
    tags a dict of tag -> [value texts] (one text, or Range's three, Gaussian's two)."""
    from pyibisami.ami.parser import ami_parse
    path = os.path.join(FITS, f"rafter_rx_{corner}.ami")
    with open(path) as f:
        root, nodes = ami_parse(f.read())
    desc, reserved, specific = None, [], []
    for label, vals in nodes:
        if label == "Description":
            desc = vals[0]
        elif label in ("Reserved_Parameters", "Model_Specific"):
            items = []
            for pname, tags in vals:
                d = {}
                for tag, tv in tags:
                    if not tv or not all(isinstance(x, str) for x in tv) or \
                            (len(tv) != 1 and tag not in ("Range", "Gaussian")):
                        raise GenerateError(f"{path}: {pname} ({tag}) is not one value")
                    d[tag] = list(tv)
                items.append((pname, d))
            (reserved if label == "Reserved_Parameters" else specific).extend(items)
        else:
            raise GenerateError(f"{path}: unexpected branch {label}")
    if desc is None or not reserved or not specific:
        raise GenerateError(f"{path}: no Description, Reserved_Parameters or Model_Specific")
    return root, desc, reserved, specific


_VALUE_TAGS = ("Value", "Range", "Gaussian")


def _value_tag(pname, tags):
    found = [t for t in _VALUE_TAGS if t in tags]
    if len(found) != 1 or set(tags) != {"Usage", "Type", "Description", found[0]}:
        raise GenerateError(f"{pname}: tags {sorted(tags)}")
    return found[0]


def merged_parameters():
    """The three fits side by side: (root, description, reserved, params).
    params: [(name, usage, type, description, {corner: value text})], the value text of a
    (Range typ min max) its typ; reserved: [(name, usage, type, description, tag, {corner:
    [value texts]})], tag the value's format (Value, Gaussian). Each Model_Specific leaf's
    format and bounds must be what model/ami/rafter_params.def gives (model_fit.PARAM_TABLE)."""
    import fit as model_fit
    table = {d["name"]: d for d in model_fit.PARAM_TABLE}
    trees = {c: _fit_tree(c) for c in CORNERS}
    root, desc, res_tt, spec_tt = trees["tt"]
    for c in CORNERS[1:]:
        r, d, res, spec = trees[c]
        if r != root or d != desc:
            raise GenerateError(f"the {c} fit differs from tt in its root or description")
        if [p for p, _ in res] != [p for p, _ in res_tt]:
            raise GenerateError(f"the {c} fit has other reserved parameters than tt")
        if [p for p, _ in spec] != [p for p, _ in spec_tt]:
            raise GenerateError(f"the {c} fit has other parameters than tt")
    if [p for p, _ in spec_tt] != list(table):
        raise GenerateError("the fits' parameters are not those of model/ami/rafter_params.def")
    reserved = []
    for k, (pname, tags) in enumerate(res_tt):
        tag = _value_tag(pname, tags)
        vals = {}
        for c in CORNERS:
            t = trees[c][2][k][1]
            if _value_tag(pname, t) != tag or \
                    (t["Usage"], t["Type"], t["Description"]) != \
                    (tags["Usage"], tags["Type"], tags["Description"]):
                raise GenerateError(f"reserved {pname} of the {c} fit: tags {t}")
            vals[c] = t[tag]
        reserved.append((pname, tags["Usage"][0], tags["Type"][0], tags["Description"][0], tag,
                         vals))
    params = []
    for k, (pname, tags) in enumerate(spec_tt):
        d = table[pname]
        want = "Range" if d["kind"] == "Scalar" else "Value"
        vals = {}
        for c in CORNERS:
            t = trees[c][3][k][1]
            if _value_tag(pname, t) != want or (t["Usage"], t["Type"]) != (tags["Usage"],
                                                                            tags["Type"]):
                raise GenerateError(f"{pname} of the {c} fit: tags {t}")
            if want == "Range" and [float(x) for x in t["Range"][1:]] != [d["min"], d["max"]]:
                raise GenerateError(f"{pname} of the {c} fit: Range bounds {t['Range'][1:]}, "
                                    f"not the table's {d['min']!r} {d['max']!r}")
            vals[c] = t[want][0]
        params.append((pname, tags["Usage"][0], tags["Type"][0], tags["Description"][0], vals))
    return root, desc, reserved, params


# Reserved parameters whose fitted values differ between the corners: Rx_Receiver_Sensitivity
# takes IBIS-AMI's Corner format (typ slow fast = tt ss ff, as the Model_Specific leaves); Corner
# is not one of the formats of Ignore_Bits (an Integer the tool reads once) and Rx_Noise (its
# format is Gaussian), so those carry the largest of the three fits (the most bits to ignore,
# the most noise: each a bound that holds at every corner), which their Description says.
_RESERVED_CORNER = ("Rx_Receiver_Sensitivity",)
_RESERVED_LARGEST = {"Ignore_Bits": 0, "Rx_Noise": 1}     # the value's index among its texts


def _reserved_line(pname, usage, ptype, pdesc, tag, vals):
    texts = {c: " ".join(v) for c, v in vals.items()}
    if len(set(texts.values())) == 1:
        v = f"({tag} {texts['tt']})"
    elif pname in _RESERVED_CORNER and tag == "Value":
        v = "(Corner " + " ".join(texts[c] for c in CORNERS) + ")"
    elif pname in _RESERVED_LARGEST:
        i = _RESERVED_LARGEST[pname]
        c = max(CORNERS, key=lambda c: float(vals[c][i]))
        v = f"({tag} {texts[c]})"
        pdesc = pdesc[:-1] + f"; here the largest of the corners tt, ss, ff ({c}'s)" + '"'
    else:
        raise GenerateError(f"reserved {pname} differs between the corners")
    return f"    ({pname} (Usage {usage}) (Type {ptype}) {v} (Description {pdesc}))"


# The shipped file's own values, where the per-corner fits (the benches' models) differ:
#   rx 1    the receiver's decisions and the logic's training, by default (a board team that
#           sets nothing gets the trained receiver); the fits hold rx 0 (GetWave's output the
#           front end's, which the lane and blocks benches compare with the transistors')
#   trim "" each fit writes its comparators' best trims (the calibration's outcome there); the
#           model finds the same codes itself at each corner when trim is empty (its own
#           calibration on the corner's curves, tests/test_ibis.py), so the shipped file leaves
#           it empty: a user's parameter, not a Corner one, as trim_0 .. trim_13
# and Ignore_Bits then covers the training (model/fit.py reserved_values at rx 1).
SHIPPED = {"rx": "1", "trim": '""'}


def shipped_ignore_bits():
    """Ignore_Bits of the shipped file: the largest of the corners' at its own values (SHIPPED:
    rx 1, the training by default)."""
    import fit as model_fit
    vals = []
    for c in CORNERS:
        p, _, _ = model_fit.read_ami(os.path.join(FITS, f"rafter_rx_{c}.ami"))
        p["rx"] = int(SHIPPED["rx"])
        vals.append(model_fit.reserved_values(p)["Ignore_Bits"])
    return max(vals)


def ami_text():
    import fit as model_fit
    table = {d["name"]: d for d in model_fit.PARAM_TABLE}
    root, _, reserved, params = merged_parameters()
    reserved = [(n, u, t, d, tag, {c: [str(shipped_ignore_bits())] for c in CORNERS})
                if n == "Ignore_Bits" else (n, u, t, d, tag, v)
                for n, u, t, d, tag, v in reserved]
    lines = [f"| RAFTER receiver model (IBIS-AMI) at the corners tt, ss, ff: generated by {GEN} "
             "(do not edit)",
             f"| command: {CMD}; from tests/cases/model/rafter_rx_{{tt,ss,ff}}.ami (model/fit.py's "
             "fits), each value as the fit wrote it",
             "| Format Corner (typ slow fast) = (tt ss ff) where the fitted values differ; where "
             "the three are equal, (Range typ min max) for a number (the bounds of "
             "model/ami/rafter_params.def) and Value for a string",
             f"({root}",
             '  (Description "RAFTER 12 GBd NRZ receiver slice at the corners tt, ss, ff (Format '
             'Corner: typ tt, slow ss, fast ff), fitted from ngspice block simulations of each '
             'corner")',
             "  (Reserved_Parameters"]
    for r in reserved:
        lines.append(_reserved_line(*r))
    lines += ["  )", "  (Model_Specific"]
    for pname, usage, ptype, pdesc, vals in params:
        d = table[pname]
        if pname in SHIPPED:
            lines.append(model_fit.leaf_text(d, SHIPPED[pname]))
            continue
        if len(set(vals.values())) == 1:
            lines.append(model_fit.leaf_text(d, vals["tt"]))
        else:
            lines.append(model_fit.leaf_text(d, None, [vals[c] for c in CORNERS]))
    lines += ["  )", ")", ""]
    return "\n".join(lines)


# The test configurations' kinds (config_names()): "front" the front end against the
# transistors (rx 0: the sign decisions at zero volt taps, whose output is the buffer output);
# the receiver's decisions (rx 1) with the DFE's threshold of each UI in the output, the golden
# the transistors' buffer output less the same thresholds (dfe_golden()): "tr" the defaults
# (the training runs: in the golden's 140 bits it is in ADAPT's flush, the first mode at the
# start taps), "m1" and "m2" no training (train 0), the trims and the live-ladder trims given
# (trim_i, live_i: the calibrations' outcomes), the taps given (GIVEN_TAPS), the first mode
# (flash2 0) and the second (flash2 1, noise 0 so that the decisions, and with them the
# thresholds of the history, are the golden's: the transistors' held value against the same
# levels). The receiver's configurations take the decision phase of the golden's own eye
# (golden_phase()), so that the golden's windows are the model's.
CONFIG_KINDS = ("front", "tr", "m1", "m2")
GIVEN_TAPS = {"dfe_h1_code": 0.07, "dfe_h2_code": 0.35, "dfe_level_code": 2.3}


def config_kind(name):
    k = name.rsplit("_", 1)[1]
    return k if k in CONFIG_KINDS else "front"


def calibration_outcome(p):
    """The calibrations' outcomes on a fit's own numbers p (model/fit.py read_ami), as the model
    computes them (model/ami/rafter_rx.cpp AmiRx::init): each comparator's trim whose level (sp
    with the ladder off, thr + sp live) lies nearest the idle held value, the first of equals.
    Returns (zero, live, levels(trims) -> 14 levels at the held node, V)."""
    codes = np.asarray(p["trim_codes"], float)
    sp = np.asarray(p["trim_sp"], float).reshape(14, len(codes))
    idle = p["th_gain"] * np.interp(0.0, p["buf_x"], p["buf_y"]) * np.sum(p["buf_ir"])
    curve = np.array([[np.interp(c, codes, sp[i]) for c in range(32)] for i in range(14)])
    zero = [int(np.argmin(np.abs(curve[i] - idle))) for i in range(14)]
    live = [int(np.argmin(np.abs(p["thr"][i] + curve[i] - idle))) for i in range(14)]
    return zero, live, lambda trims: np.array([p["thr"][i] + curve[i][trims[i]] for i in range(14)])


def config_overrides(corner, kind, phase):
    """{name: value text} of a configuration's parameters that are not the fit's."""
    import fit as model_fit
    if kind == "front":
        return {}                   # the fit's values: rx 0, the front end's output
    o = {"rx": "1", "phase": repr(float(phase))}
    if kind == "tr":
        return o
    p, _, _ = model_fit.read_ami(os.path.join(FITS, f"rafter_rx_{corner}.ami"))
    zero, live, _ = calibration_outcome(p)
    o.update({"train": "0", "flash2": "1" if kind == "m2" else "0", "trim": ""})
    o.update({f"trim_{i}": str(zero[i]) for i in range(14)})
    o.update({f"live_{i}": str(live[i]) for i in range(14)})
    o.update({k: repr(v) for k, v in GIVEN_TAPS.items()})
    if kind == "m2":
        o.update({"noise_hold": "0.0", "noise_comp": "0.0"})
    return o


def golden_phase(golden, si, ui, bits):
    """The decision phase in [0, UI) of the golden wave's own eye: on a grid of UI/128 and every
    cursor, the largest (lowest 1 less highest 0) over the bits from the 30th decision on."""
    t = np.arange(len(golden)) * si
    best = (-np.inf, 0.0)
    d = np.asarray(bits)
    for q in range(128):
        ph = ui * q / 128
        tn = ph + ui * np.arange(int((t[-1] - ph) / ui) + 1)
        v = np.interp(tn, t, golden)
        for c in range(0, 40):
            k = np.arange(30, len(v))
            k = k[(k - c >= 0) & (k - c < len(d))]
            b = d[k - c]
            if b.min() == b.max():
                continue
            eye = v[k][b == 1].min() - v[k][b == 0].max()
            if eye > best[0]:
                best = (eye, ph)
    return best[1]


def dfe_golden(corner, kind, golden, si, ui, phase):
    """The golden of a receiver's configuration: the transistors' buffer output less, in each
    decision's UI (t_n - UI/2 .. t_n + UI/2, t_n = phase + n UI, the first decision the first
    t_n >= UI/2), the threshold that the logic's DFE picks from the two decisions before, as
    model/ami/README.md's GetWave (the levels thr + sp(trim) of the window's bank / th_gain);
    the decisions the transistors' held value (th_gain x the golden) against those levels, in
    order. The DFE's arithmetic is model/flash2.py's (first mode: the first mode's views at the
    taps; second: its placement and views, phase 0 over the golden's words)."""
    import fit as model_fit
    import flash2
    p, _, _ = model_fit.read_ami(os.path.join(FITS, f"rafter_rx_{corner}.ami"))
    zero, live, levels = calibration_outcome(p)
    g = float(p["th_gain"])
    lsb = 0.5 * ((p["thr"][6] - p["thr"][0]) / 6 + (p["thr"][13] - p["thr"][7]) / 6)
    if kind == "tr":
        if GOLDEN_BITS // 16 >= 13:
            raise GenerateError("the golden is longer than ADAPT's flush: its taps would move")
        lvl, h1, h2 = 2048, 0, 0                 # the LMS's start, the registers' reset
    else:
        lvl, h1, h2 = (round(GIVEN_TAPS[k] * 1024) for k in
                       ("dfe_level_code", "dfe_h1_code", "dfe_h2_code"))
    trims = list(zero)
    if kind == "m2":
        views = flash2.second_mode_views(lvl, h1, h2, 0)
        for i in range(14):
            k = i % 7 + 1
            if k != 4:
                trims[i] = flash2.place(k, zero[i], live[i], views[k])
    else:
        views = flash2.first_mode_views()
    table = flash2.dfe_table(views, h1, h2)
    lv = levels(trims)

    def thr(m, b1, b2):
        K = table[2 * b1 + b2]
        return (-4 * lsb if K == 0 else 4 * lsb if K == 8 else lv[7 * (m & 1) + K - 1]) / g
    t = np.arange(len(golden)) * si
    n0 = 1 if phase < 0.5 * ui else 0
    win = {}
    b1 = b2 = 0
    n = n0
    while phase + n * ui <= t[-1] * (1 + 1e-12):
        win[n] = thr(n, b1, b2)
        u = float(np.interp(phase + n * ui, t, golden))
        d = 1 if u > win[n] else 0
        b1, b2 = d, b1
        n += 1
    win[n] = thr(n, b1, b2)
    m = np.floor((t - phase) / ui + 0.5).astype(int)
    return np.array([golden[j] - (win[mj] if mj > n0 else thr(mj, 0, 0))
                     for j, mj in enumerate(m)])


def config_params_text(corner, si, ui, name, n, phase=None):
    """AMI_Input_Parameters_File of one corner's test configuration: the fitted values of that
    corner. A String's numbers are written as separate atoms, not as one quoted string:
    pyibis-ami's check-ami keeps a quoted value's quotes and quotes it again in the string it
    sends to AMI_Init (""...""), while a list of atoms goes as quoted atoms, which the model
    joins with blanks (model/ami/ami_tree.h; both seen on this machine)."""
    root, _, _, params = merged_parameters()
    over = config_overrides(corner, config_kind(name), phase)
    body = []
    for pname, _, ptype, _, vals in params:
        v = vals[corner]
        if pname in over:
            v = over[pname]
            if ptype == "String":
                v = '"' + v + '"'
        if ptype == "String":
            if not (v.startswith('"') and v.endswith('"')):
                raise GenerateError(f"{pname}: a String value without quotes: {v[:40]}")
            v = " ".join(v[1:-1].split())
        body.append(f"    ({pname} {v})")
    return "\n".join([
        f"| RAFTER [AMI Test Configuration] {name}: AMI input parameters, generated by {GEN} "
        "(do not edit)",
        f"| the {corner} fit (tests/cases/model/rafter_rx_{corner}.ami) = the .ami's values at "
        f"the {('typ', 'min (slow)', 'max (fast)')[IBIS_COL[corner]]} corner; UI/{n}; "
        f"kind {config_kind(name)} (ibis/generate.py CONFIG_KINDS), its own values: "
        + (", ".join(k for k in over if not re.fullmatch(r"(trim|live)_([1-9]|1[0-3])", k))
           .replace("trim_0", "trim_0 .. trim_13").replace("live_0", "live_0 .. live_13")
           or "none"),
        "(Simulator_parameters",
        f"  (Sample_interval {si!r})",
        f"  (Symbol_time {ui!r})",
        f"  (Wave_size {WAVE_UI * n})",
        "  (Aggressors 0)",
        ")",
        "(Model_parameters",
        f"  ({root}",
        *body,
        "  )",
        ")", ""])


DATA_THR_MAX = 5e-3     # V: the data comparators' thresholds (r4 - r4 with the ladder live)


def receiver_thresholds():
    """The receiver's decision threshold referred to its pads, at each corner, from the fitted
    model's own parameters (the .ami's values: the comparators as model/ami/rafter_rx.cpp
    decides with them): the two data comparators (thr near 0, one a bank: indices 3 and 10)
    after trim, each at the code whose switching point is nearest zero (the model's
    best_trim(), trim_sp interpolated between trim_codes), their residual offsets in the data
    path, thr + sp at that code (thr is 0 in a model fitted before fit_live, and within a few
    mV of it since: comparator 4's point with the ladder live less that in calibration); the
    noise at the decision,
    sigma = sqrt(noise_comp^2 + noise_hold^2); the pads' differential DC gain to the comparator
    input, g = sum(ctle_ir) x the buffer's DC slope at 0 x sum(buf_ir) x th_gain. vdiff = (the
    larger residual offset + BER_Q sigma) / g: the pad difference at which the data decision
    errs with probability 1e-12 (the specification's stretch error rate). Returns {corner:
    {g, offsets (V at the comparator, both), sigma, vdiff (V at the pads), lsb (V at the
    comparator)}}."""
    _, _, _, params = merged_parameters()
    vals = {p[0]: p[4] for p in params}
    out = {}
    for c in CORNERS:
        def nums(k):
            return np.array([float(x) for x in vals[k][c].strip('"').split()])
        thr, codes = nums("thr"), nums("trim_codes")
        sp = nums("trim_sp").reshape(len(thr), len(codes))
        bx, by = nums("buf_x"), nums("buf_y")
        if len(thr) != 14 or abs(thr[3]) > DATA_THR_MAX or abs(thr[10]) > DATA_THR_MAX:
            raise GenerateError(f"{c}: thr {thr}: not 14 with the data comparators at 3 and 10 "
                                f"(within {DATA_THR_MAX * 1e3:g} mV of 0)")
        k0 = int(np.searchsorted(bx, 0.0))
        if not (0 < k0 < len(bx)):
            raise GenerateError(f"{c}: buf_x does not span 0")
        slope = (by[k0] - by[k0 - 1]) / (bx[k0] - bx[k0 - 1])
        g = float(nums("ctle_ir").sum() * slope * nums("buf_ir").sum()
                  * float(vals["th_gain"][c]))
        offs = []
        for i in (3, 10):
            spc = np.interp(np.arange(32), codes, sp[i])
            offs.append(float(thr[i] + spc[int(np.argmin(np.abs(spc)))]))
        sigma = math.hypot(float(vals["noise_comp"][c]), float(vals["noise_hold"][c]))
        vdiff = (max(abs(x) for x in offs) + BER_Q * sigma) / g
        out[c] = {"g": g, "offsets": offs, "sigma": sigma, "vdiff": vdiff,
                  "lsb": float((thr[4] - thr[3]))}
    return out


def column_text(head, values, fmt):
    return "\n".join([*(f"# {h}" for h in head), *(fmt % x for x in values), ""])


# ---------------------------------------------------------------------------------------------
# the die's capacitive load: the [C Comp Model] network, fitted to ngspice AC
# ---------------------------------------------------------------------------------------------
def netlist_values(header, netlist):
    """The netlist's elements at the corner of header that the network's envelope and the notes
    use: rx_term's pad capacitor and the ctle's windings, resistors and node capacitors (side
    p; model/budget.py's evaluator of the netlist text)."""
    hdr = budget.read_header(header)
    with open(netlist) as f:
        text = f.read()
    ctle = budget.ctle_values(text, hdr)
    _, _, body = budget.read_subckt(text, "rx_term")
    el = {ln.split()[0]: ln.split() for ln in body}
    names = dict({k: v for k, v in hdr.items() if isinstance(v, float)}, wscale=1.0)
    out = {"cpad": budget.spice_eval(el["cpadp"][3], names)}
    for k in ("Lf", "Lg", "M", "k", "Rsf", "Rsg", "Rf", "Cdx", "Cgx"):
        out[k] = float(ctle[k])
    out["Rd"] = float(ctle["Rd_designed"])
    return out


def ccm_bounds(net, c_lf):
    """The network's envelope at a corner, in the fit's units (fF, nH, ohm, -): Cpad from
    CP_FLOOR x the pad capacitor to all of it; each L from Lg/2 to the windings' loop
    Lf + Lg + 2M; each R from Rsg (the gate winding's series R) to Rd + Rsf; each C from 1 fF
    to C(100 MHz); k12 in K_RANGE; branch 3 (the negative one) as the other two."""
    l_rng = (net["Lg"] / 2, net["Lf"] + net["Lg"] + 2 * net["M"])
    r_rng = (net["Rsg"], net["Rd"] + net["Rsf"])
    c_rng = (1e-15, c_lf)
    lo = [CP_FLOOR * net["cpad"], l_rng[0], r_rng[0], c_rng[0], l_rng[0], r_rng[0], c_rng[0],
          K_RANGE[0]]
    hi = [net["cpad"], l_rng[1], r_rng[1], c_rng[1], l_rng[1], r_rng[1], c_rng[1], K_RANGE[1]]
    lo += [l_rng[0], r_rng[0], c_rng[0]]
    hi += [l_rng[1], r_rng[1], c_rng[1]]
    return np.array(lo) / CCM_UNIT, np.array(hi) / CCM_UNIT


def ccm_y(f, p):
    """The network's admittance, closed form, for the fit (p: rows of CCM_PARAMS in the fit's
    units): Cpad || the two branches Z1 = R1 + 1/sC1 + sL1, Z2 = R2 + 1/sC2 + sL2 with the
    mutual sM (M = k12 sqrt(L1 L2), both currents leaving the pad at the dots):
    Y = sCpad + (Z1 + Z2 - 2 sM) / (Z1 Z2 - (sM)^2) - 1 / Z3, Z3 = R3 + sL3 + 1/sC3 the
    branch whose current F3 mirrors twice the other way (net -1/Z3). The written file is
    evaluated by bench/ibis_bench.py's nodal analysis; main() checks the two agree."""
    q = np.atleast_2d(p) * CCM_UNIT
    s = 2j * math.pi * np.asarray(f, dtype=float)[None, :]
    cp, l1, r1, c1, l2, r2, c2, k, l3, r3, c3 = (q[:, i:i + 1] for i in range(NP))
    sm = s * k * np.sqrt(l1 * l2)
    z1 = r1 + 1 / (s * c1) + s * l1
    z2 = r2 + 1 / (s * c2) + s * l2
    z3 = r3 + 1 / (s * c3) + s * l3
    return s * cp + (z1 + z2 - 2 * sm) / (z1 * z2 - sm * sm) + (1 + F3_GAIN) / z3


def fit_ccomp(s, g, cap_above, c_comp):
    """The network of one corner (module docstring): s the corner's sims, g the clamps' slope,
    cap_above the classic C_comp's worst error from 6 to 20 GHz (a fraction), c_comp the
    C_comp written (F). Returns {params {name: SI value, 6 digits}, stage1, stage2 (worst in
    band, worst above, fractions), starts [(seed, stage 1's worst in band or None: no feasible
    network)], cpu}.

    Why several starts: the in-band minimax is multimodal (at tt, single starts of the
    search ended at 0.16, 0.72, 14.7 or 16.7 % in band, or at no feasible network, from the
    same ngspice data with different seeds or with the data moved in its tenth digit), and
    differential evolution's path turns on the last digits of its input, which a host's
    numerical kernels move: one start lands in whichever basin that host's rounding sends it
    to. CCM_SEEDS fixed starts (differential evolution, then SLSQP's stage (1) from its best
    point) and the least stage-(1) worst in band kept make the result a property of the data
    rather than of one path: a host then misses the best basin only if every start misses it.
    Stage (2) runs from each distinct stage-(1) network within CCM_SLACK of the least, and the
    least worst above 6 GHz of those is kept."""
    from scipy.optimize import differential_evolution, minimize
    t0 = time.process_time()
    f_in = np.array(s["f"])
    z_in = np.array(s["zdd_re"]) + 1j * np.array(s["zdd_im"])
    fa = np.array(s["f_above"])
    up = fa > ibis_bench.F_HI * (1 + 1e-9)
    f_up = fa[up]
    z_up = (np.array(s["zabove_re"]) + 1j * np.array(s["zabove_im"]))[up]
    f_all = np.concatenate([f_in, f_up, [F_CCOMP], F_PASS])
    z_all = np.concatenate([z_in, z_up])
    n_in, n_z = len(f_in), len(z_all)
    lo, hi = (np.log(b) for b in ccm_bounds(s["net"], s["c_lf"]))

    def parts(x):                 # rows of log-parameters -> errors in band, above; C100 - 1;
        y = ccm_y(f_all, np.exp(x))   # the passivity margin Re(G + Y)/G - PASS_FLOOR (>= 0)
        e = np.abs(2 / (g + y[:, :n_z]) - z_all) / np.abs(z_all)
        return (e[:, :n_in], e[:, n_in:], y[:, n_z].imag / (2 * math.pi * F_CCOMP) / c_comp - 1,
                (g + y[:, n_z + 1:].real) / g - PASS_FLOOR)

    def penalty(xt):              # differential evolution: the population as one array
        e_in, e_up, c1, pas = parts(xt.T)
        return (e_in.max(1) + 10 * np.maximum(0, e_up.max(1) - cap_above) + 10 * np.abs(c1)
                + 10 * np.maximum(0, -pas.min(1)))

    h = 1e-6
    cache = {}

    def ev(x):                    # the point and its NP forward steps, one array
        key = x.tobytes()
        if key not in cache:
            cache.clear()
            cache[key] = parts(np.vstack([x[:NP]] + [x[:NP] + h * np.eye(NP)[i]
                                                     for i in range(NP)]))
        return cache[key]

    def solve(x0, t0_, stage, cap):
        """SLSQP, epigraph form: min t with t >= the stage's errors, the other band's <= cap,
        C(100 MHz) = c_comp, the passivity margin >= 0."""
        def g_(x):
            e_in, e_up, _, pas = ev(x)
            a, b = (e_in, e_up) if stage == 1 else (e_up, e_in)
            return np.concatenate([x[NP] - a[0], cap - b[0], pas[0]])

        def gj(x):
            e_in, e_up, _, pas = ev(x)
            a, b = (e_in, e_up) if stage == 1 else (e_up, e_in)
            da, db = (a[1:] - a[0]).T / h, (b[1:] - b[0]).T / h
            dp = (pas[1:] - pas[0]).T / h
            return np.vstack([np.hstack([-da, np.ones((len(da), 1))]),
                              np.hstack([-db, np.zeros((len(db), 1))]),
                              np.hstack([dp, np.zeros((len(dp), 1))])])

        cons = [{"type": "ineq", "fun": g_, "jac": gj},
                {"type": "eq", "fun": lambda x: ev(x)[2][:1],
                 "jac": lambda x: np.append((ev(x)[2][1:] - ev(x)[2][0]) / h, 0.0)[None, :]}]
        r = minimize(lambda x: x[NP], np.append(x0, t0_), jac=lambda x: np.eye(NP + 1)[NP],
                     method="SLSQP", bounds=list(zip(lo, hi)) + [(0.0, 10.0)],
                     constraints=cons, options={"maxiter": 200, "ftol": 1e-9})
        e_in, e_up, c1, pas = parts(r.x[None, :NP])
        return (r.x[:NP], float(e_in.max()), float(e_up.max()), abs(float(c1[0])),
                float(pas.min()))

    def feasible(u, c, p, cap):
        return u <= cap + 1e-6 and c <= 1e-4 and p >= -1e-6

    ends, starts, last = [], [], None
    for seed in CCM_SEEDS:
        de = differential_evolution(penalty, list(zip(lo, hi)), popsize=CCM_POP,
                                    maxiter=CCM_GENERATIONS, seed=seed, tol=1e-8,
                                    vectorized=True, updating="deferred", polish=False)
        e_in, _, _, _ = parts(de.x[None, :])
        x1, e1, u1, c1, p1 = last = solve(de.x, float(e_in.max()), 1, cap_above)
        ok = feasible(u1, c1, p1, cap_above)
        starts.append((seed, e1 if ok else None))
        if ok and not any(np.max(np.abs(x1 - x)) < 1e-3 for x, _, _ in ends):
            ends.append((x1, e1, u1))         # a network not met before (log-parameters)
    if not ends:
        _, e1, u1, c1, p1 = last
        raise GenerateError(f"{s['name']}: the [C Comp Model] fit found no network within the "
                            f"classic C_comp's {100 * cap_above:.2f} % above 6 GHz from any of "
                            f"its {len(CCM_SEEDS)} starts (the last: worst {100 * u1:.2f} %, "
                            f"C(100 MHz) off by {100 * c1:.3f} %, passivity margin {p1:+.4f} "
                            f"of G over the floor)")
    # stage (1): the least worst in band of all starts; stage (2) from every stage-(1)
    # network within its slack (each a feasible start of stage (2)), the least worst above
    # kept: stage (2)'s minimum over the starts, as stage (1)'s
    _, e1, u1 = min(ends, key=lambda t: t[1])
    cap_in = e1 + CCM_SLACK
    best = None
    for xs, es, us in ends:
        if es > cap_in:
            continue
        x2, e2, u2, c2, p2 = solve(xs, us, 2, cap_in)
        if not (e2 <= cap_in + 1e-6 and u2 <= us and c2 <= 1e-4 and p2 >= -1e-6):
            x2, e2, u2 = xs, es, us              # stage (2) did not improve: keep (1)
        if best is None or u2 < best[2]:
            best = (x2, e2, u2)
    x2, e2, u2 = best
    p = np.exp(x2) * CCM_UNIT
    if p[3] < p[6]:               # branch 1 the one with the larger C (the same network)
        p = p[[0, 4, 5, 6, 1, 2, 3, 7, 8, 9, 10]]
    return {"params": {k: float(f"{v:.6e}") for k, v in zip(CCM_PARAMS, p)},
            "stage1": (e1, u1), "stage2": (e2, u2), "starts": starts,
            "cpu": time.process_time() - t0}


def iss_text(ccm):
    """The IBIS-ISS file of the [C Comp Model]: one subcircuit, tt's values as its defaults."""
    p = ccm["tt"]["params"]
    d = [f"{k}={p[k]:.6e}" for k in CCM_PARAMS]
    text = "\n".join([
        f"* RAFTER receiver input, generated by {GEN} (do not edit):",
        f"* the IBIS-ISS subcircuit of the [C Comp Model] of {IBS_NAME}. One pin of the",
        "* pair, in the odd mode: port pad (terminal 1, Buffer_I/O) to port ref",
        "* (terminal 2, Gnd_clamp_ref), in parallel with the clamps. Cpad from the pad;",
        "* L1-R1-C1 and L2-R2-C2 the equaliser's two windings from its input node",
        "* (branch 1 the one with the larger C), each ending on a node's capacitance;",
        "* K12 couples L1 and L2 (both dots at the pad). Values fitted to ngspice AC of",
        "* the transistor input; the defaults are the typ (tt) corner's, and",
        f"* {IBS_NAME} passes each corner's in its Param lines (columns typ tt, min ff,",
        "* max ss, as C_comp's).",
        "* Branch 3 (V3 a 0 V sense source, L3-R3-C3) carries the input's active part:",
        f"* F3 (gain {F3_GAIN:g}) returns {-F3_GAIN:g} x its current into the pad: net admittance",
        "* -1/(R3 + sL3 + 1/sC3): THIS SUBCIRCUIT ALONE HAS NEGATIVE CONDUCTANCE in a",
        f"* band ({IBS_NAME}'s notes give each corner's); in parallel with the clamps'",
        f"* slope G the input's Re(Y) stays above {PASS_FLOOR:g} G from DC to 100 GHz at each",
        "* corner (bench/ibis_bench.py passivity()). Not to be used without the clamps.",
        f".subckt {CCM_CIRCUIT} pad ref",
        f"+ {' '.join(d[:3])}",
        f"+ {' '.join(d[3:6])}",
        f"+ {' '.join(d[6:9])}",
        f"+ {' '.join(d[9:])}",
        "Cpad pad ref 'cpad'",
        "L1 pad x1 'l1'",
        "R1 x1 y1 'r1'",
        "C1 y1 ref 'c1'",
        "L2 pad x2 'l2'",
        "R2 x2 y2 'r2'",
        "C2 y2 ref 'c2'",
        "K12 L1 L2 'k12'",
        "V3 pad x3 0",
        "L3 x3 w3 'l3'",
        "R3 w3 y3 'r3'",
        "C3 y3 ref 'c3'",
        f"F3 pad ref V3 {F3_GAIN:g}",
        f".ends {CCM_CIRCUIT}", ""])
    if max(len(ln) for ln in text.splitlines()) > 80:
        raise GenerateError(f"{ISS_NAME}: lines over 80 characters")
    return text


# ---------------------------------------------------------------------------------------------
# the .ibs
# ---------------------------------------------------------------------------------------------
def limit_misses(zin):
    """The message of a fit whose network misses the row's limit in band at some corner (the
    generator writes no file then and exits 1)."""
    over = [c for c in CORNERS if zin[c]["ccm_in"] > ZIN_LIMIT_PCT]
    where = "; ".join(f"{c} {band_text(zin[c]['below_g'], F_ABOVE[1])}" for c in CORNERS)
    return ("the [C Comp Model] network is NOT WITHIN the limit of "
            f"{ZIN_LIMIT_PCT:g} % from 10 MHz to 6 GHz at " + ", ".join(
                f"{c} (worst {zin[c]['ccm_in']:.2f} % at {zin[c]['ccm_in_f'] / 1e9:.3g} GHz)"
                for c in over) + f"; no file written (the transistor input's conductance is "
            f"below the clamps' slope G: {where})")


def fmt_i(x):
    return f"{x:.5e}"


def clamp_rows(sims):
    """The clamp tables' voltages: [GND Clamp] at the pin voltages from -Vdd to 2 Vdd of the
    largest Vdd (ff's) and [POWER Clamp] at Vdd - V over the same pin voltages for every
    column's Vdd, both on V_GRID, rounded outwards: every column of both tables then covers the
    same pin range, -Vdd(max) to 2 Vdd(max)."""
    vdd = [sims[c]["vdd"] for c in CORNERS]
    lo, hi = -max(vdd), 2 * max(vdd)
    grid = lambda a, b: np.round(np.arange(math.floor(a / V_GRID - 1e-9),
                                           math.ceil(b / V_GRID + 1e-9) + 1) * V_GRID, 3)
    return grid(lo, hi), grid(min(vdd) - hi, max(vdd) - lo), (lo, hi)


def clamp_tables(sims):
    """[GND Clamp] and [POWER Clamp] rows: (V, I_typ, I_min, I_max) at clamp_rows()'s voltages;
    GND at the pin voltage V, POWER at the pin voltage Vdd(column) - V."""
    v_gnd, v_pwr, _ = clamp_rows(sims)
    gnd, pwr = [], []
    for rows, out, key, pin in ((v_gnd, gnd, "i_gnd", lambda s, vt: vt),
                                (v_pwr, pwr, "i_pwr", lambda s, vt: s["vdd"] - vt)):
        for vt in rows:
            r = [float(vt)]
            for c in CORNERS:
                s = sims[c]
                v = np.array(s["v"])
                vpin = pin(s, vt)
                if not (v[0] - 1e-9 <= vpin <= v[-1] + 1e-9):
                    raise GenerateError(f"{c}: pin voltage {vpin:g} V outside the DC sweep")
                r.append(float(np.interp(vpin, v, s[key])))
            out.append(r)
    return gnd, pwr


def below_limit_ghz(f, e, limit):
    """The highest frequency up to which the error stays below limit (from the lowest)."""
    bad = np.nonzero(e >= limit)[0]
    if len(bad) == 0:
        return f[-1]
    return f[bad[0] - 1] if bad[0] > 0 else f[0]


def below_g_bands(f, z, g, f_min=1e9):
    """The bands above f_min (rising f) where one pin's conductance Re(2/Zdd) is below g:
    [(first, last frequency below)]."""
    below = ((2 / z).real < g) & (f >= f_min)
    bands, start = [], None
    for k, b in enumerate(below):
        if b and start is None:
            start = k
        if start is not None and (not b or k == len(below) - 1):
            end = k if b else k - 1
            bands.append((float(f[start]), float(f[end])))
            start = None
    return bands


def band_text(bands, f_top):
    return ", ".join(f"above {lo / 1e9:.3g} GHz" if hi >= f_top * (1 - 1e-9) else
                     f"{lo / 1e9:.3g} to {hi / 1e9:.3g} GHz" for lo, hi in bands)


def para(text):
    """A paragraph of .ibs notes: comment lines of at most 80 characters, a [Keyword] and a
    number with its unit kept on one line."""
    keep = re.sub(r"\[[^\]]*\]|\d(?: [%A-Za-z]+\b)", lambda m: m.group(0).replace(" ", "\0"),
                  text)
    return ["| " + ln.replace("\0", " ") for ln in textwrap.wrap(keep, 78)]


def ami_noise_note():
    """What the .ami (ami_text()) tells the simulator of the decision's noise and sensitivity:
    a sentence for the .ibs notes, true of the .ami written with it."""
    text = ami_text()
    has = {k: re.search(rf"\(\s*{k}\s", text) is not None
           for k in ("Rx_Noise", "Rx_Receiver_Sensitivity")}
    said = [k for k, v in has.items() if v]
    if len(said) == 2:
        return ("The .ami tells the simulator the noise (Rx_Noise) and the sensitivity "
                "(Rx_Receiver_Sensitivity) at the decision.")
    if said:
        missing = [k for k, v in has.items() if not v][0]
        return f"The .ami gives {said[0]}; it does not give {missing}."
    return ("The .ami gives neither Rx_Noise nor Rx_Receiver_Sensitivity: a simulator's "
            "statistical eye does not see this noise.")


def ibs_text(sims, ccm=None, zin=None, cfg_results=None, check=False):
    """The .ibs text. ccm ({corner: fit_ccomp()}) is the die's [C Comp Model] network; None
    writes none (the first pass, which gives the clamps' slope and the classic C_comp's
    figures). zin ({corner: zin_of_text()'s figures}) and cfg_results (the test
    configurations' results, run_test_configs()) fill the notes (None: not yet computed).
    check: the text of TEST_DIR/CHECK_IBS instead, check-ami's file: the same model, its
    Executable's files named from TEST_DIR, and the [AMI Test Configuration]s."""
    clf = {c: round(sims[c]["c_lf"] * 1e15, 2) for c in CORNERS}        # fF, as written
    if not clf["ff"] <= clf["tt"] <= clf["ss"]:
        raise GenerateError(f"C(100 MHz) {clf}: not ff <= tt <= ss, which the IBIS columns "
                            "(min smallest, max largest) and the corner mapping need")
    gnd, pwr = clamp_tables(sims)
    zin = zin or {c: None for c in CORNERS}
    L = []
    a = L.append
    if check:
        a(f"| RAFTER receiver input, AMI tests: generated by {GEN} (do not edit)")
        a(f"| command: {CMD}")
        a(f"| check-ami's file: the model of ../{IBS_NAME} (the same lines) and its")
        a(f"| [AMI Test Configuration]s, which are not a keyword of IBIS {IBIS_VER}")
        a("| (pyibis-ami 10.1.0 reads them; its source cites IBIS 8.0, Section 10.11,")
        a("| whose text was not read here): for check-ami, not for an EDA tool.")
    else:
        a(f"| RAFTER receiver input, generated by {GEN} (do not edit)")
        a(f"| command: {CMD}")
    a("| from ngspice DC, AC and transient decks of the transistor input at the")
    a("| locked corners tt, ss, ff (signoff/rafter.limits.toml, spice/ leaf cells)")
    a("| and the fitted models tests/cases/model/rafter_rx_{tt,ss,ff}.ami")
    a("|")
    a(f"[IBIS Ver]       {IBIS_VER}")
    a(f"| IBIS {IBIS_VER}: [C Comp Model] is a keyword of IBIS 7.1 (\"IBIS (I/O Buffer")
    a("| Information Specification)\", Section 6, Model Statement); [C Comp Corner]")
    a("| and [Diff Pin] are older; the .ami's AMI_Version is the same.")
    a(f"[File Name]      {CHECK_IBS if check else IBS_NAME}")
    a("[File Rev]       1.0")
    a("[Source]         ngspice-45 simulations of the RAFTER transistor netlist")
    a("                 (hand-written ASAP7 FinFET subcircuits, BSIM-CMG through")
    a("                 OSDI), pre-layout; generated by ibis/generate.py.")
    a("[Notes]          One receiver lane input, padp/padn, 12 GBd NRZ.")
    L += para("RAFTER ships as a die: [Package] is zero (no package). A package team "
              "adds its package's model outside this file's pins. Each pin is modelled in "
              "the odd (differential) mode: the other pin the mirror image, so the "
              "termination's centre tap is an AC ground. The termination (50 ohm a side, "
              "rscale) is inside the clamp curves: each pin's DC current was swept with "
              "padn = 2 vcm - padp. The even (common) mode is not described (the centre "
              "tap's 2 pF decoupling, the board's 100 nF coupling). [POWER Clamp]: the pin "
              "current that returns to vdd through the equaliser's load resistor; "
              "[GND Clamp]: the rest (termination, equaliser NMOS to vss). The input has no "
              "DC path to a rail: with an AC-coupled channel the pin settles where the two "
              "tables carry no current (the equaliser's bias):")
    for c in CORNERS:
        z = zin[c]
        a(f"|   {c}: (not computed)" if z is None else
          f"|   {c}: {z['vop']:.4f} V (ngspice op {sims[c]['vcm']:.4f} V); clamp slope "
          f"G {z['g'] * 1e3:.3f} mS there")
    L += para(f"The die's capacitive load is the [C Comp Model] below (IBIS 7.1): an "
              f"IBIS-ISS subcircuit, {CCM_CIRCUIT} in {ISS_NAME}, from the pad (terminal 1, "
              "Buffer_I/O) to Gnd_clamp_ref, in parallel with the clamps: Cpad from the pad, "
              "and two series L-R-C branches from it, L1 and L2 coupled (K12): branch 1, with "
              "the larger C, in the place of the equaliser's output winding Lf and its output "
              "node, branch 2 in the place of its gate winding Lg and the gate; and branch 3, "
              "the input's active part (the equaliser's transformer feedback): a series "
              "L3-R3-C3 from the pad through a 0 V sense source V3, and a linear "
              f"current-controlled current source F3 (gain {F3_GAIN:g}) that returns "
              f"{-F3_GAIN:g} times that current into the pad, so that the branch's net "
              "admittance is -1/(R3 + sL3 + 1/sC3). THE SUBCIRCUIT ALONE "
              "HAS NEGATIVE CONDUCTANCE (the bands below); only in parallel with the clamps' "
              "slope G is the input passive: Re(G + Y) stays above "
              f"{PASS_FLOOR:g} G from DC to 100 GHz at each corner (the margins below). "
              "Param columns "
              "as C_comp's: typ tt, min ff, max ss; pair them with the I-V columns by corner "
              "(typ with typ, I-V min (ss) with max, I-V max (ff) with min). The values are "
              "fitted by ibis/generate.py to ngspice AC of the transistor input from 10 MHz to "
              "20 GHz, inside an envelope from the netlist (Cpad from half the pad "
              "capacitor to all of it, each L from Lg/2 to the windings' loop Lf + Lg + 2M, "
              "each R from Rsg to Rd + Rsf, each C up to C(100 MHz), k12 from 0.001 to 0.9; "
              "branch 3 as the other two), "
              "with the subcircuit's Im(Y)/w at 100 MHz equal to C_comp. Fitted, and the "
              "netlist's values in brackets (fF, nH, ohm):")
    for c in CORNERS:
        if ccm is None:
            a(f"|   {c}: (not computed)")
            continue
        p, n = ccm[c]["params"], sims[c]["net"]
        a(f"|   {c}: Cpad {p['cpad'] * 1e15:.2f} [pad {n['cpad'] * 1e15:.2f}]; k12 "
          f"{p['k12']:.3f} [k {n['k']:.2f}]; [loop {(n['Lf'] + n['Lg'] + 2 * n['M']) * 1e9:.2f},"
          f" Rd {n['Rd']:.1f}]")
        for b, (lw, rw, cw) in ((1, ("Lf", "Rsf", "Cdx")), (2, ("Lg", "Rsg", "Cgx"))):
            a(f"|       L{b} {p[f'l{b}'] * 1e9:.3f}, R{b} {p[f'r{b}']:.1f}, C{b} "
              f"{p[f'c{b}'] * 1e15:.2f} [{lw} {n[lw] * 1e9:.2f}, {rw} {n[rw]:.1f}, "
              f"{cw} {n[cw] * 1e15:.2f}]")
        a(f"|       L3 {p['l3'] * 1e9:.3f}, R3 {p['r3']:.1f}, C3 {p['c3'] * 1e15:.2f} "
          f"(negative branch; resonance {1e-9 / (2 * math.pi * math.sqrt(p['l3'] * p['c3'])):.2f}"
          f" GHz)")
    L += para("Passivity (bench/ibis_bench.py passivity(), DC as 1 Hz to 100 GHz, "
              f"{ibis_bench.F_PASS_DEC} points a decade): the least Re(G + Y) of the whole "
              "input and of the subcircuit alone (mS), and where the subcircuit's is "
              "negative:")
    for c in CORNERS:
        z = zin[c]
        if z is None or ccm is None:
            a(f"|   {c}: (not computed)")
            continue
        a(f"|   {c}: input {z['pas'][0] * 1e3:.3f} (G {z['g'] * 1e3:.3f}); alone "
          f"{z['pas'][2] * 1e3:.3f}")
        a(f"|       subcircuit's Re(Y) < 0: {band_text(z['neg'], 1e11) or 'nowhere'}")
    L += para("C_comp below is the input's C(100 MHz) = Im(Y)/w at 100 MHz of one pin's "
              "Y = 2/Zdd (ngspice AC, 1 A differential current), for tools that do not read "
              "[C Comp Model]; the subcircuit's own Im(Y)/w at 100 MHz:")
    for c in CORNERS:
        z = zin[c]
        a(f"|   {c}: C(100 MHz) {clf[c]:.2f} fF;" + ("" if z is None else
          f" the subcircuit's {z['c100_ccm'] * 1e15:.2f} fF"))
    L += para("Worst |Zdd_ibis - Zdd| / |Zdd| against ngspice AC of the transistor input "
              "(bench/ibis_bench.py's computation on the generator's own AC decks, "
              f"{ibis_bench.PTS_DEC} points a decade), from 10 MHz to 6 GHz (the row's band, "
              f"limit {ZIN_LIMIT_PCT:g} %) and from 6 to 20 GHz; with [C Comp Model], with "
              "C_comp alone (what a tool that does not read [C Comp Model] gets), and the "
              "least that any passive network in parallel with the clamps can reach. The "
              "worst values only: the fit levels its errors over the band, so where its worst "
              "falls is a choice among near-equal errors that the host's floating point "
              "makes (the generator prints it, and the ibis bench):")
    for c in CORNERS:
        z = zin[c]
        if z is None or ccm is None:
            a(f"|   {c}: (not computed)")
            continue
        a(f"|   {c}: [C Comp Model] {z['ccm_in']:.2f} %, {z['ccm_up']:.2f} %")
        a(f"|       C_comp alone {z['rc_in']:.2f} %, {z['rc_up']:.2f} %")
        a(f"|       passive bound {z['lb_in']:.2f} %, {z['lb_up']:.2f} %")
    if ccm is not None and all(zin[c] is not None for c in CORNERS):
        over = [c for c in CORNERS if zin[c]["ccm_in"] > ZIN_LIMIT_PCT]
        if over:                  # never written: main() stops first (limit_misses())
            raise GenerateError(limit_misses(zin))
    a("[Disclaimer]     Predictive ASAP7 models; not silicon. No layout extracted.")
    a("|")
    a("[Component]      rafter_rx")
    a("[Manufacturer]   RAFTER project")
    a("| RAFTER ships as a die: no package.")
    a("[Package]")
    a("| variable        typ         min         max")
    a("R_pkg            0           0           0")
    a("L_pkg            0nH         0nH         0nH")
    a("C_pkg            0fF         0fF         0fF")
    a("|")
    a("[Pin]  signal_name  model_name")
    a("padp   padp         rafter_rx")
    a("padn   padn         rafter_rx")
    a("vdd    vdd          POWER")
    a("vss    vss          GND")
    a("|")
    rt = receiver_thresholds()
    vdiff = max(rt[c]["vdiff"] for c in CORNERS)
    vdiff_mv = math.ceil(vdiff * 1e3)                  # written in whole mV, rounded up
    L += para("vdiff: the receiver's sensitivity at its pads, the differential voltage at "
              "which the data decision errs with probability 1e-12, from the fitted model's "
              "comparators: the two data comparators (threshold 0, one a bank) after trim, "
              "each at the code nearest zero, their larger residual offset, plus "
              f"{BER_Q:g} times the rms noise at the decision (comparator and hold), "
              "divided by the DC gain from the pads' difference to the comparator input "
              "(equaliser, buffer, hold); the worst corner, rounded up to a mV. The "
              "same figures at the comparator input and the gain, by corner:")
    for c in CORNERS:
        r = rt[c]
        a(f"|   {c}: offsets {abs(r['offsets'][0]) * 1e3:.2f}, "
          f"{abs(r['offsets'][1]) * 1e3:.2f} mV; noise {r['sigma'] * 1e3:.2f} mV rms; gain "
          f"{r['g']:.4f}; vdiff {r['vdiff'] * 1e3:.1f} mV")
    L += para("The AMI model's GetWave takes its bit decisions with these comparators "
              "(their thresholds, trimmed offsets and noise) and the logic's DFE in either "
              "mode, trained on its own codes by default (Ignore_Bits covers the training); "
              "its output waveform is the buffer output less the threshold that the DFE "
              "picks in each UI from the decisions before (model/ami/README.md). "
              + ami_noise_note())
    a("[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max")
    a(f"padp        padn     {vdiff_mv}mV  NA          NA          NA")
    a("|")
    vcm = [sims[c]["vcm"] for c in CORNERS]
    vinl = math.floor((min(vcm) - vdiff_mv * 5e-4) * 1e3) * 1e-3
    vinh = math.ceil((max(vcm) + vdiff_mv * 5e-4) * 1e3) * 1e-3
    a("[Model]          rafter_rx")
    a("Model_type       Input")
    L += para("Vinl, Vinh: each pin's single-ended thresholds, for a tool that reads "
              "them (the pair's vdiff supersedes them for padp and padn): the pin's "
              "bias (ngspice's operating point, the first figures of these notes: the "
              "lowest and the highest corner's) less and plus half of vdiff, the other pin "
              "the mirror image; rounded outwards to a mV.")
    a(f"Vinl = {vinl:.3f}V")
    a(f"Vinh = {vinh:.3f}V")
    L += para("C_comp by value (min the smallest, ff's; max the largest, ss's); "
              "[C Comp Corner] below pairs each corner's with the I-V columns (typ tt, min "
              "ss, max ff) and overrides C_comp where it is read.")
    a("| variable        typ         min         max")
    a("C_comp           " + "".join(f"{clf[c]:.2f}fF".ljust(12) for c in COLS_BY_VALUE).rstrip())
    a("|")
    a("[C Comp Corner]")
    a("| variable        typ         min         max")
    a("C_comp           " + "".join(f"{clf[c]:.2f}fF".ljust(12) for c in CORNERS).rstrip())
    a("|")
    a("| variable        typ         min         max")
    a("[Temperature Range]  " + "  ".join(f"{sims[c]['temp']:g}" for c in CORNERS))
    a("[Voltage Range]      " + "  ".join(f"{sims[c]['vdd']:.3f}" for c in CORNERS))
    a("|")
    if ccm is not None:
        a("| The die's capacitive load (replaces C_comp where [C Comp Model] is read):")
        a("[C Comp Model]")
        a("C_comp_model_mode  All")
        a(f"File_IBIS-ISS      {ISS_NAME} {CCM_CIRCUIT}")
        a("| Param  name   format  typ (tt)      min (ff)      max (ss)")
        for k in CCM_PARAMS:
            a(f"Param    {k:<6} Corner  " + "  ".join(f"{ccm[c]['params'][k]:.6e}"
                                                     for c in COLS_BY_VALUE))
        a("Number_of_terminals = 2")
        a("1 Buffer_I/O")
        a("2 Gnd_clamp_ref")
        a("[End C Comp Model]")
        a("|")
    a("[GND Clamp]")
    a("| voltage     I(typ)        I(min)        I(max)")
    for r in gnd:
        a(f"{r[0]:7.3f}     " + "  ".join(fmt_i(x) for x in r[1:]))
    a("|")
    a("[POWER Clamp]")
    a("| Vdd - Vpin  I(typ)        I(min)        I(max)")
    for r in pwr:
        a(f"{r[0]:7.3f}     " + "  ".join(fmt_i(x) for x in r[1:]))
    a("|")
    ui = sims["tt"]["ui"]
    tol_ir_v = tol_ir(ui)
    up = "../" if check else ""
    L += para(f"The model: model/ami (C++), built by `make -C model/ami OUT=<the folder of "
              f"{IBS_NAME}>` into {LIB_NAME}. Executable {PLATFORM}: that library as "
              "model/ami's Makefile builds it with g++ 12 (12.4.0 on the project's machine) "
              "for 64-bit x86-64 Linux, with the C++ library linked in: it needs glibc "
              "2.18 or newer, libm and libgcc_s, no libstdc++ (model/ami/README.md); no "
              "Windows or 32-bit library is given.")
    L += para(f"Test configurations ({TEST_DIR}/{CHECK_IBS}): each corner's front end at "
              "UI/32 (the fit's sample interval) and UI/16 (corner_ui32, corner_ui16: the "
              "fit's rx 0, the sign decisions at zero taps, whose output is the buffer "
              "output); the pad "
              f"wave of PRBS7 ({GOLDEN_BITS} bits) through the corner's bench channel pulse "
              "into GetWave, golden = ngspice's buffer output for the same pad wave (the two "
              "track-and-holds static: one tracking, one holding, the load the model's "
              "front end was fitted with); the channel's impulse into AMI_Init, golden = "
              "ngspice's buffer output for the channel's pulse (small signal), as an impulse. "
              "Then each corner's receiver at UI/32, whose output is the buffer output less "
              "the DFE's threshold of each UI, the golden ngspice's buffer output less the "
              "same thresholds (ibis/generate.py dfe_golden(): the logic's DFE of "
              "model/flash2.py on the transistors' decisions): corner_tr the defaults (the "
              "training runs; its first words are ADAPT's flush, the first mode at the start "
              "taps), corner_m1 and corner_m2 no training (train 0), the trims and the "
              "live-ladder trims given, the taps given (h1 0.07, h2 0.35, level 2.3 codes), "
              "the first mode and the second (its noise 0, so that its decisions are the "
              "golden's). "
              f"check-ami (pyibis-ami 10.1.0), run from {TEST_DIR}:")
    a(f"|   check-ami {CHECK_IBS} --tol-wave {TOL_WAVE_V:g} --tol-ir {tol_ir_v:.3g}")
    L += para(f"is a gross check: its tolerances are absolute maxima ({TOL_WAVE_V * 1e3:g} mV, "
              "half the specification's 40 mV eye limit at the buffer output; and "
              f"{TOL_IR_UI * 1e3:g} mV / UI on the impulse, which bounds the pulse "
              f"response's error by {TOL_IR_UI * 1e3:g} mV), which a 5 % gain error or a "
              "2 ps delay of the model passes. The project's comparison (ibis/generate.py "
              "compare_outputs(), tests/test_ibis.py) fits the model's output as a x "
              "golden(t - d) by least squares, GetWave's from bit "
              f"{CMP_FIRST_BIT} to {GOLDEN_BITS - 21} and Init's 1-UI pulse response, and "
              f"holds |a - 1| <= {100 * GAIN_TOL:g} % and |d| <= {DELAY_TOL * 1e12:g} ps "
              "for both. pyibis-ami's runner and the comparison on these files (GetWave's "
              "max |error|; a, d):")
    for name, c, n in config_names():
        r = (cfg_results or {}).get(name)
        if r is None:
            a(f"|   {name}: (not run)")
            continue
        k = r["cmp"]
        a(f"|   {name}: GetWave {r['max'] * 1e3:.2f} mV, a {k['wave'][0]:.4f}, d "
          f"{k['wave'][1] * 1e12:+.2f} ps; Init a {k['init'][0]:.4f}, d "
          f"{k['init'][1] * 1e12:+.2f} ps")
        a(f"|       check-ami {'pass' if r['passed'] else 'FAIL'}; comparison "
          f"{'pass' if k['passed'] else 'FAIL'}")
    for c in CORNERS:
        a(f"|   {c}: ngspice eye {sims[c]['eye_mv']:.1f} mV (bits 8 to {GOLDEN_BITS - 21})")
    a("[Algorithmic Model]")
    a(f"Executable {PLATFORM} {up}{LIB_NAME} {up}{AMI_NAME}")
    if check:
        for name, c, n in config_names():
            a(f"[AMI Test Configuration] {name}")
            a("Type Time_domain")
            a("Executable_Index 1")
            a(f"AMI_Input_Parameters_File {name}_params.txt")
            a(f"Input_IR_File {name}_ir.txt")
            a(f"Golden_IR_File {name}_ir_golden.txt")
            a(f"Input_Waveform_File {name}_wave_in.txt")
            a(f"Golden_Waveform_File {name}_wave_golden.txt")
    a("[End Algorithmic Model]")
    a("|")
    a("[End]")
    too_long = [ln for ln in L if len(ln) > 80]
    if too_long:
        raise GenerateError(f"IBIS lines over 80 characters: {too_long[:2]}")
    return "\n".join(L) + "\n"


def zin_of_text(text, iss, sims):
    """bench/ibis_bench.py's model of each corner's column of an .ibs text (and of the IBIS-ISS
    text iss that its [C Comp Model] names; None: no [C Comp Model]) against the generator's own
    AC of that corner: {corner: {vop, g, and for the [C Comp Model] (ccm_), C_comp alone (rc_)
    and the passive bound (lb_): the worst % in band (_in) and from 6 to 20 GHz (_up) and where
    (_f), the frequency up to which C_comp alone stays within the limit, c100_ccm}}."""
    ibs = ibis_bench.parse_ibs(text, "(the written .ibs)",
                               files=None if iss is None else {ISS_NAME: iss})
    zin = {}
    for c in CORNERS:
        s = sims[c]
        pm = ibis_bench.pin_model(ibs, c)
        if (pm["ccm"] is None) != (iss is None):
            raise GenerateError("the .ibs text and the IBIS-ISS text disagree on [C Comp Model]")
        f = np.array(s["f"])
        z = np.array(s["zdd_re"]) + 1j * np.array(s["zdd_im"])
        fa = np.array(s["f_above"])
        up = fa > ibis_bench.F_HI * (1 + 1e-9)
        fa = fa[up]
        za = (np.array(s["zabove_re"]) + 1j * np.array(s["zabove_im"]))[up]
        r = {"vop": pm["vop"], "g": pm["g"]}
        for tag, use in (("ccm", True), ("rc", False)):
            if tag == "ccm" and pm["ccm"] is None:
                continue
            e, r[f"{tag}_in"], r[f"{tag}_in_f"] = ibis_bench.zin_error(
                f, z, ibis_bench.zdd_ibis(f, pm, ccm=use))
            _, r[f"{tag}_up"], r[f"{tag}_up_f"] = ibis_bench.zin_error(
                fa, za, ibis_bench.zdd_ibis(fa, pm, ccm=use))
            if tag == "rc":
                order = np.argsort(f)
                r["rc_ok_f"] = float(below_limit_ghz(f[order], e[order], ZIN_LIMIT_PCT))
        fb, zb = np.concatenate([f, fa]), np.concatenate([z, za])
        order = np.argsort(fb)
        r["below_g"] = below_g_bands(fb[order], zb[order], pm["g"])
        for tag, ff, zz in (("in", f, z), ("up", fa, za)):
            lb = ibis_bench.passive_bound(zz, pm["g"])
            k = int(np.argmax(lb))
            r[f"lb_{tag}"], r[f"lb_{tag}_f"] = float(lb[k]), float(ff[k])
        if pm["ccm"] is not None:
            y = ibis_bench.ccm_admittance([F_CCOMP], pm["ccm"]["sub"], pm["ccm"]["params"])
            r["c100_ccm"] = float(y[0].imag / (2 * math.pi * F_CCOMP))
            r["pas"] = ibis_bench.passivity(pm)
            fn = np.logspace(6, 11, 2001)
            yn = ibis_bench.ccm_admittance(fn, pm["ccm"]["sub"], pm["ccm"]["params"])
            r["neg"] = below_g_bands(fn, 2 / yn, 0.0, f_min=fn[0])
        zin[c] = r
    return zin


# ---------------------------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------------------------
def config_files(sims):
    """{relative path: text} of the test configurations' files (config_names()): at UI/n the
    channel's impulse and the pad wave at UI/n, the golden waveform (ngspice's buffer output)
    at the same instants (every (32/n)-th sample of the UI/32 run), and the golden impulse (the
    Init golden), ngspice's small-signal pulse response (pulse_out) as an impulse at UI/n."""
    out = {}
    for name, c, n in config_names():
        s = sims[c]
        ui, ts = s["ui"], s["pulse_ts"]
        if ami_run.samples_per_ui(ui, s["si"]) != 32 or 32 % n:
            raise GenerateError(f"{c}: the golden run is not at UI/32, or UI/{n} not a divisor")
        si = ui / n
        step = 32 // n
        h = ami_run.impulse_from_pulse(np.array(s["pulse"]), ts, ui, si)
        hg = ami_run.impulse_from_pulse(np.array(s["pulse_out"]), ts, ui, si)
        src = f"tests/cases/model/channel_{c}.txt"
        gen = f"generated by {GEN} (do not edit)"
        kind = config_kind(name)
        golden = np.array(s["golden"][::step])
        phase = None
        if kind != "front":
            phase = golden_phase(golden, si, ui, s["bits"])
            golden = dfe_golden(c, kind, golden, si, ui, phase)
        out[f"{TEST_DIR}/{name}_params.txt"] = config_params_text(c, si, ui, name, n, phase)
        out[f"{TEST_DIR}/{name}_ir.txt"] = column_text(
            [f"RAFTER [AMI Test Configuration] {name}: input impulse response, {gen}",
             f"the bench channel's impulse (V/s at UI/{n}) whose 1-UI pulse is {src}"],
            h, "%.9e")
        out[f"{TEST_DIR}/{name}_ir_golden.txt"] = column_text(
            [f"RAFTER [AMI Test Configuration] {name}: golden impulse response (AMI_Init's "
             f"output), {gen} from ngspice",
             f"V/s at UI/{n}: the buffer's differential output (rx_term, ctle, rx_bias, rx_buf, "
             f"two th static) for the pulse of {src} x {PULSE_SCALE:g} at the pads, less its "
             f"rest value, / {PULSE_SCALE:g}, as the impulse whose 1-UI pulse it is"],
            hg, "%.9e")
        out[f"{TEST_DIR}/{name}_wave_in.txt"] = column_text(
            [f"RAFTER [AMI Test Configuration] {name}: input waveform, {gen}",
             f"pad differential voltage (V) at UI/{n}: PRBS7 ({GOLDEN_BITS} bits, bench/prbs.py)"
             f" through {src}, zero before bit 0"],
            s["wave"][::step], "%.8e")
        out[f"{TEST_DIR}/{name}_wave_golden.txt"] = column_text(
            [f"RAFTER [AMI Test Configuration] {name}: golden waveform, {gen} from ngspice",
             f"buffer differential output (V) at UI/{n} of the transistor front end (rx_term, "
             "ctle, rx_bias, rx_buf, two th static) driven at its pads by the input waveform"
             + ("" if kind == "front" else
                f", less the DFE's threshold of each UI (ibis/generate.py dfe_golden(), kind "
                f"{kind}, decision phase {phase * 1e12:.4f} ps)")],
            golden, "%.6e")
    return out


def run_test_configs(out_dir, chk, build):
    """pyibis-ami's [AMI Test Configuration] runner (check-ami's code) on the written files,
    copied into chk beside the model that build (a future of ami_run.build(chk)) makes, at
    check-ami's tolerances (TOL_WAVE_V, tol_ir()), and the project's comparison of each
    (compare_outputs() on model_outputs()); {name: {max, rms, ir_max, passed (check-ami's),
    cmp (compare_outputs()'s)}}."""
    from pyibisami.ibis.parser import parse_ibis_file
    from pyibisami.testing.ami_test_config import run_ami_test_config
    from pathlib import Path
    os.makedirs(os.path.join(chk, TEST_DIR), exist_ok=True)
    for rel in [IBS_NAME, ISS_NAME, AMI_NAME] + [f"{TEST_DIR}/{n}" for n in
                                                sorted(os.listdir(os.path.join(out_dir,
                                                                               TEST_DIR)))]:
        shutil.copy(os.path.join(out_dir, rel), os.path.join(chk, rel))
    build.result()
    folder = os.path.join(chk, TEST_DIR)
    with open(os.path.join(folder, CHECK_IBS)) as f:
        status, d = parse_ibis_file(f.read())
    if status != "Success!":
        raise GenerateError(f"pyibis-ami cannot parse the written {CHECK_IBS}: {status}")
    model = d["models"]["rafter_rx"]
    if sorted(model.test_configs) != sorted(n for n, _, _ in config_names()):
        raise GenerateError(f"{CHECK_IBS}: test configurations {sorted(model.test_configs)}")
    res = {}
    for name, c, _ in config_names():
        with open(os.path.join(folder,
                               model.test_configs[name]["ami_input_parameters_file"])) as f:
            ui = float(re.search(r"\(Symbol_time ([0-9.eE+-]+)\)", f.read()).group(1))
        r = run_ami_test_config(Path(folder), model, name, tol_wave=TOL_WAVE_V,
                                tol_ir=tol_ir(ui))
        if r.wave_max_abs_error is None or r.ir_max_abs_error is None:
            raise GenerateError(f"test configuration {name} did not run: {r.message}")
        cmp = compare_outputs(*model_outputs(folder, model, name))
        if abs(cmp["wave_max"] - r.wave_max_abs_error) > 1e-12 or \
                abs(cmp["init_max"] - r.ir_max_abs_error) > 1e-6 * r.ir_max_abs_error:
            raise GenerateError(f"{name}: the project's run of the model is not check-ami's "
                                f"({cmp['wave_max']:.6g} V, {cmp['init_max']:.6g} V/s against "
                                f"{r.wave_max_abs_error:.6g}, {r.ir_max_abs_error:.6g})")
        res[name] = {"max": r.wave_max_abs_error, "rms": r.wave_rms_error,
                     "ir_max": r.ir_max_abs_error, "passed": r.passed, "cmp": cmp}
    return res


def tol_ir(ui):
    """check-ami's --tol-ir (V/s) at UI ui: TOL_IR_UI / UI (an impulse error below it
    everywhere moves the 1-UI pulse response by at most TOL_IR_UI), to 3 digits."""
    return float(f"{TOL_IR_UI / ui:.3g}")


def config_names():
    """The test configurations: [(name, corner, samples a UI)]: each corner's front end at UI/32
    and UI/16 (name corner_uiN), then its receiver's configurations at UI/32 (name corner_kind,
    CONFIG_KINDS)."""
    return [(f"{c}_ui{n}", c, n) for c in CORNERS for n in SPU] + \
        [(f"{c}_{k}", c, 32) for c in CORNERS for k in CONFIG_KINDS[1:]]


def _shift(t, y, d):
    """y(t - d) by a cubic spline of the samples (y(t) = y[0] before t[0], y[-1] after)."""
    from scipy.interpolate import CubicSpline
    return CubicSpline(t, y, extrapolate=False)(np.clip(t - d, t[0], t[-1]))


def gain_delay(t, model, golden, window, d_max=20e-12):
    """The model's output as a x golden(t - d), least squares over the samples in window (a
    boolean mask): (a, d, rms of model - a golden(t - d) over the window). d is searched on a
    0.25 ps grid within +-d_max and refined by Brent's method around the best grid point."""
    from scipy.optimize import minimize_scalar
    m = np.asarray(model, dtype=float)[window]

    def fit(d):
        g = _shift(t, golden, d)[window]
        a = float(np.dot(m, g) / np.dot(g, g))
        return a, float(np.sqrt(np.mean((m - a * g) ** 2)))

    grid = np.arange(-d_max, d_max + 1e-15, 0.25e-12)
    k = int(np.argmin([fit(d)[1] for d in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    r = minimize_scalar(lambda d: fit(d)[1], bounds=(lo, hi), method="bounded",
                        options={"xatol": 1e-16})
    a, rms = fit(r.x)
    return a, float(r.x), rms


def pulse_of_impulse(h, si, n):
    """The 1-UI pulse response (V) of an impulse response h (V/s at si, n samples a UI):
    p[i] = s[i] - s[i - n], s the step response (the running sum of h si)."""
    s = np.cumsum(np.asarray(h, dtype=float)) * si
    return s - np.concatenate([np.zeros(n), s[:-n]])


def compare_outputs(si, ui, init_out, init_golden, wave_out, wave_golden):
    """The project's comparison of one configuration (module docstring): GetWave's output
    against the golden waveform over bits CMP_FIRST_BIT to GOLDEN_BITS - 20, and AMI_Init's
    pulse response against the golden impulse's, each as a x golden(t - d). Returns {wave:
    (a, d, rms), init: (a, d, rms), wave_max, init_max (max |model - golden|: V and V/s),
    wave_ok, init_ok (each within GAIN_TOL and DELAY_TOL), passed (both)}."""
    n = ami_run.samples_per_ui(ui, si)
    init_out, init_golden = np.asarray(init_out, float), np.asarray(init_golden, float)
    wave_out, wave_golden = np.asarray(wave_out, float), np.asarray(wave_golden, float)
    if len(init_out) != len(init_golden) or len(wave_out) != len(wave_golden):
        raise GenerateError(f"the model gave {len(init_out)} Init and {len(wave_out)} GetWave "
                            f"samples for {len(init_golden)} and {len(wave_golden)} golden")
    t = np.arange(len(wave_out)) * si
    win = (t >= CMP_FIRST_BIT * ui) & (t < (GOLDEN_BITS - 20) * ui)
    wv = gain_delay(t, wave_out, wave_golden, win)
    pm, pg = pulse_of_impulse(init_out, si, n), pulse_of_impulse(init_golden, si, n)
    tp = np.arange(len(pm)) * si
    iv = gain_delay(tp, pm, pg, tp < tp[-1] - ui)
    ok_w, ok_i = (abs(a - 1) <= GAIN_TOL and abs(d) <= DELAY_TOL for a, d, _ in (wv, iv))
    return {"wave": wv, "init": iv, "wave_max": float(np.max(np.abs(wave_out - wave_golden))),
            "init_max": float(np.max(np.abs(init_out - init_golden))), "wave_ok": ok_w,
            "init_ok": ok_i, "passed": ok_w and ok_i}


def model_outputs(folder, model, name):
    """AMI_Init's output and GetWave's of one [AMI Test Configuration] of the .ibs in folder,
    run as pyibis-ami's runner (check-ami's code, pyibisami.testing.ami_test_config) runs them:
    its parameter-file reader, its initializer, getWave with Wave_size samples a call. Returns
    (si, ui, init_out, init_golden, wave_out, wave_golden) as numpy arrays."""
    from ctypes import c_double
    from pathlib import Path
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.testing import ami_test_config as atc
    cfg = model.test_configs[name]
    folder = Path(folder)
    (_, (dll, _)), = model.executables
    with open(folder / cfg["ami_input_parameters_file"]) as f:
        sim, params, root = atc._parse_ami_input_params_file(f.read())
    si, ui = float(sim["sample_interval"]), float(sim["symbol_time"])
    ir = np.loadtxt(folder / cfg["input_ir_file"])
    ami_params = {"root_name": root}
    ami_params.update({k: atc._coerce_param_value(v) for k, v in params.items()})
    m = AMIModel(str(folder / dll))
    init = AMIModelInitializer(ami_params, bit_time=c_double(ui), row_size=len(ir),
                               sample_interval=c_double(si),
                               num_aggressors=int(sim.get("aggressors", "0")))
    init.channel_response = ir.tolist()
    m.initialize(init)
    init_out = np.array(m.initOut)
    wave_in = np.loadtxt(folder / cfg["input_waveform_file"])
    bits_per_call = max(1, int(sim["wave_size"]) // max(1, m._samps_per_bit))
    wave_out, _, _ = m.getWave(wave_in, bits_per_call=bits_per_call)
    out = (si, ui, init_out, np.loadtxt(folder / cfg["golden_ir_file"]), np.array(wave_out),
           np.loadtxt(folder / cfg["golden_waveform_file"]))
    del m
    return out


def write(out_dir, files):
    for rel, text in files.items():
        p = os.path.join(out_dir, rel)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "w") as f:
            f.write(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=HERE, help="folder of the written files (default ibis/)")
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "ibis"),
                    help="scratch folder of the decks (default build/ibis/)")
    ap.add_argument("--jobs", type=int, default=2, help="corners side by side (1 or 2)")
    ap.add_argument("--reuse", action="store_true",
                    help="take the ngspice data of RUNDIR's sims.json (a previous run of the "
                    "same inputs) instead of running the decks: for work on the files' "
                    "writing; the committed files come from a full run")
    a = ap.parse_args(argv)
    out_dir, run_root = os.path.abspath(a.out), os.path.abspath(a.run)
    jobs = min(max(a.jobs, 1), 2)
    corners = locked_corners()
    os.makedirs(run_root, exist_ok=True)
    if a.reuse:
        with open(os.path.join(run_root, SIMS_NAME)) as f:
            sims = json.load(f)
        if sorted(sims) != sorted(CORNERS) or any("pulse_out" not in sims[c] for c in CORNERS):
            raise GenerateError(f"{SIMS_NAME} in {run_root} is not this generator's")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            sims = dict(zip(CORNERS, ex.map(lambda c: simulate_corner(c, run_root), corners)))
        # the run's ngspice data (scratch, never committed): tests/test_ibis.py holds the
        # committed files against the transistors of a fresh run with it
        with open(os.path.join(run_root, SIMS_NAME), "w") as f:
            json.dump(sims, f)
    files = {AMI_NAME: ami_text(), **config_files(sims)}
    # TEST_DIR holds only this generator's files: a file of an earlier version's configurations
    # is removed (the .ibs no longer names it)
    tdir = os.path.join(out_dir, TEST_DIR)
    keep = {os.path.basename(r) for r in files if r.startswith(TEST_DIR + "/")} | {CHECK_IBS}
    for fn in sorted(os.listdir(tdir)) if os.path.isdir(tdir) else []:
        if fn not in keep and os.path.isfile(os.path.join(tdir, fn)):
            os.remove(os.path.join(tdir, fn))
    chk = os.path.join(run_root, "check")
    if os.path.isdir(chk):
        shutil.rmtree(chk)
    os.makedirs(chk)
    # g++ builds the model (one core) while the fit runs (one core)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as ex:
        build = ex.submit(ami_run.build, chk)
        # first pass: no [C Comp Model]: the clamps' slope G and the classic C_comp's figures
        zin_rc = zin_of_text(ibs_text(sims), None, sims)
        ccm = {c: fit_ccomp(sims[c], zin_rc[c]["g"], zin_rc[c]["rc_up"] / 100,
                            round(sims[c]["c_lf"] * 1e15, 2) * 1e-15) for c in CORNERS}
        iss = iss_text(ccm)
        ibs = ibs_text(sims, ccm)          # no zin yet: no figures, so no limit to refuse
        zin = zin_of_text(ibs, iss, sims)
        if any(zin[c]["ccm_in"] > ZIN_LIMIT_PCT for c in CORNERS):
            raise GenerateError(limit_misses(zin))       # the row's limit: nothing written
        for c in CORNERS:                  # the fit's closed form against the bench's reading
            e2, u2 = ccm[c]["stage2"]
            if abs(100 * e2 - zin[c]["ccm_in"]) > 1e-3 or abs(100 * u2 - zin[c]["ccm_up"]) > 1e-3:
                raise GenerateError(f"{c}: the fit's errors ({100 * e2:.4f}, {100 * u2:.4f} %) "
                                    f"are not the bench's on the written files "
                                    f"({zin[c]['ccm_in']:.4f}, {zin[c]['ccm_up']:.4f} %)")
            pas, g = zin[c]["pas"][0], zin[c]["g"]
            if not pas > (PASS_FLOOR - 0.01) * g:     # the fit's grid against the bench's
                raise GenerateError(f"{c}: min Re(G + Y) {pas * 1e3:.4g} mS at "
                                    f"{zin[c]['pas'][1] / 1e9:.4g} GHz, below {PASS_FLOOR:g} G "
                                    f"({PASS_FLOOR * g * 1e3:.4g} mS) on the bench's grid")
        write(out_dir, {IBS_NAME: ibs_text(sims, ccm, zin), ISS_NAME: iss, **files,
                        f"{TEST_DIR}/{CHECK_IBS}": ibs_text(sims, ccm, zin, check=True)})
        res = run_test_configs(out_dir, chk, build)
    ibs = ibs_text(sims, ccm, zin, res)
    if zin_of_text(ibs, iss, sims) != zin:
        raise GenerateError("the notes changed what the file describes")
    write(out_dir, {IBS_NAME: ibs, f"{TEST_DIR}/{CHECK_IBS}": ibs_text(sims, ccm, zin, res,
                                                                        check=True)})
    for c in CORNERS:
        s, z, p = sims[c], zin[c], ccm[c]["params"]
        cpu = sum(s["cpu"].values())
        print(f"{c}: C(100 MHz) {s['c_lf'] * 1e15:.2f} fF, clamp slope {z['g'] * 1e3:.3f} mS at "
              f"{z['vop']:.4f} V (ngspice op {s['vcm']:.4f} V, AC G {s['g_ac'] * 1e3:.3f} mS); "
              f"C_comp alone: worst {z['rc_in']:.2f} % to 6 GHz, {z['rc_up']:.2f} % from 6 to "
              f"20 GHz; [C Comp Model] " + ", ".join(
                  f"{k} {p[k] / u:.4g}" for k, u in zip(CCM_PARAMS, CCM_UNIT)) +
              f" (fF, nH, ohm): worst {z['ccm_in']:.2f} % at {z['ccm_in_f'] / 1e9:.3g} GHz to "
              f"6 GHz, {z['ccm_up']:.2f} % at {z['ccm_up_f'] / 1e9:.3g} GHz from 6 to 20 GHz "
              f"(stage 1: {100 * ccm[c]['stage1'][0]:.2f}, {100 * ccm[c]['stage1'][1]:.2f} %; "
              f"passive bound {z['lb_in']:.2f}, {z['lb_up']:.2f} %; min Re(G + Y) "
              f"{z['pas'][0] * 1e3:.3f} mS at {z['pas'][1] / 1e9:.3g} GHz, subcircuit alone "
              f"{z['pas'][2] * 1e3:.3f} mS; fit CPU "
              f"{ccm[c]['cpu']:.1f} s); ngspice CPU {cpu:.1f} s "
              f"({', '.join(f'{k} {v:.1f}' for k, v in s['cpu'].items())})")
    rt = receiver_thresholds()
    for c in CORNERS:
        r = rt[c]
        print(f"{c}: data comparators' offsets after trim {r['offsets'][0] * 1e3:+.2f}, "
              f"{r['offsets'][1] * 1e3:+.2f} mV, noise {r['sigma'] * 1e3:.2f} mV rms, pad gain "
              f"{r['g']:.4f}: vdiff {r['vdiff'] * 1e3:.1f} mV")
    for name, c, n in config_names():
        r, k = res[name], res[name]["cmp"]
        print(f"{name}: check-ami {'pass' if r['passed'] else 'FAIL'} (GetWave max |error| "
              f"{r['max'] * 1e3:.2f} mV, rms {r['rms'] * 1e3:.2f} mV, tolerance "
              f"{TOL_WAVE_V * 1e3:g} mV; Init {r['ir_max']:.4g} V/s, tolerance "
              f"{tol_ir(sims[c]['ui']):.3g}); comparison {'pass' if k['passed'] else 'FAIL'}: "
              f"GetWave a {k['wave'][0]:.5f}, d {k['wave'][1] * 1e12:+.3f} ps, rms residual "
              f"{k['wave'][2] * 1e3:.2f} mV; Init pulse a {k['init'][0]:.5f}, d "
              f"{k['init'][1] * 1e12:+.3f} ps, rms residual {k['init'][2] * 1e3:.3f} mV "
              f"(limits {100 * GAIN_TOL:g} %, {DELAY_TOL * 1e12:g} ps)")
    print(f"wrote {len(files) + 3} files into {out_dir}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GenerateError, ibis_bench.IbisBenchError, ngrun.BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
