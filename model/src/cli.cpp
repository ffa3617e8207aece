#include "babrx/model/cli.hpp"

#include <cstdio>
#include <map>
#include <optional>
#include <utility>

#include "babrx/error.hpp"
#include "babrx/model/error.hpp"
#include "babrx/model/params.hpp"
#include "babrx/model/random.hpp"
#include "babrx/number.hpp"

namespace babrx::model {

namespace {

// HELP TEXT
const char* const usage_text =
    "usage: babrx-model SUBCOMMAND [options] ...\n"
    "       babrx-model SUBCOMMAND --help\n"
    "\n"
    "Subcommands:\n"
    "  mismatch    input-pair offsets of the named mismatch seeds\n"
    "\n"
    "Figures are printed as 'name = number' lines. Times are in ps and voltages in mV.\n"
    "Any failure prints one message on stderr, no figures, and exits with code 2.\n";

const char* const mismatch_help =
    "usage: babrx-model mismatch\n"
    "\n"
    "Prints the offsets that the named seeds babrx-lane-0 .. babrx-lane-15 and\n"
    "babrx-clock draw, 12 mV sigma, as offset_mv_LANE_SLICER (slicers eh el oh ol)\n"
    "and clock_offset_mv.\n";

// ARGUMENTS
struct OptionSpec {
    std::string name;
    bool takes_value;
    bool repeats;
};

class Arguments {
public:
    Arguments(const std::vector<std::string>& args, const std::vector<OptionSpec>& specs)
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
            if (!spec) throw Error("unknown option --" + name);
            if (spec->takes_value && !value) {
                if (i + 1 >= args.size()) throw Error("--" + name + " needs a value");
                value = args[++i];
            }
            if (!spec->takes_value && value) throw Error("--" + name + " takes no value");
            if (!spec->repeats && options_.count(name)) throw Error("--" + name + " is given twice");
            options_[name].push_back(value.value_or(""));
        }
    }

    bool has(const std::string& name) const { return options_.count(name) != 0; }

    std::vector<std::string> all(const std::string& name) const
    {
        const auto it = options_.find(name);
        return it == options_.end() ? std::vector<std::string>{} : it->second;
    }

    std::string text(const std::string& name) const
    {
        if (!has(name)) throw Error("--" + name + " is required");
        return options_.at(name).front();
    }

    double number(const std::string& name) const { return parse_number(text(name), "--" + name); }

    double number_or(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    long count(const std::string& name) const { return parse_count(text(name), "--" + name); }

    long count_or(const std::string& name, long fallback) const
    {
        return has(name) ? count(name) : fallback;
    }

    void expect_positional(std::size_t count, const char* what) const
    {
        if (positional.size() != count)
            throw Error(std::string("expected ") + what + ", got " + std::to_string(positional.size()) +
                        " arguments");
    }

    std::vector<std::string> positional;

private:
    std::map<std::string, std::vector<std::string>> options_;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

void add(Figures& figures, const std::string& name, double value, int decimals = 4)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    figures.emplace_back(name, text);
}

const char* const slicer_names[] = {"eh", "el", "oh", "ol"};

// SUBCOMMANDS
Figures run_mismatch(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {});
    arguments.expect_positional(0, "no arguments");
    Figures figures;
    for (int lane = 0; lane < lanes; ++lane) {
        const std::array<double, 4> offsets = lane_offsets_mv(lane);
        for (int slicer = 0; slicer < 4; ++slicer)
            add(figures, "offset_mv_" + std::to_string(lane) + "_" + slicer_names[slicer], offsets[slicer], 6);
    }
    add(figures, "clock_offset_mv", clock_offset_mv(), 6);
    return figures;
}

struct Subcommand {
    const char* name;
    const char* help;
    Figures (*run)(const std::vector<std::string>&, std::ostream&);
};

const Subcommand subcommands[] = {
    {"mismatch", mismatch_help, run_mismatch},
};

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || args[0] == "--help" || args[0] == "-h" || args[0] == "help") {
        if (args.empty()) {
            err << usage_text;
            return 2;
        }
        out << usage_text;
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

        // Figures are held back until the whole run has succeeded.
        try {
            const Figures figures = subcommand.run(args, err);
            for (const auto& figure : figures) out << figure.first << " = " << figure.second << "\n";
            out.flush();
            return 0;
        } catch (const std::exception& error) {
            err << "babrx-model " << subcommand.name << ": " << error.what() << "\n";
            return 2;
        }
    }

    err << "babrx-model: unknown subcommand '" << args[0] << "'\n" << usage_text;
    return 2;
}

}  // namespace babrx::model
