#include <cmath>

#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

const double start = 200e-12;
const double slow = 40e-12;
const double fast = 10e-12;
const double ui = 62.5e-12;

double pulse(double t, double amplitude)
{
    if (t < start) return 0.0;
    return amplitude * (std::exp(-(t - start) / slow) - std::exp(-(t - start) / fast));
}

double peak_delay() { return slow * fast / (slow - fast) * std::log(slow / fast); }

struct Record {
    std::vector<double> time;
    std::vector<double> value;
};

Record record(double amplitude, double baseline)
{
    Record r;
    for (int i = 0; i <= 2000; ++i) {
        const double t = i * 0.5e-12;
        r.time.push_back(t);
        r.value.push_back(baseline + pulse(t, amplitude));
    }
    return r;
}

}  // namespace

TEST(cursors_double_exponential)
{
    const Record r = record(0.4, 0.05);
    const babrx::Table table = make_table({{"time", &r.time}, {"v(far1)", &r.value}});
    babrx::CursorSettings settings;
    settings.column = "v(far1)";
    settings.ui = ui;
    settings.launch = 100e-12;
    settings.baseline.level = 0.05;
    const babrx::Cursors cursors = babrx::pulse_cursors(table, settings);

    const double peak = start + peak_delay();
    EXPECT_NEAR(cursors.peak_time, peak, 0.1e-12);
    EXPECT_NEAR(cursors.h0, pulse(peak, 0.4), 2e-5);
    EXPECT(cursors.pre.size() == 2 && cursors.post.size() == 8);
    EXPECT_NEAR(cursors.pre[0], 0.0, 1e-9);
    EXPECT_NEAR(cursors.pre[1], 0.0, 1e-9);
    for (int k = 1; k <= 8; ++k) EXPECT_NEAR(cursors.post[k - 1], pulse(peak + k * ui, 0.4), 2e-5);
    EXPECT(cursors.post[0] > 0.05 && cursors.post[0] < 0.1);
}

TEST(cursors_negative_pulse)
{
    const Record r = record(-0.4, 0.3);
    const babrx::Table table = make_table({{"time", &r.time}, {"v(far1)", &r.value}});
    babrx::CursorSettings settings;
    settings.column = "v(far1)";
    settings.ui = ui;
    settings.launch = 0.0;
    settings.baseline.time = 100e-12;
    const babrx::Cursors cursors = babrx::pulse_cursors(table, settings);
    const double peak = start + peak_delay();
    EXPECT_NEAR(cursors.h0, pulse(peak, -0.4), 2e-5);
    EXPECT_NEAR(cursors.post[0], pulse(peak + ui, -0.4), 2e-5);
}

TEST(cursors_command_line)
{
    const Record r = record(0.4, 0.05);
    const std::string path = check::scratch_file("double_exponential.txt");
    babrx::write_wrdata(path, {{"time", &r.time}, {"v(far1)", &r.value}});
    const Run result = run({"cursors", path, "--column", "v(far1)", "--ui", "62.5p", "--launch",
                            "100p", "--baseline", "50m", "--pre", "1", "--post", "3"});
    EXPECT(result.code == 0);
    const double peak = start + peak_delay();
    EXPECT_NEAR(result.figure("peak_time"), peak, 0.1e-12);
    EXPECT_NEAR(result.figure("h0"), pulse(peak, 0.4), 1e-4);
    EXPECT_NEAR(result.figure("hm1"), 0.0, 1e-6);
    EXPECT_NEAR(result.figure("h3"), pulse(peak + 3 * ui, 0.4), 1e-4);
    EXPECT(result.figures.count("h4") == 0 && result.figures.count("hm2") == 0);
}

TEST(cursors_past_the_data)
{
    const Record r = record(0.4, 0.05);
    const babrx::Table table = make_table({{"time", &r.time}, {"v(far1)", &r.value}});
    babrx::CursorSettings settings;
    settings.column = "v(far1)";
    settings.ui = ui;
    settings.launch = 100e-12;
    settings.baseline.level = 0.05;
    settings.post = 14;
    EXPECT_THROWS(babrx::pulse_cursors(table, settings));
}
