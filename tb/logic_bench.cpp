#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "babrx/model/eye.hpp"
#include "babrx/model/params.hpp"
#include "babrx/model/mismatch.hpp"
#include "babrx/model/response.hpp"
#include "link.hpp"
#include "options.hpp"
#include "train.hpp"

#ifndef BABRX_LOGIC_PARAMS
#error "BABRX_LOGIC_PARAMS must name the parameter file of the testbench"
#endif

namespace {

using namespace babrx;
using namespace babrx::logic;

constexpr double limit_ns = 100000.0;
constexpr double training_limit_us = 20.0;
constexpr long check_core_cycles = 1024;
constexpr int centre_tolerance_codes = 4;
// Stated offset of a slicer beyond the trim range. Lane 5's own eh seed is -24 mV, so 90 mV left it
// within the 64 mV range once the model's offset came from the lane's reset phase (-3.3 mV at tt).
constexpr double beyond_trim_mv = 120.0;

// Reset values of the registers that the cases change.
constexpr std::uint32_t windows_reset = 16u | (8u << 8) | (128u << 16) | (2u << 28);
constexpr std::uint32_t settle_reset = 23u | (4u << 8);
constexpr std::uint32_t timeout_reset[5] = {16, 2, 8, 112, 8};

// CHECKS
class Bench {
public:
    void check(const std::string& name, bool ok, const std::string& detail)
    {
        std::printf("%s %s: %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
        std::fflush(stdout);
        if (!ok) ++failures_;
    }
    int failures() const { return failures_; }

private:
    int failures_ = 0;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string lane_list(std::uint16_t lanes)
{
    std::string text;
    for (int lane = 0; lane < lane_count; ++lane)
        if ((lanes >> lane) & 1u) text += (text.empty() ? "" : " ") + std::to_string(lane);
    return text.empty() ? "none" : text;
}

std::uint16_t lanes_where(const TrainResult& result, std::uint16_t lanes, bool (*test)(const LaneResult&))
{
    std::uint16_t found = 0;
    for (int lane = 0; lane < lane_count; ++lane)
        if ((lanes >> lane) & 1u && test(result.lanes[static_cast<std::size_t>(lane)]))
            found = static_cast<std::uint16_t>(found | (1u << lane));
    return found;
}

bool any_flag(const LaneResult& r)
{
    return r.status.cal_fail || r.status.search_fail || r.status.timeout || r.status.check_fail;
}

// MODEL FIGURES
// Trip point of a slicer after its trim, relative to the level that calibration centres it on.
double residual_mv(const model::Params& params, const model::LaneSetup& lane, int slicer, int trim)
{
    const double trip = params.slicer_offset_mv + lane.offset_mv[static_cast<std::size_t>(slicer)] +
                        model::trim_shift_mv(params, trim);
    return trip - (params.cal_level_mv - params.dac_mv[64]);
}

double largest_trim_step_mv(const model::Params& params)
{
    double step = 0.0;
    for (int sign : {0, 32})
        for (int magnitude = 1; magnitude < 32; ++magnitude)
            step = std::max(step, std::fabs(model::trim_shift_mv(params, sign | magnitude) -
                                            model::trim_shift_mv(params, sign | (magnitude - 1))));
    return step;
}

// Code whose threshold, with the slicer's trip point, sits closest to the centre of its conditional
// eye in the statistical eye of the model.
int expected_code(const model::Params& params, const model::EyePoint& eye, bool high, double trip_mv)
{
    const double centre = eye.dfe[high ? 1 : 0].centre();
    int best = 0;
    for (int code = 1; code < model::threshold_codes; ++code)
        if (std::fabs(params.dac_mv[static_cast<std::size_t>(code)] + trip_mv - centre) <
            std::fabs(params.dac_mv[static_cast<std::size_t>(best)] + trip_mv - centre))
            best = code;
    return best;
}

// RUNS
struct Run {
    Run(const model::Params& params, const TrainSetup& train_setup,
        const std::array<std::optional<model::LaneSetup>, lane_count>& lanes, const Settings& run_settings)
        : setup(train_setup),
          settings(run_settings),
          presets(expected_presets(params, train_setup.delay_code, train_setup.skew_code)),
          lane_setups(lanes),
          link(std::make_unique<Link>(params, lanes))
    {
        link->reset(4);
        program(*link, setup, presets, settings);
    }

    TrainSetup setup;
    Settings settings;
    Presets presets;
    std::array<std::optional<model::LaneSetup>, lane_count> lane_setups;
    std::unique_ptr<Link> link;
};

// Times at which one lane entered each state, from its status register read every clk_core cycle.
struct StateTimes {
    std::array<double, 8> entered{};
    bool finished = false;
};

StateTimes train_polling(Link& link, int lane, std::uint16_t lanes)
{
    StateTimes times;
    times.entered.fill(-1.0);
    link.write(control, link.read(control) | control_start);
    const double start = link.time_ns();
    int last = -1;
    while (link.time_ns() - start < limit_ns) {
        const LaneStatus status = LaneStatus::decode(link.read(lane_address(lane, lane_status)));
        if (status.state != last) {
            last = status.state;
            times.entered[static_cast<std::size_t>(status.state)] = link.time_ns();
        }
        const std::uint16_t finished = static_cast<std::uint16_t>(link.done() | link.failed());
        if ((finished & lanes) == lanes && (status.state == done || status.state == fail)) {
            times.finished = true;
            break;
        }
    }
    return times;
}

// CASES
void check_training(Bench& bench, const std::string& name, Run& run, const TrainResult& result,
                    std::uint16_t expect_done)
{
    const std::uint16_t lanes = lane_mask(run.setup.lanes);
    bench.check(name + ".finished", result.finished,
                "every lane done or failed after " + format("%.3f", result.training_time_us) + " us of link time");
    const std::uint16_t done_lanes = lanes_where(result, lanes, [](const LaneResult& r) { return r.done; });
    bench.check(name + ".done", (done_lanes & expect_done) == expect_done,
                "lanes not done: " + lane_list(static_cast<std::uint16_t>(expect_done & ~done_lanes)));
    const std::uint16_t flagged = lanes_where(result, expect_done, any_flag);
    bench.check(name + ".flags", flagged == 0, "lanes with a fail flag: " + lane_list(flagged));

    std::uint16_t wrong_order = 0;
    for (int lane = 0; lane < lane_count; ++lane)
        if ((expect_done >> lane) & 1u &&
            result.lanes[static_cast<std::size_t>(lane)].status.odd_first != run.setup.odd_first[static_cast<std::size_t>(lane)])
            wrong_order = static_cast<std::uint16_t>(wrong_order | (1u << lane));
    bench.check(name + ".half_order", wrong_order == 0, "lanes aligned to the wrong half: " + lane_list(wrong_order));

    const auto errors = prbs_errors(*run.link, done_lanes, check_core_cycles);
    long total = 0;
    for (int lane = 0; lane < lane_count; ++lane)
        if ((done_lanes >> lane) & 1u) total += errors[static_cast<std::size_t>(lane)];
    const long bits = static_cast<long>(__builtin_popcount(done_lanes)) * check_core_cycles * 32;
    bench.check(name + ".prbs_errors", total == 0 && done_lanes != 0,
                std::to_string(total) + " errors in " + std::to_string(bits) + " bits with the trained codes");
}

void check_trims_and_thresholds(Bench& bench, const std::string& name, const model::Params& params, Run& run,
                                const TrainResult& result)
{
    const double bound = largest_trim_step_mv(params) + 1.0;
    double worst = 0.0;
    std::string worst_at = "none";
    int worst_codes = 0;
    std::string worst_code_at = "none";
    const model::StatisticalEye eye(params);
    for (int lane = 0; lane < run.setup.lanes; ++lane) {
        const model::LaneSetup& setup = *run.lane_setups[static_cast<std::size_t>(lane)];
        const LaneResult& r = result.lanes[static_cast<std::size_t>(lane)];
        const model::Instants instants =
            model::sampling_instants(params, lane, setup.delay_code, setup.skew_code, model::clock_offset_mv());
        const std::array<model::EyePoint, 2> halves{eye.at(instants.even_ps, setup.aggressor_phase_ps),
                                                    eye.at(instants.odd_ps, setup.aggressor_phase_ps)};
        for (int slicer = 0; slicer < 4; ++slicer) {
            const std::string at = std::to_string(lane) + " " + slicer_names[slicer];
            const double residual = residual_mv(params, setup, slicer, r.trim[static_cast<std::size_t>(slicer)]);
            if (std::fabs(residual) > std::fabs(worst)) {
                worst = residual;
                worst_at = at;
            }
            const double trip = residual + params.cal_level_mv - params.dac_mv[64];
            const int expected = expected_code(params, halves[static_cast<std::size_t>(slicer / 2)], slicer % 2 == 0, trip);
            const int miss = r.threshold[static_cast<std::size_t>(slicer)] - expected;
            if (std::abs(miss) > std::abs(worst_codes)) {
                worst_codes = miss;
                worst_code_at = at + " (expected " + std::to_string(expected) + ")";
            }
        }
    }
    bench.check(name + ".trim_residual", std::fabs(worst) <= bound,
                "worst residual offset " + format("%.2f", worst) + " mV at lane " + worst_at + ", limit " +
                    format("%.2f", bound) + " mV");
    bench.check(name + ".threshold_centre", std::abs(worst_codes) <= centre_tolerance_codes,
                "worst trained code " + std::to_string(worst_codes) + " codes from the statistical eye centre at lane " +
                    worst_code_at + ", limit " + std::to_string(centre_tolerance_codes));
}

TrainSetup base_setup(int delay_code, int skew_code, int lanes)
{
    TrainSetup setup;
    setup.lanes = lanes;
    setup.delay_code = delay_code;
    setup.skew_code = skew_code;
    for (int lane = 0; lane < lane_count; ++lane) setup.odd_first[static_cast<std::size_t>(lane)] = lane % 2 == 1;
    return setup;
}

void case_all_lanes(Bench& bench, const model::Params& params, const TrainSetup& setup)
{
    Run run(params, setup, lane_setups(setup), {});
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    std::printf("all_lanes: training took %.3f us of link time\n", result.training_time_us);
    bench.check("all_lanes.training_time", result.training_time_us <= training_limit_us,
                format("%.3f", result.training_time_us) + " us, limit " + format("%.0f", training_limit_us) + " us");
    check_training(bench, "all_lanes", run, result, lane_mask(setup.lanes));
    check_trims_and_thresholds(bench, "all_lanes", params, run, result);
}

void case_prbs31(Bench& bench, const model::Params& params, TrainSetup setup)
{
    const model::StatisticalEye eye(params);
    const model::Instants instants =
        model::sampling_instants(params, 0, setup.delay_code, setup.skew_code, model::clock_offset_mv());
    setup.aggressor_phase_ps = eye.worst_phase(instants.even_ps, model::Objective::dfe_on).phase_ps;
    setup.pattern = model::Pattern::prbs31;
    Run run(params, setup, lane_setups(setup), {});
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    std::printf("prbs31_worst_phase: aggressors at %.2f ps, training took %.3f us of link time\n",
                setup.aggressor_phase_ps, result.training_time_us);
    bench.check("prbs31_worst_phase.training_time", result.training_time_us <= training_limit_us,
                format("%.3f", result.training_time_us) + " us, limit " + format("%.0f", training_limit_us) + " us");
    check_training(bench, "prbs31_worst_phase", run, result, lane_mask(setup.lanes));
}

void case_lane5(Bench& bench, const model::Params& params, TrainSetup setup)
{
    constexpr int lane = 5;
    constexpr int slicer = 0;
    setup.extra.push_back({lane, slicer, beyond_trim_mv});
    Run run(params, setup, lane_setups(setup), {});
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    const LaneResult& r = result.lanes[lane];
    std::printf("lane5_offset: training took %.3f us of link time, lane 5 ended after %.3f us\n",
                result.training_time_us, r.finish_ns * 1e-3);
    bench.check("lane5_offset.training_time", result.training_time_us <= training_limit_us,
                format("%.3f", result.training_time_us) + " us, limit " + format("%.0f", training_limit_us) + " us");
    bench.check("lane5_offset.failed", r.failed, std::string("lane 5 state ") + state_name(r.status.state));
    bench.check("lane5_offset.cal_flag", r.status.cal_fail == 1u << slicer && r.status.fail_state == calibrate,
                "cal fail flags " + std::to_string(r.status.cal_fail) + ", failed in " + state_name(r.status.fail_state) +
                    ", expected flag 1 (eh) in cal");
    bench.check("lane5_offset.trim_full_scale", r.trim[slicer] == 0x3f,
                "eh trim code " + std::to_string(r.trim[slicer]) + ", expected 63 (full scale, trip point down)");
    const double limit = timeout_reset[0] * tick_ns;
    bench.check("lane5_offset.within_timeout", r.finish_ns >= 0.0 && r.finish_ns <= limit,
                "lane 5 failed " + format("%.1f", r.finish_ns) + " ns after start, cal time-out " + format("%.0f", limit) + " ns");
    const std::uint16_t others = static_cast<std::uint16_t>(lane_mask(setup.lanes) & ~(1u << lane));
    check_training(bench, "lane5_offset", run, result, others);
}

// With calibration allowed to go on, the threshold search takes up what the trim could not.
void case_lane5_continue(Bench& bench, const model::Params& params, TrainSetup setup)
{
    constexpr int lane = 5;
    setup.lanes = lane + 1;
    setup.extra.push_back({lane, 0, beyond_trim_mv});
    Settings settings;
    settings.continue_on_cal_fail = true;
    Run run(params, setup, lane_setups(setup), settings);
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    const LaneResult& r = result.lanes[lane];
    bench.check("lane5_continue.done", r.done && r.status.cal_fail == 1u && r.trim[0] == 0x3f,
                std::string("lane 5 state ") + state_name(r.status.state) + ", cal fail flags " +
                    std::to_string(r.status.cal_fail) + ", eh trim code " + std::to_string(r.trim[0]));
    const auto errors = prbs_errors(*run.link, lane_mask(setup.lanes), check_core_cycles);
    bench.check("lane5_continue.prbs_errors", r.done && errors[lane] == 0,
                std::to_string(errors[lane]) + " errors in " + std::to_string(check_core_cycles * 32) + " bits of lane 5");
}

// A lane with its input stuck at zero must fail in calibration and not lock on the zeros.
void case_dead_lane(Bench& bench, const model::Params& params, TrainSetup setup)
{
    setup.lanes = 2;
    auto lanes = lane_setups(setup);
    lanes[1].reset();
    Run run(params, setup, lanes, {});
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    const LaneResult& dead = result.lanes[1];
    bench.check("dead_lane.failed", dead.failed && dead.status.fail_state == calibrate && dead.status.cal_fail == 15u &&
                                        !dead.status.locked,
                std::string("lane 1 state ") + state_name(dead.status.state) + ", failed in " +
                    state_name(dead.status.fail_state) + ", cal fail flags " + std::to_string(dead.status.cal_fail) +
                    ", locked " + std::to_string(dead.status.locked));
    bench.check("dead_lane.other_lane", result.lanes[0].done, std::string("lane 0 state ") + state_name(result.lanes[0].status.state));
}

std::string code_text(int code)
{
    char text[8];
    std::snprintf(text, sizeof text, "0x%02x", code);
    return text;
}

// Differences of one lane's codes and flags from another run's, trims and flags first.
std::string lane_difference(const LaneResult& a, const LaneResult& b)
{
    std::string text;
    const auto add = [&text](const std::string& item) { text += (text.empty() ? "" : ", ") + item; };
    for (int slicer = 0; slicer < 4; ++slicer) {
        const auto s = static_cast<std::size_t>(slicer);
        if (a.trim[s] != b.trim[s])
            add(std::string(slicer_names[slicer]) + " trim " + code_text(a.trim[s]) + " for " + code_text(b.trim[s]));
    }
    const LaneStatus& x = a.status;
    const LaneStatus& y = b.status;
    if (x.cal_fail != y.cal_fail) add("cal fail flags " + std::to_string(x.cal_fail) + " for " + std::to_string(y.cal_fail));
    if (x.search_fail != y.search_fail)
        add("search fail flags " + std::to_string(x.search_fail) + " for " + std::to_string(y.search_fail));
    if (x.state != y.state || x.fail_state != y.fail_state || x.timeout != y.timeout || x.check_fail != y.check_fail ||
        x.locked != y.locked || x.odd_first != y.odd_first)
        add(std::string("state ") + state_name(x.state) + " for " + state_name(y.state));
    for (int slicer = 0; slicer < 4; ++slicer) {
        const auto s = static_cast<std::size_t>(slicer);
        if (a.threshold[s] != b.threshold[s])
            add(std::string(slicer_names[slicer]) + " threshold " + std::to_string(a.threshold[s]) + " for " +
                std::to_string(b.threshold[s]));
    }
    return text;
}

// RESTARTS
// A start written again in any state must train the lanes as a start on lanes fresh from reset. The
// clean run writes its start at the same link time as the repeated one, so both runs see the same
// noise and pattern from then on and must end with the same codes, flags and states.
struct RestartCase {
    const char* name;
    const char* point;  // name of the check that the restart came where it was meant to
    State state;
    int lane;           // the lane whose status is polled
    int lanes;
    std::vector<ExtraOffset> extra;
    std::function<bool(const Run&, const LaneStatus&)> reached;
    std::function<std::string(const Run&)> where;  // what the lane was doing, for the report
};

TrainResult case_restart(Bench& bench, const model::Params& params, TrainSetup setup, const RestartCase& c)
{
    const long poll_limit = static_cast<long>(training_limit_us * 1e3 / core_period_ns);
    const std::string name = std::string("restart_in_") + c.name;
    setup.lanes = c.lanes;
    setup.extra = c.extra;
    const std::uint16_t lanes = lane_mask(setup.lanes);

    Run restarted(params, setup, lane_setups(setup), {});
    Link& link = *restarted.link;
    link.write(control, link.read(control) | control_start);
    const double start_ns = link.time_ns();
    long polled = 0;
    LaneStatus status;
    do {
        status = LaneStatus::decode(link.read(lane_address(c.lane, lane_status)));
        ++polled;
    } while (!c.reached(restarted, status) && polled < poll_limit);
    status = LaneStatus::decode(link.read(lane_address(c.lane, lane_status)));
    bench.check(name + "." + c.point, polled < poll_limit && status.state == c.state,
                "lane " + std::to_string(c.lane) + " in " + state_name(status.state) +
                    (c.where ? c.where(restarted) : std::string()) + " after " + std::to_string(polled) +
                    " clk_core cycles");
    const double restart_ns = link.time_ns();

    // CAL must see every threshold at 64, whatever the lane was doing before the start.
    std::array<std::optional<std::array<int, 4>>, lane_count> cal_thresholds{};
    link.on_core_cycle([&cal_thresholds, lanes](const Link& observed) {
        for (int lane = 0; lane < lane_count; ++lane) {
            const model::LaneControl control = observed.control(lane);
            const auto& codes = control.codes.threshold;
            auto& seen = cal_thresholds[static_cast<std::size_t>(lane)];
            if ((lanes >> lane) & 1u && control.cal && !seen &&
                std::any_of(codes.begin(), codes.end(), [](int code) { return code != 64; }))
                seen = std::array<int, 4>{codes[0], codes[1], codes[2], codes[3]};
        }
    });
    const TrainResult again = train(link, lanes, limit_ns);
    link.on_core_cycle(nullptr);

    Run clean(params, setup, lane_setups(setup), {});
    while (clean.link->time_ns() < restart_ns) clean.link->core_cycles(1);
    const TrainResult reference = train(*clean.link, lanes, limit_ns);
    std::printf("%s: start repeated %.0f ns after the first, training took %.3f us of link time\n", name.c_str(),
                restart_ns - start_ns, again.training_time_us);

    std::string off_codes;
    for (int lane = 0; lane < setup.lanes; ++lane) {
        const auto& seen = cal_thresholds[static_cast<std::size_t>(lane)];
        if (!seen) continue;
        off_codes += std::string(off_codes.empty() ? "" : "; ") + "lane " + std::to_string(lane) + " at";
        for (int code : *seen) off_codes += " " + std::to_string(code);
    }
    bench.check(name + ".cal_thresholds", off_codes.empty(),
                "thresholds (eh el oh ol) away from 64 in CAL after the restart: " +
                    (off_codes.empty() ? std::string("none") : off_codes));

    int differ = 0;
    std::string differences;
    for (int lane = 0; lane < setup.lanes; ++lane) {
        const std::string difference =
            lane_difference(again.lanes[static_cast<std::size_t>(lane)], reference.lanes[static_cast<std::size_t>(lane)]);
        if (difference.empty()) continue;
        ++differ;
        differences += "; lane " + std::to_string(lane) + ": " + difference;
    }
    bench.check(name + ".finished", again.finished && reference.finished,
                std::string("every lane done or failed: ") + (again.finished ? "yes" : "no") + " after the repeated start, " +
                    (reference.finished ? "yes" : "no") + " in the clean run");
    bench.check(name + ".same_as_clean", differ == 0,
                std::to_string(differ) + " of " + std::to_string(setup.lanes) + " lanes differ from the clean run" + differences);
    return again;
}

bool all_finished(const Run& run)
{
    const std::uint16_t lanes = lane_mask(run.setup.lanes);
    return ((run.link->done() | run.link->failed()) & lanes) == lanes;
}

// Lane 0 is restarted while it calibrates slicer oh, once oh's sign vote has set its trim. Lane 5
// saturates eh and must still fail in CAL after the restart.
void case_restart_in_cal(Bench& bench, const model::Params& params, const TrainSetup& setup)
{
    const RestartCase c{
        "cal", "in_oh", calibrate, 0, 6, {{5, model::eh, beyond_trim_mv}},
        [](const Run& run, const LaneStatus&) {
            return run.link->control(0).cal && run.link->control(0).codes.trim[model::oh] != 0;
        },
        [](const Run& run) { return " with oh's trim at " + code_text(run.link->control(0).codes.trim[model::oh]); },
    };
    const TrainResult again = case_restart(bench, params, setup, c);
    const LaneResult& flagged = again.lanes[5];
    bench.check("restart_in_cal.lane5_saturated", flagged.status.cal_fail == 1u && flagged.trim[model::eh] == 0x3f,
                "lane 5 eh trim " + code_text(flagged.trim[model::eh]) + ", cal fail flags " +
                    std::to_string(flagged.status.cal_fail) + ", expected 0x3f and 1");
}

// Lane 1 has its odd half first and runs one ALIGN try behind lane 0. The ALIGN case restarts it in
// its second try, with odd_first set, and the CHECK case waits for it, so that both lanes are in
// CHECK. ol is searched last, and its threshold leaves the preset only once its search has begun.
// DONE and FAIL are the ordinary retry once every lane has finished, with lane 1 beyond its trim
// range in the FAIL case.
std::vector<RestartCase> restart_cases()
{
    return {
        {"preset", "in_preset", presetting, 0, 2, {},
         [](const Run&, const LaneStatus& status) { return status.state == presetting; }, nullptr},
        {"align", "in_second_try", align, 1, 2, {},
         [](const Run&, const LaneStatus& status) { return status.state == align && status.odd_first; },
         [](const Run&) { return std::string(" with the odd half first"); }},
        {"search", "in_ol", search, 0, 2, {},
         [](const Run& run, const LaneStatus& status) {
             const int ol_preset = std::clamp(run.presets.centre_code - run.presets.h1_code, 0, 127);
             return status.state == search && run.link->control(0).codes.threshold[model::ol] != ol_preset;
         },
         [](const Run& run) {
             return " with ol's threshold at " + std::to_string(run.link->control(0).codes.threshold[model::ol]);
         }},
        {"check", "in_check", check, 1, 2, {},
         [](const Run&, const LaneStatus& status) { return status.state == check; }, nullptr},
        {"done", "in_done", done, 0, 2, {},
         [](const Run& run, const LaneStatus& status) { return status.state == done && all_finished(run); }, nullptr},
        {"fail", "in_fail", fail, 1, 2, {{1, model::eh, beyond_trim_mv}},
         [](const Run& run, const LaneStatus& status) { return status.state == fail && all_finished(run); }, nullptr},
    };
}

// The longest check window that WINDOWS allows must pass on a clean eye.
void case_check_1023(Bench& bench, const model::Params& params, TrainSetup setup)
{
    setup.lanes = 2;
    Settings settings;
    settings.windows = (windows_reset & ~(0x3ffu << 16)) | (1023u << 16);
    Run run(params, setup, lane_setups(setup), settings);
    const TrainResult result = train(*run.link, lane_mask(setup.lanes), limit_ns);
    std::printf("check_1023: training took %.3f us of link time\n", result.training_time_us);
    check_training(bench, "check_1023", run, result, lane_mask(setup.lanes));
}

struct TimeoutCase {
    const char* name;
    State state;
    int polled_lane;
    Settings settings;
    bool other_lane_done;   // the lane beside it must finish
    bool prbs31_on_polled;  // the polled lane sends PRBS31 to a PRBS7 checker
};

void case_timeout(Bench& bench, const model::Params& params, TrainSetup setup, const TimeoutCase& c)
{
    setup.lanes = 2;
    auto lanes = lane_setups(setup);
    if (c.prbs31_on_polled) lanes[static_cast<std::size_t>(c.polled_lane)]->pattern = model::Pattern::prbs31;
    Run run(params, setup, lanes, c.settings);
    const StateTimes times = train_polling(*run.link, c.polled_lane, lane_mask(setup.lanes));
    const LaneResult r = read_lane(*run.link, c.polled_lane);
    const std::string name = std::string("timeout_") + c.name;

    const std::uint32_t ticks = c.settings.timeouts[static_cast<std::size_t>(c.state - 1)].value_or(timeout_reset[c.state - 1]);
    const double entered = times.entered[static_cast<std::size_t>(c.state)];
    const double failed_at = times.entered[fail];
    const double spent = failed_at - entered;
    bench.check(name + ".failed", times.finished && r.failed && r.status.timeout && r.status.fail_state == c.state,
                std::string("lane ") + std::to_string(c.polled_lane) + " state " + state_name(r.status.state) +
                    ", time-out flag " + std::to_string(r.status.timeout) + ", failed in " + state_name(r.status.fail_state));
    const bool in_window = entered >= 0.0 && failed_at >= 0.0 && spent >= ticks * tick_ns &&
                           spent <= (ticks + 1) * tick_ns + 2 * core_period_ns;
    const std::string spent_text = entered < 0.0 ? std::string("never entered ") + state_name(c.state)
                                   : failed_at < 0.0 ? std::string("never failed in ") + state_name(c.state)
                                                     : format("%.1f", spent) + " ns in " + state_name(c.state);
    bench.check(name + ".time", in_window,
                spent_text + ", time-out " + std::to_string(ticks) + " ticks of " + format("%.0f", tick_ns) + " ns");
    if (c.other_lane_done) {
        const int other = 1 - c.polled_lane;
        const LaneResult o = read_lane(*run.link, other);
        bench.check(name + ".other_lane", o.done, "lane " + std::to_string(other) + " state " + state_name(o.status.state));
    }
}

void case_reset(Bench& bench, const model::Params& params, const TrainSetup& setup)
{
    Run run(params, setup, lane_setups(setup), {});
    Link& link = *run.link;
    link.write(control, link.read(control) | control_start);
    link.core_cycles(1500);
    const LaneStatus before = LaneStatus::decode(link.read(lane_address(0, lane_status)));
    bench.check("reset.mid_training", before.state == search, std::string("lane 0 in ") + state_name(before.state) + " before reset");

    link.set_reset(true);
    link.core_cycles(2);
    int wrong = 0;
    for (int lane = 0; lane < lane_count; ++lane) {
        const model::LaneControl c = link.control(lane);
        wrong += c.cal || c.force_even || c.value_even || c.force_odd || c.value_odd;
        for (int slicer = 0; slicer < 4; ++slicer)
            wrong += c.codes.threshold[static_cast<std::size_t>(slicer)] != 64 || c.codes.trim[static_cast<std::size_t>(slicer)] != 0;
    }
    wrong += link.done() != 0 || link.failed() != 0 || link.delay_code() != 64 || link.skew_code() != 8;
    bench.check("reset.outputs", wrong == 0, std::to_string(wrong) + " outputs away from their reset values during reset");
    link.core_cycles(2);
    link.set_reset(false);
    link.core_cycles(3);

    program(link, setup, run.presets);
    const TrainResult result = train(link, lane_mask(setup.lanes), limit_ns);
    std::printf("reset: retraining took %.3f us of link time\n", result.training_time_us);
    check_training(bench, "reset", run, result, lane_mask(setup.lanes));
}

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"delay-code", "skew-code"}, {}, {});
    if (options.positional().size() > 1) throw std::runtime_error("usage: logic-bench [PARAMS] [--delay-code N --skew-code N]");
    const std::string path = options.positional().empty() ? BABRX_LOGIC_PARAMS : options.positional().front();
    const int delay_code = options.has("delay-code") ? static_cast<int>(options.integer("delay-code", 0, 127)) : BABRX_LOGIC_DELAY_CODE;
    const int skew_code = options.has("skew-code") ? static_cast<int>(options.integer("skew-code", 0, 15)) : BABRX_LOGIC_SKEW_CODE;
    const model::Params params = model::read_params(path);
    std::printf("parameters %s, delay code %d, skew code %d\n", path.c_str(), delay_code, skew_code);

    Bench bench;
    const TrainSetup setup = base_setup(delay_code, skew_code, lane_count);
    case_all_lanes(bench, params, setup);
    case_prbs31(bench, params, setup);
    case_lane5(bench, params, setup);
    case_lane5_continue(bench, params, setup);
    case_dead_lane(bench, params, setup);
    case_restart_in_cal(bench, params, setup);
    for (const RestartCase& c : restart_cases()) case_restart(bench, params, setup, c);
    case_check_1023(bench, params, setup);

    Settings long_settle;
    long_settle.dac_settle = 255u | (4u << 8);
    Settings cal = long_settle;
    cal.timeouts[0] = 2;
    Settings preset_state = long_settle;
    preset_state.timeouts[0] = 32;
    preset_state.timeouts[1] = 1;
    Settings search_state;
    search_state.windows = (windows_reset & ~(0xffu << 8)) | (255u << 8);
    search_state.timeouts[3] = 8;
    // CHECK's timer stops in the window, so its time-out is provoked in the settle wait before it.
    Settings check_state = long_settle;
    check_state.timeouts[0] = 32;
    check_state.timeouts[1] = 8;
    check_state.timeouts[4] = 2;
    const TimeoutCase timeouts[] = {
        {"cal", calibrate, 0, cal, false, false},
        {"preset", presetting, 0, preset_state, false, false},
        {"align", align, 1, {}, true, true},
        {"search", search, 0, search_state, false, false},
        {"check", check, 0, check_state, false, false},
    };
    for (const TimeoutCase& c : timeouts) case_timeout(bench, params, setup, c);

    case_reset(bench, params, setup);

    std::printf("failures = %d\n", bench.failures());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic-bench: %s\n", error.what());
        return 2;
    }
}
