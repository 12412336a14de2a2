// =============================================================================
// eye_measure.cpp -- eye opening and sampling margins at the sampler
// =============================================================================
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <string>

#include "phase.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "eye_measure --wave FILE --signal NAME --vref V --ui-ps U --ref NAME --vdd V [--start-ns T] [--stop-ns T] "
    "[--clk NAME] [--csv OUT]";

// Folded traces, one window of 1 UI centred on the eye. A new trace
// starts where the phase wraps.
void write_traces(const std::string& path, const WaveFile& wave, std::size_t signal, const ReferenceEdges& reference,
                  double ui_s, double start_s, double centre_ui) {
    std::ofstream csv(path);
    if (!csv) throw std::runtime_error(path + ": cannot write");
    csv << "trace,phase_ui,voltage_v\n";

    const double window_ui = centre_ui - 0.5;
    const std::vector<double>& t = wave.scale();
    const std::vector<double>& v = wave.column(signal);
    long trace = 0;
    double previous_ui = 1e9;
    bool open = false;
    for (std::size_t i = 0; i < t.size(); ++i) {
        double elapsed_s;
        if (t[i] < start_s || !reference.since_edge(t[i], elapsed_s)) {
            open = false;
            continue;
        }
        const double phase_ui = window_ui + wrap_phase(elapsed_s / ui_s - window_ui, 1.0);
        if (open && phase_ui < previous_ui) ++trace;
        open = true;
        previous_ui = phase_ui;
        csv << trace << ',' << phase_ui << ',' << v[i] << '\n';
    }
    if (!csv) throw std::runtime_error(path + ": write failed");
}

Report measure(const Options& options) {
    const WaveFile wave(options.text("wave"));
    const std::size_t signal = wave.index(options.text("signal"));
    const std::size_t ref = wave.index(options.text("ref"));
    const double vref_v = options.number("vref");
    const double vdd_v = options.number("vdd");
    const double ui_s = options.number("ui-ps") * 1e-12;
    const double start_s = options.number("start-ns", 0.0) * 1e-9;
    const double stop_s = options.number("stop-ns", 1e9) * 1e-9;
    if (!(ui_s > 0.0)) throw UsageError("--ui-ps must be positive");
    const std::size_t clk = options.has("clk") ? wave.index(options.text("clk")) : 0;

    const ReferenceEdges reference(wave.crossing_times(ref, vdd_v / 2.0, Edge::rising));
    if (std::fabs(reference.period_s() / (2.0 * ui_s) - 1.0) > 0.02)
        throw std::runtime_error(options.text("ref") + ": period " + std::to_string(reference.period_s() * 1e12) +
                                 " ps is not 2 UI");

    // data crossings folded onto 1 UI
    PhaseSet crossings_ui(1.0);
    for (double t_s : wave.crossing_times(signal, vref_v, Edge::any, start_s)) {
        if (t_s > stop_s) break;
        double elapsed_s;
        if (reference.since_edge(t_s, elapsed_s)) crossings_ui.add(elapsed_s / ui_s);
    }
    if (crossings_ui.size() < 2)
        throw std::runtime_error(options.text("signal") + ": " + std::to_string(crossings_ui.size()) +
                                 " crossings of vref after start, too few for an eye");
    const Eye eye(crossings_ui);

    Report report;
    report.add_count("crossings", static_cast<long>(crossings_ui.size()));
    report.add("crossing_spread_ui", eye.spread_ui());
    report.add("eye_width_ui", eye.width_ui());
    report.add("eye_centre_ui", eye.centre_ui());

    // sampling clock against the eye
    if (options.has("clk")) {
        PhaseSet clock_ui(1.0);
        for (double t_s : wave.crossing_times(clk, vdd_v / 2.0, Edge::rising, start_s)) {
            if (t_s > stop_s) break;
            double elapsed_s;
            if (reference.since_edge(t_s, elapsed_s)) clock_ui.add(elapsed_s / ui_s);
        }
        if (clock_ui.size() == 0) throw std::runtime_error(options.text("clk") + ": no rising edges after start");
        const double phase_ui = clock_ui.mean();
        report.add("clk_phase_ui", phase_ui);
        report.add("margin_left_ui", eye.margin_left_ui(phase_ui));
        report.add("margin_right_ui", eye.margin_right_ui(phase_ui));
    }

    if (options.has("csv"))
        write_traces(options.text("csv"), wave, signal, reference, ui_s, start_s, eye.centre_ui());
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("eye_measure", usage, argc, argv,
                    {"wave", "signal", "vref", "ui-ps", "ref", "vdd", "start-ns", "stop-ns", "clk", "csv"}, measure);
}
