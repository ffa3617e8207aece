#pragma once

#include <string>

#include "babrx/error.hpp"
#include "check_core.hpp"

namespace check {

const std::string& cases_dir();
std::string case_file(const std::string& name);
std::string scratch_file(const std::string& name);

}  // namespace check

#define EXPECT_THROWS(statement) EXPECT_THROWS_AS(statement, babrx::MeasError, "")
