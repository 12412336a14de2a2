// =============================================================================
// pulse_vs_s21.cpp -- transient pulse response against S21 prediction
// =============================================================================
#include <cmath>
#include <complex>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "pulse.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "pulse_vs_s21 --ac FILE (--s21 NAME | --re NAME --im NAME) --tran FILE --out NAME "
    "--delay-ps TD --edge-ps TR --width-ps PW --amplitude-v A";

Report compare(const Options& options) {
    const WaveFile ac(options.text("ac"));
    const WaveFile tran(options.text("tran"));

    // S21 columns, either a complex vector as ngspice writes it or a named pair
    std::size_t re = 0;
    std::size_t im = 0;
    if (options.has("s21")) {
        if (options.has("re") || options.has("im")) throw UsageError("give --s21 or --re and --im, not both");
        re = ac.index(options.text("s21"), 0);
        im = ac.index(options.text("s21"), 1);
    } else {
        re = ac.index(options.text("re"));
        im = ac.index(options.text("im"));
    }
    const std::size_t out = tran.index(options.text("out"));

    TrapezoidPulse pulse;
    pulse.delay_s = options.number("delay-ps") * 1e-12;
    pulse.edge_s = options.number("edge-ps") * 1e-12;
    pulse.width_s = options.number("width-ps") * 1e-12;
    pulse.amplitude_v = options.number("amplitude-v");
    if (pulse.edge_s < 0.0 || pulse.width_s < 0.0 || pulse.edge_s + pulse.width_s <= 0.0)
        throw UsageError("pulse edge and width must be non-negative and not both zero");

    std::vector<std::complex<double>> s21;
    for (std::size_t k = 0; k < ac.rows(); ++k) s21.emplace_back(ac.column(re)[k], ac.column(im)[k]);
    const ChannelSpectrum channel(ac.scale(), s21);

    // transient points inside one period of the inverse transform
    std::vector<double> t_s;
    std::vector<double> measured_v;
    for (std::size_t i = 0; i < tran.rows(); ++i) {
        if (tran.scale()[i] >= channel.window_s()) break;
        t_s.push_back(tran.scale()[i]);
        measured_v.push_back(tran.column(out)[i]);
    }
    if (t_s.size() < tran.rows())
        std::cerr << "pulse_vs_s21: compared up to " << channel.window_s() * 1e9
                  << " ns only, the period set by the S21 frequency step\n";

    const PulseComparison comparison = compare_pulses(t_s, measured_v, channel.response(pulse, t_s));

    Report report;
    report.add("peak_error_pct", comparison.peak_error_pct);
    report.add("peak_time_error_ps", std::fabs(comparison.peak_time_error_s) * 1e12);
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("pulse_vs_s21", usage, argc, argv,
                    {"ac", "s21", "re", "im", "tran", "out", "delay-ps", "edge-ps", "width-ps", "amplitude-v"},
                    compare);
}
