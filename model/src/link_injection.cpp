// =============================================================================
// link_injection.cpp -- injection tracking in Adler's form
// =============================================================================
#include "link_injection.hpp"

#include <algorithm>
#include <cmath>

namespace titratedstrobe {

namespace {

// RK4 steps are kept to a fifth of the fastest relaxation time.
constexpr double step_rate_limit = 0.2;

}  // namespace

Injection::StaticCurve Injection::static_curve(const Ring& ring) {
    const std::vector<double>& detune_mhz = ring.phase_rows_detune_mhz();
    const std::vector<double>& phase_ui = ring.phase_rows_ui();

    StaticCurve curve;
    curve.orientation = phase_ui.back() > phase_ui.front() ? 1.0 : -1.0;
    curve.phase_zero_ui = ring.locked_phase_ui(0.0);

    // rows, with zero detune added so both sides' scaling meet there
    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < detune_mhz.size(); ++i) points.emplace_back(detune_mhz[i], phase_ui[i]);
    if (std::none_of(points.begin(), points.end(), [](const auto& p) { return p.first == 0.0; }))
        points.emplace_back(0.0, curve.phase_zero_ui);
    std::sort(points.begin(), points.end());

    for (const auto& [df_mhz, phase] : points) {
        curve.x.push_back(df_mhz / ring.lock_width_mhz(df_mhz));
        curve.psi_rad.push_back(pi * curve.orientation * (phase - curve.phase_zero_ui));
    }
    return curve;
}

Injection::Injection(const Ring& ring) : Injection(ring, static_curve(ring)) {}

Injection::Injection(const Ring& ring, const StaticCurve& curve)
    : ring_(ring),
      orientation_(curve.orientation),
      phase_zero_ui_(curve.phase_zero_ui),
      g_(curve.psi_rad, curve.x),
      psi_of_x_(curve.x, curve.psi_rad) {
    // fastest linear relaxation, 2 pi f_L g'(psi), over the curve
    const double f_lock_mhz = std::max(ring.lock_width_mhz(1.0), ring.lock_width_mhz(-1.0));
    double max_slope = 0.0;
    for (std::size_t i = 0; i + 1 < curve.x.size(); ++i)
        max_slope = std::max(max_slope, (curve.x[i + 1] - curve.x[i]) / (curve.psi_rad[i + 1] - curve.psi_rad[i]));
    max_rate_per_ps_ = 2.0 * pi * f_lock_mhz * 1e-6 * max_slope;
}

double Injection::static_psi_rad(double detune_mhz) const {
    return psi_of_x_(detune_mhz / ring_.lock_width_mhz(detune_mhz));
}

double Injection::dpsi_dt(double psi_rad, double detune_mhz, double strobe_slew_ui_per_ps) const {
    const double x = g(psi_rad);
    const double f_lock_mhz = ring_.lock_width_mhz(x);
    const double df_mhz = detune_mhz + orientation_ * -0.5 * strobe_slew_ui_per_ps * 1e6;
    return 2.0 * pi * 1e-6 * (df_mhz - f_lock_mhz * x);
}

void Injection::step(double dt_ps, double detune_mhz, double strobe_slew_ui_per_ps) {
    const int steps = std::max(1, static_cast<int>(std::ceil(dt_ps * max_rate_per_ps_ / step_rate_limit)));
    const double h = dt_ps / steps;
    for (int i = 0; i < steps; ++i) {
        const double k1 = dpsi_dt(psi_rad_, detune_mhz, strobe_slew_ui_per_ps);
        const double k2 = dpsi_dt(psi_rad_ + 0.5 * h * k1, detune_mhz, strobe_slew_ui_per_ps);
        const double k3 = dpsi_dt(psi_rad_ + 0.5 * h * k2, detune_mhz, strobe_slew_ui_per_ps);
        const double k4 = dpsi_dt(psi_rad_ + h * k3, detune_mhz, strobe_slew_ui_per_ps);
        psi_rad_ += h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    }
}

}  // namespace titratedstrobe
