// =============================================================================
// phase.cpp -- circular phase statistics and eye opening
// =============================================================================
#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <utility>

namespace titratedstrobe {

double wrap_phase(double x, double period) {
    double wrapped = std::fmod(x, period);
    if (wrapped < 0.0) wrapped += period;
    if (wrapped >= period) wrapped = 0.0;
    return wrapped;
}

PhaseSet::PhaseSet(double period) : period_(period) {
    if (!(period > 0.0)) throw std::invalid_argument("phase period must be positive");
}

// Sorted phases and the index after which the largest gap opens (the
// last index when the gap spans the wrap).
std::vector<double> PhaseSet::sorted(std::size_t& gap_after) const {
    if (phases_.empty()) throw std::runtime_error("no phases to measure");
    std::vector<double> sorted = phases_;
    std::sort(sorted.begin(), sorted.end());

    gap_after = sorted.size() - 1;
    double widest = sorted.front() + period_ - sorted.back();
    for (std::size_t i = 0; i + 1 < sorted.size(); ++i) {
        if (sorted[i + 1] - sorted[i] > widest) {
            widest = sorted[i + 1] - sorted[i];
            gap_after = i;
        }
    }
    return sorted;
}

PhaseSet::Gap PhaseSet::largest_gap() const {
    std::size_t i = 0;
    const std::vector<double> phases = sorted(i);
    const double end = i + 1 < phases.size() ? phases[i + 1] : phases.front() + period_;
    return {phases[i], end - phases[i]};
}

// The cluster is unwrapped by index, not by subtracting phases, so that
// equal phases never land a period apart through rounding.
double PhaseSet::mean() const {
    std::size_t i = 0;
    const std::vector<double> phases = sorted(i);
    double sum = 0.0;
    const bool wraps = i + 1 < phases.size();
    for (std::size_t k = 0; k < phases.size(); ++k) sum += wraps && k <= i ? phases[k] + period_ : phases[k];
    return wrap_phase(sum / static_cast<double>(phases.size()), period_);
}

ReferenceEdges::ReferenceEdges(std::vector<double> edges_s) : edges_s_(std::move(edges_s)) {
    if (edges_s_.size() < 2) throw std::runtime_error("reference clock has fewer than two rising edges");
    std::vector<double> intervals;
    for (std::size_t i = 1; i < edges_s_.size(); ++i) intervals.push_back(edges_s_[i] - edges_s_[i - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    period_s_ = intervals[intervals.size() / 2];
}

bool ReferenceEdges::since_edge(double t_s, double& elapsed_s) const {
    auto after = std::upper_bound(edges_s_.begin(), edges_s_.end(), t_s);
    if (after == edges_s_.begin()) return false;
    elapsed_s = t_s - *(after - 1);
    return elapsed_s <= 1.5 * period_s_;
}

Eye::Eye(const PhaseSet& crossings_ui) {
    if (crossings_ui.period() != 1.0) throw std::invalid_argument("eye crossings must be folded onto 1 UI");
    const PhaseSet::Gap gap = crossings_ui.largest_gap();
    left_ui_ = gap.start;
    width_ui_ = gap.width;
}

double Eye::offset_ui(double clock_ui) const {
    return wrap_phase(clock_ui - centre_ui() + 0.5, 1.0) - 0.5;
}

double Eye::margin_left_ui(double clock_ui) const { return width_ui_ / 2.0 + offset_ui(clock_ui); }

double Eye::margin_right_ui(double clock_ui) const { return width_ui_ / 2.0 - offset_ui(clock_ui); }

}  // namespace titratedstrobe
