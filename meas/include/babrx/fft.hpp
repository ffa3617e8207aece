#pragma once

#include <complex>
#include <vector>

namespace babrx {

// In place, unscaled. The size must be a power of two.
void fft(std::vector<std::complex<double>>& data, bool inverse);

bool is_power_of_two(std::size_t n);

}  // namespace babrx
