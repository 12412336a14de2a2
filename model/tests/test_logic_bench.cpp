// =============================================================================
// test_logic_bench.cpp -- logic_bench case selection and miss count
// =============================================================================
#include "check.hpp"

using namespace titratedstrobe::test;

namespace {

int case_lines(const ToolRun& run) {
    int lines = 0;
    for (std::size_t at = run.out.find("case "); at != std::string::npos; at = run.out.find("case ", at + 1))
        lines += at == 0 || run.out[at - 1] == '\n';
    return lines;
}

// The ring moved out of lock in run with slip_seen held low: the count
// alone sets lock_lost, and one case runs with only its miss count printed.
void count_only_case() {
    const ToolRun run = run_tool("logic_bench", "--case ring_out_of_range_slip_seen_low");
    check(run.status == 0, "exit status: " + run.err);
    check(run.out.find("case ring_out_of_range_slip_seen_low: pass") != std::string::npos, "case passes: " + run.out);
    check(case_lines(run) == 1, "one case line: " + run.out);
    check(run.figure("case_misses") == 0, "no miss");
    check(run.figures.size() == 1, "only case_misses printed: " + run.out);
}

void unknown_case_refused() {
    check_refused(run_tool("logic_bench", "--case no_such_case"), "unknown case");
    check_refused(run_tool("logic_bench", "--case"), "case without a name");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("logic_bench count-only lock loss case", count_only_case);
    suite.run("logic_bench refuses an unknown case", unknown_case_refused);
    return suite.finish();
}
