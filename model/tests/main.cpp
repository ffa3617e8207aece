#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>

#include "check.hpp"

namespace check {

namespace {

std::string cases;
std::string scratch;

}  // namespace

std::vector<Case>& registry()
{
    static std::vector<Case> cases_list;
    return cases_list;
}

std::string case_file(const std::string& name) { return cases + "/" + name; }

std::string scratch_file(const std::string& name) { return scratch + "/" + name; }

}  // namespace check

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: model-tests CASES_DIR\n";
        return 2;
    }
    check::cases = argv[1];
    if (!std::filesystem::is_regular_file(check::case_file("synthetic.txt"))) {
        std::cerr << "model-tests: " << check::cases << " holds no synthetic.txt\n";
        return 2;
    }

    // Scratch files go to a fresh folder under the system temporary folder, never into the cases.
    std::string pattern = (std::filesystem::temp_directory_path() / "model-tests.XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "model-tests: cannot make a scratch folder\n";
        return 2;
    }
    check::scratch = pattern;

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
        std::cout.flush();
    }

    std::error_code ignored;
    std::filesystem::remove_all(check::scratch, ignored);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
