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
    PrbsAlignment best;
    bool have_best = false;

    // shifts in order of size, so a tie keeps the smaller one
    std::vector<int> shifts{0};
    for (int shift = 1; shift <= max_shift; ++shift) {
        shifts.push_back(shift);
        shifts.push_back(-shift);
    }

    for (bool a_first : {true, false}) {
        const std::vector<int>& first = a_first ? a : b;
        const std::vector<int>& second = a_first ? b : a;
        const long n_first = a_first ? na : nb;
        const long n_second = a_first ? nb : na;

        for (int shift : shifts) {
            // line stream first[i], second[i + shift], first[i + 1], ...
            const long begin = std::max(0L, -static_cast<long>(shift));
            const long end = std::min(n_first, n_second - shift);
            if (end - begin < 1) continue;

            std::vector<int> line;
            line.reserve(static_cast<std::size_t>(2 * (end - begin)));
            for (long i = begin; i < end; ++i) {
                line.push_back(first[static_cast<std::size_t>(i)]);
                line.push_back(second[static_cast<std::size_t>(i + shift)]);
            }

            PrbsAlignment found = check_serial(line);

            // offset of a[0], and the shift in a-first terms
            const long a_line = a_first ? 0 : 1;
            const long a_index = a_first ? begin : begin + shift;
            found.prbs_offset = static_cast<int>(
                ((found.prbs_offset + a_line - 2 * a_index) % Prbs7::period + Prbs7::period) % Prbs7::period);
            found.interleave_shift = a_first ? shift : 1 - shift;

            const bool better = !have_best || found.bit_errors < best.bit_errors ||
                                (found.bit_errors == best.bit_errors && found.bits_checked > best.bits_checked);
            if (better) {
                best = found;
                have_best = true;
            }
        }
    }
    if (!have_best) throw std::runtime_error("streams too short to interleave");
    return best;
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
