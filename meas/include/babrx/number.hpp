#pragma once

#include <string>

namespace babrx {

// Accepts a plain number or one with a SPICE scale suffix (f p n u m k meg g t).
double parse_number(const std::string& text, const std::string& what);

long parse_count(const std::string& text, const std::string& what);

bool is_number(const std::string& text);

std::string format_number(double value);

// strtod, with in_range false for an overflow or a result that is not finite. An underflow is in
// range: ngspice writes subnormal samples, such as a trace's output before the pulse arrives, and
// they read as the subnormal or zero that strtod returns.
double read_double(const char* text, char** end, bool& in_range);

}  // namespace babrx
