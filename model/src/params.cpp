#include "babrx/model/params.hpp"

#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "babrx/model/error.hpp"

namespace babrx::model {

namespace {

constexpr int any_count = -1;  // two or more values

struct Key {
    const char* name;
    int count;
};

const Key keys[] = {
    {"corner", 1},          {"vdd_v", 1},           {"ui_ps", 1},
    {"step_ps", 1},         {"base_mv", 1},         {"high_mv", 1},
    {"edge_start_ps", 1},   {"rise_even_mv", any_count}, {"rise_odd_mv", any_count},
    {"fall_even_mv", any_count}, {"fall_odd_mv", any_count},
    {"fext_start_ps", 1},   {"fext0_mv", any_count}, {"fext2_mv", any_count},
    {"vref_mid_mv", 1},     {"vref_hi_mv", 1},      {"cal_level_mv", 1},
    {"dac_mv", threshold_codes}, {"dac_tau_ns", 1}, {"slicer_offset_mv", 1},
    {"trim_codes", any_count}, {"trim_up_mv", any_count}, {"trim_down_mv", any_count},
    {"aperture_ps", 1},     {"clk_to_q_ps", 1},     {"clock_even_ps", delay_codes},
    {"clock_odd_ps", delay_codes}, {"skew_ps", skew_codes}, {"lane_skew_ps", lanes},
    {"duty_error_ps", 1},   {"duty_per_mv_ps", 1},
};

const Key* find_key(const std::string& name)
{
    for (const Key& key : keys)
        if (name == key.name) return &key;
    return nullptr;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

struct Entry {
    std::vector<std::string> words;
    std::size_t line = 0;
};

class Reader {
public:
    Reader(std::map<std::string, Entry> entries, std::string source)
        : entries_(std::move(entries)), source_(std::move(source))
    {
    }

    const Entry& entry(const std::string& name) const { return entries_.at(name); }

    std::vector<double> numbers(const std::string& name) const
    {
        const Entry& found = entry(name);
        std::vector<double> values;
        for (const std::string& word : found.words) {
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0')
                fail(found.line, name + ": '" + word + "' is not a number");
            if (!std::isfinite(value) || errno == ERANGE)
                fail(found.line, name + ": '" + word + "' is not finite");
            values.push_back(value);
        }
        return values;
    }

    double number(const std::string& name) const { return numbers(name).front(); }

    std::vector<int> integers(const std::string& name) const
    {
        const Entry& found = entry(name);
        std::vector<int> values;
        for (const std::string& word : found.words) {
            char* end = nullptr;
            errno = 0;
            const long value = std::strtol(word.c_str(), &end, 10);
            if (end == word.c_str() || *end != '\0' || errno == ERANGE || value < INT_MIN || value > INT_MAX)
                fail(found.line, name + ": '" + word + "' is not an integer");
            values.push_back(static_cast<int>(value));
        }
        return values;
    }

    template <std::size_t N>
    std::array<double, N> table(const std::string& name) const
    {
        const std::vector<double> values = numbers(name);
        std::array<double, N> result{};
        for (std::size_t i = 0; i < N; ++i) result[i] = values[i];
        return result;
    }

    [[noreturn]] void fail(std::size_t line, const std::string& message) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

private:
    std::map<std::string, Entry> entries_;
    std::string source_;
};

}  // namespace

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    return parse_params(file, path);
}

Params parse_params(std::istream& in, const std::string& source)
{
    // LINES
    std::map<std::string, Entry> entries;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;
        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw Error(source + ":" + std::to_string(number) + ": expected 'key = value'");
        const std::string name = trim(text.substr(0, equals));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw Error(source + ":" + std::to_string(number) + ": '" + name + "' is not a key");
        const Key* key = find_key(name);
        if (!key) throw Error(source + ":" + std::to_string(number) + ": unknown key '" + name + "'");
        if (entries.count(name))
            throw Error(source + ":" + std::to_string(number) + ": key '" + name + "' repeats line " +
                        std::to_string(entries[name].line));

        Entry entry;
        entry.line = number;
        std::istringstream words(text.substr(equals + 1));
        std::string word;
        while (words >> word) entry.words.push_back(word);
        const std::size_t count = entry.words.size();
        if (key->count == any_count ? count < 2 : count != static_cast<std::size_t>(key->count))
            throw Error(source + ":" + std::to_string(number) + ": key '" + name + "' has " +
                        std::to_string(count) + " values, " +
                        (key->count == any_count ? std::string("at least 2")
                                                 : std::to_string(key->count)) +
                        " expected");
        entries[name] = entry;
    }
    for (const Key& key : keys)
        if (!entries.count(key.name)) throw Error(source + ": missing key '" + key.name + "'");

    // VALUES
    const Reader reader(entries, source);
    Params params;
    params.source = source;
    params.corner = reader.entry("corner").words.front();
    params.vdd_v = reader.number("vdd_v");
    params.ui_ps = reader.number("ui_ps");
    params.step_ps = reader.number("step_ps");
    params.base_mv = reader.number("base_mv");
    params.high_mv = reader.number("high_mv");
    params.edge_start_ps = reader.number("edge_start_ps");
    params.rise_even_mv = reader.numbers("rise_even_mv");
    params.rise_odd_mv = reader.numbers("rise_odd_mv");
    params.fall_even_mv = reader.numbers("fall_even_mv");
    params.fall_odd_mv = reader.numbers("fall_odd_mv");
    params.fext_start_ps = reader.number("fext_start_ps");
    params.fext0_mv = reader.numbers("fext0_mv");
    params.fext2_mv = reader.numbers("fext2_mv");
    params.vref_mid_mv = reader.number("vref_mid_mv");
    params.vref_hi_mv = reader.number("vref_hi_mv");
    params.cal_level_mv = reader.number("cal_level_mv");
    params.dac_mv = reader.table<threshold_codes>("dac_mv");
    params.dac_tau_ns = reader.number("dac_tau_ns");
    params.slicer_offset_mv = reader.number("slicer_offset_mv");
    params.trim_codes = reader.integers("trim_codes");
    params.trim_up_mv = reader.numbers("trim_up_mv");
    params.trim_down_mv = reader.numbers("trim_down_mv");
    params.aperture_ps = reader.number("aperture_ps");
    params.clk_to_q_ps = reader.number("clk_to_q_ps");
    params.clock_even_ps = reader.table<delay_codes>("clock_even_ps");
    params.clock_odd_ps = reader.table<delay_codes>("clock_odd_ps");
    params.skew_ps = reader.table<skew_codes>("skew_ps");
    params.lane_skew_ps = reader.table<lanes>("lane_skew_ps");
    params.duty_error_ps = reader.number("duty_error_ps");
    params.duty_per_mv_ps = reader.number("duty_per_mv_ps");

    // CONSISTENCY
    auto check = [&](bool good, const std::string& name, const std::string& message) {
        if (!good) reader.fail(reader.entry(name).line, name + " " + message);
    };
    check(std::fabs(params.ui_ps - 62.5) < 1e-9, "ui_ps", "must be 62.5");
    check(params.step_ps > 0.0, "step_ps", "must be positive");
    for (const char* name : {"rise_odd_mv", "fall_even_mv", "fall_odd_mv"})
        check(reader.numbers(name).size() == params.rise_even_mv.size(), name,
              "must have as many values as rise_even_mv");
    check(params.rise_even_mv.back() > 0.0 && params.rise_odd_mv.back() > 0.0, "rise_even_mv",
          "must settle above 0 on both halves");
    check(params.fall_even_mv.back() < 0.0 && params.fall_odd_mv.back() < 0.0, "fall_even_mv",
          "must settle below 0 on both halves");
    check(params.fext2_mv.size() == params.fext0_mv.size(), "fext2_mv",
          "must have as many values as fext0_mv");
    check(params.dac_tau_ns > 0.0, "dac_tau_ns", "must be positive");
    check(std::fabs(params.skew_ps[8]) < 1e-9, "skew_ps", "must be 0 at skew code 8");
    check(std::fabs(params.lane_skew_ps[0]) < 1e-9, "lane_skew_ps", "must be 0 for lane 0");

    // TRIM TABLE
    const std::vector<int>& codes = params.trim_codes;
    for (int code : codes) check(code >= 1 && code <= 31, "trim_codes", "must lie between 1 and 31");
    for (std::size_t i = 1; i < codes.size(); ++i)
        check(codes[i] > codes[i - 1], "trim_codes", "must increase strictly");
    check(codes.back() == 31, "trim_codes", "must end at 31");
    auto check_moves = [&](const std::string& name, const std::vector<double>& moves) {
        check(moves.size() == codes.size(), name, "must have as many values as trim_codes");
        check(moves.front() > 0.0, name, "must be positive");
        for (std::size_t i = 1; i < moves.size(); ++i)
            check(moves[i] > moves[i - 1], name, "must increase strictly with the code");
    };
    check_moves("trim_up_mv", params.trim_up_mv);
    check_moves("trim_down_mv", params.trim_down_mv);

    return params;
}

double trim_shift_mv(const Params& params, int code)
{
    if (code < 0 || code > 63) throw Error("trim code " + std::to_string(code) + " is not 6 bits");
    const int magnitude = code & 31;
    if (magnitude == 0) return 0.0;
    const bool down = (code & 32) != 0;
    const std::vector<int>& codes = params.trim_codes;
    const std::vector<double>& moves = down ? params.trim_down_mv : params.trim_up_mv;
    if (moves.size() != codes.size()) throw Error("trim table has " + std::to_string(codes.size()) +
                                                  " codes and " + std::to_string(moves.size()) + " moves");

    int below_code = 0;
    double below_move = 0.0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (magnitude <= codes[i]) {
            const double move = below_move + (moves[i] - below_move) * (magnitude - below_code) /
                                                  static_cast<double>(codes[i] - below_code);
            return down ? -move : move;
        }
        below_code = codes[i];
        below_move = moves[i];
    }
    throw Error("trim magnitude " + std::to_string(magnitude) + " is beyond the trim table");
}

}  // namespace babrx::model
