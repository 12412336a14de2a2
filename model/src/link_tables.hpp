// =============================================================================
// link_tables.hpp -- characterisation tables of one corner
// =============================================================================
#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace titratedstrobe {

// Raised with a one-line message that names the file and, where there is
// one, the line.
struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A plain text table: `#` comments, `name = number` keys and rows of
// whitespace-separated numbers.
class TableFile {
public:
    struct Shape {
        std::vector<std::string> keys;          // required
        std::size_t              columns = 0;   // 0 for a file without rows
        std::size_t              min_rows = 0;
        std::size_t              max_rows = 0;  // 0 for no limit
        bool                     rising = true; // first column strictly rising
    };

    TableFile(const std::string& path, const Shape& shape);

    const std::string& path() const { return path_; }
    double             key(const std::string& name) const;
    std::size_t        rows() const { return rows_.size(); }
    double             at(std::size_t row, std::size_t column) const { return rows_[row][column]; }
    std::vector<double> column(std::size_t column) const;

    // "path:line: what", for checks made after reading
    [[noreturn]] void fail_row(std::size_t row, const std::string& what) const;
    [[noreturn]] void fail(const std::string& what) const;

private:
    std::string                      path_;
    std::map<std::string, double>    keys_;
    std::vector<std::vector<double>> rows_;
    std::vector<int>                 row_lines_;
};

// -----------------------------------------------------------------------------
// one corner
// -----------------------------------------------------------------------------

struct CodeCurve {
    std::vector<double> code;
    std::vector<double> value;
};

struct PulseTable {
    double              ui_ps;
    double              step_ps;
    double              v_low;
    double              v_high;
    double              vref_v;
    double              t_first_ps;
    std::vector<double> victim_v;
    std::vector<double> xtalk_a_v;
    std::vector<double> xtalk_b_v;
};

struct CornerTables {
    std::string folder;

    double vdd_v;
    double temp_c;

    CodeCurve ring_f_mhz;  // free-running, injection off

    double f_strobe_mhz;
    int    lock_low_code;   // lowest locked code
    int    lock_high_code;  // highest locked code

    CodeCurve ring_phase_ui;  // locked phase of the sampling edge, tap 0
    double    tap_offset_ui[4];

    PulseTable pulse;

    double offset_mv;
    double setup_ps;
    double hold_ps;

    static CornerTables read(const std::string& folder);

    // corner.txt and ring_fcode.txt alone, the strobe as corner.txt gives
    // it; every other field is zero
    static CornerTables read_calibration(const std::string& folder);
};

}  // namespace titratedstrobe
