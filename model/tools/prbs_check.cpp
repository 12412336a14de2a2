// =============================================================================
// prbs_check.cpp -- PRBS7 check of two recovered demux streams
// =============================================================================
#include <stdexcept>
#include <string>

#include "prbs.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

constexpr long min_words = 16;

const char* usage =
    "prbs_check --wave FILE --vdd V [--start-ns T] --seed S "
    "--a-clkdiv NAME --a-bits Q0,Q1,Q2,Q3 --b-clkdiv NAME --b-bits Q0,Q1,Q2,Q3";

Report check(const Options& options) {
    const WaveFile wave(options.text("wave"));
    const double vdd_v = options.number("vdd");
    const double start_s = options.number("start-ns", 0.0) * 1e-9;
    const long seed = options.integer("seed");
    if (seed < 1 || seed > 127) throw UsageError("--seed must be 1 to 127");

    const DemuxStream a = read_demux(wave, {options.text("a-clkdiv"), options.list("a-bits")}, vdd_v, start_s);
    const DemuxStream b = read_demux(wave, {options.text("b-clkdiv"), options.list("b-bits")}, vdd_v, start_s);
    if (a.words < min_words || b.words < min_words)
        throw std::runtime_error("only " + std::to_string(a.words) + " (A) and " + std::to_string(b.words) +
                                 " (B) words after start, " + std::to_string(min_words) + " needed per demux");

    const PrbsAlignment alignment = PrbsChecker(static_cast<unsigned>(seed)).check_interleaved(a.bits, b.bits);

    const long bits_read = 4 * (a.words + b.words);
    if (alignment.bits_checked < bits_read)
        throw std::runtime_error("only " + std::to_string(alignment.bits_checked) + " of the " +
                                 std::to_string(bits_read) + " bits read were compared");

    Report report;
    report.add_count("bits_checked", alignment.bits_checked);
    report.add_count("demux_words", a.words + b.words);
    report.add_count("bit_errors", alignment.bit_errors);
    report.add_count("prbs_offset", alignment.prbs_offset);
    report.add_count("interleave_shift", alignment.interleave_shift);
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("prbs_check", usage, argc, argv,
                    {"wave", "vdd", "start-ns", "seed", "a-clkdiv", "a-bits", "b-clkdiv", "b-bits"}, check);
}
