#pragma once

#include <deque>
#include <functional>
#include <string>
#include <vector>

#include "logic.hpp"
#include "loop_sim.hpp"
#include "params.hpp"

namespace herzlock {

// ---- REFERENCE OF THE BAND SEARCH
// The decisions the search must take from the counts M it saw, with P and the threshold of
// its start:
//   a trial bit stays when M > P (bank bits lower f)                                    (1)
//   six decisions from bit 5 down, then a 7th window on the decided code               (2)
//   best = least |M - P| over the windows of the pass, the lower code on a tie          (3)
//   after the 7th window: done when best <= threshold, else one restart, then fail       (4)
class SearchReference {
public:
    enum class Outcome { running, done, restart, fail };

    void begin(unsigned p, unsigned threshold);
    bool active() const { return active_; }

    // The code the next window must measure.
    int expected_code() const { return trial_; }

    // One finished window at `code` with count m. Returns a message when the code is not the
    // one the rules ask for, and the reference then follows the logic's code.
    std::string window(int code, unsigned m);

    Outcome last_pass() const { return last_pass_; }   // outcome of the pass that ended last
    Outcome outcome() const;                            // running until done or fail
    int best_code() const { return best_code_; }
    long best_error() const { return best_error_; }
    unsigned p() const { return p_; }
    int pass() const { return pass_; }
    int windows() const { return windows_; }

private:
    void start_pass();

    bool active_ = false;
    unsigned p_ = 0, threshold_ = 0;
    int code_ = 0, bit_ = 5, trial_ = 32;
    bool last_ = false;
    int best_code_ = 0;
    long best_error_ = -1;
    int pass_ = 0, windows_ = 0;
    Outcome last_pass_ = Outcome::running;
};

// ---- REFERENCE OF THE LOCK WATCH
// Each window is judged against the P, tolerance and K taken at its own start: locked after
// K windows in a row within tolerance (K = 0 counts as 1), locked falls on a window outside,
// and lol rises then when locked was high and stays until reset.
class LockReference {
public:
    void window(unsigned p, unsigned tolerance, unsigned k, unsigned m);
    bool locked() const { return locked_; }
    bool lol() const { return lol_; }

private:
    unsigned run_ = 0;
    bool locked_ = false, lol_ = false;
};

// ---- REFERENCE OF THE TAIL TRIM
// From code 15, one code down each settle while amp_hi is high at the code standing; the code
// kept is the last one at which amp_hi was high, 15 when it was low there already and 0 when it
// stays high down to 0. The rule runs twice: the coarse trim at band 0 before the search, which
// runs two codes above its code, and the fine trim at the searched code after it, from 15 again.
int kept_tail(const std::function<bool(int)>& amp_hi);

// amp_hi at a tail code with the band held at vmid, from the swing of oscillator.hpp's (4) with
// f times `scale`, or stuck at `stuck` (0 or 1) when that is not -1.
bool amp_hi_at(const ModelParams& p, int band, int tail, int stuck = -1, double scale = 1.0);

// The code the coarse trim keeps at band 0, from the swing or a stuck amp_hi.
int coarse_tail(const ModelParams& p, int stuck = -1, double scale = 1.0);

// The search's tail code: the coarse code lifted by COARSE_LIFT, at most 15.
int lifted_tail(int coarse);

// The swing nearest the trip over the 16 tail codes at a band, as a share of the trip.
double trip_margin(const ModelParams& p, int band);

// ---- CASES
enum class Ending { done, fail };

struct Expectation {
    Ending ending = Ending::done;
    bool restarted = false;
    int code = -1;               // final code known from the table (-1: see codes)
    std::vector<int> codes;      // else one of these (-1 and empty: the reference's best)
    long best_error = -1;        // the search's best error that the case is built on (-1: any)
    bool lock = true;            // locked at the end, fb within 20 ppm, no lol
    bool lol = false;            // lol high at the end
    bool search = true;          // false: the band override skips the search
    bool unreachable = false;    // target outside the bank
    int checks = -1;             // check windows (-1: one with cal_done, none with cal_fail)
    bool rerun = false;          // the search runs again after a missed check
    int tail = -1;               // tail code at the end, beside the monitor's own (-1: any)
    int coarse = -1;             // tail code of the coarse trim, beside the monitor's own (-1: any)
};

class BenchRun;

struct BenchCase {
    std::string name;
    ModelParams params;          // f_ref = target / n_div
    LoopOptions loop;
    Expectation expect;
    std::function<void(BenchRun&)> on_clock;  // after each rising clk edge out of reset
    int amp_stuck = -1;          // amp_hi held at 0 or 1 (-1: from the swing)
    int watch_windows = 6;       // lock windows watched after cal_done
    double limit_s = 0;          // 0: two searches of timed-out windows and the watch
    std::string setup_error;     // the case's table does not hold what the case rests on
};

struct CaseResult {
    std::string name;
    bool pass = false;
    bool unreachable_flagged = false;
    std::vector<std::string> failures;
    std::string summary;
};

// One case from reset to its end: the Verilated logic inside the event model, every count
// window watched and judged by the references, then the case's expectation.
CaseResult run_case(const BenchCase& c);

struct Corner {
    std::string name;
    ModelParams params;
};

// Every case: one fit case a corner, the rest built on the corner named tt.
std::vector<BenchCase> bench_cases(const std::vector<Corner>& corners);

// ---- TABLE
// the oscillator in hold with vtune at vmid, as the search sees it (tail -1: the search's code)
double hold_frequency(const ModelParams& p, int code, int tail = -1);
double target_frequency(const ModelParams& p);
double ideal_error(const ModelParams& p, int code, unsigned window);  // counts, signed
int least_error_code(const ModelParams& p);
std::vector<int> near_codes(const ModelParams& p, unsigned window, double counts);

// ---- THE RUN
struct Registers {
    unsigned band = 0, icp = 3, p = 1024, threshold = 4, lock_tol = 2, lock_k = 4, tail = 15;
    void write(int addr, unsigned data);
};

class BenchRun {
public:
    explicit BenchRun(const BenchCase& c);
    CaseResult execute();

    // ---- FOR THE CASES' HOOKS
    double time() const { return sim_.time(); }
    long cycle() const { return cycle_; }
    long release_cycle() const { return release_cycle_; }    // last release of reset
    LoopSim& sim() { return sim_; }
    const Logic& logic() const { return logic_; }
    const LogicStatus& status() const { return status_; }
    LogicFlags flags() const { return logic_.flags(); }
    const Registers& registers() const { return shadow_; }
    void write(int addr, unsigned data);         // on the next free rising edge
    void reset(int cycles);                      // asserted now, released after `cycles` edges
    int search_windows() const { return search_windows_; }   // finished since the last reset
    int lock_windows() const { return lock_windows_; }
    int check_windows() const { return check_windows_; }
    bool check_open() const { return window_.open && window_.check; }
    bool window_open() const { return window_.open && window_high_; }
    int window_cycles() const { return window_.cycles; }
    bool window_is_lock() const { return window_.lock; }
    void clear_peak_current() { peak_current_ = 0; }
    double peak_current() const { return peak_current_; }
    void fail(const std::string& message);
    void note(const std::string& text) { notes_.push_back(text); }

private:
    struct Window {
        bool open = false, lock = false, check = false;
        long start_cycle = 0;
        int code = 0;
        bool code_moved = false;
        unsigned p = 0, tol = 0, k = 0;
        int cycles = 0;          // rising edges with the window high
        long own_count = 0;      // cnt_clk rising edges the bench saw while it was high
    };

    void clock_rise();
    void clock_fall();
    void watch();
    void window_done(const LogicProbe& probe);
    void check_done(unsigned m);
    void watch_tail(const Controls& c, const LogicProbe& probe);
    void watch_detector(const Controls& c, const LogicFlags& f, const LogicProbe& probe);
    void expect_coarse();
    void expect_trim(int band, bool after_search);
    void check_reset_values(const char* when);
    void clear_after_reset();
    bool finished();
    void judge_end(CaseResult& r);

    const BenchCase& case_;
    LoopSim sim_;
    Logic logic_;

    long cycle_ = 0;
    bool in_reset_ = true;
    long release_after_ = 0, release_cycle_ = 0;
    double first_release_s_ = 20e-9;
    std::deque<std::pair<int, unsigned>> writes_;
    bool wrote_last_edge_ = false;
    Registers shadow_, shadow_before_;
    LogicStatus status_{};

    SearchReference search_;
    LockReference lock_;
    Window window_;
    bool window_high_ = false;
    int search_windows_ = 0, lock_windows_ = 0;
    int searches_ = 0, restarts_seen_ = 0;
    long outcome_check_at_ = -1;
    bool lock_check_due_ = false;
    long max_timeout_cycles_ = 0;
    long lock_count_low_ = -1, lock_count_high_ = -1;  // counts of lock windows while locked
    int timeouts_ = 0;
    double t_search_start_ = -1;

    // tail trims and check
    bool tail_fixed_ = false;          // the tail override as the sequencer took it
    int tail_seen_ = 15;
    long tail_step_cycle_ = -1;        // edge of the tail's last step in the trim
    bool trim_due_ = false;            // a trim runs now
    int trim_band_ = -1;               // the band it runs at
    bool coarse_due_ = false;          // the coarse trim runs now, the search next
    int coarse_ = -1, coarse_seen_ = -1;  // its code by the rule, and by its last step
    int search_tail_ = 15;             // the tail the search runs at
    bool back_to_top_ = false;         // the fine trim's first tail change is back to 15
    bool check_due_ = false;           // a check window is the next thing the logic runs
    int check_band_ = -1, kept_ = -1;  // what it must measure and at which tail code
    int tail_frozen_ = -1;             // the tail from the check's start, or the override's
    bool band_fixed_ = false;
    bool rerun_ = false;
    bool detector_off_ = false;        // the fine trim has ended, or the tail override was taken
    bool amp_en_seen_ = false;         // amp_en at the last edge
    int check_windows_ = 0;
    unsigned check_p_ = 0, check_threshold_ = 0;
    long check_outcome_at_ = -1;
    int check_verdict_ = 0;            // 1 release, 2 search again, 3 cal_fail
    int searches_before_check_ = 0;
    unsigned last_check_m_ = 0;

    double t_cal_done_ = -1, t_cal_fail_ = -1, t_locked_ = -1, t_lol_ = -1;
    int band_at_end_ = -1;
    int band_seen_ = -1;               // band at the last edge
    long band_change_cycle_ = 0;       // edge of its last change
    bool hold_seen_ = false;           // hold at the last edge
    double peak_current_ = 0;

    std::vector<std::string> failures_, notes_;
};

}  // namespace herzlock
