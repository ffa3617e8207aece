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

    args.insert(args.end(), {"--kick-lead", "4p"});
    const Run kicked = run(args);
    if (kicked.code != 0) check::fail(kicked.err, __FILE__, __LINE__);
    EXPECT_NEAR(kicked.figure("kick_mv"), 0.0, 1e-9);
    EXPECT_NEAR(kicked.figure("margin_read_mv"), (weak_high - 0.16) * 1e3, 1e-3);
    args.back() = "0";
    EXPECT_FAILS_WITH(args, "--kick-lead must be positive");
    args.resize(args.size() - 2);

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

// The slicers' own kickback, a 6 mV bump from 1 ps before each sampling crossing to 9 ps after
// it, flat from 1 ps after, is read with a 4 ps lead and taken off before the margins.
TEST(margin_kickback_taken_off)
{
    Slicer s = make_slicer(0.0);
    const double kick = 0.006;
    for (std::size_t i = 0; i < s.time.size(); ++i) {
        const double t = s.time[i];
        const long k = static_cast<long>(std::floor((t - first_boundary) / ui));
        if (k < 0 || k % 2 != 0) continue;
        const double edge = first_boundary + (k + 0.5) * ui;
        s.input[i] += linear(t, edge, 2e-12, 0.0, kick) - linear(t, edge + 9e-12, 2e-12, 0.0, kick);
    }
    const babrx::Table table = slicer_table(s);
    babrx::MarginSettings settings = even_settings();
    settings.aperture = 5e-12;
    const babrx::MarginResult plain = babrx::sampling_margin(table, settings);
    EXPECT_NEAR(plain.margin, weak_high - 0.15 + kick, 1e-6);
    EXPECT_NEAR(plain.kick, 0.0, 1e-12);

    settings.kick_lead = 4e-12;
    const babrx::MarginResult result = babrx::sampling_margin(table, settings);
    EXPECT_NEAR(result.kick, kick, 1e-6);
    EXPECT_NEAR(result.margin, weak_high - 0.15, 1e-6);
    EXPECT_NEAR(result.margin_read, weak_high - 0.15 + kick, 1e-6);
    EXPECT(result.errors == 0);

    // a lead that falls inside the bump reads only part of it
    settings.kick_lead = -0.5e-12;
    EXPECT(babrx::sampling_margin(table, settings).kick < kick - 1e-3);
}
