// loop_linear: command-line front end of the linear loop model (loop_linear.hpp).
//
//   loop_linear [--icp A] [--kvco HZ_PER_V] [--n N] [--r1 OHM] [--c1 F] [--c2 F] [--r3 OHM] [--c3 F]
//               [--fref HZ] [--gain X] [--step S] [--offset HZ] [--tstop S] [--wave FILE]
//   loop_linear --table          the markdown table of doc/loop_numbers.md
//   loop_linear --third-pole     candidate R3, C3 pairs for a third pole at --pole HZ
//
// Values take SPICE-like suffixes: f p n u m k meg g (10.5k, 27p, 375meg).
// Defaults are the project's loop numbers (architecture, Loop budget) with the chosen R3, C3.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <string>

#include "loop_linear.hpp"

namespace {

using herzlock::LoopParams;

constexpr double kPi = 3.14159265358979323846;

// The design point: architecture Loop budget, plus the third pole chosen with --third-pole.
LoopParams design() {
    LoopParams p;
    p.icp = 240e-6;
    p.kvco = 375e6;
    p.n = 32;
    p.r1 = 11.0e3;   // 10.5 k of the budget raised 5 %: bandwidth at x0.7 back above 4.8 MHz
    p.c1 = 54e-12;   // the budget's 27 p doubled: the integral tail after a phase step falls as
                     // fz^2 / crossover, a quarter; settles in 0.15 us, not 0.3 (doc/failures.md)
    p.c2 = 0.6e-12;  // 0.45 pF drawn (cells/lpf.sp) + pump output and wire: each pump pulse then
                     // moves the pump output about 50 mV, not 0.2 V (doc/failures.md)
    p.r3 = 500.0;    // isolates the pump node from the tank; noise 2.9 nV/rtHz, pole far above crossover
    p.c3 = 0.2e-12;  // the varactor's vtune node (about 0.2 pF, lpf bench) is all of C3
    p.fref = 500e6;
    return p;
}

// The budget's own numbers: R1 10.5 k, C1 27 p, C2 0.45 p, third pole 27 MHz, with C3 small
// (what the budget's claim assumes) or with C3 = the varactor's 1 pF.
LoopParams budget(double c3) {
    LoopParams p = design();
    p.r1 = 10.5e3;
    p.c1 = 27e-12;
    p.c2 = 0.45e-12;
    p.c3 = c3;
    p.r3 = 1 / (2 * kPi * 27e6 * c3);
    return p;
}

double parse_value(const char* opt, const char* text) {
    char* end = nullptr;
    double v = std::strtod(text, &end);
    if (end == text) throw std::invalid_argument(std::string("loop_linear: ") + opt + " needs a number, got '" + text + "'");
    std::string suf(end);
    for (auto& c : suf) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (suf.empty()) return v;
    if (suf.rfind("meg", 0) == 0) return v * 1e6;
    switch (suf[0]) {
        case 'f': return v * 1e-15;
        case 'p': return v * 1e-12;
        case 'n': return v * 1e-9;
        case 'u': return v * 1e-6;
        case 'm': return v * 1e-3;
        case 'k': return v * 1e3;
        case 'g': return v * 1e9;
        default: break;
    }
    throw std::invalid_argument(std::string("loop_linear: ") + opt + ": unknown suffix in '" + text + "'");
}

herzlock::StepResult settle(const LoopParams& p, double step_s, double offset_hz, double tstop) {
    herzlock::StepInput in;
    in.ref_step_s = step_s;
    in.vco_offset_hz = offset_hz;
    in.t_stop = tstop;
    return herzlock::step_response(p, in);
}

void print_figures(const LoopParams& p, double step_s, double offset_hz, double tstop) {
    const auto f = herzlock::frequency_figures(p);
    const auto s = settle(p, step_s, offset_hz, tstop);
    std::printf("loop_crossover = %.4f MHz\n", f.crossover_hz / 1e6);
    std::printf("loop_phase_margin = %.2f deg\n", f.phase_margin_deg);
    std::printf("loop_bandwidth = %.4f MHz\n", f.bandwidth_hz / 1e6);
    std::printf("loop_peaking = %.3f dB\n", f.peaking_db);
    std::printf("loop_third_pole = %.3f MHz\n", p.c3 > 0 && p.r3 > 0 ? 1 / (2 * kPi * p.r3 * p.c3) / 1e6 : 0.0);
    std::printf("step_peak_ferr = %.4f MHz\n", s.peak_hz / 1e6);
    std::printf("settle_20ppm = %.4f us\n", s.settle_s * 1e6);
    std::printf("settle_20ppm_avg20 = %.4f us\n", s.settle_avg_s * 1e6);
    std::printf("final_error = %.4f ppm\n", s.final_ppm);
    if (!s.settled) std::printf("warning: not settled within t_stop / 2\n");
}

void print_gain_rows(const char* title, const LoopParams& p) {
    const double gains[] = {0.7, 0.85, 1.0, 1.2, 1.4};
    std::printf("%s: R1 = %.4g kohm, C1 = %.4g pF, C2 = %.4g pF, R3 = %.4g kohm, C3 = %.4g pF "
                "(1/(2 pi R3 C3) = %.1f MHz), |Z| at 500 MHz = %.0f ohm.\n\n",
                title, p.r1 / 1e3, p.c1 * 1e12, p.c2 * 1e12, p.r3 / 1e3, p.c3 * 1e12,
                1 / (2 * kPi * p.r3 * p.c3) / 1e6, std::abs(herzlock::filter_impedance(p, p.fref)));
    std::printf("| gain | Icp (uA) | crossover (MHz) | phase margin (deg) | -3 dB bandwidth (MHz) | "
                "peaking (dB) | settle 20 ppm, 100 ps step (us) | same, 20-cycle mean (us) |\n");
    std::printf("|---|---|---|---|---|---|---|---|\n");
    for (double g : gains) {
        LoopParams q = p;
        q.icp *= g;
        const auto f = herzlock::frequency_figures(q);
        const auto s = settle(q, 100e-12, 0.0, 5e-6);
        std::printf("| x%.2f | %.0f | %.3f | %.2f | %.3f | %.3f | %.3f | %.3f |\n", g, q.icp * 1e6,
                    f.crossover_hz / 1e6, f.phase_margin_deg, f.bandwidth_hz / 1e6, f.peaking_db,
                    s.settle_s * 1e6, s.settle_avg_s * 1e6);
    }
    std::printf("\n");
}

void print_table(const LoopParams& p) {
    std::printf("Generated by `build/model/loop_linear --table > doc/loop_numbers.md` "
                "(model/loop_linear.cpp, model/loop_main.cpp); do not edit by hand.\n\n");
    std::printf("# Loop numbers (linear model, typical)\n\n");
    std::printf("Icp = %g uA, Kvco = %g MHz/V, N = %g, fref = %g MHz. The gain factor scales the product "
                "Icp R1 Kvco (applied to Icp). Budget (architecture, Loop budget) over x0.7 to x1.4: "
                "phase margin 60 to 67 deg, peaking <= 1.12 dB, bandwidth 4.8 to 10.6 MHz; "
                "specification: bandwidth 4 to 12 MHz, peaking <= 1.5 dB.\n\n",
                p.icp * 1e6, p.kvco / 1e6, p.n, p.fref / 1e6);
    print_gain_rows("Chosen (C1 twice the budget's 27 pF, for the integral tail: see the lpf cell)", p);
    print_gain_rows("Budget values, third pole 27 MHz with C3 small (the budget's claim)", budget(0.01e-12));
    print_gain_rows("Budget values, third pole 27 MHz with C3 = the varactor's 1 pF", budget(1e-12));
    std::printf("Linear settle to 20 ppm of 16 GHz (frequency error, instantaneous and averaged over 20 "
                "reference cycles as the behavioural bench measures), chosen filter, design gain:\n\n");
    std::printf("| reference step | oscillator offset at vmid | settle (us) | settle, 20-cycle mean (us) | "
                "peak error (MHz) |\n|---|---|---|---|---|\n");
    const double steps[] = {100e-12, -100e-12};
    const double offsets[] = {0.0, 30e6, -30e6};
    for (double off : offsets)
        for (double st : steps) {
            const auto s = settle(p, st, off, 5e-6);
            std::printf("| %+.0f ps | %+.0f MHz | %.3f | %.3f | %.2f |\n", st * 1e12, off / 1e6,
                        s.settle_s * 1e6, s.settle_avg_s * 1e6, s.peak_hz / 1e6);
        }
    std::printf("\nA positive step moves the reference edge ahead of the feedback edge; a positive offset "
                "is an oscillator fast at vmid (vtune starting at vmid, the offset as a step at t = 0). "
                "Continuous-time model: no pump ripple, no cycle slips, no reset pulse.\n");
}

void print_third_pole(const LoopParams& p, double pole_hz) {
    const double c3s[] = {0.0, 0.25e-12, 0.5e-12, 0.75e-12, 1.0e-12, 1.25e-12, 1.5e-12, 2.0e-12, 3.0e-12};
    std::printf("third pole %.2f MHz; worst case over gain x0.7, x1, x1.4\n", pole_hz / 1e6);
    std::printf("%8s %8s | %22s | %22s | %22s\n", "C3(pF)", "R3(k)", "PM deg x0.7/1/1.4", "peak dB x0.7/1/1.4",
                "BW MHz x0.7/1/1.4");
    for (double c3 : c3s) {
        LoopParams q = p;
        q.c3 = c3;
        q.r3 = c3 > 0 ? 1 / (2 * kPi * pole_hz * c3) : 0.0;
        double pm[3], pk[3], bw[3];
        const double gains[] = {0.7, 1.0, 1.4};
        for (int i = 0; i < 3; ++i) {
            LoopParams g = q;
            g.icp *= gains[i];
            const auto f = herzlock::frequency_figures(g);
            pm[i] = f.phase_margin_deg;
            pk[i] = f.peaking_db;
            bw[i] = f.bandwidth_hz / 1e6;
        }
        std::printf("%8.2f %8.3f | %6.2f %6.2f %6.2f   | %6.3f %6.3f %6.3f   | %6.3f %6.3f %6.3f\n", c3 * 1e12,
                    q.r3 / 1e3, pm[0], pm[1], pm[2], pk[0], pk[1], pk[2], bw[0], bw[1], bw[2]);
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        LoopParams p = design();
        double gain = 1.0, step_s = 100e-12, offset_hz = 0.0, tstop = 5e-6, pole_hz = 27e6;
        bool table = false, third = false;
        std::string wave;
        for (int i = 1; i < argc; ++i) {
            const char* a = argv[i];
            auto val = [&]() {
                if (i + 1 >= argc) throw std::invalid_argument(std::string("loop_linear: ") + a + " needs a value");
                return parse_value(a, argv[++i]);
            };
            if (!std::strcmp(a, "--icp")) p.icp = val();
            else if (!std::strcmp(a, "--kvco")) p.kvco = val();
            else if (!std::strcmp(a, "--n")) p.n = val();
            else if (!std::strcmp(a, "--r1")) p.r1 = val();
            else if (!std::strcmp(a, "--c1")) p.c1 = val();
            else if (!std::strcmp(a, "--c2")) p.c2 = val();
            else if (!std::strcmp(a, "--r3")) p.r3 = val();
            else if (!std::strcmp(a, "--c3")) p.c3 = val();
            else if (!std::strcmp(a, "--fref")) p.fref = val();
            else if (!std::strcmp(a, "--gain")) gain = val();
            else if (!std::strcmp(a, "--step")) step_s = val();
            else if (!std::strcmp(a, "--offset")) offset_hz = val();
            else if (!std::strcmp(a, "--tstop")) tstop = val();
            else if (!std::strcmp(a, "--pole")) pole_hz = val();
            else if (!std::strcmp(a, "--wave")) {
                if (i + 1 >= argc) throw std::invalid_argument("loop_linear: --wave needs a file name");
                wave = argv[++i];
            } else if (!std::strcmp(a, "--table")) table = true;
            else if (!std::strcmp(a, "--third-pole")) third = true;
            else throw std::invalid_argument(std::string("loop_linear: unknown option ") + a);
        }
        if (!(gain > 0)) throw std::invalid_argument("loop_linear: --gain must be > 0");
        p.icp *= gain;
        herzlock::validate(p);
        if (table) {
            print_table(p);
        } else if (third) {
            print_third_pole(p, pole_hz);
        } else {
            print_figures(p, step_s, offset_hz, tstop);
        }
        if (!wave.empty()) {
            const auto s = settle(p, step_s, offset_hz, tstop);
            std::ofstream out(wave);
            if (!out) throw std::runtime_error("loop_linear: cannot write " + wave);
            out << "t_s,ferr_hz,ferr_avg20_hz\n";
            for (std::size_t i = 0; i < s.t.size(); i += 10) out << s.t[i] << ',' << s.f_err[i] << ',' << s.f_avg[i] << '\n';
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "%s\n", e.what());
        return 2;
    }
    return 0;
}
