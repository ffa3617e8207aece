#include <cmath>
#include <fstream>

#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

const double centre = 150e-12;
const double width = 8e-12;

double gaussian(double t) { return 0.2 * std::exp(-0.5 * std::pow((t - centre) / width, 2)); }

// a transient with a Gaussian pulse on a 0.1 V base, and the base alone
std::string gaussian_file()
{
    std::vector<double> time, pulse, base;
    for (double t = 0.0; t <= 2e-9; t += 0.1e-12) {
        time.push_back(t);
        pulse.push_back(0.1 + gaussian(t));
        base.push_back(0.1);
    }
    const std::string path = check::scratch_file("gaussian.txt");
    babrx::write_wrdata(path, {{"time", &time}, {"v(pad)", &pulse}, {"v(quiet)", &base}});
    return path;
}

// H = gain x exp(-j 2 pi f delay), written as an .ac file
std::string delay_file(const std::string& name, double gain, double delay)
{
    std::ostringstream text;
    text << "frequency v(out) v(out) v(src) v(src)\n";
    text.precision(12);
    for (int k = 1; k <= 4000; ++k) {
        const double f = k * 50e6;
        const double angle = -2.0 * M_PI * f * delay;
        text << f << " " << gain * std::cos(angle) << " " << gain * std::sin(angle) << " 1 0\n";
    }
    const std::string path = check::scratch_file(name);
    std::ofstream(path) << text.str();
    return path;
}

std::vector<std::string> convolve_args(const std::string& tran, const std::string& ac)
{
    return {"convolve", tran, "--column", "v(pad)", "--reference", "v(quiet)", "--from", "50p", "--to", "400p",
            "--ac", ac, "--ac-column", "v(out)", "--ac-reference", "v(src)", "--out-from", "0",
            "--out-to", "1n", "--out-step", "1p", "--duration", "4n", "--label", "y"};
}

}  // namespace

TEST(convolve_delay_and_gain)
{
    const std::string tran = gaussian_file();
    for (double delay : {0.0, 50e-12}) {
        const Run result = run(convolve_args(tran, delay_file("delay.txt", 1.0, delay)));
        if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
        const std::vector<double> y = values(result, "y");
        EXPECT(y.size() == 1001);
        double largest = 0.0;
        for (std::size_t k = 0; k < y.size(); ++k) {
            const double t = k * 1e-12;
            largest = std::max(largest, std::fabs(y[k] - gaussian(t - delay)));
        }
        // a delay taken the wrong way round would leave the whole pulse as the difference
        EXPECT(largest < 2e-4);
        EXPECT_NEAR(y[static_cast<std::size_t>(std::lround((centre + delay) * 1e12))], 0.2, 2e-4);
    }

    std::vector<std::string> args = convolve_args(tran, delay_file("gain.txt", 1.0, 0.0));
    args.insert(args.end(), {"--ac-scale", "0.5", "--scale", "1000"});
    const Run half = run(args);
    if (half.code != 0) check::fail(half.err, __FILE__, __LINE__);
    EXPECT_NEAR(values(half, "y")[150], 100.0, 0.1);
    EXPECT_NEAR(half.figure("y_input_end_pct"), 0.0, 1e-6);
}

TEST(convolve_rc_against_its_transient)
{
    // The source of the RC deck through v(out)/v(in) of its .ac run gives its transient v(out).
    const std::string tran = check::case_file("rc_source.txt");
    const Run result = run({"convolve", tran, "--column", "v(in)", "--from", "0", "--to", "550p",
                            "--ac", check::case_file("rc_ac.txt"), "--ac-column", "v(out)",
                            "--ac-reference", "v(in)", "--out-from", "50p", "--out-to", "500p",
                            "--out-step", "1p", "--duration", "2n", "--label", "out"});
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    const babrx::Table table = babrx::Table::read(tran);
    const std::vector<double> y = values(result, "out");
    double largest = 0.0;
    double peak = 0.0;
    for (std::size_t k = 0; k < y.size(); ++k) {
        const double expected = babrx::sample_at(table.scale(), table.real("v(out)"), 50e-12 + k * 1e-12);
        largest = std::max(largest, std::fabs(y[k] - expected));
        peak = std::max(peak, expected);
    }
    EXPECT_NEAR(peak, 0.2831, 1e-3);
    EXPECT(largest < 0.003 * peak);
}

TEST(convolve_garbled_input_fails)
{
    const std::string tran = gaussian_file();
    const std::string ac = delay_file("delay_garbled.txt", 1.0, 0.0);
    std::vector<std::string> args = convolve_args(tran, ac);
    args[13] = "v(pin)";
    EXPECT_FAILS_WITH(args, "no column 'v(pin)'");

    args = convolve_args(tran, ac);
    args[19] = "5n";
    EXPECT_FAILS_WITH(args, "raise --duration");

    args = convolve_args(tran, ac);
    args[9] = "3n";
    EXPECT_FAILS_WITH(args, "outside the data");

    args = convolve_args(tran, tran);
    EXPECT_FAILS_WITH(args, "scale");

    args = convolve_args(tran, ac);
    args.insert(args.end(), {"--fmax", "300g"});
    EXPECT_FAILS_WITH(args, "above the data");

    args = convolve_args(tran, check::case_file("non_numeric.txt"));
    EXPECT_FAILS(args);
}
