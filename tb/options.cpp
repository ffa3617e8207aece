#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace babrx::logic {

Options::Options(int argc, char** argv, const std::vector<std::string>& with_value,
                 const std::vector<std::string>& flags, const std::vector<std::string>& repeating)
{
    auto listed = [](const std::vector<std::string>& names, const std::string& name) {
        return std::find(names.begin(), names.end(), name) != names.end();
    };
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg.rfind("--", 0) != 0) {
            positional_.push_back(arg);
            continue;
        }
        const std::string name = arg.substr(2);
        std::string value;
        if (listed(with_value, name)) {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            value = argv[++i];
        } else if (!listed(flags, name)) {
            throw std::runtime_error("unknown option " + arg);
        }
        if (values_.count(name) && !listed(repeating, name)) throw std::runtime_error(arg + " is given twice");
        values_[name].push_back(value);
    }
}

std::string Options::text(const std::string& name) const { return values_.at(name).front(); }

std::vector<std::string> Options::all(const std::string& name) const
{
    const auto it = values_.find(name);
    return it == values_.end() ? std::vector<std::string>{} : it->second;
}

long Options::integer(const std::string& name, long low, long high) const
{
    return parse_integer(text(name), "--" + name, low, high);
}

double Options::number(const std::string& name) const { return parse_real(text(name), "--" + name); }

long parse_integer(const std::string& text, const std::string& what, long low, long high)
{
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || value < low || value > high)
        throw std::runtime_error(what + " must be an integer from " + std::to_string(low) + " to " +
                                 std::to_string(high) + ", not '" + text + "'");
    return value;
}

double parse_real(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(what + " must be a number, not '" + text + "'");
    return value;
}

// LANE:SLICER:MV, the slicer by name (eh el oh ol) or index.
ExtraOffset parse_extra_offset(const std::string& text)
{
    const std::size_t first = text.find(':');
    const std::size_t second = first == std::string::npos ? first : text.find(':', first + 1);
    if (second == std::string::npos) throw std::runtime_error("--extra-offset wants LANE:SLICER:MV, not '" + text + "'");
    ExtraOffset extra;
    extra.lane = static_cast<int>(parse_integer(text.substr(0, first), "extra offset lane", 0, lane_count - 1));
    const std::string slicer = text.substr(first + 1, second - first - 1);
    extra.slicer = -1;
    for (int i = 0; i < 4; ++i)
        if (slicer == slicer_names[i] || slicer == std::to_string(i)) extra.slicer = i;
    if (extra.slicer < 0) throw std::runtime_error("extra offset slicer must be eh, el, oh or ol, not '" + slicer + "'");
    extra.mv = parse_real(text.substr(second + 1), "extra offset");
    return extra;
}

model::Pattern parse_pattern(const std::string& text)
{
    if (text == "prbs7") return model::Pattern::prbs7;
    if (text == "prbs31") return model::Pattern::prbs31;
    throw std::runtime_error("--pattern must be prbs7 or prbs31, not '" + text + "'");
}

}  // namespace babrx::logic
