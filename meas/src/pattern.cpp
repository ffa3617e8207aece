#include "babrx/pattern.hpp"

#include <cctype>
#include <fstream>
#include <iterator>
#include <string>

#include "babrx/error.hpp"

namespace babrx {

std::vector<int> prbs7()
{
    std::vector<int> bits(127, 1);
    for (std::size_t n = 7; n < bits.size(); ++n) bits[n] = bits[n - 6] ^ bits[n - 7];
    return bits;
}

namespace {

int prbs_tap(int order)
{
    switch (order) {
    case 7: return 6;
    case 9: return 5;
    case 11: return 9;
    case 15: return 14;
    case 23: return 18;
    case 31: return 28;
    default: throw MeasError("PRBS order " + std::to_string(order) + " is not one of 7, 9, 11, 15, 23, 31");
    }
}

}  // namespace

std::vector<int> prbs(int order, std::size_t count)
{
    const std::size_t tap = static_cast<std::size_t>(prbs_tap(order));
    const std::size_t length = static_cast<std::size_t>(order);
    std::vector<int> bits(count, 1);
    for (std::size_t n = length; n < count; ++n) bits[n] = bits[n - tap] ^ bits[n - length];
    return bits;
}

std::size_t prbs_period(int order)
{
    prbs_tap(order);
    return (std::size_t{1} << order) - 1;
}

void write_bit_file(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream file(path);
    if (!file) throw MeasError(path + ": cannot write");
    for (std::size_t n = 0; n < bits.size(); ++n) {
        file << (bits[n] ? '1' : '0');
        if (n % 64 == 63 || n + 1 == bits.size()) file << '\n';
    }
    if (!file) throw MeasError(path + ": write failed");
}

std::vector<int> read_bit_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw MeasError(path + ": cannot open");
    const std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());

    std::vector<int> bits;
    for (char c : text) {
        if (c == '0' || c == '1') bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw MeasError(path + ": '" + std::string(1, c) + "' is not a bit");
    }
    if (bits.empty()) throw MeasError(path + ": no bits");
    return bits;
}

Alignment align(const std::vector<int>& received, const std::vector<int>& pattern)
{
    if (pattern.empty()) throw MeasError("empty pattern");
    Alignment best{0, received.size() + 1, received.size()};
    for (std::size_t offset = 0; offset < pattern.size(); ++offset) {
        std::size_t errors = 0;
        std::size_t position = offset;
        for (int bit : received) {
            errors += bit != pattern[position] ? 1 : 0;
            if (++position == pattern.size()) position = 0;
        }
        if (errors < best.errors) best = {offset, errors, received.size()};
    }
    return best;
}

}  // namespace babrx
