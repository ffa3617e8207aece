#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

struct Supplies {
    std::vector<double> time;
    std::vector<double> voltage;
    std::vector<double> delivering;  // -1 mA, out of the + terminal
    std::vector<double> sinking;     // +1 mA
    std::vector<double> ramp;        // -1e5 A/s times t
};

Supplies supplies()
{
    Supplies s;
    for (int i = 0; i <= 100; ++i) {
        const double t = i * 0.1e-9;
        s.time.push_back(t);
        s.voltage.push_back(0.7);
        s.delivering.push_back(-1e-3);
        s.sinking.push_back(1e-3);
        s.ramp.push_back(-1e5 * t);
    }
    return s;
}

std::string supplies_file()
{
    static const Supplies s = supplies();
    const std::string path = check::scratch_file("supplies.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(vdd_lane)", &s.voltage},
                               {"i(vlane)", &s.delivering}, {"i(vsink)", &s.sinking},
                               {"i(vramp)", &s.ramp}});
    return path;
}

}  // namespace

TEST(energy_constant_current)
{
    const Run result = run({"energy", supplies_file(), "--supply", "lane:v(vdd_lane):i(vlane)",
                            "--from", "2n", "--to", "7n", "--bit-period", "62.5p"});
    EXPECT(result.code == 0);
    EXPECT_NEAR(result.figure("lane_pj"), 3.5, 1e-4);
    EXPECT_NEAR(result.figure("lane_mw"), 0.7, 1e-5);
    EXPECT_NEAR(result.figure("lane_pj_per_bit"), 3.5 / 80, 1e-6);
    EXPECT_NEAR(result.figure("total_pj"), 3.5, 1e-4);
}

TEST(energy_sign_convention)
{
    const Run result = run({"energy", supplies_file(), "--supply", "back:0.7:i(vsink)", "--supply",
                            "lane:0.7:i(vlane)", "--from", "2n", "--to", "7n", "--bit-count", "10"});
    EXPECT(result.code == 0);
    EXPECT_NEAR(result.figure("back_pj"), -3.5, 1e-4);
    EXPECT_NEAR(result.figure("lane_pj"), 3.5, 1e-4);
    EXPECT_NEAR(result.figure("lane_pj_per_bit"), 0.35, 1e-5);
    EXPECT_NEAR(result.figure("total_pj"), 0.0, 1e-6);
    EXPECT(result.figures.count("total_pj_per_bit") == 1);
}

TEST(energy_window_between_samples)
{
    const Supplies s = supplies();
    const babrx::Table table = make_table({{"time", &s.time}, {"i(vramp)", &s.ramp}});
    babrx::EnergySettings settings;
    settings.supplies.push_back(babrx::parse_supply("ramp:1.0:i(vramp)"));
    settings.from = 2.05e-9;
    settings.to = 7.33e-9;
    const babrx::EnergyResult result = babrx::supply_energy(table, settings);
    const double exact = 1e5 * (7.33e-9 * 7.33e-9 - 2.05e-9 * 2.05e-9) / 2;
    EXPECT_NEAR(result.supplies.front().energy, exact, 1e-6 * exact);
    EXPECT_NEAR(result.supplies.front().power, exact / (7.33e-9 - 2.05e-9), 1e-6 * exact / 5e-9);
    EXPECT(!result.bits);
}

TEST(energy_whole_file_by_default)
{
    const Run result = run({"energy", supplies_file(), "--supply", "lane:0.7:i(vlane)"});
    EXPECT(result.code == 0);
    EXPECT_NEAR(result.figure("lane_pj"), 7.0, 1e-4);
    EXPECT(result.figures.count("lane_pj_per_bit") == 0);
}

TEST(energy_bad_requests)
{
    const std::string path = supplies_file();
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "lane:0.7:i(vlane)",
                                                "--from", "2n", "--to", "12n"}),
                      "runs past the data");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "lane:0.7:i(vlane)",
                                                "--from", "5n", "--to", "5n"}),
                      "empty");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "lane:i(vlane)"}),
                      "NAME:VOLTAGE:CURRENT");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "total:0.7:i(vlane)"}),
                      "reserved");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "a:0.7:i(vlane)",
                                                "--supply", "a:0.7:i(vsink)"}),
                      "used twice");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "a:0.7:i(vclk)"}),
                      "no column 'i(vclk)'");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path, "--supply", "a:0.7:i(vlane)",
                                                "--bit-count", "8", "--bit-period", "62.5p"}),
                      "not both");
    EXPECT_FAILS_WITH((std::vector<std::string>{"energy", path}), "--supply is required");
}
