#include "babrx/model/module.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "babrx/model/error.hpp"
#include "babrx/model/response.hpp"

namespace babrx::model {

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty()) throw Error("no values to pick the worst of");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] < values[worst]) worst = i;
    return worst;
}

ModuleModel::ModuleModel(const Params& params, const ModuleSettings& settings)
    : params_(params), settings_(settings), eye_(params_, settings.eye), coarse_(params_, settings.scan)
{
    if (settings_.lanes < 1 || settings_.lanes > lanes)
        throw Error("lanes must be 1 to 16, not " + std::to_string(settings_.lanes));
    if (!(settings_.table_step_ps > 0.0)) throw Error("the table step must be positive");
    table_.resize(static_cast<std::size_t>(std::lround(params_.period_ps() / settings_.table_step_ps)));
}

std::array<double, 2> ModuleModel::instants(int lane, const CodePair& codes) const
{
    const Instants at = sampling_instants(params_, lane, codes.delay, codes.skew, settings_.clock_offset_mv);
    return {at.even_ps, at.odd_ps};
}

bool ModuleModel::halves_alternate(int lane, const CodePair& codes) const
{
    const std::array<double, 2> at = instants(lane, codes);
    const long even = eye_.response().decided_bit(at[0]);
    const long odd = eye_.response().decided_bit(at[1]);
    return ((even - odd) & 1) != 0;
}

double ModuleModel::table_eye(double instant_ps)
{
    const double period = params_.period_ps();
    const std::size_t count = table_.size();
    const double step = period / static_cast<double>(count);
    const double x = std::fmod(std::fmod(instant_ps, period) + period, period) / step;
    const std::size_t i = std::min(static_cast<std::size_t>(x), count - 1);
    auto value = [&](std::size_t index) {
        std::optional<double>& entry = table_[index % count];
        if (!entry)
            entry = coarse_.worst_phase(static_cast<double>(index) * step, Objective::dfe_on, 6, 0.25).eye.height();
        return *entry;
    };
    const double f = x - static_cast<double>(i);
    return value(i) + f * (value(i + 1) - value(i));
}

// EYE SCAN
// Delay codes are tried upward and skew codes from the middle out, and a later pair must be
// strictly better, so ties keep the lower delay code and then the skew code nearest 8.
CodePair ModuleModel::scan()
{
    std::vector<int> skews{8};
    for (int d = 1; d < skew_codes; ++d) {
        if (8 - d >= 0) skews.push_back(8 - d);
        if (8 + d < skew_codes) skews.push_back(8 + d);
    }
    std::optional<CodePair> best;
    double best_eye = -std::numeric_limits<double>::infinity();
    for (int delay = 0; delay < delay_codes; ++delay) {
        for (int skew : skews) {
            const CodePair codes{delay, skew};
            double worst = std::numeric_limits<double>::infinity();
            for (int lane = 0; lane < settings_.lanes && worst > best_eye; ++lane) {
                if (!halves_alternate(lane, codes)) {
                    worst = -std::numeric_limits<double>::infinity();
                    break;
                }
                for (double at : instants(lane, codes)) worst = std::min(worst, table_eye(at));
            }
            if (worst > best_eye) {
                best_eye = worst;
                best = codes;
            }
        }
    }
    if (!best) throw Error("no delay and skew code pair lets the two halves decide alternate bits");
    return *best;
}

const WorstPhase& ModuleModel::exact(double instant_ps)
{
    auto found = exact_.find(instant_ps);
    if (found == exact_.end())
        found = exact_.emplace(instant_ps, eye_.worst_phase(instant_ps, Objective::dfe_on)).first;
    return found->second;
}

// LAUNCH SKEW
// The table only brackets the edge. The lanes that come within 2 mV of the limit there are then
// evaluated on the full grid, because the coarse table can be off by a few tenths of a mV.
double ModuleModel::tolerance(const ModuleEye& module, double sign)
{
    if (module.height_mv < settings_.limit_mv) return 0.0;
    const double grid = 0.25;
    const double reach = params_.ui_ps;
    auto table_worst = [&](double skew) {
        double worst = std::numeric_limits<double>::infinity();
        for (const LaneEye& lane : module.lanes)
            for (const HalfEye& half : lane.half) worst = std::min(worst, table_eye(half.instant_ps - sign * skew));
        return worst;
    };
    double fail = grid;
    while (fail < reach && table_worst(fail) >= settings_.limit_mv) fail += grid;
    if (fail >= reach) return reach;

    std::vector<double> candidates;
    for (const LaneEye& lane : module.lanes)
        for (const HalfEye& half : lane.half)
            if (table_eye(half.instant_ps - sign * fail) < settings_.limit_mv + 2.0 &&
                std::find(candidates.begin(), candidates.end(), half.instant_ps) == candidates.end())
                candidates.push_back(half.instant_ps);
    auto exact_worst = [&](double skew) {
        double worst = std::numeric_limits<double>::infinity();
        for (double instant : candidates) worst = std::min(worst, exact(instant - sign * skew).eye.height());
        return worst;
    };

    double low = std::max(0.0, fail - grid);
    double high = fail;
    while (low > 0.0 && exact_worst(low) < settings_.limit_mv) {
        high = low;
        low = std::max(0.0, low - grid);
    }
    while (high < reach && exact_worst(high) >= settings_.limit_mv) {
        low = high;
        high += grid;
    }
    if (high >= reach) return reach;
    while (high - low > 0.02) {
        const double middle = 0.5 * (low + high);
        if (exact_worst(middle) >= settings_.limit_mv) low = middle;
        else high = middle;
    }
    return low;
}

// PLOTS
PlotTable ModuleModel::contour(const ModuleEye& module, double step_ps) const
{
    const HalfEye& limiting = module.lanes[module.worst_lane].half[module.worst_half];
    const double phase = limiting.worst.phase_ps;
    const long bit = limiting.worst.eye.bit;
    PlotTable table{{"offset_ps", "one_after_one_mv", "zero_after_one_mv", "one_after_zero_mv", "zero_after_zero_mv"},
                    std::vector<std::vector<double>>(5)};
    const int steps = static_cast<int>(std::lround(params_.ui_ps / step_ps));
    for (int i = -steps; i <= steps; ++i) {
        const double offset = i * step_ps;
        const EyePoint eye = eye_.at_bit(limiting.instant_ps + offset, phase, bit);
        table.columns[0].push_back(offset);
        table.columns[1].push_back(eye.dfe[1].one_mv);
        table.columns[2].push_back(eye.dfe[1].zero_mv);
        table.columns[3].push_back(eye.dfe[0].one_mv);
        table.columns[4].push_back(eye.dfe[0].zero_mv);
    }
    return table;
}

// The noise is cut at 14 sigma, so rates below 1e-40 are not resolved and are written as 1e-40.
PlotTable ModuleModel::bathtub(const ModuleEye& module, double step_ps) const
{
    const HalfEye& limiting = module.lanes[module.worst_lane].half[module.worst_half];
    const std::array<double, 2> threshold{limiting.worst.eye.dfe[0].centre(), limiting.worst.eye.dfe[1].centre()};
    PlotTable table{{"offset_ps", "log10_ber"}, std::vector<std::vector<double>>(2)};
    const int steps = static_cast<int>(std::lround(params_.ui_ps / step_ps));
    for (int i = -steps; i <= steps; ++i) {
        const double offset = i * step_ps;
        const double rate = eye_.error_rate(limiting.instant_ps + offset, limiting.worst.phase_ps,
                                            limiting.worst.eye.bit, threshold);
        table.columns[0].push_back(offset);
        table.columns[1].push_back(std::log10(std::max(rate, 1e-40)));
    }
    return table;
}

ModuleEye ModuleModel::run()
{
    ModuleEye module;
    module.codes = settings_.codes ? *settings_.codes : scan();

    // EACH LANE AT ITS OWN INSTANT
    for (int lane = 0; lane < settings_.lanes; ++lane) {
        if (!halves_alternate(lane, module.codes))
            throw Error("lane " + std::to_string(lane) + ": both halves decide bits of one parity at delay code " +
                        std::to_string(module.codes.delay) + ", skew code " + std::to_string(module.codes.skew));
        const std::array<double, 2> at = instants(lane, module.codes);
        LaneEye result;
        for (int half = 0; half < 2; ++half) {
            HalfEye& eye = result.half[half];
            eye.instant_ps = at[half];
            const std::vector<WorstPhase> worst =
                eye_.worst_phases(at[half], {Objective::dfe_on, Objective::dfe_off});
            exact_.emplace(at[half], worst[0]);
            eye.worst = worst[0];
            eye.worst_off = worst[1];
            eye.in_step = eye_.at(at[half], 0.0);
        }
        module.lanes.push_back(result);
    }

    // WORST LANE AND HALF
    std::vector<double> on, in_step, off;
    for (const LaneEye& lane : module.lanes)
        for (const HalfEye& half : lane.half) {
            on.push_back(half.worst.eye.height());
            in_step.push_back(half.in_step.height());
            off.push_back(half.worst_off.eye.height_dfe_off());
        }
    const std::size_t worst = worst_index(on);
    module.worst_lane = static_cast<int>(worst / 2);
    module.worst_half = static_cast<int>(worst % 2);
    const HalfEye& limiting = module.lanes[worst / 2].half[worst % 2];
    module.height_mv = on[worst];
    module.worst_phase_ps = limiting.worst.phase_ps;
    module.in_step_mv = in_step[worst_index(in_step)];
    module.dfe_off_mv = off[worst_index(off)];
    module.settled_ones_error_mv = eye_.response().ones_error();
    module.settled_zeros_error_mv = eye_.response().zeros_error();
    module.main_cursor_mv = eye_.response().pulse(limiting.worst.eye.bit, limiting.instant_ps);
    module.h1_mv = eye_.response().pulse(limiting.worst.eye.bit - 1, limiting.instant_ps);

    // THRESHOLD REACH
    const double dac_low = *std::min_element(params_.dac_mv.begin(), params_.dac_mv.end());
    const double dac_high = *std::max_element(params_.dac_mv.begin(), params_.dac_mv.end());
    module.threshold_headroom_mv = std::numeric_limits<double>::infinity();
    for (int lane = 0; lane < settings_.lanes; ++lane)
        for (int slicer = 0; slicer < 4; ++slicer) {
            const double offset = params_.slicer_offset_mv + settings_.offset_mv[lane][slicer];
            double residual = offset;
            for (int code = 0; code < 64; ++code)
                if (std::fabs(offset + trim_shift_mv(params_, code)) < std::fabs(residual))
                    residual = offset + trim_shift_mv(params_, code);
            const int previous = slicer % 2 == 0 ? 1 : 0;
            const double centre = module.lanes[lane].half[slicer / 2].worst.eye.dfe[previous].centre();
            const double reference = centre - residual;
            module.threshold_headroom_mv =
                std::min(module.threshold_headroom_mv, std::min(reference - dac_low, dac_high - reference));
            module.trim_residual_mv = std::max(module.trim_residual_mv, std::fabs(residual));
        }

    module.launch_skew_tolerance_ps = std::min(tolerance(module, 1.0), tolerance(module, -1.0));
    return module;
}

}  // namespace babrx::model
