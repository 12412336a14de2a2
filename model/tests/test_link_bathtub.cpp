// =============================================================================
// test_link_bathtub.cpp -- sampling offset scan and its estimate
// =============================================================================
#include "check.hpp"
#include "link_bathtub.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

const std::string example = case_path("tables_example");

double log10_tail_closed(double x) { return std::log10(0.5 * std::erfc(x / std::sqrt(2.0))); }

const double prbs7_density = 64.0 / 127.0;  // 64 runs in a period

double log10_ber_closed(double left_ui, double right_ui, double sigma_ui, double density) {
    const double q_left = 0.5 * std::erfc(left_ui / sigma_ui / std::sqrt(2.0));
    const double q_right = 0.5 * std::erfc(right_ui / sigma_ui / std::sqrt(2.0));
    return std::log10(density * (q_left + q_right));
}

// a count of errors no larger than the estimate allows, with four
// standard deviations of a binomial count
bool within_estimate(const BathtubPoint& point) {
    const double rate = std::pow(10.0, point.log10_ber);
    const double allowed = rate * point.bits + 4.0 * std::sqrt(rate * (1.0 - rate) * point.bits);
    return static_cast<double>(point.errors) <= allowed;
}

// -----------------------------------------------------------------------------
// synthetic corner
// -----------------------------------------------------------------------------

// The example's ring, with a pulse of straight 0.2 UI ramps whose rising
// edge starts 0.25 UI after launch and whose falling edge starts one UI
// later, 0.8 V high above 0.1 V, and no crosstalk. Neighbouring ramps add
// to a constant, so every crossing of 0.58 V (vref 0.5 V plus 80 mV of
// offset, 0.6 of the swing) lies at 0.37 UI when rising and at 0.33 UI
// when falling. With 0.02 UI of setup and 0.05 UI of hold the error-free
// sampling window runs from 0.39 to 1.28 UI. The phase rows are moved so
// that tap 0 at code 36 samples at 0.805 UI: 0.415 UI from the left edge
// and 0.475 UI from the right, both half a step off the 0.01 UI grid.
struct Synthetic {
    static constexpr int    code = 36;
    static constexpr double sampling_ui = 0.805;
    static constexpr double margin_left_ui = 0.415;
    static constexpr double margin_right_ui = 0.475;

    CornerTables tables;
    Ring         ring;
    Channel      channel;
    Sampler      sampler;

    Synthetic() : tables(make_tables()), ring(tables), channel(tables.pulse), sampler(tables) {}

    static CornerTables make_tables() {
        CornerTables tables = CornerTables::read(example);
        PulseTable& pulse = tables.pulse;
        const int steps_a_ui = 160;
        pulse.step_ps = pulse.ui_ps / steps_a_ui;
        pulse.t_first_ps = 0.0;
        pulse.v_low = 0.1;
        pulse.v_high = 0.9;
        pulse.vref_v = 0.5;
        pulse.victim_v.assign(3 * steps_a_ui, 0.0);
        pulse.xtalk_a_v.assign(3 * steps_a_ui, 0.0);
        pulse.xtalk_b_v.assign(3 * steps_a_ui, 0.0);
        const int start = 40;
        const int ramp = 32;
        for (int i = 0; i < 3 * steps_a_ui; ++i) {
            const double rise = std::clamp(static_cast<double>(i - start) / ramp, 0.0, 1.0);
            const double fall = std::clamp(static_cast<double>(start + steps_a_ui + ramp - i) / ramp, 0.0, 1.0);
            pulse.victim_v[i] = 0.8 * std::min(rise, fall);
        }
        tables.offset_mv = 80.0;
        tables.setup_ps = 0.02 * pulse.ui_ps;
        tables.hold_ps = 0.05 * pulse.ui_ps;

        const Ring as_measured(tables);
        const double shift_ui = sampling_ui - as_measured.phase_at_code_ui(code);
        for (double& phase : tables.ring_phase_ui.value) phase += shift_ui;
        return tables;
    }

    Bathtub scan(const BathtubSettings& settings) const { return scan_bathtub(ring, channel, sampler, 0, code, settings); }
};

BathtubSettings random_only(double rj_ps, long bits) {
    BathtubSettings settings;
    settings.sj_ui = 0.0;
    settings.rj_ps = rj_ps;
    settings.bits_a_step = bits;
    return settings;
}

const BathtubPoint& point_at(const Bathtub& bathtub, double offset_ui) {
    for (const BathtubPoint& point : bathtub.points)
        if (std::fabs(point.offset_ui - offset_ui) < 1e-9) return point;
    throw Failure("no point at offset " + std::to_string(offset_ui));
}

// -----------------------------------------------------------------------------
// cases
// -----------------------------------------------------------------------------

void gaussian_tail() {
    check_near(log10_gaussian_tail(1.0), std::log10(0.158655253931457), 1e-12, "Q(1)");
    check_near(log10_gaussian_tail(3.0), std::log10(1.349898031630095e-3), 1e-11, "Q(3)");
    check_near(log10_gaussian_tail(-3.0), std::log10(1.0 - 1.349898031630095e-3), 1e-12, "Q(-3)");
    check_near(log10_gaussian_tail(35.0), log10_tail_closed(35.0), 1e-9, "series against erfc at 35");
    check_near(log10_gaussian_tail(30.0), log10_tail_closed(30.0), 1e-9, "series against erfc at 30");
    // continued fraction of Mills' ratio, 50 digits
    check_near(log10_gaussian_tail(40.0), -349.437006459346, 1e-9, "Q(40)");
    check_near(log10_gaussian_tail(60.0), -783.907429164111, 1e-9, "Q(60)");
    check_throws([] { log10_gaussian_tail(std::nan("")); }, "NaN");
}

// Tracking extremes are used on their own sides: the early one shortens
// the left distance, the late one the right, in both orders of size.
void estimate_sides() {
    const double sigma_ui = 0.01;
    const BathtubEstimate late_larger(0.4, 0.4, -0.01, 0.03, sigma_ui, 0.5);
    const BathtubEstimate early_larger(0.4, 0.4, -0.03, 0.01, sigma_ui, 0.5);
    check_near(late_larger.distance_left_ui(-0.35), 0.04, 1e-12, "left, early -0.01");
    check_near(late_larger.distance_right_ui(0.35), 0.02, 1e-12, "right, late 0.03");
    check_near(early_larger.distance_left_ui(-0.35), 0.02, 1e-12, "left, early -0.03");
    check_near(early_larger.distance_right_ui(0.35), 0.04, 1e-12, "right, late 0.01");
    check_near(late_larger.log10_ber(-0.35), log10_ber_closed(0.04, 0.72, sigma_ui, 0.5), 1e-9, "closed form left");
    check_near(late_larger.log10_ber(0.35), log10_ber_closed(0.74, 0.02, sigma_ui, 0.5), 1e-9, "closed form right");
    check_near(early_larger.log10_ber(-0.35), late_larger.log10_ber(0.35), 1e-12, "mirror");

    // far outside the eye every transition fails
    check_near(late_larger.log10_ber(-0.6), std::log10(0.5), 1e-9, "outside the eye");
    const BathtubEstimate prbs7(0.4, 0.4, -0.01, 0.03, sigma_ui, prbs7_density);
    check_near(prbs7.log10_ber(-0.35), log10_ber_closed(0.04, 0.72, sigma_ui, prbs7_density), 1e-9, "density");
    check_near(transition_density(Pattern::victim()), prbs7_density, 1e-12, "PRBS7 transition density");
    check_throws([] { BathtubEstimate(0.4, 0.4, 0.0, 0.0, 0.0, 0.5); }, "no random jitter");
    check_throws([] { BathtubEstimate(0.4, 0.4, 0.02, -0.02, 0.01, 0.5); }, "tracking extremes swapped");
    check_throws([] { BathtubEstimate(0.4, 0.4, 0.0, 0.0, 0.01, 0.0); }, "no transitions");
}

// Random jitter far below a step: the scan is error-free exactly on the
// grid points inside the window, 0.88 UI from -0.41 to +0.47, and half
// the transitions of one polarity fail just outside it.
void known_eye_width() {
    const Synthetic corner;
    const Bathtub bathtub = corner.scan(random_only(0.5, 4000));
    check(bathtub.points.size() == 101, "101 steps");
    check_near(bathtub.points.front().offset_ui, -0.5, 1e-12, "first offset");
    check_near(bathtub.points.back().offset_ui, 0.5, 1e-12, "last offset");
    check_near(bathtub.sampling_ui, Synthetic::sampling_ui, 1e-9, "trained point");
    check_near(bathtub.margin_left_ui, Synthetic::margin_left_ui, 1e-9, "left margin less setup");
    check_near(bathtub.margin_right_ui, Synthetic::margin_right_ui, 1e-9, "right margin less hold");
    check_near(bathtub.tracking_early_ui, 0.0, 1e-9, "no tracking error without SJ, early");
    check_near(bathtub.tracking_late_ui, 0.0, 1e-9, "no tracking error without SJ, late");
    check_near(bathtub.open_ui, 0.88, 1e-9, "error-free width");
    check(point_at(bathtub, -0.41).errors == 0 && point_at(bathtub, 0.47).errors == 0, "inside edges clean");
    check(point_at(bathtub, -0.42).errors > 800, "left of the window: " + std::to_string(point_at(bathtub, -0.42).errors));
    check(point_at(bathtub, 0.48).errors > 800, "right of the window: " + std::to_string(point_at(bathtub, 0.48).errors));
    // half a UI early the sampler reads the previous bit, which is not the
    // bit meant, so every transition fails
    check(point_at(bathtub, -0.5).errors > 0.45 * 4000, "previous bit: " + std::to_string(point_at(bathtub, -0.5).errors));
    for (const BathtubPoint& point : bathtub.points) check(point.bits == 4000, "bits a step");
}

// 3 ps rms on strobe and data, half a step inside each edge: the estimate
// is the closed form with sigma = sqrt(2) 3 ps, and the count is the 32
// transitions of one polarity in 127 bits times Q(d / sigma), half of
// what the estimate allows because it puts all 64 at the nearer edge.
void known_ber_at_edges() {
    const Synthetic corner;
    const double sigma_ui = std::sqrt(2.0) * 3.0 / corner.channel.ui_ps();
    const long bits = 20000;
    BathtubSettings settings = random_only(3.0, bits);
    settings.steps = 3;

    settings.step_ui = 0.41;
    const Bathtub left = corner.scan(settings);
    settings.step_ui = 0.47;
    const Bathtub right = corner.scan(settings);
    check_near(left.sigma_ui, sigma_ui, 1e-12, "combined rms");

    const BathtubPoint& near_left = point_at(left, -0.41);
    const BathtubPoint& near_right = point_at(right, 0.47);
    check_near(near_left.log10_ber, log10_ber_closed(0.005, 0.885, sigma_ui, prbs7_density), 1e-6, "estimate at -0.41");
    check_near(near_right.log10_ber, log10_ber_closed(0.885, 0.005, sigma_ui, prbs7_density), 1e-6, "estimate at +0.47");

    const double expected = bits * 32.0 / 127.0 * 0.5 * std::erfc(0.005 / sigma_ui / std::sqrt(2.0));
    check_near(static_cast<double>(near_left.errors), expected, 0.1 * expected, "count at -0.41");
    check_near(static_cast<double>(near_right.errors), expected, 0.1 * expected, "count at +0.47");
    for (const Bathtub* bathtub : {&left, &right})
        for (const BathtubPoint& point : bathtub->points)
            check(within_estimate(point), "estimate bounds count at " + std::to_string(point.offset_ui));
    check(point_at(left, 0.0).errors == 0 && point_at(left, 0.41).errors == 0, "clean inside");
}

// 0.15 UI of SJ at 5 MHz is tracked within a few hundredths of a UI; the
// tracking error narrows the clean span, and the estimate still bounds the
// count where it fails and is negligible where it does not.
void sinusoidal_tracking() {
    const Synthetic corner;
    BathtubSettings settings = random_only(0.5, 4000);
    settings.sj_ui = 0.15;
    const Bathtub bathtub = corner.scan(settings);
    check(bathtub.tracking_early_ui < -0.002 && bathtub.tracking_early_ui > -0.03,
          "early " + std::to_string(bathtub.tracking_early_ui));
    check(bathtub.tracking_late_ui > 0.002 && bathtub.tracking_late_ui < 0.03,
          "late " + std::to_string(bathtub.tracking_late_ui));
    const double spread_ui = bathtub.tracking_late_ui - bathtub.tracking_early_ui;
    check(bathtub.open_ui <= 0.88 + 1e-9 && bathtub.open_ui >= 0.88 - spread_ui - 0.02,
          "open " + std::to_string(bathtub.open_ui));
    for (const BathtubPoint& point : bathtub.points) {
        check(within_estimate(point), "estimate bounds count at " + std::to_string(point.offset_ui));
        if (point.log10_ber < -9.0) check(point.errors == 0, "errors where none are expected");
    }
}

// The count starts exactly five periods of a 0.5 UI, 5 MHz sinusoid after
// it began, where the strobe and data move later fastest, and lasts a
// tenth of a period. The ring lags them the whole time, so the sampling
// edge is early against the data: both tracking extremes are negative, the
// left edge closes in by their size, and the estimate follows on that side.
void one_sided_tracking() {
    const Synthetic corner;
    BathtubSettings settings = random_only(0.5, 24);
    settings.sj_ui = 0.5;
    settings.settle_cycles = 600;
    const Bathtub bathtub = corner.scan(settings);
    check(bathtub.tracking_late_ui < -0.005, "late extreme " + std::to_string(bathtub.tracking_early_ui) + " " + std::to_string(bathtub.tracking_late_ui));
    check(bathtub.tracking_early_ui < bathtub.tracking_late_ui, "early below late");

    const double closed_left_ui = Synthetic::margin_left_ui + bathtub.tracking_late_ui;
    check(point_at(bathtub, -std::floor(closed_left_ui * 100.0 + 1.0) / 100.0).errors > 0, "left edge moved in");
    for (const BathtubPoint& point : bathtub.points) {
        check(within_estimate(point), "estimate bounds count at " + std::to_string(point.offset_ui));
        if (point.log10_ber < -9.0) check(point.errors == 0, "errors where none are expected at " + std::to_string(point.offset_ui));
    }
}

void refused_settings() {
    const Synthetic corner;
    BathtubSettings settings = random_only(1.0, 100);
    settings.bits_a_step = 0;
    check_throws([&] { corner.scan(settings); }, "no bits");
    settings = random_only(1.0, 100);
    settings.steps = 100;
    check_throws([&] { corner.scan(settings); }, "even steps");
    settings = random_only(0.0, 100);
    check_throws([&] { corner.scan(settings); }, "no random jitter");
    settings = random_only(1.0, 100);
    check_throws([&] { scan_bathtub(corner.ring, corner.channel, corner.sampler, 0, 100, settings); },
                 "code outside the lock range");
}

// -----------------------------------------------------------------------------
// link_model --bathtub
// -----------------------------------------------------------------------------

std::map<std::string, double> file_keys(const std::string& text, std::vector<std::vector<double>>& rows) {
    std::map<std::string, double> keys;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        const std::size_t equals = line.find(" = ");
        if (equals != std::string::npos) {
            keys[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
            continue;
        }
        std::istringstream numbers(line);
        std::vector<double> row;
        for (double value; numbers >> value;) row.push_back(value);
        rows.push_back(row);
    }
    return keys;
}

// The scan adds one figure and changes none of the others.
void tool_scan() {
    TempDir folder;
    const std::string path = folder.file("bathtub.txt");
    const std::string common = "--tables " + example + " --bits 2000";
    const ToolRun plain = run_tool("link_model", common);
    const ToolRun scanned = run_tool("link_model", common + " --bathtub " + path + " --bathtub-bits 1000");
    check(plain.status == 0 && scanned.status == 0, "exit status: " + plain.err + scanned.err);
    check(scanned.figures.size() == plain.figures.size() + 1, "one figure more");
    for (const auto& [name, value] : plain.figures) check(scanned.figure(name) == value, name + " unchanged");

    std::vector<std::vector<double>> rows;
    const std::map<std::string, double> keys = file_keys(read_text(path), rows);
    const double open_ui = scanned.figure("bathtub_open_ui");
    check(keys.count("bathtub_open_ui") && keys.at("bathtub_open_ui") == open_ui, "file and figure agree");
    check(keys.count("bits_a_step") && keys.at("bits_a_step") == 1000, "bits a step");
    check(keys.count("tap") && keys.at("tap") == scanned.figure("train_tap"), "trained tap");
    check(keys.count("code") && keys.at("code") == scanned.figure("train_code"), "trained code");
    check(rows.size() == 101, "101 rows");
    check(rows[50].size() == 4 && rows[50][0] == 0.0 && rows[50][2] == 0.0, "clean at the trained point");
    check(rows.front()[2] > 0.0 && rows.back()[2] > 0.0, "both eye edges inside the scan");
    check(open_ui > 0.5 && open_ui < 1.0, "open " + std::to_string(open_ui));
}

void tool_refusals() {
    TempDir folder;
    const std::string path = folder.file("bathtub.txt");
    check_refused(run_tool("link_model", "--tables " + case_path("no_such_folder") + " --bathtub " + path), "missing tables");
    check(!std::filesystem::exists(path), "no file from missing tables");
    check_refused(run_tool("link_model", "--tables " + example + " --bathtub " + path + " --bathtub-bits 0"), "no bits");
    check_refused(run_tool("link_model", "--tables " + example + " --bathtub-bits 100"), "bits without a file");
    check_refused(run_tool("link_model", "--tables " + example + " --bathtub " + path + " --rj-ps 0"), "no random jitter");
    check_refused(run_tool("link_model", "--tables " + example + " --bits 1000 --bathtub-bits 100 --bathtub " + folder.file("none/b.txt")),
                  "unwritable file");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link bathtub Gaussian tail", gaussian_tail);
    suite.run("link bathtub estimate takes each tracking extreme on its side", estimate_sides);
    suite.run("link bathtub error-free width of a known eye", known_eye_width);
    suite.run("link bathtub estimate and count at the edges of a known eye", known_ber_at_edges);
    suite.run("link bathtub sinusoidal jitter tracked", sinusoidal_tracking);
    suite.run("link bathtub sampling edge lags a one-sided slope", one_sided_tracking);
    suite.run("link bathtub refuses bad settings", refused_settings);
    suite.run("link_model --bathtub adds its figure and file", tool_scan);
    suite.run("link_model --bathtub refuses bad input", tool_refusals);
    return suite.finish();
}
