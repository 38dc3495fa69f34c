// Kit Liberty header
#include "liberty/header.h"

#include "liberty/parser.h"
#include "util/error.h"
#include "util/text.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace gupi::liberty {

namespace {

struct Prefix {
    const char* text;
    double scale;
};

// Prefixes that make sense for each base word.
std::vector<Prefix> prefixes_for(const std::string& base) {
    if (base == "s") return {{"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    if (base == "f") return {{"", 1}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    if (base == "V") return {{"", 1}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}};
    if (base == "A" || base == "W")
        return {{"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    if (base == "ohm") return {{"", 1}, {"M", 1e6}, {"k", 1e3}, {"m", 1e-3}};
    throw Error("unknown unit base '" + base + "'");
}

// Reads the entries of one library group and reports errors against its file.
class HeaderReader {
public:
    HeaderReader(const Group& library, const std::string& file) : library_(library), file_(file) {}

    std::string where(int line) const { return file_ + ":" + std::to_string(line); }

    const Attribute& find(const std::string& name, bool complex) const {
        const Attribute* found = library_.attribute(name);
        if (!found) throw Error(where(library_.line) + ": missing " + name);
        if (found->complex != complex) {
            std::string form = complex ? name + " (value, unit) ;" : name + " : value ;";
            throw Error(where(found->line) + ": " + name + " must be written as '" + form + "'");
        }
        return *found;
    }

    double number(const std::string& name) const {
        const Attribute& entry = find(name, false);
        return parse_number(entry.values.front(), where(entry.line) + ": " + name);
    }

    // Read a percentage and return it as a fraction.
    double fraction(const std::string& name) const {
        const Attribute& entry = find(name, false);
        double percent = parse_number(entry.values.front(), where(entry.line) + ": " + name);
        if (percent < 0 || percent > 100)
            throw Error(where(entry.line) + ": " + name + " is " + entry.values.front() +
                        ", outside 0..100");
        return percent / 100;
    }

    void check_slew(const std::string& edge, double lower, double upper) const {
        if (lower < upper) return;
        std::string name = "slew_lower_threshold_pct_" + edge;
        const Attribute& entry = find(name, false);
        throw Error(where(entry.line) + ": " + name + " (" + entry.values.front() +
                    ") is not below slew_upper_threshold_pct_" + edge + " (" +
                    find("slew_upper_threshold_pct_" + edge, false).values.front() + ")");
    }

    Unit unit(const std::string& name, const std::string& base) const {
        const Attribute& entry = find(name, false);
        return parse_unit(entry.values.front(), base, where(entry.line) + ": " + name);
    }

    // Read capacitive_load_unit (1,pf), keeping its text as "1,pf".
    Unit capacitance_unit() const {
        const std::string name = "capacitive_load_unit";
        const Attribute& entry = find(name, true);
        std::string context = where(entry.line) + ": " + name;
        if (entry.values.size() != 2)
            throw Error(context + ": expected (number, unit), found " +
                        std::to_string(entry.values.size()) + " values");
        Unit result = parse_unit(trim(entry.values[0]) + trim(entry.values[1]), "f", context);
        result.text = trim(entry.values[0]) + "," + trim(entry.values[1]);
        return result;
    }

private:
    const Group& library_;
    const std::string& file_;
};

}  // namespace

Unit parse_unit(const std::string& text, const std::string& base, const std::string& context) {
    std::string word = trim(text);
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    double magnitude = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(magnitude) || magnitude <= 0)
        throw Error(context + ": '" + text + "' does not begin with a positive number");
    std::string name = trim(std::string(end));

    // Match the base word, then the prefix before it.
    std::string lower_name = to_lower(name);
    std::string lower_base = to_lower(base);
    if (ends_with(lower_name, lower_base)) {
        std::string prefix = name.substr(0, name.size() - base.size());
        for (const Prefix& known : prefixes_for(base))
            if (prefix == known.text) return Unit{word, magnitude * known.scale};
    }
    throw Error(context + ": unknown unit '" + text + "'");
}

KitHeader read_kit_header_text(const std::string& text, const std::string& file_name) {
    Group library = parse(text, file_name);
    HeaderReader reader(library, file_name);

    KitHeader header;
    header.file = file_name;

    // Read the thresholds
    Thresholds& thresholds = header.thresholds;
    thresholds.input_rise = reader.fraction("input_threshold_pct_rise");
    thresholds.input_fall = reader.fraction("input_threshold_pct_fall");
    thresholds.output_rise = reader.fraction("output_threshold_pct_rise");
    thresholds.output_fall = reader.fraction("output_threshold_pct_fall");
    thresholds.slew_lower_rise = reader.fraction("slew_lower_threshold_pct_rise");
    thresholds.slew_upper_rise = reader.fraction("slew_upper_threshold_pct_rise");
    thresholds.slew_lower_fall = reader.fraction("slew_lower_threshold_pct_fall");
    thresholds.slew_upper_fall = reader.fraction("slew_upper_threshold_pct_fall");
    reader.check_slew("rise", thresholds.slew_lower_rise, thresholds.slew_upper_rise);
    reader.check_slew("fall", thresholds.slew_lower_fall, thresholds.slew_upper_fall);

    // Read the slew derate
    const std::string derate_name = "slew_derate_from_library";
    thresholds.slew_derate = reader.number(derate_name);
    if (!(thresholds.slew_derate > 0 && thresholds.slew_derate <= 1)) {
        const Attribute& entry = reader.find(derate_name, false);
        throw Error(reader.where(entry.line) + ": " + derate_name + " is " + entry.values.front() +
                    ", outside (0, 1]");
    }

    // Read the units
    Units& units = header.units;
    units.time = reader.unit("time_unit", "s");
    units.capacitance = reader.capacitance_unit();
    units.voltage = reader.unit("voltage_unit", "V");
    units.current = reader.unit("current_unit", "A");
    units.resistance = reader.unit("pulling_resistance_unit", "ohm");
    units.leakage_power = reader.unit("leakage_power_unit", "W");

    // Read the nominal conditions
    header.nom_voltage = reader.number("nom_voltage");
    if (header.nom_voltage <= 0) {
        const Attribute& entry = reader.find("nom_voltage", false);
        throw Error(reader.where(entry.line) + ": nom_voltage is " + entry.values.front() +
                    ", not above 0");
    }
    header.nom_temperature = reader.number("nom_temperature");
    if (header.nom_temperature < -273.15) {
        const Attribute& entry = reader.find("nom_temperature", false);
        throw Error(reader.where(entry.line) + ": nom_temperature is " + entry.values.front() +
                    ", below absolute zero");
    }
    return header;
}

KitHeader read_kit_header(const std::string& path) {
    return read_kit_header_text(read_file(path), path);
}

}  // namespace gupi::liberty
