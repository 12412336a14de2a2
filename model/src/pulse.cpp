// =============================================================================
// pulse.cpp -- pulse response predicted from S21
// =============================================================================
#include "pulse.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <utility>

namespace titratedstrobe {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x) {
    if (std::fabs(x) < 1e-12) return 1.0;
    return std::sin(pi * x) / (pi * x);
}

std::size_t peak_index(const std::vector<double>& v) {
    std::size_t peak = 0;
    for (std::size_t i = 1; i < v.size(); ++i)
        if (std::fabs(v[i]) > std::fabs(v[peak])) peak = i;
    return peak;
}

// Vertex of the parabola through the peak sample and its neighbours.
double peak_time(const std::vector<double>& t, const std::vector<double>& v) {
    const std::size_t i = peak_index(v);
    if (i == 0 || i + 1 >= v.size()) return t[i];
    const double sign = v[i] < 0.0 ? -1.0 : 1.0;

    const double h0 = t[i - 1] - t[i];
    const double h2 = t[i + 1] - t[i];
    const double d0 = sign * (v[i - 1] - v[i]);
    const double d2 = sign * (v[i + 1] - v[i]);
    const double det = h0 * h2 * (h2 - h0);
    if (det == 0.0) return t[i];
    const double a = (d0 * h2 * h2 - d2 * h0 * h0) / det;
    const double b = (h0 * d2 - h2 * d0) / det;
    if (b >= 0.0) return t[i];
    return t[i] + std::clamp(-a / (2.0 * b), h0, h2);
}

}  // namespace

double TrapezoidPulse::value_at(double t_s) const {
    const double rise_end = delay_s + edge_s;
    const double fall_start = rise_end + width_s;
    const double fall_end = fall_start + edge_s;
    if (t_s <= delay_s || t_s >= fall_end) return 0.0;
    if (t_s < rise_end) return amplitude_v * (t_s - delay_s) / edge_s;
    if (t_s <= fall_start) return amplitude_v;
    return amplitude_v * (fall_end - t_s) / edge_s;
}

// A trapezoid is a rect of the 50 % width convolved with a unit-area rect
// of the edge time.
std::complex<double> TrapezoidPulse::spectrum(double f_hz) const {
    const double half_width_s = width_s + edge_s;
    const double centre_s = delay_s + edge_s + width_s / 2.0;
    const double magnitude = amplitude_v * half_width_s * sinc(f_hz * half_width_s) * sinc(f_hz * edge_s);
    return std::polar(magnitude, -2.0 * pi * f_hz * centre_s);
}

ChannelSpectrum::ChannelSpectrum(std::vector<double> f_hz, std::vector<std::complex<double>> s21)
    : f_hz_(std::move(f_hz)), s21_(std::move(s21)) {
    if (f_hz_.size() != s21_.size()) throw std::invalid_argument("S21 and frequency lengths differ");
    if (f_hz_.size() < 8) throw std::runtime_error("S21 has fewer than 8 frequency points");

    const std::size_t n = f_hz_.size();
    step_hz_ = (f_hz_.back() - f_hz_.front()) / static_cast<double>(n - 1);
    if (!(step_hz_ > 0.0)) throw std::runtime_error("S21 frequency grid does not increase");
    if (f_hz_.front() < 0.0 || f_hz_.front() > step_hz_)
        throw std::runtime_error("S21 frequency grid must start at or near 0 Hz, starts at " +
                                 std::to_string(f_hz_.front()) + " Hz");
    for (std::size_t k = 0; k < n; ++k) {
        const double expected = f_hz_.front() + step_hz_ * static_cast<double>(k);
        if (std::fabs(f_hz_[k] - expected) > 0.01 * step_hz_)
            throw std::runtime_error("S21 frequency grid is not uniform at " + std::to_string(f_hz_[k]) + " Hz");
    }
}

std::vector<double> ChannelSpectrum::response(const TrapezoidPulse& pulse, const std::vector<double>& t_s) const {
    // Trapezoid rule over the grid, and the first point's value held down
    // to 0 Hz when the grid starts just above it.
    const std::size_t n = f_hz_.size();
    std::vector<std::complex<double>> weighted(n);
    for (std::size_t k = 0; k < n; ++k) {
        double weight = step_hz_;
        if (k == 0) weight = f_hz_.front() + step_hz_ / 2.0;
        if (k == n - 1) weight = step_hz_ / 2.0;
        weighted[k] = weight * s21_[k] * pulse.spectrum(f_hz_[k]);
    }

    // y(t) = 2 Re sum w S21 X exp(j 2 pi f t), the rotation advanced per bin
    std::vector<double> y(t_s.size());
    for (std::size_t i = 0; i < t_s.size(); ++i) {
        const std::complex<double> step = std::polar(1.0, 2.0 * pi * step_hz_ * t_s[i]);
        std::complex<double> rotation = std::polar(1.0, 2.0 * pi * f_hz_.front() * t_s[i]);
        std::complex<double> sum = 0.0;
        for (std::size_t k = 0; k < n; ++k) {
            sum += weighted[k] * rotation;
            rotation *= step;
        }
        y[i] = 2.0 * sum.real();
    }
    return y;
}

PulseComparison compare_pulses(const std::vector<double>& t_s, const std::vector<double>& measured_v,
                               const std::vector<double>& predicted_v) {
    if (t_s.size() != measured_v.size() || t_s.size() != predicted_v.size())
        throw std::invalid_argument("pulse comparison lengths differ");
    if (t_s.size() < 3) throw std::runtime_error("fewer than 3 time points to compare");

    const double peak_v = std::fabs(measured_v[peak_index(measured_v)]);
    if (peak_v == 0.0) throw std::runtime_error("measured pulse response is zero everywhere");

    double worst_v = 0.0;
    for (std::size_t i = 0; i < t_s.size(); ++i) worst_v = std::max(worst_v, std::fabs(measured_v[i] - predicted_v[i]));

    return {100.0 * worst_v / peak_v, peak_time(t_s, predicted_v) - peak_time(t_s, measured_v), t_s.size()};
}

}  // namespace titratedstrobe
