#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace babrx::model {

std::uint64_t fnv1a64(const std::string& text);

class SplitMix64 {
public:
    explicit SplitMix64(std::uint64_t seed) : state_(seed) {}
    std::uint64_t next();
    double uniform();  // in (0, 1), never 0 or 1

private:
    std::uint64_t state_;
};

// Box-Muller pairs from SplitMix64, the cosine value first.
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : source_(seed) {}
    double next();

private:
    SplitMix64 source_;
    bool have_spare_ = false;
    double spare_ = 0.0;
};

// NAMED MISMATCH SEEDS
inline constexpr double mismatch_sigma_mv = 12.0;

std::vector<double> mismatch_offsets(const std::string& seed_name, std::size_t count, double sigma_mv);
std::string lane_seed_name(int lane);
std::array<double, 4> lane_offsets_mv(int lane);
double clock_offset_mv();

}  // namespace babrx::model
