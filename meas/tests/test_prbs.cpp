#include <set>

#include "babrx/pattern.hpp"
#include "helpers.hpp"

TEST(prbs_known_bits)
{
    EXPECT(babrx::prbs(7, 127) == babrx::prbs7());
    const std::vector<int> first{1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1};
    const std::vector<int> seven = babrx::prbs(7, 14);
    EXPECT(seven == first);

    // a[n] = a[n-28] xor a[n-31]: zeros from bit 31 to 58, then a one
    const std::vector<int> long_one = babrx::prbs(31, 60);
    for (std::size_t n = 31; n < 59; ++n) EXPECT(long_one[n] == 0);
    EXPECT(long_one[59] == 1);

    // the first one after the seed comes at bit 2 x order - tap, which tells the taps apart
    const std::vector<int> nine = babrx::prbs(9, 15);
    const std::vector<int> nine_expected{1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1};
    EXPECT(nine == nine_expected);
    const std::vector<int> eleven = babrx::prbs(11, 21);
    for (std::size_t n = 0; n < 21; ++n) EXPECT(eleven[n] == (n < 11 || n == 20 ? 1 : 0));
}

TEST(prbs_period_and_balance)
{
    for (int order : {7, 9, 11, 15}) {
        const std::size_t period = babrx::prbs_period(order);
        const std::vector<int> bits = babrx::prbs(order, 2 * period + 5);
        std::size_t ones = 0;
        std::set<std::vector<int>> windows;
        for (std::size_t n = 0; n < period; ++n) {
            ones += static_cast<std::size_t>(bits[n]);
            windows.insert(std::vector<int>(bits.begin() + n, bits.begin() + n + order));
        }
        EXPECT(ones == (period + 1) / 2);
        EXPECT(windows.size() == period);
        for (std::size_t n = 0; n < period + 5; ++n) EXPECT(bits[n] == bits[n + period]);
    }
}

TEST(prbs_command_line)
{
    const std::string path = check::scratch_file("prbs9.bits");
    const Run result = run({"prbs", "--order", "9", "--count", "600", "--write", path});
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("bits") == 600);
    EXPECT(result.figure("period") == 511);
    const std::vector<int> read = babrx::read_bit_file(path);
    EXPECT(read == babrx::prbs(9, 600));
    std::size_t ones = 0;
    for (int bit : read) ones += static_cast<std::size_t>(bit);
    EXPECT(result.figure("ones") == ones);

    EXPECT_FAILS_WITH((std::vector<std::string>{"prbs", "--order", "8", "--count", "10", "--write", path}), "not one of");
    EXPECT_FAILS_WITH((std::vector<std::string>{"prbs", "--order", "7", "--count", "0", "--write", path}), "at least 1");
    EXPECT_FAILS_WITH((std::vector<std::string>{"prbs", "--order", "7", "--count", "x", "--write", path}), "whole number");
    EXPECT_FAILS_WITH((std::vector<std::string>{"prbs", "--order", "7", "--count", "10"}), "--write is required");
    EXPECT_FAILS_WITH((std::vector<std::string>{"prbs", "--order", "7", "--count", "10", "--write", "/nonexistent/x.bits"}), "cannot write");
}
