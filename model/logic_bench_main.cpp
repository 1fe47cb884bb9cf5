#include <algorithm>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "logic_bench.hpp"
#include "params.hpp"

namespace {

using namespace herzlock;

const char* kUsage =
    "usage: logic_bench [--case NAME]... PARAMS...\n"
    "       PARAMS: one model_params_CORNER.txt a corner; the corner tt is required\n";

std::string corner_name(const std::string& path) {
    const std::size_t slash = path.find_last_of('/');
    const std::string file = slash == std::string::npos ? path : path.substr(slash + 1);
    const std::string prefix = "model_params_", suffix = ".txt";
    if (file.size() <= prefix.size() + suffix.size() || file.compare(0, prefix.size(), prefix) != 0 ||
        file.compare(file.size() - suffix.size(), suffix.size(), suffix) != 0)
        throw InputError("'" + path + "' is not named model_params_CORNER.txt");
    return file.substr(prefix.size(), file.size() - prefix.size() - suffix.size());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::vector<std::string> only;
        std::vector<Corner> corners;
        for (int i = 1; i < argc; ++i) {
            const std::string a = argv[i];
            if (a == "--case") {
                if (i + 1 >= argc) throw InputError("--case needs a name");
                only.push_back(argv[++i]);
                continue;
            }
            if (a.rfind("--", 0) == 0) throw InputError("unknown option '" + a + "'");
            const std::string name = corner_name(a);
            for (const Corner& c : corners)
                if (c.name == name) throw InputError("two parameter files of the corner " + name);
            corners.push_back({name, read_params(a)});
        }
        if (corners.empty()) {
            std::fputs(kUsage, stderr);
            return 2;
        }

        std::vector<BenchCase> cases = bench_cases(corners);
        if (!only.empty()) {
            for (const std::string& name : only)
                if (std::none_of(cases.begin(), cases.end(), [&](const BenchCase& c) { return c.name == name; }))
                    throw InputError("no case named " + name);
            cases.erase(std::remove_if(cases.begin(), cases.end(),
                                       [&](const BenchCase& c) {
                                           return std::find(only.begin(), only.end(), c.name) == only.end();
                                       }),
                        cases.end());
        }

        int failures = 0, flagged = 0;
        for (const BenchCase& c : cases) {
            const CaseResult r = run_case(c);
            std::string why;
            for (const std::string& f : r.failures) why += (why.empty() ? "" : "; ") + f;
            if (r.pass)
                std::printf("case %s: pass (%s)\n", r.name.c_str(), r.summary.c_str());
            else
                std::printf("case %s: FAIL %s (%s)\n", r.name.c_str(), why.c_str(), r.summary.c_str());
            std::fflush(stdout);
            failures += r.pass ? 0 : 1;
            flagged += r.unreachable_flagged ? 1 : 0;
        }
        std::printf("cases = %zu\n", cases.size());
        std::printf("failures = %d\n", failures);
        std::printf("unreachable_flagged = %d\n", flagged);
        return failures ? 1 : 0;
    } catch (const InputError& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 3;
    }
}
