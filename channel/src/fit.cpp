#include "fit.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace trace {

namespace {

const double pi = 3.14159265358979323846;
const double mu0 = 1.25663706212e-6;

}  // namespace

std::vector<double> log_points(double low, double high, int per_decade)
{
    if (!(low > 0) || !(high > low) || per_decade < 1) throw std::runtime_error("fit: bad band");
    std::vector<double> points;
    for (int k = 0;; ++k) {
        const double f = low * std::pow(10.0, static_cast<double>(k) / per_decade);
        if (f >= high * (1 - 1e-9)) break;
        points.push_back(f);
    }
    points.push_back(high);
    return points;
}

std::vector<double> geometric(double first, double last, int count)
{
    std::vector<double> points;
    if (count == 1) return {first};
    for (int k = 0; k < count; ++k)
        points.push_back(first * std::pow(last / first, static_cast<double>(k) / (count - 1)));
    return points;
}

// Householder QR, column by column.
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs)
{
    const int m = static_cast<int>(rows.size());
    const int n = m ? static_cast<int>(rows[0].size()) : 0;
    if (m < n || n == 0) throw std::runtime_error("least squares: fewer rows than unknowns");
    for (int k = 0; k < n; ++k) {
        double norm = 0;
        for (int i = k; i < m; ++i) norm += rows[i][k] * rows[i][k];
        norm = std::sqrt(norm);
        if (norm == 0) throw std::runtime_error("least squares: dependent columns");
        const double alpha = rows[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (int i = k; i < m; ++i) v[i] = rows[i][k];
        v[k] -= alpha;
        double vv = 0;
        for (int i = k; i < m; ++i) vv += v[i] * v[i];
        for (int j = k; j < n; ++j) {
            double dot = 0;
            for (int i = k; i < m; ++i) dot += v[i] * rows[i][j];
            for (int i = k; i < m; ++i) rows[i][j] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (int i = k; i < m; ++i) dot += v[i] * rhs[i];
        for (int i = k; i < m; ++i) rhs[i] -= 2 * dot / vv * v[i];
    }
    std::vector<double> x(n);
    for (int k = n - 1; k >= 0; --k) {
        double sum = rhs[k];
        for (int j = k + 1; j < n; ++j) sum -= rows[k][j] * x[j];
        if (std::fabs(rows[k][k]) < 1e-12 * std::fabs(rows[0][0]))
            throw std::runtime_error("least squares: dependent columns");
        x[k] = sum / rows[k][k];
    }
    return x;
}

// SKIN EFFECT

double SkinTarget::roughness_factor(double frequency) const
{
    const double depth = std::sqrt(resistivity / (pi * frequency * mu0));
    const double ratio = roughness / depth;
    return 1.0 + 2.0 / pi * std::atan(1.4 * ratio * ratio);
}

std::complex<double> SkinTarget::impedance(double frequency) const
{
    const double skin = surface * std::sqrt(frequency) * roughness_factor(frequency);
    return {dc + skin, skin};
}

std::complex<double> SkinFit::impedance(double frequency) const
{
    std::complex<double> sum = dc;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        const std::complex<double> s(0.0, frequency / corners[k]);
        sum += resistance[k] * s / (1.0 + s);
    }
    return sum;
}

double SkinFit::inductance(int cell) const { return resistance[cell] / (2 * pi * corners[cell]); }

SkinFit fit_skin(double dc, const Impedance& target, const std::vector<double>& corners, const FitBand& band)
{
    // Each residual is relative to its target, so every frequency weighs the same.
    std::vector<std::vector<double>> rows;
    std::vector<double> rhs;
    for (double f : log_points(band.low, band.high, band.per_decade)) {
        const std::complex<double> wanted = target(f);
        std::vector<double> real_row, imag_row;
        for (double corner : corners) {
            const double x = f / corner;
            real_row.push_back(x * x / (1 + x * x) / wanted.real());
            imag_row.push_back(band.reactance_weight * x / (1 + x * x) / wanted.imag());
        }
        rows.push_back(real_row);
        rhs.push_back((wanted.real() - dc) / wanted.real());
        if (f >= band.reactance_low * (1 - 1e-12)) {
            rows.push_back(imag_row);
            rhs.push_back(band.reactance_weight);
        }
    }
    SkinFit fit;
    fit.dc = dc;
    fit.corners = corners;
    fit.resistance = least_squares(rows, rhs);
    for (double r : fit.resistance)
        if (!(r > 0)) throw std::runtime_error("skin fit: a cell came out with no positive resistance");
    return fit;
}

double skin_resistance_error(const SkinFit& fit, const Impedance& target, const FitBand& band)
{
    double worst = 0;
    for (double f : log_points(band.low, band.high, band.per_decade)) {
        const double wanted = target(f).real();
        worst = std::max(worst, std::fabs(fit.impedance(f).real() - wanted) / wanted);
    }
    return worst;
}

double skin_reactance_error(const SkinFit& fit, const Impedance& target, const FitBand& band)
{
    double worst = 0;
    for (double f : log_points(band.reactance_low, band.high, band.per_decade)) {
        const double wanted = target(f).imag();
        worst = std::max(worst, std::fabs(fit.impedance(f).imag() - wanted) / wanted);
    }
    return worst;
}

// DIELECTRIC LOSS

double FilmFit::capacitance(int branch) const
{
    return conductance[branch] / (2 * pi * relaxations[branch]);
}

double FilmFit::conductance_at(double frequency) const
{
    double sum = 0;
    for (std::size_t k = 0; k < relaxations.size(); ++k) {
        const double x = frequency / relaxations[k];
        sum += conductance[k] * x * x / (1 + x * x);
    }
    return sum;
}

double FilmFit::capacitance_at(double frequency) const
{
    double sum = 0;
    for (std::size_t k = 0; k < relaxations.size(); ++k) {
        const double x = frequency / relaxations[k];
        sum += capacitance(static_cast<int>(k)) / (1 + x * x);
    }
    return sum;
}

FilmFit fit_film(const Conductance& target, const std::vector<double>& relaxations, const FitBand& band)
{
    std::vector<std::vector<double>> rows;
    std::vector<double> rhs;
    for (double f : log_points(band.low, band.high, band.per_decade)) {
        const double wanted = target(f);
        std::vector<double> row;
        for (double relaxation : relaxations) {
            const double x = f / relaxation;
            row.push_back(x * x / (1 + x * x) / wanted);
        }
        rows.push_back(row);
        rhs.push_back(1.0);
    }
    FilmFit fit;
    fit.relaxations = relaxations;
    fit.conductance = least_squares(rows, rhs);
    for (double g : fit.conductance)
        if (!(g > 0)) throw std::runtime_error("film fit: a branch came out with no positive conductance");
    return fit;
}

double film_error(const FilmFit& fit, const Conductance& target, const FitBand& band)
{
    double worst = 0;
    for (double f : log_points(band.low, band.high, band.per_decade)) {
        const double wanted = target(f);
        worst = std::max(worst, std::fabs(fit.conductance_at(f) - wanted) / wanted);
    }
    return worst;
}

}  // namespace trace
