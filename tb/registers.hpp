#pragma once

#include <cstdint>

namespace babrx::logic {

// GLOBAL REGISTERS
enum Register : std::uint8_t {
    control = 0x00,
    lane_enable = 0x01,
    clock_codes = 0x02,
    preset = 0x03,
    dac_settle = 0x04,
    windows = 0x05,
    timeout_cal = 0x06,
    timeout_preset = 0x07,
    timeout_align = 0x08,
    timeout_search = 0x09,
    timeout_check = 0x0a,
    lane_summary = 0x0b,
};

constexpr std::uint32_t control_start = 1u << 0;
constexpr std::uint32_t control_prbs31 = 1u << 1;
constexpr std::uint32_t control_continue_on_cal_fail = 1u << 2;

// LANE REGISTERS
enum LaneRegister { lane_threshold = 0, lane_trim = 1, lane_status = 2, lane_errors = 3 };

constexpr std::uint8_t lane_address(int lane, LaneRegister which)
{
    return static_cast<std::uint8_t>(0x80 + 4 * lane + which);
}

enum State { idle = 0, calibrate = 1, presetting = 2, align = 3, search = 4, check = 5, done = 6, fail = 7 };

const char* state_name(int state);

struct LaneStatus {
    int state = idle;
    bool locked = false;
    bool odd_first = false;
    int fail_state = idle;
    unsigned cal_fail = 0;     // per slicer, bit 0 = eh
    unsigned search_fail = 0;  // per slicer
    bool timeout = false;
    bool check_fail = false;

    static LaneStatus decode(std::uint32_t word);
};

// TIMING
constexpr int words_per_core_cycle = 4;
constexpr double core_period_ns = 2.0;
constexpr double tick_ns = 64 * core_period_ns;

}  // namespace babrx::logic
