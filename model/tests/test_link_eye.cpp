// =============================================================================
// test_link_eye.cpp -- eye, margins and circular window centre
// =============================================================================
#include "check.hpp"
#include "link_eye.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

Eye eye_of(const std::vector<double>& crossings_ui) {
    PhaseSet set(1.0);
    for (double phase : crossings_ui) set.add(phase);
    return Eye(set);
}

void circular_distance() {
    check_near(circular_distance_ui(0.95, 0.05), 0.10, 1e-12, "across the wrap");
    check_near(circular_distance_ui(0.05, 0.95), 0.10, 1e-12, "both orders");
    check_near(circular_distance_ui(1.30, 0.20), 0.10, 1e-12, "whole UI ignored");
    check_near(circular_distance_ui(0.0, 0.5), 0.5, 1e-12, "half a UI");
}

// Crossings at 0.55 to 0.60 UI: the eye runs from 0.60 to 1.55, so its
// window less setup (0.05) and hold (0.15) runs from 0.65 to 1.40 and its
// middle, 1.025, wraps to 0.025.
void window_centre_wraps() {
    const double ui_ps = 800.0;
    const Eye eye = eye_of({0.55, 0.57, 0.60});
    const Sampler sampler(0.5, 0.0, 0.05 * ui_ps, 0.15 * ui_ps);

    const SamplingMargins centred = sampling_margins(eye, sampler, ui_ps, 3.025);
    check_near(centred.window_centre_ui, 0.025, 1e-9, "window centre wraps");
    check_near(centred.eye_centre_ui, 0.075, 1e-9, "eye centre");
    check_near(centred.sampling_ui, 0.025, 1e-9, "sampling modulo 1 UI");
    check_near(centred.margin_left_ui, 0.375, 1e-9, "left margin at the centre");
    check_near(centred.margin_right_ui, 0.375, 1e-9, "right margin at the centre");

    // early clock: unequal margins, and swapping setup and hold swaps the loss
    const SamplingMargins early = sampling_margins(eye, sampler, ui_ps, 0.90);
    check_near(early.margin_left_ui, 0.90 - 0.60 - 0.05, 1e-9, "left less setup");
    check_near(early.margin_right_ui, 1.55 - 0.90 - 0.15, 1e-9, "right less hold");
    const Sampler swapped(0.5, 0.0, 0.15 * ui_ps, 0.05 * ui_ps);
    const SamplingMargins other = sampling_margins(eye, swapped, ui_ps, 0.90);
    check_near(other.margin_left_ui, 0.90 - 0.60 - 0.15, 1e-9, "left less the larger setup");
    check_near(other.margin_right_ui, 1.55 - 0.90 - 0.05, 1e-9, "right less the smaller hold");
}

// The example pulse with both aggressors: a wide eye whose centre sits
// near the middle of the victim cursor's half-height span.
void example_eye() {
    const CornerTables tables = CornerTables::read(case_path("tables_example"));
    const Channel channel(tables.pulse);
    const Sampler sampler(tables);
    const Eye eye = victim_eye(channel, sampler, 2048);
    check(eye.width_ui() > 0.85 && eye.width_ui() < 0.99, "width " + std::to_string(eye.width_ui()));
    check(circular_distance_ui(eye.centre_ui(), channel.cursor_ps() / channel.ui_ps()) < 0.05,
          "centre " + std::to_string(eye.centre_ui()));

    // crosstalk narrows the eye
    CornerTables quiet = tables;
    std::fill(quiet.pulse.xtalk_a_v.begin(), quiet.pulse.xtalk_a_v.end(), 0.0);
    std::fill(quiet.pulse.xtalk_b_v.begin(), quiet.pulse.xtalk_b_v.end(), 0.0);
    const Eye wider = victim_eye(Channel(quiet.pulse), sampler, 2048);
    check(wider.width_ui() > eye.width_ui() + 0.005, "aggressors cost width");
    check_throws([&] { victim_eye(channel, sampler, 10); }, "too few bits");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link eye circular distance", circular_distance);
    suite.run("link eye window centre wraps, margins less setup and hold", window_centre_wraps);
    suite.run("link eye of the example corner", example_eye);
    return suite.finish();
}
