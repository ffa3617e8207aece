#pragma once

#include <string>

namespace babrx {

// Accepts a plain number or one with a SPICE scale suffix (f p n u m k meg g t).
double parse_number(const std::string& text, const std::string& what);

long parse_count(const std::string& text, const std::string& what);

bool is_number(const std::string& text);

std::string format_number(double value);

}  // namespace babrx
