// =============================================================================
// tool.hpp -- command-line options and figure report
// =============================================================================
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace titratedstrobe {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Options of the form --name value, each given at most once.
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known);

    bool                     has(const std::string& name) const { return values_.count(name) != 0; }
    std::string              text(const std::string& name) const;
    double                   number(const std::string& name) const;
    double                   number(const std::string& name, double fallback) const;
    long                     integer(const std::string& name) const;
    std::vector<std::string> list(const std::string& name) const;

private:
    std::map<std::string, std::string> values_;
};

// Figures are held until the whole measurement succeeded, so a failure
// prints none of them.
class Report {
public:
    void add(const std::string& name, double value) { figures_.emplace_back(name, format(value)); }
    void add_count(const std::string& name, long value) { figures_.emplace_back(name, std::to_string(value)); }
    void print() const;

private:
    static std::string format(double value);
    std::vector<std::pair<std::string, std::string>> figures_;
};

// Runs a tool body, maps exceptions to a message on stderr and an exit status.
int run_tool(const char* tool, const char* usage, int argc, char** argv, const std::vector<std::string>& known,
             const std::function<Report(const Options&)>& body);

}  // namespace titratedstrobe
