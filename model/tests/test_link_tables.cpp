// =============================================================================
// test_link_tables.cpp -- corner tables: reading and refusals
// =============================================================================
#include "check.hpp"
#include "link_tables.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

const std::string example = case_path("tables_example");
const std::vector<std::string> table_files{"corner.txt", "ring_fcode.txt", "ring_lock.txt",
                                           "ring_phase.txt", "pulse.txt", "sampler.txt"};

// the example folder copied, with one file rewritten by `edit`
void copy_with(const TempDir& folder, const std::string& file, const std::function<std::string(std::string)>& edit) {
    for (const std::string& name : table_files) {
        std::string text = read_text(example + "/" + name);
        if (name == file) text = edit(text);
        std::ofstream(folder.file(name)) << text;
    }
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) throw Failure("case text lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

// the message of a refused folder, which must name the file and a line
std::string refusal(const std::string& folder) {
    try {
        CornerTables::read(folder);
    } catch (const TableError& error) {
        const std::string message = error.what();
        check(message.find('\n') == std::string::npos, "one-line message: " + message);
        return message;
    }
    throw Failure("folder was read without complaint");
}

void check_names(const std::string& message, const std::string& what) {
    check(message.find(what) != std::string::npos, "message '" + message + "' lacks '" + what + "'");
}

void reads_example() {
    const CornerTables tables = CornerTables::read(example);
    check_near(tables.f_strobe_mhz, 600.0, 0.0, "f_strobe_mhz");
    check(tables.lock_low_code == 16 && tables.lock_high_code == 61, "lock codes 16 and 61");
    check_near(tables.tap_offset_ui[3], 0.75, 0.0, "tap3_ui");
    check(tables.ring_f_mhz.code.size() == 18 && tables.ring_phase_ui.code.size() == 7, "row counts");
    check_near(tables.ring_f_mhz.value[5], 600.0, 0.01, "f at code 36");
    check_near(tables.pulse.ui_ps, 1e6 / 1200.0, 1e-9, "UI is half the strobe period exactly");
    check_near(tables.pulse.vref_v, 0.47, 0.0, "vref_v");
    check_near(tables.setup_ps, 10.0, 0.0, "setup_ps");
    check(tables.pulse.victim_v.size() == 1001, "pulse rows");
}

void missing_file() {
    for (const std::string& name : table_files) {
        TempDir folder;
        copy_with(folder, "", [](std::string text) { return text; });
        std::remove(folder.file(name).c_str());
        check_names(refusal(folder.file("")), name);
    }
}

void missing_key() {
    TempDir corner;
    copy_with(corner, "corner.txt", [](std::string text) { return replace(text, "f_strobe_mhz = 600", ""); });
    const std::string strobe = refusal(corner.file(""));
    check_names(strobe, "corner.txt:");
    check_names(strobe, "f_strobe_mhz");

    TempDir folder;
    copy_with(folder, "pulse.txt", [](std::string text) { return replace(text, "vref_v = 0.47", ""); });
    const std::string message = refusal(folder.file(""));
    check_names(message, "pulse.txt:");
    check_names(message, "vref_v");
}

// corner.txt names the strobe, and ring_lock.txt and pulse.txt must agree
// with it; a strobe changed in one file alone is refused.
void strobe_agrees() {
    const std::vector<std::pair<std::string, std::string>> cases{
        {"corner.txt", "ring_lock.txt"}, {"ring_lock.txt", "ring_lock.txt"}};
    for (const auto& [file, named] : cases) {
        TempDir folder;
        copy_with(folder, file, [](std::string text) { return replace(text, "f_strobe_mhz = 600", "f_strobe_mhz = 800"); });
        const std::string message = refusal(folder.file(""));
        check_names(message, named);
        check_names(message, "f_strobe_mhz");
    }

    TempDir folder;
    copy_with(folder, "", [](std::string text) { return text; });
    for (const std::string name : {"corner.txt", "ring_lock.txt"}) {
        const std::string text = replace(read_text(folder.file(name)), "f_strobe_mhz = 600", "f_strobe_mhz = 800");
        std::ofstream(folder.file(name)) << text;
    }
    check_names(refusal(folder.file("")), "pulse.txt");

    // with the pulse table's UI as well, the corner reads at 1.6 Gb/s
    const std::string pulse = replace(read_text(folder.file("pulse.txt")), "ui_ps = 833.333", "ui_ps = 625");
    std::ofstream(folder.file("pulse.txt")) << pulse;
    const CornerTables tables = CornerTables::read(folder.file(""));
    check_near(tables.f_strobe_mhz, 800.0, 0.0, "f_strobe_mhz");
    check_near(tables.pulse.ui_ps, 625.0, 1e-9, "UI of the 800 MHz strobe");
}

void garbled_rows() {
    struct Garble {
        std::string file, from, to, line;
    };
    const std::vector<Garble> cases{
        {"ring_fcode.txt", "  36    600.00", "  36    6OO.00", "ring_fcode.txt:8:"},    // non-numeric
        {"ring_fcode.txt", "  36    600.00", "  36", "ring_fcode.txt:8:"},              // short row
        {"ring_fcode.txt", "  40    624.57", "  30    624.57", "ring_fcode.txt:9:"},    // out of order
        {"ring_phase.txt", "  39  1.1114", "  39  1.1114  0.2", "ring_phase.txt:9:"},   // long row
        {"pulse.txt", "  330.0  0.407874", "  331.0  0.407874", "pulse.txt:"},         // uneven time step
        {"ring_lock.txt", "lock_low_code = 16", "lock_low_code = 16.5", "ring_lock.txt"},
        {"sampler.txt", "setup_ps = 10", "setup_ps = ten", "sampler.txt:3:"},
        {"ring_phase.txt", "  17  1.4624", "  12  1.4624", "ring_phase.txt:6:"},      // outside the lock codes
    };
    for (const Garble& garble : cases) {
        TempDir folder;
        copy_with(folder, garble.file, [&](std::string text) { return replace(text, garble.from, garble.to); });
        check_names(refusal(folder.file("")), garble.line);
    }
}

// a row at every code of the lock range, as the characterisation writes it
void reads_per_code_phase() {
    TempDir folder;
    copy_with(folder, "ring_phase.txt", [](std::string text) {
        std::string rows = text.substr(0, text.find("  17  1.4624"));
        for (int code = 16; code <= 61; ++code) rows += std::to_string(code) + "  " + std::to_string(1.5 - 0.016 * code) + "\n";
        return rows;
    });
    const CornerTables tables = CornerTables::read(folder.file(""));
    check(tables.ring_phase_ui.code.size() == 46, "46 rows, codes 16 to 61");
    check_near(tables.ring_phase_ui.value[20], 1.5 - 0.016 * 36, 1e-6, "phase at code 36");
}

void link_model_refuses() {
    const ToolRun missing = run_tool("link_model", "--tables " + case_path("no_such_folder") + " --bits 100");
    check_refused(missing, "missing folder");
    check_names(missing.err, "corner.txt");

    TempDir folder;
    copy_with(folder, "ring_fcode.txt", [](std::string text) { return replace(text, "  36    600.00", "  36 x"); });
    const ToolRun garbled = run_tool("link_model", "--tables " + folder.file("") + " --bits 100");
    check_refused(garbled, "garbled row");
    check_names(garbled.err, "ring_fcode.txt:8:");
    check(std::count(garbled.err.begin(), garbled.err.end(), '\n') == 1, "one line on stderr: " + garbled.err);

    const ToolRun drift = run_tool("link_model", "--tables " + example + " --run-tables " + case_path("no_such_folder"));
    check_refused(drift, "missing run tables");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("link tables read the example corner", reads_example);
    suite.run("link tables refuse a missing file", missing_file);
    suite.run("link tables refuse a missing key", missing_key);
    suite.run("link tables refuse a strobe that the files do not share", strobe_agrees);
    suite.run("link tables refuse garbled rows with file and line", garbled_rows);
    suite.run("link tables read a phase row at every code", reads_per_code_phase);
    suite.run("link_model refuses bad tables without figures", link_model_refuses);
    return suite.finish();
}
