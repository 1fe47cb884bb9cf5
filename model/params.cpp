#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace herzlock {

namespace {

struct Entry {
    std::vector<double> values;
    int line = 0;
};

[[noreturn]] void fail(const std::string& source, const std::string& what) {
    throw InputError(source + ": " + what);
}

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

// ---- KEY TABLE
struct Key {
    const char* name;
    bool list;
};
const Key kKeys[] = {
    {"f_ref", false},     {"n_div", false},     {"osc_lc0", false},   {"osc_ldc", true},
    {"osc_v", true},      {"osc_lcv", true},    {"div_delay", false}, {"cnt_delay", false},
    {"pfd_reset", false}, {"pfd_skew", false},  {"cp_v", true},       {"cp_iup", true},
    {"cp_idn", true},     {"cp_code", false},   {"r1", false},        {"c1", false},
    {"c2", false},        {"r3", false},        {"c3", false},        {"vmid", false},
    {"r_hold", false},    {"pump_gain_up", false}, {"pump_gain_dn", false},
    {"pump_switch_c", false}, {"dump_c", false}, {"dump_g", false},
    {"amp_max_v", false}, {"amp_sat_v", false}, {"amp_trip_v", false},
    {"tail_units_fixed", false}, {"tail_units_lsb", false}, {"tail_tau_s", false},
    {"osc_df_tail_hz", false}, {"osc_tail_fit", false},
};

const Key* find_key(const std::string& name) {
    for (const Key& k : kKeys)
        if (name == k.name) return &k;
    return nullptr;
}

void require(bool ok, const std::string& source, const std::string& what) {
    if (!ok) fail(source, what);
}

bool ascending(const std::vector<double>& v) {
    for (std::size_t i = 1; i < v.size(); ++i)
        if (!(v[i] > v[i - 1])) return false;
    return true;
}

int whole(double v, const std::string& source, const std::string& key) {
    require(v == std::floor(v) && std::abs(v) < 1e9, source, key + " must be a whole number");
    return static_cast<int>(v);
}

}  // namespace

ModelParams parse_params(const std::string& text, const std::string& source) {
    std::map<std::string, Entry> entries;
    std::istringstream in(text);
    std::string raw;
    int line_no = 0;

    // ---- TOKENS A LINE
    while (std::getline(in, raw)) {
        ++line_no;
        const std::string where = "line " + std::to_string(line_no);
        std::string body = raw.substr(0, raw.find('#'));
        std::string spaced;
        for (char c : body) {
            if (c == '=') spaced += " = ";
            else spaced += c;
        }
        std::istringstream words(spaced);
        std::vector<std::string> tokens;
        for (std::string w; words >> w;) tokens.push_back(w);
        if (tokens.empty()) continue;

        std::size_t i = 0;
        while (i < tokens.size()) {
            require(i + 1 < tokens.size() && tokens[i + 1] == "=", source,
                    where + ": expected `key = value`, got '" + tokens[i] + "'");
            const std::string key = tokens[i];
            const Key* known = find_key(key);
            require(known != nullptr, source, where + ": unknown key '" + key + "'");
            require(!entries.count(key), source, where + ": key '" + key + "' given twice");
            Entry e;
            e.line = line_no;
            i += 2;
            while (i < tokens.size() && !(i + 1 < tokens.size() && tokens[i + 1] == "=")) {
                double v = 0;
                require(parse_number(tokens[i], v), source,
                        where + ": " + key + ": '" + tokens[i] + "' is not a number");
                e.values.push_back(v);
                ++i;
            }
            require(!e.values.empty(), source, where + ": " + key + " has no value");
            require(known->list || e.values.size() == 1, source,
                    where + ": " + key + " takes one number, got " + std::to_string(e.values.size()));
            entries[key] = e;
        }
    }

    for (const Key& k : kKeys)
        require(entries.count(k.name), source, std::string("missing key '") + k.name + "'");

    auto one = [&](const char* key) { return entries[key].values.front(); };
    auto list = [&](const char* key) { return entries[key].values; };

    ModelParams p;
    p.f_ref = one("f_ref");
    p.n_div = whole(one("n_div"), source, "n_div");
    p.osc_lc0 = one("osc_lc0");
    p.osc_ldc = list("osc_ldc");
    p.osc_v = list("osc_v");
    p.osc_lcv = list("osc_lcv");
    p.div_delay = one("div_delay");
    p.cnt_delay = one("cnt_delay");
    p.pfd_reset = one("pfd_reset");
    p.pfd_skew = one("pfd_skew");
    p.cp_v = list("cp_v");
    p.cp_iup = list("cp_iup");
    p.cp_idn = list("cp_idn");
    p.cp_code = whole(one("cp_code"), source, "cp_code");
    p.r1 = one("r1");
    p.c1 = one("c1");
    p.c2 = one("c2");
    p.r3 = one("r3");
    p.c3 = one("c3");
    p.vmid = one("vmid");
    p.r_hold = one("r_hold");
    p.pump_gain_up = one("pump_gain_up");
    p.pump_gain_dn = one("pump_gain_dn");
    p.pump_switch_c = one("pump_switch_c");
    p.dump_c = one("dump_c");
    p.dump_g = one("dump_g");
    p.amp_max_v = one("amp_max_v");
    p.amp_sat_v = one("amp_sat_v");
    p.amp_trip_v = one("amp_trip_v");
    p.tail_units_fixed = one("tail_units_fixed");
    p.tail_units_lsb = one("tail_units_lsb");
    p.tail_tau_s = one("tail_tau_s");
    p.osc_df_tail_hz = one("osc_df_tail_hz");
    p.osc_tail_fit = whole(one("osc_tail_fit"), source, "osc_tail_fit");

    try {
        validate(p);
    } catch (const InputError& e) {
        fail(source, e.what());
    }
    return p;
}

void validate(const ModelParams& p) {
    auto check = [&](bool ok, const std::string& what) {
        if (!ok) throw InputError(what);
    };
    check(p.f_ref > 0, "f_ref must be > 0 Hz");
    check(p.n_div >= 4 && p.n_div % 4 == 0, "n_div must be a positive multiple of 4 (cnt_clk is fb / 4)");
    check(p.osc_lc0 > 0, "osc_lc0 must be > 0 s^2");
    check(p.osc_ldc.size() == 6, "osc_ldc needs 6 values (one a bank bit), got " + std::to_string(p.osc_ldc.size()));
    for (double d : p.osc_ldc) check(d >= 0, "osc_ldc values must be >= 0 (a bank bit adds capacitance)");
    check(p.osc_v.size() == p.osc_lcv.size(), "osc_v and osc_lcv have unequal lengths (" +
          std::to_string(p.osc_v.size()) + " and " + std::to_string(p.osc_lcv.size()) + ")");
    check(p.osc_v.size() >= 2 && ascending(p.osc_v), "osc_v needs two or more ascending points");
    check(p.osc_v.front() <= 0.30 + 1e-9 && p.osc_v.back() >= 0.90 - 1e-9, "osc_v must span 0.30 to 0.90 V");
    check(p.cp_v.size() == p.cp_iup.size() && p.cp_v.size() == p.cp_idn.size(),
          "cp_v, cp_iup and cp_idn have unequal lengths (" + std::to_string(p.cp_v.size()) + ", " +
          std::to_string(p.cp_iup.size()) + ", " + std::to_string(p.cp_idn.size()) + ")");
    check(p.cp_v.size() >= 2 && ascending(p.cp_v), "cp_v needs two or more ascending points");
    for (double i : p.cp_iup) check(i > 0, "cp_iup values must be > 0 A");
    for (double i : p.cp_idn) check(i > 0, "cp_idn values must be > 0 A");
    check(p.cp_code >= 0 && p.cp_code <= 7, "cp_code must be 0 to 7");
    check(p.div_delay >= 0 && p.cnt_delay >= 0, "div_delay and cnt_delay must be >= 0 s");
    check(p.pfd_reset > 0, "pfd_reset must be > 0 s");
    check(std::abs(p.pfd_skew) < 0.25 / p.f_ref, "pfd_skew must be under a quarter reference period");
    check(p.r1 >= 0 && p.r3 >= 0, "r1 and r3 must be >= 0 ohm");
    check(p.c1 > 0, "c1 must be > 0 F");
    check(p.c2 >= 0 && p.c3 >= 0, "c2 and c3 must be >= 0 F");
    check(p.r_hold > 0, "r_hold must be > 0 ohm");
    check(p.vmid > 0, "vmid must be > 0 V");
    check(p.pump_gain_up > 0.3 && p.pump_gain_up <= 1.2 && p.pump_gain_dn > 0.3 && p.pump_gain_dn <= 1.2,
          "pump_gain_up and pump_gain_dn must lie in (0.3, 1.2]");
    check(p.pump_switch_c >= 0 && p.pump_switch_c < 1e-12, "pump_switch_c must lie in [0, 1 pF)");
    check(p.dump_c > 0 && p.dump_g > 0, "dump_c and dump_g must be > 0");
    check(p.amp_max_v > 0 && p.amp_sat_v > 0, "amp_max_v and amp_sat_v must be > 0 V");
    check(p.amp_trip_v > 0 && p.amp_trip_v < p.amp_sat_v, "amp_trip_v must lie in (0, amp_sat_v)");
    check(p.tail_units_fixed >= 0 && p.tail_units_lsb > 0, "tail_units_fixed must be >= 0 and tail_units_lsb > 0");
    // five time constants within the sequencer's 8 cycles of tail settle, less amp_hi's two
    // synchroniser cycles
    check(p.tail_tau_s >= 0 && p.tail_tau_s <= 9.6e-9, "tail_tau_s must lie in [0, 9.6 ns]");
    check(std::abs(p.osc_df_tail_hz) <= 50e6, "osc_df_tail_hz must lie within 50 MHz a code step");
    check(p.osc_tail_fit >= 0 && p.osc_tail_fit <= 15, "osc_tail_fit must be a tail code 0 to 15");
}

ModelParams read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot read the parameter file");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_params(buffer.str(), path);
}

}  // namespace herzlock
