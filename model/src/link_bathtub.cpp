// =============================================================================
// link_bathtub.cpp -- sampling offset scan about the trained point
// =============================================================================
#include "link_bathtub.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "link_clock.hpp"
#include "link_eye.hpp"
#include "link_receiver.hpp"

namespace titratedstrobe {

namespace {

constexpr double ln_10 = 2.30258509299404568402;
constexpr double ln_sqrt_two_pi = 0.91893853320467274178;
constexpr double series_from = 30.0;  // erfc is still far from underflow here

}  // namespace

// -----------------------------------------------------------------------------
// estimate
// -----------------------------------------------------------------------------

// Above series_from the asymptotic series of Mills' ratio, whose next term
// is below 2e-12 of the sum there.
double log10_gaussian_tail(double x) {
    if (std::isnan(x)) throw std::invalid_argument("Gaussian tail of NaN");
    if (x < series_from) return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    const double u = 1.0 / (x * x);
    const double series = 1.0 - u * (1.0 - 3.0 * u * (1.0 - 5.0 * u * (1.0 - 7.0 * u)));
    return (-0.5 * x * x - std::log(x) - ln_sqrt_two_pi + std::log(series)) / ln_10;
}

BathtubEstimate::BathtubEstimate(double margin_left_ui, double margin_right_ui, double tracking_early_ui,
                                 double tracking_late_ui, double sigma_ui, double transition_density)
    : margin_left_ui_(margin_left_ui),
      margin_right_ui_(margin_right_ui),
      tracking_early_ui_(tracking_early_ui),
      tracking_late_ui_(tracking_late_ui),
      sigma_ui_(sigma_ui),
      transition_density_(transition_density) {
    if (!(sigma_ui > 0.0)) throw std::invalid_argument("the bathtub estimate needs random jitter above zero");
    if (tracking_early_ui > tracking_late_ui) throw std::invalid_argument("tracking extremes in the wrong order");
    if (!(transition_density > 0.0 && transition_density <= 1.0)) throw std::invalid_argument("transition density outside (0, 1]");
}

double BathtubEstimate::log10_ber(double offset_ui) const {
    const double left = log10_gaussian_tail(distance_left_ui(offset_ui) / sigma_ui_);
    const double right = log10_gaussian_tail(distance_right_ui(offset_ui) / sigma_ui_);
    const double larger = std::max(left, right);
    const double smaller = std::min(left, right);
    return std::log10(transition_density_) + larger + std::log10(1.0 + std::pow(10.0, smaller - larger));
}

double transition_density(const Pattern& pattern) {
    long transitions = 0;
    for (long k = 0; k < pattern.length(); ++k) transitions += pattern.bit(k) != pattern.bit(k + 1);
    return static_cast<double>(transitions) / static_cast<double>(pattern.length());
}

// -----------------------------------------------------------------------------
// scan
// -----------------------------------------------------------------------------

namespace {

struct StepCount {
    long   bits = 0;
    long   errors = 0;
    double tracking_early_ui = std::numeric_limits<double>::infinity();
    double tracking_late_ui = -std::numeric_limits<double>::infinity();
};

// One step of the scan, as the harness samples the victim in its jitter
// run, with the offset added to the sampling instant alone: the bit meant
// at each instant is still the one of the trained point.
StepCount count_step(const Ring& ring, const Channel& channel, const Sampler& sampler, int tap, int code,
                     double offset_ui, const BathtubSettings& settings) {
    Jitter jitter(settings.sj_ui, settings.sj_mhz, settings.rj_ps, settings.seed);
    RingClock clock(ring, jitter);
    clock.set_code(code);
    clock.set_injection(true);
    FarEnd far_end(channel.ui_ps(), jitter);
    far_end.set_mode(FarEnd::Mode::prbs7);
    const Receiver receiver(channel, sampler);

    const double ui_ps = channel.ui_ps();
    const double strobe_period_ps = ring.strobe_period_ps();
    const double static_ui = ring.phase_at_code_ui(code);

    StepCount count;
    for (long cycle = 0; count.bits < settings.bits_a_step; ++cycle) {
        const RingClock::Edge edge = clock.next_edge();
        if (clock.state() != RingClock::State::locked) throw std::runtime_error("the ring does not lock at the trained code");
        const double phase_ui = clock.injection().phase_ui();
        const long strobe_edge = std::lround((edge.time_ps - phase_ui * ui_ps) / strobe_period_ps);
        const double strobe_theta_ui = jitter.theta_ui(static_cast<double>(strobe_edge) * strobe_period_ps);

        const double a_ps = edge.time_ps + ring.tap_ui(tap) * ui_ps;
        for (double nominal_ps : {a_ps, a_ps + edge.period_ps / 2.0}) {
            const double t_ps = nominal_ps + offset_ui * ui_ps + jitter.strobe_rj_ps();
            const long intended = channel.bit_at(nominal_ps - jitter.theta_ui(nominal_ps) * ui_ps);
            const Receiver::Sample sample = receiver.sample(t_ps, intended, far_end);
            if (cycle < settings.settle_cycles || count.bits >= settings.bits_a_step) continue;

            // sampling edge against the launch of the bit it is meant for
            const double launch_theta_ui = jitter.theta_ui(static_cast<double>(intended) * ui_ps);
            const double tracking_ui = strobe_theta_ui + phase_ui - static_ui - launch_theta_ui;
            count.tracking_early_ui = std::min(count.tracking_early_ui, tracking_ui);
            count.tracking_late_ui = std::max(count.tracking_late_ui, tracking_ui);
            ++count.bits;
            count.errors += sample.errors & 1u;
        }
    }
    return count;
}

}  // namespace

Bathtub scan_bathtub(const Ring& ring, const Channel& channel, const Sampler& sampler, int tap, int code,
                     const BathtubSettings& settings) {
    if (settings.bits_a_step < 1) throw std::invalid_argument("bathtub bits a step must be positive");
    if (settings.steps < 3 || settings.steps % 2 == 0) throw std::invalid_argument("bathtub steps must be odd, at least 3");
    if (!(settings.step_ui > 0.0)) throw std::invalid_argument("bathtub step must be positive");
    if (!(settings.rj_ps > 0.0)) throw std::invalid_argument("the bathtub estimate needs random jitter above zero");

    Bathtub bathtub;
    bathtub.tap = tap;
    bathtub.code = code;
    const Eye eye = victim_eye(channel, sampler, settings.eye_bits);
    const SamplingMargins margins =
        sampling_margins(eye, sampler, channel.ui_ps(), ring.phase_at_code_ui(code) + ring.tap_ui(tap));
    bathtub.sampling_ui = margins.sampling_ui;
    bathtub.margin_left_ui = margins.margin_left_ui;
    bathtub.margin_right_ui = margins.margin_right_ui;
    bathtub.sigma_ui = std::sqrt(2.0) * settings.rj_ps / channel.ui_ps();
    bathtub.transition_density = transition_density(Pattern::victim());

    // counts
    const int middle = settings.steps / 2;
    bathtub.tracking_early_ui = std::numeric_limits<double>::infinity();
    bathtub.tracking_late_ui = -std::numeric_limits<double>::infinity();
    for (int step = 0; step < settings.steps; ++step) {
        const double offset_ui = (step - middle) * settings.step_ui;
        const StepCount count = count_step(ring, channel, sampler, tap, code, offset_ui, settings);
        bathtub.tracking_early_ui = std::min(bathtub.tracking_early_ui, count.tracking_early_ui);
        bathtub.tracking_late_ui = std::max(bathtub.tracking_late_ui, count.tracking_late_ui);
        bathtub.points.push_back({offset_ui, count.bits, count.errors, 0.0});
    }

    // estimate
    const BathtubEstimate estimate(bathtub.margin_left_ui, bathtub.margin_right_ui, bathtub.tracking_early_ui,
                                   bathtub.tracking_late_ui, bathtub.sigma_ui, bathtub.transition_density);
    for (BathtubPoint& point : bathtub.points) point.log10_ber = estimate.log10_ber(point.offset_ui);

    // error-free run through offset zero
    bathtub.open_ui = 0.0;
    if (bathtub.points[middle].errors == 0) {
        int first = middle;
        int last = middle;
        while (first > 0 && bathtub.points[first - 1].errors == 0) --first;
        while (last + 1 < settings.steps && bathtub.points[last + 1].errors == 0) ++last;
        bathtub.open_ui = (last - first) * settings.step_ui;
    }
    return bathtub;
}

void write_bathtub(const std::string& path, const Bathtub& bathtub, const BathtubSettings& settings) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# sampling instant moved about the trained point, victim errors counted in the model\n");
    std::fprintf(file, "# and the bit-error ratio estimated from random jitter about the eye edges\n");
    std::fprintf(file, "tap = %d\ncode = %d\n", bathtub.tap, bathtub.code);
    std::fprintf(file, "sampling_ui = %.6f\n", bathtub.sampling_ui);
    std::fprintf(file, "margin_left_ui = %.6f\nmargin_right_ui = %.6f\n", bathtub.margin_left_ui, bathtub.margin_right_ui);
    std::fprintf(file, "tracking_early_ui = %.6f\ntracking_late_ui = %.6f\n", bathtub.tracking_early_ui,
                 bathtub.tracking_late_ui);
    std::fprintf(file, "sigma_ui = %.6f\ntransition_density = %.6f\n", bathtub.sigma_ui, bathtub.transition_density);
    std::fprintf(file, "sj_ui = %g\nsj_mhz = %g\nrj_ps = %g\nseed = %llu\n", settings.sj_ui, settings.sj_mhz,
                 settings.rj_ps, settings.seed);
    std::fprintf(file, "bits_a_step = %ld\n", settings.bits_a_step);
    std::fprintf(file, "bathtub_open_ui = %.4f\n", bathtub.open_ui);
    std::fprintf(file, "# offset_ui bits errors log10_ber\n");
    for (const BathtubPoint& point : bathtub.points)
        std::fprintf(file, "%+.4f %ld %ld %.4f\n", point.offset_ui, point.bits, point.errors, point.log10_ber);
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": cannot write");
}

}  // namespace titratedstrobe
