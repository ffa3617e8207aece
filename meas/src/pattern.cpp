#include "babrx/pattern.hpp"

#include <cctype>
#include <fstream>
#include <iterator>

#include "babrx/error.hpp"

namespace babrx {

std::vector<int> prbs7()
{
    std::vector<int> bits(127, 1);
    for (std::size_t n = 7; n < bits.size(); ++n) bits[n] = bits[n - 6] ^ bits[n - 7];
    return bits;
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
