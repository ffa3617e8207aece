#include <cmath>

#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

const double tau = 20e-12;
const double start = 100e-12;

struct Step {
    std::vector<double> time;
    std::vector<double> response;  // 0.3 V first-order step at start, on a 0.15 V base
    std::vector<double> base;
};

Step make_step()
{
    Step s;
    for (double t = 0.0; t <= 1e-9; t += 0.05e-12) {
        s.time.push_back(t);
        const double rise = t > start ? 0.3 * (1.0 - std::exp(-(t - start) / tau)) : 0.0;
        s.response.push_back(0.15 + rise);
        s.base.push_back(0.15);
    }
    return s;
}

// response to a 62.5 ps pulse made from the step response
double pulse(double t)
{
    auto step = [](double x) { return x > start ? 0.3 * (1.0 - std::exp(-(x - start) / tau)) : 0.0; };
    return step(t) - step(t - 62.5e-12);
}

babrx::ResampleSettings settings(double from, double to, double step)
{
    babrx::ResampleSettings s;
    s.column = "v(out)";
    s.reference = "v(base)";
    s.from = from;
    s.to = to;
    s.step = step;
    return s;
}

}  // namespace

TEST(resample_known_step)
{
    const Step s = make_step();
    const babrx::Table table = make_table({{"time", &s.time}, {"v(out)", &s.response}, {"v(base)", &s.base}});
    const babrx::Waveform w = babrx::resample(table, settings(100e-12, 300e-12, 1.25e-12));
    EXPECT(w.value.size() == 161);
    EXPECT_NEAR(w.time.back(), 300e-12, 1e-18);
    EXPECT_NEAR(w.value.front(), 0.0, 1e-9);
    EXPECT_NEAR(w.value[16], 0.3 * (1.0 - std::exp(-1.0)), 1e-5);
    EXPECT_NEAR(w.value.back(), 0.3 * (1.0 - std::exp(-10.0)), 1e-5);

    // without the reference the base stays in, and the scale applies to all
    babrx::ResampleSettings plain = settings(100e-12, 300e-12, 1.25e-12);
    plain.reference.clear();
    plain.scale = 1000.0;
    EXPECT_NEAR(babrx::resample(table, plain).value[16], 150.0 + 300.0 * (1.0 - std::exp(-1.0)), 1e-2);
}

TEST(resample_difference_is_a_pulse)
{
    const Step s = make_step();
    const babrx::Table table = make_table({{"time", &s.time}, {"v(out)", &s.response}, {"v(base)", &s.base}});
    babrx::ResampleSettings difference = settings(80e-12, 500e-12, 2.5e-12);
    difference.difference = 62.5e-12;
    const babrx::Waveform w = babrx::resample(table, difference);
    double peak = 0.0;
    std::size_t at = 0;
    for (std::size_t k = 0; k < w.value.size(); ++k) {
        EXPECT_NEAR(w.value[k], pulse(w.time[k]), 2e-5);
        if (w.value[k] > peak) {
            peak = w.value[k];
            at = k;
        }
    }
    // the pulse peaks at the end of the input pulse and falls after it, not before
    EXPECT_NEAR(w.time[at], start + 62.5e-12, 1e-15);
    EXPECT_NEAR(peak, 0.3 * (1.0 - std::exp(-62.5 / 20.0)), 1e-5);
}

TEST(resample_command_line)
{
    const Step s = make_step();
    const std::string path = check::scratch_file("step.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(out)", &s.response}, {"v(base)", &s.base}});
    std::vector<std::string> args{"resample", path, "--column", "v(out)", "--reference", "v(base)",
                                  "--from", "100p", "--to", "140p", "--step", "20p",
                                  "--scale", "1000", "--label", "pulse_mv"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("pulse_mv_count") == 3);
    std::istringstream values(result.figures.at("pulse_mv"));
    double v0 = -1.0, v1 = -1.0, v2 = -1.0, extra = 0.0;
    values >> v0 >> v1 >> v2;
    EXPECT(!(values >> extra));
    EXPECT_NEAR(v0, 0.0, 1e-3);
    EXPECT_NEAR(v1, 300.0 * (1.0 - std::exp(-1.0)), 1e-2);
    EXPECT_NEAR(v2, 300.0 * (1.0 - std::exp(-2.0)), 1e-2);

    args.insert(args.end(), {"--write", check::scratch_file("resampled.txt")});
    EXPECT(run(args).code == 0);
    const babrx::Table written = babrx::Table::read(check::scratch_file("resampled.txt"));
    EXPECT(written.rows() == 3);
    EXPECT_NEAR(written.real("pulse_mv")[1], v1, 1e-3);
}

TEST(resample_garbled_input_fails)
{
    const Step s = make_step();
    const std::string path = check::scratch_file("step_garbled.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(out)", &s.response}, {"v(base)", &s.base}});
    auto args = [&](const std::string& from, const std::string& to, const std::string& step) {
        return std::vector<std::string>{"resample", path, "--column", "v(out)", "--from", from, "--to", to, "--step", step};
    };
    EXPECT_FAILS_WITH(args("100p", "2n", "1p"), "outside the data");
    EXPECT_FAILS_WITH(args("300p", "100p", "1p"), "ends before it starts");
    EXPECT_FAILS_WITH(args("100p", "200p", "0"), "positive");
    std::vector<std::string> early = args("10p", "200p", "1p");
    early.insert(early.end(), {"--difference", "62.5p"});
    EXPECT_FAILS_WITH(early, "outside the data");
    std::vector<std::string> missing = args("100p", "200p", "1p");
    missing.insert(missing.end(), {"--reference", "v(quiet)"});
    EXPECT_FAILS_WITH(missing, "no column 'v(quiet)'");
    EXPECT_FAILS((std::vector<std::string>{"resample", check::case_file("short_row.txt"), "--column", "v(a)",
                                          "--from", "0", "--to", "1p", "--step", "1p"}));
}
