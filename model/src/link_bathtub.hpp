// =============================================================================
// link_bathtub.hpp -- sampling offset scan about the trained point
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "link_channel.hpp"
#include "link_ring.hpp"
#include "link_sampler.hpp"

namespace titratedstrobe {

// log10 Q(x), Q(x) = P(N(0, 1) > x), finite far beyond double's range
double log10_gaussian_tail(double x);

// BER(x) = rho (Q(d_left(x) / sigma) + Q(d_right(x) / sigma))
//   d_left(x)  = margin_left + x + tracking_early
//   d_right(x) = margin_right - x - tracking_late
// The margins run from the static sampling edge to the eye's innermost
// crossings, less setup on the left and hold on the right. The tracking
// terms are the extremes of the sampling edge against the data under
// sinusoidal jitter (early negative). sigma is the strobe's and the data's
// random jitter combined, and rho the pattern's transition density. Every
// transition is taken at the worst edge, so this bounds the rate from above.
class BathtubEstimate {
public:
    BathtubEstimate(double margin_left_ui, double margin_right_ui, double tracking_early_ui,
                    double tracking_late_ui, double sigma_ui, double transition_density);

    double distance_left_ui(double offset_ui) const { return margin_left_ui_ + offset_ui + tracking_early_ui_; }
    double distance_right_ui(double offset_ui) const { return margin_right_ui_ - offset_ui - tracking_late_ui_; }
    double log10_ber(double offset_ui) const;

private:
    double margin_left_ui_;
    double margin_right_ui_;
    double tracking_early_ui_;
    double tracking_late_ui_;
    double sigma_ui_;
    double transition_density_;
};

// transitions a bit over one period of a pattern
double transition_density(const Pattern& pattern);

struct BathtubSettings {
    double             sj_ui = 0.15;
    double             sj_mhz = 5.0;
    double             rj_ps = 3.0;
    unsigned long long seed = 1;
    long               bits_a_step = 20000;
    int                steps = 101;          // odd, offset zero in the middle
    double             step_ui = 0.01;
    long               eye_bits = 4096;
    long               settle_cycles = 512;  // ring cycles before counting
};

struct BathtubPoint {
    double offset_ui;
    long   bits;
    long   errors;
    double log10_ber;  // estimate
};

struct Bathtub {
    int    tap;
    int    code;
    double sampling_ui;
    double margin_left_ui;
    double margin_right_ui;
    double tracking_early_ui;
    double tracking_late_ui;
    double sigma_ui;
    double transition_density;
    double open_ui;  // error-free span of offsets about zero
    std::vector<BathtubPoint> points;
};

// Victim errors with the sampling instant moved by each offset and nothing
// else changed: ring locked at (tap, code), PRBS7 victim, both aggressors,
// jitter from the same seed at every step.
Bathtub scan_bathtub(const Ring& ring, const Channel& channel, const Sampler& sampler, int tap, int code,
                     const BathtubSettings& settings);

void write_bathtub(const std::string& path, const Bathtub& bathtub, const BathtubSettings& settings);

}  // namespace titratedstrobe
