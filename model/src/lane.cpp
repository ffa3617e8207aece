#include "babrx/model/lane.hpp"

#include <cmath>

#include "babrx/model/error.hpp"

namespace babrx::model {

int BitStream::at(long n)
{
    if (n < first_) throw Error("pattern bit " + std::to_string(n) + " was already dropped");
    while (first_ + static_cast<long>(bits_.size()) <= n)
        bits_.push_back(static_cast<std::uint8_t>(pattern_.next()));
    return bits_[static_cast<std::size_t>(n - first_)];
}

void BitStream::forget_before(long n)
{
    while (first_ < n) {
        if (bits_.empty()) pattern_.next();
        else bits_.pop_front();
        ++first_;
    }
}

namespace {

Prbs victim_pattern(Pattern pattern) { return pattern == Pattern::prbs31 ? prbs31() : prbs7(); }

// Pattern history is started this far ahead of the first sample, so the lane starts settled.
constexpr double lead_ps = 20.0;

}  // namespace

LaneModel::LaneModel(const Params& params, const LaneSetup& setup)
    : params_(params),
      setup_(setup),
      response_(params_),
      instants_(sampling_instants(params_, setup.lane, setup.delay_code, setup.skew_code,
                                  setup.clock_mismatch ? clock_offset_mv() : 0.0)),
      victim_(victim_pattern(setup.pattern), 0),
      aggressor0_(aggressor0_prbs9(), 0),
      aggressor2_(aggressor2_prbs11(), 0),
      random_(setup.seed)
{
    const double period = params_.period_ps();
    const std::array<double, 2> phase{instants_.even_ps, instants_.odd_ps};
    for (int half = 0; half < 2; ++half)
        decided_bit_[half] = response_.decided_bit(phase[half] - setup_.launch_skew_ps);

    // FIRST DECISIONS
    const int first = setup_.odd_first ? 1 : 0;
    next_k_[first] = static_cast<long>(std::ceil(-phase[first] / period));
    const double start = phase[first] + static_cast<double>(next_k_[first]) * period;
    next_k_[1 - first] = static_cast<long>(std::floor((start - phase[1 - first]) / period)) + 1;

    // PATTERN HISTORY
    const long victim_first = response_.victim_bits(start - lead_ps - setup_.launch_skew_ps).first - 1;
    const long aggressor_first =
        response_.aggressor_bits(start - lead_ps, setup_.aggressor_phase_ps).first;
    victim_ = BitStream(victim_pattern(setup_.pattern), victim_first);
    aggressor0_ = BitStream(aggressor0_prbs9(), aggressor_first);
    aggressor2_ = BitStream(aggressor2_prbs11(), aggressor_first);
}

double LaneModel::time_ns() const { return static_cast<double>(words_) * 8.0 * params_.ui_ps * 1e-3; }

double LaneModel::reference_mv(int slicer, double t_ps) const
{
    const Dac& dac = dac_[slicer];
    const double elapsed = std::fmax(0.0, t_ps - dac.since_ps);
    return dac.to_mv + (dac.from_mv - dac.to_mv) * std::exp(-elapsed / (params_.dac_tau_ns * 1e3));
}

void LaneModel::set_codes(const LaneCodes& codes, double now_ps)
{
    for (int slicer = 0; slicer < 4; ++slicer) {
        const int code = codes.threshold[slicer];
        if (code < 0 || code >= threshold_codes)
            throw Error("threshold code " + std::to_string(code) + " is not 7 bits");
        trim_shift_mv(params_, codes.trim[slicer]);
        Dac& dac = dac_[slicer];
        if (dac.code == code) continue;
        const double target = params_.dac_mv[code];
        dac.from_mv = dac.code < 0 ? target : reference_mv(slicer, now_ps);
        dac.to_mv = target;
        dac.since_ps = now_ps;
        dac.code = code;
    }
}

double LaneModel::slicer_input(double t_ps)
{
    const double data_t = t_ps - setup_.launch_skew_ps;
    double level = response_.level(data_t, [&](long n) { return victim_.at(n); });

    if (setup_.aggressors) {
        const double phase = setup_.aggressor_phase_ps;
        const BitRange span = response_.aggressor_bits(t_ps, phase);
        for (long m = span.first; m <= span.last; ++m) {
            if (aggressor0_.at(m)) level += response_.aggressor(0, m, t_ps, phase);
            if (aggressor2_.at(m)) level += response_.aggressor(2, m, t_ps, phase);
        }
    }
    return level;
}

int LaneModel::next_half() const
{
    const double period = params_.period_ps();
    const double even = instants_.even_ps + static_cast<double>(next_k_[0]) * period;
    const double odd = instants_.odd_ps + static_cast<double>(next_k_[1]) * period;
    return odd < even ? 1 : 0;
}

std::uint8_t LaneModel::word(const LaneControl& control)
{
    const double period = params_.period_ps();
    const double now = static_cast<double>(words_) * 8.0 * params_.ui_ps;
    set_codes(control.codes, now);

    std::array<double, 4> trip{};
    for (int slicer = 0; slicer < 4; ++slicer)
        trip[slicer] = params_.slicer_offset_mv + setup_.offset_mv[slicer] +
                       trim_shift_mv(params_, control.codes.trim[slicer]);

    unsigned data = 0;
    unsigned sent = 0;
    std::array<int, 2> count{};
    for (int i = 0; i < 8; ++i) {
        const int half = next_half();
        const long k = next_k_[half]++;
        double t = (half ? instants_.odd_ps : instants_.even_ps) + static_cast<double>(k) * period;
        const long bit = decided_bit_[half] + 2 * k;

        // SLICER INPUT
        if (setup_.noise) t += random_jitter_ps * random_.next();
        double input = control.cal ? params_.cal_level_mv : slicer_input(t);
        if (setup_.noise) input += input_noise_mv * random_.next();

        // SLICERS AND SELECT
        const int high = 2 * half;
        const int low = high + 1;
        const bool decide_high = input - reference_mv(high, t) > trip[high];
        const bool decide_low = input - reference_mv(low, t) > trip[low];
        const bool forced = half ? control.force_odd : control.force_even;
        const bool value = half ? control.value_odd : control.value_even;
        const bool use_high = forced ? value : last_decision_[1 - half] != 0;
        const int decision = (use_high ? decide_high : decide_low) ? 1 : 0;
        last_decision_[half] = decision;

        // DEMUX
        const int position = half ? count[1] : 4 + count[0];
        ++count[half];
        data |= static_cast<unsigned>(decision) << position;
        sent |= static_cast<unsigned>(victim_.at(bit)) << position;
    }

    // DROP OLD HISTORY
    const double next = std::fmin(instants_.even_ps + static_cast<double>(next_k_[0]) * period,
                                  instants_.odd_ps + static_cast<double>(next_k_[1]) * period);
    victim_.forget_before(response_.victim_bits(next - lead_ps - setup_.launch_skew_ps).first - 1);
    const long aggressor_first = response_.aggressor_bits(next - lead_ps, setup_.aggressor_phase_ps).first;
    aggressor0_.forget_before(aggressor_first);
    aggressor2_.forget_before(aggressor_first);

    ++words_;
    sent_word_ = static_cast<std::uint8_t>(sent);
    return static_cast<std::uint8_t>(data);
}

}  // namespace babrx::model
