// Pending list tests
#include "verify/pending.h"

#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <functional>
#include <string>

namespace gupi::verify {
namespace {

const std::string root = GUPI_SOURCE_DIR;
const std::string cases = root + "/tests/cases/pending/";

using gupi::testing::error_of;

std::vector<PendingRow> read_case(const std::string& name) {
    std::string path = cases + name;
    return read_pending(read_file(path), path);
}

PendingRow row(const std::string& key, const std::string& reason) { return PendingRow{1, key, reason}; }

TEST(VerifyPending, ReadsKeysAndReasons) {
    std::vector<PendingRow> rows = read_case("pending_good");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].line, 3);
    EXPECT_EQ(rows[0].key, "gupi:liberty:sg13g2_mux2_1/*/present");
    EXPECT_EQ(rows[0].reason, "not built yet: state-dependent arcs");
    EXPECT_EQ(rows[1].line, 5);
    EXPECT_EQ(rows[1].key, "project:sdf");
    EXPECT_EQ(rows[1].reason, "not built yet: SDF writer");
    EXPECT_EQ(rows[2].line, 7);
    EXPECT_EQ(rows[2].key, "project:stage_proof");
    EXPECT_EQ(rows[2].reason, "waiting for the ss corner");
}

TEST(VerifyPending, EmptyTextHasNoRows) {
    EXPECT_TRUE(read_pending("", "empty").empty());
    EXPECT_TRUE(read_pending("# only a comment\n\n   \n", "empty").empty());
}

TEST(VerifyPending, RowWithoutReasonThrows) {
    std::string path = cases + "pending_no_reason";
    std::string message = error_of([&] { read_pending(read_file(path), path); });
    EXPECT_NE(message.find(path + ":3: row has no reason"), std::string::npos) << message;
    // Check that trailing blanks are no reason either
    EXPECT_NE(error_of([] { read_pending("project:spef   \n", "inline"); }).find("inline:1"), std::string::npos);
}

TEST(VerifyPending, KeyWithoutColonThrows) {
    std::string path = cases + "pending_no_colon";
    std::string message = error_of([&] { read_pending(read_file(path), path); });
    EXPECT_NE(message.find(path + ":3: key 'wire_builder'"), std::string::npos) << message;
}

TEST(VerifyPending, AccuracyRows) {
    EXPECT_TRUE(is_accuracy_row(row("gupi:arcs:sg13g2_buf_8", "waiting")));
    EXPECT_TRUE(is_accuracy_row(row("gupi:reference:sg13g2_nand3b_1", "waiting")));
    EXPECT_TRUE(is_accuracy_row(row("gupi:arcs:sg13g2_buf_8", "not built yet: anything")));
    EXPECT_FALSE(is_accuracy_row(row("gupi:liberty:sg13g2_mux2_1/tt/present", "not built yet: arcs")));
    EXPECT_FALSE(is_accuracy_row(row("gupi:liberty:sg13g2_mux2_1/tt/present", "waiting")));
    EXPECT_FALSE(is_accuracy_row(row("project:sdf", "waiting")));
    EXPECT_FALSE(is_accuracy_row(row("project:sdf", "not built yet: SDF writer")));
}

TEST(VerifyPending, OwnAccuracyChecksWaitOnlyWhileNotBuilt) {
    for (const char* check : {"project:stage_proof", "project:path_proof", "project:model_playback"}) {
        EXPECT_FALSE(is_accuracy_row(row(check, "not built yet: stage delay against ngspice"))) << check;
        EXPECT_TRUE(is_accuracy_row(row(check, "fails at ss by 7%"))) << check;
        EXPECT_TRUE(is_accuracy_row(row(check, "built, not built yet passing"))) << check;
        EXPECT_TRUE(is_accuracy_row(row(check, "Not built yet: upper case"))) << check;
    }
}

// A row built by hand can bypass read_pending, so a key without a colon must be refused here too.
// Disabled because is_accuracy_row reads past the end of the key's parts and crashes the run.
TEST(VerifyPending, KeyWithoutColonIsRefusedByTheClassifier) {
    EXPECT_THROW(is_accuracy_row(row("stage_proof", "waiting")), Error);
    EXPECT_THROW(is_accuracy_row(row("", "waiting")), Error);
}

TEST(VerifyPending, ReadRowsKeepTheirClass) {
    std::vector<PendingRow> rows = read_case("pending_good");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_FALSE(is_accuracy_row(rows[0]));
    EXPECT_FALSE(is_accuracy_row(rows[1]));
    EXPECT_TRUE(is_accuracy_row(rows[2]));
}

TEST(VerifyPending, RepositoryListHasNoAccuracyRow) {
    std::string path = root + "/signoff/pending";
    std::vector<PendingRow> rows = read_pending(read_file(path), path);
    EXPECT_FALSE(rows.empty());
    for (const auto& pending : rows) EXPECT_FALSE(is_accuracy_row(pending)) << path << ":" << pending.line;
}

}  // namespace
}  // namespace gupi::verify
