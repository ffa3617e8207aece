#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

Level parse_level(const std::string& text, const std::string& what)
{
    Level level;
    if (is_number(text)) level.value = parse_number(text, what);
    else level.column = text;
    return level;
}

KickPoint parse_kick_point(const std::string& text, const std::string& what)
{
    const std::size_t colon = text.find(':');
    if (colon == std::string::npos) throw MeasError(what + " '" + text + "' is not LEVEL:KICK");
    return KickPoint{parse_number(text.substr(0, colon), what + " level"),
                     parse_number(text.substr(colon + 1), what + " kick")};
}

void check_kick_table(const std::vector<KickPoint>& table, const std::string& what)
{
    if (table.size() < 2)
        throw MeasError(what + " needs at least two points, " + std::to_string(table.size()) + " given");
    for (std::size_t i = 0; i < table.size(); ++i) {
        if (!std::isfinite(table[i].level) || !std::isfinite(table[i].kick))
            throw MeasError(what + " point " + std::to_string(i + 1) + " is not finite");
        if (i > 0 && table[i].level <= table[i - 1].level)
            throw MeasError(what + " levels must increase strictly in the order given, and " +
                            format_number(table[i].level) + " follows " + format_number(table[i - 1].level));
    }
}

double kick_at(const std::vector<KickPoint>& table, double level)
{
    if (table.empty()) throw MeasError("empty kick table");
    if (level <= table.front().level) return table.front().kick;
    if (level >= table.back().level) return table.back().kick;
    std::size_t upper = 1;
    while (table[upper].level < level) ++upper;
    const KickPoint& below = table[upper - 1];
    const KickPoint& above = table[upper];
    return below.kick + (above.kick - below.kick) * (level - below.level) / (above.level - below.level);
}

namespace {

struct Samples {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> threshold;  // single threshold, or the high one
    std::vector<double> low;        // the low one, used when the previous bit is 0
};

class Sampler {
public:
    Sampler(const Table& table, const Level& level)
        : time_(table.scale()), column_(level.column.empty() ? nullptr : &table.real(level.column)),
          value_(level.value)
    {
    }

    double at(double t) const { return column_ ? sample_at(time_, *column_, t) : value_; }

private:
    const std::vector<double>& time_;
    const std::vector<double>* column_;
    double value_;
};

struct Indexing {
    std::size_t offset = 0;
    std::size_t stride = 1;
    bool wrap = true;

    std::size_t bit(const std::vector<int>& pattern, std::size_t k) const
    {
        return wrap ? (offset + stride * (k % pattern.size())) % pattern.size() : offset + stride * k;
    }
};

// A sent sequence that does not wrap has a 0 before its first bit, as the sources hold it low.
int pattern_bit(const std::vector<int>& pattern, const Indexing& indexing, std::size_t k, bool previous)
{
    const std::size_t period = pattern.size();
    std::size_t index = indexing.bit(pattern, k);
    if (previous) {
        if (!indexing.wrap && index == 0) return 0;
        index = (index + period - 1) % period;
    }
    return pattern[index];
}

bool low_threshold(const Samples& samples, const std::vector<int>& pattern, const Indexing& indexing, std::size_t k)
{
    return !samples.low.empty() && pattern_bit(pattern, indexing, k, true) == 0;
}

double margin_of(const Samples& samples, const std::vector<int>& pattern, const Indexing& indexing, std::size_t k)
{
    const double threshold = low_threshold(samples, pattern, indexing, k) ? samples.low[k] : samples.threshold[k];
    const double difference = samples.input[k] - threshold;
    return pattern_bit(pattern, indexing, k, false) ? difference : -difference;
}

std::size_t count_errors(const Samples& samples, const std::vector<int>& pattern, const Indexing& indexing)
{
    std::size_t errors = 0;
    for (std::size_t k = 0; k < samples.time.size(); ++k)
        if (margin_of(samples, pattern, indexing, k) < 0.0) ++errors;
    return errors;
}

}  // namespace

MarginResult sampling_margin(const Table& table, const MarginSettings& settings)
{
    table.require_scale("time");
    if (settings.pattern.empty()) throw MeasError("no sent pattern");
    if (settings.stride == 0) throw MeasError("stride must be at least 1");
    if (settings.threshold_high.has_value() != settings.threshold_low.has_value())
        throw MeasError("the high and low thresholds go together");
    const bool dfe = settings.threshold_high.has_value();
    if (settings.kick_lead.has_value() != !settings.kick_table.empty())
        throw MeasError("the kick lead and the kick table go together");
    if (settings.kick_lead) check_kick_table(settings.kick_table, "the kick table");

    const std::vector<double>& time = table.scale();
    const std::vector<double>& input = table.real(settings.column);
    const std::vector<double>& clock = table.real(settings.clock);
    Level single{settings.threshold_column, settings.threshold};
    const Sampler threshold(table, dfe ? *settings.threshold_high : single);
    const Sampler low(table, dfe ? *settings.threshold_low : single);

    // SAMPLING INSTANTS
    Samples samples;
    std::vector<double> before;  // input a lead before each crossing, the kick table's level
    const std::vector<double> edges =
        crossings(time, clock, settings.clock_threshold, settings.edge);
    for (std::size_t e = settings.skip; e < edges.size(); ++e) {
        const double at = edges[e] + settings.aperture;
        if (at > time.back() || (settings.to && at > *settings.to)) break;
        if (at < time.front() || (settings.from && at < *settings.from)) continue;
        samples.time.push_back(at);
        samples.input.push_back(sample_at(time, input, at));
        if (settings.kick_lead) {
            const double lead_at = edges[e] - *settings.kick_lead;
            if (lead_at < time.front()) throw MeasError("the kickback lead reaches before the first time point");
            before.push_back(sample_at(time, input, lead_at));
        }
        samples.threshold.push_back(threshold.at(at));
        if (dfe) samples.low.push_back(low.at(at));
    }
    if (samples.time.size() < settings.min_samples || samples.time.empty())
        throw MeasError(table.source() + ": " + std::to_string(samples.time.size()) +
                        " sampling instants, fewer than the minimum of " +
                        std::to_string(settings.min_samples));

    // KICKBACK
    // The kick is looked up at the level before the crossing rather than read across the lead,
    // because the reading also holds the line's own move over the lead and the aperture.
    MarginResult result;
    std::vector<double> kicks(samples.input.size(), 0.0);
    if (settings.kick_lead) {
        double taken = 0.0;
        double read = 0.0;
        for (std::size_t k = 0; k < samples.input.size(); ++k) {
            kicks[k] = kick_at(settings.kick_table, before[k]);
            taken += kicks[k];
            read += samples.input[k] - before[k];
            samples.input[k] -= kicks[k];
        }
        const double count = static_cast<double>(samples.input.size());
        result.kick = taken / count;
        result.kick_read = read / count;
    }

    // ALIGN
    // A sent sequence is searched over the offsets that keep every instant inside it, and two
    // offsets with the fewest errors fail, because each would number the decisions differently.
    result.samples = samples.time.size();
    const std::size_t size = settings.pattern.size();
    const std::size_t span = settings.stride * (samples.time.size() - 1);
    if (!settings.wrap && span >= size)
        throw MeasError("the sent sequence of " + std::to_string(size) + " bits is shorter than the " +
                        std::to_string(span + 1) + " bits that the instants span");
    const std::size_t offsets = settings.wrap ? size : size - span;
    Indexing indexing{settings.wrap ? settings.offset % size : settings.offset, settings.stride, settings.wrap};
    if (!settings.wrap && !settings.align && indexing.offset >= offsets)
        throw MeasError("offset " + std::to_string(indexing.offset) + " puts instants beyond the sent sequence");
    if (settings.align) {
        std::size_t fewest = samples.time.size() + 1;
        bool tied = false;
        for (std::size_t offset = 0; offset < offsets; ++offset) {
            const std::size_t errors = count_errors(samples, settings.pattern, {offset, settings.stride, settings.wrap});
            if (errors < fewest) {
                fewest = errors;
                indexing.offset = offset;
                tied = false;
            } else if (errors == fewest) {
                tied = true;
            }
        }
        if (tied && !settings.wrap)
            throw MeasError("two offsets into the sent sequence give the fewest errors, " +
                            std::to_string(fewest) + ", so the bits cannot be numbered");
    }
    result.offset = indexing.offset;

    // LEAST MARGIN
    for (std::size_t k = 0; k < samples.time.size(); ++k) {
        const double margin = margin_of(samples, settings.pattern, indexing, k);
        // the kick raises the input as read, which adds to a 1's margin and takes from a 0's
        const double margin_read = margin + (pattern_bit(settings.pattern, indexing, k, false) ? kicks[k] : -kicks[k]);
        if (k == 0 || margin_read < result.margin_read) result.margin_read = margin_read;
        if (margin < 0.0) ++result.errors;
        if (k == 0 || margin < result.margin) {
            result.margin = margin;
            result.time = samples.time[k];
            result.index = k;
        }
        result.decisions.push_back({indexing.bit(settings.pattern, k),
                                    low_threshold(samples, settings.pattern, indexing, k), margin, samples.time[k]});
    }
    return result;
}

}  // namespace babrx
