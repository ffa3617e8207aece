#include "babrx/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "babrx/error.hpp"
#include "babrx/number.hpp"

namespace babrx {

namespace {

double lerp(double t0, double y0, double t1, double y1, double at)
{
    if (t1 == t0) return y1;
    return y0 + (y1 - y0) * (at - t0) / (t1 - t0);
}

void check_range(const std::vector<double>& time, double at)
{
    if (time.empty() || at < time.front() || at > time.back())
        throw MeasError("time " + format_number(at) + " s lies outside the data (" +
                        format_number(time.empty() ? 0.0 : time.front()) + " to " +
                        format_number(time.empty() ? 0.0 : time.back()) + " s)");
}

}  // namespace

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    check_range(time, at);
    const auto upper = std::lower_bound(time.begin(), time.end(), at);
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0) return value.front();
    return lerp(time[i - 1], value[i - 1], time[i], value[i], at);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = value[i - 1];
        const double after = value[i];
        const bool rising = before < threshold && after >= threshold;
        const bool falling = before > threshold && after <= threshold;
        if ((edge == Edge::rise && rising) || (edge == Edge::fall && falling)) {
            const double span = after - before;
            const double fraction = (threshold - before) / span;
            found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return found;
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to)
{
    check_range(time, from);
    check_range(time, to);
    if (to < from) throw MeasError("integration window ends before it starts");

    double sum = 0.0;
    double t_last = from;
    double y_last = sample_at(time, value, from);
    const auto first = std::upper_bound(time.begin(), time.end(), from);
    for (auto it = first; it != time.end() && *it < to; ++it) {
        const std::size_t i = static_cast<std::size_t>(it - time.begin());
        sum += 0.5 * (y_last + value[i]) * (time[i] - t_last);
        t_last = time[i];
        y_last = value[i];
    }
    sum += 0.5 * (y_last + sample_at(time, value, to)) * (to - t_last);
    return sum;
}

Peak find_peak(const std::vector<double>& time, const std::vector<double>& value, double baseline,
               double from, double to)
{
    std::size_t best = time.size();
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to) continue;
        if (best == time.size() ||
            std::fabs(value[i] - baseline) > std::fabs(value[best] - baseline))
            best = i;
    }
    if (best == time.size())
        throw MeasError("no samples between " + format_number(from) + " and " + format_number(to) +
                        " s to search for a peak");

    Peak peak{time[best], value[best] - baseline};
    if (best == 0 || best + 1 >= time.size()) return peak;

    // Newton form of the parabola through the three samples around the largest one
    const double x0 = time[best - 1], x1 = time[best], x2 = time[best + 1];
    const double y0 = value[best - 1], y1 = value[best], y2 = value[best + 1];
    if (x1 <= x0 || x2 <= x1) return peak;
    const double slope01 = (y1 - y0) / (x1 - x0);
    const double slope12 = (y2 - y1) / (x2 - x1);
    const double curvature = (slope12 - slope01) / (x2 - x0);
    if (curvature == 0.0) return peak;
    const double vertex = 0.5 * (x0 + x1) - slope01 / (2.0 * curvature);
    if (vertex < x0 || vertex > x2) return peak;
    const double top = y0 + slope01 * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1);
    if (std::fabs(top - baseline) < std::fabs(peak.value)) return peak;
    return Peak{vertex, top - baseline};
}

}  // namespace babrx
