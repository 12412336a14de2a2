// =============================================================================
// edge_phase.cpp -- mean rising-edge phase of one clock against another
// =============================================================================
#include <stdexcept>
#include <string>

#include "phase.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "edge_phase --wave FILE --signal NAME --ref NAME --period-ps P --vdd V [--start-ns T] [--stop-ns T] "
    "[--signal-level V] [--ref-level V]";

Report measure(const Options& options) {
    const WaveFile wave(options.text("wave"));
    const std::size_t signal = wave.index(options.text("signal"));
    const std::size_t ref = wave.index(options.text("ref"));
    const double vdd_v = options.number("vdd");
    const double period_ps = options.number("period-ps");
    const double start_s = options.number("start-ns", 0.0) * 1e-9;
    const double stop_s = options.number("stop-ns", 1e9) * 1e-9;
    const double signal_level_v = options.number("signal-level", vdd_v / 2.0);
    const double ref_level_v = options.number("ref-level", vdd_v / 2.0);
    if (!(period_ps > 0.0)) throw UsageError("--period-ps must be positive");

    const ReferenceEdges reference(wave.crossing_times(ref, ref_level_v, Edge::rising));
    PhaseSet phases_ps(period_ps);
    for (double t_s : wave.crossing_times(signal, signal_level_v, Edge::rising, start_s)) {
        if (t_s > stop_s) break;
        double elapsed_s;
        if (reference.since_edge(t_s, elapsed_s)) phases_ps.add(elapsed_s * 1e12);
    }
    if (phases_ps.size() == 0)
        throw std::runtime_error(options.text("signal") + ": no rising edges after start with a reference edge");

    Report report;
    report.add_count("edges", static_cast<long>(phases_ps.size()));
    report.add("phase_ps", phases_ps.mean());
    report.add("phase_spread_ps", phases_ps.spread());
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("edge_phase", usage, argc, argv,
                    {"wave", "signal", "ref", "period-ps", "vdd", "start-ns", "stop-ns", "signal-level", "ref-level"}, measure);
}
