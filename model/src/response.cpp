#include "babrx/model/response.hpp"

#include <algorithm>
#include <cmath>

#include "babrx/model/error.hpp"

namespace babrx::model {

Sampled::Sampled(double start_ps, double step_ps, std::vector<double> values, bool holds)
    : start_(start_ps), step_(step_ps), values_(std::move(values)), holds_(holds)
{
    if (values_.size() < 2 || !(step_ > 0.0)) throw Error("a response needs two samples and a step");
}

double Sampled::at(double t_ps) const
{
    const double x = (t_ps - start_) / step_;
    const double last = static_cast<double>(values_.size() - 1);
    if (x < 0.0) return 0.0;
    if (x > last) return holds_ ? values_.back() : 0.0;
    const std::size_t i = std::min(static_cast<std::size_t>(x), values_.size() - 2);
    const double f = x - static_cast<double>(i);
    return values_[i] + f * (values_[i + 1] - values_[i]);
}

namespace {

double largest_magnitude(std::initializer_list<double> values)
{
    double worst = 0.0;
    for (double value : values)
        if (std::fabs(value) > std::fabs(worst)) worst = value;
    return worst;
}

}  // namespace

LaneResponse::LaneResponse(const Params& params)
    : ui_(params.ui_ps),
      base_(params.base_mv),
      settled_(params.high_mv - params.base_mv),
      rise_{Sampled(params.edge_start_ps, params.step_ps, params.rise_even_mv, true),
            Sampled(params.edge_start_ps, params.step_ps, params.rise_odd_mv, true)},
      fall_{Sampled(params.edge_start_ps, params.step_ps, params.fall_even_mv, true),
            Sampled(params.edge_start_ps, params.step_ps, params.fall_odd_mv, true)},
      fext0_(params.fext_start_ps, params.step_ps, params.fext0_mv),
      fext2_(params.fext_start_ps, params.step_ps, params.fext2_mv)
{
}

double LaneResponse::rise(long n, double t_ps) const
{
    return rise_[n & 1].at(t_ps - static_cast<double>(n - (n & 1)) * ui_);
}

double LaneResponse::fall(long n, double t_ps) const
{
    return fall_[n & 1].at(t_ps - static_cast<double>(n - (n & 1)) * ui_);
}

double LaneResponse::edge(long n, int previous, int bit, double t_ps) const
{
    if (bit == previous) return 0.0;
    return bit ? rise(n, t_ps) : fall(n, t_ps);
}

BitRange LaneResponse::victim_bits(double t_ps) const
{
    const double start = rise_[0].start();
    const double end = rise_[0].end();
    return {static_cast<long>(std::floor((t_ps - end) / ui_)) - 1,
            static_cast<long>(std::ceil((t_ps - start) / ui_)) + 2};
}

long LaneResponse::decided_bit(double t_ps) const
{
    const BitRange range = victim_bits(t_ps);
    long best = range.first;
    double largest = pulse(best, t_ps);
    for (long n = range.first + 1; n <= range.last; ++n) {
        const double value = pulse(n, t_ps);
        if (value > largest) {
            largest = value;
            best = n;
        }
    }
    if (!(largest > 0.0)) throw Error("no victim pulse reaches the sampling instant");
    return best;
}

double LaneResponse::aggressor(int which, long m, double t_ps, double phase_ps) const
{
    const double local = t_ps - phase_ps - static_cast<double>(m) * ui_;
    return which == 0 ? fext0_.at(local) : fext2_.at(local);
}

BitRange LaneResponse::aggressor_bits(double t_ps, double phase_ps) const
{
    const double local = t_ps - phase_ps;
    return {static_cast<long>(std::floor((local - fext0_.end()) / ui_)) - 1,
            static_cast<long>(std::ceil((local - fext0_.start()) / ui_)) + 1};
}

double LaneResponse::ones_error() const
{
    return largest_magnitude({rise_[0].last() - settled_, rise_[1].last() - settled_});
}

double LaneResponse::zeros_error() const
{
    return largest_magnitude({rise_[0].last() + fall_[0].last(), rise_[0].last() + fall_[1].last(),
                              rise_[1].last() + fall_[0].last(), rise_[1].last() + fall_[1].last()});
}

Instants sampling_instants(const Params& params, int lane, int delay_code, int skew_code,
                           double clock_offset_mv)
{
    if (lane < 0 || lane >= lanes) throw Error("lane " + std::to_string(lane) + " is not 0 to 15");
    if (delay_code < 0 || delay_code >= delay_codes)
        throw Error("delay code " + std::to_string(delay_code) + " is not 0 to 127");
    if (skew_code < 0 || skew_code >= skew_codes)
        throw Error("skew code " + std::to_string(skew_code) + " is not 0 to 15");
    const double common = params.lane_skew_ps[lane] + params.aperture_ps;
    return {params.clock_even_ps[delay_code] + common,
            params.clock_odd_ps[delay_code] + params.skew_ps[skew_code] + common +
                params.duty_per_mv_ps * clock_offset_mv};
}

}  // namespace babrx::model
