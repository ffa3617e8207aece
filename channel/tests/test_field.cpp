#include <cmath>
#include <stdexcept>

#include "check.hpp"
#include "field.hpp"
#include "ladder.hpp"
#include "stack.hpp"

namespace {

const double eps0 = 8.8541878128e-12;
const double light = 299792458.0;
const double pi = 3.14159265358979323846;

double elliptic(double k)
{
    double a = 1.0;
    double b = std::sqrt(1.0 - k * k);
    for (int step = 0; step < 40; ++step) {
        const double mean = 0.5 * (a + b);
        b = std::sqrt(a * b);
        a = mean;
    }
    return pi / (2.0 * a);
}

trace::CrossSection plate()
{
    // Plate over the whole width, with two films below it and one above.
    trace::CrossSection section;
    section.width = 20;
    section.grid = 0.5;
    section.layers = {{2.0, 2.0, 0.01}, {1.0, 4.0, 0.02}, {4.0, 3.0, 0.03}};
    section.conductors = {{0.0, 20.0, 3.0, 4.0}};
    return section;
}

}  // namespace

TEST(field_parallel_plate)
{
    const trace::FieldSolution solution = trace::solve_field(plate());
    const double below = 20.0 / (2.0 / 2.0 + 1.0 / 4.0);
    const double above = 20.0 * 3.0 / 3.0;
    EXPECT_RELATIVE(solution.capacitance(0, 0), eps0 * (below + above), 1e-9);
}

TEST(field_parallel_plate_loss_weighted_by_energy)
{
    // Below the plate the films carry 0.8 and 0.2 of the energy, so the loss there is 16 x 0.012.
    const trace::FieldSolution solution = trace::solve_field(plate());
    EXPECT_RELATIVE(solution.loss(0, 0), eps0 * (16.0 * 0.012 + 20.0 * 0.03), 1e-9);
}

TEST(field_thin_stripline_against_cohn)
{
    // The error of a zero-thickness strip is first order in the grid, so two grids extrapolate to the closed form.
    const double spacing = 20.0;
    const double strip = 10.0;
    const double k = 1.0 / std::cosh(pi * strip / (2 * spacing));
    const double impedance = 30 * pi * elliptic(k) / elliptic(std::sqrt(1 - k * k));
    const double expected = 1.0 / (light * impedance);
    auto solve = [&](double grid) {
        trace::CrossSection section;
        section.width = 210;
        section.grid = grid;
        section.layers = {{spacing, 1.0, 0.0}};
        section.conductors = {{100.0, 100.0 + strip, 10.0, 10.0}};
        return trace::solve_field(section).capacitance(0, 0);
    };
    const double fine = solve(0.5);
    const double coarse = solve(1.0);
    EXPECT(fine > expected);
    EXPECT_RELATIVE(fine, expected, 0.025);
    EXPECT_RELATIVE(2 * fine - coarse, expected, 0.003);
}

TEST(field_homogeneous_lc_product)
{
    trace::Stack stack = trace::read_stack(check::stack_file());
    stack.lower_dk = 3.3;
    stack.upper_dk = 3.3;
    const trace::CrossSection section = trace::cross_section(stack);
    const trace::Matrix c = trace::solve_field(section).capacitance;
    const trace::Matrix l = trace::inductance(trace::solve_field(trace::vacuum(section)));
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            double product = 0;
            for (int k = 0; k < 3; ++k) product += l(i, k) * c(k, j);
            EXPECT_NEAR(product * light * light, i == j ? 3.3 : 0.0, 1e-8);
        }
}

TEST(field_mirror_symmetry)
{
    const trace::Stack stack = trace::read_stack(check::stack_file());
    const trace::Matrix c = trace::solve_field(trace::cross_section(stack)).capacitance;
    EXPECT_RELATIVE(c(0, 0), c(2, 2), 1e-9);
    EXPECT_RELATIVE(c(0, 1), c(2, 1), 1e-9);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) EXPECT_RELATIVE(c(i, j), c(j, i), 1e-9);
    EXPECT(c(0, 1) < 0 && c(0, 2) < 0 && c(0, 2) > c(0, 1));
    EXPECT(c(1, 1) > c(0, 0));
    for (int i = 0; i < 3; ++i) EXPECT(c(i, 0) + c(i, 1) + c(i, 2) > 0);
}

TEST(field_uniform_df_gives_df_times_c)
{
    trace::Stack stack = trace::read_stack(check::stack_file());
    stack.lower_df = 0.011;
    stack.upper_df = 0.011;
    const trace::FieldSolution solution = trace::solve_field(trace::cross_section(stack));
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_NEAR(solution.loss(i, j), 0.011 * solution.capacitance(i, j),
                        1e-9 * solution.capacitance(1, 1));
}

TEST(field_rejects_bad_geometry)
{
    trace::CrossSection outside = plate();
    outside.conductors[0].right = 20.5;
    bool thrown = false;
    try {
        trace::solve_field(outside);
    } catch (const std::runtime_error&) {
        thrown = true;
    }
    EXPECT(thrown);

    trace::CrossSection off_grid = plate();
    off_grid.conductors[0].top = 4.2;
    thrown = false;
    try {
        trace::solve_field(off_grid);
    } catch (const std::runtime_error&) {
        thrown = true;
    }
    EXPECT(thrown);
}
