// =============================================================================
// test_aperture.cpp -- swept setup and hold on synthetic sampler runs
// =============================================================================
#include <random>

#include "aperture.hpp"
#include "check.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

// -----------------------------------------------------------------------------
// synthetic sampler run
// -----------------------------------------------------------------------------

constexpr double ps             = 1e-12;
constexpr double period_ps      = 1666.7;
constexpr double buffer_ps      = 66.0;
constexpr double decide_one_ps  = 75.0;   // clk_local to set
constexpr double decide_zero_ps = 120.0;  // clk_local to clear
constexpr double set_to_q_ps    = 65.0;   // q rises 140 ps after clk_local, push-out limit 14 ps
constexpr double clear_to_q_ps  = 30.0;   // q falls 150 ps after clk_local, push-out limit 15 ps

// Push-out grows by slope ps a ps below the offset where it reaches the
// limit (none at slope 0), and the bit is decided wrongly below wrong_below_ps.
struct Law {
    double limit_at_ps;
    double slope;
    double wrong_below_ps;
};

struct Run {
    bool   first_bit = true;  // bit asked by the first test and by the first reference edge
    Law    setup_one{10.5, 0.5, -2.0};
    Law    setup_zero{0.0, 0.0, 3.0};
    Law    hold_one{47.3, 1.0, 35.0};
    Law    hold_zero{33.0, 2.0, 20.0};
    int    groups = 10;
    double setup_first_ps = 30.0;
    double setup_step_ps = 4.0;
    double hold_first_ps = 80.0;
    double hold_step_ps = 6.0;
    double data_shift_ps = 0.0;   // data moved, decisions kept
    double clock_shift_ps = 0.0;  // clk_local and the sampler outputs moved, decisions kept
    double zero_extra_ps = 0.0;   // added to the offsets of the tests that ask for a 0
    bool   bounce = false;        // tested data steps cross three times, 80 ps apart
    int    wrong_reference = -1;  // reference edge that decides wrongly
    bool   both_high = false;     // set and clear both high at the first test
};

const Law& law_of(const Run& run, Check check, bool bit) {
    if (check == Check::setup) return bit ? run.setup_one : run.setup_zero;
    return bit ? run.hold_one : run.hold_zero;
}

std::string write_run(const TempDir& folder, const Run& run, const std::string& name = "run.txt") {
    const double high_v = 1.8;
    const double start_ps = 500.0;
    const int edges = 3 + 4 * run.groups;
    const bool settle_bit = !run.first_bit;  // edge 0, then references !bit and bit

    LogicTrace pin(high_v, 40 * ps, false), local(high_v, 30 * ps, false), data(high_v, 60 * ps, settle_bit);
    LogicTrace set(high_v, 20 * ps, false), clear(high_v, 20 * ps, false), q(high_v, 20 * ps, !settle_bit);
    bool level = settle_bit;
    bool q_level = !settle_bit;

    auto data_to = [&](double t_ps, bool to) {
        data.set((t_ps + run.data_shift_ps) * ps, to);
        level = to;
    };

    for (int k = 0; k < edges; ++k) {
        const double pin_ps = start_ps + k * period_ps;
        const double edge_ps = pin_ps + buffer_ps;
        const double clock_ps = edge_ps + run.clock_shift_ps;
        pin.set(pin_ps * ps, true);
        pin.set((pin_ps + period_ps / 2) * ps, false);
        local.set(clock_ps * ps, true);
        local.set((clock_ps + period_ps / 2) * ps, false);

        // data and the bit the sampler decides
        bool decision;
        double delay_ps;
        if (k < 3) {
            const bool bit = k == 1 ? !settle_bit : settle_bit;
            if (level != bit) data_to(edge_ps - period_ps / 2, bit);
            decision = k == run.wrong_reference ? !bit : bit;
            delay_ps = decision ? decide_one_ps : decide_zero_ps;
        } else {
            const int test = k - 3;
            const Check check = test % 4 < 2 ? Check::setup : Check::hold;
            const bool bit = test % 2 == 0 ? run.first_bit : !run.first_bit;
            const int group = test / 4;
            const double offset_ps = (check == Check::setup ? run.setup_first_ps - group * run.setup_step_ps
                                                            : run.hold_first_ps - group * run.hold_step_ps) +
                                     (bit ? 0.0 : run.zero_extra_ps);
            if (check == Check::setup) {
                if (level == bit) data_to(edge_ps - period_ps / 2, !bit);
                if (run.bounce) {
                    data_to(edge_ps - offset_ps - 160.0, bit);
                    data_to(edge_ps - offset_ps - 80.0, !bit);
                }
                data_to(edge_ps - offset_ps, bit);
            } else {
                if (level != bit) data_to(edge_ps - period_ps / 2, bit);
                data_to(edge_ps + offset_ps, !bit);
                if (run.bounce) {
                    data_to(edge_ps + offset_ps + 80.0, bit);
                    data_to(edge_ps + offset_ps + 160.0, !bit);
                }
            }

            const Law& law = law_of(run, check, bit);
            const double limit_ps = bit ? 14.0 : 15.0;
            decision = offset_ps < law.wrong_below_ps ? !bit : bit;
            delay_ps = decision ? decide_one_ps : decide_zero_ps;
            if (decision == bit && law.slope > 0.0)
                delay_ps += std::max(0.0, law.slope * (law.limit_at_ps - offset_ps) + limit_ps);
        }

        // latch outputs, reset after clk_local falls
        const double decided_ps = clock_ps + delay_ps;
        const double reset_ps = clock_ps + period_ps / 2 + 40.0;
        (decision ? set : clear).set(decided_ps * ps, true);
        (decision ? set : clear).set(reset_ps * ps, false);
        if (run.both_high && k == 3) {
            (decision ? clear : set).set(decided_ps * ps, true);
            (decision ? clear : set).set(reset_ps * ps, false);
        }
        if (decision != q_level) {
            q.set((decided_ps + (decision ? set_to_q_ps : clear_to_q_ps)) * ps, decision);
            q_level = decision;
        }
    }

    const std::string path = folder.file(name);
    const double end_ps = start_ps + edges * period_ps + 100.0;
    write_traces(path, {"v(clk)", "v(xs.clk_local)", "v(pad)", "v(xs.set)", "v(xs.clear)", "v(q)"},
                 {pin, local, data, set, clear, q}, end_ps * ps);
    return path;
}

const std::string nets =
    " --vdd 1.8 --pin clk --set xs.set --clear xs.clear --q q --skip 1 --references 2 --order setup,setup,hold,hold";

ToolRun measure(const std::string& path, const std::string& clock = "xs.clk_local", const std::string& data = "pad") {
    return run_tool("aperture", "--wave " + path + " --clk " + clock + " --data " + data + nets);
}

void check_figures(const ToolRun& run, double setup_ps, double hold_ps, double delay_ps, const std::string& what) {
    check(run.status == 0, what + ": exit status: " + run.err);
    check_near(run.figure("setup_ps"), setup_ps, 1e-3, what + ", setup");
    check_near(run.figure("hold_ps"), hold_ps, 1e-3, what + ", hold");
    check_near(run.figure("aperture_ps"), setup_ps + hold_ps, 1e-3, what + ", aperture");
    check_near(run.figure("setup_pin_ps"), setup_ps - delay_ps, 1e-3, what + ", setup against the pin");
    check_near(run.figure("hold_pin_ps"), hold_ps + delay_ps, 1e-3, what + ", hold against the pin");
    check_near(run.figure("clk_local_delay_ps"), delay_ps, 1e-3, what + ", clk_local delay");
}

void check_refused_for(const ToolRun& run, const std::string& what, const std::string& reason) {
    check_refused(run, what);
    check(run.err.find(reason) != std::string::npos, what + ": message '" + run.err + "' lacks '" + reason + "'");
}

// -----------------------------------------------------------------------------
// limit of one sweep
// -----------------------------------------------------------------------------

void limit_interpolates_push_out() {
    // limit 14 ps reached a quarter of the way from 10 to 6, half as much two thirds from 18 to 14
    const std::vector<SweptPoint> points{{18, true, 3}, {14, true, 9}, {10, true, 12}, {6, true, 20}, {2, false, 0}};
    check_near(*swept_limit(points, 14.0), 9.0, 1e-12, "interpolated");
    std::vector<SweptPoint> shuffled = points;
    std::shuffle(shuffled.begin(), shuffled.end(), std::mt19937(1));
    check_near(*swept_limit(shuffled, 14.0), 9.0, 1e-12, "order of points");
    check_near(*swept_limit(points, 7.0), 18.0 - 4.0 * 4.0 / 6.0, 1e-12, "limit half as large");
}

void limit_stays_at_last_pass_after_wrong_bit() {
    check_near(*swept_limit({{14, true, 0}, {10, true, 1}, {6, false, 0}}, 14.0), 10.0, 1e-12, "last pass");
    // a pass below the first failure does not count
    check_near(*swept_limit({{14, true, 0}, {10, false, 0}, {6, true, 0}}, 14.0), 14.0, 1e-12, "first failure");
}

void limit_absent_or_refused() {
    check(!swept_limit({{14, true, 0}, {10, true, 13.9}}, 14.0), "no failure, no limit");
    check_throws([] { swept_limit({}, 14.0); }, "no points");
    check_throws([] { swept_limit({{14, true, 15}, {10, true, 20}}, 14.0); }, "sweep starts inside the aperture");
    check_throws([] { swept_limit({{14, true, 0}}, 0.0); }, "zero limit");
}

// -----------------------------------------------------------------------------
// known answers
// -----------------------------------------------------------------------------

void known_setup_and_hold() {
    // rising step 10.5 ps, falling step at its last pass 6 ps; high bit 47.3 ps, low bit 33 ps
    TempDir folder;
    const ToolRun run = measure(write_run(folder, Run{}));
    check_figures(run, 10.5, 47.3, buffer_ps, "known run");
    check_near(run.figure("clk_to_q_rise_ps"), 140.0, 1e-3, "clk to q rising");
    check_near(run.figure("clk_to_q_fall_ps"), 150.0, 1e-3, "clk to q falling");
    check_near(run.figure("tests"), 40, 0, "tests");
}

void bouncing_data_step() {
    // setup counts from the last crossing, hold from the first
    TempDir folder;
    Run run;
    run.bounce = true;
    check_figures(measure(write_run(folder, run)), 10.5, 47.3, buffer_ps, "bouncing data");
}

void worse_polarity_in_both_orders() {
    TempDir folder;
    Run swapped;
    std::swap(swapped.setup_one, swapped.setup_zero);
    std::swap(swapped.hold_one, swapped.hold_zero);
    for (bool first_bit : {true, false}) {
        for (bool swap : {false, true}) {
            Run run = swap ? swapped : Run{};
            run.first_bit = first_bit;
            const std::string what = std::string(first_bit ? "rising" : "falling") + " step first, " +
                                     (swap ? "polarities swapped" : "as known");
            check_figures(measure(write_run(folder, run)), 10.5, 47.3, buffer_ps, what);
        }
    }
}

void data_edge_moves_limits() {
    // data 7 ps later: 7 ps less setup and 7 ps more hold, against either clock
    TempDir folder;
    Run run;
    run.data_shift_ps = 7.0;
    check_figures(measure(write_run(folder, run)), 3.5, 54.3, buffer_ps, "data 7 ps late");
    run.data_shift_ps = -5.0;
    check_figures(measure(write_run(folder, run)), 15.5, 42.3, buffer_ps, "data 5 ps early");
}

void clk_local_edge_moves_limits() {
    // clk_local 9 ps later: 9 ps more setup and 9 ps less hold against it, none against the pin
    TempDir folder;
    Run run;
    run.clock_shift_ps = 9.0;
    const ToolRun result = measure(write_run(folder, run));
    check_figures(result, 19.5, 38.3, buffer_ps + 9.0, "clk_local 9 ps late");
    check_near(result.figure("setup_pin_ps"), 10.5 - buffer_ps, 1e-3, "setup against the pin stays");
    check_near(result.figure("hold_pin_ps"), 47.3 + buffer_ps, 1e-3, "hold against the pin stays");
}

void writes_table() {
    TempDir folder;
    const std::string table = folder.file("table.txt");
    const ToolRun run = run_tool("aperture", "--wave " + write_run(folder, Run{}) +
                                                 " --clk xs.clk_local --data pad --table " + table + nets);
    check(run.status == 0, "exit status: " + run.err);
    std::istringstream lines(read_text(table));
    std::string line;
    std::getline(lines, line);
    check(line.rfind("# edge", 0) == 0, "header " + line);
    std::getline(lines, line);
    unsigned edge;
    int check_id, bit, decided, decision, pass;
    double offset_ps, offset_pin_ps, push_out_ps;
    check(std::sscanf(line.c_str(), "%u %d %d %lf %lf %d %d %lf %d", &edge, &check_id, &bit, &offset_ps,
                      &offset_pin_ps, &decided, &decision, &push_out_ps, &pass) == 9,
          "row " + line);
    check(edge == 3 && check_id == 0 && bit == 1 && decision == 1 && pass == 1, "first test row " + line);
    check_near(offset_ps, 30.0, 1e-3, "first setup offset");
    check_near(offset_pin_ps, 30.0 - buffer_ps, 1e-3, "first setup offset against the pin");
    check_near(push_out_ps, 0.5 * (10.5 + 28.0 - 30.0), 1e-3, "first push-out");
}

// -----------------------------------------------------------------------------
// refused inputs
// -----------------------------------------------------------------------------

void refuses_swapped_clock_and_data() {
    TempDir folder;
    const std::string path = write_run(folder, Run{});
    check_refused_for(measure(path, "pad", "xs.clk_local"), "data as clock", "data is not settled");
}

void refuses_sweep_that_misses_aperture() {
    TempDir folder;
    Run short_sweep;
    short_sweep.groups = 3;
    check_refused_for(measure(write_run(folder, short_sweep)), "sweep ends before any failure",
                      "no setup test failed");

    Run late_start;
    late_start.setup_first_ps = 8.0;
    check_refused_for(measure(write_run(folder, late_start)), "sweep starts inside the aperture",
                      "setup of a rising step: the most generous point (8.0 ps) fails");

    // A falling step that never fails is known to be the better one while its
    // sweep reaches below the rising step's 10.5 ps, and not once it stops at 24 ps.
    Run unknown;
    unknown.setup_zero = {0.0, 0.0, -1e3};
    check_figures(measure(write_run(folder, unknown)), 10.5, 47.3, buffer_ps, "falling step below the sweep");
    unknown.zero_extra_ps = 30.0;
    check_refused_for(measure(write_run(folder, unknown)), "worse polarity not known",
                      "setup of a falling step passed down to 24.0 ps");
}

void refuses_bad_decisions() {
    TempDir folder;
    Run wrong;
    wrong.wrong_reference = 2;
    check_refused_for(measure(write_run(folder, wrong)), "reference decided wrongly", "did not decide the settled bit");
    Run both;
    both.both_high = true;
    check_refused_for(measure(write_run(folder, both)), "set and clear both high", "both high");
}

void refuses_missing_or_garbled_input() {
    TempDir folder;
    const std::string path = write_run(folder, Run{});
    check_refused(measure(case_path("no_such_file.txt")), "missing file");
    check_refused(measure(case_path("wave_garbled.txt")), "garbled number");
    check_refused(measure(case_path("wave_short_row.txt")), "short row");
    check_refused(measure(case_path("wave_empty.txt")), "empty file");

    const ToolRun no_column = run_tool("aperture", "--wave " + path + " --clk xs.clk_local --data pad" +
                                                       std::string(nets).replace(nets.find("xs.set"), 6, "xs.sett"));
    check_refused_for(no_column, "missing column", "no column 'xs.sett'");

    check_refused(run_tool("aperture", "--wave " + path + " --clk xs.clk_local --data pad --vdd 1.8"),
                  "missing options");
    check_refused(run_tool("aperture", "--wave " + path + " --clk xs.clk_local --data pad" +
                                           std::string(nets).replace(nets.find("hold,hold"), 9, "hold,held")),
                  "unknown check in the order");

    // the run cut short before the first test
    const std::string text = read_text(path);
    std::istringstream lines(text);
    std::ofstream cut(folder.file("cut.txt"));
    std::string line;
    for (int row = 0; std::getline(lines, line) && row < 40; ++row) cut << line << '\n';
    cut.close();
    check_refused(measure(folder.file("cut.txt")), "run cut short");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("swept limit interpolates the push-out", limit_interpolates_push_out);
    suite.run("swept limit stays at the last pass after a wrong bit", limit_stays_at_last_pass_after_wrong_bit);
    suite.run("swept limit absent or refused", limit_absent_or_refused);
    suite.run("aperture known setup and hold", known_setup_and_hold);
    suite.run("aperture bouncing data step", bouncing_data_step);
    suite.run("aperture worse polarity in both orders", worse_polarity_in_both_orders);
    suite.run("aperture data edge moves the limits", data_edge_moves_limits);
    suite.run("aperture clk_local edge moves the limits", clk_local_edge_moves_limits);
    suite.run("aperture writes its table", writes_table);
    suite.run("aperture refuses swapped clock and data", refuses_swapped_clock_and_data);
    suite.run("aperture refuses a sweep that misses the aperture", refuses_sweep_that_misses_aperture);
    suite.run("aperture refuses bad decisions", refuses_bad_decisions);
    suite.run("aperture refuses missing or garbled input", refuses_missing_or_garbled_input);
    return suite.finish();
}
