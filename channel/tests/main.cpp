#include <exception>
#include <filesystem>
#include <iostream>

#include "check.hpp"

namespace check {

namespace {

std::string stack;
std::string netlist;
std::string program;
std::string scratch;

}  // namespace

std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

const std::string& stack_file() { return stack; }
const std::string& committed_netlist() { return netlist; }
const std::string& generator() { return program; }
std::string scratch_file(const std::string& name) { return scratch + "/" + name; }

}  // namespace check

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: trace-tests STACK NETLIST GENERATOR SCRATCH_DIR\n";
        return 2;
    }
    check::stack = argv[1];
    check::netlist = argv[2];
    check::program = argv[3];
    check::scratch = argv[4];
    if (!std::filesystem::is_directory(check::scratch)) {
        std::cerr << "trace-tests: " << check::scratch << " is not a folder\n";
        return 2;
    }

    int passed = 0;
    int failed = 0;
    for (const check::Case& test : check::registry()) {
        try {
            test.body();
            std::cout << "pass " << test.name << "\n";
            ++passed;
        } catch (const check::Failure& failure) {
            std::cout << "FAIL " << test.name << ": " << failure.message << "\n";
            ++failed;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << test.name << ": exception: " << error.what() << "\n";
            ++failed;
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
