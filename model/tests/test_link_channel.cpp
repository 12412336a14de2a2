// =============================================================================
// test_link_channel.cpp -- patterns, channel sums and sampler aperture
// =============================================================================
#include "check.hpp"
#include "link_channel.hpp"
#include "link_receiver.hpp"
#include "link_sampler.hpp"
#include "prbs.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

constexpr double ui_ps = 1e6 / 1200.0;

// First-order RC step difference, tau = UI/2: the cursors sampled on the UI
// grid are p(0) = 0 and p(m UI) = e^(-2(m-1)) (1 - e^-2) for m >= 1.
PulseTable rc_pulse(double xtalk_a_scale) {
    const double tau_ps = ui_ps / 2.0;
    auto step = [&](double t_ps) { return t_ps > 0.0 ? 1.0 - std::exp(-t_ps / tau_ps) : 0.0; };
    PulseTable pulse;
    pulse.ui_ps = ui_ps;
    pulse.step_ps = ui_ps / 800.0;  // samples on every UI, where the pulse has its corners
    pulse.v_low = 0.1;
    pulse.v_high = 1.1;
    pulse.vref_v = 0.6;
    pulse.t_first_ps = 0.0;
    for (int i = 0; i <= 12 * 800; ++i) {
        const double t_ps = i * pulse.step_ps;
        const double p = step(t_ps) - step(t_ps - ui_ps);
        pulse.victim_v.push_back(p);
        pulse.xtalk_a_v.push_back(xtalk_a_scale * p);
        pulse.xtalk_b_v.push_back(0.0);
    }
    return pulse;
}

void rc_cursors() {
    const Channel channel(rc_pulse(0.0));
    const double e2 = std::exp(-2.0);
    const std::vector<int> none;

    // one isolated bit
    const std::vector<int> single{1, 0, 0, 0, 0};
    check_near(channel.voltage(1.0 * ui_ps, single, none, none), 0.1 + (1.0 - e2), 2e-4, "main cursor");
    check_near(channel.voltage(2.0 * ui_ps, single, none, none), 0.1 + e2 * (1.0 - e2), 2e-4, "first post-cursor");
    check_near(channel.voltage(3.0 * ui_ps, single, none, none), 0.1 + e2 * e2 * (1.0 - e2), 2e-4, "second post-cursor");

    // three ones make a step, then it decays
    const std::vector<int> run{1, 1, 1, 0, 0};
    check_near(channel.voltage(3.0 * ui_ps, run, none, none), 0.1 + 1.0 - std::exp(-6.0), 2e-4, "step after three");
    check_near(channel.voltage(4.0 * ui_ps, run, none, none), 0.1 + e2 * (1.0 - std::exp(-6.0)), 2e-4, "decay");

    // bit k is launched k UI later
    const std::vector<int> late{0, 0, 1, 0};
    check_near(channel.voltage(3.0 * ui_ps, late, none, none), 0.1 + (1.0 - e2), 2e-4, "third bit's cursor");
    check(channel.bit_at(3.0 * ui_ps) == 2, "bit sampled at 3 UI is bit 2, got " + std::to_string(channel.bit_at(3.0 * ui_ps)));
}

void crosstalk_adds() {
    const Channel channel(rc_pulse(0.03));
    const std::vector<int> zeros(6, 0);
    const std::vector<int> aggressor{0, 1, 0, 0, 0, 0};
    const double e2 = std::exp(-2.0);
    check_near(channel.voltage(2.0 * ui_ps, zeros, aggressor, zeros), 0.1 + 0.03 * (1.0 - e2), 2e-5, "aggressor a");
    check_near(channel.voltage(2.0 * ui_ps, zeros, zeros, aggressor), 0.1, 1e-12, "aggressor b is silent");
}

void lane_patterns() {
    // the lane's PRBS7 from seed 0x55 is the seed's bits, then the generator
    const std::vector<int> lane = lfsr_bits(7, 6, 0x55, 7 + 200);
    const std::vector<int> generator = Prbs7::sequence(0x55, 200);
    const int seed_bits[7] = {1, 0, 1, 0, 1, 0, 1};
    for (int i = 0; i < 7; ++i) check(lane[static_cast<std::size_t>(i)] == seed_bits[i], "seed bit " + std::to_string(i));
    for (std::size_t i = 0; i < generator.size(); ++i) check(lane[i + 7] == generator[i], "PRBS7 bit " + std::to_string(i));

    for (const Pattern& pattern : {Pattern::victim(), Pattern::aggressor_a(), Pattern::aggressor_b()}) {
        long ones = 0;
        for (long k = 0; k < pattern.length(); ++k) ones += pattern.bit(k);
        check(ones == (pattern.length() + 1) / 2, "maximal length: ones in a period");
        for (long k = 0; k < 50; ++k) check(pattern.bit(k) == pattern.bit(k + pattern.length()), "periodic");
    }
    check(Pattern::aggressor_a().length() == 511 && Pattern::aggressor_b().length() == 2047, "PRBS9 and PRBS11");

    // PRBS9 x^9 + x^5 + 1 from 0x1a5: b[n] = b[n-9] xor b[n-5]
    const std::vector<int> prbs9 = lfsr_bits(9, 5, 0x1a5, 40);
    for (std::size_t n = 9; n < prbs9.size(); ++n) check(prbs9[n] == (prbs9[n - 9] ^ prbs9[n - 5]), "PRBS9 recurrence");
    check_throws([] { lfsr_bits(7, 6, 0, 10); }, "zero seed");
}

// A single 0 to 1 step: the crossing sits where the RC step passes vref.
// Setup reaches before the sampling edge, hold after it.
void aperture_sides() {
    Jitter quiet = Jitter::none();
    const Channel channel(rc_pulse(0.0));
    const double crossing_ps = 10 * ui_ps + (ui_ps / 2.0) * std::log(2.0);  // 1 - e^(-t/tau) = 0.5

    struct Side {
        double setup_ps, hold_ps, offset_ps;
        bool   error;
    };
    const std::vector<Side> sides{
        {200.0, 0.0, +100.0, true},    // crossing inside the setup window
        {0.0, 200.0, +100.0, false},   // hold looks the other way
        {0.0, 200.0, -100.0, true},    // crossing inside the hold window
        {200.0, 0.0, -100.0, false},
        {0.0, 0.0, +20.0, false},      // plain decision after the crossing: 1, as sent
    };
    for (const Side& side : sides) {
        const Sampler sampler(0.6, 0.0, side.setup_ps, side.hold_ps);
        const Receiver receiver(channel, sampler);
        FarEnd far_end(ui_ps, quiet);
        far_end.set_mode(FarEnd::Mode::loop_back);
        PinWord low{};
        PinWord high{};
        high.fill(0xffff);
        for (int w = 0; w < 4; ++w) far_end.push_loop_back(w == 0 ? low : high);  // bits 0..15 low, 16.. high
        const double t_ps = 16 * ui_ps + (crossing_ps - 10 * ui_ps) + side.offset_ps;
        const long bit = side.offset_ps > 0 ? 16 : 15;
        const Receiver::Sample sample = receiver.sample(t_ps, bit, far_end);
        check(((sample.errors & 1) != 0) == side.error,
              "setup " + std::to_string(side.setup_ps) + " hold " + std::to_string(side.hold_ps) + " offset " +
                  std::to_string(side.offset_ps));
    }
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link channel RC cursors in closed form", rc_cursors);
    suite.run("link channel adds crosstalk per aggressor", crosstalk_adds);
    suite.run("link patterns match the lane's", lane_patterns);
    suite.run("link sampler aperture: setup before, hold after", aperture_sides);
    return suite.finish();
}
