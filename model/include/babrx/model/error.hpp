#pragma once

#include <stdexcept>
#include <string>

namespace babrx::model {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace babrx::model
