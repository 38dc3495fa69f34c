// Pending list
#include "verify/pending.h"

#include "util/error.h"
#include "util/text.h"

#include <sstream>

namespace gupi::verify {

std::vector<PendingRow> read_pending(const std::string& text, const std::string& file_name) {
    std::vector<PendingRow> rows;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::string stripped = trim(line);
        if (stripped.empty() || stripped[0] == '#') continue;
        size_t gap = stripped.find_first_of(" \t");
        std::string where = file_name + ":" + std::to_string(number);
        if (gap == std::string::npos) throw Error(where + ": row has no reason");
        PendingRow row;
        row.line = number;
        row.key = stripped.substr(0, gap);
        row.reason = trim(stripped.substr(gap));
        if (split(row.key, ':').size() < 2) throw Error(where + ": key '" + row.key + "' is not NAME:CHECK");
        rows.push_back(row);
    }
    return rows;
}

bool is_accuracy_row(const PendingRow& row) {
    auto parts = split(row.key, ':');
    if (parts.size() < 2) throw Error("pending key '" + row.key + "' is not NAME:CHECK");
    const std::string& check = parts[1];
    if (check == "arcs" || check == "reference") return true;

    // Own accuracy checks may only wait here while they are not built
    static const char* own[] = {"stage_proof", "path_proof", "model_playback"};
    for (const char* name : own)
        if (check == name) return !starts_with(row.reason, "not built yet");
    return false;
}

}  // namespace gupi::verify
