#include "field.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace trace {

namespace {

const double eps0 = 8.8541878128e-12;
const double mu0 = 1.25663706212e-6;

int steps(double length, double grid)
{
    const double count = length / grid;
    const double whole = std::round(count);
    if (std::fabs(count - whole) > 1e-6)
        throw std::runtime_error("field: a dimension is not a whole number of grid steps");
    return static_cast<int>(whole);
}

// Symmetric positive band matrix, factored in place as L L^T.
struct Band {
    int size;
    int width;
    std::vector<double> lower;  // lower[i * (width + 1) + d] = A(i, i - d)

    Band(int n, int w) : size(n), width(w), lower(static_cast<std::size_t>(n) * (w + 1), 0.0) {}
    double& at(int row, int column) { return lower[row * (width + 1) + (row - column)]; }

    void factor()
    {
        for (int i = 0; i < size; ++i) {
            const int start = std::max(0, i - width);
            for (int j = start; j <= i; ++j) {
                double sum = at(i, j);
                const int from = std::max(start, j - width);
                for (int k = from; k < j; ++k) sum -= at(i, k) * at(j, k);
                if (j == i) {
                    if (!(sum > 0)) throw std::runtime_error("field: matrix is not positive definite");
                    at(i, i) = std::sqrt(sum);
                } else {
                    at(i, j) = sum / at(j, j);
                }
            }
        }
    }

    std::vector<double> solve(std::vector<double> x)
    {
        for (int i = 0; i < size; ++i) {
            for (int k = std::max(0, i - width); k < i; ++k) x[i] -= at(i, k) * x[k];
            x[i] /= at(i, i);
        }
        for (int i = size - 1; i >= 0; --i) {
            x[i] /= at(i, i);
            for (int k = std::max(0, i - width); k < i; ++k) x[k] -= at(i, k) * x[i];
        }
        return x;
    }
};

struct Grid {
    int columns;  // nodes across
    int rows;     // nodes up
    std::vector<double> permittivity;  // per cell
    std::vector<double> tangent;       // per cell
    std::vector<int> owner;            // per node: -2 plane, -1 free, else conductor index

    int node(int i, int j) const { return i * rows + j; }
    int cell(int i, int j) const { return i * (rows - 1) + j; }

    // Coupling of the edge to the right of node (i, j) and of the edge above it, per unit eps0.
    double right(const std::vector<double>& weight, int i, int j) const
    {
        double sum = 0;
        if (j > 0) sum += weight[cell(i, j - 1)];
        if (j < rows - 1) sum += weight[cell(i, j)];
        return 0.5 * sum;
    }
    double up(const std::vector<double>& weight, int i, int j) const
    {
        double sum = 0;
        if (i > 0) sum += weight[cell(i - 1, j)];
        if (i < columns - 1) sum += weight[cell(i, j)];
        return 0.5 * sum;
    }
};

Grid build_grid(const CrossSection& section)
{
    Grid grid;
    grid.columns = steps(section.width, section.grid) + 1;
    double height = 0;
    for (const Layer& layer : section.layers) height += layer.thickness;
    grid.rows = steps(height, section.grid) + 1;
    if (grid.columns < 2 || grid.rows < 3) throw std::runtime_error("field: cross-section too small");

    const int cells_up = grid.rows - 1;
    grid.permittivity.assign(static_cast<std::size_t>(grid.columns - 1) * cells_up, 0.0);
    grid.tangent.assign(grid.permittivity.size(), 0.0);
    std::vector<double> dk(cells_up), df(cells_up);
    int row = 0;
    for (const Layer& layer : section.layers) {
        const int count = steps(layer.thickness, section.grid);
        for (int k = 0; k < count; ++k, ++row) {
            dk[row] = layer.dk;
            df[row] = layer.df;
        }
    }
    for (int i = 0; i < grid.columns - 1; ++i)
        for (int j = 0; j < cells_up; ++j) {
            grid.permittivity[grid.cell(i, j)] = dk[j];
            grid.tangent[grid.cell(i, j)] = dk[j] * df[j];
        }

    grid.owner.assign(static_cast<std::size_t>(grid.columns) * grid.rows, -1);
    for (int i = 0; i < grid.columns; ++i) {
        grid.owner[grid.node(i, 0)] = -2;
        grid.owner[grid.node(i, grid.rows - 1)] = -2;
    }
    for (std::size_t c = 0; c < section.conductors.size(); ++c) {
        const Conductor& conductor = section.conductors[c];
        const int left = steps(conductor.left, section.grid);
        const int right = steps(conductor.right, section.grid);
        const int bottom = steps(conductor.bottom, section.grid);
        const int top = steps(conductor.top, section.grid);
        if (left < 0 || right >= grid.columns || left > right || bottom < 1 || top >= grid.rows - 1 ||
            bottom > top)
            throw std::runtime_error("field: conductor outside the space between the planes");
        for (int i = left; i <= right; ++i)
            for (int j = bottom; j <= top; ++j) {
                if (grid.owner[grid.node(i, j)] != -1)
                    throw std::runtime_error("field: conductors overlap");
                grid.owner[grid.node(i, j)] = static_cast<int>(c);
            }
    }
    return grid;
}

}  // namespace

Matrix inverse(const Matrix& matrix)
{
    const int n = matrix.size;
    Matrix work = matrix;
    Matrix result(n);
    for (int i = 0; i < n; ++i) result(i, i) = 1.0;
    for (int column = 0; column < n; ++column) {
        int pivot = column;
        for (int row = column + 1; row < n; ++row)
            if (std::fabs(work(row, column)) > std::fabs(work(pivot, column))) pivot = row;
        if (work(pivot, column) == 0.0) throw std::runtime_error("inverse: singular matrix");
        for (int k = 0; k < n; ++k) {
            std::swap(work(column, k), work(pivot, k));
            std::swap(result(column, k), result(pivot, k));
        }
        const double scale = work(column, column);
        for (int k = 0; k < n; ++k) {
            work(column, k) /= scale;
            result(column, k) /= scale;
        }
        for (int row = 0; row < n; ++row) {
            if (row == column) continue;
            const double factor = work(row, column);
            for (int k = 0; k < n; ++k) {
                work(row, k) -= factor * work(column, k);
                result(row, k) -= factor * result(column, k);
            }
        }
    }
    return result;
}

FieldSolution solve_field(const CrossSection& section)
{
    const Grid grid = build_grid(section);
    const int nodes = grid.columns * grid.rows;
    const int count = static_cast<int>(section.conductors.size());
    const std::vector<double>& eps = grid.permittivity;

    // SYSTEM
    // Fixed nodes keep an identity row, so the band stays one column of nodes wide.
    Band band(nodes, grid.rows);
    for (int i = 0; i < grid.columns; ++i)
        for (int j = 0; j < grid.rows; ++j) {
            const int a = grid.node(i, j);
            if (grid.owner[a] != -1) {
                band.at(a, a) = 1.0;
                continue;
            }
            double diagonal = 0;
            auto link = [&](int b, double weight) {
                diagonal += weight;
                if (grid.owner[b] == -1 && b < a) band.at(a, b) = -weight;
            };
            if (i > 0) link(grid.node(i - 1, j), grid.right(eps, i - 1, j));
            if (i < grid.columns - 1) link(grid.node(i + 1, j), grid.right(eps, i, j));
            link(grid.node(i, j - 1), grid.up(eps, i, j - 1));
            link(grid.node(i, j + 1), grid.up(eps, i, j));
            band.at(a, a) = diagonal;
        }
    band.factor();

    // POTENTIALS
    std::vector<std::vector<double>> potential;
    for (int excited = 0; excited < count; ++excited) {
        std::vector<double> rhs(nodes, 0.0);
        for (int i = 0; i < grid.columns; ++i)
            for (int j = 0; j < grid.rows; ++j) {
                const int a = grid.node(i, j);
                if (grid.owner[a] == excited) {
                    rhs[a] = 1.0;
                    continue;
                }
                if (grid.owner[a] != -1) continue;
                auto drive = [&](int b, double weight) {
                    if (grid.owner[b] == excited) rhs[a] += weight;
                };
                if (i > 0) drive(grid.node(i - 1, j), grid.right(eps, i - 1, j));
                if (i < grid.columns - 1) drive(grid.node(i + 1, j), grid.right(eps, i, j));
                drive(grid.node(i, j - 1), grid.up(eps, i, j - 1));
                drive(grid.node(i, j + 1), grid.up(eps, i, j));
            }
        potential.push_back(band.solve(rhs));
    }

    // CHARGES AND LOSS
    // Charge is the flux out of each conductor. Loss is the field energy weighted by tan(delta).
    FieldSolution solution{Matrix(count), Matrix(count)};
    auto edge = [&](int a, int b, double weight, double lossy) {
        for (int m = 0; m < count; ++m) {
            const double drop_m = potential[m][a] - potential[m][b];
            if (grid.owner[a] >= 0 && grid.owner[b] != grid.owner[a])
                solution.capacitance(grid.owner[a], m) += eps0 * weight * drop_m;
            if (grid.owner[b] >= 0 && grid.owner[a] != grid.owner[b])
                solution.capacitance(grid.owner[b], m) -= eps0 * weight * drop_m;
            for (int n = 0; n < count; ++n)
                solution.loss(m, n) += eps0 * lossy * drop_m * (potential[n][a] - potential[n][b]);
        }
    };
    for (int i = 0; i < grid.columns; ++i)
        for (int j = 0; j < grid.rows; ++j) {
            const int a = grid.node(i, j);
            if (i < grid.columns - 1)
                edge(a, grid.node(i + 1, j), grid.right(eps, i, j), grid.right(grid.tangent, i, j));
            if (j < grid.rows - 1)
                edge(a, grid.node(i, j + 1), grid.up(eps, i, j), grid.up(grid.tangent, i, j));
        }
    return solution;
}

CrossSection vacuum(CrossSection section)
{
    for (Layer& layer : section.layers) {
        layer.dk = 1.0;
        layer.df = 0.0;
    }
    return section;
}

Matrix inductance(const FieldSolution& empty)
{
    Matrix result = inverse(empty.capacitance);
    for (double& value : result.values) value *= mu0 * eps0;
    return result;
}

}  // namespace trace
