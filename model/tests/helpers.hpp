#pragma once

#include <cmath>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "babrx/model/params.hpp"
#include "check.hpp"

namespace helpers {

inline constexpr double ui = 62.5;
inline constexpr double peak_ps = 300.0;

// Pulse with a flat top of +-flat ps around each cursor and straight lines between, so a sampling
// instant inside a top sees no jitter.
inline double flat_pulse(const std::map<int, double>& cursors, double flat_ps, double t)
{
    auto cursor = [&](long k) {
        const auto it = cursors.find(static_cast<int>(k));
        return it == cursors.end() ? 0.0 : it->second;
    };
    const long k = static_cast<long>(std::floor((t - peak_ps) / ui));
    const double d = t - (peak_ps + k * ui);
    if (d <= flat_ps) return cursor(k);
    if (d >= ui - flat_ps) return cursor(k + 1);
    return cursor(k) + (cursor(k + 1) - cursor(k)) * (d - flat_ps) / (ui - 2 * flat_ps);
}

// Edges of a transmitter whose rising and falling edges are mirror images, so that a one is the
// given pulse (a function of time from bit 0's peak) whatever its neighbours: each rise is the sum
// of the pulses of a run of ones, each fall its negative. high_mv is the rise's settled end.
template <class Pulse>
void set_linear_edges(babrx::model::Params& p, std::size_t count, Pulse pulse)
{
    const long copies = static_cast<long>(count * p.step_ps / ui) + 8;
    auto run = [&](double d) {
        double sum = 0.0;
        for (long k = 0; k <= copies; ++k) sum += pulse(d - k * ui);
        return sum;
    };
    p.rise_even_mv.assign(count, 0.0);
    p.rise_odd_mv.assign(count, 0.0);
    for (std::size_t i = 0; i < count; ++i) {
        const double t = p.edge_start_ps + i * p.step_ps;
        p.rise_even_mv[i] = run(t - peak_ps);
        p.rise_odd_mv[i] = run(t - peak_ps - ui);
    }
    p.fall_even_mv = p.rise_even_mv;
    p.fall_odd_mv = p.rise_odd_mv;
    for (double& value : p.fall_even_mv) value = -value;
    for (double& value : p.fall_odd_mv) value = -value;
    p.high_mv = p.base_mv + p.rise_even_mv.back();
}

// Even instant 300 ps (bit 0's main cursor) at delay code 64 and 0.5 ps a code, odd one UI later.
inline babrx::model::Params flat_params(const std::map<int, double>& cursors, double flat_ps = 12.0)
{
    babrx::model::Params p;
    p.source = "flat";
    p.corner = "flat";
    p.vdd_v = 0.7;
    p.ui_ps = ui;
    p.step_ps = 0.5;
    p.base_mv = 0.0;
    p.edge_start_ps = peak_ps - 6 * ui;
    const int last = cursors.rbegin()->first;
    const std::size_t count = static_cast<std::size_t>((last + 12) * ui / p.step_ps);
    set_linear_edges(p, count, [&](double d) { return flat_pulse(cursors, flat_ps, peak_ps + d); });
    p.fext_start_ps = 0.0;
    p.fext0_mv.assign(16, 0.0);
    p.fext2_mv.assign(16, 0.0);
    p.vref_mid_mv = 100.0;
    p.vref_hi_mv = 200.0;
    p.cal_level_mv = 100.0;
    for (int c = 0; c < 128; ++c) p.dac_mv[c] = 100.0 + 2.0 * (c - 64);
    p.dac_tau_ns = 8.0;
    p.slicer_offset_mv = 0.0;
    p.trim_codes = {1, 2, 4, 8, 16, 31};
    p.trim_up_mv = {2.0, 4.0, 8.0, 16.0, 32.0, 62.0};
    p.trim_down_mv = {2.0, 4.0, 8.0, 16.0, 31.0, 60.0};
    p.aperture_ps = 0.0;
    p.clk_to_q_ps = 40.0;
    for (int c = 0; c < 128; ++c) {
        p.clock_even_ps[c] = 50.0 + 0.5 * (c - 64);
        p.clock_odd_ps[c] = p.clock_even_ps[c] + ui;
    }
    for (int s = 0; s < 16; ++s) p.skew_ps[s] = 1.0 * (s - 8);
    p.lane_skew_ps.fill(0.0);
    p.duty_error_ps = 0.0;
    p.duty_per_mv_ps = 0.0;
    return p;
}

inline std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file) check::fail("cannot read " + path, __FILE__, __LINE__);
    return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

inline void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file) check::fail("cannot write " + path, __FILE__, __LINE__);
}

inline std::string row(const std::string& key, const std::vector<double>& values)
{
    std::ostringstream text;
    text.precision(17);
    text << key << " =";
    for (double value : values) text << " " << value;
    return text.str() + "\n";
}

template <std::size_t N>
std::vector<double> list(const std::array<double, N>& values)
{
    return std::vector<double>(values.begin(), values.end());
}

inline std::vector<double> list(const std::vector<int>& values)
{
    return std::vector<double>(values.begin(), values.end());
}

inline std::string params_text(const babrx::model::Params& p)
{
    std::string text = "# written by a test\ncorner = " + p.corner + "\n";
    text += row("vdd_v", {p.vdd_v}) + row("ui_ps", {p.ui_ps}) + row("step_ps", {p.step_ps});
    text += row("base_mv", {p.base_mv}) + row("high_mv", {p.high_mv});
    text += row("edge_start_ps", {p.edge_start_ps}) + row("rise_even_mv", p.rise_even_mv);
    text += row("rise_odd_mv", p.rise_odd_mv) + row("fall_even_mv", p.fall_even_mv);
    text += row("fall_odd_mv", p.fall_odd_mv) + row("fext_start_ps", {p.fext_start_ps});
    text += row("fext0_mv", p.fext0_mv) + row("fext2_mv", p.fext2_mv);
    text += row("vref_mid_mv", {p.vref_mid_mv}) + row("vref_hi_mv", {p.vref_hi_mv});
    text += row("cal_level_mv", {p.cal_level_mv}) + row("dac_mv", list(p.dac_mv));
    text += row("dac_tau_ns", {p.dac_tau_ns}) + row("slicer_offset_mv", {p.slicer_offset_mv});
    text += row("trim_codes", list(p.trim_codes)) + row("trim_up_mv", p.trim_up_mv);
    text += row("trim_down_mv", p.trim_down_mv) + row("aperture_ps", {p.aperture_ps});
    text += row("clk_to_q_ps", {p.clk_to_q_ps}) + row("clock_even_ps", list(p.clock_even_ps));
    text += row("clock_odd_ps", list(p.clock_odd_ps)) + row("skew_ps", list(p.skew_ps));
    text += row("lane_skew_ps", list(p.lane_skew_ps)) + row("duty_error_ps", {p.duty_error_ps});
    text += row("duty_per_mv_ps", {p.duty_per_mv_ps});
    return text;
}

// The synthetic file with one line changed, removed (empty replacement) or added.
inline std::string edited_synthetic(const std::string& key, const std::string& replacement)
{
    std::istringstream lines(read_text(check::case_file("synthetic.txt")));
    std::string text;
    std::string line;
    bool found = false;
    while (std::getline(lines, line)) {
        if (line.compare(0, key.size() + 3, key + " = ") == 0) {
            found = true;
            if (!replacement.empty()) text += replacement + "\n";
            continue;
        }
        text += line + "\n";
    }
    if (!found) text += replacement + "\n";
    return text;
}

}  // namespace helpers

namespace helpers {

// Gaussian tail inverse by bisection, independent of the model's own tables.
inline double q_inverse(double probability)
{
    double low = 0.0;
    double high = 40.0;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        if (0.5 * std::erfc(middle / std::sqrt(2.0)) > probability) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

// An AC-coupled edge: the rise is the given shape (a function of time from bit 0's main cursor)
// and dies out, the fall is its negative, and base_mv = high_mv = 100 mV. A one after a zero then
// sits the shape above 100 mV and a zero after a one the shape below, and other bits reach the
// instant only where the shape is wider than a UI.
template <class Shape>
babrx::model::Params ac_edge_params(Shape shape)
{
    babrx::model::Params p = flat_params({{0, 100.0}});
    for (std::size_t i = 0; i < p.rise_even_mv.size(); ++i) {
        const double t = p.edge_start_ps + i * p.step_ps;
        p.rise_even_mv[i] = shape(t - peak_ps);
        p.rise_odd_mv[i] = shape(t - peak_ps - ui);
        p.fall_even_mv[i] = -p.rise_even_mv[i];
        p.fall_odd_mv[i] = -p.rise_odd_mv[i];
    }
    p.base_mv = p.high_mv = 100.0;
    return p;
}

// 100 mV flat for +-flat ps around the peak, then straight down to 0 at the given slope on each
// side.
inline babrx::model::Params trapezoid_params(double flat_ps, double rise_slope, double fall_slope)
{
    return ac_edge_params([=](double d) {
        if (d < -flat_ps) return std::max(0.0, 100.0 - rise_slope * (-flat_ps - d));
        if (d > flat_ps) return std::max(0.0, 100.0 - fall_slope * (d - flat_ps));
        return 100.0;
    });
}

// Edges given by their levels at whole UIs after the edge (key 0 is the edge's own bit, -1 the
// bit before it), flat for +-12 ps around each and straight between. The last level holds to the
// end of the record, and high_mv is the rise's.
inline babrx::model::Params edge_params(const std::map<int, double>& rise, const std::map<int, double>& fall)
{
    babrx::model::Params p = flat_params({{0, 100.0}});
    auto held = [](std::map<int, double> levels) {
        const double last = levels.rbegin()->second;
        for (int k = levels.rbegin()->first + 1; k < 16; ++k) levels[k] = last;
        return levels;
    };
    const std::map<int, double> rising = held(rise);
    const std::map<int, double> falling = held(fall);
    for (std::size_t i = 0; i < p.rise_even_mv.size(); ++i) {
        const double t = p.edge_start_ps + i * p.step_ps;
        p.rise_even_mv[i] = flat_pulse(rising, 12.0, t);
        p.rise_odd_mv[i] = flat_pulse(rising, 12.0, t - ui);
        p.fall_even_mv[i] = flat_pulse(falling, 12.0, t);
        p.fall_odd_mv[i] = flat_pulse(falling, 12.0, t - ui);
    }
    p.high_mv = p.base_mv + rise.rbegin()->second;
    return p;
}

}  // namespace helpers
