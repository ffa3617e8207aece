#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/pattern.hpp"

namespace babrx {

BitsResult check_bits(const Table& table, const BitsSettings& settings)
{
    table.require_scale("time");
    if (settings.data.empty()) throw MeasError("no data columns");
    if (settings.pattern.empty()) throw MeasError("no sent pattern");

    const std::vector<double>& time = table.scale();
    const std::vector<double>& clock = table.real(settings.clock);
    std::vector<const std::vector<double>*> data;
    for (const std::string& name : settings.data) data.push_back(&table.real(name));

    // SAMPLE EVERY WORD
    BitsResult result;
    const std::vector<double> edges =
        crossings(time, clock, settings.clock_threshold, settings.edge);
    for (std::size_t word = settings.skip_words; word < edges.size(); ++word) {
        const double at = edges[word] + settings.delay;
        if (at > time.back()) break;
        if (at < time.front()) continue;
        for (const std::vector<double>* column : data)
            result.received.push_back(sample_at(time, *column, at) > settings.threshold ? 1 : 0);
        ++result.words;
    }

    // ALIGN
    if (result.received.size() < settings.min_bits || result.received.empty())
        throw MeasError(table.source() + ": " + std::to_string(result.received.size()) +
                        " bits recovered, fewer than the minimum of " +
                        std::to_string(settings.min_bits) + " (" + std::to_string(edges.size()) +
                        " clock edges)");
    const Alignment alignment = align(result.received, settings.pattern);
    result.bits = alignment.compared;
    result.errors = alignment.errors;
    result.offset = alignment.offset;
    return result;
}

}  // namespace babrx
