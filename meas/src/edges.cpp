#include <algorithm>
#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

namespace {

// into [-period/2, period/2)
double centred(double value, double period)
{
    double wrapped = std::fmod(value + 0.5 * period, period);
    if (wrapped < 0.0) wrapped += period;
    return wrapped - 0.5 * period;
}

EdgeSummary summarise(const std::string& label, const std::vector<double>& edges,
                      const EdgeSettings& settings)
{
    EdgeSummary summary;
    summary.label = label;
    summary.count = edges.size();
    summary.first = edges.front();
    summary.last = edges.back();
    if (!settings.period) return summary;

    // PHASE ABOUT THE FIRST EDGE
    const double period = *settings.period;
    const double first = centred(edges.front() - settings.origin, period);
    double sum = 0.0;
    double lowest = 0.0;
    double highest = 0.0;
    for (double edge : edges) {
        const double offset = centred(edge - settings.origin - first, period);
        sum += offset;
        lowest = std::min(lowest, offset);
        highest = std::max(highest, offset);
    }
    summary.phase = std::fmod(first + sum / static_cast<double>(edges.size()), period);
    if (summary.phase < 0.0) summary.phase += period;
    summary.spread = highest - lowest;
    return summary;
}

}  // namespace

std::vector<EdgeSummary> edge_times(const Table& table, const EdgeSettings& settings)
{
    table.require_scale("time");
    if (settings.period && !(*settings.period > 0.0)) throw MeasError("the period must be positive");
    const std::vector<double>& time = table.scale();
    const std::vector<double> edges =
        crossings(time, table.real(settings.column), settings.threshold, settings.edge);
    const char* kind = settings.edge == Edge::rise ? "rising" : "falling";

    std::vector<EdgeSummary> summaries;
    if (settings.windows.empty()) {
        if (edges.empty())
            throw MeasError(table.source() + ": no " + kind + " edge of " + settings.column);
        summaries.push_back(summarise("edges", edges, settings));
        return summaries;
    }

    for (const EdgeWindow& window : settings.windows) {
        if (!(window.to > window.from))
            throw MeasError("window " + window.label + " ends before it starts");
        if (window.from < time.front() || window.to > time.back())
            throw MeasError("window " + window.label + " (" + format_number(window.from) + " to " +
                            format_number(window.to) + " s) lies outside the data (" +
                            format_number(time.front()) + " to " + format_number(time.back()) + " s)");
        std::vector<double> inside;
        for (double edge : edges)
            if (edge >= window.from && edge < window.to) inside.push_back(edge);
        if (inside.empty())
            throw MeasError(table.source() + ": no " + kind + " edge of " + settings.column +
                            " in window " + window.label);
        summaries.push_back(summarise(window.label, inside, settings));
    }
    return summaries;
}

}  // namespace babrx
