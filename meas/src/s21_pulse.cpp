#include <algorithm>
#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

Transfer transfer_from_table(const Table& table, const std::string& column,
                             const std::string& reference, double scale)
{
    table.require_scale("frequency");
    std::vector<std::complex<double>> value = table.complex(column);
    if (!reference.empty()) {
        const std::vector<std::complex<double>> divisor = table.complex(reference);
        for (std::size_t i = 0; i < value.size(); ++i) {
            if (std::abs(divisor[i]) == 0.0)
                throw MeasError(table.source() + ": reference '" + reference + "' is zero at " +
                                format_number(table.scale()[i]) + " Hz");
            value[i] /= divisor[i];
        }
    }
    for (std::complex<double>& v : value) v *= scale;
    return Transfer(table.scale(), value);
}

PulseComparison compare_pulses(const Waveform& ifft, const std::vector<double>& time,
                               const std::vector<double>& value, double baseline, double launch,
                               double ui, double pre, double post)
{
    if (!(ui > 0.0) || pre < 0.0 || post < 0.0) throw MeasError("bad comparison window");

    PulseComparison result;
    const Peak model = find_peak(ifft.time, ifft.value, 0.0, ifft.time.front(), ifft.time.back());
    if (launch < time.front() || launch >= time.back())
        throw MeasError("launch time " + format_number(launch) + " s lies outside the transient data");
    const Peak measured = find_peak(time, value, baseline, launch, time.back());
    result.h0_ifft = model.value;
    result.h0_tran = measured.value;
    result.peak_time_ifft = model.time;
    result.peak_time_tran = measured.time;
    if (measured.value == 0.0) throw MeasError("transient pulse has no main cursor");

    // WINDOW
    const double from = measured.time - pre * ui;
    const double to = measured.time + post * ui;
    const double shift = measured.time - model.time;
    if (from < time.front() || to > time.back())
        throw MeasError("comparison window " + format_number(from) + " to " + format_number(to) +
                        " s runs past the transient data");
    if (from - shift < ifft.time.front() || to - shift > ifft.time.back())
        throw MeasError("comparison window runs past the IFFT record (raise --duration)");

    // LARGEST DIFFERENCE
    std::vector<double> instants{from, to};
    for (double t : time)
        if (t > from && t < to) instants.push_back(t);
    double largest = 0.0;
    for (double t : instants) {
        const double difference =
            (sample_at(time, value, t) - baseline) - sample_at(ifft.time, ifft.value, t - shift);
        largest = std::max(largest, std::fabs(difference));
    }
    result.error_pct = 100.0 * largest / std::fabs(measured.value);
    return result;
}

}  // namespace babrx
