/* RAFTER model: the flash's second mode as integer arithmetic, a port of model/flash2.py (its
 * header is the design: why the second mode, its placement, the slicer choice, the switch and the
 * pattern-filtered sign-sign LMS). Each function below has its Python twin named; the numbers are
 * the logic's: taps and targets in the taps' format (signed, 10 fractional bits of a code: 1024 a
 * code), trim codes 0..31, decisions as bits (1 for +1), U_TABLE in 1/1024 of the trim curve's
 * span. tests/test_ami_model.py (test_flash2_port_is_model_flash2) holds every function to its twin
 * on the same inputs.
 */
#ifndef RAFTER_FLASH2_H
#define RAFTER_FLASH2_H

#include <array>
#include <cstdint>

namespace rafter {
namespace flash2 {

constexpr int kCode = 1024;             // CODE: one code in the taps' format
constexpr int kVirtualLo = -4 * kCode;  // VIRTUAL_LO: index 0, code >= 0, always 1
constexpr int kVirtualHi = 4 * kCode;   // VIRTUAL_HI: index 8, code >= 8, never 1
constexpr int kPhaseWords = 64;         // PHASE_WORDS
constexpr int kNone = INT32_MIN;        // a view left out of the choice (Python's None)

// SWITCH_ORDER: the switch's three steps, comparators (1..7) moved together in each
constexpr int kSwitchOrder[3][2] = {{3, 5}, {2, 6}, {1, 7}};

// U_TABLE: the trim DAC's shape (model/flash2.py, from the fits by table_from_fits)
extern const std::array<int, 32> kUTable;

// the second mode's targets of comparators 1..7 (index k; index 0 and 4 unused), taps' format:
// targets(level, h1, h2, phase)
std::array<long long, 8> targets(long long level, long long h1, long long h2, int phase);

// switch_allowed(level, h1, h2)
bool switch_allowed(long long level, long long h1, long long h2);

// place(k, z, live, v): the trim code of comparator k (1..7 but 4) for the target v from its
// offset-calibration trim z and live-ladder trim live; throws std::invalid_argument for k = 4
// or outside 1..7 (the Python raises ValueError)
int place(int k, int z, int live, long long v);

// dfe_table(views, h1, h2): K[s] for s = 2 d[n-1] + d[n-2]; views[k] for k = 1..7 (index 0
// unused), kNone for a view left out
std::array<int, 4> dfe_table(const std::array<long long, 8> &views, long long h1, long long h2);

// first_mode_views(): k - 4 codes
std::array<long long, 8> first_mode_views();

// second_mode_views(level, h1, h2, phase): the targets, the spare (4) at 0
std::array<long long, 8> second_mode_views(long long level, long long h1, long long h2, int phase);

// decide(codes, table, d1, d2) for one code: 1 when code >= table[2 d1 + d2] (the history
// advances in the caller: d2 = d1, d1 = the decision)
inline int decide_one(int code, const std::array<int, 4> &table, int d1, int d2) {
    return code >= table[2 * d1 + d2] ? 1 : 0;
}

// lms2_sum(codes, decs, prev1, prev2, phase): S of one word of n codes (16 in the logic)
int lms2_sum(const int *codes, const int *decs, int n, int prev1, int prev2, int phase);

// lms2_update(taps, s, phase, shift): taps (level, h1, h2) in the accumulators' units (the
// taps' format times 2^12) after the word's update mu S, mu = 2^-shift codes
void lms2_update(long long taps[3], int s, int phase, int shift);

}  // namespace flash2
}  // namespace rafter

#endif
