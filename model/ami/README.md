# RAFTER IBIS-AMI receiver model (C++17)

This folder holds the one model of RAFTER: an IBIS-AMI receiver (`AMI_Init`, `AMI_GetWave`,
`AMI_Close`) and a plain-C sample API that the logic's bench calls through DPI-C. Both run the
same model class over the same parameters. The parameters of a corner are fitted from that
corner's block simulations by `model/fit.py` and written into the `.ami` file; nothing is typed
in by hand.

## The signal chain the model carries

    pad (differential) -> ctle_ir (linear, V/V a sample) -> buffer DC curve (buf_x -> buf_y,
    large signal) -> buf_ir (the buffer's linear dynamics, unity DC) = buffer output
    -> track-and-hold: held value = th_gain x buffer output at the hold instant + kT/C noise
    -> 14 comparators: comparator i decides 1 when held + noise_comp > thr_i + sp_i(trim_i)
    -> therm2bin of each bank's seven decisions -> the 3-bit code's Gray code on the pins
    -> the logic's Gray-to-binary (rtl/rafter_gray2bin.sv) -> 3-bit code

Bank a (comparators 0..6 = comparators 1..7) takes the even bits of a word, bank b
(comparators 7..13) the odd bits: a word of eight codes is a0 b0 a1 b1 a2 b2 a3 b3 in time order.
With `cal` set, the ladder current stops and every threshold thr_i is 0 (so a comparator
decides on its own switching point sp_i(trim) alone).

## Parameters (Model_Specific, root `rafter_rx`)

Every array is a string of numbers separated by blanks. Voltages are differential, in volts.
The one source of the parameters is the table `rafter_params.def` (X-macro lines: name, IBIS-AMI
Type, Usage, Kind, Need, default, min, max, Description, each bound with its reason in a
comment): `rafter_rx.cpp` compiles it, and `model/fit.py` (`param_table()`, the per-corner .ami)
and `ibis/generate.py` (`ami_text()`, the shipped `ibis/rafter.ami`) parse it to write the
declarations: `(Range typ min max)` for each Float and Integer (IBIS-AMI's Range format), each
array's bounds in its Description; in the file merged over corners, a number whose fits differ
is `(Corner tt ss ff)` with its bounds in its Description (Corner has no min and max).

| name | type | bounds | what |
|---|---|---|---|
| corner | String | - | label of the corner the fit came from (tt, ss, ff; wire_th noted) |
| ts | Float | 1/384e9 s within 1e-9 relative | sample interval of ctle_ir and buf_ir, s (UI/32 of 12 GBd, the arrays' own interval: not a choice; any other value, e.g. 2.6e-12, 1e-12 or the simulator's UI/16, is refused; the model resamples to AMI_Init's sample_interval itself) |
| ctle_ir | String | each within +-100 | impulse response pad -> ctle output, V/V a sample (its sum is the DC gain) |
| buf_x, buf_y | String | each within +-1 V | buffer DC transfer, input (ctle output) -> output, equal lengths, buf_x strictly rising and spanning 0 |
| buf_ir | String | each within +-100, sum 1 within 1e-3 | the buffer's linear dynamics after its DC curve |
| th_gain | Float | 0.1 .. 1.5 | held value / buffer output at the hold instant (kick-back and charge sharing) |
| thr | String | each within +-1 V | 14 thresholds r_k - r_(8-k) at the comparator inputs, V, index as trim_o |
| trim_codes | String | integers 0 .. 31 | the K trim codes at which switching points are given, rising, 0 and 31 among them |
| trim_sp | String | each within +-1 V | 14 x K switching points (V, comparator-major): the differential input at which comparator i decides 1 and 0 equally often with its reference inputs equal, at each trim code; linear between codes |
| noise_hold | Float | 0 .. 0.1 V | rms noise of the held value, V (kT/C of the hold node) |
| noise_comp | Float | 0 .. 0.1 V | rms input-referred noise of a comparator decision, V |
| phase | Float | -1 .. 1e-9 s | hold instant within the UI, s after the bit's start at the pad, as fitted (the best phase of the model's own eye unless overridden); measured on the time axis of the pulse file and of GetWave's input (t = 0 at the centre of bit 0's first edge at the transmitter, bit n from n UI), modulo UI; negative: the best phase (below) |
| dfe_h1, dfe_h2 | Float | -1 .. 1 V and at most max \|buf_y\| | the sign decisions' DFE taps (rx 0), V at the buffer output (0: off); 0 with rx 1 |
| seed | Integer | 0 .. 2147483647 | noise seed |
| rx | Integer | 0 .. 1 (default 1) | 1: GetWave decides as the receiver (comparators, the logic's DFE in either mode, its training; needs the sampler's parameters); 0: the sign of the buffer output less the volt taps. The per-corner fits hold 0 (model/fit.py `FIT_RX`: GetWave's output is then the front end's, which the lane and blocks benches compare with the transistors' as model_eye; a bench that wants the receiver sets rx 1 with its trims and taps); the shipped ibis/rafter.ami holds 1 (ibis/generate.py `SHIPPED`) |
| train | Integer | 0 .. 1 (default 1) | 1: GetWave's first words train the receiver as the logic does (below, "Training"); 0: it decides at once with the trims and taps given |
| flash2 | Integer | 0 .. 1 (default 1) | the second mode asked for (CTRL.flash2): with train 1 taken after the first mode's LMS when `switch_allowed`, with train 0 at once (CTRL.force2) |
| trim_0 .. trim_13 | Integer | -1 .. 31 (default -1) | the offset calibration's trims (index as trim_o); -1: its outcome on the model's own curves |
| live_0 .. live_13 | Integer | -1 .. 31 (default -1) | the live-ladder calibration's trims; -1: its outcome on the model's own curves |
| trim | String | integers 0 .. 31 | the 14 offset-calibration trims in one string, the same as trim_0 .. trim_13 (one form or the other); empty: trim_0 .. trim_13. The per-corner fits hold their best trims (model/fit.py), the shipped ibis/rafter.ami none |
| dfe_h1_code, dfe_h2_code, dfe_level_code | Float | -32 .. 32 (defaults 0, 0, 2) | the logic's taps h1, h2 and data level A in code units, rounded to 1/1024 and held to 16 bits as its registers: with train 1 the LMS's start (the registers' reset values by default), with train 0 the taps used |

Refused, each with the parameter's name in the message, by AMI_Init (return 0; msg and
params_out say why) and by the sample API's `rafter_open` (NULL; `rafter_error(NULL)`): a name
not in the table (e.g. `dfe_hl`), a name given twice, another root than `rafter_rx` (or a value
directly under it), a branch where a leaf is due, a leaf with more than one value (two numbers
for a Float, or an array given as several strings of several numbers: three quoted `ctle_ir`
strings are not joined into one filter), and a value out of its bounds. An array given as one
quoted number an atom, `(ctle_ir "0.1" "0.2" ...)`, is one array: that is how pyibis-ami's
check-ami sends an array that its configuration file writes as atoms. AMI_Init ignores the
reserved names the .ami declares (all Usage Info, not sent by a simulator). A .ami file's leaf
gives its value by `(Value x)`, `(Range typ min max)` (typ, or its `(Default d)`), `(List ...)`
(its Default, else the first) or `(Default x)`; `(Corner ...)` is refused (the sample API reads
one corner's fit, not the merged file).

## Reserved parameters (the .ami's Reserved_Parameters)

The IBIS (I/O Buffer Information Specification) Version 7.1, section 10 (Algorithmic Modeling
Interface), its reserved parameters (Usage, Type, Format and units as declared below). Written by
`model/fit.py` (`reserved_lines()`) from each corner's values; merged by `ibis/generate.py`.

| name | value | why |
|---|---|---|
| AMI_Version | "7.1" | |
| Init_Returns_Impulse, GetWave_Exists | True | |
| Max_Init_Aggressors | 8 (`kMaxInitAggressors`, rafter_rx.h) | AMI_Init filters each aggressor row with the same linear response as row 0 (crosstalk seen through the same receiver); 8 covers two neighbours on each side at the near and far end; more rows are refused (a wrong count would read past the simulator's matrix) |
| Ignore_Bits | ceil((len(ctle_ir) + len(buf_ir) - 1) / 32) + 2, plus 16 (kTrainWords + 1) when GetWave trains (rx 1 and train 1): 24 tt, 24 ss, 22 ff in the fits (rx 0); 82936 in the merged file (rx 1: the largest corner's) | the cascade's length in UI, after which GetWave's output has forgotten its rest state, plus the DFE's two fed-back decisions, plus GetWave's training (kTrainWords = 5181 words of 16 bits, model/ami/train.h, and the word before the first whole one) |
| Rx_Noise | (Gaussian 0 sigma), sigma = sqrt(noise_hold^2 + noise_comp^2) / th_gain: 3.65 mV tt, 4.65 ss, 3.65 ff (the merged file: the largest, Gaussian has no Corner form) | the sampler's noise referred to GetWave's output (the buffer output); Usage Info, Type Float, volts |
| Rx_Receiver_Sensitivity | max over the 14 comparators of \|sp_i(best trim)\| / th_gain: 3.89 mV tt, 3.84 ss, 3.12 ff (merged: `(Corner tt ss ff)`) | the worst residual switching point after trimming, referred the same way; Usage Info, Type Float, volts |

The figures are the values that `model/fit.py` wrote into the committed fits
(tests/cases/model/rafter_rx_{tt,ss,ff}.ami, rewritten from their own values by
`model/fit.py --rewrite` when the table gained the second mode's parameters, not refitted) and
`ibis/generate.py` into the merged ibis/rafter.ami.

## Sample API (C linkage; `rafter_sample.h`)

See `rafter_sample.h`. The logic's bench (`tb/`) opens the model of a corner from its `.ami`
file and the bench channel's pulse file, then asks for one word of eight codes per ckw period.

## Files and build

| file | what |
|---|---|
| `ami_tree.h/.cpp` | the parser of the parameter tree: s-expressions with quoted strings and `\|` comments, for AMI_Init's string and for a `.ami` file's Model_Specific leaves (`ami_leaf_values`: Value, Range, List, Default) |
| `rafter_params.def` | the table of the Model_Specific parameters (above) |
| `glibc_compat.cpp` | the shipped library's glibc links held to GLIBC_2.18 (below) |
| `flash2.h/.cpp` | model/flash2.py in C++: the second mode's targets, `switch_allowed`, the placement, the DFE's table, the decision, the sign-sign LMS (each function names its Python twin) |
| `train.h/.cpp` | the logic's training on GetWave's codes: `LmsRef` (tb/logic_bench.py's LmsRef, the first mode's sign-data LMS bit for bit as the RTL) and `RxLogic` (the schedule, the switch, ADAPT2, the placement, the DFE's table) |
| `rafter_rx.h/.cpp` | the model: `Params` (reading and checking every parameter), `FrontEnd` (ctle_ir, DC curve, buf_ir; streaming or periodic), `AmiRx` (AMI_Init, AMI_GetWave), `SampleRx` (the sample API) |
| `ami_api.cpp` | `AMI_Init`, `AMI_GetWave`, `AMI_Close` (C linkage, visibility default) |
| `sample_api.cpp` | the functions of `rafter_sample.h` |
| `handles.h` | the registry of live handles (tokens that are never reused) |
| `exports.map` | the linker's list of exported symbols (`AMI_*`, `rafter_*`) |

    make -C model/ami OUT=/some/dir        # -> /some/dir/librafter_rx.so (default OUT: build/ami)
    make -C model/ami -j2 asan OUT=/some/dir   # -> /some/dir/librafter_rx_asan.so (sanitized)

g++, `-std=c++17 -O2 -fPIC -fvisibility=hidden -Wall -Wextra -shared -static-libstdc++` and
`-Wl,--wrap=` of the symbols in `glibc_compat.cpp`, no `-march=native`.

### Older Linux hosts

The shipped library (`librafter_rx.so`) needs at most **GLIBC_2.18** (x86_64), no GLIBCXX_ or
CXXABI_ version (the C++ library is linked in: `-static-libstdc++`) and libgcc_s.so.1 at
GCC_4.2.0 at most; it needs libc.so.6, libm.so.6, libgcc_s.so.1 and nothing else. As built here
before (g++ 12.4, glibc 2.41) it needed GLIBC_2.38 (fmod) and GLIBCXX_3.4.29. The C++ library
built on this machine, and the model's code, bind a few symbols at glibc versions newer than
2.18: fmod (2.38), log, exp and pow (2.29), fstat64 (2.33), pthread_once (2.34), __libc_single_threaded
(2.32), arc4random (2.36), getentropy (2.25); the link wraps each (`-Wl,--wrap=`) onto
`glibc_compat.cpp`, which gives the same behaviour through symbols of GLIBC_2.2.5 (its comment
says how, one by one). A static libgcc is not used: its unwinder binds _dl_find_object of glibc
2.35. std::filesystem is not used (its stat needs 2.33): a folder is told by open(O_DIRECTORY).
The one need above 2.17 is __cxa_thread_atexit_impl (2.18), for the destructor of
sample_api.cpp's thread_local std::string. strtod is used to read numbers (glibc 2.38 redirects
strtol and sscanf to __isoc23_* under _GNU_SOURCE, not strtod); the model calls neither strtol
nor sscanf. `tests/test_ami_model.py` reads `objdump -T -p` of the built library and holds it
to these versions. Not tried: loading it on an older host (none is on this machine). The IBIS
file's `[Model]` Executable line for it: `Linux_gcc12_64` names the compiler that built it; the
library itself runs on any x86_64 Linux with glibc 2.18 or newer.
The `asan` target builds the same sources at `-O1 -g` with
`-fsanitize=address,undefined,float-cast-overflow -fno-sanitize-recover=all
-fno-omit-frame-pointer -D_GLIBCXX_ASSERTIONS` (g++'s `-fsanitize=undefined` leaves out
float-cast-overflow), one object a source; a program that loads it needs the ASan runtime first
(linked with `-fsanitize=address`, or `LD_PRELOAD` of `g++ -print-file-name=libasan.so`).
`tests/test_ami_bad_input.py` uses it.
`model/ami_run.py` `build(outdir)` runs it. The logic's bench compiles the Makefile's SRCS
(with `-I model/ami`) into its own binary; `ami_api.cpp` is only needed for the AMI entry
points.

## How the model computes

Parameters. All of the front end (ts, ctle_ir, buf_x, buf_y, buf_ir) is required; buf_x rises
strictly and spans 0. phase (default -1), dfe_h1, dfe_h2 (default 0), seed (default 0) and
corner are optional. The sampler's parameters (th_gain, thr with 14 values, trim_codes
rising from 0 to 31, trim_sp with 14 x K values, noise_hold, noise_comp) are required by
the sample API; AMI_Init checks them if any is given, and GetWave's receiver decisions (rx 1,
the default) need them (rx 1 without them is an error, as are nonzero dfe_h1 or dfe_h2 with
rx 1, nonzero dfe_h1_code or dfe_h2_code with rx 0, and the trims given both as trim and as
trim_i). Every value is
held to its bounds in `rafter_params.def` (the table above). Any error (a missing, unknown,
repeated, malformed or out-of-range value, a malformed tree) is an error naming the parameter,
never a default.

Front end. The DC curve is piecewise linear through the knots and flat beyond the end knots,
so the output is bounded by buf_y (exactly, when buf_ir has no negative taps). The small-signal
gain of the buffer is the slope at 0: of the segment holding 0, or the central difference when
0 is a knot. When the simulator's sample interval differs from ts, ctle_ir and buf_ir are
resampled in the fit's own convention (model/fit.py: a filter acts on an input linear between
samples, sample m the second difference of the ramp response R at m ts, divided by ts): R is
exact at the samples of ts, a cubic through four neighbouring samples between them
(Catmull-Rom, symmetric in time), and the new filter is R's second difference at the new
interval. That keeps each DC gain (the sums telescope) and the timing: the earlier resampling
(each sample's area spread over its interval) put each filter si/2 - ts/2 early by that formula,
1.3 ps a filter at UI/16 (2.6 ps through ctle_ir and buf_ir) and 0.65 ps late at UI/64, so that
the decision phase, GetWave's eye and its best delay moved with the simulator's interval. On
the tt fit with its channel (measured at 300337a with `pytest -s tests/test_ami_model.py -k
clock_times_and_eye`, which prints them), UI/16, UI/32 and UI/64 give the same decision phase
(13.021 ps), the eye of GetWave's output 102.89, 102.78 and 102.81 mV, its best delay 763.5,
763.0 and 763.0 ps (a 0.5 ps grid), and the 50 % point of Init's pulse 0.039 ps early at UI/16
and within 0.001 ps at UI/64 against UI/32's. That test holds the clock times within 0.5 ps and
the eye within 1 mV.

AMI_Init. Its arguments are checked before anything is read or written: the impulse matrix,
the parameter string and the handle pointer not NULL, row_size 1 to 1e8 (any odd or even
number), aggressors 0 to 8 (Max_Init_Aggressors), sample_interval positive and finite, bit_time finite and at least
sample_interval, at most 1e5 samples a UI, every sample of each row finite, row 0 a channel with
energy (below), and (after the string is read) sample_interval within ts / 1000 to ts x 1000, so
that a resampled filter has at most 2^20 taps. msg and params_out may be NULL (nothing is
written there). Row 0 of the impulse matrix (V/s at sample_interval, row_size samples) and each of
the aggressor rows (at most 8, Max_Init_Aggressors; more are refused) are convolved with
ctle_ir x slope0 x buf_ir (resampled as above) and truncated to row_size: the crosstalk is seen
through the same receiver. The output impulse therefore integrates to the channel's DC gain
times sum(ctle_ir) x slope0 x sum(buf_ir). params_out is
`(rafter_rx (dc_gain G)(phase P)(polarity 1|-1))`; the message says the gains, the interval
and the decision phase.

A channel with no energy. AMI_Init refuses (returns 0, IBIS-AMI's error code; msg and
params_out say "impulse_matrix row 0 has no energy" with the reason and "AMI_Init returns 0")
a row 0 whose samples are all 0, or whose one-UI pulse has a main cursor below 1e-6
(`kMinMainCursor`, rafter_rx.h). The pulse is p(t) = s(t) - s(t - UI) of the step response
s = sample_interval x the running sum of row 0 (linear between samples, held after the last),
in V at the pad a volt of transmitter swing; its main cursor is its value of largest magnitude.
Why 1e-6: a transmitter of 1 V (more than the bench's 800 mVppd) then puts under 1 uV at the pad
at the decision instant, a thousandth of the 1 mV rms noise of the specification's error-rate
row and far below the receiver's own (Rx_Noise, millivolts at the buffer output): no eye at any
error rate, whatever the transmitter. A matrix like that is a wrong one (zeros, a unit or scale
slip); before this check the model returned an impulse of nothing and a decision phase picked
from it.
The bench channels of the fits are above 1e4 times the bound (tests/test_ami_bad_input.py).
Aggressor rows may be zero (no crosstalk).

A negated channel (P and N swapped on the board: the main cursor of Init's pulse negative) is
a channel and is accepted: params_out has `(polarity -1)`, the message says "NEGATED IMPULSE"
with the main cursor, and the decision phase is searched on the pulse times -1, so it is the
plain channel's phase (before, the search took the least negative cursor for the main one, so
the phase was not the plain channel's). The model does not undo the swap: GetWave, given the negated wave,
decides the inverted bits, as the receiver would, and its PRBS7 checker does not lock on
inverted PRBS7.

AMI_GetWave. wave_size must be at least 1 (a 0 or negative size is an error), wave and
clock_times not NULL, every sample finite (NaN or infinity is an error); these are checked
before the call changes anything, so a failed call leaves the wave and the handle's state as
they were. params_out may be NULL. The front end runs in blocks of 65536 samples, which give
the same numbers as one pass, so a wave of any length needs the same scratch memory. The wave
(pad differential) goes through ctle_ir, the DC curve and buf_ir, with the filters' state kept
from call to call (any chunk length, a fraction of a UI included); the history at the start is
the rest state (zero input). Decisions are at t_n = phase + n UI, t = 0 at the first sample of
the first call, from the first t_n >= UI/2. clock_times follow IBIS (and pyibis-ami): each is
the decision instant less UI/2 (so the first is >= 0), and -1 ends the list; at most (samples
in the call) / (samples a UI) + 2 entries are written; they stay the nominal t_n less UI/2.

The output wave is the signal the receiver decides on: the buffer output less the threshold of
the decision of each UI, T_n in window n (t_n - UI/2 .. t_n + UI/2), fixed when decision n - 1
is made: the DFE's feedback acts from the next UI, as the circuit's loop-unrolled DFE acts from
the next bit. Every sample of a window carries the same T_n, so the wave at the clock times
(t_n) does not depend on the sample interval (the buffer output itself moves by the straight
line between samples: 1.19 mV at UI/16 and 0.12 mV at UI/64 against UI/32 at the tt fit's
crests, the same for the plain buffer output) or on the decisions' jitter (measured at 6df836d
with `pytest -s tests/test_ami_model.py -k clock_times`, which prints them: the eye at the
clock times 99.99 / 100.32 / 100.33 mV at UI/16 / 32 / 64 in the first mode at h1 0.07, h2
0.35 codes, 121.85 / 121.43 / 121.41 mV in the second; what the DFE adds is the same at every
interval within 1 uV).
The windows up to the first decision take the threshold of the start (history 0, 0). The
noise is only in the decisions (the simulator adds its own Rx_Noise): noise_in and jitter_ui
act on the decisions only.

The sign decisions (rx 0): decision n is the sign of the buffer output at t_n (linear between
samples) plus the input noise, less T_n = h1 d(n-1) + h2 d(n-2) (d = +-1, 0 before the first
decision; the volt taps dfe_h1, dfe_h2). With both taps 0 the output is the plain buffer
output.

The receiver's decisions (rx 1, the default). Decision n is made at t_n + j_n (j_n the jitter,
jitter_ui x UI rms, 0 by default) on the buffer output u there (linear between samples): held =
th_gain x (u + e_in) + e_hold (e_in: noise_in rms; e_hold: noise_hold rms); the seven
comparators of bank n mod 2 (bank a, comparators 0..6, for even n; bank b, 7..13, for odd n:
the sample API's code m is held by bank m mod 2 on the same time axis) decide 1 when held +
e_comp > thr_i + sp_i(trim_i) (e_comp: noise_comp rms, one draw each, none beyond 9 sigma as in
the sample API), at the trims the logic drives (the first mode: the offset calibration's; the
second: the placed ones); therm2bin gives the Gray code, decoded as the logic decodes it
(gray2bin) to the code; the logic's DFE decides d_n = 1 when code >= K[s], s = 2 d_(n-1) +
d_(n-2) (bits), K = flash2.dfe_table of the views (the first mode's k - 4 codes: exactly the
rule K = clamp(floor(4.5 + h1 d_(n-1) + h2 d_(n-2)), 0, 8) of rtl/rafter_dfe.sv; the second
mode's targets) at the taps in force. T_n is the level thr + sp(trim) of comparator K[s] of
window n's bank over th_gain (K = 0 and 8, the virtual comparators: -4 and +4 codes of the
mean step). Noise and jitter come from two std::mt19937_64 seeded from seed, drawn in decision
order, so calls of any length give the same wave, clock times and counts.

Training (rx 1, train 1: the defaults of the table and of the shipped ibis/rafter.ami, so that
a board team that sets nothing gets the trained receiver; the per-corner fits hold rx 0). GetWave runs the logic (model/ami/train.cpp, RxLogic) on its own codes, word by word
(16 decisions, n = 16 w .. 16 w + 15, bank a at the even positions as in the 8:16; a first word
that misses its first decisions is decided but not trained on), as rtl/rafter_seq.sv does with
CTRL.flash2 at the reset values of its registers:
- the calibrations: GetWave has no idle period in which to search, so the model takes their
  outcomes from its own curves, each comparator's trim whose level lies nearest the idle held
  value th_gain x buf_y(0) x sum(buf_ir) (ladder off: sp, the offset calibration's zero trim;
  ladder live: thr + sp, the live-ladder trim), the first of equals; the logic's search ends
  there within its vote's noise (the model's has no noise). A toggling point beyond a trim's
  end: for the live-ladder calibration of a comparator other than 4 the second mode is refused
  (MODE.live_fail); for the offset calibration the logic would fail its training, the model
  keeps the end code; Init's message says which. A trim given (trim_i, live_i, trim) stands in
  for the outcome;
- ADAPT: 13 words (CAL_SETTLE + 5) with the LMS off, then the first mode's sign-data LMS of
  samples 14 and 15 of each word, tb/logic_bench.py's LmsRef (the RTL's arithmetic and
  pipeline, bit for bit), 1024 words at the shift 5 and 2048 at 10, then 6 words for its last
  updates to land. The logic goes on in blocks of 256 words until the taps stand still; the
  model stops at LMS_SMALL (a set number of words); the logic's CHECK is not run (the model's
  checker counts every decision);
- if flash2 and the live-ladder calibration ended in range and flash2.switch_allowed(level, h1,
  h2): the switch in its three steps (flash2.SWITCH_ORDER), each of 14 words (the moving
  comparators leave the choice, their trims change 2 words later, their views join again
  CAL_SETTLE + 4 words after that), the taps standing still; otherwise the first mode stays
  (params_out's refused 1 when the second mode was asked for);
- ADAPT2: 2048 words of flash2's pattern-filtered sign-sign LMS (lms2_sum, lms2_update at the
  shift 10, LMS_STEP[15:12]), the accumulators taken over from LmsRef's, in phases of 64 words
  (0, 1, 2, 3, ...), the first 12 (CAL_SETTLE + 4) of each without update; after each word
  every placed comparator follows the taps (flash2.place of its two calibration trims at the
  targets of the taps and the next word's phase);
- then the trained receiver: the taps stand still (no background LMS), the phase goes on every
  64 words and the placement with it.
kTrainWords = 5181 words (83 kbit) from the first whole word; Ignore_Bits covers them. With
train 0 the trims and taps given decide from the first word: the first mode (flash2 0) or the
second at once (flash2 1, as CTRL.force2: the targets of the taps given, placed, the phase going
on every 64 words). The model's DFE acts without the logic's pipeline: a word's decisions use the
table and trims the logic held after the word before. tests/test_ami_model.py replays one
training word by word on model/flash2.py and LmsRef (`test_training_on_one_waveform_is_flash2_and_lmsref`).

GetWave's params_out adds, with rx 1: `(mode 1|2)(refused 0|1)(state S)(words W)(level A)(h1
H1)(h2 H2)(trim "...")(zero "...")(live "...")`, the logic's state after the call (S: 0 flush,
1 LMS, 2 its last updates, 3 the switch, 4 ADAPT2, 5 trained in the first mode, 6 in the
second), the whole words, the taps in codes, the trims in force and the two calibrations'.

GetWave's PRBS7 checker. Every decision (either mode) goes to a PRBS7 checker (x^7 + x^6 + 1,
rtl/rafter_prbs_chk.sv bit by bit): searching, each bit is predicted from the received bits 6
and 7 before it; 32 right predictions in a row with a 1 among them lock it; locked, its
reference runs on its own, so that one wrong bit counts once; a block of 16 counted bits with
more than 4 wrong drops the lock (lost) and the search restarts. params_out of each call holds
the counts since AMI_Init: `(rafter_rx (bits N)(errors E)(locked 0|1)(lost L)(decisions D))`
(bits and errors over locked bits). AMI_Init reserves room for it in its own params_out string,
so a reader that still holds Init's pointer reads GetWave's string, never freed memory. With phase < 0
the decision phase is the best of Init's linear eye: for each phase a quarter sample apart (and
at least 128 phases a UI, so that UI/16 searches the same grid as UI/32), the
cursors p(phase + k UI) of the pulse of Init's output, eye = main - sum of |others|.

Sample API. The pulse (any ts; at most 2^20 samples once at the model's ts; UI at most 1024
of the model's ts; resampled linearly to the model's ts, and UI must be a whole
number of ts) gives one period (127 UI) of the settled pad wave of PRBS7 (sum of d[n] pulse(t -
n UI), wrapped), which runs through the front end with circular filters: the steady state, as
after the channel settles. Code m (m = 8 w + j) is held at t = phase + m UI on that axis by bank
m mod 2 and decides sent bit m - c, so `rafter_latency()` is -c; the cursor c and, for phase < 0,
the phase (a quarter sample apart) maximise the noise-free eye (lowest 1 minus highest 0 of the
buffer output over the 127 holds). The 127 noise-free held values th_gain x buffer output are
computed once at open. A word then costs, for each code, one draw of the hold noise and one draw
for each comparator whose level is within 9 sigma of the held value (the others decide without
a draw: the other outcome has a probability below 1e-18); draws come from one std::mt19937_64
a handle. Level of comparator i: (cal ? 0 : thr_i) + sp_i(trim_i) + offset override, with
sp_i linear in code between trim_codes. Idle: the held value is th_gain x buf_y(0) x
sum(buf_ir) (`rafter_idle_mv`). Trims start at 16, cal and idle at 0. `rafter_next_word`
gives what the lane's pins carry: therm2bin of spice/therm2bin.sp (majority cleanup with
c0 = 1, c8 = 0, then the Gray code g2 = t4, g1 = t2 !t6, g0 = t1 !t3 + t5 !t7 on b2 b1 b0),
which the logic decodes (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0);
`rafter_ls_taps` fits the decoded codes, and model/ami_run.py's `SampleModel.words` decodes
them the same way (`pins=True`: the Gray codes). therm2bin was a binary encoder before it gave
the Gray code; the decoded codes are that binary encoder's on every clean and single-bubble
word (tests/test_ami_model.py, `binary_ref`).

Statistical eye (model/stat_eye.py). `rafter_buffer_period` returns the noise-free buffer
output over one PRBS7 period at ts (the steady state that the sample API holds),
`rafter_level_mv` a comparator's level at its trim, `rafter_fact` ts, UI, th_gain, noise_hold,
noise_comp and the mean step; model/stat_eye.py computes the error rate from them (its
docstring has the equations) and holds it against GetWave's checker (tests/test_ber.py).

Handles. AMI_Init always makes a handle (it keeps params_out and msg), also when it fails and
returns 0. A handle is a token from a registry, never freed or reused (`handles.h`): AMI_Close
and rafter_close on a closed or unknown handle (NULL, or any other pointer) do nothing
(AMI_Close returns 0; 1 for a live handle), and any other call on it returns an error
(AMI_GetWave 0 with `(rafter_rx (error "unknown or closed AMI_memory handle"))`). pyibis-ami
10.1.0 closes a handle twice after a failed re-initialise; that is safe here. It also still
holds that handle's msg and params_out, and `AMIModel.msg` reads them: the objects of the last
8 closed handles are kept, so those strings stay readable until 8 further closes.

What the held value leaves out, measured (doc/reach.md, the eye width over sampling
phases): the model holds th_gain x the buffer output at an instant. The transistors' hold is
not an instant and its node lags the buffer by its RC, but over sampling phases the held
values' eye is as wide as the buffer output's within 0.5 ps (ten clock phases against a
tracking node at the bench and the stub channel, and the tracking node against the buffer
output at those and the step channel, each at tt, ss and ff), so no aperture or hold bandwidth
is modelled. The other track-and-hold's track-onset glitch on the buffer output (up to 0.35 of
the step between two bits, 13 ps after the hold at tt) starts 6 ps after the hold (the clocks
do not overlap), and is left out of AMI_GetWave's output on purpose: a simulator's eye of that
output would be cut by it as the clocked transistor deck's buffer eye is, which is not the
receiver's timing margin.

## Bad input

On an empty, malformed or out-of-range parameter string, bad arguments (a channel with no
energy among them), NULL pointers, a closed or unknown handle, every entry point returns an error (AMI: 0 with a message in msg or
params_out; sample API: a negative number or NULL with rafter_error()); valid edge cases (a
row of 1 or an odd row, a wave of 1 sample or of a million) return 1: a short or odd row
gives the first samples of a longer row's result, and a wave gives the same output and clock
times in one call as in calls of 1 sample or of other sizes. `tests/test_ami_bad_input.py` shows it case by case,
with no crash, leak or access to freed memory reported: it builds the
`asan` library and the driver `tests/cases/ami_bad_input.cpp` (g++ with the same sanitizers),
runs each case of the driver in its own process with ASan (leak detection on), UBSan and the
C++ library's assertions stopping at the first report, and runs pyibis-ami's double close after
a failed re-initialise, and the cases of a channel with no energy and of a negated one (ctypes),
in Python against the same library (`LD_PRELOAD` of libasan, and for the ctypes cases of the C++
library too: loaded only later by ctypes, a C++ exception stops ASan with "CHECK failed ...
real___cxa_throw"). Found and
fixed that way: a leaked token at each close (LeakSanitizer), a read past the buffer curve's
knots for a NaN wave sample (`Curve`, the C++ library's assertion), an overflowing float to
int conversion for a huge bit_time (UBSan), the use after free of pyibis-ami reading msg after
its failed re-initialise (ASan), and two pulse files that did not open within 20 s, one with a
UI of 1e7 model samples, one with two samples 1 s apart (by the code: a pad wave of 1.27e9
samples, a pulse of 3.8e11 samples at the model's ts); now errors. The fixes also made
wave_size 0, a NULL clock_times, a NaN or infinite wave or impulse sample, and a
sample_interval beyond 1000 times ts errors (the model before them returned 1).

## Speed

    python model/ami_run.py speed --out build/ami --ami tests/cases/ami/synthetic_rx.ami \
        --pulse tests/cases/ami/synthetic_pulse.txt

Measured at f1c28a8 with that command (`--out` a run folder) under `taskset -c 5` on an AMD
EPYC host shared with other jobs, twice: with the synthetic parameter set (96 + 64 filter taps)
it printed 8.4e5 words a second for the sample API (`rafter_ls_taps` over 10^6 words, the loop
in C; 1.14 and 1.20 CPU s) and 5.9e6 and 4.6e6 samples a second for AMI_GetWave (128,000
samples: 4,000 bits at UI/32, 0.02 to 0.03 CPU s, so a coarse figure). GetWave's cost grows with
the filter taps: the same `speed()` (model/ami_run.py) on a copy of the .ami with ctle_ir
zero-padded to 1024 taps and buf_ir to 256 (`set_leaves`; zeros change no output) gave 6.6e5
and 6.8e5 samples a second, the same run. A profile of a C++ loop over `rafter_next_word` (not
kept, not rerun) put most of a word's time in the normal draws.
