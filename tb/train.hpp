#pragma once

#include <array>
#include <cstdint>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "babrx/model/lane.hpp"
#include "babrx/model/params.hpp"
#include "link.hpp"
#include "registers.hpp"

namespace babrx::logic {

struct ExtraOffset {
    int lane = 0;
    int slicer = 0;
    double mv = 0.0;
};

struct TrainSetup {
    int lanes = lane_count;               // lanes 0 .. lanes-1 carry a model and are trained
    int delay_code = 64;
    int skew_code = 8;
    std::vector<ExtraOffset> extra;
    model::Pattern pattern = model::Pattern::prbs7;
    double aggressor_phase_ps = 0.0;
    std::array<bool, lane_count> odd_first{};
    std::uint64_t seed = 1;
    bool mismatch = true;  // named seeds on the slicers and the clock receiver
};

// Threshold presets that the model expects at the lane's sampling instant.
struct Presets {
    int h1_code = 0;
    int centre_code = 64;
};

Presets expected_presets(const model::Params& params, int delay_code, int skew_code, bool mismatch = true);

std::array<std::optional<model::LaneSetup>, lane_count> lane_setups(const TrainSetup& setup);

// Register values that differ from their reset values.
struct Settings {
    std::optional<std::uint32_t> dac_settle;
    std::optional<std::uint32_t> windows;
    std::array<std::optional<std::uint32_t>, 5> timeouts{};  // cal, preset, align, search, check
    bool continue_on_cal_fail = false;
};

void program(Link& link, const TrainSetup& setup, const Presets& presets, const Settings& settings = {});

struct LaneResult {
    bool done = false;
    bool failed = false;
    double finish_ns = -1.0;  // link time from the start bit, -1 while still training
    LaneStatus status;
    std::array<int, 4> threshold{};
    std::array<int, 4> trim{};  // 6-bit codes
};

struct TrainResult {
    bool finished = false;     // every trained lane done or failed within the limit
    double training_time_us = 0.0;
    std::array<LaneResult, lane_count> lanes{};
};

// Writes the start bit and runs until every trained lane is done or failed, or the limit passes.
TrainResult train(Link& link, std::uint16_t lanes, double limit_ns);

LaneResult read_lane(Link& link, int lane);

// Clears the error counters of the given lanes, runs the checker and returns each lane's count.
std::array<long, lane_count> prbs_errors(Link& link, std::uint16_t lanes, long core_cycles);

int signed_trim(int code);
std::uint16_t lane_mask(int lanes);

extern const char* const slicer_names[4];

// Writes one row for a lane whenever its codes, cal, done or fail change.
class TraceWriter {
public:
    explicit TraceWriter(std::ostream& out);
    void operator()(const Link& link);

private:
    struct Row {
        model::LaneControl control;
        bool done;
        bool failed;
    };
    std::ostream& out_;
    std::array<std::optional<Row>, lane_count> last_{};
};

}  // namespace babrx::logic
