// =============================================================================
// test_prbs.cpp -- PRBS7 generator, checker and prbs_check cases
// =============================================================================
#include <array>

#include "check.hpp"
#include "prbs.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

constexpr double ui_s = 833.333e-12;

void generator_known_answer() {
    const std::vector<int> bits = Prbs7::sequence(1, 3 * Prbs7::period);
    const std::string first = "00000110000101000111";
    for (std::size_t i = 0; i < first.size(); ++i) check(bits[i] == first[i] - '0', "bit " + std::to_string(i));

    int ones = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        if (n < Prbs7::period) ones += bits[n];
        if (n >= Prbs7::period) check(bits[n] == bits[n - Prbs7::period], "period 127");
        if (n >= 7) check(bits[n] == (bits[n - 7] ^ bits[n - 6]), "x^7 + x^6 + 1 recurrence");
    }
    check(ones == 64, "64 ones a period");
    check_throws([] { Prbs7 zero(0); }, "seed 0 locks up");
}

// a[i] = s[2i], b[i] = s[2i + 1], with s from the sequence at an offset
void split(const std::vector<int>& s, std::vector<int>& a, std::vector<int>& b) {
    for (std::size_t i = 0; i + 1 < s.size(); i += 2) {
        a.push_back(s[i]);
        b.push_back(s[i + 1]);
    }
}

std::vector<int> line_from(int offset, std::size_t count) {
    const std::vector<int> p = Prbs7::sequence(1, static_cast<std::size_t>(offset) + count);
    return {p.begin() + offset, p.end()};
}

void serial_finds_offset() {
    const PrbsAlignment found = PrbsChecker(1).check_serial(line_from(40, 200));
    check(found.bit_errors == 0 && found.bits_checked == 200, "clean");
    check(found.prbs_offset == 40, "offset " + std::to_string(found.prbs_offset));
}

void interleave_clean_and_planted() {
    std::vector<int> a, b;
    split(line_from(10, 256), a, b);
    const PrbsChecker checker(1);

    PrbsAlignment found = checker.check_interleaved(a, b);
    check(found.bit_errors == 0 && found.bits_checked == 256, "clean");
    check(found.prbs_offset == 10 && found.interleave_shift == 0, "offset 10, shift 0");

    b[30] ^= 1;
    found = checker.check_interleaved(a, b);
    check(found.bit_errors == 1 && found.bits_checked == 256, "one planted error: " +
                                                                  std::to_string(found.bit_errors));
}

void interleave_shift_both_ways() {
    std::vector<int> a, b;
    split(line_from(0, 256), a, b);
    const PrbsChecker checker(1);

    // b starts three bits late
    std::vector<int> b_late(b.begin() + 3, b.end());
    PrbsAlignment found = checker.check_interleaved(a, b_late);
    check(found.bit_errors == 0 && found.interleave_shift == -3, "b late: shift " +
                                                                      std::to_string(found.interleave_shift));
    check(found.bits_checked == 128 + 125, "b late: every bit of both streams");

    // a starts two bits late
    std::vector<int> a_late(a.begin() + 2, a.end());
    found = checker.check_interleaved(a_late, b);
    check(found.bit_errors == 0 && found.interleave_shift == 2, "a late: shift " +
                                                                     std::to_string(found.interleave_shift));
    check(found.prbs_offset == 4, "a late: offset of a[0]");
}

void interleave_swapped() {
    std::vector<int> a, b;
    split(line_from(5, 256), a, b);
    b[40] ^= 1;
    const PrbsAlignment found = PrbsChecker(1).check_interleaved(b, a);
    check(found.bit_errors == 1 && found.bits_checked == 256, "swapped keeps every bit and the one error");
    check(found.interleave_shift == 1, "shift " + std::to_string(found.interleave_shift));
    check(found.prbs_offset == 6, "offset of the first b bit " + std::to_string(found.prbs_offset));
}

// A flip at either end of the stream must not be dropped by the alignment
// that starts one bit later, which is the same serial order less its first
// and last bits.
void interleave_counts_every_bit() {
    const PrbsChecker checker(1);
    for (std::size_t flipped : {std::size_t{0}, std::size_t{135}, std::size_t{68}}) {
        std::vector<int> s = line_from(17, 136);
        s[flipped] ^= 1;
        std::vector<int> a, b;
        split(s, a, b);
        const PrbsAlignment found = checker.check_interleaved(a, b);
        const std::string where = "bit " + std::to_string(flipped) + " flipped: ";
        check(found.bits_checked == 136, where + std::to_string(found.bits_checked) + " bits");
        check(found.bit_errors == 1, where + std::to_string(found.bit_errors) + " errors");
        check(found.prbs_offset == 17 && found.interleave_shift == 0, where + "alignment");
    }
}

void interleave_refuses_short_streams() {
    std::vector<int> a, b;
    split(line_from(0, 40), a, b);
    check_throws([&] { PrbsChecker(1).check_interleaved(a, b); }, "20 bits a stream");
    check_throws([&] { PrbsChecker(1).check_interleaved(a, {}); }, "no b stream");
}

// -----------------------------------------------------------------------------
// prbs_check on demux waveforms
// -----------------------------------------------------------------------------

// Demux A loads the even line bits every 8 UI from 2 ns, demux B the odd
// ones 2 UI later. Words 0 to 2 are inverted and lie before the start.
struct DemuxBench {
    static constexpr int    words = 24;
    static constexpr double t0_s = 2e-9;
    static constexpr double period_s = 8 * ui_s;

    std::string path;

    DemuxBench(const TempDir& folder, int planted_word, int planted_demux = 0, int planted_q = 1)
        : path(folder.file("demux.txt")) {
        const std::vector<int> s = Prbs7::sequence(1, 8 * words);
        std::vector<LogicTrace> traces(10, LogicTrace(1.8, 60e-12, false));

        for (int w = 0; w < words; ++w) {
            for (int demux = 0; demux < 2; ++demux) {
                const double edge_s = t0_s + w * period_s + demux * 2 * ui_s;
                LogicTrace& clkdiv = traces[static_cast<std::size_t>(5 * demux)];
                clkdiv.set(edge_s, true);
                clkdiv.set(edge_s + 4 * ui_s, false);
                for (int q = 0; q < 4; ++q) {
                    int bit = s[static_cast<std::size_t>(8 * w + 2 * q + demux)];
                    if (w < 3) bit ^= 1;
                    if (w == planted_word && demux == planted_demux && q == planted_q) bit ^= 1;
                    traces[static_cast<std::size_t>(5 * demux + 1 + q)].set(edge_s + 100e-12, bit != 0);
                }
            }
        }
        write_traces(path, {"v(xa.clkdiv)", "v(xa.q0)", "v(xa.q1)", "v(xa.q2)", "v(xa.q3)", "v(xb.clkdiv)",
                            "v(xb.q0)", "v(xb.q1)", "v(xb.q2)", "v(xb.q3)"},
                     traces, t0_s + words * period_s);
    }

    std::string arguments(bool swapped, double start_s) const {
        const std::string a = "--a-clkdiv xa.clkdiv --a-bits xa.q0,xa.q1,xa.q2,xa.q3";
        const std::string b = "--b-clkdiv xb.clkdiv --b-bits xb.q0,xb.q1,xb.q2,xb.q3";
        std::string columns = a + " " + b;
        if (swapped) {
            columns = "--a-clkdiv xb.clkdiv --a-bits xb.q0,xb.q1,xb.q2,xb.q3 "
                      "--b-clkdiv xa.clkdiv --b-bits xa.q0,xa.q1,xa.q2,xa.q3";
        }
        return "--wave " + path + " --vdd 1.8 --seed 1 --start-ns " + std::to_string(start_s * 1e9) + " " + columns;
    }
};

constexpr double start_s = DemuxBench::t0_s + 1.9 * DemuxBench::period_s;

void tool_planted_error() {
    TempDir folder;
    const DemuxBench bench(folder, 5);
    const ToolRun run = run_tool("prbs_check", bench.arguments(false, start_s));
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("bits_checked"), 168, 0, "21 words of 8 bits");
    check_near(run.figure("bit_errors"), 1, 0, "the planted error alone");
    check_near(run.figure("prbs_offset"), 24, 0, "first kept A bit is line bit 24");
    check_near(run.figure("interleave_shift"), 0, 0, "shift");
}

void tool_clean() {
    TempDir folder;
    const DemuxBench bench(folder, -1);
    const ToolRun run = run_tool("prbs_check", bench.arguments(false, start_s));
    check_near(run.figure("bit_errors"), 0, 0, "no errors after start");
}

void tool_swapped() {
    TempDir folder;
    const DemuxBench bench(folder, 5);
    const ToolRun run = run_tool("prbs_check", bench.arguments(true, start_s));
    check(run.status == 0, "exit status: " + run.err);
    check_near(run.figure("bits_checked"), 168, 0, "bits");
    check_near(run.figure("bit_errors"), 1, 0, "errors");
    check_near(run.figure("prbs_offset"), 25, 0, "first B bit is line bit 25");
    check_near(run.figure("interleave_shift"), 1, 0, "shift");
}

// words 3 to 23 are read, so line bit 24 is the first and bit 191 the last
void tool_first_and_last_bits() {
    const std::vector<std::array<int, 3>> plants{{3, 0, 0}, {23, 1, 3}};
    for (const auto& [word, demux, q] : plants) {
        TempDir folder;
        const DemuxBench bench(folder, word, demux, q);
        const ToolRun run = run_tool("prbs_check", bench.arguments(false, start_s));
        const std::string where = "word " + std::to_string(word) + ": ";
        check(run.status == 0, where + "exit status: " + run.err);
        check_near(run.figure("bits_checked"), 168, 0, where + "bits");
        check_near(run.figure("bit_errors"), 1, 0, where + "errors");
    }
}

void tool_too_few_words() {
    TempDir folder;
    const DemuxBench bench(folder, 5);
    const ToolRun run = run_tool("prbs_check", bench.arguments(false, 2e-9 + 10 * DemuxBench::period_s));
    check_refused(run, "13 words a demux");
    check(run.err.find("16 needed") != std::string::npos, "message: " + run.err);
}

}  // namespace

int main() {
    Suite suite;
    suite.run("prbs7 generator known answer", generator_known_answer);
    suite.run("prbs checker serial offset", serial_finds_offset);
    suite.run("prbs checker clean and planted error", interleave_clean_and_planted);
    suite.run("prbs checker interleave shift both ways", interleave_shift_both_ways);
    suite.run("prbs checker swapped streams", interleave_swapped);
    suite.run("prbs checker counts the first, last and a middle bit", interleave_counts_every_bit);
    suite.run("prbs checker refuses short streams", interleave_refuses_short_streams);
    suite.run("prbs_check planted error after start", tool_planted_error);
    suite.run("prbs_check clean stream", tool_clean);
    suite.run("prbs_check swapped demux columns", tool_swapped);
    suite.run("prbs_check counts the first and last bits read", tool_first_and_last_bits);
    suite.run("prbs_check refuses too few words", tool_too_few_words);
    return suite.finish();
}
