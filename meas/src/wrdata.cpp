#include "babrx/wrdata.hpp"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "babrx/error.hpp"
#include "babrx/number.hpp"

namespace babrx {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

bool blank(const std::string& line)
{
    for (char c : line)
        if (!std::isspace(static_cast<unsigned char>(c))) return false;
    return true;
}

std::string where(const std::string& source, std::size_t line)
{
    return source + ":" + std::to_string(line) + ": ";
}

}  // namespace

Table Table::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw MeasError(path + ": cannot open");
    return parse(file, path);
}

Table Table::parse(std::istream& in, const std::string& source)
{
    Table table;
    table.source_ = source;

    // HEADER
    std::string line;
    std::size_t line_number = 0;
    bool have_header = false;
    while (std::getline(in, line)) {
        ++line_number;
        if (blank(line)) continue;
        have_header = true;
        break;
    }
    if (!have_header) throw MeasError(source + ": empty file");

    table.names_ = split(line);
    {
        const std::string& first = table.names_.front();
        char* end = nullptr;
        std::strtod(first.c_str(), &end);
        if (end != first.c_str())
            throw MeasError(where(source, line_number) +
                            "first line holds numbers, not column names (set wr_vecnames)");
    }
    if (table.names_.size() < 2)
        throw MeasError(where(source, line_number) + "no data column after the scale");
    for (std::size_t i = 1; i < table.names_.size(); ++i)
        if (lower(table.names_[i]) == lower(table.names_[0]))
            throw MeasError(where(source, line_number) + "scale '" + table.names_[0] +
                            "' repeats (set wr_singlescale)");
    table.columns_.assign(table.names_.size(), {});

    // ROWS
    const std::size_t width = table.names_.size();
    std::size_t rows = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (blank(line)) continue;
        const char* cursor = line.c_str();
        std::size_t field = 0;
        while (true) {
            while (*cursor && std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
            if (!*cursor) break;
            const char* start = cursor;
            while (*cursor && !std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
            const std::string token(start, cursor);
            if (field >= width)
                throw MeasError(where(source, line_number) + "more than " +
                                std::to_string(width) + " fields");
            char* end = nullptr;
            bool in_range = false;
            const double value = read_double(token.c_str(), &end, in_range);
            if (end == token.c_str() || *end != '\0')
                throw MeasError(where(source, line_number) + "field " + std::to_string(field + 1) +
                                " ('" + token + "') is not a number");
            if (!in_range)
                throw MeasError(where(source, line_number) + "field " + std::to_string(field + 1) +
                                " ('" + token + "') is not finite");
            table.columns_[field].push_back(value);
            ++field;
        }
        if (field < width)
            throw MeasError(where(source, line_number) + "short row, " + std::to_string(field) +
                            " of " + std::to_string(width) + " fields");
        ++rows;

        const std::vector<double>& scale = table.columns_.front();
        if (rows > 1 && scale[rows - 1] < scale[rows - 2])
            throw MeasError(where(source, line_number) + table.names_.front() +
                            " goes backwards, " + std::to_string(scale[rows - 2]) + " to " +
                            std::to_string(scale[rows - 1]));
    }
    if (rows == 0) throw MeasError(source + ": no data rows");
    return table;
}

std::vector<std::size_t> Table::find(const std::string& name) const
{
    std::vector<std::size_t> found;
    const std::string wanted = lower(name);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted) found.push_back(i);
    if (found.empty()) {
        std::string list;
        for (std::size_t i = 1; i < names_.size(); ++i) list += (i > 1 ? " " : "") + names_[i];
        throw MeasError(source_ + ": no column '" + name + "' (columns: " + list + ")");
    }
    if (found.size() > 2 || (found.size() == 2 && found[1] != found[0] + 1))
        throw MeasError(source_ + ": column '" + name + "' appears more than once");
    return found;
}

bool Table::has(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted) return true;
    return false;
}

const std::vector<double>& Table::real(const std::string& name) const
{
    const std::vector<std::size_t> found = find(name);
    if (found.size() != 1)
        throw MeasError(source_ + ": column '" + name +
                        "' is complex (real and imaginary columns), a real column is needed");
    return columns_[found.front()];
}

std::vector<std::complex<double>> Table::complex(const std::string& name) const
{
    // ngspice writes a complex vector as two adjacent columns under the same name.
    const std::vector<std::size_t> found = find(name);
    if (found.size() != 2)
        throw MeasError(source_ + ": column '" + name +
                        "' is real, a complex vector (real and imaginary columns) is needed");
    const std::vector<double>& re = columns_[found[0]];
    const std::vector<double>& im = columns_[found[1]];
    std::vector<std::complex<double>> values(re.size());
    for (std::size_t i = 0; i < re.size(); ++i) values[i] = {re[i], im[i]};
    return values;
}

void Table::require_scale(const std::string& expected) const
{
    if (lower(scale_name()) != expected)
        throw MeasError(source_ + ": scale is '" + scale_name() + "', expected '" + expected + "'");
}

void write_wrdata(const std::string& path, const std::vector<Column>& columns)
{
    std::ofstream file(path);
    if (!file) throw MeasError(path + ": cannot write");
    for (const Column& column : columns) {
        char field[64];
        std::snprintf(field, sizeof field, " %-15s", column.name.c_str());
        file << field;
    }
    file << "\n";
    const std::size_t rows = columns.front().values->size();
    for (std::size_t row = 0; row < rows; ++row) {
        for (const Column& column : columns) {
            char field[64];
            std::snprintf(field, sizeof field, " % .8e", (*column.values)[row]);
            file << field;
        }
        file << "\n";
    }
    file.flush();
    if (!file) throw MeasError(path + ": write failed");
}

}  // namespace babrx
