// =============================================================================
// link_clock.hpp -- strobe and ring edges in time
// =============================================================================
#pragma once

#include <memory>

#include "link_injection.hpp"
#include "link_jitter.hpp"
#include "link_ring.hpp"

namespace titratedstrobe {

// Strobe edge n lies at n T_strobe + theta(n T_strobe) UI. The ring runs
// free at f(code) with injection off, follows the strobe through Adler's
// form inside the lock range, and beats at f_avg outside it.
class RingClock {
public:
    enum class State { free_running, locked, beating, stopped };

    RingClock(const Ring& ring, const Jitter& jitter);

    // tables of a drift case, from the next edge on
    void use_ring(const Ring& ring);

    void set_code(int code) { code_ = code; }
    void set_injection(bool on) { injection_ = on; }
    void set_strobe(bool running) { strobe_running_ = running; }
    void set_running(bool running) { running_ = running; }
    void set_frequency_scale(double scale) { frequency_scale_ = scale; }

    // The ring drops one cycle against the strobe: every later edge lines up
    // with one strobe edge further on.
    void slip_cycle() { ++strobe_offset_; }

    double strobe_edge_ps(long n) const;
    double detune_mhz() const { return frequency_scale_ * ring_->free_mhz(code_) - ring_->strobe_mhz(); }

    // Tap 0's sampling edge of the next ring cycle and the cycle's length.
    // Never called while stopped.
    struct Edge {
        double time_ps;
        double period_ps;
    };
    Edge  next_edge();
    State state() const { return running_ ? state_ : State::stopped; }
    bool  running() const { return running_; }
    bool  strobe_running() const { return strobe_running_; }
    const Ring& ring() const { return *ring_; }
    const Injection& injection() const { return *injection_state_; }

private:
    const Ring*                ring_;
    const Jitter&              jitter_;
    std::unique_ptr<Injection> injection_state_;

    int    code_ = 0;
    bool   injection_ = false;
    bool   strobe_running_ = true;
    bool   running_ = true;
    double frequency_scale_ = 1.0;

    State  state_ = State::free_running;
    long   cycle_ = 0;
    long   strobe_offset_ = 0;  // strobe edge of ring cycle r is r + offset
    double last_edge_ps_ = 0.0;
};

}  // namespace titratedstrobe
