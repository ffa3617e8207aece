#include "babrx/model/cli.hpp"

#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <optional>

#include "babrx/command.hpp"
#include "babrx/model/error.hpp"
#include "babrx/model/module.hpp"
#include "babrx/model/params.hpp"
#include "babrx/model/mismatch.hpp"
#include "babrx/model/replay.hpp"
#include "babrx/pattern.hpp"
#include "babrx/wrdata.hpp"

namespace babrx::model {

namespace {

// HELP TEXT
const char* const usage_text =
    "usage: babrx-model SUBCOMMAND [options] ...\n"
    "       babrx-model SUBCOMMAND --help\n"
    "\n"
    "Subcommands:\n"
    "  eye         statistical eye of the lanes at 1e-15, and the eye scan\n"
    "  lane        a transistor lane run repeated bit for bit, its least sampling margin\n"
    "  mismatch    input-pair offsets of the named mismatch seeds\n"
    "  trim        the slicer trip point's move at every trim code\n"
    "\n"
    "Figures are printed as 'name = number' lines. Times are in ps and voltages in mV.\n"
    "Any failure prints one message on stderr, no figures, and exits with code 2.\n";

const char* const eye_help =
    "usage: babrx-model eye PARAMS [--lanes N] [--delay-code N --skew-code N]\n"
    "                        [--extra-offset LANE:SLICER:MV ...] [--no-mismatch]\n"
    "                        [--limit-mv MV] [--contour FILE] [--bathtub FILE]\n"
    "\n"
    "Statistical eye at 1e-15 with 2 mV rms input noise and 0.6 ps rms jitter, each lane\n"
    "at its own sampling instant, both aggressors at their worst common phase over a UI.\n"
    "Without codes the eye scan picks the delay and skew code pair, one for all lanes,\n"
    "that gives the largest worst-lane eye. Slicer offsets are the named seeds' (none\n"
    "with --no-mismatch) plus any --extra-offset (SLICER is eh, el, oh or ol). They move\n"
    "only the threshold headroom, and the clock seed's offset moves the odd instants.\n"
    "\n"
    "  --lanes N          lanes 0 .. N-1 (default 16)\n"
    "  --limit-mv MV      eye that the launch skew tolerance keeps (default 40)\n"
    "  --contour FILE     contours of the worst lane and half, one UI either side\n"
    "  --bathtub FILE     its error rate against sampling offset\n"
    "\n"
    "Prints eye_height_mv, eye_height_in_step_mv, eye_height_dfe_off_mv,\n"
    "launch_skew_tolerance_ps, worst_lane, worst_half, worst_aggressor_phase_ps,\n"
    "delay_code, skew_code, eye_height_lane_L_mv, threshold_headroom_mv,\n"
    "trim_residual_mv, settled_ones_error_mv and settled_zeros_error_mv (the edge\n"
    "records' settled ends against high_mv and base_mv), and main_cursor_mv and h1_mv\n"
    "at the worst lane's instant.\n";

const char* const lane_help =
    "usage: babrx-model lane PARAMS --bits FILE [--first-bit N] [--lane L]\n"
    "                         --delay-code N --skew-code N --threshold-codes EH,EL,OH,OL\n"
    "                         [--trim-codes EH,EL,OH,OL] (--aggressor-phase PS | --no-aggressors)\n"
    "                         [--launch-skew PS] [--from-ps T] [--to-ps T]\n"
    "                         [--extra-offset LANE:SLICER:MV ...] [--no-mismatch]\n"
    "                         [--decisions FILE]\n"
    "\n"
    "Repeats a transistor lane run without noise or jitter. FILE holds the victim's\n"
    "serial bits as 0 and 1 characters, the first being bit --first-bit (default 0),\n"
    "whose source changes at (n - 1) UI. Bits outside the file are 0. The aggressors\n"
    "carry PRBS9 and PRBS11 from bit 0 at the given common phase. Trim codes are 6-bit\n"
    "(default 0). Decisions sampled between --from-ps and --to-ps count. --decisions\n"
    "writes every decision of a sent bit, inside the window or not, a line each:\n"
    "the bit, its slicer by name and its margin in mV (babrx-meas agreement reads it).\n"
    "\n"
    "Prints margin_mv (slicer input less the reference of the slicer that the previous\n"
    "sent bit selects, signed by the sent bit, least over the run), margin_time_ps,\n"
    "margin_bit, margin_slicer (0..3 for eh el oh ol), margin_with_offset_mv, decisions,\n"
    "errors and margin_SLICER_mv for each slicer in use.\n";

const char* const mismatch_help =
    "usage: babrx-model mismatch\n"
    "\n"
    "Prints the offsets that the named seeds babrx-lane-0 .. babrx-lane-15 and\n"
    "babrx-clock draw, 12 mV sigma, as offset_mv_LANE_SLICER (slicers eh el oh ol)\n"
    "and clock_offset_mv.\n";

const char* const trim_help =
    "usage: babrx-model trim PARAMS\n"
    "\n"
    "Prints trim_shift_CODE_mv, the move of a slicer's trip point at each 6-bit trim code\n"
    "CODE from 0 to 63 (bit 5 set moves it down, and gives a negative move), as the lane\n"
    "and the eye take it from the file's trim curve.\n";

// ARGUMENTS
// Numbers carry no scale suffix, because every option names its unit.
double plain_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value) || errno == ERANGE)
        throw Error(what + ": '" + text + "' is not a number");
    return value;
}

long whole_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw Error(what + ": '" + text + "' is not a whole number");
    return value;
}

class Arguments : public CommandLine {
public:
    Arguments(const std::vector<std::string>& args, const std::vector<OptionSpec>& specs)
        : CommandLine(args, specs, make_error<Error>)
    {
    }

    double number(const std::string& name) const { return plain_number(text(name), "--" + name); }

    double number_or(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    long count(const std::string& name) const { return whole_number(text(name), "--" + name); }

    long count_or(const std::string& name, long fallback) const
    {
        return has(name) ? count(name) : fallback;
    }

    void expect_positional(std::size_t count, const char* what) const
    {
        if (positional.size() != count)
            throw Error(std::string("expected ") + what + ", got " + std::to_string(positional.size()) +
                        " arguments");
    }
};

void add(Figures& figures, const std::string& name, double value, int decimals = 4)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    figures.emplace_back(name, text);
}

const char* const slicer_names[] = {"eh", "el", "oh", "ol"};

int slicer_index(const std::string& name)
{
    for (int slicer = 0; slicer < 4; ++slicer)
        if (name == slicer_names[slicer]) return slicer;
    throw Error("'" + name + "' is not a slicer (eh, el, oh, ol)");
}

struct ExtraOffset {
    int lane;
    int slicer;
    double mv;
};

ExtraOffset parse_extra_offset(const std::string& text)
{
    const std::size_t first = text.find(':');
    const std::size_t second = first == std::string::npos ? first : text.find(':', first + 1);
    if (second == std::string::npos) throw Error("--extra-offset '" + text + "' is not LANE:SLICER:MV");
    const long lane = whole_number(text.substr(0, first), "--extra-offset lane");
    if (lane < 0 || lane >= lanes) throw Error("--extra-offset lane " + std::to_string(lane) + " is not 0 to 15");
    return {static_cast<int>(lane), slicer_index(text.substr(first + 1, second - first - 1)),
            plain_number(text.substr(second + 1), "--extra-offset")};
}

std::array<int, 4> parse_codes(const std::string& text, int limit, const std::string& what)
{
    std::array<int, 4> codes{};
    std::size_t start = 0;
    for (int slicer = 0; slicer < 4; ++slicer) {
        const std::size_t comma = text.find(',', start);
        if ((slicer < 3) != (comma != std::string::npos))
            throw Error(what + " '" + text + "' is not four codes EH,EL,OH,OL");
        const long code = whole_number(text.substr(start, comma == std::string::npos ? comma : comma - start), what);
        if (code < 0 || code >= limit)
            throw Error(what + ": code " + std::to_string(code) + " is not 0 to " + std::to_string(limit - 1));
        codes[slicer] = static_cast<int>(code);
        start = comma + 1;
    }
    return codes;
}

std::array<std::array<double, 4>, 16> slicer_offsets(const Arguments& arguments)
{
    std::array<std::array<double, 4>, 16> offsets{};
    if (!arguments.has("no-mismatch"))
        for (int lane = 0; lane < lanes; ++lane) offsets[lane] = lane_offsets_mv(lane);
    for (const std::string& text : arguments.all("extra-offset")) {
        const ExtraOffset extra = parse_extra_offset(text);
        offsets[extra.lane][extra.slicer] += extra.mv;
    }
    return offsets;
}

std::optional<CodePair> code_pair(const Arguments& arguments, bool required)
{
    if (arguments.has("delay-code") != arguments.has("skew-code"))
        throw Error("give --delay-code and --skew-code together");
    if (!arguments.has("delay-code")) {
        if (required) throw Error("--delay-code and --skew-code are required");
        return std::nullopt;
    }
    const long delay = arguments.count("delay-code");
    const long skew = arguments.count("skew-code");
    if (delay < 0 || delay >= delay_codes) throw Error("--delay-code must be 0 to 127");
    if (skew < 0 || skew >= skew_codes) throw Error("--skew-code must be 0 to 15");
    return CodePair{static_cast<int>(delay), static_cast<int>(skew)};
}

void write_table(const std::string& path, const PlotTable& table)
{
    std::vector<babrx::Column> columns;
    for (std::size_t i = 0; i < table.names.size(); ++i) columns.push_back({table.names[i], &table.columns[i]});
    babrx::write_wrdata(path, columns);
}

// SUBCOMMANDS
Figures run_eye(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"lanes", true, false},
                                     {"delay-code", true, false},
                                     {"skew-code", true, false},
                                     {"extra-offset", true, true},
                                     {"no-mismatch", false, false},
                                     {"limit-mv", true, false},
                                     {"contour", true, false},
                                     {"bathtub", true, false}});
    arguments.expect_positional(1, "one parameter file");
    const Params params = read_params(arguments.positional[0]);

    ModuleSettings settings;
    settings.lanes = static_cast<int>(arguments.count_or("lanes", lanes));
    settings.codes = code_pair(arguments, false);
    settings.offset_mv = slicer_offsets(arguments);
    settings.clock_offset_mv = arguments.has("no-mismatch") ? 0.0 : clock_offset_mv();
    settings.limit_mv = arguments.number_or("limit-mv", 40.0);
    ModuleModel model(params, settings);
    const ModuleEye module = model.run();
    if (arguments.has("contour")) write_table(arguments.text("contour"), model.contour(module));
    if (arguments.has("bathtub")) write_table(arguments.text("bathtub"), model.bathtub(module));

    Figures figures;
    add(figures, "eye_height_mv", module.height_mv, 3);
    add(figures, "eye_height_in_step_mv", module.in_step_mv, 3);
    add(figures, "eye_height_dfe_off_mv", module.dfe_off_mv, 3);
    add(figures, "launch_skew_tolerance_ps", module.launch_skew_tolerance_ps, 2);
    figures.emplace_back("worst_lane", std::to_string(module.worst_lane));
    figures.emplace_back("worst_half", std::to_string(module.worst_half));
    add(figures, "worst_aggressor_phase_ps", module.worst_phase_ps, 2);
    figures.emplace_back("delay_code", std::to_string(module.codes.delay));
    figures.emplace_back("skew_code", std::to_string(module.codes.skew));
    for (std::size_t lane = 0; lane < module.lanes.size(); ++lane)
        add(figures, "eye_height_lane_" + std::to_string(lane) + "_mv", module.lanes[lane].height(), 3);
    add(figures, "threshold_headroom_mv", module.threshold_headroom_mv, 2);
    add(figures, "trim_residual_mv", module.trim_residual_mv, 2);
    add(figures, "settled_ones_error_mv", module.settled_ones_error_mv, 3);
    add(figures, "settled_zeros_error_mv", module.settled_zeros_error_mv, 3);
    add(figures, "main_cursor_mv", module.main_cursor_mv, 3);
    add(figures, "h1_mv", module.h1_mv, 3);
    return figures;
}

void write_decisions(const std::string& path, const std::vector<ReplayDecision>& decisions)
{
    std::ofstream file(path);
    if (!file) throw Error(path + ": cannot write");
    file << "# bit slicer margin_mv\n";
    char margin[32];
    for (const ReplayDecision& decision : decisions) {
        std::snprintf(margin, sizeof margin, "%.6g", decision.margin_mv);
        file << decision.bit << ' ' << slicer_names[decision.slicer] << ' ' << margin << '\n';
    }
    if (!file) throw Error(path + ": cannot write");
}

Figures run_lane(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"bits", true, false},
                                     {"first-bit", true, false},
                                     {"lane", true, false},
                                     {"delay-code", true, false},
                                     {"skew-code", true, false},
                                     {"threshold-codes", true, false},
                                     {"trim-codes", true, false},
                                     {"aggressor-phase", true, false},
                                     {"no-aggressors", false, false},
                                     {"launch-skew", true, false},
                                     {"from-ps", true, false},
                                     {"to-ps", true, false},
                                     {"extra-offset", true, true},
                                     {"no-mismatch", false, false},
                                     {"decisions", true, false}});
    arguments.expect_positional(1, "one parameter file");
    const Params params = read_params(arguments.positional[0]);

    ReplaySetup setup;
    setup.lane = static_cast<int>(arguments.count_or("lane", 0));
    if (setup.lane < 0 || setup.lane >= lanes) throw Error("--lane must be 0 to 15");
    const CodePair codes = *code_pair(arguments, true);
    setup.delay_code = codes.delay;
    setup.skew_code = codes.skew;
    setup.codes.threshold = parse_codes(arguments.text("threshold-codes"), threshold_codes, "--threshold-codes");
    if (arguments.has("trim-codes")) setup.codes.trim = parse_codes(arguments.text("trim-codes"), 64, "--trim-codes");
    setup.offset_mv = slicer_offsets(arguments)[setup.lane];
    setup.clock_offset_mv = arguments.has("no-mismatch") ? 0.0 : clock_offset_mv();
    if (arguments.has("aggressor-phase") == arguments.has("no-aggressors"))
        throw Error("give either --aggressor-phase or --no-aggressors");
    setup.aggressors = arguments.has("aggressor-phase");
    setup.aggressor_phase_ps = arguments.number_or("aggressor-phase", 0.0);
    setup.launch_skew_ps = arguments.number_or("launch-skew", 0.0);
    if (arguments.has("from-ps")) setup.from_ps = arguments.number("from-ps");
    if (arguments.has("to-ps")) setup.to_ps = arguments.number("to-ps");
    setup.first_bit = arguments.count_or("first-bit", 0);
    setup.bits = babrx::read_bit_file(arguments.text("bits"));

    const ReplayResult result = replay_lane(params, setup);
    if (arguments.has("decisions")) write_decisions(arguments.text("decisions"), result.every_decision);
    Figures figures;
    add(figures, "margin_mv", result.margin_mv, 3);
    add(figures, "margin_time_ps", result.time_ps, 2);
    figures.emplace_back("margin_bit", std::to_string(result.bit));
    figures.emplace_back("margin_slicer", std::to_string(result.slicer));
    add(figures, "margin_with_offset_mv", result.margin_with_offset_mv, 3);
    figures.emplace_back("decisions", std::to_string(result.decisions));
    figures.emplace_back("errors", std::to_string(result.errors));
    for (int slicer = 0; slicer < 4; ++slicer)
        if (result.slicer_margin_mv[slicer])
            add(figures, std::string("margin_") + slicer_names[slicer] + "_mv", *result.slicer_margin_mv[slicer], 3);
    return figures;
}

Figures run_mismatch(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {});
    arguments.expect_positional(0, "no arguments");
    Figures figures;
    for (int lane = 0; lane < lanes; ++lane) {
        const std::array<double, 4> offsets = lane_offsets_mv(lane);
        for (int slicer = 0; slicer < 4; ++slicer)
            add(figures, "offset_mv_" + std::to_string(lane) + "_" + slicer_names[slicer], offsets[slicer], 6);
    }
    add(figures, "clock_offset_mv", clock_offset_mv(), 6);
    return figures;
}

Figures run_trim(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {});
    arguments.expect_positional(1, "one parameter file");
    const Params params = read_params(arguments.positional[0]);
    Figures figures;
    for (int code = 0; code < 64; ++code)
        add(figures, "trim_shift_" + std::to_string(code) + "_mv", trim_shift_mv(params, code), 6);
    return figures;
}

const std::vector<Subcommand> subcommands = {
    {"eye", eye_help, run_eye},
    {"lane", lane_help, run_lane},
    {"mismatch", mismatch_help, run_mismatch},
    {"trim", trim_help, run_trim},
};

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_subcommand("babrx-model", usage_text, subcommands, args, out, err);
}

}  // namespace babrx::model
