// Midpoint error measures
#include "charz/characterise.h"
#include "test_support.h"

#include <cmath>

#include <gtest/gtest.h>

namespace {

using namespace gupi::charz;

TEST(ShareOfArcBound, PercentageBoundAboveFortyPicoseconds) {
    // 5% of 100 ps is 5 ps, above the 2 ps floor
    EXPECT_NEAR(share_of_arc_bound(104.99e-12, 100e-12), 0.998, 1e-3);
    EXPECT_GT(share_of_arc_bound(105.01e-12, 100e-12), 1.0);
    EXPECT_GT(share_of_arc_bound(94.99e-12, 100e-12), 1.0);
}

TEST(ShareOfArcBound, FloorBelowFortyPicoseconds) {
    // 5% of 10 ps is 0.5 ps, so the 2 ps floor holds
    EXPECT_LT(share_of_arc_bound(11.99e-12, 10e-12), 1.0);
    EXPECT_GT(share_of_arc_bound(12.01e-12, 10e-12), 1.0);
    EXPECT_GT(share_of_arc_bound(7.99e-12, 10e-12), 1.0);
}

TEST(WorstByTable, KeepsTheLargerShareInBothOrders) {
    MidpointError small{"A->X cell_rise", 1, 1, 1, 1, 0.2};
    MidpointError large{"A->X cell_rise", 2, 2, 2, 2, 0.7};
    MidpointError other{"A->X cell_fall", 3, 3, 3, 3, 0.1};
    for (auto rows : {std::vector<MidpointError>{small, large, other}, std::vector<MidpointError>{large, small, other}}) {
        auto worst = worst_by_table(rows);
        ASSERT_EQ(worst.size(), 2u);
        EXPECT_EQ(worst[0].table, "A->X cell_rise");
        EXPECT_DOUBLE_EQ(worst[0].share_of_bound, 0.7);
        EXPECT_DOUBLE_EQ(worst[0].slew, 2);
        EXPECT_EQ(worst[1].table, "A->X cell_fall");
    }
}

TEST(WorstByTable, EmptyGivesEmpty) {
    EXPECT_TRUE(worst_by_table({}).empty());
}

}  // namespace

namespace {

using namespace gupi::charz;
using gupi::testing::error_of;

TEST(LargestOf, UnequalFiguresInBothOrders) {
    EXPECT_DOUBLE_EQ(largest_of({1e-9, 3e-9, 2e-9}), 3e-9);
    EXPECT_DOUBLE_EQ(largest_of({3e-9, 1e-9, 2e-9}), 3e-9);
    EXPECT_DOUBLE_EQ(largest_of({2e-9, 1e-9, 3e-9}), 3e-9);
}

TEST(LargestOf, RefusesEmptyAndBadFigures) {
    EXPECT_FALSE(error_of([] { largest_of({}); }).empty());
    EXPECT_FALSE(error_of([] { largest_of({1e-9, 0}); }).empty());
    EXPECT_FALSE(error_of([] { largest_of({1e-9, -2e-9}); }).empty());
    EXPECT_FALSE(error_of([] { largest_of({1e-9, std::nan("")}); }).empty());
}

TEST(Settle, JustInsideAndJustPastTwoPercent) {
    // 2% of 1.2 V is 24 mV
    EXPECT_TRUE(is_settled(1.2 - 0.0239, 1.2, 1.2));
    EXPECT_FALSE(is_settled(1.2 - 0.0241, 1.2, 1.2));
    EXPECT_TRUE(is_settled(0.0239, 0, 1.2));
    EXPECT_FALSE(is_settled(0.0241, 0, 1.2));
    EXPECT_FALSE(is_settled(-0.0241, 0, 1.2));
}

}  // namespace
