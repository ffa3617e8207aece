#include "babrx/model/replay.hpp"

#include <cmath>

#include "babrx/model/error.hpp"
#include "babrx/model/response.hpp"

namespace babrx::model {

namespace {

std::vector<int> pattern_bits(Prbs pattern, long count)
{
    std::vector<int> bits(static_cast<std::size_t>(std::max(0L, count)));
    for (int& bit : bits) bit = pattern.next();
    return bits;
}

}  // namespace

ReplayResult replay_lane(const Params& params, const ReplaySetup& setup)
{
    if (setup.bits.size() < 2) throw Error("the replay needs at least two sent bits");
    const LaneResponse response(params);
    const Instants at =
        sampling_instants(params, setup.lane, setup.delay_code, setup.skew_code, setup.clock_offset_mv);
    const double period = params.period_ps();
    const long last_bit = setup.first_bit + static_cast<long>(setup.bits.size()) - 1;

    std::array<double, 4> trip{};
    for (int slicer = 0; slicer < 4; ++slicer) {
        const int code = setup.codes.threshold[slicer];
        if (code < 0 || code >= threshold_codes)
            throw Error("threshold code " + std::to_string(code) + " is not 7 bits");
        trip[slicer] = params.slicer_offset_mv + setup.offset_mv[slicer] + trim_shift_mv(params, setup.codes.trim[slicer]);
    }

    // SENT BITS
    auto victim_bit = [&](long n) {
        return n < setup.first_bit || n > last_bit ? 0 : setup.bits[static_cast<std::size_t>(n - setup.first_bit)];
    };
    // Sample k of a half decides bit first + 2k. The first sent bit has no sent bit before it.
    const std::array<double, 2> phase{at.even_ps, at.odd_ps};
    std::array<long, 2> first{}, k_low{}, k_high{};
    double last_time = -1e300;
    for (int half = 0; half < 2; ++half) {
        first[half] = response.decided_bit(phase[half] - setup.launch_skew_ps);
        k_low[half] = static_cast<long>(std::ceil((setup.first_bit + 1 - first[half]) / 2.0));
        k_high[half] = static_cast<long>(std::floor((last_bit - first[half]) / 2.0));
        last_time = std::max(last_time, phase[half] + static_cast<double>(k_high[half]) * period);
    }
    const long aggressor_count = response.aggressor_bits(last_time, setup.aggressor_phase_ps).last + 1;
    const std::vector<int> aggressor0 = pattern_bits(aggressor0_prbs9(), aggressor_count);
    const std::vector<int> aggressor2 = pattern_bits(aggressor2_prbs11(), aggressor_count);

    ReplayResult result;
    bool have = false;
    for (int half = 0; half < 2; ++half) {
        for (long k = k_low[half]; k <= k_high[half]; ++k) {
            const double t = phase[half] + static_cast<double>(k) * period;
            const bool inside = !(setup.from_ps && t < *setup.from_ps) && !(setup.to_ps && t > *setup.to_ps);
            const long n = first[half] + 2 * k;

            // SLICER INPUT
            const double data_t = t - setup.launch_skew_ps;
            double input = response.level(data_t, victim_bit);
            if (setup.aggressors) {
                const BitRange span = response.aggressor_bits(t, setup.aggressor_phase_ps);
                for (long m = std::max(0L, span.first); m <= span.last; ++m) {
                    if (m >= aggressor_count) throw Error("aggressor pattern too short");
                    if (aggressor0[static_cast<std::size_t>(m)]) input += response.aggressor(0, m, t, setup.aggressor_phase_ps);
                    if (aggressor2[static_cast<std::size_t>(m)]) input += response.aggressor(2, m, t, setup.aggressor_phase_ps);
                }
            }

            // MARGIN
            const int sent = victim_bit(n);
            const int slicer = 2 * half + (victim_bit(n - 1) ? 0 : 1);
            const double sign = sent ? 1.0 : -1.0;
            const double difference = input - params.dac_mv[setup.codes.threshold[slicer]];
            const double margin = sign * difference;
            result.every_decision.push_back({n, slicer, t, margin});
            if (!inside) continue;
            const int decision = difference > trip[slicer] ? 1 : 0;
            ++result.decisions;
            if (decision != sent) ++result.errors;
            std::optional<double>& own = result.slicer_margin_mv[slicer];
            if (!own || margin < *own) own = margin;
            const double with_offset = sign * (difference - trip[slicer]);
            if (!have || with_offset < result.margin_with_offset_mv) result.margin_with_offset_mv = with_offset;
            if (!have || margin < result.margin_mv) {
                result.margin_mv = margin;
                result.time_ps = t;
                result.bit = n;
                result.slicer = slicer;
            }
            have = true;
        }
    }
    if (!have) throw Error("no decision of a sent bit lies inside the window");
    return result;
}

}  // namespace babrx::model
