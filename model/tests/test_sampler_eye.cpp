// =============================================================================
// test_sampler_eye.cpp -- clock-folded eye on synthetic lanes
// =============================================================================
#include "check.hpp"
#include "prbs.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

// -----------------------------------------------------------------------------
// synthetic lane
// -----------------------------------------------------------------------------

constexpr double ps        = 1e-12;
constexpr double ui_ps     = 833.333;
constexpr double period_ps = 2.0 * ui_ps;
constexpr double ripple_ps = 16.0 * period_ps;  // 37.5 MHz
constexpr double first_ps  = period_ps;        // sampler A's first nominal edge
constexpr double start_ps  = 12.25 * period_ps;  // no edge within 0.2 UI of either end of the window
constexpr double stop_ps   = start_ps + 136.0 * ui_ps;
constexpr double pi        = 3.14159265358979;

// Falling data crosses 0.40 UI after sampler A's edge and rising data
// 0.03 UI later, so the eye is 0.97 UI wide and A sits 0.57 UI from its
// left edge and 0.40 UI from its right edge. The nominal A edges fall on
// sixteen points of the ripple period, its peaks among them, and each data
// crossing moves as its nearest nominal A edge does, so that A's figures
// are exact.
struct Lane {
    double clock_sine_ui = 0.0;  // sine of the ripple period on both sampling clocks
    double data_sine_ui = 0.0;   // and on the data
    double a_shift_ui = 0.0;     // sampler A's edges late by this much
    double b_shift_ui = 0.0;
    double clock_rate_error = 0.0;  // sampling clocks' period too long by this fraction
};

double sine_ps(double amplitude_ui, double t_ps) { return amplitude_ui * ui_ps * std::sin(2.0 * pi * t_ps / ripple_ps); }

std::string write_lane(const TempDir& folder, const Lane& lane, const std::string& name = "lane.txt") {
    const double high_v = 1.8;
    const double end_ps = stop_ps + 8000.0;
    LogicTrace txck(high_v, 50 * ps, false), clk_a(high_v, 30 * ps, false), clk_b(high_v, 30 * ps, false);
    LogicTrace data(high_v, 60 * ps, false), vref(high_v / 2, 0.0, true), zero(high_v, 0.0, false);

    for (int k = 0; first_ps + k * period_ps < end_ps - period_ps; ++k) {
        const double nominal_ps = first_ps - 100.0 + k * period_ps;
        txck.set(nominal_ps * ps, true);
        txck.set((nominal_ps + period_ps / 2) * ps, false);
        const double clock_ps = first_ps + k * period_ps * (1.0 + lane.clock_rate_error);
        const double a_ps = clock_ps + lane.a_shift_ui * ui_ps + sine_ps(lane.clock_sine_ui, clock_ps);
        const double b_ps = clock_ps + period_ps / 2 + lane.b_shift_ui * ui_ps +
                            sine_ps(lane.clock_sine_ui, clock_ps + period_ps / 2);
        clk_a.set(a_ps * ps, true);
        clk_a.set((a_ps + period_ps / 2) * ps, false);
        clk_b.set(b_ps * ps, true);
        clk_b.set((b_ps + period_ps / 2) * ps, false);
    }

    // PRBS7 data, its boundaries 0.40 UI after sampler A's nominal edges
    const std::vector<int> bits = Prbs7::sequence(0x55, 400);
    bool level = false;
    for (int n = 0; n < static_cast<int>(bits.size()); ++n) {
        const double boundary_ps = first_ps + (n + 0.40) * ui_ps;
        if (boundary_ps > end_ps - ui_ps) break;
        const bool bit = bits[n] != 0;
        if (bit == level) continue;
        const double edge_ps = first_ps + 2 * ((n + 1) / 2) * ui_ps;
        const double t_ps = boundary_ps + (bit ? 0.03 * ui_ps : 0.0) + sine_ps(lane.data_sine_ui, edge_ps);
        data.set(t_ps * ps, bit);
        level = bit;
    }

    const std::string path = folder.file(name);
    write_traces(path, {"v(txck)", "v(xa.clk_local)", "v(xb.clk_local)", "v(rpv)", "v(vref)", "v(zero)"},
                 {txck, clk_a, clk_b, data, vref, zero}, end_ps * ps);
    return path;
}

const double setup_ps = 20.0;  // 0.024 UI
const double hold_ps = 30.0;   // 0.036 UI

std::string window() {
    return " --start-ns " + std::to_string(start_ps / 1000.0) + " --stop-ns " + std::to_string(stop_ps / 1000.0);
}

ToolRun measure(const std::string& path, const std::string& clocks = "xa.clk_local,xb.clk_local",
                const std::string& extra = "") {
    return run_tool("sampler_eye", "--wave " + path + " --signal rpv --vref vref --ref txck --clk " + clocks +
                                       " --ui-ps " + std::to_string(ui_ps) + " --vdd 1.8 --setup-ps " +
                                       std::to_string(setup_ps) + " --hold-ps " + std::to_string(hold_ps) +
                                       " --period-ns " + std::to_string(ripple_ps / 1000.0) + window() + extra);
}

void check_margins(const ToolRun& run, double left_ui, double right_ui, const std::string& what,
                   double tolerance_ui = 1e-3) {
    check(run.status == 0, what + ": exit status: " + run.err);
    check_near(run.figure("sampling_left_ui"), left_ui, tolerance_ui, what + ", left of the edge");
    check_near(run.figure("sampling_right_ui"), right_ui, tolerance_ui, what + ", right of the edge");
    check_near(run.figure("margin_left_ui"), left_ui - setup_ps / ui_ps, tolerance_ui, what + ", left margin");
    check_near(run.figure("margin_right_ui"), right_ui - hold_ps / ui_ps, tolerance_ui, what + ", right margin");
}

// -----------------------------------------------------------------------------
// known answers
// -----------------------------------------------------------------------------

void still_lane() {
    TempDir folder;
    const ToolRun run = measure(write_lane(folder, Lane{}));
    check_margins(run, 0.57, 0.40, "still");
    check_near(run.figure("eye_width_ui"), 0.97, 2e-3, "eye");
    check_near(run.figure("edge_move_ui"), 0.0, 1e-3, "edge move");
    check_near(run.figure("lock_drift_ui"), 0.0, 1e-3, "lock drift");
    check(run.figure("edges") >= 67, "sampling edges counted");
}

void clock_and_data_move_together() {
    TempDir folder;
    Lane lane;
    lane.clock_sine_ui = 0.2;
    lane.data_sine_ui = 0.2;
    const std::string path = write_lane(folder, lane);
    const ToolRun run = measure(path, "xa.clk_local");
    check_margins(run, 0.57, 0.40, "moved together");
    check_near(run.figure("eye_width_ui"), 0.97, 1e-3, "eye");
    check_near(run.figure("edge_move_ui"), 0.4, 1e-3, "edge move, peak to peak");
    check_near(run.figure("lock_drift_ui"), 0.0, 1e-3, "whole periods cancel the sine");

    // B's edge is 1 UI from the A edge that moved the data, and the sine
    // changes by up to 0.2 * 2 pi / 32 = 0.039 UI in 1 UI
    check_margins(measure(path), 0.57, 0.40, "both samplers", 0.04);
}

void data_moves_against_still_clock() {
    TempDir folder;
    Lane lane;
    lane.data_sine_ui = 0.2;
    const ToolRun run = measure(write_lane(folder, lane));
    check_margins(run, 0.37, 0.20, "data moved");
    check_near(run.figure("eye_width_ui"), 0.57, 1e-3, "eye");
    check_near(run.figure("edge_move_ui"), 0.0, 1e-3, "clock still");
}

void clock_moves_against_still_data() {
    TempDir folder;
    Lane lane;
    lane.clock_sine_ui = 0.2;
    const ToolRun run = measure(write_lane(folder, lane));
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("sampling_left_ui"), 0.37, 1e-3, "left of the edge");
    check_near(run.figure("sampling_right_ui"), 0.20, 1e-3, "right of the edge");
    check_near(run.figure("edge_move_ui"), 0.4, 1e-3, "edge move, peak to peak");
}

void slow_clock_fails_lock() {
    // 0.2 % slow over the 104 UI between the centres of the first and last period
    TempDir folder;
    Lane lane;
    lane.clock_rate_error = 0.002;
    lane.clock_sine_ui = 0.1;
    lane.data_sine_ui = 0.1;
    const ToolRun run = measure(write_lane(folder, lane));
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("lock_drift_ui"), 0.002 * 104.0, 2e-3, "lock drift");
    check(run.figure("lock_drift_ui") > 0.02, "a sliding ring is not locked");
}

void worse_sampler_each_side() {
    // A early leaves its right side wider, B late its left side wider
    TempDir folder;
    Lane lane;
    lane.a_shift_ui = -0.03;
    lane.b_shift_ui = 0.05;
    const std::string path = write_lane(folder, lane);
    check_margins(measure(path), 0.54, 0.35, "a then b");
    check_margins(measure(path, "xb.clk_local,xa.clk_local"), 0.54, 0.35, "b then a");
    check_margins(measure(path, "xa.clk_local"), 0.54, 0.43, "a alone");
    check_margins(measure(path, "xb.clk_local"), 0.62, 0.35, "b alone");
}

// -----------------------------------------------------------------------------
// refused inputs
// -----------------------------------------------------------------------------

void refuses_bad_input() {
    TempDir folder;
    const std::string path = write_lane(folder, Lane{});
    check_refused(measure(folder.file("absent.txt")), "missing wave");
    check_refused(run_tool("sampler_eye", "--wave " + case_path("wave_garbled.txt") +
                                              " --signal d --vref ref --ref ref --clk clk --ui-ps 100"
                                              " --vdd 1.8 --setup-ps 0 --hold-ps 0 --period-ns 0.1"
                                              " --start-ns 0 --stop-ns 1"),
                  "garbled wave");
    check_refused(measure(path, "xc.clk_local"), "missing clock");
    check_refused(run_tool("sampler_eye", "--wave " + path + " --signal rpv --vref vref --ref txck"
                                          " --clk xa.clk_local --ui-ps 833.333 --vdd 1.8 --hold-ps 30"
                                          " --period-ns 26.6667" + window()),
                  "setup missing");
    check_refused(run_tool("sampler_eye", "--wave " + path + " --signal rpv --vref vref --ref txck"
                                          " --clk xa.clk_local --ui-ps 833.333 --vdd 1.8 --setup-ps 20"
                                          " --hold-ps 30 --period-ns 60" + window()),
                  "window shorter than two periods");
    check_refused(run_tool("sampler_eye", "--wave " + path + " --signal zero --vref vref --ref txck"
                                          " --clk xa.clk_local --ui-ps 833.333 --vdd 1.8 --setup-ps 20"
                                          " --hold-ps 30 --period-ns 26.6667" + window()),
                  "data that never crosses VREF");
    check_refused(run_tool("sampler_eye", "--wave " + path + " --signal rpv --vref vref --ref txck"
                                          " --clk xa.clk_local --ui-ps 416.667 --vdd 1.8 --setup-ps 20"
                                          " --hold-ps 30 --period-ns 26.6667" + window()),
                  "reference not 2 UI");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("sampler_eye still lane", still_lane);
    suite.run("sampler_eye clock and data moved together", clock_and_data_move_together);
    suite.run("sampler_eye data moved against a still clock", data_moves_against_still_clock);
    suite.run("sampler_eye clock moved against still data", clock_moves_against_still_data);
    suite.run("sampler_eye slow clock fails lock", slow_clock_fails_lock);
    suite.run("sampler_eye worse sampler each side", worse_sampler_each_side);
    suite.run("sampler_eye refused inputs", refuses_bad_input);
    return suite.finish();
}
