// Characterisation grid
#pragma once

#include <string>
#include <vector>

namespace gupi::charz {

// The recorded grid of one cell at one corner, in seconds and farads.
struct Grid {
    std::vector<double> slews;
    std::vector<double> loads;
    double largest_output_slew = 0;   // at the cell's maximum capacitance, from the probe run
};

// n points from first to last, equally spaced in the logarithm.
std::vector<double> log_spaced(double first, double last, int count);

// The greatest of positive figures; throws on an empty list or a figure that is not a positive number.
double largest_of(const std::vector<double>& values);

// Every point of the grid as an index pair, slew index first, loads varying fastest.
std::vector<std::pair<std::size_t, std::size_t>> every_point(const Grid& grid);
// The centre of every grid cell: the mean of each two neighbouring slews and of each two loads.
Grid cell_centres(const Grid& grid);

Grid read_grid(const std::string& path);
// The grid file in library-neutral units (ns and pF), with a generated-by line.
std::string grid_text(const Grid& grid, const std::string& cell, const std::string& corner,
                      const std::string& generated_by);

}  // namespace gupi::charz
