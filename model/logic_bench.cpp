#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>

#include "measure.hpp"
#include "oscillator.hpp"

namespace herzlock {

namespace {

constexpr unsigned kWindow = 1024;     // P at reset
constexpr int kSettleCycles = 250;     // herzlock_ctrl's SETTLE_CYC
constexpr int kIdleCycles = 32;        // herzlock_ctrl's IDLE
constexpr int kOutcomeCycles = kIdleCycles + 6;  // last count to cal_done (after the bank's settle) or cal_fail
constexpr int kBiasCycles = 3;         // reset release to bias_en, two synchroniser flops and seq
constexpr int kLatchCycles = kBiasCycles + kSettleCycles;  // reset release to the overrides' latch
constexpr int kTailSettle = 8;         // herzlock_ctrl's TAIL_SETTLE
constexpr int kCoarseLift = 2;         // herzlock_ctrl's COARSE_LIFT
constexpr int kTailTop = 15;
constexpr double kLockPpm = 20.0;
constexpr int kLockTailCycles = 60;
constexpr double kFailWatch = 20e-6;   // s watched after cal_fail

enum Address { kBand = 0, kIcp = 1, kP = 2, kThreshold = 3, kLock = 4, kTail = 5 };

std::string format(const char* f, ...) {
    char buffer[512];
    va_list args;
    va_start(args, f);
    std::vsnprintf(buffer, sizeof buffer, f, args);
    va_end(args);
    return buffer;
}

double clock_period(const ModelParams& p) { return 4.0 / p.f_ref; }

ModelParams with_target(ModelParams p, double f_target) {
    p.f_ref = f_target / p.n_div;
    return p;
}

// The cases built on exact counts judge the search's rules: the tail's pull on f is left out,
// so that the check at the kept tail sees the search's own count.
ModelParams without_tail_pull(ModelParams p) {
    p.osc_df_tail_hz = 0;
    return p;
}

// Codes other than `except` whose ideal error lies within `counts` of zero.
std::vector<int> codes_within(const ModelParams& p, double counts, int except_a, int except_b = -1) {
    std::vector<int> found;
    for (int c = 0; c < 64; ++c)
        if (c != except_a && c != except_b && std::abs(ideal_error(p, c, kWindow)) <= counts) found.push_back(c);
    return found;
}

std::string list(const std::vector<int>& codes) {
    std::string s;
    for (int c : codes) s += (s.empty() ? "" : " ") + std::to_string(c);
    return s;
}

}  // namespace

// ---- SEARCH REFERENCE
void SearchReference::begin(unsigned p, unsigned threshold) {
    active_ = true;
    p_ = p;
    threshold_ = threshold;
    pass_ = 1;
    windows_ = 0;
    last_pass_ = Outcome::running;
    start_pass();
}

void SearchReference::start_pass() {
    code_ = 0;
    bit_ = 5;
    trial_ = 32;
    last_ = false;
    best_code_ = 0;
    best_error_ = -1;
}

std::string SearchReference::window(int code, unsigned m) {
    if (!active_) return format("a search window at code %d with no search running", code);
    std::string message;
    ++windows_;
    if (code != trial_) {
        message = format("search window %d measured code %d where the rules ask for %d", windows_, code, trial_);
        trial_ = code;
    }

    // (3)
    const long error = std::labs(static_cast<long>(m) - static_cast<long>(p_));
    if (best_error_ < 0 || error < best_error_ || (error == best_error_ && code < best_code_)) {
        best_error_ = error;
        best_code_ = code;
    }

    // (1), (2)
    if (!last_) {
        if (m > p_) code_ = trial_;
        if (bit_ == 0) {
            last_ = true;
            trial_ = code_;
        } else {
            --bit_;
            trial_ = code_ | 1 << bit_;
        }
        return message;
    }

    // (4)
    if (best_error_ <= static_cast<long>(threshold_)) {
        last_pass_ = Outcome::done;
        active_ = false;
    } else if (pass_ == 1) {
        last_pass_ = Outcome::restart;
        ++pass_;
        start_pass();
    } else {
        last_pass_ = Outcome::fail;
        active_ = false;
    }
    return message;
}

SearchReference::Outcome SearchReference::outcome() const {
    return active_ ? Outcome::running : last_pass_;
}

// ---- TRIM REFERENCE
int kept_tail(const std::function<bool(int)>& amp_hi) {
    int code = kTailTop;
    while (amp_hi(code) && code > 0) --code;
    if (amp_hi(code)) return code;
    return code == kTailTop ? kTailTop : code + 1;
}

bool amp_hi_at(const ModelParams& p, int band, int tail, int stuck, double scale) {
    if (stuck >= 0) return stuck != 0;
    const Oscillator osc(p);
    return osc.amp_hi(tail, scale * osc.frequency(band, p.vmid, tail));
}

int coarse_tail(const ModelParams& p, int stuck, double scale) {
    return kept_tail([&](int x) { return amp_hi_at(p, 0, x, stuck, scale); });
}

int lifted_tail(int coarse) { return std::min(kTailTop, coarse + kCoarseLift); }

double trip_margin(const ModelParams& p, int band) {
    const Oscillator osc(p);
    double least = 1e300;
    for (int x = 0; x <= kTailTop; ++x) {
        const double a = osc.amplitude(x, osc.frequency(band, p.vmid, x));
        least = std::min(least, std::abs(a / p.amp_trip_v - 1));
    }
    return least;
}

// ---- LOCK REFERENCE
void LockReference::window(unsigned p, unsigned tolerance, unsigned k, unsigned m) {
    const unsigned error = m > p ? m - p : p - m;
    const unsigned k_least = k == 0 ? 1 : k;
    if (error <= tolerance) {
        if (run_ < 15) ++run_;
        if (run_ >= k_least) locked_ = true;
    } else {
        run_ = 0;
        if (locked_) lol_ = true;
        locked_ = false;
    }
}

// ---- TABLE
double hold_frequency(const ModelParams& p, int code, int tail) {
    return Oscillator(p).frequency(code, p.vmid, tail < 0 ? lifted_tail(coarse_tail(p)) : tail);
}

double target_frequency(const ModelParams& p) { return p.f_ref * p.n_div; }

double ideal_error(const ModelParams& p, int code, unsigned window) {
    return window * (hold_frequency(p, code) / target_frequency(p) - 1);
}

int least_error_code(const ModelParams& p) {
    int best = 0;
    for (int c = 1; c < 64; ++c)
        if (std::abs(ideal_error(p, c, kWindow)) < std::abs(ideal_error(p, best, kWindow))) best = c;
    return best;
}

std::vector<int> near_codes(const ModelParams& p, unsigned window, double counts) {
    const double least = std::abs(ideal_error(p, least_error_code(p), window));
    std::vector<int> found;
    for (int c = 0; c < 64; ++c)
        if (std::abs(ideal_error(p, c, window)) <= least + counts) found.push_back(c);
    return found;
}

// ---- REGISTERS
void Registers::write(int addr, unsigned data) {
    switch (addr) {
        case kBand: band = data & 0x13f; break;
        case kIcp: icp = data & 7; break;
        case kP: p = data & 0xffff; break;
        case kThreshold: threshold = data & 0xff; break;
        case kLock:
            lock_tol = data & 0xff;
            lock_k = data >> 8 & 0xf;
            break;
        case kTail: tail = data & 0x10f; break;
        default: break;
    }
}

// RUN
BenchRun::BenchRun(const BenchCase& c) : case_(c), sim_(c.params, [&] {
    LoopOptions o = c.loop;
    o.logic_clock = true;
    return o;
}()) {}

void BenchRun::fail(const std::string& message) {
    if (std::find(failures_.begin(), failures_.end(), message) == failures_.end()) failures_.push_back(message);
}

void BenchRun::write(int addr, unsigned data) { writes_.emplace_back(addr, data); }

void BenchRun::reset(int cycles) {
    logic_.set_reset(true);
    sim_.set_controls(logic_.controls());
    in_reset_ = true;
    release_after_ = cycle_ + cycles;
    check_reset_values("at reset");
    clear_after_reset();
}

void BenchRun::clear_after_reset() {
    writes_.clear();
    shadow_ = shadow_before_ = Registers{};
    search_ = SearchReference{};
    lock_ = LockReference{};
    window_ = Window{};
    window_high_ = false;
    search_windows_ = lock_windows_ = 0;
    searches_ = restarts_seen_ = 0;
    outcome_check_at_ = -1;
    lock_check_due_ = false;
    lock_count_low_ = lock_count_high_ = -1;
    band_seen_ = -1;
    band_change_cycle_ = cycle_;
    hold_seen_ = false;
    t_search_start_ = t_cal_done_ = t_cal_fail_ = t_locked_ = t_lol_ = -1;
    band_at_end_ = -1;
    tail_fixed_ = false;
    tail_seen_ = kTailTop;
    tail_step_cycle_ = -1;
    trim_due_ = check_due_ = coarse_due_ = back_to_top_ = false;
    check_band_ = kept_ = tail_frozen_ = trim_band_ = coarse_ = coarse_seen_ = -1;
    search_tail_ = kTailTop;
    band_fixed_ = rerun_ = false;
    detector_off_ = amp_en_seen_ = false;
    check_windows_ = 0;
    check_outcome_at_ = -1;
    check_verdict_ = 0;
}

void BenchRun::check_reset_values(const char* when) {
    const Controls c = logic_.controls();
    const LogicFlags f = logic_.flags();
    if (c.bias_en || c.amp_en || c.hold || c.band != 0 || c.icp != 3 || c.tail != kTailTop || f.cal_done ||
        f.cal_fail || f.locked || f.lol)
        fail(format("outputs %s: bias_en %d amp_en %d hold %d band %d icp %d tail %d cal_done %d cal_fail %d locked %d "
                    "lol %d, not their reset values", when, c.bias_en, c.amp_en, c.hold, c.band, c.icp, c.tail,
                    f.cal_done, f.cal_fail, f.locked, f.lol));
}

void BenchRun::clock_rise() {
    shadow_before_ = shadow_;
    bool wrote = false;
    if (!in_reset_ && !writes_.empty()) {
        const auto [addr, data] = writes_.front();
        writes_.pop_front();
        logic_.write_register(addr, data);
        shadow_.write(addr, data);
        wrote = true;
    }
    logic_.set_amp_hi(case_.amp_stuck >= 0 ? case_.amp_stuck != 0 : sim_.amp_hi());
    logic_.set_clk(true);
    sim_.set_controls(logic_.controls());
    ++cycle_;
    if (in_reset_) {
        check_reset_values("during reset");
        return;
    }
    if (!wrote) status_ = logic_.status();
    watch();
    if (case_.on_clock) case_.on_clock(*this);
}

void BenchRun::clock_fall() {
    logic_.set_clk(false);
    if (in_reset_ && cycle_ >= release_after_ && time() >= first_release_s_) {
        logic_.set_reset(false);
        sim_.set_controls(logic_.controls());
        in_reset_ = false;
        release_cycle_ = cycle_;
    }
}

// Every rising edge: flags, the references' verdicts, window starts and ends.
void BenchRun::watch() {
    const LogicProbe probe = logic_.probe();
    const LogicFlags f = logic_.flags();
    const Controls c = logic_.controls();

    // ---- FLAGS
    if (f.cal_done && f.cal_fail) fail("cal_done and cal_fail both high");
    if (f.cal_done && t_cal_done_ < 0) {
        t_cal_done_ = time();
        band_at_end_ = c.band;
    }
    if (f.cal_fail && t_cal_fail_ < 0) {
        t_cal_fail_ = time();
        band_at_end_ = c.band;
    }
    if (t_cal_done_ >= 0) {
        if (!f.cal_done) fail("cal_done fell before reset");
        if (c.hold) fail("hold rose after cal_done");
    }
    if (t_cal_fail_ >= 0) {
        if (!f.cal_fail) fail("cal_fail fell before reset");
        if (!c.hold) fail("hold fell after cal_fail");
        if (f.locked) fail("locked rose after cal_fail");
    }
    if (band_at_end_ >= 0 && c.band != band_at_end_)
        fail(format("band moved from %d to %d after the calibration ended", band_at_end_, c.band));
    // ---- BANK SETTLE BEFORE RELEASE
    if (c.band != band_seen_) {
        band_seen_ = c.band;
        band_change_cycle_ = cycle_;
    }
    if (hold_seen_ && !c.hold && cycle_ - band_change_cycle_ < kIdleCycles)
        fail(format("hold fell %ld cycles after the band's last change, under the bank's %d of settle",
                    cycle_ - band_change_cycle_, kIdleCycles));
    hold_seen_ = c.hold;

    watch_detector(c, f, probe);
    watch_tail(c, probe);

    if (f.locked && t_locked_ < 0) t_locked_ = time();
    if (f.lol && t_lol_ < 0) t_lol_ = time();
    if (t_lol_ >= 0 && !f.lol) fail("lol fell before reset");
    if (!c.bias_en && cycle_ > release_cycle_ + kBiasCycles) fail("bias_en low out of reset");

    // ---- LOCK WATCH
    // the flags one edge after each window's count
    if (lock_check_due_) {
        lock_check_due_ = false;
        if (f.locked != lock_.locked() || f.lol != lock_.lol())
            fail(format("lock window %d: locked %d lol %d where the reference has %d %d", lock_windows_, f.locked,
                        f.lol, lock_.locked(), lock_.lol()));
    }

    // ---- SEARCH OUTCOME
    if (outcome_check_at_ >= 0 && cycle_ >= outcome_check_at_) {
        outcome_check_at_ = -1;
        const SearchReference::Outcome o = search_.outcome();
        if (o == SearchReference::Outcome::done || o == SearchReference::Outcome::fail) {
            // done releases at once with the tail overridden, else the trim or the check follows
            const bool done = o == SearchReference::Outcome::done;
            const bool release = done && tail_fixed_;
            if (f.cal_done != release || f.cal_fail != !done)
                fail(format("after the search's last window cal_done %d cal_fail %d where the reference has %s",
                            f.cal_done, f.cal_fail, !done ? "fail" : release ? "done" : "the tail's trim or check next"));
            if (c.band != search_.best_code())
                fail(format("search ended on band %d, the code of least error is %d", c.band, search_.best_code()));
        } else if (f.cal_done || f.cal_fail) {
            fail("the search ended where the reference restarts it");
        }
    }

    // ---- CHECK OUTCOME
    if (check_outcome_at_ >= 0 && cycle_ >= check_outcome_at_) {
        check_outcome_at_ = -1;
        const bool release = check_verdict_ == 1, again = check_verdict_ == 2;
        if (f.cal_done != release || f.cal_fail != (check_verdict_ == 3))
            fail(format("after check window %d (M %u of P %u, threshold %u) cal_done %d cal_fail %d where the rule %s",
                        check_windows_, last_check_m_, check_p_, check_threshold_, f.cal_done, f.cal_fail,
                        release ? "releases" : again ? "searches again" : "ends in cal_fail"));
        if (again && searches_ != searches_before_check_ + 1) fail("no search again after the missed check");
    }

    // ---- CHECK START
    if (probe.check_start) {
        check_p_ = shadow_.p;
        check_threshold_ = shadow_.threshold;
    }

    // ---- SEARCH START
    if (probe.search_start) {
        if (!case_.expect.search) fail("the band search started with the override set");
        if (coarse_due_) {
            coarse_due_ = trim_due_ = false;
            search_tail_ = c.tail;
            if (c.tail != lifted_tail(coarse_))
                fail(format("search started at tail %d, the coarse trim's rule keeps %d, so the search runs at %d",
                            c.tail, coarse_, lifted_tail(coarse_)));
        } else if (searches_ == 0 && !tail_fixed_) {
            fail("the search started with no coarse trim");
        }
        if (search_.active()) fail("the band search started again while running");
        search_.begin(shadow_.p, shadow_.threshold);
        ++searches_;
        t_search_start_ = time();
    }

    // ---- WINDOW START
    if (probe.count_start) {
        if (window_.open) fail("a count window asked for while one is open");
        window_ = Window{};
        window_.open = true;
        window_.lock = probe.lock_watch;
        window_.start_cycle = cycle_;
        window_.code = c.band;
        window_.check = probe.checking;
        if (window_.check) {
            window_.p = check_p_;
            if (!check_due_) fail("a check window where the rule asks for none");
            if (c.tail != kept_) fail(format("check window at tail %d, the trim's rule keeps %d", c.tail, kept_));
            if (c.band != check_band_) fail(format("check window on band %d, expected %d", c.band, check_band_));
            if (!c.hold) fail("hold low in the check window");
            check_due_ = trim_due_ = false;
            tail_frozen_ = c.tail;
        } else if (window_.lock) {
            window_.p = shadow_before_.p;
            window_.tol = shadow_before_.lock_tol;
            window_.k = shadow_before_.lock_k;
            if (t_cal_done_ < 0) fail("a lock window before cal_done");
        } else {
            window_.p = search_.p();
            if (!search_.active()) fail("a search window with no search running");
            if (!c.hold) fail("hold low in a search window");
            if (search_.pass() == 2 && !status_.restarted) fail("restarted bit low in the second search");
            if (search_.pass() == 1 && status_.restarted) fail("restarted bit high in the first search");
        }
    }
    if (window_.open) {
        if (c.band != window_.code) window_.code_moved = true;
        if (probe.window) ++window_.cycles;
    }
    window_high_ = probe.window;

    if (probe.count_done) window_done(probe);
}

void BenchRun::window_done(const LogicProbe& probe) {
    if (!window_.open) {
        fail("a count with no window asked for");
        return;
    }
    window_.open = false;
    const unsigned m = probe.count;
    const long cycles = cycle_ - window_.start_cycle;
    const char* kind = window_.lock ? "lock" : "search";
    const int index = (window_.lock ? lock_windows_ : search_windows_) + 1;

    if (window_.code_moved) fail(format("%s window %d: band moved inside the window", kind, index));
    if (probe.timeout) {
        if (m != 0) fail(format("%s window %d timed out with a count of %u", kind, index, m));
        if (cycles > 2 * static_cast<long>(window_.p) + 2)
            fail(format("%s window %d timed out after %ld cycles, past 2P (%u)", kind, index, cycles, 2 * window_.p));
        if (window_.own_count > 0)
            fail(format("%s window %d timed out while cnt_clk ran (%ld edges)", kind, index, window_.own_count));
        max_timeout_cycles_ = std::max(max_timeout_cycles_, cycles);
        ++timeouts_;
    } else {
        if (std::labs(static_cast<long>(m) - window_.own_count) > 1)
            fail(format("%s window %d counted %u where the bench saw %ld cnt_clk edges", kind, index, m, window_.own_count));
        if (window_.cycles != static_cast<int>(window_.p))
            fail(format("%s window %d lasted %d cycles where P of its start is %u", kind, index, window_.cycles, window_.p));
    }

    if (window_.check) {
        check_done(m);
        return;
    }
    if (window_.lock) {
        ++lock_windows_;
        if (lock_.locked() && window_.p == kWindow) {
            lock_count_low_ = lock_count_low_ < 0 ? m : std::min<long>(lock_count_low_, m);
            lock_count_high_ = std::max<long>(lock_count_high_, m);
        }
        lock_.window(window_.p, window_.tol, window_.k, m);
        lock_check_due_ = true;
        return;
    }
    ++search_windows_;
    const std::string message = search_.window(window_.code, m);
    if (!message.empty()) fail(message);
    if (search_.windows() % 7 == 0) {
        outcome_check_at_ = cycle_ + kOutcomeCycles;
        if (search_.last_pass() == SearchReference::Outcome::restart && search_.pass() == 2) ++restarts_seen_;
    }
    if (search_.outcome() == SearchReference::Outcome::done && !tail_fixed_) {
        if (rerun_) {
            check_due_ = true;
            check_band_ = search_.best_code();
        } else {
            expect_trim(search_.best_code(), true);
        }
    }
}

// One window at the kept tail: within the threshold of its start it releases, and so does a
// miss with the band overridden; a first miss runs the search again, a second ends in cal_fail.
void BenchRun::check_done(unsigned m) {
    ++check_windows_;
    last_check_m_ = m;
    const bool within = std::labs(static_cast<long>(m) - static_cast<long>(check_p_)) <= static_cast<long>(check_threshold_);
    check_verdict_ = within || band_fixed_ ? 1 : !rerun_ ? 2 : 3;
    if (check_verdict_ == 2) {
        rerun_ = true;
        searches_before_check_ = searches_;
    }
    check_outcome_at_ = cycle_ + kOutcomeCycles;
}

// The coarse trim at band 0, from the overrides' latch to the search's start.
void BenchRun::expect_coarse() {
    trim_due_ = coarse_due_ = true;
    trim_band_ = 0;
    coarse_ = coarse_tail(case_.params, case_.amp_stuck, sim_.frequency_scale());
    tail_step_cycle_ = cycle_;
}

// The fine trim at `band` and the check after it. After the search the tail goes back to 15
// first, a change that cannot be seen when the search ran at 15.
void BenchRun::expect_trim(int band, bool after_search) {
    const ModelParams& p = case_.params;
    const int stuck = case_.amp_stuck;
    trim_due_ = check_due_ = true;
    trim_band_ = check_band_ = band;
    const double scale = sim_.frequency_scale();
    kept_ = kept_tail([&](int x) { return amp_hi_at(p, band, x, stuck, scale); });
    back_to_top_ = after_search && search_tail_ != kTailTop;
    tail_step_cycle_ = after_search ? -1 : cycle_;
}

// The tail as the rule drives it: the override's code or 15 until the overrides' latch, then
// frozen with the override. Else each trim steps one code down every TAIL_SETTLE cycles while
// amp_hi is high at its band and at most one back up: the coarse trim at band 0 from the latch
// (none with the band overridden), the search at its code, the fine trim from 15 again at the
// searched or overriding code, and the tail frozen from the check's start.
void BenchRun::watch_tail(const Controls& c, const LogicProbe& probe) {
    const ModelParams& p = case_.params;
    const long since = cycle_ - release_cycle_;
    if (since >= kBiasCycles && since <= kLatchCycles) {
        const bool override_on = shadow_before_.tail & 0x100;
        const int want = override_on ? static_cast<int>(shadow_before_.tail & 0xf) : kTailTop;
        if (c.tail != want) fail(format("tail %d %ld cycles after reset, %d before the overrides' latch", c.tail, since, want));
    }
    if (since == kLatchCycles) {
        tail_fixed_ = shadow_before_.tail & 0x100;
        band_fixed_ = shadow_before_.band & 0x100;
        if (tail_fixed_) tail_frozen_ = c.tail;
        const bool search_now = !band_fixed_ && tail_fixed_;
        if (probe.search_start != search_now)
            fail(format("search start %d at the overrides' latch with the band override %d and the tail override %d",
                        probe.search_start, band_fixed_, tail_fixed_));
        if (!tail_fixed_) {
            if (band_fixed_) expect_trim(static_cast<int>(shadow_before_.band & 0x3f), false);
            else expect_coarse();
        }
    }

    if (tail_frozen_ >= 0) {
        if (c.tail != tail_frozen_) fail(format("tail moved from %d to %d after it was frozen", tail_frozen_, c.tail));
    } else if (coarse_due_ && probe.search_start) {
        // the coarse trim's end: the code it keeps by its last step, and the search lifted from it
        const bool high = amp_hi_at(p, 0, tail_seen_, case_.amp_stuck, sim_.frequency_scale());
        coarse_seen_ = high || tail_seen_ == kTailTop ? tail_seen_ : tail_seen_ + 1;
        if (tail_step_cycle_ >= 0 && cycle_ - tail_step_cycle_ != kTailSettle)
            fail(format("the coarse trim ended %ld cycles after its last step, not TAIL_SETTLE (%d)",
                        cycle_ - tail_step_cycle_, kTailSettle));
        if (c.band != 0) fail(format("the coarse trim ended on band %d", c.band));
    } else if (trim_due_) {
        if (c.tail != tail_seen_) {
            if (back_to_top_) {
                if (c.tail != kTailTop) fail(format("the fine trim began at tail %d, not 15", c.tail));
                back_to_top_ = false;
            } else {
                const bool down = c.tail == tail_seen_ - 1, up = c.tail == tail_seen_ + 1;
                const bool high = amp_hi_at(p, trim_band_, tail_seen_, case_.amp_stuck, sim_.frequency_scale());
                const char* which = coarse_due_ ? "coarse" : "fine";
                if (!down && !up) fail(format("tail stepped from %d to %d in the %s trim", tail_seen_, c.tail, which));
                if (down && !high) fail(format("tail stepped down from %d where amp_hi is low", tail_seen_));
                if (up && high) fail(format("tail stepped back up from %d where amp_hi is high", tail_seen_));
                if (tail_step_cycle_ >= 0 && cycle_ - tail_step_cycle_ != kTailSettle)
                    fail(format("tail stepped %ld cycles after its last step, not TAIL_SETTLE (%d)",
                                cycle_ - tail_step_cycle_, kTailSettle));
            }
            if (c.band != trim_band_)
                fail(format("tail stepped on band %d in the %s trim at band %d", c.band, coarse_due_ ? "coarse" : "fine",
                            trim_band_));
            tail_step_cycle_ = cycle_;
        }
    } else if (since > kLatchCycles && c.tail != search_tail_) {
        fail(format("tail %d outside the trims, the search's is %d", c.tail, search_tail_));
    }
    tail_seen_ = c.tail;
}

// amp_en from bias_en's rise until the fine trim hands over to the check window: on at every
// decision of both trims, off with the tail override from the overrides' latch, from the check
// on (the search run again keeps the tail, with no trim), on cal_fail and in lock.
void BenchRun::watch_detector(const Controls& c, const LogicFlags& f, const LogicProbe& probe) {
    const long since = cycle_ - release_cycle_;
    if (since == kLatchCycles && (shadow_before_.tail & 0x100)) detector_off_ = true;
    if (probe.check_start || f.cal_done || f.cal_fail || f.locked) detector_off_ = true;
    const bool want = since >= kBiasCycles && !detector_off_;
    if (c.amp_en != want)
        fail(want ? "amp_en low between bias_en's rise and the fine trim's end"
                  : detector_off_ ? "amp_en high after the fine trim's end or with the tail override"
                                  : "amp_en high before bias_en");
    const bool deciding = trim_due_ && since > kLatchCycles && (probe.search_start || probe.check_start || c.tail != tail_seen_);
    if (deciding && !amp_en_seen_) fail(format("a trim decision at tail %d with amp_en low", tail_seen_));
    if (c.amp_en && !c.bias_en) fail("amp_en high with bias_en low");
    amp_en_seen_ = c.amp_en;
}

bool BenchRun::finished() {
    if (t_cal_fail_ >= 0) return time() >= t_cal_fail_ + kFailWatch;
    if (t_cal_done_ >= 0) return lock_windows_ >= case_.watch_windows;
    return false;
}

CaseResult BenchRun::execute() {
    const ModelParams& p = case_.params;
    const double period = clock_period(p);
    const double limit = case_.limit_s > 0 ? case_.limit_s
                       : first_release_s_ + 20e-6 +
                             (kSettleCycles + 4 * 7 * (2.0 * kWindow + kIdleCycles + 16) + 2 * 17 * kTailSettle +
                              2 * (2.0 * kWindow + kIdleCycles + 16) + case_.watch_windows * (kWindow + 16.0)) *
                                 period;
    sim_.set_reference(0.5 / p.f_ref);
    logic_.set_reset(true);
    sim_.set_controls(logic_.controls());

    CaseResult r;
    r.name = case_.name;
    bool hung = false;
    try {
        for (;;) {
            const Event e = sim_.next();
            peak_current_ = std::max(peak_current_, std::abs(sim_.current()));
            if (e.kind == EventKind::cnt_rise) {
                logic_.set_cnt_clk(true);
                if (window_high_) ++window_.own_count;
            } else if (e.kind == EventKind::cnt_fall) {
                logic_.set_cnt_clk(false);
            } else if (e.kind == EventKind::clk_fall) {
                clock_fall();
            } else if (e.kind == EventKind::clk_rise) {
                clock_rise();
                if (finished()) break;
                if (time() >= limit) {
                    hung = true;
                    break;
                }
            }
        }
        if (hung) fail(format("ran to %.1f us without ending its watch (cal_done %d, cal_fail %d): a hang", limit * 1e6,
                              t_cal_done_ >= 0, t_cal_fail_ >= 0));
        judge_end(r);
    } catch (const std::exception& e) {
        fail(std::string("run stopped: ") + e.what());
    }
    r.failures = failures_;
    r.pass = failures_.empty();
    return r;
}

// The case's own expectation, once the run has ended.
void BenchRun::judge_end(CaseResult& r) {
    const Expectation& x = case_.expect;
    const ModelParams& p = case_.params;
    const LogicFlags f = logic_.flags();
    const Controls c = logic_.controls();
    const double period = clock_period(p);

    if (x.ending == Ending::done && !f.cal_done) fail("expected cal_done");
    const int checks = x.checks >= 0 ? x.checks : x.ending == Ending::done ? 1 + x.rerun : 0;
    if (check_windows_ != checks) fail(format("%d check windows, expected %d", check_windows_, checks));
    if (rerun_ != x.rerun) fail(format("search run again %d, expected %d", rerun_, x.rerun));
    if (x.tail >= 0 && c.tail != x.tail) fail(format("ended on tail %d, expected %d", c.tail, x.tail));
    if (kept_ >= 0 && c.tail != kept_) fail(format("ended on tail %d, the trim's rule keeps %d", c.tail, kept_));
    if (kept_ < 0 && coarse_ >= 0 && c.tail != lifted_tail(coarse_))
        fail(format("ended on tail %d after the search, which runs at %d", c.tail, lifted_tail(coarse_)));
    if (x.coarse >= 0 && coarse_seen_ != x.coarse)
        fail(format("the coarse trim kept %d, expected %d", coarse_seen_, x.coarse));
    if (x.search && !tail_fixed_ && coarse_seen_ < 0) fail("no coarse trim before the search");
    if (x.ending == Ending::fail) {
        if (!f.cal_fail) fail("expected cal_fail");
        if (!c.hold) fail("hold low at the end after cal_fail");
        const double bound = 2 * 7 * (2.0 * search_.p() + kIdleCycles + 16) * period;
        if (t_cal_fail_ >= 0 && t_cal_fail_ - t_search_start_ > bound)
            fail(format("cal_fail %.1f us after the search's start, past two searches of timed-out windows (%.1f us)",
                        (t_cal_fail_ - t_search_start_) * 1e6, bound * 1e6));
    }
    if (status_.restarted != x.restarted || (restarts_seen_ > 0) != x.restarted)
        fail(format("restarted bit %d, restarts seen %d, expected %d", status_.restarted, restarts_seen_, x.restarted));
    if (status_.code != c.band) fail(format("STATUS code %d where band is %d", status_.code, c.band));

    if (x.code >= 0 && c.band != x.code) fail(format("ended on code %d, expected %d", c.band, x.code));
    if (x.code < 0 && !x.codes.empty() && std::find(x.codes.begin(), x.codes.end(), c.band) == x.codes.end())
        fail(format("ended on code %d, expected one of %s", c.band, list(x.codes).c_str()));
    if (x.search) {
        if (searches_ == 0) fail("no band search ran");
        else if (c.band != search_.best_code()) fail(format("ended on code %d, the search's least error is at %d", c.band, search_.best_code()));
        if (x.best_error >= 0 && search_.best_error() != x.best_error)
            fail(format("the case rests on a best error of %ld counts; the search saw %ld", x.best_error, search_.best_error()));
    } else if (searches_ > 0 || search_windows_ > 0) {
        fail(format("%d search windows ran with the override set", search_windows_));
    }

    double worst_ppm = 0;
    if (x.lock) {
        if (!f.locked) fail("not locked at the end");
        const WindowErrors w = window_errors(sim_.fb_edges(), p.f_ref, 20, time() - (kLockTailCycles + 21) / p.f_ref);
        for (double e : w.ppm) worst_ppm = std::max(worst_ppm, std::abs(e));
        if (w.ppm.empty() || worst_ppm > kLockPpm)
            fail(format("fb off by %.1f ppm over the last %d reference cycles", worst_ppm, kLockTailCycles));
    }
    if (x.lol && !f.lol) fail("lol low at the end");
    if (!x.lol && t_lol_ >= 0) fail(format("lol rose at %.1f us", t_lol_ * 1e6));
    if (x.ending == Ending::done && x.lock && lock_windows_ < case_.watch_windows)
        fail(format("%d lock windows watched of %d", lock_windows_, case_.watch_windows));

    r.unreachable_flagged = x.unreachable && f.cal_fail;
    std::string s = format("code %d", c.band);
    if (searches_ > 0) s += format(", best error %ld of P %u, %d search windows", search_.best_error(), search_.p(), search_windows_);
    if (timeouts_ > 0) s += format(" (%d timed out, longest %ld cycles)", timeouts_, max_timeout_cycles_);
    if (restarts_seen_ > 0) s += ", restarted";
    if (coarse_seen_ >= 0) s += format(", coarse tail %d, search tail %d", coarse_seen_, search_tail_);
    s += format(", tail %d", c.tail);
    if (check_windows_ > 0) s += format(", check M %u", last_check_m_);
    if (rerun_) s += ", searched again";
    if (t_cal_done_ >= 0) s += format(", cal_done at %.1f us", t_cal_done_ * 1e6);
    if (t_cal_fail_ >= 0) s += format(", cal_fail at %.1f us", t_cal_fail_ * 1e6);
    if (t_locked_ >= 0) s += format(", locked at %.1f us", t_locked_ * 1e6);
    if (t_lol_ >= 0) s += format(", lol at %.1f us", t_lol_ * 1e6);
    if (x.lock) s += format(", %.1f ppm", worst_ppm);
    s += format(", %d lock windows", lock_windows_);
    if (lock_count_low_ >= 0) s += format(" (counts %ld to %ld of P %u in lock)", lock_count_low_, lock_count_high_, kWindow);
    for (const std::string& n : notes_) s += ", " + n;
    r.summary = s;
}

CaseResult run_case(const BenchCase& c) {
    if (!c.setup_error.empty()) {
        CaseResult r;
        r.name = c.name;
        r.failures.push_back("case set-up: " + c.setup_error);
        return r;
    }
    BenchRun run(c);
    return run.execute();
}

// ---- CASES
namespace {

BenchCase fit_case(const Corner& corner) {
    BenchCase c;
    c.name = "fit_" + corner.name;
    c.params = corner.params;
    c.expect.codes = near_codes(c.params, kWindow, 2.0);
    return c;
}

// Target set so that `code` counts P + offset in hold. Every other code must be further off.
BenchCase offset_case(const std::string& name, const ModelParams& typical, int code, int offset) {
    BenchCase c;
    c.name = name;
    const ModelParams tt = without_tail_pull(typical);
    c.params = with_target(tt, hold_frequency(tt, code) * kWindow / (kWindow + offset));
    c.expect.code = code;
    c.expect.best_error = std::abs(offset);
    const auto others = codes_within(c.params, std::abs(offset) + 0.5, code);
    if (!others.empty()) c.setup_error = format("codes %s lie as near the target as code %d", list(others).c_str(), code);
    if (std::abs(offset) > 4) {
        c.expect.ending = Ending::fail;
        c.expect.restarted = true;
        c.expect.lock = false;
        c.expect.unreachable = true;
    }
    return c;
}

// A bank whose code c (even) and c + 1 count P + 2 and P - 2: bit 0's step set to exactly
// four counts at c, the rest of the typical bank unchanged.
BenchCase tie_case(const std::string& name, const ModelParams& typical) {
    BenchCase c;
    c.name = name;
    const ModelParams tt = without_tail_pull(typical);
    const int code = least_error_code(tt) & ~1;
    ModelParams p = tt;
    const double ratio = (kWindow + 2.0) / (kWindow - 2.0);
    p.osc_ldc[0] = Oscillator(tt).lc(code, tt.vmid) * (ratio * ratio - 1);
    c.params = with_target(p, hold_frequency(p, code) * kWindow / (kWindow + 2.0));
    c.expect.code = code;
    c.expect.best_error = 2;
    if (code == 0) c.setup_error = "code 0 is measured in the 7th window alone, so it cannot tie before it";
    const auto others = codes_within(c.params, 2.5, code, code + 1);
    if (!others.empty()) c.setup_error = format("codes %s lie within 2.5 counts of the target", list(others).c_str());
    if (!(p.osc_ldc[0] < p.osc_ldc[1])) c.setup_error = "bit 0's step exceeds bit 1's";
    return c;
}

struct Once {
    bool done = false;
};

}  // namespace

std::vector<BenchCase> bench_cases(const std::vector<Corner>& corners) {
    std::vector<BenchCase> cases;
    const ModelParams* typical = nullptr;
    for (const Corner& corner : corners) {
        cases.push_back(fit_case(corner));
        if (corner.name == "tt") typical = &corner.params;
    }
    if (!typical) throw InputError("no parameter file of the corner tt");
    const ModelParams& tt = *typical;
    const int nearest = least_error_code(tt);
    const std::vector<int> near = near_codes(tt, kWindow, 2.0);

    // ---- TARGETS ON THE BANK'S ENDS AND ON A CODE (DR-10, DR-20)
    cases.push_back(offset_case("on_code_0", tt, 0, 0));
    cases.push_back(offset_case("on_code_63", tt, 63, 0));
    cases.push_back(offset_case("on_code_" + std::to_string(nearest), tt, nearest, 0));
    cases.push_back(offset_case("above_bank_at_threshold", tt, 0, -4));
    cases.push_back(offset_case("above_bank_one_over", tt, 0, -5));
    cases.push_back(offset_case("below_bank_at_threshold", tt, 63, 4));
    cases.push_back(offset_case("below_bank_one_over", tt, 63, 5));

    BenchCase above;
    above.name = "above_bank";
    above.params = with_target(tt, 1.03 * hold_frequency(tt, 0));
    above.expect = {Ending::fail, true, 0, {}, -1, false, false, true, true};
    cases.push_back(above);

    BenchCase below;
    below.name = "below_bank";
    below.params = with_target(tt, hold_frequency(tt, 63) / 1.03);
    below.expect = {Ending::fail, true, 63, {}, -1, false, false, true, true};
    cases.push_back(below);

    cases.push_back(tie_case("tie", tt));

    // The same tie, with the oscillator one count faster in the 7th window: the pass's last
    // count of the lower code no longer ties, so the lower code must win on its first count.
    BenchCase drift = tie_case("tie_then_drift", tt);
    drift.on_clock = [state = std::make_shared<int>(0)](BenchRun& run) {
        if (*state == 0 && run.search_windows() == 6) {
            *state = 1;
            run.sim().set_frequency_scale((kWindow + 3.0) / (kWindow + 2.0));
            run.note("7th window one count fast");
        } else if (*state == 1 && run.search_windows() == 7) {
            *state = 2;
            run.sim().set_frequency_scale(1.0);
        }
    };
    cases.push_back(drift);

    // ---- DEAD CNT_CLK (DR-11)
    BenchCase dead;
    dead.name = "dead_cnt_clk";
    dead.params = tt;
    dead.loop.cnt_dead_from_code = 0;
    dead.expect = {Ending::fail, true, 0, {}, static_cast<long>(kWindow), false, false, true, false};
    cases.push_back(dead);

    BenchCase dead_upper;
    dead_upper.name = "dead_cnt_clk_upper_half";
    dead_upper.params = tt;
    dead_upper.loop.cnt_dead_from_code = 32;
    dead_upper.expect = {Ending::fail, true, 31, {}, -1, false, false, true, false};
    cases.push_back(dead_upper);

    // ---- RESTARTS THAT SUCCEED
    BenchCase shift;
    shift.name = "restart_after_shift";
    shift.params = tt;
    shift.expect.restarted = true;
    shift.expect.codes = near;
    shift.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (run.cycle() == 1 + run.release_cycle()) run.sim().set_frequency_scale(1.1);
        if (!once->done && run.search_windows() == 7) {
            once->done = true;
            run.sim().set_frequency_scale(1.0);
            run.note("oscillator 10 % fast in the first search");
        }
    };
    cases.push_back(shift);

    BenchCase disturbed;
    disturbed.name = "restart_after_lost_count";
    disturbed.params = tt;
    disturbed.loop.cnt_dead_codes = std::uint64_t{1} << 32;
    disturbed.expect.restarted = true;
    disturbed.expect.codes = near;
    disturbed.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (!once->done && run.search_windows() == 1) {
            once->done = true;
            run.sim().set_cnt_dead_codes(0);
            run.note("first window's count lost");
        }
    };
    cases.push_back(disturbed);

    // ---- FREQUENCY JUMP AFTER LOCK
    // lol rises and stays, and no recalibration follows
    BenchCase jump;
    jump.name = "jump_after_lock";
    jump.params = tt;
    jump.watch_windows = 11;
    jump.expect = {Ending::done, false, -1, near, -1, false, true, true, false};
    jump.on_clock = [state = std::make_shared<int>(0)](BenchRun& run) {
        if (*state == 0 && run.flags().locked && run.lock_windows() >= 5) {
            *state = 1;
            run.sim().set_frequency_scale(1.05);
            run.note(std::string("oscillator 5 % fast at ") + std::to_string(static_cast<int>(run.time() * 1e6)) + " us");
        } else if (*state == 1 && run.flags().lol) {
            *state = 2;
            run.sim().set_frequency_scale(1.0);
            run.note("back after lol");
        }
    };
    cases.push_back(jump);

    // ---- REGISTER OVERRIDES
    BenchCase override_case;
    override_case.name = "band_override";
    override_case.params = tt;
    override_case.expect.code = nearest;
    override_case.expect.search = false;
    override_case.on_clock = [nearest](BenchRun& run) {
        if (run.cycle() == run.release_cycle() + 8) run.write(kBand, 0x100 | static_cast<unsigned>(nearest));
    };
    cases.push_back(override_case);

    BenchCase icp;
    icp.name = "icp_write";
    icp.params = tt;
    icp.expect.codes = near;
    icp.watch_windows = 7;
    struct IcpState {
        int step = 0;
        double t = 0, before = 0;
    };
    icp.on_clock = [state = std::make_shared<IcpState>()](BenchRun& run) {
        IcpState& s = *state;
        constexpr double span = 200e-9;
        if (s.step == 0 && run.flags().locked && run.lock_windows() >= 5) {
            run.clear_peak_current();
            s.t = run.time();
            s.step = 1;
        } else if (s.step == 1 && run.time() >= s.t + span) {
            s.before = run.peak_current();
            if (run.sim().controls().icp != 3) run.fail("pump code not 3 before the write");
            run.write(kIcp, 7);
            s.step = 2;
        } else if (s.step == 2 && run.registers().icp == 7) {
            run.clear_peak_current();
            s.t = run.time();
            s.step = 3;
        } else if (s.step == 3 && run.time() >= s.t + span) {
            const double ratio = run.peak_current() / s.before;
            if (run.sim().controls().icp != 7) run.fail("the loop's pump code did not follow the ICP write");
            if (std::abs(ratio - 2.0) > 0.04)
                run.fail(format("pump current x%.3f after ICP 3 -> 7, expected x2", ratio));
            run.note(format("pump peak %.1f -> %.1f uA", s.before * 1e6, run.peak_current() * 1e6));
            s.step = 4;
        }
    };
    cases.push_back(icp);

    // ---- RESET IN THE MIDDLE OF A SEARCH, with P written before it
    BenchCase reset;
    reset.name = "reset_mid_search";
    reset.params = tt;
    reset.expect.codes = near;
    reset.on_clock = [state = std::make_shared<int>(0)](BenchRun& run) {
        if (*state == 0 && run.cycle() == run.release_cycle() + 8) {
            run.write(kP, 768);
            *state = 1;
        } else if (*state == 1 && run.search_windows() == 2 && run.window_open() && run.window_cycles() == 300) {
            run.reset(5);
            run.note(format("reset at %.1f us", run.time() * 1e6));
            *state = 2;
        }
    };
    cases.push_back(reset);

    // ---- WRITES OF P AND THE THRESHOLD (DR-27)
    // on the tie bank, a best error of 2 that a threshold of 1 would turn into a restart
    BenchCase mid_window = tie_case("writes_mid_window", tt);
    mid_window.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (!once->done && run.search_windows() == 2 && run.window_open() && run.window_cycles() == 500) {
            once->done = true;
            run.write(kP, 512);
            run.write(kThreshold, 1);
            run.note("P 512 and threshold 1 written in search window 3");
        }
    };
    cases.push_back(mid_window);

    // P 512 puts the tie's code at exactly P + 1 in the check after the search, which takes the
    // written values; at P 768 it counts P + 1.5, and the window's phase would decide the check.
    BenchCase mid_search = tie_case("writes_mid_search", tt);
    mid_search.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (!once->done && run.search_windows() == 4 && !run.window_open()) {
            once->done = true;
            run.write(kP, 512);
            run.write(kThreshold, 1);
            run.note("P 512 and threshold 1 written between search windows 4 and 5");
        }
    };
    cases.push_back(mid_search);

    BenchCase watch;
    watch.name = "writes_in_lock_watch";
    watch.params = tt;
    watch.expect.codes = near;
    watch.watch_windows = 10;
    watch.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (!once->done && run.lock_windows() == 5 && run.window_open() && run.window_is_lock() &&
            run.window_cycles() == 400) {
            once->done = true;
            run.write(kP, 512);
            run.write(kThreshold, 0);
            run.write(kLock, 3u << 8 | 3u);
            run.note("P 512, threshold 0, tolerance 3 and K 3 written in lock window 6");
        }
    };
    cases.push_back(watch);

    // ---- TAIL TRIMS AND CHECK (DR-34, DR-36, DR-37)
    // the coarse code from the swing at band 0 and the kept code from the swing at the searched
    // band, both inside the DAC's range
    BenchCase trim;
    trim.name = "trim";
    trim.params = tt;
    trim.expect.codes = near;
    const int coarse = coarse_tail(tt);
    const int trimmed = kept_tail([&](int x) { return amp_hi_at(tt, nearest, x); });
    trim.expect.coarse = coarse;
    trim.expect.tail = trimmed;
    if (trimmed <= 0 || trimmed >= 15 || coarse <= 0 || coarse >= 15)
        trim.setup_error = format("the swing keeps tail codes %d and %d, at an end", coarse, trimmed);
    if (trip_margin(tt, nearest) < 0.01 || trip_margin(tt, 0) < 0.01)
        trim.setup_error = "a tail code's swing lies within 1 % of the trip";
    cases.push_back(trim);

    // The searched code at the bank's bottom, where the swing is smaller than at band 0 by
    // (f63 / f0)^2, about 0.61: the fine trim keeps a code well above the coarse one.
    BenchCase apart;
    apart.name = "coarse_apart_from_fine";
    apart.params = with_target(tt, hold_frequency(tt, 63));
    const int apart_fine = kept_tail([&](int x) { return amp_hi_at(tt, 63, x); });
    apart.expect.code = 63;
    apart.expect.coarse = coarse;
    apart.expect.tail = apart_fine;
    if (apart_fine - coarse < 3)
        apart.setup_error = format("the fine code %d lies within 2 of the coarse code %d", apart_fine, coarse);
    if (trip_margin(tt, 63) < 0.01 || trip_margin(tt, 0) < 0.01)
        apart.setup_error = "a tail code's swing lies within 1 % of the trip";
    cases.push_back(apart);

    // a trip over the swing at code 15 of the searched band: amp_hi low at once there, which
    // keeps 15 and is no dead oscillator; band 0's saturated swing still trips
    BenchCase top;
    top.name = "trim_keeps_15";
    top.params = tt;
    top.params.amp_trip_v = 0.5 * (tt.amp_max_v + tt.amp_sat_v);
    top.expect.codes = near;
    top.expect.coarse = coarse_tail(top.params);
    top.expect.tail = 15;
    if (amp_hi_at(top.params, nearest, 15)) top.setup_error = "amp_hi high at tail code 15";
    cases.push_back(top);

    // a trip under the swing at code 0: both trims step down to 0 and keep it
    BenchCase bottom;
    bottom.name = "trim_keeps_0";
    bottom.params = tt;
    bottom.params.amp_trip_v = 0.8 * tt.amp_max_v * tt.tail_units_fixed / (tt.tail_units_fixed + 15 * tt.tail_units_lsb);
    bottom.expect.codes = near;
    bottom.expect.coarse = 0;
    bottom.expect.tail = 0;
    if (!amp_hi_at(bottom.params, nearest, 0)) bottom.setup_error = "amp_hi low at tail code 0";
    cases.push_back(bottom);

    // the oscillator 1 % fast from the check's start: the check misses, and the search runs
    // again at the kept tail and finds the code that now meets the target
    BenchCase miss;
    miss.name = "check_miss_searches_again";
    miss.params = tt;
    miss.expect.rerun = true;
    miss.on_clock = [once = std::make_shared<Once>()](BenchRun& run) {
        if (!once->done && run.check_open()) {
            once->done = true;
            run.sim().set_frequency_scale(1.01);
            run.note("oscillator 1 % fast from the check");
        }
    };
    cases.push_back(miss);

    // the same after the search again: a second miss ends in cal_fail
    BenchCase miss_twice;
    miss_twice.name = "check_miss_twice";
    miss_twice.params = tt;
    miss_twice.expect = {Ending::fail, false, -1, {}, -1, false, false, true, false};
    miss_twice.expect.rerun = true;
    miss_twice.expect.checks = 2;
    miss_twice.on_clock = [state = std::make_shared<int>(0)](BenchRun& run) {
        if (run.check_open() && *state < run.check_windows() + 1) {
            *state = run.check_windows() + 1;
            run.sim().set_frequency_scale(run.check_windows() == 0 ? 1.01 : 1.0);
            run.note(format("oscillator %s from check %d", run.check_windows() == 0 ? "1 % fast" : "back", *state));
        }
    };
    cases.push_back(miss_twice);

    // tail code 9 written before the latch: the tail follows it, no trims and no check
    BenchCase tail_override;
    tail_override.name = "tail_override";
    tail_override.params = tt;
    tail_override.expect.codes = near;
    tail_override.expect.checks = 0;
    tail_override.expect.tail = 9;
    tail_override.on_clock = [](BenchRun& run) {
        if (run.cycle() == run.release_cycle() + 8) run.write(kTail, 0x100 | 9u);
    };
    cases.push_back(tail_override);

    // the band fixed, no coarse trim, the tail trimmed from 15 and checked at the band
    BenchCase band_trim;
    band_trim.name = "band_override_trim";
    band_trim.params = tt;
    band_trim.expect.code = nearest;
    band_trim.expect.search = false;
    band_trim.on_clock = [nearest](BenchRun& run) {
        if (run.cycle() == run.release_cycle() + 8) run.write(kBand, 0x100 | static_cast<unsigned>(nearest));
    };
    cases.push_back(band_trim);

    // a fixed band far off the target: the check misses, and with no search to run it releases
    BenchCase band_miss;
    band_miss.name = "band_override_check_miss";
    const int far = nearest >= 32 ? nearest - 4 : nearest + 4;
    band_miss.params = tt;
    band_miss.expect = {Ending::done, false, far, {}, -1, false, false, false, false};
    band_miss.watch_windows = 2;
    band_miss.on_clock = [far](BenchRun& run) {
        if (run.cycle() == run.release_cycle() + 8) run.write(kBand, 0x100 | static_cast<unsigned>(far));
    };
    if (std::abs(ideal_error(tt, far, kWindow)) < 8) band_miss.setup_error = format("code %d lies within 8 counts", far);
    cases.push_back(band_miss);

    // A dead oscillator is judged by the count alone: with amp_hi stuck either way the coarse
    // trim keeps 15 (low) or 0 (high), the search runs at 15 or 2, every window times out
    // (M = 0) and the search ends in cal_fail, with no fine trim.
    for (int stuck : {0, 1}) {
        BenchCase d;
        d.name = stuck ? "dead_amp_hi_high" : "dead_amp_hi_low";
        d.params = tt;
        d.amp_stuck = stuck;
        d.loop.cnt_dead_from_code = 0;
        d.expect = {Ending::fail, true, 0, {}, static_cast<long>(kWindow), false, false, true, false};
        d.expect.coarse = stuck ? 0 : 15;
        d.expect.tail = stuck ? 2 : 15;
        cases.push_back(d);
    }

    // the same with the swing itself gone, amp_hi low from the model at every code
    BenchCase silent;
    silent.name = "dead_no_swing";
    silent.params = tt;
    silent.params.amp_max_v = 1e-3 * tt.amp_trip_v;
    silent.loop.cnt_dead_from_code = 0;
    silent.expect = {Ending::fail, true, 0, {}, static_cast<long>(kWindow), false, false, true, false};
    silent.expect.coarse = silent.expect.tail = 15;
    if (amp_hi_at(silent.params, 0, 15)) silent.setup_error = "amp_hi high at band 0 and tail code 15";
    cases.push_back(silent);
    return cases;
}

}  // namespace herzlock
