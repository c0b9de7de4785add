/* RAFTER model: the logic's training on GetWave's codes (see train.h). */
#include "train.h"

#include <algorithm>

namespace rafter {

namespace {

// _wrap(x, bits) of tb/logic_bench.py: x as a two's complement number of that width
long long wrap(long long x, int bits) {
    const long long m = (1LL << bits) - 1;
    x &= m;
    return (x >> (bits - 1)) ? x - (1LL << bits) : x;
}

// x >> n as Python computes it (floor) for either sign
long long asr(long long x, int n) {
    const long long d = 1LL << n;
    return x >= 0 ? x / d : -((-x + d - 1) / d);
}

// dec_i[15:12] of a word's decisions: bit 3 position 15 .. bit 0 position 12
int dec_nibble(const int decs[16]) {
    return (decs[15] << 3) | (decs[14] << 2) | (decs[13] << 1) | decs[12];
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// LmsRef (tb/logic_bench.py), line for line
// ---------------------------------------------------------------------------------------------
LmsRef::LmsRef(long long level, long long h1, long long h2) {
    const long long t[3] = {level, h1, h2};
    for (int k = 0; k < 3; ++k) {
        hi_[k] = (t[k] & 0xFFFF) >> 2;
        lo_[k] = (t[k] & 3) << 12;
        cy_[k] = inc_[k] = 0;
    }
    for (Stage &s : stage_) s = Stage{0, 0, 0, 0, 0, false};
}

std::array<long long, 3> LmsRef::taps() const {
    std::array<long long, 3> t{};
    for (int k = 0; k < 3; ++k) t[k] = wrap(((hi_[k] << 2) | (lo_[k] >> 12)) & 0xFFFF, 16);
    return t;
}

std::array<long long, 3> LmsRef::accumulators() const {
    std::array<long long, 3> a{};
    for (int k = 0; k < 3; ++k) a[k] = wrap(((hi_[k] + cy_[k]) << 14) + lo_[k], 28);
    return a;
}

void LmsRef::step(int en, int shift, int code14, int code15, int dec) {
    bool any_en = false;
    for (int v : en_) any_en = any_en || v;
    if (!(en || ena_ || enb_ || any_en)) return;   // the gated clock is off
    const std::array<long long, 3> tap = taps();
    long long t6[3];
    for (int k = 0; k < 3; ++k) t6[k] = asr(tap[k], 4) + ((tap[k] >> 3) & 1);
    // S4 from S3
    long long inc_d[3] = {0, 0, 0};
    const Stage &s3 = stage_[3];
    if (en_[3] && s3.valid) {
        for (int k = 0; k < 3; ++k) {
            const int sa = (s3.g0 >> (2 - k)) & 1, sb = (s3.g1 >> (2 - k)) & 1;
            long long v = sa == sb ? s3.e0 + s3.e1 : s3.e0 - s3.e1;
            v = wrap(sa ? v : -v, 16);
            v = v * (1LL << (11 - (std::max(s3.sh, 5) - 5)));
            const long long top = asr(tap[k], 14) & 3;
            const bool hold = (top == 1 && v >= 0) || (top == 2 && v < 0);
            inc_d[k] = hold ? 0 : v;
        }
    }
    // S5
    long long hi_d[3], lo_d[3], cy_d[3];
    for (int k = 0; k < 3; ++k) {
        const long long u = inc_[k] & ((1LL << 27) - 1);
        const long long l = lo_[k] + (u & 0x3FFF);
        lo_d[k] = l & 0x3FFF;
        cy_d[k] = l >> 14;
        hi_d[k] = (hi_[k] + wrap(u >> 14, 13) + cy_[k]) & 0x3FFF;
    }
    // S1a: the errors of this clock's samples
    const int signs[2] = {dec & 7, (dec >> 1) & 7};
    long long errs[2];
    for (int j = 0; j < 2; ++j) {
        const int d = (signs[j] >> 2) & 1 ? 1 : -1;
        const int d1 = (signs[j] >> 1) & 1 ? 1 : -1;
        const int d2 = signs[j] & 1 ? 1 : -1;
        errs[j] = wrap(64LL * cd1_[j] - 224 - d * t6[0] - d1 * t6[1] - d2 * t6[2], 14);
    }
    for (int i = 3; i > 0; --i) stage_[i] = stage_[i - 1];
    stage_[0] = Stage{errs[0], errs[1], signs[0], signs[1], shift, true};
    const int en0 = (en && ena_ && enb_) ? 1 : 0;
    for (int i = 5; i > 0; --i) en_[i] = en_[i - 1];
    en_[0] = en0;
    enb_ = ena_;
    ena_ = en ? 1 : 0;
    cd1_[0] = cd0_[0];
    cd1_[1] = cd0_[1];
    cd0_[0] = code14;
    cd0_[1] = code15;
    for (int k = 0; k < 3; ++k) {
        inc_[k] = inc_d[k];
        hi_[k] = hi_d[k];
        lo_[k] = lo_d[k];
        cy_[k] = cy_d[k];
    }
}

// ---------------------------------------------------------------------------------------------
// RxLogic
// ---------------------------------------------------------------------------------------------
void RxLogic::start(const Config &c) {
    cfg_ = c;
    lms_ = LmsRef(c.level, c.h1, c.h2);
    w_ = t_state_ = 0;
    refused_ = false;
    phase_ = 0;
    step_ = 0;
    dec_hist_[0] = dec_hist_[1] = 0;
    prev1_ = prev2_ = 0;
    for (int k = 0; k < 8; ++k) moved_[k] = out_[k] = false;
    fixed_[0] = c.level;
    fixed_[1] = c.h1;
    fixed_[2] = c.h2;
    for (int k = 0; k < 3; ++k) acc_[k] = fixed_[k] * 4096;
    if (c.train) {
        state_ = Flush;
        mode_ = 1;
    } else if (c.flash2 && c.live_ok) {
        state_ = Trained2;   // CTRL.force2: the second mode at once, the taps as given
        mode_ = 2;
    } else {
        state_ = Trained1;
        mode_ = 1;
        refused_ = c.flash2;   // asked for, but the live-ladder calibration failed
    }
    update_views();
}

std::array<long long, 3> RxLogic::taps() const {
    switch (state_) {
    case Flush:
    case Lms1:
    case Drain:
        return lms_.taps();
    case Adapt2:
    case Trained2:
        return {asr(acc_[0], 12), asr(acc_[1], 12), asr(acc_[2], 12)};
    default:
        return {fixed_[0], fixed_[1], fixed_[2]};
    }
}

void RxLogic::place_all(const std::array<long long, 8> &tg, const bool moved[8]) {
    for (int bank = 0; bank < 2; ++bank)
        for (int k = 1; k <= 7; ++k) {
            const int i = bank * 7 + k - 1;
            trims_[i] = (k != 4 && moved[k]) ? flash2::place(k, cfg_.zero[i], cfg_.live[i], tg[k])
                                             : cfg_.zero[i];
        }
}

void RxLogic::update_views() {
    const std::array<long long, 3> t = taps();
    if (state_ == Adapt2 || state_ == Trained2) {
        views_ = flash2::second_mode_views(t[0], t[1], t[2], phase_);
        bool all[8] = {false, true, true, true, false, true, true, true};
        place_all(views_, all);
    } else if (state_ == Switch) {
        // the taps stand still; the targets of phase 0
        const std::array<long long, 8> tg = flash2::targets(t[0], t[1], t[2], 0);
        const std::array<long long, 8> first = flash2::first_mode_views();
        views_[0] = flash2::kNone;
        for (int k = 1; k <= 7; ++k)
            views_[k] = out_[k] ? flash2::kNone : (moved_[k] ? tg[k] : first[k]);
        place_all(tg, moved_);
    } else {
        views_ = flash2::first_mode_views();
        bool none[8] = {};
        place_all(views_, none);
    }
    table_ = flash2::dfe_table(views_, t[1], t[2]);
}

void RxLogic::word(const int codes[16], const int decs[16]) {
    WordTrace tr{};
    if (trace) {
        tr.word = w_;
        tr.state = state_;
        tr.phase = phase_;
        for (int j = 0; j < 16; ++j) {
            tr.codes[j] = codes[j];
            tr.decs[j] = decs[j];
        }
        for (int i = 0; i < 14; ++i) tr.trims[i] = trims_[i];
        for (int s = 0; s < 4; ++s) tr.table[s] = table_[s];
        for (int k = 0; k < 8; ++k) tr.views[k] = views_[k];
    }
    ++t_state_;
    switch (state_) {
    case Flush:
    case Lms1:
    case Drain: {
        const int en = state_ == Lms1 ? 1 : 0;
        const int shift = (state_ == Lms1 && t_state_ <= kLmsLargeWords) ? kShiftLarge : kShiftSmall;
        lms_.step(en, shift, codes[14], codes[15], dec_hist_[1]);
        if (state_ == Flush && t_state_ == kFlushWords) {
            state_ = Lms1;
            t_state_ = 0;
        } else if (state_ == Lms1 && t_state_ == kLmsLargeWords + kLmsSmallWords) {
            state_ = Drain;
            t_state_ = 0;
        } else if (state_ == Drain && t_state_ == kDrainWords) {
            const std::array<long long, 3> t = lms_.taps();
            for (int k = 0; k < 3; ++k) fixed_[k] = t[k];
            t_state_ = 0;
            if (cfg_.flash2 && cfg_.live_ok && flash2::switch_allowed(t[0], t[1], t[2])) {
                state_ = Switch;
                step_ = 0;
                for (int k : flash2::kSwitchOrder[0]) out_[k] = true;
            } else {
                state_ = Trained1;
                refused_ = cfg_.flash2;
            }
        }
        break;
    }
    case Switch: {
        if (t_state_ == 2) {
            for (int k : flash2::kSwitchOrder[step_]) moved_[k] = true;   // the trims change
        } else if (t_state_ == kSwitchStepWords) {
            for (int k : flash2::kSwitchOrder[step_]) out_[k] = false;    // back in the choice
            t_state_ = 0;
            if (++step_ == 3) {
                state_ = Adapt2;
                mode_ = 2;
                phase_ = 0;
                const std::array<long long, 3> a = lms_.accumulators();
                for (int k = 0; k < 3; ++k) acc_[k] = a[k];
            } else {
                for (int k : flash2::kSwitchOrder[step_]) out_[k] = true;
            }
        }
        break;
    }
    case Adapt2: {
        // this word's phase and whether its S updates (the first kPhaseSettle words of a
        // phase take none: the error slicers' trims on their way)
        const long long in = t_state_ - 1;
        const bool upd = in % flash2::kPhaseWords >= kPhaseSettle;
        if (upd) {
            const int s = flash2::lms2_sum(codes, decs, 16, prev1_, prev2_, phase_);
            flash2::lms2_update(acc_, s, phase_, kShift2);
            tr.s = s;
        }
        tr.upd = upd ? 1 : 0;
        if (t_state_ == kAdapt2Words) {
            state_ = Trained2;
            t_state_ = 0;
        }
        phase_ = static_cast<int>((t_state_ / flash2::kPhaseWords) & 3);
        break;
    }
    case Trained2:
        // the phase goes on (the placement follows it); the taps stand still
        phase_ = static_cast<int>((t_state_ / flash2::kPhaseWords) & 3);
        break;
    case Trained1:
        break;
    }
    dec_hist_[1] = dec_hist_[0];
    dec_hist_[0] = dec_nibble(decs);
    prev1_ = decs[15];
    prev2_ = decs[14];
    ++w_;
    update_views();
    if (trace) {
        const std::array<long long, 3> t = taps();
        for (int k = 0; k < 3; ++k) {
            tr.taps[k] = t[k];
            tr.acc[k] = acc_[k];
        }
        trace->push_back(tr);
    }
}

}  // namespace rafter
