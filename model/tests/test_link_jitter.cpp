// =============================================================================
// test_link_jitter.cpp -- jitter read back from edges and launches
// =============================================================================
#include "check.hpp"
#include "link_clock.hpp"
#include "link_receiver.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

const CornerTables example = CornerTables::read(case_path("tables_example"));

struct SineFit {
    double in_phase;    // coefficient of sin(2 pi f t)
    double quadrature;  // coefficient of cos(2 pi f t)
};

// least squares over whole periods, where sin and cos are orthogonal
SineFit fit_sine(const std::vector<double>& t_ps, const std::vector<double>& value, double f_mhz) {
    double s = 0.0;
    double c = 0.0;
    for (std::size_t i = 0; i < t_ps.size(); ++i) {
        const double w = 2.0 * Injection::pi * f_mhz * 1e-6 * t_ps[i];
        s += value[i] * std::sin(w);
        c += value[i] * std::cos(w);
    }
    const double n = static_cast<double>(t_ps.size());
    return {2.0 * s / n, 2.0 * c / n};
}

// Sampling edges of a locked ring and data launches both carry the applied
// sinusoid, in phase and at its amplitude; their difference is the small
// tracking error.
void sinusoidal_read_back() {
    constexpr double sj_ui = 0.15;
    constexpr double sj_mhz = 5.0;
    const Ring ring(example);
    Jitter jitter(sj_ui, sj_mhz, 0.0, 1);
    RingClock clock(ring, jitter);
    clock.set_code(36);
    clock.set_injection(true);

    const double ui_ps = ring.strobe_period_ps() / 2.0;
    const double static_ui = ring.phase_at_code_ui(36);
    const long periods_per_sj = static_cast<long>(std::lround(ring.strobe_mhz() / sj_mhz));  // 120
    std::vector<double> t_ps, edge_ui, data_ui;
    FarEnd far_end(ui_ps, jitter);
    for (long r = 0; r < 6 * periods_per_sj; ++r) {
        const RingClock::Edge edge = clock.next_edge();
        if (r < 2 * periods_per_sj) continue;  // pull-in and settling
        const long n = static_cast<long>(std::lround((edge.time_ps - static_ui * ui_ps) / ring.strobe_period_ps()));
        t_ps.push_back(static_cast<double>(n) * ring.strobe_period_ps());
        edge_ui.push_back((edge.time_ps - static_cast<double>(n) * ring.strobe_period_ps()) / ui_ps - static_ui);
        const long bit = 2 * n;
        far_end.generate_through(bit);
        data_ui.push_back((far_end.launch_ps(bit) - static_cast<double>(bit) * ui_ps) / ui_ps);
    }

    // data launch times carry theta(t) exactly
    const SineFit data = fit_sine(t_ps, data_ui, sj_mhz);
    check_near(data.in_phase, sj_ui, 0.002, "data sinusoid amplitude");
    check_near(data.quadrature, 0.0, 0.002, "data sinusoid in phase");

    // sampling edges follow it through the injection's lag
    const SineFit edge = fit_sine(t_ps, edge_ui, sj_mhz);
    check_near(edge.in_phase, sj_ui, 0.005, "edge sinusoid amplitude");
    check(std::fabs(edge.quadrature) < 0.02, "edge lag: quadrature " + std::to_string(edge.quadrature));
    std::vector<double> relative_ui;
    for (std::size_t i = 0; i < edge_ui.size(); ++i) relative_ui.push_back(edge_ui[i] - data_ui[i]);
    const SineFit relative = fit_sine(t_ps, relative_ui, sj_mhz);
    check(std::hypot(relative.in_phase, relative.quadrature) < 0.02, "edge against data below 0.02 UI");
}

// Above the injection's bandwidth the ring cannot follow: the relative
// jitter approaches the applied amplitude.
void fast_sinusoid_not_tracked() {
    const Ring ring(example);
    Jitter jitter(0.1, 300.0, 0.0, 1);
    RingClock clock(ring, jitter);
    clock.set_code(36);
    clock.set_injection(true);
    const double ui_ps = ring.strobe_period_ps() / 2.0;
    const double static_ui = ring.phase_at_code_ui(36);
    double largest_ui = 0.0;
    for (long r = 0; r < 2000; ++r) {
        const RingClock::Edge edge = clock.next_edge();
        if (r < 400) continue;
        const long n = static_cast<long>(std::lround((edge.time_ps - static_ui * ui_ps) / ring.strobe_period_ps()));
        const double strobe_ui = jitter.theta_ui(static_cast<double>(n) * ring.strobe_period_ps());
        const double tracked_ui = (edge.time_ps - static_cast<double>(n) * ring.strobe_period_ps()) / ui_ps - static_ui;
        largest_ui = std::max(largest_ui, std::fabs(tracked_ui - strobe_ui));
    }
    check(largest_ui > 0.05, "300 MHz sinusoid tracked too well: " + std::to_string(largest_ui));
}

void random_is_seeded() {
    Jitter first(0.0, 1.0, 3.0, 7);
    Jitter again(0.0, 1.0, 3.0, 7);
    Jitter other(0.0, 1.0, 3.0, 8);
    double sum = 0.0;
    double squares = 0.0;
    bool differs = false;
    constexpr int draws = 200000;
    for (int i = 0; i < draws; ++i) {
        const double value = first.data_rj_ps();
        check(value == again.data_rj_ps(), "same seed, same draw");
        differs |= value != other.data_rj_ps();
        sum += value;
        squares += value * value;
    }
    const double mean = sum / draws;
    check_near(mean, 0.0, 0.05, "mean");
    check_near(std::sqrt(squares / draws - mean * mean), 3.0, 0.03, "3 ps rms");
    check(differs, "another seed draws otherwise");
    check_throws([] { Jitter(-0.1, 5.0, 3.0, 1); }, "negative amplitude");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link jitter sinusoid read back from edges and launches", sinusoidal_read_back);
    suite.run("link jitter above the lock bandwidth is not tracked", fast_sinusoid_not_tracked);
    suite.run("link jitter random part is seeded and 3 ps rms", random_is_seeded);
    return suite.finish();
}
