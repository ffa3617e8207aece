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
const std::string& cases_dir();
std::string case_file(const std::string& name);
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

#define MEAS_JOIN2(a, b) a##b
#define MEAS_JOIN(a, b) MEAS_JOIN2(a, b)
#define TEST(name)                                                                        \
    static void name();                                                                   \
    static const check::Register MEAS_JOIN(register_, name)(#name, name);                 \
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
            text << #actual << " = " << actual_value << ", expected " << expected_value   \
                 << " within " << (tolerance);                                            \
            check::fail(text.str(), __FILE__, __LINE__);                                  \
        }                                                                                 \
    } while (0)

#define EXPECT_THROWS(statement)                                                          \
    do {                                                                                  \
        bool thrown = false;                                                              \
        try {                                                                             \
            statement;                                                                    \
        } catch (const babrx::MeasError&) {                                               \
            thrown = true;                                                                \
        }                                                                                 \
        if (!thrown) check::fail("no MeasError from " #statement, __FILE__, __LINE__);   \
    } while (0)
