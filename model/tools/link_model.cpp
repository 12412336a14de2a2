// =============================================================================
// link_model.cpp -- train the Verilated logic on one corner and run PRBS7
// =============================================================================
#include <algorithm>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "link_bathtub.hpp"
#include "link_eye.hpp"
#include "link_harness.hpp"
#include "link_skew.hpp"
#include "tool.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "link_model --tables DIR [--bits N] [--sj-ui 0.15] [--sj-mhz 5] [--rj-ps 3] [--seed 1] "
    "[--trace FILE] [--run-tables DIR2] [--word-offset 0..15] [--bathtub FILE] [--bathtub-bits 20000] "
    "[--skew 0..1]\n"
    "       link_model --tables DIR --skew-sweep FILE [--skew-points 32] [--word-offset 0..15]";

const char* cal_only_usage = "link_model --tables DIR --cal-only";

const std::vector<std::string> option_names = {"tables",     "bits",        "sj-ui",   "sj-mhz",
                                               "rj-ps",      "seed",        "trace",   "run-tables",
                                               "word-offset", "bathtub",    "bathtub-bits",
                                               "skew",       "skew-sweep",  "skew-points"};
const std::vector<std::string> sweep_option_names = {"tables", "skew-sweep", "skew-points", "word-offset"};

constexpr long   training_limit_ctl_cycles = 1000000;
constexpr long   calibration_limit_ctl_cycles = 1000000;
constexpr long   eye_bits = 4096;
constexpr long   drift_settle_ctl_cycles = 4096;   // one run window of lock_meter
constexpr int    decisions_a_ctl_cycle = 16;       // two samplers, eight ring cycles
constexpr long   jitter_settle_ctl_cycles = 64;    // far-end bits already sent, injection pull
constexpr int    default_word_offset = 5;
constexpr long   default_skew_points = 32;
constexpr long   max_skew_points = 1024;

// Settings held for less than a check (32 words of 16 bits on each sampler
// pair) are passing states of the logic, such as the DAC's reset code while
// the slope is divided, and are left out of the trace.
constexpr long   trace_min_decisions = 32 * 16;

void write_trace(const std::string& path, const LinkHarness& harness, const TrainingResult& trained) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# sweep as the model saw it: model phase of the sampling edge, pass on all nine pins\n");
    std::fprintf(file, "# tap code phase_ui pass\n");
    for (const SweptSetting& setting : harness.sweep()) {
        if (setting.decisions < trace_min_decisions) continue;
        std::fprintf(file, "%d %d %.4f %d\n", setting.tap, setting.code, setting.phase_ui,
                     setting.errors == 0 ? 1 : 0);
    }
    std::fprintf(file, "# applied setting after training\n");
    std::fprintf(file, "chosen %d %d %.4f\n", trained.tap, trained.code,
                 wrap_phase(harness.model().sampling_ui(trained.tap, trained.code), 1.0));
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": cannot write");
}

SamplingMargins margins_at(const CornerModel& model, int tap, int code) {
    const Eye eye = victim_eye(model.channel, model.sampler, eye_bits);
    return sampling_margins(eye, model.sampler, model.channel.ui_ps(), model.sampling_ui(tap, code));
}

// data late against the strobe, in UI of one bit
double skew_option(const Options& options) {
    if (!options.has("skew")) return 0.0;
    const double skew_ui = options.number("skew");
    if (skew_ui < 0.0 || skew_ui >= 1.0) throw UsageError("--skew must lie in [0, 1) UI");
    return skew_ui;
}

long word_offset_option(const Options& options) {
    const long word_offset = options.has("word-offset") ? options.integer("word-offset") : default_word_offset;
    if (word_offset < 0 || word_offset > 15) throw UsageError("--word-offset must be 0 to 15");
    return word_offset;
}

bool trained_well(const TrainingResult& result) { return result.finished && result.train_done && !result.train_fail; }

// One training at each skew, the data moved late. The first trains from
// reset; the others use RETRAIN from run, as a host would after the skew
// moved, because calibration does not depend on the skew.
Report run_skew_sweep(const Options& options) {
    for (const std::string& name : option_names)
        if (options.has(name) && std::count(sweep_option_names.begin(), sweep_option_names.end(), name) == 0)
            throw UsageError("--" + name + " is not taken with --skew-sweep");
    const long points = options.has("skew-points") ? options.integer("skew-points") : default_skew_points;
    if (points < 1 || points > max_skew_points) throw UsageError("--skew-points must be 1 to 1024");
    const long word_offset = word_offset_option(options);
    const CornerTables tables = CornerTables::read(options.text("tables"));

    // the skew moves the sampling edge, not the eye
    const CornerModel unskewed(tables);
    const Eye eye = victim_eye(unskewed.channel, unskewed.sampler, eye_bits);
    const double ui_ps = unskewed.channel.ui_ps();

    std::vector<SkewPoint> swept;
    std::unique_ptr<LinkHarness> harness;
    bool finished = false;
    for (const double skew_ui : sweep_skews_ui(static_cast<int>(points))) {
        const CornerTables skewed = data_late(tables, skew_ui);
        TrainingResult trained;
        if (!harness || !finished) {
            harness = std::make_unique<LinkHarness>(skewed, static_cast<int>(word_offset));
            trained = start_and_train(*harness, training_limit_ctl_cycles);
        } else {
            harness->use_tables(skewed);
            trained = retrain(*harness, training_limit_ctl_cycles);
        }
        finished = trained.finished;
        const CornerModel& model = harness->model();
        const SamplingMargins margins =
            sampling_margins(eye, model.sampler, ui_ps, model.sampling_ui(trained.tap, trained.code));
        swept.push_back(skew_point(skew_ui, trained_well(trained), trained.tap, trained.code, margins));
    }
    write_skew_table(options.text("skew-sweep"), swept);

    // figures of a sweep with a failed training would hide that skew
    const SkewSummary summary = summarise_skews(swept);
    Report report;
    report.add_count("skew_points", summary.points);
    report.add_count("skew_train_failures", summary.failures);
    if (summary.failures == 0) {
        report.add("skew_centring_error_ui", summary.centring_error_ui);
        report.add("skew_eye_centre_error_ui", summary.eye_centre_error_ui);
        report.add("skew_margin_ui", summary.margin_ui);
        report.add("skew_worst_ui", summary.worst_skew_ui);
    }
    return report;
}

Report run(const Options& options) {
    if (options.has("skew-sweep")) return run_skew_sweep(options);
    if (options.has("skew-points")) throw UsageError("--skew-points needs --skew-sweep");
    const double skew_ui = skew_option(options);
    const CornerTables tables = data_late(CornerTables::read(options.text("tables")), skew_ui);
    const CornerTables run_tables =
        options.has("run-tables") ? data_late(CornerTables::read(options.text("run-tables")), skew_ui) : tables;

    const long bits = options.has("bits") ? options.integer("bits") : 1000000;
    const double sj_ui = options.number("sj-ui", 0.15);
    const double sj_mhz = options.number("sj-mhz", 5.0);
    const double rj_ps = options.number("rj-ps", 3.0);
    const long seed = options.has("seed") ? options.integer("seed") : 1;
    const long word_offset = word_offset_option(options);
    if (bits < 1) throw UsageError("--bits must be positive");
    if (sj_ui < 0.0 || rj_ps < 0.0 || !(sj_mhz > 0.0)) throw UsageError("jitter must not be negative");

    BathtubSettings bathtub_settings;
    if (options.has("bathtub-bits") && !options.has("bathtub")) throw UsageError("--bathtub-bits needs --bathtub");
    if (options.has("bathtub")) {
        bathtub_settings.sj_ui = sj_ui;
        bathtub_settings.sj_mhz = sj_mhz;
        bathtub_settings.rj_ps = rj_ps;
        bathtub_settings.seed = static_cast<unsigned long long>(seed);
        bathtub_settings.eye_bits = eye_bits;
        if (options.has("bathtub-bits")) bathtub_settings.bits_a_step = options.integer("bathtub-bits");
        if (bathtub_settings.bits_a_step < 1) throw UsageError("--bathtub-bits must be positive");
        if (!(rj_ps > 0.0)) throw UsageError("--bathtub needs random jitter (--rj-ps above zero)");
    }

    LinkHarness harness(tables, static_cast<int>(word_offset));
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);
    if (!trained.finished) throw std::runtime_error("training did not end within the cycle limit");
    if (options.has("trace")) write_trace(options.text("trace"), harness, trained);

    const CornerModel trained_model(tables);
    const SamplingMargins margins = margins_at(trained_model, trained.tap, trained.code);

    // PRBS7 under jitter on the victim pin
    if (options.has("run-tables")) {
        harness.use_tables(run_tables);
        harness.run_ctl_cycles(drift_settle_ctl_cycles);
    }
    harness.force_prbs7(true);
    harness.start_jitter(sj_ui, sj_mhz, rj_ps, static_cast<unsigned long long>(seed));
    harness.run_ctl_cycles(jitter_settle_ctl_cycles);
    harness.count_victim(bits);
    const long limit = bits / decisions_a_ctl_cycle + 64;
    if (!harness.run_until([&](const LinkStatus&) { return harness.victim_bits() >= bits; }, limit))
        throw std::runtime_error("the victim gave too few decisions in the run");

    Report report;
    if (options.has("skew")) report.add("skew_ui", skew_ui);
    report.add_count("cal_code", trained.cal_code);
    report.add_count("cal_count", trained.cal_count);
    report.add("cal_f_model_mhz", trained_model.ring.free_mhz(trained.cal_code));
    report.add_count("cal_done", trained.cal_done);
    report.add_count("cal_timeout", trained.cal_timeout);
    report.add_count("lock_low_code", trained.lock_low_code);
    report.add_count("lock_high_code", trained.lock_high_code);
    report.add("lock_half_width_codes", trained.lock_half_width_codes());
    report.add("lock_centre_code", trained.lock_centre_code());
    report.add_count("train_tap", trained.tap);
    report.add_count("train_code", trained.code);
    report.add("train_phase_ui", trained.estimated_phase_ui());
    report.add_count("train_slip", trained.slip);
    report.add_count("train_done", trained.train_done);
    report.add_count("train_fail", trained.train_fail);
    report.add("model_eye_width_ui", margins.eye_width_ui);
    report.add("model_margin_left_ui", margins.margin_left_ui);
    report.add("model_margin_right_ui", margins.margin_right_ui);
    report.add("model_sampling_ui", margins.sampling_ui);
    report.add("model_eye_centre_ui", margins.eye_centre_ui);
    if (options.has("run-tables")) {
        const CornerModel run_model(run_tables);
        const SamplingMargins drifted = margins_at(run_model, trained.tap, trained.code);
        const double detune_mhz = run_model.ring.free_mhz(trained.code) - run_model.ring.strobe_mhz();
        report.add_count("run_locked", run_model.ring.locks(detune_mhz));
        report.add("margin_lost_left_ui", margins.margin_left_ui - drifted.margin_left_ui);
        report.add("margin_lost_right_ui", margins.margin_right_ui - drifted.margin_right_ui);
    }
    report.add_count("lock_lost", harness.status().lock_lost);
    report.add_count("jtol_errors", harness.victim_errors());
    report.add_count("jtol_bits", harness.victim_bits());
    report.add("jtol_sj_ui", sj_ui);
    report.add("jtol_sj_mhz", sj_mhz);
    report.add("jtol_rj_ps", rj_ps);

    // margin scan at the jitter run's corner
    if (options.has("bathtub")) {
        const CornerModel& model = harness.model();
        const Bathtub bathtub =
            scan_bathtub(model.ring, model.channel, model.sampler, trained.tap, trained.code, bathtub_settings);
        write_bathtub(options.text("bathtub"), bathtub, bathtub_settings);
        report.add("bathtub_open_ui", bathtub.open_ui);
    }
    return report;
}

// Calibration alone, for a ring that cannot be calibrated or locked. The
// flags are figures here, so a run that ended without one still prints them.
Report run_calibration(const Options& options) {
    for (const std::string& name : option_names)
        if (name != "tables" && options.has(name)) throw UsageError("--" + name + " is not taken with --cal-only");
    const CornerTables tables = CornerTables::read_calibration(options.text("tables"));
    const CalibrationResult calibrated = start_and_calibrate(tables, calibration_limit_ctl_cycles);

    Report report;
    report.add_count("cal_code", calibrated.cal_code);
    report.add_count("cal_count", calibrated.cal_count);
    report.add_count("cal_done", calibrated.cal_done);
    report.add_count("cal_timeout", calibrated.cal_timeout);
    report.add_count("no_strobe", calibrated.no_strobe);
    report.add("cal_f_model_mhz", calibrated.cal_f_model_mhz);
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    // --cal-only takes no value, so it is taken out before the options are read
    std::vector<char*> arguments(argv, argv + argc);
    const auto flags = std::remove_if(arguments.begin() + 1, arguments.end(),
                                      [](const char* word) { return std::string(word) == "--cal-only"; });
    const long cal_only = arguments.end() - flags;
    if (cal_only == 0) return run_tool("link_model", usage, argc, argv, option_names, run);

    arguments.erase(flags, arguments.end());
    return run_tool("link_model", cal_only_usage, static_cast<int>(arguments.size()), arguments.data(), option_names,
                    [&](const Options& options) {
                        if (cal_only > 1) throw UsageError("option '--cal-only' given twice");
                        return run_calibration(options);
                    });
}
