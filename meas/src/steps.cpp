#include <algorithm>
#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

namespace {

// The step is held past the end of the window and returned to zero by a copy of itself delayed
// this much beyond the last output instant, so the FFT sees a finite pulse and the output span
// sees only the step.
constexpr double return_guard = 1e-9;

double held(const std::vector<double>& values, double start, double step, double t)
{
    const double x = (t - start) / step;
    if (x <= 0.0) return x < 0.0 ? 0.0 : values.front();
    const double last = static_cast<double>(values.size() - 1);
    if (x >= last) return values.back();
    const std::size_t i = static_cast<std::size_t>(x);
    const double f = x - static_cast<double>(i);
    return values[i] + f * (values[i + 1] - values[i]);
}

std::vector<double> step_output(const Transfer& transfer, const std::vector<double>& input, double from,
                                double edge, const StepSettings& settings)
{
    const double last_out = edge + settings.out_to;
    const std::size_t delay = static_cast<std::size_t>(
        std::ceil((std::max(last_out, from + settings.step * input.size()) + return_guard - from) / settings.step));
    Waveform pulse;
    for (std::size_t i = 0; i < delay + input.size(); ++i) {
        const double own = i < input.size() ? input[i] : input.back();
        const double back = i < delay ? 0.0 : input[i - delay];
        pulse.time.push_back(from + static_cast<double>(i) * settings.step);
        pulse.value.push_back(own - back);
    }

    IfftGrid grid;
    grid.step = settings.step;
    grid.duration = settings.duration;
    grid.fmax = settings.fmax.value_or(transfer.fmax());
    return sampled_response(transfer, pulse, grid, edge + settings.out_from, last_out, settings.out_step,
                            settings.scale)
        .value;
}

}  // namespace

Steps edge_steps(const Table& tran, const Table& ac, const StepSettings& settings)
{
    if (!(settings.from < settings.rise_at && settings.rise_at < settings.split && settings.split < settings.fall_at &&
          settings.fall_at < settings.to))
        throw MeasError("the times must run from, rise, split, fall, to");
    if (!(settings.out_step > 0.0) || !(settings.out_to > settings.out_from))
        throw MeasError("the output span must be positive with a positive step");
    if (!(settings.settle > 0.0) || settings.split - settings.settle < settings.rise_at)
        throw MeasError("the settle span must be positive and lie after the rise");
    if (settings.settled && !(std::fabs(*settings.settled) > 0.0)) throw MeasError("the settled level must not be 0");
    const Transfer transfer = transfer_from_table(ac, settings.ac_column, settings.ac_reference, settings.ac_scale);

    Steps result;
    result.largest_phase_step = transfer.largest_phase_step();
    result.records.start = settings.out_from;
    result.records.step = settings.out_step;
    for (int half = 0; half < 2; ++half) {
        ResampleSettings window;
        window.column = settings.column[half];
        window.reference = settings.reference;
        window.from = settings.from;
        window.to = settings.to;
        window.step = settings.step;
        const Waveform input = resample(tran, window);

        // SPLIT
        const std::size_t split = static_cast<std::size_t>(std::lround((settings.split - settings.from) / settings.step));
        const double level = input.value[split];
        if (!(std::fabs(level) > 0.0)) throw MeasError("the rise of " + settings.column[half] + " has no level");
        std::vector<double> rise(input.value.begin(), input.value.begin() + static_cast<long>(split) + 1);
        std::vector<double> fall(input.value.size(), 0.0);
        for (std::size_t i = split; i < input.value.size(); ++i) fall[i] = input.value[i] - level;

        const double before = held(input.value, input.time.front(), settings.step, settings.split - settings.settle);
        result.settle_pct = std::max(result.settle_pct, 100.0 * std::fabs(level - before) / std::fabs(level));
        result.end_pct = std::max(result.end_pct, 100.0 * std::fabs(input.value.back()) / std::fabs(level));
        if (settings.settled) {
            const double miss = 100.0 * (level - *settings.settled) / *settings.settled;
            if (std::fabs(miss) > std::fabs(result.split_error_pct)) result.split_error_pct = miss;
        }

        result.records.rise[half] = step_output(transfer, rise, settings.from, settings.rise_at, settings);
        result.records.fall[half] = step_output(transfer, fall, settings.from, settings.fall_at, settings);
    }
    return result;
}

double edge_sum(const EdgeRecords& records, const std::vector<int>& bits, double ui, double base, double t)
{
    if (!(ui > 0.0) || !(records.step > 0.0)) throw MeasError("the UI and the record step must be positive");
    for (int half = 0; half < 2; ++half)
        if (records.rise[half].size() < 2 || records.fall[half].size() != records.rise[half].size())
            throw MeasError("every edge record needs the same number of samples, at least 2");
    double level = base;
    int previous = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        const int bit = bits[n];
        if (bit != 0 && bit != 1) throw MeasError("bit " + std::to_string(n) + " is not 0 or 1");
        if (bit != previous) {
            const int half = static_cast<int>(n & 1);
            const double local = t - static_cast<double>(n - n % 2) * ui;
            const std::vector<double>& edge = bit ? records.rise[half] : records.fall[half];
            level += held(edge, records.start, records.step, local);
        }
        previous = bit;
    }
    return level;
}

}  // namespace babrx
