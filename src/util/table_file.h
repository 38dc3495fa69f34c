// Whitespace tables with a header line
#pragma once

#include <map>
#include <string>
#include <vector>

namespace gupi {

// One row of a table file, its fields by column name.
struct TableRow {
    int line = 0;
    std::map<std::string, std::string> fields;
    const std::string& get(const std::string& column) const;
};

// Read a table whose first non-comment line names the columns.
// Fields are separated by white space and may be double-quoted. '#' starts a comment.
// A row with the wrong number of fields, or a missing column, is an error naming file and line.
std::vector<TableRow> read_table(const std::string& path, const std::vector<std::string>& required_columns);
std::vector<TableRow> read_table_text(const std::string& text, const std::string& file_name,
                                      const std::vector<std::string>& required_columns);

}  // namespace gupi
