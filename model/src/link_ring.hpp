// =============================================================================
// link_ring.hpp -- free-running and locked ring from its tables
// =============================================================================
#pragma once

#include <vector>

#include "link_tables.hpp"

namespace titratedstrobe {

// Piecewise linear through rising x, extended by the end slopes.
class LinearCurve {
public:
    LinearCurve(std::vector<double> x, std::vector<double> y);

    double operator()(double x) const;
    double slope(double x) const;

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

// Monotone piecewise cubic (Fritsch and Carlson) through rising x, extended
// by the end slopes. It keeps the monotony of its points between them.
class MonotoneCurve {
public:
    MonotoneCurve(std::vector<double> x, std::vector<double> y);

    double operator()(double x) const;

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> slope_;
};

class Ring {
public:
    explicit Ring(const CornerTables& tables);

    // free-running, injection off
    double free_mhz(double code) const { return free_mhz_(code); }

    double strobe_mhz() const { return strobe_mhz_; }
    double strobe_period_ps() const { return 1e6 / strobe_mhz_; }

    // Lock edges lie half a code outside the lowest and highest locked codes.
    // f_L is the edge's distance from the strobe on the side of the detune.
    double lock_low_mhz() const { return lock_low_mhz_; }
    double lock_high_mhz() const { return lock_high_mhz_; }
    double lock_width_mhz(double detune_mhz) const;
    bool   locks(double detune_mhz) const { return detune_mhz > lock_low_mhz_ - strobe_mhz_ && detune_mhz < lock_high_mhz_ - strobe_mhz_; }

    // f_avg = f_strobe + sign(df) sqrt(df^2 - f_L^2), unlocked only
    double beat_mhz(double detune_mhz) const;

    // Static locked phase of tap 0's sampling edge against time zero,
    // interpolated over detune between the measured codes.
    double locked_phase_ui(double detune_mhz) const { return phase_ui_(detune_mhz); }
    double phase_at_code_ui(double code) const { return locked_phase_ui(free_mhz(code) - strobe_mhz_); }
    double tap_ui(int tap) const { return tap_ui_[tap & 3]; }

    // measured rows as detune and phase, for the injection's static curve
    const std::vector<double>& phase_rows_detune_mhz() const { return row_detune_mhz_; }
    const std::vector<double>& phase_rows_ui() const { return row_phase_ui_; }

private:
    MonotoneCurve       free_mhz_;
    double              strobe_mhz_;
    double              lock_low_mhz_;
    double              lock_high_mhz_;
    std::vector<double> row_detune_mhz_;
    std::vector<double> row_phase_ui_;
    LinearCurve         phase_ui_;
    double              tap_ui_[4];
};

}  // namespace titratedstrobe
