// =============================================================================
// link_channel.cpp -- lane patterns and channel pulse responses
// =============================================================================
#include "link_channel.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace titratedstrobe {

namespace {
constexpr double quiet_v = 1e-6;
}

// -----------------------------------------------------------------------------
// patterns
// -----------------------------------------------------------------------------

std::vector<int> lfsr_bits(int order, int tap, unsigned seed, std::size_t count) {
    if (order < 2 || order > 31 || tap < 1 || tap >= order) throw std::invalid_argument("bad LFSR taps");
    if (seed == 0 || seed >= (1u << order)) throw std::invalid_argument("LFSR seed must be a nonzero word");

    std::vector<int> bits;
    for (int i = 0; i < order; ++i) bits.push_back(static_cast<int>((seed >> (order - 1 - i)) & 1u));
    while (bits.size() < count) {
        const std::size_t n = bits.size();
        bits.push_back(bits[n - static_cast<std::size_t>(order)] ^ bits[n - static_cast<std::size_t>(tap)]);
    }
    bits.resize(count);
    return bits;
}

Pattern::Pattern(int order, int tap, unsigned seed) : period_(lfsr_bits(order, tap, seed, (1u << order) - 1u)) {}

// -----------------------------------------------------------------------------
// channel
// -----------------------------------------------------------------------------

Channel::Channel(const PulseTable& table)
    : ui_ps_(table.ui_ps),
      step_ps_(table.step_ps),
      t_first_ps_(table.t_first_ps),
      v_low_(table.v_low),
      vref_v_(table.vref_v),
      victim_v_(table.victim_v),
      xtalk_a_v_(table.xtalk_a_v),
      xtalk_b_v_(table.xtalk_b_v) {
    // Samples where all three responses are below a microvolt are cut from
    // both ends, so every decision sums over fewer bits.
    auto quiet = [&](std::size_t i) {
        return std::fabs(victim_v_[i]) < quiet_v && std::fabs(xtalk_a_v_[i]) < quiet_v && std::fabs(xtalk_b_v_[i]) < quiet_v;
    };
    std::size_t begin = 0;
    std::size_t end = victim_v_.size();
    while (end - begin > 2 && quiet(begin)) ++begin;
    while (end - begin > 2 && quiet(end - 1)) --end;
    for (std::vector<double>* samples : {&victim_v_, &xtalk_a_v_, &xtalk_b_v_})
        *samples = std::vector<double>(samples->begin() + static_cast<long>(begin), samples->begin() + static_cast<long>(end));
    t_first_ps_ += step_ps_ * static_cast<double>(begin);
    per_step_ = 1.0 / step_ps_;
    last_index_ = static_cast<double>(victim_v_.size() - 1);

    // half-height span of the victim's cursor
    const auto peak = std::max_element(victim_v_.begin(), victim_v_.end());
    if (*peak <= 0.0) throw TableError("pulse response has no positive peak");
    const double half = *peak / 2.0;
    std::size_t rise = static_cast<std::size_t>(peak - victim_v_.begin());
    std::size_t fall = rise;
    while (rise > 0 && victim_v_[rise - 1] > half) --rise;
    while (fall + 1 < victim_v_.size() && victim_v_[fall + 1] > half) ++fall;
    cursor_ps_ = t_first_ps_ + step_ps_ * (static_cast<double>(rise + fall) / 2.0);
}

long Channel::bit_at(double t_ps) const { return std::lround((t_ps - cursor_ps_) / ui_ps_); }

double Channel::voltage(double t_ps, const std::vector<int>& victim, const std::vector<int>& aggressor_a,
                        const std::vector<int>& aggressor_b) const {
    const long first = std::max(0L, static_cast<long>(std::floor((t_ps - last_ps()) / ui_ps_)));
    const long last = static_cast<long>(std::ceil((t_ps - first_ps()) / ui_ps_));

    double v = v_low_;
    for (long k = first; k <= last; ++k) {
        const double since_launch_ps = t_ps - static_cast<double>(k) * ui_ps_;
        const std::size_t i = static_cast<std::size_t>(k);
        if (i < victim.size() && victim[i]) v += victim_v(since_launch_ps);
        if (i < aggressor_a.size() && aggressor_a[i]) v += xtalk_a_v(since_launch_ps);
        if (i < aggressor_b.size() && aggressor_b[i]) v += xtalk_b_v(since_launch_ps);
    }
    return v;
}

}  // namespace titratedstrobe
