/* RAFTER model: the receiver class behind both the IBIS-AMI entry points (ami_api.cpp) and the
 * sample API (sample_api.cpp, rafter_sample.h). Parameters and chain: README.md beside this file.
 */
#ifndef RAFTER_RX_H
#define RAFTER_RX_H

#include <cstddef>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "ami_tree.h"
#include "train.h"

namespace rafter {

constexpr int kComparators = 14;   // 0..6 bank a comparators 1..7, 7..13 bank b
constexpr int kPerBank = 7;
constexpr int kTrimMax = 31;
constexpr int kPrbsPeriod = 127;

/* Bounds on the inputs, beyond which a call is an error, not a long run or a huge allocation
 * (model/ami/README.md, "Bad input"): */
constexpr size_t kMaxTaps = size_t(1) << 20;   // a filter resampled to the simulator's interval
constexpr double kMaxResample = 1000;           // sample_interval within ts / 1000 .. ts x 1000
constexpr double kMaxSamplesPerUi = 1e5;        // AMI_Init: bit_time / sample_interval
constexpr long kMaxSampleSpb = 1024;            // sample API: UI / ts
constexpr long kMaxPulse = 1L << 20;            // sample API: the pulse's length at ts

/* AMI_Init refuses a channel that carries no bit: impulse_matrix row 0 all zeros, or the main
 * cursor of its one-UI pulse (the pulse's value of largest magnitude, V at the pad a volt of
 * transmitter swing) below this. At 1e-6, a transmitter of 1 V (more than the bench's 800 mVppd)
 * puts under 1 uV at the pad at the decision instant, a thousandth of the 1 mV rms noise of the
 * specification's error-rate row and far below the receiver's own noise (the .ami's Rx_Noise,
 * millivolts at the buffer output): no eye at any error rate, whatever the transmitter. Such a
 * matrix is a wrong one (zeros, a unit or scale slip), which the model says rather than
 * return an impulse of nothing and a phase picked from rounding noise. The bench channels of
 * the fits (tests/cases/model/channel_{tt,ss,ff}.txt, 16 dB at 6 GHz) are above 1e4 times the
 * bound (tests/test_ami_bad_input.py holds them there). */
constexpr double kMinMainCursor = 1e-6;

/* PRBS7 of bench/prbs.py: x^7 + x^6 + 1, register seeded 0x7F; each step shifts in
 * new = r[6] ^ r[5] at the bottom and outputs it. Returns one period (127 bits, 0/1). */
std::vector<int> prbs7_period(unsigned seed = 0x7F);

/* therm2bin of spice/therm2bin.sp, the pins it drives: c[1..7] the decisions (c[0], c[8]
 * ignored: the cell ties them to 1 and 0); majority cleanup t_k = MAJ(c_(k-1), c_k, c_(k+1)),
 * then the Gray code g2 = t4, g1 = t2 !t6, g0 = t1 !t3 + t5 !t7. Returns b2 b1 b0 = g2 g1 g0
 * as 0..7 (the Gray code of the cleaned code n: n ^ (n >> 1)). */
int therm2gray(const int c[9]);

/* The logic's conversion of a pin code to binary (rtl/rafter_gray2bin.sv): n2 = g2,
 * n1 = g2 ^ g1, n0 = g2 ^ g1 ^ g0. Returns n as 0..7. */
int gray2bin(int g);

/* AMI_Init takes the through row and at most this many aggressor rows, each filtered with the
 * same linear response as row 0 (crosstalk seen through the same receiver); the .ami declares
 * it as Max_Init_Aggressors. 8: two neighbours on each side of the lane, at its near and far
 * end; each row costs one convolution, and a larger count (an uninitialised number, a wrong
 * matrix) is refused rather than read past the matrix the simulator allocated. */
constexpr long kMaxInitAggressors = 8;

/* One leaf of the parameter tree as given: its name and its value atoms (strings unquoted). */
struct Leaf {
    std::string name;
    std::vector<std::string> values;
};

/* PRBS7 checker on decided bits, rtl/rafter_prbs_chk.sv bit by bit: searching, each bit is
 * predicted from the received bits 6 and 7 before it; 32 correct predictions in a row (the
 * checker's two clean words), a 1 among them, give lock; locked, the reference runs on its own
 * from the last 7 received bits, so one wrong bit counts once; a block of 16 counted bits with
 * more than 4 wrong drops the lock (lost counts it) and the search starts again. bits and
 * errors count the locked bits. */
struct Prbs7Check {
    unsigned hist = 0;        // the last 7 bits (received, or the reference in lock), bit 0 newest
    int have = 0, clean = 0, since_one = 1 << 20;
    bool locked = false;
    int blk_n = 0, blk_e = 0;
    long long bits = 0, errors = 0, lost = 0;
    void push(int b);
};

/* The Model_Specific parameters (README.md; the table rafter_params.def). Arrays are kept as
 * given (at ts). */
struct Params {
    std::string corner;
    double ts = 0;
    std::vector<double> ctle_ir, buf_x, buf_y, buf_ir;
    /* the ctle's large-signal curve after ctle_ir (optional, both or neither; empty: none, the
     * linear ctle): piecewise linear through (ctle_x, ctle_y), flat beyond the end knots,
     * y(0) = 0 and slope 1 at 0, so that the small-signal response is ctle_ir's alone */
    std::vector<double> ctle_x, ctle_y;
    /* the ctle's swing-dependent boost (optional, all four or none; empty ctle_env_x: none):
     * ctle_bank the large-swing filters after ctle_ir, each as long as ctle_ir, end to end (at
     * ts); ctle_env_x the envelope's breakpoints, V, one a filter (ctle_ir first), rising;
     * ctle_env_lp and ctle_env_release the envelope detector's time constants, s
     * (FrontEnd::process, rafter_rx.cpp) */
    std::vector<double> ctle_bank, ctle_env_x;
    double ctle_env_lp = 0, ctle_env_release = 0;
    double th_gain = 1;
    std::vector<double> thr, trim_codes, trim_sp;
    double noise_hold = 0, noise_comp = 0;
    double phase = -1;
    double dfe_h1 = 0, dfe_h2 = 0;
    long seed = 0;
    bool has_sampler = false;   // th_gain, thr, trim_codes, trim_sp, noise_* all given
    /* GetWave's decisions (README.md, "AMI_GetWave"): rx the receiver's (1) or the sign's (0);
     * train the logic's training on GetWave's codes; flash2 the second mode asked for; zero_in
     * and live_in the offset and live-ladder calibrations' trims given (-1: the model's own
     * outcome), from trim_i or the string trim; the taps and level in code units (the logic's
     * registers) */
    int rx = 1, train = 1, flash2 = 1;
    std::vector<int> trim;                       // the string trim as given (empty: not given)
    int zero_in[kComparators], live_in[kComparators];
    double dfe_h1_code = 0, dfe_h2_code = 0, dfe_level_code = 2;
    double noise_in = 0;        // GetWave's decisions: rms noise at the ADC input, V (buffer output)
    double jitter_ui = 0;       // GetWave's decisions: rms Gaussian sampling-clock jitter, UI

    /* From the leaves as given (any order). Every name must be in rafter_params.def and given
     * once, with one value (one number, one string; an array's numbers in one string, or one
     * number an atom as check-ami sends them), within the table's bounds. need_sampler: the
     * sample API requires the sampler's parameters too. Throws ParseError naming the
     * parameter. */
    static Params read(const std::vector<Leaf> &leaves, bool need_sampler);
    /* From AMI_Init's string: (rafter_rx (name value)...); another root is refused */
    static Params from_ami_string(const std::string &text);
    /* From a .ami file's text: root rafter_rx; its Model_Specific leaves (ami_leaf_values) */
    static Params from_ami_file_text(const std::string &text, bool need_sampler);
};

/* The buffer's DC transfer: piecewise linear through (buf_x, buf_y), held flat beyond the end
 * knots (the buffer's output is bounded by its curve). */
class Curve {
  public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);
    double operator()(double v) const;
    /* slope at 0: of the segment holding 0, or the central difference at a knot at 0 */
    double slope0() const;
    double min_y() const;
    double max_y() const;

  private:
    std::vector<double> x_, y_;
};

/* Impulse response r (V/V a sample at ts) resampled to the interval si, in the convention of
 * the fit (model/fit.py): r acts on an input that is linear between samples, r[m] = (R((m+1) ts)
 * - 2 R(m ts) + R((m-1) ts)) / ts with R the response to a unit ramp. R is known exactly at the
 * samples of ts (R(n ts) = ts sum_(k<=n) r[k] (n-k)) and is a cubic through four neighbouring
 * samples between them (Catmull-Rom: symmetric in time, so no delay, and exact where R is a
 * straight line); the result is the same second difference of R at si. Its sum is the DC gain
 * (the sums telescope to the slope of R's straight end) and its timing is r's at every si (the
 * area-spreading of the earlier model put the filters si/2 - ts/2 early: 1.3 ps a filter at
 * UI/16). Returns r itself when si == ts; an exact division (si = 2 ts) uses R's samples only. */
std::vector<double> resample_ir(const std::vector<double> &r, double ts, double si);

/* Linear convolution truncated to n_out samples (n_out 0: full length). */
std::vector<double> convolve(const std::vector<double> &a, const std::vector<double> &b,
                             size_t n_out = 0);

/* The front end at one sample interval: ctle_ir (or, if given, the bank of ctle filters
 * weighted by the envelope of the high-frequency swing: ctle_bank, ctle_env_*), then the ctle's
 * curve (if given: ctle_x, ctle_y), then the buffer's DC curve, then buf_ir, streaming (state
 * kept between calls) or over one period of a periodic input. */
class FrontEnd {
  public:
    void setup(const Params &p, double si);
    void reset();
    /* in[n] (pad differential) -> out[n] (buffer output); in and out may be the same array */
    void process(const double *in, double *out, long n);
    /* the steady-state output for a periodic input given over one period (circular filters) */
    std::vector<double> periodic(const std::vector<double> &pad) const;
    /* the small-signal (linear) response at si: ctle_ir * slope0 * buf_ir, V/V a sample */
    const std::vector<double> &linear_ir() const { return lin_; }
    const Curve &curve() const { return curve_; }
    double buf_sum() const;
    double ctle_sum() const;

  private:
    std::vector<double> ctle_, buf_, lin_;
    Curve curve_;
    Curve ctle_curve_;           // the ctle's large-signal curve (0 at 0, slope 1 there)
    bool has_ctle_curve_ = false;
    std::vector<double> hist_in_, hist_mid_;   // the last taps-1 inputs of each filter
    // the swing-dependent boost (empty bank_: none): bank_[0] is ctle_, then ctle_bank's
    // filters, all at si; env_x_ the breakpoints; a_lp_, a_rel_ the detector's poles at si
    void setup_bank(const Params &p, double si);
    void bank_block(const double *ext, double *mid, long m);
    std::vector<std::vector<double>> bank_;
    std::vector<double> env_x_;
    double g0_ = 0, a_lp_ = 0, a_rel_ = 0;
    double lp_ = 0, env_ = 0;                  // the detector's state between calls
};

/* The IBIS-AMI side. */
class AmiRx {
  public:
    /* AMI_Init: impulse_matrix row 0 convolved in place with the linear response; throws
     * ParseError or std::runtime_error with the reason. */
    void init(double *impulse, long row_size, long aggressors, double sample_interval,
              double bit_time, const char *params_in);
    /* AMI_GetWave: wave in place, clock_times (sampling instant - UI/2, IBIS), -1 ended */
    void get_wave(double *wave, long n, double *clock_times);

    std::string params_out;   // kept until the next call or AMI_Close (pyibis-ami reads lazily)
    std::string msg;
    bool ready = false;

  private:
    Params p_;
    FrontEnd fe_;
    double si_ = 0, ui_ = 0, phase_ = 0;
    long long sample_ = 0;        // index of the next input sample since the first call
    long long next_dec_ = 0;      // index n of the next decision, at phase + n UI
    double u_prev_ = 0;           // buffer output of the previous sample (before the DFE)
    double d1_ = 0, d2_ = 0;      // the last two decisions (+-1; 0 before the first)
    int b1_ = 0, b2_ = 0;         // the same as bits (0 before the first), the logic's history
    long long first_dec_ = 0;     // index of the first decision
    /* The output wave is the buffer output less the threshold of each decision's UI
     * (window n: t_n - UI/2 .. t_n + UI/2), fixed when decision n - 1 is made (thr_now()),
     * of the window's bank and history. Windows up to the first decision take the start's. */
    double window_thr(long long m) const;   // V at the buffer output
    double thr_now(long long m) const;      // window m's threshold from the present state
    double ring_thr_[8] = {};
    long long ring_win_[8] = {-1, -1, -1, -1, -1, -1, -1, -1};
    double thr_start_[2] = {0, 0};
    int decide(long long n, double u);   // decision n (+-1) on the buffer output u at its instant
    void draw_jitter();
    // receiver decisions (rx 1): comparators, therm2bin's Gray code decoded as the logic decodes
    // it (gray2bin), the logic's DFE and training (RxLogic, train.h)
    bool rx_ = false;
    void set_levels();                  // level_ from the logic's trims
    double level_[kComparators] = {};   // thr_i + sp_i(trim_i), V at the held node
    double lsb_ = 0;                    // one code (the mean ladder step) at the held node, V
    double held_idle_ = 0;              // the held value with the partner idle, V
    int zero_[kComparators] = {}, live_[kComparators] = {};   // the calibrations' trims
    bool live_ok_ = true;
    std::string cal_note_;              // the calibrations' ends of range, for the message
    RxLogic logic_;
    int wcodes_[16] = {}, wdecs_[16] = {};
    int wfill_ = 0;                     // codes of the present word so far
    int lut_[128] = {};
    double jit_ = 0;                    // jitter of the next decision's instant, s
    std::mt19937_64 rng_, jrng_;        // decision noise; jitter (each seeded from seed)
    std::normal_distribution<double> gauss_{0.0, 1.0}, jgauss_{0.0, 1.0};
  public:
    /* tests: one entry a whole word of the logic (train.h), when set before GetWave */
    void set_trace(std::vector<WordTrace> *t) { logic_.trace = t; }
    const RxLogic &logic() const { return logic_; }
  private:
    Prbs7Check chk_;
};

/* The sample API's model: the bench channel's PRBS7 through the front end into the banks. */
class SampleRx {
  public:
    /* throws with the reason */
    SampleRx(const std::string &ami_path, const std::string &channel_path, int seed);

    int set_trim(int index, int code);
    int set_cal(int cal);
    int set_idle(int idle);
    void next_word(int codes[8]);

    int latency() const { return -cursor_; }
    int sent_bit(long n) const;
    double switch_mv(int index, int code) const;
    int best_trim(int index) const;
    int trim_reachable(int index) const;
    int set_offset_mv(int index, double mv);
    double lsb_mv() const;
    int ls_taps(int nwords, double *h1, double *h2, double *level);

    double phase() const { return phase_; }
    double eye() const { return eye_; }
    const std::vector<double> &held_nf() const { return held_; }
    double held_idle() const { return held_idle_; }
    const std::vector<double> &buffer_period() const { return buf_; }
    double level(int index) const { return level_[index]; }
    double fact(const std::string &name) const;

    std::string error;

  private:
    double sp(int index, int code) const;   // switching point with the offset override, V
    void update_levels();
    int check_index(int index);

    Params p_;
    FrontEnd fe_;
    double ts_ = 0, ui_ = 0;
    std::vector<int> bits_;          // one PRBS7 period
    std::vector<double> held_;       // noise-free held value of each of the 127 hold phases
    std::vector<double> buf_;        // noise-free buffer output over one period, at ts
    double held_idle_ = 0;           // held value with zero differential at the pad
    double phase_ = 0, eye_ = 0;     // hold phase used (s) and the noise-free eye there (V)
    int cursor_ = 0;                 // code m holds at phase + m UI and decides bit m - cursor_
    long long code_ = 0;             // index m of the next code
    int phase_idx_ = 0;              // m mod 127
    int lut_[128];                   // therm2gray of each pattern of a bank's decisions (pins)
    int trim_[kComparators];
    double offset_[kComparators];
    double level_[kComparators];     // decision level of each comparator, V at the held node
    bool cal_ = false, idle_ = false;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

}  // namespace rafter

#endif
