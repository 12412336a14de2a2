// =============================================================================
// link_skew.cpp -- strobe-to-data skew and its sweep
// =============================================================================
#include "link_skew.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace titratedstrobe {

CornerTables data_late(const CornerTables& tables, double skew_ui) {
    if (!std::isfinite(skew_ui)) throw std::invalid_argument("the skew must be a finite number of UI");
    CornerTables skewed = tables;
    for (double& phase_ui : skewed.ring_phase_ui.value) phase_ui -= skew_ui;
    return skewed;
}

std::vector<double> sweep_skews_ui(int points) {
    if (points < 1) throw std::invalid_argument("a skew sweep needs one point or more");
    std::vector<double> skews;
    for (int k = 0; k < points; ++k) skews.push_back(static_cast<double>(k) / points);
    return skews;
}

SkewPoint skew_point(double skew_ui, bool trained, int tap, int code, const SamplingMargins& margins) {
    SkewPoint point;
    point.skew_ui = skew_ui;
    point.trained = trained;
    point.tap = tap;
    point.code = code;
    point.sampling_ui = margins.sampling_ui;
    point.eye_centre_ui = margins.eye_centre_ui;
    point.window_centre_ui = margins.window_centre_ui;
    point.error_ui = circular_distance_ui(margins.sampling_ui, margins.window_centre_ui);
    point.eye_error_ui = circular_distance_ui(margins.sampling_ui, margins.eye_centre_ui);
    point.margin_left_ui = margins.margin_left_ui;
    point.margin_right_ui = margins.margin_right_ui;
    return point;
}

SkewSummary summarise_skews(const std::vector<SkewPoint>& points) {
    if (points.empty()) throw std::invalid_argument("a skew sweep with no point");
    SkewSummary summary;
    summary.points = static_cast<int>(points.size());
    const SkewPoint* worst = nullptr;
    for (const SkewPoint& point : points) {
        if (!point.trained) {
            ++summary.failures;
            continue;
        }
        summary.centring_error_ui = std::max(summary.centring_error_ui, point.error_ui);
        summary.eye_centre_error_ui = std::max(summary.eye_centre_error_ui, point.eye_error_ui);
        const bool smaller = worst && point.margin_ui() < worst->margin_ui();
        const bool tied = worst && point.margin_ui() == worst->margin_ui() && point.error_ui > worst->error_ui;
        if (!worst || smaller || tied) worst = &point;
    }
    if (worst) {
        summary.margin_ui = worst->margin_ui();
        summary.worst_skew_ui = worst->skew_ui;
    }
    return summary;
}

void write_skew_table(const std::string& path, const std::vector<SkewPoint>& points) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# written by link_model --skew-sweep: data late by skew_ui, trained from each skew\n");
    std::fprintf(file, "# error_ui from the window centre, the eye less setup and hold\n");
    std::fprintf(file, "# skew_ui tap code phase_ui window_centre_ui error_ui margin_left_ui margin_right_ui trained "
                       "eye_centre_ui\n");
    for (const SkewPoint& p : points)
        std::fprintf(file, "%.5f %d %3d %.4f %.4f %.4f %.4f %.4f %d %.4f\n", p.skew_ui, p.tap, p.code, p.sampling_ui,
                     p.window_centre_ui, p.error_ui, p.margin_left_ui, p.margin_right_ui, p.trained ? 1 : 0,
                     p.eye_centre_ui);
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": cannot write");
}

}  // namespace titratedstrobe
