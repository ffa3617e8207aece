#pragma once

#include <istream>
#include <stdexcept>
#include <string>

namespace trace {

struct StackError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Stack {
    // CROSS-SECTION, um
    double line_width = 0;
    double line_thickness = 0;
    double line_gap = 0;
    double lower_film = 0;
    double upper_film = 0;  // above the line top
    double lower_dk = 0;
    double lower_df = 0;
    double upper_dk = 0;
    double upper_df = 0;

    // COPPER
    double resistivity = 0;  // ohm m
    double roughness = 0;    // um rms
    double edge_factor = 0;

    // LENGTH AND LADDER
    double length_mm = 0;
    int sections = 0;
    int sections_per_network = 0;

    // FIELD SOLUTION
    double grid = 0;
    double side_margin = 0;

    // SKIN FIT, GHz
    double skin_first = 0;
    double skin_last = 0;
    int skin_cells = 0;
    double skin_low = 0;
    double skin_high = 0;
    double skin_reactance_low = 0;
    double skin_reactance_weight = 0;

    // DIELECTRIC FIT, GHz
    double film_first = 0;
    double film_last = 0;
    int film_branches = 0;
    double film_low = 0;
    double film_high = 0;
    double film_match = 0;

    int points_per_decade = 0;
};

Stack parse_stack(std::istream& in, const std::string& name);
Stack read_stack(const std::string& path);

}  // namespace trace
