// Deck templates
#pragma once

#include <map>
#include <string>

namespace gupi::spice {

// Replace every {{key}} in the text. A key with no value, a value whose key is
// not in the text, or a malformed placeholder is a gupi::Error naming the template.
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

// Read a template file and render it under its path.
std::string render_file(const std::string& path, const std::map<std::string, std::string>& values);

}  // namespace gupi::spice
