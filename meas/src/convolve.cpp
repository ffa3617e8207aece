#include <algorithm>
#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

Waveform sampled_response(const Transfer& transfer, const Waveform& input, const IfftGrid& grid, double out_from,
                          double out_to, double out_step, double scale)
{
    const Waveform response = waveform_response(transfer, input, grid);
    const double last = response.time.back() - (response.time.back() - response.time.front()) / 16.0;
    if (out_from < response.time.front() || out_to > last)
        throw MeasError("output span " + format_number(out_from) + " to " + format_number(out_to) +
                        " s runs past the record (" + format_number(response.time.front()) + " to " +
                        format_number(last) + " s), raise --duration");
    Waveform output;
    const std::size_t count = static_cast<std::size_t>(std::floor((out_to - out_from) / out_step + 1e-6)) + 1;
    for (std::size_t k = 0; k < count; ++k) {
        const double at = out_from + static_cast<double>(k) * out_step;
        output.time.push_back(at);
        output.value.push_back(scale * sample_at(response.time, response.value, at));
    }
    return output;
}

Convolved convolve(const Table& tran, const Table& ac, const ConvolveSettings& settings)
{
    if (!(settings.out_step > 0.0)) throw MeasError("the output step must be positive");
    if (!(settings.out_to > settings.out_from)) throw MeasError("the output span ends before it starts");
    const Transfer transfer = transfer_from_table(ac, settings.ac_column, settings.ac_reference, settings.ac_scale);
    const Waveform input = resample(tran, settings.input);

    IfftGrid grid;
    grid.step = settings.input.step;
    grid.duration = settings.duration;
    grid.fmax = settings.fmax.value_or(transfer.fmax());
    Convolved result;
    result.output =
        sampled_response(transfer, input, grid, settings.out_from, settings.out_to, settings.out_step, settings.scale);
    for (double value : input.value) result.input_peak = std::max(result.input_peak, std::fabs(value));
    result.input_end = input.value.back();
    result.largest_phase_step = transfer.largest_phase_step();
    return result;
}

}  // namespace babrx
