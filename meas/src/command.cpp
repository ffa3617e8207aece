#include "babrx/command.hpp"

#include <optional>

namespace babrx {

// OPTIONS
CommandLine::CommandLine(const std::vector<std::string>& args, const std::vector<OptionSpec>& specs,
                         ErrorMaker error)
    : error_(error)
{
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.size() < 3 || arg.compare(0, 2, "--") != 0) {
            positional.push_back(arg);
            continue;
        }
        std::string name = arg.substr(2);
        std::optional<std::string> value;
        const std::size_t equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
        }

        const OptionSpec* spec = nullptr;
        for (const OptionSpec& candidate : specs)
            if (candidate.name == name) spec = &candidate;
        if (!spec) fail("unknown option --" + name);
        if (spec->takes_value && !value) {
            if (i + 1 >= args.size()) fail("--" + name + " needs a value");
            value = args[++i];
        }
        if (!spec->takes_value && value) fail("--" + name + " takes no value");
        if (!spec->repeats && options_.count(name)) fail("--" + name + " is given twice");
        options_[name].push_back(value.value_or(""));
    }
}

std::vector<std::string> CommandLine::all(const std::string& name) const
{
    const auto it = options_.find(name);
    return it == options_.end() ? std::vector<std::string>{} : it->second;
}

std::string CommandLine::text(const std::string& name) const
{
    if (!has(name)) fail("--" + name + " is required");
    return options_.at(name).front();
}

std::string CommandLine::text_or(const std::string& name, const std::string& fallback) const
{
    return has(name) ? options_.at(name).front() : fallback;
}

void CommandLine::fail(const std::string& message) const { std::rethrow_exception(error_(message)); }

// DISPATCH
int run_subcommand(const std::string& tool, const char* usage, const std::vector<Subcommand>& subcommands,
                   const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || args[0] == "--help" || args[0] == "-h" || args[0] == "help") {
        if (args.empty()) {
            err << usage;
            return 2;
        }
        out << usage;
        for (const Subcommand& subcommand : subcommands) out << "\n" << subcommand.help;
        return 0;
    }

    for (const Subcommand& subcommand : subcommands) {
        if (args[0] != subcommand.name) continue;
        for (const std::string& arg : args)
            if (arg == "--help" || arg == "-h") {
                out << subcommand.help;
                return 0;
            }

        // Figures are held back until the whole subcommand has succeeded.
        try {
            const Figures figures = subcommand.run(args, err);
            for (const auto& figure : figures) out << figure.first << " = " << figure.second << "\n";
            out.flush();
            return 0;
        } catch (const std::exception& error) {
            err << tool << " " << subcommand.name << ": " << error.what() << "\n";
            return 2;
        }
    }

    err << tool << ": unknown subcommand '" << args[0] << "'\n" << usage;
    return 2;
}

}  // namespace babrx
