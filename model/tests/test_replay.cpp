#include "babrx/model/replay.hpp"
#include "babrx/pattern.hpp"
#include "check.hpp"
#include "helpers.hpp"

using namespace babrx::model;

namespace {

// h0 = 100 mV and h1 = 20 mV, so the eye after a one spans 20 to 120 mV and after a zero 0 to
// 100 mV. Codes 49 and 39 put the references at their middles, 70 and 50 mV.
ReplaySetup centred()
{
    ReplaySetup setup;
    setup.codes.threshold = {49, 39, 49, 39};
    setup.bits = babrx::prbs7();
    return setup;
}

}  // namespace

TEST(replay_margin_closed_form)
{
    const Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    ReplaySetup setup = centred();
    ReplayResult result = replay_lane(params, setup);
    EXPECT_NEAR(result.margin_mv, 50.0, 1e-9);
    EXPECT(result.decisions == 126);
    EXPECT(result.errors == 0);

    // eh 2 mV up: a one after a one clears it by 48 mV, a zero after a one by 52 mV.
    setup.codes.threshold[eh] = 50;
    result = replay_lane(params, setup);
    EXPECT_NEAR(result.margin_mv, 48.0, 1e-9);
    EXPECT(result.slicer == eh);
    EXPECT(setup.bits[static_cast<std::size_t>(result.bit)] == 1);
    EXPECT(setup.bits[static_cast<std::size_t>(result.bit - 1)] == 1);
    EXPECT_NEAR(*result.slicer_margin_mv[el], 50.0, 1e-9);

    // Trim moves the trip point but not what a waveform shows.
    setup.codes.trim[eh] = 1;
    result = replay_lane(params, setup);
    EXPECT_NEAR(result.margin_mv, 48.0, 1e-9);
    EXPECT_NEAR(result.margin_with_offset_mv, 46.0, 1e-9);
}

TEST(replay_counts_errors_and_window)
{
    const Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    ReplaySetup setup = centred();
    setup.codes.threshold[ol] = 127;  // odd slicer after a zero never decides 1
    ReplayResult result = replay_lane(params, setup);
    EXPECT(result.errors > 10);
    EXPECT(result.margin_mv < 0.0);

    setup = centred();
    setup.from_ps = 1000.0;
    setup.to_ps = 2000.0;
    result = replay_lane(params, setup);
    EXPECT(result.decisions == 16);
    setup.from_ps = 1e6;
    EXPECT_THROWS_WITH(replay_lane(params, setup), "no decision");
}

TEST(replay_lists_every_decision)
{
    const Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    ReplaySetup setup = centred();
    setup.codes.threshold[eh] = 50;
    ReplayResult result = replay_lane(params, setup);
    EXPECT(result.every_decision.size() == 126);
    const ReplayDecision* least = &result.every_decision.front();
    for (const ReplayDecision& decision : result.every_decision) {
        const std::size_t n = static_cast<std::size_t>(decision.bit);
        EXPECT(decision.slicer == 2 * static_cast<int>(n % 2) + (setup.bits[n - 1] ? 0 : 1));
        if (decision.margin_mv < least->margin_mv) least = &decision;
    }
    EXPECT(least->bit == result.bit && least->slicer == result.slicer);
    EXPECT_NEAR(least->margin_mv, 48.0, 1e-9);

    // the window narrows the figures, not the list
    setup.from_ps = 1000.0;
    setup.to_ps = 2000.0;
    result = replay_lane(params, setup);
    EXPECT(result.decisions == 16);
    EXPECT(result.every_decision.size() == 126);
}

TEST(replay_synthetic_lane_clean)
{
    // Codes 64 and 50 sit near the middles of the synthetic lane's eyes after a one and a zero.
    const Params params = read_params(check::case_file("synthetic.txt"));
    ReplaySetup setup;
    setup.codes.threshold = {64, 50, 64, 50};
    Prbs pattern = prbs7();
    for (int n = 0; n < 400; ++n) setup.bits.push_back(pattern.next());
    setup.delay_code = 60;
    setup.skew_code = 6;
    setup.clock_offset_mv = clock_offset_mv();
    setup.aggressor_phase_ps = 33.8;
    setup.from_ps = 2500.0;
    const ReplayResult result = replay_lane(params, setup);
    EXPECT(result.errors == 0);
    EXPECT(result.margin_mv > 10.0 && result.margin_mv < 60.0);
    EXPECT(result.decisions > 300);
}

TEST(replay_late_launch_is_early_sampling)
{
    // A launch 4 ps late gives the margins of a lane whose clock is 4 ps early, and a launch 4 ps
    // early does not, because the main cursor rises at 3 mV/ps and falls at 2 mV/ps.
    Params params = helpers::trapezoid_params(2.0, 3.0, 2.0);
    ReplaySetup setup;
    setup.codes.threshold = {39, 89, 39, 89};  // 50 and 150 mV, either side of the 100 mV base
    setup.bits = babrx::prbs7();
    setup.lane = 1;
    setup.aggressors = false;
    setup.launch_skew_ps = 4.0;
    const double late = replay_lane(params, setup).margin_mv;
    setup.launch_skew_ps = -4.0;
    const double early = replay_lane(params, setup).margin_mv;
    params.lane_skew_ps[1] = -4.0;
    setup.launch_skew_ps = 0.0;
    const double clock_early = replay_lane(params, setup).margin_mv;
    EXPECT_NEAR(late, clock_early, 1e-9);
    EXPECT_NEAR(late, 50.0 - 3.0 * 2.0, 1e-9);
    EXPECT_NEAR(early, 50.0 - 2.0 * 2.0, 1e-9);
}

TEST(replay_unequal_edges)
{
    // Levels by previous and own bit as in the eye's closed form: 0 or 5 (0, 0), 80 or 77 (0, 1),
    // 40 or 45 (1, 0), 100 or 97 (1, 1). eh at 70 mV and el at 64 mV leave 25 and 13 mV.
    ReplaySetup setup;
    setup.codes.threshold = {49, 46, 49, 46};
    setup.bits = babrx::prbs7();
    setup.aggressors = false;
    const Params params = helpers::edge_params({{-1, 5.0}, {0, 80.0}, {1, 100.0}},
                                               {{-1, -3.0}, {0, -60.0}, {1, -100.0}});
    ReplayResult result = replay_lane(params, setup);
    EXPECT(result.errors == 0);
    EXPECT_NEAR(result.margin_mv, 13.0, 1e-9);
    EXPECT(result.slicer == el || result.slicer == ol);
    EXPECT_NEAR(*result.slicer_margin_mv[eh], 25.0, 1e-9);
    EXPECT_NEAR(*result.slicer_margin_mv[oh], 25.0, 1e-9);

    // Swapped edges put a one after a zero at 55 mV, below el.
    const Params swapped = helpers::edge_params({{-1, 3.0}, {0, 60.0}, {1, 100.0}},
                                                {{-1, -5.0}, {0, -80.0}, {1, -100.0}});
    result = replay_lane(swapped, setup);
    EXPECT(result.errors > 10);
    EXPECT_NEAR(result.margin_mv, -9.0, 1e-9);
}
