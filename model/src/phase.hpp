// =============================================================================
// phase.hpp -- circular phase statistics and eye opening
// =============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace titratedstrobe {

// x wrapped into [0, period)
double wrap_phase(double x, double period);

// Phases on a circle of the given period (ps, UI or any unit).
class PhaseSet {
public:
    struct Gap {
        double start;  // phase where the empty arc begins
        double width;
    };

    explicit PhaseSet(double period);

    void        add(double phase) { phases_.push_back(wrap_phase(phase, period_)); }
    std::size_t size() const { return phases_.size(); }
    double      period() const { return period_; }

    Gap    largest_gap() const;
    double spread() const { return period_ - largest_gap().width; }

    // Arithmetic mean after unwrapping at the largest gap, in [0, period).
    double mean() const;

private:
    std::vector<double> sorted(std::size_t& gap_after) const;

    double              period_;
    std::vector<double> phases_;
};

// Rising edges of a reference clock, used as time zero for phases.
class ReferenceEdges {
public:
    explicit ReferenceEdges(std::vector<double> edges_s);

    double period_s() const { return period_s_; }

    // Time since the latest edge at or before t. False when no edge lies
    // before t or the last one is over 1.5 periods old (a missing edge).
    bool since_edge(double t_s, double& elapsed_s) const;

private:
    std::vector<double> edges_s_;
    double              period_s_;
};

// Eye opening from data crossing phases folded onto one UI.
class Eye {
public:
    explicit Eye(const PhaseSet& crossings_ui);

    double spread_ui() const { return 1.0 - width_ui_; }
    double width_ui() const { return width_ui_; }
    double left_ui() const { return left_ui_; }
    double centre_ui() const { return wrap_phase(left_ui_ + width_ui_ / 2.0, 1.0); }

    // Negative when the clock sits in the crossing region on that side.
    double margin_left_ui(double clock_ui) const;
    double margin_right_ui(double clock_ui) const;

private:
    double offset_ui(double clock_ui) const;

    double left_ui_;
    double width_ui_;
};

}  // namespace titratedstrobe
