// Rules the sign-off configuration keeps
#include "util/text.h"

#include <gtest/gtest.h>

#include <sstream>

namespace {

std::string configuration() { return gupi::read_file(std::string(GUPI_SOURCE_DIR) + "/signoff/gupi.toml"); }

// Every arc is judged at the specification's bound, so no class of arcs gets a wider one.
TEST(SignoffConfiguration, WidensNoBound) {
    std::istringstream stream(configuration());
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::string code = gupi::trim(line.substr(0, line.find('#')));
        EXPECT_EQ(code.find("wider"), std::string::npos) << "signoff/gupi.toml:" << number << ": " << line;
    }
}

TEST(SignoffConfiguration, IncludesTheLockedLimits) {
    EXPECT_NE(configuration().find("include = \"signoff/gupi.limits.toml\""), std::string::npos);
}

}  // namespace
