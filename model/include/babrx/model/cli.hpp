#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace babrx::model {

// Returns the exit code: 0 after the figures are printed, 2 on any failure with nothing on out.
int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace babrx::model
