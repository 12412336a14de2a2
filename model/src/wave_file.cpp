// =============================================================================
// wave_file.cpp -- ngspice wrdata reader
// =============================================================================
#include "wave_file.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace titratedstrobe {

namespace {

std::vector<std::string> split_fields(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value) {
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// Appends one value to each column. False, with the columns unchanged,
// when the row has the wrong field count or a field that is not a number.
bool parse_row(const std::string& line, std::vector<std::vector<double>>& columns) {
    const char* cursor = line.c_str();
    std::size_t count = 0;
    while (true) {
        while (*cursor == ' ' || *cursor == '\t') ++cursor;
        if (*cursor == '\0') break;
        if (count == columns.size()) break;
        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(cursor, &end);
        if (end == cursor || (*end != '\0' && *end != ' ' && *end != '\t') || errno == ERANGE ||
            !std::isfinite(value))
            break;
        columns[count++].push_back(value);
        cursor = end;
    }
    const bool complete = count == columns.size() && *cursor == '\0';
    if (!complete)
        for (std::size_t i = 0; i < count; ++i) columns[i].pop_back();
    return complete;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

WaveFile::WaveFile(const std::string& path) : path_(path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open file");

    std::string line;
    std::size_t line_number = 0;
    bool have_header = false;

    while (std::getline(file, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.find_first_not_of(" \t") == std::string::npos) continue;
        auto where = [&] { return path + ":" + std::to_string(line_number) + ": "; };

        // header
        if (!have_header) {
            const std::vector<std::string> fields = split_fields(line);
            double unused;
            if (parse_number(fields.front(), unused))
                throw std::runtime_error(where() + "first line holds numbers, not column names "
                                                   "(write with wr_vecnames set)");
            if (fields.size() < 2) throw std::runtime_error(where() + "header names no data column");
            names_ = fields;
            columns_.assign(names_.size(), {});
            have_header = true;
            continue;
        }

        // data row, parsed in place; the slow path only words the error
        if (!parse_row(line, columns_)) {
            const std::vector<std::string> fields = split_fields(line);
            if (fields.size() != names_.size())
                throw std::runtime_error(where() + std::to_string(fields.size()) + " fields, expected " +
                                         std::to_string(names_.size()));
            for (const std::string& field : fields) {
                double value;
                if (!parse_number(field, value)) throw std::runtime_error(where() + "'" + field + "' is not a number");
            }
            throw std::runtime_error(where() + "unreadable row");
        }
        const std::vector<double>& x = columns_.front();
        if (x.size() > 1 && x[x.size() - 1] < x[x.size() - 2])
            throw std::runtime_error(where() + names_.front() + " goes backwards");
    }

    if (!have_header) throw std::runtime_error(path + ": empty file");
    if (columns_.front().empty()) throw std::runtime_error(path + ": no data rows");
}

std::size_t WaveFile::index(const std::string& name, int occurrence) const {
    auto find = [&](auto matches) -> std::ptrdiff_t {
        int seen = 0;
        for (std::size_t i = 0; i < names_.size(); ++i)
            if (matches(names_[i]) && seen++ == occurrence) return static_cast<std::ptrdiff_t>(i);
        return -1;
    };

    std::ptrdiff_t found = find([&](const std::string& n) { return n == name; });
    if (found < 0) found = find([&](const std::string& n) { return n == "v(" + name + ")"; });
    if (found < 0) {
        const std::string wanted = lower(name);
        found = find([&](const std::string& n) {
            const std::string have = lower(n);
            return have == wanted || have == "v(" + wanted + ")";
        });
    }
    if (found >= 0) return static_cast<std::size_t>(found);

    std::string message = path_ + ": no column '" + name + "'";
    if (occurrence > 0) message += " (occurrence " + std::to_string(occurrence + 1) + ")";
    message += "; columns are";
    for (const std::string& n : names_) message += " " + n;
    throw std::runtime_error(message);
}

double WaveFile::value_at(std::size_t index, double x) const {
    const std::vector<double>& xs = scale();
    const std::vector<double>& ys = column(index);
    if (!covers(x))
        throw std::out_of_range(path_ + ": " + std::to_string(x) + " lies outside " + names_.front() +
                                " range");

    auto upper = std::upper_bound(xs.begin(), xs.end(), x);
    if (upper == xs.begin()) return ys.front();
    if (upper == xs.end()) return ys.back();
    const std::size_t i = static_cast<std::size_t>(upper - xs.begin());
    const double span = xs[i] - xs[i - 1];
    if (span <= 0.0) return ys[i];
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / span;
}

std::vector<Crossing> WaveFile::crossings(std::size_t index, double level, Edge edge, double from_s) const {
    const std::vector<double>& t = scale();
    const std::vector<double>& v = column(index);
    std::vector<Crossing> found;

    bool above = v.front() >= level;
    for (std::size_t i = 1; i < v.size(); ++i) {
        const bool now_above = v[i] >= level;
        if (now_above == above) continue;
        above = now_above;

        const double time_s = t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]);
        if (time_s < from_s) continue;
        if (edge == Edge::rising && !now_above) continue;
        if (edge == Edge::falling && now_above) continue;
        found.push_back({time_s, now_above});
    }
    return found;
}

std::vector<double> WaveFile::crossing_times(std::size_t index, double level, Edge edge, double from_s) const {
    std::vector<double> times;
    for (const Crossing& crossing : crossings(index, level, edge, from_s)) times.push_back(crossing.time_s);
    return times;
}

}  // namespace titratedstrobe
