#include <algorithm>
#include <cmath>
#include <fstream>

#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

// Records 3 samples 5 ps apart from the edge, held after: rises of 50 and 60 mV at 5 ps, falls of
// -40 and -30 mV, each settling to +-100 mV at 10 ps.
babrx::EdgeRecords known_records()
{
    babrx::EdgeRecords records;
    records.start = 0.0;
    records.step = 5e-12;
    records.rise = {std::vector<double>{0.0, 50.0, 100.0}, std::vector<double>{0.0, 60.0, 100.0}};
    records.fall = {std::vector<double>{0.0, -40.0, -100.0}, std::vector<double>{0.0, -30.0, -100.0}};
    return records;
}

// Even rise at bit 2 (20 ps), odd fall at bit 5 (40 ps), odd rise at bit 7 (60 ps), even fall at
// bit 8 (80 ps), with a UI of 10 ps.
const std::vector<int> runs{0, 0, 1, 1, 1, 0, 0, 1, 0};

std::string steps_file(const std::string& name)
{
    const babrx::EdgeRecords records = known_records();
    const std::vector<double> time{0.0, 5e-12, 10e-12};
    const std::string path = check::scratch_file(name);
    babrx::write_wrdata(path, {{"time", &time},
                               {"rise_even", &records.rise[0]},
                               {"rise_odd", &records.rise[1]},
                               {"fall_even", &records.fall[0]},
                               {"fall_odd", &records.fall[1]}});
    return path;
}

std::string bit_file(const std::string& name, const std::string& bits)
{
    const std::string path = check::scratch_file(name);
    std::ofstream(path) << bits << "\n";
    return path;
}

// Each half's copy rises by level at 200 ps over 20 ps and falls back at 1 ns over 40 ps, with an
// overshoot of a tenth of the level 30 ps into the fall. Raised-cosine ramps keep the band limit of
// the transfer out of the comparison.
double copy(double level, double t)
{
    auto ramp = [](double u, double width) { return 0.5 - 0.5 * std::cos(M_PI * std::clamp(u / width, 0.0, 1.0)); };
    double value = level * ramp(t - 200e-12, 20e-12);
    if (t > 1e-9) {
        const double bump = std::sin(M_PI * std::min(1.0, (t - 1e-9) / 60e-12));
        value -= level * (ramp(t - 1e-9, 40e-12) + 0.1 * bump * bump);
    }
    return value;
}

std::string copies_file()
{
    std::vector<double> time, even, odd, quiet;
    for (double t = 0.0; t <= 2e-9; t += 0.1e-12) {
        time.push_back(t);
        even.push_back(0.1 + copy(0.2, t));
        odd.push_back(0.1 + copy(-0.15, t));
        quiet.push_back(0.1);
    }
    const std::string path = check::scratch_file("copies.txt");
    babrx::write_wrdata(path, {{"time", &time}, {"v(even)", &even}, {"v(odd)", &odd}, {"v(quiet)", &quiet}});
    return path;
}

// H = 0.5 exp(-j 2 pi f 100 ps)
std::string half_delay_file()
{
    std::ostringstream text;
    text << "frequency v(out) v(out) v(src) v(src)\n";
    text.precision(12);
    for (int k = 1; k <= 4000; ++k) {
        const double f = k * 25e6;
        const double angle = -2.0 * M_PI * f * 100e-12;
        text << f << " " << 0.5 * std::cos(angle) << " " << 0.5 * std::sin(angle) << " 1 0\n";
    }
    const std::string path = check::scratch_file("half_delay.txt");
    std::ofstream(path) << text.str();
    return path;
}

// H = 1 / (1 + j 2 pi f tau) with tau = 100 ps, whose tail outlasts the lead of the record
std::string low_pass_file()
{
    std::ostringstream text;
    text << "frequency v(out) v(out) v(src) v(src)\n";
    text.precision(12);
    for (int k = 1; k <= 4000; ++k) {
        const double x = 2.0 * M_PI * k * 25e6 * 100e-12;
        text << k * 25e6 << " " << 1.0 / (1.0 + x * x) << " " << -x / (1.0 + x * x) << " 1 0\n";
    }
    const std::string path = check::scratch_file("low_pass.txt");
    std::ofstream(path) << text.str();
    return path;
}

std::vector<std::string> steps_args(const std::string& tran, const std::string& ac)
{
    return {"steps", tran, "--even", "v(even)", "--odd", "v(odd)", "--reference", "v(quiet)",
            "--from", "100p", "--rise-at", "200p", "--split", "900p", "--fall-at", "1n", "--to", "1.5n",
            "--ac", ac, "--ac-column", "v(out)", "--ac-reference", "v(src)", "--out-from", "-50p",
            "--out-to", "600p", "--out-step", "1p", "--scale", "1000", "--duration", "8n", "--label", "s"};
}

}  // namespace

TEST(edge_sum_pattern_with_runs)
{
    const babrx::EdgeRecords records = known_records();
    const double ui = 10e-12;
    const double base = 10.0;
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 15e-12), 10.0, 1e-12);
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 25e-12), 60.0, 1e-12);
    // The odd fall after the even rise: swapping the halves would give 70.
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 45e-12), 80.0, 1e-12);
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 65e-12), 70.0, 1e-12);
    // The even fall, 4 ps in, between -0 and -40.
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 84e-12), 78.0, 1e-12);
    EXPECT_NEAR(babrx::edge_sum(records, runs, ui, base, 200e-12), 10.0, 1e-12);

    // A rise taken where a fall belongs leaves the level of a one after the run.
    babrx::EdgeRecords swapped = records;
    std::swap(swapped.rise, swapped.fall);
    EXPECT_NEAR(babrx::edge_sum(swapped, runs, ui, base, 25e-12), -30.0, 1e-12);
}

TEST(edge_sum_garbled_fails)
{
    const babrx::EdgeRecords records = known_records();
    EXPECT_THROWS_AS(babrx::edge_sum(records, {0, 1, 2}, 10e-12, 0.0, 0.0), babrx::MeasError, "not 0 or 1");
    babrx::EdgeRecords short_fall = records;
    short_fall.fall[1].pop_back();
    EXPECT_THROWS_AS(babrx::edge_sum(short_fall, runs, 10e-12, 0.0, 0.0), babrx::MeasError, "same number of samples");
    EXPECT_THROWS_AS(babrx::edge_sum(records, runs, 0.0, 0.0, 0.0), babrx::MeasError, "must be positive");
}

TEST(edge_sum_command)
{
    const std::string steps = steps_file("edge_records.txt");
    const std::string bits = bit_file("runs.txt", "001110010");
    const Run result = run({"edge-sum", steps, "--pattern", bits, "--ui", "10p", "--base", "10",
                            "--out-from", "25p", "--out-to", "85p", "--out-step", "20p", "--label", "x"});
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    const std::vector<double> x = values(result, "x");
    EXPECT(x.size() == 4);
    EXPECT_NEAR(x[0], 60.0, 1e-9);
    EXPECT_NEAR(x[1], 80.0, 1e-9);
    EXPECT_NEAR(x[2], 70.0, 1e-9);
    EXPECT_NEAR(x[3], 70.0, 1e-9);

    const std::vector<std::string> garbled{"edge-sum", steps, "--pattern", bit_file("garbled.txt", "0012"),
                                           "--ui", "10p", "--base", "0", "--out-from", "0", "--out-to", "10p",
                                           "--out-step", "1p"};
    EXPECT_FAILS_WITH(garbled, "'2' is not a bit");
    const std::vector<double> time{0.0, 5e-12, 10e-12};
    const std::vector<double> level{0.0, 1.0, 2.0};
    const std::string missing = check::scratch_file("edge_records_missing.txt");
    babrx::write_wrdata(missing, {{"time", &time}, {"rise_even", &level}, {"rise_odd", &level},
                                  {"fall_even", &level}});
    const std::vector<std::string> lacking{"edge-sum", missing, "--pattern", bits, "--ui", "10p", "--base", "0",
                                           "--out-from", "0", "--out-to", "10p", "--out-step", "1p"};
    EXPECT_FAILS_WITH(lacking, "fall_odd");
}

TEST(steps_through_a_delay)
{
    // H halves and delays by 100 ps, so each record is half its input 100 ps late, and each step
    // settles to half its level: 100 and -75 mV for the rises, -100 and 75 mV for the falls.
    const Run result = run(steps_args(copies_file(), half_delay_file()));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    const std::vector<double> rise = values(result, "s_rise_even");
    const std::vector<double> fall = values(result, "s_fall_even");
    const std::vector<double> rise_odd = values(result, "s_rise_odd");
    const std::vector<double> fall_odd = values(result, "s_fall_odd");
    EXPECT(result.figure("s_count") == 651.0 && rise.size() == 651 && fall_odd.size() == 651);
    double largest = 0.0;
    for (std::size_t k = 0; k < rise.size(); ++k) {
        const double local = -50e-12 + k * 1e-12 - 100e-12;
        largest = std::max(largest, std::fabs(rise[k] - 500.0 * copy(0.2, 200e-12 + local)));
        largest = std::max(largest, std::fabs(fall[k] - 500.0 * (copy(0.2, 1e-9 + local) - 0.2)));
        largest = std::max(largest, std::fabs(rise_odd[k] - 500.0 * copy(-0.15, 200e-12 + local)));
    }
    EXPECT(largest < 0.5);
    EXPECT_NEAR(rise.back(), 100.0, 0.2);
    EXPECT_NEAR(rise_odd.back(), -75.0, 0.2);
    EXPECT_NEAR(fall.back(), -100.0, 0.2);
    EXPECT_NEAR(fall_odd.back(), 75.0, 0.2);
    // The fall's overshoot, 30 ps into the fall and 100 ps later through the transfer.
    EXPECT_NEAR(fall[180], -100.0 * (0.5 - 0.5 * std::cos(0.75 * M_PI) + 0.1), 0.5);
    EXPECT_NEAR(result.figure("s_settle_pct"), 0.0, 1e-6);
    EXPECT_NEAR(result.figure("s_end_pct"), 0.0, 1e-6);
}

TEST(steps_through_a_low_pass)
{
    // The even copy's rise, held, through a 100 ps low pass against the same filter run on the
    // rise in time. A step left at its level to the end of the record wraps round and shows here.
    const Run result = run(steps_args(copies_file(), low_pass_file()));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    const std::vector<double> rise = values(result, "s_rise_even");
    const double dt = 0.01e-12;
    const double decay = std::exp(-dt / 100e-12);
    double filtered = 0.0;
    double largest = 0.0;
    std::size_t k = 0;
    for (double t = 100e-12; k < rise.size(); t += dt) {
        filtered = copy(0.2, t) + (filtered - copy(0.2, t)) * decay;
        const double at = 150e-12 + k * 1e-12;
        if (t + dt / 2 >= at) {
            largest = std::max(largest, std::fabs(rise[k] - 1000.0 * filtered));
            ++k;
        }
    }
    EXPECT(largest < 0.3);
}

TEST(steps_garbled_input_fails)
{
    const std::string tran = copies_file();
    const std::string ac = half_delay_file();
    std::vector<std::string> args = steps_args(tran, ac);
    args[3] = "v(evn)";
    EXPECT_FAILS_WITH(args, "no column 'v(evn)'");

    args = steps_args(tran, ac);
    args[13] = "1.2n";  // split after the fall
    EXPECT_FAILS_WITH(args, "from, rise, split, fall, to");

    args = steps_args(tran, ac);
    args[33] = "2n";
    EXPECT_FAILS_WITH(args, "raise --duration");
}

namespace {

// Each copy rises by 0.2 V at 200 ps with a tail of a share of the step that decays over 2 ns, and
// falls at fall with the same tail, so a run shorter than a few tail times leaves the rise high at
// the split.
double tailed(double share, double fall, double t)
{
    auto step = [share](double u) { return u <= 0.0 ? 0.0 : 1.0 + share * std::exp(-u / 2e-9); };
    return 0.2 * (step(t - 200e-12) - step(t - fall));
}

std::string tailed_file(const std::string& name, double fall, double stop)
{
    std::vector<double> time, even, odd, quiet;
    for (long k = 0; k * 1e-12 <= stop + 0.5e-12; ++k) {
        const double t = static_cast<double>(k) * 1e-12;
        time.push_back(t);
        even.push_back(0.1 + tailed(0.01, fall, t));
        odd.push_back(0.1 + tailed(0.005, fall, t));
        quiet.push_back(0.1);
    }
    const std::string path = check::scratch_file(name);
    babrx::write_wrdata(path, {{"time", &time}, {"v(even)", &even}, {"v(odd)", &odd}, {"v(quiet)", &quiet}});
    return path;
}

std::vector<std::string> tailed_args(const std::string& tran, double split, double fall, double stop,
                                     const std::string& settled)
{
    auto text = [](double t) { return std::to_string(t * 1e12) + "p"; };
    return {"steps", tran, "--even", "v(even)", "--odd", "v(odd)", "--reference", "v(quiet)",
            "--from", "100p", "--rise-at", "200p", "--split", text(split), "--fall-at", text(fall),
            "--to", text(stop - 1e-12), "--ac", half_delay_file(), "--ac-column", "v(out)", "--ac-reference", "v(src)",
            "--out-from", "-50p", "--out-to", "600p", "--out-step", "1p", "--duration", "64n", "--label", "s",
            "--settled", settled};
}

}  // namespace

TEST(steps_split_against_the_settled_level)
{
    // A run of 0.7 ns before the split leaves the even rise 1 % x exp(-0.35) above its settled
    // 0.2 V and the odd one half as far, so the figure is the even half's 0.705 %. After 20 ns the
    // tail is gone.
    const std::string short_run = tailed_file("tailed_short.txt", 1e-9, 2.5e-9);
    Run result = run(tailed_args(short_run, 0.9e-9, 1e-9, 2.5e-9, "0.2"));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("s_split_error_pct"), 100.0 * 0.01 * std::exp(-0.35), 0.01);

    const std::string long_run = tailed_file("tailed_long.txt", 20.2e-9, 21e-9);
    result = run(tailed_args(long_run, 20.1e-9, 20.2e-9, 21e-9, "0.2"));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(std::fabs(result.figure("s_split_error_pct")) < 0.002);

    // A settled level twice the step, or of the wrong sign, is read as a miss of half or twice it.
    result = run(tailed_args(long_run, 20.1e-9, 20.2e-9, 21e-9, "0.4"));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("s_split_error_pct"), -50.0, 0.01);
    result = run(tailed_args(long_run, 20.1e-9, 20.2e-9, 21e-9, "-0.2"));
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("s_split_error_pct"), -200.0, 0.01);

    EXPECT_FAILS_WITH(tailed_args(long_run, 20.1e-9, 20.2e-9, 21e-9, "0"), "settled level must not be 0");
    EXPECT_FAILS_WITH(tailed_args(long_run, 20.1e-9, 20.2e-9, 21e-9, "high"), "high");
}
