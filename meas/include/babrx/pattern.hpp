#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace babrx {

// One period (127 bits) of x^7 + x^6 + 1, a[n] = a[n-6] xor a[n-7], from the all-ones state.
std::vector<int> prbs7();

// x^order + x^tap + 1, a[n] = a[n-tap] xor a[n-order], starting from order ones. The orders are
// 7, 9, 11, 15, 23 and 31 with taps 6, 5, 9, 14, 18 and 28.
std::vector<int> prbs(int order, std::size_t count);

std::size_t prbs_period(int order);

void write_bit_file(const std::string& path, const std::vector<int>& bits);

// Bits as 0 and 1 characters, whitespace ignored. The file is one period of a repeating pattern.
std::vector<int> read_bit_file(const std::string& path);

struct Alignment {
    std::size_t offset;  // received bit i is compared with pattern[(offset + i) mod period]
    std::size_t errors;
    std::size_t compared;
};

Alignment align(const std::vector<int>& received, const std::vector<int>& pattern);

}  // namespace babrx
