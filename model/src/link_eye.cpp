// =============================================================================
// link_eye.cpp -- eye and margins at the sampler input
// =============================================================================
#include "link_eye.hpp"

#include <cmath>
#include <stdexcept>

namespace titratedstrobe {

namespace {
constexpr int points_per_ui = 128;
}

Eye victim_eye(const Channel& channel, const Sampler& sampler, long bits) {
    const long settle_bits = static_cast<long>(std::ceil(channel.last_ps() / channel.ui_ps())) + 1;
    if (bits < 2 * settle_bits) throw std::invalid_argument("too few bits for the eye");

    const std::vector<int> victim = lfsr_bits(7, 6, 0x55, static_cast<std::size_t>(bits));
    const std::vector<int> aggressor_a = lfsr_bits(9, 5, 0x1a5, static_cast<std::size_t>(bits));
    const std::vector<int> aggressor_b = lfsr_bits(11, 9, 0x5c3, static_cast<std::size_t>(bits));

    // threshold crossings on a fine grid, interpolated
    PhaseSet crossings(1.0);
    const double step_ps = channel.ui_ps() / points_per_ui;
    const double start_ps = static_cast<double>(settle_bits) * channel.ui_ps();
    const double stop_ps = static_cast<double>(bits) * channel.ui_ps();
    double t_before = start_ps;
    double before = channel.voltage(t_before, victim, aggressor_a, aggressor_b) - sampler.threshold_v();
    for (double t_ps = start_ps + step_ps; t_ps <= stop_ps; t_ps += step_ps) {
        const double now = channel.voltage(t_ps, victim, aggressor_a, aggressor_b) - sampler.threshold_v();
        if ((before > 0.0) != (now > 0.0)) {
            const double t_cross = t_before + step_ps * before / (before - now);
            crossings.add(t_cross / channel.ui_ps());
        }
        t_before = t_ps;
        before = now;
    }
    if (crossings.size() == 0) throw std::runtime_error("the victim never crosses the sampler threshold");
    return Eye(crossings);
}

SamplingMargins sampling_margins(const Eye& eye, const Sampler& sampler, double ui_ps, double sampling_ui) {
    const double setup_ui = sampler.setup_ps() / ui_ps;
    const double hold_ui = sampler.hold_ps() / ui_ps;

    SamplingMargins margins;
    margins.eye_width_ui = eye.width_ui();
    margins.eye_centre_ui = eye.centre_ui();
    margins.window_centre_ui = wrap_phase(eye.left_ui() + setup_ui + (eye.width_ui() - setup_ui - hold_ui) / 2.0, 1.0);
    margins.sampling_ui = wrap_phase(sampling_ui, 1.0);
    margins.margin_left_ui = eye.margin_left_ui(margins.sampling_ui) - setup_ui;
    margins.margin_right_ui = eye.margin_right_ui(margins.sampling_ui) - hold_ui;
    return margins;
}

double circular_distance_ui(double a_ui, double b_ui) { return std::fabs(wrap_phase(a_ui - b_ui + 0.5, 1.0) - 0.5); }

}  // namespace titratedstrobe
