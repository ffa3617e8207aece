#include "babrx/measure.hpp"
#include "babrx/pattern.hpp"
#include "helpers.hpp"

namespace {

const double ui = 62.5e-12;
const double word = 8 * ui;
const double first_edge = 300e-12;
const double edge_time = 20e-12;
const double vdd = 0.7;
const int words = 40;

struct Lane {
    std::vector<double> time;
    std::vector<double> clock;
    std::vector<std::vector<double>> data{8};
    std::vector<std::string> names;
};

double ramp(double t, double centre, double from, double to)
{
    const double x = (t - centre) / edge_time + 0.5;
    if (x <= 0.0) return from;
    if (x >= 1.0) return to;
    return from + (to - from) * x;
}

// Each column holds its bit of word w from 0.75 word before to 0.25 word after the clock's
// rising edge w, so a falling edge sees the next word.
Lane make_lane(const std::vector<int>& pattern, std::size_t offset, long flipped = -1, bool inverted = false)
{
    auto bit = [&](long n) {
        if (n < 0) return 0;
        int b = pattern[(offset + static_cast<std::size_t>(n)) % pattern.size()];
        if (n == flipped) b ^= 1;
        return inverted ? b ^ 1 : b;
    };

    Lane lane;
    for (int j = 0; j < 8; ++j) lane.names.push_back("v(d" + std::to_string(j) + ")");
    const double stop = first_edge + words * word;
    for (double t = 0.0; t <= stop; t += 5e-12) {
        lane.time.push_back(t);

        const double phase = t - first_edge;
        const long nearest = std::lround(phase / word);
        double clock = 0.0;
        for (long w = std::max(0L, nearest - 1); w <= std::min<long>(words - 1, nearest + 1); ++w) {
            const double rise = first_edge + w * word;
            clock = std::max(clock, std::min(ramp(t, rise, 0.0, vdd), ramp(t, rise + 0.5 * word, vdd, 0.0)));
        }
        lane.clock.push_back(clock);

        const long held = static_cast<long>(std::floor((phase + 0.75 * word) / word));
        const double change = first_edge + (held - 1) * word + 0.25 * word;
        for (int j = 0; j < 8; ++j)
            lane.data[j].push_back(ramp(t, change, vdd * bit(8 * (held - 1) + j), vdd * bit(8 * held + j)));
    }
    return lane;
}

babrx::Table lane_table(const Lane& lane)
{
    std::vector<babrx::Column> columns{{"time", &lane.time}, {"v(clk_word)", &lane.clock}};
    for (int j = 0; j < 8; ++j) columns.push_back({lane.names[j], &lane.data[j]});
    return make_table(columns);
}

babrx::BitsSettings lane_settings(const Lane& lane)
{
    babrx::BitsSettings settings;
    settings.clock = "v(clk_word)";
    settings.clock_threshold = vdd / 2;
    settings.data = lane.names;
    settings.threshold = vdd / 2;
    settings.pattern = babrx::prbs7();
    return settings;
}

}  // namespace

// PRBS7
TEST(prbs7_against_shift_register)
{
    const std::vector<int> bits = babrx::prbs7();
    EXPECT(bits.size() == 127);
    int ones = 0;
    for (int b : bits) ones += b;
    EXPECT(ones == 64);

    // Shift register with feedback from stages 6 and 7, loaded with ones
    unsigned state = 0x7f;
    for (std::size_t i = 0; i < 254; ++i) {
        const unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7fu;
        EXPECT(static_cast<int>(feedback) == bits[(7 + i) % 127]);
    }
}

TEST(align_every_rotation)
{
    const std::vector<int> bits = babrx::prbs7();
    for (std::size_t offset : {0u, 1u, 64u, 126u}) {
        std::vector<int> received;
        for (std::size_t i = 0; i < 300; ++i) received.push_back(bits[(offset + i) % 127]);
        const babrx::Alignment found = babrx::align(received, bits);
        EXPECT(found.offset == offset && found.errors == 0 && found.compared == 300);
    }
}

// BITS
TEST(bits_clean_lane)
{
    const Lane lane = make_lane(babrx::prbs7(), 5);
    const babrx::BitsResult result = babrx::check_bits(lane_table(lane), lane_settings(lane));
    EXPECT(result.errors == 0);
    EXPECT(result.offset == 5);
    EXPECT(result.words == words);
    EXPECT(result.bits == 8 * words);
}

TEST(bits_one_planted_error)
{
    const Lane lane = make_lane(babrx::prbs7(), 5, 8 * 20 + 3);
    const babrx::BitsResult result = babrx::check_bits(lane_table(lane), lane_settings(lane));
    EXPECT(result.errors == 1);
    EXPECT(result.offset == 5);
}

TEST(bits_shifted_start)
{
    const Lane lane = make_lane(babrx::prbs7(), 90);
    const babrx::BitsResult result = babrx::check_bits(lane_table(lane), lane_settings(lane));
    EXPECT(result.errors == 0);
    EXPECT(result.offset == 90);

    babrx::BitsSettings skipped = lane_settings(lane);
    skipped.skip_words = 2;
    const babrx::BitsResult later = babrx::check_bits(lane_table(lane), skipped);
    EXPECT(later.offset == (90 + 16) % 127);
    EXPECT(later.bits == 8 * (words - 2));
}

TEST(bits_edge_and_delay_matter)
{
    const Lane lane = make_lane(babrx::prbs7(), 5);
    const babrx::Table table = lane_table(lane);

    babrx::BitsSettings falling = lane_settings(lane);
    falling.edge = babrx::Edge::fall;
    const babrx::BitsResult on_fall = babrx::check_bits(table, falling);
    EXPECT(on_fall.offset == 13);

    babrx::BitsSettings delayed = lane_settings(lane);
    delayed.delay = 200e-12;
    EXPECT(babrx::check_bits(table, delayed).offset == 13);
}

TEST(bits_column_order_matters)
{
    const Lane lane = make_lane(babrx::prbs7(), 5);
    babrx::BitsSettings swapped = lane_settings(lane);
    std::swap(swapped.data[2], swapped.data[3]);
    EXPECT(babrx::check_bits(lane_table(lane), swapped).errors > 20);
}

TEST(bits_no_match_still_reported)
{
    const Lane lane = make_lane(babrx::prbs7(), 5, -1, true);
    const std::string path = check::scratch_file("inverted_lane.txt");
    std::vector<babrx::Column> columns{{"time", &lane.time}, {"v(clk_word)", &lane.clock}};
    for (int j = 0; j < 8; ++j) columns.push_back({lane.names[j], &lane.data[j]});
    babrx::write_wrdata(path, columns);

    std::vector<std::string> args{"bits", path, "--clock", "v(clk_word)", "--clock-threshold", "0.35",
                                  "--threshold", "0.35"};
    for (const std::string& name : lane.names) args.insert(args.end(), {"--data", name});
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("errors") > 100);
    EXPECT(result.figure("bits") == 8 * words);

    args.insert(args.end(), {"--min-bits", "321"});
    EXPECT_FAILS_WITH(args, "fewer than the minimum of 321");
}

TEST(bits_pattern_file)
{
    const std::vector<int> pattern = babrx::read_bit_file(check::case_file("pattern.txt"));
    EXPECT(pattern.size() == 48);
    const Lane lane = make_lane(pattern, 7);
    babrx::BitsSettings settings = lane_settings(lane);
    settings.pattern = pattern;
    const babrx::BitsResult result = babrx::check_bits(lane_table(lane), settings);
    EXPECT(result.errors == 0);
    EXPECT(result.offset == 7);

    EXPECT_THROWS(babrx::read_bit_file(check::case_file("bad_pattern.txt")));
    EXPECT_THROWS(babrx::read_bit_file(check::case_file("empty.txt")));
}
