// =============================================================================
// link_receiver.hpp -- far-end patterns and the nine pins' decisions
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <vector>

#include "link_channel.hpp"
#include "link_jitter.hpp"
#include "link_sampler.hpp"

namespace titratedstrobe {

constexpr int pins = 9;  // eight data pins and DBI
using PinWord = std::array<std::uint16_t, pins>;

// The far end sends whole 16-bit words from bit 0 on, each pin its own
// PRBS7 phase, the alignment word, or the words looped back from tx_word.
// Pin 0 is the victim and sends the lane's PRBS7 from its seed.
class FarEnd {
public:
    enum class Mode { loop_back, prbs7, align };
    static constexpr std::uint16_t align_word = 0xc5a3;

    FarEnd(double ui_ps, Jitter& jitter);

    void set_mode(Mode mode) { mode_ = mode; }
    Mode mode() const { return mode_; }
    void push_loop_back(const PinWord& word);

    void   generate_through(long bit);
    int    bit(int pin, long k) const { return (word_at(k) >> pin) & 1; }
    std::uint16_t word_at(long k) const { return k < 0 ? 0 : slot(k).pins; }
    int    aggressor_a(long k) const { return k < 0 ? 0 : aggressor_a_.bit(k); }
    int    aggressor_b(long k) const { return k < 0 ? 0 : aggressor_b_.bit(k); }
    double launch_ps(long k) const { return k < 0 ? static_cast<double>(k) * ui_ps_ : slot(k).launch_ps; }
    long   generated() const { return generated_; }

private:
    struct Slot {
        std::uint16_t pins;
        double        launch_ps;
    };
    static constexpr long buffer_bits = 1L << 14;
    static constexpr long pin_phase_bits = 18;  // PRBS7 offset between neighbouring pins

    const Slot& slot(long k) const { return buffer_[static_cast<std::size_t>(k & (buffer_bits - 1))]; }

    double              ui_ps_;
    Jitter&             jitter_;
    Mode                mode_ = Mode::loop_back;
    Pattern             prbs7_;
    Pattern             aggressor_a_;
    Pattern             aggressor_b_;
    std::deque<PinWord> loop_back_;
    std::vector<Slot>   buffer_;
    long                generated_ = 0;
};

// Samples every pin at one instant, with the aperture counted as an error.
class Receiver {
public:
    Receiver(const Channel& channel, const Sampler& sampler) : channel_(&channel), sampler_(&sampler) {}
    void use(const Channel& channel, const Sampler& sampler) {
        channel_ = &channel;
        sampler_ = &sampler;
    }

    struct Sample {
        std::uint16_t bits;    // as the sampler passes them on, one a pin
        std::uint16_t errors;  // against the bit meant at this instant
    };

    // intended_bit is the far-end bit whose cursor the instant is meant for
    Sample sample(double t_ps, long intended_bit, FarEnd& far_end) const;

    const Channel& channel() const { return *channel_; }

private:
    const Channel* channel_;
    const Sampler* sampler_;
};

}  // namespace titratedstrobe
