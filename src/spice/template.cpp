// Deck templates
#include "spice/template.h"

#include "util/error.h"
#include "util/text.h"

#include <cctype>
#include <set>

namespace gupi::spice {

namespace {

bool is_key_character(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.';
}

}  // namespace

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name) {
    std::string output;
    output.reserve(text.size());
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            output.append(text, position, std::string::npos);
            break;
        }
        output.append(text, position, open - position);
        size_t close = text.find("}}", open + 2);
        if (close == std::string::npos)
            throw Error("template " + template_name + ": unterminated placeholder at offset " +
                        std::to_string(open));
        std::string key = text.substr(open + 2, close - open - 2);
        bool well_formed = !key.empty();
        for (char c : key) well_formed = well_formed && is_key_character(c);
        if (!well_formed)
            throw Error("template " + template_name + ": malformed placeholder '{{" + key + "}}'");
        auto found = values.find(key);
        if (found == values.end())
            throw Error("template " + template_name + ": no value for key '" + key + "'");
        output += found->second;
        used.insert(key);
        position = close + 2;
    }
    // Reject values the text never asks for
    for (const auto& [key, value] : values) {
        if (!used.count(key))
            throw Error("template " + template_name + ": key '" + key + "' is not in the text");
    }
    return output;
}

std::string render_file(const std::string& path, const std::map<std::string, std::string>& values) {
    return render(read_file(path), values, path);
}

}  // namespace gupi::spice
