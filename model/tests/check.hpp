#pragma once

#include <string>

#include "babrx/model/error.hpp"
#include "check_core.hpp"

namespace check {

std::string case_file(const std::string& name);
std::string scratch_file(const std::string& name);

}  // namespace check

#define EXPECT_THROWS_WITH(statement, phrase) EXPECT_THROWS_AS(statement, babrx::model::Error, phrase)
