#include <string>
#include <vector>

#include "babrx/model/pattern.hpp"
#include "babrx/pattern.hpp"
#include "check.hpp"

using namespace babrx::model;

namespace {

std::vector<int> take(Prbs pattern, std::size_t count)
{
    std::vector<int> bits(count);
    for (int& bit : bits) bit = pattern.next();
    return bits;
}

std::string text(const std::vector<int>& bits, std::size_t count)
{
    std::string result;
    for (std::size_t i = 0; i < count; ++i) result += static_cast<char>('0' + bits[i]);
    return result;
}

}  // namespace

TEST(prbs7_equals_babrx_meas)
{
    const std::vector<int> meas = babrx::prbs7();
    const std::vector<int> bits = take(prbs7(), 2 * 127);
    for (std::size_t n = 0; n < bits.size(); ++n) EXPECT(bits[n] == meas[n % 127]);
}

TEST(aggressor_patterns_equal_lane_bench)
{
    // First 40 bits of prbs(9, (9, 5)) and prbs(11, (11, 9)) in the lane testbench script.
    EXPECT(text(take(aggressor0_prbs9(), 40), 40) == "0000011110111110001011100110010000010010");
    EXPECT(text(take(aggressor2_prbs11(), 40), 40) == "0000000001100000001111000001100110001111");
    const std::vector<int> nine = take(aggressor0_prbs9(), 1100);
    for (std::size_t n = 0; n + 511 < nine.size(); ++n) EXPECT(nine[n] == nine[n + 511]);
    const std::vector<int> eleven = take(aggressor2_prbs11(), 4200);
    for (std::size_t n = 0; n + 2047 < eleven.size(); ++n) EXPECT(eleven[n] == eleven[n + 2047]);
}

TEST(prbs31_prefix)
{
    const std::size_t count = std::size_t{1} << 22;
    const std::vector<int> bits = take(prbs31(), count);
    for (std::size_t n = 0; n < 31; ++n) EXPECT(bits[n] == 1);
    std::size_t ones = 0;
    std::size_t run = 0;
    for (std::size_t n = 0; n < count; ++n) {
        if (n >= 31 && bits[n] != (bits[n - 31] ^ bits[n - 28])) EXPECT(!"recurrence x^31 + x^28 + 1");
        ones += static_cast<std::size_t>(bits[n]);
        // A run of 31 ones after the seed would mean the register came back to its start.
        run = bits[n] ? run + 1 : 0;
        if (n >= 31 && run >= 31) EXPECT(!"state repeats within the prefix");
    }
    EXPECT_NEAR(static_cast<double>(ones) / count, 0.5, 0.002);
}
