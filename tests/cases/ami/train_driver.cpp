/* Test driver of the model's second mode and training (tests/test_ami_model.py builds it with
 * g++ against model/ami's sources and holds its output to model/flash2.py and tb/logic_bench.py's
 * LmsRef). Two uses:
 *
 *   train_driver flash2 < commands      one result line a command line (below): the C++ port of
 *                                       model/flash2.py and LmsRef on given inputs
 *   train_driver trace PARAMS IMPULSE WAVE SI UI CALL
 *                                       AMI_Init (AmiRx::init) of the parameter string in the
 *                                       file PARAMS on the impulse (one V/s sample a line),
 *                                       then GetWave on WAVE (one pad sample a line) in calls
 *                                       of CALL samples; prints one line a whole word of the
 *                                       logic (RxLogic's trace, model/ami/train.h), then the
 *                                       last params_out
 *
 * Commands (integers): targets L H1 H2 P | allowed L H1 H2 | place K Z LIVE V |
 * table V1..V7 H1 H2 (a view N: left out) | sum P PREV1 PREV2 C0..C15 D0..D15 |
 * update A0 A1 A2 S P SHIFT | lms L H1 H2 (a new LmsRef: prints ok) |
 * step EN SHIFT C14 C15 DEC (prints the taps and the accumulators)
 */
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "flash2.h"
#include "rafter_rx.h"
#include "train.h"

using namespace rafter;

namespace {

std::vector<double> read_column(const char *path) {
    std::ifstream f(path);
    std::vector<double> v;
    double x;
    while (f >> x) v.push_back(x);
    return v;
}

int run_flash2() {
    std::string line;
    LmsRef lms;
    while (std::getline(std::cin, line)) {
        std::istringstream in(line);
        std::string cmd;
        if (!(in >> cmd)) continue;
        if (cmd == "targets") {
            long long l, h1, h2;
            int p;
            in >> l >> h1 >> h2 >> p;
            const auto t = flash2::targets(l, h1, h2, p);
            std::cout << t[1] << " " << t[2] << " " << t[3] << " " << t[5] << " " << t[6] << " " << t[7] << "\n";
        } else if (cmd == "allowed") {
            long long l, h1, h2;
            in >> l >> h1 >> h2;
            std::cout << (flash2::switch_allowed(l, h1, h2) ? 1 : 0) << "\n";
        } else if (cmd == "place") {
            int k, z, live;
            long long v;
            in >> k >> z >> live >> v;
            try {
                std::cout << flash2::place(k, z, live, v) << "\n";
            } catch (const std::exception &) {
                std::cout << "error\n";
            }
        } else if (cmd == "table") {
            std::array<long long, 8> views{};
            views[0] = flash2::kNone;
            for (int k = 1; k <= 7; ++k) {
                std::string a;
                in >> a;
                views[k] = a == "N" ? flash2::kNone : std::stoll(a);
            }
            long long h1, h2;
            in >> h1 >> h2;
            const auto t = flash2::dfe_table(views, h1, h2);
            std::cout << t[0] << " " << t[1] << " " << t[2] << " " << t[3] << "\n";
        } else if (cmd == "sum") {
            int p, p1, p2, c[16], d[16];
            in >> p >> p1 >> p2;
            for (int &x : c) in >> x;
            for (int &x : d) in >> x;
            std::cout << flash2::lms2_sum(c, d, 16, p1, p2, p) << "\n";
        } else if (cmd == "update") {
            long long a[3];
            int s, p, sh;
            in >> a[0] >> a[1] >> a[2] >> s >> p >> sh;
            flash2::lms2_update(a, s, p, sh);
            std::cout << a[0] << " " << a[1] << " " << a[2] << "\n";
        } else if (cmd == "lms") {
            long long l, h1, h2;
            in >> l >> h1 >> h2;
            lms = LmsRef(l, h1, h2);
            std::cout << "ok\n";
        } else if (cmd == "step") {
            int en, sh, c14, c15, dec;
            in >> en >> sh >> c14 >> c15 >> dec;
            lms.step(en, sh, c14, c15, dec);
            const auto t = lms.taps();
            const auto a = lms.accumulators();
            std::cout << t[0] << " " << t[1] << " " << t[2] << " " << a[0] << " " << a[1] << " " << a[2] << "\n";
        } else {
            std::cerr << "unknown command " << cmd << "\n";
            return 2;
        }
    }
    return 0;
}

int run_trace(char **argv) {
    std::ifstream pf(argv[2]);
    std::stringstream ps;
    ps << pf.rdbuf();
    std::vector<double> h = read_column(argv[3]);
    std::vector<double> wave = read_column(argv[4]);
    const double si = std::stod(argv[5]), ui = std::stod(argv[6]);
    const long call = std::stol(argv[7]);
    AmiRx rx;
    std::vector<WordTrace> tr;
    rx.set_trace(&tr);
    rx.init(h.data(), static_cast<long>(h.size()), 0, si, ui, ps.str().c_str());
    std::vector<double> clocks(static_cast<size_t>(call / (ui / si)) + 16);
    for (size_t i = 0; i < wave.size(); i += static_cast<size_t>(call)) {
        const long n = static_cast<long>(std::min(wave.size() - i, static_cast<size_t>(call)));
        rx.get_wave(wave.data() + i, n, clocks.data());
    }
    for (const WordTrace &w : tr) {
        std::cout << "W " << w.word << " " << w.state << " " << w.phase << " " << w.upd << " " << w.s;
        for (int x : w.codes) std::cout << " " << x;
        for (int x : w.decs) std::cout << " " << x;
        for (int x : w.trims) std::cout << " " << x;
        for (int x : w.table) std::cout << " " << x;
        for (int k = 1; k <= 7; ++k) {
            if (w.views[k] == flash2::kNone) std::cout << " N";
            else std::cout << " " << w.views[k];
        }
        for (long long x : w.taps) std::cout << " " << x;
        for (long long x : w.acc) std::cout << " " << x;
        std::cout << "\n";
    }
    std::cout << "P " << rx.params_out << "\n";
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        if (argc == 2 && std::string(argv[1]) == "flash2") return run_flash2();
        if (argc == 8 && std::string(argv[1]) == "trace") return run_trace(argv);
    } catch (const std::exception &e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
    std::cerr << "usage: train_driver flash2 | trace PARAMS IMPULSE WAVE SI UI CALL\n";
    return 2;
}
