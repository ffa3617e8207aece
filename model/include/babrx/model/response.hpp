#pragma once

#include <array>
#include <vector>

#include "babrx/model/params.hpp"

namespace babrx::model {

// Uniformly sampled response, linear between samples, zero before the record and, as a step
// response, held at its last sample after it.
class Sampled {
public:
    Sampled(double start_ps, double step_ps, std::vector<double> values, bool holds = false);
    double at(double t_ps) const;
    double start() const { return start_; }
    double end() const { return start_ + step_ * static_cast<double>(values_.size() - 1); }
    double last() const { return values_.back(); }

private:
    double start_;
    double step_;
    std::vector<double> values_;
    bool holds_;
};

struct BitRange {
    long first;
    long last;
};

// Slicer input as the base level plus one edge response for every change of the victim's bits:
//
//     x(t) = base + settled b(first - 1) + sum over n >= first of e(n, t)
//     e(n, t) = rise_h(t - t_n)  if b(n - 1) = 0 and b(n) = 1
//               fall_h(t - t_n)  if b(n - 1) = 1 and b(n) = 0
//               0                otherwise
//
// with h the half of bit n, t_n = n UI for even n and (n - 1) UI for odd n, and settled =
// high_mv - base_mv. Edges before bit first have settled at t and are summed as the level of bit
// first - 1. Aggressor bit m of a common phase contributes fext(t - phase - m UI).
class LaneResponse {
public:
    explicit LaneResponse(const Params& params);

    double ui() const { return ui_; }
    double base() const { return base_; }
    double settled() const { return settled_; }

    double edge(long n, int previous, int bit, double t_ps) const;
    double rise(long n, double t_ps) const;
    double fall(long n, double t_ps) const;
    // An isolated one at bit n: its rise and the fall of bit n + 1.
    double pulse(long n, double t_ps) const { return rise(n, t_ps) + fall(n + 1, t_ps); }
    // Bits whose edges may still move at t. Older edges have settled.
    BitRange victim_bits(double t_ps) const;
    // The bit whose own pulse is largest at t, which the sample at t decides.
    long decided_bit(double t_ps) const;

    // Slicer input at t for victim bits given by bit(n).
    template <class Bits>
    double level(double t_ps, Bits&& bit) const
    {
        const BitRange range = victim_bits(t_ps);
        double x = base_ + settled_ * bit(range.first - 1);
        for (long n = range.first; n <= range.last; ++n) x += edge(n, bit(n - 1), bit(n), t_ps);
        return x;
    }

    double aggressor(int which, long m, double t_ps, double phase_ps) const;  // which = 0 or 2
    BitRange aggressor_bits(double t_ps, double phase_ps) const;

    // Settled ends of the edge records against high_mv and base_mv: the level after a long run
    // of ones begun on either half, and after a long run of zeros that follows it, with every
    // pairing of halves. Each is the largest error by magnitude, with its sign.
    double ones_error() const;
    double zeros_error() const;

private:
    double ui_;
    double base_;
    double settled_;
    std::array<Sampled, 2> rise_;
    std::array<Sampled, 2> fall_;
    Sampled fext0_;
    Sampled fext2_;
};

// Sampling instants of a lane at k = 0. Half h samples at instant[h] + k PERIOD.
struct Instants {
    double even_ps;
    double odd_ps;
};

Instants sampling_instants(const Params& params, int lane, int delay_code, int skew_code,
                           double clock_offset_mv);

}  // namespace babrx::model
