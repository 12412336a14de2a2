// =============================================================================
// link_ring.cpp -- free-running and locked ring from its tables
// =============================================================================
#include "link_ring.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <utility>

namespace titratedstrobe {

namespace {

constexpr int max_code = 127;

void check_points(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() < 2 || x.size() != y.size()) throw std::invalid_argument("a curve needs two or more points");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1])) throw std::invalid_argument("curve points must rise in x");
}

// index of the interval holding x, the end intervals taking the outside
std::size_t interval(const std::vector<double>& x, double at) {
    const auto upper = std::upper_bound(x.begin() + 1, x.end() - 1, at);
    return static_cast<std::size_t>(upper - x.begin()) - 1;
}

}  // namespace

// -----------------------------------------------------------------------------
// curves
// -----------------------------------------------------------------------------

LinearCurve::LinearCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    check_points(x_, y_);
}

double LinearCurve::slope(double x) const {
    const std::size_t i = interval(x_, x);
    return (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
}

double LinearCurve::operator()(double x) const {
    const std::size_t i = interval(x_, x);
    return y_[i] + slope(x) * (x - x_[i]);
}

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    check_points(x_, y_);
    const std::size_t n = x_.size();
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i) secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    // interior slopes: weighted harmonic mean of the secants, zero at an extremum
    slope_.assign(n, 0.0);
    slope_.front() = secant.front();
    slope_.back() = secant.back();
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0.0) continue;
        const double h_before = x_[i] - x_[i - 1];
        const double h_after = x_[i + 1] - x_[i];
        const double w_before = 2.0 * h_after + h_before;
        const double w_after = h_after + 2.0 * h_before;
        slope_[i] = (w_before + w_after) / (w_before / secant[i - 1] + w_after / secant[i]);
    }
}

double MonotoneCurve::operator()(double x) const {
    if (x <= x_.front()) return y_.front() + slope_.front() * (x - x_.front());
    if (x >= x_.back()) return y_.back() + slope_.back() * (x - x_.back());

    // cubic Hermite on the interval
    const std::size_t i = interval(x_, x);
    const double h = x_[i + 1] - x_[i];
    const double s = (x - x_[i]) / h;
    const double h00 = (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s);
    const double h10 = s * (1.0 - s) * (1.0 - s);
    const double h01 = s * s * (3.0 - 2.0 * s);
    const double h11 = s * s * (s - 1.0);
    return h00 * y_[i] + h10 * h * slope_[i] + h01 * y_[i + 1] + h11 * h * slope_[i + 1];
}

// -----------------------------------------------------------------------------
// ring
// -----------------------------------------------------------------------------

namespace {

struct PhaseRows {
    std::vector<double> detune_mhz;
    std::vector<double> phase_ui;
};

PhaseRows phase_rows(const CornerTables& tables, const MonotoneCurve& free_mhz) {
    const std::string file = tables.folder + "/ring_phase.txt";
    PhaseRows rows;
    for (std::size_t i = 0; i < tables.ring_phase_ui.code.size(); ++i) {
        rows.detune_mhz.push_back(free_mhz(tables.ring_phase_ui.code[i]) - tables.f_strobe_mhz);
        rows.phase_ui.push_back(tables.ring_phase_ui.value[i]);
    }
    for (std::size_t i = 1; i < rows.detune_mhz.size(); ++i) {
        if (!(rows.detune_mhz[i] > rows.detune_mhz[i - 1]))
            throw TableError(file + ": codes do not raise the frequency of ring_fcode.txt");
        if ((rows.phase_ui[i] - rows.phase_ui[i - 1]) * (rows.phase_ui.back() - rows.phase_ui.front()) <= 0.0)
            throw TableError(file + ": phase does not move one way with code");
    }
    return rows;
}

// An edge at a code limit was not reached by the lock measurement, so that
// side is taken as wide as the other.
std::pair<double, double> lock_edges(const CornerTables& tables, const MonotoneCurve& free_mhz) {
    const bool low_reached = tables.lock_low_code > 0;
    const bool high_reached = tables.lock_high_code < max_code;
    if (!low_reached && !high_reached)
        throw TableError(tables.folder + "/ring_lock.txt: the lock range covers every code, no edge was found");
    const double low_mhz = free_mhz(tables.lock_low_code - 0.5);
    const double high_mhz = free_mhz(tables.lock_high_code + 0.5);
    const double f_strobe = tables.f_strobe_mhz;
    return {low_reached ? low_mhz : 2.0 * f_strobe - high_mhz, high_reached ? high_mhz : 2.0 * f_strobe - low_mhz};
}

}  // namespace

Ring::Ring(const CornerTables& tables)
    : free_mhz_(tables.ring_f_mhz.code, tables.ring_f_mhz.value),
      strobe_mhz_(tables.f_strobe_mhz),
      lock_low_mhz_(lock_edges(tables, free_mhz_).first),
      lock_high_mhz_(lock_edges(tables, free_mhz_).second),
      row_detune_mhz_(phase_rows(tables, free_mhz_).detune_mhz),
      row_phase_ui_(tables.ring_phase_ui.value),
      phase_ui_(row_detune_mhz_, row_phase_ui_) {
    const std::string lock_file = tables.folder + "/ring_lock.txt";
    if (!(lock_low_mhz_ < strobe_mhz_ && strobe_mhz_ < lock_high_mhz_))
        throw TableError(lock_file + ": f_strobe_mhz lies outside the lock codes' frequencies");
    for (int tap = 0; tap < 4; ++tap) tap_ui_[tap] = tables.tap_offset_ui[tap];
}

double Ring::lock_width_mhz(double detune_mhz) const {
    return detune_mhz >= 0.0 ? lock_high_mhz_ - strobe_mhz_ : strobe_mhz_ - lock_low_mhz_;
}

double Ring::beat_mhz(double detune_mhz) const {
    const double lock_mhz = lock_width_mhz(detune_mhz);
    const double beat = std::sqrt(std::max(0.0, detune_mhz * detune_mhz - lock_mhz * lock_mhz));
    return strobe_mhz_ + (detune_mhz >= 0.0 ? beat : -beat);
}

}  // namespace titratedstrobe
