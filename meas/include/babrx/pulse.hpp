#pragma once

#include <complex>
#include <vector>

namespace babrx {

struct Trapezoid {
    double amplitude;
    double width;  // between the 50 % points
    double rise;   // 0 to 100 %, equal to the fall time
    double start;  // foot of the rising edge
};

std::complex<double> trapezoid_spectrum(const Trapezoid& pulse, double frequency);

// Transfer function sampled on an increasing frequency grid, interpolated in magnitude and
// unwrapped phase. A grid without a DC point gets one from its lowest frequency.
class Transfer {
public:
    Transfer(const std::vector<double>& frequency, const std::vector<std::complex<double>>& value);

    std::complex<double> at(double frequency) const;
    double fmax() const { return frequency_.back(); }
    double largest_phase_step() const { return largest_phase_step_; }

private:
    std::vector<double> frequency_;
    std::vector<double> magnitude_;
    std::vector<double> phase_;
    double largest_phase_step_ = 0.0;
};

struct IfftGrid {
    double fmax;      // bins above are zero
    double step;      // output time step
    double duration;  // record length, rounded up to a power of two of steps
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Response to a trapezoid that starts at pulse.start. The record begins one sixteenth of its
// length before the pulse so that the band-limited pre-ringing is not wrapped to the end.
Waveform pulse_response(const Transfer& transfer, const Trapezoid& pulse, const IfftGrid& grid);

// Response to a waveform sampled at grid.step and zero outside its samples, on the same time base.
// The record begins one sixteenth of its length before the first sample.
Waveform waveform_response(const Transfer& transfer, const Waveform& input, const IfftGrid& grid);

}  // namespace babrx
