/* RAFTER model: the logic's training as the model runs it on GetWave's own codes (README.md,
 * "Training"). Two parts:
 *   LmsRef  the first mode's sign-data LMS (rtl/rafter_lms.sv) word by word, a port of
 *           tb/logic_bench.py's LmsRef, which holds the RTL's taps bit for bit: the same
 *           pipeline, the same Q6 errors of samples 14 and 15, the same accumulators;
 *   RxLogic the DFE's choice (flash2::dfe_table of the views), the training sequence
 *           (rtl/rafter_seq.sv with CTRL.flash2: ADAPT, the switch, ADAPT2) and the placement
 *           of the second mode (flash2::place), on the 16 codes and decisions of each word.
 * The offset and live-ladder calibrations' outcomes come in as numbers (rafter_rx.cpp computes
 * them from the model's own curves: GetWave has no idle period to search in).
 */
#ifndef RAFTER_TRAIN_H
#define RAFTER_TRAIN_H

#include <array>
#include <vector>

#include "flash2.h"

namespace rafter {

/* The schedule in words (750 MHz word clocks of 16 decisions), the logic's reset values
 * (rtl/rafter_pkg.sv): CAL_SETTLE 8; ADAPT's flush CAL_SETTLE + 5 words with the LMS off, then
 * LMS_LARGE words at the large shift, then LMS_SMALL words at the small shift (the sequencer
 * goes on in blocks of 256 words until the taps stand still; the model stops at LMS_SMALL: a
 * set number of words), then the words the LMS's pipeline needs to land its last update; the
 * switch's three steps of 2 + CAL_SETTLE + 4 words; ADAPT2's LMS_SMALL words at LMS_STEP[15:12]. */
constexpr int kSettle = 8;                        // CAL_SETTLE
constexpr int kFlushWords = kSettle + 5;          // ADAPT's flush
constexpr int kLmsLargeWords = 1024;              // LMS_LARGE
constexpr int kLmsSmallWords = 2048;              // LMS_SMALL
constexpr int kShiftLarge = 5, kShiftSmall = 10;  // LMS_STEP[3:0], [7:4]
constexpr int kShift2 = 10;                       // LMS_STEP[15:12]
constexpr int kDrainWords = 6;                    // the LMS's pipeline (S1a .. S5)
constexpr int kSwitchStepWords = 2 + kSettle + 4; // leave, trims 2 words later, view CAL_SETTLE + 4 later
constexpr int kAdapt2Words = 2048;                // LMS_SMALL in ADAPT2
constexpr int kPhaseSettle = kSettle + 4;         // words of a phase without update
constexpr int kLevelReset = 2048;                 // LEVEL's reset: 2 codes
/* the words from the first whole word to the trained receiver */
constexpr int kTrainWords = 5181;   // model/fit.py reads this number (Ignore_Bits)
static_assert(kTrainWords == kFlushWords + kLmsLargeWords + kLmsSmallWords + kDrainWords +
                                 3 * kSwitchStepWords + kAdapt2Words,
              "kTrainWords is the schedule's sum");

/* tb/logic_bench.py LmsRef: one rising edge of the word clock a step (see there and
 * rtl/rafter_lms.sv). Taps in the taps' format (level, h1, h2: index 0, 1, 2). */
class LmsRef {
  public:
    explicit LmsRef(long long level = kLevelReset, long long h1 = 0, long long h2 = 0);
    // the inputs before the edge: en, shift, the codes at positions 14 and 15 of this word
    // (word_i), the decisions dec_i[15:12] of the word two words back; no register write and
    // no reset (the model never writes a tap during training)
    void step(int en, int shift, int code14, int code15, int dec);
    std::array<long long, 3> taps() const;   // signed 16-bit values
    // the 28-bit accumulators (tap x 2^12 + the low 12 bits), signed, the pending carry added
    std::array<long long, 3> accumulators() const;

  private:
    struct Stage {
        long long e0, e1;
        int g0, g1, sh;
        bool valid;
    };
    long long hi_[3], lo_[3], cy_[3], inc_[3];
    int ena_ = 0, enb_ = 0;
    int en_[6] = {0, 0, 0, 0, 0, 0};
    int cd0_[2] = {0, 0}, cd1_[2] = {0, 0};
    Stage stage_[4];
};

/* What the logic holds for one word (GetWave's trace, tests/test_ami_model.py replays it). */
struct WordTrace {
    long long word;             // whole words since the first
    int state;                  // RxLogic::State during the word
    int phase;                  // the LMS's pattern phase (second mode)
    int upd;                    // ADAPT2: this word's S updated the taps
    int codes[16], decs[16];    // the word's codes and decisions
    int trims[14];              // the trims in force during the word
    int table[4];               // the DFE's K per history during the word
    long long views[8];         // V_1..V_7 during the word (flash2::kNone: out of the choice)
    long long taps[3];          // level, h1, h2 after the word (taps' format)
    long long acc[3];           // the second mode's accumulators after the word
    int s;                      // ADAPT2: the word's S (lms2_sum)
};

class RxLogic {
  public:
    enum State { Flush = 0, Lms1 = 1, Drain = 2, Switch = 3, Adapt2 = 4, Trained1 = 5, Trained2 = 6 };

    struct Config {
        bool train = true;      // the training sequence; false: decide with the taps given
        bool flash2 = true;     // the second mode asked for (CTRL.flash2; with train false: force2)
        bool live_ok = true;    // the live-ladder calibration ended inside the trims' range
        int zero[14] = {};      // the offset calibration's trims (index as trim_o)
        int live[14] = {};      // the live-ladder calibration's trims
        long long level = kLevelReset, h1 = 0, h2 = 0;   // the taps at the start (taps' format)
    };

    void start(const Config &c);
    /* one whole word: its 16 codes and the DFE's decisions (0/1), index 0 the oldest, decided
     * with table(); afterwards trims() and table() are those of the next word */
    void word(const int codes[16], const int decs[16]);

    const std::array<int, 14> &trims() const { return trims_; }
    const std::array<int, 4> &table() const { return table_; }
    std::array<long long, 3> taps() const;   // level, h1, h2 in use (taps' format)
    int mode() const { return mode_; }       // 1 or 2
    bool refused() const { return refused_; }
    State state() const { return state_; }
    int phase() const { return phase_; }
    long long words() const { return w_; }
    std::vector<WordTrace> *trace = nullptr;   // if set, one entry a word

  private:
    void update_views();   // views_, table_ and trims_ for the next word
    void place_all(const std::array<long long, 8> &tg, const bool moved[8]);

    Config cfg_;
    LmsRef lms_;
    State state_ = Flush;
    long long w_ = 0;                 // whole words fed
    long long t_state_ = 0;           // words in the state
    int mode_ = 1;
    bool refused_ = false;
    int phase_ = 0;
    long long acc_[3] = {0, 0, 0};    // the second mode's accumulators (taps x 2^12)
    long long fixed_[3] = {0, 0, 0};  // taps standing still (SWITCH, trained, or given)
    int dec_hist_[2] = {0, 0};        // dec_i[15:12] of the last two words (LmsRef's input)
    int prev1_ = 0, prev2_ = 0;       // the last two decisions before this word
    int step_ = 0;                    // the switch's step 0..2
    bool moved_[8] = {};              // comparators k at their second-mode targets
    bool out_[8] = {};                // comparators k out of the choice (moving)
    std::array<int, 14> trims_{};
    std::array<int, 4> table_{};
    std::array<long long, 8> views_{};
};

}  // namespace rafter

#endif
