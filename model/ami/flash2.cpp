/* RAFTER model: model/flash2.py in C++ (see flash2.h). Python's integers are unbounded and its
 * >> floors; here every value fits a 64-bit integer (a target is within +-64 codes, a table
 * value within +-1024, so a product before the division is below 2^40) and the divisions floor
 * explicitly, so the results are the Python's bit for bit. */
#include "flash2.h"

#include <cstdlib>
#include <stdexcept>

namespace rafter {
namespace flash2 {

const std::array<int, 32> kUTable = {
    541, 493, 444, 396, 347, 310, 273, 235, 198, 170, 142, 114, 86, 64, 43, 21,
    0, -21, -42, -64, -85, -113, -140, -168, -196, -233, -270, -307, -344, -390, -437, -483,
};

namespace {

// x >> 16 as Python computes it (floor), whatever the sign
long long floor_shift16(long long x) {
    return x >= 0 ? x / 65536 : -((-x + 65535) / 65536);
}

// _div(x, m): x / m for m in 1, 2, 3, floored, as (x R_m) >> 16 (DIV_RECIP)
long long div_m(long long x, int m) {
    static const long long recip[4] = {0, 65536, 32768, 21846};
    return floor_shift16(x * recip[m]);
}

long long iabs(long long x) { return x < 0 ? -x : x; }

}  // namespace

// targets()
std::array<long long, 8> targets(long long level, long long h1, long long h2, int phase) {
    const long long a = iabs(h1), b = iabs(h2);
    const long long lp = level + ((phase & 2) ? h1 : -h1) + ((phase & 1) ? h2 : -h2);
    std::array<long long, 8> t{};
    t[1] = -lp;
    t[2] = -(a + b);
    t[3] = -iabs(a - b);
    t[4] = 0;   // not a target: the spare (second_mode_views sets its view 0)
    t[5] = iabs(a - b);
    t[6] = a + b;
    t[7] = lp;
    return t;
}

// switch_allowed()
bool switch_allowed(long long level, long long h1, long long h2) {
    const long long s = iabs(h1) + iabs(h2);
    return s < 2 * kCode && level > 2 * s;
}

// place()
int place(int k, int z, int live, long long v) {
    if (k == 4 || k < 1 || k > 7)
        throw std::invalid_argument("comparator 4 (the spare) and indices outside 1..7 are not placed");
    if (z < 0 || z > 31 || live < 0 || live > 31) throw std::invalid_argument("trim code outside 0..31");
    const int m = std::abs(4 - k);
    const long long delta = v - static_cast<long long>(k - 4) * kCode;
    const long long w = div_m(delta * (kUTable[live] - kUTable[z]), m);
    const long long ustar = static_cast<long long>(kUTable[z]) * kCode + (k < 4 ? w : -w);
    int best = 0;
    for (int c = 1; c < 32; ++c)
        if (iabs(static_cast<long long>(kUTable[c]) * kCode - ustar) <
            iabs(static_cast<long long>(kUTable[best]) * kCode - ustar))
            best = c;
    return best;
}

// dfe_table()
std::array<int, 4> dfe_table(const std::array<long long, 8> &views, long long h1, long long h2) {
    int ck[9];
    long long cv[9];
    int n = 0;
    ck[n] = 0;
    cv[n++] = kVirtualLo;
    for (int k = 1; k <= 7; ++k)
        if (views[k] != kNone) {
            ck[n] = k;
            cv[n++] = views[k];
        }
    ck[n] = 8;
    cv[n++] = kVirtualHi;
    std::array<int, 4> table{};
    for (int s = 0; s < 4; ++s) {
        const long long t = ((s & 2) ? h1 : -h1) + ((s & 1) ? h2 : -h2);
        int best_k = -1;
        long long best_d = 0;
        for (int i = 0; i < n; ++i) {
            const long long d = iabs(cv[i] - t);
            if (best_k < 0 || d <= best_d) {   // ties to the higher index
                best_k = ck[i];
                best_d = d;
            }
        }
        table[s] = best_k;
    }
    return table;
}

// first_mode_views()
std::array<long long, 8> first_mode_views() {
    std::array<long long, 8> v{};
    v[0] = kNone;
    for (int k = 1; k <= 7; ++k) v[k] = static_cast<long long>(k - 4) * kCode;
    return v;
}

// second_mode_views()
std::array<long long, 8> second_mode_views(long long level, long long h1, long long h2, int phase) {
    std::array<long long, 8> v = targets(level, h1, h2, phase);
    v[0] = kNone;
    v[4] = 0;
    return v;
}

// lms2_sum()
int lms2_sum(const int *codes, const int *decs, int n, int prev1, int prev2, int phase) {
    const int p1 = (phase >> 1) & 1, p2 = phase & 1;
    int s = 0;
    for (int i = 0; i < n; ++i) {
        const int d = decs[i];
        const int d1 = i >= 1 ? decs[i - 1] : prev1;
        const int d2 = i >= 2 ? decs[i - 2] : (i == 1 ? prev1 : prev2);
        if (d == 1 && d1 == p1 && d2 == p2)
            s += codes[i] >= 7 ? 1 : -1;
        else if (d == 0 && d1 != p1 && d2 != p2)
            s += codes[i] >= 1 ? -1 : 1;
    }
    return s;
}

// lms2_update()
void lms2_update(long long taps[3], int s, int phase, int shift) {
    const long long inc = static_cast<long long>(s) * (1LL << (22 - shift));
    taps[0] += inc;
    taps[1] += (phase & 2) ? inc : -inc;
    taps[2] += (phase & 1) ? inc : -inc;
}

}  // namespace flash2
}  // namespace rafter
