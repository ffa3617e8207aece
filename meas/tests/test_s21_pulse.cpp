#include <cmath>
#include <complex>

#include "babrx/fft.hpp"
#include "babrx/measure.hpp"
#include "babrx/pulse.hpp"
#include "helpers.hpp"

namespace {

const double tau = 20e-12;

double ramp_response(double t)
{
    if (t <= 0.0) return 0.0;
    return t - tau * (1.0 - std::exp(-t / tau));
}

// First-order low-pass driven by the trapezoid, from the ramp response of each corner
double rc_pulse(double t, const babrx::Trapezoid& p)
{
    const double s = t - p.start;
    return p.amplitude / p.rise *
           (ramp_response(s) - ramp_response(s - p.rise) - ramp_response(s - p.width) +
            ramp_response(s - p.width - p.rise));
}

std::vector<std::string> ngspice_case(const std::string& scale, bool reference)
{
    std::vector<std::string> args{"s21-pulse", check::case_file("rc_ac.txt"), "--column", "v(out)",
                                  "--scale", scale, "--amplitude", "0.3", "--width", "62.5p",
                                  "--rise", "10p", "--launch", "100p", "--tran",
                                  check::case_file("rc_tran.txt"), "--tran-column", "v(out)",
                                  "--baseline", "0", "--window-post", "5"};
    if (reference) {
        args.push_back("--reference");
        args.push_back("v(in)");
    }
    return args;
}

const babrx::Trapezoid ngspice_pulse{0.3, 62.5e-12, 10e-12, 100e-12};

}  // namespace

TEST(fft_against_plain_dft)
{
    const std::size_t n = 16;
    std::vector<std::complex<double>> data(n);
    for (std::size_t i = 0; i < n; ++i) data[i] = {std::sin(0.7 * i) + 0.1 * i, std::cos(1.3 * i)};
    std::vector<std::complex<double>> transformed = data;
    babrx::fft(transformed, false);
    for (std::size_t k = 0; k < n; ++k) {
        std::complex<double> sum;
        for (std::size_t i = 0; i < n; ++i) sum += data[i] * std::polar(1.0, -2.0 * M_PI * k * i / n);
        EXPECT_NEAR(std::abs(transformed[k] - sum), 0.0, 1e-12);
    }
    babrx::fft(transformed, true);
    for (std::size_t i = 0; i < n; ++i) EXPECT_NEAR(std::abs(transformed[i] / double(n) - data[i]), 0.0, 1e-12);

    std::vector<std::complex<double>> odd(12);
    EXPECT_THROWS(babrx::fft(odd, false));
}

TEST(trapezoid_spectrum_against_integral)
{
    const babrx::Trapezoid pulse{0.3, 62.5e-12, 10e-12, 40e-12};
    EXPECT_NEAR(std::abs(babrx::trapezoid_spectrum(pulse, 0.0)), 0.3 * 62.5e-12, 1e-20);
    for (double f : {3e9, 11e9, 40e9}) {
        std::complex<double> sum;
        const double dt = 0.01e-12;
        for (double t = 0.0; t < 200e-12; t += dt) {
            const double s = t - pulse.start;
            double level = 0.0;
            if (s > 0.0 && s < pulse.rise) level = s / pulse.rise;
            else if (s >= pulse.rise && s <= pulse.width) level = 1.0;
            else if (s > pulse.width && s < pulse.width + pulse.rise) level = 1.0 - (s - pulse.width) / pulse.rise;
            sum += pulse.amplitude * level * std::polar(dt, -2.0 * M_PI * f * t);
        }
        EXPECT_NEAR(std::abs(babrx::trapezoid_spectrum(pulse, f) - sum), 0.0, 1e-3 * 0.3 * 62.5e-12);
    }
}

TEST(ifft_rc_closed_form)
{
    // Log grid without a DC point, as ngspice writes for ac dec
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
    for (int i = 0; i <= 500; ++i) {
        const double f = 1e7 * std::pow(10.0, i / 100.0);
        frequency.push_back(f);
        value.push_back(1.0 / std::complex<double>(1.0, 2.0 * M_PI * f * tau));
    }
    const babrx::Transfer transfer(frequency, value);
    const babrx::Trapezoid pulse{0.3, 62.5e-12, 10e-12, 1e-9};
    const babrx::Waveform response = babrx::pulse_response(transfer, pulse, {1e12, 0.25e-12, 5e-9});

    double peak = 0.0;
    double peak_time = 0.0;
    double largest = 0.0;
    for (std::size_t i = 0; i < response.time.size(); ++i) {
        const double t = response.time[i];
        if (t < pulse.start - 100e-12 || t > pulse.start + 600e-12) continue;
        const double exact = rc_pulse(t, pulse);
        largest = std::max(largest, std::fabs(response.value[i] - exact));
        if (exact > peak) {
            peak = exact;
            peak_time = t;
        }
    }
    EXPECT(peak > 0.25);
    EXPECT_NEAR(largest / peak, 0.0, 2e-3);

    const babrx::Peak found = babrx::find_peak(response.time, response.value, 0.0,
                                               response.time.front(), response.time.back());
    EXPECT_NEAR(found.time, peak_time, 0.5e-12);
    EXPECT_NEAR(found.value, peak, 1e-3 * peak);
}

TEST(s21_pulse_ngspice_rc)
{
    const Run result = run(ngspice_case("1", true));
    EXPECT(result.code == 0);
    const double exact_peak_time = 100e-12 + 63.06e-12;
    EXPECT_NEAR(result.figure("pulse_error_pct"), 0.0, 1.0);
    EXPECT_NEAR(result.figure("h0_tran"), rc_pulse(exact_peak_time, ngspice_pulse), 1e-3);
    EXPECT_NEAR(result.figure("h0_ifft"), rc_pulse(exact_peak_time, ngspice_pulse), 1e-3);
    EXPECT_NEAR(result.figure("peak_time_ifft"), exact_peak_time, 1e-12);
    EXPECT_NEAR(result.figure("peak_time_tran"), exact_peak_time, 1e-12);
}

TEST(s21_pulse_scale_factor)
{
    // The ac source is 2 V, so the bare column needs a factor of 0.5, like S21 of a 50 ohm system.
    const Run halved = run(ngspice_case("0.5", false));
    EXPECT(halved.code == 0);
    EXPECT_NEAR(halved.figure("pulse_error_pct"), 0.0, 1.0);

    const Run doubled = run(ngspice_case("1", false));
    EXPECT(doubled.code == 0);
    EXPECT(doubled.figure("pulse_error_pct") > 50.0);
    EXPECT_NEAR(doubled.figure("h0_ifft"), 2.0 * halved.figure("h0_ifft"), 1e-4);

    const Run inverted = run(ngspice_case("-0.5", false));
    EXPECT(inverted.code == 0);
    EXPECT(inverted.figure("h0_ifft") < 0.0);
    EXPECT(inverted.figure("pulse_error_pct") > 150.0);

    std::vector<std::string> missing = ngspice_case("1", false);
    missing.erase(missing.begin() + 4, missing.begin() + 6);
    EXPECT_FAILS_WITH(missing, "--scale is required");
}

TEST(s21_pulse_written_file)
{
    const std::string path = check::scratch_file("ifft.txt");
    std::vector<std::string> args = ngspice_case("0.5", false);
    args.push_back("--write");
    args.push_back(path);
    const Run result = run(args);
    EXPECT(result.code == 0);

    const Run cursors = run({"cursors", path, "--column", "pulse", "--ui", "62.5p", "--launch",
                             "100p", "--baseline", "0"});
    EXPECT(cursors.code == 0);
    EXPECT_NEAR(cursors.figure("h0"), result.figure("h0_ifft"), 1e-6);
    EXPECT_NEAR(cursors.figure("peak_time"), result.figure("peak_time_ifft"), 1e-15);
    EXPECT_NEAR(cursors.figure("h1"), rc_pulse(result.figure("peak_time_ifft") + 62.5e-12, ngspice_pulse), 1e-3);
}

TEST(s21_pulse_bad_requests)
{
    std::vector<std::string> above = ngspice_case("1", true);
    above.insert(above.end(), {"--fmax", "1t"});
    EXPECT_FAILS_WITH(above, "above the data");

    std::vector<std::string> coarse = ngspice_case("1", true);
    coarse.insert(coarse.end(), {"--step", "5p"});
    EXPECT_FAILS_WITH(coarse, "too coarse");

    std::vector<std::string> real_column = ngspice_case("1", true);
    real_column[1] = check::case_file("rc_tran.txt");
    EXPECT_FAILS_WITH(real_column, "scale is 'time'");

    std::vector<std::string> garbled_tran = ngspice_case("1", true);
    garbled_tran[15] = check::case_file("nan.txt");
    EXPECT_FAILS_WITH(garbled_tran, "not finite");

    std::vector<std::string> long_window = ngspice_case("1", true);
    long_window[21] = "50";
    EXPECT_FAILS_WITH(long_window, "runs past the transient data");

    std::vector<std::string> no_baseline = ngspice_case("1", true);
    no_baseline.erase(no_baseline.begin() + 18, no_baseline.begin() + 20);
    EXPECT_FAILS_WITH(no_baseline, "--baseline or --baseline-time is required");
}

TEST(s21_pulse_real_ac_column)
{
    const std::vector<double> frequency{0.0, 1e9, 2e9};
    const std::vector<double> magnitude{1.0, 0.5, 0.25};
    const std::string path = check::scratch_file("magnitude_only.txt");
    babrx::write_wrdata(path, {{"frequency", &frequency}, {"mag(h)", &magnitude}});
    EXPECT_FAILS_WITH((std::vector<std::string>{"s21-pulse", path, "--column", "mag(h)", "--scale", "1",
                                                "--amplitude", "0.3", "--width", "62.5p", "--rise", "10p"}),
                      "is real");
}
