// =============================================================================
// test_link_skew.cpp -- skew applied to the tables, sweep figures
// =============================================================================
#include "check.hpp"
#include "link_harness.hpp"
#include "link_skew.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

const std::string example = case_path("tables_example");

Eye eye_of(const std::vector<double>& crossings_ui) {
    PhaseSet set(1.0);
    for (double phase : crossings_ui) set.add(phase);
    return Eye(set);
}

SkewPoint point(double skew_ui, double error_ui, double left_ui, double right_ui, bool trained = true) {
    SkewPoint p;
    p.skew_ui = skew_ui;
    p.trained = trained;
    p.error_ui = error_ui;
    p.margin_left_ui = left_ui;
    p.margin_right_ui = right_ui;
    return p;
}

// Data late by s against the strobe is the same as every sampling phase
// s earlier against the data: both give the same margins at one setting,
// and the left margin shrinks by s.
void late_data_sign() {
    const CornerTables tables = CornerTables::read(example);
    const double skew_ui = 0.25;
    const double ui_ps = tables.pulse.ui_ps;
    const CornerModel fixed(tables);
    const Eye eye = victim_eye(fixed.channel, fixed.sampler, 2048);
    const SamplingMargins before = sampling_margins(eye, fixed.sampler, ui_ps, fixed.sampling_ui(3, 36));

    const CornerModel moved_edge(data_late(tables, skew_ui));
    const SamplingMargins by_table = sampling_margins(eye, fixed.sampler, ui_ps, moved_edge.sampling_ui(3, 36));

    CornerTables late = tables;
    late.pulse.t_first_ps += skew_ui * ui_ps;
    const CornerModel moved_data(late);
    const Eye late_eye = victim_eye(moved_data.channel, moved_data.sampler, 2048);
    const SamplingMargins by_pulse = sampling_margins(late_eye, fixed.sampler, ui_ps, fixed.sampling_ui(3, 36));

    check_near(by_table.margin_left_ui, by_pulse.margin_left_ui, 2e-3, "left margin, table against pulse");
    check_near(by_table.margin_right_ui, by_pulse.margin_right_ui, 2e-3, "right margin, table against pulse");
    check_near(before.margin_left_ui - by_table.margin_left_ui, skew_ui, 2e-3, "left margin lost to late data");
    check_near(by_table.margin_right_ui - before.margin_right_ui, skew_ui, 2e-3, "right margin gained");
}

// Linear table, phase 0.9 - 0.016 (code - 36) UI. Tap 1 at code 45 with the
// data 0.25 UI late samples at 0.756 + 0.25 - 0.25 = 0.756 UI. The eye runs
// from 0.60 to 1.55 UI, centre 0.075, so the error is 1.075 - 0.756 =
// 0.319 UI and the margins 0.156 and 0.794 UI less 10 ps (0.012 UI) each.
void linear_table_known_error() {
    const CornerTables tables = data_late(CornerTables::read(case_path("tables_linear")), 0.25);
    const CornerModel model(tables);
    const Eye eye = eye_of({0.55, 0.57, 0.60});
    const double ui_ps = tables.pulse.ui_ps;
    const SkewPoint p =
        skew_point(0.25, true, 1, 45, sampling_margins(eye, model.sampler, ui_ps, model.sampling_ui(1, 45)));
    const double aperture_ui = 10.0 / ui_ps;
    check_near(p.sampling_ui, 0.756, 1e-6, "sampling phase");
    check_near(p.eye_centre_ui, 0.075, 1e-9, "eye centre");
    check_near(p.window_centre_ui, 0.075, 1e-9, "window centre, setup and hold equal");
    check_near(p.error_ui, 0.319, 1e-6, "centring error");
    check_near(p.eye_error_ui, 0.319, 1e-6, "distance from the eye centre");
    check_near(p.margin_left_ui, 0.156 - aperture_ui, 1e-6, "left margin");
    check_near(p.margin_right_ui, 0.794 - aperture_ui, 1e-6, "right margin");
    check_near(p.margin_ui(), p.margin_left_ui, 1e-12, "smaller side");
}

// A hold 50 ps longer than the setup moves the window centre 25 ps (0.030 UI)
// before the eye centre, to 0.045 UI, so the same point is 0.289 UI from it,
// which is half the difference of the margins 0.144 and 0.722 UI.
void window_centre_takes_setup_and_hold() {
    CornerTables tables = data_late(CornerTables::read(case_path("tables_linear")), 0.25);
    tables.setup_ps = 10.0;
    tables.hold_ps = 60.0;
    const CornerModel model(tables);
    const Eye eye = eye_of({0.55, 0.57, 0.60});
    const double ui_ps = tables.pulse.ui_ps;
    const SkewPoint p =
        skew_point(0.25, true, 1, 45, sampling_margins(eye, model.sampler, ui_ps, model.sampling_ui(1, 45)));
    check_near(p.window_centre_ui, 0.075 - 25.0 / ui_ps, 1e-9, "window centre");
    check_near(p.error_ui, 0.319 - 25.0 / ui_ps, 1e-6, "centring error from the window centre");
    check_near(p.eye_error_ui, 0.319, 1e-6, "distance from the eye centre");
    check_near(p.error_ui, (p.margin_right_ui - p.margin_left_ui) / 2.0, 1e-9, "half the margins' difference");
}

// The worst margin takes the smaller side of every skew, in either order,
// and a tie goes to the larger centring error.
void worst_pick() {
    const std::vector<SkewPoint> forward = {point(0.0, 0.01, 0.45, 0.44), point(0.25, 0.04, 0.40, 0.47),
                                            point(0.5, 0.02, 0.46, 0.43)};
    const std::vector<SkewPoint> backward(forward.rbegin(), forward.rend());
    for (const auto& points : {forward, backward}) {
        const SkewSummary s = summarise_skews(points);
        check(s.points == 3 && s.failures == 0, "three trained points");
        check_near(s.centring_error_ui, 0.04, 1e-12, "largest error");
        check_near(s.margin_ui, 0.40, 1e-12, "smallest margin, left side");
        check_near(s.worst_skew_ui, 0.25, 1e-12, "its skew");
    }

    const std::vector<SkewPoint> right = {point(0.0, 0.01, 0.45, 0.38), point(0.75, 0.03, 0.39, 0.45)};
    const std::vector<SkewPoint> right_back(right.rbegin(), right.rend());
    for (const auto& points : {right, right_back}) {
        const SkewSummary s = summarise_skews(points);
        check_near(s.margin_ui, 0.38, 1e-12, "smallest margin, right side");
        check_near(s.worst_skew_ui, 0.0, 1e-12, "its skew, not the larger error's");
    }

    const std::vector<SkewPoint> tied = {point(0.125, 0.02, 0.41, 0.45), point(0.625, 0.05, 0.45, 0.41)};
    const std::vector<SkewPoint> tied_back(tied.rbegin(), tied.rend());
    for (const auto& points : {tied, tied_back})
        check_near(summarise_skews(points).worst_skew_ui, 0.625, 1e-12, "tie to the larger error");
}

// A failed training is counted, and its setting judges nothing
void failure_counted() {
    const SkewSummary s = summarise_skews({point(0.0, 0.01, 0.45, 0.44), point(0.5, 0.30, 0.10, 0.10, false)});
    check(s.failures == 1 && s.points == 2, "one failure of two");
    check_near(s.margin_ui, 0.44, 1e-12, "margin of the trained point");
    check_throws([] { summarise_skews({}); }, "empty sweep");
}

void skew_grid() {
    const std::vector<double> skews = sweep_skews_ui(32);
    check(skews.size() == 32, "32 points");
    check_near(skews[1], 1.0 / 32.0, 1e-12, "step of 1/32 UI");
    check_near(skews.back(), 31.0 / 32.0, 1e-12, "last below 1 UI");
    check_throws([] { sweep_skews_ui(0); }, "no points");
}

// With taps exactly 0.25 UI apart, as in the example, data 0.25 UI late is
// met by the next tap at the same code, and the error repeats.
void one_tap_skew() {
    const ToolRun plain = run_tool("link_model", "--tables " + example + " --bits 2000");
    const ToolRun late = run_tool("link_model", "--tables " + example + " --bits 2000 --skew 0.25");
    check(plain.status == 0 && late.status == 0, "exit status: " + plain.err + late.err);
    const int tap = static_cast<int>(plain.figure("train_tap"));
    check(late.figure("skew_ui") == 0.25, "skew echoed");
    check(late.figure("train_tap") == (tap + 1) % 4, "next tap, not the one before");
    check(late.figure("train_code") == plain.figure("train_code"), "same code");
    check_near(late.figure("model_margin_left_ui"), plain.figure("model_margin_left_ui"), 1e-4, "same left margin");
}

// Four skews on the example: each moves the tap by one, every point trains
// and the printed worst figures are those of the written table.
void sweep_of_four() {
    TempDir folder;
    const std::string table = folder.file("sweep.txt");
    const ToolRun run = run_tool("link_model", "--tables " + example + " --skew-sweep " + table + " --skew-points 4");
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("skew_points") == 4 && run.figure("skew_train_failures") == 0, "four trained points");

    std::istringstream text(read_text(table));
    std::string line;
    std::vector<std::vector<double>> rows;
    while (std::getline(text, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::vector<double> row;
        for (double value; fields >> value;) row.push_back(value);
        check(row.size() == 10, "ten columns: " + line);
        rows.push_back(row);
    }
    check(rows.size() == 4, "four rows");
    double worst_error = 0.0;
    double worst_margin = 1.0;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        check_near(rows[k][0], 0.25 * static_cast<double>(k), 1e-9, "skew column");
        check(rows[k][1] == std::fmod(rows[0][1] + static_cast<double>(k), 4.0), "tap steps by one");
        check(rows[k][2] == rows[0][2], "code stays");
        check_near(rows[k][5], rows[0][5], 2e-4, "error repeats");
        check(rows[k][8] == 1, "trained");
        worst_error = std::max(worst_error, rows[k][5]);
        worst_margin = std::min({worst_margin, rows[k][6], rows[k][7]});
    }
    check_near(run.figure("skew_centring_error_ui"), worst_error, 2e-4, "worst error of the table");
    check_near(run.figure("skew_margin_ui"), worst_margin, 2e-4, "worst margin of the table");
}

// --skew and --skew-points refuse a missing, garbled or outside value
void skew_option_refused() {
    TempDir folder;
    const std::string run_options = "--tables " + example + " --bits 100";
    const std::string sweep_options = "--tables " + example + " --skew-sweep " + folder.file("sweep.txt");
    const std::vector<std::pair<std::string, std::string>> cases = {
        {run_options + " --skew", "needs a value"},
        {run_options + " --skew 0.2x", "is not a number"},
        {run_options + " --skew nan", "is not a number"},
        {run_options + " --skew 1.0", "[0, 1)"},
        {run_options + " --skew -0.1", "[0, 1)"},
        {run_options + " --skew-points 4", "needs --skew-sweep"},
        {sweep_options + " --skew-points", "needs a value"},
        {sweep_options + " --skew-points 0", "1 to 1024"},
        {sweep_options + " --skew-points 3.5", "is not an integer"},
        {sweep_options + " --bits 100", "not taken with --skew-sweep"},
        {sweep_options + " --skew 0.1", "not taken with --skew-sweep"}};
    for (const auto& [options, reason] : cases) {
        const ToolRun run = run_tool("link_model", options);
        check(run.status != 0, "refused: " + options);
        check(run.err.find(reason) != std::string::npos, "says '" + reason + "': " + run.err);
        check(run.out.find(" = ") == std::string::npos, "prints no figure: " + options);
    }
}

}  // namespace

int main() {
    Suite suite;
    suite.run("late data moves the sampling edge earlier against the eye", late_data_sign);
    suite.run("linear table gives the known centring error and margins", linear_table_known_error);
    suite.run("centring error taken from the window centre, setup and hold apart", window_centre_takes_setup_and_hold);
    suite.run("worst skew picked in either order, ties to the larger error", worst_pick);
    suite.run("failed training counted by the sweep", failure_counted);
    suite.run("sweep skews are k/N UI", skew_grid);
    suite.run("a skew of one tap moves the trained tap by one", one_tap_skew);
    suite.run("sweep of four skews on the example", sweep_of_four);
    suite.run("skew options refused when missing or garbled", skew_option_refused);
    return suite.finish();
}
