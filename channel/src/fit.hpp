#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace trace {

// Points per_decade to a decade from low, and high itself.
std::vector<double> log_points(double low, double high, int per_decade);

// count points in a geometric series from first to last.
std::vector<double> geometric(double first, double last, int count);

// Least squares solution of rows * x = rhs.
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs);

// Rdc + Rs (1 + j) sqrt(f) K(f) per metre, with K(f) the Hammerstad roughness factor.
struct SkinTarget {
    double dc;          // ohm/m
    double surface;     // ohm/m per sqrt(Hz)
    double roughness;   // m rms
    double resistivity; // ohm m

    double roughness_factor(double frequency) const;
    std::complex<double> impedance(double frequency) const;
};

// Series DC resistor and R||L cells with fixed corners.
struct SkinFit {
    double dc = 0;                   // ohm/m
    std::vector<double> corners;     // Hz
    std::vector<double> resistance;  // ohm/m of each cell

    std::complex<double> impedance(double frequency) const;
    double inductance(int cell) const;  // H/m
};

struct FitBand {
    double low;            // Hz
    double high;           // Hz
    double reactance_low;  // Hz, skin fit only
    double reactance_weight;  // against the resistance, skin fit only
    int per_decade;
};

using Impedance = std::function<std::complex<double>(double)>;
using Conductance = std::function<double(double)>;

// The cell resistances are fitted, with the DC resistance held.
SkinFit fit_skin(double dc, const Impedance& target, const std::vector<double>& corners, const FitBand& band);

// Largest relative error of the resistance over the band.
double skin_resistance_error(const SkinFit& fit, const Impedance& target, const FitBand& band);

// Largest relative error of the reactance from reactance_low to high.
double skin_reactance_error(const SkinFit& fit, const Impedance& target, const FitBand& band);

// Series R-C branches to ground.
struct FilmFit {
    std::vector<double> relaxations;  // Hz
    std::vector<double> conductance;  // S/m of each branch, 1/R

    double capacitance(int branch) const;  // F/m
    double conductance_at(double frequency) const;
    double capacitance_at(double frequency) const;  // effective shunt C of all branches
};

FilmFit fit_film(const Conductance& target, const std::vector<double>& relaxations, const FitBand& band);

// Largest relative error of the conductance over the band.
double film_error(const FilmFit& fit, const Conductance& target, const FitBand& band);

}  // namespace trace
