// =============================================================================
// link_receiver.cpp -- far-end patterns and the nine pins' decisions
// =============================================================================
#include "link_receiver.hpp"

#include <cmath>
#include <stdexcept>

namespace titratedstrobe {

namespace {
constexpr int  word_bits = 16;
constexpr long max_span_bits = 256;
constexpr std::size_t loop_back_depth = 64;  // words held before the oldest is dropped
}  // namespace

// -----------------------------------------------------------------------------
// far end
// -----------------------------------------------------------------------------

FarEnd::FarEnd(double ui_ps, Jitter& jitter)
    : ui_ps_(ui_ps),
      jitter_(jitter),
      prbs7_(Pattern::victim()),
      aggressor_a_(Pattern::aggressor_a()),
      aggressor_b_(Pattern::aggressor_b()),
      buffer_(static_cast<std::size_t>(buffer_bits)) {}

void FarEnd::push_loop_back(const PinWord& word) {
    loop_back_.push_back(word);
    if (loop_back_.size() > loop_back_depth) loop_back_.pop_front();
}

void FarEnd::generate_through(long bit) {
    while (generated_ <= bit) {
        PinWord word{};
        if (mode_ == Mode::loop_back && !loop_back_.empty()) {
            word = loop_back_.front();
            loop_back_.pop_front();
        } else if (mode_ == Mode::align) {
            word.fill(align_word);
        }

        for (int i = 0; i < word_bits; ++i) {
            const long k = generated_ + i;
            Slot& slot = buffer_[static_cast<std::size_t>(k & (buffer_bits - 1))];
            slot.pins = 0;
            for (int pin = 0; pin < pins; ++pin) {
                const int value = mode_ == Mode::prbs7 ? prbs7_.bit(k + pin_phase_bits * pin) : (word[pin] >> i) & 1;
                slot.pins |= static_cast<std::uint16_t>(value << pin);
            }
            const double t_ps = static_cast<double>(k) * ui_ps_;
            slot.launch_ps = t_ps + jitter_.theta_ui(t_ps) * ui_ps_ + jitter_.data_rj_ps();
        }
        generated_ += word_bits;
    }
}

// -----------------------------------------------------------------------------
// receiver
// -----------------------------------------------------------------------------

Receiver::Sample Receiver::sample(double t_ps, long intended_bit, FarEnd& far_end) const {
    const Channel& channel = *channel_;
    const double ui_ps = channel.ui_ps();
    const double times_ps[3] = {t_ps - sampler_->setup_ps(), t_ps, t_ps + sampler_->hold_ps()};

    // bits whose responses can reach the three instants, with a UI to spare for jitter
    const long first = static_cast<long>(std::floor((times_ps[0] - channel.last_ps()) / ui_ps)) - 1;
    const long last = static_cast<long>(std::ceil((times_ps[2] - channel.first_ps()) / ui_ps)) + 1;
    if (last - first >= max_span_bits) throw std::runtime_error("pulse response longer than the receiver's span");
    far_end.generate_through(std::max(last, intended_bit));

    // v(t) = v_low + sum_k b_k p_v(t - t_k) + sum_k a_k x_a(t - t_k) + sum_k c_k x_b(t - t_k)
    double victim_weight[max_span_bits][3];
    std::uint16_t sent[max_span_bits];
    double v_common[3] = {channel.v_low(), channel.v_low(), channel.v_low()};
    for (long k = first; k <= last; ++k) {
        const long i = k - first;
        const bool a = far_end.aggressor_a(k);
        const bool b = far_end.aggressor_b(k);
        const double launch_ps = far_end.launch_ps(k);
        sent[i] = far_end.word_at(k);
        for (int when = 0; when < 3; ++when) {
            const double since_launch_ps = times_ps[when] - launch_ps;
            victim_weight[i][when] = channel.victim_v(since_launch_ps);
            if (a) v_common[when] += channel.xtalk_a_v(since_launch_ps);
            if (b) v_common[when] += channel.xtalk_b_v(since_launch_ps);
        }
    }

    Sample result{0, 0};
    const std::uint16_t meant = far_end.word_at(intended_bit);
    for (int pin = 0; pin < pins; ++pin) {
        double v[3] = {v_common[0], v_common[1], v_common[2]};
        for (long i = 0; i <= last - first; ++i) {
            if (!((sent[i] >> pin) & 1u)) continue;
            v[0] += victim_weight[i][0];
            v[1] += victim_weight[i][1];
            v[2] += victim_weight[i][2];
        }
        const Sampler::Decision decision = sampler_->decide(v[0], v[1], v[2]);
        const int expected = (meant >> pin) & 1;
        const int passed_on = decision.in_aperture ? 1 - expected : decision.bit;
        result.bits |= static_cast<std::uint16_t>(passed_on << pin);
        result.errors |= static_cast<std::uint16_t>((passed_on != expected) << pin);
    }
    return result;
}

}  // namespace titratedstrobe
