#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <string>

#include "lock_point.hpp"
#include "loop_linear.hpp"
#include "params.hpp"
#include "replay.hpp"
#include "search.hpp"
#include "step_bandwidth.hpp"

namespace {

using namespace herzlock;

const char* kUsage =
    "usage: herzlock_model PARAMS search [--target-hz F] [--cnt-dead-from-code C] [--gain-scale X] [--until-s T]\n"
    "       herzlock_model PARAMS replay --code C --c1 V --t-release S --fb0 S --ref0 S --cycles N\n"
    "                                    [--gain-scale X] [--f-scale X] [--out FILE]\n"
    "       herzlock_model PARAMS linear [--code C] [--gain-scale X]\n";

// ---- OPTIONS
class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& allowed) {
        for (int i = first; i < argc; i += 2) {
            const std::string key = argv[i];
            if (!allowed.count(key)) throw InputError("unknown option '" + key + "'");
            if (i + 1 >= argc) throw InputError(key + " needs a value");
            if (values_.count(key)) throw InputError(key + " given twice");
            values_[key] = argv[i + 1];
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    double number(const std::string& key) const {
        const std::string& text = values_.at(key);
        char* end = nullptr;
        errno = 0;
        const double v = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno != 0 || !std::isfinite(v))
            throw InputError(key + ": '" + text + "' is not a number");
        return v;
    }

    double number(const std::string& key, double fallback) const { return has(key) ? number(key) : fallback; }

    double required(const std::string& key) const {
        if (!has(key)) throw InputError("missing option " + key);
        return number(key);
    }

    int whole(const std::string& key, double value, int low, int high) const {
        if (value != std::floor(value) || value < low || value > high)
            throw InputError(key + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    std::string text(const std::string& key) const { return has(key) ? values_.at(key) : std::string(); }

private:
    std::map<std::string, std::string> values_;
};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// ---- LINEAR FIGURES AT THE LOCK POINT
void print_linear(const ModelParams& p, const LockPoint& lock) {
    const FreqFigures f = frequency_figures(linear_params(p, lock));
    print("bandwidth_mhz", f.bandwidth_hz / 1e6);
    print("peaking_db", f.peaking_db);
    print("crossover_mhz", f.crossover_hz / 1e6);
    print("margin_deg", f.phase_margin_deg);
    print("kvco_lock_mhz_per_v", lock.kvco / 1e6);
    print("icp_ua", lock.icp_a * 1e6);
    print("vtune_lock_v", lock.vtune);
}

double gain_scale(const Options& o) {
    const double g = o.number("--gain-scale", 1.0);
    if (!(g > 0)) throw InputError("--gain-scale must be > 0");
    return g;
}

int run_search_mode(ModelParams p, const Options& o) {
    SearchOptions so;
    so.gain_scale = gain_scale(o);
    so.until_s = o.number("--until-s", so.until_s);
    if (!(so.until_s > 0)) throw InputError("--until-s must be > 0");
    if (o.has("--target-hz")) {
        const double f = o.number("--target-hz");
        if (!(f > 0)) throw InputError("--target-hz must be > 0");
        p.f_ref = f / p.n_div;
    }
    if (o.has("--cnt-dead-from-code"))
        so.cnt_dead_from_code = o.whole("--cnt-dead-from-code", o.number("--cnt-dead-from-code"), 0, 64);

    const SearchResult r = run_search(p, so);
    print("lock_time_us", r.lock_time_s * 1e6);
    print("restarts", r.status.restarted ? 1 : 0);
    print("code", r.status.code);
    print("tail", r.controls.tail);
    print("cal_done", r.status.cal_done);
    print("cal_fail", r.status.cal_fail);
    print("locked", r.lock ? 1 : 0);
    print("logic_locked", r.status.locked);
    print("lol", r.status.lol);
    print("lock_hold_ppm", r.worst_hold_ppm);
    if (r.lock) {
        const LockPoint lock = lock_point(p, r.controls.band, r.controls.icp, so.gain_scale);
        print_linear(p, lock);
        print("bandwidth_step_mhz", step_response(p, lock, so.gain_scale).bandwidth_hz / 1e6);
    }
    print("cpu_s", cpu_seconds());
    if (!r.lock) {
        if (r.status.cal_fail)
            std::fprintf(stderr, "herzlock_model: cal_fail at %g s\n", r.t_end);
        else
            std::fprintf(stderr, "herzlock_model: no lock by %g s (cal_done %d, logic's locked %d)\n",
                         so.until_s, r.status.cal_done, r.status.locked);
        return 1;
    }
    return 0;
}

int run_replay_mode(const ModelParams& p, const Options& o) {
    ReplayInput in;
    in.code = o.whole("--code", o.required("--code"), 0, 63);
    in.c1_v = o.required("--c1");
    in.t_release = o.required("--t-release");
    in.fb0 = o.required("--fb0");
    in.ref0 = o.required("--ref0");
    in.cycles = o.whole("--cycles", o.required("--cycles"), 1, 10000000);
    in.gain_scale = gain_scale(o);
    in.f_scale = o.number("--f-scale", 1.0);

    const ReplayResult r = run_replay(p, in);
    const std::string out = o.text("--out");
    if (!out.empty()) {
        std::FILE* f = std::fopen(out.c_str(), "w");
        if (!f) throw InputError("cannot write " + out);
        for (const PairedError& e : r.errors) std::fprintf(f, "%.15e %.9e\n", e.t_ref, e.error);
        if (std::fclose(f) != 0) throw InputError("cannot write " + out);
    }
    print("settle_ns", r.settle_after_release * 1e9);
    print("first_error_ps", r.errors.front().error * 1e12);
    print("lock_hold_ppm", r.settle.worst_tail_ppm);
    print("cpu_s", cpu_seconds());
    if (!r.settle.held) {
        std::fprintf(stderr, "herzlock_model: the replay did not settle within 50 us of the release\n");
        return 1;
    }
    return 0;
}

int run_linear_mode(const ModelParams& p, const Options& o) {
    const int code = o.has("--code") ? o.whole("--code", o.number("--code"), 0, 63) : nearest_code(p);
    const LockPoint lock = lock_point(p, code, p.cp_code, gain_scale(o));
    print("code", code);
    print_linear(p, lock);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    const std::string mode = argv[2];
    try {
        const ModelParams p = read_params(argv[1]);
        if (mode == "search")
            return run_search_mode(p, Options(argc, argv, 3, {"--target-hz", "--cnt-dead-from-code", "--gain-scale", "--until-s"}));
        if (mode == "replay")
            return run_replay_mode(p, Options(argc, argv, 3, {"--code", "--c1", "--t-release", "--fb0", "--ref0", "--cycles",
                                                              "--gain-scale", "--f-scale", "--out"}));
        if (mode == "linear") return run_linear_mode(p, Options(argc, argv, 3, {"--code", "--gain-scale"}));
        std::fprintf(stderr, "herzlock_model: unknown mode '%s'\n%s", mode.c_str(), kUsage);
        return 2;
    } catch (const InputError& e) {
        std::fprintf(stderr, "herzlock_model: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "herzlock_model: %s\n", e.what());
        return 1;
    }
}
