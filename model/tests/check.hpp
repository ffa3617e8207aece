#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "babrx/model/error.hpp"

namespace check {

struct Failure {
    std::string message;
};

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();
std::string case_file(const std::string& name);
std::string scratch_file(const std::string& name);

struct Register {
    Register(const std::string& name, std::function<void()> body)
    {
        registry().push_back({name, std::move(body)});
    }
};

[[noreturn]] inline void fail(const std::string& what, const char* file, int line)
{
    std::ostringstream text;
    text << file << ":" << line << ": " << what;
    throw Failure{text.str()};
}

}  // namespace check

#define MODEL_JOIN2(a, b) a##b
#define MODEL_JOIN(a, b) MODEL_JOIN2(a, b)
#define TEST(name)                                                                        \
    static void name();                                                                   \
    static const check::Register MODEL_JOIN(register_, name)(#name, name);                \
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

#define EXPECT_THROWS_WITH(statement, phrase)                                             \
    do {                                                                                  \
        std::string message;                                                              \
        bool thrown = false;                                                              \
        try {                                                                             \
            statement;                                                                    \
        } catch (const babrx::model::Error& error) {                                      \
            thrown = true;                                                                \
            message = error.what();                                                       \
        }                                                                                 \
        if (!thrown) check::fail("no Error from " #statement, __FILE__, __LINE__);       \
        if (message.find(phrase) == std::string::npos)                                    \
            check::fail("message '" + message + "' lacks '" + (phrase) + "'", __FILE__,  \
                        __LINE__);                                                        \
    } while (0)
