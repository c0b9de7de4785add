/* RAFTER model: the receiver class (see rafter_rx.h and README.md). */
#include "rafter_rx.h"

#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace rafter {

namespace {

std::string fmt(double v) {
    std::ostringstream o;
    o.precision(6);
    o << v;
    return o.str();
}

std::string read_file(const std::string &path) {
    // a folder opens as an ifstream on Linux and reads as empty: say so instead (open with
    // O_DIRECTORY succeeds only on a folder; std::filesystem would bind stat of glibc 2.33)
    const int fd = ::open(path.c_str(), O_RDONLY | O_DIRECTORY);
    if (fd >= 0) {
        ::close(fd);
        throw std::runtime_error(path + " is a folder, not a file");
    }
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::ostringstream s;
    s << in.rdbuf();
    if (in.bad()) throw std::runtime_error("cannot read " + path);
    return s.str();
}

long long pmod(long long a, long long m) {
    long long r = a % m;
    return r < 0 ? r + m : r;
}

/* linear interpolation of a periodic sequence at fractional index x */
double interp_periodic(const std::vector<double> &v, double x) {
    const long long n = static_cast<long long>(v.size());
    double fl = std::floor(x);
    double f = x - fl;
    long long i = pmod(static_cast<long long>(fl), n);
    long long j = (i + 1) % n;
    return v[i] * (1.0 - f) + v[j] * f;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// PRBS7 and therm2bin
// ---------------------------------------------------------------------------------------------
std::vector<int> prbs7_period(unsigned seed) {
    unsigned r = seed & 0x7F;
    if (r == 0) throw std::runtime_error("PRBS7 seed must be nonzero");
    std::vector<int> out;
    out.reserve(kPrbsPeriod);
    for (int i = 0; i < kPrbsPeriod; ++i) {
        unsigned nw = ((r >> 6) ^ (r >> 5)) & 1u;
        r = ((r << 1) | nw) & 0x7Fu;
        out.push_back(static_cast<int>(nw));
    }
    return out;
}

int therm2gray(const int c[9]) {
    int x[9];
    x[0] = 1;
    x[8] = 0;
    for (int k = 1; k <= 7; ++k) x[k] = c[k] ? 1 : 0;
    int t[8];
    for (int k = 1; k <= 7; ++k) t[k] = (x[k - 1] + x[k] + x[k + 1]) >= 2 ? 1 : 0;
    int g2 = t[4];
    int g1 = t[2] & !t[6];
    int g0 = (t[1] & !t[3]) | (t[5] & !t[7]);
    return (g2 << 2) | (g1 << 1) | g0;
}

int gray2bin(int g) {
    const int n2 = (g >> 2) & 1;
    const int n1 = n2 ^ ((g >> 1) & 1);
    const int n0 = n1 ^ (g & 1);
    return (n2 << 2) | (n1 << 1) | n0;
}

void Prbs7Check::push(int b) {
    b = b ? 1 : 0;
    const int pred = static_cast<int>(((hist >> 5) ^ (hist >> 6)) & 1u);   // bit n-6 ^ bit n-7
    if (!locked) {
        if (have >= 7) clean = pred == b ? clean + 1 : 0;
        since_one = b ? 0 : since_one + 1;
        hist = ((hist << 1) | static_cast<unsigned>(b)) & 0x7Fu;
        ++have;
        if (clean >= 32 && since_one < 32) {   // two clean words, a 1 among them
            locked = true;
            blk_n = blk_e = 0;
        }
        return;
    }
    hist = ((hist << 1) | static_cast<unsigned>(pred)) & 0x7Fu;   // the reference runs on its own
    const int e = pred != b ? 1 : 0;
    ++bits;
    errors += e;
    blk_e += e;
    if (++blk_n == 16) {
        if (blk_e > 4) {   // the checker's loss rule (rtl/rafter_prbs_chk.sv LossErrors)
            locked = false;
            ++lost;
            have = clean = 0;
            since_one = 1 << 20;
        }
        blk_n = blk_e = 0;
    }
}

namespace {

/* switching point of comparator index at a trim code (V): linear between trim_codes */
double switch_point(const Params &p, int index, double code) {
    const std::vector<double> &tc = p.trim_codes;
    const size_t K = tc.size();
    const double *row = p.trim_sp.data() + static_cast<size_t>(index) * K;
    size_t s = 0;
    while (s + 2 < K && code > tc[s + 1]) ++s;
    const double f = (code - tc[s]) / (tc[s + 1] - tc[s]);
    return row[s] + f * (row[s + 1] - row[s]);
}

/* one code of the banks, V at the held node: the mean threshold step of both banks */
double mean_step(const Params &p) {
    return 0.5 * ((p.thr[6] - p.thr[0]) / 6.0 + (p.thr[13] - p.thr[7]) / 6.0);
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------------------------
namespace {

enum class Kind { Label, Scalar, Array };
enum class Type { Float, Integer, String };

/* One line of rafter_params.def. */
struct ParamDef {
    const char *name;
    Type type;
    Kind kind;
    int need;          // 2 always, 1 the sample API (and AMI_Init if any sampler parameter), 0 optional
    double deflt;
    double lo, hi;     // closed bounds of the value, or of each number of an array
};

#define RAFTER_PARAM(name, type, usage, kind, need, deflt, lo, hi, desc) \
    {#name, Type::type, Kind::kind, need, deflt, lo, hi},
const ParamDef kParams[] = {
#include "rafter_params.def"
};
#undef RAFTER_PARAM

/* Reserved parameters that RAFTER's .ami declares (all Usage Info, so a simulator does not send
 * them; if one does, AMI_Init ignores it rather than calling it unknown). */
const char *const kReserved[] = {"AMI_Version",        "Init_Returns_Impulse", "GetWave_Exists",
                                 "Max_Init_Aggressors", "Ignore_Bits",          "Rx_Noise",
                                 "Rx_Receiver_Sensitivity"};

const ParamDef *find_def(const std::string &name) {
    for (const ParamDef &d : kParams)
        if (name == d.name) return &d;
    return nullptr;
}

bool is_reserved(const std::string &name) {
    for (const char *r : kReserved)
        if (name == r) return true;
    return false;
}

std::string fmt10(double v) {
    std::ostringstream o;
    o.precision(10);
    o << v;
    return o.str();
}

std::string bounds_text(const ParamDef &d) {
    return fmt10(d.lo) + " .. " + fmt10(d.hi);
}

/* the numbers of a parameter: one atom holding them all, or (check-ami) one number an atom; a
 * leaf of several atoms of which one holds more than one number is several values (e.g. three
 * quoted strings) and is refused */
std::vector<double> leaf_numbers(const ParamDef &d, const std::vector<std::string> &atoms) {
    const std::string name = d.name;
    if (atoms.empty()) throw ParseError("parameter " + name + " has no value");
    std::vector<double> v;
    if (atoms.size() == 1) {
        v = parse_numbers(atoms[0], "parameter " + name);
    } else {
        for (const std::string &a : atoms) {
            std::vector<double> one = parse_numbers(a, "parameter " + name);
            if (one.size() != 1)
                throw ParseError("parameter " + name + " has " + std::to_string(atoms.size()) +
                                 " values, one of them '" + a.substr(0, 40) +
                                 (a.size() > 40 ? "...'" : "'") +
                                 " of several numbers: give one string of numbers");
            v.push_back(one[0]);
        }
    }
    if (v.empty()) throw ParseError("parameter " + name + " is empty");
    if (d.kind == Kind::Scalar && v.size() != 1)
        throw ParseError("parameter " + name + " needs one number, got " + std::to_string(v.size()));
    for (size_t i = 0; i < v.size(); ++i) {
        const std::string which = d.kind == Kind::Array ? " number " + std::to_string(i) : "";
        if (!(v[i] >= d.lo && v[i] <= d.hi)) {
            throw ParseError("parameter " + name + which + " = " + fmt10(v[i]) +
                             " is out of its range " + bounds_text(d) + " (model/ami/rafter_params.def)");
        }
        if (d.type == Type::Integer && v[i] != std::floor(v[i]))
            throw ParseError("parameter " + name + which + " = " + fmt(v[i]) + " is not an integer");
    }
    return v;
}

}  // namespace

Params Params::read(const std::vector<Leaf> &leaves, bool need_sampler) {
    // every name known and given once
    std::vector<const Leaf *> given(sizeof(kParams) / sizeof(kParams[0]), nullptr);
    for (const Leaf &l : leaves) {
        const ParamDef *d = find_def(l.name);
        if (!d) throw ParseError("parameter " + l.name + " is unknown (not in model/ami/rafter_params.def)");
        const size_t k = static_cast<size_t>(d - kParams);
        if (given[k]) throw ParseError("parameter " + l.name + " is given twice");
        given[k] = &l;
    }
    auto leaf = [&](const char *name) -> const Leaf * {
        return given[static_cast<size_t>(find_def(name) - kParams)];
    };
    const char *sampler[] = {"th_gain", "thr", "trim_codes", "trim_sp", "noise_hold", "noise_comp"};
    bool any_sampler = false;
    for (const char *n : sampler) any_sampler = any_sampler || leaf(n);
    const bool with_sampler = need_sampler || any_sampler;

    Params p;
    auto num = [&](const char *name) -> double {
        const ParamDef &d = *find_def(name);
        const Leaf *l = leaf(name);
        if (!l) {
            if (d.need == 2 || (d.need == 1 && with_sampler))
                throw ParseError(std::string("parameter ") + name + " is missing");
            return d.deflt;
        }
        return leaf_numbers(d, l->values)[0];
    };
    auto arr = [&](const char *name) -> std::vector<double> {
        const ParamDef &d = *find_def(name);
        const Leaf *l = leaf(name);
        if (!l) {
            if (d.need == 2 || (d.need == 1 && with_sampler))
                throw ParseError(std::string("parameter ") + name + " is missing");
            return {};
        }
        return leaf_numbers(d, l->values);
    };
    if (const Leaf *l = leaf("corner")) {
        // one string, or (check-ami, which splits an unquoted value into words and quotes each)
        // one word an atom, joined by blanks; several atoms of which one has a blank are
        // several strings, refused
        const std::vector<std::string> &a = l->values;
        if (a.empty()) throw ParseError("parameter corner has no value");
        for (size_t i = 0; a.size() > 1 && i < a.size(); ++i)
            if (a[i].empty() || a[i].find_first_of(" \t\r\n") != std::string::npos)
                throw ParseError("parameter corner has " + std::to_string(a.size()) +
                                 " values, one of them '" + a[i].substr(0, 40) +
                                 "' not one word: give one string");
        for (size_t i = 0; i < a.size(); ++i) p.corner += (i ? " " : "") + a[i];
    }
    p.ts = num("ts");
    p.ctle_ir = arr("ctle_ir");
    p.buf_x = arr("buf_x");
    p.buf_y = arr("buf_y");
    p.buf_ir = arr("buf_ir");
    if (p.buf_x.size() != p.buf_y.size())
        throw ParseError("parameters buf_x and buf_y differ in length");
    if (p.buf_x.size() < 2) throw ParseError("parameter buf_x needs at least two knots");
    for (size_t i = 1; i < p.buf_x.size(); ++i)
        if (!(p.buf_x[i] > p.buf_x[i - 1])) throw ParseError("parameter buf_x must be strictly rising");
    if (!(p.buf_x.front() <= 0 && p.buf_x.back() >= 0))
        throw ParseError("parameter buf_x must span 0 (the small-signal gain is the slope at 0)");
    // an optional array given as an empty string (as model/fit.py writes an absent one) or with
    // no value at all (check-ami reads an empty string as an empty list and passes `(name )`):
    // absent
    auto present = [&](const char *name) {
        const Leaf *l = leaf(name);
        return l && !l->values.empty() &&
               !(l->values.size() == 1 &&
                 l->values[0].find_first_not_of(" \t\r\n") == std::string::npos);
    };
    if (present("ctle_x") || present("ctle_y")) {
        // the ctle's large-signal curve: identity at 0 (value 0, slope 1), so that Init's
        // linear response and the small-signal gain stay ctle_ir's
        if (!present("ctle_x") || !present("ctle_y"))
            throw ParseError("parameters ctle_x and ctle_y: one is given without the other");
        p.ctle_x = arr("ctle_x");
        p.ctle_y = arr("ctle_y");
        if (p.ctle_x.size() != p.ctle_y.size()) throw ParseError("parameters ctle_x and ctle_y differ in length");
        if (p.ctle_x.size() < 2) throw ParseError("parameter ctle_x needs at least two knots");
        for (size_t i = 1; i < p.ctle_x.size(); ++i)
            if (!(p.ctle_x[i] > p.ctle_x[i - 1])) throw ParseError("parameter ctle_x must be strictly rising");
        if (!(p.ctle_x.front() < 0 && p.ctle_x.back() > 0))
            throw ParseError("parameter ctle_x must span 0 on both sides");
        Curve c(p.ctle_x, p.ctle_y);
        if (!(std::fabs(c(0.0)) <= 1e-9 && std::fabs(c.slope0() - 1.0) <= 1e-6))
            throw ParseError("parameters ctle_x, ctle_y: the ctle curve must pass 0 with slope 1 (it is " +
                             fmt(c(0.0)) + " V at 0, slope " + fmt(c.slope0()) + ")");
    }
    p.ctle_env_lp = num("ctle_env_lp");
    p.ctle_env_release = num("ctle_env_release");
    if (present("ctle_bank") || present("ctle_env_x")) {
        // the ctle's swing-dependent boost (FrontEnd::process): the bank, its breakpoints and
        // both time constants, or none
        if (!present("ctle_bank") || !present("ctle_env_x"))
            throw ParseError("parameters ctle_bank and ctle_env_x: one is given without the other");
        p.ctle_bank = arr("ctle_bank");
        p.ctle_env_x = arr("ctle_env_x");
        const size_t L = p.ctle_ir.size();
        if (p.ctle_bank.size() % L != 0)
            throw ParseError("parameter ctle_bank must hold whole filters of ctle_ir's " +
                             std::to_string(L) + " taps");
        if (p.ctle_env_x.size() != p.ctle_bank.size() / L + 1)
            throw ParseError("parameter ctle_env_x needs one breakpoint a filter (ctle_ir and ctle_bank's " +
                             std::to_string(p.ctle_bank.size() / L) + ")");
        for (size_t i = 1; i < p.ctle_env_x.size(); ++i)
            if (!(p.ctle_env_x[i] > p.ctle_env_x[i - 1]))
                throw ParseError("parameter ctle_env_x must be strictly rising");
        if (!(p.ctle_env_lp > 0) || !(p.ctle_env_release > 0))
            throw ParseError("parameters ctle_env_lp and ctle_env_release must be above 0 with ctle_bank");
    }
    double s = 0;
    for (double v : p.buf_ir) s += v;
    if (!(std::fabs(s - 1.0) <= 1e-3))
        throw ParseError("parameter buf_ir sums to " + fmt(s) + ", not 1 (the DC curve holds the gain)");
    p.phase = num("phase");
    // a DFE tap is a part of the buffer's output: at most its output range
    double yr = 0;
    for (double v : p.buf_y) yr = std::max(yr, std::fabs(v));
    p.dfe_h1 = num("dfe_h1");
    p.dfe_h2 = num("dfe_h2");
    if (std::fabs(p.dfe_h1) > yr)
        throw ParseError("parameter dfe_h1 = " + fmt(p.dfe_h1) + " V is more than the buffer's output range max |buf_y| = " + fmt(yr) + " V");
    if (std::fabs(p.dfe_h2) > yr)
        throw ParseError("parameter dfe_h2 = " + fmt(p.dfe_h2) + " V is more than the buffer's output range max |buf_y| = " + fmt(yr) + " V");
    p.seed = static_cast<long>(num("seed"));

    if (with_sampler) {
        p.th_gain = num("th_gain");
        p.thr = arr("thr");
        if (p.thr.size() != kComparators) throw ParseError("parameter thr needs 14 values");
        p.trim_codes = arr("trim_codes");
        const size_t k = p.trim_codes.size();
        if (k < 2) throw ParseError("parameter trim_codes needs at least codes 0 and 31");
        for (size_t i = 0; i < k; ++i)
            if (p.trim_codes[i] != std::floor(p.trim_codes[i]))
                throw ParseError("parameter trim_codes number " + std::to_string(i) + " = " +
                                 fmt10(p.trim_codes[i]) + " is not an integer");
        for (size_t i = 1; i < k; ++i)
            if (!(p.trim_codes[i] > p.trim_codes[i - 1])) throw ParseError("parameter trim_codes must be rising");
        if (p.trim_codes.front() != 0 || p.trim_codes.back() != kTrimMax)
            throw ParseError("parameter trim_codes must start at 0 and end at 31");
        p.trim_sp = arr("trim_sp");
        if (p.trim_sp.size() != kComparators * k)
            throw ParseError("parameter trim_sp needs 14 x " + std::to_string(k) + " values");
        p.noise_hold = num("noise_hold");
        p.noise_comp = num("noise_comp");
        p.has_sampler = true;
    }

    // GetWave's receiver decisions and its error-rate settings
    p.noise_in = num("noise_in");
    p.jitter_ui = num("jitter_ui");
    p.dfe_h1_code = num("dfe_h1_code");
    p.dfe_h2_code = num("dfe_h2_code");
    p.dfe_level_code = num("dfe_level_code");
    p.rx = static_cast<int>(num("rx"));
    p.train = static_cast<int>(num("train"));
    p.flash2 = static_cast<int>(num("flash2"));
    bool any_trim_i = false;
    for (int i = 0; i < kComparators; ++i) {
        const std::string ti = "trim_" + std::to_string(i), li = "live_" + std::to_string(i);
        p.zero_in[i] = static_cast<int>(num(ti.c_str()));
        p.live_in[i] = static_cast<int>(num(li.c_str()));
        any_trim_i = any_trim_i || p.zero_in[i] >= 0;
    }
    // trim given as an empty string (a .ami that declares it without codes): trim_0 .. trim_13
    if (present("trim")) {
        std::vector<double> t = arr("trim");
        if (t.size() != kComparators) throw ParseError("parameter trim needs 14 codes");
        for (double c : t) {
            if (c != std::floor(c)) throw ParseError("parameter trim: codes must be integers 0..31");
            p.trim.push_back(static_cast<int>(c));
        }
        if (any_trim_i)
            throw ParseError("parameter trim and trim_0 .. trim_13 are both given: give the trims in one form");
        for (int i = 0; i < kComparators; ++i) p.zero_in[i] = p.trim[static_cast<size_t>(i)];
    }
    const bool code_taps = p.dfe_h1_code != 0 || p.dfe_h2_code != 0;
    if (p.rx == 1) {
        if (!p.has_sampler)
            throw ParseError("parameter rx = 1 (the receiver's decisions) needs the sampler's parameters (th_gain, thr, trim_codes, trim_sp, noise_hold, noise_comp); rx = 0 decides by the sign");
        if (p.dfe_h1 != 0 || p.dfe_h2 != 0)
            throw ParseError("parameter rx = 1: the receiver's taps are dfe_h1_code, dfe_h2_code (code units): dfe_h1 and dfe_h2 (V) must be 0");
    } else {
        // the sign decisions use no trim (the trims given are not read) and the volt taps
        if (code_taps)
            throw ParseError("parameters dfe_h1_code and dfe_h2_code need the receiver's decisions (rx = 1): nonzero with rx = 0");
    }
    return p;
}

Params Params::from_ami_string(const std::string &text) {
    Node root = parse_tree(text);
    if (root.name != "rafter_rx")
        throw ParseError("parameter tree: root (" + root.name.substr(0, 60) + ") is not (rafter_rx)");
    if (!root.atoms.empty())
        throw ParseError("parameter tree: a value '" + root.atoms[0].substr(0, 40) + "' directly under the root (rafter_rx)");
    std::vector<Leaf> leaves;
    for (const Node &n : root.kids) {
        if (is_reserved(n.name) && !find_def(n.name)) continue;
        if (!n.kids.empty()) {
            if (!find_def(n.name)) throw ParseError("parameter " + n.name + " is unknown (not in model/ami/rafter_params.def)");
            throw ParseError("parameter " + n.name + " is a branch, not a leaf");
        }
        leaves.push_back({n.name, n.atoms});
    }
    return read(leaves, false);
}

Params Params::from_ami_file_text(const std::string &text, bool need_sampler) {
    Node root = parse_tree(text);
    if (root.name != "rafter_rx")
        throw ParseError(".ami file: root (" + root.name.substr(0, 60) + ") is not (rafter_rx)");
    const Node *ms = nullptr;
    for (const Node &k : root.kids) {
        if (k.name == "Model_Specific") {
            if (ms) throw ParseError(".ami file: Model_Specific is given twice");
            ms = &k;
        } else if (k.name != "Description" && k.name != "Reserved_Parameters") {
            throw ParseError(".ami file: branch " + k.name.substr(0, 60) + " is unknown under (rafter_rx)");
        }
    }
    if (!ms) throw ParseError(".ami file: no Model_Specific branch under (rafter_rx)");
    std::vector<Leaf> leaves;
    for (const Node &n : ms->kids) {
        if (!find_def(n.name)) throw ParseError("parameter " + n.name + " is unknown (not in model/ami/rafter_params.def)");
        leaves.push_back({n.name, ami_leaf_values(n)});
    }
    return read(leaves, need_sampler);
}

// ---------------------------------------------------------------------------------------------
// Curve, resampling, convolution
// ---------------------------------------------------------------------------------------------
Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {}

double Curve::operator()(double v) const {
    // NaN compares false with every knot: without this, upper_bound below returned the end and
    // x_[i] read past the knots (the C++ library's assertion, tests/test_ami_bad_input.py)
    if (std::isnan(v)) return v;
    if (v <= x_.front()) return y_.front();
    if (v >= x_.back()) return y_.back();
    size_t i = static_cast<size_t>(std::upper_bound(x_.begin(), x_.end(), v) - x_.begin());
    // x_[i-1] <= v < x_[i]
    double f = (v - x_[i - 1]) / (x_[i] - x_[i - 1]);
    return y_[i - 1] + f * (y_[i] - y_[i - 1]);
}

double Curve::slope0() const {
    const size_t n = x_.size();
    for (size_t i = 0; i < n; ++i) {
        if (x_[i] == 0.0) {
            size_t a = i ? i - 1 : i, b = i + 1 < n ? i + 1 : i;
            return (y_[b] - y_[a]) / (x_[b] - x_[a]);
        }
    }
    for (size_t i = 1; i < n; ++i)
        if (x_[i - 1] < 0.0 && x_[i] > 0.0) return (y_[i] - y_[i - 1]) / (x_[i] - x_[i - 1]);
    return 0.0;
}

double Curve::min_y() const { return *std::min_element(y_.begin(), y_.end()); }
double Curve::max_y() const { return *std::max_element(y_.begin(), y_.end()); }

std::vector<double> resample_ir(const std::vector<double> &r, double ts, double si) {
    if (!(ts > 0 && si > 0 && std::isfinite(ts) && std::isfinite(si)))
        throw std::runtime_error("resample: intervals must be positive and finite");
    if (std::fabs(si / ts - 1.0) < 1e-9) return r;
    const size_t L = r.size();
    // out[m] = (R((m+1) si) - 2 R(m si) + R((m-1) si)) / si for m = 0 .. M-1, with M so that
    // (M-1) si is past L+1 samples of ts, where R is a straight line and out is 0
    const double m_real = std::ceil(static_cast<double>(L + 1) * ts / si - 1e-9) + 1;
    if (!(m_real <= static_cast<double>(kMaxTaps)))
        throw std::runtime_error("resample: " + std::to_string(L) + " taps at ts " + fmt(ts) +
                                 " s would be more than " + std::to_string(kMaxTaps) +
                                 " taps at " + fmt(si) + " s");
    // the ramp response at the samples of ts: R(n) = ts sum_(k<=n) r[k] (n - k)
    //   = ts (n A(n) - B(n)), A the running sum of r[k], B of k r[k]; a straight line
    //   ts (n G - C) from n = L-1 on (G = sum r, the DC gain)
    std::vector<double> A(L), B(L);
    double a = 0, b = 0;
    for (size_t k = 0; k < L; ++k) {
        a += r[k];
        b += static_cast<double>(k) * r[k];
        A[k] = a;
        B[k] = b;
    }
    auto Rn = [&](long long n) -> double {
        if (n < 0) return 0.0;
        const double dn = static_cast<double>(n);
        if (static_cast<size_t>(n) >= L) return ts * (dn * a - b);
        return ts * (dn * A[static_cast<size_t>(n)] - B[static_cast<size_t>(n)]);
    };
    // between the samples of ts: the cubic through four neighbouring samples (Catmull-Rom),
    // symmetric in time (no delay), exact at the samples and on straight lines
    auto R = [&](double t) -> double {
        if (t <= 0) return 0.0;
        const double x = t / ts;
        const double fl = std::floor(x);
        const double f = x - fl;
        const long long n = static_cast<long long>(fl);
        const double p1 = Rn(n);
        if (f < 1e-12) return p1;
        const double p0 = Rn(n - 1), p2 = Rn(n + 1), p3 = Rn(n + 2);
        return p1 + 0.5 * f * ((p2 - p0) +
                               f * ((2 * p0 - 5 * p1 + 4 * p2 - p3) + f * (3 * (p1 - p2) + p3 - p0)));
    };
    const size_t M = static_cast<size_t>(std::max(m_real, 1.0));
    std::vector<double> out(M);
    double r_prev = 0.0, r_cur = R(0.0);
    for (size_t m = 0; m < M; ++m) {
        const double r_next = R(static_cast<double>(m + 1) * si);
        out[m] = (r_next - 2 * r_cur + r_prev) / si;
        r_prev = r_cur;
        r_cur = r_next;
    }
    // trailing exact zeros (the straight line) are dropped; the sum is the same
    while (out.size() > 1 && std::fabs(out.back()) <= 1e-15 * std::fabs(a)) out.pop_back();
    return out;
}

std::vector<double> convolve(const std::vector<double> &a, const std::vector<double> &b,
                             size_t n_out) {
    if (a.empty() || b.empty()) return std::vector<double>(n_out, 0.0);
    const size_t full = a.size() + b.size() - 1;
    if (n_out == 0) n_out = full;
    std::vector<double> y(n_out, 0.0);
    for (size_t i = 0; i < a.size() && i < n_out; ++i) {
        const double ai = a[i];
        if (ai == 0.0) continue;
        const size_t jmax = std::min(b.size(), n_out - i);
        for (size_t j = 0; j < jmax; ++j) y[i + j] += ai * b[j];
    }
    return y;
}

// ---------------------------------------------------------------------------------------------
// Front end
// ---------------------------------------------------------------------------------------------
void FrontEnd::setup(const Params &p, double si) {
    ctle_ = resample_ir(p.ctle_ir, p.ts, si);
    buf_ = resample_ir(p.buf_ir, p.ts, si);
    curve_ = Curve(p.buf_x, p.buf_y);
    has_ctle_curve_ = !p.ctle_x.empty();
    if (has_ctle_curve_) ctle_curve_ = Curve(p.ctle_x, p.ctle_y);
    std::vector<double> lin = convolve(p.ctle_ir, p.buf_ir);
    const double g = curve_.slope0();
    for (double &v : lin) v *= g;
    lin_ = resample_ir(lin, p.ts, si);
    setup_bank(p, si);
    reset();
}

void FrontEnd::reset() {
    hist_in_.assign(ctle_.size() - 1, 0.0);
    // the DC curve's output at rest (zero input) fills the second filter's history
    hist_mid_.assign(buf_.size() - 1, curve_(0.0));
    lp_ = 0;
    env_ = 0;
}

double FrontEnd::buf_sum() const {
    double s = 0;
    for (double v : buf_) s += v;
    return s;
}

double FrontEnd::ctle_sum() const {
    double s = 0;
    for (double v : ctle_) s += v;
    return s;
}

namespace {
/* y[j] = sum_k h[k] x[j - k] over ext = history (h.size()-1) followed by the n new inputs;
 * the history is then the last h.size()-1 of ext. */
void fir_stream(const std::vector<double> &h, std::vector<double> &hist, const double *in,
                double *out, long n) {
    const size_t L = h.size();
    std::vector<double> ext(hist.size() + static_cast<size_t>(n));
    std::copy(hist.begin(), hist.end(), ext.begin());
    std::copy(in, in + n, ext.begin() + static_cast<long>(hist.size()));
    for (long j = 0; j < n; ++j) {
        const double *x = ext.data() + (L - 1) + j;   // x[0] is the newest input
        double acc = 0.0;
        for (size_t k = 0; k < L; ++k) acc += h[k] * x[-static_cast<long>(k)];
        out[j] = acc;
    }
    std::copy(ext.end() - static_cast<long>(hist.size()), ext.end(), hist.begin());
}

std::vector<double> fir_periodic(const std::vector<double> &h, const std::vector<double> &x) {
    const long long P = static_cast<long long>(x.size());
    std::vector<double> y(x.size(), 0.0);
    for (size_t k = 0; k < h.size(); ++k) {
        const double hk = h[k];
        if (hk == 0.0) continue;
        const long long km = static_cast<long long>(k) % P;
        for (long long i = 0; i < P; ++i) {
            long long j = i - km;
            if (j < 0) j += P;
            y[i] += hk * x[j];
        }
    }
    return y;
}
}  // namespace

/* The ctle's swing-dependent boost (ctle_bank, ctle_env_*; model/fit.py fit_ctle_bank fits
 * it from the ctle's own large-signal transient, fit_ctle). With x the pad wave, h_0 = ctle_ir
 * and h_1 .. h_(K-1) the bank's filters (all at si), G0 = sum h_0 (the ctle's DC gain):
 *   u_j[n] = (h_j * x)[n]                               each filter's linear output
 *   l[n]   = a_lp l[n-1] + (1 - a_lp) x[n]              one-pole low-pass, unit DC gain
 *   E[n]   = max(|u_0[n] - G0 l[n]|, a_rel E[n-1])      peak envelope of the high-frequency
 *                                                       part of the linear ctle output
 *   c[n]   = sum_j w_j(E[n]) u_j[n]                     the ctle output
 * a_lp = exp(-si / ctle_env_lp), a_rel = exp(-si / ctle_env_release); w_j the hat functions
 * of the breakpoints ctle_env_x (linear between neighbours, summing to 1): below the first
 * breakpoint w_0 = 1 (c = ctle_ir's output exactly), beyond the last the last filter alone.
 * Why this form: in the transistors the ctle's boost falls as its swing grows (|H| at 6 GHz
 * from 4.3 at 50 mV of PRBS7 at the pads to 1.24 at 500 mV, at tt; 1 GHz barely moves), and
 * what sets a short channel's eye is the bit after an edge, where a filter of the small-signal
 * boost rings back too far; a memoryless curve after ctle_ir cannot lower that ring-back, a
 * filter of less boost does. The envelope (instant attack, slow release) holds the boost
 * down over the bits that follow large edges, as the transistors' do; the filters are
 * blended at their outputs, so that each is a linear filter fitted at one swing and the
 * blend is exact wherever the envelope sits at a breakpoint. Init's impulse response stays
 * the linear one (ctle_ir x buffer slope x buf_ir: linear_ir()), and a wave whose envelope
 * stays below the first breakpoint passes ctle_ir alone, bit for bit.
 * What it leaves out: the weights follow one number, the envelope, not the spectrum of the
 * swing; the detector's attack is instant where the transistors' compression has its own
 * time; between breakpoints the output is a blend, not a filter fitted there. */
void FrontEnd::bank_block(const double *ext, double *mid, long m) {
    const size_t L = bank_[0].size();
    const size_t K = bank_.size();
    for (long j = 0; j < m; ++j) {
        const double *x = ext + (L - 1) + j;   // x[0] is the newest input
        double u0 = 0.0;
        for (size_t k = 0; k < L; ++k) u0 += bank_[0][k] * x[-static_cast<long>(k)];
        lp_ = a_lp_ * lp_ + (1.0 - a_lp_) * x[0];
        env_ = std::max(std::fabs(u0 - g0_ * lp_), a_rel_ * env_);
        // the hat weights: filter i with 1 - f, filter i + 1 with f
        size_t i = 0;
        double f = 0.0;
        if (env_ <= env_x_.front()) {
            i = 0;
        } else if (env_ >= env_x_.back()) {
            i = K - 1;
        } else {
            while (env_ >= env_x_[i + 1]) ++i;
            f = (env_ - env_x_[i]) / (env_x_[i + 1] - env_x_[i]);
        }
        auto out_of = [&](size_t q) {
            if (q == 0) return u0;
            double a = 0.0;
            for (size_t k = 0; k < L; ++k) a += bank_[q][k] * x[-static_cast<long>(k)];
            return a;
        };
        double c = (1.0 - f) * out_of(i);
        if (f > 0.0) c += f * out_of(i + 1);
        mid[j] = c;
    }
}

void FrontEnd::process(const double *in, double *out, long n) {
    // in blocks, so that the scratch memory does not grow with the wave (a block's outputs are
    // the same numbers as in one pass: each output sums the same inputs in the same order, and
    // the envelope detector's state is carried from sample to sample across blocks and calls)
    const long kBlock = 1L << 16;
    std::vector<double> mid, ext;
    for (long at = 0; at < n; at += kBlock) {
        const long m = std::min(kBlock, n - at);
        mid.resize(static_cast<size_t>(m));
        if (bank_.empty()) {
            fir_stream(ctle_, hist_in_, in + at, mid.data(), m);
        } else {
            ext.resize(hist_in_.size() + static_cast<size_t>(m));
            std::copy(hist_in_.begin(), hist_in_.end(), ext.begin());
            std::copy(in + at, in + at + m, ext.begin() + static_cast<long>(hist_in_.size()));
            bank_block(ext.data(), mid.data(), m);
            std::copy(ext.end() - static_cast<long>(hist_in_.size()), ext.end(), hist_in_.begin());
        }
        // the ctle's compression (Wiener: the linear ctle_ir, then its static curve), then the
        // buffer's DC curve
        if (has_ctle_curve_)
            for (double &v : mid) v = curve_(ctle_curve_(v));
        else
            for (double &v : mid) v = curve_(v);
        fir_stream(buf_, hist_mid_, mid.data(), out + at, m);
    }
}

std::vector<double> FrontEnd::periodic(const std::vector<double> &pad) const {
    std::vector<double> mid;
    if (bank_.empty()) {
        mid = fir_periodic(ctle_, pad);
    } else {
        // the bank on a periodic input: the same recursion as process() over repeated periods
        // from rest, until the detector's state from rest has decayed below 1e-12 of its start
        // (each period shrinks it by a_rel^P at least, and a_lp^P), the last period kept
        FrontEnd w = *this;
        const size_t P = pad.size();
        const size_t L = ctle_.size();
        const double a = std::max(a_lp_, a_rel_);
        const double per = std::pow(a, static_cast<double>(P));
        long reps = 1 + static_cast<long>((L - 1 + P - 1) / P);   // the filters' history full
        if (per > 0) reps += static_cast<long>(std::ceil(std::log(1e-12) / std::log(per)));
        if (reps > 1000000 / static_cast<long>(std::max<size_t>(P, 1)) + 64)
            throw std::runtime_error("the ctle's envelope does not settle over the period");
        w.lp_ = 0;
        w.env_ = 0;
        std::vector<double> ext(L - 1 + P), out(P);
        std::vector<double> hist(L - 1, 0.0);
        for (long r = 0; r < reps; ++r) {
            std::copy(hist.begin(), hist.end(), ext.begin());
            std::copy(pad.begin(), pad.end(), ext.begin() + static_cast<long>(L - 1));
            w.bank_block(ext.data(), out.data(), static_cast<long>(P));
            std::copy(ext.end() - static_cast<long>(L - 1), ext.end(), hist.begin());
        }
        mid = out;
    }
    if (has_ctle_curve_)
        for (double &v : mid) v = curve_(ctle_curve_(v));
    else
        for (double &v : mid) v = curve_(v);
    return fir_periodic(buf_, mid);
}

void FrontEnd::setup_bank(const Params &p, double si) {
    bank_.clear();
    env_x_.clear();
    if (p.ctle_env_x.empty()) return;
    const size_t L = p.ctle_ir.size();
    std::vector<std::vector<double>> f;
    for (size_t q = 0; q * L < p.ctle_bank.size(); ++q) {
        std::vector<double> h(p.ctle_bank.begin() + static_cast<long>(q * L),
                              p.ctle_bank.begin() + static_cast<long>((q + 1) * L));
        f.push_back(resample_ir(h, p.ts, si));
    }
    // resampled at another interval, each filter drops its own trailing zeros (resample_ir):
    // all, ctle_ among them, padded with zeros to the longest, which changes no output
    size_t n = ctle_.size();
    for (const auto &h : f) n = std::max(n, h.size());
    ctle_.resize(n, 0.0);
    bank_.push_back(ctle_);
    for (auto &h : f) {
        h.resize(n, 0.0);
        bank_.push_back(h);
    }
    env_x_ = p.ctle_env_x;
    g0_ = 0;
    for (double v : p.ctle_ir) g0_ += v;
    a_lp_ = std::exp(-si / p.ctle_env_lp);
    a_rel_ = std::exp(-si / p.ctle_env_release);
}

// ---------------------------------------------------------------------------------------------
// AMI side
// ---------------------------------------------------------------------------------------------
namespace {

/* The response to a unit step of an impulse h (V/s at si, n samples), as AMI_Init reads it:
 * s[i] = si sum_(k <= i) h[k], linear between samples, 0 before t = 0, s[n-1] after the last
 * sample. */
class StepResponse {
  public:
    StepResponse(const double *h, size_t n, double si) : s_(n), si_(si) {
        double acc = 0;
        for (size_t i = 0; i < n; ++i) {
            acc += h[i] * si;
            s_[i] = acc;
        }
    }
    double operator()(double t) const {
        const double x = t / si_;
        if (x < 0) return 0.0;
        const size_t i = static_cast<size_t>(std::floor(x));
        if (i + 1 >= s_.size()) return s_.back();
        const double f = x - static_cast<double>(i);
        return s_[i] * (1 - f) + s_[i + 1] * f;
    }
    /* The main cursor of the one-UI pulse p(t) = s(t) - s(t - ui): p's value of largest
     * magnitude, its sign kept (negative: the channel inverts, P and N swapped). p is linear
     * between the knots of its two terms, t = i si and t = i si + ui, so its extremes are
     * there (at t = ui also the value just before, s(ui) - 0, as s jumps at 0). */
    double main_cursor(double ui) const {
        double best = 0;
        auto take = [&best](double v) {
            if (std::fabs(v) > std::fabs(best)) best = v;
        };
        take((*this)(ui));
        for (size_t i = 0; i < s_.size(); ++i) {
            const double t = static_cast<double>(i) * si_;
            take((*this)(t) - (*this)(t - ui));
            take((*this)(t + ui) - (*this)(t));
        }
        return best;
    }
    double end_time() const { return static_cast<double>(s_.size() - 1) * si_; }

  private:
    std::vector<double> s_;
    double si_;
};

}  // namespace

void AmiRx::init(double *impulse, long row_size, long aggressors, double sample_interval,
                 double bit_time, const char *params_in) {
    ready = false;
    if (!impulse) throw std::runtime_error("impulse_matrix is NULL");
    if (row_size <= 0 || row_size > 100000000L)
        throw std::runtime_error("row_size " + std::to_string(row_size) + " out of 1..1e8");
    if (aggressors < 0) throw std::runtime_error("negative number of aggressors");
    if (aggressors > kMaxInitAggressors)
        throw std::runtime_error("aggressors " + std::to_string(aggressors) + " is more than Max_Init_Aggressors " +
                                 std::to_string(kMaxInitAggressors) + " of the .ami");
    if (!(sample_interval > 0 && std::isfinite(sample_interval)))
        throw std::runtime_error("sample_interval must be positive");
    if (!(bit_time >= sample_interval && std::isfinite(bit_time)))
        throw std::runtime_error("bit_time must be at least one sample_interval");
    if (bit_time / sample_interval > kMaxSamplesPerUi)
        throw std::runtime_error("bit_time / sample_interval is " + fmt(bit_time / sample_interval) +
                                 ", more than " + fmt(kMaxSamplesPerUi) + " samples a UI");
    if (!params_in) throw std::runtime_error("AMI_parameters_in is NULL");
    for (long r = 0; r <= aggressors; ++r)
        for (long i = 0; i < row_size; ++i)
            if (!std::isfinite(impulse[r * row_size + i]))
                throw std::runtime_error("impulse_matrix row " + std::to_string(r) + " sample " +
                                         std::to_string(i) + " is not finite");
    // a channel that carries no bit (kMinMainCursor, rafter_rx.h): refused before anything is
    // written (the aggressor rows may be zero: no crosstalk)
    {
        const std::string refused = "AMI_Init returns 0, the IBIS-AMI error code";
        bool zeros = true;
        for (long i = 0; i < row_size && zeros; ++i) zeros = impulse[i] == 0.0;
        if (zeros)
            throw std::runtime_error("impulse_matrix row 0 has no energy: all its " +
                                     std::to_string(row_size) + " samples are 0 (no channel); " +
                                     refused);
        const double mc = StepResponse(impulse, static_cast<size_t>(row_size), sample_interval)
                              .main_cursor(bit_time);
        if (!(std::fabs(mc) >= kMinMainCursor))
            throw std::runtime_error(
                "impulse_matrix row 0 has no energy: the main cursor of its one-UI pulse is " +
                fmt(mc) + " V a volt of transmitter swing, below " + fmt(kMinMainCursor) +
                " (under 1 uV at the pad for a 1 V transmitter, a thousandth of the receiver's"
                " noise: no eye at any error rate); " + refused);
    }
    p_ = Params::from_ami_string(params_in);
    if (!(sample_interval >= p_.ts / kMaxResample && sample_interval <= p_.ts * kMaxResample))
        throw std::runtime_error("sample_interval " + fmt(sample_interval) + " s is not within " +
                                 fmt(kMaxResample) + " times of ts " + fmt(p_.ts) + " s");
    si_ = sample_interval;
    ui_ = bit_time;
    fe_.setup(p_, si_);

    // row 0 (the through channel) and each aggressor row (crosstalk seen through the same
    // receiver) convolved with the same linear response, each truncated to row_size
    std::vector<double> out;
    for (long r = aggressors; r >= 0; --r) {
        double *row = impulse + r * row_size;
        std::vector<double> h(row, row + row_size);
        out = convolve(h, fe_.linear_ir(), static_cast<size_t>(row_size));
        std::copy(out.begin(), out.end(), row);
    }

    // the polarity of Init's pulse (channel and receiver): a negative main cursor is a channel
    // that inverts (P and N swapped on the board), whose decisions come out inverted; the phase
    // is searched on the pulse times the polarity, so it is the plain channel's phase
    const StepResponse step(out.data(), out.size(), si_);
    const double main_out = step.main_cursor(ui_);
    const double pol = main_out < 0 ? -1.0 : 1.0;
    std::string how;
    if (p_.phase >= 0) {
        phase_ = std::fmod(p_.phase, ui_);
        how = "as given";
    } else {
        // best phase of Init's output: pulse p(t) = s(t) - s(t - UI) of the step response s,
        // times the polarity; at each phase (a quarter sample apart) the cursors
        // p(phase + k UI), the main one the largest; eye = main - sum |others| (the worst case
        // of the linear channel)
        const double tend = step.end_time();
        // phases a quarter sample apart, and at least 128 a UI (UI/128 = 0.65 ps at 12 GBd), so
        // that a coarse simulator interval (UI/16) does not coarsen the phase
        const int nph = std::max(128, static_cast<int>(std::ceil(4.0 * ui_ / si_)));
        double best = -std::numeric_limits<double>::infinity();
        phase_ = 0;
        for (int q = 0; q < nph; ++q) {
            const double ph = ui_ * q / nph;
            double cmax = -std::numeric_limits<double>::infinity(), sabs = 0;
            for (double t = ph; t <= tend; t += ui_) {
                const double c = pol * (step(t) - step(t - ui_));
                sabs += std::fabs(c);
                cmax = std::max(cmax, c);
            }
            double eye = 2 * cmax - sabs;   // main - sum of |others|
            if (eye > best) {
                best = eye;
                phase_ = ph;
            }
        }
        how = "best of Init's linear eye";
    }

    sample_ = 0;
    // the first decision is the first at or after UI/2, so that no clock time is negative
    // (a negative one could pass for the -1 that ends the list)
    next_dec_ = phase_ < 0.5 * ui_ ? 1 : 0;
    u_prev_ = fe_.curve()(0.0) * fe_.buf_sum();
    d1_ = d2_ = 0;

    // the decisions: the receiver's (rx 1) or the sign of the buffer output less the volt
    // taps' feedback; decision noise and jitter from their own generators, both from seed
    rx_ = p_.rx == 1;
    first_dec_ = next_dec_;
    d1_ = d2_ = 0;
    b1_ = b2_ = 0;
    wfill_ = 0;
    for (int i = 0; i < 8; ++i) ring_win_[i] = -1;
    cal_note_.clear();
    live_ok_ = true;
    if (rx_) {
        lsb_ = mean_step(p_);
        held_idle_ = p_.th_gain * fe_.curve()(0.0) * fe_.buf_sum();
        for (int pat = 0; pat < 128; ++pat) {
            int c[9] = {1, 0, 0, 0, 0, 0, 0, 0, 0};
            for (int k = 1; k <= kPerBank; ++k) c[k] = (pat >> (k - 1)) & 1;
            lut_[pat] = gray2bin(therm2gray(c));   // the code as the logic decodes the pins
        }
        // The calibrations' outcomes on the model's own curves (GetWave has no idle period in
        // which to search): each comparator's toggling point with the partner idle (the held
        // value held_idle_), its trim the code whose level lies nearest it (the first of
        // equals; the logic's search ends there within its vote's noise), with the ladder off
        // (the offset calibration: level sp) and live (the live-ladder one: thr + sp). A
        // toggling point beyond a trim's end is the logic's end-of-range (at trim 0 the
        // comparator decides 1, at 31 it decides 0): for the offset calibration the logic
        // fails its training there (the model keeps the end code and says so), for the live
        // one (comparators other than 4) the second mode is refused (MODE.live_fail).
        std::ostringstream note;
        for (int i = 0; i < kComparators; ++i) {
            for (int pass = 0; pass < 2; ++pass) {
                const double off = pass ? p_.thr[i] : 0.0;
                int best = 0;
                for (int c = 1; c <= kTrimMax; ++c)
                    if (std::fabs(off + switch_point(p_, i, c) - held_idle_) <
                        std::fabs(off + switch_point(p_, i, best) - held_idle_))
                        best = c;
                const bool low = off + switch_point(p_, i, 0) < held_idle_;
                const bool high = off + switch_point(p_, i, kTrimMax) >= held_idle_;
                const int given = pass ? p_.live_in[i] : p_.zero_in[i];
                (pass ? live_ : zero_)[i] = given >= 0 ? given : best;
                if (given < 0 && (low || high)) {
                    note << (pass ? "; live-ladder" : "; offset") << " calibration of comparator index "
                         << i << " at the end of its trim (" << (low ? "low" : "high") << ")";
                    if (pass && i % kPerBank != 3) live_ok_ = false;
                }
            }
        }
        cal_note_ = note.str();
        RxLogic::Config cfg;
        cfg.train = p_.train == 1;
        cfg.flash2 = p_.flash2 == 1;
        cfg.live_ok = live_ok_;
        for (int i = 0; i < kComparators; ++i) {
            cfg.zero[i] = zero_[i];
            cfg.live[i] = live_[i];
        }
        // the registers: 16 bits, 10 fractional (a value is rounded to 1/1024 and held there)
        auto reg = [](double code) {
            return static_cast<long long>(std::clamp(std::round(code * 1024.0), -32768.0, 32767.0));
        };
        cfg.level = reg(p_.dfe_level_code);
        cfg.h1 = reg(p_.dfe_h1_code);
        cfg.h2 = reg(p_.dfe_h2_code);
        logic_.start(cfg);
        set_levels();
    }
    for (int b = 0; b < 2; ++b) thr_start_[b] = thr_now(b);
    rng_.seed(static_cast<std::uint64_t>(p_.seed));
    jrng_.seed(static_cast<std::uint64_t>(p_.seed) ^ 0x9E3779B97F4A7C15ull);
    gauss_.reset();
    jgauss_.reset();
    chk_ = Prbs7Check();
    draw_jitter();

    double g_ctle = 0, g_buf = 0;
    for (double v : p_.ctle_ir) g_ctle += v;
    for (double v : p_.buf_ir) g_buf += v;
    const double g0 = fe_.curve().slope0();
    std::ostringstream o;
    o << "(rafter_rx (dc_gain " << fmt(g_ctle * g0 * g_buf) << ")(phase " << fmt(phase_)
      << ")(polarity " << (pol < 0 ? -1 : 1) << "))";
    params_out = o.str();
    // room for GetWave's counts, so that GetWave writes them in place: a reader that still
    // holds Init's pointer (pyibis-ami reads it lazily) reads them, never freed memory
    params_out.reserve(std::max<size_t>(params_out.size(), 1024));
    std::ostringstream m;
    m << "RAFTER receiver model, corner '" << p_.corner << "': small-signal DC gain "
      << fmt(g_ctle * g0 * g_buf) << " (ctle " << fmt(g_ctle) << " x buffer slope " << fmt(g0)
      << " x buf_ir " << fmt(g_buf) << "); filters at " << fmt(si_ * 1e12) << " ps"
      << (std::fabs(si_ / p_.ts - 1) < 1e-9 ? "" : " (resampled from ts " + fmt(p_.ts * 1e12) + " ps)")
      << "; decisions at phase " << fmt(phase_ * 1e12) << " ps + n UI (" << how << "); DFE h1 "
      << fmt(p_.dfe_h1) << " V, h2 " << fmt(p_.dfe_h2) << " V; "
      << (rx_ ? std::string("decisions by the receiver's comparators, therm2bin's Gray code decoded as the logic "
                            "decodes it and the logic's DFE; ") +
                    (p_.train ? "training on GetWave's codes as the logic does (" + std::to_string(kTrainWords) +
                                    " words from the first whole word), the second mode " +
                                    (p_.flash2 ? "asked for" : "not asked for")
                              : std::string("no training: ") + (logic_.mode() == 2 ? "the second mode" : "the first mode") +
                                    " at the taps given (h1 " + fmt(p_.dfe_h1_code) + ", h2 " + fmt(p_.dfe_h2_code) +
                                    ", level " + fmt(p_.dfe_level_code) + " codes)") +
                    cal_note_ + (p_.flash2 && !live_ok_ ? "; the second mode refused (live_fail)" : "")
              : std::string("sign decisions"))
      << "; decision input noise " << fmt(p_.noise_in) << " V rms, jitter " << fmt(p_.jitter_ui)
      << " UI rms; " << aggressors
      << " aggressor row(s) filtered as row 0";
    if (pol < 0)
        m << "; NEGATED IMPULSE: the main cursor of Init's pulse is negative (" << fmt(main_out)
          << " V a volt), P and N swapped: GetWave's decisions are the inverted bits; the"
             " decision phase was searched on the negated pulse, as for the plain channel";
    msg = m.str();
    ready = true;
}

void AmiRx::set_levels() {
    const std::array<int, 14> &t = logic_.trims();
    for (int i = 0; i < kComparators; ++i) level_[i] = p_.thr[i] + switch_point(p_, i, t[static_cast<size_t>(i)]);
}

double AmiRx::thr_now(long long m) const {
    if (!rx_) return p_.dfe_h1 * d1_ + p_.dfe_h2 * d2_;
    // the comparator that the DFE's table picks for the history, of the window's bank; the
    // virtual ones (K = 0: always 1, 8: never 1) at -4 and +4 codes, as model/flash2.py's
    const int K = logic_.table()[static_cast<size_t>(2 * b1_ + b2_)];
    const int bank = static_cast<int>(m & 1);
    const double held = K <= 0 ? -4 * lsb_ : (K >= 8 ? 4 * lsb_ : level_[bank * kPerBank + K - 1]);
    return held / p_.th_gain;
}

double AmiRx::window_thr(long long m) const {
    if (m <= first_dec_) return thr_start_[m & 1];
    const int r = static_cast<int>(m & 7);
    return ring_win_[r] == m ? ring_thr_[r] : thr_now(m);   // the ring holds every window due
}

void AmiRx::draw_jitter() {
    // clipped at half a UI (25 sigma at 0.02 UI) so that the decisions stay in order
    jit_ = 0;
    if (p_.jitter_ui > 0)
        jit_ = std::clamp(p_.jitter_ui * ui_ * jgauss_(jrng_), -0.5 * ui_, 0.5 * ui_);
}

int AmiRx::decide(long long n, double u) {
    if (!rx_) {
        double y = u - thr_now(n);
        if (p_.noise_in > 0) y += p_.noise_in * gauss_(rng_);
        const int d = y > 0 ? 1 : -1;
        d2_ = d1_;
        d1_ = d;
        return d;
    }
    // held = th_gain (u + input noise) + hold noise; bank n mod 2; comparator noise (no draw
    // beyond 9 sigma, as the sample API); therm2bin's Gray code, decoded (lut_); the DFE
    // decides 1 when code >= K of the history (flash2::decide)
    double held = u;
    if (p_.noise_in > 0) held += p_.noise_in * gauss_(rng_);
    held *= p_.th_gain;
    if (p_.noise_hold > 0) held += p_.noise_hold * gauss_(rng_);
    const int bank = static_cast<int>(n & 1);
    int pat = 0;
    for (int k = 0; k < kPerBank; ++k) {
        const double lv = level_[bank * kPerBank + k];
        int c;
        if (p_.noise_comp > 0) {
            const double z = (lv - held) / p_.noise_comp;
            c = z > 9.0 ? 0 : (z < -9.0 ? 1 : (gauss_(rng_) > z ? 1 : 0));
        } else {
            c = held > lv ? 1 : 0;
        }
        pat |= c << k;
    }
    const int code = lut_[pat];
    const int d = flash2::decide_one(code, logic_.table(), b1_, b2_);
    b2_ = b1_;
    b1_ = d;
    d2_ = d1_;
    d1_ = d ? 1 : -1;
    // the word of 16 decisions (index n mod 16), to the logic when whole
    const int pos = static_cast<int>(n & 15);
    if (pos == 0) wfill_ = 0;
    wcodes_[pos] = code;
    wdecs_[pos] = d;
    ++wfill_;
    if (pos == 15 && wfill_ == 16) {
        logic_.word(wcodes_, wdecs_);
        set_levels();
    }
    return d ? 1 : -1;
}

void AmiRx::get_wave(double *wave, long n, double *clock_times) {
    if (!ready) throw std::runtime_error("AMI_Init did not succeed on this handle");
    if (n < 1) throw std::runtime_error("wave_size " + std::to_string(n) + " is not at least 1");
    if (!wave) throw std::runtime_error("wave is NULL");
    if (!clock_times) throw std::runtime_error("clock_times is NULL");
    // checked before any state changes: a failed call leaves the wave and the handle as they were
    for (long j = 0; j < n; ++j)
        if (!std::isfinite(wave[j]))
            throw std::runtime_error("wave sample " + std::to_string(j) + " is not finite");
    fe_.process(wave, wave, n);   // buffer output before the DFE

    // Decision n at t_n = phase + n UI (+ its jitter, within +-UI/2) on the buffer output
    // (linear between samples). The output is the signal the receiver decides on: the buffer
    // output less the threshold of the decision of each UI, window n from t_n - UI/2 to
    // t_n + UI/2, which the DFE fixes from decision n - 1 on, as the circuit's loop-unrolled
    // DFE acts from the next bit. Every sample of a window carries the same threshold, so the
    // wave at the clock times (t_n) does not depend on the sample interval or on the jitter.
    const double eps = 1e-6 * si_;
    long nc = 0;
    for (long j = 0; j < n; ++j) {
        const double tj = static_cast<double>(sample_ + j) * si_;
        const double u = wave[j];
        for (;;) {
            const double tn = phase_ + static_cast<double>(next_dec_) * ui_;
            const double td = tn + jit_;
            if (td > tj + eps) break;
            double ud;
            if (td >= tj - eps) {
                ud = u;        // this sample is the decision variable
            } else {
                const double a = (td - (tj - si_)) / si_;
                ud = u_prev_ + a * (u - u_prev_);
            }
            const int d = decide(next_dec_, ud);
            chk_.push(d > 0);
            // the next window's threshold, fixed now (decision n's history and state)
            const long long m = next_dec_ + 1;
            ring_win_[m & 7] = m;
            ring_thr_[m & 7] = thr_now(m);
            clock_times[nc] = tn - 0.5 * ui_;
            ++nc;
            ++next_dec_;
            draw_jitter();
        }
        const long long w = static_cast<long long>(std::floor((tj - phase_) / ui_ + 0.5));
        wave[j] = u - window_thr(w);
        u_prev_ = u;
    }
    sample_ += n;
    clock_times[nc] = -1.0;
    std::ostringstream o;
    o << "(rafter_rx (bits " << chk_.bits << ")(errors " << chk_.errors << ")(locked "
      << (chk_.locked ? 1 : 0) << ")(lost " << chk_.lost << ")(decisions " << next_dec_ << ")";
    if (rx_) {
        const std::array<long long, 3> t = logic_.taps();
        o << "(mode " << logic_.mode() << ")(refused " << (logic_.refused() ? 1 : 0) << ")(state "
          << static_cast<int>(logic_.state()) << ")(words " << logic_.words() << ")(level "
          << fmt10(t[0] / 1024.0) << ")(h1 " << fmt10(t[1] / 1024.0) << ")(h2 " << fmt10(t[2] / 1024.0)
          << ")(trim \"";
        for (int i = 0; i < kComparators; ++i) o << (i ? " " : "") << logic_.trims()[static_cast<size_t>(i)];
        o << "\")(zero \"";
        for (int i = 0; i < kComparators; ++i) o << (i ? " " : "") << zero_[i];
        o << "\")(live \"";
        for (int i = 0; i < kComparators; ++i) o << (i ? " " : "") << live_[i];
        o << "\")";
    }
    o << ")";
    // copied into the buffer that Init reserved (a move assignment would free it)
    const std::string text = o.str();
    params_out.assign(text.data(), text.size());
}

// ---------------------------------------------------------------------------------------------
// Sample API side
// ---------------------------------------------------------------------------------------------
SampleRx::SampleRx(const std::string &ami_path, const std::string &channel_path, int seed) {
    p_ = Params::from_ami_file_text(read_file(ami_path), true);
    ts_ = p_.ts;

    // the bench channel's pulse file: '#' comments, "ts UI", then one sample a line
    std::istringstream in(read_file(channel_path));
    std::string line;
    bool have_head = false;
    double ts_p = 0;
    std::vector<double> pulse;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        size_t a = line.find_first_not_of(" \t\r");
        if (a == std::string::npos) continue;
        if (line[a] == '#') continue;
        std::vector<double> v = parse_numbers(line, channel_path + " line " + std::to_string(lineno));
        if (!have_head) {
            if (v.size() != 2) throw ParseError(channel_path + ": the first line must be 'ts UI'");
            ts_p = v[0];
            ui_ = v[1];
            have_head = true;
        } else {
            if (v.size() != 1) throw ParseError(channel_path + " line " + std::to_string(lineno) + ": one sample a line");
            pulse.push_back(v[0]);
        }
    }
    if (!have_head || pulse.size() < 2) throw ParseError(channel_path + ": no pulse samples");
    if (!(ts_p > 0 && ui_ > 0)) throw ParseError(channel_path + ": ts and UI must be positive");
    const double spb = ui_ / ts_;
    const long N = std::lround(spb);
    if (N < 1 || std::fabs(spb - static_cast<double>(N)) > 1e-6 * spb)
        throw std::runtime_error("the pulse file's UI (" + fmt(ui_) + " s) is not a whole number of the model's ts (" + fmt(ts_) + " s)");
    if (N > kMaxSampleSpb)
        throw std::runtime_error("the pulse file's UI (" + fmt(ui_) + " s) is " + std::to_string(N) +
                                 " of the model's ts, more than " + std::to_string(kMaxSampleSpb) +
                                 " samples a UI");

    // the pulse at the model's ts (linear interpolation; zero after its last sample)
    std::vector<double> pm;
    const double tlast = static_cast<double>(pulse.size() - 1) * ts_p;
    const double n_pm = std::floor((tlast + 1e-9 * ts_p) / ts_) + 1;
    if (!(n_pm <= static_cast<double>(kMaxPulse)))
        throw std::runtime_error(channel_path + ": the pulse spans " + fmt(n_pm) +
                                 " of the model's ts, more than " + std::to_string(kMaxPulse));
    for (size_t i = 0;; ++i) {
        const double t = static_cast<double>(i) * ts_;
        if (t > tlast + 1e-9 * ts_p) break;
        const double x = t / ts_p;
        size_t k = static_cast<size_t>(std::floor(x));
        if (k + 1 >= pulse.size()) {
            pm.push_back(pulse.back());
        } else {
            const double f = x - static_cast<double>(k);
            pm.push_back(pulse[k] * (1 - f) + pulse[k + 1] * f);
        }
    }

    // one period of the settled pad wave: sum over n of d[n] pulse(t - n UI), d = +-1 PRBS7
    bits_ = prbs7_period(0x7F);
    const long long P = static_cast<long long>(kPrbsPeriod) * N;
    std::vector<double> pad(static_cast<size_t>(P), 0.0);
    for (int nb = 0; nb < kPrbsPeriod; ++nb) {
        const double d = bits_[nb] ? 1.0 : -1.0;
        for (size_t q = 0; q < pm.size(); ++q)
            pad[static_cast<size_t>((static_cast<long long>(q) + static_cast<long long>(nb) * N) % P)] += d * pm[q];
    }
    fe_.setup(p_, ts_);
    buf_ = fe_.periodic(pad);
    const std::vector<double> &b = buf_;

    // hold phase and cursor: the eye (lowest 1 minus highest 0 over one period) of the
    // noise-free buffer output at phase + k UI, with code k deciding bit k - cursor
    const int sub = 4;
    std::vector<double> phases;
    if (p_.phase >= 0) {
        phases.push_back(std::fmod(p_.phase, ui_));
    } else {
        for (long q = 0; q < sub * N; ++q) phases.push_back(ts_ * static_cast<double>(q) / sub);
    }
    double best = -std::numeric_limits<double>::infinity();
    std::vector<double> v(kPrbsPeriod);
    for (double ph : phases) {
        for (int k = 0; k < kPrbsPeriod; ++k) v[k] = interp_periodic(b, (ph + k * ui_) / ts_);
        for (int c = 0; c < kPrbsPeriod; ++c) {
            double lo1 = std::numeric_limits<double>::infinity();
            double hi0 = -lo1;
            for (int k = 0; k < kPrbsPeriod; ++k) {
                if (bits_[(k - c + kPrbsPeriod) % kPrbsPeriod]) lo1 = std::min(lo1, v[k]);
                else hi0 = std::max(hi0, v[k]);
            }
            if (lo1 - hi0 > best) {
                best = lo1 - hi0;
                phase_ = ph;
                cursor_ = c;
            }
        }
    }
    eye_ = best;
    held_.resize(kPrbsPeriod);
    for (int k = 0; k < kPrbsPeriod; ++k)
        held_[k] = p_.th_gain * interp_periodic(b, (phase_ + k * ui_) / ts_);
    held_idle_ = p_.th_gain * fe_.curve()(0.0) * fe_.buf_sum();

    const long long s = seed >= 0 ? static_cast<long long>(seed) : static_cast<long long>(p_.seed);
    rng_.seed(static_cast<std::uint64_t>(s));
    // the pins' Gray code (therm2gray) of every 7-bit decision pattern (bit k-1 = comparator k):
    // next_word gives the logic what the lane's pins carry
    for (int pat = 0; pat < 128; ++pat) {
        int c[9] = {1, 0, 0, 0, 0, 0, 0, 0, 0};
        for (int k = 1; k <= kPerBank; ++k) c[k] = (pat >> (k - 1)) & 1;
        lut_[pat] = therm2gray(c);
    }
    for (int i = 0; i < kComparators; ++i) {
        trim_[i] = 16;
        offset_[i] = 0;
    }
    update_levels();
}

double SampleRx::sp(int index, int code) const {
    return switch_point(p_, index, code) + offset_[index];
}

double SampleRx::fact(const std::string &name) const {
    if (name == "ts") return ts_;
    if (name == "ui") return ui_;
    if (name == "th_gain") return p_.th_gain;
    if (name == "noise_hold") return p_.noise_hold;
    if (name == "noise_comp") return p_.noise_comp;
    if (name == "lsb") return mean_step(p_);
    return std::numeric_limits<double>::quiet_NaN();
}

void SampleRx::update_levels() {
    for (int i = 0; i < kComparators; ++i) level_[i] = (cal_ ? 0.0 : p_.thr[i]) + sp(i, trim_[i]);
}

int SampleRx::check_index(int index) {
    if (index < 0 || index >= kComparators) {
        error = "comparator index " + std::to_string(index) + " out of 0..13";
        return -1;
    }
    return 0;
}

int SampleRx::set_trim(int index, int code) {
    if (check_index(index)) return -1;
    if (code < 0 || code > kTrimMax) {
        error = "trim code " + std::to_string(code) + " out of 0..31";
        return -1;
    }
    trim_[index] = code;
    update_levels();
    return 0;
}

int SampleRx::set_cal(int cal) {
    cal_ = cal != 0;
    update_levels();
    return 0;
}

int SampleRx::set_idle(int idle) {
    idle_ = idle != 0;
    return 0;
}

void SampleRx::next_word(int codes[8]) {
    // a comparator whose level is more than 9 sigma from the held value decides without a
    // draw (the other outcome has a probability below 1e-18)
    const double zcut = 9.0;
    for (int j = 0; j < 8; ++j) {
        const long long m = code_++;
        const int bank = static_cast<int>(m & 1);   // even codes bank a, odd codes bank b
        double held = idle_ ? held_idle_ : held_[static_cast<size_t>(phase_idx_)];
        if (++phase_idx_ == kPrbsPeriod) phase_idx_ = 0;   // m mod 127
        if (p_.noise_hold > 0) held += p_.noise_hold * gauss_(rng_);
        int c[9];
        c[0] = 1;
        c[8] = 0;
        for (int k = 1; k <= kPerBank; ++k) {
            const double lv = level_[bank * kPerBank + k - 1];
            if (p_.noise_comp > 0) {
                const double z = (lv - held) / p_.noise_comp;
                if (z > zcut) c[k] = 0;
                else if (z < -zcut) c[k] = 1;
                else c[k] = gauss_(rng_) > z ? 1 : 0;
            } else {
                c[k] = held > lv ? 1 : 0;
            }
        }
        codes[j] = lut_[(c[1] << 0) | (c[2] << 1) | (c[3] << 2) | (c[4] << 3) | (c[5] << 4) |
                        (c[6] << 5) | (c[7] << 6)];
    }
}

int SampleRx::sent_bit(long n) const {
    return bits_[static_cast<size_t>(pmod(n, kPrbsPeriod))];
}

double SampleRx::switch_mv(int index, int code) const {
    if (index < 0 || index >= kComparators || code < 0 || code > kTrimMax)
        return std::numeric_limits<double>::quiet_NaN();
    return 1e3 * sp(index, code);
}

int SampleRx::best_trim(int index) const {
    if (index < 0 || index >= kComparators) return -1;
    int best = 0;
    for (int c = 1; c <= kTrimMax; ++c)
        if (std::fabs(sp(index, c)) < std::fabs(sp(index, best))) best = c;
    return best;
}

int SampleRx::trim_reachable(int index) const {
    if (index < 0 || index >= kComparators) return -1;
    const int b = best_trim(index);
    double step = 0;
    if (b > 0) step = std::max(step, std::fabs(sp(index, b) - sp(index, b - 1)));
    if (b < kTrimMax) step = std::max(step, std::fabs(sp(index, b + 1) - sp(index, b)));
    return std::fabs(sp(index, b)) <= step ? 1 : 0;
}

int SampleRx::set_offset_mv(int index, double mv) {
    if (check_index(index)) return -1;
    if (!std::isfinite(mv)) {
        error = "offset must be finite";
        return -1;
    }
    offset_[index] = mv * 1e-3;
    update_levels();
    return 0;
}

double SampleRx::lsb_mv() const { return 1e3 * mean_step(p_); }

int SampleRx::ls_taps(int nwords, double *h1, double *h2, double *level) {
    if (nwords < 1) {
        error = "ls_taps needs at least one word";
        return -1;
    }
    if (!h1 || !h2 || !level) {
        error = "ls_taps: NULL output";
        return -1;
    }
    const bool cal = cal_, idle = idle_;
    cal_ = idle_ = false;
    update_levels();
    // normal equations of code - 3.5 = level d[n] + h1 d[n-1] + h2 d[n-2] + c
    double A[4][4] = {{0}}, r[4] = {0};
    int codes[8];
    for (int w = 0; w < nwords; ++w) {
        const long long m0 = code_;
        next_word(codes);
        for (int j = 0; j < 8; ++j) {
            const long n = static_cast<long>(m0 + j - cursor_);
            const double x[4] = {sent_bit(n) ? 1.0 : -1.0, sent_bit(n - 1) ? 1.0 : -1.0,
                                 sent_bit(n - 2) ? 1.0 : -1.0, 1.0};
            const double y = gray2bin(codes[j]) - 3.5;   // the code, as the logic decodes it
            for (int a = 0; a < 4; ++a) {
                r[a] += x[a] * y;
                for (int b = 0; b < 4; ++b) A[a][b] += x[a] * x[b];
            }
        }
    }
    cal_ = cal;
    idle_ = idle;
    update_levels();
    // Gaussian elimination with partial pivoting
    for (int c = 0; c < 4; ++c) {
        int piv = c;
        for (int i = c + 1; i < 4; ++i)
            if (std::fabs(A[i][c]) > std::fabs(A[piv][c])) piv = i;
        if (std::fabs(A[piv][c]) < 1e-9 * (1 + std::fabs(A[0][0]))) {
            error = "ls_taps: the sent bits of these words do not determine the taps";
            return -1;
        }
        if (piv != c) {
            for (int k = 0; k < 4; ++k) std::swap(A[c][k], A[piv][k]);
            std::swap(r[c], r[piv]);
        }
        for (int i = c + 1; i < 4; ++i) {
            const double f = A[i][c] / A[c][c];
            for (int k = c; k < 4; ++k) A[i][k] -= f * A[c][k];
            r[i] -= f * r[c];
        }
    }
    double x[4];
    for (int i = 3; i >= 0; --i) {
        double s = r[i];
        for (int k = i + 1; k < 4; ++k) s -= A[i][k] * x[k];
        x[i] = s / A[i][i];
    }
    *level = x[0];
    *h1 = x[1];
    *h2 = x[2];
    return 0;
}

}  // namespace rafter
