// =============================================================================
// link_skew.hpp -- strobe-to-data skew and its sweep
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "link_eye.hpp"
#include "link_tables.hpp"

namespace titratedstrobe {

// The data moved late against the strobe by skew_ui. Every locked phase of
// the ring's table falls by as much, because the table holds the sampling
// edge against the data's time zero.
CornerTables data_late(const CornerTables& tables, double skew_ui);

// k / points UI for k = 0 .. points - 1
std::vector<double> sweep_skews_ui(int points);

// One skew of the sweep, at the setting that the logic trained to
struct SkewPoint {
    double skew_ui = 0.0;
    bool   trained = false;
    int    tap = 0;
    int    code = 0;
    double sampling_ui = 0.0;       // against the data, modulo 1 UI
    double eye_centre_ui = 0.0;
    double window_centre_ui = 0.0;  // eye less setup and hold, where both margins are equal
    double error_ui = 0.0;          // circular distance of the sampling edge from the window centre
    double eye_error_ui = 0.0;      // and from the eye centre
    double margin_left_ui = 0.0;
    double margin_right_ui = 0.0;

    double margin_ui() const { return margin_left_ui < margin_right_ui ? margin_left_ui : margin_right_ui; }
};

// margins is what sampling_margins gives at the trained setting
SkewPoint skew_point(double skew_ui, bool trained, int tap, int code, const SamplingMargins& margins);

struct SkewSummary {
    int    points = 0;
    int    failures = 0;          // skews with train_fail or no train_done
    double centring_error_ui = 0.0;
    double eye_centre_error_ui = 0.0;  // worst distance from the eye centre itself
    double margin_ui = 0.0;       // smallest margin on either side
    double worst_skew_ui = 0.0;   // smallest margin, ties to the larger error
};

// Worst figures over the trained skews; a failed skew is only counted.
SkewSummary summarise_skews(const std::vector<SkewPoint>& points);

void write_skew_table(const std::string& path, const std::vector<SkewPoint>& points);

}  // namespace titratedstrobe
