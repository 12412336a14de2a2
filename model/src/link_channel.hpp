// =============================================================================
// link_channel.hpp -- lane patterns and channel pulse responses
// =============================================================================
#pragma once

#include <algorithm>
#include <cstddef>
#include <vector>

#include "link_tables.hpp"

namespace titratedstrobe {

// -----------------------------------------------------------------------------
// patterns
// -----------------------------------------------------------------------------

// b[n] = b[n - order] xor b[n - tap], the first `order` bits being the
// seed's bits from its top down, as the lane bench sends them.
std::vector<int> lfsr_bits(int order, int tap, unsigned seed, std::size_t count);

// One period of a maximal-length LFSR stream, read at any bit index.
class Pattern {
public:
    Pattern(int order, int tap, unsigned seed);

    int         bit(long index) const { return period_[static_cast<std::size_t>(index % length())]; }
    long        length() const { return static_cast<long>(period_.size()); }

    static Pattern victim() { return Pattern(7, 6, 0x55); }          // PRBS7, x^7 + x^6 + 1
    static Pattern aggressor_a() { return Pattern(9, 5, 0x1a5); }    // PRBS9, x^9 + x^5 + 1
    static Pattern aggressor_b() { return Pattern(11, 9, 0x5c3); }   // PRBS11, x^11 + x^9 + 1

private:
    std::vector<int> period_;
};

// -----------------------------------------------------------------------------
// channel
// -----------------------------------------------------------------------------

// v(t) = v_low + sum_k b_k p_v(t - k UI) + sum_k a_k x_a(t - k UI) + sum_k c_k x_b(t - k UI)
class Channel {
public:
    explicit Channel(const PulseTable& table);

    double ui_ps() const { return ui_ps_; }
    double v_low() const { return v_low_; }
    double vref_v() const { return vref_v_; }

    // responses to one isolated 1 bit launched at time zero
    double victim_v(double t_ps) const { return interpolate(victim_v_, t_ps); }
    double xtalk_a_v(double t_ps) const { return interpolate(xtalk_a_v_, t_ps); }
    double xtalk_b_v(double t_ps) const { return interpolate(xtalk_b_v_, t_ps); }

    // times after launch over which a bit's responses are non-zero
    double first_ps() const { return t_first_ps_; }
    double last_ps() const { return t_first_ps_ + step_ps_ * static_cast<double>(victim_v_.size() - 1); }

    // middle of the span where the victim's response is above half its
    // peak, so the bit sampled at t is round((t - cursor_ps) / UI)
    double cursor_ps() const { return cursor_ps_; }
    long   bit_at(double t_ps) const;

    // v(t) at the victim with every bit launched on its UI
    double voltage(double t_ps, const std::vector<int>& victim, const std::vector<int>& aggressor_a,
                   const std::vector<int>& aggressor_b) const;

private:
    double interpolate(const std::vector<double>& samples, double t_ps) const {
        const double x = (t_ps - t_first_ps_) * per_step_;
        if (!(x >= 0.0) || x > last_index_) return 0.0;
        const std::size_t i = std::min(static_cast<std::size_t>(x), samples.size() - 2);
        const double fraction = x - static_cast<double>(i);
        return samples[i] + fraction * (samples[i + 1] - samples[i]);
    }

    double              ui_ps_;
    double              step_ps_;
    double              t_first_ps_;
    double              v_low_;
    double              vref_v_;
    double              cursor_ps_;
    double              per_step_;
    double              last_index_;
    std::vector<double> victim_v_;
    std::vector<double> xtalk_a_v_;
    std::vector<double> xtalk_b_v_;
};

}  // namespace titratedstrobe
