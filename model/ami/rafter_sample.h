/* RAFTER model: the sample API that the logic's bench calls through DPI-C.
 *
 * Plain C functions over one model handle (chandle in SystemVerilog). The handle owns all
 * state; two handles never share anything. Every function that can fail returns a negative
 * number (or NULL) and leaves a message for rafter_error().
 *
 * Time: the model transmits PRBS7 (x^7 + x^6 + 1, the bench's bench/prbs.py, seed 0x7F) at
 * 12 GBd through the bench channel, one bit a UI, bit 0 first; rafter_next_word() returns the
 * next eight codes (one ckw period, 1.5 GHz) in time order a0 b0 a1 b1 a2 b2 a3 b3: code j of
 * word w decides sent bit 8 w + j + latency (latency a fixed number of bits, from
 * rafter_latency()).
 *
 * The bench channel's pulse file (model/fit.py writes it from the bench's own simulation): a
 * text file; lines that start with '#' are comments (the generator's note); the first other line is "ts UI" (two numbers, s), then one sample a line: the pad
 * differential voltage of the bench (transmitter, channel, the receiver's input loading it)
 * for one +1 symbol among -1 symbols, less that of all -1 symbols, halved; sample 0 at the
 * centre of the symbol's first edge at the transmitter. The pad wave of a pattern d[n] = +-1
 * is then the sum of d[n] pulse(t - n UI).
 */
#ifndef RAFTER_SAMPLE_H
#define RAFTER_SAMPLE_H

#ifdef __cplusplus
extern "C" {
#endif

/* Open the model of a corner: ami_path is the corner's .ami file (model/fit.py writes it; the
 * Model_Specific values are read from it), channel_path the bench channel's pulse file
 * (model/fit.py writes it), seed the noise seed (each draw from one generator per handle;
 * a negative seed takes the .ami's seed parameter).
 * NULL on failure: rafter_error(NULL) then says why. */
void *rafter_open(const char *ami_path, const char *channel_path, int seed);
void rafter_close(void *h);
const char *rafter_error(void *h);

/* Static inputs, as the logic drives them: trim code 0..31 of comparator index 0..13
 * (0..6 bank a comparators 1..7, 7..13 bank b), cal (ladder current off: every threshold 0).
 * idle: the link partner sends zero differential (1) or PRBS7 (0); the bench ties it to cal. */
int rafter_set_trim(void *h, int index, int code);
int rafter_set_cal(void *h, int cal);
int rafter_set_idle(void *h, int idle);

/* The next eight codes of one ckw period as the lane's pins carry them: the Gray code (0..7,
 * b2 b1 b0 = g2 g1 g0) that spice/therm2bin.sp puts on the lane's code pins, which the logic
 * turns back to binary (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0;
 * the code n is what the rest of this file calls a code: rafter_ls_taps fits n).
 * Returns 0, or negative on error. */
int rafter_next_word(void *h, int *codes /* [8] */);

/* Facts for the bench's checks (not seen by the logic):
 * rafter_latency: sent bit of code 0 of word 0 minus 0, in bits (may be negative);
 * rafter_sent_bit: the PRBS7 bit n (0 or 1);
 * rafter_switch_mv: switching point of comparator index at trim code, mV (cal conditions);
 * rafter_best_trim: the code whose switching point is nearest 0 (the toggling point);
 * rafter_trim_reachable: 1 if some code puts the switching point within one trim step of 0;
 * rafter_set_offset_mv: add mv to every switching point of comparator index (a test case:
 *   a comparator beyond the trim range); rafter_lsb_mv: mean ladder step of the banks, mV;
 * rafter_ls_taps: least-squares fit of the next nwords words of codes (current trims, cal 0,
 *   idle 0) against the sent bits, code - 3.5 = level d[n] + h1 d[n-1] + h2 d[n-2] + c, in
 *   code units (d = +-1); the words are consumed.
 * Details of this implementation: rafter_switch_mv returns NaN for a bad index or code;
 * rafter_best_trim takes the lowest code on a tie; "one trim step" in rafter_trim_reachable is
 * the larger switching-point step beside the best code; rafter_set_offset_mv sets the added
 * offset (a later call replaces it, 0 removes it); rafter_ls_taps runs with cal 0 and idle 0
 * whatever was set, then restores them. */
int rafter_latency(void *h);
int rafter_sent_bit(void *h, long n);
double rafter_switch_mv(void *h, int index, int code);
int rafter_best_trim(void *h, int index);
int rafter_trim_reachable(void *h, int index);
int rafter_set_offset_mv(void *h, int index, double mv);
double rafter_lsb_mv(void *h);
int rafter_ls_taps(void *h, int nwords, double *h1, double *h2, double *level);

/* Added facts (model/ami/README.md):
 * rafter_phase_ps: the hold phase in use, ps after the start of a UI on the pulse file's time
 *   axis (the fitted phase, or the best phase of the model's own eye when the .ami's phase < 0);
 * rafter_eye_mv: the noise-free eye (lowest 1 minus highest 0) of the buffer output at that
 *   phase over one PRBS7 period, mV;
 * rafter_idle_mv: the noise-free held value with the pad idle (zero differential), mV: the
 *   input at which a comparator toggles in calibration (0 unless the buffer has an offset).
 * Each returns NaN for an unknown handle. */
double rafter_phase_ps(void *h);
double rafter_eye_mv(void *h);
double rafter_idle_mv(void *h);

/* For the statistical eye (model/stat_eye.py):
 * rafter_period_samples: the samples of one PRBS7 period at the model's ts (127 UI / ts);
 * rafter_buffer_period: the noise-free buffer output (V, before th_gain) over that period,
 *   sample k at k ts on the pulse file's axis (the steady state that the holds sample:
 *   code m is held at phase + m UI, linear between samples); out has room for n samples;
 *   returns the samples written, or negative if n is short or out NULL;
 * rafter_level_mv: the decision level of comparator index (0..13) at its current trim, cal
 *   and offset override, mV at the held node (NaN for a bad index);
 * rafter_fact: a scalar of the model by name: "ts", "ui" (s), "th_gain", "noise_hold",
 *   "noise_comp" (V rms), "lsb" (the mean threshold step of the banks, V); NaN otherwise. */
long rafter_period_samples(void *h);
long rafter_buffer_period(void *h, double *out, long n);
double rafter_level_mv(void *h, int index);
double rafter_fact(void *h, const char *name);

#ifdef __cplusplus
}
#endif
#endif
