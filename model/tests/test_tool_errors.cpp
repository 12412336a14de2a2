// =============================================================================
// test_tool_errors.cpp -- every tool refuses bad input without figures
// =============================================================================
#include "check.hpp"

using namespace titratedstrobe::test;

namespace {

struct ToolCase {
    std::string tool;
    std::string wave_option;  // the file that is broken
    std::string rest;         // other options, with one column (q9) that no case file holds
};

}  // namespace

int main() {
    const std::vector<ToolCase> tools{
        {"prbs_check", "--wave", "--vdd 1.8 --seed 1 --a-clkdiv clk --a-bits d,d,q9,d --b-clkdiv clk --b-bits d,d,d,d"},
        {"eye_measure", "--wave", "--signal d --vref 0.9 --ui-ps 833.3 --ref q9 --vdd 1.8"},
        {"edge_phase", "--wave", "--signal clk --ref q9 --period-ps 1666.7 --vdd 1.8"},
        {"pulse_vs_s21", "--ac",
         "--s21 'v(out)' --tran " + case_path("wave_ok.txt") +
             " --out q9 --delay-ps 100 --edge-ps 50 --width-ps 783 --amplitude-v 1"},
    };
    const std::vector<std::pair<std::string, std::string>> inputs{
        {"missing file", "no_such_file.txt"},
        {"empty file", "wave_empty.txt"},
        {"short row", "wave_short_row.txt"},
        {"garbled number", "wave_garbled.txt"},
    };

    Suite suite;
    for (const ToolCase& tool : tools) {
        for (const auto& [what, file] : inputs) {
            suite.run(tool.tool + " refuses " + what, [&] {
                check_refused(run_tool(tool.tool, tool.wave_option + " " + case_path(file) + " " + tool.rest), what);
            });
        }

        // a readable file without the named column
        const std::string good = tool.tool == "pulse_vs_s21" ? "ac_complex.txt" : "wave_ok.txt";
        suite.run(tool.tool + " refuses missing column", [&] {
            const ToolRun run = run_tool(tool.tool, tool.wave_option + " " + case_path(good) + " " + tool.rest);
            check_refused(run, "missing column");
            check(run.err.find("no column 'q9'") != std::string::npos, "message names q9: " + run.err);
        });

        suite.run(tool.tool + " refuses missing option", [&] {
            check_refused(run_tool(tool.tool, tool.wave_option + " " + case_path(good)), "missing option");
        });
    }
    return suite.finish();
}
