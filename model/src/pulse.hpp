// =============================================================================
// pulse.hpp -- pulse response predicted from S21
// =============================================================================
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace titratedstrobe {

// The source of an ngspice PULSE(0 amplitude delay edge edge width).
struct TrapezoidPulse {
    double delay_s     = 0.0;
    double edge_s      = 0.0;  // rise and fall alike
    double width_s     = 0.0;  // flat top, between the edges
    double amplitude_v = 1.0;

    double               value_at(double t_s) const;
    std::complex<double> spectrum(double f_hz) const;
};

// S21 sampled on a uniform frequency grid that starts at or near 0 Hz.
class ChannelSpectrum {
public:
    ChannelSpectrum(std::vector<double> f_hz, std::vector<std::complex<double>> s21);

    double step_hz() const { return step_hz_; }

    // The inverse transform repeats every 1 / step, so only times inside
    // that window are meaningful.
    double window_s() const { return 1.0 / step_hz_; }

    // Inverse Fourier transform of S21 times the pulse spectrum, summed
    // directly at each requested time.
    std::vector<double> response(const TrapezoidPulse& pulse, const std::vector<double>& t_s) const;

private:
    std::vector<double>               f_hz_;
    std::vector<std::complex<double>> s21_;
    double                            step_hz_;
};

struct PulseComparison {
    double      peak_error_pct;     // largest |measured - predicted| over the measured peak
    double      peak_time_error_s;  // predicted peak time less measured peak time
    std::size_t points;
};

PulseComparison compare_pulses(const std::vector<double>& t_s, const std::vector<double>& measured_v,
                               const std::vector<double>& predicted_v);

}  // namespace titratedstrobe
