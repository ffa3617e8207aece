#pragma once

#include <array>
#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "babrx/pulse.hpp"
#include "babrx/waveform.hpp"
#include "babrx/wrdata.hpp"

namespace babrx {

// BASELINE
struct Baseline {
    std::optional<double> level;
    std::optional<double> time;  // the level is read from the column at this instant
};

double baseline_level(const std::vector<double>& time, const std::vector<double>& value,
                      const Baseline& baseline);

// BITS
struct BitsSettings {
    std::string clock;
    double clock_threshold = 0.0;
    Edge edge = Edge::rise;
    double delay = 0.0;
    std::vector<std::string> data;  // serial order within a word
    double threshold = 0.0;
    std::size_t skip_words = 0;
    std::vector<int> pattern;
    std::size_t min_bits = 127;
};

struct BitsResult {
    std::size_t words = 0;
    std::size_t bits = 0;
    std::size_t errors = 0;
    std::size_t offset = 0;
    std::vector<int> received;
};

BitsResult check_bits(const Table& table, const BitsSettings& settings);

// ENERGY
struct Supply {
    std::string name;
    std::string voltage_column;  // empty when the voltage is fixed
    double voltage = 0.0;
    std::string current_column;
};

Supply parse_supply(const std::string& text);

struct EnergySettings {
    std::vector<Supply> supplies;
    std::optional<double> from;
    std::optional<double> to;
    std::optional<double> bit_period;
    std::optional<double> bit_count;
};

struct SupplyEnergy {
    std::string name;
    double energy = 0.0;  // J
    double power = 0.0;   // W
};

struct EnergyResult {
    double from = 0.0;
    double to = 0.0;
    std::optional<double> bits;
    std::vector<SupplyEnergy> supplies;
};

EnergyResult supply_energy(const Table& table, const EnergySettings& settings);

// CURSORS
struct CursorSettings {
    std::string column;
    double ui = 0.0;
    double launch = 0.0;
    Baseline baseline;
    int pre = 2;
    int post = 8;
};

struct Cursors {
    double peak_time = 0.0;
    double h0 = 0.0;
    std::vector<double> pre;   // hm1, hm2, ...
    std::vector<double> post;  // h1, h2, ...
};

Cursors pulse_cursors(const Table& table, const CursorSettings& settings);

// S21 PULSE
Transfer transfer_from_table(const Table& table, const std::string& column,
                             const std::string& reference, double scale);

struct PulseComparison {
    double error_pct = 0.0;
    double h0_ifft = 0.0;
    double h0_tran = 0.0;
    double peak_time_ifft = 0.0;
    double peak_time_tran = 0.0;
};

// The transient peak is searched from the launch on. The window runs from pre UI before to
// post UI after it.
PulseComparison compare_pulses(const Waveform& ifft, const std::vector<double>& time,
                               const std::vector<double>& value, double baseline, double launch,
                               double ui, double pre, double post);

// WORST
enum class WorstBy { magnitude, minimum, maximum };

struct Named {
    std::string name;
    double value = 0.0;
};

Named parse_named(const std::string& text);

// Ties go to the earlier entry.
Named pick_worst(const std::vector<Named>& values, WorstBy by);

// MARGIN
struct Level {
    std::string column;  // empty when the level is fixed
    double value = 0.0;
};

Level parse_level(const std::string& text, const std::string& what);

// KICKBACK TABLE
struct KickPoint {
    double level = 0.0;  // V, input before the clock crossing
    double kick = 0.0;   // V, the slicers' own kick at that level
};

KickPoint parse_kick_point(const std::string& text, const std::string& what);

// Fails on fewer than two points, a level that does not rise above the one before, or a value
// that is not finite.
void check_kick_table(const std::vector<KickPoint>& table, const std::string& what);

// Linear between points, and the end value beyond either end.
double kick_at(const std::vector<KickPoint>& table, double level);

struct MarginSettings {
    std::string column;
    std::string threshold_column;  // empty when the threshold is fixed
    double threshold = 0.0;
    std::optional<Level> threshold_high;  // with threshold_low, picked by the previous sent bit
    std::optional<Level> threshold_low;
    std::string clock;
    double clock_threshold = 0.0;
    Edge edge = Edge::fall;
    double aperture = 0.0;
    std::size_t skip = 0;
    std::optional<double> from;  // instants outside [from, to] are left out
    std::optional<double> to;
    std::vector<int> pattern;
    std::size_t offset = 0;
    std::size_t stride = 1;
    bool align = false;
    bool wrap = true;  // false: the pattern is the sent sequence itself, numbered from its first bit
    std::size_t min_samples = 1;
    // The input this long before each clock crossing is the level at which the kick table is
    // read, and the kick found there is taken off that instant's input before the margins.
    std::optional<double> kick_lead;
    std::vector<KickPoint> kick_table;  // measured with the input held at DC levels
};

struct SampledDecision {
    std::size_t bit = 0;  // pattern bit, modulo the period when the pattern wraps
    bool low = false;     // decided against the low threshold (a 0 sent before)
    double margin = 0.0;  // V
    double time = 0.0;
};

struct MarginResult {
    double margin = 0.0;  // V
    double time = 0.0;
    std::size_t index = 0;
    std::size_t samples = 0;
    std::size_t errors = 0;
    std::size_t offset = 0;
    std::vector<SampledDecision> decisions;
    double kick = 0.0;         // V, mean kick taken off the input (0 without a lead)
    double kick_read = 0.0;    // V, mean of the input less the input at the lead
    double margin_read = 0.0;  // V, least margin of the input as read, before the kick is taken off
};

MarginResult sampling_margin(const Table& table, const MarginSettings& settings);

// AGREEMENT
// Decision files hold one decision a line, "BIT SLICER MARGIN_MV", with # comments.
struct DecisionMargin {
    long bit = 0;  // index into the sent sequence
    std::string slicer;
    double margin_mv = 0.0;
};

std::vector<DecisionMargin> read_decisions(const std::string& path);
void write_decisions(const std::string& path, const std::vector<DecisionMargin>& decisions);

struct PairedDecision {
    long bit = 0;
    int slicer = 0;  // index into the slicer names
    double reference_mv = 0.0;
    double model_mv = 0.0;

    double difference_mv() const { return model_mv - reference_mv; }
};

struct Agreement {
    std::size_t pairs = 0;
    PairedDecision reference_least;  // least reference margin
    PairedDecision model_least;      // least model margin
    PairedDecision largest;          // largest |model - reference|
    double error_at_reference_pct = 0.0;
    double error_at_model_pct = 0.0;
    std::vector<PairedDecision> paired;  // in the order of their bits
};

// The mean of model - reference over the decisions of sent zeros and of sent ones. Half their
// difference is an offset of the model's input against the reference's, and their mean is how much
// larger the model's eye is.
struct InputErrors {
    std::size_t zeros = 0;
    std::size_t ones = 0;
    double zeros_gap_mv = 0.0;
    double ones_gap_mv = 0.0;

    double offset_mv() const { return (zeros_gap_mv - ones_gap_mv) / 2.0; }
    double eye_mv() const { return (zeros_gap_mv + ones_gap_mv) / 2.0; }
};

InputErrors input_errors(const std::vector<PairedDecision>& paired, const std::vector<int>& sent);

// Pairs every reference decision with the model's of the same bit. The model may hold decisions
// beyond the reference's first and last bits, never a gap inside them.
Agreement compare_decisions(const std::vector<DecisionMargin>& reference, const std::vector<DecisionMargin>& model,
                            const std::vector<std::string>& slicers, std::optional<std::size_t> pairs);

// EDGES
struct EdgeWindow {
    std::string label;
    double from = 0.0;
    double to = 0.0;
};

struct EdgeSettings {
    std::string column;
    double threshold = 0.0;
    Edge edge = Edge::rise;
    std::vector<EdgeWindow> windows;  // none: the whole record, labelled "edges"
    std::optional<double> period;
    double origin = 0.0;
};

struct EdgeSummary {
    std::string label;
    std::size_t count = 0;
    double first = 0.0;
    double last = 0.0;
    double phase = 0.0;   // circular mean of (t - origin) modulo the period, in [0, period)
    double spread = 0.0;  // largest less smallest phase, unwrapped about the first edge
};

std::vector<EdgeSummary> edge_times(const Table& table, const EdgeSettings& settings);

// TOGGLES
struct ToggleSettings {
    std::vector<std::string> columns;
    double threshold = 0.0;
    double from = 0.0;
    double to = 0.0;
    std::size_t min_edges = 1;  // a column with fewer crossings in the window is flat
};

struct ToggleCount {
    std::size_t toggling = 0;         // columns with at least min_edges crossings in [from, to)
    std::vector<std::size_t> edges;   // crossings of each column in either direction, in order given
};

ToggleCount count_toggles(const Table& table, const ToggleSettings& settings);

// RESAMPLE
struct ResampleSettings {
    std::string column;
    std::string reference;  // subtracted at every instant when given
    double from = 0.0;
    double to = 0.0;
    double step = 0.0;
    std::optional<double> difference;  // the same quantity this much earlier is subtracted
    double scale = 1.0;
};

// Samples at from + k * step up to and including to, within a millionth of a step.
Waveform resample(const Table& table, const ResampleSettings& settings);

// CONVOLVE
struct ConvolveSettings {
    ResampleSettings input;     // column less reference between from and to, at the IFFT step
    std::string ac_column;
    std::string ac_reference;
    double ac_scale = 1.0;
    std::optional<double> fmax;
    double duration = 20e-9;
    double out_from = 0.0;
    double out_to = 0.0;
    double out_step = 0.0;
    double scale = 1.0;
};

struct Convolved {
    Waveform output;
    double input_peak = 0.0;  // largest magnitude of the input
    double input_end = 0.0;   // its last sample
    double largest_phase_step = 0.0;
};

// The input, zero outside its window, through the transfer ac_scale x ac_column / ac_reference.
Convolved convolve(const Table& tran, const Table& ac, const ConvolveSettings& settings);

// The response of the transfer to input on the grid, sampled every out_step from out_from to
// out_to and multiplied by scale. A span that runs into the record's last sixteenth, where the
// wrapped pre-ringing lies, or before its start fails.
Waveform sampled_response(const Transfer& transfer, const Waveform& input, const IfftGrid& grid, double out_from,
                          double out_to, double out_step, double scale);

// EDGE RESPONSES
// One transient holds, for each half, a copy that rises at rise_at and falls back at fall_at,
// against a quiet reference. The input before split is the rise, held at its level after it, and
// the rest is the fall. Each is passed through the transfer as a step.
struct StepSettings {
    std::array<std::string, 2> column;  // even, odd
    std::string reference;
    double from = 0.0;
    double split = 0.0;
    double to = 0.0;
    double settle = 100e-12;  // the rise's move over this span before split is reported
    std::optional<double> settled;  // static level of the difference, against which the rise at split is read
    double rise_at = 0.0;
    double fall_at = 0.0;
    double step = 0.25e-12;
    std::string ac_column;
    std::string ac_reference;
    double ac_scale = 1.0;
    std::optional<double> fmax;
    double duration = 40e-9;
    double out_from = 0.0;  // output instants from each edge time
    double out_to = 0.0;
    double out_step = 0.0;
    double scale = 1.0;
};

struct EdgeRecords {
    double start = 0.0;  // time of sample 0 from the edge
    double step = 0.0;
    std::array<std::vector<double>, 2> rise;  // even, odd
    std::array<std::vector<double>, 2> fall;
};

struct Steps {
    EdgeRecords records;
    double settle_pct = 0.0;  // largest move of the rise over the settle span, percent of its level
    double end_pct = 0.0;     // largest input left at --to, percent of the rise's level
    double split_error_pct = 0.0;  // rise at split less settled, percent of settled, the larger of the halves
    double largest_phase_step = 0.0;
};

Steps edge_steps(const Table& tran, const Table& ac, const StepSettings& settings);

// base + for every change of the bits, the rise (0 to 1) or the fall (1 to 0) of its half, at t
// from bit 0's edge. Bit n's edge lies n UI later for even n and (n - 1) UI later for odd n,
// because the odd records are timed from the even bit before them. The bits before bit 0 are 0,
// and a record holds its last sample after its end.
double edge_sum(const EdgeRecords& records, const std::vector<int>& bits, double ui, double base, double t);

}  // namespace babrx
