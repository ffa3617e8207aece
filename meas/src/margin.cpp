#include "babrx/error.hpp"
#include "babrx/measure.hpp"

namespace babrx {

namespace {

std::size_t count_errors(const std::vector<double>& difference, const std::vector<int>& pattern,
                         std::size_t offset, std::size_t stride)
{
    std::size_t errors = 0;
    for (std::size_t k = 0; k < difference.size(); ++k) {
        const int bit = pattern[(offset + stride * k) % pattern.size()];
        if ((bit ? difference[k] : -difference[k]) < 0.0) ++errors;
    }
    return errors;
}

}  // namespace

MarginResult sampling_margin(const Table& table, const MarginSettings& settings)
{
    table.require_scale("time");
    if (settings.pattern.empty()) throw MeasError("no sent pattern");
    if (settings.stride == 0) throw MeasError("stride must be at least 1");

    const std::vector<double>& time = table.scale();
    const std::vector<double>& input = table.real(settings.column);
    const std::vector<double>& clock = table.real(settings.clock);
    const std::vector<double>* threshold =
        settings.threshold_column.empty() ? nullptr : &table.real(settings.threshold_column);

    // SAMPLING INSTANTS
    std::vector<double> instants;
    std::vector<double> difference;
    const std::vector<double> edges =
        crossings(time, clock, settings.clock_threshold, settings.edge);
    for (std::size_t e = settings.skip; e < edges.size(); ++e) {
        const double at = edges[e] + settings.aperture;
        if (at > time.back()) break;
        if (at < time.front()) continue;
        const double level = threshold ? sample_at(time, *threshold, at) : settings.threshold;
        instants.push_back(at);
        difference.push_back(sample_at(time, input, at) - level);
    }
    if (instants.size() < settings.min_samples || instants.empty())
        throw MeasError(table.source() + ": " + std::to_string(instants.size()) +
                        " sampling instants, fewer than the minimum of " +
                        std::to_string(settings.min_samples));

    // ALIGN
    MarginResult result;
    result.samples = instants.size();
    result.offset = settings.offset % settings.pattern.size();
    if (settings.align) {
        std::size_t fewest = instants.size() + 1;
        for (std::size_t offset = 0; offset < settings.pattern.size(); ++offset) {
            const std::size_t errors = count_errors(difference, settings.pattern, offset, settings.stride);
            if (errors < fewest) {
                fewest = errors;
                result.offset = offset;
            }
        }
    }

    // LEAST MARGIN
    for (std::size_t k = 0; k < instants.size(); ++k) {
        const int bit = settings.pattern[(result.offset + settings.stride * k) % settings.pattern.size()];
        const double margin = bit ? difference[k] : -difference[k];
        if (margin < 0.0) ++result.errors;
        if (k == 0 || margin < result.margin) {
            result.margin = margin;
            result.time = instants[k];
            result.index = k;
        }
    }
    return result;
}

}  // namespace babrx
