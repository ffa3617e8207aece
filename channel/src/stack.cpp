#include "stack.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

namespace trace {

namespace {

struct Key {
    const char* name;
    int count;
    bool whole;
    double low;
    double high;
};

// Width, Dk, Df and length are held to the ranges allowed for the package trace.
const Key keys[] = {
    {"line_width_um", 1, false, 5.0, 15.0},
    {"line_thickness_um", 1, false, 1.0, 30.0},
    {"line_gap_um", 1, false, 2.0, 200.0},
    {"lower_film_um", 1, false, 1.0, 200.0},
    {"upper_film_um", 1, false, 1.0, 200.0},
    {"lower_film_dk", 1, false, 3.0, 3.5},
    {"lower_film_df", 1, false, 0.005, 0.02},
    {"upper_film_dk", 1, false, 3.0, 3.5},
    {"upper_film_df", 1, false, 0.005, 0.02},
    {"copper_resistivity_ohm_m", 1, false, 1.0e-8, 5.0e-8},
    {"roughness_rms_um", 1, false, 0.0, 5.0},
    {"edge_factor", 1, false, 1.0, 3.0},
    {"length_mm", 1, false, 10.0, 50.0},
    {"sections", 1, true, 4.0, 1000.0},
    {"sections_per_network", 1, true, 1.0, 100.0},
    {"grid_um", 1, false, 0.05, 5.0},
    {"side_margin_um", 1, false, 5.0, 1000.0},
    {"skin_corners_ghz", 2, false, 1e-3, 1e3},
    {"skin_cells", 1, true, 2.0, 20.0},
    {"skin_band_ghz", 2, false, 1e-3, 1e3},
    {"skin_reactance_from_ghz", 1, false, 1e-3, 1e3},
    {"skin_reactance_weight", 1, false, 0.01, 1.0},
    {"film_relaxations_ghz", 2, false, 1e-3, 1e3},
    {"film_branches", 1, true, 1.0, 20.0},
    {"film_band_ghz", 2, false, 1e-3, 1e3},
    {"film_match_ghz", 1, false, 1e-3, 1e3},
    {"points_per_decade", 1, true, 5.0, 1000.0},
};

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_double(const std::string& text, double& value)
{
    if (text.empty()) return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

const Key* find_key(const std::string& name)
{
    for (const Key& key : keys)
        if (name == key.name) return &key;
    return nullptr;
}

void check_multiple(double value, double grid, const char* what)
{
    const double steps = value / grid;
    if (std::fabs(steps - std::round(steps)) > 1e-6)
        throw StackError(std::string(what) + " is not a whole number of grid steps");
}

}  // namespace

Stack parse_stack(std::istream& in, const std::string& name)
{
    std::map<std::string, std::vector<double>> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = name + ":" + std::to_string(number) + ": ";
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos) throw StackError(where + "expected key = value");
        const std::string key_name = trim(text.substr(0, equals));
        const Key* key = find_key(key_name);
        if (!key) throw StackError(where + "unknown key '" + key_name + "'");
        if (values.count(key_name)) throw StackError(where + "repeated key '" + key_name + "'");

        std::istringstream fields(text.substr(equals + 1));
        std::vector<double> numbers;
        std::string field;
        while (fields >> field) {
            double value = 0;
            if (!parse_double(field, value))
                throw StackError(where + "'" + field + "' is not a number");
            if (key->whole && value != std::floor(value))
                throw StackError(where + key_name + " must be a whole number");
            if (value < key->low || value > key->high) {
                std::ostringstream range;
                range << where << key_name << " = " << field << " is outside " << key->low << " to "
                      << key->high;
                throw StackError(range.str());
            }
            numbers.push_back(value);
        }
        if (static_cast<int>(numbers.size()) != key->count)
            throw StackError(where + key_name + " takes " + std::to_string(key->count) +
                             " value" + (key->count == 1 ? "" : "s"));
        values[key_name] = numbers;
    }
    for (const Key& key : keys)
        if (!values.count(key.name)) throw StackError(name + ": missing key '" + key.name + "'");

    auto one = [&](const char* key) { return values[key][0]; };
    auto first = [&](const char* key) { return values[key][0]; };
    auto second = [&](const char* key) { return values[key][1]; };

    Stack stack;
    stack.line_width = one("line_width_um");
    stack.line_thickness = one("line_thickness_um");
    stack.line_gap = one("line_gap_um");
    stack.lower_film = one("lower_film_um");
    stack.upper_film = one("upper_film_um");
    stack.lower_dk = one("lower_film_dk");
    stack.lower_df = one("lower_film_df");
    stack.upper_dk = one("upper_film_dk");
    stack.upper_df = one("upper_film_df");
    stack.resistivity = one("copper_resistivity_ohm_m");
    stack.roughness = one("roughness_rms_um");
    stack.edge_factor = one("edge_factor");
    stack.length_mm = one("length_mm");
    stack.sections = static_cast<int>(one("sections"));
    stack.sections_per_network = static_cast<int>(one("sections_per_network"));
    stack.grid = one("grid_um");
    stack.side_margin = one("side_margin_um");
    stack.skin_first = first("skin_corners_ghz");
    stack.skin_last = second("skin_corners_ghz");
    stack.skin_cells = static_cast<int>(one("skin_cells"));
    stack.skin_low = first("skin_band_ghz");
    stack.skin_high = second("skin_band_ghz");
    stack.skin_reactance_low = one("skin_reactance_from_ghz");
    stack.skin_reactance_weight = one("skin_reactance_weight");
    stack.film_first = first("film_relaxations_ghz");
    stack.film_last = second("film_relaxations_ghz");
    stack.film_branches = static_cast<int>(one("film_branches"));
    stack.film_low = first("film_band_ghz");
    stack.film_high = second("film_band_ghz");
    stack.film_match = one("film_match_ghz");
    stack.points_per_decade = static_cast<int>(one("points_per_decade"));

    // CONSISTENCY
    if (stack.sections % stack.sections_per_network != 0)
        throw StackError(name + ": sections is not a multiple of sections_per_network");
    if (!(stack.skin_first < stack.skin_last) || !(stack.skin_low < stack.skin_high) ||
        !(stack.film_first < stack.film_last) || !(stack.film_low < stack.film_high))
        throw StackError(name + ": a frequency pair does not rise");
    if (stack.skin_reactance_low >= stack.skin_high)
        throw StackError(name + ": skin_reactance_from_ghz is above the skin band");
    const char* dimensions[] = {"line_width_um", "line_thickness_um", "line_gap_um",
                                "lower_film_um", "upper_film_um", "side_margin_um"};
    for (const char* key : dimensions) check_multiple(one(key), stack.grid, key);
    return stack;
}

Stack read_stack(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw StackError(path + ": cannot open");
    return parse_stack(in, path);
}

}  // namespace trace
