#include "babrx/fft.hpp"

#include <cmath>
#include <utility>

#include "babrx/error.hpp"

namespace babrx {

bool is_power_of_two(std::size_t n)
{
    return n != 0 && (n & (n - 1)) == 0;
}

void fft(std::vector<std::complex<double>>& data, bool inverse)
{
    const std::size_t n = data.size();
    if (!is_power_of_two(n)) throw MeasError("FFT size " + std::to_string(n) + " is not a power of two");

    // BIT REVERSAL
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    // BUTTERFLIES
    const double sign = inverse ? 1.0 : -1.0;
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = sign * 2.0 * M_PI / static_cast<double>(length);
        for (std::size_t k = 0; k < length / 2; ++k) {
            const std::complex<double> twiddle = std::polar(1.0, angle * static_cast<double>(k));
            for (std::size_t block = 0; block < n; block += length) {
                const std::complex<double> even = data[block + k];
                const std::complex<double> odd = data[block + k + length / 2] * twiddle;
                data[block + k] = even + odd;
                data[block + k + length / 2] = even - odd;
            }
        }
    }
}

}  // namespace babrx
