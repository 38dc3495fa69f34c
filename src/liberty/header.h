// Kit Liberty header
#pragma once

#include <string>

namespace gupi::liberty {

// Measurement thresholds as fractions of the swing, 0..1.
struct Thresholds {
    double input_rise = 0, input_fall = 0, output_rise = 0, output_fall = 0;
    double slew_lower_rise = 0, slew_upper_rise = 0, slew_lower_fall = 0, slew_upper_fall = 0;
    double slew_derate = 0;  // slew_derate_from_library
};

// A unit as Liberty writes it and its size in SI (seconds, farads, volts, amperes, ohms, watts).
struct Unit {
    std::string text;
    double scale = 0;
};

struct Units {
    Unit time, capacitance, voltage, current, resistance, leakage_power;
};

struct KitHeader {
    std::string file;
    Thresholds thresholds;
    Units units;
    double nom_voltage = 0, nom_temperature = 0;
};

// Read thresholds, units and nominal conditions from the library group of a kit file.
// Throws gupi::Error "FILE:LINE: ..." on a missing or garbled entry.
KitHeader read_kit_header(const std::string& path);
KitHeader read_kit_header_text(const std::string& text, const std::string& file_name);

// Read a unit such as "1ns" or "1kohm" whose base word is one of s, f, V, A, ohm, W.
// Throws gupi::Error beginning with the context on an unknown unit.
Unit parse_unit(const std::string& text, const std::string& base, const std::string& context);

}  // namespace gupi::liberty
