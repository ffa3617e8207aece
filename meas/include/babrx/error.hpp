#pragma once

#include <stdexcept>
#include <string>

namespace babrx {

class MeasError : public std::runtime_error {
public:
    explicit MeasError(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace babrx
