#include <cmath>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "logic_bench.hpp"
#include "params.hpp"

namespace {

using namespace herzlock;
using Outcome = SearchReference::Outcome;

int failures = 0;
std::string params_path;

void check(bool ok, const std::string& what) {
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

// A bank of 3 counts a code, `at` counting P + offset.
unsigned count(int code, int at, int offset) { return static_cast<unsigned>(1024 + 3 * (at - code) + offset); }

// Runs a search of counts(code) through the reference and returns the codes it measured and
// every message it gave.
struct Trace {
    std::vector<int> codes;
    std::vector<std::string> messages;
};

template <typename Counts>
Trace search(SearchReference& r, Counts counts, int windows = 7) {
    Trace t;
    for (int i = 0; i < windows && r.active(); ++i) {
        const int code = r.expected_code();
        t.codes.push_back(code);
        const std::string m = r.window(code, counts(code));
        if (!m.empty()) t.messages.push_back(m);
    }
    return t;
}

// ---- SEARCH REFERENCE, DECISIONS, BEST CODE, OUTCOME
void test_search_rules() {
    SearchReference r;
    r.begin(1024, 4);
    Trace t = search(r, [](int c) { return count(c, 41, -1); });
    check(t.codes == std::vector<int>({32, 48, 40, 44, 42, 41, 40}) && t.messages.empty(),
          "target between codes 40 and 41: trials 32 48 40 44 42 41, 7th window on 40");
    check(r.outcome() == Outcome::done && r.best_code() == 41 && r.best_error() == 1,
          "best code 41 (error 1 against 40's 2), done");

    // M = P drops the bit (1)
    r.begin(1024, 4);
    t = search(r, [](int c) { return count(c, 41, 0); });
    check(t.codes == std::vector<int>({32, 48, 40, 44, 42, 41, 40}) && r.best_code() == 41 && r.best_error() == 0,
          "M = P at code 41 drops bit 0: the 7th window is on 40, best 41");

    // the logic keeping the bit on M = P is reported
    r.begin(1024, 4);
    std::vector<std::string> said;
    for (int code : {32, 48, 40, 44, 42, 41, 41}) {
        const std::string m = r.window(code, count(code, 41, 0));
        if (!m.empty()) said.push_back(m);
    }
    check(said.size() == 1 && said[0].find("code 41 where the rules ask for 40") != std::string::npos,
          "a 7th window on 41 after M = P is reported: " + (said.empty() ? std::string("nothing") : said[0]));
}

// Equal errors pick the lower code in either order of measurement (3).
void test_search_tie() {
    const auto tie = [](int c) { return c <= 40 ? 1024u + 2 + 3 * (40 - c) : 1024u - 2 - 3 * (c - 41); };
    SearchReference r;
    r.begin(1024, 4);
    const Trace t = search(r, tie);
    check(t.codes == std::vector<int>({32, 48, 40, 44, 42, 41, 40}) && r.best_code() == 40 && r.best_error() == 2,
          "tie of 40 (M = P + 2, measured first) and 41 (M = P - 2): best 40");

    // 41 before 40: the order breaks the rules, so the reference speaks, but the best is kept
    SearchReference q;
    q.begin(1024, 4);
    for (int code : {32, 48, 41, 44, 42, 40, 40}) q.window(code, tie(code));
    check(q.best_code() == 40 && q.best_error() == 2, "tie of 41 (measured first) and 40: best 40");
}

void test_search_threshold() {
    SearchReference r;
    r.begin(1024, 4);
    search(r, [](int) { return 1020u; });
    check(r.outcome() == Outcome::done && r.best_error() == 4, "best error equal to the threshold: done");

    r.begin(1024, 4);
    search(r, [](int) { return 1019u; });
    check(r.active() && r.last_pass() == Outcome::restart && r.pass() == 2 && r.expected_code() == 32,
          "one count over: restart, the second search begins at 32");
    search(r, [](int) { return 1019u; });
    check(r.outcome() == Outcome::fail && r.best_code() == 0, "one count over again: fail on code 0 (all equal, lowest)");

    r.begin(1024, 4);
    search(r, [](int) { return 0u; }, 14);
    check(r.outcome() == Outcome::fail && r.best_error() == 1024 && r.best_code() == 0 && r.windows() == 14,
          "every window timed out (M = 0): 14 windows, fail, best error P on code 0");

    r.begin(512, 0);
    search(r, [](int c) { return count(c, 41, 0) - 512; });
    check(r.outcome() == Outcome::done && r.best_error() == 0, "P 512 and threshold 0 of the start are the ones used");

    check(!r.window(32, 1024).empty(), "a window after the search ended is reported");
}

// ---- LOCK REFERENCE
void test_lock_rules() {
    LockReference l;
    for (int i = 0; i < 3; ++i) l.window(1024, 2, 4, 1026);
    check(!l.locked(), "three windows within tolerance of K = 4: not locked");
    l.window(1024, 2, 4, 1022);
    check(l.locked() && !l.lol(), "the 4th window: locked");
    l.window(1024, 2, 4, 1027);
    check(!l.locked() && l.lol(), "one window outside: locked falls, lol rises");
    for (int i = 0; i < 6; ++i) l.window(1024, 2, 4, 1024);
    check(l.locked() && l.lol(), "locked again after K windows; lol stays");

    LockReference z;
    z.window(512, 0, 0, 512);
    check(z.locked(), "K = 0 locks on one window, judged against that window's P");
    z.window(1024, 0, 0, 512);
    check(!z.locked() && z.lol(), "the same count against P 1024: outside");
}

// ---- TRIM REFERENCE
void test_trim_rule() {
    check(kept_tail([](int x) { return x >= 7; }) == 7, "amp_hi from code 7 up: code 7 kept (6 was low)");
    check(kept_tail([](int) { return false; }) == 15, "amp_hi low at code 15 already: 15 kept");
    check(kept_tail([](int) { return true; }) == 0, "amp_hi high down to code 0: 0 kept");
    check(kept_tail([](int x) { return x >= 15; }) == 15, "amp_hi high at 15 alone: 15 kept (14 was low)");
    check(kept_tail([](int x) { return x >= 1; }) == 1, "amp_hi low at code 0 alone: 1 kept");

    const ModelParams p = read_params(params_path);
    check(amp_hi_at(p, 41, 7) && !amp_hi_at(p, 41, 6), "the typical swing at code 41 trips from tail code 7 up");
    check(!amp_hi_at(p, 41, 15, 0) && amp_hi_at(p, 41, 0, 1), "a stuck amp_hi overrides the swing");
    check(kept_tail([&](int x) { return amp_hi_at(p, 0, x); }) < kept_tail([&](int x) { return amp_hi_at(p, 63, x); }),
          "the swing grows as f^2: code 0 keeps a lower tail code than code 63");

    const int coarse = coarse_tail(p), fine = kept_tail([&](int x) { return amp_hi_at(p, 41, x); });
    check(coarse == 4 && fine == 7, "the coarse trim at band 0 keeps tail code 4, the fine trim at code 41 keeps 7");
    check(coarse_tail(p, 0) == 15 && coarse_tail(p, 1) == 0, "amp_hi stuck low keeps 15 in the coarse trim, stuck high 0");
    check(coarse_tail(p, -1, 1.1) < coarse, "an oscillator 10 % fast keeps a lower coarse code");
    check(lifted_tail(coarse) == 6 && lifted_tail(14) == 15 && lifted_tail(15) == 15 && lifted_tail(0) == 2,
          "the search runs two codes above the coarse code, at most 15");
    check(std::abs(hold_frequency(p, 41) - hold_frequency(p, 41, lifted_tail(coarse))) < 1e-3,
          "the search's table stands two codes above the coarse trim's code");
}

// ---- TABLE
void test_table() {
    ModelParams p = read_params(params_path);
    const int c = least_error_code(p);
    check(ideal_error(p, 0, 1024) > 0 && ideal_error(p, 63, 1024) < 0, "code 0 counts above P, code 63 below");
    p.f_ref = hold_frequency(p, 0) * 1024 / 1028 / p.n_div;
    check(std::abs(ideal_error(p, 0, 1024) - 4) < 1e-9, "a target 4 counts under code 0 reads +4");
    const std::vector<int> near = near_codes(read_params(params_path), 1024, 2.0);
    check(!near.empty() && near.front() <= c && near.back() >= c, "the codes near the target hold the code of least error");
}

// ---- THE CHECKER FAILS ON A WRONG EXPECTATION
const BenchCase& find(const std::vector<BenchCase>& cases, const std::string& name) {
    for (const BenchCase& c : cases)
        if (c.name == name) return c;
    throw std::runtime_error("no case " + name);
}

bool said(const CaseResult& r, const std::string& word) {
    for (const std::string& f : r.failures)
        if (f.find(word) != std::string::npos) return true;
    return false;
}

void test_checker_fails() {
    const std::vector<BenchCase> cases = bench_cases({{"tt", read_params(params_path)}});

    const CaseResult right = run_case(find(cases, "fit_tt"));
    check(right.pass, "fit_tt with its own expectation passes: " + right.summary);

    BenchCase wrong_code = find(cases, "fit_tt");
    wrong_code.expect.codes = {0};
    const CaseResult a = run_case(wrong_code);
    check(!a.pass && said(a, "expected one of 0"), "fit_tt expecting code 0 is reported as FAIL");

    BenchCase wrong_end = find(cases, "above_bank");
    wrong_end.expect.ending = Ending::done;
    wrong_end.expect.restarted = false;
    const CaseResult b = run_case(wrong_end);
    check(!b.pass && said(b, "expected cal_done") && said(b, "restarted bit 1"),
          "above_bank expecting cal_done and no restart is reported as FAIL");

    BenchCase premise = find(cases, "tie");
    premise.expect.best_error = 3;
    const CaseResult d = run_case(premise);
    check(!d.pass && said(d, "best error of 3"), "tie resting on a best error of 3 is reported as FAIL");

    BenchCase no_lol = find(cases, "jump_after_lock");
    no_lol.expect.lol = false;
    const CaseResult e = run_case(no_lol);
    check(!e.pass && said(e, "lol rose"), "jump_after_lock expecting no lol is reported as FAIL");

    BenchCase wrong_tail = find(cases, "trim");
    wrong_tail.expect.tail = 8;
    const CaseResult g = run_case(wrong_tail);
    check(!g.pass && said(g, "expected 8"), "trim expecting tail code 8 is reported as FAIL");

    BenchCase wrong_coarse = find(cases, "trim");
    wrong_coarse.expect.coarse = wrong_coarse.expect.tail;
    const CaseResult m = run_case(wrong_coarse);
    check(!m.pass && said(m, "the coarse trim kept 4, expected 7"),
          "trim expecting the fine code from the coarse trim is reported as FAIL");

    BenchCase no_rerun = find(cases, "check_miss_searches_again");
    no_rerun.expect.rerun = false;
    const CaseResult h = run_case(no_rerun);
    check(!h.pass && said(h, "search run again 1"), "a missed check expecting no search again is reported as FAIL");

    BenchCase stuck_wrong = find(cases, "trim");
    stuck_wrong.amp_stuck = 0;
    const CaseResult k = run_case(stuck_wrong);
    check(!k.pass && said(k, "expected 7"), "trim with amp_hi stuck low keeps 15, reported against its tail code 7");

    BenchCase broken = find(cases, "fit_tt");
    broken.setup_error = "test";
    check(!run_case(broken).pass, "a case whose set-up failed is reported as FAIL");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_logic_bench PARAMS\n");
        return 2;
    }
    params_path = argv[1];
    try {
        test_search_rules();
        test_search_tie();
        test_search_threshold();
        test_lock_rules();
        test_trim_rule();
        test_table();
        test_checker_fails();
    } catch (const std::exception& e) {
        std::printf("FAIL  exception: %s\n", e.what());
        ++failures;
    }
    std::printf("%s: %d failure(s)\n", failures ? "FAILED" : "OK", failures);
    return failures ? 1 : 0;
}
