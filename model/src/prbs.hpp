// =============================================================================
// prbs.hpp -- PRBS7 generator, checker and demux word reader
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave_file.hpp"

namespace titratedstrobe {

// Fibonacci PRBS7, x^7 + x^6 + 1. Each step shifts the state left and
// emits the new bit (state bit 6 xor state bit 5), as the transmitter does.
class Prbs7 {
public:
    static constexpr int period = 127;

    explicit Prbs7(unsigned seed);
    int next();

    static std::vector<int> sequence(unsigned seed, std::size_t count);

private:
    unsigned state_;
};

struct PrbsAlignment {
    long bits_checked     = 0;
    long bit_errors       = 0;
    int  prbs_offset      = 0;  // index in the sequence (mod 127) of stream a's first bit
    int  interleave_shift = 0;  // a[i] is followed by b[i + shift] in the line stream
};

class PrbsChecker {
public:
    explicit PrbsChecker(unsigned seed);

    // Best offset of one serial stream; prbs_offset refers to s[0].
    PrbsAlignment check_serial(const std::vector<int>& s) const;

    // Interleave and offset of two half-rate streams, with a's or b's bit
    // first and shifts of up to max_shift bits either way, found on the
    // middle_bits line positions at the middle of the stream. Every bit of
    // both streams is then counted; a stream too short for the middle fails.
    static constexpr long middle_bits = 64;
    PrbsAlignment check_interleaved(const std::vector<int>& a, const std::vector<int>& b, int max_shift = 4) const;

private:
    std::vector<int> pattern_;
};

struct DemuxColumns {
    std::string              clkdiv;
    std::vector<std::string> bits;  // q0 (oldest) to q3
};

struct DemuxStream {
    std::vector<int> bits;
    long             words = 0;
};

// Words loaded on rising clkdiv, read half a clkdiv period later. A word is
// dropped when its oldest bit may have been sampled before start_s.
DemuxStream read_demux(const WaveFile& wave, const DemuxColumns& columns, double vdd_v, double start_s);

}  // namespace titratedstrobe
