#pragma once

#include <string>

#include "check_core.hpp"

namespace check {

const std::string& stack_file();
const std::string& committed_netlist();
const std::string& generator();
std::string scratch_file(const std::string& name);

}  // namespace check
