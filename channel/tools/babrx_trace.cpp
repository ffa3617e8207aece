#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>

#include "ladder.hpp"
#include "stack.hpp"

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: babrx-trace STACK NETLIST\n";
        return 2;
    }
    try {
        const trace::LineModel model = trace::build_model(trace::read_stack(argv[1]));
        std::ostringstream netlist;
        trace::write_netlist(model, netlist);

        // The netlist is written only once it is complete, so a failed run leaves no partial file.
        std::ofstream out(argv[2], std::ios::binary);
        out << netlist.str();
        out.close();
        if (!out) {
            std::cerr << "babrx-trace: cannot write " << argv[2] << "\n";
            return 2;
        }
        trace::write_summary(model, std::cout);
    } catch (const std::exception& error) {
        std::cerr << "babrx-trace: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
