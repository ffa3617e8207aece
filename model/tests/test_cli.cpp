#include <algorithm>
#include <map>
#include <sstream>

#include "babrx/model/cli.hpp"
#include "babrx/model/mismatch.hpp"
#include "babrx/pattern.hpp"
#include "babrx/wrdata.hpp"
#include "check.hpp"
#include "helpers.hpp"

namespace {

struct Run {
    int code = 0;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const
    {
        const auto it = figures.find(name);
        if (it == figures.end()) check::fail("no figure " + name + " in:\n" + out, __FILE__, __LINE__);
        return it->second;
    }
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result;
    result.code = babrx::model::run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos) check::fail("line '" + line + "' is not a figure", __FILE__, __LINE__);
        result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

// A failed run prints no figure and says why on stderr.
void expect_failure(const std::vector<std::string>& args, const std::string& phrase, int line)
{
    const Run result = run(args);
    if (result.code != 2 || !result.out.empty() || result.err.find(phrase) == std::string::npos)
        check::fail("expected exit 2 with '" + phrase + "', got exit " + std::to_string(result.code) + ", out '" +
                        result.out + "', err '" + result.err + "'",
                    __FILE__, line);
}

std::string flat_file()
{
    const std::string path = check::scratch_file("flat.txt");
    helpers::write_text(path, helpers::params_text(helpers::flat_params({{0, 100.0}, {1, 20.0}})));
    return path;
}

std::string prbs7_file()
{
    std::string text;
    for (int bit : babrx::prbs7()) text += static_cast<char>('0' + bit);
    const std::string path = check::scratch_file("bits.txt");
    helpers::write_text(path, text + "\n");
    return path;
}

}  // namespace

// The synthetic file's curve is the straight line from 2 mV at magnitude 1 to 62 mV up and 60 mV
// down at 31.
TEST(cli_trim_prints_every_code)
{
    const Run result = run({"trim", check::case_file("synthetic.txt")});
    EXPECT(result.code == 0);
    EXPECT(result.figures.size() == 64);
    EXPECT_NEAR(result.figure("trim_shift_0_mv"), 0.0, 0.0);
    EXPECT_NEAR(result.figure("trim_shift_32_mv"), 0.0, 0.0);
    EXPECT_NEAR(result.figure("trim_shift_1_mv"), 2.0, 1e-6);
    EXPECT_NEAR(result.figure("trim_shift_33_mv"), -2.0, 1e-6);
    EXPECT_NEAR(result.figure("trim_shift_31_mv"), 62.0, 1e-6);
    EXPECT_NEAR(result.figure("trim_shift_63_mv"), -60.0, 1e-6);
    EXPECT_NEAR(result.figure("trim_shift_16_mv"), 32.0, 1e-6);
    expect_failure({"trim"}, "one parameter file", __LINE__);
    expect_failure({"trim", check::case_file("no_such.txt")}, "cannot open", __LINE__);
}

TEST(cli_mismatch_prints_every_seed)
{
    const Run result = run({"mismatch"});
    EXPECT(result.code == 0);
    EXPECT(result.figures.size() == 65);
    EXPECT_NEAR(result.figure("offset_mv_0_eh"), babrx::model::lane_offsets_mv(0)[0], 1e-6);
    EXPECT_NEAR(result.figure("offset_mv_15_ol"), babrx::model::lane_offsets_mv(15)[3], 1e-6);
    EXPECT_NEAR(result.figure("clock_offset_mv"), babrx::model::clock_offset_mv(), 1e-6);
    expect_failure({"mismatch", "extra"}, "no arguments", __LINE__);
}

TEST(cli_eye_synthetic_figures)
{
    const Run result = run({"eye", check::case_file("synthetic.txt"), "--lanes", "2", "--delay-code", "60",
                            "--skew-code", "6"});
    EXPECT(result.code == 0);
    const double eye = result.figure("eye_height_mv");
    EXPECT_NEAR(eye, std::min(result.figure("eye_height_lane_0_mv"), result.figure("eye_height_lane_1_mv")), 0.0);
    EXPECT(result.figure("eye_height_in_step_mv") >= eye);
    EXPECT(result.figure("eye_height_dfe_off_mv") < eye);
    EXPECT(result.figure("launch_skew_tolerance_ps") > 0.0);
    EXPECT(result.figure("worst_lane") == 0 || result.figure("worst_lane") == 1);
    const double phase = result.figure("worst_aggressor_phase_ps");
    EXPECT(phase >= 0.0 && phase < 62.5);
    EXPECT(result.figure("delay_code") == 60 && result.figure("skew_code") == 6);
    EXPECT(result.figures.count("threshold_headroom_mv") && result.figures.count("settled_ones_error_mv"));
    EXPECT(result.figures.count("worst_half") && result.figures.count("trim_residual_mv"));
    EXPECT(result.figure("main_cursor_mv") > 150.0 && result.figure("h1_mv") > 20.0);
}

TEST(cli_eye_writes_plot_tables)
{
    const std::string contour = check::scratch_file("contour.txt");
    const std::string bathtub = check::scratch_file("bathtub.txt");
    const Run result = run({"eye", flat_file(), "--lanes", "1", "--delay-code", "64", "--skew-code", "8",
                            "--contour", contour, "--bathtub", bathtub});
    EXPECT(result.code == 0);
    const babrx::Table contour_table = babrx::Table::read(contour);
    EXPECT(contour_table.scale_name() == "offset_ps");
    EXPECT(contour_table.rows() == 251);
    EXPECT(contour_table.has("one_after_one_mv") && contour_table.has("zero_after_zero_mv"));
    const babrx::Table bathtub_table = babrx::Table::read(bathtub);
    EXPECT(bathtub_table.has("log10_ber"));
}

TEST(cli_eye_failures)
{
    const std::string synthetic = check::case_file("synthetic.txt");
    expect_failure({"eye", check::case_file("no_such.txt")}, "cannot open", __LINE__);
    expect_failure({"eye", synthetic, "--delay-code", "60"}, "together", __LINE__);
    expect_failure({"eye", synthetic, "--lanes", "17"}, "lanes must be 1 to 16", __LINE__);
    expect_failure({"eye", synthetic, "--extra-offset", "5:xx:90"}, "not a slicer", __LINE__);
    expect_failure({"eye", synthetic, "--extra-offset", "5:eh"}, "LANE:SLICER:MV", __LINE__);
    expect_failure({"eye", synthetic, "--limit-mv", "40m"}, "not a number", __LINE__);
    expect_failure({"eye", synthetic, "--bogus"}, "unknown option", __LINE__);
    expect_failure({"eye"}, "one parameter file", __LINE__);
    expect_failure({"nokit"}, "unknown subcommand", __LINE__);
}

TEST(cli_lane_margin)
{
    const Run result = run({"lane", flat_file(), "--bits", prbs7_file(), "--delay-code", "64", "--skew-code", "8",
                            "--threshold-codes", "50,39,49,39", "--no-aggressors", "--no-mismatch"});
    EXPECT(result.code == 0);
    EXPECT_NEAR(result.figure("margin_mv"), 48.0, 1e-9);
    EXPECT(result.figure("margin_slicer") == 0);
    EXPECT(result.figure("decisions") == 126 && result.figure("errors") == 0);
    EXPECT_NEAR(result.figure("margin_ol_mv"), 50.0, 1e-9);

    const std::string decisions = check::scratch_file("model.dec");
    const Run listed = run({"lane", flat_file(), "--bits", prbs7_file(), "--delay-code", "64", "--skew-code", "8",
                            "--threshold-codes", "50,39,49,39", "--no-aggressors", "--no-mismatch",
                            "--decisions", decisions});
    EXPECT(listed.code == 0);
    const std::string text = helpers::read_text(decisions);
    EXPECT(text.rfind("# bit slicer margin_mv\n", 0) == 0);
    EXPECT(std::count(text.begin(), text.end(), '\n') == 127);
    EXPECT(text.find(" eh 48\n") != std::string::npos);
}

TEST(cli_lane_failures)
{
    const std::string params = flat_file();
    const std::string bits = prbs7_file();
    const std::string garbled = check::scratch_file("garbled.txt");
    helpers::write_text(garbled, "0110x01\n");
    const std::vector<std::string> base{"lane", params, "--delay-code", "64", "--skew-code", "8", "--no-aggressors"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    expect_failure(with({"--bits", garbled, "--threshold-codes", "49,39,49,39"}), "not a bit", __LINE__);
    expect_failure(with({"--bits", check::scratch_file("none.txt"), "--threshold-codes", "49,39,49,39"}),
                   "cannot open", __LINE__);
    expect_failure(with({"--threshold-codes", "49,39,49,39"}), "--bits is required", __LINE__);
    expect_failure(with({"--bits", bits, "--threshold-codes", "49,39,49"}), "four codes", __LINE__);
    expect_failure(with({"--bits", bits, "--threshold-codes", "49,39,49,128"}), "not 0 to 127", __LINE__);
    expect_failure(with({"--bits", bits, "--threshold-codes", "49,39,49,39", "--trim-codes", "0,0,0,64"}),
                   "not 0 to 63", __LINE__);
    expect_failure(with({"--bits", bits, "--threshold-codes", "49,39,49,39", "--aggressor-phase", "20"}),
                   "either --aggressor-phase or --no-aggressors", __LINE__);
}
