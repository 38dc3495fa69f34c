// Command-line options
#include "util/arguments.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>

namespace gupi {

std::string Arguments::get(const std::string& name, const std::string& fallback) const {
    auto found = options.find(name);
    if (found != options.end()) return found->second;
    if (fallback.empty()) throw Error("missing option --" + name);
    return fallback;
}

double Arguments::number(const std::string& name) const { return parse_number(get(name), "--" + name); }

Arguments parse_arguments(int argc, char** argv, int first, const std::vector<std::string>& flags) {
    Arguments arguments;
    for (int i = first; i < argc; ++i) {
        std::string word = argv[i];
        if (starts_with(word, "--")) {
            std::string name = word.substr(2);
            if (std::find(flags.begin(), flags.end(), name) != flags.end()) {
                arguments.options[name] = "1";
            } else {
                if (i + 1 >= argc) throw Error("option " + word + " needs a value");
                arguments.options[name] = argv[++i];
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

}  // namespace gupi
