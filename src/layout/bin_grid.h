// Bin grid of layout rectangles
#pragma once

#include "layout/def.h"

#include <vector>

namespace gupi::layout {

// Distance between two boxes: the larger of the gaps along x and along y, zero when they touch
// or overlap. A box grown by d on every side meets every box within distance d.
double box_distance(const Box& a, const Box& b);

// The bin-based index of the thesis "Parasitic Extraction in Deep-Submicron CMOS Circuits",
// section 4.1, with the grid adapted to the layout as section 4.2 does. The grid covers the
// bounding box of the rectangles, so none lies outside it, and its bins are squares whose side
// puts about four rectangles in a bin on average: side = sqrt(4 x area / count). Each side of
// the grid has between 1 and count bins. A rectangle is listed in every bin it meets.
class BinGrid {
public:
    explicit BinGrid(std::vector<Box> boxes);

    const std::vector<Box>& boxes() const { return boxes_; }
    int columns() const { return columns_; }
    int rows() const { return rows_; }
    double bin_size() const { return bin_size_; }

    // Indices of the rectangles within the distance of the box, in ascending order, looking
    // only in the bins that the box grown by the distance meets.
    std::vector<int> near(const Box& box, double distance) const;
    // The same for rectangle index, leaving out the rectangle itself.
    std::vector<int> near(int index, double distance) const;

private:
    int column_of(double x) const;
    int row_of(double y) const;

    std::vector<Box> boxes_;
    double x0_ = 0, y0_ = 0;
    double bin_size_ = 1;
    int columns_ = 1, rows_ = 1;
    std::vector<std::vector<int>> bins_;  // row-major, rows_ x columns_
};

}  // namespace gupi::layout
