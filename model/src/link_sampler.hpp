// =============================================================================
// link_sampler.hpp -- sampler decision with its aperture as a dead band
// =============================================================================
#pragma once

#include "link_tables.hpp"

namespace titratedstrobe {

// Decides on v(t_s) - vref - offset. A data crossing between t_s - setup and
// t_s + hold falls in the aperture and is taken as a wrong decision.
class Sampler {
public:
    Sampler(double vref_v, double offset_mv, double setup_ps, double hold_ps);
    explicit Sampler(const CornerTables& tables);

    double threshold_v() const { return threshold_v_; }
    double setup_ps() const { return setup_ps_; }
    double hold_ps() const { return hold_ps_; }

    struct Decision {
        int  bit;
        bool in_aperture;
    };

    // the input at t_s - setup, t_s and t_s + hold
    Decision decide(double early_v, double v, double late_v) const;

private:
    double threshold_v_;
    double setup_ps_;
    double hold_ps_;
};

}  // namespace titratedstrobe
