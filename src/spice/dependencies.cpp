// Files a deck makes ngspice open
#include "spice/dependencies.h"

#include "util/error.h"
#include "util/text.h"

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <set>

namespace gupi::spice {

namespace fs = std::filesystem;

namespace {

const std::string kit_name = "ihp-sg13g2";

struct Line {
    int number;
    std::string text;
};

std::vector<Line> lines_of(const std::string& text) {
    std::vector<Line> lines;
    int number = 0;
    for (const std::string& raw : split(text, '\n')) lines.push_back({++number, trim(raw)});
    return lines;
}

bool is_comment(const std::string& line) {
    return line.empty() || line[0] == '*' || line[0] == '#';
}

// Expand $PDK_ROOT and $PDK. Any other variable is refused because its value is unknown here.
std::string expand(const std::string& word, const Environment& environment, const std::string& context) {
    std::string output;
    size_t position = 0;
    while (position < word.size()) {
        char c = word[position];
        if (c != '$') {
            output += c;
            ++position;
            continue;
        }
        size_t end = position + 1;
        while (end < word.size() &&
               (std::isalnum(static_cast<unsigned char>(word[end])) || word[end] == '_'))
            ++end;
        std::string name = word.substr(position + 1, end - position - 1);
        if (name == "PDK_ROOT") {
            output += environment.pdk_root;
        } else if (name == "PDK") {
            output += environment.pdk;
        } else {
            throw Error(context + ": unknown variable '$" + name + "'");
        }
        position = end;
    }
    return output;
}

std::string unquote(const std::string& word) {
    if (word.size() >= 2 && (word.front() == '\'' || word.front() == '"') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

// Split off the first word after a directive, honouring single or double quotes.
std::string first_argument(const std::string& rest, const std::string& context) {
    std::string text = trim(rest);
    if (text.empty()) throw Error(context + ": missing file name");
    if (text[0] == '"' || text[0] == '\'') {
        size_t close = text.find(text[0], 1);
        if (close == std::string::npos) throw Error(context + ": unbalanced quote");
        return text.substr(1, close - 1);
    }
    size_t end = 0;
    while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
    return text.substr(0, end);
}

std::string normal_path(const fs::path& path) {
    return fs::absolute(path).lexically_normal().string();
}

// Return the file name a .lib, .include or .inc line opens, or an empty string.
std::string referenced_file(const std::string& line, const std::string& context) {
    size_t end = 0;
    while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
    std::string directive = to_lower(line.substr(0, end));
    std::string rest = line.substr(end);
    if (starts_with(directive, ".inc")) return first_argument(rest, context);
    if (directive == ".lib") {
        // Skip a section header, which has a single word
        std::string text = trim(rest);
        std::string file = first_argument(text, context);
        size_t file_length = file.size();
        if (!text.empty() && (text[0] == '"' || text[0] == '\'')) file_length += 2;
        if (trim(text.substr(file_length)).empty()) return "";
        return file;
    }
    return "";
}

class Scanner {
public:
    Scanner(std::string deck_folder, std::vector<std::string> search_folders)
        : deck_folder_(std::move(deck_folder)), search_folders_(std::move(search_folders)) {}

    void scan(const std::string& text, const std::string& folder, const std::string& source_name) {
        bool in_control = false;
        for (const Line& line : lines_of(text)) {
            if (is_comment(line.text)) continue;
            std::string lower = to_lower(line.text);
            if (starts_with(lower, ".control")) in_control = true;
            if (starts_with(lower, ".endc")) in_control = false;
            if (in_control) continue;
            std::string context = source_name + ":" + std::to_string(line.number) + ": '" + line.text + "'";
            std::string name = referenced_file(line.text, context);
            if (name.empty()) continue;
            std::string path = resolve(name, folder, context);
            if (!found_.insert(path).second) continue;
            scan(read_file(path), fs::path(path).parent_path().string(), path);
        }
    }

    const std::set<std::string>& found() const { return found_; }

private:
    // Search the including file's folder, the working folder and then the source path, as ngspice does.
    std::string resolve(const std::string& name, const std::string& folder, const std::string& context) {
        fs::path file(name);
        if (file.is_absolute()) {
            if (fs::is_regular_file(file)) return normal_path(file);
            throw Error(context + ": file not found");
        }
        std::vector<std::string> candidates{folder, deck_folder_};
        candidates.insert(candidates.end(), search_folders_.begin(), search_folders_.end());
        for (const std::string& candidate : candidates) {
            fs::path path = fs::path(candidate) / file;
            if (fs::is_regular_file(path)) return normal_path(path);
        }
        throw Error(context + ": file not found in the deck folder or the source path");
    }

    std::string deck_folder_;
    std::vector<std::string> search_folders_;
    std::set<std::string> found_;
};

}  // namespace

Environment environment_from_process() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || std::string(root).empty())
        throw Error("PDK_ROOT is not set; it must name the folder that holds " + kit_name);
    Environment environment;
    environment.pdk_root = root;
    environment.pdk = kit_name;
    environment.spiceinit_path =
        (fs::path(root) / kit_name / "libs.tech" / "ngspice" / ".spiceinit").string();
    if (!fs::is_regular_file(environment.spiceinit_path))
        throw Error("kit not found: no " + environment.spiceinit_path);
    return environment;
}

std::vector<std::string> source_path(const std::string& spiceinit_text, const Environment& environment) {
    std::vector<std::string> folders;
    for (const Line& line : lines_of(spiceinit_text)) {
        if (is_comment(line.text)) continue;
        std::vector<std::string> words = split_whitespace(line.text);
        if (words.size() < 2 || (words[0] != "set" && words[0] != "setcs")) continue;
        if (words[1] != "sourcepath" && !starts_with(words[1], "sourcepath=")) continue;
        std::string context = ".spiceinit:" + std::to_string(line.number) + ": '" + line.text + "'";
        size_t equals = line.text.find('=');
        if (equals == std::string::npos) throw Error(context + ": no value");
        std::string value = trim(line.text.substr(equals + 1));
        if (value.size() < 2 || value.front() != '(' || value.back() != ')')
            throw Error(context + ": value is not a list in parentheses");
        // Start again unless the list extends the previous one
        std::vector<std::string> next;
        for (const std::string& word : split_whitespace(value.substr(1, value.size() - 2))) {
            if (word == "$sourcepath") {
                next.insert(next.end(), folders.begin(), folders.end());
            } else {
                next.push_back(expand(unquote(word), environment, context));
            }
        }
        folders = next;
    }
    // Drop repeated folders, keeping the first
    std::vector<std::string> unique;
    std::set<std::string> seen;
    for (const std::string& folder : folders)
        if (seen.insert(folder).second) unique.push_back(folder);
    return unique;
}

std::vector<std::string> osdi_files(const std::string& spiceinit_text, const Environment& environment) {
    std::vector<std::string> files;
    for (const Line& line : lines_of(spiceinit_text)) {
        if (is_comment(line.text)) continue;
        std::vector<std::string> words = split_whitespace(line.text);
        if (words.empty() || (words[0] != "osdi" && words[0] != "pre_osdi")) continue;
        std::string context = ".spiceinit:" + std::to_string(line.number) + ": '" + line.text + "'";
        std::string name = first_argument(line.text.substr(words[0].size()), context);
        files.push_back(expand(name, environment, context));
    }
    return files;
}

std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& deck_folder,
                                           const Environment& environment) {
    std::string spiceinit_text = read_file(environment.spiceinit_path);
    Scanner scanner(normal_path(deck_folder), source_path(spiceinit_text, environment));
    scanner.scan(deck_text, normal_path(deck_folder), "deck");
    std::set<std::string> files = scanner.found();
    // Add the OSDI binaries, which must exist
    for (const std::string& file : osdi_files(spiceinit_text, environment)) {
        if (!fs::is_regular_file(file))
            throw Error(environment.spiceinit_path + ": OSDI file not found: " + file);
        files.insert(normal_path(file));
    }
    return std::vector<std::string>(files.begin(), files.end());
}

}  // namespace gupi::spice
