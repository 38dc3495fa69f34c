// The bound check's measure, its worst rows and its refusals
#include "charz/characterise.h"
#include "charz/function.h"
#include "liberty/stage_library.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace gupi::charz {
namespace {

using gupi::testing::error_of;

const std::string root = GUPI_SOURCE_DIR;

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

TEST(ShareOverTable, FivePercentOfTheRunAboveFortyPicoseconds) {
    // 5% of 100 ps is 5 ps, above the 2 ps floor
    EXPECT_LT(share_over_table(95.01e-12, 100e-12), 1.0);
    EXPECT_GT(share_over_table(94.99e-12, 100e-12), 1.0);
    EXPECT_NEAR(share_over_table(97.5e-12, 100e-12), 0.5, 1e-9);
}

TEST(ShareOverTable, TwoPicosecondsBelowForty) {
    // 5% of 10 ps is 0.5 ps, so the 2 ps floor holds
    EXPECT_LT(share_over_table(8.01e-12, 10e-12), 1.0);
    EXPECT_GT(share_over_table(7.99e-12, 10e-12), 1.0);
}

TEST(ShareOverTable, ATableAboveTheRunIsNoMiss) {
    EXPECT_LT(share_over_table(150e-12, 100e-12), 0.0);
    EXPECT_DOUBLE_EQ(share_over_table(100e-12, 100e-12), 0.0);
}

TEST(WorstByState, KeepsTheLargerShareOfEachTableAndStateInBothOrders) {
    BoundPoint small{"A0->X rise_transition", "A1=0 S=0", 1, 1, 1, 1, 0.2};
    BoundPoint large{"A0->X rise_transition", "A1=0 S=0", 2, 2, 2, 2, 0.7};
    BoundPoint other_state{"A0->X rise_transition", "A1=1 S=0", 3, 3, 3, 3, 5.3};
    BoundPoint other_table{"A0->X cell_fall", "A1=0 S=0", 4, 4, 4, 4, -0.1};
    for (auto rows : {std::vector<BoundPoint>{small, large, other_state, other_table},
                      std::vector<BoundPoint>{large, small, other_state, other_table}}) {
        auto worst = worst_by_state(rows);
        ASSERT_EQ(worst.size(), 3u);
        EXPECT_DOUBLE_EQ(worst[0].share_of_bound, 0.7);
        EXPECT_DOUBLE_EQ(worst[0].slew, 2);
        EXPECT_EQ(worst[1].state, "A1=1 S=0");
        EXPECT_DOUBLE_EQ(worst[1].share_of_bound, 5.3);
        EXPECT_EQ(worst[2].table, "A0->X cell_fall");
    }
    EXPECT_TRUE(worst_by_state({}).empty());
}

TEST(GridPoints, EveryPointRunsSlewFirstAndLoadsFastest) {
    Grid grid;
    grid.slews = {1, 2};
    grid.loads = {10, 30, 40};
    auto points = every_point(grid);
    ASSERT_EQ(points.size(), 6u);
    EXPECT_EQ(points[1], (std::pair<std::size_t, std::size_t>{0, 1}));
    EXPECT_EQ(points[3], (std::pair<std::size_t, std::size_t>{1, 0}));
}

TEST(GridPoints, CentresAreTheMeansOfNeighboursOnUnequalSteps) {
    Grid grid;
    grid.slews = {1, 2, 6};
    grid.loads = {10, 30};
    grid.largest_output_slew = 7;
    Grid centres = cell_centres(grid);
    EXPECT_EQ(centres.slews, (std::vector<double>{1.5, 4}));
    EXPECT_EQ(centres.loads, (std::vector<double>{20}));
    EXPECT_DOUBLE_EQ(centres.largest_output_slew, 7);
    grid.loads = {10};
    EXPECT_TRUE(every_point(cell_centres(grid)).empty());
}

// A setup without a runner: these refusals come before any simulation
Setup mux2_setup() {
    Setup setup;
    setup.project_root = root;
    setup.corner = {"tt", "mos_tt", 1.2, 27, "sg13g2_stdcell_typ_1p20V_25C"};
    static const std::vector<CellSpec> cells = read_cells(root + "/cells/cells.table");
    setup.cell = find_cell(cells, "sg13g2_mux2_1");
    return setup;
}

TEST(BoundScan, RefusesAnotherGridAnUnknownPinAndAMissingCell) {
    charz::Setup setup = mux2_setup();
    Grid grid = read_grid(root + "/grids/tt/sg13g2_mux2_1.grid");
    liberty::StageLibrary library = liberty::read_stage_library(root + "/lib/tt/sg13g2_mux2_1.lib");

    Grid moved = grid;
    moved.loads.back() *= 1.001;
    EXPECT_TRUE(holds(error_of([&] { bound_scan(setup, moved, library, {"A0"}); }), "is not the recorded grid's"));
    Grid shorter = grid;
    shorter.slews.pop_back();
    EXPECT_TRUE(holds(error_of([&] { bound_scan(setup, shorter, library, {"A0"}); }), "is not the recorded grid's"));
    EXPECT_TRUE(holds(error_of([&] { bound_scan(setup, grid, library, {"Z"}); }), "has no input Z"));

    liberty::StageLibrary other = liberty::read_stage_library(root + "/lib/tt/sg13g2_buf_8.lib");
    EXPECT_FALSE(error_of([&] { bound_scan(setup, grid, other, {"A0"}); }).empty());
}

}  // namespace
}  // namespace gupi::charz
