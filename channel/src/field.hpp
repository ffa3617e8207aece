#pragma once

#include <vector>

namespace trace {

// Square matrix, row major.
struct Matrix {
    int size = 0;
    std::vector<double> values;

    explicit Matrix(int n = 0) : size(n), values(static_cast<std::size_t>(n) * n, 0.0) {}
    double& operator()(int row, int column) { return values[row * size + column]; }
    double operator()(int row, int column) const { return values[row * size + column]; }
};

Matrix inverse(const Matrix& matrix);

struct Layer {
    double thickness;  // um
    double dk;
    double df;
};

struct Conductor {
    double left, right, bottom, top;  // um
};

// Grounded planes at the bottom and top of the layers, and zero-flux side walls at x = 0 and x = width.
struct CrossSection {
    double width = 0;  // um
    double grid = 0;   // um
    std::vector<Layer> layers;
    std::vector<Conductor> conductors;
};

struct FieldSolution {
    Matrix capacitance;  // Maxwell, F/m
    Matrix loss;         // sum of C tan(delta) over the films, F/m
};

FieldSolution solve_field(const CrossSection& section);
CrossSection vacuum(CrossSection section);

// External inductance from the solution without dielectric, H/m.
Matrix inductance(const FieldSolution& empty);

}  // namespace trace
