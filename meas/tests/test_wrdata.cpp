#include <sstream>

#include "babrx/number.hpp"
#include "babrx/wrdata.hpp"
#include "helpers.hpp"

using babrx::Table;

namespace {

std::vector<std::string> cursors_on(const std::string& file, const std::string& column = "v(out)")
{
    return {"cursors", check::case_file(file), "--column", column, "--ui", "1p",
            "--launch", "0", "--baseline", "0", "--post", "0", "--pre", "0"};
}

void expect_message(const std::string& file, const std::string& phrase)
{
    const Run result = run(cursors_on(file));
    expect_failure(result, __FILE__, __LINE__);
    if (result.err.find(phrase) == std::string::npos)
        check::fail(file + ": message '" + result.err + "' lacks '" + phrase + "'", __FILE__, __LINE__);
}

}  // namespace

// NUMBERS
TEST(number_suffixes)
{
    EXPECT_NEAR(babrx::parse_number("62.5p", "x"), 62.5e-12, 1e-24);
    EXPECT_NEAR(babrx::parse_number("8g", "x"), 8e9, 1e-3);
    EXPECT_NEAR(babrx::parse_number("1MEG", "x"), 1e6, 1e-9);
    EXPECT_NEAR(babrx::parse_number("350m", "x"), 0.35, 1e-15);
    EXPECT_NEAR(babrx::parse_number("-2.5e-3", "x"), -2.5e-3, 1e-18);
    EXPECT_THROWS(babrx::parse_number("5ps", "x"));
    EXPECT_THROWS(babrx::parse_number("nan", "x"));
    EXPECT_THROWS(babrx::parse_number("inf", "x"));
    EXPECT_THROWS(babrx::parse_number("", "x"));
    EXPECT_THROWS(babrx::parse_count("-3", "x"));
    EXPECT(!babrx::is_number("v(out)"));
}

TEST(number_range)
{
    EXPECT(babrx::parse_number("6.40517517e-315", "x") == 6.40517517e-315);
    EXPECT(babrx::parse_number("-6.4e-315", "x") == -6.4e-315);
    EXPECT(babrx::parse_number("1e-400", "x") == 0.0);
    EXPECT_THROWS(babrx::parse_number("1e400", "x"));
    EXPECT_THROWS(babrx::parse_number("-1e400", "x"));
    EXPECT_THROWS(babrx::parse_number("1e300t", "x"));
}

// NGSPICE FORMAT
TEST(ac_complex_columns)
{
    const Table table = Table::read(check::case_file("rc_ac.txt"));
    table.require_scale("frequency");
    const auto out = table.complex("v(out)");
    const auto in = table.complex("V(IN)");
    EXPECT(out.size() == table.rows());
    EXPECT_NEAR(in.front().real(), 2.0, 1e-12);
    EXPECT_NEAR(in.front().imag(), 0.0, 1e-12);
    EXPECT_NEAR(out.front().real(), 2.0, 1e-4);
    EXPECT(out.front().imag() < 0.0);
    EXPECT_THROWS(table.real("v(out)"));
    EXPECT_THROWS(table.require_scale("time"));
}

TEST(tran_real_columns)
{
    const Table table = Table::read(check::case_file("rc_tran.txt"));
    table.require_scale("time");
    EXPECT(table.has("v(out)"));
    EXPECT(!table.has("v(in)"));
    EXPECT(table.real("v(out)").size() == table.rows());
    EXPECT_THROWS(table.complex("v(out)"));
}

TEST(subnormal_sample)
{
    const Table table = Table::read(check::case_file("subnormal.txt"));
    EXPECT(table.real("v(out)").front() == 6.40517517e-315);
}

TEST(blank_lines_ignored)
{
    std::istringstream text(" time v(a)\n\n 0 1\n 1 2\n\n");
    const Table table = Table::parse(text, "text");
    EXPECT(table.rows() == 2);
}

// GARBLED INPUTS
TEST(garbled_empty_file) { expect_message("empty.txt", "empty file"); }
TEST(garbled_header_only) { expect_message("header_only.txt", "no data rows"); }
TEST(garbled_short_row) { expect_message("short_row.txt", "short row"); }
TEST(garbled_long_row) { expect_message("long_row.txt", "more than 3 fields"); }
TEST(garbled_non_numeric) { expect_message("non_numeric.txt", "not a number"); }
TEST(garbled_nan) { expect_message("nan.txt", "not finite"); }
TEST(garbled_overflow) { expect_message("overflow.txt", "not finite"); }
TEST(garbled_backwards_scale) { expect_message("backwards.txt", "goes backwards"); }
TEST(garbled_no_names) { expect_message("no_names.txt", "wr_vecnames"); }
TEST(garbled_repeated_scale) { expect_message("repeated_scale.txt", "wr_singlescale"); }

TEST(garbled_missing_column)
{
    const Run result = run(cursors_on("rc_tran.txt", "v(far1)"));
    expect_failure(result, __FILE__, __LINE__);
    EXPECT(result.err.find("no column 'v(far1)'") != std::string::npos);
}

TEST(garbled_missing_file)
{
    EXPECT_FAILS(cursors_on("no_such_file.txt"));
}

TEST(garbled_every_subcommand)
{
    const std::string bad = check::case_file("short_row.txt");
    EXPECT_FAILS((std::vector<std::string>{"energy", bad, "--supply", "a:0.7:i(vdd)"}));
    EXPECT_FAILS((std::vector<std::string>{"bits", bad, "--clock", "v(out)", "--clock-threshold",
                                           "0.1", "--data", "v(out)", "--threshold", "0.1"}));
    EXPECT_FAILS((std::vector<std::string>{"margin", bad, "--column", "v(out)", "--threshold",
                                           "0.1", "--clock", "v(out)", "--clock-threshold", "0.1"}));
    EXPECT_FAILS((std::vector<std::string>{"s21-pulse", bad, "--column", "v(out)", "--scale", "1",
                                           "--amplitude", "0.3", "--width", "62.5p", "--rise",
                                           "10p"}));
}

// COMMAND LINE
TEST(usage_errors)
{
    EXPECT_FAILS((std::vector<std::string>{}));
    EXPECT_FAILS((std::vector<std::string>{"nonsense"}));
    EXPECT_FAILS((std::vector<std::string>{"cursors", check::case_file("rc_tran.txt"), "--column",
                                           "v(out)", "--ui", "62.5p", "--launch", "100p",
                                           "--baseline", "0", "--colour", "red"}));
    EXPECT_FAILS((std::vector<std::string>{"cursors", check::case_file("rc_tran.txt"), "--column",
                                           "v(out)", "--ui", "62.5ps", "--launch", "100p",
                                           "--baseline", "0"}));
    EXPECT_FAILS((std::vector<std::string>{"cursors", check::case_file("rc_tran.txt"), "--column",
                                           "v(out)", "--ui", "62.5p", "--launch", "100p"}));
}

TEST(help_for_every_subcommand)
{
    for (const char* name : {"cursors", "s21-pulse", "bits", "energy", "worst", "margin"}) {
        const Run result = run({name, "--help"});
        EXPECT(result.code == 0);
        EXPECT(result.out.find(std::string("babrx-meas ") + name) != std::string::npos);
    }
    EXPECT(run({"--help"}).code == 0);
}
