// Command-line tests: the table of subcommands, their usage and --help
#include "cli/commands.h"

#include "util/arguments.h"
#include "util/text.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace gupi::cli {
namespace {

Arguments arguments_of(const std::vector<std::string>& words) {
    std::vector<std::string> copies = words;
    std::vector<char*> argv;
    for (auto& word : copies) argv.push_back(word.data());
    return parse_arguments(static_cast<int>(argv.size()), argv.data(), 0);
}

// The standard output and exit status of the built gupi with the words
struct GupiRun {
    std::string output;
    int status = -1;
};

GupiRun run_gupi(const std::string& words, bool with_errors = false) {
    GupiRun run;
    std::string line = std::string(GUPI_COMMAND) + " " + words + (with_errors ? " 2>&1" : " 2>/dev/null");
    FILE* pipe = popen(line.c_str(), "r");
    if (!pipe) {
        ADD_FAILURE() << "cannot run " << line;
        return run;
    }
    char buffer[4096];
    size_t read = 0;
    while ((read = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, read);
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

TEST(Commands, EveryCommandHasItsUsageLines) {
    ASSERT_FALSE(commands().empty());
    for (const Command& command : commands()) {
        EXPECT_TRUE(starts_with(command.usage, "  " + command.name + " ")) << command.name;
        EXPECT_EQ(command.usage.back(), '\n') << command.name;
        EXPECT_NE(command.run, nullptr) << command.name;
        EXPECT_EQ(find_command(command.name), &command) << command.name;
    }
    EXPECT_EQ(find_command("bogus"), nullptr);
}

TEST(Commands, WholeUsageHoldsEveryCommandInOrder) {
    std::string text = usage();
    EXPECT_TRUE(starts_with(text, "usage: gupi COMMAND [options]\n\n  grid --cell CELL"));
    size_t previous = 0;
    for (const Command& command : commands()) {
        size_t found = text.find(command.usage);
        ASSERT_NE(found, std::string::npos) << command.name;
        EXPECT_GE(found, previous) << command.name;
        previous = found;
    }
    EXPECT_NE(text.find("\nSimulation options:\n  --jobs N"), std::string::npos);
}

TEST(Commands, CommandUsageGivesItsLinesAndTheSimulationOptionsWhereTheyApply) {
    std::string stage = command_usage(*find_command("stage"));
    EXPECT_TRUE(starts_with(stage, "usage: gupi stage [options]\n\n  stage --lib FILE")) << stage;
    EXPECT_EQ(stage.find("report --lib"), std::string::npos) << stage;
    EXPECT_EQ(stage.find("Simulation options"), std::string::npos) << stage;

    std::string grid = command_usage(*find_command("grid"));
    EXPECT_NE(grid.find("  grid --cell CELL --corner CORNER"), std::string::npos) << grid;
    EXPECT_NE(grid.find("\nSimulation options:\n  --jobs N"), std::string::npos) << grid;
}

TEST(Commands, HelpIsAFlagOrAWordOfItsOwn) {
    EXPECT_TRUE(asks_for_help(arguments_of({"--help"})));
    EXPECT_TRUE(asks_for_help(arguments_of({"--lib", "a.lib", "--help"})));
    EXPECT_TRUE(asks_for_help(arguments_of({"-h"})));
    EXPECT_FALSE(asks_for_help(arguments_of({"--lib", "a.lib"})));
    EXPECT_FALSE(asks_for_help(arguments_of({"--name", "-h"})));
}

TEST(GupiCommand, HelpOfOneCommandPrintsItsUsage) {
    for (const char* help : {"--help", "-h"}) {
        GupiRun run = run_gupi(std::string("stage ") + help);
        EXPECT_EQ(run.status, 0) << help;
        EXPECT_EQ(run.output, command_usage(*find_command("stage"))) << help;
    }
}

TEST(GupiCommand, HelpPrintsTheWholeUsage) {
    for (const char* help : {"--help", "help"}) {
        GupiRun run = run_gupi(help);
        EXPECT_EQ(run.status, 0) << help;
        EXPECT_EQ(run.output, usage()) << help;
    }
}

TEST(GupiCommand, DriverCheckRunsWithoutWhenAndFailsWithoutItsPendingList) {
    for (const char* when : {"", " --when '!B'"}) {
        GupiRun run = run_gupi(std::string("driver-check --pending /nonexistent/pending") + when, true);
        EXPECT_EQ(run.status, 1) << run.output;
        EXPECT_NE(run.output.find("/nonexistent/pending"), std::string::npos) << run.output;
        EXPECT_EQ(run.output.find("missing option"), std::string::npos) << run.output;
    }
}

TEST(GupiCommand, BoundCheckFailsOnAMissingOrGarbledLibraryOrAnUnknownPin) {
    std::string root = std::string(" --root ") + GUPI_SOURCE_DIR;
    std::string cell = " --cell sg13g2_mux2_1 --corner tt";
    GupiRun missing = run_gupi("bound-check" + cell + root + " --lib /nonexistent/mux2.lib", true);
    EXPECT_EQ(missing.status, 1) << missing.output;
    EXPECT_NE(missing.output.find("/nonexistent/mux2.lib"), std::string::npos) << missing.output;
    std::string garbled = std::string(GUPI_SOURCE_DIR) + "/tests/cases/liberty/header_garbled_value.lib";
    GupiRun bad = run_gupi("bound-check" + cell + root + " --lib " + garbled, true);
    EXPECT_EQ(bad.status, 1) << bad.output;
    EXPECT_NE(bad.output.find("header_garbled_value.lib"), std::string::npos) << bad.output;
    GupiRun unknown = run_gupi("bound-check" + cell + root + " --pins A0,Z", true);
    EXPECT_EQ(unknown.status, 1) << unknown.output;
    EXPECT_NE(unknown.output.find("'Z' is not one of A0, A1, S"), std::string::npos) << unknown.output;
}

TEST(GupiCommand, UnknownCommandFails) {
    GupiRun run = run_gupi("bogus");
    EXPECT_EQ(run.status, 2);
    EXPECT_EQ(run.output, "");
    EXPECT_EQ(run_gupi("bogus --help").status, 2);
}

}  // namespace
}  // namespace gupi::cli
