// =============================================================================
// test_link_ring.cpp -- f(code) fit, lock, beat and Adler tracking
// =============================================================================
#include "check.hpp"
#include "link_injection.hpp"
#include "link_ring.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

const CornerTables example = CornerTables::read(case_path("tables_example"));

void fit_is_monotone_through_points() {
    // a plateau and a sharp rise, where an ordinary cubic spline overshoots
    const std::vector<double> x{0, 1, 2, 3, 4, 5, 6};
    const std::vector<double> y{0, 1, 1, 1, 5, 6, 6.5};
    const MonotoneCurve curve(x, y);
    for (std::size_t i = 0; i < x.size(); ++i) check_near(curve(x[i]), y[i], 1e-12, "through point");
    double last = curve(-0.5);
    for (double at = -0.5; at <= 6.5; at += 0.01) {
        const double value = curve(at);
        check(value >= last - 1e-12, "monotone at " + std::to_string(at));
        last = value;
    }
    for (double at = 1.0; at <= 3.0; at += 0.05) check_near(curve(at), 1.0, 1e-12, "flat on the plateau");
    check_near(curve(7.0), 6.5 + 0.5, 1e-12, "extended by the end slope");

    // the example f(code): strictly rising, through every row
    const MonotoneCurve f(example.ring_f_mhz.code, example.ring_f_mhz.value);
    for (std::size_t i = 0; i < example.ring_f_mhz.code.size(); ++i)
        check_near(f(example.ring_f_mhz.code[i]), example.ring_f_mhz.value[i], 1e-9, "f through row");
    for (double code = 0.0; code < 127.0; code += 0.25) check(f(code + 0.25) > f(code), "f rises");
}

void lock_edges_and_beat() {
    const Ring ring(example);
    auto detune = [&](int code) { return ring.free_mhz(code) - 600.0; };
    check(ring.locks(detune(16)) && ring.locks(detune(61)), "lowest and highest locked codes lock");
    check(!ring.locks(detune(15)) && !ring.locks(detune(62)), "codes outside do not");

    // f_avg = f_strobe + sign(df) sqrt(df^2 - f_L^2), on each side with its own f_L
    const double high_mhz = ring.lock_width_mhz(+1.0);
    const double low_mhz = ring.lock_width_mhz(-1.0);
    check(high_mhz > low_mhz * 1.05 || low_mhz > high_mhz * 1.05, "example sides differ");
    check_near(ring.beat_mhz(1.25 * high_mhz), 600.0 + 0.75 * high_mhz, 1e-9, "beat above");
    check_near(ring.beat_mhz(-1.25 * low_mhz), 600.0 - 0.75 * low_mhz, 1e-9, "beat below");

    // locked phase at the measured codes, taps from the offsets
    for (std::size_t i = 0; i < example.ring_phase_ui.code.size(); ++i)
        check_near(ring.phase_at_code_ui(example.ring_phase_ui.code[i]), example.ring_phase_ui.value[i], 1e-9,
                   "phase row");
    check_near(ring.tap_ui(2), 0.5, 0.0, "tap 2");

    // an edge at code 127 was not found: that side takes the other's width
    CornerTables open_top = example;
    open_top.lock_high_code = 127;
    const Ring wide(open_top);
    check_near(wide.lock_high_mhz() - 600.0, 600.0 - wide.lock_low_mhz(), 1e-9, "mirrored edge");
    check(wide.locks(wide.free_mhz(127) - 600.0) == (wide.free_mhz(127) < wide.lock_high_mhz()), "code 127");
}

// A detune step settles on the measured static curve, in the table's
// direction, with the first-order lag 1 / (2 pi f_L g'(psi)).
void adler_settles_on_static_curve(const CornerTables& tables, const std::string& name) {
    const Ring ring(tables);
    for (double fraction : {+0.5, -0.5}) {
        Injection injection(ring);
        injection.settle(0.0);
        const double start_ui = injection.phase_ui();
        const double target_mhz = fraction * ring.lock_width_mhz(fraction);
        const double target_ui = ring.locked_phase_ui(target_mhz);

        // linear rate at the target from the curve's slope
        const double psi = injection.static_psi_rad(target_mhz);
        const double slope = (injection.g(psi + 1e-4) - injection.g(psi - 1e-4)) / 2e-4;
        const double tau_ps = 1.0 / (2.0 * Injection::pi * ring.lock_width_mhz(fraction) * 1e-6 * slope);

        // small step near the target for the lag, then the whole step
        Injection near(ring);
        const double near_mhz = 0.98 * target_mhz;
        near.settle(near_mhz);
        const double near_start_ui = near.phase_ui();
        for (int i = 0; i < 100; ++i) near.step(tau_ps / 100.0, target_mhz, 0.0);
        const double moved = (near.phase_ui() - near_start_ui) / (target_ui - near_start_ui);
        check_near(moved, 1.0 - std::exp(-1.0), 0.02, name + " one time constant");

        for (int i = 0; i < 200; ++i) injection.step(tau_ps / 4.0, target_mhz, 0.0);
        check_near(injection.phase_ui(), target_ui, 1e-5, name + " settles on the curve");
        const bool rises = tables.ring_phase_ui.value.back() > tables.ring_phase_ui.value.front();
        check((injection.phase_ui() > start_ui) == (rises == (fraction > 0)), name + " moves the table's way");
    }
}

void adler_both_orientations() {
    adler_settles_on_static_curve(example, "rising table");
    CornerTables falling = example;
    for (double& phase : falling.ring_phase_ui.value) phase = 2.0 - phase;
    adler_settles_on_static_curve(falling, "falling table");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link f(code) fit is monotone through its points", fit_is_monotone_through_points);
    suite.run("link ring lock edges and beat on each side", lock_edges_and_beat);
    suite.run("link Adler tracking settles on the static curve", adler_both_orientations);
    return suite.finish();
}
