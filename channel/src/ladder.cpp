#include "ladder.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace trace {

namespace {

const double pi = 3.14159265358979323846;
const double giga = 1e9;

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string millimetres(double metres) { return format("%.3g", metres * 1e3) + " mm"; }

std::string node(char kind, int line, int section, int sections)
{
    if (section == 0) return "near" + std::to_string(line);
    if (section == sections) return "far" + std::to_string(line);
    return std::string(1, kind) + std::to_string(line) + "_" + std::to_string(section);
}

void element(std::ostream& out, const std::string& name, const std::string& a, const std::string& b,
             const std::string& value, const std::string& reason)
{
    out << name << " " << a << " " << b << " " << value << " ; " << reason << "\n";
}

}  // namespace

CrossSection cross_section(const Stack& stack)
{
    CrossSection section;
    section.grid = stack.grid;
    section.width = 2 * stack.side_margin + lines * stack.line_width + (lines - 1) * stack.line_gap;
    section.layers.push_back({stack.lower_film, stack.lower_dk, stack.lower_df});
    section.layers.push_back({stack.line_thickness + stack.upper_film, stack.upper_dk, stack.upper_df});
    for (int line = 0; line < lines; ++line) {
        const double left = stack.side_margin + line * (stack.line_width + stack.line_gap);
        section.conductors.push_back(
            {left, left + stack.line_width, stack.lower_film, stack.lower_film + stack.line_thickness});
    }
    return section;
}

LineModel build_model(const Stack& stack)
{
    LineModel model;
    model.stack = stack;
    const CrossSection section = cross_section(stack);
    model.films = solve_field(section);
    model.empty = solve_field(vacuum(section));
    model.inductance = inductance(model.empty);

    // CAPACITANCE TO THE PLANES
    // The outer-to-outer C is put to the planes, so each line keeps its Maxwell self C.
    const Matrix& c = model.films.capacitance;
    const double coupling01 = -0.5 * (c(0, 1) + c(1, 0));
    const double coupling12 = -0.5 * (c(1, 2) + c(2, 1));
    model.ground = {c(0, 0) - coupling01, c(1, 1) - coupling01 - coupling12, c(2, 2) - coupling12};

    // SKIN EFFECT
    const double perimeter = 2e-6 * (stack.line_width + stack.line_thickness);
    model.skin_target.dc = stack.resistivity / (stack.line_width * stack.line_thickness * 1e-12);
    model.skin_target.surface =
        stack.edge_factor * std::sqrt(pi * 1.25663706212e-6 * stack.resistivity) / perimeter;
    model.skin_target.roughness = stack.roughness * 1e-6;
    model.skin_target.resistivity = stack.resistivity;
    const FitBand skin_band{stack.skin_low * giga, stack.skin_high * giga,
                            stack.skin_reactance_low * giga, stack.skin_reactance_weight,
                            stack.points_per_decade};
    const SkinTarget& target = model.skin_target;
    const Impedance skin = [&target](double f) { return target.impedance(f); };
    model.skin = fit_skin(target.dc, skin,
                          geometric(stack.skin_first * giga, stack.skin_last * giga, stack.skin_cells),
                          skin_band);
    model.skin_error = skin_resistance_error(model.skin, skin, skin_band);
    model.reactance_error = skin_reactance_error(model.skin, skin, skin_band);

    // DIELECTRIC LOSS
    const FitBand film_band{stack.film_low * giga, stack.film_high * giga, 0, 0, stack.points_per_decade};
    const std::vector<double> relaxations =
        geometric(stack.film_first * giga, stack.film_last * giga, stack.film_branches);
    for (int line = 0; line < lines; ++line) {
        const double loss = model.films.loss(line, line);
        const Conductance conductance = [loss](double f) { return 2 * pi * f * loss; };
        model.film.push_back(fit_film(conductance, relaxations, film_band));
        model.film_errors.push_back(film_error(model.film.back(), conductance, film_band));
        const double shunt = model.ground[line] - model.film.back().capacitance_at(stack.film_match * giga);
        if (!(shunt > 0)) throw std::runtime_error("ladder: film branches exceed the line capacitance");
        model.shunt.push_back(shunt);
    }
    return model;
}

std::string spice_number(double value)
{
    if (!(value > 0) || !std::isfinite(value)) throw std::runtime_error("netlist: value is not positive");
    static const char* suffixes[] = {"f", "p", "n", "u", "m", "", "k", "meg", "g"};
    int power = static_cast<int>(std::floor(std::log10(value) / 3.0));
    if (power < -5 || power > 3) throw std::runtime_error("netlist: value out of range");
    for (;;) {
        const double mantissa = value / std::pow(10.0, 3 * power);
        const int whole_digits = mantissa >= 100 ? 3 : mantissa >= 10 ? 2 : 1;
        char text[32];
        std::snprintf(text, sizeof text, "%.*f", 5 - whole_digits, mantissa);
        std::string digits = text;
        // Rounding can carry into a fourth whole digit, then the next suffix is used.
        if (std::stod(digits) >= 1000.0 && power < 3) {
            ++power;
            continue;
        }
        if (digits.find('.') != std::string::npos) {
            while (digits.back() == '0') digits.pop_back();
            if (digits.back() == '.') digits.pop_back();
        }
        return digits + suffixes[power + 5];
    }
}

void write_netlist(const LineModel& model, std::ostream& out)
{
    const Stack& stack = model.stack;
    const int sections = stack.sections;
    const int per = stack.sections_per_network;
    const double section_length = stack.length_mm * 1e-3 / sections;
    const double network_length = section_length * per;
    const Matrix& l = model.inductance;
    const Matrix& c = model.films.capacitance;
    const double coupling[2] = {-0.5 * (c(0, 1) + c(1, 0)), -0.5 * (c(1, 2) + c(2, 1))};

    const std::string copper = format("%g", stack.line_width) + " x " + format("%g", stack.line_thickness);
    const std::string line_reason = millimetres(section_length) + " of line, ";
    const std::string ground_reason = " to the planes, less the film branches";
    const std::string mutual_reason = " between adjacent lines";

    out << "* Generated by babrx-trace from channel/stack.txt. Regenerate it with make trace-netlist "
           "rather than editing it.\n";
    out << ".subckt trace near0 near1 near2 far0 far1 far2\n";
    out << "* The trace belongs to the package and is the same at every die corner, so its R and C "
           "carry no res_scale or cap_scale.\n";

    auto shunt = [&](int section, double fraction) {
        const double length = section_length * fraction;
        for (int line = 0; line < lines; ++line)
            element(out, "Cg" + std::to_string(line) + "_" + std::to_string(section),
                    node('c', line, section, sections), "0", spice_number(model.shunt[line] * length),
                    millimetres(length) + ground_reason);
        for (int pair = 0; pair < 2; ++pair)
            element(out, "Cm" + std::to_string(pair) + std::to_string(pair + 1) + "_" + std::to_string(section),
                    node('c', pair, section, sections), node('c', pair + 1, section, sections),
                    spice_number(coupling[pair] * length), millimetres(length) + mutual_reason);
    };

    for (int block = 1; block <= sections / per; ++block) {
        const int first = per * (block - 1) + 1;
        const int last = per * block;
        out << "\n* SECTIONS " << first << " TO " << last << "\n";
        const std::string tag = "_" + std::to_string(block);

        // SKIN CHAIN
        for (int line = 0; line < lines; ++line) {
            const std::string id = std::to_string(line);
            auto chain = [&](int cell) { return "k" + id + tag + "_" + std::to_string(cell); };
            element(out, "Rdc" + id + tag, node('c', line, first - 1, sections), chain(0),
                    spice_number(model.skin.dc * network_length),
                    "DC resistance of " + millimetres(network_length) + " of " + copper + " um copper");
            for (int cell = 0; cell < static_cast<int>(model.skin.corners.size()); ++cell) {
                const std::string name = std::to_string(cell + 1) + "_" + id + tag;
                const std::string reason =
                    "skin branch, corner " + format("%.3g", model.skin.corners[cell] / giga) + " GHz";
                element(out, "Rskin" + name, chain(cell), chain(cell + 1),
                        spice_number(model.skin.resistance[cell] * network_length), reason);
                element(out, "Lskin" + name, chain(cell), chain(cell + 1),
                        spice_number(model.skin.inductance(cell) * network_length), reason);
            }
        }

        // SECTIONS
        for (int section = first; section <= last; ++section) {
            const std::string s = "_" + std::to_string(section);
            for (int line = 0; line < lines; ++line) {
                const std::string from = section == first
                                             ? "k" + std::to_string(line) + tag + "_" +
                                                   std::to_string(model.skin.corners.size())
                                             : node('c', line, section - 1, sections);
                const double delay = std::sqrt(l(line, line) * c(line, line)) * section_length;
                element(out, "L" + std::to_string(line) + s, from, node('c', line, section, sections),
                        spice_number(l(line, line) * section_length),
                        line_reason + format("%.2g", delay * 1e12) + " ps a section");
            }
            const int pairs[3][2] = {{0, 1}, {1, 2}, {0, 2}};
            for (const auto& pair : pairs) {
                const int a = pair[0];
                const int b = pair[1];
                const double k = l(a, b) / std::sqrt(l(a, a) * l(b, b));
                element(out, "K" + std::to_string(a) + std::to_string(b) + s,
                        "L" + std::to_string(a) + s, "L" + std::to_string(b) + s, format("%.4f", k),
                        b - a == 1 ? "inductive coupling, adjacent lines" : "inductive coupling, outer lines");
            }
            if (section == 1) shunt(0, 0.5);
            shunt(section, section == sections ? 0.5 : 1.0);
        }

        // FILM BRANCHES
        const int tap = per * (block - 1) + per / 2;
        for (int line = 0; line < lines; ++line) {
            const FilmFit& film = model.film[line];
            for (int branch = 0; branch < static_cast<int>(film.relaxations.size()); ++branch) {
                const std::string name = std::to_string(branch + 1) + "_" + std::to_string(line) + tag;
                const std::string inner = "d" + std::to_string(line) + tag + "_" + std::to_string(branch + 1);
                const std::string reason =
                    "film loss, relaxation at " + format("%.3g", film.relaxations[branch] / giga) + " GHz";
                element(out, "Rfilm" + name, node('c', line, tap, sections), inner,
                        spice_number(1.0 / (film.conductance[branch] * network_length)), reason);
                element(out, "Cfilm" + name, inner, "0", spice_number(film.capacitance(branch) * network_length),
                        reason);
            }
        }
    }
    out << "\n.ends\n";
}

void write_summary(const LineModel& model, std::ostream& out)
{
    const Matrix& l = model.inductance;
    const Matrix& c = model.films.capacitance;
    const double match = model.stack.film_match * giga;
    const double length = model.stack.length_mm * 1e-3;
    const std::complex<double> skin = model.skin.impedance(match);
    const double internal = skin.imag() / (2 * pi * match);
    auto line = [&](const char* name, const char* pattern, double value) {
        out << name << " = " << format(pattern, value) << "\n";
    };

    line("l11_nh_per_m", "%.2f", l(1, 1) * 1e9);
    line("l00_nh_per_m", "%.2f", l(0, 0) * 1e9);
    line("l01_nh_per_m", "%.2f", l(0, 1) * 1e9);
    line("l02_nh_per_m", "%.3f", l(0, 2) * 1e9);
    line("c11_pf_per_m", "%.2f", c(1, 1) * 1e12);
    line("c00_pf_per_m", "%.2f", c(0, 0) * 1e12);
    line("c01_pf_per_m", "%.2f", -c(0, 1) * 1e12);
    line("c02_pf_per_m", "%.3f", -c(0, 2) * 1e12);
    line("inductive_coupling", "%.4f", l(0, 1) / std::sqrt(l(0, 0) * l(1, 1)));
    line("capacitive_coupling", "%.4f", -c(0, 1) / std::sqrt(c(0, 0) * c(1, 1)));
    line("effective_dk", "%.3f", c(1, 1) / model.empty.capacitance(1, 1));
    line("effective_df", "%.4f", model.films.loss(1, 1) / c(1, 1));
    line("rdc_ohm_per_m", "%.1f", model.skin.dc);
    line("rdc_ohm", "%.3f", model.skin.dc * length);
    line("r_match_ohm_per_m", "%.1f", skin.real());
    line("internal_l_match_nh_per_m", "%.2f", internal * 1e9);
    line("z_external_ohm", "%.2f", std::sqrt(l(1, 1) / c(1, 1)));
    line("z_match_ohm", "%.2f", std::sqrt((l(1, 1) + internal) / c(1, 1)));
    line("delay_external_ps_per_mm", "%.3f", std::sqrt(l(1, 1) * c(1, 1)) * 1e9);
    line("skin_r_error_pct", "%.2f", model.skin_error * 100);
    line("skin_x_error_pct", "%.2f", model.reactance_error * 100);
    double worst_film = 0;
    for (double error : model.film_errors) worst_film = std::max(worst_film, error);
    line("film_g_error_pct", "%.2f", worst_film * 100);
    line("length_mm", "%.2f", model.stack.length_mm);
}

}  // namespace trace
