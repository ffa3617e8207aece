#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "babrx/model/eye.hpp"
#include "babrx/model/params.hpp"

namespace babrx::model {

// Index of the smallest value, ties to the earlier one.
std::size_t worst_index(const std::vector<double>& values);

struct CodePair {
    int delay = 64;
    int skew = 8;
};

struct ModuleSettings {
    int lanes = 16;
    std::optional<CodePair> codes;                       // scanned when absent
    std::array<std::array<double, 4>, 16> offset_mv{};  // per lane and slicer, mismatch + stated
    double clock_offset_mv = 0.0;
    double limit_mv = 40.0;                              // eye that the launch skew must leave
    EyeSettings eye;                                     // figures
    EyeSettings scan{1e-15, 2.0, 0.6, 0.1, 1.0, 8.0, true};  // table of the code scan
    double table_step_ps = 1.0;
};

struct HalfEye {
    double instant_ps = 0.0;
    WorstPhase worst;      // DFE on, aggressors at their worst common phase
    WorstPhase worst_off;  // DFE off, its own worst phase
    EyePoint in_step;      // aggressors launched with the victim
};

struct LaneEye {
    std::array<HalfEye, 2> half;  // even, odd
    double height() const { return std::min(half[0].worst.eye.height(), half[1].worst.eye.height()); }
};

struct ModuleEye {
    CodePair codes;
    std::vector<LaneEye> lanes;
    int worst_lane = 0;
    int worst_half = 0;
    double height_mv = 0.0;
    double in_step_mv = 0.0;
    double dfe_off_mv = 0.0;
    double worst_phase_ps = 0.0;
    double launch_skew_tolerance_ps = 0.0;
    double threshold_headroom_mv = 0.0;  // least distance of a needed threshold from the DAC's ends
    double trim_residual_mv = 0.0;       // largest offset left after the best trim code
    double settled_ones_error_mv = 0.0;   // long run of ones from the edges less high_mv
    double settled_zeros_error_mv = 0.0;  // long run of zeros after ones less base_mv
    double main_cursor_mv = 0.0;         // at the worst lane's instant
    double h1_mv = 0.0;
};

struct PlotTable {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

class ModuleModel {
public:
    ModuleModel(const Params& params, const ModuleSettings& settings);

    ModuleEye run();

    // PLOT TABLES OF THE WORST LANE
    PlotTable contour(const ModuleEye& module, double step_ps = 0.5) const;
    PlotTable bathtub(const ModuleEye& module, double step_ps = 0.5) const;

    // Interpolated from the scan's table.
    double table_eye(double instant_ps);
    const StatisticalEye& eye() const { return eye_; }

private:
    std::array<double, 2> instants(int lane, const CodePair& codes) const;
    bool halves_alternate(int lane, const CodePair& codes) const;
    CodePair scan();
    const WorstPhase& exact(double instant_ps);
    double tolerance(const ModuleEye& module, double sign);

    Params params_;
    ModuleSettings settings_;
    StatisticalEye eye_;
    StatisticalEye coarse_;
    std::vector<std::optional<double>> table_;
    std::map<double, WorstPhase> exact_;
};

}  // namespace babrx::model
