// Characteriser tests
#include "charz/arcs.h"
#include "charz/characterise.h"
#include "charz/function.h"
#include "charz/grid.h"
#include "charz/kit.h"
#include "charz/tables.h"
#include "charz/window.h"
#include "liberty/header.h"
#include "spice/dependencies.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <unistd.h>
#include <utility>
#include <vector>

namespace gupi::charz {
namespace {

namespace fs = std::filesystem;

const std::string root = GUPI_SOURCE_DIR;
const std::string cases = root + "/tests/cases/charz/";

using gupi::testing::error_of;

// "PATH:LINE" of the first line of the file that holds the text.
std::string place_of(const std::string& path, const std::string& text) {
    int number = 0;
    for (const std::string& line : split(read_file(path), '\n')) {
        ++number;
        if (line.find(text) != std::string::npos) return path + ":" + std::to_string(number);
    }
    ADD_FAILURE() << path << " has no line with " << text;
    return path + ":?";
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool evaluate(const std::string& text, const std::map<std::string, bool>& inputs) {
    return Function::parse(text).evaluate(inputs);
}

const CellSpec& repository_cell(const std::string& name) {
    static const std::vector<CellSpec> cells = read_cells(root + "/cells/cells.table");
    return find_cell(cells, name);
}

// Every input vector of the cell, the first input as the lowest bit.
std::vector<PinState> all_vectors(const CellSpec& cell) {
    std::vector<PinState> vectors;
    for (unsigned code = 0; code < (1u << cell.inputs.size()); ++code) {
        PinState state;
        for (size_t bit = 0; bit < cell.inputs.size(); ++bit) state[cell.inputs[bit]] = (code >> bit) & 1u;
        vectors.push_back(state);
    }
    return vectors;
}

// A folder under the test temporary folder, removed at the end of the test.
class TemporaryFolder : public ::testing::Test {
protected:
    void SetUp() override {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::path(::testing::TempDir()) /
                  ("gupi_charz_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }
    void TearDown() override { fs::remove_all(folder_); }

    fs::path folder_;
};

// Function expressions

TEST(CharzFunction, EveryOperatorForm) {
    for (bool a : {false, true}) {
        for (bool b : {false, true}) {
            std::map<std::string, bool> inputs{{"A", a}, {"B", b}};
            EXPECT_EQ(evaluate("!A", inputs), !a);
            EXPECT_EQ(evaluate("A'", inputs), !a);
            EXPECT_EQ(evaluate("A''", inputs), a);
            EXPECT_EQ(evaluate("!!A", inputs), a);
            EXPECT_EQ(evaluate("A & B", inputs), a && b);
            EXPECT_EQ(evaluate("A * B", inputs), a && b);
            EXPECT_EQ(evaluate("A B", inputs), a && b);
            EXPECT_EQ(evaluate("A | B", inputs), a || b);
            EXPECT_EQ(evaluate("A + B", inputs), a || b);
            EXPECT_EQ(evaluate("A ^ B", inputs), a != b);
            EXPECT_EQ(evaluate("(A)", inputs), a);
            EXPECT_EQ(evaluate("!(A & B)", inputs), !(a && b));
            EXPECT_EQ(evaluate("(A | B)'", inputs), !(a || b));
            EXPECT_EQ(evaluate("A & 1", inputs), a);
            EXPECT_EQ(evaluate("A & 0", inputs), false);
            EXPECT_EQ(evaluate("A | 1", inputs), true);
            EXPECT_EQ(evaluate("A | 0", inputs), a);
            EXPECT_EQ(evaluate("A' B", inputs), !a && b);
            EXPECT_EQ(evaluate("A(B)", inputs), a && b);
            EXPECT_EQ(evaluate("A !B", inputs), a && !b);
        }
    }
    EXPECT_TRUE(evaluate("1", {}));
    EXPECT_FALSE(evaluate("0", {}));
    EXPECT_TRUE(evaluate("!0", {}));
}

TEST(CharzFunction, AndBindsTighterThanXorThanOr) {
    std::map<std::string, bool> inputs;
    // Or against and
    inputs = {{"A", true}, {"B", false}, {"C", false}};
    EXPECT_TRUE(evaluate("A | B & C", inputs));
    EXPECT_FALSE(evaluate("(A | B) & C", inputs));
    EXPECT_TRUE(evaluate("A + B * C", inputs));
    // Xor against and
    inputs = {{"A", true}, {"B", true}, {"C", false}};
    EXPECT_TRUE(evaluate("A ^ B & C", inputs));
    EXPECT_FALSE(evaluate("(A ^ B) & C", inputs));
    EXPECT_TRUE(evaluate("B & C ^ A", inputs));
    // Or against xor
    inputs = {{"A", true}, {"B", true}, {"C", true}};
    EXPECT_TRUE(evaluate("A | B ^ C", inputs));
    EXPECT_FALSE(evaluate("(A | B) ^ C", inputs));
    EXPECT_TRUE(evaluate("B ^ C | A", inputs));
    // Not binds tightest
    inputs = {{"A", false}, {"B", false}};
    EXPECT_FALSE(evaluate("!A & B", inputs));
    EXPECT_TRUE(evaluate("!(A & B)", inputs));
}

TEST(CharzFunction, PinsInOrderOfFirstUse) {
    Function function = Function::parse("!(C & A_N) | B1 & A_N ^ C");
    EXPECT_EQ(function.pins(), (std::vector<std::string>{"C", "A_N", "B1"}));
    EXPECT_EQ(function.text(), "!(C & A_N) | B1 & A_N ^ C");
    EXPECT_TRUE(Function::parse("1 | 0").pins().empty());
}

TEST(CharzFunction, GarbledTextThrows) {
    for (const char* text : {"A &", "(A | B", "A $ B", "", "   ", "A |", "!", "A)", "()", "^A"})
        EXPECT_THROW(Function::parse(text), Error) << '"' << text << '"';
    EXPECT_TRUE(holds(error_of([] { Function::parse("(A | B"); }), "missing ')'"));
}

TEST(CharzFunction, MissingPinValueThrows) {
    Function function = Function::parse("A & B");
    EXPECT_THROW(function.evaluate({{"A", true}}), Error);
}

// Cell and corner tables

TEST(CharzTables, RepositoryCellsTable) {
    std::vector<CellSpec> cells = read_cells(root + "/cells/cells.table");
    ASSERT_EQ(cells.size(), 6u);
    struct Expected {
        std::string name;
        std::vector<std::string> inputs;
        std::string output;
        double max_capacitance;
    };
    const Expected expected[] = {
        {"sg13g2_a221oi_1", {"A1", "A2", "B1", "B2", "C1"}, "Y", 0.3e-12},
        {"sg13g2_mux2_1", {"A0", "A1", "S"}, "X", 0.3e-12},
        {"sg13g2_xnor2_1", {"A", "B"}, "Y", 0.3e-12},
        {"sg13g2_nand3b_1", {"A_N", "B", "C"}, "Y", 0.3e-12},
        {"sg13g2_o21ai_1", {"A1", "A2", "B1"}, "Y", 0.3e-12},
        {"sg13g2_buf_8", {"A"}, "X", 2.4e-12}};
    for (const auto& want : expected) {
        const CellSpec& cell = find_cell(cells, want.name);
        EXPECT_EQ(cell.inputs, want.inputs) << want.name;
        EXPECT_EQ(cell.output, want.output) << want.name;
        EXPECT_NEAR(cell.max_capacitance, want.max_capacitance, want.max_capacitance * 1e-12) << want.name;
    }
    EXPECT_FALSE(repository_cell("sg13g2_nand3b_1").function.evaluate({{"A_N", false}, {"B", true}, {"C", true}}));
    EXPECT_THROW(find_cell(cells, "sg13g2_inv_1"), Error);
}

// The [[corner]] entries of the limits file, each as key and value text without quotes.
std::vector<std::map<std::string, std::string>> toml_corners(const std::string& path) {
    std::vector<std::map<std::string, std::string>> corners;
    bool inside = false;
    for (const std::string& raw : split(read_file(path), '\n')) {
        std::string line = trim(raw.substr(0, raw.find('#')));
        if (line.empty()) continue;
        if (line[0] == '[') {
            inside = line == "[[corner]]";
            if (inside) corners.emplace_back();
            continue;
        }
        size_t equals = line.find('=');
        if (!inside || equals == std::string::npos) continue;
        std::string value = trim(line.substr(equals + 1));
        if (value.size() >= 2 && value.front() == '"' && value.back() == '"') value = value.substr(1, value.size() - 2);
        corners.back()[trim(line.substr(0, equals))] = value;
    }
    return corners;
}

TEST(CharzTables, RepositoryCornersAgreeWithTheLimits) {
    std::vector<Corner> corners = read_corners(root + "/corners/corners.table");
    auto specified = toml_corners(root + "/signoff/gupi.limits.toml");
    ASSERT_FALSE(specified.empty());
    EXPECT_EQ(corners.size(), specified.size());
    for (auto& entry : specified) {
        ASSERT_EQ(entry.count("name"), 1u);
        const Corner& corner = find_corner(corners, entry["name"]);
        EXPECT_EQ(corner.model_section, "mos_" + entry["process"]) << corner.name;
        EXPECT_DOUBLE_EQ(corner.vdd, parse_number(entry["vdd"], "vdd")) << corner.name;
        EXPECT_DOUBLE_EQ(corner.temperature, parse_number(entry["temp"], "temp")) << corner.name;
    }
    EXPECT_THROW(find_corner(corners, "nokit"), Error);
}

TEST(CharzTables, BadCellTablesNameFileAndLine) {
    struct Case {
        std::string file;
        std::string line_text;
        std::string message;
    };
    const Case bad[] = {
        {"cells_pin_not_input.table", "sg13g2_nand2_2", "function uses C"},
        {"cells_input_not_in_function.table", "sg13g2_nand3_1", "input C is not in the function"},
        {"cells_missing_field.table", "sg13g2_nor2_1", "4 fields, expected 5"},
        {"cells_missing_column.table", "inputs", "missing column max_capacitance_pF"},
        {"cells_zero_capacitance.table", "sg13g2_nor2_1", "must be positive"},
        {"cells_garbled_function.table", "sg13g2_and2_1", "unexpected end"}};
    for (const auto& item : bad) {
        std::string path = cases + item.file;
        std::string message = error_of([&] { read_cells(path); });
        EXPECT_TRUE(holds(message, place_of(path, item.line_text) + ":")) << message;
        EXPECT_TRUE(holds(message, item.message)) << message;
    }
    EXPECT_THROW(read_cells(cases + "no_such.table"), Error);
}

TEST(CharzTables, BadCornerTablesNameFileAndLine) {
    std::string path = cases + "corners_garbled_vdd.table";
    std::string message = error_of([&] { read_corners(path); });
    EXPECT_TRUE(holds(message, place_of(path, "1.08V") + " vdd_V")) << message;
    EXPECT_TRUE(holds(message, "not a number")) << message;

    path = cases + "corners_zero_vdd.table";
    message = error_of([&] { read_corners(path); });
    EXPECT_TRUE(holds(message, place_of(path, "mos_ss") + ": vdd_V must be positive")) << message;

    path = cases + "corners_missing_column.table";
    message = error_of([&] { read_corners(path); });
    EXPECT_TRUE(holds(message, place_of(path, "model_section") + ": missing column kit_liberty")) << message;
}

// Timing arcs

const Arc& arc_of(const std::vector<Arc>& arcs, const std::string& pin) {
    for (const auto& arc : arcs)
        if (arc.pin == pin) return arc;
    throw Error("no arc from " + pin);
}

TEST(CharzArcs, Nand3b) {
    std::vector<Arc> arcs = find_arcs(repository_cell("sg13g2_nand3b_1"));
    ASSERT_EQ(arcs.size(), 3u);
    EXPECT_EQ(arcs[0].pin, "A_N");
    EXPECT_EQ(arcs[1].pin, "B");
    EXPECT_EQ(arcs[2].pin, "C");

    const Arc& a = arc_of(arcs, "A_N");
    EXPECT_EQ(a.sense, Sense::positive_unate);
    EXPECT_FALSE(a.state_dependent);
    EXPECT_EQ(a.states, (std::vector<PinState>{{{"B", true}, {"C", true}}}));

    const Arc& b = arc_of(arcs, "B");
    EXPECT_EQ(b.sense, Sense::negative_unate);
    EXPECT_FALSE(b.state_dependent);
    EXPECT_EQ(b.states, (std::vector<PinState>{{{"A_N", false}, {"C", true}}}));

    const Arc& c = arc_of(arcs, "C");
    EXPECT_EQ(c.sense, Sense::negative_unate);
    EXPECT_EQ(c.states, (std::vector<PinState>{{{"A_N", false}, {"B", true}}}));
    EXPECT_EQ(state_text(c.states[0]), "A_N=0 B=1");
}

TEST(CharzArcs, A221oiHasNineStatesOnC1) {
    const CellSpec& cell = repository_cell("sg13g2_a221oi_1");
    std::vector<Arc> arcs = find_arcs(cell);
    const Arc& arc = arc_of(arcs, "C1");
    EXPECT_EQ(arc.sense, Sense::negative_unate);
    EXPECT_FALSE(arc.state_dependent);

    // Count the side states in which C1 alone sets the output
    std::size_t sensitising = 0;
    for (const PinState& state : all_vectors(cell)) {
        if (state.at("C1")) continue;
        PinState raised = state;
        raised["C1"] = true;
        if (cell.function.evaluate(state) != cell.function.evaluate(raised)) ++sensitising;
    }
    EXPECT_EQ(sensitising, 9u);
    ASSERT_EQ(arc.states.size(), sensitising);
    std::set<PinState> distinct(arc.states.begin(), arc.states.end());
    EXPECT_EQ(distinct.size(), arc.states.size());
    for (const PinState& state : arc.states) {
        EXPECT_EQ(state.count("C1"), 0u);
        EXPECT_FALSE(state.at("A1") && state.at("A2")) << state_text(state);
        EXPECT_FALSE(state.at("B1") && state.at("B2")) << state_text(state);
    }
}

TEST(CharzArcs, Xnor2IsStateDependent) {
    std::vector<Arc> arcs = find_arcs(repository_cell("sg13g2_xnor2_1"));
    ASSERT_EQ(arcs.size(), 2u);
    for (const Arc& arc : arcs) {
        EXPECT_TRUE(arc.state_dependent) << arc.pin;
        EXPECT_EQ(arc.sense, Sense::non_unate) << arc.pin;
        EXPECT_EQ(arc.states.size(), 2u) << arc.pin;
    }
    EXPECT_EQ(sense_name(Sense::non_unate), "non_unate");
}

TEST(CharzArcs, Buf8HasOnePositiveArc) {
    std::vector<Arc> arcs = find_arcs(repository_cell("sg13g2_buf_8"));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].pin, "A");
    EXPECT_EQ(arcs[0].sense, Sense::positive_unate);
    EXPECT_FALSE(arcs[0].state_dependent);
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_TRUE(arcs[0].states[0].empty());
    EXPECT_EQ(state_text(arcs[0].states[0]), "");
}

TEST(CharzArcs, InputThatNeverMattersThrows) {
    CellSpec cell;
    cell.name = "nokit_cell";
    cell.inputs = {"A", "B"};
    cell.output = "Y";
    cell.function = Function::parse("A | (B & !B)");
    EXPECT_TRUE(holds(error_of([&] { find_arcs(cell); }), "input B never changes the output"));
}

TEST(CharzArcs, SlowestPicksTheLargestSum) {
    // Check unequal sums in both orders
    EXPECT_EQ(slowest({{1e-12, 2e-12}, {4e-12}}), 1u);
    EXPECT_EQ(slowest({{4e-12}, {1e-12, 2e-12}}), 0u);
    EXPECT_EQ(slowest({{1, 1}, {1, 1.5}, {1, 1.25}}), 1u);
    EXPECT_EQ(slowest({{-3}, {-2}}), 1u);
    // Keep the first on a tie
    EXPECT_EQ(slowest({{1, 2}, {3}}), 0u);
    EXPECT_EQ(slowest({{3}, {1, 2}, {2, 1}}), 0u);
    EXPECT_EQ(slowest({{5}}), 0u);
}

TEST(CharzArcs, SlowestRefusesEmptyInput) {
    EXPECT_THROW(slowest({}), Error);
    EXPECT_THROW(slowest({{1}, {}}), Error);
    EXPECT_THROW(slowest({{}, {1}}), Error);
}

// Window reruns

// A simulator whose points report only once the window reaches a multiple of their first stop.
struct SlowSimulator {
    double factor = 1;
    std::map<std::string, double> first_stop;
    std::vector<std::vector<WindowedPoint>> calls;

    std::map<std::string, double> operator()(const std::vector<WindowedPoint>& points) {
        calls.push_back(points);
        std::map<std::string, double> values;
        for (const auto& point : points) {
            if (!first_stop.count(point.id)) first_stop[point.id] = point.stop;
            if (point.stop >= factor * first_stop[point.id])
                for (const auto& name : point.names) values[name] = point.stop;
        }
        return values;
    }
};

TEST(CharzWindow, SucceedsAfterThreeDoublings) {
    SlowSimulator simulator;
    simulator.factor = 8;
    auto values = run_with_reruns({{"p0_0", 1e-9, {"delay_p0_0", "slew_p0_0"}}},
                                  [&](const std::vector<WindowedPoint>& points) { return simulator(points); });
    ASSERT_EQ(simulator.calls.size(), 4u);
    EXPECT_DOUBLE_EQ(simulator.calls[1].at(0).stop, 2e-9);
    EXPECT_DOUBLE_EQ(simulator.calls[2].at(0).stop, 4e-9);
    EXPECT_DOUBLE_EQ(simulator.calls[3].at(0).stop, 8e-9);
    EXPECT_EQ(values, (std::map<std::string, double>{{"delay_p0_0", 8e-9}, {"slew_p0_0", 8e-9}}));
}

TEST(CharzWindow, FourthDoublingIsRefused) {
    SlowSimulator simulator;
    simulator.factor = 16;
    std::string message = error_of([&] {
        run_with_reruns({{"p3_4", 1e-9, {"delay_p3_4"}}},
                        [&](const std::vector<WindowedPoint>& points) { return simulator(points); });
    });
    EXPECT_TRUE(holds(message, "point p3_4")) << message;
    EXPECT_EQ(simulator.calls.size(), 4u);
}

TEST(CharzWindow, OnlyFailedPointsAreRerun) {
    SlowSimulator simulator;
    simulator.factor = 2;
    simulator.first_stop = {{"fast", 0}, {"slow", 3e-9}};
    std::vector<WindowedPoint> points{{"fast", 1e-9, {"delay_fast"}}, {"slow", 3e-9, {"delay_slow"}}};
    auto values = run_with_reruns(points, [&](const std::vector<WindowedPoint>& batch) { return simulator(batch); });
    ASSERT_EQ(simulator.calls.size(), 2u);
    EXPECT_EQ(simulator.calls[0].size(), 2u);
    ASSERT_EQ(simulator.calls[1].size(), 1u);
    EXPECT_EQ(simulator.calls[1][0].id, "slow");
    EXPECT_DOUBLE_EQ(simulator.calls[1][0].stop, 6e-9);
    EXPECT_EQ(values, (std::map<std::string, double>{{"delay_fast", 1e-9}, {"delay_slow", 6e-9}}));
}

TEST(CharzWindow, PointWithOneMissingNameIsRerun) {
    std::vector<std::vector<WindowedPoint>> calls;
    Simulate simulate = [&](const std::vector<WindowedPoint>& batch) {
        calls.push_back(batch);
        std::map<std::string, double> values;
        for (const auto& point : batch) {
            values["delay_" + point.id] = 1;
            if (point.stop >= 2e-9) values["slew_" + point.id] = 2;
        }
        return values;
    };
    auto values = run_with_reruns({{"p1_1", 1e-9, {"delay_p1_1", "slew_p1_1"}}}, simulate);
    ASSERT_EQ(calls.size(), 2u);
    EXPECT_DOUBLE_EQ(calls[1].at(0).stop, 2e-9);
    EXPECT_EQ(values, (std::map<std::string, double>{{"delay_p1_1", 1}, {"slew_p1_1", 2}}));
}

TEST(CharzWindow, SimulatorFailurePassesThrough) {
    Simulate simulate = [](const std::vector<WindowedPoint>&) -> std::map<std::string, double> {
        throw Error("ngspice job broke");
    };
    EXPECT_TRUE(holds(error_of([&] { run_with_reruns({{"p0_0", 1e-9, {"delay_p0_0"}}}, simulate); }),
                      "ngspice job broke"));
}

// Grid

TEST(CharzGrid, LogSpacedEndsExactlyAndIsGeometric) {
    std::vector<double> points = log_spaced(5e-12, 2.42659e-9, 10);
    ASSERT_EQ(points.size(), 10u);
    EXPECT_EQ(points.front(), 5e-12);
    EXPECT_EQ(points.back(), 2.42659e-9);
    double ratio = points[1] / points[0];
    for (size_t i = 1; i < points.size(); ++i) EXPECT_NEAR(points[i] / points[i - 1], ratio, ratio * 1e-12) << i;

    std::vector<double> two = log_spaced(1, 4, 2);
    EXPECT_EQ(two, (std::vector<double>{1, 4}));
    std::vector<double> three = log_spaced(1, 4, 3);
    EXPECT_NEAR(three[1], 2, 1e-12);
}

TEST(CharzGrid, LogSpacedRefusesBadRanges) {
    EXPECT_THROW(log_spaced(1, 4, 1), Error);
    EXPECT_THROW(log_spaced(0, 4, 3), Error);
    EXPECT_THROW(log_spaced(-1, 4, 3), Error);
    EXPECT_THROW(log_spaced(4, 4, 3), Error);
    EXPECT_THROW(log_spaced(4, 1, 3), Error);
}

TEST(CharzGrid, ReadsSecondsAndFarads) {
    Grid grid = read_grid(cases + "grid_good.grid");
    ASSERT_EQ(grid.slews.size(), 3u);
    ASSERT_EQ(grid.loads.size(), 4u);
    EXPECT_NEAR(grid.slews[0], 5e-12, 1e-24);
    EXPECT_NEAR(grid.slews[2], 0.8e-9, 1e-21);
    EXPECT_NEAR(grid.loads[0], 0.5e-15, 1e-27);
    EXPECT_NEAR(grid.loads[3], 0.3e-12, 1e-24);
    EXPECT_NEAR(grid.largest_output_slew, 0.8e-9, 1e-21);
}

TEST(CharzGrid, BadGridFilesThrow) {
    struct Case {
        std::string file;
        std::string line_text;   // empty when the error has no line
        std::string message;
    };
    const Case bad[] = {
        {"grid_missing_loads.grid", "", "missing output_capacitance_pF"},
        {"grid_missing_largest.grid", "", "missing largest_output_slew_ns"},
        {"grid_flat_slews.grid", "input_transition_ns", "not increasing"},
        {"grid_one_load.grid", "output_capacitance_pF", "at least two points"},
        {"grid_zero_load.grid", "output_capacitance_pF", "must be positive"},
        {"grid_unknown_line.grid", "supply_V", "unknown line 'supply_V'"},
        {"grid_garbled_value.grid", "0.04ns", "not a number"}};
    for (const auto& item : bad) {
        std::string path = cases + item.file;
        std::string message = error_of([&] { read_grid(path); });
        std::string place = item.line_text.empty() ? path + ": " : place_of(path, item.line_text) + ":";
        EXPECT_TRUE(holds(message, place)) << message;
        EXPECT_TRUE(holds(message, item.message)) << message;
    }
    EXPECT_THROW(read_grid(cases + "no_such.grid"), Error);
}

class CharzGridFile : public TemporaryFolder {};

TEST_F(CharzGridFile, GridTextRoundTrips) {
    Grid grid;
    grid.slews = log_spaced(5e-12, 1.2092e-9, 6);
    grid.loads = log_spaced(0.5e-15, 2.4e-12, 5);
    grid.largest_output_slew = 1.2092e-9;
    std::string path = (folder_ / "nokit.grid").string();
    std::string text = grid_text(grid, "sg13g2_buf_8", "tt", "the unit tests");
    EXPECT_TRUE(holds(text, "Generated by the unit tests"));
    write_file(path, text);

    // Compare at the six digits the file keeps
    Grid back = read_grid(path);
    ASSERT_EQ(back.slews.size(), grid.slews.size());
    ASSERT_EQ(back.loads.size(), grid.loads.size());
    for (size_t i = 0; i < grid.slews.size(); ++i) EXPECT_NEAR(back.slews[i], grid.slews[i], grid.slews[i] * 1e-5);
    for (size_t i = 0; i < grid.loads.size(); ++i) EXPECT_NEAR(back.loads[i], grid.loads[i], grid.loads[i] * 1e-5);
    EXPECT_NEAR(back.largest_output_slew, grid.largest_output_slew, 1e-20);
    EXPECT_EQ(grid_text(back, "sg13g2_buf_8", "tt", "the unit tests"), text);
}

// Function levels

class FunctionLevels : public ::testing::Test {
protected:
    const CellSpec& cell = repository_cell("sg13g2_nand3b_1");
    const double vdd = 1.2;
    std::vector<PinState> vectors = all_vectors(cell);

    std::vector<double> right_levels() const {
        std::vector<double> volts;
        for (const auto& vector : vectors) volts.push_back(cell.function.evaluate(vector) ? vdd : 0);
        return volts;
    }

    // Index of the first vector whose output the function sets to the value.
    size_t first_with(bool value) const {
        for (size_t i = 0; i < vectors.size(); ++i)
            if (cell.function.evaluate(vectors[i]) == value) return i;
        throw Error("no vector");
    }
};

TEST_F(FunctionLevels, RightLevelsPass) {
    EXPECT_NO_THROW(check_function_levels(cell, vdd, vectors, right_levels()));
}

TEST_F(FunctionLevels, WrongRailThrows) {
    // Try a one read as low and a zero read as high
    for (bool value : {true, false}) {
        auto volts = right_levels();
        size_t index = first_with(value);
        volts[index] = value ? 0 : vdd;
        std::string message = error_of([&] { check_function_levels(cell, vdd, vectors, volts); });
        EXPECT_TRUE(holds(message, "sg13g2_nand3b_1 at " + state_text(vectors[index]))) << message;
    }
}

TEST_F(FunctionLevels, MidRailThrows) {
    auto volts = right_levels();
    volts[first_with(false)] = 0.5 * vdd;
    EXPECT_TRUE(holds(error_of([&] { check_function_levels(cell, vdd, vectors, volts); }), "not within 10% of a rail"));
}

TEST_F(FunctionLevels, TenPercentMarginOnBothRails) {
    auto volts = right_levels();
    volts[first_with(true)] = 0.91 * vdd;
    EXPECT_NO_THROW(check_function_levels(cell, vdd, vectors, volts));
    volts[first_with(true)] = 0.89 * vdd;
    EXPECT_THROW(check_function_levels(cell, vdd, vectors, volts), Error);

    volts = right_levels();
    volts[first_with(false)] = 0.09 * vdd;
    EXPECT_NO_THROW(check_function_levels(cell, vdd, vectors, volts));
    volts[first_with(false)] = 0.11 * vdd;
    EXPECT_THROW(check_function_levels(cell, vdd, vectors, volts), Error);
}

TEST_F(FunctionLevels, MissingVectorThrows) {
    auto volts = right_levels();
    volts.pop_back();
    EXPECT_THROW(check_function_levels(cell, vdd, vectors, volts), Error);
}

// Function proof with ngspice

class FunctionProof : public TemporaryFolder {
protected:
    void SetUp() override {
        TemporaryFolder::SetUp();
        spice::RunnerOptions options;
        options.workers = 1;
        options.run_root = (folder_ / "runs").string();
        options.cache_root = (folder_ / "cache").string();
        options.use_cache = false;
        options.environment = spice::environment_from_process();
        runner_ = std::make_unique<spice::Runner>(options);

        setup_.project_root = root;
        setup_.corner = find_corner(read_corners(root + "/corners/corners.table"), "tt");
        setup_.cell = repository_cell("sg13g2_nand3b_1");
        setup_.kit = kit_paths();
        setup_.header = liberty::read_kit_header(setup_.kit.liberty(setup_.corner.kit_liberty));
        setup_.ports = subckt_ports(setup_.kit.cell_netlist(), "sg13g2_nand3b_1");
        setup_.runner = runner_.get();
    }

    std::unique_ptr<spice::Runner> runner_;
    charz::Setup setup_;
};

TEST_F(FunctionProof, RealFunctionHolds) {
    EXPECT_NO_THROW(prove_function(setup_));
}

TEST_F(FunctionProof, WrongFunctionThrows) {
    std::vector<CellSpec> wrong = read_cells(cases + "cells_wrong_function.table");
    setup_.cell = find_cell(wrong, "sg13g2_nand3b_1");
    std::string message = error_of([&] { prove_function(setup_); });
    EXPECT_TRUE(holds(message, "sg13g2_nand3b_1 at ")) << message;
    EXPECT_TRUE(holds(message, "function says")) << message;
}

// Input ramps

TEST(CharzRamp, RampFromSlewThresholdsAndDerate) {
    liberty::Thresholds thresholds;
    thresholds.slew_lower_rise = 0.2;
    thresholds.slew_upper_rise = 0.8;
    thresholds.slew_lower_fall = 0.1;
    thresholds.slew_upper_fall = 0.9;
    thresholds.slew_derate = 1;
    EXPECT_NEAR(ramp_time(thresholds, true, 60e-12), 100e-12, 1e-24);
    EXPECT_NEAR(ramp_time(thresholds, false, 60e-12), 75e-12, 1e-24);
    thresholds.slew_derate = 0.5;
    EXPECT_NEAR(ramp_time(thresholds, true, 60e-12), 50e-12, 1e-24);
    EXPECT_NEAR(ramp_time(thresholds, false, 60e-12), 37.5e-12, 1e-24);
}

}  // namespace
}  // namespace gupi::charz
