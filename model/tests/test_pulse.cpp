// =============================================================================
// test_pulse.cpp -- pulse spectrum, S21 prediction and pulse_vs_s21 cases
// =============================================================================
#include <complex>

#include "check.hpp"
#include "pulse.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

constexpr double pi = 3.14159265358979323846;

// First-order RC channel and a one-UI pulse
constexpr double tau_s = 100e-12;
constexpr double step_hz = 50e6;
constexpr int    bins = 2000;

TrapezoidPulse one_ui_pulse() {
    TrapezoidPulse pulse;
    pulse.delay_s = 200e-12;
    pulse.edge_s = 50e-12;
    pulse.width_s = 783.3e-12;
    pulse.amplitude_v = 1.0;
    return pulse;
}

std::complex<double> rc_s21(double f_hz) { return 1.0 / std::complex<double>(1.0, 2.0 * pi * f_hz * tau_s); }

// RC response to a unit ramp starting at 0
double rc_ramp(double t_s) { return t_s <= 0.0 ? 0.0 : t_s - tau_s * (1.0 - std::exp(-t_s / tau_s)); }

double rc_pulse(const TrapezoidPulse& p, double t_s) {
    const double t = t_s - p.delay_s;
    return p.amplitude_v / p.edge_s *
           (rc_ramp(t) - rc_ramp(t - p.edge_s) - rc_ramp(t - p.edge_s - p.width_s) +
            rc_ramp(t - 2 * p.edge_s - p.width_s));
}

void spectrum_matches_numeric_transform() {
    const TrapezoidPulse pulse = one_ui_pulse();
    for (double f_hz : {0.0, 300e6, 1.1e9, 7.3e9}) {
        std::complex<double> sum = 0.0;
        const double dt_s = 0.05e-12;
        for (double t_s = 0.0; t_s < 1.2e-9; t_s += dt_s)
            sum += pulse.value_at(t_s) * std::polar(dt_s, -2.0 * pi * f_hz * t_s);
        const std::complex<double> exact = pulse.spectrum(f_hz);
        check(std::abs(sum - exact) < 1e-4 * 833.3e-12, "spectrum at " + std::to_string(f_hz) + " Hz");
    }
    check_near(pulse.spectrum(0.0).real(), 833.3e-12, 1e-18, "area is the 50 % width");
}

void rc_prediction_matches_closed_form() {
    const TrapezoidPulse pulse = one_ui_pulse();
    std::vector<double> f_hz;
    std::vector<std::complex<double>> s21;
    for (int k = 0; k < bins; ++k) {
        f_hz.push_back(k * step_hz);
        s21.push_back(rc_s21(k * step_hz));
    }
    const ChannelSpectrum channel(f_hz, s21);

    std::vector<double> t_s;
    for (int i = 0; i <= 400; ++i) t_s.push_back(i * 5e-12);
    const std::vector<double> predicted = channel.response(pulse, t_s);
    for (std::size_t i = 0; i < t_s.size(); ++i)
        check_near(predicted[i], rc_pulse(pulse, t_s[i]), 2e-4, "at " + std::to_string(t_s[i] * 1e12) + " ps");
}

void peak_time_sign() {
    std::vector<double> t_s, early, late;
    for (int i = 0; i < 200; ++i) {
        const double t = i * 10e-12;
        t_s.push_back(t);
        early.push_back(std::exp(-std::pow((t - 1.003e-9) / 150e-12, 2)));
        late.push_back(std::exp(-std::pow((t - 1.010e-9) / 150e-12, 2)));
    }
    check_near(compare_pulses(t_s, early, late).peak_time_error_s, 7e-12, 0.3e-12, "predicted later");
    check_near(compare_pulses(t_s, late, early).peak_time_error_s, -7e-12, 0.3e-12, "predicted earlier");
    check_near(compare_pulses(t_s, early, early).peak_error_pct, 0.0, 1e-12, "same pulse");
}

// -----------------------------------------------------------------------------
// pulse_vs_s21 on an RC channel
// -----------------------------------------------------------------------------

struct RcFiles {
    std::string ac;
    std::string tran;
};

// S21 as ngspice writes a complex vector, optionally conjugated, and the
// closed-form pulse response as the transient.
RcFiles write_rc(const TempDir& folder, bool conjugate) {
    std::vector<double> f_hz, re, im;
    for (int k = 0; k < bins; ++k) {
        const std::complex<double> s = rc_s21(k * step_hz);
        f_hz.push_back(k * step_hz);
        re.push_back(s.real());
        im.push_back(conjugate ? -s.imag() : s.imag());
    }
    std::vector<double> t_s, v;
    for (int i = 0; i <= 1000; ++i) {
        t_s.push_back(i * 5e-12);
        v.push_back(rc_pulse(one_ui_pulse(), t_s.back()));
    }
    RcFiles files{folder.file("ac.txt"), folder.file("tran.txt")};
    write_wave(files.ac, {"frequency", "v(rx)", "v(rx)"}, {f_hz, re, im});
    write_wave(files.tran, {"time", "v(rx)"}, {t_s, v});
    return files;
}

std::string rc_arguments(const RcFiles& files, double amplitude_v) {
    return "--ac " + files.ac + " --s21 rx --tran " + files.tran +
           " --out rx --delay-ps 200 --edge-ps 50 --width-ps 783.3 --amplitude-v " + std::to_string(amplitude_v);
}

void tool_rc_agrees() {
    TempDir folder;
    const RcFiles files = write_rc(folder, false);
    const ToolRun run = run_tool("pulse_vs_s21", rc_arguments(files, 1.0));
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("peak_error_pct") < 0.05, "peak error " + run.out);
    check(run.figure("peak_time_error_ps") < 0.5, "peak time " + run.out);
}

void tool_catches_scale_and_sign() {
    TempDir folder;
    const RcFiles files = write_rc(folder, false);
    const ToolRun doubled = run_tool("pulse_vs_s21", rc_arguments(files, 2.0));
    check_near(doubled.figure("peak_error_pct"), 100.0, 1.0, "doubled amplitude");

    const RcFiles conjugated = write_rc(folder, true);
    const ToolRun flipped = run_tool("pulse_vs_s21", rc_arguments(conjugated, 1.0));
    check(flipped.figure("peak_error_pct") > 20.0, "conjugated S21: " + flipped.out);
    check(flipped.figure("peak_time_error_ps") > 100.0, "conjugated S21 peak: " + flipped.out);
}

void tool_named_pair_and_grid_checks() {
    TempDir folder;
    const RcFiles files = write_rc(folder, false);
    std::vector<double> f_hz, re, im;
    for (int k = 0; k < bins; ++k) {
        const double f = (k < 100 ? k : k + 0.5) * step_hz;
        const std::complex<double> s = rc_s21(f);
        f_hz.push_back(f);
        re.push_back(s.real());
        im.push_back(s.imag());
    }
    const std::string uneven = folder.file("uneven.txt");
    write_wave(uneven, {"frequency", "s21_re", "s21_im"}, {f_hz, re, im});
    const std::string rest = " --tran " + files.tran + " --out rx --delay-ps 200 --edge-ps 50 --width-ps 783.3 "
                                                       "--amplitude-v 1";
    const ToolRun run = run_tool("pulse_vs_s21", "--ac " + uneven + " --re s21_re --im s21_im" + rest);
    check_refused(run, "uneven grid");
    check(run.err.find("not uniform") != std::string::npos, "message: " + run.err);

    for (double& f : f_hz) f += 10 * step_hz;
    write_wave(uneven, {"frequency", "s21_re", "s21_im"}, {f_hz, re, im});
    check_refused(run_tool("pulse_vs_s21", "--ac " + uneven + " --re s21_re --im s21_im" + rest), "grid from 500 MHz");

    const ToolRun pair = run_tool("pulse_vs_s21", "--ac " + files.ac + " --re 'v(rx)' --im rx" + rest);
    check(pair.status == 0 && pair.figure("peak_error_pct") > 50.0, "--re and --im both real part: " + pair.out);
}

void tool_refuses_garbled_transient() {
    TempDir folder;
    const RcFiles files = write_rc(folder, false);
    const ToolRun run = run_tool("pulse_vs_s21", "--ac " + files.ac + " --s21 rx --tran " +
                                                     case_path("wave_garbled.txt") +
                                                     " --out d --delay-ps 200 --edge-ps 50 --width-ps 783.3 "
                                                     "--amplitude-v 1");
    check_refused(run, "garbled transient");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("trapezoid spectrum matches numeric transform", spectrum_matches_numeric_transform);
    suite.run("rc prediction matches closed form", rc_prediction_matches_closed_form);
    suite.run("peak time error sign both ways", peak_time_sign);
    suite.run("pulse_vs_s21 rc channel agrees", tool_rc_agrees);
    suite.run("pulse_vs_s21 catches scale and sign", tool_catches_scale_and_sign);
    suite.run("pulse_vs_s21 named pair and grid checks", tool_named_pair_and_grid_checks);
    suite.run("pulse_vs_s21 refuses garbled transient", tool_refuses_garbled_transient);
    return suite.finish();
}
