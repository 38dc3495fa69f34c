// DEF and cell LEF reader tests
#include "layout/cell_lef.h"
#include "layout/def.h"

#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <string>

namespace gupi::layout {
namespace {

const std::string root = GUPI_SOURCE_DIR;
const std::string cases = root + "/tests/cases/layout/";
const std::string good_def = cases + "good.def";

using gupi::testing::error_of;

// The text with one unique piece replaced, and the number of the line the piece began on.
struct Edit {
    std::string text;
    int line = 0;
};

Edit edited(const std::string& text, const std::string& old_part, const std::string& new_part) {
    Edit edit;
    size_t at = text.find(old_part);
    if (at == std::string::npos || text.find(old_part, at + 1) != std::string::npos) {
        ADD_FAILURE() << "'" << old_part << "' is not found exactly once";
        return edit;
    }
    edit.text = text.substr(0, at) + new_part + text.substr(at + old_part.size());
    edit.line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
    return edit;
}

// Expect the message to begin its report at file:line.
void expect_at(const std::string& message, const std::string& file, int line, const std::string& words) {
    std::string where = file + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.find(where), 0u) << "expected " << where << " at the start of: " << message;
    EXPECT_NE(message.find(words), std::string::npos) << "expected '" << words << "' in: " << message;
}

// Expect the edited good DEF to fail at the edit's line.
void expect_edit_fails(const std::string& old_part, const std::string& new_part, const std::string& words,
                       int line_offset = 0) {
    Edit edit = edited(read_file(good_def), old_part, new_part);
    std::string message = error_of([&] { parse_def(edit.text, "edited.def"); });
    expect_at(message, "edited.def", edit.line + line_offset, words);
}

void expect_file_fails(const std::string& name, int line, const std::string& words) {
    std::string path = cases + name;
    expect_at(error_of([&] { read_def(path); }), path, line, words);
}

void expect_box(const Box& box, double x0, double y0, double x1, double y1) {
    EXPECT_DOUBLE_EQ(box.x0, x0);
    EXPECT_DOUBLE_EQ(box.y0, y0);
    EXPECT_DOUBLE_EQ(box.x1, x1);
    EXPECT_DOUBLE_EQ(box.y1, y1);
}

void expect_segment(const WireSegment& segment, const std::string& layer, double x0, double y0, double x1,
                    double y1, int line) {
    EXPECT_EQ(segment.layer, layer);
    EXPECT_DOUBLE_EQ(segment.from.x, x0);
    EXPECT_DOUBLE_EQ(segment.from.y, y0);
    EXPECT_DOUBLE_EQ(segment.to.x, x1);
    EXPECT_DOUBLE_EQ(segment.to.y, y1);
    EXPECT_EQ(segment.line, line);
}

void expect_via(const ViaPlacement& via, const std::string& name, double x, double y, int line) {
    EXPECT_EQ(via.via, name);
    EXPECT_DOUBLE_EQ(via.at.x, x);
    EXPECT_DOUBLE_EQ(via.at.y, y);
    EXPECT_EQ(via.line, line);
}

std::string kit_cell_lef() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    return std::string(pdk_root && *pdk_root ? pdk_root : "/opt/pdk") +
           "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
}

// ---- DEF reader

TEST(LayoutDef, ReadsUnitsAndDieArea) {
    Design design = read_def(good_def);
    EXPECT_EQ(design.file, good_def);
    EXPECT_EQ(design.name, "small");
    EXPECT_DOUBLE_EQ(design.database_units, 1000);
    expect_box(design.die, 0, 0, 20, 15);
}

TEST(LayoutDef, ReadsViaShapes) {
    Design design = read_def(good_def);
    ASSERT_EQ(design.vias.size(), 2u);
    const ViaDefinition& via1 = design.via("via1_square");
    EXPECT_EQ(via1.line, 10);
    ASSERT_EQ(via1.shapes.size(), 3u);
    EXPECT_EQ(via1.shapes[0].layer, "Metal1");
    expect_box(via1.shapes[0].box, -0.13, -0.13, 0.13, 0.13);
    EXPECT_EQ(via1.shapes[1].layer, "Via1");
    expect_box(via1.shapes[1].box, -0.095, -0.095, 0.095, 0.095);
    // Check that corners given upper right first are ordered
    EXPECT_EQ(via1.shapes[2].layer, "Metal2");
    expect_box(via1.shapes[2].box, -0.145, -0.145, 0.145, 0.145);
    EXPECT_EQ(design.via("via2_square").shapes[2].layer, "Metal3");
    EXPECT_EQ(design.vias[1].line, 14);
    EXPECT_NE(error_of([&] { design.via("via3_square"); }).find(good_def + ": no VIA via3_square"), std::string::npos);
}

TEST(LayoutDef, ReadsComponents) {
    Design design = read_def(good_def);
    ASSERT_EQ(design.components.size(), 2u);
    const Component& u1 = design.component("u1");
    EXPECT_EQ(u1.cell, "sg13g2_buf_1");
    EXPECT_DOUBLE_EQ(u1.origin.x, 1.92);
    EXPECT_DOUBLE_EQ(u1.origin.y, 3.78);
    EXPECT_EQ(u1.orientation, "N");
    EXPECT_FALSE(u1.fixed);
    EXPECT_EQ(u1.line, 19);
    const Component& u2 = design.component("u2");
    EXPECT_EQ(u2.cell, "sg13g2_inv_1");
    EXPECT_DOUBLE_EQ(u2.origin.x, 9.6);
    EXPECT_EQ(u2.orientation, "FS");
    EXPECT_TRUE(u2.fixed);
    EXPECT_EQ(u2.line, 20);
    EXPECT_THROW(design.component("u3"), Error);
}

TEST(LayoutDef, ReadsPort) {
    Design design = read_def(good_def);
    ASSERT_EQ(design.ports.size(), 1u);
    const Port& port = design.ports[0];
    EXPECT_EQ(port.name, "in");
    EXPECT_EQ(port.net, "n_in");
    EXPECT_EQ(port.direction, "INPUT");
    EXPECT_EQ(port.layer, "Metal2");
    expect_box(port.shape, -0.1, 0, 0.1, 0.2);
    EXPECT_DOUBLE_EQ(port.location.x, 0);
    EXPECT_DOUBLE_EQ(port.location.y, 5);
    EXPECT_EQ(port.orientation, "E");
    EXPECT_EQ(port.line, 25);
}

TEST(LayoutDef, ReadsConnections) {
    Design design = read_def(good_def);
    ASSERT_EQ(design.nets.size(), 2u);
    const Net& input = design.net("n_in");
    EXPECT_EQ(input.line, 30);
    ASSERT_EQ(input.connections.size(), 2u);
    EXPECT_EQ(input.connections[0].instance, "PIN");
    EXPECT_EQ(input.connections[0].pin, "in");
    EXPECT_EQ(input.connections[1].instance, "u1");
    EXPECT_EQ(input.connections[1].pin, "A");
    const Net& middle = design.net("n_mid");
    ASSERT_EQ(middle.connections.size(), 2u);
    EXPECT_EQ(middle.connections[0].line, 32);
    EXPECT_EQ(middle.connections[1].instance, "u2");
    EXPECT_EQ(middle.connections[1].line, 33);
    EXPECT_THROW(design.net("n_out"), Error);
}

TEST(LayoutDef, SegmentsChangeLayerAtVias) {
    Design design = read_def(good_def);

    // Check a path from Metal2 down to Metal1, with '*' coordinates
    const Net& input = design.net("n_in");
    ASSERT_EQ(input.segments.size(), 3u);
    expect_segment(input.segments[0], "Metal2", 0, 5, 2.4, 5, 31);
    expect_segment(input.segments[1], "Metal1", 2.4, 5, 2.4, 5.5, 31);
    expect_segment(input.segments[2], "Metal1", 2.4, 5.5, 2.6, 5.5, 31);
    ASSERT_EQ(input.vias.size(), 1u);
    expect_via(input.vias[0], "via1_square", 2.4, 5, 31);

    // Check a path up to Metal2 and back down, then a via alone
    const Net& middle = design.net("n_mid");
    ASSERT_EQ(middle.segments.size(), 3u);
    expect_segment(middle.segments[0], "Metal2", 3, 5, 3, 6, 34);
    expect_segment(middle.segments[1], "Metal2", 3, 6, 9.8, 6, 34);
    expect_segment(middle.segments[2], "Metal1", 9.8, 6, 9.8, 5.2, 34);
    ASSERT_EQ(middle.vias.size(), 3u);
    expect_via(middle.vias[0], "via1_square", 3, 5, 34);
    expect_via(middle.vias[1], "via1_square", 9.8, 6, 34);
    expect_via(middle.vias[2], "via2_square", 9.8, 6, 35);
}

TEST(LayoutDef, RepeatedPointAddsNoSegment) {
    Edit edit = edited(read_file(good_def), "( 2400 * ) via1_square", "( 2400 * ) ( * * ) via1_square");
    Design design = parse_def(edit.text, "edited.def");
    EXPECT_EQ(design.net("n_in").segments.size(), 3u);
}

TEST(LayoutDef, MissingSectionEndFails) {
    expect_file_fails("missing_section_end.def", 10, "COMPONENTS has no END COMPONENTS before PINS at line 13");
    expect_edit_fails("END NETS\n", "", "NETS has no END NETS before END DESIGN at line 37", -7);
    expect_edit_fails("END NETS\n\nEND DESIGN\n", "", "NETS has no END NETS before the end of the file", -7);
    expect_edit_fails("END COMPONENTS", "END PINS", "expected END COMPONENTS, found 'END PINS'");
}

TEST(LayoutDef, UnknownStatementFails) {
    expect_file_fails("unknown_statement.def", 10, "'ROW' is outside the DEF subset");
    expect_edit_fails("END DESIGN", "SPECIALNETS 0 ;\nEND SPECIALNETS\nEND DESIGN", "'SPECIALNETS' is outside");
    expect_edit_fails("PINS 1 ;", "TRACKS X 0 DO 10 STEP 480 LAYER Metal1 ;\nPINS 1 ;", "'TRACKS' is outside");
    expect_edit_fails("PINS 1 ;", "GCELLGRID X 0 DO 10 STEP 4800 ;\nPINS 1 ;", "'GCELLGRID' is outside");
    expect_edit_fails("PINS 1 ;", "REGIONS 0 ;\nEND REGIONS\nPINS 1 ;", "'REGIONS' is outside");
    expect_edit_fails("( u1 A ) + USE SIGNAL", "( u1 A ) + NONDEFAULTRULE wide + USE SIGNAL", "'+ NONDEFAULTRULE' in NETS is outside");
    expect_edit_fails("( u1 A ) + USE SIGNAL", "( u1 A ) + RECT Metal1 ( 0 0 ) ( 10 10 )", "'+ RECT' in NETS is outside");
    expect_edit_fails("( 2600 * ) ;", "( 2600 * ) RECT ( -10 -10 10 10 ) ;", "'RECT' in a routed path is outside");
    expect_edit_fails("( 2400 * ) via1_square", "( 2400 * ) via1_square N", "'N' in a routed path is outside");
    expect_edit_fails("( u1 A ) + USE SIGNAL", "( u1 A ) + USE POWER", "'+ USE POWER' is outside");
    expect_edit_fails("+ PLACED ( 1920 3780 ) N", "+ UNPLACED", "'+ UNPLACED' in COMPONENTS is outside");
    expect_edit_fails("+ ROUTED Metal2", "+ FIXED Metal2", "'+ FIXED' in NETS is outside");
    expect_edit_fails("( 9800 * ) via1_square", "( 9800 6100 ) via1_square", "diagonal wire of net n_mid");
}

TEST(LayoutDef, GarbledCoordinateFails) {
    expect_file_fails("garbled_coordinate.def", 13, "garbled coordinate '37O0'");
    expect_edit_fails("( 1920 3780 )", "( 1920.5 3780 )", "garbled coordinate '1920.5'");
    expect_edit_fails("( 0 5000 ) ( 2400", "( * 5000 ) ( 2400", "garbled coordinate '*'");
    expect_edit_fails("( 2400 * ) via1", "( 2400 * 70 ) via1", "expected ')' after the point's two coordinates");
    expect_edit_fails("( 1920 3780 )", "( 1920 )", "garbled coordinate ')'");
    expect_edit_fails("MICRONS 1000", "MICRONS 1e3", "garbled UNITS DISTANCE MICRONS '1e3'");
    expect_edit_fails("MICRONS 1000", "MICRONS 0", "must be greater than zero");
}

TEST(LayoutDef, UnknownComponentFails) {
    expect_file_fails("unknown_component.def", 16, "net n1 connects to unknown component 'u3'");
    expect_edit_fails("( PIN in )", "( PIN out )", "net n_in connects to unknown pin 'out'");
    expect_edit_fails("+ NET n_in", "+ NET n_other", "net n_in connects to pin in of net n_other", 5);
}

TEST(LayoutDef, UndefinedViaFails) {
    expect_file_fails("undefined_via.def", 17, "via via1_round of net n1 is not defined in VIAS");
    expect_edit_fails("+ ROUTED Metal1", "+ ROUTED Metal3",
                      "via via1_square joins Metal1 and Metal2, not the path's layer Metal3");
    expect_edit_fails("    + RECT Via1 ( -95 -95 ) ( 95 95 )\n", "", "via via1_square has shapes on 2 layers", -2);
    expect_edit_fails("NEW Metal2 ( 9800 6000 ) via2_square", "NEW Metal2 ( 9800 6000 )", "has one point and no via");
}

TEST(LayoutDef, WrongCountFails) {
    expect_file_fails("wrong_count.def", 10, "COMPONENTS declares 3 items but holds 2");
    expect_edit_fails("VIAS 2 ;", "VIAS 1 ;", "VIAS declares 1 items but holds 2");
    expect_edit_fails("VIAS 2 ;", "VIAS 3 ;", "VIAS declares 3 items but holds 2");
    expect_edit_fails("NETS 2 ;", "NETS 1 ;", "NETS declares 1 items but holds 2");
    expect_edit_fails("PINS 1 ;", "PINS 0 ;", "PINS declares 0 items but holds 1");
    expect_edit_fails("PINS 1 ;", "PINS one ;", "garbled PINS count 'one'");
}

TEST(LayoutDef, MissingEndDesignFails) {
    expect_file_fails("missing_end_design.def", 17, "no END DESIGN before the end of the file");
    expect_at(error_of([] { parse_def("", "empty.def"); }), "empty.def", 1, "no END DESIGN");
    expect_edit_fails("END DESIGN", "END DESIGN\nEND NETS", "text after END DESIGN", 1);
}

TEST(LayoutDef, OtherFaultsFail) {
    expect_edit_fails("( 1920 3780 ) N ;", "( 1920 3780 ) NE ;", "unknown orientation 'NE'");
    expect_edit_fails("+ PLACED ( 0 5000 ) E", "+ PLACED ( 0 5000 ) R90", "unknown orientation 'R90'");
    expect_edit_fails("- u2 sg13g2_inv_1", "- u1 sg13g2_inv_1", "component u1 repeated (first at line 19)");
    expect_edit_fails("- n_mid", "- n_in", "net n_in repeated (first at line 30)");
    expect_edit_fails("- via2_square", "- via1_square", "via via1_square repeated (first at line 10)");
    expect_edit_fails("DIEAREA", "DESIGN again ;\nDIEAREA", "DESIGN appears twice", 0);
    expect_edit_fails("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 20000 15000 ) ;",
                      "DIEAREA ( 0 0 ) ( 20000 15000 ) ;\nUNITS DISTANCE MICRONS 1000 ;", "DIEAREA comes before UNITS");
    expect_edit_fails(" + DIRECTION INPUT", "", "pin in has no DIRECTION");
    expect_edit_fails(" + DIRECTION INPUT", " + DIRECTION FEEDTHRU", "direction 'FEEDTHRU' of pin in is outside");
    expect_edit_fails("( 1920 3780 ) N ;", "( 1920 3780 ) N + FIXED ( 0 0 ) N ;", "component u1 is placed twice");
}

// ---- Cell LEF reader

TEST(LayoutCellLef, ReadsTheKitFile) {
    std::string path = kit_cell_lef();
    CellLibrary library = read_cell_lef(path);
    EXPECT_EQ(library.file, path);
    // The file holds 84 MACROs; the MACRO of PROPERTYDEFINITIONS is no cell
    EXPECT_EQ(library.cells.size(), 84u);
    const Cell& buffer = library.cell("sg13g2_buf_8");
    EXPECT_DOUBLE_EQ(buffer.width, 6.24);
    EXPECT_DOUBLE_EQ(buffer.height, 3.78);
    ASSERT_EQ(buffer.pins.size(), 4u);
    const CellPin& output = buffer.pin("X");
    EXPECT_EQ(output.direction, "OUTPUT");
    ASSERT_EQ(output.shapes.size(), 10u);
    for (const auto& shape : output.shapes) EXPECT_EQ(shape.layer, "Metal1");
    expect_box(output.shapes[0].box, 5.26, 1.55, 5.95, 1.815);
    expect_box(output.shapes[9].box, 2.2, 0.61, 2.46, 1.21);
    EXPECT_EQ(buffer.pin("A").direction, "INPUT");
    EXPECT_EQ(buffer.pin("A").shapes.size(), 1u);
    EXPECT_EQ(buffer.pin("VDD").direction, "INOUT");

    // Check a PORT of three LAYERs
    const CellPin& data = library.cell("sg13g2_sdfbbp_1").pin("D");
    ASSERT_EQ(data.shapes.size(), 3u);
    EXPECT_EQ(data.shapes[0].layer, "Metal1");
    EXPECT_EQ(data.shapes[1].layer, "Metal2");
    expect_box(data.shapes[1].box, 1.645, 1.58, 2.205, 1.86);
    EXPECT_EQ(data.shapes[2].layer, "Via1");

    EXPECT_NE(error_of([&] { library.cell("sg13g2_buf_9"); }).find(path + ": no MACRO sg13g2_buf_9"), std::string::npos);
    EXPECT_NE(error_of([&] { buffer.pin("Y"); }).find("MACRO sg13g2_buf_8 has no PIN Y"), std::string::npos);
}

TEST(LayoutCellLef, ReadsTheSmallFile) {
    CellLibrary library = read_cell_lef(cases + "cells.lef");
    ASSERT_EQ(library.cells.size(), 2u);
    const Cell& buffer = library.cell("nokit_buf");
    EXPECT_DOUBLE_EQ(buffer.width, 4);
    EXPECT_DOUBLE_EQ(buffer.height, 2);
    ASSERT_EQ(buffer.pins.size(), 2u);
    const CellPin& input = buffer.pin("A");
    EXPECT_EQ(input.direction, "INPUT");
    ASSERT_EQ(input.shapes.size(), 3u);
    EXPECT_EQ(input.shapes[0].layer, "metal1");
    expect_box(input.shapes[0].box, 0.5, 0.25, 1, 0.75);
    // Check that corners given upper right first are ordered, and that MASK is passed over
    EXPECT_EQ(input.shapes[1].layer, "metal2");
    expect_box(input.shapes[1].box, 0.5, 0.75, 1.5, 1.25);
    expect_box(input.shapes[2].box, 0.5, 0.5, 0.75, 0.75);
    EXPECT_EQ(buffer.pin("Z").direction, "OUTPUT");
    EXPECT_EQ(buffer.pin("Z").shapes.size(), 1u);
    EXPECT_TRUE(library.cell("nokit_fill").pins.empty());
}

TEST(LayoutCellLef, GarbledRectFails) {
    std::string path = cases + "garbled_rect.lef";
    expect_at(error_of([&] { read_cell_lef(path); }), path, 11, "garbled number '0,25' in RECT");
}

TEST(LayoutCellLef, OtherFaultsFail) {
    std::string text = read_file(cases + "cells.lef");
    auto expect_lef_fails = [&](const std::string& old_part, const std::string& new_part, const std::string& words,
                                int line_offset = 0) {
        Edit edit = edited(text, old_part, new_part);
        expect_at(error_of([&] { parse_cell_lef(edit.text, "edited.lef"); }), "edited.lef", edit.line + line_offset,
                  words);
    };
    expect_lef_fails("RECT 3 0.5 3.5 1.5 ;", "RECT 3 0.5 3.5 ;", "expected 'RECT x0 y0 x1 y1 ;'");
    expect_lef_fails("RECT 3 0.5 3.5 1.5 ;", "RECT 3 0.5 3.5 1.5 0.2 ;", "expected 'RECT x0 y0 x1 y1 ;'");
    expect_lef_fails("      LAYER metal1 ;\n        RECT 3", "        RECT 3", "RECT of PIN Z comes before any LAYER");
    expect_lef_fails("SIZE 4 BY 2", "SIZE 4 BY two", "garbled number 'two' in SIZE");
    expect_lef_fails("  SIZE 4 BY 2 ;\n", "", "MACRO nokit_buf has no SIZE", -4);
    expect_lef_fails("ORIGIN 0 0", "ORIGIN 0 0.1", "ORIGIN other than 0 0 is not read");
    expect_lef_fails("END nokit_fill\n\nEND LIBRARY\n", "", "MACRO nokit_fill has no END", -2);
    expect_lef_fails("  END Z", "  END Y", "PIN Z ends with 'END Y'");
    expect_lef_fails("  PIN Z", "  PIN A", "PIN A of MACRO nokit_buf repeated");
    expect_lef_fails("MACRO nokit_fill", "MACRO nokit_buf", "MACRO nokit_buf repeated");
    expect_lef_fails("RECT 3 0.5 3.5 1.5 ;", "POLYGON 3 0.5 3.5 0.5 3.5 1.5 ;", "POLYGON in PORT of PIN Z is not read");
}

// ---- Placement

TEST(LayoutPlacement, AllEightOrientations) {
    Cell cell;
    cell.name = "nokit_buf";
    cell.width = 4;
    cell.height = 2;
    Box box{0.5, 0.25, 1, 0.75};
    Point origin{10, 20};
    expect_box(place_box(box, cell, origin, "N"), 10.5, 20.25, 11, 20.75);
    expect_box(place_box(box, cell, origin, "S"), 13, 21.25, 13.5, 21.75);
    expect_box(place_box(box, cell, origin, "FN"), 13, 20.25, 13.5, 20.75);
    expect_box(place_box(box, cell, origin, "FS"), 10.5, 21.25, 11, 21.75);
    expect_box(place_box(box, cell, origin, "W"), 11.25, 20.5, 11.75, 21);
    expect_box(place_box(box, cell, origin, "E"), 10.25, 23, 10.75, 23.5);
    expect_box(place_box(box, cell, origin, "FW"), 10.25, 20.5, 10.75, 21);
    expect_box(place_box(box, cell, origin, "FE"), 11.25, 23, 11.75, 23.5);
}

TEST(LayoutPlacement, CellOutlineLandsAtTheOrigin) {
    Cell cell;
    cell.width = 4;
    cell.height = 2;
    Box outline{0, 0, 4, 2};
    Point origin{10, 20};
    for (const char* orientation : {"N", "S", "FN", "FS"})
        expect_box(place_box(outline, cell, origin, orientation), 10, 20, 14, 22);
    for (const char* orientation : {"W", "E", "FW", "FE"})
        expect_box(place_box(outline, cell, origin, orientation), 10, 20, 12, 24);
}

TEST(LayoutPlacement, UnknownOrientationFails) {
    Cell cell;
    cell.name = "nokit_buf";
    cell.width = 4;
    cell.height = 2;
    EXPECT_NE(error_of([&] { place_box(Box{0, 0, 1, 1}, cell, Point{}, "R90"); }).find("unknown orientation 'R90'"),
              std::string::npos);
}

}  // namespace
}  // namespace gupi::layout
