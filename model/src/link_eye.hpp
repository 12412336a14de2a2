// =============================================================================
// link_eye.hpp -- eye and margins at the sampler input
// =============================================================================
#pragma once

#include "link_channel.hpp"
#include "link_sampler.hpp"
#include "phase.hpp"

namespace titratedstrobe {

struct SamplingMargins {
    double eye_width_ui;
    double eye_centre_ui;
    double window_centre_ui;  // middle between the eye edges less setup and hold
    double sampling_ui;
    double margin_left_ui;    // less setup
    double margin_right_ui;   // less hold
};

// Crossings of the sampler threshold by the victim with both aggressors,
// all three sending the lane's patterns from bit 0, folded onto one UI.
Eye victim_eye(const Channel& channel, const Sampler& sampler, long bits);

// sampling_ui is the sampling edge against time zero; only its value
// modulo 1 UI matters, because sampler B fires one UI after sampler A.
SamplingMargins sampling_margins(const Eye& eye, const Sampler& sampler, double ui_ps, double sampling_ui);

// distance on the 1 UI circle, 0 to 0.5
double circular_distance_ui(double a_ui, double b_ui);

}  // namespace titratedstrobe
