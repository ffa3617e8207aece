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

    return check::run_all();
}
