// =============================================================================
// link_tables.cpp -- characterisation tables of one corner
// =============================================================================
#include "link_tables.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace titratedstrobe {

namespace {

constexpr int    max_code         = 127;
constexpr double step_tolerance   = 0.01;  // of step_ps, for the pulse time column
constexpr double ui_tolerance     = 1e-3;
constexpr double strobe_tolerance = 1e-6;  // of f_strobe_mhz, between corner.txt and ring_lock.txt

bool parse_number(const std::string& text, double& value) {
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string trim(const std::string& text) {
    const std::size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    const std::size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

}  // namespace

// -----------------------------------------------------------------------------
// TableFile
// -----------------------------------------------------------------------------

TableFile::TableFile(const std::string& path, const Shape& shape) : path_(path) {
    std::ifstream file(path);
    if (!file) throw TableError(path + ": cannot open");

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const std::size_t hash = line.find('#');
        const std::string body = trim(hash == std::string::npos ? line : line.substr(0, hash));
        if (body.empty()) continue;

        // key
        const std::size_t equals = body.find('=');
        if (equals != std::string::npos) {
            const std::string name = trim(body.substr(0, equals));
            double value = 0.0;
            if (name.empty() || name.find_first_of(" \t") != std::string::npos)
                throw TableError(where + "bad key name '" + name + "'");
            if (!parse_number(trim(body.substr(equals + 1)), value))
                throw TableError(where + "key '" + name + "' is not a number");
            if (!keys_.emplace(name, value).second) throw TableError(where + "key '" + name + "' given twice");
            continue;
        }

        // row
        std::istringstream words(body);
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            double value = 0.0;
            if (!parse_number(word, value)) throw TableError(where + "'" + word + "' is not a number");
            row.push_back(value);
        }
        if (shape.columns == 0) throw TableError(where + "a row in a file of keys only");
        if (row.size() != shape.columns)
            throw TableError(where + "row has " + std::to_string(row.size()) + " numbers, " +
                             std::to_string(shape.columns) + " expected");
        if (shape.rising && !rows_.empty() && !(row[0] > rows_.back()[0]))
            throw TableError(where + "first column does not rise");
        rows_.push_back(row);
        row_lines_.push_back(number);
    }

    for (const std::string& name : shape.keys)
        if (!keys_.count(name)) throw TableError(path + ":" + std::to_string(number) + ": no key '" + name + "'");
    if (rows_.size() < shape.min_rows)
        throw TableError(path + ":" + std::to_string(number) + ": " + std::to_string(rows_.size()) + " rows, " +
                         std::to_string(shape.min_rows) + " needed");
    if (shape.max_rows != 0 && rows_.size() > shape.max_rows)
        throw TableError(path + ":" + std::to_string(row_lines_[shape.max_rows]) + ": more than " +
                         std::to_string(shape.max_rows) + " rows");
}

double TableFile::key(const std::string& name) const {
    auto found = keys_.find(name);
    if (found == keys_.end()) throw TableError(path_ + ": no key '" + name + "'");
    return found->second;
}

std::vector<double> TableFile::column(std::size_t column) const {
    std::vector<double> values;
    for (const std::vector<double>& row : rows_) values.push_back(row[column]);
    return values;
}

void TableFile::fail_row(std::size_t row, const std::string& what) const {
    throw TableError(path_ + ":" + std::to_string(row_lines_.at(row)) + ": " + what);
}

void TableFile::fail(const std::string& what) const { throw TableError(path_ + ": " + what); }

// -----------------------------------------------------------------------------
// CornerTables
// -----------------------------------------------------------------------------

namespace {

int key_code(const TableFile& table, const std::string& name) {
    const double value = table.key(name);
    if (value != std::floor(value) || value < 0 || value > max_code)
        table.fail("key '" + name + "' is not a code 0 to 127");
    return static_cast<int>(value);
}

void check_codes(const TableFile& table, int low, int high) {
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const double code = table.at(row, 0);
        if (code < low || code > high)
            table.fail_row(row, "code outside " + std::to_string(low) + " to " + std::to_string(high));
    }
}

void read_free_ring(CornerTables& tables) {
    auto path = [&](const char* name) { return tables.folder + "/" + name; };

    // corner
    const TableFile corner(path("corner.txt"), {{"vdd_v", "temp_c", "f_strobe_mhz"}, 0, 0, 0, true});
    tables.vdd_v = corner.key("vdd_v");
    tables.temp_c = corner.key("temp_c");
    tables.f_strobe_mhz = corner.key("f_strobe_mhz");
    if (!(tables.f_strobe_mhz > 0.0)) corner.fail("f_strobe_mhz is not positive");

    // free-running ring
    const TableFile fcode(path("ring_fcode.txt"), {{}, 2, 5, 0, true});
    check_codes(fcode, 0, max_code);
    for (std::size_t row = 0; row < fcode.rows(); ++row)
        if (!(fcode.at(row, 1) > 0.0)) fcode.fail_row(row, "frequency is not positive");
    tables.ring_f_mhz = {fcode.column(0), fcode.column(1)};
}

}  // namespace

CornerTables CornerTables::read_calibration(const std::string& folder) {
    CornerTables tables{};
    tables.folder = folder;
    read_free_ring(tables);
    return tables;
}

CornerTables CornerTables::read(const std::string& folder) {
    CornerTables tables;
    tables.folder = folder;
    auto path = [&](const char* name) { return folder + "/" + name; };
    read_free_ring(tables);

    // lock range, which holds only at the strobe it was measured against
    const TableFile lock(path("ring_lock.txt"), {{"f_strobe_mhz", "lock_low_code", "lock_high_code"}, 0, 0, 0, true});
    tables.lock_low_code = key_code(lock, "lock_low_code");
    tables.lock_high_code = key_code(lock, "lock_high_code");
    if (std::fabs(lock.key("f_strobe_mhz") - tables.f_strobe_mhz) > strobe_tolerance * tables.f_strobe_mhz)
        lock.fail("f_strobe_mhz is not the strobe of corner.txt");
    if (tables.lock_high_code <= tables.lock_low_code) lock.fail("lock_high_code is not above lock_low_code");

    // locked phase, a row at every code of the lock range at most
    const TableFile phase(path("ring_phase.txt"), {{"tap1_ui", "tap2_ui", "tap3_ui"}, 2, 5, max_code + 1, true});
    check_codes(phase, tables.lock_low_code, tables.lock_high_code);
    tables.ring_phase_ui = {phase.column(0), phase.column(1)};
    tables.tap_offset_ui[0] = 0.0;
    tables.tap_offset_ui[1] = phase.key("tap1_ui");
    tables.tap_offset_ui[2] = phase.key("tap2_ui");
    tables.tap_offset_ui[3] = phase.key("tap3_ui");

    // pulse response
    const TableFile pulse(path("pulse.txt"), {{"ui_ps", "step_ps", "v_low", "v_high", "vref_v"}, 4, 4, 0, true});
    PulseTable& response = tables.pulse;
    response.ui_ps = pulse.key("ui_ps");
    response.step_ps = pulse.key("step_ps");
    response.v_low = pulse.key("v_low");
    response.v_high = pulse.key("v_high");
    response.vref_v = pulse.key("vref_v");
    if (!(response.ui_ps > 0.0) || !(response.step_ps > 0.0)) pulse.fail("ui_ps and step_ps must be positive");
    if (!(response.v_high > response.v_low)) pulse.fail("v_high is not above v_low");
    for (std::size_t row = 1; row < pulse.rows(); ++row) {
        const double step = pulse.at(row, 0) - pulse.at(row - 1, 0);
        if (std::fabs(step - response.step_ps) > step_tolerance * response.step_ps)
            pulse.fail_row(row, "time step is not step_ps");
    }
    // The strobe sets the UI, so data and strobe cannot drift apart over a
    // long run through a rounded ui_ps.
    const double strobe_ui_ps = 1e6 / tables.f_strobe_mhz / 2.0;
    if (std::fabs(response.ui_ps - strobe_ui_ps) > ui_tolerance * strobe_ui_ps)
        pulse.fail("ui_ps is not half the strobe period of ring_lock.txt");
    response.ui_ps = strobe_ui_ps;
    response.t_first_ps = pulse.at(0, 0);
    response.victim_v = pulse.column(1);
    response.xtalk_a_v = pulse.column(2);
    response.xtalk_b_v = pulse.column(3);

    // sampler
    const TableFile sampler(path("sampler.txt"), {{"offset_mv", "setup_ps", "hold_ps"}, 0, 0, 0, true});
    tables.offset_mv = sampler.key("offset_mv");
    tables.setup_ps = sampler.key("setup_ps");
    tables.hold_ps = sampler.key("hold_ps");
    if (tables.setup_ps + tables.hold_ps < 0.0) sampler.fail("setup_ps + hold_ps is negative");
    return tables;
}

}  // namespace titratedstrobe
