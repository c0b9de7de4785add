/* RAFTER model: the one table of the Model_Specific parameters (root rafter_rx).
 *
 * An X-macro table: rafter_rx.cpp compiles it (Params::read checks every parameter against its
 * line), and model/fit.py (the per-corner .ami files) and ibis/generate.py (the shipped
 * ibis/rafter.ami) parse it to write the .ami's declarations: (Range typ min max) for each
 * Float and Integer parameter (IBIS-AMI's Range format), and the bounds of each array in its
 * Description. A name not in this table, a name given twice, a branch where a leaf is due, a
 * leaf with more than one value or a value out of its bounds is refused, with its name, by
 * AMI_Init (return 0) and by the sample API's rafter_open.
 *
 *   RAFTER_PARAM(name, Type, Usage, Kind, Need, default, min, max, "Description")
 *     Type    the IBIS-AMI Type: Float, Integer or String
 *     Usage   the IBIS-AMI Usage (In: AMI_Init's string carries it)
 *     Kind    Label (one string), Scalar (one number), Array (numbers in one string; each
 *             number within min .. max)
 *     Need    2: always required; 1: required by the sample API, checked by AMI_Init when any
 *             of the sampler's parameters is given; 0: optional, default below
 *     default the value when absent (Need 0 only; 0 elsewhere, unused)
 *     min,max closed bounds of the value (Scalar) or of every number (Array); numbers or
 *             products/quotients of numbers (the Python readers evaluate + - * / of literals)
 * Usage and Type are what the .ami declares; the Description is written into the .ami as is
 * (no double quote in it). Every bound is physical and says why in the comment above its line.
 *
 * The model's voltages are differential and at most a supply apart: every node of the front
 * end and of the sampler lies between ground and vdd, and vdd is 0.665, 0.70 and 0.735 V at the
 * corners ss, tt and ff (signoff/rafter.limits.toml), so a differential voltage is within
 * +-0.735 V; the bounds below use +-1 V (above every corner's supply, below any unit slip: a
 * millivolt figure typed as volts is 1e3 times too large).
 */

/* label of the corner the fit came from: free text (Kind Label) */
RAFTER_PARAM(corner, String, In, Label, 0, 0, 0, 0,
             "label of the corner the fit came from (tt, ss, ff; wire_th noted)")
/* ts: the arrays are fitted at one interval, UI/32 of 12 GBd = 1/384 GHz = 2.6041666... ps, and
 * their samples mean nothing at another: a different ts would stretch every filter in time. So
 * ts is no choice but a check that the arrays are read at their own interval: it must equal
 * 1/384e9 s within 1e-9 relative. That accepts any printing of the number with 10 or more
 * significant digits (%.10g gives 2.604166667e-12, 1.3e-10 off) and refuses what a board team
 * could type instead: 2.604e-12 or 2.6e-12 (6.4e-5 and 1.6e-3 off), 1e-12, or the simulator's
 * own sample interval (UI/16, UI/64); the simulator's interval is AMI_Init's sample_interval
 * argument, to which the model resamples the filters itself. */
RAFTER_PARAM(ts, Float, In, Scalar, 2, 0, 1.0 / 384e9 * (1 - 1e-9), 1.0 / 384e9 * (1 + 1e-9),
             "sample interval of ctle_ir and buf_ir, s: UI/32 of 12 GBd, the interval the arrays were fitted at; no other value is accepted (the model resamples to the simulator's interval itself)")
/* ctle_ir: V/V a sample at ts, a sample's gain over one ts; the fitted CTLE's samples are below
 * 0.05 and a plain CTLE's below 2 (its DC gain spread over the samples of its response). 100
 * bounds it loosely and refuses the unit slip of V/s for V/V a sample (x 1/ts = 3.8e11). */
RAFTER_PARAM(ctle_ir, String, In, Array, 2, 0, -100, 100,
             "impulse response pad to ctle output, V/V a sample at ts (its sum is the DC gain)")
/* buf_x: the buffer's input is the CTLE's differential output, within +-vdd (see the top). */
RAFTER_PARAM(buf_x, String, In, Array, 2, 0, -1, 1,
             "buffer DC transfer: input (ctle output, differential), V, strictly rising, spanning 0")
/* buf_y: the buffer's differential output, within +-vdd. */
RAFTER_PARAM(buf_y, String, In, Array, 2, 0, -1, 1,
             "buffer DC transfer: output (differential), V, as many as buf_x")
/* buf_ir: the buffer's linear dynamics after its DC curve, with unity DC gain (the curve holds
 * the gain; the model also requires the sum to be 1 within 1e-3: the fit cuts the response
 * after its last sample above 1e-5 of its peak, which leaves the sum 1 within 1e-5); samples as
 * ctle_ir's. */
RAFTER_PARAM(buf_ir, String, In, Array, 2, 0, -100, 100,
             "the buffer's linear dynamics after its DC curve, V/V a sample at ts, sum 1")
/* th_gain: held value / buffer output. A passive sampling switch onto a capacitor cannot gain,
 * but kick-back and charge sharing move the held value a little either way (the fits give 0.85
 * to 0.91): above 1.5 or below 0.1 is no working track-and-hold. */
RAFTER_PARAM(th_gain, Float, In, Scalar, 1, 1, 0.1, 1.5,
             "held value / buffer output at the hold instant (kick-back and charge sharing)")
/* thr: differences of two ladder taps, within +-vdd. model/fit.py writes each as
 * the comparator weighs it: fit_live's switching point at code 16 with the ladder live less
 * fit_comp's with it in calibration (bench/fit_decks.py). The description below is written into
 * every .ami, ibis/rafter.ami too (ibis/generate.py takes it from this table): it changes with
 * the next regeneration of the committed fits and the IBIS files. */
RAFTER_PARAM(thr, String, In, Array, 1, 0, -1, 1,
             "14 thresholds r_k - r_(8-k) at the comparator inputs, V, index as trim_o")
/* trim_codes: the comparators' 5-bit trim codes. */
RAFTER_PARAM(trim_codes, String, In, Array, 1, 0, 0, 31,
             "the trim codes at which switching points are given: integers rising from 0 to 31")
/* trim_sp: a switching point is a differential input voltage, within +-vdd. */
RAFTER_PARAM(trim_sp, String, In, Array, 1, 0, -1, 1,
             "14 x K switching points, V, comparator-major (cal: references equal), linear between codes")
/* noise: an rms voltage is >= 0; 0.1 V rms (14 % of the supply) is more than any working
 * sampler has, and refuses a millivolt figure typed as volts (the fits give 1.0 to 5.8 mV). */
RAFTER_PARAM(noise_hold, Float, In, Scalar, 1, 0, 0, 0.1,
             "rms noise of the held value, V (kT/C of the hold node)")
RAFTER_PARAM(noise_comp, Float, In, Scalar, 1, 0, 0, 0.1,
             "rms input-referred noise of a comparator decision, V")
/* phase: the hold instant in the UI (taken modulo UI), negative for the best phase. -1 and
 * 1 ns: a UI is 83 ps; a phase in picoseconds typed as seconds (e.g. 40) is refused. */
RAFTER_PARAM(phase, Float, In, Scalar, 0, -1, -1, 1e-9,
             "hold instant within the UI, s after the bit's start at the pad (taken modulo UI); negative: the best phase of the model's own eye")
/* dfe_h1, dfe_h2: a DFE tap subtracts a part of the buffer's output, so it is at most the
 * buffer's output range: |tap| <= 1 V here, and the model also requires |tap| <= max |buf_y|
 * (refused with both numbers). */
RAFTER_PARAM(dfe_h1, Float, In, Scalar, 0, 0, -1, 1,
             "GetWave's DFE tap 1, V at the buffer output (0: off), at most the buffer's output range max |buf_y|")
RAFTER_PARAM(dfe_h2, Float, In, Scalar, 0, 0, -1, 1,
             "GetWave's DFE tap 2, V at the buffer output (0: off), at most the buffer's output range max |buf_y|")
/* seed: a 31-bit integer, which every tool's Integer holds. */
RAFTER_PARAM(seed, Integer, In, Scalar, 0, 0, 0, 2147483647,
             "noise seed")
/* GetWave's decisions (model/ami/README.md, AMI_GetWave). rx: 1 (the default) decides as the
 * receiver: the held value with its noise against the comparators' levels thr + sp(trim),
 * therm2bin, the logic's DFE in either mode, and the logic's training (train); it needs the
 * sampler's parameters. 0 decides by the sign of the buffer output less the volt taps dfe_h1,
 * dfe_h2 (the front end's own check: its output is the buffer output itself at zero taps). A
 * switch: 0 or 1. */
RAFTER_PARAM(rx, Integer, In, Scalar, 0, 1, 0, 1,
             "1: GetWave decides as the receiver (its comparators, the logic's DFE in either mode, the logic's training); 0: the sign of the buffer output less the volt taps dfe_h1, dfe_h2")
/* train: 1 (the default) trains on GetWave's own codes as the logic does (offset and live-ladder
 * calibrations' outcomes from the model's curves, the first mode's sign-data LMS, the switch, the
 * second mode's sign-sign LMS), then decides with what it found; 0 decides at once with the
 * trims and taps given. A switch: 0 or 1. */
RAFTER_PARAM(train, Integer, In, Scalar, 0, 1, 0, 1,
             "1: GetWave's first words train the receiver as the logic does (calibrations from the model's own curves, the sign-data LMS, the switch to the second mode, its sign-sign LMS: Ignore_Bits covers it), then it decides with what it found; 0: it decides at once with the trims and taps given")
/* flash2: the second mode asked for (CTRL.flash2): with train 1 the switch after the first
 * mode's LMS if its taps allow it (model/flash2.py switch_allowed), with train 0 the second mode
 * at once (CTRL.force2) from the taps given. A switch: 0 or 1. */
RAFTER_PARAM(flash2, Integer, In, Scalar, 0, 1, 0, 1,
             "1: the second mode (thresholds placed by the trims at the 2-tap DFE's speculative levels); with train 1 taken when the first mode's taps allow it, with train 0 at once from the taps given; 0: the first mode (comparators on their ladder taps)")
/* trim_i, live_i: the offset calibration's and the live-ladder calibration's trim of comparator
 * index i (as trim_o: 0..6 bank a comparators 1..7, 7..13 bank b), integers of the 5-bit trim
 * DAC; -1 (the default): the calibration's outcome on the model's own curves (the code whose
 * switching point lies nearest the idle held value: with the ladder off for trim_i, live for
 * live_i). */
RAFTER_PARAM(trim_0, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 0 (bank a, comparator 1) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_1, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 1 (bank a, comparator 2) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_2, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 2 (bank a, comparator 3) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_3, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 3 (bank a, comparator 4) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_4, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 4 (bank a, comparator 5) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_5, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 5 (bank a, comparator 6) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_6, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 6 (bank a, comparator 7) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_7, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 7 (bank b, comparator 1) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_8, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 8 (bank b, comparator 2) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_9, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 9 (bank b, comparator 3) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_10, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 10 (bank b, comparator 4) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_11, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 11 (bank b, comparator 5) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_12, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 12 (bank b, comparator 6) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(trim_13, Integer, In, Scalar, 0, -1, -1, 31,
             "offset-calibration trim of comparator index 13 (bank b, comparator 7) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_0, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 0 (bank a, comparator 1) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_1, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 1 (bank a, comparator 2) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_2, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 2 (bank a, comparator 3) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_3, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 3 (bank a, comparator 4) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_4, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 4 (bank a, comparator 5) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_5, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 5 (bank a, comparator 6) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_6, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 6 (bank a, comparator 7) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_7, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 7 (bank b, comparator 1) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_8, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 8 (bank b, comparator 2) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_9, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 9 (bank b, comparator 3) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_10, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 10 (bank b, comparator 4) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_11, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 11 (bank b, comparator 5) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_12, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 12 (bank b, comparator 6) (0..31); -1: the calibration's outcome on the model's own curves")
RAFTER_PARAM(live_13, Integer, In, Scalar, 0, -1, -1, 31,
             "live-ladder trim of comparator index 13 (bank b, comparator 7) (0..31); -1: the calibration's outcome on the model's own curves")
/* trim: the 14 offset-calibration trims in one string (index as trim_o), as trim_0 .. trim_13
 * (give one form or the other); an empty string: trim_0 .. trim_13. model/fit.py writes each
 * comparator's best trim code into the per-corner fits (the code of least |sp|, where the
 * logic's calibration ends); ibis/generate.py writes it empty into the shipped ibis/rafter.ami. */
RAFTER_PARAM(trim, String, In, Array, 0, 0, 0, 31,
             "14 offset-calibration trim codes (integers 0 to 31, index as trim_o) in one string, the same as trim_0 .. trim_13 (give one form); an empty string: trim_0 .. trim_13")
/* dfe_h1_code, dfe_h2_code, dfe_level_code: the logic's taps and data level in code units
 * (rtl/rafter_dfe.sv: signed, 10 fractional bits), the LMS's range +-32 codes; with train 1 the
 * LMS's start values (the logic's registers: 0, 0 and 2 codes after reset), with train 0 the
 * taps used. A value is rounded to 1/1024 and held to the 16-bit register (at most 32767/1024). */
RAFTER_PARAM(dfe_h1_code, Float, In, Scalar, 0, 0, -32, 32,
             "the DFE's tap 1 in code units (the logic's h1, rounded to 1/1024 as its register): with train 1 the LMS's start, with train 0 the tap used")
RAFTER_PARAM(dfe_h2_code, Float, In, Scalar, 0, 0, -32, 32,
             "the DFE's tap 2 in code units (the logic's h2, rounded to 1/1024 as its register): with train 1 the LMS's start, with train 0 the tap used")
RAFTER_PARAM(dfe_level_code, Float, In, Scalar, 0, 2, -32, 32,
             "the data level A in code units (the logic's LEVEL, rounded to 1/1024): with train 1 the LMS's start (the register's reset, 2 codes), with train 0 the level used (the second mode's error slicers)")
/* noise_in: rms noise added at the ADC input (the buffer output) on the decisions only, never on
 * the output wave (the simulator adds Rx_Noise there); below 0.1 V as the other noises. */
RAFTER_PARAM(noise_in, Float, In, Scalar, 0, 0, 0, 0.1,
             "rms noise at the ADC input (V at the buffer output) on GetWave's decisions only, not on its output wave")
/* jitter_ui: rms Gaussian jitter of GetWave's decision instants, in UI; each draw is clipped to
 * +-UI/2 so that decisions stay in order; 0.1 UI rms is beyond any clock this lane could use. */
RAFTER_PARAM(jitter_ui, Float, In, Scalar, 0, 0, 0, 0.1,
             "rms Gaussian jitter of GetWave's decision instants, UI (each draw clipped to +-UI/2)")
/* The ctle's large-signal behaviour (FrontEnd::process; model/fit.py fit_ctle_curve and
 * fit_ctle_bank). Each is optional: an empty string (as model/fit.py writes an absent array) or
 * 0 for the time constants is the linear ctle. ctle_x is the ctle's linear output, which at the
 * largest swing of the fit deck reaches about 2.3 V (a linear filter's output, not a node
 * voltage), so its knots are bounded by +-10 V, and so is ctle_env_x, an envelope of the same
 * linear output's high-frequency part (1.36 to 2.04 V at its top breakpoint in the fits of the
 * three corners); ctle_y is a node swing, within the +-1 V of every differential voltage;
 * ctle_bank's samples are bounded as ctle_ir's. */
RAFTER_PARAM(ctle_x, String, In, Array, 0, 0, -10, 10,
             "ctle large-signal curve after ctle_ir: input (its linear output), V; empty: none")
RAFTER_PARAM(ctle_y, String, In, Array, 0, 0, -1, 1,
             "ctle large-signal curve: output, V (0 at 0, slope 1 at 0); empty: none")
RAFTER_PARAM(ctle_bank, String, In, Array, 0, 0, -100, 100,
             "the ctle's filters at large swings after ctle_ir, end to end, each as long as ctle_ir, V/V a sample; empty: the linear ctle")
RAFTER_PARAM(ctle_env_x, String, In, Array, 0, 0, 0, 10,
             "envelope breakpoints, V, one a filter (ctle_ir first, then ctle_bank's), rising; empty with ctle_bank")
/* the envelope detector's time constants: at most 1 us (a mistyped unit), 0 with no bank */
RAFTER_PARAM(ctle_env_lp, Float, In, Scalar, 0, 0, 0, 1e-6,
             "envelope detector: time constant of the low-pass taken off ctle_ir's output, s (0: no bank)")
RAFTER_PARAM(ctle_env_release, Float, In, Scalar, 0, 0, 0, 1e-6,
             "envelope detector: release time constant of its peak, s (0: no bank)")
