#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace herzlock {

// A bad parameter file or option: the command exits 2 with the message.
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct ModelParams {
    double f_ref = 0;                 // Hz
    int n_div = 0;

    double osc_lc0 = 0;               // s^2, code 0 at vmid
    std::vector<double> osc_ldc;      // s^2 of each bank bit, b0 first
    std::vector<double> osc_v;        // V, ascending
    std::vector<double> osc_lcv;      // s^2, relative to vmid
    double osc_df_tail_hz = 0;        // Hz a tail code step, added to the fitted f
    int osc_tail_fit = 0;             // tail code at which the fitted f was measured

    // ---- TAIL AND SWING
    double amp_max_v = 0;             // V, peak swing at tail code 15 and 16 GHz, unclipped
    double amp_sat_v = 0;             // V, the pair's saturation
    double amp_trip_v = 0;            // V, peak detector's trip
    double tail_units_fixed = 0;      // tail units always on
    double tail_units_lsb = 0;        // tail units a code step
    double tail_tau_s = 0;            // s, tail current after a code step

    double div_delay = 0;             // s, tank crossing to the detector's fb edge
    double cnt_delay = 0;             // s, tank crossing to cnt_clk
    double pfd_reset = 0;             // s
    double pfd_skew = 0;              // s, dn's delay minus up's

    std::vector<double> cp_v;         // V, ascending
    std::vector<double> cp_iup;       // A at cp_code
    std::vector<double> cp_idn;       // A at cp_code
    int cp_code = 0;
    double pump_gain_up = 1;          // charge of a cycle with up alone on, over Iup times its time
    double pump_gain_dn = 1;          // the same with dn alone on
    double pump_switch_c = 0;         // F: charge a pulse loses per volt of the output over the dump node
    double dump_c = 1e-12;            // F, the dump node
    double dump_g = 1e-4;             // S, the amplifier that pulls the dump node to the output

    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
    double vmid = 0;
    double r_hold = 0;
};

// Reads `key = value` lines (several pairs a line are allowed, # starts a comment). Throws
// InputError naming the file, line and key on a missing, unknown or repeated key, a garbled
// number, unequal list lengths or a value outside its range.
ModelParams read_params(const std::string& path);
ModelParams parse_params(const std::string& text, const std::string& source);

// Range and shape checks. parse_params calls it, and so does any code that edits a parameter set.
void validate(const ModelParams& p);

}  // namespace herzlock
