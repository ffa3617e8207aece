#pragma once

#include <cstddef>
#include <vector>

namespace babrx {

enum class Edge { rise, fall };

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double at);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge);

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to);

struct Peak {
    double time;
    double value;  // baseline removed
};

// Largest excursion from the baseline in [from, to], refined by a parabola through three samples.
Peak find_peak(const std::vector<double>& time, const std::vector<double>& value, double baseline,
               double from, double to);

}  // namespace babrx
