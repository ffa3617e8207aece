#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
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

inline std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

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

// One line a test, then the count line that tests/run.sh sums.
inline int run_all()
{
    int passed = 0;
    int failed = 0;
    for (const Case& test : registry()) {
        try {
            test.body();
            std::cout << "pass " << test.name << "\n";
            ++passed;
        } catch (const Failure& failure) {
            std::cout << "FAIL " << test.name << ": " << failure.message << "\n";
            ++failed;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << test.name << ": exception: " << error.what() << "\n";
            ++failed;
        }
        std::cout.flush();
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST(name)                                                                        \
    static void name();                                                                   \
    static const check::Register CHECK_JOIN(register_, name)(#name, name);                \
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

// The statement must throw the given type, with the phrase in its message.
#define EXPECT_THROWS_AS(statement, type, phrase)                                         \
    do {                                                                                  \
        bool thrown = false;                                                              \
        std::string message;                                                              \
        try {                                                                             \
            statement;                                                                    \
        } catch (const type& error) {                                                     \
            thrown = true;                                                                \
            message = error.what();                                                       \
        }                                                                                 \
        if (!thrown) check::fail("no " #type " from " #statement, __FILE__, __LINE__);   \
        if (message.find(phrase) == std::string::npos)                                    \
            check::fail("message '" + message + "' lacks '" + std::string(phrase) + "'",  \
                        __FILE__, __LINE__);                                              \
    } while (0)
