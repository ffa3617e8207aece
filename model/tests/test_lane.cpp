#include <cmath>
#include <vector>

#include "babrx/model/lane.hpp"
#include "babrx/model/params.hpp"
#include "babrx/model/response.hpp"
#include "check.hpp"
#include "helpers.hpp"

using namespace babrx::model;

namespace {

int bit_of(std::uint8_t word, int position) { return (word >> position) & 1; }

// Serial order of a word's bits: pairs of (even, odd), or (odd, even) when the odd half leads.
std::vector<int> serial(std::uint8_t word, bool odd_first)
{
    std::vector<int> bits;
    for (int j = 0; j < 4; ++j) {
        const int even = bit_of(word, 4 + j);
        const int odd = bit_of(word, j);
        bits.push_back(odd_first ? odd : even);
        bits.push_back(odd_first ? even : odd);
    }
    return bits;
}

// Threshold codes at the middle of each conditional eye, from the pulse alone.
LaneCodes centred_codes(const Params& params, const LaneSetup& setup)
{
    const LaneResponse response(params);
    const Instants instants =
        sampling_instants(params, setup.lane, setup.delay_code, setup.skew_code, clock_offset_mv());
    const double step = params.dac_mv[1] - params.dac_mv[0];
    LaneCodes codes;
    for (int half = 0; half < 2; ++half) {
        const double t = (half ? instants.odd_ps : instants.even_ps) - setup.launch_skew_ps;
        const long bit = response.decided_bit(t);
        double residual = 0.0;
        const BitRange range = response.victim_bits(t);
        for (long n = range.first; n <= range.last; ++n)
            if (n != bit && n != bit - 1) residual += response.pulse(n, t);
        for (int previous = 0; previous < 2; ++previous) {
            const double centre = response.base() + 0.5 * (response.pulse(bit, t) + residual) +
                                  previous * response.pulse(bit - 1, t) + params.slicer_offset_mv;
            codes.threshold[2 * half + (previous ? 0 : 1)] =
                static_cast<int>(std::lround((centre - params.dac_mv[0]) / step));
        }
    }
    return codes;
}

LaneSetup quiet_setup()
{
    LaneSetup setup;
    setup.noise = false;
    return setup;
}

}  // namespace

TEST(lane_decisions_equal_sent_bits)
{
    const Params params = read_params(check::case_file("synthetic.txt"));
    for (bool odd_first : {false, true}) {
        LaneSetup setup = quiet_setup();
        setup.lane = 5;
        setup.odd_first = odd_first;
        setup.aggressor_phase_ps = 20.0;
        LaneControl control;
        control.codes = centred_codes(params, setup);
        LaneModel lane(params, setup);
        std::vector<int> stream;
        int wrong = 0;
        for (int w = 0; w < 2000; ++w) {
            const std::uint8_t data = lane.word(control);
            if (data != lane.sent_word()) ++wrong;
            for (int bit : serial(data, odd_first)) stream.push_back(bit);
        }
        EXPECT(wrong == 0);
        // The decisions in serial order are PRBS7, so the word order is right.
        for (std::size_t n = 7; n < stream.size(); ++n) EXPECT(stream[n] == (stream[n - 6] ^ stream[n - 7]));
    }
}

TEST(lane_word_order_wrong_guess_breaks_pattern)
{
    const Params params = read_params(check::case_file("synthetic.txt"));
    LaneSetup setup = quiet_setup();
    LaneControl control;
    control.codes = centred_codes(params, setup);
    LaneModel lane(params, setup);
    std::vector<int> stream;
    for (int w = 0; w < 64; ++w)
        for (int bit : serial(lane.word(control), true)) stream.push_back(bit);
    int broken = 0;
    for (std::size_t n = 7; n < stream.size(); ++n) broken += stream[n] != (stream[n - 6] ^ stream[n - 7]);
    EXPECT(broken > 50);
}

TEST(lane_calibration_votes_follow_offset_minus_trim)
{
    const Params params = helpers::flat_params({{0, 100.0}, {1, 20.0}});
    struct Case {
        double offset;
        int trim;
        int vote;
    };
    // The trip point is offset + trim move, and the input sits at the reference in calibration.
    const Case cases[] = {{5.0, 32 | 3, 1}, {5.0, 32 | 2, 0}, {-5.0, 0, 1}, {-5.0, 3, 0}, {0.5, 0, 0}, {-0.5, 0, 1}};
    for (const Case& c : cases) {
        for (int slicer = 0; slicer < 4; ++slicer) {
            LaneSetup setup = quiet_setup();
            setup.offset_mv[slicer] = c.offset;
            LaneControl control;
            control.cal = true;
            control.force_even = control.force_odd = true;
            control.value_even = slicer == eh;
            control.value_odd = slicer == oh;
            control.codes.trim[slicer] = c.trim;
            LaneModel lane(params, setup);
            const std::uint8_t data = lane.word(control);
            const int shift = slicer < 2 ? 4 : 0;
            EXPECT(((data >> shift) & 0xf) == (c.vote ? 0xf : 0x0));
        }
    }
}

TEST(lane_calibration_votes_with_noise)
{
    const Params params = helpers::flat_params({{0, 100.0}});
    for (double offset : {3.0, -3.0}) {
        LaneSetup setup;
        setup.seed = 7;
        setup.offset_mv[el] = offset;
        LaneControl control;
        control.cal = true;
        control.force_even = true;
        LaneModel lane(params, setup);
        int ones = 0;
        for (int w = 0; w < 16; ++w) ones += __builtin_popcount(lane.word(control) >> 4);
        EXPECT(offset > 0 ? ones < 16 : ones > 48);
        EXPECT(ones > 0 && ones < 64);
    }
}

TEST(lane_dac_settles_with_its_time_constant)
{
    // The reference steps from 100 to 114 mV one word in, and the vote turns when it passes 107 mV,
    // tau ln 2 = 5.55 ns later.
    const Params params = helpers::flat_params({{0, 100.0}});
    LaneSetup setup = quiet_setup();
    setup.offset_mv[eh] = -7.0;
    LaneControl control;
    control.cal = true;
    control.force_even = control.value_even = true;
    LaneModel lane(params, setup);
    EXPECT(lane.word(control) >> 4 == 0xf);
    control.codes.threshold[eh] = 71;
    int turned = -1;
    for (int w = 1; w < 40 && turned < 0; ++w)
        if ((lane.word(control) >> 4) == 0) turned = w;
    const double expected = 1.0 + params.dac_tau_ns * std::log(2.0) / 0.5;
    EXPECT_NEAR(turned, expected, 1.0);
}

TEST(lane_force_picks_the_named_slicer)
{
    const Params params = helpers::flat_params({{0, 100.0}});
    LaneControl control;
    control.codes.threshold = {0, 127, 64, 64};  // eh always 1, el always 0
    for (bool value : {true, false}) {
        LaneModel lane(params, quiet_setup());
        control.force_even = true;
        control.value_even = value;
        for (int w = 0; w < 4; ++w) EXPECT((lane.word(control) >> 4) == (value ? 0xf : 0x0));
    }
}

TEST(lane_select_follows_other_half)
{
    // Even h and l slicers always give 1 and 0, odd ones 0 and 1, so each decision is the other
    // half's last one, inverted on the odd side: 0 1 1 0 repeating from a cleared start.
    const Params params = helpers::flat_params({{0, 100.0}});
    LaneControl control;
    control.codes.threshold = {0, 127, 127, 0};
    LaneModel lane(params, quiet_setup());
    for (int w = 0; w < 3; ++w) {
        const std::vector<int> bits = serial(lane.word(control), false);
        const std::vector<int> expected{0, 1, 1, 0, 0, 1, 1, 0};
        EXPECT(bits == expected);
    }
}

TEST(lane_time_counts_words)
{
    const Params params = helpers::flat_params({{0, 100.0}});
    LaneModel lane(params, quiet_setup());
    LaneControl control;
    for (int w = 0; w < 4; ++w) lane.word(control);
    EXPECT_NEAR(lane.time_ns(), 2.0, 1e-12);
}

TEST(lane_unequal_edges)
{
    // eh at 70 mV and el at 64 mV sit inside the eyes of these edges (see replay_unequal_edges)
    // and outside those of the swapped edges.
    const Params params = helpers::edge_params({{-1, 5.0}, {0, 80.0}, {1, 100.0}},
                                               {{-1, -3.0}, {0, -60.0}, {1, -100.0}});
    const Params swapped = helpers::edge_params({{-1, 3.0}, {0, 60.0}, {1, 100.0}},
                                                {{-1, -5.0}, {0, -80.0}, {1, -100.0}});
    LaneControl control;
    control.codes.threshold = {49, 46, 49, 46};
    for (const Params* edges : {&params, &swapped}) {
        LaneModel lane(*edges, quiet_setup());
        int wrong = 0;
        for (int w = 0; w < 200; ++w)
            if (lane.word(control) != lane.sent_word()) ++wrong;
        EXPECT(edges == &params ? wrong == 0 : wrong > 20);
    }
}
