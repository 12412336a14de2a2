// =============================================================================
// test_link_model.cpp -- link_model runs on the example corner
// =============================================================================
#include "check.hpp"

using namespace titratedstrobe::test;

namespace {

const std::string example = case_path("tables_example");

// Training on the example corner lands on the eye, and a clean run of
// PRBS7 counts no error; the printed jitter is the jitter applied.
void trains_and_runs() {
    const ToolRun run = run_tool("link_model", "--tables " + example + " --bits 20000 --sj-ui 0.11 --sj-mhz 3 --rj-ps 2");
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("cal_done") == 1 && run.figure("cal_code") == 36, "calibrated at code 36");
    check(run.figure("cal_count") >= 1014 && run.figure("cal_count") <= 1034, "count within verify");
    check(run.figure("lock_low_code") == 16 && run.figure("lock_high_code") == 61, "lock edges of the table");
    check(run.figure("train_done") == 1 && run.figure("train_fail") == 0, "trained");
    check(run.figure("jtol_bits") == 20000 && run.figure("jtol_errors") == 0, "clean run");
    check(run.figure("jtol_sj_ui") == 0.11 && run.figure("jtol_sj_mhz") == 3 && run.figure("jtol_rj_ps") == 2,
          "applied jitter echoed");

    const double eye_ui = run.figure("model_eye_width_ui");
    const double left_ui = run.figure("model_margin_left_ui");
    const double right_ui = run.figure("model_margin_right_ui");
    const double setup_hold_ui = 20.0 / (1e6 / 1200.0);
    check_near(left_ui + right_ui, eye_ui - setup_hold_ui, 1e-4, "margins add to the eye less the aperture");
    check(std::fabs(left_ui - right_ui) < 0.08, "centred: " + std::to_string(left_ui) + " " + std::to_string(right_ui));
}

// train_phase_ui is the logic's estimate p = 0.25 t + S (d - d_c) / D_L
// with S at its reset value, -90/256 UI. On the example the trained code
// lies 2.5 codes below the centre of a 22.5-code half-width, so S read with
// the wrong sign gives 0.7109 UI and its low byte unsigned 0.6780 UI, where
// the estimate is 0.7891 UI.
void phase_estimate_recomputed() {
    const ToolRun run = run_tool("link_model", "--tables " + example + " --bits 2000");
    check(run.status == 0, "exit status: " + run.err);
    const double tap = run.figure("train_tap");
    const double code = run.figure("train_code");
    const double low = run.figure("lock_low_code");
    const double high = run.figure("lock_high_code");
    check(tap == 3 && code == 36 && low == 16 && high == 61, "setting and edges of the example");

    const double span_ui = -90.0 / 256.0;
    auto estimate = [&](double span) {
        const double p = 0.25 * tap + span * (code - (low + high) / 2.0) / ((high - low) / 2.0);
        return p - std::floor(p);
    };
    const double printed = run.figure("train_phase_ui");
    check_near(printed, estimate(span_ui), 1e-5, "recomputed from the printed setting");
    check_near(printed, 0.789063, 1e-5, "known answer");
    check(std::fabs(printed - estimate(-span_ui)) > 0.05, "sign of S swapped");
    check(std::fabs(printed - estimate(span_ui + 1.0)) > 0.05, "low byte of S unsigned");
}

// Sinusoidal jitter far above the injection's bandwidth is not tracked, so
// errors appear: the jitter is applied, not only printed.
void untracked_jitter_fails() {
    const ToolRun run = run_tool("link_model", "--tables " + example + " --bits 20000 --sj-ui 0.8 --sj-mhz 280");
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("jtol_errors") > 100, "errors " + std::to_string(run.figure("jtol_errors")));
}

// Trained on the example, run on the same corner with its ring 2 % slow:
// the detune at the trained code falls by 12 MHz, the example's locked phase
// falls with it by about 0.018 UI, so the left margin shrinks and the right
// one grows by as much, and the reverse way round.
void drift_moves_margin() {
    const std::string drift = case_path("tables_example_drift");
    const ToolRun slow = run_tool("link_model", "--tables " + example + " --run-tables " + drift + " --bits 5000");
    check(slow.status == 0, "exit status: " + slow.err);
    const double lost_left = slow.figure("margin_lost_left_ui");
    const double lost_right = slow.figure("margin_lost_right_ui");
    check(lost_right > 0.01 && lost_right < 0.05, "right margin lost: " + std::to_string(lost_right));
    check_near(lost_left, -lost_right, 1e-3, "one side's loss is the other's gain");
    check(slow.figure("run_locked") == 1 && slow.figure("jtol_errors") == 0, "still locked and clean");

    const ToolRun fast = run_tool("link_model", "--tables " + drift + " --run-tables " + example + " --bits 5000");
    check(fast.status == 0, "exit status: " + fast.err);
    check(fast.figure("margin_lost_left_ui") > 0.01, "left margin lost the other way");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link_model trains and runs the example corner", trains_and_runs);
    suite.run("link_model prints the phase estimate of its setting", phase_estimate_recomputed);
    suite.run("link_model counts errors under untracked jitter", untracked_jitter_fails);
    suite.run("link_model drift case reports the margin moved", drift_moves_margin);
    return suite.finish();
}
