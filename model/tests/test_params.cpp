#include <sstream>

#include "babrx/model/params.hpp"
#include "check.hpp"
#include "helpers.hpp"

using namespace babrx::model;

namespace {

Params parse(const std::string& text)
{
    std::istringstream in(text);
    return parse_params(in, "edited");
}

std::string synthetic_line(const std::string& key)
{
    std::istringstream lines(helpers::read_text(check::case_file("synthetic.txt")));
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, key.size() + 3, key + " = ") == 0) return line;
    check::fail("no line " + key, __FILE__, __LINE__);
}

}  // namespace

TEST(params_synthetic_reads)
{
    const Params p = read_params(check::case_file("synthetic.txt"));
    EXPECT(p.corner == "synthetic");
    EXPECT_NEAR(p.ui_ps, 62.5, 0.0);
    EXPECT(p.rise_even_mv.size() == 2100);
    EXPECT(p.fall_odd_mv.size() == 2100);
    EXPECT(p.fext0_mv.size() == 1001);
    EXPECT_NEAR(p.dac_mv[64], 150.0, 1e-9);
    EXPECT_NEAR(p.dac_mv[127], 297.6562, 1e-9);
    EXPECT_NEAR(p.clock_even_ps[0], 9.8, 1e-9);
    EXPECT_NEAR(p.lane_skew_ps[8], 4.3, 1e-9);
    EXPECT_NEAR(p.duty_per_mv_ps, 0.125, 0.0);
}

TEST(params_round_trip)
{
    const Params flat = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    const Params back = parse(helpers::params_text(flat));
    EXPECT(back.rise_even_mv == flat.rise_even_mv);
    EXPECT(back.fall_odd_mv == flat.fall_odd_mv);
    EXPECT(back.dac_mv == flat.dac_mv);
    EXPECT(back.clock_odd_ps == flat.clock_odd_ps);
}

TEST(params_missing_key_fails)
{
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("dac_tau_ns", "")), "missing key 'dac_tau_ns'");
}

TEST(params_unknown_key_fails)
{
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("dac_settle_check_mv", "dac_settle_check_mv = 1")),
                       "unknown key 'dac_settle_check_mv'");
}

TEST(params_repeated_key_fails)
{
    const std::string line = synthetic_line("aperture_ps");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("aperture_ps", line + "\n" + line)), "repeats");
}

TEST(params_wrong_count_fails)
{
    std::string line = synthetic_line("dac_mv");
    line = line.substr(0, line.rfind(' '));
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("dac_mv", line)), "127 values, 128 expected");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("vdd_v", "vdd_v = 0.7 0.7")), "2 values, 1 expected");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("fext2_mv", "fext2_mv = 1 2 3")),
                       "as many values as fext0_mv");
}

TEST(params_non_number_fails)
{
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("aperture_ps", "aperture_ps = 5p")), "'5p' is not a number");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("trim_lsb_mv", "trim_lsb_mv = nan")), "not finite");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("corner", "corner = tt # typical")), "3 values, 1 expected");
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("ui_ps", "ui_ps 62.5")), "expected 'key = value'");
}

TEST(params_wrong_unit_fails)
{
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("ui_ps", "ui_ps = 62.5e-12")), "ui_ps must be 62.5");
}

TEST(params_missing_file_fails)
{
    EXPECT_THROWS_WITH(read_params(check::case_file("no_such_params.txt")), "cannot open");
}

TEST(trim_shift_by_code)
{
    const Params p = helpers::flat_params({{0, 100.0}});
    EXPECT_NEAR(trim_shift_mv(p, 0), 0.0, 0.0);
    EXPECT_NEAR(trim_shift_mv(p, 1), 2.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 31), 62.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 16), 2.0 + 60.0 * 15 / 30, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32), 0.0, 0.0);
    EXPECT_NEAR(trim_shift_mv(p, 33), -2.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 63), -60.0, 1e-12);
    EXPECT_THROWS_WITH(trim_shift_mv(p, 64), "not 6 bits");
}
