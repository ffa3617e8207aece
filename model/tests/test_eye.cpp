#include <cmath>

#include "babrx/model/eye.hpp"
#include "check.hpp"
#include "helpers.hpp"

using namespace babrx::model;
using helpers::q_inverse;

namespace {

constexpr double instant = helpers::peak_ps;  // even bit 0's main cursor
constexpr double sigma = 2.0;

}  // namespace

TEST(eye_known_cursors_closed_form)
{
    // Residual cursors hm1 = 6, h2 = 10, h3 = -4 give eight equally likely levels. At 1e-15 only
    // the extreme level of each side counts, 4 and 6 mV clear of the next, which is 10 sigma out.
    const StatisticalEye eye(helpers::flat_params({{-1, 6.0}, {0, 100.0}, {1, 20.0}, {2, 10.0}, {3, -4.0}}));
    const EyePoint point = eye.at(instant, 0.0);
    const double z8 = q_inverse(8e-15);
    for (int previous = 0; previous < 2; ++previous) {
        EXPECT_NEAR(point.dfe[previous].zero_mv, previous * 20.0 + 16.0 + sigma * z8, 0.02);
        EXPECT_NEAR(point.dfe[previous].one_mv, 100.0 + previous * 20.0 - 4.0 - sigma * z8, 0.02);
        EXPECT_NEAR(point.dfe[previous].centre(), 56.0 + previous * 20.0, 0.02);
    }
    EXPECT_NEAR(point.height(), 80.0 - 2.0 * sigma * z8, 0.03);

    // With the DFE off h1 is one more random cursor, 16 levels.
    const double z16 = q_inverse(16e-15);
    EXPECT_NEAR(point.dfe_off.zero_mv, 36.0 + sigma * z16, 0.02);
    EXPECT_NEAR(point.dfe_off.one_mv, 96.0 - sigma * z16, 0.02);
    EXPECT_NEAR(point.height_dfe_off(), 60.0 - 2.0 * sigma * z16, 0.03);
}

TEST(eye_catches_a_swapped_cursor_sign)
{
    // Swapping the sign of h2 keeps the height and moves both centres by 10 mV.
    const StatisticalEye swapped(helpers::flat_params({{-1, 6.0}, {0, 100.0}, {1, 20.0}, {2, -10.0}, {3, -4.0}}));
    const EyePoint point = swapped.at(instant, 0.0);
    EXPECT_NEAR(point.height(), 80.0 - 2.0 * sigma * q_inverse(8e-15), 0.03);
    EXPECT_NEAR(point.dfe[0].centre(), 46.0, 0.02);
    EXPECT_NEAR(point.dfe[1].centre(), 66.0, 0.02);

    // A negative h1 puts the eye after a one below the eye after a zero.
    const StatisticalEye negative(helpers::flat_params({{0, 100.0}, {1, -20.0}}));
    const EyePoint after = negative.at(instant, 0.0);
    EXPECT_NEAR(after.dfe[1].centre() - after.dfe[0].centre(), -20.0, 0.02);
}

TEST(eye_dfe_with_only_h1_equals_no_isi)
{
    const StatisticalEye clean(helpers::flat_params({{0, 100.0}}));
    const StatisticalEye with_h1(helpers::flat_params({{0, 100.0}, {1, 30.0}}));
    const double expected = 100.0 - 2.0 * sigma * q_inverse(1e-15);
    EXPECT_NEAR(clean.at(instant, 0.0).height(), expected, 0.02);
    EXPECT_NEAR(with_h1.at(instant, 0.0).height(), clean.at(instant, 0.0).height(), 1e-9);
    EXPECT_NEAR(with_h1.at(instant, 0.0).height_dfe_off(), 70.0 - 2.0 * sigma * q_inverse(2e-15), 0.02);
}

TEST(eye_jitter_on_a_slope)
{
    // The rise climbs 3 mV/ps through the instant, so a one after a zero and a zero after a one
    // spread by 3 x 0.6 ps rms on top of the noise, and the other two by the noise alone.
    const Params params =
        helpers::ac_edge_params([](double d) { return std::fabs(d) < 10.0 ? 100.0 + 3.0 * d : 0.0; });
    const StatisticalEye eye(params);
    const double z = q_inverse(1e-15);
    const double spread = std::sqrt(sigma * sigma + 3.0 * 3.0 * 0.6 * 0.6);
    const EyePoint point = eye.at(instant, 0.0);
    EXPECT_NEAR(point.dfe[0].one_mv, 200.0 - spread * z, 0.02);
    EXPECT_NEAR(point.dfe[0].zero_mv, 100.0 + sigma * z, 0.02);
    EXPECT_NEAR(point.dfe[1].one_mv, 100.0 - sigma * z, 0.02);
    EXPECT_NEAR(point.dfe[1].zero_mv, spread * z, 0.02);
    EXPECT_NEAR(point.height(), 100.0 - (spread + sigma) * z, 0.03);
}

TEST(eye_worst_phase_in_both_orders)
{
    // One aggressor's crosstalk is a 10 mV triangle 20 ps wide at each side. Its peak lands on the
    // instant when the phase is (instant - delay) modulo a UI: 50 ps for 250 ps, 20 ps for 280 ps.
    for (double delay : {250.0, 280.0}) {
        Params params = helpers::flat_params({{0, 100.0}});
        params.fext_start_ps = 0.0;
        params.fext0_mv.assign(800, 0.0);
        params.fext2_mv.assign(800, 0.0);
        for (std::size_t i = 0; i < params.fext0_mv.size(); ++i)
            params.fext0_mv[i] = std::max(0.0, 10.0 * (1.0 - std::fabs(i * params.step_ps - delay) / 20.0));
        const StatisticalEye eye(params);
        const WorstPhase worst = eye.worst_phase(instant, Objective::dfe_on);
        const double expected = std::fmod(instant - delay, helpers::ui);
        EXPECT_NEAR(worst.phase_ps, expected, 0.3);
        EXPECT(worst.eye.height() < eye.at(instant, expected + 15.0).height() - 3.0);
        EXPECT(worst.eye.height() < 100.0 - 2.0 * sigma * q_inverse(1e-15) - 8.0);
    }
}

TEST(eye_error_rate_at_the_centre)
{
    // Main cursor only: at the middle threshold each side is 50 mV from its level, 25 sigma.
    const StatisticalEye eye(helpers::flat_params({{0, 100.0}}));
    const double rate = eye.error_rate(instant, 0.0, eye.response().decided_bit(instant), {50.0, 50.0});
    EXPECT(rate < 1e-40);
    const double near = eye.error_rate(instant, 0.0, eye.response().decided_bit(instant), {90.0, 90.0});
    EXPECT_NEAR(std::log10(near), std::log10(0.5 * 0.5 * std::erfc(5.0 / std::sqrt(2.0))), 0.02);
}

TEST(eye_settings_out_of_range_fail)
{
    const Params params = helpers::flat_params({{0, 100.0}});
    EyeSettings settings;
    settings.noise_mv = 0.0;
    EXPECT_THROWS_WITH(StatisticalEye(params, settings), "noise");
    settings = EyeSettings{};
    settings.bin_mv = 5.0;
    EXPECT_THROWS_WITH(StatisticalEye(params, settings), "finer than the noise");
}

TEST(eye_unequal_edges_closed_form)
{
    // A rise reaches 80 mV at its own bit and 100 mV one UI on, a fall -60 and -100 mV, and the
    // next bit's edge reaches back 5 mV (rise) or -3 mV (fall). By previous and own bit the levels
    // are 0 or 5 (0, 0), 80 or 77 (0, 1), 40 or 45 (1, 0) and 100 or 97 (1, 1), each pair equally
    // likely.
    const StatisticalEye eye(helpers::edge_params({{-1, 5.0}, {0, 80.0}, {1, 100.0}},
                                                  {{-1, -3.0}, {0, -60.0}, {1, -100.0}}));
    const EyePoint point = eye.at(instant, 0.0);
    EXPECT(point.bit == 0);
    const double z2 = q_inverse(2e-15);
    EXPECT_NEAR(point.dfe[0].zero_mv, 5.0 + sigma * z2, 0.02);
    EXPECT_NEAR(point.dfe[0].one_mv, 77.0 - sigma * z2, 0.02);
    EXPECT_NEAR(point.dfe[1].zero_mv, 45.0 + sigma * z2, 0.02);
    EXPECT_NEAR(point.dfe[1].one_mv, 97.0 - sigma * z2, 0.02);
    EXPECT_NEAR(point.height(), 52.0 - 2.0 * sigma * z2, 0.03);

    const double z4 = q_inverse(4e-15);
    EXPECT_NEAR(point.dfe_off.zero_mv, 45.0 + sigma * z4, 0.02);
    EXPECT_NEAR(point.dfe_off.one_mv, 77.0 - sigma * z4, 0.02);

    // With the two edge shapes swapped, both conditional eyes centre 12 mV lower.
    const StatisticalEye swapped(helpers::edge_params({{-1, 3.0}, {0, 60.0}, {1, 100.0}},
                                                      {{-1, -5.0}, {0, -80.0}, {1, -100.0}}));
    const EyePoint other = swapped.at(instant, 0.0);
    EXPECT_NEAR(other.dfe[0].centre(), 0.5 * (55.0 + 3.0), 0.02);
    EXPECT_NEAR(other.dfe[1].centre(), 0.5 * (95.0 + 23.0), 0.02);
    EXPECT_NEAR(point.dfe[0].centre(), 0.5 * (77.0 + 5.0), 0.02);
    EXPECT_NEAR(point.dfe[1].centre(), 0.5 * (97.0 + 45.0), 0.02);
}

TEST(eye_settled_ends_against_the_levels)
{
    Params params = helpers::edge_params({{0, 80.0}, {1, 100.0}}, {{0, -60.0}, {1, -100.0}});
    EXPECT_NEAR(LaneResponse(params).ones_error(), 0.0, 1e-12);
    EXPECT_NEAR(LaneResponse(params).zeros_error(), 0.0, 1e-12);
    params.high_mv = 98.0;
    params.fall_odd_mv.back() = -103.0;
    EXPECT_NEAR(LaneResponse(params).ones_error(), 2.0, 1e-12);
    EXPECT_NEAR(LaneResponse(params).zeros_error(), -3.0, 1e-12);
}
