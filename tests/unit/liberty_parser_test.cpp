// Liberty parser tests
#include "liberty/parser.h"
#include "util/error.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>

namespace gupi::liberty {
namespace {

const std::string cases = std::string(GUPI_SOURCE_DIR) + "/tests/cases/liberty/";

using gupi::testing::error_of;

// Expect a syntax error at the given line of the text named mem.lib.
void expect_syntax_error(const std::string& text, int line, const std::string& fragment) {
    SCOPED_TRACE(text);
    std::string message = error_of([&] { parse(text, "mem.lib"); });
    std::string prefix = "mem.lib:" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
}

std::string kit_lib_folder() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) return "";
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/";
}

TEST(LibertyParser, ReadsGroupsAndAttributes) {
    Group library = parse_file(cases + "parser_sample.lib");
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.arguments.size(), 1u);
    EXPECT_EQ(library.arguments[0], "sample_lib");
    EXPECT_EQ(library.line, 3);

    const Attribute* comment = library.attribute("comment");
    ASSERT_NE(comment, nullptr);
    EXPECT_FALSE(comment->complex);
    ASSERT_EQ(comment->values.size(), 1u);
    EXPECT_EQ(comment->values[0], "text with ; and { } and // inside");
    EXPECT_EQ(comment->line, 5);

    const Attribute* model = library.attribute("delay_model");
    ASSERT_NE(model, nullptr);
    EXPECT_EQ(model->values, std::vector<std::string>{"table_lookup"});

    const Attribute* load = library.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1", "pf"}));
    EXPECT_EQ(load->line, 7);

    const Attribute* voltage = library.attribute("nom_voltage");
    ASSERT_NE(voltage, nullptr);
    EXPECT_EQ(voltage->values, std::vector<std::string>{"1.2"});
    EXPECT_EQ(voltage->line, 8);
    EXPECT_EQ(library.attribute("no_such_entry"), nullptr);
}

TEST(LibertyParser, FindsNestedGroups) {
    Group library = parse_file(cases + "parser_sample.lib");
    EXPECT_EQ(library.children("cell").size(), 2u);
    EXPECT_EQ(library.children("lu_table_template").size(), 1u);
    EXPECT_TRUE(library.children("pin").empty());

    const Group* inverter = library.child("cell", "inv_a");
    ASSERT_NE(inverter, nullptr);
    EXPECT_EQ(inverter->line, 13);
    EXPECT_EQ(library.child("cell", "no_such_cell"), nullptr);

    const Group* output = inverter->child("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->attribute("direction")->values[0], "output");
    std::vector<const Group*> timings = output->children("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_TRUE(timings[0]->arguments.empty());

    const Group* rise = timings[0]->child("cell_rise", "delay_2x3");
    ASSERT_NE(rise, nullptr);
    const Attribute* values = rise->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->line, 27);
    EXPECT_EQ(values->values,
              (std::vector<std::string>{"0.011, 0.021, 0.031", "0.041, 0.051, 0.061"}));

    // Check line counting after the continued lines
    const Group* flop = library.child("cell", "ff_a");
    ASSERT_NE(flop, nullptr);
    EXPECT_EQ(flop->line, 35);
    ASSERT_EQ(flop->groups.size(), 1u);
    EXPECT_EQ(flop->groups[0].type, "ff");
    EXPECT_EQ(flop->groups[0].arguments, (std::vector<std::string>{"IQ", "IQN"}));
    EXPECT_EQ(flop->groups[0].line, 36);
}

TEST(LibertyParser, HandlesContinuationsAndLineEnds) {
    std::string text =
        "library (a) {\r\n"
        "  x : \"one, \\\r\n"
        "two\";\r\n"
        "  y (1, \\  \n"
        "     2);\n"
        "  z : 3;\n"
        "}\n";
    Group library = parse(text, "mem.lib");
    EXPECT_EQ(library.attribute("x")->values[0], "one, two");
    EXPECT_EQ(library.attribute("y")->values, (std::vector<std::string>{"1", "2"}));
    EXPECT_EQ(library.attribute("z")->line, 6);
}

TEST(LibertyParser, ReportsSyntaxErrorsWithLine) {
    expect_syntax_error("library (a) {\n  x : 1\n  y : 2;\n}\n", 2, "missing ';' after x");
    expect_syntax_error("library (a) {\n  x : ;\n}\n", 2, "missing value for x");
    expect_syntax_error("library (a) {\n  : 1;\n}\n", 2, "expected a name");
    expect_syntax_error("library (a) {\n  x = 1;\n}\n", 2, "expected ':' or '('");
    expect_syntax_error("library (a) {\n  cell (b) {\n    area : 1;\n", 2, "group cell is not closed");
    expect_syntax_error("library (a) {\n  x : \"abc;\n}\n", 2, "string is not closed");
    expect_syntax_error("library (a) {\n\n  /* open\n}\n", 3, "comment is not closed");
    expect_syntax_error("library (a) {\n  x : 1 \\ 2;\n}\n", 2, "stray backslash");
    expect_syntax_error("library (a) {\n  y (1, \\ 2);\n}\n", 2, "stray backslash");
    expect_syntax_error("library (a) {\n\n  v (1,,2);\n}\n", 3, "expected a value in the list after v");
    expect_syntax_error("library (a) {\n  v (1, 2, );\n}\n", 2, "expected a value in the list after v");
    expect_syntax_error("library (a) {\n  v (\"1, 2\"\n  ;\n}\n", 3, "expected ',' or ')'");
    expect_syntax_error("library (a) {\n  v (1, 2)\n  w : 1;\n}\n", 2, "missing ';' or '{' after v");
    expect_syntax_error("library (a) {\n  v (1, 2", 2, "list after v is not closed");
    expect_syntax_error("\n\ncell (a) { }\n", 3, "expected 'library (...) {'");
    expect_syntax_error("library (a) { }\n}\n", 2, "after the library group");
    expect_syntax_error("library (a) { }\nlibrary (b) { }\n", 2, "after the library group");
    expect_syntax_error("", 1, "no library group");
    expect_syntax_error("/* only a comment */\n", 2, "no library group");
}

TEST(LibertyParser, SplitsNumbers) {
    EXPECT_EQ(numbers("0.1, 0.2", "here"), (std::vector<double>{0.1, 0.2}));
    EXPECT_EQ(numbers(" 1 2 ,3e-3 ", "here"), (std::vector<double>{1, 2, 3e-3}));
    EXPECT_EQ(numbers("-4", "here"), std::vector<double>{-4});

    // Reject empty items and words
    for (const std::string text : {"", "  ", "0.1,,0.2", "0.1,", ",0.1", "0.1, x", "1ns"}) {
        SCOPED_TRACE(text);
        std::string message = error_of([&] { numbers(text, "f.lib:9: index_1"); });
        EXPECT_EQ(message.rfind("f.lib:9: index_1: ", 0), 0u) << message;
    }
}

TEST(LibertyParser, ReadsMissingFileAsError) {
    std::string message = error_of([] { parse_file(cases + "no_such_file.lib"); });
    EXPECT_NE(message.find("no_such_file.lib"), std::string::npos) << message;
}

TEST(LibertyParser, ParsesAllKitLibraries) {
    std::string folder = kit_lib_folder();
    ASSERT_FALSE(folder.empty()) << "PDK_ROOT is not set";
    const char* names[] = {
        "sg13g2_stdcell_typ_1p20V_25C.lib",  "sg13g2_stdcell_typ_1p50V_25C.lib",
        "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p35V_125C.lib",
        "sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p65V_m40C.lib"};
    for (const char* name : names) {
        SCOPED_TRACE(name);
        std::string path = folder + name;
        ASSERT_TRUE(std::filesystem::exists(path)) << path;

        auto start = std::chrono::steady_clock::now();
        Group library = parse_file(path);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "[          ] " << name << " parsed in " << seconds * 1000 << " ms\n";
        EXPECT_LT(seconds, 1.0);

        EXPECT_EQ(library.type, "library");
        EXPECT_GT(library.children("cell").size(), 50u);
        const Group* buffer = library.child("cell", "sg13g2_buf_8");
        ASSERT_NE(buffer, nullptr);
        const Group* output = buffer->child("pin", "X");
        ASSERT_NE(output, nullptr);
        std::vector<const Group*> timings = output->children("timing");
        ASSERT_FALSE(timings.empty());
        EXPECT_EQ(timings[0]->attribute("related_pin")->values[0], "A");
        EXPECT_EQ(timings[0]->children("cell_rise").size(), 1u);
    }
}

}  // namespace
}  // namespace gupi::liberty
