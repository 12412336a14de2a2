// =============================================================================
// test_link_calonly.cpp -- link_model calibration alone
// =============================================================================
#include "check.hpp"

using namespace titratedstrobe::test;

namespace {

const std::string example = case_path("tables_example");

void copy_table(const std::string& name, const TempDir& folder) {
    std::filesystem::copy_file(example + "/" + name, folder.file(name));
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file) throw std::runtime_error(path + ": cannot write");
}

// The example's corner and f(code) alone calibrate to the code and count of
// a full run on all its tables.
void calibrates_like_full_run() {
    TempDir folder;
    copy_table("corner.txt", folder);
    copy_table("ring_fcode.txt", folder);
    const ToolRun alone = run_tool("link_model", "--tables " + folder.file("") + " --cal-only");
    check(alone.status == 0, "exit status: " + alone.err);
    check(alone.figure("cal_done") == 1 && alone.figure("cal_timeout") == 0 && alone.figure("no_strobe") == 0,
          "calibrated");
    check(alone.figure("cal_code") == 36, "code 36 of the table's 600 MHz row");
    check_near(alone.figure("cal_f_model_mhz"), 600.0, 1e-6, "f(code) at the calibrated code");

    const ToolRun full = run_tool("link_model", "--tables " + example + " --bits 1000");
    check(full.status == 0, "full run exit status: " + full.err);
    check(alone.figure("cal_code") == full.figure("cal_code"), "same code as the full run");
    check(alone.figure("cal_count") == full.figure("cal_count"), "same count as the full run");
}

// The strobe of corner.txt is the target: at 800 MHz the example ring
// calibrates to code 72 (797.98 MHz), not to the 600 MHz code 36.
void calibrates_to_the_strobe_of_the_corner() {
    TempDir folder;
    write_text(folder.file("corner.txt"), "vdd_v = 1.8\ntemp_c = 27\nf_strobe_mhz = 800\n");
    copy_table("ring_fcode.txt", folder);
    const ToolRun run = run_tool("link_model", "--tables " + folder.file("") + " --cal-only");
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("cal_done") == 1 && run.figure("cal_timeout") == 0, "calibrated");
    check(run.figure("cal_code") == 72, "code 72 of the table's 798 MHz row");
    check_near(run.figure("cal_f_model_mhz"), 797.98, 1e-6, "f(code) at the calibrated code");
    check_near(run.figure("cal_count"), 1024.0 * 800.0 / 797.98, 2.0, "count against the 800 MHz strobe");
}

// A ring from 650 to 1200 MHz cannot come down to 600 MHz: every window
// counts 1024 * 600 / f below the verify band, so calibration times out on
// a code whose fitted f(code) lies between the table's neighbouring rows.
void unreachable_strobe_times_out() {
    TempDir folder;
    copy_table("corner.txt", folder);
    write_text(folder.file("ring_fcode.txt"), "# code f_mhz\n0 650\n32 800\n64 940\n96 1070\n127 1200\n");
    const ToolRun run = run_tool("link_model", "--tables " + folder.file("") + " --cal-only");
    check(run.status == 0, "exit status: " + run.err);
    check(run.figure("cal_timeout") == 1 && run.figure("cal_done") == 0 && run.figure("no_strobe") == 0,
          "timed out with a flag");

    const double code = run.figure("cal_code");
    const double f_mhz = run.figure("cal_f_model_mhz");
    const double rows_code[] = {0, 32, 64, 96, 127};
    const double rows_mhz[] = {650, 800, 940, 1070, 1200};
    check(code >= 0 && code <= 127, "code on the DAC");
    for (int row = 0; row + 1 < 5; ++row)
        if (code >= rows_code[row] && code <= rows_code[row + 1])
            check(f_mhz >= rows_mhz[row] && f_mhz <= rows_mhz[row + 1],
                  "f " + std::to_string(f_mhz) + " outside the rows around code " + std::to_string(code));
    check_near(run.figure("cal_count"), 1024.0 * 600.0 / f_mhz, 2.0, "count of the last window at f(code)");
    check(run.figure("cal_count") < 1014, "count below the verify band");
}

// Only the tables it needs are read, and those must be there and sound.
void bad_tables_refused() {
    TempDir missing;
    copy_table("corner.txt", missing);
    const ToolRun no_fcode = run_tool("link_model", "--tables " + missing.file("") + " --cal-only");
    check_refused(no_fcode, "no ring_fcode.txt");
    check(no_fcode.err.find("ring_fcode.txt") != std::string::npos, "message names the file: " + no_fcode.err);

    TempDir garbled;
    copy_table("ring_fcode.txt", garbled);
    write_text(garbled.file("corner.txt"), "vdd_v = 1.8\ntemp_c = warm\n");
    const ToolRun bad_corner = run_tool("link_model", "--tables " + garbled.file("") + " --cal-only");
    check_refused(bad_corner, "garbled corner.txt");
    check(bad_corner.err.find("corner.txt:2:") != std::string::npos, "message names file and line: " + bad_corner.err);

    TempDir no_strobe;
    copy_table("ring_fcode.txt", no_strobe);
    write_text(no_strobe.file("corner.txt"), "vdd_v = 1.8\ntemp_c = 27\n");
    const ToolRun unknown = run_tool("link_model", "--tables " + no_strobe.file("") + " --cal-only");
    check_refused(unknown, "corner.txt without a strobe");
    check(unknown.err.find("f_strobe_mhz") != std::string::npos, "message names the key: " + unknown.err);

    write_text(no_strobe.file("corner.txt"), "vdd_v = 1.8\ntemp_c = 27\nf_strobe_mhz = 0\n");
    check_refused(run_tool("link_model", "--tables " + no_strobe.file("") + " --cal-only"), "a strobe of 0 MHz");
}

void other_options_refused() {
    check_refused(run_tool("link_model", "--tables " + example + " --cal-only --bits 1000"), "--bits with --cal-only");
    check_refused(run_tool("link_model", "--cal-only --tables " + example + " --cal-only"), "--cal-only twice");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link_model --cal-only calibrates as a full run", calibrates_like_full_run);
    suite.run("link_model --cal-only calibrates to the strobe of corner.txt", calibrates_to_the_strobe_of_the_corner);
    suite.run("link_model --cal-only times out on an unreachable strobe", unreachable_strobe_times_out);
    suite.run("link_model --cal-only refuses a missing or garbled table", bad_tables_refused);
    suite.run("link_model --cal-only refuses other options", other_options_refused);
    return suite.finish();
}
