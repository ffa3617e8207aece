#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

std::vector<DecisionMargin> read_decisions(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw MeasError(path + ": cannot open");

    std::vector<DecisionMargin> decisions;
    std::string line;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;

        const std::string where = path + " line " + std::to_string(number);
        if (fields.size() != 3) throw MeasError(where + ": not BIT SLICER MARGIN_MV");
        DecisionMargin decision;
        decision.bit = parse_count(fields[0], where + " bit");
        decision.slicer = fields[1];
        decision.margin_mv = parse_number(fields[2], where + " margin");
        decisions.push_back(decision);
    }
    if (decisions.empty()) throw MeasError(path + ": no decisions");
    return decisions;
}

void write_decisions(const std::string& path, const std::vector<DecisionMargin>& decisions)
{
    std::ofstream file(path);
    if (!file) throw MeasError(path + ": cannot write");
    file << "# bit slicer margin_mv\n";
    for (const DecisionMargin& decision : decisions)
        file << decision.bit << ' ' << decision.slicer << ' ' << format_number(decision.margin_mv) << '\n';
    if (!file) throw MeasError(path + ": cannot write");
}

namespace {

struct Indexed {
    int slicer = 0;
    double margin_mv = 0.0;
};

std::map<long, Indexed> by_bit(const std::vector<DecisionMargin>& decisions, const std::vector<std::string>& slicers,
                               const std::string& side)
{
    std::map<long, Indexed> found;
    for (const DecisionMargin& decision : decisions) {
        int slicer = -1;
        for (std::size_t i = 0; i < slicers.size(); ++i)
            if (slicers[i] == decision.slicer) slicer = static_cast<int>(i);
        if (slicer < 0) throw MeasError(side + " slicer '" + decision.slicer + "' is not among the slicers named");
        if (!found.emplace(decision.bit, Indexed{slicer, decision.margin_mv}).second)
            throw MeasError(side + " decides bit " + std::to_string(decision.bit) + " twice");
    }
    return found;
}

double error_pct(const PairedDecision& pair)
{
    if (pair.reference_mv == 0.0)
        throw MeasError("the reference margin of bit " + std::to_string(pair.bit) + " is 0, no relative error");
    return std::fabs(pair.difference_mv()) / std::fabs(pair.reference_mv) * 100.0;
}

}  // namespace

Agreement compare_decisions(const std::vector<DecisionMargin>& reference, const std::vector<DecisionMargin>& model,
                            const std::vector<std::string>& slicers, std::optional<std::size_t> pairs)
{
    if (slicers.empty()) throw MeasError("no slicer names");
    const std::map<long, Indexed> measured = by_bit(reference, slicers, "the reference");
    const std::map<long, Indexed> predicted = by_bit(model, slicers, "the model");
    if (measured.empty()) throw MeasError("the reference holds no decisions");

    // PAIRS
    std::vector<PairedDecision> paired;
    for (const auto& [bit, decision] : measured) {
        const auto other = predicted.find(bit);
        if (other == predicted.end()) throw MeasError("the model does not decide bit " + std::to_string(bit));
        if (other->second.slicer != decision.slicer)
            throw MeasError("bit " + std::to_string(bit) + " is decided by " + slicers[decision.slicer] +
                            " in the reference and by " + slicers[other->second.slicer] + " in the model");
        paired.push_back({bit, decision.slicer, decision.margin_mv, other->second.margin_mv});
    }
    const long first = measured.begin()->first;
    const long last = measured.rbegin()->first;
    for (auto it = predicted.lower_bound(first); it != predicted.end() && it->first <= last; ++it)
        if (!measured.count(it->first))
            throw MeasError("the reference does not decide bit " + std::to_string(it->first) +
                            ", which lies between its bits " + std::to_string(first) + " and " + std::to_string(last));
    if (pairs && paired.size() != *pairs)
        throw MeasError(std::to_string(paired.size()) + " decisions paired, not " + std::to_string(*pairs));

    // LEAST AND LARGEST
    // Ties keep the earlier bit.
    Agreement agreement;
    agreement.pairs = paired.size();
    agreement.reference_least = agreement.model_least = agreement.largest = paired.front();
    for (const PairedDecision& pair : paired) {
        if (pair.reference_mv < agreement.reference_least.reference_mv) agreement.reference_least = pair;
        if (pair.model_mv < agreement.model_least.model_mv) agreement.model_least = pair;
        if (std::fabs(pair.difference_mv()) > std::fabs(agreement.largest.difference_mv())) agreement.largest = pair;
    }
    agreement.error_at_reference_pct = error_pct(agreement.reference_least);
    agreement.error_at_model_pct = error_pct(agreement.model_least);
    agreement.paired = paired;
    return agreement;
}

InputErrors input_errors(const std::vector<PairedDecision>& paired, const std::vector<int>& sent)
{
    InputErrors errors;
    double zeros = 0.0, ones = 0.0;
    for (const PairedDecision& pair : paired) {
        if (pair.bit < 0 || static_cast<std::size_t>(pair.bit) >= sent.size())
            throw MeasError("bit " + std::to_string(pair.bit) + " lies beyond the " + std::to_string(sent.size()) +
                            " sent bits");
        if (sent[static_cast<std::size_t>(pair.bit)]) {
            ones += pair.difference_mv();
            ++errors.ones;
        } else {
            zeros += pair.difference_mv();
            ++errors.zeros;
        }
    }
    if (errors.zeros == 0 || errors.ones == 0) throw MeasError("the decisions hold no sent zero or no sent one");
    errors.zeros_gap_mv = zeros / static_cast<double>(errors.zeros);
    errors.ones_gap_mv = ones / static_cast<double>(errors.ones);
    return errors;
}

}  // namespace babrx
