// =============================================================================
// aperture.cpp -- sampler setup and hold from a swept transient
// =============================================================================
#include "aperture.hpp"

#include <algorithm>
#include <cstdio>
#include <limits>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "phase.hpp"

namespace titratedstrobe {

namespace {

std::string time_text(double t_s) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", t_s * 1e9);
    return text;
}

std::string ps_text(double value_ps) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ps", value_ps);
    return text;
}

const char* polarity_name(Check check, bool bit) {
    if (check == Check::setup) return bit ? "rising step" : "falling step";
    return bit ? "high bit" : "low bit";
}

// What one rising clk_local edge did.
struct EdgeReading {
    double                edge_s;
    double                pin_s;        // clk pin edge that it follows
    std::vector<double>   crossings_s;  // data within a quarter period
    bool                  data_before;  // data level a quarter period ahead
    bool                  data_after;   // and a quarter period behind
    bool                  decided;
    bool                  decision;
    double                decision_s;   // latch output delay from the edge
    std::optional<double> q_s;          // q toggle delay toward the decision
};

double last_in(const std::vector<double>& times_s, double from_s, double to_s, bool& found) {
    found = false;
    double last = 0.0;
    for (double t : times_s) {
        if (t <= from_s) continue;
        if (t > to_s) break;
        last = t;
        found = true;
    }
    return last;
}

}  // namespace

const char* check_name(Check check) { return check == Check::setup ? "setup" : "hold"; }

// -----------------------------------------------------------------------------
// limit of one sweep
// -----------------------------------------------------------------------------

std::optional<double> swept_limit(std::vector<SweptPoint> points, double push_out_limit_ps) {
    if (points.empty()) throw std::invalid_argument("no swept points");
    if (!(push_out_limit_ps > 0.0)) throw std::invalid_argument("push-out limit must be positive");
    std::stable_sort(points.begin(), points.end(),
                     [](const SweptPoint& a, const SweptPoint& b) { return a.offset_ps > b.offset_ps; });
    auto passes = [&](const SweptPoint& point) { return point.correct && point.push_out_ps <= push_out_limit_ps; };

    if (!passes(points.front()))
        throw std::runtime_error("the most generous point (" + ps_text(points.front().offset_ps) +
                                 ") fails, so the sweep starts inside the aperture");
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (passes(points[i])) continue;
        const SweptPoint& pass = points[i - 1];
        const SweptPoint& fail = points[i];
        if (!fail.correct) return pass.offset_ps;
        const double fraction = (push_out_limit_ps - pass.push_out_ps) / (fail.push_out_ps - pass.push_out_ps);
        return pass.offset_ps - fraction * (pass.offset_ps - fail.offset_ps);
    }
    return std::nullopt;
}

// -----------------------------------------------------------------------------
// reading the transient
// -----------------------------------------------------------------------------

ApertureSweep::ApertureSweep(const WaveFile& wave, double vdd_v, const ApertureNets& nets, const SweepPlan& plan) {
    if (!(vdd_v > 0.0)) throw std::invalid_argument("vdd must be positive");
    if (plan.order.empty()) throw std::invalid_argument("the sweep order names no check");
    if (plan.reference_edges < 2) throw std::invalid_argument("at least two reference edges are needed");

    const double level_v = vdd_v / 2.0;
    const std::size_t clk = wave.index(nets.clk_local);
    const std::size_t pin = wave.index(nets.clk_pin);
    const std::size_t data = wave.index(nets.data);
    const std::size_t set = wave.index(nets.set);
    const std::size_t clear = wave.index(nets.clear);
    const std::size_t q = wave.index(nets.q);
    const std::string where = wave.path() + ": ";

    const std::vector<double> rises_s = wave.crossing_times(clk, level_v, Edge::rising);
    const std::vector<double> falls_s = wave.crossing_times(clk, level_v, Edge::falling);
    const std::size_t first_test = plan.skip_edges + plan.reference_edges;
    if (rises_s.size() < first_test + 2)
        throw std::runtime_error(where + nets.clk_local + " rises " + std::to_string(rises_s.size()) +
                                 " times, too few for the sweep");
    const double period_s = ReferenceEdges(rises_s).period_s();
    const double window_s = period_s / 4.0;
    const std::vector<double> pin_rises_s = wave.crossing_times(pin, level_v, Edge::rising);
    if (pin_rises_s.size() < 2) throw std::runtime_error(where + nets.clk_pin + " rises fewer than two times");
    const ReferenceEdges pin_edges(pin_rises_s);

    const std::vector<double> data_s = wave.crossing_times(data, level_v, Edge::any);
    const std::vector<double> set_rises_s = wave.crossing_times(set, level_v, Edge::rising);
    const std::vector<double> clear_rises_s = wave.crossing_times(clear, level_v, Edge::rising);
    const std::vector<Crossing> q_crossings = wave.crossings(q, level_v, Edge::any);

    // edges
    std::vector<EdgeReading> readings;
    for (std::size_t k = plan.skip_edges; k < rises_s.size(); ++k) {
        EdgeReading reading{};
        reading.edge_s = rises_s[k];
        const std::string at = " at " + time_text(reading.edge_s);
        const double next_s = k + 1 < rises_s.size() ? rises_s[k + 1] : wave.scale_back();

        // A run that ends inside this cycle ends the sweep.
        const auto fall = std::upper_bound(falls_s.begin(), falls_s.end(), reading.edge_s);
        if (fall == falls_s.end() || reading.edge_s + window_s > wave.scale_back()) break;
        const double end_s = *fall;
        if (end_s > next_s) throw std::runtime_error(where + nets.clk_local + " does not fall after its edge" + at);
        if (reading.edge_s - window_s < wave.scale_front())
            throw std::runtime_error(where + "the run starts less than a quarter period before the edge" + at);

        double delay_s = 0.0;
        if (!pin_edges.since_edge(reading.edge_s, delay_s) || delay_s > period_s / 2.0)
            throw std::runtime_error(where + "no " + nets.clk_pin + " edge in the half period before the " +
                                     nets.clk_local + " edge" + at);
        reading.pin_s = reading.edge_s - delay_s;

        for (double t : data_s)
            if (t > reading.edge_s - window_s && t < reading.edge_s + window_s) reading.crossings_s.push_back(t);
        reading.data_before = wave.value_at(data, reading.edge_s - window_s) >= level_v;
        reading.data_after = wave.value_at(data, reading.edge_s + window_s) >= level_v;

        // decision at the end of evaluation
        const bool set_high = wave.value_at(set, end_s) >= level_v;
        const bool clear_high = wave.value_at(clear, end_s) >= level_v;
        if (set_high && clear_high)
            throw std::runtime_error(where + nets.set + " and " + nets.clear + " both high after the edge" + at);
        reading.decided = set_high || clear_high;
        reading.decision = set_high;
        if (reading.decided) {
            bool found = false;
            const double rise_s = last_in(set_high ? set_rises_s : clear_rises_s, reading.edge_s, end_s, found);
            if (!found)
                throw std::runtime_error(where + (set_high ? nets.set : nets.clear) +
                                         " was high before the edge" + at);
            reading.decision_s = rise_s - reading.edge_s;
        }
        for (const Crossing& crossing : q_crossings) {
            if (crossing.time_s <= reading.edge_s) continue;
            if (crossing.time_s >= next_s) break;
            if (reading.decided && crossing.rising == reading.decision) {
                reading.q_s = crossing.time_s - reading.edge_s;
                break;
            }
        }
        readings.push_back(reading);
    }
    if (readings.size() < plan.reference_edges + 1)
        throw std::runtime_error(where + "the run ends before the first test edge");

    // nominal delays from the references
    double decision_sum_s[2] = {0.0, 0.0};
    double clk_to_q_sum_s[2] = {0.0, 0.0};
    int count[2] = {0, 0};
    for (std::size_t i = 0; i < plan.reference_edges; ++i) {
        const EdgeReading& reading = readings[i];
        const std::string at = " at " + time_text(reading.edge_s);
        if (!reading.crossings_s.empty() || reading.data_before != reading.data_after)
            throw std::runtime_error(where + "data is not settled around the reference edge" + at);
        if (!reading.decided || reading.decision != reading.data_before)
            throw std::runtime_error(where + "the reference edge" + at + " did not decide the settled bit");
        if (!reading.q_s) throw std::runtime_error(where + nets.q + " does not toggle after the reference edge" + at);
        const int bit = reading.decision ? 1 : 0;
        decision_sum_s[bit] += reading.decision_s;
        clk_to_q_sum_s[bit] += *reading.q_s;
        ++count[bit];
    }
    if (count[0] == 0 || count[1] == 0)
        throw std::runtime_error(where + "the reference edges do not decide both a 0 and a 1");
    const double nominal_s[2] = {decision_sum_s[0] / count[0], decision_sum_s[1] / count[1]};
    clk_to_q_fall_ps_ = clk_to_q_sum_s[0] / count[0] * 1e12;
    clk_to_q_rise_ps_ = clk_to_q_sum_s[1] / count[1] * 1e12;

    // tests
    double delay_sum_s = 0.0;
    for (std::size_t i = 0; i < readings.size(); ++i) {
        const EdgeReading& reading = readings[i];
        delay_sum_s += reading.edge_s - reading.pin_s;
        if (i < plan.reference_edges) continue;

        Test test{};
        test.edge = plan.skip_edges + i;
        test.check = plan.order[(i - plan.reference_edges) % plan.order.size()];
        if (reading.crossings_s.empty() || reading.data_before == reading.data_after)
            throw std::runtime_error(where + "no data step within a quarter period of the " + check_name(test.check) +
                                     " edge at " + time_text(reading.edge_s));

        const bool setup = test.check == Check::setup;
        const double crossing_s = setup ? reading.crossings_s.back() : reading.crossings_s.front();
        test.bit = setup ? reading.data_after : reading.data_before;
        test.offset_ps = (setup ? reading.edge_s - crossing_s : crossing_s - reading.edge_s) * 1e12;
        test.offset_pin_ps = (setup ? reading.pin_s - crossing_s : crossing_s - reading.pin_s) * 1e12;
        test.decided = reading.decided;
        test.decision = reading.decision;
        const bool correct = reading.decided && reading.decision == test.bit;
        test.push_out_ps = correct ? (reading.decision_s - nominal_s[test.bit ? 1 : 0]) * 1e12 : 0.0;
        test.pass = correct && test.push_out_ps <= push_out_limit_ps(test.bit);
        tests_.push_back(test);
    }
    clk_local_delay_ps_ = delay_sum_s / static_cast<double>(readings.size()) * 1e12;
}

// -----------------------------------------------------------------------------
// limits
// -----------------------------------------------------------------------------

std::vector<SweptPoint> ApertureSweep::points(Check check, bool bit, bool against_pin) const {
    std::vector<SweptPoint> found;
    for (const Test& test : tests_) {
        if (test.check != check || test.bit != bit) continue;
        const bool correct = test.decided && test.decision == test.bit;
        found.push_back({against_pin ? test.offset_pin_ps : test.offset_ps, correct, test.push_out_ps});
    }
    if (found.empty())
        throw std::runtime_error(std::string("no ") + check_name(check) + " test of a " + polarity_name(check, bit));
    return found;
}

std::optional<double> ApertureSweep::limit_ps(Check check, bool bit, bool against_pin) const {
    try {
        return swept_limit(points(check, bit, against_pin), push_out_limit_ps(bit));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(std::string(check_name(check)) + " of a " + polarity_name(check, bit) + ": " +
                                 error.what());
    }
}

double ApertureSweep::limit_ps(Check check, bool against_pin) const {
    std::optional<double> limit[2];
    double lowest_ps[2];
    for (int bit = 0; bit < 2; ++bit) {
        limit[bit] = limit_ps(check, bit == 1, against_pin);
        const std::vector<SweptPoint> swept = points(check, bit == 1, against_pin);
        lowest_ps[bit] = std::min_element(swept.begin(), swept.end(), [](const SweptPoint& a, const SweptPoint& b) {
                             return a.offset_ps < b.offset_ps;
                         })->offset_ps;
    }
    if (!limit[0] && !limit[1])
        throw std::runtime_error(std::string("no ") + check_name(check) +
                                 " test failed, so the sweep stops short of the aperture");

    double worse_ps = -std::numeric_limits<double>::infinity();
    for (const std::optional<double>& one : limit)
        if (one) worse_ps = std::max(worse_ps, *one);
    for (int bit = 0; bit < 2; ++bit) {
        if (!limit[bit] && lowest_ps[bit] > worse_ps)
            throw std::runtime_error(std::string(check_name(check)) + " of a " + polarity_name(check, bit == 1) +
                                     " passed down to " + ps_text(lowest_ps[bit]) + ", above the other's limit of " +
                                     ps_text(worse_ps) + ", so the worse is not known");
    }
    return worse_ps;
}

}  // namespace titratedstrobe
