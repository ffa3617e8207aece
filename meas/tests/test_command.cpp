#include <sstream>
#include <stdexcept>

#include "babrx/command.hpp"
#include "helpers.hpp"

using babrx::CommandLine;
using babrx::Figures;
using babrx::Subcommand;

namespace {

class OtherError : public std::runtime_error {
public:
    explicit OtherError(const std::string& message) : std::runtime_error(message) {}
};

const std::vector<babrx::OptionSpec> specs = {
    {"column", true, false}, {"data", true, true}, {"align", false, false}};

CommandLine parse(const std::vector<std::string>& args)
{
    return CommandLine(args, specs, babrx::make_error<babrx::MeasError>);
}

Figures run_good(const std::vector<std::string>& args, std::ostream&)
{
    const CommandLine line(args, specs, babrx::make_error<babrx::MeasError>);
    return {{"column", line.text("column")}, {"files", std::to_string(line.positional.size())}};
}

Figures run_bad(const std::vector<std::string>&, std::ostream&)
{
    throw OtherError("no data");
}

const std::vector<Subcommand> table = {{"good", "good help\n", run_good}, {"bad", "bad help\n", run_bad}};

struct Outcome {
    int code;
    std::string out;
    std::string err;
};

Outcome dispatch(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int code = babrx::run_subcommand("tool", "usage text\n", table, args, out, err);
    return {code, out.str(), err.str()};
}

}  // namespace

TEST(command_line_options_and_positional)
{
    const CommandLine line = parse({"sub", "a.txt", "--column", "v(x)", "--data=d0", "--data", "d1", "--align", "-",
                                    "--", "b.txt"});
    EXPECT(line.text("column") == "v(x)");
    EXPECT((line.all("data") == std::vector<std::string>{"d0", "d1"}));
    EXPECT(line.has("align") && line.text("align").empty());
    EXPECT((line.positional == std::vector<std::string>{"a.txt", "-", "--", "b.txt"}));
    EXPECT(line.all("column").size() == 1 && line.all("nothing").empty());
    EXPECT(line.text_or("nothing", "fallback") == "fallback");
    EXPECT(line.text_or("column", "fallback") == "v(x)");
}

TEST(command_line_rejects_bad_options)
{
    EXPECT_THROWS(parse({"sub", "--bogus", "1"}));
    EXPECT_THROWS_AS(parse({"sub", "--bogus", "1"}), babrx::MeasError, "unknown option --bogus");
    EXPECT_THROWS_AS(parse({"sub", "--column", "a", "--column", "b"}), babrx::MeasError, "--column is given twice");
    EXPECT_THROWS_AS(parse({"sub", "--column=a", "--column", "b"}), babrx::MeasError, "--column is given twice");
    EXPECT_THROWS_AS(parse({"sub", "--align", "--align"}), babrx::MeasError, "--align is given twice");
    EXPECT_THROWS_AS(parse({"sub", "--column"}), babrx::MeasError, "--column needs a value");
    EXPECT_THROWS_AS(parse({"sub", "--align=yes"}), babrx::MeasError, "--align takes no value");
    EXPECT_THROWS_AS(parse({"sub"}).text("column"), babrx::MeasError, "--column is required");
}

TEST(command_line_throws_the_error_of_the_caller)
{
    const auto other = [](const std::vector<std::string>& args) {
        return CommandLine(args, specs, babrx::make_error<OtherError>);
    };
    EXPECT_THROWS_AS(other({"sub", "--bogus"}), OtherError, "unknown option --bogus");
    EXPECT_THROWS_AS(other({"sub", "--data"}), OtherError, "--data needs a value");
    EXPECT_THROWS_AS(other({"sub"}).text("data"), OtherError, "--data is required");
}

TEST(subcommand_dispatch)
{
    Outcome result = dispatch({"good", "in.txt", "--column", "v(a)"});
    EXPECT(result.code == 0 && result.err.empty());
    EXPECT(result.out == "column = v(a)\nfiles = 1\n");

    result = dispatch({"good", "--bogus"});
    EXPECT(result.code == 2 && result.out.empty());
    EXPECT(result.err == "tool good: unknown option --bogus\n");
    result = dispatch({"bad"});
    EXPECT(result.code == 2 && result.out.empty() && result.err == "tool bad: no data\n");
    result = dispatch({"other", "--help"});
    EXPECT(result.code == 2 && result.out.empty());
    EXPECT(result.err == "tool: unknown subcommand 'other'\nusage text\n");

    result = dispatch({});
    EXPECT(result.code == 2 && result.out.empty() && result.err == "usage text\n");
    for (const char* help : {"--help", "-h", "help"}) {
        result = dispatch({help});
        EXPECT(result.code == 0 && result.err.empty());
        EXPECT(result.out == "usage text\n\ngood help\n\nbad help\n");
    }
    result = dispatch({"bad", "x", "-h"});
    EXPECT(result.code == 0 && result.out == "bad help\n");
}
