// Deck template tests
#include "spice/template.h"

#include "util/error.h"
#include "util/text.h"

#include <gtest/gtest.h>

#include <filesystem>

namespace gupi::spice {
namespace {

std::string error_of(const std::string& text, const std::map<std::string, std::string>& values) {
    try {
        render(text, values, "probe.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(SpiceTemplate, ReplacesEveryPlaceholder) {
    EXPECT_EQ(render("R1 a b {{r}}\nR2 b c {{r}}\nC1 c 0 {{c}}\n", {{"r", "1k"}, {"c", "2f"}}, "probe.sp"),
              "R1 a b 1k\nR2 b c 1k\nC1 c 0 2f\n");
}

TEST(SpiceTemplate, LeavesSingleBracesAlone) {
    EXPECT_EQ(render("B1 a 0 V={vdd*0.5} {{x}}", {{"x", "1"}}, "probe.sp"), "B1 a 0 V={vdd*0.5} 1");
}

TEST(SpiceTemplate, TextWithoutPlaceholdersAndNoValuesPasses) {
    EXPECT_EQ(render("* nothing\n", {}, "probe.sp"), "* nothing\n");
}

TEST(SpiceTemplate, DoesNotRescanInsertedValues) {
    EXPECT_EQ(render("{{a}}", {{"a", "{{b}}"}}, "probe.sp"), "{{b}}");
}

TEST(SpiceTemplate, MissingValueNamesTemplateAndKey) {
    std::string message = error_of("R1 a b {{resistance}}", {});
    EXPECT_NE(message.find("probe.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("resistance"), std::string::npos) << message;
}

TEST(SpiceTemplate, UnusedValueNamesTemplateAndKey) {
    std::string message = error_of("R1 a b {{r}}", {{"r", "1k"}, {"capacitance", "1f"}});
    EXPECT_NE(message.find("probe.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("capacitance"), std::string::npos) << message;
}

TEST(SpiceTemplate, MalformedPlaceholdersFail) {
    EXPECT_FALSE(error_of("R1 a b {{r", {{"r", "1"}}).empty());
    EXPECT_FALSE(error_of("R1 a b {{}}", {}).empty());
    EXPECT_FALSE(error_of("R1 a b {{two words}}", {{"two words", "1"}}).empty());
}

TEST(SpiceTemplate, RendersFileUnderItsPath) {
    std::string path = std::string(GUPI_SOURCE_DIR) + "/tests/cases/spice/rc_delay.sp";
    std::string deck = render_file(path, {{"resistance", "2k"}});
    EXPECT_NE(deck.find("R1 in out 2k"), std::string::npos);
    EXPECT_EQ(deck.find("{{"), std::string::npos);
    try {
        render_file(path, {});
        FAIL() << "a missing value must fail";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("rc_delay.sp"), std::string::npos);
    }
}

TEST(SpiceTemplate, MissingFileFails) {
    EXPECT_THROW(render_file(std::string(GUPI_SOURCE_DIR) + "/tests/cases/spice/absent.sp", {}), Error);
}

}  // namespace
}  // namespace gupi::spice
