// NLDM tables and interpolation
#include "liberty/table.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>

namespace gupi::liberty {

double Table::at(std::size_t i, std::size_t j) const {
    if (i >= index_1.size() || j >= index_2.size() || i * index_2.size() + j >= values.size())
        throw Error("table point (" + std::to_string(i) + ", " + std::to_string(j) +
                    ") is past the grid of " + std::to_string(index_1.size()) + " x " +
                    std::to_string(index_2.size()));
    return values[i * index_2.size() + j];
}

namespace {

void check_axis(const std::vector<double>& index, const std::string& name, const std::string& context) {
    if (index.size() < 2)
        throw Error(context + ": " + name + " has " + std::to_string(index.size()) +
                    " points, needs at least 2");
    for (std::size_t k = 0; k < index.size(); ++k) {
        if (!std::isfinite(index[k]))
            throw Error(context + ": " + name + " point " + std::to_string(k + 1) + " is not finite");
        if (k > 0 && !(index[k] > index[k - 1]))
            throw Error(context + ": " + name + " is not strictly increasing at point " +
                        std::to_string(k + 1) + " (" + format_number(index[k - 1]) + " then " +
                        format_number(index[k]) + ")");
    }
}

// Find the interval holding x, or the first or last one when x lies beyond the ends.
std::size_t interval(const std::vector<double>& index, double x) {
    auto above = std::upper_bound(index.begin(), index.end(), x);
    std::size_t position = above == index.begin() ? 0 : static_cast<std::size_t>(above - index.begin()) - 1;
    return std::min(position, index.size() - 2);
}

}  // namespace

void Table::check(const std::string& context) const {
    check_axis(index_1, "index_1", context);
    check_axis(index_2, "index_2", context);
    if (values.size() != index_1.size() * index_2.size())
        throw Error(context + ": " + std::to_string(values.size()) + " values for a grid of " +
                    std::to_string(index_1.size()) + " x " + std::to_string(index_2.size()));
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]))
            throw Error(context + ": value " + std::to_string(k + 1) + " is not finite");
}

Lookup lookup(const Table& table, double x1, double x2) {
    const std::size_t columns = table.index_2.size();
    if (table.index_1.size() < 2 || columns < 2 || table.values.size() != table.index_1.size() * columns)
        throw Error("table lookup: the table is not a grid of at least 2 x 2 points");
    if (!std::isfinite(x1) || !std::isfinite(x2))
        throw Error("table lookup: coordinate is not finite");

    // Locate the cell and the offsets inside it
    std::size_t i = interval(table.index_1, x1);
    std::size_t j = interval(table.index_2, x2);
    double t = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    double u = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);

    // Blend the four corners
    const double* row = &table.values[i * columns];
    const double* next = row + columns;
    double value = (1 - t) * (1 - u) * row[j] + (1 - t) * u * row[j + 1] +
                   t * (1 - u) * next[j] + t * u * next[j + 1];

    bool outside = x1 < table.index_1.front() || x1 > table.index_1.back() ||
                   x2 < table.index_2.front() || x2 > table.index_2.back();
    return Lookup{value, outside};
}

Table table_from_group(const Group& group, const std::string& file_name) {
    const std::string where = file_name + ":" + std::to_string(group.line);
    const std::string context = where + ": " + group.type;

    // Join the values of a complex attribute into one list
    auto list = [&](const std::string& name) -> const Attribute& {
        const Attribute* found = group.attribute(name);
        if (!found) throw Error(context + ": missing " + name);
        if (!found->complex)
            throw Error(file_name + ":" + std::to_string(found->line) + ": " + name +
                        " must be written as '" + name + " (\"...\") ;'");
        return *found;
    };
    auto read_index = [&](const std::string& name) {
        const Attribute& entry = list(name);
        std::string joined;
        for (const std::string& value : entry.values) joined += (joined.empty() ? "" : ",") + value;
        return numbers(joined, file_name + ":" + std::to_string(entry.line) + ": " + name);
    };

    Table table;
    table.index_1 = read_index("index_1");
    table.index_2 = read_index("index_2");

    // Read one row per quoted string
    const Attribute& rows = list("values");
    std::string rows_where = file_name + ":" + std::to_string(rows.line) + ": values";
    if (rows.values.size() != table.index_1.size())
        throw Error(rows_where + ": " + std::to_string(rows.values.size()) + " rows, index_1 has " +
                    std::to_string(table.index_1.size()) + " points");
    for (std::size_t i = 0; i < rows.values.size(); ++i) {
        std::vector<double> row = numbers(rows.values[i], rows_where + " row " + std::to_string(i + 1));
        if (row.size() != table.index_2.size())
            throw Error(rows_where + " row " + std::to_string(i + 1) + ": " + std::to_string(row.size()) +
                        " values, index_2 has " + std::to_string(table.index_2.size()) + " points");
        table.values.insert(table.values.end(), row.begin(), row.end());
    }
    table.check(context);
    return table;
}

}  // namespace gupi::liberty
