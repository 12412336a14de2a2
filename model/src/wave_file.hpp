// =============================================================================
// wave_file.hpp -- ngspice wrdata reader
// =============================================================================
#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

namespace titratedstrobe {

enum class Edge { rising, falling, any };

struct Crossing {
    double time_s;
    bool   rising;
};

// Columns of a wrdata file written with wr_singlescale and wr_vecnames.
// The first column is the scale (time or frequency).
class WaveFile {
public:
    explicit WaveFile(const std::string& path);

    const std::string&              path() const { return path_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t                     rows() const { return columns_.front().size(); }

    // A bare net name also finds v(name). A complex vector appears twice
    // under one name (real, then imaginary), so occurrence picks between them.
    std::size_t index(const std::string& name, int occurrence = 0) const;

    const std::vector<double>& scale() const { return columns_.front(); }
    const std::vector<double>& column(std::size_t index) const { return columns_.at(index); }
    const std::vector<double>& column(const std::string& name) const { return columns_.at(index(name)); }

    double scale_front() const { return scale().front(); }
    double scale_back() const { return scale().back(); }
    bool   covers(double x) const { return x >= scale_front() && x <= scale_back(); }

    double value_at(std::size_t index, double x) const;

    std::vector<Crossing> crossings(std::size_t index, double level, Edge edge,
                                    double from_s = -std::numeric_limits<double>::infinity()) const;
    std::vector<double>   crossing_times(std::size_t index, double level, Edge edge,
                                         double from_s = -std::numeric_limits<double>::infinity()) const;

private:
    std::string                      path_;
    std::vector<std::string>         names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace titratedstrobe
