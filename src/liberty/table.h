// NLDM tables and interpolation
#pragma once

#include "liberty/parser.h"

#include <cstddef>
#include <string>
#include <vector>

namespace gupi::liberty {

// A two axis table such as cell_rise, indexed by input slew and load.
struct Table {
    std::vector<double> index_1, index_2;  // strictly increasing
    std::vector<double> values;            // row major, values[i * index_2.size() + j]

    // Value at grid point (i, j); throws gupi::Error past the grid.
    double at(std::size_t i, std::size_t j) const;
    // Check that sizes agree, indices are finite and strictly increasing with at least
    // two points an axis, and values are finite; throws gupi::Error beginning with the context.
    void check(const std::string& context) const;
};

struct Lookup {
    double value;
    bool outside;  // either coordinate beyond the first or last index
};

// Interpolate bilinearly inside the grid and linearly beyond its ends, extending the
// first or last interval of each axis.
Lookup lookup(const Table& table, double x1, double x2);

// Read index_1, index_2 and values of a cell_rise or similar group and check the table.
Table table_from_group(const Group& group, const std::string& file_name);

}  // namespace gupi::liberty
