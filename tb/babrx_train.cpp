#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <memory>
#include <string>

#include "babrx/model/params.hpp"
#include "link.hpp"
#include "options.hpp"
#include "train.hpp"

namespace {

const char* const usage =
    "usage: babrx-train PARAMS --delay-code N --skew-code N [--extra-offset LANE:SLICER:MV]\n"
    "                   [--pattern prbs7|prbs31] [--aggressor-phase PS] [--trace FILE]\n"
    "                   [--lanes N] [--odd-first] [--seed N] [--no-mismatch]\n";

// Training stops here whatever the time-outs, so a run that hangs still ends.
constexpr double limit_ns = 100000.0;
constexpr long check_core_cycles = 256;

using namespace babrx;
using namespace babrx::logic;

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"delay-code", "skew-code", "extra-offset", "pattern", "aggressor-phase", "trace", "lanes", "seed"},
                          {"odd-first", "no-mismatch"}, {"extra-offset"});
    if (options.positional().size() != 1 || !options.has("delay-code") || !options.has("skew-code")) {
        std::fputs(usage, stderr);
        return 2;
    }
    const model::Params params = model::read_params(options.positional().front());

    TrainSetup setup;
    setup.delay_code = static_cast<int>(options.integer("delay-code", 0, 127));
    setup.skew_code = static_cast<int>(options.integer("skew-code", 0, 15));
    if (options.has("lanes")) setup.lanes = static_cast<int>(options.integer("lanes", 1, lane_count));
    if (options.has("pattern")) setup.pattern = parse_pattern(options.text("pattern"));
    if (options.has("aggressor-phase")) setup.aggressor_phase_ps = options.number("aggressor-phase");
    if (options.has("seed")) setup.seed = static_cast<std::uint64_t>(options.integer("seed", 1, 1000000));
    setup.odd_first.fill(options.has("odd-first"));
    setup.mismatch = !options.has("no-mismatch");
    for (const std::string& text : options.all("extra-offset")) setup.extra.push_back(parse_extra_offset(text));

    const Presets presets = expected_presets(params, setup.delay_code, setup.skew_code, setup.mismatch);
    Link link(params, lane_setups(setup));
    std::ofstream trace_file;
    std::unique_ptr<TraceWriter> trace;
    if (options.has("trace")) {
        trace_file.open(options.text("trace"));
        if (!trace_file) throw std::runtime_error("cannot write " + options.text("trace"));
        trace = std::make_unique<TraceWriter>(trace_file);
        link.on_core_cycle([&trace](const Link& l) { (*trace)(l); });
    }

    link.reset(4);
    program(link, setup, presets);
    const std::uint16_t lanes = lane_mask(setup.lanes);
    const TrainResult result = train(link, lanes, limit_ns);

    std::uint16_t done_lanes = 0;
    for (int lane = 0; lane < setup.lanes; ++lane)
        if (result.lanes[static_cast<std::size_t>(lane)].done) done_lanes |= static_cast<std::uint16_t>(1u << lane);
    const auto errors = prbs_errors(link, done_lanes, check_core_cycles);
    if (trace) trace_file.close();

    // FIGURES
    figure("training_time_us", result.training_time_us);
    figure("h1_code", presets.h1_code);
    figure("centre_code", presets.centre_code);
    int done_count = 0;
    int fail_count = 0;
    long error_total = 0;
    for (int lane = 0; lane < setup.lanes; ++lane) {
        const LaneResult& r = result.lanes[static_cast<std::size_t>(lane)];
        const std::string l = std::to_string(lane);
        done_count += r.done;
        fail_count += r.failed;
        figure("lane_done_" + l, r.done);
        figure("lane_fail_" + l, r.failed);
        figure("lane_time_us_" + l, r.finish_ns * 1e-3);
        figure("cal_fail_" + l, r.status.cal_fail);
        figure("search_fail_" + l, r.status.search_fail);
        figure("timeout_" + l, r.status.timeout);
        figure("check_fail_" + l, r.status.check_fail);
        figure("fail_state_" + l, r.status.fail_state);
        figure("odd_first_" + l, r.status.odd_first);
        for (int slicer = 0; slicer < 4; ++slicer) {
            const std::string s = l + "_" + slicer_names[slicer];
            figure("threshold_code_" + s, r.threshold[static_cast<std::size_t>(slicer)]);
            figure("trim_code_" + s, signed_trim(r.trim[static_cast<std::size_t>(slicer)]));
            figure("trim_bits_" + s, r.trim[static_cast<std::size_t>(slicer)]);
        }
        if (r.done) {
            figure("check_errors_" + l, static_cast<double>(errors[static_cast<std::size_t>(lane)]));
            error_total += errors[static_cast<std::size_t>(lane)];
        }
    }
    figure("lanes_done", done_count);
    figure("lanes_failed", fail_count);
    figure("check_bits", static_cast<double>(done_count) * check_core_cycles * 32);
    figure("check_errors", static_cast<double>(error_total));
    if (!result.finished) {
        std::fprintf(stderr, "babrx-train: lanes still training after %.0f ns of link time\n", limit_ns);
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "babrx-train: %s\n", error.what());
        return 2;
    }
}
