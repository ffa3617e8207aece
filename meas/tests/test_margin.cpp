#include "babrx/measure.hpp"
#include "babrx/pattern.hpp"
#include "helpers.hpp"

namespace {

const double ui = 62.5e-12;
const double first_boundary = 200e-12;
const double low = 0.05;
const double high = 0.25;
const double weak_high = 0.19;
const std::size_t offset = 17;
const int bits = 200;

struct Slicer {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> threshold;
    std::vector<double> clock;
    long weak = -1;
};

double linear(double t, double centre, double width, double from, double to)
{
    const double x = (t - centre) / width + 0.5;
    if (x <= 0.0) return from;
    if (x >= 1.0) return to;
    return from + (to - from) * x;
}

// NRZ input with 40 ps edges at the bit boundaries, one even-numbered 1 after a 0 held weak, and a
// half-rate clock that rises at the centre of every even bit and falls at every odd one
Slicer make_slicer(double clock_shift)
{
    const std::vector<int> pattern = babrx::prbs7();
    Slicer s;
    auto bit = [&](long n) { return n < 0 ? 0 : pattern[(offset + n) % 127]; };
    for (long n = 50; n < bits; n += 2)
        if (bit(n) == 1 && bit(n - 1) == 0) {
            s.weak = n;
            break;
        }
    auto level = [&](long n) { return n == s.weak ? weak_high : (bit(n) ? high : low); };

    for (double t = 0.0; t <= first_boundary + bits * ui; t += 1e-12) {
        s.time.push_back(t);
        const long n = static_cast<long>(std::floor((t - first_boundary) / ui + 0.5));
        const double boundary = first_boundary + n * ui;
        s.input.push_back(linear(t, boundary, 40e-12, level(n - 1), level(n)));
        s.threshold.push_back(0.16);

        const long k = static_cast<long>(std::floor((t - first_boundary + clock_shift) / ui));
        const double edge = first_boundary + (k + 0.5) * ui - clock_shift;
        if (k < 0) s.clock.push_back(0.0);
        else if (k % 2 == 0) s.clock.push_back(linear(t, edge, 10e-12, 0.0, 0.7));
        else s.clock.push_back(linear(t, edge, 10e-12, 0.7, 0.0));
    }
    return s;
}

babrx::Table slicer_table(const Slicer& s)
{
    return make_table({{"time", &s.time}, {"v(in)", &s.input}, {"v(ref)", &s.threshold}, {"v(phi)", &s.clock}});
}

babrx::MarginSettings even_settings()
{
    babrx::MarginSettings settings;
    settings.column = "v(in)";
    settings.threshold = 0.15;
    settings.clock = "v(phi)";
    settings.clock_threshold = 0.35;
    settings.edge = babrx::Edge::rise;
    settings.pattern = babrx::prbs7();
    settings.offset = offset;
    settings.stride = 2;
    return settings;
}

}  // namespace

TEST(margin_known_offset)
{
    const Slicer s = make_slicer(0.0);
    EXPECT(s.weak > 0);
    const babrx::MarginResult result = babrx::sampling_margin(slicer_table(s), even_settings());
    EXPECT_NEAR(result.margin, weak_high - 0.15, 1e-6);
    EXPECT_NEAR(result.time, first_boundary + (s.weak + 0.5) * ui, 0.5e-12);
    EXPECT(result.errors == 0);
    EXPECT(result.samples == bits / 2);
}

TEST(margin_threshold_column)
{
    const Slicer s = make_slicer(0.0);
    babrx::MarginSettings settings = even_settings();
    settings.threshold_column = "v(ref)";
    EXPECT_NEAR(babrx::sampling_margin(slicer_table(s), settings).margin, weak_high - 0.16, 1e-6);
}

TEST(margin_align_finds_offset)
{
    const Slicer s = make_slicer(0.0);
    babrx::MarginSettings settings = even_settings();
    settings.offset = 0;
    settings.align = true;
    const babrx::MarginResult result = babrx::sampling_margin(slicer_table(s), settings);
    EXPECT(result.offset == offset);
    EXPECT_NEAR(result.margin, weak_high - 0.15, 1e-6);
}

TEST(margin_edge_and_bits_matter)
{
    const Slicer s = make_slicer(0.0);
    const babrx::Table table = slicer_table(s);

    babrx::MarginSettings odd = even_settings();
    odd.edge = babrx::Edge::fall;
    odd.offset = offset + 1;
    const babrx::MarginResult odd_result = babrx::sampling_margin(table, odd);
    EXPECT_NEAR(odd_result.margin, 0.1, 1e-6);
    EXPECT(odd_result.errors == 0);

    odd.offset = offset;
    const babrx::MarginResult wrong = babrx::sampling_margin(table, odd);
    EXPECT_NEAR(wrong.margin, -0.1, 1e-6);
    EXPECT(wrong.errors > 10);
}

TEST(margin_aperture)
{
    const Slicer s = make_slicer(25e-12);
    const babrx::Table table = slicer_table(s);
    babrx::MarginSettings settings = even_settings();
    settings.aperture = 25e-12;
    EXPECT_NEAR(babrx::sampling_margin(table, settings).margin, weak_high - 0.15, 1e-6);

    // 25 ps early the weak bit is only 26.25 ps into its 40 ps rise from a 0
    settings.aperture = 0.0;
    EXPECT_NEAR(babrx::sampling_margin(table, settings).margin,
                low + (weak_high - low) * 26.25 / 40.0 - 0.15, 1e-5);
}

TEST(margin_command_line)
{
    const Slicer s = make_slicer(0.0);
    const std::string path = check::scratch_file("slicer.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(in)", &s.input}, {"v(ref)", &s.threshold}, {"v(phi)", &s.clock}});
    std::vector<std::string> args{"margin", path, "--column", "v(in)", "--threshold", "v(ref)",
                                  "--clock", "v(phi)", "--clock-threshold", "0.35", "--stride", "2",
                                  "--skip", "4", "--align"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("margin_mv"), (weak_high - 0.16) * 1e3, 1e-3);
    EXPECT(result.figure("samples") == bits / 2 - 4);
    EXPECT(result.figure("offset") == (offset + 8) % 127);
    EXPECT(result.figure("errors") == 0);

    EXPECT(result.figures.count("kick_mv") == 0);
    EXPECT(result.figures.count("kick_read_mv") == 0);
    EXPECT(result.figures.count("margin_read_mv") == 0);

    args.insert(args.end(), {"--min-samples", "97"});
    EXPECT_FAILS_WITH(args, "fewer than the minimum of 97");
    args.resize(args.size() - 2);
    args.insert(args.end(), {"--offset", "3"});
    EXPECT_FAILS_WITH(args, "not both");
    args.resize(args.size() - 2);
    args[5] = "v(vref)";
    EXPECT_FAILS_WITH(args, "no column 'v(vref)'");
}

// DFE THRESHOLDS
namespace {

const double dfe_high = 0.17;
const double dfe_low = 0.11;

struct Levels {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> high;
    std::vector<double> low;
    std::vector<double> clock;
};

// Flat bits of 62.5 ps with 10 ps edges, sampled by a half-rate clock rising in the middle of
// the even bits. A 1 after a 0 sits at 0.25 V unless listed in weak_levels.
Levels make_levels(const std::vector<std::pair<long, double>>& weak_levels)
{
    const std::vector<int> pattern = babrx::prbs7();
    auto bit = [&](long n) { return n < 0 ? 0 : pattern[(offset + n) % 127]; };
    auto level = [&](long n) {
        for (const auto& weak : weak_levels)
            if (weak.first == n) return weak.second;
        return bit(n) ? 0.25 : 0.05;
    };
    Levels s;
    for (double t = 0.0; t <= first_boundary + bits * ui; t += 1e-12) {
        s.time.push_back(t);
        const long n = static_cast<long>(std::floor((t - first_boundary) / ui + 0.5));
        s.input.push_back(linear(t, first_boundary + n * ui, 10e-12, level(n - 1), level(n)));
        s.high.push_back(dfe_high);
        s.low.push_back(dfe_low);
        const long k = static_cast<long>(std::floor((t - first_boundary) / ui));
        const double edge = first_boundary + (k + 0.5) * ui;
        if (k < 0) s.clock.push_back(0.0);
        else if (k % 2 == 0) s.clock.push_back(linear(t, edge, 10e-12, 0.0, 0.7));
        else s.clock.push_back(linear(t, edge, 10e-12, 0.7, 0.0));
    }
    return s;
}

// even bits that are a 1 after a 0, and a 0 after a 0, from bit 40 on
std::vector<long> even_bits(int value, int previous)
{
    const std::vector<int> pattern = babrx::prbs7();
    std::vector<long> found;
    for (long n = 40; n < bits; n += 2)
        if (pattern[(offset + n) % 127] == value && pattern[(offset + n - 1) % 127] == previous) found.push_back(n);
    return found;
}

babrx::MarginSettings dfe_settings(const std::string& high, const std::string& low)
{
    babrx::MarginSettings settings = even_settings();
    settings.clock = "v(phi)";
    settings.threshold_high = babrx::Level{high, 0.0};
    settings.threshold_low = babrx::Level{low, 0.0};
    return settings;
}

babrx::Table levels_table(const Levels& s)
{
    return make_table({{"time", &s.time}, {"v(in)", &s.input}, {"v(hi)", &s.high}, {"v(lo)", &s.low}, {"v(phi)", &s.clock}});
}

}  // namespace

TEST(margin_dfe_picks_threshold_by_previous_bit)
{
    // a weak 1 after a 0 at 0.15 V clears the low threshold by 40 mV and fails the high one
    const std::vector<long> rising = even_bits(1, 0);
    EXPECT(rising.size() >= 2);
    const Levels s = make_levels({{rising[0], 0.15}});
    const babrx::Table table = levels_table(s);
    const babrx::MarginResult result = babrx::sampling_margin(table, dfe_settings("v(hi)", "v(lo)"));
    EXPECT_NEAR(result.margin, 0.15 - dfe_low, 1e-6);
    EXPECT_NEAR(result.time, first_boundary + (rising[0] + 0.5) * ui, 0.5e-12);
    EXPECT(result.errors == 0);

    // swapped thresholds put the weak bit and every 0 after a 1 ... on the wrong side
    const babrx::MarginResult swapped = babrx::sampling_margin(table, dfe_settings("v(lo)", "v(hi)"));
    EXPECT_NEAR(swapped.margin, 0.15 - dfe_high, 1e-6);
    EXPECT(swapped.errors == 1);

    // a single threshold at the high level sees the same bit 20 mV on the wrong side
    babrx::MarginSettings single = even_settings();
    single.threshold_column = "v(hi)";
    single.clock = "v(phi)";
    EXPECT_NEAR(babrx::sampling_margin(table, single).margin, 0.15 - dfe_high, 1e-6);
}

TEST(margin_dfe_least_of_two_in_both_orders)
{
    const std::vector<long> rising = even_bits(1, 0);
    const std::vector<long> low_after_low = even_bits(0, 0);
    EXPECT(rising.size() >= 1 && low_after_low.size() >= 1);
    // a 1 after a 0 at 0.16 V (50 mV) and a 0 after a 0 at 0.08 V (30 mV), then the other way
    const Levels first = make_levels({{rising[0], 0.16}, {low_after_low[0], 0.08}});
    const babrx::MarginResult a = babrx::sampling_margin(levels_table(first), dfe_settings("v(hi)", "v(lo)"));
    EXPECT_NEAR(a.margin, dfe_low - 0.08, 1e-6);
    EXPECT_NEAR(a.time, first_boundary + (low_after_low[0] + 0.5) * ui, 0.5e-12);

    const Levels second = make_levels({{rising[0], 0.13}, {low_after_low[0], 0.06}});
    const babrx::MarginResult b = babrx::sampling_margin(levels_table(second), dfe_settings("v(hi)", "v(lo)"));
    EXPECT_NEAR(b.margin, 0.13 - dfe_low, 1e-6);
    EXPECT_NEAR(b.time, first_boundary + (rising[0] + 0.5) * ui, 0.5e-12);
}

TEST(margin_dfe_command_line)
{
    const std::vector<long> rising = even_bits(1, 0);
    const Levels s = make_levels({{rising[0], 0.15}});
    const std::string path = check::scratch_file("dfe.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(in)", &s.input}, {"v(hi)", &s.high}, {"v(lo)", &s.low}, {"v(phi)", &s.clock}});
    std::vector<std::string> args{"margin", path, "--column", "v(in)", "--threshold-high", "v(hi)",
                                  "--threshold-low", "110m", "--clock", "v(phi)", "--clock-threshold", "0.35",
                                  "--stride", "2", "--align"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("margin_mv"), 40.0, 1e-3);
    EXPECT(result.figure("offset") == offset);
    EXPECT(result.figure("errors") == 0);

    std::vector<std::string> both = args;
    both.insert(both.end(), {"--threshold", "0.15"});
    EXPECT_FAILS_WITH(both, "not both");
    std::vector<std::string> lone = args;
    lone.erase(lone.begin() + 6, lone.begin() + 8);
    EXPECT_FAILS_WITH(lone, "--threshold-low is required");
    std::vector<std::string> wrong = args;
    wrong[5] = "v(high)";
    EXPECT_FAILS_WITH(wrong, "no column 'v(high)'");
}

TEST(margin_time_span)
{
    // the weak bit inside the span sets the margin, and outside it leaves the next least
    const std::vector<long> rising = even_bits(1, 0);
    const Levels s = make_levels({{rising[0], 0.15}});
    const babrx::Table table = levels_table(s);
    babrx::MarginSettings settings = dfe_settings("v(hi)", "v(lo)");
    settings.align = true;
    const double weak = first_boundary + (rising[0] + 0.5) * ui;
    settings.from = weak - 1e-12;
    settings.to = weak + 20 * ui;
    const babrx::MarginResult inside = babrx::sampling_margin(table, settings);
    EXPECT_NEAR(inside.margin, 0.15 - dfe_low, 1e-6);
    EXPECT(inside.samples == 11);
    settings.from = weak + 1e-12;
    const babrx::MarginResult after = babrx::sampling_margin(table, settings);
    EXPECT(after.samples == 10);
    EXPECT_NEAR(after.margin, dfe_low - 0.05, 1e-6);
    settings.from = 5e-9;
    EXPECT_THROWS(babrx::sampling_margin(table, settings));
}

// SENT SEQUENCE
namespace {

// the sent bits of the synthetic waveforms, bit n being PRBS7 bit offset + n
std::vector<int> sent_sequence(std::size_t count)
{
    const std::vector<int> pattern = babrx::prbs7();
    std::vector<int> sent;
    for (std::size_t n = 0; n < count; ++n) sent.push_back(pattern[(offset + n) % 127]);
    return sent;
}

}  // namespace

TEST(margin_sent_sequence_numbers_bits)
{
    const Slicer s = make_slicer(0.0);
    babrx::MarginSettings settings = even_settings();
    settings.pattern = sent_sequence(bits);
    settings.offset = 0;
    settings.skip = 4;
    settings.align = true;
    settings.wrap = false;
    const babrx::MarginResult result = babrx::sampling_margin(slicer_table(s), settings);
    EXPECT(result.offset == 8);
    EXPECT(result.errors == 0);
    EXPECT(result.decisions.size() == bits / 2 - 4);
    for (std::size_t k = 0; k < result.decisions.size(); ++k) EXPECT(result.decisions[k].bit == 8 + 2 * k);
    EXPECT(result.decisions[result.index].bit == static_cast<std::size_t>(s.weak));
    EXPECT_NEAR(result.decisions[result.index].margin, weak_high - 0.15, 1e-6);
    EXPECT(!result.decisions[result.index].low);
}

TEST(margin_sent_sequence_short_or_ambiguous_fails)
{
    const Slicer s = make_slicer(0.0);
    const babrx::Table table = slicer_table(s);
    babrx::MarginSettings settings = even_settings();
    settings.offset = 0;
    settings.wrap = false;
    settings.align = true;
    settings.pattern = sent_sequence(150);
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "shorter than the 199 bits");

    // 15 instants in a sequence that repeats PRBS7 twice: offsets 0 and 127 fit equally
    settings.pattern = sent_sequence(300);
    settings.to = first_boundary + 30 * ui;
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "cannot be numbered");
    settings.wrap = true;
    EXPECT(babrx::sampling_margin(table, settings).offset == 0);

    settings.wrap = false;
    settings.align = false;
    settings.offset = 290;
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "beyond the sent sequence");
}

TEST(margin_dfe_decision_file)
{
    const std::vector<long> rising = even_bits(1, 0);
    const Levels s = make_levels({{rising[0], 0.15}});
    const std::string path = check::scratch_file("dfe_sent.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(in)", &s.input}, {"v(hi)", &s.high}, {"v(lo)", &s.low}, {"v(phi)", &s.clock}});
    const std::string sent = check::scratch_file("sent.bits");
    babrx::write_bit_file(sent, sent_sequence(bits));
    const std::string decisions = check::scratch_file("even.dec");
    std::vector<std::string> args{"margin", path, "--column", "v(in)", "--threshold-high", "v(hi)",
                                  "--threshold-low", "v(lo)", "--clock", "v(phi)", "--clock-threshold", "0.35",
                                  "--stride", "2", "--align", "--pattern", sent, "--no-wrap",
                                  "--decisions", decisions, "--slicer-names", "eh,el"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("margin_mv"), 40.0, 1e-3);
    EXPECT(result.figure("margin_bit") == rising[0]);
    EXPECT(result.figure("offset") == 0);

    // every instant is written, the weak 1 after a 0 against the low threshold, a 0 after a 1
    // against the high one
    const std::vector<babrx::DecisionMargin> written = babrx::read_decisions(decisions);
    EXPECT(written.size() == bits / 2);
    const std::vector<int> pattern = sent_sequence(bits);
    for (std::size_t k = 0; k < written.size(); ++k) {
        EXPECT(written[k].bit == static_cast<long>(2 * k));
        const bool after_one = k > 0 && pattern[2 * k - 1] == 1;
        EXPECT(written[k].slicer == (after_one ? "eh" : "el"));
    }
    EXPECT_NEAR(written[rising[0] / 2].margin_mv, 40.0, 1e-3);

    std::vector<std::string> one = args;
    one.back() = "eh";
    EXPECT_FAILS_WITH(one, "two names, high then low");
    std::vector<std::string> unwritten = args;
    unwritten.erase(unwritten.begin() + 17, unwritten.begin() + 19);
    EXPECT_FAILS_WITH(unwritten, "--slicer-names goes with --decisions");
}

// KICKBACK
namespace {

const double kick_low = 0.008;   // V, kick at the low level
const double kick_high = 0.004;  // V, kick at the high level

double bump_at(double level) { return kick_low + (kick_high - kick_low) * (level - low) / (high - low); }

// The slicers' own kick, a bump from 1 ps before each rising crossing to 9 ps after it, flat from
// 1 ps after, whose height falls linearly from 8 mV at the low level to 4 mV at the high one. The
// input is flat over every bump, so the level is the input there before the bump is added.
Slicer kicked_slicer()
{
    Slicer s = make_slicer(0.0);
    for (std::size_t i = 0; i < s.time.size(); ++i) {
        const double t = s.time[i];
        const long k = static_cast<long>(std::floor((t - first_boundary) / ui));
        if (k < 0 || k % 2 != 0) continue;
        const double edge = first_boundary + (k + 0.5) * ui;
        const double shape = linear(t, edge, 2e-12, 0.0, 1.0) - linear(t, edge + 9e-12, 2e-12, 0.0, 1.0);
        s.input[i] += bump_at(s.input[i]) * shape;
    }
    return s;
}

// levels of the even bits, which the rising clock samples
std::vector<double> even_levels(const Slicer& s)
{
    const std::vector<int> pattern = babrx::prbs7();
    std::vector<double> levels;
    for (long n = 0; n < bits; n += 2)
        levels.push_back(n == s.weak ? weak_high : (pattern[(offset + n) % 127] ? high : low));
    return levels;
}

double mean(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values) sum += value;
    return sum / static_cast<double>(values.size());
}

babrx::MarginSettings kicked_settings(const std::vector<babrx::KickPoint>& table)
{
    babrx::MarginSettings settings = even_settings();
    settings.aperture = 5e-12;
    settings.kick_lead = 4e-12;
    settings.kick_table = table;
    return settings;
}

// The kicked waveform written to a scratch file, and the margin command on it without a kick table
std::vector<std::string> kicked_command(const Slicer& s)
{
    const std::string path = check::scratch_file("kicked.txt");
    babrx::write_wrdata(path, {{"time", &s.time}, {"v(in)", &s.input}, {"v(ref)", &s.threshold}, {"v(phi)", &s.clock}});
    return {"margin", path, "--column", "v(in)", "--threshold", "150m", "--clock", "v(phi)",
            "--clock-threshold", "0.35", "--stride", "2", "--align", "--aperture", "5p"};
}

}  // namespace

TEST(margin_kickback_taken_off)
{
    const Slicer s = kicked_slicer();
    const babrx::Table table = slicer_table(s);
    const std::vector<double> levels = even_levels(s);
    EXPECT(levels.size() == bits / 2);
    std::vector<double> bumps;
    for (double level : levels) bumps.push_back(bump_at(level));
    const double weak_bump = bump_at(weak_high);
    EXPECT_NEAR(weak_bump, 0.0052, 1e-12);

    babrx::MarginSettings settings = even_settings();
    settings.aperture = 5e-12;
    const babrx::MarginResult plain = babrx::sampling_margin(table, settings);
    EXPECT_NEAR(plain.margin, weak_high - 0.15 + weak_bump, 1e-6);
    EXPECT_NEAR(plain.kick, 0.0, 1e-12);

    // the table that matches the bump gives the margins without it
    const babrx::MarginResult result = babrx::sampling_margin(table, kicked_settings({{low, kick_low}, {high, kick_high}}));
    EXPECT(result.samples == bits / 2);
    EXPECT(result.errors == 0);
    EXPECT_NEAR(result.margin, weak_high - 0.15, 1e-6);
    EXPECT_NEAR(result.time, first_boundary + (s.weak + 0.5) * ui + 5e-12, 0.5e-12);
    EXPECT_NEAR(result.kick, mean(bumps), 1e-6);
    EXPECT_NEAR(result.kick_read, mean(bumps), 1e-6);
    EXPECT_NEAR(result.margin_read, weak_high - 0.15 + weak_bump, 1e-6);
    for (std::size_t k = 0; k < levels.size(); ++k)
        EXPECT_NEAR(result.decisions[k].margin, levels[k] == low ? 0.1 : levels[k] - 0.15, 1e-6);

    // kicks given to the wrong levels take 4 mV too much off a 1 at the high level and 4 mV too
    // little off a 0, and 1.6 mV too much off the weak 1, so every margin falls by that much
    const babrx::MarginResult swapped = babrx::sampling_margin(table, kicked_settings({{low, kick_high}, {high, kick_low}}));
    EXPECT(swapped.decisions.size() == levels.size());
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double fall = levels[k] == weak_high ? 0.0016 : 0.004;
        EXPECT_NEAR(swapped.decisions[k].margin, result.decisions[k].margin - fall, 1e-6);
    }
    EXPECT_NEAR(swapped.margin, weak_high - 0.15 - 0.0016, 1e-6);
    EXPECT_NEAR(swapped.kick_read, mean(bumps), 1e-6);
    EXPECT_NEAR(swapped.kick, kick_low + kick_high - mean(bumps), 1e-6);
    EXPECT_NEAR(swapped.margin_read, result.margin_read, 1e-6);

    // a lead that falls inside the bump reads only part of it
    settings = kicked_settings({{low, kick_low}, {high, kick_high}});
    settings.kick_lead = -0.5e-12;
    EXPECT(babrx::sampling_margin(table, settings).kick_read < mean(bumps) - 1e-3);
}

TEST(margin_kick_table_interpolates)
{
    const std::vector<babrx::KickPoint> table{{0.0, 0.010}, {0.1, 0.004}, {0.3, 0.006}};
    EXPECT_NEAR(babrx::kick_at(table, 0.05), 0.007, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.2), 0.005, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.25), 0.0055, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.1), 0.004, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.0), 0.010, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.3), 0.006, 1e-12);

    // held at the end values beyond the table
    EXPECT_NEAR(babrx::kick_at(table, -0.2), 0.010, 1e-12);
    EXPECT_NEAR(babrx::kick_at(table, 0.7), 0.006, 1e-12);
}

TEST(margin_kick_table_held_beyond_ends)
{
    // a table from 0.1 V to 0.2 V holds 8 mV at the low level and 4 mV at the high one, which
    // matches the bump there, and gives 4.4 mV at the weak 1, 0.8 mV short of its bump
    const Slicer s = kicked_slicer();
    const std::vector<double> levels = even_levels(s);
    const babrx::MarginResult result =
        babrx::sampling_margin(slicer_table(s), kicked_settings({{0.1, kick_low}, {0.2, kick_high}}));
    std::vector<double> taken;
    for (double level : levels) taken.push_back(level == weak_high ? 0.0044 : bump_at(level));
    EXPECT_NEAR(result.kick, mean(taken), 1e-6);
    EXPECT_NEAR(result.margin, weak_high - 0.15 + 0.0008, 1e-6);
    for (std::size_t k = 0; k < levels.size(); ++k)
        if (levels[k] != weak_high) EXPECT_NEAR(result.decisions[k].margin, 0.1, 1e-6);
}

TEST(margin_kick_table_needs_lead)
{
    const babrx::Table table = slicer_table(kicked_slicer());
    babrx::MarginSettings settings = kicked_settings({{low, kick_low}, {high, kick_high}});
    settings.kick_lead.reset();
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "go together");
    settings = kicked_settings({});
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "go together");
    settings = kicked_settings({{low, kick_low}});
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "at least two points");
    settings = kicked_settings({{high, kick_high}, {low, kick_low}});
    EXPECT_THROWS_AS(babrx::sampling_margin(table, settings), babrx::MeasError, "must increase strictly");
}

TEST(margin_kick_command_line)
{
    const Slicer s = kicked_slicer();
    const std::vector<std::string> base = kicked_command(s);
    std::vector<double> bumps;
    for (double level : even_levels(s)) bumps.push_back(bump_at(level));

    std::vector<std::string> args = base;
    args.insert(args.end(), {"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "0.25:0.004"});
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT_NEAR(result.figure("margin_mv"), (weak_high - 0.15) * 1e3, 1e-3);
    EXPECT_NEAR(result.figure("kick_mv"), mean(bumps) * 1e3, 1e-3);
    EXPECT_NEAR(result.figure("kick_read_mv"), mean(bumps) * 1e3, 1e-3);
    EXPECT_NEAR(result.figure("margin_read_mv"), (weak_high - 0.15 + bump_at(weak_high)) * 1e3, 1e-3);
    EXPECT(result.figure("errors") == 0);
    EXPECT(result.figure("offset") == offset);

    std::vector<std::string> swapped = base;
    swapped.insert(swapped.end(), {"--kick-lead", "4p", "--kick", "50m:4m", "--kick", "0.25:0.008"});
    const Run wrong = run(swapped);
    if (wrong.code != 0) check::fail(wrong.err, __FILE__, __LINE__);
    EXPECT_NEAR(wrong.figure("margin_mv"), (weak_high - 0.15 - 0.0016) * 1e3, 1e-3);
    EXPECT_NEAR(wrong.figure("kick_read_mv"), mean(bumps) * 1e3, 1e-3);
}

TEST(margin_kick_garbled_fails)
{
    const Slicer s = kicked_slicer();
    const std::vector<std::string> base = kicked_command(s);
    auto with = [&](const std::vector<std::string>& extra) {
        std::vector<std::string> args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };

    EXPECT_FAILS_WITH(with({"--kick", "50m:8m", "--kick", "0.25:4m"}), "--kick goes with --kick-lead");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p"}), "--kick-lead needs a kick table from --kick");
    EXPECT_FAILS_WITH(with({"--kick-lead", "0", "--kick", "50m:8m", "--kick", "0.25:4m"}), "--kick-lead must be positive");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m"}), "at least two points, 1 given");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "0.25:4m", "--kick", "50m:8m"}), "must increase strictly");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "50m:4m"}), "must increase strictly");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "0.25=4m"}), "is not LEVEL:KICK");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "0.25"}), "is not LEVEL:KICK");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "0.25:four"}), "'four' is not a finite number");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "low:8m", "--kick", "0.25:4m"}), "--kick level: 'low'");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "1e999:4m"}), "not a finite number");
    EXPECT_FAILS_WITH(with({"--kick-lead", "4p", "--kick", "50m:8m", "--kick", "0.25:4m:1m"}), "not a finite number");
}
