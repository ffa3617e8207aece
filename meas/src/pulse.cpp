#include "babrx/pulse.hpp"

#include <algorithm>
#include <cmath>

#include "babrx/error.hpp"
#include "babrx/fft.hpp"
#include "babrx/number.hpp"

namespace babrx {

namespace {

double sinc(double x)
{
    if (std::fabs(x) < 1e-12) return 1.0;
    return std::sin(M_PI * x) / (M_PI * x);
}

double wrap(double angle)
{
    while (angle > M_PI) angle -= 2.0 * M_PI;
    while (angle <= -M_PI) angle += 2.0 * M_PI;
    return angle;
}

}  // namespace

std::complex<double> trapezoid_spectrum(const Trapezoid& pulse, double frequency)
{
    // A rectangle of the 50 % width convolved with a unit-area rectangle of the rise time
    const double magnitude = pulse.amplitude * pulse.width * sinc(frequency * pulse.width) *
                             sinc(frequency * pulse.rise);
    const double centre = pulse.start + 0.5 * (pulse.width + pulse.rise);
    return std::polar(magnitude, -2.0 * M_PI * frequency * centre);
}

Transfer::Transfer(const std::vector<double>& frequency,
                   const std::vector<std::complex<double>>& value)
{
    if (frequency.empty() || frequency.size() != value.size())
        throw MeasError("transfer function has no points");
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < 0.0) throw MeasError("negative frequency in the transfer function");
        if (i > 0 && frequency[i] <= frequency[i - 1])
            throw MeasError("frequency " + format_number(frequency[i]) + " Hz repeats");
    }
    if (frequency.back() <= 0.0) throw MeasError("transfer function has only a DC point");

    // DC POINT
    // A real system is real at DC. Without a DC point the lowest frequency stands in for it.
    const double dc_sign = value.front().real() < 0.0 ? -1.0 : 1.0;
    frequency_.push_back(0.0);
    magnitude_.push_back(std::abs(value.front()));
    phase_.push_back(dc_sign < 0.0 ? M_PI : 0.0);
    const std::size_t first = frequency.front() == 0.0 ? 1 : 0;

    // UNWRAPPED PHASE
    for (std::size_t i = first; i < frequency.size(); ++i) {
        const double step = wrap(std::arg(value[i]) - wrap(phase_.back()));
        largest_phase_step_ = std::max(largest_phase_step_, std::fabs(step));
        frequency_.push_back(frequency[i]);
        magnitude_.push_back(std::abs(value[i]));
        phase_.push_back(phase_.back() + step);
    }
}

std::complex<double> Transfer::at(double frequency) const
{
    if (frequency < 0.0 || frequency > frequency_.back())
        throw MeasError("frequency " + format_number(frequency) + " Hz lies outside the data");
    const auto upper = std::lower_bound(frequency_.begin(), frequency_.end(), frequency);
    const std::size_t i = static_cast<std::size_t>(upper - frequency_.begin());
    if (i == 0) return std::polar(magnitude_.front(), phase_.front());
    const double fraction = (frequency - frequency_[i - 1]) / (frequency_[i] - frequency_[i - 1]);
    const double magnitude = magnitude_[i - 1] + fraction * (magnitude_[i] - magnitude_[i - 1]);
    const double phase = phase_[i - 1] + fraction * (phase_[i] - phase_[i - 1]);
    return std::polar(magnitude, phase);
}

Waveform pulse_response(const Transfer& transfer, const Trapezoid& pulse, const IfftGrid& grid)
{
    if (!(grid.step > 0.0) || !(grid.duration > 0.0) || !(grid.fmax > 0.0))
        throw MeasError("IFFT step, duration and fmax must be positive");
    if (grid.fmax > transfer.fmax() * (1.0 + 1e-12))
        throw MeasError("fmax " + format_number(grid.fmax) + " Hz is above the data (" +
                        format_number(transfer.fmax()) + " Hz)");
    if (grid.fmax > 0.5 / grid.step)
        throw MeasError("step " + format_number(grid.step) + " s is too coarse for fmax " +
                        format_number(grid.fmax) + " Hz");
    if (pulse.width <= 0.0 || pulse.rise < 0.0 || pulse.rise > pulse.width)
        throw MeasError("pulse width must be positive and at least the rise time");

    std::size_t n = 2;
    while (static_cast<double>(n) * grid.step < grid.duration) n <<= 1;
    const double record = static_cast<double>(n) * grid.step;
    const double df = 1.0 / record;
    const double lead = record / 16.0;
    const double fmax = std::min(grid.fmax, transfer.fmax());

    // SPECTRUM
    Trapezoid shifted = pulse;
    shifted.start = lead;
    std::vector<std::complex<double>> data(n);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        const double f = static_cast<double>(k) * df;
        if (f > fmax) break;
        data[k] = transfer.at(f) * trapezoid_spectrum(shifted, f);
    }
    data[n / 2] = data[n / 2].real();
    data[0] = data[0].real();
    for (std::size_t k = 1; k < n / 2; ++k) data[n - k] = std::conj(data[k]);

    // INVERSE TRANSFORM
    fft(data, true);
    Waveform response;
    response.time.resize(n);
    response.value.resize(n);
    for (std::size_t i = 0; i < n; ++i) {
        response.time[i] = pulse.start - lead + static_cast<double>(i) * grid.step;
        response.value[i] = df * data[i].real();
    }
    return response;
}

Waveform waveform_response(const Transfer& transfer, const Waveform& input, const IfftGrid& grid)
{
    if (!(grid.step > 0.0) || !(grid.duration > 0.0) || !(grid.fmax > 0.0))
        throw MeasError("IFFT step, duration and fmax must be positive");
    if (grid.fmax > transfer.fmax() * (1.0 + 1e-12))
        throw MeasError("fmax " + format_number(grid.fmax) + " Hz is above the data (" +
                        format_number(transfer.fmax()) + " Hz)");
    if (grid.fmax > 0.5 / grid.step)
        throw MeasError("step " + format_number(grid.step) + " s is too coarse for fmax " +
                        format_number(grid.fmax) + " Hz");
    if (input.value.empty()) throw MeasError("the input waveform has no samples");

    std::size_t n = 2;
    while (static_cast<double>(n) * grid.step < grid.duration) n <<= 1;
    const std::size_t lead = n / 16;
    if (input.value.size() + lead > n)
        throw MeasError("the input is longer than the record (raise --duration)");
    const double df = 1.0 / (static_cast<double>(n) * grid.step);
    const double fmax = std::min(grid.fmax, transfer.fmax());

    // SPECTRUM
    std::vector<std::complex<double>> data(n);
    for (std::size_t i = 0; i < input.value.size(); ++i) data[lead + i] = input.value[i];
    fft(data, false);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        const double f = static_cast<double>(k) * df;
        data[k] = f > fmax ? 0.0 : data[k] * transfer.at(f);
    }
    data[n / 2] = data[n / 2].real();
    data[0] = data[0].real();
    for (std::size_t k = 1; k < n / 2; ++k) data[n - k] = std::conj(data[k]);

    // INVERSE TRANSFORM
    fft(data, true);
    Waveform response;
    response.time.resize(n);
    response.value.resize(n);
    const double start = input.time.front() - static_cast<double>(lead) * grid.step;
    for (std::size_t i = 0; i < n; ++i) {
        response.time[i] = start + static_cast<double>(i) * grid.step;
        response.value[i] = data[i].real() / static_cast<double>(n);
    }
    return response;
}

}  // namespace babrx
