#include <cctype>
#include <set>

#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"

namespace babrx {

Supply parse_supply(const std::string& text)
{
    std::vector<std::string> fields{""};
    for (char c : text) {
        if (c == ':') fields.emplace_back();
        else fields.back() += c;
    }
    if (fields.size() != 3 || fields[0].empty() || fields[1].empty() || fields[2].empty())
        throw MeasError("supply '" + text + "' is not NAME:VOLTAGE:CURRENT");
    for (char c : fields[0])
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            throw MeasError("supply name '" + fields[0] + "' may hold only letters, digits and _");

    Supply supply;
    supply.name = fields[0];
    if (is_number(fields[1])) supply.voltage = parse_number(fields[1], "supply voltage");
    else supply.voltage_column = fields[1];
    supply.current_column = fields[2];
    return supply;
}

EnergyResult supply_energy(const Table& table, const EnergySettings& settings)
{
    table.require_scale("time");
    if (settings.supplies.empty()) throw MeasError("no supplies");
    if (settings.bit_period && settings.bit_count)
        throw MeasError("give a bit period or a bit count, not both");

    const std::vector<double>& time = table.scale();
    EnergyResult result;
    result.from = settings.from.value_or(time.front());
    result.to = settings.to.value_or(time.back());
    if (result.from < time.front() || result.to > time.back())
        throw MeasError("window " + format_number(result.from) + " to " + format_number(result.to) +
                        " s runs past the data (" + format_number(time.front()) + " to " +
                        format_number(time.back()) + " s)");
    if (!(result.to > result.from)) throw MeasError("window is empty");

    if (settings.bit_period) {
        if (!(*settings.bit_period > 0.0)) throw MeasError("bit period must be positive");
        result.bits = (result.to - result.from) / *settings.bit_period;
    }
    if (settings.bit_count) {
        if (!(*settings.bit_count > 0.0)) throw MeasError("bit count must be positive");
        result.bits = *settings.bit_count;
    }

    // DELIVERED POWER
    // i(vsource) flows into the source's + terminal, so a supply delivers -v*i.
    std::set<std::string> names{"total"};
    for (const Supply& supply : settings.supplies) {
        if (!names.insert(supply.name).second)
            throw MeasError("supply name '" + supply.name + "' is used twice or is reserved");
        const std::vector<double>& current = table.real(supply.current_column);
        const std::vector<double>* voltage =
            supply.voltage_column.empty() ? nullptr : &table.real(supply.voltage_column);
        std::vector<double> power(time.size());
        for (std::size_t i = 0; i < time.size(); ++i)
            power[i] = -(voltage ? (*voltage)[i] : supply.voltage) * current[i];

        SupplyEnergy energy;
        energy.name = supply.name;
        energy.energy = integrate(time, power, result.from, result.to);
        energy.power = energy.energy / (result.to - result.from);
        result.supplies.push_back(energy);
    }
    return result;
}

}  // namespace babrx
