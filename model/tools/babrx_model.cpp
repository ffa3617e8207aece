#include <iostream>
#include <string>
#include <vector>

#include "babrx/model/cli.hpp"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return babrx::model::run_command(args, std::cout, std::cerr);
}
