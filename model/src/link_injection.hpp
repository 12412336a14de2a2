// =============================================================================
// link_injection.hpp -- injection tracking in Adler's form
// =============================================================================
#pragma once

#include <vector>

#include "link_ring.hpp"

namespace titratedstrobe {

// d(psi)/dt = 2 pi (df - f_L g(psi)), with psi the ring's lead over the
// injected strobe and g the measured static curve normalised to the lock
// range in place of sin psi. A strobe whose edges lag by theta(t) UI has
// df = f_free - f_strobe + theta'/2 (two UI a cycle).
class Injection {
public:
    explicit Injection(const Ring& ring);

    // normalised detune df / f_L that holds psi
    double g(double psi_rad) const { return g_(psi_rad); }
    double static_psi_rad(double detune_mhz) const;

    void   settle(double detune_mhz) { psi_rad_ = static_psi_rad(detune_mhz); }
    void   step(double dt_ps, double detune_mhz, double strobe_slew_ui_per_ps);
    double psi_rad() const { return psi_rad_; }

    // tap 0's sampling edge against the strobe edge that injects it
    double phase_ui() const { return phase_zero_ui_ + psi_rad_ / (pi * orientation_); }

    static constexpr double pi = 3.14159265358979323846;

private:
    struct StaticCurve {
        double              orientation;
        double              phase_zero_ui;
        std::vector<double> psi_rad;
        std::vector<double> x;
    };
    static StaticCurve static_curve(const Ring& ring);
    Injection(const Ring& ring, const StaticCurve& curve);

    double dpsi_dt(double psi_rad, double detune_mhz, double strobe_slew_ui_per_ps) const;

    const Ring& ring_;
    double      orientation_;    // +1 when the table's phase rises with detune
    double      phase_zero_ui_;  // static phase at zero detune
    LinearCurve g_;              // psi -> df / f_L
    LinearCurve psi_of_x_;       // df / f_L -> psi
    double      max_rate_per_ps_;
    double      psi_rad_ = 0.0;
};

}  // namespace titratedstrobe
