// =============================================================================
// test_wave_file.cpp -- wrdata reader cases
// =============================================================================
#include "check.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

void reads_columns() {
    const WaveFile wave(case_path("wave_ok.txt"));
    check(wave.names().size() == 4, "four columns");
    check(wave.rows() == 6, "six rows");
    check(wave.index("v(clk)") == 1, "exact name");
    check(wave.index("d") == 2, "bare net finds v(d)");
    check(wave.index("REF") == 3, "case-insensitive name");
    check_near(wave.scale_back(), 1e-9, 1e-21, "last time");
}

void interpolates() {
    const WaveFile wave(case_path("wave_ok.txt"));
    check_near(wave.value_at(wave.index("d"), 3e-10), 1.2, 1e-12, "d at 300 ps");
    check_near(wave.value_at(wave.index("clk"), 1.25e-10), 0.45, 1e-12, "clk at 125 ps");
    check_near(wave.value_at(wave.index("clk"), 0.0), 0.0, 0.0, "first row");
    check_throws([&] { wave.value_at(1, 1.1e-9); }, "time past the end");
}

void crossings_have_direction() {
    const WaveFile wave(case_path("wave_ok.txt"));
    const std::size_t clk = wave.index("clk");
    const std::size_t d = wave.index("d");

    const std::vector<Crossing> all = wave.crossings(d, 0.9, Edge::any);
    check(all.size() == 2, "d crosses twice");
    check_near(all[0].time_s, 3.5e-10, 1e-18, "d falling time");
    check(!all[0].rising, "d falls first");
    check_near(all[1].time_s, 8e-10, 1e-18, "d rising time");
    check(all[1].rising, "d rises second");

    const std::vector<double> rising = wave.crossing_times(clk, 0.9, Edge::rising);
    const std::vector<double> falling = wave.crossing_times(clk, 0.9, Edge::falling);
    check(rising.size() == 1 && falling.size() == 1, "one clk edge each way");
    check_near(rising[0], 1.5e-10, 1e-18, "clk rising time");
    check_near(falling[0], 5.5e-10, 1e-18, "clk falling time");
    check(wave.crossing_times(clk, 0.9, Edge::any, 2e-10).size() == 1, "from_s drops the earlier edge");
}

void complex_vector_twice() {
    const WaveFile ac(case_path("ac_complex.txt"));
    check(ac.index("v(out)", 0) == 1 && ac.index("out", 1) == 2, "real then imaginary");
    check_near(ac.column(2)[1], -1.55223096e-01, 1e-12, "imaginary at 1 GHz");
    check_throws([&] { ac.index("v(out)", 2); }, "third occurrence");
}

void refuses(const std::string& name, const std::string& expected) {
    try {
        const WaveFile wave(case_path(name));
    } catch (const std::exception& error) {
        const std::string message = error.what();
        check(message.find(expected) != std::string::npos, name + ": message '" + message + "' lacks '" +
                                                               expected + "'");
        return;
    }
    throw Failure(name + " was accepted");
}

void refuses_missing_column() {
    const WaveFile wave(case_path("wave_ok.txt"));
    try {
        wave.index("v(q9)");
    } catch (const std::exception& error) {
        check(std::string(error.what()).find("no column 'v(q9)'") != std::string::npos, "message names the column");
        return;
    }
    throw Failure("missing column accepted");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("wave_file reads columns", reads_columns);
    suite.run("wave_file interpolates", interpolates);
    suite.run("wave_file crossings have direction", crossings_have_direction);
    suite.run("wave_file complex vector twice", complex_vector_twice);
    suite.run("wave_file refuses missing file", [] { refuses("no_such_file.txt", "cannot open"); });
    suite.run("wave_file refuses empty file", [] { refuses("wave_empty.txt", "empty file"); });
    suite.run("wave_file refuses short row", [] { refuses("wave_short_row.txt", ":4: 3 fields, expected 4"); });
    suite.run("wave_file refuses garbled number", [] { refuses("wave_garbled.txt", ":5: '0.9abc' is not a number"); });
    suite.run("wave_file refuses missing header", [] { refuses("wave_no_header.txt", "not column names"); });
    suite.run("wave_file refuses backwards time", [] { refuses("wave_backwards.txt", ":6: time goes backwards"); });
    suite.run("wave_file refuses missing column", refuses_missing_column);
    return suite.finish();
}
