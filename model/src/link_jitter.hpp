// =============================================================================
// link_jitter.hpp -- sinusoidal and random jitter of strobe and data
// =============================================================================
#pragma once

#include <random>

namespace titratedstrobe {

// Sinusoidal jitter theta(t) = A sin(2 pi f (t - t_start)) from t_start on is
// common to strobe and data (edges later for positive theta). It starts at
// zero phase, so switching it on moves no edge. Random jitter is drawn
// independently for every data launch and every sampling edge from one
// seeded generator.
class Jitter {
public:
    Jitter(double sj_ui, double sj_mhz, double rj_ps, unsigned long long seed, double start_ps = 0.0);

    static Jitter none() { return Jitter(0.0, 1.0, 0.0, 1); }

    double sj_ui() const { return sj_ui_; }
    double sj_mhz() const { return sj_mhz_; }
    double rj_ps() const { return rj_ps_; }

    double theta_ui(double t_ps) const;
    double theta_slew_ui_per_ps(double t_ps) const;

    double data_rj_ps() { return rj_ps_ > 0.0 ? rj_ps_ * normal_(generator_) : 0.0; }
    double strobe_rj_ps() { return rj_ps_ > 0.0 ? rj_ps_ * normal_(generator_) : 0.0; }

private:
    double                           sj_ui_;
    double                           sj_mhz_;
    double                           rj_ps_;
    double                           start_ps_;
    std::mt19937_64                  generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

}  // namespace titratedstrobe
