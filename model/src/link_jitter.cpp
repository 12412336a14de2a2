// =============================================================================
// link_jitter.cpp -- sinusoidal and random jitter of strobe and data
// =============================================================================
#include "link_jitter.hpp"

#include <cmath>
#include <stdexcept>

namespace titratedstrobe {

namespace {
constexpr double two_pi = 6.28318530717958647692;
}

Jitter::Jitter(double sj_ui, double sj_mhz, double rj_ps, unsigned long long seed, double start_ps)
    : sj_ui_(sj_ui), sj_mhz_(sj_mhz), rj_ps_(rj_ps), start_ps_(start_ps), generator_(seed) {
    if (sj_ui < 0.0 || rj_ps < 0.0 || !(sj_mhz > 0.0))
        throw std::invalid_argument("jitter amplitudes must not be negative and its frequency must be positive");
}

double Jitter::theta_ui(double t_ps) const {
    return t_ps < start_ps_ ? 0.0 : sj_ui_ * std::sin(two_pi * sj_mhz_ * 1e-6 * (t_ps - start_ps_));
}

double Jitter::theta_slew_ui_per_ps(double t_ps) const {
    const double w_per_ps = two_pi * sj_mhz_ * 1e-6;
    return t_ps < start_ps_ ? 0.0 : sj_ui_ * w_per_ps * std::cos(w_per_ps * (t_ps - start_ps_));
}

}  // namespace titratedstrobe
