// Text and file helpers
#include "util/text.h"

#include "util/error.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace gupi {

std::string trim(const std::string& text) {
    size_t begin = 0;
    size_t end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    return text.substr(begin, end - begin);
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string current;
    for (char c : text) {
        if (c == separator) {
            parts.push_back(current);
            current.clear();
        } else {
            current += c;
        }
    }
    parts.push_back(current);
    return parts;
}

std::vector<std::string> split_whitespace(const std::string& text) {
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) parts.push_back(word);
    return parts;
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix) {
    return text.size() >= suffix.size() &&
           text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string to_lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string read_file(const std::string& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw Error("cannot read " + path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

void write_file(const std::string& path, const std::string& text) {
    std::filesystem::path file(path);
    if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path());
    std::ofstream stream(path, std::ios::binary | std::ios::trunc);
    if (!stream) throw Error("cannot write " + path);
    stream << text;
    if (!stream) throw Error("cannot write " + path);
}

double parse_number(const std::string& text, const std::string& context) {
    std::string word = trim(text);
    if (word.empty()) throw Error(context + ": empty number");
    // Refuse the hexadecimal forms that strtod would take
    if (word.find_first_of("xX") != std::string::npos) throw Error(context + ": not a number: '" + word + "'");
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(context + ": not a number: '" + word + "'");
    return value;
}

double parse_spice_number(const std::string& text, const std::string& context) {
    std::string word = to_lower(trim(text));
    if (word.empty()) throw Error(context + ": empty number");
    if (word.find('x') != std::string::npos) throw Error(context + ": not a number: '" + text + "'");
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || errno == ERANGE || !std::isfinite(value))
        throw Error(context + ": not a number: '" + text + "'");
    std::string suffix(end);
    static const struct { const char* name; double scale; } scales[] = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3}, {"g", 1e9}, {"t", 1e12}};
    if (suffix.empty()) return value;
    for (const auto& scale : scales) {
        if (starts_with(suffix, scale.name)) {
            std::string rest = suffix.substr(std::string(scale.name).size());
            for (char c : rest)
                if (!std::isalpha(static_cast<unsigned char>(c)))
                    throw Error(context + ": not a number: '" + text + "'");
            return value * scale.scale;
        }
    }
    throw Error(context + ": not a number: '" + text + "'");
}

std::string format_number(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

}  // namespace gupi
