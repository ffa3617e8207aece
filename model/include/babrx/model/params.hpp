#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace babrx::model {

inline constexpr int threshold_codes = 128;
inline constexpr int delay_codes = 128;
inline constexpr int skew_codes = 16;
inline constexpr int lanes = 16;

// Times in ps and voltages in mV unless the name says otherwise.
struct Params {
    std::string source;
    std::string corner;
    double vdd_v = 0.0;
    double ui_ps = 0.0;
    double step_ps = 0.0;
    double base_mv = 0.0;
    double high_mv = 0.0;
    double edge_start_ps = 0.0;
    std::vector<double> rise_even_mv;  // slicer input less base_mv for a 0 to 1 edge at bit 0 (even)
    std::vector<double> rise_odd_mv;   // the same for an edge at bit 1 (odd), from bit 0's time
    std::vector<double> fall_even_mv;  // 1 to 0 edges, change from a long run of ones
    std::vector<double> fall_odd_mv;
    double fext_start_ps = 0.0;
    std::vector<double> fext0_mv;
    std::vector<double> fext2_mv;
    double vref_mid_mv = 0.0;
    double vref_hi_mv = 0.0;
    double cal_level_mv = 0.0;
    std::array<double, threshold_codes> dac_mv{};
    double dac_tau_ns = 0.0;
    double slicer_offset_mv = 0.0;
    std::vector<int> trim_codes;       // trim magnitudes where the moves were measured, last 31
    std::vector<double> trim_up_mv;    // trip point move up at each of trim_codes, sign bit 0
    std::vector<double> trim_down_mv;  // move down (positive) at each of trim_codes, sign bit 1
    double aperture_ps = 0.0;
    double clk_to_q_ps = 0.0;
    std::array<double, delay_codes> clock_even_ps{};
    std::array<double, delay_codes> clock_odd_ps{};
    std::array<double, skew_codes> skew_ps{};
    std::array<double, lanes> lane_skew_ps{};
    double duty_error_ps = 0.0;
    double duty_per_mv_ps = 0.0;

    double period_ps() const { return 2.0 * ui_ps; }
};

Params read_params(const std::string& path);
Params parse_params(std::istream& in, const std::string& source);

// Trip point move of a 6-bit trim code (bit 5 = sign, bits 4..0 = magnitude). Sign 1 moves the
// trip point down and gives a negative value. The move is linear in the magnitude between the
// measured points of trim_codes, and from 0 at magnitude 0 up to the first of them.
double trim_shift_mv(const Params& params, int code);

}  // namespace babrx::model
