#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "stack.hpp"

namespace {

std::string committed_text()
{
    std::ifstream in(check::stack_file());
    std::ostringstream text;
    text << in.rdbuf();
    if (text.str().empty()) check::fail("cannot read " + check::stack_file(), __FILE__, __LINE__);
    return text.str();
}

// The committed stack with one line replaced, or with a line added when the old one is empty.
std::string edited(const std::string& old_line, const std::string& new_line)
{
    std::string text = committed_text();
    if (old_line.empty()) return text + new_line + "\n";
    const auto at = text.find(old_line + "\n");
    if (at == std::string::npos) check::fail("no line '" + old_line + "' in the stack", __FILE__, __LINE__);
    return text.replace(at, old_line.size() + 1, new_line.empty() ? "" : new_line + "\n");
}

std::string rejection(const std::string& text)
{
    std::istringstream in(text);
    try {
        trace::parse_stack(in, "case");
    } catch (const trace::StackError& error) {
        return error.what();
    }
    return "";
}

void expect_rejected(const std::string& text, const std::string& fragment, int line)
{
    const std::string message = rejection(text);
    if (message.find(fragment) == std::string::npos)
        check::fail("expected a rejection with '" + fragment + "', got '" + message + "'", __FILE__, line);
}

int run_generator(const std::string& stack, const std::string& output, const std::string& errors)
{
    const std::string command = "'" + check::generator() + "' '" + stack + "' '" + output + "' > /dev/null 2> '" +
                                errors + "'";
    return std::system(command.c_str());
}

}  // namespace

TEST(stack_reads_committed_file)
{
    const trace::Stack stack = trace::read_stack(check::stack_file());
    EXPECT_NEAR(stack.line_width, 5.0, 0);
    EXPECT_NEAR(stack.upper_dk, 3.5, 0);
    EXPECT(stack.sections == 60 && stack.sections_per_network == 4 && stack.skin_cells == 5);
    EXPECT_NEAR(stack.skin_first, 0.05, 0);
    EXPECT_NEAR(stack.skin_last, 40.0, 0);
}

TEST(stack_rejects_garbled_lines)
{
    expect_rejected(edited("", "line_pitch_um = 16.5"), "unknown key 'line_pitch_um'", __LINE__);
    expect_rejected(edited("", "length_mm = 30"), "repeated key 'length_mm'", __LINE__);
    expect_rejected(edited("lower_film_dk = 3.0", "lower_film_dk = 3,0"), "'3,0' is not a number", __LINE__);
    expect_rejected(edited("length_mm = 29.4", "length_mm = 29.4mm"), "is not a number", __LINE__);
    expect_rejected(edited("length_mm = 29.4", "length_mm = nan"), "is not a number", __LINE__);
    expect_rejected(edited("length_mm = 29.4", "length_mm 29.4"), "expected key = value", __LINE__);
    expect_rejected(edited("length_mm = 29.4", "length_mm ="), "length_mm takes 1 value", __LINE__);
    expect_rejected(edited("skin_corners_ghz = 0.05 40", "skin_corners_ghz = 0.05"), "takes 2 values",
                    __LINE__);
    expect_rejected(edited("sections = 60", "sections = 60.5"), "whole number", __LINE__);
    expect_rejected(edited("sections = 60", "sections = 62"), "not a multiple", __LINE__);
    expect_rejected(edited("skin_band_ghz = 0.1 30", "skin_band_ghz = 30 0.1"), "does not rise", __LINE__);
}

TEST(stack_rejects_values_outside_the_plan)
{
    expect_rejected(edited("upper_film_dk = 3.5", "upper_film_dk = 4.2"), "upper_film_dk = 4.2 is outside",
                    __LINE__);
    expect_rejected(edited("line_width_um = 5", "line_width_um = 4"), "line_width_um = 4 is outside", __LINE__);
    expect_rejected(edited("length_mm = 29.4", "length_mm = 60"), "is outside", __LINE__);
    expect_rejected(edited("lower_film_df = 0.014", "lower_film_df = 0.03"), "is outside", __LINE__);
    expect_rejected(edited("line_width_um = 5", "line_width_um = 5.3"), "grid steps", __LINE__);
}

TEST(stack_rejects_missing_keys)
{
    expect_rejected(edited("edge_factor = 1.3", ""), "missing key 'edge_factor'", __LINE__);
    expect_rejected("", "missing key", __LINE__);
    expect_rejected("# only a comment\n\n", "missing key", __LINE__);
}

TEST(stack_missing_file_fails)
{
    bool thrown = false;
    try {
        trace::read_stack(check::scratch_file("no-such-stack.txt"));
    } catch (const trace::StackError& error) {
        thrown = std::string(error.what()).find("cannot open") != std::string::npos;
    }
    EXPECT(thrown);
}

TEST(generator_fails_on_garbled_or_missing_stack)
{
    const std::string garbled = check::scratch_file("garbled-stack.txt");
    std::ofstream(garbled) << edited("upper_film_dk = 3.5", "upper_film_dk = three");
    const std::string output = check::scratch_file("garbled.sp");
    const std::string errors = check::scratch_file("garbled.err");
    std::filesystem::remove(output);
    EXPECT(run_generator(garbled, output, errors) != 0);
    EXPECT(!std::filesystem::exists(output));
    std::ifstream message(errors);
    std::string first;
    std::getline(message, first);
    EXPECT(first.rfind("babrx-trace: ", 0) == 0 && first.find("'three' is not a number") != std::string::npos);

    EXPECT(run_generator(check::scratch_file("no-such-stack.txt"), output, errors) != 0);
    EXPECT(!std::filesystem::exists(output));
}
