// NLDM table tests
#include "liberty/table.h"
#include "util/error.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <limits>
#include <string>

namespace gupi::liberty {
namespace {

using gupi::testing::error_of;

// A 3 x 4 table whose corners all differ and whose cells are not planes.
Table sample() {
    Table table;
    table.index_1 = {0.1, 0.5, 1.5};
    table.index_2 = {0.01, 0.05, 0.2, 0.6};
    table.values = {1.0, 1.3, 2.1, 4.0,
                    1.6, 2.2, 3.0, 5.5,
                    2.9, 3.1, 4.6, 7.9};
    return table;
}

// Bilinear blend of four corners at offsets t and u, written out for the tests.
double blend(double v00, double v01, double v10, double v11, double t, double u) {
    return v00 * (1 - t) * (1 - u) + v01 * (1 - t) * u + v10 * t * (1 - u) + v11 * t * u;
}

// Plane through three corners, which a bilinear cell must not match.
double plane(double v00, double v01, double v10, double t, double u) {
    return v00 + t * (v10 - v00) + u * (v01 - v00);
}

TEST(LibertyTable, ExactAtGridPoints) {
    Table table = sample();
    table.check("sample");
    for (std::size_t i = 0; i < 3; ++i) {
        for (std::size_t j = 0; j < 4; ++j) {
            Lookup result = lookup(table, table.index_1[i], table.index_2[j]);
            EXPECT_DOUBLE_EQ(result.value, table.at(i, j)) << i << ", " << j;
            EXPECT_FALSE(result.outside) << i << ", " << j;
        }
    }
    EXPECT_DOUBLE_EQ(table.at(1, 2), 3.0);
    EXPECT_DOUBLE_EQ(table.at(2, 0), 2.9);
}

TEST(LibertyTable, BilinearInsideCell) {
    Table table = sample();

    // Pick a point a quarter and two thirds into the first cell
    double t = 0.25, u = 2.0 / 3.0;
    double x1 = 0.1 + t * (0.5 - 0.1);
    double x2 = 0.01 + u * (0.05 - 0.01);
    double expected = blend(1.0, 1.3, 1.6, 2.2, t, u);
    ASSERT_GT(std::fabs(expected - plane(1.0, 1.3, 1.6, t, u)), 0.01);

    Lookup result = lookup(table, x1, x2);
    EXPECT_NEAR(result.value, expected, 1e-12);
    EXPECT_FALSE(result.outside);

    // Check a middle cell
    t = 0.4, u = 0.3;
    x1 = 0.1 + t * (0.5 - 0.1);
    x2 = 0.05 + u * (0.2 - 0.05);
    expected = blend(1.3, 2.1, 2.2, 3.0, t, u);
    EXPECT_NEAR(lookup(table, x1, x2).value, expected, 1e-12);
}

TEST(LibertyTable, LastIntervalOfEachAxis) {
    Table table = sample();
    double t = 0.7, u = 0.2;
    double x1 = 0.5 + t * (1.5 - 0.5);
    double x2 = 0.2 + u * (0.6 - 0.2);
    double expected = blend(3.0, 5.5, 4.6, 7.9, t, u);
    ASSERT_GT(std::fabs(expected - plane(3.0, 5.5, 4.6, t, u)), 0.01);
    Lookup result = lookup(table, x1, x2);
    EXPECT_NEAR(result.value, expected, 1e-12);
    EXPECT_FALSE(result.outside);

    // Check the last index exactly, which is still inside
    result = lookup(table, 1.5, 0.6);
    EXPECT_DOUBLE_EQ(result.value, 7.9);
    EXPECT_FALSE(result.outside);
}

TEST(LibertyTable, ExtrapolatesJustPastLastIndex) {
    Table table = sample();
    const double step = 1e-6;

    // Step past the last index_1 inside the index_2 range
    double u = 0.5;
    double x2 = 0.05 + u * (0.2 - 0.05);
    double t = (1.5 + step - 0.5) / (1.5 - 0.5);
    Lookup result = lookup(table, 1.5 + step, x2);
    EXPECT_NEAR(result.value, blend(2.2, 3.0, 3.1, 4.6, t, u), 1e-12);
    EXPECT_TRUE(result.outside);

    // Step past the last index_2 inside the index_1 range
    t = 0.5;
    double x1 = 0.1 + t * (0.5 - 0.1);
    u = (0.6 + step - 0.2) / (0.6 - 0.2);
    result = lookup(table, x1, 0.6 + step);
    EXPECT_NEAR(result.value, blend(2.1, 4.0, 3.0, 5.5, t, u), 1e-12);
    EXPECT_TRUE(result.outside);

    // Go well past both ends along the last intervals
    t = (3.5 - 0.5) / (1.5 - 0.5);
    u = (1.0 - 0.2) / (0.6 - 0.2);
    result = lookup(table, 3.5, 1.0);
    EXPECT_NEAR(result.value, blend(3.0, 5.5, 4.6, 7.9, t, u), 1e-12);
    EXPECT_TRUE(result.outside);
}

TEST(LibertyTable, ExtrapolatesJustBeforeFirstIndex) {
    Table table = sample();
    const double step = 1e-6;

    // Step before the first index_1
    double u = 0.25;
    double x2 = 0.2 + u * (0.6 - 0.2);
    double t = -step / (0.5 - 0.1);
    Lookup result = lookup(table, 0.1 - step, x2);
    EXPECT_NEAR(result.value, blend(2.1, 4.0, 3.0, 5.5, t, u), 1e-12);
    EXPECT_TRUE(result.outside);

    // Step before the first index_2
    t = 0.75;
    double x1 = 0.5 + t * (1.5 - 0.5);
    u = -step / (0.05 - 0.01);
    result = lookup(table, x1, 0.01 - step);
    EXPECT_NEAR(result.value, blend(1.6, 2.2, 2.9, 3.1, t, u), 1e-12);
    EXPECT_TRUE(result.outside);

    // Go well before both ends along the first intervals
    t = (0.0 - 0.1) / (0.5 - 0.1);
    u = (0.0 - 0.01) / (0.05 - 0.01);
    result = lookup(table, 0.0, 0.0);
    EXPECT_NEAR(result.value, blend(1.0, 1.3, 1.6, 2.2, t, u), 1e-12);
    EXPECT_TRUE(result.outside);

    // Check the first index exactly, which is still inside
    result = lookup(table, 0.1, 0.01);
    EXPECT_DOUBLE_EQ(result.value, 1.0);
    EXPECT_FALSE(result.outside);
}

TEST(LibertyTable, CheckRejectsBadTables) {
    auto expect_bad = [](const Table& table, const std::string& fragment) {
        std::string message = error_of([&] { table.check("cell_rise"); });
        EXPECT_EQ(message.rfind("cell_rise: ", 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    };

    // Break the index order
    Table table = sample();
    table.index_1 = {0.1, 0.5, 0.5};
    expect_bad(table, "index_1 is not strictly increasing at point 3");
    table = sample();
    table.index_2 = {0.01, 0.2, 0.05, 0.6};
    expect_bad(table, "index_2 is not strictly increasing at point 3");
    table = sample();
    table.index_2 = {0.6, 0.2, 0.05, 0.01};
    expect_bad(table, "index_2 is not strictly increasing at point 2");

    // Break the sizes
    table = sample();
    table.values.pop_back();
    expect_bad(table, "11 values for a grid of 3 x 4");
    table = sample();
    table.values.push_back(1.0);
    expect_bad(table, "13 values for a grid of 3 x 4");

    // Leave one point on an axis
    table = sample();
    table.index_1 = {0.1};
    table.values.resize(4);
    expect_bad(table, "index_1 has 1 points, needs at least 2");
    table = sample();
    table.index_2 = {0.01};
    table.values = {1.0, 1.6, 2.9};
    expect_bad(table, "index_2 has 1 points, needs at least 2");
    table.index_2.clear();
    expect_bad(table, "index_2 has 0 points");

    // Put in numbers that are not finite
    table = sample();
    table.index_1[1] = std::numeric_limits<double>::quiet_NaN();
    expect_bad(table, "index_1 point 2 is not finite");
    table = sample();
    table.values[5] = std::numeric_limits<double>::infinity();
    expect_bad(table, "value 6 is not finite");
}

TEST(LibertyTable, AtAndLookupRejectMisuse) {
    Table table = sample();
    EXPECT_THROW(table.at(3, 0), Error);
    EXPECT_THROW(table.at(0, 4), Error);
    EXPECT_THROW(lookup(table, std::nan(""), 0.1), Error);
    EXPECT_THROW(lookup(table, 0.2, std::numeric_limits<double>::infinity()), Error);
    table.values.pop_back();
    EXPECT_THROW(lookup(table, 0.2, 0.1), Error);
    table = sample();
    table.index_1 = {0.1};
    table.values.resize(4);
    EXPECT_THROW(lookup(table, 0.2, 0.1), Error);
}

// A cell_rise group with one replaceable body, parsed from memory.
Group timing_group(const std::string& body) {
    std::string text = "library (a) {\n  cell_rise (t3x4) {\n" + body + "  }\n}\n";
    return parse(text, "mem.lib").groups.at(0);
}

const std::string index_lines =
    "    index_1 (\"0.1, 0.5, 1.5\");\n"
    "    index_2 (\"0.01, 0.05, 0.2, 0.6\");\n";

TEST(LibertyTable, ReadsTableFromGroup) {
    Group group = timing_group(index_lines +
                               "    values ( \\\n"
                               "      \"1.0, 1.3, 2.1, 4.0\", \\\n"
                               "      \"1.6, 2.2, 3.0, 5.5\", \\\n"
                               "      \"2.9, 3.1, 4.6, 7.9\" \\\n"
                               "    );\n");
    Table table = table_from_group(group, "mem.lib");
    Table expected = sample();
    EXPECT_EQ(table.index_1, expected.index_1);
    EXPECT_EQ(table.index_2, expected.index_2);
    EXPECT_EQ(table.values, expected.values);
}

TEST(LibertyTable, GroupErrorsNameFileAndLine) {
    auto expect_bad = [](const std::string& body, const std::string& prefix, const std::string& fragment) {
        SCOPED_TRACE(body);
        std::string message = error_of([&] { table_from_group(timing_group(body), "mem.lib"); });
        EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    };
    const std::string rows = "    values (\"1, 2, 3, 4\", \"5, 6, 7, 8\", \"9, 10, 11, 12\");\n";

    // Leave out entries
    expect_bad("    index_2 (\"1, 2, 3, 4\");\n" + rows, "mem.lib:2: cell_rise", "missing index_1");
    expect_bad("    index_1 (\"1, 2, 3\");\n" + rows, "mem.lib:2: cell_rise", "missing index_2");
    expect_bad(index_lines, "mem.lib:2: cell_rise", "missing values");

    // Garble numbers and shapes
    expect_bad("    index_1 (\"0.1, x, 1.5\");\n    index_2 (\"1, 2, 3, 4\");\n" + rows, "mem.lib:3: index_1",
               "not a number");
    expect_bad(index_lines + "    values (\"1, 2, 3, 4\", \"5, 6, 7, 8\");\n", "mem.lib:5: values",
               "2 rows, index_1 has 3 points");
    expect_bad(index_lines + "    values (\"1, 2, 3, 4\", \"5, 6, 7\", \"9, 10, 11, 12\");\n",
               "mem.lib:5: values row 2", "3 values, index_2 has 4 points");
    expect_bad(index_lines + "    values (\"1, 2, 3, 4\", \"5, 6, 7, 8\", \"9, 10, 11, 1y\");\n",
               "mem.lib:5: values row 3", "not a number");
    expect_bad("    index_1 (\"0.1, 0.1, 1.5\");\n    index_2 (\"1, 2, 3, 4\");\n" + rows, "mem.lib:2: cell_rise",
               "index_1 is not strictly increasing");
    expect_bad("    index_1 (\"0.1\");\n    index_2 (\"1, 2, 3, 4\");\n    values (\"1, 2, 3, 4\");\n",
               "mem.lib:2: cell_rise", "index_1 has 1 points");
    expect_bad("    index_1 : 0.1;\n    index_2 (\"1, 2, 3, 4\");\n" + rows, "mem.lib:3: index_1",
               "must be written as");
}

TEST(LibertyTable, ReadsKitTable) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    std::string path =
        std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    ASSERT_TRUE(std::filesystem::exists(path)) << path;
    Group library = parse_file(path);
    const Group* buffer = library.child("cell", "sg13g2_buf_8");
    ASSERT_NE(buffer, nullptr);
    const Group* output = buffer->child("pin", "X");
    ASSERT_NE(output, nullptr);
    ASSERT_FALSE(output->children("timing").empty());
    const Group* timing = output->children("timing").front();
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        SCOPED_TRACE(type);
        std::vector<const Group*> groups = timing->children(type);
        ASSERT_EQ(groups.size(), 1u);
        Table table = table_from_group(*groups[0], path);
        EXPECT_EQ(table.index_1.size(), 7u);
        EXPECT_EQ(table.index_2.size(), 7u);
        Lookup corner = lookup(table, table.index_1[6], table.index_2[6]);
        EXPECT_DOUBLE_EQ(corner.value, table.at(6, 6));
        EXPECT_FALSE(corner.outside);
        EXPECT_GT(table.at(6, 6), table.at(0, 0));
    }
}

}  // namespace
}  // namespace gupi::liberty
