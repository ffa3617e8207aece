#include "babrx/model/mismatch.hpp"

#include <cmath>

#include "babrx/model/error.hpp"

namespace babrx::model {

std::uint64_t fnv1a64(const std::string& text)
{
    std::uint64_t hash = 14695981039346656037ull;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

std::uint64_t SplitMix64::next()
{
    state_ += 0x9e3779b97f4a7c15ull;
    std::uint64_t z = state_;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

double SplitMix64::uniform()
{
    return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53;
}

double Gaussian::next()
{
    if (have_spare_) {
        have_spare_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(source_.uniform()));
    const double angle = 2.0 * M_PI * source_.uniform();
    spare_ = radius * std::sin(angle);
    have_spare_ = true;
    return radius * std::cos(angle);
}

std::vector<double> mismatch_offsets(const std::string& seed_name, std::size_t count, double sigma_mv)
{
    Gaussian draw(fnv1a64(seed_name));
    std::vector<double> offsets(count);
    for (double& offset : offsets) offset = sigma_mv * draw.next();
    return offsets;
}

std::string lane_seed_name(int lane) { return "babrx-lane-" + std::to_string(lane); }

std::array<double, 4> lane_offsets_mv(int lane)
{
    if (lane < 0 || lane >= 16) throw Error("lane " + std::to_string(lane) + " is not 0 to 15");
    const std::vector<double> values = mismatch_offsets(lane_seed_name(lane), 4, mismatch_sigma_mv);
    return {values[0], values[1], values[2], values[3]};
}

double clock_offset_mv() { return mismatch_offsets("babrx-clock", 1, mismatch_sigma_mv).front(); }

}  // namespace babrx::model
