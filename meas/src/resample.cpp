#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"

namespace babrx {

Waveform resample(const Table& table, const ResampleSettings& settings)
{
    table.require_scale("time");
    if (!(settings.step > 0.0)) throw MeasError("the step must be positive");
    if (!(settings.to > settings.from)) throw MeasError("the span ends before it starts");
    if (settings.difference && !(*settings.difference > 0.0))
        throw MeasError("the difference delay must be positive");

    const std::vector<double>& time = table.scale();
    const std::vector<double>& column = table.real(settings.column);
    const std::vector<double>* reference =
        settings.reference.empty() ? nullptr : &table.real(settings.reference);
    auto level = [&](double at) {
        const double value = sample_at(time, column, at);
        return reference ? value - sample_at(time, *reference, at) : value;
    };

    const double span = (settings.to - settings.from) / settings.step;
    const std::size_t count = static_cast<std::size_t>(std::floor(span + 1e-6)) + 1;
    Waveform result;
    for (std::size_t k = 0; k < count; ++k) {
        const double at = settings.from + static_cast<double>(k) * settings.step;
        double value = level(at);
        if (settings.difference) value -= level(at - *settings.difference);
        result.time.push_back(at);
        result.value.push_back(settings.scale * value);
    }
    return result;
}

}  // namespace babrx
