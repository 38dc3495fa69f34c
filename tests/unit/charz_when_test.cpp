// Arcs whose sense depends on the side state: when arcs, their conditions and the worst arc
#include "charz/arcs.h"
#include "charz/characterise.h"
#include "charz/function.h"
#include "charz/tables.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace gupi::charz {
namespace {

using gupi::testing::error_of;

const std::string root = GUPI_SOURCE_DIR;

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const CellSpec& repository_cell(const std::string& name) {
    static const std::vector<CellSpec> cells = read_cells(root + "/cells/cells.table");
    return find_cell(cells, name);
}

const Arc& arc_of(const std::vector<Arc>& arcs, const std::string& pin) {
    for (const Arc& arc : arcs)
        if (arc.pin == pin) return arc;
    throw Error("no arc of " + pin);
}

// Evaluate "A0 == 1'b0 && A1 == 1'b1" on an input vector
bool sdf_cond_holds(const std::string& condition, const PinState& inputs) {
    std::string text = condition;
    bool result = true;
    for (std::size_t at = 0;;) {
        std::size_t end = text.find(" && ", at);
        std::string term = text.substr(at, end == std::string::npos ? std::string::npos : end - at);
        std::vector<std::string> words = split_whitespace(term);
        if (words.size() != 3 || words[1] != "==" || (words[2] != "1'b0" && words[2] != "1'b1"))
            throw Error("sdf_cond term '" + term + "' is not 'PIN == 1'bV'");
        result = result && inputs.at(words[0]) == (words[2] == "1'b1");
        if (end == std::string::npos) break;
        at = end + 4;
    }
    return result;
}

// States and senses

TEST(WhenArcs, Xnor2HasOneStateOfEachSenseOnEachPin) {
    const CellSpec& cell = repository_cell("sg13g2_xnor2_1");
    auto arcs = find_arcs(cell);
    for (const std::string pin : {"A", "B"}) {
        std::string side = pin == "A" ? "B" : "A";
        const Arc& arc = arc_of(arcs, pin);
        EXPECT_EQ(arc_in_state(cell, arc, {{side, false}}).sense, Sense::negative_unate) << pin;
        EXPECT_EQ(arc_in_state(cell, arc, {{side, true}}).sense, Sense::positive_unate) << pin;
    }
}

TEST(WhenArcs, Mux2SelectFlipsWithTheDataInputsAndTheDataPinsAreUnate) {
    const CellSpec& cell = repository_cell("sg13g2_mux2_1");
    auto arcs = find_arcs(cell);
    const Arc& select = arc_of(arcs, "S");
    EXPECT_TRUE(select.state_dependent);
    ASSERT_EQ(select.states.size(), 2u);
    EXPECT_EQ(arc_in_state(cell, select, {{"A0", false}, {"A1", true}}).sense, Sense::positive_unate);
    EXPECT_EQ(arc_in_state(cell, select, {{"A0", true}, {"A1", false}}).sense, Sense::negative_unate);
    for (const std::string pin : {"A0", "A1"}) {
        const Arc& data = arc_of(arcs, pin);
        EXPECT_FALSE(data.state_dependent) << pin;
        EXPECT_EQ(data.sense, Sense::positive_unate) << pin;
        EXPECT_EQ(data.states.size(), 2u) << pin;
    }
}

TEST(WhenArcs, AStateThatDoesNotSensitiseIsRejected) {
    const CellSpec& cell = repository_cell("sg13g2_mux2_1");
    const Arc& select = arc_of(find_arcs(cell), "S");
    std::string message = error_of([&] { arc_in_state(cell, select, {{"A0", true}, {"A1", true}}); });
    EXPECT_TRUE(holds(message, "A0=1 A1=1 does not sensitise")) << message;
}

// Conditions against the function over every input vector

TEST(WhenArcs, ConditionsHoldExactlyInTheirStateAndGiveTheirSense) {
    for (const std::string name : {"sg13g2_xnor2_1", "sg13g2_mux2_1"}) {
        const CellSpec& cell = repository_cell(name);
        for (const Arc& arc : find_arcs(cell)) {
            if (!arc.state_dependent) continue;
            for (const PinState& state : arc.states) {
                Arc unate = arc_in_state(cell, arc, state);
                Function when = Function::parse(when_text(state));
                std::string condition = sdf_cond_text(state);
                EXPECT_EQ(state_from_when(cell, when_text(state)), state);
                for (unsigned code = 0; code < (1u << cell.inputs.size()); ++code) {
                    PinState inputs;
                    for (std::size_t bit = 0; bit < cell.inputs.size(); ++bit)
                        inputs[cell.inputs[bit]] = (code >> bit) & 1u;
                    bool in_state = true;
                    for (const auto& [pin, high] : state) in_state = in_state && inputs.at(pin) == high;
                    EXPECT_EQ(when.evaluate(inputs), in_state) << name << " " << when_text(state);
                    EXPECT_EQ(sdf_cond_holds(condition, inputs), in_state) << name << " " << condition;
                    if (!in_state) continue;

                    // Flip the pin: the output follows the sense
                    inputs[arc.pin] = false;
                    bool low = cell.function.evaluate(inputs);
                    inputs[arc.pin] = true;
                    bool high = cell.function.evaluate(inputs);
                    EXPECT_NE(low, high) << name << " " << when_text(state);
                    EXPECT_EQ(high, unate.sense == Sense::positive_unate) << name << " " << when_text(state);
                }
            }
        }
    }
}

TEST(WhenArcs, ConditionTextsOfAState) {
    PinState state = {{"A1", true}, {"A0", false}};
    EXPECT_EQ(when_text(state), "!A0&A1");
    EXPECT_EQ(sdf_cond_text(state), "A0 == 1'b0 && A1 == 1'b1");
    EXPECT_TRUE(holds(error_of([] { when_text({}); }), "needs a side state"));
}

TEST(WhenArcs, AWhenNamingAnUnknownOrRepeatedPinIsAnError) {
    const CellSpec& cell = repository_cell("sg13g2_mux2_1");
    EXPECT_TRUE(holds(error_of([&] { state_from_when(cell, "!A0&Q"); }), "'Q', which is not an input"));
    EXPECT_TRUE(holds(error_of([&] { state_from_when(cell, "A0&!A0"); }), "A0 twice"));
}

// The slowest arc

liberty::Table table(std::vector<double> values) {
    liberty::Table result;
    result.index_1 = {10e-12, 100e-12};
    result.index_2 = {1e-15, 10e-15};
    result.values = values;
    return result;
}

liberty::Timing timing(const std::string& when, std::vector<double> rise, std::vector<double> rise_slew,
                       std::vector<double> fall, std::vector<double> fall_slew) {
    liberty::Timing result;
    result.related_pin = "A";
    result.timing_sense = "positive_unate";
    result.when = when;
    result.sdf_cond = "B == 1'b1";
    result.cell_rise = table(rise);
    result.rise_transition = table(rise_slew);
    result.cell_fall = table(fall);
    result.fall_transition = table(fall_slew);
    return result;
}

TEST(WorstTiming, TakesTheLargestDelayAndTheLargestSlewAtEachPointInBothOrders) {
    auto first = timing("B", {1, 5, 3, 7}, {10, 50, 30, 70}, {2, 2, 9, 1}, {20, 20, 90, 10});
    auto second = timing("!B", {2, 4, 3.5, 6}, {21, 41, 36, 61}, {1, 3, 8, 2}, {11, 31, 81, 21});
    second.timing_sense = "negative_unate";
    for (bool swapped : {false, true}) {
        auto worst = swapped ? worst_timing({second, first}) : worst_timing({first, second});
        EXPECT_EQ(worst.cell_rise.values, (std::vector<double>{2, 5, 3.5, 7})) << swapped;
        EXPECT_EQ(worst.rise_transition.values, (std::vector<double>{21, 50, 36, 70})) << swapped;
        EXPECT_EQ(worst.cell_fall.values, (std::vector<double>{2, 3, 9, 2})) << swapped;
        EXPECT_EQ(worst.fall_transition.values, (std::vector<double>{20, 31, 90, 21})) << swapped;
        EXPECT_EQ(worst.timing_sense, "non_unate");
        EXPECT_TRUE(worst.when.empty());
        EXPECT_TRUE(worst.sdf_cond.empty());
    }
}

// The faster state's larger slew is kept, as on mux2_1 A0 with A1 high
TEST(WorstTiming, KeepsTheSlewOfAFasterStateWhereItIsLarger) {
    auto slow = timing("", {10, 10, 10, 10}, {4, 4, 4, 4}, {10, 10, 10, 10}, {4, 4, 4, 4});
    auto fast = timing("", {9, 9, 9, 9}, {5, 3, 5, 3}, {9, 9, 9, 9}, {3, 5, 3, 5});
    for (bool swapped : {false, true}) {
        auto worst = swapped ? worst_timing({fast, slow}) : worst_timing({slow, fast});
        EXPECT_EQ(worst.cell_rise.values, (std::vector<double>{10, 10, 10, 10})) << swapped;
        EXPECT_EQ(worst.rise_transition.values, (std::vector<double>{5, 4, 5, 4})) << swapped;
        EXPECT_EQ(worst.fall_transition.values, (std::vector<double>{4, 5, 4, 5})) << swapped;
        EXPECT_EQ(worst.timing_sense, "positive_unate") << swapped;
    }
}

TEST(WorstTiming, OneStateIsItsOwnWorst) {
    auto only = timing("", {1, 5, 3, 7}, {10, 50, 30, 70}, {2, 2, 9, 1}, {20, 20, 90, 10});
    auto worst = worst_timing({only});
    EXPECT_EQ(worst.cell_rise.values, only.cell_rise.values);
    EXPECT_EQ(worst.fall_transition.values, only.fall_transition.values);
    EXPECT_EQ(worst.timing_sense, "positive_unate");
}

TEST(WorstTiming, OtherGridsOtherPinsOrNoStatesAreErrors) {
    auto first = timing("B", {1, 5, 3, 7}, {10, 50, 30, 70}, {2, 2, 9, 1}, {20, 20, 90, 10});
    auto second = first;
    second.fall_transition.index_2 = {1e-15, 20e-15};
    EXPECT_TRUE(holds(error_of([&] { worst_timing({first, second}); }), "different grids"));
    auto other_pin = first;
    other_pin.related_pin = "B";
    EXPECT_TRUE(holds(error_of([&] { worst_timing({first, other_pin}); }), "pins A and B"));
    EXPECT_TRUE(holds(error_of([] { worst_timing({}); }), "no side states"));
}

// The report's when arc lines

TEST(ReportWhenArcs, ReadsTheLinesOfOnePin) {
    std::string text =
        "arc A -> Y non_unate state B=0\n"
        "  when_arc negative_unate state B=0 when !B sum 4.5 ns\n"
        "  when_arc positive_unate state B=1 when B sum 4.25 ns\n"
        "arc B -> Y non_unate state A=1\n"
        "  when_arc negative_unate state A=0 when !A sum 3 ns\n";
    auto arcs = report_when_arcs(text, "x.report", "A");
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].sense, Sense::negative_unate);
    EXPECT_EQ(arcs[0].state, (PinState{{"B", false}}));
    EXPECT_DOUBLE_EQ(arcs[0].delay_sum, 4.5e-9);
    EXPECT_EQ(arcs[1].sense, Sense::positive_unate);
    EXPECT_EQ(report_when_arcs(text, "x.report", "B").size(), 1u);
    EXPECT_TRUE(report_when_arcs(text, "x.report", "C").empty());
}

TEST(ReportWhenArcs, AGarbledLineIsAnErrorWithItsLine) {
    std::string text =
        "arc A -> Y non_unate state B=0\n"
        "  when_arc negative_unate state B=0 when !B 4.5 ns\n";
    EXPECT_TRUE(holds(error_of([&] { report_when_arcs(text, "x.report", "A"); }), "x.report:2: garbled when_arc"));
    std::string non_unate = "arc A -> Y non_unate state B=0\n  when_arc non_unate state B=0 when !B sum 1 ns\n";
    EXPECT_TRUE(holds(error_of([&] { report_when_arcs(non_unate, "x.report", "A"); }), "is not unate"));
}

// The chosen states in the characterisation report

TEST(CharacterisationReport, NamesTheChosenStateOfEveryArcAndItsWhenArcs) {
    charz::Setup setup;
    setup.corner = {"ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"};
    setup.cell = repository_cell("sg13g2_xnor2_1");
    Grid grid;
    grid.slews = {5e-12, 100e-12};
    grid.loads = {0.5e-15, 300e-15};
    CellResult result;
    ArcReport unate;
    unate.arc.pin = "A";
    unate.arc.sense = Sense::negative_unate;
    unate.state = {{"B", false}};
    unate.candidates = {"B=0 sum 2 ns", "B=1 sum 1 ns"};
    result.arcs.push_back(unate);
    ArcReport dependent;
    dependent.arc.pin = "B";
    dependent.arc.sense = Sense::non_unate;
    dependent.state = {{"A", true}};
    dependent.when_arcs = {{{{"A", false}}, Sense::negative_unate, 1.5e-9}, {{{"A", true}}, Sense::positive_unate, 2.5e-9}};
    result.arcs.push_back(dependent);
    std::string text = characterisation_report(setup, grid, result, "a unit test");
    EXPECT_TRUE(holds(text, "arc A -> Y negative_unate state B=0\n  candidate B=0 sum 2 ns\n  candidate B=1 sum 1 ns\n"))
        << text;
    EXPECT_TRUE(holds(text, "arc B -> Y non_unate state A=1\n  when_arc negative_unate state A=0 when !A sum 1.5 ns\n"
                            "  when_arc positive_unate state A=1 when A sum 2.5 ns\n"))
        << text;
    EXPECT_TRUE(holds(text, "receiver_output_load_pF 0 (output open)")) << text;

    // Read the when arcs back
    auto arcs = report_when_arcs(text, "x.report", "B");
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[1].state, (PinState{{"A", true}}));
    EXPECT_DOUBLE_EQ(arcs[1].delay_sum, 2.5e-9);
}

}  // namespace
}  // namespace gupi::charz
