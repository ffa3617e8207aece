#include <cmath>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

Named parse_named(const std::string& text)
{
    const std::size_t equals = text.find('=');
    if (equals == std::string::npos || equals == 0)
        throw MeasError("'" + text + "' is not NAME=VALUE");
    const std::string name = text.substr(0, equals);
    return Named{name, parse_number(text.substr(equals + 1), name)};
}

Named pick_worst(const std::vector<Named>& values, WorstBy by)
{
    if (values.empty()) throw MeasError("no values to pick from");
    Named worst = values.front();
    for (const Named& candidate : values) {
        bool worse = false;
        switch (by) {
        case WorstBy::magnitude: worse = std::fabs(candidate.value) > std::fabs(worst.value); break;
        case WorstBy::minimum: worse = candidate.value < worst.value; break;
        case WorstBy::maximum: worse = candidate.value > worst.value; break;
        }
        if (worse) worst = candidate;
    }
    return worst;
}

}  // namespace babrx
