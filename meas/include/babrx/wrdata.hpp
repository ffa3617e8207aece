#pragma once

#include <complex>
#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace babrx {

class Table {
public:
    static Table read(const std::string& path);
    static Table parse(std::istream& in, const std::string& source);

    const std::string& source() const { return source_; }
    const std::string& scale_name() const { return names_.front(); }
    const std::vector<double>& scale() const { return columns_.front(); }
    std::size_t rows() const { return columns_.front().size(); }

    bool has(const std::string& name) const;
    const std::vector<double>& real(const std::string& name) const;
    std::vector<std::complex<double>> complex(const std::string& name) const;

    void require_scale(const std::string& expected) const;

private:
    std::vector<std::size_t> find(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

struct Column {
    std::string name;
    const std::vector<double>* values;
};

void write_wrdata(const std::string& path, const std::vector<Column>& columns);

}  // namespace babrx
