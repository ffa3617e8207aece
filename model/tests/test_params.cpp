#include <sstream>
#include <vector>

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

Params trim_table(std::vector<int> codes, std::vector<double> up, std::vector<double> down)
{
    Params p = helpers::flat_params({{0, 100.0}});
    p.trim_codes = std::move(codes);
    p.trim_up_mv = std::move(up);
    p.trim_down_mv = std::move(down);
    return p;
}

Params edited(const std::string& key, const std::string& replacement)
{
    return parse(helpers::edited_synthetic(key, replacement));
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
    EXPECT((p.trim_codes == std::vector<int>{1, 2, 4, 8, 16, 31}));
    EXPECT_NEAR(p.trim_down_mv[1], 2.0 + 58.0 / 30, 1e-9);
}

TEST(params_synthetic_trim_is_linear)
{
    const Params p = read_params(check::case_file("synthetic.txt"));
    for (int magnitude = 1; magnitude < 32; ++magnitude) {
        EXPECT_NEAR(trim_shift_mv(p, magnitude), 2.0 * magnitude, 1e-9);
        EXPECT_NEAR(trim_shift_mv(p, 32 | magnitude), -(2.0 + 58.0 * (magnitude - 1) / 30), 1e-9);
    }
}

TEST(params_round_trip)
{
    const Params flat = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    const Params back = parse(helpers::params_text(flat));
    EXPECT(back.rise_even_mv == flat.rise_even_mv);
    EXPECT(back.fall_odd_mv == flat.fall_odd_mv);
    EXPECT(back.dac_mv == flat.dac_mv);
    EXPECT(back.clock_odd_ps == flat.clock_odd_ps);
    EXPECT(back.trim_codes == flat.trim_codes);
    EXPECT(back.trim_up_mv == flat.trim_up_mv);
    EXPECT(back.trim_down_mv == flat.trim_down_mv);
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
    EXPECT_THROWS_WITH(parse(helpers::edited_synthetic("trim_down_mv", "trim_down_mv = 2 4 nan 16 31 60")),
                       "not finite");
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

// TRIM TABLE
TEST(params_old_trim_key_fails)
{
    EXPECT_THROWS_WITH(edited("trim_lsb_mv", "trim_lsb_mv = 2.0"), "unknown key 'trim_lsb_mv'");
}

TEST(params_bad_trim_codes_fail)
{
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 4 8 16 30"), "trim_codes must end at 31");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 8 4 16 31"), "trim_codes must increase");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 2 8 16 31"), "trim_codes must increase");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 4.5 8 16 31"), "'4.5' is not an integer");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 4 8 16 31x"), "'31x' is not an integer");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 0 2 4 8 16 31"), "trim_codes must lie between 1 and 31");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 1 2 4 8 16 32"), "trim_codes must lie between 1 and 31");
    EXPECT_THROWS_WITH(edited("trim_codes", "trim_codes = 31"), "1 values, at least 2 expected");
}

TEST(params_bad_trim_moves_fail)
{
    EXPECT_THROWS_WITH(edited("trim_up_mv", "trim_up_mv = 2 4 8 16 62"),
                       "trim_up_mv must have as many values as trim_codes");
    EXPECT_THROWS_WITH(edited("trim_down_mv", "trim_down_mv = 2 4 8 16 31 60 70"),
                       "trim_down_mv must have as many values as trim_codes");
    EXPECT_THROWS_WITH(edited("trim_down_mv", "trim_down_mv = 2 4 8 8 31 60"), "trim_down_mv must increase");
    EXPECT_THROWS_WITH(edited("trim_up_mv", "trim_up_mv = 2 4 8 16 62 32"), "trim_up_mv must increase");
    EXPECT_THROWS_WITH(edited("trim_up_mv", "trim_up_mv = 0 4 8 16 32 62"), "trim_up_mv must be positive");
    EXPECT_THROWS_WITH(edited("trim_down_mv", "trim_down_mv = -2 4 8 16 31 60"), "trim_down_mv must be positive");
}

TEST(trim_shift_on_measured_table)
{
    // Up and down differ at every code, so a swap of the two tables or of the sign shows.
    const Params p = trim_table({1, 2, 4, 8, 16, 31}, {3, 5, 8, 14, 26, 50}, {2.5, 4.5, 7, 12, 22, 40});

    // MEASURED CODES
    EXPECT_NEAR(trim_shift_mv(p, 1), 3.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 2), 5.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 8), 14.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 31), 50.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 1), -2.5, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 4), -7.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 16), -22.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 63), -40.0, 1e-12);

    // BETWEEN CODES
    EXPECT_NEAR(trim_shift_mv(p, 3), 6.5, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 12), 20.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 24), 26.0 + 24.0 * 8 / 15, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 3), -5.75, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 12), -17.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 24), -(22.0 + 18.0 * 8 / 15), 1e-12);

    // ZERO MAGNITUDE AND RANGE
    EXPECT_NEAR(trim_shift_mv(p, 0), 0.0, 0.0);
    EXPECT_NEAR(trim_shift_mv(p, 32), 0.0, 0.0);
    EXPECT_THROWS_WITH(trim_shift_mv(p, 64), "not 6 bits");
    EXPECT_THROWS_WITH(trim_shift_mv(p, -1), "not 6 bits");
}

TEST(trim_shift_below_first_code)
{
    // Below the first measured code the move runs straight from 0 at magnitude 0.
    const Params p = trim_table({2, 8, 31}, {6, 20, 50}, {4, 16, 44});
    EXPECT_NEAR(trim_shift_mv(p, 1), 3.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 1), -2.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 5), 13.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 32 | 5), -10.0, 1e-12);
    EXPECT_NEAR(trim_shift_mv(p, 63), -44.0, 1e-12);
}
