// Whitespace tables with a header line
#include "util/table_file.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace gupi {

const std::string& TableRow::get(const std::string& column) const {
    auto found = fields.find(column);
    if (found == fields.end()) throw Error("table row at line " + std::to_string(line) + " has no column " + column);
    return found->second;
}

namespace {

std::vector<std::string> split_fields(const std::string& line, const std::string& where) {
    std::vector<std::string> fields;
    size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position]))) ++position;
        if (position >= line.size() || line[position] == '#') break;
        std::string field;
        if (line[position] == '"') {
            size_t close = line.find('"', position + 1);
            if (close == std::string::npos) throw Error(where + ": unclosed quote");
            field = line.substr(position + 1, close - position - 1);
            position = close + 1;
        } else {
            while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])) &&
                   line[position] != '#')
                field += line[position++];
        }
        fields.push_back(field);
    }
    return fields;
}

}  // namespace

std::vector<TableRow> read_table_text(const std::string& text, const std::string& file_name,
                                      const std::vector<std::string>& required_columns) {
    std::vector<std::string> columns;
    std::vector<TableRow> rows;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::string where = file_name + ":" + std::to_string(number);
        std::vector<std::string> fields = split_fields(line, where);
        if (fields.empty()) continue;
        if (columns.empty()) {
            columns = fields;
            for (const auto& column : required_columns)
                if (std::find(columns.begin(), columns.end(), column) == columns.end())
                    throw Error(where + ": missing column " + column);
            continue;
        }
        if (fields.size() != columns.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(columns.size()));
        TableRow row;
        row.line = number;
        for (size_t i = 0; i < columns.size(); ++i) row.fields[columns[i]] = fields[i];
        rows.push_back(row);
    }
    if (columns.empty()) throw Error(file_name + ": no header line");
    return rows;
}

std::vector<TableRow> read_table(const std::string& path, const std::vector<std::string>& required_columns) {
    return read_table_text(read_file(path), path, required_columns);
}

}  // namespace gupi
