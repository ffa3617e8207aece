#pragma once

#include <exception>
#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace babrx {

struct OptionSpec {
    std::string name;
    bool takes_value;
    bool repeats;
};

// Each tool throws its own error type for a bad command line, made by make_error<Error>.
using ErrorMaker = std::exception_ptr (*)(const std::string& message);

template <class Error>
std::exception_ptr make_error(const std::string& message)
{
    return std::make_exception_ptr(Error(message));
}

// Options of the form --name value or --name=value after the subcommand in args[0].
// Values are kept as text, and each tool converts numbers in its own way.
class CommandLine {
public:
    CommandLine(const std::vector<std::string>& args, const std::vector<OptionSpec>& specs, ErrorMaker error);

    bool has(const std::string& name) const { return options_.count(name) != 0; }
    std::vector<std::string> all(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text_or(const std::string& name, const std::string& fallback) const;

    std::vector<std::string> positional;

protected:
    [[noreturn]] void fail(const std::string& message) const;

private:
    std::map<std::string, std::vector<std::string>> options_;
    ErrorMaker error_;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

struct Subcommand {
    const char* name;
    const char* help;
    Figures (*run)(const std::vector<std::string>& args, std::ostream& err);
};

// Returns the exit code: 0 after the figures or the help are printed, 2 on any failure with nothing on out.
int run_subcommand(const std::string& tool, const char* usage, const std::vector<Subcommand>& subcommands,
                   const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace babrx
