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
    p.pulse_start_ps = peak_ps - 6 * ui;
    const int last = cursors.rbegin()->first;
    const std::size_t count = static_cast<std::size_t>((last + 12) * ui / p.step_ps);
    for (std::size_t i = 0; i < count; ++i) {
        const double t = p.pulse_start_ps + i * p.step_ps;
        p.pulse_even_mv.push_back(flat_pulse(cursors, flat_ps, t));
        p.pulse_odd_mv.push_back(flat_pulse(cursors, flat_ps, t - ui));
    }
    for (const auto& cursor : cursors) p.high_mv += cursor.second;
    p.fext_start_ps = 0.0;
    p.fext0_mv.assign(16, 0.0);
    p.fext2_mv.assign(16, 0.0);
    p.vref_mid_mv = 100.0;
    p.vref_hi_mv = 200.0;
    p.cal_level_mv = 100.0;
    for (int c = 0; c < 128; ++c) p.dac_mv[c] = 100.0 + 2.0 * (c - 64);
    p.dac_tau_ns = 8.0;
    p.slicer_offset_mv = 0.0;
    p.trim_lsb_mv = 2.0;
    p.trim_up_mv = 62.0;
    p.trim_down_mv = 60.0;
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

inline std::string params_text(const babrx::model::Params& p)
{
    std::string text = "# written by a test\ncorner = " + p.corner + "\n";
    text += row("vdd_v", {p.vdd_v}) + row("ui_ps", {p.ui_ps}) + row("step_ps", {p.step_ps});
    text += row("base_mv", {p.base_mv}) + row("high_mv", {p.high_mv});
    text += row("pulse_start_ps", {p.pulse_start_ps}) + row("pulse_even_mv", p.pulse_even_mv);
    text += row("pulse_odd_mv", p.pulse_odd_mv) + row("fext_start_ps", {p.fext_start_ps});
    text += row("fext0_mv", p.fext0_mv) + row("fext2_mv", p.fext2_mv);
    text += row("vref_mid_mv", {p.vref_mid_mv}) + row("vref_hi_mv", {p.vref_hi_mv});
    text += row("cal_level_mv", {p.cal_level_mv}) + row("dac_mv", list(p.dac_mv));
    text += row("dac_tau_ns", {p.dac_tau_ns}) + row("slicer_offset_mv", {p.slicer_offset_mv});
    text += row("trim_lsb_mv", {p.trim_lsb_mv}) + row("trim_up_mv", {p.trim_up_mv});
    text += row("trim_down_mv", {p.trim_down_mv}) + row("aperture_ps", {p.aperture_ps});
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

// A main cursor only: 100 mV flat for +-flat ps around the peak, then straight down to 0 at the
// given slope on each side, so no other bit reaches the sampling instant.
inline babrx::model::Params trapezoid_params(double flat_ps, double rise_slope, double fall_slope)
{
    babrx::model::Params p = flat_params({{0, 100.0}});
    auto shape = [&](double d) {
        if (d < -flat_ps) return std::max(0.0, 100.0 - rise_slope * (-flat_ps - d));
        if (d > flat_ps) return std::max(0.0, 100.0 - fall_slope * (d - flat_ps));
        return 100.0;
    };
    for (std::size_t i = 0; i < p.pulse_even_mv.size(); ++i) {
        const double t = p.pulse_start_ps + i * p.step_ps;
        p.pulse_even_mv[i] = shape(t - peak_ps);
        p.pulse_odd_mv[i] = shape(t - peak_ps - ui);
    }
    p.high_mv = 100.0;
    return p;
}

}  // namespace helpers
