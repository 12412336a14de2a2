// =============================================================================
// prbs.cpp -- PRBS7 generator, checker and demux word reader
// =============================================================================
#include "prbs.hpp"

#include <algorithm>
#include <cstdlib>
#include <stdexcept>

namespace titratedstrobe {

Prbs7::Prbs7(unsigned seed) : state_(seed) {
    if (seed == 0 || seed > 127) throw std::invalid_argument("PRBS7 seed must be 1 to 127");
}

int Prbs7::next() {
    const unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7fu;
    return static_cast<int>(bit);
}

std::vector<int> Prbs7::sequence(unsigned seed, std::size_t count) {
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (int& bit : bits) bit = generator.next();
    return bits;
}

PrbsChecker::PrbsChecker(unsigned seed) : pattern_(Prbs7::sequence(seed, Prbs7::period)) {}

PrbsAlignment PrbsChecker::check_serial(const std::vector<int>& s) const {
    PrbsAlignment best;
    best.bits_checked = static_cast<long>(s.size());
    best.bit_errors = best.bits_checked + 1;

    for (int offset = 0; offset < Prbs7::period; ++offset) {
        long errors = 0;
        int phase = offset;
        for (int bit : s) {
            errors += bit != pattern_[static_cast<std::size_t>(phase)];
            if (++phase == Prbs7::period) phase = 0;
            if (errors >= best.bit_errors) break;
        }
        if (errors < best.bit_errors) {
            best.bit_errors = errors;
            best.prbs_offset = offset;
        }
    }
    return best;
}

PrbsAlignment PrbsChecker::check_interleaved(const std::vector<int>& a, const std::vector<int>& b,
                                             int max_shift) const {
    const long na = static_cast<long>(a.size());
    const long nb = static_cast<long>(b.size());
    if (na < 1 || nb < 1) throw std::runtime_error("streams too short to interleave");

    // The serial order puts a[i] at line position 2i and b[j] at 2j + lag,
    // with an odd lag. The alignment is chosen on the middle of the stream
    // alone and then every bit of both streams is counted in that order, so a
    // bad first or last bit can never be dropped by a later alignment.
    struct Candidate {
        long lag = 0, first = 0, window_errors = 0, total_errors = 0;
        int  offset = 0;
    };
    auto expected = [&](long position, long first, int offset) {
        return pattern_[static_cast<std::size_t>(((offset + position - first) % Prbs7::period + Prbs7::period) %
                                                 Prbs7::period)];
    };
    auto count = [&](long lag, long first, int offset, long from, long to) {
        long errors = 0;
        for (long i = 0; i < na; ++i) {
            const long p = 2 * i;
            if (p >= from && p < to) errors += a[static_cast<std::size_t>(i)] != expected(p, first, offset);
        }
        for (long j = 0; j < nb; ++j) {
            const long p = 2 * j + lag;
            if (p >= from && p < to) errors += b[static_cast<std::size_t>(j)] != expected(p, first, offset);
        }
        return errors;
    };

    Candidate best;
    bool have_best = false;
    for (long lag = -(2L * max_shift + 1); lag <= 2L * max_shift + 1; lag += 2) {
        const long first = std::min(0L, lag);
        const long last = std::max(2 * (na - 1), lag + 2 * (nb - 1));
        if (last - first + 1 < middle_bits)
            throw std::runtime_error("streams of " + std::to_string(na) + " and " + std::to_string(nb) +
                                     " bits are too short to align on " + std::to_string(middle_bits) +
                                     " middle bits");
        const long from = (first + last + 1) / 2 - middle_bits / 2;
        const long to = from + middle_bits;

        for (int offset = 0; offset < Prbs7::period; ++offset) {
            Candidate found;
            found.lag = lag;
            found.first = first;
            found.offset = offset;
            found.window_errors = count(lag, first, offset, from, to);
            if (have_best && found.window_errors > best.window_errors) continue;
            found.total_errors = count(lag, first, offset, first, last + 1);
            // ties go to the fewer errors in all, then to the smaller lag
            const bool better = !have_best || found.window_errors < best.window_errors ||
                                found.total_errors < best.total_errors ||
                                (found.total_errors == best.total_errors && std::labs(found.lag - 1) <
                                                                                std::labs(best.lag - 1));
            if (better) {
                best = found;
                have_best = true;
            }
        }
    }

    PrbsAlignment alignment;
    alignment.bits_checked = na + nb;
    alignment.bit_errors = best.total_errors;
    alignment.prbs_offset = static_cast<int>(
        ((best.offset - best.first) % Prbs7::period + Prbs7::period) % Prbs7::period);
    alignment.interleave_shift = static_cast<int>((1 - best.lag) / 2);
    return alignment;
}

DemuxStream read_demux(const WaveFile& wave, const DemuxColumns& columns, double vdd_v, double start_s) {
    if (columns.bits.size() != 4)
        throw std::invalid_argument("demux needs exactly four bit columns, got " +
                                    std::to_string(columns.bits.size()));
    const double threshold_v = vdd_v / 2.0;
    const std::size_t clkdiv = wave.index(columns.clkdiv);
    std::vector<std::size_t> bits;
    for (const std::string& name : columns.bits) bits.push_back(wave.index(name));

    const std::vector<double> edges = wave.crossing_times(clkdiv, threshold_v, Edge::rising);
    if (edges.size() < 3)
        throw std::runtime_error(columns.clkdiv + ": " + std::to_string(edges.size()) + " rising edges, too few");

    std::vector<double> intervals;
    for (std::size_t i = 1; i < edges.size(); ++i) intervals.push_back(edges[i] - edges[i - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    const double period_s = intervals[intervals.size() / 2];

    DemuxStream stream;
    for (double edge_s : edges) {
        if (edge_s - period_s < start_s) continue;
        const double read_s = edge_s + period_s / 2.0;
        if (!wave.covers(read_s)) break;
        for (std::size_t bit : bits) stream.bits.push_back(wave.value_at(bit, read_s) > threshold_v ? 1 : 0);
        ++stream.words;
    }
    return stream;
}

}  // namespace titratedstrobe
