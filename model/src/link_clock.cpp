// =============================================================================
// link_clock.cpp -- strobe and ring edges in time
// =============================================================================
#include "link_clock.hpp"

#include <cmath>
#include <stdexcept>

namespace titratedstrobe {

RingClock::RingClock(const Ring& ring, const Jitter& jitter)
    : ring_(&ring), jitter_(jitter), injection_state_(std::make_unique<Injection>(ring)) {}

void RingClock::use_ring(const Ring& ring) {
    ring_ = &ring;
    injection_state_ = std::make_unique<Injection>(ring);
    if (state_ == State::locked) injection_state_->settle(detune_mhz());
}

double RingClock::strobe_edge_ps(long n) const {
    const double period_ps = ring_->strobe_period_ps();
    const double t_ps = static_cast<double>(n) * period_ps;
    return t_ps + jitter_.theta_ui(t_ps) * period_ps / 2.0;
}

RingClock::Edge RingClock::next_edge() {
    if (!running_) throw std::logic_error("edge asked of a stopped ring");
    const double strobe_period_ps = ring_->strobe_period_ps();
    const double ui_ps = strobe_period_ps / 2.0;
    const double df_mhz = detune_mhz();
    const bool injected = injection_ && strobe_running_;

    Edge edge;
    if (injected && ring_->locks(df_mhz)) {
        long n = cycle_ + strobe_offset_;
        if (state_ != State::locked) {
            // pull-in: the strobe edge whose locked ring edge follows the last one
            injection_state_->settle(df_mhz);
            n = static_cast<long>(std::floor((last_edge_ps_ - injection_state_->phase_ui() * ui_ps) / strobe_period_ps));
            while (strobe_edge_ps(n) + injection_state_->phase_ui() * ui_ps <= last_edge_ps_ + strobe_period_ps / 2.0)
                ++n;
            strobe_offset_ = n - cycle_;
            state_ = State::locked;
        } else {
            const double t_ps = static_cast<double>(n) * strobe_period_ps;
            injection_state_->step(strobe_period_ps, df_mhz, jitter_.theta_slew_ui_per_ps(t_ps));
        }
        edge.time_ps = strobe_edge_ps(n) + injection_state_->phase_ui() * ui_ps;
        edge.period_ps = strobe_period_ps;
    } else {
        const double f_mhz = injected ? ring_->beat_mhz(df_mhz) : frequency_scale_ * ring_->free_mhz(code_);
        state_ = injected ? State::beating : State::free_running;
        edge.period_ps = 1e6 / f_mhz;
        edge.time_ps = last_edge_ps_ + edge.period_ps;
    }

    last_edge_ps_ = edge.time_ps;
    ++cycle_;
    return edge;
}

}  // namespace titratedstrobe
