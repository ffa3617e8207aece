#pragma once

#include <map>
#include <string>
#include <vector>

#include "train.hpp"

namespace babrx::logic {

// Command-line options of the form --name value, each at most once unless it repeats.
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& with_value,
            const std::vector<std::string>& flags, const std::vector<std::string>& repeating);

    const std::vector<std::string>& positional() const { return positional_; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    std::string text(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;
    long integer(const std::string& name, long low, long high) const;
    double number(const std::string& name) const;

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::vector<std::string>> values_;
};

long parse_integer(const std::string& text, const std::string& what, long low, long high);
double parse_real(const std::string& text, const std::string& what);
ExtraOffset parse_extra_offset(const std::string& text);
model::Pattern parse_pattern(const std::string& text);

}  // namespace babrx::logic
