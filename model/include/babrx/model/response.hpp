#pragma once

#include <vector>

#include "babrx/model/params.hpp"

namespace babrx::model {

// Uniformly sampled response, linear between samples and zero outside the record.
class Sampled {
public:
    Sampled(double start_ps, double step_ps, std::vector<double> values);
    double at(double t_ps) const;
    double start() const { return start_; }
    double end() const { return start_ + step_ * static_cast<double>(values_.size() - 1); }

private:
    double start_;
    double step_;
    std::vector<double> values_;
};

struct BitRange {
    long first;
    long last;
};

// Slicer input as a superposition of bit responses. Victim bit n contributes
// pulse_even(t - n UI) for even n and pulse_odd(t - (n - 1) UI) for odd n. Aggressor bit m of a
// common phase contributes fext(t - phase - m UI).
class LaneResponse {
public:
    explicit LaneResponse(const Params& params);

    double ui() const { return ui_; }
    double base() const { return base_; }

    double victim(long n, double t_ps) const;
    BitRange victim_bits(double t_ps) const;
    // The bit whose own pulse is largest at t, which the sample at t decides.
    long decided_bit(double t_ps) const;

    double aggressor(int which, long m, double t_ps, double phase_ps) const;  // which = 0 or 2
    BitRange aggressor_bits(double t_ps, double phase_ps) const;

    // Slicer input after a long run of ones, from the pulses.
    double all_ones(double t_ps) const;

private:
    double ui_;
    double base_;
    Sampled even_;
    Sampled odd_;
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
