// Text and file helpers
#pragma once

#include <string>
#include <vector>

namespace gupi {

std::string trim(const std::string& text);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> split_whitespace(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);
bool ends_with(const std::string& text, const std::string& suffix);
std::string to_lower(std::string text);

// Read a whole file; throws gupi::Error naming the path on failure.
std::string read_file(const std::string& path);
// Write a whole file, creating parent folders.
void write_file(const std::string& path, const std::string& text);

// Parse a plain decimal or exponent number; throws gupi::Error with the context on failure.
double parse_number(const std::string& text, const std::string& context);
// Parse a SPICE number with an optional scale suffix (f p n u m k meg g t).
double parse_spice_number(const std::string& text, const std::string& context);

// Format with the given significant digits and no trailing noise.
std::string format_number(double value, int digits = 6);

}  // namespace gupi
