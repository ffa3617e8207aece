#include <cmath>

#include "babrx/model/module.hpp"
#include "check.hpp"
#include "helpers.hpp"

using namespace babrx::model;
using helpers::q_inverse;

namespace {

ModuleSettings fixed_codes(int lanes = 16)
{
    ModuleSettings settings;
    settings.lanes = lanes;
    settings.codes = CodePair{64, 8};
    return settings;
}

}  // namespace

TEST(worst_index_both_orders)
{
    EXPECT(worst_index({3.0, 1.0, 2.0}) == 1);
    EXPECT(worst_index({1.0, 3.0, 2.0}) == 0);
    EXPECT(worst_index({2.0, 3.0, 1.0}) == 2);
    EXPECT(worst_index({2.0, 1.0, 1.0}) == 1);
    EXPECT_THROWS_WITH(worst_index({}), "no values");
}

TEST(module_worst_lane_both_orders)
{
    // The main cursor is flat for +-2 ps only, so a lane whose spine skew puts it 5 ps late has the
    // smallest eye, wherever it sits in the order.
    for (int late : {3, 12}) {
        Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}}, 2.0);
        params.lane_skew_ps[late] = 5.0;
        ModuleModel model(params, fixed_codes());
        const ModuleEye module = model.run();
        EXPECT(module.worst_lane == late);
        EXPECT_NEAR(module.height_mv, module.lanes[late].height(), 0.0);
        for (int lane = 0; lane < 16; ++lane)
            if (lane != late) EXPECT(module.lanes[lane].height() > module.height_mv + 3.0);
    }
}

TEST(module_worst_half_both_orders)
{
    // Skew code 11 puts the odd edge 3 ps late. Then the even edge is moved 5 ps late instead.
    Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}}, 2.0);
    ModuleSettings settings = fixed_codes(2);
    settings.codes = CodePair{64, 11};
    EXPECT(ModuleModel(params, settings).run().worst_half == 1);
    for (int c = 0; c < 128; ++c) params.clock_even_ps[c] += 5.0;
    settings.codes = CodePair{64, 8};
    EXPECT(ModuleModel(params, settings).run().worst_half == 0);
}

TEST(module_scan_finds_the_peak)
{
    // A triangular main cursor has one best instant. Every lane but 0 is skewed by +1 ps, and the
    // odd edge runs 2 ps late, so the best pair puts lane 0 0.5 ps early and the odd edge on time.
    for (double skew : {1.0, -1.0}) {
        Params params = helpers::trapezoid_params(0.0, 3.0, 3.0);
        for (int lane = 1; lane < 16; ++lane) params.lane_skew_ps[lane] = skew;
        for (int c = 0; c < 128; ++c) params.clock_odd_ps[c] += 2.0;
        ModuleSettings settings;
        settings.lanes = 4;
        ModuleModel model(params, settings);
        const ModuleEye module = model.run();
        EXPECT(module.codes.delay == (skew > 0 ? 63 : 65));
        EXPECT(module.codes.skew == 6);
    }
}

TEST(module_launch_skew_tolerance)
{
    // No jitter and a main cursor flat for +-12 ps that falls 5 mV/ps, so the eye is
    // 100 - 5 u - 2 sigma z at u ps beyond the flat top, and reaches 40 mV at a known skew.
    const double z = q_inverse(1e-15);
    const double edge = 12.0 + (100.0 - 2.0 * 2.0 * z - 40.0) / 5.0;
    Params params = helpers::trapezoid_params(12.0, 5.0, 5.0);
    ModuleSettings settings = fixed_codes(8);
    settings.eye.jitter_ps = 0.0;
    settings.scan.jitter_ps = 0.0;
    EXPECT_NEAR(ModuleModel(params, settings).run().launch_skew_tolerance_ps, edge, 0.03);

    // A lane that already sits 3 ps late leaves 3 ps less for a launch that is early, and one 3 ps
    // early leaves 3 ps less for a late launch.
    for (double skew : {3.0, -3.0}) {
        params.lane_skew_ps[5] = skew;
        EXPECT_NEAR(ModuleModel(params, settings).run().launch_skew_tolerance_ps, edge - 3.0, 0.03);
    }
}

TEST(module_in_step_and_dfe_off_bound_the_row)
{
    const Params params = read_params(check::case_file("synthetic.txt"));
    ModuleSettings settings = fixed_codes(2);
    settings.codes = CodePair{60, 6};
    ModuleModel model(params, settings);
    const ModuleEye module = model.run();
    EXPECT(module.height_mv <= module.in_step_mv);
    EXPECT(module.dfe_off_mv < module.height_mv);
    for (const LaneEye& lane : module.lanes)
        for (const HalfEye& half : lane.half) {
            const EyePoint other = model.eye().at(half.instant_ps, half.worst.phase_ps + 7.0);
            EXPECT(half.worst.eye.height() <= other.height() + 1e-9);
        }
}

TEST(module_codes_that_repeat_a_half_fail)
{
    // An odd edge one UI early makes both halves decide even bits.
    Params params = helpers::flat_params({{0, 100.0}});
    for (int c = 0; c < 128; ++c) params.clock_odd_ps[c] -= helpers::ui;
    EXPECT_THROWS_WITH(ModuleModel(params, fixed_codes(1)).run(), "bits of one parity");
}

TEST(module_plot_tables)
{
    const Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    ModuleModel model(params, fixed_codes(1));
    const ModuleEye module = model.run();
    const PlotTable contour = model.contour(module, 2.5);
    EXPECT(contour.names.size() == 5 && contour.names[0] == "offset_ps");
    EXPECT(contour.columns[0].size() == 51);
    EXPECT_NEAR(contour.columns[0][25], 0.0, 0.0);
    EXPECT_NEAR(contour.columns[1][25] - contour.columns[2][25], module.height_mv, 1e-9);
    const PlotTable bathtub = model.bathtub(module, 2.5);
    EXPECT(bathtub.columns[1][25] <= -40.0 + 1e-9);
    EXPECT_NEAR(bathtub.columns[1][0], std::log10(0.5), 0.01);
}
