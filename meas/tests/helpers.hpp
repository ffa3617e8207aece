#pragma once

#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "babrx/cli.hpp"
#include "babrx/error.hpp"
#include "babrx/number.hpp"
#include "babrx/wrdata.hpp"
#include "check.hpp"

struct Run {
    int code = 0;
    std::string out;
    std::string err;
    std::map<std::string, std::string> figures;

    double figure(const std::string& name) const
    {
        const auto it = figures.find(name);
        if (it == figures.end()) check::fail("no figure " + name + " in:\n" + out, __FILE__, __LINE__);
        return babrx::parse_number(it->second, name);
    }
};

// The numbers of a figure that holds a line of values, such as a resampled or convolved waveform.
inline std::vector<double> values(const Run& result, const std::string& label)
{
    std::istringstream line(result.figures.at(label));
    std::vector<double> found;
    double value = 0.0;
    while (line >> value) found.push_back(value);
    return found;
}

inline Run run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result;
    result.code = babrx::run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find(" = ");
        if (equals != std::string::npos) result.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

// A failed run must print no figure at all and say why on stderr.
inline void expect_failure(const Run& result, const char* file, int line)
{
    if (result.code != 2 || !result.out.empty() || result.err.empty())
        check::fail("expected exit 2 with a message and no figures, got exit " +
                        std::to_string(result.code) + ", out '" + result.out + "', err '" +
                        result.err + "'",
                    file, line);
}

inline void expect_failure_with(const Run& result, const std::string& phrase, const char* file, int line)
{
    expect_failure(result, file, line);
    if (result.err.find(phrase) == std::string::npos)
        check::fail("message '" + result.err + "' lacks '" + phrase + "'", file, line);
}

#define EXPECT_FAILS(args) expect_failure(run(args), __FILE__, __LINE__)
#define EXPECT_FAILS_WITH(args, phrase) expect_failure_with(run(args), phrase, __FILE__, __LINE__)

inline std::string table_text(const std::vector<babrx::Column>& columns)
{
    std::ostringstream text;
    for (const babrx::Column& column : columns) text << " " << column.name;
    text << "\n";
    text.precision(12);
    for (std::size_t row = 0; row < columns.front().values->size(); ++row) {
        for (const babrx::Column& column : columns) text << " " << (*column.values)[row];
        text << "\n";
    }
    return text.str();
}

inline babrx::Table make_table(const std::vector<babrx::Column>& columns)
{
    std::istringstream text(table_text(columns));
    return babrx::Table::parse(text, "synthetic");
}
