#include "babrx/number.hpp"

#include <cctype>
#include <cerrno>
#include <cfloat>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "babrx/error.hpp"

namespace babrx {

namespace {

bool scale_suffix(std::string suffix, double& factor)
{
    for (char& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (suffix.empty()) factor = 1.0;
    else if (suffix == "t") factor = 1e12;
    else if (suffix == "g") factor = 1e9;
    else if (suffix == "meg") factor = 1e6;
    else if (suffix == "k") factor = 1e3;
    else if (suffix == "m") factor = 1e-3;
    else if (suffix == "u") factor = 1e-6;
    else if (suffix == "n") factor = 1e-9;
    else if (suffix == "p") factor = 1e-12;
    else if (suffix == "f") factor = 1e-15;
    else return false;
    return true;
}

bool try_parse(const std::string& text, double& value)
{
    if (text.empty()) return false;
    const unsigned char first = static_cast<unsigned char>(text[0]);
    if (!(std::isdigit(first) || first == '-' || first == '+' || first == '.')) return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    bool in_range = false;
    const double mantissa = read_double(begin, &end, in_range);
    if (end == begin || !in_range) return false;

    double factor = 1.0;
    if (!scale_suffix(std::string(end), factor)) return false;
    value = mantissa * factor;
    return std::isfinite(value);
}

}  // namespace

double read_double(const char* text, char** end, bool& in_range)
{
    errno = 0;
    const double value = std::strtod(text, end);
    in_range = std::isfinite(value) && !(errno == ERANGE && std::fabs(value) > DBL_MIN);
    return value;
}

double parse_number(const std::string& text, const std::string& what)
{
    double value = 0.0;
    if (!try_parse(text, value))
        throw MeasError(what + ": '" + text + "' is not a finite number");
    return value;
}

long parse_count(const std::string& text, const std::string& what)
{
    if (text.empty()) throw MeasError(what + ": empty count");
    for (char c : text)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            throw MeasError(what + ": '" + text + "' is not a whole number");
    errno = 0;
    const long value = std::strtol(text.c_str(), nullptr, 10);
    if (errno == ERANGE) throw MeasError(what + ": '" + text + "' is too large");
    return value;
}

bool is_number(const std::string& text)
{
    double value = 0.0;
    return try_parse(text, value);
}

std::string format_number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}  // namespace babrx
