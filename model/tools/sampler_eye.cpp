// =============================================================================
// sampler_eye.cpp -- eye and margins folded against the sampling clock
// =============================================================================
#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "phase.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "sampler_eye --wave FILE --signal NAME --vref NAME --clk NAME[,NAME] --ref NAME --ui-ps U --vdd V "
    "--setup-ps S --hold-ps H --period-ns T --start-ns T --stop-ns T";

// Times at which signal - vref changes sign, interpolated between rows.
std::vector<double> difference_crossings(const WaveFile& wave, std::size_t signal, std::size_t vref, double start_s,
                                         double stop_s) {
    const std::vector<double>& t = wave.scale();
    const std::vector<double>& v = wave.column(signal);
    const std::vector<double>& r = wave.column(vref);
    std::vector<double> times_s;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const double before = v[i - 1] - r[i - 1];
        const double after = v[i] - r[i];
        if ((before < 0.0) == (after < 0.0) || before == after) continue;
        const double t_s = t[i - 1] + (t[i] - t[i - 1]) * before / (before - after);
        if (t_s >= start_s && t_s <= stop_s) times_s.push_back(t_s);
    }
    return times_s;
}

// Signed time from the nearest edge to t, false without an edge on both sides.
bool from_nearest(const std::vector<double>& edges_s, double t_s, double& offset_s) {
    auto after = std::lower_bound(edges_s.begin(), edges_s.end(), t_s);
    if (after == edges_s.begin() || after == edges_s.end()) return false;
    const double late_s = t_s - *(after - 1);
    const double early_s = t_s - *after;
    offset_s = late_s <= -early_s ? late_s : early_s;
    return true;
}

struct Sampler {
    double eye_ui;
    double left_ui;   // sampling edge to the eye's left edge
    double right_ui;  // sampling edge to the eye's right edge
    double move_ui;   // peak-to-peak phase against the reference
    double drift_ui;  // mean phase of the last period less that of the first
    long   edges;
};

// Phase of each edge in [from, to] against the reference, in s, unwrapped
// about the set's mean so that a spread across the wrap stays whole.
PhaseSet edge_phases(const std::vector<double>& edges_s, const ReferenceEdges& reference, double from_s, double to_s,
                     const std::string& name) {
    PhaseSet phases_s(reference.period_s());
    for (double t_s : edges_s) {
        double elapsed_s;
        if (t_s >= from_s && t_s <= to_s && reference.since_edge(t_s, elapsed_s)) phases_s.add(elapsed_s);
    }
    if (phases_s.size() < 2)
        throw std::runtime_error(name + ": " + std::to_string(phases_s.size()) + " rising edges from " +
                                 std::to_string(from_s * 1e9) + " to " + std::to_string(to_s * 1e9) +
                                 " ns against the reference, too few");
    return phases_s;
}

Sampler measure_sampler(const WaveFile& wave, std::size_t clk, const std::string& name,
                        const std::vector<double>& crossings_s, const ReferenceEdges& reference, double ui_s,
                        double vdd_v, double period_s, double start_s, double stop_s) {
    const std::vector<double> edges_s = wave.crossing_times(clk, vdd_v / 2.0, Edge::rising);

    // data folded onto 1 UI about each crossing's nearest sampling edge
    PhaseSet crossings_ui(1.0);
    for (double t_s : crossings_s) {
        double offset_s;
        if (from_nearest(edges_s, t_s, offset_s) && std::fabs(offset_s) <= 1.5 * ui_s) crossings_ui.add(offset_s / ui_s);
    }
    if (crossings_ui.size() < 2)
        throw std::runtime_error(name + ": " + std::to_string(crossings_ui.size()) +
                                 " data crossings beside its edges, too few for an eye");
    const Eye eye(crossings_ui);

    Sampler result;
    result.eye_ui = eye.width_ui();
    result.left_ui = eye.margin_left_ui(0.0);
    result.right_ui = eye.margin_right_ui(0.0);

    // movement over the window, and lock from whole ripple periods at its ends
    const PhaseSet all_s = edge_phases(edges_s, reference, start_s, stop_s, name);
    result.move_ui = all_s.spread() / ui_s;
    result.edges = static_cast<long>(all_s.size());
    const double first_s = edge_phases(edges_s, reference, start_s, start_s + period_s, name).mean();
    const double last_s = edge_phases(edges_s, reference, stop_s - period_s, stop_s, name).mean();
    const double turn_s = reference.period_s();
    result.drift_ui = (wrap_phase(last_s - first_s + turn_s / 2.0, turn_s) - turn_s / 2.0) / ui_s;
    return result;
}

Report measure(const Options& options) {
    const WaveFile wave(options.text("wave"));
    const std::size_t signal = wave.index(options.text("signal"));
    const std::size_t vref = wave.index(options.text("vref"));
    const std::size_t ref = wave.index(options.text("ref"));
    const std::vector<std::string> clocks = options.list("clk");
    const double ui_s = options.number("ui-ps") * 1e-12;
    const double vdd_v = options.number("vdd");
    const double setup_ui = options.number("setup-ps") * 1e-12 / ui_s;
    const double hold_ui = options.number("hold-ps") * 1e-12 / ui_s;
    const double period_s = options.number("period-ns") * 1e-9;
    const double start_s = options.number("start-ns") * 1e-9;
    const double stop_s = options.number("stop-ns") * 1e-9;
    if (!(ui_s > 0.0)) throw UsageError("--ui-ps must be positive");
    if (!(period_s > 0.0)) throw UsageError("--period-ns must be positive");
    if (clocks.empty()) throw UsageError("--clk names no clock");
    if (!(stop_s - start_s >= 2.0 * period_s))
        throw std::runtime_error("the window from --start-ns to --stop-ns holds fewer than two periods of " +
                                 options.text("period-ns") + " ns");
    if (!wave.covers(start_s) || !wave.covers(stop_s))
        throw std::runtime_error(options.text("wave") + ": does not cover the window");

    const ReferenceEdges reference(wave.crossing_times(ref, vdd_v / 2.0, Edge::rising));
    if (std::fabs(reference.period_s() / (2.0 * ui_s) - 1.0) > 0.02)
        throw std::runtime_error(options.text("ref") + ": period " + std::to_string(reference.period_s() * 1e12) +
                                 " ps is not 2 UI");
    const std::vector<double> crossings_s = difference_crossings(wave, signal, vref, start_s, stop_s);

    // worse sampler on each side
    std::vector<Sampler> samplers;
    for (const std::string& name : clocks)
        samplers.push_back(measure_sampler(wave, wave.index(name), name, crossings_s, reference, ui_s, vdd_v,
                                           period_s, start_s, stop_s));
    auto worst = [&](auto pick) {
        double value = pick(samplers.front());
        for (const Sampler& s : samplers) value = std::min(value, pick(s));
        return value;
    };
    auto largest = [&](auto pick) {
        double value = pick(samplers.front());
        for (const Sampler& s : samplers)
            if (std::fabs(pick(s)) > std::fabs(value)) value = pick(s);
        return value;
    };

    Report report;
    report.add_count("crossings", static_cast<long>(crossings_s.size()));
    report.add_count("edges", static_cast<long>(worst([](const Sampler& s) { return double(s.edges); })));
    report.add("eye_width_ui", worst([](const Sampler& s) { return s.eye_ui; }));
    report.add("sampling_left_ui", worst([](const Sampler& s) { return s.left_ui; }));
    report.add("sampling_right_ui", worst([](const Sampler& s) { return s.right_ui; }));
    report.add("margin_left_ui", worst([](const Sampler& s) { return s.left_ui; }) - setup_ui);
    report.add("margin_right_ui", worst([](const Sampler& s) { return s.right_ui; }) - hold_ui);
    report.add("edge_move_ui", largest([](const Sampler& s) { return s.move_ui; }));
    report.add("lock_drift_ui", std::fabs(largest([](const Sampler& s) { return s.drift_ui; })));
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("sampler_eye", usage, argc, argv,
                    {"wave", "signal", "vref", "clk", "ref", "ui-ps", "vdd", "setup-ps", "hold-ps", "period-ns",
                     "start-ns", "stop-ns"},
                    measure);
}
