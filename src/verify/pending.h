// Pending list
#pragma once

#include <string>
#include <vector>

namespace gupi::verify {

struct PendingRow {
    int line = 0;
    std::string key;
    std::string reason;
};

// Rows of signoff/pending: a key, white space, and the reason. '#' lines are comments.
std::vector<PendingRow> read_pending(const std::string& text, const std::string& file_name);

// An accuracy gate that stands on the list: signoff's arcs or reference check, or one of the
// project's own accuracy checks once it is built. These must never be pending.
bool is_accuracy_row(const PendingRow& row);

}  // namespace gupi::verify
