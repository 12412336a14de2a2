// =============================================================================
// tool.cpp -- command-line options and figure report
// =============================================================================
#include "tool.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <sstream>

namespace titratedstrobe {

Options::Options(int argc, char** argv, const std::vector<std::string>& known) {
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) throw UsageError("unexpected argument '" + word + "'");
        const std::string name = word.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw UsageError("unknown option '" + word + "'");
        if (i + 1 >= argc) throw UsageError("option '" + word + "' needs a value");
        if (!values_.emplace(name, argv[++i]).second) throw UsageError("option '" + word + "' given twice");
    }
}

std::string Options::text(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw UsageError("missing option --" + name);
    return found->second;
}

double Options::number(const std::string& name) const {
    const std::string value = text(name);
    errno = 0;
    char* end = nullptr;
    const double number = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw UsageError("--" + name + " '" + value + "' is not a number");
    return number;
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const {
    const std::string value = text(name);
    errno = 0;
    char* end = nullptr;
    const long number = std::strtol(value.c_str(), &end, 0);
    if (end == value.c_str() || *end != '\0' || errno == ERANGE)
        throw UsageError("--" + name + " '" + value + "' is not an integer");
    return number;
}

std::vector<std::string> Options::list(const std::string& name) const {
    std::vector<std::string> items;
    std::istringstream stream(text(name));
    std::string item;
    while (std::getline(stream, item, ',')) {
        if (item.empty()) throw UsageError("--" + name + " has an empty item");
        items.push_back(item);
    }
    return items;
}

std::string Report::format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void Report::print() const {
    for (const auto& [name, value] : figures_) std::cout << name << " = " << value << '\n';
    std::cout.flush();
}

int run_tool(const char* tool, const char* usage, int argc, char** argv, const std::vector<std::string>& known,
             const std::function<Report(const Options&)>& body) {
    try {
        const Options options(argc, argv, known);
        const Report report = body(options);
        report.print();
        return 0;
    } catch (const UsageError& error) {
        std::cerr << tool << ": " << error.what() << "\nusage: " << usage << '\n';
        return 2;
    } catch (const std::exception& error) {
        std::cerr << tool << ": error: " << error.what() << '\n';
        return 1;
    }
}

}  // namespace titratedstrobe
