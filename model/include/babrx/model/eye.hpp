#pragma once

#include <array>
#include <vector>

#include "babrx/model/params.hpp"
#include "babrx/model/response.hpp"

namespace babrx::model {

struct EyeSettings {
    double ber = 1e-15;
    double noise_mv = 2.0;      // rms at the slicer input
    double jitter_ps = 0.6;     // rms of every sampling instant
    double bin_mv = 0.05;       // voltage grid of the distributions
    double jitter_step = 0.5;   // spacing of the jitter offsets, in jitter sigmas
    double jitter_span = 8.0;   // outermost jitter offset, in jitter sigmas
    bool aggressors = true;
};

// Contours of one conditional eye as absolute slicer input levels.
struct ConditionalEye {
    double one_mv = 0.0;   // ones fall below this with the target probability
    double zero_mv = 0.0;  // zeros rise above this with the target probability
    double height() const { return one_mv - zero_mv; }
    double centre() const { return 0.5 * (one_mv + zero_mv); }
};

struct EyePoint {
    long bit = 0;                          // victim bit decided at the instant
    std::array<ConditionalEye, 2> dfe{};   // by previous bit, threshold of that slicer
    ConditionalEye dfe_off;                // one threshold for both previous bits
    double height() const;                 // DFE on: the smaller conditional eye
    double height_dfe_off() const { return dfe_off.height(); }
};

enum class Objective { dfe_on, dfe_off };

struct WorstPhase {
    EyePoint eye;
    double phase_ps = 0.0;  // common aggressor phase, 0 to UI
};

class StatisticalEye {
public:
    explicit StatisticalEye(const Params& params, const EyeSettings& settings = {});

    const LaneResponse& response() const { return response_; }
    const EyeSettings& settings() const { return settings_; }

    EyePoint at(double t_ps, double phase_ps) const;
    EyePoint at_bit(double t_ps, double phase_ps, long bit) const;

    // Coarse grid over one UI, then golden section down to the tolerance.
    WorstPhase worst_phase(double t_ps, Objective objective, int coarse_points = 8,
                           double tolerance_ps = 0.1) const;
    std::vector<WorstPhase> worst_phases(double t_ps, const std::vector<Objective>& objectives,
                                         int coarse_points = 8, double tolerance_ps = 0.1) const;

    // Thresholds by previous bit.
    double error_rate(double t_ps, double phase_ps, long bit, const std::array<double, 2>& threshold_mv) const;

    struct Node {
        double offset_ps;
        double weight;
    };
    const std::vector<Node>& jitter_nodes() const { return nodes_; }

    struct Distribution {
        long origin = 0;  // p[i] is the probability of (origin + i) bins
        std::vector<double> p{1.0};
    };

private:
    using ByBits = std::array<std::array<Distribution, 2>, 2>;  // [bit][previous bit]
    struct VictimNode {
        ByBits by;  // victim's own level less base, from every bit
    };
    struct Mixture {
        ByBits by;
    };

    std::vector<VictimNode> victim_part(double t_ps, long bit) const;
    Mixture mixture(const std::vector<VictimNode>& victim, double t_ps, double phase_ps) const;
    EyePoint contours(const Mixture& mixture, long bit) const;

    struct Tail {
        Tail(const Distribution& d, bool upper_side);
        long origin;
        const std::vector<double>* p;
        bool upper;
        std::vector<double> beyond;  // mass of the bins past each index, away from the eye
    };
    double tail_at(const Tail& tail, long x_bins) const;
    double tail(const Distribution& d, bool upper, double x_bins) const;
    double quantile(const Distribution& d, bool upper) const;

    Params params_;
    EyeSettings settings_;
    LaneResponse response_;
    std::vector<Node> nodes_;
    long noise_reach_ = 0;             // bins beyond which the noise tail is dropped
    std::vector<double> noise_tail_;   // Q(j / sigma) for j = -reach .. reach bins
};

}  // namespace babrx::model
