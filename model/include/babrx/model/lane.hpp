#pragma once

#include <array>
#include <cstdint>
#include <deque>

#include "babrx/model/params.hpp"
#include "babrx/model/pattern.hpp"
#include "babrx/model/mismatch.hpp"
#include "babrx/model/response.hpp"

namespace babrx::model {

enum SlicerIndex { eh = 0, el = 1, oh = 2, ol = 3 };

struct LaneCodes {
    std::array<int, 4> threshold{64, 64, 64, 64};
    std::array<int, 4> trim{};  // 6-bit code, sign in bit 5
};

struct LaneControl {
    bool cal = false;
    bool force_even = false, value_even = false, force_odd = false, value_odd = false;
    LaneCodes codes;
};

enum class Pattern { prbs7, prbs31 };

struct LaneSetup {
    int lane = 0;
    std::array<double, 4> offset_mv{};  // total extra offset per slicer (mismatch + stated)
    int delay_code = 64, skew_code = 8;
    double launch_skew_ps = 0.0;
    double aggressor_phase_ps = 0.0;
    bool aggressors = true;
    Pattern pattern = Pattern::prbs7;
    bool odd_first = false;
    std::uint64_t seed = 1;  // noise and jitter
    bool noise = true;
    bool clock_mismatch = true;  // the clock receiver carries its named seed
};

inline constexpr double input_noise_mv = 2.0;
inline constexpr double random_jitter_ps = 0.6;

// Bits of a pattern by serial index, made on demand and dropped once they are behind the pulse.
class BitStream {
public:
    BitStream(Prbs pattern, long first) : pattern_(pattern), first_(first) {}
    int at(long n);
    void forget_before(long n);

private:
    Prbs pattern_;
    long first_;
    std::deque<std::uint8_t> bits_;
};

class LaneModel {
public:
    LaneModel(const Params&, const LaneSetup&);

    // One clk_word cycle: 8 UI, 4 even and 4 odd decisions under the given control.
    // Returns data[7:0] = {qe3, qe2, qe1, qe0, qo3, qo2, qo1, qo0} as an 8-bit value.
    std::uint8_t word(const LaneControl&);
    double time_ns() const;

    // Sent bits that the last word's decisions stand for, in the same bit order.
    std::uint8_t sent_word() const { return sent_word_; }

private:
    struct Dac {
        int code = -1;
        double from_mv = 0.0;
        double to_mv = 0.0;
        double since_ps = 0.0;
    };

    double reference_mv(int slicer, double t_ps) const;
    void set_codes(const LaneCodes& codes, double now_ps);
    double slicer_input(double t_ps);
    int next_half() const;

    Params params_;
    LaneSetup setup_;
    LaneResponse response_;
    Instants instants_;
    std::array<long, 2> decided_bit_{};  // bit decided at k = 0, per half
    std::array<long, 2> next_k_{};
    BitStream victim_;
    BitStream aggressor0_;
    BitStream aggressor2_;
    Gaussian random_;
    std::array<Dac, 4> dac_{};
    std::array<int, 2> last_decision_{};
    long words_ = 0;
    std::uint8_t sent_word_ = 0;
};

}  // namespace babrx::model
