#pragma once

#include <array>
#include <optional>
#include <vector>

#include "babrx/model/lane.hpp"
#include "babrx/model/params.hpp"

namespace babrx::model {

// A transistor lane run repeated bit for bit, without noise or jitter. Victim bits outside the
// list and aggressor bits before m = 0 are 0, as the testbench's sources hold them low.
struct ReplaySetup {
    int lane = 0;
    int delay_code = 64, skew_code = 8;
    LaneCodes codes;
    std::array<double, 4> offset_mv{};
    double clock_offset_mv = 0.0;
    double launch_skew_ps = 0.0;
    double aggressor_phase_ps = 0.0;
    bool aggressors = true;
    std::vector<int> bits;  // victim bits first_bit, first_bit + 1, ...
    long first_bit = 0;
    std::optional<double> from_ps;  // decisions sampled inside this window count
    std::optional<double> to_ps;
};

struct ReplayDecision {
    long bit = 0;
    int slicer = 0;
    double time_ps = 0.0;
    double margin_mv = 0.0;
};

// Margin is the slicer input less the reference of the slicer that the previous sent bit selects,
// signed by the sent bit, as a waveform shows it. The margin with offset also takes off the
// slicer's trip point offset and trim move.
struct ReplayResult {
    double margin_mv = 0.0;
    double time_ps = 0.0;
    long bit = 0;
    int slicer = 0;
    double margin_with_offset_mv = 0.0;
    std::size_t decisions = 0;
    std::size_t errors = 0;
    std::array<std::optional<double>, 4> slicer_margin_mv{};
    std::vector<ReplayDecision> every_decision;  // each sent bit's, inside the window or not
};

ReplayResult replay_lane(const Params& params, const ReplaySetup& setup);

}  // namespace babrx::model
