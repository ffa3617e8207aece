#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

double baseline_level(const std::vector<double>& time, const std::vector<double>& value,
                      const Baseline& baseline)
{
    if (baseline.level && baseline.time) throw MeasError("give a baseline level or a baseline time, not both");
    if (baseline.level) return *baseline.level;
    if (baseline.time) return sample_at(time, value, *baseline.time);
    throw MeasError("a baseline level or a baseline time is needed");
}

Cursors pulse_cursors(const Table& table, const CursorSettings& settings)
{
    table.require_scale("time");
    if (!(settings.ui > 0.0)) throw MeasError("UI must be positive");
    if (settings.pre < 0 || settings.post < 0) throw MeasError("cursor counts must not be negative");

    const std::vector<double>& time = table.scale();
    const std::vector<double>& value = table.real(settings.column);
    const double base = baseline_level(time, value, settings.baseline);
    if (settings.launch < time.front() || settings.launch >= time.back())
        throw MeasError("launch time " + format_number(settings.launch) + " s lies outside the data");

    const Peak peak = find_peak(time, value, base, settings.launch, time.back());
    Cursors cursors;
    cursors.peak_time = peak.time;
    cursors.h0 = peak.value;
    const double first = peak.time - settings.pre * settings.ui;
    const double last = peak.time + settings.post * settings.ui;
    if (first < time.front() || last > time.back())
        throw MeasError(table.source() + ": cursors from " + format_number(first) + " to " +
                        format_number(last) + " s run past the data (" + format_number(time.front()) +
                        " to " + format_number(time.back()) + " s)");
    for (int k = 1; k <= settings.pre; ++k)
        cursors.pre.push_back(sample_at(time, value, peak.time - k * settings.ui) - base);
    for (int k = 1; k <= settings.post; ++k)
        cursors.post.push_back(sample_at(time, value, peak.time + k * settings.ui) - base);
    return cursors;
}

}  // namespace babrx
