// Leave-outs held to the pending list
#include "verify/leave_out_rows.h"

#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>

namespace gupi::verify {

namespace {

// Whether the key has the form's parts, none of them empty
bool has_form(const std::string& key, const std::string& form) {
    std::vector<std::string> parts = split(key, '/');
    if (parts.size() != split(form, '/').size()) return false;
    return std::none_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); });
}

}  // namespace

std::string percentage_one_decimal(double share) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f%%", std::fabs(share) * 100);
    return text;
}

bool gives_percentage(const std::string& text, const std::string& percentage) {
    for (size_t at = text.find(percentage); at != std::string::npos; at = text.find(percentage, at + 1)) {
        if (at == 0) return true;
        char before = text[at - 1];
        if (!std::isdigit(static_cast<unsigned char>(before)) && before != '.') return true;
    }
    return false;
}

std::string pending_row_key(const std::string& check, const std::string& key) {
    return "project:" + check + ":" + key;
}

std::vector<std::string> hold_to_pending(const std::vector<MissedKey>& missed, const std::vector<PendingRow>& rows,
                                         const std::string& pending_name, const PendingCheck& check) {
    std::vector<std::string> problems;

    // Find the rows of the check
    std::map<std::string, const PendingRow*> row_of;
    for (const auto& row : rows) {
        std::vector<std::string> parts = split(row.key, ':');
        if (parts.size() < 2 || parts[0] != "project" || parts[1] != check.check) continue;
        std::string where = pending_name + ":" + std::to_string(row.line) + ": ";
        if (parts.size() != 3 || !has_form(parts[2], check.key_form)) {
            problems.push_back(where + "key '" + row.key + "' is not " + pending_row_key(check.check, check.key_form));
            continue;
        }
        if (row_of.count(parts[2])) {
            problems.push_back(where + "row " + row.key + " is there twice");
            continue;
        }
        row_of[parts[2]] = &row;
    }

    // Hold each missed key to its row
    std::map<std::string, const MissedKey*> missed_of;
    for (const auto& key : missed) {
        missed_of[key.key] = &key;
        auto found = row_of.find(key.key);
        if (found == row_of.end()) {
            problems.push_back(pending_name + ": no row for " + key.key + ", which misses the bound; add: " +
                               pending_row_key(check.check, key.key) + "  " + key.reason);
            continue;
        }
        const PendingRow& row = *found->second;
        std::string where = pending_name + ":" + std::to_string(row.line) + ": ";
        if (!starts_with(row.reason, check.prefix))
            problems.push_back(where + "the reason of " + row.key + " does not start with '" + check.prefix + "'");
        else if (!gives_percentage(row.reason, key.measured))
            problems.push_back(where + "the reason of " + row.key + " does not give the measured error " +
                               key.measured + "; measured: " + key.reason);
    }

    // Find rows whose key no longer misses
    for (const auto& [key, row] : row_of) {
        if (missed_of.count(key)) continue;
        if (!check.whole && !check.complete.count(key)) continue;
        problems.push_back(pending_name + ":" + std::to_string(row->line) + ": " + row->key + " stands but no figure of " +
                           key + " misses the bound; remove the row");
    }
    return problems;
}

}  // namespace gupi::verify
