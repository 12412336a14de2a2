// =============================================================================
// test_phase.cpp -- phase statistics, eye_measure and edge_phase cases
// =============================================================================
#include "check.hpp"
#include "phase.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

constexpr double ui_s = 833.333e-12;
constexpr double ui_ps = 833.333;

PhaseSet phases(double period, const std::vector<double>& values) {
    PhaseSet set(period);
    for (double value : values) set.add(value);
    return set;
}

void spread_picks_widest_gap() {
    // widest gap after the second point, then after the first, each in both insertion orders
    for (const std::vector<double>& values : std::vector<std::vector<double>>{
             {0.10, 0.20, 0.75}, {0.75, 0.20, 0.10}, {0.10, 0.65, 0.75}, {0.75, 0.65, 0.10}}) {
        const PhaseSet set = phases(1.0, values);
        check_near(set.largest_gap().width, 0.55, 1e-12, "gap width");
        check_near(set.spread(), 0.45, 1e-12, "spread");
    }
    check_near(phases(1.0, {0.10, 0.20, 0.75}).largest_gap().start, 0.20, 1e-12, "gap after 0.20");
    check_near(phases(1.0, {0.10, 0.65, 0.75}).largest_gap().start, 0.10, 1e-12, "gap after 0.10");

    // widest gap across the wrap
    const PhaseSet inside = phases(1.0, {0.5, 0.3, 0.4});
    check_near(inside.spread(), 0.2, 1e-12, "spread inside");
    check_near(inside.largest_gap().start, 0.5, 1e-12, "gap start at the wrap");
}

void mean_handles_wrap() {
    check_near(phases(1.0, {0.3, 0.4, 0.5}).mean(), 0.4, 1e-12, "plain mean");
    check_near(phases(1.0, {0.9, 0.0, 0.2}).mean(), 0.1 / 3.0, 1e-12, "mean across 0");
    check_near(phases(1.0, {0.9, 0.0, 0.2}).spread(), 0.3, 1e-12, "spread across 0");
    check_near(phases(1.0, {0.9, 0.95}).mean(), 0.925, 1e-12, "mean below 1");
    check_near(phases(1666.7, {1660.7, 20.0}).mean(), 7.0, 1e-9, "mean in ps across the wrap");
    check_near(wrap_phase(-0.25, 1.0), 0.75, 1e-15, "negative wrap");

    // equal phases that differ only by rounding stay one cluster
    PhaseSet equal(1.0);
    for (int k = 0; k < 40; ++k) equal.add((k * 1666.666e-12 + 666.6664e-12) / 833.333e-12);
    check_near(equal.mean(), 0.8, 1e-9, "mean of equal phases");
}

void eye_margins_both_sides() {
    const Eye eye(phases(1.0, {0.8, 0.9, 0.0, 0.1, 0.2}));
    check_near(eye.width_ui(), 0.6, 1e-12, "width");
    check_near(eye.spread_ui(), 0.4, 1e-12, "spread");
    check_near(eye.centre_ui(), 0.5, 1e-12, "centre");

    check_near(eye.margin_left_ui(0.4), 0.2, 1e-12, "early clock, left");
    check_near(eye.margin_right_ui(0.4), 0.4, 1e-12, "early clock, right");
    check_near(eye.margin_left_ui(0.65), 0.45, 1e-12, "late clock, left");
    check_near(eye.margin_right_ui(0.65), 0.15, 1e-12, "late clock, right");
    check_near(eye.margin_right_ui(0.95), -0.15, 1e-12, "clock in the crossings");
}

void reference_edges() {
    const ReferenceEdges reference({1e-9, 2e-9, 3e-9, 6e-9});
    double elapsed_s = 0.0;
    check(!reference.since_edge(0.5e-9, elapsed_s), "before the first edge");
    check(reference.since_edge(2.25e-9, elapsed_s), "between edges");
    check_near(elapsed_s, 0.25e-9, 1e-21, "elapsed");
    check(!reference.since_edge(4.6e-9, elapsed_s), "edge missing");
    check_near(reference.period_s(), 1e-9, 1e-21, "median period");
}

// -----------------------------------------------------------------------------
// eye_measure and edge_phase on synthetic waveforms
// -----------------------------------------------------------------------------

// Reference rising every 2 UI from 0.5 ns. Data changes every UI with the
// crossing phase stepping through the given list. The clock rises every
// 2 UI at clock_ui.
std::string write_eye(const TempDir& folder, const std::vector<double>& crossing_ui, double clock_ui) {
    const double ref0_s = 0.5e-9;
    const int periods = 40;
    LogicTrace ref(1.8, 60e-12, false), data(1.8, 60e-12, false), clk(1.8, 60e-12, false);

    for (int k = 0; k < periods; ++k) {
        const double edge_s = ref0_s + 2 * k * ui_s;
        ref.set(edge_s, true);
        ref.set(edge_s + ui_s, false);
        clk.set(edge_s + clock_ui * ui_s, true);
        clk.set(edge_s + (clock_ui + 1.0) * ui_s, false);
    }
    bool level = false;
    for (int n = 0; n < 2 * (periods - 1); ++n) {
        const double phase_ui = crossing_ui[static_cast<std::size_t>(n) % crossing_ui.size()];
        level = !level;
        data.set(ref0_s + (n + phase_ui) * ui_s, level);
    }

    const std::string path = folder.file("eye.txt");
    write_traces(path, {"ref", "v(xs.in)", "v(clkp)"}, {ref, data, clk}, ref0_s + 2 * periods * ui_s);
    return path;
}

std::string eye_arguments(const std::string& path) {
    return "--wave " + path + " --signal xs.in --vref 0.9 --ui-ps " + std::to_string(ui_ps) +
           " --ref ref --vdd 1.8 --start-ns 3";
}

void eye_measure_known_eye() {
    TempDir folder;
    const std::string path = write_eye(folder, {0.30, 0.42, 0.34, 0.38}, 0.70);
    const ToolRun run = run_tool("eye_measure", eye_arguments(path) + " --clk clkp");
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("crossing_spread_ui"), 0.12, 1e-4, "spread");
    check_near(run.figure("eye_width_ui"), 0.88, 1e-4, "width");
    check_near(run.figure("eye_centre_ui"), 0.86, 1e-4, "centre");
    check_near(run.figure("clk_phase_ui"), 0.70, 1e-4, "clock");
    check_near(run.figure("margin_left_ui"), 0.28, 1e-4, "left");
    check_near(run.figure("margin_right_ui"), 0.60, 1e-4, "right");
}

void eye_measure_wrapped_eye() {
    // crossings straddle the reference edge, clock late in the eye
    TempDir folder;
    const std::string path = write_eye(folder, {0.95, 0.03, 0.99, 0.07}, 0.80);
    const ToolRun run = run_tool("eye_measure", eye_arguments(path) + " --clk clkp");
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("crossing_spread_ui"), 0.12, 1e-4, "spread");
    check_near(run.figure("eye_centre_ui"), 0.51, 1e-4, "centre");
    check_near(run.figure("margin_left_ui"), 0.73, 1e-4, "left");
    check_near(run.figure("margin_right_ui"), 0.15, 1e-4, "right");
}

void eye_measure_clock_across_wrap() {
    // clock at 0.02 UI lies right of an eye centred on 0.86
    TempDir folder;
    const std::string path = write_eye(folder, {0.30, 0.42, 0.34, 0.38}, 0.02);
    const ToolRun run = run_tool("eye_measure", eye_arguments(path) + " --clk clkp");
    check_near(run.figure("clk_phase_ui"), 0.02, 1e-4, "clock");
    check_near(run.figure("margin_left_ui"), 0.60, 1e-4, "left");
    check_near(run.figure("margin_right_ui"), 0.28, 1e-4, "right");
}

void eye_measure_writes_traces() {
    TempDir folder;
    const std::string path = write_eye(folder, {0.30, 0.42, 0.34, 0.38}, 0.70);
    const std::string csv = folder.file("eye.csv");
    const ToolRun run = run_tool("eye_measure", eye_arguments(path) + " --csv " + csv);
    check(run.status == 0, "exit status: " + run.err);
    check(run.figures.count("clk_phase_ui") == 0, "no clock figures without --clk");

    std::istringstream lines(read_text(csv));
    std::string line;
    std::getline(lines, line);
    check(line == "trace,phase_ui,voltage_v", "header " + line);
    int rows = 0;
    long last_trace = 0;
    while (std::getline(lines, line)) {
        long trace;
        double phase_ui, voltage_v;
        check(std::sscanf(line.c_str(), "%ld,%lf,%lf", &trace, &phase_ui, &voltage_v) == 3, "row " + line);
        check(phase_ui >= 0.36 - 1e-9 && phase_ui < 1.36, "phase inside the window around the centre");
        check(voltage_v >= 0.0 && voltage_v <= 1.8, "voltage");
        last_trace = trace;
        ++rows;
    }
    check(rows > 100 && last_trace > 30, "rows and traces");
}

void eye_measure_refuses_wrong_ui() {
    TempDir folder;
    const std::string path = write_eye(folder, {0.30, 0.42, 0.34, 0.38}, 0.70);
    const ToolRun run = run_tool("eye_measure", "--wave " + path +
                                                    " --signal xs.in --vref 0.9 --ui-ps 625 --ref ref --vdd 1.8");
    check_refused(run, "reference at 600 MHz against a 625 ps UI");
}

std::string write_clocks(const TempDir& folder, const std::vector<double>& offsets_ps) {
    const double period_s = 2 * ui_s;
    LogicTrace ref(1.8, 60e-12, false), clock(1.2, 60e-12, false);
    for (int k = 0; k <= 30; ++k) {
        const double edge_s = 1e-9 + k * period_s;
        ref.set(edge_s, true);
        ref.set(edge_s + period_s / 2, false);
        const double clock_s = edge_s + offsets_ps[static_cast<std::size_t>(k) % offsets_ps.size()] * 1e-12;
        clock.set(clock_s, true);
        clock.set(clock_s + period_s / 2, false);
    }
    const std::string path = folder.file("clocks.txt");
    write_traces(path, {"v(strobe)", "v(ph2)"}, {ref, clock}, 1e-9 + 32 * period_s);
    return path;
}

void edge_phase_known_offset() {
    TempDir folder;
    const std::string path = write_clocks(folder, {290.0, 310.0});
    const ToolRun run = run_tool("edge_phase", "--wave " + path +
                                                   " --signal ph2 --ref strobe --period-ps 1666.666 --vdd 1.8 "
                                                   "--signal-level 0.6 --start-ns 1.5");
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("phase_ps"), 300.0, 0.05, "phase");
    check_near(run.figure("phase_spread_ps"), 20.0, 0.05, "spread");
}

void edge_phase_across_wrap() {
    TempDir folder;
    const std::string path = write_clocks(folder, {-5.0, 15.0});
    const ToolRun run = run_tool("edge_phase", "--wave " + path +
                                                   " --signal ph2 --ref strobe --period-ps 1666.666 --vdd 1.8 "
                                                   "--signal-level 0.6 --start-ns 1.5");
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("phase_ps"), 5.0, 0.05, "phase");
    check_near(run.figure("phase_spread_ps"), 20.0, 0.05, "spread");
}

void edge_phase_stops_at_window_end() {
    TempDir folder;
    std::vector<double> offsets_ps(31, 500.0);
    for (int k = 0; k < 16; ++k) offsets_ps[static_cast<std::size_t>(k)] = 100.0;
    const std::string path = write_clocks(folder, offsets_ps);
    const std::string common = "--wave " + path + " --signal ph2 --ref strobe --period-ps 1666.666 --vdd 1.8 "
                                                  "--signal-level 0.6 --start-ns 1.5";
    const ToolRun window = run_tool("edge_phase", common + " --stop-ns 25");
    check(window.status == 0, "exit status: " + window.err);
    check_near(window.figure("phase_ps"), 100.0, 0.05, "phase inside the window");
    const ToolRun whole = run_tool("edge_phase", common);
    check(whole.status == 0, "exit status: " + whole.err);
    check(whole.figure("phase_ps") > 250.0, "later edges count without a stop");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("phase set spread picks widest gap", spread_picks_widest_gap);
    suite.run("phase set mean handles wrap", mean_handles_wrap);
    suite.run("eye margins on both sides", eye_margins_both_sides);
    suite.run("reference edges", reference_edges);
    suite.run("eye_measure known eye", eye_measure_known_eye);
    suite.run("eye_measure eye across the reference edge", eye_measure_wrapped_eye);
    suite.run("eye_measure clock across the wrap", eye_measure_clock_across_wrap);
    suite.run("eye_measure writes traces", eye_measure_writes_traces);
    suite.run("eye_measure refuses a reference that is not 2 UI", eye_measure_refuses_wrong_ui);
    suite.run("edge_phase known offset", edge_phase_known_offset);
    suite.run("edge_phase across the wrap", edge_phase_across_wrap);
    suite.run("edge_phase stops at the window end", edge_phase_stops_at_window_end);
    return suite.finish();
}
