// Bin grid of layout rectangles
#include "layout/bin_grid.h"

#include "util/error.h"

#include <algorithm>
#include <cmath>

namespace gupi::layout {

namespace {

// Rectangles in a bin on average, near the 3 to 5 of the thesis's adapted grids.
constexpr double rectangles_per_bin = 4;

int clamp_count(double count, int largest) {
    if (!(count >= 1)) return 1;
    if (count >= largest) return largest;
    return static_cast<int>(std::ceil(count));
}

}  // namespace

double box_distance(const Box& a, const Box& b) {
    double gap_x = std::max({0.0, b.x0 - a.x1, a.x0 - b.x1});
    double gap_y = std::max({0.0, b.y0 - a.y1, a.y0 - b.y1});
    return std::max(gap_x, gap_y);
}

BinGrid::BinGrid(std::vector<Box> boxes) : boxes_(std::move(boxes)) {
    if (boxes_.empty()) {
        bins_.assign(1, {});
        return;
    }

    // Cover the bounding box
    double x1 = boxes_[0].x1, y1 = boxes_[0].y1;
    x0_ = boxes_[0].x0;
    y0_ = boxes_[0].y0;
    for (const Box& box : boxes_) {
        if (!(box.x0 <= box.x1 && box.y0 <= box.y1) || !std::isfinite(box.x0) || !std::isfinite(box.x1) ||
            !std::isfinite(box.y0) || !std::isfinite(box.y1))
            throw Error("bin grid: a rectangle has its corners out of order or not finite");
        x0_ = std::min(x0_, box.x0);
        y0_ = std::min(y0_, box.y0);
        x1 = std::max(x1, box.x1);
        y1 = std::max(y1, box.y1);
    }

    // Size the bins to the extent and the number of rectangles
    double width = x1 - x0_, height = y1 - y0_;
    int count = static_cast<int>(boxes_.size());
    double side = std::sqrt(rectangles_per_bin * width * height / count);
    if (!(side > 0)) side = std::max(width, height) / count;
    if (!(side > 0)) side = 1;
    bin_size_ = side;
    columns_ = clamp_count(width / side, count);
    rows_ = clamp_count(height / side, count);

    // List each rectangle in every bin it meets
    bins_.assign(static_cast<size_t>(columns_) * static_cast<size_t>(rows_), {});
    for (int i = 0; i < count; ++i) {
        const Box& box = boxes_[static_cast<size_t>(i)];
        for (int row = row_of(box.y0); row <= row_of(box.y1); ++row)
            for (int column = column_of(box.x0); column <= column_of(box.x1); ++column)
                bins_[static_cast<size_t>(row) * static_cast<size_t>(columns_) + static_cast<size_t>(column)].push_back(i);
    }
}

int BinGrid::column_of(double x) const {
    double column = std::floor((x - x0_) / bin_size_);
    if (!(column >= 0)) return 0;
    if (column >= columns_ - 1) return columns_ - 1;
    return static_cast<int>(column);
}

int BinGrid::row_of(double y) const {
    double row = std::floor((y - y0_) / bin_size_);
    if (!(row >= 0)) return 0;
    if (row >= rows_ - 1) return rows_ - 1;
    return static_cast<int>(row);
}

std::vector<int> BinGrid::near(const Box& box, double distance) const {
    // Widen the reach by one bin so that rounding at a bin's edge loses nothing
    int first_column = std::max(0, column_of(box.x0 - distance) - 1);
    int last_column = std::min(columns_ - 1, column_of(box.x1 + distance) + 1);
    int first_row = std::max(0, row_of(box.y0 - distance) - 1);
    int last_row = std::min(rows_ - 1, row_of(box.y1 + distance) + 1);

    // Gather the bins' rectangles
    std::vector<int> found;
    for (int row = first_row; row <= last_row; ++row)
        for (int column = first_column; column <= last_column; ++column)
            for (int i : bins_[static_cast<size_t>(row) * static_cast<size_t>(columns_) + static_cast<size_t>(column)])
                if (box_distance(box, boxes_[static_cast<size_t>(i)]) <= distance) found.push_back(i);

    // Drop the repeats of rectangles listed in several bins
    std::sort(found.begin(), found.end());
    found.erase(std::unique(found.begin(), found.end()), found.end());
    return found;
}

std::vector<int> BinGrid::near(int index, double distance) const {
    if (index < 0 || index >= static_cast<int>(boxes_.size()))
        throw Error("bin grid: no rectangle " + std::to_string(index));
    std::vector<int> found = near(boxes_[static_cast<size_t>(index)], distance);
    found.erase(std::remove(found.begin(), found.end(), index), found.end());
    return found;
}

}  // namespace gupi::layout
