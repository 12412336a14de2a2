// =============================================================================
// aperture.hpp -- sampler setup and hold from a swept transient
// =============================================================================
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "wave_file.hpp"

namespace titratedstrobe {

enum class Check { setup, hold };

const char* check_name(Check check);

// A decision may come later than nominal by this fraction of clk to q.
constexpr double push_out_fraction = 0.10;

// One point of a sweep. The offset grows as the data gets more time:
// setup is the clock edge less the data crossing, hold the data crossing
// less the clock edge.
struct SweptPoint {
    double offset_ps;
    bool   correct;      // decided the bit that the data asks for
    double push_out_ps;  // decision delay over nominal, when correct
};

// Smallest offset that passes while every larger offset passes too, taken
// between the last pass and the first failure by the push-out where the
// failure still decided correctly. Nothing when no point fails.
std::optional<double> swept_limit(std::vector<SweptPoint> points, double push_out_limit_ps);

struct ApertureNets {
    std::string clk_local;
    std::string clk_pin;
    std::string data;
    std::string set;    // latch output, high after deciding 1
    std::string clear;  // latch output, high after deciding 0
    std::string q;
};

// Rising clk_local edges in order: skip_edges ignored, reference_edges on
// settled data, then tests taking their check from order in turn.
struct SweepPlan {
    std::size_t        skip_edges;
    std::size_t        reference_edges;
    std::vector<Check> order;
};

class ApertureSweep {
public:
    struct Test {
        std::size_t edge;
        Check       check;
        bool        bit;            // decision the data asks for
        double      offset_ps;      // against clk_local
        double      offset_pin_ps;  // against the clk pin
        bool        decided;        // one latch output high at the end of evaluation
        bool        decision;
        double      push_out_ps;    // when decided as asked, else 0
        bool        pass;
    };

    ApertureSweep(const WaveFile& wave, double vdd_v, const ApertureNets& nets, const SweepPlan& plan);

    const std::vector<Test>& tests() const { return tests_; }
    double clk_to_q_ps(bool bit) const { return bit ? clk_to_q_rise_ps_ : clk_to_q_fall_ps_; }
    double push_out_limit_ps(bool bit) const { return push_out_fraction * clk_to_q_ps(bit); }
    double clk_local_delay_ps() const { return clk_local_delay_ps_; }

    // One polarity (the bit asked for), nothing when its sweep never failed.
    std::optional<double> limit_ps(Check check, bool bit, bool against_pin) const;

    // Worse of the two polarities. Fails when the sweep cannot tell it.
    double limit_ps(Check check, bool against_pin) const;

private:
    std::vector<SweptPoint> points(Check check, bool bit, bool against_pin) const;

    std::vector<Test> tests_;
    double            clk_to_q_rise_ps_ = 0.0;
    double            clk_to_q_fall_ps_ = 0.0;
    double            clk_local_delay_ps_ = 0.0;
};

}  // namespace titratedstrobe
