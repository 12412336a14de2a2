// =============================================================================
// aperture.cpp -- sampler setup and hold against clk_local and the clk pin
// =============================================================================
#include <cstdio>
#include <stdexcept>
#include <string>

#include "aperture.hpp"
#include "tool.hpp"
#include "wave_file.hpp"

using namespace titratedstrobe;

namespace {

const char* usage =
    "aperture --wave FILE --vdd V --clk NAME --pin NAME --data NAME --set NAME --clear NAME --q NAME "
    "--skip N --references N --order CHECK,CHECK,... [--table FILE]";

std::vector<Check> read_order(const Options& options) {
    std::vector<Check> order;
    for (const std::string& item : options.list("order")) {
        if (item == "setup")
            order.push_back(Check::setup);
        else if (item == "hold")
            order.push_back(Check::hold);
        else
            throw UsageError("--order item '" + item + "' is neither setup nor hold");
    }
    return order;
}

std::size_t count_option(const Options& options, const std::string& name) {
    const long value = options.integer(name);
    if (value < 0) throw UsageError("--" + name + " must not be negative");
    return static_cast<std::size_t>(value);
}

// One row a tested edge, for plots and for reading a failure.
void write_table(const std::string& path, const ApertureSweep& sweep) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# edge check(0 setup, 1 hold) bit offset_ps offset_pin_ps decided decision push_out_ps pass\n");
    for (const ApertureSweep::Test& test : sweep.tests())
        std::fprintf(file, "%zu %d %d %.3f %.3f %d %d %.3f %d\n", test.edge, test.check == Check::hold ? 1 : 0,
                     test.bit ? 1 : 0, test.offset_ps, test.offset_pin_ps, test.decided ? 1 : 0,
                     test.decision ? 1 : 0, test.push_out_ps, test.pass ? 1 : 0);
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": write failed");
}

Report measure(const Options& options) {
    const WaveFile wave(options.text("wave"));
    const double vdd_v = options.number("vdd");
    if (!(vdd_v > 0.0)) throw UsageError("--vdd must be positive");
    const ApertureNets nets{options.text("clk"), options.text("pin"),   options.text("data"),
                            options.text("set"), options.text("clear"), options.text("q")};
    const SweepPlan plan{count_option(options, "skip"), count_option(options, "references"), read_order(options)};

    const ApertureSweep sweep(wave, vdd_v, nets, plan);
    if (options.has("table")) write_table(options.text("table"), sweep);

    const double setup_ps = sweep.limit_ps(Check::setup, false);
    const double hold_ps = sweep.limit_ps(Check::hold, false);
    Report report;
    report.add("setup_ps", setup_ps);
    report.add("hold_ps", hold_ps);
    report.add("aperture_ps", setup_ps + hold_ps);
    report.add("setup_pin_ps", sweep.limit_ps(Check::setup, true));
    report.add("hold_pin_ps", sweep.limit_ps(Check::hold, true));
    report.add("clk_local_delay_ps", sweep.clk_local_delay_ps());
    report.add("clk_to_q_rise_ps", sweep.clk_to_q_ps(true));
    report.add("clk_to_q_fall_ps", sweep.clk_to_q_ps(false));
    report.add_count("tests", static_cast<long>(sweep.tests().size()));
    return report;
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("aperture", usage, argc, argv,
                    {"wave", "vdd", "clk", "pin", "data", "set", "clear", "q", "skip", "references", "order", "table"},
                    measure);
}
