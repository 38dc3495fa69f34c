// Technology file and generator tests
#include "tech/generator.h"
#include "tech/technology.h"

#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

namespace gupi::tech {
namespace {

const std::string root = GUPI_SOURCE_DIR;
const std::string cases = root + "/tests/cases/tech/";

using gupi::testing::error_of;

// The text with one whole line replaced, and the number of that line.
struct Edit {
    std::string text;
    int line = 0;
};

Edit edited(const std::string& text, const std::string& old_line, const std::string& new_line) {
    Edit edit;
    size_t begin = 0;
    int number = 1;
    while (begin <= text.size()) {
        size_t end = text.find('\n', begin);
        if (end == std::string::npos) end = text.size();
        if (text.compare(begin, end - begin, old_line) == 0 && end - begin == old_line.size()) {
            edit.text = text.substr(0, begin) + new_line + text.substr(end);
            edit.line = number;
            return edit;
        }
        begin = end + 1;
        ++number;
    }
    ADD_FAILURE() << "no line '" << old_line << "'";
    return edit;
}

// Expect the message to begin its report at file:line.
void expect_at(const std::string& message, const std::string& file, int line, const std::string& words) {
    std::string where = file + ":" + std::to_string(line) + ": ";
    EXPECT_NE(message.find(where), std::string::npos) << "expected " << where << " in: " << message;
    EXPECT_NE(message.find(words), std::string::npos) << "expected '" << words << "' in: " << message;
}

std::string kit_file(const std::string& relative) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    return std::string(pdk_root && *pdk_root ? pdk_root : "/opt/pdk") + "/ihp-sg13g2/" + relative;
}

Plan nokit_plan() {
    Plan plan;
    plan.layers = {"poly", "metal1", "metal2", "metal3"};
    plan.vias = {Via{"cont", "poly", "metal1", 0, 0}, Via{"via1", "metal1", "metal2", 0, 0},
                 Via{"via2", "metal2", "metal3", 0, 0}};
    return plan;
}

const std::string nokit_tech = cases + "nokit.tech";
const std::string nokit_itf = cases + "nokit.itf";
const std::string nokit_lef = cases + "nokit.lef";

// ---- Reader

TEST(TechReader, ReadsTheCommittedKitFile) {
    Technology technology = read_technology(root + "/tech/sg13g2.tech");
    ASSERT_EQ(technology.layers.size(), 8u);
    EXPECT_EQ(technology.layers[0].name, "GatPoly");
    EXPECT_EQ(technology.layers[7].name, "TopMetal2");
    const Layer& metal1 = technology.layer("Metal1");
    EXPECT_DOUBLE_EQ(metal1.sheet_resistance, 0.11);
    EXPECT_DOUBLE_EQ(metal1.min_width_um, 0.16);
    EXPECT_DOUBLE_EQ(metal1.min_spacing_um, 0.18);
    EXPECT_DOUBLE_EQ(metal1.thickness_um, 0.42);
    // Check the heights against the ITF by hand: Metal1 over the substrate's surface at the top of
    // the 0.4 um trench, Metal2 over the top of GatPoly
    EXPECT_DOUBLE_EQ(metal1.height_um, 1.48 - 0.40);
    EXPECT_DOUBLE_EQ(metal1.max_distance_um, 0.45);
    EXPECT_DOUBLE_EQ(technology.layer("Metal2").height_um, 2.40 - 0.96);
    EXPECT_DOUBLE_EQ(technology.layer("GatPoly").min_width_um, 0.13);
    EXPECT_DOUBLE_EQ(technology.layer("TopMetal2").permittivity, 4.1);
    EXPECT_TRUE(technology.layer("Metal5").ceiling_um.has_value());
    EXPECT_FALSE(technology.layer("TopMetal1").ceiling_um.has_value());
    EXPECT_FALSE(technology.layer("TopMetal2").has_crossover);
    ASSERT_EQ(technology.vias.size(), 7u);
    EXPECT_EQ(technology.via("Cont").lower, "GatPoly");
    EXPECT_EQ(technology.via("Cont").upper, "Metal1");
    EXPECT_DOUBLE_EQ(technology.via("Cont").cut_resistance, 15);
    EXPECT_DOUBLE_EQ(technology.via("TopVia2").cut_resistance, 1.1);
}

TEST(TechReader, ReadsNokit) {
    Technology technology = read_technology(nokit_tech);
    ASSERT_EQ(technology.layers.size(), 4u);
    const Layer& metal1 = technology.layer("metal1");
    EXPECT_EQ(metal1.level, 1);
    EXPECT_DOUBLE_EQ(metal1.thickness_um, 0.6);
    EXPECT_DOUBLE_EQ(metal1.height_um, 1.4);
    EXPECT_DOUBLE_EQ(metal1.max_distance_um, 1.0);
    EXPECT_DOUBLE_EQ(metal1.area_capacitance, 0.0247);
    EXPECT_DOUBLE_EQ(metal1.fringe_capacitance, 0.0408);
    EXPECT_DOUBLE_EQ(metal1.crossover_area, 0.0384);
    EXPECT_DOUBLE_EQ(metal1.crossover_fringe, 0.0477);
    EXPECT_DOUBLE_EQ(*metal1.ceiling_um, 2.32);
    EXPECT_DOUBLE_EQ(metal1.sheet_resistance, 0.25);
    EXPECT_DOUBLE_EQ(technology.layer("poly").min_spacing_um, 0.45);
    EXPECT_DOUBLE_EQ(*technology.layer("poly").ceiling_um, 1.75);
    EXPECT_FALSE(technology.layer("metal2").ceiling_um.has_value());
    EXPECT_FALSE(technology.layer("metal3").has_crossover);
    EXPECT_EQ(technology.above(metal1)->name, "metal2");
    EXPECT_EQ(technology.above(technology.layer("metal3")), nullptr);
    EXPECT_EQ(technology.via("cont").lower, "poly");
    EXPECT_DOUBLE_EQ(technology.via("cont").cut_resistance, 12);
    EXPECT_DOUBLE_EQ(technology.via("via2").cut_resistance, 1.5);
}

TEST(TechReader, MissingDirectiveFailsAtTheOrder) {
    Edit edit = edited(read_file(nokit_tech), "PERMITTIVITY metal2 3.9", "");
    std::string message = error_of([&] { parse_technology(edit.text, "nokit_edited.tech"); });
    expect_at(message, "nokit_edited.tech", 6, "layer metal2 of the order has no PERMITTIVITY");
    // Check that a via without its resistance fails at the via
    Edit via = edited(read_file(nokit_tech), "RESISTANCE via1 1.5", "");
    int via_line = edited(read_file(nokit_tech), "VIA via1 metal1 metal2", "").line;
    expect_at(error_of([&] { parse_technology(via.text, "nokit_edited.tech"); }), "nokit_edited.tech", via_line,
              "via via1 has no RESISTANCE");
}

TEST(TechReader, UnknownLayerFails) {
    Edit edit = edited(read_file(nokit_tech), "WIDTH metal3 600", "WIDTH metal4 600");
    expect_at(error_of([&] { parse_technology(edit.text, "nokit_edited.tech"); }), "nokit_edited.tech", edit.line,
              "unknown layer metal4");
    Edit via = edited(read_file(nokit_tech), "VIA via2 metal2 metal3", "VIA via2 metal2 metal4");
    expect_at(error_of([&] { parse_technology(via.text, "nokit_edited.tech"); }), "nokit_edited.tech", via.line,
              "unknown layer metal4");
    Edit resistance = edited(read_file(nokit_tech), "RESISTANCE via2 1.5", "RESISTANCE via2 1.5\nRESISTANCE via3 1.5");
    expect_at(error_of([&] { parse_technology(resistance.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              resistance.line + 1, "RESISTANCE of unknown layer or via via3");
}

TEST(TechReader, GarbledNumberFails) {
    Edit edit = edited(read_file(nokit_tech), "RESISTANCE metal1 0.25", "RESISTANCE metal1 0.2S");
    expect_at(error_of([&] { parse_technology(edit.text, "nokit_edited.tech"); }), "nokit_edited.tech", edit.line,
              "garbled number '0.2S'");
    Edit length = edited(read_file(nokit_tech), "CAPACITANCE CROSSTALK metal2 720 2300 1500",
                         "CAPACITANCE CROSSTALK metal2 720 2300 1,500");
    expect_at(error_of([&] { parse_technology(length.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              length.line, "garbled number '1,500'");
    Edit hexadecimal = edited(read_file(nokit_tech), "WIDTH metal1 400", "WIDTH metal1 0x190");
    expect_at(error_of([&] { parse_technology(hexadecimal.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              hexadecimal.line, "garbled number '0x190'");
}

TEST(TechReader, ValueAtZeroFailsAndJustAboveReads) {
    Edit zero = edited(read_file(nokit_tech), "SPACING metal2 400", "SPACING metal2 0");
    expect_at(error_of([&] { parse_technology(zero.text, "nokit_edited.tech"); }), "nokit_edited.tech", zero.line,
              "must be greater than zero");
    Edit small = edited(read_file(nokit_tech), "SPACING metal2 400", "SPACING metal2 0.001");
    EXPECT_DOUBLE_EQ(parse_technology(small.text, "nokit_edited.tech").layer("metal2").min_spacing_um, 1e-6);
}

TEST(TechReader, LayerOutOfOrderFails) {
    // Swap metal1 and metal2: metal1 then comes after the higher metal2
    std::string text = read_file(nokit_tech);
    Edit hold = edited(text, "SPACING metal1 400", "placeholder");
    Edit lower = edited(hold.text, "SPACING metal2 400", "SPACING metal1 400");
    std::string swapped = edited(lower.text, "placeholder", "SPACING metal2 400").text;
    expect_at(error_of([&] { parse_technology(swapped, "nokit_edited.tech"); }), "nokit_edited.tech", lower.line,
              "layer metal1 out of order");
    // Check that the order of the file itself reads
    EXPECT_NO_THROW(parse_technology(text, "nokit.tech"));
}

TEST(TechReader, ViaBetweenNonAdjacentLayersFails) {
    Edit skip = edited(read_file(nokit_tech), "VIA via2 metal2 metal3", "VIA via2 metal1 metal3");
    expect_at(error_of([&] { parse_technology(skip.text, "nokit_edited.tech"); }), "nokit_edited.tech", skip.line,
              "not adjacent");
    // Check that adjacent layers given upper first fail too
    Edit reversed = edited(read_file(nokit_tech), "VIA via2 metal2 metal3", "VIA via2 metal3 metal2");
    expect_at(error_of([&] { parse_technology(reversed.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              reversed.line, "not adjacent");
}

TEST(TechReader, RepeatedDirectiveFails) {
    Edit width = edited(read_file(nokit_tech), "WIDTH metal1 400", "WIDTH metal1 400\nWIDTH metal1 400");
    expect_at(error_of([&] { parse_technology(width.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              width.line + 1, "WIDTH repeated for metal1 (first at line " + std::to_string(width.line) + ")");
    Edit order = edited(read_file(nokit_tech), "CAPACITANCE ORDER poly metal1 metal2 metal3",
                        "CAPACITANCE ORDER poly metal1 metal2 metal3\nCAPACITANCE ORDER poly metal1");
    expect_at(error_of([&] { parse_technology(order.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              order.line + 1, "CAPACITANCE ORDER repeated");
    Edit via = edited(read_file(nokit_tech), "RESISTANCE via1 1.5", "RESISTANCE via1 1.5\nRESISTANCE via1 1.5");
    expect_at(error_of([&] { parse_technology(via.text, "nokit_edited.tech"); }), "nokit_edited.tech", via.line + 1,
              "RESISTANCE repeated for via1");
}

TEST(TechReader, CeilingAndCrossoverStopAtTheTop) {
    // Check that metal1 has a level two above, but metal2 has none
    Edit ceiling = edited(read_file(nokit_tech), "CAPACITANCE CEILING metal1 2320",
                          "CAPACITANCE CEILING metal1 2320\nCAPACITANCE CEILING metal2 2000");
    expect_at(error_of([&] { parse_technology(ceiling.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              ceiling.line + 1, "layer metal2 has no level two above");
    Edit crossover = edited(read_file(nokit_tech), "CAPACITANCE CROSSOVER metal2 0.0384 0.0477",
                            "CAPACITANCE CROSSOVER metal2 0.0384 0.0477\nCAPACITANCE CROSSOVER metal3 0.0384 0.0477");
    expect_at(error_of([&] { parse_technology(crossover.text, "nokit_edited.tech"); }), "nokit_edited.tech",
              crossover.line + 1, "layer metal3 has no level above");
}

// ---- Formulas

TEST(TechGenerator, ReproducesTheThesisIntrinsicValues) {
    // Thesis section B.4: metal1 W 0.4, T 0.6, H 1.4 um and metal2 W 0.6, T 0.72, H 2.3 um, eps_r 3.9
    EXPECT_NEAR(area_capacitance(1.4, 3.9), 0.0247, 0.005 * 0.0247);
    EXPECT_NEAR(sakurai_fringe(0.4, 0.6, 1.4, 3.9), 0.0408, 0.005 * 0.0408);
    EXPECT_NEAR(area_capacitance(2.3, 3.9), 0.0150, 0.005 * 0.0150);
    EXPECT_NEAR(sakurai_fringe(0.6, 0.72, 2.3, 3.9), 0.0380, 0.005 * 0.0380);
}

TEST(TechGenerator, FormulasRefuseZeroInputs) {
    EXPECT_NE(error_of([] { area_capacitance(0, 3.9); }).find("greater than zero"), std::string::npos);
    EXPECT_NE(error_of([] { area_capacitance(1.4, 0); }).find("greater than zero"), std::string::npos);
    EXPECT_NE(error_of([] { sakurai_fringe(0, 0.6, 1.4, 3.9); }).find("greater than zero"), std::string::npos);
    EXPECT_NE(error_of([] { sakurai_fringe(0.4, 0, 1.4, 3.9); }).find("greater than zero"), std::string::npos);
    EXPECT_NE(error_of([] { sakurai_fringe(0.4, 0.6, 0, 3.9); }).find("greater than zero"), std::string::npos);
}

TEST(TechGenerator, CombinesTwoSlicesAsSeriesPlates) {
    // By hand: 1.3 / (0.5 / 4.0 + 0.8 / 3.5) = 1.3 / 0.353571 = 3.676768
    EXPECT_NEAR(series_permittivity({{0.5, 4.0}, {0.8, 3.5}}), 3.676768, 1e-6);
    EXPECT_NEAR(series_permittivity({{0.8, 3.5}, {0.5, 4.0}}), 3.676768, 1e-6);
    EXPECT_DOUBLE_EQ(series_permittivity({{0.7, 4.1}}), 4.1);
    EXPECT_NE(error_of([] { series_permittivity({}); }).find("no dielectric slice"), std::string::npos);
    EXPECT_NE(error_of([] { series_permittivity({{0.5, 4.0}, {0, 3.5}}); }).find("greater than zero"),
              std::string::npos);
}

TEST(TechGenerator, CombinesTwoSlicesAsParallelPlates) {
    // By hand: (0.1 x 6.0 + 0.3 x 4.0) / 0.4 = 1.8 / 0.4 = 4.5
    EXPECT_NEAR(parallel_permittivity({{0.1, 6.0}, {0.3, 4.0}}), 4.5, 1e-12);
    EXPECT_NEAR(parallel_permittivity({{0.3, 4.0}, {0.1, 6.0}}), 4.5, 1e-12);
    EXPECT_NE(error_of([] { parallel_permittivity({}); }).find("no dielectric slice"), std::string::npos);
    EXPECT_NE(error_of([] { parallel_permittivity({{0.1, 6.0}, {0.3, 0}}); }).find("greater than zero"),
              std::string::npos);
}

// ---- ITF stack

TEST(TechItf, SubstrateLiesUnderTheDiffusion) {
    const char* with_trench =
        "DIELECTRIC ox      {THICKNESS=1.0 ER=4.0 }\n"
        "CONDUCTOR metal1   {THICKNESS=0.3 RPSQ=0.1 }\n"
        "DIELECTRIC field   {THICKNESS=0.5 ER=3.9 }\n"
        "CONDUCTOR active   {THICKNESS=0.4 RPSQ=1 LAYER_TYPE=DIFFUSION }\n"
        "DIELECTRIC trench  {THICKNESS=0.3 ER=8.0 }\n";
    ItfStack stack = parse_itf(with_trench, "nokit_trench.itf");
    EXPECT_NEAR(stack.substrate_um, 0.3, 1e-12);
    EXPECT_NEAR(stack.conductor("metal1").bottom_um, 0.8, 1e-12);
    EXPECT_DOUBLE_EQ(read_itf(nokit_itf).substrate_um, 0.0);

    std::string two = std::string(with_trench) + "CONDUCTOR well {THICKNESS=0.1 LAYER_TYPE=DIFFUSION }\n"
                                                 "DIELECTRIC deep {THICKNESS=0.1 ER=11.9 }\n";
    EXPECT_NE(error_of([&] { parse_itf(two, "nokit_two.itf"); }).find("nokit_two.itf:6: a second DIFFUSION conductor"),
              std::string::npos);
}

TEST(TechItf, StacksNokit) {
    ItfStack stack = read_itf(nokit_itf);
    EXPECT_EQ(stack.last_line, 22);
    ASSERT_EQ(stack.dielectrics.size(), 8u);
    // Check the dielectrics from the top: air, both oxTop entries, ox2, ox1, pmd, liner, field
    const double bottoms[] = {4.0, 3.5, 3.0, 2.0, 1.2, 0.6, 0.5, 0.0};
    const double tops[] = {6.0, 4.0, 3.5, 3.0, 2.0, 1.2, 0.6, 0.5};
    for (size_t i = 0; i < 8; ++i) {
        EXPECT_NEAR(stack.dielectrics[i].bottom_um, bottoms[i], 1e-12) << stack.dielectrics[i].name;
        EXPECT_NEAR(stack.dielectrics[i].top_um, tops[i], 1e-12) << stack.dielectrics[i].name;
    }
    EXPECT_EQ(stack.dielectrics[1].name, "oxTop");
    EXPECT_EQ(stack.dielectrics[2].name, "oxTop");
    EXPECT_EQ(stack.dielectrics[7].line, 17);

    const ItfConductor& poly = stack.conductor("poly");
    EXPECT_NEAR(poly.bottom_um, 0.5, 1e-12);
    EXPECT_NEAR(poly.top_um, 0.7, 1e-12);
    EXPECT_EQ(poly.embedding, "liner");
    EXPECT_DOUBLE_EQ(*poly.min_width_um, 0.15);
    EXPECT_NEAR(stack.conductor("metal1").bottom_um, 1.2, 1e-12);
    EXPECT_NEAR(stack.conductor("metal1").top_um, 1.6, 1e-12);
    EXPECT_NEAR(stack.conductor("metal2").bottom_um, 2.0, 1e-12);
    EXPECT_NEAR(stack.conductor("metal3").bottom_um, 3.0, 1e-12);
    EXPECT_NEAR(stack.conductor("metal3").top_um, 4.0, 1e-12);
    EXPECT_EQ(stack.conductor("metal3").embedding, "oxTop");
    EXPECT_DOUBLE_EQ(*stack.conductor("metal3").sheet_resistance, 0.02);

    // Check the via whose brace spans two lines
    const ItfVia& cont = stack.via("cont");
    EXPECT_EQ(cont.from, "poly");
    EXPECT_EQ(cont.to, "metal1");
    EXPECT_DOUBLE_EQ(*cont.resistance, 10);
    EXPECT_EQ(cont.line, 21);
}

TEST(TechItf, CutsSlicesToTheInterval) {
    ItfStack stack = read_itf(nokit_itf);
    // From inside liner to inside ox1: liner 0.05, pmd 0.6, ox1 0.1
    auto slices = stack.slices_between(0.55, 1.3);
    ASSERT_EQ(slices.size(), 3u);
    EXPECT_NEAR(slices[0].thickness_um, 0.05, 1e-12);
    EXPECT_DOUBLE_EQ(slices[0].permittivity, 6.0);
    EXPECT_NEAR(slices[1].thickness_um, 0.6, 1e-12);
    EXPECT_NEAR(slices[2].thickness_um, 0.1, 1e-12);
    EXPECT_DOUBLE_EQ(slices[2].permittivity, 3.5);
    // Top of poly to the bottom of metal2, the two slices of the hand value above
    EXPECT_NEAR(stack.permittivity_between(0.7, 2.0), 3.676768, 1e-6);
    // Check the top of the stack and just past it
    EXPECT_NO_THROW(stack.slices_between(5.0, 6.0));
    EXPECT_NE(error_of([&] { stack.slices_between(5.0, 6.001); }).find("no dielectric interval"), std::string::npos);
    EXPECT_NE(error_of([&] { stack.slices_between(-0.001, 1.0); }).find("no dielectric interval"), std::string::npos);
}

TEST(TechItf, GarbledLineFailsWithFileAndLine) {
    std::string path = cases + "nokit_garbled.itf";
    expect_at(error_of([&] { read_itf(path); }), path, 6, "garbled number '0,2' for WMIN");
}

TEST(TechItf, UnparsedLineFails) {
    std::string text = read_file(nokit_itf);
    Edit brace = edited(text, "DIELECTRIC pmd      {THICKNESS=0.6  ER=4.0 }", "DIELECTRIC pmd      THICKNESS=0.6  ER=4.0");
    expect_at(error_of([&] { parse_itf(brace.text, "nokit_edited.itf"); }), "nokit_edited.itf", brace.line,
              "unparsed ITF line");
    Edit keyword = edited(text, "TECHNOLOGY = nokit", "GLOBAL_TEMPERATURE = 25");
    expect_at(error_of([&] { parse_itf(keyword.text, "nokit_edited.itf"); }), "nokit_edited.itf", keyword.line,
              "unparsed ITF line");
    Edit pair = edited(text, "DIELECTRIC liner    {THICKNESS=0.1  ER=6.0 }", "DIELECTRIC liner    {THICKNESS=0.1  ER }");
    expect_at(error_of([&] { parse_itf(pair.text, "nokit_edited.itf"); }), "nokit_edited.itf", pair.line,
              "unparsed ITF line");
    Edit open = edited(text, "              AREA=0.04   RPV=10 }", "              AREA=0.04   RPV=10");
    expect_at(error_of([&] { parse_itf(open.text, "nokit_edited.itf"); }), "nokit_edited.itf", 21, "no closing '}'");
}

TEST(TechItf, MissingKeyFails) {
    Edit edit = edited(read_file(nokit_itf), "CONDUCTOR metal1    {THICKNESS=0.4  WMIN=0.2 SMIN=0.2 RPSQ=0.1 }",
                       "CONDUCTOR metal1    {WMIN=0.2 SMIN=0.2 RPSQ=0.1 }");
    expect_at(error_of([&] { parse_itf(edit.text, "nokit_edited.itf"); }), "nokit_edited.itf", edit.line,
              "CONDUCTOR metal1 has no THICKNESS");
}

TEST(TechItf, ConductorNeedsADielectricBelowAndAbove) {
    // Without ox1, metal2 sits directly on metal1
    Edit below = edited(read_file(nokit_itf), "DIELECTRIC ox1      {THICKNESS=0.8  ER=3.5 }", "");
    expect_at(error_of([&] { parse_itf(below.text, "nokit_edited.itf"); }), "nokit_edited.itf", 11,
              "CONDUCTOR metal2 has no DIELECTRIC listed directly below it");
    // A conductor listed first has nothing above it
    Edit above = edited(read_file(nokit_itf), "TECHNOLOGY = nokit", "CONDUCTOR cap {THICKNESS=0.1}");
    expect_at(error_of([&] { parse_itf(above.text, "nokit_edited.itf"); }), "nokit_edited.itf", above.line,
              "CONDUCTOR cap has no DIELECTRIC listed directly above it");
}

// ---- Generator

TEST(TechGenerator, BuildsNokitFromItsItfAndLef) {
    ItfStack itf = read_itf(nokit_itf);
    LefTechnology lef = read_lef(nokit_lef);
    Technology technology = parse_technology(technology_text(itf, lef, nokit_plan()), "nokit_generated.tech");
    ASSERT_EQ(technology.layers.size(), 4u);

    // Check poly: the substrate as plane, ITF width for a MASTERSLICE layer
    const Layer& poly = technology.layer("poly");
    EXPECT_DOUBLE_EQ(poly.height_um, 0.5);
    EXPECT_DOUBLE_EQ(poly.thickness_um, 0.2);
    EXPECT_DOUBLE_EQ(poly.min_width_um, 0.15);
    EXPECT_DOUBLE_EQ(poly.min_spacing_um, 0.2);
    EXPECT_DOUBLE_EQ(poly.max_distance_um, 0.5);
    // Check the side permittivity: 0.1 um of liner (6.0) and 0.1 um of pmd (4.0) in parallel
    EXPECT_DOUBLE_EQ(poly.permittivity, 5.0);
    EXPECT_DOUBLE_EQ(poly.sheet_resistance, 8);
    EXPECT_NEAR(poly.area_capacitance, vacuum_permittivity * 3.9 / 0.5, 1e-4 * poly.area_capacitance);
    EXPECT_DOUBLE_EQ(*poly.ceiling_um, 2.0 - 0.7);

    // Check metal1: over the substrate through field, liner and pmd, and the LEF's table spacing
    const Layer& metal1 = technology.layer("metal1");
    double metal1_permittivity = 1.2 / (0.5 / 3.9 + 0.1 / 6.0 + 0.6 / 4.0);
    EXPECT_DOUBLE_EQ(metal1.height_um, 1.2);
    EXPECT_DOUBLE_EQ(metal1.min_width_um, 0.22);
    EXPECT_DOUBLE_EQ(metal1.min_spacing_um, 0.24);
    EXPECT_NEAR(metal1.area_capacitance, vacuum_permittivity * metal1_permittivity / 1.2, 1e-4 * metal1.area_capacitance);
    EXPECT_NEAR(metal1.fringe_capacitance, sakurai_fringe(0.22, 0.4, 1.2, metal1_permittivity),
                1e-4 * metal1.fringe_capacitance);
    EXPECT_NEAR(metal1.crossover_area, vacuum_permittivity * 3.5 / 0.4, 1e-4 * metal1.crossover_area);
    EXPECT_NEAR(metal1.crossover_fringe, sakurai_fringe(0.22, 0.4, 0.4, 3.5), 1e-4 * metal1.crossover_fringe);
    EXPECT_DOUBLE_EQ(*metal1.ceiling_um, 3.0 - 1.6);
    EXPECT_DOUBLE_EQ(metal1.permittivity, 3.5);

    // Check metal2 and metal3: the top of level i-2 as plane
    const Layer& metal2 = technology.layer("metal2");
    EXPECT_DOUBLE_EQ(metal2.height_um, 2.0 - 0.7);
    EXPECT_DOUBLE_EQ(metal2.min_spacing_um, 0.32);
    EXPECT_NEAR(metal2.area_capacitance, vacuum_permittivity * 3.676768 / 1.3, 1e-4 * metal2.area_capacitance);
    EXPECT_FALSE(metal2.ceiling_um.has_value());
    const Layer& metal3 = technology.layer("metal3");
    EXPECT_DOUBLE_EQ(metal3.height_um, 3.0 - 1.6);
    EXPECT_DOUBLE_EQ(metal3.min_spacing_um, 0.5);
    EXPECT_DOUBLE_EQ(metal3.max_distance_um, 1.25);
    EXPECT_DOUBLE_EQ(metal3.permittivity, 4.0);
    EXPECT_FALSE(metal3.has_crossover);

    // Check the vias: the ITF's RPV, not the LEF's RESISTANCE
    EXPECT_DOUBLE_EQ(technology.via("cont").cut_resistance, 10);
    EXPECT_DOUBLE_EQ(technology.via("via1").cut_resistance, 5);
    EXPECT_DOUBLE_EQ(technology.via("via2").cut_resistance, 2);
}

TEST(TechGenerator, StatesItsConventionsInTheFile) {
    std::string text = technology_text(read_itf(nokit_itf), read_lef(nokit_lef), nokit_plan());
    EXPECT_EQ(text.substr(0, text.find('\n')),
              "# Generated by gupi tech (make tech) from nokit.itf and nokit.lef; do not edit.");
    EXPECT_NE(text.find("The ITF lists DIELECTRIC oxTop twice, and each listing counts."), std::string::npos);
    EXPECT_NE(text.find("# Ground plane (section 5.2.1)."), std::string::npos);
    EXPECT_NE(text.find("# poly is MASTERSLICE in the tech LEF, with no WIDTH"), std::string::npos);
    EXPECT_NE(text.find("# tech LEF RESISTANCE 12"), std::string::npos);
}

TEST(TechGenerator, ReadsTheLefLayers) {
    LefTechnology lef = read_lef(nokit_lef);
    ASSERT_EQ(lef.layers.size(), 7u);  // poly, cont, metal1, via1, metal2, via2, metal3
    const LefLayer& metal1 = lef.layer("metal1");
    EXPECT_EQ(metal1.type, "ROUTING");
    EXPECT_EQ(metal1.line, 21);
    EXPECT_DOUBLE_EQ(*metal1.width_um, 0.22);
    // Check that the table wins over SPACING, given after it here and before it in metal3
    EXPECT_DOUBLE_EQ(*metal1.spacing_um, 0.24);
    EXPECT_DOUBLE_EQ(*lef.layer("metal3").spacing_um, 0.5);
    EXPECT_DOUBLE_EQ(*lef.layer("metal2").spacing_um, 0.32);
    EXPECT_DOUBLE_EQ(*metal1.sheet_resistance, 0.12);
    EXPECT_NEAR(*metal1.area_capacitance, 0.030, 1e-12);
    EXPECT_NEAR(*metal1.edge_capacitance, 0.040, 1e-12);
    EXPECT_DOUBLE_EQ(*metal1.height_um, 1.0);
    EXPECT_DOUBLE_EQ(*lef.layer("via1").cut_resistance, 6);
    EXPECT_DOUBLE_EQ(*lef.layer("via1").spacing_um, 0.25);
    EXPECT_EQ(lef.layer("poly").type, "MASTERSLICE");
    EXPECT_FALSE(lef.layer("poly").width_um.has_value());
}

TEST(TechGenerator, MissingLayerFailsWithFileAndLine) {
    ItfStack itf = read_itf(nokit_itf);
    LefTechnology lef = read_lef(nokit_lef);
    Plan plan = nokit_plan();
    plan.layers.push_back("metal4");
    expect_at(error_of([&] { build_technology(itf, lef, plan); }), nokit_itf, 22, "no CONDUCTOR metal4");

    // Rename metal2 in the LEF so that it is missing there
    std::string text = read_file(nokit_lef);
    std::string renamed = edited(edited(text, "LAYER metal2", "LAYER metal9").text, "END metal2", "END metal9").text;
    LefTechnology without = parse_lef(renamed, "nokit_edited.lef");
    expect_at(error_of([&] { build_technology(itf, without, nokit_plan()); }), "nokit_edited.lef", 78,
              "no LAYER metal2");

    // Drop the WIDTH of the routing layer metal2
    Edit width = edited(text, "  WIDTH 0.3 ;", "");
    LefTechnology no_width = parse_lef(width.text, "nokit_edited.lef");
    expect_at(error_of([&] { build_technology(itf, no_width, nokit_plan()); }), "nokit_edited.lef", 44,
              "LAYER metal2 has no WIDTH");
}

TEST(TechGenerator, GarbledLefNumberFails) {
    Edit edit = edited(read_file(nokit_lef), "  WIDTH 0.3 ;", "  WIDTH 0.3x ;");
    expect_at(error_of([&] { parse_lef(edit.text, "nokit_edited.lef"); }), "nokit_edited.lef", edit.line,
              "garbled number '0.3x'");
    Edit table = edited(read_file(nokit_lef), "  WIDTH 0.00        0.24 0.24", "  WIDTH 0.00        O.24 0.24");
    expect_at(error_of([&] { parse_lef(table.text, "nokit_edited.lef"); }), "nokit_edited.lef", table.line,
              "garbled number 'O.24'");
}

TEST(TechGenerator, PlanAgainstTheStackFails) {
    ItfStack itf = read_itf(nokit_itf);
    LefTechnology lef = read_lef(nokit_lef);
    // A plan that puts metal1 above metal2
    Plan swapped = nokit_plan();
    std::swap(swapped.layers[1], swapped.layers[2]);
    expect_at(error_of([&] { build_technology(itf, lef, swapped); }), nokit_itf, 13,
              "CONDUCTOR metal1 does not lie above metal2");
    // A via that the ITF puts between other layers
    Edit via = edited(read_file(nokit_itf), "VIA via1    { FROM=metal1 TO=metal2 AREA=0.04 RPV=5 }",
                      "VIA via1    { FROM=metal1 TO=metal3 AREA=0.04 RPV=5 }");
    expect_at(error_of([&] { build_technology(parse_itf(via.text, "nokit_edited.itf"), lef, nokit_plan()); }),
              "nokit_edited.itf", via.line, "VIA via1 joins metal1 and metal3, expected metal1 and metal2");
    Edit resistance = edited(read_file(nokit_itf), "VIA via1    { FROM=metal1 TO=metal2 AREA=0.04 RPV=5 }",
                             "VIA via1    { FROM=metal1 TO=metal2 AREA=0.04 }");
    expect_at(error_of([&] { build_technology(parse_itf(resistance.text, "nokit_edited.itf"), lef, nokit_plan()); }),
              "nokit_edited.itf", resistance.line, "VIA via1 has no RPV");
}

TEST(TechGenerator, CommittedKitFileIsCurrent) {
    ItfStack itf = read_itf(kit_file("libs.tech/parasitics/itf/sg13g2_typ.itf"));
    LefTechnology lef = read_lef(kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"));
    EXPECT_EQ(technology_text(itf, lef, sg13g2_plan()), read_file(root + "/tech/sg13g2.tech"))
        << "run make tech";
}

}  // namespace
}  // namespace gupi::tech
