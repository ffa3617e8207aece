#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Failure {
    std::string message;
};

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();

const std::string& stack_file();
const std::string& committed_netlist();
const std::string& generator();
std::string scratch_file(const std::string& name);

struct Register {
    Register(const std::string& name, std::function<void()> body)
    {
        registry().push_back({name, std::move(body)});
    }
};

inline void fail(const std::string& what, const char* file, int line)
{
    std::ostringstream text;
    text << file << ":" << line << ": " << what;
    throw Failure{text.str()};
}

}  // namespace check

#define TRACE_JOIN2(a, b) a##b
#define TRACE_JOIN(a, b) TRACE_JOIN2(a, b)
#define TEST(name)                                                                        \
    static void name();                                                                   \
    static const check::Register TRACE_JOIN(register_, name)(#name, name);                \
    static void name()

#define EXPECT(condition)                                                                 \
    do {                                                                                  \
        if (!(condition)) check::fail("expected " #condition, __FILE__, __LINE__);       \
    } while (0)

#define EXPECT_NEAR(actual, expected, tolerance)                                          \
    do {                                                                                  \
        const double actual_value = (actual);                                             \
        const double expected_value = (expected);                                         \
        if (!(std::fabs(actual_value - expected_value) <= (tolerance))) {                 \
            std::ostringstream text;                                                      \
            text.precision(10);                                                           \
            text << #actual << " = " << actual_value << ", expected " << expected_value   \
                 << " within " << (tolerance);                                            \
            check::fail(text.str(), __FILE__, __LINE__);                                  \
        }                                                                                 \
    } while (0)

#define EXPECT_RELATIVE(actual, expected, tolerance)                                      \
    EXPECT_NEAR(actual, expected, std::fabs(expected) * (tolerance))
