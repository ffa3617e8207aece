#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "field.hpp"
#include "fit.hpp"
#include "stack.hpp"

namespace trace {

const int lines = 3;

CrossSection cross_section(const Stack& stack);

struct LineModel {
    Stack stack;
    FieldSolution films;
    FieldSolution empty;
    Matrix inductance;            // external, H/m
    std::vector<double> ground;   // C to the planes, outer-to-outer C included, F/m
    std::vector<double> shunt;    // ground less the film branches at the match frequency, F/m
    SkinTarget skin_target;
    SkinFit skin;
    double skin_error = 0;
    double reactance_error = 0;
    std::vector<FilmFit> film;
    std::vector<double> film_errors;
};

LineModel build_model(const Stack& stack);

// SPICE value with a scale suffix and five significant digits.
std::string spice_number(double value);

void write_netlist(const LineModel& model, std::ostream& out);
void write_summary(const LineModel& model, std::ostream& out);

}  // namespace trace
