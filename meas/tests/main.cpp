#include <cstdlib>
#include <filesystem>
#include <iostream>

#include "check.hpp"

namespace check {

namespace {

std::string cases;
std::string scratch;

}  // namespace

const std::string& cases_dir() { return cases; }

std::string case_file(const std::string& name) { return cases + "/" + name; }

std::string scratch_file(const std::string& name) { return scratch + "/" + name; }

}  // namespace check

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: meas-tests CASES_DIR\n";
        return 2;
    }
    check::cases = argv[1];
    if (!std::filesystem::is_directory(check::cases)) {
        std::cerr << "meas-tests: " << check::cases << " is not a folder\n";
        return 2;
    }

    // Scratch files go to a fresh folder under the system temporary folder, never into the cases.
    std::string pattern = (std::filesystem::temp_directory_path() / "meas-tests.XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "meas-tests: cannot make a scratch folder\n";
        return 2;
    }
    check::scratch = pattern;

    const int status = check::run_all();

    std::error_code ignored;
    std::filesystem::remove_all(check::scratch, ignored);
    return status;
}
