// =============================================================================
// link_sampler.cpp -- sampler decision with its aperture as a dead band
// =============================================================================
#include "link_sampler.hpp"

namespace titratedstrobe {

Sampler::Sampler(double vref_v, double offset_mv, double setup_ps, double hold_ps)
    : threshold_v_(vref_v + offset_mv * 1e-3), setup_ps_(setup_ps), hold_ps_(hold_ps) {}

Sampler::Sampler(const CornerTables& tables)
    : Sampler(tables.pulse.vref_v, tables.offset_mv, tables.setup_ps, tables.hold_ps) {}

Sampler::Decision Sampler::decide(double early_v, double v, double late_v) const {
    const bool early = early_v > threshold_v_;
    const bool now = v > threshold_v_;
    const bool late = late_v > threshold_v_;
    return {now ? 1 : 0, early != now || late != now};
}

}  // namespace titratedstrobe
