#include "train.hpp"

#include <cmath>
#include <stdexcept>

#include "babrx/model/mismatch.hpp"
#include "babrx/model/response.hpp"

namespace babrx::logic {

const char* const slicer_names[4] = {"eh", "el", "oh", "ol"};

int signed_trim(int code) { return (code & 0x20) ? -(code & 0x1f) : (code & 0x1f); }

std::uint16_t lane_mask(int lanes)
{
    return static_cast<std::uint16_t>(lanes >= lane_count ? 0xffffu : (1u << lanes) - 1u);
}

// PRESETS
// h1 is half the previous bit's cursor, because the conditional eyes sit that far either side of
// the data centre. The centre code allows for the calibrated trip point, cal_level less Vref.
Presets expected_presets(const model::Params& params, int delay_code, int skew_code, bool mismatch)
{
    const model::LaneResponse response(params);
    const model::Instants instants = model::sampling_instants(params, 0, delay_code, skew_code,
                                                              mismatch ? model::clock_offset_mv() : 0.0);
    const double t = instants.even_ps;
    const long bit = response.decided_bit(t);
    const double h1_mv = 0.5 * response.pulse(bit - 1, t);
    const double step_mv = (params.dac_mv[model::threshold_codes - 1] - params.dac_mv[0]) /
                           (model::threshold_codes - 1);
    if (!(step_mv > 0.0)) throw std::runtime_error("threshold DAC does not rise with its code");

    Presets presets;
    presets.h1_code = static_cast<int>(std::lround(h1_mv / step_mv));
    if (presets.h1_code < 0 || presets.h1_code > 63) throw std::runtime_error("expected h1 is outside the preset field");
    const double centre_mv = 0.5 * (params.base_mv + params.high_mv);
    const double target_mv = centre_mv - params.cal_level_mv + params.dac_mv[64];
    double best = 1e9;
    for (int code = 0; code < model::threshold_codes; ++code) {
        const double distance = std::fabs(params.dac_mv[static_cast<std::size_t>(code)] - target_mv);
        if (distance < best) {
            best = distance;
            presets.centre_code = code;
        }
    }
    return presets;
}

std::array<std::optional<model::LaneSetup>, lane_count> lane_setups(const TrainSetup& setup)
{
    std::array<std::optional<model::LaneSetup>, lane_count> lanes{};
    for (int lane = 0; lane < setup.lanes && lane < lane_count; ++lane) {
        model::LaneSetup lane_setup;
        lane_setup.lane = lane;
        if (setup.mismatch) lane_setup.offset_mv = model::lane_offsets_mv(lane);
        lane_setup.clock_mismatch = setup.mismatch;
        lane_setup.delay_code = setup.delay_code;
        lane_setup.skew_code = setup.skew_code;
        lane_setup.aggressor_phase_ps = setup.aggressor_phase_ps;
        lane_setup.pattern = setup.pattern;
        lane_setup.odd_first = setup.odd_first[static_cast<std::size_t>(lane)];
        lane_setup.seed = setup.seed * 1000 + static_cast<std::uint64_t>(lane);
        lanes[static_cast<std::size_t>(lane)] = lane_setup;
    }
    for (const ExtraOffset& extra : setup.extra) {
        if (extra.lane < 0 || extra.lane >= setup.lanes || extra.slicer < 0 || extra.slicer > 3)
            throw std::runtime_error("extra offset names a lane or slicer that is not trained");
        lanes[static_cast<std::size_t>(extra.lane)]->offset_mv[static_cast<std::size_t>(extra.slicer)] += extra.mv;
    }
    return lanes;
}

void program(Link& link, const TrainSetup& setup, const Presets& presets, const Settings& settings)
{
    link.write(lane_enable, lane_mask(setup.lanes));
    link.write(clock_codes, static_cast<std::uint32_t>(setup.delay_code | (setup.skew_code << 8)));
    link.write(preset, static_cast<std::uint32_t>(presets.h1_code | (presets.centre_code << 8)));
    if (settings.dac_settle) link.write(dac_settle, *settings.dac_settle);
    if (settings.windows) link.write(windows, *settings.windows);
    for (int state = 0; state < 5; ++state)
        if (settings.timeouts[static_cast<std::size_t>(state)])
            link.write(static_cast<std::uint8_t>(timeout_cal + state), *settings.timeouts[static_cast<std::size_t>(state)]);
    std::uint32_t value = 0;
    if (setup.pattern == model::Pattern::prbs31) value |= control_prbs31;
    if (settings.continue_on_cal_fail) value |= control_continue_on_cal_fail;
    link.write(control, value);
    if (link.delay_code() != setup.delay_code || link.skew_code() != setup.skew_code)
        throw std::runtime_error("clock codes read back from the logic differ from those written");
}

LaneResult read_lane(Link& link, int lane)
{
    LaneResult result;
    const std::uint32_t thresholds = link.read(lane_address(lane, lane_threshold));
    const std::uint32_t trims = link.read(lane_address(lane, lane_trim));
    result.status = LaneStatus::decode(link.read(lane_address(lane, lane_status)));
    for (int slicer = 0; slicer < 4; ++slicer) {
        result.threshold[static_cast<std::size_t>(slicer)] = static_cast<int>((thresholds >> (8 * slicer)) & 0x7fu);
        result.trim[static_cast<std::size_t>(slicer)] = static_cast<int>((trims >> (8 * slicer)) & 0x3fu);
    }
    result.done = result.status.state == done;
    result.failed = result.status.state == fail;
    return result;
}

TrainResult train(Link& link, std::uint16_t lanes, double limit_ns)
{
    TrainResult result;
    std::array<double, lane_count> finish{};
    finish.fill(-1.0);

    link.write(control, link.read(control) | control_start);
    const double start_ns = link.time_ns() - core_period_ns;

    // A lane leaves DONE or FAIL one cycle after the write, so a retry must not take the old result.
    link.core_cycles(1);
    while (link.time_ns() - start_ns < limit_ns) {
        const std::uint16_t finished = static_cast<std::uint16_t>(link.done() | link.failed());
        for (int lane = 0; lane < lane_count; ++lane)
            if ((finished >> lane) & 1u && finish[static_cast<std::size_t>(lane)] < 0.0)
                finish[static_cast<std::size_t>(lane)] = link.time_ns() - start_ns;
        if ((finished & lanes) == lanes) {
            result.finished = true;
            break;
        }
        link.core_cycles(1);
    }
    result.training_time_us = (link.time_ns() - start_ns) * 1e-3;
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!((lanes >> lane) & 1u)) continue;
        result.lanes[static_cast<std::size_t>(lane)] = read_lane(link, lane);
        result.lanes[static_cast<std::size_t>(lane)].finish_ns = finish[static_cast<std::size_t>(lane)];
    }
    return result;
}

std::array<long, lane_count> prbs_errors(Link& link, std::uint16_t lanes, long core_cycles)
{
    for (int lane = 0; lane < lane_count; ++lane)
        if ((lanes >> lane) & 1u) link.write(lane_address(lane, lane_errors), 0);
    link.core_cycles(core_cycles + 1);  // the count takes in a word one cycle late
    std::array<long, lane_count> errors{};
    errors.fill(-1);
    for (int lane = 0; lane < lane_count; ++lane)
        if ((lanes >> lane) & 1u) errors[static_cast<std::size_t>(lane)] = link.read(lane_address(lane, lane_errors));
    return errors;
}

// TRACE
TraceWriter::TraceWriter(std::ostream& out) : out_(out)
{
    out_ << "time_ns lane cal done fail";
    for (const char* kind : {"threshold", "trim"})
        for (const char* slicer : slicer_names) out_ << ' ' << kind << '_' << slicer;
    out_ << '\n';
}

void TraceWriter::operator()(const Link& link)
{
    for (int lane = 0; lane < lane_count; ++lane) {
        const Row now{link.control(lane), ((link.done() >> lane) & 1u) != 0, ((link.failed() >> lane) & 1u) != 0};
        auto& last = last_[static_cast<std::size_t>(lane)];
        const bool changed = !last || last->control.cal != now.control.cal || last->done != now.done ||
                             last->failed != now.failed || last->control.codes.threshold != now.control.codes.threshold ||
                             last->control.codes.trim != now.control.codes.trim;
        if (!changed) continue;
        last = now;
        out_ << link.time_ns() << ' ' << lane << ' ' << now.control.cal << ' ' << now.done << ' ' << now.failed;
        for (int code : now.control.codes.threshold) out_ << ' ' << code;
        for (int code : now.control.codes.trim) out_ << ' ' << signed_trim(code);
        out_ << '\n';
    }
}

}  // namespace babrx::logic
