// =============================================================================
// check.hpp -- small test harness and waveform writer
// =============================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

namespace titratedstrobe::test {

// -----------------------------------------------------------------------------
// cases and checks
// -----------------------------------------------------------------------------

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void check(bool condition, const std::string& what) {
    if (!condition) throw Failure(what);
}

inline void check_near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream message;
        message << what << ": got " << actual << ", expected " << expected << " +- " << tolerance;
        throw Failure(message.str());
    }
}

template <typename Function>
void check_throws(Function body, const std::string& what) {
    try {
        body();
    } catch (const std::exception&) {
        return;
    }
    throw Failure(what + ": no exception");
}

class Suite {
public:
    void run(const std::string& name, const std::function<void()>& body) {
        try {
            body();
            std::cout << "ok " << name << '\n';
            ++passed_;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << name << ": " << error.what() << '\n';
            ++failed_;
        }
        std::cout.flush();
    }

    int finish() const { return failed_ == 0 ? 0 : 1; }

private:
    int passed_ = 0;
    int failed_ = 0;
};

// -----------------------------------------------------------------------------
// files
// -----------------------------------------------------------------------------

inline std::string case_path(const std::string& name) { return std::string(CASES_DIR) + "/" + name; }

class TempDir {
public:
    TempDir() {
        std::string pattern = (std::filesystem::temp_directory_path() / "titratedstrobe-XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder");
        path_ = pattern;
    }
    ~TempDir() {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    TempDir(const TempDir&) = delete;
    TempDir& operator=(const TempDir&) = delete;

    std::string file(const std::string& name) const { return path_ + "/" + name; }

private:
    std::string path_;
};

inline std::string read_text(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames.
inline void write_wave(const std::string& path, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    for (const std::string& name : names) std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const std::vector<double>& column : columns) std::fprintf(file, " % .12e", column[row]);
        std::fprintf(file, " \n");
    }
    std::fclose(file);
}

// -----------------------------------------------------------------------------
// piecewise-linear logic waveforms
// -----------------------------------------------------------------------------

// Levels switch with linear ramps of edge_s centred on each change time,
// so every crossing of the mid level lies exactly at a change time.
class LogicTrace {
public:
    LogicTrace(double high_v, double edge_s, bool initial) : high_v_(high_v), edge_s_(edge_s), initial_(initial) {}

    void set(double t_s, bool level) {
        if (level != last_level()) changes_.emplace_back(t_s, level);
    }

    double value_at(double t_s) const {
        double v = initial_ ? high_v_ : 0.0;
        for (const auto& [time_s, level] : changes_) {
            const double begin_s = time_s - edge_s_ / 2.0;
            if (t_s <= begin_s) break;
            const double target = level ? high_v_ : 0.0;
            const double fraction = std::min(1.0, (t_s - begin_s) / edge_s_);
            v = v + (target - v) * fraction;
            if (fraction < 1.0) break;
        }
        return v;
    }

    void add_breakpoints(std::vector<double>& times_s) const {
        for (const auto& change : changes_) {
            times_s.push_back(change.first - edge_s_ / 2.0);
            times_s.push_back(change.first + edge_s_ / 2.0);
        }
    }

private:
    bool last_level() const { return changes_.empty() ? initial_ : changes_.back().second; }

    double                              high_v_;
    double                              edge_s_;
    bool                                initial_;
    std::vector<std::pair<double, bool>> changes_;
};

inline void write_traces(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<LogicTrace>& traces, double end_s) {
    std::vector<double> times_s{0.0, end_s};
    for (const LogicTrace& trace : traces) trace.add_breakpoints(times_s);
    std::sort(times_s.begin(), times_s.end());
    times_s.erase(std::unique(times_s.begin(), times_s.end()), times_s.end());
    times_s.erase(std::remove_if(times_s.begin(), times_s.end(), [&](double t) { return t < 0.0 || t > end_s; }),
                  times_s.end());

    std::vector<std::vector<double>> columns{times_s};
    for (const LogicTrace& trace : traces) {
        std::vector<double> values;
        for (double t : times_s) values.push_back(trace.value_at(t));
        columns.push_back(values);
    }
    std::vector<std::string> all_names{"time"};
    all_names.insert(all_names.end(), names.begin(), names.end());
    write_wave(path, all_names, columns);
}

// -----------------------------------------------------------------------------
// tool runs
// -----------------------------------------------------------------------------

struct ToolRun {
    int                           status = -1;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const {
        auto found = figures.find(name);
        if (found == figures.end()) throw Failure("no figure " + name + " in output:\n" + out + err);
        return found->second;
    }
};

inline ToolRun run_tool(const std::string& tool, const std::string& arguments) {
    TempDir folder;
    const std::string out_path = folder.file("out");
    const std::string err_path = folder.file("err");
    const std::string command =
        std::string(TOOL_DIR) + "/" + tool + " " + arguments + " >" + out_path + " 2>" + err_path;

    ToolRun run;
    const int raw = std::system(command.c_str());
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : 128;
    run.out = read_text(out_path);
    run.err = read_text(err_path);

    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        run.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return run;
}

// A refused input: non-zero exit, a message, and no figure.
inline void check_refused(const ToolRun& run, const std::string& what) {
    check(run.status != 0, what + ": exit status 0");
    check(run.out.empty(), what + ": printed '" + run.out + "'");
    check(!run.err.empty(), what + ": no message on stderr");
}

}  // namespace titratedstrobe::test
