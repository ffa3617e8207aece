#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

const double period = 125e-12;
const double origin = 100e-12;
const double vdd = 0.7;

double ramp(double t, double centre, double width, double from, double to)
{
    const double x = (t - centre) / width + 0.5;
    if (x <= 0.0) return from;
    if (x >= 1.0) return to;
    return from + (to - from) * x;
}

struct Clock {
    std::vector<double> time;
    std::vector<double> value;
};

// Falls at origin + k * period + fall_phase (plus the jitter of edge k) and rises 70 ps after it.
Clock make_clock(double fall_phase, const std::vector<double>& jitter, int periods = 24)
{
    Clock clock;
    for (double t = 0.0; t <= origin + periods * period; t += 0.5e-12) {
        clock.time.push_back(t);
        double level = vdd;
        for (int k = -1; k <= periods; ++k) {
            const double fall = origin + k * period + fall_phase + (jitter.empty() ? 0.0 : jitter[(k + 1) % jitter.size()]);
            if (t > fall - 10e-12 && t < fall + 80e-12)
                level = std::min(level, std::max(ramp(t, fall, 10e-12, vdd, 0.0), ramp(t, fall + 70e-12, 10e-12, 0.0, vdd)));
        }
        clock.value.push_back(level);
    }
    return clock;
}

std::string clock_file(const Clock& clock, const std::string& name)
{
    const std::string path = check::scratch_file(name);
    babrx::write_wrdata(path, {{"time", &clock.time}, {"v(phi)", &clock.value}});
    return path;
}

babrx::EdgeSettings falling(double from, double to)
{
    babrx::EdgeSettings settings;
    settings.column = "v(phi)";
    settings.threshold = vdd / 2;
    settings.edge = babrx::Edge::fall;
    settings.windows.push_back({"slot", from, to});
    settings.period = period;
    settings.origin = origin;
    return settings;
}

}  // namespace

TEST(edges_known_phase)
{
    const Clock clock = make_clock(37.5e-12, {});
    const babrx::Table table = make_table({{"time", &clock.time}, {"v(phi)", &clock.value}});
    const babrx::EdgeSummary slot = babrx::edge_times(table, falling(1.0e-9, 1.5e-9)).front();
    EXPECT(slot.count == 4);
    EXPECT_NEAR(slot.first, origin + 7 * period + 37.5e-12, 1e-15);
    EXPECT_NEAR(slot.last, origin + 10 * period + 37.5e-12, 1e-15);
    EXPECT_NEAR(slot.phase, 37.5e-12, 1e-15);
    EXPECT_NEAR(slot.spread, 0.0, 1e-15);

    // the rising edges come 70 ps later, so a swapped edge moves the phase by 70 ps
    babrx::EdgeSettings rising = falling(1.0e-9, 1.5e-9);
    rising.edge = babrx::Edge::rise;
    EXPECT_NEAR(babrx::edge_times(table, rising).front().phase, 107.5e-12, 1e-15);

    // half the period folds the phase onto 37.5 ps modulo 62.5 ps
    babrx::EdgeSettings half = falling(1.0e-9, 1.5e-9);
    half.period = period / 2;
    EXPECT_NEAR(babrx::edge_times(table, half).front().phase, 37.5e-12, 1e-15);
    half.origin = origin + 50e-12;
    EXPECT_NEAR(babrx::edge_times(table, half).front().phase, 50e-12, 1e-15);
}

TEST(edges_phase_across_the_wrap)
{
    // falls at phase 124 ps and 2 ps in turn, so the mean lies at 0.5 ps past the wrap
    const Clock clock = make_clock(0.0, {-1e-12, 2e-12});
    const babrx::Table table = make_table({{"time", &clock.time}, {"v(phi)", &clock.value}});
    for (double from : {1.0e-9, 1.125e-9}) {
        const babrx::EdgeSummary slot = babrx::edge_times(table, falling(from, from + 0.5e-9)).front();
        EXPECT(slot.count == 4);
        EXPECT_NEAR(slot.phase, 0.5e-12, 1e-15);
        EXPECT_NEAR(slot.spread, 3e-12, 1e-15);
    }

    // the same clock 3 ps later sits at 3.5 ps, and 4 ps earlier at 121.5 ps
    const Clock later = make_clock(3e-12, {-1e-12, 2e-12});
    const Clock earlier = make_clock(-4e-12, {-1e-12, 2e-12});
    EXPECT_NEAR(babrx::edge_times(make_table({{"time", &later.time}, {"v(phi)", &later.value}}),
                                  falling(1.0e-9, 1.5e-9)).front().phase, 3.5e-12, 1e-15);
    EXPECT_NEAR(babrx::edge_times(make_table({{"time", &earlier.time}, {"v(phi)", &earlier.value}}),
                                  falling(1.0e-9, 1.5e-9)).front().phase, 121.5e-12, 1e-15);
}

TEST(edges_command_line)
{
    const Clock clock = make_clock(37.5e-12, {});
    const std::string path = clock_file(clock, "phi.txt");
    std::vector<std::string> args{"edges", path, "--column", "v(phi)", "--threshold", "0.35",
                                  "--edge", "fall", "--window", "early:0.5n:1n",
                                  "--window", "late:2n:2.6n", "--period", "125p", "--origin", "100p"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("early_count") == 4);
    EXPECT(result.figure("late_count") == 5);
    EXPECT_NEAR(result.figure("early_phase"), 37.5e-12, 1e-17);
    EXPECT_NEAR(result.figure("late_first"), origin + 15 * period + 37.5e-12, 1e-17);

    const Run whole = run({"edges", path, "--column", "v(phi)", "--threshold", "0.35"});
    if (whole.code != 0) check::fail(whole.err, __FILE__, __LINE__);
    EXPECT(whole.figure("edges_count") == 25);
    EXPECT(whole.figures.count("edges_phase") == 0);
}

TEST(edges_garbled_input_fails)
{
    const Clock clock = make_clock(37.5e-12, {});
    const std::string path = clock_file(clock, "phi_garbled.txt");
    const std::vector<std::string> base{"edges", path, "--column", "v(phi)", "--threshold", "0.35", "--edge", "fall"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    EXPECT_FAILS_WITH(with({"--window", "gap:1.14n:1.16n"}), "no falling edge");
    EXPECT_FAILS_WITH(with({"--window", "late:2n:9n"}), "outside the data");
    EXPECT_FAILS_WITH(with({"--window", "back:2n:1n"}), "ends before it starts");
    EXPECT_FAILS_WITH(with({"--window", "2n:3n"}), "LABEL:FROM:TO");
    EXPECT_FAILS_WITH(with({"--window", "a:1n:2n", "--window", "a:2n:3n"}), "given twice");
    EXPECT_FAILS_WITH(with({"--origin", "1n"}), "--origin needs --period");
    EXPECT_FAILS_WITH(with({"--period", "0"}), "positive");
    EXPECT_FAILS_WITH((std::vector<std::string>{"edges", path, "--column", "v(clk)", "--threshold", "0.35"}), "no column");
    EXPECT_FAILS_WITH((std::vector<std::string>{"edges", path, "--column", "v(phi)", "--threshold", "0.9"}), "no rising edge");
    EXPECT_FAILS((std::vector<std::string>{"edges", check::case_file("non_numeric.txt"), "--column", "v(a)", "--threshold", "0.35"}));
}
