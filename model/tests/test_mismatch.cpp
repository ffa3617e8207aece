#include <cmath>

#include "babrx/model/mismatch.hpp"
#include "check.hpp"

using namespace babrx::model;

TEST(fnv1a_known_values)
{
    EXPECT(fnv1a64("") == 0xcbf29ce484222325ull);
    EXPECT(fnv1a64("a") == 0xaf63dc4c8601ec8cull);
    EXPECT(fnv1a64("foobar") == 0x85944171f73967e8ull);
}

TEST(splitmix64_known_values)
{
    SplitMix64 source(0);
    EXPECT(source.next() == 0xe220a8397b1dcdafull);
    EXPECT(source.next() == 0x6e789e6aa1b965f4ull);
    EXPECT(source.next() == 0x06c45d188009454full);
}

TEST(gaussian_moments)
{
    Gaussian draw(12345);
    const int count = 400000;
    double sum = 0.0;
    double squares = 0.0;
    int beyond_two = 0;
    for (int i = 0; i < count; ++i) {
        const double x = draw.next();
        sum += x;
        squares += x * x;
        if (std::fabs(x) > 2.0) ++beyond_two;
    }
    const double mean = sum / count;
    EXPECT_NEAR(mean, 0.0, 0.01);
    EXPECT_NEAR(std::sqrt(squares / count - mean * mean), 1.0, 0.01);
    EXPECT_NEAR(static_cast<double>(beyond_two) / count, 0.0455, 0.002);
}

TEST(mismatch_named_seeds)
{
    const std::array<double, 4> lane3 = lane_offsets_mv(3);
    const std::vector<double> again = mismatch_offsets("babrx-lane-3", 4, 12.0);
    for (int i = 0; i < 4; ++i) EXPECT(lane3[i] == again[i]);
    EXPECT(lane_offsets_mv(4)[0] != lane3[0]);
    EXPECT(clock_offset_mv() == mismatch_offsets("babrx-clock", 1, 12.0).front());
    EXPECT(lane_seed_name(15) == "babrx-lane-15");

    // Values from a separate implementation of the same generator.
    const std::array<double, 4> lane0 = lane_offsets_mv(0);
    EXPECT_NEAR(lane0[0], 15.369856461806727, 1e-9);
    EXPECT_NEAR(lane0[1], 7.3632931705433755, 1e-9);
    EXPECT_NEAR(lane0[2], 9.610403311451238, 1e-9);
    EXPECT_NEAR(lane0[3], -17.923131368647518, 1e-9);
    EXPECT_NEAR(clock_offset_mv(), 6.282854278245115, 1e-9);

    // Box-Muller of the first two uniforms of splitmix64 seeded with the name's hash.
    SplitMix64 source(fnv1a64("babrx-clock"));
    const double u1 = source.uniform();
    const double u2 = source.uniform();
    EXPECT_NEAR(clock_offset_mv(), 12.0 * std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2), 1e-12);

    double squares = 0.0;
    for (int lane = 0; lane < 16; ++lane)
        for (double offset : lane_offsets_mv(lane)) squares += offset * offset;
    const double rms = std::sqrt(squares / 64.0);
    EXPECT(rms > 8.0 && rms < 16.0);
    EXPECT_THROWS_WITH(lane_offsets_mv(16), "not 0 to 15");
}
