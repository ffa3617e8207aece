#include <algorithm>
#include <cmath>

#include "check.hpp"
#include "fit.hpp"
#include "ladder.hpp"
#include "stack.hpp"

namespace {

const double pi = 3.14159265358979323846;

const trace::LineModel& model()
{
    static const trace::LineModel built = trace::build_model(trace::read_stack(check::stack_file()));
    return built;
}

trace::SkinFit known_network()
{
    trace::SkinFit network;
    network.dc = 100.0;
    network.corners = trace::geometric(0.05e9, 40e9, 5);
    network.resistance = {3.0, 7.0, 20.0, 50.0, 400.0};
    return network;
}

trace::FilmFit known_branches()
{
    trace::FilmFit branches;
    branches.relaxations = trace::geometric(0.5e9, 60e9, 3);
    branches.conductance = {0.02, 0.15, 2.5};
    return branches;
}

const trace::FitBand skin_band{0.1e9, 30e9, 1e9, 0.3, 40};
const trace::FitBand film_band{1e9, 30e9, 0, 0, 40};

}  // namespace

TEST(fit_log_points_hit_both_ends)
{
    const std::vector<double> points = trace::log_points(0.1e9, 30e9, 40);
    EXPECT(points.size() == 101);
    EXPECT_RELATIVE(points.front(), 0.1e9, 1e-12);
    EXPECT_RELATIVE(points.back(), 30e9, 1e-12);
    EXPECT_RELATIVE(points[40], 1e9, 1e-3);
}

TEST(fit_least_squares_mean)
{
    const std::vector<double> x = trace::least_squares({{1}, {1}, {1}, {1}}, {1, 2, 3, 6});
    EXPECT_NEAR(x[0], 3.0, 1e-12);
    const std::vector<double> line = trace::least_squares({{1, 0}, {1, 1}, {1, 2}}, {5, 3, 1});
    EXPECT_NEAR(line[0], 5.0, 1e-12);
    EXPECT_NEAR(line[1], -2.0, 1e-12);
}

TEST(skin_target_at_8_ghz)
{
    // 860 ohm/m DC, 1.3 x the perimeter value of 5 x 4 um copper, 0.4 um rms roughness.
    const std::complex<double> z = model().skin_target.impedance(8e9);
    EXPECT_RELATIVE(z.real(), 2961.459, 1e-5);
    EXPECT_RELATIVE(z.imag(), 2101.459, 1e-5);
}

TEST(skin_roughness_factor_limits)
{
    trace::SkinTarget target = model().skin_target;
    const double depth_equal = target.resistivity / (pi * 1.25663706212e-6 * 0.4e-6 * 0.4e-6);
    EXPECT_RELATIVE(target.roughness_factor(depth_equal), 1.0 + 2.0 / pi * std::atan(1.4), 1e-9);
    EXPECT(target.roughness_factor(1e13) > 1.99);
    target.roughness = 0;
    EXPECT_NEAR(target.roughness_factor(8e9), 1.0, 1e-15);
}

TEST(skin_recovers_known_cells)
{
    const trace::SkinFit network = known_network();
    const trace::Impedance target = [&network](double f) { return network.impedance(f); };
    const trace::SkinFit fit = trace::fit_skin(network.dc, target, network.corners, skin_band);
    for (int cell = 0; cell < 5; ++cell) EXPECT_RELATIVE(fit.resistance[cell], network.resistance[cell], 1e-8);
    EXPECT_NEAR(trace::skin_resistance_error(fit, target, skin_band), 0.0, 1e-9);
}

TEST(skin_worst_error_at_either_end)
{
    const trace::SkinFit network = known_network();
    const trace::Impedance target = [&network](double f) { return network.impedance(f); };

    trace::SkinFit low = network;
    low.dc *= 1.02;
    const double at_low = 0.02 * network.dc / network.impedance(skin_band.low).real();
    EXPECT_RELATIVE(trace::skin_resistance_error(low, target, skin_band), at_low, 1e-9);

    trace::SkinFit high = network;
    high.resistance[4] *= 1.05;
    const double x = skin_band.high / network.corners[4];
    const double at_high = 0.05 * 400.0 * x * x / (1 + x * x) / network.impedance(skin_band.high).real();
    EXPECT_RELATIVE(trace::skin_resistance_error(high, target, skin_band), at_high, 1e-9);
}

TEST(skin_fit_error_bound)
{
    const trace::LineModel& line = model();
    EXPECT(line.skin_error < 0.04);
    double worst = 0;
    for (double f : trace::log_points(0.1e9, 30e9, 400)) {
        const double wanted = line.skin_target.impedance(f).real();
        worst = std::max(worst, std::fabs(line.skin.impedance(f).real() - wanted) / wanted);
    }
    EXPECT(worst < line.skin_error + 0.001);
    EXPECT_NEAR(line.skin.impedance(0).real(), line.skin_target.dc, 1e-9);
    EXPECT(line.reactance_error < 0.3);
}

TEST(film_recovers_known_branches)
{
    const trace::FilmFit branches = known_branches();
    const trace::Conductance target = [&branches](double f) { return branches.conductance_at(f); };
    const trace::FilmFit fit = trace::fit_film(target, branches.relaxations, film_band);
    for (int k = 0; k < 3; ++k) EXPECT_RELATIVE(fit.conductance[k], branches.conductance[k], 1e-8);
}

TEST(film_worst_error_at_either_end)
{
    const trace::FilmFit branches = known_branches();
    const trace::Conductance target = [&branches](double f) { return branches.conductance_at(f); };
    auto share = [&](int k, double f) {
        const double x = f / branches.relaxations[k];
        return 0.1 * branches.conductance[k] * x * x / (1 + x * x) / branches.conductance_at(f);
    };

    trace::FilmFit low = branches;
    low.conductance[0] *= 1.1;
    EXPECT_RELATIVE(trace::film_error(low, target, film_band), share(0, film_band.low), 1e-9);

    trace::FilmFit high = branches;
    high.conductance[2] *= 1.1;
    EXPECT_RELATIVE(trace::film_error(high, target, film_band), share(2, film_band.high), 1e-9);
}

TEST(film_fit_error_bound_and_total_c)
{
    const trace::LineModel& line = model();
    for (int k = 0; k < trace::lines; ++k) {
        EXPECT(line.film_errors[k] < 0.06);
        const double wanted = 2 * pi * 8e9 * line.films.loss(k, k);
        EXPECT_RELATIVE(line.film[k].conductance_at(8e9), wanted, 0.06);
        EXPECT_RELATIVE(line.shunt[k] + line.film[k].capacitance_at(8e9), line.ground[k], 1e-12);
        EXPECT(line.shunt[k] < line.ground[k]);
    }
}
